# The monitor bench's lane decks: an operating point that half of them never found, and that the others left before they settled

- Seen: benches/monitor_spec.tcl ran each acc deck from its operating point and fell back to a run
  from zero (`tran ... uic`) where none was found. In the CI run of b1fbb2e 4 or 5 of the 8 lane
  decks (acc_sNN_l) a corner found none: their first runs, 46 to 72 CPU s each, 250 to 320 s a
  corner, were thrown away. The decks that did find one, and ring, thr and lat, found it only
  through dynamic gmin stepping, a path that met a singular matrix in park at ff
  (docs/failures/2026-12-21-mon-park-ff-op.md). So the samples did not all start the same way.
- Measured (2026-12-21, the bench's own procedures on the decks of commit 84f36b6; the lane's
  output at the mux input, its edges against in0's in each period; `MON_ACC_TMAX` = 1.9 against
  the default 2 ps for the step control's scatter, which moves the pairs' measurements by up to
  0.004 ps in deck l and 0.015 ps in deck s, and the crossings of y - yb by up to 0.05 and 0.07 ps):
  - ss, sample 2 (seed 3002, lane 1 at code 94 against ph0), whose deck l found its operating
    point: in the first pair's window (0.87 to 1.13 ns) the lane's falling edge stood 0.097 ps and
    its rising edge 0.028 ps off the values it settles to. The same deck with the run-in at 5
    periods instead of 3 (the first pair held to 1.675 ns) shows the drift: 211.988 ps at 0.97 ns,
    212.080 at 1.22 ns, 212.084 at 1.47 ns. The first pair's measurement read 53.0094 ps against
    52.9747 ps settled (-0.035 ps). Both starts end in the same state: with the run-in at 5
    periods the deck from its operating point and the deck from zero give the same measurements to
    0.0001 ps.
  - The same deck from zero, its lane's 19 retiming latches set by `.ic` (x, q, qb at the code's
    levels): its first window within 0.005 ps (falling edge) and 0.0012 ps (rising) of the settled
    values, its measurements within 0.002 ps. From zero the circuit settles sooner than from the
    operating point, whose phases were held still: the nodes that differ most between the two
    starts are leakage-held (the stacks' middle nodes of pi_leg's NAND pairs and of mon_mux's
    select decoder, pi_mux's idle path); no single node was traced.
  - tt, sample 2, and ff, sample 2, each of which found its operating point: from zero the
    pairs' measurements differ by 0.0025 and 0.0001 ps and the crossings of y - yb by 0.0055 and
    0.003 ps, within the step control's scatter. tt, sample 1, which found none (the old fallback
    from zero without `.ic` against the new start): the same to 0.00002 ps.
  - Deck s (no lane), sample 1 at tt and sample 2 at ss: the measurements the same to 0.0007 ps,
    the crossings within 0.022 and 0.087 ps; those that move are where mon_flop's clock stands
    differently (below).
  - ring, lat, thr from zero: f_mon 0.919071 / 0.600884 / 1.34342 GHz at tt / ss / ff as before
    (within 1.1 ppm), the latency within 0.0006 ps, the four thresholds within 0.005 ps at tt, the
    same at ss, within 0.009 ps at ff (the bisection's resolution is 0.0073 ps; at ff a maximum
    step of 0.95 ps in place of 1 moves them from the operating point by up to 0.009 ps).
- Two effects of the start that are not settling: mon_ring free-runs from en (300 ps), and from zero
  its first edges fall 1.0 to 1.1 ps (tt), 24.8 ps (ss) and 0.5 ps (ff) away from those of a start from its operating point (its
  stacks' leakage-held nodes start at 0 V). mon_flop's state then differs at some clock edges, and
  with it the monitor's supply current (power_run_uw +0.19 % at tt, +0.16 % at ss on one deck s)
  and the load on the XOR's outputs: a crossing of y - yb moves by up to 0.26 ps with the flop's
  clock level (ff, sample 2's deck l with the run-in at 3 and at 5 periods, whose windows see the
  clock at other phases while the measurements agree to 0.0001 ps). The model reads the crossings
  of one transient with that transient's clock, so the figures move with mon_ring's start phase;
  any change of where its edges fall does the same.
- Fix (benches/monitor_spec.tcl, no circuit changed, no device or source added): every deck but
  park's runs from zero, `tran ... uic`, and seeks no operating point; the decks that hold the lane
  (acc_sNN_l and lat) set its 19 latches by `.ic` to the code on its pins (lane_ic, as pi_mc does).
  park keeps its operating point and its fallback: a parked monitor is static, so its steady
  state is that point, which from zero its leakage-held nodes reach only slowly (at ff mon_flop's
  tl at 0.56 V after 1 ns against 0.678 V at the point: docs/failures/2026-12-21-mon-park-ff-op.md).
- Runs of the bench so changed (commit a06677d, `MON_SPEC_WORKERS=3 signoff sim signoff/guphi.toml
  monitor --corner C --out build/signoff/mon_C`, 2026-12-21): err_ps 0.824 / 1.642 / 0.760 ps at tt
  / ss / ff against 0.829 / 1.650 / 0.759 from the operating points (the CI run of 12585e8);
  cpu_min 29.0 / 34.8 / 22.6 against 40.7 / 41.0 / 41.4. At ss, against the bench as it stood run
  beside the same load (err_ps 1.650, cpu_min 36.97), reading by reading: the lane pairs of the
  four samples whose decks had found their operating point moved by 0.001 to 0.076 ps in their
  first order's measurement, the others' by at most 0.0001 ps; the largest move of an error 0.117
  ps (sample 5's lane pair), the worst pair's at most 0.012 ps. The bench's header gives the rest
  and where each figure moved.
