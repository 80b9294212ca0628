# A lane at an ordinary code moved a ring pair's reading: mon_mux's shared level-1 enable lines (2026-12-24)

**Seen.** The monitor's row bench read every ring pair with both lane stand-ins at one phase, the
sample's code phase, so no lane edge was ever placed against the pair being read. In the chip the
lanes stay at their mission codes while the sweep reads the pairs, so a lane's tap edge may fall
just before an edge of a phase that a path is reading. The bench's deck p (benches/monitor_spec.tcl,
since 2026-12-24) reads each sample's eight pairs again with lane 0's tap edge 10 ps before an edge
of the worst pair's even phase and lane 1's before its odd phase's, in the sense that pushes that
pair's error further. At ss (`MON_SPEC_WORKERS=8 signoff sim signoff/guphi.toml monitor --corner
ss`, 2026-12-24 00:53-00:59 UTC, the mux of 0837854) err_ps read 1.527 ps, over the row's 1.5 ps:
sample 1 (seed 3001), ph5-ph6, +1.527 ps at f_mon 0.6027 GHz, where its deck s read +0.758 ps. The
samples' worst pairs, deck s against deck p (ps, the worst over the frequencies read):

| sample | pair | deck s | deck p |
|---|---|---|---|
| 1 | ph5-ph6 | +0.758 | +1.527 |
| 2 | ph0-ph1 | -0.629 | -0.944 |
| 3 | ph0-ph1 | -0.534 | -1.074 |
| 4 | ph1-ph2 | +0.875 | +1.415 |
| 5 | ph1-ph2 | -0.676 | -0.977 |
| 6 | ph3-ph4 | +0.817 | +1.098 |
| 7 | ph7-ph0 | +0.591 | +1.302 |
| 8 | ph5-ph6 | +0.670 | +0.992 |

On nominal devices (design runs of deck s, the lanes placed against ph1-ph2 with tap leads of 4 to
24 ps, both senses, the transient's duty against the mean of the eight pairs, 2026-12-24) the pair
moved by up to +0.47 / -0.47 ps at tt (lead 8 ps), +0.54 / -0.59 at ss (10 ps) and +0.41 / -0.47 at ff
(6 to 8 ps), and ph5-ph6 the other way by as much: a lane edge of the same direction just ahead of
a selected phase's edge delays that phase's path, one of the other direction advances it, and the
lane's edge is then ahead of the opposite phase's edge of the other direction.

**Cause.** Each input's level-1 clocked inverter took its enables from the select bit's two lines,
sX0 (the port) and sX0b (one nfin-1 inverter), shared by all ten inputs: the even inputs' PMOS and
the odd inputs' NMOS enables on sX0, the others on sX0b. An enable device's gate couples to its
stage's output and series node, so each line carried the edges of the five inputs whose stages
ran on it (one in each pair, a lane's among them) and of the five whose enables were off, and the
selected input's enable devices saw those kicks while its own edge passed: its delay moved with
where the other inputs' edges fell. The lanes are the only inputs whose edges can fall anywhere
against a ring phase's, so they moved a ring pair's reading; the ring phases' own kicks are the same
in every sweep.

How the cause was found (design runs as above, the mux patched in a copy of the cells' netlist):
- both paths' disabled level-2 stages with their series nodes held at the rails (an NMOS to vss on
  each Xr_j and a PMOS to vdd on each Xq_j, off for the selected pair): the pair moved as before
  (+0.50 / -0.55 ps at ss), so the lane did not reach the common node through pair 4's level 2;
- in8's and in9's enables on lines of their own, each from an nfin-1 inverter, the rest unchanged:
  at ss the pair moved by -0.01 and -0.08 ps;
- every input's enables on lines of its own (the mend below): at tt within 0.02 ps, at ss
  -0.02 to -0.11 ps (ph1-ph2) and -0.03 to -0.13 ps (ph5-ph6) over leads of 4 to 16 ps; at ff the
  changes lie within what the step control alone moves (a deck at a 1.9 ps maximum step in place of
  2 ps moved these readings by up to 0.17 ps at ff, 0.025 ps at ss).
