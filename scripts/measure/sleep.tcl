# Mean supply current over an interval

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
