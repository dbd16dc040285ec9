# Clock counts to the first valid code

source [file join [file dirname [info script]] codes.tcl]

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
