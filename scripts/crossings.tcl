# ============================================================================
# crossings.tcl -- block testbenches at the corner crossings
# ============================================================================

cd [file dirname [file dirname [file normalize [info script]]]]

set config  scripts/crossings.toml
set corners {ss_cold_1v98 ff_hot_1v60 ss_cold_passive_low ff_hot_passive_high}
set benches {bias rload fvf headroom loop step function off ron_chop function_chop}
set stretch {ce_fast settle_fast_1v45}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

file mkdir build/crossings
set summary [open build/crossings/summary.txt w]
set problems 0

foreach corner $corners {
    foreach bench $benches {
        set out build/crossings/$corner/$bench
        file delete -force $out
        # signoff sim exits non-zero when a row misses, so the rows decide
        catch {exec signoff sim $config $bench --corner $corner --out $out 2>@1} output
        set rows 0
        foreach line [split $output "\n"] {
            if {[string match "row *" $line]} {
                puts $summary "$corner $bench: $line"
                incr rows
                set row [string trimright [lindex $line 1] ,]
                # "met on the schematic" before the layout, "met:" on it
                if {![regexp {^row \S+, met[ :]} $line] && $row ni $stretch} {
                    incr problems
                }
            }
        }
        if {$bench eq "bias"} {
            set first [lindex [split $output "\n"] 0]
            puts $summary "$corner $bench: $first"
            if {![string match "bias $corner*ib_ua=*" $first]} {
                incr problems
            }
        } elseif {$rows == 0} {
            puts $summary "$corner $bench: no row was judged"
            incr problems
        }
    }
}
close $summary

set channel [open build/crossings/summary.txt r]
puts -nonewline [read $channel]
close $channel
puts "$problems rows missed, unmeasured or not run, stretch rows not counted"
exit [expr {$problems > 0}]
