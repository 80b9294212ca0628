# pi_dcc_stop.test: tests of benches/pi_dcc_stop.tcl's arithmetic and of the stopping phase sources
# of lib/phase_src.tcl (tcltest): the hold instants and levels, the held source's value (the deck's
# own expression, evaluated), out's cycles and duty, the grid, the settled phase across the wrap,
# the recovery times, the edges of a window, the pulses after the restart, a node's span, and the
# deck's source lines. Known answers tight enough to catch a factor of 2 (a time constant, a held
# level at vdd/2), a swapped edge (high and low pulses, a duty of 0.4 read as 0.6) or a peak taken
# for a trough; garbled or missing inputs must raise an error.
# Run: tclsh tests/all.tcl (or tclsh tests/pi_dcc_stop.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
set ::pi_dcc_stop_no_main 1
source [file join $::root benches pi_dcc_stop.tcl]

namespace eval ::dt {
    variable T 250e-12
    proc near {x want tol} {
        if {![string is double -strict $x]} { return "not a number: $x" }
        if {abs($x - $want) <= $tol} { return ok }
        return "got $x, expected $want +- $tol"
    }
    # the value of a source line (phase_src::line or line_stopped) at time t: its expression is
    # also a Tcl expression once `time` is a number
    proc value {line t} {
        if {![regexp {^\S+ \S+ 0 v = (.*)$} $line -> e]} { error "not a source line: $line" }
        return [expr [string map [list time [format %.15e $t]] $e]]
    }
    # a clock: rises at g + k T + phi + err(k), high for duty(k) T (dicts k -> value; defaults 0, 0.5)
    proc clock {g n phi {err {}} {duty {}}} {
        variable T
        set r {}; set f {}
        for {set k 0} {$k < $n} {incr k} {
            set e [expr {[dict exists $err $k] ? [dict get $err $k] : 0.0}]
            set d [expr {[dict exists $duty $k] ? [dict get $duty $k] : 0.5}]
            set x [expr {$g + $k * $T + $phi + $e}]
            lappend r $x
            lappend f [expr {$x + $d * $T}]
        }
        return [list $r $f]
    }
}

# ---- phase_src::hold_at
test hold-1 {a tenth of a period after ph0 rises: ph7, ph0, ph1, ph2 held high at their peaks, ph3..ph6 low at their troughs} -body {
    set T $dt::T
    set t1 [expr {40 * $T + 0.1 * $T}]
    set lv {}; set ok {}
    for {set k 0} {$k < 8} {incr k} {
        lassign [phase_src::hold_at held $T [expr {$k * $T / 8.0}] $t1] h l
        lappend lv $l
        # at or after t1, within half a period, at a peak (l = 1) or a trough of the phase
        set x [expr {fmod(($h - $k * $T / 8.0) / $T + 10, 1.0)}]
        lappend ok [expr {$h >= $t1 - 1e-18 && $h < $t1 + $T / 2 && abs($x - ($l ? 0.25 : 0.75)) < 1e-9}]
    }
    list [join $lv {}] [join $ok {}]
} -result {11100001 11111111}

test hold-2 {ph0 from t1 = 0.1 T: held at its peak 0.25 T, low at its trough 0.75 T; ph3 held at its trough 0.125 T} -body {
    set T $dt::T
    lassign [phase_src::hold_at held $T 0 [expr {0.1 * $T}]] h1 l1
    lassign [phase_src::hold_at low $T 0 [expr {0.1 * $T}]] h2 l2
    lassign [phase_src::hold_at held $T [expr {3 * $T / 8}] [expr {0.1 * $T}]] h3 l3
    list [dt::near $h1 [expr {0.25 * $T}] 1e-18] $l1 [dt::near $h2 [expr {0.75 * $T}] 1e-18] $l2 [dt::near $h3 [expr {0.125 * $T}] 1e-18] $l3
} -result {ok 1 ok 0 ok 0}

test hold-3 {complementary phases (half a period apart) are held at one instant at opposite levels; an extreme at t1 itself is taken} -body {
    set T $dt::T
    set out {}
    foreach t1 {1.03e-9 1.1e-9 1.17e-9} {
        foreach k {0 1 2 3} {
            lassign [phase_src::hold_at held $T [expr {$k * $T / 8}] $t1] ha la
            lassign [phase_src::hold_at held $T [expr {($k + 4) * $T / 8}] $t1] hb lb
            lappend out [expr {abs($ha - $hb) < 1e-18 && $la != $lb}]
        }
    }
    lassign [phase_src::hold_at held $T 0 [expr {0.25 * $T}]] h l
    list [join $out {}] [dt::near $h [expr {0.25 * $T}] 1e-18] $l
} -result {111111111111 ok 1}

test hold-4 {a bad mode, a period of 0 or a garbled time fails} -body {
    list [catch {phase_src::hold_at frozen 250e-12 0 1e-9}] [catch {phase_src::hold_at held 0 0 1e-9}] \
        [catch {phase_src::hold_at low 250e-12 x 1e-9}] [catch {phase_src::hold_at low 250e-12 0 {}}]
} -result {1 1 1 1}

# ---- phase_src::line_stopped: the deck's expression
test src-1 {held at a peak: vdd over the stop, the free source's value before it and again after it (a stop of 80 periods)} -body {
    set T $dt::T; set vdd 0.7
    set a [phase_src::shape_a $vdd $T]
    set dl [expr {2 * $T / 8}]
    lassign [phase_src::hold_at held $T $dl 1.01e-9] h l
    set ts [expr {80 * $T}]
    set s [phase_src::line_stopped bp2 p2 $vdd $T $a $dl $h $ts]
    set f [phase_src::line bp2 p2 $vdd $T $a $dl]
    list $l [dt::near [dt::value $s 0.95e-9] [dt::value $f 0.95e-9] 1e-9] \
        [dt::near [dt::value $s [expr {$h + 7.3e-9}]] $vdd 1e-6] \
        [dt::near [dt::value $s [expr {$h + $ts + 0.061e-9}]] [dt::value $f [expr {$h + $ts + 0.061e-9}]] 1e-6] \
        [dt::near [dt::value $s [expr {$h + $ts + 0.2e-9}]] [dt::value $f [expr {$h + 0.2e-9}]] 1e-6]
} -result {1 ok ok ok ok}

test src-2 {held at a trough: 0 V; smooth at both ends (1 fs either side within 1 uV)} -body {
    set T $dt::T; set vdd 0.665
    set a [phase_src::shape_a $vdd $T]
    lassign [phase_src::hold_at low $T 0 1.0e-9] h l
    set ts [expr {80 * $T}]
    set s [phase_src::line_stopped bp0 p0 $vdd $T $a 0 $h $ts]
    list $l [dt::near [dt::value $s [expr {$h + 3e-9}]] 0.0 1e-6] \
        [dt::near [dt::value $s [expr {$h - 1e-15}]] [dt::value $s [expr {$h + 1e-15}]] 1e-6] \
        [dt::near [dt::value $s [expr {$h + $ts - 1e-15}]] [dt::value $s [expr {$h + $ts + 1e-15}]] 1e-6]
} -result {0 ok ok ok}

test src-3 {a stop of 0 or a garbled instant fails} -body {
    list [catch {phase_src::line_stopped b p 0.7 250e-12 1.8 0 1e-9 0}] [catch {phase_src::line_stopped b p 0.7 250e-12 1.8 0 x 1e-9}]
} -result {1 1}

# ---- wrap, cycles, grid
test wrap-1 {into [-T/2, T/2)} -body {
    set T $dt::T
    list [dt::near [dcc_stop::wrap [expr {0.6 * $T}] $T] [expr {-0.4 * $T}] 1e-20] \
        [dt::near [dcc_stop::wrap [expr {0.5 * $T}] $T] [expr {-0.5 * $T}] 1e-20] \
        [dt::near [dcc_stop::wrap [expr {-3.2 * $T}] $T] [expr {-0.2 * $T}] 1e-20] [catch {dcc_stop::wrap 1 0}]
} -result {ok ok ok 1}

test cyc-1 {a clock high 100 ps of 250: each cycle's high 100 ps (not the low 150), period 250 ps, the last rise has none} -body {
    lassign [dt::clock 1e-9 5 0 {} {0 0.4 1 0.4 2 0.4 3 0.4 4 0.4}] r f
    set c [dcc_stop::cycles $r $f]
    list [llength $c] [dt::near [lindex $c 2 1] 100e-12 1e-18] [dt::near [lindex $c 2 2] 250e-12 1e-18] [dt::near [lindex $c 0 0] 1e-9 1e-18]
} -result {4 ok ok ok}

test cyc-2 {a fall before the first rise is skipped; two falls (or none) between rises, a non-number or a decreasing list fails} -body {
    lassign [dt::clock 1e-9 4 0] r f
    set c [dcc_stop::cycles $r [concat 0.9e-9 $f]]
    set two [lsort -real [concat $f 1.2e-9]]
    list [llength $c] [catch {dcc_stop::cycles $r $two} m] [string match "*2 falls*" $m] [catch {dcc_stop::cycles $r [lreplace $f 1 1]}] \
        [catch {dcc_stop::cycles {1e-9 x} $f}] [catch {dcc_stop::cycles [lreverse $r] $f}] [catch {dcc_stop::cycles "\{" $f}]
} -result {3 1 1 1 1 1 1}

test grid-1 {edges on a 250 ps grid within 0.04 ps pass, one 0.1 ps off fails; one edge fails} -body {
    set e {}; for {set k 0} {$k < 8} {incr k} { lappend e [expr {1e-9 + $k * 250e-12 + ($k % 2 ? 0.04e-12 : 0)}] }
    set g [dcc_stop::grid $e 250e-12 0.05e-12]
    set bad [lreplace $e 5 5 [expr {[lindex $e 5] + 0.1e-12}]]
    list [dt::near $g 1e-9 1e-20] [catch {dcc_stop::grid $bad 250e-12 0.05e-12}] [catch {dcc_stop::grid {1e-9} 250e-12 0.05e-12}]
} -result {ok 1 1}

# ---- settled
test set-1 {rises 30 ps after the grid, +-1 ps, high 120 ps: phase 30 ps, spread 2 ps, duty 0.48; only the cycles in the window} -body {
    set err {}; for {set k 0} {$k < 20} {incr k} { dict set err $k [expr {$k % 2 ? 1e-12 : -1e-12}] }
    dict set err 15 40e-12
    set duty {}; for {set k 0} {$k < 20} {incr k} { dict set duty $k 0.48 }
    lassign [dt::clock 1e-9 20 30e-12 $err $duty] r f
    set c [dcc_stop::cycles $r $f]
    # cycles 2..9 (cycle 15 is outside)
    set s [dcc_stop::settled $c 1e-9 $dt::T [expr {1e-9 + 2 * $dt::T}] [expr {1e-9 + 10 * $dt::T + 40e-12}]]
    list [dict get $s n] [dt::near [dict get $s phase] 30e-12 1e-16] [dt::near [dict get $s spread] 2e-12 1e-16] \
        [dt::near [dict get $s duty] 0.48 2e-4] [dt::near [dict get $s high] 120e-12 1e-16]
} -result {8 ok ok ok ok}

test set-2 {rises about half a period after the grid, either side of the wrap: the mean is 125 ps (or -125), not 0} -body {
    set err {}; for {set k 0} {$k < 11} {incr k} { dict set err $k [expr {$k % 2 ? 1e-12 : -1e-12}] }
    lassign [dt::clock 1e-9 11 125e-12 $err] r f
    set s [dcc_stop::settled [dcc_stop::cycles $r $f] 1e-9 $dt::T 0 1e-6]
    list [dt::near [expr {abs([dict get $s phase])}] 125e-12 1e-16] [dt::near [dict get $s spread] 2e-12 1e-16]
} -result {ok ok}

test set-3 {fewer than 4 cycles, a garbled cycle or a window that ends before it starts fails} -body {
    lassign [dt::clock 1e-9 10 0] r f
    set c [dcc_stop::cycles $r $f]
    list [catch {dcc_stop::settled $c 1e-9 $dt::T 1e-9 1.5e-9}] [catch {dcc_stop::settled [concat $c {{1 2}}] 1e-9 $dt::T 0 1}] \
        [catch {dcc_stop::settled $c 1e-9 $dt::T 2e-9 1e-9}] [catch {dcc_stop::settled $c x $dt::T 0 1}]
} -result {1 1 1 1}

# ---- errors and recovery: a phase error of 8 ps and a duty error of 0.05 decaying after tr
namespace eval ::dt {
    # tau (s): the phase error's time constant; taud the duty's; n cycles after tr; a bad cycle at kbad
    proc decay {tau taud n {kbad {}}} {
        variable T
        set g 1e-9; set phi 30e-12
        set tr [expr {$g + 20 * $T + $phi - 1e-12}]
        set err {}; set duty {}
        for {set k 0} {$k < 20 + $n} {incr k} {
            set x [expr {($k - 20) * $T}]
            if {$k >= 20} {
                dict set err $k [expr {8e-12 * exp(-$x / $tau)}]
                dict set duty $k [expr {0.5 + 0.05 * exp(-$x / $taud)}]
            }
            if {$kbad ne {} && $k == $kbad} { dict set err $k 0.7e-12 }
        }
        lassign [clock $g [expr {20 + $n}] $phi $err $duty] r f
        set rows [dcc_stop::errors [dcc_stop::cycles $r $f] $g $T $phi]
        return [list $rows [expr {$tr + 1e-12}]]
    }
}
test rec-1 {tau 2 ns (phase) and 1 ns (duty): the phase within 0.5 ps from cycle 23 (5.75 ns after tr), the duty within 1 % from cycle 7 (1.75 ns)} -body {
    lassign [dt::decay 2e-9 1e-9 100] rows tr
    set r [dcc_stop::recovery $rows $tr 0.5e-12 0.01 16]
    list [dict get $r n] [dt::near [dict get $r phase] 5.75e-9 2e-12] [dt::near [dict get $r duty] 1.75e-9 5e-12] [dt::near [dict get $r both] 5.75e-9 2e-12]
} -result {99 ok ok ok}

test rec-2 {tau 4 ns: twice the time constant, the phase from cycle 45 (11.25 ns); a late bad cycle (cycle 60 of the run, 0.7 ps) moves it to cycle 41 after tr} -body {
    lassign [dt::decay 4e-9 1e-9 100] rows tr
    set a [dict get [dcc_stop::recovery $rows $tr 0.5e-12 0.01 16] phase]
    lassign [dt::decay 2e-9 1e-9 100 60] rows tr
    set b [dict get [dcc_stop::recovery $rows $tr 0.5e-12 0.01 16] both]
    list [dt::near $a 11.25e-9 2e-12] [dt::near $b [expr {41 * 250e-12}] 2e-12]
} -result {ok ok}

test rec-3 {too few cycles after the first good one: not recovered (empty); a duty of 0.48 counts, 0.485 - 0.5 = -0.015 does not} -body {
    lassign [dt::decay 2e-9 1e-9 30] rows tr
    set r [dcc_stop::recovery $rows $tr 0.5e-12 0.01 16]
    set low [lmap x $rows {lreplace $x 3 4 0.485 0.0}]
    set r2 [dcc_stop::recovery $low 0 0.5e-12 0.01 4]
    set ok [lmap x $rows {lreplace $x 3 4 0.4905 0.0}]
    set r3 [dcc_stop::recovery $ok 0 0.5e-12 0.01 4]
    list [dict get $r phase] [dt::near [dict get $r duty] 1.75e-9 5e-12] [dict get $r2 duty] [dt::near [dict get $r2 phase] [expr {[lindex $rows 0 0]}] 1e-15] [expr {[dict get $r3 duty] ne {}}]
} -result {{} ok {} ok 1}

test rec-5 {against a settled duty of 0.52: a duty of 0.525 counts, 0.505 does not; against 0.5 the reverse} -body {
    lassign [dt::decay 2e-9 1e-9 30] rows tr
    set a [lmap x $rows {lreplace $x 3 4 0.525 0.0}]
    set b [lmap x $rows {lreplace $x 3 4 0.505 0.0}]
    list [expr {[dict get [dcc_stop::recovery $a 0 0.5e-12 0.01 4 0.52] duty] ne {}}] [dict get [dcc_stop::recovery $b 0 0.5e-12 0.01 4 0.52] duty] \
        [dict get [dcc_stop::recovery $a 0 0.5e-12 0.01 4] duty] [expr {[dict get [dcc_stop::recovery $b 0 0.5e-12 0.01 4] duty] ne {}}] \
        [catch {dcc_stop::recovery $a 0 0.5e-12 0.01 4 x}]
} -result {1 {} {} 1 1}

test rec-4 {garbled rows, a zero tolerance or a bad count fails} -body {
    lassign [dt::decay 2e-9 1e-9 30] rows tr
    list [catch {dcc_stop::recovery [concat $rows {{1 2 3}}] $tr 0.5e-12 0.01 16}] [catch {dcc_stop::recovery $rows $tr 0 0.01 16}] \
        [catch {dcc_stop::recovery $rows $tr 0.5e-12 0.01 0}] [catch {dcc_stop::recovery $rows x 0.5e-12 0.01 16}] \
        [catch {dcc_stop::errors {{1e-9 0 250e-12}} 0 250e-12 0}]
} -result {1 1 1 1 1}

# ---- edges_in, pulses, span
test edge-1 {a window holding 3 rises and 3 falls: counts, least high 40 ps and least low 60 ps (not swapped)} -body {
    set r {1.0e-9 2.0e-9 2.5e-9 3.0e-9 9.0e-9}
    set f {1.2e-9 2.04e-9 2.8e-9 3.4e-9 9.1e-9}
    set e [dcc_stop::edges_in $r $f 1.9e-9 3.5e-9]
    list [dict get $e rises] [dict get $e falls] [dt::near [dict get $e least_high] 40e-12 1e-18] [dt::near [dict get $e least_low] 200e-12 1e-18] \
        [dt::near [dict get [dcc_stop::edges_in {1e-9 1.1e-9} {1.06e-9 1.3e-9} 0 2e-9] least_low] 40e-12 1e-18] \
        [dict get [dcc_stop::edges_in $r $f 4e-9 5e-9] rises] [dict get [dcc_stop::edges_in $r $f 4e-9 5e-9] least_high]
} -result {3 3 ok ok ok 0 {}}

test pul-1 {after tr: high pulses from rises, low pulses from falls, in order} -body {
    set r {1.0e-9 2.0e-9 2.25e-9 2.5e-9}
    set f {1.2e-9 2.09e-9 2.4e-9 2.6e-9}
    set p [dcc_stop::pulses $r $f 1.9e-9]
    list [lmap x [dict get $p high] {format %.0f [expr {$x * 1e12}]}] [lmap x [dict get $p low] {format %.0f [expr {$x * 1e12}]}] \
        [catch {dcc_stop::pulses $r {1 x} 0}]
} -result {{90 150 100} {160 100} 1}

test span-1 {a ramp 0 -> 1 V over 0..10 ns: over [2, 5] ns min 0.2, max 0.5, ends interpolated; a window outside the samples fails} -body {
    set s [dcc_stop::span {0 4e-9 10e-9} {0 0.4 1.0} 2e-9 5e-9]
    list [dt::near [dict get $s min] 0.2 1e-12] [dt::near [dict get $s max] 0.5 1e-12] [dt::near [dict get $s first] 0.2 1e-12] \
        [dt::near [dict get $s last] 0.5 1e-12] [catch {dcc_stop::span {0 1e-9} {0 1} 0 2e-9}] [catch {dcc_stop::span {0 1e-9} {0 x} 0 0.5e-9}] \
        [catch {dcc_stop::span {0 1e-9} {0} 0 0.5e-9}]
} -result {ok ok ok ok 1 1 1}

# ---- the deck: pi_mc's with its eight sources replaced
test deck-1 {mode none is pi_mc's deck as it is; held replaces the eight source lines (ph7, ph0..ph2 high) and nothing else} -body {
    set p [dict create head "* t" vdd 0.7 T 250e-12 codes {0 0} tchange {0 0} tstop 1e-9 tmax 2.5e-12 alters {} listing 0 data x.txt probes {v(out)}]
    set d0 [pi_mc::deck $p]
    lassign [dcc_stop::deck $p none 1.025e-9 20e-9] dn hn
    lassign [dcc_stop::deck $p held 1.025e-9 20e-9] dh hh
    set l0 [split $d0 \n]; set lh [split $dh \n]
    set diff 0; set stopped 0
    foreach a $l0 b $lh { if {$a ne $b} { incr diff; if {[string match "bp* v = *time < *" $b]} { incr stopped } } }
    list [expr {$dn eq $d0}] $hn [llength $l0] [llength $lh] $diff $stopped [join [lmap x $hh {lindex $x 1}] {}]
} -result {1 {} 125 125 8 8 11100001}

test deck-2 {mode en keeps the eight sources and replaces the bias cell's en with a source behind 1 kohm, low from t1 to t1 + ts} -body {
    set p [dict create head "* t" vdd 0.7 T 250e-12 codes {0 0} tchange {0 0} tstop 1e-9 tmax 2.5e-12 alters {} listing 0 data x.txt probes {v(out)}]
    set d0 [pi_mc::deck $p]
    lassign [dcc_stop::deck $p en 1.025e-9 4e-9] de he
    set l0 [split $d0 \n]; set le [split $de \n]
    set gone [lmap a $l0 {expr {$a in $le ? [continue] : $a}}]
    set new [lmap b $le {expr {$b in $l0 ? [continue] : $b}}]
    set pw [lindex $new [lsearch -glob $new "ven *"]]
    regexp {pwl\(([^)]*)\)} $pw -> pts
    list $he $gone [lsearch -inline -glob $new "xbias *"] [lsearch -inline -glob $new "ren *"] [llength $new] \
        [lmap x $pts {format %.4g $x}] [catch {dcc_stop::deck [dict replace $p head "* t\nxbias vdd ibias ibn ipi1 vdd 0 bias"] en 1e-9 4e-9}]
} -result {{} {{xbias vdd ibias ibn ipi1 vdd 0 bias}} {xbias en ibias ibn ipi1 vdd 0 bias} {ren enr en 1k} 3 {0 0.7 1.025e-09 0.7 1.045e-09 0 5.025e-09 0 5.045e-09 0.7} 1}

cleanupTests
