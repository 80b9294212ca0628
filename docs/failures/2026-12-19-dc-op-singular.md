# DC operating points of the pump and the noise decks: "singular matrix", and slow or no convergence

- Seen (2026-12-19):
  - The loop bench's pump-current deck (bias and cp, the output held at vc*) stopped the bench at
    tt and at ff, code 3, with "Warning: singular matrix: check node xcpd.icpb1" (a code
    inverter's output). That was with rshunt 1e12, and at tt also with gminsteps 20.
  - In the model bench, the pump deck's 32 operating points met the same warning at ff.
  - The model bench's noise deck (ring nodes held at 8 points of a cycle) failed gmin and source
    stepping at every point. It was found only by ngspice's transient operating point, about a
    minute a point. With rshunt it met "singular matrix" at phase_buf inner nodes, both at ss and
    at tt.
- Cause: the first Newton iteration from a cold start. Some nodes have no DC conductance there:
  - the band bank's switched-off capacitor nodes and the disabled pump groups' inner nodes, whose
    only path is through off devices;
  - devices' inner nodes at zero bias.
  ngspice then goes to gmin stepping, and there it converges.
- Fix:
  - `.option rshunt=1e10` on these DC decks (at most 70 pA a node; 4kT/R of 1.7e-30 A^2/Hz a node
    in `.noise`). The noise points now converge in about 2 s each, not a minute.
  - bench::ngspice_op_steps (lib/bench.tcl) accepts a singular-matrix warning only when a stepping
    completes after it, before the next result line. Every other ngspice error still fails the
    run, and a singular matrix that no stepping gets past fails too (tests/bench.test).
