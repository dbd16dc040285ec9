# Phase margin measurement tests

source [file join [file dirname [info script]] .. scripts measure phase_margin.tcl]

set passed 0
set failed 0

proc check {name condition detail} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "ok: $name"
    } else {
        incr failed
        puts "FAIL: $name ($detail)"
    }
}

# Build a two-pole loop gain on a log grid
proc two_pole_loop {gain poles} {
    set freqs {}
    set gains {}
    set phases {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10.0 * pow(10.0, $k / 50.0)}]
        set magnitude $gain
        set phase 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
            set phase [expr {$phase - atan($f / $pole) * 180.0 / acos(-1)}]
        }
        lappend freqs $f
        lappend gains [expr {20.0 * log10($magnitude)}]
        lappend phases $phase
    }
    return [list $freqs $gains $phases]
}

# Check a loop worked by hand
puts "two-pole loop: A0 = 1000, poles at 1 kHz and 1 MHz"
# |T| = 1 where x^2 (1 + x^2) = 1 with x = f / 1 MHz, so x = 0.7862 and
# the phase is -atan(786.2) - atan(0.7862) = -128.10 deg, a margin of 51.90 deg.
set reference [two_pole_loop 1000.0 {1e3 1e6}]
set margin [phase_margin {*}$reference]
check "hand-worked margin" {abs($margin - 51.90) < 0.3} "got $margin"

# Check that twice the gain moves the result
set doubled [phase_margin {*}[two_pole_loop 2000.0 {1e3 1e6}]]
check "twice the gain lowers the margin" {$doubled < $margin - 8.0} "got $doubled"
lassign $reference freqs gains phases

# Take the least of several loops in both orders
set wide [two_pole_loop 1000.0 {1e3 1e7}]
set narrow [two_pole_loop 1000.0 {1e3 3e5}]
set wide_margin [phase_margin {*}$wide]
set narrow_margin [phase_margin {*}$narrow]
puts "margins: [format %.2f $wide_margin] and [format %.2f $narrow_margin] deg"
check "loops differ" {$wide_margin > $narrow_margin + 10.0} "$wide_margin vs $narrow_margin"
set forward [least_phase_margin [list $wide $reference $narrow]]
set backward [least_phase_margin [list $narrow $reference $wide]]
check "least margin, narrow last" {$forward == $narrow_margin} "got $forward"
check "least margin, narrow first" {$backward == $narrow_margin} "got $backward"

# Reject missing or garbled input
proc rejects {name script} {
    set caught [catch {uplevel 1 $script} message]
    check "rejects $name" {$caught == 1} "no error"
    if {$caught} {
        puts "  message: $message"
    }
}

# Refuse a loop gain of the wrong sign, its phase flipped by 180 deg either way,
# which would otherwise read as a margin of 231.9 deg
puts "wrong sign and mirrored phase"
foreach turn {180.0 -180.0} {
    set turned [lmap phase $phases {expr {$phase + $turn}}]
    rejects "a phase turned by $turn deg" {phase_margin $freqs $gains $turned}
    rejects "the turned loop among healthy ones" {least_phase_margin [list $reference [list $freqs $gains $turned]]}
}
set mirrored [lmap phase $phases {expr {-$phase}}]
rejects "a mirrored phase, +128.1 deg at the crossing" {phase_margin $freqs $gains $mirrored}

puts "missing and garbled input"
rejects "empty lists" {phase_margin {} {} {}}
rejects "a short gain list" {phase_margin $freqs [lrange $gains 1 end] $phases}
rejects "a word in the phase" {phase_margin $freqs $gains [lreplace $phases 5 5 abc]}
rejects "a gain that never reaches 0 dB" {phase_margin $freqs [lrepeat [llength $freqs] 20.0] $phases}
rejects "falling frequencies" {phase_margin [lreverse $freqs] $gains $phases}
rejects "no loops" {least_phase_margin {}}
rejects "a missing file" {read_loop_gain /nonexistent/loop_core.txt}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
