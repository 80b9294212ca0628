# From a cold chip the band search counted before vc_pre had settled

- Seen (`tclsh benches/vc_pre_check.tcl -corner C -mode cold -tcold 2.5e-6` on the cell as it was,
  tt, ss, ff and ss with `-cwire 0.3e-15`, 2026-12-23; the mode added that day): from vc = C1 = 0 V
  with pre rising 2 ns in, the pump idle and the filter as drawn, vc came within 5 / 2 / 1 / 0.5 mV
  of the hold value 526 / 770 / 956 / 1142 ns after pre's edge at ss (372 / 554 / 692 / 830 at tt,
  246 / 375 / 473 / 571 at ff), and C1's node within 0.5 mV only after 1726 / 1294 / 922 ns. The
  logic's first count starts 416 ns after vc_pre rises at 500 MHz (STARTUP_CYCLES 192 and
  BAND_SETTLE_CYCLES 16); the mean error of vc over the four trials' count windows was -5.99 /
  -3.27 / -1.78 / -0.97 mV at ss (-2.95 / -1.31 / -0.58 / -0.26 at tt, -0.99 / -0.31 / -0.10 / -0.03
  at ff), and C1 was -6.71 / -1.88 / -0.23 mV off when the search let the loop go. So a cold
  chip's trials could end with band and count outcomes that the model's search never lists, and
  the loop was released from a state the lock time does not read. The wire doubled at ss changed
  nothing (within 0.01 ns and 0.001 mV).
- Cause: the filter's only port was vc (C2 on it, C1 behind R1), so vc_pre held vc and charged C1
  through R1 (R1 C1 180 ns at tt, 238 ns at ss). vc follows C1 to within (vC1 - vref) Ro / (R1 +
  Ro) but C1 takes several R1 C1 to arrive; the wait of 384 ns had been sized on vc's settling
  from the pump window's edge (308 ns at ss), where C1 starts near the preset, not from 0 V.
- Fix (cells/lpf.sch, cells/vc_pre.sch, spice/guphi_pll.spice): lpf's C1 node is a port, vc1, and
  vc_pre drives it from its same reference through a second transmission gate (nmos_lvt and
  pmos_lvt, 24 fins each, gates pre and preb) while pre is high, so C1 charges from the
  reference directly. With pre high neither switch carries DC, so the hold value is unchanged
  (0.324938 / 0.309993 / 0.337377 V at tt / ss / ff). The wait is unchanged (STARTUP_CYCLES 192).
  Benches name the net vc1 in a deck of the cells and xtop.xpll.vc1 in guphi_top.
- Check (`tclsh benches/vc_pre_check.tcl -corner C` on the mended cell, tt, ss, ff and ss with
  `-cwire 0.3e-15`, 2026-12-23): from cold, vc within 5 / 2 / 1 / 0.5 mV by 148 / 182 / 208 / 234
  ns at ss (97 / 120 / 136 / 153 at tt, 60 / 74 / 84 / 95 at ff), C1's node within 0.5 mV by 251 /
  164 / 101 ns at ss / tt / ff: 165 ns before the first count at 500 MHz, 119 ns at 562.5 MHz. The
  mean error over the four count windows is within 0.0022 mV at every corner (ss, the first: vc
  -0.0015, C1 -0.0022 mV; the rest the bench's floor of 0.0002 to 0.0004 mV), which moves a count by
  under 1.4e-4 of one (model/lock_time.py): the counts are those at the preset. The wire doubled
  at ss: the same within 0.01 ns and 0.0001 mV. With pre low, the second switch adds its leakage
  (the worst into vc and vc1 together -0.253 nA at ss at 0.45 V, -0.169 before; a static phase
  error of -0.034 ps at 15 uA, -0.046 at the pump's least, 11 uA) and its channel charge
  (turn-off 0.48 fC at ss, a step of 0.014 mV; turn-on -0.86 fC, -0.025 mV): negligible in the
  locked loop. The switch's size: C1 within 0.5 mV at ss by 326 ns with 12 fins, 251 with 24, 211
  with 48 (the cold mode on copies of the netlist, 2026-12-23).
- The model's lock time (model/lock_time.py) now raises if the wait to the first count at the
  fastest reference does not cover the measured cold settling, so lock_us is the time from a cold
  start.
