# Codes of the convergence run against the converged setting

source [file join [file dirname [info script]] measure record.tcl]
source [file join [file dirname [info script]] measure agreement.tcl]

# Read one run's conversions from its record
proc run_conversions {folder} {
    set record [measure::load_converter_record [file join $folder ramp.txt] ramp]
    set level [expr {[measure::setting SIGNOFF_VDDD] / 2.0}]
    return [measure::record_conversions $record $level]
}

lassign $argv base corner reference
set others [lrange $argv 3 end]
if {$base eq "" || $corner eq "" || $reference eq "" || [llength $others] == 0} {
    puts stderr "usage: tclsh scripts/converge_compare.tcl SIGNOFF_BUILD_FOLDER CORNER REFERENCE SETTING..."
    exit 2
}

# Read every setting's run, the reference first
set runs {}
foreach setting [linsert $others 0 $reference] {
    set folder [file join $base converge.sim.ramp_$setting spec ramp_$setting $corner]
    if {[catch {dict set runs $setting [run_conversions $folder]} message]} {
        puts stderr "converge: ramp_$setting at $corner: $message"
        exit 1
    }
    puts "converge: ramp_$setting at $corner: [llength [dict get $runs $setting]] conversions read"
}

# Compare each setting with the reference
set parted 0
foreach setting $others {
    if {[catch {measure::code_agreement [dict get $runs $reference] [dict get $runs $setting]} found]} {
        puts stderr "converge: $setting against $reference: $found"
        exit 1
    }
    set first [dict get $found first]
    if {$first ne "none"} {
        set first [format "%.2f ns" [expr {$first * 1e9}]]
    }
    puts [format "converge: %s against %s at %s: %d conversions, %d codes differ (largest %d), %d VALID differ, first at %s" \
              $setting $reference $corner [dict get $found compared] [dict get $found code_diffs] \
              [dict get $found largest] [dict get $found valid_diffs] $first]
    if {[dict get $found code_diffs] + [dict get $found valid_diffs] > 0} {
        incr parted
    }
}
exit [expr {$parted == 0 ? 0 : 1}]
