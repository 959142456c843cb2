# ----------------------------------------------------------------------------------------------
# post_cts.tcl  Timing repair once the clock tree is built
# ----------------------------------------------------------------------------------------------

# The port budgets count from the tree's mean arrival, so the SDC is read again with the tree
# built before any repair.
set ::clock_tree_built 1
read_sdc $::env(KAUS2D_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
