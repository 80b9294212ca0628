# The monitor bench's aperture search fails with the wire load doubled

- Seen: `signoff sim signoff/guphi.toml monitor --corner C --at cwire=3e-16` at tt and ss (ff ran)
  (2026-12-19, jobs of the margins run on commit 3d69170) stopped in the part aper: "no single
  sampling instant for falling d (step 0.15 ps)". mon_ring ran (0.893 GHz at tt against 0.919 GHz
  with the wire as specified); no reading was made. With the wire as specified the same bench met
  the row at every corner in the CI run of the same commit.
- What the check is (benches/monitor.tcl, aper_pass): the XOR's output edge is stepped against the
  flop's clock edge, one cycle a step; sorted by arrival, the flop's decisions must change exactly
  once, from the value of an edge that came in time to the other. A coarse pass of 2 ps steps finds
  the instant, a fine pass of 0.15 ps steps about it measures it.
- Cause: not found yet. Either the fine pass's window, placed from the coarse pass, did not hold
  the instant once the heavier wire moved the XOR's and the clock buffer's delays, or the decisions
  changed more than once near the instant (a flop resolving slowly, where the sampled edge is as
  near as 0.15 ps). Both are read from the run's aper.dat, which was not examined in this session.
- Fix, not yet made: print the decisions against arrival when the check fails, then widen the fine
  window to the coarse pass's bracket or take the median of the flips, whichever the data shows.
  The monitor's margin with the wire doubled has no value until then (docs/margins.md).
