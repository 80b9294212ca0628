# The loop's step at tt too small on the new ring (2026-12-20)

**Seen.** `signoff sim signoff/guphi.toml loop --corner tt` on commit d9dbb36 (the ring of
2026-12-20, fixed load 5 fF, band 7 chosen by the bench's band search): step_err_pct = 31.6 %
against the limit of 20 %, every other row met (freq_err_ppm 14.0, spur_dbc at most -68.2, power
1.96 mW). The same bench met every row at ss (5.2 %) and ff (4.1 %).

**Cause.** PHI0, the reference's phase step at the start of the closed loop, is the static phase
error expected at the corner plus the step to be pulled in. tt's PHI0 of 11 ps was set from the
static error of the earlier ring (about 7.2 ps at band 6); on the new ring the loop settled to
12.41 ps, so the step pulled in was -2.26 ps, and the model's largest difference from the
transistors, 0.71 ps, was 31.6 % of it.

**Fix.** tt's PHI0 is 17.9 ps, the measured static error plus 5.5 ps: 0.71 ps would be 13 % of that
step, and at tt's drift of about 0.75 ps a ps of step the locked window's frequency error stays near
50 ppm. Not yet run at that value when this note was written: the CI run of the commit that holds it
is its first. The lasting fix is a PHI0 that does not depend on a run of the same bench: the static
error measured in the bench's own open-loop runs (an estimate from pfd and cp alone was 2 to 6 ps off,
docs/failures/2026-12-20-loop-static-estimate.md).

**Result** (the CI run of ffa4f67, 2026-12-20): the step pulled in 5.12 ps, step_err_pct 19.7 %
(1.3 % of margin), freq_err_ppm 76.0 (the model's drift -5.32 ps against -5.61 measured). The
model's largest difference grew with the step at tt (1.0 ps of 5.1 ps; at ss and ff 0.14 and 0.25
ps), so a larger step does not buy margin there: the model's shape at tt differs from the
transistors' by about a fifth of the step. What to look at next: the model's pump pulse at tt's
static error of 12 ps (its both-on time and the pump's mismatch), which ss (0.4 ps) and ff (-1.8
ps) do not exercise.
