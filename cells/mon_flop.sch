v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mon_flop: the monitor's sampling flop, a StrongARM sense amplifier with an SR latch. Ports: d db clk q
vdd vss. The port db is added to the interface (d clk q vdd vss): the flop decides on d - db, which
mon_xor gives as y and yb with mirrored timing, so that rising and falling pulses are sampled alike.

Topology (21 devices, rvt, l = 20n)
- clk low: Npc1..Npc4 precharge op, on and the pair's drains p1, p2 to vdd.
- clk rising: the tail Nt starts the pair Ni1 (d), Ni2 (db); the cross-coupled Nx1, Nx2 (nmos) and
  Npy1, Npy2 (pmos) regenerate; op falls when d > db, on when db > d.
- SR latch of two NAND2: qi = NAND(op, qb), qb = NAND(on, qi); it holds while op and on are both
  precharged high. q = NOT qb.
- No static current in either phase.

Operating point: d, db rail to rail from mon_xor; clk from mon_ring's buffer (about 14 ps edges at tt).
The sampling instant lies about 11 ps after the clock's mid-swing (tt); q changes once a clock period.

Sizes, why
- Tail, pair and cross-coupled nmos nfin 2: a short decision (a small aperture) against the 31 ps and
  wider pulses; pmos cross pair and precharge nfin 1: enough to restore op, on within the low phase.
- SR latch and output inverter nfin 1: they only carry the decision to the counter's input.
- A TSPC flop sampled rising and falling data 10.8 ps apart (docs/failures/2026-12-18-mon-tspc-aperture.md);
  a single-ended sense amplifier against vdd/2 or against an inverter's complement failed too
  (docs/failures/2026-12-18-mon-sa-complement.md).

Measured (benches/mon_accuracy.tcl, since renamed benches/monitor.tcl, part aper: the XOR's crossing stepped against the clock edge; clock
through a replica of mon_ring's buffer): latest arrival after the clock's mid-swing that is still
taken, rising d / falling d: 10.56 / 10.87 ps at tt, 15.01 / 15.22 at ss, 8.29 / 8.39 at ff (0.1 ps
steps). Offset (the width the flop takes off every pulse, so off every reading): 0.31, 0.20, 0.10 ps.} -400 -666 0 0 0.3 0.3 {}
C {ipin.sym} -400 -150 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=db}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -60 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -30 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {asap7_nfet.sym} 0 0 0 0 {name=Nt model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7_nfet.sym} 220 0 0 0 {name=Ni1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=p1}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=tl}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vss}
C {asap7_nfet.sym} 440 0 0 0 {name=Ni2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=p2}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=db}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=tl}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vss}
C {asap7_nfet.sym} 660 0 0 0 {name=Nx1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=op}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=on}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=p1}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vss}
C {asap7_nfet.sym} 880 0 0 0 {name=Nx2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=on}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=op}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=p2}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=vss}
C {asap7_pfet.sym} 1100 0 0 0 {name=Npy1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=op}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=on}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vdd}
C {asap7_pfet.sym} 1320 0 0 0 {name=Npy2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=on}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=op}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=vdd}
C {asap7_pfet.sym} 1540 0 0 0 {name=Npc1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 lab=op}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1560 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1560 0 0 1 {name=l32 lab=vdd}
C {asap7_pfet.sym} 0 140 0 0 {name=Npc2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 110 0 1 {name=l33 lab=on}
C {lab_pin.sym} -20 140 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 140 0 1 {name=l36 lab=vdd}
C {asap7_pfet.sym} 220 140 0 0 {name=Npc3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 240 110 0 1 {name=l37 lab=p1}
C {lab_pin.sym} 200 140 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 240 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 240 140 0 1 {name=l40 lab=vdd}
C {asap7_pfet.sym} 440 140 0 0 {name=Npc4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 460 110 0 1 {name=l41 lab=p2}
C {lab_pin.sym} 420 140 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 460 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 460 140 0 1 {name=l44 lab=vdd}
C {asap7_pfet.sym} 660 140 0 0 {name=Nqipa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 680 110 0 1 {name=l45 lab=qi}
C {lab_pin.sym} 640 140 0 0 {name=l46 lab=op}
C {lab_pin.sym} 680 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 680 140 0 1 {name=l48 lab=vdd}
C {asap7_pfet.sym} 880 140 0 0 {name=Nqipb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 110 0 1 {name=l49 lab=qi}
C {lab_pin.sym} 860 140 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 900 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 900 140 0 1 {name=l52 lab=vdd}
C {asap7_nfet.sym} 1100 140 0 0 {name=Nqina model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1120 110 0 1 {name=l53 lab=qi}
C {lab_pin.sym} 1080 140 0 0 {name=l54 lab=op}
C {lab_pin.sym} 1120 170 0 1 {name=l55 lab=l1}
C {lab_pin.sym} 1120 140 0 1 {name=l56 lab=vss}
C {asap7_nfet.sym} 1320 140 0 0 {name=Nqinb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1340 110 0 1 {name=l57 lab=l1}
C {lab_pin.sym} 1300 140 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1340 170 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1340 140 0 1 {name=l60 lab=vss}
C {asap7_pfet.sym} 1540 140 0 0 {name=Nqbpa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1560 110 0 1 {name=l61 lab=qb}
C {lab_pin.sym} 1520 140 0 0 {name=l62 lab=on}
C {lab_pin.sym} 1560 170 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1560 140 0 1 {name=l64 lab=vdd}
C {asap7_pfet.sym} 0 280 0 0 {name=Nqbpb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 250 0 1 {name=l65 lab=qb}
C {lab_pin.sym} -20 280 0 0 {name=l66 lab=qi}
C {lab_pin.sym} 20 310 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l68 lab=vdd}
C {asap7_nfet.sym} 220 280 0 0 {name=Nqbna model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 240 250 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 200 280 0 0 {name=l70 lab=on}
C {lab_pin.sym} 240 310 0 1 {name=l71 lab=l2}
C {lab_pin.sym} 240 280 0 1 {name=l72 lab=vss}
C {asap7_nfet.sym} 440 280 0 0 {name=Nqbnb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 460 250 0 1 {name=l73 lab=l2}
C {lab_pin.sym} 420 280 0 0 {name=l74 lab=qi}
C {lab_pin.sym} 460 310 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 460 280 0 1 {name=l76 lab=vss}
C {asap7_pfet.sym} 660 280 0 0 {name=Nqp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 680 250 0 1 {name=l77 lab=q}
C {lab_pin.sym} 640 280 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 680 310 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 680 280 0 1 {name=l80 lab=vdd}
C {asap7_nfet.sym} 880 280 0 0 {name=Nqn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 250 0 1 {name=l81 lab=q}
C {lab_pin.sym} 860 280 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 900 310 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 900 280 0 1 {name=l84 lab=vss}
C {capa.sym} 0 540 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 0 510 0 0 {name=l85 lab=tl}
C {lab_pin.sym} 0 570 0 0 {name=l86 lab=vss}
C {capa.sym} 110 540 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 110 510 0 0 {name=l87 lab=clk}
C {lab_pin.sym} 110 570 0 0 {name=l88 lab=vss}
C {capa.sym} 220 540 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 220 510 0 0 {name=l89 lab=p1}
C {lab_pin.sym} 220 570 0 0 {name=l90 lab=vss}
C {capa.sym} 330 540 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 330 510 0 0 {name=l91 lab=d}
C {lab_pin.sym} 330 570 0 0 {name=l92 lab=vss}
C {capa.sym} 440 540 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 440 510 0 0 {name=l93 lab=p2}
C {lab_pin.sym} 440 570 0 0 {name=l94 lab=vss}
C {capa.sym} 550 540 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 550 510 0 0 {name=l95 lab=db}
C {lab_pin.sym} 550 570 0 0 {name=l96 lab=vss}
C {capa.sym} 660 540 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 660 510 0 0 {name=l97 lab=op}
C {lab_pin.sym} 660 570 0 0 {name=l98 lab=vss}
C {capa.sym} 770 540 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 770 510 0 0 {name=l99 lab=on}
C {lab_pin.sym} 770 570 0 0 {name=l100 lab=vss}
C {capa.sym} 880 540 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 880 510 0 0 {name=l101 lab=qi}
C {lab_pin.sym} 880 570 0 0 {name=l102 lab=vss}
C {capa.sym} 990 540 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 990 510 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 990 570 0 0 {name=l104 lab=vss}
C {capa.sym} 1100 540 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 1100 510 0 0 {name=l105 lab=l1}
C {lab_pin.sym} 1100 570 0 0 {name=l106 lab=vss}
C {capa.sym} 1210 540 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 1210 510 0 0 {name=l107 lab=l2}
C {lab_pin.sym} 1210 570 0 0 {name=l108 lab=vss}
C {capa.sym} 0 650 0 0 {name=Cw13 m=1 value=\{cwire\}}
C {lab_pin.sym} 0 620 0 0 {name=l109 lab=q}
C {lab_pin.sym} 0 680 0 0 {name=l110 lab=vss}
