# A restart during a band search let the old search run on through the power-up wait

- Seen (the logic bench's restart_* cases on the logic before the fix, tt, 500 MHz;
  `signoff sim signoff/guphi.toml logic --out build/signoff/r_before`, 2026-12-22): RESTART took
  the sequence back to the power-up wait, but band_search had no way to stop, so the search under
  way ran on and set the band through the wait: a restart in the first trial's settle (cycle 210
  after the release of reset) left 65 of the wait's 192 cycles on band 8 and a search running
  through all 192; one in the second trial's count (cycle 300, band 4), 0 of 192 on band 8, a search
  running through all 192; one in the fourth trial (cycle 480, band 7), 0 of 192 on band 8, a search
  running for 38 of them. The count cycles after the restart were 416, 416 and 293 against the
  new search's 256 (the bench took them from the cycle before the restart's edge). A restart while
  locked ran the whole wait on the chosen band (0 of 192 on band 8). The new search after the wait
  still chose band 7 in each case: what was wrong was the wait (not on band 8, the band the first
  trial counts and the one safe for the divider at every corner) and a search that the sequence
  had left.
- Cause: startup_seq's restart reset only its own state; band_search's state, busy and band ran
  on, and the band output followed them.
- Fix (rtl/band_search.sv, rtl/guphi_ctrl.sv, rtl/startup_seq.sv's header): band_search has a stop
  input, fed with the restart pulse: in any state it goes idle, not busy, not done, no fail, band 8
  (stop before start before lost). guphi_ctrl's band mux takes band 8 on the restart pulse itself,
  so the band output is 8 from the wait's first cycle, as from reset.
- Check: after the fix the same four restarts: the wait 192 cycles, all 192 on band 8, no search
  running in it, one new search of four trials (256 count cycles, none on another band), band 7,
  count 62 or 63, no cal_fail, no lol, lock 187 cycles after the loop's release, the ring at 1.0001 x
  8 fref (`... --out build/signoff/r_after`, 2026-12-22: 0 failures, line coverage 99.57 %).
