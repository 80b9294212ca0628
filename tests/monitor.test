# monitor.test: tests of the monitor bench's transient measurement (benches/monitor.tcl,
# pair_measure: |t_b - t_a| at the mux inputs from their crossings), tcltest. The count model has
# its own tests in tests/model_test.py (class MonitorCount).
# Run: tclsh tests/all.tcl (or tclsh tests/monitor.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
set ::monitor_test 1
source [file join $::root benches monitor.tcl]

# edges of a 250 ps clock at phase ph (ps), rises at ph + n T, falls at ph + T/2 + n T, n = 0..5,
# with the falls moved by dfall
proc ::clk {ph {dfall 0.0}} {
    set r {}; set f {}
    for {set n 0} {$n < 6} {incr n} {
        lappend r [expr {$ph + $n*250.0}]
        lappend f [expr {$ph + 125.0 + $n*250.0 + $dfall}]
    }
    return [list $r $f]
}

test pair_measure-1 {b after a, and a after b: the known spacing, not its double or its sign} -body {
    lassign [clk 300.0] ra fa
    lassign [clk 331.25] rb fb
    set x [pair_measure $ra $fa $rb $fb 300.0 [expr {300.0 + 500 - 62.5}] 250.0 2]
    set y [pair_measure $rb $fb $ra $fa 331.25 [expr {331.25 + 500 - 62.5}] 250.0 2]
    list [format %.4f $x] [format %.4f $y]
} -result {31.2500 31.2500}

test pair_measure-2 {rising and falling differences are averaged; b nearest within a period} -body {
    # b's falls 1 ps later than its rises: mean of 40 and 41
    lassign [clk 300.0] ra fa
    lassign [clk 340.0 1.0] rb fb
    set x [pair_measure $ra $fa $rb $fb 300.0 737.5 250.0 2]
    # a b 90 ps before a (nearer than the one 160 ps after)
    lassign [clk 210.0] rb2 fb2
    set y [pair_measure $ra $fa $rb2 $fb2 300.0 737.5 250.0 2]
    list [format %.4f $x] [format %.4f $y]
} -result {40.5000 90.0000}

test pair_measure-3 {a window without its edges, or b without an edge near a, fails} -body {
    lassign [clk 300.0] ra fa
    lassign [clk 331.25] rb fb
    set r {}
    lappend r [catch {pair_measure $ra $fa $rb $fb 300.0 600.0 250.0 2}]
    lappend r [catch {pair_measure $ra $fa {} {} 300.0 737.5 250.0 2}]
    lappend r [catch {pair_measure {} {} $rb $fb 300.0 737.5 250.0 2}]
} -result {1 1 1}

cleanupTests
