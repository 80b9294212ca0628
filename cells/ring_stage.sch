v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: one pseudo-differential, lightly current-starved stage of the four-stage ring (spice/ring.spice)
Ports: inp inn outp outn vc b0 b1 b2 b3 vdd vss (docs/blocks.md); no port added.
outp = not inp, outn = not inn; a higher vc gives a higher frequency, a higher band code a lower one.

Topology (two identical halves, inp -> outp and inn -> outn)
- Fixed inverter: 4 parallel units, each a pmos stack and an nmos stack of two slvt devices in series,
  nfin 6 each (Nfp*, Nfn*). It carries most of the current: at tt, with the output held at vdd/2 and
  the input at vdd, its pull-down draws 609 uA.
- Starved inverter in parallel: input devices nfin 8 (Nsp*, Nsn*) whose sources go through a foot of
  2 units of two nmos_slvt nfin 4 in series gated by vc (Nft*) and a head of 2 units of two pmos_slvt
  nfin 4 in series gated by vbp (Nhd*). At tt, output at vdd/2: foot 4.4 / 36.6 / 89.5 uA and head
  4.7 / 35.7 / 70.8 uA at vc = 0.20 / 0.325 / 0.45 V, 1 % to 15 % of the fixed inverter's current.
  Both sides are starved, and lightly: vc moves each band by about 16 % of its frequency, the range
  comes from the band bank.
- Replica (for both halves): 4 units, each two nmos_slvt nfin 1 in series gated by vc into two
  diode-connected pmos_slvt nfin 1 in series (Nrn*, Nrp*): vbp = 0.486 / 0.331 / 0.210 V at
  vc = 0.20 / 0.325 / 0.45 V (tt). The head copies the replica's current, so the starved branch's
  pull-up follows its pull-down over vc and the corners; the rise and fall stay matched, and with
  equal stages the eight phases are T/8 apart whatever the edges' shapes.
- Cross-coupled pair: back-to-back inverters between outp and outn, 3 units each of pmos_slvt and
  nmos_slvt nfin 2 (Nxp*, Nxn*). It holds outp and outn in antiphase; without it the ring is one loop
  of eight inversions and latches (checked: with no cross pair the ring did not oscillate). It is weak
  against the fixed inverter (6 against 24 fins a side).
- Band bank on each output: capacitors Cb*0..Cb*3 of 2.9, 5.8, 11.6, 23.2 fF (times cscale), each to a
  node that an nmos_lvt switch of nfin 2, 4, 8, 16 (gate b0..b3) ties to vss. The switch grows with its
  capacitor, so every bit has the same RC and the same share left in the off state. A higher code adds
  capacitance and lowers the frequency: band 0 is the fastest, band 15 the slowest.
- Fixed load Cfx* 4.35 fF (times cscale) on each output (5.0 fF until 2026-12-23, when ring_kick's
  devices and wire, 0.62 to 0.69 fF a node, came onto every output: the fixed load gives back that
  much, so the node's capacitance and the tuning stay those of the ring before the kick; the vco
  bench's band alone, VCO_BANDS=B signoff sim signoff/guphi.toml vco --corner C, 2026-12-23, against
  the ring before the kick at vc 0.20 / 0.45 V: tt band 7 3.5737 / 4.2875 GHz against 3.5745 /
  4.2885, ss band 3 3.6848 / 4.4128 against 3.6689 / 4.3985 (+0.4 %), tt band 0 7.1079 / 8.3355
  against 7.1117 / 8.3389; with the kick at 5.0 fF -2.1, -2.9 and -3.7 %): it sets the fastest band and so the ratio of
  bank to fixed load, which sets both the range and the step between bands. Until 2026-12-20 the
  fixed load was 9.0 fF and the bank unit 2.3 fF: band 0 then reached 4.83 GHz at ss (4.58 with the
  wire doubled) and band 15 came down to 3.27 GHz at ff, under 10 % beyond 4.5 and 3.5 GHz, and the
  bands held for a ring down to only 0.932 of the schematic's speed
  (docs/failures/2026-12-20-ring-range-headroom.md). The smaller fixed load makes band 0 faster, the
  larger unit makes band 15 slower; the step between bands grows (band 0 to 1 about 11 % at ss, the
  largest), and the least overlap of bands that reach into 3.5-4.5 GHz is 31.8 % (ss).
- Every local net, the ports included, carries Cw* \{cwire\} to vss.

Operating point (vco bench, benches/vco.tcl: ring, nine phase buffers, div8, the lanes' pi_mux)
- 4 GHz at tt in band 7 at vc = 0.35 V; T/8 = 31.25 ps; the nodes swing rail to rail.
- vc = 0.20 to 0.45 V covers 2.16 to 8.34 GHz at tt in 16 bands; ss 1.45 to 6.11 GHz, ff 3.05 to
  10.42 GHz (signoff sim signoff/guphi.toml vco --corner C, 2026-12-20; spice/ring.spice has the
  table, with the wire doubled too). Ring, nine phase buffers and div8 draw 0.93 mW at 4 GHz at tt
  (0.61 at ss, 1.25 at ff).

Sizes, why
- Fixed inverter 4 units x 2 in series x nfin 6: the drive for 4 GHz in a middle band against the bank
  and the fixed load. Two in series is the longer channel that lowers flicker noise. Each device draws its own
  threshold offset whatever its size, so four units average the offsets as a larger area would.
- slvt for inverters, head and foot: the largest overdrive at 0.665 V and so the least delay change a
  mV of offset. In 8-sample mismatch design runs at tt the spacing error from the fixed inverters was
  0.48 ps rms with lvt and 0.42 ps rms with slvt (ring about 4.4 and 4.8 GHz).
- Foot and head 2 units x 2 in series x nfin 4, input devices nfin 8: the starved share that gives a
  band a span of about 16 % of its frequency, against band steps of up to about 11 % (band 0 to 1 at
  ss): overlap over 30 % at every corner. Two in series for flicker, since this current moves with vc.
- Replica 4 units x (2 + 2) devices nfin 1: a small current (the head copies it twice); four units
  because one replica sets both halves' heads, so its offset moves the whole stage.
- Cross pair 3 units x nfin 2: the units average its offsets (its share of the spacing error was
  0.28 ps rms at ss with 2 units of nfin 3; 3 units of the same total width average one offset more).
- Cu = 2.9 fF: large against the \{cwire\} of the switch nodes, so that the bits stay close to binary;
  with the 5 fF fixed load it sets the range (see the fixed load above).
} 0 -840 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 40 0 0 {name=p2 lab=inn}
C {opin.sym} 0 80 0 0 {name=p3 lab=outp}
C {opin.sym} 0 120 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 160 0 0 {name=p5 lab=vc}
C {ipin.sym} 0 200 0 0 {name=p6 lab=b0}
C {ipin.sym} 0 240 0 0 {name=p7 lab=b1}
C {ipin.sym} 0 280 0 0 {name=p8 lab=b2}
C {ipin.sym} 0 320 0 0 {name=p9 lab=b3}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 400 0 0 {name=p11 lab=vss}
C {asap7_nfet.sym} 400 0 0 0 {name=Nrn0a model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=rn0}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 620 0 0 0 {name=Nrn0b model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=rn0}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=vc}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 0 0 0 {name=Nrp0a model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=rp0}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1060 0 0 0 {name=Nrp0b model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 sig_type=std_logic lab=rp0}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1280 0 0 0 {name=Nrn1a model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1500 0 0 0 {name=Nrn1b model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 0 0 0 {name=Nrp1a model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1740 -30 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 0 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1740 30 0 0 {name=l27 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1740 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1940 0 0 0 {name=Nrp1b model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1960 -30 0 0 {name=l29 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1920 0 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1960 30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 400 160 0 0 {name=Nrn2a model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 620 160 0 0 {name=Nrn2b model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 640 130 0 0 {name=l37 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 600 160 0 0 {name=l38 sig_type=std_logic lab=vc}
C {lab_pin.sym} 640 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 160 0 0 {name=Nrp2a model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 130 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 160 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 190 0 0 {name=l43 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 860 160 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1060 160 0 0 {name=Nrp2b model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1080 130 0 0 {name=l45 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1040 160 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 190 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 160 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1280 160 0 0 {name=Nrn3a model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1300 130 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 160 0 0 {name=l50 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1300 190 0 0 {name=l51 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1300 160 0 0 {name=l52 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1500 160 0 0 {name=Nrn3b model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 130 0 0 {name=l53 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1480 160 0 0 {name=l54 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1520 190 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 160 0 0 {name=l56 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 160 0 0 {name=Nrp3a model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1740 130 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 160 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1740 190 0 0 {name=l59 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1740 160 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1940 160 0 0 {name=Nrp3b model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1960 130 0 0 {name=l61 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1920 160 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1960 190 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 160 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 400 320 0 0 {name=Nfpp0a model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 420 290 0 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 320 0 0 {name=l66 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 350 0 0 {name=l67 sig_type=std_logic lab=fpp0}
C {lab_pin.sym} 420 320 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 320 0 0 {name=Nfpp0b model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 640 290 0 0 {name=l69 sig_type=std_logic lab=fpp0}
C {lab_pin.sym} 600 320 0 0 {name=l70 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 350 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 320 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 320 0 0 {name=Nfnp0a model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 860 290 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 320 0 0 {name=l74 sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 350 0 0 {name=l75 sig_type=std_logic lab=fnp0}
C {lab_pin.sym} 860 320 0 0 {name=l76 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 320 0 0 {name=Nfnp0b model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1080 290 0 0 {name=l77 sig_type=std_logic lab=fnp0}
C {lab_pin.sym} 1040 320 0 0 {name=l78 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1080 350 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 320 0 0 {name=l80 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 320 0 0 {name=Nfpp1a model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1300 290 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 320 0 0 {name=l82 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 350 0 0 {name=l83 sig_type=std_logic lab=fpp1}
C {lab_pin.sym} 1300 320 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 320 0 0 {name=Nfpp1b model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1520 290 0 0 {name=l85 sig_type=std_logic lab=fpp1}
C {lab_pin.sym} 1480 320 0 0 {name=l86 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1520 350 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 320 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1720 320 0 0 {name=Nfnp1a model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1740 290 0 0 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 320 0 0 {name=l90 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1740 350 0 0 {name=l91 sig_type=std_logic lab=fnp1}
C {lab_pin.sym} 1740 320 0 0 {name=l92 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1940 320 0 0 {name=Nfnp1b model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1960 290 0 0 {name=l93 sig_type=std_logic lab=fnp1}
C {lab_pin.sym} 1920 320 0 0 {name=l94 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1960 350 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 320 0 0 {name=l96 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 480 0 0 {name=Nfpp2a model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 420 450 0 0 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 480 0 0 {name=l98 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 510 0 0 {name=l99 sig_type=std_logic lab=fpp2}
C {lab_pin.sym} 420 480 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 480 0 0 {name=Nfpp2b model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 640 450 0 0 {name=l101 sig_type=std_logic lab=fpp2}
C {lab_pin.sym} 600 480 0 0 {name=l102 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 510 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 480 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 480 0 0 {name=Nfnp2a model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 860 450 0 0 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 480 0 0 {name=l106 sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 510 0 0 {name=l107 sig_type=std_logic lab=fnp2}
C {lab_pin.sym} 860 480 0 0 {name=l108 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 480 0 0 {name=Nfnp2b model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1080 450 0 0 {name=l109 sig_type=std_logic lab=fnp2}
C {lab_pin.sym} 1040 480 0 0 {name=l110 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1080 510 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 480 0 0 {name=l112 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 480 0 0 {name=Nfpp3a model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1300 450 0 0 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 480 0 0 {name=l114 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 510 0 0 {name=l115 sig_type=std_logic lab=fpp3}
C {lab_pin.sym} 1300 480 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 480 0 0 {name=Nfpp3b model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1520 450 0 0 {name=l117 sig_type=std_logic lab=fpp3}
C {lab_pin.sym} 1480 480 0 0 {name=l118 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1520 510 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 480 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1720 480 0 0 {name=Nfnp3a model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1740 450 0 0 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 480 0 0 {name=l122 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1740 510 0 0 {name=l123 sig_type=std_logic lab=fnp3}
C {lab_pin.sym} 1740 480 0 0 {name=l124 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1940 480 0 0 {name=Nfnp3b model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1960 450 0 0 {name=l125 sig_type=std_logic lab=fnp3}
C {lab_pin.sym} 1920 480 0 0 {name=l126 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1960 510 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 480 0 0 {name=l128 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 640 0 0 {name=Nspp model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 610 0 0 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 640 0 0 {name=l130 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 670 0 0 {name=l131 sig_type=std_logic lab=hdp}
C {lab_pin.sym} 420 640 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 640 0 0 {name=Nsnp model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 640 610 0 0 {name=l133 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 640 0 0 {name=l134 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 670 0 0 {name=l135 sig_type=std_logic lab=ftp}
C {lab_pin.sym} 640 640 0 0 {name=l136 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 640 0 0 {name=Nhdp0a model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 860 610 0 0 {name=l137 sig_type=std_logic lab=hdp}
C {lab_pin.sym} 820 640 0 0 {name=l138 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 670 0 0 {name=l139 sig_type=std_logic lab=hmp0}
C {lab_pin.sym} 860 640 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1060 640 0 0 {name=Nhdp0b model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1080 610 0 0 {name=l141 sig_type=std_logic lab=hmp0}
C {lab_pin.sym} 1040 640 0 0 {name=l142 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 670 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 640 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1280 640 0 0 {name=Nftp0a model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1300 610 0 0 {name=l145 sig_type=std_logic lab=ftp}
C {lab_pin.sym} 1260 640 0 0 {name=l146 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1300 670 0 0 {name=l147 sig_type=std_logic lab=fmp0}
C {lab_pin.sym} 1300 640 0 0 {name=l148 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1500 640 0 0 {name=Nftp0b model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1520 610 0 0 {name=l149 sig_type=std_logic lab=fmp0}
C {lab_pin.sym} 1480 640 0 0 {name=l150 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1520 670 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 640 0 0 {name=l152 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 640 0 0 {name=Nhdp1a model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1740 610 0 0 {name=l153 sig_type=std_logic lab=hdp}
C {lab_pin.sym} 1700 640 0 0 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1740 670 0 0 {name=l155 sig_type=std_logic lab=hmp1}
C {lab_pin.sym} 1740 640 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1940 640 0 0 {name=Nhdp1b model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1960 610 0 0 {name=l157 sig_type=std_logic lab=hmp1}
C {lab_pin.sym} 1920 640 0 0 {name=l158 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1960 670 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 640 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 400 800 0 0 {name=Nftp1a model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 420 770 0 0 {name=l161 sig_type=std_logic lab=ftp}
C {lab_pin.sym} 380 800 0 0 {name=l162 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 830 0 0 {name=l163 sig_type=std_logic lab=fmp1}
C {lab_pin.sym} 420 800 0 0 {name=l164 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 620 800 0 0 {name=Nftp1b model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 640 770 0 0 {name=l165 sig_type=std_logic lab=fmp1}
C {lab_pin.sym} 600 800 0 0 {name=l166 sig_type=std_logic lab=vc}
C {lab_pin.sym} 640 830 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 800 0 0 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 840 800 0 0 {name=Cbp0 m=1 value=\{2.9f*cscale\}}
C {lab_pin.sym} 840 770 0 0 {name=l169 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 830 0 0 {name=l170 sig_type=std_logic lab=swp0}
C {asap7_nfet.sym} 1060 800 0 0 {name=Nswp0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1080 770 0 0 {name=l171 sig_type=std_logic lab=swp0}
C {lab_pin.sym} 1040 800 0 0 {name=l172 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1080 830 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 800 0 0 {name=l174 sig_type=std_logic lab=vss}
C {capa.sym} 1280 800 0 0 {name=Cbp1 m=1 value=\{5.8f*cscale\}}
C {lab_pin.sym} 1280 770 0 0 {name=l175 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 830 0 0 {name=l176 sig_type=std_logic lab=swp1}
C {asap7_nfet.sym} 1500 800 0 0 {name=Nswp1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 770 0 0 {name=l177 sig_type=std_logic lab=swp1}
C {lab_pin.sym} 1480 800 0 0 {name=l178 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1520 830 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 1720 800 0 0 {name=Cbp2 m=1 value=\{11.6f*cscale\}}
C {lab_pin.sym} 1720 770 0 0 {name=l181 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1720 830 0 0 {name=l182 sig_type=std_logic lab=swp2}
C {asap7_nfet.sym} 1940 800 0 0 {name=Nswp2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1960 770 0 0 {name=l183 sig_type=std_logic lab=swp2}
C {lab_pin.sym} 1920 800 0 0 {name=l184 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1960 830 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 800 0 0 {name=l186 sig_type=std_logic lab=vss}
C {capa.sym} 400 960 0 0 {name=Cbp3 m=1 value=\{23.2f*cscale\}}
C {lab_pin.sym} 400 930 0 0 {name=l187 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 990 0 0 {name=l188 sig_type=std_logic lab=swp3}
C {asap7_nfet.sym} 620 960 0 0 {name=Nswp3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 640 930 0 0 {name=l189 sig_type=std_logic lab=swp3}
C {lab_pin.sym} 600 960 0 0 {name=l190 sig_type=std_logic lab=b3}
C {lab_pin.sym} 640 990 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 960 0 0 {name=l192 sig_type=std_logic lab=vss}
C {capa.sym} 840 960 0 0 {name=Cfxp m=1 value=\{4.35f*cscale\}}
C {lab_pin.sym} 840 930 0 0 {name=l193 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 990 0 0 {name=l194 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1060 960 0 0 {name=Nfpn0a model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1080 930 0 0 {name=l195 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 960 0 0 {name=l196 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1080 990 0 0 {name=l197 sig_type=std_logic lab=fpn0}
C {lab_pin.sym} 1080 960 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1280 960 0 0 {name=Nfpn0b model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1300 930 0 0 {name=l199 sig_type=std_logic lab=fpn0}
C {lab_pin.sym} 1260 960 0 0 {name=l200 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 990 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 960 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1500 960 0 0 {name=Nfnn0a model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1520 930 0 0 {name=l203 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 960 0 0 {name=l204 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 990 0 0 {name=l205 sig_type=std_logic lab=fnn0}
C {lab_pin.sym} 1520 960 0 0 {name=l206 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1720 960 0 0 {name=Nfnn0b model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1740 930 0 0 {name=l207 sig_type=std_logic lab=fnn0}
C {lab_pin.sym} 1700 960 0 0 {name=l208 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1740 990 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 960 0 0 {name=l210 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1940 960 0 0 {name=Nfpn1a model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1960 930 0 0 {name=l211 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1920 960 0 0 {name=l212 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1960 990 0 0 {name=l213 sig_type=std_logic lab=fpn1}
C {lab_pin.sym} 1960 960 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 400 1120 0 0 {name=Nfpn1b model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 420 1090 0 0 {name=l215 sig_type=std_logic lab=fpn1}
C {lab_pin.sym} 380 1120 0 0 {name=l216 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 1150 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1120 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 1120 0 0 {name=Nfnn1a model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 640 1090 0 0 {name=l219 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 1120 0 0 {name=l220 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 1150 0 0 {name=l221 sig_type=std_logic lab=fnn1}
C {lab_pin.sym} 640 1120 0 0 {name=l222 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 1120 0 0 {name=Nfnn1b model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 860 1090 0 0 {name=l223 sig_type=std_logic lab=fnn1}
C {lab_pin.sym} 820 1120 0 0 {name=l224 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 1150 0 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1120 0 0 {name=l226 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1060 1120 0 0 {name=Nfpn2a model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1080 1090 0 0 {name=l227 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 1120 0 0 {name=l228 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1080 1150 0 0 {name=l229 sig_type=std_logic lab=fpn2}
C {lab_pin.sym} 1080 1120 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1280 1120 0 0 {name=Nfpn2b model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1300 1090 0 0 {name=l231 sig_type=std_logic lab=fpn2}
C {lab_pin.sym} 1260 1120 0 0 {name=l232 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 1150 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1120 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1500 1120 0 0 {name=Nfnn2a model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1520 1090 0 0 {name=l235 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 1120 0 0 {name=l236 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 1150 0 0 {name=l237 sig_type=std_logic lab=fnn2}
C {lab_pin.sym} 1520 1120 0 0 {name=l238 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1720 1120 0 0 {name=Nfnn2b model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1740 1090 0 0 {name=l239 sig_type=std_logic lab=fnn2}
C {lab_pin.sym} 1700 1120 0 0 {name=l240 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1740 1150 0 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 1120 0 0 {name=l242 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1940 1120 0 0 {name=Nfpn3a model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1960 1090 0 0 {name=l243 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1920 1120 0 0 {name=l244 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1960 1150 0 0 {name=l245 sig_type=std_logic lab=fpn3}
C {lab_pin.sym} 1960 1120 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 400 1280 0 0 {name=Nfpn3b model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 420 1250 0 0 {name=l247 sig_type=std_logic lab=fpn3}
C {lab_pin.sym} 380 1280 0 0 {name=l248 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 1310 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1280 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 1280 0 0 {name=Nfnn3a model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 640 1250 0 0 {name=l251 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 1280 0 0 {name=l252 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 1310 0 0 {name=l253 sig_type=std_logic lab=fnn3}
C {lab_pin.sym} 640 1280 0 0 {name=l254 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 1280 0 0 {name=Nfnn3b model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 860 1250 0 0 {name=l255 sig_type=std_logic lab=fnn3}
C {lab_pin.sym} 820 1280 0 0 {name=l256 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 1310 0 0 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1280 0 0 {name=l258 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1060 1280 0 0 {name=Nspn model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1080 1250 0 0 {name=l259 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 1280 0 0 {name=l260 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1080 1310 0 0 {name=l261 sig_type=std_logic lab=hdn}
C {lab_pin.sym} 1080 1280 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1280 1280 0 0 {name=Nsnn model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1300 1250 0 0 {name=l263 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 1280 0 0 {name=l264 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 1310 0 0 {name=l265 sig_type=std_logic lab=ftn}
C {lab_pin.sym} 1300 1280 0 0 {name=l266 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1500 1280 0 0 {name=Nhdn0a model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1520 1250 0 0 {name=l267 sig_type=std_logic lab=hdn}
C {lab_pin.sym} 1480 1280 0 0 {name=l268 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 1310 0 0 {name=l269 sig_type=std_logic lab=hmn0}
C {lab_pin.sym} 1520 1280 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1720 1280 0 0 {name=Nhdn0b model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1740 1250 0 0 {name=l271 sig_type=std_logic lab=hmn0}
C {lab_pin.sym} 1700 1280 0 0 {name=l272 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1740 1310 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1280 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 1280 0 0 {name=Nftn0a model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1960 1250 0 0 {name=l275 sig_type=std_logic lab=ftn}
C {lab_pin.sym} 1920 1280 0 0 {name=l276 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1960 1310 0 0 {name=l277 sig_type=std_logic lab=fmn0}
C {lab_pin.sym} 1960 1280 0 0 {name=l278 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 400 1440 0 0 {name=Nftn0b model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 420 1410 0 0 {name=l279 sig_type=std_logic lab=fmn0}
C {lab_pin.sym} 380 1440 0 0 {name=l280 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 1470 0 0 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1440 0 0 {name=l282 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 620 1440 0 0 {name=Nhdn1a model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 640 1410 0 0 {name=l283 sig_type=std_logic lab=hdn}
C {lab_pin.sym} 600 1440 0 0 {name=l284 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 1470 0 0 {name=l285 sig_type=std_logic lab=hmn1}
C {lab_pin.sym} 640 1440 0 0 {name=l286 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 1440 0 0 {name=Nhdn1b model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 860 1410 0 0 {name=l287 sig_type=std_logic lab=hmn1}
C {lab_pin.sym} 820 1440 0 0 {name=l288 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 1470 0 0 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1440 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1060 1440 0 0 {name=Nftn1a model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1080 1410 0 0 {name=l291 sig_type=std_logic lab=ftn}
C {lab_pin.sym} 1040 1440 0 0 {name=l292 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1080 1470 0 0 {name=l293 sig_type=std_logic lab=fmn1}
C {lab_pin.sym} 1080 1440 0 0 {name=l294 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1280 1440 0 0 {name=Nftn1b model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1300 1410 0 0 {name=l295 sig_type=std_logic lab=fmn1}
C {lab_pin.sym} 1260 1440 0 0 {name=l296 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1300 1470 0 0 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1440 0 0 {name=l298 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1440 0 0 {name=Cbn0 m=1 value=\{2.9f*cscale\}}
C {lab_pin.sym} 1500 1410 0 0 {name=l299 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 1470 0 0 {name=l300 sig_type=std_logic lab=swn0}
C {asap7_nfet.sym} 1720 1440 0 0 {name=Nswn0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1740 1410 0 0 {name=l301 sig_type=std_logic lab=swn0}
C {lab_pin.sym} 1700 1440 0 0 {name=l302 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1740 1470 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 1440 0 0 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 1940 1440 0 0 {name=Cbn1 m=1 value=\{5.8f*cscale\}}
C {lab_pin.sym} 1940 1410 0 0 {name=l305 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1940 1470 0 0 {name=l306 sig_type=std_logic lab=swn1}
C {asap7_nfet.sym} 400 1600 0 0 {name=Nswn1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 1570 0 0 {name=l307 sig_type=std_logic lab=swn1}
C {lab_pin.sym} 380 1600 0 0 {name=l308 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 1630 0 0 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l310 sig_type=std_logic lab=vss}
C {capa.sym} 620 1600 0 0 {name=Cbn2 m=1 value=\{11.6f*cscale\}}
C {lab_pin.sym} 620 1570 0 0 {name=l311 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 1630 0 0 {name=l312 sig_type=std_logic lab=swn2}
C {asap7_nfet.sym} 840 1600 0 0 {name=Nswn2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 860 1570 0 0 {name=l313 sig_type=std_logic lab=swn2}
C {lab_pin.sym} 820 1600 0 0 {name=l314 sig_type=std_logic lab=b2}
C {lab_pin.sym} 860 1630 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l316 sig_type=std_logic lab=vss}
C {capa.sym} 1060 1600 0 0 {name=Cbn3 m=1 value=\{23.2f*cscale\}}
C {lab_pin.sym} 1060 1570 0 0 {name=l317 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 1630 0 0 {name=l318 sig_type=std_logic lab=swn3}
C {asap7_nfet.sym} 1280 1600 0 0 {name=Nswn3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1300 1570 0 0 {name=l319 sig_type=std_logic lab=swn3}
C {lab_pin.sym} 1260 1600 0 0 {name=l320 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1300 1630 0 0 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1600 0 0 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1600 0 0 {name=Cfxn m=1 value=\{4.35f*cscale\}}
C {lab_pin.sym} 1500 1570 0 0 {name=l323 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 1630 0 0 {name=l324 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 1600 0 0 {name=Nxpp0 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1740 1570 0 0 {name=l325 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 1600 0 0 {name=l326 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1740 1630 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1600 0 0 {name=l328 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 1600 0 0 {name=Nxnp0 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1960 1570 0 0 {name=l329 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1920 1600 0 0 {name=l330 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1960 1630 0 0 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1600 0 0 {name=l332 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 1760 0 0 {name=Nxpn0 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 1730 0 0 {name=l333 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 1760 0 0 {name=l334 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 1790 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1760 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 1760 0 0 {name=Nxnn0 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 640 1730 0 0 {name=l337 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 1760 0 0 {name=l338 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 1790 0 0 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1760 0 0 {name=l340 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 1760 0 0 {name=Nxpp1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 860 1730 0 0 {name=l341 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 1760 0 0 {name=l342 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 1790 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1760 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1060 1760 0 0 {name=Nxnp1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1080 1730 0 0 {name=l345 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 1760 0 0 {name=l346 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1080 1790 0 0 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1760 0 0 {name=l348 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 1760 0 0 {name=Nxpn1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1300 1730 0 0 {name=l349 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 1760 0 0 {name=l350 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 1790 0 0 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1760 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1500 1760 0 0 {name=Nxnn1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1520 1730 0 0 {name=l353 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 1760 0 0 {name=l354 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 1790 0 0 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1760 0 0 {name=l356 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 1760 0 0 {name=Nxpp2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1740 1730 0 0 {name=l357 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 1760 0 0 {name=l358 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1740 1790 0 0 {name=l359 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1760 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 1760 0 0 {name=Nxnp2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1960 1730 0 0 {name=l361 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1920 1760 0 0 {name=l362 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1960 1790 0 0 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1760 0 0 {name=l364 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 1920 0 0 {name=Nxpn2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 1890 0 0 {name=l365 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 1920 0 0 {name=l366 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 1950 0 0 {name=l367 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1920 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 1920 0 0 {name=Nxnn2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 640 1890 0 0 {name=l369 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 1920 0 0 {name=l370 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 1950 0 0 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1920 0 0 {name=l372 sig_type=std_logic lab=vss}
C {capa.sym} 840 1920 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 1890 0 0 {name=l373 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 840 1950 0 0 {name=l374 sig_type=std_logic lab=vss}
C {capa.sym} 1060 1920 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 1890 0 0 {name=l375 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1060 1950 0 0 {name=l376 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1920 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 1890 0 0 {name=l377 sig_type=std_logic lab=rn0}
C {lab_pin.sym} 1280 1950 0 0 {name=l378 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1920 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 1890 0 0 {name=l379 sig_type=std_logic lab=rp0}
C {lab_pin.sym} 1500 1950 0 0 {name=l380 sig_type=std_logic lab=vss}
C {capa.sym} 1720 1920 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 1890 0 0 {name=l381 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1720 1950 0 0 {name=l382 sig_type=std_logic lab=vss}
C {capa.sym} 1940 1920 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 1890 0 0 {name=l383 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1940 1950 0 0 {name=l384 sig_type=std_logic lab=vss}
C {capa.sym} 400 2080 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2050 0 0 {name=l385 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 400 2110 0 0 {name=l386 sig_type=std_logic lab=vss}
C {capa.sym} 620 2080 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2050 0 0 {name=l387 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 620 2110 0 0 {name=l388 sig_type=std_logic lab=vss}
C {capa.sym} 840 2080 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2050 0 0 {name=l389 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 840 2110 0 0 {name=l390 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2080 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2050 0 0 {name=l391 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1060 2110 0 0 {name=l392 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2080 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2050 0 0 {name=l393 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 2110 0 0 {name=l394 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2080 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2050 0 0 {name=l395 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1500 2110 0 0 {name=l396 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2080 0 0 {name=Cw13 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2050 0 0 {name=l397 sig_type=std_logic lab=fpp0}
C {lab_pin.sym} 1720 2110 0 0 {name=l398 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2080 0 0 {name=Cw14 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2050 0 0 {name=l399 sig_type=std_logic lab=fnp0}
C {lab_pin.sym} 1940 2110 0 0 {name=l400 sig_type=std_logic lab=vss}
C {capa.sym} 400 2240 0 0 {name=Cw15 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2210 0 0 {name=l401 sig_type=std_logic lab=fpp1}
C {lab_pin.sym} 400 2270 0 0 {name=l402 sig_type=std_logic lab=vss}
C {capa.sym} 620 2240 0 0 {name=Cw16 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2210 0 0 {name=l403 sig_type=std_logic lab=fnp1}
C {lab_pin.sym} 620 2270 0 0 {name=l404 sig_type=std_logic lab=vss}
C {capa.sym} 840 2240 0 0 {name=Cw17 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2210 0 0 {name=l405 sig_type=std_logic lab=fpp2}
C {lab_pin.sym} 840 2270 0 0 {name=l406 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2240 0 0 {name=Cw18 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2210 0 0 {name=l407 sig_type=std_logic lab=fnp2}
C {lab_pin.sym} 1060 2270 0 0 {name=l408 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2240 0 0 {name=Cw19 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2210 0 0 {name=l409 sig_type=std_logic lab=fpp3}
C {lab_pin.sym} 1280 2270 0 0 {name=l410 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2240 0 0 {name=Cw20 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2210 0 0 {name=l411 sig_type=std_logic lab=fnp3}
C {lab_pin.sym} 1500 2270 0 0 {name=l412 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2240 0 0 {name=Cw21 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2210 0 0 {name=l413 sig_type=std_logic lab=hdp}
C {lab_pin.sym} 1720 2270 0 0 {name=l414 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2240 0 0 {name=Cw22 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2210 0 0 {name=l415 sig_type=std_logic lab=ftp}
C {lab_pin.sym} 1940 2270 0 0 {name=l416 sig_type=std_logic lab=vss}
C {capa.sym} 400 2400 0 0 {name=Cw23 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2370 0 0 {name=l417 sig_type=std_logic lab=hmp0}
C {lab_pin.sym} 400 2430 0 0 {name=l418 sig_type=std_logic lab=vss}
C {capa.sym} 620 2400 0 0 {name=Cw24 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2370 0 0 {name=l419 sig_type=std_logic lab=fmp0}
C {lab_pin.sym} 620 2430 0 0 {name=l420 sig_type=std_logic lab=vss}
C {capa.sym} 840 2400 0 0 {name=Cw25 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2370 0 0 {name=l421 sig_type=std_logic lab=hmp1}
C {lab_pin.sym} 840 2430 0 0 {name=l422 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2400 0 0 {name=Cw26 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2370 0 0 {name=l423 sig_type=std_logic lab=fmp1}
C {lab_pin.sym} 1060 2430 0 0 {name=l424 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2400 0 0 {name=Cw27 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2370 0 0 {name=l425 sig_type=std_logic lab=swp0}
C {lab_pin.sym} 1280 2430 0 0 {name=l426 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2400 0 0 {name=Cw28 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2370 0 0 {name=l427 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1500 2430 0 0 {name=l428 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2400 0 0 {name=Cw29 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2370 0 0 {name=l429 sig_type=std_logic lab=swp1}
C {lab_pin.sym} 1720 2430 0 0 {name=l430 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2400 0 0 {name=Cw30 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2370 0 0 {name=l431 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1940 2430 0 0 {name=l432 sig_type=std_logic lab=vss}
C {capa.sym} 400 2560 0 0 {name=Cw31 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2530 0 0 {name=l433 sig_type=std_logic lab=swp2}
C {lab_pin.sym} 400 2590 0 0 {name=l434 sig_type=std_logic lab=vss}
C {capa.sym} 620 2560 0 0 {name=Cw32 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2530 0 0 {name=l435 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 2590 0 0 {name=l436 sig_type=std_logic lab=vss}
C {capa.sym} 840 2560 0 0 {name=Cw33 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2530 0 0 {name=l437 sig_type=std_logic lab=swp3}
C {lab_pin.sym} 840 2590 0 0 {name=l438 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2560 0 0 {name=Cw34 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2530 0 0 {name=l439 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1060 2590 0 0 {name=l440 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2560 0 0 {name=Cw35 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2530 0 0 {name=l441 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 2590 0 0 {name=l442 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2560 0 0 {name=Cw36 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2530 0 0 {name=l443 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1500 2590 0 0 {name=l444 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2560 0 0 {name=Cw37 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2530 0 0 {name=l445 sig_type=std_logic lab=fpn0}
C {lab_pin.sym} 1720 2590 0 0 {name=l446 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2560 0 0 {name=Cw38 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2530 0 0 {name=l447 sig_type=std_logic lab=fnn0}
C {lab_pin.sym} 1940 2590 0 0 {name=l448 sig_type=std_logic lab=vss}
C {capa.sym} 400 2720 0 0 {name=Cw39 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2690 0 0 {name=l449 sig_type=std_logic lab=fpn1}
C {lab_pin.sym} 400 2750 0 0 {name=l450 sig_type=std_logic lab=vss}
C {capa.sym} 620 2720 0 0 {name=Cw40 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2690 0 0 {name=l451 sig_type=std_logic lab=fnn1}
C {lab_pin.sym} 620 2750 0 0 {name=l452 sig_type=std_logic lab=vss}
C {capa.sym} 840 2720 0 0 {name=Cw41 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2690 0 0 {name=l453 sig_type=std_logic lab=fpn2}
C {lab_pin.sym} 840 2750 0 0 {name=l454 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2720 0 0 {name=Cw42 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2690 0 0 {name=l455 sig_type=std_logic lab=fnn2}
C {lab_pin.sym} 1060 2750 0 0 {name=l456 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2720 0 0 {name=Cw43 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2690 0 0 {name=l457 sig_type=std_logic lab=fpn3}
C {lab_pin.sym} 1280 2750 0 0 {name=l458 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2720 0 0 {name=Cw44 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2690 0 0 {name=l459 sig_type=std_logic lab=fnn3}
C {lab_pin.sym} 1500 2750 0 0 {name=l460 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2720 0 0 {name=Cw45 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2690 0 0 {name=l461 sig_type=std_logic lab=hdn}
C {lab_pin.sym} 1720 2750 0 0 {name=l462 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2720 0 0 {name=Cw46 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2690 0 0 {name=l463 sig_type=std_logic lab=ftn}
C {lab_pin.sym} 1940 2750 0 0 {name=l464 sig_type=std_logic lab=vss}
C {capa.sym} 400 2880 0 0 {name=Cw47 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2850 0 0 {name=l465 sig_type=std_logic lab=hmn0}
C {lab_pin.sym} 400 2910 0 0 {name=l466 sig_type=std_logic lab=vss}
C {capa.sym} 620 2880 0 0 {name=Cw48 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2850 0 0 {name=l467 sig_type=std_logic lab=fmn0}
C {lab_pin.sym} 620 2910 0 0 {name=l468 sig_type=std_logic lab=vss}
C {capa.sym} 840 2880 0 0 {name=Cw49 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2850 0 0 {name=l469 sig_type=std_logic lab=hmn1}
C {lab_pin.sym} 840 2910 0 0 {name=l470 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2880 0 0 {name=Cw50 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2850 0 0 {name=l471 sig_type=std_logic lab=fmn1}
C {lab_pin.sym} 1060 2910 0 0 {name=l472 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2880 0 0 {name=Cw51 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2850 0 0 {name=l473 sig_type=std_logic lab=swn0}
C {lab_pin.sym} 1280 2910 0 0 {name=l474 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2880 0 0 {name=Cw52 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2850 0 0 {name=l475 sig_type=std_logic lab=swn1}
C {lab_pin.sym} 1500 2910 0 0 {name=l476 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2880 0 0 {name=Cw53 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2850 0 0 {name=l477 sig_type=std_logic lab=swn2}
C {lab_pin.sym} 1720 2910 0 0 {name=l478 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2880 0 0 {name=Cw54 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2850 0 0 {name=l479 sig_type=std_logic lab=swn3}
C {lab_pin.sym} 1940 2910 0 0 {name=l480 sig_type=std_logic lab=vss}
