# guphi datasheet (first loop)

guphi: receive clock of a four-lane serial receiver on ASAP7 (predictive 7 nm FinFET models,
BSIM-CMG), pre-layout. A ring PLL at 3.5 to 4.5 GHz from a 437.5 to 562.5 MHz reference (divide by
8), eight phases 45 degrees apart, a current-steering phase interpolator in each of two lanes (128
codes a cycle, 1.95 ps a code at 4 GHz), and a phase monitor (in design).

Every figure here says where it comes from: **schematic** (transistors, the xschem netlists, not
extracted; wire load `cwire` on every local net), **model** (the phase-domain model, not built yet)
or **design check** (a designer's own bench, not a signoff row). The table of rows against the
specification's limits is in the README, made from the run it names.

## The run behind these figures

`bash .ci/run` on a clean clone (which runs `make test`: the measurement tests, then
`signoff run signoff/guphi.toml`), 2026-12-19, corners tt (0.7 V, 25 C), ss (0.665 V, 100 C,
rscale 1.2, cscale 1.1), ff (0.735 V, 0 C, rscale 0.8, cscale 0.9).

## Oscillator (bench `vco`, schematic)

Ring of four pseudo-differential current-starved stages, 16 bands by switched capacitors, with its
eight phase buffers, div8 and its buffer, each phase loaded by one real pi_mux input per lane and a
stand-in for the monitor multiplexer's input (its cell is not built yet). Control voltage over
0.20 to 0.45 V (the charge pump's compliance window: up and down currents within 10 % of nominal,
from benches/cp_window.tcl: 0.12-0.555 V at tt, 0.14-0.485 V at ss, 0.115-0.605 V at ff, pump code 7).

| corner | slowest band, lowest f | fastest band, highest f | least overlap of adjacent bands in 3.5-4.5 GHz | band near 4 GHz | ring + buffers + divider power near 4 GHz |
|---|---|---|---|---|---|
| tt | 2.32 GHz | 6.73 GHz | 55.3 % | 6 or 7 | 0.93 mW |
| ss | 1.56 GHz | 4.82 GHz | 48.4 % | 1 or 2 | 0.64 mW |
| ff | 3.26 GHz | 8.67 GHz | 64.3 % | 12 to 14 | 1.42 mW |

Oscillator gain at tt: 1.7 GHz/V (band 15) to 3.9 GHz/V (band 0), mean over the window; 2.8 GHz/V
in band 6. Tuning curves at tt: `docs/plots/vco_tuning_tt.png`.

## Closed loop (bench `loop`, schematic)

See the README's table (rows lock_tt, lock, spur, power) and `docs/plots/lock_tt.png`. The loop:
tri-state PFD with delayed reset; charge pump 3.75 uA x (1 + code) at 15 uA of bias; filter R1 6 kohm
in series with C1 30 pF, C2 1.8 pF; designed for about 10 MHz closed-loop bandwidth with the
behavioural loop (`make behavioural`: 10.2 MHz, 1.04 dB peaking, 60 degrees phase margin at an
oscillator gain of 2 GHz/V and 30 uA; a design aid, not a row).

Not in the loop yet: the monitor (its cells are in design), the logic (start-up, band search, lock
detect: the bench presets band and pump codes), the phase-domain model and its jitter, bandwidth and
step figures, and the mismatch runs. signoff/pending lists each.
