# The loop bench gives no figures with the wire load doubled

- Seen: `signoff sim signoff/guphi.toml loop --corner C --at cwire=3e-16` at tt, ss and ff (jobs of
  the margins run on 3d69170, 2026-12-19) stopped after the two open-loop runs: "the open-loop runs
  ... put 8 fref at ... V, more than 0.012 V from vc0: the preset is off".
- Cause: the bench's presets (band, pump code, vc0 and PHI0 a corner, benches/loop.tcl) are those of
  the wire as specified. With 0.3 fF on every net the ring runs about 3 % slower (3.875 GHz at tt,
  vc = 0.314 V, against 3.977 GHz), so 8 fref lies about 30 mV above vc0, outside the window
  of the two open-loop runs, and the bench stops by design rather than extrapolate.
- Fix, not yet made: presets found by the bench itself (the band search as the logic makes it, and
  vc0 from a first pair of open-loop runs), or a second preset table for the doubled wire. Until
  then the loop's rows have no margin with the wire doubled (docs/margins.md).
