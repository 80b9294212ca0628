# One pump code a band misses 6-15 MHz at the bands' ends under the local slope

- Seen: the closed form of model/band_table.py (`.venv/bin/python -m model.band_table TT_CSV SS_CSV
  FF_CSV --vpre 0.3249,0.3100,0.3374 --check TABLE`, 2026-12-22, on the tree of e4e043f): every
  band and count the band search (model/search.py) can end with for 3.5-4.5 GHz at each corner's
  measured preset, the local slope where it locks x 0.97 / 1 / 1.03, the corner's filter and the
  four extremes R1 x 0.8/1.2, C x 0.9/1.1. Tuning: the vco bench's 21 levels a band
  (`VCO_LEVELS="0.2000 0.2125 ... 0.4500" signoff sim signoff/guphi.toml vco --corner C --out
  build/vco_dense_C`, tt / ss / ff, 2026-12-22 11:34-12:10 UTC, the bench of 98ecfc2); presets
  vhold_v 0.3249 / 0.3100 / 0.3374 V (`make vc-pre-check CORNER=C`, 12:07-12:14 UTC, same tree).
  - The single-column table of 2026-12-20 (BAND_ICP 2 2 4 5 5 3 3 4 4 2 2 3 3 3 3 7): bw_min
    **5.752 MHz** (ss, 4.1889 GHz, band 2, count 68, code 4, vc 0.234 V, slope 2.914 GHz/V x 0.97,
    R1 x 0.8, C x 1.1), bw_max 14.276 MHz (ff, 4.1380 GHz, band 11, count 63, code 3, vc 0.344 V,
    3.611 GHz/V x 1.03, R1 x 1.2, C x 0.9), peaking 1.812 dB (ss, band 2, count 68, as bw_min with
    C x 0.9): missed, least margin -4.1 %.
  - The best single column (bands 2, 3, 4 at codes 5, 6, 6, the rest as before; the generator's
    choice when every count takes one column): 6.372 / 14.765 MHz, 1.692 dB, least margin 1.6 %
    (bw_max: ss, band 3, count 64, code 6, vc 0.306 V; bw_min: tt, band 6, count 67, code 3,
    vc 0.270 V), under 10 %.
  - Three columns with the bounds 67 / 61: 6.390 / 14.276 MHz, 1.689 dB, least margin 4.8 %.
- Cause: the ring's slope peaks near 0.325-0.35 V and falls on both sides (tt band 6: 3.79 GHz/V at
  0.35 V, 2.78 at 0.25 V, 2.20 at 0.44 V), and the search leaves a band in use over about +-3
  counts about 64, which at a slope of 3.5 GHz/V is about +-60 mV about the preset: a band chosen
  with count 68 locks at 0.225-0.258 V, one with count 61 at 0.346-0.389 V. Over the vc a band is
  used at, its local slope spans 1.27 to 1.47 : 1 at ss (bands 2 to 4), 1.08 to 1.29 at tt, 1.04 to
  1.16 at ff, which with a code step of 20-25 % and the filter's spread leaves no single code inside
  6-15 MHz at ss band 2 (count 68). The secant of
  0.30-0.35 V that the table of 2026-12-20 read hid the fall. At the measured ss preset (0.310 V,
  not 0.325) band 4 is counted at 3.546 GHz and used up to 3.782 GHz (vc 0.389 V, count 61), so its
  top is not the ss worst case here.
- Fix: the pump code by band and by the search's final count (rtl/guphi_ctrl.sv, rtl/band_table.svh
  from model/band_table.py): count >= 68 a constant column, count <= 65 another, 66-67 the
  register table; the generator picks each cell's code and the bounds for the largest least
  margin. Closed form of the table committed (e4e043f): bw_min 6.390 MHz (tt, 4.3671 GHz, band 5,
  count 67, code 3, vc 0.257 V, 3.227 GHz/V x 0.97, R1 x 0.8, C x 1.1), bw_max 13.815 MHz (tt,
  4.1656 GHz, band 6, count 66, code 4, vc 0.308 V, 3.716 GHz/V x 1.03, R1 x 1.2, C x 0.9),
  peaking 1.689 dB (tt, band 5, count 67, as bw_min with C x 0.9): least margin 6.5 %, still under
  10 %; its limit is one band and count alone (tt band 5 at count 67 spans vc 0.257-0.270 V),
  where one code step moves the product by 25 %. Not checked through transistors: the model bench
  and the loop bench read the table through their own changes.
