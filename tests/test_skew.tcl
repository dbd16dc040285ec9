# Sampling skew tests

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure skew.tcl]

set period 12.5e-9
set vdd 1.2
set pi [expr {acos(-1)}]
set frequency [expr {15.0 / 32 / $period}]

# Source differential, 0.8 V peak to peak
proc source {time} {
    global pi frequency
    return [expr {0.4 * sin(2 * $pi * $frequency * $time)}]
}

# Logic level of an edge with 40 ps ramps that crosses half supply at the given instants
proc level {time rise fall} {
    global vdd
    set up [expr {min(1.0, max(0.0, 0.5 + ($time - $rise) / 40e-12))}]
    set down [expr {min(1.0, max(0.0, 0.5 + ($time - $fall) / 40e-12))}]
    return [expr {$vdd * ($up - $down)}]
}

# Build skew record rows on a 20 ps grid, ordered as skew_columns
#
# PHS is high for the first half of each period and falls 3 ps off the grid.
# PHC rises 400 ps after that fall. In track each side follows its gain times
# the source its delay earlier, and in hold it keeps the value at the fall.
# SP - SN moves 30 mV once PHC is high, as kickback would, and AP - AN 50 mV
# a nanosecond later, as the CDAC drivers would.
proc skew_rows {coarse_delay alpha plate_delay gain {clocks 26} {strobe 1}} {
    global period records
    set key [list $coarse_delay $alpha $plate_delay $gain $clocks $strobe]
    if {[info exists records($key)]} {
        return $records($key)
    }
    set rows {}
    set count [expr {int(round($clocks * $period / 20e-12))}]
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * 20e-12}]
        set clock [expr {int(floor($time / $period))}]
        set start [expr {$clock * $period}]
        set fall [expr {$start + $period / 2 + 3e-12}]
        set strobe_rise [expr {$fall + 400e-12}]
        set phs [expr {[level $time [expr {$start + 3e-12}] $fall] + [level $time [expr {$start + $period + 3e-12}] [expr {$fall + $period}]]}]
        set reference [expr {min($time, $fall)}]
        set phc [expr {$strobe ? [level $time $strobe_rise [expr {$strobe_rise + 4e-9}]] : 0.0}]
        set coarse [expr {$alpha * [source [expr {$reference - $coarse_delay}]]}]
        set plate [expr {$gain * [source [expr {$reference - $plate_delay}]]}]
        if {$time >= $strobe_rise} {
            set coarse [expr {$coarse + 0.03}]
        }
        if {$time >= $strobe_rise + 1e-9} {
            set plate [expr {$plate + 0.05}]
        }
        set differential [source $time]
        lappend rows [list $time [expr {0.7 + $differential / 2}] [expr {0.7 - $differential / 2}] \
                          [expr {0.6 + $coarse / 2}] [expr {0.6 - $coarse / 2}] \
                          [expr {0.7 + $plate / 2}] [expr {0.7 - $plate / 2}] $phs $phc]
    }
    set records($key) $rows
    return $rows
}

# Fit a synthetic record end to end
proc skew_fit {rows} {
    return [measure::sampling_skew [measure::held_samples $rows] [measure::source_waveform $rows]]
}

puts "test_skew: held samples of a synthetic record"
set rows [skew_rows 250e-12 0.78 235e-12 0.989]
set samples [attempt {measure::held_samples $rows}]
check [expr {[llength $samples] == 24}] "[llength $samples] conversions, all but the first two"
lassign [lindex $samples 0] edge coarse plate
check_near $edge [expr {2.5 * $period + 3e-12}] 1e-15 "first kept edge is the third fall, between grid rows"
check_near $coarse [expr {0.78 * [source [expr {$edge - 250e-12}]]}] 1e-9 "coarse difference before the strobe, without the kickback"
check_near $plate [expr {0.989 * [source [expr {$edge - 235e-12}]]}] 1e-9 "plate difference at the same row"
check_error {measure::held_samples [skew_rows 250e-12 0.78 235e-12 0.989 26 0]} "record without a strobe"
check_error {measure::held_samples [lrange $rows 0 0]} "record of one row"
check_error {measure::held_samples [lmap row $rows {lreplace $row 7 7 0.0}]} "record where PHS never rises"
check_error {measure::held_samples [lreplace $rows 500 500 [lrange [lindex $rows 500] 0 end-1]]} "row with PHC missing"
check_error {measure::held_samples [lreplace $rows 500 500 [lindex $rows 499]]} "times that do not rise"
check_error {measure::held_samples [lreplace $rows 1500 1500 [lreplace [lindex $rows 1500] 3 3 x]]} "SP that is not a number"

puts "test_skew: known delays and gains, skew of either sign"
foreach {coarse_delay alpha plate_delay gain} {
    250e-12 0.78 235e-12 0.989
    220e-12 0.62 260e-12 0.995
    2.2e-9 0.586 210e-12 0.987
    -300e-12 0.8 150e-12 1.0
} {
    set label [format "coarse %.0f ps, plate %.0f ps" [expr {$coarse_delay * 1e12}] [expr {$plate_delay * 1e12}]]
    set fit [attempt {skew_fit [skew_rows $coarse_delay $alpha $plate_delay $gain]}]
    check_near [attempt {dict get $fit coarse_delay}] $coarse_delay 0.2e-12 "$label: coarse delay"
    check_near [attempt {dict get $fit plate_delay}] $plate_delay 0.2e-12 "$label: plate delay"
    check_near [attempt {dict get $fit skew}] [expr {$coarse_delay - $plate_delay}] 0.3e-12 "$label: skew, coarse less plate"
    check_near [attempt {dict get $fit alpha}] $alpha 1e-4 "$label: alpha"
    check_near [attempt {dict get $fit plate_gain}] $gain 1e-4 "$label: plate gain"
    check [expr {[attempt {dict get $fit coarse_rms}] < 1e-4 && [attempt {dict get $fit plate_rms}] < 1e-4}] \
        "$label: rms errors under 0.1 mV"
}

puts "test_skew: delays outside the search range"
check_error {skew_fit [skew_rows 3.5e-9 0.78 235e-12 0.989]} "coarse 3.5 ns, above 3 ns"
check_error {skew_fit [skew_rows 250e-12 0.78 -1.4e-9 0.989]} "plate -1.4 ns, below -1 ns"
set rows [skew_rows 600e-12 0.78 235e-12 0.989]
check_error {measure::sampling_skew [measure::held_samples $rows] [measure::source_waveform $rows] -200e-12 400e-12} \
    "coarse 600 ps in a search from -200 to 400 ps"

puts "test_skew: fits refuse"
set samples [measure::held_samples $rows]
set waveform [measure::source_waveform $rows]
check_error {measure::sampling_skew [lrange $samples 0 1] $waveform} "two samples"
check_error {measure::sampling_skew {} $waveform} "no samples"
check_error {measure::sampling_skew [lreplace $samples 4 4 {1e-8 0.1}] $waveform} "sample without its plate value"
check_error {measure::sampling_skew [lreplace $samples 4 4 {1e-8 0.1 nan}] $waveform} "plate value nan"
check_error {measure::sampling_skew [lreverse $samples] $waveform} "edges that fall"
check_error {measure::sampling_skew $samples [lrange $waveform 1500 end]} "input that starts after the first edge less the longest delay"
check_error {measure::sampling_skew $samples [lmap point $waveform {list [lindex $point 0] 0.0}]} "input that never moves"
check_error {measure::sampling_skew $samples $waveform 0 50e-12} "search range of 50 ps"
check_error {measure::held_fit {1e-9 2e-9 3e-9} {0.1 0.2} $waveform coarse} "edges and values of unequal count"

puts "test_skew: reading a record"
set rows [attempt {measure::load_skew_record [file join $here cases skew_record_short.txt]}]
check [expr {[llength $rows] == 3 && [llength [lindex $rows 0]] == 9}] "three rows of 9 values"
check [expr {[attempt {lindex $rows 1 7}] == 1.2 && [attempt {lindex $rows 1 8}] == 0.0}] "PHS and PHC by name, not by position in the file"
check [expr {[attempt {lindex $rows 2 5}] == 0.71 && [attempt {lindex $rows 2 6}] == 0.69}] "AP and AN by name"
check_error {measure::load_skew_record [file join $here cases skew_record_no_an.txt]} "record without an"
check_error {measure::load_skew_record [file join $here cases skew_record_garbled.txt]} "record with nan"
check_error {measure::load_skew_record [file join $here cases no_such_record.txt]} "missing record"

puts "test_skew: post script on a synthetic record"
set folder [file join $here .. build tests skew]
file mkdir $folder
set path [file join $folder skew_record.txt]

# Run the post script and collect its figures
proc post {folder} {
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $::here .. scripts skew_post.tcl] 2>@1} output]
    puts [join [lmap line [split $output \n] {string cat "    " $line}] \n]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# Write rows under a wrdata header with the columns in another order
proc write_record {path rows} {
    set handle [open $path w]
    puts $handle "time phc phs an ap sn sp vinn_source vinp_source"
    foreach row $rows {
        lassign $row time vinp vinn sp sn ap an phs phc
        puts $handle [list $time $phc $phs $an $ap $sn $sp $vinn $vinp]
    }
    close $handle
}

foreach {coarse_delay plate_delay} {250e-12 235e-12 220e-12 260e-12} {
    set label [format "coarse %.0f ps, plate %.0f ps" [expr {$coarse_delay * 1e12}] [expr {$plate_delay * 1e12}]]
    write_record $path [skew_rows $coarse_delay 0.78 $plate_delay 0.989]
    lassign [post $folder] status figures
    set skew [expr {($coarse_delay - $plate_delay) * 1e12}]
    check [expr {$status == 0}] "$label: skew_post exits cleanly"
    check_near [attempt {dict get $figures coarse_delay_ps}] [expr {$coarse_delay * 1e12}] 0.2 "$label: coarse_delay_ps"
    check_near [attempt {dict get $figures plate_delay_ps}] [expr {$plate_delay * 1e12}] 0.2 "$label: plate_delay_ps"
    check_near [attempt {dict get $figures coarse_skew_ps}] $skew 0.3 "$label: coarse_skew_ps"
    check_near [attempt {dict get $figures coarse_skew_abs_ps}] [expr {abs($skew)}] 0.3 "$label: coarse_skew_abs_ps"
    check_near [attempt {dict get $figures alpha}] 0.78 1e-4 "$label: alpha"
    check_near [attempt {dict get $figures plate_gain}] 0.989 1e-4 "$label: plate_gain"
}

# Too few conversions, a skew out of range, and no record
write_record $path [skew_rows 250e-12 0.78 235e-12 0.989 12]
lassign [post $folder] status figures output
check [expr {$status != 0 && [dict size $figures] == 0}] "skew_post fails on 10 conversions: [lindex [split $output \n] end]"
write_record $path [skew_rows 3.5e-9 0.78 235e-12 0.989]
lassign [post $folder] status figures output
check [expr {$status != 0 && [dict size $figures] == 0}] "skew_post fails on a coarse delay of 3.5 ns: [lindex [split $output \n] end]"
file delete $path
lassign [post $folder] status figures output
check [expr {$status != 0 && [dict size $figures] == 0}] "skew_post fails without a record: [lindex [split $output \n] end]"

finish
