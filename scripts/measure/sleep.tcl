# Supply current and sleep figures

source [file join [file dirname [info script]] delay.tcl]

namespace eval measure {}

# Return the mean current drawn from a supply between two instants, in uA
#
# Samples are {time current} of the supply's voltage source as ngspice gives
# them. The mean is negated, because ngspice counts the current that a source
# delivers as negative.
proc measure::supply_current_ua {samples start stop} {
    set start [number $start "interval start"]
    set stop [number $stop "interval stop"]
    if {$stop <= $start} {
        error "interval $start to $stop is empty"
    }
    if {[llength $samples] < 2} {
        error "current record needs at least two samples"
    }

    # Check the record
    lassign [waveform_lists $samples] times currents
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "interval $start to $stop is not inside the record [lindex $times 0] to [lindex $times end]"
    }

    # Integrate by trapezoids, cutting the end pieces at the interval
    set charge 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set low [expr {max($t0, $start)}]
        set high [expr {min($t1, $stop)}]
        if {$high <= $low} {
            continue
        }
        set i0 [lindex $currents [expr {$i - 1}]]
        set i1 [lindex $currents $i]
        set slope [expr {($i1 - $i0) / ($t1 - $t0)}]
        set at_low [expr {$i0 + $slope * ($low - $t0)}]
        set at_high [expr {$i0 + $slope * ($high - $t0)}]
        set charge [expr {$charge + 0.5 * ($at_low + $at_high) * ($high - $low)}]
    }
    return [expr {-1e6 * $charge / ($stop - $start)}]
}

# Return the mean power drawn from a supply between two instants, in mW
proc measure::analog_mw {samples start stop vdd} {
    set vdd [number $vdd "supply voltage"]
    if {$vdd <= 0} {
        error "supply voltage $vdd V is not positive"
    }
    return [expr {[supply_current_ua $samples $start $stop] * 1e-3 * $vdd}]
}

# Return {start stop} of the longest gap between clock edges
#
# The gap must be longer than twice the median one, so that a clock that
# never stops is not taken for a sleep.
proc measure::longest_pause {edges} {
    if {[llength $edges] < 3} {
        error "[llength $edges] clock edges, a pause needs at least three"
    }
    set gaps {}
    set longest -1
    set last {}
    foreach edge $edges {
        set edge [number $edge "clock edge"]
        if {$last ne {}} {
            set gap [expr {$edge - $last}]
            if {$gap <= 0} {
                error "clock edges must increase, $edge follows $last"
            }
            lappend gaps $gap
            if {$gap > $longest} {
                set longest $gap
                set pause [list $last $edge]
            }
        }
        set last $edge
    }
    set median [lindex [lsort -real $gaps] [expr {[llength $gaps] / 2}]]
    if {$longest <= 2.0 * $median} {
        error "the clock never pauses, its longest gap is $longest s against a median of $median s"
    }
    return $pause
}

# Find the sleep from the clock edges and the falling SLEEP edges
#
# The clock stops at asleep and restarts at awake while SLEEP is still high,
# and SLEEP falls once, at release, after the restart. Returns a dict of
# asleep, awake, release and the median clock period.
proc measure::sleep_phases {edges releases} {
    lassign [longest_pause $edges] asleep awake
    if {[llength $releases] != 1} {
        error "SLEEP falls [llength $releases] times, expected once"
    }
    set release [number [lindex $releases 0] "SLEEP release"]
    if {$release <= $awake} {
        error "SLEEP falls at $release s, before the clock restarts at $awake s"
    }
    set gaps [lmap earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {expr {$later - $earlier}}]
    set period [lindex [lsort -real $gaps] [expr {[llength $gaps] / 2}]]
    return [dict create asleep $asleep awake $awake release $release period $period]
}

# Return the sleep currents in uA, with the clock stopped, clocked, and the larger
#
# The stopped mean leaves out the first and last tenth of the pause, and the
# clocked one runs from a period after the restart to a quarter period before
# the release.
proc measure::sleep_currents {samples phases} {
    foreach name {asleep awake release period} {
        if {![dict exists $phases $name]} {
            error "sleep phases hold no $name"
        }
    }
    dict with phases {}
    set margin [expr {($awake - $asleep) / 10.0}]
    set stopped [supply_current_ua $samples [expr {$asleep + $margin}] [expr {$awake - $margin}]]
    set clocked [supply_current_ua $samples [expr {$awake + $period}] [expr {$release - $period / 4.0}]]
    return [dict create stopped $stopped clocked $clocked worst [expr {max($stopped, $clocked)}]]
}

# Return VREFC before the sleep, at the first valid code after it, and its drop
proc measure::vrefc_droop {samples asleep first_valid} {
    lassign [waveform_lists $samples] times values
    set asleep [number $asleep "sleep instant"]
    set first_valid [number $first_valid "first valid code"]
    if {$first_valid <= $asleep} {
        error "first valid code at $first_valid s comes before the sleep at $asleep s"
    }
    set before [waveform_at $times $values $asleep]
    set after [waveform_at $times $values $first_valid]
    return [dict create before $before after $after drop [expr {$before - $after}]]
}
