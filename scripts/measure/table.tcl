# Numeric table reader

namespace eval measure {}

# Read rows of numbers, skipping blank lines and comments
proc measure::read_table {path {columns 1}} {
    if {![file readable $path]} {
        error "table $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }
        set row {}
        foreach word $line {
            if {![string is double -strict $word]} {
                error "$path line $line_number: '$word' is not a number"
            }
            lappend row [expr {double($word)}]
        }
        if {[llength $row] < $columns} {
            error "$path line $line_number: [llength $row] columns, expected at least $columns"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "table $path holds no rows"
    }
    return $rows
}
