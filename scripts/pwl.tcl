# ============================================================================
# pwl.tcl -- piecewise-linear waveform helpers for deck generators
# ============================================================================

# The sourcing script defines time_text, which formats a time in its unit,
# and the global edge, the rise and fall time in that unit.

proc step {points_name time from to} {
    upvar $points_name points
    global edge
    lappend points [time_text $time] $from [time_text [expr {$time + $edge}]] $to
}

proc pulse {points_name start width high} {
    upvar $points_name points
    global edge
    step points $start 0 $high
    step points [expr {$start + $width}] $high 0
}

# one source card; the level vdd becomes the supply parameter
proc pwl_lines {name node points} {
    set text "$name $node 0 pwl(\n"
    foreach {time value} $points {
        if {$value eq "vdd"} {
            set value "{vdd}"
        }
        append text [format "+ %-10s %s\n" $time $value]
    }
    append text "+ )\n"
    return $text
}
