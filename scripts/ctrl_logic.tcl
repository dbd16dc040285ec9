# Controller gate netlist for ngspice

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/ctrl_logic.tcl RTL DIR"
    exit 2
}
lassign $argv rtl dir
file mkdir $dir

# Subcircuit pins, in the order the decks connect them
set inputs {CLK RST_N SLEEP}
foreach index {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { lappend inputs COARSE$index }
foreach index {1 2 3 4 5 6 7} { lappend inputs FINE$index }
set outputs {}
foreach slice {1 2 3 4 5 6 7} {
    foreach index {3 2 1 0} { lappend outputs TRIM${slice}_$index }
}
lappend outputs CAL EN LADEN HOLD RUN
foreach index {5 4 3 2 1 0} { lappend outputs DOUT$index }
lappend outputs VALID

# Set the delays in ps. A flop's output moves its clock delay plus its edge delay after CLK.
set gate_delay 3
set flop_delay 9
set flop_edge 1

# Synthesise
puts "ctrl_logic: synthesising $rtl"
set blif [file join $dir estero_ctrl_gates.blif]
set verilog [file join $dir estero_ctrl_gates.v]
set commands [join [list \
    "read_slang $rtl" \
    "synth -nofsm -flatten -top estero_ctrl" \
    {dfflegalize -cell $_DFF_PN0_ 01 -cell $_DFF_PN1_ 01} \
    "abc -g AND,NAND,OR,NOR,XOR,XNOR" \
    "opt_clean -purge" \
    "tee -q -o [file join $dir estero_ctrl_stat.txt] stat" \
    "write_verilog -noattr $verilog.raw" \
    "write_blif -icells -buf BUF A Y $blif"] "; "]
if {[catch {exec yosys -q -l [file join $dir estero_ctrl_synth.log] -p $commands} message]} {
    puts stderr "ctrl_logic: yosys failed, see [file join $dir estero_ctrl_synth.log]"
    puts stderr $message
    exit 1
}

# Give the Verilog netlist the RTL's timescale
set raw [open $verilog.raw]
set text [read $raw]
close $raw
file delete $verilog.raw
set out [open $verilog w]
puts $out "`timescale 1ns/1ps"
puts -nonewline $out $text
close $out

# Read the BLIF cells, joining continued lines
set handle [open $blif]
set lines {}
set pending ""
foreach line [split [read $handle] \n] {
    if {[string index $line end] eq "\\"} {
        append pending [string range $line 0 end-1] " "
        continue
    }
    lappend lines "$pending$line"
    set pending ""
}
close $handle

# Collect the ports and cells
set cells {}
set blif_inputs {}
set blif_outputs {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        .inputs { set blif_inputs [concat $blif_inputs [lrange $words 1 end]] }
        .outputs { set blif_outputs [concat $blif_outputs [lrange $words 1 end]] }
        .subckt {
            set pins {}
            foreach pair [lrange $words 2 end] {
                regexp {^([^=]+)=(.*)$} $pair -> pin net
                dict set pins $pin $net
            }
            lappend cells [list [lindex $words 1] $pins]
        }
    }
}

# Name each net as a digital node. Port bits keep the pin name, internal
# registers keep theirs, and Yosys' own nets are numbered.
proc pin_of_bit {name} {
    if {![regexp {^([A-Za-z_0-9]+)\[([0-9]+)\]$} $name -> base index]} {
        return $name
    }
    if {[string is digit [string index $base end]]} {
        return ${base}_$index
    }
    return $base$index
}

set nodes {}
set used {d_reset}
set numbered 0
proc node {net} {
    global nodes used numbered
    if {[dict exists $nodes $net]} {
        return [dict get $nodes $net]
    }
    if {$net in {$true $false $undef}} {
        error "constant net $net in the netlist"
    }
    if {[string index $net 0] eq "\$"} {
        set name d_n[incr numbered]
    } else {
        set name d_[string map {\[ _ \] "" . _} $net]
        regsub -all {[^A-Za-z0-9_]} $name _ name
    }
    if {[string tolower $name] in $used} {
        error "node $name of net $net is taken"
    }
    lappend used [string tolower $name]
    dict set nodes $net $name
    return $name
}

# Check the ports against the pin list
set blif_pins [lmap bit $blif_inputs {pin_of_bit $bit}]
if {[lsort $blif_pins] ne [lsort $inputs]} {
    puts stderr "ctrl_logic: the netlist's inputs $blif_pins differ from the pins $inputs"
    exit 1
}
set blif_pins [lmap bit $blif_outputs {pin_of_bit $bit}]
if {[lsort $blif_pins] ne [lsort $outputs]} {
    puts stderr "ctrl_logic: the netlist's outputs $blif_pins differ from the pins $outputs"
    exit 1
}
foreach bit [concat $blif_inputs $blif_outputs] {
    dict set nodes $bit d_[pin_of_bit $bit]
    lappend used [string tolower d_[pin_of_bit $bit]]
}

# Translate the cells
set gate_models {
    $_AND_ ctrl_and $_NAND_ ctrl_nand $_OR_ ctrl_or $_NOR_ ctrl_nor
    $_XOR_ ctrl_xor $_XNOR_ ctrl_xnor $_NOT_ ctrl_not BUF ctrl_buf
}
set gate_lines {}
set flop_lines {}
set gate_count 0
set flop_count 0
foreach cell $cells {
    lassign $cell type pins
    if {[dict exists $gate_models $type]} {
        set model [dict get $gate_models $type]
        if {$type in {$_NOT_ BUF}} {
            set in [node [dict get $pins A]]
        } else {
            set in "\[[node [dict get $pins A]] [node [dict get $pins B]]\]"
        }
        lappend gate_lines "ag[incr gate_count] $in [node [dict get $pins Y]] $model"
    } elseif {$type in {$_DFF_PN0_ $_DFF_PN1_}} {
        if {[dict get $pins C] ne "CLK" || [dict get $pins R] ne "RST_N"} {
            puts stderr "ctrl_logic: flop on [dict get $pins Q] is not clocked by CLK and reset by RST_N"
            exit 1
        }
        set q [node [dict get $pins Q]]
        set d [node [dict get $pins D]]
        incr flop_count
        if {$type eq {$_DFF_PN0_}} {
            lappend flop_lines "af_[string range $q 2 end] $d d_CLK null d_reset $q null ctrl_flop_reset"
        } else {
            lappend flop_lines "af_[string range $q 2 end] $d d_CLK d_reset null $q null ctrl_flop_set"
        }
    } else {
        puts stderr "ctrl_logic: no XSPICE model for cell $type"
        exit 1
    }
}

# List nodes as bridge vectors, a few to a line
proc wrapped {items} {
    set text ""
    for {set start 0} {$start < [llength $items]} {incr start 6} {
        append text "\n+ [join [lrange $items $start [expr {$start + 5}]] " "]"
    }
    return $text
}

# Write the subcircuit
set spice [file join $dir estero_ctrl_logic.spice]
set out [open $spice.partial w]
puts $out "* Controller logic"
puts $out "* Generated from $rtl by scripts/ctrl_logic.tcl with $gate_count gates and $flop_count flip-flops"
puts $out ""
puts -nonewline $out ".subckt estero_ctrl_logic"
puts $out "[wrapped [concat $inputs $outputs VDDD VSS]]"
puts $out ""
puts $out "* Set every bridge and flop to 10 ps and every gate to $gate_delay ps. The XSPICE"
puts $out "* default of 1 ns each would put nanoseconds between a CLK edge and the outputs,"
puts $out "* which the real logic does not have. The 50 ps output edge only feeds the kit"
puts $out "* buffer that follows each output."
puts $out ".model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p"
puts $out ".model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p"
foreach {name type} {ctrl_and d_and ctrl_nand d_nand ctrl_or d_or ctrl_nor d_nor ctrl_xor d_xor
                     ctrl_xnor d_xnor ctrl_not d_inverter ctrl_buf d_buffer} {
    puts $out ".model $name $type rise_delay=${gate_delay}p fall_delay=${gate_delay}p"
}
foreach {name state} {ctrl_flop_reset 0 ctrl_flop_set 1} {
    puts $out ".model $name d_dff clk_delay=${flop_delay}p set_delay=${flop_delay}p reset_delay=${flop_delay}p"
    puts $out "+ rise_delay=${flop_edge}p fall_delay=${flop_edge}p ic=$state"
}
puts $out ""
puts $out "* Input bridges"
set analog {}
set digital {}
foreach pin $inputs {
    lappend analog "%vd($pin VSS)"
    lappend digital d_$pin
}
puts $out "ain \[[wrapped $analog]\n+ \] \[[wrapped $digital]\n+ \] ctrl_in"
puts $out ""
puts $out "* Reset, active high at the flops"
puts $out "areset d_RST_N d_reset ctrl_not"
puts $out ""
puts $out "* Flip-flops"
puts $out [join $flop_lines \n]
puts $out ""
puts $out "* Gates"
puts $out [join $gate_lines \n]
puts $out ""
puts $out "* Output bridges"
set analog {}
set digital {}
foreach pin $outputs {
    lappend analog "%vd($pin VSS)"
    lappend digital d_$pin
}
puts $out "aout \[[wrapped $digital]\n+ \] \[[wrapped $analog]\n+ \] ctrl_out"
puts $out ""
puts $out "* Levels follow .param vddd. VDDD carries no current here, because the logic's own"
puts $out "* supply current is not modelled."
puts $out ".ends estero_ctrl_logic"
close $out
file rename -force $spice.partial $spice

puts "ctrl_logic: wrote $spice, $gate_count gates and $flop_count flip-flops"
