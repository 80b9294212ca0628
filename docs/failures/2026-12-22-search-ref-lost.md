# A reference lost in the power-up wait or the band search: no flag, a count that saw the stop

- Seen (the logic bench's refstop_* cases on the logic before the fix, tt, 500 MHz, the reference
  stopped for 372 ns at sixteen times from cycle 10 to 500 after the release of reset and once 20
  cycles into band 4's count; `signoff sim signoff/guphi.toml logic --out build/signoff/a_before`,
  2026-12-22): lock_detect took the watchdog's flag only while enabled (state 3), so after every one
  of the 17 stops STATUS read lol 0 and ref_loss 0 (0x0b10 in the search, 0x0700 in the wait, 20
  cycles after the reference ran again), and still 0 at the loop's release. The search ran on, and
  the ring's edges through the stop entered the trial's 8-bit count: a stop in band 4's count gave
  band 4, count 60, no cal_fail (STATUS 0x0e08), the ring at 1.1245 x 8 fref and no lock within
  5000 cycles (undisturbed: band 7, count 63, lock after 189 cycles). Of the 16 timed stops, the 10
  in a count window chose a wrong band: band 9 (count 53, 54, cal_fail), band 4 (60, no flag), band
  5 (74, cal_fail), band 8 (57, cal_fail; it declared lock with the ring railed at 0.9952 x 8 fref);
  the 6 in the wait or a settle chose band 7.
- Cause: lock_detect's `if (!enable) ... else if (ref_lost)` put the loss behind the enable;
  band_search had no input for the loss at all.
- Fix (rtl/lock_detect.sv, rtl/band_search.sv, rtl/guphi_ctrl.sv): lock_detect takes ref_lost
  first, in any state (lol, ref_loss set, lock low). band_search takes ref_lost (the flag in
  clk_ref) as `lost`: while busy, each cycle of it starts the search again from its first trial,
  so the new search's first count begins after the flag falls. The decision comes two edges after a
  count's last edge and the flag reaches clk_ref through two flops, as the fb count does, so no
  window that took edges of the stop is decided before the flag is seen (the header). A stop in the
  wait only lengthens it.
- Check: the same 17 stops after the fix: lol and ref_loss set 20 cycles after the reference ran
  again (STATUS 0x2b12 in the search, 0x2702 in the wait) and held at lock, every search on band 7
  with count 62 or 63, no cal_fail, lock 187 cycles after the loop's release, the ring at 1.0001 x 8
  fref; LOL_CLR clears both (`... --out build/signoff/a_after`, 2026-12-22: 0 failures, line
  coverage 99.56 %).
- Not covered: a stop shorter than the watchdog's 32 fb cycles (about 64 ns at 500 MHz) raises no
  flag; its edges (up to about 32) still enter a count.
