# bw_high and lock_time hold under 10 % margin

- Seen (CI run of 3d69170, 2026-12-19): bw_high (at most 15 MHz) reads 13.67 MHz at ff, 8.9 %
  inside its limit; the stretch row lock_time (at most 3 us) reads 2.79 us at ss, 7.1 % inside.
  With the wire load doubled (the margins run of the same commit): 13.40 MHz (10.6 %) and 2.91 us
  (3.0 %).
- bw_high, cause: the band table holds Icp x Kvco within 0.92 to 1.18 of the filter's design product
  over the bands each corner uses (docs/datasheet.md, band table), and the widest bandwidth comes
  where a high product meets the resistor and capacitor extremes that the row takes (ff, the model's
  four extremes of rscale and cscale): 13.67 MHz against a least bandwidth of 7.56 MHz at the same
  corner.
- lock_time, cause: the start-up wait (192 reference cycles for vc_pre's worst settling) and the
  band search's trials are fixed counts of the reference; at ss the pull-in from the preset is the
  slowest of the corners. It is a stretch row, which gates nothing.
- Tried: nothing new in this session. The filter was weighed earlier (C1 15 to 20 pF put the worst
  peaking over 2 dB, datasheet). Next for bw_high: pump codes one lower in the bands that ff uses
  (9 to 15), with bw_low at ff (7.56 MHz, 26 % margin) and the peaking rows checked in the model;
  for lock_time: a start-up wait sized from vc_pre's settling at each corner rather than its worst.

**2026-12-20, the ring's new loads** (fixed load 9 -> 5 fF, bank unit 2.3 -> 2.9 fF): bw_high's
margin went from 8.9 % to 11.6 % at ff (13.25 MHz), and lock_time from 2.79 to 2.85 us at ss, 4.9 %
inside its stretch limit (the CI run of ffa4f67): the new band table puts 4 GHz at ss in band 3,
whose pull-in from the preset is longer. Not yet mended: the start-up wait is the lever named above.
