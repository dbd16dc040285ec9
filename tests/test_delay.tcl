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

# Judge a sine's codes around a delay
proc judge {sine codes delay {span 15e-12}} {
    lassign $sine - - count
    lassign [measure::waveform_lists [sine_waveform $sine]] times values
    return [measure::judge_codes [instants $count] $codes $times $values $delay $span]
}

# Return the smallest largest code error within span of a delay, in 1 ps steps
proc least_error {sine codes delay span} {
    set least Inf
    for {set n [expr {-int(round($span / 1e-12))}]} {$n * 1e-12 <= $span + 1e-15} {incr n} {
        set least [expr {min($least, [error_at $sine $codes [expr {$delay + $n * 1e-12}]])}]
    }
    return $least
}

puts "test_delay: codes judged at a known delay"
foreach {sine delay} [list $bench_sine 350e-12 $dense_sine 350e-12 $bench_sine 120e-12 $dense_sine 210e-12] {
    set label "[lindex $sine 2] samples at [format %.0f [expr {$delay * 1e12}]] ps"
    set result [attempt {judge $sine [sine_codes $sine $delay] $delay}]
    check [expr {[attempt {dict get $result code_error_max}] == 0}] "$label: no code error"
    check_near [attempt {dict get $result delay}] $delay 1e-15 "$label: judged at the delay itself"
    check [expr {[attempt {dict get $result off}] == 0}] "$label: no code off"
}

puts "test_delay: codes judged away from their delay"
set codes [sine_codes $dense_sine 350e-12]
set result [attempt {judge $dense_sine $codes 360e-12}]
check [expr {[attempt {dict get $result code_error_max}] == 0}] "10 ps off, within 15 ps: no code error"
set expected [least_error $dense_sine $codes 400e-12 15e-12]
check [expr {$expected > 0}] "50 ps off, the dense sine's codes are $expected off at best within 15 ps"
set result [attempt {judge $dense_sine $codes 400e-12}]
check [expr {[attempt {dict get $result code_error_max}] == $expected}] "50 ps off reads code_error_max $expected"
check [expr {[attempt {dict get $result delay}] >= 385e-12 - 1e-15}] "judged no more than 15 ps from 400 ps: [attempt {dict get $result delay}]"
set result [attempt {judge $dense_sine $codes 400e-12 0}]
check [expr {[attempt {dict get $result code_error_max}] == [error_at $dense_sine $codes 400e-12]}] "a span of zero judges at the delay alone"
set result [attempt {judge $dense_sine $codes 300e-12}]
check [expr {[attempt {dict get $result code_error_max}] == [least_error $dense_sine $codes 300e-12 15e-12]}] "50 ps early reads the least error within 15 ps too"

puts "test_delay: a converter one code off"
foreach {label sine changes worst off} [list \
    "one sample near a zero crossing, up" $bench_sine {15 1} 1 1 \
    "one sample near a zero crossing, down" $bench_sine {15 -1} 1 1 \
    "+1 then -2" $dense_sine {10 1 70 -2} 2 2 \
    "-2 then +1" $dense_sine {10 -2 70 1} 2 2] {
    set result [attempt {judge $sine [shifted [sine_codes $sine 350e-12] $changes] 350e-12}]
    check [expr {[attempt {dict get $result code_error_max}] == $worst}] "$label: largest error $worst"
    check [expr {[attempt {dict get $result off}] == $off}] "$label: $off samples off"
}

puts "test_delay: 3 % gain error"
set codes [sine_codes $bench_sine 350e-12 1.03]
set expected [least_error $bench_sine $codes 350e-12 15e-12]
check [expr {$expected == 1 && [error_at $bench_sine $codes 350e-12] == 1}] "the gain moves codes by 1 at the delay and within 15 ps of it"
check [expr {[attempt {dict get [judge $bench_sine $codes 350e-12] code_error_max}] == 1}] "gain error reads code_error_max 1"

puts "test_delay: judging refuses"
set instants [instants 32]
set codes [sine_codes $bench_sine 350e-12]
lassign [measure::waveform_lists [sine_waveform $bench_sine]] times values
check_error {measure::judge_codes {} {} $times $values 350e-12} "no samples"
check_error {measure::judge_codes $instants [lrange $codes 1 end] $times $values 350e-12} "one code missing"
check_error {measure::judge_codes $instants [lreplace $codes 5 5 x] $times $values 350e-12} "code that is not a number"
check_error {measure::judge_codes $instants [lreplace $codes 5 5 64] $times $values 350e-12} "code of 64"
check_error {measure::judge_codes $instants $codes [lrange $times 1400 end] [lrange $values 1400 end] 350e-12} "input that starts too late"
check_error {measure::judge_codes $instants $codes $times $values {}} "no delay"
check_error {measure::judge_codes $instants $codes $times $values NaN} "delay NaN"
check_error {measure::judge_codes $instants $codes $times $values 350e-12 15e-12 0} "delay step of zero"
check_error {measure::judge_codes [lreplace $instants 3 3 abc] $codes $times $values 350e-12} "sample instant that is not a number"

# Clock, input and plates on an uneven time grid
#
# CLK is high for the first half of each period. In track the plate settles
# from its last hold level with a 200 ps time constant onto gain times the
# input a delay earlier. In hold it keeps its sample and steps by 100 mV a
# hold time after CLK falls, as the top plates do when the CDAC units switch.
proc plate_record {delay gain {clocks 24} {hold 600e-12}} {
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
            set value [expr {$phase < $period / 2 + $hold ? $held : $held - 0.1}]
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

puts "test_delay: held plate values"
set delay 210e-12
set gain 0.989
set omega [expr {2 * $pi * 37.5e6}]
lassign [plate_record $delay $gain] vin plate rises falls
set phase_falls [lmap fall $falls {expr {$fall + 80e-12}}]
set holds [attempt {measure::held_values $plate $falls $phase_falls $rises}]
check [expr {[llength $holds] == [llength $falls]}] "one hold for each of [llength $falls] edges"
foreach index {0 7 13} {
    set fall [lindex $falls $index]
    lassign [lindex $holds $index] open close held
    check_near $open [expr {$fall + 80e-12}] 1e-15 "edge $index: hold opens where PHS falls"
    check_near $close [expr {$fall + 600e-12}] 61e-12 "edge $index: hold closes at the step 600 ps after the edge"
    check_near $held [expr {$gain * 0.396 * sin($omega * ($fall - $delay))}] 1e-9 "edge $index: held value"
}
check_error {measure::held_values $plate $falls [lmap fall $falls {expr {$fall + 2.5e-9}}] $rises} "PHS 2.5 ns after the edge"
check_error {measure::held_values $plate $falls {} $rises} "PHS that never falls"
check_error {measure::held_values $plate {} $phase_falls $rises} "no sampling edges"
check_error {measure::held_values $plate [lreplace $falls 2 2 x] $phase_falls $rises} "sampling edge that is not a number"
check_error {measure::held_values [lreplace $plate 300 300 {x 0.1}] $falls $phase_falls $rises} "garbled plate"
lassign [plate_record $delay $gain 24 4e-9] - late
check_error {measure::held_values $late $falls $phase_falls $rises} "plate that steps only 4 ns after the edge, past half way to the track"
check_error {measure::held_values [lmap point $vin {list [lindex $point 0] [expr {$gain * [lindex $point 1]}]}] $falls $phase_falls $rises} \
    "plate that tracks the input through the hold"

puts "test_delay: instant where the input reaches a level"
lassign [measure::waveform_lists [sine_waveform $bench_sine]] times values
set center [expr {20e-9 + 15.5 * $period}]
set level [expr {0.396 * sin($omega * ($center - 350e-12))}]
check_near [attempt {measure::level_instant $times $values $level $center 1e-9}] [expr {$center - 350e-12}] 0.1e-12 "instant 350 ps before a centre near a crossing"
check_near [attempt {measure::level_instant $times $values [expr {$level + 0.01}] $center 1e-9}] \
    [expr {$center - 350e-12 + 0.01 / (0.396 * $omega * cos($omega * ($center - 350e-12)))}] 1e-12 "10 mV higher on a rising input comes later"
set peak [expr {0.25 / 37.5e6}]
set level [expr {0.396 * cos($omega * 1e-9)}]
check_near [attempt {measure::level_instant $times $values $level [expr {$peak - 0.4e-9}] 2e-9}] [expr {$peak - 1e-9}] 1e-12 "nearest of two crossings, centre before the peak"
check_near [attempt {measure::level_instant $times $values $level [expr {$peak + 0.4e-9}] 2e-9}] [expr {$peak + 1e-9}] 1e-12 "nearest of two crossings, centre after the peak"
check_error {measure::level_instant $times $values 0.5 $center 1e-9} "level above the sine"
check_error {measure::level_instant $times $values 0.0 0.5e-9 1e-9} "window before the record"

puts "test_delay: sampling delay from two plates, in both orders"
lassign [plate_record 210e-12 0.989] vin plate_a rises falls
lassign [plate_record 250e-12 1.012] - plate_b
set slopes [lmap fall $falls {expr {abs(cos($omega * $fall))}}]
set steep 0
foreach slope $slopes {
    if {$slope >= 0.5 * [tcl::mathfunc::max {*}$slopes]} {
        incr steep
    }
}
foreach plates [list [list [list a $plate_a 0.989] [list b $plate_b 1.012]] [list [list b $plate_b 1.012] [list a $plate_a 0.989]]] {
    set label "plate [lindex $plates 0 0] first"
    set result [attempt {measure::sampling_delay $vin $plates $falls $phase_falls $rises}]
    check_near [attempt {dict get $result delay}] 230e-12 0.5e-12 "$label: delay 230 ps, the mean of 210 and 250 ps"
    check_near [attempt {dict get $result plates a}] 210e-12 0.5e-12 "$label: plate a 210 ps"
    check_near [attempt {dict get $result plates b}] 250e-12 0.5e-12 "$label: plate b 250 ps"
    check_near [attempt {expr {[dict get $result high] - [dict get $result low]}}] 0 0.5e-12 "$label: no spread"
    check [expr {[attempt {dict get $result used}] == $steep}] "$label: $steep of [llength $falls] edges steep enough"
    check_near [attempt {dict get $result hold}] 520e-12 61e-12 "$label: median hold from PHS to the step"
}
set plates [list [list a $plate_a 0.989]]
check_near [attempt {dict get [measure::sampling_delay $vin $plates $falls $phase_falls $rises] delay}] 210e-12 0.5e-12 "plate a alone"
check_error {measure::sampling_delay $vin $plates $falls $phase_falls $rises 0.5 30} "fewer steep edges than needed"
check_error {measure::sampling_delay [lmap point $vin {list [lindex $point 0] 0.0}] $plates $falls $phase_falls $rises} "input that never moves"
check_error {measure::sampling_delay $vin {} $falls $phase_falls $rises} "no plates"
check_error {measure::sampling_delay $vin [list [list a $plate_a 0]] $falls $phase_falls $rises} "track gain of zero"
check_error {measure::sampling_delay $vin [list [list a $plate_a x]] $falls $phase_falls $rises} "track gain that is not a number"
check_error {measure::sampling_delay $vin [list [list a $plate_a]] $falls $phase_falls $rises} "plate without its gain"
check_error {measure::sampling_delay $vin $plates $falls {} $rises} "PHS that never falls"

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
