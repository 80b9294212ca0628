# The least bandwidth at ss under 6 MHz with the band search as built and each band's local slope

- Seen: `signoff sim signoff/guphi.toml model --corner ss --out build/model_ss` (2026-12-22, commit
  9126599, the tree's band table: one column, BAND_ICP) read bw_min_mhz 5.892 against the bw_low
  row's 6 MHz. The case: target 4.1877 GHz, band 2, count 68, pump code 4 (15.02 uA), lock vc 0.2336
  V, local slope 2.872 GHz/V, filter R1 x 0.8, C x 1.1. The same run's other cases under 6 MHz, all
  under that filter: band 2 at 4.1900 GHz (count 68, 5.927 MHz) and band 3 at 3.7200 GHz (count 68,
  code 5, vc 0.2251 V, 2.414 GHz/V, 5.937 MHz). tt and ff met (6.536 and 6.955 MHz, the same commit
  and day). peaking_db at ss 1.783 dB (the same case, C x 0.9), under its 2 dB.
- Cause: the search counts each band at the preset, 0.3100 V at ss (the bench's DC operating point
  of vc_pre), where the bands lie 11-12 % apart (band 2 4.4615, band 3 3.9914, band 4 3.5456 GHz);
  with whole counts and the nearer of the two bracketing counts, a band is left in use up to about 7
  % either side of its preset frequency, counts 60 to 68 of 64: band 3 over 3.720-4.258 GHz at vc
  0.225-0.389 V, band 2 down to 4.188 GHz at 0.234 V. The ring's slope peaks near the preset and
  falls on both sides (ss band 3: 3.57 GHz/V at 0.31 V, 2.41 at 0.225 V, 2.41 at 0.41 V), and the
  bandwidth falls with it. A band running at a count well above 64 locks below the preset, on the
  lower flank of its tuning, so the least bandwidth is at the low side here, not at band 4's top
  (3.782 GHz, vc 0.388 V, 2.516 GHz/V, count 61, code 5: 6.184 MHz at that filter), which the
  earlier reading with the band nearest at 0.325 V put at 3.82 GHz.
- Fix: not mended here (the band table's codes are written by another part of the project). What the
  same run's tuning and pump currents give (the model stage alone, the codes replaced): band 2 at
  code 5 alone moves the least to band 3 at count 68 (5.937 MHz); band 2 at code 5 and band 3 at
  code 6 give 6.184 MHz least (band 4 at 3.782 GHz, count 61) with 14.347 MHz greatest (band 3 at
  its preset, code 6, R1 x 1.2, C x 0.9), under bw_high's 15 MHz, and 1.726 dB peaking. A table with
  codes by count serves it with less: only the cases at count 68 fall under 6 MHz, so a larger code
  for counts of 67 or more in bands 2 and 3 (the count columns BAND_ICP_FAST with ICP_N_FAST) lifts
  them and leaves the codes at the preset, where bw_max is read, as they are.
