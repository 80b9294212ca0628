# post_cts.tcl: the flow's POST_CTS_TCL (flow/flow.tcl). The stock step's own timing repair is off
# (SKIP_CTS_REPAIR_TIMING = 1) because the port budgets follow the built tree: mark the tree built,
# read the SDC again (GUPHI_SDC: the stock SDC_FILE is unset by this step), so that the budgets take
# their reference pins at clk_ref's mean arrival, then repair setup and hold and legalise.
set ::clock_tree_built 1
source $::env(GUPHI_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
# the built tree of each clock (flow/clock_tree.tcl): its sinks, buffers, inverters, depth, and
# its registers' latencies and their spread at each corner
source [file join [file dirname $::env(GUPHI_SDC)] clock_tree.tcl]
::clock_tree::report $::env(REPORTS_DIR)/4_clock_tree.rpt
