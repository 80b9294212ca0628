# 2026-12-22: the loop's phase error rests anywhere in a band of about 3.5 ps (ss, wire doubled)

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
  the error read 8.81, 8.68, 8.55, 8.70, 8.81, 8.77, 8.80 ps: it did not move towards 12.23 ps,
  where a loop of the model's gain would have moved about 0.9 ps in those 8 cycles.
- `signoff sim signoff/guphi.toml loop --corner tt --out build/loop_tt_try`, 11:45-12:09 UTC:
  E0 = 7.94 ps from below; the step run from 14.03 ps settled at E = 10.21 ps (pulled in 3.82 ps),
  step_err_pct 13.4 % (met).

## Cause
The phase error of the transistor loop has no single resting point: at ss with the wire doubled it
rests where it is put anywhere between about 8.8 and 12.3 ps (the pfd and pump give no net charge,
or very little, over that band of phase errors), so the static error read from below (the
static-error run from 0) is the band's lower edge, while a positive step comes down onto its upper
edge. The linear model has no such band, so it reads the step's approach wrongly as well. Not
found which part of pfd and cp makes the band (not simulated alone).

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

## Fix
In the bench: the step run approaches E from the side from which the static-error run did (a step
of -6 ps when that run rose to E0, +6 ps when it fell), so both read the same edge of the band
(benches/loop.tcl, run 3). Not mended in the circuit: a band of phase errors without correction is
phase wander that the loop does not hold (noise in it is not corrected), and it is not in the
phase-domain model or the jitter row; the pfd's reset delay and the pump's switching on its
off-side nodes are where to look.
