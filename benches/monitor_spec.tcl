# monitor_spec.tcl: the bench of the row monitor (monitor.err_ps): the phase monitor read as the
# specification defines the row (the real lane at known codes, seeded mismatch on every device, the
# flop's four thresholds after its previous decision, f_mon swept +-3 % about its own), a signoff
# command bench, the command of the bench `monitor` (`make mon-spec CORNER=...`, as CI runs it).
# MON_BENCH=nominal (signoff sets none) runs benches/monitor.tcl's bench in its place (`make
# mon-nominal`: stand-in lane pulses, nominal devices, f_mon at its own value; a design aid, not a
# row). On the lane with the retiming latches and the even/odd multiplexer it meets the row at tt
# and ff and misses it at ss (err_ps 0.861, 1.657, 0.743 ps, commit fadf37b, 2026-12-20, and the run
# below; on mon_flop with its hold latch 0.829 and 1.650 ps at tt and ss in the CI run of b1fbb2e
# and 0.759 ps at ff in the run of 2026-12-21 below; from zero, as it runs now, 0.824, 1.642 and
# 0.760 ps, the runs of commit a06677d below), mostly from mon_mux's mismatch on the lane pairs
# (docs/failures/2026-12-20-mon-lane-edge.md). With each lane read against two references and
# averaged, and through a tap (a phase_buf) into mon_mux, on main's lane of 5b9887a: 1.255, 0.818
# and 0.620 ps at ss, tt and ff (commits f0e9f5b and d41eca2, the runs below), within the row at
# every corner. With each lane's sampling edge read as well (three static readings, MONEDGE), the
# taps under a phase's load and the bench's phases through phase_buf: 0.897, 1.159 and 0.932 ps at
# tt, ss and ff, each from a spacing pair, the lanes' edges within 0.735 ps (2026-12-21, below).
# It was benches/monitor.tcl on the branch where it was built (the runs of 2026-12-20 in this
# header); before that mon_accuracy.tcl and mon_dev.tcl.
#
# Work and where it runs: 8 mismatch samples (NSAMP), sample k = 1..8 with the seed 3000 + k (3001
# to 3008), the lane at code CODES(k). The parts are units of work, each a worker process (this
# script with -unit) in one of the run folders SIGNOFF_DIR/w0 .. w{N-1}; N = MON_SPEC_WORKERS
# (default 4; 1 to 16) workers side by side, each ngspice run on one thread: ring and lat first;
# then thr (its 15 runs one after another in one worker, as soon as ring has given mon_ring's
# period), the three decks of each sample (acc_sNN_l, acc_sNN_s, acc_sNN_p: 24 units, each after
# lat, whose latency places the lane's pair, and acc_sNN_p after acc_sNN_s, whose transient places
# its lanes; each unit lists decks l and s of its sample, so that its draws are those of the
# sample's one order of devices), and park; cin when MON_PARTS names it. A unit is
# started as soon as a worker is free and what it needs is done, in that order; which worker runs
# it does not change its deck, its seed or its draws, and values pass between the processes in
# Tcl's exact form of a double, so the decks are those of one process running them in turn (checked:
# the run below). Each worker writes NAME.result (its values, CPU and simulated time, then `end
# NAME`); the parent gathers and checks them (gather_result), merges each sample's pairs files of
# decks s and l into SIGNOFF_DIR/acc_sNN.pairs.csv (merge_pairs), copies deck p's beside them
# (acc_sNN_p.pairs.csv: a transient of its own, with its own common offset), and runs the model there, its samples' passes
# in N processes (model/monitor.py --jobs N; the same figures as in one). A worker that exits
# non-zero or leaves a missing or garbled result fails the bench (after the units already running
# have ended; no further unit starts).
#
# What is simulated, at the corner of SIGNOFF_HEADER, every leaf cell its xschem netlist from
# SIGNOFF_NETLIST (decks in the workers' folders under SIGNOFF_DIR, one thread a run; every deck sets
# .option method=trap gmin=1e-15: at 0 C the leakage of the monitor's off stacks is of the order of
# ngspice's default gmin and the operating point failed, docs/failures/2026-12-18-mon-dc-op-cold.md;
# every run but park's starts from zero, `tran ... uic`, and seeks no operating point: Start, below):
#   ring  mon_ring, en high from 1 ns to 24 ns, loaded by one mon_flop clock pin and {1f*cscale} for
#         the counter; 26 ns from zero, maximum step 2 ps. f_mon = 10 / (time from the 2nd to the
#         12th rising edge of its clk at vdd/2; the 12th must come before en falls); ring_stopped_v = clk at
#         25.9 ns, with en low (0 when the ring stops).
#   thr   the flop's four thresholds: the latest arrival of a rising (falling) y - yb after the
#         clock's mid-swing that the flop still takes, after a decision of 1 and after one of 0
#         (rise1, rise0, fall1, fall0). Four copies of (a and b drivers, mon_xor, mon_flop, a replica
#         of mon_ring's output buffer: slvt inverters nfin 2 then 4) in one deck, their clocks from
#         one pulse of 150 ps edges (a ring node's) at mon_ring's own period (from ring). Copy
#         (dir, prev): at the first clock edge y - yb is held at prev from 120 ps before to 120 ps
#         after (the forced previous decision, checked from q); at the second, a rises s - 30 ps
#         after the clock's nominal mid-swing (b low: y - yb rises; b high: it falls). Bisection of
#         s in [-15, 45] ps, 13 steps, all four copies a run (two runs check the bracket's ends: 15
#         runs); the threshold is the mean of the measured arrivals (y - yb's crossing minus clk's
#         mid-swing) at the last taken and the first missed s, to (60 / 2^13) ps. flop_memory_ps =
#         the larger of |rise1 - rise0| and |fall1 - fall0|; the bench fails above THR_BOUND (0.1 ps),
#         at its end (after every part has printed its figures).
#         Maximum step 1 ps; each run from zero.
#   acc   8 mismatch samples, each three decks of spice/monitor.spice whole (mon_mux, mon_xor,
#         mon_flop clocked by its own mon_ring). Eight 4 GHz phases as the chip makes them (since
#         2026-12-21; src_lines): each a ring-like source (lib/phase_src.tcl, 17 mV/ps at vdd/2)
#         behind 500 ohm into phase_buf, loaded by mon_mux and two lanes' pi_mux inputs (deck l:
#         the real lane and a stand-in of pi_mux's input inverter; deck s: two stand-ins): ph k
#         (in k) at k T/8 + e_k, e = 0, 1.0, 2.5, 0.5, -2.0, -1.0, 1.5, -0.5 ps
#         (eight unequal spacings, 31.25 + 1.0, 1.5, -2.0, -2.5, 1.0, 2.5, -2.0, 0.5 ps); a lane
#         pin that the real lane does not drive a pulse source (15 ps edges) through {1k*rscale}
#         into two rvt inverters (nfin 2, 4) and {1f*cscale} (before 2026-12-21 every input so,
#         the phases too). Sample k
#         (seed 3000 + k) has the real lane (spice/lane.spice as it is: pi_mux, pi_pulse, 19 pi_ret,
#         16 pi_leg, pi_out;
#         its tail reference from the bias cell's ipi0, ibias and ipi1 into nmos_lvt nfin 8 diodes)
#         at DC code CODES(k) (37 94 16 120 64 27 83 111) on lane pin 8 + (k - 1 mod 2), its phase
#         inputs the same phase nets in0..in7; the other lane pin is a stand-in at the code's ideal
#         phase plus the lane's latency. Deck s: the eight adjacent pairs (k, k+1 mod 8), each read
#         both ways (a, b then b, a, as rtl/mon_sweep.sv reads them), stand-ins on both lane pins
#         (the lane is simulated only where it is read); deck l: the lane against two ring phases,
#         each both ways: r0, the one that the lane's expected phase (c T/128 + latency) leads by
#         the nearest to T/4 (MONCFG.off's choice), and r0 + 4 (pairs); then the lane's three
#         static readings, r0, r0 + 4 and the lane each against mon_mux's park code 15 (that
#         path's output held low, so that the XOR gives the other input itself), each both ways
#         (the input on path a, then on path b), as rtl/mon_sweep.sv reads them for the lane's
#         sampling edge (10 pairs in deck l: 12.125 ns, 8.075 before the static readings); deck p
#         (since 2026-12-24): deck s again, its devices and draws, with the two stand-in lanes
#         placed against the pair that deck s reads worst (its transient's duty, each pair's mean
#         of both orders against the mean of the eight: duty_errors), in the sense that pushes that
#         pair's error further: lane 0's tap edge (pin 8, on level 1 with the even phases)
#         PLACE_LEAD = 10 ps before the rising edge of the pair's even phase at the mux inputs, lane
#         1's (pin 9) before its odd phase's, the rising tap edge (the same direction: that phase's
#         path delayed) for the later phase of a pair pushed wider and the falling one (the other
#         direction: advanced) for the earlier, the other way round for narrower (place_lanes, from
#         deck s's phase and tap edges: deck_edges). The lanes sit at their mission codes while
#         the sweep reads the pairs (docs/registers.md, Monitor sweep), so any lane code is a case
#         of the chip; the same placement pushes the pair four phases on the other way, so a deck p
#         reads both senses and both lanes. PLACE_LEAD: where a lane moves a ring pair most, from
#         design runs of deck s on nominal devices with the lanes placed against ph1-ph2 at 4 to 24
#         ps (2026-12-24, the mux before its enable lines of its own: up to 0.47, 0.59 and 0.47 ps
#         at tt, ss and ff, the most at 8, 10 and 6 to 8 ps; docs/failures/2026-12-24-mon-mux-shared-enable.md).
#         Every transistor of the three decks (ngspice's expanded listing) gets delvtrand
#         = vt_sigma x g (SIGNOFF_VT_SIGMA; g from a linear congruential generator and Box-Muller,
#         the generator of ring_mc and pi_mc, one fixed order of device names a sample), by
#         `alter` before the transient. The selects are PWL levels (20 ps edges, as the logic's
#         outputs) through {2k*rscale}; en rises at 300 ps. Each pair holds HOLD = 1.7 periods after
#         a run-in of LEAD = 24 in deck l (6 ns: pi_out's duty-cycle loop, since main's 5b9887a,
#         settles in 5 to 6 ns from its start state; 3 before it) and LEAD_S = 1.5 in deck s; its
#         window is the M = 1 whole period from SETTLE = 0.5 period after its selects changed; a
#         static reading holds HOLD_S = 2.7 periods, its window from SETTLE_S = 1.5 periods after
#         the change: a path just parked keeps its last level until its parked pair's level-1 node
#         next goes high (cells/mon_mux.sch), up to about a period, which after 0.5 period read
#         -10.3, -12.7 and +20.8 ps off in three of 48 static windows (tt, 2026-12-21; the logic
#         waits MON_SETTLE_CYCLES of clk_ref, 64 ns, after every select change); the window
#         and its 40 ps margins end before the next change (pair_times); 1.5 periods of tail. Maximum step 2 ps
#         (acc_run's default; MON_ACC_TMAX, a design-check knob in ps that signoff never sets,
#         sets another). Every deck runs from zero, deck l with its lane's 19 retiming latches set
#         (.ic on each pi_ret's x, q and qb at the levels of the sample's code, and pi_out's duty-cycle
#         loop at its start state: lane_ic).
#   lat   (for acc) the lane alone, nominal, code 0, 6 periods from zero, its latches set at code 0
#         (lane_ic), its out through the monitor's tap (a phase_buf, spice/monitor.spice, under its
#         load there: a mon_mux input's stand-in and the two dummy pi_mux inputs): its latency
#         modulo T (the tap's rising crossings against in0's over the last two periods), which places
#         the lane's pair. Maximum step 2 ps.
#   park  (for acc) spice/monitor.spice nominal with sa = sb = 4'hF and en low, the inputs running:
#         power_parked_uw, the mean supply power over the last 2 of 4 periods, maximum step 1 ps. (mon_mux's park code
#         is another part's change; on a mux without it, code 15 selects lane 1 on both paths.)
#         A run without an operating point, or whose way to one meets a singular matrix (op_failed),
#         is voided (kept as park_op.cir, park_op.log) and run again from zero (uic) with mon_flop's
#         hold latch set (.ic) to the parked inputs' decision (x = vdd, q = 0); at ff it is
#         (docs/failures/2026-12-21-mon-park-ff-op.md), at tt and ss it is not.
#   cin   (only when MON_PARTS names it) mon_mux alone, sa = 0, sb = 1: the charge each in pin
#         draws over its own 20 ps rising edge, over vdd: mux_cin_ff, mux_cin_spread_pct. Maximum
#         step 0.5 ps.
# Start: every deck but park's runs from zero (uic): the supplies and sources are there from t = 0
# and the circuit starts within the run-in, the cycles before the first measured one. From
# ngspice's zero guess about half the lane decks found no operating point (the 19 bistable
# latches: docs/failures/2026-12-20-pi-retime-latch.md), and ring, thr, lat and most acc decks
# found theirs only through dynamic gmin stepping, a path that may meet a singular matrix
# (docs/failures/2026-12-21-mon-park-ff-op.md). park keeps its operating point (a parked monitor is
# static, and its steady state is that point, which from zero its leakage-held nodes reach only
# slowly: at ff mon_flop's tl at 0.56 V after 1 ns against 0.678 V there) with its fallback. Why,
# and the check that the decks settle before their first pair:
# docs/failures/2026-12-21-mon-lane-deck-start.md and the runs below.
# MON_PARTS (a design-check knob; signoff sets none) lists the parts to run, default "ring thr acc"
# (acc runs lat and park); the figures need all three. MON_SAMPLES (a design-check knob) runs fewer
# samples; the figures then are not made.
#
# Transient measurement of a pair: |t_b - t_a| at the mux inputs, for each a edge in the window the
# nearest b edge of the same direction at vdd/2 (crossings interpolated), the mean of the rising-
# and falling-edge differences.
# Reading: model/monitor.py (NumPy; its header has the equations). It is a model of the counter fed
# with the simulated waveforms, not a 2^16-sample transient: 2^16 sample instants
# t_n = w0 + n / f_mon folded into the window's M whole periods, and the flop's decision at each,
# in the order of n, with the thresholds after the previous decision (rise1, fall1 after a 1; rise0,
# fall0 after a 0: y - yb's rising crossings moved by -rise, its falling ones by -fall); count = the
# ones; reading = count / 2^16 x T/2 (the logic's scale, docs/registers.md); a pair's reading is the
# mean of its two orders (mon_sweep's). Every sample is read at f_mon (1 + x), x over +-3 % in 61
# points, at every frequency in that span where T_mon / (T/2) is exactly p/q with q <= 6, and on
# either side of each ratio p/q of q <= 12 in the span at the nearest frequency that the logic's
# ratio check may pass (rtl/mon_sweep.sv: a count whose reference cycles refs = 4096 T_mon / (T/2),
# exact to one, put q refs within q + ceil(7.2 / q) of a multiple of 4096, q = 1..12, flags its
# reading as no reading); the readings the check rejects (the exact ratios among them) are left out
# of the figures and counted.
# Offset: O = mean reading - mean measurement over the eight adjacent pairs, at each sample and
# frequency (the logic's MONMEAN is their mean reading, and their spacings add up to T), taken off
# every pair's reading, as spacing is reported against the mean of the eight pairs. err = reading -
# O - measurement. A lane is read as rtl/mon_sweep.sv reads it: R0, R1 its readings against r0 and
# r0 + 4, its reading (R0 + T/2 - R1) / 2 (MONLANE: its lead on the mean of its two references,
# each moved by its nominal offset from r0), its measurement the same sum of the two pairs'
# measurements; err = reading - measurement, the mean of the two pairs' errors with their senses,
# in which O cancels (model/monitor.py, lane_mean).
# The lane's sampling edge (its rising edge at the tap's output): a static reading's measurement is
# half its input's high time at the mux input over the window (static_measure: the reading's scale,
# a full count T/2); the lane's edge is E = R + SL - (S0 + S4) / 2 (MONEDGE, rtl/mon_sweep.sv), its
# measurement the same sum of the transient's values: the time by which the lane's rising edge
# precedes the mean of r0's rising edge and r0 + 4's less T/2 (model/monitor.py, lane_edge). The row reads both
# of a lane's phases, its edge and its mean (lane_err_ps, err_ps over both).

# Figures (ps unless named otherwise):
#   err_ps           largest |err| over every pair read, every sample and every frequency (the row)
#   err_ps_grid      the same over the 61 points alone; err_ps_nominal_f at f_mon itself
#   spacing_err_ps, offset_err_ps, lane_err_ps   over the eight adjacent pairs, those of them set
#                    off from T/8 (all eight), the lanes (each its edge and its mean of two)
#   lane_edge_err_ps, lane_mean_err_ps  the lanes' edges alone, their means alone
#   static_raw_err_ps  the largest |S - D_S| of the static readings (what the path and the flop
#                    take off a lone pulse, before it cancels in E; a note)
#   lane_first_err_ps  the lanes read against r0 alone (R0 - O - D0: the lane as the logic read it
#                    before the mean of two; a note, from the same transients)
#   raw_err_ps, lane_raw_err_ps  without O taken off; common_offset_abs_ps the largest |O|
#   swap_diff_ps     the largest difference of a pair's two orders (the multiplexer's path mismatch
#                    that the swap takes off)
#   ratio_err_ps     the count's own error on a fine sweep (1201 points, ideal pulses; no circuit),
#                    at ratio_err_f_mon_ghz; count_quant_ps at f_mon itself
#   spacing_s_err_ps, placed_err_ps  the eight pairs in decks s alone, in decks p alone
#   worst_sample, worst_f_mon_ghz  where err_ps is (the model's file index: 0 .. 7 the samples'
#                    decks s and l, 8 .. 15 their decks p)
#   ratio_points, edge_points, rejected_points, rejected_grid_points  the exact ratios read for, the
#                    zones' edges, the frequencies the ratio check rejects (of them on the grid)
#   flop_agree, flop_disagree  the model's rule against the transistor flop's q at the acc
#                    transients' own clock edges (each with the transistor's previous q; edges within
#                    2 ps of a resolved y - yb edge left out)
#   f_mon_ghz (ring), f_mon_acc_ghz (the monitor's own ring in acc, a note), ring_stopped_v
#   flop_t_rise1_ps, flop_t_rise0_ps, flop_t_fall1_ps, flop_t_fall0_ps, flop_memory_ps,
#   flop_offset_ps (the width the flop takes off a pulse, mean of the two states) (thr)
#   power_run_uw     the monitor's supply (spice/monitor.spice) in deck s, mean over the samples
#   power_parked_uw  (park)
#   samples (65536), mc_samples (8), f_points, ratio_points, cpu_min (the ngspice runs' user and
#   system time over every worker; each sample's two device listings run in both of its units),
#   wall_min (the bench's own wall time), workers, sim_ns (the simulated time of the runs), devices
#   (transistors in the largest sample's decks, by name)
# Besides the figures, a note names the worst reading's sample in this bench's numbering (the
# model's worst_sample counts from 0: worst_sample 2 is sample 3, seed 3003), its pair and f_mon.
# Files in SIGNOFF_DIR: monitor.csv (every sample, frequency and pair read: count, reading, error;
# its sample column counts from 0; a lane's mean of two is a row of kind lane named
# laneL@C-mean-phA-phB, and its rows against each of its references, kind lane_ref, carry that
# pair's own error, a note), acc_sNN.pairs.csv (the model's input); in w0 .. w{N-1} each
# unit's decks, logs, waveforms and NAME.result.
#
# Deck p, on mon_mux with each input's level-1 enables on lines of its own (cells/mon_mux.sch,
# 2026-12-24; 1266 devices in the largest deck): `MON_SPEC_WORKERS=3 nice -n 5 signoff sim
# signoff/guphi.toml monitor --corner C --out /tmp/A/mon_C`, 2026-12-24 01:00-01:43 UTC, the three
# corners side by side beside the loop, vco, ring_mc and model benches at every corner (load 10 to
# 24 on 8 cores), 42 minutes of wall each:
#   tt  err_ps 0.830 from a lane's edge (sample 6, seed 3006, lane 1 at code 27 against ph3 and
#       ph7, f_mon 0.9167 GHz, -0.830); spacing_s_err_ps 0.591, placed_err_ps 0.572, lane_err_ps
#       0.830 (lane_mean_err_ps 0.596), err_ps_grid 0.789, err_ps_nominal_f 0.772; flop_agree 82,
#       flop_disagree 1; power_run_uw 113.2, power_parked_uw 50.2; cpu_min 53.58, sim_ns 270.9.
#   ss  err_ps 0.941 from a lane's mean (sample 8, seed 3008, lane 1 at code 111 against ph2 and
#       ph6, 0.6115 GHz, +0.941); spacing_s_err_ps 0.810, placed_err_ps 0.799, lane_edge_err_ps
#       0.901, err_ps_grid 0.912, err_ps_nominal_f 0.890; flop_agree 52, flop_disagree 2;
#       power_run_uw 96.6, power_parked_uw 46.6; cpu_min 52.72, sim_ns 279.5.
#   ff  err_ps 0.665 from a lane's edge (sample 6, lane 1 at code 27 against ph3 and ph7, 1.3327
#       GHz, -0.665); spacing_s_err_ps 0.478, placed_err_ps 0.529, lane_err_ps 0.665
#       (lane_mean_err_ps 0.430), err_ps_grid 0.665, err_ps_nominal_f 0.584; flop_agree 143,
#       flop_disagree 0; power_run_uw 142.6, power_parked_uw 59.8; cpu_min 54.50, sim_ns 265.7.
#   Deck p's pairs, chosen by deck s's transient: tt ph4-ph5, ph5-ph6, ph1-ph2, ph1-ph2, ph3-ph4,
#   ph5-ph6, ph1-ph2, ph7-ph0 (samples 1..8); ss ph7-ph0, ph5-ph6, ph4-ph5, ph1-ph2, ph7-ph0,
#   ph5-ph6, ph7-ph0, ph3-ph4; ff ph7-ph0, ph7-ph0, ph1-ph2, ph5-ph6, ph5-ph6, ph5-ph6, ph1-ph2,
#   ph1-ph2. The devices after mon_mux's in the order of names draw anew (76 more in mon_mux).
#   At half the step (MON_ACC_TMAX=1, a 1 ps maximum step in every acc deck; `MON_ACC_TMAX=1
#   MON_SPEC_WORKERS=5 signoff sim signoff/guphi.toml monitor --corner ss`, 2026-12-24 04:03-04:26
#   UTC, beside the run below): err_ps 0.939 (sample 4, lane 1 at code 120, its edge, +0.939),
#   spacing_s_err_ps 0.818, placed_err_ps 0.843, lane_mean_err_ps 0.931: the step moves err_ps by
#   0.002 ps and the placed pairs by 0.044 ps, against 0.56 ps of margin; cpu_min 79.8.
# Deck p on the mux before (shared enable lines sX0, sX0b; the circuits of 0837854, 1190 devices):
# `MON_SPEC_WORKERS=8 signoff sim signoff/guphi.toml monitor --corner ss`, 2026-12-24 00:53-00:59
# UTC, nothing else on the machine: err_ps 1.527, over the row's 1.5 ps, from deck p of sample 1
# (ph5-ph6 pushed wider, +1.527 at 0.6027 GHz, +0.758 in its deck s); spacing_s_err_ps 0.875,
# placed_err_ps 1.527, lane_err_ps 1.219 (the CI run of a5508ad's figure); cpu_min 34.25, wall 5.8
# minutes; with PLACE_LEAD 13 ps in place of 10, 1.478 ps (00:41-00:48 UTC); at half the step
# (MON_ACC_TMAX=1, a worktree of 61cb5eb, 2026-12-24 04:03-04:25 UTC) 1.578 ps, the same deck p of
# sample 1, ph5-ph6
# (docs/failures/2026-12-24-mon-mux-shared-enable.md).
#
# The lanes' sampling edge read (three static readings a lane, MONEDGE), each tap under a phase's
# load (spice/monitor.spice: two dummy pi_mux inputs) and the bench's phases through phase_buf
# under their loads (src_lines), the lane of 34d24cf: `MON_SPEC_WORKERS=N signoff sim
# signoff/guphi.toml monitor --corner C --out build/signoff/mon_C_pb` (ss: mon_ss_pb2), 2026-12-21,
# one corner at a time beside the loop's three runs or the flow (load 6 to 8 on 8 cores):
#   tt  22:44-22:53 UTC, 4 workers: err_ps 0.897 from a spacing pair (sample 6, seed 3006, ph3-ph4,
#       f_mon 0.8972 GHz; spacing_err_ps 0.897), lane_err_ps 0.676 (the edges; lane_mean_err_ps
#       0.241, lane_first_err_ps 0.552), err_ps_grid 0.859, err_ps_nominal_f 0.844. The lanes,
#       samples 1..8, mean / edge: +0.19 / -0.14, -0.22 / +0.09, +0.12 / -0.32, -0.24 / -0.68,
#       -0.20 / -0.25, +0.18 / -0.61, +0.07 / +0.34, -0.04 / -0.07. static_raw_err_ps 0.643;
#       latency 244.88 ps; flop_agree 49, flop_disagree 0; 7 rejected (1 of the grid);
#       power_run_uw 109.65, power_parked_uw 50.15; cpu_min 29.69, wall 9.0; 1168 devices.
#   ss  22:54-23:03 UTC, 4 workers: err_ps 1.159 from a spacing pair (sample 6, ph3-ph4, 0.6022
#       GHz; spacing_err_ps 1.159), lane_err_ps 0.735 (lane_mean_err_ps 0.471, lane_first_err_ps
#       0.918), err_ps_grid 1.134, err_ps_nominal_f 1.117. Lanes, mean / edge: +0.33 / +0.56, +0.06
#       / +0.57, -0.27 / -0.52, -0.44 / -0.73, -0.44 / -0.71, +0.15 / -0.66, -0.47 / -0.08, -0.33 /
#       +0.66. static_raw_err_ps 1.135; latency 29.22 ps; power_run_uw 93.40, power_parked_uw
#       46.19; cpu_min 28.34, wall 8.6.
#   ff  23:05-23:12 UTC, 6 workers: err_ps 0.932 from a spacing pair (sample 6, ph3-ph4, 1.3448
#       GHz), lane_err_ps 0.442 (lane_mean_err_ps 0.286, lane_first_err_ps 0.301), err_ps_grid
#       0.932, err_ps_nominal_f 0.905. Lanes, mean / edge: +0.17 / -0.25, +0.15 / +0.16, +0.03 /
#       -0.40, -0.04 / -0.29, -0.22 / -0.44, +0.18 / -0.25, -0.29 / -0.14, +0.10 / +0.27.
#       static_raw_err_ps 0.654; latency 218.97 ps; power_run_uw 138.26, power_parked_uw 59.80;
#       cpu_min 27.52, wall 6.5.
#   The lanes now read of both signs at every corner (every mean positive before the two changes);
#   the worst is a spacing pair at every corner, sample 6's ph3-ph4. Every device's draw moved with
#   the deck's new devices (the same seeds; a new order of devices).
#   Before the phases and the taps' loads (the edge read; the bench's phases its own driver, the
#   taps under the mux alone; commit 34d24cf's circuits): tt 21:59-22:07 with the static readings'
#   window 0.5 period after their change: err_ps 5.756, three of 48 static windows 10 to 21 ps off
#   (docs/failures/2026-12-21-mon-static-park-settle.md); with it 1.5 periods after: tt
#   (mon_tt_edge2, 22:08-22:17 UTC, 6 workers) err_ps 1.057 (lane_edge_err_ps 1.026,
#   lane_mean_err_ps 1.057), ss (mon_ss_edge, 22:18-22:30) 1.480 from a lane's edge (sample 5,
#   seed 3005, lane 0 at code 64 against ph7 and ph3, 0.5946 GHz, +1.48; lane_mean_err_ps 1.257,
#   spacing_err_ps 1.117), cpu_min 36.80 and 35.53.
#
# The lane read against r0 and r0 + 4 and averaged (rtl/mon_sweep.sv), each lane through the
# monitor's tap (a phase_buf, spice/monitor.spice; the lane measured at the tap's output, mon_mux's
# in8 or in9), main's lane of 5b9887a (pi_out's duty-cycle loop), deck l's run-in 24 periods:
# commit f0e9f5b (ss) and d41eca2 (tt, ff: it changes benches/monitor.tcl alone), `MON_SPEC_WORKERS=3
# nice -n 10 signoff sim signoff/guphi.toml monitor --corner C --out build/signoff/mon_C_final`, 2026-12-21, one corner at a time beside other simulations (load
# about 10 on 8 cores). lane_first_err_ps: the same transients' lanes against r0 alone.
#   ss  17:48-18:05 UTC: err_ps 1.255 (lane_err_ps 1.255; lane_first_err_ps 1.375), err_ps_grid
#       1.255, err_ps_nominal_f 1.216, spacing_err_ps 1.067: within the row's 1.5 ps. The worst
#       reading sample 2 (seed 3002), lane 1 at code 94, its mean against ph1 and ph5, f_mon 0.5973
#       GHz, +1.255 ps. The lanes' worst, samples 1..8 (against r0 alone): +0.681 (+1.295), +1.255
#       (+1.300), +0.578 (+1.143), +0.756 (+1.331), +1.060 (+1.325), +0.617 (+1.144), +0.190
#       (-0.171), +1.137 (+1.375). Latency 26.54 ps through the tap; f_mon 0.600884 GHz, thresholds
#       14.888 / 14.877 / 15.48 / 15.492, memory 0.012; flop_agree 23, flop_disagree 0; 11 rejected
#       (2 of the grid); power_run_uw 88.25, power_parked_uw 42.30 (the taps switch with the lanes:
#       +18 uW parked); ratio_err_ps 3.469. cpu_min 45.31 (deck l 8.075 ns: 213 to 253 s each; deck
#       s 66 to 84 s), wall 17.2 minutes; 996 devices.
#   tt  18:05-18:23 UTC: err_ps 0.818 (lane_err_ps 0.818; lane_first_err_ps 1.124), err_ps_grid
#       0.816, err_ps_nominal_f 0.805, spacing_err_ps 0.671. The worst reading sample 8 (seed
#       3008), lane 1 at code 111 against ph1 and ph5, 0.9000 GHz, +0.818 ps. Lanes: +0.807
#       (+1.124), +0.757 (+0.831), +0.336 (+0.645), +0.196 (+0.159), +0.463 (+0.599), +0.273 (+0.300),
#       +0.177 (+0.408), +0.818 (+0.775). Latency 242.33 ps; f_mon 0.919071 GHz, memory 0.0035,
#       flop_offset_ps 0.085; flop_agree 36, flop_disagree 1; 7 rejected (1 of the grid);
#       power_run_uw 104.39, power_parked_uw 45.68; ratio_err_ps 0.677. cpu_min 47.80, wall 17.8.
#   ff  18:23-18:42 UTC: err_ps 0.620, from a spacing pair (sample 7, ph3-ph4, 1.3448 GHz;
#       spacing_err_ps 0.620), lane_err_ps 0.443 (lane_first_err_ps 0.502), err_ps_grid 0.620,
#       err_ps_nominal_f 0.596. Lanes: +0.230 (+0.205), +0.161 (+0.258), +0.167 (+0.310), +0.108
#       (+0.124), +0.422 (+0.369), +0.100 (-0.106), +0.073 (+0.286), +0.443 (+0.502). Latency 216.38
#       ps; f_mon 1.34342 GHz, memory 0.007, flop_offset_ps 0.01; flop_agree 56, flop_disagree 0; 3
#       rejected; power_run_uw 131.80, power_parked_uw 54.29; ratio_err_ps 1.591. cpu_min 48.13,
#       wall 18.1.
#   Every lane error but one (ss, sample 7) is positive: the lanes read early through their taps,
#   whose phase_buf drives one mon_mux input and its 2 fF wire, against the bench's phase stand-ins
#   (two rvt inverters into 1 fF); not mended (docs/failures/2026-12-20-mon-lane-edge.md).
#   The taps against none (a design comparison: spice/monitor.spice without xt0, xt1, the lanes
#   measured at in8, in9 and the latency at the lane's out; the rest as commit d41eca2, uncommitted,
#   `MON_SPEC_WORKERS=3 nice -n 10 signoff sim signoff/guphi.toml monitor --corner ss --out
#   build/signoff/mon_ss_notap`, 2026-12-21 18:42-18:58 UTC; every other device draws as above):
#   ss err_ps 1.312 (lane_err_ps 1.312, lane_first_err_ps 0.888, spacing_err_ps 0.946), the worst
#   sample 7 (seed 3007), lane 0 at code 83 against ph7 and ph3, 0.5973 GHz, -1.312 ps; lanes,
#   samples 1..8 (against r0 alone): -0.857 (-0.279), -0.189 (+0.141), -1.133 (-0.704), -0.743
#   (-0.290), -0.863 (-0.632), -1.026 (-0.371), -1.312 (-0.888), +0.216 (+0.348): without the taps
#   the lanes read late by about as much as they read early with them; power_run_uw 70.03,
#   power_parked_uw 24.25; cpu_min 40.10, wall 15.5. tt and ff not run without the taps.
# Superseded, the lane read against four references (commit 2f1e56e; docs/failures/
# 2026-12-21-mon-lane-four-refs.md):
# The lane read against its four references and averaged (rtl/mon_sweep.sv; deck l reads six, the
# model takes the logic's four at each frequency), the circuits of a06677d unchanged, commit
# 2f1e56e, `MON_SPEC_WORKERS=3 nice -n 10 signoff sim signoff/guphi.toml monitor --corner ss --out
# build/signoff/mon_ss_avg`, 2026-12-21 17:19-17:34 UTC, beside other simulations:
#   ss  err_ps 1.215 (lane_err_ps 1.215; lane_first_err_ps 1.642, the lanes against their first
#       reference alone: the figure of the runs below, to its digits), err_ps_grid 1.214,
#       err_ps_nominal_f 1.208, spacing_err_ps 1.145 (as below): within the row's 1.5 ps. The worst
#       reading sample 3 (seed 3003), lane 0 at code 16, its mean against ph3, ph7, ph4, ph0, f_mon
#       0.6015 GHz, -1.215 ps (against ph3 alone -1.642). The lanes' worst, mean of four (first
#       reference alone), samples 1..8: -0.985 (+0.123), +0.194 (+0.229), -1.215 (-1.642), +0.068
#       (+0.471), -0.379 (-0.168), -0.532 (-0.174), -0.351 (-0.081), +0.385 (+0.716): the mean takes
#       the ring references' path mismatch down to a quarter, not the lane's own path (lane 0, pin
#       8, reads -0.35 to -1.22 in its four samples). f_mon, thresholds, flop_agree 34 /
#       flop_disagree 0, 11 rejected (2 of the grid), power_run_uw 69.94, power_parked_uw 24.247,
#       ratio_err_ps 3.469 as below. cpu_min 37.80 (deck l 6.225 ns in place of 1.975: 144 to 206
#       s each), wall 14.7 minutes.
# Runs from zero (every deck but park's; the lane decks' latches set), commit a06677d (the circuits
# of b1fbb2e, unchanged to it), `MON_SPEC_WORKERS=3 signoff sim signoff/guphi.toml monitor --corner
# C --out build/signoff/mon_C`, 2026-12-21, one corner at a time beside other simulations (load 5 to
# 8 on 8 cores). In brackets the bench as it stood before, from its operating points: err_ps and
# cpu_min of the CI run of 12585e8, the other figures of the CI run of b1fbb2e (tt, ss) and of the
# run of fe8353f (ff) below, the same bench and circuits:
#   ss  10:28-10:45 UTC: err_ps 1.642 (1.650; lane_err_ps alike), err_ps_grid 1.632 (1.640),
#       err_ps_nominal_f 1.615 (1.625), spacing_err_ps 1.145 (1.175): over the row's 1.5 ps. The
#       worst reading sample 3 (seed 3003; worst_sample 2), lane 0 at code 16 against ph3, f_mon
#       0.5906 GHz, -1.642 ps (the same pair at 0.6115 GHz, -1.650). f_mon 0.600884 GHz and the
#       thresholds 14.888 / 14.877 / 15.48 / 15.492, memory 0.012, the same; 11 frequencies rejected
#       (2 of the grid), flop_agree 18, flop_disagree 0, the same; power_run_uw 69.94 (69.90),
#       power_parked_uw 24.247 (the same); ratio_err_ps 3.469 (3.47). cpu_min 34.80 (41.0), wall
#       13.8 minutes.
#   tt  10:45-10:58 UTC: err_ps 0.824 (0.829), err_ps_grid 0.813 (0.829), err_ps_nominal_f 0.801
#       (0.813), spacing_err_ps 0.806 (0.812). The worst reading sample 1 (seed 3001), lane 0 at
#       code 37 against ph0, 0.9230 GHz, +0.824 ps (0.9227 GHz, +0.829). f_mon 0.919071 GHz (+0.8
#       ppm), thresholds 10.5795 / 10.582 / 10.6675 / 10.664 (-0.0025 on rise0, +0.005 on fall1),
#       memory 0.0035 (0.005); 7 rejected (1 of the grid); flop_agree 28 (30), flop_disagree 0;
#       power_run_uw 84.74 (84.76), power_parked_uw 26.499 (the same); ratio_err_ps 0.677 (4.46).
#       cpu_min 29.03 (40.7), wall 12.4 minutes.
#   ff  10:58-11:08 UTC: err_ps 0.760 (0.759), err_ps_grid 0.760 (0.759), err_ps_nominal_f 0.734
#       (0.728), spacing_err_ps 0.651 (0.651). The worst reading sample 6 (seed 3006), lane 1 at
#       code 27 against ph2, 1.3448 GHz, -0.760 ps (1.3340 GHz, -0.759). f_mon 1.34342 GHz (+1.1
#       ppm), thresholds 8.028 / 8.031 / 8.036 / 8.043 (+0.0065, +0.0015, +0.0085, +0.0085 against
#       thr from its operating point at this f_mon: 8.0215 / 8.0295 / 8.0275 / 8.0345), memory
#       0.007 (0.008); 3 rejected (0 of the grid); flop_agree 54 (53), flop_disagree 0; power_run_uw
#       109.43 (109.41), power_parked_uw 32.574 (the same: park's fallback, as before);
#       ratio_err_ps 1.591 (2.535). cpu_min 22.64 (41.4; 39.16 in the run of fe8353f, load 3.6 to
#       5.3), wall 8.9 minutes.
#   Where the figures moved, and why (2026-12-21):
#     the step control's scatter, by trial: a maximum step of 1.9 ps in place of 2 moves a pair's
#       measurement by up to 0.004 ps (deck l) and 0.015 ps (deck s) and a crossing of y - yb by up
#       to 0.05 and 0.07 ps (tt, samples 1 and 2); thr at ff with 0.95 ps in place of 1 moves the
#       thresholds from its operating point by +0.009, -0.0015, +0.005 and +0.001 ps. The
#       thresholds from zero at tt and ff lie within that (at ss the same to every digit).
#     the decks: from zero the lane decks settle within their run-in and agree with the same decks
#       from their operating points where those had settled (tt and ff, sample 2: the pairs'
#       measurements within 0.0025 and 0.0001 ps, the crossings within 0.006 and 0.003 ps); at ss
#       the decks that found their operating point read their first pair before the lane settled
#       (sample 2: 0.097 ps on the lane's falling edge, -0.035 ps on the pair's measurement), while
#       from zero the first window is within 0.005 ps of settled
#       (docs/failures/2026-12-21-mon-lane-deck-start.md).
#     mon_ring's start: from zero its first edges fall 1.0 to 1.1 ps (tt), 24.8 ps (ss) and 0.5 ps
#       (ff) away from those of a start from its operating point, so mon_flop meets the pairs at
#       other phases: its state at some clock edges differs (flop_agree, power_run_uw), and so does
#       the load it puts on the XOR's outputs, which moves a crossing of y - yb by up to 0.26 ps
#       with the clock's level (ff, sample 2's deck l with the run-in at 3 and at 5 periods, the
#       measurements the same to 0.0001 ps). The model reads each transient's crossings as they
#       came, so any change of where mon_ring's edges fall moves the figures by some hundredths of
#       a ps.
#     f_mon: the count's reading moves with f_mon at the ppm. At tt the model on this run's pairs
#       files with the old f_mon and thresholds (919070510.91 Hz; 10.5795 / 10.5845 / 10.6625 /
#       10.664 ps) reads err_ps 0.826, err_ps_grid 0.826, err_ps_nominal_f 0.812, spacing_err_ps
#       0.811, the worst at 0.9227 GHz and ratio_err_ps 4.463: the decks move err_ps by -0.003 ps;
#       with this run's f_mon and the old thresholds 0.824, 0.811, 0.798, 0.806 and 0.677, so f_mon's
#       +0.8 ppm moves err_ps_grid by -0.015 and ratio_err_ps from 4.46 to 0.68 (the fine sweep's
#       count error at exact ratios of q >= 13, no circuit); the thresholds' change moves err_ps by
#       less than 0.001.
#     at ss against the bench as it stood (commit 84f36b6's tree, the same command into
#       build/signoff/mon_ss_old, 11:20-11:37 UTC, beside the same load: err_ps 1.650, the CI
#       figure; its lane decks of samples 1, 3, 6 and 8 found no operating point and ran from zero
#       without .ic), reading by reading (monitor.csv, 18144 rows): the lane pairs of samples 1, 3,
#       6 and 8 have the same measurements to 0.0001 ps; those of samples 2, 4, 5 and 7, which had
#       started from their operating points, differ by 0.036, 0.001, 0.076 and 0.027 ps in the
#       first order's measurement (the first pair, read before the lane settled) and agree to
#       0.0008 ps in the second's; the spacing pairs' measurements agree to 0.0007 ps and their
#       errors to 0.09 ps (the crossings, mon_ring starting 20 to 31 ps away). The largest move of
#       an error is 0.117 ps (sample 5, lane 0 at code 64 against ph2, f_mon 0.6009 GHz; that
#       sample's worst 0.977 -> 1.026 ps); the worst pair (sample 3's lane pair) moves by at most
#       0.012 ps.
#   Where the CPU time goes from zero (the runs above, ss / tt / ff; ngspice's user and system time
#   by unit): the 8 lane decks 675 / 610 / 498 s (1038 / 1068 / 1056 in the CI run of b1fbb2e), 55
#   to 88 s each; the 8 spacing decks 940 / 799 / 633 s (974 / 1004 / 1047); thr 384 / 253 / 142 s
#   (377 / 294 / 252); lat 39 / 38 / 30 s; ring 20 to 24 s; park 27 / 18 / 36 s. Beside the same
#   load, sample 2's lane deck took 83 s from zero and 111 s from its operating point at tt, 87
#   and 88 s at ss, 97 and 128 s at ff; sample 1's at tt 75 s, against 138 s for its operating
#   point that failed (54 s) and its run from zero; sample 1's spacing deck 93 and 101 s at tt,
#   sample 2's 118 and 123 s at ss. The bench as it stood at ss beside the same load (above): cpu_min 36.97 against
#   34.80, its lane decks 962 s against 675, its spacing decks 848 s against 940, thr 337 s against
#   384 (whether the start from zero or the load beside them slowed those two was not separated);
#   at ss the operating points came cheaply (samples 2, 4, 5 and 7: 94 to 116 s a lane deck). The
#   CI runs shared 8 cores among 21 jobs, so their CPU times stand higher.
#
# Runs of this bench split over its workers, on the lane with the retiming latches and the even/odd
# multiplexer (the circuits of fadf37b, unchanged to 9da9969), beside other simulations on the
# machine (load 9 to 13 on 8 cores, so that each worker had about half a core):
#   ss  `signoff sim signoff/guphi.toml monitor --corner ss --out build/signoff/monspec_ss`,
#       2026-12-20 22:00-22:27 UTC, 4 workers: thresholds 14.919 / 14.907 / 15.1515 / 15.165,
#       memory 0.0135; err_ps 1.657 (lane_err_ps 1.657, spacing_err_ps 1.135), err_ps_grid 1.599,
#       err_ps_nominal_f 1.537: over the row's 1.5 ps. The worst reading: sample 3 (seed 3003; the
#       model's worst_sample 2), lane 0 at code 16 against ph3, f_mon 0.6115 GHz, -1.657 ps. 12
#       frequencies rejected (3 of the grid); flop_agree 14, flop_disagree 0; the lane decks of
#       samples 1, 6 and 8 found no operating point and ran from zero. cpu_min 39.95 (the ngspice
#       runs); the job whole 44.7 CPU minutes (user and system, /usr/bin/time), the rest mostly the
#       model's reading, then in one process after the workers (about 3.5 minutes of wall time);
#       wall 26.8 minutes. The figures are
#       those of the unsplit bench's run of fadf37b (err_ps 1.657, spacing 1.135, 1.537 at f_mon,
#       the worst at 0.6115 GHz) to their printed digits.
#   tt  `signoff sim signoff/guphi.toml monitor --corner tt --out build/signoff/monspec_tt`,
#       2026-12-20 22:29-22:50 UTC, 4 workers: thresholds 10.5255 / 10.521 / 10.559 / 10.563;
#       err_ps 0.861 (lane_err_ps 0.861, spacing_err_ps 0.753), err_ps_grid 0.832, err_ps_nominal_f
#       0.822; the worst reading sample 1 (seed 3001; worst_sample 0), lane 0 at code 37 against
#       ph0, f_mon 0.8972 GHz, +0.861 ps; 7 rejected (1 of the grid); flop_agree 27, flop_disagree
#       0; the lane decks of samples 1 to 5 and 8 ran from zero. cpu_min 40.69; the job whole 44.5
#       CPU minutes; wall 21.1 minutes. err_ps as the unsplit bench's run of fadf37b (0.861).
#   ff  not run split on those circuits; the unsplit run of fadf37b read 0.743 ps.
#   The model's reading in 4 processes (model/monitor.py --jobs 4, the bench's call since these
#       runs, which read in one process), 2026-12-20: on the ss run's pairs files the same figures
#       and monitor.csv byte for byte as that run's reading (the model as of 9da9969, one process),
#       104 s of wall time; on the tt run's the same as that run's (this model, one process) and as
#       the model as of 9da9969 (one process, 190 s), 72 s.
#   The split against the unsplit bench, ss, 2026-12-20 21:50-22:00 UTC: this file as of 9da9969
#       (one process; `MON_BENCH=spec MON_PARTS="ring thr acc" MON_SAMPLES=1 signoff sim
#       signoff/guphi.toml monitor --corner ss --out build/signoff/monspec_ref_ss`, 8.96 CPU
#       minutes, 9.05 minutes of wall time) against the ss run above: f_mon, the four thresholds,
#       the lane's latency and park's power the same to every printed digit; sample 1's two decks
#       the same text past their include lines, and their pairs files (the model's input) the same
#       byte for byte.
# On mon_flop with its hold latch (the circuits of b1fbb2e, unchanged to this bench's park fallback,
# commit fe8353f), 3 workers:
#   tt, ss  the CI run of b1fbb2e (2026-12-21, every bench side by side on 8 cores): err_ps 0.829 /
#       1.650 (lane_err_ps alike; spacing_err_ps 0.812 / 1.175), err_ps_grid 0.829 / 1.640,
#       err_ps_nominal_f 0.813 / 1.625; the worst readings sample 1, lane 0 at code 37 against ph0,
#       0.9227 GHz, +0.829 ps, and sample 3, lane 0 at code 16 against ph3, 0.6115 GHz, -1.650 ps;
#       thresholds 10.5795 / 10.5845 / 10.6625 / 10.664 and 14.888 / 14.877 / 15.48 / 15.492,
#       memory 0.005 / 0.012; 7 / 11 frequencies rejected (1 / 2 of the grid); flop_agree 30 / 18,
#       flop_disagree 0; power_run_uw 84.76 / 69.90, power_parked_uw 26.499 / 24.247; cpu_min 40.96
#       / 41.23, wall 51.6 / 52.9 minutes. At ff that run stopped in park (a singular matrix on the
#       way to its operating point). The park deck at tt and ss run alone with fe8353f (2026-12-21):
#       its text the same past the include lines, its power the same to every digit.
#   ff  `MON_SPEC_WORKERS=3 signoff sim signoff/guphi.toml monitor --corner ff --out
#       build/signoff/mon_ff2`, commit fe8353f, 2026-12-21 04:18-04:33 UTC, beside other simulations
#       (load 3.6 to 5.3 on 8 cores): thresholds 8.0215 / 8.0295 / 8.0275 / 8.034, memory 0.008; err_ps
#       0.759 (lane_err_ps 0.759, spacing_err_ps 0.651), err_ps_grid 0.759, err_ps_nominal_f 0.728:
#       within the row's 1.5 ps. The worst reading: sample 6 (seed 3006; worst_sample 5), lane 1 at
#       code 27 against ph2, f_mon 1.3340 GHz, -0.759 ps. 3 frequencies rejected (0 of the grid);
#       flop_agree 53, flop_disagree 0; f_mon 1.3434 GHz (f_mon_acc 1.3370); power_run_uw 109.41,
#       power_parked_uw 32.574 (park's operating point met the singular matrix and ran again from
#       zero; 32.548 in the voided run); ratio_err_ps 2.535; the lane decks of samples 1, 3, 5, 6
#       and 8 and the spacing deck of sample 1 ran from zero. cpu_min 39.16 (the ngspice runs); the
#       job whole 42.4 CPU minutes; wall 14.9 minutes. Its sixteen pairs files and its ring,
#       thr and lat results are those of the CI run at ff byte for byte.
# Where the CPU time went while the decks started from their operating points (ngspice's user and
# system time by unit, the CI run of b1fbb2e at tt / ss
# / ff, then the ff run above; a run's simulated time and maximum step): the 8 lane decks
# (acc_sNN_l, 1.975 ns, 2 ps) 1068 / 1038 / 1056 s, 996 s, 42 to 44 %, of it 250 to 320 s the
# first runs of the 4 or 5 lane decks whose operating point failed (46 to 72 s each), before their
# runs from zero (70 to 94 s each; a lane deck whose operating point is found 91 to 132 s); the 8 spacing decks (acc_sNN_s, 7.55 ns, 2 ps) 1004 / 974 / 1047 s, 998 s, 39 to
# 43 %; thr (15 runs of 1.64 / 2.21 / 1.29 ns, 1 ps) 294 / 377 / 252 s, 233 s, 9 to 15 %; lat (1.5
# ns, 2 ps) 40 to 48 s; ring (26 ns, 2 ps) 22 to 25 s; park (1 ns, 1 ps) 20 s, 52 to 53 s at ff with
# its voided run; the device listings 0.1 s a unit. The model's reading and the Tcl: about 3 CPU
# minutes more (the job whole against cpu_min).
# Earlier runs, unsplit (2026-12-20, `MON_BENCH=spec signoff sim signoff/guphi.toml monitor --corner C --out
# build/sim/spec_C`, the circuits of 891cde8 (mon_flop of 23 devices, no latch), the model of
# fa6d2ef (the ratio check to q <= 12); thresholds rise1 / rise0 / fall1 / fall0 in ps after the
# clock's mid-swing, memory; err_ps, err_ps_grid, err_ps_nominal_f, spacing / lane in ps; CPU):
#   tt  10.526 / 10.522 / 10.5595 / 10.5635, 0.0045; 0.930, 0.898, 0.883, 0.707 / 0.930 (sample 3,
#       0.9302 GHz, a zone's edge); 7 frequencies rejected (1 of the grid); 30.8 CPU min; flop_agree
#       22, flop_disagree 1
#   ss  14.919 / 14.907 / 15.1515 / 15.165, 0.0135; 1.433, 1.433, 1.278, 1.433 / 1.252 (sample 8,
#       0.6003 GHz); 12 rejected (3 of the grid); 35.3 CPU min; 16 / 0
#   ff  7.9765 / 7.973 / 7.983 / 7.982, 0.0035; 0.787, 0.782, 0.773, 0.637 / 0.787 (sample 3,
#       1.3585 GHz); 3 rejected; 36.7 CPU min (five decks run again from zero); 55 / 0
#   ratio_err_ps (ideal pulses, no circuit) 1.40, 0.31, 0.43 ps: ratios of q >= 13 that the check
#   leaves (docs/failures/2026-12-20-mon-ring-ratio.md). power_run_uw 84.3, 69.7, 108.8;
#   power_parked_uw 26.5, 24.2, 32.6; devices 856 (a sample's two decks).
# On the flop with its hold latch after the output inverters (37 devices, the circuit of ee19865),
# part thr alone (`MON_BENCH=spec MON_PARTS="ring thr" signoff sim signoff/guphi.toml monitor
# --corner C --out build/signoff/thr_C`, 2026-12-20; rise1 / rise0 / fall1 / fall0, memory; CPU):
# tt 10.5795 / 10.5845 / 10.6625 / 10.664, 0.005 (4.3 min); ss 14.888 / 14.877 / 15.48 / 15.492,
# 0.012 (6.5 min); ff 8.0215 / 8.0295 / 8.0275 / 8.034, 0.008 (4.5 min); f_mon 0.9191, 0.6009,
# 1.3434 GHz. The bench whole at ss (`MON_BENCH=spec signoff sim signoff/guphi.toml monitor --corner
# ss --out build/signoff/spec_ss`, 2026-12-20, on the lane with its retiming latches): err_ps 1.650
# (the lane pairs; 1.657 on the flop without the latch), err_ps_grid 1.640, err_ps_nominal_f 1.625,
# spacing_err_ps 1.175 (sample 2, 0.6115 GHz), 11 frequencies rejected, flop_agree 18 /
# flop_disagree 0, 936 devices, 34.1 CPU minutes; tt and ff not run whole on it.
# Before (the flop of 27 devices with its NOR2 latch, no ratio check): err_ps 35.2 (tt), 61.6 ps
# (ff), from the exact small ratios; memory 0.1025, 0.5005, 0.0205 ps; ss stopped at sample 3. The
# flop of 21 devices (1bc97cc), part thr at tt (11 steps): 10.701 / 9.7575 / 9.788 / 10.824, 1.04.
#
# It fails (exit 1) on a missing variable, file or part, an ngspice error, a transient that stops
# short of its end, a failed measure, a window without its edges, a bracket of thr that does not
# hold a threshold, a forced decision not taken, a flop whose memory passes THR_BOUND, a device
# without its draw, or a failure of the model (lib/bench.tcl, lib/measure.tcl, model/monitor.py).

set here [file dirname [info script]]
# MON_BENCH=nominal runs benches/monitor.tcl's bench instead (make mon-nominal: a design aid, not the
# row's bench); signoff sets no MON_BENCH. MON_BENCH=spec (or none) is this bench.
if {![info exists ::monitor_test] && [info exists env(MON_BENCH)] && $env(MON_BENCH) ni {"" spec}} {
    if {$env(MON_BENCH) ne "nominal"} {
        puts stderr "monitor: MON_BENCH is \"$env(MON_BENCH)\", neither nominal nor spec"
        exit 1
    }
    source [file join $here monitor.tcl]
    return
}
source [file join $here .. lib bench.tcl]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib lane_code.tcl]
source [file join $here .. lib phase_src.tcl]

set T 250.0                               ;# ps, the inputs' period (4 GHz)
set PHERR {0 1.0 2.5 0.5 -2.0 -1.0 1.5 -0.5} ;# ps, the known errors of ph0..ph7: eight unequal spacings
set CODES {37 94 16 120 64 27 83 111}     ;# the real lane's code in sample 1..8
set NSAMP 8                               ;# mismatch samples (MON_SAMPLES, a design-check knob, sets fewer)
set SEED0 3000                            ;# sample k draws from the seed SEED0 + k
set SWEEP_PCT 3.0                         ;# f_mon swept +-3 % about its own
set SWEEP_POINTS 61                       ;# in 0.1 % steps
set LEAD 24                               ;# periods before the first pair in deck l (6 ns: pi_out's duty-cycle loop settles in 5 to 6 ns from lane_ic's start, its bias and latches sooner)
set LEAD_S 1.5                            ;# the same in deck s (no lane)
set SETTLE 0.5                            ;# periods after a select change to the window's start
set SETTLE_S 1.5                          ;# the same for a static reading: a path just parked holds its last level until the parked pair's level-1 node next goes high (up to about a period; cells/mon_mux.sch)
set M 1                                   ;# whole periods in a pair's window
set HOLD 1.7                              ;# periods a pair: SETTLE, M, the 40 ps margin
set HOLD_S 2.7                            ;# periods a static reading: SETTLE_S, M, the margin
set TAIL 1.5                              ;# periods after the last pair (its q read after its clocks)
set PARK 15                               ;# mon_mux's park code: that path's output held low, the static level (cells/mon_mux.sch)
set PAIRS_HEAD "pair,kind,sa,sb,setoff_ps,measurement_ps,w0_ps,level0,rises_ps,falls_ps,clk_ps,q" ;# the pairs files' header (acc_pairs, merge_pairs, read_pairs_csv; model/monitor.py COLUMNS)
set sim_s 0.0
set ndev 0

# a clock driver: the pulse source's node through 1 kohm into two inverters (rvt, nfin 2 then 4)
proc drv_subckt {} {
    return {.subckt mon_pi_in in vdd vss
N1 y in vss vss nmos_slvt l=20n nfin=2
N2 y in vdd vdd pmos_slvt l=20n nfin=2
C1 y vss {cwire}
.ends mon_pi_in
.subckt mon_mux_in in vdd vss
N1 ya in vss vss nmos_slvt l=20n nfin=3
N2 ya in vdd vdd pmos_slvt l=20n nfin=3
N3 yb in vss vss nmos_slvt l=20n nfin=3
N4 yb in vdd vdd pmos_slvt l=20n nfin=3
C1 ya vss {cwire}
C2 yb vss {cwire}
.ends mon_mux_in
.subckt mdrv in out vdd vss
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
    append d ".control\ntran 0.2p 26n 0 2p uic\n"
    set h [expr {$vdd / 2.0}]
    append d "meas tran t1 when v(clk)=$h rise=2\nmeas tran t2 when v(clk)=$h rise=12\n"
    append d "meas tran vstop find v(clk) at=25.9n\nlet fmon = 10/(t2-t1)\nprint fmon\n"
    append d "[tran_end]\n.endc\n.end\n"
    set log [run $dir ring $d 26e-9]
    set f [logval $log fmon ring]
    set t2 [logval $log t2 ring]
    if {$t2 > 24e-9} { error "monitor: ring: its 12th edge came after en fell" }
    return [list $f [logval $log vstop ring]]
}

# ---- thr -------------------------------------------------------------------------------------------
# The flop's four thresholds by bisection, the previous decision forced: four copies of (a, b
# drivers, mon_xor, mon_flop, a replica of mon_ring's output buffer) in one deck, clocked alike at
# mon_ring's own period. Copy i = (dir, prev): cycle 0 decides 1 - prev, cycle 1 decides prev (the
# forced previous decision, y - yb held 120 ps either side of that clock edge), cycle 2 is the test:
# a rises s - THR_PATH ps after the clock's nominal mid-swing (b low: y - yb rises; b high: it falls).
set THR_CASES {{rise 1} {rise 0} {fall 1} {fall 0}}
set THR_T1 300.0        ;# ps, the clock's first nominal mid-swing
set THR_PATH 30.0       ;# ps, about a's delay to y - yb
set THR_LO -15.0        ;# ps, the bracket of s
set THR_HI 45.0
set THR_STEPS 13        ;# bisection steps: (HI - LO) / 2^13 = 0.007 ps
set THR_BOUND 0.1       ;# ps: the most the previous decision may move a threshold
proc thr_a_pwl {dir prev s tm vdd} {
    global THR_T1 THR_PATH
    # a's level at clock 0 (d = a for rise, d = not a for fall)
    set a0 [expr {$dir eq "rise" ? $prev : 1 - $prev}]
    set pwl {0 0}
    if {$a0} {
        set tk $THR_T1
        lappend pwl [format %.4fp [expr {$tk-120}]] 0 [format %.4fp [expr {$tk-105}]] $vdd \
                    [format %.4fp [expr {$tk+105}]] $vdd [format %.4fp [expr {$tk+120}]] 0
    }
    set t2 [expr {$THR_T1 + $tm + $s - $THR_PATH}]
    lappend pwl [format %.4fp $t2] 0 [format %.4fp [expr {$t2+15}]] $vdd
    return "pwl([join $pwl { }])"
}
proc thr_deck {vdd tm ss} {
    global THR_CASES THR_T1
    set d [bench::deck_head "monitor bench: thr" {}]
    append d "\n.option method=trap gmin=1e-15\n[drv_subckt]\n"
    append d "Vdd vdd 0 $vdd\n"
    append d [format "Vc c0 0 pulse(0 %g %.4fp 150p 150p %.4fp %.4fp)\n" $vdd [expr {$THR_T1 - 75 - 20}] [expr {$tm/2 - 150}] $tm]
    set h [expr {$vdd / 2.0}]
    set tend [expr {$THR_T1 + $tm + 250}]
    set meas ""
    foreach c $THR_CASES s $ss i {0 1 2 3} {
        lassign $c dir prev
        append d "Nc1p$i c1$i c0 vdd vdd pmos_slvt l=20n nfin=2\nNc1n$i c1$i c0 0 0 nmos_slvt l=20n nfin=2\nCc1$i c1$i 0 {cwire}\n"
        append d "Nc2p$i clk$i c1$i vdd vdd pmos_slvt l=20n nfin=4\nNc2n$i clk$i c1$i 0 0 nmos_slvt l=20n nfin=4\nCc2$i clk$i 0 {cwire+1f*cscale}\n"
        append d "Va$i a0$i 0 [thr_a_pwl $dir $prev $s $tm $vdd]\nRa$i a0$i a1$i {1k*rscale}\nXda$i a1$i a$i vdd 0 mdrv\n"
        append d "Vb$i b0$i 0 [expr {$dir eq {rise} ? 0 : $vdd}]\nRb$i b0$i b1$i {1k*rscale}\nXdb$i b1$i b$i vdd 0 mdrv\n"
        append d "Xx$i a$i b$i y$i yb$i vdd 0 mon_xor\nXf$i y$i yb$i clk$i q$i vdd 0 mon_flop\nCq$i q$i 0 {1f*cscale}\n"
        for {set k 0} {$k < 2} {incr k} {
            set tk [expr {$THR_T1 + $k*$tm}]
            append meas "meas tran tc${i}_$k when v(clk$i)=$h rise=1 td=[format %.4fp [expr {$tk - 0.4*$tm}]]\n"
            append meas "meas tran q${i}_$k find v(q$i) at=[format %.4fp [expr {$tk + 200}]]\n"
        }
        set t2 [expr {$THR_T1 + $tm}]
        append meas "let dy$i = v(y$i) - v(yb$i)\nmeas tran ty${i} when dy$i=0 cross=1 td=[format %.4fp [expr {$t2 - 80}]]\n"
    }
    append d ".control\ntran 0.2p [format %.4fp $tend] 0 1p uic\n$meas[tran_end]\n.endc\n.end\n"
    return [list $d [expr {$tend * 1e-12}]]
}
# one run: for each copy {taken arrival_ps}; fails unless cycles 0 and 1 decided as forced
proc thr_run {dir vdd tm ss} {
    global THR_CASES
    lassign [thr_deck $vdd $tm $ss] d tend
    set log [run $dir thr $d $tend]
    set h [expr {$vdd / 2.0}]
    set out {}
    foreach c $THR_CASES i {0 1 2 3} {
        lassign $c dir prev
        set qk [expr {[logval $log q${i}_0 thr] > $h}]
        if {$qk != $prev} { error "monitor: thr: case $dir after $prev: the first cycle decided $qk, not the forced $prev" }
        set q2 [expr {[logval $log q${i}_1 thr] > $h}]
        set taken [expr {$dir eq "rise" ? $q2 == 1 : $q2 == 0}]
        lappend out [list $taken [expr {([logval $log ty$i thr] - [logval $log tc${i}_1 thr]) * 1e12}]]
    }
    return $out
}
# the four thresholds (ps after the clock's mid-swing; the latest arrival still taken):
# a dict rise1 rise0 fall1 fall0
proc thr_part {dir vdd fmon} {
    global THR_LO THR_HI THR_STEPS THR_CASES
    set tm [expr {1e12 / $fmon}]
    set lo [lrepeat 4 $THR_LO]; set hi [lrepeat 4 $THR_HI]
    foreach r [thr_run $dir $vdd $tm $lo] c $THR_CASES { if {![lindex $r 0]} { error "monitor: thr: $c not taken at s = $THR_LO ps" } ; lappend alo [lindex $r 1] }
    foreach r [thr_run $dir $vdd $tm $hi] c $THR_CASES { if {[lindex $r 0]} { error "monitor: thr: $c taken at s = $THR_HI ps" } ; lappend ahi [lindex $r 1] }
    for {set n 0} {$n < $THR_STEPS} {incr n} {
        set mid [lmap a $lo b $hi {expr {($a + $b) / 2.0}}]
        set res [thr_run $dir $vdd $tm $mid]
        foreach r $res i {0 1 2 3} {
            if {[lindex $r 0]} { lset lo $i [lindex $mid $i]; lset alo $i [lindex $r 1] } else { lset hi $i [lindex $mid $i]; lset ahi $i [lindex $r 1] }
        }
    }
    set out {}
    foreach c $THR_CASES a $alo b $ahi {
        dict set out "[lindex $c 0][lindex $c 1]" [expr {($a + $b) / 2.0}]
    }
    return $out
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

# ---- lane --------------------------------------------------------------------------------------------
# The lane as it is (spice/lane.spice: pi_mux, pi_pulse, 19 pi_ret, 16 pi_leg, pi_out; its 19
# bistable retiming latches left about half the lane decks without an operating point from the
# zero guess, as they did pi_mc's (docs/failures/2026-12-20-pi-retime-latch.md), so every deck that
# holds the lane runs from zero with them set, lane_ic), its tail reference from the bias
# cell (ipi0; ibias and ipi1 into nmos_lvt nfin 8 diodes, their consumers' stand-ins), its phases the
# phase nets that drive the monitor. A DC code c on the lane's pins as guphi_ctrl drives them
# (lib/lane_code.tcl): s2:0 the Gray code of c[6:4], t_i = (i < c[3:0]) xor c[4].
proc lane_lines {code out} {
    set lv [lane_code::levels $code]
    set d ""
    for {set b 0} {$b < 3} {incr b} { append d "Vls$b ls$b 0 [expr {[lindex $lv $b] ? {vdd_dc} : 0}]\n" }
    set tl {}
    for {set i 0} {$i < 16} {incr i} {
        append d "Vlt$i lt$i 0 [expr {[lindex $lv [expr {$i + 3}]] ? {vdd_dc} : 0}]\n"
        lappend tl lt$i
    }
    append d "Xbias vdd ibias ipi0 ipi1 vdl 0 bias\nNdb1 ibias ibias 0 0 nmos_lvt l=20n nfin=8\nNdb2 ipi1 ipi1 0 0 nmos_lvt l=20n nfin=8\n"
    append d "Xlane in0 in1 in2 in3 in4 in5 in6 in7 ls0 ls1 ls2 [join $tl { }] ipi0 $out vdl 0 lane\n"
    return $d
}
# The start state of the lane at DC code CODE, for a run from zero (uic): lib/lane_code.tcl's
# latch_ic (its 19 retiming latches) and dcc_ic (pi_out's duty-cycle loop) on the deck's lane, xlane
# (the same nodes and levels as pi_mc's).
proc lane_ic {code vdd} {
    return [lane_code::latch_ic xlane $code $vdd][lane_code::dcc_ic xlane $vdd]
}
# the ten input sources. Phases ph0..ph7 (in0..in7) at k T/8 + e_k, as the chip makes them: each
# a ring-like source (lib/phase_src.tcl: a smooth wave of a ring node's 17 mV/ps at vdd/2, rising
# through vdd/2 at ph + 100 ps) behind 500 ohm into the project's phase_buf (with its own 2 fF of
# phase wire), its output loaded as a phase is in the chip: mon_mux's input (the monitor in the
# deck), and two lanes' pi_mux inputs, NREAL of them real lanes in the deck and 2 - NREAL the
# bench's stand-in of one (mon_pi_in: pi_mux's input inverter, slvt nfin 2/2, its output on
# {cwire}); the buffers and stand-ins on vdr, outside the monitor's supply. A stand-in lane output
# (in8, in9: a pin that the real lane does not drive) at c T/128 + latency: a pulse (15 ps edges)
# through {1k*rscale} into the bench's driver (mdrv: two rvt inverters) and {1f*cscale} of wire
# (its edges are never read: its tap's output feeds only the parked path's level 1).
proc src_lines {vdd ph pins nreal} {
    global T
    if {$nreal ni {0 1}} { error "monitor: $nreal real lanes on a phase: 0 or 1" }
    set d ""
    set a [phase_src::shape_a $vdd [expr {$T * 1e-12}]]
    foreach k $pins {
        set td [expr {fmod(fmod([lindex $ph $k] + 100.0, $T) + $T, $T)}]
        if {$k < 8} {
            append d "[phase_src::line Bp$k p$k $vdd [expr {$T * 1e-12}] $a [expr {$td * 1e-12}]]\n"
            append d "Rp$k p$k pr$k 500\nXpb$k pr$k in$k vdr 0 phase_buf\n"
            for {set j $nreal} {$j < 2} {incr j} { append d "Xq$k$j in$k vdr 0 mon_pi_in\n" }
            continue
        }
        # a stand-in lane pin: a source whose waveform is high at t = 0 starts high and falls
        # first, so that the lane pins start as they run
        if {$td > $T/2} {
            append d [format "Vs%d s%d 0 pulse(%g 0 %.4fp 15p 15p %gp %gp)\n" $k $k $vdd [expr {$td - $T/2}] [expr {$T/2-15}] $T]
        } else {
            append d [format "Vs%d s%d 0 pulse(0 %g %.4fp 15p 15p %gp %gp)\n" $k $k $vdd $td [expr {$T/2-15}] $T]
        }
        append d "Rs$k s$k r$k {1k*rscale}\nXd$k r$k in$k vdr 0 mdrv\nCl$k in$k 0 {1f*cscale}\n"
    }
    return $d
}
# the lane's latency (ps, modulo T) at the corner: the lane alone (nominal) at code 0, through the
# monitor's tap, the tap's rising crossings against ph0's (in0) over the last 2 of 6 periods
proc lane_latency {dir vdd} {
    global T PHERR
    set ph {}
    for {set k 0} {$k < 8} {incr k} { lappend ph [expr {$k*$T/8 + [lindex $PHERR $k]}] }
    set d [bench::deck_head "monitor bench: lane latency" {spice/lane.spice}]
    append d "\n.option method=trap gmin=1e-15\n[drv_subckt]\n.param vdd_dc=$vdd\n"
    append d "Vdd vdd 0 $vdd\nVdr vdr 0 $vdd\nVdl vdl 0 $vdd\n"
    append d [src_lines $vdd $ph {0 1 2 3 4 5 6 7} 1]
    append d [lane_lines 0 lout]
    append d [lane_ic 0 $vdd]
    # the lane's pin wire, then the monitor's tap (spice/monitor.spice), at whose output the
    # monitor reads the lane, under its load there: a mon_mux input (two slvt inverters of nfin 3,
    # its level-1 data devices on paths a and b) and the tap's two dummy pi_mux inputs
    append d "Clo lout 0 {1f*cscale}\nXtap lout tapo vdd 0 phase_buf\nXtl0 tapo vdd 0 mon_pi_in\nXtl1 tapo vdd 0 mon_pi_in\nXtm tapo vdd 0 mon_mux_in\n"
    set tstop [expr {6*$T}]
    append d ".control\ntran 0.2p ${tstop}p 0 2p uic\nwrdata lat.dat v(in0) v(tapo)\n[tran_end]\n.endc\n.end\n"
    run $dir lat $d [expr {$tstop*1e-12}]
    lassign [measure::read_wrdata [file join $dir lat.dat]] t v0 vl
    set h [expr {$vdd / 2.0}]
    set r0 [lmap x [measure::crossings $t $v0 $h rise] {expr {$x*1e12}}]
    set rl [lmap x [measure::crossings $t $vl $h rise] {expr {$x*1e12}}]
    set lats {}
    foreach x [all_in $rl [expr {4*$T}] [expr {6*$T}]] {
        set best {}
        foreach y [all_in $r0 [expr {$x - $T}] [expr {$x + 0.001}]] { if {$best eq {} || $y > $best} { set best $y } }
        if {$best ne {}} { lappend lats [expr {$x - $best}] }
    }
    if {[llength $lats] < 1} { error "monitor: lane: no rising edge of the lane's output in its last two periods" }
    return [expr {[mean $lats] - [lindex $PHERR 0]}]
}


# the monitor parked, as the logic leaves it outside a sweep: sa = sb = 4'hF (mon_mux's park code),
# en low, the phases and lanes running (stand-ins on the lane pins); nominal devices. The mean
# supply power of spice/monitor.spice over the last 2 of 4 periods (uW). A run whose operating
# point fails, or whose way to it meets a singular matrix (op_failed; at ff in the CI run of b1fbb2e:
# docs/failures/2026-12-21-mon-park-ff-op.md), is voided and run again from zero (uic) with mon_flop's
# hold latch set (.ic) to the decision that the parked inputs give (a = b = 0: y - yb < 0, a 0: x =
# vdd, q = 0); that run is checked as every other.
proc park_power {dir vdd lat} {
    global T PHERR
    set d [bench::deck_head "monitor bench: parked" {spice/monitor.spice}]
    append d "\n.option method=trap gmin=1e-15\n[drv_subckt]\n"
    append d "Vdd vdd 0 $vdd\nVdm vdm 0 $vdd\nVdr vdr 0 $vdd\n"
    set ph {}
    for {set k 0} {$k < 8} {incr k} { lappend ph [expr {$k*$T/8 + [lindex $PHERR $k]}] }
    lappend ph [expr {37*$T/128.0 + $lat}] [expr {94*$T/128.0 + $lat}]
    append d [src_lines $vdd $ph {0 1 2 3 4 5 6 7 8 9} 0]
    foreach X {a b} { for {set bit 0} {$bit < 4} {incr bit} { append d "Vsel$X$bit s$X$bit 0 $vdd\n" } }
    append d "Xmon in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 0 q sclk vdm 0 monitor\n"
    append d "Cq q 0 {1f*cscale}\nCsclk sclk 0 {1f*cscale}\n"
    set tstop [expr {4*$T}]
    set ctl "meas tran idm avg i(vdm) from=[expr {2*$T}]p to=${tstop}p\n[tran_end]\n.endc\n.end\n"
    if {[catch {run $dir park "$d.control\ntran 0.2p ${tstop}p 0 1p\n$ctl" [expr {$tstop*1e-12}]} log]} {
        set fh [open [file join $dir park.log] r]; set txt [read $fh]; close $fh
        if {![op_failed $txt]} { error $log }
        foreach x {cir log} { file rename -force [file join $dir park.$x] [file join $dir park_op.$x] }
        puts "note: park: its operating point failed or met a singular matrix (park_op.log); run again from zero (uic), the hold latch at q = 0"
        append d ".ic v(xmon.xflop.x)=$vdd v(q)=0\n"
        set log [run $dir park "$d.control\ntran 0.2p ${tstop}p 0 1p uic\n$ctl" [expr {$tstop*1e-12}]]
    }
    return [expr {-[logval $log idm park] * $vdd * 1e6}]
}

# Whether a voided run's log TXT failed in its operating point: ngspice found none ("operating point
# could not be simulated"), or a singular matrix came before the transient's first point ("Initial
# Transient Solution") and the transient itself met none of bench::ngspice's errors and no singular
# matrix. At 0 C (ff) ngspice's direct Newton iteration finds no operating point for mon_ring,
# mon_mux or mon_flop alone, and its dynamic gmin stepping may pass a singular matrix on its way
# (mon_ring alone, en low, ff, 2026-12-21: at n.xr.nb2p#t). Any other failure is not one.
proc op_failed {txt} {
    if {[string match "*operating point could not be simulated*" $txt]} { return 1 }
    set i [string first "Initial Transient Solution" $txt]
    if {$i < 0 || ![regexp -nocase {singular matrix} [string range $txt 0 $i]]} { return 0 }
    foreach line [split [string range $txt $i end] \n] {
        foreach pattern [concat $bench::ngspice_errors [list $bench::singular]] {
            if {[regexp -- $pattern $line]} { return 0 }
        }
    }
    return 1
}

# ---- acc ---------------------------------------------------------------------------------------------
# The pairs of a sample: {name kind sa sb setoff_ps}, each read both ways (a second entry with sa and
# sb swapped, the same name): the eight adjacent (k, k+1 mod 8), then the real lane (pin 8 + lane)
# against two ring references (kind lane_ref), as rtl/mon_sweep.sv reads a lane: r0, the ring phase
# that the lane's expected phase (c T/128 + latency) leads by the nearest to T/4 of the eight
# (MONCFG.off's choice), then r0 + 4 (model/monitor.py's LANE_REF_STEPS).
# Then the lane's three static readings (kind static), each an input against mon_mux's park code
# 15 (that path's output held low, so that the XOR gives the other input itself), both ways, in
# rtl/mon_sweep.sv's order: r0, r0 + 4, the lane (model/monitor.py's LANE_STATIC), named
# laneL@C-static-phR and laneL@C-static-lane.
proc pairs {code lane lat} {
    global PHERR T
    set P {}
    for {set k 0} {$k < 8} {incr k} {
        set j [expr {($k + 1) % 8}]
        set so [expr {[lindex $PHERR $j] - [lindex $PHERR $k]}]
        lappend P [list "ph$k-ph$j" spacing $k $j $so] [list "ph$k-ph$j" spacing $j $k $so]
    }
    set pl [expr {$code*$T/128.0 + $lat}]
    set best {}; set bd 1e9
    for {set r 0} {$r < 8} {incr r} {
        set lead [expr {fmod(fmod($r*$T/8.0 - $pl, $T) + $T, $T)}]
        if {abs($lead - $T/4) < $bd} { set bd [expr {abs($lead - $T/4)}]; set best $r }
    }
    foreach step {0 4} {
        set r [expr {($best + $step) % 8}]
        set nm "lane$lane@$code-ph$r"
        lappend P [list $nm lane_ref [expr {8 + $lane}] $r 0] [list $nm lane_ref $r [expr {8 + $lane}] 0]
    }
    set park $::PARK
    foreach pin [list $best [expr {($best + 4) % 8}] [expr {8 + $lane}]] {
        set nm "lane$lane@$code-static-[expr {$pin < 8 ? "ph$pin" : "lane"}]"
        lappend P [list $nm static $pin $park 0] [list $nm static $park $pin 0]
    }
    return $P
}

# The transient measurement of a static reading (ps): half the mean high time of the input over
# its rising edges in [w0, w1) (each to its next falling edge), the reading's scale (a full count
# T/2: an input high h a period reads h / 2). r, f: its crossings at vdd/2 (ps). Fails unless
# the window holds exactly m rising edges, each with its fall within a period.
proc static_measure {r f w0 w1 T m} {
    set hs {}
    foreach tr [all_in $r $w0 $w1] {
        set tf [first_in $f $tr [expr {$tr + $T}]]
        if {$tf eq {}} { error "monitor: no falling edge within a period of the rising edge at $tr ps" }
        lappend hs [expr {$tf - $tr}]
    }
    if {[llength $hs] != $m} { error "monitor: [llength $hs] rising edges of the input in the window, not $m" }
    return [expr {[mean $hs] / 2.0}]
}

# every transistor of a deck by ngspice's name (its expanded listing, no analysis run)
proc deck_devices {dir name text} {
    set d [regsub {\.control.*} $text ""]
    append d ".control\nlisting e\nquit 0\n.endc\n.end\n"
    set log [bench::ngspice $dir [write_deck $dir $name $d]]
    set devs [lmap {- n} [regexp -all -inline -line {^\s*\d+ : (n\.\S+)} $log] {string tolower $n}]
    if {![llength $devs]} { error "monitor: $name: the expanded listing holds no transistor" }
    return $devs
}
# DEVS with the monitor's lane taps' devices (n.xmon.xt0.*, n.xmon.xt1.*) moved to the end, then
# their loads' (n.xmon.ntl*), each group in its order
proc tap_last {devs} {
    set rest {}; set taps {}; set loads {}
    foreach d $devs {
        if {[string match n.xmon.xt0.* $d] || [string match n.xmon.xt1.* $d]} {
            lappend taps $d
        } elseif {[string match n.xmon.ntl* $d]} {
            lappend loads $d
        } else { lappend rest $d }
    }
    return [concat $rest $taps $loads]
}
# seeded Gaussian (a linear congruential generator and Box-Muller, the generator of ring_mc and pi_mc)
proc rng_seed {s} { set ::rng [expr {($s * 2654435761 + 12345) % 2147483648}] }
proc rng_u {} {
    set ::rng [expr {(1103515245 * $::rng + 12345) % 2147483648}]
    return [expr {($::rng + 0.5) / 2147483648.0}]
}
proc rng_g {} { return [expr {sqrt(-2.0 * log([rng_u])) * cos(6.283185307179586 * [rng_u])}] }
proc draws {devs seed sigma} {
    rng_seed $seed
    set out {}
    foreach d $devs { lappend out $d [expr {$sigma * [rng_g]}] }
    return $out
}

# The start of each pair of P after a run-in of LEAD periods (ps: its selects change there), its
# window's start w0 (SETTLE or SETTLE_S periods later: a static reading waits for its parked path)
# and the end of the last pair: {{ts w0 tend} ... } and the end.
proc pair_times {P lead} {
    global T HOLD HOLD_S SETTLE SETTLE_S
    set t [expr {$lead*$T}]
    set out {}
    foreach p $P {
        set st [expr {[lindex $p 1] eq "static"}]
        set te [expr {$t + ($st ? $HOLD_S : $HOLD)*$T}]
        lappend out [list $t [expr {$t + ($st ? $SETTLE_S : $SETTLE)*$T}] $te]
        set t $te
    }
    return [list $out $t]
}

# ---- deck p: the lanes placed against a pair ----------------------------------------------------------
# In the chip both lanes stay at their mission codes while the sweep reads the ring pairs, so a
# lane's tap edge can fall just before an edge of a phase that a path is reading. Deck p of a sample
# reads the eight pairs as deck s does, with the same devices and draws, its two stand-in lanes
# placed against the pair that deck s reads worst (duty_errors), in the sense that pushes that
# pair's error further (place_lanes): lane 0 (pin 8, which level 1 takes with the even phases) PLACE_LEAD
# ps before an edge of the pair's even phase, lane 1 (pin 9) before an edge of its odd phase, one of
# them of the same direction (which delays that phase's path) and the other of the other direction
# (which advances it). The same placement pushes the pair four phases on the other way (each lane's
# edge then leads the opposite phase's edge of the other direction), so each deck p reads both senses
# and both lanes.
set PLACE_LEAD 10.0     ;# ps, a lane's tap edge before the phase's edge at the mux inputs

# the rows of a pairs file (acc_pairs'): a list of dicts pair kind sa sb meas w0 level0 rises falls
proc read_pairs_csv {path} {
    set head $::PAIRS_HEAD
    if {![file isfile $path]} { error "monitor: no pairs file $path" }
    set fh [open $path r]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {[lindex $lines 0] ne $head} { error "monitor: $path does not start with the pairs header" }
    set rows {}
    foreach l [lrange $lines 1 end] {
        set f [split $l ,]
        if {[llength $f] != 12} { error "monitor: $path: a row without its 12 fields: $l" }
        lassign $f pair kind sa sb - meas w0 lv rises falls
        foreach x [list $meas $w0 {*}$rises {*}$falls] {
            if {![string is double -strict $x]} { error "monitor: $path: a value that is not a number in: $l" }
        }
        if {$lv ni {0 1}} { error "monitor: $path: level0 is neither 0 nor 1 in: $l" }
        lappend rows [dict create pair $pair kind $kind sa $sa sb $sb meas $meas w0 $w0 level0 $lv rises $rises falls $falls]
    }
    if {![llength $rows]} { error "monitor: $path holds no pair" }
    return $rows
}

# A window's reading from the transient itself (ps): the time y - yb > 0 in [w0, w0 + m T) over
# 2 m (the reading's scale, a full count T/2), the flop's thresholds left out. LEVEL0: y - yb > 0
# before the first crossing; RISES, FALLS: its crossings (ps), which must alternate.
proc duty_reading {w0 level0 rises falls T m} {
    set ev [lsort -real -index 0 [concat [lmap x $rises {list $x 1}] [lmap x $falls {list $x 0}]]]
    set lv $level0
    foreach e $ev {
        if {[lindex $e 1] == $lv} { error "monitor: the crossings of y - yb do not alternate (at [lindex $e 0] ps)" }
        set lv [lindex $e 1]
    }
    set w1 [expr {$w0 + $m*$T}]
    set lv $level0; set t $w0; set hi 0.0
    foreach e $ev {
        lassign $e te to
        if {$te <= $w0} { set lv $to; continue }
        if {$te >= $w1} break
        if {$lv} { set hi [expr {$hi + $te - $t}] }
        set t $te; set lv $to
    }
    if {$lv} { set hi [expr {$hi + $w1 - $t}] }
    return [expr {$hi / (2.0*$m)}]
}

# The eight adjacent pairs' errors read from the transient's duty (duty_reading): {pair err} in the
# rows' order, err = (R - mean R) - (D - mean D), R a pair's mean of its two orders, D its
# measurement (the mean of its two windows'); spacing against the mean of the eight, as the model
# reads them (model/monitor.py) but without the count and the flop's thresholds. It only picks
# deck p's pair. Fails unless the rows hold eight spacing pairs, each both ways.
proc duty_errors {rows T m} {
    set names {}
    foreach row $rows {
        if {[dict get $row kind] ne "spacing"} continue
        set n [dict get $row pair]
        if {$n ni $names} { lappend names $n }
        lappend R($n) [duty_reading [dict get $row w0] [dict get $row level0] [dict get $row rises] [dict get $row falls] $T $m]
        lappend D($n) [dict get $row meas]
    }
    if {[llength $names] != 8} { error "monitor: [llength $names] spacing pairs, not 8" }
    foreach n $names {
        if {[llength $R($n)] != 2} { error "monitor: spacing pair $n read [llength $R($n)] times, not both ways" }
        set rm($n) [mean $R($n)]; set dm($n) [mean $D($n)]
    }
    set mr [mean [lmap n $names {set rm($n)}]]
    set md [mean [lmap n $names {set dm($n)}]]
    return [lmap n $names {list $n [expr {($rm($n) - $mr) - ($dm($n) - $md)}]}]
}

# the entry of largest |err| of duty_errors' list (the first of equals)
proc worst_pair {errs} {
    set best {}
    foreach e $errs { if {$best eq {} || abs([lindex $e 1]) > abs([lindex $best 1])} { set best $e } }
    if {$best eq {}} { error "monitor: no pair to choose from" }
    return $best
}

# x modulo T, in [0, T)
proc wrap_t {x T} { return [expr {fmod(fmod($x, $T) + $T, $T)}] }

# The edges that place deck p's lanes, from deck s's transient (DAT, acc_run's wrdata: time, in0..in7,
# tap0, tap1, ...) after T0 (ps): each phase's rising crossing at the mux input modulo T, and each
# tap's rising and falling crossings less its stand-in's phase (STAND: {pin 8, pin 9}, ps) modulo T,
# each the circular mean over its edges: {{tr0 .. tr7} {dr8 df8 dr9 df9}}. Fails on a column or an
# input without edges after T0.
proc deck_edges {dat vdd stand t0 T} {
    set cols [measure::read_wrdata $dat]
    if {[llength $cols] < 11} { error "monitor: $dat has [llength $cols] columns, not the time, 8 phases and 2 taps" }
    set t [lindex $cols 0]
    set h [expr {$vdd / 2.0}]
    set tr {}
    for {set k 0} {$k < 8} {incr k} {
        set x [all_in [lmap v [measure::crossings $t [lindex $cols [expr {$k + 1}]] $h rise] {expr {$v*1e12}}] $t0 1e12]
        lappend tr [circ_mean $x $T "in$k's rising edges"]
    }
    set taps {}
    foreach pin {8 9} s $stand {
        foreach dir {rise fall} {
            set x [all_in [lmap v [measure::crossings $t [lindex $cols [expr {$pin + 1}]] $h $dir] {expr {$v*1e12}}] $t0 1e12]
            lappend taps [wrap_t [expr {[circ_mean $x $T "tap [expr {$pin - 8}]'s $dir edges"] - $s}] $T]
        }
    }
    return [list $tr $taps]
}
# the circular mean modulo T of times XS (ps), in [0, T): each taken against the first, within half a period
proc circ_mean {xs T what} {
    if {![llength $xs]} { error "monitor: no $what to place the lanes by" }
    set x0 [lindex $xs 0]
    set s 0.0
    foreach x $xs {
        set d [wrap_t [expr {$x - $x0 + $T/2.0}] $T]
        set s [expr {$s + $d - $T/2.0}]
    }
    return [wrap_t [expr {$x0 + $s / [llength $xs]}] $T]
}

# The stand-in lanes' phases {pin 8, pin 9} (ps, in [0, T)) that place them against pair PAIR
# (phK-phJ, J = K + 1 mod 8) in SENSE (+1: the pair read wider, -1: narrower): each lane's tap edge
# LEAD ps before the rising edge of the pair's phase on its parity (pin 8 the even phase, pin 9 the
# odd), of the same direction (its rising edge) to delay that phase's path, of the other (its
# falling edge) to advance it; wider: the earlier phase K advanced and J delayed, narrower the other
# way. TR: the phases' rising edges at the mux inputs modulo T; TAPS {dr8 df8 dr9 df9}: each tap's
# rising and falling edge less its stand-in's phase (deck_edges).
proc place_lanes {pair sense lead tr taps T} {
    if {![regexp {^ph([0-7])-ph([0-7])$} $pair -> k j] || $j != ($k + 1) % 8} { error "monitor: $pair is not an adjacent pair phK-phJ" }
    if {$sense ni {1 -1}} { error "monitor: sense $sense is neither 1 nor -1" }
    if {[llength $tr] != 8 || [llength $taps] != 4} { error "monitor: place_lanes needs 8 phase edges and 4 tap offsets" }
    set out {0 0}
    # the earlier phase advanced (the other direction) for wider, delayed for narrower
    foreach m [list $k $j] delay [list [expr {$sense < 0}] [expr {$sense > 0}]] {
        set pin [expr {$m % 2}]
        set off [lindex $taps [expr {2*$pin + ($delay ? 0 : 1)}]]
        lset out $pin [wrap_t [expr {[lindex $tr $m] - $lead - $off}] $T]
    }
    return $out
}

# the deck of one sample: its circuit text (without the control block) and its stop time (ps)
# WITH_LANE 1: the real lane on pin 8 + lane, a stand-in on the other; 0: stand-ins on both (the
# spacing pairs' deck: the lane is simulated only where it is read). STAND: the stand-in lane pins'
# phases {pin 8, pin 9} (ps; deck p's placement, place_lanes), or none: the code's ideal phase plus
# the latency on both.
proc acc_circuit {vdd P code lane lat with_lane {stand {}}} {
    global T PHERR TAIL
    set LEAD [expr {$with_lane ? $::LEAD : $::LEAD_S}]
    set d [bench::deck_head "monitor bench: acc, lane $lane at code $code, real lane $with_lane" {spice/monitor.spice spice/lane.spice}]
    append d "\n.option method=trap gmin=1e-15\n[drv_subckt]\n.param vdd_dc=$vdd\n"
    append d "Vdd vdd 0 $vdd\nVdm vdm 0 $vdd\nVdr vdr 0 $vdd\nVdl vdl 0 $vdd\n"
    set ph {}
    for {set k 0} {$k < 8} {incr k} { lappend ph [expr {$k*$T/8 + [lindex $PHERR $k]}] }
    # a stand-in lane pin: the same code's ideal phase plus the latency, or STAND's
    if {$stand eq {}} {
        lappend ph [expr {$code*$T/128.0 + $lat}] [expr {$code*$T/128.0 + $lat}]
    } else {
        if {[llength $stand] != 2} { error "monitor: the stand-in lanes' phases are {pin 8, pin 9}, not \"$stand\"" }
        foreach x $stand { if {![string is double -strict $x]} { error "monitor: a stand-in lane's phase is not a number: $x" } }
        lappend ph {*}$stand
    }
    if {$with_lane} {
        append d [src_lines $vdd $ph [list 0 1 2 3 4 5 6 7 [expr {9 - $lane}]] 1]
        append d [lane_lines $code in[expr {8 + $lane}]]
        append d [lane_ic $code $vdd]
        append d "Cl[expr {8 + $lane}] in[expr {8 + $lane}] 0 {1f*cscale}\n"
    } else {
        append d [src_lines $vdd $ph {0 1 2 3 4 5 6 7 8 9} 0]
    }
    # selects: 4 bits each of sa and sb, PWL levels with 20 ps edges through 2 kohm
    lassign [pair_times $P $LEAD] times tend
    foreach X {a b} idx {2 3} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set pwl {}
            set prev -1
            set i 0
            foreach p $P {
                set v [expr {(([lindex $p $idx] >> $bit) & 1) ? $vdd : 0}]
                set ts [lindex $times $i 0]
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
    set tstop [expr {$tend + $TAIL*$T}]
    return [list $d $tstop]
}
# One acc deck: its circuit CIRC, the draws ALTERS set by `alter`, a transient to TSTOP (ps) from
# zero (uic; deck l with its lane's latches set by lane_ic): no operating point is sought, so every
# deck of every sample starts the same way (the header gives why, and the check that the circuit
# settles within the run-in before the first pair).
proc acc_run {dir name vdd circ tstop alters} {
    # MON_ACC_TMAX (ps; a design-check knob, signoff sets none) sets the maximum step, default 2 ps
    set tmax [expr {[info exists ::env(MON_ACC_TMAX)] ? $::env(MON_ACC_TMAX) : 2}]
    if {![string is double -strict $tmax] || $tmax <= 0} { error "monitor: MON_ACC_TMAX $tmax is not a step in ps" }
    set d $circ
    append d ".control\n"
    foreach {dv g} $alters { append d "alter @$dv\[delvtrand\]=[format %.7f $g]\n" }
    append d "tran 0.2p ${tstop}p 0 ${tmax}p uic\n"
    append d "meas tran idm avg i(vdm) from=1n to=${tstop}p\n"
    # the lanes at their taps' outputs, mon_mux's in8 and in9 (spice/monitor.spice)
    append d "wrdata $name.dat v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(xmon.tap0) v(xmon.tap1) v(xmon.y)-v(xmon.yb) v(q) v(sclk)\n"
    append d "[tran_end]\n.endc\n.end\n"
    return [run $dir $name $d [expr {$tstop*1e-12}]]
}

# The model's input of one sample: each pair's measurement, window, crossings of y - yb, the clock
# edges (the last one before the window first: its q is the decision before the window's) and q.
proc acc_pairs {dir vdd P name lead} {
    global T M
    set LEAD $lead
    set cols [measure::read_wrdata [file join $dir $name.dat]]
    if {[llength $cols] != 14} { error "monitor: $name.dat has [llength $cols] columns, not 14" }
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
    # the monitor's own ring (a note): from the edges after 1 ns, where the deck holds three or more
    set late [all_in $ck 1000 1e9]
    set fmon_acc [expr {[llength $late] >= 3 ? [measure::mean_freq [lmap x $late {expr {$x*1e-12}}]] : {}}]
    set margin 40.0
    set rows {}
    lassign [pair_times $P $LEAD] times
    foreach p $P tw $times {
        lassign $p pname kind sa sb so
        lassign $tw ts w0 te
        set w1 [expr {$w0 + $M*$T}]
        if {$w1 + $margin > $te} { error "monitor: $name: pair $pname: its window runs past the pair" }
        if {$kind eq "static"} {
            set pin [expr {$sa == $::PARK ? $sb : $sa}]
            set meas [static_measure $X(R,$pin) $X(F,$pin) $w0 $w1 $T $M]
        } else {
            set meas [pair_measure $X(R,$sa) $X(F,$sa) $X(R,$sb) $X(F,$sb) $w0 $w1 $T $M]
        }
        set lv [expr {[value_at $tp $y [expr {$w0 - $margin}]] > 0 ? 1 : 0}]
        set rs [all_in $yr [expr {$w0 - $margin}] [expr {$w1 + $margin}]]
        set fs [all_in $yf [expr {$w0 - $margin}] [expr {$w1 + $margin}]]
        # the clock edges in the window, and the one before it (only its q is used)
        set cks [all_in $ck [expr {$w0 - $margin}] [expr {$w1 + $margin}]]
        set before [all_in $ck 0 [expr {$w0 - $margin}]]
        if {[llength $before]} { set cks [linsert $cks 0 [lindex $before end]] }
        # the flop's q 300 ps after each of its clock edges (it holds the decision while its clock is high)
        set qs [lmap c $cks {expr {[value_at $tp $q [expr {$c + 300}]] > $h ? 1 : 0}}]
        lappend rows [list $pname $kind $sa $sb $so [format %.5f $meas] [format %.5f $w0] $lv \
                          [join [lmap x $rs {format %.5f $x}] " "] [join [lmap x $fs {format %.5f $x}] " "] \
                          [join [lmap x $cks {format %.5f $x}] " "] [join $qs " "]]
    }
    set path [file join $dir $name.pairs.csv]
    set fh [open $path w]
    puts $fh $::PAIRS_HEAD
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
    return $cs
}

# ---- the workers -------------------------------------------------------------------------------------
# The bench's work is split into units, each run by a worker process (this script with -unit) in
# one of the run folders w0 .. w{N-1} under SIGNOFF_DIR, N = MON_SPEC_WORKERS (default 4), each
# ngspice on one thread: ring; lat; thr (its 15 runs one after another, after ring: it needs
# mon_ring's period); the two decks of each sample (acc_sNN_l, acc_sNN_s, after lat: the latency
# places the lane's pair); park (after lat); cin when MON_PARTS names it. A unit is the same deck
# text, the same seed and the same draws whichever worker runs it; values pass between units as
# Tcl's shortest exact form of a double, so the decks are those of one process running them in turn.
# A unit: {name deps kind args}; an arg @UNIT.KEY is KEY of UNIT's result.

set spec_script [file normalize [info script]]
set spec_workers 4          ;# MON_SPEC_WORKERS sets another count (1 to 16)

# the keys of a unit's result, besides cpu_s and sim_s
proc unit_keys {kind args} {
    switch -- $kind {
        ring { return {fmon vstop} }
        thr  { return {rise1 rise0 fall1 fall0} }
        lat  { return {lat} }
        park { return {power} }
        cin  { return {cin_ff} }
        acc  {
            switch -- [lindex $args 1] {
                s { return {pairs power fmon_acc ndev} }
                p { return {pairs fmon_acc ndev target sense place8 place9} }
                default { return {pairs fmon_acc ndev} }
            }
        }
        default { error "monitor: unknown unit kind $kind" }
    }
}

# One unit in folder DIR (in a worker process): a dict of its results.
proc unit_run {dir kind args} {
    set vdd [bench::env SIGNOFF_VDD]
    switch -- $kind {
        ring {
            lassign [ring_part $dir $vdd] fmon vstop
            return [dict create fmon $fmon vstop $vstop]
        }
        thr  { return [thr_part $dir $vdd [lindex $args 0]] }
        lat  { return [dict create lat [lane_latency $dir $vdd]] }
        park { return [dict create power [park_power $dir $vdd [lindex $args 0]]] }
        cin  { return [dict create cin_ff [cin_part $dir $vdd]] }
        acc  { return [acc_unit $dir $vdd {*}$args] }
        default { error "monitor: unknown unit kind $kind" }
    }
}

# Deck PART (s, l or p) of sample K: the sample's devices from its decks s and l's listings (the one
# order of names that its draws follow, l's then those of s not in l), the draws from seed SEED0 + K,
# the deck run with its own devices' draws, its pairs file written. Deck p (SPAIRS: deck s's pairs
# file, beside its waveforms) is deck s's circuit with its stand-in lanes placed against the pair
# that deck s reads worst (duty_errors, place_lanes): the same devices, so the same draws.
proc acc_unit {dir vdd k part lat {spairs {}}} {
    global CODES SEED0 LEAD LEAD_S T M PLACE_LEAD
    set sigma [bench::env SIGNOFF_VT_SIGMA]
    if {![string is double -strict $sigma] || $sigma <= 0} { error "monitor: SIGNOFF_VT_SIGMA $sigma is not a positive sigma" }
    if {![string is integer -strict $k] || $k < 1 || $k > [llength $CODES]} { error "monitor: no sample $k" }
    if {$part ni {s l p}} { error "monitor: no deck $part of a sample" }
    if {($part eq "p") != ($spairs ne {})} { error "monitor: deck p, and only it, reads deck s's pairs file" }
    set code [lindex $CODES [expr {$k - 1}]]
    set lane [expr {($k - 1) % 2}]
    set P [pairs $code $lane $lat]
    set Ps [lrange $P 0 15]
    set Pl [lrange $P 16 end]
    lassign [acc_circuit $vdd $Ps $code $lane $lat 0] cs ts
    lassign [acc_circuit $vdd $Pl $code $lane $lat 1] cl tl
    set names(l) [deck_devices $dir acc_list_l $cl]
    set names(s) [deck_devices $dir acc_list_s $cs]
    if {$part eq "p"} {
        # deck s's worst pair by the transient's duty, pushed further; its phases' and taps' edges
        set worst [worst_pair [duty_errors [read_pairs_csv $spairs] $T $M]]
        lassign $worst target e
        set sense [expr {$e >= 0 ? 1 : -1}]
        set sdat [regsub {\.pairs\.csv$} $spairs .dat]
        if {$sdat eq $spairs} { error "monitor: $spairs is not a pairs file NAME.pairs.csv" }
        set st [expr {$code*$T/128.0 + $lat}]
        lassign [deck_edges $sdat $vdd [list $st $st] [expr {$LEAD_S*$T}] $T] tr taps
        set stand [place_lanes $target $sense $PLACE_LEAD $tr $taps $T]
        lassign [acc_circuit $vdd $Ps $code $lane $lat 0 $stand] cp tp
        set names(p) [deck_devices $dir acc_list_p $cp]
        if {[lsort $names(p)] ne [lsort $names(s)]} { error "monitor: deck p's devices are not deck s's" }
        puts [format "note: sample %d, deck p: the lanes against %s (deck s's worst by the transient's duty, %+.3f ps), %s; pin 8 at %.2f ps, pin 9 at %.2f ps" \
                  $k $target $e [expr {$sense > 0 ? "wider" : "narrower"}] {*}$stand]
    }
    set devs $names(l)
    foreach x $names(s) { if {$x ni $devs} { lappend devs $x } }
    # the monitor's lane taps (2026-12-21) draw after every other device, so that those keep the
    # draws of the runs before them (tap_last)
    set devs [tap_last $devs]
    set dr [draws $devs [expr {$SEED0 + $k}] $sigma]
    set name [format acc_s%02d_%s $k $part]
    set mine $names($part)
    set alters {}
    foreach {dv g} $dr { if {$dv in $mine} { lappend alters $dv $g } }
    if {[llength $alters] != 2 * [llength $mine]} { error "monitor: $name: a device without its draw" }
    switch -- $part {
        s { set circ $cs; set tstop $ts; set Pp $Ps }
        l { set circ $cl; set tstop $tl; set Pp $Pl }
        p { set circ $cp; set tstop $tp; set Pp $Ps }
    }
    set log [acc_run $dir $name $vdd $circ $tstop $alters]
    lassign [acc_pairs $dir $vdd $Pp $name [expr {$part eq "l" ? $LEAD : $LEAD_S}]] csv fmon_acc
    set out [dict create pairs [file normalize $csv] fmon_acc [expr {$fmon_acc eq {} ? "none" : $fmon_acc}] ndev [llength $devs]]
    if {$part eq "s"} { dict set out power [expr {-[logval $log idm acc] * $vdd * 1e6}] }
    if {$part eq "p"} {
        regexp {^ph([0-7])-} $target -> ti
        dict set out target $ti
        dict set out sense $sense
        dict set out place8 [lindex $stand 0]
        dict set out place9 [lindex $stand 1]
    }
    return $out
}

# A worker process: -unit DIR RESULT NAME KIND ARGS...; writes RESULT (a Tcl list `key value` a line,
# then cpu_s, sim_s and `end NAME`), through a temporary file renamed at the end.
proc unit_main {argv} {
    lassign $argv - dir result name kind
    set d [unit_run $dir $kind {*}[lrange $argv 5 end]]
    set fh [open $result.tmp w]
    dict for {k v} $d { puts $fh [list $k $v] }
    puts $fh [list cpu_s $bench::cpu_s]
    puts $fh [list sim_s $::sim_s]
    puts $fh [list end $name]
    close $fh
    file rename -force $result.tmp $result
}

# A worker's result file PATH of unit NAME: a dict of KEYS (and cpu_s, sim_s). Fails on a missing
# file, a line that is not `key value`, an unknown, repeated or missing key, a value that is not a
# number (pairs: a file that exists; fmon_acc: a number or none; cin_ff: ten numbers), or a file that
# does not end with `end NAME` (a worker stopped while writing).
proc gather_result {path name keys} {
    if {![file isfile $path] || ![file readable $path]} { error "monitor: unit $name: the worker left no result ($path)" }
    set fh [open $path r]; set txt [read $fh]; close $fh
    set lines [split [string trim $txt] \n]
    set all [concat $keys cpu_s sim_s]
    if {[lindex $lines end] ne [list end $name]} { error "monitor: unit $name: its result does not end with `end $name` ($path)" }
    set d [dict create]
    foreach line [lrange $lines 0 end-1] {
        if {[catch {llength $line} n] || $n != 2} { error "monitor: unit $name: a garbled line in its result: $line" }
        lassign $line k v
        if {$k ni $all} { error "monitor: unit $name: an unknown key $k in its result" }
        if {[dict exists $d $k]} { error "monitor: unit $name: $k twice in its result" }
        switch -- $k {
            pairs    { set ok [file isfile $v] }
            fmon_acc { set ok [expr {$v eq "none" || [string is double -strict $v]}] }
            cin_ff   {
                set ok [expr {[llength $v] == 10}]
                foreach x $v { if {![string is double -strict $x]} { set ok 0 } }
            }
            default  { set ok [string is double -strict $v] }
        }
        if {!$ok} { error "monitor: unit $name: $k is not what it should be in its result: $v" }
        dict set d $k $v
    }
    foreach k $all { if {![dict exists $d $k]} { error "monitor: unit $name: no $k in its result" } }
    return $d
}

# The pairs file of sample K (OUT) from its decks' files S and L (header, 16 rows of s, 10 of l:
# the lane against its two references, then its three static readings, each both ways, in that
# order, as the model reads them). Fails on a missing file, another header or another count of rows.
proc merge_pairs {out s l} {
    set head $::PAIRS_HEAD
    set rows [list $head]
    foreach f [list $s $l] n {16 10} {
        if {![file isfile $f]} { error "monitor: no pairs file $f" }
        set fh [open $f r]; set txt [split [string trim [read $fh]] \n]; close $fh
        if {[lindex $txt 0] ne $head} { error "monitor: $f does not start with the pairs header" }
        if {[llength $txt] != $n + 1} { error "monitor: $f holds [expr {[llength $txt] - 1}] pairs, not $n" }
        foreach r [lrange $txt 1 end] {
            if {[llength [split $r ,]] != 12} { error "monitor: $f: a row without its 12 fields: $r" }
        }
        lappend rows {*}[lrange $txt 1 end]
    }
    set fh [open $out w]; puts $fh [join $rows \n]; close $fh
    return $out
}

proc pool_read {chan} {
    append ::pool_out($chan) [read $chan]
    if {[eof $chan]} {
        fileevent $chan readable {}
        lappend ::pool_ended $chan
    }
}

# Run UNITS over NWK worker processes (CMD: the command before DIR RESULT NAME KIND ARGS, e.g.
# tclsh this-script -unit) in DIR/w0 .. DIR/w{NWK-1}, a unit as soon as a worker is free and the
# units it needs are done, in the order given. Returns {results notes}: a dict unit -> its result
# (gather_result), and the workers' note lines. After a failure no unit is started and those
# running are let end; then it fails, naming each unit that failed (a non-zero exit or a missing
# or garbled result) with the end of its output.
proc pool_run {dir nwk units cmd} {
    set free {}
    for {set w 0} {$w < $nwk} {incr w} {
        set wd [file join $dir w$w]
        file mkdir $wd
        bench::spiceinit $wd
        lappend free $w
    }
    set results [dict create]
    set notes {}
    set bad {}
    set todo $units
    set running [dict create]
    set ::pool_ended {}
    while 1 {
        if {![llength $bad]} {
            set i 0
            while {[llength $free] && $i < [llength $todo]} {
                lassign [lindex $todo $i] name deps kind spec
                set ready 1
                foreach u $deps { if {![dict exists $results $u]} { set ready 0 } }
                if {!$ready} { incr i; continue }
                set args {}
                foreach a $spec {
                    if {[regexp {^@(\w+)\.(\w+)$} $a -> u k]} { lappend args [dict get $results $u $k] } else { lappend args $a }
                }
                set w [lindex $free 0]
                set free [lrange $free 1 end]
                set wd [file join $dir w$w]
                set res [file join $wd $name.result]
                file delete -force $res $res.tmp
                set chan [open |[list {*}$cmd $wd $res $name $kind {*}$args 2>@1] r]
                fconfigure $chan -blocking 0
                set ::pool_out($chan) ""
                fileevent $chan readable [list pool_read $chan]
                dict set running $chan [list $name $w $kind $args $res]
                set todo [lreplace $todo $i $i]
            }
        }
        if {![dict size $running]} break
        while {![llength $::pool_ended]} { vwait ::pool_ended }
        set ended $::pool_ended
        set ::pool_ended {}
        foreach chan $ended {
            lassign [dict get $running $chan] name w kind args res
            dict unset running $chan
            fconfigure $chan -blocking 1
            set out $::pool_out($chan)
            unset ::pool_out($chan)
            set rc [catch {close $chan} msg]
            foreach l [split $out \n] {
                if {[regexp {^note: (.*)$} $l -> t]} { lappend notes "note: $name (w$w): $t" }
            }
            if {$rc} {
                lappend bad "unit $name (worker w$w) failed: [string trim [string range $out end-600 end]] ($msg)"
            } elseif {[catch {gather_result $res $name [unit_keys $kind {*}$args]} r]} {
                lappend bad "$r (worker w$w)"
            } else {
                dict set results $name $r
            }
            lappend free $w
            set free [lsort -integer $free]
        }
    }
    if {[llength $bad]} { error "monitor: [llength $bad] unit(s) failed: [join $bad {; }]" }
    if {[llength $todo]} { error "monitor: units never started (what they need did not come): [lmap u $todo {lindex $u 0}]" }
    return [list $results $notes]
}

# The rows of the model's monitor.csv after its header, each a list of its 12 fields. Fails on a
# missing file or a row of another count of fields.
proc csv_rows {csv} {
    if {![file isfile $csv]} { error "monitor: no $csv" }
    set fh [open $csv r]; set lines [split [string trim [read $fh]] \n]; close $fh
    set rows {}
    foreach l [lrange $lines 1 end] {
        set f [split $l ,]
        if {[llength $f] != 12} { error "monitor: $csv: a row without its 12 fields: $l" }
        lappend rows $f
    }
    return $rows
}
# The worst reading's sample, pair and frequency from the model's monitor.csv: the row of sample
# SI (counted from 0, as the model's worst_sample) with the largest |err_ps|, of the rows the
# figures read (kind spacing, lane or lane_edge; a lane's rows against each reference, kind
# lane_ref, and its static readings, kind static, are notes: its readings are the rows of kind lane,
# the mean of two, and lane_edge, its sampling edge).
proc worst_row {csv si} {
    set best {}
    foreach f [csv_rows $csv] {
        set l [join $f ,]
        lassign $f s fm pair - - - - - e kind
        if {$s != $si || $kind in {lane_ref static}} continue
        if {![string is double -strict $e]} { error "monitor: $csv: err_ps is not a number: $l" }
        if {$best eq {} || abs($e) > abs([lindex $best 2])} { set best [list $pair $fm $e] }
    }
    if {$best eq {}} { error "monitor: $csv holds no row of sample $si" }
    return $best
}

# 0 .. N-1
proc seq {n} {
    set o {}
    for {set i 0} {$i < $n} {incr i} { lappend o $i }
    return $o
}
# The largest |err_ps| in the model's monitor.csv over the rows of the samples SIS (counted from
# 0) of kind KIND. Fails on a missing file, a garbled row, or no such row.
proc worst_of {csv sis kind} {
    set best {}
    foreach f [csv_rows $csv] {
        set l [join $f ,]
        lassign $f si - - - - - - - e k
        if {$k ne $kind || $si ni $sis} continue
        if {![string is double -strict $e]} { error "monitor: $csv: err_ps is not a number: $l" }
        if {$best eq {} || abs($e) > $best} { set best [expr {abs($e)}] }
    }
    if {$best eq {}} { error "monitor: $csv holds no row of kind $kind in samples $sis" }
    return $best
}

# ---- main --------------------------------------------------------------------------------------------
proc main {} {
    global env T M NSAMP SEED0 CODES SWEEP_PCT SWEEP_POINTS
    set t0 [clock milliseconds]
    set dir [bench::env SIGNOFF_DIR]
    bench::give_way   ;# nice 19, so that CI's single long runs take the cores first (lib/bench.tcl)
    set vdd [bench::env SIGNOFF_VDD]
    foreach f [list [bench::env SIGNOFF_HEADER] [bench::env SIGNOFF_NETLIST]] {
        if {![file exists $f]} { error "monitor: missing $f" }
    }
    set fh [open [bench::env SIGNOFF_NETLIST] r]; set ntxt [read $fh]; close $fh
    foreach c {mon_mux mon_xor mon_flop mon_ring phase_buf pi_mux pi_pulse pi_ret pi_leg pi_out bias} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$c\\s" $ntxt]} { error "monitor: SIGNOFF_NETLIST has no subcircuit $c" }
    }
    set python [file join $bench::root .venv bin python]
    if {![file executable $python]} { error "monitor: no $python (make venv)" }
    file mkdir $dir
    set nwk $::spec_workers
    if {[info exists env(MON_SPEC_WORKERS)] && $env(MON_SPEC_WORKERS) ne ""} {
        set nwk $env(MON_SPEC_WORKERS)
        if {![string is integer -strict $nwk] || $nwk < 1 || $nwk > 16} { error "monitor: MON_SPEC_WORKERS is not a count of 1 to 16: \"$nwk\"" }
        puts "note: MON_SPEC_WORKERS = $nwk (the decks and figures as with $::spec_workers)"
    }
    set parts [expr {[info exists env(MON_PARTS)] ? $env(MON_PARTS) : {ring thr acc}}]
    foreach p $parts { if {$p ni {ring thr acc cin}} { error "monitor: unknown part $p in MON_PARTS" } }
    set nsamp $NSAMP
    if {[info exists env(MON_SAMPLES)]} {
        set nsamp $env(MON_SAMPLES)
        if {![string is integer -strict $nsamp] || $nsamp < 1 || $nsamp > [llength $CODES]} { error "monitor: MON_SAMPLES $nsamp is not 1..[llength $CODES]" }
        puts "note: MON_SAMPLES=$nsamp (a design check: the row needs $NSAMP)"
    }
    if {"thr" in $parts && "ring" ni $parts} { error "monitor: part thr needs part ring (mon_ring's period)" }
    if {"acc" in $parts} {
        set sigma [bench::env SIGNOFF_VT_SIGMA]
        if {![string is double -strict $sigma] || $sigma <= 0} { error "monitor: SIGNOFF_VT_SIGMA $sigma is not a positive sigma" }
    }
    puts "note: parts $parts"
    set full [expr {"ring" in $parts && "thr" in $parts && "acc" in $parts && $nsamp == $NSAMP}]

    # the units, in the order they start (thr first of those after ring and lat: its runs are a chain)
    set units {}
    if {"cin" in $parts}  { lappend units {cin {} cin {}} }
    if {"ring" in $parts} { lappend units {ring {} ring {}} }
    if {"acc" in $parts}  { lappend units {lat {} lat {}} }
    if {"thr" in $parts}  { lappend units {thr {ring} thr {@ring.fmon}} }
    if {"acc" in $parts} {
        for {set k 1} {$k <= $nsamp} {incr k} {
            foreach part {l s} { lappend units [list [format acc_s%02d_%s $k $part] {lat} acc [list $k $part @lat.lat]] }
            set us [format acc_s%02d_s $k]
            lappend units [list [format acc_s%02d_p $k] [list lat $us] acc [list $k p @lat.lat @$us.pairs]]
        }
        lappend units {park {lat} park {@lat.lat}}
    }
    set nwk [expr {min($nwk, [llength $units])}]
    puts "note: [llength $units] units over $nwk worker processes (w0 .. w[expr {$nwk - 1}]), one ngspice thread each"
    lassign [pool_run $dir $nwk $units [list [info nameofexecutable] $::spec_script -unit]] R notes
    foreach n $notes { puts $n }

    set cpu 0.0; set sim 0.0; set ndev 0
    dict for {u r} $R {
        set cpu [expr {$cpu + [dict get $r cpu_s]}]
        set sim [expr {$sim + [dict get $r sim_s]}]
        if {[dict exists $r ndev] && [dict get $r ndev] > $ndev} { set ndev [dict get $r ndev] }
    }
    if {"cin" in $parts} {
        set cs [dict get $R cin cin_ff]
        puts "note: mux_cin_ff [join [lmap c $cs {format %.3f $c}] { }]"
        bench::figure mux_cin_spread_pct [expr {100.0*([tcl::mathfunc::max {*}$cs] - [tcl::mathfunc::min {*}$cs]) / [tcl::mathfunc::max {*}$cs]}]
    }
    if {"ring" in $parts} {
        set fmon [dict get $R ring fmon]
        bench::figure f_mon_ghz [expr {$fmon / 1e9}]
        bench::figure ring_stopped_v [dict get $R ring vstop]
    }
    if {"thr" in $parts} {
        set th [dict get $R thr]
        foreach k {rise1 rise0 fall1 fall0} { bench::figure flop_t_${k}_ps [dict get $th $k] }
        set mem [expr {max(abs([dict get $th rise1] - [dict get $th rise0]), abs([dict get $th fall1] - [dict get $th fall0]))}]
        bench::figure flop_memory_ps $mem
        bench::figure flop_offset_ps [expr {([dict get $th fall1] + [dict get $th fall0] - [dict get $th rise1] - [dict get $th rise0]) / 2.0}]
        # the bound is checked at the end, after the other parts have printed their figures
        set memfail [expr {$mem > $::THR_BOUND}]
    }
    if {"acc" in $parts} {
        set lat [dict get $R lat lat]
        puts [format "note: lane latency at code 0: %.2f ps (modulo T)" $lat]
        set csvs {}
        set pw {}
        set fa {}
        for {set k 1} {$k <= $nsamp} {incr k} {
            set rs [dict get $R [format acc_s%02d_s $k]]
            set rl [dict get $R [format acc_s%02d_l $k]]
            lappend pw [dict get $rs power]
            foreach r [list $rs $rl] { if {[dict get $r fmon_acc] ne "none"} { lappend fa [expr {[dict get $r fmon_acc] / 1e9}] } }
            lappend csvs [merge_pairs [file join $dir [format acc_s%02d.pairs.csv $k]] [dict get $rs pairs] [dict get $rl pairs]]
            set code [lindex $CODES [expr {$k - 1}]]
            puts [format "note: sample %d (seed %d): lane %d at code %d, pairs %s" $k [expr {$SEED0 + $k}] [expr {($k - 1) % 2}] $code \
                      [join [lsort -unique [lmap p [pairs $code [expr {($k - 1) % 2}] $lat] {lindex $p 0}]] { }]]
        }
        # deck p of each sample: the model reads it as a transient of its own (its eight pairs, their
        # own common offset), after the eight samples' files
        for {set k 1} {$k <= $nsamp} {incr k} {
            set rp [dict get $R [format acc_s%02d_p $k]]
            if {[dict get $rp fmon_acc] ne "none"} { lappend fa [expr {[dict get $rp fmon_acc] / 1e9}] }
            set dst [file join $dir [format acc_s%02d_p.pairs.csv $k]]
            file copy -force [dict get $rp pairs] $dst
            lappend csvs $dst
        }
        bench::figure power_run_uw [mean $pw]
        bench::figure power_parked_uw [dict get $R park power]
        bench::figure f_mon_acc_ghz [mean $fa]
    }
    if {$full} {
        set here [pwd]
        cd $bench::root
        set rc [catch {exec $python -m model.monitor {*}$csvs --f-mon-hz $fmon \
                           --thresholds-ps [dict get $th rise1] [dict get $th rise0] [dict get $th fall1] [dict get $th fall0] \
                           --period-ps $T --periods $M --sweep-pct $SWEEP_PCT --points $SWEEP_POINTS \
                           --csv [file join $dir monitor.csv] --jobs $nwk 2>@1} out]
        cd $here
        if {$rc} { error "monitor: model.monitor failed: $out" }
        foreach line [split $out \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> k v]} {
                bench::figure $k $v
                if {$k eq "worst_sample"} { set wsi $v }
            } else { puts "note: $line" }
        }
        if {![info exists wsi] || ![string is integer -strict $wsi] || $wsi < 0 || $wsi >= 2*$nsamp} { error "monitor: the model gave no worst sample" }
        lassign [worst_row [file join $dir monitor.csv] $wsi] wp wf we
        puts [format "note: the worst reading: sample %d (seed %d; worst_sample counts from 0, its decks p from %d), deck %s, pair %s, f_mon %s GHz, err %s ps" \
                  [expr {$wsi % $nsamp + 1}] [expr {$SEED0 + $wsi % $nsamp + 1}] $nsamp [expr {$wsi < $nsamp ? "s or l" : "p"}] $wp $wf $we]
        set mc [file join $dir monitor.csv]
        set sis [seq [expr {2*$nsamp}]]
        bench::figure spacing_s_err_ps [worst_of $mc [lrange $sis 0 [expr {$nsamp - 1}]] spacing]
        bench::figure placed_err_ps [worst_of $mc [lrange $sis $nsamp end] spacing]
    } else {
        puts "note: parts $parts, $nsamp samples: no reading (the count needs ring, thr and acc, $NSAMP samples)"
    }
    bench::figure cpu_min [expr {$cpu / 60.0}]
    bench::figure wall_min [expr {([clock milliseconds] - $t0) / 60000.0}]
    bench::figure workers $nwk
    bench::figure sim_ns  [expr {$sim * 1e9}]
    bench::figure devices $ndev
    if {[info exists memfail] && $memfail} {
        error "monitor: thr: the flop's previous decision moves its threshold by [format %.4f $mem] ps, over the bound of $::THR_BOUND ps"
    }
    if {!$full} { error "monitor: parts $parts ($nsamp samples) leave err_ps unmeasured" }
}

# tests/monitor_spec.test sources this file with ::monitor_test set, to test its procs without a run;
# a worker process is this file with -unit
if {![info exists ::monitor_test]} {
    if {[lindex $::argv 0] eq "-unit"} {
        if {[catch {unit_main $::argv} msg]} {
            puts stderr [expr {[string match "monitor:*" $msg] ? $msg : "monitor: $msg"}]
            exit 1
        }
        exit 0
    }
    if {[catch {main} msg opts]} {
        puts stderr [expr {[string match "monitor:*" $msg] ? $msg : "monitor: $msg"}]
        exit 1
    }
}
