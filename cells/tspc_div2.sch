v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2: one true-single-phase-clock divide-by-two stage (three of them make div8, spice/div8.spice)
Ports: clk q qb vdd vss (docs/blocks.md); no port added.

Topology: a positive-edge TSPC flip-flop whose output qb is fed back as its data.
- Stage 1 (N1 p on qb, N2 p on clk, N3 n on qb): with clk low, x = not qb.
- Stage 2 (N4 p precharge on clk, N5 n on x, N6 n on clk): high while clk is low; with clk high,
  y = not x.
- Stage 3 (N7 p on y, N8 n on clk, N9 n on y): with clk high, qb = not y = x, the old qb inverted;
  with clk low it holds. So qb toggles on each rising edge of clk.
- Static inverter N10/N11: q = not qb, the output that clocks the next stage (or is fb); it keeps the
  next stage's load off the dynamic node qb.
- Every local net carries Cw* \{cwire\} to vss.

Operating point: clk is rail to rail, from a phase_buf (first stage of div8) or from the stage before.
The first stage toggles at the ring frequency: 1.55 to 8.6 GHz over the corners and bands of the vco
bench.

Sizes, why: all lvt nfin 2, small, since each stage drives only the next stage's clock (four gates of
nfin 2). At nfin 2 the divider divides by 8 at every
point of the vco bench at tt, ss and ff (div8_errors = 0: every period of fb holds 8 ring periods, up to
8.6 GHz at ff in band 0 at vc = 0.45 V).
} 0 -375 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {opin.sym} 0 40 0 0 {name=p2 lab=q}
C {opin.sym} 0 80 0 0 {name=p3 lab=qb}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {asap7_pfet.sym} 400 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1060 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1080 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1280 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=c}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=c}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1740 -30 0 0 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1700 0 0 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 1740 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1960 -30 0 0 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1920 0 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1960 30 0 0 {name=l31 sig_type=std_logic lab=e}
C {lab_pin.sym} 1960 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 400 160 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=e}
C {lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 620 160 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 640 130 0 0 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 160 0 0 {name=l38 sig_type=std_logic lab=qb}
C {lab_pin.sym} 640 190 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 160 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 160 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 130 0 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 160 0 0 {name=l42 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 190 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 1060 160 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 130 0 0 {name=l45 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 190 0 0 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 1280 160 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 130 0 0 {name=l47 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 190 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 1500 160 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 130 0 0 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 1500 190 0 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 1720 160 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 130 0 0 {name=l51 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1720 190 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 1940 160 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 130 0 0 {name=l53 sig_type=std_logic lab=y}
C {lab_pin.sym} 1940 190 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 400 320 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 290 0 0 {name=l55 sig_type=std_logic lab=c}
C {lab_pin.sym} 400 350 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 620 320 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 290 0 0 {name=l57 sig_type=std_logic lab=e}
C {lab_pin.sym} 620 350 0 0 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 840 320 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 290 0 0 {name=l59 sig_type=std_logic lab=q}
C {lab_pin.sym} 840 350 0 0 {name=l60 sig_type=std_logic lab=vss}
