v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector of guphi. Ports: ref fb pre up upb dn dnb vdd vss.
Topology: two resettable edge-triggered flops with D tied high, built of static NAND2 gates, and a
reset NAND whose path is delayed so that both pump currents are fully on before they are reset.
- Each side (ref -> up, fb -> dn): an arming latch x (NAND2 pair: x = 1 once the clock is low,
  cleared by the reset), a set gate sb = NAND(clk, x) that fires on the clock's rising edge, and an
  output SR latch q (NAND2 pair: set by sb, cleared by the reset). q holds its state when the clock
  falls, so the detector counts edges: with fb late by more than half a period up stays high, and
  a frequency difference drives the right current (checked at fb = 250, 450, 550, 1000 MHz).
- Reset: q of each side through two nfin 1 inverters (they keep the reset NAND's input-dependent
  load off the latch), NAND2, then two slow inverters of two series devices each side, the last one
  twice so that each side has its own reset line (one side's latch does not kick the other's).
- Held in reset while pre is high: the reset gate is an AOI21, rb0 = NOT((uqr AND dqr) OR pre)
  (Nrsnc, nfin 1, pulls rb0 low with pre; Nrspc, nfin 4, in series with the two pull-ups, cuts
  them off), so that up and dn stay low and the pump sends both currents to its dummies while
  vc_pre holds vc for the band search. Reason: with the pfd running, the pump drove vc through
  vc_pre's 430 to 910 ohm switch by up to 27 mV during the search, 2 % of frequency against the
  search's 1.6 % a count. With pre low the AOI is the old NAND2 with one more series pull-up
  (nfin 4, twice the parallel ones: the pull-up that releases the reset has about 1.5 times its
  old resistance) and one more drain on rb0; the reset's assertion, which sets the overlap, is
  the same pull-down path. Check (design run, tt, 2026-12-20, the old and new netlists side by
  side on the same ref and fb through two inverters each, outputs into nfin 6 inverters): up and
  dn pulse at zero phase difference 92.29 ps before, 92.76 ps after; at fb 10 ps late and early the
  up-dn width difference 10.31 and 10.31 ps before, 10.32 and 10.31 ps after; with pre high up and
  dn stay under 0.2 mV.
- Outputs: from qb, ob = INV(INV(qb)) and o = INV(TG(qb)): an always-on transmission gate takes the
  place of one inverter's delay, so up and upb (dn and dnb) cross together; the two output
  inverters are nfin 4 (they drive 12 + 12 fins of pump switch gates); two nfin 1 cross-coupled
  inverters hold the pair complementary.
Operating point (transient, 500 MHz ref and fb through 200 ohm and two inverters, the real cp at
  code 7 behind it, out held at 0.325 V):
  both-on overlap at zero phase difference: 91 ps tt, 127 ps ss, 71 ps ff
  up/upb crossing skew 1.1 ps tt, 1.4 ps ss, 1.0 ps ff; ref edge to up 36 ps tt, 49 ps ss, 28 ps ff
  pump charge a cycle against phase difference -20/-10/-5/0/5/10/20 ps (tt):
    -0.699/-0.397/-0.241/-0.085/+0.069/+0.226/+0.532 fC: 30.2 to 31.4 uA of slope in every interval,
    so no dead zone; the offset of -0.085 fC (about 3 ps of phase) is the pump's charge injection.
Sizes: logic nfin 2 (pull-down of the output latch's reset gate nfin 3), rvt, ample for 500 MHz at
  ss; the reset delay sets the overlap above about 70 ps at every corner: with four plain inverters
  it was 39 ps at tt and the pump gain near zero phase rose by 20 % above its large-error value.
} 0 -632 0 0 0.35 0.35 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -200 40 0 0 {name=p9 lab=pre}
C {opin.sym} 0 80 0 0 {name=p3 lab=up}
C {opin.sym} 0 120 0 0 {name=p4 lab=upb}
C {opin.sym} 0 160 0 0 {name=p5 lab=dn}
C {opin.sym} 0 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vss}
C {asap7_pfet.sym} 400 0 0 0 {name=Nul1pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=ux}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 0 0 0 {name=Nul1pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=ux}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=uxb}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 0 0 0 {name=Nul1na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=ux}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=ul1_x}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 0 0 0 {name=Nul1nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 sig_type=std_logic lab=ul1_x}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=uxb}
C {lab_pin.sym} 1080 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 0 0 0 {name=Nul2pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=uxb}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=rstbu}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 0 0 0 {name=Nul2pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=uxb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1720 0 0 0 {name=Nul2na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1740 -30 0 0 {name=l25 sig_type=std_logic lab=uxb}
C {lab_pin.sym} 1700 0 0 0 {name=l26 sig_type=std_logic lab=rstbu}
C {lab_pin.sym} 1740 30 0 0 {name=l27 sig_type=std_logic lab=ul2_x}
C {lab_pin.sym} 1740 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1940 0 0 0 {name=Nul2nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1960 -30 0 0 {name=l29 sig_type=std_logic lab=ul2_x}
C {lab_pin.sym} 1920 0 0 0 {name=l30 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1960 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 160 0 0 {name=Nugpa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=usb}
C {lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 160 0 0 {name=Nugpb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 640 130 0 0 {name=l37 sig_type=std_logic lab=usb}
C {lab_pin.sym} 600 160 0 0 {name=l38 sig_type=std_logic lab=ux}
C {lab_pin.sym} 640 190 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 160 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 160 0 0 {name=Nugna model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 130 0 0 {name=l41 sig_type=std_logic lab=usb}
C {lab_pin.sym} 820 160 0 0 {name=l42 sig_type=std_logic lab=ref}
C {lab_pin.sym} 860 190 0 0 {name=l43 sig_type=std_logic lab=ug_x}
C {lab_pin.sym} 860 160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 160 0 0 {name=Nugnb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 130 0 0 {name=l45 sig_type=std_logic lab=ug_x}
C {lab_pin.sym} 1040 160 0 0 {name=l46 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1080 190 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 320 0 0 {name=Nuq1pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 290 0 0 {name=l49 sig_type=std_logic lab=uq}
C {lab_pin.sym} 380 320 0 0 {name=l50 sig_type=std_logic lab=usb}
C {lab_pin.sym} 420 350 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 320 0 0 {name=Nuq1pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 640 290 0 0 {name=l53 sig_type=std_logic lab=uq}
C {lab_pin.sym} 600 320 0 0 {name=l54 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 640 350 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 320 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 320 0 0 {name=Nuq1na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 290 0 0 {name=l57 sig_type=std_logic lab=uq}
C {lab_pin.sym} 820 320 0 0 {name=l58 sig_type=std_logic lab=usb}
C {lab_pin.sym} 860 350 0 0 {name=l59 sig_type=std_logic lab=uq1_x}
C {lab_pin.sym} 860 320 0 0 {name=l60 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 320 0 0 {name=Nuq1nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 290 0 0 {name=l61 sig_type=std_logic lab=uq1_x}
C {lab_pin.sym} 1040 320 0 0 {name=l62 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 1080 350 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 320 0 0 {name=l64 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 320 0 0 {name=Nuq2pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1300 290 0 0 {name=l65 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 1260 320 0 0 {name=l66 sig_type=std_logic lab=rstbu}
C {lab_pin.sym} 1300 350 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 320 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 320 0 0 {name=Nuq2pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 290 0 0 {name=l69 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 1480 320 0 0 {name=l70 sig_type=std_logic lab=uq}
C {lab_pin.sym} 1520 350 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 320 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1720 320 0 0 {name=Nuq2na model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1740 290 0 0 {name=l73 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 1700 320 0 0 {name=l74 sig_type=std_logic lab=rstbu}
C {lab_pin.sym} 1740 350 0 0 {name=l75 sig_type=std_logic lab=uq2_x}
C {lab_pin.sym} 1740 320 0 0 {name=l76 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1940 320 0 0 {name=Nuq2nb model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1960 290 0 0 {name=l77 sig_type=std_logic lab=uq2_x}
C {lab_pin.sym} 1920 320 0 0 {name=l78 sig_type=std_logic lab=uq}
C {lab_pin.sym} 1960 350 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 320 0 0 {name=l80 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 480 0 0 {name=Nui1p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 450 0 0 {name=l81 sig_type=std_logic lab=ui}
C {lab_pin.sym} 380 480 0 0 {name=l82 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 420 510 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 480 0 0 {name=Nui1n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 640 450 0 0 {name=l85 sig_type=std_logic lab=ui}
C {lab_pin.sym} 600 480 0 0 {name=l86 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 640 510 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 480 0 0 {name=l88 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 480 0 0 {name=Nutn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 450 0 0 {name=l89 sig_type=std_logic lab=upt}
C {lab_pin.sym} 820 480 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 510 0 0 {name=l91 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 860 480 0 0 {name=l92 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1060 480 0 0 {name=Nutp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 450 0 0 {name=l93 sig_type=std_logic lab=upt}
C {lab_pin.sym} 1040 480 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 510 0 0 {name=l95 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 1080 480 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1280 480 0 0 {name=Nudop model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1300 450 0 0 {name=l97 sig_type=std_logic lab=up}
C {lab_pin.sym} 1260 480 0 0 {name=l98 sig_type=std_logic lab=upt}
C {lab_pin.sym} 1300 510 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 480 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1500 480 0 0 {name=Nudon model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1520 450 0 0 {name=l101 sig_type=std_logic lab=up}
C {lab_pin.sym} 1480 480 0 0 {name=l102 sig_type=std_logic lab=upt}
C {lab_pin.sym} 1520 510 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 480 0 0 {name=l104 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 480 0 0 {name=Nudobp model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1740 450 0 0 {name=l105 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1700 480 0 0 {name=l106 sig_type=std_logic lab=ui}
C {lab_pin.sym} 1740 510 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 480 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 480 0 0 {name=Nudobn model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1960 450 0 0 {name=l109 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1920 480 0 0 {name=l110 sig_type=std_logic lab=ui}
C {lab_pin.sym} 1960 510 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 480 0 0 {name=l112 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 640 0 0 {name=Nuk1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 610 0 0 {name=l113 sig_type=std_logic lab=upb}
C {lab_pin.sym} 380 640 0 0 {name=l114 sig_type=std_logic lab=up}
C {lab_pin.sym} 420 670 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 640 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 640 0 0 {name=Nuk1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 640 610 0 0 {name=l117 sig_type=std_logic lab=upb}
C {lab_pin.sym} 600 640 0 0 {name=l118 sig_type=std_logic lab=up}
C {lab_pin.sym} 640 670 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 640 0 0 {name=l120 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 640 0 0 {name=Nuk2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 860 610 0 0 {name=l121 sig_type=std_logic lab=up}
C {lab_pin.sym} 820 640 0 0 {name=l122 sig_type=std_logic lab=upb}
C {lab_pin.sym} 860 670 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 640 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1060 640 0 0 {name=Nuk2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 610 0 0 {name=l125 sig_type=std_logic lab=up}
C {lab_pin.sym} 1040 640 0 0 {name=l126 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1080 670 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 640 0 0 {name=l128 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 800 0 0 {name=Ndl1pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l129 sig_type=std_logic lab=dx}
C {lab_pin.sym} 380 800 0 0 {name=l130 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 830 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 800 0 0 {name=Ndl1pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 640 770 0 0 {name=l133 sig_type=std_logic lab=dx}
C {lab_pin.sym} 600 800 0 0 {name=l134 sig_type=std_logic lab=dxb}
C {lab_pin.sym} 640 830 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 800 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 800 0 0 {name=Ndl1na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 770 0 0 {name=l137 sig_type=std_logic lab=dx}
C {lab_pin.sym} 820 800 0 0 {name=l138 sig_type=std_logic lab=fb}
C {lab_pin.sym} 860 830 0 0 {name=l139 sig_type=std_logic lab=dl1_x}
C {lab_pin.sym} 860 800 0 0 {name=l140 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 800 0 0 {name=Ndl1nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 770 0 0 {name=l141 sig_type=std_logic lab=dl1_x}
C {lab_pin.sym} 1040 800 0 0 {name=l142 sig_type=std_logic lab=dxb}
C {lab_pin.sym} 1080 830 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 800 0 0 {name=l144 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 800 0 0 {name=Ndl2pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1300 770 0 0 {name=l145 sig_type=std_logic lab=dxb}
C {lab_pin.sym} 1260 800 0 0 {name=l146 sig_type=std_logic lab=rstbd}
C {lab_pin.sym} 1300 830 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 800 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 800 0 0 {name=Ndl2pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 770 0 0 {name=l149 sig_type=std_logic lab=dxb}
C {lab_pin.sym} 1480 800 0 0 {name=l150 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1520 830 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1720 800 0 0 {name=Ndl2na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1740 770 0 0 {name=l153 sig_type=std_logic lab=dxb}
C {lab_pin.sym} 1700 800 0 0 {name=l154 sig_type=std_logic lab=rstbd}
C {lab_pin.sym} 1740 830 0 0 {name=l155 sig_type=std_logic lab=dl2_x}
C {lab_pin.sym} 1740 800 0 0 {name=l156 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1940 800 0 0 {name=Ndl2nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1960 770 0 0 {name=l157 sig_type=std_logic lab=dl2_x}
C {lab_pin.sym} 1920 800 0 0 {name=l158 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1960 830 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 800 0 0 {name=l160 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 960 0 0 {name=Ndgpa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 930 0 0 {name=l161 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 380 960 0 0 {name=l162 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 990 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 960 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 960 0 0 {name=Ndgpb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 640 930 0 0 {name=l165 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 600 960 0 0 {name=l166 sig_type=std_logic lab=dx}
C {lab_pin.sym} 640 990 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 960 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 960 0 0 {name=Ndgna model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 930 0 0 {name=l169 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 820 960 0 0 {name=l170 sig_type=std_logic lab=fb}
C {lab_pin.sym} 860 990 0 0 {name=l171 sig_type=std_logic lab=dg_x}
C {lab_pin.sym} 860 960 0 0 {name=l172 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 960 0 0 {name=Ndgnb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 930 0 0 {name=l173 sig_type=std_logic lab=dg_x}
C {lab_pin.sym} 1040 960 0 0 {name=l174 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1080 990 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 960 0 0 {name=l176 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 1120 0 0 {name=Ndq1pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 1090 0 0 {name=l177 sig_type=std_logic lab=dq}
C {lab_pin.sym} 380 1120 0 0 {name=l178 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 420 1150 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1120 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 1120 0 0 {name=Ndq1pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 640 1090 0 0 {name=l181 sig_type=std_logic lab=dq}
C {lab_pin.sym} 600 1120 0 0 {name=l182 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 640 1150 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1120 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1120 0 0 {name=Ndq1na model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 1090 0 0 {name=l185 sig_type=std_logic lab=dq}
C {lab_pin.sym} 820 1120 0 0 {name=l186 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 860 1150 0 0 {name=l187 sig_type=std_logic lab=dq1_x}
C {lab_pin.sym} 860 1120 0 0 {name=l188 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 1120 0 0 {name=Ndq1nb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 1090 0 0 {name=l189 sig_type=std_logic lab=dq1_x}
C {lab_pin.sym} 1040 1120 0 0 {name=l190 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 1080 1150 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1120 0 0 {name=l192 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 1120 0 0 {name=Ndq2pa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1300 1090 0 0 {name=l193 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 1260 1120 0 0 {name=l194 sig_type=std_logic lab=rstbd}
C {lab_pin.sym} 1300 1150 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1120 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 1120 0 0 {name=Ndq2pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 1090 0 0 {name=l197 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 1480 1120 0 0 {name=l198 sig_type=std_logic lab=dq}
C {lab_pin.sym} 1520 1150 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1120 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1720 1120 0 0 {name=Ndq2na model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1740 1090 0 0 {name=l201 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 1700 1120 0 0 {name=l202 sig_type=std_logic lab=rstbd}
C {lab_pin.sym} 1740 1150 0 0 {name=l203 sig_type=std_logic lab=dq2_x}
C {lab_pin.sym} 1740 1120 0 0 {name=l204 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1940 1120 0 0 {name=Ndq2nb model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1960 1090 0 0 {name=l205 sig_type=std_logic lab=dq2_x}
C {lab_pin.sym} 1920 1120 0 0 {name=l206 sig_type=std_logic lab=dq}
C {lab_pin.sym} 1960 1150 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1120 0 0 {name=l208 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 1280 0 0 {name=Ndi1p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 1250 0 0 {name=l209 sig_type=std_logic lab=di}
C {lab_pin.sym} 380 1280 0 0 {name=l210 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 420 1310 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1280 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 1280 0 0 {name=Ndi1n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 640 1250 0 0 {name=l213 sig_type=std_logic lab=di}
C {lab_pin.sym} 600 1280 0 0 {name=l214 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 640 1310 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1280 0 0 {name=l216 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 1280 0 0 {name=Ndtn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 1250 0 0 {name=l217 sig_type=std_logic lab=dpt}
C {lab_pin.sym} 820 1280 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1310 0 0 {name=l219 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 860 1280 0 0 {name=l220 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1060 1280 0 0 {name=Ndtp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 1250 0 0 {name=l221 sig_type=std_logic lab=dpt}
C {lab_pin.sym} 1040 1280 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1310 0 0 {name=l223 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 1080 1280 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1280 1280 0 0 {name=Nddop model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1300 1250 0 0 {name=l225 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1260 1280 0 0 {name=l226 sig_type=std_logic lab=dpt}
C {lab_pin.sym} 1300 1310 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1280 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1500 1280 0 0 {name=Nddon model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1520 1250 0 0 {name=l229 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1480 1280 0 0 {name=l230 sig_type=std_logic lab=dpt}
C {lab_pin.sym} 1520 1310 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1280 0 0 {name=l232 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 1280 0 0 {name=Nddobp model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1740 1250 0 0 {name=l233 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1700 1280 0 0 {name=l234 sig_type=std_logic lab=di}
C {lab_pin.sym} 1740 1310 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1280 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 1280 0 0 {name=Nddobn model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1960 1250 0 0 {name=l237 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1920 1280 0 0 {name=l238 sig_type=std_logic lab=di}
C {lab_pin.sym} 1960 1310 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1280 0 0 {name=l240 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 1440 0 0 {name=Ndk1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 1410 0 0 {name=l241 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 380 1440 0 0 {name=l242 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 1470 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1440 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 1440 0 0 {name=Ndk1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 640 1410 0 0 {name=l245 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 600 1440 0 0 {name=l246 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 1470 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1440 0 0 {name=l248 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 1440 0 0 {name=Ndk2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 860 1410 0 0 {name=l249 sig_type=std_logic lab=dn}
C {lab_pin.sym} 820 1440 0 0 {name=l250 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 860 1470 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1440 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1060 1440 0 0 {name=Ndk2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 1410 0 0 {name=l253 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1040 1440 0 0 {name=l254 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1080 1470 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1440 0 0 {name=l256 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 1600 0 0 {name=Nbu1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 1570 0 0 {name=l257 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 380 1600 0 0 {name=l258 sig_type=std_logic lab=uq}
C {lab_pin.sym} 420 1630 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1600 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 1600 0 0 {name=Nbu1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 640 1570 0 0 {name=l261 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 600 1600 0 0 {name=l262 sig_type=std_logic lab=uq}
C {lab_pin.sym} 640 1630 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1600 0 0 {name=l264 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 1600 0 0 {name=Nbu2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 860 1570 0 0 {name=l265 sig_type=std_logic lab=uqr}
C {lab_pin.sym} 820 1600 0 0 {name=l266 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 860 1630 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1600 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1060 1600 0 0 {name=Nbu2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 1570 0 0 {name=l269 sig_type=std_logic lab=uqr}
C {lab_pin.sym} 1040 1600 0 0 {name=l270 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 1080 1630 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1600 0 0 {name=l272 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 1600 0 0 {name=Nbd1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l273 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 1260 1600 0 0 {name=l274 sig_type=std_logic lab=dq}
C {lab_pin.sym} 1300 1630 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1600 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1500 1600 0 0 {name=Nbd1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 1570 0 0 {name=l277 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 1480 1600 0 0 {name=l278 sig_type=std_logic lab=dq}
C {lab_pin.sym} 1520 1630 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l280 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 1600 0 0 {name=Nbd2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1740 1570 0 0 {name=l281 sig_type=std_logic lab=dqr}
C {lab_pin.sym} 1700 1600 0 0 {name=l282 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 1740 1630 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1600 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 1600 0 0 {name=Nbd2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1960 1570 0 0 {name=l285 sig_type=std_logic lab=dqr}
C {lab_pin.sym} 1920 1600 0 0 {name=l286 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 1960 1630 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1600 0 0 {name=l288 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 1760 0 0 {name=Nrspa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 1730 0 0 {name=l289 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 380 1760 0 0 {name=l290 sig_type=std_logic lab=uqr}
C {lab_pin.sym} 420 1790 0 0 {name=l291 sig_type=std_logic lab=rsp_x}
C {lab_pin.sym} 420 1760 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 1760 0 0 {name=Nrspb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 640 1730 0 0 {name=l293 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 600 1760 0 0 {name=l294 sig_type=std_logic lab=dqr}
C {lab_pin.sym} 640 1790 0 0 {name=l295 sig_type=std_logic lab=rsp_x}
C {lab_pin.sym} 640 1760 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1760 0 0 {name=Nrsna model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 1730 0 0 {name=l297 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 820 1760 0 0 {name=l298 sig_type=std_logic lab=uqr}
C {lab_pin.sym} 860 1790 0 0 {name=l299 sig_type=std_logic lab=rs_x}
C {lab_pin.sym} 860 1760 0 0 {name=l300 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 1760 0 0 {name=Nrsnb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 1730 0 0 {name=l301 sig_type=std_logic lab=rs_x}
C {lab_pin.sym} 1040 1760 0 0 {name=l302 sig_type=std_logic lab=dqr}
C {lab_pin.sym} 1080 1790 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1760 0 0 {name=l304 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 1760 0 0 {name=Ndel1pa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1730 0 0 {name=l305 sig_type=std_logic lab=del1_p}
C {lab_pin.sym} 1260 1760 0 0 {name=l306 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 1300 1790 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1760 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 1760 0 0 {name=Ndel1pb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 1730 0 0 {name=l309 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1480 1760 0 0 {name=l310 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 1520 1790 0 0 {name=l311 sig_type=std_logic lab=del1_p}
C {lab_pin.sym} 1520 1760 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1720 1760 0 0 {name=Ndel1na model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1740 1730 0 0 {name=l313 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1700 1760 0 0 {name=l314 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 1740 1790 0 0 {name=l315 sig_type=std_logic lab=del1_n}
C {lab_pin.sym} 1740 1760 0 0 {name=l316 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1940 1760 0 0 {name=Ndel1nb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1960 1730 0 0 {name=l317 sig_type=std_logic lab=del1_n}
C {lab_pin.sym} 1920 1760 0 0 {name=l318 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 1960 1790 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1760 0 0 {name=l320 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 1920 0 0 {name=Ndel2upa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 1890 0 0 {name=l321 sig_type=std_logic lab=del2u_p}
C {lab_pin.sym} 380 1920 0 0 {name=l322 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 420 1950 0 0 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1920 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 620 1920 0 0 {name=Ndel2upb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 640 1890 0 0 {name=l325 sig_type=std_logic lab=rstbu}
C {lab_pin.sym} 600 1920 0 0 {name=l326 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 640 1950 0 0 {name=l327 sig_type=std_logic lab=del2u_p}
C {lab_pin.sym} 640 1920 0 0 {name=l328 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 1920 0 0 {name=Ndel2una model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 860 1890 0 0 {name=l329 sig_type=std_logic lab=rstbu}
C {lab_pin.sym} 820 1920 0 0 {name=l330 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 860 1950 0 0 {name=l331 sig_type=std_logic lab=del2u_n}
C {lab_pin.sym} 860 1920 0 0 {name=l332 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1060 1920 0 0 {name=Ndel2unb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 1890 0 0 {name=l333 sig_type=std_logic lab=del2u_n}
C {lab_pin.sym} 1040 1920 0 0 {name=l334 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1080 1950 0 0 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1920 0 0 {name=l336 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 1920 0 0 {name=Ndel2dpa model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1890 0 0 {name=l337 sig_type=std_logic lab=del2d_p}
C {lab_pin.sym} 1260 1920 0 0 {name=l338 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1300 1950 0 0 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1920 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1500 1920 0 0 {name=Ndel2dpb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 1890 0 0 {name=l341 sig_type=std_logic lab=rstbd}
C {lab_pin.sym} 1480 1920 0 0 {name=l342 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1520 1950 0 0 {name=l343 sig_type=std_logic lab=del2d_p}
C {lab_pin.sym} 1520 1920 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1720 1920 0 0 {name=Ndel2dna model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1740 1890 0 0 {name=l345 sig_type=std_logic lab=rstbd}
C {lab_pin.sym} 1700 1920 0 0 {name=l346 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1740 1950 0 0 {name=l347 sig_type=std_logic lab=del2d_n}
C {lab_pin.sym} 1740 1920 0 0 {name=l348 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1940 1920 0 0 {name=Ndel2dnb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1960 1890 0 0 {name=l349 sig_type=std_logic lab=del2d_n}
C {lab_pin.sym} 1920 1920 0 0 {name=l350 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1960 1950 0 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1920 0 0 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 400 2080 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2050 0 0 {name=l353 sig_type=std_logic lab=ux}
C {lab_pin.sym} 400 2110 0 0 {name=l354 sig_type=std_logic lab=vss}
C {capa.sym} 620 2080 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2050 0 0 {name=l355 sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 2110 0 0 {name=l356 sig_type=std_logic lab=vss}
C {capa.sym} 840 2080 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2050 0 0 {name=l357 sig_type=std_logic lab=uxb}
C {lab_pin.sym} 840 2110 0 0 {name=l358 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2080 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2050 0 0 {name=l359 sig_type=std_logic lab=ul1_x}
C {lab_pin.sym} 1060 2110 0 0 {name=l360 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2080 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2050 0 0 {name=l361 sig_type=std_logic lab=rstbu}
C {lab_pin.sym} 1280 2110 0 0 {name=l362 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2080 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2050 0 0 {name=l363 sig_type=std_logic lab=ul2_x}
C {lab_pin.sym} 1500 2110 0 0 {name=l364 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2080 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2050 0 0 {name=l365 sig_type=std_logic lab=usb}
C {lab_pin.sym} 1720 2110 0 0 {name=l366 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2080 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2050 0 0 {name=l367 sig_type=std_logic lab=ug_x}
C {lab_pin.sym} 1940 2110 0 0 {name=l368 sig_type=std_logic lab=vss}
C {capa.sym} 400 2240 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2210 0 0 {name=l369 sig_type=std_logic lab=uq}
C {lab_pin.sym} 400 2270 0 0 {name=l370 sig_type=std_logic lab=vss}
C {capa.sym} 620 2240 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2210 0 0 {name=l371 sig_type=std_logic lab=uqb}
C {lab_pin.sym} 620 2270 0 0 {name=l372 sig_type=std_logic lab=vss}
C {capa.sym} 840 2240 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2210 0 0 {name=l373 sig_type=std_logic lab=uq1_x}
C {lab_pin.sym} 840 2270 0 0 {name=l374 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2240 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2210 0 0 {name=l375 sig_type=std_logic lab=uq2_x}
C {lab_pin.sym} 1060 2270 0 0 {name=l376 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2240 0 0 {name=Cw13 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2210 0 0 {name=l377 sig_type=std_logic lab=ui}
C {lab_pin.sym} 1280 2270 0 0 {name=l378 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2240 0 0 {name=Cw14 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2210 0 0 {name=l379 sig_type=std_logic lab=upt}
C {lab_pin.sym} 1500 2270 0 0 {name=l380 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2240 0 0 {name=Cw15 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2210 0 0 {name=l381 sig_type=std_logic lab=up}
C {lab_pin.sym} 1720 2270 0 0 {name=l382 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2240 0 0 {name=Cw16 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2210 0 0 {name=l383 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1940 2270 0 0 {name=l384 sig_type=std_logic lab=vss}
C {capa.sym} 400 2400 0 0 {name=Cw17 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2370 0 0 {name=l385 sig_type=std_logic lab=dx}
C {lab_pin.sym} 400 2430 0 0 {name=l386 sig_type=std_logic lab=vss}
C {capa.sym} 620 2400 0 0 {name=Cw18 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2370 0 0 {name=l387 sig_type=std_logic lab=fb}
C {lab_pin.sym} 620 2430 0 0 {name=l388 sig_type=std_logic lab=vss}
C {capa.sym} 840 2400 0 0 {name=Cw19 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2370 0 0 {name=l389 sig_type=std_logic lab=dxb}
C {lab_pin.sym} 840 2430 0 0 {name=l390 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2400 0 0 {name=Cw20 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2370 0 0 {name=l391 sig_type=std_logic lab=dl1_x}
C {lab_pin.sym} 1060 2430 0 0 {name=l392 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2400 0 0 {name=Cw21 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2370 0 0 {name=l393 sig_type=std_logic lab=rstbd}
C {lab_pin.sym} 1280 2430 0 0 {name=l394 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2400 0 0 {name=Cw22 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2370 0 0 {name=l395 sig_type=std_logic lab=dl2_x}
C {lab_pin.sym} 1500 2430 0 0 {name=l396 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2400 0 0 {name=Cw23 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2370 0 0 {name=l397 sig_type=std_logic lab=dsb}
C {lab_pin.sym} 1720 2430 0 0 {name=l398 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2400 0 0 {name=Cw24 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2370 0 0 {name=l399 sig_type=std_logic lab=dg_x}
C {lab_pin.sym} 1940 2430 0 0 {name=l400 sig_type=std_logic lab=vss}
C {capa.sym} 400 2560 0 0 {name=Cw25 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2530 0 0 {name=l401 sig_type=std_logic lab=dq}
C {lab_pin.sym} 400 2590 0 0 {name=l402 sig_type=std_logic lab=vss}
C {capa.sym} 620 2560 0 0 {name=Cw26 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2530 0 0 {name=l403 sig_type=std_logic lab=dqb}
C {lab_pin.sym} 620 2590 0 0 {name=l404 sig_type=std_logic lab=vss}
C {capa.sym} 840 2560 0 0 {name=Cw27 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2530 0 0 {name=l405 sig_type=std_logic lab=dq1_x}
C {lab_pin.sym} 840 2590 0 0 {name=l406 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2560 0 0 {name=Cw28 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2530 0 0 {name=l407 sig_type=std_logic lab=dq2_x}
C {lab_pin.sym} 1060 2590 0 0 {name=l408 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2560 0 0 {name=Cw29 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2530 0 0 {name=l409 sig_type=std_logic lab=di}
C {lab_pin.sym} 1280 2590 0 0 {name=l410 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2560 0 0 {name=Cw30 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2530 0 0 {name=l411 sig_type=std_logic lab=dpt}
C {lab_pin.sym} 1500 2590 0 0 {name=l412 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2560 0 0 {name=Cw31 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2530 0 0 {name=l413 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1720 2590 0 0 {name=l414 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2560 0 0 {name=Cw32 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2530 0 0 {name=l415 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1940 2590 0 0 {name=l416 sig_type=std_logic lab=vss}
C {capa.sym} 400 2720 0 0 {name=Cw33 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2690 0 0 {name=l417 sig_type=std_logic lab=uqr}
C {lab_pin.sym} 400 2750 0 0 {name=l418 sig_type=std_logic lab=vss}
C {capa.sym} 620 2720 0 0 {name=Cw34 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2690 0 0 {name=l419 sig_type=std_logic lab=dqr}
C {lab_pin.sym} 620 2750 0 0 {name=l420 sig_type=std_logic lab=vss}
C {capa.sym} 840 2720 0 0 {name=Cw35 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2690 0 0 {name=l421 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 840 2750 0 0 {name=l422 sig_type=std_logic lab=vss}
C {capa.sym} 1060 2720 0 0 {name=Cw36 m=1 value=\{cwire\}}
C {lab_pin.sym} 1060 2690 0 0 {name=l423 sig_type=std_logic lab=rs_x}
C {lab_pin.sym} 1060 2750 0 0 {name=l424 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2720 0 0 {name=Cw37 m=1 value=\{cwire\}}
C {lab_pin.sym} 1280 2690 0 0 {name=l425 sig_type=std_logic lab=del1_p}
C {lab_pin.sym} 1280 2750 0 0 {name=l426 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2720 0 0 {name=Cw38 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 2690 0 0 {name=l427 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1500 2750 0 0 {name=l428 sig_type=std_logic lab=vss}
C {capa.sym} 1720 2720 0 0 {name=Cw39 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 2690 0 0 {name=l429 sig_type=std_logic lab=del1_n}
C {lab_pin.sym} 1720 2750 0 0 {name=l430 sig_type=std_logic lab=vss}
C {capa.sym} 1940 2720 0 0 {name=Cw40 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 2690 0 0 {name=l431 sig_type=std_logic lab=del2u_p}
C {lab_pin.sym} 1940 2750 0 0 {name=l432 sig_type=std_logic lab=vss}
C {capa.sym} 400 2880 0 0 {name=Cw41 m=1 value=\{cwire\}}
C {lab_pin.sym} 400 2850 0 0 {name=l433 sig_type=std_logic lab=del2u_n}
C {lab_pin.sym} 400 2910 0 0 {name=l434 sig_type=std_logic lab=vss}
C {capa.sym} 620 2880 0 0 {name=Cw42 m=1 value=\{cwire\}}
C {lab_pin.sym} 620 2850 0 0 {name=l435 sig_type=std_logic lab=del2d_p}
C {lab_pin.sym} 620 2910 0 0 {name=l436 sig_type=std_logic lab=vss}
C {capa.sym} 840 2880 0 0 {name=Cw43 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 2850 0 0 {name=l437 sig_type=std_logic lab=del2d_n}
C {lab_pin.sym} 840 2910 0 0 {name=l438 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 3100 0 0 {name=Nrspc model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 420 3070 0 0 {name=l439 sig_type=std_logic lab=rsp_x}
C {lab_pin.sym} 380 3100 0 0 {name=l440 sig_type=std_logic lab=pre}
C {lab_pin.sym} 420 3130 0 0 {name=l441 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 3100 0 0 {name=l442 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 3100 0 0 {name=Nrsnc model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 640 3070 0 0 {name=l443 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 600 3100 0 0 {name=l444 sig_type=std_logic lab=pre}
C {lab_pin.sym} 640 3130 0 0 {name=l445 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 3100 0 0 {name=l446 sig_type=std_logic lab=vss}
C {capa.sym} 840 3100 0 0 {name=Cw44 m=1 value=\{cwire\}}
C {lab_pin.sym} 840 3070 0 0 {name=l447 sig_type=std_logic lab=rsp_x}
C {lab_pin.sym} 840 3130 0 0 {name=l448 sig_type=std_logic lab=vss}
C {capa.sym} 950 3100 0 0 {name=Cw45 m=1 value=\{cwire\}}
C {lab_pin.sym} 950 3070 0 0 {name=l449 sig_type=std_logic lab=pre}
C {lab_pin.sym} 950 3130 0 0 {name=l450 sig_type=std_logic lab=vss}
