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

Not made. What it needs: pi_out's first stage sized against the offset (the input-referred
offset of its pair over the mixer output's slope sets the edge shift), or both output edges taken
from the differential crossing at every stage, or a duty corrector; then the ss sweep again, and
ff (not run with 30 samples on this lane). At tt the same sweep (2026-12-20 16:59-17:44 UTC) met,
with its least high pulse 104.2 ps, 4 % over the bound: the spread is there too, smaller. CI's pi_mc runs samples 1 to 4, which meet; the
rows pi_inl and pi_dnl stay met there, and this result stands in signoff/pending (pi_samples,
pi_ss_sweep) and the datasheet.
