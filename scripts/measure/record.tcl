# Transient record reading

source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] codes.tcl]
source [file join [file dirname [info script]] delay.tcl]

namespace eval measure {}

# Read a wrdata file into rows of {time value ...}
#
# wrdata writes a time column before every vector. Each row keeps the first
# time and drops the others after checking that they agree.
proc measure::read_wrdata {path vectors} {
    set rows {}
    set last -Inf
    foreach row [read_table $path [expr {2 * $vectors}]] {
        if {[llength $row] != 2 * $vectors} {
            error "$path: [llength $row] columns, expected [expr {2 * $vectors}]"
        }
        set time [lindex $row 0]
        set kept [list $time]
        foreach {other value} $row {
            if {$other != $time} {
                error "$path: time columns disagree at $time"
            }
            lappend kept $value
        }
        if {$time <= $last} {
            error "$path: time $time follows $last"
        }
        set last $time
        lappend rows $kept
    }
    return $rows
}

# Return one column of the rows
proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# Find the instants where a waveform crosses a level in one direction
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction '$direction' is neither rise nor fall"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings need two or more points of time and value"
    }
    set found {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$last_value < $level && $value >= $level}]
        set down [expr {$last_value > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($level - $last_value) / double($value - $last_value)}]
            lappend found [expr {$last_time + $share * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# Read a logic level at one instant of a record from read_wrdata
proc measure::logic_at {times values time level} {
    return [expr {[waveform_at $times $values $time] > $level ? 1 : 0}]
}

# Read a code from its bit waveforms, most significant first
proc measure::code_at {times bit_columns time level} {
    set code 0
    foreach bits $bit_columns {
        set code [expr {2 * $code + [logic_at $times $bits $time $level]}]
    }
    return $code
}

# Pair each sampling edge with the code and VALID that it produces
#
# The sample is taken on a falling CLK edge. The next rising edge captures the
# decisions and the one after it updates DOUT and VALID, which are read a
# quarter of a period later. Returns {sample_time read_time valid code} each.
proc measure::conversions {times clock valid bit_columns level} {
    set falls [crossings $times $clock $level fall]
    set rises [crossings $times $clock $level rise]
    set found {}
    foreach fall $falls {
        set index [expr {[lsearch -real -bisect $rises $fall] + 1}]
        if {$index + 1 >= [llength $rises]} {
            break
        }
        set capture [lindex $rises $index]
        set update [lindex $rises [expr {$index + 1}]]
        set read [expr {$update + ($update - $capture) / 4.0}]
        if {$read > [lindex $times end]} {
            break
        }
        lappend found [list $fall $read [logic_at $times $valid $read $level] \
                           [code_at $times $bit_columns $read $level]]
    }
    if {[llength $found] == 0} {
        error "no complete conversion in the record"
    }
    return $found
}
