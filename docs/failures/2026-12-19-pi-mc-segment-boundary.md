# Interpolator: the first code of each segment reads late when the code steps once a cycle

- What: the bench pi_mc at tt (design-aid mode, mismatch sample 1, maximum step 2.5 ps,
  2026-12-19), whose code steps 0, 1, ..., 127, 0 one a cycle, each change 10 ps after the
  output's expected rising edge: DNL 1.39 LSB, over the limit of 1. The steps into the first code
  of every segment (15 -> 16, 31 -> 32, ..., 127 -> 0) read +0.99 to +1.39 LSB and the steps out
  of it (16 -> 17, ...) -1.33 to -1.39 LSB: the codes 16k read 2.3 to 2.7 ps late against the
  mean of their neighbours, and the next code is back on the line. Code 0 read 2.9 ps later after the wrap (127 -> 0) than at the start
  of the run, where it had been held through 1 ns of settling. The other steps stay within about
  0.3 LSB.
- Cause: at a segment boundary the select s changes, all four of pi_mux's outputs move to other
  phases and the legs that were on B all steer to A together. With the change just after the
  output's rising edge, it reaches pi_mux's outputs while the next phase's rising edge is passing
  (at 4 GHz, about 25 to 50 ps into the cycle), and the output edge of that cycle, taken from the
  falling edges 130 ps later, still carries what is left of that transient through the two RC
  poles of pi_out (25 and 55 ps). The design check of 2026-12-18 saw the same with two periods a
  code (0.7 ps at tt) and measured in the third period from then on; the specification's bench
  steps one code a cycle.
- Fix: not made here (the cells are not changed in this work). Either the select and the legs
  settle within a cycle (a select retimed to the phases it switches between, or the code changed
  later in the cycle, for example just after the mixer's crossing), or the bench holds each code
  for more than a cycle, which measures the static phase but triples its cost.
