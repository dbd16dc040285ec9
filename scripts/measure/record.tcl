# Transient record reading

source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] codes.tcl]
source [file join [file dirname [info script]] delay.tcl]

namespace eval measure {
    # Vectors of each whole-converter record after its time, in wrdata order
    variable converter_columns {
        sine {clock valid dout5 dout4 dout3 dout2 dout1 dout0 vin supply reset plate_a plate_b phase}
        ramp {clock valid dout5 dout4 dout3 dout2 dout1 dout0 vin supply reset}
        wake {clock valid dout5 dout4 dout3 dout2 dout1 dout0 vin supply reset sleep vrefc}
    }
}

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

# Return one column of rows by its name in a list of column names
proc measure::named_column {rows names name} {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "the record has no column $name"
    }
    return [column $rows $index]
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
# quarter of the median clock period later. The median keeps a clock pause
# between capture and update from pushing the read past the record's end.
# Returns {sample_time read_time valid code} each.
proc measure::conversions {times clock valid bit_columns level} {
    set falls [crossings $times $clock $level fall]
    set rises [crossings $times $clock $level rise]
    if {[llength $rises] < 2} {
        error "no complete conversion in the record"
    }
    set gaps [lmap earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {expr {$later - $earlier}}]
    set quarter [expr {[lindex [lsort -real $gaps] [expr {[llength $gaps] / 2}]] / 4.0}]
    set found {}
    foreach fall $falls {
        set index [expr {[lsearch -real -bisect $rises $fall] + 1}]
        if {$index + 1 >= [llength $rises]} {
            break
        }
        set update [lindex $rises [expr {$index + 1}]]
        set read [expr {$update + $quarter}]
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

# Read a whole-converter record into a dict of columns by vector name
#
# The dict also holds times, and bits with DOUT5 to DOUT0 in that order.
proc measure::load_converter_record {path bench} {
    variable converter_columns
    if {![dict exists $converter_columns $bench]} {
        error "no record layout for bench '$bench'"
    }
    set names [dict get $converter_columns $bench]
    set rows [read_wrdata $path [llength $names]]
    set record [dict create times [column $rows 0]]
    set index 1
    foreach name $names {
        dict set record $name [column $rows $index]
        incr index
    }
    dict set record bits [lmap name {dout5 dout4 dout3 dout2 dout1 dout0} {dict get $record $name}]
    return $record
}

# Pair each instant of a record with one of its columns
proc measure::record_pairs {record name} {
    if {![dict exists $record $name]} {
        error "record has no column $name"
    }
    return [lmap time [dict get $record times] value [dict get $record $name] {list $time $value}]
}

# List {sample read valid code} for every conversion of a record
proc measure::record_conversions {record level} {
    return [conversions [dict get $record times] [dict get $record clock] [dict get $record valid] \
                [dict get $record bits] $level]
}

# Take the first count conversions that carry VALID
proc measure::valid_conversions {conversions count} {
    set kept {}
    foreach conversion $conversions {
        if {[llength $conversion] != 4} {
            error "conversion '$conversion' is not {sample read valid code}"
        }
        if {[lindex $conversion 2]} {
            lappend kept $conversion
        }
    }
    if {[llength $kept] < $count} {
        error "[llength $kept] valid conversions, $count needed"
    }
    return [lrange $kept 0 [expr {$count - 1}]]
}

# Return {sample vin code} for each conversion, with the input at its sampling edge
proc measure::sampled_codes {conversions vin_times vin_values} {
    set records {}
    foreach conversion $conversions {
        lassign $conversion sample read flag code
        lappend records [list $sample [waveform_at $vin_times $vin_values $sample] $code]
    }
    return $records
}
