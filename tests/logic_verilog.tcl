# XSPICE controller netlist as Verilog

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tests/logic_verilog.tcl SPICE VERILOG"
    exit 2
}
lassign $argv spice verilog

# Read the cards, joining continuation lines and dropping comments
set handle [open $spice]
set cards {}
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
        continue
    }
    if {[string index $line 0] eq "+"} {
        lset cards end "[lindex $cards end] [string range $line 1 end]"
    } else {
        lappend cards $line
    }
}
close $handle

# Fold a bridge's analog pin reference to its pin name
proc fold {card} {
    regsub -all {%vd\(\s*([^\s()]+)\s+[^\s()]+\s*\)} $card {\1} card
    return $card
}

# Split a card into words and bracketed lists
proc words {card} {
    set result {}
    set group {}
    set open 0
    foreach word [regexp -all -inline {\[|\]|[^\s\[\]]+} [fold $card]] {
        if {$word eq "\["} {
            set open 1
            set group {}
        } elseif {$word eq "\]"} {
            set open 0
            lappend result $group
        } elseif {$open} {
            lappend group $word
        } else {
            lappend result [list $word]
        }
    }
    return $result
}

# Name nodes as ngspice does, without case
proc net {name} {
    return n_[string tolower $name]
}

# Sort the cards of the subcircuit
set pins {}
set models {}
set instances {}
set inside 0
foreach card $cards {
    set first [string tolower [lindex $card 0]]
    if {$first eq ".subckt"} {
        if {[lindex $card 1] ne "estero_ctrl_logic"} {
            error "subcircuit [lindex $card 1] is not estero_ctrl_logic"
        }
        set pins [lrange $card 2 end]
        set inside 1
    } elseif {$first eq ".ends"} {
        set inside 0
    } elseif {$first eq ".model"} {
        set parameters {}
        foreach pair [lrange $card 3 end] {
            if {[regexp {^([^=]+)=(.*)$} $pair -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        dict set models [string tolower [lindex $card 1]] [list [string tolower [lindex $card 2]] $parameters]
    } elseif {$inside && [string index $first 0] eq "a"} {
        lappend instances $card
    } elseif {$inside} {
        error "unexpected card: $card"
    }
}
if {$pins eq ""} {
    error "no estero_ctrl_logic subcircuit in $spice"
}

# Check the pin order against the converter's instance, whose nets carry _D or _R
set handle [open [file join [file dirname [info script]] .. spice estero_adc.spice]]
set instance ""
foreach line [split [read $handle] \n] {
    if {[string match "xctrl *" $line]} {
        set instance $line
    } elseif {$instance ne "" && [string index $line 0] eq "+"} {
        append instance " [string range $line 1 end]"
    } elseif {$instance ne ""} {
        break
    }
}
close $handle
set connected [lmap node [lrange $instance 1 end-1] {regsub {_[DR]$} $node ""}]
if {$connected ne $pins} {
    error "the pins of estero_ctrl_logic differ from the converter's xctrl instance"
}

# Name each pin as a bit of the RTL's ports
set references {}
set ports {}
foreach pin $pins {
    if {[regexp {^([A-Z]+[0-9])_([0-9]+)$} $pin -> base index]
            || [regexp {^([A-Z]+)([0-9]+)$} $pin -> base index]} {
        dict set references $pin "$base\[$index\]"
        dict lappend ports $base $index
    } else {
        dict set references $pin $pin
        dict set ports $pin -
    }
}

# Look a bridge's pin up by name, without case
proc reference {pin} {
    set pin [string toupper $pin]
    if {![dict exists $::references $pin] || $pin in {VDDD VSS}} {
        error "bridge pin $pin is no signal pin of the subcircuit"
    }
    return [dict get $::references $pin]
}

# Record a node's driver, refusing a second one
proc drive {node} {
    if {$node in $::nodes} {
        error "node $node has two drivers"
    }
    lappend ::nodes $node
    return $node
}

# Translate each instance
set inputs {}
set outputs {}
set assigns {}
set flops {}
set regs {}
set nodes {}
foreach card $instances {
    set parts [words $card]
    set name [lindex $parts 0 0]
    set model [string tolower [lindex $parts end 0]]
    if {![dict exists $models $model]} {
        error "$name uses the unknown model $model"
    }
    lassign [dict get $models $model] type parameters
    set connections [lrange $parts 1 end-1]
    switch -- $type {
        adc_bridge {
            foreach pin [lindex $connections 0] node [lindex $connections 1] {
                lappend inputs [string toupper $pin]
                lappend assigns "assign [drive [net $node]] = [reference $pin];"
            }
        }
        dac_bridge {
            foreach node [lindex $connections 0] pin [lindex $connections 1] {
                lappend outputs [string toupper $pin]
                lappend assigns "assign [reference $pin] = [net $node];"
            }
        }
        d_and - d_nand - d_or - d_nor - d_xor - d_xnor {
            set operator [dict get {d_and & d_nand & d_or | d_nor | d_xor ^ d_xnor ^} $type]
            set terms [lmap node [lindex $connections 0] {net $node}]
            set expression "([join $terms " $operator "])"
            if {$type in {d_nand d_nor d_xnor}} {
                set expression "~$expression"
            }
            lappend assigns "assign [drive [net [lindex $connections 1 0]]] = $expression;"
        }
        d_inverter - d_buffer {
            set operator [expr {$type eq "d_inverter" ? "~" : ""}]
            lappend assigns "assign [drive [net [lindex $connections 1 0]]] = $operator[net [lindex $connections 0 0]];"
        }
        d_dff {
            lassign [lmap port $connections {lindex $port 0}] data clock set reset out inverted
            if {$inverted ne "null" || $out eq "null"} {
                error "$name: only the true output may be connected"
            }
            set state [dict get $parameters ic]
            if {$set eq "null" && $reset ne "null" && $state == 0} {
                set control [net $reset]
            } elseif {$reset eq "null" && $set ne "null" && $state == 1} {
                set control [net $set]
            } else {
                error "$name: needs exactly one of set and reset, with ic equal to it"
            }
            lappend regs [drive [net $out]]
            lappend flops "always @(posedge [net $clock] or posedge $control)"
            lappend flops "  if ($control) [net $out] <= 1'b$state; else [net $out] <= [net $data];"
        }
        default {
            error "$name: no Verilog form for $type"
        }
    }
}

# Give each port its direction
set directions {}
foreach pin $pins {
    if {$pin in {VDDD VSS}} {
        continue
    }
    if {$pin in $inputs} {
        set direction input
    } elseif {$pin in $outputs} {
        set direction output
    } else {
        error "pin $pin has no bridge"
    }
    regsub {\[.*} [dict get $references $pin] "" port
    if {[dict exists $directions $port] && [dict get $directions $port] ne $direction} {
        error "port $port has bits of both directions"
    }
    dict set directions $port $direction
}

# Write the module
set out [open $verilog w]
puts $out "`timescale 1ns/1ps"
puts $out "`default_nettype none"
puts $out "module estero_ctrl([join [dict keys $directions] ", "]);"
dict for {port direction} $directions {
    set indices [dict get $ports $port]
    if {$indices eq "-"} {
        puts $out "  $direction $port;"
    } else {
        set indices [lsort -integer $indices]
        puts $out "  $direction \[[lindex $indices end]:[lindex $indices 0]\] $port;"
    }
}
foreach node [lsort $nodes] {
    if {$node ni $regs} {
        puts $out "  wire $node;"
    }
}
foreach node [lsort $regs] {
    puts $out "  reg $node;"
}
foreach line $assigns {
    puts $out "  $line"
}
foreach line $flops {
    puts $out "  $line"
}
puts $out "endmodule"
close $out
puts "logic_verilog: wrote $verilog, [llength $regs] flip-flops"
