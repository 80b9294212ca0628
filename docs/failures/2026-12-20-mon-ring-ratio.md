# mon_ring's frequency ratio: the count fails near small ratios

- Seen: the count of 2^16 samples (model/monitor.py) depends on where the sample instants fall in
  the XOR's half period T/2. mon_ring's period against T/2 is 8.704 at tt, 13.313 at ss and 5.955
  at ff (0.43, 0.15 and 0.76 % from 26/3, 40/3 and 6). Over f_mon swept +-3 % about each corner's
  own, the ideal count's own error (no circuit: ideal XOR pulses of T/8, 3T/16 and T/4, 1201
  frequencies; model.monitor.ratio_err) peaks at 1.40 ps (tt, near 0.905 GHz), 2.31 ps (ss, near
  0.611 GHz) and 9.47 ps (ff, near 1.3333 GHz, a ratio of 6), and at a ratio of exactly p/q the
  samples fall on q phases only: at q <= 6 the reading is off by tens of ps (python -m unittest
  tests.model_test.MonitorCount.test_ratio_freqs: more than 20 ps at 6).
- Cause: mon_ring free-runs with no relation to the reference, and nothing keeps its ratio off
  fractions of small denominator. The bench of 1bc97cc read at each corner's f_mon only, which sits
  0.15 to 0.76 % from such a fraction; drift over temperature, supply or process moves it onto one.
- Where it stands: the bench now reads every sample over f_mon swept +-3 % (61 points) and at every
  frequency in that span where the ratio is exactly p/q with q <= 6 (err_ps is the worst over
  both; err_ps_grid the worst over the 61 points alone; ratio_err_ps the count's own error on the
  fine sweep). This shows the failure; it does not mend it.
- Fix (2026-12-20): the logic measures the ratio and flags what it cannot read. Each count also
  counts the reference cycles over its 2^16 samples (clk_ref counted in Gray code and carried into
  mon_clk, taken at the count's first and last edge: refs = 4096 T_mon / (T/2), exact to one); a
  count is near when q refs lies within w(q) = q + ceil(7.2 / q) of a multiple of 4096 for some
  q = 1..12, and its reading is flagged in MONNEAR (rtl/mon_sweep.sv; the register document, "The
  ratio check"). The width: the ideal count's error falls to about 1.8 / (q d) ps at a distance d
  (in 1/4096) of q T_mon / (T/2) from p (design check, model.monitor.ideal_count, 2^16 samples,
  widths 0.15 to 0.85 of T/2, q = 1..6), and refs moves q refs by up to q, so d >= ceil(7.2 / q)
  leaves about 0.25 ps at most. First built for q <= 6 (a width of 8): a grid point of the spec
  bench at ss (0.6087 GHz) sits at 92/7 within 1/4096 and its readings erred about 0.35 ps more
  than at the corner's own f_mon (five samples of the ss run of 2026-12-20, the model by hand), so
  the check reaches q = 12. The zones take about 3 % of the ratios out; the logic bench's case
  mon_near reads at 26/3 exactly and finds every reading flagged. The model leaves the flagged
  readings out and reads each zone's edges (the nearest frequency either side that the check may
  pass); on ideal pulses those read at most 0.09 ps at tt. A dither of the ring was not built: the
  check needs no port and no device.
- What the check does not take off: at a ratio of larger q (13 and up) the count's own error stays,
  up to T/(2q) at an exact ratio. The fine sweep of ideal pulses (ratio_err_ps, 1201 frequencies,
  the check applied) reads 0.72 ps at tt (0.9062 GHz), 1.58 ps at ss (0.6066 GHz, 211/16) and 0.45
  ps at ff (1.98, 2.31 and 0.65 ps with no check at q 7 to 12); over 3001 frequencies at tt the
  error passes 1 ps at 0.1 % of them whatever the check's reach (q <= 6 to 20). These are ratios
  exact to far more digits than a free-running ring holds over 2^16 cycles (its jitter was not
  modelled), but nothing in the design takes them off; a ring whose period moves during the count
  would.
