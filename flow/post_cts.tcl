# Runs at the end of ORFS's CTS step (POST_CTS_TCL). SDC_FILE is unset by then,
# so flow.py passes the constraints as SEARCH_SDC. With the tree built, the
# port budgets count from the clocks' mean arrival, and timing is repaired
# against them here instead of inside cts.tcl (SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
source $::env(SEARCH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
