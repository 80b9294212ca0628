# The loop bench's locked window read the step's tail, not the settled loop (2026-12-22)

**Seen.** The specification's loop runs from its preset with a phase error until that has settled,
then holds a locked window of at least 40 reference cycles (rows lock_tt and lock). The bench's
window started NSETTLE = 4 reference cycles after the step (benches/loop.tcl), where the phase
error was still moving: in the CI run of 00ff146 (2026-12-22) freq_err_ppm read 87.56 / 41.50 /
84.74 ppm at tt / ss / ff against the limit of 100 (the model 92.4 / 44.1 / 86.7), and the change
of fb - ref over the window's first 20 cycles (lock.csv's err_ps, end to end) read 165.8 / -92.6 /
154.5 ppm against 12.4 / 7.2 / 22.7 ppm over its last 20. settle_ns (the last cycle more than 2 ps
from the static error) was 26.5 / 16.5 / 28.5 ns, inside the window.

**Cause.** The loop's fast pair, not its slow real pole, carries the step's drift. Its poles
(model/step.py's continuous loop with that run's Kvco and Icp, the filter as drawn times rscale
and cscale): -45.9 +- 43.8j per us at tt (tau 21.8 ns), -34.9 +- 51.5j at ss (28.7 ns), -70.2 and
-55.9 per us at ff (14.2, 17.9 ns), and the slow pole of the filter's zero, 157 / 220 / 98 ns. Four
cycles (8 ns) are under half of one tau of the fast pair. The bench's header had taken the slow
pole to be what the window waits for, and so kept the window early (cost).

**Fix.** NSETTLE = 24 (48 ns, about 2.2 taus of the fast pair at tt, 1.7 at ss), LOOP_NSETTLE kept
as a design-aid knob. The model on the CI run's steps and blocks, over the 40 cycles after NSETTLE
(signed, ppm, tt / ss / ff): 92.4 / -44.1 / 86.7 at 4, 10.7 / -0.5 / 19.9 at 20, 0.7 / 4.4 / 10.6 at
24, -4.9 / 6.6 / 4.1 at 28; past 24 what is left is mostly the slow pole, which a few cycles more do
not take away. The cost: 40 ns more of closed loop, 140.8 simulated ns against 100.8.

The model's drift over the window (drift_model_ps) was e_model's change end to end, the bench's
measured drift_ps a straight line through the window's errors; alike while the window read the
monotonic tail, not in the settled window, where the slow pole's undershoot dips about 0.45 ps and
comes back (tt: -0.06 ps end to end, 0.47 as a line, 0.52 measured as a line). model/step.py now
gives drift_model_ps as the same straight line; freq_model_ppm stays end to end, as the mean
frequency reads it.

**Result.** `signoff sim signoff/guphi.toml loop --corner C --out build/signoff/loop_C`, the bench
of 595b034 (model/step.py of df1e58c at ff, of 595b034 at tt and ss; the tt and ss drift_model_ps
below from model/step.py of df1e58c on those runs' lock.csv and printed blocks), 2026-12-22, beside
other simulations on the machine, each to its end in one piece, no "timestep too small":

| corner | freq_signed_ppm (model) | drift_ps (model, line) | step_err_pct | spur_dbc (sideband / floor) | power_mw | sim_ns | CPU min | wall min |
|---|---|---|---|---|---|---|---|---|
| tt | -0.23 (0.74) | 0.52 (0.47) | 3.92 | -78.2 (-82.4 / -78.2) | 2.065 | 140.8 | 22.1 | 22.7 |
| ss | 11.30 (4.33) | -1.09 (-0.68) | 10.59 | -74.7 (-74.7 / -74.7) | 1.489 | 140.8 | 16.6 | 17.2 |
| ff | 10.59 (10.59) | -0.47 (-0.46) | 6.18 | -78.1 (-81.6 / -78.1) | 2.809 | 140.8 | 26.0 | 26.2 |

The first 100.8 ns of each trace are the CI run's (lock.csv's first 44 cycles identical to the
CI run's, 0.0 ps apart at every corner): one deck runs the same every time. step_err_pct is still the
largest gap over every cycle of the closed loop, now 64: at tt it is in cycle 3 (3.90 ->
3.92 %, the static error fitted over 64 cycles, 10.462 -> 10.474 ps), at ff in cycle 7 (6.11 ->
6.18 %, -2.301 -> -2.320 ps); at ss in cycle 62 (7.48 ->
10.59 %), where the transistor trace goes on drifting, 0.36 ps under the model's tail (11.3 ppm
against 4.3 over the window): a slow part of the transistor loop that the model does not hold
(not found; one candidate: vc* a little off, a charge on C1 that the loop takes off through its
slow pole. A fit by hand of the model started with vc and C1 off by dv, dv from -60 to 60 uV, to
the ss trace: best at dv = -30 uV, about 28 ppm of the ring, the rms gap over the 64 cycles 0.109
ps against 0.165 at dv = 0, the largest 8.2 % against 10.6 %, E 0.21 ps: a better fit, not proof). power_mw is the same
within 0.006 % (2.0656 / 1.4886 / 2.8094 -> 2.0655 / 1.4886 / 2.8092 mW). spur_dbc stays a bound at the spectrum's floor (tt -75.5 -> -78.2, ss -78.2 -> -74.7, ff -83.4 -> -78.1 dBc); the floor moves with the window
(ss, the same trace, measure::spur_bound by hand: -78.2 dBc from cycle 4, -76.6 from 14, -74.7
from 24), the trace's own scatter, 41 dB or more under the limit of -33.

**With the wire doubled** (`signoff sim signoff/guphi.toml loop --corner tt --at cwire=3e-16 --out
build/signoff/loop_tt_w2`, the bench of 595b034 with model/step.py of df1e58c, 2026-12-22
04:41-05:04 UTC, to its end in one piece, no stop; PHI0 not changed, 17.9 ps): band 6, pump code 3,
vc* 294.8 mV, Kvco 3.49 GHz/V, Icp 15.07 uA; static error -2.81 ps, so the step pulled in was
21.1 ps (step_ps 18.31); freq_err_ppm 41.03, signed 41.03 (the model 41.25), drift_ps -2.14 (the
model -1.74), step_err_pct 2.58 %, spur_dbc at most -74.6 (sideband -81.0, floor -74.6), power
2.071 mW, settle_ns 126.5 (the step's tail stays over 2 ps from E to the run's end), 140.8 simulated
ns, 22.4 CPU minutes, 22.4 minutes of wall. Before, at NSETTLE 4 (the margins run of 8d85bce,
2026-12-20): 289 ppm, missed. Every row met now, but the preset's 21 ps step, about four times the
5.5 ps aimed at, still leaves 41 ppm in the window: the fast pair here is -45.7 +- 30.9j per us
(tau 21.9 ns, Icp lower at code 3), and the model on this run's blocks and step gives 283 / 41.3 /
1.0 / -14.2 ppm at NSETTLE 4 / 24 / 32 / 40. The step grows with the wire load because PHI0 is a
table by corner (signoff/pending, loop_phi0_table); a PHI0 from the deck's own static error would
keep the step near 5.5 ps and the window's drift near a quarter of this.
