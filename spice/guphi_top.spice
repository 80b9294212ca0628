* guphi_top: the receive clock whole: the PLL (guphi_pll), the two lane interpolators (lane) and the
* phase monitor (monitor).
*
* Topology: guphi_pll hands the eight buffered phases ph0..ph7 to both lanes and to the monitor's
* multiplexer, and the lane tail references ipi0, ipi1 from its bias block to the lanes' ibn pins.
* Each phase wire thus carries one pi_mux input of each lane and one mon_mux input: the loads that
* the phase buffers are sized for. The lanes' outputs go out (lane0, lane1) and into the
* monitor's lane inputs, each through the monitor's own tap buffer (a phase_buf) to mon_mux's in8,
* in9. The monitor's flop output and its ring's clock go out to the counter in
* the logic (mon_q, mon_clk).
*
* Devices: guphi_pll 780 (pfd 90, cp 72, bias 23, vc_pre 12, ring 370 with its kick, eight phase_buf
* 160, div8 53), each lane 584 (pi_mux 104, pi_pulse 32, 19 pi_ret 152, 16 pi_leg 240, pi_out 56),
* monitor 459 (its two lane taps and their loads 48, mon_mux 310, mon_xor 40, mon_flop 37, mon_ring
* 24: spice/monitor.spice): 2407 transistors (counted through the subcircuits from the cells'
* netlists and spice/, 2026-12-24).
*
* Ports: as docs/blocks.md, with pre added after en (guphi_pll's, from the logic's vc_pre). ph0..ph7 and ipi0/1 are internal nets (probe them as v(xtop.ph0)).
.subckt guphi_top ref en pre b0 b1 b2 b3 icp0 icp1 icp2 icp3
+ l0s0 l0s1 l0s2 l0t0 l0t1 l0t2 l0t3 l0t4 l0t5 l0t6 l0t7 l0t8 l0t9 l0t10 l0t11 l0t12 l0t13 l0t14 l0t15
+ l1s0 l1s1 l1s2 l1t0 l1t1 l1t2 l1t3 l1t4 l1t5 l1t6 l1t7 l1t8 l1t9 l1t10 l1t11 l1t12 l1t13 l1t14 l1t15
+ sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 mon_en lane0 lane1 mon_q mon_clk fb vc vdd vss
xpll ref en pre b0 b1 b2 b3 icp0 icp1 icp2 icp3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vc ipi0 ipi1 vdd vss guphi_pll
xlane0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 l0s0 l0s1 l0s2
+ l0t0 l0t1 l0t2 l0t3 l0t4 l0t5 l0t6 l0t7 l0t8 l0t9 l0t10 l0t11 l0t12 l0t13 l0t14 l0t15
+ ipi0 lane0 vdd vss lane
xlane1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 l1s0 l1s1 l1s2
+ l1t0 l1t1 l1t2 l1t3 l1t4 l1t5 l1t6 l1t7 l1t8 l1t9 l1t10 l1t11 l1t12 l1t13 l1t14 l1t15
+ ipi1 lane1 vdd vss lane
* The monitor (spice/monitor.spice: two phase_buf taps, mon_mux, mon_xor, mon_flop, mon_ring): its mux
* takes the eight phases as in0..in7 and the two lane outputs, through its taps, as in8, in9;
* sa0..sa3 and sb0..sb3 pick the pair it reads,
* mon_en runs its free-running ring; mon_q and mon_clk go out to the counter in the logic.
xmon ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lane0 lane1 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 mon_en mon_q mon_clk
+ vdd vss monitor
.ends guphi_top
