# guphi datasheet

guphi: receive clock of a four-lane serial receiver on ASAP7 (predictive 7 nm FinFET models,
BSIM-CMG), pre-layout. A ring PLL at 3.5 to 4.5 GHz from a 437.5 to 562.5 MHz reference (divide by
8), eight phases 45 degrees apart, a current-steering phase interpolator in each of two lanes (128
codes a cycle, 1.95 ps a code at 4 GHz), a phase monitor (matched multiplexer, XOR, sampling flop on
its own free-running ring) that reads phase spacing and interpolator phase, and the control logic
guphi_ctrl (start-up, band search with the pump table, lock and loss of lock, the monitor's sweep,
registers).

Every figure here says where it comes from: **schematic** (transistors, the xschem netlists, not
extracted; wire load `cwire` on every local net), **model** (the phase-domain model fed with block
simulations), **logic** (the RTL in its own benches), or **design check** (a designer's own bench,
not a signoff row). The rows against the specification's limits, with their worst corner, are in
the README's table, made from the CI run it names (`bash .ci/run` on a clean clone of 167379f,
2026-12-21, 12:22 to 13:26 UTC); the figures below name their runs (a deck runs the same every
time, so a run of the same deck gives the CI run's figures).

Corners: tt (0.7 V, 25 C), ss (0.665 V, 100 C, rscale 1.2, cscale 1.1), ff (0.735 V, 0 C, rscale
0.8, cscale 0.9); cwire 0.15 fF on every local net.

## Pins

guphi_top (spice/guphi_top.spice, docs/blocks.md): ref (the reference, rail to rail), en (bias, pump
and ring on), pre (vc held at the mid-window preset), b0..b3 (band), icp0..icp3 (pump code),
l0s0..2 and l0t0..15, l1s0..2 and l1t0..15 (each lane's pair select and leg bits), sa0..sa3 and
sb0..sb3 (the monitor's selects), mon_en (its ring), lane0 and lane1 (the lane clocks, rail to rail
into the load they are rated for: the monitor's tap, one phase_buf input of 14 slvt fins, and the
pin's own wire, all that guphi_top hangs on them; the lane's bench reads every lane figure under
about that, 16 fins and 1 fF: a mon_mux input's stand-in and an nfin 2/2 inverter, benches/pi_mc.tcl.
pi_out's last stage is an slvt inverter of nfin 2, so a receiver buffers a lane clock before its
samplers), mon_q and
mon_clk (the monitor's flop output and clock, to the counter), fb (the divided clock), vc (the
control voltage, for test), vdd, vss. guphi_ctrl (rtl/guphi_ctrl.sv) drives every control pin: its
ports are in docs/blocks.md, its register map and start-up sequence in docs/registers.md.

## Start-up (logic)

Reset, then en and vc_pre high for 192 reference cycles (vc settles onto vc_pre's reference, 0.31
to 0.34 V over the corners), a band search of four (at most five) trials of 16 + 64 cycles with vc
held, the chosen band's pump code from the register table, vc_pre low, and lock declared after six
windows of 32 cycles with the fb count within one of the reference's. In the logic bench's cycle
model of the PLL, lock comes 1.27 us (562.5 MHz), 1.43 us (500 MHz) and 1.63 us (437.5 MHz)
after the release of reset (docs/registers.md). The phase-domain model's lock time, which adds the
loop's pull-in from the preset computed from the measured blocks, is the stretch row lock_time:
2.48 us at tt, 2.79 us at ss, 2.17 us at ff (bench `model`).

The lane clocks are valid while lock is high (docs/registers.md, When the lane clocks are valid):
before lock the lanes follow the ring through the band search's trials, and in the first 8 ns after
en rises a lane's first pulses can be as short as 76.2 ps (ss; the lane section below).

## Oscillator (bench `vco`, schematic)

Ring of four pseudo-differential current-starved stages, 16 bands by switched capacitors (a fixed
5 fF a side and a bank of 2.9, 5.8, 11.6 and 23.2 fF since 2026-12-20: 9 fF and 2.3 fF units
before, docs/failures/2026-12-20-ring-range-headroom.md), with its eight phase buffers, div8 and its
buffer; each phase loaded by one real pi_mux input per lane and one real mon_mux (1101
transistors drawn, 749 in the deck with the cells' identical parallel legs merged, lib/merge.tcl;
the benches' device counts of 2026-12-24). Control voltage over 0.20 to 0.45 V (the charge pump's compliance window: up and down
currents within 10 % of nominal, from benches/cp_window.tcl: 0.12-0.555 V at tt, 0.14-0.485 V at
ss, 0.115-0.605 V at ff, pump code 7). In CI the bench runs four control voltages a band: the
window's ends for the figures and 0.30 and 0.35 V for the band table; `make vco-curves` runs the
five-point curves.

| corner | slowest band, lowest f | fastest band, highest f | least overlap of adjacent bands in 3.5-4.5 GHz | wire doubled (0.30 fF) |
|---|---|---|---|---|
| tt | 2.159 GHz | 8.339 GHz | 52.8 % | 2.136 / 7.824 GHz / 41.2 % |
| ss | 1.449 GHz | 6.111 GHz | 31.8 % | 1.434 / 5.723 GHz / 34.2 % |
| ff | 3.053 GHz | 10.417 GHz | 56.8 % | 3.017 / 9.821 GHz / 53.3 % |

(`signoff sim signoff/guphi.toml vco --corner C`, with `--at cwire=3e-16` for the last column,
2026-12-20, commit 68111db.) The bands cover 3.5 to 4.5 GHz with 20 % overlap for a ring down to
0.736 of the schematic's speed at ss (0.786 with the wire doubled; 0.932 and 0.982 before the change)
and up to 1.146 of it at ff (1.160). The ring's power at 4 GHz: 0.93 mW at tt, 0.61 at ss, 1.25 at
ff (the vco bench's power_mw); band by band at tt it rose by about 2.5 % with the change.

Tuning curves at tt: `docs/plots/vco_tuning_tt.png`, the present ring's 16 bands at five control
voltages (`make vco-curves CORNER=tt`, 2026-12-21, commit aa2d5b4: f_low 2.159 GHz,
f_high 8.339 GHz, overlap 52.2 %, 16.1 CPU minutes; the dashed lines at 3.5 and 4.5 GHz).

## Band table (model, from the vco bench)

One table of pump codes, indexed by band (rtl/band_table.svh, generated by model/band_table.py from
the vco bench's tuning at tt, ss and ff by `make tuning`, 2026-12-20, commit e48b3fb): each band's
code keeps Icp x Kvco, which sets the loop's bandwidth, near the filter's design product
(30 uA x 2 GHz/V) at the corners where the band search uses that band for 3.5 to 4.5 GHz. Codes for
bands 0 to 15: 2, 2, 4, 5, 5, 3, 3, 4, 4, 2, 2, 3, 3, 3, 3, 7. At 4 GHz the search chooses band 7
at tt, band 3 at ss, band 11 at ff (the loop bench's own band search on its deck agrees at tt and
ss: below).

## Closed loop (bench `loop`, schematic)

guphi_top whole: pfd, cp, lpf, vc_pre (off), bias, ring, eight phase buffers, div8, both lanes (both
at code 45: 13 legs on the odd phase, 3 on the even one) and the monitor, idle as in mission mode
(mon_en low, its mux at the park code 4'hF, both outputs low: nothing of it toggles past the mux's
first level). The deck merges each lane's identical DC-coded pi_leg instances and retiming latches in
one state into one with a per-device `m`, the two lanes (one circuit twice over at one code) into
one lane with every device twice over, and each cell's identical parallel legs (lib/merge.tcl): 909
devices in the deck (1076 with the lanes apart, at codes 0 and 45, until 2026-12-20); merged and
unmerged decks agreed within 8.3 fs in every edge over 2 ns at reltol 1e-5 (tt, 2026-12-20), the
pair and the lanes apart within 0.0014 % in supply current and 0.24 ps in edge at the bench's
settings (ss, 2026-12-20; benches/loop.tcl's header gives the checks). The reference is a 500 MHz pulse source with 20 ps edges
through 50 ohm into two transistor inverters. The loop: tri-state PFD with delayed reset (held in
reset while pre is high); charge pump ibias/4 x (1 + code); filter R1 6 kohm in series with C1
30 pF, C2 1.8 pF.

The bench starts the loop at lock (benches/loop.tcl) with no preset of the ring: a band search on the
deck itself (open-loop trials with pre high, vc held by vc_pre at the corner's own preset, each
band's whole count as guphi_ctrl's search would read it, model/search.py's search as built) and
the pump code of the chosen band by its final count from rtl/band_table.svh; a pair of open-loop
runs about vc0 puts 8 fref at vc* (fitted over 2 ns to all eight phases' edges), vc0 placed from
the chosen band's own trial, run again once about vc* when vc* falls more than 12 mV from vc0; the
closed loop starts from the second run's state with vc and C1 at vc*. First 8 reference cycles
with no step read the deck's own static error (E0, fitted with the model's shape); then, from the
same state, the step: the reference placed so that the first cycle's error is 6 ps from E0, on the
side from which the static run came (docs/failures/2026-12-22-loop-static-band.md). The loop
settles for 24 reference cycles (NSETTLE: past the loop's fast complex pair, tau 21.8 / 28.7 ns at
tt / ss, two real poles at ff) and runs a locked window of 40 reference cycles. freq_err_ppm is
printed beside the model's own prediction of the window's drift (model/step.py fed with the Kvco,
Icp and filter of the same bench), and spur_dbc as at most the spectrum's floor where the sideband
is not 10 dB above it (window of 40 reference cycles, Blackman-Harris, drift removed), with vc's
ripple at fref times Kvco as a check.

Runs by hand (`signoff sim signoff/guphi.toml loop --corner C`, and with `--at cwire=3e-16` for
the wire doubled; the tree of f457304, 2026-12-22 12:36-13:06 UTC, the six side by side with the
flow; ff with the wire doubled again on the band table of 31d26b7, 13:37-14:04 UTC, where its band
and count take code 3 in place of 2; the other five's bands and counts take the same codes in that
table, so their decks are the ones CI runs; 957 devices, 156.8 simulated ns a corner):

| corner, wire | band, count, pump code | vc* | Kvco | Icp | E0 / E (ps) | step pulled in | freq_err_ppm (model) | drift over the window (model) | spur_dbc: sideband / floor / vc ripple | power_mw | step_err_pct | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7, 63, 4 | 350.7 mV | 3.52 GHz/V | 18.82 uA | 7.94 / 10.35 | 8.44 ps | 0.79, signed -0.79 (-1.01) | -0.56 ps (-0.55) | -81.6 / -72.8 / -101.5 | 2.065 | 4.64 | 21.8 |
| ss | 3, 64, 5 | 312.4 mV | 3.65 GHz/V | 18.01 uA | 2.96 / 1.03 | 3.85 ps | 16.8 (4.70) | -1.82 ps (-0.76) | -76.0 / -74.2 / -97.1 | 1.489 | 18.48 | 16.0 |
| ff | 11, 66, 3 | 303.2 mV | 3.34 GHz/V | 20.28 uA | -1.36 / -2.11 | 6.85 ps | 13.4 (10.9) | -0.59 ps (-0.47) | -98.4 / -78.7 / -91.7 | 2.809 | 5.31 | 26.3 |
| tt, 0.30 fF | 6, 66, 4 | 294.9 mV | 3.49 GHz/V | 18.84 uA | -1.73 / -3.33 | 7.59 ps | 3.48 (1.36) | 0.05 ps (0.46) | -75.6 / -76.2 / -91.3 | 2.076 | 5.91 | 21.9 |
| ss, 0.30 fF | 3, 61, 5 | 360.3 mV | 3.15 GHz/V | 17.98 uA | 8.98 / 12.10 | 9.25 ps | 3.54 (0.80) | -0.68 ps (-1.04) | -81.6 / -78.1 / -103.0 | 1.584 | 10.02 | 15.2 |
| ff, 0.30 fF | 11, 65, 3 | 323.7 mV | 3.40 GHz/V | 20.27 uA | 2.92 / 2.28 | 5.39 ps | 1.90 (-7.87) | -0.11 ps (0.31) | -85.9 / -81.5 / -89.9 | 2.917 | 4.67 | 22.4 |

At ss the window's drift (-1.82 ps, 16.8 ppm) is the step's tail, not a steady drift: the
transistor trace overshoots E by 1.17 ps at the window's start (cycle 24) and comes down to -0.45
ps by cycle 63, where the model's overshoot is 0.64 ps and its tail 0.14 ps; the difference, 0.5 to
0.7 ps over cycles 8 to 24 and again at the window's end, is also model_step's 18.5 %. The pfd and
pump alone are linear there (benches/pfd_gain.tcl: 0.996 to 1.037 of Icp over -20 to +20 ps, no
dead zone), so the transistor loop's larger overshoot does not come from a detector gain that
falls near E; what makes it is not found (the window of the CI run of f41fca9 read -12 ppm there,
on the table's step of -3.5 ps).
With half the step (LOOP_STEP_AIM=3e-12, a trial knob, tt; `LOOP_TMAX=3.5e-12` as the run at the
bench's 4 ps, 12:55-13:17 UTC, stopped with "timestep too small" at 84.5 ns; 13:20-13:40 UTC): E0 9.15
ps (7.94 at the 4 ps step), E 10.36 ps (10.35), the step pulled in 4.13 ps, freq_err_ppm 2.47
(0.79), step_err_pct 8.24 % (4.64), spur -74.9 dBc (-72.8), power 2.065 mW: no figure moved by
more than its margin; the 4 ps run that stopped read, from the state where it stopped, 4.51 ppm,
8.05 %, E 10.24 ps (void for signoff). E0 itself moved 1.2 ps with the time step.

Before (the CI run of f41fca9, 2026-12-22, the step PHI0 17.9 / -2.3 / 4.5 ps less E from a table
by corner, the band search at VC_MID, one pump code a band): freq_err_ppm 0.23 / 11.3 / 10.6,
static error 10.47 / 0.60 / -2.32 ps, step_err_pct 3.92 / 10.59 / 6.18 %, spur -78.2 / -74.7 / -78.1
dBc, power 2.065 / 1.489 / 2.809 mW, 25.0 / 18.0 / 29.5 CPU minutes (140.8 simulated ns).
In the CI run of 9a31a10 (NSETTLE 4, the window on the step's tail; 100.8 simulated ns):
freq_err_ppm 87.6 / 41.5 / 84.7 (the model 92.4 / 44.1 / 86.7), step_err_pct 3.90 / 7.48 / 6.11,
spur -75.5 / -78.2 / -83.4 dBc, 15.1 / 10.7 / 18.1 CPU minutes. At ss step_err_pct grew to 10.6 %
with the window's cycles: its worst cycle is now cycle 62, where the transistor trace keeps
drifting 0.36 ps under the model's tail (docs/failures/2026-12-22-loop-window-unsettled.md).
In the CI run of
fd12e4b (the taps under the mux alone, 949 devices): freq_err_ppm 77.0 / 41.0 / 83.3, step_err_pct
4.49 / 12.85 / 4.84, power 2.061 / 1.485 / 2.804 mW, CPU 30.1 / 22.5 / 34.9 minutes on a more
crowded machine; the taps' loads hang on the lanes' outputs, not on the phases, and the window
then read the step's tail, which moves with the step control's scatter.
spur_dbc is the bound, the larger of sideband and floor (the sideband within 10 dB of the floor at
every corner); a deck runs the same every time. In the CI run of 8d85bce (the lanes before the duty-cycle loop, no lane taps, 923
devices): freq_err_ppm 79.2 / 46.7 / 84.8, step_err_pct 6.29 / 7.00 / 3.25, power 2.008 / 1.441 /
2.734 mW, CPU 34.5 / 24.9 / 38.7 minutes. In the CI run of 2bf8d32 (lanes apart at codes 0 and 45, 1076 devices, 5 / 5 / 3.2 ps)
freq_err_ppm read 79.0 / 30.8 / 83.8, step_err_pct 5.95 / 12.8 / 6.18, power 2.01 / 1.44 / 2.73 mW,
CPU 53.5 / 33.9 / 58.9 minutes. step_err_pct moves by several points between two decks of the same circuit (19.7 %
at tt in the CI run of ffa4f67, 6.7 % with the legs merged, 5.95 % in that of 2bf8d32, 6.29 % in that of 8d85bce, 4.49 % in that of fd12e4b, 3.90 % in that of 9a31a10, 3.92 % here; ss 5.2, 9.0, 12.8, 7.0, 12.85, 7.48, 10.59 %): the
step control's scatter, 0.1 to 0.2 ps a cycle in the transistor trace against a step of 3 to 7 ps
(docs/failures/2026-12-20-loop-tt-step-size.md); at one 2.5 ps maximum step since 2026-12-23, 1.89 / 5.67 / 4.76 % at tt / ss / ff in the CI run of a5508ad (2026-12-23) and 2.07 / 1.82 / 4.64 % in that of 63ac54f (2026-12-24, mon_mux's own enable lines), with no stop at any corner. Earlier runs (commit d9dbb36, the CI run of ffa4f67) are in
the failure notes docs/failures/2026-12-20-loop-tt-step-size.md and 2026-12-20-loop-spur-floor.md.

At tt a step too small makes the comparison noisy (docs/failures/2026-12-20-loop-tt-step-size.md):
tt's PHI0 was 17.9 ps (the table before 2026-12-22), the measured static error plus 5.5 ps: in the CI run of ffa4f67 step_err_pct read
19.7 % (1.3 % of margin) and freq_err_ppm 76.0, the model's error growing with the step at tt (1.0 ps
of 5.1), where at ss and ff it is 0.1 to 0.25 ps. In that run spur_dbc printed -66.86 dBc, the floor,
while the sideband read -59.69 dBc above it: the bench now prints the larger of the two as the bound
(benches/loop.tcl, after that run).
The rows lock_tt, lock, spur and power take freq_err_ppm, spur_dbc and power_mw (README). The
static phase error at tt is the pfd and pump's own: alone (benches/pfd_gain.tcl, vc at vc*) their
charge a cycle crosses zero with fb 12.17 ps late at tt, 2.50 ps at ss, the switching charge of
the pump's off-side nodes while the PFD's reset keeps both sides on for about 90 ps (tt) to 130 ps
(ss) a cycle; DC mismatch explains 0.24 ps of it. The window's frequency error is what the step leaves after 24 cycles: the fast complex pair has
settled (it held all the drift of the window that began 4 cycles after the step), and the slow
real pole (the filter's zero at 0.88 MHz) leaves 0.5 to 1.1 ps over the window, which the model
predicts within 0.4 ps.
`docs/plots/lock_tt.png`: the closed transistor loop at tt (`signoff sim signoff/guphi.toml loop
--corner tt`, the bench of 595b034 with NSETTLE 24, 2026-12-22, by hand; one point a reference
cycle): fb - ref falls from the 17.59 ps step to 9.4 to 10.1 ps in the locked window (cycles 25 to
64, shaded), under E = 10.47 ps (a fit that includes the slow pole's tail); freq_err_ppm 0.23.
Below it the phase-domain model's cold start at tt at 4 GHz (the model bench of the CI run of
00ff146): start-up on band 8, the band search's trials 8, 4, 6, 7 choosing band 7 as the transistor
bench does, the release at 1.184 us, within 5 ps after 380 cycles, lock at 2.328 us (lock_us, the
worst over the bands, 2.532 us). `make lock` draws it into build/plots/ from the bench's lock.csv
and command.log and a model run folder (LOCK_MODEL, by default make test's).
The idle monitor saves 0.055 mW (1.851 to 1.796 mW, tt, open loop at VC_MID, a design run of
2026-12-20). The spectrum's floor, -68 to -79 dBc, comes from the edges' time-step scatter; vc's
ripple gives -90 to -101 dBc (docs/failures/2026-12-20-loop-spur-floor.md).

step_err_pct compares the phase-domain model (model/step.py, fed with the oscillator gain and pump
current measured in the bench and the filter as drawn) with the transistor loop on its step, over
every cycle of the run, the static error E fitted with the model's shape, as a share of the step
pulled in.

## The phase-domain model (bench `model`)

The bench measures at the corner, through the same netlists: the preset vc_pre holds on the
filter's node (DC, pre high), each band's tuning on a grid of 1/30 V about that preset, extended
as far as the band search as built leaves the band in use, the pump's up and down currents of
each case's code at its own lock vc (DC, the output held),
the PFD's both-on time, n0's capacitance (AC, at its mid-swing point) and then the ring's impulse
sensitivity function from 20 kicks of 2 % of the node's charge swing sized from it, in one
transient, the device noise at 8 bias points of one cycle (`.noise`), and R1's 4kTR. The band
search is modelled as the logic runs it (model/search.py, mirroring rtl/band_search.sv): each
band counts floor or ceil of 64 f_band / f_ref at the corner's own preset, and for every target
over 3.5 to 4.5 GHz each outcome of the search gives a band and final count, so a pump code
(rtl/band_table.svh's three columns by count), a vc where the loop locks and the band's local
slope there (the oscillator gain where the loop really runs, not a secant). In lock the loop's gain
is the current of the wider pump pulse, up's or dn's by the sign of the static error, so each case
is taken with the up and with the down current at its vc and every figure's extreme is over both
(at low vc the down current is up to 4.9 % under the up). Then the model (model/loop.py,
model/noise.py) gives:

| corner | bandwidth, least to greatest (MHz) | peaking, most (dB) | jitter, 10 kHz-200 MHz (ps rms) | ring / R1 / pump / reference (ps) | free-running ring L(1 MHz) | lock time (us) |
|---|---|---|---|---|---|---|
| tt | 6.42 to 13.75 | 1.68 | 1.30 | 1.11 / 0.61 / 0.32 / 0.05 | -89.3 dBc/Hz | 2.56 |
| ss | 6.73 to 13.67 | 1.63 | 1.74 | 1.53 / 0.72 / 0.43 / 0.06 | -86.5 dBc/Hz | 2.87 |
| ff | 6.84 to 13.71 | 1.61 | 1.10 | 0.92 / 0.56 / 0.24 / 0.05 | -91.2 dBc/Hz | 2.21 |

(`signoff sim signoff/guphi.toml model --corner C` by hand on commit 315b2c4, 2026-12-23
11:06-11:14 UTC; 645 devices, 2.3 / 2.5 / 3.6 CPU minutes. With the mean of the two currents at
0.325 V, the same runs read 6.54 to 13.68, 6.85 to 13.57 and 6.90 to 13.63 MHz, peaking 1.66 /
1.61 / 1.61 dB.) The least bandwidth sits at a band's low end, with the down current: tt band 5
at 4.367 GHz (count 67, code 3, vc 0.257 V, local slope 3.18 GHz/V, 14.80 uA against 15.35 up),
ss band 3 at 3.720 GHz (count 68, code 6, vc 0.225 V, 2.41 GHz/V, 20.43 against 21.47 uA), ff
band 10 at 4.182 GHz (count 66, code 2, vc 0.290 V, 3.35 GHz/V, 14.96 against 15.48 uA), each
with R1 x 0.8 and C x 1.1. With the wire doubled: the margins section below. With one pump code a band and the secant over 0.275 to 0.375 V (the
bench before 2026-12-22) the model read 7.41 MHz at least; on each band's local slope that table
gave 5.85 MHz at ss (band 4 at vc 0.405 V, docs/failures/2026-12-22-model-bw-low-ss.md), so the
pump code now follows the chosen band's final count as well (docs/registers.md, BAND_ICP).

Bandwidth and peaking are over every band used and the four extremes of rscale 0.8/1.2 x cscale
0.9/1.1 on the filter. Jitter is an estimate from simulated sensitivities and device noise (no
transient here has noise), at the lock band with the corner's own filter; the reference's phase
noise is assumed -150 dBc/Hz flat (the specification gives none); the divider's and the PFD's own
noise are not in it. Phase noise by source at tt: `docs/plots/phase_noise_tt.png`. The filter was
weighed against a zero nearer the crossover (C1 15 to 20 pF): that settles faster but puts the
worst peaking over the spread above 2 dB (a continuous-time check of the loop equations,
2026-12-19), so the filter stays as drawn.

## Control-voltage preset vc_pre (design check, schematic)

A gated diode stack (pmos_rvt 24 fins over nmos_rvt 64) sets a reference near 0.46 vdd, a keeper
pair holds it when gated off, and when pre is high a transmission gate of lvt devices (48 fins
each) connects it to vc and a second (24 fins each) to the filter's C1 node (vc1), so that C1 is
preset directly, not through R1 (cells/vc_pre.sch; `tclsh benches/vc_pre_check.tcl -corner C`,
2026-12-23, the idle pump, the real filter):

| | tt | ss | ff |
|---|---|---|---|
| reference, pre high (V) | 0.325 | 0.310 | 0.337 |
| supply, pre high / low (uW) | 38.1 / 1.9 | 31.4 / 1.8 | 62.3 / 3.3 |
| worst leakage into vc and vc1, pre low (nA) | -0.089 | -0.253 | -0.125 |
| its static phase error at Icp 15 uA (ps) | -0.012 | -0.034 | -0.017 |
| vc step at turn-off / turn-on (mV) | 0.004 / -0.021 | 0.014 / -0.025 | 0.00003 / -0.024 |
| settling to 5 mV from 0.20 / 0.45 V (ns) | 71 / 66 | 104 / 108 | 45 / 39 |
| from a cold chip (vc = vc1 = 0 V): vc / C1 within 0.5 mV (ns) | 153 / 164 | 234 / 251 | 95 / 101 |

The band search's first count starts 416 ns after pre rises at 500 MHz (369.8 ns at 562.5 MHz);
over the four count windows vc and C1 are within 0.0022 mV of the preset at every corner. Before
C1's switch (2026-12-23, the same bench's cold mode) a cold chip's vc came within 5 mV 526 ns after
pre rose at ss (372 at tt, 246 at ff) and the trials counted at a mean -5.99 / -3.27 / -1.78 / -0.97
mV at ss (docs/failures/2026-12-23-vc-pre-cold-start.md).

Until 2026-12-20 the pump still ran while pre was high, and its current through the switch's 430 to
910 ohm moved the held vc by up to about 27 mV at 30 uA (ss), 2 % of frequency, against the search's
1.6 % a count. The PFD is now held in reset while pre is high (cells/pfd.sch: its reset gate an
AOI21 with pre), so the pump is idle during the band search: up and dn stay under 0.2 mV with pre
high; its pulse at zero phase difference went from 92.29 to 92.76 ps and the pump's gain at +-10 ps
did not move (design runs of 2026-12-20 at tt).

## Logic (benches `logic`, `reset`)

guphi_ctrl in SystemVerilog (rtl/, 12 modules, three clocks: the reference, fb and mon_clk, every
crossing synchronised). Resets: rst_n is an asynchronous reset at the port; every register resets
synchronously from its own domain's copy (no flop with an asynchronous clear: the kit's only one
carries markers of its own under the deck), and every output is forced to its reset value by rst_n
itself through one gate, so the analog side sees known settings while rst_n is low whether or not
the clocks run. rst_n stays low for three clk_ref cycles of a running reference. fb runs only while
the ring does, so the fb domain takes its reset in the first 160 cycles of each power-up wait
(startup_seq's fb_hold) and the watchdog's flag is taken from cycle 168; mon_clk runs only while
mon_en is high, so the sweep resets the monitor's counter domain itself at each start and takes a
count only after its reset answer (docs/registers.md).

The Verilator bench closes the loops around a cycle model of the PLL whose tuning comes from the
vco bench (benches/logic/pll_tuning.svh, generated by model/export_tuning.py): each corner at
437.5, 500 and 562.5 MHz, a loss of lock, the monitor's readings of known spacings, each pair read
both ways, lane codes in mission mode, registers, two calibrations that cannot succeed (both end
flagged), a ring that does not run (latched at its first start, latched at every start, dead, or
latching in the power-up wait or a trial: kicked, then locked or stopped with cal_fail and
ring_dead), a monitor whose clock stops and a sweep after it, cases just inside and just outside each
threshold in the bench's own scripted band_search and lock_detect, a restart while locked, fb
stopping while locked, and the reference stopping while locked (the fb-domain watchdog drops lock
and raises lol 74.6 ns after the last reference edge). Since 2026-12-22 it also runs the sequence
against events before lock (tt, 500 MHz), each case failing on the logic before its mend
(docs/failures/2026-12-22-*.md):

| case | before the mend | now |
|---|---|---|
| the reference stopped 372 ns at 17 times in the power-up wait and the search | lol and ref_loss read 0 afterwards; a stop in a count chose band 4 (count 60, no flag, no lock) or band 9, 5 or 8 | lol and ref_loss latched from the wait's cycle 168 on (a stop before, while the fb domain is held, only lengthens the wait); a search that saw the stop starts again: band 7, count 62 or 63, lock 187 cycles after the loop's release |
| OVERRIDE written during the search or the wait | every trial counted the forced band; band 2 or 0 chosen, no lock | the override takes effect only once the loop is free; every trial counts its own band |
| RESTART during the search | the old search ran on (65 of the wait's 192 cycles on band 8) | the search stops, the wait runs 192 cycles on band 8 |
| the fb domain at a stale state after a reset without fb edges | (a state the old asynchronous reset cleared) | no lol in the wait, nothing latched, band 7, lock |
| the ring latched at its start, or latching in the wait or a trial (2026-12-23) | (the former ring_dead case) fb flat: every trial counted 0, band 0, cal_fail, no lock, nothing left the state | fb seen dead at the wait's cycle 168 or within 36 cycles in a trial; en low 4 cycles (a kick), a whole wait, band 7, lock; a ring that never runs: two kicks, then cal_fail and RING.ring_dead 518 cycles after the release, the sequence stopped |
| MONCFG written mid-sweep | lane 0 read 25725, the mean of two codes, no flag | the write is refused (STATUS.cfg_refused); 32768 |
| the request's 2-bit count come round (mon_clk stopped mid-count, three sweeps timed out) | the count begun 786.6 us earlier taken (pair 0 +655 counts, 1.25 ps) | the three sweeps end with mon_err, the fourth reads right |
| a logic reset mid-count | the old count taken (pair 0 +2034 counts, 3.88 ps) | every count begun at least 66.2 ns after its selects |

The sweep over codes (CTRL.CODES, docs/registers.md) reads the eight pairs, then each chosen lane
at a span of codes (all 128 by default), each code both ways against the ring phase it needs, the
ring's phase change taken out with the same sweep's pairs; each code's deviation from the line
through the lane's first code is handed out as it comes (MONCODE, STATUS.code_ready, CTRL.CODE_ACK;
no store of all readings), and per lane the logic keeps the largest step error and the largest and
least deviation, each with its code (MONX). On the bench's model with known per-code phase errors
every handed-out value read within 8 counts (0.015 ps), and the extremes with their codes (lane 0:
step -1.614 ps at 0x18, deviation +1.501 ps at 0x17 and -2.012 ps at 0x1b). The full sweep of both
lanes' 128 codes is 528 counts, about 18.85 M reference cycles, 37.7 ms at tt and 500 MHz (128
software-driven sweeps: about 183 ms); it adds 236 flops in Yosys. Run: `signoff sim
signoff/guphi.toml logic`, tt, 2026-12-22, on the merged logic of a920ffc: 606 checks, 0 failed,
99.67 % of rtl/'s lines reached, 2.64 CPU minutes. The Icarus reset bench finds every output port
known in reset, 100 and 200 cycles after it with fb running only while en is high and mon_clk only
while mon_en is, and in reset with clk_ref, fb and mon_clk stopped (the logic of 5401e67, whose
reg_rdata had no reset, read it unknown there). BAND reads band 8 in reset and through the power-up
wait (docs/registers.md).

## Routed logic (bench `flow`, the kit's stock OpenROAD flow)

flow/flow.tcl takes guphi_ctrl through OpenROAD-flow-scripts for ASAP7 (slang front end, synthesis
at the slow corner, timing repaired at the slow and fast corners, HOLD_SLACK_MARGIN, a 5 % derate
early and late on cells and nets, the SDC sourced again after the clock tree), then fill, the final
report on the extracted parasitics, the GDS and the kit's KLayout deck as the platform gives it.
The SDC (flow/guphi_ctrl.sdc, ps and fF): clk_ref at 562.5 MHz, fb at 1.302 GHz (the vco bench's
fastest ring at ff over 8), mon_clk at 1.343 GHz (mon_ring at ff); the crossings bounded by
set_max_delay -ignore_clock_latency with their hold checks dropped, as the RTL synchronises them;
port budgets about the clock's mean arrival at the registers; vc_pre's load from the 84 gate fins it
drives; mon_q's window from the transistors (mon_flop's hold latch: -max 158 ps after the rise, -min
0). Settings against the kit's DRC deck (flow/flow.tcl, flow/pdn.tcl, flow/make_tracks.tcl; docs/failures/2026-12-20-flow-drc-markers.md, docs/failures/2026-12-21-flow-v1-diagonal-cuts.md): the kit's cells whose own layout the deck marks are not used (every rising-edge flop, the flop with an asynchronous clear and set, DHL, the tie cells, ICG and the small scan flops), so every register is the falling-edge DFFLQNx1, on an inverted clock where the design's edge is the rising one (the band and pump-code registers on clk_ref's falling edge itself, whose clock pins the SDC's budgets refer to), the logic resets synchronously and makes its own constants; the flow bench fails if the synthesised or the routed netlist holds one of those cells. AND3x1, OR3x1, OAI21x1, AOI21x1, AOI211x1, AO211x2, AO31x2, DFFHQx4 and DFFLQx4 are not used either (markers at the router's pin landings, or of their own), a power grid of one-cut vias stopping at M5 with the rails' V1 cuts 1.08 um apart, a V1 spacing table in the flow's own copy of the technology LEF (27 nm between diagonal cuts, the deck's V1.S.4), one M4 track a cell row and every other M5 track, signals up to M5, pin access computed once, 55 % core utilisation and a placement density of 0.63. The run of 59e27d9 by hand (2026-12-22, `signoff sim signoff/guphi.toml flow`, from RTL, the logic with the sweep over codes): 7780 cells in the flow's synthesis, 960 flip-flops (none marked; 8641 cells routed), 974 um2 placed at 60 % utilisation; worst setup slack 9.18 ps (slow; 198.79 fast), worst hold slack 23.22 ps (fast; 35.81 slow); 0 detailed-route violations (eight passes); **0 DRC markers** (24 in the CI run of 9a31a10, all inside the kit's rising-edge flops, its asynchronous-clear flop and its tie cells; 4 at the top level in a run of 2026-12-22 before AO31x2 was left out); 71.7 CPU minutes (detailed route 35.3, the deck 29.2), against an aim of 20. Registering the code sweep's two longest paths (runs of 6ad43e9 and 9794c22) gave setup 100.41 ps but 66 markers of the deck in the core's top row, at a one-site filler between two port buffers, and was taken out again (docs/failures/2026-12-22-flow-clean-cells.md; signoff/pending, flow_top_row_filler, flow_setup_margin). The CI run of f41fca9 (2026-12-22) gave the same slacks, violations and markers to every digit (71.7 CPU minutes: detailed route 34.3, the deck 30.6; 47.0 minutes of wall). On the logic with the pump code by count (the band table of 31d26b7) the flow from RTL by hand (2026-12-22 13:37-14:15 UTC) gave setup 13.03 ps (slow; 199.20 fast), hold 18.64 ps (fast; 28.79 slow), 0 route violations, 0 markers, 53.6 CPU minutes; with the clock tree to the flops (each domain's root inverter kept one, the hook of 74b68e4, taken out again) setup read -20.26 ps at slow, the leaves' spread 65.55 ps (docs/failures/2026-12-22-flow-clock-inverters.md; signoff/pending, flow_clock_inverters).
docs/plots/flow_routed.png (tools/plot_flow.py, `make flow-plot`) shows the routed block: the die and core outlines, the rows, the cells by kind (flip-flops, the clock tree and the registers' clock inverters, hold, repair and port buffers, logic, taps, decaps, fillers), the M1/M2 rails and M5 stripes with their vias in an inset, and the signal ports by side; its title gives the die's size (44.64 um square) and the utilisation (59.9 %), its footer the run it is drawn from (the CI run of f41fca9).

## Mismatch (benches `ring_mc` and `pi_mc`, schematic)

Both loop over fixed seeds: sample k draws delvtrand of sigma vt_sigma (15 mV) for every transistor
of the deck from seed 1000 + k; sample 0, with no mismatch, is not counted.

**Phase spacing** (bench `ring_mc`): the vco bench's deck (ring, eight phase buffers, div8, two real
pi_mux and one real mon_mux as the phases' loads, 1101 transistors, unmerged: mismatch on each) at the band of 4 GHz, each
sample's control voltage set so that ph0 runs within 0.5 % of 4 GHz; spacing error = largest
|t(k+1) - t(k) - T/8| over the eight buffered phases. 30 samples a corner, two workers.

| corner | worst spacing error (limit 3 ps) | worst sample, pair | rms over samples and pairs | no mismatch | CPU minutes |
|---|---|---|---|---|---|
| tt | 1.89 ps | 6, ph0 to ph1 | 0.70 ps | | 13.6 |
| ss | 2.50 ps | 6, ph0 to ph1 | 0.75 ps | 0.14 ps | 12.9 |
| ff | 2.09 ps | 9, ph6 to ph7 | 0.72 ps | 0.07 ps | 15.0 |

(`signoff sim signoff/guphi.toml ring_mc --corner C`, the ring of 2026-12-20, 2026-12-20: tt on
commit 68111db, ss and ff on d9dbb36 with one worker; the bands at 4 GHz are 7, 3 and 11.) At ff
runs that stop at the 3.9 ps step run again at 1.95 ps; a check against a 1 ps step read the ff
figure of the earlier ring 0.3 ps high (docs/failures/2026-12-19-ring-mc-ff-timestep.md).

**Interpolator linearity** (bench `pi_mc`): one lane (pi_mux, pi_pulse, 19 pi_ret, 16 pi_leg,
pi_out: 584 transistors) driven by eight ideal 4 GHz phases with ring-like edges (a tanh of a sine,
17 mV/ps at vdd/2) through the transistor phase buffers, its ibn from the transistor bias cell
(whose other outputs feed diode stand-ins), the other lane's and the monitor's inputs as stand-in
loads, mismatch on every device (823 transistors in the deck); each code line driven by a source
with 20 ps edges behind 1 kohm, changed 190 ps before the previous output edge, the lane's retiming
latches deciding when it lands. Since 2026-12-22 the codes go both ways: after 10 ns of settling,
one code a cycle up (0..127, then 0) and down (127..0), each code either side of a segment boundary
held two cycles, so that every boundary is read between two held codes whichever way it is crossed;
then 0, 127 and 0 held 8 cycles each, the pace at which guphi_ctrl moves a lane's code (one step a
reference cycle toward the code written, never a jump: docs/registers.md, Lane codes). Each
direction's INL (its own minimax offset) and DNL are taken on their own and the rows read the worse
(before 2026-12-22: the ramp up alone, each segment's first code held, then a jump 0 -> 50). Every
window must hold one rising edge, a high pulse and the low pulse before it of at least 0.4 T, or the
sample fails as a circuit, with its seed and code. The rows read the static figures (the held codes'
second windows); the once-a-cycle figures stand beside them. Maximum step 2.5 ps.

The lane since 2026-12-20: pi_out has two resistor-loaded differential stages before the slicer
(gain 43 / 23 / 48 at tt / ss / ff to the slicer's input, against about 1.2 before); each pi_leg
steers make-before-break both ways (two cross-coupled NAND2); pi_mux selects an even-phase and an
odd-phase path (104 transistors, 182 before), so that a segment boundary moves one leg, as any step
does, and changes only the select of the path that then carries no leg (the select pins are the
segment's Gray code, the leg pins inverted in odd segments: rtl/guphi_pkg.sv lane_sel, lane_legs);
every code pin passes a static latch (pi_ret) that opens for about 24 ps on a pulse that pi_pulse
makes from the rising edge of the earlier complement phase (ph[s+4], at ph[s]'s fall; since
2026-12-22, before from ph[s]'s rise) and four delay stages, so the code lands at the mixer's
switches 82 to 93 ps after ph[s]'s fall at tt (110 to 124 at ss, 66 to 75 at ff), against the window
in which ph[s-1] to ph[s+2] are all low at the gate nets: inside it at tt, 9.7 ps early at ff and
8.4 ps late at ss (pi_pulse's header, Timing). With the pulse from ph[s]'s rise a downward boundary
at ss stepped up to 1.82 LSB once a cycle (seed 1027; the failure note "A downward segment boundary
lands in a falling edge at ss"), which the ramp up never showed. Since 2026-12-21 pi_out also holds
a duty-cycle loop: the slicer's gates AC-coupled from stage 2, one of them biased from an
integrating transconductor that compares out's mean with its complement's, so that the offset of
the whole chain (both stages, the slicer and the inverters) leaves out's duty at 50 %; since
2026-12-22 its own offset is halved (28 transistors: the pair eight a side, the mirror four a side
on 5 kohm source resistors; duty sigma 0.87 % at ss against 1.75 %, pi_out's header;
docs/failures/2026-12-22-pi-dcc-mirror-offset.md), and it settles within 9.3 ns from its start
state, so pi_mc settles 10 ns. docs/failures/2026-12-20-pi-slicer.md, 2026-12-20-pi-segment-boundary.md,
2026-12-20-pi-ff-boundary-pulse.md, 2026-12-20-pi-retime-latch.md, 2026-12-20-pi-ss-sweep.md,
2026-12-21-pi-dcc-loop-speed.md. The lane alone does not take a raw jump cleanly (pi_mc's
design-aid mode, `-codes 0,1,2 -jump 64,64,0,0,50,50,0,0`, nominal, 2026-12-22: least high / low
pulse 51.4 / 88.7 ps at tt, 92.4 / 123.3 at ss, 47.7 / 32.2 at ff, under 0.4 T), which is why the
logic slews.

**Both ways, 30 samples a corner** (`make pi-mc-sweep CORNER=C PI_MC_WORKERS=8`, seeds 1001 to
1030, on the lane as it stands: ss 2026-12-22 20:03-20:44 UTC beside a monitor run; tt 2026-12-22
23:37 to 2026-12-23 00:25 UTC and ff 00:25-01:16 UTC, each beside design-aid runs and, for ff, the
flow from RTL, so their CPU minutes are of a loaded machine). The ss run stopped after all 30 runs
had ended, on a slip of the bench's own in reading a raw jump (a variable read after it was unset,
on a path that signoff's first runs of it had not reached); with that mended, its runs were
measured by the bench's own code with reuse (pi_mc::main, every deck checked equal to the one the
bench writes, 20:49 UTC; measured again with the bench's sample measurement in its own proc,
2026-12-22 23:40 UTC: the same figures to every digit). tt and ff ran through:

| corner | samples | INL static (once a cycle), limit 4 ps | DNL static (once a cycle), limit 1 LSB | INL up / down | DNL up / down | least high / low pulse | DNL at the logic's pace | latency | lane power | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 1.68 ps, sample 29, down (1.68) | 0.61 LSB, sample 17 (0.53) | 1.62 / 1.68 ps | 0.61 / 0.48 LSB | 119.2 / 119.2 ps | 0.19 LSB | 229.2 to 235.9 ps | 0.501 mW | 308.1 |
| ss | 30 | 2.15 ps, sample 27, up (2.15) | 0.63 LSB, sample 26 (1.00, sample 9: 0 -> 127, its first cycle) | 2.15 / 1.89 ps | 0.60 / 0.63 LSB | 117.6 / 116.7 ps | 0.29 LSB | 256.2 to 264.7 ps | 0.375 mW | 267.6 |
| ff | 30 | 1.72 ps, sample 14, up (1.67) | 0.54 LSB, sample 17 (0.53) | 1.72 / 1.52 ps | 0.54 / 0.53 LSB | 119.8 / 119.6 ps | 0.29 LSB | 207.2 to 212.5 ps | 0.693 mW | 321.4 |

No circuit failure at any corner: every window of every sample held one rising edge with high and
low pulses of at least 116.7 ps (0.47 T). The rows read the static figures, met at every corner
with 46 % (INL) and 37 % (DNL) of margin at the worst; once a cycle the step 0 -> 127 of sample 9 at
ss read 1.0005 LSB in its first cycle (0.59 static), the late end of the retiming at ss
(signoff/pending, pi_retime_window). On the lane before, the ramp up alone (2026-12-21, below): tt
1.40 ps and 0.57 LSB, ss 2.14 ps and 0.70 LSB, ff 1.46 ps and 0.49 LSB. The plots
docs/plots/pi_inl_dnl_tt.png, _ss.png and _ff.png are the worst sample of each (`make pi-plot`).

Before 2026-12-22 (the ramp up alone, the pulse from ph[s]'s rise, the loop before its offset was
halved):

| corner | samples | INL static (once a cycle), limit 4 ps | DNL static (once a cycle), limit 1 LSB | least high pulse (the jump's window) | lane power | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 4 | 1.34 ps (1.23) | 0.41 LSB (0.32) | 121.6 ps (126.0) | 0.501 mW | 22.6 |
| ss | 4 | 1.67 ps (1.67) | 0.53 LSB (0.45) | 119.8 ps (121.5) | 0.376 mW | 21.6 |
| ff | 4 | 1.28 ps (1.27) | 0.33 LSB (0.33) | 121.7 ps (129.4) | 0.693 mW | 23.2 |

(The CI run of 9a31a10, 2026-12-22: `signoff sim signoff/guphi.toml pi_mc --corner C` as signoff
runs it; the same figures as in the CI run of fd12e4b, whose 33.4 to 34.8 CPU minutes were spent on
a more crowded machine.) Before the duty-cycle loop and the retiming from the earlier phase (the CI run of
167379f, the lane of 7ed9015): tt 1.55 ps and 0.41 LSB, ss 2.47 ps and 0.59 LSB, ff 1.37 ps and
0.32 LSB, least high pulse 116.2 / 109.8 / 119.4 ps, lane power 0.508 / 0.377 / 0.704 mW. With the
wire doubled on the lane as it stands (4 samples a corner both ways, `PI_MC_WORKERS=4 signoff sim
signoff/guphi.toml pi_mc --corner C --at cwire=3e-16`, 2026-12-23 01:19-01:39 UTC): INL 1.39 / 2.13
/ 1.39 ps and DNL 0.41 / 0.87 / 0.39 LSB at tt / ss / ff (ss: the step 0 -> 127 down, 13 % of
margin), least pulse 115.4 ps, no circuit failure; once a cycle 0.58 / 1.17 / 0.39 LSB (ss: the
downward boundaries in their first cycle). What is left: with the pulse from
ph[s]'s fall the code lands 8.4 ps after the all-low window at ss, a one-cycle step of about +0.4
LSB at a downward boundary (signoff/pending, pi_retime_window); guphi_ctrl's code changes at the
lane pins at a fixed place in the ring's cycle, which meets the pulse of segments 1 to 3 at tt, 4 to
7 at ss and 0 and 1 at ff (docs/registers.md, When a lane's code changes at the lane pins); since
2026-12-23 the logic changes one pin a cycle, a boundary's leg and select a cycle apart through a
middle state that is the boundary code at the output, so a latch taking a pin old or new gives the
code before or after at every step (the select and leg taken apart, one code beyond for one cycle,
can no longer happen); a pin taken late inside the pulse is not simulated, as pi_mc changes its code
outside the pulse (signoff/pending, pi_code_source_phase); with its phases stopped the lane's
duty-cycle loop keeps out toggling, so the first pulse after they return is bounded by chance, and
after en rises a low pulse of 76.2 ps comes at ss; both happen only before lock (below:
pi_dcc_stopped_phases). A sample costs about 8 to 9 CPU minutes both ways, so CI
runs 4 a corner.

**The lane with its phases stopped** (`make pi-dcc-stop CORNER=C`, a design aid, on the loop
before its offset was halved:
benches/pi_dcc_stop.tcl on pi_mc's deck, nominal devices, code 0, the eight phases held for 20 ns at
the rail each was heading for, or all low as a cut supply leaves them, then restarted at their
phase; 2026-12-21 23:22 to 2026-12-22 00:09 UTC):

| corner | out's rising edges in the stop | vc in the stop (running) | least pulse after the restart | edge within 0.5 ps | duty within 1 % of 50 % |
|---|---|---|---|---|---|
| tt | 9 to 10 | 0.368 to 0.609 V (0.498) | 50.3 ps | 3.9 to 4.9 ns | 5.9 to 6.4 ns |
| ss | 7 | 0.367 to 0.574 V (0.491) | 75.5 ps | 6.2 to 7.7 ns | 6.7 to 10.2 ns |
| ff | 12 to 13 | 0.377 to 0.643 V (0.507) | 112.0 ps | 2.9 to 3.1 ns | 2.1 to 3.4 ns |
| ss, seed 1027 | 7 | 0.320 to 0.545 V (0.444) | 93.4 ps | 5.7 to 7.7 ns | never (settles at 51.8 %); within 1 % of its own duty after 4.9 to 5.2 ns |

With the phases stopped the duty-cycle loop runs as a relaxation oscillator and keeps out toggling,
its edges unrelated to the restart, so the first pulse after it is not bounded: under 0.4 T at tt
and ss, and at tt 50.3 to 135.9 ps over stops of 80 to 86 periods. The lane clock is at its phase
and duty about 10 ns after its phases return. Not mended: holding the integrator while the phases
are absent, or gating out until the lane has recovered, is a circuit change
(docs/failures/2026-12-21-pi-dcc-stopped-phases.md; signoff/pending, pi_dcc_stopped_phases). Not
simulated: the lane with en low (its tail current off), other codes, the wire doubled.

On the loop of 2026-12-22 (its offset halved; `make pi-dcc-stop` with `-settle 10e-9 -recover
16e-9`, nominal, code 0, and ss seed 1027, 19:51-20:02 UTC; the figures in pi_out's header): least
high / low pulse after the restart 126.0 / 91.4 ps at tt held, 110.6 / 123.7 at tt low, 100.3 /
121.1 at ss low, 99.1 / 121.5 at ss low seed 1027, 121.3 / 108.0 at ff held, 114.7 / 123.4 at ff
low: under 0.4 T (100 ps) at tt held (a low pulse of 91.4 ps) and at ss seed 1027 (a high pulse of
99.1 ps), back within 0.5 ps and 1 % in 2.6 to 7.2 ns; the loop still oscillates in the
stop (8 / 6 / 11 to 12 rising edges at tt / ss / ff), so these pulses are where its edges happened to
fall, not a bound (ss held not run). en low for 4 ns with the phases running (a scratch deck of
pi_mc's writer, tt, ss and ss seed 1027): least high pulse 114.5 / 103.0 / 101.4 ps (85.8 ps at ss
seed 1027 on the loop before), the edge -14.9 to +12.1 ps off at ss and back within 2 ps in 4.0 to
4.5 ns (before: +22.4 ps, not within 2 ps 6.2 ns later); that deck did not read the low pulses.

The en restart as the bench's mode en (`make pi-dcc-stop CORNER=C PI_DCC_STOP_ARGS="-modes en -stop
16 -settle 10e-9 -recover 16e-9"`, en low 4 ns from a source behind 1 kohm with the phases running,
code 0; 2026-12-22 23:43 to 2026-12-23 00:01 UTC; docs/failures/2026-12-22-pi-en-restart-low-pulse.md):

| corner | devices | en against ph0 | least high / low pulse after en rises | back within 0.5 ps and 1 % |
|---|---|---|---|---|
| tt | nominal | 0.1 T | 114.8 / 114.9 ps | 5.5 ns |
| ss | nominal | 0.1, 0.35, 0.6, 0.85 T | 101.7 to 102.9 / **76.2**, 102.8, 101.3, **94.3** ps | 7.6 to 7.7 ns |
| ss | seed 1027 | 0.1 T | 101.2 / **79.1** ps | 7.7 ns |
| ff | nominal | 0.1 T | 118.3 / 121.8 ps | 5.2 ns |

With the phases held at their rails at ss (nominal, 2026-12-23 00:01 UTC, not run before): least
low pulse 54.6 ps, back in 5.4 ns. The lane's answer to a stop or to en is not mended (the hold of
the integrator is not built: signoff/pending, pi_dcc_stopped_phases). What bounds it is when it can
happen: en is low only in reset and in a kick (KICK_CYCLES with the ring not running, in the
power-up wait or the band search, never while the loop is free), the phases stop only with the
ring's supply or bias off, and a lane clock is valid only while lock is high, which comes at the
earliest 715 reference cycles (1.27 us at 562.5 MHz) after reset or a kick's end, over 160 times the
lane's 7.7 ns (docs/registers.md, When the lane clocks are valid).

**30 samples a corner on the lane before, the ramp up alone** (`make pi-mc-sweep CORNER=C`: `PI_MC_SAMPLES=30 signoff sim
signoff/guphi.toml pi_mc --corner C`, seeds 1001 to 1030), on the lane with the duty-cycle loop and
the retiming from the earlier phase (the cells of commit 90c7bf7; pi_mc as at 5fe0389), 2026-12-21
(ss and ff before CI beside the loop bench's and the monitor's runs, tt after CI):

| corner | run | INL static (once a cycle), limit 4 ps | DNL static (once a cycle), limit 1 LSB | least high pulse (the jump's window) | latency | lane power | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | PI_MC_WORKERS=8, 20:50-21:10 UTC (after CI, the machine otherwise idle) | 1.40 ps, sample 27 (1.40); samples 0.60 to 1.40 | 0.57 LSB, sample 9 (0.50) | 117.3 ps (120.1) | 226.5 to 238.3 ps | 0.497 mW | 135.7 |
| ss | PI_MC_WORKERS=6, 18:02-19:06 UTC | 2.14 ps, sample 27 (2.14); samples 0.81 to 2.14 | 0.70 LSB, sample 6 (0.60) | 115.6 ps (115.6) | 254.0 to 267.2 ps | 0.373 mW | 230.1 |
| ff | PI_MC_WORKERS=8, 19:06-19:47 UTC | 1.46 ps, sample 14 (1.44); samples 0.74 to 1.46 | 0.49 LSB, sample 28 (0.48) | 117.6 ps (124.7) | 204.8 to 215.1 ps | 0.687 mW | 206.3 |

All three met, no circuit failure (the plots now show the sweeps both ways above). The CPU minutes depend on the load: tt ran alone, ss and ff beside other simulations.

Before the duty-cycle loop (the lane of commit 8d85bce; docs/failures/2026-12-20-pi-ss-sweep.md):
at ss 7 of 30 samples failed as circuits (a high pulse of 92.0 to 100.0 ps, under 0.4 T) and sample
17 read DNL 1.075 LSB and INL 3.79 ps (278.2 CPU minutes, 2026-12-20); at tt 30 samples met (INL
2.04 ps, DNL 0.62 LSB, least high pulse 104.2 ps, 2026-12-20); at ff 30 samples met (INL 1.98 ps,
DNL 0.49 LSB, least high pulse 111.3 ps, 2026-12-21, commit 1bb6174). The samples' draws differ
between the two lanes: the device walk holds 24 more transistors.

## Phase monitor (bench `monitor`, schematic and model)

mon_mux, mon_xor, mon_flop and mon_ring as transistors, and since 2026-12-21 a phase_buf tap on each
lane's way into mon_mux under a phase's load (two dummy pi_mux inputs beside the mux input), so that a
lane meets the multiplexer with a phase's edge (spice/monitor.spice, 459 transistors). Each of
mon_mux's ten inputs has its level-1 enables on two lines of its own, so that no input's edges reach
another's path through a shared select line: the lanes sit at their mission codes while the sweep
reads the ring pairs, and with the lines shared a lane's edge 10 ps before a read phase's moved a
ring pair by up to 0.59 ps at ss (docs/failures/2026-12-24-mon-mux-shared-enable.md).
mon_flop is a StrongARM sense amplifier with matched output inverters and, since 2026-12-20, a hold
latch after them (37 transistors; 23 without it): a transmission gate open while mon_clk is high
and a clocked inverter holding while it is low, on a local clock of two inverters, so q takes each
decision shortly after mon_clk rises and holds it until shortly after the next rise, whatever the
sense amplifier does after mon_clk falls. mon_count takes q on mon_clk's falling edge, so the
capture no longer races q's return to 0 (docs/failures/2026-12-20-mon-q-capture-race.md). q's window
in transistors (benches/monitor.tcl, part qwin, 2026-12-20; far arrivals): stable from 431 / 663 /
291 ps before the falling edge to 598 / 915 / 410 ps after it at tt / ss / ff; the flow's SDC states
it (mon_q -max 158 ps after the rise, -min 0). The latch leaves the flop's memory of its last
decision at 0.005 / 0.012 / 0.008 ps (tt / ss / ff) and f_mon unchanged. mon_mux parks both outputs
low at the select code 4'hF, which guphi_ctrl's sweep drives whenever no sweep runs; the sweep reads
each pair both ways and stores the mean, and since 2026-12-21 reads each lane against two ring
phases half a period apart, r0 (the one it leads nearest T/4) and r0 + 4, and keeps (R0 + T/2 -
R1) / 2, so that the two references' multiplexer paths average (over all four valid references
the lanes read no better: docs/failures/2026-12-21-mon-lane-four-refs.md). That is the mean of the
lane's two edges (MONLANE): the XOR's duty cannot tell a rising edge that moves from one that
stays. So the sweep also reads r0, r0 + 4 and the lane each against a parked path (mon_mux's code
15 on the other select: the XOR gives the input itself, a count of its high time), each both ways,
and gives the lane's sampling (rising) edge, MONEDGE = MONLANE + SL - (S0 + S4) / 2: its rising
edge's lead on the mean of its references' rising edges, the path's and the flop's distortion of a
lone pulse cancelling between the three (18 readings a sweep, 12 before). Each count also counts
the reference cycles of its 2^16 samples, and a reading whose ratio lies near 4096 p/q (q <= 12) is
flagged in MONNEAR (docs/registers.md).

**The row's bench** (benches/monitor_spec.tcl): the real lane (spice/lane.spice with its bias cell)
at eight known codes, eight unequal phase spacings, 8 seeded mismatch samples (seeds 3001 to 3008)
on every device, its phases each through phase_buf under two lanes' pi_mux inputs and the mux, each
pair both ways, the flop's four thresholds found by bisection with the previous decision forced,
the count model deciding each sample on the thresholds after its previous decision, over f_mon
swept +-3 % about its own (61 points) and at the exact ratios p/q in that span, readings that the
logic's ratio check flags left out; every deck but park's from zero (uic), the lane decks with
their retiming latches and pi_out's duty-cycle loop set at the sample's code, run in for 6 ns; each
lane read against r0 and r0 + 4 and against the parked path as the logic reads it, the row over
both of a lane's readings, its edge and its mean. Each sample's eight ring pairs are read twice:
with both lanes' stand-ins at the sample's code phase (deck s), and with them placed against the
pair that deck s reads worst (deck p): lane 0's tap edge 10 ps before an edge of the pair's even
phase, lane 1's before its odd phase's, each in the sense that pushes the pair's error further.
On the mux with its own enable lines (by hand, `signoff sim signoff/guphi.toml monitor --corner C`,
2026-12-24 01:00-01:43 UTC, the three corners side by side beside other benches):

| corner | err_ps (limit 1.5 ps) | ring pairs: deck s / deck p | lanes: edge (mean) | at its own f_mon | f_mon | running / parked power | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 0.830 ps | 0.591 / 0.572 ps | 0.830 ps (0.596) | 0.772 ps | 0.919 GHz | 113 / 50 uW | 53.6 |
| ss | 0.941 ps | 0.810 / 0.799 ps | 0.901 ps (0.941) | 0.890 ps | 0.601 GHz | 97 / 47 uW | 52.7 |
| ff | 0.665 ps | 0.478 / 0.529 ps | 0.665 ps (0.430) | 0.584 ps | 1.343 GHz | 143 / 60 uW | 54.5 |

Met at every corner; the worst at every corner is a lane (lane 1 at code 27, sample 6, at tt and ff;
lane 1 at code 111, sample 8, at ss). With the enable lines shared, deck p read 1.527 ps at ss
(sample 1, ph5-ph6; 0.758 ps in its deck s): the row missed. The CPU minutes are of runs beside
other simulations (34 at ss alone on 8 cores before the mend). With the wire doubled (`--at
cwire=3e-16`, by hand, 2026-12-24, one corner at a time): 0.901 / 1.432 / 0.679 ps, met, 4.5 % of
margin at ss (lane 1 at code 120's mean, sample 4), the placed ring pairs 0.844 / 1.262 / 0.655 ps
(signoff/pending, wire_doubled_margins). The count
alone, on a fine sweep of 1201 frequencies with ideal pulses, errs by more than the row at ratios
of q >= 13 between the points the row reads, and that figure hangs on f_mon to the ppm
(signoff/pending, monitor_ring_ratio).

**The nominal bench** (benches/monitor.tcl, `make mon-nominal`; a design aid, the row's bench
until 2026-12-20): stand-in lane pulses, nominal devices, f_mon at its own value; err_ps 0.168 /
0.407 / 0.188 ps at tt / ss / ff with the hold latch (2026-12-20; 0.183 / 0.416 / 0.195 before it).

## Planted faults (signoff's faults check)

Each a slip a designer could make, a patch in tests/faults/ that signoff applies to a copy of the
project and its build (signoff/guphi.toml's `[[fault]]` entries); the product holds no switch for
any of them.

| fault | the slip | caught by | shown by (2026-12-20 unless dated) |
|---|---|---|---|
| lpf_r1_halved | R1 of the loop filter 3 kohm x rscale, half its 6 kohm (cells/lpf.sch) | bw_low (model) | bw_min_mhz 4.490 / 4.504 / 4.408 MHz at tt / ss / ff, against 6 (`signoff sim ... model` on a patched copy) |
| cp_pmos_diode_half | the pump's PMOS diode stack at nfin 8, half its 16 (cells/cp.sch): the up current doubles | bw_high (model) | bw_max_mhz 16.90 / 16.80 / 17.91 MHz, against 15 |
| lock_detect_unsigned | lock_detect's drift taken unsigned, clamped at 0 (rtl/lock_detect.sv) | logic | 5 of 606 checks fail (detect_slip -3, slip 4 and its relock, fb_stop, fail_high; a patched copy of 557c03d, 2026-12-22) |
| band_search_tol_inclusive | band_search's calibration tolerance taken inclusive, `>=` for `>` (rtl/band_search.sv): a band 5 counts from 64 reads as a failed calibration | logic | 2 of 606 checks fail, search_tol_in_fast (count 69) and search_tol_in_slow (count 59), each "fail 1, want 0" (`signoff sim signoff/guphi.toml logic` on a patched copy of 557c03d, 2026-12-22) |
| lane_slew_jump | lane_slew takes the code written in one step (rtl/lane_slew.sv): a write of many codes reaches the lane's pins as one jump, which makes a runt | logic | 12 checks fail (slew_tie arrives at cycle 1, not 68; pin changes of more than one pin; a patched copy, `signoff sim signoff/guphi.toml logic`, 2026-12-23; 10 on 7218695, 2026-12-22) |
| lane_slew_boundary_together | lane_slew crosses a segment boundary in one step, its select and leg pins in one cycle (rtl/lane_slew.sv), where latches taking them apart would show a code one beyond | logic | 11 checks fail (the lanes case, every slew case's steps and arrivals, the watch's pin rule; a patched copy, 2026-12-23) |
| m2_sliver | a 10 nm M2 sliver on a net of its own after routing, through the flow's post-fill hook (flow/post_fill.tcl) | flow_drc | an entry since 2026-12-22, once flow_drc passes without it: on the copy of the project and its build only fill, the final report, the GDS and the deck run again; drc_violations 0 -> 1 in the CI run of f41fca9 (1497 s; 100 -> 101, M2.W.1, on the build of 2026-12-20, a copy) |
| mon_count_unpipelined (not an entry) | mon_count's count of ones as one 17-bit counter from q_n, without its registered stage and carries (rtl/mon_count.sv) | flow_setup | no part of the specification's four (the layout's fault takes its place in the check): `make fault-flow-setup` on a copy of the tree of 59e27d9 (2026-12-22 03:55-04:37 UTC, the flow from RTL): setup_slack_ps -497.51 at slow, -36.65 at fast; hold, route and DRC met; 59.7 CPU minutes; the logic bench passes it |

## Margins with the wire load doubled

docs/margins.md (generated by tools/margins.tcl) holds every row's limit, figure and margin with the
wire load as specified (0.15 fF, the CI run of 8d85bce) and doubled (0.30 fF), the corner where each
is worst, and the bands' range headroom. The 0.30 fF runs: `signoff sim signoff/guphi.toml BENCH
--corner C --at cwire=3e-16 -j 1 --out build/margins/BENCH_C` (make margins' lines, run by hand),
every bench at every corner as commit 8d85bce runs it, 2026-12-20 13:29-17:36 UTC (the loop at ff
run again after CI), beside other simulations. 16 of the 18 ran to their end. What they show:

- Range: vco_low 3.02 GHz at ff (13.8 %), vco_high 5.72 GHz at ss (27.2 %), overlap 34.2 % at ss;
  the bands hold 3.5 to 4.5 GHz with 20 % overlap for a ring from 0.786 (ss) to 1.160 (ff) of the
  schematic's speed with the wire doubled (0.736 to 1.147 as specified).
- pi_mc (4 samples): INL 3.17 ps and DNL 0.915 LSB at ss (8.5 % of margin, under 10 %); tt and ff
  1.67 / 1.41 ps and 0.41 / 0.39 LSB.
- ring_mc: spacing 2.53 ps at ss (15.6 %). monitor: docs/margins.md's 1.18 ps at ss (21.0 %) is of the
  nominal bench; the row's bench with the wire doubled (`MON_SPEC_WORKERS=2 signoff sim
  signoff/guphi.toml monitor --corner C --at cwire=3e-16`, by hand on the tree of 53b2c2f,
  2026-12-21 23:14-23:30 UTC: the lanes' sampling edges read, the taps under a phase's load, the
  phases through phase_buf) reads 0.970 ps at tt, 1.380 ps at ss and 0.854 ps at ff: met, 8 % of
  margin at ss (under 10 %, no failure note yet); on commit f42d823 (before those) 1.565, 2.487 and
  0.999 ps, missed at tt and ss; with deck p on mon_mux's own enable lines (`MON_SPEC_WORKERS=8
  signoff sim ... --at cwire=3e-16`, 2026-12-24 01:49-02:09 UTC) 0.901 / 1.432 / 0.679 ps, 4.5 % of
  margin at ss (signoff/pending, wire_doubled_margins).
- model and loop, run again with the wire doubled on the present design (by hand, 2026-12-22, not
  through make margins, so docs/margins.md does not show them): the model (`signoff sim
  signoff/guphi.toml model --corner C --at cwire=3e-16`, the band table of 31d26b7) bw_min 6.472 /
  6.534 / 6.728 MHz, bw_max 13.269 / 13.004 / 13.350 MHz, peaking 1.675 / 1.664 / 1.633 dB, jitter
  1.328 / 1.727 / 1.228 ps, lock_us 2.526 / 2.920 / 2.184 at tt / ss / ff: met (on the table from
  the specified load alone, before, ss read bw_min 3.497 MHz and peaking 2.577 dB: band 1, used
  there only, at code 2); with each case's pump currents at its lock vc, both taken (commit
  315b2c4, 2026-12-23 11:10-11:24 UTC) bw_min 6.352 / 6.359 / 6.712 MHz, bw_max 13.333 / 13.161 /
  13.434 MHz, peaking 1.696 / 1.694 / 1.635 dB, jitter 1.334 / 1.727 / 1.234 ps, lock_us 2.526 /
  2.922 / 2.188: met, bw_low with 5.9 and 6.0 % of margin at tt and ss; the loop (the table above): freq_err_ppm 3.48 / 3.54 / 1.90,
  step_err_pct 5.91 / 10.02 / 4.67 %, spur at most -75.6 / -78.1 / -81.5 dBc: lock met at
  every corner with the wire doubled. Before: tt 289 ppm from the table's step (41.0 ppm in the
  settled window), ss 195 ppm, ff 21.9 ppm, and no model figure at ss.

Margins under 10 % at 0.15 fF: the stretch row lock_time 4.9 % at ss
(docs/failures/2026-12-19-model-bw-lock-time-margin.md) and ring_samples 0 % (the count itself, 30
of 30); at 0.30 fF pi_dnl 8.5 % at ss, ring_samples, and the monitor 4.5 % at ss (by hand, 2026-12-24, not in docs/margins.md), and
bw_low 5.9 / 6.0 % at tt / ss and lock_time 2.6 % at ss (the model by hand, 2026-12-23, above).

## Not met, not built

- **pi_samples**: 4 samples a corner in CI, not 30: a sample both ways costs 8.9 to 10.7 CPU
  minutes, 30 cost 268 to 321 CPU minutes a corner. On the lane as it stands 30 samples both ways
  meet at every corner (`make pi-mc-sweep`, 2026-12-22/23): INL 1.68 / 2.15 / 1.72 ps and DNL 0.61 /
  0.63 / 0.54 LSB at tt / ss / ff, least pulse 116.7 ps, no circuit failure (above). Before the
  duty-cycle loop the ss run failed (7 circuit failures, a DNL of 1.075 LSB:
  docs/failures/2026-12-20-pi-ss-sweep.md).
- **The lane's stop and en restart**: after its phases stop or en rises the lane's first pulses
  are as short as 54.6 ps (ss, phases held) and 76.2 ps (ss, en); not mended in the circuit, and
  outside the lane clocks' valid time (lock high) by design (pi_dcc_stopped_phases).
- **monitor**: met at every corner by the specification's bench with both lanes placed against each
  sample's worst ring pair (0.830 / 0.941 / 0.665 ps, by hand, 2026-12-24), and with the wire doubled
  by hand (0.901 / 1.432 / 0.679 ps, 2026-12-24; 4.5 % of margin at ss, under 10 %, no failure note
  yet); the count's own
  error at ratios of q >= 13 (monitor_ring_ratio) and the near-ratio zones with no trim
  (monitor_near_trim) stay.
- **The flow's CPU**: 65.0 CPU minutes from RTL in the CI run of 8ecfaed (57.4 in that of 1ea04bf, 71.7 in the run of
  59e27d9 by hand: detailed route 35.3, the deck 29.2), against an aim of 20; the deck alone is
  over it (flow_cpu). flow_drc now passes (0 markers: the logic on the kit's clean cells), so the
  layout's fault is a `[[fault]]` entry, and the faults check holds two faults in circuits, four in
  the logic and one in the layout (7 of 7 caught in the CI run of 478f2d4).
- **The loop's step and static error**: the step now comes from the deck's own static error (8
  cycles, E0 fitted), but E0 carries the fit's error, so the step pulled in 3.85 to 9.25 ps
  against the 6 aimed at (loop_static_fit); E is 10.35 ps at tt and 12.10 ps at ss with the wire
  doubled (the pfd and pump's own switching charge: alone at the loop's lock vc they cross zero at
  12.17 ps at tt and 16.3 to 17.4 ps at ss with the wire doubled, about 0.31 ps later a mV of vc;
  the loop rests 1.8 and 4.2 to 5.3 ps below them, not found; benches/pfd_gain.tcl, 2026-12-22
  and 23), not near 0; model_step at ss 18.48 % then, at a 5 ps step; 5.67 % at the 2.5 ps step in the CI run of a5508ad (2026-12-23), 1.82 % in that of 63ac54f (2026-12-24).
- **The budget**: CI took 106.8 minutes on 8 cores in the run of 63ac54f (2026-12-24, on a machine
  running slower that hour: ci_job_wall) and 121.8 minutes, over CI's 120, in that of cd6faab two
  hours later, with the same figures and the decks 20 to 25 % slower (ci_job_wall; 85.7 in that of a5508ad, 76.1 in that of 478f2d4), over the
  75 aimed at, under CI's 120; pi_mc's and the monitor's jobs ran 64 to 66 minutes in the run of
  63ac54f (52 to 53 in that of a5508ad), over the 45 aimed at for one (ci_job_wall).
- **Wire doubled**: the loop and the model meet at every corner by hand (above); the monitor's row
  bench met by hand; docs/margins.md (make margins, commit 8d85bce) is not run whole on the present
  design, and its monitor figures are of the nominal bench (wire_doubled_margins).
- signoff/pending lists each, with the finds not yet mended.
