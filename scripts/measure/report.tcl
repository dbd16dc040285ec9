# Figure printing for the post scripts

set failures 0

# Print one figure
proc report {name format value} {
    puts "$name = [format $format $value]"
}

# Run a step that reports figures, or say which figures it leaves out and why
proc figures {names script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "$::bench: no [join $names {, }], $message"
        incr ::failures
        return 0
    }
    return 1
}
