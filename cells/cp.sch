v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump of guphi. Ports: up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd vss.
Topology: current steering with dummy branches; the sources are never switched off, only steered.
- ibias: 15 uA sourced by `bias` ends in a diode-connected NMOS stack (always-on series enable
  device under three series nmos_lvt, nfin 16 each, gates = drain = ibias): 4 units of 3.75 uA.
  Three devices in series stand in for a longer channel (the kit has one length): output resistance.
- Replica: the same 4-unit stack (gate ibias) sinks its 15 uA from a diode-connected PMOS stack
  (always-on enable + three series pmos_lvt nfin 16, gate = drain = pb) through an always-on switch
  pair (nmos_slvt + pmos_slvt nfin 6), so the PMOS gate line pb carries the NMOS unit current and
  up matches down where the replica sits: out near vdd - VSG(pb), about 0.33 V.
- Output: five NMOS groups (1 unit always on; 1, 2, 4, 8 units enabled by icp0..icp3 through their
  series enable device at the vss end) sink from ndn; five PMOS groups likewise (enables from icpb,
  the code inverted by four nfin 1 inverters) source into npu. A unit is 4 fins a device.
  Pump current I = 3.75 uA x (1 + code) at ibias = 15 uA, i.e. I = ibias (1 + code) / 4.
- Switches: transmission gates of nmos_slvt + pmos_slvt, nfin 12 each. up high: npu to out;
  up low: npu to dumu (diode-connected nmos_lvt nfin 8, about 0.3 V at 30 uA); dn high: out to ndn;
  dn low: ndn to dumd (diode-connected pmos_lvt nfin 8). Each gate pair takes complementary
  signals (up/upb, dn/dnb), so most of the injected charge cancels.
Operating point (benches/cp_window.tcl, out held by a source, 15 uA ideal into ibias):
  code:           0      3      7      15
  tt I (uA)     3.78  15.11  30.18  60.20   window 0.11-0.57 / 0.115-0.56 / 0.12-0.555 / 0.13-0.54 V
  ss I (uA)     3.81  15.05  29.98  59.66   window 0.135-0.51 / 0.135-0.495 / 0.14-0.485 / 0.155-0.465 V
  ff I (uA)     3.83  15.28  30.53  60.94   window 0.105-0.615 / 0.11-0.61 / 0.115-0.605 / 0.12-0.595 V
  window = range of out in which up and down currents both stay within 10 % of their mean at 0.325 V.
  Up-down mismatch at 0.325 V: tt +1.2 %, ss +0.2 % (code 7), ff +3.0 %; at most 9.1 % over 0.20-0.45 V
  (ss, code 15). Fed by the `bias` cell instead (its ibias moves with corner and rscale), code 7:
  tt 30.1 uA, ss 24.0 uA, ff 40.5 uA; windows 0.12-0.555, 0.135-0.50, 0.12-0.59 V.
Sizes: 4 fins a unit (about 0.94 uA a fin) keep the mirror devices in weak inversion, saturated
  from about 0.1 V: with 2 fins a unit and switches of 6 fins the ss window was 0.17-0.42 V at code 7
  and 0.195-0.39 V at code 15. Switches of 12 fins drop 35-47 mV at 60 uA (ss, code 15, out 0.2-0.45 V). Dummy diodes of 8 fins
  hold the steered node near the middle of the window, so it moves little when a switch turns over.
Supply: about 2 x I + 15 uA (replica) from vdd: both sources are always on.
} 0 -764 0 0 0.35 0.35 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=up}
C {ipin.sym} 0 40 0 0 {name=p2 lab=upb}
C {ipin.sym} 0 80 0 0 {name=p3 lab=dn}
C {ipin.sym} 0 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} 0 160 0 0 {name=p5 lab=icp0}
C {ipin.sym} 0 200 0 0 {name=p6 lab=icp1}
C {ipin.sym} 0 240 0 0 {name=p7 lab=icp2}
C {ipin.sym} 0 280 0 0 {name=p8 lab=icp3}
C {ipin.sym} 0 320 0 0 {name=p9 lab=ibias}
C {iopin.sym} 0 360 0 0 {name=p10 lab=out}
C {iopin.sym} 0 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 440 0 0 {name=p12 lab=vss}
C {asap7_pfet.sym} 400 0 0 0 {name=Nic0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=icpb0}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 0 0 0 {name=Nic0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=icpb0}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 0 0 0 {name=Nic1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=icpb1}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1060 0 0 0 {name=Nic1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 sig_type=std_logic lab=icpb1}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 1080 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 0 0 0 {name=Nic2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=icpb2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1500 0 0 0 {name=Nic2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=icpb2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 0 0 0 {name=Nic3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1740 -30 0 0 {name=l25 sig_type=std_logic lab=icpb3}
C {lab_pin.sym} 1700 0 0 0 {name=l26 sig_type=std_logic lab=icp3}
C {lab_pin.sym} 1740 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 0 0 0 {name=Nic3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1960 -30 0 0 {name=l29 sig_type=std_logic lab=icpb3}
C {lab_pin.sym} 1920 0 0 0 {name=l30 sig_type=std_logic lab=icp3}
C {lab_pin.sym} 1960 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 400 160 0 0 {name=Nde model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 620 160 0 0 {name=Nd1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 640 130 0 0 {name=l37 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 600 160 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 190 0 0 {name=l39 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 640 160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 160 0 0 {name=Nd2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 860 130 0 0 {name=l41 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 820 160 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 190 0 0 {name=l43 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 860 160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 160 0 0 {name=Nd3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1080 130 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 160 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 190 0 0 {name=l47 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 1080 160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1280 160 0 0 {name=Nre model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1300 130 0 0 {name=l49 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1260 160 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 190 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 160 0 0 {name=l52 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1500 160 0 0 {name=Nr1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 130 0 0 {name=l53 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1480 160 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 190 0 0 {name=l55 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1520 160 0 0 {name=l56 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1720 160 0 0 {name=Nr2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1740 130 0 0 {name=l57 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1700 160 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1740 190 0 0 {name=l59 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1740 160 0 0 {name=l60 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1940 160 0 0 {name=Nr3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1960 130 0 0 {name=l61 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1920 160 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1960 190 0 0 {name=l63 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1960 160 0 0 {name=l64 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 400 320 0 0 {name=Nrsn model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 420 290 0 0 {name=l65 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 320 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 350 0 0 {name=l67 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 320 0 0 {name=l68 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 620 320 0 0 {name=Nrsp model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 640 290 0 0 {name=l69 sig_type=std_logic lab=pb}
C {lab_pin.sym} 600 320 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 350 0 0 {name=l71 sig_type=std_logic lab=nr}
C {lab_pin.sym} 640 320 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 840 320 0 0 {name=Npe model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 860 290 0 0 {name=l73 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 820 320 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 350 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 320 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1060 320 0 0 {name=Npd1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1080 290 0 0 {name=l77 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1040 320 0 0 {name=l78 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1080 350 0 0 {name=l79 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1080 320 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1280 320 0 0 {name=Npd2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1300 290 0 0 {name=l81 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 1260 320 0 0 {name=l82 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1300 350 0 0 {name=l83 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1300 320 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 320 0 0 {name=Npd3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 290 0 0 {name=l85 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1480 320 0 0 {name=l86 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 350 0 0 {name=l87 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 1520 320 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 400 480 0 0 {name=Nne0 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 450 0 0 {name=l89 sig_type=std_logic lab=ns0a}
C {lab_pin.sym} 380 480 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 510 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l92 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 620 480 0 0 {name=Nn0a model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 640 450 0 0 {name=l93 sig_type=std_logic lab=ns0b}
C {lab_pin.sym} 600 480 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 510 0 0 {name=l95 sig_type=std_logic lab=ns0a}
C {lab_pin.sym} 640 480 0 0 {name=l96 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 480 0 0 {name=Nn0b model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 450 0 0 {name=l97 sig_type=std_logic lab=ns0c}
C {lab_pin.sym} 820 480 0 0 {name=l98 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 510 0 0 {name=l99 sig_type=std_logic lab=ns0b}
C {lab_pin.sym} 860 480 0 0 {name=l100 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 480 0 0 {name=Nn0c model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1080 450 0 0 {name=l101 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1040 480 0 0 {name=l102 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 510 0 0 {name=l103 sig_type=std_logic lab=ns0c}
C {lab_pin.sym} 1080 480 0 0 {name=l104 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 480 0 0 {name=Npe0 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1300 450 0 0 {name=l105 sig_type=std_logic lab=ps0a}
C {lab_pin.sym} 1260 480 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 510 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 480 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 480 0 0 {name=Np0a model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 450 0 0 {name=l109 sig_type=std_logic lab=ps0b}
C {lab_pin.sym} 1480 480 0 0 {name=l110 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 510 0 0 {name=l111 sig_type=std_logic lab=ps0a}
C {lab_pin.sym} 1520 480 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1720 480 0 0 {name=Np0b model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1740 450 0 0 {name=l113 sig_type=std_logic lab=ps0c}
C {lab_pin.sym} 1700 480 0 0 {name=l114 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1740 510 0 0 {name=l115 sig_type=std_logic lab=ps0b}
C {lab_pin.sym} 1740 480 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1940 480 0 0 {name=Np0c model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1960 450 0 0 {name=l117 sig_type=std_logic lab=npu}
C {lab_pin.sym} 1920 480 0 0 {name=l118 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1960 510 0 0 {name=l119 sig_type=std_logic lab=ps0c}
C {lab_pin.sym} 1960 480 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 400 640 0 0 {name=Nne1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 610 0 0 {name=l121 sig_type=std_logic lab=ns1a}
C {lab_pin.sym} 380 640 0 0 {name=l122 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 420 670 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 640 0 0 {name=l124 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 620 640 0 0 {name=Nn1a model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 640 610 0 0 {name=l125 sig_type=std_logic lab=ns1b}
C {lab_pin.sym} 600 640 0 0 {name=l126 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 670 0 0 {name=l127 sig_type=std_logic lab=ns1a}
C {lab_pin.sym} 640 640 0 0 {name=l128 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 640 0 0 {name=Nn1b model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 610 0 0 {name=l129 sig_type=std_logic lab=ns1c}
C {lab_pin.sym} 820 640 0 0 {name=l130 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 670 0 0 {name=l131 sig_type=std_logic lab=ns1b}
C {lab_pin.sym} 860 640 0 0 {name=l132 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 640 0 0 {name=Nn1c model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1080 610 0 0 {name=l133 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1040 640 0 0 {name=l134 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 670 0 0 {name=l135 sig_type=std_logic lab=ns1c}
C {lab_pin.sym} 1080 640 0 0 {name=l136 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 640 0 0 {name=Npe1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1300 610 0 0 {name=l137 sig_type=std_logic lab=ps1a}
C {lab_pin.sym} 1260 640 0 0 {name=l138 sig_type=std_logic lab=icpb0}
C {lab_pin.sym} 1300 670 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 640 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 640 0 0 {name=Np1a model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 610 0 0 {name=l141 sig_type=std_logic lab=ps1b}
C {lab_pin.sym} 1480 640 0 0 {name=l142 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 670 0 0 {name=l143 sig_type=std_logic lab=ps1a}
C {lab_pin.sym} 1520 640 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1720 640 0 0 {name=Np1b model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1740 610 0 0 {name=l145 sig_type=std_logic lab=ps1c}
C {lab_pin.sym} 1700 640 0 0 {name=l146 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1740 670 0 0 {name=l147 sig_type=std_logic lab=ps1b}
C {lab_pin.sym} 1740 640 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1940 640 0 0 {name=Np1c model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1960 610 0 0 {name=l149 sig_type=std_logic lab=npu}
C {lab_pin.sym} 1920 640 0 0 {name=l150 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1960 670 0 0 {name=l151 sig_type=std_logic lab=ps1c}
C {lab_pin.sym} 1960 640 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 400 800 0 0 {name=Nne2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 770 0 0 {name=l153 sig_type=std_logic lab=ns2a}
C {lab_pin.sym} 380 800 0 0 {name=l154 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 420 830 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l156 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 620 800 0 0 {name=Nn2a model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 640 770 0 0 {name=l157 sig_type=std_logic lab=ns2b}
C {lab_pin.sym} 600 800 0 0 {name=l158 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 830 0 0 {name=l159 sig_type=std_logic lab=ns2a}
C {lab_pin.sym} 640 800 0 0 {name=l160 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 800 0 0 {name=Nn2b model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 860 770 0 0 {name=l161 sig_type=std_logic lab=ns2c}
C {lab_pin.sym} 820 800 0 0 {name=l162 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 830 0 0 {name=l163 sig_type=std_logic lab=ns2b}
C {lab_pin.sym} 860 800 0 0 {name=l164 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 800 0 0 {name=Nn2c model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1080 770 0 0 {name=l165 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1040 800 0 0 {name=l166 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 830 0 0 {name=l167 sig_type=std_logic lab=ns2c}
C {lab_pin.sym} 1080 800 0 0 {name=l168 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 800 0 0 {name=Npe2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1300 770 0 0 {name=l169 sig_type=std_logic lab=ps2a}
C {lab_pin.sym} 1260 800 0 0 {name=l170 sig_type=std_logic lab=icpb1}
C {lab_pin.sym} 1300 830 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 800 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 800 0 0 {name=Np2a model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 770 0 0 {name=l173 sig_type=std_logic lab=ps2b}
C {lab_pin.sym} 1480 800 0 0 {name=l174 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 830 0 0 {name=l175 sig_type=std_logic lab=ps2a}
C {lab_pin.sym} 1520 800 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1720 800 0 0 {name=Np2b model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1740 770 0 0 {name=l177 sig_type=std_logic lab=ps2c}
C {lab_pin.sym} 1700 800 0 0 {name=l178 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1740 830 0 0 {name=l179 sig_type=std_logic lab=ps2b}
C {lab_pin.sym} 1740 800 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1940 800 0 0 {name=Np2c model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1960 770 0 0 {name=l181 sig_type=std_logic lab=npu}
C {lab_pin.sym} 1920 800 0 0 {name=l182 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1960 830 0 0 {name=l183 sig_type=std_logic lab=ps2c}
C {lab_pin.sym} 1960 800 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 400 960 0 0 {name=Nne3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 930 0 0 {name=l185 sig_type=std_logic lab=ns3a}
C {lab_pin.sym} 380 960 0 0 {name=l186 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 420 990 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 960 0 0 {name=l188 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 620 960 0 0 {name=Nn3a model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 640 930 0 0 {name=l189 sig_type=std_logic lab=ns3b}
C {lab_pin.sym} 600 960 0 0 {name=l190 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 990 0 0 {name=l191 sig_type=std_logic lab=ns3a}
C {lab_pin.sym} 640 960 0 0 {name=l192 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 960 0 0 {name=Nn3b model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 860 930 0 0 {name=l193 sig_type=std_logic lab=ns3c}
C {lab_pin.sym} 820 960 0 0 {name=l194 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 990 0 0 {name=l195 sig_type=std_logic lab=ns3b}
C {lab_pin.sym} 860 960 0 0 {name=l196 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 960 0 0 {name=Nn3c model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1080 930 0 0 {name=l197 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1040 960 0 0 {name=l198 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 990 0 0 {name=l199 sig_type=std_logic lab=ns3c}
C {lab_pin.sym} 1080 960 0 0 {name=l200 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 960 0 0 {name=Npe3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1300 930 0 0 {name=l201 sig_type=std_logic lab=ps3a}
C {lab_pin.sym} 1260 960 0 0 {name=l202 sig_type=std_logic lab=icpb2}
C {lab_pin.sym} 1300 990 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 960 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 960 0 0 {name=Np3a model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 930 0 0 {name=l205 sig_type=std_logic lab=ps3b}
C {lab_pin.sym} 1480 960 0 0 {name=l206 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 990 0 0 {name=l207 sig_type=std_logic lab=ps3a}
C {lab_pin.sym} 1520 960 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1720 960 0 0 {name=Np3b model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1740 930 0 0 {name=l209 sig_type=std_logic lab=ps3c}
C {lab_pin.sym} 1700 960 0 0 {name=l210 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1740 990 0 0 {name=l211 sig_type=std_logic lab=ps3b}
C {lab_pin.sym} 1740 960 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1940 960 0 0 {name=Np3c model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1960 930 0 0 {name=l213 sig_type=std_logic lab=npu}
C {lab_pin.sym} 1920 960 0 0 {name=l214 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1960 990 0 0 {name=l215 sig_type=std_logic lab=ps3c}
C {lab_pin.sym} 1960 960 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 400 1120 0 0 {name=Nne4 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 420 1090 0 0 {name=l217 sig_type=std_logic lab=ns4a}
C {lab_pin.sym} 380 1120 0 0 {name=l218 sig_type=std_logic lab=icp3}
C {lab_pin.sym} 420 1150 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1120 0 0 {name=l220 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 620 1120 0 0 {name=Nn4a model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 640 1090 0 0 {name=l221 sig_type=std_logic lab=ns4b}
C {lab_pin.sym} 600 1120 0 0 {name=l222 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 1150 0 0 {name=l223 sig_type=std_logic lab=ns4a}
C {lab_pin.sym} 640 1120 0 0 {name=l224 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 1120 0 0 {name=Nn4b model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 860 1090 0 0 {name=l225 sig_type=std_logic lab=ns4c}
C {lab_pin.sym} 820 1120 0 0 {name=l226 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 1150 0 0 {name=l227 sig_type=std_logic lab=ns4b}
C {lab_pin.sym} 860 1120 0 0 {name=l228 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 1120 0 0 {name=Nn4c model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1080 1090 0 0 {name=l229 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1040 1120 0 0 {name=l230 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 1150 0 0 {name=l231 sig_type=std_logic lab=ns4c}
C {lab_pin.sym} 1080 1120 0 0 {name=l232 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 1120 0 0 {name=Npe4 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1300 1090 0 0 {name=l233 sig_type=std_logic lab=ps4a}
C {lab_pin.sym} 1260 1120 0 0 {name=l234 sig_type=std_logic lab=icpb3}
C {lab_pin.sym} 1300 1150 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1120 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 1120 0 0 {name=Np4a model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1520 1090 0 0 {name=l237 sig_type=std_logic lab=ps4b}
C {lab_pin.sym} 1480 1120 0 0 {name=l238 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 1150 0 0 {name=l239 sig_type=std_logic lab=ps4a}
C {lab_pin.sym} 1520 1120 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1720 1120 0 0 {name=Np4b model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1740 1090 0 0 {name=l241 sig_type=std_logic lab=ps4c}
C {lab_pin.sym} 1700 1120 0 0 {name=l242 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1740 1150 0 0 {name=l243 sig_type=std_logic lab=ps4b}
C {lab_pin.sym} 1740 1120 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1940 1120 0 0 {name=Np4c model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1960 1090 0 0 {name=l245 sig_type=std_logic lab=npu}
C {lab_pin.sym} 1920 1120 0 0 {name=l246 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1960 1150 0 0 {name=l247 sig_type=std_logic lab=ps4c}
C {lab_pin.sym} 1960 1120 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 400 1280 0 0 {name=Nsun model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 420 1250 0 0 {name=l249 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 1280 0 0 {name=l250 sig_type=std_logic lab=up}
C {lab_pin.sym} 420 1310 0 0 {name=l251 sig_type=std_logic lab=npu}
C {lab_pin.sym} 420 1280 0 0 {name=l252 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 620 1280 0 0 {name=Nsup model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 640 1250 0 0 {name=l253 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 1280 0 0 {name=l254 sig_type=std_logic lab=upb}
C {lab_pin.sym} 640 1310 0 0 {name=l255 sig_type=std_logic lab=npu}
C {lab_pin.sym} 640 1280 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1280 0 0 {name=Nsudn model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 860 1250 0 0 {name=l257 sig_type=std_logic lab=dumu}
C {lab_pin.sym} 820 1280 0 0 {name=l258 sig_type=std_logic lab=upb}
C {lab_pin.sym} 860 1310 0 0 {name=l259 sig_type=std_logic lab=npu}
C {lab_pin.sym} 860 1280 0 0 {name=l260 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1060 1280 0 0 {name=Nsudp model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1080 1250 0 0 {name=l261 sig_type=std_logic lab=dumu}
C {lab_pin.sym} 1040 1280 0 0 {name=l262 sig_type=std_logic lab=up}
C {lab_pin.sym} 1080 1310 0 0 {name=l263 sig_type=std_logic lab=npu}
C {lab_pin.sym} 1080 1280 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1280 1280 0 0 {name=Nud model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1300 1250 0 0 {name=l265 sig_type=std_logic lab=dumu}
C {lab_pin.sym} 1260 1280 0 0 {name=l266 sig_type=std_logic lab=dumu}
C {lab_pin.sym} 1300 1310 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1280 0 0 {name=l268 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1500 1280 0 0 {name=Nsdn model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1520 1250 0 0 {name=l269 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 1280 0 0 {name=l270 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 1310 0 0 {name=l271 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1520 1280 0 0 {name=l272 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 1280 0 0 {name=Nsdp model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1740 1250 0 0 {name=l273 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 1280 0 0 {name=l274 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1740 1310 0 0 {name=l275 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1740 1280 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 1280 0 0 {name=Nsddn model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1960 1250 0 0 {name=l277 sig_type=std_logic lab=dumd}
C {lab_pin.sym} 1920 1280 0 0 {name=l278 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1960 1310 0 0 {name=l279 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1960 1280 0 0 {name=l280 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 1440 0 0 {name=Nsddp model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 420 1410 0 0 {name=l281 sig_type=std_logic lab=dumd}
C {lab_pin.sym} 380 1440 0 0 {name=l282 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 1470 0 0 {name=l283 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 420 1440 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 1440 0 0 {name=Ndd model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 640 1410 0 0 {name=l285 sig_type=std_logic lab=dumd}
C {lab_pin.sym} 600 1440 0 0 {name=l286 sig_type=std_logic lab=dumd}
C {lab_pin.sym} 640 1470 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1440 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {capa.sym} 400 1600 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 1570 0 0 {name=l289 sig_type=std_logic lab=icpb0}
C {lab_pin.sym} 400 1630 0 0 {name=l290 sig_type=std_logic lab=vss}
C {capa.sym} 620 1600 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 1570 0 0 {name=l291 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 620 1630 0 0 {name=l292 sig_type=std_logic lab=vss}
C {capa.sym} 840 1600 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 1570 0 0 {name=l293 sig_type=std_logic lab=icpb1}
C {lab_pin.sym} 840 1630 0 0 {name=l294 sig_type=std_logic lab=vss}
C {capa.sym} 1060 1600 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 1570 0 0 {name=l295 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 1060 1630 0 0 {name=l296 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1600 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 1570 0 0 {name=l297 sig_type=std_logic lab=icpb2}
C {lab_pin.sym} 1280 1630 0 0 {name=l298 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1600 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 1570 0 0 {name=l299 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 1500 1630 0 0 {name=l300 sig_type=std_logic lab=vss}
C {capa.sym} 1720 1600 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 1570 0 0 {name=l301 sig_type=std_logic lab=icpb3}
C {lab_pin.sym} 1720 1630 0 0 {name=l302 sig_type=std_logic lab=vss}
C {capa.sym} 1940 1600 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 1570 0 0 {name=l303 sig_type=std_logic lab=icp3}
C {lab_pin.sym} 1940 1630 0 0 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 400 1760 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 1730 0 0 {name=l305 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 400 1790 0 0 {name=l306 sig_type=std_logic lab=vss}
C {capa.sym} 620 1760 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 1730 0 0 {name=l307 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 620 1790 0 0 {name=l308 sig_type=std_logic lab=vss}
C {capa.sym} 840 1760 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 1730 0 0 {name=l309 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 1790 0 0 {name=l310 sig_type=std_logic lab=vss}
C {capa.sym} 1060 1760 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 1730 0 0 {name=l311 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 1060 1790 0 0 {name=l312 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1760 0 0 {name=Cw13 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 1730 0 0 {name=l313 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1280 1790 0 0 {name=l314 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1760 0 0 {name=Cw14 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 1730 0 0 {name=l315 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1500 1790 0 0 {name=l316 sig_type=std_logic lab=vss}
C {capa.sym} 1720 1760 0 0 {name=Cw15 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 1730 0 0 {name=l317 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1720 1790 0 0 {name=l318 sig_type=std_logic lab=vss}
C {capa.sym} 1940 1760 0 0 {name=Cw16 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 1730 0 0 {name=l319 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1940 1790 0 0 {name=l320 sig_type=std_logic lab=vss}
C {capa.sym} 400 1920 0 0 {name=Cw17 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 1890 0 0 {name=l321 sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1950 0 0 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 620 1920 0 0 {name=Cw18 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 1890 0 0 {name=l323 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 620 1950 0 0 {name=l324 sig_type=std_logic lab=vss}
C {capa.sym} 840 1920 0 0 {name=Cw19 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 1890 0 0 {name=l325 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 840 1950 0 0 {name=l326 sig_type=std_logic lab=vss}
C {capa.sym} 1060 1920 0 0 {name=Cw20 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 1890 0 0 {name=l327 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 1060 1950 0 0 {name=l328 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1920 0 0 {name=Cw21 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 1890 0 0 {name=l329 sig_type=std_logic lab=ns0a}
C {lab_pin.sym} 1280 1950 0 0 {name=l330 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1920 0 0 {name=Cw22 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 1890 0 0 {name=l331 sig_type=std_logic lab=ns0b}
C {lab_pin.sym} 1500 1950 0 0 {name=l332 sig_type=std_logic lab=vss}
C {capa.sym} 1720 1920 0 0 {name=Cw23 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 1890 0 0 {name=l333 sig_type=std_logic lab=ns0c}
C {lab_pin.sym} 1720 1950 0 0 {name=l334 sig_type=std_logic lab=vss}
C {capa.sym} 1940 1920 0 0 {name=Cw24 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 1890 0 0 {name=l335 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1940 1950 0 0 {name=l336 sig_type=std_logic lab=vss}
C {capa.sym} 400 2080 0 0 {name=Cw25 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2050 0 0 {name=l337 sig_type=std_logic lab=ps0a}
C {lab_pin.sym} 400 2110 0 0 {name=l338 sig_type=std_logic lab=vss}
C {capa.sym} 620 2080 0 0 {name=Cw26 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2050 0 0 {name=l339 sig_type=std_logic lab=ps0b}
C {lab_pin.sym} 620 2110 0 0 {name=l340 sig_type=std_logic lab=vss}
C {capa.sym} 840 2080 0 0 {name=Cw27 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2050 0 0 {name=l341 sig_type=std_logic lab=ps0c}
C {lab_pin.sym} 840 2110 0 0 {name=l342 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2080 0 0 {name=Cw28 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2050 0 0 {name=l343 sig_type=std_logic lab=npu}
C {lab_pin.sym} 1060 2110 0 0 {name=l344 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2080 0 0 {name=Cw29 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2050 0 0 {name=l345 sig_type=std_logic lab=ns1a}
C {lab_pin.sym} 1280 2110 0 0 {name=l346 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2080 0 0 {name=Cw30 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2050 0 0 {name=l347 sig_type=std_logic lab=ns1b}
C {lab_pin.sym} 1500 2110 0 0 {name=l348 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2080 0 0 {name=Cw31 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2050 0 0 {name=l349 sig_type=std_logic lab=ns1c}
C {lab_pin.sym} 1720 2110 0 0 {name=l350 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2080 0 0 {name=Cw32 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2050 0 0 {name=l351 sig_type=std_logic lab=ps1a}
C {lab_pin.sym} 1940 2110 0 0 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 400 2240 0 0 {name=Cw33 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2210 0 0 {name=l353 sig_type=std_logic lab=ps1b}
C {lab_pin.sym} 400 2270 0 0 {name=l354 sig_type=std_logic lab=vss}
C {capa.sym} 620 2240 0 0 {name=Cw34 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2210 0 0 {name=l355 sig_type=std_logic lab=ps1c}
C {lab_pin.sym} 620 2270 0 0 {name=l356 sig_type=std_logic lab=vss}
C {capa.sym} 840 2240 0 0 {name=Cw35 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2210 0 0 {name=l357 sig_type=std_logic lab=ns2a}
C {lab_pin.sym} 840 2270 0 0 {name=l358 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2240 0 0 {name=Cw36 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2210 0 0 {name=l359 sig_type=std_logic lab=ns2b}
C {lab_pin.sym} 1060 2270 0 0 {name=l360 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2240 0 0 {name=Cw37 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2210 0 0 {name=l361 sig_type=std_logic lab=ns2c}
C {lab_pin.sym} 1280 2270 0 0 {name=l362 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2240 0 0 {name=Cw38 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2210 0 0 {name=l363 sig_type=std_logic lab=ps2a}
C {lab_pin.sym} 1500 2270 0 0 {name=l364 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2240 0 0 {name=Cw39 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2210 0 0 {name=l365 sig_type=std_logic lab=ps2b}
C {lab_pin.sym} 1720 2270 0 0 {name=l366 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2240 0 0 {name=Cw40 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2210 0 0 {name=l367 sig_type=std_logic lab=ps2c}
C {lab_pin.sym} 1940 2270 0 0 {name=l368 sig_type=std_logic lab=vss}
C {capa.sym} 400 2400 0 0 {name=Cw41 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2370 0 0 {name=l369 sig_type=std_logic lab=ns3a}
C {lab_pin.sym} 400 2430 0 0 {name=l370 sig_type=std_logic lab=vss}
C {capa.sym} 620 2400 0 0 {name=Cw42 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2370 0 0 {name=l371 sig_type=std_logic lab=ns3b}
C {lab_pin.sym} 620 2430 0 0 {name=l372 sig_type=std_logic lab=vss}
C {capa.sym} 840 2400 0 0 {name=Cw43 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2370 0 0 {name=l373 sig_type=std_logic lab=ns3c}
C {lab_pin.sym} 840 2430 0 0 {name=l374 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2400 0 0 {name=Cw44 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2370 0 0 {name=l375 sig_type=std_logic lab=ps3a}
C {lab_pin.sym} 1060 2430 0 0 {name=l376 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2400 0 0 {name=Cw45 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2370 0 0 {name=l377 sig_type=std_logic lab=ps3b}
C {lab_pin.sym} 1280 2430 0 0 {name=l378 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2400 0 0 {name=Cw46 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2370 0 0 {name=l379 sig_type=std_logic lab=ps3c}
C {lab_pin.sym} 1500 2430 0 0 {name=l380 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2400 0 0 {name=Cw47 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2370 0 0 {name=l381 sig_type=std_logic lab=ns4a}
C {lab_pin.sym} 1720 2430 0 0 {name=l382 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2400 0 0 {name=Cw48 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2370 0 0 {name=l383 sig_type=std_logic lab=ns4b}
C {lab_pin.sym} 1940 2430 0 0 {name=l384 sig_type=std_logic lab=vss}
C {capa.sym} 400 2560 0 0 {name=Cw49 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2530 0 0 {name=l385 sig_type=std_logic lab=ns4c}
C {lab_pin.sym} 400 2590 0 0 {name=l386 sig_type=std_logic lab=vss}
C {capa.sym} 620 2560 0 0 {name=Cw50 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2530 0 0 {name=l387 sig_type=std_logic lab=ps4a}
C {lab_pin.sym} 620 2590 0 0 {name=l388 sig_type=std_logic lab=vss}
C {capa.sym} 840 2560 0 0 {name=Cw51 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2530 0 0 {name=l389 sig_type=std_logic lab=ps4b}
C {lab_pin.sym} 840 2590 0 0 {name=l390 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2560 0 0 {name=Cw52 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2530 0 0 {name=l391 sig_type=std_logic lab=ps4c}
C {lab_pin.sym} 1060 2590 0 0 {name=l392 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2560 0 0 {name=Cw53 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2530 0 0 {name=l393 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 2590 0 0 {name=l394 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2560 0 0 {name=Cw54 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2530 0 0 {name=l395 sig_type=std_logic lab=up}
C {lab_pin.sym} 1500 2590 0 0 {name=l396 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2560 0 0 {name=Cw55 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2530 0 0 {name=l397 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1720 2590 0 0 {name=l398 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2560 0 0 {name=Cw56 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2530 0 0 {name=l399 sig_type=std_logic lab=dumu}
C {lab_pin.sym} 1940 2590 0 0 {name=l400 sig_type=std_logic lab=vss}
C {capa.sym} 400 2720 0 0 {name=Cw57 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2690 0 0 {name=l401 sig_type=std_logic lab=dn}
C {lab_pin.sym} 400 2750 0 0 {name=l402 sig_type=std_logic lab=vss}
C {capa.sym} 620 2720 0 0 {name=Cw58 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2690 0 0 {name=l403 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 620 2750 0 0 {name=l404 sig_type=std_logic lab=vss}
C {capa.sym} 840 2720 0 0 {name=Cw59 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2690 0 0 {name=l405 sig_type=std_logic lab=dumd}
C {lab_pin.sym} 840 2750 0 0 {name=l406 sig_type=std_logic lab=vss}
