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
 bias: ibias for the pump, a tail reference for each lane                                      pi_mux, pi_pulse,    mon_mux, mon_xor,
 guphi_ctrl (SystemVerilog): start-up, band search + pump table, lock/loss, monitor sweep       19 pi_ret, 16 pi_leg, mon_flop, mon_ring
                                                                                               pi_out
```

## Results

<!-- results:begin -->
Made by `tools/results_table.tcl` from the CI run of 63ac54f (2026-12-24, .ci/run on a clean clone, 106.8 minutes). Worst: the figure over the corners and its corner. Margins at the corners' own wire load (0.15 fF) and with it doubled (0.30 fF), each at the corner where it is least, from docs/margins.md (tools/margins.tcl, 2026-12-20, commit 8d85bce), which defines the margin and gives each reason for a missing value; signoff/pending gives the reason of each row marked pending.

| row | figure | limit | worst | margin, 0.15 fF | margin, 0.30 fF | status |
|---|---|---|---|---|---|---|
| lock_tt | loop.freq_err_ppm | at most 100 ppm | 0.3719 ppm (tt) | tt: 20.8 % | tt: **-189.3 %** missed | met |
| lock | loop.freq_err_ppm | at most 100 ppm | 7.394 ppm (ss) | ff: 15.2 % | tt: **-189.3 %** missed (tt only) | met |
| spur | loop.spur_dbc | at most -33 dBc | -81.2 dBc (ff) | tt: 127.3 % | tt: 131.4 % (tt only) | met |
| power | loop.power_mw | at most 24 mW | 2.067 mW (tt) | tt: 91.6 % | tt: 91.6 % | met |
| vco_low | vco.f_low_ghz | at most 3.5 GHz | 3.046 GHz (ff) | ff: 12.8 % | ff: 13.8 % | met |
| vco_high | vco.f_high_ghz | at least 4.5 GHz | 6.145 GHz (ss) | ss: 35.8 % | ss: 27.2 % | met |
| band_overlap | vco.overlap_pct | at least 20 % | 31.63 % (ss) | ss: 59.2 % | ss: 71.2 % | met |
| jitter | model.jitter_ps | at most 5 ps | 1.742 ps (ss) | ss: 65.1 % | tt: 71.6 % (tt, ff only) | met |
| jitter_stretch | model.jitter_ps | at most 3.5 ps (stretch) | 1.742 ps (ss) | ss: 50.2 % | tt: 59.4 % (tt, ff only) | met |
| bw_low | model.bw_min_mhz | at least 6 MHz | 6.401 MHz (tt) | ff: 23.5 % | tt: 20.4 % (tt, ff only) | met |
| bw_high | model.bw_max_mhz | at most 15 MHz | 13.8 MHz (tt) | ff: 11.6 % | ff: 13.5 % (tt, ff only) | met |
| peaking | model.peaking_db | at most 2 dB | 1.687 dB (tt) | ff: 23.3 % | tt: 22.1 % (tt, ff only) | met |
| lock_time | model.lock_us | at most 3 us (stretch) | 2.874 us (ss) | ss: **4.9 %** under 10 % | tt: 16.7 % (tt, ff only) | met |
| model_step | loop.step_err_pct | at most 20 % | 4.642 % (ff) | ss: 65.0 % | tt: 90.3 % (tt only) | met |
| pi_inl | pi_mc.inl_ps | at most 4 ps | 1.691 ps (ss) | ss: 38.2 % | ss: 20.8 % | met |
| pi_dnl | pi_mc.dnl_lsb | at most 1 LSB | 0.5146 LSB (ss) | ss: 40.6 % | ss: **8.5 %** under 10 % | met |
| pi_samples | pi_mc.samples | at least 30 samples | 4 samples (tt) | tt: **-86.7 %** missed | tt: **-86.7 %** missed | missed; pending |
| spacing | ring_mc.spacing_err_ps | at most 3 ps | 2.685 ps (ss) | ss: 17.0 % | ss: 15.6 % | met |
| ring_samples | ring_mc.samples | at least 30 samples | 30 samples (tt) | tt: **0.0 %** under 10 % | tt: **0.0 %** under 10 % | met |
| monitor | monitor.err_ps | at most 1.5 ps | 0.9407 ps (ss) | ss: 72.3 % | ss: 21.0 % | met |
| logic | logic.failures | at most 0 failures | 0 failures (tt) | tt: 0 failures | no value | met |
| logic_coverage | logic.line_coverage_pct | at least 90 % | 99.7 % (tt) | tt: 10.5 % | no value | met |
| logic_reset | reset.unknown_outputs | at most 0 outputs | 0 outputs (tt) | tt: 0 outputs | no value | met |
| flow_setup | flow.setup_slack_ps | at least 0 ps | 59.95 ps (tt) | no value | no value | met |
| flow_hold | flow.hold_slack_ps | at least 0 ps | 20.44 ps (tt) | no value | no value | met |
| flow_route | flow.route_violations | at most 0 violations | 0 violations (tt) | no value | no value | met |
| flow_drc | flow.drc_violations | at most 0 violations | 0 violations (tt) | no value | no value | met |
<!-- results:end -->

## Cost of the benches

<!-- cost:begin -->
From the same run: each transistor bench's ngspice runs at each corner, their CPU time (user and system, from bash's `times`), the simulated time of the runs that reached their end, and the transistors in the largest deck (ngspice's expanded listing); for the logic's benches (Verilator, Icarus) the CPU time of their build and simulation (their ended children, /proc/self/stat). signoff runs one job a bench and corner, at most one a core.

| bench | corner | devices | simulated ns | CPU minutes |
|---|---|---|---|---|
| flow | tt | - | - | 69.0 |
| logic | tt | - | - | 2.8 |
| loop | tt | 1063 | 156.8 | 27.7 |
| loop | ss | 1063 | 156.8 | 28.7 |
| loop | ff | 1063 | 156.8 | 39.7 |
| model | tt | 749 | 46.1 | 3.8 |
| model | ss | 749 | 52.5 | 4.2 |
| model | ff | 749 | 53.8 | 6.3 |
| monitor | tt | 1266 | 270.9 | 46.0 |
| monitor | ss | 1266 | 279.5 | 45.6 |
| monitor | ff | 1266 | 265.7 | 47.9 |
| pi_mc | tt | 823 | 366.0 | 50.2 |
| pi_mc | ss | 823 | 366.1 | 47.6 |
| pi_mc | ff | 823 | 365.9 | 50.7 |
| reset | tt | - | - | 0.0 |
| ring_mc | tt | 1101 | 45.2 | 6.3 |
| ring_mc | ss | 1101 | 51.0 | 6.7 |
| ring_mc | ff | 1101 | 48.7 | 8.9 |
| vco | tt | 749 | 70.2 | 6.8 |
| vco | ss | 749 | 98.0 | 8.0 |
| vco | ff | 749 | 53.8 | 6.9 |
| all | | | | 513.8 |
<!-- cost:end -->

That run took 6407 s (106.8 minutes) on 8 cores, 2026-12-24 02:13-04:00 UTC, nothing else on the
machine: the tests (452 Tcl; the model's, the band search's, the band table's, plot_flow's and
plot_lock's Python tests), the ring's start through its kick at tt, ss and ff side by side (make
test-ring-start: every case running), then `signoff run -j 20` with its 21 jobs all started at once,
the spec check 3970 s, then the seven faults side by side, 2051 s. It ran over the 75 minutes aimed
at, under CI's 120 (signoff/pending, ci_job_wall). The machine ran slower that hour than earlier the
same day: one deck of the monitor's (deck s at ss, nominal, 4222 time points) took 48.8 s of CPU
alone on the machine at 03:59 UTC against 36.3 s at 00:25 UTC, and pi_mc, whose decks did not
change, took 47.6 to 50.7 CPU minutes a corner against 40.6 to 42.9 in the CI run of a5508ad, the
flow's KLayout deck 33.9 minutes; the monitor's bench reads each sample's ring pairs twice since
deck p (benches/monitor_spec.tcl) and the decks that hold mon_mux carry its 76 new devices. The
benches of many decks side by side (pi_mc, monitor, vco, ring_mc, model) run at nice 19
(lib/bench.tcl, bench::give_way), so that the single long runs, the loop's closed loop (one ngspice
process a corner) and the flow, each take a core first. Each job's wall time from the run folder's
file times (command.log.cmd to command.log, whole minutes): flow 47, monitor 64 to 66, pi_mc 65 to
66, vco 46 to 50, model 36 to 46, ring_mc 29 to 37, loop 28 / 29 / 40 at tt / ss / ff, logic 2, reset
under 1 minute. The flow took 69.0 CPU minutes. Each bench's `minutes` in signoff/guphi.toml is at
least twice its job's wall time in that run (flow 180, loop 180, pi_mc 180, monitor 180, vco 150,
ring_mc 150, model 150, logic 60, reset 30).
A second CI run, of cd6faab (the tree of that run with the pairs files' header in one place and the
documents after it; 2026-12-24 04:31-06:33 UTC, .ci/run on a clean clone, nothing else on the
machine), passed with the same last line, every figure the same, in 7306 s (121.8 minutes, over
CI's 120): the spec check 4858 s, the faults 1940 s, pi_mc and the monitor 79 to 80 minutes of
wall a job (still under half their 180), the same decks taking 20 to 25 % more CPU than in the run
of 63ac54f (pi_mc 58.0 to 61.4 CPU minutes a corner, the flow 81.4): CI's time on this machine
moves with the machine's own speed that hour by more than its margin (signoff/pending, ci_job_wall).

The results table's margin columns are docs/margins.md's, of the runs of 2026-12-20 (commit
8d85bce), not of this run: its 0.30 fF lock margin (-189.3 % at tt) is of the window before it
settled and the preset step. By hand with the wire doubled on the loop before the lanes' change of
2026-12-22 (`signoff sim signoff/guphi.toml loop|model --corner C --at cwire=3e-16`): freq_err_ppm
3.48 / 3.54 / 1.90 ppm at tt / ss / ff (lock met at every corner), step_err_pct 5.91 / 10.02 / 4.67
%, the model's bw_min 6.472 / 6.534 / 6.728 MHz, bw_max 13.269 / 13.004 / 13.350 MHz, peaking 1.675
/ 1.664 / 1.633 dB, lock_us 2.526 / 2.920 / 2.184 (signoff/pending, wire_doubled_margins). The
table has no "30 samples" column (the ss sweep's folder log holds no figure: its bench stopped on a
slip of its own after its 30 runs, which were measured by reuse). 30 samples both ways on the lane
as it stands, `make pi-mc-sweep CORNER=C PI_MC_WORKERS=8` (docs/datasheet.md, signoff/pending
pi_samples): tt (2026-12-22 23:37 to 2026-12-23 00:25 UTC, 308.1 CPU minutes) INL 1.68 ps, DNL 0.61
LSB; ss (2026-12-22 20:03-20:44 UTC, 267.6 CPU minutes) 2.15 ps, 0.63 LSB; ff (2026-12-23 00:25-01:16
UTC, 321.4 CPU minutes) 1.72 ps, 0.54 LSB; no circuit failure at any corner. With the wire doubled,
4 samples a corner (2026-12-23, by hand): 1.39 / 2.13 / 1.39 ps, 0.41 / 0.87 / 0.39 LSB. pi_mc
reads both ways since 2026-12-22: in this run inl_ps 1.237 / 1.691 / 1.369 ps and dnl_lsb 0.331
/ 0.515 / 0.373 LSB at tt / ss / ff (the same in the CI run of a5508ad) (the ramp up alone in the CI run of 8ecfaed: 1.34 / 1.67 /
1.28 ps, 0.41 / 0.53 / 0.33 LSB). The bandwidth rows read the model on each band's local
slope over the span the band search as built leaves it in use, with the pump code by band and count
(rtl/band_table.svh from both wire loads): bw_min 6.401 / 6.748 / 6.824 MHz at tt / ss / ff in this run, each case with the pump's up and
its down current at its own lock vc, the worse of the two (6.536 / 6.852 / 6.901 MHz in the CI run
of 478f2d4, on the mean of the two at 0.325 V: docs/failures/2026-12-23-model-pump-mean.md)
(7.409 MHz at least in the run of f41fca9, on each band's secant, which hid 5.85 MHz at ss:
docs/failures/2026-12-22-model-bw-low-ss.md). The row model_step reads the step from the deck's
own static error (signoff/pending, loop_static_fit): 2.07 / 1.82 / 4.64 % at tt / ss / ff in this
run (1.89 / 5.67 / 4.76 % in the CI run of a5508ad, before mon_mux's own enable lines), every run at a 2.5 ps maximum step (16.50 % at ss at 5 ps in the CI run of 478f2d4). The flow's worst setup slack is 59.95 ps at slow in this run, on the logic
with fb's watchdog and the ring's kicks (50.19 in the CI run of 478f2d4, 53.23 in that of 5096457,
before lane_slew's two-cycle boundary), with the sweep's pair sum in two stages
since 2026-12-22 (signoff/pending, flow_setup_margin), with the stock tree's inverter a flop
(flow_clock_inverters).
Every run of the loop bench is at one maximum step of 2.5 ps at every corner since 2026-12-23 (4, 5
and 3 ps at tt, ss, ff before), a step that moves the ring less than the figures read
(benches/loop.tcl's presets); the stop that step first met at tt was mon_mux's parked common node
floating, now held (docs/failures/2026-12-23-mon-park-float.md). In this run no run of the bench
stopped at any corner; freq_err_ppm 0.37 / 7.39 / 6.43, spur_dbc -92.78 / -81.41 / -81.20 dBc (each
the spectrum's floor: an upper bound), 27.7 / 28.7 / 39.7 CPU minutes at tt / ss / ff (0.31 / 11.58
/ 7.59 ppm and 23.7 / 24.6 / 32.7 CPU minutes in the CI run of a5508ad, 76 devices fewer). The
Newton divergences that stop a run ("timestep too small", which signoff voids) come and go with the
exact sequence of time points, and a deck runs the same every time
(docs/failures/2026-12-20-loop-lane-pair-stops.md): the same figures by hand on the same circuits
before CI (2026-12-24 01:00-01:45 UTC) were equal to every digit.
The ring carries its kick out of the latched state since 2026-12-23 (cells/ring_kick.sch, driven by
en; ring_stage's fixed load 4.35 fF in place of 5.0 gives back its load), so ring_mc's draws of the
buffers, div8 and the loads are dealt anew (signoff/pending, ring_kick_reruns): spacing_err_ps 2.295 /
2.685 / 1.779 ps at tt / ss / ff in this run (2.294 / 2.679 / 1.779 in the CI run of a5508ad, with
mon_mux's 76 devices fewer; 2.49 ps at ss in the CI run of 478f2d4); vco's f_low 3.046 GHz at ff and
f_high 6.145 GHz at ss.
pi_mc runs 4 of its 30 samples a corner in CI (30 cost 268 to 321 CPU minutes a corner on the present
lane, `make pi-mc-sweep`: the datasheet).

The loop bench simulates the least its figures need. A band search of four open-loop runs of
1.6 ns on the deck itself (vc held by vc_pre at the corner's own preset, each band's whole count
and the search as the logic runs it), a pair of open-loop runs of 3 ns about an estimate of vc* from
the chosen band's trial (a second pair only where vc* falls more than 12 mV from its centre) find
the control voltage at lock and carry the deck's state into the closed loop, which then runs,
first 8 reference cycles with no step to read its own static error, then from the same state, in
one run, the step of 6 ps from that error, 24 reference cycles to settle (the fast complex pair's
settling) and 40 cycles of locked window (about 144 ns of closed loop in all). The vco bench runs each of the 16 bands once, four
control voltages a run (benches/vco.tcl). The model bench runs short open-loop points on a 1/30 V grid about the preset in
each band the search as built uses (as far as it uses it), one kicked transient for the ring's
ISF, and DC, AC and noise analyses (benches/model.tcl). ring_mc runs each of its 30 samples for 1.16 ns (a second run where the
sample's frequency is more than 0.5 % off 4 GHz), pi_mc each sample for about 89 ns (10 ns for
pi_out's duty-cycle loop to settle, then one code a cycle up 0..127, 0 and down 127..0, the codes
either side of each segment boundary held two cycles, then 0, 127 and 0 held 8 cycles each, the
pace at which the logic moves a lane's code), the monitor row's bench about 266 to 280 ns a corner
over its units, each sample's ring pairs twice (its lanes at the sample's code phase, and placed
against the pair it reads worst: benches/monitor_spec.tcl's deck p).

`make margins` is not part of CI: neither `make test` nor `.ci/run` runs it. It runs every bench of
signoff/guphi.toml that has corners (the list is read from that file) at every corner again with
the wire load doubled (`--at cwire=3e-16`: 0.30 fF on every local net), one `signoff sim` a core,
each into build/margins/BENCH_CORNER; then tools/margins.tcl writes docs/margins.md, with each
row's figure and margin at 0.15 and at 0.30 fF and the bands' range headroom, against the CI run
folder `MARGINS_CI` (default build/signoff/guphi). Its runs on this design: the tree of commit
8d85bce (each bench and corner as that commit runs it), 2026-12-20 13:29-17:36 UTC (the same `signoff sim ... --at cwire=3e-16 -j 1 --out
build/margins/BENCH_CORNER` lines, by hand, beside other simulations), written up by tools/margins.tcl
against the CI run of 8d85bce; the loop at ff was run again after CI (16:59-17:36 UTC), its first
run having been stopped by hand. 15 of the 18 gave figures that signoff takes; the loop at ss stopped in its band
search (a trial window too short for a band at 2.4 GHz), the loop at ff met "timestep too small" at
55.49 ns, which signoff voids, and the model at ss stopped at its ISF check (signoff/pending:
wire_doubled_margins). The loop and the model were run again with the wire doubled on the present
design by hand on 2026-12-22 (above), not through make margins, so docs/margins.md does not show
them: each ran to its end at every corner.

## Use

    make lock      # the closed transistor loop at the typical corner: its figures, its progress as it runs, and the lock-transient plot in build/plots/
    make test      # the measurement and model tests, the ring's start through its kick at tt, ss, ff (make ring-start), then `signoff run` whole on signoff/guphi.toml, then the pending list

`make` alone lists every target (`netlists`, `vco`, `noise`, `behavioural`, `venv`, the design
aids `cp-window`, `pi-linearity`, `mon-nominal`, `mon-accuracy`, `vc-pre-check`, `pfd-gain`, `ring-start` (the ring from its latched state and from a cold chip through its kick), the 30-sample `pi-mc-sweep`, the monitor row's bench `mon-spec`, the logic's layout `flow`, the five-point `vco-curves`, `pi-plot` (the INL/DNL plot of a pi_mc run's worst sample), `tuning` (the band table and the logic's tuning file from the vco bench), `margins`, ...); `CORNER=ss make lock` runs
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
- For the logic's layout (bench `flow`): Yosys (with `read_slang` built in), OpenROAD and
  OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME`, KLayout (the platform's DRC
  deck), and `$PYTHON_EXE`, a Python with the klayout module (the GDS's pin shapes before the deck,
  the routed block's plot).

## Layout of the tree

| folder | what it holds |
|---|---|
| `cells/` | the leaf cells as xschem schematics and symbols, and the project's ASAP7 device symbols (`cells/README.md`) |
| `spice/` | the levels above, as hand-written SPICE subcircuits: ring, div8, lane, monitor, guphi_pll, guphi_top |
| `benches/` | the benches (Tcl command benches that write ngspice decks; `logic.tcl` and `reset.tcl` drive Verilator and Icarus on `benches/logic/`, `flow.tcl` runs flow/flow.tcl and reads its reports; `monitor_spec.tcl` is the bench `monitor`), and design aids named by what they measure (`behavioural.tcl`, `cp_window.tcl`, `vc_pre_check.tcl`, `monitor.tcl`, the monitor on nominal devices and stand-in lane pulses, behind `make mon-nominal` and `make mon-accuracy`; `ring_start.tcl`, the ring's start through its kick, behind `make ring-start` through the vco entry; `pi_mc.tcl` keeps its design-aid mode behind `make pi-linearity`) |
| `rtl/` | the control logic `guphi_ctrl`, synthesisable SystemVerilog, one module a file; its register map and start-up sequence in `docs/registers.md` |
| `flow/` | the logic's layout: `flow.tcl` takes guphi_ctrl through the kit's stock OpenROAD flow and DRC deck (into build/flow), with its SDC and hooks |
| `model/` | the phase-domain model (NumPy, SciPy): loop gain and bandwidth, noise by source through the ring's ISF, the step response, lock time, and the generators of the band table and of the logic bench's tuning file |
| `lib/` | the measurement library (`measure.tcl`) and what the benches share (`bench.tcl`) |
| `tests/` | the measurement library's, the benches' parsers' and the model's tests; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere, `tests/faults/` the planted faults (each a patch whose first lines say it is a deliberate test bug; signoff/guphi.toml's `[[fault]]` entries apply them to a copy) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | blocks and ports, the datasheet, plots, and `docs/failures/` (each design failure with its cause and fix) |
