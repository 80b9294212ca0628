# Monitor mux: a four-level tree lets mismatch move one input's delay against another's

- What: with the first fast mux (slvt; a clocked inverter an input, then transmission gates on s1,
  a restoring inverter, transmission gates on s2 and s3, two output inverters: 164 devices) the design
  check with mismatch (benches/mon_accuracy.tcl -mc, tt, delvtrand of sigma 15 mV on every device) read
  the eight adjacent spacings, against their mean, up to 1.03 ps off in one of four samples, and
  0.60-0.67 ps in the others; the absolute error reached 1.32 ps. In a design run of the mux alone
  (16 and 12 copies, each with its own draws, inputs at their operating phases) the error
  d_b(k+1) - d_a(k), against its mean over k, had a sigma of 0.40 ps.
- Cause: every selection level that an input passes alone (its clocked inverter, its pair's gate,
  its quad's buffer and gate) adds its own delay offset: in the design run the spread of the mean of
  rising and falling delays grew by roughly 0.15 ps a stage.
- Fix, partial: two levels onto one common node (a clocked inverter an input, a clocked inverter a
  pair, 208 devices): sigma 0.35 ps in the same design run (8 copies). Reading each adjacent pair in
  both orders (sa, sb swapped) and averaging cancels the difference between the two paths; the
  remaining error is each input's own delay. The figures with mismatch are in spice/monitor.spice.
- Also seen: the enable lines bounce by about 50 mV when data edges couple through the clocked
  inverters (design run, tt); with the inputs at their operating phases this left the eight spacings
  within 0.13 ps of the transient measurement at tt without mismatch, so the lines were not stiffened.

- Later: the design check's mismatch loop (`-mc`) went when benches/mon_accuracy.tcl grew into the
  monitor bench, benches/monitor.tcl (2026-12-19); the runs above are as they were recorded then,
  and no mismatch run of the monitor has been made since.
