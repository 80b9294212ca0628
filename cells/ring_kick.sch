v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_kick: the ring's way out of its latched state (spice/ring.spice, inside the ring)
Ports: en n0 n1 n2 n3 n4 n5 n6 n7 vdd vss (docs/blocks.md). en low: x(1) = n0 held at vdd and
y(1) = n4 held at vss; en high: every device off. n0..n7 are the ring's nodes (n0, n4 the outputs
of stage 1: spice/ring.spice's header maps them).

Why (docs/failures/2026-12-23-ring-latch-state.md): the ring's common mode is a loop of four
inversions, non-inverting, so besides its oscillation the ring can latch with x(k) = y(k) in every
stage (n0, n2, n4, n6 high, the odd nodes low, or the mirror), and the weak cross pairs do not
undo it. Forcing one node only moves the ring into the latched state that agrees with the force.
A differential force on one stage (x(1) high and y(1) low at once) sets the ring downstream in
its differential mode against stage 1's own drive, so on release it oscillates, from the same
state whatever it started from.

Topology
- Nkp: pmos_lvt nfin 30, vdd to n0, gate en (on while en is low).
- Nkn: nmos_lvt nfin 15, n4 to vss, gate enb (on while en is low).
- Nip, Nin: the inverter en -> enb, pmos_lvt and nmos_lvt nfin 2.
- Dummies, every one off: Ndp(k) pmos_lvt nfin 30 from vdd to n(k), gate at vdd, on n1..n7;
  Ndn(k) nmos_lvt nfin 15 from n(k) to vss, gate at vss, on n0..n3 and n5..n7. So every node
  carries one PMOS drain of nfin 30 and one NMOS drain of nfin 15, off (on n0 the PMOS is Nkp,
  on n4 the NMOS is Nkn, whose gates sit at vdd and vss while en is high): all eight ring nodes
  carry the same load, and the ring's symmetry keeps the spacing T/8.
- Every local net, the ports included, carries Cw* \{cwire\} to vss.

Sizes, why
- Nkp and Nkn must overpower stage 1's drive at every corner, vc anywhere in 0 to 0.45 V: in the
  held state stage 1's inputs (n3 high, n7 low) drive n0 low through its fixed inverter's NMOS
  stacks (4 units of two slvt nfin 6 in series) and its starved branch, and n4 high through the
  PMOS stacks; the cross pair helps the kick. DC points of the ring with the kick on, started
  (nodeset) in the latched state and in its mirror (scratch decks of the ring alone, 2026-12-23):
  n0, n4 at lvt nfin 24/12: at ss vc 0.45 V 0.351 / 0.343 V (no differential state: the stages
  downstream not resolved); nfin 28/14: 0.393 / 0.259 V; nfin 30/15: 0.429 / 0.219 V (tt 0.483 /
  0.231, ff 0.522 / 0.249 at vc 0.45 V; at vc 0: tt 0.527 / 0.180, ss 0.480 / 0.164, ff 0.561 /
  0.200), every stage downstream at its rails, the same state from either latched start. nfin
  30/15 leaves about 0.1 V either side of vdd/2 at the weakest case (ss, vc 0.45 V): the chosen
  size. The worst case is ss at the top of vc, where stage 1's starved branch adds the most.
  In transient (benches/ring_start.tcl, make ring-start CORNER=C, 2026-12-23; its header has the
  table), the ring with its buffers, div8 and loads, band 8, started in the latched state and in
  its mirror, en high 2 ns, then en low 2 ns: n0 / n4 held at 0.527 / 0.180 V (tt, vc 0),
  0.462 / 0.186 V (ss, vc 0.310 V), 0.545 / 0.223 V (ff, vc 0.337 V), the same from both
  latched states.
- lvt: the kick devices are off in mission mode, so they should leak little into the ring; at
  vdd's full gate drive lvt and slvt gave nearly the same hold per fin (slvt nfin 24/12 held
  0.382 / 0.277 V at ss vc 0.45 V, lvt nfin 30/15 0.429 / 0.219), so the size is set by the fight
  and the fins, not by the threshold. rvt would need more fins, hence more load.
- The inverter en -> enb at nfin 2: it drives Nkn's gate (15 fins) and en's own load is Nkp's
  gate (30 fins) and Nip/Nin: en is a logic pin, held for the whole reset.
- Dummies equal to Nkp and Nkn: the load the kick adds to n0 and n4, copied on every node.

Contract: while en is low the ring is held in one fixed differential state (n0 high, n4 low,
the stages after it at their rails); when en rises through vdd/2 the ring oscillates within
0.03 ns (ph0's first crossing 14 to 26 ps after it, at its own frequency) and fb's first edge
follows within 1.8 ns (0.25 to 1.73 ns: div8's state; make ring-start CORNER=tt|ss|ff, band 8,
vc 0 and the corner's preset, from both latched states and a cold start, 2026-12-23).

What it costs the ring
- Load per node (the charge drawn by a 40 ps ramp of 0 to vdd and back on n0, n1 and n4, the
  cell alone with en high; scratch deck, 2026-12-23): 0.658 fF at tt, 0.621 / 0.634 fF (rise /
  fall) at ss, 0.690 fF at ff, its \{cwire\} of 0.15 fF included; n0, n1 and n4 within 0.0003 fF
  of each other.
- Frequency, given back: ring_stage's fixed load Cfx came down from 5.0 to 4.35 fF a node with
  this cell (2026-12-23), so the tuning is the ring's before the kick within 0.05 % at tt and
  +0.4 % at ss (cells/ring_stage.sch). Before that:
  the vco bench's band alone (VCO_BANDS=B signoff sim signoff/guphi.toml vco --corner
  C, its four vc points, this tree against the tree before the kick, 2026-12-23): tt band 7
  3.5007 / 3.7441 / 3.9151 / 4.1954 GHz against 3.5745 / 3.8248 / 4.0004 / 4.2885 at vc 0.20 /
  0.30 / 0.35 / 0.45 V: -2.06 to -2.17 %;
  ss band 3 3.5647 / 3.8446 / 4.0172 / 4.2678 GHz against 3.6689 / 3.9599 / 4.1392 / 4.3985:
  -2.84 to -2.97 % (a lighter band, so a larger share); tt band 0 (the lightest) 6.8468 /
  7.2724 / 7.5602 / 8.0283 GHz against 7.1117 / 7.5531 / 7.8524 / 8.3389: -3.72 %. Over the 1 %
  aimed for: the hold needs about 45 fins of device on each node (a smaller pair, nfin 24/12,
  left no differential DC point at ss vc 0.45 V), and each fin's drain is about 0.011 fF. A scratch run of the ring with eight buffers alone
  (tt, band 7, vc 0.325 V, the devices without the cell's wire) read -1.65 %.
- Leakage, en high, every node at 0 (the PMOS into each node) / at vdd (the NMOS out of it):
  5.5 / 2.1 nA a node at tt, 85 / 17 nA at ss (100 C), 2.0 / 1.2 nA at ff (0 C); against the
  stage's drive of about 0.6 mA, and alike on every node (scratch DC points, 2026-12-23).
- Spacing: every node carries the same devices, so the ring's symmetry holds: ring_mc's nominal
  sample (RING_MC_SAMPLES=1 signoff sim signoff/guphi.toml ring_mc --corner tt, 2026-12-23, this
  tree against the tree before) read a largest spacing error of 0.029 ps against 0.030 ps. Its
  mismatch draws are dealt in device order, and the kick's 18 devices come after the ring's
  stages, so the draws of every device after them move (sample 1: 1.35 ps against 1.22 ps). The
  30 samples with the kick (RING_MC_WORKERS=1 signoff sim signoff/guphi.toml ring_mc --corner C,
  2026-12-23 11:33-11:49 UTC): spacing_err_ps 2.279 / 2.371 / 2.444 ps at tt / ss / ff (2.49 ps
  at ss, the worst corner, in the CI run of 478f2d4, before the kick and on other draws);
  nominal 0.029 / 0.120 / 0.076 ps.} 0 -900 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=en}
C {iopin.sym} 0 40 0 0 {name=p2 lab=n0}
C {iopin.sym} 0 80 0 0 {name=p3 lab=n1}
C {iopin.sym} 0 120 0 0 {name=p4 lab=n2}
C {iopin.sym} 0 160 0 0 {name=p5 lab=n3}
C {iopin.sym} 0 200 0 0 {name=p6 lab=n4}
C {iopin.sym} 0 240 0 0 {name=p7 lab=n5}
C {iopin.sym} 0 280 0 0 {name=p8 lab=n6}
C {iopin.sym} 0 320 0 0 {name=p9 lab=n7}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 400 0 0 {name=p11 lab=vss}
C {asap7_pfet.sym} 400 0 0 0 {name=Nkp model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=n0}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 0 0 0 {name=Nkn model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=n4}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 0 0 0 {name=Nip model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1060 0 0 0 {name=Nin model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 1080 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1280 0 0 0 {name=Ndn0 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1500 0 0 0 {name=Ndp1 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1720 0 0 0 {name=Ndn1 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 1740 -30 0 0 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1700 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1940 0 0 0 {name=Ndp2 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 1960 -30 0 0 {name=l29 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1920 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 400 160 0 0 {name=Ndn2 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 620 160 0 0 {name=Ndp3 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 640 130 0 0 {name=l37 sig_type=std_logic lab=n3}
C {lab_pin.sym} 600 160 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 190 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 160 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 160 0 0 {name=Ndn3 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 860 130 0 0 {name=l41 sig_type=std_logic lab=n3}
C {lab_pin.sym} 820 160 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 190 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1060 160 0 0 {name=Ndp4 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 1080 130 0 0 {name=l45 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1040 160 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 190 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 160 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1280 160 0 0 {name=Ndp5 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 1300 130 0 0 {name=l49 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1260 160 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 190 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 160 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1500 160 0 0 {name=Ndn5 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 1520 130 0 0 {name=l53 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1480 160 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 190 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 160 0 0 {name=l56 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 160 0 0 {name=Ndp6 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 1740 130 0 0 {name=l57 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1700 160 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 190 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 160 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 160 0 0 {name=Ndn6 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 1960 130 0 0 {name=l61 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1920 160 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 190 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 160 0 0 {name=l64 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 320 0 0 {name=Ndp7 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 420 290 0 0 {name=l65 sig_type=std_logic lab=n7}
C {lab_pin.sym} 380 320 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 350 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 320 0 0 {name=Ndn7 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 640 290 0 0 {name=l69 sig_type=std_logic lab=n7}
C {lab_pin.sym} 600 320 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 350 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 320 0 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 400 560 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 530 0 0 {name=l73 sig_type=std_logic lab=en}
C {lab_pin.sym} 400 590 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 620 560 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 530 0 0 {name=l75 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 590 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 840 560 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 530 0 0 {name=l77 sig_type=std_logic lab=n0}
C {lab_pin.sym} 840 590 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 1060 560 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 530 0 0 {name=l79 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 590 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 1280 560 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 530 0 0 {name=l81 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1280 590 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 1500 560 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 530 0 0 {name=l83 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1500 590 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 1720 560 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 530 0 0 {name=l85 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1720 590 0 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 1940 560 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 530 0 0 {name=l87 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1940 590 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 400 720 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 690 0 0 {name=l89 sig_type=std_logic lab=n6}
C {lab_pin.sym} 400 750 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 620 720 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 690 0 0 {name=l91 sig_type=std_logic lab=n7}
C {lab_pin.sym} 620 750 0 0 {name=l92 sig_type=std_logic lab=vss}
