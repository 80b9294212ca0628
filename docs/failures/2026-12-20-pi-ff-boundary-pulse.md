# Interpolator: at ff the first window of a segment has a short high pulse

- What: pi_mc at ff (signoff sim signoff/guphi.toml pi_mc --corner ff, 4 samples, commit ee4e341,
  2026-12-20, 03:36-03:56 UTC) failed as a circuit failure: sample 1 (seed 1001), window 101 (code
  95), high pulse 97.7 ps, less than 0.4 T = 100 ps. That pulse starts at window 101's rising edge,
  and the code steps 95 -> 96 10 ps later, inside it. Samples 2 to 4 passed (least high pulses 105.2, 103.3, 101.4 ps).
- The pulses (out's crossings of vdd/2 in the runs' wrdata files): every other high pulse is about 125 ps at ff; only the
  pulses during which the code crosses a segment boundary (15 -> 16, 31 -> 32, ..., 127 -> 0) are
  short, 97.7 to 117 ps at ff, and shorter into the odd segments (s = 1, 3, 5, 7: 97.7 to 108 ps)
  than into the even ones; at tt the same pulses are 113 to 114 ps against 125.
- Cause: the code is not retimed to the lane's clock. pi_mc changes it 10 ps after the output's
  rising edge that the nominal latency predicts; at a boundary the select s changes, and the mux's
  new selection reaches the gate nets while the falling-output process of that cycle (the selected
  phases' rising edges) is passing through the mixer, so out falls early. At ff the latency (213
  ps) puts the change nearer those edges than at tt (236 ps) or ss (263 ps).
- Fix, not made: retime the code (lane's s and t lines) to a clock placed so that a change reaches
  the mixer between the two edge processes of a cycle (spice/lane.spice states the cost), or make a
  boundary move less (even/odd multiplexers, docs/failures/2026-12-20-pi-segment-boundary.md).
  A lever, not adopted (one run only): the slicer's first inverter with a lower trip point (Nx1p
  nfin 2 in place of 3) gave a least high pulse of 105.3 ps for the same sample at ff over codes 88
  to 100 (design-aid mode, 2026-12-20), against 97.7 ps in the full run with nfin 3; it is not
  checked at tt and ss, and it would hide the transient rather than remove it.
- Fix made (2026-12-20, after the note above): the code is retimed in the lane (spice/lane.spice:
  19 pi_ret latches opened by pi_pulse at the rising edge of the later selected phase, so the code
  lands while both selected phases are static), and the even/odd multiplexer (cells/pi_mux.sch)
  makes a boundary move one leg. The bench drives the code from PWL sources behind 1 kohm, 70 ps
  before the previous window's output edge; the retiming decides when it lands. Design-aid run
  (ff, codes 12 to 19 and 28 to 35, nominal and seed 1001, 2026-12-20): least high pulse 123.0 ps
  nominal and 137.8 ps for seed 1001, against 97.7 ps. The bench's header has the 4-sample runs.
- Result: pi_mc at ff, 4 samples (signoff sim signoff/guphi.toml pi_mc --corner ff, the lane of
  commit 7ed9015, 2026-12-20): no circuit failure, least high pulse 119.4 ps; inl_ps 1.37, dnl_lsb
  0.32 (once a cycle 1.32, 0.32).
