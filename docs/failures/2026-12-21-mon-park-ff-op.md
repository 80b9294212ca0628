# The monitor bench stops at ff in its park unit: a singular-matrix warning at the operating point

- Seen: the CI run of b1fbb2e (`bash .ci/run` on a clean clone, `signoff run -j 20
  signoff/guphi.toml`, 2026-12-21): benches/monitor_spec.tcl at ff, unit park (spice/monitor.spice
  with nominal devices, sa = sb = 4'hF, en low: mon_ring stopped, sclk low; `.option method=trap
  gmin=1e-15`). ngspice's operating point went to dynamic gmin stepping and printed `Warning:
  singular matrix: check nodes n.xmon.xflop.ndp#t and vdm#branch`, then `Dynamic gmin stepping
  completed`. The bench takes any such warning as a failed run, so it stopped after its other
  units and the row monitor has no figure at ff in that run (tt 0.829 ps, ss 1.650 ps).
- Reproduced (2026-12-21, that run's park deck, header and cells, ngspice alone at ff; the circuits
  unchanged since): the same warning at the same nodes, then the operating point; its transient ran
  to its end (power 32.548 uW). The point is sane: its 231 node voltages from 0 to vdd (0.735 V), sclk
  3.5 uV, the hold latch holding a 1 (x 0.14 uV, q = vdd), Vdm's current at DC 27.2 uA (the unsplit bench read
  32.6 uW on the flop before the latch).
- Cause: the operating point's path at 0 C, not the latch and no floating node.
  - At ff ngspice's direct Newton iteration finds no operating point from its zero guess for any
    of the monitor's cells alone: mon_flop (clk low, d low, db high), mon_mux parked (sa = sb =
    4'hF), mon_ring (en low) each go to dynamic gmin stepping; so do the ring, thr, lat and park
    decks and most acc decks at every corner in the CI run (gmin stepping completes without a
    warning there, or source stepping does). One inverter alone converges at once.
  - mon_ring alone (en low; no flop and no latch in the deck) meets the same warning on its way:
    `singular matrix: check node n.xr.nb2p#t` (ff, 2026-12-21), also with ngspice's default gmin
    (1e-12) and with itl1 = 1000. The node that the warning names is an inner node of a BSIM-CMG
    instance (#t; the kit's cards set shmod = 0) met on the stepping's path, not a circuit node
    without a path to a rail.
  - With the ring stopped no node floats: every node has a path through a device at most in
    subthreshold. Those held by leakage alone sit well inside the rails: in mon_flop the tail tl at
    0.678 V (through Ni2, db high), the clocked inverter's kp at 0.031 V (Nkp2 on, passing x low;
    Nkp1 off), kn at 0; in mon_mux its inner stack nodes (ac and ar4 at 0.246 V, ar0 0.019 V); in
    mon_ring its stacks' middle nodes (r0n 0.710 V, r2n 0.025 V); in mon_xor ou1, ou4 0.031 V.
  - The hold latch's state: at tt, ss and ff the stepping ends with the latch holding a 1 (q =
    vdd, x about 0), though the parked inputs (a = b = 0: y - yb < 0) would decide a 0 were sclk
    to run. A `.nodeset` of the latch (either state) took the park deck's stepping past the warning
    but ended in the same point (q = vdd): it moves the stepping's path, not the latch's state, so
    it is no mend.
- Fix (benches/monitor_spec.tcl; the circuits unchanged, no device added): a run voided in its
  operating point (op_failed: ngspice found none, or a singular matrix came before the
  transient's first point and the transient met no error) is voided, not accepted, and run again from zero (uic). The park unit
  now does this (its first run kept as park_op.cir and park_op.log), its latch set by `.ic` to
  the decision of the parked inputs (x = vdd, q = 0); the acc units' fallback, which took only
  an operating point not found, takes the same test. The run again is checked as every run (any
  warning voids it). The failure detection is not loosened: no warning is accepted anywhere.
  - The fallback's park run at ff: 32.574 uW against the recovered point's 32.548 uW (+0.08 %:
    from zero the leakage-held nodes are still settling in the measured window, mon_flop's tl at
    0.56 V against 0.678 V at DC; the latch's state moves it by 0.01 %, 32.570 uW with `.ic` at q
    = vdd); no warning.
  - tt and ss: the park deck's text is the same as in the CI run past its include lines, and its
    power the same to every digit (26.498738 and 24.246698 uW, the unit alone, 2026-12-21): the
    fallback is not taken there. In the CI run no acc deck's log at any corner holds a singular
    matrix (the logs of the decks run again from zero are those of their second runs; their first
    runs had found no operating point, which took the fallback already), so the acc decks run as
    before; at ff the sixteen pairs files came out the same byte for byte.
- Figures at ff (`MON_SPEC_WORKERS=3 signoff sim signoff/guphi.toml monitor --corner ff --out
  build/signoff/mon_ff2`, commit fe8353f, 2026-12-21 04:18-04:33 UTC, 3 workers, beside other
  simulations): the bench ran to its end, the park unit through its fallback; err_ps 0.759 ps
  (within the row's 1.5 ps; err_ps_grid 0.759, err_ps_nominal_f 0.728, spacing_err_ps 0.651; the
  worst reading sample 6, lane 1 at code 27 against ph2, 1.3340 GHz), flop_memory_ps 0.008,
  power_parked_uw 32.574, power_run_uw 109.41; cpu_min 39.16, wall 14.9 minutes. A run of the same
  bench before its transient check was added to op_failed (04:00-04:15 UTC) gave every figure and
  monitor.csv the same; the sixteen pairs files and the ring, thr and lat results are those of the
  CI run at ff byte for byte (benches/monitor_spec.tcl's header has the rest).
- Left: ring, thr and lat have no fallback; they pass through gmin stepping at every corner and
  a change of their decks or cells may put the same warning on their path.
