"""guphi's phase-domain model: the charge-pump loop's equations, its noise by source, the
event-driven step response, and the generators of the band table and the logic's tuning file.

Modules:
  loop          filter impedance, open- and closed-loop gain, -3 dB bandwidth and peaking
  noise         the ring's phase noise from its ISF and device noise, the loop's noise by source,
                integrated jitter
  isf           the ring's impulse sensitivity function from a kicked transient's edges
  step          event-driven charge-pump loop (phase step response), and the CLI that compares it
                with the transistor loop's lock.csv
  tuning        the vco bench's tuning curves (vco_tuning.csv)
  band_table    generator of rtl/band_table.svh
  export_tuning generator of benches/logic/pll_tuning.svh
  lock_time     lock time from reset, from the logic's sequence constants and the loop's pull-in
  bench         the model bench's Python stage (benches/model.tcl runs it)
"""
