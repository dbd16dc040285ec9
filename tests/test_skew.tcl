# Sampling skew tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure skew.tcl]

set period 12.5e-9
set pi [expr {acos(-1)}]
set frequency [expr {15.0 / 32 / $period}]

# Source differential, 0.8 V peak to peak
proc source {time} {
    global pi frequency
    return [expr {0.4 * sin(2 * $pi * $frequency * $time)}]
}

# Return the source as {time vin} pairs on a 20 ps grid over 26 clocks
proc source_waveform {} {
    global period
    set waveform {}
    set count [expr {int(round(26 * $period / 20e-12))}]
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * 20e-12}]
        lappend waveform [list $time [source $time]]
    }
    return $waveform
}

# Return {edge coarse plate} for conversions 2 to 25, each side holding its gain times the source its delay before the edge
#
# The edges fall 3 ps off the grid, half a period into each clock.
proc held_samples {coarse_delay alpha plate_delay gain} {
    global period
    set samples {}
    for {set n 2} {$n < 26} {incr n} {
        set edge [expr {($n + 0.5) * $period + 3e-12}]
        lappend samples [list $edge [expr {$alpha * [source [expr {$edge - $coarse_delay}]]}] \
                             [expr {$gain * [source [expr {$edge - $plate_delay}]]}]]
    }
    return $samples
}

set waveform [source_waveform]

puts "test_skew: known delays and gains, skew of either sign"
foreach {coarse_delay alpha plate_delay gain} {
    250e-12 0.78 235e-12 0.989
    220e-12 0.62 260e-12 0.995
    2.2e-9 0.586 210e-12 0.987
    -300e-12 0.8 150e-12 1.0
} {
    set label [format "coarse %.0f ps, plate %.0f ps" [expr {$coarse_delay * 1e12}] [expr {$plate_delay * 1e12}]]
    set fit [attempt {measure::sampling_skew [held_samples $coarse_delay $alpha $plate_delay $gain] $waveform}]
    check_near [attempt {dict get $fit coarse_delay}] $coarse_delay 0.2e-12 "$label: coarse delay"
    check_near [attempt {dict get $fit plate_delay}] $plate_delay 0.2e-12 "$label: plate delay"
    check_near [attempt {dict get $fit skew}] [expr {$coarse_delay - $plate_delay}] 0.3e-12 "$label: skew, coarse less plate"
    check_near [attempt {dict get $fit alpha}] $alpha 1e-4 "$label: alpha"
    check_near [attempt {dict get $fit plate_gain}] $gain 1e-4 "$label: plate gain"
    check [expr {[attempt {dict get $fit coarse_rms}] < 1e-4 && [attempt {dict get $fit plate_rms}] < 1e-4}] \
        "$label: rms errors under 0.1 mV"
}

puts "test_skew: delays outside the search range"
check_error {measure::sampling_skew [held_samples 3.5e-9 0.78 235e-12 0.989] $waveform} "coarse 3.5 ns, above 3 ns"
check_error {measure::sampling_skew [held_samples 250e-12 0.78 -1.4e-9 0.989] $waveform} "plate -1.4 ns, below -1 ns"
check_error {measure::sampling_skew [held_samples 600e-12 0.78 235e-12 0.989] $waveform -200e-12 400e-12} \
    "coarse 600 ps in a search from -200 to 400 ps"

puts "test_skew: fits refuse"
set samples [held_samples 250e-12 0.78 235e-12 0.989]
check_error {measure::sampling_skew [lrange $samples 0 1] $waveform} "two samples"
check_error {measure::sampling_skew {} $waveform} "no samples"
check_error {measure::sampling_skew [lreplace $samples 4 4 {1e-8 0.1}] $waveform} "sample without its plate value"
check_error {measure::sampling_skew [lreplace $samples 4 4 [lreplace [lindex $samples 4] 2 2 nan]] $waveform} "plate value nan"
check_error {measure::sampling_skew [lreverse $samples] $waveform} "edges that fall"
check_error {measure::sampling_skew $samples [lrange $waveform 1500 end]} "input that starts after the first edge less the longest delay"
check_error {measure::sampling_skew $samples [lmap point $waveform {list [lindex $point 0] 0.0}]} "input that never moves"
check_error {measure::sampling_skew $samples $waveform 0 50e-12} "search range of 50 ps"
check_error {measure::held_fit {1e-9 2e-9 3e-9} {0.1 0.2} $waveform coarse} "edges and values of unequal count"

finish
