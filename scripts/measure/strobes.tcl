# Strobe and decision timing

source [file join [file dirname [info script]] record.tcl]

namespace eval measure {}

# Check a window and the lengths of a waveform
proc measure::check_window {times values start stop} {
    set start [number $start "window start"]
    set stop [number $stop "window end"]
    if {$stop <= $start} {
        error "window $start to $stop is empty"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a waveform needs two or more points of time and value"
    }
    return [list $start $stop]
}

# Find the first crossing of a level in one direction inside a window
proc measure::first_crossing {times values level direction start stop} {
    lassign [check_window $times $values $start $stop] start stop
    foreach instant [crossings $times $values $level $direction] {
        if {$instant > $start && $instant <= $stop} {
            return $instant
        }
    }
    error "no $direction crossing of $level between $start and $stop"
}

# Find the last crossing of a level in either direction inside a window
#
# Returns an empty string when the waveform stays on one side.
proc measure::last_crossing {times values level start stop} {
    lassign [check_window $times $values $start $stop] start stop
    set found {}
    foreach direction {rise fall} {
        foreach instant [crossings $times $values $level $direction] {
            if {$instant > $start && $instant <= $stop && ($found eq {} || $instant > $found)} {
                set found $instant
            }
        }
    }
    return $found
}

# Find when a latch with complementary outputs decides
#
# Both outputs sit low in reset, and the decision is the instant the higher
# of the two first crosses the level.
proc measure::decision_instant {times outp outn level start stop} {
    if {[llength $outp] != [llength $outn]} {
        error "the two outputs differ in length"
    }
    set higher [lmap p $outp n $outn {expr {max([number $p "output"], [number $n "output"])}}]
    return [first_crossing $times $higher $level rise $start $stop]
}

# Find the slowest of several latches, each given as {outp outn}
#
# Returns {instant index}, with index counted from 0.
proc measure::slowest_decision {times latches level start stop} {
    if {[llength $latches] == 0} {
        error "no latches to time"
    }
    set slowest {}
    set index 0
    foreach latch $latches {
        if {[llength $latch] != 2} {
            error "latch $index is not a pair of outputs"
        }
        set instant [decision_instant $times {*}$latch $level $start $stop]
        if {$slowest eq {} || $instant > [lindex $slowest 0]} {
            set slowest [list $instant $index]
        }
        incr index
    }
    return $slowest
}

# Find the last change among several outputs inside a window
#
# Returns {instant index} of the output that changed last, or an empty list
# when none changed.
proc measure::last_change {times outputs level start stop} {
    set latest {}
    set index 0
    foreach values $outputs {
        set instant [last_crossing $times $values $level $start $stop]
        if {$instant ne {} && ($latest eq {} || $instant > [lindex $latest 0])} {
            set latest [list $instant $index]
        }
        incr index
    }
    return $latest
}

# Find the last sample outside a band around the value at the window end
#
# Returns the window start when no sample leaves the band.
proc measure::settle_instant {times values band start stop} {
    lassign [check_window $times $values $start $stop] start stop
    set band [number $band "band"]
    if {$band <= 0} {
        error "band $band is not positive"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "window $start to $stop lies outside the waveform"
    }
    set final [waveform_at $times $values $stop]
    set settled $start
    foreach time $times value $values {
        set value [number $value "waveform value"]
        if {$time >= $start && $time <= $stop && abs($value - $final) > $band} {
            set settled $time
        }
    }
    return $settled
}

# Find the largest magnitude of several waveforms at a list of instants
proc measure::largest_magnitude_at {times waveforms instants} {
    if {[llength $waveforms] == 0 || [llength $instants] == 0} {
        error "no waveforms or no instants to read"
    }
    set largest -1
    foreach values $waveforms {
        if {[llength $values] != [llength $times]} {
            error "a waveform has [llength $values] values for [llength $times] instants"
        }
        foreach instant $instants {
            set value [number [waveform_at $times $values [number $instant "instant"]] "waveform value"]
            set largest [expr {max($largest, abs($value))}]
        }
    }
    return $largest
}

# Correct a held coarse and fine decision as the controller does
proc measure::latched_code {coarse fine level} {
    if {[llength $coarse] != 15 || [llength $fine] != 7} {
        error "[llength $coarse] coarse and [llength $fine] fine levels, expected 15 and 7"
    }
    set level [number $level "logic level"]
    set ones 0
    foreach value $coarse {
        incr ones [expr {[number $value "coarse level"] > $level ? 4 : 0}]
    }
    foreach value $fine {
        incr ones [expr {[number $value "fine level"] > $level ? 1 : 0}]
    }
    return [expr {min(max($ones - 2, 0), 63)}]
}
