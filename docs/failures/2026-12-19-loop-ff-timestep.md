# The loop bench stops at ff with a 5 ps maximum step

- Seen: `bash .ci/run` on a clean clone (2026-12-19): the loop bench's pre-run at ff (0.735 V, 0 C)
  aborted at 0.678 ns, "Timestep too small ... trouble with node refin"; tt and ss ran on.
- Tried, on that pre-run deck alone (3 reference cycles from rest), each once: a 2 fF pin and the
  wire load on refin, 20 fF there, a 200 ohm source, 2 fF more on the driver's inner node: the same
  stop at the same time, so refin is not the cause, only the node ngspice names. Gear: stops at
  1.16 ns. xmu = 0.4: stops at 1.43 ns (ref1). Maximum step 4 ps: stops at 1.68 ns. Maximum step
  2.5 ps and 1 ps: the 6 ns ran to the end.
- Cause: not found yet. Something in the start from rest at the fast corner needs a step under 4 ps
  near 0.7 ns; a whole loop run at 2.5 ps would take about twice the typical corner's 60 minutes,
  past what CI allows.
- Fix: open. The rows lock and spur, which need ff, stay in signoff/pending. Next: find the node
  that moves at 0.68 ns (a start from rest of each block alone at ff), or start the run from a
  transient's saved state at a finer step.

## Later the same day

- The loop bench no longer starts from rest: three short open-loop runs (from rest, control voltage
  held) find the lock voltage and hand their state to the closed loop, which runs in chunks of 10
  reference cycles, each from the state at the end of the one before. With `chgtol = 1e-16` and a
  4 ps maximum step at ff the open-loop runs from rest reach their end
  (2026-12-19-loop-timestep-chgtol.md).
- The stops remain at ff in the closed loop: in the CI run of 6fb6f1b two of its chunks stopped
  (at 2.9 and 19.9 ns into the chunk, "trouble with node refin") and ran again at a 3.2 ps step,
  and the bench did not finish in its 60 minutes (2026-12-19-loop-ff-time.md). The cause is still
  open.
