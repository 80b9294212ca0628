v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mon_ring: the monitor's free-running sampling clock. Ports: en clk vdd vss.

Topology (24 devices, slvt, l = 20n, and five capacitors)
- r0 = NAND(r4, en) (parallel pmos, series nmos, nfin 1), then four inverters r1..r4, each of two
  series devices a side (nfin 1): five inverting stages, a ring when en is high.
- Cr0..Cr4 \{4.5f*cscale\} on the stage nodes set the frequency.
- Output buffer: two inverters (nfin 2, then nfin 4) from r3 to clk, for a sharp edge at the flop.
- en low: r0 high, r1 low, r2 high, r3 low, so clk is held low (the flop's precharge phase) and no
  current flows once the stages settle.

Operating point: stage nodes rail to rail with slow edges (about 0.2 ns 10-90 % at tt); clk rail to
rail with about 14 ps edges (tt), 22 ps (ss), 10 ps (ff).

Sizes, why
- Frequency near 0.9 GHz at tt: incommensurate with 4 GHz and 500 MHz (ratio 4.35 to 4 GHz), away from
  1 GHz (4:1 would put every sample at the same phase), and well below the clock that the counter can
  take. Two series devices slow each stage without longer gates; the capacitors do the rest.
- slvt: the smallest spread over corners that was tried (design runs, same topology: rvt with 2 fF
  gave 0.71 / 1.13 / 1.71 GHz at ss / tt / ff, slvt with 4.5 fF gives 0.60 / 0.92 / 1.34).
- Buffer nfin 2 and 4: drives the flop's clock pins (tail nfin 2 and four precharge pmos) and the
  counter's input.

Measured (benches/mon_accuracy.tcl, since renamed benches/monitor.tcl, part ring: the ring loaded by mon_flop's clock pins and 1 fF for the
counter): frequency 0.919 GHz at tt, 0.601 at ss, 1.343 at ff (ratio to 4 GHz 4.352, 6.657, 2.977);
power 14.0, 9.4, 21.1 uW; clk with en low 0.000 V at each corner. With wire loads doubled (cwire 0.3 fF,
tt): 0.893 GHz. A model of a 2^16-sample count at these ratios (part ring, count only) errs by at most
0.002, 0.017, 0.008 ps (0.022 ps at 0.893 GHz): the ratios are far enough from fractions of small
denominator.} -400 -684 0 0 0.3 0.3 {}
C {ipin.sym} -400 -150 0 0 {name=p1 lab=en}
C {opin.sym} -400 -120 0 0 {name=p2 lab=clk}
C {iopin.sym} -400 -90 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=Nr0pa model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=r0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=r4}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {asap7_pfet.sym} 220 0 0 0 {name=Nr0pb model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=r0}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vdd}
C {asap7_nfet.sym} 440 0 0 0 {name=Nr0na model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=r0}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=r4}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=r0n}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vss}
C {asap7_nfet.sym} 660 0 0 0 {name=Nr0nb model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=r0n}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vss}
C {asap7_pfet.sym} 880 0 0 0 {name=Nr1p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=r1p}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=r0}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=vdd}
C {asap7_pfet.sym} 1100 0 0 0 {name=Nr1p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=r1}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=r0}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=r1p}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vdd}
C {asap7_nfet.sym} 1320 0 0 0 {name=Nr1n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=r1}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=r0}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=r1n}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=vss}
C {asap7_nfet.sym} 1540 0 0 0 {name=Nr1n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 lab=r1n}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=r0}
C {lab_pin.sym} 1560 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1560 0 0 1 {name=l32 lab=vss}
C {asap7_pfet.sym} 0 140 0 0 {name=Nr2p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 110 0 1 {name=l33 lab=r2p}
C {lab_pin.sym} -20 140 0 0 {name=l34 lab=r1}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 140 0 1 {name=l36 lab=vdd}
C {asap7_pfet.sym} 220 140 0 0 {name=Nr2p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 240 110 0 1 {name=l37 lab=r2}
C {lab_pin.sym} 200 140 0 0 {name=l38 lab=r1}
C {lab_pin.sym} 240 170 0 1 {name=l39 lab=r2p}
C {lab_pin.sym} 240 140 0 1 {name=l40 lab=vdd}
C {asap7_nfet.sym} 440 140 0 0 {name=Nr2n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 460 110 0 1 {name=l41 lab=r2}
C {lab_pin.sym} 420 140 0 0 {name=l42 lab=r1}
C {lab_pin.sym} 460 170 0 1 {name=l43 lab=r2n}
C {lab_pin.sym} 460 140 0 1 {name=l44 lab=vss}
C {asap7_nfet.sym} 660 140 0 0 {name=Nr2n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 680 110 0 1 {name=l45 lab=r2n}
C {lab_pin.sym} 640 140 0 0 {name=l46 lab=r1}
C {lab_pin.sym} 680 170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 680 140 0 1 {name=l48 lab=vss}
C {asap7_pfet.sym} 880 140 0 0 {name=Nr3p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 900 110 0 1 {name=l49 lab=r3p}
C {lab_pin.sym} 860 140 0 0 {name=l50 lab=r2}
C {lab_pin.sym} 900 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 900 140 0 1 {name=l52 lab=vdd}
C {asap7_pfet.sym} 1100 140 0 0 {name=Nr3p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1120 110 0 1 {name=l53 lab=r3}
C {lab_pin.sym} 1080 140 0 0 {name=l54 lab=r2}
C {lab_pin.sym} 1120 170 0 1 {name=l55 lab=r3p}
C {lab_pin.sym} 1120 140 0 1 {name=l56 lab=vdd}
C {asap7_nfet.sym} 1320 140 0 0 {name=Nr3n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1340 110 0 1 {name=l57 lab=r3}
C {lab_pin.sym} 1300 140 0 0 {name=l58 lab=r2}
C {lab_pin.sym} 1340 170 0 1 {name=l59 lab=r3n}
C {lab_pin.sym} 1340 140 0 1 {name=l60 lab=vss}
C {asap7_nfet.sym} 1540 140 0 0 {name=Nr3n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1560 110 0 1 {name=l61 lab=r3n}
C {lab_pin.sym} 1520 140 0 0 {name=l62 lab=r2}
C {lab_pin.sym} 1560 170 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1560 140 0 1 {name=l64 lab=vss}
C {asap7_pfet.sym} 0 280 0 0 {name=Nr4p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 250 0 1 {name=l65 lab=r4p}
C {lab_pin.sym} -20 280 0 0 {name=l66 lab=r3}
C {lab_pin.sym} 20 310 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l68 lab=vdd}
C {asap7_pfet.sym} 220 280 0 0 {name=Nr4p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 240 250 0 1 {name=l69 lab=r4}
C {lab_pin.sym} 200 280 0 0 {name=l70 lab=r3}
C {lab_pin.sym} 240 310 0 1 {name=l71 lab=r4p}
C {lab_pin.sym} 240 280 0 1 {name=l72 lab=vdd}
C {asap7_nfet.sym} 440 280 0 0 {name=Nr4n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 460 250 0 1 {name=l73 lab=r4}
C {lab_pin.sym} 420 280 0 0 {name=l74 lab=r3}
C {lab_pin.sym} 460 310 0 1 {name=l75 lab=r4n}
C {lab_pin.sym} 460 280 0 1 {name=l76 lab=vss}
C {asap7_nfet.sym} 660 280 0 0 {name=Nr4n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 680 250 0 1 {name=l77 lab=r4n}
C {lab_pin.sym} 640 280 0 0 {name=l78 lab=r3}
C {lab_pin.sym} 680 310 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 680 280 0 1 {name=l80 lab=vss}
C {asap7_pfet.sym} 880 280 0 0 {name=Nb1p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 900 250 0 1 {name=l81 lab=rb}
C {lab_pin.sym} 860 280 0 0 {name=l82 lab=r3}
C {lab_pin.sym} 900 310 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 900 280 0 1 {name=l84 lab=vdd}
C {asap7_nfet.sym} 1100 280 0 0 {name=Nb1n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1120 250 0 1 {name=l85 lab=rb}
C {lab_pin.sym} 1080 280 0 0 {name=l86 lab=r3}
C {lab_pin.sym} 1120 310 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1120 280 0 1 {name=l88 lab=vss}
C {asap7_pfet.sym} 1320 280 0 0 {name=Nb2p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1340 250 0 1 {name=l89 lab=clk}
C {lab_pin.sym} 1300 280 0 0 {name=l90 lab=rb}
C {lab_pin.sym} 1340 310 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1340 280 0 1 {name=l92 lab=vdd}
C {asap7_nfet.sym} 1540 280 0 0 {name=Nb2n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1560 250 0 1 {name=l93 lab=clk}
C {lab_pin.sym} 1520 280 0 0 {name=l94 lab=rb}
C {lab_pin.sym} 1560 310 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1560 280 0 1 {name=l96 lab=vss}
C {capa.sym} 0 480 0 0 {name=Cr0 m=1 value=\{4.5f*cscale\}}
C {lab_pin.sym} 0 450 0 0 {name=l97 lab=r0}
C {lab_pin.sym} 0 510 0 0 {name=l98 lab=vss}
C {capa.sym} 110 480 0 0 {name=Cr1 m=1 value=\{4.5f*cscale\}}
C {lab_pin.sym} 110 450 0 0 {name=l99 lab=r1}
C {lab_pin.sym} 110 510 0 0 {name=l100 lab=vss}
C {capa.sym} 220 480 0 0 {name=Cr2 m=1 value=\{4.5f*cscale\}}
C {lab_pin.sym} 220 450 0 0 {name=l101 lab=r2}
C {lab_pin.sym} 220 510 0 0 {name=l102 lab=vss}
C {capa.sym} 330 480 0 0 {name=Cr3 m=1 value=\{4.5f*cscale\}}
C {lab_pin.sym} 330 450 0 0 {name=l103 lab=r3}
C {lab_pin.sym} 330 510 0 0 {name=l104 lab=vss}
C {capa.sym} 440 480 0 0 {name=Cr4 m=1 value=\{4.5f*cscale\}}
C {lab_pin.sym} 440 450 0 0 {name=l105 lab=r4}
C {lab_pin.sym} 440 510 0 0 {name=l106 lab=vss}
C {capa.sym} 0 650 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 0 620 0 0 {name=l107 lab=r0}
C {lab_pin.sym} 0 680 0 0 {name=l108 lab=vss}
C {capa.sym} 110 650 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 110 620 0 0 {name=l109 lab=r4}
C {lab_pin.sym} 110 680 0 0 {name=l110 lab=vss}
C {capa.sym} 220 650 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 220 620 0 0 {name=l111 lab=en}
C {lab_pin.sym} 220 680 0 0 {name=l112 lab=vss}
C {capa.sym} 330 650 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 330 620 0 0 {name=l113 lab=r0n}
C {lab_pin.sym} 330 680 0 0 {name=l114 lab=vss}
C {capa.sym} 440 650 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 440 620 0 0 {name=l115 lab=r1p}
C {lab_pin.sym} 440 680 0 0 {name=l116 lab=vss}
C {capa.sym} 550 650 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 550 620 0 0 {name=l117 lab=r1}
C {lab_pin.sym} 550 680 0 0 {name=l118 lab=vss}
C {capa.sym} 660 650 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 660 620 0 0 {name=l119 lab=r1n}
C {lab_pin.sym} 660 680 0 0 {name=l120 lab=vss}
C {capa.sym} 770 650 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 770 620 0 0 {name=l121 lab=r2p}
C {lab_pin.sym} 770 680 0 0 {name=l122 lab=vss}
C {capa.sym} 880 650 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 880 620 0 0 {name=l123 lab=r2}
C {lab_pin.sym} 880 680 0 0 {name=l124 lab=vss}
C {capa.sym} 990 650 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 990 620 0 0 {name=l125 lab=r2n}
C {lab_pin.sym} 990 680 0 0 {name=l126 lab=vss}
C {capa.sym} 1100 650 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 1100 620 0 0 {name=l127 lab=r3p}
C {lab_pin.sym} 1100 680 0 0 {name=l128 lab=vss}
C {capa.sym} 1210 650 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 1210 620 0 0 {name=l129 lab=r3}
C {lab_pin.sym} 1210 680 0 0 {name=l130 lab=vss}
C {capa.sym} 0 760 0 0 {name=Cw13 m=1 value=\{cwire\}}
C {lab_pin.sym} 0 730 0 0 {name=l131 lab=r3n}
C {lab_pin.sym} 0 790 0 0 {name=l132 lab=vss}
C {capa.sym} 110 760 0 0 {name=Cw14 m=1 value=\{cwire\}}
C {lab_pin.sym} 110 730 0 0 {name=l133 lab=r4p}
C {lab_pin.sym} 110 790 0 0 {name=l134 lab=vss}
C {capa.sym} 220 760 0 0 {name=Cw15 m=1 value=\{cwire\}}
C {lab_pin.sym} 220 730 0 0 {name=l135 lab=r4n}
C {lab_pin.sym} 220 790 0 0 {name=l136 lab=vss}
C {capa.sym} 330 760 0 0 {name=Cw16 m=1 value=\{cwire\}}
C {lab_pin.sym} 330 730 0 0 {name=l137 lab=rb}
C {lab_pin.sym} 330 790 0 0 {name=l138 lab=vss}
C {capa.sym} 440 760 0 0 {name=Cw17 m=1 value=\{cwire\}}
C {lab_pin.sym} 440 730 0 0 {name=l139 lab=clk}
C {lab_pin.sym} 440 790 0 0 {name=l140 lab=vss}
