# The fb domain's reset needs fb edges, and fb does not run in reset

- Seen (reading guphi_ctrl's reset scheme while making lock detect take a reference loss in every
  state, then a scratch run of the logic bench, not kept: `signoff sim signoff/guphi.toml logic
  --out build/signoff/exp_fbrst`, 2026-12-22, tt, 500 MHz): rst_n forces en low, so the ring and
  the divider stop in reset and the fb domain's flops (u_rst_fb, ref_watch, gray_cross's source
  count) see no edge: in the bench, 10 ns into a reset, fb = 0 and rst_fb_n = 1. The fb domain keeps
  whatever state it had, at power-up a random one. With ref_watch's flag set at the release (or its
  count at 30 of 31), the ring's first fb edges raised the watchdog's flag, the lol output went high
  in the power-up wait, and lock detect latched lol and ref_loss: STATUS 0x2702 60 cycles after the
  release, held until LOL_CLR, with no reference lost. Before lock detect took the flag in every
  state the same power-up state gave a lol output high for about 10 cycles of the wait and nothing
  latched.
- Cause: the reset scheme (every flop reset synchronously from its domain's copy of rst_n) assumes
  each clock runs while rst_n is low (guphi_ctrl's header: "and fb's for the watchdog"); fb does not.
- Fix: not made (a choice of the reset scheme). Candidates: (1) hold the fb domain's reset
  synchroniser's input low for the first K reference cycles of the power-up wait after reset, so
  it resets on fb's own first edges; needs the ring to run within K cycles of en, and the watchdog
  does not see a loss in those K cycles; (2) lock detect takes the flag from the power-up wait after
  reset only once the wait has run K cycles (a loss before that only lengthens the wait, and the
  search still starts again on one); (3) ref_watch and the fb count with flops that need no reset.
  K and the ring's start time after en come from the transistor benches, not run here.

## Fix (2026-12-22)

Candidates (1) and (2) together. startup_seq holds the fb domain in reset through Q_OFF and the
first FB_HOLD_CYCLES = 160 cycles of every power-up wait (fb_hold, a register, into the fb domain's
reset synchroniser with rst_n), when the ring runs on band 8 at the preset, so the domain resets on
fb's own edges; the watchdog's flag is taken by lock detect, the band search and the lol and lock
outputs only from WATCH_MASK_CYCLES = 8 cycles after that (watch_ok), once the released domain's
flag has crossed. The logic bench's cases fb_stale_flag and fb_stale_count put the watchdog's flag
set, or its count at 30 with the fb count's source at 77, into the stopped domain in reset: no lol
in the wait, nothing latched, band 7, lock after 187 cycles (`signoff sim signoff/guphi.toml logic`,
tt, 2026-12-22). The reference stops at cycles 10 and 100 of the wait are no longer latched (the
watchdog is held then; the stop only lengthens the wait). Not simulated: the ring's start from vc
at 0 V within the 160 cycles (the transistor benches start from the preset).
