* lane: one lane's phase interpolator: pi_mux, pi_pulse, 19 pi_ret, 16 pi_leg, pi_out (cells/*.sch,
* netlisted to build/netlist/). Hand-written; no device of its own: every transistor, resistor and
* capacitor sits in the cells.
*
* Ports (docs/blocks.md): ph0..ph7 s0 s1 s2 t0..t15 ibn out vdd vss
*   ph0..ph7  the eight ring phases, 45 degrees apart (ph[k+4] is the complement of ph[k]); each
*             sees one pi_mux input, an slvt inverter of nfin 2/2 (about 0.2 fF of gate) and the
*             cell's wire load: the same load on every phase
*   s2..s0    the Gray code g = s xor (s >> 1) of the segment s = c[6:4] of the lane code c
*   t0..t15   the legs: t_i = 1 (vdd) steers leg i to the segment's odd phase. The logic drives
*             t_i = (i < c[3:0]) xor c[4] (rtl/guphi_pkg.sv lane_sel, lane_legs; lib/lane_code.tcl),
*             so that the output sits (c[3:0]/16) of the way from ph[s] to ph[s+1] in every segment
*             and every one-code step changes one t pin (a boundary one s pin too)
*   ibn       the lane's tail reference: about 20 uA sourced by the bias block (ipi0 or ipi1),
*             terminated in pi_out's diode-connected nmos_slvt (nfin 1); each leg's tail mirrors it
*             1:1, and pi_out's three amplifier tails 2:1. Pin voltage: about 0.45 V at tt
*   out       the lane clock, rail to rail, rising c*T/128 after ph0's rising edge plus a fixed
*             latency (about 0.24 ns at tt, 0.26 ns at ss, 0.21 ns at ff)
*
* Topology: pi_mux buffers each phase once and selects an even-phase path E = (ph[e], ph[e+4]) and
* an odd-phase path O = (ph[o], ph[o+4]), ph[e] and ph[o] the even and the odd one of ph[s] and
* ph[s+1], through one transmission gate per path, and drives the four mixer gate nets ep, en, op,
* on through resistive level shifters (0.35 V to 0.65 V at tt). The 16 pi_leg are the
* current-steering mixer: each leg's 20 uA tail goes to its A pair (on E, t = 0) or its B pair (on
* O, t = 1), through make-before-break switches (a cross-coupled NAND pair in each leg); all 32
* pairs share the drains outp/outn. A segment boundary moves one leg and switches only the select of
* the path that then carries no leg (the Gray code's one changing pin).
* pi_out holds the mixer's loads (625 ohm, 40 fF each side: the first interpolating pole), a second
* RC pole (5 kohm, 10 fF), a two-stage resistor-loaded preamplifier (gain 4.6 to 8.1), the
* differential-to-single-ended amplifier and two inverters to out. out's rising edge follows the
* phases' falling edges (out falls as fp - fn rises).
*
* Retiming: the code comes from guphi_ctrl's registers on the reference clock, asynchronous to the
* lane's phase. Each of the 19 code pins goes through a pi_ret latch (q, qb; g0..g2 and their
* complements to pi_mux, q_i and qb_i to leg i as t and tb) that opens for about 24 ps at tt (31 at
* ss, 19 at ff) on pi_pulse's pulse; pi_pulse makes it from pi_mux's buffered complement phases of
* the E and O paths (its ports end, ond: ce, co here), at the rising edge of the earlier of the two,
* ph[s+4], that is at ph[s]'s fall, and four delay stages. The code thus lands at the mixer (the
* legs' switch gates) 82 to 93 ps after ph[s] falls at tt, 110 to 124 at ss, 66 to 75 at ff
* (pi_pulse's header, Timing), against the window in which ph[s-1], ph[s], ph[s+1] and ph[s+2] are
* all low at their gate nets, 79 to 111 ps at tt, 84 to 116 at ss, 76 to 107 at ff: every phase
* that a segment boundary moves a leg or a select between, downward or upward, so that a code
* landing there changes no current. The window is fixed by the phases and the landing is gate
* delay, so no count of stages meets it at every corner: with four the legs move 3.3 ps inside its
* start and 17.4 ps inside its end at tt, 8.4 ps past its end at ss, 9.7 ps before its start at ff,
* the two shortfalls about equal. Early at ff costs nothing seen: the two phases that a leg moves
* between have fallen 21 ps before, and the idle path's select reaches its gate nets after ph[s+2]
* has fallen there. Late at ss, at a downward boundary leg 15 joins ph[s-1]'s path after ph[s-1]
* has begun to rise, and the next output edge moves for one cycle (the step 96 -> 95 once a cycle,
* tclsh benches/pi_mc.tcl -corner ss -nominal 1 -samples 27 -from 27 -codes 94,95,96,97,98,97,96,
* 95,94 -delta -190e-12, 2026-12-22: +0.36 LSB nominal, +0.38 at seed 1027, against -1.46 and -1.55
* with the pulse from ph[s]'s rise, the same run at -delta -70e-12 on the lane before; the failure
* note "A downward segment boundary lands in a falling edge at ss"). out's rising edge follows the
* falling edges, which the code now never meets. Clocked from the phases, not from out: out's
* latency moves with corner (209 to 259 ps), the phases' edges do not. The pulse that takes the
* code of window k + 1 comes 37 to 86 ps before window k's output edge, over the codes and corners,
* so a code source timed to the output must change outside it: pi_mc sets the code 190 ps before the
* expected output edge (78 ps or more from the pulse either side). A code
* pin that changes during the pulse lands at that change (within the pulse); the logic's code
* changes one pin a cycle, so a latch that takes the old or the new level gives the old or the new
* code: at a segment boundary the logic moves the leg pin and the select pin in two cycles, through
* a middle state (the select of 16k - 1 with the legs of 16k: every leg on the phase both segments
* share, code 16k at the output), up the leg first, down the select first (rtl/lane_slew.sv). The
* logic never jumps: it moves a lane's code at most one code a reference cycle toward the code
* written, the shorter way round, so a write of d codes reaches these pins as d one-code steps
* (and one select step at each boundary crossed).
* Why these choices, with their operating points: the cells' headers.
*
* Devices: 584 a lane (pi_mux 104, pi_pulse 32, 19 pi_ret of 8, 16 pi_leg of 15, pi_out 56; the
* move of pi_pulse's clock to the complement phases on 2026-12-22 added none, the halving of pi_out's
* duty-cycle loop's own offset the same day 12: 572 before it), 548 before
* pi_out's duty-cycle loop (16) and pi_pulse's four delay stages (8) on 2026-12-21, and from 482
* on 2026-12-20 before the even/odd multiplexer (pi_mux 182, legs of 17, no retiming). Power from
* vdd (benches/pi_mc.tcl under signoff, 4 samples, all codes, 2026-12-20): 0.508, 0.377, 0.704 mW at
* tt, ss, ff, against 0.47, 0.35, about 0.67 mW before; at tt over codes 13 to 19 (nominal,
* design-aid mode) 0.484 against 0.461 mW. About 0.04 mW of it is pi_pulse's (by estimate: p and
* pb, about 7 fF each, and its delay line, once a period).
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
