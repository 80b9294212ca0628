# flow.tcl: guphi_ctrl through the kit's stock OpenROAD flow for ASAP7 (bench `flow`), a signoff
# command bench that no transistor corner bears on.
#
# What runs: tclsh flow/flow.tcl (its header has every setting): synthesis to routing, fill, the
# final report with the extracted parasitics, the GDS and the platform's KLayout DRC deck, in
# build/flow under the project's root; incremental by content (a stamp of each half's inputs), so a
# run on an unchanged project reuses the built layout, and a change after routing reruns only fill,
# the final report, the GDS and the DRC. Its output goes to SIGNOFF_DIR/flow/flow.log.
#
# Figures (each from the flow's own reports; a missing or unparsed one makes the bench fail):
#   setup_slack_ps    worst setup slack over the slow and fast corners, ps: the final step's
#                     reports/.../6_corners.rpt (flow/final_corners.tcl, after routing and fill,
#                     on the extracted parasitics); setup_slack_slow_ps, setup_slack_fast_ps each
#   hold_slack_ps     the same for hold; hold_slack_slow_ps, hold_slack_fast_ps
#   route_violations  the detailed router's final count: the last `Number of violations = N` of
#                     logs/.../5_2_route.log, which must end with the router's completion line
#   drc_violations    the KLayout deck's markers on the final GDS: the items of
#                     reports/.../6_drc.lyrdb (each with its category and cell)
#   cpu_min           CPU (user and system) of the whole flow, DRC included: the sum of the
#                     `CPU time: user U sys S` lines of the flow's step logs (logs/.../*.log, one
#                     line each, the DRC's in 6_drc.log); the front's logs count also when a run
#                     reused its results, so the figure is the cost of making the layout from RTL
# Also printed, not as figures: CPU by stage, and the DRC markers by rule and cell.
# Checked, not a figure: neither the synthesised netlist (results/.../1_2_yosys.v) nor the routed
# one (6_final.v) holds a cell of flow::marked_cells (the kit's cells whose own layout the deck
# marks); one that does makes the bench fail, as does a netlist that is missing or holds no cells.
#
# Run through signoff: `signoff sim signoff/guphi.toml flow --out build/signoff/flowN`; for trials,
# `tclsh flow/flow.tcl` (the same build, without the figures).
# Runs of 2026-12-21 on the logic of 642d7ed (the settings' steps: docs/failures/2026-12-20-flow-
# drc-markers.md), each a whole run from RTL on a machine shared with other jobs:
#   run 1, `signoff sim signoff/guphi.toml flow --out build/signoff/flow1`, the first power grid:
#     45.4 minutes of wall (24.2 to the DRC on 3 threads, 21.2 the DRC on one), setup 148.17,
#     hold 20.00, route 0 (six passes), drc 40, cpu_min 80.1: synth 0.50, floorplan 0.70, place
#     1.91, cts 0.80, grt 5.64, route 46.53, finish 1.02, drc 22.99;
#   run 2, `tclsh flow/flow.tcl` in a copy, the grid of one-cut vias: setup 150.80, hold 20.16,
#     route 0 (775, 61, 51, 0), drc 37, route 24.85 and drc 23.71 CPU minutes;
#   run 3, the settings of 84f36b6, `tclsh flow/flow.tcl` in a copy (42.2 minutes of wall, 14.2
#     of them detailed routing, 20.6 the DRC), then `signoff sim signoff/guphi.toml flow --out
#     build/signoff/flow3` on its build (which it reused): setup_slack_ps 159.23 (slow; fast
#     234.63), hold_slack_ps 24.28 (fast; slow 33.85), route_violations 0 (1055, 100, 91, 4, 4, 0:
#     six passes, the last on the router's stubborn tiles, 6.9 CPU minutes), drc_violations 32
#     (the kit's cells 22: DFFASRHQNx1 8, TIEHIx1 10, DFFHQNx1 4; at the top level V1.S.4 9 and
#     M1.S.2 1), cpu_min 69.8: synth 0.51, floorplan 0.77, place 2.08, cts 0.78, grt 5.31, route
#     36.53, finish 1.08, drc 22.72.
# Runs 4 on, each `tclsh flow/flow.tcl` in a copy of the project, then `signoff sim
# signoff/guphi.toml flow --out build/signoff/flowN` on its build (which it reused); each with the
# rails' V1 pitch (flow/pdn.tcl), the V1 spacing table of the flow's technology LEF and AOI211x1 in
# DONT_USE_CELLS (docs/failures/2026-12-21-flow-v1-diagonal-cuts.md); drc_violations 22 in each,
# the kit's cells only (DFFASRHQNx1 8, TIEHIx1 10, DFFHQNx1 4), none at the top level:
#   run 4, the table at 30 nm: 45.1 minutes of wall, setup 153.99 (slow; fast 237.70), hold 20.20
#     (fast; slow 35.57), route 0 (1258, 286, 239, 24, 3, 3, 0: seven passes, the last on the
#     stubborn tiles, 14.3 CPU minutes), cpu_min 83.0: synth 0.50, floorplan 0.71, place 1.99, cts
#     0.76, grt 4.64, route 53.52, finish 1.17, drc 19.70;
#   run 5, the table at 27 nm, pin access once (-no_pin_access): 36.6 minutes of wall, setup
#     153.67 (slow; fast 237.54), hold 20.03 (fast; slow 36.20), route 0 (1014, 157, 109, 3, 2, 2,
#     0: seven passes, the stubborn tiles 6.9 CPU minutes, for two M1 spacings at one flop's clock
#     pin), cpu_min 62.9: synth 0.54, floorplan 0.81, place 2.35, cts 0.83, grt 4.89, route 35.56,
#     finish 1.10, drc 16.81;
#   run 6, CORE_UTILIZATION 60 and PLACE_DENSITY 0.68: 32.0 minutes of wall, setup 163.15 (slow;
#     fast 236.29), hold 23.46 (fast; slow 38.69), route 0 (921, 129, 63, 4, 1, 1, 0: seven passes,
#     the stubborn tiles 5.4 CPU minutes), cpu_min 53.6: synth 0.47, floorplan 0.64, place 2.05, cts
#     0.76, grt 4.21, route 27.30, finish 0.90, drc 17.27;
#   run 7, the settings of run 6 with their comments as committed (a1991f2): the same layout and
#     figures as run 6 (the same passes and slacks), 33.4 minutes of wall, cpu_min 54.3: synth 0.45,
#     floorplan 0.58, place 1.69, cts 0.56, grt 3.45, route 28.30, finish 1.06, drc 18.27 (the
#     CPU of a step moves by up to a minute with the machine's load);
#   run 8, the settings as they stand (a1991f2's with CORE_UTILIZATION 55 and PLACE_DENSITY 0.63):
#     34.3 minutes of wall, setup_slack_ps 148.84 (slow; fast 236.15), hold_slack_ps 21.01 (fast;
#     slow 42.47), route_violations 0 (800, 90, 35, 0: four passes, no stubborn tiles),
#     drc_violations 22, cpu_min 50.7: synth 0.46, floorplan 0.69, place 2.51, cts 0.82, grt 4.34,
#     route 19.78, finish 1.00, drc 21.05 (more fill for the deck: 18.3 at 60 %, run 7);
#   run 9, run 8's settings with DFFHQx4 for the rising-edge flops (DFFHQNx1 to x3 in
#     DONT_USE_CELLS, DFFHQx4 out of it): 3888 cells from synthesis against 4110, 547.4 um2 against
#     525.3; 40.8 minutes of wall, setup 179.51 (slow; fast 234.35), hold 21.51 (fast; slow 38.59),
#     route 0 (1005, 198, 167, 15, 1, 1, 0: seven passes, the stubborn tiles 11.3 CPU minutes),
#     drc 22 (DFFHQx4 4 in place of DFFHQNx1 4), cpu_min 70.6: synth 0.46, floorplan 0.68, place
#     1.93, cts 0.80, grt 5.73, route 38.89, finish 1.07, drc 21.06; not taken.
# Runs of 2026-12-22, each `signoff sim signoff/guphi.toml flow` from RTL in a worktree, the logic
# on the kit's clean cells (docs/failures/2026-12-22-flow-clean-cells.md): the SDC of ae2fbbb
# (mean_clock_arrival across corners): hold -3.75 ps at fast after 443 hold buffers, drc 44 (the top
# row); ef74323: drc 4 (AO31x2's pin landings), setup -53.9 (rst_n to the forced outputs); 59e27d9
# (the logic with the sweep over codes, the logic that CI builds): setup_slack_ps 9.18 (slow; fast
# 198.79), hold_slack_ps 23.22 (fast; slow 35.81), route_violations 0 (2038, 408, 377, 48, 12, 7,
# 7, 0: eight passes), drc_violations 0, cpu_min 71.7: synth 0.29, floorplan 0.52, place 1.39,
# cts 0.70, grt 3.78, route 35.30, finish 0.53, drc 29.15, about 45 minutes of wall; 9794c22
# (two of the code sweep's paths registered, taken out again): setup 100.41, hold 21.92, route 0
# (six passes, 19.6 CPU minutes), drc 66 (GATE.S.1 in the top row).
# Before them (2026-12-20, 08dd98b, the logic of add3af2; CORE_UTILIZATION 40, the platform's grid,
# tracks and cells): setup 181.6, hold 26.8, route 0 (three passes), drc 100, cpu_min 70.1 (route
# 24.22, drc 36.17).

source [file join [file dirname [info script]] .. lib bench.tcl]

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc flow::slurp {path what} {
    if {![file readable $path]} { error "flow: no $what at $path" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

# The final step's corner report (flow/final_corners.tcl): lines `setup CORNER SLACK` and
# `hold CORNER SLACK`. Returns a dict {setup {slow S fast S} hold {slow H fast H}}. Every corner of
# CORNERS must have both checks once; any other non-blank line, a number that is not one, or a
# repeated entry is an error.
proc flow::parse_corners {text {corners {slow fast}}} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(setup|hold)\s+(\S+)\s+(\S+)$} $line -> check corner value]
            || ![string is double -strict $value]} {
            error "flow: unparsed line in the corner report: `$line`"
        }
        if {[dict exists $found $check $corner]} { error "flow: $check at $corner twice in the corner report" }
        dict set found $check $corner $value
    }
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $found $check $corner]} {
                error "flow: the corner report has no $check slack at $corner"
            }
        }
    }
    return $found
}

# The least of a check's slacks over the corners, and the corner it is at.
proc flow::worst {slacks check} {
    set best {}
    dict for {corner value} [dict get $slacks $check] {
        if {$best eq {} || $value < [lindex $best 0]} { set best [list $value $corner] }
    }
    return $best
}

# The detailed router's final violation count from its log: the last `Number of violations = N`,
# which must come before the router's `Complete detail routing` line (the run ended).
proc flow::parse_route {text} {
    set count {}
    set done 0
    foreach line [split $text \n] {
        if {[regexp {Number of violations\s*=} $line]} {
            if {![regexp {Number of violations\s*=\s*(\d+)\.?\s*$} $line -> n]} {
                error "flow: unparsed violation count in the router's log: `[string trim $line]`"
            }
            set count $n
            set done 0
        }
        if {[regexp {Complete detail routing} $line]} { set done 1 }
    }
    if {$count eq {}} { error "flow: the router's log has no violation count" }
    if {!$done} { error "flow: the router's log does not end its detailed routing after its last count" }
    return $count
}

# The KLayout report database (.lyrdb, XML) of the DRC: its items, each with its category (the
# rule's name, which the deck may leave blank) and cell. Returns the list of {category cell}. A
# text that is no report database, or an item without category or cell, is an error.
proc flow::parse_lyrdb {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        error "flow: the DRC report is no complete KLayout report database"
    }
    if {[regexp {<items\s*/>} $text]} {
        set body ""
    } elseif {![regexp {<items>(.*)</items>} $text -> body]} {
        error "flow: the DRC report has no items list"
    }
    set found {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $body] {
        if {![regexp {<category>(.*?)</category>} $item -> category]
            || ![regexp {<cell>(.*?)</cell>} $item -> cell]} {
            error "flow: a DRC item without its category or cell: [string range $item 0 200]"
        }
        lappend found [list [string trim $category '] $cell]
    }
    if {[regexp -all {<item>} $body] != [llength $found]} { error "flow: an unclosed item in the DRC report" }
    return $found
}

# The CPU seconds (user + system) of one step's log: its one `CPU time: user U sys S` line.
proc flow::parse_cpu {text} {
    set lines [regexp -all -inline -line {CPU time:.*$} $text]
    if {[llength $lines] != 1} { error "flow: [llength $lines] CPU time lines where one is expected" }
    if {![regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} [lindex $lines 0] -> u s]
        || ![string is double -strict $u] || ![string is double -strict $s]} {
        error "flow: unparsed CPU time line: `[lindex $lines 0]`"
    }
    return [expr {$u + $s}]
}

# The stage of a step's log by its name: synth, floorplan, place, cts, grt, route, finish (fill
# cells, density fill, final report, GDS), drc.
proc flow::stage {log} {
    set n [file rootname [file tail $log]]
    switch -glob -- $n {
        1_* { return synth }
        2_* { return floorplan }
        3_* { return place }
        4_* { return cts }
        5_1_* { return grt }
        5_2_* { return route }
        6_drc { return drc }
        default { return finish }
    }
}

# CPU minutes by stage of the step logs in DIR (*.log that have a CPU time line; the kit's own
# `*.tmp.log` copies are skipped). The steps that must be there: synthesis, floorplan, placement,
# clock tree, global and detailed routing, the final report, the GDS and the DRC.
proc flow::cpu_by_stage {dir} {
    set by {}
    set seen {}
    foreach log [lsort [glob -nocomplain -directory $dir *.log]] {
        if {[string match *.tmp.log $log]} continue
        set text [flow::slurp $log "step log"]
        if {![regexp {CPU time:} $text]} continue
        set stage [flow::stage $log]
        set before [expr {[dict exists $by $stage] ? [dict get $by $stage] : 0.0}]
        dict set by $stage [expr {$before + [flow::parse_cpu $text] / 60.0}]
        lappend seen [file rootname [file tail $log]]
    }
    foreach need {1_2_yosys 2_1_floorplan 3_3_place_gp 4_1_cts 5_1_grt 5_2_route 6_report 6_1_merge 6_drc} {
        if {$need ni $seen} { error "flow: no CPU time from the step log $need.log in $dir" }
    }
    return $by
}

# The kit's cells that carry markers of the platform's deck in their own layout (each placed alone,
# r0 and mirrored, in a GDS prepared as flow/drc_gds.py does, under the deck as flow/flow.tcl runs
# it, 2026-12-21): every rising-edge flop (DFFHQNx1 to x3, DFFHQx4), the flop with an asynchronous
# clear and set (DFFASRHQNx1), the tie cells, every clock-gating cell (ICG), the high latches (DHL)
# and the scan flops of sizes 1 to 3 (SDFH, SDFL). The flow keeps them out (DONT_USE_CELLS in
# flow/flow.tcl); this list is the fact that the netlists are checked against, written apart from
# that setting so that a slip in it is caught here.
namespace eval flow {
    variable marked_cells {
        DFFHQNx1 DFFHQNx2 DFFHQNx3 DFFHQx4 DFFASRHQNx1 TIEHIx1 TIELOx1
        ICGx1 ICGx2 ICGx2p67DC ICGx3 ICGx4 ICGx4DC ICGx5 ICGx5p33DC ICGx6p67DC ICGx8DC
        DHLx1 DHLx2 DHLx3 SDFHx1 SDFHx2 SDFHx3 SDFLx1 SDFLx2 SDFLx3
    }
}

# The kit's cells a gate-level netlist instantiates: a dict {CELL N}, CELL without the library's
# suffix (_ASAP7_75t_R, _L, _SL). An instance is a line that begins `CELL_ASAP7_75t_X NAME (` (the
# synthesis output puts its pins on the lines after, the routed netlist on the same line). A text with no
# module or no such instance is an error (a netlist cut short or of another kind).
proc flow::netlist_cells {text} {
    if {![regexp -line {^\s*module\s+\S+} $text]} { error "flow: the netlist holds no module" }
    set cells {}
    foreach {- cell} [regexp -all -inline -line {^\s*([A-Za-z0-9]+)_ASAP7_75t_(?:R|L|SL)\s+\S+\s*\(} $text] {
        dict incr cells $cell
    }
    if {[dict size $cells] == 0} { error "flow: the netlist instantiates none of the kit's cells" }
    return $cells
}

# The marked cells among a netlist's: a dict {CELL N} of those in flow::marked_cells, empty when
# there are none.
proc flow::marked_in {cells} {
    variable marked_cells
    set found {}
    dict for {cell n} $cells {
        if {$cell in $marked_cells} { dict set found $cell $n }
    }
    return $found
}

proc flow::main {} {
    variable root
    set out [file join [bench::env SIGNOFF_DIR] flow]
    file mkdir $out
    set log [file join $out flow.log]
    if {[catch {exec tclsh [file join $root flow flow.tcl] > $log 2>@1} msg]} {
        error "flow: flow/flow.tcl failed (see $log): [string range $msg end-400 end]"
    }
    set base [list asap7 guphi_ctrl base]
    set reports [file join $root build flow reports {*}$base]
    set logs [file join $root build flow logs {*}$base]

    set slacks [flow::parse_corners [flow::slurp [file join $reports 6_corners.rpt] "corner report"]]
    set routes [flow::parse_route [flow::slurp [file join $logs 5_2_route.log] "router's log"]]
    set items [flow::parse_lyrdb [flow::slurp [file join $reports 6_drc.lyrdb] "DRC report"]]
    set cpu [flow::cpu_by_stage $logs]
    set results [file join $root build flow results {*}$base]
    foreach {file what} {1_2_yosys.v "synthesised netlist" 6_final.v "routed netlist"} {
        set cells [flow::netlist_cells [flow::slurp [file join $results $file] $what]]
        set marked [flow::marked_in $cells]
        if {[dict size $marked] > 0} {
            error "flow: the $what ($file) holds cells with markers of their own: $marked"
        }
        set n 0
        dict for {c k} $cells { incr n $k }
        puts "flow: $what: $n instances of [dict size $cells] kinds of the kit's cells, none marked"
    }

    lassign [flow::worst $slacks setup] setup setup_at
    lassign [flow::worst $slacks hold] hold hold_at
    puts "flow: worst setup at $setup_at, worst hold at $hold_at"
    bench::figure setup_slack_ps $setup
    bench::figure hold_slack_ps $hold
    foreach corner {slow fast} {
        bench::figure setup_slack_${corner}_ps [dict get $slacks setup $corner]
        bench::figure hold_slack_${corner}_ps [dict get $slacks hold $corner]
    }
    bench::figure route_violations $routes
    bench::figure drc_violations [llength $items]
    set total 0.0
    dict for {stage m} $cpu {
        puts [format "flow: cpu %s %.2f min" $stage $m]
        set total [expr {$total + $m}]
    }
    bench::figure cpu_min $total
    set count {}
    foreach item $items { dict incr count $item }
    dict for {key n} $count {
        lassign $key category cell
        puts [format "flow: drc marker %s in %s: %d" [expr {[string trim $category] eq "" ? "(blank name)" : $category}] $cell $n]
    }
}

if {![info exists ::flow_no_main]} {
    if {[catch {flow::main} msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
