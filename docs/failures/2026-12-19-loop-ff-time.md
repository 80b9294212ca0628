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
