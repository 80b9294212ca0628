# final_corners.tcl: the flow's POST_FINAL_REPORT_TCL (flow/flow.tcl). In the final step's session
# (the routed, filled layout with the extracted parasitics that the stock report read), the worst
# setup and hold slack at each of the flow's corners (OpenSTA's scenes: slow, fast), in the kit's
# time unit (ps), into reports/6_corners.rpt, one line each: `setup CORNER SLACK`, `hold CORNER SLACK`.
set out [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach name [get_scenes] {
    set scene [sta::find_scene $name]
    puts $out [format "setup %s %.2f" $name [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]
    puts $out [format "hold %s %.2f" $name [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}
close $out
# the routed tree of each clock on the extracted parasitics (flow/clock_tree.tcl): 6_clock_tree.rpt
source [file join [file dirname [info script]] clock_tree.tcl]
::clock_tree::report $::env(REPORTS_DIR)/6_clock_tree.rpt
