# The step comparison misses at ss: the closed loop starts with a frequency error

- Seen: the loop bench's step_err_pct (model against transistors on the reference phase step, over
  the 12 settling cycles, as a share of the step; limit 20 %), `signoff sim signoff/guphi.toml loop
  --corner C` on the tree of 2026-12-19 (commit 8a2f8a5 with the band table's codes and the pump
  deck's rshunt that followed): tt 19.6 % (step 4.0 ps pulled in), ss 73.2 % (step 2.7 ps), ff
  346 % (step -0.4 ps: the static phase error, +7.4 ps at the band table's code 3, all but equals
  PHI0 = 7 ps, so there is almost no step to compare).
- What the traces show (step_compare.csv): at ss the model's error falls from 2.74 ps from the
  first cycle on, and the transistor loop's error rises from 0.52 to 1.39 ps over the first
  7 cycles before it falls. The difference grows to 2.0 ps by the tenth cycle. At tt the
  transistor trace follows the model's decay 0.5 to 0.8 ps behind from the fourth cycle, with a
  cycle-to-cycle wiggle of about +-0.2 ps on top.
- Cause (read from the traces and the open-loop runs, not yet tested by a run that removes it): the
  closed loop does not start frequency-locked. vc* comes from the mean frequency of ph0 over the
  last 1.5 ns (6 periods) of two 3 ns open-loop runs. Their periods scatter by about +-0.2 ps from
  cycle to cycle at the 5 ps maximum step, and at ss they still creep by about 0.3 ps over the
  window (ss, loop_open1: 250.2 to 251.2 ps). That leaves vc* uncertain by about 100 ppm of
  frequency, and the ss trace's first cycles rise at about 0.3 ps a cycle (150 ppm). The model
  starts with no frequency error, so it does not have this ramp. The step at ss was small
  (2.7 ps): the loop's static phase error moved to -2.2 ps with the pump code 6 of the band table
  (it was -5.3 ps at code 7), so PHI0 = 1 ps no longer gives a 6 ps step.
- A check of the cause, by analysis only (it changes nothing in the bench). The model was started
  with vc and C1's node both off lock by dv, and dv was chosen for the least gap on the same
  12 cycles (a scan of 5 uV steps, the bench's own measured Icp, Kvco and filter). The result, per
  corner: dv = -45 / -160 / -130 uV (-39 / -129 / -103 ppm of frequency) at tt / ss / ff, and the
  largest gap falls to 0.25 / 0.22 / 0.38 ps. So the model's loop dynamics agree with the
  transistors once the start's frequency error is in. The error has the same sign at every corner:
  the closed loop starts slower than the open-loop estimate of vc* says. That fits the creep of
  the period within the open-loop windows (the ring from rest still slowing at 1.5 to 3 ns), a
  bias rather than scatter.
- Attempt 1 (this): the comparison as built, met at tt, missed at ss and ff.
- Attempt 2, at ff only, by hand on a copy (not committed, not in CI): the maximum step at ff cut
  from 4 to 3.2 ps (2026-12-19-loop-ff-stops.md). The static error moved to 3.9 ps, the step
  pulled in was 3.5 ps, and step_err_pct came out 10.8 %: met at ff in that run.
- Next: a step of 6 to 10 ps at every corner, with PHI0 set again from the static errors at the
  band table's codes (tt 6.1 ps, ss -2.2 ps, ff +7.4 ps); and a start that is frequency-locked:
  the open-loop runs chained (run 2 from run 1's state, run 3 from run 2's), so that the frequency
  windows come after the ring has settled from rest, with vc* from all eight phases' edges. That
  changes the bench's cost, which the budget must hold.
- Attempt 3 (benches/loop.tcl, 2026-12-19 evening): the creep of the open-loop ring found and
  removed at its cause, the band bank's floating nodes, which started at 0 V and slowed the ring by
  about 250 ppm over 6 ns (2026-12-19-loop-bank-node-creep.md); vc* from all eight phases' edges over
  the last 2 ns of runs 1 and 2 (measure::fit_freq); PHI0 set for a step of about 9 ps from the
  static errors at the band table's codes (tt 15, ss 7, ff 13 ps). First run, `signoff sim
  signoff/guphi.toml loop --corner ss`: step applied 6.82 ps, static error -7.86 ps (so 14.7 ps
  pulled in), step_err_pct 2.15 % (met); lock 64.5 ppm, spur -73.2 dBc. The static error at ss moved
  from -2.2 to -7.9 ps with the new start, so the step came out larger than aimed. tt and ff: the
  CI run of the same bench (README).
