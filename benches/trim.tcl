# Fine slice trim search

set root [pwd]
source [file join $root scripts measure offset.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set period 12.5e-9

# The clock rises 3 ns into each period and the table is read 5.5 ns later
set strobe_time 3e-9
set read_time 8.5e-9

# First and last strobe of a ramp
proc ramp_times {strobes} {
    global period strobe_time
    return [list [expr {$period + $strobe_time}] [expr {$strobes * $period + $strobe_time}]]
}

# Write one deck; every run uses the same devices in the same order, so the sample keeps its mismatch
proc write_deck {path code_a code_b ramp_mv strobes table} {
    global env vdd stdcells period strobe_time read_time
    set stop [expr {($strobes + 1) * $period}]

    # ramp the differential input from -ramp_mv to +ramp_mv across the strobes
    lassign [ramp_times $strobes] first last
    set half [expr {$ramp_mv / 2000.0}]
    set wave [format "pwl(0 %.6g %.6g %.6g %.6g %.6g)" [expr {-$half}] $first [expr {-$half}] $last $half]

    set bits {}
    foreach slice {a b} code [list $code_a $code_b] {
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set level [expr {(($code >> $bit) & 1) * $vdd}]
            lappend bits "vtrim${slice}$bit trim${slice}${bit}_src 0 $level"
            lappend bits "xbtrim${slice}$bit trim${slice}$bit trim${slice}${bit}_src vdd 0 sg13g2_buf_1"
        }
    }

    set deck [open $path w]
    puts $deck "* trim search run
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $stdcells

vsup vdd 0 $vdd

* strobe through a kit buffer, 50 ps edges
vclk clk 0 pulse(0 $vdd [format %g $strobe_time] 50p 50p 6.2n [format %g $period])
xbuf phf clk vdd 0 sg13g2_buf_4

* one common-mode source through rppd, plates shorted unless the ramp is on
vcm cm_src 0 0.7
xrcm cm_src cm 0 rppd w=0.5u l=2u
vdp p cm $wave
vdn cm n $wave
xcap p 0 cap_cmim w=34u l=34u
xcbp p 0 cap_cmim w=34u l=34u
xcan n 0 cap_cmim w=34u l=34u
xcbn n 0 cap_cmim w=34u l=34u

* trim codes through controller-side buffers
[join $bits \n]

xdut p n p n trima3 trima2 trima1 trima0 trimb3 trimb2 trimb1 trimb0 phf qa qb vdd 0 fine_pair
xloada loada qa vdd 0 sg13g2_buf_1
xloadb loadb qb vdd 0 sg13g2_buf_1

* keep the internal step at 20 ps; a 1 mV decision flips with coarser steps
.control
save qa qb p n
tran [format %g $period] [format %g $stop] [format %g $read_time] 20p
linearize v(qa) v(qb) v(p) v(n)
let vin_mv = 1000 * (v(p) - v(n))
set wr_singlescale
set wr_vecnames
wrdata $table vin_mv v(qa) v(qb)
.endc
.end"
    close $deck
}

# Run ngspice on one deck and return the decision table
proc simulate {name code_a code_b ramp_mv strobes} {
    global work
    set deck [file join $work $name.sp]
    set table [file join $work $name.txt]
    file delete -force $table
    write_deck $deck $code_a $code_b $ramp_mv $strobes $table
    if {[catch {exec ngspice -b $deck > [file join $work $name.log] 2>@1} message]} {
        puts stderr "trim: ngspice failed on $name: $message"
        exit 1
    }
    set log [open [file join $work $name.log] r]
    set text [read $log]
    close $log
    if {[regexp -line {^(Error|ERROR|.*Timestep too small|.*simulation\(s\) aborted).*$} $text line]} {
        puts stderr "trim: $name: $line"
        exit 1
    }

    # drop the first strobe, which resolves the latches from their power-up state
    return [lrange [offset::read_table $table {time vin_mv v(qa) v(qb)}] 1 end]
}

# Measure both slices' offsets with a slow ramp. Each decision is paired with the
# input at its strobe, not at the later read, which would add the ramp's slope times 5.5 ns.
proc ramp_offsets {name code_a code_b ramp_mv strobes} {
    global vdd read_time strobe_time
    set rows [simulate $name $code_a $code_b $ramp_mv $strobes]
    lassign [ramp_times $strobes] first last
    set inputs {}
    foreach row $rows {
        lassign $row time read
        set expected [offset::ramp_value $time $first $last [expr {-$ramp_mv}] $ramp_mv]
        if {abs($read - $expected) > 0.01} {
            puts stderr "trim: $name reads [format %.3f $read] mV at [format %.4g $time] s against [format %.3f $expected] mV from its ramp"
            exit 1
        }
        lappend inputs [offset::ramp_value [expr {$time - $read_time + $strobe_time}] $first $last [expr {-$ramp_mv}] $ramp_mv]
    }
    set result {}
    foreach column {2 3} {
        set decisions [offset::decisions [lmap row $rows {lindex $row $column}] [expr {$vdd / 2}]]
        lappend result [offset::transition $inputs $decisions]
    }
    return $result
}

# Offset before trim, averaged over the two middle codes
puts "trim: ramp at codes 0111 and 1000"
set low [ramp_offsets ramp_0111 7 7 24.0 25]
set high [ramp_offsets ramp_1000 8 8 24.0 25]
set before {}
foreach a $low b $high slice {A B} {
    set middle [expr {($a + $b) / 2.0}]
    puts [format "trim: slice %s offset %.2f mV at 0111, %.2f mV at 1000" $slice $a $b]
    lappend before $middle
}

# Search both slices at once, MSB first, three decisions a bit with the plates shorted
set codes {0 0}
for {set bit 3} {$bit >= 0} {incr bit -1} {
    set trial [lmap code $codes {expr {$code | (1 << $bit)}}]
    set rows [simulate search_bit$bit {*}$trial 0.0 3]
    set next {}
    foreach code $trial column {2 3} {
        set votes [offset::decisions [lmap row $rows {lindex $row $column}] [expr {$vdd / 2}]]
        if {[offset::majority $votes]} {
            set code [expr {$code & ~(1 << $bit)}]
        }
        lappend next $code
    }
    set codes $next
    puts "trim: bit $bit decided, codes [lmap code $codes {format %04b $code}]"
}

# Residual offset at the codes found
set after [ramp_offsets ramp_trimmed {*}$codes 8.0 17]
foreach value $after slice {A B} code $codes {
    puts [format "trim: slice %s residual %.2f mV at code %04b" $slice $value $code]
}

puts [format "offset_before_mv = %.3f" [offset::worst $before]]
puts [format "offset_after_mv = %.3f" [offset::worst $after]]
puts "trim_code_a = [lindex $codes 0]"
puts "trim_code_b = [lindex $codes 1]"
