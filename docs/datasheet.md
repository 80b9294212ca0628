# guphi datasheet (first loop)

guphi: receive clock of a four-lane serial receiver on ASAP7 (predictive 7 nm FinFET models,
BSIM-CMG), pre-layout. A ring PLL at 3.5 to 4.5 GHz from a 437.5 to 562.5 MHz reference (divide by
8), eight phases 45 degrees apart, a current-steering phase interpolator in each of two lanes (128
codes a cycle, 1.95 ps a code at 4 GHz), and a phase monitor (matched multiplexer, XOR, sampling
flop on its own free-running ring) that reads phase spacing and interpolator phase.

Every figure here says where it comes from: **schematic** (transistors, the xschem netlists, not
extracted; wire load `cwire` on every local net), **model** (the phase-domain model, not built yet)
or **design check** (a designer's own bench, not a signoff row). The rows against the
specification's limits are in the README's table, made from the CI run it names; the figures below
that are not rows name their own runs.

Corners: tt (0.7 V, 25 C), ss (0.665 V, 100 C, rscale 1.2, cscale 1.1), ff (0.735 V, 0 C, rscale
0.8, cscale 0.9); cwire 0.15 fF on every local net.

## Oscillator (bench `vco`, schematic)

Ring of four pseudo-differential current-starved stages, 16 bands by switched capacitors, with its
eight phase buffers, div8 and its buffer; each phase loaded by one real pi_mux input per lane and
one real mon_mux input (1137 transistors). Control voltage over 0.20 to 0.45 V (the charge pump's
compliance window: up and down currents within 10 % of nominal, from benches/cp_window.tcl:
0.12-0.555 V at tt, 0.14-0.485 V at ss, 0.115-0.605 V at ff, pump code 7).

Runs: `signoff sim signoff/guphi.toml vco --corner C`, 2026-12-19 (tt, ss and ff one after another).

| corner | slowest band, lowest f | fastest band, highest f | least overlap of adjacent bands in 3.5-4.5 GHz | point nearest 4 GHz | ring + buffers + divider power there |
|---|---|---|---|---|---|
| tt | 2.32 GHz | 6.75 GHz | 55.2 % | band 6, vc 0.325 V | 0.88 mW |
| ss | 1.56 GHz | 4.83 GHz | 48.2 % | band 2, vc 0.388 V | 0.64 mW |
| ff | 3.27 GHz | 8.70 GHz | 64.2 % | band 14, vc 0.450 V | 1.43 mW |

Oscillator gain at tt: 1.7 GHz/V (band 15) to 4.0 GHz/V (band 0), mean over the window; 2.75 GHz/V
in band 6. Tuning curves at tt: `docs/plots/vco_tuning_tt.png`.

## Closed loop (bench `loop`, schematic)

guphi_top whole, 1721 transistors: pfd, cp, lpf, bias, ring, eight phase buffers, div8, both lanes
(lane 0 at code 0, lane 1 at code 45) and the monitor (reading ph0 against ph1, its ring running).
The reference is a 500 MHz pulse source with 20 ps edges through 50 ohm into two transistor
inverters. The loop: tri-state PFD with delayed reset; charge pump 3.75 uA x (1 + code) at 15 uA of
bias; filter R1 6 kohm in series with C1 30 pF, C2 1.8 pF; designed for about 10 MHz closed-loop
bandwidth with the behavioural loop (`make behavioural`: 10.2 MHz, 1.04 dB peaking, 60 degrees
phase margin at an oscillator gain of 2 GHz/V and 30 uA; a design aid, not a row).

The bench starts the loop at lock (benches/loop.tcl): two open-loop runs of the same deck with the
control voltage held put 8 fref at vc*, a third holds vc* with the reference placed PHI0 ahead of
fb, and its state (every node's voltage) starts the closed loop; then 12 reference cycles to
settle and a locked window of 40 cycles. freq_err_ppm, spur_dbc and power_mw are rows (README).
Beside them the bench prints the step it applied, the mean phase error over the locked window, the
time by which the error stays within 2 ps of that mean, and vc*. From the CI run named in the
README (`bash .ci/run`, 2026-12-19, commit 6fb6f1b); ff did not finish there in the bench's 60
minutes, and its line is from a run of the bench by hand the same day, before the phase step was
set per corner (a 5 ps step, 15 cycles to settle):

| corner | band, pump code | vc* (open loop) | step applied, fb late by | mean error over the window | within 2 ps of it from | lock-transient plot |
|---|---|---|---|---|---|---|
| tt | 6, 4 | 320.6 mV | 9.76 ps | fb late by 6.23 ps | 26.5 ns | `docs/plots/lock_tt.png` |
| ss | 1, 7 | 284.6 mV | 0.69 ps | fb early by 2.68 ps | 30.5 ns | |
| ff (by hand) | 12, 4 | 329.6 mV | 5.01 ps | fb late by 1.92 ps | 80.5 ns | |

The window opens at 24 ns, so at tt and ss the error was still settling in its first few cycles:
the loop's slow real pole (the filter's zero at 0.88 MHz, damping near 1.3) leaves a tail of about
150 ns, and the error moves on through the window (at tt from about 7.5 to 5 ps). Runs by hand (a
5 ps step, 110 ns) put the loop's own static phase error at fb late by 3.8 ps at tt and early by
5.3 ps at ss; at ff it wanders by about +-2.5 ps with a period near 100 ns.

The static phase error is the pump's: its charge injection (about -0.085 fC a cycle at tt,
cells/pfd.sch) and the mismatch of its up and down currents at the lock voltage. The wander at ff
has a period near 100 ns, about what the monitor's free-running ring (1.34 GHz at ff) beats with
4/3 GHz; no run has yet separated that from other causes.

## Phase monitor (design check, schematic)

mon_mux, mon_xor, mon_flop and mon_ring as transistors on ten 4 GHz phases of known spacing
(`tclsh benches/mon_accuracy.tcl -corner C -parts "acc aper ring cin"`, 2026-12-19; the reading is the
transient duty of the XOR, not yet a count of 2^16 flop samples): largest reading error 0.26 ps at
tt, 0.45 ps at ss, 0.24 ps at ff; spacing against the mean of the eight pairs within 0.12, 0.17,
0.19 ps; mon_ring at 0.92, 0.60, 1.34 GHz; the monitor draws 82, 69, 106 uW. The table is in the
header of spice/monitor.spice. In the loop bench the monitor runs, loaded by the counter's flop
inputs, but its output is not read.

## Not built yet

The logic (start-up, band search, lock detect: the loop bench presets band and pump codes), the
phase-domain model and its jitter, bandwidth, peaking and step figures, the mismatch runs of the
ring and the lanes, the monitor bench with counts from the model, the routed logic, the four
planted faults and the margins with wire loads doubled. signoff/pending lists each.
