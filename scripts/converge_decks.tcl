# Convergence decks of the ss ramp cut and the second sine input
#
# Writes one folder a setting under the output folder, each with a cut of benches/ramp.sp (the
# cold start and the first ramp codes, on the same ramp), the fixture, the step governor and an
# integration file.
# The folder ci keeps the integration file of the sign-off decks unchanged. The folder sine10
# holds benches/sine.sp with 10 input cycles in 32 samples instead of 15, under the sign-off
# setting, with the same nodes saved.

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv out cut
if {$out eq "" || ![string is integer -strict $cut] || $cut < 1} {
    puts stderr "usage: tclsh scripts/converge_decks.tcl OUT_FOLDER RAMP_CODES"
    exit 2
}

set settings {
    ci      {}
    gear4   {.option reltol=1e-4 method=gear klu}
    trap4   {.option reltol=1e-4 method=trap klu}
    trap2e4 {.option reltol=2e-4 method=trap klu}
    trap3   {.option reltol=1e-3 method=trap klu}
    gear3   {.option reltol=1e-3 method=gear klu}
    xmu3    {.option reltol=1e-3 method=trap xmu=0.3 klu}
}

# Read a file whole
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file whole
proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set deck [slurp [file join $root benches ramp.sp]]
set stop {.csparam tstop={tramp+(samples+3)*tclk}}
if {[string first $stop $deck] < 0} {
    puts stderr "converge_decks: benches/ramp.sp has no line '$stop'"
    exit 1
}

# Stop after the cut and save the nodes that tell where two runs part
set nodes {v(xadc.xcore.phs) v(xadc.xcore.phc) v(xadc.xcore.phd) v(xadc.xcore.phf) v(xadc.xcore.vrefc)}
lappend nodes {v(xadc.xcore.ap)-v(xadc.xcore.an)} {v(xadc.xcore.bp)-v(xadc.xcore.bn)}
lappend nodes {v(xadc.xcore.sp)-v(xadc.xcore.sn)} v(xadc.cal_a)
foreach index {1 2 3 4 5 6 7} {
    lappend nodes v(xadc.fine$index)
}
foreach index {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    lappend nodes v(xadc.coarse$index)
}
set cut_deck [string map [list $stop ".param cut=$cut\n.csparam tstop={tramp+(cut+3)*tclk}"] $deck]
set last_wrdata [string last "wrdata ramp.txt" $cut_deck]
set line_end [string first "\n" $cut_deck $last_wrdata]
set cut_deck [string replace $cut_deck $line_end $line_end "\nwrdata ramp_nodes.txt [join $nodes { }]\n"]
set cut_deck [string map [list "estero-subrange slow ramp after cold start" \
                              "estero-subrange slow ramp cut for the convergence run"] $cut_deck]

# Write one folder a setting
foreach {name option} $settings {
    set folder [file join $out $name]
    file mkdir $folder
    spill [file join $folder ramp.sp] $cut_deck
    file copy -force [file join $root benches converter.inc] [file join $folder converter.inc]
    file copy -force [file join $root benches stepgov.inc] [file join $folder stepgov.inc]
    if {$option eq ""} {
        file copy -force [file join $root benches integration.inc] [file join $folder integration.inc]
    } else {
        spill [file join $folder integration.inc] "* Integration setting of the convergence run\n$option\n"
    }
    puts "converge_decks: wrote $folder"
}

# Write the sine deck with the second input frequency
set sine [slurp [file join $root benches sine.sp]]
set cycles {samples=32 cycles=15}
if {[string first $cycles $sine] < 0} {
    puts stderr "converge_decks: benches/sine.sp has no '$cycles'"
    exit 1
}
set sine [string map [list $cycles {samples=32 cycles=10}] $sine]
set last_wrdata [string last "wrdata sine_nodes.txt" $sine]
set line_end [string first "\n" $sine $last_wrdata]
set sine [string replace $sine $line_end $line_end "\nwrdata sine10_nodes.txt [join $nodes { }]\n"]
set folder [file join $out sine10]
file mkdir $folder
spill [file join $folder sine.sp] $sine
file copy -force [file join $root benches converter.inc] [file join $folder converter.inc]
file copy -force [file join $root benches stepgov.inc] [file join $folder stepgov.inc]
file copy -force [file join $root benches integration.inc] [file join $folder integration.inc]
puts "converge_decks: wrote $folder"
