# monitor_qwin.test: tests of the monitor bench's q window measurement (benches/monitor.tcl,
# qwin_measure: q's first departure and last settle after sclk's edges), tcltest.
# Run: tclsh tests/all.tcl (or tclsh tests/monitor_qwin.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
set ::monitor_test 1
source [file join $::root benches monitor.tcl]

# a piecewise-linear waveform {t v t v ...} (ps, V) sampled every 1 ps from t0 to t1
proc ::pwl_sampled {pts t0 t1} {
    set tp {}; set v {}
    for {set t $t0} {$t <= $t1} {incr t} {
        set x [lindex $pts 1]
        foreach {ta va} $pts {tb vb} [lrange $pts 2 end] {
            if {$tb eq {}} { break }
            if {$t >= $ta && $t <= $tb} { set x [expr {$tb == $ta ? $vb : $va + ($vb - $va) * ($t - $ta) / double($tb - $ta)}]; break }
            if {$t > $tb} { set x $vb }
        }
        lappend tp [expr {double($t)}]; lappend v $x
    }
    return [list $tp $v]
}
# sclk: rises at 0, 1000, ..., 4000 ps, falls 500 ps after each
set ::cr {0.0 1000.0 2000.0 3000.0 4000.0}
set ::cf {500.0 1500.0 2500.0 3500.0 4500.0}
# q (vdd 0.7 V): up 30-50 ps after the first rise; a glitch to 0.2 V 10-40 ps after the second; down
# 15-35 ps after the third; low through the fourth
set ::qa {-10 0 30 0 50 0.7 1010 0.7 1020 0.2 1030 0.2 1040 0.7 2015 0.7 2035 0 4600 0}
# the same cycles in the other order: low, down... as up, glitch reversed in time
set ::qb {-10 0.7 15 0.7 35 0 1000 0 1030 0 1050 0.7 2010 0.7 2020 0.2 2030 0.2 2040 0.7 4600 0.7}

test qwin-1 {the known departures and settles after the rising edges, the hold after the falling edges} -body {
    lassign [pwl_sampled $::qa -10 4600] tp q
    set r [qwin_measure $::cr $::cf $tp $q 0.7]
    lmap k {rise_first_ps rise_first_up_ps rise_first_down_ps rise_settle_ps rise_settle_up_ps rise_settle_down_ps
            fall_first_ps fall_change glitch_min_v up down glitch same edges} {format %g [dict get $r $k]}
} -result {12 33 12 48 48 33 512 0 0.2 1 1 1 1 4}

test qwin-2 {worst picked in either order of the cycles; settle over the cycles in use only} -body {
    lassign [pwl_sampled $::qb -10 4600] tp q
    set r [qwin_measure $::cr $::cf $tp $q 0.7]
    set a [lmap k {rise_first_ps rise_first_up_ps rise_first_down_ps rise_settle_ps rise_settle_up_ps rise_settle_down_ps fall_first_ps} {format %g [dict get $r $k]}]
    lassign [pwl_sampled $::qa -10 4600] tp q
    set u [qwin_measure $::cr $::cf $tp $q 0.7 {1 2}]
    list $a [format %g [dict get $u rise_settle_ps]] [format %g [dict get $u rise_settle_all_ps]]
} -result {{12 33 12 48 48 33 512} 39 48}

test qwin-3 {q that returns to 0 after the falling edge is a change in the low phase} -body {
    # a decision of 1 in each cycle, back to 0 25-45 ps after each falling edge (the flop without its latch)
    set pts {-10 0}
    foreach re $::cr fe $::cf { lappend pts [expr {int($re) + 30}] 0 [expr {int($re) + 50}] 0.7 [expr {int($fe) + 25}] 0.7 [expr {int($fe) + 45}] 0 }
    lassign [pwl_sampled $pts -10 4600] tp q
    set r [qwin_measure $::cr $::cf $tp $q 0.7]
    list [format %g [dict get $r fall_first_ps]] [dict get $r fall_change] [format %.2f [dict get $r fall_dev_v]] [dict get $r up]
} -result {28 4 0.70 4}

test qwin-4 {no q, no clock edges, or q unsettled at a falling edge fails} -body {
    lassign [pwl_sampled $::qa -10 4600] tp q
    set r {}
    lappend r [catch {qwin_measure $::cr $::cf {} {} 0.7}]
    lappend r [catch {qwin_measure {} {} $tp $q 0.7}]
    lappend r [catch {qwin_measure $::cr $::cf $tp [lrange $q 1 end] 0.7}]
    lassign [pwl_sampled {-10 0 30 0 600 0.35 4600 0.35} -10 4600] tp2 q2
    lappend r [catch {qwin_measure $::cr $::cf $tp2 $q2 0.7} m]
    lappend r [string match "*not settled*" $m]
} -result {1 1 1 1 1}

cleanupTests
