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
Made by `tools/results_table.tcl` from `bash .ci/run` on a clean clone (signoff run signoff/guphi.toml, corners tt, ss, ff), 2026-12-19, commit 6fb6f1b; the pending list is the one committed after it.

| row | figure | limit | worst | unit | where | status |
|---|---|---|---|---|---|---|
| lock_tt | loop.freq_err_ppm | at most 100 | 48.91 | ppm | tt | met |
| lock | loop.freq_err_ppm | at most 100 | 48.91 | ppm | tt | met at ss, tt only (the bench's log; no value at the other corners): not met at ff: in the CI run of 6fb6f1b the loop bench at ff did not finish in its 60 minutes (about 28 CPU-s a simulated ns there, and two chunks stopped with "timestep too small" and ran again at a smaller step: docs/failures/2026-12-19-loop-ff-time.md); met at tt (48.9 ppm) and ss (48.9 ppm); a run by hand at ff the same day, with a 5 ps step, gave 36.1 ppm in 72 CPU minutes |
| spur | loop.spur_dbc | at most -33 | -71.9 | dBc | tt | met at ss, tt only (the bench's log; no value at the other corners): no value at ff, where the loop bench did not finish in its 60 minutes (see the row lock); -71.9 dBc at tt and -78.6 dBc at ss in the CI run of 6fb6f1b; -81.9 dBc at ff in a run by hand the same day |
| power | loop.power_mw | at most 24 | 1.865 | mW | tt | met |
| vco_low | vco.f_low_ghz | at most 3.5 | 3.265 | GHz | ff | met |
| vco_high | vco.f_high_ghz | at least 4.5 | 4.829 | GHz | ss | met |
| band_overlap | vco.overlap_pct | at least 20 | 48.19 | % | ss | met |
| jitter | model.jitter_ps | at most 5 | - | ps |  | not built: bench not built yet: the model bench (block simulations feeding the phase-domain model) |
| jitter_stretch | model.jitter_ps | at most 3.5 (stretch) | - | ps |  | not built |
| bw_low | model.bw_min_mhz | at least 6 | - | MHz |  | not built: bench not built yet: the model bench |
| bw_high | model.bw_max_mhz | at most 15 | - | MHz |  | not built: bench not built yet: the model bench |
| peaking | model.peaking_db | at most 2 | - | dB |  | not built: bench not built yet: the model bench |
| lock_time | model.lock_us | at most 3 (stretch) | - | us |  | not built |
| model_step | loop.step_err_pct | at most 20 | - | % |  | not built: not built yet: the phase-domain model, which the loop bench is to feed with the oscillator gain, pump current and filter of its own run; the loop bench writes the transistor response to its phase step (lock.csv, err_ps a reference cycle) but prints no step_err_pct |
| pi_inl | pi_mc.inl_ps | at most 4 | - | ps |  | not built: bench not built yet: the mismatch bench pi_mc |
| pi_dnl | pi_mc.dnl_lsb | at most 1 | - | LSB |  | not built: bench not built yet: the mismatch bench pi_mc |
| pi_samples | pi_mc.samples | at least 30 | - | samples |  | not built: bench not built yet: the mismatch bench pi_mc |
| spacing | ring_mc.spacing_err_ps | at most 3 | - | ps |  | not built: bench not built yet: the mismatch bench ring_mc |
| ring_samples | ring_mc.samples | at least 30 | - | samples |  | not built: bench not built yet: the mismatch bench ring_mc |
| monitor | monitor.err_ps | at most 1.5 | - | ps |  | not built: bench not built yet: the monitor bench |
| logic | logic.failures | at most 0 | - | failures |  | not built: not built yet: guphi_ctrl (SystemVerilog) and its Verilator bench |
| logic_coverage | logic.line_coverage_pct | at least 90 | - | % |  | not built: not built yet: guphi_ctrl and its Verilator bench |
| logic_reset | reset.unknown_outputs | at most 0 | - | outputs |  | not built: not built yet: guphi_ctrl and its Icarus reset test |
| flow_setup | flow.setup_slack_ps | at least 0 | - | ps |  | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
| flow_hold | flow.hold_slack_ps | at least 0 | - | ps |  | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
| flow_route | flow.route_violations | at most 0 | - | violations |  | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
| flow_drc | flow.drc_violations | at most 0 | - | violations |  | not built: not built yet: the OpenROAD flow script for guphi_ctrl |
<!-- results:end -->

## Cost of the benches

<!-- cost:begin -->
From the same run: each transistor bench's ngspice runs at each corner, their CPU time (user and system, from bash's `times`), the simulated time of the runs that reached their end, and the transistors in the deck (ngspice's expanded listing).

| bench | corner | devices | simulated ns | CPU minutes |
|---|---|---|---|---|
| loop | tt | 1721 | 113.4 | 51.8 |
| loop | ss | 1721 | 113.5 | 35.9 |
| loop | ff | - | - | at least 47.8 (did not finish: the runs it finished) |
| vco | tt | 1137 | 88.3 | 19.7 |
| vco | ss | 1137 | 123.9 | 22.8 |
| vco | ff | 1137 | 67.3 | 21.6 |
| all | | | | at least 199.7 |
<!-- cost:end -->

That run took 3636 s on 8 cores, the six jobs side by side: over the 30 minutes that CI aims at,
under its 75. A second `bash .ci/run` on a clean clone of 77ad878 (the same benches and cells; the
commits between change documents, pending reasons, this table's generator and a comment), the same
day, printed the same figures, SIGNOFF OPEN, in 3633 s, with less CPU time (loop tt 45.4, ss 31.2;
vco tt 16.2, ss 19.3, ff 17.4 minutes). The loop bench at ff is the longest job; it reached the bench's 60-minute limit and
was stopped (docs/failures/2026-12-19-loop-ff-time.md), so its rows stand in the pending list.

The loop bench simulates the least its figures need: two open-loop runs of 3 ns and one of about
3.4 ns find the control voltage at lock and carry the deck's state into the closed loop, which then
runs 12 reference cycles for a phase step of about 6 ps to settle and 40 cycles of locked window
(104 ns) in one run; a run that ngspice stops short ("timestep too small") goes on from the state
at its last time point (benches/loop.tcl, docs/failures/2026-12-19-loop-ff-stops.md). The vco bench
runs each of the 16 bands once, five control voltages a run, each held for about 3.3 periods
(benches/vco.tcl). The model bench runs two short open-loop points in each band it uses, one
kicked transient for the ring's ISF and DC, AC and noise analyses (benches/model.tcl).

## Use

    make lock      # the closed transistor loop at the typical corner: its figures and the lock-transient plot
    make test      # the measurement and model tests, then `signoff run` whole on signoff/guphi.toml, then the pending list

`make` alone lists every target (`netlists`, `vco`, `noise`, `behavioural`, `venv`, the design
aids `cp-window`, `pi-linearity`, `mon-accuracy`, `vc-pre-check`, ...); `CORNER=ss make lock` runs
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
| `benches/` | the benches (Tcl command benches that write ngspice decks; `logic.tcl` and `reset.tcl` drive Verilator and Icarus on `benches/logic/`), and design aids named by what they measure (`behavioural.tcl`, `cp_window.tcl`, `pi_linearity.tcl`, `mon_accuracy.tcl`, `vc_pre_check.tcl`) |
| `rtl/` | the control logic `guphi_ctrl`, synthesisable SystemVerilog, one module a file; its register map and start-up sequence in `docs/registers.md` |
| `model/` | the phase-domain model (NumPy, SciPy): loop gain and bandwidth, noise by source through the ring's ISF, the step response, lock time, and the generators of the band table and of the logic bench's tuning file |
| `lib/` | the measurement library (`measure.tcl`) and what the benches share (`bench.tcl`) |
| `tests/` | the measurement library's, the logic benches' parsers' and the model's tests; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | blocks and ports, the datasheet, plots, and `docs/failures/` (each design failure with its cause and fix) |
