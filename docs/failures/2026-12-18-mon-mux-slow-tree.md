# Monitor mux: a slow transmission-gate tree makes the reading depend on the spacing

- What: the first mon_mux (rvt, nfin 2: one clocked inverter per input, then three levels of
  transmission gates and one output inverter) took 46 ps (rising) and 53 ps (falling) from input
  to output, with 47 ps edges at the tree's end and 21 ps at the output. With the first XOR (rvt,
  nfin 1 halves) the design check (benches/mon_accuracy.tcl, part acc, tt) read adjacent spacings of
  25.75 ps 4.6 ps low and of 33.25 ps 1.3 ps low: the error changed by about 0.44 ps per ps of
  spacing, so a 3 ps spacing error would be misread by 1.3 ps even against the mean of the pairs.
- Cause: the XOR's output pulse is narrowed when its inputs' edges are slow compared with the pulse,
  and the narrowing grows as the pulse shortens.
- Fix: slvt devices in the mux and XOR, a restoring inverter between selection levels, a two-inverter
  output (nfin 3, then 6) and XOR halves of nfin 2: in design runs of mux and XOR alone the error then
  changed by about 0.01-0.04 ps a ps of spacing over 31-94 ps (tt, ss, ff). The mux then became a
  two-level one for mismatch (2026-12-18-mon-mux-mismatch.md); with it the eight adjacent pairs read
  within 0.19 ps of the transient spacing, against the mean, at tt, ss and ff (no mismatch).
