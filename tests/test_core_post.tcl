# Whole-core post script tests on synthetic records

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure core.tcl]

set period 12.5e-9
set grid 40e-12
set ramp 80e-12
set vdd 1.5
set vddd 1.2
set pi [expr {acos(-1)}]
set frequency [expr {15.0 / 32 / $period}]
set amplitude 0.396
set band 1.25e-3
set folder [file join $here .. build tests core]
file mkdir $folder

# Conversion parameters of the base record; overrides are keyed by sampling edge
set base [dict create clocks 31 cal_rise 1 cal_fall 10 cal_falls 1 aperture 150e-12 \
              coarse_delay 250e-12 alpha 0.78 plate_delay 235e-12 gain 0.989 \
              k {8 0 3 15 12 0 5 15 8 10 2 0 7 15 6 1 9 13 4 11} \
              f {2 7 0 5 1 6 3 4 7 0 2 5 3 6 1 4 2 7 0 3} \
              phd {19 1.5e-9} slow {12 {11 1.0e-9}} fdec {14 1.25e-9 20 1.1e-9} \
              settle_a {25 1.3e-9} settle_b {22 1.5e-9} \
              dip {10 0.45e-3 15 2.33e-3 17 1.35e-3 18 0.5e-3} \
              residual_a {1e-6 -2e-6 3e-6 -7.65e-6 2e-6 1e-6 -1e-6 4e-6 2e-6} \
              residual_b {-1e-6 2e-6 5e-6 -3e-6 1e-6 2e-6 -2e-6 1e-6 3e-6} \
              no_phf {}]

# Return a per-conversion setting, or its default
proc setting {spec name n default} {
    if {[dict exists $spec $name $n]} {
        return [dict get $spec $name $n]
    }
    return $default
}

# Return the edges of clock n, with CLK crossing half way 7 ps off the grid
proc rise_of {n} {
    return [expr {$n * $::period + 7e-12}]
}
proc fall_of {n} {
    return [expr {[rise_of $n] + $::period / 2}]
}

# Return the strobe instants of conversion n
proc phs_fall {spec n} {
    return [expr {[fall_of $n] + [dict get $spec aperture]}]
}
proc phc_of {n} {
    return [expr {[fall_of $n] + 0.4e-9}]
}
proc phd_of {spec n} {
    return [expr {[fall_of $n] + [setting $spec phd $n 1.6e-9]}]
}
proc phf_of {n} {
    return [expr {[fall_of $n] + 3.3e-9}]
}

# Return the coarse and fine counts of conversion n
proc coarse_of {spec n} {
    set judged [expr {$n - [dict get $spec cal_fall]}]
    set values [dict get $spec k]
    return [expr {$judged >= 0 && $judged < [llength $values] ? [lindex $values $judged] : 4}]
}
proc fine_of {spec n} {
    set judged [expr {$n - [dict get $spec cal_fall]}]
    set values [dict get $spec f]
    return [expr {$judged >= 0 && $judged < [llength $values] ? [lindex $values $judged] : 3}]
}

# Tell whether CAL is high at the strobes of conversion n
proc calibrating {spec n} {
    return [expr {$n >= [dict get $spec cal_rise] && $n < [dict get $spec cal_fall]}]
}

# Return the end of a plate's settling ramp, on the grid so the band crossing interpolates exactly
proc settle_end {spec side n} {
    set settle [setting $spec settle_$side $n 1.0e-9]
    return [expr {round(([phd_of $spec $n] + $settle) / $::grid) * $::grid}]
}

# Return the expected CDAC margin of conversion n on one side
proc cdac_margin_of {spec side n} {
    global band
    set step [expr {$side eq "a" ? 0.1 : 0.08}]
    set start [phd_of $spec $n]
    set end [settle_end $spec $side $n]
    return [expr {[phf_of $n] - ($end - ($end - $start) * $band / $step)}]
}

# Return the input's phase origin
#
# CDAC_a of the first conversion after calibration holds 6 mV, the source
# 235 ps before PHS falls, which in turn comes 150 ps after the sampling edge.
# The input moves 93 mV/ns there, so it reads 14 mV at the sampling edge and
# 28 mV where PHS falls, a code and two codes higher.
proc origin {spec} {
    global pi frequency amplitude
    set instant [expr {[fall_of [dict get $spec cal_fall]] + 150e-12 - 235e-12}]
    return [expr {$instant - asin(0.006 / 0.989 / $amplitude) / (2 * $pi * $frequency)}]
}

# Sample a logic waveform given as {instant level} changes with linear edges of one ramp width
proc sample_steps {times events initial} {
    global ramp
    set half [expr {$ramp / 2}]
    set events [lsort -real -index 0 $events]
    set count [llength $events]
    set level $initial
    set index 0
    set values {}
    foreach time $times {
        while {$index < $count && [lindex $events $index 0] + $half <= $time} {
            set level [lindex $events $index 1]
            incr index
        }
        if {$index < $count && [lindex $events $index 0] - $half < $time} {
            lassign [lindex $events $index] instant after
            lappend values [expr {$level + ($after - $level) * (0.5 + ($time - $instant) / $ramp)}]
        } else {
            lappend values $level
        }
    }
    return $values
}

# Clamp a share of a ramp to 0..1
proc share {value} {
    return [expr {min(1.0, max(0.0, $value))}]
}

# Return the conversion whose hold an instant lies in, or -1 in track
proc holding {spec time} {
    set n [expr {int(floor(($time - 7e-12) / $::period))}]
    if {$n < 0} {
        return -1
    }
    if {$time >= [phs_fall $spec $n]} {
        return $n
    }
    if {$time < [rise_of $n] + 0.3e-9} {
        return [expr {$n - 1}]
    }
    return -1
}

# Return a plate difference at an instant
#
# In track the plate follows the source. In hold it keeps its sample, then
# under CAL moves to its calibration residue within 0.4 ns, and otherwise
# ramps by its step from PHD to its settling end and takes 20 mV of fine
# kickback from 10 ps before PHF.
proc plate_at {spec side time source} {
    set n [holding $spec $time]
    set gain [dict get $spec gain]
    set delay [dict get $spec plate_delay]
    if {$n < 0} {
        return [expr {$gain * [{*}$source [expr {$time - $delay}]]}]
    }
    set edge [phs_fall $spec $n]
    set held [expr {$gain * [{*}$source [expr {$edge - $delay}]]}]
    if {[calibrating $spec $n]} {
        set residue [lindex [dict get $spec residual_$side] [expr {$n - [dict get $spec cal_rise]}]]
        return [expr {$held + ($residue - $held) * [share [expr {($time - $edge) / 0.4e-9}]]}]
    }
    set step [expr {$side eq "a" ? 0.1 : 0.08}]
    if {$n % 2} {
        set step [expr {-$step}]
    }
    set start [phd_of $spec $n]
    set end [settle_end $spec $side $n]
    set kick [expr {[phf_of $n] - 10e-12}]
    if {[dict exists $spec no_phf $n]} {
        set kick Inf
    }
    return [expr {$held + $step * [share [expr {($time - $start) / ($end - $start)}]] \
                      + 0.02 * [share [expr {($time - $kick) / 40e-12}]]}]
}

# Return the coarse input at an instant, with 30 mV of kickback from 10 ps before PHC
proc coarse_input_at {spec time source} {
    set n [holding $spec $time]
    set alpha [dict get $spec alpha]
    set delay [dict get $spec coarse_delay]
    if {$n < 0} {
        return [expr {$alpha * [{*}$source [expr {$time - $delay}]]}]
    }
    set held [expr {$alpha * [{*}$source [expr {[phs_fall $spec $n] - $delay}]]}]
    return [expr {$held + 0.03 * [share [expr {($time - [phc_of $n] + 10e-12) / 40e-12}]]}]
}

# Return VREFC at an instant
#
# VREFC falls by 3 mV through each track phase and recovers by as much from
# the sampling edge to PHD, where a triangular dip starts whose bottom lies on
# the grid. The dips default to 2.0, 0.4 and 1.1 mV at coarse codes 0, 8 and
# 15 and 1 mV at the others.
proc vrefc_at {spec time} {
    set n [expr {int(floor(($time - 7e-12) / $::period))}]
    if {$n < 0} {
        return 0.9
    }
    set fall [fall_of $n]
    if {$time < $fall} {
        return [expr {0.9 - 0.003 * ($time - [rise_of $n]) / ($fall - [rise_of $n])}]
    }
    set start [phd_of $spec $n]
    if {$time < $start} {
        return [expr {0.897 + 0.003 * ($time - $fall) / ($start - $fall)}]
    }
    set bottom [expr {ceil(($start + 0.2e-9) / $::grid) * $::grid}]
    set end [expr {$start + 2e-9}]
    set defaults {0 2.0e-3 8 0.4e-3 15 1.1e-3}
    set code [coarse_of $spec $n]
    set dip [setting $spec dip $n [expr {[dict exists $defaults $code] ? [dict get $defaults $code] : 1.0e-3}]]
    if {$time <= $bottom} {
        return [expr {0.9 - $dip * ($time - $start) / ($bottom - $start)}]
    }
    if {$time < $end} {
        return [expr {0.9 - $dip * ($end - $time) / ($end - $bottom)}]
    }
    return 0.9
}

# Build every column of a record by name
proc build {spec} {
    global vdd vddd grid period pi frequency amplitude
    set clocks [dict get $spec clocks]
    set stop [expr {($clocks - 0.25) * $period}]
    set times {}
    for {set n 0} {$n * $grid <= $stop} {incr n} {
        lappend times [expr {$n * $grid}]
    }

    # Add points every 5 ps around the strobes, where the kickback and VREFC's dip start, as the simulator's steps shorten there
    for {set n 0} {$n < $clocks} {incr n} {
        foreach strobe [list [phc_of $n] [phd_of $spec $n] [phf_of $n]] {
            for {set m -12} {$m <= 12} {incr m} {
                lappend times [expr {$strobe + $m * 5e-12}]
            }
        }
    }
    set times [lsort -real -unique [lmap time $times {expr {$time <= $stop ? $time : [continue]}}]]
    set columns [dict create]

    # Clock, CAL and the strobes
    set events {}
    for {set n 0} {$n < $clocks} {incr n} {
        lappend events [list [rise_of $n] $vddd] [list [fall_of $n] 0.0]
    }
    dict set columns clock [sample_steps $times $events 0.0]
    set events [list [list [expr {[rise_of [dict get $spec cal_rise]] + 0.2e-9}] $vddd]]
    if {[dict get $spec cal_falls]} {
        lappend events [list [expr {[rise_of [dict get $spec cal_fall]] + 0.2e-9}] 0.0]
    }
    dict set columns cal [sample_steps $times $events 0.0]
    foreach name {phs phc phd phf} {
        set events {}
        for {set n 0} {$n < $clocks} {incr n} {
            set reset [expr {[rise_of [expr {$n + 1}]] + 0.1e-9}]
            switch -- $name {
                phs {lappend events [list [expr {[rise_of $n] + 0.3e-9}] $vdd] [list [phs_fall $spec $n] 0.0]}
                phc {lappend events [list [phc_of $n] $vdd] [list $reset 0.0]}
                phd {lappend events [list [phd_of $spec $n] $vdd] [list $reset 0.0]}
                phf {
                    if {![dict exists $spec no_phf $n]} {
                        lappend events [list [phf_of $n] $vdd] [list $reset 0.0]
                    }
                }
            }
        }
        dict set columns $name [sample_steps $times $events 0.0]
    }

    # Coarse decisions, latched coarse outputs and fine outputs
    for {set j 1} {$j <= 15} {incr j} {
        set events {}
        set latched {}
        set held 0.0
        for {set n 0} {$n < $clocks} {incr n} {
            set delay [expr {0.6e-9 + $j * 0.01e-9}]
            if {[dict exists $spec slow $n] && [lindex [dict get $spec slow $n] 0] == $j} {
                set delay [lindex [dict get $spec slow $n] 1]
            }
            lappend events [list [expr {[phc_of $n] + $delay}] $vdd] \
                [list [expr {[rise_of [expr {$n + 1}]] + 0.15e-9}] 0.0]
            set level [expr {$j <= [coarse_of $spec $n] ? $vdd : 0.0}]
            if {$level != $held} {
                lappend latched [list [expr {[phd_of $spec $n] + 0.05e-9}] $level]
                set held $level
            }
        }
        dict set columns decision$j [sample_steps $times $events 0.0]
        dict set columns coarse$j [sample_steps $times $latched 0.0]
    }
    for {set i 1} {$i <= 7} {incr i} {
        set events {}
        set held 0.0
        for {set n 0} {$n < $clocks} {incr n} {
            set level [expr {$i <= [fine_of $spec $n] ? $vdd : 0.0}]
            if {$level != $held && ![dict exists $spec no_phf $n]} {
                lappend events [list [expr {[phf_of $n] + [setting $spec fdec $n 0.8e-9]}] $level]
                set held $level
            }
        }
        dict set columns fine$i [sample_steps $times $events 0.0]
    }

    # Source, plates, coarse input and VREFC
    set origin [origin $spec]
    set source [list apply {{origin time} {
        expr {$::amplitude * sin(2 * $::pi * $::frequency * ($time - $origin))}
    }} $origin]
    dict set columns vin [lmap time $times {{*}$source $time}]
    dict set columns plate_a [lmap time $times {plate_at $spec a $time $source}]
    dict set columns plate_b [lmap time $times {plate_at $spec b $time $source}]
    dict set columns coarse_input [lmap time $times {coarse_input_at $spec $time $source}]
    dict set columns vrefc [lmap time $times {vrefc_at $spec $time}]
    return [list $times $columns]
}

# Write a record as wrdata does, a time column before every vector
proc write_record {path built bench} {
    lassign $built times columns
    set names [measure::core_columns $bench]
    set lists [lmap name $names {dict get $columns $name}]
    set handle [open $path w]
    set index 0
    foreach time $times {
        set line ""
        foreach values $lists {
            append line " $time  [lindex $values $index] "
        }
        puts $handle $line
        incr index
    }
    close $handle
}

# Run the post script and collect its figures and its messages
proc post {bench {environment {}}} {
    global folder vdd vddd
    if {$environment eq {}} {
        set environment [list SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd SIGNOFF_VDDD=$vddd]
    }
    set errors [file join $folder stderr.txt]
    set status [catch {exec env {*}$environment tclsh [file join $::here .. scripts core_post.tcl] $bench \
                           2>$errors} output]
    set handle [open $errors]
    set messages [string trim [read $handle]]
    close $handle
    if {$status && $output eq "child process exited abnormally"} {
        set output ""
    }
    puts [join [lmap line [split "$output\n$messages" \n] {string cat "    " $line}] \n]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $messages $output]
}

# Build a variant of the base record, write it and run the post script
proc run_variant {overrides {bench sine}} {
    global base folder
    set spec [dict merge $base $overrides]
    write_record [file join $folder ${bench}_core.txt] [build $spec] $bench
    return [post $bench]
}

puts "test_core_post: crossings and settling in a window"
set times {0 1e-9 2e-9 3e-9 4e-9}
set pulse {0 1 1 0 0}
set found [attempt {measure::crossings_in $times $pulse 0.5 0 4e-9}]
check [expr {[llength $found] == 2 && abs([lindex $found 0 0] - 0.5e-9) < 1e-15 && [lindex $found 0 1] eq "rise" \
                 && abs([lindex $found 1 0] - 2.5e-9) < 1e-15 && [lindex $found 1 1] eq "fall"}] "rise at 0.5 ns, fall at 2.5 ns ($found)"
check [expr {[llength [attempt {measure::crossings_in $times $pulse 0.5 0.5e-9 4e-9}]] == 1}] "a crossing on the window start is left out"
check [expr {[llength [attempt {measure::crossings_in $times $pulse 0.5 0 2.5e-9 fall}]] == 1}] "a crossing on the window end is kept"
check_near [attempt {measure::first_crossing_in $times $pulse 0.25 fall 0 4e-9 test}] 2.75e-9 1e-15 "quarter level falls at 2.75 ns"
check_error {measure::first_crossing_in $times $pulse 0.5 rise 1e-9 4e-9 test} "no rise after 1 ns"
check_error {measure::crossings_in $times {0 1 1} 0.5 0 4e-9} "values shorter than times"
set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
set approach {0.0 0.0 0.05 0.1 0.1 0.1}
check_near [attempt {measure::settle_time $times $approach 1.25e-3 0 4e-9}] 2.975e-9 1e-15 "rising step settles to 1.25 mV at 2.975 ns"
check_near [attempt {measure::settle_time $times $approach 2.5e-3 0 4e-9}] 2.95e-9 1e-15 "to 2.5 mV at 2.95 ns"
set falling [lmap value $approach {expr {0.3 - $value}}]
check_near [attempt {measure::settle_time $times $falling 1.25e-3 0 4e-9}] 2.975e-9 1e-15 "falling step settles at 2.975 ns"
check_near [attempt {measure::settle_time $times $approach 1.25e-3 0 2.5e-9}] 2.475e-9 1e-15 "window ending mid-step settles against its end value"
check_near [attempt {measure::settle_time $times $approach 0.2 1e-9 4e-9}] 1e-9 1e-15 "wide band gives the window start"
check_error {measure::settle_time $times $approach 0 0 4e-9} "zero band"
check_error {measure::settle_time $times $approach 1e-3 3e-9 3e-9} "empty window"
check_error {measure::settle_time $times $approach 1e-3 0 6e-9} "window past the record"
check_near [attempt {measure::held_instant $times $approach 0.075 5e-9 3e-9}] 2.5e-9 1e-15 "the source last held 75 mV at 2.5 ns"
check_error {measure::held_instant $times $approach 0.075 5e-9 2e-9} "75 mV not passed within 2 ns before 5 ns"

puts "test_core_post: held code and clipping"
set times {0 1e-9}
set high [list 0.0 1.5]
set low [list 0.0 0.0]
check [expr {[attempt {measure::held_code $times [lrepeat 15 $low] [lrepeat 7 $low] 0.75 1e-9}] eq {0 0 0}}] "all low reads code 0"
check [expr {[attempt {measure::held_code $times [concat [lrepeat 8 $high] [lrepeat 7 $low]] [concat [lrepeat 2 $high] [lrepeat 5 $low]] 0.75 1e-9}] eq {8 2 32}}] "coarse 8, fine 2 reads 32"
check [expr {[attempt {measure::held_code $times [lrepeat 15 $high] [lrepeat 7 $high] 0.75 1e-9}] eq {15 7 63}}] "all high clips to 63"
check [expr {[attempt {measure::held_code $times [lrepeat 15 $high] [lrepeat 7 $high] 0.75 0.4e-9}] eq {0 0 0}}] "before the outputs rise past the level, code 0"
check_error {measure::held_code $times [lrepeat 14 $low] [lrepeat 7 $low] 0.75 1e-9} "14 coarse outputs"

puts "test_core_post: conversions after calibration"
set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9}
set clock {1 1 0 0 1 1 0 0 1}
set cal {1 1 1 0 0 0 0 0 0}
set found [attempt {measure::converting_clocks $times $clock $cal 0.5}]
check [expr {[llength $found] == 1 && [llength [lindex $found 0]] == 3 && abs([lindex $found 0 0] - 5.5e-9) < 1e-15
             && abs([lindex $found 0 1] - 7.5e-9) < 1e-15 && [lindex $found 0 2] == 8e-9}] \
    "one conversion from 5.5 ns to the rise at 7.5 ns, ending with the record ($found)"
check_error {measure::converting_clocks $times $clock [lrepeat 9 1] 0.5} "CAL that never falls"
check_error {measure::converting_clocks $times $clock {1 0 1 0 0 0 0 0 0} 0.5} "CAL that falls twice"
check_error {measure::converting_clocks $times $clock {1 1 1 1 1 1 1 0 0} 0.5} "CAL that falls after the last sampling edge"

puts "test_core_post: synthetic record, worst values first"
set spec $base
set expected_cdac [expr {min([cdac_margin_of $spec b 22], [cdac_margin_of $spec a 25])}]
lassign [run_variant {}] status figures messages output
check [expr {$status == 0 && $messages eq ""}] "core_post exits cleanly"
check_near [attempt {dict get $figures fine_margin_ns}] 1.700 0.0015 "fine_margin_ns, CLK rise less the latest fine change"
check_near [attempt {dict get $figures coarse_margin_ns}] 0.200 0.0015 "coarse_margin_ns, PHD less the slow comparator"
check_near [attempt {dict get $figures cdac_margin_ns}] [expr {$expected_cdac * 1e9}] 0.0015 "cdac_margin_ns, PHF less the slower plate"
check_near [attempt {dict get $figures cal_diff_max_uv}] 7.65 0.006 "cal_diff_max_uv, largest under CAL on CDAC_a"
check [expr {[attempt {dict get $figures first_code_error}] eq "0"}] "first_code_error 0 against the source where it had the held value"
# The source passes the held 6 mV 0.7 ps before the 6.07 mV that 0.989 times it holds
set lag [expr {[regexp {first sample after CAL at [0-9.]+ ns, ([0-9.]+) ps before PHS falls} $output - lag] ? $lag : "none"}]
check_near $lag 235.7 0.15 "sampling instant, where the source had the held value, before PHS falls"
check_near [attempt {dict get $figures coarse_skew_ps}] 15.0 0.3 "coarse_skew_ps, coarse delay less the plates'"
check_near [attempt {dict get $figures coarse_skew_abs_ps}] 15.0 0.3 "coarse_skew_abs_ps"
check_near [attempt {dict get $figures alpha}] 0.78 2e-4 "alpha"
check_near [attempt {dict get $figures vrefc_dip_k0_mv}] 2.33 1e-4 "vrefc_dip_k0_mv, the deeper of three code-0 dips"
check_near [attempt {dict get $figures vrefc_dip_k8_mv}] 0.5 1e-4 "vrefc_dip_k8_mv, the deeper of two code-8 dips"
check_near [attempt {dict get $figures vrefc_dip_k15_mv}] 1.35 1e-4 "vrefc_dip_k15_mv, the deeper of three code-15 dips"
check [expr {[dict size $figures] == 11}] "11 figures, no more ([dict keys $figures])"

puts "test_core_post: synthetic record, worst values last"
set swapped [dict create phd {12 1.5e-9} slow {19 {11 1.0e-9}} fdec {14 1.1e-9 20 1.25e-9} \
                 settle_a {22 1.5e-9} settle_b {25 1.3e-9} \
                 dip {10 0.5e-3 11 2.33e-3 13 1.35e-3 15 1.9e-3 18 0.45e-3} \
                 residual_a {-1e-6 2e-6 5e-6 -3e-6 1e-6 2e-6 -2e-6 1e-6 3e-6} \
                 residual_b {1e-6 -2e-6 3e-6 -4e-6 2e-6 1e-6 -1e-6 4e-6 -7.65e-6}]
set spec [dict merge $base $swapped]
set expected_cdac [expr {min([cdac_margin_of $spec a 22], [cdac_margin_of $spec b 25])}]
lassign [run_variant $swapped] status figures messages
check [expr {$status == 0 && $messages eq ""}] "core_post exits cleanly"
check_near [attempt {dict get $figures fine_margin_ns}] 1.700 0.0015 "fine_margin_ns"
check_near [attempt {dict get $figures coarse_margin_ns}] 0.200 0.0015 "coarse_margin_ns"
check_near [attempt {dict get $figures cdac_margin_ns}] [expr {$expected_cdac * 1e9}] 0.0015 "cdac_margin_ns, now on CDAC_a"
check_near [attempt {dict get $figures cal_diff_max_uv}] 7.65 0.006 "cal_diff_max_uv, now on CDAC_b and last"
check_near [attempt {dict get $figures vrefc_dip_k0_mv}] 2.33 1e-4 "vrefc_dip_k0_mv, now first"
check_near [attempt {dict get $figures vrefc_dip_k8_mv}] 0.5 1e-4 "vrefc_dip_k8_mv, now first"
check_near [attempt {dict get $figures vrefc_dip_k15_mv}] 1.35 1e-4 "vrefc_dip_k15_mv, now first"

puts "test_core_post: late fine decision, wrong first code, negative skew"
lassign [run_variant {fdec {16 3.0e-9}}] status figures
check_near [attempt {dict get $figures fine_margin_ns}] -0.050 0.0015 "a fine change 50 ps after CLK rise gives -0.050 ns"
lassign [run_variant {f {3 7 0 5 1 6 3 4 7 0 2 5 3 6 1 4 2 7 0 3}}] status figures
check [expr {[attempt {dict get $figures first_code_error}] eq "1"}] "first code 33 for 32 gives first_code_error 1"
lassign [run_variant {coarse_delay 220e-12 plate_delay 260e-12 alpha 0.62}] status figures
check_near [attempt {dict get $figures coarse_skew_ps}] -40.0 0.3 "coarse_skew_ps of a coarse side 40 ps later"
check_near [attempt {dict get $figures coarse_skew_abs_ps}] 40.0 0.3 "coarse_skew_abs_ps of the same"
check_near [attempt {dict get $figures alpha}] 0.62 2e-4 "alpha 0.62"

puts "test_core_post: redundant fine slices"
lassign [run_variant {f {2 5 3 4 2 5 3 4 5 2 3 4 5 3 2 4 5 2 3 4}}] status figures messages output
check_near [attempt {dict get $figures fine_margin_ns}] 1.700 0.0015 "fine_margin_ns with slices 1, 2, 6 and 7 held"
check [expr {$status == 0 && [string match "*fine outputs 1, 2, 6, 7 never change*" $output]}] "slices held from calibration on are named"
lassign [run_variant {f {2 1 0 2 1 0 2 1 0 2 1 0 2 1 0 2 1 0 2 1}}] status figures messages
check [expr {$status != 0 && ![dict exists $figures fine_margin_ns] && [string match "*fine output 4 never changes*" $messages]}] \
    "no fine_margin_ns when slices 4 and 5 never change: $messages"

puts "test_core_post: figures that cannot be computed"
lassign [run_variant {k {9 0 3 15 12 0 5 15 7 10 2 0 7 15 6 1 9 13 4 11} dip {15 2.33e-3 17 1.35e-3}}] status figures messages
check [expr {$status != 0 && ![dict exists $figures vrefc_dip_k8_mv] && [string match "*code 8*" $messages]}] \
    "no code-8 dip when no conversion reads coarse code 8: $messages"
check [expr {[attempt {dict get $figures vrefc_dip_k0_mv}] == 2.33 && [dict size $figures] == 10}] "the other 10 figures still printed"
lassign [run_variant {no_phf {24 1}}] status figures messages
check [expr {$status != 0 && ![dict exists $figures fine_margin_ns] && ![dict exists $figures cdac_margin_ns]}] \
    "no fine or CDAC margin without PHF in one conversion"
check [expr {[string match "*PHF does not rise*" $messages] && [dict exists $figures coarse_margin_ns] \
                 && [dict size $figures] == 9}] "the reason on stderr, 9 figures printed"
lassign [run_variant {clocks 25 k {8 0 3 15 12 0 5 15 8 10 2 0 7 15}}] status figures messages
check [expr {$status != 0 && ![dict exists $figures alpha] && [string match "*14 conversions, 20 needed*" $messages]}] \
    "no skew from 14 conversions: $messages"
check [expr {[dict size $figures] == 8}] "the other 8 figures printed"
lassign [run_variant {cal_falls 0}] status figures messages
check [expr {$status != 0 && [dict size $figures] == 0 && [string match "*CAL falls 0 times*" $messages]}] \
    "no figures when CAL never falls: $messages"

puts "test_core_post: ramp layout"
lassign [run_variant {} ramp] status figures messages
check [expr {$status == 0 && [lsort [dict keys $figures]] eq {cdac_margin_ns coarse_margin_ns fine_margin_ns}}] \
    "ramp prints the three margins alone ([dict keys $figures])"
check_near [attempt {dict get $figures fine_margin_ns}] 1.700 0.0015 "ramp fine_margin_ns"
check_near [attempt {dict get $figures coarse_margin_ns}] 0.200 0.0015 "ramp coarse_margin_ns"

puts "test_core_post: phases layout"
check [expr {[measure::core_columns phases] eq [measure::core_columns ramp]}] "phases writes the ramp's columns"
lassign [run_variant {} phases] status figures messages
check [expr {$status == 0 && [lsort [dict keys $figures]] eq {cdac_margin_ns coarse_margin_ns fine_margin_ns}}] \
    "phases prints the three margins alone ([dict keys $figures])"
check_near [attempt {dict get $figures fine_margin_ns}] 1.700 0.0015 "phases fine_margin_ns"
check_near [attempt {dict get $figures coarse_margin_ns}] 0.200 0.0015 "phases coarse_margin_ns"

puts "test_core_post: missing and garbled records"
set path [file join $folder sine_core.txt]
write_record $path [build $base] sine
set handle [open $path]
set lines [split [string trimright [read $handle] \n] \n]
close $handle

# Write the record's lines with one line replaced
proc write_lines {path lines index line} {
    set handle [open $path w]
    puts $handle [join [lreplace $lines $index $index $line] \n]
    close $handle
}

set row [lindex $lines 3000]
write_lines $path $lines 3000 [lreplace $row 5 5 nan]
lassign [post sine] status figures messages
check [expr {$status != 0 && [dict size $figures] == 0}] "a nan value fails: $messages"
write_lines $path $lines 3000 [lrange $row 0 end-2]
lassign [post sine] status figures messages
check [expr {$status != 0 && [dict size $figures] == 0}] "a short row fails: $messages"
write_lines $path $lines 3000 [lreplace $row 4 4 1e-3]
lassign [post sine] status figures messages
check [expr {$status != 0 && [dict size $figures] == 0}] "time columns that disagree fail: $messages"
write_lines $path $lines 3000 [lindex $lines 2999]
lassign [post sine] status figures messages
check [expr {$status != 0 && [dict size $figures] == 0}] "a repeated time fails: $messages"
write_lines $path $lines 3000 [lreplace $row 7 7 0.5.1]
lassign [post sine] status figures messages
check [expr {$status != 0 && [dict size $figures] == 0}] "a value with two points fails: $messages"
write_lines $path $lines 3000 $row
lassign [post sine [list SIGNOFF_DIR=$folder SIGNOFF_VDDD=$vddd]] status figures messages
check [expr {$status != 0 && [dict size $figures] == 0 && [string match "*SIGNOFF_VDD is not set*" $messages]}] \
    "no figures without SIGNOFF_VDD: $messages"
lassign [post wake] status figures messages
check [expr {$status != 0 && [dict size $figures] == 0}] "an unknown bench fails: $messages"
file delete $path
lassign [post sine] status figures messages
check [expr {$status != 0 && [dict size $figures] == 0}] "a missing record fails: $messages"

finish
