# Interpolator: the lane clock stops toggling at ss (too little gain before the slicer)

- What: pi_mc at ss (signoff, 1bc97cc) stopped at its second sample (seed 1002): no rising edge of
  out in a window ("missing edge"). The chain measured at 1bc97cc: pi_out's input fp - fn swings
  +-85 mV (+-77 mV mid-segment) into one mirror-loaded amplifier of gain about 1.2, whose output o1
  goes straight into an inverter. At ss, seed 1002, out's high pulse was 42 ps at code 0 (nominal
  118.6 ps) and shrank about 5 ps a code; at code 6 out peaked at 0.33 V and stopped toggling. The
  mismatch of pi_out's 14 devices alone did the same. With ibn from the transistor bias cell
  (15.3 uA at ss) the sample lost its edges from code 3.
- Cause: the amplifier's input-referred offset (DC, 30 seeded samples of 15 mV a device: sigma
  27 mV, one sample in 30 with no crossing at all) is a third of the input swing, and with a gain
  of 1.2 o1's swing is not much larger than the spread of the inverter's trip point against o1's
  levels. The offset also moves the two crossings of fp - fn in opposite directions (2.4 mV/ps:
  15 mV is 6 ps an edge), so the high pulse shrinks until the inverter no longer switches.
- Fix (cells/pi_out.sch): two resistor-loaded differential stages before the mirror amplifier
  (stage 1 four nmos_slvt nfin 2 in parallel a side, stage 2 two; 10k x rscale loads; tails nfin 2
  on ibn). Differential gain to the preamplifier's output 7.1 / 4.6 / 8.1 (tt / ss / ff), to o1 43
  / 23 / 48; both of o1's edges come from the differential crossing through the mirror. Input-
  referred offset (the same 30 samples) sigma 11.5 / 13.4 / 10.7 mV, largest 31 mV. +14 devices,
  +74 uA at tt (0.05 mW) a lane. Checked in transients: seed 1002 at ss (codes 0 to 8, 15 to 17)
  now toggles every window with a least high pulse of 109 ps (0.44 T); the pi_mc runs of the
  bench's report (benches/pi_mc.tcl) check every window of every sample for one rising edge and a
  high pulse of at least 0.4 T, and fail on any that has not.
- Also mended: the header said out rises as fp - fn rises; out falls as fp - fn rises (its rising
  edge follows the phases' falling edges), as the bench's latency chain had found.
