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
(no run recorded yet)
<!-- results:end -->

## Use

    make lock      # the closed transistor loop at the typical corner: its figures and the lock-transient plot
    make test      # the measurement code's tests, then `signoff run` whole on signoff/guphi.toml, then the pending list

`make` alone lists every target (`netlists`, `vco`, `behavioural`, `venv`, ...); `CORNER=ss make lock`
runs another corner. CI (`.ci/run`) installs what it needs and runs `make test`.

Only a run of `signoff` whose last line is **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which `make test` prints: the rows
not yet met, and the parts of the specification not yet built.

## What it needs

- `signoff`, the sign-off command installed on this machine (`signoff help`): it runs the benches
  at the corners and holds each figure to the specification's limits (`signoff/guphi.limits.toml`,
  a locked copy, included by `signoff/guphi.toml`).
- ngspice (45, with OSDI), xschem (3.4), Tcl 8.6 with tcltest, GNU make, Python 3 with venv (numpy,
  scipy and matplotlib are installed into `.venv` by `make venv`, for the model and the plots).
- The ASAP7 kit under `$PDK_ROOT` (`$PDK_ROOT/asap7`: BSIM-CMG models through OSDI).

## Layout of the tree

| folder | what it holds |
|---|---|
| `cells/` | the leaf cells as xschem schematics and symbols, and the project's ASAP7 device symbols (`cells/README.md`) |
| `spice/` | the levels above, as hand-written SPICE subcircuits: ring, div8, lane, monitor, guphi_pll, guphi_top |
| `benches/` | the benches (Tcl command benches that write ngspice decks), and design aids (`behavioural.tcl`) |
| `lib/` | the measurement library (`measure.tcl`) and what the benches share (`bench.tcl`) |
| `tests/` | the measurement library's tests; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | blocks and ports, the datasheet, plots, and `docs/failures/` (each design failure with its cause and fix) |
