# Lane interpolator: an AC-coupled inverter slicer drifts and re-settles after each code change

- What: to avoid the amplifier's offset, pi_out was tried with fp AC-coupled (10 fF) into an
  inverter biased at its own trip point (first through 1 Mohm from its output, then through
  50 kohm to 1 Mohm from a replica inverter). The design check (benches/pi_linearity.tcl) saw the
  slicing point drift over 10 ns (INL 2.8 ps over one segment), and in a mismatch run single codes
  after a change of s were off by up to 1.4 LSB and recovered over several codes.
- Cause: the coupling node must settle to the mean of fp, which is not its DC value (the mixer's
  common mode shifts once it switches) and changes slightly with each selected path's duty cycle;
  with feedback from the output its equilibrium also depends on the output's duty cycle. Time
  constants of 0.5 to 10 ns against 0.75 ns a code in the sweep.
- Fix: back to a DC-coupled differential amplifier, with parallel devices for a lower offset and
  more output filtering for a smaller offset-to-INL gain (see pi_out's header).
