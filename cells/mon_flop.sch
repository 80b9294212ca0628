v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mon_flop: the monitor's sampling flop, a StrongARM sense amplifier and matched inverters, then a
hold latch on the output: q takes the decision shortly after clk rises and holds it through clk's low
phase until shortly after the next rise (the logic takes q on mon_clk's falling edge, rtl/mon_count.sv).
Ports: d db clk q vdd vss. The port db is added to the interface (d clk q vdd vss): the flop decides
on d - db, which mon_xor gives as y and yb with mirrored timing, so that rising and falling pulses are
sampled alike.

Topology (37 devices, rvt, l = 20n)
- clk low: Npc1..Npc4 precharge op, on and the pair's drains p1, p2 to vdd.
- clk rising: the tail Nt starts the pair Ni1 (d), Ni2 (db); the cross-coupled Nx1, Nx2 (nmos) and
  Npy1, Npy2 (pmos) regenerate; op falls when d > db, on when db > d.
- op and on each drive one inverter of the same size (Nsp/Nsn to opb, Nrp/Nrn to onb), and nothing
  else; opb and onb each drive one more inverter of the same size (Nqrp/Nqrn to qr, Nqsp/Nqsn to
  qs); qf = NOT qr (Nqp/Nqn), and a dummy inverter on qs (Ndp/Ndn, output qd, loaded only by its
  wire) gives qr and qs the same load. Every node from op and on to qf is a function of op and on
  alone: at each clock edge the sense amplifier starts from the same precharged state whatever it
  decided last. qf is the decision while clk is high and 0 while clk is low.
- Hold latch (14 devices) after qf: Nfbp/Nfbn, qfb = NOT qf (the only load on qf: one gate pair);
  a local clock of two inverters, ckb = NOT clk (Nckp/Nckn, the latch's only load on clk) and
  ckd = NOT ckb (Ncdp/Ncdn); a transmission gate Ntn (gate ckd) / Ntp (gate ckb) from qfb to x,
  on while clk is high; q = NOT x (Nxp/Nxn); a clocked inverter from q back to x (Nkp1 gate q,
  Nkp2 gate ckd; Nkn2 gate ckb, Nkn1 gate q), on while clk is low. clk high: x follows qfb, q
  follows qf (through the precharged 0 for about one sense-amplifier delay after each rise); clk
  low: q holds the last decision, whatever qf does after clk falls. The gate opens and closes on
  ckd / ckb, two and one inverter delays after clk: it closes before qf's return to 0 reaches qfb
  (five stages after clk falls: op, opb, qr, qf, qfb).
- No static current in either phase. With clk held low (the monitor idle) every series node of the
  clocked inverter is held through a device that is on (kp through Nkp1 or Nkp2, kn through Nkn2),
  so no node of the latch floats while the monitor idles.

Why the latch sits here: without it q held the decision only while clk was high and fell back to 0
some 26 to 49 ps after clk fell, while the logic took q on that same falling edge: a hold race
(docs/failures/2026-12-20-mon-q-capture-race.md). Inside the cell, every bench that checks the flop
(its thresholds after a 1 and after a 0, its aperture, mon_ring's load) checks the latch with it.

Why the sense amplifier has no latch of its own (docs/failures/2026-12-20-mon-flop-memory.md): any
latch on op, on or the first inverters that holds the last decision through the next evaluation
leaves a memory. With an SR latch of two NOR2 on opb, onb (27 devices) the previous decision moved
the threshold by 0.10 ps at tt and 0.50 ps at ss; with that latch behind a NAND2 gate opened 2 or 4
inverter delays after clk (a design check at ss, 2026-12-20) it still moved it by 0.70 to 0.75 ps;
without the latch by 0.004 ps at tt and 0.0125 ps at ss. Before that, the flop of 1bc97cc drove a
NAND2 latch from op, on directly: 1.04 ps at tt. The hold latch here is four inverting stages from
op and on, reached only through qf's one gate pair; the gate's charge meets qfb, not qf; and its
clock load on clk is one inverter's input, whose charge does not depend on the latch's state.

Operating point: d, db rail to rail from mon_xor; clk from mon_ring's buffer (about 14 ps edges at tt).
The sampling instant lies about 10.6 ps after the clock's mid-swing (tt).

Sizes, why
- Tail, pair and cross-coupled nmos nfin 2: a short decision (a small aperture) against the 31 ps and
  wider pulses; pmos cross pair and precharge nfin 1: enough to restore op, on within the low phase.
- Inverters, output and dummy inverters nfin 1: they only carry the decision to the latch; the
  smallest gate load on op and on.
- Latch nfin 1 throughout: it switches once a clock period at most, has half a period to settle
  before the logic takes q, and drives q (a kit flop's D pin, about 0.6 fF, and its wire) with the
  drive the flop's last inverter had before the latch; the smallest load on qf and on clk (the
  local clock inverter adds one gate pair of nfin 1 to mon_ring's output, beside the sense
  amplifier's six fins).
- A TSPC flop sampled rising and falling data 10.8 ps apart (docs/failures/2026-12-18-mon-tspc-aperture.md);
  a single-ended sense amplifier against vdd/2 or against an inverter's complement failed too
  (docs/failures/2026-12-18-mon-sa-complement.md).

Measured: benches/monitor_spec.tcl's part thr (the four thresholds by bisection, the previous
decision forced, clocked at mon_ring's own period, 13 steps), benches/monitor.tcl (its parts aper,
acc and qwin, q's timing against clk): their headers.} -400 -606 0 0 0.3 0.3 {}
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
C {asap7_pfet.sym} 660 140 0 0 {name=Nsp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 680 110 0 1 {name=l45 lab=opb}
C {lab_pin.sym} 640 140 0 0 {name=l46 lab=op}
C {lab_pin.sym} 680 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 680 140 0 1 {name=l48 lab=vdd}
C {asap7_nfet.sym} 880 140 0 0 {name=Nsn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 110 0 1 {name=l49 lab=opb}
C {lab_pin.sym} 860 140 0 0 {name=l50 lab=op}
C {lab_pin.sym} 900 170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 900 140 0 1 {name=l52 lab=vss}
C {asap7_pfet.sym} 1100 140 0 0 {name=Nrp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1120 110 0 1 {name=l53 lab=onb}
C {lab_pin.sym} 1080 140 0 0 {name=l54 lab=on}
C {lab_pin.sym} 1120 170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 140 0 1 {name=l56 lab=vdd}
C {asap7_nfet.sym} 1320 140 0 0 {name=Nrn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1340 110 0 1 {name=l57 lab=onb}
C {lab_pin.sym} 1300 140 0 0 {name=l58 lab=on}
C {lab_pin.sym} 1340 170 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1340 140 0 1 {name=l60 lab=vss}
C {asap7_pfet.sym} 1540 140 0 0 {name=Nqrp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1560 110 0 1 {name=l201 lab=qr}
C {lab_pin.sym} 1520 140 0 0 {name=l202 lab=opb}
C {lab_pin.sym} 1560 170 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1560 140 0 1 {name=l204 lab=vdd}
C {asap7_nfet.sym} 0 280 0 0 {name=Nqrn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 250 0 1 {name=l205 lab=qr}
C {lab_pin.sym} -20 280 0 0 {name=l206 lab=opb}
C {lab_pin.sym} 20 310 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l208 lab=vss}
C {asap7_pfet.sym} 220 280 0 0 {name=Nqsp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 240 250 0 1 {name=l209 lab=qs}
C {lab_pin.sym} 200 280 0 0 {name=l210 lab=onb}
C {lab_pin.sym} 240 310 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 240 280 0 1 {name=l212 lab=vdd}
C {asap7_nfet.sym} 440 280 0 0 {name=Nqsn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 460 250 0 1 {name=l213 lab=qs}
C {lab_pin.sym} 420 280 0 0 {name=l214 lab=onb}
C {lab_pin.sym} 460 310 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 460 280 0 1 {name=l216 lab=vss}
C {asap7_pfet.sym} 1540 280 0 0 {name=Nqp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1560 250 0 1 {name=l93 lab=qf}
C {lab_pin.sym} 1520 280 0 0 {name=l94 lab=qr}
C {lab_pin.sym} 1560 310 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1560 280 0 1 {name=l96 lab=vdd}
C {asap7_nfet.sym} 0 420 0 0 {name=Nqn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 390 0 1 {name=l97 lab=qf}
C {lab_pin.sym} -20 420 0 0 {name=l98 lab=qr}
C {lab_pin.sym} 20 450 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l100 lab=vss}
C {asap7_pfet.sym} 220 420 0 0 {name=Ndp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 240 390 0 1 {name=l101 lab=qd}
C {lab_pin.sym} 200 420 0 0 {name=l102 lab=qs}
C {lab_pin.sym} 240 450 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 240 420 0 1 {name=l104 lab=vdd}
C {asap7_nfet.sym} 440 420 0 0 {name=Ndn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 460 390 0 1 {name=l105 lab=qd}
C {lab_pin.sym} 420 420 0 0 {name=l106 lab=qs}
C {lab_pin.sym} 460 450 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 460 420 0 1 {name=l108 lab=vss}
C {capa.sym} 0 820 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 0 790 0 0 {name=l109 lab=tl}
C {lab_pin.sym} 0 850 0 0 {name=l110 lab=vss}
C {capa.sym} 110 820 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 110 790 0 0 {name=l111 lab=clk}
C {lab_pin.sym} 110 850 0 0 {name=l112 lab=vss}
C {capa.sym} 220 820 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 220 790 0 0 {name=l113 lab=p1}
C {lab_pin.sym} 220 850 0 0 {name=l114 lab=vss}
C {capa.sym} 330 820 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 330 790 0 0 {name=l115 lab=d}
C {lab_pin.sym} 330 850 0 0 {name=l116 lab=vss}
C {capa.sym} 440 820 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 440 790 0 0 {name=l117 lab=p2}
C {lab_pin.sym} 440 850 0 0 {name=l118 lab=vss}
C {capa.sym} 550 820 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 550 790 0 0 {name=l119 lab=db}
C {lab_pin.sym} 550 850 0 0 {name=l120 lab=vss}
C {capa.sym} 660 820 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 660 790 0 0 {name=l121 lab=op}
C {lab_pin.sym} 660 850 0 0 {name=l122 lab=vss}
C {capa.sym} 770 820 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 770 790 0 0 {name=l123 lab=on}
C {lab_pin.sym} 770 850 0 0 {name=l124 lab=vss}
C {capa.sym} 880 820 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 880 790 0 0 {name=l125 lab=opb}
C {lab_pin.sym} 880 850 0 0 {name=l126 lab=vss}
C {capa.sym} 990 820 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 990 790 0 0 {name=l127 lab=onb}
C {lab_pin.sym} 990 850 0 0 {name=l128 lab=vss}
C {capa.sym} 1100 820 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 1100 790 0 0 {name=l129 lab=qs}
C {lab_pin.sym} 1100 850 0 0 {name=l130 lab=vss}
C {capa.sym} 1210 820 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 1210 790 0 0 {name=l131 lab=qr}
C {lab_pin.sym} 1210 850 0 0 {name=l132 lab=vss}
C {capa.sym} 220 930 0 0 {name=Cw15 m=1 value=\{cwire\}}
C {lab_pin.sym} 220 900 0 0 {name=l137 lab=qf}
C {lab_pin.sym} 220 960 0 0 {name=l138 lab=vss}
C {capa.sym} 330 930 0 0 {name=Cw16 m=1 value=\{cwire\}}
C {lab_pin.sym} 330 900 0 0 {name=l139 lab=qd}
C {lab_pin.sym} 330 960 0 0 {name=l140 lab=vss}
C {asap7_pfet.sym} 660 420 0 0 {name=Nfbp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 680 390 0 1 {name=l301 lab=qfb}
C {lab_pin.sym} 640 420 0 0 {name=l302 lab=qf}
C {lab_pin.sym} 680 450 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 680 420 0 1 {name=l304 lab=vdd}
C {asap7_nfet.sym} 880 420 0 0 {name=Nfbn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 390 0 1 {name=l305 lab=qfb}
C {lab_pin.sym} 860 420 0 0 {name=l306 lab=qf}
C {lab_pin.sym} 900 450 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 900 420 0 1 {name=l308 lab=vss}
C {asap7_pfet.sym} 1100 420 0 0 {name=Nckp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1120 390 0 1 {name=l309 lab=ckb}
C {lab_pin.sym} 1080 420 0 0 {name=l310 lab=clk}
C {lab_pin.sym} 1120 450 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1120 420 0 1 {name=l312 lab=vdd}
C {asap7_nfet.sym} 1320 420 0 0 {name=Nckn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1340 390 0 1 {name=l313 lab=ckb}
C {lab_pin.sym} 1300 420 0 0 {name=l314 lab=clk}
C {lab_pin.sym} 1340 450 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1340 420 0 1 {name=l316 lab=vss}
C {asap7_pfet.sym} 1540 420 0 0 {name=Ncdp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1560 390 0 1 {name=l317 lab=ckd}
C {lab_pin.sym} 1520 420 0 0 {name=l318 lab=ckb}
C {lab_pin.sym} 1560 450 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 1560 420 0 1 {name=l320 lab=vdd}
C {asap7_nfet.sym} 0 560 0 0 {name=Ncdn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 530 0 1 {name=l321 lab=ckd}
C {lab_pin.sym} -20 560 0 0 {name=l322 lab=ckb}
C {lab_pin.sym} 20 590 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l324 lab=vss}
C {asap7_nfet.sym} 220 560 0 0 {name=Ntn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 240 530 0 1 {name=l325 lab=x}
C {lab_pin.sym} 200 560 0 0 {name=l326 lab=ckd}
C {lab_pin.sym} 240 590 0 1 {name=l327 lab=qfb}
C {lab_pin.sym} 240 560 0 1 {name=l328 lab=vss}
C {asap7_pfet.sym} 440 560 0 0 {name=Ntp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 460 530 0 1 {name=l329 lab=x}
C {lab_pin.sym} 420 560 0 0 {name=l330 lab=ckb}
C {lab_pin.sym} 460 590 0 1 {name=l331 lab=qfb}
C {lab_pin.sym} 460 560 0 1 {name=l332 lab=vdd}
C {asap7_pfet.sym} 660 560 0 0 {name=Nxp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 680 530 0 1 {name=l333 lab=q}
C {lab_pin.sym} 640 560 0 0 {name=l334 lab=x}
C {lab_pin.sym} 680 590 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 680 560 0 1 {name=l336 lab=vdd}
C {asap7_nfet.sym} 880 560 0 0 {name=Nxn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 900 530 0 1 {name=l337 lab=q}
C {lab_pin.sym} 860 560 0 0 {name=l338 lab=x}
C {lab_pin.sym} 900 590 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 900 560 0 1 {name=l340 lab=vss}
C {asap7_pfet.sym} 1100 560 0 0 {name=Nkp1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1120 530 0 1 {name=l341 lab=kp}
C {lab_pin.sym} 1080 560 0 0 {name=l342 lab=q}
C {lab_pin.sym} 1120 590 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 1120 560 0 1 {name=l344 lab=vdd}
C {asap7_pfet.sym} 1320 560 0 0 {name=Nkp2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1340 530 0 1 {name=l345 lab=x}
C {lab_pin.sym} 1300 560 0 0 {name=l346 lab=ckd}
C {lab_pin.sym} 1340 590 0 1 {name=l347 lab=kp}
C {lab_pin.sym} 1340 560 0 1 {name=l348 lab=vdd}
C {asap7_nfet.sym} 1540 560 0 0 {name=Nkn2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1560 530 0 1 {name=l349 lab=x}
C {lab_pin.sym} 1520 560 0 0 {name=l350 lab=ckb}
C {lab_pin.sym} 1560 590 0 1 {name=l351 lab=kn}
C {lab_pin.sym} 1560 560 0 1 {name=l352 lab=vss}
C {asap7_nfet.sym} 0 700 0 0 {name=Nkn1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 670 0 1 {name=l353 lab=kn}
C {lab_pin.sym} -20 700 0 0 {name=l354 lab=q}
C {lab_pin.sym} 20 730 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l356 lab=vss}
C {capa.sym} 440 930 0 0 {name=Cw17 m=1 value=\{cwire\}}
C {lab_pin.sym} 440 900 0 0 {name=l357 lab=qfb}
C {lab_pin.sym} 440 960 0 0 {name=l358 lab=vss}
C {capa.sym} 550 930 0 0 {name=Cw18 m=1 value=\{cwire\}}
C {lab_pin.sym} 550 900 0 0 {name=l359 lab=ckb}
C {lab_pin.sym} 550 960 0 0 {name=l360 lab=vss}
C {capa.sym} 660 930 0 0 {name=Cw19 m=1 value=\{cwire\}}
C {lab_pin.sym} 660 900 0 0 {name=l361 lab=ckd}
C {lab_pin.sym} 660 960 0 0 {name=l362 lab=vss}
C {capa.sym} 770 930 0 0 {name=Cw20 m=1 value=\{cwire\}}
C {lab_pin.sym} 770 900 0 0 {name=l363 lab=x}
C {lab_pin.sym} 770 960 0 0 {name=l364 lab=vss}
C {capa.sym} 880 930 0 0 {name=Cw21 m=1 value=\{cwire\}}
C {lab_pin.sym} 880 900 0 0 {name=l365 lab=kp}
C {lab_pin.sym} 880 960 0 0 {name=l366 lab=vss}
C {capa.sym} 990 930 0 0 {name=Cw22 m=1 value=\{cwire\}}
C {lab_pin.sym} 990 900 0 0 {name=l367 lab=kn}
C {lab_pin.sym} 990 960 0 0 {name=l368 lab=vss}
C {capa.sym} 1100 930 0 0 {name=Cw23 m=1 value=\{cwire\}}
C {lab_pin.sym} 1100 900 0 0 {name=l369 lab=q}
C {lab_pin.sym} 1100 960 0 0 {name=l370 lab=vss}
