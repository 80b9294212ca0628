# The loop's open-loop runs from rest: the ring keeps slowing for tens of ns

- Seen: the closed loop started 40 to 130 ppm slow of 8 fref (docs/failures/2026-12-19-loop-step-
  model-start.md), although its vc* came from the bench's own open-loop runs. The loop bench's run 1
  run for 12 ns in place of 3 ns (a copy of the bench, `signoff sim signoff/guphi.toml loop`,
  2026-12-19): fb's periods (8 ring periods) at ss read 2007.51, 2007.58, 2007.97, 2008.06 ps from
  2 to 10 ns, a slowing of about 250 ppm over 6 ns and still going; at tt the period from 2 to 4 ns
  was 0.35 ps (170 ppm) shorter than the later ones, which then held within +-0.04 ps.
- Found with every node's voltage written from 3 to 12 ns of the ss run (one ascii raw file, means
  and spreads over windows of 2 ns): among the nodes of the ring, only the band bank's nodes under
  an off switch moved, each by about +35 mV from 4 to 11 ns (x3.swp1 mean 0.167 V at 3-4 ns,
  0.209 V at 11-12 ns), their lowest point in a cycle rising from -0.149 to -0.107 V, about 0.70 of
  the way a 2 ns window, a time constant near 6 ns. The matching nodes on the other output
  (swn1..3, whose output started high) sat at their steady state from the start: lowest point
  -0.006 to -0.010 V, mean 0.31 V, moving by under 2 mV a window.
- Cause: the node between a bank capacitor and its off switch (cells/ring_stage.sch) floats on the
  capacitor. In the ring's steady state the switch's reverse conduction clamps its lowest point, at
  the bottom of its output's swing, to about 0 V, so it follows its output with the capacitor all
  but uncharged. From rest (uic, every node at 0 V) a node whose output starts low is pushed about
  0.15 V below ground at the output's first fall, and only the switch's subthreshold current brings
  it back, over tens of ns. The switch's junction charge with it moves the output's load a little:
  the ring slows as the nodes come back. A chip powered up long before lock has them at steady state.
- Fix (benches/loop.tcl, write_deck): from rest, each bank node starts at its output's voltage when
  its switch is off (the steady state: the capacitor uncharged) and at 0 V when it is on. The same
  12 ns run at ss then read fb's periods 2008.00, 2008.10, 2008.05, 2007.91 ps: flat within
  +-0.1 ps, the scatter of the edges at a 5 ps step. The frequency of runs 1 and 2 is now fitted to
  all eight phases' edges over their last 2 ns (measure::fit_freq) in place of ph0's two end edges
  over 1.5 ns.
- The vco and model benches measure from rest over a few ns as well; there the slowing is under
  0.03 % of frequency, below what their rows read, and they are left as they are.
