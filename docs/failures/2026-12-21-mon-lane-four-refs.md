# A lane's mean over all four valid references reads no better than over two

- Tried: the sweep read each lane against every ring phase at T/8 to 3T/8 from it (four: r0, the
  phase it leads nearest T/4; r0 + 4; and the pair r0 + 1, r0 + 5 when its first reading was below
  T/4, else r0 - 1, r0 + 3) and kept (R0 - R1 + R2 - R3 + K) / 4, K = 3T/4 or 5T/4 (commit 2f1e56e:
  16 readings a sweep, a 20-bit accumulator, 20 flops more). The row's bench read six references
  in deck l (both pairs) and the model took the logic's four at each f_mon.
- Seen (`MON_SPEC_WORKERS=3 nice -n 10 signoff sim signoff/guphi.toml monitor --corner ss --out
  build/signoff/mon_ss_avg`, commit 2f1e56e, 2026-12-21 17:19-17:34 UTC): err_ps 1.215 at ss, against
  1.642 for the same transients' lanes read against r0 alone (lane_first_err_ps). The row is met, but
  the lanes' worst, samples 1..8, mean of four (r0 alone): -0.985 (+0.123), +0.194 (+0.229), -1.215
  (-1.642), +0.068 (+0.471), -0.379 (-0.168), -0.532 (-0.174), -0.351 (-0.081), +0.385 (+0.716):
  sample 1 got worse by 1.1 ps.
- Cause: with r0 chosen nearest T/4, the second pair lies near T/8 and 3T/8 whenever the lane's lead
  on r0 is near T/4, and there the lane's narrow pulse (or gap) reads off: sample 1 at ss, the lane
  34.6 ps from ph4 and 88.1 ps from ph0 (a 36.9 ps gap), errors -1.52 and +1.74 ps, against +0.10
  and +0.52 ps for ph5 and ph1 at 66.7 and 56.2 ps. The eight spacing pairs sit at T/8 too, but
  between two phases' edges; the lane's slower edge (docs/failures/2026-12-20-mon-lane-edge.md)
  makes its narrow pulses read short.
- The same transients (monitor.csv of that run) read with r0 and r0 + 4 alone, (R0 + T/2 - R1) / 2:
  1.222 ps worst (samples 1..8: -0.274, -0.052, -1.222, -0.080, -0.524, -0.616, -0.367, +0.355):
  the same worst as four references, none near an edge (both within T/16 of T/4), half the readings,
  no flop (R0 waits in the lane's result register). With the lane taps (a phase_buf between the lane
  and mon_mux, a design check of samples 1 and 3 at ss on deck l alone, build/exp/lane_tap_pb.tcl,
  not committed): four references 1.461 / -0.575 ps, two 0.259 / -0.652 ps (with a stand-in tap of
  the bench's phase driver: 1.119 / -0.485 and 0.355 / -0.540); the tap delays the lane by its own
  delay, which moved sample 1's first reading below T/4 and its second pair to 92.2 and 32.8 ps
  (errors +1.75, -2.02).
- Fix: the sweep reads a lane against r0 and r0 + 4 (commit 952ca54 on): rtl/mon_sweep.sv,
  model/monitor.py's lane_mean, benches/monitor_spec.tcl's pairs.
