# The loop deck with its two lanes as one pair stops with "timestep too small" at 5 ps (tt) and 3.2 ps (ff)

## What was seen

To cut the loop bench's CPU, both lanes were put at one code (45) so that the deck holds one copy
of the lane with every device twice over (benches/loop.tcl, merge_lanes; lib/merge.tcl,
merge::tree_times), and the first open-loop pair was placed about an estimate of vc* (VC_MID moved
by the band's own trial through 3.5 GHz/V) instead of about VC_MID, which had needed a second pair
at every corner. In a 1 ns excerpt of the closed loop at ff (the CI deck's state, 2026-12-20) the
pair ran in 20.2 CPU-s against 28.5 (fewer Newton iterations a time point: 4.0 against 5.5).

`signoff sim signoff/guphi.toml loop --corner C` on that deck, 2026-12-20, beside other runs (the
`LOOP_TMAX` trials set the maximum step):

| corner | maximum step | result |
|---|---|---|
| ss | 5 ps | ran to its end: 25.2 CPU minutes (33.9 in the CI run of 2bf8d32), every row met |
| tt | 5 ps | loop_open1b stopped at 2.94 ns (run again at 4 ps), the closed loop at 63.49 ns |
| tt | 4.5 ps | the closed loop stopped at 36.49 ns |
| tt | 4 ps | ran to its end: 43.1 CPU minutes, every row met |
| tt | 3.6 ps | the closed loop stopped at 42.49 ns |
| ff | 3.2 ps | the closed loop stopped at 5.51 ns |
| ff | 3 ps | ran to its end: 48.4 CPU minutes, every row met |
| ff | 2.8 ps | the closed loop stopped at 15.51 ns |

(CPU minutes beside 6 to 12 other simulations on the 8 cores.)

With the lanes left at codes 0 and 45 (no pair) and only the first pair's placement changed, the
closed loop at ss stopped at 0.49 ns. The deck that CI ran (2bf8d32) had run every corner to its
end. signoff voids a run whose output holds such a stop (docs/failures/2026-12-19-loop-ff-stops.md).

## Cause

The stops are the Newton divergence of docs/failures/2026-12-19-loop-ff-stops.md and
`../shared/notes/known-here.md` (BSIM-CMG as compiled has no voltage limiting; a floating series
node of a toggling stack diverges at an ordinary step and ngspice retries from the diverged
iterate). Whether a run meets one depends on its exact sequence of time points, so any change of
the deck (its devices' grouping, its start state) can put one in or take one out: the pair did not
make the circuit different, it moved the steps. A run of one deck is repeatable: the same deck run
twice gave identical waveforms (a 1 ns excerpt, 414 points, byte for byte), so a deck that ran to
its end here runs to its end in CI.

## Fix

None at the root yet: the node that diverges is not found. The bench keeps, a corner, a maximum
step at which its deck ran to the end: 4 ps at tt, 5 ps at ss, 3 ps at ff (benches/loop.tcl's
presets name the runs). A smaller step is not safer (tt stopped at 3.6 ps and ran at 4), so a
change of the deck, the cells or the corner's settings needs the three corners run again before CI.
With the wire doubled (make margins) the decks are other decks and may stop at these steps.
