# The monitor bench stops at ff in its park unit: a singular-matrix warning at the operating point

- Seen: the CI run of b1fbb2e (`bash .ci/run` on a clean clone, `signoff run -j 20
  signoff/guphi.toml`, 2026-12-21): benches/monitor_spec.tcl at ff, unit park (spice/monitor.spice
  with nominal devices, sa = sb = 4'hF, en low: mon_ring stopped, sclk low; `.option method=trap
  gmin=1e-15`). ngspice's operating point went to dynamic gmin stepping and printed `Warning:
  singular matrix: check nodes n.xmon.xflop.ndp#t and vdm#branch`, then `Dynamic gmin stepping
  completed`. The bench takes any such warning as a failed run, so it stopped after its other
  units and the row monitor has no figure at ff in that run (tt 0.829 ps, ss 1.650 ps).
- Where: Ndp is the PMOS of mon_flop's matched output inverter on qs (qd = NOT qs), a device of the
  flop before its hold latch; the park unit ran at ff before the latch (make mon-spec CORNER=ff,
  commit fadf37b, err_ps 0.743 ps). The latch (14 devices, 2026-12-20) changed the operating
  point's path at 0 C, where the off stacks' leakage is near gmin
  (docs/failures/2026-12-18-mon-dc-op-cold.md).
- Cause: not separated. Neither the park deck at ff nor the latch's nodes were run again.
- Fix: not made. To try: a defined state for the latch in the park deck (the lane decks' fallback,
  a run from zero with uic, which the acc units already use), or the bench's gmin as in the loop
  deck; then the whole bench at ff.
