# ============================================================================
# garbled.tcl -- measurements must fail on garbled test input
# ============================================================================

cd [file dirname [file dirname [file normalize [info script]]]]

set config tests/measure.toml

# case               garble  figures that must not be printed
set cases {
    step_known         1       settle_ns
    step_known         2       settle_ns
    step_known         3       {ipk_fall_ua ipk_ua ce_fall ce}
    step_known         4       {ce_fall ce}
    margin_known       1       pm_deg
    margin_known       2       pm_again_deg
    tian_known         1       pm_deg
    acquisition_known  1       err_lsb
    swap_known         1       {phase_errors kick_mv}
    overshoot_known    1       overshoot_pct
    overshoot_known    2       overshoot_pct
    replay_known       1       replay_lsb
    chop_known         1       {chop_pair_lsb chop_split_mv}
    chop_known         2       {chop_pair_lsb chop_split_mv}
    chop_known         3       {chop_pair_lsb chop_split_mv}
    chop_known         4       {chop_pair_lsb chop_split_mv}
    window_known       1       min_v
    noise_known        1       {noise_uv res_share_pct}
    noise_known        2       res_share_pct
    noise_known        3       switch_uv
    noise_known        4       noise_uv
    noise_known        5       {noise_uv switch_uv res_share_pct}
    noise_known        6       noise_uv
    devices_known      1       {op_m1_ua swap_m3_ua}
    devices_known      2       {op_m1_ua swap_m3_ua}
    devices_known      3       {op_m1_ua swap_m3_ua}
    devices_stray      0       {op_m1_ua swap_m3_ua}
}

# ----------------------------------------------------------------------------
# Listed misses, one case, its garble level and the reason a line
# ----------------------------------------------------------------------------

set listed {}
if {[file exists tests/misses]} {
    set channel [open tests/misses r]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] ne "" && ![string match "#*" $line]} {
            lappend listed [lindex $line 0]_[lindex $line 1]
        }
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set failures 0
foreach {case garble figures} $cases {
    set out build/tests/garbled/${case}_$garble
    file delete -force $out
    catch {exec signoff sim $config $case --corner tt --at garble=$garble --out $out 2>@1} output

    set logs [glob -nocomplain $out/spec/$case/*/run.log]
    set verdict pass
    if {[llength $logs] == 0} {
        set verdict "FAIL (no run log)"
    }
    # a post prints its figures into post.log
    foreach path [concat $logs [glob -nocomplain $out/spec/$case/*/post.log]] {
        set channel [open $path r]
        set log [read $channel]
        close $channel
        foreach figure $figures {
            if {[regexp -line "^$figure = \[-+0-9.eE\]+\\s*$" $log]} {
                set verdict "FAIL ($figure printed from garbled input)"
            }
        }
    }

    if {$verdict ne "pass" && [lsearch -exact $listed ${case}_$garble] >= 0} {
        set verdict "listed miss: $verdict"
    } elseif {$verdict ne "pass"} {
        incr failures
    }
    puts [format "%-20s %-3s %-34s %s" $case $garble [join $figures ", "] $verdict]
}

exit [expr {$failures > 0}]
