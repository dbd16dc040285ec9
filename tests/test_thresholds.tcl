# Coarse threshold tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure table.tcl]
source [file join $here .. scripts measure thresholds.tcl]
source [file join $here .. scripts measure offset.tcl]

# Compare two lists of numbers element by element
proc check_list {values expected tolerance what} {
    if {[llength $values] != [llength $expected]} {
        check 0 "$what: '$values', expected $expected"
        return
    }
    set ok 1
    foreach value $values wanted $expected {
        if {![string is double -strict $value] || abs($value - $wanted) > $tolerance} {
            set ok 0
        }
    }
    check $ok "$what: $values, expected $expected +/- $tolerance"
}

# Flip the decisions of one comparator in every record
proc invert_comparator {records j} {
    set flipped {}
    foreach record $records {
        set position [expr {$j + 1}]
        lappend flipped [lreplace $record $position $position [expr {1 - int([lindex $record $position])}]]
    }
    return $flipped
}

puts "test_thresholds: known ramp"
set ramp [measure::read_table [file join $here cases thresholds_ramp.txt] 5]
set thresholds [attempt {measure::coarse_thresholds $ramp}]
check_list $thresholds {-0.045 0.015 0.025} 1e-9 "thresholds at the midpoints of the flips"
check_list [attempt {measure::threshold_errors $thresholds}] {0.005 0.015 -0.025} 1e-9 "errors against -50, 0 and +50 mV"
check_near [attempt {offset::worst [measure::threshold_errors $thresholds]}] 0.025 1e-9 "worst error is comparator 3 by size"

check_near [attempt {measure::coarse_threshold $ramp 2}] 0.015 1e-9 "comparator 2 alone"
check_near [attempt {measure::ideal_threshold 1 15}] -0.35 1e-12 "comparator 1 of 15 ideally at -350 mV"
check_near [attempt {measure::ideal_threshold 15 15}] 0.35 1e-12 "comparator 15 of 15 ideally at +350 mV"
check_error {measure::ideal_threshold 16 15} "comparator 16 of 15"
check_error {measure::coarse_threshold $ramp 4} "comparator 4 of 3"
check_error {measure::coarse_threshold $ramp 0} "comparator 0"

puts "test_thresholds: order of the records"
set falling {}
set index 0
foreach record [lreverse $ramp] {
    lappend falling [lreplace $record 0 0 $index]
    incr index
}
check_list [attempt {measure::coarse_thresholds $falling}] {-0.045 0.015 0.025} 1e-9 "falling ramp gives the same thresholds"

puts "test_thresholds: worst error in both orders"
set reversed [lreverse $ramp]
set mirrored {}
set index 0
foreach record $reversed {
    lassign $record - vin q1 q2 q3
    lappend mirrored [list $index [expr {-$vin}] [expr {1 - $q3}] [expr {1 - $q2}] [expr {1 - $q1}]]
    incr index
}
set mirrored_thresholds [attempt {measure::coarse_thresholds $mirrored}]
check_list $mirrored_thresholds {-0.025 -0.015 0.045} 1e-9 "mirrored ramp puts the large error first"
check_near [attempt {offset::worst [measure::threshold_errors $mirrored_thresholds]}] 0.025 1e-9 "worst error found first in the list"

puts "test_thresholds: one glitch near a threshold"
set glitch [lreplace $ramp 8 8 {8 -0.020 1 1 0}]
check_list [attempt {measure::coarse_thresholds $glitch}] {-0.045 0.015 0.025} 1e-9 "a lone wrong decision 35 mV away leaves the thresholds"
check_error {measure::coarse_thresholds $glitch 0} "glitch with no wrong decision allowed"

puts "test_thresholds: logic levels"
check [expr {[attempt {measure::logic_bit 1.15 1.2}] == 1}] "1.15 V on 1.2 V reads 1"
check [expr {[attempt {measure::logic_bit 0.05 1.2}] == 0}] "0.05 V on 1.2 V reads 0"
check_error {measure::logic_bit 0.6 1.2} "level half way between the rails"
check_error {measure::logic_bit 0.5 0} "zero supply"

puts "test_thresholds: alpha slope"
check_near [attempt {measure::slope {{-0.2 -0.16} {0.0 0.0} {0.3 0.24}}}] 0.8 1e-12 "slope 0.8"
check_near [attempt {measure::slope {{-0.2 0.16} {0.3 -0.24}}}] -0.8 1e-12 "negative slope keeps its sign"
check_error {measure::slope {{0.1 0.08}}} "one point"
check_error {measure::slope {{0.1 0.08} {0.1 0.09}}} "points with one x"

puts "test_thresholds: missing and garbled input"
check_error {measure::coarse_thresholds {}} "no records"
check_error {measure::coarse_thresholds [lrange $ramp 0 0]} "one record"
check_error {measure::coarse_thresholds [invert_comparator $ramp 2]} "inverted comparator"
check_error {measure::coarse_thresholds [lrange $ramp 0 5]} "comparator that never flips"
set dither {}
foreach record $ramp {
    lappend dither [lreplace $record 2 2 [expr {int([lindex $record 0]) % 2}]]
}
check_error {measure::coarse_thresholds $dither} "comparator that toggles on every conversion"
check_error {measure::coarse_thresholds [lreplace $ramp 4 4 {4 -0.06 0 0}]} "record with a decision missing"
check_error {measure::coarse_thresholds [lreplace $ramp 4 4 {4 -0.06 0 0.5 0}]} "decision that is not a bit"
check_error {measure::coarse_thresholds [lreplace $ramp 4 4 {2 -0.06 0 0 0}]} "indices that do not increase"
check_error {measure::coarse_thresholds [lreplace $ramp 4 4 {4 abc 0 0 0}]} "input that is not a number"
check_error {measure::threshold_errors {}} "no thresholds"
check_error {measure::threshold_errors {0.01 x}} "threshold that is not a number"
check_error {measure::read_table [file join $here cases thresholds_garbled.txt] 5} "garbled case file"
check_error {measure::read_table [file join $here cases no_such_file.txt] 5} "missing case file"

finish
