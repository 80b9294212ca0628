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
- Then (2026-12-22, `signoff sim signoff/guphi.toml flow --out build/runs/flow`, from RTL, the tree
  of f457304 with the pump code by count, 12:35-13:33 UTC, 52.0 CPU minutes): route 0, DRC 0, hold
  22.05 ps (fast), but **setup -20.26 ps at slow** (9.18 before), on the code sweep's sum path
  (u_sweep.settle[0] to u_sweep.cacc[16], about 1680 ps of logic in the 1777.8 ps cycle): launched
  from a leaf at 292.4 ps, captured at a leaf at 250.5 ps (271.0 after reconvergence), the final
  tree's spread at slow 65.55 ps (267.09 / 273.15 / 332.63 ps least / mean / most; 21.20 at fast),
  against the cloned inverters' few picoseconds. The post-tree repair (repair_timing, placement
  parasitics) found 48 setup endpoints at -56.5 ps and ended at -40.3 ps "unable to repair all";
  after global route 204 endpoints. A larger setup margin cannot help a repair that already stops
  short; the path itself needs a register (tried before: 100.41 ps, but the kit's deck then marked
  the core's top row, flow_top_row_filler).
- So the hook is taken out again (flow/pre_cts.tcl removed): the stock step clones the inverters,
  as in the CI run of f41fca9 (setup 9.18 ps). Not mended: a tree that reaches the flops with the
  sum path registered (signoff/pending, flow_clock_inverters).
