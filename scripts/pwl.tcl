# ============================================================================
# pwl.tcl -- waveform and SAR helpers for deck generators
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

# SAR sampler with the transistor bootstrap and its three control sources
proc sampler_lines {preset_points preset_gate sample_gate} {
    return "* the sampling switch's gate comes from the transistor bootstrap
XSMP  out    top vdd 0 sample preset vpreset sar_sampler_boot cload={cload}

[pwl_lines VPRE vpreset $preset_points]
[pwl_lines VPG preset $preset_gate]
[pwl_lines VSG sample $sample_gate]"
}

# control lines that read each acquisition early and late through
# measure/acquisition.inc, times in us
proc acquisition_lines {close_times levels early_us sample_us lsb_mv} {
    return "compose close values [join [lmap time $close_times {format %.4fe-6 $time}]]
compose level values [join $levels]
let early_time = [format %.3fe-6 $early_us]
let final_time = [format %.3fe-6 $sample_us] - 20n
let lsb = [format %.4fe-3 $lsb_mv]
.include measure/acquisition.inc
echo err_lsb = \$&err_lsb
echo follow_mv = \$&follow_mv"
}
