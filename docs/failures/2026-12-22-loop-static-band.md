# 2026-12-22: the step from the deck's own static error missed model_step at ss with the wire doubled

## Seen
The loop bench with the step placed from the deck's own static error (benches/loop.tcl, commit
99e4089: 8 closed-loop cycles with no step, E0 fitted with the model's shape, then the step run at
E0 + 6 ps), by hand, beside other simulations:

- `signoff sim signoff/guphi.toml loop --corner ss --at cwire=3e-16 --out build/loop_ss2_try`,
  2026-12-22 11:39-11:55 UTC: band 3, count 61, pump code 5. The static-error run rose from -0.55 ps
  to 2.26 ps in 8 cycles, and the model's shape fitted to it (step_err 2.3 % over those cycles)
  put E0 at 8.98 ps. The step run started at 14.95 ps and settled at 12.23 ps (E fitted over its 64
  cycles; its last 25 cycles between 11.96 and 12.46 ps), so it pulled in 2.72 ps, not 6, and
  step_err_pct read 36.2 %: **model_step missed** (the transistors up to 0.99 ps ahead of the
  model). freq_err_ppm 8.68, spur at most -74.46 dBc, power 1.584 mW: met.
- The same deck with a second static-error run of 8 cycles started at E0 (a trial copy of the
  bench, LOOP_NSETTLE 4, LOOP_NLOCK 6, `--out build/loop_ss2_short`, 12:04-12:11 UTC): from 8.82 ps
  the error read 8.81, 8.68, 8.55, 8.70, 8.81, 8.77, 8.80 ps.
- `signoff sim signoff/guphi.toml loop --corner tt --out build/loop_tt_try`, 11:45-12:09 UTC:
  E0 = 7.94 ps from below; the step run from 14.03 ps settled at E = 10.21 ps (pulled in 3.82 ps),
  step_err_pct 13.4 % (met).

## Cause
First taken for a band of phase errors, about 8.8 to 12.3 ps wide, over which the pfd and pump
give no net charge (the trial that stayed near 8.8 ps). The next run does not bear that out: with
the step from below (the bench of 37a2584 on the tree of f457304, `signoff sim signoff/guphi.toml
loop --corner ss --at cwire=3e-16`, 2026-12-22 12:36-12:58 UTC) the loop started at 2.85 ps, rose
through 8.8 ps without stopping, peaked at 13.9 ps at cycle 32 and fell to 13.0 ps by cycle 60 (the
slow pole's tail); the fit's E is 12.10 ps, step_err_pct 10.0 %. So the loop rests near 12.1 to 12.2 ps from
both sides there. The 8 cycles of the trial at 8.8 ps are the slow start of a type-II loop from a
state at vc* (its frequency right, the phase 3.3 ps from E: the first 4 cycles of the step run
from below moved 0.5 ps of 9.25). The step missed because E0, fitted to the 8 cycles of run 3a
(a fifth to two fifths of the way), lay 3.2 ps short of E, and the step from above then pulled in
only 2.72 ps, so the model's ~1 ps of scatter against the transistors was a third of the step.

Simulated alone since (benches/pfd_gain.tcl, 2026-12-22, the cells of 03369c6): pfd, cp at code 5,
bias and lpf, ref and fb each through the loop bench's reference driver, vc at vc* = 0.3124 V
before each pulse, `tclsh benches/pfd_gain.tcl -corner ss -cwire 0.30e-15 -dts both` (-20 to 20 ps,
0.5 ps steps over -4 to 16 ps; 447 CPU-s). The pfd and pump give no band: the charge a cycle
rises with the offset at 0.995 to 1.031 of Icp (18.0 uA) everywhere, crosses zero once, at fb
2.36 ps late, and a sweep down over 6 to 14 ps reads the sweep up to 0.05 aC (no hysteresis).
Over 8.8 to 12.2 ps they deliver +0.119 to +0.182 fC a cycle (60 to 91 nA on average), so a
loop that rests there loses that charge elsewhere, or its fb reaches the pfd otherwise than the
bench's driver (div8's output stage), or its phase error is still moving on a slower time scale
than its 8-cycle windows. The band is not in the pfd and pump as they stand at vc*. At tt (0.15 fF,
code 4) the zero falls at 12.17 ps, also with no band.

Corrected 2026-12-23: that run held vc at 0.3124 V, the lock vc of the specified wire (band 3,
count 64), while the loop with the wire doubled locks band 3, count 61 at vc* = 360.3 mV (the
loop bench's run above; the model bench's lock case with the wire doubled, band 3 count 62, at
0.3599 V). The pfd and pump's own zero moves with vc, so the two do not compare. Simulated at the
doubled wire's vc (benches/pfd_gain.tcl, 2026-12-23 11:14-11:19 UTC, the tree of 315b2c4 with the
Icp deck's operating point by steps, code 5, one cycle a point, reltol 1e-3, one process beside
two model runs):

| run (`tclsh benches/pfd_gain.tcl -corner ss -code 5 ...`) | Iup / Idn uA | Q(0) fC | zero at |
|---|---|---|---|
| `-cwire 0.30e-15 -vc 0.3124 -dts "-2 0 2 3 4 5"` | 18.158 / 17.859 | -0.0435 | 2.355 ps |
| `-cwire 0.30e-15 -vc 0.357 -dts "0 5 10 14 15 16 17 18 20"` | 17.992 / 17.981 | -0.2973 | 16.311 ps |
| `-cwire 0.30e-15 -vc 0.3603 -dts "0 5 10 14 15 16 17 18 20"` | 17.978 / 17.989 | -0.3171 | 17.437 ps |
| `-vc 0.3124 -dts "-2 0 2 3 4 5"` (0.15 fF) | 18.158 / 17.859 | -0.0466 | 2.498 ps |
| `-vc 0.357 -dts "0 5 10 14 15 16 17 18 20"` (0.15 fF) | 17.992 / 17.981 | -0.2774 | 15.204 ps |

(at 0.357 V with the wire doubled Q reads -0.0237 fC at 15 ps, -0.0056 at 16, +0.0124 at 17;
0.3124 V at both loads reads as on 2026-12-22, 2.36 and 2.50 ps.) The pfd and pump alone cross
zero about 0.31 ps later a mV of vc with the wire doubled (0.313 ps/mV from 0.3124 to 0.357 V,
0.34 from 0.357 to 0.3603 V), 0.285 ps/mV at 0.15 fF: their charge at zero offset grows with vc
(Q(0) from -0.04 to -0.32 fC) while the currents' difference shrinks (Iup - Idn from +0.30 to
-0.01 uA), so it is the switching charge that moves, not the currents' mismatch. So at the loop's own vc the pfd and pump alone rest at 16.3 to 17.4 ps, and
the loop's 12.10 ps lies 4.2 to 5.3 ps below them, not 9.7 ps above: there is no 9.7 ps to find.
What remains is smaller and of the other sign, and it is seen at every corner: at tt the loop
rests at 10.35 ps against the pfd and pump's 12.17 ps at its vc* (350.7 mV against 0.351 V), at
ss (0.15 fF) at 1.03 against 2.50 ps (312.4 mV against 0.3124 V): 1.5 to 5.3 ps below. Not
found; at 0.31 ps a mV it would be the loop's mean vc in lock 5 to 17 mV under vc*, or fb's edge
from div8 (not the bench's driver), neither simulated.

## Fix
In the bench (benches/loop.tcl, run 3): the step run approaches E from the side from which the
static-error run did (a step of -6 ps when that run rose to E0, +6 ps when it fell;
measure::step_side), so E0's shortfall adds to the step instead of eating it, in the cases seen
where the fit falls short: in the runs of 2026-12-22 on f457304 (ff with the wire doubled on the
band table of 31d26b7) the step pulled in 8.44 / 3.85 /
6.85 ps at tt / ss / ff and 7.59 / 9.25 / 5.39 ps with the wire doubled, and model_step read 4.64
/ 18.48 / 5.31 % and 5.91 / 10.02 / 4.67 %, met at every corner and load. At ss at 0.15 fF run 3a's
own cycles rise past the fit (E0 2.96 ps, E 1.03 ps), so the step there was 3.85 ps and the figure
18.48 %, 7.6 % under its limit. Not mended: E0's own error (a longer run 3a, 16 cycles, would halve
it at 16 ns more of closed loop a corner), and E itself: 10.35 ps at tt, the pfd and pump's own
(alone their charge crosses zero at 12.17 ps: the switching charge of the off-side nodes, which
diodes hold at about 0.29 and 0.40 V against vc; the unity-gain buffer that would hold them at vc
is not built), and 12.10 ps at ss with the wire doubled, where the pfd and pump alone cross at
2.36 ps and at 0.15 fF the loop rests at 1.03 ps against their 2.50: the rest of the loop's 9.7 ps
there is not found (not a DC load on vc, which the wire would not change; fb's edge from div8
through the doubled wire, slower than the bench's driver, is a candidate, not simulated). Corrected
2026-12-23 (Cause, above): the 2.36 ps was at the specified wire's lock vc, 0.3124 V; at the
doubled wire's, 0.357 to 0.3603 V, the pfd and pump alone cross zero at 16.31 to 17.44 ps, so the
loop rests 4.2 to 5.3 ps below them, as it rests 1.8 ps below at tt and 1.5 ps below at ss (0.15
fF); that smaller offset below is what is not found.
