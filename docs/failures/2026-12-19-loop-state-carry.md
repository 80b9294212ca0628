# The loop's carried state was ignored, and the closed loop found no operating point

- Seen: the first closed-loop run started from the state of the open-loop run at lock (tt,
  2026-12-19) printed "Warning : IC on non-existent node - v(b0, ignored" for every node, then
  "Starting dynamic gmin stepping", "The operating point could not be simulated successfully" and
  NaN on every node.
- Cause: ngspice's ASCII raw file names node voltages `v(b0)`, `v(xtop.xpll.n0)`; the state reader
  kept those names, so the deck's `.ic v(v(b0))=...` named no node. With no node held, the operating
  point of the whole deck is the one that does not converge (a ring of four inverting stages has no
  DC solution near its running state: 2026-12-18-loop-ring-ic-op.md).
- Fix: the state reader stripped the `v( )`, and the loop bench fails on any "IC on non-existent
  node" line. With every one of the 821 nodes held, the operating point converges at once and the
  closed loop starts where the open-loop run ended. (The raw file went later, for another reason:
  the run that wrote it needed a long print step, with which the ff chunks stopped short. The bench
  now takes the node list from ngspice's `display` in its first run, measure::node_names, and each
  run prints every node's voltage at its last point, measure::printed_state; tests/cases/loop_state.txt
  has both as ngspice writes them.)
