# pfd_gain's Icp deck stopped on a singular matrix at ss, 0.357 V

- Seen: `tclsh benches/pfd_gain.tcl -corner ss -cwire 0.30e-15 -code 5 -vc 0.357 -dts {0}`
  (2026-12-23) stopped before its first transient: the Icp deck (four copies of bias + cp, the
  output held at 0.357 V, rshunt 1e12) logged "Warning: singular matrix: check node xcpup.icpb0",
  then "Dynamic gmin stepping completed" and all four currents, and bench::ngspice, which fails on
  any singular matrix, stopped the run. At 0.3124 V the same deck had converged directly.
- Cause: the cold start's first Newton iteration, as in docs/failures/2026-12-19-dc-op-singular.md
  (a code inverter's output node, cp's icpb0, with no conductance at that start); gmin stepping
  then converges.
- Fix: the Icp deck runs through bench::ngspice_op_steps (lib/bench.tcl), which accepts the warning
  only where a stepping completes before the currents are printed, and fails otherwise
  (benches/pfd_gain.tcl, its header). The same command then ran: Iup 17.992, Idn 17.981 uA,
  Q(0) -0.2973 fC; and the runs at 0.3124, 0.357 and 0.3603 V at both loads (2026-12-23 11:14-11:19
  UTC; docs/failures/2026-12-22-loop-static-band.md).
