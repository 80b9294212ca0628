# pi_mc stopped after its 30 runs on its own raw-jump reading

**What failed.** `make pi-mc-sweep CORNER=ss PI_MC_WORKERS=8` (2026-12-22, 20:03-20:44 UTC): every
one of the 30 ngspice runs ended, then the bench stopped with `pi_mc: can't read "ce": no such
variable`, and signoff read no figure.

**Cause.** The least pulses of a raw jump (a design aid) were read from the windows' expected edges
`ce`, which the sample's loop unsets right after the windows' check (so that a failing sample does
not leave them for the next); the reading stood after the unset. The unit tests cover the procs
(pulses_in, windows) but not the sample loop, and the 4-sample run by hand at ss had started before
the reading was added.

**Fix.** The expected edges are kept as `cen` before the unset and the reading uses them
(benches/pi_mc.tcl). The sweep's runs were then measured with the mended code, unchanged decks, by
pi_mc::main with reuse (every deck checked equal to the one the bench writes; the signoff
environment of the sweep's folder set by hand), 2026-12-22 20:49 UTC: the figures in
docs/datasheet.md.
