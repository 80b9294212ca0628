# The loop bench at ff does not finish in its 60 minutes

- Seen: `bash .ci/run` on a clean clone of 6fb6f1b (2026-12-19): signoff stopped the loop bench at
  ff after 60 minutes ("had not finished after 60 minutes"), in its fifth chunk of six; tt finished
  in 51.8 CPU minutes, ss in 35.9. The rows lock and spur have no value at ff.
- Cause: cost, twice over. At ff the whole deck (1721 transistors) takes about 27 to 30 CPU-seconds
  a simulated ns against about 20 to 27 at tt and 17 to 20 at ss, because the truncation-error test
  holds its step near 2.7 ps (tt 3.3 ps, ss 4.3 ps; the cost a time point is the same, about 72 ms).
  And two chunks stopped short ("timestep too small") and ran again from their start at a 3.2 ps
  step, which cost about 1.3 chunks more. The bench needs about 113 ns of simulation a corner.
- Tried: a 5 ps maximum step at ff (the step the test allows is smaller anyway: the same cost), the
  default chgtol and 1e-15 (stops within 0.4 ns), Gear order 2, xmu 0.45, vntol, abstol, reltol,
  gmin, rshunt, itl4, KLU, pivot tolerances (each stopped, most at the same time point,
  2026-12-19-loop-timestep-chgtol.md).
- Fix: open. Next: a shorter settling phase once the filter's zero moves nearer the crossover (the
  tail of its slow real pole sets how long the step takes to settle), fewer stops (the cause of the
  stops), or a deck of fewer devices for the settling phase.

## Again on 2026-12-19, evening: over 60 minutes at tt and ff on this machine

- Seen: `signoff sim signoff/guphi.toml loop --corner C` at tt, ss and ff side by side, beside
  6 to 10 other ngspice runs (the mismatch benches being built): signoff stopped tt and ff after
  60 minutes, at about 68 ns of the closed loop's 104; ss ended in 51.5 CPU minutes (32.0 in the CI
  run of ee285d8). The closed loop ran at 37 to 41 CPU-s a simulated ns, against about 20 in that
  CI run: the same deck, a slower machine under a fuller load (the model bench, too, took 7 to 10
  CPU minutes a corner against 4 to 6).
- Cause: cost per ns on this machine; the bench's 113 ns are already what its figures need (40
  locked cycles, 12 to settle, three short open-loop runs).
- What was done: the loop's time-out (`minutes` in signoff/guphi.toml) raised from 60 to 120, so
  that its figures are judged, and the benches stand longest first so that signoff starts the loop
  first. The budget's aim of no job over 60 minutes is missed by the loop bench on this machine;
  the README's cost table gives the CI run's figures.
- Next: fewer devices in the settling phase, or a step comparison and a locked window run side by
  side from the same state (two workers, about 80 % of the wall time).
