# Coarse bench record tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure table.tcl]
source [file join $here .. scripts measure coarse.tcl]

set period 12.5e-9
set vdd 1.2
set alpha 0.586

# Return the input of each conversion, a settling run and a 20 mV ramp at each common mode
proc coarse_inputs {} {
    set inputs {}
    foreach cm {0.675 0.725} {
        foreach n {0 1 2} {
            lappend inputs [list -0.42 $cm]
        }
        for {set m 0} {$m <= 42} {incr m} {
            lappend inputs [list [expr {-0.42 + 0.02 * $m}] $cm]
        }
    }
    return $inputs
}

# Build coarse record rows on a 0.1 ns grid, ordered as coarse_columns
#
# PHS is high for the first half of each period and PHC from 1.1 ns to 5.1 ns
# after its fall. SP - SN is zero in track, alpha times the sample in hold
# and 50 mV more once PHC is high, as kickback would leave it. Each decision
# is the sample against its threshold, latched 0.5 ns after PHC rises.
proc coarse_rows {thresholds {strobe 1}} {
    global period vdd alpha
    set inputs [coarse_inputs]
    set rows {}
    set steps [expr {int(round($period / 0.1e-9))}]
    set bits [lrepeat 15 0.0]
    set held 0.0
    for {set k 0} {$k < [llength $inputs]} {incr k} {
        lassign [lindex $inputs $k] vin cm
        for {set n 0} {$n < $steps} {incr n} {
            set time [expr {($k * $steps + $n) * 0.1e-9}]
            set phs [expr {$n < $steps / 2 ? $vdd : 0.0}]
            set phc [expr {$strobe && $n >= 73 && $n < 113 ? $vdd : 0.0}]
            if {$phs > 0} {
                set difference 0.0
            } else {
                set difference [expr {$alpha * $vin + ($phc > 0 ? 0.05 : 0.0)}]
            }
            if {$strobe && $n == 78} {
                set bits [lmap threshold $thresholds {expr {$vin > $threshold ? $vdd : 0.0}}]
            }
            lappend rows [list $time [expr {$cm + $vin / 2}] [expr {$cm - $vin / 2}] $phs $phc \
                              [expr {0.6 + $difference / 2}] [expr {0.6 - $difference / 2}] {*}$bits]
        }
    }
    return $rows
}

# Ideal thresholds with errors {comparator error ...} added
proc thresholds_with {errors} {
    set thresholds {}
    for {set j 1} {$j <= 15} {incr j} {
        set threshold [expr {($j - 8) * 0.05 + 0.003}]
        if {[dict exists $errors $j]} {
            set threshold [expr {($j - 8) * 0.05 + [dict get $errors $j]}]
        }
        lappend thresholds $threshold
    }
    return $thresholds
}

# Expect each threshold at the middle of the ramp step that holds it
proc expected_errors {thresholds} {
    set errors {}
    set j 0
    foreach threshold $thresholds {
        incr j
        set below [expr {-0.42 + 0.02 * floor(($threshold + 0.42) / 0.02)}]
        lappend errors [expr {$below + 0.01 - ($j - 8) * 0.05}]
    }
    return $errors
}

puts "test_coarse: conversions of a synthetic record"
set thresholds [thresholds_with {2 0.033 14 -0.017}]
set rows [coarse_rows $thresholds]
set conversions [attempt {measure::coarse_conversions $rows}]
set inputs [coarse_inputs]
check [expr {[llength $conversions] == [llength $inputs] - 3}] "[llength $conversions] conversions, all but the first two and the last, whose latch is past the end"
lassign [lindex $conversions 0] edge vin cm held bits
check [expr {$edge == 3}] "first conversion kept is sampling edge 3"
check_near $vin -0.42 1e-12 "its input at the sampling edge"
check_near $cm 0.675 1e-12 "its common mode"
check_near $held [expr {-0.42 * $alpha}] 1e-12 "its held difference before the strobe, without the kickback"
lassign [lindex $conversions 20] edge vin cm held bits
check_near $vin [lindex $inputs 22 0] 1e-12 "input of conversion 23"
check [expr {$bits eq [lmap threshold $thresholds {expr {$vin > $threshold}}]}] "decisions of conversion 23 from its own sample: $bits"
check_near [attempt {measure::coarse_alpha $conversions}] $alpha 1e-9 "alpha from every conversion"
check_error {measure::coarse_conversions [coarse_rows $thresholds 0]} "record without a strobe"
check_error {measure::coarse_conversions [lrange $rows 0 0]} "record of one row"
check_error {measure::coarse_conversions [lreplace $rows 500 500 [lrange [lindex $rows 500] 0 end-1]]} "row with a decision missing"
check_error {measure::coarse_conversions [lmap row $rows {lreplace $row 7 7 0.6}]} "decision half way between the rails"
check_error {measure::coarse_conversions [lreplace $rows 400 400]} "record with a row missing from its grid"

puts "test_coarse: conversions at each common mode"
foreach {level edge count} {0.675 5 42 0.725 49 43} {
    set split [attempt {measure::common_mode_records $conversions $level}]
    set records [attempt {dict get $split records}]
    check [expr {[llength $records] == $count}] "$count records at $level V: [llength $records]"
    check [expr {[attempt {lindex $records 0 0}] == $edge}] "first kept at edge $edge, two after the common mode is reached"
    check_near [attempt {dict get $split step_max}] 0.02 1e-12 "largest step 20 mV at $level V"
}
check_error {measure::common_mode_records $conversions 0.700} "common mode that never occurs"
check_error {measure::common_mode_records {{3 0.1 0.675 0.05}} 0.675} "conversion without its decisions"

# Steps of unequal size, the larger one first and last
foreach {label inputs} {"larger step last" {0.00 0.01 0.02 0.03 0.07} "larger step first" {0.00 0.01 0.02 0.06 0.07}} {
    set edge 0
    set list [lmap vin $inputs {list [incr edge] $vin 0.675 0.0 {0 1}}]
    check_near [attempt {dict get [measure::common_mode_records $list 0.675] step_max}] 0.04 1e-12 "$label: 40 mV"
}

puts "test_coarse: threshold errors, the worst in both orders"
foreach errors {{2 0.033 14 -0.017} {2 -0.017 14 0.033}} {
    set thresholds [thresholds_with $errors]
    set conversions [measure::coarse_conversions [coarse_rows $thresholds]]
    set expected [expected_errors $thresholds]
    foreach level {0.675 0.725} {
        set fit [attempt {measure::common_mode_errors [dict get [measure::common_mode_records $conversions $level] records]}]
        set found [attempt {dict get $fit errors}]
        set ok [expr {[llength $found] == 15}]
        foreach value $found wanted $expected {
            if {![string is double -strict $value] || abs($value - $wanted) > 1e-9} {
                set ok 0
            }
        }
        check $ok "errors $errors at $level V: each at its step's middle"
        check_near [attempt {dict get $fit worst}] 0.03 1e-9 "errors $errors at $level V: worst 30 mV by size"
        check [expr {[attempt {dict get $fit failures}] eq {}}] "errors $errors at $level V: no failure"
    }
}

# A comparator beyond the ramp is reported and leaves no worst
set thresholds [thresholds_with {15 0.5}]
set conversions [measure::coarse_conversions [coarse_rows $thresholds]]
set fit [attempt {measure::common_mode_errors [dict get [measure::common_mode_records $conversions 0.675] records]}]
check [expr {[attempt {lindex [dict get $fit errors] 14}] eq {} && [attempt {llength [dict get $fit failures]}] == 1}] "comparator 15 never flips: [attempt {dict get $fit failures}]"
check [expr {[attempt {dict get $fit worst}] eq {}}] "no worst error with a threshold missing"
check_near [attempt {lindex [dict get $fit errors] 0}] 0.0 1e-9 "comparator 1 still measured"
check_error {measure::common_mode_errors {}} "no records"

puts "test_coarse: reading a record"
set rows [attempt {measure::load_coarse_record [file join $here cases coarse_record_short.txt]}]
check [expr {[llength $rows] == 3 && [llength [lindex $rows 0]] == 22}] "three rows of 22 values"
check [expr {[attempt {lindex $rows 1 3}] == 1.2 && [attempt {lindex $rows 1 4}] == 0.0}] "PHS and PHC by name, not by position in the file"
check [expr {[attempt {lindex $rows 2 end}] == 1.2}] "q15 last"
check_error {measure::load_coarse_record [file join $here cases coarse_record_no_q15.txt]} "record without q15"
check_error {measure::load_coarse_record [file join $here cases coarse_record_garbled.txt]} "record with nan"
check_error {measure::load_coarse_record [file join $here cases no_such_record.txt]} "missing record"

puts "test_coarse: post script on a synthetic record"
set folder [file join $here .. build tests coarse]
file mkdir $folder
set handle [open [file join $folder coarse_record.txt] w]
puts $handle [join $measure::coarse_columns]
foreach row [coarse_rows [thresholds_with {2 0.033 14 -0.017}]] {
    puts $handle $row
}
close $handle
set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $here .. scripts coarse_post.tcl] 2>@1} output]
puts [join [lmap line [split $output \n] {string cat "    " $line}] \n]
check [expr {$status == 0}] "coarse_post exits cleanly"
set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
        dict set figures $name $value
    }
}
check_near [attempt {dict get $figures alpha}] $alpha 1e-4 "alpha printed"
check_near [attempt {dict get $figures err_max_cm675_mv}] 30.0 0.01 "err_max_cm675_mv printed"
check_near [attempt {dict get $figures err_max_cm725_mv}] 30.0 0.01 "err_max_cm725_mv printed"
check_near [attempt {dict get $figures err_cm675_j02_mv}] 30.0 0.01 "comparator 2 at +30 mV"
check_near [attempt {dict get $figures err_cm725_j14_mv}] -10.0 0.01 "comparator 14 at -10 mV"
check_near [attempt {dict get $figures step_cm675_mv}] 20.0 0.01 "step_cm675_mv printed"
file delete [file join $folder coarse_record.txt]
set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $here .. scripts coarse_post.tcl] 2>@1} output]
check [expr {$status != 0}] "coarse_post fails without a record: [lindex [split $output \n] end]"

finish
