v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_out: the mixer's loads and the lane clock. Ports: outp outn out ibn vdd vss (docs/blocks.md, with ibn
added: the lane's bias diode is here).

Topology
- Nd: the lane's diode (nmos_slvt nfin 1, drain = gate = ibn). The bias block sources about 20 uA into
  ibn; the legs' tails and this cell's Not mirror it. It sits in pi_out because pi_out already needs
  ibn (its amplifier's tail) and is one per lane, while the 16 legs stay identical and pi_mux holds
  no analog bias.
- Mixer loads: RLp, RLn (625 x rscale) to vdd and CLp, CLn (40f x cscale) to vss on outp, outn: the
  first pole, 25 ps. The legs' current steps are integrated here; this is where the interpolation
  happens.
- Second pole: Rfp, Rfn (5k x rscale) with Cfp, Cfn (10f x cscale) to fp, fn: about 55 ps with the
  amplifier's input.
- Differential to single ended: NMOS pair N1a, N1b (gate fn) and N2a, N2b (gate fp), nmos_slvt nfin
  1, two parallel devices a side; PMOS mirror N3a, N3b (diode, om) and N4a, N4b (output o1), pmos_slvt
  nfin 2, two a side; tail Not (nmos_slvt nfin 2 on ibn, about 36 uA). Then Nx1n/Nx1p (slvt nfin 1/3)
  and Nx2n/Nx2p (nfin 2/2) to out: out rises as fp - fn rises, that is as ap - an (or bp - bn) rises.

Operating point (benches/pi_mc.tcl, 4 GHz, one period at code 8)
              ibn      outp/outn       fp/fn           ot            om            o1
  tt        0.43 V   0.53 to 0.69   0.56 to 0.66   0.23 to 0.27   0.38 to 0.41   0.30 to 0.62
  ss        0.49 V   0.50 to 0.64   0.53 to 0.61   0.19 to 0.22   0.36 to 0.39   0.29 to 0.54
  ff        0.39 V   0.59 to 0.73   0.60 to 0.71   0.29 to 0.33   0.43 to 0.45   0.35 to 0.68
  The lane draws 0.6 mA from vdd at tt (0.42 mW, measured); by estimate 0.29 mA of it in the legs,
  0.04 mA here, the rest in pi_mux's shifters and edges. Note for the bias block: ibn is at 0.49 V
  at ss (0.665 V supply), which leaves its mirror 0.18 V.

Why
- Interpolation by RC at the mixer output rather than by slow input edges: the output poles are
  ideal R and C (no mismatch), while slow gate edges turn each pair's offset into its leg's timing
  error (see pi_mux). Two poles rather than one: a single pole's step response is not symmetric, and
  the average of two shifted edges then crosses late; a prototype with 24 fF and 3 fF here (15 ps
  each) gave 0.8 ps INL at tt, these values (25 and 50 ps) 0.4 ps over all 128 codes (benches/
  pi_mc.tcl); more filtering also makes the slopes of the 16 mixes more alike, so that the amplifier's
  offset moves them more evenly (a 30 mV test offset: 0.33 ps peak to peak across a segment).
- Swing: 16 legs x 18 uA x 625 ohm = 0.18 V a side. The outputs stay above the gates' high level less
  a threshold (about 0.45 V), so that idle pairs never turn on from their drain side.
- Parallel devices in the amplifier: the Vt mismatch is per device, so two devices a side halve the
  variance of its offset, and the offset matters only through the slope differences between codes.
- Nx1 skewed (trip about 0.39 V, the middle of o1's swing; a 1/1 inverter trips at 0.33 V): with a
  1/1 inverter one mismatch sample left o1's low level at the trip point and the inverter barely
  switched (1.5 ps of INL from the amplifier alone) (docs/failures/2026-12-18-pi-out-level.md). The
  mirror nfin 2 x 2 keeps om at about 0.4 V, above the pair's source by 0.15 V.
} -40 -656 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=outp}
C {iopin.sym} 0 20 0 0 {name=p2 lab=outn}
C {opin.sym} 0 40 0 0 {name=p3 lab=out}
C {iopin.sym} 0 60 0 0 {name=p4 lab=ibn}
C {iopin.sym} 0 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 100 0 0 {name=p6 lab=vss}
C {asap7_nfet.sym} 240 0 0 0 {name=Nd model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 -30 0 1 {name=l1 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 260 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {res.sym} 460 0 0 0 {name=RLp m=1 value=\{625*rscale\}}
C {lab_pin.sym} 460 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 30 0 1 {name=l6 sig_type=std_logic lab=outp}
C {res.sym} 680 0 0 0 {name=RLn m=1 value=\{625*rscale\}}
C {lab_pin.sym} 680 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 30 0 1 {name=l8 sig_type=std_logic lab=outn}
C {capa.sym} 900 0 0 0 {name=CLp m=1 value=\{40f*cscale\}}
C {lab_pin.sym} 900 -30 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {capa.sym} 1120 0 0 0 {name=CLn m=1 value=\{40f*cscale\}}
C {lab_pin.sym} 1120 -30 0 1 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {res.sym} 1340 0 0 0 {name=Rfp m=1 value=\{5k*rscale\}}
C {lab_pin.sym} 1340 -30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1340 30 0 1 {name=l14 sig_type=std_logic lab=fp}
C {res.sym} 240 140 0 0 {name=Rfn m=1 value=\{5k*rscale\}}
C {lab_pin.sym} 240 110 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 170 0 1 {name=l16 sig_type=std_logic lab=fn}
C {capa.sym} 460 140 0 0 {name=Cfp m=1 value=\{10f*cscale\}}
C {lab_pin.sym} 460 110 0 1 {name=l17 sig_type=std_logic lab=fp}
C {lab_pin.sym} 460 170 0 1 {name=l18 sig_type=std_logic lab=vss}
C {capa.sym} 680 140 0 0 {name=Cfn m=1 value=\{10f*cscale\}}
C {lab_pin.sym} 680 110 0 1 {name=l19 sig_type=std_logic lab=fn}
C {lab_pin.sym} 680 170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 140 0 0 {name=Not model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 110 0 1 {name=l21 sig_type=std_logic lab=ot}
C {lab_pin.sym} 880 140 0 0 {name=l22 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 920 170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 140 0 1 {name=l24 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1120 140 0 0 {name=N1a model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1140 110 0 1 {name=l25 sig_type=std_logic lab=om}
C {lab_pin.sym} 1100 140 0 0 {name=l26 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1140 170 0 1 {name=l27 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1140 140 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1340 140 0 0 {name=N1b model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1360 110 0 1 {name=l29 sig_type=std_logic lab=om}
C {lab_pin.sym} 1320 140 0 0 {name=l30 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1360 170 0 1 {name=l31 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1360 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 240 280 0 0 {name=N2a model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 250 0 1 {name=l33 sig_type=std_logic lab=o1}
C {lab_pin.sym} 220 280 0 0 {name=l34 sig_type=std_logic lab=fp}
C {lab_pin.sym} 260 310 0 1 {name=l35 sig_type=std_logic lab=ot}
C {lab_pin.sym} 260 280 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 460 280 0 0 {name=N2b model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 480 250 0 1 {name=l37 sig_type=std_logic lab=o1}
C {lab_pin.sym} 440 280 0 0 {name=l38 sig_type=std_logic lab=fp}
C {lab_pin.sym} 480 310 0 1 {name=l39 sig_type=std_logic lab=ot}
C {lab_pin.sym} 480 280 0 1 {name=l40 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 680 280 0 0 {name=N3a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 700 250 0 1 {name=l41 sig_type=std_logic lab=om}
C {lab_pin.sym} 660 280 0 0 {name=l42 sig_type=std_logic lab=om}
C {lab_pin.sym} 700 310 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 280 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 900 280 0 0 {name=N3b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 250 0 1 {name=l45 sig_type=std_logic lab=om}
C {lab_pin.sym} 880 280 0 0 {name=l46 sig_type=std_logic lab=om}
C {lab_pin.sym} 920 310 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 280 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1120 280 0 0 {name=N4a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1140 250 0 1 {name=l49 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1100 280 0 0 {name=l50 sig_type=std_logic lab=om}
C {lab_pin.sym} 1140 310 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 280 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1340 280 0 0 {name=N4b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1360 250 0 1 {name=l53 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1320 280 0 0 {name=l54 sig_type=std_logic lab=om}
C {lab_pin.sym} 1360 310 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 280 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 240 420 0 0 {name=Nx1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 390 0 1 {name=l57 sig_type=std_logic lab=o2}
C {lab_pin.sym} 220 420 0 0 {name=l58 sig_type=std_logic lab=o1}
C {lab_pin.sym} 260 450 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 420 0 1 {name=l60 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 460 420 0 0 {name=Nx1p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 480 390 0 1 {name=l61 sig_type=std_logic lab=o2}
C {lab_pin.sym} 440 420 0 0 {name=l62 sig_type=std_logic lab=o1}
C {lab_pin.sym} 480 450 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 420 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 680 420 0 0 {name=Nx2n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 700 390 0 1 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 420 0 0 {name=l66 sig_type=std_logic lab=o2}
C {lab_pin.sym} 700 450 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 420 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 900 420 0 0 {name=Nx2p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 390 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 420 0 0 {name=l70 sig_type=std_logic lab=o2}
C {lab_pin.sym} 920 450 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 420 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {capa.sym} 1120 420 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 390 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 450 0 1 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 1340 420 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 390 0 1 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1340 450 0 1 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 240 560 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 530 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 590 0 1 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 460 560 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 530 0 1 {name=l79 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 460 590 0 1 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 680 560 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 680 530 0 1 {name=l81 sig_type=std_logic lab=fp}
C {lab_pin.sym} 680 590 0 1 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 900 560 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 900 530 0 1 {name=l83 sig_type=std_logic lab=fn}
C {lab_pin.sym} 900 590 0 1 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 1120 560 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 530 0 1 {name=l85 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1120 590 0 1 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 1340 560 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 530 0 1 {name=l87 sig_type=std_logic lab=om}
C {lab_pin.sym} 1340 590 0 1 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 240 700 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 670 0 1 {name=l89 sig_type=std_logic lab=o1}
C {lab_pin.sym} 240 730 0 1 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 460 700 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 670 0 1 {name=l91 sig_type=std_logic lab=o2}
C {lab_pin.sym} 460 730 0 1 {name=l92 sig_type=std_logic lab=vss}
