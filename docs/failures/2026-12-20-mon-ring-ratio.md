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
- Fix, not yet made (it needs a port through spice/monitor.spice, guphi_top and guphi_ctrl): take
  the ratio off small fractions by design. Tried in the model only: a one-bit LFSR dither of the
  period (7, 9 and 15 bits, 1 to 10 % of the period) does not help: its own period makes a new
  ratio, and the random walk it adds costs more than it takes off (worst errors 2 to 25 ps over
  the sweep). What the numbers point to: the logic measures f_mon / f_ref (mon_clk cycles counted
  over a fixed count of reference cycles) and steps a load code of mon_ring (a switched
  capacitor) until the ratio is at least 1/N away from every p/q of small q, or rejects the reading
  with a flag; or the ring's load is stepped by the count's upper bits so that one count spans a
  whole unit of the ratio, over which the mean error of the folded samples is zero.
