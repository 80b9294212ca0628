# mon_q's capture on mon_clk's falling edge was a hold race

- Seen: mon_flop without a latch (23 devices, 2026-12-20) held its decision on q only while mon_clk
  (sclk) was high and returned q to 0 after sclk fell, and rtl/mon_count.sv takes mon_q on
  mon_clk's falling edge. In transistors (mon_ring clocking mon_flop, q loaded by a kit flop's D
  pin and its wire) q stayed valid only 26.5, 35.1 and 49.1 ps after sclk fell at ff, tt and ss.
  Against that, the kit's flops need 13 to 20 ps of hold behind their clock inverter, and a clock
  tree over mon_count's flops adds an estimated 70 to 152 ps of insertion delay: with q's return
  to 0 timed as a change launched by the falling edge, the capture's hold slack came to -62 ps
  (fast) and -138 ps (slow). Routed so, the counter would have taken q after its return to 0 and
  read every sample 0. (These figures are the estimate of 2026-12-20 that found the race, not a
  run of the routed logic: the flow is not built. No check of the project covered that path.)
  The monitor bench's part qwin (below) on the flop without the latch (a copy of the tree of
  9da9969 with this bench, `MON_PARTS="ring aper qwin" signoff sim signoff/guphi.toml monitor
  --corner tt`, 2026-12-20) saw q leave its high level (past 10 % of vdd) 27.5 ps after sclk fell,
  in each of its 13 decisions of 1, and settle 60.1 ps after the rise (far arrivals).
- Cause: the flop's memory fix (docs/failures/2026-12-20-mon-flop-memory.md) took away the latch
  that had held q through the low phase, and the logic kept its capture on the edge at which the
  flop starts its precharge, so the capture's hold rested on the flop's own return delay (four
  gate delays) against the logic's clock insertion delay and hold time.
- Fix: a hold latch inside mon_flop, after its output inverters (cells/mon_flop.sch, 37 devices,
  was 23): qfb = NOT qf (the flop's last inverter output), a transmission gate from qfb to x on
  while sclk is high, q = NOT x, and a clocked inverter from q back to x on while sclk is low, on a
  local clock of two inverters (the latch's only load on sclk is one inverter's input). q now takes
  each decision shortly after sclk rises and holds it until shortly after the next rise; the logic
  keeps its falling-edge capture, with about half a period of setup and half a period of hold. The
  latch sits inside mon_flop so that every bench that checks the flop checks the latch with it.
- The latch keeps the flop free of memory of its last decision (the specification's bench, part
  thr, 13 steps: `MON_BENCH=spec MON_PARTS="ring thr" signoff sim signoff/guphi.toml monitor
  --corner C --out build/signoff/thr_C`, 2026-12-20): flop_memory_ps 0.005 (tt), 0.012 (ss), 0.008
  (ff), against 0.0045, 0.0135, 0.0035 without it; the bound is 0.1 ps.
- The window measured (benches/monitor.tcl, part qwin: mon_ring clocking mon_flop on mon_xor's
  y - yb, q loaded by 0.6 fF and its wire; `MON_PARTS="ring aper qwin" signoff sim
  signoff/guphi.toml monitor --corner C --out build/signoff/qw_C`, 2026-12-20; ps after sclk's edge
  at vdd/2, a change is q's first departure past 10 % of vdd, a settle its last arrival within 10 %
  of vdd of its new level):

  | corner | f_mon GHz | high phase | after the rise: first change | settle, far arrivals | settle, arrivals near the instant | after the fall: first change | low-phase excursion |
  |---|---|---|---|---|---|---|---|
  | tt | 0.9191 | 514.1 | 24.2 | 83.1 | 130.9 | 598.1 | 2.7 mV |
  | ss | 0.6009 | 783.8 | 34.5 | 120.8 | 158.0 | 914.9 | 2.1 mV |
  | ff | 1.3434 | 351.8 | 17.9 | 60.7 | 119.6 | 410.5 | 3.7 mV |

  The first change after a rise is q's dip through the precharged 0 when a 1 follows a 1 (to
  0.14 V at tt) or a 1 turning to 0, as soon as the gate opens; a 0 turning to 1 comes later
  (the decision through qf). After a fall q does not change until the next rise's first change.
  Arrivals near the sampling instant resolve later without bound (the sense amplifier's
  regeneration); the near column is the latest of arrivals 0.3 to 3 ps from it.

  So q is stable from about the high phase less its settle before the falling edge (431, 663 and
  291 ps at tt, ss, ff for far arrivals; 383, 626 and 232 ps for the near ones) to 598, 915 and 410
  ps after it: the capture's hold no longer rests on the flop's return, only on the next rise's
  first change (18 to 35 ps after it) against the logic's clock insertion delay and hold time.
- Effect elsewhere (2026-12-20, the circuit of ee19865): mon_ring's frequency is the same to four
  digits (0.9191, 0.6009, 1.3434 GHz at tt, ss, ff: the latch's one inverter on sclk loads the
  ring's output buffer, not its stages); the monitor bench (`signoff sim signoff/guphi.toml monitor
  --corner C --out build/signoff/mon_C`) reads err_ps 0.168, 0.407, 0.188 ps (0.183, 0.416, 0.195
  without the latch); the flop's aperture offset at ss grew from 0.155 to 0.310 ps (a common
  offset, taken off). The loop bench with the monitor idle (`signoff sim signoff/guphi.toml loop
  --corner C --out build/signoff/loop_C`, the three corners side by side at their preset steps of
  4, 5 and 3 ps, 923 devices) ran every corner to its end with no stop: freq_err_ppm 84.76, 49.43,
  83.58; spur_dbc -77.51, -77.36, -80.43; power_mw 2.008, 1.441, 2.734 (unchanged to four digits);
  step_err_pct 4.49, 6.78, 6.84; 37.2, 22.0 and 41.3 CPU minutes, 39, 23 and 43 minutes of wall.
