# Ramp input and the conversions on it

source [file join [file dirname [info script]] codes.tcl]
source [file join [file dirname [info script]] delay.tcl]

namespace eval measure {}

# Find where a held input starts to move and where it comes to rest again
#
# The input must hold its first value, move monotonically along a straight
# line and hold its last value to the end of the record. A point counts as
# held within rest times the swing of a held level. The ends are where a line
# fitted through the moving points meets the two held levels, so they do not
# depend on where the simulator put its points. Each hold must keep two
# points of the record outside those ends. Returns a dict with start,
# stop, low and high, the first and the last held level.
proc measure::ramp_span {waveform {rest 1e-3} {straight 0.1}} {
    variable lsb
    lassign [waveform_lists $waveform] times values
    set low [lindex $values 0]
    set high [lindex $values end]
    set swing [expr {$high - $low}]
    if {abs($swing) < 2 * $lsb} {
        error [format "the input moves by %.2f mV from its first to its last point, so it holds no ramp" [expr {$swing * 1e3}]]
    }
    set band [expr {$rest * abs($swing)}]
    set direction [expr {$swing > 0 ? 1 : -1}]

    # Split the points into the two holds and the ramp between them
    set first -1
    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $low) > $band && abs($value - $high) > $band} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last == $first} {
        error "the input jumps from its first to its last level with no ramp between"
    }
    foreach time [lrange $times 0 [expr {$first - 1}]] value [lrange $values 0 [expr {$first - 1}]] {
        if {abs($value - $low) > $band} {
            error [format "the input leaves its first level at %.3f ns, before the ramp" [expr {$time * 1e9}]]
        }
    }
    foreach time [lrange $times [expr {$last + 1}] end] value [lrange $values [expr {$last + 1}] end] {
        if {abs($value - $high) > $band} {
            error [format "the input leaves its last level at %.3f ns, after the ramp" [expr {$time * 1e9}]]
        }
    }
    set ramp_times [lrange $times $first $last]
    set ramp_values [lrange $values $first $last]
    set previous [lindex $ramp_values 0]
    foreach time $ramp_times value $ramp_values {
        if {$direction * ($value - $previous) < 0} {
            error [format "the input turns back at %.3f ns on its ramp" [expr {$time * 1e9}]]
        }
        set previous $value
    }

    # Fit a line through the moving points, about their mean time
    set count [llength $ramp_times]
    set mean_time [expr {[tcl::mathop::+ {*}$ramp_times] / $count}]
    set mean_value [expr {[tcl::mathop::+ {*}$ramp_values] / $count}]
    set squares 0.0
    set products 0.0
    foreach time $ramp_times value $ramp_values {
        set squares [expr {$squares + ($time - $mean_time) ** 2}]
        set products [expr {$products + ($time - $mean_time) * ($value - $mean_value)}]
    }
    set slope [expr {$products / $squares}]
    foreach time $ramp_times value $ramp_values {
        set off [expr {$value - $mean_value - $slope * ($time - $mean_time)}]
        if {abs($off) > $straight * $lsb} {
            error [format "the input lies %.2f mV off a straight ramp at %.3f ns" [expr {$off * 1e3}] [expr {$time * 1e9}]]
        }
    }

    # Meet the line with both held levels
    set start [expr {$mean_time + ($low - $mean_value) / $slope}]
    set stop [expr {$mean_time + ($high - $mean_value) / $slope}]
    set before 0
    set after 0
    foreach time $times {
        if {$time < $start} {
            incr before
        } elseif {$time > $stop} {
            incr after
        }
    }
    if {$before < 2 || $after < 2} {
        error [format "the input is still moving at the %s of the record" [expr {$before < 2 ? "start" : "end"}]]
    }
    return [dict create start $start stop $stop low $low high $high]
}

# Take the conversions sampled on the ramp, from start to stop
#
# Returns a dict with judged, the conversions on the ramp that carry VALID,
# and sampled, how many were sampled on the ramp in all.
proc measure::ramp_conversions {conversions start stop} {
    set start [number $start "ramp start"]
    set stop [number $stop "ramp stop"]
    set judged {}
    set sampled 0
    foreach conversion $conversions {
        if {[llength $conversion] != 4} {
            error "conversion '$conversion' is not {sample read valid code}"
        }
        set sample [number [lindex $conversion 0] "sampling instant"]
        if {$sample < $start || $sample > $stop} {
            continue
        }
        incr sampled
        if {[lindex $conversion 2]} {
            lappend judged $conversion
        }
    }
    return [dict create judged $judged sampled $sampled]
}

# Count the distinct codes among conversions
proc measure::codes_seen {conversions} {
    if {[llength $conversions] == 0} {
        error "no conversions to count codes in"
    }
    set seen {}
    foreach conversion $conversions {
        if {[llength $conversion] != 4} {
            error "conversion '$conversion' is not {sample read valid code}"
        }
        dict set seen [code_value [lindex $conversion 3]] 1
    }
    return [dict size $seen]
}
