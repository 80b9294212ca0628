# A static reading's first half period after a path is parked reads the parked path's last level

- Tried: each lane's sampling edge read from three static readings (r0, r0 + 4 and the lane, each
  against mon_mux's park code 15 on the other path, each both ways; rtl/mon_sweep.sv's MONEDGE),
  the row's bench giving each static reading the same 1.7-period slot as a pair, its window 0.5
  period after the selects change.
- Seen (`MON_SPEC_WORKERS=6 signoff sim signoff/guphi.toml monitor --corner tt --out
  build/signoff/mon_tt_edge`, 2026-12-21 21:59-22:07 UTC): err_ps 5.756, every figure but the edges'
  as before (spacing_err_ps 0.797, lane_mean_err_ps 1.057); static_raw_err_ps 10.245, swap_diff_ps
  21.17. Of the 48 static windows at f_mon itself, 45 read within 1.5 ps of half their input's high
  time and three did not: sample 1 (ph4 on a, b just parked from lane 0) -10.26 ps, sample 3 (lane 0
  on a, b just parked from ph7) -12.67 ps, sample 5 (ph2 on b, a just parked from ph2) +20.75 ps.
- Cause: a parked path's common node is only pulled low, by the parked pair's level-1 node (the
  selected lane pin, inverted), and never pulled up (cells/mon_mux.sch, Park), so a path parked
  while its output is high keeps it until that node next goes high, up to about a period later. In
  sample 5's window (9100 to 9350 ps) y - yb rose at 9099.8 ps as ph2 fell and fell at 9152.8 ps as
  the parked a path let go: 53 ps of a pulse that is not there. The pairs are not touched: both of
  their paths carry a signal, which follows its input within a gate delay.
- Fix: the bench gives a static reading 2.7 periods, its window 1.5 periods after the change
  (SETTLE_S, HOLD_S, pair_times in benches/monitor_spec.tcl; deck l 12.125 ns in place of 10.625).
  The logic waits MON_SETTLE_CYCLES (32 cycles of clk_ref, 64 ns) after every select change, so the
  chip's counts do not meet it.
