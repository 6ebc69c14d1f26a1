# =============================================================================
# post_cts.tcl    Timing repair after the clock tree, both corners
# =============================================================================

# The stock CTS step repairs before the SDC sees a built tree, so the repair
# is done here with propagated clocks instead.
set ::clock_tree_built 1
source $::env(BOBRIQ_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
