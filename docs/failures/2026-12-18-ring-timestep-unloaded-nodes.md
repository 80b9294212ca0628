# Ring transient stops with "timestep too small" (ring with buffers and stand-in loads)

What failed: the oscillator run (four ring_stage, nine phase_buf, div8, transistor stand-ins for the
pi_mux and mon_mux inputs) stopped at ff, band 0, about 0.27 ns into the run: "Timestep too small ...
trouble with node n0" (other runs named xr.x1.vbp). With a maximum step of 4 ps it failed at tt too.
Changing the integration (trap, gear, xmu 0.49), the solver (KLU), itl4, gmin or rshunt did not help;
nothing in the node voltages was out of range at the stop.

Cause: the stand-in inverters' outputs had no capacitor at all (only the devices' own charge), so each
switched in well under a time step; the BSIM-CMG devices on those stiff nodes (their #t nodes followed
the output nodes) made Newton fail at every step size from 2 ps down to 1e-23 s.

Fix: every node carries a capacitor (the stand-ins' outputs {1f*cscale}, every leaf net {cwire}).
After that the same runs pass with maximum steps of 1, 2, 3 and 4 ps (frequency 4.318, 4.317, 4.315,
4.312 GHz at tt, band 5, vc = 0.2 V), and the vco bench runs every band at every corner.
