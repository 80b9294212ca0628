v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: second-order passive loop filter of guphi. Ports: vc vc1 vss.
Topology: R1 in series with C1 from vc to vss, C2 from vc to vss; ideal R and C (the kit has
neither) that carry the corner's spread as rscale and cscale.
  R1 = 6k x rscale, C1 = 30p x cscale, C2 = 1.8p x cscale.
  vc1: C1's node (between R1 and C1), a port so that vc_pre can hold C1 at the preset directly
  while pre is high: charged through R1 alone, from a cold chip C1 was still 53 mV low at ss when
  the first band was counted (cells/vc_pre.sch, Why C1's switch). Benches name it vc1 in a deck
  of the cells and xtop.xpll.vc1 in guphi_top.
Values from the behavioural loop (benches/behavioural.tcl, make behavioural) for 500 MHz reference,
  N = 8, Kvco 2 GHz/V and Icp 30 uA (code 7): zero 0.88 MHz, pole 15.6 MHz, unity gain 6.3 MHz,
  phase margin 60.0 deg, closed-loop bandwidth 10.18 MHz, peaking 1.04 dB; over rscale 0.8-1.2 and
  cscale 0.9-1.1 with the pump current held, bandwidth 8.19-11.92 MHz, peaking up to 1.44 dB; with
  the loop gain also off by x0.8 and x1.25, 6.55-14.34 MHz and up to 1.66 dB.
Why: C1/C2 = 16.7 and the zero at a seventh of the unity-gain frequency give peaking under 2 dB
  over the spread (zeta 1.38); C2 filters the 500 MHz ripple (pole at 15.6 MHz); settling from a
  100 ps phase error to 10 % in 118 ns (behavioural, nominal). C1 = 30 pF is the largest capacitor.
Operating point: vc carries the pump's DC level, 0.2-0.45 V; no DC current.
} 0 -368 0 0 0.35 0.35 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vc}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vc1}
C {res.sym} 400 0 0 0 {name=R1 m=1 value=\{6k*rscale\}}
C {lab_pin.sym} 400 -30 0 0 {name=l1 sig_type=std_logic lab=vc}
C {lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=vc1}
C {capa.sym} 620 0 0 0 {name=C1 m=1 value=\{30p*cscale\}}
C {lab_pin.sym} 620 -30 0 0 {name=l3 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 620 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {capa.sym} 840 0 0 0 {name=C2 m=1 value=\{1.8p*cscale\}}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=vc}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {capa.sym} 400 160 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 130 0 0 {name=l7 sig_type=std_logic lab=vc}
C {lab_pin.sym} 400 190 0 0 {name=l8 sig_type=std_logic lab=vss}
C {capa.sym} 620 160 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 130 0 0 {name=l9 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 620 190 0 0 {name=l10 sig_type=std_logic lab=vss}
