# Coarse bench figures

source [file join [file dirname [info script]] measure coarse.tcl]

set common_modes {cm675 0.675 cm725 0.725}
set failures 0

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set path [file join $folder coarse_record.txt]

# Read the record and sample its conversions
if {[catch {
    puts "coarse_post: reading $path"
    set conversions [measure::coarse_conversions [measure::load_coarse_record $path]]
    puts "coarse_post: [llength $conversions] conversions sampled"
} message]} {
    puts stderr "coarse_post: $message"
    exit 1
}

# Fit the attenuation over every conversion
if {[catch {puts [format "alpha = %.4f" [measure::coarse_alpha $conversions]]} message]} {
    puts stderr "coarse_post: alpha, $message"
    incr failures
}

foreach {name level} $common_modes {
    # Take the conversions at one common mode
    if {[catch {measure::common_mode_records $conversions $level} split]} {
        puts stderr "coarse_post: $split"
        incr failures
        continue
    }
    set records [dict get $split records]
    if {[llength $records] < 30} {
        puts stderr "coarse_post: only [llength $records] conversions at $level V common mode"
        incr failures
        continue
    }
    puts "coarse_post: [llength $records] conversions at $level V common mode"
    puts [format "step_%s_mv = %.2f" $name [expr {1000 * [dict get $split step_max]}]]

    # Measure each threshold against its ideal value
    if {[catch {measure::common_mode_errors $records} fit]} {
        puts stderr "coarse_post: at $level V common mode, $fit"
        incr failures
        continue
    }
    set j 0
    foreach error [dict get $fit errors] {
        incr j
        if {$error ne {}} {
            puts [format "err_%s_j%02d_mv = %.2f" $name $j [expr {1000 * $error}]]
        }
    }
    foreach failure [dict get $fit failures] {
        puts stderr "coarse_post: at $level V common mode, $failure"
    }
    if {[dict get $fit worst] eq {}} {
        puts stderr "coarse_post: at $level V common mode, [llength [dict get $fit failures]] thresholds not found, so no err_max_${name}_mv"
        incr failures
        continue
    }
    puts [format "err_max_%s_mv = %.2f" $name [expr {1000 * [dict get $fit worst]}]]
}
exit [expr {$failures == 0 ? 0 : 1}]
