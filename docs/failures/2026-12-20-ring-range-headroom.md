# The ring's range held under 10 % margin and absorbed only 7 % of a slower ring

- Seen (the ring of 1bc97cc: fixed load 9 fF, bank unit 2.3 fF; docs/margins.md of 3d69170,
  2026-12-19): vco_high 4.829 GHz at ss (7.3 % over 4.5 GHz), 4.584 GHz with the wire doubled
  (1.9 %); vco_low 3.265 GHz at ff (6.7 % under 3.5 GHz), 3.225 GHz doubled (7.9 %). Range headroom
  (tools/margins.tcl): the bands cover 3.5-4.5 GHz with 20 % overlap for a ring down to k = 0.932
  of the schematic's speed at ss (0.982 doubled), where an extracted ring runs at 0.45 to 0.8 of its
  schematic on kits that draw it.
- Cause: the ladder of 16 bands spans (band 15 at vc 0.20 to band 0 at vc 0.45) 2.9 times in
  frequency at one corner, set by the ratio of the bank (15 units) to the node's least capacitance
  (the 9 fF fixed load, the bank's off-state share, the devices and the wire: about 24 fF at band 0),
  while the corners move the whole ladder by about 1.8 (ss to ff). So the ladder's ends overlap the
  3.5-4.5 GHz band by 7 % at the opposite corners, and more wire (slower everywhere) eats the top at
  ss. The earlier analysis is docs/failures/2026-12-19-vco-range-margin.md.
- Tried (a design aid: one band at one DC vc, the ring with its buffers, div8 and transistor
  stand-ins for the lanes' and monitor's mux inputs, which read band 0 at ss doubled 4.583 GHz and
  band 15 at ff 3.262 GHz against the bench's 4.584 and 3.265): fixed load 5 fF with unit 2.7 fF:
  band 0 at ss doubled 5.72 GHz, band 15 at ff 3.20 GHz (8.7 %, short of 10 %); fixed load 5 fF with
  unit 2.9 fF: 5.71 GHz and 3.05 GHz, and the pair band 0 / band 1 at ss doubled overlapping 39 %.
- Fix: cells/ring_stage.sch, fixed load Cfx 9 -> 5 fF, bank 2.3/4.6/9.2/18.4 -> 2.9/5.8/11.6/23.2 fF
  a side (no device added or removed: 1137 transistors in the vco deck as before). The vco bench
  (signoff sim signoff/guphi.toml vco --corner C, and --at cwire=3e-16, 2026-12-20), f_low / f_high /
  least overlap, as specified and with the wire doubled:
  tt 2.159 / 8.339 GHz / 52.8 %, doubled 2.136 / 7.824 / 41.2 %;
  ss 1.449 / 6.111 / 31.8 %, doubled 1.434 / 5.723 / 34.2 %;
  ff 3.053 / 10.417 / 56.8 %, doubled 3.017 / 9.821 / 53.3 %.
  Worst margins: vco_high 35.8 % at ss (27.2 % doubled), vco_low 12.8 % at ff (13.8 % doubled),
  band_overlap 59 % at ss (71 % doubled). Range headroom (tools/margins.tcl's k): least k 0.736 at
  ss (0.786 doubled), greatest k 1.146 at ff (1.160 doubled).
- What follows the ring: the band table and the logic's tuning file (make tuning); ring_mc's
  presets (bands 7, 3, 11 at tt, ss, ff). The model bench (signoff sim signoff/guphi.toml model
  --corner C, 2026-12-20): tt bw 7.60-12.40 MHz, peaking 1.51 dB, jitter 1.31 ps, lock 2.53 us;
  ss 7.63-12.37 MHz, 1.50 dB, 1.74 ps, 2.85 us. At ff its ISF linearity check could not run (four
  half kicks on a quarter-cycle grid all fell outside the fifth of the cycle around each of n0's
  edges where Gamma exceeds 0.3 of its peak); the bench now puts eight on an eighth-cycle grid, and
  ff then read bw 7.41-13.26 MHz, peaking 1.53 dB, jitter 1.09 ps, lock 2.17 us, half kicks 1.082,
  1.020, 1.012 of the full kicks' Gamma (tt and ss were run with the four half kicks before that
  change; their figures come from the full kicks, which the change does not touch).
  ring_mc at tt (30 samples): 1.89 ps worst, 0.70 ps rms.
- Cost in power: none to speak of at 4 GHz: the vco bench's power_mw (ring, nine phase buffers,
  div8, at the point nearest 4 GHz) is 0.93 mW at tt, 0.61 at ss, 1.25 at ff. Band by band at tt,
  vc = 0.325 V (a design aid: the same deck with transistor stand-ins for the mux inputs, whose
  loads are on their own supply): the ring before drew 0.879 mW in band 0 down to 0.837 in band 15
  (0.869 mW in band 6, 4.01 GHz); the new ring draws 0.910 in band 0, 0.922-0.924 in bands 1-2, down
  to 0.846 in band 15 (0.891 mW in band 7, 3.91 GHz; 0.898 in band 6, 4.23 GHz): about 2.5 % more
  at 4 GHz (not analysed further). The
  band steps are larger (band 0 to 1 about 11 % at ss, against about 9 %), so each band covers a
  smaller share of the pump's window's frequencies.
