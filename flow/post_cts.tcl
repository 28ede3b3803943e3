# ---------------------------------------------------------------------------
# flow/post_cts.tcl  timing repair against the built clock tree
# ---------------------------------------------------------------------------
# The stock step repairs before the SDC knows the tree is built, so the
# constraints are read again with propagated clocks and repair runs here.
set ::clock_tree_built 1
source $::env(NS_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
