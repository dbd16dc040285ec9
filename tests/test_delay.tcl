# Delay fit tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure delay.tcl]

set period 12.5e-9
set frequency [expr {39.1e6}]
set amplitude 0.39
set pi [expr {acos(-1)}]

# Build a sine near Nyquist on a 20 ps grid
proc sine_table {start stop} {
    global frequency amplitude pi
    set table {}
    for {set n 0} {$start + $n * 20e-12 <= $stop} {incr n} {
        set time [expr {$start + $n * 20e-12}]
        lappend table [list $time [expr {$amplitude * sin(2 * $pi * $frequency * $time)}]]
    }
    return $table
}

# Quantise the sine seen a known delay before each sample
proc sampled_codes {instants delay} {
    global frequency amplitude pi
    set codes {}
    foreach time $instants {
        set vin [expr {$amplitude * sin(2 * $pi * $frequency * ($time - $delay))}]
        lappend codes [measure::ideal_code $vin]
    }
    return $codes
}

set instants {}
for {set n 0} {$n < 128} {incr n} {
    lappend instants [expr {2e-9 + $n * $period}]
}
set waveform [sine_table 0.0 [expr {[lindex $instants end] + 1e-9}]]

puts "test_delay: known delays on a sine near Nyquist"
foreach delay {350e-12 125e-12 0.0 900e-12} {
    set fit [attempt {measure::delay_fit $instants [sampled_codes $instants $delay] $waveform}]
    check_near [attempt {dict get $fit delay}] $delay 5e-12 "fitted delay for [format %.0f [expr {$delay * 1e12}]] ps"
    check [expr {[attempt {dict get $fit code_error_max}] == 0}] "no code error at the fitted delay for [format %.0f [expr {$delay * 1e12}]] ps"
}

puts "test_delay: code errors of unequal size in both orders"
set codes [sampled_codes $instants 350e-12]
set first_small [lreplace [lreplace $codes 10 10 [expr {[lindex $codes 10] + 1}]] 70 70 [expr {[lindex $codes 70] - 2}]]
set first_large [lreplace [lreplace $codes 10 10 [expr {[lindex $codes 10] - 2}]] 70 70 [expr {[lindex $codes 70] + 1}]]
foreach {label record} [list "+1 then -2" $first_small "-2 then +1" $first_large] {
    set fit [attempt {measure::delay_fit $instants $record $waveform}]
    check_near [attempt {dict get $fit delay}] 350e-12 5e-12 "$label: fitted delay"
    check [expr {[attempt {dict get $fit code_error_max}] == 2}] "$label: largest error 2"
    check [expr {[attempt {dict get $fit samples_off}] == 2}] "$label: two samples off"
}

puts "test_delay: missing and garbled input"
check_error {measure::delay_fit {} {} $waveform} "no samples"
check_error {measure::delay_fit $instants [lrange $codes 1 end] $waveform} "one code missing"
check_error {measure::delay_fit $instants [lreplace $codes 5 5 x] $waveform} "code that is not a number"
check_error {measure::delay_fit $instants $codes [lrange $waveform 100 end]} "waveform that starts too late"
check_error {measure::delay_fit $instants $codes [lreverse $waveform]} "waveform with falling times"
check_error {measure::delay_fit $instants $codes {{0 0.1}}} "waveform of one point"
check_error {measure::delay_fit $instants $codes $waveform 1e-9 0} "delay step of zero"

finish
