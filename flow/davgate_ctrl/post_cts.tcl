# ----------------------------------------------------------------------------
# post_cts.tcl    timing repair of davgate_ctrl on the built tree
# ----------------------------------------------------------------------------

# Constraints on the tree
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
