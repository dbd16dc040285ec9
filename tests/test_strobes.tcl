# Strobe timing tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure strobes.tcl]

# Sample a waveform given as {time value} corners on a 0.25 ns grid
proc sampled {corners stop} {
    set times {}
    set values {}
    lassign [lindex $corners 0] - first
    for {set n 0} {$n * 0.25e-9 <= $stop + 1e-15} {incr n} {
        set time [expr {$n * 0.25e-9}]
        set value $first
        foreach a [lrange $corners 0 end-1] b [lrange $corners 1 end] {
            lassign $a t0 v0
            lassign $b t1 v1
            if {$time >= $t0 && $time <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            }
        }
        if {$time > [lindex $corners end 0]} {
            set value [lindex $corners end 1]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

set stop 10e-9
lassign [sampled {{0 0} {2e-9 0} {3e-9 1.2} {7e-9 1.2} {8e-9 0}} $stop] times pulse
set low [lrepeat [llength $times] 0.0]
lassign [sampled {{0 0} {4e-9 0} {4.5e-9 1.2}} $stop] - late
lassign [sampled {{0 0} {2e-9 0} {3e-9 1.2}} $stop] - early

puts "test_strobes: crossings in a window"
check_near [attempt {measure::first_crossing $times $pulse 0.6 rise 0 $stop}] 2.5e-9 1e-12 "pulse rises at 2.5 ns"
check_near [attempt {measure::first_crossing $times $pulse 0.6 fall 0 $stop}] 7.5e-9 1e-12 "pulse falls at 7.5 ns"
check_near [attempt {measure::first_crossing $times $pulse 0.3 rise 0 $stop}] 2.25e-9 1e-12 "quarter level crossed at 2.25 ns"
check_error {measure::first_crossing $times $pulse 0.6 rise 3e-9 $stop} "rise before the window"
check_near [attempt {measure::last_crossing $times $pulse 0.6 0 $stop}] 7.5e-9 1e-12 "last crossing is the fall"
check_near [attempt {measure::last_crossing $times $pulse 0.6 0 5e-9}] 2.5e-9 1e-12 "last crossing before 5 ns is the rise"
check [expr {[attempt {measure::last_crossing $times $low 0.6 0 $stop}] eq {}}] "flat waveform has no last crossing"

puts "test_strobes: latch decisions"
check_near [attempt {measure::decision_instant $times $late $low 0.6 1e-9 $stop}] 4.25e-9 1e-12 "P side decides at 4.25 ns"
check_near [attempt {measure::decision_instant $times $low $late 0.6 1e-9 $stop}] 4.25e-9 1e-12 "N side decides at 4.25 ns"
check_error {measure::decision_instant $times $low $low 0.6 1e-9 $stop} "latch that never decides"
set slowest [attempt {measure::slowest_decision $times [list [list $early $low] [list $low $late]] 0.6 1e-9 $stop}]
check [expr {[lindex $slowest 1] == 1 && abs([lindex $slowest 0] - 4.25e-9) < 1e-12}] "slowest of early, late is the second at 4.25 ns ($slowest)"
set slowest [attempt {measure::slowest_decision $times [list [list $low $late] [list $early $low]] 0.6 1e-9 $stop}]
check [expr {[lindex $slowest 1] == 0 && abs([lindex $slowest 0] - 4.25e-9) < 1e-12}] "slowest of late, early is the first at 4.25 ns ($slowest)"
check_error {measure::slowest_decision $times {} 0.6 1e-9 $stop} "no latches"
check_error {measure::slowest_decision $times [list [list $early]] 0.6 1e-9 $stop} "latch with one output"

puts "test_strobes: last output change"
set change [attempt {measure::last_change $times [list $early $pulse $low] 0.6 0 $stop}]
check [expr {[lindex $change 1] == 1 && abs([lindex $change 0] - 7.5e-9) < 1e-12}] "pulse changes last, at 7.5 ns ($change)"
set change [attempt {measure::last_change $times [list $pulse $early $low] 0.6 0 $stop}]
check [expr {[lindex $change 1] == 0 && abs([lindex $change 0] - 7.5e-9) < 1e-12}] "same in the other order ($change)"
set change [attempt {measure::last_change $times [list $late $early] 0.6 0 $stop}]
check [expr {[lindex $change 1] == 0 && abs([lindex $change 0] - 4.25e-9) < 1e-12}] "late step changes last ($change)"
check [expr {[attempt {measure::last_change $times [list $low $low] 0.6 0 $stop}] eq {}}] "no output changes"

puts "test_strobes: settling into a band"
# Halve the distance to 0.5 V every nanosecond
set decay_times {}
set decay {}
for {set k 0} {$k <= 10} {incr k} {
    lappend decay_times [expr {$k * 1e-9}]
    lappend decay [expr {0.5 + 0.1 * pow(2, -$k)}]
}
check_near [attempt {measure::settle_instant $decay_times $decay 0.001 0 10e-9}] 6e-9 1e-15 "1 mV band left last at 6 ns"
check_near [attempt {measure::settle_instant $decay_times $decay 0.002 0 10e-9}] 5e-9 1e-15 "2 mV band left last at 5 ns"
check_near [attempt {measure::settle_instant $decay_times $decay 0.5 2e-9 10e-9}] 2e-9 1e-15 "wide band gives the window start"
set rising [lmap value $decay {expr {1.0 - $value}}]
check_near [attempt {measure::settle_instant $decay_times $rising 0.001 0 10e-9}] 6e-9 1e-15 "rising approach left last at 6 ns"
check_error {measure::settle_instant $decay_times $decay 0 0 10e-9} "zero band"
check_error {measure::settle_instant $decay_times $decay 0.001 0 11e-9} "window past the record"
check_error {measure::settle_instant $decay_times [lreplace $decay 3 3 nan] 0.001 0 10e-9} "value that is not a number"

puts "test_strobes: corrected codes"
set high 1.2
set coarse [concat [lrepeat 8 $high] [lrepeat 7 0.0]]
set fine [concat [lrepeat 2 $high] [lrepeat 5 0.0]]
check [expr {[attempt {measure::latched_code $coarse $fine 0.6}] == 32}] "eight coarse and two fine ones give 32"
set fine [concat [lrepeat 5 0.0] [lrepeat 2 $high]]
check [expr {[attempt {measure::latched_code $coarse $fine 0.6}] == 32}] "the ones are counted wherever they sit"
check [expr {[attempt {measure::latched_code [lrepeat 15 0.0] [lrepeat 7 0.0] 0.6}] == 0}] "no ones clip to 0"
check [expr {[attempt {measure::latched_code [lrepeat 15 $high] [lrepeat 7 $high] 0.6}] == 63}] "all ones clip to 63"
check [expr {[attempt {measure::latched_code [lrepeat 15 $high] [lrepeat 7 0.0] 0.6}] == 58}] "coarse 15 alone gives 58"
check_error {measure::latched_code [lrepeat 14 $high] [lrepeat 7 0.0] 0.6} "14 coarse levels"
check_error {measure::latched_code [lrepeat 15 $high] [lrepeat 8 0.0] 0.6} "8 fine levels"
check_error {measure::latched_code [lreplace $coarse 2 2 high] [lrepeat 7 0.0] 0.6} "coarse level that is a word"

puts "test_strobes: largest magnitude at instants"
set positive [lmap time $times {expr {$time * 1e8}}]
set negative [lmap time $times {expr {-$time * 2e8}}]
check_near [attempt {measure::largest_magnitude_at $times [list $positive $negative] {1e-9 3e-9}}] 0.6 1e-9 "negative ramp gives 0.6 at 3 ns"
check_near [attempt {measure::largest_magnitude_at $times [list $negative $positive] {3e-9 1e-9}}] 0.6 1e-9 "same in the other order"
check_near [attempt {measure::largest_magnitude_at $times [list $positive] {1e-9 3e-9}}] 0.3 1e-9 "positive ramp alone gives 0.3"
check_near [attempt {measure::largest_magnitude_at $times [list $positive] {1.125e-9}}] 0.1125 1e-9 "value between samples is interpolated"
check_error {measure::largest_magnitude_at $times [list $positive] {}} "no instants"
check_error {measure::largest_magnitude_at $times {} {1e-9}} "no waveforms"
check_error {measure::largest_magnitude_at $times [list [lrange $positive 1 end]] {1e-9}} "short waveform"
check_error {measure::largest_magnitude_at $times [list $positive] {20e-9}} "instant past the record"

puts "test_strobes: garbled waveforms"
check_error {measure::first_crossing $times [lrange $pulse 0 end-1] 0.6 rise 0 $stop} "values shorter than times"
check_error {measure::first_crossing $times $pulse 0.6 up 0 $stop} "direction that is neither rise nor fall"
check_error {measure::first_crossing $times $pulse 0.6 rise $stop 0} "empty window"
check_error {measure::decision_instant $times $late [lrange $low 1 end] 0.6 0 $stop} "outputs of unequal length"
check_error {measure::decision_instant $times $late [lreplace $low 5 5 x] 0.6 0 $stop} "output that is a word"

finish
