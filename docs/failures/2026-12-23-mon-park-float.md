# The loop deck stopped at a 2.5 ps step: mon_mux's parked common node floated (2026-12-23)

**Seen.** The loop bench at tt with every run at a 2.5 ps maximum step (`LOOP_TMAX=2.5e-12 signoff
sim signoff/guphi.toml loop --corner tt`, commit ebe721a, 2026-12-23) stopped in its first open-loop
run, loop_open1a (band 7, vc held at 0.3445 V, from rest), at 1.0203 ns: "Timestep too small;
time = 1.0203e-09, timestep = 3.125e-24: trouble with node vsb3#branch". The run's deck, taken from
the run folder and run by hand, stopped at the same time point. The same deck at other maximum steps
(3 ns, from rest, 2026-12-23): 2.4 ps stopped at 1.1248 ns, again on vsb3#branch; 1.5, 1.75, 2.0,
2.25, 2.6, 2.75, 3.0, 3.25, 3.5, 4.0, 4.5 and 5.0 ps ran to 3 ns.

**What the stop is.** The accepted time points up to the stop are sound (every node within the
rails but for floating nodes 0.06 V past them): the step falls from 2.5 ps to tens of fs at 1.0200
ns, some points are still accepted at 1e-17 to 1e-19 s, then none. Newton fails at each larger step
and ngspice tries the smaller one from the failed iterate (the tools' notes, Known here: ngspice, on
why the loop decks stop). The node named is the first equation of the matrix whose test fails, not
where the divergence starts; here it is the branch of the source on sb3, the monitor's b select bit
3. That bit's gates in the deck: the select inverter, the four pair decoders' first devices (static
nodes) and Nqbne4, pair 4's level-2 NMOS enable, whose channel joins the mux's common node bc and
pair 4's series node br4.

**Cause.** In the park code (sX3:0 = 4'hF, the monitor idle, as in the loop bench) the common node
Xc of each path is pulled low by pair 4's level-2 pull-down (enable on sX3, data the pair's level-1
node Xm1_4) and never pulled up (cells/mon_mux.sch, Park). While Xm1_4 is low every device on Xc and
Xr4 is off: the five level-2 stages' enables and pair 4's data device. In a run from rest Xm1_4
stays low until the lane outputs start (tap1 sat at vdd for the first 1.1 ns), so Xc and Xr4 of both
paths floated from the start: at the last accepted points of both stops ac and bc read 0.0332 V
(2.5 ps) and 0.0379 V (2.4 ps), creeping up from 0, with ar4 and br4 on them through the on enable.
In the closed loop they float half of every cycle. The divergence itself was not seen (ngspice
prints no iterate); the node is inferred from the branch named, the state at the stop and the test
below.

**Fix.** The park holds Xc low statically: one NMOS a path (Nqanp4, Nqbnp4, nfin 1, slvt) from Xr4
to vss, gated by sXk4b, the park logic's existing inverter output. With sX3:1 = 7 it and the
enable on sX3 are both on, so Xc is tied to vss; for codes 0..7 (sXk4b high, sX3 low) it holds Xr4
at 0 behind the off enable, which Xc does not see; for codes 8 and 9 (sXk4b low) it is off and adds
its drain to Xr4 (the lanes' path only). The function is unchanged (a and b low in park, the same
selection otherwise); the parked output now goes low when the code is set, not when the parked
pair's level-1 node next rises (docs/failures/2026-12-21-mon-static-park-settle.md). mon_mux: 226
devices (224); the monitor 375 transistors; the loop deck two more. Every bench that holds the
monitor moves by the device: loop, monitor, monitor_spec (and the model bench if it loads mon_mux).

What the hold moves (a design run, tt, 2026-12-23: the mux alone, inputs 4 GHz pulses with 20 ps
edges, outputs into nfin 11 inverters, the netlists before and after): in -> a and in -> b delay at
codes 0 and 3 within 3 fs; at codes 8 and 9 (the lanes) +0.070 / +0.074 ps rising and +0.031 /
+0.032 ps falling, the hold's drain on Xr4; a parked output within 24 uV of 0 V (38 uV before).
The monitor reads each lane against ring phases through these codes, so its lane readings move by
up to that much; the monitor bench's figures with the hold: below, where run.

**Checked.** The failing deck with the hold added in its copy of the cells (3 ns from rest,
2026-12-23): 1.5, 1.75, 2.0, 2.25, 2.4, 2.5, 2.6, 2.75, 3.0, 3.25, 3.5 and 4.0 ps ran to 3 ns (4.5
and 5.0 ps not run to the end). The whole bench at 2.5 ps at tt, ss and ff: benches/loop.tcl's
presets name the runs.
