v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_leg: one of the lane's 16 unit legs. Ports: ap an bp bn t tb ibn outp outn vdd vss (docs/blocks.md).

Topology
- Tail Nt (nmos_slvt nfin 1, gate ibn) mirrors pi_out's diode (the same device) 1:1.
- Steering switches (nmos_slvt nfin 2): Nsb (gate gb) to the B pair's sources sb, Nsa (gate ga) to the
  A pair's sources sa. t = 1 (vdd) puts the leg on B.
- A pair: Na1 (gate ap, drain outn), Na2 (gate an, drain outp); B pair: Nb1 (bp, outn), Nb2 (bn, outp);
  nmos_slvt nfin 2. ap high pulls outn down: outp - outn follows the selected pair's input.
- In the lane (spice/lane.spice) the A pair takes pi_mux's even path (ep, en) and the B pair its odd
  path (op, on); t and tb are the leg's retiming latch's q and qb (pi_ret), t = 1 on the odd phase.
- Make-before-break steering: two cross-coupled NAND2 (nfin 1 every device) give ga = nand(t, gb) and
  gb = nand(tb, ga). When t rises (tb falls), gb rises as soon as tb falls, and ga falls only once
  gb is high; when t falls, ga rises at once and gb falls only once ga is high. So the switch that
  takes the current is on before the other lets go, both ways, and the tail never floats. In a
  steady state ga = not t, gb = t. tb is an input: the latch gives both, so the leg's own inverter
  (tb = not t, 2 devices) is gone.

Operating point (benches/pi_mc.tcl, 4 GHz)
  tail current        about 18 uA at tt (the diode's 20 uA, mirrored at a lower drain voltage)
  tail drain tl       tt 0.22 to 0.25 V   ss 0.19 to 0.20 V   ff 0.27 to 0.31 V
  selected sources    tt 0.28 to 0.32 V; the idle pair's sources float at about 0.55 V, which keeps
                      it off (gates at most 0.64 V)
  DC transfer (one leg, tt): 99.6 % of the current switched at +-0.25 V between the gates, linear
  within about +-0.1 V; the tail's current dips 6 % when the pair is balanced.
  (Measured on the leg before the NAND pair was added, with the A/B multiplexer; neither the
  steering logic nor the even/odd paths change a steady state: the gate nets' levels are the same.)

Why
- A pair of its own for each side of each leg (not two pairs shared by all tails): each conducting
  pair carries one unit current whatever the code, so the 16 legs' transfer curves have the same
  shape and the output is a superposition of equal, shifted unit steps.
- With the even/odd paths each leg keeps its pairs across a segment boundary: a boundary moves one
  leg, like any other step, so the offsets of the A pairs against the B pairs no longer add up to a
  step there (docs/failures/2026-12-20-pi-segment-boundary.md).
- Make-before-break: with Nsb on t and Nsa on an inverter's tb, a move from B to A (t falls) broke
  before it made: Nsb let go at once, Nsa waited for the inverter, and the tail pulled its drain down
  meanwhile. Moving 14 legs from B to A (code 15 to 16 on the A/B multiplexer) put a one-sided
  22.5 mV glitch on outp and 2.7 ps on the next edge (docs/failures/2026-12-20-pi-segment-boundary.md).
  The NAND pair costs 8 devices a leg, all static while the code holds.
- Tail nfin 1 at about 18 uA: the highest current density that a 20 uA reference allows in one fin,
  so the lowest gm/I (about 4.5 /V): 15 mV of Vt is 6.7 % of a leg's current. Checked: +30 mV on one
  tail moved its leg's step by 0.10 LSB. A second device in series (longer channel) would lower it
  further but leaves no headroom under the pairs at 0.7 V.
- Pairs nfin 2: they switch within +-0.1 V (the gate swing is +-0.25 V) and keep the gate load of a
  mux output at 32 fins; switches nfin 2: about 30 mV drop at 18 uA.} -40 -594 0 0 0.25 0.25 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ap}
C {ipin.sym} 0 20 0 0 {name=p2 lab=an}
C {ipin.sym} 0 40 0 0 {name=p3 lab=bp}
C {ipin.sym} 0 60 0 0 {name=p4 lab=bn}
C {ipin.sym} 0 80 0 0 {name=p5 lab=t}
C {ipin.sym} 0 100 0 0 {name=p6 lab=tb}
C {ipin.sym} 0 120 0 0 {name=p7 lab=ibn}
C {opin.sym} 0 140 0 0 {name=p8 lab=outp}
C {opin.sym} 0 160 0 0 {name=p9 lab=outn}
C {iopin.sym} 0 180 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p11 lab=vss}
C {asap7_nfet.sym} 240 0 0 0 {name=Nt model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 -30 0 1 {name=l1 sig_type=std_logic lab=tl}
C {lab_pin.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 260 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 460 0 0 0 {name=Nsa model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=sa}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=ga}
C {lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=tl}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 680 0 0 0 {name=Nsb model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=sb}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=gb}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=tl}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 0 0 0 {name=Na1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ap}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=sa}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1120 0 0 0 {name=Na2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 0 0 0 {name=l18 sig_type=std_logic lab=an}
C {lab_pin.sym} 1140 30 0 1 {name=l19 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1140 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1340 0 0 0 {name=Nb1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1360 -30 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 0 0 0 {name=l22 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1360 30 0 1 {name=l23 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1360 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1560 0 0 0 {name=Nb2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 680 140 0 0 {name=Nga1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 700 110 0 1 {name=l37 sig_type=std_logic lab=ga}
C {lab_pin.sym} 660 140 0 0 {name=l38 sig_type=std_logic lab=t}
C {lab_pin.sym} 700 170 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 140 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 900 140 0 0 {name=Nga2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 920 110 0 1 {name=l41 sig_type=std_logic lab=ga}
C {lab_pin.sym} 880 140 0 0 {name=l42 sig_type=std_logic lab=gb}
C {lab_pin.sym} 920 170 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 140 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1120 140 0 0 {name=Nga3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1140 110 0 1 {name=l45 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1100 140 0 0 {name=l46 sig_type=std_logic lab=t}
C {lab_pin.sym} 1140 170 0 1 {name=l47 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1140 140 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1340 140 0 0 {name=Nga4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1360 110 0 1 {name=l49 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1320 140 0 0 {name=l50 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1360 170 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 140 0 1 {name=l52 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1560 140 0 0 {name=Ngb1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 110 0 1 {name=l53 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1540 140 0 0 {name=l54 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1580 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 140 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 240 280 0 0 {name=Ngb2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 250 0 1 {name=l57 sig_type=std_logic lab=gb}
C {lab_pin.sym} 220 280 0 0 {name=l58 sig_type=std_logic lab=ga}
C {lab_pin.sym} 260 310 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 280 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 460 280 0 0 {name=Ngb3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 480 250 0 1 {name=l61 sig_type=std_logic lab=gb}
C {lab_pin.sym} 440 280 0 0 {name=l62 sig_type=std_logic lab=tb}
C {lab_pin.sym} 480 310 0 1 {name=l63 sig_type=std_logic lab=xb}
C {lab_pin.sym} 480 280 0 1 {name=l64 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 680 280 0 0 {name=Ngb4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 700 250 0 1 {name=l65 sig_type=std_logic lab=xb}
C {lab_pin.sym} 660 280 0 0 {name=l66 sig_type=std_logic lab=ga}
C {lab_pin.sym} 700 310 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 280 0 1 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 900 280 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 900 250 0 1 {name=l69 sig_type=std_logic lab=ap}
C {lab_pin.sym} 900 310 0 1 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 1120 280 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 250 0 1 {name=l71 sig_type=std_logic lab=an}
C {lab_pin.sym} 1120 310 0 1 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 1340 280 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 250 0 1 {name=l73 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1340 310 0 1 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 1560 280 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 1560 250 0 1 {name=l75 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1560 310 0 1 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 240 420 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 390 0 1 {name=l77 sig_type=std_logic lab=t}
C {lab_pin.sym} 240 450 0 1 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 460 420 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 390 0 1 {name=l79 sig_type=std_logic lab=tb}
C {lab_pin.sym} 460 450 0 1 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 680 420 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 680 390 0 1 {name=l81 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 680 450 0 1 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 900 420 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 900 390 0 1 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 450 0 1 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 1120 420 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 390 0 1 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 450 0 1 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 1340 420 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 390 0 1 {name=l87 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1340 450 0 1 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 1560 420 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 1560 390 0 1 {name=l89 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1560 450 0 1 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 240 560 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 530 0 1 {name=l91 sig_type=std_logic lab=sb}
C {lab_pin.sym} 240 590 0 1 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 460 560 0 0 {name=Cw13 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 530 0 1 {name=l93 sig_type=std_logic lab=ga}
C {lab_pin.sym} 460 590 0 1 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 680 560 0 0 {name=Cw14 m=1 value=\{cwire\}}
C {lab_pin.sym} 680 530 0 1 {name=l95 sig_type=std_logic lab=gb}
C {lab_pin.sym} 680 590 0 1 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 900 560 0 0 {name=Cw15 m=1 value=\{cwire\}}
C {lab_pin.sym} 900 530 0 1 {name=l97 sig_type=std_logic lab=xa}
C {lab_pin.sym} 900 590 0 1 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 1120 560 0 0 {name=Cw16 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 530 0 1 {name=l99 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1120 590 0 1 {name=l100 sig_type=std_logic lab=vss}
