# monitor.tcl: the phase monitor on nominal devices and stand-in lane pulses, a design aid and not
# the bench of the row monitor (that is benches/monitor_spec.tcl): the bench `monitor` runs it with
# MON_BENCH=nominal (`make mon-nominal CORNER=...`), a signoff command bench. Named
# mon_accuracy.tcl until 2026-12-19, a plain-ngspice design check with its own corner table (and
# mon_dev.tcl before that), as the runs of 2026-12-18 and 2026-12-19 cite it; it now takes the
# corner from signoff alone, and its mismatch loop (-mc) is gone.
#
# What is simulated, at the corner of SIGNOFF_HEADER, every leaf cell its xschem netlist from
# SIGNOFF_NETLIST (decks in SIGNOFF_DIR, one ngspice run at a time, one thread; every deck sets
# .option method=trap gmin=1e-15: at 0 C the leakage of the monitor's off stacks is of the order of
# ngspice's default gmin and the operating point failed, docs/failures/2026-12-18-mon-dc-op-cold.md):
#   ring  mon_ring, en high from 1 ns to 24 ns, loaded by one mon_flop clock pin and {1f*cscale} for
#         the counter; 26 ns, maximum step 2 ps. f_mon = 10 / (time from the 2nd to the 12th rising
#         edge of its clk at vdd/2; the 12th must come before en falls); ring_stopped_v = clk at
#         25.9 ns, with en low (0 when the ring stops).
#   aper  mon_xor driving mon_flop. Clock: a pulse of 150 ps edges (a ring node's) at 2 GHz into a
#         replica of mon_ring's output buffer (slvt inverters, nfin 2 then 4). The XOR's input a (a
#         pulse through {1k*rscale} and two inverters, as the phases are driven) is stepped against
#         the clock edge, one step a cycle: in 30 cycles b is low and y - yb rises with a, in 30 it
#         is high and y - yb falls. Pass 1 steps by 2 ps over about -20 to +38 ps (the first two
#         cycles of each half are run-in), maximum step 1 ps; pass 2 steps by 0.15 ps about the
#         instant that pass 1 found (24 cycles a half), maximum step 0.5 ps. t_rise, t_fall = the
#         latest arrival of a rising or falling y - yb (its zero crossing) after the clock's
#         mid-swing that the flop still takes; flop_offset_ps = t_fall - t_rise.
#   acc   spice/monitor.spice whole (mon_mux, mon_xor, mon_flop clocked by its own mon_ring). Ten
#         4 GHz square waves of known phase on in0..in9, each a pulse source (15 ps edges) through
#         {1k*rscale} into two inverters (rvt, nfin 2 then 4), the pin loaded by {1f*cscale}:
#         ph k (in k) at k T/8 + e_k with e = 0, 0, +2, 0, -2, 0, 0, 0 ps, so four adjacent pairs
#         are set off from T/8 by known amounts (1-2: +2, 2-3: -2, 3-4: -2, 4-5: +2 ps) and four
#         are not; in8 and in9 are stand-in lane outputs at the ideal phases of codes 37 and 94
#         (c T/128: 72.27 and 183.59 ps), driven like the phases (the lanes' pi_out is not
#         simulated here). The selects are PWL levels (20 ps edges, as the logic's outputs) through
#         {2k*rscale}; en rises at 300 ps. Pairs, in this order, 5 periods each after a run-in of
#         2 periods: the eight adjacent (sa, sb) = (k, k+1 mod 8), as the logic's sweep reads them;
#         then each lane against ph((code[6:4] + off) mod 8) at off = 2 (the register's reset
#         value) and off = 3: (8, 4), (9, 7), (8, 5), (9, 0); then 2 periods more (the last
#         pair's q is read after its clock edges). 12 pairs, 16 ns, maximum step 1 ps (MON_ACC_TMAX,
#         a design-check knob in ps, sets another). A pair's window is the M = 2 whole periods from
#         the first rising edge of its a input at vdd/2 that comes 1.5 to 2.5 periods after its
#         selects changed; the window and its 40 ps margins end before the next change.
#   cin   (only when MON_PARTS names it) mon_mux alone, sa = 0, sb = 1: the charge each in pin
#         draws over its own 20 ps rising edge, over vdd: mux_cin_ff, mux_cin_spread_pct.
#   qwin  (only when MON_PARTS names it, with ring and aper; a design check) q's timing against
#         sclk: mon_ring (en high from 1 ns) clocking mon_flop (with its hold latch) on mon_xor's
#         y - yb, sclk loaded by {1f*cscale} (the counter), q by {0.6f*cscale} (a kit flop's D pin)
#         and {cwire}. a (b low) takes a pattern of 27 levels, one a cycle of the ring (edges placed
#         from part ring's 2nd rising edge and f_mon), changing a quarter period before the rising
#         edge (far arrivals) or, in six cycles, within 0.3 to 3 ps of the flop's instant (part
#         aper's; a first run finds each such arrival's error, a second moves it onto its aim).
#         Figures q_*: after a rising edge of sclk (vdd/2) q's first departure past 10 % of vdd
#         (rise_first, _up, _down: a 0 turning to 1; a 1 turning to 0 or the dip through the
#         precharged 0 when a 1 follows a 1) and its last arrival within 10 % of vdd of its new
#         level (rise_settle over far arrivals, rise_settle_all over every cycle, _up, _down);
#         fall_first (from a falling edge to q's first departure after it, whether in the low phase
#         or at the next rise), fall_change (departures in the low phase), fall_dev_v (q's largest
#         excursion in a low phase), glitch_min_v, the kinds' counts, wrong (far decisions not as the
#         pattern: it fails if any). Tests: tests/monitor_qwin.test. The near arrivals aim at part
#         aper's instant, found for y - yb falling with a rising and b high; here y - yb falls with a
#         falling (b low), and at tt and ss the falling ones up to 3 ps after that instant were all
#         taken: their instant lies later, so the falling near arrivals are less near than aimed.
# MON_PARTS (a design-check knob; signoff sets none) lists the parts to run, default "ring aper
# acc"; the figures need all three.
#
# Transient measurement of a pair: |t_b - t_a| at the mux inputs, for each a edge in the window the
# nearest b edge of the same direction at vdd/2 (crossings interpolated), the mean of the rising-
# and falling-edge differences.
# Reading: model/monitor.py (NumPy; its header has the equations). It is a model of the counter fed
# with the simulated waveforms, not a 2^16-sample transient: 2^16 sample instants
# t_n = w0 + n / f_mon (f_mon from the ring part) folded into the window's M whole periods, and the
# flop's decision at each (1 where y - yb, its rising crossings moved by -t_rise and its falling ones
# by -t_fall from the aper part, is high); count = the ones; reading = count / 2^16 x T/2 (the
# logic's scale, docs/registers.md: a full count is T/2, T = 250 ps the inputs' period).
# Offset: the reading chain adds a common offset to every reading (the XOR's edges, the flop's
# aperture); it is O = mean reading - mean measurement over the eight adjacent pairs (the logic's
# MONMEAN is their mean reading, and their spacings add up to T), taken off every reading, as
# spacing is reported against the mean of the eight pairs. err = reading - O - measurement.
#
# Figures (ps unless named otherwise):
#   err_ps           largest |err| over every pair read (the row monitor)
#   spacing_err_ps   over the eight adjacent pairs: (reading - mean reading) - (spacing - mean spacing)
#   offset_err_ps    over the four adjacent pairs set off by +-2 ps
#   lane_err_ps      over the four lane pairs
#   raw_err_ps, lane_raw_err_ps  the same without O taken off; common_offset_ps = O
#   count_quant_ps   the count's own quantisation at f_mon (model/monitor.py)
#   flop_agree, flop_disagree  the model's decision rule against the transistor flop's q at the acc
#                    transient's own clock edges (edges within 2 ps of a resolved y - yb edge left out)
#   f_mon_ghz        the ring part's frequency; f_mon_acc_ghz the monitor's own ring in acc (a note)
#   flop_t_rise_ps, flop_t_fall_ps, flop_offset_ps (aper); ring_stopped_v (ring)
#   samples (65536), cpu_min (the ngspice runs' user and system time), sim_ns (the simulated time of
#   the runs), devices (transistors in acc's expanded deck)
# Files in SIGNOFF_DIR: monitor.csv (pair, measurement_ps, count, reading_ps, err_ps, then kind,
# sa, sb, setoff_ps, raw_err_ps, flop_agree, flop_disagree), pairs.csv (the model's input), the
# decks and logs.
#
# Cost: four ngspice runs, 96 simulated ns (ring 26 ns, aper 30 and 24 ns, acc 16 ns), about
# 9 CPU minutes a corner, of which acc (365 transistors since 2026-12-20) takes 5.3 to 5.8; it prints cpu_min, sim_ns and
# devices. `signoff sim signoff/guphi.toml monitor --corner C --out build/signoff/mon_C`, 2026-12-19:
# cpu_min 7.56 (tt), 7.91 (ss), 8.29 (ff), beside other runs on the machine (the bench of 44c7014).
# Their figures (ps): err_ps 0.301 (tt), 0.418 (ss), 0.191 (ff); spacing_err_ps 0.097, 0.088,
# 0.191; offset_err_ps 0.097, 0.088, 0.129; lane_err_ps 0.301, 0.418, 0.119; common_offset_ps
# -0.255, -0.414, -0.060; f_mon_ghz 0.919, 0.601, 1.343; flop_offset_ps 0.154, 0.155, -0.001;
# flop_disagree 0 at each (4, 5 and 8 clock edges compared).
# On the flop without its latch (mon_flop of 23 devices, commit 891cde8; `signoff sim
# signoff/guphi.toml monitor --corner C --out build/sim/old_C`, 2026-12-20, tt on 891cde8, ss and ff
# on fa6d2ef, the same circuits): err_ps 0.183 (tt), 0.416 (ss), 0.195 (ff); spacing_err_ps 0.103,
# 0.093, 0.195; offset_err_ps 0.098, 0.090, 0.119; lane_err_ps 0.183, 0.416, 0.107;
# common_offset_ps -0.106, -0.416, -0.055; f_mon_ghz 0.919, 0.601, 1.343; flop_t_rise / fall
# 10.531 / 10.530, 14.724 / 14.879, 7.952 / 7.949 ps; power_uw 83.6, 69.6, 107.9; cpu_min 7.57,
# 6.57, 6.32; no clock edge of the ring fell in a window, so flop_agree and flop_disagree are 0.
# On the flop with its hold latch (mon_flop of 37 devices, the circuit of ee19865; `signoff sim
# signoff/guphi.toml monitor --corner C --out build/signoff/mon_C`, 2026-12-20, two runs side by side
# beside other simulations): err_ps 0.168 (tt), 0.407 (ss), 0.188 (ff); spacing_err_ps 0.133, 0.111,
# 0.188; offset_err_ps 0.133, 0.101, 0.147; lane_err_ps 0.168, 0.407, 0.114; common_offset_ps
# -0.126, -0.574, -0.063; f_mon_ghz 0.9191, 0.6009, 1.3434 (the same to four digits: the latch's
# one inverter on sclk loads mon_ring's buffer, not its stages); flop_t_rise / fall 10.615 /
# 10.615, 14.762 / 15.072, 8.034 / 8.032 ps (flop_offset_ps 0.000, 0.310, -0.002: ss's grew by
# 0.155 ps, a common offset that O takes off); power_uw 84.1, 69.9, 108.6; devices 365; cpu_min
# 8.99, 9.00, 9.49. Part qwin (MON_PARTS="ring aper qwin", --out build/signoff/qw_C, the same day):
# q's first change 24.2 (tt), 34.5 (ss), 17.9 ps (ff) after sclk rises, its settle 83.1, 120.8,
# 60.7 ps (far arrivals; 130.9, 158.0, 119.6 ps with arrivals within 0.3 to 3 ps of the instant); no
# change in sclk's low phase (largest excursion 2.7, 2.1, 3.7 mV); 7.1, 8.9, 5.8 CPU minutes.
# Checked against a maximum step of 0.5 ps in acc at tt (MON_ACC_TMAX=0.5 in the environment of the
# same command, 2026-12-19): err_ps 0.253 against 0.301, spacing_err_ps 0.108 against 0.097,
# lane_err_ps 0.253 against 0.301, common_offset_ps -0.237 against -0.255: the 1 ps step moves the
# figures by up to 0.05 ps; that run took 10.1 CPU minutes.
#
# The cells' identical parallel legs are merged (lib/merge.tcl, merge::use; its header has the rule):
# the decks include the run folder's cells_merged.spice. mon_mux, mon_xor, mon_flop and mon_ring
# hold no identical parallel legs, so the decks' devices are those drawn: at tt (signoff sim
# signoff/guphi.toml monitor --corner tt, 2026-12-20, the bench code of d95cff8, with the merge and
# before it) every figure the same to its printed digits, 355 devices in acc. The hook is there for
# cells that will have such legs. MERGE_LEGS = 0 (a design check; signoff never sets it) runs the
# cells unmerged.
#
# It fails (exit 1) on a missing variable, file or part, an ngspice error, a transient that stops
# short of its end, a failed measure, a window without its edges, no single sampling instant in
# aper, or a failure of the model (lib/bench.tcl, lib/measure.tcl, model/monitor.py).

set here [file dirname [info script]]
source [file join $here .. lib bench.tcl]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib merge.tcl]

set T 250.0                               ;# ps, the inputs' period (4 GHz)
set PHERR {0 0 2.0 0 -2.0 0 0 0}         ;# ps, the known errors of ph0..ph7
set CODES {37 94}                         ;# the stand-in lanes' codes (in8, in9)
set OFFS {2 3}                            ;# MONCFG.off values the lanes are read at
set LEAD 2                                ;# periods before the first pair
set SETTLE 2                              ;# periods a pair's selects settle
set M 2                                   ;# whole periods in a pair's window
set HOLD [expr {$SETTLE + 1 + $M}]        ;# periods a pair (one more for the window's first edge)
set TAIL 2                                ;# periods after the last pair (its q read after its clocks)
set sim_s 0.0
set ndev 0

# the pairs {name kind sa sb setoff_ps}
proc pairs {} {
    global PHERR CODES OFFS
    set P {}
    for {set k 0} {$k < 8} {incr k} {
        set j [expr {($k + 1) % 8}]
        set so [expr {[lindex $PHERR $j] - [lindex $PHERR $k]}]
        lappend P [list "ph$k-ph$j" spacing $k $j $so]
    }
    foreach off $OFFS {
        foreach c $CODES lane {0 1} {
            set r [expr {(($c >> 4) + $off) % 8}]
            lappend P [list "lane$lane@$c-ph$r" lane [expr {8 + $lane}] $r 0]
        }
    }
    return $P
}

# a clock driver: the pulse source's node through 1 kohm into two inverters (rvt, nfin 2 then 4)
proc drv_subckt {} {
    return {.subckt mdrv in out vdd vss
Nip1 m in vdd vdd pmos_rvt l=20n nfin=2
Nin1 m in vss vss nmos_rvt l=20n nfin=2
Nip2 out m vdd vdd pmos_rvt l=20n nfin=4
Nin2 out m vss vss nmos_rvt l=20n nfin=4
Cm m vss {cwire}
.ends mdrv}
}

proc write_deck {dir name text} {
    set fh [open [file join $dir $name.cir] w]
    puts $fh $text
    close $fh
    return [file join $dir $name.cir]
}

# the control block's end: the end time echoed for bench::check_reached
proc tran_end {} {
    return "let tlast = time\[length(time) - 1\]\necho tran_end = \$&tlast"
}

proc run {dir name text tstop_s} {
    set deck [write_deck $dir $name $text]
    file delete -force [file join $dir $name.dat]
    set log [bench::ngspice $dir $deck [expr {$tstop_s * (1 - 1e-4)}]]
    set ::sim_s [expr {$::sim_s + $tstop_s}]
    return $log
}

proc logval {log name part} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> v] || ![string is double -strict $v]} {
        error "monitor: $part: no value of $name in the log"
    }
    return $v
}

# ---- ring ------------------------------------------------------------------------------------------
proc ring_part {dir vdd} {
    set d [bench::deck_head "monitor bench: ring" {}]
    append d "\n.option method=trap gmin=1e-15\n"
    append d "Vdd vdd 0 $vdd\nVdr vdr 0 $vdd\n"
    append d "Ven e0 0 pwl(0 0 1n 0 1.02n $vdd 24n $vdd 24.02n 0)\nRen e0 en {2k*rscale}\n"
    append d "Xr en clk vdr 0 mon_ring\nXf 0 vdd clk q vdd 0 mon_flop\nCc clk 0 {1f*cscale}\n"
    append d ".control\ntran 0.2p 26n 0 2p\n"
    set h [expr {$vdd / 2.0}]
    append d "meas tran t1 when v(clk)=$h rise=2\nmeas tran t2 when v(clk)=$h rise=12\n"
    append d "meas tran vstop find v(clk) at=25.9n\nlet fmon = 10/(t2-t1)\nprint fmon\n"
    append d "[tran_end]\n.endc\n.end\n"
    set log [run $dir ring $d 26e-9]
    set f [logval $log fmon ring]
    set t2 [logval $log t2 ring]
    if {$t2 > 24e-9} { error "monitor: ring: its 12th edge came after en fell" }
    return [list $f [logval $log vstop ring] [logval $log t1 ring]]
}

# ---- aper ------------------------------------------------------------------------------------------
set AP 500.0 ;# ps, the aperture run's clock period
proc aper_deck {vdd cr cf step an tmax} {
    global AP
    set d [bench::deck_head "monitor bench: aper" {}]
    append d "\n.option method=trap gmin=1e-15\n[drv_subckt]\n"
    append d "Vdd vdd 0 $vdd\n"
    # the clock: 150 ps edges into mon_ring's output buffer's replica; mid-swing near AP/2 + n AP
    append d "Vc c0 0 pulse(0 $vdd [expr {$AP/2-75}]p 150p 150p [expr {$AP/2-150}]p ${AP}p)\n"
    append d "Nc1p c1 c0 vdd vdd pmos_slvt l=20n nfin=2\nNc1n c1 c0 0 0 nmos_slvt l=20n nfin=2\nCc1 c1 0 {cwire}\n"
    append d "Nc2p clk c1 vdd vdd pmos_slvt l=20n nfin=4\nNc2n clk c1 0 0 nmos_slvt l=20n nfin=4\nCc2 clk 0 {cwire+1f*cscale}\n"
    # cycles 0..an-1: b low, d rises with a; an..2an-1: b high, d falls as a rises. a rises at the
    # clock edge + s - 30 ps (about the path's delay), s stepped by step a cycle
    set pa {0 0}
    for {set n 0} {$n < 2*$an} {incr n} {
        set t0 [expr {$n*$AP + $AP/2 - 30 + [aper_s $n $cr $cf $step $an]}]
        lappend pa [format %.3fp $t0] 0 [format %.3fp [expr {$t0+15}]] $vdd [format %.3fp [expr {$t0+200}]] $vdd [format %.3fp [expr {$t0+215}]] 0
    }
    append d "Va a0 0 pwl([join $pa { }])\nRa a0 a1 {1k*rscale}\nXda a1 a vdd 0 mdrv\n"
    set tb [expr {($an - 1)*$AP + $AP/2 + 300}]
    append d "Vb b0 0 pwl(0 0 ${tb}p 0 [expr {$tb+15}]p $vdd)\nRb b0 b1 {1k*rscale}\nXdb b1 b vdd 0 mdrv\n"
    append d "Xx a b y yb vdd 0 mon_xor\nXf y yb clk q vdd 0 mon_flop\nCq q 0 {1f*cscale}\n"
    append d ".control\ntran 0.2p [expr {2*$an*$AP}]p 0 ${tmax}p\nwrdata aper.dat v(y)-v(yb) v(clk) v(q)\n[tran_end]\n.endc\n.end\n"
    return $d
}
proc aper_s {n cr cf step an} {
    return [expr {$n < $an ? $cr + ($n - $an/2)*$step : $cf + ($n - 3*$an/2)*$step}]
}
proc aper_pass {dir vdd cr cf step an tmax} {
    global AP
    run $dir aper [aper_deck $vdd $cr $cf $step $an $tmax] [expr {2*$an*$AP*1e-12}]
    lassign [measure::read_wrdata [file join $dir aper.dat]] t y clk q
    set tp [lmap x $t {expr {$x * 1e12}}]
    set h [expr {$vdd / 2.0}]
    set yr [lmap x [measure::crossings $t $y 0.0 rise] {expr {$x*1e12}}]
    set yf [lmap x [measure::crossings $t $y 0.0 fall] {expr {$x*1e12}}]
    set cc [lmap x [measure::crossings $t $clk $h rise] {expr {$x*1e12}}]
    set res {}
    foreach {dir_ lo hi ye} [list 1 0 $an $yr 0 $an [expr {2*$an}] $yf] {
        set pts {}
        # the first two cycles of each half are run-in (start-up, and b switching)
        for {set n [expr {$lo + 2}]} {$n < $hi} {incr n} {
            set tc [first_in $cc [expr {$n*$AP + 0.2*$AP}] [expr {$n*$AP + 0.8*$AP}]]
            if {$tc eq {}} { error "monitor: aper: no clock edge in cycle $n" }
            set td [first_in $ye [expr {$tc - 100}] [expr {$tc + 100}]]
            if {$td eq {}} { error "monitor: aper: no edge of y - yb near the clock in cycle $n" }
            set qv [expr {[value_at $tp $q [expr {$tc + 0.45*$AP}]] > $h}]
            lappend pts [list [expr {$td - $tc}] $qv [expr {$td - $tc - [aper_s $n $cr $cf $step $an]}]]
        }
        # the sampling instant: where q changes from "edge before the instant" to "edge after"
        set pts [lsort -real -index 0 $pts]
        set want $dir_
        set ts {}; set nflip 0
        for {set i 1} {$i < [llength $pts]} {incr i} {
            lassign [lindex $pts [expr {$i-1}]] s0 q0
            lassign [lindex $pts $i] s1 q1
            if {$q0 != $q1} { incr nflip }
            if {$q0 == $want && $q1 != $want} { set ts [expr {($s0 + $s1)/2}] }
        }
        if {[lindex $pts 0 1] != $want || [lindex $pts end 1] == $want || $nflip != 1} {
            error "monitor: aper: no single sampling instant for [expr {$dir_ ? {rising} : {falling}}] d (step $step ps)"
        }
        set k 0.0
        foreach p $pts { set k [expr {$k + [lindex $p 2]}] }
        dict set res [expr {$dir_ ? "t_rise" : "t_fall"}] $ts
        dict set res [expr {$dir_ ? "k_rise" : "k_fall"}] [expr {$k / [llength $pts]}]
    }
    return $res
}
proc aper_part {dir vdd} {
    set a [aper_pass $dir $vdd 10.0 10.0 2.0 30 1]
    set cr [expr {[dict get $a t_rise] - [dict get $a k_rise]}]
    set cf [expr {[dict get $a t_fall] - [dict get $a k_fall]}]
    set a [aper_pass $dir $vdd $cr $cf 0.15 24 0.5]
    return [list [dict get $a t_rise] [dict get $a t_fall]]
}

# ---- qwin (design check) -----------------------------------------------------------------------------
# q's timing against sclk in transistors: mon_ring (en high from 1 ns, as in part ring) clocking
# mon_flop (its hold latch inside) on mon_xor's y - yb; sclk loaded by {1f*cscale} for the counter,
# q by {0.6f*cscale} (a kit flop's D pin) and {cwire} of route. a (b low, so y = a) takes the level
# QW_LEVELS(k) before the ring's rising edge k (k from QW_K0, edges placed from part ring's 2nd rising
# edge and f_mon): a quarter period before it ("far" arrivals), or in the cycles of QW_NEAR at
# THR_PATH - t_thr - delta ps before it, delta from QW_NEAR, so that y - yb arrives about delta ps after
# the flop's sampling instant (t_rise / t_fall of part aper): decisions near the threshold, which
# resolve later. Maximum step 1 ps.
set QW_LEVELS {0 0 1 1 1 0 0 1 0 1 1 0 1 0 0 0 1 1 0 1 1 0 0 1 0 1 0}
set QW_K0 4
set QW_PATH 30.0  ;# ps, about a's delay through its driver and mon_xor to y - yb
# cycle index (into QW_LEVELS) -> delta (ps) of the near arrivals; each such cycle changes the level
set QW_NEAR {19 -3.0 21 3.0 23 -1.0 24 1.0 25 -0.3 26 0.3}
proc qwin_deck {vdd fmon t1 tthr {corr {}} {name qwin}} {
    global QW_LEVELS QW_K0 QW_PATH QW_NEAR
    set T [expr {1e12 / $fmon}]
    set r0 [expr {$t1 * 1e12}]
    set d [bench::deck_head "monitor bench: qwin" {}]
    append d "\n.option method=trap gmin=1e-15\n[drv_subckt]\n"
    append d "Vdd vdd 0 $vdd\nVdr vdr 0 $vdd\n"
    set n [llength $QW_LEVELS]
    set tend [expr {$r0 + ($QW_K0 + $n - 2 + 1.5) * $T}]
    append d "Ven e0 0 pwl(0 0 1n 0 1.02n $vdd)\nRen e0 en {2k*rscale}\n"
    append d "Xr en clk vdr 0 mon_ring\nCc clk 0 {1f*cscale}\n"
    set pa {0 0}
    set prev 0
    for {set i 0} {$i < $n} {incr i} {
        set L [lindex $QW_LEVELS $i]
        set rk [expr {$r0 + ($QW_K0 + $i - 2) * $T}]
        if {$L != $prev} {
            if {[dict exists $QW_NEAR $i]} {
                set c [expr {[dict exists $corr $i] ? [dict get $corr $i] : 0.0}]
                set tc [expr {$rk + $tthr + [dict get $QW_NEAR $i] - $QW_PATH - $c}]
            } else {
                set tc [expr {$rk - 0.25 * $T}]
            }
            lappend pa [format %.4fp $tc] [expr {$prev * $vdd}] [format %.4fp [expr {$tc + 15}]] [expr {$L * $vdd}]
        } elseif {[dict exists $QW_NEAR $i]} {
            error "monitor: qwin: near cycle $i does not change the level"
        }
        set prev $L
    }
    append d "Va a0 0 pwl([join $pa { }])\nRa a0 a1 {1k*rscale}\nXda a1 a vdd 0 mdrv\n"
    append d "Vb b0 0 0\nRb b0 b1 {1k*rscale}\nXdb b1 b vdd 0 mdrv\n"
    append d "Xx a b y yb vdd 0 mon_xor\nXf y yb clk q vdd 0 mon_flop\nCq q 0 {0.6f*cscale+cwire}\n"
    append d ".control\ntran 0.2p [format %.4fp $tend] 0 1p\nwrdata $name.dat v(clk) v(q) v(y)-v(yb)\n[tran_end]\n.endc\n.end\n"
    return [list $d [expr {$tend * 1e-12}] $r0 $T]
}

# q's window from sclk's edges (ps, crossings at vdd/2: rises cr, falls cf) and q (tp, q sampled;
# ps, V). Each rising edge r with its falling edge f after it and the next rising edge r2: q's level
# at r (v0) and at f (v1, which must lie within 10 % of a rail: else q has not settled by the
# capture); in [r, f] its first departure from v0 (the first crossing of 0.9 vdd down from a high,
# of 0.1 vdd up from a low) and its last arrival at v1 (the last crossing into the same band about
# v1); in [f, r2] any departure from v1 is a change after the falling edge. Kinds: up (v0 low, v1
# high), down, glitch (v0 = v1 high with a departure), bump (v0 = v1 low with a departure). Returns a
# dict: rise_first_ps (the earliest departure after a rising edge, any kind), rise_first_up_ps,
# rise_first_down_ps (down or glitch), rise_settle_ps (the latest arrival after a rising edge of an
# edge in `use`, the others' in rise_settle_all_ps), rise_settle_up_ps, rise_settle_down_ps,
# fall_change (departures in the low phase), fall_first_ps (from a falling edge to q's first
# departure after it, up to the next falling edge), fall_dev_v (the largest |q - v1| in a low phase),
# glitch_min_v, glitch_max_v (q's least and greatest level in a glitch or bump), counts up, down,
# glitch, bump, same (no change), edges. `use` lists the indices (into cr) whose settle counts in
# rise_settle_ps ({} for all). Fails on no edges, unsorted or unequal vectors, q unsettled at a
# falling edge, or an up or down edge with no departure.
proc qwin_measure {cr cf tp q vdd {use {}}} {
    if {[llength $tp] < 2 || [llength $tp] != [llength $q]} { error "monitor: qwin: q has [llength $q] points against [llength $tp] times" }
    if {[llength $cr] < 2 || ![llength $cf]} { error "monitor: qwin: sclk has [llength $cr] rising and [llength $cf] falling edges" }
    set hi [expr {0.9 * $vdd}]; set lo [expr {0.1 * $vdd}]
    set r [dict create rise_first_ps {} rise_first_up_ps {} rise_first_down_ps {} rise_settle_ps {} rise_settle_all_ps {} \
               rise_settle_up_ps {} rise_settle_down_ps {} fall_change 0 fall_first_ps {} fall_dev_v 0.0 \
               glitch_min_v {} glitch_max_v {} up 0 down 0 glitch 0 bump 0 same 0 edges 0]
    set n [llength $tp]
    set j 0
    for {set k 0} {$k < [llength $cr] - 1} {incr k} {
        set re [lindex $cr $k]; set r2 [lindex $cr [expr {$k + 1}]]
        set fe [first_in $cf $re $r2]
        if {$fe eq {}} { error "monitor: qwin: no falling edge of sclk between $re and $r2 ps" }
        if {$re < [lindex $tp 0] || $r2 > [lindex $tp end]} { continue }
        set v0 [value_at $tp $q $re]; set v1 [value_at $tp $q $fe]
        if {$v1 > $lo && $v1 < $hi} { error "monitor: qwin: q is [format %.3f $v1] V at the falling edge at [format %.1f $fe] ps: not settled" }
        set h0 [expr {$v0 > $vdd / 2.0}]; set h1 [expr {$v1 > $vdd / 2.0}]
        # the points of [re, r2]
        while {$j < $n && [lindex $tp $j] < $re} { incr j }
        set dep {}; set arr {}; set mn 1e9; set mx -1e9
        set fdep {}; set fdev 0.0
        set in0 1; set in1 [expr {$h1 ? [value_at $tp $q $re] >= $hi : [value_at $tp $q $re] <= $lo}]
        for {set i $j} {$i < $n && [lindex $tp $i] <= $r2} {incr i} {
            set t [lindex $tp $i]; set v [lindex $q $i]
            if {$t <= $fe} {
                set b0 [expr {$h0 ? $v >= $hi : $v <= $lo}]
                if {$in0 && !$b0 && $dep eq {}} { set dep $t }
                set in0 $b0
                set b1 [expr {$h1 ? $v >= $hi : $v <= $lo}]
                if {$b1 && !$in1} { set arr $t }
                set in1 $b1
                if {$v < $mn} { set mn $v }
                if {$v > $mx} { set mx $v }
            } else {
                set b1 [expr {$h1 ? $v >= $hi : $v <= $lo}]
                if {!$b1 && $fdep eq {}} { set fdep $t }
                set dv [expr {abs($v - $v1)}]
                if {$dv > $fdev} { set fdev $dv }
            }
        }
        dict incr r edges
        if {$dep ne {} && $arr eq {}} { set arr $dep }
        if {$h0 != $h1} {
            if {$dep eq {}} { error "monitor: qwin: q changed between [format %.1f $re] and [format %.1f $fe] ps without a departure" }
            set kind [expr {$h1 ? "up" : "down"}]
        } elseif {$dep ne {}} {
            set kind [expr {$h1 ? "glitch" : "bump"}]
            foreach {key x f} [list glitch_min_v $mn min glitch_max_v $mx max] {
                set o [dict get $r $key]
                dict set r $key [expr {$o eq {} ? $x : ($f eq "min" ? min($o, $x) : max($o, $x))}]
            }
        } else {
            set kind same
        }
        dict incr r $kind
        if {$fdev > [dict get $r fall_dev_v]} { dict set r fall_dev_v $fdev }
        if {$fdep ne {}} { dict incr r fall_change }
        # the falling edge to q's first departure after it: in the low phase, or after the next rise
        if {$fdep eq {}} {
            set fdep [qwin_next_dep $cr $cf $tp $q $k $vdd $h1]
        }
        if {$fdep ne {}} {
            set x [expr {$fdep - $fe}]
            set o [dict get $r fall_first_ps]
            dict set r fall_first_ps [expr {$o eq {} ? $x : min($o, $x)}]
        }
        if {$dep eq {}} { continue }
        set d1 [expr {$dep - $re}]; set a1 [expr {$arr - $re}]
        set keys [list rise_first_ps $d1 min rise_settle_all_ps $a1 max]
        if {![llength $use] || $k in $use} { lappend keys rise_settle_ps $a1 max }
        if {$kind in {up bump}} { lappend keys rise_first_up_ps $d1 min } else { lappend keys rise_first_down_ps $d1 min }
        if {$kind eq "up"} { lappend keys rise_settle_up_ps $a1 max }
        if {$kind eq "down"} { lappend keys rise_settle_down_ps $a1 max }
        foreach {key x f} $keys {
            set o [dict get $r $key]
            dict set r $key [expr {$o eq {} ? $x : ($f eq "min" ? min($o, $x) : max($o, $x))}]
        }
    }
    if {[dict get $r edges] == 0} { error "monitor: qwin: no whole clock cycle inside q's run" }
    return $r
}
# q's first departure from its level after rising edge k + 1 (its high phase), or {} if none or
# outside the run
proc qwin_next_dep {cr cf tp q k vdd h1} {
    set re [lindex $cr [expr {$k + 1}]]
    set fe [first_in $cf $re 1e18]
    if {$re eq {} || $fe eq {} || $fe > [lindex $tp end]} { return {} }
    set hi [expr {0.9 * $vdd}]; set lo [expr {0.1 * $vdd}]
    foreach t $tp v $q {
        if {$t < $re} { continue }
        if {$t > $fe} { break }
        if {$h1 ? $v < $hi : $v > $lo} { return $t }
    }
    return {}
}
# one qwin run: {tp q cr cf ks use near}, near a dict cycle -> y - yb's arrival after its rising edge (ps)
proc qwin_run {dir name vdd fmon t1 tthr corr} {
    global QW_LEVELS QW_K0 QW_NEAR
    lassign [qwin_deck $vdd $fmon $t1 $tthr $corr $name] d tend r0 T
    run $dir $name $d $tend
    lassign [measure::read_wrdata [file join $dir $name.dat]] t clk q y
    set tp [lmap x $t {expr {$x * 1e12}}]
    set h [expr {$vdd / 2.0}]
    set cr [lmap x [measure::crossings $t $clk $h rise] {expr {$x*1e12}}]
    set cf [lmap x [measure::crossings $t $clk $h fall] {expr {$x*1e12}}]
    set yr [lmap x [measure::crossings $t $y 0.0 rise] {expr {$x*1e12}}]
    set yf [lmap x [measure::crossings $t $y 0.0 fall] {expr {$x*1e12}}]
    # the pattern's edges: the measured rising edge nearest each placed one; every far arrival at
    # least 0.15 T from a rising edge, each near one reported; each decision as the pattern's
    set use {}
    set ks {}
    set near {}
    for {set i 0} {$i < [llength $QW_LEVELS]} {incr i} {
        set rk [expr {$r0 + ($QW_K0 + $i - 2) * $T}]
        set e [first_in $cr [expr {$rk - 0.3*$T}] [expr {$rk + 0.3*$T}]]
        if {$e eq {}} { error "monitor: qwin: no rising edge of sclk within 0.3 T of [format %.1f $rk] ps (cycle $i)" }
        set k [lsearch -exact -real $cr $e]
        lappend ks $k
        set ye [first_in [lsort -real [concat $yr $yf]] [expr {$e - 0.5*$T}] [expr {$e + 0.4*$T}]]
        if {[dict exists $QW_NEAR $i]} {
            if {$ye eq {}} { error "monitor: qwin: no edge of y - yb about cycle $i" }
            dict set near $i [expr {$ye - $e}]
        } else {
            if {$ye ne {} && abs($ye - $e) < 0.15*$T} { error "monitor: qwin: a far arrival [format %.1f [expr {$ye - $e}]] ps from the rising edge in cycle $i" }
            lappend use $k
        }
    }
    return [list $tp $q $cr $cf $ks $use $near $T]
}
# Two runs: the first places the near arrivals from part ring's edges and part aper's instant; the
# second moves each near cycle's a by the first run's error (its arrival less its aim), so that its
# arrival lands within a fraction of a ps of its aim; the window is read from the second.
proc qwin_part {dir vdd fmon t1 tr tf} {
    global QW_LEVELS QW_NEAR
    set tthr [expr {($tr + $tf) / 2.0}]
    lassign [qwin_run $dir qwin0 $vdd $fmon $t1 $tthr {}] tp q cr cf ks use near T
    set corr {}
    dict for {i a} $near { dict set corr $i [expr {$a - $tthr - [dict get $QW_NEAR $i]}] }
    lassign [qwin_run $dir qwin $vdd $fmon $t1 $tthr $corr] tp q cr cf ks use near T
    set h [expr {$vdd / 2.0}]
    dict for {i a} $near {
        puts [format "note: qwin: cycle %d: y - yb %s %.3f ps after sclk's rising edge (aim %.3f; the flop's instant %.3f), q %d at the falling edge" \
                  $i [expr {[lindex $QW_LEVELS $i] ? "rose" : "fell"}] $a [expr {$tthr + [dict get $QW_NEAR $i]}] $tthr \
                  [expr {[value_at $tp $q [first_in $cf [lindex $cr [lindex $ks $i]] 1e18]] > $h}]]
    }
    # the window over the pattern's cycles (from its first edge to the edge after its last)
    set k0 [lindex $ks 0]; set k1 [expr {[lindex $ks end] + 1}]
    if {$k1 >= [llength $cr]} { error "monitor: qwin: the run ends before the pattern's last cycle ends" }
    set res [qwin_measure [lrange $cr $k0 $k1] $cf $tp $q $vdd [lmap k $use {expr {$k - $k0}}]]
    # the decisions as the pattern (far cycles), q read at each falling edge
    set bad 0
    for {set i 0} {$i < [llength $QW_LEVELS]} {incr i} {
        if {[dict exists $QW_NEAR $i]} { continue }
        set e [lindex $cr [lindex $ks $i]]
        set fe [first_in $cf $e 1e18]
        set qv [expr {[value_at $tp $q $fe] > $h}]
        if {$qv != [lindex $QW_LEVELS $i]} { incr bad }
    }
    dict set res wrong $bad
    dict set res t_high_ps [expr {[mean [lmap e [lrange $cr $k0 [expr {$k1 - 1}]] {expr {[first_in $cf $e 1e18] - $e}}]]}]
    dict set res period_ps $T
    return $res
}

# ---- acc -------------------------------------------------------------------------------------------
proc acc_part {dir vdd P} {
    global T PHERR CODES LEAD HOLD TAIL
    set d [bench::deck_head "monitor bench: acc" {spice/monitor.spice}]
    append d "\n.option method=trap gmin=1e-15\n[drv_subckt]\n"
    append d "Vdd vdd 0 $vdd\nVdm vdm 0 $vdd\nVdr vdr 0 $vdd\n"
    set ph {}
    for {set k 0} {$k < 8} {incr k} { lappend ph [expr {$k*$T/8 + [lindex $PHERR $k]}] }
    foreach c $CODES { lappend ph [expr {$c*$T/128}] }
    for {set k 0} {$k < 10} {incr k} {
        set td [expr {[lindex $ph $k] + 100.0}]
        append d [format "Vs%d s%d 0 pulse(0 %g %.4fp 15p 15p %gp %gp)\n" $k $k $vdd $td [expr {$T/2-15}] $T]
        append d "Rs$k s$k r$k {1k*rscale}\nXd$k r$k in$k vdr 0 mdrv\nCl$k in$k 0 {1f*cscale}\n"
    }
    # selects: 4 bits each of sa and sb, PWL levels with 20 ps edges through 2 kohm
    set tsw [expr {$HOLD*$T}]
    set t0s [expr {$LEAD*$T}]
    foreach X {a b} idx {2 3} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set pwl {}
            set prev -1
            set i 0
            foreach p $P {
                set v [expr {(([lindex $p $idx] >> $bit) & 1) ? $vdd : 0}]
                set ts [expr {$t0s + $i*$tsw}]
                if {$i == 0} { lappend pwl 0 $v } elseif {$v != $prev} {
                    lappend pwl [format %gp $ts] $prev [format %gp [expr {$ts+20}]] $v
                }
                set prev $v; incr i
            }
            append d "Vsel$X$bit vs$X$bit 0 pwl([join $pwl { }])\nRsel$X$bit vs$X$bit s$X$bit {2k*rscale}\n"
        }
    }
    append d "Ven ven 0 pwl(0 0 300p 0 320p $vdd)\nRen ven en {2k*rscale}\n"
    append d "Xmon in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 en q sclk vdm 0 monitor\n"
    append d "Cq q 0 {1f*cscale}\nCsclk sclk 0 {1f*cscale}\n"
    set tstop [expr {$t0s + [llength $P]*$tsw + $TAIL*$T}]
    # MON_ACC_TMAX (ps; a design-check knob, signoff sets none) sets the maximum step, default 1 ps
    set tmax [expr {[info exists ::env(MON_ACC_TMAX)] ? $::env(MON_ACC_TMAX) : 1}]
    if {![string is double -strict $tmax] || $tmax <= 0} { error "monitor: MON_ACC_TMAX $tmax is not a step in ps" }
    append d ".control\ntran 0.2p ${tstop}p 0 ${tmax}p\nlisting e\n"
    append d "meas tran idm avg i(vdm) from=1n to=${tstop}p\n"
    # the lanes at the monitor's taps' outputs, mon_mux's in8 and in9 (spice/monitor.spice since
    # 2026-12-21; this design aid was not run on the taps, and its OFFS were set for lanes without them)
    append d "wrdata acc.dat v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(xmon.tap0) v(xmon.tap1) v(xmon.y)-v(xmon.yb) v(q) v(sclk)\n"
    append d "[tran_end]\n.endc\n.end\n"
    set log [run $dir acc $d [expr {$tstop*1e-12}]]
    set ::ndev [regexp -all -line {^\s*\d+ : n\.} $log]
    return [list $log $tstop]
}

proc first_in {l lo hi} {
    foreach x $l { if {$x >= $lo && $x < $hi} { return $x } }
    return {}
}
proc all_in {l lo hi} {
    set o {}
    foreach x $l { if {$x >= $lo && $x < $hi} { lappend o $x } }
    return $o
}
# linear interpolation of v at t (ps), tp sorted
proc value_at {tp v t} {
    set lo 0; set hi [expr {[llength $tp] - 1}]
    if {$t < [lindex $tp 0] || $t > [lindex $tp end]} { error "monitor: $t ps is outside the run" }
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi)/2}]
        if {[lindex $tp $m] <= $t} { set lo $m } else { set hi $m }
    }
    set t0 [lindex $tp $lo]; set t1 [lindex $tp $hi]
    set v0 [lindex $v $lo]; set v1 [lindex $v $hi]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}]
}
proc mean {l} {
    if {![llength $l]} { error "monitor: a mean of nothing" }
    set s 0.0; foreach x $l { set s [expr {$s + $x}] }; return [expr {$s / [llength $l]}]
}

# The transient measurement of a pair (ps): for each rising (falling) edge of a in [w0, w1) the
# nearest rising (falling) edge of b within a period, b - a; |mean of the rising differences + mean
# of the falling ones| / 2. ra, fa, rb, fb: the inputs' crossings at vdd/2 (ps). Fails unless a has
# exactly m edges of each direction in the window and each has a b edge within a period.
proc pair_measure {ra fa rb fb w0 w1 T m} {
    set dd {}
    foreach A [list $ra $fa] B [list $rb $fb] {
        set diffs {}
        foreach ta [all_in $A $w0 $w1] {
            set best {}
            foreach tb [all_in $B [expr {$ta - $T}] [expr {$ta + $T}]] {
                if {$best eq {} || abs($tb - $ta) < abs($best - $ta)} { set best $tb }
            }
            if {$best eq {}} { error "monitor: no edge of b within a period of a's edge at $ta ps" }
            lappend diffs [expr {$best - $ta}]
        }
        if {[llength $diffs] != $m} { error "monitor: [llength $diffs] edges of a in the window, not $m" }
        lappend dd [mean $diffs]
    }
    return [expr {abs(([lindex $dd 0] + [lindex $dd 1]) / 2.0)}]
}

# The model's input: each pair's measurement, window, crossings of y - yb, clock edges and q.
proc acc_pairs {dir vdd P} {
    global T LEAD HOLD SETTLE M
    set cols [measure::read_wrdata [file join $dir acc.dat]]
    if {[llength $cols] != 14} { error "monitor: acc.dat has [llength $cols] columns, not 14" }
    set t [lindex $cols 0]
    set tp [lmap x $t {expr {$x * 1e12}}]
    set h [expr {$vdd / 2.0}]
    for {set k 0} {$k < 10} {incr k} {
        set v [lindex $cols [expr {$k + 1}]]
        set X(R,$k) [lmap x [measure::crossings $t $v $h rise] {expr {$x*1e12}}]
        set X(F,$k) [lmap x [measure::crossings $t $v $h fall] {expr {$x*1e12}}]
    }
    set y [lindex $cols 11]; set q [lindex $cols 12]; set sclk [lindex $cols 13]
    set yr [lmap x [measure::crossings $t $y 0.0 rise] {expr {$x*1e12}}]
    set yf [lmap x [measure::crossings $t $y 0.0 fall] {expr {$x*1e12}}]
    set ck [lmap x [measure::crossings $t $sclk $h rise] {expr {$x*1e12}}]
    set fmon_acc [measure::mean_freq [lmap x [all_in $ck 2000 1e9] {expr {$x*1e-12}}]]
    set margin 40.0
    set rows {}
    set i 0
    foreach p $P {
        lassign $p name kind sa sb so
        set ts [expr {$LEAD*$T + $i*$HOLD*$T}]
        incr i
        set w0 [first_in $X(R,$sa) [expr {$ts + ($SETTLE - 0.5)*$T}] [expr {$ts + ($SETTLE + 0.5)*$T}]]
        if {$w0 eq {}} { error "monitor: pair $name: no rising edge of in$sa to start its window" }
        set w1 [expr {$w0 + $M*$T}]
        if {$w1 + $margin > $ts + $HOLD*$T} { error "monitor: pair $name: its window runs past the pair" }
        set meas [pair_measure $X(R,$sa) $X(F,$sa) $X(R,$sb) $X(F,$sb) $w0 [expr {$w1 - $T/4}] $T $M]
        set lv [expr {[value_at $tp $y [expr {$w0 - $margin}]] > 0 ? 1 : 0}]
        set rs [all_in $yr [expr {$w0 - $margin}] [expr {$w1 + $margin}]]
        set fs [all_in $yf [expr {$w0 - $margin}] [expr {$w1 + $margin}]]
        set cks [all_in $ck $w0 $w1]
        # the flop's q 300 ps after each of its clock edges (it holds the decision while its clock is high)
        set qs [lmap c $cks {expr {[value_at $tp $q [expr {$c + 300}]] > $h ? 1 : 0}}]
        lappend rows [list $name $kind $sa $sb $so [format %.5f $meas] [format %.5f $w0] $lv \
                          [join [lmap x $rs {format %.5f $x}] " "] [join [lmap x $fs {format %.5f $x}] " "] \
                          [join [lmap x $cks {format %.5f $x}] " "] [join $qs " "]]
    }
    set path [file join $dir pairs.csv]
    set fh [open $path w]
    puts $fh "pair,kind,sa,sb,setoff_ps,measurement_ps,w0_ps,level0,rises_ps,falls_ps,clk_ps,q"
    foreach r $rows { puts $fh [join $r ,] }
    close $fh
    return [list $path $fmon_acc]
}

# ---- cin (design check) ------------------------------------------------------------------------------
proc cin_part {dir vdd} {
    set d [bench::deck_head "monitor bench: cin" {}]
    append d "\n.option method=trap gmin=1e-15\nVdd vdd 0 $vdd\n"
    for {set k 0} {$k < 10} {incr k} {
        append d [format "Vi%d in%d 0 pulse(0 %g %dp 20p 20p 400p 1000p)\n" $k $k $vdd [expr {100 + 60*$k}]]
    }
    append d "Xm in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 0 0 0 0 vdd 0 0 0 a b vdd 0 mon_mux\nCa a 0 {2f*cscale}\nCb b 0 {2f*cscale}\n"
    append d ".control\ntran 0.2p 800p 0 0.5p\n"
    for {set k 0} {$k < 10} {incr k} {
        set t0 [expr {100 + 60*$k - 5}]
        append d "meas tran q$k integ i(vi$k) from=${t0}p to=[expr {$t0+60}]p\n"
    }
    append d "[tran_end]\n.endc\n.end\n"
    set log [run $dir cin $d 800e-12]
    set cs {}
    for {set k 0} {$k < 10} {incr k} { lappend cs [expr {-[logval $log q$k cin] / $vdd * 1e15}] }
    puts "note: mux_cin_ff [join [lmap c $cs {format %.3f $c}] { }]"
    bench::figure mux_cin_spread_pct [expr {100.0*([tcl::mathfunc::max {*}$cs] - [tcl::mathfunc::min {*}$cs]) / [tcl::mathfunc::max {*}$cs]}]
}

# ---- main --------------------------------------------------------------------------------------------
proc main {} {
    global env T M
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::env SIGNOFF_VDD]
    foreach f [list [bench::env SIGNOFF_HEADER] [bench::env SIGNOFF_NETLIST]] {
        if {![file exists $f]} { error "monitor: missing $f" }
    }
    set fh [open [bench::env SIGNOFF_NETLIST] r]; set ntxt [read $fh]; close $fh
    foreach c {mon_mux mon_xor mon_flop mon_ring} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$c\\s" $ntxt]} { error "monitor: SIGNOFF_NETLIST has no subcircuit $c" }
    }
    set python [file join $bench::root .venv bin python]
    if {![file executable $python]} { error "monitor: no $python (make venv)" }
    file mkdir $dir
    bench::spiceinit $dir
    # the cells' identical parallel legs merged (lib/merge.tcl; the header)
    merge::use $dir
    set parts [expr {[info exists env(MON_PARTS)] ? $env(MON_PARTS) : {ring aper acc}}]
    foreach p $parts { if {$p ni {ring aper acc cin qwin}} { error "monitor: unknown part $p in MON_PARTS" } }
    puts "note: parts $parts"
    if {"cin" in $parts} { cin_part $dir $vdd }
    set full [expr {"ring" in $parts && "aper" in $parts && "acc" in $parts}]
    if {"ring" in $parts} {
        lassign [ring_part $dir $vdd] fmon vstop t1
        bench::figure f_mon_ghz [expr {$fmon / 1e9}]
        bench::figure ring_stopped_v $vstop
    }
    if {"aper" in $parts} {
        lassign [aper_part $dir $vdd] tr tf
        bench::figure flop_t_rise_ps $tr
        bench::figure flop_t_fall_ps $tf
        bench::figure flop_offset_ps [expr {$tf - $tr}]
    }
    if {"qwin" in $parts} {
        if {"ring" ni $parts || "aper" ni $parts} { error "monitor: part qwin needs parts ring and aper" }
        set w [qwin_part $dir $vdd $fmon $t1 $tr $tf]
        foreach k {rise_first_ps rise_first_up_ps rise_first_down_ps rise_settle_ps rise_settle_all_ps rise_settle_up_ps
                   rise_settle_down_ps fall_first_ps fall_change fall_dev_v glitch_min_v glitch_max_v up down glitch bump same wrong t_high_ps period_ps} {
            set v [dict get $w $k]
            if {$v eq {}} { puts "note: q_$k none" } else { bench::figure q_$k $v }
        }
        if {[dict get $w wrong]} { error "monitor: qwin: [dict get $w wrong] far decisions not as the pattern" }
    }
    if {"acc" in $parts} {
        set P [pairs]
        lassign [acc_part $dir $vdd $P] log tstop
        bench::figure power_uw [expr {-[logval $log idm acc] * $vdd * 1e6}]
        lassign [acc_pairs $dir $vdd $P] pairs_csv fmon_acc
        bench::figure f_mon_acc_ghz [expr {$fmon_acc / 1e9}]
    }
    if {$full} {
        set here [pwd]
        cd $bench::root
        set rc [catch {exec $python -m model.monitor $pairs_csv --f-mon-hz $fmon --thresholds-ps $tr $tr $tf $tf \
                           --period-ps $T --periods $M --csv [file join $dir monitor.csv] 2>@1} out]
        cd $here
        if {$rc} { error "monitor: model.monitor failed: $out" }
        foreach line [split $out \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { bench::figure $k $v } else { puts "note: $line" }
        }
    } else {
        puts "note: parts $parts: no reading (the count needs ring, aper and acc)"
    }
    bench::figure cpu_min [expr {$bench::cpu_s / 60.0}]
    bench::figure sim_ns  [expr {$::sim_s * 1e9}]
    bench::figure devices $::ndev
    if {!$full} { error "monitor: parts $parts leave err_ps unmeasured" }
}

# tests/monitor.test sources this file with ::monitor_test set, to test its procs without a run
if {![info exists ::monitor_test]} {
    if {[catch {main} msg opts]} {
        puts stderr [expr {[string match "monitor:*" $msg] ? $msg : "monitor: $msg"}]
        exit 1
    }
}
