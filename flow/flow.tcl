# flow.tcl: guphi_ctrl (rtl/*.sv) through the kit's stock OpenROAD flow (ORFS, $FLOW_HOME) for
# platform asap7: synthesis, floorplan, placement, clock tree, routing, fill, the final report, the
# GDS, and the platform's KLayout DRC deck (asap7.lydrc, as the platform gives it: deep mode).
#
#   tclsh flow/flow.tcl            (from anywhere; the project's root is this file's folder's parent)
#
# It writes build/flow/config.mk (every setting below) and runs
# `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=build/flow/config.mk` in build/flow, which holds the
# flow's results/, logs/, reports/ and objects/ (WORK_HOME). Nothing is written beside the sources.
#
# Settings (the reasons beside each in config_text):
#   Slang front end; CORNER = WC for synthesis; CORNERS = slow fast (the kit's WC and BC NLDM
#   Liberty) for every later step; the SDC flow/guphi_ctrl.sdc (5 % derates, the clocks, the
#   crossings, the port budgets); the stock clock tree step as it stands, its cloning of clock
#   inverters included (docs/failures/2026-12-22-flow-clock-inverters.md); SKIP_CTS_REPAIR_TIMING = 1 with flow/post_cts.tcl as POST_CTS_TCL (the SDC read again
#   once the tree is built, then repair and legalisation, and the tree's report
#   reports/.../4_clock_tree.rpt, flow/clock_tree.tcl); HOLD_SLACK_MARGIN;
#   OR_SEED fixed; NUM_CORES 3; flow/post_fill.tcl as the hook after fill (POST_DENSITY_FILL_TCL);
#   flow/final_corners.tcl as POST_FINAL_REPORT_TCL (each corner's worst slack, 6_corners.rpt, and
#   the routed tree, 6_clock_tree.rpt);
#   DONT_USE_CELLS (the platform's, the kit's cells the deck marks in their own layout, and cells
#   at whose pins the router's landings drew markers), TECH_LEF (the platform's with a V1 spacing
#   table, written by this script: tech_lef_text), flow/pdn.tcl as PDN_TCL, flow/make_tracks.tcl
#   as MAKE_TRACKS and MAX_ROUTING_LAYER M5 (each against markers of the deck, their reasons in
#   their headers); CORE_UTILIZATION 55 and PLACE_DENSITY 0.63 (the deck's fill against routing);
#   DETAILED_ROUTE_ARGS (the stock arguments and -no_pin_access: pin access computed once).
#
# Incremental by content, not by file times (a copy of the project and its build need not keep
# them): two stamps in build/flow, of what each half reads.
#   front (synthesis to routing): rtl/*.sv and *.svh, the SDC, post_cts.tcl,
#     clock_tree.tcl, pdn.tcl, make_tracks.tcl, the technology LEF as written (so the platform's file too), the settings
#     (with the project's root taken out, so that a copy elsewhere matches). When it differs, or a
#     routed result is missing, the build is removed and made again from synthesis to routing.
#   back (fill, final report, GDS, DRC): the front stamp, post_fill.tcl, final_corners.tcl,
#     drc_gds.py and this script. When it
#     differs, or the DRC report is missing, the stock steps of fill and the final report run again
#     (make do-finish), then the GDS (make do-gds) and the DRC.
# The DRC: `klayout -zz -rd in_gds=... -rd report_file=... -r asap7.lydrc`, the stock `make drc`
# recipe, timed like the flow's own steps into logs/.../6_drc.log; report reports/.../6_drc.lyrdb.
# It reads results/.../6_final_drc.gds: the final GDS with the ports' pin shapes copied onto the
# metals' drawing datatype, which is the only one the deck reads (flow/drc_gds.py).
#
# Exit status: non-zero when any step fails.

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build flow]
if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    error "flow: FLOW_HOME is not set to the OpenROAD flow's folder"
}
set flow_home $::env(FLOW_HOME)
set platform asap7
set design guphi_ctrl

proc slurp {path} {
    set f [open $path r]; fconfigure $f -translation binary; set t [read $f]; close $f
    return $t
}

# The RTL in compile order: the package first, then the rest by name.
proc rtl_files {root} {
    set pkg [file join $root rtl guphi_pkg.sv]
    if {![file exists $pkg]} { error "flow: rtl/guphi_pkg.sv is missing" }
    set files [list $pkg]
    foreach f [lsort [glob -directory [file join $root rtl] *.sv]] {
        if {$f ne $pkg} { lappend files $f }
    }
    return $files
}

# The technology LEF the flow reads (TECH_LEF): the platform's file
# (platforms/asap7/lef/asap7_tech_1x_201209.lef) copied line for line, with two properties added to
# its layer V1, nothing else changed. The platform's deck (asap7.lydrc) wants two V1 cuts that are
# not side by side at least 23, 27 or 30 nm apart corner to corner (V1.S.2, V1.S.4, V1.S.3: both,
# one or neither with a 5 nm M2 end cap), while the platform's LEF gives V1 only SPACING 0.018, so
# the router put cuts on diagonally adjacent M1 and M2 tracks, 18 nm apart in x and in y, 25.5 nm
# corner to corner (V1.S.4, 9 markers in the build of 2026-12-21). The added table keeps cuts that
# overlap in neither x nor y 27 nm apart, V1.S.4's figure, and cuts that do overlap 18 nm apart,
# the LEF's own SPACING: a cut class for V1's one cut size and a LEF58 spacing table whose entry's
# first value applies to cuts with no parallel run and its second to those with one (the detailed
# router's reading). On the tracks it forbids the diagonal neighbour only (the next diagonal is
# 56.9 nm away), so V1.S.3's 30 nm, which the router could not tell from V1.S.4 (it knows no end
# caps), adds nothing there; at 30 nm the table also kept signal cuts on a row's outer M2 track
# from the rails' cuts beside them (27 nm apart in y, under 13 nm in x): 267 of the router's 1258
# violations after its first pass and one of the three left for its last pass in run 4 of
# 2026-12-21, against 2 of 1014 at 27 nm (run 5), each run without a V1.S.4 marker at the top
# level (benches/flow.tcl's header). Returns the file's text; an
# error when the platform's V1 is not as this expects (one block, 18 nm cuts 18 nm apart, no LEF58
# rules of its own).
proc tech_lef_text {flow_home platform} {
    set path [file join $flow_home platforms $platform lef asap7_tech_1x_201209.lef]
    if {![file exists $path]} { error "flow: the platform's technology LEF is missing: $path" }
    set text [slurp $path]
    set n [regexp -all -line {^LAYER V1\s*$} $text]
    if {$n != 1} { error "flow: $n blocks LAYER V1 in $path where one is expected" }
    regexp -line -indices {^LAYER V1\s*$} $text start
    set end [string first "\nEND V1" $text [lindex $start 1]]
    if {$end < 0} { error "flow: no END V1 in $path" }
    set body [list [expr {[lindex $start 1] + 1}] $end]
    set body_text [string range $text {*}$body]
    if {[regexp {LEF58_} $body_text]} { error "flow: the platform's V1 has LEF58 rules of its own: $path" }
    if {![regexp -line {^\s*SPACING 0\.018 ;} $body_text] || ![regexp -line {^\s*WIDTH 0\.018 ;} $body_text]} {
        error "flow: the platform's V1 is not 18 nm cuts 18 nm apart: $path"
    }
    foreach prop {LEF58_CUTCLASS LEF58_SPACINGTABLE} {
        if {![regexp -line "^\\s*LAYER $prop STRING ;" $text]} { error "flow: $path defines no property $prop" }
    }
    set added " # added by flow/flow.tcl (the deck's V1.S.2-4 for the router):\n"
    append added " PROPERTY LEF58_CUTCLASS \"CUTCLASS V1 WIDTH 0.018 ;\" ;\n"
    append added " PROPERTY LEF58_SPACINGTABLE \"SPACINGTABLE CUTCLASS V1 V1 0.027 0.018 ;\" ;\n"
    set at [lindex $body 1]
    return "[string range $text 0 $at]$added[string range $text [expr {$at + 1}] end]"
}

proc config_text {root} {
    set rtl [join [rtl_files $root] " \\\n    "]
    return [string map [list @ROOT@ $root @RTL@ $rtl] {# Written by flow/flow.tcl: do not edit (run the script again).
export PLATFORM = asap7
export DESIGN_NAME = guphi_ctrl
export DESIGN_NICKNAME = guphi_ctrl
export VERILOG_FILES = @RTL@
export VERILOG_INCLUDE_DIRS = @ROOT@/rtl
# Yosys's own front end stops at int'(n): the slang front end reads the SystemVerilog.
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = @ROOT@/flow/guphi_ctrl.sdc
# The SDC's path for POST_CTS_TCL, by which step the stock SDC_FILE is unset.
export GUPHI_SDC = @ROOT@/flow/guphi_ctrl.sdc
# Synthesis maps against the slow Liberty (the platform's default is the fast one).
export CORNER = WC
# Every later step times and repairs at both corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# Hold repair aims 10 ps past zero, which covers the flow's estimate against the final extraction.
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 0
# The port budgets follow the built tree: no stock repair in CTS, flow/post_cts.tcl instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = @ROOT@/flow/post_cts.tcl
# The stock step's repair_clock_inverters stays in: with it kept out (each domain's root inverter
# one, the tree to the flops) the routed block missed setup by 20.26 ps at slow, the leaves' spread
# 65.55 ps (docs/failures/2026-12-22-flow-clock-inverters.md).
export POST_DENSITY_FILL_TCL = @ROOT@/flow/post_fill.tcl
export POST_FINAL_REPORT_TCL = @ROOT@/flow/final_corners.tcl
# Cells the flow does not use: the platform's list (its config.mk sets it with `=`, after this
# file, hence override), four whose pins drew markers of the platform's KLayout deck in the build
# of 2026-12-20 (the router's V1 landings on AND3x1 and OR3x1 pins, M1.S.2, and beside OAI21x1
# and AOI21x1 pins, M1.S.6; synthesis maps that logic to the next sizes), AO211x2, whose own layout
# carries a marker (GATE.ACTIVE.S.4), and DFFHQx4 and DFFLQx4: synthesis then maps to DFFHQNx1 with
# an inverter and DFFLQNx1, 525.7 um2 of cells against 544.8 (2026-12-21). DFFHQNx1 carries the
# same two markers in its own layout as DFFHQx4 (LIG.S.4-5, V1.S.4), as do DFFHQNx2 and x3: the
# kit's cells, each alone in a GDS under the deck (2026-12-21), the rising-edge flops all marked.
# AOI211x1 (8 instances in run 3 of 2026-12-21): a V1 landing of the router's on its output pin
# left an M1 corner 22.8 nm from the corner of its pin C (M1.S.2, 25 nm; the technology LEF gives
# M1 18 nm); synthesis maps that logic to other cells (525.3 um2 of cells against 525.6, run 4).
# The kit's cells whose own layout the deck marks (each placed alone, r0 and mirrored, 2026-12-21):
# every rising-edge flop (DFFHQNx1 to x3; DFFHQx4 above), the flop with an asynchronous clear and
# set (DFFASRHQNx1), the high latches (DHL) and the tie cells; so the logic's registers are the
# falling-edge DFFLQNx1 (on an inverted clock where the design's edge is the rising one), it resets
# synchronously, and it makes its constants itself (rtl/guphi_ctrl.sv). AO31x2 (2 instances in the
# run of 2026-12-22 on those cells): a V1 landing of the router's on a pin 0.54 um into the cell
# left an M1 corner too near (M1.S.6, and one marker of the same shape whose rule name the report
# leaves blank), the two markers at the top level; synthesis maps that logic to other cells.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
    AND3x1_ASAP7* OR3x1_ASAP7* OAI21x1_ASAP7* AOI21x1_ASAP7* AO211x2_ASAP7* \
    DFFHQx4_ASAP7* DFFLQx4_ASAP7* AOI211x1_ASAP7* \
    DFFHQN*_ASAP7* DFFASRHQN*_ASAP7* DHL*_ASAP7* TIEHI*_ASAP7* TIELO*_ASAP7* AO31x2_ASAP7*
# The technology LEF: the platform's with a V1 spacing table added (tech_lef_text in
# flow/flow.tcl), written by the script into build/flow; the platform's config.mk sets TECH_LEF
# with `=`, hence override.
override export TECH_LEF = @ROOT@/build/flow/asap7_tech_1x_201209_guphi.lef
# The power grid: the platform's strategy with its vias made to pass the deck (flow/pdn.tcl).
export PDN_TCL = @ROOT@/flow/pdn.tcl
# The routing tracks: the platform's with one M4 track a cell row and every other M5 track
# (flow/make_tracks.tcl: the deck's M4.S.3, S.4, S.5 and M5.S.5); the platform's config.mk sets
# MAKE_TRACKS with `=`, hence override.
override export MAKE_TRACKS = @ROOT@/flow/make_tracks.tcl
# Signals on M2 to M5 (the platform's: to M7): the deck's V5.M6.AUX.2 marks every V5 under a
# horizontal M6 (flow/pdn.tcl), the router's own VIA56 among them (one in a build of 2026-12-21).
export MAX_ROUTING_LAYER = M5
# Floorplan: 55 % of the core filled by cells, global placement at 0.63 (above what cells, tie
# cells, taps and buffers fill at placement: 62 % at 60, 64 % once routed); a 2 um margin between
# core and die. The fill step (the platform's FILL_CELLS, DECAPx1 to x10 and the fillers) fills what cells
# leave, and the deck's time grows with that fill: at 40 % (the build of 2026-12-20) fill placed
# 3799 DECAP and 2852 FILLER cells beside 3871 logic cells, and the deck took 36 CPU minutes; at
# 65 % and 0.72 (runs 1 to 5 of 2026-12-21) the deck took 16.8 CPU minutes with the rails' V1
# pitch (run 5), detailed routing 35.6 (its last pass, 6.9, on two M1 spacings at one flop's
# clock pin); at 60 % and 0.68 (run 6) detailed routing took 27.3, at 55 % and 0.63 see
# benches/flow.tcl's header (run 8). The decaps stay: the
# platform lists them as its fill, and nothing in it says to drop them.
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.63
export CORE_MARGIN = 2
# One seed for every step that draws one; three threads.
export OR_SEED = 1
export NUM_CORES = 3
# Pin access once: the global route step's pin_access stores the access points in the database
# and nothing after it moves a cell (its repairs found nothing to do in the builds of 2026-12-21),
# so the detailed router takes them from there (-no_pin_access) instead of computing them again
# (3.7 CPU minutes in run 4 of 2026-12-21; runs 5 on without). Were a later repair to move cells,
# their access points would be stale: the detailed router's checks and the deck still apply.
# DETAILED_ROUTE_ARGS replaces the stock step's arguments, so these are the stock ones
# (scripts/detail_route.tcl: the seed, DETAILED_ROUTE_END_ITERATION's default 64, -verbose 1,
# -drc_report_iter_step 5) with -no_pin_access added.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
    -drc_report_iter_step 5 -no_pin_access
}]
}

proc stamp {text} {
    # a content hash (sha256 from coreutils) of TEXT
    return [lindex [exec sha256sum << $text] 0]
}

proc files_text {root rels} {
    set t ""
    foreach rel $rels {
        set path [file join $root $rel]
        append t "== $rel\n"
        if {[file exists $path]} { append t [slurp $path] } else { append t "(missing)\n" }
    }
    return $t
}

proc read_stamp {path} {
    if {![file exists $path]} { return "" }
    return [string trim [slurp $path]]
}

proc write_file {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# Run a command in DIR with its output into the flow's log on stdout; error on a non-zero exit.
proc run {dir args} {
    puts "flow: [join $args]"
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$args >@ stdout 2>@ stderr} msg]
    cd $here
    if {$status} { error "flow: `[join $args]` failed: $msg" }
}

# tests/flow.test sources this file for its procs alone
if {[info exists ::flow_script_no_main]} { return }

set config [config_text $root]
set rtl_rel {}
foreach f [rtl_files $root] { lappend rtl_rel [string range $f [string length $root/] end] }
foreach f [lsort [glob -nocomplain -directory [file join $root rtl] *.svh]] {
    lappend rtl_rel [string range $f [string length $root/] end]
}
set tech_lef [tech_lef_text $flow_home $platform]
set front_text "[string map [list $root @ROOT@] $config]\n[files_text $root [concat $rtl_rel {flow/guphi_ctrl.sdc flow/post_cts.tcl flow/clock_tree.tcl flow/pdn.tcl flow/make_tracks.tcl}]]\n== TECH_LEF\n$tech_lef"
set front [stamp $front_text]
set back [stamp "$front\n[files_text $root {flow/post_fill.tcl flow/final_corners.tcl flow/drc_gds.py flow/flow.tcl}]"]

set results [file join $build results $platform $design base]
set logs [file join $build logs $platform $design base]
set reports [file join $build reports $platform $design base]
set make [list make -f [file join $flow_home Makefile] DESIGN_CONFIG=[file join $build config.mk] \
              WORK_HOME=$build FLOW_HOME=$flow_home]

file mkdir $build
set front_ok [expr {[read_stamp [file join $build front.stamp]] eq $front
                    && [file exists [file join $results 5_route.odb]]
                    && [file exists [file join $results 5_route.sdc]]
                    && [file exists [file join $logs 5_2_route.log]]}]
if {!$front_ok} {
    puts "flow: synthesis to routing (the front's inputs changed or its results are missing)"
    foreach sub {results logs reports objects} { file delete -force [file join $build $sub] }
    file delete -force [file join $build front.stamp] [file join $build back.stamp]
    write_file [file join $build config.mk] $config
    write_file [file join $build asap7_tech_1x_201209_guphi.lef] $tech_lef
    run $build {*}$make route
    write_file [file join $build front.stamp] $front\n
} else {
    puts "flow: synthesis to routing as built (front stamp $front)"
    # the settings file names the project's root: write it for this copy
    write_file [file join $build config.mk] $config
    write_file [file join $build asap7_tech_1x_201209_guphi.lef] $tech_lef
}

set back_ok [expr {[read_stamp [file join $build back.stamp]] eq $back
                   && [file exists [file join $reports 6_drc.lyrdb]]
                   && [file exists [file join $logs 6_drc.log]]}]
if {!$back_ok} {
    puts "flow: fill, final report, GDS and DRC"
    file delete -force [file join $build back.stamp] [file join $reports 6_drc.lyrdb] \
        [file join $logs 6_drc.log] [file join $reports 6_corners.rpt]
    run $build {*}$make do-finish
    run $build {*}$make do-gds
    set gds [file join $results 6_final.gds]
    if {![file exists $gds]} { error "flow: no GDS at $gds" }
    # the deck reads each metal's drawing datatype only: the ports' pin shapes copied onto it
    set drc_gds [file join $results 6_final_drc.gds]
    if {![info exists ::env(PYTHON_EXE)]} { error "flow: PYTHON_EXE (a Python with the klayout module) is not set" }
    run $build $::env(PYTHON_EXE) [file join $root flow drc_gds.py] $gds $drc_gds
    set deck [file join $flow_home platforms $platform drc asap7.lydrc]
    set time_fmt {Elapsed time: %E[h:]min:sec. CPU time: user %U sys %S (%P). Peak memory: %MKB.}
    set drc_out [file join $logs 6_drc.out]
    puts "flow: klayout -zz -rd in_gds=$drc_gds -r $deck (output: $drc_out)"
    if {[catch {exec /usr/bin/time -f $time_fmt -o [file join $logs 6_drc.time] \
                    klayout -zz -rd in_gds=$drc_gds -rd report_file=[file join $reports 6_drc.lyrdb] \
                    -r $deck > $drc_out 2>@1} msg]} {
        error "flow: the KLayout DRC failed (see $drc_out): $msg"
    }
    # the DRC's log: KLayout's output, then its time line in the form of the flow's own logs
    write_file [file join $logs 6_drc.log] "[slurp $drc_out][slurp [file join $logs 6_drc.time]]"
    write_file [file join $build back.stamp] $back\n
} else {
    puts "flow: fill to DRC as built (back stamp $back)"
}
puts "flow: done"
