# Interpolator mismatch bench: "timestep too small" at maximum steps of 5 and 10 ps

- What: the bench pi_mc (lane, eight phase_buf fed by pulse sources behind 500 ohm, load
  stand-ins; design-aid mode, tt, 2026-12-19) stopped with ngspice's "Timestep too small ...
  trouble with node pr0" (the input of phase_buf 0, behind its 500 ohm): with a maximum step of
  10 ps in the nominal latency run at 0.521 ns; with 5 ps in mismatch sample 1 at 1.519 ns, the
  same in a run of sample 1 with seven codes. Each stop came within about 20 ps of a rising edge of
  ph0's source (at 0.5 and 1.5 ns), with the time step cut to 1e-23 s. The same sample with a
  maximum step of 2.5 ps ran to its end. A trial by hand (not kept) with {2f*cscale} added on each
  phase_buf input ran sample 1 at 5 ps further, to 3.552 ns, and stopped there on node pr0 too.
- Cause: not found in the time there was. The phase_buf input is a stiff node (500 ohm and about
  1 fF: 0.5 ps), as in the ring runs of 2026-12-18 whose stand-in outputs had no capacitor; here
  the node has its {cwire} and the gates of phase_buf's first stage.
- Fix: the bench runs at a maximum step of 2.5 ps, and a run that still stops short is run again
  once from the start at half the step. The cost at 2.5 ps is in the bench's header; a larger step
  would need the stop at the phase_buf input understood first.
