# The least bandwidth at ss falls under 6 MHz once each band's gain is its local slope

- Seen: with each band's oscillator gain taken as the ring's local slope over the vc where the band
  is used (benches/model.tcl, model/bench.py), `signoff sim signoff/guphi.toml model --corner ss
  --out build/signoff/model_ss` (2026-12-22, branch model-gain) read bw_min_mhz 5.849 MHz against
  the bw_low row's 6 MHz: band 4 at vc 0.4052 V, local slope 2.377 GHz/V (0.774 of its secant
  3.071 GHz/V over 0.275-0.375 V), pump code 5 (18.00 uA), filter R1 x 0.8, C x 1.1. With the
  secant (the last CI run of 2026-12-22) the same case read 7.632 MHz at ss. peaking_db at ss went
  from 1.504 to 1.791 dB (the same band and vc, C x 0.9), under its 2 dB.
- Cause: at ss the bands lie about 12 % apart at VC_MID (band 3 4.046, band 4 3.595 GHz), more
  than the 0.1 V about VC_MID covers (about 8.6 %), so the band search leaves band 4 in use up to
  its cell's top, 3.82 GHz, which it reaches only at vc 0.405 V; the ring's slope peaks near
  0.32 V and falls on either side (a 21-level run of ss band 4 over 0.20-0.45 V, the bench's deck,
  2026-12-22: 3.23 GHz/V at 0.325 V, 2.77 at 0.375 V, 2.36 at 0.40 V, 2.06 at 0.4166 V). The
  bandwidth falls with the gain. The secant of 0.275-0.375 V hid both the span and the fall.
- Fix: not mended (a design change). Candidates: a larger pump code for band 4 (rtl/band_table.svh,
  written by model/band_table.py from the vco bench's tuning: code 6 is 7 of the pump's units
  against 6, +17 %; band 4 is used at ss only, tt using 5 to 8 and ff 9 to 14 in these runs, so
  the other corners' rows would not move; at ss its largest slope, 3.263 GHz/V, would then need
  checking against bw_high, 12.81 MHz at ss now from band 3); bands closer together at ss, so that
  each is used nearer VC_MID; a ring whose gain falls less above 0.35 V. On the branch model-gain the model
  bench measures the span each band is used over (further levels on a 1/30 V grid where a band's
  span reaches past 0.275-0.375 V), so the row reads the case; that branch is not merged, and the
  model bench as it stands still reads the secant (signoff/pending, model_kvco_local_slope).
- Mended (2026-12-22): the pump code follows the chosen band's final count as well as the band
  (rtl/band_table.svh's three columns, written by model/band_table.py from the vco bench's dense
  tuning and vc_pre's measured presets; rtl/guphi_ctrl.sv; docs/registers.md), and the model bench
  reads each band's local slope over the span the search as built leaves it in use, at the
  corner's own preset (model/search.py). `signoff sim signoff/guphi.toml model --corner C` by
  hand on the band table of 31d26b7 (2026-12-22 13:37-13:46 UTC): bw_min_mhz 6.536 / 6.852 / 6.901 MHz
  at tt / ss / ff (before, on the local slope with one code a band: 6.913 / 5.849 / 7.230),
  bw_max_mhz 13.683 / 13.573 / 13.626, peaking 1.664 / 1.613 / 1.606 dB: met at every corner; with
  the wire doubled (`--at cwire=3e-16`) 6.472 / 6.534 / 6.728, 13.269 / 13.004 / 13.350, 1.675 /
  1.664 / 1.633 dB, met (the table from both loads: on the table of the specified load alone ss
  read 3.497 MHz with the wire doubled, band 1 at code 2).
