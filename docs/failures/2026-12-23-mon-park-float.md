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

**Fix.** The park holds Xc low statically: per path a NOR2 (Npk*, nfin 1, slvt) gives sXpk =
NOR(sX3b, sXk4), high for sX3:1 = 7 only, from the select inverter's and the park AOI's outputs,
and one NMOS (Nqahold, Nqbhold, nfin 1, slvt) from Xc to vss on it. In park Xc (and Xr4 through
the on enable) is tied to vss whatever the level-1 node does; in every other code the hold is off
and its drain is on Xc, the node all ten inputs pass, so it loads them alike. The NOR's series node
is driven in every code. The function is unchanged (a and b low in park, the same selection
otherwise); the parked output now goes low when the code is set, not when the parked pair's level-1
node next rises (docs/failures/2026-12-21-mon-static-park-settle.md). mon_mux: 234 devices (224);
the monitor 383 transistors; the loop deck 10 more. Every bench that holds mon_mux moves by it:
loop, monitor, and the model bench (mon_mux as the phases' load, codes 0 and 1: the hold off, its
gates on static lines).

What the hold moves (a design run, tt, 2026-12-23: the mux alone, inputs 4 GHz pulses with 20 ps
edges, outputs into nfin 11 inverters, the netlists before and after): in -> a and in -> b delay
+0.060 to +0.064 ps rising and +0.052 to +0.056 ps falling at codes 0, 3, 8 and 9 alike (lanes
against phases within 5 fs), a parked output within 23 uV of 0 V (38 uV before), the supply current
+0.08 %.

Tried first (commit 5673122): one NMOS a path from Xr4 to vss on sXk4b, the pair's enable on sX3
in series with it: the same hold with one device, but its drain on Xr4 loads the lanes' path only
(codes 8 and 9 +0.070 / +0.074 ps rising and +0.031 / +0.032 ps falling at tt, codes 0 and 3
within 3 fs). In the monitor bench at ss (`MON_SPEC_WORKERS=2 signoff sim signoff/guphi.toml
monitor --corner ss`, 2026-12-23, against the same bench on ebe721a run beside it) every lane
reading moved (lane -0.071 ps on average, lane_edge -0.088, the phases' spacing readings 0.000) and
err_ps read 1.352 ps against 1.263 (limit 1.5): not an exact mend, so it was replaced.

**Checked.** The failing deck with the first hold added in its copy of the cells (3 ns from rest,
2026-12-23): 1.5, 1.75, 2.0, 2.25, 2.4, 2.5, 2.6, 2.75, 3.0, 3.25, 3.5 and 4.0 ps ran to 3 ns (4.5
and 5.0 ps not run to the end); with the NOR2 hold, 2.4 and 2.5 ps (the two that had stopped) ran to
3 ns. The whole bench at 2.5 ps at tt, ss and ff, with either hold: benches/loop.tcl's presets name
the runs. The monitor bench with the NOR2 hold: not run yet (its lane readings should not move
against the phases', by the check above; the common +0.06 ps leaves its differences).
