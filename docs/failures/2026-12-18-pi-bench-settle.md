# Lane design check: output edges launched during a code change were measured as the new code

- What: the nominal 128-code sweep (benches/pi_linearity.tcl, 2 periods a code, measuring in the second)
  showed single codes off by up to 1.7 ps at ss (code 64 and 112) and 0.7 ps at tt, always the
  first code of a segment; the next code was on the line again.
- Cause: the lane's latency (about 0.2 ns, more at ss) is close to a period, so the output edge
  measured early in the second period came from phase edges that passed the multiplexer while the
  select bits were still changing.
- Fix: 3 periods a code, measuring in the third; compared against 4 periods a code at tt.
  Also met in the same bench: two runs started together in one folder read a half-written
  .spiceinit (no OSDI models, "incomplete or empty netlist"); the bench now writes its start-up file
  and netlist copies through a rename.
