# The interpolator at ss over 30 samples: 7 circuit failures (high pulse under 0.4 T) and DNL over 1 LSB

## What was seen

`PI_MC_SAMPLES=30 PI_MC_WORKERS=5 signoff sim signoff/guphi.toml pi_mc --corner ss` (`make
pi-mc-sweep CORNER=ss`'s command; the lane of commit 8d85bce, unchanged since 7ed9015), 2026-12-20
15:03-16:04 UTC, 278.2 CPU minutes: the bench failed as a circuit in 7 of its 30 samples, each
window check being a high pulse of at least 0.4 T = 100 ps:

| sample (seed) | window (code) | high pulse |
|---|---|---|
| 6 (1006) | 1 (0) | 95.0 ps |
| 9 (1009) | 1 (0) | 92.0 ps |
| 13 (1013) | 1 (0) | 97.6 ps |
| 16 (1016) | 5 (4) | 99.7 ps |
| 24 (1024) | 1 (0) | 100.0 ps |
| 27 (1027) | 1 (0) | 98.3 ps |
| 30 (1030) | 112 (105) | 99.9 ps |

Of the 23 samples that passed, sample 17 (seed 1017) read static INL 3.79 ps (once a cycle 4.04 ps)
and DNL 1.075 LSB from code 50, over the row's 1 LSB, with its least high pulse 197.6 ps (a duty of
0.79); the others read INL 1.14 to 3.15 ps and DNL 0.39 to 0.80 LSB. The least high pulse of a
passing sample was 101.4 ps (sample 12). Samples 1 to 4 read as in CI (INL 2.47 ps, DNL 0.59 LSB):
CI's four samples do not show either failure.

## Cause (not yet found in full)

The lane's output duty spreads from under 0.37 to 0.79 of the period over the samples at ss, so an
offset in the chain after the mixer (pi_out's two resistor-loaded stages and its slicer) moves the
rising and the falling crossing apart by tens of ps; at tt and ff nominal and 4-sample runs kept the
high pulse at 116 to 119 ps or more. The failures fall mostly in the first held window (code 0,
right after the 1 ns of settling), but also at codes 4 and 105 in steady state, so start-up alone
does not explain them. Sample 17's DNL of 1.075 LSB comes with its extreme duty: the mixer's edge
is sliced where its slope is least. The samples' per-stage offsets were not read.

## Fix

Made on 2026-12-21: a duty-cycle loop around pi_out's slicer (cells/pi_out.sch: the slicer's gates
AC-coupled from stage 2, gp biased from the output of an integrating transconductor that compares
out's mean with its complement's; 16 transistors, about 20 uA from vdd), which takes the whole
chain's offset out of the duty, the slicer's own and the inverters' included; pi_mc settles 6 ns
before its first window (docs/failures/2026-12-21-pi-dcc-loop-speed.md). The retiming pulse now
comes from the earlier selected phase (cells/pi_pulse.sch). `make pi-mc-sweep CORNER=ss
PI_MC_WORKERS=6` on that lane (commit 90c7bf7's cells, 2026-12-21 18:02-19:06 UTC, beside the loop
bench and the monitor's runs, 230.1 CPU minutes): met, no circuit failure; INL 0.81 to 2.14 ps
static (sample 27; 2.14 ps once a cycle), DNL up to 0.70 LSB (sample 6; 0.60 once a cycle), least
high pulse 115.6 ps (it was 92.0), the jump 0 -> 50's own window 115.6 ps, lane power 0.373 mW.
The samples' draws are not those of 2026-12-20: the device walk holds 24 more transistors, so seed
1009's draws now fall on other devices.
