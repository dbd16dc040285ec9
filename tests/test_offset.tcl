# Offset finder tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure offset.tcl]
set cases [file join $root tests cases]
source [file join $root tests support.tcl]

proc near {value expected} {
    expr {abs($value - $expected) < 0.05}
}

# Check a rising ramp: A flips above +3.2 mV, B above -1.3 mV
puts "rising ramp"
set rows [offset::read_table [file join $cases offset_rising.txt] {vin_mv v(qa) v(qb)}]
set inputs [lmap row $rows {lindex $row 0}]
set slice_a [offset::decisions [lmap row $rows {lindex $row 1}] 0.6]
set slice_b [offset::decisions [lmap row $rows {lindex $row 2}] 0.6]
set offset_a [offset::transition $inputs $slice_a]
set offset_b [offset::transition $inputs $slice_b]
check [near $offset_a 3.25] "slice A at +3.25 mV (got $offset_a)"
check [near $offset_b -1.25] "slice B at -1.25 mV (got $offset_b)"

# Check a falling ramp: A flips above -4.6 mV, B above +7.9 mV
puts "falling ramp"
set rows [offset::read_table [file join $cases offset_falling.txt] {vin_mv v(qa) v(qb)}]
set inputs [lmap row $rows {lindex $row 0}]
set offset_a [offset::transition $inputs [offset::decisions [lmap row $rows {lindex $row 1}] 0.6]]
set offset_b [offset::transition $inputs [offset::decisions [lmap row $rows {lindex $row 2}] 0.6]]
check [near $offset_a -4.75] "slice A at -4.75 mV (got $offset_a)"
check [near $offset_b 7.75] "slice B at +7.75 mV (got $offset_b)"

# Check the worst offset in both orders
puts "worst of unequal offsets"
check [near [offset::worst {3.25 -4.75}] 4.75] "worst {3.25 -4.75} is 4.75"
check [near [offset::worst {-4.75 3.25}] 4.75] "worst {-4.75 3.25} is 4.75"
check [near [offset::worst {7.75 -1.25}] 7.75] "worst {7.75 -1.25} is 7.75"
check [near [offset::worst {-1.25 7.75}] 7.75] "worst {-1.25 7.75} is 7.75"

# Check the majority vote
puts "majority"
check [expr {[offset::majority {1 0 1}] == 1}] "majority {1 0 1} is 1"
check [expr {[offset::majority {0 1 0}] == 0}] "majority {0 1 0} is 0"
check [expr {[offset::majority {0 0 1}] == 0}] "majority {0 0 1} is 0"

# Check that a comparator of the wrong sign is refused on either ramp
puts "wrong sign"
set rows [offset::read_table [file join $cases offset_inverted_rising.txt] {vin_mv v(qa) v(qb)}]
set inputs [lmap row $rows {lindex $row 0}]
check_error {offset::transition $inputs [offset::decisions [lmap row $rows {lindex $row 1}] 0.6]} "slice A reading 1 then 0 on a rising ramp"
check [near [offset::transition $inputs [offset::decisions [lmap row $rows {lindex $row 2}] 0.6]] -1.25] "slice B beside it still at -1.25 mV"
set rows [offset::read_table [file join $cases offset_inverted_falling.txt] {vin_mv v(qa) v(qb)}]
set inputs [lmap row $rows {lindex $row 0}]
check_error {offset::transition $inputs [offset::decisions [lmap row $rows {lindex $row 2}] 0.6]} "slice B reading 0 then 1 on a falling ramp"
check [near [offset::transition $inputs [offset::decisions [lmap row $rows {lindex $row 1}] 0.6]] -4.75] "slice A beside it still at -4.75 mV"

# Check that noise at the edge is kept and a lone flip is not a transition
puts "noisy decisions"
check [near [attempt {offset::transition {1 2 3 4 5 6 7 8} {0 0 0 1 0 1 1 1}}] 4.5] "one early 1 and one late 0 leave 4.5"
check [near [attempt {offset::transition {8 7 6 5 4 3 2 1} {1 1 1 0 1 0 0 0}}] 4.5] "the same on a falling ramp"
check_error {offset::transition {1 2 3 4 5 6} {0 0 1 0 0 0}} "a lone 1 among zeros"
check_error {offset::transition {1 2 3 4 5 6} {1 0 0 0 0 0}} "a single 1 below the zeros"

# Check the ramp value at the strobes: -20 mV until 15.5 ns, +20 mV from 515.5 ns
puts "ramp value"
check [near [offset::ramp_value 3e-9 15.5e-9 515.5e-9 -20 20] -20.0] "before the ramp"
check [near [offset::ramp_value 15.5e-9 15.5e-9 515.5e-9 -20 20] -20.0] "at its start"
check [near [offset::ramp_value 28e-9 15.5e-9 515.5e-9 -20 20] -19.0] "one strobe in, one step of 1 mV"
check [near [offset::ramp_value 265.5e-9 15.5e-9 515.5e-9 -20 20] 0.0] "half way"
check [near [offset::ramp_value 600e-9 15.5e-9 515.5e-9 -20 20] 20.0] "after its end"
check [near [offset::ramp_value 28e-9 15.5e-9 515.5e-9 20 -20] 19.0] "a falling ramp"
check_error {offset::ramp_value 28e-9 515.5e-9 15.5e-9 -20 20} "end before start"
check_error {offset::ramp_value 28e-9 15.5e-9 abc -20 20} "a word for a time"

# Check that bad inputs are refused
puts "bad inputs"
check_error {offset::read_table [file join $cases offset_absent.txt] {vin_mv v(qa)}} "missing table"
check_error {offset::read_table [file join $cases offset_garbled.txt] {vin_mv v(qa) v(qb)}} "garbled table"
check_error {offset::read_table [file join $cases offset_rising.txt] {vin_mv v(qc)}} "missing column"
check_error {
    set rows [offset::read_table [file join $cases offset_no_edge.txt] {vin_mv v(qa)}]
    offset::transition [lmap row $rows {lindex $row 0}] [offset::decisions [lmap row $rows {lindex $row 1}] 0.6]
} "ramp without an edge"
check_error {offset::transition {1 2 3} {0 1 2}} "decision that is not 0 or 1"
check_error {offset::worst {}} "worst of nothing"
check_error {offset::worst {1.0 abc}} "worst of a word"
check_error {offset::majority {1 0}} "majority of an even count"

finish
