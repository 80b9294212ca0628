# guphi

guphi is the receive clock of a four-lane serial receiver on ASAP7, at the transistor level: a ring
PLL at 3.5 to 4.5 GHz (4 GHz nominal, 0.7 V) that hands eight phases 45 degrees apart to a
current-steering phase interpolator in each lane, and an on-chip monitor (XOR, matched multiplexer, a
flop on a free-running ring, a 2^16 counter) that reads the phase spacing and the interpolator's
phase. It is a pre-layout design on the kit's predictive models: every figure below comes from the
schematic (transistors, not extracted), from the phase-domain model, or from the routed logic, as its
row says.

```
          +-----+ up/dn +----+        +-----+  vc   +-------------------+ n0..n7 +-------------+ ph0..ph7
 ref ---->| pfd |------>| cp |------->| lpf |------>| ring: 4 ring_stage|------->| 8 phase_buf |----+------+--------+
          +-----+       +----+        +-----+       |  band bank b3:0   |        +-------------+    |      |        |
             ^            ^ icp3:0, ibias           +-------------------+                           v      v        v
             | fb     +-------+   clk                                                         +--------+--------+ +---------+
             +--------| div8  |<------ one ring node, through its own buffer                  | lane 0 | lane 1 | | monitor |
                      +-------+  (three tspc_div2)                                            +--------+--------+ +---------+
 bias: ibias for the pump, a tail reference for each lane                                      pi_mux, 16 pi_leg,   mon_mux, mon_xor,
 guphi_ctrl (SystemVerilog): start-up, band search + pump table, lock/loss, monitor sweep       pi_out               mon_flop, mon_ring
```

## Results

<!-- results:begin -->
Made by `tools/results_table.tcl` from `bash .ci/run` on a clean clone (signoff run signoff/guphi.toml, corners tt, ss, ff), 2026-12-19, commit ee285d8, SIGNOFF OPEN; the pending reasons are those committed after it (the same keys, two reasons longer).

| row | figure | limit | worst | unit | where | status |
|---|---|---|---|---|---|---|
| lock_tt | loop.freq_err_ppm | at most 100 | 48.73 | ppm | tt | met |
| lock | loop.freq_err_ppm | at most 100 | 48.77 | ppm | ss | met at ss, tt only (the bench's log; no value at the other corners, signoff voided the run at ff): no value at ff: signoff voids the loop bench's run there, since its closed-loop run stopped four times with ngspice's "timestep too small" (at 35.7, 58.9, 72.9 and 81.4 ns), and the bench went on each time from the state at the stop (docs/failures/2026-12-19-loop-ff-stops.md); that run printed 28.9 ppm at ff; a run by hand at ff with a 3.2 ps maximum step (not yet in the bench) ran without a stop and gave 28.4 ppm; met at tt (48.7 ppm) and ss (48.8 ppm) |
| spur | loop.spur_dbc | at most -33 | -70.38 | dBc | tt | met at ss, tt only (the bench's log; no value at the other corners, signoff voided the run at ff): no value at ff, where signoff voids the loop bench's run (see the row lock); that run printed -87.9 dBc at ff; met at tt (-70.4 dBc) and ss (-80.8 dBc) |
| power | loop.power_mw | at most 24 | 1.867 | mW | tt | met |
| vco_low | vco.f_low_ghz | at most 3.5 | 3.265 | GHz | ff | met |
| vco_high | vco.f_high_ghz | at least 4.5 | 4.829 | GHz | ss | met |
| band_overlap | vco.overlap_pct | at least 20 | 48.19 | % | ss | met |
| jitter | model.jitter_ps | at most 5 | 1.557 | ps | ss | met |
| jitter_stretch | model.jitter_ps | at most 3.5 (stretch) | 1.557 | ps | ss | met |
| bw_low | model.bw_min_mhz | at least 6 | 7.564 | MHz | ff | met |
| bw_high | model.bw_max_mhz | at most 15 | 13.67 | MHz | ff | met |
| peaking | model.peaking_db | at most 2 | 1.513 | dB | ff | met |
| lock_time | model.lock_us | at most 3 (stretch) | 2.788 | us | ss | met |
| model_step | loop.step_err_pct | at most 20 | 73.23 | % | ss | missed at ss, tt only (the bench's log; no value at the other corners, signoff voided the run at ff): missed at ss (73.2 %) against 20 %, met at tt (19.6 %); no value at ff, where signoff voids the loop run (see the row lock; it printed 346 %): the steps pulled in were 4.0 ps at tt, 2.7 ps at ss and -0.4 ps at ff, since the static phase error moved with the band table's pump codes (ss -2.2 ps at code 6, ff +7.4 ps at code 3) while PHI0 stayed (1 and 7 ps); and the closed loop starts with a frequency error of 40 to 130 ppm left by the open-loop estimate of vc*, which the model, started frequency-locked, lacks (docs/failures/2026-12-19-loop-step-model-start.md; attempt 1 in the bench; attempt 2, by hand at ff with a 3.2 ps maximum step, not yet in the bench: 10.8 %) |
| pi_inl | pi_mc.inl_ps | at most 4 | - | ps |  | not built: bench not built yet: the mismatch bench pi_mc |
| pi_dnl | pi_mc.dnl_lsb | at most 1 | - | LSB |  | not built: bench not built yet: the mismatch bench pi_mc |
| pi_samples | pi_mc.samples | at least 30 | - | samples |  | not built: bench not built yet: the mismatch bench pi_mc |
| spacing | ring_mc.spacing_err_ps | at most 3 | - | ps |  | not built: bench not built yet: the mismatch bench ring_mc |
| ring_samples | ring_mc.samples | at least 30 | - | samples |  | not built: bench not built yet: the mismatch bench ring_mc |
| monitor | monitor.err_ps | at most 1.5 | - | ps |  | not built: bench not built yet: the monitor bench |
| logic | logic.failures | at most 0 | 0 | failures | tt | met |
| logic_coverage | logic.line_coverage_pct | at least 90 | 99.44 | % | tt | met |
| logic_reset | reset.unknown_outputs | at most 0 | 0 | outputs | tt | met |
| flow_setup | flow.setup_slack_ps | at least 0 | - | ps |  | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
| flow_hold | flow.hold_slack_ps | at least 0 | - | ps |  | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
| flow_route | flow.route_violations | at most 0 | - | violations |  | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
| flow_drc | flow.drc_violations | at most 0 | - | violations |  | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
<!-- results:end -->

## Cost of the benches

<!-- cost:begin -->
From the same run: each transistor bench's ngspice runs at each corner, their CPU time (user and system, from bash's `times`), the simulated time of the runs that reached their end, and the transistors in the largest deck (ngspice's expanded listing); for the logic's benches (Verilator, Icarus) the CPU time of their build and simulation (their ended children, /proc/self/stat). signoff runs one job a bench and corner, at most one a core.

| bench | corner | devices | simulated ns | CPU minutes |
|---|---|---|---|---|
| logic | tt | - | - | 0.6 |
| loop | tt | 1731 | 113.4 | 43.9 |
| loop | ss | 1731 | 113.5 | 32.0 |
| loop | ff | 1731 | 113.4 | 50.7 |
| model | tt | 1137 | 29.2 | 5.0 |
| model | ss | 1137 | 24.2 | 3.9 |
| model | ff | 1137 | 31.0 | 6.1 |
| reset | tt | - | - | 0.0 |
| vco | tt | 1137 | 88.3 | 17.7 |
| vco | ss | 1137 | 123.9 | 20.4 |
| vco | ff | 1137 | 67.3 | 19.2 |
| all | | | | 199.4 |
<!-- cost:end -->

That run took 3082 s (51 minutes) on 8 cores, eleven jobs, at most eight side by side: over the
30 minutes that CI aims at, under its 75. The longest job is the loop bench at ff, 50.7 CPU
minutes of its 60-minute limit. All benches at all corners took 199 CPU minutes of the 480 budgeted.
At ff the loop bench's closed-loop run stopped four times with "timestep too small" and went on
from the state at each stop. signoff voids such a run, so lock, spur and model_step have no value
at ff and stand in the pending list (docs/failures/2026-12-19-loop-ff-stops.md). An earlier
`bash .ci/run` the same day, on a clean clone of 7a4823e, printed the same figures. It ended
SIGNOFF FAIL, because lock and spur were not yet on the pending list for ff.

The loop bench simulates the least its figures need. Two open-loop runs of 3 ns and one of about
3.4 ns find the control voltage at lock and carry the deck's state into the closed loop. The
closed loop then runs, in one run, 12 reference cycles for the phase step to settle and 40 cycles
of locked window (104 ns). The step is PHI0 less the loop's static phase error. A run that ngspice
stops short ("timestep too small") goes on from the state at its last time point
(benches/loop.tcl). The vco bench runs each of the 16 bands once, five control voltages a run,
each held for about 3.3 periods (benches/vco.tcl). The model bench runs two short open-loop points
in each band it uses, one kicked transient for the ring's ISF, and DC, AC and noise analyses
(benches/model.tcl).

`make margins` is not part of CI: neither `make test` nor `.ci/run` runs it. It runs every bench of
signoff/guphi.toml that has corners (vco, loop, model; the list is read from that file) at every
corner again with the wire load doubled (`--at cwire=3e-16`: 0.30 fF on every local net), one
`signoff sim` a core, each into build/margins/BENCH_CORNER. Then tools/margins.tcl writes
docs/margins.md, with each row's figure and margin at 0.15 and at 0.30 fF and the bands' range
headroom, against the CI run folder `MARGINS_CI` (default build/signoff/guphi). It also writes
build/margins/cost.md, a table of CPU minutes in the form of the one above. At 0.15 fF the same nine
jobs took 199 CPU minutes in the run above, so expect about an hour on 8 cores. Of its jobs only the
model bench at tt has run so far, alone (`signoff sim signoff/guphi.toml model --corner tt --at
cwire=3e-16`, 2026-12-19). It used at least 9.6 CPU minutes and gave no value: the bench stopped at
its ISF linearity check, where a half kick's Gamma was 0.755 of the full kicks'.

## Use

    make lock      # the closed transistor loop at the typical corner: its figures and the lock-transient plot
    make test      # the measurement and model tests, then `signoff run` whole on signoff/guphi.toml, then the pending list

`make` alone lists every target (`netlists`, `vco`, `noise`, `behavioural`, `venv`, the design
aids `cp-window`, `pi-linearity`, `mon-accuracy`, `vc-pre-check`, the 30-sample `pi-mc-sweep`, `margins`, ...); `CORNER=ss make lock` runs
another corner. CI (`.ci/run`) installs what it needs and runs `make test`.

Only a run of `signoff` whose last line is **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which `make test` prints: the rows
not yet met, and the parts of the specification not yet built.

## What it needs

- `signoff`, the sign-off command installed on this machine (`signoff help`): it runs the benches
  at the corners and holds each figure to the specification's limits (`signoff/guphi.limits.toml`,
  a locked copy, included by `signoff/guphi.toml`).
- ngspice (45, with OSDI), xschem (3.4), Verilator (5.046, with verilator_coverage) and Icarus
  Verilog (13) for the logic's benches (the versions that PATH gives first here, in /usr/local/bin;
  the older ones in /usr/bin are not used), Tcl 8.6 with tcltest, GNU make, bash (the benches take
  ngspice's CPU time from its `times`), Python 3 with venv (numpy, scipy and matplotlib are
  installed into `.venv` by `make venv`, for the phase-domain model and the plots).
- The ASAP7 kit under `$PDK_ROOT` (`$PDK_ROOT/asap7`: BSIM-CMG models through OSDI).

## Layout of the tree

| folder | what it holds |
|---|---|
| `cells/` | the leaf cells as xschem schematics and symbols, and the project's ASAP7 device symbols (`cells/README.md`) |
| `spice/` | the levels above, as hand-written SPICE subcircuits: ring, div8, lane, monitor, guphi_pll, guphi_top |
| `benches/` | the benches (Tcl command benches that write ngspice decks; `logic.tcl` and `reset.tcl` drive Verilator and Icarus on `benches/logic/`), and design aids named by what they measure (`behavioural.tcl`, `cp_window.tcl`, `vc_pre_check.tcl`; `pi_mc.tcl` and `monitor.tcl`, grown from the design aids pi_linearity.tcl and mon_accuracy.tcl, keep their design-aid modes behind `make pi-linearity` and `make mon-accuracy`) |
| `rtl/` | the control logic `guphi_ctrl`, synthesisable SystemVerilog, one module a file; its register map and start-up sequence in `docs/registers.md` |
| `model/` | the phase-domain model (NumPy, SciPy): loop gain and bandwidth, noise by source through the ring's ISF, the step response, lock time, and the generators of the band table and of the logic bench's tuning file |
| `lib/` | the measurement library (`measure.tcl`) and what the benches share (`bench.tcl`) |
| `tests/` | the measurement library's, the logic benches' parsers' and the model's tests; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | blocks and ports, the datasheet, plots, and `docs/failures/` (each design failure with its cause and fix) |
