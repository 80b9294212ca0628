# The closed loop found no operating point with the ring held by .ic

- Seen: a first deck of guphi_pll (transistors, typical corner) with `.ic` on the eight ring nodes,
  the control voltage and the filter's inner node, and no `uic`, stopped at once: "Transient op
  failed, timestep too small", "The operating point could not be simulated successfully".
- Cause: the ring's fixed state (alternate nodes high and low) is not a DC solution of four
  inverting stages in a loop; with every ring node held by `.ic`, the operating-point solver has
  to reconcile held nodes that the stages drive the other way, and it does not converge.
- Fix: start from rest with `uic`: the supply is on at once, the nodes named in `.ic` (the filter
  at vc0, the ring in its fixed state) start there and all others at 0 V. The ring starts from the
  fixed state in the first stage delay and the bias block comes up within a few nanoseconds; the
  loop bench's pre-run times fb's first edges from this start.
