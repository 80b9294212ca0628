v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mon_xor: the monitor's XOR, dual rail. Ports: a b y yb vdd vss. The port yb is added to the interface
(a b y vdd vss): mon_flop decides on y - yb, and needs a complement that crosses y with mirrored timing.

Topology (40 devices, all slvt, l = 20n)
- ab = NOT a, bb = NOT b: one inverter each (nfin 3).
- x = NOT(a.bb + ab.b) = XNOR and xo = NOT(a.b + ab.bb) = XOR: two AOI22 of the same structure. Each
  series pair of each AOI is split into two halves of reversed order (nfin 2 each), so that a and b
  meet the same stack positions: the gate is symmetric in a and b.
- y = NOT x = a XOR b and yb = NOT xo: one inverter each (nfin 3), to mon_flop's d and db.

Why dual rail: at every input edge one AOI pulls down while the other pulls up through a network of the
same structure, so y rising meets yb falling (and the reverse) with mirrored timing, and their crossing
follows the input edges alike for rising and falling pulses. A complement made by an inverter lags by a
gate delay and gave the sense-amplifier flop a 5.3 ps offset (docs/failures/2026-12-18-mon-sa-complement.md).

Operating point: a, b rail to rail at 4 GHz from mon_mux; y, yb rail to rail, one pulse per input edge
pair, two per period; the flop's two input gates (nfin 2) and the wire load on each output.

Sizes, why
- slvt, halves nfin 2, inverters nfin 3: a fast gate keeps the reading's error nearly independent of
  the pulse width. In design runs at tt (mux and XOR alone), halves of nfin 1 read a 25 ps spacing
  0.54 ps lower (relative) than a 62.5 ps one; halves of nfin 2 brought that to 0.23 ps, and inverters
  of nfin 3 with a stronger mux output to 0.18 ps; larger sizes load the mux more for little gain.
- The input inverters and the AOIs load a and b equally (22 fins of gate each).

Measured (benches/mon_accuracy.tcl, since renamed benches/monitor.tcl, part acc, with mon_mux and mon_flop in spice/monitor.spice): see the
figures in spice/monitor.spice; the differential reading (duty of y - yb > 0, times T/2) is the one that
the flop sees; the single-ended y at vdd/2 reads about 0.8 ps high at tt and is not used.} -400 -684 0 0 0.3 0.3 {}
C {ipin.sym} -400 -150 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=b}
C {opin.sym} -400 -90 0 0 {name=p3 lab=y}
C {opin.sym} -400 -60 0 0 {name=p4 lab=yb}
C {iopin.sym} -400 -30 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=Npia model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {asap7_nfet.sym} 220 0 0 0 {name=Nnia model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=ab}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vss}
C {asap7_pfet.sym} 440 0 0 0 {name=Npib model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=bb}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vdd}
C {asap7_nfet.sym} 660 0 0 0 {name=Nnib model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=bb}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vss}
C {asap7_nfet.sym} 880 0 0 0 {name=Nxn1a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=xd1}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=vss}
C {asap7_nfet.sym} 1100 0 0 0 {name=Nxn1b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=xd1}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=bb}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vss}
C {asap7_nfet.sym} 1320 0 0 0 {name=Nxn2a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=x}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=bb}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=xd2}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=vss}
C {asap7_nfet.sym} 1540 0 0 0 {name=Nxn2b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 lab=xd2}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=a}
C {lab_pin.sym} 1560 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1560 0 0 1 {name=l32 lab=vss}
C {asap7_nfet.sym} 0 140 0 0 {name=Nxn3a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 110 0 1 {name=l33 lab=x}
C {lab_pin.sym} -20 140 0 0 {name=l34 lab=ab}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=xd3}
C {lab_pin.sym} 20 140 0 1 {name=l36 lab=vss}
C {asap7_nfet.sym} 220 140 0 0 {name=Nxn3b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 240 110 0 1 {name=l37 lab=xd3}
C {lab_pin.sym} 200 140 0 0 {name=l38 lab=b}
C {lab_pin.sym} 240 170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 240 140 0 1 {name=l40 lab=vss}
C {asap7_nfet.sym} 440 140 0 0 {name=Nxn4a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 460 110 0 1 {name=l41 lab=x}
C {lab_pin.sym} 420 140 0 0 {name=l42 lab=b}
C {lab_pin.sym} 460 170 0 1 {name=l43 lab=xd4}
C {lab_pin.sym} 460 140 0 1 {name=l44 lab=vss}
C {asap7_nfet.sym} 660 140 0 0 {name=Nxn4b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 680 110 0 1 {name=l45 lab=xd4}
C {lab_pin.sym} 640 140 0 0 {name=l46 lab=ab}
C {lab_pin.sym} 680 170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 680 140 0 1 {name=l48 lab=vss}
C {asap7_pfet.sym} 880 140 0 0 {name=Nxp1a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 900 110 0 1 {name=l49 lab=x}
C {lab_pin.sym} 860 140 0 0 {name=l50 lab=a}
C {lab_pin.sym} 900 170 0 1 {name=l51 lab=xu1}
C {lab_pin.sym} 900 140 0 1 {name=l52 lab=vdd}
C {asap7_pfet.sym} 1100 140 0 0 {name=Nxp1b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1120 110 0 1 {name=l53 lab=xu1}
C {lab_pin.sym} 1080 140 0 0 {name=l54 lab=b}
C {lab_pin.sym} 1120 170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 140 0 1 {name=l56 lab=vdd}
C {asap7_pfet.sym} 1320 140 0 0 {name=Nxp2a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1340 110 0 1 {name=l57 lab=x}
C {lab_pin.sym} 1300 140 0 0 {name=l58 lab=b}
C {lab_pin.sym} 1340 170 0 1 {name=l59 lab=xu2}
C {lab_pin.sym} 1340 140 0 1 {name=l60 lab=vdd}
C {asap7_pfet.sym} 1540 140 0 0 {name=Nxp2b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1560 110 0 1 {name=l61 lab=xu2}
C {lab_pin.sym} 1520 140 0 0 {name=l62 lab=a}
C {lab_pin.sym} 1560 170 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1560 140 0 1 {name=l64 lab=vdd}
C {asap7_pfet.sym} 0 280 0 0 {name=Nxp3a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 250 0 1 {name=l65 lab=x}
C {lab_pin.sym} -20 280 0 0 {name=l66 lab=ab}
C {lab_pin.sym} 20 310 0 1 {name=l67 lab=xu3}
C {lab_pin.sym} 20 280 0 1 {name=l68 lab=vdd}
C {asap7_pfet.sym} 220 280 0 0 {name=Nxp3b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 240 250 0 1 {name=l69 lab=xu3}
C {lab_pin.sym} 200 280 0 0 {name=l70 lab=bb}
C {lab_pin.sym} 240 310 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 240 280 0 1 {name=l72 lab=vdd}
C {asap7_pfet.sym} 440 280 0 0 {name=Nxp4a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 460 250 0 1 {name=l73 lab=x}
C {lab_pin.sym} 420 280 0 0 {name=l74 lab=bb}
C {lab_pin.sym} 460 310 0 1 {name=l75 lab=xu4}
C {lab_pin.sym} 460 280 0 1 {name=l76 lab=vdd}
C {asap7_pfet.sym} 660 280 0 0 {name=Nxp4b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 680 250 0 1 {name=l77 lab=xu4}
C {lab_pin.sym} 640 280 0 0 {name=l78 lab=ab}
C {lab_pin.sym} 680 310 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 680 280 0 1 {name=l80 lab=vdd}
C {asap7_nfet.sym} 880 280 0 0 {name=Non1a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 900 250 0 1 {name=l81 lab=xo}
C {lab_pin.sym} 860 280 0 0 {name=l82 lab=a}
C {lab_pin.sym} 900 310 0 1 {name=l83 lab=od1}
C {lab_pin.sym} 900 280 0 1 {name=l84 lab=vss}
C {asap7_nfet.sym} 1100 280 0 0 {name=Non1b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1120 250 0 1 {name=l85 lab=od1}
C {lab_pin.sym} 1080 280 0 0 {name=l86 lab=b}
C {lab_pin.sym} 1120 310 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1120 280 0 1 {name=l88 lab=vss}
C {asap7_nfet.sym} 1320 280 0 0 {name=Non2a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1340 250 0 1 {name=l89 lab=xo}
C {lab_pin.sym} 1300 280 0 0 {name=l90 lab=b}
C {lab_pin.sym} 1340 310 0 1 {name=l91 lab=od2}
C {lab_pin.sym} 1340 280 0 1 {name=l92 lab=vss}
C {asap7_nfet.sym} 1540 280 0 0 {name=Non2b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1560 250 0 1 {name=l93 lab=od2}
C {lab_pin.sym} 1520 280 0 0 {name=l94 lab=a}
C {lab_pin.sym} 1560 310 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1560 280 0 1 {name=l96 lab=vss}
C {asap7_nfet.sym} 0 420 0 0 {name=Non3a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 390 0 1 {name=l97 lab=xo}
C {lab_pin.sym} -20 420 0 0 {name=l98 lab=ab}
C {lab_pin.sym} 20 450 0 1 {name=l99 lab=od3}
C {lab_pin.sym} 20 420 0 1 {name=l100 lab=vss}
C {asap7_nfet.sym} 220 420 0 0 {name=Non3b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 240 390 0 1 {name=l101 lab=od3}
C {lab_pin.sym} 200 420 0 0 {name=l102 lab=bb}
C {lab_pin.sym} 240 450 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 240 420 0 1 {name=l104 lab=vss}
C {asap7_nfet.sym} 440 420 0 0 {name=Non4a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 460 390 0 1 {name=l105 lab=xo}
C {lab_pin.sym} 420 420 0 0 {name=l106 lab=bb}
C {lab_pin.sym} 460 450 0 1 {name=l107 lab=od4}
C {lab_pin.sym} 460 420 0 1 {name=l108 lab=vss}
C {asap7_nfet.sym} 660 420 0 0 {name=Non4b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 680 390 0 1 {name=l109 lab=od4}
C {lab_pin.sym} 640 420 0 0 {name=l110 lab=ab}
C {lab_pin.sym} 680 450 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 680 420 0 1 {name=l112 lab=vss}
C {asap7_pfet.sym} 880 420 0 0 {name=Nop1a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 900 390 0 1 {name=l113 lab=xo}
C {lab_pin.sym} 860 420 0 0 {name=l114 lab=a}
C {lab_pin.sym} 900 450 0 1 {name=l115 lab=ou1}
C {lab_pin.sym} 900 420 0 1 {name=l116 lab=vdd}
C {asap7_pfet.sym} 1100 420 0 0 {name=Nop1b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1120 390 0 1 {name=l117 lab=ou1}
C {lab_pin.sym} 1080 420 0 0 {name=l118 lab=bb}
C {lab_pin.sym} 1120 450 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1120 420 0 1 {name=l120 lab=vdd}
C {asap7_pfet.sym} 1320 420 0 0 {name=Nop2a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1340 390 0 1 {name=l121 lab=xo}
C {lab_pin.sym} 1300 420 0 0 {name=l122 lab=bb}
C {lab_pin.sym} 1340 450 0 1 {name=l123 lab=ou2}
C {lab_pin.sym} 1340 420 0 1 {name=l124 lab=vdd}
C {asap7_pfet.sym} 1540 420 0 0 {name=Nop2b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1560 390 0 1 {name=l125 lab=ou2}
C {lab_pin.sym} 1520 420 0 0 {name=l126 lab=a}
C {lab_pin.sym} 1560 450 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1560 420 0 1 {name=l128 lab=vdd}
C {asap7_pfet.sym} 0 560 0 0 {name=Nop3a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 530 0 1 {name=l129 lab=xo}
C {lab_pin.sym} -20 560 0 0 {name=l130 lab=ab}
C {lab_pin.sym} 20 590 0 1 {name=l131 lab=ou3}
C {lab_pin.sym} 20 560 0 1 {name=l132 lab=vdd}
C {asap7_pfet.sym} 220 560 0 0 {name=Nop3b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 240 530 0 1 {name=l133 lab=ou3}
C {lab_pin.sym} 200 560 0 0 {name=l134 lab=b}
C {lab_pin.sym} 240 590 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 240 560 0 1 {name=l136 lab=vdd}
C {asap7_pfet.sym} 440 560 0 0 {name=Nop4a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 460 530 0 1 {name=l137 lab=xo}
C {lab_pin.sym} 420 560 0 0 {name=l138 lab=b}
C {lab_pin.sym} 460 590 0 1 {name=l139 lab=ou4}
C {lab_pin.sym} 460 560 0 1 {name=l140 lab=vdd}
C {asap7_pfet.sym} 660 560 0 0 {name=Nop4b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 680 530 0 1 {name=l141 lab=ou4}
C {lab_pin.sym} 640 560 0 0 {name=l142 lab=ab}
C {lab_pin.sym} 680 590 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 680 560 0 1 {name=l144 lab=vdd}
C {asap7_pfet.sym} 880 560 0 0 {name=Npo1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 900 530 0 1 {name=l145 lab=y}
C {lab_pin.sym} 860 560 0 0 {name=l146 lab=x}
C {lab_pin.sym} 900 590 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 900 560 0 1 {name=l148 lab=vdd}
C {asap7_nfet.sym} 1100 560 0 0 {name=Nno1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1120 530 0 1 {name=l149 lab=y}
C {lab_pin.sym} 1080 560 0 0 {name=l150 lab=x}
C {lab_pin.sym} 1120 590 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1120 560 0 1 {name=l152 lab=vss}
C {asap7_pfet.sym} 1320 560 0 0 {name=Npo2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1340 530 0 1 {name=l153 lab=yb}
C {lab_pin.sym} 1300 560 0 0 {name=l154 lab=xo}
C {lab_pin.sym} 1340 590 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1340 560 0 1 {name=l156 lab=vdd}
C {asap7_nfet.sym} 1540 560 0 0 {name=Nno2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1560 530 0 1 {name=l157 lab=yb}
C {lab_pin.sym} 1520 560 0 0 {name=l158 lab=xo}
C {lab_pin.sym} 1560 590 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1560 560 0 1 {name=l160 lab=vss}
C {capa.sym} 0 820 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 0 790 0 0 {name=l161 lab=ab}
C {lab_pin.sym} 0 850 0 0 {name=l162 lab=vss}
C {capa.sym} 110 820 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 110 790 0 0 {name=l163 lab=a}
C {lab_pin.sym} 110 850 0 0 {name=l164 lab=vss}
C {capa.sym} 220 820 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 220 790 0 0 {name=l165 lab=bb}
C {lab_pin.sym} 220 850 0 0 {name=l166 lab=vss}
C {capa.sym} 330 820 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 330 790 0 0 {name=l167 lab=b}
C {lab_pin.sym} 330 850 0 0 {name=l168 lab=vss}
C {capa.sym} 440 820 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 440 790 0 0 {name=l169 lab=x}
C {lab_pin.sym} 440 850 0 0 {name=l170 lab=vss}
C {capa.sym} 550 820 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 550 790 0 0 {name=l171 lab=xd1}
C {lab_pin.sym} 550 850 0 0 {name=l172 lab=vss}
C {capa.sym} 660 820 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 660 790 0 0 {name=l173 lab=xd2}
C {lab_pin.sym} 660 850 0 0 {name=l174 lab=vss}
C {capa.sym} 770 820 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 770 790 0 0 {name=l175 lab=xd3}
C {lab_pin.sym} 770 850 0 0 {name=l176 lab=vss}
C {capa.sym} 880 820 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 880 790 0 0 {name=l177 lab=xd4}
C {lab_pin.sym} 880 850 0 0 {name=l178 lab=vss}
C {capa.sym} 990 820 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 990 790 0 0 {name=l179 lab=xu1}
C {lab_pin.sym} 990 850 0 0 {name=l180 lab=vss}
C {capa.sym} 1100 820 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 1100 790 0 0 {name=l181 lab=xu2}
C {lab_pin.sym} 1100 850 0 0 {name=l182 lab=vss}
C {capa.sym} 1210 820 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 1210 790 0 0 {name=l183 lab=xu3}
C {lab_pin.sym} 1210 850 0 0 {name=l184 lab=vss}
C {capa.sym} 0 930 0 0 {name=Cw13 m=1 value=\{cwire\}}
C {lab_pin.sym} 0 900 0 0 {name=l185 lab=xu4}
C {lab_pin.sym} 0 960 0 0 {name=l186 lab=vss}
C {capa.sym} 110 930 0 0 {name=Cw14 m=1 value=\{cwire\}}
C {lab_pin.sym} 110 900 0 0 {name=l187 lab=xo}
C {lab_pin.sym} 110 960 0 0 {name=l188 lab=vss}
C {capa.sym} 220 930 0 0 {name=Cw15 m=1 value=\{cwire\}}
C {lab_pin.sym} 220 900 0 0 {name=l189 lab=od1}
C {lab_pin.sym} 220 960 0 0 {name=l190 lab=vss}
C {capa.sym} 330 930 0 0 {name=Cw16 m=1 value=\{cwire\}}
C {lab_pin.sym} 330 900 0 0 {name=l191 lab=od2}
C {lab_pin.sym} 330 960 0 0 {name=l192 lab=vss}
C {capa.sym} 440 930 0 0 {name=Cw17 m=1 value=\{cwire\}}
C {lab_pin.sym} 440 900 0 0 {name=l193 lab=od3}
C {lab_pin.sym} 440 960 0 0 {name=l194 lab=vss}
C {capa.sym} 550 930 0 0 {name=Cw18 m=1 value=\{cwire\}}
C {lab_pin.sym} 550 900 0 0 {name=l195 lab=od4}
C {lab_pin.sym} 550 960 0 0 {name=l196 lab=vss}
C {capa.sym} 660 930 0 0 {name=Cw19 m=1 value=\{cwire\}}
C {lab_pin.sym} 660 900 0 0 {name=l197 lab=ou1}
C {lab_pin.sym} 660 960 0 0 {name=l198 lab=vss}
C {capa.sym} 770 930 0 0 {name=Cw20 m=1 value=\{cwire\}}
C {lab_pin.sym} 770 900 0 0 {name=l199 lab=ou2}
C {lab_pin.sym} 770 960 0 0 {name=l200 lab=vss}
C {capa.sym} 880 930 0 0 {name=Cw21 m=1 value=\{cwire\}}
C {lab_pin.sym} 880 900 0 0 {name=l201 lab=ou3}
C {lab_pin.sym} 880 960 0 0 {name=l202 lab=vss}
C {capa.sym} 990 930 0 0 {name=Cw22 m=1 value=\{cwire\}}
C {lab_pin.sym} 990 900 0 0 {name=l203 lab=ou4}
C {lab_pin.sym} 990 960 0 0 {name=l204 lab=vss}
C {capa.sym} 1100 930 0 0 {name=Cw23 m=1 value=\{cwire\}}
C {lab_pin.sym} 1100 900 0 0 {name=l205 lab=y}
C {lab_pin.sym} 1100 960 0 0 {name=l206 lab=vss}
C {capa.sym} 1210 930 0 0 {name=Cw24 m=1 value=\{cwire\}}
C {lab_pin.sym} 1210 900 0 0 {name=l207 lab=yb}
C {lab_pin.sym} 1210 960 0 0 {name=l208 lab=vss}
