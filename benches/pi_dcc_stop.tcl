# pi_dcc_stop.tcl: the lane when its eight phases stop and restart (a design aid, not a bench of a
# row): `make pi-dcc-stop CORNER=C`, or
#   tclsh benches/pi_dcc_stop.tcl ?-corner tt|ss|ff? ?-modes held,low,none,en? ?-code 0? ?-sample 0?
#        ?-settle 8e-9? ?-nref 8? ?-at 0.1? ?-stop 80? ?-recover 16e-9? ?-tmax 2.5e-12? ?-workers 2?
#        ?-run build/dev/pi_dcc_stop? ?-reuse 0|1?
# from the project's root after `make netlists`.
#
# What is simulated: benches/pi_mc.tcl's deck (pi_mc::deck: one lane from spice/lane.spice, its ibn
# from the transistor bias cell, the eight phases each a smooth ring-like source behind 500 ohm into
# phase_buf, each phase net and out under pi_mc's loads, the retiming latches and pi_out's
# duty-cycle loop started from lib/lane_code.tcl's latch_ic and dcc_ic), the code held at -code
# the whole run, with the eight phase sources replaced by sources that stop (lib/phase_src.tcl
# line_stopped): each one's time argument is held for -stop periods (80: 20 ns at 4 GHz) from the
# instant it reaches an extreme, so that it holds vdd or 0 exactly, entered and left with zero
# slope, and then resumes; as the stop is a whole number of periods, every phase comes back at the
# phase it had before it (its edges on the same 250 ps grid). The stop begins at
# t1 = settle + (nref + at) T, the share -at of a period (0.1 unless given) after ph0's source
# rises; the modes:
#   held  each phase ends the edge it is in and stays at that rail (phase_src::hold_at): ph7, ph0,
#         ph1, ph2 high, ph3..ph6 low, within T/2 after t1 (the pattern of a ring frozen in place)
#   low   each phase stops at its next trough: all eight low within a period after t1 (a ring and
#         its phase buffers whose supply is cut)
#   none  no stop: the same deck run through (the reference for how far the settled phase drifts
#         on its own over the run)
#   en    the phases run on; the bias cell's en (tied high in pi_mc's deck) goes low at t1 for the
#         stop's length and high again, driven as the logic's register drives it (a source behind
#         1 kohm, 20 ps edges): the lane's ibn off and back, the restart en's rise through vdd/2
#         (guphi_ctrl takes en low only in reset and in a kick before lock: rtl/startup_seq.sv; see below)
# Which stop the chip makes: guphi's ring (spice/ring.spice) has no enable of its own; en low
# turns off the bias cell (the pump and both lanes' ibn) and the ring keeps running at the vc that
# the filter holds (spice/guphi_pll.spice's port list), and a band search changes its band with vc
# held at the preset. The ring's nodes stop only when its supply is cut, and then its nodes and
# its buffers' outputs fall low: the mode `low`. `held` stands for a ring that stops with its
# stages at rest (an enable in the ring, or a ring that stalls), with the lane's pattern of four
# adjacent phases high. In both modes the lane keeps its supply and its ibn (en high): what is
# checked is the lane's own loop with no phases, not a lane without bias.
# Nominal devices unless -sample K: then pi_mc's draws for its sample K (seed 1000 + K, delvtrand
# of sigma vt_sigma on every transistor of the deck in pi_mc's walk order: the same deck devices,
# so the same draws), checked against ngspice's expanded listing as pi_mc checks them.
#
# What it measures, from each run's wrdata (out, the eight phases at phase_buf's output, pi_out's
# vc, gp, gn, vcm, rp, rn, the sense filters' da1, da2, db1, db2, and i(vlane)); every proc in
# tests/pi_dcc_stop.test:
#   - out's cycles, each rising crossing of vdd/2 with its next falling one and next rising one
#     (dcc_stop::cycles): high pulse, period, duty = high / period;
#   - the settled state before the stop: the phase of out's rising edge against ph0's rising
#     crossing grid g + n T (g from the reference cycles' ph0 edges, which must lie on that grid
#     within 0.05 ps) and the duty, means over the cycles in [settle, t1 - T] (dcc_stop::settled);
#   - the stop: out's rising and falling edges in [t1 + 2 T, t2 + T/4), where t2 = t1 + stop T:
#     from t1 + T/2 no phase moves until t2 + T/4 (each comes back from an extreme, a quarter period
#     before it crosses vdd/2), and out answers its phases within about 0.26 ns, so any edge there
#     is one that the loop makes with no phase to follow; with their least pulse; the range of vc,
#     gp, gn, vcm, da2, db2 there and their value at the restart;
#   - the restart tr: the first crossing of vdd/2 by any phase after t2. From tr: the widths of the
#     first high and low pulses and the least of each after tr; each cycle's phase error (its rise
#     against g + n T + the settled phase, wrapped into +-T/2) and duty; the recovery times
#     (dcc_stop::recovery): from tr to the first cycle from which every cycle to the run's end has
#     |phase error| <= 0.5 ps (phase), |duty - 0.5| <= 0.01 (duty), both (lane); "not within the
#     run" unless at least 16 cycles (4 ns) follow it; and the duty within 0.01 of its settled value
#     (duty_settled: the loop's own relaxation, whatever its residual error);
#   - the lane's mean supply power running (the reference cycles) and stopped.
# It calls a run a circuit failure (and exits non-zero once every run is measured) when out does
# not toggle after the restart, a pulse after tr is shorter than 0.4 T, vc reaches within 50 mV of
# a rail, or the lane does not recover within 50 ns of tr (the run's end, if shorter: then it is
# run again longer with -recover).
# Each run writes RUN.cir, RUN.log, RUN.txt (wrdata) and RUN.cycles.csv (rise_ns, high_ps,
# period_ps, duty, phase_err_ps; phase_err against the settled phase) in
# build/dev/pi_dcc_stop/CORNER/, runs from -workers ngspice processes side by side (one thread
# each; pi_mc::run_pool), and prints its figures as `name = value` lines, each prefixed with the run.
#
# Cost: 46.3 ns of simulated time a run at the defaults (8 ns of settling from dcc_ic, 8 reference
# cycles, the 20 ns stop, 16 ns after it), 811 transistors, a maximum step of 2.5 ps (pi_mc's: 5 ps
# stops its decks), which binds on nearly every step (18,524 points a run): 197 to 216 CPU s a run
# with the phases stopped, 247 to 272 s with none (the runs below, two side by side).
#
# Results (tclsh benches/pi_dcc_stop.tcl -corner C -modes held,low,none -recover 16e-9, nominal,
# code 0; -corner ss -modes held,low -sample 27; at tt also -stop 82, 84, 86 with -run
# build/dev/pi_dcc_stop_nN; 2026-12-21 23:22 to 2026-12-22 00:09 UTC, 61 CPU minutes in all; the
# table in docs/failures/2026-12-21-pi-dcc-stopped-phases.md): with the phases stopped the loop
# runs as a relaxation oscillator, vc swinging about 0.1 V peak to peak about the slicer's static
# threshold (up to 0.14 V from its running value on the first swing; 0.32 to 0.64 V over every run)
# and out toggling with pulses of 0.73 ns or more (7 to 13 rising edges in the 20 ns); it runs free of the restart, so the first pulses after it are as short as
# chance makes them: 50.3 ps (tt, low), 55.8 ps (tt, held), 75.5 ps (ss, held), 93.4 ps (ss, seed
# 1027), under 0.4 T; ff's least was 112.0 ps at this one stop length. The rising edge is within
# 0.5 ps of its settled phase 2.4 to 7.7 ns after the restart, the duty within 1 % of 50 % 2.1 to
# 10.2 ns after it (seed 1027 settles at 0.518, so never; within 0.01 of its own duty after 4.9
# and 5.2 ns). Without a stop (`none`) the edge stays within 0.5 ps and the duty constant over the
# run at every corner. Settled, code 0: out rises -18.45, +8.63, -40.52 ps from ph0's rising grid
# at tt, ss, ff (231.5, 258.6, 209.5 ps modulo T) at a duty of 0.509, 0.510, 0.509; lane power
# 0.499, 0.374, 0.691 mW running, 0.454 to 0.487, 0.333 to 0.358, 0.638 to 0.685 mW stopped.
#
# Mode en (tclsh benches/pi_dcc_stop.tcl -corner C -modes en -stop 16 -settle 10e-9 -recover 16e-9
# [-sample 27] [-at A] -workers 1, each in its own -run folder, 2026-12-22 23:43 to 2026-12-23 00:01
# UTC, 3.4 to 3.5 CPU minutes a run; docs/failures/2026-12-22-pi-en-restart-low-pulse.md): out holds
# one level while en is low (no edge), vc moves 3.7 to 3.8 mV; after en rises the least high / low
# pulse 114.8 / 114.9 ps at tt, 102.9 / 76.2 at ss, 101.2 / 79.1 at ss seed 1027, 118.3 / 121.8 at
# ff (-at 0.1); at ss with -at 0.35, 0.6, 0.85 the least low pulse 102.8, 101.3, 94.3 ps; back within
# 0.5 ps and 1 % of duty 4.0 to 7.7 ns after en's rise: under 0.4 T at ss, so those runs end as
# circuit failures. -modes held at ss (nominal, the same settings with -stop 80, not run before):
# least low pulse 54.6 ps (81.1, 94.4 after it), recovery 5.4 ns.

set here [file dirname [file normalize [info script]]]
set ::pi_mc_no_main 1
source [file join $here pi_mc.tcl]

namespace eval dcc_stop {
    # the recovery's bounds: the rising edge within 0.5 ps of its settled phase, the duty within
    # 1 % of 50 %, for at least nconfirm cycles to the run's end
    variable tol_phase 0.5e-12
    variable tol_duty 0.01
    variable nconfirm 16
    # the least pulse after the restart, a share of T; the longest recovery (s); vc's distance
    # from a rail that counts as railed (V)
    variable minpulse 0.4
    variable maxrec 50e-9
    variable railv 0.05
}

# ---------------------------------------------------------------------------------------------
# The arithmetic (tests/pi_dcc_stop.test). Each raises an error starting "dcc_stop::PROC:" on a
# missing, garbled or out-of-range input.

proc dcc_stop::Nums {proc name l} {
    if {[catch {llength $l}]} { error "dcc_stop::$proc: $name is not a list" }
    foreach x $l {
        if {![string is double -strict $x] || $x != $x || abs($x) > 1e3} { error "dcc_stop::$proc: $name holds a non-number: \"$x\"" }
    }
    set p {}
    foreach x $l {
        if {$p ne {} && $x <= $p} { error "dcc_stop::$proc: $name does not increase ($p then $x)" }
        set p $x
    }
    return $l
}
proc dcc_stop::Num {proc name x} {
    if {![string is double -strict $x] || $x != $x} { error "dcc_stop::$proc: $name is not a number: \"$x\"" }
    return $x
}

# x wrapped into [-T/2, T/2)
proc dcc_stop::wrap {x T} {
    Num wrap x $x
    if {[Num wrap T $T] <= 0} { error "dcc_stop::wrap: T must be positive, not $T" }
    return [expr {$x - $T * floor($x / $T + 0.5)}]
}

# out's cycles from its rising and falling crossings (s, increasing): for each rise but the last,
# {rise high period}, high = the next fall - rise, period = the next rise - rise. Between two rises
# there must be exactly one fall (crossings of one waveform alternate).
proc dcc_stop::cycles {rises falls} {
    Nums cycles rises $rises
    Nums cycles falls $falls
    set out {}
    set j 0
    set nf [llength $falls]
    for {set i 0} {$i + 1 < [llength $rises]} {incr i} {
        set r [lindex $rises $i]; set rn [lindex $rises $i+1]
        while {$j < $nf && [lindex $falls $j] <= $r} { incr j }
        set n 0; set f {}
        for {set k $j} {$k < $nf && [lindex $falls $k] < $rn} {incr k} { incr n; if {$f eq {}} { set f [lindex $falls $k] } }
        if {$n != 1} { error [format "dcc_stop::cycles: %d falls between the rises at %.4f and %.4f ns, not one" $n [expr {$r * 1e9}] [expr {$rn * 1e9}]] }
        lappend out [list $r [expr {$f - $r}] [expr {$rn - $r}]]
    }
    return $out
}

# The grid origin of a clock's edges EDGES (s) of period T: the first edge, after checking that
# every edge lies within TOL of it plus a whole number of periods. Returns the first edge.
proc dcc_stop::grid {edges T tol} {
    Nums grid edges $edges
    if {[llength $edges] < 2} { error "dcc_stop::grid: at least two edges needed, got [llength $edges]" }
    set g [lindex $edges 0]
    foreach e $edges {
        set d [wrap [expr {$e - $g}] $T]
        if {abs($d) > $tol} { error [format "dcc_stop::grid: an edge at %.4f ns is %.3f ps off the grid of the first" [expr {$e * 1e9}] [expr {$d * 1e12}]] }
    }
    return $g
}

# The settled state: over the cycles (from cycles) that start at or after T0 and end (their next
# rise) by T1: phase, the mean of the rises against the grid G (s; wrapped about the first cycle's,
# so that it lies in [-T/2, T/2) about it), spread, the largest less the least; duty, the mean duty;
# high, the mean high pulse; n, the count (at least 4). Returns a dict.
proc dcc_stop::settled {cyc g T t0 t1} {
    foreach {nm x} [list g $g T $T t0 $t0 t1 $t1] { Num settled $nm $x }
    if {$T <= 0 || $t1 <= $t0} { error "dcc_stop::settled: T must be positive and t1 after t0" }
    set ph {}; set du {}; set hi {}
    set p0 {}
    foreach c $cyc {
        if {[llength $c] != 3} { error "dcc_stop::settled: a cycle is not {rise high period}: \"$c\"" }
        lassign $c r h p
        foreach x $c { Num settled cycle $x }
        if {$r < $t0 || $r + $p > $t1} continue
        set w [wrap [expr {$r - $g}] $T]
        if {$p0 eq {}} { set p0 $w }
        lappend ph [expr {$p0 + [wrap [expr {$w - $p0}] $T]}]
        lappend du [expr {$h / $p}]
        lappend hi $h
    }
    set n [llength $ph]
    if {$n < 4} { error "dcc_stop::settled: $n cycles between [format %.4g $t0] and [format %.4g $t1] s, at least 4 needed" }
    set m [expr {[tcl::mathop::+ {*}$ph] / $n}]
    return [dict create phase $m spread [expr {[tcl::mathfunc::max {*}$ph] - [tcl::mathfunc::min {*}$ph]}] \
                duty [expr {[tcl::mathop::+ {*}$du] / $n}] high [expr {[tcl::mathop::+ {*}$hi] / $n}] n $n]
}

# Each cycle's figures against the settled phase PHI (s) on the grid G: a list of
# {rise high period duty err}, err = rise - g - phi wrapped into [-T/2, T/2).
proc dcc_stop::errors {cyc g T phi} {
    foreach {nm x} [list g $g T $T phi $phi] { Num errors $nm $x }
    set out {}
    foreach c $cyc {
        if {[llength $c] != 3} { error "dcc_stop::errors: a cycle is not {rise high period}: \"$c\"" }
        lassign $c r h p
        foreach x $c { Num errors cycle $x }
        if {$p <= 0 || $h <= 0} { error "dcc_stop::errors: a cycle with no length: \"$c\"" }
        lappend out [list $r $h $p [expr {$h / $p}] [wrap [expr {$r - $g - $phi}] $T]]
    }
    return $out
}

# The recovery after TR (s) from the rows of errors: for each of phase (|err| <= TOLP), duty
# (|duty - DREF| <= TOLD, DREF 0.5 unless given) and both, the time from TR to the rise of the first
# cycle after which every cycle to the last meets it; {} (not recovered within the run) when fewer
# than NCONF cycles from that one meet it. Only cycles that start at or after TR count. Returns a
# dict phase duty both (s or {}) and n, the cycles after TR.
proc dcc_stop::recovery {rows tr tolp told nconf {dref 0.5}} {
    foreach {nm x} [list tr $tr tolp $tolp told $told dref $dref] { Num recovery $nm $x }
    if {$tolp <= 0 || $told <= 0} { error "dcc_stop::recovery: the tolerances must be positive" }
    if {![string is integer -strict $nconf] || $nconf < 1} { error "dcc_stop::recovery: nconf is not a count: \"$nconf\"" }
    set after {}
    foreach row $rows {
        if {[llength $row] != 5} { error "dcc_stop::recovery: a row is not {rise high period duty err}: \"$row\"" }
        foreach x $row { Num recovery row $x }
        if {[lindex $row 0] >= $tr} { lappend after $row }
    }
    set n [llength $after]
    set res [dict create n $n]
    foreach what {phase duty both} {
        # the first index after the last cycle that fails
        set first 0
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $after $i] r h p d e
            set okp [expr {abs($e) <= $tolp}]
            set okd [expr {abs($d - $dref) <= $told}]
            set ok [expr {$what eq "phase" ? $okp : ($what eq "duty" ? $okd : ($okp && $okd))}]
            if {!$ok} { set first [expr {$i + 1}] }
        }
        if {$n - $first < $nconf} {
            dict set res $what {}
        } else {
            dict set res $what [expr {[lindex $after $first 0] - $tr}]
        }
    }
    return $res
}

# The rising and falling crossings (s) in [TA, TB): a dict rises falls (counts) and pulses, the
# widths (s) of the pulses that start and end inside the window (high: a rise to the next fall;
# low: a fall to the next rise), least_high and least_low ({} when none).
proc dcc_stop::edges_in {rises falls ta tb} {
    Nums edges_in rises $rises
    Nums edges_in falls $falls
    Num edges_in ta $ta; Num edges_in tb $tb
    if {$tb <= $ta} { error "dcc_stop::edges_in: the window ends before it starts" }
    set r [lmap x $rises {expr {$x >= $ta && $x < $tb ? $x : [continue]}}]
    set f [lmap x $falls {expr {$x >= $ta && $x < $tb ? $x : [continue]}}]
    set hs {}; set ls {}
    foreach x $r { foreach y $f { if {$y > $x} { lappend hs [expr {$y - $x}]; break } } }
    foreach x $f { foreach y $r { if {$y > $x} { lappend ls [expr {$y - $x}]; break } } }
    return [dict create rises [llength $r] falls [llength $f] \
                least_high [expr {[llength $hs] ? [tcl::mathfunc::min {*}$hs] : {}}] \
                least_low [expr {[llength $ls] ? [tcl::mathfunc::min {*}$ls] : {}}]]
}

# The pulses after TR: high, the widths of the high pulses that start at or after TR (a rise to the
# next fall), low, those of the low pulses (a fall to the next rise), in order. Returns a dict.
proc dcc_stop::pulses {rises falls tr} {
    Nums pulses rises $rises
    Nums pulses falls $falls
    Num pulses tr $tr
    set hs {}; set ls {}
    foreach x $rises { if {$x < $tr} continue; foreach y $falls { if {$y > $x} { lappend hs [expr {$y - $x}]; break } } }
    foreach x $falls { if {$x < $tr} continue; foreach y $rises { if {$y > $x} { lappend ls [expr {$y - $x}]; break } } }
    return [dict create high $hs low $ls]
}

# A node over [TA, TB] from its samples T, V: min, max and the value at each end (linear
# interpolation). Returns a dict min max first last.
proc dcc_stop::span {t v ta tb} {
    if {[catch {llength $t} nt] || [catch {llength $v} nv] || $nt != $nv || $nt < 2} { error "dcc_stop::span: t and v must be lists of one length, two or more" }
    Num span ta $ta; Num span tb $tb
    if {$tb <= $ta || $ta < [lindex $t 0] || $tb > [lindex $t end]} { error "dcc_stop::span: the window \[$ta, $tb\] is not inside the samples" }
    set mn {}; set mx {}
    set first {}; set last {}
    set tp {}; set vp {}
    foreach x $t y $v {
        if {![string is double -strict $x] || ![string is double -strict $y] || $y != $y} { error "dcc_stop::span: a sample is not a number: \"$x $y\"" }
        if {$tp ne {} && $x < $tp} { error "dcc_stop::span: t decreases" }
        if {$first eq {} && $x >= $ta} {
            set first [expr {$tp eq {} || $x == $tp ? $y : $vp + ($y - $vp) * ($ta - $tp) / ($x - $tp)}]
            set mn $first; set mx $first
        }
        if {$x > $ta && $x < $tb} {
            if {$y < $mn} { set mn $y }
            if {$y > $mx} { set mx $y }
        }
        if {$last eq {} && $x >= $tb} {
            set last [expr {$x == $tp ? $y : $vp + ($y - $vp) * ($tb - $tp) / ($x - $tp)}]
            if {$last < $mn} { set mn $last }
            if {$last > $mx} { set mx $last }
        }
        set tp $x; set vp $y
    }
    return [dict create min $mn max $mx first $first last $last]
}

# ---------------------------------------------------------------------------------------------
# The decks.

# pi_mc::deck's text with the eight phase sources replaced by stopping ones: P, pi_mc::deck's
# dict; MODE held | low | none | en; t1, the instant the stop begins; ts, its length (s). Each of
# pi_mc's source lines must be found once, as phase_src::line writes it. Returns {deck holds},
# holds a list of {h level} a phase. Mode en keeps the phases running and takes the bias cell's en
# low instead: the cell's en pin (tied to vdd in pi_mc's deck, whose line must be found once) from
# a source behind 1 kohm, as the logic's register drives it, with 20 ps edges, falling from t1 and
# rising from t1 + ts (holds empty).
proc dcc_stop::deck {p mode t1 ts} {
    set d [pi_mc::deck $p]
    set vdd [dict get $p vdd]; set T [dict get $p T]
    set a [pi_mc::src_a $vdd $T]
    set holds {}
    for {set k 0} {$k < 8} {incr k} {
        set dl [expr {$k * $T / 8.0}]
        set old "[phase_src::line bp$k p$k $vdd $T $a $dl]\n"
        set i [string first $old $d]
        if {$i < 0 || [string first $old $d [expr {$i + 1}]] >= 0} { error "dcc_stop::deck: pi_mc's source line of phase $k is not in its deck once" }
        if {$mode in {none en}} continue
        set hl [phase_src::hold_at $mode $T $dl $t1]
        lappend holds $hl
        set d [string replace $d $i [expr {$i + [string length $old] - 1}] "[phase_src::line_stopped bp$k p$k $vdd $T $a $dl [lindex $hl 0] $ts]\n"]
    }
    if {$mode eq "en"} {
        set old "xbias vdd ibias ibn ipi1 vdd 0 bias\n"
        set i [string first $old $d]
        if {$i < 0 || [string first $old $d [expr {$i + 1}]] >= 0} { error "dcc_stop::deck: pi_mc's bias cell line is not in its deck once" }
        set t2 [expr {$t1 + $ts}]
        set en [format "ven enr 0 pwl(0 %s %.6e %s %.6e 0 %.6e 0 %.6e %s)\nren enr en 1k\n" $vdd $t1 $vdd [expr {$t1 + 20e-12}] $t2 [expr {$t2 + 20e-12}] $vdd]
        set d [string replace $d $i [expr {$i + [string length $old] - 1}] "xbias en ibias ibn ipi1 vdd 0 bias\n$en"]
    }
    return [list $d $holds]
}

# ---------------------------------------------------------------------------------------------
# The run.

proc dcc_stop::main {argv} {
    variable tol_phase
    variable tol_duty
    variable nconfirm
    variable minpulse
    variable maxrec
    variable railv
    array set opt {
        -corner tt -modes held,low -code 0 -sample 0 -settle 8e-9 -nref 8 -at 0.1 -stop 80 -recover 16e-9
        -tmax 2.5e-12 -workers 2 -run build/dev/pi_dcc_stop -reuse 0
    }
    foreach {k v} $argv {
        if {![info exists opt($k)]} { error "pi_dcc_stop: unknown option $k" }
        set opt($k) $v
    }
    set modes [split $opt(-modes) ,]
    foreach m $modes { if {$m ni {held low none en}} { error "pi_dcc_stop: unknown mode $m (held, low, none, en)" } }
    foreach k {-code -sample -nref -stop -workers} {
        if {![string is integer -strict $opt($k)] || $opt($k) < 0} { error "pi_dcc_stop: $k is not a count: \"$opt($k)\"" }
    }
    if {$opt(-code) > 127} { error "pi_dcc_stop: -code must be 0..127" }
    if {$opt(-nref) < 5 || $opt(-stop) < 1 || $opt(-workers) < 1} { error "pi_dcc_stop: -nref 5 or more, -stop and -workers 1 or more" }
    # the header and netlist as pi_mc's design-aid mode makes them (the specification's corner
    # table), into RUN/CORNER; it sets SIGNOFF_DIR, _VDD, _VT_SIGMA, _HEADER, _NETLIST
    pi_mc::design_aid [list -corner $opt(-corner) -run $opt(-run) -nominal 1]
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::env SIGNOFF_VDD]
    set sigma [bench::env SIGNOFF_VT_SIGMA]
    bench::spiceinit $dir
    set T 250e-12
    set tmax $opt(-tmax)
    set settle [expr {$T * round($opt(-settle) / $T)}]
    if {![string is double -strict $opt(-at)] || $opt(-at) < 0 || $opt(-at) >= 1} { error "pi_dcc_stop: -at is a share of a period, 0 to 1: \"$opt(-at)\"" }
    set t1 [expr {$settle + ($opt(-nref) + $opt(-at)) * $T}]
    set ts [expr {$opt(-stop) * $T}]
    set t2 [expr {$t1 + $ts}]
    set tstop [expr {$t2 + $T + $opt(-recover)}]
    set smp $opt(-sample)
    set head [bench::deck_head "pi_dcc_stop: lane with phase buffers, phases stopped" {spice/lane.spice}]

    # mismatch: pi_mc's walk and draws for its sample smp
    set alters {}
    set listing 0
    if {$smp > 0} {
        array unset ::pi_mc::sub
        array set ::pi_mc::sub {}
        pi_mc::readsubs $head
        pi_mc::readsubs [pi_mc::loads_text]
        set devs {}
        foreach ti [pi_mc::top_instances] { lappend devs {*}[pi_mc::devices [lindex $ti 1] [lindex $ti 0]] }
        pi_mc::rng_seed [expr {$::pi_mc::seed_base + $smp}]
        foreach dv $devs { lappend alters [list $dv [expr {$sigma * [pi_mc::rng_g]}]] }
        set listing 1
    }
    set probes {v(out) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)}
    foreach n {vc gp gn vcm rp rn da1 da2 db1 db2} { lappend probes v(xdut.xout.$n) }
    lappend probes i(vlane)
    # mode en also writes the bias cell's en pin (the restart is its rise)
    set names {}
    foreach m $modes {
        set name [format "dcc_%s_c%d_s%02d" $m $opt(-code) $smp]
        set p [dict create head [string map [list "* pi_dcc_stop: lane" "* pi_dcc_stop ($m, code $opt(-code), sample $smp): lane"] $head] \
                   vdd $vdd T $T codes [list $opt(-code) $opt(-code)] tchange {0 0} tstop $tstop tmax $tmax \
                   alters $alters listing $listing data $name.txt probes [expr {$m eq "en" ? [concat $probes v(en)] : $probes}]]
        lassign [deck $p $m $t1 $ts] text holds($m)
        set dtext($name) $text
        if {$opt(-reuse)} {
            if {![file exists [file join $dir $name.cir]]} { error "pi_dcc_stop: -reuse: no $name.cir in $dir" }
            set fh [open [file join $dir $name.cir] r]; set old [read $fh]; close $fh
            if {$old ne $text} { error "pi_dcc_stop: -reuse: $name.cir in $dir is not the deck this bench writes now" }
        } else {
            set fh [open [file join $dir $name.cir] w]; puts -nonewline $fh $text; close $fh
            file delete -force {*}[lmap x {txt log rc cpu} {file join $dir $name.$x}]
        }
        lappend names $name
        set modeof($name) $m
    }
    puts [format "note: %s, code %d, sample %d%s; t1 = %.4f ns, stop %d periods (%.2f ns), run to %.3f ns; %d run(s) over %d worker(s) in %s" \
              $opt(-corner) $opt(-code) $smp [expr {$smp ? " (seed [expr {$::pi_mc::seed_base + $smp}], sigma $sigma V)" : " (nominal)"}] \
              [expr {$t1 * 1e9}] $opt(-stop) [expr {$ts * 1e9}] [expr {$tstop * 1e9}] [llength $names] \
              [expr {min($opt(-workers), [llength $names])}] $dir]
    flush stdout
    if {!$opt(-reuse)} { pi_mc::run_pool $dir $names [expr {min($opt(-workers), [llength $names])}] }

    set lvl [expr {$vdd / 2.0}]
    set fails {}
    foreach name $names {
        set m $modeof($name)
        set tag "$opt(-corner)_${m}_c$opt(-code)_s$smp"
        lassign [pi_mc::read_run $dir $name $tstop pi_dcc_stop $name] text cpu
        if {$listing} {
            set listed [lsort [lmap {- n} [regexp -all -inline -line {^\s*\d+ : (n\.\S+)} $text] {string tolower $n}]]
            if {$listed ne [lsort $devs]} { error "pi_dcc_stop: the expanded deck lists [llength $listed] transistors, pi_mc's walk [llength $devs]: the draws would not be pi_mc's" }
        }
        set cols [measure::read_wrdata [file join $dir $name.txt]]
        set np [expr {[llength $probes] + ($m eq "en")}]
        if {[llength $cols] != $np + 1} { error "pi_dcc_stop: $name.txt holds [expr {[llength $cols] - 1}] vectors, $np expected" }
        set tv [lindex $cols 0]
        set vo [lindex $cols 1]
        set phv [lrange $cols 2 9]
        lassign [lrange $cols 10 19] vvc vgp vgn vcm vrp vrn vda1 vda2 vdb1 vdb2
        set iv [lindex $cols 20]
        set ro [measure::crossings $tv $vo $lvl rise]
        set fo [measure::crossings $tv $vo $lvl fall]
        # the grid: ph0's rising edges over the reference cycles
        set pr0 [measure::crossings $tv [lindex $phv 0] $lvl rise]
        set gedges [lmap x $pr0 {expr {$x >= $settle && $x < $t1 - $T / 2 ? $x : [continue]}}]
        set g [grid $gedges $T 0.05e-12]
        set cyc [cycles $ro $fo]
        set st [settled $cyc $g $T $settle [expr {$t1 - $T}]]
        set phi [dict get $st phase]
        set rows [errors $cyc $g $T $phi]
        # the restart: the first crossing of any phase after t2
        set tr {}
        foreach v $phv {
            foreach way {rise fall} {
                foreach x [measure::crossings $tv $v $lvl $way] { if {$x > $t2} { if {$tr eq {} || $x < $tr} { set tr $x }; break } }
            }
        }
        if {$m eq "none"} { set tr [expr {$t2 + $T / 4}] }
        if {$m eq "en"} {
            # the restart: en's rise through vdd/2 at the bias cell's pin
            set tr {}
            foreach x [measure::crossings $tv [lindex $cols 21] $lvl rise] { if {$x > $t2} { set tr $x; break } }
            if {$tr eq {}} { error "pi_dcc_stop: $name: en does not rise after the stop" }
        }
        if {$tr eq {}} { error "pi_dcc_stop: $name: no phase crosses vdd/2 after the stop" }
        # after the ph0 grid: do ph0's edges after the restart lie on it?
        set pr0a [lmap x $pr0 {expr {$x > $tr ? $x : [continue]}}]
        set phoff [expr {[llength $pr0a] ? [wrap [expr {[lindex $pr0a 0] - $g}] $T] : {}}]
        # the stop's edges and the nodes over it
        set ws [expr {$t1 + 2 * $T}]; set we [expr {$t2 + $T / 4}]
        set es [edges_in $ro $fo $ws $we]
        set pl [pulses $ro $fo $tr]
        set rec [recovery $rows $tr $tol_phase $tol_duty $nconfirm]
        # the duty against its own settled value (the loop's relaxation, apart from its residual)
        set recs [recovery $rows $tr $tol_phase $tol_duty $nconfirm [dict get $st duty]]
        puts "== $tag: $name ([format %.1f $cpu] CPU s)"
        puts [format "note: $tag: settled before the stop (%d cycles): out rises %.2f ps after ph0's grid (spread %.3f ps), duty %.4f, high %.2f ps" \
                  [dict get $st n] [expr {$phi * 1e12}] [expr {[dict get $st spread] * 1e12}] [dict get $st duty] [expr {[dict get $st high] * 1e12}]]
        if {$m eq "en"} {
            puts "note: $tag: the phases running, en low from [format %.4f [expr {$t1 * 1e9}]] ns; restart tr = [format %.4f [expr {$tr * 1e9}]] ns (en's rise)"
        } elseif {$m ne "none"} {
            set hl {}
            foreach h $holds($m) { lappend hl [lindex $h 1] }
            puts "note: $tag: the phases ph0..ph7 held at [join $hl {}] (1 = vdd) from [format %.4f [expr {[lindex $holds($m) 0 0] * 1e9}]] ns on; restart tr = [format %.4f [expr {$tr * 1e9}]] ns"
        }
        bench::figure ${tag}_settled_phase_ps [expr {$phi * 1e12}]
        bench::figure ${tag}_settled_duty [dict get $st duty]
        bench::figure ${tag}_stop_rises [dict get $es rises]
        bench::figure ${tag}_stop_falls [dict get $es falls]
        foreach k {least_high least_low} {
            if {[dict get $es $k] ne {}} { bench::figure ${tag}_stop_${k}_ps [expr {[dict get $es $k] * 1e12}] }
        }
        set spans {}
        foreach nm {vc gp gn vcm da2 db2 rp rn} v [list $vvc $vgp $vgn $vcm $vda2 $vdb2 $vrp $vrn] {
            set sr [span $tv $v $settle [expr {$t1 - $T}]]
            set ss [span $tv $v $ws $we]
            set sa [span $tv $v $tr [lindex $tv end]]
            puts [format "note: $tag: %-4s running %.4f..%.4f V; stopped %.4f..%.4f V, %.4f V at tr; after tr %.4f..%.4f V, %.4f V at the end" \
                      $nm [dict get $sr min] [dict get $sr max] [dict get $ss min] [dict get $ss max] [dict get $ss last] \
                      [dict get $sa min] [dict get $sa max] [dict get $sa last]]
            dict set spans $nm [list $sr $ss $sa]
        }
        lassign [dict get $spans vc] vr vs va
        set vc0 [expr {([dict get $vr min] + [dict get $vr max]) / 2}]
        bench::figure ${tag}_vc_running_v $vc0
        bench::figure ${tag}_vc_stop_min_v [dict get $vs min]
        bench::figure ${tag}_vc_stop_max_v [dict get $vs max]
        bench::figure ${tag}_vc_at_restart_v [dict get $vs last]
        bench::figure ${tag}_vc_excursion_mv [expr {1e3 * max(abs([dict get $vs min] - $vc0), abs([dict get $vs max] - $vc0))}]
        # the lane's power, running and stopped
        set vv [lrepeat [llength $tv] $vdd]
        set prun [expr {1e3 * [measure::mean_power $tv $vv $iv $settle [expr {$t1 - $T}]]}]
        set pstp [expr {1e3 * [measure::mean_power $tv $vv $iv $ws $we]}]
        bench::figure ${tag}_power_running_mw $prun
        bench::figure ${tag}_power_stopped_mw $pstp
        set hs [dict get $pl high]; set ls [dict get $pl low]
        if {[llength $hs] && [llength $ls]} {
            puts [format "note: $tag: the first pulses after tr, high %s ps, low %s ps" \
                      [join [lmap x [lrange $hs 0 3] {format %.1f [expr {$x * 1e12}]}] {, }] \
                      [join [lmap x [lrange $ls 0 3] {format %.1f [expr {$x * 1e12}]}] {, }]]
            bench::figure ${tag}_first_high_ps [expr {[lindex $hs 0] * 1e12}]
            bench::figure ${tag}_first_low_ps [expr {[lindex $ls 0] * 1e12}]
            bench::figure ${tag}_least_high_after_ps [expr {[tcl::mathfunc::min {*}$hs] * 1e12}]
            bench::figure ${tag}_least_low_after_ps [expr {[tcl::mathfunc::min {*}$ls] * 1e12}]
        }
        if {$phoff ne {}} { bench::figure ${tag}_ph0_after_grid_ps [expr {$phoff * 1e12}] }
        # the first cycles after tr and the last one
        set after [lmap r $rows {expr {[lindex $r 0] >= $tr ? $r : [continue]}}]
        foreach r [concat [lrange $after 0 5] [list [lindex $after end]]] {
            if {$r eq {}} continue
            lassign $r rr h p d e
            puts [format "note: $tag: cycle at %.4f ns (tr + %.3f ns): high %.1f ps, period %.1f ps, duty %.4f, phase error %+.2f ps" \
                      [expr {$rr * 1e9}] [expr {($rr - $tr) * 1e9}] [expr {$h * 1e12}] [expr {$p * 1e12}] $d [expr {$e * 1e12}]]
        }
        bench::figure ${tag}_cycles_after [dict get $rec n]
        foreach k {phase duty both} {
            if {[dict get $rec $k] ne {}} {
                bench::figure ${tag}_recover_${k}_ns [expr {[dict get $rec $k] * 1e9}]
            } else {
                puts [format "note: $tag: %s not recovered within the run (%.2f ns after tr)" $k [expr {([lindex $tv end] - $tr) * 1e9}]]
            }
        }
        if {[dict get $recs duty] ne {}} {
            bench::figure ${tag}_recover_duty_settled_ns [expr {[dict get $recs duty] * 1e9}]
        } else {
            puts "note: $tag: the duty did not come within 1 % of its settled value within the run"
        }
        # the table of cycles
        set fh [open [file join $dir $name.cycles.csv] w]
        puts $fh "rise_ns,high_ps,period_ps,duty,phase_err_ps"
        foreach r $rows { lassign $r rr h p d e; puts $fh [format "%.6f,%.3f,%.3f,%.5f,%.3f" [expr {$rr * 1e9}] [expr {$h * 1e12}] [expr {$p * 1e12}] $d [expr {$e * 1e12}]] }
        close $fh
        bench::figure ${tag}_cpu_s $cpu
        # circuit failures
        set why {}
        if {![llength $hs] || ![llength $ls] || [dict get $rec n] < 2} { lappend why "out does not toggle after the restart" }
        foreach x $hs { if {$x < $minpulse * $T} { lappend why [format "a high pulse of %.1f ps after the restart" [expr {$x * 1e12}]]; break } }
        foreach x $ls { if {$x < $minpulse * $T} { lappend why [format "a low pulse of %.1f ps after the restart" [expr {$x * 1e12}]]; break } }
        foreach sp [dict get $spans vc] {
            if {[dict get $sp min] < $railv || [dict get $sp max] > $vdd - $railv} { lappend why [format "vc within %.0f mV of a rail" [expr {$railv * 1e3}]]; break }
        }
        set b [dict get $rec both]
        if {$b eq {} && [lindex $tv end] - $tr >= $maxrec} { lappend why "not recovered within [format %.0f [expr {$maxrec * 1e9}]] ns" }
        if {$b ne {} && $b > $maxrec} { lappend why [format "recovered after %.1f ns" [expr {$b * 1e9}]] }
        if {[llength $why]} {
            puts "circuit failure: $tag: [join $why {; }]"
            lappend fails "$tag: [join $why {; }]"
        }
    }
    bench::figure cpu_min [expr {$bench::cpu_s / 60.0}]
    if {[llength $fails]} { error "circuit failure in [llength $fails] of [llength $names] runs" }
}

if {![info exists ::pi_dcc_stop_no_main]} {
    if {[catch {dcc_stop::main $argv} msg]} {
        puts stderr "pi_dcc_stop: $msg"
        exit 1
    }
}
