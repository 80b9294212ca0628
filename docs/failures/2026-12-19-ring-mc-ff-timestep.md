# ring_mc bench at ff: five runs stop with "timestep too small" at a 3.9 ps step

What failed: in the ring_mc bench at ff (signoff sim signoff/guphi.toml ring_mc --corner ff,
2026-12-19), five of its 39 runs, each at 4 GHz with the maximum step at the period / 64 = 3.9 ps,
stopped with ngspice's "timestep too small": samples 0, 8, 12 and 18 in their first run and sample 26
in its second. Sample 0 (no mismatch, vc = 0.3295 V, band 12) run again by hand with the same deck:
"Timestep too small; time = 6.51451e-10, timestep = 4.8825e-24: trouble with node xring.x1.vbp", the
ring stage's replica bias node, as in the vco bench's band 0 at ff
(docs/failures/2026-12-18-vco-bench-ff-band0-step.md). tt and ss ran every run at 3.9 ps.

Cause: at ff the ring's edges are the fastest of the three corners at the same 4 GHz, and 64 steps a
period of 250 ps is at the edge of what the BSIM-CMG devices converge at on that node; whether a run
stops depends on where its steps fall, so it varies from sample to sample.

Fix: the bench runs a failed run again with half the maximum step (1.95 ps), as the vco bench does,
and notes it in its output; all five passed at 1.95 ps. The cost at ff rose to 16.4 CPU minutes
(tt 14.2, ss 12.4). The figures are taken from the runs that passed; the stopped runs' logs are
overwritten by their reruns (the deck keeps its name).
