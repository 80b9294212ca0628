v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vc_pre: control-voltage preset of guphi. Ports: pre vc vc1 vdd vss.
pre high: vc and C1's node vc1 (the lpf's port between R1 and C1) are held at a mid-window
reference (for the band search's count); pre low: the switches are off, the reference's stack is
off and the loop is free.
Topology:
- Inverter Ninp/Ninn (rvt nfin 2): preb = not pre, for the PMOS gates.
- Reference: a gated stack from vdd to vss: header Nhd (pmos_slvt nfin 32, gate preb), diode-connected
  Ndp (pmos_rvt nfin 24, gate = drain = r), diode-connected Ndn (nmos_rvt nfin 64, gate = drain = r),
  footer Nft (nmos_slvt nfin 32, gate pre). r sits where the two diodes carry the same current.
- Keeper: an always-on diode pair of the same kind on r, Nkp (pmos_rvt nfin 1) and Nkn (nmos_rvt
  nfin 3), which holds r near the reference while the stack is off.
- Switch: transmission gate Nsn (nmos_lvt nfin 48, gate pre) + Nsp (pmos_lvt nfin 48, gate preb)
  from r to vc.
- C1's switch: transmission gate Ncn (nmos_lvt nfin 24, gate pre) + Ncp (pmos_lvt nfin 24, gate
  preb) from r to vc1. No resistor or capacitor other than the wire loads \{cwire\} on pre, vc, vc1,
  preb, rp, r, rn.
Why C1's switch: through vc alone the switch held vc and charged C1 through R1 (R1 C1 180 ns at
  tt, 238 ns at ss), so from a cold chip (vc = C1 = 0 V) vc came within 5 mV of the hold value only
  526 ns after pre rose at ss (372 at tt, 246 at ff), after the first count (416 ns at 500 MHz), and
  the four trials counted at a mean -5.99 / -3.27 / -1.78 / -0.97 mV at ss, C1 still 6.7 mV low when
  the search let the loop go (below, before). Holding vc1 from the same reference charges C1 from
  r directly: both nodes are within 0.5 mV by 251 ns at ss, 165 ns before the first count. With
  pre high neither switch carries DC (C1 has no DC path), so the hold value is unchanged (the idle
  pump's 5-9 pA, times a hold resistance that C1's path through R1 lowers by 3-7 ohm).
Why its size: C1's settling is set by the stack's own resistance (680 ohm at ss) plus this switch's
  (the cold run at ss, C1 to 0.5 mV: 326 ns at 12 fins, 251 at 24, 211 at 48; vc_pre_check -mode cold
  on copies of the netlist, 2026-12-23): 24 fins leave 165 ns before the first count at 500 MHz
  (119 ns at 562.5 MHz, the fastest reference) for half the leakage and channel charge of the 48
  that would gain 40 ns. lvt, as the vc switch, for its leakage when off.
Why the stack: two diodes give about 6 x the conductance of a resistor divider at the same ratio and
  current (about 27 mV / I against vdd x 0.464 x 0.536 / I = 0.17 V / I; DC runs by hand of the bare
  stack, 2026-12-19), and put r near 0.464 vdd nearly independently of process and temperature.
  rvt diodes (weak to moderate inversion, 0.8-2 uA a fin) give more conductance per microamp than
  lvt (an lvt stack of 16/20 fins, otherwise the same cell without the keeper, drew 70 uA at tt and
  settled in 202-216 ns; this one 54 uA and 177-180 ns; the same check, tt, 2026-12-19, before C1's
  switch). Ndn has 64/24 of Ndp's fins to put r at mid-window.
Why the gates and the keeper: header and footer of 32 slvt fins drop 8-13 mV (pre high, 0 to 30 uA
  pushed into vc, each corner). With them off, r without the keeper floated to 0.52 V at ss and the
  switch leaked 1.39 nA into vc (0.17 nA with the stack always on); the keeper holds r at 0.31-0.34 V
  and brings the leakage back to the always-on stack's, for 2.7-4.4 uA from vdd (below).
Why the switch: 48 lvt fins: 158 / 229 / 111 ohm at tt / ss / ff of the hold resistance (the stack's
  own 486 / 680 / 323 ohm; runs by hand, 1 uA into vc); lvt, not slvt, for its leakage when off.
  Its two halves turn over together (pre and preb), so much of their channel charge cancels.
Load: pre drives 108 gate fins (Ninp/Ninn 2+2, Nft 32, Nsn 48, Ncn 24) and preb 104 (Nhd 32, Nsp
  48, Ncp 24; from Ninp/Ninn).
Measured: tclsh benches/vc_pre_check.tcl -corner tt|ss|ff, 2026-12-23 (the pump idle on vc, code 7,
  fed by the bias cell; pre from two rvt nfin 2 inverters; the real lpf, its vc1 on this cell's):
                                    tt        ss        ff
  vref, pre high (V)              0.325     0.310     0.337   (= the hold value with the pump idle:
                                  0.324938 / 0.309993 / 0.337377 V, as before C1's switch)
  hold resistance (ohm)             640       902       431   (1 uA pushed into vc; 644 / 909 / 434
                                                               before C1's switch)
  supply, pre high (uA / uW)    54.4/38.1 47.3/31.4 84.8/62.3
  supply, pre low (uA)             2.75      2.68      4.42   (the keeper; 1.9 / 1.8 / 3.3 uW)
  leakage into vc and vc1 together, pre low (nA) at vc = vc1 = 0.20/0.32/0.45 V (of it into vc1):
                                 tt +0.0005/-0.022/-0.089 (+0.0001/-0.007/-0.030);
                                 ss +0.122/-0.022/-0.253 (+0.041/-0.007/-0.084);
                                 ff -0.003/-0.031/-0.125 (-0.001/-0.010/-0.041) (+: into the filter)
  static phase error, Icp 15 uA   -0.012    -0.034    -0.017  ps  (worst leakage / Icp x 2 ns)
                      Icp 25 uA   -0.007    -0.020    -0.010  ps
                      (at the pump's least, 11 uA, -0.046 ps at ss; the leakage's own ripple on vc,
                      0.25 nA x 2 ns / C2, 0.3 uV a cycle)
  turn-off charge (fC)             0.12      0.48      0.001  vc step 0.004 / 0.014 / 0.00003 mV
  turn-on charge (fC)             -0.67     -0.86     -0.70   vc step -0.021 / -0.025 / -0.024 mV
  peak on vc within 5 ns (mV)    off -0.28 / -0.19 / -0.38; on -0.26 / -0.29 / -0.31
  settling to 5 mV (ns) from 0.20 V   71       104        45
                        from 0.45 V   66       108        39
  C1 off then (mV)           -7.7 / +7.8 -7.7 / +7.9 -7.9 / +8.0
  C1 off 500 ns after pre       under 0.001 mV at every corner (the bench's floor, 0.0002-0.0006)
  cold start (vc = vc1 = 0 V, pre rising 2 ns in; ns after pre's edge to 5 / 2 / 1 / 0.5 mV):
    vc                          97/120/136/153  148/182/208/234  60/74/84/95
    vc1 (C1)                  108/130/147/164  164/199/225/251  67/81/91/101
    mean error over the four count windows: vc and vc1 within 0.0022 mV at every corner (ss,
    first trial: vc -0.0015, vc1 -0.0022 mV; after it, and at tt and ff, the bench's floor, 0.0002-
    0.0004 mV); vc1 at the fourth window's end the same floor.
  (step = charge / (C1 + C2); turn-off charge from vc 100 ns after the edge against a run with pre
  low throughout; turn-on charge through both probes (vc and vc1) over 350 ps of the edge, vc at
  vref. Charges below about 0.1 fC moved by that much between solver settings: read them as under
  0.1 fC.) Against the cell before C1's switch (2026-12-19): the leakage at 0.45 V 1.5 times
  (-0.169 nA at ss), the turn-off charge 0.34 -> 0.48 fC at ss, the turn-on -0.53 -> -0.86 fC.
  Before C1's switch, cold (the same bench's cold mode on the cell without it, 2026-12-23), vc to
  5 / 2 / 1 / 0.5 mV: tt 372/554/692/830, ss 526/770/956/1142, ff 246/375/473/571 ns; C1 to 0.5 mV
  1294 / 1726 / 922 ns; mean error over the count windows tt -2.95/-1.31/-0.58/-0.26, ss
  -5.99/-3.27/-1.78/-0.97, ff -0.99/-0.31/-0.10/-0.03 mV; C1 at the fourth window's end -1.88 /
  -6.71 / -0.23 mV.
  With cwire doubled (-cwire 0.3e-15, ss, 2026-12-23): vref, leakage, hold resistance, settling and
  the cold start within 0.01 ns and 0.0001 mV; turn-on charge -0.90 fC, turn-off 0.49 fC.
  Before C1's switch the cold start with the wire doubled read the same within 0.01 ns and 0.001 mV.
Corner spread of the reference: 0.310-0.338 V, almost all of it from vdd: at 0.700 V the tt / ss /
  ff models give 0.325 / 0.323 / 0.324 V; with the tt models 0.311 / 0.325 / 0.338 V at 0.665 /
  0.700 / 0.735 V, i.e. 0.39 V/V (runs by hand, pre high, 1 pF on vc, 2026-12-19). The loop locks
  at 0.29-0.33 V in the pump's 0.20-0.45 V window.} 0 -1423 0 0 0.35 0.35 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=pre}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vc}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vc1}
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
C {asap7_nfet.sym} 2600 0 0 0 {name=Ncn model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2620 -30 0 0 {name=l53 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 2580 0 0 0 {name=l54 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2620 30 0 0 {name=l55 sig_type=std_logic lab=r}
C {lab_pin.sym} 2620 0 0 0 {name=l56 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2820 0 0 0 {name=Ncp model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2840 -30 0 0 {name=l57 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 2800 0 0 0 {name=l58 sig_type=std_logic lab=preb}
C {lab_pin.sym} 2840 30 0 0 {name=l59 sig_type=std_logic lab=r}
C {lab_pin.sym} 2840 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {capa.sym} 1720 160 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 130 0 0 {name=l61 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 1720 190 0 0 {name=l62 sig_type=std_logic lab=vss}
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
