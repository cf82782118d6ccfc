# ==============================================================================
# post_cts.tcl : repair of blep_cal after the clock tree
# ==============================================================================

# The SDC propagates the clocks once the tree is built. SDC_FILE is unset at
# this step, so run.sh passes the path as BLEP_SDC.
set ::clock_tree_built 1
read_sdc $::env(BLEP_SDC)
estimate_parasitics -placement

repair_timing_helper

# pad.tcl has already padded the tie cell in this session
detailed_placement
check_placement -verbose
