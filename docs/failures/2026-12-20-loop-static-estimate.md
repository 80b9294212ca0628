# An estimate of the loop's static phase error from pfd and cp alone was off by up to 6 ps

- Aim: PHI0 (where the loop bench places the reference against fb at the start) is the loop's
  static phase error E plus the step to be pulled in; E moves with corner and wire load, so a table
  of PHI0 a corner gives a different step at another wire load. An estimate of E before the closed
  loop runs would make the step the same everywhere.
- Tried (2026-12-20, design runs): pfd, cp and bias of the corner's netlists, the pump's output held
  at vc* by a source, the band's pump code, ref and fb each through a copy of the bench's reference
  driver, fb 0 and 8 ps late in two copies; E where the pump's charge in the fourth reference cycle
  is zero (21 to 24 CPU-s). It gave 4.9 ps at tt and 14.5 ps at tt with cwire = 3e-16, where the
  closed loop sits at about 7.2 ps (the loop bench at tt, 2026-12-20: 7.0 to 7.2 ps over its last
  cycles) and about 8 to 9 ps (a 10 ns trial of the loop bench with the wire doubled, 2026-12-20).
- Cause (not pinned down): in the loop fb comes from div8's own output stage and vc carries the
  pump's ripple, and the loop's E is where the charge balances over a whole cycle of that; the
  bench-driven pair and the held output leave both out. The error is larger than the spread of E
  that it was to follow.
- So not used: PHI0 stays a table a corner (benches/loop.tcl), and the step pulled in at another
  wire load is PHI0 less that load's E, printed (step_ps, phase_err_ps); at tt E moved by about
  1 to 2 ps with the wire doubled, less than the estimate's error.
- Met also: PHI0 taken from the CI run of 1bc97cc's mean errors (2.79, -7.86, 3.49 ps) put the step
  pulled in at tt near zero (step_ps 7.63 against E 7.99: step_err_pct 396 %), since those means
  belonged to that bench's larger steps and moving windows; the table now holds this bench's own
  end values.
