# OVERRIDE written during a band search: the trials counted the override's band

- Seen (the logic bench's ovr_* cases on the logic before the fix, tt, 500 MHz;
  `signoff sim signoff/guphi.toml logic --out build/signoff/b_before`, 2026-12-22): the band output
  was OVERRIDE.band whenever band_en was set, in every state. ovr_search (band 7 forced at the
  search's first trial, released at its last trial's start): 192 of the 256 count cycles on band 7,
  not the band under trial; the search chose band 2, count 63, no cal_fail (STATUS 0x0e08), the
  ring at 1.3731 x 8 fref once free and no lock within 5000 cycles (undisturbed: band 7, count 63).
  ovr_wait (band 9 forced at cycle 20 of the power-up wait, held through the search): 173 of the
  wait's 192 cycles on band 9 and all 320 count cycles (five trials) on band 9; the search chose
  band 0 with cal_fail (count 54) and, the override released, the ring ran at 1.7386 x 8 fref on
  band 0, no lock.
- Cause: guphi_ctrl's band mux put the override before the search's band in every state; the
  search cannot tell the band it counted from the band it set.
- Fix (rtl/guphi_ctrl.sv, docs/registers.md): the override (band and pump code) takes effect only
  while the loop is free (state 3, lock_en); in the power-up wait and the search the band is the
  sequence's (8, then each trial's). A write in those states is held and applies at the loop's
  release. (The other choice, a search restarted by an override change, would still count the
  override's band while it is held.)
- Check: after the fix both cases count every one of the 256 count cycles on the trial's own band,
  the wait all 192 cycles on band 8, the search ends on band 7, count 62, no cal_fail, lock 187
  (ovr_search) and 199 (ovr_wait) cycles after the loop's release, the ring at 1.0001 and 1.0000 x
  8 fref; ovr_wait's held override reaches band 9 and its table code once the loop is free
  (`... --out build/signoff/b_after`, 2026-12-22: 0 failures, line coverage 99.56 %).
