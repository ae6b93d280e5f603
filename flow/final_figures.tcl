# ============================================================================
# final_figures.tcl -- slacks by corner and unrouted nets of the routed block
# ============================================================================

# Run by the stock flow at the end of its final report (POST_FINAL_REPORT_TCL),
# with the extracted parasitics read and the clocks propagated. The flow's
# own report gives the worst slack over both corners together; this one
# writes 6_amidra_figures.rpt beside it with the worst setup slack at the
# slow corner, the worst hold slack at the fast corner and the signal nets
# that have two or more pins and no routed wire.

set unrouted {}
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        lappend unrouted [$net getName]
    }
}

set channel [open $::env(REPORTS_DIR)/6_amidra_figures.rpt w]
puts $channel "setup_slack_slow_ns [worst_slack -corner slow -max]"
puts $channel "hold_slack_fast_ns [worst_slack -corner fast -min]"
puts $channel "unrouted_nets [llength $unrouted] $unrouted"
close $channel
