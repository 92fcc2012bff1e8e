# ------------------------------------------------------------------
# post_cts.tcl             port budgets on the built tree, then repair
# ------------------------------------------------------------------

# The SDC is read again now that the tree is built, so that the port
# budgets count from TCK's mean arrival at its registers.
set ::clock_tree_built 1
read_sdc $::env(WR_TEST_LOGIC_SDC)
repair_timing_helper
detailed_placement
