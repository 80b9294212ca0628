# model.tcl: the phase-domain model and the block simulations that feed it (bench `model`), a signoff
# command bench.
#
# What is simulated, at the corner of SIGNOFF_HEADER (every leaf cell its xschem netlist from
# SIGNOFF_NETLIST, the levels above from spice/), each run trap, one thread, in SIGNOFF_DIR:
#
# 1. The preset (preset.cir): the control voltage v_pre at which the band search counts. While the
#    search runs the logic holds vc_pre's pre high and the pfd in reset, so vc_pre (cells/vc_pre.sch)
#    holds the filter's node against what hangs on it there: the lpf, and the pump idle (up and dn
#    low, its code the band table's for band 8, the search's first trial; ibias from the bias cell
#    with en high, the lanes' tail references into transistor diodes of nfin 8). pre comes from a DC
#    level through two rvt nfin-2 inverters, as the vc_pre check drives it. A DC operating point
#    (the filter's capacitors open: the hold value itself, which vc comes within 5 mV of 39-108 ns
#    after pre rises from the window's edges, and 60-148 ns from a cold chip (vc and C1's node at 0 V;
#    C1's node to 0.5 mV 101-251 ns) in the vc_pre check (cells/vc_pre.sch, 2026-12-23), inside
#    the start-up's 384 ns); v(vc) =
#    v_pre, written to preset.csv. The ring's vc input (gates of its bias devices only) is left out.
# 2. Oscillator tuning, band by band (decks kvco_bNN.cir, and kvco_bNN_xK.cir for more levels):
#    `ring` with its eight phase_buf and div8 on n0, each phase with its real loads (two lanes'
#    pi_mux and the monitor's mon_mux inputs, built as benches/vco.tcl builds them; their outputs on
#    {2f*cscale}; fb on {0.5f*cscale}), vc held by a source (it stands for the filter's node), the
#    band bits DC levels. From rest (uic, the supply up in 50 ps, a 200 uA 30 ps pulse out of n0 at
#    80 ps), vc at each of the run's levels in turn (ascending), each held WLEN = 3.6 estimated
#    periods (the period at v_pre over 1 + 0.8 (level - v_pre), the ring's gain about 0.8 of its
#    frequency a volt); the frequency of ph0 over the 2 whole periods after the first edge of each
#    window (measure::mean_freq; the period that holds the step is left out), the first window
#    counting from 0.25 ns plus one period. Maximum step: the shortest estimated period / 64, within
#    1 to 4 ps. The levels lie on a grid of 1/30 V about the preset, v_pre + k / 30 V: first
#    k = -2..2 for every band, which gives the band's frequency at v_pre (its count in the search)
#    and its slope about it. The bands: from a first guess (tt 6, ss 1, ff 12), outwards band by
#    band until the fastest band measured runs at or above 4.5 GHz at v_pre (or is band 0) and the
#    slowest at or below 63/64 x 3.5 GHz (or is band 15): the fastest then passes every trial for
#    targets up to 4.5 GHz and the slowest fails every trial down to 3.5 GHz even at the count's
#    ceiling, so the search's bracket never holds a band not measured (model/bench.py, next_band).
#    Then the band search as built (model/search.py's outcomes: whole counts, each trial's floor or
#    ceil, the RTL's bracket and ties) is run at every target 8 fref over 3.5-4.5 GHz (a 5 MHz grid,
#    and either side of every target at which a measured band's count is a whole number, where an
#    outcome changes), and each band is measured at more grid levels (a run of its own from rest)
#    wherever a target it is left in use for lies past its points: out to one grid level beyond
#    the first past the vc that the end point's local slope puts it at, asked again until every target lies within
#    its band's points (model/bench.py, extend; at most 4 rounds; no level outside 0.15-0.50 V).
#    A band's tuning f_b(vc) is the PCHIP interpolant of its points (the lock vc where
#    f_b(vc) = 8 fref); its oscillator gain at vc the local slope: the slope at vc of the
#    least-squares quadratic through the points of the interval that holds vc and one more on each
#    side (model/bench.py, local_slope; exact for a quadratic). The points must rise with vc.
# 3. Pump current by code (pump.cir): bias and cp, en at vdd, cp's output held by a source at VC_MID
#    (the middle of the pump's window); DC operating points for each code 0..15 with up on (dn off)
#    and with dn on (up off): i_up, i_dn. The same deck's .noise (not with KLU) of the current into
#    the held output, up and dn both on, at the lock case's code (below): the pump's noise while both
#    currents flow.
#    3b. The pump at each case's own lock vc (pump_vc.cir): the same circuit; for each code that a
#    case of the model (below) takes, up on (dn off) and dn on (up off), a DC sweep of the held
#    output in 0.1 mV steps from the least lock vc of that code's cases to the greatest (each point
#    from the one before; the first by gmin or source stepping, bench::ngspice_op_steps), read at
#    every case's vc (model/bench.py, pump-points: each lock vc to 0.1 mV): i_up, i_dn there,
#    pump_vc.csv. About 330 vcs and 4 to 6 sweeps a corner, 5 CPU-s (tt, 2026-12-23); an `op` a
#    point starts cold (0.17 CPU-s each). Where both ways were run (tt, code 3, 0.2567-0.2606 V) the
#    sweep read each op's current within 3e-6 of it (four vcs compared).
# 4. The PFD's overlap (pfd.cir): pfd, cp, bias and lpf (vc and C1's node from VC_MID), the pfd's ref
#    and fb each driven from a 20 ps pulse source through {50*rscale} and two inverters of
#    transistors (nfin 2/3, 4/6), the two edges together, 2 reference cycles (4 ns): the time up and
#    dn are both high (both above vdd/2) in the second cycle, t_on. At lock the pump's noise flows
#    for t_on a reference period: S_i,pump = S_i,on x t_on / Tref.
# 5. The ring's impulse sensitivity function (isf.cir), at the lock case's band and the vc at which
#    its tuning runs at 4 GHz (its period 250 ps): ring, eight phase_buf, div8, each phase loaded
#    by transistor stand-ins of its loads (per phase an inverter of nfin 4/4 for each lane's pi_mux
#    input, one of nfin 2/2 for the mon_mux input, each output on {1f*cscale}, as benches/vco.tcl
#    builds them where the muxes are absent: the ring node's load is the phase_buf it drives; what
#    lies beyond the buffer moves the ring node's charge little, and the stand-ins save about 520
#    devices of a long run). From rest as in 2; after 1.2 ns, 20 kicks of charge dq into n0 (a
#    current pulse of 1 ps rise, 2 ps flat, 1 ps fall: 3 ps x I), dq = 2 % of q_max measured before
#    the kicks: the same deck without the kick source runs first up to the first kick (isf0.cir),
#    and the AC run of 6. below at the first point of its last whole cycle (n0 at mid-swing,
#    rising; cnode0.cir) gives C_node, q_max = C_node x n0's swing in that cycle (until 2026-12-22
#    the kick was sized from an estimate, 25 fF + 35 fF x band / 15 times vdd, the ring's node before
#    2026-12-20: 2.16 to 2.44 % of q_max). The kicks lie 1.55 periods
#    apart, so that kick k falls at phase 11 k / 20 of the cycle and the 20 cover it in steps of
#    1/20; then 8 kicks of dq / 2, 1.625 periods apart, at every eighth of the cycle, for
#    linearity. dq was 1 % until 2026-12-19: the phase moved by a kick is then about 0.15 ps, and a
#    half kick's 0.07 ps sat close to the edges' numerical scatter; with the wire load doubled
#    (cwire = 0.3 fF, tt) a half kick read 0.755 of the full kicks' Gamma and failed the check.
#    At 2 % the same run read 1.011 and 0.885, and at tt as specified 0.995 and 0.966, jitter
#    1.257 ps against 1.25 ps at 1 % (signoff sim signoff/guphi.toml model --corner tt, with and
#    without --at cwire=3e-16, 2026-12-19). Maximum step: period / 200. Every edge of
#    ph0..ph7 (both directions) is fitted to one period and one offset a stretch between kicks
#    (model/isf.py); Gamma(x) = dphi q_max / dq. The linearity check: each half kick's Gamma
#    against the full kicks' Gamma at its phase (model/bench.py). One node stands for the eight:
#    the stages are equal and equally loaded (spice/ring.spice).
# 6. Device noise at the cycle's bias points (noise.cir, not with KLU): the deck of 5 with the kick
#    and start sources removed, div8 replaced by its own input buffer (a phase_buf on n0, its output
#    on {0.5f*cscale}: no DC operating point was found with the TSPC flops in), and every ring node
#    n0..n7 held by a source at its voltage at 8 points of one unkicked cycle of run 5 (the last
#    whole cycle before the first kick); .noise of the current into n0's source (ngspice's .noise output is a voltage: a current-controlled
#    voltage source of 1 V/A reads that current, and adds no noise), 10 kHz to 10 GHz, 5 points a
#    decade, fitted as W + F / f (white and flicker). An AC run at 1 GHz on n0's source with the
#    others held gives n0's small-signal capacitance at each point; q_max = C_node x V_swing with
#    C_node at the point nearest mid-swing on the rising edge and V_swing n0's peak-to-peak
#    voltage in that cycle.
# 7. R1's noise: 4 k T R1 x rscale (T the corner's temperature), R1 from the lpf cell's netlist.
#
# The model (model/bench.py, run with .venv/bin/python from the project's root; the equations in
# model/loop.py and model/noise.py):
#   The cases: every (target, band, count) of the band search as built over 3.5-4.5 GHz (2. above;
#     fref = target / 8), each locked where its band's tuning runs at the target (vc), its Kvco the
#     band's local slope there, its pump code the band table's for that band and count
#     (rtl/band_table.svh through model/search.py's read_table: columns by count where the table
#     has them, one code a band where it has one column), and the pump's i_up and i_dn of that
#     code at the case's own vc (3b. above). In lock the loop's small-signal gain is the current of
#     the wider pump pulse, the one whose edge the phase error moves: Icp = i_up where fb lags (up
#     the wider), i_dn where ref lags; the sign of the static phase error is not in the model, so
#     "the model takes both": every case is evaluated with Icp = i_up and again with Icp = i_dn, and
#     each figure's extreme is over both (model/bench.py, loop_cases). Until 2026-12-23 Icp was the
#     mean of i_up and i_dn at VC_MID for every case: at low vc i_dn is up to 4.9 % under i_up (ss,
#     code 6, 0.2251 V: 21.47 and 20.43 uA; the runs of 2026-12-23 below), which the mean at 0.325 V
#     hid (docs/failures/2026-12-23-model-pump-mean.md).
#   bw_min_mhz, bw_max_mhz, peaking_db: the extremes over every case and five filters of the
#     closed-loop -3 dB bandwidth and peaking of H = G / (1 + G), G = Icp Kvco Z / (N s) (Kvco in
#     Hz/V); the filters: the corner's own (R1 = 6k rscale, C1 = 30p cscale, C2 = 1.8p cscale) and
#     the four extremes of the spread, R1 = 6k x {0.8, 1.2}, C1 and C2 = their nominal x {0.9, 1.1},
#     which replace the corner's rscale and cscale in the filter only (the oscillator's and pump's
#     figures stay the corner's simulated ones). A note names each extreme's case (corner, target,
#     band, count, code, which current and its value, vc, slope, filter).
#   jitter_ps: integrated from 10 kHz to 200 MHz at 4 GHz, the lock case: the outcome of the search
#     at 4 GHz (fref 500 MHz) that most of the 32 choices of floor or ceil in its trials give (ties:
#     the faster band, then the count nearer 64), its code by its count, its local slope at its vc,
#     the corner's own filter, with i_up and with i_dn at its vc (the greater jitter of the two;
#     the pump's noise itself is the .noise of 3. at VC_MID): the ring's phase noise from its ISF and device noise (eight nodes),
#     high-passed; R1 band-passed; the pump low-passed; the reference assumed at -150 dBc/Hz, flat
#     (the specification gives none); the divider's and the PFD's own noise are not in it. An
#     estimate from simulated sensitivities and device noise: no transient here has noise.
#   lock_us: start-up, band search and lock detect, from the logic's sequence constants (rtl/
#     guphi_pkg.sv) plus the longest pull-in over the cases (model/lock_time.py, the corner's own
#     filter): for each band, code and current (i_up, i_dn), its cases at the lowest and the highest
#     target, the loop released at v_pre with the ring at the band's frequency there, the ring's gain over the pull-in
#     the secant from v_pre to the case's vc (the local slope where they meet).
# It writes preset.csv, kvco.csv (band,vc,f_hz: every band's points), pump.csv, pump_vc.csv
# (code,vc,i_up,i_dn), phase_noise.csv (each source's S_phi, open and closed loop;
# tools/plot_noise.py plots it), isf.csv, noise_points.csv and model_cases.csv (every case under
# every filter with each current: target, band, count, fail flag, code, vc, local slope, filter,
# pump (up or dn), Icp, bandwidth, peaking) into SIGNOFF_DIR.
#
# The cells' identical parallel legs are merged in every deck (lib/merge.tcl, merge::use; its header
# has the rule): the decks include the run folder's cells_merged.spice, in which ring_stage,
# phase_buf, pi_mux and pi_out hold one leg of each group of identical ones with m = K on every
# device and its wire capacitors K times over (ring_stage 88 devices -> 36, phase_buf 20 -> 4,
# pi_mux 182 -> 158, pi_out 28 -> 16; bias, cp, lpf and pfd have no such legs). Checked (2026-12-20,
# tt, the whole bench of then (two tuning points a band, 0.275 and 0.375 V, and the band nearest
# the target at VC_MID) with and without MERGE_LEGS=0, commit bf5aca1): every figure it prints the
# same to its printed digits (jitter_ps 1.30738, bw_min_mhz 7.59969, bw_max_mhz 12.4013,
# peaking_db 1.50835, lock_us 2.532) and every note the same; kvco.csv, pump.csv and
# model_cases.csv the same to the byte; the device noise of noise_points.csv within 5e-6 of itself,
# the node capacitance of cnode.csv within 1.5e-5, each source's S_phi in phase_noise.csv within
# 3e-6, the ISF within 8e-5; 4.1 CPU minutes against 8.9, 753 devices against 1153. At ss and ff
# (signoff sim signoff/guphi.toml model --corner C, 2026-12-20, the same code) the figures read as
# in the runs before the merge (commits d9dbb36 and 7aa0944, rounded to 2 or 3 digits) within
# their last digit (bandwidth 7.632 to 12.374 and 7.409 to 13.255 MHz, against 7.63 to 12.37 and
# 7.41 to 13.26; peaking 1.504 and 1.533 dB, jitter 1.743 and 1.091 ps, lock 2.854 and 2.170 us,
# against 1.50, 1.53, 1.74, 1.09, 2.85, 2.17), in 4.7 and 5.5 CPU minutes (8.3 and 10.7 in the CI
# run of ffa4f67).
# MERGE_LEGS = 0 (a design check; signoff never sets it) runs the cells unmerged.
#
# Cost: cpu_min (its ngspice runs' user and system time, bash's `times`), sim_ns (the simulated
# time of its transients), devices (the transistors in the largest deck, an oscillator-gain deck,
# from ngspice's expanded listing; merged legs count once).
#
# Runs with the pump at each case's lock vc, both currents (signoff sim signoff/guphi.toml model
# --corner C --out /tmp/pumpmodel/C_after, 2026-12-23 11:06-11:14 UTC, two side by side, commit
# 315b2c4: the bench as it stands but for this header and a comment), at tt / ss / ff, against
# "before", the mean of i_up and i_dn at VC_MID (commit ebe721a: ff a whole run of it; tt and ss
# whole runs of it whose figures stage, stopped by a change of the tree during the run, was run
# again on their folders with ebe721a's model/bench.py; the same simulations as after, to the
# byte in preset.csv, kvco.csv and pump.csv):
#   pump_vc.csv 332 / 329 / 391 points; i_dn / i_up 0.964-1.008 / 0.952-1.013 / 0.964-0.998 over
#   the cases; cpu_min 2.34 / 2.53 / 3.59 (before 2.29 / 2.49 / 3.47);
#   bw_min_mhz 6.420 / 6.730 / 6.841 (before 6.536 / 6.852 / 6.901): each the down current, R1 x
#   0.8, C x 1.1; tt band 5, 4.3672 GHz, count 67, code 3, vc 0.2567 V, i_dn 14.80 (i_up 15.35) uA;
#   ss band 3, 3.7200 GHz, count 68, code 6, vc 0.2251 V, 20.43 (21.47) uA; ff band 10, 4.1819
#   GHz, count 66, code 2, vc 0.2895 V, 14.96 (15.48) uA;
#   bw_max_mhz 13.748 / 13.671 / 13.711 (before 13.683 / 13.573 / 13.626): each the up current at
#   the preset, R1 x 1.2, C x 0.9; tt band 6, count 65, code 4, 18.94 uA; ss band 2, count 63, code
#   5, 18.16 uA; ff band 11, count 65, code 3, 20.43 uA;
#   peaking_db 1.684 / 1.632 / 1.615 (before 1.664 / 1.613 / 1.606): the least bandwidth's case
#   with the down current, C x 0.9;
#   jitter_ps 1.303 / 1.741 / 1.100 (before 1.302 / 1.737 / 1.094): the down current's (the up
#   current's 1.302 / 1.732 / 1.087);
#   lock_us 2.564 / 2.868 / 2.206 (before 2.562 / 2.868 / 2.204; pull-in 498 / 650 / 319 cycles).
#   With the wire doubled (--at cwire=3e-16, the same commit, 2026-12-23 11:10-11:24 UTC; before:
#   ebe721a's figures stage on each run's folder, t_on to 0.1 ps), tt / ss / ff: bw_min_mhz 6.352 /
#   6.359 / 6.712 (before 6.472 / 6.533 / 6.728; tt band 7, 3.5947 GHz, count 67, code 4, vc
#   0.2529 V, i_dn 18.48 of i_up 19.19 uA; ss band 3, 3.5697 GHz, count 68, code 6, vc 0.2236 V,
#   20.42 of 21.47 uA; ff band 11, count 63, code 2, vc 0.3758 V, 15.17 of 15.20 uA; R1 x 0.8,
#   C x 1.1: 5.9 / 6.0 / 11.9 % of margin), bw_max_mhz 13.333 / 13.161 / 13.434 (13.269 / 13.004 /
#   13.350), peaking_db 1.696 / 1.694 / 1.635 (1.675 / 1.664 / 1.633), jitter_ps 1.334 / 1.727 /
#   1.234 (1.328 / 1.726 / 1.228), lock_us 2.526 / 2.922 / 2.188 (2.526 / 2.920 / 2.184).
#   An independent closed form of the built band table with the cold chip's counts and both
#   currents read bw_min / bw_max / peaking 6.382 / 13.618 / 1.690 at tt, 6.484 / 13.480 / 1.673
#   at ss, 6.352 / 13.205 / 1.696 at tt with the wire doubled: at tt the least bandwidth agrees
#   within 0.6 % (0.0 % with the wire doubled, the same case), the peaking within 0.006 dB, the
#   greatest bandwidth within 1 % (this model higher); at ss this model reads the least 3.8 % and
#   the greatest 1.4 % higher and the peaking 0.04 dB lower. Its cases are the band search's
#   outcomes at the preset's counts, not the cold chip's: the difference at ss is not traced.
# Earlier runs (signoff sim signoff/guphi.toml model --corner C --out build/model_C, 2026-12-22, commit
# 47d749b, the band table of the tree: one column, BAND_ICP, of the vco runs of 2026-12-20), at
# tt / ss / ff:
#   preset v_pre 0.3249 / 0.3100 / 0.3374 V; bands used 5-8 / 2-4 / 9-14 (tt: band 5 down to
#   4.367 GHz, vc 0.257 V; ss: band 3 over 3.720-4.258 GHz, vc 0.225-0.389 V, band 4 up to
#   3.782 GHz, vc 0.388 V, local slope 2.516 GHz/V; 363 / 363 / 427 targets, 795 / 772 / 988
#   outcomes, none with the fail flag; every lock vc within 0.20-0.45 V);
#   bw_min_mhz 6.536 / 5.892 / 6.955 (tt band 5, 4.3672 GHz, count 67, code 3, vc 0.2567 V, slope
#   3.179 GHz/V; ss band 2, 4.1877 GHz, count 68, code 4, vc 0.2336 V, 2.872 GHz/V; ff band 10,
#   4.1819 GHz, count 66, code 2, vc 0.2895 V, 3.352 GHz/V; each R1 x 0.8, C x 1.1: the least
#   at ss is under the bw_low row's 6 MHz, docs/failures/2026-12-22-model-bw-low-search.md);
#   bw_max_mhz 12.834 / 12.658 / 13.667 (each a band at its preset, count 64 / 64 / 63: tt band 7
#   3.476 GHz/V, ss band 3 3.575, ff band 11 3.484; R1 x 1.2, C x 0.9);
#   peaking_db 1.664 / 1.783 / 1.598 (the least bandwidth's case, C x 0.9);
#   jitter_ps 1.302 / 1.737 / 1.094 (4 GHz: band 7 count 63 code 4, vc 0.3510 V, 3.424 GHz/V;
#   band 3 count 64 code 5, vc 0.3124 V, 3.565; band 11 count 65 code 3, vc 0.3042 V, 3.285; the
#   kicks 2.00 % of q_max, the half kicks 0.857-1.022 / 0.981-1.095 / 0.910-1.038 of the full
#   kicks' Gamma; with the kicks sized by the old estimate, 2.23 / 2.44 / 2.16 %, the same bench
#   otherwise at commit 9126599 read 1.3018 / 1.7361 / 1.0931 ps and every other figure the same);
#   lock_us 2.562 / 2.872 / 2.204 (pull-in 497 / 652 / 318 cycles: the least bandwidth's case at
#   tt and ss, ff band 9 at 4.4288 GHz, count 66);
#   cpu_min 2.29 / 2.49 / 3.55, sim_ns 46.1 / 52.6 / 53.8, devices 645.
#   Before (two points a band, 0.275 and 0.375 V, their secant as the gain, the band nearest the
#   target at VC_MID = 0.325 V at every corner; the runs of 2026-12-20 above): bw_min_mhz 7.600 /
#   7.632 / 7.409, bw_max_mhz 12.401 / 12.374 / 13.255, peaking_db 1.508 / 1.504 / 1.533.
#
# A missing input, an ngspice error, a transient that stops short, too few edges, a garbled number
# or a failed model step makes it exit non-zero.

set here [file dirname [info script]]
source [file join $here .. lib bench.tcl]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib merge.tcl]

set vc_mid  0.325
set vc_step 1e-4     ;# the grid of the lock vcs at which the pump's currents are read (model/bench.py, vc_key)
set grid    [expr {1.0 / 30.0}]
set kfirst  {-2 -1 0 1 2}
set relgain 0.8
set wlen    3.6
set tkick   0.25e-9
set guess   {tt 6 ss 1 ff 12}
set fref    500e6
set nkick   20
set nhalf   8
set kspace  1.55
set kfrac   0.02
set tisf0   1.2e-9
set npts    8
set sim_s   0.0
set ndev    0

# .venv/bin/python -m model.bench ARGS, from the project's root; its stdout
proc py {args} { return [pym model.bench {*}$args] }
proc pym {module args} {
    set python [file join $bench::root .venv bin python]
    if {![file executable $python]} { error "model: no $python (make venv)" }
    set here [pwd]
    cd $bench::root
    set rc [catch {exec $python -m $module {*}$args 2>@1} out]
    cd $here
    if {$rc} { error "model: $module $args failed: $out" }
    return $out
}

proc header_param {text name} {
    if {$name eq "temp"} {
        if {![regexp -line -nocase {^\s*\.temp\s+(\S+)} $text -> v]} { error "model: no .temp in SIGNOFF_HEADER" }
    } elseif {![regexp -line -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> v]} {
        error "model: no .param $name in SIGNOFF_HEADER"
    }
    if {![string is double -strict $v]} { error "model: $name = $v in SIGNOFF_HEADER is not a number" }
    return $v
}

proc main {} {
    global vc_mid guess fref ndev
    set dir     [bench::env SIGNOFF_DIR]
    bench::give_way   ;# nice 19, so that CI's single long runs take the cores first (lib/bench.tcl)
    set corner  [bench::env SIGNOFF_CORNER]
    set vdd     [bench::env SIGNOFF_VDD]
    set header  [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    foreach f [list $header $netlist] { if {![file exists $f]} { error "model: missing $f" } }
    file mkdir $dir
    set dir [file normalize $dir]
    bench::spiceinit $dir
    set fh [open $netlist r]; set ntxt [read $fh]; close $fh
    foreach c {ring_stage ring_kick phase_buf tspc_div2 pi_mux mon_mux cp bias lpf pfd} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$c\\s" $ntxt]} {
            error "model: SIGNOFF_NETLIST has no subcircuit $c"
        }
    }
    set fh [open $header r]; set htxt [read $fh]; close $fh
    set temp [header_param $htxt temp]
    # the cells' identical parallel legs merged (lib/merge.tcl; the header)
    merge::use $dir
    set rscale [header_param $htxt rscale]
    set cscale [header_param $htxt cscale]

    # 1. the preset: vc_pre holding the filter's node with pre high, the pump idle on it
    set vpre [run_preset $dir $vdd]
    puts [format "note: preset: vc_pre holds vc at %.4f V with pre high (DC operating point, the lpf and the idle pump on it)" $vpre]
    set fh [open [file join $dir preset.csv] w]; puts $fh "v_pre"; puts $fh [format %.6f $vpre]; close $fh
    set pcsv [file join $dir preset.csv]
    set kcsv [file join $dir kvco.csv]

    # 2. oscillator tuning, band by band: first at v_pre + k / 30 V (k in kfirst), outwards until
    # the bands bound the search's bracket for 3.5-4.5 GHz; then more levels where a band is used
    # past its points
    set b [expr {[dict exists $guess $corner] ? [dict get $guess $corner] : 6}]
    set kv {}
    set tper 250e-12
    # design-aid knob (signoff never sets it; the bench says so): MODEL_KVCO_CSV, a kvco.csv of an
    # earlier run, stands in for the oscillator-gain runs of a trial
    set trial [expr {[info exists ::env(MODEL_KVCO_CSV)] && $::env(MODEL_KVCO_CSV) ne ""}]
    if {$trial} {
        puts "note: MODEL_KVCO_CSV = $::env(MODEL_KVCO_CSV): a trial run, not the bench as specified"
        file copy -force $::env(MODEL_KVCO_CSV) $kcsv
    }
    set first 1
    while {!$trial} {
        set lv {}
        foreach k $::kfirst { lappend lv [format %.6f [expr {$vpre + $k * $::grid}]] }
        set res [run_kvco $dir $b $vdd $tper $first $lv $vpre ""]
        set first 0
        dict set kv $b $res
        write_kvco $dir $kv
        set ans [py next-band $kcsv $pcsv]
        puts "note: band $b: [kvco_text $res]; $ans"
        if {$ans eq "done"} break
        if {![regexp {^next (\d+)$} $ans -> b]} { error "model: unexpected answer from next-band: $ans" }
        # the next band's period at v_pre: that of its measured neighbour, 12 % longer for a slower band
        set ks [lsort -integer [dict keys $kv]]
        set nb [expr {$b > [lindex $ks end] ? [lindex $ks end] : [lindex $ks 0]}]
        set fn [dict get [dict get $kv $nb] [format %.6f $vpre]]
        set tper [expr {$b > $nb ? 1.12 / $fn : 1.0 / $fn / 1.12}]
    }
    set round 0
    while {!$trial} {
        set ans [py extend $kcsv $pcsv]
        if {$ans eq "done"} break
        if {[incr round] > 4} { error "model: the bands' levels still do not reach their use after 4 extensions: $ans" }
        foreach line [split $ans \n] {
            if {![regexp {^extend (\d+) (.+)$} $line -> eb levels]} { error "model: unexpected answer from extend: $line" }
            set pts [dict get $kv $eb]
            set res [run_kvco $dir $eb $vdd [expr {1.0 / [dict get $pts [format %.6f $vpre]]}] 0 $levels $vpre "_x$round"]
            dict set kv $eb [dict merge $pts $res]
            puts "note: band $eb, more levels: [kvco_text $res]"
        }
        write_kvco $dir $kv
    }
    set lp [py lock-point $kcsv $pcsv [expr {8 * $fref}]]
    if {![regexp {^band (\d+) vc (\S+) count (\d+) code (\d+)$} $lp -> lband lvc lcount lcode]} { error "model: lock-point: $lp" }
    puts "note: lock case at [expr {8 * $fref / 1e9}] GHz: band $lband, count $lcount, at vc = $lvc V, pump code $lcode (rtl/band_table.svh)"

    # 3. pump current by code, and its noise at the lock band's code
    run_pump $dir $vdd $lcode
    # 3b. the pump's up and down currents of every case's code at its own lock vc
    set pts {}
    foreach line [split [py pump-points $kcsv $pcsv [expr {8 * $fref}]] \n] {
        if {![regexp {^pump (\d+) (\S+)$} $line -> pc pv] || ![string is double -strict $pv]} { error "model: pump-points: $line" }
        lappend pts $pc $pv
    }
    run_pump_vc $dir $vdd $pts
    puts "note: pump at each case's lock vc: [expr {[llength $pts] / 2}] codes and vcs, two DC points each (pump_vc.csv)"
    # 4. the pfd's overlap
    set ton [run_pfd $dir $vdd]
    puts [format "note: up and dn both on for %.1f ps a cycle" [expr {$ton * 1e12}]]
    # 5. the ISF transient
    # the kicks sized from n0's capacitance, read at the unkicked start's mid-swing point
    set T [expr {1.0 / (8 * $fref)}]
    run_isf $dir $lband $lvc $vdd $T 0
    py isf-points $dir $vdd $::npts $::tisf0 0
    set c0 [run_noise $dir $lband $lvc $vdd 0]
    set fh [open [file join $dir isf_cycle0.csv] r]; set cyc [lindex [split [string trim [read $fh]] \n] 1]; close $fh
    set swing [lindex [split $cyc ,] 2]
    if {![string is double -strict $swing] || $swing < 0.3 * $vdd || $swing > 1.5 * $vdd} { error "model: n0's swing before the kicks reads `$swing`" }
    set qmax [expr {$c0 * $swing}]
    puts [format "note: ISF kicks sized from n0's capacitance %.2f fF (at mid-swing, rising) x its swing %.3f V = %.2f fC before the kicks (isf0, cnode0): dq = %.3f fC" \
        [expr {$c0 * 1e15}] $swing [expr {$qmax * 1e15}] [expr {$::kfrac * $qmax * 1e15}]]
    run_isf $dir $lband $lvc $vdd $T $qmax
    # 6. noise at the cycle's bias points
    py isf-points $dir $vdd $::npts $::tisf0
    run_noise $dir $lband $lvc $vdd
    # 7. the model
    set out [py figures $dir --corner $corner --vdd $vdd --temp $temp --rscale $rscale --cscale $cscale \
                 --netlist $netlist --fref $fref --ton $ton --lock-band $lband --lock-count $lcount]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            bench::figure $name $value
        } else {
            puts $line
        }
    }
    bench::figure cpu_min [expr {$bench::cpu_s / 60.0}]
    bench::figure sim_ns  [expr {$::sim_s * 1e9}]
    bench::figure devices $ndev
}

# kv: band -> {level (V, %.6f) -> f (Hz)}
proc write_kvco {dir kv} {
    set fh [open [file join $dir kvco.csv] w]
    puts $fh "band,vc,f_hz"
    foreach b [lsort -integer [dict keys $kv]] {
        set pts [dict get $kv $b]
        foreach v [lsort -real [dict keys $pts]] {
            puts $fh [format "%d,%s,%.6e" $b $v [dict get $pts $v]]
        }
    }
    close $fh
}

proc kvco_text {res} {
    set L {}
    foreach v [lsort -real [dict keys $res]] {
        lappend L [format "%.4f GHz at %.4f V" [expr {[dict get $res $v] / 1e9}] $v]
    }
    return [join $L ", "]
}

# The preset: vc_pre (pre high, driven from a DC level through two rvt nfin-2 inverters as the
# vc_pre check drives it) on the filter's node with its real load there: the lpf, and the pump idle
# (up and dn low, its code the band table's for the search's first trial band 8, its ibias from the
# bias cell with en high, the lanes' tail references into transistor diodes); a DC operating point.
# The ring's vc input (gates only) is left out. Returns v(vc).
proc run_preset {dir vdd} {
    set code [string trim [pym model.search code 8 64]]
    if {![string is integer -strict $code]} { error "model: model.search code 8 64 gave $code" }
    set fh [open [file join $dir preset.cir] w]
    puts $fh [bench::deck_head "model bench: the preset of vc_pre on the filter's node" {}]
    puts $fh "vdd vdd 0 $vdd"
    puts $fh "ven en 0 $vdd"
    puts $fh "vpin pin 0 $vdd"
    puts $fh "Ndr1p pinb pin vdd vdd pmos_rvt l=20n nfin=2"
    puts $fh "Ndr1n pinb pin 0 0 nmos_rvt l=20n nfin=2"
    puts $fh "Ndr2p pre pinb vdd vdd pmos_rvt l=20n nfin=2"
    puts $fh "Ndr2n pre pinb 0 0 nmos_rvt l=20n nfin=2"
    puts $fh "xpre pre vc vc1 vdd 0 vc_pre"
    puts $fh "xlpf vc vc1 0 lpf"
    puts $fh "xbias en ibias ipi0 ipi1 vdd 0 bias"
    puts $fh "Nl0 ipi0 ipi0 0 0 nmos_lvt l=20n nfin=8"
    puts $fh "Nl1 ipi1 ipi1 0 0 nmos_lvt l=20n nfin=8"
    foreach s {up upb dn dnb} l [list 0 $vdd 0 $vdd] { puts $fh "v$s $s 0 $l" }
    for {set k 0} {$k < 4} {incr k} { puts $fh "vicp$k icp$k 0 [expr {(($code >> $k) & 1) ? $vdd : 0}]" }
    puts $fh "xcp up upb dn dnb icp0 icp1 icp2 icp3 ibias vc vdd 0 cp"
    puts $fh ".control"
    puts $fh "op"
    puts $fh "let vp = v(vc)"
    puts $fh "echo preset \$&vp"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set log [bench::ngspice_op_steps $dir preset.cir {^preset }]
    set v ""
    foreach line [split $log \n] { regexp {^preset (\S+)$} [string trim $line] -> v }
    if {![string is double -strict $v] || $v < 0.15 || $v > 0.5} { error "model: the preset reads `$v`, not a vc of 0.15-0.5 V" }
    return $v
}

proc bits_dc {b vdd} {
    set L {}
    for {set k 0} {$k < 4} {incr k} { lappend L "vb$k b$k 0 [expr {(($b >> $k) & 1) ? $vdd : 0}]" }
    return [join $L \n]
}

# The loads on ph0..ph7 (benches/vco.tcl's construction): real pi_mux and mon_mux, or stand-ins.
proc loads_text {real} {
    set L {}
    lappend L ".subckt model_loads ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss"
    if {$real} {
        lappend L "xpi0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss vdd vss vdd vss vdd a0p a0n b0p b0n a0d b0d vdd vss pi_mux"
        lappend L "xpi1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss vdd vss vss vdd a1p a1n b1p b1n a1d b1d vdd vss pi_mux"
        foreach n {a0p a0n b0p b0n a1p a1n b1p b1n} { lappend L "c$n $n vss {2f*cscale}" }
        lappend L "xmm ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss vss vss vss vss vss vdd vss vss vss ma mb vdd vss mon_mux"
        lappend L "cma ma vss {2f*cscale}"
        lappend L "cmb mb vss {2f*cscale}"
    } else {
        for {set k 0} {$k < 8} {incr k} {
            foreach l {0 1} {
                lappend L "Npi${k}${l}p pio${k}${l} ph$k vdd vdd pmos_lvt l=20n nfin=4"
                lappend L "Npi${k}${l}n pio${k}${l} ph$k vss vss nmos_lvt l=20n nfin=4"
                lappend L "cpi${k}${l} pio${k}${l} vss {1f*cscale}"
            }
            lappend L "Nmm${k}p mmo$k ph$k vdd vdd pmos_lvt l=20n nfin=2"
            lappend L "Nmm${k}n mmo$k ph$k vss vss nmos_lvt l=20n nfin=2"
            lappend L "cmm$k mmo$k vss {1f*cscale}"
        }
    }
    lappend L ".ends model_loads"
    return [join $L \n]
}

# The ring, its buffers, div8 and the loads (the oscillator as the loop sees it).
proc osc_text {b vdd real} {
    set L [list [loads_text $real]]
    lappend L "vddl vddl 0 pwl(0 0 50p $vdd)"
    lappend L [bits_dc $b $vdd]
    # the ring's en (its kick, cells/ring_kick.sch) on the deck's supply: the kick off, the ring free
    lappend L "xring vc b0 b1 b2 b3 vdd n0 n1 n2 n3 n4 n5 n6 n7 vdd 0 ring"
    for {set k 0} {$k < 8} {incr k} { lappend L "xpb$k n$k ph$k vdd 0 phase_buf" }
    lappend L "xdiv n0 fb vdd 0 div8"
    lappend L "cfb fb 0 {0.5f*cscale}"
    lappend L "xload ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddl 0 model_loads"
    return [join $L \n]
}

# Open-loop points of band b at the levels (V, ascending as given), vc stepping from one to the
# next; tper the estimated period at vpre. Returns {level -> f}. Each level's window lasts WLEN
# periods estimated from tper and a relative gain of RELGAIN /V about vpre.
proc run_kvco {dir b vdd tper first levels vpre suffix} {
    global wlen tkick relgain
    set levels [lsort -real $levels]
    set tries 0
    set scale 1.0
    set tsc 1.0
    while 1 {
        incr tries
        set T [expr {$tper * $scale}]
        set Tmin $T
        set bounds [list [expr {$tkick + $T}]]
        foreach v $levels {
            set Tv [expr {$T / max(0.5, 1.0 + $relgain * ($v - $vpre))}]
            set Tmin [expr {min($Tmin, $Tv)}]
            lappend bounds [expr {[lindex $bounds end] + $wlen * $Tv}]
        }
        set tstop [lindex $bounds end]
        set tmax [expr {$Tmin / 64.0}]
        if {$tmax > 4e-12} { set tmax 4e-12 }
        if {$tmax < 1e-12} { set tmax 1e-12 }
        set tmax [expr {$tmax * $tsc}]
        set name [format "kvco_b%02d%s" $b $suffix]
        set pwl [list 0 [lindex $levels 0]]
        foreach v [lrange $levels 1 end] t [lrange $bounds 1 end-1] {
            lappend pwl [format %.6g $t] [lindex $pwl end] [format %.6g [expr {$t + 1e-12}]] $v
        }
        set fh [open [file join $dir $name.cir] w]
        puts $fh [bench::deck_head "model bench: oscillator tuning, band $b" {spice/ring.spice spice/div8.spice}]
        puts $fh "vdd vdd 0 pwl(0 0 50p $vdd)"
        puts $fh "vvc vc 0 pwl([join $pwl { }])"
        puts $fh [osc_text $b $vdd 1]
        puts $fh "ikick n0 0 pulse(0 200u 80p 10p 10p 30p 1)"
        puts $fh ".option method=trap"
        puts $fh ".control"
        puts $fh "tran [format %.4g [expr {$tmax / 2}]] [format %.6g $tstop] 0 [format %.4g $tmax] uic"
        if {$first} { puts $fh "listing e" }
        puts $fh "wrdata $name.txt v(ph0)"
        puts $fh "let tlast = time\[length(time) - 1\]"
        puts $fh "echo tran_end = \$&tlast"
        puts $fh ".endc"
        puts $fh ".end"
        close $fh
        file delete -force [file join $dir $name.txt]
        if {[catch {bench::ngspice $dir [file join $dir $name.cir] [expr {$tstop * (1 - 1e-4)}]} log opts]} {
            if {$tries >= 3} { return -options $opts $log }
            puts "note: band $b: [string range $log 0 200]; running it again with half the maximum step"
            set tsc [expr {$tsc / 2.0}]
            continue
        }
        set ::sim_s [expr {$::sim_s + $tstop}]
        if {$first} { set ::ndev [regexp -all -line {^\s*\d+ : n\.} $log] }
        lassign [measure::read_wrdata [file join $dir $name.txt]] tv ph
        set edges [measure::crossings $tv $ph [expr {$vdd / 2.0}] rise]
        set out {}
        set ok 1
        foreach v $levels w0 [lrange $bounds 0 end-1] w1 [lrange $bounds 1 end] {
            set in {}
            foreach e $edges { if {$e > $w0 && $e <= $w1} { lappend in $e } }
            if {[llength $in] < 3} { set ok 0; break }
            dict set out $v [measure::mean_freq [lrange $in 0 2]]
        }
        if {$ok} { return $out }
        if {$tries >= 3} { error "model: too few edges in band $b's windows" }
        puts "note: band $b: too few edges; running it again with windows twice as long"
        set scale [expr {$scale * 2.0}]
    }
}

# The pump's DC circuit of run_pump and run_pump_vc: bias (en at vdd) feeding cp, the lanes' tail
# references into transistor diodes, up/upb/dn/dnb and the code pins on DC sources (set by alter),
# the output on the net out, which each deck holds with its own source vout.
proc pump_circuit {vdd} {
    set L [list "vdd vdd 0 $vdd" "ven en 0 $vdd" "xbias en ibias ipi0 ipi1 vdd 0 bias" \
               "* the lanes' tail references terminate in diodes of transistors (their loads)" \
               "Nl0 ipi0 ipi0 0 0 nmos_lvt l=20n nfin=8" "Nl1 ipi1 ipi1 0 0 nmos_lvt l=20n nfin=8"]
    foreach s {up upb dn dnb} { lappend L "v$s $s 0 0" }
    for {set k 0} {$k < 4} {incr k} { lappend L "vicp$k icp$k 0 0" }
    lappend L "xcp up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd 0 cp"
    return [join $L \n]
}

# Pump current of every code (DC), and the pump's noise with both currents on at code lcode.
proc run_pump {dir vdd lcode} {
    global vc_mid
    set fh [open [file join $dir pump.cir] w]
    puts $fh [bench::deck_head "model bench: pump current by code" {}]
    puts $fh [pump_circuit $vdd]
    puts $fh "vout out 0 dc $vc_mid ac 0"
    puts $fh "hsense sense 0 vout 1"
    puts $fh "vnin nin 0 dc 0 ac 1"
    puts $fh "rnin nin 0 1k"
    # 10 Gohm from every node to ground: the disabled groups' inner nodes have no DC path but through
    # off devices (cells/cp.sch); at most 70 pA a node, under 1e-5 of the smallest pump current
    puts $fh ".option rshunt=1e10"
    puts $fh ".control"
    puts $fh "set filetype=ascii"
    puts $fh "echo pump_begin"
    # codes in Gray order and the two states alternating (up dn, dn up, ...), so that each
    # operating point starts from the one before it with one change: with codes in counting order
    # the step from 7 to 8 sent ngspice into gmin stepping through a singular matrix
    set order {}
    set j 0
    foreach c {0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8} {
        lappend order $c [expr {$j % 2 ? {dn up} : {up dn}}]
        incr j
    }
    foreach {c sts} $order {
        for {set k 0} {$k < 4} {incr k} { puts $fh "alter vicp$k dc = [expr {(($c >> $k) & 1) ? $vdd : 0}]" }
        foreach st $sts {
            if {$st eq "up"} { set lv [list $vdd 0 0 $vdd] } else { set lv [list 0 $vdd $vdd 0] }
            foreach s {up upb dn dnb} l $lv { puts $fh "alter v$s dc = $l" }
            puts $fh "op"
            puts $fh "let iout = i(vout)"
            puts $fh "echo pump $c $st \$&iout"
        }
    }
    for {set k 0} {$k < 4} {incr k} { puts $fh "alter vicp$k dc = [expr {(($lcode >> $k) & 1) ? $vdd : 0}]" }
    foreach s {up upb dn dnb} l [list $vdd 0 $vdd 0] { puts $fh "alter v$s dc = $l" }
    puts $fh "noise v(sense) vnin dec 5 1e4 1e10"
    puts $fh "setplot previous"
    puts $fh "wrdata pump_noise.txt onoise_spectrum"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set log [bench::ngspice_op_steps $dir pump.cir {^pump }]
    set rows {}
    foreach line [split $log \n] {
        if {[regexp {^pump (\d+) (up|dn) (\S+)$} [string trim $line] -> c st i]} {
            if {![string is double -strict $i]} { error "model: pump current $i is not a number" }
            dict set rows $c $st $i
        }
    }
    if {[dict size $rows] != 16} { error "model: pump.log holds [dict size $rows] codes of 16" }
    set fh [open [file join $dir pump.csv] w]
    puts $fh "code,i_up,i_dn"
    foreach c [lsort -integer [dict keys $rows]] {
        # i(vout) is the current into the held output's source: the pump's up current flows into
        # it (positive), its down current out of it
        set iu [dict get $rows $c up]
        set id [expr {-[dict get $rows $c dn]}]
        puts $fh [format "%d,%.6e,%.6e" $c $iu $id]
    }
    close $fh
}

# The pump's up and down currents at each (code, vc) of pts (a flat list code vc code vc ..., the vcs
# on the 0.1 mV grid of model/bench.py's vc_key): the deck of run_pump (bias and cp, en at vdd, the
# lanes' tail references into diodes, rshunt), the output held by its source at each vc. For each
# code, with up on (dn off) and with dn on (up off), a DC sweep of the held output in 0.1 mV steps
# from the code's least vc to its greatest, so that every vc asked for is a point of it: each point
# starts from the one before (an `op` a point starts cold, through gmin stepping, about 0.17 CPU-s
# each, 2026-12-23). Writes pump_vc.csv (code,vc,i_up,i_dn) at the vcs of pts.
proc run_pump_vc {dir vdd pts} {
    global vc_step
    if {![llength $pts] || [llength $pts] % 2} { error "model: run_pump_vc: no (code, vc) pairs" }
    set by {}
    foreach {c v} $pts { dict lappend by $c $v }
    set fh [open [file join $dir pump_vc.cir] w]
    puts $fh [bench::deck_head "model bench: pump current at each case's lock vc" {}]
    puts $fh [pump_circuit $vdd]
    puts $fh "vout out 0 [lindex $pts 1]"
    # 10 Gohm from every node to ground, as in pump.cir (run_pump)
    puts $fh ".option rshunt=1e10"
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    set sweeps {}
    foreach c [lsort -integer [dict keys $by]] {
        set vs [lsort -real [dict get $by $c]]
        set lo [lindex $vs 0]; set hi [lindex $vs end]
        for {set k 0} {$k < 4} {incr k} { puts $fh "alter vicp$k dc = [expr {(($c >> $k) & 1) ? $vdd : 0}]" }
        foreach st {up dn} lv [list [list $vdd 0 0 $vdd] [list 0 $vdd $vdd 0]] {
            foreach s {up upb dn dnb} l $lv { puts $fh "alter v$s dc = $l" }
            # one step past hi, so that rounding in the sweep's own sum never drops its last point
            puts $fh [format "dc vout %s %.6f %.6f" $lo [expr {$hi + 0.5 * $vc_step}] $vc_step]
            puts $fh "wrdata pump_vc_${c}_$st.txt i(vout)"
            puts $fh "echo pumpvc $c $st done"
            lappend sweeps $c $st $lo
        }
    }
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    foreach {c st lo} $sweeps { file delete -force [file join $dir pump_vc_${c}_$st.txt] }
    bench::ngspice_op_steps $dir pump_vc.cir {^pumpvc }
    set rows {}
    foreach {c st lo} $sweeps {
        lassign [measure::read_wrdata [file join $dir pump_vc_${c}_$st.txt]] sv si
        foreach v [lsort -real -unique [dict get $by $c]] {
            set k [expr {int(round(($v - $lo) / $vc_step))}]
            set vk [lindex $sv $k]
            if {$vk eq "" || abs($vk - $v) > 0.01 * $vc_step} { error "model: pump_vc_${c}_$st.txt has no point at vc $v (point $k: `$vk`)" }
            set i [lindex $si $k]
            if {![string is double -strict $i]} { error "model: pump current $i at code $c, vc $v is not a number" }
            # i(vout): the current into the held output's source (run_pump): up's flows into it
            dict set rows [list $c $v] $st [expr {$st eq "up" ? $i : -$i}]
        }
    }
    set fh [open [file join $dir pump_vc.csv] w]
    puts $fh "code,vc,i_up,i_dn"
    dict for {k r} $rows { puts $fh [format "%d,%s,%.6e,%.6e" {*}$k [dict get $r up] [dict get $r dn]] }
    close $fh
}

# The pfd's both-on time at zero phase difference (s).
proc run_pfd {dir vdd} {
    global vc_mid fref
    set tref [expr {1.0 / $fref}]
    set tstop [expr {2.0 * $tref}]
    set fh [open [file join $dir pfd.cir] w]
    puts $fh [bench::deck_head "model bench: the pfd's overlap" {}]
    puts $fh "vdd vdd 0 $vdd"
    puts $fh "vddl vddl 0 $vdd"
    puts $fh "ven en 0 $vdd"
    for {set k 0} {$k < 4} {incr k} { puts $fh "vicp$k icp$k 0 0" }
    foreach s {ref fb} {
        puts $fh [format "v${s}s ${s}s 0 pulse(0 %s %.6g 20p 20p %.6g %.6g)" $vdd [expr {0.25 * $tref}] [expr {0.5 * $tref - 20e-12}] $tref]
        puts $fh "r${s}s ${s}s ${s}r {50*rscale}"
        puts $fh "N${s}1p ${s}x ${s}r vddl vddl pmos_lvt l=20n nfin=3"
        puts $fh "N${s}1n ${s}x ${s}r 0 0 nmos_lvt l=20n nfin=2"
        puts $fh "N${s}2p ${s} ${s}x vddl vddl pmos_lvt l=20n nfin=6"
        puts $fh "N${s}2n ${s} ${s}x 0 0 nmos_lvt l=20n nfin=4"
    }
    puts $fh "xpfd ref fb 0 up upb dn dnb vdd 0 pfd"
    puts $fh "xbias en ibias ipi0 ipi1 vdd 0 bias"
    puts $fh "Nl0 ipi0 ipi0 0 0 nmos_lvt l=20n nfin=8"
    puts $fh "Nl1 ipi1 ipi1 0 0 nmos_lvt l=20n nfin=8"
    puts $fh "xcp up upb dn dnb icp0 icp1 icp2 icp3 ibias vc vdd 0 cp"
    puts $fh "xlpf vc vc1 0 lpf"
    puts $fh ".ic v(vc)=$vc_mid v(vc1)=$vc_mid"
    puts $fh ".option method=trap"
    puts $fh ".control"
    puts $fh "tran 1p [format %.6g $tstop] 0 2p"
    puts $fh "wrdata pfd.txt v(up) v(dn)"
    puts $fh "let tlast = time\[length(time) - 1\]"
    puts $fh "echo tran_end = \$&tlast"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    file delete -force [file join $dir pfd.txt]
    bench::ngspice $dir [file join $dir pfd.cir] [expr {$tstop * (1 - 1e-4)}]
    set ::sim_s [expr {$::sim_s + $tstop}]
    lassign [measure::read_wrdata [file join $dir pfd.txt]] tv up dn
    set lvl [expr {$vdd / 2.0}]
    set t0 $tref
    set w {}
    foreach v [list $up $dn] {
        set r {}; set f {}
        foreach e [measure::crossings $tv $v $lvl rise] { if {$e > $t0} { lappend r $e } }
        foreach e [measure::crossings $tv $v $lvl fall] { if {$e > $t0} { lappend f $e } }
        if {![llength $r] || ![llength $f]} { error "model: pfd: no pulse on up or dn in the second cycle" }
        lappend w [lindex $r 0] [lindex $f 0]
    }
    lassign $w ur uf dr df
    set ton [expr {min($uf, $df) - max($ur, $dr)}]
    if {$ton <= 0 || $ton > 0.5 * $tref} { error "model: pfd: both-on time $ton s out of range" }
    return $ton
}

# The kicked transient at the lock band. Writes isf.txt (v(n0..n7), v(ph0..ph7)) and kicks.csv.
# T: the period at vc, where the band runs at 8 fref (vc from lock-point). qmax: the charge the kicks
# are sized from (dq = KFRAC qmax); qmax = 0: the unkicked start alone (isf0.cir, up to the first
# kick's time; isf0.txt and kicks0.csv), from which n0's capacitance is read before the kicked run.
proc run_isf {dir b vc vdd T qmax} {
    global nkick nhalf kspace kfrac tisf0
    set dq [expr {$kfrac * $qmax}]
    set tag [expr {$qmax > 0 ? "" : "0"}]
    # kick times: full kicks k = 0..nkick-1, KSPACE = 1.55 periods apart (31 / 20: kick k at phase
    # 11 k / 20 of the cycle, all 20 phases once); then NHALF = 8 half kicks 1.625 periods apart
    # from where kick 20 would be (phase 0): phases 0, 5/8, 1/4, 7/8, 1/2, 1/8, 3/4, 3/8, every
    # eighth of the cycle. Gamma exceeds 0.3 of its peak over about a fifth of the cycle around each
    # of n0's two edges (ff, ring of 2026-12-20), so an eighth-cycle grid puts a half kick in each;
    # four half kicks on a quarter-cycle grid missed both there (phases 0.085, 0.336, 0.583, 0.834)
    # and the linearity check could not run.
    set times {}
    set charges {}
    for {set k 0} {$k < $nkick} {incr k} {
        lappend times [expr {$tisf0 + $k * $kspace * $T}]; lappend charges $dq
    }
    for {set j 0} {$j < $nhalf} {incr j} {
        lappend times [expr {$tisf0 + ($nkick * $kspace + 1.625 * $j) * $T}]; lappend charges [expr {$dq / 2.0}]
    }
    set tstop [expr {$qmax > 0 ? [lindex $times end] + 2.0 * $T : $tisf0}]
    set pwl [list 0 0]
    foreach tk $times q $charges {
        set i [expr {$q / 3e-12}]
        lappend pwl $tk 0 [expr {$tk + 1e-12}] $i [expr {$tk + 3e-12}] $i [expr {$tk + 4e-12}] 0
    }
    set fh [open [file join $dir kicks$tag.csv] w]
    puts $fh "t_s,dq_c"
    foreach tk $times q $charges { puts $fh [format "%.9e,%.6e" [expr {$tk + 2e-12}] $q] }
    close $fh
    set tmax [expr {$T / 200.0}]
    set fh [open [file join $dir isf$tag.cir] w]
    puts $fh [bench::deck_head "model bench: the ring's ISF, band $b" {spice/ring.spice spice/div8.spice}]
    puts $fh "vdd vdd 0 pwl(0 0 50p $vdd)"
    puts $fh "vvc vc 0 $vc"
    puts $fh [osc_text $b $vdd 0]
    puts $fh "ikick n0 0 pulse(0 200u 80p 10p 10p 30p 1)"
    if {$qmax > 0} { puts $fh "iisf 0 n0 pwl([join [lmap x $pwl {format %.9g $x}] { }])" }
    puts $fh ".option method=trap"
    puts $fh ".control"
    puts $fh "tran [format %.4g [expr {$tmax / 2}]] [format %.6g $tstop] 0 [format %.4g $tmax] uic"
    set vs {}
    for {set k 0} {$k < 8} {incr k} { lappend vs v(n$k) }
    for {set k 0} {$k < 8} {incr k} { lappend vs v(ph$k) }
    puts $fh "wrdata isf$tag.txt [join $vs { }]"
    puts $fh "let tlast = time\[length(time) - 1\]"
    puts $fh "echo tran_end = \$&tlast"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    file delete -force [file join $dir isf$tag.txt]
    bench::ngspice $dir [file join $dir isf$tag.cir] [expr {$tstop * (1 - 1e-4)}]
    set ::sim_s [expr {$::sim_s + $tstop}]
}

# .noise and AC at the bias points of points.csv (written by model.bench isf-points).
# tag 0: the AC run alone at point 0 of points0.csv (cnode0.cir, cnode0.csv); returns n0's
# capacitance there.
proc run_noise {dir b vc vdd {tag ""}} {
    set fh [open [file join $dir points$tag.csv] r]; set txt [read $fh]; close $fh
    set lines [lrange [split [string trim $txt] \n] 1 end]
    if {[llength $lines] < 8} { error "model: points$tag.csv holds [llength $lines] points, fewer than 8" }
    set deck [expr {$tag eq "" ? "noise" : "cnode$tag"}]
    if {$tag ne ""} { set lines [lrange $lines 0 0] }
    set fh [open [file join $dir $deck.cir] w]
    puts $fh [bench::deck_head "model bench: ring noise at the cycle's bias points, band $b" {spice/ring.spice spice/div8.spice}]
    puts $fh "vdd vdd 0 $vdd"
    puts $fh "vvc vc 0 $vc"
    # div8 is left out here, its input buffer kept (n0's load): a TSPC flop's dynamic nodes have no
    # DC operating point that ngspice found (gmin and source stepping failed with div8 in)
    set otxt [string map [list "pwl(0 0 50p $vdd)" $vdd "xdiv n0 fb vdd 0 div8" "xdivb n0 ck0 vdd 0 phase_buf\ncck0 ck0 0 {0.5f*cscale}"] [osc_text $b $vdd 0]]
    puts $fh $otxt
    set first [split [lindex $lines 0] ,]
    for {set k 0} {$k < 8} {incr k} { puts $fh "vn$k n$k 0 dc [lindex $first [expr {2 + $k}]] ac 0" }
    puts $fh "hsense sense 0 vn0 1"
    puts $fh "vnin nin 0 dc 0 ac 1"
    puts $fh "rnin nin 0 1k"
    # rshunt: 10 Gohm from every node to ground. With the ring's nodes held, the band bank's
    # switched-off capacitor nodes (ring_stage's swp/swn) have no DC path but through an off device;
    # without it gmin and source stepping failed at every point and only ngspice's transient
    # operating point found one (about a minute a point, 2026-12-19). Its 4kT/R, 1.7e-30 A^2/Hz a
    # node, is far below the devices' noise.
    puts $fh ".option rshunt=1e10"
    puts $fh ".control"
    set j 0
    foreach line $lines {
        set f [split $line ,]
        for {set k 0} {$k < 8} {incr k} { puts $fh "alter vn$k dc = [lindex $f [expr {2 + $k}]]" }
        if {$tag eq ""} {
            puts $fh "noise v(sense) vnin dec 5 1e4 1e10"
            puts $fh "setplot previous"
            puts $fh [format "wrdata noise_p%02d.txt onoise_spectrum" $j]
        }
        puts $fh "alter vn0 ac = 1"
        puts $fh "ac lin 1 1e9 1e9"
        puts $fh "let cn = -imag(i(vn0)) / (2 * pi * 1e9)"
        puts $fh "echo cnode $j \$&cn"
        puts $fh "alter vn0 ac = 0"
        incr j
    }
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    if {$tag eq ""} {
        for {set j 0} {$j < [llength $lines]} {incr j} { file delete -force [file join $dir [format noise_p%02d.txt $j]] }
    }
    set log [bench::ngspice_op_steps $dir $deck.cir {^cnode }]
    set fh [open [file join $dir cnode$tag.csv] w]
    puts $fh "point,c_f"
    set n 0
    set c0 ""
    foreach line [split $log \n] {
        if {[regexp {^cnode (\d+) (\S+)$} [string trim $line] -> j c]} {
            if {![string is double -strict $c]} { error "model: cnode $c is not a number" }
            puts $fh "$j,$c"
            if {$j == 0} { set c0 $c }
            incr n
        }
    }
    close $fh
    if {$n != [llength $lines]} { error "model: $deck.log holds $n capacitances of [llength $lines]" }
    if {$c0 eq "" || $c0 < 1e-15 || $c0 > 1e-12} { error "model: n0's capacitance at point 0 reads `$c0`" }
    return $c0
}

if {[catch {main} msg opts]} {
    puts stderr "model: $msg"
    exit 1
}
