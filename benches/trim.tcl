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

# The clock rises 3 ns into each period and the latched outputs are read 5.5 ns later
set strobe_time 3e-9
set read_time 8.5e-9

# Strobes allowed: power-up, offsets at 0111 and 1000, the trim search, the residual
set steps_before 16
set steps_1000 10
set steps_residual 12
set strobe_limit [expr {1 + $steps_before + $steps_1000 + 12 + $steps_residual}]

# Write the netlist. One ngspice run holds the whole sample, so every strobe sees the same mismatch draw.
proc write_deck {path} {
    global env vdd stdcells period strobe_time
    set bits {}
    foreach slice {a b} {
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set level [expr {((7 >> $bit) & 1) * $vdd}]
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

* one common-mode source through rppd; each strobe's input is set between strobes
vcm cm_src 0 0.7
xrcm cm_src cm 0 rppd w=0.5u l=2u
vdp p cm dc 0
vdn cm n dc 0
xcap p 0 cap_cmim w=34u l=34u
xcbp p 0 cap_cmim w=34u l=34u
xcan n 0 cap_cmim w=34u l=34u
xcbn n 0 cap_cmim w=34u l=34u

* trim codes through controller-side buffers, 0111 at power-up
[join $bits \n]

xdut p n p n trima3 trima2 trima1 trima0 trimb3 trimb2 trimb1 trimb0 phf qa qb vdd 0 fine_pair
xloada loada qa vdd 0 sg13g2_buf_1
xloadb loadb qb vdd 0 sg13g2_buf_1
.end"
    close $deck
}

# Start ngspice in pipe mode, logging both directions
proc session_open {deck log} {
    global session
    set session(log) [open $log w]
    set session(count) 0
    set session(channel) [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $session(channel) -buffering line
    session_send "set noaskquit"
}

# Send commands and return the reply, up to an echoed marker
proc session_send {commands} {
    global session
    incr session(count)
    set marker "reply $session(count) ends"
    foreach command [split $commands \n] {
        puts $session(log) "> $command"
        puts $session(channel) $command
    }
    puts $session(channel) "echo $marker"
    set reply {}
    for {set count 0} {$count < 5000} {incr count} {
        if {[gets $session(channel) line] < 0} {
            error "ngspice ended during: $commands"
        }
        puts $session(log) $line
        if {$line eq $marker} {
            break
        }
        lappend reply $line
    }
    if {$line ne $marker} {
        error "ngspice replied more than $count lines to: $commands"
    }
    foreach line $reply {
        if {[regexp {^\s*Error|ERROR|[Tt]imestep too small|aborted|singular} $line]} {
            error "ngspice: $line"
        }
    }
    return $reply
}

# CPU seconds of the ngspice process so far, from its stat line
proc session_cpu {} {
    global session
    set handle [open /proc/[pid $session(channel)]/stat r]
    set stat [read $handle]
    close $handle
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

proc session_close {} {
    global session
    puts $session(channel) quit
    catch {read $session(channel)} rest
    puts $session(log) $rest
    close $session(log)
    if {[catch {close $session(channel)} message]} {
        error "ngspice exited with: $message"
    }
}

# Set both slices' trim codes; the buffers switch before the next strobe
proc set_codes {code_a code_b} {
    global vdd
    set commands {}
    foreach slice {a b} code [list $code_a $code_b] {
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            lappend commands "alter vtrim${slice}$bit dc=[expr {(($code >> $bit) & 1) * $vdd}]"
        }
    }
    session_send [join $commands \n]
}

# Run on to the read of the next strobe with an input in mV, and return both decisions
proc strobe {phase input} {
    global strobes strobe_limit period read_time vdd record
    if {$strobes >= $strobe_limit} {
        error "more than $strobe_limit strobes"
    }
    set until [expr {$strobes * $period + $read_time}]
    set half [format %.9g [expr {$input / 2000.0}]]
    set commands [list "delete all" "alter vdp dc=$half" "alter vdn dc=$half" \
        [format "stop when time > %.6g" $until]]
    # Keep the internal step at 20 ps, because a 1 mV decision flips with coarser steps
    if {$strobes == 0} {
        lappend commands "save qa qb p n" \
            [format "tran %g %g 0 20p" $period [expr {($strobe_limit + 1) * $period}]]
    } else {
        lappend commands resume
    }
    lappend commands "let last = length(time) - 1" "let read_time = time\[last\]" \
        "let read_input = 1000 * (v(p)\[last\] - v(n)\[last\])" \
        "let read_qa = v(qa)\[last\]" "let read_qb = v(qb)\[last\]" \
        "print read_time read_input read_qa read_qb"
    set reply [session_send [join $commands \n]]
    if {![regexp {condition met: stop} $reply]} {
        error "strobe $strobes did not stop at its read"
    }
    lassign [offset::read_values $reply {read_time read_input read_qa read_qb}] time read level_a level_b

    # check the stop and the input the strobe saw
    if {$time <= $until || $time > $until + 50e-12} {
        error "strobe $strobes read at $time s, not just after $until s"
    }
    if {abs($read - $input) > 0.01} {
        error "strobe $strobes saw [format %.3f $read] mV against [format %.3f $input] mV set"
    }
    set decisions [offset::decisions [list $level_a $level_b] $vdd]
    puts $record [format "%3d  %-12s %9.4f  %.6e  %s" $strobes $phase $input $time $decisions]
    incr strobes
    return $decisions
}

# Offsets by bisection, both slices on the shared input
proc offsets {phase windows resolution steps} {
    offset::search [list strobe $phase] $windows $resolution $steps
}

proc main {} {
    global work vdd strobes record steps_before steps_1000 steps_residual

    # The decision table keeps every strobe for the record
    set record [open [file join $work strobes.txt] w]
    puts $record "strobe phase        input_mv  time          decisions_a_b"
    write_deck [file join $work trim.sp]
    session_open [file join $work trim.sp] [file join $work trim.log]
    set strobes 0

    # Drop the first strobe, which resolves the latches from their power-up state
    strobe power_up 0.0

    # Offset before trim, averaged over the two middle codes. Code 1000 sits one trim
    # step (1.4 to 2.7 mV over the corners) below 0111, so its window is the 4 mV below.
    # The latch keeps its last decision, which moves the next threshold: at nominal tt
    # it sits 0.25 mV higher after a 1 than after a 0, and a bisection ends in that band.
    puts "trim: offsets at codes 0111 and 1000"
    set low [offsets before_0111 {{-16 16} {-16 16}} 1.0 $steps_before]
    set_codes 8 8
    set windows [lmap offset $low {list [expr {$offset - 4.0}] $offset}]
    set high [offsets before_1000 $windows 1.0 $steps_1000]
    set before {}
    foreach a $low b $high slice {A B} {
        puts [format "trim: slice %s offset %.2f mV at 0111, %.2f mV at 1000" $slice $a $b]
        lappend before [expr {($a + $b) / 2.0}]
    }

    # Search both slices at once, MSB first, three decisions a bit with the plates shorted
    set codes {0 0}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [lmap code $codes {expr {$code | (1 << $bit)}}]
        set_codes {*}$trial
        set votes {{} {}}
        for {set vote 0} {$vote < 3} {incr vote} {
            set votes [lmap list $votes decision [strobe search_bit$bit 0.0] {linsert $list end $decision}]
        }
        set codes [lmap code $trial list $votes {
            expr {[offset::majority $list] ? $code & ~(1 << $bit) : $code}
        }]
        puts "trim: bit $bit decided, codes [lmap code $codes {format %04b $code}]"
    }

    # Residual offset at the codes found. The search keeps the highest code whose
    # offset is still positive, so the residual lies between zero and one step.
    set_codes {*}$codes
    set after [offsets residual {{-0.5 3.5} {-0.5 3.5}} 0.5 $steps_residual]
    foreach value $after slice {A B} code $codes {
        puts [format "trim: slice %s residual %.2f mV at code %04b" $slice $value $code]
    }

    puts [format "trim: %d strobes, ngspice used %.1f CPU s" $strobes [session_cpu]]
    session_close
    close $record

    puts [format "offset_before_mv = %.3f" [offset::worst $before]]
    puts [format "offset_after_mv = %.3f" [offset::worst $after]]
    puts "trim_code_a = [lindex $codes 0]"
    puts "trim_code_b = [lindex $codes 1]"
}

if {[catch main message]} {
    puts stderr "trim: $message"
    exit 1
}
