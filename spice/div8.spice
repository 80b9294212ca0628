* div8: the feedback divider, the ninth phase buffer and three tspc_div2 in a ripple chain.
*
* Ports (docs/blocks.md): clk fb vdd vss
*   clk  a ring node (n0 of ring), unbuffered: the buffer that the divider needs is inside, so that
*        the divider loads the ring node with one phase_buf input, the load that ring's dummies match
*        on the other seven nodes (connect clk to ring's n0, not to a buffered phase)
*   fb   the ring frequency divided by 8, rail to rail, to the pfd's fb input
*
* Topology: xb (phase_buf) turns the ring node's slow edge into a sharp one (ck0); each tspc_div2
* toggles on its clock's rising edge, and its static output q clocks the next: ck0 -> q1 -> q2 -> fb.
* fb changes once a rising edge of ck0 has rippled through three stages (three clock-to-q delays,
* about 3 x 15 ps at tt); that delay is constant and sits inside the loop as a fixed phase offset.
* Range: the first stage toggles at the ring frequency, up to 8.6 GHz (ff, fastest band at
* vc = 0.45 V) and down to 1.55 GHz (ss, slowest band at vc = 0.20 V); the dynamic nodes of a TSPC
* stage hold for half a clock period, at most 2.6 ns here, far shorter than their leakage time.
* Checked by the vco bench at each corner: every band's run counts 8 ring periods in each period of
* fb (div8_errors).
.subckt div8 clk fb vdd vss
xb clk ck0 vdd vss phase_buf
xt1 ck0 q1 qb1 vdd vss tspc_div2
xt2 q1 q2 qb2 vdd vss tspc_div2
xt3 q2 fb qb3 vdd vss tspc_div2
.ends div8
