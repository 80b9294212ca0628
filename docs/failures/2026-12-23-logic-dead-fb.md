# 2026-12-23: the logic had no answer to a dead fb (the ring's latch state)

**Failure.** The pseudo-differential ring has a second stable state (the even nodes high, the odd
low, x(k) = y(k) in every stage) in which it does not run and fb stays flat; nothing the logic did
left it: en stayed high from the power-up wait on (low only in reset), a RESTART kept en high, so
the band search counted 0 in every trial, ended on band 0 with cal_fail, and the loop never locked.
The logic bench's ring_dead case (the model's ring never running) expected exactly that and passed
so on the logic of ebe721a.

**Cause.** The sequence had no check that the ring runs, and no way to act on it. The fb domain's
own count (gray_cross) cannot be the check: that domain takes its reset from fb's own edges
(startup_seq's fb_hold), so its count is held at 0 through the power-up wait's first 160 cycles
even with fb running, and with fb dead its flops never reset (the watchdog's flag among them: a
flag left from power-up would have been taken at the wait's cycle 168).

**Mend.** rtl/fb_watch.sv, fb's watchdog on clk_ref: a one-bit ping into fb through two flops with
no reset (they fill from the ping at fb's second edge) and back through sync2 on clk_ref; quiet when
no round trip ends in FB_QUIET_CYCLES = 32 reference cycles. A full round trip, not a toggle flop on
fb sampled in clk_ref: fb runs near 2 fref in some trials, where a toggle at fb / 2 sampled once a
cycle can hold one level for many cycles. rtl/startup_seq.sv: fb quiet from the wait's cycle 168 or
in the band search stops the search and takes en low for KICK_CYCLES = 4 (state 4; the ring's start
cell holds the ring out of the latch state while en is low), then a whole power-up wait again;
after RING_RETRIES = 2 kicks since the last reset or restart, cal_fail and ring_dead and the
sequence stops (state 5). watch_ok does not rise while fb is quiet, so a stale watchdog flag is
never taken. The new register RING (0x1e): ring_dead, fb_quiet, the kicks. The logic bench's model
gained a latched ring (fb flat until en has been low for 5 ns and rises again) and the cases
kick_start, kick_start_stale, ring_dead, ring_stuck, die_wait and die_trial (docs/registers.md,
Start-up sequence, step 6, has their figures): `signoff sim signoff/guphi.toml logic --out
/tmp/logickick/logic`, 2026-12-23, 708 checks, 0 failures, line coverage 99.7 %.

**Checked by hand that the bench sees it** (`signoff sim signoff/guphi.toml logic` on a copy of the
tree with one change, 2026-12-23, not kept): with watch_ok raised at the wait's cycle 168 whatever
fb does, 3 checks fail (kick_start_stale: lol output high 198 cycles and lol, ref_loss latched,
STATUS 0x2e0b at lock; ring_stuck: lol high 348 cycles, STATUS 0x3706 in state 5); with
KICK_CYCLES 2 (4 ns at 500 MHz, under the model's 5 ns hold) 38 checks fail: every kick leaves the
model's ring latched, kick_start and kick_start_stale end in state 5 with no lock, and ring_dead
and ring_stuck read kicks of 2 cycles and state 5 at cycle 514.
