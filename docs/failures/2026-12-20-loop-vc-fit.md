# The loop bench's closed loop started about 100 ppm off in frequency

- Seen: `signoff sim signoff/guphi.toml loop --corner ss --out build/sim_loop_ss` (2026-12-20, the
  bench of commit 3459065 with ss's PHI0 at -2.5 ps): the ring ran 50 to 120 ppm slow in the first
  reference cycles of the closed loop, fb's error moved from -2.62 ps away from the static error
  first and then 4.2 ps over the locked window (freq_err_ppm 43.8, where the model, started locked
  in frequency, predicts 23 ppm), and the comparison with the model read 69 % (1.27 ps against a
  step of 1.83 ps).
- Cause: the open-loop pair's frequencies were fitted over the last 0.8 ns of each run (about three
  periods of each phase), where the time step's edge scatter of about 0.2 ps leaves about 100 ppm
  of error in each; vc* from the two (12 mV apart, about 40 MHz) was then off by about 0.1 mV, and the
  loop started that far off lock in frequency: a frequency step on top of the phase step, whose slow
  tail the window reads.
- Fix: runs of 3 ns (the first) and at least 2.8 ns (the second), each fitted over its last 2 ns,
  as the bench of 2026-12-19 did (TMEAS = 2 ns), at about one CPU-minute more a corner.
- Result (ss, `signoff sim signoff/guphi.toml loop --corner ss`, 2026-12-20, the 2 ns fits, PHI0
  -1 ps): the transistor trace follows the model started locked in frequency, step_err_pct 7.1 %
  (69 % before), drift over the window -4.66 ps against the model's -4.94 ps; freq_err_ppm 66.7 of
  which the model predicts 61.7 (a step of 4.9 ps pulled in). tt and ff were not run again.
