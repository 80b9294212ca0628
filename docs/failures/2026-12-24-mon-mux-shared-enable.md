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
moved by up to +0.42 / -0.47 ps at tt (leads of 6 and 8 ps), +0.54 / -0.59 at ss (10 ps) and +0.41 /
-0.47 at ff (4 and 6 ps), and ph5-ph6 the other way by about as much: a lane edge of the same direction just ahead of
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
- every input's enables on lines of its own (the fix below): ph1-ph2 and ph5-ph6 moved by at most
  0.02 ps at tt and by -0.02 to -0.11 ps (ph1-ph2) and -0.03 to -0.13 ps (ph5-ph6) at ss over leads
  of 4 to 16 ps; at ff the changes lie within what the step control alone moves there (the same
  deck at a 1.9 ps maximum step in place of 2 ps moved these readings by up to 0.17 ps at ff, 0.025
  ps at ss). With the level-2 hold of the first trial added as well, the same. The rest at ss (up
  to 0.13 ps) comes by a path not found (signoff/pending, monitor_lane_residual).

**Fix.** mon_mux gives each input's level-1 clocked inverter its own two enable lines, sXnK (the
NMOS enable) and sXpK (the PMOS enable), each from an nfin-1 slvt inverter with its own {cwire}:
for an even input sXnK = NOT sX0 and sXpK = NOT sXnK, for an odd one sXpK = NOT sX0 and sXnK = NOT
sXpK. The shared sX0 inverter goes. Every input's stage, its lines and their loads are alike, so the
ten inputs and the two paths stay matched; the function is unchanged. mon_mux: 310 devices (234),
the monitor 459 transistors; the loop deck 1063 (987), the monitor bench's largest deck 1266 (1190).
The input load is unchanged: 0.818 fF on every pin at tt (`MON_PARTS=cin signoff sim
signoff/guphi.toml monitor --corner tt`, 2026-12-24).

**Check.** The row's bench with deck p on the mended mux (`MON_SPEC_WORKERS=3 nice -n 5 signoff sim
signoff/guphi.toml monitor --corner C`, 2026-12-24 01:00-01:43 UTC, the three corners side by side
beside the loop, vco, ring_mc and model benches at every corner):

| corner | err_ps | spacing, deck s | spacing, deck p | lanes: edge (mean) | worst |
|---|---|---|---|---|---|
| tt | 0.830 | 0.591 | 0.572 | 0.830 (0.596) | sample 6, lane 1 at code 27, its edge, -0.830 |
| ss | 0.941 | 0.810 | 0.799 | 0.901 (0.941) | sample 8, lane 1 at code 111, its mean, +0.941 |
| ff | 0.665 | 0.478 | 0.529 | 0.665 (0.430) | sample 6, lane 1 at code 27, its edge, -0.665 |

At ss the placed pairs read 0.799 ps where they read 1.527 before. At half the step (a 1 ps maximum
step in every acc deck, `MON_ACC_TMAX=1`, 2026-12-24 04:03-04:26 UTC) ss reads 0.939 ps (placed
pairs 0.843 ps) on the mended mux and 1.578 ps on the mux before (the same deck p, sample 1, ph5-ph6):
the miss and the mend do not hang on the step. Every device draws anew (76 more
in mon_mux), so sample by sample the figures are not those of before. The benches that hold mon_mux,
by hand beside these (`signoff sim signoff/guphi.toml BENCH --corner C`, 2026-12-24 01:00-01:45 UTC):
the loop at tt / ss / ff freq_err_ppm 0.372 / 7.394 / 6.434, model_step 2.07 / 1.82 / 4.64 %, spur
-92.8 / -81.4 / -81.2 dBc, power 2.067 / 1.486 / 2.816 mW; ring_mc spacing 2.295 / 2.685 / 1.779 ps;
vco f_low 2.159 / 1.452 / 3.046 GHz, f_high 8.335 / 6.145 / 10.358 GHz, overlap 52.8 / 31.6 / 57.0 %;
the model's figures as in the CI run of a5508ad: every row met.
