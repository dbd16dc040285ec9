# Clock count tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure table.tcl]
source [file join $here .. scripts measure clocks.tcl]

set period 12.5e-9

# Rising edges from a first edge on
proc edges_from {first count} {
    global period
    set edges {}
    for {set n 0} {$n < $count} {incr n} {
        lappend edges [expr {$first + $n * $period}]
    }
    return $edges
}

# One event a little after each edge, valid from edge number first_valid on
proc events_for {edges reference first_valid {lag 3e-9}} {
    set events {}
    set number 0
    foreach edge $edges {
        if {$edge > $reference} {
            incr number
        }
        set valid [expr {$number >= $first_valid}]
        lappend events [list [expr {$edge + $lag}] $valid $valid]
    }
    return $events
}

puts "test_clocks: cold start"
set edges [edges_from 5e-9 80]
set events [events_for $edges 24e-9 62]
check [expr {[attempt {measure::clocks_to_valid $edges $events 24e-9}] == 62}] "first valid code on clock 62 after reset release"
set events [events_for $edges 24e-9 62 0.0]
check [expr {[attempt {measure::clocks_to_valid $edges $events 24e-9}] == 62}] "event on the edge itself counts that edge"
set events [events_for $edges 24e-9 62 -6.25e-9]
check [expr {[attempt {measure::clocks_to_valid $edges $events 24e-9}] == 61}] "event before its edge does not count it"
set events [events_for $edges 24e-9 62]
check [expr {[attempt {measure::clocks_to_valid $edges $events 30.1e-9}] == 61}] "reference after the first edge"

# Wrong codes are allowed while VALID is low
set events [events_for $edges 24e-9 62]
set events [lreplace $events 40 40 [list [lindex $events 40 0] 0 0]]
check [expr {[attempt {measure::clocks_to_valid $edges $events 24e-9}] == 62}] "wrong code without VALID is ignored"

puts "test_clocks: wake from a case file"
set wake_edges [edges_from 1005e-9 8]
set wake_events [measure::read_table [file join $here cases clocks_wake.txt] 3]
check [expr {[attempt {measure::clocks_to_valid $wake_edges $wake_events 1000e-9}] == 6}] "first valid code on clock 6 after the wake"

puts "test_clocks: VALID with a wrong code"
set events [events_for $edges 24e-9 62]
set early [lreplace $events 62 62 [list [lindex $events 62 0] 1 0]]
set late [lreplace $events 75 75 [list [lindex $events 75 0] 1 0]]
check_error {measure::clocks_to_valid $edges $early 24e-9} "wrong code on the first valid event"
check_error {measure::clocks_to_valid $edges $late 24e-9} "wrong code long after the first valid event"

puts "test_clocks: missing and garbled input"
check_error {measure::clocks_to_valid $edges [events_for $edges 24e-9 1000] 24e-9} "record with no valid code"
check_error {measure::clocks_to_valid {} $events 24e-9} "no edges"
check_error {measure::clocks_to_valid $edges {} 24e-9} "no events"
check_error {measure::clocks_to_valid [lreverse $edges] $events 24e-9} "edges out of order"
check_error {measure::clocks_to_valid $edges [lreplace $events 3 3 {1e-9 1}] 24e-9} "event without its code flag"
check_error {measure::clocks_to_valid $edges [lreplace $events 3 3 {44e-9 2 1}] 24e-9} "flag of 2"
check_error {measure::clocks_to_valid $edges $events start} "reference that is not a number"
check_error {measure::clocks_to_valid $edges $events 2e-6} "reference after every event"

finish
