# The routed logic on the kit's clean cells

- Seen: the CI run of 9a31a10 (2026-12-21/22) read 24 markers of the kit's deck on the routed
  logic, every one inside the kit's own cells (DFFASRHQNx1 8, TIEHIx1 10, DFFHQNx1 4, DFFHQNx2 2);
  each of those cells, placed alone in a GDS under the deck, carries them (every rising-edge flop,
  the flop with an asynchronous clear and set, the tie cells, ICG, DHL, the small scan flops), so
  flow_drc could not be met while the logic used them.
- Cause: the logic's registers were rising-edge flops, those with rst_n's asynchronous clear were
  the kit's one such flop, whose unused set took a tie cell.
- Fix (2026-12-22): those cells in the flow's DONT_USE_CELLS and a check in the flow bench that
  fails on any of them in the synthesised or routed netlist; every register resets synchronously
  from its domain's copy of rst_n and every output is forced by rst_n itself (rtl/guphi_ctrl.sv);
  synthesis maps each rising-edge register to DFFLQNx1 on an inverted clock.
- Runs on the way (each `signoff sim signoff/guphi.toml flow` from RTL, 2026-12-22):
  - ae2fbbb's SDC took the port budgets from mean_clock_arrival (at_mean_arrival finds no register
    that clk_ref reaches upright), the tighter corner's for each check: slow 174 ps, fast 85 ps. It
    held the fast corner's outputs 89 ps past their own tree; the flow put 443 hold buffers on them
    and still read hold -3.75 ps at fast, setup 13.83 ps; the fill between the hold buffers of the
    top row drew 44 GATE.S.1 markers at the top level. Fix: the band and pump-code registers on
    clk_ref's falling edge itself, whose pins clk_ref reaches upright, so at_mean_arrival's
    reference pin stays exact at each corner (flow/guphi_ctrl.sdc).
  - ef74323: no marker inside a cell; 4 at the top level, M1.S.6 and one whose rule name the
    report leaves blank, twice each, each at a router's V1 landing 0.54 um into an AO31x2; setup
    -53.9 ps on rst_n's path to the forced outputs (its bound from the port, 744 ps, less the
    outputs' 600 ps of output delay). Fix: AO31x2 in DONT_USE_CELLS; rst_n's bound to the outputs
    it forces is 744 ps of its own path, the output delay on top.
  - 59e27d9 (the logic with the sweep over codes, 960 flops): drc 0, route 0, setup 9.18 ps (slow:
    the code sweep's pair sum into cacc), hold 23.22 ps, 71.7 CPU minutes.
  - 6ad43e9 (the pair terms registered): setup -16.46 ps at slow, the code reading's step
    (difference, saturation, magnitude and comparison in one cycle).
  - 9794c22 (the deviation and step registered too): setup 100.41 ps (slow), hold 21.92 ps
    (fast), route 0 in six passes (detailed route 19.6 CPU minutes), but 66 GATE.S.1 markers at the
    top level, every one in the core's top row, at a FILLERxp5 between two BUFx2 (the ports'
    buffers along the north edge); the run of ae2fbbb's SDC had 44 of the same, also in its top row
    at a FILLERxp5 between buffers, while lower rows hold the same sequence with no marker (5 in
    the run of 59e27d9, 9 in that of 9794c22). Not mended: the two registers were taken out again
    (the logic is 59e27d9's, whose layout has none: setup 9.18 ps at slow on the pair sum into
    cacc), and the top row's marker is open (signoff/pending, flow_top_row_filler).
