# Interpolator: the lane's retiming register, three drafts that did not work

- What: the first drafts of the retiming register (spice/lane.spice: pi_pulse and 19 pi_ret) in
  pi_mc's design-aid mode at tt (tclsh benches/pi_mc.tcl -corner tt -codes 13,14,15,16,17,18,19
  -nominal 1, 2026-12-20):
  1. pi_ret as a clocked inverter (4 devices, q floating while the pulse is low): no operating
     point when the first code held legs on both sides (code 13): dynamic and true gmin stepping
     and source stepping failed, then "Transient op failed, timestep too small". With code 0 it
     happened to converge.
  2. pi_pulse with three delay inverters: ck to the delayed edge 13.4 ps, and p reached only
     0.22 V into its load (19 latches, 20 wire loads); with five stages and nfin 3 drivers 0.5 V.
     No latch opened: every window read code 0's phase (235.2 ps), an INL of 5.9 ps over seven
     codes that was the code not landing at all.
  3. pi_ret as a static transmission-gate latch (8 devices): no operating point from the
     simulator's zero guess whenever pi_pulse had seven delay stages ("singular matrix: check
     nodes n.xdut.xr12.nin#t and xdut.xr5.x", gmin and source stepping failed), and with five
     stages once the first code held some legs high (code 13); a `.nodeset` of every latch's x, q
     and qb at the first code's levels did not help.
- Cause: 1, a node with no DC path but leakage (q and the stack's middle nodes while both clocked
  devices are off). 2, a pulse shorter than its driver's own edge into the load. 3, 19 bistable
  latches from a guess of zero: Newton sits near their balanced points, where the loops' gain makes
  the Jacobian near singular.
- Fix: pi_ret static (the transmission-gate latch: every node driven in the hold state), pi_pulse
  with five lvt delay stages (26 ps) and nfin 6 drivers (p 0.65 V high, 23 ps wide at vdd/2 at tt); the
  pi_mc deck starts from `uic` with `.ic` on every latch's x, q and qb at the first window's code
  (the lane's bias needs no start-up: its resistor conducts whenever en is high), the same
  transient as before after its 1 ns of settling. The loop bench already starts from rest (uic)
  or from a full state (.ic on every node); monitor_spec retries a deck without an operating
  point from zero (uic).
