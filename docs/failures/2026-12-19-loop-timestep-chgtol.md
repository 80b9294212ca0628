# The loop decks stop with "timestep too small" at quiet nodes

- Seen (plain ngspice on the loop bench's decks, 2026-12-19, trap, maximum step 5 ps, 2 ns runs):
  the closed-loop run started from the carried state at tt stopped at 0.296 ns, "Timestep too
  small ... trouble with node ref"; the open-loop run from rest at ff (band 12, vc held at
  0.325 V) stopped at 23 ps ("trouble with node xtop.ipi0"). The named nodes were always quiet ones
  held at a rail or near 0 V: the reference driver's refin, ref1, ref, the pfd's uq, ux and up, a
  lane's tail reference. The same node list appeared in the earlier ff stop at 0.68 ns
  (2026-12-19-loop-ff-timestep.md).
- Tried, each once on the tt deck (stop time in brackets): vntol 1e-5 (1.43 ns), reltol 1e-4
  (1.18 ns), 0.15 fF more on refin and ref (0.296 ns), rshunt 1e12 (0.296 ns), abstol 1e-10
  (1.43 ns), 1e-9 (1.90 ns), 1e-8 (0.296 ns), itl4 50 (0.296 ns), trtol 1 (0.296 ns), gmin 1e-10
  (0.296 ns), chgtol 1e-15 (1.18 ns), Gear order 2 (0.78 ns), a 200 fF pad capacitance on refin
  (1.77 ns). chgtol 1e-16 ran the 2 ns to the end, and 4 ns and 6 ns from the same state; with a
  200 fF pad as well it also ran 2 ns. At ff from rest, chgtol 1e-16 ran 3 ns to the end (with the
  200 fF pad as well it stopped at 0.86 ns, so the pad is not part of the fix).
- Cause: not pinned down. The stops move with every option that changes the step sequence, and
  the named nodes carry no edge at the time of the stop, so the node named is where Newton's
  convergence test failed, not a node that moves. chgtol is the charge floor of the truncation-error
  test: at 1e-16 the step follows the small charges of these nodes more closely (about 3.3 ps mean
  step instead of 4.7 ps over the same 2 ns), and no run since has stopped.
- Fix: every run of the loop bench sets `.option chgtol=1e-16` (benches/loop.tcl). The cost was
  20 to 21 CPU-seconds a simulated ns for the whole guphi_top, the same as the runs at the default
  that did not stop. Open: the cause; a stop at another corner or time is still possible, and the
  bench fails then (it does not retry).
