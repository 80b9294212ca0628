# pfd: the first detector was not a flop, and misread a frequency error

What failed: the first pfd formed up as NAND(ref, x) with x an arming latch, so up was "ref high and
armed" rather than a stored state. Near lock (phase error well under half a period) it looked right,
but with ref at 500 MHz and fb at 450 MHz (transient, tt) up fell whenever ref fell, the reset then
never came, and dn stayed high from each fb edge to the next ref edge: dn pulses of 0.2 to 0.9 ns, the
wrong sign for a fast reference.

Cause: no memory of the edge once the clock went low; a tri-state detector must hold up until reset.

Fix: an output SR latch on each side (NAND2 pair set by NAND(clk, x), cleared by the reset). Checked
after the fix with fb at 250, 450, 550 and 1000 MHz against ref at 500 MHz: mean v(up) 0.43/0.34/0.03/0.03 V
and mean v(dn) 0.02/0.03/0.36/0.63 V over 50-100 ns, the right sign each time.
