# ring_mc.test: tests of the ring_mc bench's measurement (benches/ring_mc.tcl, tcltest): the phase
# spacing of eight phases on synthetic edges of known answer (one phase moved by 2 ps, the wrap
# ph7 -> ph0, sign and factor checked), the picks of a largest pair and a worst sample (unequal
# values in both orders), the device walk and the seeded draws; a missing, short or garbled input
# must raise an error.
# Run: tclsh tests/all.tcl (or tclsh tests/ring_mc.test). Temporary files: build/test-ring_mc/ alone,
# build/test-measure/ under all.tcl.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
if {[temporaryDirectory] eq [pwd] || [temporaryDirectory] eq $::here} {
    file mkdir [file join $::root build test-ring_mc]
    configure -tmpdir [file join $::root build test-ring_mc]
}
# the bench's procs; its main runs only when the bench is the script that tclsh was given
source [file join $::root benches ring_mc.tcl]

namespace eval ::rt {
    # "ok" when every x is within tol of its want, else a message
    proc nearl {xs wants tol} {
        if {[llength $xs] != [llength $wants]} { return "got [llength $xs] values ($xs), expected [llength $wants]" }
        foreach x $xs w $wants {
            if {![string is double -strict $x] || abs($x - $w) > $tol} { return "got {$xs}, expected {$wants} +- $tol" }
        }
        return ok
    }
    # edges of ph0..ph7 over n periods of T: ph(k) rises at j T + k T/8 + off(k) (j = 0..n-1, and
    # ph0 once more at n T + off(0)); moves: a dict k -> offset in s
    proc edges {T n {moves {}}} {
        set out {}
        for {set k 0} {$k < 8} {incr k} {
            set off [expr {[dict exists $moves $k] ? [dict get $moves $k] : 0.0}]
            set l {}
            set last [expr {$k == 0 ? $n : $n - 1}]
            for {set j 0} {$j <= $last} {incr j} { lappend l [expr {$j * $T + $k * $T / 8.0 + $off}] }
            lappend out $l
        }
        return $out
    }
    proc ps {l} { lmap x $l {expr {$x * 1e12}} }
}

# ---- spacing: known answers ----

test spacing-1.1 {ideal phases: every error zero, f = 1/T} -body {
    set r [ring_mc::spacing [rt::edges 250e-12 3] -1e-12 1e-9]
    list [rt::nearl [rt::ps [dict get $r errs]] {0 0 0 0 0 0 0 0} 1e-6] \
         [rt::nearl [list [expr {[dict get $r f] / 1e9}]] {4.0} 1e-9] [dict get $r nper]
} -result {ok ok 3}

test spacing-1.2 {ph3 late by 2 ps: pair ph2->ph3 +2 ps, ph3->ph4 -2 ps, the others 0} -body {
    rt::nearl [rt::ps [dict get [ring_mc::spacing [rt::edges 250e-12 3 {3 2e-12}] -1e-12 1e-9] errs]] \
        {0 0 2 -2 0 0 0 0} 1e-6
} -result ok

test spacing-1.3 {ph3 early by 2 ps: the signs turn} -body {
    rt::nearl [rt::ps [dict get [ring_mc::spacing [rt::edges 250e-12 3 {3 -2e-12}] -1e-12 1e-9] errs]] \
        {0 0 -2 2 0 0 0 0} 1e-6
} -result ok

test spacing-1.4 {ph0 late by 2 ps: the wrap ph7 -> next ph0 is +2 ps, ph0 -> ph1 -2 ps} -body {
    rt::nearl [rt::ps [dict get [ring_mc::spacing [rt::edges 250e-12 3 {0 2e-12}] 0 1e-9] errs]] \
        {-2 0 0 0 0 0 0 2} 1e-6
} -result ok

test spacing-1.5 {ph7 late by 2 ps: pair ph6->ph7 +2 ps, the wrap ph7->ph0 -2 ps} -body {
    rt::nearl [rt::ps [dict get [ring_mc::spacing [rt::edges 250e-12 2 {7 2e-12}] -1e-12 1e-9] errs]] \
        {0 0 0 0 0 0 2 -2} 1e-6
} -result ok

test spacing-1.6 {another period (200 ps) with a 1 ps move: T/8 is taken from the period, not a constant} -body {
    set r [ring_mc::spacing [rt::edges 200e-12 2 {5 1e-12}] -1e-12 1e-9]
    list [rt::nearl [rt::ps [dict get $r errs]] {0 0 0 0 1 -1 0 0} 1e-6] \
         [rt::nearl [list [expr {[dict get $r T] * 1e12}]] {200} 1e-6]
} -result {ok ok}

test spacing-1.7 {the errors are the mean over the periods; spread is their range} -body {
    # ph3 late by 2 ps in the first of two periods only
    set e [rt::edges 250e-12 2]
    lset e 3 0 [expr {[lindex $e 3 0] + 2e-12}]
    set r [ring_mc::spacing $e -1e-12 1e-9]
    list [rt::nearl [rt::ps [dict get $r errs]] {0 0 1 -1 0 0 0 0} 1e-6] \
         [rt::nearl [list [expr {[dict get $r spread] * 1e12}]] {2} 1e-6]
} -result {ok ok}

test spacing-1.8 {the window picks the periods: edges outside it are left out} -body {
    # the first period has ph3 late by 5 ps; the window starts at the second ph0 edge
    set e [rt::edges 250e-12 3]
    lset e 3 0 [expr {[lindex $e 3 0] + 5e-12}]
    set r [ring_mc::spacing $e 249e-12 1e-9]
    list [rt::nearl [rt::ps [dict get $r errs]] {0 0 0 0 0 0 0 0} 1e-6] [dict get $r nper]
} -result {ok 2}

test spacing-1.9 {the eight errors sum to zero whatever the moves} -body {
    set r [ring_mc::spacing [rt::edges 250e-12 2 {1 1.3e-12 4 -0.7e-12 6 2.2e-12}] -1e-12 1e-9]
    expr {abs([tcl::mathop::+ {*}[dict get $r errs]]) < 1e-18}
} -result 1

# ---- spacing: failures ----

test spacing-2.1 {ph3 and ph4 swapped: out of order fails} -body {
    set e [rt::edges 250e-12 2]
    set a [lindex $e 3]; lset e 3 [lindex $e 4]; lset e 4 $a
    ring_mc::spacing $e -1e-12 1e-9
} -returnCodes error -match glob -result {*ph4 rises before ph3*}

test spacing-2.2 {seven lists fail} -body {
    ring_mc::spacing [lrange [rt::edges 250e-12 2] 0 6] -1e-12 1e-9
} -returnCodes error -match glob -result {*eight edge lists*}

test spacing-2.3 {a phase missing an edge in a period fails} -body {
    set e [rt::edges 250e-12 3]
    lset e 5 [lreplace [lindex $e 5] 1 1]
    ring_mc::spacing $e -1e-12 1e-9
} -returnCodes error -match glob -result {*ph5 has 0 edges*}

test spacing-2.4 {a phase with two edges in a period fails} -body {
    set e [rt::edges 250e-12 2]
    lset e 2 [lsort -real [concat [lindex $e 2] 80e-12]]
    ring_mc::spacing $e -1e-12 1e-9
} -returnCodes error -match glob -result {*ph2 has 2 edges*}

test spacing-2.5 {one ph0 edge in the window fails} -body {
    ring_mc::spacing [rt::edges 250e-12 3] 200e-12 400e-12
} -returnCodes error -match glob -result {*1 ph0 edge(s)*}

test spacing-2.6 {a garbled edge fails} -body {
    set e [rt::edges 250e-12 2]
    lset e 6 1 12x-3
    ring_mc::spacing $e -1e-12 1e-9
} -returnCodes error -match glob -result {*ph6: edge is not a number*}

test spacing-2.7 {edges not increasing fail} -body {
    set e [rt::edges 250e-12 2]
    lset e 1 [lreverse [lindex $e 1]]
    ring_mc::spacing $e -1e-12 1e-9
} -returnCodes error -match glob -result {*ph1: edges not strictly increasing*}

test spacing-2.8 {an empty window and a garbled bound fail} -body {
    list [catch {ring_mc::spacing [rt::edges 250e-12 2] 1e-9 0} m1] [catch {ring_mc::spacing [rt::edges 250e-12 2] x 1e-9} m2]
} -result {1 1}

# ---- window: from a wrdata file to the spacing ----

# a wrdata file (paired form) of ph0..ph7 as smooth square waves of period T, 0..vdd, ph(k) delayed
# by k T/8 + off(k), sampled every dt
proc ::rt::wrdata {path T n dt vdd {moves {}}} {
    set pi [expr {acos(-1.0)}]
    set fh [open $path w]
    for {set t 0.0} {$t <= $n * $T} {set t [expr {$t + $dt}]} {
        set row {}
        for {set k 0} {$k < 8} {incr k} {
            set off [expr {[dict exists $moves $k] ? [dict get $moves $k] : 0.0}]
            # rises through vdd/2 at t = k T/8 + off + j T
            set ph [expr {2 * $pi * ($t - $k * $T / 8.0 - $off) / $T}]
            lappend row [format %.9e $t] [format %.6e [expr {$vdd / 2 * (1 + tanh(4 * sin($ph)))}]]
        }
        puts $fh [join $row " "]
    }
    close $fh
    return $path
}

test window-1.1 {a file with ph6 late by 2 ps: the errors read back, within the sampling's error} -body {
    set p [rt::wrdata [file join [temporaryDirectory] w1.txt] 250e-12 4 0.5e-12 0.7 {6 2e-12}]
    set r [ring_mc::window $p 0.7 100e-12 2]
    list [rt::nearl [rt::ps [dict get $r errs]] {0 0 0 0 0 2 -2 0} 0.01] [dict get $r nper]
} -result {ok 2}

test window-2.1 {too few ph0 edges after the settling time fail} -body {
    set p [rt::wrdata [file join [temporaryDirectory] w2.txt] 250e-12 2 1e-12 0.7]
    ring_mc::window $p 0.7 300e-12 2
} -returnCodes error -match glob -result {*ph0 edges after*needed*}

test window-2.2 {a file of seven vectors fails} -body {
    set p [file join [temporaryDirectory] w3.txt]
    set fh [open $p w]
    for {set i 0} {$i < 5} {incr i} { puts $fh [join [lrepeat 7 "$i.0e-12 0.1"] " "] }
    close $fh
    ring_mc::window $p 0.7 0 2
} -returnCodes error -match glob -result {*not ph0..ph7*}

test window-2.3 {a missing file fails} -body {
    ring_mc::window [file join [temporaryDirectory] none.txt] 0.7 0 2
} -returnCodes error -match glob -result {*no such file*}

# ---- the largest pair, the worst sample ----

test largest-1.1 {the largest |error| and its pair, a negative one included, in both orders} -body {
    list [ring_mc::largest {1e-12 -3e-12 2e-12 0 0 0 0 0}] [ring_mc::largest {0 0 0 0 0 2e-12 -3e-12 1e-12}]
} -result {{1 3e-12} {6 3e-12}}

test largest-2.1 {no error or a garbled one fails} -body {
    list [catch {ring_mc::largest {}}] [catch {ring_mc::largest {1e-12 abc}}]
} -result {1 1}

test worst-1.1 {the worst of unequal samples, in both orders} -body {
    list [ring_mc::worst {{1 2.0e-12} {2 2.5e-12} {3 1.0e-12}}] [ring_mc::worst {{3 1.0e-12} {2 2.5e-12} {1 2.0e-12}}]
} -result {{2 2.5e-12} {2 2.5e-12}}

test worst-2.1 {no sample or a garbled one fails} -body {
    list [catch {ring_mc::worst {}}] [catch {ring_mc::worst {{1 2e-12} {2}}}] [catch {ring_mc::worst {{1 x}}}]
} -result {1 1 1}

# ---- the device walk and the draws ----

test devices-1.1 {every transistor under the top-level instances, by ngspice's name, in order} -body {
    ring_mc::devices [join {
        "* a test deck"
        ".subckt inv a y vdd vss"
        "Np y a vdd vdd pmos_rvt l=20n nfin=2"
        "Nn y a vss vss nmos_rvt l=20n nfin=2"
        "C1 y vss 1f"
        ".ends inv"
        ".subckt buf a y vdd vss"
        "x1 a m vdd vss inv"
        "X2 m y vdd vss inv"
        ".ends"
        "xb in out vdd 0 buf"
        "xi out o2 vdd 0 inv"
        "vdd vdd 0 0.7"
    } \n]
} -result {n.xb.x1.np n.xb.x1.nn n.xb.x2.np n.xb.x2.nn n.xi.np n.xi.nn}

test devices-2.1 {an instance of an undefined subcircuit fails} -body {
    ring_mc::devices "xb in out vdd 0 nothere"
} -returnCodes error -match glob -result {*nothere, which no .subckt defines*}

test devices-2.2 {a continuation line fails} -body {
    ring_mc::devices ".subckt inv a y\nNp y a vdd vdd pmos_rvt\n+ l=20n nfin=2\n.ends"
} -returnCodes error -match glob -result {*continuation line*}

test rng-1.1 {the same seed gives the same draws; another seed others} -body {
    ring_mc::rng_seed 1001; set a [lmap i {1 2 3} {ring_mc::rng_g}]
    ring_mc::rng_seed 1001; set b [lmap i {1 2 3} {ring_mc::rng_g}]
    ring_mc::rng_seed 1002; set c [lmap i {1 2 3} {ring_mc::rng_g}]
    list [expr {$a eq $b}] [expr {$a ne $c}]
} -result {1 1}

test rng-1.2 {the draws are Gaussian of mean 0 and sigma 1 (20000 draws: a factor of 2 in sigma is caught)} -body {
    ring_mc::rng_seed 7
    set n 20000; set s 0.0; set s2 0.0
    for {set i 0} {$i < $n} {incr i} { set g [ring_mc::rng_g]; set s [expr {$s + $g}]; set s2 [expr {$s2 + $g * $g}] }
    set m [expr {$s / $n}]
    set sd [expr {sqrt($s2 / $n - $m * $m)}]
    list [expr {abs($m) < 0.03}] [expr {abs($sd - 1.0) < 0.03}]
} -result {1 1}

foreach f {w1.txt w2.txt w3.txt} { file delete -force [file join [temporaryDirectory] $f] }
cleanupTests
