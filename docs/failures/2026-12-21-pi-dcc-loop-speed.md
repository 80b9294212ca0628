# pi_out's duty-cycle loop: the first two versions settled too slowly for the bench

## What was seen

The duty-cycle loop around pi_out's slicer (cells/pi_out.sch: out and o2 low-passed, an
integrating transconductor on their difference, its output vc biasing the slicer's AC-coupled
gate gp) was tried in three sizings on a nominal lane (`tclsh benches/pi_mc.tcl -corner C -codes
0,64 -nominal 1`, its deck rerun to 10 to 14 ns with vc, vcm and out saved; 2026-12-21):

| version | transconductor | filters | integrator | what vc did |
|---|---|---|---|---|
| 1 | one tail (nfin 1, about 20 uA), no degeneration | one pole a side, 100 kohm, 5 fF | 250 fF | slewed (33 mV/ns) on the lane's start-up and overshot: 0.518 -> 0.567 -> 0.470 -> 0.510 V, 9 ns to settle at tt |
| 2 | two stacked tails (about 10 uA a side), 40 kohm between the sources | two poles a side, 100 kohm, 2.5 fF | 400 fF | linear, but slow: still moving 0.7 mV each 0.5 ns at 13.5 ns (tt), a time constant of about 5 ns |
| 3 (kept) | as 2 | two poles a side, 60 kohm, 2.5 fF | 60 fF | kicked by the lane's power-up (duty 0.71 to 0.77 over the first 0.5 ns), then settled: flat within 0.1 mV from 8.5 ns at tt, within about 2 mV from 6 ns at ss |

## Cause

Version 1: the two complementary filtered outputs carry about 0.18 V of ripple between them at
4 GHz through one pole, and the start-up puts 0.17 V of DC between them: the undegenerated pair
switches fully, so the integrator slews. Version 2: the plant's gain (the slicer's threshold
against out's duty) is about 1 per V at tt, lower than first estimated from the waveforms, so
with 33 uS of transconductance and 400 fF the loop's crossing sat near 30 MHz.

## Fix

Version 3: 60 fF on vc (crossing about 150 MHz at tt, higher at ss, where the slicer's input is
slower) and the filters' poles near 1 GHz (60 kohm, 2.5 fF, two a side) to keep their phase lag
at the crossing small; the degeneration (40 kohm, about 0.4 V of linear range) keeps the pair
linear on the filters' remaining ripple. pi_mc now settles 6 ns (it was 1 ns) before its first
window. Checked with `tclsh benches/pi_mc.tcl -corner ss -samples 4 -workers 4 -settle 6e-9` and
`-corner tt -samples 2 -workers 2` (all 128 codes, 2026-12-21 17:30-17:45 UTC): ss INL 1.03 to
1.49 ps, DNL up to 0.57 LSB, least high pulse 116.4 ps; tt INL 0.84 to 0.87 ps, DNL up to 0.35
LSB, least high pulse 126.5 ps (the lane before the loop, CI of 167379f, samples 1 to 4: ss 2.47
ps, 0.59 LSB, 109.8 ps; tt 1.55 ps, 0.41 LSB, 116.2 ps; the samples' draws differ, as the walk now
holds 20 more devices).

A side find: a transistor's instance name must start with N in these netlists (the kit's models
are OSDI devices); the mirror's devices first named Pma, Pmb were read by ngspice as another
element and the deck failed ("Unable to find definition of model").
