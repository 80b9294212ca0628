# pre_cts.tcl: the flow's PRE_CTS_TCL (flow/flow.tcl), in the stock clock tree step's session
# before its first command. That step (scripts/cts.tcl) calls repair_clock_inverters before
# clock_tree_synthesis, which clones every inverter of a clock net next to each register it drives
# ("so cts does not try to buffer the inverted clocks"). The logic's registers are all the kit's
# falling-edge DFFLQNx1 (flow/flow.tcl's DONT_USE_CELLS), so synthesis clocks each domain's
# rising-edge registers from one INVx1 at the domain's root (1_2_yosys.v of 2026-12-22: clk_ref
# 834 of its 842 flops, mon_clk 91 of 92, fb 26 of 26), and the cloning made that one inverter 951,
# the tree's sinks (the CI run of de4a6df). Without it, clock_tree_synthesis builds the tree on the
# inverter's output net to the flops themselves, the inverter a sink of the tree above it with the
# lower tree's insertion delay, so the upright registers (the band and pump-code registers on
# clk_ref's falling edge, mon_count's q_n) stay near the others' arrival (4_clock_tree.rpt,
# flow/clock_tree.tcl). The command is replaced for this session only; an error if the stock step
# no longer has it, so that a changed step is seen.
if {[info commands repair_clock_inverters] eq ""} {
    error "pre_cts: the stock clock tree step has no repair_clock_inverters to keep out"
}
rename repair_clock_inverters ::guphi_stock_repair_clock_inverters
proc repair_clock_inverters {args} {
    puts "pre_cts: repair_clock_inverters kept out (flow/pre_cts.tcl): each domain's root inverter stays one"
}
