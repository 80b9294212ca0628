# The routed logic's clock tree ended at an inverter a flop

- Seen: the routed netlist of the CI run of de4a6df (6_final.v) has an INVx1 of its own on the
  clock pin of 951 of its 960 flops, so the clock tree ends at 951 inverters. Every register is
  the kit's falling-edge DFFLQNx1 (the only flop the flow allows: docs/failures/2026-12-22-flow-
  clean-cells.md), and the logic takes the rising edge in every register but the eight band and
  pump-code registers and mon_count's q_n.
- Checked where the inverters come from, on dd9390d's logic and flow in a copy (2026-12-22):
  synthesis (`make synth` of the stock flow with flow/flow.tcl's settings, 1_2_yosys.v) clocks each
  domain's rising-edge registers from one INVx1 at the domain's root: clk_ref 834 of its 842 flops,
  mon_clk 91 of 92, fb 26 of 26. The stock clock tree step then calls repair_clock_inverters
  before clock_tree_synthesis ("Clone clock tree inverters next to register loads so cts does not
  try to buffer the inverted clocks"), which made the three inverters 951, one beside each flop,
  and the tree was built to those inverters (4_1_cts.odb: clk_ref 834 inverters, 54 buffers,
  depth 3 to 4; mon_clk 91; fb 26).
- Cause: the stock step's cloning, not the logic: the logic needs no change to be clocked from one
  inversion at each domain's root; synthesis already does so.
- Fix (2026-12-22): flow/pre_cts.tcl (PRE_CTS_TCL) keeps repair_clock_inverters out of the clock
  tree step's session, so clock_tree_synthesis builds a tree on each root inverter's output net to
  the flops themselves, with the inverter a sink of the tree above it at the lower tree's
  insertion delay; flow/clock_tree.tcl reports each clock's tree (4_clock_tree.rpt after the tree,
  6_clock_tree.rpt at the final step). The logic's edges, the register port's timing and the SDC
  are unchanged.
- On the copy (the tree after CTS and its repair, placement parasitics): with the stock step,
  clk_ref's latency 194.1 / 204.3 / 213.0 ps (least / mean / most) at slow, 98.3 / 104.9 / 112.2
  at fast; with the root inverter kept, 270.1 / 276.3 / 332.8 at slow and 137.1 / 142.2 / 152.6 at
  fast, depth 6 to 9 cells, 68 buffers, 1 inverter. The most is the upright band and pump-code
  registers' falling (active) edge; their rising arrival, where at_mean_arrival takes the port
  budgets' reference pin, is 274.7 to 275.5 ps at slow (mean 276.3) and 144.4 to 144.9 at fast
  (mean 142.2), against 194.1 to 198.4 (mean 204.3) with the stock step. The clock cells of the
  three trees: 91 (88 buffers, 3 inverters) against 1017 (66 buffers, 951 inverters).
- Run: `signoff sim signoff/guphi.toml flow --out build/flow_run1` (from RTL, 74b68e4,
  2026-12-22): see benches/flow.tcl's header.
