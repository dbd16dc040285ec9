# Skew bench figures

source [file join [file dirname [info script]] measure skew.tcl]

set needed 20
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set path [file join $folder skew_record.txt]

# Read the record and take both held differences of each conversion
if {[catch {
    puts "skew_post: reading $path"
    set rows [measure::load_skew_record $path]
    set samples [measure::held_samples $rows]
    puts "skew_post: [llength $samples] conversions sampled"
    if {[llength $samples] < $needed} {
        error "only [llength $samples] conversions, $needed needed"
    }
} message]} {
    puts stderr "skew_post: $message"
    exit 1
}

# Fit both sides against the source
if {[catch {measure::sampling_skew $samples [measure::source_waveform $rows]} fit]} {
    puts stderr "skew_post: no skew figures, $fit"
    exit 1
}
puts [format "coarse_delay_ps = %.2f" [expr {[dict get $fit coarse_delay] * 1e12}]]
puts [format "plate_delay_ps = %.2f" [expr {[dict get $fit plate_delay] * 1e12}]]
puts [format "coarse_skew_ps = %.2f" [expr {[dict get $fit skew] * 1e12}]]
puts [format "coarse_skew_abs_ps = %.2f" [expr {abs([dict get $fit skew]) * 1e12}]]
puts [format "alpha = %.4f" [dict get $fit alpha]]
puts [format "plate_gain = %.5f" [dict get $fit plate_gain]]
puts [format "coarse_rms_mv = %.3f" [expr {[dict get $fit coarse_rms] * 1e3}]]
puts [format "plate_rms_mv = %.3f" [expr {[dict get $fit plate_rms] * 1e3}]]
exit 0
