# The model took the pump's mean current at 0.325 V for every case

- Seen: the model bench (benches/model.tcl, model/bench.py) gave every case the mean of the pump's
  up and down currents of its code at VC_MID = 0.325 V (pump.csv). In lock the loop's small-signal
  gain is the current of the wider pulse, the one whose edge the phase error moves (i_up where fb
  lags, i_dn where ref lags), and the least bandwidths lie at low lock vc, where the down current
  is up to 4.9 % under the up (i_dn / i_up at least 0.964 / 0.952 / 0.964 at tt / ss / ff): `signoff sim signoff/guphi.toml model --corner ss` (2026-12-23, DC
  sweeps of the held output, pump_vc.csv) read code 6 at 0.2251 V up 21.47, down 20.43 uA, and
  code 5 at 0.2336 V 18.40 and 17.57 uA, against the means at 0.325 V of 20.99 and 18.00 uA. The
  mean overstated the least bandwidth and understated the greatest and the peaking; no row failed.
- Cause: one DC point a code at one vc, and the mean, written when every case locked near 0.325 V
  (the band nearest the target at VC_MID); since the band search as built, the cases lock over
  about 0.22 to 0.39 V.
- Fix (commit 315b2c4): each case's code is read at its own lock vc (to 0.1 mV) from DC sweeps of
  bias and cp with the output held, up on and dn on, one deck a corner (about 5 CPU-s), and every
  case is evaluated with each current, every figure's extreme taken over both (model/bench.py,
  loop_cases; tests/model_test.py, LoopCases.test_both_currents). `signoff sim signoff/guphi.toml
  model --corner C` at tt / ss / ff (2026-12-23; before: the same simulations, the figures stage
  of ebe721a): bw_min_mhz 6.536 / 6.852 / 6.901 -> 6.420 / 6.730 / 6.841, bw_max_mhz 13.683 /
  13.573 / 13.626 -> 13.748 / 13.671 / 13.711, peaking_db 1.664 / 1.613 / 1.606 -> 1.684 / 1.632 /
  1.615, jitter_ps 1.302 / 1.737 / 1.094 -> 1.303 / 1.741 / 1.100, lock_us 2.562 / 2.868 / 2.204
  -> 2.564 / 2.868 / 2.206; with the wire doubled (`--at cwire=3e-16`) at tt bw_min_mhz 6.472 ->
  6.352 (5.9 % of margin: band 7, count 67, code 4, vc 0.2529 V, R1 x 0.8, C x 1.1) and at ss
  6.533 -> 6.359 (6.0 %: band 3, count 68, code 6, vc 0.2236 V). All met; the bw_low margin with
  the wire doubled is now under 10 % (signoff/pending, wire_doubled_margins).
