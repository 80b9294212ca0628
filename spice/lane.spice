* lane: one lane's phase interpolator: pi_mux, 16 pi_leg, pi_out (cells/*.sch, netlisted to
* build/netlist/). Hand-written; no device of its own: every transistor, resistor and capacitor sits
* in the three cells.
*
* Ports (docs/blocks.md): ph0..ph7 s0 s1 s2 t0..t15 ibn out vdd vss
*   ph0..ph7  the eight ring phases, 45 degrees apart (ph[k+4] is the complement of ph[k]); each
*             sees one pi_mux input, an slvt inverter of nfin 2/2 (about 0.2 fF of gate) and the
*             cell's wire load: the same load on every phase
*   s2..s0    the pair select s = c[6:4] of the lane code c
*   t0..t15   the thermometer c[3:0]: t_i = 1 (vdd) steers leg i to pair B, so c[3:0] legs are on B
*             and the output sits (c[3:0]/16) of the way from ph[s] to ph[s+1]
*   ibn       the lane's tail reference: about 20 uA sourced by the bias block (ipi0 or ipi1),
*             terminated in pi_out's diode-connected nmos_slvt (nfin 1); each leg's tail mirrors it
*             1:1, and pi_out's three amplifier tails 2:1. Pin voltage: about 0.45 V at tt
*   out       the lane clock, rail to rail, rising c*T/128 after ph0's rising edge plus a fixed
*             latency (about 0.24 ns at tt, 0.26 ns at ss, 0.21 ns at ff)
*
* Topology: pi_mux buffers each phase once, selects A = (ph[s], ph[s+4]) and B = (ph[s+1],
* ph[s+5]) through one transmission gate per path (one shared decoder), and drives the four
* mixer gate nets ap, an, bp, bn through resistive level shifters (0.35 V to 0.65 V at tt). The 16
* pi_leg are the current-steering mixer: each leg's 20 uA tail goes to its A pair (t = 0) or its B
* pair (t = 1), through make-before-break switches (a cross-coupled NAND pair in each leg); all 32
* pairs share the drains outp/outn. tb, each leg's complement of t, comes from the leg's own
* inverter: it is an output of pi_leg, left to the local nets tb0..tb15 here.
* pi_out holds the mixer's loads (625 ohm, 40 fF each side: the first interpolating pole), a second
* RC pole (5 kohm, 10 fF), a two-stage resistor-loaded preamplifier (gain 4.6 to 8.1), the
* differential-to-single-ended amplifier and two inverters to out. out's rising edge follows the
* phases' falling edges (out falls as fp - fn rises).
* Why these choices, with their operating points: the three cells' headers.
*
* How the code reaches the lane: s2..s0 and t0..t15 are guphi_ctrl's outputs (l0_sel, l0_therm),
* registered on the reference clock and wired here with no retiming to the lane's own clock. A code
* change is therefore asynchronous to the phases; one that lands while a selected phase switches
* moves that one edge (measured at 1bc97cc, tt: -19.8 ps on out's falling edge when the select
* changed on a selected phase's edge). Not retimed here: a flop a line on out (19 lines, about 11
* devices a TSPC flop and a clock buffer: about 215 devices a lane, about 0.05 mW at 4 GHz by
* estimate from mon_flop's clock load) would cost more devices than the lane's 16 legs, in each of
* the three benches that hold a lane. pi_mc changes the code at a fixed time after the output edge
* that the nominal latency predicts (benches/pi_mc.tcl).
*
* Devices: 482 a lane (pi_mux 182, 16 pi_leg of 17, pi_out 28), from 340 at 1bc97cc (legs of 9,
* pi_out 14). The lane draws 0.34 mW at tt from vdd (benches/pi_mc.tcl, design-aid mode, codes 0 to
* 18, one sample, 2026-12-20); 0.64 mW at ff, 0.34 mW at ss (nominal, the same codes).
.subckt lane ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ibn out vdd vss
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 g0 g0b g1 g1b g2 g2b ep en op on ce co vdd vss pi_mux
xpulse ce co p pb vdd vss pi_pulse
xrs0 s0 p pb g0 g0b vdd vss pi_ret
xrs1 s1 p pb g1 g1b vdd vss pi_ret
xrs2 s2 p pb g2 g2b vdd vss pi_ret
xr0 t0 p pb q0 qb0 vdd vss pi_ret
xr1 t1 p pb q1 qb1 vdd vss pi_ret
xr2 t2 p pb q2 qb2 vdd vss pi_ret
xr3 t3 p pb q3 qb3 vdd vss pi_ret
xr4 t4 p pb q4 qb4 vdd vss pi_ret
xr5 t5 p pb q5 qb5 vdd vss pi_ret
xr6 t6 p pb q6 qb6 vdd vss pi_ret
xr7 t7 p pb q7 qb7 vdd vss pi_ret
xr8 t8 p pb q8 qb8 vdd vss pi_ret
xr9 t9 p pb q9 qb9 vdd vss pi_ret
xr10 t10 p pb q10 qb10 vdd vss pi_ret
xr11 t11 p pb q11 qb11 vdd vss pi_ret
xr12 t12 p pb q12 qb12 vdd vss pi_ret
xr13 t13 p pb q13 qb13 vdd vss pi_ret
xr14 t14 p pb q14 qb14 vdd vss pi_ret
xr15 t15 p pb q15 qb15 vdd vss pi_ret
xl0 ep en op on q0 qb0 ibn outp outn vdd vss pi_leg
xl1 ep en op on q1 qb1 ibn outp outn vdd vss pi_leg
xl2 ep en op on q2 qb2 ibn outp outn vdd vss pi_leg
xl3 ep en op on q3 qb3 ibn outp outn vdd vss pi_leg
xl4 ep en op on q4 qb4 ibn outp outn vdd vss pi_leg
xl5 ep en op on q5 qb5 ibn outp outn vdd vss pi_leg
xl6 ep en op on q6 qb6 ibn outp outn vdd vss pi_leg
xl7 ep en op on q7 qb7 ibn outp outn vdd vss pi_leg
xl8 ep en op on q8 qb8 ibn outp outn vdd vss pi_leg
xl9 ep en op on q9 qb9 ibn outp outn vdd vss pi_leg
xl10 ep en op on q10 qb10 ibn outp outn vdd vss pi_leg
xl11 ep en op on q11 qb11 ibn outp outn vdd vss pi_leg
xl12 ep en op on q12 qb12 ibn outp outn vdd vss pi_leg
xl13 ep en op on q13 qb13 ibn outp outn vdd vss pi_leg
xl14 ep en op on q14 qb14 ibn outp outn vdd vss pi_leg
xl15 ep en op on q15 qb15 ibn outp outn vdd vss pi_leg
xout outp outn out ibn vdd vss pi_out
.ends lane
