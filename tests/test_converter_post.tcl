# Whole-converter post script tests on synthetic records

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
source [file join $here .. scripts measure record.tcl]

set period 12.5e-9
set grid 50e-12
set edge 50e-12
set vddd 1.2
set vdd 1.5
set pi [expr {acos(-1)}]
set folder [file join $here .. build tests converter]
file mkdir $folder

# Return count rising edge starts, a period apart from start
proc rises_from {start count} {
    global period
    set rises {}
    for {set m 0} {$m < $count} {incr m} {
        lappend rises [expr {$start + $m * $period}]
    }
    return $rises
}

# Return the last rising edge start at or before an instant, or -1
proc last_rise {rises time} {
    return [lsearch -real -bisect $rises $time]
}

# Return CLK at an instant, high for the first half of each period with 50 ps edges
proc clock_at {rises time} {
    global period edge vddd
    set index [last_rise $rises $time]
    if {$index < 0} {
        return 0.0
    }
    set phase [expr {$time - [lindex $rises $index]}]
    if {$phase < $edge} {
        return [expr {$vddd * $phase / $edge}]
    }
    if {$phase < $period / 2} {
        return $vddd
    }
    if {$phase < $period / 2 + $edge} {
        return [expr {$vddd * (1.0 - ($phase - $period / 2) / $edge)}]
    }
    return 0.0
}

# Return the sampling instant of the fall after rise k, where CLK crosses half way
proc sample_of {rises k} {
    global period edge
    return [expr {[lindex $rises $k] + $period / 2 + $edge / 2}]
}

# Return the sample whose code DOUT shows at an instant, or -1
#
# The code of the sample after rise k appears 1 ns after rise k + 2.
proc shown_at {rises time} {
    set index [last_rise $rises [expr {$time - 1e-9}]]
    return [expr {$index - 2}]
}

# Return the read instant of the code of sample k, a quarter period after the update crossing
proc read_of {rises k} {
    global period edge
    return [expr {[lindex $rises [expr {$k + 2}]] + $edge / 2 + $period / 4}]
}

# Write a record in wrdata's form, a time before every vector
#
# The command prefix values is called with each time and returns the vectors.
proc write_record {path times values} {
    set handle [open $path w]
    foreach time $times {
        set line {}
        foreach value [{*}$values $time] {
            append line [format "%.12e %.9e  " $time $value]
        }
        puts $handle $line
    }
    close $handle
}

# Return the times of a 50 ps grid from start to stop
proc grid_times {start stop} {
    global grid
    set times {}
    set first [expr {int(ceil($start / $grid))}]
    set last [expr {int(floor($stop / $grid))}]
    for {set n $first} {$n <= $last} {incr n} {
        lappend times [expr {$n * $grid}]
    }
    return $times
}

# Return the six bits of a code as levels, DOUT5 first
proc levels {code} {
    global vddd
    return [lmap bit {5 4 3 2 1 0} {expr {($code >> $bit) & 1 ? $vddd : 0.0}}]
}

# Run a post script on a bench and return its exit status, output and figures
proc run_post {bench} {
    global here folder vdd vddd
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd SIGNOFF_VDDD=$vddd \
                           tclsh [file join $here .. scripts converter_post.tcl] $bench 2>@1} output]
    puts [join [lmap line [split $output \n] {string cat "    " $line}] \n]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $output $figures]
}

# Sine record with plates a and b, a switch phase 100 ps behind the clock, and codes
# 120 ps behind the input at the clock edge, near the plates' 215 ps less that lag
set sine_rises [rises_from 0 42]
set sine_delay 120e-12
set plates {a {200e-12 0.989} b {230e-12 1.004}}
set aperture 100e-12

proc sine_vin {time} {
    global pi
    return [expr {0.396 * sin(2 * $pi * 37.5e6 * $time)}]
}

proc sine_code {k} {
    global sine_rises sine_delay
    if {$k < 0} {
        return 0
    }
    return [measure::ideal_code [sine_vin [expr {[sample_of $sine_rises $k] - $sine_delay}]]]
}

proc plate_at {name time} {
    global sine_rises plates period aperture
    lassign [dict get $plates $name] delay gain
    set index [last_rise $sine_rises $time]
    set sample [expr {$index < 0 ? -Inf : [sample_of $sine_rises $index] + $aperture}]
    if {$time < $sample} {
        return [expr {$gain * [sine_vin [expr {$time - $delay}]]}]
    }
    set held [expr {$gain * [sine_vin [expr {$sample - $delay}]]}]
    return [expr {$time < $sample + 3e-9 ? $held : $held - 0.1}]
}

proc sine_values {time} {
    global sine_rises vddd aperture
    set clock [clock_at $sine_rises $time]
    set shown [shown_at $sine_rises $time]
    set valid [expr {$shown >= 3 ? $vddd : 0.0}]
    set supply [expr {-500e-6 - 100e-6 * (2.0 * $clock / $vddd - 1.0)}]
    set reset [expr {$time >= 20e-9 ? $vddd : 0.0}]
    return [list $clock $valid {*}[levels [sine_code $shown]] [sine_vin $time] $supply $reset \
                [plate_at a $time] [plate_at b $time] [clock_at $sine_rises [expr {$time - $aperture}]]]
}

puts "test_converter_post: sine"
write_record [file join $folder sine.txt] [grid_times 0 [expr {41 * $period}]] sine_values
lassign [run_post sine] status output figures
check [expr {$status == 0}] "converter_post sine exits cleanly"
check_near [attempt {dict get $figures plate_delay_a_ps}] 200.0 1.0 "plate a delay"
check_near [attempt {dict get $figures plate_delay_b_ps}] 230.0 1.0 "plate b delay"
check_near [attempt {dict get $figures plate_delay_ps}] 215.0 1.0 "plate delay, the mean of both"
check_near [attempt {dict get $figures track_gain_a}] 0.989 1e-4 "plate a gain"
check_near [attempt {dict get $figures track_gain}] 0.989 1e-4 "track gain, the one farther from 1"
check_near [attempt {dict get $figures aperture_ps}] 100.0 1.0 "switch phase 100 ps behind the clock"
set low {}
set high {}
check [regexp {codes fit equally well from (\S+) to (\S+) ps} $output - low high] "tied span printed"
check [expr {[string is double -strict $low] && $low <= 120.0 && $high >= 120.0}] "tied span $low to $high ps holds 120 ps"
check_near [attempt {dict get $figures delay_ps}] 115.0 0.05 "code delay at the plates' 215 ps less the 100 ps lag, inside the tied span"
check [expr {[attempt {dict get $figures code_error_max}] == 0}] "no code error"
check_near [attempt {dict get $figures analog_mw}] 0.75 1e-4 "500 uA at the 1.5 V analog supply"

# Codes 600 ps behind the input lie outside 215 - 100 +/- 150 ps
set sine_delay 600e-12
write_record [file join $folder sine.txt] [grid_times 0 [expr {41 * $period}]] sine_values
lassign [run_post sine] status output figures
check [expr {$status != 0}] "converter_post sine fails with the code delay outside the range"
check [expr {![dict exists $figures delay_ps] && ![dict exists $figures code_error_max]}] "no delay_ps and no code_error_max"
check [expr {[dict exists $figures plate_delay_ps] && [dict exists $figures analog_mw]}] "plate and power figures still printed"
set sine_delay 250e-12

# Ramp record with VALID from sample 10 and a wrong valid code on sample 12
set ramp_rises [rises_from 0 80]

proc ramp_vin {time} {
    global period
    return [expr {max(-0.42, min(0.42, -0.42 + 0.84 * ($time - 100e-9) / (70 * $period)))}]
}

proc ramp_code {k} {
    global ramp_rises
    if {$k < 0} {
        return 0
    }
    set code [measure::ideal_code [ramp_vin [sample_of $ramp_rises $k]]]
    return [expr {$k == 12 ? $code + 3 : $code}]
}

proc ramp_values {time} {
    global ramp_rises vddd
    set clock [clock_at $ramp_rises $time]
    set shown [shown_at $ramp_rises $time]
    set valid [expr {$shown >= 10 ? $vddd : 0.0}]
    set reset [expr {$time >= 20e-9 ? $vddd : 0.0}]
    return [list $clock $valid {*}[levels [ramp_code $shown]] [ramp_vin $time] -500e-6 $reset]
}

puts "test_converter_post: ramp"
write_record [file join $folder ramp.txt] [grid_times 0 [expr {79 * $period}]] ramp_values
lassign [run_post ramp] status output figures
check [expr {$status == 0}] "converter_post ramp exits cleanly"
check [expr {[attempt {dict get $figures code_error_max}] == 3}] "code error 3 from the wrong code"

# Count the rising edges after the release up to the read of sample 13
set count 0
foreach rise $ramp_rises {
    if {$rise > 20e-9 && $rise <= [read_of $ramp_rises 13]} {
        incr count
    }
}
check [expr {[attempt {dict get $figures cold_clocks}] == $count}] "cold_clocks $count, counted past the wrong code"
check [expr {[attempt {dict get $figures cold_wrong_valid}] == 1}] "one wrong valid code"

# Print the ramp codes, each beside its ideal one
set status [catch {exec tclsh [file join $here .. scripts print_codes.tcl] [file join $folder ramp.txt] $vddd} output]
set lines [split $output \n]
check [expr {$status == 0 && [lindex $lines 0 0] eq "sample_ns" && [llength $lines] == 78}] "print_codes lists 77 conversions under a heading"
set off {}
foreach line [lrange $lines 1 end] {
    lassign $line sample valid vin code ideal
    if {$code != $ideal} {
        lappend off [format %.3f [expr {$sample - [sample_of $ramp_rises 12] * 1e9}]]
    }
}
check [expr {$off eq {0.000}}] "only sample 12 printed off its ideal code: $off"

# Wake record of 20 clocks, a 100 us pause and 24 clocks, with SLEEP falling 8.25 periods after the restart
set pause 100e-6
set restart [expr {20 * $period + $pause}]
set wake_rises [concat [rises_from 0 20] [rises_from $restart 24]]
set asleep [expr {[lindex $wake_rises 19] + $edge / 2}]
set awake [expr {$restart + $edge / 2}]
set release [expr {$restart + 8.25 * $period}]

proc wake_vin {time} {
    global period
    return [expr {int(floor($time / $period)) % 2 ? 0.3 : -0.3}]
}

proc wake_vrefc {time} {
    global asleep awake
    if {$time <= $asleep} {
        return 0.90
    }
    if {$time <= $awake} {
        return [expr {0.90 - 0.02 * ($time - $asleep) / ($awake - $asleep)}]
    }
    return [expr {min(0.90, 0.88 + 0.02 * ($time - $awake) / 1e-6)}]
}

proc wake_values {time} {
    global wake_rises vddd asleep awake release period
    set clock [clock_at $wake_rises $time]
    set shown [shown_at $wake_rises $time]
    set valid [expr {$shown >= 5 && $shown <= 17 || $shown >= 31 ? $vddd : 0.0}]
    set code [expr {$shown < 0 ? 0 : [measure::ideal_code [wake_vin [sample_of $wake_rises $shown]]]}]
    if {$time < $asleep + $period} {
        set supply -500e-6
    } elseif {$time < $awake - $period / 2} {
        set supply -2e-6
    } elseif {$time < $release + $period} {
        set supply -7e-6
    } else {
        set supply -500e-6
    }
    set sleep [expr {$time >= $asleep - 2 * $period && $time < $release ? $vddd : 0.0}]
    set reset [expr {$time >= 20e-9 ? $vddd : 0.0}]
    return [list $clock $valid {*}[levels $code] [wake_vin $time] $supply $reset $sleep [wake_vrefc $time]]
}

puts "test_converter_post: wake"
set times [grid_times 0 [expr {[lindex $wake_rises 19] + 2 * $period}]]
for {set n 1} {$n < 100} {incr n} {
    lappend times [expr {[lindex $wake_rises 19] + 2 * $period + $n * 1e-6 - 1e-9}]
}
lappend times {*}[grid_times [expr {$restart - 1e-9}] [expr {[lindex $wake_rises end] + $period}]]
write_record [file join $folder wake.txt] $times wake_values
lassign [run_post wake] status output figures
check [expr {$status == 0}] "converter_post wake exits cleanly"
check_near [attempt {dict get $figures sleep_us}] [expr {($awake - $asleep) * 1e6}] 0.01 "sleep from the clock pause"
check_near [attempt {dict get $figures sleep_stopped_ua}] 2.0 1e-3 "2 uA with the clock stopped"
check_near [attempt {dict get $figures sleep_clocked_ua}] 7.0 1e-3 "7 uA clocked in sleep"
check_near [attempt {dict get $figures sleep_ua}] 7.0 1e-3 "sleep current the larger"

set count 0
foreach rise $wake_rises {
    if {$rise > $release && $rise <= [read_of $wake_rises 31]} {
        incr count
    }
}
check [expr {[attempt {dict get $figures wake_clocks}] == $count}] "wake_clocks $count to sample 31"
check [expr {[attempt {dict get $figures wake_wrong_valid}] == 0}] "no wrong valid code"
check_near [attempt {dict get $figures vrefc_wake_v}] [wake_vrefc [read_of $wake_rises 31]] 1e-5 "VREFC at the first valid code"
check_near [attempt {dict get $figures vrefc_drop_mv}] [expr {(0.90 - [wake_vrefc [read_of $wake_rises 31]]) * 1e3}] 0.01 "VREFC drop across the sleep"

puts "test_converter_post: missing and garbled records"
file delete [file join $folder ramp.txt]
lassign [run_post ramp] status output figures
check [expr {$status != 0 && [dict size $figures] == 0}] "missing record fails with no figure"
file copy -force [file join $here cases record_ramp_layout.txt] [file join $folder sine.txt]
lassign [run_post sine] status output figures
check [expr {$status != 0 && [dict size $figures] == 0}] "ramp-sized record read as a sine record fails"
lassign [run_post trim] status output figures
check [expr {$status != 0 && [dict size $figures] == 0}] "bench with no layout fails"
set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd tclsh [file join $here .. scripts converter_post.tcl] wake 2>@1} output]
check [expr {$status != 0}] "SIGNOFF_VDDD unset fails: [lindex [split $output \n] end]"

file delete -force $folder
finish
