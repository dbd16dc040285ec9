# Print the codes of a whole-converter record

source [file join [file dirname [info script]] measure record.tcl]

# Take the layout from the record's name, sine.txt, ramp.txt or wake.txt
set path [lindex $argv 0]
set level [expr {[lindex [concat $argv 1.2] 1] / 2.0}]
set record [measure::load_converter_record $path [file rootname [file tail $path]]]
set conversions [measure::record_conversions $record $level]
lassign [measure::waveform_lists [measure::record_pairs $record vin]] vin_times vin_values

# List each sample with its code and the ideal one
puts [format "%10s %6s %9s %5s %5s" sample_ns valid vin_mv code ideal]
foreach conversion $conversions {
    lassign $conversion sample read flag code
    set vin [measure::waveform_at $vin_times $vin_values $sample]
    puts [format "%10.3f %6d %9.2f %5d %5d" [expr {$sample * 1e9}] $flag [expr {$vin * 1e3}] $code [measure::ideal_code $vin]]
}
