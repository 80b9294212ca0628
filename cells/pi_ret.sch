v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_ret: one line of the lane's retiming register, a static transmission-gate latch opened by the
lane's pulse. Ports: d p pb q qb vdd vss (spice/lane.spice holds 19: s0..s2 and t0..t15).

Topology (8 devices, slvt nfin 1)
- Input gate Nin/Nip (gates p/pb): passes d to the storage node x while p is high.
- Nan/Nap: qb = not x; Nbn/Nbp: q = not qb.
- Feedback gate Nfn/Nfp (gates pb/p): closes x to q while p is low, so the latch holds a static
  state (no floating node): q = d and qb = not d as d stood at the end of the last pulse.
- p, pb come from pi_pulse once a period, about 23 ps wide at tt (at vdd/2); the code's source must hold d
  steady around the pulse (in pi_mc it changes more than 70 ps from it).

Why
- A latch opened by a short pulse is an edge-triggered register with one storage node: half the
  devices of a master-slave flop, and no clock of its own phase to drive.
- Static, not dynamic: a clocked inverter of 4 devices (q floating while p is low) left no
  operating point at all (docs/failures/2026-12-20-pi-retime-latch.md); the feedback gate costs 4.
- Transmission gates, not clocked inverters, on x: no stack whose devices are both off.
- Both outputs drive the leg's make-before-break pair directly (q on t, qb on tb), so pi_leg lost
  its own inverter: 6 devices a line more than the lane of 2026-12-19, not 8.
- nfin 1 throughout: x carries two gates and two junctions; q and qb each one NAND input and one
  inverter (the leg) or three decoder gates (pi_mux's g0..g2).} -40 -293 0 0 0.25 0.25 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=d}
C {ipin.sym} 0 20 0 0 {name=p2 lab=p}
C {ipin.sym} 0 40 0 0 {name=p3 lab=pb}
C {opin.sym} 0 60 0 0 {name=p4 lab=q}
C {opin.sym} 0 80 0 0 {name=p5 lab=qb}
C {iopin.sym} 0 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p7 lab=vss}
C {asap7_nfet.sym} 240 0 0 0 {name=Nin model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 -30 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=p}
C {lab_pin.sym} 260 30 0 1 {name=l3 sig_type=std_logic lab=d}
C {lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 460 0 0 0 {name=Nip model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 480 -30 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=d}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 680 0 0 0 {name=Nan model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=qb}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 900 0 0 0 {name=Nap model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1120 0 0 0 {name=Nbn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 0 0 0 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1140 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1340 0 0 0 {name=Nbp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1360 -30 0 1 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 0 0 0 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1360 30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1560 0 0 0 {name=Nfn model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1780 0 0 0 {name=Nfp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 1760 0 0 0 {name=l30 sig_type=std_logic lab=p}
C {lab_pin.sym} 1800 30 0 1 {name=l31 sig_type=std_logic lab=q}
C {lab_pin.sym} 1800 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {capa.sym} 240 160 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 130 0 1 {name=l33 sig_type=std_logic lab=d}
C {lab_pin.sym} 240 190 0 1 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 460 160 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 130 0 1 {name=l35 sig_type=std_logic lab=p}
C {lab_pin.sym} 460 190 0 1 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 680 160 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 680 130 0 1 {name=l37 sig_type=std_logic lab=pb}
C {lab_pin.sym} 680 190 0 1 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 900 160 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 900 130 0 1 {name=l39 sig_type=std_logic lab=q}
C {lab_pin.sym} 900 190 0 1 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} 1120 160 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 130 0 1 {name=l41 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1120 190 0 1 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 1340 160 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 130 0 1 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 1340 190 0 1 {name=l44 sig_type=std_logic lab=vss}
