# Offset finder tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure offset.tcl]
set cases [file join $root tests cases]
source [file join $root tests support.tcl]

# Comparators with known offsets in mV, counting their strobes
proc fake {offsets input} {
    incr ::strobes
    lmap offset $offsets {expr {$input > $offset ? 1 : 0}}
}
proc swapped {offsets input} {
    incr ::strobes
    lmap offset $offsets {expr {$input > $offset ? 0 : 1}}
}
proc garbled {input} {
    incr ::strobes
    return {1 x}
}
proc short {input} {
    incr ::strobes
    return {1}
}

# Search, returning the offsets and the strobes taken
proc search {comparator windows resolution steps} {
    set ::strobes 0
    set found [attempt {offset::search $comparator $windows $resolution $steps}]
    return [list $found $::strobes]
}

# Check one slice at +3.2 and -3.2 mV, 1 mV resolution in +/-16 mV
puts "one slice"
lassign [search {fake {3.2}} {{-16 16}} 1.0 8] found strobes
check_near [lindex $found 0] 3.2 0.5 "offset +3.2 mV"
check [expr {$strobes == 5}] "+3.2 mV in 5 strobes (took $strobes)"
lassign [search {fake {-3.2}} {{-16 16}} 1.0 8] found strobes
check_near [lindex $found 0] -3.2 0.5 "offset -3.2 mV"
check [expr {$strobes == 5}] "-3.2 mV in 5 strobes (took $strobes)"

# Check the residual search, 0.5 mV resolution from -0.5 to 3.5 mV
puts "residual"
lassign [search {fake {1.3}} {{-0.5 3.5}} 0.5 12] found strobes
check_near [lindex $found 0] 1.3 0.25 "residual +1.3 mV"
check [expr {$strobes == 3}] "+1.3 mV in 3 strobes (took $strobes)"
lassign [search {fake {-0.7}} {{-0.5 3.5}} 0.5 12] found strobes
check_near [lindex $found 0] -0.7 0.25 "residual -0.7 mV below the window"
lassign [search {fake {1.8 0.4}} {{-0.5 3.5} {-0.5 3.5}} 0.5 12] found strobes
check_near [lindex $found 0] 1.8 0.25 "slice A residual +1.8 mV beside +0.4 mV"
check_near [lindex $found 1] 0.4 0.25 "slice B residual +0.4 mV beside +1.8 mV"
check [expr {$strobes <= 6}] "two residuals in at most 6 strobes (took $strobes)"

# Check two slices on one input, unequal offsets in both orders
puts "two slices"
lassign [search {fake {3.2 -3.2}} {{-16 16} {-16 16}} 1.0 16] found strobes
check_near [lindex $found 0] 3.2 0.5 "slice A at +3.2 mV beside -3.2 mV"
check_near [lindex $found 1] -3.2 0.5 "slice B at -3.2 mV beside +3.2 mV"
check [expr {$strobes == 9}] "first strobe serves both, 9 strobes (took $strobes)"
lassign [search {fake {-3.2 3.2}} {{-16 16} {-16 16}} 1.0 16] found strobes
check_near [lindex $found 0] -3.2 0.5 "slice A at -3.2 mV beside +3.2 mV"
check_near [lindex $found 1] 3.2 0.5 "slice B at +3.2 mV beside -3.2 mV"
lassign [search {fake {2.4 2.9}} {{-16 16} {-16 16}} 1.0 16] found strobes
check_near [lindex $found 0] 2.4 0.5 "slice A at +2.4 mV beside +2.9 mV"
check_near [lindex $found 1] 2.9 0.5 "slice B at +2.9 mV beside +2.4 mV"
check [expr {$strobes <= 6}] "close offsets share strobes (took $strobes)"

# Check windows of their own, as after a first search
puts "own windows"
lassign [search {fake {1.1 -6.3}} {{-3 1} {-8 -4}} 1.0 10] found strobes
check_near [lindex $found 0] 1.1 0.5 "slice A at +1.1 mV above its window"
check_near [lindex $found 1] -6.3 0.5 "slice B at -6.3 mV inside its window"

# Check offsets outside the first window
puts "outside the window"
lassign [search {fake {21.3}} {{-16 16}} 1.0 16] found strobes
check_near [lindex $found 0] 21.3 0.5 "+21.3 mV beyond +16 mV"
lassign [search {fake {-2.8}} {{-2 2}} 0.5 16] found strobes
check_near [lindex $found 0] -2.8 0.25 "residual -2.8 mV beyond -2 mV"
lassign [search {fake {15.7}} {{-16 16}} 1.0 16] found strobes
check_near [lindex $found 0] 15.7 0.5 "+15.7 mV next to the edge"

# Check the step bound and bad comparators
puts "bounds and bad comparators"
lassign [search {fake {3.2}} {{-16 16}} 1.0 4] found strobes
check [string match "error: *did not settle*" $found] "5 strobes needed, 4 allowed ($found)"
check [expr {$strobes == 4}] "stops after 4 strobes (took $strobes)"
lassign [search {fake {400.0}} {{-16 16}} 1.0 12] found strobes
check [string match "error: *did not settle*" $found] "offset far outside ($found)"
check [expr {$strobes == 12}] "far offset stops after 12 strobes (took $strobes)"
lassign [search {swapped {3.2}} {{-16 16}} 1.0 16] found strobes
check [string match "error: *" $found] "a comparator of the wrong sign ($found)"
lassign [search {swapped {3.2 -3.2}} {{-16 16} {-16 16}} 1.0 16] found strobes
check [string match "error: *" $found] "two comparators of the wrong sign ($found)"
check_error {offset::search garbled {{-16 16} {-16 16}} 1.0 16} "a decision that is not 0 or 1"
check_error {offset::search short {{-16 16} {-16 16}} 1.0 16} "one decision for two slices"
check_error {offset::search {fake {0}} {{16 -16}} 1.0 16} "a falling window"
check_error {offset::search {fake {0}} {{-16 16}} 0 16} "a zero resolution"
check_error {offset::search {fake {0}} {{-16 16}} 1.0 0} "no steps"
check_error {offset::search {fake {0}} {} 1.0 16} "no windows"

# Check the printed strobe values
puts "printed values"
set reply {
    {ngspice 41 -> print read_time read_input read_qa read_qb}
    {read_time = 2.1002000000e-08}
    {read_input = -4.0000000000e+00}
    {read_qa = 9.7349087692e-08}
    {read_qb = 1.1999999224e+00}
}
set names {read_time read_input read_qa read_qb}
set values [attempt {offset::read_values $reply $names}]
check_near [lindex $values 1] -4.0 1e-9 "input read"
check_near [lindex $values 3] 1.2 1e-6 "slice B level read"
check [expr {[attempt {offset::decisions [lrange $values 2 3] 1.2}] eq {0 1}}] "levels give decisions 0 1"
check_error {offset::read_values [lrange $reply 0 3] $names} "a missing value"
check_error {offset::read_values {} $names} "an empty reply"
check_error {offset::read_values [lreplace $reply 3 3 {read_qa = nan}] $names} "a value printed as nan"
check_error {offset::read_values [lreplace $reply 3 3 {read_qa = 9.7e-08x}] $names} "a garbled value"
check_error {offset::read_values [linsert $reply end {read_qb = 0.0}] $names} "a value printed twice"

# Check levels against the supply
puts "decisions"
check [expr {[attempt {offset::decisions {0.02 1.19 0.0} 1.2}] eq {0 1 0}}] "low, high, low"
check_error {offset::decisions {0.02 0.6} 1.2} "a level half way"
check_error {offset::decisions {0.02 nan} 1.2} "a level that is not a number"

# Check the decision table reader
puts "decision tables"
set rows [attempt {offset::read_table [file join $cases offset_rising.txt] {vin_mv v(qb)}}]
check [expr {[llength $rows] == 41}] "41 rows (got [llength $rows])"
check_near [lindex $rows 0 0] -10.0 1e-9 "first input"
check_near [lindex $rows end 1] 1.2 1e-9 "last slice B level"
check_error {offset::read_table [file join $cases offset_absent.txt] {vin_mv v(qa)}} "missing table"
check_error {offset::read_table [file join $cases offset_garbled.txt] {vin_mv v(qa) v(qb)}} "garbled table"
check_error {offset::read_table [file join $cases offset_rising.txt] {vin_mv v(qc)}} "missing column"

# Check the worst offset in both orders
puts "worst of unequal offsets"
check_near [offset::worst {3.25 -4.75}] 4.75 1e-9 "worst {3.25 -4.75}"
check_near [offset::worst {-4.75 3.25}] 4.75 1e-9 "worst {-4.75 3.25}"
check_near [offset::worst {7.75 -1.25}] 7.75 1e-9 "worst {7.75 -1.25}"
check_near [offset::worst {-1.25 7.75}] 7.75 1e-9 "worst {-1.25 7.75}"
check_error {offset::worst {}} "worst of nothing"
check_error {offset::worst {1.0 abc}} "worst of a word"

# Check the majority vote
puts "majority"
check [expr {[offset::majority {1 0 1}] == 1}] "majority {1 0 1} is 1"
check [expr {[offset::majority {0 1 0}] == 0}] "majority {0 1 0} is 0"
check [expr {[offset::majority {0 0 1}] == 0}] "majority {0 0 1} is 0"
check_error {offset::majority {1 0}} "majority of an even count"
check_error {offset::majority {1 2 0}} "majority with a 2"

finish
