# clock_tree.tcl: the built clock tree of each clock, for the flow's reports (flow/flow.tcl): sourced
# by flow/post_cts.tcl (reports/.../4_clock_tree.rpt, after the tree and its repair, placement
# parasitics) and by flow/final_corners.tcl (reports/.../6_clock_tree.rpt, the routed layout with the
# extracted parasitics). In an OpenROAD session with the design loaded and the clocks propagated.
#
# For each clock (its source port), by walking each register's clock pin back to the port through
# the drivers of its net (odb; every cell of the tree has one input):
#   clock NAME sinks N buffers B inverters I depth MIN MAX inverted K
#     N the register clock pins the port reaches, B and I the distinct buffers and inverters on
#     those paths, MIN and MAX the least and most cells on a path (the tree's depth), K the sinks
#     behind an odd number of inverters (those that take the clock's falling edge as their rise)
#   latency NAME CORNER MIN MEAN MAX
#     the latency of each sink's active edge, midway between early and late (the clock arrival
#     procs of /opt/signoff/sdc.tcl, which the SDC sources), ps, over the sinks
#   skew NAME CORNER S
#     MAX - MIN of that line: the spread of the arrival over all of the clock's registers (wider
#     than OpenSTA's report_clock_skew, which takes only registers with a path between them)
# A register clock pin reached from no clock port, a cell of the tree with other than one input,
# or a clock that reaches no register is an error.

namespace eval ::clock_tree {}
# the clock arrival procs: the SDC sources them; the final step's session reads the SDC as written
# (6_final.sdc), without them
if {[info procs ::clock_arrival::latencies] eq ""} { source /opt/signoff/sdc.tcl }

# The input iterms of INST that are signal inputs (no power, no ground).
proc ::clock_tree::inputs {inst} {
    set found {}
    foreach it [$inst getITerms] {
        if {[$it isInputSignal]} { lappend found $it }
    }
    return $found
}

# The path from a register clock iterm back to its source port: {PORT CELLS}, CELLS the instances
# between (sink first).
proc ::clock_tree::walk {iterm} {
    set cells {}
    set at $iterm
    for {set guard 0} {$guard < 64} {incr guard} {
        set net [$at getNet]
        if {$net eq "NULL" || $net eq ""} { error "clock_tree: [[$at getInst] getName]/[[$at getMTerm] getName] on no net" }
        set bterms [$net getBTerms]
        if {[llength $bterms] > 0} {
            return [list [[lindex $bterms 0] getName] $cells]
        }
        set driver ""
        foreach it [$net getITerms] {
            if {[$it isOutputSignal]} { set driver $it; break }
        }
        if {$driver eq ""} { error "clock_tree: net [$net getName] has no driver" }
        set inst [$driver getInst]
        set ins [::clock_tree::inputs $inst]
        if {[llength $ins] != 1} {
            error "clock_tree: [$inst getName] ([[$inst getMaster] getName]) in the clock tree has [llength $ins] inputs"
        }
        lappend cells $inst
        set at [lindex $ins 0]
    }
    error "clock_tree: no clock port within 64 cells of [[$iterm getInst] getName]"
}

proc ::clock_tree::is_inverter {inst} {
    return [string match INV* [[$inst getMaster] getName]]
}

# Write the report to PATH.
proc ::clock_tree::report {path} {
    set ports {}
    foreach clock [sta::all_clocks] {
        foreach pin [$clock sources] { dict set ports [sta::get_full_name $pin] [sta::get_name $clock] }
    }
    set stats {}
    foreach pin [sta::all_registers -clock_pins] {
        set name [sta::get_full_name $pin]
        set iterm [sta::sta_to_db_pin $pin]
        if {$iterm eq "NULL" || $iterm eq "" || [catch {$iterm getInst}]} { error "clock_tree: no instance pin for $name" }
        lassign [::clock_tree::walk $iterm] port cells
        if {![dict exists $ports $port]} { error "clock_tree: $name is reached from $port, no clock's port" }
        set clock [dict get $ports $port]
        set inv 0
        foreach c $cells {
            if {[::clock_tree::is_inverter $c]} {
                incr inv
                dict set stats $clock inverters [$c getName] 1
            } else {
                dict set stats $clock buffers [$c getName] 1
            }
        }
        set s [expr {[dict exists $stats $clock] ? [dict get $stats $clock] : {}}]
        dict lappend s depth [llength $cells]
        dict incr s sinks
        if {$inv % 2} { dict incr s inverted }
        dict set stats $clock $s
    }
    set latencies [::clock_arrival::latencies]
    set out [open $path w]
    foreach clock [lsort [dict keys $ports]] {
        set clock [dict get $ports $clock]
        if {![dict exists $stats $clock]} { error "clock_tree: $clock reaches no register" }
        set s [dict get $stats $clock]
        set depth [dict get $s depth]
        puts $out [format "clock %s sinks %d buffers %d inverters %d depth %d %d inverted %d" $clock \
                       [dict get $s sinks] \
                       [expr {[dict exists $s buffers] ? [dict size [dict get $s buffers]] : 0}] \
                       [expr {[dict exists $s inverters] ? [dict size [dict get $s inverters]] : 0}] \
                       [tcl::mathfunc::min {*}$depth] [tcl::mathfunc::max {*}$depth] \
                       [expr {[dict exists $s inverted] ? [dict get $s inverted] : 0}]]
        if {![dict exists $latencies $clock]} { error "clock_tree: no latency of $clock at its registers" }
        set by {}
        dict for {pin corners} [dict get $latencies $clock] {
            dict for {corner t} $corners { dict lappend by $corner [sta::time_sta_ui $t] }
        }
        foreach corner [lsort [dict keys $by]] {
            set v [dict get $by $corner]
            set lo [tcl::mathfunc::min {*}$v]
            set hi [tcl::mathfunc::max {*}$v]
            puts $out [format "latency %s %s %.2f %.2f %.2f" $clock $corner $lo \
                           [expr {[tcl::mathop::+ {*}$v] / [llength $v]}] $hi]
            puts $out [format "skew %s %s %.2f" $clock $corner [expr {$hi - $lo}]]
        }
    }
    close $out
}
