# ============================================================================
# post_cts.tcl   port budgets against the built tree, then timing repair
# ============================================================================

# The SDC's APB budgets count from the tree's mean arrival, which is known
# only now, so the constraints are read again before the stock repair.
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
