# Phase margin from a loop gain

namespace eval ::phase_margin {}

# Check that a list holds only finite numbers
proc ::phase_margin::numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "$name holds a value that is not a number: '$value'"
        }
    }
}

# Return 180 + phase at each unity-gain crossing, the least of them.
# The phase must be unwrapped and near 0 deg where the loop gain is large.
# A phase that starts more than 90 deg away from 0, as a loop gain of the
# wrong sign does, or that lies above 0 deg at a crossing, is refused,
# because the sum would then read as a healthy margin.
proc phase_margin {freqs gains_db phases_deg} {
    set count [llength $freqs]
    if {$count < 2} {
        error "need at least two frequency points, got $count"
    }
    if {[llength $gains_db] != $count || [llength $phases_deg] != $count} {
        error "frequency, gain and phase lists differ in length:\
            $count, [llength $gains_db], [llength $phases_deg]"
    }
    ::phase_margin::numbers frequency $freqs
    ::phase_margin::numbers gain $gains_db
    ::phase_margin::numbers phase $phases_deg

    # Require rising frequencies
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $freqs $i] <= [lindex $freqs [expr {$i - 1}]]} {
            error "frequencies do not rise at point $i"
        }
    }

    # Require a phase that starts near 0 deg
    set start [lindex $phases_deg 0]
    if {abs($start) > 90.0} {
        error "phase starts at $start deg at [lindex $freqs 0] Hz, more than 90 deg from 0, so the loop gain has the wrong sign"
    }

    # Interpolate the phase at each 0 dB crossing
    set margins {}
    for {set i 1} {$i < $count} {incr i} {
        set g0 [lindex $gains_db [expr {$i - 1}]]
        set g1 [lindex $gains_db $i]
        if {($g0 >= 0.0) == ($g1 >= 0.0)} {
            continue
        }
        set share [expr {$g0 / ($g0 - $g1)}]
        set p0 [lindex $phases_deg [expr {$i - 1}]]
        set p1 [lindex $phases_deg $i]
        set phase [expr {$p0 + $share * ($p1 - $p0)}]
        if {$phase > 0.0} {
            error "phase is $phase deg at the 0 dB crossing near [lindex $freqs $i] Hz, above 0 deg"
        }
        lappend margins [expr {180.0 + $phase}]
    }
    if {[llength $margins] == 0} {
        error "loop gain never crosses 0 dB between [lindex $freqs 0] and [lindex $freqs end] Hz"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Return the least phase margin over several loops, each a list {freqs gains_db phases_deg}
proc least_phase_margin {loops} {
    if {[llength $loops] == 0} {
        error "no loops given"
    }
    set margins {}
    foreach loop $loops {
        if {[llength $loop] != 3} {
            error "a loop needs frequency, gain and phase lists"
        }
        lappend margins [phase_margin {*}$loop]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Read a wrdata file with columns frequency, gain in dB, phase in degrees
proc read_loop_gain {path} {
    if {![file readable $path]} {
        error "loop gain $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set freqs {}
    set gains {}
    set phases {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3} {
            error "$path: expected frequency, gain and phase, got '$line'"
        }
        lassign $line freq gain phase
        lappend freqs $freq
        lappend gains $gain
        lappend phases $phase
    }
    return [list $freqs $gains $phases]
}
