# ============================================================================
# post_cts.tcl -- timing repair once the clock tree is built
# ============================================================================

# Run by the stock flow after clock tree synthesis (POST_CTS_TCL). The SDC
# is read again so that the port delays count from the built tree's clock
# arrival; SDC_FILE is no longer set here, so config.mk passes AMIDRA_SDC.
set ::clock_tree_built 1
source $::env(AMIDRA_SDC)
repair_timing_helper
detailed_placement
