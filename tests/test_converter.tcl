# Whole-converter figure tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure record.tcl]
source [file join $here .. scripts measure clocks.tcl]
source [file join $here .. scripts measure sleep.tcl]

set period 12.5e-9

# Rising edges every period from a first one, with pauses {edge length ...} after some
proc edges {first count {pauses {}}} {
    global period
    set edges {}
    set time $first
    for {set n 0} {$n < $count} {incr n} {
        lappend edges $time
        set time [expr {$time + $period}]
        if {[dict exists $pauses $n]} {
            set time [expr {$time + [dict get $pauses $n]}]
        }
    }
    return $edges
}

puts "test_converter: record layout"
set record [attempt {measure::load_converter_record [file join $here cases record_ramp_layout.txt] ramp}]
check [expr {[attempt {dict get $record times}] eq {0.0 1e-9 2e-9}}] "times read: [attempt {dict get $record times}]"
check [expr {[attempt {dict get $record vin}] eq {0.1 0.2 0.3}}] "vin from the ninth vector"
check [expr {[attempt {dict get $record supply}] eq {-0.0005 -0.0004 -0.0003}}] "supply from the tenth"
check [expr {[attempt {dict get $record reset}] eq {0.0 1.2 1.2}}] "RST_N from the eleventh"
check [expr {[attempt {measure::code_at [dict get $record times] [dict get $record bits] 0.0 0.6}] == 43}] "code 43 from DOUT5 first at the first row"
check [expr {[attempt {measure::code_at [dict get $record times] [dict get $record bits] 2e-9 0.6}] == 20}] "code 20 at the last row"
check [expr {[attempt {measure::record_pairs $record vin}] eq {{0.0 0.1} {1e-9 0.2} {2e-9 0.3}}}] "input paired with its times"
check_error {measure::record_pairs $record plate_a} "column the ramp record does not have"
check_error {measure::load_converter_record [file join $here cases record_ramp_layout.txt] sine} "ramp record read as a sine record"
check_error {measure::load_converter_record [file join $here cases record_ramp_layout.txt] trim} "bench with no layout"
check_error {measure::load_converter_record [file join $here cases no_such_record.txt] ramp} "missing record"
foreach {bench count} {sine 14 ramp 11 wake 13} {
    check [expr {[llength [dict get $measure::converter_columns $bench]] == $count}] "$bench record has $count vectors"
}
check [expr {[lrange [dict get $measure::converter_columns sine] end-2 end] eq {plate_a plate_b phase}}] "sine record ends with the two plates and the switch phase"
check [expr {[lrange [dict get $measure::converter_columns wake] end-1 end] eq {sleep vrefc}}] "wake record ends with SLEEP and VREFC"

puts "test_converter: valid conversions and sampled codes"
set conversions {{1e-9 2e-9 0 5} {2e-9 3e-9 1 6} {3e-9 4e-9 0 7} {4e-9 5e-9 1 8} {5e-9 6e-9 1 9}}
check [expr {[attempt {measure::valid_conversions $conversions 2}] eq {{2e-9 3e-9 1 6} {4e-9 5e-9 1 8}}}] "first two with VALID"
check_error {measure::valid_conversions $conversions 4} "four asked, three valid"
check_error {measure::valid_conversions {{1e-9 2e-9 1}} 1} "conversion without its code"
set codes [attempt {measure::sampled_codes {{1e-9 2e-9 1 40} {3e-9 4e-9 1 56}} {0 4e-9} {0.0 0.4}}]
check_near [attempt {lindex $codes 0 1}] 0.1 1e-12 "input at the first sampling edge, not at the read"
check_near [attempt {lindex $codes 1 1}] 0.3 1e-12 "input at the second sampling edge"
check [expr {[attempt {measure::code_error_max $codes}] == 0}] "both codes ideal"

puts "test_converter: judged events"
# Ideal codes are 40 at the first sample and 56 at the second
set events [attempt {measure::judged_events {{1e-9 2e-9 1 41} {1e-9 3e-9 1 39} {3e-9 4e-9 1 58} {3e-9 5e-9 0 54}} {0 4e-9} {0.0 0.4}}]
check [expr {$events eq {{2e-9 1 1} {3e-9 1 1} {4e-9 1 0} {5e-9 0 0}}}] "one code off either way is right, two off either way is wrong: $events"
check_error {measure::judged_events {{1e-9 2e-9 1 64}} {0 4e-9} {0.0 0.4}} "code of 64"
check_error {measure::judged_events {{5e-9 6e-9 1 33}} {0 4e-9} {0.0 0.4}} "sample outside the input record"

puts "test_converter: clocks and wrong valid codes"
set clock [edges 5e-9 40]
set events {}
foreach edge $clock {
    lappend events [list [expr {$edge + 3e-9}] [expr {$edge > 300e-9}] 1]
}
check [expr {[attempt {measure::clocks_and_misses $clock $events 24e-9}] eq {23 0}}] "clean start: 23 clocks, no miss"
set early [lreplace $events 10 10 [list [lindex $events 10 0] 1 0]]
check [expr {[attempt {measure::clocks_and_misses $clock $early 24e-9}] eq {23 1}}] "a wrong valid code before the start counts once and leaves 23"
set late [lreplace $events 30 30 [list [lindex $events 30 0] 1 0]]
check [expr {[attempt {measure::clocks_and_misses $clock $late 24e-9}] eq {30 1}}] "a wrong valid code after the start moves the count past it"
set before [lreplace $events 0 0 [list [lindex $events 0 0] 1 0]]
check [expr {[attempt {measure::clocks_and_misses $clock $before 24e-9}] eq {23 0}}] "a wrong valid code before the reference is not counted"
set two [lreplace $late 12 12 [list [lindex $late 12 0] 1 0]]
check [expr {[attempt {measure::clocks_and_misses $clock $two 24e-9}] eq {30 2}}] "two wrong valid codes"
check_error {measure::clocks_and_misses $clock [lreplace $events end end [list [lindex $events end 0] 1 0]] 24e-9} "wrong code on the last event"
check_error {measure::clocks_and_misses $clock {{30e-9 1}} 24e-9} "event without its flag"
check_error {measure::clocks_and_misses $clock $events later} "reference that is not a number"
check_near [attempt {measure::first_valid_after $events 24e-9}] 308e-9 1e-15 "first valid code after the reference"
check_near [attempt {measure::first_valid_after $events 400e-9}] 408e-9 1e-15 "first valid code after a later reference"
check_error {measure::first_valid_after $events 1e-6} "no valid code after the reference"

puts "test_converter: analog power"
check_near [attempt {measure::analog_mw {{0 -500e-6} {1e-6 -500e-6}} 0 1e-6 1.5}] 0.75 1e-12 "500 uA at 1.5 V is 0.75 mW"
check_near [attempt {measure::analog_mw {{0 -400e-6} {1e-6 -600e-6}} 0 1e-6 1.2}] 0.6 1e-12 "400 to 600 uA at 1.2 V is 0.6 mW"
check_error {measure::analog_mw {{0 -500e-6} {1e-6 -500e-6}} 0 1e-6 0} "zero supply voltage"
check_error {measure::analog_mw {{0 -500e-6} {1e-6 -500e-6}} 0 1e-6 {}} "no supply voltage"

puts "test_converter: longest clock pause in both orders"
set found [attempt {measure::longest_pause [edges 0 20 {12 1e-6}]}]
check_near [attempt {lindex $found 0}] [expr {12 * $period}] 1e-15 "one pause, starting on edge 12"
check_near [attempt {lindex $found 1}] [expr {13 * $period + 1e-6}] 1e-15 "one pause, ending on edge 13"
foreach {label pauses start} [list "longer pause second" {3 100e-9 14 500e-9} [expr {14 * $period + 100e-9}] \
                                  "longer pause first" {3 500e-9 14 100e-9} [expr {3 * $period}]] {
    set found [attempt {measure::longest_pause [edges 0 20 $pauses]}]
    check_near [attempt {expr {[lindex $found 1] - [lindex $found 0]}}] [expr {$period + 500e-9}] 1e-15 "$label: length"
    check_near [attempt {lindex $found 0}] $start 1e-15 "$label: start"
}
check_error {measure::longest_pause [edges 0 20]} "clock that never pauses"
check_error {measure::longest_pause {0 1e-6}} "two edges"
check_error {measure::longest_pause [lreverse [edges 0 20 {12 1e-6}]]} "edges out of order"

puts "test_converter: sleep phases"
set clock [edges 0 40 {19 100e-6}]
set asleep [expr {19 * $period}]
set awake [expr {$asleep + $period + 100e-6}]
set phases [attempt {measure::sleep_phases $clock [list [expr {$awake + 8.25 * $period}]]}]
check_near [attempt {dict get $phases asleep}] $asleep 1e-15 "asleep at the last edge before the pause"
check_near [attempt {dict get $phases awake}] $awake 1e-15 "awake at the first edge after it"
check_near [attempt {dict get $phases release}] [expr {$awake + 8.25 * $period}] 1e-15 "release where SLEEP falls"
check_near [attempt {dict get $phases period}] $period 1e-15 "period from the clock"
check_error {measure::sleep_phases $clock {}} "SLEEP never falls"
check_error {measure::sleep_phases $clock [list [expr {$awake + 2e-9}] [expr {$awake + 8e-9}]]} "SLEEP falls twice"
check_error {measure::sleep_phases $clock [list [expr {$asleep + 50e-6}]]} "SLEEP falls while the clock is stopped"

puts "test_converter: sleep currents in both orders"
# Build a source current of 300 uA awake and the given currents in the two parts of the sleep
proc sleep_current {stopped clocked} {
    global asleep awake period
    set release [expr {$awake + 8.25 * $period}]
    return [list [list 0 -300e-6] [list [expr {$asleep + 1e-9}] -300e-6] \
                [list [expr {$asleep + 2e-9}] [expr {-$stopped * 1e-6}]] [list [expr {$awake - 1e-9}] [expr {-$stopped * 1e-6}]] \
                [list $awake [expr {-$clocked * 1e-6}]] [list [expr {$release + 1e-9}] [expr {-$clocked * 1e-6}]] \
                [list [expr {$release + 2e-9}] -300e-6] [list [expr {$release + 1e-6}] -300e-6]]
}
foreach {stopped clocked} {2.0 7.0 7.0 2.0} {
    set currents [attempt {measure::sleep_currents [sleep_current $stopped $clocked] $phases}]
    check_near [attempt {dict get $currents stopped}] $stopped 1e-9 "stopped $stopped uA"
    check_near [attempt {dict get $currents clocked}] $clocked 1e-9 "clocked $clocked uA"
    check_near [attempt {dict get $currents worst}] 7.0 1e-9 "sleep current the larger, with $stopped uA stopped"
}
check_error {measure::sleep_currents [sleep_current 2.0 7.0] [dict remove $phases release]} "phases without the release"
check_error {measure::sleep_currents [lrange [sleep_current 2.0 7.0] 0 3] $phases} "current record that ends in the sleep"

puts "test_converter: VREFC across the sleep"
set vrefc [list {0 0.90} [list $asleep 0.90] [list $awake 0.87] [list [expr {$awake + 100e-9}] 0.885] [list [expr {$awake + 1e-6}] 0.90]]
set droop [attempt {measure::vrefc_droop $vrefc $asleep [expr {$awake + 50e-9}]}]
check_near [attempt {dict get $droop before}] 0.90 1e-12 "VREFC before the sleep"
check_near [attempt {dict get $droop after}] 0.8775 1e-12 "VREFC at the first valid code"
check_near [attempt {dict get $droop drop}] 0.0225 1e-12 "drop of 22.5 mV, positive when VREFC falls"
check_near [attempt {dict get [measure::vrefc_droop {{0 0.88} {1e-6 0.90}} 0 1e-6] drop}] -0.02 1e-12 "a rise reads as a negative drop"
check_error {measure::vrefc_droop $vrefc $awake $asleep} "first valid code before the sleep"
check_error {measure::vrefc_droop $vrefc $asleep 2e-3} "first valid code past the record"
check_error {measure::vrefc_droop {{0 x} {1e-6 0.9}} 0 1e-7} "VREFC that is not a number"

finish
