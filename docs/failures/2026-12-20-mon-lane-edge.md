# The monitor reads the real lane high

- Seen: with the real lane (spice/lane.spice at fixed codes) on a lane pin in place of the
  stand-in pulse, the lane readings err more than the spacing readings: at tt (sample 1, lane 0 at
  code 37, nominal f_mon) +1.09 ps against at most 0.64 for the eight spacings; at ss +1.98 ps
  (sample 1) against at most 0.63 (samples 1 and 2 of the run that stopped,
  build/sim_mon_ss, the model run by hand on their pairs files).
- Cause: the lane's output edge (pi_out's inverters) is slower than the phases' (about 27 against
  15 ps at tt), and the multiplexer's delay grows with its input's edge time (about 0.12 ps a ps
  of edge, a design check of 1bc97cc): the lane's path is later than the ring phase's it is read
  against, by more than the mismatch; each pair read both ways takes off the a/b path difference
  but not the difference of the two inputs' own buffers.
- Fix, not made here (mon_mux and the lane are other parts' cells): give the multiplexer's inputs
  the same edge (a lane output buffer sized to the phases' edge, or an input stage in mon_mux
  whose delay does not depend on the edge), or calibrate: the logic reads one ring phase through
  the lane path at a known code and takes the difference off the lane readings.
- Seen again, 2026-12-20, on the flop without its latch (2026-12-20-mon-flop-memory.md) and the
  logic's ratio check: the lane readings are not biased high. At ss (`MON_BENCH=spec signoff sim
  signoff/guphi.toml monitor --corner ss`, commit 891cde8 for the circuits, the model of fa6d2ef)
  the eight lane errors at the corner's own f_mon are +0.05, -0.46, -1.14, -0.50, +0.48, +0.83,
  +0.81, -0.53 ps (mean -0.06), the worst over the sweep 1.25 ps (sample 3), against 1.43 ps for the
  spacings (sample 8). At tt (seven samples of a run on the flop with the latch, stopped by the
  entry's 30-minute time-out, the model by hand with the check) +0.59, +0.43, -0.83, +0.01, +0.28,
  -0.13, +0.56 ps. The +1.98 ps of sample 1 at ss in the earlier run read with the flop whose last
  decision moved its threshold by 0.50 ps; on the new flop the same sample reads +0.05 ps there
  (the flop is the one change between the two; its part in the difference was not separated).
- What the slower edge does (design check, nominal devices, mon_mux with a = in0, b = in8 static,
  2026-12-20): the real lane at code 37 has 20-80 % edges of 14.6 / 11.4 ps (rise / fall) at tt
  against 11.4 / 9.1 ps for ph0 beside it (a stand-in on in8: 9.4 / 7.7 ps). The lane's path through
  the mux is later than with the stand-in by 0.47 ps at tt and 0.65 ps at ss (mean of rise and fall);
  the pair-4 inputs' own structure is 0.25 (tt) and 0.40 ps (ss) earlier than pair 0's, so the net
  is +0.22 and +0.25 ps. A +15 mV draw on in8's level-1 nmos moves the path by 0.46 ps with the real
  lane against 0.34 ps with the stand-in (0.37 ps for in0's): the slower edge makes mismatch count
  about a quarter more.
- Not mended: the figures meet the row with the lane as it is, the effect is a fraction of the
  mismatch spread, and the mend (a faster edge into in8 and in9, in the lane's output stage or a
  buffer whose delay the monitor would then read) was not built in this session.
- Seen again, 2026-12-20, on the lane with the even/odd multiplexer and the retiming latches
  (commit fadf37b, `MON_BENCH=spec signoff sim signoff/guphi.toml monitor --corner C`): err_ps
  0.861 ps at tt and 0.743 at ff, but **1.657 ps at ss, over the 1.5 ps of the row**, all of it
  from the lane readings (lane_err_ps 1.657, spacing 1.135; at f_mon 0.6115 GHz; at the corner's
  own f_mon 1.537 ps; three of the eight lane decks at ss found no operating point and ran from
  zero). The worst reading is sample 3 (seed 3003: lane 0 at code 16, read against ph3), not sample
  2: the model prints worst_sample counting from 0, and worst_sample = 2 is the third sample. The
  bench split over its workers, now the row's (`signoff sim signoff/guphi.toml monitor --corner ss
  --out build/signoff/monspec_ss`, 2026-12-20, the same circuits), gives the same figures and names
  it: sample 3 (seed 3003), pair lane0@16-ph3, f_mon 0.611469 GHz, err -1.657 ps. The same bench
  on the lane before (commit 891cde8 with the earlier lane) read 1.433 ps at ss, 1.25 of it from
  the lanes.
- Taken apart, at ss, on that worst reading (sample 3, seed 3003, lane 0 at code 16 against ph3),
  with reduced decks built by the bench's own procedures (benches/monitor_spec.tcl). These figures
  were obtained on 2026-12-20 and were not run again for this note:
  - the lane's own mismatch and its duty: about 0 (within +-0.1 ps);
  - the operating-point fallback (the lane deck run from zero, uic): nothing;
  - the lane's slower output edge (against a stand-in's): 0.40 ps;
  - mon_mux's mismatch: the remaining 1.15 ps, 0.66 ps of it on ph3's path.
  So the miss is mostly the multiplexer's mismatch, not the lane: the mend lies in mon_mux (its
  paths' devices against mismatch, or a calibration of each path by the logic) more than in the
  lane's output stage, whose edge gives 0.40 of the 1.657 ps.
- The row is now read in CI by benches/monitor_spec.tcl (the bench `monitor`), so the ss figure is
  the row's: missed at ss (signoff/pending, monitor_lane_edge).
- Mended, 2026-12-21, in two parts (branch mon; `MON_SPEC_WORKERS=3 nice -n 10 signoff sim
  signoff/guphi.toml monitor --corner C --out build/signoff/mon_C_final`, commits f0e9f5b (ss) and
  d41eca2 (tt, ff) with main's lane of 5b9887a, pi_out's duty-cycle loop; one corner at a time, load about 10 on 8 cores):
  - the logic reads each lane against r0 and r0 + 4 and keeps (R0 + T/2 - R1) / 2 (rtl/mon_sweep.sv):
    a reference's path mismatch counts half, the common offset cancels. On the circuits of a06677d,
    the ss run of commit 2f1e56e (six references simulated) read 1.215 ps with four references and
    1.642 with r0 alone; its monitor.csv read again with r0 and r0 + 4 (a script, not a run) 1.222
    ps, and four references read worse where the lane sits near T/4
    (docs/failures/2026-12-21-mon-lane-four-refs.md);
  - each lane enters mon_mux through a phase_buf (spice/monitor.spice), read at its output, so that
    in8 and in9 carry a phase buffer's edge.
  err_ps 1.255 / 0.818 / 0.620 ps at ss / tt / ff (lane_err_ps 1.255 / 0.818 / 0.443; the same
  transients' lanes against r0 alone, lane_first_err_ps, 1.375 / 1.124 / 0.502): the row is met at
  every corner. The worst at ss: sample 2 (seed 3002), lane 1 at code 94 against ph1 and ph5,
  0.5973 GHz, +1.255 ps.
- Left: every lane error is now positive at tt and ff and all but one at ss (+0.07 to +1.26 ps):
  the lane's path reads early. The taps' phase_buf drives only a mon_mux input and its 2 fF wire,
  while the bench's phase stand-ins are its driver of two rvt inverters (nfin 2, 4) into 1 fF, whose
  edge is slower; in the chip the phases come from phase_buf too, under two pi_mux inputs more. The
  edges of the taps' outputs against the bench's phases were not measured; a bench whose phases come
  through phase_buf under their real load would judge the tap as the chip has it (not built).
  Without the taps (the same commit, spice/monitor.spice without them, uncommitted; ss,
  `... --out build/signoff/mon_ss_notap`, 18:42-18:58 UTC; every other device draws alike) the
  lanes read late instead: err_ps 1.312 ps (lane errors -1.31 to +0.22; against r0 alone 0.888), so
  on main's lane the taps move the lanes by about +1.8 ps at ss, twice what brings them to zero. A
  tap of an edge between the two (its wire loaded as a phase's) was not tried.
  Tried since, at ss only, uncommitted: each tap's output loaded as a phase wire is, with two
  slvt nfin 2 inverters (a pi_mux input each; `... --out build/signoff/mon_ss_tapload`, 18:59-19:14
  UTC): err_ps 1.063 ps, from a spacing pair (lane_err_ps 1.001, lane errors -0.08 to +1.00;
  against r0 alone 1.170). Not run at tt and ff, so not built in.
- Fix (2026-12-21, 22:33 to 23:20 UTC), two changes made together:
  - the circuit: each tap carries a phase's load, its two dummy pi_mux inputs (slvt inverters of
    nfin 2/2, each output on {cwire}) beside the mon_mux input and phase_buf's 2 fF wire
    (spice/monitor.spice, 8 transistors: 373);
  - the row's bench: its phases come as the chip's do, each a ring-like source (17 mV/ps at vdd/2,
    lib/phase_src.tcl, pi_mc's) behind 500 ohm into phase_buf, loaded by mon_mux and two lanes'
    pi_mux inputs (the real lane's and a stand-in, or two stand-ins in the spacing deck), in place
    of the bench's driver of two rvt inverters into 1 fF; the latency deck's tap under the tap's
    load (benches/monitor_spec.tcl, src_lines, lane_latency). Every device's draw moved with the
    deck (the same seeds, a new order of devices).
  With the lanes' sampling edge read too (docs/failures/2026-12-21-mon-static-park-settle.md),
  `MON_SPEC_WORKERS=4..6 signoff sim signoff/guphi.toml monitor --corner C --out
  build/signoff/mon_C_pb` (ss: mon_ss_pb2), one corner at a time: err_ps 0.897 / 1.159 / 0.932 ps at tt /
  ss / ff, each from a spacing pair; the lanes' edges 0.676 / 0.735 / 0.442 ps, their means 0.241 /
  0.471 / 0.286 ps, of both signs at every corner (ss, samples 1..8, mean / edge: +0.33 / +0.56, +0.06
  / +0.57, -0.27 / -0.52, -0.44 / -0.73, -0.44 / -0.71, +0.15 / -0.66, -0.47 / -0.08, -0.33 / +0.66).
  Before the two changes, with the edge read, the same bench read 1.057 / 1.480 ps at tt / ss
  (build/signoff/mon_C_edge2, mon_ss_edge), the ss worst a lane's edge (+1.48) and every lane's
  mean positive. The two changes were not run apart.
