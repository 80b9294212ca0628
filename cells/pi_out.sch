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
  ibn; the legs' tails and this cell's three tails mirror it. It sits in pi_out because pi_out already
  needs ibn and is one per lane, while the 16 legs stay identical and pi_mux holds no analog bias.
- Mixer loads: RLp, RLn (625 x rscale) to vdd and CLp, CLn (40f x cscale) to vss on outp, outn: the
  first pole, 25 ps. The legs' current steps are integrated here; this is where the interpolation
  happens.
- Second pole: Rfp, Rfn (5k x rscale) with Cfp, Cfn (10f x cscale) to fp, fn: about 55 ps with the
  amplifier's input.
- Preamplifier, two fully differential stages with resistor loads (ideal R x rscale, no mismatch):
  stage 1: pair N1a..d (gate fp, drain qn) and N2a..d (gate fn, drain qp), four nmos_slvt nfin 2 in
  parallel a side, tail Nt1 (nfin 2 on ibn, about 36 uA), loads R1p, R1n 10k to vdd;
  stage 2: pair N3a, N3b (gate qp, drain rn) and N4a, N4b (gate qn, drain rp), two nfin 2 a side,
  tail Nt2 (nfin 2), loads R2p, R2n 10k. rp - rn follows fp - fn.
- Coupling to the slicer: Ccp, Ccn (3f x cscale) from rp, rn to the slicer's gates gp, gn; gn is
  biased through Rbn (45k x rscale) from vcm, the common mode of rp and rn (Rcp, Rcn, 200k x rscale
  each), and gp through Rbp (45k x rscale) from vc, the duty-cycle loop's output. The coupling
  passes the 4 GHz signal (high-pass corner about 1 GHz) and takes the preamplifier's DC offset off
  the slicer; the DC difference vc - vcm sets the slicer's threshold.
- Differential to single ended: NMOS pair N5a, N5b (gate gn, drain om) and N6a, N6b (gate gp, drain
  o1), nmos_slvt nfin 1, two a side; PMOS mirror N7a, N7b (diode, om) and N8a, N8b (output o1),
  pmos_slvt nfin 2, two a side; tail Not (nmos_slvt nfin 2 on ibn). Both of o1's edges come from the
  differential crossing of rp - rn (a mirror load, no inverter threshold in the path before o1).
- Then Nx1n/Nx1p (slvt nfin 1/3) and Nx2n/Nx2p (nfin 2/2) to out.
- Duty-cycle loop (28 of the cell's 56 transistors): out and o2 (its complement, Nx1's output)
  each through two RC sections (Rsa1, Rsa2 / Rsb1, Rsb2 60k x rscale; Csa1, Csa2 / Csb1, Csb2
  2.5f x cscale: two poles near 1 GHz) to da2 and db2, their means vdd d and vdd (1 - d) for out's
  duty d; a transconductor compares them: pair Naa..Nah (gate da2, drain dm) and Nba..Nbh (gate
  db2, drain vc), eight nmos_slvt nfin 1 a side, each side its own tail (Nta1 on Nta2, Ntb1 on
  Ntb2: two nfin 1 in series on ibn, about 10 uA) with Rdg (10k x rscale) between the two sources
  (degeneration); PMOS mirror Nma..Nmd (diode, dm, sources on sm) to Noa..Nod (output vc, sources
  on so), pmos_slvt nfin 1, four a side, each side's sources to vdd through its own resistor Rsm,
  Rso (5k x rscale: source degeneration, about 40 mV: sm, so at 0.94 vdd); Ci (200f x cscale) on
  vc integrates the difference. The integrator leaks (the output conductance at vc): a step of
  20 uA from outn to outp, which moves the duty by 0.032 at tt and 0.047 at ss at first, leaves
  0.0022 and 0.0015 once settled (the reduced deck of the figures below). out high longer than
  low raises da2, so vc rises, N6 (gate gp) pulls o1 down harder and out's high pulse shortens:
  negative feedback,
  with an integrator, so that out settles at 50 % duty whatever the offset of stage 1, stage 2,
  the slicer and the inverters (the loop senses out itself).
- Polarity: o1 falls as rp - rn rises, so out FALLS as fp - fn rises (as ep - en, or op - on, rises:
  pi_mux's even and odd paths): out's rising edge comes after fp - fn falls through zero, that is
  from the phases' falling edges (at code 0, ph0's falling edge). The bench finds the chain itself
  (benches/pi_mc.tcl). The lane's retiming pulse comes from the selected phases, not from out
  (spice/lane.spice): out's latency moves with corner.

Operating point and figures (tclsh benches/pi_mc.tcl design-aid mode, nominal devices, ibn from the
transistor bias cell, 4 GHz, 2026-12-20):
  DC gain from fp - fn (differential, mixer outputs driven as currents about their operating
  point, nominal devices, ibn 19.5, 15.3, 26.1 uA as the bias cell gives at tt, ss, ff):
    to rp - rn (the preamplifier)   tt 7.1   ss 4.6   ff 8.1
    to o1 (the slicer's input)      tt 43    ss 23    ff 48     (the old single stage: about 1.2 at ss)
  stage 1's outputs at balance 0.51 V (tt), 0.49 (ss), 0.53 (ff); stage 2's 0.52, 0.50, 0.54;
  o1 from 0.12 to 0.70 V (tt), 0.14 to 0.65 (ss); tails Nt1, Nt2, Not 38, 35, 33 uA at tt.
  Input-referred offset (DC, 30 seeded samples of delvtrand, sigma 15 mV on every one of this cell's
  devices, the mixer's outputs driven as currents, the ibn of the bias cell's corners 19.5, 15.3,
  26.1 uA): sigma 11.5 mV at tt, 13.4 mV at ss, 10.7 mV at ff, largest 31 mV; the old cell 27 mV
  (one sample in 30 never crossed). With a slope of about 2.4 mV/ps at fp - fn at tt, 12 mV is 5 ps on
  each edge; at ss the slope is about 1.5 mV/ps, and 12 mV is 8.4 ps (reduced decks built by
  benches/pi_mc.tcl's own procedures, 2026-12-20: at ss the rising edge moved 0.70 ps and the high
  pulse 1.37 ps per mV of input-referred offset). Without the duty-cycle loop, 7 of 30 samples at ss
  had a high pulse under 0.4 T (docs/failures/2026-12-20-pi-ss-sweep.md).
  With the duty-cycle loop (tclsh benches/pi_mc.tcl -corner C -samples N -settle 6e-9, all 128
  codes, 2026-12-21; the pulse cell before its last two delay stages): least high pulse 116.4 ps
  at ss (4 samples) and 126.5 ps at tt (2 samples), against 109.8 and 116.2 ps before (CI of
  167379f, 4 samples); static INL 1.49 / 0.87 ps, DNL 0.57 / 0.35 LSB at ss / tt (before: 2.47 /
  1.55 ps, 0.59 / 0.41 LSB). vc settles about 25 mV under vcm at tt, nominal (the slicer's and
  inverters' own rise/fall asymmetry); lane power 0.38 mW at ss, 0.53 mW at tt (before 0.377 and
  0.508: the loop's two tails, about 20 uA).
  The lane's power rises by the two new tails, 74 uA at tt (0.05 mW).
  The duty-cycle loop as changed on 2026-12-22 (docs/failures/2026-12-22-pi-dcc-mirror-offset.md).
  Its own offset, per device: the duty that a delvtrand of 15 mV on one device of this cell moves,
  each device alone, on a reduced deck (this cell alone, outp and outn each sinking a smooth 4 GHz
  square of 16 ibn, ibn a current source at the bias cell's values, out under pi_mc's loads, 12 ns
  from dcc_ic, the duty the mean of the last 2 ns; a scratch deck, not a bench of the project,
  2026-12-22); a pi_mc sample's duty is then the nominal one plus each device's sensitivity times
  its draw in that sample (seed 1000 + k, pi_mc's walk). That sum against pi_mc's own deck (the
  lane, code 0 held, every device drawn, the mean duty over the last 2 ns of 12 to 16 ns) at ss:
  seeds 1024 and 1008 0.5110 and 0.4835 summed, 0.5120 and 0.4858 simulated; the design of
  2026-12-21 at seed 1024 0.537 summed, 0.542 simulated (the sum is linear and that seed's draws
  reach 3 sigma):
                                           ss               tt               ff
    duty sigma, 15 mV a device             0.87 % (1.75)    0.83 % (1.86)    0.79 % (1.75)
    pi_mc's 30 seeds: sd, largest |d-0.5|  0.81, 1.65 %     0.76, 1.63 %     0.75, 1.74 %
                         (before)          (1.92, 4.09 %)   (2.05, 4.25 %)   (1.95, 4.17 %)
    nominal duty                           0.504 (0.509)    0.505 (0.509)    0.506 (0.509)
  in brackets the design of 2026-12-21. Largest terms at ss, per device: a mirror device 0.0018 to
  0.0019 (eight), a pair device 0.0013 to 0.0015 (sixteen), a tail device 0.0004 to 0.0010, N5 and
  N6 0.0005 to 0.0007 (what the loop leaves of the slicer's offset). Ci does not enter these (no DC
  through it): they were run with the loop's trial integrator of 60f behind 10k.
  Settling from dcc_ic on pi_mc's deck (code 0 held, 16 ns; after the time given the rising edge
  stays within 0.2 ps of its final place and the duty within 0.5 % of its final value): nominal
  tt 5.7, ss 7.5, ff 6.0 ns (the duty 4.5, 6.3, 4.5); seed 1001 at tt 5.7, ff 6.0; seeds 1024 and
  1008 at ss 9.3 and 8.5 ns (the duty 6.5, 7.5); the design of 2026-12-21 at ss seed 1024: 10.0 ns
  (its edge 1.1 ps off at 6 ns, where pi_mc's windows begin). The lane's own power-up kicks the loop:
  out high and o2 low for about 0.25 ns while the bias cell starts leave 0.2 V between da2 and db2,
  and vc rises about 36 mV (ss, nominal) before the loop brings it back. pi_mc needs 10 ns of
  settling. Step response (the reduced deck, 20 uA from outn to outp at 10 ns): the edge within
  0.2 ps of its end after 4.3 / 5.6 / 4.3 ns at tt / ss / ff, the duty's error undershooting by
  0 / 11 / 0.7 % of its first value (before: 2.3 / 5.9 / 2.1 ns, 5 / 24 / 0 %). Lane power
  unchanged (pi_mc at ss, samples 1 and 2: 0.363 and 0.368 mW, as before).

Why
- Gain before the slicer: with the old single mirror stage (gain 1.2 at ss) a 15 mV-a-device sample at
  ss left o1 short of the inverter's trip and out stopped toggling from code 6, and mismatch on this
  cell's 14 devices alone did the same (docs/failures/2026-12-20-pi-slicer.md). Two resistor-loaded
  stages give the gain at 0.7 V without a common-mode loop: each stage's output sits a resistor's drop
  below vdd, where the next NMOS pair still has its tail saturated. A third stage or larger loads
  lower that level: 14k loads gave more offset (17 mV), not less, as the next stage starved.
- Four devices a side in stage 1: the Vt mismatch is per device, so parallel devices average it; the
  first stage's offset is the one not divided by gain. Eight a side gave 10.0 mV at tt against 11.5:
  not worth 8 more devices.
- Interpolation by RC at the mixer output rather than by slow input edges: the output poles are
  ideal R and C (no mismatch), while slow gate edges turn each pair's offset into its leg's timing
  error (see pi_mux). Two poles rather than one: a single pole's step response is not symmetric, and
  the average of two shifted edges then crosses late.
- Swing: 16 legs x 18 uA x 625 ohm = 0.18 V a side. The outputs stay above the gates' high level less
  a threshold (about 0.45 V), so that idle pairs never turn on from their drain side.
- Nx1 skewed (trip about 0.39 V, the middle of o1's swing) (docs/failures/2026-12-18-pi-out-level.md).
- A duty-cycle loop that senses out: the offset that moves out's two crossings apart is the whole
  chain's (stage 1, stage 2, the slicer's own devices and the inverters), and only out shows all
  of it. AC coupling alone (the slicer's gates on a fixed bias) takes off stage 1 and 2's DC offset
  but not the duty error of a stage that the offset clips, nor the slicer's own offset (a trial on
  a copy of this cell at ss, 2026-12-20: two of seven failing samples still failed).
- The correction at the slicer's coupled gates: a DC difference there moves the slicer's threshold
  without adding current to stage 2's loads (whose level, a resistor's drop under vdd, keeps the
  slicer's tail saturated), and it has the whole swing as its range.
- out against its own complement o2, not against vdd/2: their means differ by vdd (2 d - 1), twice
  the swing of out's mean alone, so the transconductor's offset counts half in the duty; both are
  rail to rail, so vdd drops out.
- The transconductor's offset is what the loop leaves; the specification draws one sigma per device
  whatever its size, so parallel devices average it, and a resistor (ideal here, no mismatch)
  degenerates without adding any. A mirror device's threshold shift moves its side's current by its
  gm, which the loop must undo by unbalancing the pair: the mirror counts as its gm over the pair's
  transconductance. With four pair devices a side, two mirror devices a side, no mirror resistors
  and Rdg 40k (the design of 2026-12-21) the mirror held two thirds of the variance (per 15 mV on one
  device at ss, the duty moved 0.0026 for a pair device, 0.0069 to 0.0075 for a mirror device: a
  duty sigma of 1.75 %, about 25 mV at the pair's input against the 13 mV aimed at). Each change on
  the reduced deck at ss, a mirror device's share: 5k source resistors 0.0072 -> 0.0049 (about 40 mV
  of the 0.17 V that the output side has at ss, vdd less vc; more would push Noa..Nod toward
  triode); four devices a side 0.0034; Rdg 10k in place of 40k (the pair's
  transconductance about 1.6 times; its linear range, about 10 uA x 10k plus the pair's own, stays
  several times the filters' 40 mV peak to peak of ripple on each of da2, db2) 0.0021; then the
  pair itself was the largest term, so eight pair devices a side (0.0026 -> 0.0014 each, sixteen
  devices). Now about 11.6 mV at the pair's input (ss; the duty moves 1/(2 vdd) per volt between
  da2 and db2), 0.87 % of duty: the figures above.
- Two filter poles a side (60 kohm, 2.5 fF): an undegenerated pair switched and slewed on one pole's
  ripple (docs/failures/2026-12-21-pi-dcc-loop-speed.md).
- 200 fF on vc, no zero: the loop's speed is bounded by the lane's linearity, not by its own phase
  margin. A held code's second window (pi_mc's static DNL) reads the loop's answer to the change of
  period between a stepped code (T + T/128) and a held one (T), a duty step of about 0.4 % for two
  cycles: the more gain the loop has near 1 to 2 GHz, the more it moves the edge there. With the
  transconductor above, on pi_mc's deck at ss (codes 8 to 24, 12 ns of settling, nominal and sample
  1, the devices of the design of 2026-12-21 drawing its draws; 2026-12-22): static DNL at the held
  code 16, nominal / sample 1: 0.327 / 0.486 LSB (the design of 2026-12-21), 0.417 / 0.547 (60f
  behind 10k, 10f on vc: settled within 0.2 ps 2.7 to 5.5 ns after the start), 0.390 / 0.535 (140f
  behind 5k, 10f), 0.335 / 0.503 (100f), 0.311 / 0.482 (150f); the zero sped the loop and took its
  ring away but moved the held codes' edges. All 128 codes, samples 1 and 2, 10 ns of settling,
  the same draws: static INL 1.197 / 1.246 ps, DNL 0.487 / 0.401 LSB with 200f against 0.981 /
  1.123 ps, 0.473 / 0.363 LSB for the design of 2026-12-21 (0.955 / 1.164 ps, 0.491 / 0.364 LSB with
  100f; 0.896 / 0.912 ps, 0.543 / 0.433 LSB with 60f behind 10k at 6 ns of settling): the INL reads
  how much of each segment's own duty the loop corrects within the sweep's 16 cycles, so a slower
  loop reads more INL and a faster one more DNL at the held codes. 200f has the phase margin that
  100f lacks (a 20 uA step at ss: the duty's error undershoots by 11 % against 30 % with 100f and
  24 % before) and settles sooner from the start. The benches set its start state
  (lib/lane_code.tcl dcc_ic).
- With the phases stopped (tclsh benches/pi_dcc_stop.tcl, make pi-dcc-stop, nominal, code 0, a
  20 ns stop, 2026-12-21, the loop of that day): the loop has no duty to correct and runs as a
  relaxation oscillator, vc swinging about 0.1 V peak to peak about the slicer's threshold (up to
  0.14 V off its running value) and out toggling with pulses of 0.7 ns or more; free of the
  restart, it leaves the first pulses after it as short as chance makes them (50.3 ps at tt, 75.5
  ps at ss: under 0.4 T), and the lane is back within 0.5 ps and 1 % of duty 2 to 10 ns after the
  phases (docs/failures/2026-12-21-pi-dcc-stopped-phases.md: the mends are a hold of the integrator
  while the phases are absent, or a gate on out). The loop as changed on 2026-12-22 (the same
  bench with -settle 10e-9 -recover 16e-9, 2026-12-22 19:51 to 20:02 UTC; not mended): still a
  relaxation oscillator (8, 6, 11 to 12 rising edges in the stop at tt, ss, ff); least high / low
  pulse after the restart 126.0 / 91.4 ps (tt, held), 110.6 / 123.7 (tt, low), 100.3 / 121.1 (ss,
  low), 99.1 / 121.5 (ss, low, seed 1027), 121.3 / 108.0 (ff, held), 114.7 / 123.4 (ff, low); back
  within 0.5 ps and 1 % of duty 2.6 to 7.2 ns after the restart (ss held, the same bench, 2026-12-23
  00:01 UTC: least low pulse 54.6 ps, back within 0.5 ps in 5.4 ns). With en low (the bias cell's en) for 4 ns and the phases
  running (the same bench's mode en, -stop 16, code 0, 2026-12-22 23:43 to 2026-12-23 00:01 UTC;
  docs/failures/2026-12-22-pi-en-restart-low-pulse.md): out holds one level while en is low, and
  after en rises the least high / low pulse is 114.8 / 114.9 ps (tt), 102.9 / 76.2 (ss), 101.2 /
  79.1 (ss, seed 1027), 118.3 / 121.8 (ff); at ss over four instants of en against the phases the
  least low pulse 76.2 to 102.8 ps; back within 0.5 ps and 1 % of duty 4.0 to 7.7 ns after en (a
  scratch deck of pi_mc's writer before the change, ss seed 1027, not kept: a high pulse of 85.8 ps,
  +22.4 ps, not within 2 ps 6.2 ns after). Not mended: en is low only in reset and in a kick of 4 reference cycles before lock, and the lane
  clocks are valid only while lock is high (docs/registers.md, When the lane clocks are valid). A large code jump leaves about 0.15 ns of memory in the coupling (pi_mc's jump 0 -> 50 reads that window's high
  pulse: jump_high_ps).} -40 -1120 0 0 0.25 0.25 {}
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
C {res.sym} 1560 0 0 0 {name=Rfn m=1 value=\{5k*rscale\}}
C {lab_pin.sym} 1560 -30 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 30 0 1 {name=l16 sig_type=std_logic lab=fn}
C {capa.sym} 240 140 0 0 {name=Cfp m=1 value=\{10f*cscale\}}
C {lab_pin.sym} 240 110 0 1 {name=l17 sig_type=std_logic lab=fp}
C {lab_pin.sym} 240 170 0 1 {name=l18 sig_type=std_logic lab=vss}
C {capa.sym} 460 140 0 0 {name=Cfn m=1 value=\{10f*cscale\}}
C {lab_pin.sym} 460 110 0 1 {name=l19 sig_type=std_logic lab=fn}
C {lab_pin.sym} 460 170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 680 140 0 0 {name=Nt1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 700 110 0 1 {name=l21 sig_type=std_logic lab=t1}
C {lab_pin.sym} 660 140 0 0 {name=l22 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 700 170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 140 0 1 {name=l24 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 140 0 0 {name=N1a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 110 0 1 {name=l25 sig_type=std_logic lab=qn}
C {lab_pin.sym} 880 140 0 0 {name=l26 sig_type=std_logic lab=fp}
C {lab_pin.sym} 920 170 0 1 {name=l27 sig_type=std_logic lab=t1}
C {lab_pin.sym} 920 140 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1120 140 0 0 {name=N1b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1140 110 0 1 {name=l29 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1100 140 0 0 {name=l30 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1140 170 0 1 {name=l31 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1140 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1340 140 0 0 {name=N1c model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1360 110 0 1 {name=l33 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1320 140 0 0 {name=l34 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1360 170 0 1 {name=l35 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1360 140 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1560 140 0 0 {name=N1d model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 110 0 1 {name=l37 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1540 140 0 0 {name=l38 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1580 170 0 1 {name=l39 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1580 140 0 1 {name=l40 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 240 280 0 0 {name=N2a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 260 250 0 1 {name=l41 sig_type=std_logic lab=qp}
C {lab_pin.sym} 220 280 0 0 {name=l42 sig_type=std_logic lab=fn}
C {lab_pin.sym} 260 310 0 1 {name=l43 sig_type=std_logic lab=t1}
C {lab_pin.sym} 260 280 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 460 280 0 0 {name=N2b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 480 250 0 1 {name=l45 sig_type=std_logic lab=qp}
C {lab_pin.sym} 440 280 0 0 {name=l46 sig_type=std_logic lab=fn}
C {lab_pin.sym} 480 310 0 1 {name=l47 sig_type=std_logic lab=t1}
C {lab_pin.sym} 480 280 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 680 280 0 0 {name=N2c model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 700 250 0 1 {name=l49 sig_type=std_logic lab=qp}
C {lab_pin.sym} 660 280 0 0 {name=l50 sig_type=std_logic lab=fn}
C {lab_pin.sym} 700 310 0 1 {name=l51 sig_type=std_logic lab=t1}
C {lab_pin.sym} 700 280 0 1 {name=l52 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 280 0 0 {name=N2d model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 250 0 1 {name=l53 sig_type=std_logic lab=qp}
C {lab_pin.sym} 880 280 0 0 {name=l54 sig_type=std_logic lab=fn}
C {lab_pin.sym} 920 310 0 1 {name=l55 sig_type=std_logic lab=t1}
C {lab_pin.sym} 920 280 0 1 {name=l56 sig_type=std_logic lab=vss}
C {res.sym} 1120 280 0 0 {name=R1p m=1 value=\{10k*rscale\}}
C {lab_pin.sym} 1120 250 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 310 0 1 {name=l58 sig_type=std_logic lab=qp}
C {res.sym} 1340 280 0 0 {name=R1n m=1 value=\{10k*rscale\}}
C {lab_pin.sym} 1340 250 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 310 0 1 {name=l60 sig_type=std_logic lab=qn}
C {asap7_nfet.sym} 1560 280 0 0 {name=Nt2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 250 0 1 {name=l61 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1540 280 0 0 {name=l62 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1580 310 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 280 0 1 {name=l64 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 240 420 0 0 {name=N3a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 260 390 0 1 {name=l65 sig_type=std_logic lab=rn}
C {lab_pin.sym} 220 420 0 0 {name=l66 sig_type=std_logic lab=qp}
C {lab_pin.sym} 260 450 0 1 {name=l67 sig_type=std_logic lab=t2}
C {lab_pin.sym} 260 420 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 460 420 0 0 {name=N3b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 480 390 0 1 {name=l69 sig_type=std_logic lab=rn}
C {lab_pin.sym} 440 420 0 0 {name=l70 sig_type=std_logic lab=qp}
C {lab_pin.sym} 480 450 0 1 {name=l71 sig_type=std_logic lab=t2}
C {lab_pin.sym} 480 420 0 1 {name=l72 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 680 420 0 0 {name=N4a model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 700 390 0 1 {name=l73 sig_type=std_logic lab=rp}
C {lab_pin.sym} 660 420 0 0 {name=l74 sig_type=std_logic lab=qn}
C {lab_pin.sym} 700 450 0 1 {name=l75 sig_type=std_logic lab=t2}
C {lab_pin.sym} 700 420 0 1 {name=l76 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 420 0 0 {name=N4b model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 390 0 1 {name=l77 sig_type=std_logic lab=rp}
C {lab_pin.sym} 880 420 0 0 {name=l78 sig_type=std_logic lab=qn}
C {lab_pin.sym} 920 450 0 1 {name=l79 sig_type=std_logic lab=t2}
C {lab_pin.sym} 920 420 0 1 {name=l80 sig_type=std_logic lab=vss}
C {res.sym} 1120 420 0 0 {name=R2p m=1 value=\{10k*rscale\}}
C {lab_pin.sym} 1120 390 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 450 0 1 {name=l82 sig_type=std_logic lab=rp}
C {res.sym} 1340 420 0 0 {name=R2n m=1 value=\{10k*rscale\}}
C {lab_pin.sym} 1340 390 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 450 0 1 {name=l84 sig_type=std_logic lab=rn}
C {asap7_nfet.sym} 1560 420 0 0 {name=Not model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 390 0 1 {name=l85 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1540 420 0 0 {name=l86 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1580 450 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 420 0 1 {name=l88 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 240 560 0 0 {name=N5a model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 530 0 1 {name=l89 sig_type=std_logic lab=om}
C {lab_pin.sym} 220 560 0 0 {name=l90 sig_type=std_logic lab=gn}
C {lab_pin.sym} 260 590 0 1 {name=l91 sig_type=std_logic lab=ot}
C {lab_pin.sym} 260 560 0 1 {name=l92 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 460 560 0 0 {name=N5b model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 480 530 0 1 {name=l93 sig_type=std_logic lab=om}
C {lab_pin.sym} 440 560 0 0 {name=l94 sig_type=std_logic lab=gn}
C {lab_pin.sym} 480 590 0 1 {name=l95 sig_type=std_logic lab=ot}
C {lab_pin.sym} 480 560 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 680 560 0 0 {name=N6a model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 700 530 0 1 {name=l97 sig_type=std_logic lab=o1}
C {lab_pin.sym} 660 560 0 0 {name=l98 sig_type=std_logic lab=gp}
C {lab_pin.sym} 700 590 0 1 {name=l99 sig_type=std_logic lab=ot}
C {lab_pin.sym} 700 560 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 560 0 0 {name=N6b model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 920 530 0 1 {name=l101 sig_type=std_logic lab=o1}
C {lab_pin.sym} 880 560 0 0 {name=l102 sig_type=std_logic lab=gp}
C {lab_pin.sym} 920 590 0 1 {name=l103 sig_type=std_logic lab=ot}
C {lab_pin.sym} 920 560 0 1 {name=l104 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1120 560 0 0 {name=N7a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1140 530 0 1 {name=l105 sig_type=std_logic lab=om}
C {lab_pin.sym} 1100 560 0 0 {name=l106 sig_type=std_logic lab=om}
C {lab_pin.sym} 1140 590 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 560 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1340 560 0 0 {name=N7b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1360 530 0 1 {name=l109 sig_type=std_logic lab=om}
C {lab_pin.sym} 1320 560 0 0 {name=l110 sig_type=std_logic lab=om}
C {lab_pin.sym} 1360 590 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 560 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1560 560 0 0 {name=N8a model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 530 0 1 {name=l113 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1540 560 0 0 {name=l114 sig_type=std_logic lab=om}
C {lab_pin.sym} 1580 590 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 560 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 240 700 0 0 {name=N8b model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 260 670 0 1 {name=l117 sig_type=std_logic lab=o1}
C {lab_pin.sym} 220 700 0 0 {name=l118 sig_type=std_logic lab=om}
C {lab_pin.sym} 260 730 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 700 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 460 700 0 0 {name=Nx1n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 480 670 0 1 {name=l121 sig_type=std_logic lab=o2}
C {lab_pin.sym} 440 700 0 0 {name=l122 sig_type=std_logic lab=o1}
C {lab_pin.sym} 480 730 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 700 0 1 {name=l124 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 680 700 0 0 {name=Nx1p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 700 670 0 1 {name=l125 sig_type=std_logic lab=o2}
C {lab_pin.sym} 660 700 0 0 {name=l126 sig_type=std_logic lab=o1}
C {lab_pin.sym} 700 730 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 700 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 900 700 0 0 {name=Nx2n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 670 0 1 {name=l129 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 700 0 0 {name=l130 sig_type=std_logic lab=o2}
C {lab_pin.sym} 920 730 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 700 0 1 {name=l132 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1120 700 0 0 {name=Nx2p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1140 670 0 1 {name=l133 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 700 0 0 {name=l134 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1140 730 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 700 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {capa.sym} 1340 700 0 0 {name=Cw1 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 670 0 1 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1340 730 0 1 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 1560 700 0 0 {name=Cw2 m=1 value=\{cwire\}}
C {lab_pin.sym} 1560 670 0 1 {name=l139 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1560 730 0 1 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 240 840 0 0 {name=Cw3 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 810 0 1 {name=l141 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 870 0 1 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 460 840 0 0 {name=Cw4 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 810 0 1 {name=l143 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 460 870 0 1 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 680 840 0 0 {name=Cw5 m=1 value=\{cwire\}}
C {lab_pin.sym} 680 810 0 1 {name=l145 sig_type=std_logic lab=fp}
C {lab_pin.sym} 680 870 0 1 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 900 840 0 0 {name=Cw6 m=1 value=\{cwire\}}
C {lab_pin.sym} 900 810 0 1 {name=l147 sig_type=std_logic lab=fn}
C {lab_pin.sym} 900 870 0 1 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 1120 840 0 0 {name=Cw7 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 810 0 1 {name=l149 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1120 870 0 1 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} 1340 840 0 0 {name=Cw8 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 810 0 1 {name=l151 sig_type=std_logic lab=om}
C {lab_pin.sym} 1340 870 0 1 {name=l152 sig_type=std_logic lab=vss}
C {capa.sym} 1560 840 0 0 {name=Cw9 m=1 value=\{cwire\}}
C {lab_pin.sym} 1560 810 0 1 {name=l153 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1560 870 0 1 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 240 980 0 0 {name=Cw10 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 950 0 1 {name=l155 sig_type=std_logic lab=o2}
C {lab_pin.sym} 240 1010 0 1 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 460 980 0 0 {name=Cw11 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 950 0 1 {name=l157 sig_type=std_logic lab=t1}
C {lab_pin.sym} 460 1010 0 1 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} 680 980 0 0 {name=Cw12 m=1 value=\{cwire\}}
C {lab_pin.sym} 680 950 0 1 {name=l159 sig_type=std_logic lab=qp}
C {lab_pin.sym} 680 1010 0 1 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 900 980 0 0 {name=Cw13 m=1 value=\{cwire\}}
C {lab_pin.sym} 900 950 0 1 {name=l161 sig_type=std_logic lab=qn}
C {lab_pin.sym} 900 1010 0 1 {name=l162 sig_type=std_logic lab=vss}
C {capa.sym} 1120 980 0 0 {name=Cw14 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 950 0 1 {name=l163 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1120 1010 0 1 {name=l164 sig_type=std_logic lab=vss}
C {capa.sym} 1340 980 0 0 {name=Cw15 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 950 0 1 {name=l165 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1340 1010 0 1 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 1560 980 0 0 {name=Cw16 m=1 value=\{cwire\}}
C {lab_pin.sym} 1560 950 0 1 {name=l167 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1560 1010 0 1 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 240 1150 0 0 {name=Ccp m=1 value=\{3f*cscale\}}
C {lab_pin.sym} 240 1120 0 1 {name=l169 sig_type=std_logic lab=rp}
C {lab_pin.sym} 240 1180 0 1 {name=l170 sig_type=std_logic lab=gp}
C {capa.sym} 460 1150 0 0 {name=Ccn m=1 value=\{3f*cscale\}}
C {lab_pin.sym} 460 1120 0 1 {name=l171 sig_type=std_logic lab=rn}
C {lab_pin.sym} 460 1180 0 1 {name=l172 sig_type=std_logic lab=gn}
C {res.sym} 680 1150 0 0 {name=Rbp m=1 value=\{45k*rscale\}}
C {lab_pin.sym} 680 1120 0 1 {name=l173 sig_type=std_logic lab=gp}
C {lab_pin.sym} 680 1180 0 1 {name=l174 sig_type=std_logic lab=vc}
C {res.sym} 900 1150 0 0 {name=Rbn m=1 value=\{45k*rscale\}}
C {lab_pin.sym} 900 1120 0 1 {name=l175 sig_type=std_logic lab=gn}
C {lab_pin.sym} 900 1180 0 1 {name=l176 sig_type=std_logic lab=vcm}
C {res.sym} 1120 1150 0 0 {name=Rcp m=1 value=\{200k*rscale\}}
C {lab_pin.sym} 1120 1120 0 1 {name=l177 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1120 1180 0 1 {name=l178 sig_type=std_logic lab=vcm}
C {res.sym} 1340 1150 0 0 {name=Rcn m=1 value=\{200k*rscale\}}
C {lab_pin.sym} 1340 1120 0 1 {name=l179 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1340 1180 0 1 {name=l180 sig_type=std_logic lab=vcm}
C {res.sym} 1560 1150 0 0 {name=Rsa1 m=1 value=\{60k*rscale\}}
C {lab_pin.sym} 1560 1120 0 1 {name=l181 sig_type=std_logic lab=out}
C {lab_pin.sym} 1560 1180 0 1 {name=l182 sig_type=std_logic lab=da1}
C {capa.sym} 1780 1150 0 0 {name=Csa1 m=1 value=\{2.5f*cscale\}}
C {lab_pin.sym} 1780 1120 0 1 {name=l183 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1780 1180 0 1 {name=l184 sig_type=std_logic lab=vss}
C {res.sym} 240 1290 0 0 {name=Rsa2 m=1 value=\{60k*rscale\}}
C {lab_pin.sym} 240 1260 0 1 {name=l185 sig_type=std_logic lab=da1}
C {lab_pin.sym} 240 1320 0 1 {name=l186 sig_type=std_logic lab=da2}
C {capa.sym} 460 1290 0 0 {name=Csa2 m=1 value=\{2.5f*cscale\}}
C {lab_pin.sym} 460 1260 0 1 {name=l187 sig_type=std_logic lab=da2}
C {lab_pin.sym} 460 1320 0 1 {name=l188 sig_type=std_logic lab=vss}
C {res.sym} 680 1290 0 0 {name=Rsb1 m=1 value=\{60k*rscale\}}
C {lab_pin.sym} 680 1260 0 1 {name=l189 sig_type=std_logic lab=o2}
C {lab_pin.sym} 680 1320 0 1 {name=l190 sig_type=std_logic lab=db1}
C {capa.sym} 900 1290 0 0 {name=Csb1 m=1 value=\{2.5f*cscale\}}
C {lab_pin.sym} 900 1260 0 1 {name=l191 sig_type=std_logic lab=db1}
C {lab_pin.sym} 900 1320 0 1 {name=l192 sig_type=std_logic lab=vss}
C {res.sym} 1120 1290 0 0 {name=Rsb2 m=1 value=\{60k*rscale\}}
C {lab_pin.sym} 1120 1260 0 1 {name=l193 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1120 1320 0 1 {name=l194 sig_type=std_logic lab=db2}
C {capa.sym} 1340 1290 0 0 {name=Csb2 m=1 value=\{2.5f*cscale\}}
C {lab_pin.sym} 1340 1260 0 1 {name=l195 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1340 1320 0 1 {name=l196 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1560 2690 0 0 {name=Nta1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 2660 0 1 {name=l271 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 1540 2690 0 0 {name=l272 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1580 2720 0 1 {name=l273 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1580 2690 0 1 {name=l274 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1780 2690 0 0 {name=Nta2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1800 2660 0 1 {name=l275 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1760 2690 0 0 {name=l276 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1800 2720 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 2690 0 1 {name=l278 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2000 2690 0 0 {name=Ntb1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 2660 0 1 {name=l279 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 1980 2690 0 0 {name=l280 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2020 2720 0 1 {name=l281 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 2020 2690 0 1 {name=l282 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2220 2690 0 0 {name=Ntb2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2240 2660 0 1 {name=l283 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 2200 2690 0 0 {name=l284 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2240 2720 0 1 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 2690 0 1 {name=l286 sig_type=std_logic lab=vss}
C {res.sym} 2440 2690 0 0 {name=Rdg m=1 value=\{10k*rscale\}}
C {lab_pin.sym} 2440 2660 0 1 {name=l287 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 2440 2720 0 1 {name=l288 sig_type=std_logic lab=ta2}
C {asap7_nfet.sym} 1780 1290 0 0 {name=Naa model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1800 1260 0 1 {name=l201 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1760 1290 0 0 {name=l202 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1800 1320 0 1 {name=l203 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 1800 1290 0 1 {name=l204 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 240 1430 0 0 {name=Nab model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 1400 0 1 {name=l205 sig_type=std_logic lab=dm}
C {lab_pin.sym} 220 1430 0 0 {name=l206 sig_type=std_logic lab=da2}
C {lab_pin.sym} 260 1460 0 1 {name=l207 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 260 1430 0 1 {name=l208 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 460 1430 0 0 {name=Nac model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 480 1400 0 1 {name=l209 sig_type=std_logic lab=dm}
C {lab_pin.sym} 440 1430 0 0 {name=l210 sig_type=std_logic lab=da2}
C {lab_pin.sym} 480 1460 0 1 {name=l211 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 480 1430 0 1 {name=l212 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 680 1430 0 0 {name=Nad model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 700 1400 0 1 {name=l213 sig_type=std_logic lab=dm}
C {lab_pin.sym} 660 1430 0 0 {name=l214 sig_type=std_logic lab=da2}
C {lab_pin.sym} 700 1460 0 1 {name=l215 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 700 1430 0 1 {name=l216 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 1430 0 0 {name=Nba model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 920 1400 0 1 {name=l217 sig_type=std_logic lab=vc}
C {lab_pin.sym} 880 1430 0 0 {name=l218 sig_type=std_logic lab=db2}
C {lab_pin.sym} 920 1460 0 1 {name=l219 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 920 1430 0 1 {name=l220 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1120 1430 0 0 {name=Nbb model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1140 1400 0 1 {name=l221 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1100 1430 0 0 {name=l222 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1140 1460 0 1 {name=l223 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 1140 1430 0 1 {name=l224 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1340 1430 0 0 {name=Nbc model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1360 1400 0 1 {name=l225 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1320 1430 0 0 {name=l226 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1360 1460 0 1 {name=l227 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 1360 1430 0 1 {name=l228 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1560 1430 0 0 {name=Nbd model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 1400 0 1 {name=l229 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1540 1430 0 0 {name=l230 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1580 1460 0 1 {name=l231 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 1580 1430 0 1 {name=l232 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1780 1430 0 0 {name=Nma model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1800 1400 0 1 {name=l233 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1760 1430 0 0 {name=l234 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1800 1460 0 1 {name=l235 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1800 1430 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 240 1570 0 0 {name=Nmb model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 1540 0 1 {name=l237 sig_type=std_logic lab=dm}
C {lab_pin.sym} 220 1570 0 0 {name=l238 sig_type=std_logic lab=dm}
C {lab_pin.sym} 260 1600 0 1 {name=l239 sig_type=std_logic lab=sm}
C {lab_pin.sym} 260 1570 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 460 1570 0 0 {name=Noa model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 480 1540 0 1 {name=l241 sig_type=std_logic lab=vc}
C {lab_pin.sym} 440 1570 0 0 {name=l242 sig_type=std_logic lab=dm}
C {lab_pin.sym} 480 1600 0 1 {name=l243 sig_type=std_logic lab=so}
C {lab_pin.sym} 480 1570 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 680 1570 0 0 {name=Nob model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 700 1540 0 1 {name=l245 sig_type=std_logic lab=vc}
C {lab_pin.sym} 660 1570 0 0 {name=l246 sig_type=std_logic lab=dm}
C {lab_pin.sym} 700 1600 0 1 {name=l247 sig_type=std_logic lab=so}
C {lab_pin.sym} 700 1570 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {capa.sym} 900 1570 0 0 {name=Ci m=1 value=\{200f*cscale\}}
C {lab_pin.sym} 900 1540 0 1 {name=l249 sig_type=std_logic lab=vc}
C {lab_pin.sym} 900 1600 0 1 {name=l250 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1570 0 0 {name=Cw17 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 1540 0 1 {name=l251 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1120 1600 0 1 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 1340 1570 0 0 {name=Cw18 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 1540 0 1 {name=l253 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1340 1600 0 1 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 1560 1570 0 0 {name=Cw19 m=1 value=\{cwire\}}
C {lab_pin.sym} 1560 1540 0 1 {name=l255 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1560 1600 0 1 {name=l256 sig_type=std_logic lab=vss}
C {capa.sym} 1780 1570 0 0 {name=Cw20 m=1 value=\{cwire\}}
C {lab_pin.sym} 1780 1540 0 1 {name=l257 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1780 1600 0 1 {name=l258 sig_type=std_logic lab=vss}
C {capa.sym} 240 1710 0 0 {name=Cw21 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 1680 0 1 {name=l259 sig_type=std_logic lab=da1}
C {lab_pin.sym} 240 1740 0 1 {name=l260 sig_type=std_logic lab=vss}
C {capa.sym} 460 1710 0 0 {name=Cw22 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 1680 0 1 {name=l261 sig_type=std_logic lab=da2}
C {lab_pin.sym} 460 1740 0 1 {name=l262 sig_type=std_logic lab=vss}
C {capa.sym} 680 1710 0 0 {name=Cw23 m=1 value=\{cwire\}}
C {lab_pin.sym} 680 1680 0 1 {name=l263 sig_type=std_logic lab=db1}
C {lab_pin.sym} 680 1740 0 1 {name=l264 sig_type=std_logic lab=vss}
C {capa.sym} 900 1710 0 0 {name=Cw24 m=1 value=\{cwire\}}
C {lab_pin.sym} 900 1680 0 1 {name=l265 sig_type=std_logic lab=db2}
C {lab_pin.sym} 900 1740 0 1 {name=l266 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1710 0 0 {name=Cw25 m=1 value=\{cwire\}}
C {lab_pin.sym} 1120 1680 0 1 {name=l267 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 1120 1740 0 1 {name=l268 sig_type=std_logic lab=vss}
C {capa.sym} 1340 1710 0 0 {name=Cw26 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 1680 0 1 {name=l269 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1340 1740 0 1 {name=l270 sig_type=std_logic lab=vss}
C {capa.sym} 240 3000 0 0 {name=Cw27 m=1 value=\{cwire\}}
C {lab_pin.sym} 240 2970 0 1 {name=l289 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 240 3030 0 1 {name=l290 sig_type=std_logic lab=vss}
C {capa.sym} 460 3000 0 0 {name=Cw28 m=1 value=\{cwire\}}
C {lab_pin.sym} 460 2970 0 1 {name=l291 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 460 3030 0 1 {name=l292 sig_type=std_logic lab=vss}
C {capa.sym} 680 3000 0 0 {name=Cw29 m=1 value=\{cwire\}}
C {lab_pin.sym} 680 2970 0 1 {name=l293 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 680 3030 0 1 {name=l294 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 240 3150 0 0 {name=Nae model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 3120 0 1 {name=l295 sig_type=std_logic lab=dm}
C {lab_pin.sym} 220 3150 0 0 {name=l296 sig_type=std_logic lab=da2}
C {lab_pin.sym} 260 3180 0 1 {name=l297 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 260 3150 0 1 {name=l298 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 460 3150 0 0 {name=Naf model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 480 3120 0 1 {name=l299 sig_type=std_logic lab=dm}
C {lab_pin.sym} 440 3150 0 0 {name=l300 sig_type=std_logic lab=da2}
C {lab_pin.sym} 480 3180 0 1 {name=l301 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 480 3150 0 1 {name=l302 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 680 3150 0 0 {name=Nag model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 700 3120 0 1 {name=l303 sig_type=std_logic lab=dm}
C {lab_pin.sym} 660 3150 0 0 {name=l304 sig_type=std_logic lab=da2}
C {lab_pin.sym} 700 3180 0 1 {name=l305 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 700 3150 0 1 {name=l306 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 3150 0 0 {name=Nah model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 920 3120 0 1 {name=l307 sig_type=std_logic lab=dm}
C {lab_pin.sym} 880 3150 0 0 {name=l308 sig_type=std_logic lab=da2}
C {lab_pin.sym} 920 3180 0 1 {name=l309 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 920 3150 0 1 {name=l310 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1120 3150 0 0 {name=Nbe model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1140 3120 0 1 {name=l311 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1100 3150 0 0 {name=l312 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1140 3180 0 1 {name=l313 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 1140 3150 0 1 {name=l314 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1340 3150 0 0 {name=Nbf model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1360 3120 0 1 {name=l315 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1320 3150 0 0 {name=l316 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1360 3180 0 1 {name=l317 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 1360 3150 0 1 {name=l318 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1560 3150 0 0 {name=Nbg model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1580 3120 0 1 {name=l319 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1540 3150 0 0 {name=l320 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1580 3180 0 1 {name=l321 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 1580 3150 0 1 {name=l322 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1780 3150 0 0 {name=Nbh model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1800 3120 0 1 {name=l323 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1760 3150 0 0 {name=l324 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1800 3180 0 1 {name=l325 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 1800 3150 0 1 {name=l326 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2000 3150 0 0 {name=Nmc model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 3120 0 1 {name=l327 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1980 3150 0 0 {name=l328 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2020 3180 0 1 {name=l329 sig_type=std_logic lab=sm}
C {lab_pin.sym} 2020 3150 0 1 {name=l330 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2220 3150 0 0 {name=Nmd model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2240 3120 0 1 {name=l331 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2200 3150 0 0 {name=l332 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2240 3180 0 1 {name=l333 sig_type=std_logic lab=sm}
C {lab_pin.sym} 2240 3150 0 1 {name=l334 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2440 3150 0 0 {name=Noc model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2460 3120 0 1 {name=l335 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2420 3150 0 0 {name=l336 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2460 3180 0 1 {name=l337 sig_type=std_logic lab=so}
C {lab_pin.sym} 2460 3150 0 1 {name=l338 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 240 3290 0 0 {name=Nod model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 260 3260 0 1 {name=l339 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 3290 0 0 {name=l340 sig_type=std_logic lab=dm}
C {lab_pin.sym} 260 3320 0 1 {name=l341 sig_type=std_logic lab=so}
C {lab_pin.sym} 260 3290 0 1 {name=l342 sig_type=std_logic lab=vdd}
C {res.sym} 460 3290 0 0 {name=Rsm m=1 value=\{5k*rscale\}}
C {lab_pin.sym} 460 3260 0 1 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 3320 0 1 {name=l344 sig_type=std_logic lab=sm}
C {res.sym} 680 3290 0 0 {name=Rso m=1 value=\{5k*rscale\}}
C {lab_pin.sym} 680 3260 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 3320 0 1 {name=l346 sig_type=std_logic lab=so}
C {capa.sym} 1340 3290 0 0 {name=Cw30 m=1 value=\{cwire\}}
C {lab_pin.sym} 1340 3260 0 1 {name=l351 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1340 3320 0 1 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 1560 3290 0 0 {name=Cw31 m=1 value=\{cwire\}}
C {lab_pin.sym} 1560 3260 0 1 {name=l353 sig_type=std_logic lab=so}
C {lab_pin.sym} 1560 3320 0 1 {name=l354 sig_type=std_logic lab=vss}
