# post_fill.tcl: the flow's hook after fill (POST_DENSITY_FILL_TCL, flow/flow.tcl), in the fill
# step's session once 6_1_fill.odb is written. A change to the filled layout made here must write
# that file again (orfs_write_db $::env(RESULTS_DIR)/6_1_fill.odb). The product changes nothing: it
# records the block's instance count after fill in reports/6_fill.rpt.
set block [ord::get_db_block]
set out [open $::env(REPORTS_DIR)/6_fill.rpt w]
puts $out "instances [llength [$block getInsts]]"
close $out
