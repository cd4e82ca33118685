# ------------------------------------------------------------------------------
# post_cts.tcl  Timing repair against the built clock tree
# ------------------------------------------------------------------------------
# ORFS has unset SDC_FILE by now, so the path comes under a name of its own.
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
