# mon_count's count did not meet timing at the slow corner

- Seen (a trial of the kit's stock flow on the logic, 2026-12-20): setup at the slow corner failed
  by -562 ps at mon_count's refs[15], 29 failing endpoints (refs, ones, acc): the Gray decode of
  clk_ref's 16-bit count and a 16-bit ripple subtraction in one mon_clk cycle (1392 ps against the
  700 ps period constrained for mon_clk, which runs at up to about 1.35 GHz at ff).
- Fix (rtl/mon_count.sv, rtl/guphi_ctrl.sv): no wide arithmetic in one cycle. The sample count is
  four 4-bit counters stepped by flags registered a cycle ahead (and the end of the count the same);
  the count of ones is four 4-bit counters with registered carries, flushed for 4 cycles after the
  last sample before the acknowledge; the reference cycles come from a 3-bit Gray count of clk_ref
  (decoded in two XORs and registered), whose step each mon_clk cycle (0 to 7, modulo 8) is
  registered and added into four 4-bit counters with registered carries. The counts stay exact:
  65536 samples, `ones` 0 to 65536, `refs` exact to one count (a step is exact while clk_ref makes
  fewer than 8 cycles a mon_clk cycle; it makes at most one).
- Check: the logic bench's monitor, mon_near and mon_after_dead cases (readings within the count's
  quantisation, MONRATIO within 2 of 8192 f_ring / f_mon; `signoff sim signoff/guphi.toml logic`,
  2026-12-20). The timing itself is the flow's to report (not run here).
