# Track-path delay fits

source [file join [file dirname [info script]] codes.tcl]

namespace eval measure {}

# Check a waveform of {time vin} pairs and split it into two lists
proc measure::waveform_lists {waveform} {
    if {[llength $waveform] < 2} {
        error "waveform needs at least two points"
    }
    set times {}
    set values {}
    set last -Inf
    foreach point $waveform {
        if {[llength $point] != 2} {
            error "waveform point '$point' is not {time vin}"
        }
        lassign $point time value
        set time [number $time "waveform time"]
        if {$time <= $last} {
            error "waveform times must increase, $time follows $last"
        }
        lappend times $time
        lappend values [number $value "waveform value"]
        set last $time
    }
    return [list $times $values]
}

# Interpolate the waveform linearly at one instant
proc measure::waveform_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "instant $time lies outside the waveform"
    }

    # Bisect to the interval that holds the instant
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Interpolate the waveform linearly at instants that never fall
#
# Each instant looks one point ahead of the last and bisects the rest of the
# waveform only when that is not far enough.
proc measure::resample {times values instants} {
    set last [expr {[llength $times] - 1}]
    if {[lindex $instants 0] < [lindex $times 0] || [lindex $instants end] > [lindex $times end]} {
        error "instants [lindex $instants 0] to [lindex $instants end] reach outside the waveform"
    }
    set found {}
    set high 1
    set previous -Inf
    foreach time $instants {
        if {$time < $previous} {
            error "instants must not fall, $time follows $previous"
        }
        set previous $time
        if {[lindex $times $high] < $time} {
            if {[lindex $times [expr {$high + 1}]] >= $time} {
                incr high
            } else {
                set low [expr {$high + 1}]
                set high $last
                while {$high - $low > 1} {
                    set middle [expr {($low + $high) / 2}]
                    if {[lindex $times $middle] < $time} {
                        set low $middle
                    } else {
                        set high $middle
                    }
                }
            }
        }
        set low [expr {$high - 1}]
        set t0 [lindex $times $low]
        set v0 [lindex $values $low]
        lappend found [expr {$v0 + ([lindex $values $high] - $v0) * ($time - $t0) / ([lindex $times $high] - $t0)}]
    }
    return $found
}

# Return how far an input lies outside a code's bin, in codes
proc measure::bin_distance {vin code} {
    variable lsb
    variable bits
    set position [expr {$vin / $lsb + (1 << ($bits - 1))}]
    set top [expr {(1 << $bits) - 1}]
    set below [expr {$code == 0 ? 0.0 : max(0.0, $code - $position)}]
    set above [expr {$code == $top ? 0.0 : max(0.0, $position - $code - 1)}]
    return [expr {$below + $above}]
}

# Fit the delay between the input and the codes, within span of a centre delay
#
# Each delay on the grid is scored by its largest code error, then by the
# summed code error, then by how far the inputs lie outside their codes' bins
# in sum, which splits ties between whole codes. The delay nearest the centre
# wins among those left tied. A best score that reaches either end of the
# grid is an error, because the true delay may then lie outside it. Returns a
# dict with the delay, its largest and summed code errors, the samples off and
# the lowest and highest tied delays.
proc measure::delay_fit {sample_times codes waveform center {span 150e-12} {step 5e-12}} {
    if {[llength $sample_times] == 0} {
        error "no samples to fit"
    }
    if {[llength $sample_times] != [llength $codes]} {
        error "[llength $sample_times] sample instants but [llength $codes] codes"
    }
    set center [number $center "centre delay"]
    set span [number $span "delay span"]
    set step [number $step "delay step"]
    if {$step <= 0 || $span < $step} {
        error "a span of $span s in steps of $step s holds no delay on either side"
    }
    lassign [waveform_lists $waveform] times values

    # Check the samples once
    set checked_times {}
    set checked_codes {}
    set last -Inf
    foreach time $sample_times code $codes {
        set time [number $time "sample instant"]
        if {$time <= $last} {
            error "sample instants must rise, $time follows $last"
        }
        set last $time
        lappend checked_times $time
        lappend checked_codes [code_value $code]
    }

    # Score every delay on the grid
    set count [expr {int(round($span / $step))}]
    set scores {}
    for {set n -$count} {$n <= $count} {incr n} {
        set delay [expr {$center + $n * $step}]
        set worst 0
        set total 0
        set distance 0.0
        set off 0
        set inputs [resample $times $values [lmap time $checked_times {expr {$time - $delay}}]]
        foreach vin $inputs code $checked_codes {
            set error [expr {abs($code - [ideal_code $vin])}]
            set worst [expr {max($worst, $error)}]
            incr total $error
            set distance [expr {$distance + [bin_distance $vin $code]}]
            if {$error > 0} {
                incr off
            }
        }
        lappend scores [list $n $worst $total $distance $off]
    }

    # Keep the delays with the best score
    set ranked [lsort -integer -index 1 [lsort -integer -index 2 [lsort -real -index 3 $scores]]]
    lassign [lindex $ranked 0] - best_worst best_total best_distance
    set tied {}
    foreach score $scores {
        lassign $score n worst total distance
        if {$worst == $best_worst && $total == $best_total && $distance == $best_distance} {
            lappend tied $n
        }
    }
    set low [expr {$center + [lindex $tied 0] * $step}]
    set high [expr {$center + [lindex $tied end] * $step}]
    if {[lindex $tied 0] == -$count || [lindex $tied end] == $count} {
        set where [format %.0f [expr {$low * 1e12}]]
        if {$high > $low} {
            append where [format " to %.0f" [expr {$high * 1e12}]]
        }
        error [format "codes fit best at %s ps, at an end of %.0f +/- %.0f ps, so the delay may lie outside it" \
                   $where [expr {$center * 1e12}] [expr {$span * 1e12}]]
    }

    # Take the tied delay nearest the centre, the earlier one on a draw
    set chosen [lindex $tied 0]
    foreach n $tied {
        if {abs($n) < abs($chosen)} {
            set chosen $n
        }
    }
    set off [lindex $scores [expr {$chosen + $count}] 4]
    return [dict create delay [expr {$center + $chosen * $step}] code_error_max $best_worst \
                error_sum $best_total samples_off $off low $low high $high]
}

# Return the track windows, the second half of the track phase before each sampling edge
#
# Track runs while CLK is high and ends on its falling edge. Each sampling
# instant must be a falling CLK crossing with a rising one before it.
proc measure::track_windows {rises samples} {
    set windows {}
    foreach sample $samples {
        set sample [number $sample "sampling instant"]
        set index [lsearch -real -bisect $rises $sample]
        if {$index < 0} {
            error "no rising CLK edge before the sampling edge at $sample s"
        }
        set rise [lindex $rises $index]
        if {$rise >= $sample} {
            error "rising CLK edge at $rise s does not come before the sampling edge at $sample s"
        }
        lappend windows [list [expr {($rise + $sample) / 2.0}] $sample]
    }
    if {[llength $windows] == 0} {
        error "no sampling instants"
    }
    return $windows
}

# Score one plate delay, returning {residual gain} of the least-squares gain fit
proc measure::plate_score {grid plate vin_times vin_values delay} {
    set pv 0.0
    set vv 0.0
    set pp 0.0
    set inputs [resample $vin_times $vin_values [lmap time $grid {expr {$time - $delay}}]]
    foreach value $plate vin $inputs {
        set pv [expr {$pv + $value * $vin}]
        set vv [expr {$vv + $vin * $vin}]
        set pp [expr {$pp + $value * $value}]
    }
    if {$vv == 0} {
        error "the input is zero in every track window"
    }
    set gain [expr {$pv / $vv}]
    return [list [expr {max(0.0, $pp - $gain * $pv)}] $gain]
}

# Fit the plate as gain times the input delayed, over the track windows
#
# Both waveforms are read on a grid of points spaced by resolution inside each
# window, so uneven simulator steps weigh nothing. The delay is searched in
# steps of 20 ps from low to high, then in steps of 1 ps around the best, and
# a parabola through the three best points places it. A best delay at an end
# of the search is an error. Returns a dict with the delay, gain and rms error.
proc measure::plate_fit {vin_waveform plate_waveform windows {low -1e-9} {high 1e-9} {resolution 25e-12}} {
    lassign [waveform_lists $vin_waveform] vin_times vin_values
    lassign [waveform_lists $plate_waveform] plate_times plate_values
    set low [number $low "lowest delay"]
    set high [number $high "highest delay"]
    set resolution [number $resolution "window resolution"]
    if {$high - $low < 60e-12 || $resolution <= 0} {
        error "delay search from $low to $high s is too short to fit"
    }
    if {[llength $windows] == 0} {
        error "no track windows"
    }

    # Read the plate on the grid
    set grid {}
    set previous -Inf
    foreach window [lsort -real -index 0 $windows] {
        if {[llength $window] != 2} {
            error "track window '$window' is not {start stop}"
        }
        lassign $window start stop
        set start [number $start "window start"]
        set stop [number $stop "window stop"]
        if {$stop <= $start} {
            error "track window $start to $stop s is empty"
        }
        if {$start < $previous} {
            error "track windows overlap at $start s"
        }
        set previous $stop
        if {$start - $high < [lindex $vin_times 0] || $stop - $low > [lindex $vin_times end]} {
            error "input record does not cover the track window $start to $stop s at every delay searched"
        }
        set count [expr {int(ceil(($stop - $start) / $resolution))}]
        for {set n 0} {$n < $count} {incr n} {
            lappend grid [expr {$start + $n * $resolution}]
        }
    }
    set plate [resample $plate_times $plate_values $grid]
    return [gain_delay_search $grid $plate $vin_times $vin_values $low $high plate]
}

# Fit values on a grid of instants as gain times the input delayed, from low to high
#
# The delay is searched in steps of 20 ps, then in steps of 1 ps around the
# best, and a parabola through the three best points places it. A best delay
# at an end of the search is an error, named after what was fitted. Returns a
# dict with the delay, gain and rms error.
proc measure::gain_delay_search {grid values vin_times vin_values low high what} {
    if {$high - $low < 60e-12} {
        error "delay search from $low to $high s is too short to fit"
    }

    # Search coarsely, then finely around the best
    set best {}
    set coarse 20e-12
    set count [expr {int(floor(($high - $low) / $coarse))}]
    for {set n 0} {$n <= $count} {incr n} {
        set delay [expr {$low + $n * $coarse}]
        set score [plate_score $grid $values $vin_times $vin_values $delay]
        if {$best eq {} || [lindex $score 0] < [lindex $best 1]} {
            set best [list $n {*}$score]
        }
    }
    if {[lindex $best 0] == 0 || [lindex $best 0] == $count} {
        error [format "$what fits best at %.0f ps, an end of the search from %.0f to %.0f ps" \
                   [expr {($low + [lindex $best 0] * $coarse) * 1e12}] [expr {$low * 1e12}] [expr {$high * 1e12}]]
    }
    set middle [expr {$low + [lindex $best 0] * $coarse}]
    set residuals {}
    for {set n -20} {$n <= 20} {incr n} {
        lappend residuals [lindex [plate_score $grid $values $vin_times $vin_values [expr {$middle + $n * 1e-12}]] 0]
    }
    set least [lsearch -exact -real $residuals [tcl::mathfunc::min {*}$residuals]]
    if {$least == 0 || $least == 40} {
        error "$what fit does not settle within 20 ps of [format %.0f [expr {$middle * 1e12}]] ps"
    }

    # Place the minimum with a parabola through the best point and its neighbours
    lassign [lrange $residuals [expr {$least - 1}] [expr {$least + 1}]] before at after
    set curve [expr {$before - 2.0 * $at + $after}]
    set shift [expr {$curve > 0 ? 0.5 * ($before - $after) / $curve : 0.0}]
    set delay [expr {$middle + ($least - 20 + $shift) * 1e-12}]
    lassign [plate_score $grid $values $vin_times $vin_values $delay] residual gain
    return [dict create delay $delay gain $gain rms [expr {sqrt($residual / [llength $grid])}]]
}

# Combine the plate fits into the mean delay and the gain farthest from 1
proc measure::plate_summary {fits} {
    if {[llength $fits] == 0} {
        error "no plate fits"
    }
    set total 0.0
    set gain {}
    foreach fit $fits {
        if {[catch {dict get $fit delay} delay] || [catch {dict get $fit gain} value]} {
            error "plate fit '$fit' holds no delay and gain"
        }
        set total [expr {$total + [number $delay "plate delay"]}]
        set value [number $value "track gain"]
        if {$gain eq {} || abs($value - 1.0) > abs($gain - 1.0)} {
            set gain $value
        }
    }
    return [dict create delay [expr {$total / [llength $fits]}] gain $gain]
}

# Median lag of the switch phase behind the clock at the sampling edges
#
# The plates freeze when PHS falls, which comes a gate chain after CLK falls at
# the pins, so the code delay seen from CLK is the plate delay less this lag.
proc measure::aperture_lag {clock_falls phase_falls {longest 2e-9}} {
    if {[llength $clock_falls] == 0} {
        error "no falling clock edges"
    }
    set lags {}
    foreach edge $clock_falls {
        set edge [number $edge "clock edge"]
        foreach fall $phase_falls {
            set fall [number $fall "phase edge"]
            if {$fall >= $edge} {
                if {$fall - $edge <= $longest} {
                    lappend lags [expr {$fall - $edge}]
                }
                break
            }
        }
    }
    if {[llength $lags] < [llength $clock_falls] / 2 + 1} {
        error "the switch phase falls within [expr {$longest * 1e9}] ns of only [llength $lags] of [llength $clock_falls] clock edges"
    }
    set lags [lsort -real $lags]
    return [lindex $lags [expr {[llength $lags] / 2}]]
}
