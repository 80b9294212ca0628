# loop.tcl: the closed transistor loop (bench `loop`), a signoff command bench.
#
# What is simulated: guphi_top whole (spice/guphi_top.spice): pfd, cp, lpf, bias, the ring with its
# phase buffers, div8, both lanes and the monitor, every one of them transistors (the leaf cells'
# xschem netlists from SIGNOFF_NETLIST), at the corner of SIGNOFF_HEADER. All of its runs below are
# this one deck; they differ only in what the text says (a held control voltage, the band, the
# reference's delay, the start and the length).
#
# The bench around it:
# - supply: vdd = the corner's vdd, one source for all of guphi_top; the reference driver and the
#   loads of mon_q and mon_clk have their own supply, so that their power is not counted.
# - reference: 500 MHz, from a pulse source with 20 ps edges through a 50 ohm source resistance
#   ({50*rscale}) into two inverters of transistors (nfin 2/3, then 4/6), which drive the pfd's ref
#   input: a real source impedance with real edges.
# - the control-voltage preset (vc_pre): pre high in the band search's trials (run 1), as the logic
#   holds it while the search counts; pre = 0 in every other run, as the logic holds it once the
#   band is chosen.
# - codes: band b3:0 and pump icp3:0 as the band search would choose them at this corner and wire
#   load (run 1 below), both lanes at one fixed code, 45 (Gray select 011: 13 legs on the odd
#   phase, 3 on the even one, so that both of the lane's mixer inputs carry current), their pins as
#   guphi_ctrl drives them (lib/lane_code.tcl). Until 2026-12-20 lane 0 sat at code 0 and lane 1 at
#   45; the lanes' codes change no figure of this bench (the mux's load on each phase is the same
#   at every code: cells/pi_mux.sch; the lanes' supply current is their tails' at any code), and two
#   lanes at one code are one circuit twice over, which the deck simulates once (below).
# - the monitor as in mission mode, idle: mon_en = 0 (its ring off) and both selects at the park
#   code sa = sb = 4'hF (cells/mon_mux.sch: a and b held low), as rtl/mon_sweep.sv drives them when
#   no sweep runs; nothing of the monitor past the mux's first level toggles. mon_q and mon_clk each
#   drive the input of a transistor inverter (nfin 2/2), the load of the counter's flop.
# - the lanes' legs merged (merge_lanes): in the deck, each lane's leg instances that are identical
#   and in one DC state (same cell, same nets on every pin but for code pins at the same level and
#   nets private to the instance) are one instance of a copy of the cell with every device line
#   m = K (an m on a subcircuit instance does not reach OSDI devices) and its wire capacitors K
#   times over; generic over whatever devices the leg cell holds (a cell with anything but devices
#   is left unmerged). The code pins reach the legs through the lane's retiming latches (pi_ret):
#   latches whose d pin is at the same DC level, on the same pulse nets, are in one state, so
#   their outputs are taken as one net each (the first such latch's q and qb), and the latches
#   merge like the legs. At code 45 (lib/lane_code.tcl: Gray select 011, legs 0..12 on the odd
#   phase): latches 15 and 4 as one each, legs 13 and 3 (at code 0, before: 19 latches and 16 legs).
# - the two lanes as one lane twice over (merge_lanes, since 2026-12-20): at one code, on the same
#   phases, each fed by its own copy of the bias cell's lane output (ipi0, ipi1: identical, in one
#   state), the two lanes are identical circuits in one state; the deck holds one copy of the
#   merged lane with every device below it twice over (lib/merge.tcl, merge::tree_times: m times 2
#   on each MOS, capacitor and resistor line), fed from ipi0 and ipi1 joined into one net, its
#   output on lane0, with the bench's lane1 port joined to lane0 (so mon_mux's in8 and in9 share
#   the pair's output: the pair drives both inputs' loads, where each lane drove one; the parked mux
#   enables in9's first level and not in8's, so the two loads differ by that enable's state and the
#   pair sees their sum). Nothing else of the deck changes. With the cells' legs merged too
#   (below), the deck holds 909 transistors, the lane pair 190 of them (ngspice's expanded listing,
#   2026-12-20; 923 since mon_flop's hold latch, 14 devices, the loop runs of 2026-12-20 at tt, ss,
#   ff on it; 957 in the CI run of 478f2d4, 959 since mon_mux's park hold of 2026-12-23, 987 in the
#   CI run of a5508ad with ring_kick, 1063 since mon_mux's enable lines of their own, 2026-12-24);
#   1076 with the lanes apart (the CI run of 2bf8d32). In a 1 ns excerpt of the closed
#   loop at ff (that run's state, 2026-12-20, alone on the machine) the pair cost 20.2 CPU-s against
#   28.5, with fewer Newton iterations a time point (4.0 against 5.5). Checked (2026-12-20, ss, the
#   band-8 trial deck of this bench at VC_MID, 1.6 ns from rest, 5 ps, chgtol 1e-16; the pair against
#   the same deck with the two lanes apart, both at code 45): supply current over 0.8 to 1.6 ns
#   within 0.0014 %; every edge of ph0..ph7 and of the lanes' outputs within 0.24 ps (371 and 370
#   time points), the step control's own scatter as in the checks below; the same check at
#   reltol 1e-5 and a 2 ps step stopped with "timestep too small" at 1.13 ns (not run again).
#   Before the pair, the merged deck (tt, 2026-12-20, ngspice's expanded listing) holds 1456 transistors,
#   the lanes 179 and 202 of them; before the retiming register and the even/odd multiplexer 1546
#   (lanes 227 and 244). The deck's
#   own files lane_merged.spice and guphi_top_merged.spice in the run folder; spice/lane.spice and
#   the cells are not touched. Checked once (2026-12-20, tt, the band-8 trial deck of this bench at
#   VC_MID, 2 ns from rest, merged and unmerged, the netlists of this commit): supply current
#   within 0.007 % over the second ns; the first edges of ph0, lane0 and lane1 within 1.4 fs; the
#   later ones scatter by up to 0.34 ps in ph0 itself, which no lane drives: the step control's
#   own difference between two decks (two valid runs at chgtol = 1e-16 differ by up to 0.5 ps in
#   an edge), under which the merge's effect is not seen. Checked again with the retiming latches
#   merged (the same deck and check, the lane of commit 7ed9015, 2026-12-20): supply current within
#   0.0095 % over the second ns; the first edges of ph0, lane0 and lane1 within 0.03 ps; the later
#   ones by up to 0.21 ps in ph0, 0.73 ps in lane0 (its third edge, while the latches, started from
#   zero, take their first pulses) and 0.63 ps in lane1, of either sign from edge to edge: again
#   the size of the step control's own difference. LOOP_MERGE = 0 runs the deck unmerged.
# - the cells' identical parallel legs merged (lib/merge.tcl, merge::use; its header has the rule):
#   the decks include the run folder's cells_merged.spice in place of SIGNOFF_NETLIST, in which
#   ring_stage's legs (its fast inverters' four series stacks a side, the replica bias's four, the
#   starve devices' two, the cross-coupled three), phase_buf's parallel devices, pi_mux's output
#   drivers and pi_out's parallel pairs are one leg each with m = K on every device and the legs'
#   wire capacitors K times over (ring_stage 88 devices -> 36, phase_buf 20 -> 4, pi_mux 182 -> 158,
#   pi_out 28 -> 16; guphi_top 1546 -> 1122 in the deck); the files of merge_lanes are passed
#   through the same merge (lane_merged_legs.spice, guphi_top_merged_legs.spice). The cells are not
#   touched. Checked (2026-12-20,
#   tt, the band-8 trial deck of this bench at VC_MID, 2 ns from rest, with and without this merge,
#   the lanes merged in both; commit d95cff8): at the bench's settings the supply current over the
#   second ns within 0.0074 %, the first edges of ph0..ph7, lane0, lane1, ref and fb within 26 fs,
#   the later ones scattering by up to 0.94 ps (the step control's own difference, as above; 570
#   time points against 548); with reltol = 1e-5 and a 2 ps maximum step in both decks, every
#   edge of ph0..ph7, lane0, lane1 and fb over the 2 ns within 8.3 fs and the supply current within
#   1e-4 %: the merge is exact to the solver's tolerance. ngspice's load time on that deck: 29.6 s
#   against 47.0 s. MERGE_LEGS = 0 runs the cells unmerged. The bench with both merges (signoff sim
#   signoff/guphi.toml loop --corner C, 2026-12-20, the code of d95cff8, the three corners side by
#   side with other simulations on the machine): cpu_min 39.1, 26.8, 44.9 at tt, ss, ff (52.2, 38.3
#   and 57.7 unmerged in the CI run of ffa4f67), the jobs 39, 27 and 46 minutes of wall time; every
#   row met; freq_err_ppm 77.3, 41.2, 76.3 (76.0, 41.7, 80.8 in that CI run), step_err_pct 6.7, 9.0,
#   3.5 (19.7, 5.2, 4.1), power_mw 1.956, 1.395, 2.673 (1.96, 1.40, 2.67), vc* within 0.5 mV and the
#   static error within 0.9 ps of that run's: step_err_pct moves by several points between two
#   decks of the same circuit (the step control's scatter, about 0.1 to 0.2 ps a cycle in the
#   transistor trace, against a step of 3 to 6 ps).
#
# Runs, every one of this deck:
# 1. The band search as built (rtl/band_search.sv; the code below it): the trials run at the
#    corner's own preset, vc held by the deck's own vc_pre cell with pre high (no source on vc; the
#    pfd in reset, so the pump is idle, as guphi_pll holds it), vc and C1's node starting at the
#    preset's value from a DC run of vc_pre with the filter and the idle pump on vc (preset_vc:
#    0.3249 / 0.3100 V at tt / ss in the trial runs of 2026-12-22, vc_pre_mv); each trial an
#    open-loop run of this deck from rest, TTRIAL = 1.6 ns long, its frequency fitted over its last
#    TFIT_TRIAL = 0.8 ns to the rising edges of all eight phases (the ring settles from rest within
#    0.8 ns) (measure::fit_freq); each trial's count the whole number nearer x = 64 f_b / (8 fref)
#    (the logic reads floor(x) or ceil(x) by the window's phase over 128 ns, which the trial is too
#    short to count: measure::whole_count, the nearer of the two); the successive approximation,
#    bracket and ties model/search.py's search itself; the pump code by band and count from
#    rtl/band_table.svh through model/search.py's read_table. Until 2026-12-22 vc was held by a
#    source at VC_MID = 0.325 V at every corner, the band chosen on fitted (not whole) counts, and
#    the pump code taken by band alone. So no band, pump code or control voltage of the ring is held
#    here a corner: they follow the deck at whatever wire load and band bank it has.
# 2. Open loop at vc0 - DVC (T1 = 3 ns) and vc0 + DVC (T2, at least 2.8 ns), DVC = 6 mV, each
#    frequency fitted over its last 2 ns (a fit over 0.8 ns left vc* off by about 0.1 mV, 100 ppm,
#    and the closed loop started that far off in frequency: docs/failures/2026-12-20-loop-vc-fit.md),
#    from rest (uic: the supply on at once, vc
#    and the filter's inner node at the held value, the ring in a fixed state, the band bank's
#    floating nodes at their steady state: docs/failures/2026-12-19-loop-bank-node-creep.md), vc0
#    the preset moved by the chosen band's distance from 8 fref (below). vc* where ph0 runs at 8 fref
#    by linear interpolation (measure::lin_root); when it lies more than 2 DVC from vc0 the pair is
#    run again about vc* (at most twice, the same test). The second run's reference is placed at
#    fb's edges of the first; it ends a quarter period before a reference edge and prints every
#    node's voltage there (the state).
# 3. The closed loop from that state (no run at vc*): the source on vc removed, vc and the filter's
#    C1 node set to vc*, every other node at its voltage at T2 (.ic on every node, then the operating
#    point with those held). Both runs below start from this one state, locked in frequency.
#    3a. The static phase error from the deck itself (loop_static): NPRE = 8 reference cycles with
#    no step, the reference's first edge on fb's next edge at vc* (fb's cycle in progress at T2
#    finished at 8 fref); its phase error moves from S0 (its first cycle, about 0) towards the
#    loop's static error E (the pump's switching charge on its off-side nodes, not DC mismatch:
#    10.47 ps at tt in the CI run of f41fca9, -2.81 ps with the wire doubled), and E0, the bench's
#    estimate of E, is fitted to its 8 cycles with the model's shape (model/step.py's fit_static:
#    err_k = E0 + (S0 - E0) g_k, the same fit as E's of run 3b below). In 8 cycles the loop covers
#    only 20 to 40 % of the way (g at the 8th cycle 0.6 to 0.8 in the model for Icp 11 to 25 uA at
#    3.5 GHz/V, the filter as drawn), so a mean of its last cycles would read a third of E or less;
#    the fit reads E from that part of the way, as well as the model's shape holds over the first 8
#    cycles. 16 ns more of closed loop.
#    The step run approaches E from the side from which the static-error run did: a step of
#    -STEP_AIM when run 3a rose to E0, +STEP_AIM when it fell (measure::step_side). Tried first
#    (the bench of 99e4089, 2026-12-22, by hand): the step always positive, from above: at ss with
#    the wire doubled E0 = 8.98 ps and the step run settled at E = 12.23 ps, so it pulled in only
#    2.72 ps and step_err_pct read 36.2 % (|model - transistors| about 1 ps, a third of the step);
#    at tt E0 = 7.94, E = 10.21, 3.82 ps pulled in, 13.4 %. E0 is fitted to 8 cycles that cover a
#    fifth to two fifths of the way, so it carries an error of its own: in the runs of 2026-12-22
#    by hand (on f457304; ff with the wire doubled on 31d26b7) E0 / E read 7.94 / 10.35, 2.96 /
#    1.03, -1.36 / -2.11 ps at tt / ss / ff and -1.73 / -3.33, 8.98 / 12.10, 2.92 / 2.28 ps with
#    the wire doubled, so the step pulled in 8.44, 3.85, 6.85, 7.59, 9.25 and 5.39 ps against the 6
#    aimed at. The row model_step reads this side; the other is the trial of 99e4089 above
#    (docs/failures/2026-12-22-loop-static-band.md).
#    3b. The step (loop_run): the reference's first edge placed so that the first cycle's phase error
#    is E0 -+ STEP_AIM (measure::step_delay; fb's first edge falls where it fell in 3a, S0 from the
#    estimate, as both start from one state), so that the step pulled in, step_ps less E, is
#    -+STEP_AIM = 6 ps at every corner and load, up to E0's own error. Until 2026-12-22 the reference
#    was placed PHI0 ahead of fb's next edge, a table by corner (tt 17.9, ss -2.3, ff 4.5 ps) set from
#    earlier runs' static errors, so the step pulled in followed every change of E (7.1, -3.5 and 6.6
#    ps at tt, ss, ff in the CI run of 2026-12-22; 21.1 ps at tt with the wire doubled, where E moved
#    to -2.81 ps: the table taken out 2026-12-22). Why 6 ps: |model - transistors| over a step
#    read 0.28 / 0.37 / 0.41 ps at tt / ss / ff in that CI run (step_err_pct 3.92 / 10.59 / 6.18 %
#    of 7.1 / 3.5 / 6.6 ps), 0.71 ps at the most (tt, 31.6 % of a 2.3 ps step, the runs of
#    2026-12-20 on d9dbb36): the step control's scatter (0.1 to 0.2 ps a cycle), which does not
#    grow with the step, so a 6 ps step reads them as 4.7 to 6.8 %, 11.8 % at the worst, under the
#    row's 20 %; the locked window's drift grows with the step: the model predicted 0.74 / 4.33 /
#    10.59 ppm for those steps (at most 1.6 ppm a ps), the transistors read 0.23 / 11.30 / 10.59
#    ppm (at most 3.2 ppm a ps, at ss) and 41.0 ppm for 21.1 ps at tt with the wire doubled (1.9 ppm
#    a ps), so 6 ps keeps freq_err_ppm to about 20 ppm against the rows' 100; a step of a few ps
#    either way of 6 (E0's error) keeps both. Then NSETTLE = 24 reference
#    cycles (48 ns) for the step to settle, then NLOCK = 40 of locked window, in one run (run_span: a
#    stop is carried on from where it was). The loop's poles (model/step.py's loop with the CI run's
#    Kvco and Icp, the filter as drawn times rscale and cscale): a fast pair, -45.9 +- 43.8j per us
#    at tt (tau 21.8 ns), -34.9 +- 51.5j at ss (28.7 ns), two real poles at -70.2 and -55.9 per us at
#    ff (14.2, 17.9 ns), and the slow real pole of the filter's zero, 157, 220 and 98 ns. The fast
#    pair carries the step's drift: with the window from cycle 4 (NSETTLE = 4, until 2026-12-22),
#    in the CI run of 00ff146 (2026-12-22) the change of fb - ref over the window's first 20 cycles
#    (lock.csv's err_ps, end to end) read 165.8 / -92.6 / 154.5 ppm at tt / ss / ff and over its
#    last 20 12.4 / 7.2 / 22.7 ppm, so freq_err_ppm, 87.6 / 41.5 / 84.7 ppm (the model 92.4 / 44.1
#    / 86.7), read the step's tail, not the locked loop. The model on that run's step and blocks
#    predicts, over a window after NSETTLE cycles, 10.7 / -0.5 / 19.9 ppm at NSETTLE 20, 0.7 / 4.4 /
#    10.6 at 24, -4.9 / 6.6 / 4.1 at 28 (tt / ss / ff; the tail beyond 24 is mostly the slow pole,
#    of the other sign at tt and ss, which cycles more cannot wait out: several hundred ns of the whole
#    deck). 24 takes every corner under about 11 ppm for 40 ns more of closed loop (140.8 simulated
#    ns against 100.8). Run so (signoff sim signoff/guphi.toml loop --corner C, the bench of 595b034,
#    2026-12-22, beside other simulations): freq_err_ppm 0.23 / 11.30 / 10.59 (signed -0.23 / 11.30
#    / 10.59, the model 0.74 / 4.33 / 10.59), step_err_pct 3.92 / 10.59 / 6.18, 22.1 / 16.6 / 26.0
#    CPU minutes (16.2 / 11.1 / 18.6 in the CI run of 00ff146 at NSETTLE 4);
#    docs/failures/2026-12-22-loop-window-unsettled.md. The window is then the step's settled part,
#    as the specification's loop asks ("run until that has settled"); LOOP_NSETTLE keeps the knob
#    for a trial.
# Every run: trap, maximum step TMAX (2.5 ps at every corner: the presets below), chgtol = 1e-16
# (the charge floor of the truncation-error test; at the default a 5 ps step runs fixed and moved
# the ring's frequency by -750 ppm: docs/failures/2026-12-19-loop-timestep-chgtol.md). Runs from
# rest that stop short are run again with the maximum step at 0.8, then 0.5 of TMAX (2 and 1.25
# ps), and a run from a state goes on from where it stopped at TMAX (run_span); either way signoff
# voids the run, whose log holds the stop, and the figures the bench prints are its own only.
#
# Figures (the window: the last NLOCK reference cycles of run 3b):
#   freq_err_ppm = |f(ph0) / (8 fref) - 1| x 1e6, f(ph0) the mean frequency of ph0 from its rising
#                  crossings of vdd/2 over the window; freq_signed_ppm the same with its sign, and
#                  beside it freq_model_ppm, what the phase-domain model (model/step.py) predicts
#                  there from the step (the step's tail left in that window, end to end, as the
#                  mean frequency reads it), and drift_ps / drift_model_ps, the drift of fb - ref
#                  over the window, measured and predicted, each the slope of a straight line
#                  through the window's cycles times the window (the model's end to end until
#                  2026-12-22: alike while the window read the step's monotonic tail; in the
#                  settled window the slow pole's undershoot dips and comes back, and the two
#                  ways differ: at tt, signoff sim ... loop --corner tt, 2026-12-22, the model -0.06 ps
#                  end to end and 0.47 as a line, 0.52 measured as a line);
#   spur_dbc     = the larger reference sideband at f0 +- fref against the carrier, from the
#                  spectrum of v(ph0) over the window (measure::spur_bound: the edges' quadratic
#                  drift taken off the time axis, 4-term Blackman-Harris window, NLOCK reference
#                  periods, bins fref / NLOCK apart); when it is not 10 dB over the spectrum's floor
#                  (the largest bin from NLOCK/2 to 3 NLOCK/2 bins off the carrier, the sidebands'
#                  main lobes left out) spur_dbc is an upper bound, the larger of the sideband's
#                  reading and the floor, and the bench says so (until 2026-12-20 it was the floor
#                  alone, which understated a sideband that read above the floor by less than 10 dB:
#                  at tt -66.86 dBc for a sideband of -59.69 in the CI run of ffa4f67); spur_sideband_dbc and spur_floor_dbc beside it, and spur_vc_ripple_dbc, the
#                  sideband that vc's ripple at fref (measure::tone_amp, vc_ripple_uv) gives through
#                  Kvco: 20 log10(Kvco A / (2 fref)), a check;
#   power_mw     = mean of vdd x the supply's current over the window (loop, phase buffers, both lanes
#                  and the monitor, idle, draw from that one supply);
#   step_ps      = the phase error in the first reference cycle of run 3b (fb against ref at the pfd;
#                  positive: fb late);
#   phase_err_ps = E, the static phase error, fitted to the whole transistor trace of run 3b with
#                  the model's own shape, its slow tail included (model.step fit_static);
#   static_pre_ps = E0, the static error fitted to run 3a's 8 cycles, by which run 3b's reference is
#                  placed; step_aim_ps = STEP_AIM; step_pulled_ps = step_ps - E, the step pulled in;
#   settle_ns    = time from the start of run 3 to the last reference cycle whose phase error differs
#                  by more than 2 ps from E;
#   step_err_pct = largest |model - transistors| of the phase error's response to the step over every
#                  cycle of run 3, as a share of step_ps - E, x 100: model/step.py fed with
#                  kvco_ghz_per_v and icp_ua below and the filter as drawn (R1, C1, C2 of the lpf
#                  netlist) times rscale and cscale, against lock.csv's err_ps less E;
#   vc_lock_mv   = vc*; band, icp_code = the codes of run 1, band_count its count of the chosen band
#                  (whole), cal_fail 1 when that count is more than CAL_TOL_COUNTS from 64;
#                  vc_pre_mv = the preset's DC value that the trials start from;
#   kvco_ghz_per_v = (f2 - f1) / (vc2 - vc1) of the pair that gave vc*;
#   icp_ua       = the pump's current at vc*, the mean of its up and down currents, from a DC run of
#                  bias and cp at the corner with the pump's output held at vc* (pump_current);
#   cpu_min, sim_ns, devices = the CPU time of the bench's ngspice runs, the simulated time of all its
#                  transients, and guphi_top's transistors as the deck holds them (merged legs count
#                  once; ngspice's expanded listing of the first pair's first run).
# It also writes lock.csv (t_ns, vc, f_ghz, err_ps: per reference cycle) and step_compare.csv, and
# run 3a's own in loop_static/.
#
# Design-aid knobs (never set by signoff; the bench says so when one is set): LOOP_NSETTLE and
# LOOP_NLOCK shorten or lengthen a trial run (the model's drift is printed for the window they give); LOOP_TMAX sets the maximum step (s) in place of the corner's;
# LOOP_MERGE = 0 runs the lanes unmerged; MERGE_LEGS = 0 the cells.
#
# A missing input (the band table or the search's constants as model/search.py reads them), a
# search that prints no result or asks for a sixth trial, no preset value from the DC run, an
# ngspice error, a run from rest that stops short three times, a run from a
# state that stops within 20 ps of its start or eight times, a node of the state that the deck
# lacks, too few edges, or two open-loop pairs that do not hold 8 fref within 2 DVC of their centre
# make it exit non-zero (lib/bench.tcl, lib/measure.tcl).

set here [file dirname [info script]]
source [file join $here .. lib bench.tcl]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib merge.tcl]
source [file join $here .. lib lane_code.tcl]

# A corner's maximum step (no ring constant: band, pump code, vc0 and the step's placement come
# from the deck's own runs): 2.5 ps at every corner (100 points a 4 GHz cycle), for every run of the
# bench (the band search's trials, the open-loop pairs that set vc* and Kvco, and the closed loop),
# since 2026-12-23. What the step does to the ring (Known here: the tools and the kit on these
# machines, ngspice; the vco bench's ring with its real loads and div8, ss band 3, vc held at 0.3125
# V by an ideal source, 36 ns runs, 2026-12-23): at a 5 ps maximum step the error control picks the
# step (mean 4.25 ps, 21.5 % of steps at the maximum) and the ring reads -1317 ppm against a 1.25 ps
# step and drifts 0 to -371 ppm over 30 ns with vc held (2.12 ps peak to peak), as the step pattern
# moves; at 2.5 ps it reads -397 ppm and holds within 2 ppm. In the closed loop the pump's pulses set
# the step pattern, so at 5 ps the drift was as large as the loop's signal (vc moves 0.29 mV in the
# step, about 260 ppm) and a fit of the step read it as 25 to 29 % more ring gain; at tt, at 4 ps,
# the same drift, smaller (0 to -148 ppm over 18 ns, 0.81 ps peak to peak). A steady offset of the
# ring's frequency the loop takes out (vc* moves by it: -397 ppm is about 0.44 mV at 3.6 GHz/V);
# the drift, not the offset, is what freq_err_ppm, E and the step response would read. At 2.5 ps
# the gain after a vc step of +-5 mV is the pair's, flat from 0.5 to 30 ns (3.6306 GHz/V at ss).
# Until 2026-12-23 the steps were 4 ps at tt, 5 ps at ss, 3 ps at ff, each one at which the deck ran
# every run to its end (2026-12-20: tt stopped with "timestep too small" at 5, 4.5 and 3.6 ps, ff at
# 3.2 and 2.8 ps; docs/failures/2026-12-20-loop-lane-pair-stops.md), chosen by trial because the
# Newton divergences that stop a run were not found. At 2.5 ps tt stopped in loop_open1a at 1.02 ns:
# mon_mux's parked common node floated with every device on it off, and Newton diverged there; the
# park now holds it (cells/mon_mux.sch, docs/failures/2026-12-23-mon-park-float.md). signoff voids
# a run whose log holds such a stop, so the step must be one that every run completes at: the runs
# at 2.5 ps below met no stop. Until 2026-12-22 each corner had a phase step PHI0 too (tt 17.9, ss
# -2.3, ff 4.5 ps: the static errors of the runs of 2026-12-20 on commit d9dbb36, 12.41 / 0.40 /
# -1.77 ps, plus the step to be pulled in; docs/failures/2026-12-20-loop-tt-step-size.md); run 3 now
# places the step from the deck's own static error.
# The bench at 2.5 ps at every corner, the mend in (`signoff sim signoff/guphi.toml loop --corner C
# --out DIR`, commit 2bd27ec, 2026-12-23 11:59-12:28 UTC, the three corners side by side, beside
# other runs on the 8 cores): every run of every corner ran to its end in one piece, no stop and no
# retry, and signoff took every row. Against the CI run of 478f2d4 at 4 / 5 / 3 ps (the README's
# Results and Cost tables; the CI run of ebe721a read the same at ss: model_step 16.50 %, 10.40 ppm,
# E 0.377 ps, Kvco 3.6328 GHz/V, vc* 312.48 mV, spur -74.8 dBc; at tt model_step 7.9 %):
#   figure            tt 2.5 ps   ss 2.5 ps   ff 2.5 ps   CI at 4 / 5 / 3 ps (tt / ss / ff)
#   step_err_pct      1.756       2.731       2.791       7.9 / 16.50 / under 16.5
#   freq_err_ppm      0.915       10.88       7.81        9.054 / 10.40 / under 10.4
#   phase_err_ps (E)  10.473      0.275       -2.359      - / 0.377 / -
#   static_pre_ps     9.923       0.613       -1.790      -
#   kvco_ghz_per_v    3.5144      3.6288      3.3297      - / 3.6328 / -
#   vc_lock_mv        350.25      311.42      303.12      - / 312.48 / -
#   spur_dbc          -90.87      -82.55      -80.31      - / -74.83 / - (each the floor here)
#   power_mw          2.0665      1.4883      2.8118      2.068 / - / -
#   cpu_min           19.98       20.35       27.68       20.3 / 14.9 / 29.1
#   sim_ns            156.77      156.79      156.76      156.8
#   job's wall, min   21.1        21.5        28.8        20.4 / 15.0 / 29.3
# (band 7 / 3 / 11, count 63 / 64 / 66, pump code 4 / 5 / 3; 967 devices, 957 before the park's
# hold.) With the first hold (one NMOS on Xr4, commit 5673122, 11:04-11:31 UTC) the three ran so
# too: step_err_pct 1.625 / 2.180 / 3.244, freq_err_ppm 0.864 / 10.52 / 6.54, E 10.478 / 0.228 /
# -2.403 ps, 18.1 / 18.3 / 25.6 CPU minutes: the step control's scatter between two decks. The CPU
# did not grow against CI's at the longer steps (the machines' load differs: a run at 2.5 ps at ss by
# hand, beside other runs on ebe721a, took 49.2 CPU minutes). The step response against the model
# (model/step.py on each run's lock.csv, the ring's gain scaled by g, E fitted at each g, 64 cycles;
# a scratch script, not kept): at tt rms 0.051 ps at g = 1.00 (0.128 at 1.05, 0.166 at 0.90), at ss
# 0.027 ps at g = 1.05 (0.092 at 1.00), at ff 0.042 ps at g = 1.05 (0.091 at 1.00). CI's traces of
# ebe721a (read 2026-12-23): tt at 4 ps fit at no gain better than an rms of 0.15 ps, ss at 5 ps
# only at g = 1.25 to 1.29.
set presets {
    tt {tmax 2.5e-12}
    ss {tmax 2.5e-12}
    ff {tmax 2.5e-12}
}
set fref       500e6
set nratio     8
set ttrial     1.6e-9
set tfit_trial 0.8e-9
set t1run      3.0e-9
set t2min      2.8e-9
set tfit       2.0e-9
set dvc        0.006
# the oscillator gain that places the first open-loop pair (run 2): the pairs' own slopes were 3.56,
# 3.60 and 3.49 GHz/V at tt, ss, ff in the CI run of 2bf8d32 (2026-12-20)
set kvco_guess 3.5e9
# the cycles from the step to the locked window: the fast pair's settling (run 3 above)
set nsettle    24
set nlock      40
# the static-error run (run 3a): NPRE reference cycles of closed loop with no step; the step aimed at
# in run 3b, the same at every corner and load (the header, run 3)
set npre       8
set step_aim   6.0e-12
set lane0_code 45
set lane1_code 45
set mon_park   15
set chgtol     1e-16

foreach {knob var} {LOOP_NSETTLE nsettle LOOP_NLOCK nlock LOOP_STEP_AIM step_aim} {
    if {[info exists ::env($knob)] && $::env($knob) ne ""} {
        set $var $::env($knob)
        puts "note: $knob = $::env($knob) from the environment: a trial run, not the bench as specified"
    }
}
if {![string is double -strict $step_aim] || abs($step_aim) < 1e-13 || abs($step_aim) > 2e-11} {
    error "loop: the step aimed at (LOOP_STEP_AIM, s) is not a number of 0.1 to 20 ps: \"$step_aim\""
}

proc bits {value n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {($value >> $i) & 1}] }
    return $out
}

# The lane code's select and leg levels, as guphi_top's l<k>s0..2 and l<k>t0..15 want them
# (lib/lane_code.tcl: the Gray select, the legs on the segment's odd phase)
proc lane_levels {prefix code} {
    set lines {}
    set lv [lane_code::levels $code]
    foreach i {0 1 2} {
        lappend lines "v${prefix}s$i ${prefix}s$i 0 [expr {[lindex $lv $i] ? "{vdd}" : 0}]"
    }
    for {set i 0} {$i < 16} {incr i} {
        lappend lines "v${prefix}t$i ${prefix}t$i 0 [expr {[lindex $lv [expr {$i + 3}]] ? "{vdd}" : 0}]"
    }
    return [join $lines \n]
}

# Write a deck. p: the corner's presets; o: a dict of
#   td     the reference source's delay
#   tend   the transient's end; tstep its maximum step
#   hold   the held control voltage (open loop: a source on vc), or {} (the closed loop, or a trial
#          of the band search, where vc_pre holds vc)
#   pre    (optional) 1: vc_pre's pre high (the band search's trials: vc held at the preset through
#          the cell, the pfd in reset); else 0
#   vstart (optional) from rest: vc and C1's node start here in place of hold
#   state  {} to start from rest, or a dict {node value} to start from (.ic on every node)
#   wave   the file for wrdata of the waveforms, or {}
#   nodes  {} or the list of the deck's nodes: the run then prints each one's voltage at its last
#          time point (`print v(NODE)[nlast]`) into the file `statefile` of the run folder, the
#          state that the next run starts from (a file, not the log: after a stopped run ngspice's
#          messages on stderr can fall inside a line of the log)
proc write_deck {path p o} {
    global fref lane0_code lane1_code
    set tref [expr {1.0 / $fref}]
    set band [dict get $p band]; set icp [dict get $p icp]
    set td [dict get $o td]; set tend [dict get $o tend]; set tstep [dict get $o tstep]
    set hold [dict get $o hold]; set state [dict get $o state]
    set codes {}
    foreach b [bits $band 4] i {0 1 2 3} { lappend codes "vb$i b$i 0 [expr {$b ? "{vdd}" : 0}]" }
    foreach b [bits $icp 4] i {0 1 2 3} { lappend codes "vicp$i icp$i 0 [expr {$b ? "{vdd}" : 0}]" }
    # monitor: both selects at the park code (mon_mux parks a and b), as the logic holds them when
    # no sweep runs
    foreach b [bits $::mon_park 4] i {0 1 2 3} { lappend codes "vsa$i sa$i 0 [expr {$b ? "{vdd}" : 0}]" }
    foreach b [bits $::mon_park 4] i {0 1 2 3} { lappend codes "vsb$i sb$i 0 [expr {$b ? "{vdd}" : 0}]" }
    set ports "ref en pre b0 b1 b2 b3 icp0 icp1 icp2 icp3"
    foreach k {0 1} {
        append ports " l${k}s0 l${k}s1 l${k}s2"
        for {set i 0} {$i < 16} {incr i} { append ports " l${k}t$i" }
    }
    append ports " sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 mon_en lane0 lane1 mon_q mon_clk fb vc vdd 0"
    # the two lanes merged into one twice over (merge_lanes): the second's output port on the first's net
    if {[info exists ::lane_join] && $::lane_join ne {} && $::merged ne {}} {
        lassign $::lane_join from to
        set ports [join [lmap t $ports { expr {$t eq $from ? $to : $t} }] " "]
    }
    set edge 20e-12
    if {$state eq {}} {
        # from rest: the filter at the held value, the ring from a fixed state (x(k) of stage k high
        # for odd k, their complements low): the state in which the ring's kick (cells/ring_kick.sch)
        # holds it while en is low, n0 high and n4 low, so the chip leaves reset from it; en is high
        # from the first instant here (its DC source), and the kick's enb starts at 0 with it
        set v0 [expr {[dict exists $o vstart] ? [dict get $o vstart] : $hold}]
        set ic [list "v(vc)=$v0" "v(xtop.xpll.vc1)=$v0"]
        array set hi {}
        foreach {node v} {n0 1 n5 0 n2 1 n7 0 n4 0 n1 1 n6 0 n3 1} {
            lappend ic "v(xtop.xpll.$node)=[expr {$v ? "{vdd}" : 0}]"
            set hi($node) $v
        }
        # the band bank (cells/ring_stage.sch): the node between each bank capacitor and its switch.
        # An on switch (its bit high) holds it at 0 V. Under an off switch it floats on the
        # capacitor, and in the ring's steady state the switch's reverse conduction clamps its lowest
        # point, at the bottom of the output's swing, to within about 10 mV of 0 V, so that it
        # follows its output with the capacitor all but uncharged. From 0 V it creeps there with a
        # time constant of about 6 ns (the switch's subthreshold current; ss, 2026-12-19:
        # docs/failures/2026-12-19-loop-bank-node-creep.md), which slowed the open-loop ring by
        # about 250 ppm over 6 ns. So it starts at its output's voltage: the steady state.
        set bits [bits $band 4]
        foreach k {1 2 3 4} outp {n0 n5 n2 n7} outn {n4 n1 n6 n3} {
            foreach b $bits i {0 1 2 3} {
                foreach side {p n} out [list $outp $outn] {
                    set v [expr {$b ? 0 : ($hi($out) ? "{vdd}" : 0)}]
                    lappend ic "v(xtop.xpll.xring.x$k.sw$side$i)=$v"
                }
            }
        }
        set uic uic
    } else {
        set ic {}
        dict for {node v} $state { lappend ic [format "v(%s)=%.9g" $node $v] }
        set uic {}
    }
    # what is kept: every vector for the run that lists them (display), else the waveforms and, for
    # a run that prints its state, every node
    set keep [list xtop.ph0 vc ref fb]
    if {[dict exists $o phases]} { lappend keep xtop.ph1 xtop.ph2 xtop.ph3 xtop.ph4 xtop.ph5 xtop.ph6 xtop.ph7 }
    if {[dict get $o nodes] ne {}} { set keep [lsort -unique [concat $keep [dict get $o nodes]]] }
    set saves {}
    if {![dict exists $o display]} {
        for {set i 0} {$i < [llength $keep]} {incr i 16} {
            lappend saves ".save [join [lmap n [lrange $keep $i [expr {$i + 15}]] {format v(%s) $n}] { }]"
        }
        lappend saves ".save i(vdd)"
    }
    set saves [join $saves \n]
    set f [open $path w]
    if {$::merged ne {}} {
        # the lanes with their legs merged (merge_lanes): the run folder's copies of lane and
        # guphi_top
        puts $f [bench::deck_head "guphi closed loop at [bench::env SIGNOFF_CORNER]" {
            spice/ring.spice spice/div8.spice spice/monitor.spice spice/guphi_pll.spice}]
        foreach file $::merged { puts $f ".include [file normalize $file]" }
    } else {
        puts $f [bench::deck_head "guphi closed loop at [bench::env SIGNOFF_CORNER]" {
            spice/ring.spice spice/div8.spice spice/lane.spice spice/monitor.spice
            spice/guphi_pll.spice spice/guphi_top.spice}]
    }
    puts $f "
* supply of the IP, and the bench's own supply (reference driver, loads of mon_q and mon_clk)
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
* the reference: pulse source, 50 ohm, two inverters of transistors
vrefsrc rsrc 0 pulse(0 {vdd} $td $edge $edge [expr {$tref/2 - $edge}] $tref)
rsrc rsrc refin {50*rscale}
Nd1n ref1 refin 0 0 nmos_rvt l=20n nfin=2
Nd1p ref1 refin vdrv vdrv pmos_rvt l=20n nfin=3
Nd2n ref ref1 0 0 nmos_rvt l=20n nfin=4
Nd2p ref ref1 vdrv vdrv pmos_rvt l=20n nfin=6
cref1 ref1 0 {cwire}
* codes and enables
ven en 0 {vdd}
vpre pre 0 [expr {[dict exists $o pre] && [dict get $o pre] ? "{vdd}" : 0}]
vmonen mon_en 0 0
[join $codes \n]
[lane_levels l0 $lane0_code]
[lane_levels l1 $lane1_code]
xtop $ports guphi_top
* the counter's flop inputs on mon_q and mon_clk
Nqn qo mon_q 0 0 nmos_rvt l=20n nfin=2
Nqp qo mon_q vdrv vdrv pmos_rvt l=20n nfin=2
Nkn ko mon_clk 0 0 nmos_rvt l=20n nfin=2
Nkp ko mon_clk vdrv vdrv pmos_rvt l=20n nfin=2
cqo qo 0 {cwire}
cko ko 0 {cwire}"
    if {$hold ne {}} {
        puts $f "* open loop: the control voltage held (bench side, in these runs only)\nvhold vc 0 $hold"
    }
    puts $f "$saves"
    foreach line $ic { puts $f ".ic $line" }
    puts $f ".option method=trap chgtol=$::chgtol
.tran $tstep $tend 0 $tstep $uic
.control
run
let tran_end = time\[length(time)-1\]
print tran_end"
    if {[dict exists $o listing]} { puts $f "listing e" }
    if {[dict get $o wave] ne {}} {
        # the open-loop runs (phases 1) add ph1..ph7, for the frequency fitted over all eight phases
        set more [expr {[dict exists $o phases] ? " v(xtop.ph1) v(xtop.ph2) v(xtop.ph3) v(xtop.ph4) v(xtop.ph5) v(xtop.ph6) v(xtop.ph7)" : ""}]
        puts $f "set wr_singlescale\nset wr_vecnames\nwrdata [dict get $o wave] v(xtop.ph0) v(vc) v(ref) v(fb) i(vdd)$more"
    }
    if {[dict exists $o display]} { puts $f "display" }
    if {[dict get $o nodes] ne {}} {
        puts $f "let nlast = length(time)-1"
        set names [dict get $o nodes]
        for {set i 0} {$i < [llength $names]} {incr i 16} {
            puts $f "print [join [lmap n [lrange $names $i [expr {$i + 15}]] {format v(%s)\[nlast\] $n}] { }] >> [dict get $o statefile]"
        }
    }
    puts $f ".endc\n.end"
    close $f
}

# Write and run a deck, retrying a run that ngspice stops short ("timestep too small") with the
# maximum step cut to 0.8 and then 0.5 of the corner's: the stops move with the step
# (docs/failures/2026-12-19-loop-timestep-chgtol.md). signoff voids a run whose log holds such a
# stop, so a retry keeps the bench's own figures only (at 2 or 1.25 ps, under the step the figures
# need, so that they are still read at a step that moves the ring less than they do); TMAX is one
# at which every run of the bench ran at every corner (the presets), so that none is needed, and a
# retry that happens says that something of the deck has changed. Returns the log's text.
proc run_deck {dir name p o} {
    set tend [dict get $o tend]
    set t0 [dict get $o tstep]
    foreach scale {1.0 0.8 0.5} {
        dict set o tstep [expr {$t0 * $scale}]
        set deck [file join $dir $name.sp]
        if {[dict exists $o statefile]} { file delete [file join $dir [dict get $o statefile]] }
        write_deck $deck $p $o
        if {![catch {bench::ngspice $dir $deck $tend} log opts]} {
            if {[regexp -line {IC on non-existent node.*$} $log line]} { error "loop: $name: $line" }
            return $log
        }
        set text {}
        catch { set fh [open [file join $dir $name.log] r]; set text [read $fh]; close $fh }
        if {![regexp -nocase -line {timestep too small.*$} $text why]} { return -options $opts $log }
        puts "note: $name stopped short at maximum step [dict get $o tstep] s ($why); run again"
    }
    return -options $opts $log
}

# Run a span of time that starts from a carried state (o's state and nodes set), and go on where
# ngspice stopped: a run that stops short with "timestep too small" still prints the state at its
# last accepted time point t_s and writes its waveforms up to there, so the rest of the span is run
# from that state (the reference's delay less t_s: the same reference waveform, shifted), at the same
# maximum step, as a piece of its own (NAME_c2, NAME_c3, ...). A piece that ends within 20 ps of its
# start, or a ninth piece, is an error. Returns a dict: state (at the span's end), cols (the
# waveform columns over the whole span, time from the span's start, the pieces' joints not
# repeated; {} without wave), pieces.
proc run_span {dir name p o} {
    set span [dict get $o tend]
    set done 0.0
    set cols {}
    set state [dict get $o state]
    for {set piece 1} {$piece <= 8} {incr piece} {
        set nm [expr {$piece == 1 ? $name : "${name}_c$piece"}]
        set q $o
        dict set q td [expr {[dict get $o td] - $done}]
        dict set q tend [expr {$span - $done}]
        dict set q state $state
        dict set q statefile $nm.state
        if {[dict get $o wave] ne {}} { dict set q wave $nm.txt }
        file delete [file join $dir $nm.state]
        set deck [file join $dir $nm.sp]
        write_deck $deck $p $q
        set failed [catch {bench::ngspice $dir $deck [dict get $q tend]} log opts]
        set fh [open [file join $dir $nm.log] r]; set text [read $fh]; close $fh
        if {[regexp -line {IC on non-existent node.*$} $text line]} { error "loop: $nm: $line" }
        if {$failed} {
            if {![regexp -nocase -line {timestep too small.*$} $text why]} { return -options $opts $log }
            if {![regexp -line {^tran_end\s*=\s*(\S+)\s*$} $text -> ts] || ![string is double -strict $ts]} {
                error "loop: $nm stopped short and reported no end time (see $nm.log)"
            }
            if {$ts < 20e-12} { error "loop: $nm stopped at $ts s, within 20 ps of its start ($why)" }
        } else {
            set ts [dict get $q tend]
        }
        set fh [open [file join $dir $nm.state] r]; set st [read $fh]; close $fh
        set state [measure::printed_state $st [dict get $o nodes]]
        if {[dict get $o wave] ne {}} {
            set part [measure::read_wrdata [file join $dir $nm.txt]]
            set first [expr {$piece == 1 ? 0 : 1}]
            for {set i 0} {$i < [llength $part]} {incr i} {
                set col [lrange [lindex $part $i] $first end]
                if {$i == 0} { set col [lmap x $col { expr {$x + $done} }] }
                if {$piece == 1} { lappend cols $col } else { lset cols $i [concat [lindex $cols $i] $col] }
            }
        }
        if {!$failed} { return [dict create state $state cols $cols pieces $piece] }
        set done [expr {$done + $ts}]
        puts [format "note: %s stopped at %.4f ns of %.4f (%s); the rest runs from the state there" \
                  $nm [expr {$done * 1e9}] [expr {$span * 1e9}] $why]
    }
    error "loop: $name stopped short eight times"
}

# ---- Merged legs ---------------------------------------------------------------------------------
# SPICE text -> its lines, continuation lines (+) joined, comment lines and inline comments dropped.
proc spice_lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        regsub {\s\$.*$} $line {} line
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $out]} {
            lset out end "[lindex $out end] [string trim $rest]"
        } else {
            lappend out [string trim $line]
        }
    }
    return $out
}

# The subcircuit NAME in a list of lines: {ports body} (body: the lines between .subckt and .ends).
proc subckt_of {lines name} {
    set in 0; set body {}; set ports {}
    foreach l $lines {
        if {!$in && [regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $l -> ports]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} { return [list [regexp -all -inline {\S+} $ports] $body] }
        if {$in} { lappend body $l }
    }
    error "loop: no subcircuit $name"
}

# The nodes of an instance line (X: between the name and the subcircuit; N: d g s b; C, R: two).
proc inst_nodes {l} {
    set tok [regexp -all -inline {\S+} $l]
    switch -glob -- [string tolower [lindex $tok 0]] {
        x* {
            set n {}
            foreach t [lrange $tok 1 end] { if {[string first = $t] >= 0} break; lappend n $t }
            return [lrange $n 0 end-1]
        }
        n* { return [lrange $tok 1 4] }
        c* - r* - v* - i* { return [lrange $tok 1 2] }
        default { error "loop: merge: an instance line of unknown kind: $l" }
    }
}

# A subcircuit's body with every device K times over (lib/merge.tcl's merge::times_m: each MOS,
# capacitor and resistor line with its m times K). {} when the body holds any other line (a
# subcircuit instance, a source): such a cell is not merged.
proc scaled_body {body k} {
    set out {}
    foreach l $body {
        set e [merge::element $l]
        if {[dict get $e kind] ni {n c r}} { return {} }
        lappend out [merge::times_m $e $k]
    }
    return $out
}

# merge_lanes dir levels -> the files to include in place of spice/lane.spice and
# spice/guphi_top.spice, and a note. levels: dict of guphi_top's DC-coded ports {port 0|1}. Each
# lane instance of guphi_top gets a lane copy of its own, in which the leg instances (any cell
# instance whose body is devices only) that are identical (same cell, the same nets on every pin,
# but for pins on lane ports held at the same DC level and pins on nets private to the instance)
# become one instance of that cell with every device K times over. Exact: identical circuits in
# one state with the same inputs follow the same trajectory (check: the header).
proc merge_lanes {dir levels} {
    set cells [spice_lines [read [set fh [open [bench::env SIGNOFF_NETLIST] r]]]]; close $fh
    set lanes [spice_lines [read [set fh [open [bench::project_file spice/lane.spice] r]]]]; close $fh
    set top [spice_lines [read [set fh [open [bench::project_file spice/guphi_top.spice] r]]]]; close $fh
    lassign [subckt_of $lanes lane] lports lbody
    lassign [subckt_of $top guphi_top] tports tbody
    set uses [dict create]
    foreach l $lbody { foreach n [inst_nodes $l] { dict incr uses $n } }
    set out {}; set newtop {}; set scaled [dict create]; set mdefs [dict create]; set note {}; set built {}
    set li 0
    foreach l $tbody {
        set tok [regexp -all -inline {\S+} $l]
        if {![string match -nocase x* [lindex $tok 0]] || [lindex $tok end] ne "lane"} { lappend newtop $l; continue }
        set nodes [inst_nodes $l]
        if {[llength $nodes] != [llength $lports]} { error "loop: merge: [lindex $tok 0] has [llength $nodes] pins, lane [llength $lports]" }
        set dc [dict create]
        foreach p $lports n $nodes { if {[dict exists $levels $n]} { dict set dc $p [dict get $levels $n] } }
        # the retiming latches (pi_ret) whose d pin is held at a DC level: latches with the same
        # level and the same pulse nets are in one state, so their outputs q, qb are one net each
        # (canon: net -> retq=L / retqb=L; real: that name -> the net of the first such latch)
        set canon [dict create]; set real [dict create]
        foreach b $lbody {
            set bt [regexp -all -inline {\S+} $b]
            if {[string tolower [lindex $bt end]] ne "pi_ret" || [string first = $b] >= 0} continue
            set rports [lindex [subckt_of $cells pi_ret] 0]
            set pm [dict create]
            foreach rp $rports n [inst_nodes $b] { dict set pm $rp $n }
            foreach need {d p pb q qb} { if {![dict exists $pm $need]} { error "loop: merge: pi_ret has no pin $need" } }
            if {![dict exists $dc [dict get $pm d]]} continue
            set key "[dict get $dc [dict get $pm d]] [dict get $pm p] [dict get $pm pb]"
            foreach o {q qb} {
                set cn "ret$o=$key"
                dict set canon [dict get $pm $o] $cn
                if {![dict exists $real $cn]} { dict set real $cn [dict get $pm $o] }
            }
        }
        set groups [dict create]; set order {}
        set body {}
        foreach b $lbody {
            set bt [regexp -all -inline {\S+} $b]
            set cell [lindex $bt end]
            if {![string match -nocase x* [lindex $bt 0]] || [string first = $b] >= 0} { lappend body $b; continue }
            # a latch's output net by its one real net
            set bn [inst_nodes $b]
            if {[dict size $canon]} {
                set b [join [concat [list [lindex $bt 0]] [lmap n $bn {expr {[dict exists $canon $n] ? [dict get $real [dict get $canon $n]] : $n}}] [list $cell]] " "]
            }
            if {![dict exists $scaled $cell]} {
                dict set scaled $cell [lindex [subckt_of $cells $cell] 1]
            }
            if {[scaled_body [dict get $scaled $cell] 2] eq {}} { lappend body $b; continue }
            set key [list $cell]
            foreach n $bn {
                if {[dict exists $canon $n]} { lappend key [dict get $canon $n]
                } elseif {[dict exists $dc $n]} { lappend key "dc=[dict get $dc $n]"
                } elseif {[lsearch -exact $lports $n] < 0 && [dict get $uses $n] == 1} { lappend key private
                } else { lappend key $n }
            }
            if {![dict exists $groups $key]} { lappend order $key }
            dict lappend groups $key $b
        }
        set ndone 0
        foreach key $order {
            set members [dict get $groups $key]
            set k [llength $members]
            set first [regexp -all -inline {\S+} [lindex $members 0]]
            if {$k == 1} { lappend body [lindex $members 0]; continue }
            set cell [lindex $first end]
            set mc "${cell}_m$k"
            lappend body [join [concat [lrange $first 0 end-1] [list $mc]] " "]
            if {![dict exists $mdefs $mc]} {
                set cp [lindex [subckt_of $cells $cell] 0]
                dict set mdefs $mc [list $cp [scaled_body [dict get $scaled $cell] $k]]
            }
            incr ndone [expr {$k - 1}]
            lappend note "[lindex $tok 0]: $k $cell as one"
        }
        set name "lane_merged$li"
        incr li
        lappend built [dict create name $name body $body nodes $nodes at [llength $newtop]]
        lappend newtop [join [concat [lrange $tok 0 end-1] [list $name]] " "]
    }
    # Two lanes at one code (the same DC level on every code pin, the same phases, their merged
    # bodies alike) are one circuit twice over: one instance of the lane copied twice over (every
    # device below it: merge::tree_times), on the first lane's nets. They differ only in
    # the bias output that feeds their tails (ibn: the bias cell's two copies ipi0, ipi1, identical
    # and in one state) and in their output (out: lane0, lane1, each into one input of mon_mux). So
    # the second lane's ibn net is the first's in the copy of guphi_top, and the bench joins its
    # lane1 port to lane0 (lane_join); mon_mux's in8 and in9 then share one net, on which the pair
    # drives both inputs' loads.
    set ::lane_join {}
    if {[llength $built] == 2} {
        lassign $built l0 l1
        set same [expr {[dict get $l0 body] eq [dict get $l1 body]}]
        set diff {}
        foreach pn $lports a [dict get $l0 nodes] b [dict get $l1 nodes] {
            if {$a eq $b} continue
            if {[dict exists $levels $a] && [dict exists $levels $b] && [dict get $levels $a] == [dict get $levels $b]} continue
            lappend diff $pn
        }
        if {$same && [lsort $diff] eq {ibn out}} {
            set defs [dict create [dict get $l0 name] [list $lports [dict get $l0 body]]]
            dict for {mc v} $mdefs { dict set defs $mc $v }
            foreach l $cells { if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> cn] && ![dict exists $defs $cn]} { dict set defs $cn [subckt_of $cells $cn] } }
            set copies [dict create]
            set pair [merge::tree_times $defs [dict get $l0 name] 2 copies]
            dict for {cn v} $copies { lappend out ".subckt $cn [join [lindex $v 0] { }]" {*}[lindex $v 1] ".ends $cn" }
            set ib0 [lindex [dict get $l0 nodes] [lsearch -exact $lports ibn]]
            set ib1 [lindex [dict get $l1 nodes] [lsearch -exact $lports ibn]]
            set o0 [lindex [dict get $l0 nodes] [lsearch -exact $lports out]]
            set o1 [lindex [dict get $l1 nodes] [lsearch -exact $lports out]]
            if {[lsearch -exact $tports $o0] < 0 || [lsearch -exact $tports $o1] < 0} { error "loop: merge: the lanes' outputs $o0, $o1 are not ports of guphi_top" }
            set t0 [regexp -all -inline {\S+} [lindex $newtop [dict get $l0 at]]]
            lset newtop [dict get $l0 at] [join [concat [lrange $t0 0 end-1] [list $pair]] " "]
            set newtop [lreplace $newtop [dict get $l1 at] [dict get $l1 at]]
            set newtop [lmap l $newtop { join [lmap t [regexp -all -inline {\S+} $l] { expr {$t eq $ib1 ? $ib0 : $t} }] " " }]
            set ::lane_join [list $o1 $o0]
            set built [list $l0]
            lappend note "the two lanes at one code as one lane twice over ($pair; $ib1 on $ib0, $o1 on $o0)"
        }
    }
    foreach l $built { lappend out ".subckt [dict get $l name] [join $lports { }]" {*}[dict get $l body] ".ends [dict get $l name]" }
    dict for {mc v} $mdefs {
        lassign $v cp b
        lappend out ".subckt $mc [join $cp { }]" {*}$b ".ends $mc"
    }
    set f1 [file join $dir lane_merged.spice]
    set fh [open $f1 w]; puts $fh "* lanes with merged legs, written by benches/loop.tcl (merge_lanes)\n[join $out \n]"; close $fh
    set f2 [file join $dir guphi_top_merged.spice]
    set fh [open $f2 w]; puts $fh "* guphi_top on the merged lanes, written by benches/loop.tcl (merge_lanes)\n.subckt guphi_top [join $tports { }]\n[join $newtop \n]\n.ends guphi_top"; close $fh
    return [list [list $f1 $f2] [join $note {; }]]
}
set dir [bench::env SIGNOFF_DIR]
set corner [bench::env SIGNOFF_CORNER]
if {![dict exists $presets $corner]} { error "loop: no preset for corner $corner" }
set p [dict get $presets $corner]
set tmax [dict get $p tmax]
if {[info exists ::env(LOOP_TMAX)] && $::env(LOOP_TMAX) ne ""} {
    if {![string is double -strict $::env(LOOP_TMAX)] || $::env(LOOP_TMAX) <= 0 || $::env(LOOP_TMAX) > 1e-11} { error "loop: LOOP_TMAX is not a step of at most 10 ps: \"$::env(LOOP_TMAX)\"" }
    set tmax $::env(LOOP_TMAX)
    puts "note: LOOP_TMAX = $tmax from the environment: a trial run, not the bench as specified"
}
set vdd [bench::env SIGNOFF_VDD]
set half [expr {$vdd / 2.0}]
set tref [expr {1.0 / $fref}]
set f0 [expr {$nratio * $fref}]
bench::spiceinit $dir
set sim 0.0
set python [file join $bench::root .venv bin python]
if {![file executable $python]} { error "loop: no project venv at $python (make venv)" }

# The search's constants (rtl/guphi_pkg.sv: BAND_COUNT_CYCLES M, CAL_TOL_COUNTS) and the band
# table (rtl/band_table.svh), as model/search.py reads them (read_constants, read_table): the
# table's middle column (BAND_ICP, the code while a trial runs: the pump is idle then) and whether
# it is indexed by count (the bounds ICP_N_FAST, ICP_N_SLOW, or "none").
set cwd [pwd]
cd $bench::root
set status [catch {exec $python -c {
from model import search
m, tol = search.read_constants()
t = search.read_table()
print("const", m, tol)
print("mid", *t.mid)
print("bounds", "none" if t.fast is None else "%d %d" % (t.n_fast, t.n_slow))
} 2>@1} tblout]
cd $cwd
if {$status || ![regexp -line {^const (\d+) (\d+)$} $tblout -> M caltol]
    || ![regexp -line {^mid((?: \d+){16})$} $tblout -> band_icp]
    || ![regexp -line {^bounds (none|\d+ \d+)$} $tblout -> bounds]} {
    error "loop: the search's constants or the band table not read through model/search.py: $tblout"
}
set band_icp [string trim $band_icp]
puts "note: band table: BAND_ICP $band_icp; count bounds (N_FAST N_SLOW): $bounds; M = $M, CAL_TOL_COUNTS = $caltol"

# The lanes' legs merged (merge_lanes), unless LOOP_MERGE = 0 (design aid: the check of the merge).
set levels [dict create]
foreach k {0 1} code [list $lane0_code $lane1_code] {
    set lv [lane_code::levels $code]
    foreach i {0 1 2} { dict set levels l${k}s$i [lindex $lv $i] }
    for {set i 0} {$i < 16} {incr i} { dict set levels l${k}t$i [lindex $lv [expr {$i + 3}]] }
}
set merged {}
if {!([info exists ::env(LOOP_MERGE)] && $::env(LOOP_MERGE) eq "0")} {
    lassign [merge_lanes $dir $levels] merged mnote
    puts "note: legs merged: $mnote"
} else {
    puts "note: LOOP_MERGE = 0 from the environment: the lanes unmerged (a design check, not the bench as specified)"
}
# The cells' identical parallel legs merged (lib/merge.tcl: merge::use, the header), and those of
# every file that merge_lanes wrote too (its leg cells are copies of SIGNOFF_NETLIST's cells).
if {[merge::use $dir] ne {}} {
    set merged [lmap f $merged { set g [file rootname $f]_legs.spice; merge::copy $f $g; set g }]
}

# An open-loop run from rest at the held vc (the band p's), tend long, its frequency fitted over its
# last TFIT; returns {f fb-edges tdrv log vc-mean}, vc-mean the time mean of vc over the fit window.
# vh: the held vc (a source), or {} for a trial of the band search (more: pre 1 vstart V, vc held by
# vc_pre). more: more of write_deck's options (listing, display, nodes, pre, vstart).
proc open_run {name p vh tend td tfit {more {}}} {
    global dir tmax tref half sim
    set o [dict create td $td tend $tend tstep $tmax hold $vh state {} wave $name.txt nodes {} phases 1]
    set o [dict merge $o $more]
    set log [run_deck $dir $name $p $o]
    set sim [expr {$sim + $tend}]
    set cols [measure::read_wrdata [file join $dir $name.txt]]
    lassign $cols t ph0 vc refd fb ivdd
    set series {}
    foreach v [concat [list $ph0] [lrange $cols 6 12]] { lappend series [measure::crossings $t $v $half rise] }
    if {[llength $series] != 8} { error "loop: $name wrote [llength $series] phases, not 8" }
    set f [measure::fit_freq $series [expr {$tend - $tfit}] $tend]
    set fbe [lmap e [measure::crossings $t $fb $half rise] { expr {$e > 0.2 * $tref ? $e : [continue]} }]
    set rde [measure::crossings $t $refd $half rise]
    # the time mean of vc over the fit window (mean_power of vc against a current of -1)
    set vcm [measure::mean_power $t $vc [lrepeat [llength $t] -1.0] [expr {$tend - $tfit}] $tend]
    set held [expr {$vh eq {} ? "vc_pre" : [format "%.4f V" $vh]}]
    puts [format "note: %s, band %d, vc %s (mean %.4f V over the fit): ph0 at %.6f GHz" $name [dict get $p band] $held $vcm [expr {$f / 1e9}]]
    return [list $f $fbe [expr {[llength $rde] ? [lindex $rde 0] - $td : {}}] $log $vcm]
}

# The preset's value: a DC run of vc_pre with pre high, the cell of SIGNOFF_NETLIST at the corner,
# loaded as in guphi_pll: the filter (lpf) on vc and the pump (cp) idle on it, up and dn low as the
# pfd holds them in reset while pre is high, at the code CODE, fed by the bias cell (en high; the
# lane outputs of bias into nmos_lvt nfin 8 diodes, as in pump_current). rshunt = 1e10 gives C1's
# node a DC path. Returns v(vc). The trials start from rest with vc and C1's node at this value
# (vc_pre holds C1's node vc1 through a switch of its own since 2026-12-23: from a cold chip both
# nodes are within 0.5 mV of the hold value by 164 / 251 / 101 ns at tt / ss / ff, inside the power-up
# wait, cells/vc_pre.sch), and vc_pre holds vc and vc1 through its switches while they run.
proc preset_vc {dir code} {
    set f [open [file join $dir loop_vpre.sp] w]
    puts $f [bench::deck_head "guphi vc_pre's preset at [bench::env SIGNOFF_CORNER]" {}]
    puts $f "vdd vdd 0 {vdd}\nven en 0 {vdd}\nvpre pre 0 {vdd}"
    foreach b [bits $code 4] i {0 1 2 3} { puts $f "vicp$i icp$i 0 [expr {$b ? "{vdd}" : 0}]" }
    puts $f "xbias en ib pa pb vdd 0 bias
Nla pa pa 0 0 nmos_lvt l=20n nfin=8
Nlb pb pb 0 0 nmos_lvt l=20n nfin=8
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp up upb dn dnb icp0 icp1 icp2 icp3 ib vc vdd 0 cp
xlpf vc vc1 0 lpf
xpre pre vc vc1 vdd 0 vc_pre
.option rshunt=1e10\n.op\n.control\nrun\nprint v(vc)\n.endc\n.end"
    close $f
    set log [bench::ngspice_op_steps $dir loop_vpre.sp {^v\(vc\)}]
    if {![regexp -line {^v\(vc\)\s*=\s*(\S+)} $log -> v] || ![string is double -strict $v] || $v <= 0.1 || $v >= 0.6} {
        error "loop: no preset value of vc in [file join $dir loop_vpre.log]"
    }
    return $v
}

# 1. The band search as built (rtl/band_search.sv, rtl/guphi_ctrl.sv): vc_pre's pre high, so the
#    deck's own vc_pre cell holds vc at the corner's preset through its switch and the pfd is held
#    in reset (the pump idle); each trial an open-loop run of this deck from rest, TTRIAL long, vc
#    and C1's node starting at the preset's DC value (preset_vc), its frequency f_b fitted over its
#    last TFIT_TRIAL to the rising edges of all eight phases (measure::fit_freq). The count: the
#    logic counts fb's rising edges over M = 64 reference cycles (128 ns), a whole number floor(x)
#    or ceil(x), x = M f_b / (8 fref), by the window's phase; a trial of 1.6 ns cannot count 128 ns,
#    so the bench takes the whole count nearer x (measure::whole_count; model/search.py's counts
#    gives the same pair), the count the logic reads for most window phases. The search itself is
#    model/search.py's search (the RTL's successive approximation from band 8, its bracket of the
#    largest passing band and the smallest failing one, the tie to the faster band, a fifth trial of
#    band 0 when all fail, band 15 when all pass), run by the bench on the counts of the trials it
#    asks for; the pump code the chosen band's by its count from rtl/band_table.svh through
#    model/search.py's read_table (a table of one column: that column's code at any count). A
#    chosen count more than CAL_TOL_COUNTS from M (the logic's cal_fail) is printed and the bench
#    goes on with the band, as the logic does.
set trial {}
set trial_n {}
set code_trial [lindex $band_icp 8]
set vpre [preset_vc $dir $code_trial]
bench::figure vc_pre_mv [expr {$vpre * 1e3}]
proc trial_f {b} {
    global trial trial_n p vpre ttrial tfit_trial tref fref nratio M band_icp
    if {![dict exists $trial $b]} {
        dict set p band $b
        dict set p icp [lindex $band_icp $b]
        lassign [open_run loop_band$b $p {} $ttrial [expr {$tref / 2}] $tfit_trial [dict create pre 1 vstart $vpre]] f - - - vcm
        set c [measure::whole_count $f $fref $M $nratio]
        puts [format "note: trial band %d: f %.4f GHz at vc %.4f V, x = %.3f, counts %d or %d: %d" $b [expr {$f / 1e9}] $vcm \
                  [dict get $c x] [dict get $c lo] [dict get $c hi] [dict get $c n]]
        dict set trial $b $f
        dict set trial_n $b [dict get $c n]
    }
    return [dict get $trial_n $b]
}
# model/search.py's search on the counts known so far: "need B" (the next trial's band) or the
# result "band B count N fail F icp C trials B:N ..."
set search_py {
import sys
from model import search
m, tol = search.read_constants()
known = {int(a.split(":")[0]): int(a.split(":")[1]) for a in sys.argv[1:]}
class Need(Exception):
    pass
def count_of(i, b):
    if b not in known:
        raise Need(b)
    return known[b]
try:
    band, n, flag, trials = search.search(count_of, m, tol)
except Need as e:
    print("need %d" % e.args[0])
    sys.exit(0)
print("band %d count %d fail %d icp %d trials %s" % (band, n, int(flag), search.read_table().code(band, n),
      " ".join("%d:%d" % t for t in trials)))
}
for {set k 0} {1} {incr k} {
    if {$k > 5} { error "loop: the band search asked for more than 5 trials" }
    cd $bench::root
    set status [catch {exec $python -c $search_py {*}[lmap {b n} $trial_n {format %d:%d $b $n}] 2>@1} sout]
    cd $cwd
    set sout [string trim $sout]
    if {$status} { error "loop: model/search.py's search failed: $sout" }
    if {[regexp {^need (\d+)$} $sout -> nb]} { trial_f $nb; continue }
    if {![regexp {^band (\d+) count (\d+) fail ([01]) icp (\d+) trials ((?:\d+:\d+ ?)+)$} $sout -> band count calfail icpc trials]} {
        error "loop: model/search.py's search printed `$sout`"
    }
    break
}
dict set p band $band
dict set p icp $icpc
if {$calfail} { puts "note: band search: the chosen count $count is more than $caltol from $M (the logic's cal_fail); the loop runs on that band" }
puts [format "note: band search: band %d (f at the preset %.4f GHz, count %d), pump code %d; trials (band:count) %s" $band \
          [expr {[dict get $trial $band] / 1e9}] $count $icpc $trials]

# 2. Open loop at vc0 -+ DVC, from rest: vc0 first the band search's own estimate, vpre + (8 fref
#    - f(vpre)) / KVCO_GUESS, f(vpre) the chosen band's trial at the preset (the first pair about
#    the trial's vc itself put vc* 21 to 26 mV away at every corner in the CI run of 2bf8d32, so
#    every corner ran a second pair); when the two runs put 8 fref more than 2 DVC from vc0, once
#    more about the vc* they gave (the same test; a third time is an error). KVCO_GUESS places the
#    first pair only: no figure uses it (kvco_ghz_per_v is the pair's own slope).
#    The first run (T1) gives the frequency and fb's edges; the second (T2) the frequency, fb's edges
#    and the state the closed loop starts from, its reference placed at fb's edges of the first run
#    (until 2026-12-22 PHI0 ahead of them), ending a quarter period before a reference edge, at
#    least T2MIN in.
set vc0 [expr {round(($vpre + ($f0 - [dict get $trial $band]) / $kvco_guess) / 1e-4) * 1e-4}]
set vc0 [expr {min(0.45 - $dvc, max(0.20 + $dvc, $vc0))}]
puts [format "note: vc0 = %.4f V: the preset %.4f V moved by (8 fref - f at the preset) / %.2f GHz/V" $vc0 $vpre [expr {$kvco_guess / 1e9}]]
set first 1
for {set pair 1} {$pair <= 3} {incr pair} {
    if {$pair == 3} {
        error [format "loop: two open-loop pairs did not hold 8 fref within %.3f V of their centre (the last: vc* %.4f V against vc0 %.4f V)" [expr {2 * $dvc}] $vcs $vcprev]
    }
    set more {}
    if {$first} { set more [dict create listing 1 display 1] }
    set v1 [expr {$vc0 - $dvc}]; set v2 [expr {$vc0 + $dvc}]
    lassign [open_run loop_open${pair}a $p $v1 $t1run [expr {$tref / 2}] $tfit $more] fa fbe1 tdrv log1
    if {$first} {
        set ndev [regexp -all -line {^\s*\d+ : n\.xtop\.} $log1]
        set nodes [measure::node_names $log1]
        set first 0
    }
    if {[llength $fbe1] < 1 || $tdrv eq {}} { error "loop: open-loop run loop_open${pair}a gave no fb or ref edge" }
    set td2 [expr {[lindex $fbe1 end] - $tdrv}]
    while {$td2 > 1.1 * $tref} { set td2 [expr {$td2 - $tref}] }
    while {$td2 < 0.1 * $tref} { set td2 [expr {$td2 + $tref}] }
    set td2 [expr {round($td2 / 1e-12) * 1e-12}]
    set t2 [expr {round(($td2 + 0.75 * $tref) / 1e-12) * 1e-12}]
    while {$t2 < $t2min} { set t2 [expr {$t2 + $tref}] }
    lassign [open_run loop_open${pair}b $p $v2 $t2 $td2 $tfit [dict create nodes $nodes statefile loop_open${pair}b.state]] fb2 fbe2
    set vcs [measure::lin_root $v1 $fa $v2 $fb2 $f0]
    puts [format "note: pair %d: vc* = %.5f V (vc0 %.4f V)" $pair $vcs $vc0]
    if {abs($vcs - $vc0) <= 2 * $dvc} break
    set vcprev $vc0
    set vc0 [expr {round($vcs / 1e-4) * 1e-4}]
}
set fh [open [file join $dir loop_open${pair}b.state] r]; set st [read $fh]; close $fh
set state [measure::printed_state $st $nodes]
set lpfn xtop.xpll.vc1
if {![dict exists $state $lpfn] || ![dict exists $state vc]} { error "loop: the state lacks vc or $lpfn" }
dict set state vc $vcs
dict set state $lpfn $vcs
# fb's next edge after T2 at vc* (fb's period there Tref): of fb's cycle in progress at T2, the part
# done at f(v2), the rest at 8 fref; the reference's first edge at the pfd PHI0 ahead of it
if {[llength $fbe2] < 1} { error "loop: loop_open${pair}b gave no fb edge" }
set tl [lindex $fbe2 end]
set tnext [expr {(1.0 - ($t2 - $tl) * $fb2 / $nratio) * $tref}]
set kvco [expr {($fb2 - $fa) / ($v2 - $v1)}]

# The pump's current at vc*, for the model's step response: bias and cp of the same netlists at the
# corner, DC, the pump's output held at vc* by a source, one copy with up alone on and one with dn
# alone on, the preset code; each bias copy's lane outputs end in nmos_lvt nfin 8 diodes (a lane's
# tail mirror). rshunt = 1e10 gives every node a DC path: the disabled groups' inner nodes have
# none but through off devices (cells/cp.sch), and with 1e12 the operating point met a singular
# matrix at a code inverter's output on its way (tt and ff, 2026-12-19); at most 70 pA a node, under
# 1e-5 of the pump current. With it, ff at code 3 still met one in its cold start's first Newton
# iteration before gmin stepping completed: bench::ngspice_op_steps accepts that warning only when a
# stepping completes after it. Icp = the mean of the two.
proc pump_current {dir p vcs} {
    set icp [dict get $p icp]
    set f [open [file join $dir loop_icp.sp] w]
    puts $f [bench::deck_head "guphi pump current at [bench::env SIGNOFF_CORNER]" {}]
    puts $f "vdd vdd 0 {vdd}\nven en 0 {vdd}"
    foreach b [bits $icp 4] i {0 1 2 3} { puts $f "vicp$i icp$i 0 [expr {$b ? "{vdd}" : 0}]" }
    foreach k {u d} up {1 0} dn {0 1} {
        puts $f "xbias$k en ib$k pa$k pb$k vdd 0 bias
Nla$k pa$k pa$k 0 0 nmos_lvt l=20n nfin=8
Nlb$k pb$k pb$k 0 0 nmos_lvt l=20n nfin=8
vup$k up$k 0 [expr {$up ? "{vdd}" : 0}]
vupb$k upb$k 0 [expr {$up ? 0 : "{vdd}"}]
vdn$k dn$k 0 [expr {$dn ? "{vdd}" : 0}]
vdnb$k dnb$k 0 [expr {$dn ? 0 : "{vdd}"}]
xcp$k up$k upb$k dn$k dnb$k icp0 icp1 icp2 icp3 ib$k o$k vdd 0 cp
vo$k o$k 0 $vcs"
    }
    puts $f ".option rshunt=1e10\n.op\n.control\nrun\nprint i(vou) i(vod)\n.endc\n.end"
    close $f
    set log [bench::ngspice_op_steps $dir loop_icp.sp {^i\(vou\)}]
    # a source's current flows from its + node through it: the pump sourcing into o_u makes i(vou)
    # positive, sinking from o_d makes it negative
    if {![regexp -line {^i\(vou\)\s*=\s*(\S+)} $log -> iu] || ![regexp -line {^i\(vod\)\s*=\s*(\S+)} $log -> id]
        || ![string is double -strict $iu] || ![string is double -strict $id]} {
        error "loop: no pump currents in [file join $dir loop_icp.log]"
    }
    if {$iu <= 0 || $id >= 0} { error "loop: pump currents of the wrong sign: up $iu A, down $id A" }
    return [list $iu [expr {-$id}]]
}

lassign [pump_current $dir $p $vcs] iup idn
set icp_a [expr {($iup + $idn) / 2.0}]
puts [format "note: pump at vc*: up %.3f uA, down %.3f uA" [expr {$iup * 1e6}] [expr {$idn * 1e6}]]

# The filter as drawn (the lpf cell's R1, C1, C2 of SIGNOFF_NETLIST) times rscale and cscale, for
# the step model.
set rscale [bench::env SIGNOFF_RSCALE]
set cscale [bench::env SIGNOFF_CSCALE]
cd $bench::root
set status [catch {exec $python -m model.bench filter [bench::env SIGNOFF_NETLIST] 2>@1} lpf]
cd $cwd
if {$status || ![regexp {^r1 (\S+) c1 (\S+) c2 (\S+)$} [string trim $lpf] -> r1 c1 c2]} {
    error "loop: the lpf cell's R1, C1, C2 not read from SIGNOFF_NETLIST: $lpf"
}

# A closed-loop run of NCYC reference cycles from the state at T2 (run_span: a stop is carried on
# from where it was), the reference's first edge at the source at TD. Times are taken from TOFF =
# TD - Tref/4 after its start, so that the reference's edges at the source fall at 0.25 Tref + k
# Tref as in lock.csv. Writes CSV (lock.csv's columns, one row a reference cycle) and returns a
# dict: t ph0 vc ivdd (the columns), edges (ph0's rising crossings), pairs (measure::phase_pairs),
# ncsv (rows), pieces.
proc closed_run {name td ncyc csv} {
    global dir p tmax state nodes sim tref half
    set toff [expr {$td - 0.25 * $tref}]
    set tend [expr {$toff + $ncyc * $tref}]
    set r [run_span $dir $name $p [dict create td $td tend $tend tstep $tmax hold {} \
                                       state $state wave $name.txt nodes $nodes]]
    set sim [expr {$sim + $tend}]
    lassign [dict get $r cols] t ph0 vc refd fb ivdd
    puts "note: $name ran in [dict get $r pieces] piece(s)"
    set t [lmap x $t { expr {$x - $toff} }]
    set edges [measure::crossings $t $ph0 $half rise]
    # Phase error: fb's rising edge against the reference's at the pfd.
    set pairs [measure::phase_pairs [measure::crossings $t $refd $half rise] [measure::crossings $t $fb $half rise] $tref]
    if {[llength $pairs] < 1 || [lindex $pairs 0 0] > 1.5 * $tref} { error "loop: $name: no fb and ref pair in the first reference cycle" }
    # per reference cycle, the control voltage, the mean frequency of ph0 and the phase error
    set fh [open $csv w]
    puts $fh "t_ns,vc,f_ghz,err_ps"
    set k 0
    set n [llength $t]
    set ncsv 0
    for {set c 1} {$c <= $ncyc} {incr c} {
        set ta [expr {($c - 1) * $tref}]; set tb [expr {$c * $tref}]
        set es {}
        foreach e $edges { if {$e >= $ta && $e < $tb} { lappend es $e } }
        while {$k < $n - 1 && [lindex $t $k] < $tb} { incr k }
        set err {}
        foreach pr $pairs { if {[lindex $pr 0] >= $ta && [lindex $pr 0] < $tb} { set err [lindex $pr 1] } }
        if {[llength $es] < 2 || $err eq {}} { close $fh; error "loop: $name: reference cycle $c has no phase error or too few ph0 edges" }
        puts $fh [format "%.4f,%.5f,%.6f,%.4f" [expr {$tb * 1e9}] [lindex $vc $k] \
                      [expr {1e-9 * [measure::mean_freq $es]}] [expr {$err * 1e12}]]
        incr ncsv
    }
    close $fh
    return [dict create t $t ph0 $ph0 vc $vc ivdd $ivdd edges $edges pairs $pairs ncsv $ncsv pieces [dict get $r pieces]]
}

# model/step.py on a run's lock.csv (its first row the step's first cycle, of error STEP ps), fed
# with what this bench measured or set at this corner (the oscillator gain of the open-loop pair,
# the pump current at vc*, the filter as drawn times rscale and cscale, N and fref), over NCYC
# cycles, WIN the window's cycles or {}; E fitted (step.fit_static). Returns its printed keys.
proc step_model {csv step ncyc win keys} {
    global python cwd icp_a kvco r1 c1 c2 rscale cscale nratio fref
    set more [expr {$win eq {} ? {} : [list --window-cycles $win]}]
    cd $bench::root
    set status [catch {exec $python -m model.step --csv $csv \
        --icp $icp_a --kvco $kvco --r1 [expr {$r1 * $rscale}] --c1 [expr {$c1 * $cscale}] \
        --c2 [expr {$c2 * $cscale}] --n $nratio --fref $fref --step-ps $step \
        --settle-cycles $ncyc {*}$more 2>@1} out]
    cd $cwd
    foreach line [split [string trim $out] \n] { puts "note: model/step.py ([file tail [file dirname $csv]]/[file tail $csv]): $line" }
    if {$status} { error "loop: the step model failed on $csv" }
    set got [dict create]
    foreach key $keys {
        if {![regexp -line "^$key = (\\S+)$" $out -> val] || ![string is double -strict $val]} { error "loop: the step model printed no $key for $csv" }
        dict set got $key $val
    }
    return $got
}

# 3a. The static phase error E0 from the deck itself: NPRE reference cycles of closed loop from the
#     state at T2 with no step (the reference's first edge at the pfd on fb's next edge at vc*), E0
#     fitted to its phase error with the model's shape (step.fit_static over the NPRE cycles: err_k
#     = E0 + (S0 - E0) g_k, S0 its first cycle's error; in NPRE cycles the error covers only a
#     part of its way, so a mean of its last cycles would not read it).
set td0 [expr {$tnext - $tdrv}]
while {$td0 < 0.2 * $tref} { set td0 [expr {$td0 + $tref}] }
set td0 [expr {round($td0 / 1e-13) * 1e-13}]
# one static-error run: its folder's lock.csv, the first cycle's error and the fitted static error (ps)
proc static_run {name td} {
    global dir npre
    file mkdir [file join $dir $name]
    set rs [closed_run $name $td $npre [file join $dir $name lock.csv]]
    set s [expr {[lindex [dict get $rs pairs] 0 1] * 1e12}]
    set e [dict get [step_model [file join $dir $name lock.csv] $s [dict get $rs ncsv] {} {static_ps step_err_pct}] static_ps]
    set lastk [lrange [dict get $rs pairs] end-2 end]
    puts [format "note: %s: first cycle %.3f ps, static error %.3f ps fitted over %d cycles (the last three cycles %s ps)" $name $s $e $npre \
              [join [lmap pr $lastk {format %.2f [expr {[lindex $pr 1] * 1e12}]}] ", "]]
    return [list $s $e]
}
lassign [static_run loop_static $td0] s0 e0
# the step's sign: the step run approaches E from the side the static-error run did (a step of
# -STEP_AIM when run 3a rose to E0, +STEP_AIM when it fell)
set step_aimed [measure::step_side $s0 $e0 $step_aim]

# 3b. The closed loop from the same state at T2, the reference's first edge placed so that the
#     first cycle's error is E0 -+ STEP_AIM (measure::step_delay: S0 is how far fb's first edge fell
#     from the estimate tnext, the same from the same state in both runs), NSETTLE + NLOCK cycles.
set td4 [measure::step_delay $td0 [expr {$s0 * 1e-12}] [expr {$e0 * 1e-12}] $step_aimed]
while {$td4 < 0.2 * $tref} { set td4 [expr {$td4 + $tref}] }
set td4 [expr {round($td4 / 1e-13) * 1e-13}]
puts [format "note: static error E0 = %.3f ps; step aimed %+.2f ps: the closed loop from loop_open%db's state at %.4f ns, vc and C1 at vc*; its first reference edge at %.4f ns (%.4f ns with no step)" \
          $e0 [expr {$step_aimed * 1e12}] $pair [expr {$t2 * 1e9}] [expr {$td4 * 1e9}] [expr {$td0 * 1e9}]]
set ncyc [expr {$nsettle + $nlock}]
set r4 [closed_run loop_run $td4 $ncyc [file join $dir lock.csv]]
foreach v {t ph0 vc ivdd edges pairs ncsv} { set $v [dict get $r4 $v] }
set tend [expr {$ncyc * $tref}]
set t1 [expr {min($tend, [lindex $t end])}]
set t0 [expr {$t1 - $nlock * $tref}]

set f [measure::mean_freq $edges $t0 $t1]
bench::figure freq_err_ppm [measure::freq_err_ppm $f $f0]
set fsigned [expr {($f / $f0 - 1.0) * 1e6}]
bench::figure power_mw [expr {1e3 * [measure::mean_power $t [lrepeat [llength $t] $vdd] $ivdd $t0 $t1]}]

# step_err_pct, phase_err_ps and the model's drift: model/step.py on the same step over every cycle
# of the run; the static phase error E fitted to the transistor trace with the model's own shape,
# its tail included (step.fit_static), not a mean over a window that still moves.
set step [expr {[lindex $pairs 0 1] * 1e12}]
array set model [step_model [file join $dir lock.csv] $step $ncsv $nlock {static_ps drift_model_ps freq_model_ppm step_err_pct}]
set mean [expr {$model(static_ps) * 1e-12}]
# settling: the last cycle whose phase error is more than 2 ps from E
set settle 0.0
foreach pr $pairs { if {abs([lindex $pr 1] - $mean) > 2e-12} { set settle [lindex $pr 0] } }
# the measured drift of fb - ref over the window: a straight line through the window's errors
set xs {}; set ys {}
foreach pr $pairs { if {[lindex $pr 0] >= $t0} { lappend xs [lindex $pr 0]; lappend ys [lindex $pr 1] } }
if {[llength $xs] < $nlock / 2} { error "loop: fb and ref edges do not pair up in the locked window" }
set nx [llength $xs]
set xm [expr {[tcl::mathop::+ {*}$xs] / $nx}]; set ym [expr {[tcl::mathop::+ {*}$ys] / $nx}]
set sxy 0.0; set sxx 0.0
foreach x $xs y $ys { set sxy [expr {$sxy + ($x - $xm) * ($y - $ym)}]; set sxx [expr {$sxx + ($x - $xm) ** 2}] }
set drift [expr {$sxy / $sxx * $nlock * $tref}]
bench::figure freq_signed_ppm $fsigned
bench::figure freq_model_ppm $model(freq_model_ppm)
bench::figure drift_ps [expr {$drift * 1e12}]
bench::figure drift_model_ps $model(drift_model_ps)
bench::figure step_ps $step
bench::figure static_pre_ps $e0
bench::figure step_aim_ps [expr {$step_aimed * 1e12}]
bench::figure step_pulled_ps [expr {$step - $model(static_ps)}]
bench::figure phase_err_ps $model(static_ps)
bench::figure step_err_pct $model(step_err_pct)
bench::figure settle_ns [expr {$settle * 1e9}]
bench::figure vc_lock_mv [expr {$vcs * 1e3}]
bench::figure band [dict get $p band]
bench::figure icp_code [dict get $p icp]
bench::figure band_count $count
bench::figure cal_fail $calfail
bench::figure kvco_ghz_per_v [expr {$kvco / 1e9}]
bench::figure icp_ua [expr {$icp_a * 1e6}]

# spur_dbc (measure::spur_bound): the sideband, the floor, and vc's ripple at fref as a check.
lassign [measure::spur_bound $t $ph0 $f0 $fref $t0 $t1 $edges] sb floor
set ripple [measure::tone_amp $t $vc $fref $t0 $t1]
set spur_vc [expr {20.0 * log10(max(1e-30, abs($kvco) * $ripple / $fref / 2.0))}]
if {$sb >= $floor + 10.0} {
    bench::figure spur_dbc $sb
    puts [format "note: spur_dbc: the sideband %.2f dBc, %.1f dB over the spectrum's floor %.2f dBc" $sb [expr {$sb - $floor}] $floor]
} else {
    # Within 10 dB of the floor the sideband's reading is not resolved from it: the figure is an
    # upper bound, the larger of the two (the floor where the sideband reads under it).
    set bound [expr {max($sb, $floor)}]
    bench::figure spur_dbc $bound
    puts [format "note: spur_dbc = at most %.2f dBc: the sideband reads %.2f dBc, within 10 dB of the spectrum's floor %.2f dBc (window %d reference cycles, Blackman-Harris, drift removed)" $bound $sb $floor $nlock]
}
bench::figure spur_sideband_dbc $sb
bench::figure spur_floor_dbc $floor
bench::figure spur_vc_ripple_dbc $spur_vc
bench::figure vc_ripple_uv [expr {$ripple * 1e6}]
bench::figure cpu_min [expr {$bench::cpu_s / 60.0}]
bench::figure devices $ndev
bench::figure sim_ns [expr {$sim * 1e9}]
