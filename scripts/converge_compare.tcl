# Codes of the convergence run against the converged setting

source [file join [file dirname [info script]] measure record.tcl]
source [file join [file dirname [info script]] measure agreement.tcl]

# Read one run's conversions from its record
proc run_conversions {folder} {
    set record [measure::load_converter_record [file join $folder ramp.txt] ramp]
    set level [expr {[measure::setting SIGNOFF_VDDD] / 2.0}]
    return [measure::record_conversions $record $level]
}

# Print how one run's codes compare with another's
proc compare {name reference other} {
    set found [measure::code_agreement $reference $other]
    set first [dict get $found first]
    if {$first ne "none"} {
        set first [format "%.2f ns" [expr {$first * 1e9}]]
    }
    puts [format "converge: %-14s %d conversions, %d codes differ (largest %d), %d VALID differ, first at %s" \
              $name [dict get $found compared] [dict get $found code_diffs] [dict get $found largest] \
              [dict get $found valid_diffs] $first]
    return [expr {[dict get $found code_diffs] + [dict get $found valid_diffs]}]
}

set base [lindex $argv 0]
if {$base eq ""} {
    puts stderr "usage: tclsh scripts/converge_compare.tcl SIGNOFF_BUILD_FOLDER"
    exit 2
}

# Read every setting's run, the converged one first
set runs {}
foreach setting {gear4 trap4 ci gear3} {
    set folder [file join $base converge.sim.ramp_$setting spec ramp_$setting ss]
    if {[catch {dict set runs $setting [run_conversions $folder]} message]} {
        puts stderr "converge: ramp_$setting: $message"
        exit 1
    }
    puts "converge: ramp_$setting: [llength [dict get $runs $setting]] conversions read"
}

# Compare each against gear and trap at reltol 1e-4
set parted 0
if {[catch {
    incr parted [compare "trap4/gear4" [dict get $runs gear4] [dict get $runs trap4]]
    foreach setting {ci gear3} {
        incr parted [compare "$setting/gear4" [dict get $runs gear4] [dict get $runs $setting]]
        incr parted [compare "$setting/trap4" [dict get $runs trap4] [dict get $runs $setting]]
    }
} message]} {
    puts stderr "converge: $message"
    exit 1
}
exit [expr {$parted == 0 ? 0 : 1}]
