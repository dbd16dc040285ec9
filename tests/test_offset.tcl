# Offset finder tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure offset.tcl]
set cases [file join $root tests cases]
set failures 0

proc check {name condition} {
    global failures
    if {$condition} {
        puts "pass  $name"
    } else {
        puts "FAIL  $name"
        incr failures
    }
}

proc fails {name script} {
    global failures
    if {[catch {uplevel 1 $script} message]} {
        puts "pass  $name (refused: $message)"
    } else {
        puts "FAIL  $name: no error raised"
        incr failures
    }
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.05}
}

# Check a rising ramp: A flips above +3.2 mV, B above -1.3 mV
puts "rising ramp"
set rows [offset::read_table [file join $cases offset_rising.txt] {vin_mv v(qa) v(qb)}]
set inputs [lmap row $rows {lindex $row 0}]
set slice_a [offset::decisions [lmap row $rows {lindex $row 1}] 0.6]
set slice_b [offset::decisions [lmap row $rows {lindex $row 2}] 0.6]
set offset_a [offset::transition $inputs $slice_a]
set offset_b [offset::transition $inputs $slice_b]
check "slice A at +3.25 mV (got $offset_a)" [near $offset_a 3.25]
check "slice B at -1.25 mV (got $offset_b)" [near $offset_b -1.25]

# Check a falling ramp: A flips above -4.6 mV, B above +7.9 mV
puts "falling ramp"
set rows [offset::read_table [file join $cases offset_falling.txt] {vin_mv v(qa) v(qb)}]
set inputs [lmap row $rows {lindex $row 0}]
set offset_a [offset::transition $inputs [offset::decisions [lmap row $rows {lindex $row 1}] 0.6]]
set offset_b [offset::transition $inputs [offset::decisions [lmap row $rows {lindex $row 2}] 0.6]]
check "slice A at -4.75 mV (got $offset_a)" [near $offset_a -4.75]
check "slice B at +7.75 mV (got $offset_b)" [near $offset_b 7.75]

# Check the worst offset in both orders
puts "worst of unequal offsets"
check "worst {3.25 -4.75} is 4.75" [near [offset::worst {3.25 -4.75}] 4.75]
check "worst {-4.75 3.25} is 4.75" [near [offset::worst {-4.75 3.25}] 4.75]
check "worst {7.75 -1.25} is 7.75" [near [offset::worst {7.75 -1.25}] 7.75]
check "worst {-1.25 7.75} is 7.75" [near [offset::worst {-1.25 7.75}] 7.75]

# Check the majority vote
puts "majority"
check "majority {1 0 1} is 1" [expr {[offset::majority {1 0 1}] == 1}]
check "majority {0 1 0} is 0" [expr {[offset::majority {0 1 0}] == 0}]
check "majority {0 0 1} is 0" [expr {[offset::majority {0 0 1}] == 0}]

# Check that bad inputs are refused
puts "bad inputs"
fails "missing table" {offset::read_table [file join $cases offset_absent.txt] {vin_mv v(qa)}}
fails "garbled table" {offset::read_table [file join $cases offset_garbled.txt] {vin_mv v(qa) v(qb)}}
fails "missing column" {offset::read_table [file join $cases offset_rising.txt] {vin_mv v(qc)}}
fails "ramp without an edge" {
    set rows [offset::read_table [file join $cases offset_no_edge.txt] {vin_mv v(qa)}]
    offset::transition [lmap row $rows {lindex $row 0}] [offset::decisions [lmap row $rows {lindex $row 1}] 0.6]
}
fails "decision that is not 0 or 1" {offset::transition {1 2 3} {0 1 2}}
fails "worst of nothing" {offset::worst {}}
fails "worst of a word" {offset::worst {1.0 abc}}
fails "majority of an even count" {offset::majority {1 0}}

if {$failures > 0} {
    puts "$failures offset test(s) failed"
    exit 1
}
puts "all offset tests passed"
