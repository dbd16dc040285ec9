# Coarse bench figures

source [file join [file dirname [info script]] measure thresholds.tcl]
source [file join [file dirname [info script]] measure offset.tcl]

set columns {time vinp vinn phs phc sp sn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15}
set common_modes {cm675 0.675 cm725 0.725}
set skipped_conversions 2
set latch_delay 8e-9
set strobe_window 5e-9

# Sample every conversion at its sampling edge, before its strobe and after its latch
proc sample_conversions {rows} {
    global skipped_conversions latch_delay strobe_window
    set supply 0.0
    foreach row $rows {
        set supply [expr {max($supply, [measure::number [lindex $row 3] "PHS"])}]
    }
    set half [expr {$supply / 2.0}]
    set grid [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    set latch_rows [expr {int(round($latch_delay / $grid))}]
    set strobe_rows [expr {int(round($strobe_window / $grid))}]
    set total [llength $rows]

    set conversions {}
    set edge 0
    for {set i 1} {$i < $total} {incr i} {
        if {!([lindex $rows [expr {$i - 1}] 3] >= $half && [lindex $rows $i 3] < $half)} {
            continue
        }
        incr edge
        set sample [expr {$i - 1}]
        if {$edge <= $skipped_conversions || $sample + $latch_rows >= $total} {
            continue
        }
        lassign [lrange [lindex $rows $sample] 1 2] vinp vinn

        # Find the strobe and take the held difference just before it
        set strobe -1
        for {set n $i} {$n < min($i + $strobe_rows, $total)} {incr n} {
            if {[lindex $rows $n 4] >= $half} {
                set strobe [expr {$n - 1}]
                break
            }
        }
        if {$strobe < 0} {
            error "no PHC within [expr {$strobe_window * 1e9}] ns of the sampling edge at [lindex $rows $sample 0] s"
        }
        lassign [lrange [lindex $rows $strobe] 5 6] sp sn

        # Read the latched decisions
        set bits {}
        foreach level [lrange [lindex $rows [expr {$sample + $latch_rows}]] 7 end] {
            lappend bits [measure::logic_bit $level $supply]
        }
        lappend conversions [list $edge [expr {$vinp - $vinn}] [expr {($vinp + $vinn) / 2.0}] [expr {$sp - $sn}] $bits]
    }
    return $conversions
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set path [file join $folder coarse_record.txt]

if {[catch {
    puts "coarse_post: reading $path"
    set rows [offset::read_table $path $columns]
    if {[llength $rows] < 2} {
        error "record $path holds no samples"
    }
    set conversions [sample_conversions $rows]
    puts "coarse_post: [llength $conversions] conversions sampled"
} message]} {
    puts stderr "coarse_post: $message"
    exit 1
}

# Fit the attenuation over every conversion
set alpha_points {}
foreach conversion $conversions {
    lassign $conversion index vin cm held
    lappend alpha_points [list $vin $held]
}

set failures 0
if {[catch {puts [format "alpha = %.4f" [measure::slope $alpha_points]]} message]} {
    puts stderr "coarse_post: alpha, $message"
    incr failures
}

foreach {name level} $common_modes {
    # Split the conversions by input common mode, dropping those right after the change
    set records {}
    set steps {}
    set previous {}
    foreach conversion $conversions {
        lassign $conversion index vin cm held bits
        if {abs($cm - $level) > 0.01} {
            set previous {}
            continue
        }
        if {$previous eq {}} {
            set previous $vin
            set dropped 0
        }
        if {[incr dropped] <= $skipped_conversions} {
            set previous $vin
            continue
        }
        lappend records [list $index $vin {*}$bits]
        lappend steps [expr {abs($vin - $previous)}]
        set previous $vin
    }
    if {[llength $records] < 30} {
        puts stderr "coarse_post: only [llength $records] conversions at $level V common mode"
        incr failures
        continue
    }
    puts "coarse_post: [llength $records] conversions at $level V common mode"
    puts [format "step_%s_mv = %.2f" $name [expr {1000 * [tcl::mathfunc::max {*}$steps]}]]

    # Measure each threshold against its ideal value
    set errors {}
    set missing 0
    for {set j 1} {$j <= 15} {incr j} {
        if {[catch {measure::coarse_threshold $records $j} threshold]} {
            puts stderr "coarse_post: at $level V common mode, $threshold"
            incr missing
            continue
        }
        set error [expr {$threshold - [measure::ideal_threshold $j 15]}]
        lappend errors $error
        puts [format "err_%s_j%02d_mv = %.2f" $name $j [expr {1000 * $error}]]
    }
    if {$missing > 0} {
        puts stderr "coarse_post: at $level V common mode, $missing of 15 thresholds not found, so no err_max_${name}_mv"
        incr failures
        continue
    }
    puts [format "err_max_%s_mv = %.2f" $name [expr {1000 * [offset::worst $errors]}]]
}
exit [expr {$failures == 0 ? 0 : 1}]
