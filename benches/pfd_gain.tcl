# pfd_gain.tcl: design aid for the phase detector and charge pump's transfer characteristic, the net
# charge a reference cycle against the phase offset (plain Tcl driving ngspice through
# lib/bench.tcl). Not a signoff bench: no row reads it, signoff never runs it.
#
# What it runs, at one corner (its own header, as benches/cp_window.tcl builds one: the kit's model
# card of the corner from $PDK_ROOT/asap7, .temp, and .param rscale cscale cwire):
#   the deck: pfd (build/netlist/pfd.spice, pre low), cp (cp.spice) at the pump code of the corner
#   (icp3..0 = the code in binary), its ibias from the `bias` cell (bias.spice, en high, its lane
#   outputs ipi0, ipi1 into nmos_lvt nfin 8 diodes), its out pin through a 0 V source (the
#   ammeter vam) onto vc, the filter's node, which carries the loop filter lpf (lpf.spice: R1, C1,
#   C2 and its own two wire capacitors), wired as spice/guphi_pll.spice wires them (one vdd). The
#   wire load cwire reaches every cell's own wire capacitors through the .param.
#   ref and fb: each from a source of 20 ps edges at 500 MHz, half the period high, through
#   50 x rscale ohm into two kit inverters (nfin 2/3, then 4/6, cwire on the first one's output),
#   the reference driver of benches/loop.tcl, on a supply of their own; fb's rising edge dt later
#   than ref's (piecewise-linear sources, so that dt can change from cycle to cycle).
#   vc and C1's node (vc1) start at the operating point vc* (.ic: the operating point solved
#   with them held, then released). During each pulse the pump drives the real, free filter (its
#   ripple included). Between the pulses, 0.5 to 0.9 ns after each reference edge, when both
#   switches have long been idle, a bench conductance of 0.1 S (a B source, exactly zero outside
#   that window; -restore 0 leaves it out) brings vc back to vc*: without it the charge of the
#   earlier cycles moved vc by up to about 1 mV over a run, and the charge a cycle moves with vc by
#   about 1.5 aC/mV, which put steps of 1.5 to 4 aC into Q where one run of the sweep ended and the
#   next began (a 0.5 ps step of dt is 9 aC at ss). With it vc starts every pulse within 0.01 uV of
#   vc*, as in a locked loop, whose net charge a cycle is zero.
#   The points of the sweep run in chunks of up to CHUNK (default 12) in one transient each: WARM
#   cycles (default 1) at the first point's dt, not measured, then each point's dt for HOLD cycles
#   (default 1), of which the last NMEAS (default 1) are measured. Checked at ss with the wire
#   doubled (2026-12-22): a point's first cycle after a jump of 20 ps in dt differs from its second
#   by at most 0.04 aC, so one cycle a point serves. dt = 0 in a run of its own without the
#   restore (6 cycles from vc*, pulse sources): its first cycle -0.0434 fC against the sweep's
#   -0.04355, its later ones moving by 0.06 aC a cycle as vc moved.
#   The transient: trap, the maximum step -step (default 0.5 ps) over the whole run, -reltol
#   (default 1e-3), chgtol 1e-16. One ngspice process at a time, one thread. At tt the operating
#   point of the deck with the pfd in it does not converge at reltol 1e-4 or 2e-4 (gmin and source
#   stepping fail; 5e-4 and 1e-3 converge); at ss (wire doubled, 2.5 and 10 ps) 1e-4 and 1e-3 gave
#   Q within 0.001 aC, the widths within 0.001 ps, and a step of 0.25 ps in place of 0.5 moved Q by
#   at most 0.012 aC and the widths by 0.003 ps (2026-12-22).
#   Icp: a DC operating point of four copies of bias + cp, out held at vc* by a source, the
#   switches static (up alone, dn alone, both on, both off; rshunt 1e12 as cp_window.tcl). Its
#   operating point by steps (bench::ngspice_op_steps: a singular matrix at the cold start is
#   accepted where gmin or source stepping then completes, any other error fails): at ss, code 5,
#   vc* 0.357 V, the wire doubled, the first Newton iteration met a singular matrix (node
#   xcpup.icpb0) that dynamic gmin stepping passed, and bench::ngspice, which fails on any singular
#   matrix, stopped the run there (2026-12-23).
# Figures (a cycle runs from 1.05 ns before a reference edge at the pfd's inputs to 0.95 ns after):
#   dt_in_ps      = fb's rising edge less ref's at the pfd's inputs (vdd/2 crossings), the mean over
#                   the measured cycles: the phase offset (positive: fb late, up the wider pulse)
#   q_fc          = the net charge into vc a cycle: the change of the filter's stored charge
#                   (C2 + Cw1) dv(vc) + (C1 + Cw2) dv(vc1) from the cycle's start to 0.45 ns after its
#                   edge (before the restoring window; the whole cycle with -restore 0), the mean
#                   over the measured cycles (C1 = 30p cscale, C2 = 1.8p cscale, Cw1 = Cw2 = cwire)
#   q_int_fc      = the integral of the ammeter's current over the whole cycle (trapezoids on
#                   ngspice's own time points), a check: it adds the charge that the pump's own out
#                   node takes as vc is restored (about 0.04 % of Q)
#   q_spread_fc   = the largest less the smallest measured cycle's charge (0 with one cycle)
#   q_first_fc    = the charge of the point's first cycle (the memory of the previous point's dt)
#   up_w_ps, dn_w_ps = the mean widths of up and dn (vdd/2 to vdd/2), wdiff_ps their difference
#   icp_ua        = (Iup + Idn)/2 from the DC run at vc*; iup_ua, idn_ua, both_na (net current
#                   into vc with both on), off_na (both off)
#   q_over_icp_ps = q_fc / Icp (the phase offset a linear pump would need for that charge)
#   gain          = the local slope dQ/d(dt_in) over Icp: (Q(i+1) - Q(i-1)) / (dt(i+1) - dt(i-1))
#                   at each inner point of the grid (one-sided at the ends); 1 for a linear pump
#   dt0_ps        = the dt_in at which Q crosses zero (linear between points; each crossing):
#                   the static phase error that the pfd and pump alone give
#   q0_fc         = Q at dt_in = 0 (linear between the points either side), q0_over_icp_ps
#   secant_gain   = Q's secant over the whole grid, over Icp
#   band          = each range of dt_in over which the gain stays below -band (default 0.5), with
#                   the least gain in it (no line: none)
# Output: build/pfd_gain/CORNER (CORNER_cwireNpNN where -cwire is not 0.15 fF; _TAG with -tag):
#   pfd_gain.csv (dt_ps, dt_in_ps, q_fc, q_over_icp_ps, gain, q_int_fc, q_spread_fc, q_first_fc,
#   up_w_ps, dn_w_ps, wdiff_ps), cycles.csv (every cycle of every run, measured or not, with vc at
#   its start less vc*), summary.txt (the figures above, the command, date, commit and CPU time),
#   and each run's deck and log (run_DT0_DT1.*; its waveform too with -keep 1).
# Usage: tclsh benches/pfd_gain.tcl ?-corner tt|ss? ?-cwire 0.15e-15? ?-dts coarse|fine|both|{-20 -19 ...}?
#        ?-order up|down? ?-step 0.5e-12? ?-reltol 1e-3? ?-hold 1? ?-nmeas 1? ?-warm 1? ?-chunk 12?
#        ?-restore 1? ?-code N? ?-vc V? ?-dir build/pfd_gain? ?-tag NAME? ?-keep 0|1? ?-reuse 0|1?
#        ?-band 0.5?
#   -dts coarse: -20..20 ps every 1 ps; fine: -4..16 ps every 0.5 ps; both (default): their union
#   (61 points, about 7.5 CPU minutes at ss). -order down runs the sweep from its top (a check for
#   hysteresis). -reuse 1 (with -keep 1): a run whose deck in the folder is the same text and whose
#   log reached its end is not run again (its waveform is read again).
# Corners as the specification's: tt 0.700 V 25 C rscale 1.0 cscale 1.0, pump code 4, vc* 0.351 V;
# ss 0.665 V 100 C 1.2 1.1, code 5, vc* 0.3124 V (the pump code of the band the loop bench's search
# chooses, and its control voltage at lock); ff 0.735 V 0 C 0.8 0.9 with -code and -vc given.
# tests/pfd_gain.test sources this file with ::pfd_gain_test set, to test its procs without a run.
#
# Results (2026-12-22, the cells of commit 03369c6, one ngspice process at a time beside other jobs):
#   run (tclsh benches/pfd_gain.tcl ...)       Icp uA  Q(0) fC  Q(0)/Icp ps  zero at ps  gain at -10/-5/0/+5/+10/+15 ps    gain min..max   CPU s
#   -corner ss -cwire 0.30e-15 -dts both (a)  18.008  -0.0436    -2.42        +2.36   1.020/1.023/1.025/1.026/1.027/1.023  0.995..1.031    447
#   -corner ss -dts coarse (a)                 18.008  -0.0466    -2.59        +2.50   1.027/1.035/1.036/1.034/1.027/1.020  0.996..1.037    298
#   -corner tt -dts both                       18.817  -0.2339   -12.43       +12.17   1.025/1.043/1.039/1.021/1.012/1.005  0.996..1.050    433
#   (2026-12-23 11:14-11:19 UTC, the tree of 315b2c4 with this operating point by steps; ss, code 5, one process beside two
#   model runs; -dts "0 5 10 14 15 16 17 18 20" at 0.357 and 0.3603 V, "-2 0 2 3 4 5" at 0.3124 V)
#   -cwire 0.30e-15 -vc 0.3124                 18.008  -0.0435    -2.42        +2.355                                                   47
#   -cwire 0.30e-15 -vc 0.357                  17.986  -0.2973   -16.53       +16.311  gain 1.022 at 0, 1.004 at 15 ps                  66
#   -cwire 0.30e-15 -vc 0.3603                 17.984  -0.3171   -17.64       +17.437                                                   66
#   -vc 0.3124 (0.15 fF)                       18.008  -0.0466    -2.59        +2.498                                                   46
#   -vc 0.357 (0.15 fF)                        17.986  -0.2774   -15.42       +15.204                                                   65
#   With the wire doubled the loop locks band 3 at about 0.357 to 0.360 V (count 61 or 62), not at
#   the specified wire's 0.3124 V: give -vc there. The zero moves about 0.31 ps later a mV of vc
#   (0.285 at 0.15 fF); Iup/Idn 18.158/17.859 uA at 0.3124 V, 17.992/17.981 at 0.357 V.
#   (a) at reltol 1e-4, the default then. Pump codes 5 (ss) and 4 (tt); the DC currents Iup/Idn
#   18.158/17.858 uA (ss), 18.842/18.793 uA (tt). up and dn at dt 0: 163.6/162.9 ps wide at ss with
#   the wire doubled, 129.5/128.8 ps at ss, 92.8/92.3 ps at tt.
#   No dead zone and no band of reduced gain from -20 to +20 ps at any of the three: the local slope
#   stays within 0.995 to 1.050 of Icp (its least at the grid's ends), and Q crosses zero once.
#   Checks, ss with the wire doubled: the sweep down from 14 to 6 ps (-order down) within 0.05 aC
#   of the sweep up (no hysteresis); -step 0.25e-12 at 2.5 and 10 ps, above; a first sweep without
#   the restoring conductance read the gain 0.91 to 1.18 by the steps where its runs met (vc
#   wandered by up to about 1 mV within a run), the cause of the restore.
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bench.tcl]
source [file join $root lib measure.tcl]

namespace eval pfdg {}

# ---- measurement procs (tests/pfd_gain.test) ----

# read wrdata output (wr_singlescale, wr_vecnames): a dict column-name -> list, the columns read
# by measure::read_wrdata (which fails on a missing or garbled file, a ragged row, a non-number,
# fewer than two rows), named by the file's header line
proc pfdg::read_wave {path} {
    set cols [measure::read_wrdata $path]
    set f [open $path r]; gets $f head; close $f
    set names [regexp -all -inline {\S+} $head]
    if {[llength $names] != [llength $cols]} {
        error "pfdg: $path: [llength $names] names in the header, [llength $cols] columns"
    }
    set out [dict create]
    foreach n $names c $cols { dict set out $n $c }
    return $out
}

# index i of the last time point with ts(i) <= t (ts increasing); t outside the wave is an error
proc pfdg::index_at {ts t} {
    set n [llength $ts]
    if {$n < 2 || $t < [lindex $ts 0] || $t > [lindex $ts end]} {
        error "pfdg: time $t outside the wave ([lindex $ts 0] .. [lindex $ts end])"
    }
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $ts $m] <= $t} { set lo $m } else { set hi $m }
    }
    return $lo
}

# the value at time t, linear between time points
proc pfdg::at {ts vs t} {
    set i [pfdg::index_at $ts $t]
    set t0 [lindex $ts $i]; set t1 [lindex $ts [expr {$i + 1}]]
    set v0 [lindex $vs $i]; set v1 [lindex $vs [expr {$i + 1}]]
    if {$t1 <= $t0} { error "pfdg: time not increasing at $t0" }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# the integral of vs over [ta, tb] by trapezoids on the wave's own points (ends interpolated)
proc pfdg::integ {ts vs ta tb} {
    if {$tb <= $ta} { error "pfdg: empty interval $ta .. $tb" }
    set ia [pfdg::index_at $ts $ta]; set ib [pfdg::index_at $ts $tb]
    set s 0.0
    set tp $ta; set vp [pfdg::at $ts $vs $ta]
    for {set i [expr {$ia + 1}]} {$i <= $ib} {incr i} {
        set t [lindex $ts $i]; set v [lindex $vs $i]
        set s [expr {$s + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t; set vp $v
    }
    set v [pfdg::at $ts $vs $tb]
    return [expr {$s + 0.5 * ($v + $vp) * ($tb - $tp)}]
}

# the crossings of level th in [ta, tb): a list of {time dir}, dir 1 rising, -1 falling
proc pfdg::crossings {ts vs th ta tb} {
    set out {}
    set i [pfdg::index_at $ts $ta]; set ib [pfdg::index_at $ts $tb]
    set tp [lindex $ts $i]; set vp [lindex $vs $i]
    for {incr i} {$i <= $ib + 1 && $i < [llength $ts]} {incr i} {
        set t [lindex $ts $i]; set v [lindex $vs $i]
        if {($vp < $th && $v >= $th) || ($vp >= $th && $v < $th)} {
            set tc [expr {$tp + ($th - $vp) * ($t - $tp) / ($v - $vp)}]
            if {$tc >= $ta && $tc < $tb} { lappend out [list $tc [expr {$v >= $th ? 1 : -1}]] }
        }
        set tp $t; set vp $v
    }
    return $out
}

# the first rising crossing in [ta, tb) and the falling one after it: {rise fall}; an error if
# there is none (fall {} when the pulse does not end in the interval)
proc pfdg::pulse {ts vs th ta tb what} {
    set rise {}; set fall {}
    foreach c [pfdg::crossings $ts $vs $th $ta $tb] {
        lassign $c t d
        if {$rise eq {} && $d == 1} { set rise $t; continue }
        if {$rise ne {} && $d == -1} { set fall $t; break }
    }
    if {$rise eq {}} { error "pfdg: no rising edge of $what in [format %.4g $ta] .. [format %.4g $tb] s" }
    return [list $rise $fall]
}

# Each cycle's figures from a wave (a dict of columns: time, v(vc), v(vc1), i(vam), v(ref),
# v(fb), v(up), v(dn)), between the cycle bounds tb (times, increasing), with the two capacitances
# (cvc: on vc, cn1: on C1's node) and the logic threshold th. i(vam): the ammeter's current,
# positive from the pump into vc. tw: {} (the stored charge over each whole cycle) or one window
# {start end} a cycle, inside it, over which the stored charge is taken (where something else
# reaches the filter outside the windows). Returns a list, one dict a cycle: q (the change of the
# stored charge over the cycle or its window, C), q_int (the ammeter's integral over the cycle, C),
# dt_in (fb's rising edge less ref's, s), up_w, dn_w (the widths of up and dn, s), vc0 (v(vc) at
# the window's start). A cycle without an edge of ref, fb, up or dn, or a pulse of up or dn that
# does not end in its cycle, or a window outside its cycle, is an error.
proc pfdg::cycles {cols tb cvc cn1 th {tw {}}} {
    foreach k {time v(vc) v(vc1) i(vam) v(ref) v(fb) v(up) v(dn)} {
        if {![dict exists $cols $k]} { error "pfdg: the wave has no column $k" }
    }
    set ts [dict get $cols time]
    if {[llength $tb] < 2} { error "pfdg: fewer than two cycle bounds" }
    for {set i 1} {$i < [llength $ts]} {incr i} {
        if {[lindex $ts $i] <= [lindex $ts [expr {$i - 1}]]} { error "pfdg: time not increasing at point $i" }
    }
    set vc [dict get $cols v(vc)]; set n1 [dict get $cols v(vc1)]; set iam [dict get $cols i(vam)]
    if {$tw eq {}} { foreach ta [lrange $tb 0 end-1] tb1 [lrange $tb 1 end] { lappend tw [list $ta $tb1] } }
    if {[llength $tw] != [llength $tb] - 1} { error "pfdg: [llength $tw] windows for [expr {[llength $tb] - 1}] cycles" }
    set out {}
    foreach ta [lrange $tb 0 end-1] tb1 [lrange $tb 1 end] w $tw {
        lassign $w wa wb
        if {![string is double -strict $wa] || ![string is double -strict $wb] || $wa < $ta || $wb > $tb1 || $wb <= $wa} {
            error "pfdg: window {$w} not inside its cycle [format %.4g $ta] .. [format %.4g $tb1] s"
        }
        set q [expr {$cvc * ([pfdg::at $ts $vc $wb] - [pfdg::at $ts $vc $wa]) + $cn1 * ([pfdg::at $ts $n1 $wb] - [pfdg::at $ts $n1 $wa])}]
        set r [lindex [pfdg::pulse $ts [dict get $cols v(ref)] $th $ta $tb1 ref] 0]
        set f [lindex [pfdg::pulse $ts [dict get $cols v(fb)] $th $ta $tb1 fb] 0]
        set d [dict create q $q q_int [pfdg::integ $ts $iam $ta $tb1] dt_in [expr {$f - $r}] vc0 [pfdg::at $ts $vc $wa]]
        foreach s {up dn} {
            lassign [pfdg::pulse $ts [dict get $cols v($s)] $th $ta $tb1 $s] a b
            if {$b eq {}} { error "pfdg: $s does not fall in [format %.4g $ta] .. [format %.4g $tb1] s" }
            dict set d ${s}_w [expr {$b - $a}]
        }
        lappend out $d
    }
    return $out
}

# The mean of each figure over a list of cycles (pfdg::cycles), and q_spread: the largest less the
# smallest cycle's q
proc pfdg::mean_of {cyc} {
    if {![llength $cyc]} { error "pfdg: no cycles to average" }
    set out [dict create]
    foreach k {q q_int dt_in up_w dn_w vc0} {
        set xs [lmap d $cyc { dict get $d $k }]
        dict set out $k [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    }
    set qs [lmap d $cyc { dict get $d q }]
    dict set out q_spread [expr {[tcl::mathfunc::max {*}$qs] - [tcl::mathfunc::min {*}$qs]}]
    return $out
}

# local slopes of ys against xs (xs strictly increasing, at least two points): central differences
# over the two neighbours at inner points, one-sided at the ends
proc pfdg::slopes {xs ys} {
    set n [llength $xs]
    if {$n < 2 || [llength $ys] != $n} { error "pfdg: slopes of [llength $xs] x and [llength $ys] y" }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} { error "pfdg: x not increasing at [lindex $xs $i]" }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$i == 0 ? 0 : $i - 1}]; set b [expr {$i == $n - 1 ? $n - 1 : $i + 1}]
        lappend out [expr {double([lindex $ys $b] - [lindex $ys $a]) / ([lindex $xs $b] - [lindex $xs $a])}]
    }
    return $out
}

# the x at which ys crosses the level (linear between points): a list, one a crossing
proc pfdg::zeros {xs ys {level 0.0}} {
    set out {}
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]; set x1 [lindex $xs $i]
        set y0 [expr {[lindex $ys [expr {$i - 1}]] - $level}]; set y1 [expr {[lindex $ys $i] - $level}]
        if {$y0 == 0.0} { lappend out $x0; continue }
        if {($y0 < 0) != ($y1 < 0) && $y1 != 0.0} { lappend out [expr {$x0 - $y0 * double($x1 - $x0) / ($y1 - $y0)}] }
    }
    if {[llength $xs] && [lindex $ys end] - $level == 0.0} { lappend out [lindex $xs end] }
    return $out
}

# the runs of consecutive points whose gain is below lim: a list of {x_first x_last least_gain x_least}
proc pfdg::bands {xs gains lim} {
    set out {}; set cur {}
    foreach x $xs g $gains {
        if {$g < $lim} {
            if {$cur eq {}} { set cur [list $x $x $g $x] } else {
                lset cur 1 $x
                if {$g < [lindex $cur 2]} { lset cur 2 $g; lset cur 3 $x }
            }
        } elseif {$cur ne {}} { lappend out $cur; set cur {} }
    }
    if {$cur ne {}} { lappend out $cur }
    return $out
}

# the dt grid in ps from the -dts option
proc pfdg::grid {spec} {
    set coarse {}; for {set k -20} {$k <= 20} {incr k} { lappend coarse [expr {double($k)}] }
    set fine {}; for {set k -8} {$k <= 32} {incr k} { lappend fine [expr {$k * 0.5}] }
    switch -- $spec {
        coarse { set l $coarse }
        fine { set l $fine }
        both { set l [concat $coarse $fine] }
        default {
            foreach x $spec { if {![string is double -strict $x]} { error "pfdg: -dts: not a number: $x" } }
            set l $spec
        }
    }
    return [lsort -real -unique [lmap x $l { expr {double($x)} }]]
}

if {[info exists ::pfd_gain_test]} { return }

# ---- the runs ----
array set opt {-corner ss -cwire 0.15e-15 -dts both -step 0.5e-12 -reltol 1e-3 -hold 1 -nmeas 1
               -warm 1 -chunk 12 -order up -restore 1 -code {} -vc {} -dir build/pfd_gain -tag {} -reuse 0 -keep 0 -band 0.5}
set cmdline "tclsh benches/pfd_gain.tcl $argv"
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "error: unknown option $k"; exit 2 }
    set opt($k) $v
}
if {![info exists env(PDK_ROOT)]} { puts stderr "error: PDK_ROOT is not set"; exit 1 }
set kit [file join $env(PDK_ROOT) asap7]
if {![file exists [file join $kit models osdi bsimcmg.osdi]]} { puts stderr "error: the asap7 kit is not under PDK_ROOT"; exit 1 }
# corner: proc vdd temp rscale cscale code vc*
array set corners {
  tt {TT 0.700 25 1.0 1.0 4 0.351}
  ss {SS 0.665 100 1.2 1.1 5 0.3124}
  ff {FF 0.735 0 0.8 0.9 {} {}}
}
set c $opt(-corner)
if {![info exists corners($c)]} { puts stderr "error: unknown corner $c"; exit 2 }
lassign $corners($c) proc vdd temp rscale cscale code vcs
if {$opt(-code) ne {}} { set code $opt(-code) }
if {$opt(-vc) ne {}} { set vcs $opt(-vc) }
if {$code eq {} || $vcs eq {}} { puts stderr "error: corner $c has no default pump code or vc*: give -code and -vc"; exit 2 }
if {![string is integer -strict $code] || $code < 0 || $code > 15} { puts stderr "error: -code must be 0..15"; exit 2 }
set model [file join $kit models ngspice 7nm_$proc.pm]
if {[catch {pfdg::grid $opt(-dts)} dts]} { puts stderr "error: $dts"; exit 2 }
switch -- $opt(-order) {
    up {}
    down { set dts [lreverse $dts] }
    default { puts stderr "error: -order must be up or down"; exit 2 }
}
set nmeas $opt(-nmeas)
if {$nmeas < 1 || $nmeas > $opt(-hold)} { puts stderr "error: -nmeas must be 1..HOLD"; exit 2 }
if {$opt(-warm) < 0 || $opt(-chunk) < 1} { puts stderr "error: -warm must be at least 0, -chunk at least 1"; exit 2 }
if {$opt(-reuse) && !$opt(-keep)} { puts stderr "error: -reuse 1 needs -keep 1 (the waveforms kept)"; exit 2 }

proc subckt_of {cell} {
    global root
    set f [file join $root build netlist $cell.spice]
    if {![file exists $f]} { puts stderr "error: $f is missing (make netlists)"; exit 1 }
    set fh [open $f]; set txt [read $fh]; close $fh
    # xschem comments out the top .subckt/.ends lines: restore them for a plain ngspice run
    regsub -all -line {^\*\*\.subckt} $txt {.subckt} txt
    regsub -all -line {^\*\*\.ends} $txt {.ends} txt
    regsub -all -line {^\.end$} $txt {} txt
    return $txt
}
set cells [join [lmap x {pfd cp bias lpf} { subckt_of $x }] \n]

set name $c
if {abs($opt(-cwire) - 0.15e-15) > 1e-20} { append name [string map {. p} [format _cwire%.2f [expr {$opt(-cwire) * 1e15}]]] }
if {$opt(-tag) ne {}} { append name _$opt(-tag) }
set dir [file join $root $opt(-dir) $name]
file mkdir $dir
bench::spiceinit $dir

set fref 500e6
set tref [expr {1.0 / $fref}]
set t1 1.1e-9 ;# the first reference edge at the pfd's input, about
set c1 [expr {30e-12 * $cscale}]; set c2 [expr {1.8e-12 * $cscale}]
set cvc [expr {$c2 + $opt(-cwire)}]; set cn1 [expr {$c1 + $opt(-cwire)}]
proc bits {code} { set b {}; for {set k 0} {$k < 4} {incr k} { lappend b [expr {($code >> $k) & 1}] }; return $b }

proc head {title} {
    global model temp rscale cscale opt cells
    return "* $title\n.include $model\n.temp $temp\n.param rscale=$rscale cscale=$cscale cwire=$opt(-cwire)\n$cells"
}
proc code_lines {} {
    global code vdd
    set l {}
    foreach b [bits $code] k {0 1 2 3} { lappend l "vicp$k icp$k 0 [expr {$b * $vdd}]" }
    return [join $l \n]
}

# Icp at vc*: four copies of bias + cp, the switches static, out held at vc*
set f [open [file join $dir icp.sp] w]
puts $f "[head "pfd_gain: pump current at vc*, $c, code $code"]
.option rshunt=1e12
vdd vdd 0 $vdd
ven en 0 $vdd
[code_lines]
vhi hi 0 $vdd
vlo lo 0 0"
foreach s {up dn both off} st {{1 0} {0 1} {1 1} {0 0}} {
    lassign $st u d
    set U [expr {$u ? "hi" : "lo"}]; set UB [expr {$u ? "lo" : "hi"}]
    set D [expr {$d ? "hi" : "lo"}]; set DB [expr {$d ? "lo" : "hi"}]
    puts $f "xb$s en ib$s ip0$s ip1$s vdd 0 bias
nl0$s ip0$s ip0$s 0 0 nmos_lvt l=20n nfin=8
nl1$s ip1$s ip1$s 0 0 nmos_lvt l=20n nfin=8
xcp$s $U $UB $D $DB icp0 icp1 icp2 icp3 ib$s o$s vdd 0 cp
vo$s o$s 0 $vcs"
}
puts $f ".control\nop\nprint i(voup) i(vodn) i(voboth) i(vooff)\n.endc\n.end"
close $f
# the operating point by steps (bench::ngspice_op_steps): at ss, code 5, vc* 0.357 V with the wire
# doubled, ngspice's first Newton iteration meets a singular matrix (cp's code-bit node icpb0, no
# conductance at its cold start) and dynamic gmin stepping completes; a singular matrix that no
# stepping gets past still fails
set log [bench::ngspice_op_steps $dir icp.sp {^i\(vo}]
foreach s {up dn both off} {
    if {![regexp -line "^i\\(vo$s\\)\\s*=\\s*(\\S+)" $log -> i($s)] || ![string is double -strict $i($s)]} {
        puts stderr "error: no current i(vo$s) in [file join $dir icp.log]"; exit 1
    }
}
# i(voX): the current into the source's + node from oX, i.e. what the pump sources into vc
set iup $i(up); set idn [expr {-$i(dn)}]
set icp [expr {($iup + $idn) / 2.0}]
if {$icp <= 0} { puts stderr "error: no pump current at code $code"; exit 1 }
puts [format "note: %s code %d at vc* %.4f V: Iup %.3f uA, Idn %.3f uA, Icp %.3f uA; both on %.2f nA, both off %.3f nA" \
          $c $code $vcs [expr {$iup * 1e6}] [expr {$idn * 1e6}] [expr {$icp * 1e6}] [expr {$i(both) * 1e9}] [expr {$i(off) * 1e9}]]

# The points run in chunks: one transient a chunk of up to CHUNK points; its first WARM cycles
# at the first point's dt (not measured), then each point's dt held for HOLD cycles, of which the
# last NMEAS are measured. fb's edges from a piecewise-linear source: the reference's pulse with
# its rising edge dt later in each cycle.
proc pwl_of {t0s} {
    global vdd tref
    set edge 20e-12
    set l {}
    foreach t $t0s {
        lappend l [format "%.6e 0 %.6e %s %.6e %s %.6e 0" $t [expr {$t + $edge}] $vdd [expr {$t + $tref / 2}] $vdd [expr {$t + $tref / 2 + $edge}]]
    }
    return "pwl(0 0 [join $l { }])"
}
proc chunk_deck {dtlist wave} {
    global vdd tref t1 hold warm vcs opt
    # the drivers' delay (about 50 ps) before the pfd's input
    set td [expr {$t1 - 50e-12}]
    set seq [concat [lrepeat $warm [lindex $dtlist 0]] {*}[lmap x $dtlist { lrepeat $hold $x }]]
    set n [llength $seq]
    set tend [expr {$t1 - 1.05e-9 + $n * $tref + 20e-12}]
    set tr {}; set tf {}; set rst {}; set k 0
    foreach x $seq {
        lappend tr [expr {$td + $k * $tref}]; lappend tf [expr {$td + $k * $tref + $x * 1e-12}]
        set t [expr {$t1 + $k * $tref}]
        lappend rst [format "%.6e 0 %.6e 1 %.6e 1 %.6e 0" [expr {$t + 0.5e-9}] [expr {$t + 0.52e-9}] [expr {$t + 0.88e-9}] [expr {$t + 0.9e-9}]]
        incr k
    }
    if {$opt(-restore)} {
        set restore "* vc back to vc* between the pulses (0.5-0.9 ns after each reference edge; 10 ohm)
vrst rst 0 pwl(0 0 [join $rst { }])
brst vc 0 i = 0.1 * v(rst) * (v(vc) - $vcs)"
    } else { set restore "" }
    set d "[head "pfd_gain: pfd + cp + lpf, dt [join $dtlist { }] ps"]
vdd vdd 0 $vdd
vdrv vdrv 0 $vdd
vpre pre 0 0
ven en 0 $vdd
[code_lines]
xb en ibias ipi0 ipi1 vdd 0 bias
nl0 ipi0 ipi0 0 0 nmos_lvt l=20n nfin=8
nl1 ipi1 ipi1 0 0 nmos_lvt l=20n nfin=8"
    foreach s {ref fb} ts [list $tr $tf] {
        append d "
* $s: source (20 ps edges), 50 ohm, two inverters
v${s}src ${s}s 0 [pwl_of $ts]
r${s}src ${s}s ${s}in {50*rscale}
n${s}1n ${s}1 ${s}in 0 0 nmos_rvt l=20n nfin=2
n${s}1p ${s}1 ${s}in vdrv vdrv pmos_rvt l=20n nfin=3
n${s}2n $s ${s}1 0 0 nmos_rvt l=20n nfin=4
n${s}2p $s ${s}1 vdrv vdrv pmos_rvt l=20n nfin=6
c${s}1 ${s}1 0 {cwire}"
    }
    set vecs "v(vc) v(vc1) i(vam) v(ref) v(fb) v(up) v(dn) v(xcp.dumu) v(xcp.dumd) v(xcp.npu) v(xcp.ndn)"
    append d "
xpfd ref fb pre up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 ibias cpo vdd 0 cp
vam cpo vc 0
xlpf vc vc1 0 lpf
$restore
.ic v(vc)=$vcs v(vc1)=$vcs
.save $vecs
.option method=trap reltol=$opt(-reltol) chgtol=1e-16
.tran $opt(-step) $tend 0 $opt(-step)
.control
run
let tran_end = time\[length(time)-1\]
print tran_end
set wr_singlescale
set wr_vecnames
wrdata $wave $vecs
.endc
.end"
    return [list $d $tend $n]
}

set rows {}
set cpu0 $bench::cpu_s
set t_start [clock seconds]
set hold $opt(-hold); set warm $opt(-warm); set chunk $opt(-chunk)
set all_cycles [open [file join $dir cycles.csv] w]
puts $all_cycles "run,cycle,dt_ps,measured,q_fc,q_int_fc,dt_in_ps,up_w_ps,dn_w_ps,vc0_dev_uv"
set nrun [expr {([llength $dts] + $chunk - 1) / $chunk}]
set per [expr {([llength $dts] + $nrun - 1) / $nrun}]
for {set i0 0} {$i0 < [llength $dts]} {incr i0 $per} {
    set pts [lrange $dts $i0 [expr {$i0 + $per - 1}]]
    set tagp [string map {- m . p} [format "%.2f_%.2f" [lindex $pts 0] [lindex $pts end]]]
    lassign [chunk_deck $pts run_$tagp.txt] deck tend ncy
    set sp [file join $dir run_$tagp.sp]
    set reuse 0
    if {$opt(-reuse) && [file exists $sp] && [file exists [file join $dir run_$tagp.txt]] && [file exists [file join $dir run_$tagp.log]]} {
        set fh [open $sp]; set old [read $fh]; close $fh
        set fh [open [file join $dir run_$tagp.log]]; set oldlog [read $fh]; close $fh
        if {$old eq "$deck\n" && ![catch {bench::check_reached $oldlog $tend $sp}]} { set reuse 1 }
    }
    set cpt 0.0
    if {!$reuse} {
        set fh [open $sp w]; puts $fh $deck; close $fh
        set cpa $bench::cpu_s
        bench::ngspice $dir $sp $tend
        set cpt [expr {$bench::cpu_s - $cpa}]
    }
    set cols [pfdg::read_wave [file join $dir run_$tagp.txt]]
    # cycle bounds: 1.05 ns before each reference edge at the pfd (0.05 ns after the restore);
    # the stored charge's window up to 0.45 ns after the edge (0.05 ns before the next restore)
    set tb {}; set tw {}
    for {set k 0} {$k <= $ncy} {incr k} { lappend tb [expr {$t1 - 1.05e-9 + $k * $tref}] }
    if {$opt(-restore)} {
        foreach ta [lrange $tb 0 end-1] { lappend tw [list $ta [expr {$ta + 1.5e-9}]] }
    }
    set cyc [pfdg::cycles $cols $tb $cvc $cn1 [expr {$vdd / 2.0}] $tw]
    set k $warm
    foreach x $pts {
        set mine [lrange $cyc $k [expr {$k + $hold - 1}]]
        set meas [lrange $mine end-[expr {$nmeas - 1}] end]
        set m [pfdg::mean_of $meas]
        dict set m dt $x
        # memory: the first cycle at this dt against the measured ones (the previous dt's trace)
        dict set m q_first [dict get [lindex $mine 0] q]
        lappend rows $m
        set j 0
        foreach d $mine {
            puts $all_cycles [format "%s,%d,%.2f,%d,%.6f,%.6f,%.4f,%.4f,%.4f,%.3f" run_$tagp [expr {$k + $j}] $x [expr {$j >= $hold - $nmeas}] \
                [expr {[dict get $d q] * 1e15}] [expr {[dict get $d q_int] * 1e15}] [expr {[dict get $d dt_in] * 1e12}] \
                [expr {[dict get $d up_w] * 1e12}] [expr {[dict get $d dn_w] * 1e12}] [expr {([dict get $d vc0] - $vcs) * 1e6}]]
            incr j
        }
        incr k $hold
        puts [format "note: dt %6.2f ps: dt_in %7.3f ps, Q %+.5f fC (ammeter %+.5f; first cycle %+.5f), up %.3f dn %.3f ps, vc - vc* %+.2f uV" \
                  $x [expr {[dict get $m dt_in] * 1e12}] [expr {[dict get $m q] * 1e15}] [expr {[dict get $m q_int] * 1e15}] \
                  [expr {[dict get $m q_first] * 1e15}] [expr {[dict get $m up_w] * 1e12}] [expr {[dict get $m dn_w] * 1e12}] \
                  [expr {([dict get $m vc0] - $vcs) * 1e6}]]
    }
    puts [format "note: run_%s: %d cycles, %d time points, %.1f CPU-s%s" $tagp $ncy [llength [dict get $cols time]] $cpt [expr {$reuse ? " (reused)" : ""}]]
    if {!$opt(-keep)} { file delete [file join $dir run_$tagp.txt] }
    flush stdout
}
close $all_cycles
# the rows in increasing dt (a sweep down ran them the other way)
set rows [lsort -command {apply {{a b} { expr {[dict get $a dt] < [dict get $b dt] ? -1 : [dict get $a dt] > [dict get $b dt]} }}} $rows]

# the characteristic
set xs [lmap r $rows { expr {[dict get $r dt_in] * 1e12} }]
set qs [lmap r $rows { expr {[dict get $r q] * 1e15} }]
set icp_fc_ps [expr {$icp * 1e3}] ;# fC per ps
set gains [lmap s [pfdg::slopes $xs $qs] { expr {$s / $icp_fc_ps} }]
set f [open [file join $dir pfd_gain.csv] w]
puts $f "dt_ps,dt_in_ps,q_fc,q_over_icp_ps,gain,q_int_fc,q_spread_fc,q_first_fc,up_w_ps,dn_w_ps,wdiff_ps"
foreach r $rows x $xs q $qs g $gains {
    puts $f [format "%.2f,%.4f,%.6f,%.4f,%.4f,%.6f,%.6f,%.6f,%.4f,%.4f,%.4f" [dict get $r dt] $x $q [expr {$q / $icp_fc_ps}] $g \
                 [expr {[dict get $r q_int] * 1e15}] [expr {[dict get $r q_spread] * 1e15}] [expr {[dict get $r q_first] * 1e15}] \
                 [expr {[dict get $r up_w] * 1e12}] [expr {[dict get $r dn_w] * 1e12}] \
                 [expr {([dict get $r up_w] - [dict get $r dn_w]) * 1e12}]]
}
close $f
set cpu [expr {$bench::cpu_s - $cpu0}]
set sum {}
lappend sum "# pfd_gain: $cmdline"
lappend sum "# [clock format $t_start -gmt 1 -format {%Y-%m-%d %H:%M}]-[clock format [clock seconds] -gmt 1 -format {%H:%M}] UTC, commit [exec git -C $root rev-parse --short HEAD], [llength $rows] points, [format %.1f $cpu] CPU-s of ngspice (the Icp run included)"
lappend sum [format "pfdg_%s_code = %d" $name $code]
lappend sum [format "pfdg_%s_vc_v = %.4f" $name $vcs]
lappend sum [format "pfdg_%s_icp_ua = %.4f" $name [expr {$icp * 1e6}]]
lappend sum [format "pfdg_%s_iup_ua = %.4f" $name [expr {$iup * 1e6}]]
lappend sum [format "pfdg_%s_idn_ua = %.4f" $name [expr {$idn * 1e6}]]
lappend sum [format "pfdg_%s_both_na = %.3f" $name [expr {$i(both) * 1e9}]]
lappend sum [format "pfdg_%s_off_na = %.4f" $name [expr {$i(off) * 1e9}]]
set z [pfdg::zeros $xs $qs]
if {[lindex $xs 0] <= 0 && [lindex $xs end] >= 0} {
    # Q at dt_in = 0, linear between the points either side
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] >= 0} {
            set xa [lindex $xs [expr {$k - 1}]]; set xb [lindex $xs $k]
            set qa [lindex $qs [expr {$k - 1}]]; set qb [lindex $qs $k]
            set q0 [expr {$qa + ($qb - $qa) * (0 - $xa) / ($xb - $xa)}]
            break
        }
    }
    lappend sum [format "pfdg_%s_q0_fc = %.5f" $name $q0]
    lappend sum [format "pfdg_%s_q0_over_icp_ps = %.3f" $name [expr {$q0 / $icp_fc_ps}]]
}
lappend sum "pfdg_${name}_dt0_ps = [join [lmap x $z { format %.3f $x }] { }]"
foreach b [pfdg::bands $xs $gains $opt(-band)] {
    lassign $b xa xb gmin xmin
    lappend sum [format "pfdg_%s_band = %.3f .. %.3f ps (points with gain < %.2f), least gain %.3f at %.3f ps" $name $xa $xb $opt(-band) $gmin $xmin]
}
if {[llength $xs] > 3} {
    set n [llength $xs]
    lappend sum [format "pfdg_%s_secant_gain = %.4f (Q's secant over %.2f .. %.2f ps, over Icp)" $name \
        [expr {([lindex $qs end] - [lindex $qs 0]) / ([lindex $xs end] - [lindex $xs 0]) / $icp_fc_ps}] [lindex $xs 0] [lindex $xs end]]
}
foreach p {-10 -5 0 5 10 15} {
    set k [lsearch -real -exact [lmap r $rows { dict get $r dt }] $p]
    if {$k >= 0} { lappend sum [format "pfdg_%s_gain_at_%s = %.4f" $name [string map {- m} $p] [lindex $gains $k]] }
}
set f [open [file join $dir summary.txt] w]; puts $f [join $sum \n]; close $f
puts [join $sum \n]
puts "note: [file join $dir pfd_gain.csv]"
