# Monitor: DC operating point fails at the fast corner (0 C) and with a stopped clock high

- What: (1) a deck of mon_ring (with mon_flop as its load) found no operating point at ff (0.735 V,
  0 C) with ngspice's default gmin: gmin stepping, source stepping and the transient operating point
  all failed. Removing any one wire-load capacitor made it converge, so the failure is numerical, not a
  missing DC path. At 25 C the same deck converged. (2) The whole monitor deck failed its operating
  point at tt while the ring's output stopped high: the StrongARM flop then sat in its evaluation
  phase, a latch at DC.
- Cause: (1) leakage currents at 0 C are of the order of gmin (1e-12 S times the supply), which
  disturbs Newton's steps in long chains of off stacks; (2) a regenerative latch at DC.
- Fix: (1) the design check's decks set `.option gmin=1e-15`; every monitor deck then converged at
  tt, ss and ff. Any deck that holds mon_ring at the ff corner may need the same. (2) mon_ring's buffer
  is taken from the fourth stage so that a stopped ring holds clk low, the flop's precharge phase.
