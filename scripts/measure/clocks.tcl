# Clock counts to the first valid code

source [file join [file dirname [info script]] codes.tcl]
source [file join [file dirname [info script]] delay.tcl]

namespace eval measure {}

# Count clocks from a reference instant to the first valid code
#
# Events are {time valid ok}, with ok set when the code is within one code of
# ideal. Every rising edge after the reference and no later than the event is
# counted, so an event read just after its edge includes that edge.
proc measure::clocks_to_valid {edges events reference} {
    set reference [number $reference "reference instant"]
    if {[llength $edges] == 0} {
        error "no clock edges"
    }
    if {[llength $events] == 0} {
        error "no output events"
    }

    # Check the edges
    set last -Inf
    set checked_edges {}
    foreach edge $edges {
        set edge [number $edge "clock edge"]
        if {$edge <= $last} {
            error "clock edges must increase, $edge follows $last"
        }
        lappend checked_edges $edge
        set last $edge
    }

    # Find the first valid event and check every later one
    set first {}
    set last -Inf
    foreach event $events {
        if {[llength $event] != 3} {
            error "event '$event' is not {time valid ok}"
        }
        lassign $event time valid ok
        set time [number $time "event time"]
        if {$time < $last} {
            error "event times must not fall, $time follows $last"
        }
        set last $time
        if {$valid ni {0 1 0.0 1.0} || $ok ni {0 1 0.0 1.0}} {
            error "event at $time has flags '$valid $ok', expected 0 or 1"
        }
        if {$time <= $reference || !$valid} {
            continue
        }
        if {!$ok} {
            error "VALID is high with a wrong code at $time"
        }
        if {$first eq {}} {
            set first $time
        }
    }
    if {$first eq {}} {
        error "no valid code after $reference"
    }

    # Count the rising edges in between
    set count 0
    foreach edge $checked_edges {
        if {$edge > $reference && $edge <= $first} {
            incr count
        }
    }
    if {$count == 0} {
        error "no clock edge between $reference and the first valid code at $first"
    }
    return $count
}

# Judge each conversion against the input at its sampling edge
#
# Returns {read valid ok} for each, with ok set within one code of ideal.
proc measure::judged_events {conversions vin_times vin_values} {
    set events {}
    foreach conversion $conversions {
        if {[llength $conversion] != 4} {
            error "conversion '$conversion' is not {sample read valid code}"
        }
        lassign $conversion sample read flag code
        set ideal [ideal_code [waveform_at $vin_times $vin_values [number $sample "sampling instant"]]]
        lappend events [list $read $flag [expr {abs([code_value $code] - $ideal) <= 1}]]
    }
    return $events
}

# Count clocks to the first valid code from which every later code is right
#
# VALID on a wrong code before that point is counted apart, so that a bench
# can bound it, and the clock count starts again past it. Returns {clocks misses}.
proc measure::clocks_and_misses {edges events reference} {
    set reference [number $reference "reference instant"]
    set later {}
    foreach event $events {
        if {[llength $event] != 3} {
            error "event '$event' is not {time valid ok}"
        }
        if {[number [lindex $event 0] "event time"] > $reference} {
            lappend later $event
        }
    }
    set misses 0
    set start 0
    set index 0
    foreach event $later {
        lassign $event time flag ok
        if {$flag && !$ok} {
            incr misses
            set start [expr {$index + 1}]
        }
        incr index
    }
    return [list [clocks_to_valid $edges [lrange $later $start end] $reference] $misses]
}

# Return the time of the first event after a reference that carries VALID
proc measure::first_valid_after {events reference} {
    set reference [number $reference "reference instant"]
    foreach event $events {
        if {[llength $event] != 3} {
            error "event '$event' is not {time valid ok}"
        }
        lassign $event time flag
        if {[number $time "event time"] > $reference && $flag} {
            return $time
        }
    }
    error "no valid code after $reference s"
}
