v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vc_pre: control-voltage preset of guphi. Ports: pre vc vdd vss.
pre high: vc is held at a mid-window reference (for the band search's count); pre low: the switch is
off, the reference's stack is off and the loop is free.
Topology:
- Inverter Ninp/Ninn (rvt nfin 2): preb = not pre, for the PMOS gates.
- Reference: a gated stack from vdd to vss: header Nhd (pmos_slvt nfin 32, gate preb), diode-connected
  Ndp (pmos_rvt nfin 24, gate = drain = r), diode-connected Ndn (nmos_rvt nfin 64, gate = drain = r),
  footer Nft (nmos_slvt nfin 32, gate pre). r sits where the two diodes carry the same current.
- Keeper: an always-on diode pair of the same kind on r, Nkp (pmos_rvt nfin 1) and Nkn (nmos_rvt
  nfin 3), which holds r near the reference while the stack is off.
- Switch: transmission gate Nsn (nmos_lvt nfin 48, gate pre) + Nsp (pmos_lvt nfin 48, gate preb)
  from r to vc. No resistor or capacitor other than the wire loads \{cwire\} on pre, vc, preb, rp, r, rn.
Why through R1: the filter's only port is vc (C2 on it, C1 behind R1), so the switch holds vc and
  charges C1 through R1. With a holding resistance Ro well below R1, vc is off by only
  (vC1 - vref) Ro / (R1 + Ro), so vc comes within 5 mV while C1 is still 44-60 mV away; C1 follows
  with (R1 + Ro) C1, 160-270 ns. When pre falls, vc returns to C1's voltage within R1 C2 = 11 ns:
  after 500 ns held, C1 is still 3-22 mV off (below). Reaching C1 directly would need a port at C1's
  node on the filter and a second switch; not drawn, not simulated.
Why the stack: two diodes give about 6 x the conductance of a resistor divider at the same ratio and
  current (about 27 mV / I against vdd x 0.464 x 0.536 / I = 0.17 V / I; DC runs by hand of the bare
  stack, 2026-12-19), and put r near 0.464 vdd nearly independently of process and temperature.
  rvt diodes (weak to moderate inversion, 0.8-2 uA a fin) give more conductance per microamp than
  lvt (an lvt stack of 16/20 fins, otherwise the same cell without the keeper, drew 70 uA at tt and
  settled in 202-216 ns; this one 54 uA and 177-180 ns; the same check, tt). Ndn has 64/24 of
  Ndp's fins to put r at mid-window.
Why the gates and the keeper: header and footer of 32 slvt fins drop 8-13 mV (pre high, 0 to 30 uA
  pushed into vc, each corner). With them off, r without the keeper floated to 0.52 V at ss and the
  switch leaked 1.39 nA into vc (0.17 nA with the stack always on); the keeper holds r at 0.31-0.34 V
  and brings the leakage back to the always-on stack's, for 2.7-4.4 uA from vdd (below).
Why the switch: 48 lvt fins: 158 / 229 / 111 ohm at tt / ss / ff of the hold resistance (the stack's
  own 486 / 680 / 323 ohm; runs by hand, 1 uA into vc); lvt, not slvt, for its leakage when off.
  Its two halves turn over together (pre and preb), so much of their channel charge cancels.
Load: pre drives 82 gate fins (Ninp/Ninn 2+2, Nft 32, Nsn 48) and preb 80 (Nhd 32, Nsp 48).
Measured: tclsh benches/vc_pre_check.tcl -corner tt|ss|ff, 2026-12-19 (the pump idle on vc, code 7,
  fed by the bias cell; pre from two rvt nfin 2 inverters; the real lpf):
                                    tt        ss        ff
  vref, pre high (V)              0.325     0.310     0.338   (= the hold value with the pump idle)
  hold resistance (ohm)             644       909       434   (1 uA pushed into vc)
  supply, pre high (uA / uW)    54.4/38.1 47.3/31.4 84.8/62.3
  supply, pre low (uA)             2.75      2.68      4.42   (the keeper; 1.9 / 1.8 / 3.3 uW)
  leakage into vc, pre low (nA) at vc 0.20/0.32/0.45 V:
                                 tt +0.0004/-0.015/-0.060; ss +0.081/-0.014/-0.169;
                                 ff -0.002/-0.021/-0.083 (+: the cell sources current into vc)
  static phase error, Icp 15 uA   -0.008    -0.022    -0.011  ps  (worst leakage / Icp x 2 ns)
                      Icp 25 uA   -0.005    -0.013    -0.007  ps
  turn-off charge (fC)             0.10      0.34     -0.003  vc step 0.003 / 0.010 / -0.0001 mV
  turn-on charge (fC)             -0.39     -0.53     -0.35   vc step -0.012 / -0.015 / -0.012 mV
  peak on vc within 5 ns (mV)    off -0.26 / -0.19 / -0.36; on -0.26 / -0.30 / -0.30
  settling to 5 mV (ns) from 0.20 V  180       247       119
                        from 0.45 V  177       308        89
  C1 off then (mV)           -51 / +52  -44 / +45  -60 / +60
  C1 off 500 ns after pre    -10 / +10  -17 / +22   -4 / +3
  (step = charge / (C1 + C2); turn-off charge from vc 100 ns after the edge against a run with pre
  low throughout; turn-on charge through the probe over 350 ps of the edge, vc at vref. Charges
  below about 0.1 fC moved by that much between solver settings: read them as under 0.1 fC.)
  With cwire doubled (-cwire 0.3e-15, tt and ss, the same day): vref, leakage, hold resistance
  and settling within 0.01 ns and 0.1 %; turn-on charge -0.43 / -0.57 fC, turn-off 0.11 / 0.35 fC.
Corner spread of the reference: 0.310-0.338 V, almost all of it from vdd: at 0.700 V the tt / ss /
  ff models give 0.325 / 0.323 / 0.324 V; with the tt models 0.311 / 0.325 / 0.338 V at 0.665 /
  0.700 / 0.735 V, i.e. 0.39 V/V (runs by hand, pre high, 1 pF on vc, 2026-12-19). The loop locks
  at 0.29-0.33 V in the pump's 0.20-0.45 V window.} 0 -1423 0 0 0.35 0.35 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=pre}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vc}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 400 0 0 0 {name=Ninp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=preb}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=pre}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 0 0 0 {name=Ninn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=preb}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=pre}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 0 0 0 {name=Nhd model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=rp}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=preb}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1060 0 0 0 {name=Ndp model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 sig_type=std_logic lab=r}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=r}
C {lab_pin.sym} 1080 30 0 0 {name=l15 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1280 0 0 0 {name=Ndn model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=r}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=r}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1500 0 0 0 {name=Nft model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 0 0 0 {name=Nkp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1740 -30 0 0 {name=l25 sig_type=std_logic lab=r}
C {lab_pin.sym} 1700 0 0 0 {name=l26 sig_type=std_logic lab=r}
C {lab_pin.sym} 1740 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 0 0 0 {name=Nkn model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1960 -30 0 0 {name=l29 sig_type=std_logic lab=r}
C {lab_pin.sym} 1920 0 0 0 {name=l30 sig_type=std_logic lab=r}
C {lab_pin.sym} 1960 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2160 0 0 0 {name=Nsn model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2180 -30 0 0 {name=l33 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2140 0 0 0 {name=l34 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2180 30 0 0 {name=l35 sig_type=std_logic lab=r}
C {lab_pin.sym} 2180 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2380 0 0 0 {name=Nsp model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2400 -30 0 0 {name=l37 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2360 0 0 0 {name=l38 sig_type=std_logic lab=preb}
C {lab_pin.sym} 2400 30 0 0 {name=l39 sig_type=std_logic lab=r}
C {lab_pin.sym} 2400 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {capa.sym} 400 160 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 130 0 0 {name=l41 sig_type=std_logic lab=pre}
C {lab_pin.sym} 400 190 0 0 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 620 160 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 130 0 0 {name=l43 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 190 0 0 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 840 160 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 130 0 0 {name=l45 sig_type=std_logic lab=preb}
C {lab_pin.sym} 840 190 0 0 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 1060 160 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 130 0 0 {name=l47 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1060 190 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 1280 160 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 130 0 0 {name=l49 sig_type=std_logic lab=r}
C {lab_pin.sym} 1280 190 0 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 1500 160 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 130 0 0 {name=l51 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1500 190 0 0 {name=l52 sig_type=std_logic lab=vss}
