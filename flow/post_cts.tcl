# =============================================================================
# post_cts.tcl    Timing repair after the clock tree, both corners
# =============================================================================

# The SDC propagates the clocks only once ::clock_tree_built is set, so the
# repair after the tree runs here rather than in the stock CTS step.
set ::clock_tree_built 1
source $::env(BOBRIQ_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
