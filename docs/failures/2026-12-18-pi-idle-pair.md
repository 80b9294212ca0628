# Lane interpolator: idle pairs with floating sources inject their phase at the outputs

- What: with the mixer's gates driven from vdd down (level shifter of two resistors, gates 0.35 V to
  0.70 V) the lane gave a different output phase for "pair s, all legs on B" than for "pair s+1, all
  legs on A", which carry the same phase: 0.56 ps apart with 625 ohm loads and 1.05 ps with 1 kohm
  (benches/pi_linearity.tcl netlists edited to hold the code, tt). It shows as a step at every segment
  boundary and a compressed slope within each segment.
- Cause: a leg's idle pair (the one its tail is not steered to) has floating sources; its devices
  conduct from the output side whenever a gate at 0.70 V is more than a threshold above an output,
  and recharge their source node each cycle at the idle phase's edges. The set of idle phases
  changes at a segment boundary. The error grew with the output swing (0.04 ps at 250 ohm).
- Fix: a three-resistor shifter whose high level is 0.64 V (4k from the buffer, 3.4k to vdd, 24k to
  vss), and 625 ohm loads (outputs stay above 0.53 V): 0.19 ps with slower gates, and no visible
  step at the boundaries of the nominal 128-code sweep. nmos_lvt pairs (higher threshold) also
  helped but left the tails without headroom at ss.
