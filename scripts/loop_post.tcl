# Least phase margin of the refgen loops

source [file join [file dirname [info script]] measure phase_margin.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# Read each loop written by the loop deck
set loops {}
foreach name {core vrefc_idle vrefc_full vrefl vrefl_open} {
    set loop [read_loop_gain [file join $folder loop_$name.txt]]
    set margin [phase_margin {*}$loop]
    puts [format "pm_%s_deg = %.2f" $name $margin]
    lappend loops $loop
}

puts [format "phase_margin_deg = %.2f" [least_phase_margin $loops]]
