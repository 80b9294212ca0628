v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buf: buffer from a ring node to the phase wiring (and, as the ninth buffer inside div8, to the divider)
Ports: in out vdd vss (docs/blocks.md); no port added.

Topology: two inverters in series, non-inverting, so that ph(k) keeps the order of the ring nodes.
- First stage: 7 parallel unit inverters of pmos_slvt and nmos_slvt nfin 1 (Na*), on the ring node.
- Second stage: 3 parallel unit inverters of pmos_slvt and nmos_slvt nfin 2 (Nb*), on the phase wire.
- Cph \{2f*cscale\} on out: the estimated wire of a phase to the two lanes and the monitor.
- Every local net carries Cw* \{cwire\} to vss.

Load: out drives one pi_mux input in each of two lanes (an inverter of nfin 2/2 slvt in pi_mux), one
mon_mux input and the wire. Operating point: in is a ring node, rail to rail, whose rising edge took
about 30 ps from 20 to 80 % and crossed vdd/2 at about 17 mV/ps (design run at tt, 4.2 GHz); out is
rail to rail. Input load 1.02 fF at tt, 0.92 fF at ss, 1.17 fF at ff (charge drawn from a 40 ps ramp
of 0 to vdd with the buffer switching, its own \{cwire\} included): the value that ring's dummies on
n1..n7 copy.

Sizes, why
- The buffer adds to a phase's timing mostly its first stage's switching-threshold offset divided by the
  ring node's slope. Each device draws its own offset whatever its size, so seven unit inverters average
  the offsets of 14 devices; nfin 1 keeps the input load small against the ring node's 25 fF or more.
  In design mismatch runs the buffers' share of the spacing error fell from 1.57 ps rms (rvt, one
  inverter of nfin 2 then one of nfin 4) to 0.43 ps rms at ss with the first stage of 7 units.
- slvt: the largest overdrive, so the least delay change a mV of offset.
- Second stage 6 fins in 3 units: drives the 2 fF wire and the three mux inputs; three units average
  its own offsets (0.32 ps rms at ss with 2 units, before the split).
} 0 -435 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 0 40 0 0 {name=p2 lab=out}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 400 0 0 0 {name=Na0p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 0 0 0 {name=Na0n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 0 0 0 {name=Na1p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1060 0 0 0 {name=Na1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1080 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 0 0 0 {name=Na2p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1500 0 0 0 {name=Na2n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 0 0 0 {name=Na3p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1740 -30 0 0 {name=l25 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1700 0 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 1740 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 0 0 0 {name=Na3n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1960 -30 0 0 {name=l29 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1920 0 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 1960 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 160 0 0 {name=Na4p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 160 0 0 {name=Na4n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 640 130 0 0 {name=l37 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 160 0 0 {name=l38 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 160 0 0 {name=Na5p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 130 0 0 {name=l41 sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 160 0 0 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} 860 190 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 160 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1060 160 0 0 {name=Na5n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1080 130 0 0 {name=l45 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1040 160 0 0 {name=l46 sig_type=std_logic lab=in}
C {lab_pin.sym} 1080 190 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1280 160 0 0 {name=Na6p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1300 130 0 0 {name=l49 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1260 160 0 0 {name=l50 sig_type=std_logic lab=in}
C {lab_pin.sym} 1300 190 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 160 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1500 160 0 0 {name=Na6n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 130 0 0 {name=l53 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1480 160 0 0 {name=l54 sig_type=std_logic lab=in}
C {lab_pin.sym} 1520 190 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 160 0 0 {name=l56 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1720 160 0 0 {name=Nb0p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1740 130 0 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 160 0 0 {name=l58 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1740 190 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 160 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1940 160 0 0 {name=Nb0n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1960 130 0 0 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 1920 160 0 0 {name=l62 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1960 190 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 160 0 0 {name=l64 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 400 320 0 0 {name=Nb1p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 290 0 0 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 320 0 0 {name=l66 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 350 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 620 320 0 0 {name=Nb1n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 640 290 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 320 0 0 {name=l70 sig_type=std_logic lab=mid}
C {lab_pin.sym} 640 350 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 320 0 0 {name=l72 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 320 0 0 {name=Nb2p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 860 290 0 0 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 320 0 0 {name=l74 sig_type=std_logic lab=mid}
C {lab_pin.sym} 860 350 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 320 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1060 320 0 0 {name=Nb2n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1080 290 0 0 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1040 320 0 0 {name=l78 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1080 350 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 320 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 1280 320 0 0 {name=Cph m=1 value=\{2f*cscale\}}
C {lab_pin.sym} 1280 290 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 350 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 1500 320 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 1500 290 0 0 {name=l83 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1500 350 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 1720 320 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 1720 290 0 0 {name=l85 sig_type=std_logic lab=in}
C {lab_pin.sym} 1720 350 0 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 1940 320 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 1940 290 0 0 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 1940 350 0 0 {name=l88 sig_type=std_logic lab=vss}
