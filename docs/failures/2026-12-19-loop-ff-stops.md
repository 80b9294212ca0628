# The loop bench's closed-loop runs stop with "timestep too small" at ff

- Seen: in the CI run of 6fb6f1b two of the six closed-loop chunks at ff stopped short (2.9 and
  19.9 ns into their chunk, "trouble with node refin") and ran again from their start at a 3.2 ps
  step; the reruns cost about 1.3 chunks, and the bench did not finish in its 60 minutes
  (2026-12-19-loop-ff-time.md). The same bench run again by hand at ff on 2026-12-19 stopped its
  first chunk at 2.94757 ns the same way: the stops are deterministic.
- What a stop is: the step falls from about 2.6 ps to 5e-24 s in one time point, so Newton's
  iteration fails at every step ngspice tries there, down to steps at which every capacitor's
  companion conductance dwarfs the devices'. The node named (refin, ref1, ref, and once
  xtop.xpll.n0 and n1) is the one whose voltage test failed last, a quiet node in most stops.
- Tried on that stop, each from the state printed at the start of the chunk, 8 ns of ff
  (tclsh harness around the bench's own run_span, 2026-12-19):
  - chgtol 1e-16, trtol 7 (the bench): no stop in 8 ns after the one at 2.95 ns, mean step 2.67 ps,
    224 CPU-s.
  - chgtol 1e-16, trtol 10: 2 stops, mean step 3.26 ps, 215 CPU-s.
  - chgtol 1e-16, trtol 14: 7 stops in the first 4.1 ns.
  - chgtol 2e-16: 5 stops, 262 CPU-s.
  - chgtol 1e-14 (the default): stops every 0.2 to 0.5 ns.
  The stops come more often the longer the steps that the truncation-error test allows.
- The state at the stop is sound: the run from the state printed at 2.94757 ns ran 1 ns and 8 ns
  to the end, its waveforms joining those before the stop (v(vc) to 1 uV, v(ph0) to 1 uV).
- Cause: not found. The named nodes carry no edge at the stop. In every variant the step had to
  be long before Newton failed at a point. The failure repeats when the same deck is run from the
  same start, and it goes away when the run starts again from the state at the last accepted
  point. A start again solves the devices' inner charges anew from the node voltages (the
  operating point with every node held).
- Fix (benches/loop.tcl, run_span): runs 3 and 4 go on from where they stopped. The run writes its
  waveforms and every node's voltage at its last accepted time point, and the rest of the run
  starts from that state, with the reference source's delay shifted by the time reached. A start
  again costs about 16 CPU-s, where a rerun of a 20 ns chunk cost about 10 CPU-minutes. Runs 1
  and 2 start from rest and have no state, so a stop there is still run again at a smaller step.
  The settings stay chgtol 1e-16 and trtol 7: of the variants tried, they cost the least CPU
  counting the starts again.

## In CI the same day

- `bash .ci/run` on a clean clone of 7a4823e: the loop bench at ff ran to its end in about 51
  minutes, its closed-loop run stopping at 35.7, 58.9, 72.9 and 81.4 ns, as in the run by hand.
  It printed every figure (28.9 ppm, -87.9 dBc). signoff voided the run all the same: an ngspice
  error voids a run, and the bench's note of each stop quotes ngspice's "Timestep too small". So
  the rows lock, spur and model_step have no value at ff. signoff is not wrong here: the analysis
  that ngspice stopped did fail, and going on from its last point is the bench's own repair. The
  run ended SIGNOFF FAIL because lock and spur were not on the pending list. They are on it now.
- Tried after that CI run, by hand on a copy (not committed, not in CI): the same bench at ff with
  the maximum step cut from 4 to 3.2 ps. `signoff sim signoff/guphi.toml loop --corner ff`,
  2026-12-19, 15:25-16:10. The closed loop ran its 104 ns in one piece, with no stop, and
  signoff took every figure: lock 28.4 ppm, spur -80.8 dBc, step_err_pct 10.8 %. It cost 44.1 CPU
  minutes, less than the 50.7 at 4 ps with its four stops. The static phase error came out
  3.9 ps, not 7.4 ps: at 4 ps the pump's charge a cycle is not resolved to the last ps of phase,
  so the static error at ff depends on the step.
- Next (not done): the ff preset's maximum step at 3.2 ps in benches/loop.tcl, then a CI run, then
  lock and spur off the pending list if ff holds there. The same question of step applies at tt
  and ss, where the static errors were taken at 5 ps.

2026-12-20: with the monitor idle (mon_en = 0, its mux parked) and the lanes' legs merged, ff was
tried at a 5 ps and a 4 ps step (`signoff sim signoff/guphi.toml loop --corner ff`): the closed loop
stopped once each, at 13.85 ns and at 74.35 ns ("timestep too small", the node named ref and
refin), and signoff voided both runs; the bench's own figures of the 4 ps run (carried on from the
stop) were freq_err_ppm 49.0, step_err_pct 26.3, 60.0 CPU-minutes. So the idle monitor was not the
only place of these stops; ff stays at 3.2 ps.
