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

# Sine record with plates a and b, 215 and 235 ps behind the input, and a switch
# phase 100 ps behind the clock, so the plates hold the input 115 and 135 ps
# before each sampling edge. The plates step at PHD, 400 ps after the switch
# opens. The codes quantise the input sine_delay before each edge, times
# sine_gain, with changes {sample change ...}.
set sine_rises [rises_from 0 42]
set plates {a {215e-12 0.989} b {235e-12 1.004}}
set aperture 100e-12
set hold 400e-12
set sine_delay 125e-12
set sine_gain 1.0
set sine_changes {}
set sine_phase 1
set sine_plates {plate_a plate_b}
set sine_step 1
set sine_frequency 37.5e6
set sine_amplitude 0.396

proc sine_vin {time} {
    global pi sine_frequency sine_amplitude
    return [expr {$sine_amplitude * sin(2 * $pi * $sine_frequency * $time)}]
}

# Return the code of sample k, quantised from the input a delay before it
proc sine_code {k} {
    global sine_rises sine_delay sine_gain sine_changes
    if {$k < 0} {
        return 0
    }
    set code [measure::ideal_code [expr {$sine_gain * [sine_vin [expr {[sample_of $sine_rises $k] - $sine_delay}]]}]]
    if {[dict exists $sine_changes $k]} {
        incr code [dict get $sine_changes $k]
    }
    return $code
}

# Return a plate: tracking, held from PHS falling, then stepped by 25 to 125 mV at PHD
proc plate_at {name time} {
    global sine_rises plates aperture hold sine_step
    lassign [dict get $plates $name] delay gain
    set index [last_rise $sine_rises $time]
    set open [expr {$index < 0 ? Inf : [sample_of $sine_rises $index] + $aperture}]
    if {$time < $open} {
        return [expr {$gain * [sine_vin [expr {$time - $delay}]]}]
    }
    set held [expr {$gain * [sine_vin [expr {$open - $delay}]]}]
    if {$time < $open + $hold || !$sine_step} {
        return $held
    }
    return [expr {$held + 0.05 * ($index % 5 - 2) + 0.025}]
}

proc sine_values {time} {
    global sine_rises vddd aperture sine_phase sine_plates
    set clock [clock_at $sine_rises $time]
    set shown [shown_at $sine_rises $time]
    set valid [expr {$shown >= 3 ? $vddd : 0.0}]
    set supply [expr {-500e-6 - 100e-6 * (2.0 * $clock / $vddd - 1.0)}]
    set reset [expr {$time >= 20e-9 ? $vddd : 0.0}]
    set phase [expr {$sine_phase ? [clock_at $sine_rises [expr {$time - $aperture}]] : 0.0}]
    set values [list $clock $valid {*}[levels [sine_code $shown]] [sine_vin $time] $supply $reset]
    foreach name $sine_plates {
        switch -- $name {
            plate_a {lappend values [plate_at a $time]}
            plate_b {lappend values [plate_at b $time]}
            zero {lappend values 0.0}
            track {lappend values [expr {0.989 * [sine_vin [expr {$time - 215e-12}]]}]}
        }
    }
    return [list {*}$values $phase]
}

# Write the sine record and run the post script on it
proc run_sine {} {
    global folder period
    write_record [file join $folder sine.txt] [grid_times 0 [expr {41 * $period}]] sine_values
    return [run_post sine]
}

# Return the largest code error of the judged samples at one delay
proc worst_at {delay} {
    global sine_rises
    set worst 0
    for {set k 3} {$k < 35} {incr k} {
        set sample [sample_of $sine_rises $k]
        set error [expr {abs([sine_code $k] - [measure::ideal_code [sine_vin [expr {$sample - $delay}]]])}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Return the smallest largest code error over delays within span of a centre
proc least_worst {center span step} {
    set least Inf
    set count [expr {int(round($span / $step))}]
    for {set n -$count} {$n <= $count} {incr n} {
        set least [expr {min($least, [worst_at [expr {$center + $n * $step}]])}]
    }
    return $least
}

puts "test_converter_post: sine, ideal converter"
lassign [run_sine] status output figures
check [expr {$status == 0}] "converter_post sine exits cleanly"
check_near [attempt {dict get $figures plate_delay_a_ps}] 215.0 1.0 "plate a delay"
check_near [attempt {dict get $figures plate_delay_b_ps}] 235.0 1.0 "plate b delay"
check_near [attempt {dict get $figures plate_delay_ps}] 225.0 1.0 "plate delay, the mean of both"
check_near [attempt {dict get $figures track_gain_a}] 0.989 1e-4 "plate a gain"
check_near [attempt {dict get $figures track_gain}] 0.989 1e-4 "track gain, the one farther from 1"
check_near [attempt {dict get $figures aperture_ps}] 100.0 1.0 "switch phase 100 ps behind the clock"
check_near [attempt {dict get $figures delay_ps}] 125.0 2.0 "sampling delay 125 ps, the mean of the plates' 115 and 135 ps"
check [expr {![dict exists $figures delay_ps] || [dict get $figures delay_ps] > 0}] "a sampling instant before the edge reads positive"
set plate_a {}
set plate_b {}
regexp {plate a (\S+) ps, plate b (\S+) ps} $output - plate_a plate_b
check_near $plate_a 115.0 2.0 "plate a held 115 ps before the edge"
check_near $plate_b 135.0 2.0 "plate b held 135 ps before the edge"
check_near [attempt {dict get $figures delay_spread_ps}] 0.0 2.0 "no spread between the edges"

# Count the judged samples where the input moves at half its fastest or more
set slopes {}
for {set k 3} {$k < 35} {incr k} {
    lappend slopes [expr {abs(cos(2 * $pi * $sine_frequency * [sample_of $sine_rises $k]))}]
}
set steep 0
foreach slope $slopes {
    if {$slope >= 0.5 * [tcl::mathfunc::max {*}$slopes]} {
        incr steep
    }
}
check [expr {[attempt {dict get $figures delay_samples}] == $steep}] "$steep of 32 samples steep enough"
check [expr {[attempt {dict get $figures code_error_max}] == 0}] "no code error"
check_near [attempt {dict get $figures analog_mw}] 0.75 1e-4 "500 uA at the 1.5 V analog supply"

puts "test_converter_post: sine, one code off near a zero crossing"
set order {}
for {set k 3} {$k < 35} {incr k} {
    lappend order [list $k [expr {abs(cos(2 * $pi * $sine_frequency * ([sample_of $sine_rises $k] - $sine_delay)))}]]
}
set steepest [lindex [lsort -real -decreasing -index 1 $order] 0 0]
set sine_changes [list $steepest 1]
lassign [run_sine] status output figures
check_near [attempt {dict get $figures delay_ps}] 125.0 2.0 "sampling delay unmoved by the wrong code"
check [expr {[attempt {dict get $figures code_error_max}] == 1}] "one code off at sample $steepest reads code_error_max 1"

# Sample k + 16 sees the opposite input of sample k, so a shift of the delay
# moves both codes at once. Take the first pair that moves beyond 15 ps of
# the true delay: a search over the plate delay less the aperture lag
# +/- 150 ps in 5 ps steps finds a delay with every code right.
set sine_changes {}
set ideal [lmap pair $order {sine_code [lindex $pair 0]}]
set moved {}
foreach direction {1 -1} {
    for {set n 1} {$n <= 150 && $moved eq {}} {incr n} {
        set delay [expr {$sine_delay + $direction * $n * 1e-12}]
        set changes {}
        foreach pair $order code $ideal {
            set k [lindex $pair 0]
            set shifted [measure::ideal_code [sine_vin [expr {[sample_of $sine_rises $k] - $delay}]]]
            if {$shifted != $code} {
                lappend changes $k [expr {$shifted - $code}]
            }
        }
        if {$changes ne {}} {
            if {$n > 15} {
                set moved $changes
            }
            break
        }
    }
}
set steep 1
foreach {k change} $moved {
    set slope [lindex [lsearch -inline -index 0 $order $k] 1]
    set steep [expr {$steep && abs($change) == 1 && $slope >= 0.9}]
}
check [expr {[llength $moved] == 4 && $steep}] "two samples near zero crossings one code off, as a shifted delay makes them: $moved"
set sine_changes $moved
check [expr {[least_worst 125e-12 150e-12 5e-12] == 0}] "a search within +/- 150 ps finds no code error"
lassign [run_sine] status output figures
check_near [attempt {dict get $figures delay_ps}] 125.0 2.0 "sampling delay unmoved by the wrong codes"
check [expr {[attempt {dict get $figures code_error_max}] == 1}] "the pair one code off reads code_error_max 1"
set sine_changes {}

puts "test_converter_post: sine, 3 % gain error"
set sine_gain 1.03
set peaks {}
for {set k 3} {$k < 35} {incr k} {
    set vin [sine_vin [expr {[sample_of $sine_rises $k] - $sine_delay}]]
    if {abs($vin) >= 0.8 * $sine_amplitude} {
        lappend peaks [expr {abs([sine_code $k] - [measure::ideal_code $vin])}]
    }
}
set expected [least_worst 125e-12 15e-12 1e-12]
check [expr {[tcl::mathfunc::max {*}$peaks] > 0 && $expected >= [tcl::mathfunc::max {*}$peaks]}] \
    "the gain moves codes near the peaks by up to [tcl::mathfunc::max {*}$peaks], expected $expected"
lassign [run_sine] status output figures
check_near [attempt {dict get $figures delay_ps}] 125.0 2.0 "sampling delay unmoved by the gain error"
check [expr {[attempt {dict get $figures code_error_max}] == $expected}] "gain error reads code_error_max $expected"
set sine_gain 1.0

puts "test_converter_post: sine, codes 60 ps later than the plates"
set sine_delay 185e-12
set expected [least_worst 125e-12 15e-12 1e-12]
check [expr {$expected > 0 && [least_worst 125e-12 150e-12 5e-12] == 0}] "codes off by $expected within +/- 15 ps, right within +/- 150 ps"
lassign [run_sine] status output figures
check_near [attempt {dict get $figures delay_ps}] 125.0 2.0 "sampling delay from the plates, not the codes"
check [expr {[attempt {dict get $figures code_error_max}] == $expected}] "late codes read code_error_max $expected"
set sine_delay 125e-12

puts "test_converter_post: sine records that must fail"
set sine_phase 0
lassign [run_sine] status output figures
check [expr {$status != 0}] "PHS that never falls fails"
check [expr {![dict exists $figures delay_ps] && ![dict exists $figures code_error_max] && ![dict exists $figures aperture_ps]}] \
    "no delay_ps, code_error_max or aperture_ps without PHS"
check [expr {[dict exists $figures plate_delay_ps] && [dict exists $figures analog_mw]}] "plate and power figures still printed"
set sine_phase 1
set sine_plates {plate_a track}
lassign [run_sine] status output figures
check [expr {$status != 0 && ![dict exists $figures delay_ps] && ![dict exists $figures code_error_max]}] \
    "plate b that tracks through the hold fails"
set sine_plates {plate_a plate_b}
set sine_step 0
lassign [run_sine] status output figures
check [expr {$status != 0 && ![dict exists $figures delay_ps] && ![dict exists $figures code_error_max]}] \
    "plates that hold to the next track without a step at PHD fail"
set sine_step 1
set sine_plates {zero plate_b}
lassign [run_sine] status output figures
check [expr {$status != 0 && ![dict exists $figures delay_ps] && ![dict exists $figures code_error_max]}] "plate a at zero fails"
set sine_plates {plate_a}
lassign [run_sine] status output figures
check [expr {$status != 0 && [dict size $figures] == 0}] "record without plate b fails with no figure"
set sine_plates {plate_a plate_b}
write_record [file join $folder sine.txt] [grid_times 0 [expr {41 * $period}]] sine_values
set handle [open [file join $folder sine.txt] r]
set lines [split [read -nonewline $handle] \n]
close $handle
lset lines 5000 [lreplace [lindex $lines 5000] 23 23 x]
set handle [open [file join $folder sine.txt] w]
puts $handle [join $lines \n]
close $handle
lassign [run_post sine] status output figures
check [expr {$status != 0 && [dict size $figures] == 0}] "plate a garbled in one line fails with no figure"

# Ramp record in the ramp bench's form: the input held at the bottom, then a ramp
# over 64 periods from ramp_start, held at the top to the end. VALID rises at
# sample valid_from, with codes changed by {sample change ...}.
set ramp_rises [rises_from 0 84]
set ramp_start [expr {20e-9 + 14 * $period}]
set ramp_length [expr {64 * $period}]
set ramp_changes {}
set valid_from 10
set ramp_shape ramp

proc ramp_vin {time} {
    global ramp_start ramp_length ramp_shape
    switch -- $ramp_shape {
        flat {return -0.405}
        open {set length [expr {2 * $ramp_length}]}
        back -
        default {set length $ramp_length}
    }
    set vin [expr {-0.405 + 0.81 * max(0.0, min(1.0, ($time - $ramp_start) / $length))}]
    return [expr {$ramp_shape eq "back" && $time >= 700e-9 ? $vin - 0.02 : $vin}]
}

proc ramp_code {k} {
    global ramp_rises ramp_changes
    if {$k < 0} {
        return 0
    }
    set code [measure::ideal_code [ramp_vin [sample_of $ramp_rises $k]]]
    if {[dict exists $ramp_changes $k]} {
        incr code [dict get $ramp_changes $k]
    }
    return $code
}

proc ramp_values {time} {
    global ramp_rises vddd valid_from
    set clock [clock_at $ramp_rises $time]
    set shown [shown_at $ramp_rises $time]
    set valid [expr {$shown >= $valid_from ? $vddd : 0.0}]
    set reset [expr {$time >= 20e-9 ? $vddd : 0.0}]
    return [list $clock $valid {*}[levels [ramp_code $shown]] [ramp_vin $time] -500e-6 $reset]
}

proc run_ramp {{length 83}} {
    global folder period
    write_record [file join $folder ramp.txt] [grid_times 0 [expr {$length * $period}]] ramp_values
    return [run_post ramp]
}

# Samples 16 to 79 lie on the ramp; sample 12 is held at the bottom with VALID high
set on_ramp {}
for {set k 0} {$k < 82} {incr k} {
    set sample [sample_of $ramp_rises $k]
    if {$sample >= $ramp_start && $sample <= $ramp_start + $ramp_length} {
        lappend on_ramp $k
    }
}
check [expr {[lindex $on_ramp 0] == 16 && [lindex $on_ramp end] == 79 && [llength $on_ramp] == 64}] \
    "samples [lindex $on_ramp 0] to [lindex $on_ramp end] on the ramp"

puts "test_converter_post: ramp, a held code two off and the top code one off"
set ramp_changes {12 2 79 -1}
lassign [run_ramp] status output figures
check [expr {$status == 0}] "converter_post ramp exits cleanly"
check [expr {[attempt {dict get $figures code_error_max}] == 1}] "code error 1 from the top of the ramp, the held code not judged"
check [expr {[attempt {dict get $figures ramp_conversions}] == 64}] "64 conversions judged"
set codes {}
foreach k $on_ramp {
    dict set codes [ramp_code $k] 1
}
check [expr {[dict size $codes] == 63}] "the ramp's 1.0125 LSB steps give 63 codes, without 39"
check [expr {[attempt {dict get $figures codes_seen}] == 63}] "codes_seen 63"
set start {}
regexp {at (\S+) ns to \S+ mV at (\S+) ns} $output - start stop
check_near $start [expr {$ramp_start * 1e9}] 1e-3 "ramp start found in the input"
check_near $stop [expr {($ramp_start + $ramp_length) * 1e9}] 1e-3 "ramp stop found in the input"

# Count the rising edges after the release up to the read of sample 13
set count 0
foreach rise $ramp_rises {
    if {$rise > 20e-9 && $rise <= [read_of $ramp_rises 13]} {
        incr count
    }
}
check [expr {[attempt {dict get $figures cold_clocks}] == $count}] "cold_clocks $count, counted past the held code two off"
check [expr {[attempt {dict get $figures cold_wrong_valid}] == 1}] "one wrong valid code"

# Print the ramp codes, each beside its ideal one
set status [catch {exec tclsh [file join $here .. scripts print_codes.tcl] [file join $folder ramp.txt] $vddd} output]
set lines [split $output \n]
check [expr {$status == 0 && [lindex $lines 0 0] eq "sample_ns" && [llength $lines] == 82}] "print_codes lists 81 conversions under a heading"
set off {}
foreach line [lrange $lines 1 end] {
    lassign $line sample valid vin code ideal
    if {$code != $ideal} {
        lappend off [expr {round(($sample - [sample_of $ramp_rises 0] * 1e9) / ($period * 1e9))}]
    }
}
check [expr {$off eq {12 79}}] "samples 12 and 79 printed off their ideal codes: $off"

puts "test_converter_post: ramp, codes off by 3 and 1 on the ramp in both orders"
foreach changes {{12 2 20 3 70 -1} {12 2 20 -1 70 3}} {
    set ramp_changes $changes
    lassign [run_ramp] status output figures
    check [expr {[attempt {dict get $figures code_error_max}] == 3}] "code error 3 with changes $changes"
}

puts "test_converter_post: ramp, codes_seen of a converter that misses codes"
set ramp_changes {}
foreach k $on_ramp {
    set code [ramp_code $k]
    if {$code >= 20 && $code < 30} {
        dict set ramp_changes $k [expr {($code % 2) ? -1 : 0}]
    }
}
set codes {}
foreach k $on_ramp {
    dict set codes [ramp_code $k] 1
}
lassign [run_ramp] status output figures
check [expr {[dict size $codes] == 58}] "five odd codes from 21 to 29 never produced"
check [expr {[attempt {dict get $figures codes_seen}] == 58}] "codes_seen 58"
check [expr {[attempt {dict get $figures code_error_max}] == 1}] "code error 1 from the missed codes"
set ramp_changes {}

puts "test_converter_post: ramp records that must fail"
set valid_from 18
lassign [run_ramp] status output figures
check [expr {$status != 0 && ![dict exists $figures code_error_max]}] "VALID from the third ramp sample fails"
check [expr {[attempt {dict get $figures ramp_conversions}] == 62}] "62 conversions judged"
check [expr {[dict exists $figures cold_clocks]}] "cold_clocks still printed"
set valid_from 10
lassign [run_ramp 80] status output figures
check [expr {$status != 0 && ![dict exists $figures code_error_max]}] "record that ends before the last ramp conversion is read fails"
check [expr {[attempt {dict get $figures ramp_conversions}] == 62}] "62 conversions read back on the ramp"
foreach {shape what} {flat "input that never moves" back "input that turns back" open "input still moving at the end"} {
    set ramp_shape $shape
    lassign [run_ramp] status output figures
    check [expr {$status != 0 && ![dict exists $figures code_error_max] && ![dict exists $figures ramp_conversions]}] \
        "$what fails: [lindex [lsearch -all -inline [split $output \n] {ramp: no*}] 0]"
}
set ramp_shape ramp
write_record [file join $folder ramp.txt] [grid_times 0 [expr {83 * $period}]] ramp_values
set handle [open [file join $folder ramp.txt] r]
set lines [split [read -nonewline $handle] \n]
close $handle
set line [lindex $lines 12000]
lset lines 12000 [lreplace $line 17 17 x]
set handle [open [file join $folder ramp.txt] w]
puts $handle [join $lines \n]
close $handle
lassign [run_post ramp] status output figures
check [expr {$status != 0 && [dict size $figures] == 0}] "ramp input garbled in one line fails with no figure"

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
