# monitor_spec.test: tests of benches/monitor_spec.tcl (the monitor as the specification reads it):
# pair_measure: |t_b - t_a| at the mux inputs from their crossings), tcltest. The count model has
# its own tests in tests/model_test.py (class MonitorCount).
# Run: tclsh tests/all.tcl (or tclsh tests/monitor.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
set ::monitor_test 1
source [file join $::root benches monitor_spec.tcl]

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

test pairs-1 {each pair twice, a and b swapped; the lane against the ring phase nearest T/4 away} -body {
    set P [pairs 37 0 228.87]
    set names [lmap p $P {lindex $p 0}]
    set r [list [llength $P] [lindex $P 0] [lindex $P 1] [lindex $P 2]]
    # code 37 at a latency of 228.87 ps: 301.1 ps, 51.1 ps modulo T/2 from ph0 (and ph4), the
    # nearest to T/4 of the eight
    lappend r [lrange $P end-1 end]
    set r
} -result {18 {ph0-ph1 spacing 0 1 1.0} {ph0-ph1 spacing 1 0 1.0} {ph1-ph2 spacing 1 2 1.5} {{lane0@37-ph0 lane 8 0 0} {lane0@37-ph0 lane 0 8 0}}}

test pairs-2 {lane 1 reads on pin 9; another latency picks another phase} -body {
    set P [pairs 94 1 100.0]
    # 94 T/128 + 100 = 283.6 ps: ph0 is 283.6 ps away, 33.6 modulo T/2 (28.9 from T/4); ph3 at
    # 93.75 and ph7 at 218.75 are 189.8 and 64.8 away, both 64.8 modulo T/2 (2.3 from T/4): the
    # first of the tie, ph3
    lrange $P end-1 end
} -result {{lane1@94-ph3 lane 9 3 0} {lane1@94-ph3 lane 3 9 0}}

test thr_a_pwl-1 {the forced cycle: a held across clock 0 where d must be 1 for rise, 0 for fall} -body {
    set r {}
    foreach c {{rise 1} {rise 0} {fall 1} {fall 0}} {
        lappend r [llength [regexp -all -inline {\S+} [string range [thr_a_pwl {*}$c 5.0 1000.0 0.7] 4 end-1]]]
    }
    # a pulse adds 8 numbers (four points) to the 2 of the start and the 4 of the test rise
    lappend r [thr_a_pwl rise 0 5.0 1000.0 0.7]
} -result {14 6 6 14 {pwl(0 0 1275.0000p 0 1290.0000p 0.7)}}

test draws-1 {the same seed gives the same draws, another seed others, sigma sets the spread} -body {
    set devs {}
    for {set i 0} {$i < 2000} {incr i} { lappend devs n.x$i }
    set a [draws $devs 3001 0.015]
    set b [draws $devs 3001 0.015]
    set c [draws $devs 3002 0.015]
    set g [dict values $a]
    set m [mean $g]
    set v 0.0; foreach x $g { set v [expr {$v + ($x - $m)**2}] }
    set sd [expr {sqrt($v / [llength $g])}]
    list [expr {$a eq $b}] [expr {$a eq $c}] [expr {abs($m) < 0.001}] [expr {abs($sd - 0.015) < 0.0015}] [lindex $a 0]
} -result {1 0 1 1 n.x0}

cleanupTests
