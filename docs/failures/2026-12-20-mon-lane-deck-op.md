# The monitor bench's lane deck found no operating point

- Seen: `signoff sim signoff/guphi.toml monitor --corner ss --out build/sim_mon_ss` (2026-12-20)
  stopped at sample 3 (seed 3003, lane 0 at code 16): in deck l (spice/monitor.spice, the real
  lane and its bias cell, every device with its mismatch) ngspice's transient operating point
  failed: dynamic and true gmin stepping and source stepping all failed, "timestep too small".
  Samples 1 and 2 and deck s of sample 3 had run. Earlier, at tt, the first lane deck failed the
  same way, with or without its mismatch, while its pulse sources all started at 0 V; rshunt =
  1e10 and gmin = 1e-12 did not help (an op-only copy of the deck, 120 s limit).
- Cause, as far as found: the lane at DC. With every phase at the same level the mixer's inputs are
  balanced and pi_out's amplifier and inverters sit at their high-gain balance point, which the
  monitor's multiplexer and XOR then see; a point of that kind is where Newton's method wanders.
  Starting each phase source at the level its waveform has at t = 0 (four high, four low) cured
  the tt deck; the ss deck of sample 3 still failed.
- Fix: a deck whose operating point is not found is run again from zero (`tran ... uic`): the
  supplies and sources are there from t = 0 and the circuit starts up within the first cycles (3
  periods before the first lane pair; the bias cell has no start-up loop, its resistor conducts
  as soon as vdd is up). The bench prints a note when it does so. The ss run was not repeated
  with the fix in this session.
