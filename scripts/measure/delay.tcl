# Track-path delays and the sampling instant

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

# Read a plate's held value after the switch opens at each sampling edge
#
# The hold starts where PHS falls, no later than longest after the edge, and
# ends where the plate has moved by move from its value there, which PHD
# causes when the CDAC units switch. The move must come in the first half of
# the time to the next rising CLK edge, so that the track starting again is
# never taken for it. The value is read half way through the hold, and the
# middle half of the hold must stay within flat, because a plate that still
# moves there has no held value to read. Returns {open close held} for each
# edge.
proc measure::held_values {plate_waveform clock_falls phase_falls clock_rises {move 0.0125} {flat 0.003125} {longest 2e-9}} {
    lassign [waveform_lists $plate_waveform] times values
    if {[llength $clock_falls] == 0} {
        error "no sampling edges"
    }
    set found {}
    foreach edge $clock_falls {
        set edge [number $edge "sampling edge"]

        # Find the switch opening and the next track
        set open {}
        foreach fall $phase_falls {
            if {[number $fall "PHS fall"] >= $edge} {
                if {$fall - $edge <= $longest} {
                    set open $fall
                }
                break
            }
        }
        if {$open eq {}} {
            error [format "PHS does not fall within %.1f ns after the sampling edge at %.3f ns" \
                       [expr {$longest * 1e9}] [expr {$edge * 1e9}]]
        }
        set bound [lindex $times end]
        foreach rise $clock_rises {
            if {[number $rise "CLK rise"] > $edge} {
                set bound [expr {min($bound, ($edge + $rise) / 2.0)}]
                break
            }
        }
        if {$open >= $bound} {
            error [format "the plate record ends at %.3f ns, before the hold at %.3f ns" \
                       [expr {[lindex $times end] * 1e9}] [expr {$open * 1e9}]]
        }

        # Find where the plate moves off its value at the opening
        set start [waveform_at $times $values $open]
        set previous_time $open
        set previous_value $start
        set close {}
        for {set index [expr {[lsearch -real -bisect $times $open] + 1}]} {$index < [llength $times]} {incr index} {
            set time [lindex $times $index]
            if {$time > $bound} {
                break
            }
            set value [lindex $values $index]
            if {abs($value - $start) >= $move} {
                set level [expr {$start + ($value > $start ? $move : -$move)}]
                set close [expr {$previous_time + ($level - $previous_value) / ($value - $previous_value) * ($time - $previous_time)}]
                break
            }
            set previous_time $time
            set previous_value $value
        }
        if {$close eq {}} {
            error [format "the plate holds from %.3f ns to half way to the next track without moving by %.1f mV" \
                       [expr {$open * 1e9}] [expr {$move * 1e3}]]
        }

        # Read the middle of the hold and check that it stays flat there
        set length [expr {$close - $open}]
        set from [expr {$open + $length / 4}]
        set to [expr {$open + 3 * $length / 4}]
        set held [waveform_at $times $values [expr {$open + $length / 2}]]
        set lowest [expr {min([waveform_at $times $values $from], [waveform_at $times $values $to])}]
        set highest [expr {max([waveform_at $times $values $from], [waveform_at $times $values $to])}]
        for {set index [expr {[lsearch -real -bisect $times $from] + 1}]} {$index < [llength $times]} {incr index} {
            if {[lindex $times $index] >= $to} {
                break
            }
            set lowest [expr {min($lowest, [lindex $values $index])}]
            set highest [expr {max($highest, [lindex $values $index])}]
        }
        if {$highest - $lowest > $flat} {
            error [format "the plate moves by %.2f mV in the middle of its hold from %.3f to %.3f ns" \
                       [expr {($highest - $lowest) * 1e3}] [expr {$open * 1e9}] [expr {$close * 1e9}]]
        }
        lappend found [list $open $close $held]
    }
    return $found
}

# Find the instant within window of a centre at which the input reaches a level
#
# Returns the crossing nearest the centre.
proc measure::level_instant {times values level center window} {
    set from [expr {$center - $window}]
    set to [expr {$center + $window}]
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error [format "the input record does not cover %.3f ns +/- %.1f ns" [expr {$center * 1e9}] [expr {$window * 1e9}]]
    }
    set instant {}
    set previous_time $from
    set previous_value [waveform_at $times $values $from]
    for {set index [expr {[lsearch -real -bisect $times $from] + 1}]} {$index <= [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$index == [llength $times] || $time >= $to} {
            set time $to
            set value [waveform_at $times $values $to]
        } else {
            set value [lindex $values $index]
        }
        if {$value != $previous_value && ($previous_value - $level) * ($value - $level) <= 0} {
            set crossing [expr {$previous_time + ($level - $previous_value) / ($value - $previous_value) * ($time - $previous_time)}]
            if {$instant eq {} || abs($crossing - $center) < abs($instant - $center)} {
                set instant $crossing
            }
        }
        if {$time >= $to} {
            break
        }
        set previous_time $time
        set previous_value $value
    }
    if {$instant eq {}} {
        error [format "the input does not reach %.2f mV within %.1f ns of %.3f ns" \
                   [expr {$level * 1e3}] [expr {$window * 1e9}] [expr {$center * 1e9}]]
    }
    return $instant
}

# Find the sampling delay from the plates' held values
#
# Only the sampling edges where the input moves at least steep times as fast
# as at the fastest edge are used, so that the instant is well defined. At
# each of them, each plate's held value divided by its track gain is met by
# the input within window of the edge, and the edge takes the mean of its
# plates' delays. The delay is counted positive when the instant comes before
# the edge, as the plate delay less the aperture lag is. The mean over the
# edges is taken because a held offset moves the delays of rising and falling
# inputs in opposite directions. Plates are given as {name waveform gain}.
# Returns a dict with delay, used, low and high (the earliest and latest
# edge), hold (the median hold) and plates (each plate's mean delay by name).
proc measure::sampling_delay {vin_waveform plates clock_falls phase_falls clock_rises {steep 0.5} {fewest 8} {window 1e-9}} {
    lassign [waveform_lists $vin_waveform] times values
    if {[llength $plates] == 0} {
        error "no plates"
    }
    if {[llength $clock_falls] == 0} {
        error "no sampling edges"
    }

    # Keep the edges where the input moves fast enough
    set slopes {}
    foreach edge $clock_falls {
        set edge [number $edge "sampling edge"]
        set before [waveform_at $times $values [expr {$edge - 50e-12}]]
        set after [waveform_at $times $values [expr {$edge + 50e-12}]]
        lappend slopes [expr {abs($after - $before) / 100e-12}]
    }
    set fastest [tcl::mathfunc::max {*}$slopes]
    if {$fastest == 0} {
        error "the input does not move at any sampling edge"
    }
    set edges {}
    foreach edge $clock_falls slope $slopes {
        if {$slope >= $steep * $fastest} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < $fewest} {
        error "the input moves fast enough at only [llength $edges] sampling edges, $fewest needed"
    }

    # Meet each plate's held value with the input
    set lags [lrepeat [llength $edges] 0.0]
    set holds {}
    set means {}
    foreach plate $plates {
        if {[llength $plate] != 3} {
            error "plate '[string range $plate 0 40]' is not {name waveform gain}"
        }
        lassign $plate name waveform gain
        set gain [number $gain "track gain of plate $name"]
        if {$gain <= 0} {
            error "track gain of plate $name is $gain"
        }
        set total 0.0
        set index 0
        foreach hold [held_values $waveform $edges $phase_falls $clock_rises] edge $edges {
            lassign $hold open close held
            set lag [expr {$edge - [level_instant $times $values [expr {$held / $gain}] $edge $window]}]
            lset lags $index [expr {[lindex $lags $index] + $lag / [llength $plates]}]
            set total [expr {$total + $lag}]
            lappend holds [expr {$close - $open}]
            incr index
        }
        dict set means $name [expr {$total / [llength $edges]}]
    }
    set holds [lsort -real $holds]
    return [dict create delay [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}] used [llength $edges] \
                low [tcl::mathfunc::min {*}$lags] high [tcl::mathfunc::max {*}$lags] \
                hold [lindex $holds [expr {[llength $holds] / 2}]] plates $means]
}

# Judge codes against the input a delay before each sampling edge
#
# The delay may move by up to span either way in steps of step. The smallest
# largest code error over those delays is taken, the one nearest the given
# delay on a draw. Returns a dict with code_error_max, the delay where it was
# found, and off, the count of codes off there.
proc measure::judge_codes {sample_times codes vin_times vin_values delay {span 15e-12} {step 1e-12}} {
    if {[llength $sample_times] == 0} {
        error "no samples to judge"
    }
    if {[llength $sample_times] != [llength $codes]} {
        error "[llength $sample_times] sample instants but [llength $codes] codes"
    }
    set delay [number $delay "sampling delay"]
    set span [number $span "delay span"]
    set step [number $step "delay step"]
    if {$step <= 0 || $span < 0} {
        error "a span of $span s in steps of $step s holds no delay"
    }
    set checked_times [lmap time $sample_times {number $time "sample instant"}]
    set checked_codes [lmap code $codes {code_value $code}]

    # Try the given delay first, then step outwards on both sides
    set count [expr {int(round($span / $step))}]
    set best {}
    for {set n 0} {$n <= 2 * $count} {incr n} {
        set at [expr {$delay + ($n % 2 ? ($n + 1) / 2 : -$n / 2) * $step}]
        set worst 0
        set off 0
        foreach time $checked_times code $checked_codes {
            set error [expr {abs($code - [ideal_code [waveform_at $vin_times $vin_values [expr {$time - $at}]]])}]
            set worst [expr {max($worst, $error)}]
            if {$error > 0} {
                incr off
            }
        }
        if {$best eq {} || $worst < [dict get $best code_error_max]} {
            set best [dict create code_error_max $worst delay $at off $off]
        }
    }
    return $best
}
