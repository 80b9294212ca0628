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
  (signoff sim signoff/guphi.toml vco --corner C, and --at cwire=3e-16, 2026-12-20): vco_high
  6.111 GHz at ss (35.8 %), 5.723 doubled (27.2 %); vco_low 3.053 GHz at ff (12.8 %); overlap 31.8 %
  at ss (34.2 % doubled); least k 0.736 at ss (0.786 doubled), greatest k 1.146 at ff. The figures
  with the wire doubled at tt and ff, and the model and ring_mc benches on this ring, are in
  spice/ring.spice's header where they were run.
- Cost: the ring's power at 4 GHz is 0.93 mW at tt, 0.61 at ss, 1.25 at ff (the vco bench's
  power_mw); at a given band the power moves little with the band (0.82 to 0.91 mW over bands 15 to
  0 at tt, vc = 0.30 V), since the drive is unchanged and each band runs at its own frequency. The
  band steps are larger (band 0 to 1 about 11 % at ss, against about 9 %), so each band's share of
  the pump's window is smaller, and the pump table moves (rtl/band_table.svh, from make tuning).
