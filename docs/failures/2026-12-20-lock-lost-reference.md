# Lock held high with the reference stopped

- Seen (a trial of the logic with the reference stopped after lock, 2026-12-20): lock stayed 1 and
  lol 0 for at least 50 us while the ring, its pump seeing only fb edges, drifted to the bottom of
  its window (3.469 GHz at tt, band 7). Every flop of the sequence and of lock detect runs on
  clk_ref, so with the reference stopped none of them can move.
- Fix (rtl/ref_watch.sv, rtl/guphi_ctrl.sv, rtl/lock_detect.sv): a watchdog in the fb domain sees
  clk_ref through bit 0 of a 3-bit Gray count of it (a change every second reference cycle, through
  sync2); 32 fb cycles without a change set its flag, which gates the lock output low and the lol
  output high at once. When the reference runs again, lock detect takes the flag through sync2 (lol
  and STATUS.ref_loss set and held until LOL_CLR, lock low, a new acquisition) before the flag falls
  (after four changes, 8 reference cycles).
- Check: the logic bench's ref_stop case: lock low and lol high 74.6 ns after the reference stops,
  still so 1 us on; the reference back: lol held, STATUS shows ref_loss, the loop locks again
  (tt, 500 MHz; `signoff sim signoff/guphi.toml logic`, 2026-12-20).
