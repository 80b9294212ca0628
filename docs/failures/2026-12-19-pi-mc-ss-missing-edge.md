# pi_mc at ss: a sample's output edge falls outside its window

- Seen: `signoff sim signoff/guphi.toml pi_mc --corner ss` (2026-12-19, 4 samples on two workers)
  stopped: "pi_mc::nearest_edges: window 6: no out edge within 62.5 ps of 2.7987 ns (nearest
  2.5994 ns)", in the second sample (seed 1002). Sample 1 at ss measured (INL 1.45 ps, DNL
  0.90 LSB); samples 1 to 4 at tt and ff measured.
- What is known: the bench places each code change 10 ps after the output's rising edge that the
  nominal latency (its run without mismatch: 266 ps at ss, 234 ps at tt) predicts, and measures
  each window's edge within T/4 of that prediction. Mismatch moves a sample's latency: its edges
  came up to 35.8 ps later than predicted at tt (edge_late_ps), so a code can change 25 ps before
  the edge it should follow.
- Likely cause (not yet tested by a run): at ss the chain is slower and one sample's edges fall
  later still, the code change reaches the mixer before the crossing of that cycle, and the edge
  of window 6 is lost or moved by more than T/4.
- Fix, not yet made: each sample's own latency from a short run of that sample before its code
  sweep (about 6 % more cost), so that every change follows its own edge. Until then the rows
  pi_inl and pi_dnl have no value at ss (signoff/pending).
