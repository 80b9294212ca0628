# pfd frequency check: transient aborted at a clock edge with a 2 ps maximum step

What failed: a transient of pfd + cp with ideal pulse sources (15 ps edges) straight into ref and fb,
`tran 2p 100n 0 2p`, aborted with "timestep too small" at an fb edge (trouble with node vf#branch)
at 15.8 ns (fb 1 GHz) and 21 ns (fb 550 MHz); the same deck at fb 450 MHz ran through.

Cause: not found. Rounding the pulse periods to 0.1 ps did not help; a maximum step of 1 ps did.

Fix: the check runs at `tran 1p 100n 0 1p`. Benches that hold the pfd should use a maximum step of
1 ps (as the kit's notes advise) and check the last time point in the log.
