# Delay fit tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure delay.tcl]

set period 12.5e-9
set pi [expr {acos(-1)}]

# Sine of the sine bench, 15 cycles in 32 samples, and a denser one near Nyquist
set bench_sine {37.5e6 0.396 32}
set dense_sine {39.1e6 0.39 128}

# Sampling instants a quarter period into each clock
proc instants {count} {
    global period
    set instants {}
    for {set n 0} {$n < $count} {incr n} {
        lappend instants [expr {20e-9 + ($n + 0.5) * $period}]
    }
    return $instants
}

# Tabulate the sine on a 50 ps grid up to a nanosecond past the last instant
proc sine_waveform {sine} {
    global period pi waveforms
    if {[info exists waveforms($sine)]} {
        return $waveforms($sine)
    }
    lassign $sine frequency amplitude count
    set stop [expr {[lindex [instants $count] end] + 1e-9}]
    set table {}
    for {set n 0} {$n * 50e-12 <= $stop} {incr n} {
        set time [expr {$n * 50e-12}]
        lappend table [list $time [expr {$amplitude * sin(2 * $pi * $frequency * $time)}]]
    }
    set waveforms($sine) $table
    return $table
}

# Quantise the sine seen a known delay before each instant, with a gain error
proc sine_codes {sine delay {gain 1.0}} {
    global pi
    lassign $sine frequency amplitude count
    set codes {}
    foreach time [instants $count] {
        lappend codes [measure::ideal_code [expr {$gain * $amplitude * sin(2 * $pi * $frequency * ($time - $delay))}]]
    }
    return $codes
}

# Move some codes by given amounts, {index change ...}
proc shifted {codes changes} {
    foreach {index change} $changes {
        lset codes $index [expr {[lindex $codes $index] + $change}]
    }
    return $codes
}

# Fit a sine's codes around a centre delay
proc fit {sine codes center} {
    lassign $sine - - count
    return [measure::delay_fit [instants $count] $codes [sine_waveform $sine] $center]
}

# Return the largest code error at a known delay
proc error_at {sine codes delay} {
    lassign $sine - - count
    lassign [measure::waveform_lists [sine_waveform $sine]] times values
    set records {}
    foreach time [instants $count] code $codes {
        lappend records [list $time [measure::waveform_at $times $values [expr {$time - $delay}]] $code]
    }
    return [measure::code_error_max $records]
}

puts "test_delay: known delays, centre below and above"
foreach {delay center} {350e-12 290e-12  350e-12 410e-12  210e-12 150e-12  120e-12 240e-12} {
    set label "[format %.0f [expr {$delay * 1e12}]] ps around [format %.0f [expr {$center * 1e12}]] ps"
    set result [attempt {fit $dense_sine [sine_codes $dense_sine $delay] $center}]
    check_near [attempt {dict get $result delay}] $delay 5.5e-12 "$label: delay within one step"
    check [expr {[attempt {dict get $result code_error_max}] == 0}] "$label: no code error"
}

# With the bench's 32 samples, a span of delays leaves every code right, and
# the fit must hold the true delay inside it and take its end nearest the centre.
foreach {delay center} {350e-12 290e-12  350e-12 410e-12  210e-12 150e-12  210e-12 270e-12} {
    set label "32 samples, [format %.0f [expr {$delay * 1e12}]] ps around [format %.0f [expr {$center * 1e12}]] ps"
    set result [attempt {fit $bench_sine [sine_codes $bench_sine $delay] $center}]
    set low [attempt {dict get $result low}]
    set high [attempt {dict get $result high}]
    check [expr {[attempt {expr {$low <= $delay + 1e-15 && $high >= $delay - 1e-15}}] == 1}] \
        "$label: tied span [attempt {format {%.0f to %.0f ps} [expr {$low * 1e12}] [expr {$high * 1e12}]}] holds the delay"
    set nearest [expr {$center < $delay ? $low : $high}]
    check_near [attempt {dict get $result delay}] $nearest 1e-15 "$label: end of the span nearest the centre"
    check [expr {[attempt {dict get $result code_error_max}] == 0}] "$label: no code error"
}

puts "test_delay: 1 % gain error"
# A gain error moves codes where the sine is flat, which a delay cannot undo, so
# the fit must stay within four steps and keep the error it finds at the true delay.
foreach {gain delay center} {1.01 350e-12 290e-12  1.01 350e-12 410e-12  0.99 280e-12 220e-12  0.99 420e-12 480e-12} {
    set label "gain $gain, [format %.0f [expr {$delay * 1e12}]] ps around [format %.0f [expr {$center * 1e12}]] ps"
    set codes [sine_codes $dense_sine $delay $gain]
    set honest [error_at $dense_sine $codes $delay]
    set result [attempt {fit $dense_sine $codes $center}]
    check_near [attempt {dict get $result delay}] $delay 20.5e-12 "$label: delay within four steps"
    check [expr {$honest > 0 && [attempt {dict get $result code_error_max}] == $honest}] \
        "$label: code error [attempt {dict get $result code_error_max}] as at the true delay, $honest"
}

puts "test_delay: a converter one code off on a few samples"
foreach {label changes} {
    "three samples" {5 1 17 -1 25 1}
    "four samples of the dense sine" {5 1 40 -1 77 1 100 -1}
} {
    set sine [expr {[string match *dense* $label] ? $dense_sine : $bench_sine}]
    set codes [shifted [sine_codes $sine 350e-12] $changes]
    set result [attempt {fit $sine $codes 290e-12}]
    check_near [attempt {dict get $result delay}] 350e-12 5.5e-12 "$label: delay stays within one step"
    check [expr {[attempt {dict get $result code_error_max}] == 1}] "$label: largest error 1"
    check [expr {[attempt {dict get $result samples_off}] == [llength $changes] / 2}] "$label: [expr {[llength $changes] / 2}] samples off"
}

puts "test_delay: code errors of unequal size in both orders"
set codes [sine_codes $dense_sine 350e-12]
foreach {label changes} {"+1 then -2" {10 1 70 -2} "-2 then +1" {10 -2 70 1}} {
    set result [attempt {fit $dense_sine [shifted $codes $changes] 300e-12}]
    check_near [attempt {dict get $result delay}] 350e-12 5.5e-12 "$label: fitted delay"
    check [expr {[attempt {dict get $result code_error_max}] == 2}] "$label: largest error 2"
    check [expr {[attempt {dict get $result samples_off}] == 2}] "$label: two samples off"
}

puts "test_delay: delays outside the range"
check_error {fit $bench_sine [sine_codes $bench_sine 600e-12] 300e-12} "600 ps around 300 +/- 150 ps"
check_error {fit $bench_sine [sine_codes $bench_sine 50e-12] 300e-12} "50 ps around 300 +/- 150 ps"
check_error {fit $dense_sine [sine_codes $dense_sine 960e-12] 210e-12} "960 ps around 210 +/- 150 ps"

puts "test_delay: missing and garbled input"
set instants [instants 32]
set codes [sine_codes $bench_sine 350e-12]
set waveform [sine_waveform $bench_sine]
check_error {measure::delay_fit {} {} $waveform 300e-12} "no samples"
check_error {measure::delay_fit $instants [lrange $codes 1 end] $waveform 300e-12} "one code missing"
check_error {measure::delay_fit $instants [lreplace $codes 5 5 x] $waveform 300e-12} "code that is not a number"
check_error {measure::delay_fit $instants [lreplace $codes 5 5 64] $waveform 300e-12} "code of 64"
check_error {measure::delay_fit $instants $codes [lrange $waveform 1400 end] 300e-12} "waveform that starts too late"
check_error {measure::delay_fit [lreverse $instants] [lreverse $codes] $waveform 300e-12} "sample instants that fall"
check_error {measure::delay_fit $instants $codes [lreverse $waveform] 300e-12} "waveform with falling times"
check_error {measure::delay_fit $instants $codes {{0 0.1}} 300e-12} "waveform of one point"
check_error {measure::delay_fit $instants $codes $waveform {}} "no centre delay"
check_error {measure::delay_fit $instants $codes $waveform NaN} "centre delay NaN"
check_error {measure::delay_fit $instants $codes $waveform 300e-12 150e-12 0} "delay step of zero"
check_error {measure::delay_fit $instants $codes $waveform 300e-12 2e-12} "span shorter than a step"

# Clock, input and plates on an uneven time grid
#
# CLK is high for the first half of each period. In track the plate settles
# from its last hold level with a 200 ps time constant onto gain times the
# input a delay earlier. In hold it keeps its sample and steps by 100 mV a
# quarter period in, as the CDAC's bottom plates do.
proc plate_record {delay gain {clocks 24}} {
    global period pi
    set frequency 37.5e6
    set amplitude 0.396
    set rises {}
    set falls {}
    for {set n 0} {$n < $clocks} {incr n} {
        lappend rises [expr {$n * $period}]
        lappend falls [expr {($n + 0.5) * $period}]
    }
    set vin {}
    set plate {}
    set time 0.0
    set toggle 0
    while {$time <= $clocks * $period} {
        set phase [expr {fmod($time, $period)}]
        set start [expr {$time - $phase}]
        if {$phase < $period / 2} {
            set track [expr {$gain * $amplitude * sin(2 * $pi * $frequency * ($time - $delay))}]
            set held [expr {$gain * $amplitude * sin(2 * $pi * $frequency * ($start - $period / 2 - $delay)) - 0.1}]
            set value [expr {$track + ($held - $track) * exp(-$phase / 200e-12)}]
        } else {
            set held [expr {$gain * $amplitude * sin(2 * $pi * $frequency * ($start + $period / 2 - $delay))}]
            set value [expr {$phase < 0.75 * $period ? $held : $held - 0.1}]
        }
        lappend vin [list $time [expr {$amplitude * sin(2 * $pi * $frequency * $time)}]]
        lappend plate [list $time $value]
        set time [expr {$time + ([incr toggle] % 2 ? 37e-12 : 61e-12)}]
    }
    return [list $vin $plate $rises [lrange $falls 2 end-2]]
}

puts "test_delay: track windows"
set windows [attempt {measure::track_windows {0 12.5e-9 25e-9} {6.25e-9 31.25e-9}}]
check_near [attempt {lindex $windows 0 0}] 3.125e-9 1e-18 "first window starts half way through track"
check_near [attempt {lindex $windows 0 1}] 6.25e-9 1e-18 "first window ends on the sampling edge"
check_near [attempt {lindex $windows 1 0}] 28.125e-9 1e-18 "second window starts after the rise before it, not the first"
check [expr {[llength $windows] == 2}] "two windows"
check_error {measure::track_windows {10e-9 20e-9} {6e-9}} "sampling edge before any rising edge"
check_error {measure::track_windows {0 10e-9} {}} "no sampling edges"
check_error {measure::track_windows {0 10e-9} {abc}} "sampling edge that is not a number"

puts "test_delay: plate delay and gain, lagging and leading"
foreach {delay gain} {210e-12 0.989  -80e-12 1.012  440e-12 1.0} {
    set label "[format %.0f [expr {$delay * 1e12}]] ps, gain $gain"
    lassign [plate_record $delay $gain] vin plate rises falls
    set result [attempt {measure::plate_fit $vin $plate [measure::track_windows $rises $falls]}]
    check_near [attempt {dict get $result delay}] $delay 1e-12 "$label: delay"
    check_near [attempt {dict get $result gain}] $gain 1e-4 "$label: gain"
    check [expr {[attempt {dict get $result rms}] < 1e-3}] "$label: rms error [attempt {dict get $result rms}] under 1 mV"
}

puts "test_delay: plate fit refuses"
lassign [plate_record 210e-12 0.989] vin plate rises falls
set windows [measure::track_windows $rises $falls]
check_error {measure::plate_fit $vin $plate {}} "no track windows"
check_error {measure::plate_fit $vin $plate {{3e-9 2e-9}}} "window that ends before it starts"
check_error {measure::plate_fit $vin $plate [concat $windows {{400e-9 403e-9}}]} "window past the record"
check_error {measure::plate_fit [lmap point $vin {list [lindex $point 0] 0.0}] $plate $windows} "input that never moves"
check_error {measure::plate_fit $vin $plate $windows 300e-12 1e-9} "delay below the search range"
check_error {measure::plate_fit $vin $plate $windows -1e-9 100e-12} "delay above the search range"
check_error {measure::plate_fit $vin [lreplace $plate 40 40 {x 0.1}] $windows} "garbled plate time"
check_error {measure::plate_fit [lrange $vin 0 0] $plate $windows} "input of one point"
check_error {measure::plate_fit $vin $plate [list [lindex $windows 0] [lindex $windows 0]]} "windows that overlap"

puts "test_delay: plates combined, gain farthest from 1 in both orders"
foreach {first second delay gain} {
    {delay 200e-12 gain 0.989} {delay 220e-12 gain 1.004} 210e-12 0.989
    {delay 220e-12 gain 1.004} {delay 200e-12 gain 0.989} 210e-12 0.989
    {delay 180e-12 gain 1.02} {delay 260e-12 gain 0.995} 220e-12 1.02
    {delay 260e-12 gain 0.995} {delay 180e-12 gain 1.02} 220e-12 1.02
} {
    set summary [attempt {measure::plate_summary [list $first $second]}]
    check_near [attempt {dict get $summary delay}] $delay 1e-15 "mean delay of [dict get $first delay] and [dict get $second delay]"
    check_near [attempt {dict get $summary gain}] $gain 1e-12 "gain of [dict get $first gain] and [dict get $second gain]"
}
check_error {measure::plate_summary {}} "no fits"
check_error {measure::plate_summary {{delay 1e-10}}} "fit without a gain"
check_error {measure::plate_summary {{delay 1e-10 gain x}}} "gain that is not a number"

# Aperture lag of the switch phase behind the clock
puts "aperture lag"
set clock_falls {10e-9 22.5e-9 35e-9 47.5e-9}
check_near [attempt {measure::aperture_lag $clock_falls {10.14e-9 22.64e-9 35.15e-9 47.64e-9}}] 0.14e-9 1e-12 "lag of 140 ps"
check_near [attempt {measure::aperture_lag $clock_falls {10.50e-9 22.64e-9 35.15e-9 47.66e-9}}] 0.16e-9 1e-12 "median of unequal lags, longest first"
check_near [attempt {measure::aperture_lag $clock_falls {10.16e-9 22.65e-9 35.14e-9 48.0e-9}}] 0.16e-9 1e-12 "median of unequal lags, longest last"
check_near [attempt {measure::aperture_lag $clock_falls {4e-9 10.2e-9 16e-9 22.7e-9 29e-9 35.2e-9 41e-9 47.7e-9}}] 0.2e-9 1e-12 "phase falls between clock edges are skipped"
check_error {measure::aperture_lag $clock_falls {}} "no phase edges"
check_error {measure::aperture_lag $clock_falls {13e-9 26e-9 38e-9 51e-9}} "phase edges 3 ns late"
check_error {measure::aperture_lag {} {10.1e-9}} "no clock edges"
check_error {measure::aperture_lag $clock_falls {10.1e-9 abc 35.1e-9 47.6e-9}} "garbled phase edge"

finish
