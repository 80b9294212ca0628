* div8: the feedback divider, the ninth phase buffer and three tspc_div2 in a ripple chain.
*
* Ports (docs/blocks.md): clk fb vdd vss
*   clk  a ring node (n0 of ring), unbuffered: the buffer that the divider needs is inside, so that
*        the divider loads the ring node with one phase_buf input, the load that ring's dummies match
*        on the other seven nodes (connect clk to ring's n0, not to a buffered phase)
*   fb   the ring frequency divided by 8, rail to rail, to the pfd's fb input
*
* Topology: xb (phase_buf) turns the ring node's edge into a sharp one (ck0); each tspc_div2 toggles on
* its clock's rising edge, and its static output q clocks the next: ck0 -> q1 -> q2 -> fb. fb changes
* once a rising edge of ck0 has rippled through three stages; that delay is fixed and sits inside the
* loop as a constant phase offset.
* Range: the first stage toggles at the ring frequency, from 1.55 GHz (ss, band 15, vc = 0.20 V) to
* 8.6 GHz (ff, band 0, vc = 0.45 V); the dynamic nodes of a TSPC stage hold for half its clock's
* period, at most 1.3 ns (the third stage at 1.55 GHz / 4).
* Checked by the vco bench (benches/vco.tcl) at tt, ss and ff: in every band's run every period of fb
* held exactly 8 ring periods (div8_errors = 0).
.subckt div8 clk fb vdd vss
xb clk ck0 vdd vss phase_buf
xt1 ck0 q1 qb1 vdd vss tspc_div2
xt2 q1 q2 qb2 vdd vss tspc_div2
xt3 q2 fb qb3 vdd vss tspc_div2
.ends div8
