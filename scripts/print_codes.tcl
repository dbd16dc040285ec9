# Print the codes of a whole-converter record

source [file join [file dirname [info script]] measure record.tcl]

set path [lindex $argv 0]
set level [expr {[lindex [concat $argv 1.2] 1] / 2.0}]
set rows [measure::read_wrdata $path 11]
set times [measure::column $rows 0]
set bits [lmap index {3 4 5 6 7 8} {measure::column $rows $index}]
set conversions [measure::conversions $times [measure::column $rows 1] [measure::column $rows 2] $bits $level]
lassign [measure::waveform_lists [lmap t $times v [measure::column $rows 9] {list $t $v}]] vin_times vin_values

# List each sample with its code and the ideal one
puts [format "%10s %6s %9s %5s %5s" sample_ns valid vin_mv code ideal]
foreach conversion $conversions {
    lassign $conversion sample read flag code
    set vin [measure::waveform_at $vin_times $vin_values $sample]
    puts [format "%10.3f %6d %9.2f %5d %5d" [expr {$sample * 1e9}] $flag [expr {$vin * 1e3}] $code [measure::ideal_code $vin]]
}
