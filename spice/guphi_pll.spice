* guphi_pll: the ring PLL. pfd -> cp -> lpf -> ring (with its band bank) -> eight phase_buf -> ph0..ph7,
* and div8 on ring node n0 closing the loop to the pfd's fb input. bias feeds the pump's reference and
* the two lanes' tail references.
*
* Ports (docs/blocks.md), with three added: pre (below), and ipi0, ipi1, the lanes' tail reference
* currents from the bias block, which the lanes (outside this subcircuit, in guphi_top) terminate.
*   ref          reference clock, 437.5 to 562.5 MHz (500 MHz for 4 GHz), rail to rail
*   en           high: bias, and through it the pump, on, and the ring free; low: currents off and
*                the ring held by its kick (ring_kick) in one fixed differential state, from which
*                it oscillates when en rises (guphi_ctrl drives en = en_r & rst_n: low only in
*                reset, so every reset and every power-up releases the ring from that state)
*   pre          high: vc held at the mid-window reference of vc_pre (the band search counts with
*                it) and the pfd held in reset (up and dn low: the pump idle, so that it does not
*                pull vc off the reference through vc_pre's switch); low: the preset off and the loop
*                free (added port, from the logic's vc_pre)
*   b0..b3       band code (higher code, lower frequency); icp0..icp3 the pump code of that band
*   ph0..ph7     the eight buffered phases, 45 degrees apart, ph(k) rising T/8 after ph(k-1)
*   fb           the divided clock (ring / 8), also out to the logic's band search
*   vc           the control voltage (the filter's node), out for monitoring and for the benches
*
* vc_pre on vc and vc1: with pre high it holds vc at its mid-window reference through one
* transmission gate and C1's node vc1 (the lpf's port between R1 and C1) through a second from the
* same reference (cells/vc_pre.sch), so that from a cold chip (vc = vc1 = 0) both are at the preset
* before the first band is counted; with pre low its switches and reference are off, and what it
* leaks into vc and vc1 is in its header. vc1 is internal: benches name it xtop.xpll.vc1 (in
* guphi_top) or vc1 (a deck of the cells).
* Loop: pfd (tri-state, delayed reset) -> cp (3.75 uA x (1 + code) at 15 uA of ibias; 30 uA at code
* 7) -> lpf (R1 6 k in series with C1 30 p, C2 1.8 p: about 10 MHz closed-loop bandwidth at an
* oscillator gain of 2 GHz/V, from benches/behavioural.tcl) -> ring. Each ring node n(k) drives one
* phase_buf; n0 also drives div8, whose own input buffer (the ninth phase_buf) is inside div8, and the
* ring carries dummies of that buffer's input on n1..n7 so that all eight nodes are loaded alike.
.subckt guphi_pll ref en pre b0 b1 b2 b3 icp0 icp1 icp2 icp3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vc
+ ipi0 ipi1 vdd vss
xpfd ref fb pre up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 ibias vc vdd vss cp
xlpf vc vc1 vss lpf
xpre pre vc vc1 vdd vss vc_pre
xbias en ibias ipi0 ipi1 vdd vss bias
xring vc b0 b1 b2 b3 en n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring
xbuf0 n0 ph0 vdd vss phase_buf
xbuf1 n1 ph1 vdd vss phase_buf
xbuf2 n2 ph2 vdd vss phase_buf
xbuf3 n3 ph3 vdd vss phase_buf
xbuf4 n4 ph4 vdd vss phase_buf
xbuf5 n5 ph5 vdd vss phase_buf
xbuf6 n6 ph6 vdd vss phase_buf
xbuf7 n7 ph7 vdd vss phase_buf
xdiv n0 fb vdd vss div8
.ends guphi_pll
