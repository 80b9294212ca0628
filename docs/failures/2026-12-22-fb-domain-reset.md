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
