# vc_pre check: the settling transient stopped at the pre edge; a singular-matrix warning at ss

What failed (benches/vc_pre_check.tcl, 2026-12-19, while sizing `vc_pre`):

1. The settling run (vc_pre, the real lpf, the idle pump and its bias cell, pre from a source
   through two rvt nfin 2 inverters) stopped just after pre's edge, "Timestep too small ... trouble
   with node pinb" (the first inverter's output), 2.03 to 2.09 ns into the run:
   - at tt, switch of 32 lvt fins, `tran 10p 800n 0 1n` (the same deck with a 16-fin switch had run
     through). A slower source edge (80 and 280 ps instead of 20 ps), 1f*cscale on both inverter
     outputs, wire loads on the bias cell's lane outputs and on the pin, Gear integration, and
     maximum steps of 0.25 ns and 50 ps did not help; a maximum step of 20 ps did.
   - with the final sizes (a keeper stack added on r) and the 20 ps step: at tt the initial
     operating point warned "singular matrix: check nodes xcp.icpb0 and n.xcp.npe1#t", and at ff
     the run from 0.20 V, then (with `rshunt=1e12`) the run from 0.45 V, stopped at 2.031 ns the
     same way; a 1 k source resistance in front of the inverters stopped at the same time.
2. At ss, the leakage deck (three operating points with vc held at 0.20, 0.32 and 0.45 V, `alter`
   between them) warned "singular matrix: check nodes pinb and vss#branch" during the second point's
   gmin stepping; the values it then found were plausible, but the bench treats the warning as a
   failure. `.option gmin=1e-15` did not remove it.

Cause: not found. The stop comes while the inverters and the switch's 96 gate fins turn over and
the switch starts to carry tens of microamps; the node named carries the edge but is not obviously
the cause. It looks like the loop bench's stops at quiet nodes (the failure note on the loop decks
and chgtol), which chgtol 1e-16 cured there.

Fix: every transient of the check runs at a maximum step of 20 ps with
`.option rshunt=1e12 chgtol=1e-16` (rshunt puts 0.3 pA on vc, 0.01 mV a microsecond on C1 + C2);
with both, all runs at tt, ss and ff reached their end, about 100-125 CPU-s a corner for the whole
check. The leakage is read from one DC sweep of vc from 0.20 to 0.45 V in 10 mV steps, each point
starting from the last. Open: the cause; a stop at another size or corner is still possible, and
the check then fails (it checks that each transient reached its end time and does not retry).
