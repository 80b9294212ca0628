v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_pulse: the lane's retiming pulse. Ports: ce co p pb vdd vss. ce, co: pi_mux's buffered
complement phases of the even and the odd path (its ports end, ond: in phase with ph[e+4] and
ph[o+4], the complements of the selected ph[e] and ph[o]); p, pb: the pulse and its complement to
the 19 pi_ret.

Topology (32 devices)
- Nc (NOR2, lvt nfin 1: Ncpa, Ncpb in series from vdd, Ncna, Ncnb in parallel): ckb = not (ce or
  co); Nk (inverter, slvt nfin 1): ck0 = ce or co, which rises with the earlier of the two
  complements, ph[s+4] in segment s, that is at ph[s]'s fall, whatever the code within the
  segment; Ne1..Ne4 (four lvt inverters, nfin 1): ck = ck0 delayed by about 20 ps at tt (an even
  count, so ck keeps ck0's sense).
- Nd1..Nd5: five lvt inverters (nfin 1), dl5 = not ck delayed by about 26 ps at tt (0.35 V).
- Nw (NAND2 nfin 3): pn = not (ck and dl5), low from ck's rise until dl5 falls.
- Nbp, Nbb (inverters nfin 6/6): p = not pn, pb = not p.

Timing (tclsh benches/pi_mc.tcl -corner C -nominal 1 -codes 94,95,96,97,98,97,96,95,94 -delta
-190e-12, design-aid mode, its deck rerun with the pulse, latch, leg and gate nets saved,
2026-12-22; at vdd/2 or the differential zero, after ph[s]'s fall at the lane's input (ph5 in
segment 5, ph6 in segment 6); each gate net's crossing is that of ep - en or op - on, the phases
not selected placed by the selected ones' delay to their gate nets, 16.5 / 21.9 / 13.1 ps falling
and 18.4 / 22.8 / 15.2 ps rising at tt / ss / ff):
                                   tt          ss           ff
  ce or co rises                   9.1         12.8         6.8 ps
  p rises                          58.2-59.6   78.1-80.0    46.5-47.7 ps
  p wide                           23.7-24.1   31.4-31.8    18.7-19.2 ps  (peak 0.65, 0.61, 0.68 V)
  latch outputs move               76.9-88.0   103.0-117.3  61.6-70.5 ps
  legs' switch gates move          82.3-93.2   110.1-124.3  65.9-74.8 ps
  ph[s+1] falls at the gate nets   47.8        53.2         44.4 ps
  ph[s+2] falls at the gate nets   79.0        84.4         75.6 ps  (the window opens)
  ph[s-1] rises at the gate nets   110.6       116.0        107.0 ps (the window closes)
  legs' margins, early / late      3.3 / 17.4  25.7 / -8.4  -9.7 / 32.2 ps
The window is the 31.25 ps in which ph[s-1], ph[s], ph[s+1] and ph[s+2] are all low at the gate
nets: every phase that a leg or a select can move between at a segment boundary, downward (the
idle path from ph[s+1] to ph[s-1], leg 15 onto it) or upward (the idle path from ph[s] to ph[s+2],
leg 15 off it). A code landing there changes no current. It is fixed by the phases (62.5 to 93.75
ps after ph[s]'s fall, plus the gate nets' delay), while the chain that lands the code is gate
delay all through, 66 ps at ff and 110 ps at ss to the first leg's move (1.67 times), and the legs'
moves span 9 to 14 ps over the codes: the first move would have to fall in a span of 17 to 22 ps at every
corner, and the corners spread it over 44 ps. No count of stages meets both ends; four put the
shortfall about equally at the two ends: 9.7 ps early at ff, 8.4 ps late at ss.
What each end costs:
- ff early: the legs move between ph[s] and ph[s+1], both low at their gate nets from 44.4 ps (21.5
  ps before the first leg moves); the select reaches the idle path after ph[s+2] has fallen there:
  at the upward boundary 95 -> 96 the idle odd path's gate nets did not move (op - on held at -0.26
  V while the select changed ph5 to ph7). The early end costs nothing seen.
- ss late: at a downward boundary leg 15 joins ph[s-1]'s path up to 8.4 ps after ph[s-1] has risen
  at its gate net, so for that cycle the mixer's rising edge (out's falling edge) lacks part of one
  leg, and the next rising edge of out moves (by reading, through the poles' memory): the step
  96 -> 95 once a cycle reads +0.36 LSB at ss nominal (-1.46 with the pulse on ph[s]'s rise).
Even counts only: an odd count inverts ck, and the pulse then comes at ph[s]'s rise (three stages,
probed at ss and ff: steps read up to 2.3 LSB off). Two stages: the legs 97.1-111.4 ps at ss (4.2 ps
inside the late end) but at ff about 8 ps earlier than with four (17 ps before the window opens);
ff's steps read the same, and the whole ss ramp at seed 1027 gave dnl_up 0.44 and dnl_down 0.65 LSB
against 0.58 and 0.56 with four (pi_mc -corner ss -samples 27 -from 27 -codes all -delta
-190e-12, 2026-12-22; not built into the cell).
The code source must hold still around this pulse: the pulse that takes the code of window k + 1
rises 54 to 86 ps before the output edge of window k at ss (47 to 76 at tt, 37 to 66 at ff, over
the 16 codes of a segment), so in pi_mc the code changes 190 ps before that edge (-delta
-190e-12): its edges (10 to 90 %) then keep 78 ps or more from the pulse on either side, after p's
fall / before p's rise: tt 83.6 / 95.6, ss 82.6 / 87.5, ff 78.0 / 106.5 ps (the boundary decks at
tt and ff nominal, the whole ramp at ss seed 1027, rerun with p and the code pins saved,
2026-12-22).

Why
- The complements, not the selected phases' rising edges: with the pulse at ph[s]'s rise the code
  landed 111 to 125 ps after it at ss, while ph[s-1] was falling at its gate net (116 ps): at every
  downward segment boundary the one leg that moves, and the path it moves onto, took part of the
  output edge a cycle late (ss, seed 1027: one-cycle errors of +2 to +3.3 ps; the failure note "A
  downward segment boundary lands in a falling edge at ss"). Falling edges make out's rising edge,
  which the linearity reads; from ph[s]'s fall the code lands after all four phases have fallen,
  where a late landing only touches the rising edges.
- From the phases, not from the lane's output: out lags the phases by a latency that moves with
  corner (209 to 259 ps), so a register on out would land in a different part of the cycle at
  each corner; the phases' own edges do not move.
- The earlier of the two complements (a NOR), not the later (a NAND): from ph[s+1]'s fall the
  window comes 31.25 ps sooner after the clock edge, and that chain with no Ne stage at all (a NAND
  in place of the NOR, probed at ss, 2026-12-22) lands the code 119 to 133 ps after ph[s]'s fall,
  17 ps past the window's end.
- ce, co are buffer outputs whose low level is about 0.10 V (the level shifter's current): the
  NOR's inputs are lvt, so that 0.10 V leaves its NMOS off.
- Five delay stages: three gave 13 ps (p reached 0.22 V into its load) and five with nfin 3
  drivers 0.5 V, and no latch opened; seven stages left the lane's deck without an operating point
  (the failure note "Interpolator: the lane's retiming register, three drafts that did not work").
  lvt: about 5 ps a stage.
- Drivers nfin 6: p and pb each carry 19 latch gates of each kind and 20 wire loads (about 7 fF).} -40 -756 0 0 0.25 0.25 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ce}
C {ipin.sym} 0 20 0 0 {name=p2 lab=co}
C {opin.sym} 0 40 0 0 {name=p3 lab=p}
C {opin.sym} 0 60 0 0 {name=p4 lab=pb}
C {iopin.sym} 0 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 100 0 0 {name=p6 lab=vss}
C {asap7_pfet.sym} 240 0 0 0 {name=Ncpa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 -30 0 1 {name=l1 sig_type=std_logic lab=xc}
C {lab_pin.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=ce}
C {lab_pin.sym} 260 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 460 0 0 0 {name=Ncpb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=co}
C {lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=xc}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 680 0 0 0 {name=Ncna model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=ce}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 0 0 0 {name=Ncnb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=co}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1120 0 0 0 {name=Nkn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1100 0 0 0 {name=l18 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1140 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1340 0 0 0 {name=Nkp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1360 -30 0 1 {name=l21 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1320 0 0 0 {name=l22 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1360 30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1560 0 0 0 {name=Nd1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1780 0 0 0 {name=Nd1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l29 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 1760 0 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1800 30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 240 160 0 0 {name=Nd2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 130 0 1 {name=l33 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 220 160 0 0 {name=l34 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 260 190 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 160 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 460 160 0 0 {name=Nd2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 130 0 1 {name=l37 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 440 160 0 0 {name=l38 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 480 190 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 160 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 680 160 0 0 {name=Nd3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 130 0 1 {name=l41 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 660 160 0 0 {name=l42 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 700 190 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 160 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 900 160 0 0 {name=Nd3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 130 0 1 {name=l45 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 880 160 0 0 {name=l46 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 920 190 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 160 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1120 160 0 0 {name=Nd4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 130 0 1 {name=l49 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1100 160 0 0 {name=l50 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 1140 190 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 160 0 1 {name=l52 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1340 160 0 0 {name=Nd4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1360 130 0 1 {name=l53 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1320 160 0 0 {name=l54 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 1360 190 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 160 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1560 160 0 0 {name=Nd5n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 130 0 1 {name=l57 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 1540 160 0 0 {name=l58 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1580 190 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l60 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1780 160 0 0 {name=Nd5p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1800 130 0 1 {name=l61 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 1760 160 0 0 {name=l62 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1800 190 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 160 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 240 320 0 0 {name=Nwpa model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 260 290 0 1 {name=l65 sig_type=std_logic lab=pn}
C {lab_pin.sym} 220 320 0 0 {name=l66 sig_type=std_logic lab=ck}
C {lab_pin.sym} 260 350 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 320 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 460 320 0 0 {name=Nwpb model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 480 290 0 1 {name=l69 sig_type=std_logic lab=pn}
C {lab_pin.sym} 440 320 0 0 {name=l70 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 480 350 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 320 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 680 320 0 0 {name=Nwna model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 700 290 0 1 {name=l73 sig_type=std_logic lab=pn}
C {lab_pin.sym} 660 320 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 700 350 0 1 {name=l75 sig_type=std_logic lab=xw}
C {lab_pin.sym} 700 320 0 1 {name=l76 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 320 0 0 {name=Nwnb model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 920 290 0 1 {name=l77 sig_type=std_logic lab=xw}
C {lab_pin.sym} 880 320 0 0 {name=l78 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 920 350 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 320 0 1 {name=l80 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1120 320 0 0 {name=Nbpn model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1140 290 0 1 {name=l81 sig_type=std_logic lab=p}
C {lab_pin.sym} 1100 320 0 0 {name=l82 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1140 350 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 320 0 1 {name=l84 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1340 320 0 0 {name=Nbpp model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1360 290 0 1 {name=l85 sig_type=std_logic lab=p}
C {lab_pin.sym} 1320 320 0 0 {name=l86 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1360 350 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 320 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1560 320 0 0 {name=Nbbn model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1580 290 0 1 {name=l89 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 320 0 0 {name=l90 sig_type=std_logic lab=p}
C {lab_pin.sym} 1580 350 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 320 0 1 {name=l92 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1780 320 0 0 {name=Nbbp model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1800 290 0 1 {name=l93 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1760 320 0 0 {name=l94 sig_type=std_logic lab=p}
C {lab_pin.sym} 1800 350 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 320 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {capa.sym} 240 480 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 450 0 1 {name=l97 sig_type=std_logic lab=ce}
C {lab_pin.sym} 240 510 0 1 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 460 480 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 450 0 1 {name=l99 sig_type=std_logic lab=co}
C {lab_pin.sym} 460 510 0 1 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 680 480 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 680 450 0 1 {name=l101 sig_type=std_logic lab=p}
C {lab_pin.sym} 680 510 0 1 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 900 480 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 900 450 0 1 {name=l103 sig_type=std_logic lab=pb}
C {lab_pin.sym} 900 510 0 1 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 1120 480 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 450 0 1 {name=l105 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1120 510 0 1 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 1340 480 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 450 0 1 {name=l107 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1340 510 0 1 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 1560 480 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 1560 450 0 1 {name=l109 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1560 510 0 1 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 1780 480 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 1780 450 0 1 {name=l111 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 1780 510 0 1 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 240 640 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 610 0 1 {name=l113 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 240 670 0 1 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 460 640 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 610 0 1 {name=l115 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 460 670 0 1 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 680 640 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 680 610 0 1 {name=l117 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 680 670 0 1 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 900 640 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 900 610 0 1 {name=l119 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 900 670 0 1 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 1120 640 0 0 {name=Cw13 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 610 0 1 {name=l121 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1120 670 0 1 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 1340 640 0 0 {name=Cw14 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 610 0 1 {name=l123 sig_type=std_logic lab=xw}
C {lab_pin.sym} 1340 670 0 1 {name=l124 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 240 800 0 0 {name=Ne1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 770 0 1 {name=l125 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 220 800 0 0 {name=l126 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 260 830 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 800 0 1 {name=l128 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 460 800 0 0 {name=Ne1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 770 0 1 {name=l129 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 440 800 0 0 {name=l130 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 480 830 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 800 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 680 800 0 0 {name=Ne2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 770 0 1 {name=l133 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 660 800 0 0 {name=l134 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 700 830 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 800 0 1 {name=l136 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 900 800 0 0 {name=Ne2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 770 0 1 {name=l137 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 880 800 0 0 {name=l138 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 920 830 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 800 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {capa.sym} 1120 800 0 0 {name=Cw15 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 770 0 1 {name=l141 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1120 830 0 1 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 1340 800 0 0 {name=Cw16 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 770 0 1 {name=l143 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 1340 830 0 1 {name=l144 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 240 960 0 0 {name=Ne3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 930 0 1 {name=l145 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 220 960 0 0 {name=l146 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 260 990 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 960 0 1 {name=l148 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 460 960 0 0 {name=Ne3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 930 0 1 {name=l149 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 440 960 0 0 {name=l150 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 480 990 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 960 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 680 960 0 0 {name=Ne4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 930 0 1 {name=l153 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 960 0 0 {name=l154 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 700 990 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 960 0 1 {name=l156 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 900 960 0 0 {name=Ne4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 930 0 1 {name=l157 sig_type=std_logic lab=ck}
C {lab_pin.sym} 880 960 0 0 {name=l158 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 920 990 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 960 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {capa.sym} 1120 960 0 0 {name=Cw17 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 930 0 1 {name=l161 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1120 990 0 1 {name=l162 sig_type=std_logic lab=vss}
C {capa.sym} 1340 960 0 0 {name=Cw18 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 930 0 1 {name=l163 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1340 990 0 1 {name=l164 sig_type=std_logic lab=vss}
