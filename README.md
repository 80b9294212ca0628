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
Made by `tools/results_table.tcl` from `bash .ci/run` on a clean clone (signoff run signoff/guphi.toml, corners tt, ss, ff), 2026-12-19 19:57-21:31 UTC, commit 3d69170, SIGNOFF OPEN; the pending reasons and the project's own keys as committed after it. The column margin, wire doubled: each row's margin with cwire = 0.30 fF and the corner where it is least, from docs/margins.md (tools/margins.tcl, 2026-12-19, commit 3d69170; the margin is defined there).

| row | figure | limit | worst | unit | where | margin, wire doubled | status |
|---|---|---|---|---|---|---|---|
| lock_tt | loop.freq_err_ppm | at most 100 | 62.69 | ppm | tt | no value: at tt: 1 of 1 runs gave no value: at tt cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_tt/spec/loop/tt_cwire_3e-16/command.log | met |
| lock | loop.freq_err_ppm | at most 100 | 64.45 | ppm | ss | no value: at tt: 1 of 1 runs gave no value: at tt cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_tt/spec/loop/tt_cwire_3e-16/command.log; at ss: 1 of 1 runs gave no value: at ss cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_ss/spec/loop/ss_cwire_3e-16/command.log; at ff: 1 of 1 runs gave no value: at ff cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_ff/spec/loop/ff_cwire_3e-16/command.log | met |
| spur | loop.spur_dbc | at most -33 | -73.17 | dBc | ss | no value: at tt: 1 of 1 runs gave no value: at tt cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_tt/spec/loop/tt_cwire_3e-16/command.log; at ss: 1 of 1 runs gave no value: at ss cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_ss/spec/loop/ss_cwire_3e-16/command.log; at ff: 1 of 1 runs gave no value: at ff cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_ff/spec/loop/ff_cwire_3e-16/command.log | met |
| power | loop.power_mw | at most 24 | 1.867 | mW | tt | no value: at tt: 1 of 1 runs gave no value: at tt cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_tt/spec/loop/tt_cwire_3e-16/command.log | met |
| vco_low | vco.f_low_ghz | at most 3.5 | 3.265 | GHz | ff | ff: **7.9 %** under 10 % | met |
| vco_high | vco.f_high_ghz | at least 4.5 | 4.829 | GHz | ss | ss: **1.9 %** under 10 % | met |
| band_overlap | vco.overlap_pct | at least 20 | 48.19 | % | ss | ss: 151.8 % | met |
| jitter | model.jitter_ps | at most 5 | 1.553 | ps | ss | ss: 69.4 % | met |
| jitter_stretch | model.jitter_ps | at most 3.5 (stretch) | 1.553 | ps | ss | ss: 56.2 % | met |
| bw_low | model.bw_min_mhz | at least 6 | 7.564 | MHz | ff | tt: 23.1 % | met |
| bw_high | model.bw_max_mhz | at most 15 | 13.67 | MHz | ff | ff: 10.6 % | met |
| peaking | model.peaking_db | at most 2 | 1.513 | dB | ff | tt: 23.2 % | met |
| lock_time | model.lock_us | at most 3 (stretch) | 2.788 | us | ss | ss: **3.0 %** under 10 % | met |
| model_step | loop.step_err_pct | at most 20 | 5.928 | % | tt | no value: at tt: 1 of 1 runs gave no value: at tt cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_tt/spec/loop/tt_cwire_3e-16/command.log; at ss: 1 of 1 runs gave no value: at ss cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_ss/spec/loop/ss_cwire_3e-16/command.log; at ff: 1 of 1 runs gave no value: at ff cwire=3e-16, the command of bench loop exited with 1: "error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off"  [dict..."; see build/margins/loop_ff/spec/loop/ff_cwire_3e-16/command.log | met |
| pi_inl | pi_mc.inl_ps | at most 4 | 1.838 | ps | tt | tt: 55.4 % (at tt, ff only; no value at ss: 1 of 1 runs gave no value: at ss cwire=3e-16, the command of bench pi_mc exited with 1: pi_mc: pi_mc::nearest_edges: window 0: no out edge within 62.5 ps of 1.3066 ns (nearest 9.4221 ns); see build/margins/pi_mc_ss/spec/pi_mc/ss_cwire_3e-16/command.log) | met at ff, tt only (the bench's log; no value at the other corners, signoff voided the run at ss): no value at ss: there the bench stopped at its second sample (seed 1002), whose lane output had no rising edge within 62.5 ps of where window 6 expects it (the nearest 199 ps earlier): the code changes 10 ps after the output edge expected from the nominal latency (266 ps at ss), and mismatch moves a sample's edge later than that (up to 35.8 ps at tt), so the change can reach the mixer before the edge it should follow (docs/failures/2026-12-19-pi-mc-ss-missing-edge.md); met at tt (1.84 ps) and ff (1.49 ps) over the 4 samples that CI runs, and at tt over 30 samples (3.38 ps, make pi-mc-sweep's bench in design-aid mode, 2026-12-19) |
| pi_dnl | pi_mc.dnl_lsb | at most 1 | 1.393 | LSB | tt | ff: **-17.3 %** missed (at tt, ff only; no value at ss: 1 of 1 runs gave no value: at ss cwire=3e-16, the command of bench pi_mc exited with 1: pi_mc: pi_mc::nearest_edges: window 0: no out edge within 62.5 ps of 1.3066 ns (nearest 9.4221 ns); see build/margins/pi_mc_ss/spec/pi_mc/ss_cwire_3e-16/command.log) | missed at ff, tt only (the bench's log; no value at the other corners, signoff voided the run at ss): missed at tt: 1.39 LSB over CI's 4 samples (2.30 over 30 samples, design-aid runs of 2026-12-19) against 1; every sample's largest step is one into or out of the first code of a segment (16k), which reads 2.3 to 2.7 ps late when the code steps once a cycle (docs/failures/2026-12-19-pi-mc-segment-boundary.md); no value at ss (see the row pi_inl); met at ff (0.44 LSB) |
| pi_samples | pi_mc.samples | at least 30 | 4 | samples | ff | tt: **-86.7 %** missed (at tt, ff only; no value at ss: 1 of 1 runs gave no value: at ss cwire=3e-16, the command of bench pi_mc exited with 1: pi_mc: pi_mc::nearest_edges: window 0: no out edge within 62.5 ps of 1.3066 ns (nearest 9.4221 ns); see build/margins/pi_mc_ss/spec/pi_mc/ss_cwire_3e-16/command.log) | missed at ff, tt only (the bench's log; no value at the other corners, signoff voided the run at ss): 4 samples a corner in CI, not 30: at the 2.5 ps maximum step that the bench needs (5 and 10 ps stop with "timestep too small", docs/failures/2026-12-19-pi-mc-timestep.md) a sample costs 410 to 550 CPU s, so 30 take about 245 CPU minutes a corner, about half of CI's 480 for all benches at all corners; the 30-sample run is `make pi-mc-sweep` (run at tt only, 2026-12-19: 30 samples); no value at ss (see the row pi_inl) |
| spacing | ring_mc.spacing_err_ps | at most 3 | 2.364 | ps | ss | ss: 18.4 % | met |
| ring_samples | ring_mc.samples | at least 30 | 30 | samples | tt | tt: **0.0 %** under 10 % | met |
| monitor | monitor.err_ps | at most 1.5 | 0.4183 | ps | ss | ff: 91.4 % (at ff only; no value at tt: 1 of 1 runs gave no value: at tt cwire=3e-16, the command of bench monitor exited with 1: monitor: aper: no single sampling instant for falling d (step 0.15 ps); see build/margins/monitor_tt/spec/monitor/tt_cwire_3e-16/command.log; at ss: 1 of 1 runs gave no value: at ss cwire=3e-16, the command of bench monitor exited with 1: monitor: aper: no single sampling instant for rising d (step 0.15 ps); see build/margins/monitor_ss/spec/monitor/ss_cwire_3e-16/command.log) | met |
| logic | logic.failures | at most 0 | 0 | failures | tt | no value: not run again: no corner bears on bench logic (the logic's own Verilator bench: no transistor corner bears on it), nor a wire load | met |
| logic_coverage | logic.line_coverage_pct | at least 90 | 99.44 | % | tt | no value: not run again: no corner bears on bench logic (the logic's own Verilator bench: no transistor corner bears on it), nor a wire load | met |
| logic_reset | reset.unknown_outputs | at most 0 | 0 | outputs | tt | no value: not run again: no corner bears on bench reset (the logic's reset test in Icarus: no transistor corner bears on it), nor a wire load | met |
| flow_setup | flow.setup_slack_ps | at least 0 | - | ps |  | no value: bench not built: no [[bench]] flow in the configuration | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
| flow_hold | flow.hold_slack_ps | at least 0 | - | ps |  | no value: bench not built: no [[bench]] flow in the configuration | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
| flow_route | flow.route_violations | at most 0 | - | violations |  | no value: bench not built: no [[bench]] flow in the configuration | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
| flow_drc | flow.drc_violations | at most 0 | - | violations |  | no value: bench not built: no [[bench]] flow in the configuration | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
<!-- results:end -->

## Cost of the benches

<!-- cost:begin -->
From the same run: each transistor bench's ngspice runs at each corner, their CPU time (user and system, from bash's `times`), the simulated time of the runs that reached their end, and the transistors in the largest deck (ngspice's expanded listing); for the logic's benches (Verilator, Icarus) the CPU time of their build and simulation (their ended children, /proc/self/stat). signoff runs one job a bench and corner, at most one a core.

| bench | corner | devices | simulated ns | CPU minutes |
|---|---|---|---|---|
| logic | tt | - | - | 1.1 |
| loop | tt | 1731 | 113.4 | 70.4 |
| loop | ss | 1731 | 113.4 | 47.5 |
| loop | ff | 1731 | 113.4 | 82.8 |
| model | tt | 1137 | 29.2 | 7.7 |
| model | ss | 1137 | 24.2 | 6.3 |
| model | ff | 1137 | 31.0 | 7.6 |
| monitor | tt | 333 | 96.0 | 6.8 |
| monitor | ss | 333 | 96.0 | 6.7 |
| monitor | ff | 333 | 96.0 | 7.3 |
| pi_mc | tt | 554 | 136.5 | 28.1 |
| pi_mc | ss | - | - | at least 31.8 (did not finish: the runs it finished) |
| pi_mc | ff | 554 | 136.4 | 34.1 |
| reset | tt | - | - | 0.0 |
| ring_mc | tt | 1137 | 45.2 | 14.1 |
| ring_mc | ss | 1137 | 44.0 | 12.6 |
| ring_mc | ff | 1137 | 45.2 | 17.5 |
| vco | tt | 1137 | 88.3 | 23.6 |
| vco | ss | 1137 | 123.9 | 28.7 |
| vco | ff | 1137 | 67.3 | 26.0 |
| all | | | | at least 460.8 |
<!-- cost:end -->

That run took 5687 s (95 minutes) on 8 cores, 23 jobs, at most eight side by side: over the 30
minutes that CI aims at and over the 75 it must stay under, inside its 120. All benches at all
corners took at least 461 CPU minutes against the 480 budgeted (pi_mc at ss stopped, so its line is the runs it finished). On this machine the same decks cost
about 1.5 to 2 times their CPU time in the CI run of ee285d8 (the loop bench 47.5 to 82.8 CPU
minutes a corner against 32.0 to 50.7 then; the model bench 6.3 to 7.7 against 3.9 to 6.1); the loop
bench at tt and ff ran 71 and 83 minutes, over the 60-minute aim for a job, so its time-out in
signoff/guphi.toml is 120 minutes (docs/failures/2026-12-19-loop-ff-time.md). pi_mc runs 4 of its
30 samples a corner in CI (30 cost about 245 CPU minutes a corner); `make pi-mc-sweep` runs the 30,
and its run at tt (30 samples, the bench's design-aid mode, 2026-12-19) is in the datasheet.

The loop bench simulates the least its figures need. Two open-loop runs of 3 ns and one of about
3.4 ns find the control voltage at lock and carry the deck's state into the closed loop. The
closed loop then runs, in one run, 12 reference cycles for the phase step to settle and 40 cycles
of locked window (104 ns). The step is PHI0 less the loop's static phase error. The vco bench runs
each of the 16 bands once, five control voltages a run, each held for about 3.3 periods
(benches/vco.tcl). The model bench runs two short open-loop points in each band it uses, one kicked
transient for the ring's ISF, and DC, AC and noise analyses (benches/model.tcl). ring_mc runs each
of its 30 samples for 1.16 ns (a second run where the sample's frequency is more than 0.5 % off
4 GHz), pi_mc each sample for 33.7 ns (one code a cycle), the monitor 96 ns in all.

`make margins` is not part of CI: neither `make test` nor `.ci/run` runs it. It runs every bench of
signoff/guphi.toml that has corners (the list is read from that file) at every corner again with
the wire load doubled (`--at cwire=3e-16`: 0.30 fF on every local net), one `signoff sim` a core,
each into build/margins/BENCH_CORNER; then tools/margins.tcl writes docs/margins.md, with each
row's figure and margin at 0.15 and at 0.30 fF and the bands' range headroom, against the CI run
folder `MARGINS_CI` (default build/signoff/guphi). Its one run so far is on commit 3d69170, 2026-12-19, 20:47 to 21:42 UTC: each job
the target's own `signoff sim ... --at cwire=3e-16 -j 1 --out build/margins/BENCH_CORNER` line,
started by a small script whenever fewer than eight ngspice runs were active (the last jobs of the
CI run above were still running), then `tclsh tools/margins.tcl -ci` on that CI run's folder. The
model, ring_mc and vco jobs gave figures at every corner, pi_mc at tt and ff, the monitor at ff;
the loop bench gave none (its band and vc0 presets are for the wire as specified: the open-loop
runs put 8 fref beyond vc0 +- 12 mV), nor the monitor at tt and ss (its aperture search,
docs/failures/2026-12-19-mon-aper-wire-doubled.md), nor pi_mc at ss. Its CPU minutes
(tools/margins.tcl's cost table; "at least" where a job stopped):

| bench | corner | devices | simulated ns | CPU minutes |
|---|---|---|---|---|
| loop | tt | - | - | at least 4.0 (no cpu_min printed: its finished ngspice runs) |
| loop | ss | - | - | at least 2.7 (no cpu_min printed: its finished ngspice runs) |
| loop | ff | - | - | at least 4.3 (no cpu_min printed: its finished ngspice runs) |
| pi_mc | tt | 554 | 136.6 | 33.3 |
| pi_mc | ss | - | - | at least 28.9 (no cpu_min printed: its finished ngspice runs) |
| pi_mc | ff | 554 | 136.4 | 35.1 |
| vco | tt | 1137 | 90.3 | 27.1 |
| vco | ss | 1137 | 126.8 | 31.7 |
| vco | ff | 1137 | 68.8 | 25.0 |
| model | tt | 1137 | 28.4 | 8.5 |
| model | ss | 1137 | 24.5 | 7.2 |
| model | ff | 1137 | 31.2 | 9.7 |
| monitor | tt | - | - | at least 1.6 (no cpu_min printed: its finished ngspice runs) |
| monitor | ss | - | - | at least 1.5 (no cpu_min printed: its finished ngspice runs) |
| monitor | ff | 333 | 96.0 | 7.7 |
| ring_mc | tt | 1137 | 71.9 | 20.3 |
| ring_mc | ss | 1137 | 71.9 | 19.0 |
| ring_mc | ff | 1137 | 71.9 | 21.7 |
| all | | | | at least 289.1 |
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
