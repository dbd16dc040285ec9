# Calibration bench figures

source [file join [file dirname [info script]] measure strobes.tcl]
source [file join [file dirname [info script]] measure offset.tcl]

set coarse_count 15
set fine_count 7
set strobes_needed 8

# The first strobe follows the operating point and is not judged
set skipped_strobes 1

# Return one column of the record by name
proc column {name} {
    global record names
    return [measure::named_column $record $names $name]
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set path [file join $folder calib_record.txt]
set names {time clk cal xcore.phf xcore.ap xcore.an xcore.bp xcore.bn vinp_source vinn_source}
for {set n 1} {$n <= $coarse_count} {incr n} {
    lappend names coarse$n
}
for {set n 1} {$n <= $fine_count} {incr n} {
    lappend names fine$n
}

if {[catch {
    puts "calib_post: reading $path"
    set record [offset::read_table $path $names]
    set level [expr {[measure::setting SIGNOFF_VDD] / 2.0}]
    set times [column time]
    set clock [column clk]
    set cal [column cal]
    set ap [column xcore.ap]
    set an [column xcore.an]
    set bp [column xcore.bp]
    set bn [column xcore.bn]
    set differences [list [lmap p $ap n $an {expr {$p - $n}}] [lmap p $bp n $bn {expr {$p - $n}}]]
    set modes [list [lmap p $ap n $an {expr {($p + $n) / 2.0}}] [lmap p $bp n $bn {expr {($p + $n) / 2.0}}]]
    set inputs [lmap p [column vinp_source] n [column vinn_source] {expr {$p - $n}}]
    set input_mode [lmap p [column vinp_source] n [column vinn_source] {expr {($p + $n) / 2.0}}]

    # Take every fine strobe while CAL is high
    set strobes {}
    foreach instant [measure::crossings $times [column xcore.phf] $level rise] {
        if {[measure::waveform_at $times $cal $instant] > $level} {
            lappend strobes $instant
        }
    }
    set strobes [lrange $strobes $skipped_strobes end]
    puts "calib_post: [llength $strobes] fine strobes under CAL judged"
    if {[llength $strobes] < $strobes_needed} {
        error "[llength $strobes] fine strobes under CAL, $strobes_needed needed"
    }

    # Largest plate difference and common-mode error at the strobes
    set largest [measure::largest_magnitude_at $times $differences $strobes]
    set mode_errors {}
    foreach mode $modes {
        lappend mode_errors [lmap time $times value $mode reference $input_mode {expr {$value - $reference}}]
    }
    set mode_error [measure::largest_magnitude_at $times $mode_errors $strobes]

    # Judge the first conversion after CAL falls against the input at its sampling edge
    set released [measure::first_crossing $times $cal $level fall [lindex $times 0] [lindex $times end]]
    set sample [measure::first_crossing $times $clock $level fall $released [lindex $times end]]
    set read [expr {[measure::first_crossing $times $clock $level rise $sample [lindex $times end]] - 0.05e-9}]
    set coarse {}
    for {set n 1} {$n <= $coarse_count} {incr n} {
        lappend coarse [measure::waveform_at $times [column coarse$n] $read]
    }
    set fine {}
    for {set n 1} {$n <= $fine_count} {incr n} {
        lappend fine [measure::waveform_at $times [column fine$n] $read]
    }
    set code [measure::latched_code $coarse $fine $level]

    # Compare the held sample with the input at the edge, where the peak makes the track lag negligible
    set held [measure::waveform_at $times [lindex $differences 0] [expr {$sample + 0.5e-9}]]
    set sample_error [expr {abs($held - [measure::waveform_at $times $inputs $sample])}]
    set ideal [measure::ideal_code [measure::waveform_at $times $inputs $sample]]
    puts [format "calib_post: first sample after CAL at %.2f ns reads %d, ideal %d" [expr {$sample * 1e9}] $code $ideal]
} message]} {
    puts stderr "calib_post: $message"
    exit 1
}

puts [format "cal_diff_max_uv = %.2f" [expr {$largest * 1e6}]]
puts [format "cal_cm_error_mv = %.2f" [expr {$mode_error * 1e3}]]
puts [format "first_sample_error_mv = %.2f" [expr {$sample_error * 1e3}]]
puts "first_code_error = [expr {abs($code - $ideal)}]"
