* ring: the oscillator core, four pseudo-differential ring_stage cells, the last pair crossed.
*
* Ports (docs/blocks.md): vc b0 b1 b2 b3 en n0 n1 n2 n3 n4 n5 n6 n7 vdd vss
*   vc      control voltage (higher vc, higher frequency); the charge pump holds it in 0.20-0.45 V
*   b3:0    band code, DC levels at vdd or 0 (higher code, more capacitance, lower frequency)
*   en      low: the ring held in one fixed differential state by ring_kick (n0 high, n4 low); high:
*           the ring free (added port; guphi_pll ties it to its own en, low only in reset)
*   n0..n7  the eight ring nodes, unbuffered: the rising edge of n(k) follows that of n(k-1) by T/8
*
* Topology. Stage k takes (inp, inn) and drives (outp, outn) = (not inp, not inn), its cross-coupled
* pair holding outp and outn in antiphase. Call x(k), y(k) the outp, outn of stage k (k = 1..4).
* Stages 2..4 take (x(k-1), y(k-1)); stage 1 takes (y(4), x(4)): the crossed last pair makes the loop
* of four differential inversions inverting, so it oscillates with T = 8 td (td one stage delay).
* With x(1) rising at t = 0: x(2) falls at td, x(3) rises at 2 td, x(4) falls at 3 td, so y(4) rises
* at 3 td and x(1) falls at 4 td; the rising edges come in the order
*   x(1) at 0, y(2) at td, x(3) at 2 td, y(4) at 3 td, y(1) at 4 td, x(2) at 5 td, y(3) at 6 td,
*   x(4) at 7 td,
* which are named n0..n7. The ring's symmetry (stage k+1 repeats stage k, outputs swapped, td later)
* makes the spacing td = T/8 whatever the rise and fall times; only mismatch and unequal loading
* break it.
*
* Loading. Outside the ring each node n(k) drives one phase_buf (ph(k), to the two lanes and the
* monitor); n0 drives a second one, the ninth buffer, which sits inside div8 (div8's clk port is a ring
* node). To keep the eight nodes equally loaded, n1..n7 each carry here a dummy of one phase_buf
* input: CD(k) {0.87f*cscale} plus CDW(k) {cwire}. The phase_buf input was measured at 1.02 fF at tt
* (charge drawn from a 40 ps ramp of 0 to vdd with the buffer switching into its load, its own
* {cwire} included), 0.92 fF at ss and 1.17 fF at ff; the dummy is 1.02 fF at tt, 1.11 fF at ss and
* 0.93 fF at ff, so n0 and the other nodes differ by at most 0.24 fF, against 25 fF (band 0) to 60 fF
* (band 15) a node (estimated from the period's slope against the bank's capacitance, about 6.8 ps a
* fF at tt, on the ring before 2026-12-20; with the fixed load 4 fF smaller and the bank 15 x 0.6 fF
* larger, about 21 to 64 fF, by those changes alone): under 1 %, at most about 0.3 ps of stage delay. A capacitor in place of a dummy buffer
* saves the benches 20 devices a node; what the ring node sees of a buffer is its input load.
*
* The figures below are of the ring before its kick (2026-12-23), which slows it by about 2.1 % at
* tt in band 7, 2.8 to 3.0 % at ss in band 3 and 3.7 % at tt in band 0 (cells/ring_kick.sch's
* header). With the kick (signoff sim signoff/guphi.toml vco --corner C, 2026-12-23 11:21-11:33 UTC,
* by hand, two runs side by side): f_low 2.133 / 1.434 / 3.011 GHz, f_high 8.028 / 5.888 / 10.036
* GHz, least overlap 53.8 / 33.1 / 57.7 % at tt / ss / ff, div8_errors 0; ring_mc
* (RING_MC_WORKERS=1 signoff sim signoff/guphi.toml ring_mc --corner C, 2026-12-23 11:33-11:49
* UTC): worst 2.279 / 2.371 / 2.444 ps (sample 29, ph6 -> ph7, at each corner), no mismatch 0.029 /
* 0.120 / 0.076 ps; the rest of the table (4 GHz at, the wire doubled, range headroom) not run
* again on it.
* Measured (schematic; vco bench, benches/vco.tcl, with the nine buffers, div8, the lanes' pi_mux and
* the monitor's mon_mux: signoff sim signoff/guphi.toml vco --corner C, and with --at cwire=3e-16 for
* the wire doubled, 2026-12-20, the ring of commit 385f09e: fixed load 5 fF, bank unit 2.9 fF), and
* the band and control voltage of 4 GHz in that tuning:
*   corner  f_low (band 15, vc 0.20)  f_high (band 0, vc 0.45)  least overlap  4 GHz at
*   tt      2.159 GHz                 8.339 GHz                 52.8 %         band 7, vc = 0.351 V
*   ss      1.449 GHz                 6.111 GHz                 31.8 %         band 3, vc = 0.312 V
*   ff      3.053 GHz                 10.417 GHz                56.8 %         band 11, vc = 0.304 V
*   wire doubled (cwire = 0.30 fF):
*   tt      2.136 GHz                 7.824 GHz                 41.2 %
*   ss      1.434 GHz                 5.723 GHz                 34.2 %
*   ff      3.017 GHz                 9.821 GHz                 53.3 %
* Range headroom (tools/margins.tcl's definition, on these tunings): the bands cover 3.5-4.5 GHz with
* 20 % overlap for a ring from 0.736 (ss; 0.786 doubled) to 1.146 (ff; 1.160 doubled) of the
* schematic's speed.
* The ring of 1bc97cc (fixed load 9 fF, unit 2.3 fF) read 2.32 / 6.75 GHz at tt, 1.56 / 4.83 at ss,
* 3.27 / 8.70 at ff (4.58 GHz at ss and 3.23 GHz at ff doubled; k from 0.932, 0.982 doubled):
* docs/failures/2026-12-20-ring-range-headroom.md.
* Mismatch, the ring before 2026-12-20 (design runs, not a signoff bench: delvtrand of sigma 15 mV on every device of ring_stage
* and phase_buf, seeds 1..N, the ring with its buffers, div8 and transistor stand-ins for the lane and
* monitor inputs; largest |t(k+1) - t(k) - T/8| over the eight buffered phases):
*   tt, band 6, vc = 0.31 V (3.92 to 3.99 GHz), 30 samples: 0.72 ps rms, worst 2.10 ps
*   ss, band 1, vc = 0.31 V (4.05 to 4.11 GHz), 30 samples: 0.71 ps rms, worst 2.60 ps
* Mismatch, signoff bench ring_mc (benches/ring_mc.tcl: the vco bench's deck, delvtrand of sigma
* 15 mV on every one of its 1137 transistors, ring, buffers, div8 and the loads; samples 1..30 from
* seeds 1001..1030, each set to 4 GHz within 0.5 % by its own vc; largest |t(k+1) - t(k) - T/8| over
* the eight buffered phases; signoff sim signoff/guphi.toml ring_mc --corner C, dates below):
*   corner  worst (sample, pair)       rms of the 240 errors  no mismatch  f of the windows
*   tt      1.89 ps (6, ph0 -> ph1)    0.70 ps                0.03 ps      3.985 to 4.011 GHz
*           (2026-12-20, the ring of 2026-12-20, band 7; RING_MC_WORKERS=1, 39 runs, 13.6 CPU minutes, 45.2 ns)
*   the ring before 2026-12-20 (fixed load 9 fF, unit 2.3 fF), 2026-12-19:
*   tt      1.91 ps (6, ph0 -> ph1)    0.68 ps                0.03 ps      3.985 to 4.010 GHz
*   ss      2.36 ps (6, ph0 -> ph1)    0.71 ps                0.16 ps      3.981 to 4.012 GHz
*   ff      1.97 ps (6, ph0 -> ph1)    0.68 ps                0.08 ps      3.984 to 4.008 GHz
*   (ss and ff not run again on the new ring)
*
* The latched state and the kick (docs/failures/2026-12-23-ring-latch-state.md). Besides its
* oscillation the ring has a second stable state: x(k) = y(k) in every stage, alternating over k
* (n0, n2, n4, n6 high, n1, n3, n5, n7 low, or its mirror). The ring's common mode is a loop of four
* inversions, non-inverting, so it can latch; the cross pairs, weak against the fixed inverters, do
* not undo it. Forcing one node only moves the ring into the latched state that agrees with the
* force. ring_kick (cells/ring_kick.sch) forces stage 1 differentially while en is low: x(1) = n0 to
* vdd and y(1) = n4 to vss, each through a transistor that overpowers stage 1's own drive, so the
* stages downstream settle in the differential mode against it; when en rises the ring oscillates,
* from that one state whatever it started from. Its off devices (one PMOS and one NMOS drain on
* every node, the dummies included) load all eight nodes alike, so the spacing does not move; what
* they cost in frequency, the state held and the time from en's rise to a running fb are in
* ring_kick's header and benches/ring_start.tcl's (make ring-start CORNER=C).
*
* Use: guphi_pll connects n0..n7 to eight phase_buf (ph0..ph7) and n0 to div8's clk, and en to its
* own en, nothing else.
.subckt ring vc b0 b1 b2 b3 en n0 n1 n2 n3 n4 n5 n6 n7 vdd vss
x1 n3 n7 n0 n4 vc b0 b1 b2 b3 vdd vss ring_stage
x2 n0 n4 n5 n1 vc b0 b1 b2 b3 vdd vss ring_stage
x3 n5 n1 n2 n6 vc b0 b1 b2 b3 vdd vss ring_stage
x4 n2 n6 n7 n3 vc b0 b1 b2 b3 vdd vss ring_stage
* the kick: en low holds x(1) = n0 high and y(1) = n4 low (last, so that the stages' devices keep
* their place in a walk of the deck)
xkick en n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring_kick
* dummies for the ninth buffer (div8's) on n0
cd1 n1 vss {0.87f*cscale}
cd2 n2 vss {0.87f*cscale}
cd3 n3 vss {0.87f*cscale}
cd4 n4 vss {0.87f*cscale}
cd5 n5 vss {0.87f*cscale}
cd6 n6 vss {0.87f*cscale}
cd7 n7 vss {0.87f*cscale}
cdw1 n1 vss {cwire}
cdw2 n2 vss {cwire}
cdw3 n3 vss {cwire}
cdw4 n4 vss {cwire}
cdw5 n5 vss {cwire}
cdw6 n6 vss {cwire}
cdw7 n7 vss {cwire}
.ends ring
