# Interpolator: the segment boundary step, cause and fix

- What: pi_mc at 1bc97cc read DNL 1.39 LSB at tt (2.30 over 30 samples), the steps into and out of
  the first code of each segment (16k) +-1.0 to +-1.4 LSB when the code steps once a cycle
  (docs/failures/2026-12-19-pi-mc-segment-boundary.md). With codes 14 to 18 each held three
  cycles the steps 15 -> 16 and 16 -> 17 were -0.05 and +0.07 LSB: a transient, not the static
  phase.
- Cause: a leg's steering broke before it made from B to A. The B switch (Nsb) was driven by t
  directly and the A switch (Nsa) by the leg's own inverter, so when t fell Nsb let go at once and
  Nsa waited an inverter delay, while the tail pulled its drain down and the idle pair's source
  node floated. At 15 -> 16 fourteen legs move from B to A at once: a one-sided 22.5 mV glitch on
  outp and 2.7 ps on the next edge (from A to B, which made before it broke: 4.6 mV and 0.07 ps).
- Fix (cells/pi_leg.sch): make-before-break both ways: two cross-coupled NAND2 in each leg,
  ga = nand(t, gb) on Nsa and gb = nand(tb, ga) on Nsb, so the switch that takes the current is on
  before the other lets go. +8 devices a leg (128 a lane), static while the code holds; the legs
  stay identical, plain N and C lines. Nominal runs of codes 0 to 18 (design-aid mode, every code,
  2026-12-20): once a cycle the steps 15 -> 16 and 16 -> 17 read +0.19 and -0.26 LSB at ss, +0.48
  and -0.47 at ff; static (code 16 held two cycles, its second measured) -0.28 and +0.21 at ss,
  -0.07 and +0.08 at ff.
- Bench (benches/pi_mc.tcl): the rows read the static figure (the first code of each segment held
  two cycles, its second window measured); the once-a-cycle figure is printed beside it
  (inl_step_ps, dnl_step_lsb).
- Not fixed: the code is not retimed to the lane's own clock (spice/lane.spice says how the code
  reaches the lane and what a retiming would cost). A code change that lands while a selected phase
  switches still moves that edge; pi_mc changes the code 10 ps after the output edge that the
  nominal latency predicts.
- Still failing: with mismatch a static step remains at every boundary. pi_mc at ss (signoff, 4
  samples, 2026-12-20): dnl_lsb 1.39 static (limit 1), from the steps 16k - 1 -> 16k, of the same
  sign at all eight boundaries of a sample (seed 1001: -0.84 to -1.39; seed 1003: +0.83 to +1.12).
  Cause: at a boundary every leg moves from its B pair to its A pair (phase s+1 leaves the B pairs
  for the A pairs), so the mean offset of the 16 A pairs against the 16 B pairs, turned into time
  by the gate nets' slope, is a step there; it is the same step at every boundary because the same
  pairs carry it. Found with the mismatch on some devices only (ss, seed 1001, codes 12 to 20,
  design-aid mode -mcmatch): the leg pairs alone 0.96 LSB, all the legs' devices 1.08, the mux alone
  0.31, the leg tails alone 0.38, every device 1.14. At tt it reads 0.81 LSB (4 samples).
  Fix, not made: even/odd phase multiplexers (an even-phase path and an odd-phase path, each phase
  on the same pairs in both segments it belongs to, the legs' steering reversed in odd segments)
  turn that offset into a slope of 1/16 of it a code; or two parallel devices a pair side (64
  devices a lane) to halve its variance.
- Another find on the way: a design check with codes that jump several LSB in one cycle (0, 8, 14,
  15, 16) read the code after the jump up to 0.9 LSB off at ss (nominal), against 0.03 when every
  code is stepped in turn: the two RC poles remember the previous cycle's mix. `make pi-linearity`
  (every 8th code) is a rough figure for that reason; its header says so.
- Fix made (2026-12-20, after the above): even/odd phase multiplexers (cells/pi_mux.sch: an even
  path E and an odd path O; each leg's A pair on E and B pair on O in every segment, the legs'
  steering reversed in odd segments by the logic, rtl/guphi_pkg.sv lane_legs, and the select in
  Gray code). A boundary now moves one leg, and the select that changes is the idle path's.
  Design-aid runs over codes 12 to 19 and 28 to 35 (nominal and seed 1001, 2026-12-20): the static
  steps into 16 and 32 at most 0.35 LSB at ss, against -0.84 to -1.39 for that seed before. The
  bench's header has the 4-sample runs. The code is retimed too (spice/lane.spice).
- Result: pi_mc, 4 samples (signoff sim, the lane of commit 7ed9015, 2026-12-20): dnl_lsb 0.41 at
  tt, 0.59 at ss, 0.32 at ff (once a cycle 0.32, 0.43, 0.32), against 0.81 and 1.39 at tt and ss
  before; inl_ps 1.55, 2.47, 1.37.
