# Ramp span and ramp conversion tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure ramp.tcl]

# Tabulate a held, ramped and held input on an uneven grid up to stop
#
# The shape command prefix is called with each time and returns the input.
proc tabulate {shape stop} {
    set waveform {}
    set time 0.0
    set toggle 0
    while {$time <= $stop} {
        lappend waveform [list $time [{*}$shape $time]]
        set time [expr {$time + ([incr toggle] % 2 ? 0.37e-9 : 0.61e-9)}]
    }
    return $waveform
}

# Return the input of a ramp from low to high between start and stop
proc ramp {low high start stop time} {
    set share [expr {max(0.0, min(1.0, ($time - $start) / ($stop - $start)))}]
    return [expr {$low + ($high - $low) * $share}]
}

puts "test_ramp: rising and falling ramps"
foreach {low high start stop} {-0.405 0.405 195.3e-9 995.3e-9  0.405 -0.405 100.1e-9 600.1e-9  -0.1 0.0 50e-9 60e-9} {
    set label "[expr {$low * 1e3}] to [expr {$high * 1e3}] mV"
    set span [attempt {measure::ramp_span [tabulate [list ramp $low $high $start $stop] 1.1e-6]}]
    check_near [attempt {dict get $span start}] $start 1e-13 "$label: starts at [expr {$start * 1e9}] ns, between two points"
    check_near [attempt {dict get $span stop}] $stop 1e-13 "$label: stops at [expr {$stop * 1e9}] ns"
    check_near [attempt {dict get $span low}] $low 1e-12 "$label: first level"
    check_near [attempt {dict get $span high}] $high 1e-12 "$label: last level"
}

puts "test_ramp: inputs that hold no ramp"
check_error {measure::ramp_span [tabulate {ramp 0.1 0.1 100e-9 200e-9} 1e-6]} "input that never moves"
check_error {measure::ramp_span [tabulate {ramp -0.01 0.01 100e-9 200e-9} 1e-6]} "ramp of 20 mV, under two codes"
check_error {measure::ramp_span {{0 -0.4} {1e-9 -0.4} {2e-9 0.4} {3e-9 0.4}}} "step with no point between the levels"
check_error {measure::ramp_span {{0 -0.4} {1e-9 -0.4} {2e-9 0.0} {3e-9 0.4} {4e-9 0.4}}} "ramp of one point"
check_error {measure::ramp_span [tabulate {ramp -0.4 0.4 0 800e-9} 1e-6]} "ramp that starts with the record"
check_error {measure::ramp_span [tabulate {ramp -0.4 0.4 200e-9 2e-6} 1e-6]} "ramp still moving at the end"

# Return a ramp with a dip of 20 mV at one instant
proc dipped {time} {
    set value [ramp -0.4 0.4 100e-9 900e-9 $time]
    return [expr {$time >= 500e-9 && $time < 510e-9 ? $value - 0.02 : $value}]
}
check_error {measure::ramp_span [tabulate dipped 1e-6]} "ramp that turns back"

# Return a ramp that bends, as a settling source would
proc bent {time} {
    set share [expr {max(0.0, min(1.0, ($time - 100e-9) / 800e-9))}]
    return [expr {-0.4 + 0.8 * $share * $share}]
}
check_error {measure::ramp_span [tabulate bent 1e-6]} "ramp that is not straight"

# Return a ramp whose first level moves before the ramp
proc early {time} {
    return [expr {$time > 50e-9 && $time < 52e-9 ? -0.39 : [ramp -0.4 0.4 100e-9 900e-9 $time]}]
}
check_error {measure::ramp_span [tabulate early 1e-6]} "first level that moves before the ramp"
check_error {measure::ramp_span [lreplace [tabulate {ramp -0.4 0.4 100e-9 900e-9} 1e-6] 40 40 {x 0.1}]} "garbled time"
set waveform [tabulate {ramp -0.4 0.4 100e-9 900e-9} 1e-6]
check_error {measure::ramp_span [lreplace $waveform 400 400 [list [lindex $waveform 400 0] NaN]]} "input of NaN on the ramp"

puts "test_ramp: conversions on the ramp"
set conversions {{90e-9 93e-9 1 0} {100e-9 103e-9 1 0} {110e-9 113e-9 0 5} {120e-9 123e-9 1 9}
    {130e-9 133e-9 1 9} {140e-9 143e-9 1 14} {150e-9 153e-9 1 63}}
set chosen [attempt {measure::ramp_conversions $conversions 100e-9 140e-9}]
check [expr {[attempt {dict get $chosen judged}] eq [lrange [lreplace $conversions 2 2] 1 4]}] \
    "valid conversions from 100 to 140 ns, both ends kept: [attempt {dict get $chosen judged}]"
check [expr {[attempt {dict get $chosen sampled}] == 5}] "five sampled on the ramp, one of them without VALID"
set chosen [attempt {measure::ramp_conversions $conversions 101e-9 139e-9}]
check [expr {[llength [attempt {dict get $chosen judged}]] == 2 && [attempt {dict get $chosen sampled}] == 3}] "samples just outside the ramp left out"
check_error {measure::ramp_conversions {{100e-9 103e-9 1}} 0 1e-6} "conversion without its code"
check_error {measure::ramp_conversions {{abc 103e-9 1 5}} 0 1e-6} "sampling instant that is not a number"
check_error {measure::ramp_conversions $conversions x 1e-6} "ramp start that is not a number"

puts "test_ramp: codes seen"
check [expr {[attempt {measure::codes_seen $conversions}] == 5}] "codes 0, 5, 9, 14 and 63 seen"
check [expr {[attempt {measure::codes_seen [lrange $conversions 3 4]}] == 1}] "one code seen twice"
check_error {measure::codes_seen {}} "no conversions"
check_error {measure::codes_seen {{1e-9 2e-9 1 64}}} "code of 64"
check_error {measure::codes_seen {{1e-9 2e-9 1}}} "conversion without its code"

finish
