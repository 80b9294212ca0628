# The logic bench's PLL model skipped an fb edge now and then

**Seen:** `signoff sim signoff/guphi.toml logic`, 2026-12-19, first runs: two of the monitor's ten
readings (pairs and lane 0 at tt, 500 MHz, the loop locked) read 20 and 56 counts (0.04 and
0.11 ps at 4 GHz) below the known spacing, beyond the count's quantisation of 18 counts that the
bench computes from the sampling pattern. The model's phase error at the PFD, printed through the
sweep, jumped from 0 to -135 ps and +154 ps at moments in it.

**Cause:** in benches/logic/pll_model.sv, the next fb toggle's time is solved by Newton's method.
When a reference edge ended the step first and the solved crossing lay a hair past it, the step's
exact phase advance could still take phi past the toggle's phase; the next step then moved the
toggle on to the following multiple of N_DIV/2, so fb lost half a cycle and the loop was kicked.
The kicks moved the ring's phase during the readings, and their pump pulses (the step of
Icp x R1 on vc at a fixed ring phase) made the sampling uneven.

**Fix:** a crossing that the step's advance reached is taken at the step's end (never moved on).
After it, every reading of the same run was within 6 counts of the known spacing, and the phase
error stayed at 0.000 ps through the sweep. The logic (rtl/) was not at fault: it counted what the
model gave it.
