# The oscillator's range rows hold under 10 % margin at the corners' ends

- Seen: vco_high (at least 4.5 GHz) reads 4.83 GHz at ss, 7 % above its limit, and vco_low (at most
  3.5 GHz) reads 3.27 GHz at ff, 7 % under its limit, with the wire load as specified (the CI runs
  of 2026-12-19); with the wire load doubled both move as docs/margins.md gives.
- Cause: the ring's range is set by the ratio of its band bank (2.3 to 18.4 fF, four bits) to its
  fixed load (9 fF a side) and by the starved share of each band (about 16 % of its frequency), in
  cells/ring_stage.sch. Over the corners the whole ladder moves by about 1.8 in frequency (band 0 at
  4.83 GHz at ss, 8.70 GHz at ff), while the span that the sixteen bands cover at one corner is
  2.9 times: the ends of the ladder leave only 7 % beyond 3.5 and 4.5 GHz at the opposite corners.
  More wire on every net slows every band alike, which eats into vco_high at ss and gives to
  vco_low at ff.
- Tried: nothing in the circuit yet; this note records the analysis. A wider ladder needs a smaller
  fixed load (a faster band 0 at ss) and a fifth bank bit or a larger bank (a slower band 15 at ff);
  either moves every band's frequency and oscillator gain, so the band table, the loop's presets,
  the vco, model, loop and ring_mc benches would all be run again at the three corners.
- Cost of the fix, estimated from the load ratio and not simulated: a fixed load of 7 fF in place of 9 fF would raise band 0 by roughly 8 %
  and the ring's power by a few percent; a fifth bit would add two switches and two capacitors a side in
  each of the four stages.
- With the wire load doubled (the margins run of 3d69170, 2026-12-19, docs/margins.md): vco_high
  4.584 GHz at ss (1.9 %), vco_low 3.225 GHz at ff (7.9 %). Range headroom: the tuning holds down
  to k = 0.932 of the schematic's speed at ss (0.982 with the wire doubled) and up to 1.072 at ff
  (1.085): the bands absorb about 7 % of a slower ring, against the 0.45 to 0.8 that an extracted
  ring runs at on kits that draw it.
