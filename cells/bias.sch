v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference currents of guphi. Ports: en ibias ipi0 ipi1 vdd vss.
Topology: a diode-connected PMOS stack (an enable device under vdd, then three series pmos_lvt
of nfin 8, gate = drain = pg) above a resistor R1 = 32k x rscale and an NMOS enable to vss:
  Iref = (vdd - VSG) / (32k rscale), about 10 uA.
The gate line pg feeds three PMOS mirror stacks (enable + three series pmos_lvt, 4 fins a unit of
about 5 uA): ibias 3 units (15 uA, into the cp's diode), ipi0 and ipi1 4 units each (20 uA, into each
lane's ibn diode). Three devices in series stand in for a longer channel: output resistance.
en low: the NMOS enable opens the resistor's path, a PMOS pulls pg to vdd (every mirror off), the
series enables open, and an NMOS (gate enb) pulls each output to vss: no current, consumers' gates
at 0 V. No start-up circuit is needed: the resistor conducts whenever en is high.
Operating point (consumers: the real cp on ibias, nmos_lvt nfin 8 diodes on ipi0 and ipi1):
            rscale 0.8              1.0                 1.2
  tt  ibias 17.50 ipi 23.40  ibias 14.96 ipi 20.00  ibias 13.09 ipi 17.50 uA
  ss  ibias 15.47 ipi 20.69  ibias 13.44 ipi 17.97  ibias 11.91 ipi 15.91 uA
  ff  ibias 20.05 ipi 26.81  ibias 16.98 ipi 22.70  ibias 14.75 ipi 19.72 uA
  (each corner's own rscale: tt 1.0, ss 1.2, ff 0.8). The node voltage at ibias is 0.30-0.32 V,
  at ipi0/ipi1 0.28-0.30 V into those diodes. en low: every output at 0 V, 10 nA (tt) from vdd.
How it moves: as 1/rscale in part (the VSG rises as the current does: x1.17 at rscale 0.8, x0.875 at
  1.2, tt) and with vdd - VSG: slow and hot gives less, fast and cold more. The cp's current follows
  ibias, so the loop gain Icp x R1 moves much less than either: -4 % (ss) and +8 % (ff) against tt.
Sizes: R1 sets 15.0 uA of ibias at tt; 4 fins a unit keep the mirrors saturated down to about
  0.2 V across them (an output node at 0.45 V at ss leaves 0.215 V).
} 0 -566 0 0 0.35 0.35 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=en}
C {opin.sym} 0 40 0 0 {name=p2 lab=ibias}
C {opin.sym} 0 80 0 0 {name=p3 lab=ipi0}
C {opin.sym} 0 120 0 0 {name=p4 lab=ipi1}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {asap7_pfet.sym} 400 0 0 0 {name=Nenp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 0 0 0 {name=Nenn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 160 0 0 {name=Nre model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 130 0 0 {name=l9 sig_type=std_logic lab=ra}
C {lab_pin.sym} 380 160 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 190 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 160 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 160 0 0 {name=Nr1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 640 130 0 0 {name=l13 sig_type=std_logic lab=rb}
C {lab_pin.sym} 600 160 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 190 0 0 {name=l15 sig_type=std_logic lab=ra}
C {lab_pin.sym} 640 160 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 160 0 0 {name=Nr2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 860 130 0 0 {name=l17 sig_type=std_logic lab=rc}
C {lab_pin.sym} 820 160 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 190 0 0 {name=l19 sig_type=std_logic lab=rb}
C {lab_pin.sym} 860 160 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1060 160 0 0 {name=Nr3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1080 130 0 0 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1040 160 0 0 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1080 190 0 0 {name=l23 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1080 160 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {res.sym} 1280 160 0 0 {name=R1 m=1 value=\{32k*rscale\}}
C {lab_pin.sym} 1280 130 0 0 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 190 0 0 {name=l26 sig_type=std_logic lab=rn}
C {asap7_nfet.sym} 1500 160 0 0 {name=Nrn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 130 0 0 {name=l27 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1480 160 0 0 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 190 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 160 0 0 {name=l30 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 160 0 0 {name=Npu model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1740 130 0 0 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 160 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 1740 190 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 160 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 400 320 0 0 {name=Neibias model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 420 290 0 0 {name=l35 sig_type=std_logic lab=ibias_a}
C {lab_pin.sym} 380 320 0 0 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 350 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 320 0 0 {name=Nibias1 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 640 290 0 0 {name=l39 sig_type=std_logic lab=ibias_b}
C {lab_pin.sym} 600 320 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 350 0 0 {name=l41 sig_type=std_logic lab=ibias_a}
C {lab_pin.sym} 640 320 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 320 0 0 {name=Nibias2 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 860 290 0 0 {name=l43 sig_type=std_logic lab=ibias_c}
C {lab_pin.sym} 820 320 0 0 {name=l44 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 350 0 0 {name=l45 sig_type=std_logic lab=ibias_b}
C {lab_pin.sym} 860 320 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1060 320 0 0 {name=Nibias3 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1080 290 0 0 {name=l47 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 320 0 0 {name=l48 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1080 350 0 0 {name=l49 sig_type=std_logic lab=ibias_c}
C {lab_pin.sym} 1080 320 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1280 320 0 0 {name=Nzibias model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 290 0 0 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1260 320 0 0 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1300 350 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 320 0 0 {name=l54 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 480 0 0 {name=Neipi0 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 450 0 0 {name=l55 sig_type=std_logic lab=ipi0_a}
C {lab_pin.sym} 380 480 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 510 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 480 0 0 {name=Nipi01 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 640 450 0 0 {name=l59 sig_type=std_logic lab=ipi0_b}
C {lab_pin.sym} 600 480 0 0 {name=l60 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 510 0 0 {name=l61 sig_type=std_logic lab=ipi0_a}
C {lab_pin.sym} 640 480 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 480 0 0 {name=Nipi02 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 860 450 0 0 {name=l63 sig_type=std_logic lab=ipi0_c}
C {lab_pin.sym} 820 480 0 0 {name=l64 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 510 0 0 {name=l65 sig_type=std_logic lab=ipi0_b}
C {lab_pin.sym} 860 480 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1060 480 0 0 {name=Nipi03 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1080 450 0 0 {name=l67 sig_type=std_logic lab=ipi0}
C {lab_pin.sym} 1040 480 0 0 {name=l68 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1080 510 0 0 {name=l69 sig_type=std_logic lab=ipi0_c}
C {lab_pin.sym} 1080 480 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1280 480 0 0 {name=Nzipi0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 450 0 0 {name=l71 sig_type=std_logic lab=ipi0}
C {lab_pin.sym} 1260 480 0 0 {name=l72 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1300 510 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 480 0 0 {name=l74 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 640 0 0 {name=Neipi1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 610 0 0 {name=l75 sig_type=std_logic lab=ipi1_a}
C {lab_pin.sym} 380 640 0 0 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 670 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 640 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 640 0 0 {name=Nipi11 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 640 610 0 0 {name=l79 sig_type=std_logic lab=ipi1_b}
C {lab_pin.sym} 600 640 0 0 {name=l80 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 670 0 0 {name=l81 sig_type=std_logic lab=ipi1_a}
C {lab_pin.sym} 640 640 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 640 0 0 {name=Nipi12 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 860 610 0 0 {name=l83 sig_type=std_logic lab=ipi1_c}
C {lab_pin.sym} 820 640 0 0 {name=l84 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 670 0 0 {name=l85 sig_type=std_logic lab=ipi1_b}
C {lab_pin.sym} 860 640 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1060 640 0 0 {name=Nipi13 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1080 610 0 0 {name=l87 sig_type=std_logic lab=ipi1}
C {lab_pin.sym} 1040 640 0 0 {name=l88 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1080 670 0 0 {name=l89 sig_type=std_logic lab=ipi1_c}
C {lab_pin.sym} 1080 640 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1280 640 0 0 {name=Nzipi1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 610 0 0 {name=l91 sig_type=std_logic lab=ipi1}
C {lab_pin.sym} 1260 640 0 0 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1300 670 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 640 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 400 800 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 770 0 0 {name=l95 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 830 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 620 800 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 770 0 0 {name=l97 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 830 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 840 800 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 770 0 0 {name=l99 sig_type=std_logic lab=ra}
C {lab_pin.sym} 840 830 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 1060 800 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 770 0 0 {name=l101 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1060 830 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 1280 800 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 770 0 0 {name=l103 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 830 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 1500 800 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 770 0 0 {name=l105 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1500 830 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 1720 800 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 770 0 0 {name=l107 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1720 830 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 1940 800 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 770 0 0 {name=l109 sig_type=std_logic lab=ibias_a}
C {lab_pin.sym} 1940 830 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 400 960 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 930 0 0 {name=l111 sig_type=std_logic lab=ibias_b}
C {lab_pin.sym} 400 990 0 0 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 620 960 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 930 0 0 {name=l113 sig_type=std_logic lab=ibias_c}
C {lab_pin.sym} 620 990 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 840 960 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 930 0 0 {name=l115 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 990 0 0 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 1060 960 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 930 0 0 {name=l117 sig_type=std_logic lab=ipi0_a}
C {lab_pin.sym} 1060 990 0 0 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 1280 960 0 0 {name=Cw13 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 930 0 0 {name=l119 sig_type=std_logic lab=ipi0_b}
C {lab_pin.sym} 1280 990 0 0 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 1500 960 0 0 {name=Cw14 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 930 0 0 {name=l121 sig_type=std_logic lab=ipi0_c}
C {lab_pin.sym} 1500 990 0 0 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 1720 960 0 0 {name=Cw15 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 930 0 0 {name=l123 sig_type=std_logic lab=ipi0}
C {lab_pin.sym} 1720 990 0 0 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 1940 960 0 0 {name=Cw16 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 930 0 0 {name=l125 sig_type=std_logic lab=ipi1_a}
C {lab_pin.sym} 1940 990 0 0 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 400 1120 0 0 {name=Cw17 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 1090 0 0 {name=l127 sig_type=std_logic lab=ipi1_b}
C {lab_pin.sym} 400 1150 0 0 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 620 1120 0 0 {name=Cw18 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 1090 0 0 {name=l129 sig_type=std_logic lab=ipi1_c}
C {lab_pin.sym} 620 1150 0 0 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 840 1120 0 0 {name=Cw19 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 1090 0 0 {name=l131 sig_type=std_logic lab=ipi1}
C {lab_pin.sym} 840 1150 0 0 {name=l132 sig_type=std_logic lab=vss}
