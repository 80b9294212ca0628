# vco bench: "a transient stopped short" on a run that had finished

What failed: the first full vco bench run at tt failed on band 12: "a transient stopped at 1.02252E-08
s, short of 1.0225230069298023e-8 s".

Cause: the deck echoes its last time point with ngspice's `echo`, which prints 6 significant digits,
and lib/bench.tcl compares it with the requested end time to 1 part in 1e6.

Fix: the bench asks bench::ngspice for the end time less 1e-4 of it (a run that aborts stops far
earlier than that), and writes its stop times to 6 digits.
