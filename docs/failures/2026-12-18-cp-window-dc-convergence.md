# cp_window: the DC sweep did not converge at code 0

What failed: benches/cp_window.tcl's DC sweep of out from 0 V aborted at code 0 (tt, down current
state: "timestep too small", trouble with node ibias) and at ff (up state).

Cause: at code 0 the four switched groups' enable devices are off, so the inner nodes of their stacks
have no DC path but through off devices: the matrix is near singular at out = 0.

Fix: the check's deck sets `.option rshunt=1e12` (at most 0.7 pA a node); the circuit is unchanged.
