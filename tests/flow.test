# flow.test: tests of the report parsing of benches/flow.tcl (tcltest), on small fixtures in
# tests/cases/flow/: the final step's corner report, the detailed router's log, the KLayout DRC
# report database (written with KLayout's rdb module by tests/cases/flow/make_lyrdb.py) and a
# step log's CPU line; the kit's cells that a gate-level netlist instantiates (both of the flow's
# netlist forms) and the marked ones among them; flow/flow.tcl's technology LEF (tech_lef_text) on small LEF texts. Known answers tight enough to catch a sign, a swapped check or corner, the
# first count taken for the last; a worst over corners in both orders; missing or garbled reports,
# which must raise an error.
# Run: tclsh tests/all.tcl (or tclsh tests/flow.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
set ::flow_no_main 1
source [file join $::root benches flow.tcl]

proc ::case {name} {
    set f [open [file join $::here cases flow $name] r]; set t [read $f]; close $f
    return $t
}

# ---- corner report
test corners-known {each check at each corner, with its sign} -body {
    set s [flow::parse_corners [case corners_ok.rpt]]
    list [dict get $s setup slow] [dict get $s setup fast] [dict get $s hold slow] [dict get $s hold fast]
} -result {-12.50 310.00 4.25 -7.75}

test corners-worst-setup {the worst setup is the slow corner's here} -body {
    flow::worst [flow::parse_corners [case corners_ok.rpt]] setup
} -result {-12.50 slow}

test corners-worst-hold {the worst hold is the fast corner's here: not the setup's corner} -body {
    flow::worst [flow::parse_corners [case corners_ok.rpt]] hold
} -result {-7.75 fast}

test corners-worst-other-order {the worst does not depend on the lines' order} -body {
    set s [flow::parse_corners [case corners_order.rpt]]
    list [flow::worst $s setup] [flow::worst $s hold]
} -result {{2.00 fast} {1.00 slow}}

test corners-missing-entry {a corner without its hold slack is an error} -body {
    flow::parse_corners [case corners_short.rpt]
} -returnCodes error -match glob -result {*no hold slack at fast*}

test corners-garbled {a slack that is no number is an error} -body {
    flow::parse_corners [case corners_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed line*}

test corners-twice {an entry given twice is an error} -body {
    flow::parse_corners "setup slow 1\nsetup slow 2\nhold slow 1\nsetup fast 1\nhold fast 1\n"
} -returnCodes error -match glob -result {*twice*}

test corners-empty {an empty report is an error} -body {
    flow::parse_corners ""
} -returnCodes error -match glob -result {*no setup slack at slow*}

# ---- detailed router
test route-last {the final count, not the first} -body {
    flow::parse_route [case route_ok.txt]
} -result 3

test route-unfinished {a log cut before the router's end is an error} -body {
    flow::parse_route [case route_cut.txt]
} -returnCodes error -match glob -result {*does not end*}

test route-garbled {a count that is no number is an error} -body {
    flow::parse_route [case route_garbled.txt]
} -returnCodes error -match glob -result {*unparsed violation count*}

test route-none {a log without a count is an error} -body {
    flow::parse_route "Elapsed time: 0:01\n"
} -returnCodes error -match glob -result {*no violation count*}

# ---- DRC report
test drc-known {four items, with the blank rule name kept and each cell} -body {
    set items [flow::parse_lyrdb [case drc4.lyrdb]]
    list [llength $items] [lsort $items]
} -result {4 {{M2.W.1 guphi_ctrl} {{  } TIEHIx1_ASAP7_75t_R} {{  } guphi_ctrl} {{  } guphi_ctrl}}}

test drc-zero {a report without items gives none, not an error} -body {
    llength [flow::parse_lyrdb [case drc0.lyrdb]]
} -result 0

test drc-cut {a report cut short is an error} -body {
    set t [case drc4.lyrdb]
    flow::parse_lyrdb [string range $t 0 [expr {[string length $t] / 2}]]
} -returnCodes error -match glob -result {*no complete KLayout report database*}

test drc-garbled {an item without its cell is an error} -body {
    set t [case drc4.lyrdb]
    set i [string first "<cell>guphi_ctrl</cell>\n   <visited>" $t]
    flow::parse_lyrdb [string replace $t $i [expr {$i + 22}] ""]
} -returnCodes error -match glob -result {*without its category or cell*}

test drc-not-xml {a text that is no report database is an error} -body {
    flow::parse_lyrdb "DRC not supported on this platform"
} -returnCodes error -match glob -result {*no complete KLayout report database*}

# ---- CPU of a step
test cpu-known {user plus system seconds} -body {
    format %.2f [flow::parse_cpu [case step.txt]]
} -result 58.21

test cpu-missing {a log without its CPU line is an error} -body {
    flow::parse_cpu "Elapsed time: 0:41.20\n"
} -returnCodes error -match glob -result {*0 CPU time lines*}

test cpu-twice {two CPU lines in one step log are an error} -body {
    set t [case step.txt]
    flow::parse_cpu $t$t
} -returnCodes error -match glob -result {*2 CPU time lines*}

test cpu-garbled {an unparsed CPU line is an error} -body {
    flow::parse_cpu "Elapsed time: 0:41. CPU time: user ? sys 5.53\n"
} -returnCodes error -match glob -result {*unparsed CPU time line*}

test cpu-stage {steps go to their stages} -body {
    lmap n {1_2_yosys 2_4_floorplan_pdn 3_3_place_gp 4_1_cts 5_1_grt 5_2_route 5_3_fillcell 6_report 6_drc} {
        flow::stage $n.log
    }
} -result {synth floorplan place cts grt route finish finish drc}

test cpu-by-stage-missing {a folder without the DRC's log is an error} -setup {
    set d [makeDirectory flowlogs]
    foreach n {1_2_yosys 2_1_floorplan 3_3_place_gp 4_1_cts 5_1_grt 5_2_route 6_report 6_1_merge} {
        makeFile [case step.txt] $n.log $d
    }
} -body {
    flow::cpu_by_stage $d
} -cleanup {
    removeDirectory flowlogs
} -returnCodes error -match glob -result {*6_drc.log*}

test cpu-by-stage-known {minutes by stage, summed over a stage's steps} -setup {
    set d [makeDirectory flowlogs2]
    foreach n {1_2_yosys 2_1_floorplan 3_3_place_gp 4_1_cts 5_1_grt 5_2_route 6_report 6_1_merge 6_drc} {
        makeFile [case step.txt] $n.log $d
    }
    makeFile [case step.txt] 3_1_place_gp_skip_io.log $d
    makeFile [case step.txt] 3_3_place_gp.tmp.log $d
} -body {
    set by [flow::cpu_by_stage $d]
    list [format %.4f [dict get $by place]] [format %.4f [dict get $by finish]] [format %.4f [dict get $by drc]]
} -cleanup {
    removeDirectory flowlogs2
} -result {1.9403 1.9403 0.9702}

# ---- the flow's technology LEF (flow/flow.tcl, tech_lef_text), in an interpreter of its own
proc ::lef_interp {} {
    set i [interp create]
    $i eval [list set ::flow_script_no_main 1]
    $i eval [list source [file join $::root flow flow.tcl]]
    return $i
}
proc ::fake_lef {name text} {
    set d [file join [temporaryDirectory] $name platforms asap7 lef]
    file mkdir $d
    set f [open [file join $d asap7_tech_1x_201209.lef] w]; puts -nonewline $f $text; close $f
    return [file join [temporaryDirectory] $name]
}
set ::lef_ok "PROPERTYDEFINITIONS\n  LAYER LEF58_CUTCLASS STRING ;\n  LAYER LEF58_SPACINGTABLE STRING ;\nEND PROPERTYDEFINITIONS\nLAYER M1\n  WIDTH 0.018 ;\nEND M1\nLAYER V1\n  TYPE CUT ;\n  SPACING 0.018 ;\n  WIDTH 0.018 ;\nEND V1\nLAYER M2\nEND M2\n"

test techlef-known {the two properties inside V1's block, the rest the platform's line for line} -body {
    set i [lef_interp]
    set out [$i eval [list tech_lef_text [fake_lef ok $::lef_ok] asap7]]
    interp delete $i
    set v1 [string range $out [string first "LAYER V1" $out] [string first "END V1" $out]]
    set back [join [lsearch -all -inline -not -regexp [split $out \n] {added by flow|LEF58_CUTCLASS "|LEF58_SPACINGTABLE "}] \n]
    list [regexp -all {PROPERTY LEF58_SPACINGTABLE "SPACINGTABLE CUTCLASS V1 V1 0.027 0.018 ;" ;} $v1] \
        [regexp -all {PROPERTY LEF58_CUTCLASS "CUTCLASS V1 WIDTH 0.018 ;" ;} $v1] [expr {$back eq $::lef_ok}]
} -result {1 1 1}

test techlef-platform {the platform's own file takes the table once} -body {
    set i [lef_interp]
    set out [$i eval {tech_lef_text $::flow_home asap7}]
    interp delete $i
    regexp -all {SPACINGTABLE CUTCLASS V1 V1 0.027 0.018} $out
} -result 1

test techlef-garbled {a missing file, two V1 blocks, a V1 with LEF58 rules or other cuts fail} -body {
    set i [lef_interp]
    set r {}
    lappend r [catch {$i eval [list tech_lef_text [file join [temporaryDirectory] none] asap7]} m] [string match *missing* $m]
    set two [string map [list "LAYER M2\nEND M2" "LAYER V1\n  SPACING 0.018 ;\nEND V1"] $::lef_ok]
    lappend r [catch {$i eval [list tech_lef_text [fake_lef two $two] asap7]} m] [string match {*2 blocks*} $m]
    set own [string map [list "  TYPE CUT ;" "  TYPE CUT ;\n  PROPERTY LEF58_SPACING \"x\" ;"] $::lef_ok]
    lappend r [catch {$i eval [list tech_lef_text [fake_lef own $own] asap7]} m] [string match {*LEF58 rules*} $m]
    set wide [string map [list "  SPACING 0.018 ;" "  SPACING 0.020 ;"] $::lef_ok]
    lappend r [catch {$i eval [list tech_lef_text [fake_lef wide $wide] asap7]} m] [string match {*18 nm cuts*} $m]
    interp delete $i
    set r
} -cleanup {foreach n {ok two own wide} { file delete -force [file join [temporaryDirectory] $n] }} -result {1 1 1 1 1 1 1 1}

# ---- the kit's marked cells in a netlist
test netlist-known {cells counted by kind, the library suffix taken off} -body {
    flow::netlist_cells [case netlist_clean.v]
} -result {INVx1 2 DFFLQNx1 1}

test netlist-clean {the clean netlist holds no marked cell} -body {
    flow::marked_in [flow::netlist_cells [case netlist_clean.v]]
} -result {}

test netlist-marked {a rising-edge flop and a tie cell are found, each with its count} -body {
    flow::marked_in [flow::netlist_cells [case netlist_marked.v]]
} -result {DFFHQNx1 1 TIEHIx1 1}

test netlist-routed {the routed netlist's form, pins on the instance's line: its cells and the marked one} -body {
    set c [flow::netlist_cells [case netlist_routed.v]]
    list $c [flow::marked_in $c]
} -result {{INVx1 2 DFFASRHQNx1 1} {DFFASRHQNx1 1}}

test netlist-marked-order {the finding does not hang on the order of the cells} -body {
    flow::marked_in [dict create TIEHIx1 3 INVx1 5 DFFASRHQNx1 2]
} -result {TIEHIx1 3 DFFASRHQNx1 2}

test netlist-empty {a text without a module or without the kit's cells is an error} -body {
    list [catch {flow::netlist_cells ""} m1] [string match {*no module*} $m1] \
        [catch {flow::netlist_cells "module m(a);\n  input a;\nendmodule\n"} m2] [string match {*none of the kit*} $m2]
} -result {1 1 1 1}

test netlist-cut {a netlist cut before its cells is an error} -body {
    set t [case netlist_clean.v]
    catch {flow::netlist_cells [string range $t 0 [string first "INVx1" $t]-1]}
} -result 1

cleanupTests
