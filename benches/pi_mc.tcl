# pi_mc.tcl: the interpolator's mismatch bench (bench `pi_mc`), a signoff command bench; with no
# SIGNOFF_DIR set, the same bench as a design aid (`make pi-linearity`, options below).
#
# What is simulated, at the corner of SIGNOFF_HEADER (every leaf cell its xschem netlist from
# SIGNOFF_NETLIST, the lane from spice/lane.spice):
#   - eight phases 45 degrees apart at 4 GHz: for each, a smooth ring-like source behind 500 ohm into
#     the project's phase_buf: v = vdd/2 (1 + tanh(a sin(2 pi (t - k T/8) / T)) / tanh(a)), a set so
#     that the slope at vdd/2 is 17 mV/ps, about the ring's own (pi_mc::src_a). The eight are ideal
#     in time, the buffers are transistors with their mismatch. Smooth sources, not pulses: the
#     pulses' corners put 44 to 49 % of the time points within 3 ps after them. Each phase net also
#     carries its other loads in the design: the second lane's pi_mux input (its input inverter,
#     slvt nfin 2/2, as Nu_k in pi_mux) and a mon_mux input (the two level-1 data devices of nfin 3,
#     one a path, stood in for by two slvt inverters of nfin 3/3), each output with {cwire}. These
#     stand-ins are the bench's own subcircuits (pi_mc_pi_in, pi_mc_mon_in); the cells pi_mux and
#     mon_mux whole are not simulated as loads, to keep the cost down (a real mon_mux is 208
#     devices).
#   - one lane (spice/lane.spice: pi_mux, pi_pulse, 19 pi_ret, 16 pi_leg, pi_out) on its own supply
#     vddl (for its power). Its ibn pin is fed
#     by the transistor bias cell (bias, on vdd, en high) from its ipi0 mirror; ipi1 goes into a
#     diode standing for the other lane's (nmos_slvt nfin 1, as pi_out's Nd), ibias into a diode
#     standing for the pump's input (nmos_lvt nfin 8). The bias cell's devices draw their mismatch
#     like every other, so each sample's ibn moves with it (and with the corner: 19.5, 15.3, 26.1 uA
#     at tt, ss, ff, nominal).
#   - out loaded by its next stages: a mon_mux input (in8; the same stand-in as on the phases), an
#     slvt inverter of nfin 2/2 for the lane clock's receiver (pi_mc_clk_in) and {1f*cscale} of
#     clock wire.
#   - the code, one code a cycle, both ways (pi_mc::both_ways): up, codes 0, 1, ..., 127 and 0
#     again (127 -> 0 one step up), then down, 127, 126, ..., 1, 0 (0 -> 127 one step down); each
#     code either side of a segment boundary (c mod 16 = 0 or 15) held two cycles (pi_mc::schedule),
#     so that every boundary is read between two held codes whichever way it is crossed: 146
#     windows up and 144 down. Then the codes at the logic's own pace (pi_mc::slew_tail): guphi_ctrl
#     moves a lane's code one step a reference cycle (8 lane periods) toward a written one, never
#     more (docs/registers.md), so a written jump reaches the lane as single steps 8 cycles apart:
#     0 for 8 windows (after the ramps' last 0), 127 for 8, then 0 for 8: the wrap boundary down and
#     up at that pace, read between the last windows of each (dnl_slew_lsb). 314 windows in all. The codes go on the lane's pins as guphi_ctrl drives them
#     (lib/lane_code.tcl): s2..s0 the Gray code of c[6:4], t_i = (i < c[3:0]) xor c[4]. Each pin is
#     a PWL source with 20 ps edges behind 1 kohm (the logic's code register and its output's
#     drive), its edges the bench's code clock: the code of window k+1 is set delta after te(k) =
#     tsettle + k T + d_ph0 + latency + u(k) T/128, the output edge that the nominal latency
#     predicts (u the code counted the short way round: 127 -> 0 is +1, 0 -> 127 is -1). The lane's
#     retiming latches take it at their next pulse (spice/lane.spice, cells/pi_pulse.sch), so the
#     source must change well clear of the pulses on both sides: the retiming, not the source,
#     decides when the code lands (delta and its distances to the pulses: pi_mc::delta below).
#     These times come from the ideal phase sources and the nominal run only, the same for every
#     sample: they do not move with a sample's mismatch. tsettle: pi_out's duty-cycle loop settles
#     from its start state (lib/lane_code.tcl dcc_ic) and the lane's power-up (pi_mc::tsettle).
#   - a raw jump (design-aid mode, -jump c1,c2,...: codes many steps apart in consecutive windows,
#     which the logic never drives) after all the rest: not a circuit failure and left out of the
#     linearity; jump_high_ps and jump_low_ps are the least pulses of out that end after the last
#     window before it (pi_mc::pulses_in). None under signoff. The lane alone does not take a raw
#     jump cleanly (-codes 0,1,2 -jump 64,64,0,0,50,50,0,0, nominal, 2026-12-22, on the pulse from
#     ph[s]'s fall: least high / low pulse 51.4 / 88.7 ps at tt, 92.4 / 123.3 at ss, 47.7 / 32.2 at
#     ff, read from the runs' wrdata; 100.3 / 39.2, 40.8 / 67.7 and 39.9 / 41.7 ps on the pulse from
#     ph[s]'s rise): hence the logic's slew.
#   - latency and d_ph0 come from a short nominal run first (code 0 held, 2 ns): d_ph0, ph0's
#     crossing after its source's edge; the latency, out's rise after ph0's rise, found as the sum of
#     the stage delays (ep - en, outp - outn, fp - fn at zero, out at vdd/2, each the first crossing
#     after the one before; each stage is far shorter than a period, so the sum is not the latency
#     modulo T). out's rising edge comes from ph0's falling edge (ph4's rising one): 235.8 ps after
#     ph0's rise at tt (stages 17.6 + 18.9 + 40.5 + 32.3 ps after ph0's fall), 263.5 ps at ss, 213.6
#     ps at ff (design-aid mode, 2026-12-20).
# Mismatch: every transistor of the deck (lane, the eight phase_buf, the bias cell, the load
# stand-ins: 787, the same names as ngspice's expanded listing, which the bench checks) gets
# delvtrand drawn from a Gaussian of sigma SIGNOFF_VT_SIGMA, set by ngspice alter before the
# transient. Sample k (k = 1..30) draws from the fixed seed 1000 + k (a linear congruential
# generator and Box-Muller, pi_mc::rng_*), one number a device in the order of the bench's device
# walk. No nominal sample is run under signoff (the latency run is nominal but measures no figure).
# The runs: trap, one thread each, each from `uic` with `.ic` on every retiming latch's x, q and qb
# at its first window's code (from the simulator's zero guess the 19 bistable latches leave no
# operating point: docs/failures/2026-12-20-pi-retime-latch.md; the lane's bias needs no start-up,
# and the deck settles for tsettle before the first window); the samples' decks (pi_mc_sNN.cir) are split over four worker
# processes side by side (worker w runs samples w+1, w+5, ...: one sample each of CI's four, so
# that at nice 19 under CI the corner ends with its slowest sample, not with a worker's second;
# two workers until 2026-12-21; the figures do not depend on the split), each ngspice in SIGNOFF_DIR, its log pi_mc_sNN.log. A run that ngspice stops short
# ("timestep too small") is run again once from the start at half the maximum step (noted).
#
# Maximum step 2.5 ps. With the smooth sources, 5 ps still stops: the nominal latency run at tt,
# "timestep too small" at 45 ps, node pr0 (design-aid mode, 2026-12-20); before them 5 and 10 ps
# stopped the same way (docs/failures/2026-12-19-pi-mc-timestep.md).
#
# What it measures, for each sample. Its own latency first: out's rising crossing of vdd/2 in its
# first held window (window 1, the second of code 0) less its ph0 crossing there. Then window k's
# edge is expected at ph0's crossing of window k + that latency + u(k) T/128, and every window must
# hold exactly one rising edge of out within T/2 of it, whose high pulse (to the next falling
# crossing) and the low pulse before it (from the falling crossing before) each last at least 0.4 T
# (pi_mc::windows): no runt and no edge missing. A window that fails is a circuit failure: it is
# printed with its sample, seed, window and code, the other samples are still measured, and the
# bench then fails (no figure but cpu_min); no sample is dropped. phase(k) = (out's rise of window
# k) - (ph0's rising crossing nearest tsettle + k T + d_ph0), both from the run's wrdata
# (measure::crossings). For each direction (up: codes 0..127 and the repeat of 0; down: 0, 127, ...,
# 1, 0) two sets of 129 phases, one a code:
#   static: the held codes from their second window, every other code from its one window: the
#     figures the rows read;
#   once a cycle: every code from its first window, each code stepped once a cycle from the one
#     before: printed beside them (inl_step_ps, dnl_step_lsb), for the datasheet.
# pi_mc::linearity on each: the residual r(k) = phase(k) - u(k) T/128, unwrapped so that
# consecutive residuals differ by less than T/2;
#   INL(c) = r - offset over the direction's 128 codes, the offset the minimax one ((max + min)/2);
#   inl = largest |INL|; DNL = (r(k+1) - r(k)) / (T/128 (u(k+1) - u(k))) over the direction's 128
#   steps (the wrap step included), positive for a step larger than its ideal either way;
#   dnl = largest |DNL|.
# A sample's figures are those of its worse direction (pi_mc::worse_dir; each direction's INL with
# its own offset).
# Figures: inl_ps and dnl_lsb, the largest static figures over the samples and both directions
# (each with its own sample); inl_up_ps, inl_down_ps, dnl_up_lsb, dnl_down_lsb, dnl_step_up_lsb,
# dnl_step_down_lsb, each direction's own; inl_step_ps, dnl_step_lsb the worse once a cycle;
# dnl_slew_lsb, the largest step at the logic's pace; samples, the count of mismatch samples;
# worst_sample, the sample of the largest static INL (its table is pi_mc_worst.csv in SIGNOFF_DIR:
# code, phase_ps, inl_ps, dnl_lsb, of its worse direction; every sample's are pi_mc_sNN.up.csv and
# pi_mc_sNN.down.csv, and .step.csv once a cycle); dnl_worst_sample; high_min_ps and low_min_ps,
# the least high and low pulses over the windows and samples;
# latency_min_ps, latency_max_ps over the samples; edge_late_ps, the largest (out's edge - te(k))
# over the windows and samples (the code's source changes 190 ps before te(k) and the latches take
# it at the next pulse, which ends 10 to 55 ps before te(k), after the falling phase edges that
# make out's edge; the edge is read against the code it was made by); power_mw, the lane's mean supply power (vddl: without the bias cell) over the windows,
# mean over the samples; latency_ps (nominal); cpu_min (the user and system time of every ngspice
# run, from bash's `times`), sim_ns (simulated time of all runs), devices, workers.
#
# Cost: about 89 ns a sample (10 ns settling, 314 periods both ways and at the logic's pace, the
# last high pulse; 42 ns until 2026-12-22: 6 ns, the ramp up alone and a jump of two windows),
# 823 transistors (811 before the duty-cycle loop's offset was halved on 2026-12-22, 787 before
# pi_out's duty-cycle loop and pi_pulse's four delay stages; 721 before
# the retiming register and the even/odd multiplexer). A sample took 8.0 to 8.8 CPU minutes at ss
# (479 to 528 CPU s, 84.8 ns, 6 ns of settling, three workers beside other simulations: the run of
# 2026-12-22 below), about twice the 4.5 to 8 of the ramp up alone. Samples under signoff:
# PI_MC_SAMPLES, default 4 (CI's budget); `make pi-mc-sweep` runs the specification's 30, whose
# figures go in the datasheet. The row
# pi_samples (at least 30) stays pending while CI runs fewer.
#
# Results, both ways (signoff sim signoff/guphi.toml pi_mc --corner ss, PI_MC_WORKERS=3, 4 samples,
# 2026-12-22 19:30-19:50 UTC, the lane with the pulse from ph[s]'s fall and pi_out's loop before
# its offset was halved, 6 ns of settling): inl_ps 1.35 (up 1.35, down 1.28), dnl_lsb 0.49 (up 0.48,
# down 0.49), once a cycle 1.43 ps and 0.71 LSB (down), dnl_slew_lsb 0.17, least high / low pulse
# 119.1 / 113.0 ps, lane 0.377 mW, 34.7 CPU min; no circuit failure. The CI run named in the README
# has all three corners on the present lane. 30 samples at ss on the present lane (make pi-mc-sweep
# CORNER=ss PI_MC_WORKERS=8, 2026-12-22 20:03-20:44 UTC, 267.6 CPU minutes, measured with reuse after
# a slip in the raw-jump reading was mended): inl_ps 2.15 (up 2.15, down 1.89), dnl_lsb 0.63 (up
# 0.60, down 0.63), once a cycle 2.15 ps and 1.0005 LSB (sample 9, 0 -> 127), dnl_slew_lsb 0.29,
# least high / low pulse 117.6 / 116.7 ps, lane 0.375 mW; no circuit failure (docs/datasheet.md).
# Before, up only:
# Results in the CI run of fd12e4b (2026-12-21, 4 samples, the lane with pi_out's duty-cycle loop and
# the retiming pulse from the earlier phase; static figures, once a cycle in brackets; no circuit
# failure; the jump's own window in the last column):
#   tt  inl_ps 1.34 (1.23)  dnl_lsb 0.41 (0.32)  least high pulse 121.6 ps  lane 0.501 mW  33.8 CPU min  126.0 ps
#   ss  inl_ps 1.67 (1.67)  dnl_lsb 0.53 (0.45)  least high pulse 119.8 ps  lane 0.376 mW  33.4 CPU min  121.5 ps
#   ff  inl_ps 1.28 (1.27)  dnl_lsb 0.33 (0.33)  least high pulse 121.7 ps  lane 0.693 mW  34.8 CPU min  129.4 ps
# 30 samples (make pi-mc-sweep, the same lane, 2026-12-21): tt inl_ps 1.40, dnl_lsb 0.57, least high
# pulse 117.3 ps (135.7 CPU min); ss 2.14, 0.70, 115.6 ps (230.1 CPU min); ff 1.46, 0.49, 117.6 ps
# (206.3 CPU min): docs/datasheet.md.
# Earlier results (signoff sim signoff/guphi.toml pi_mc --corner C --out build/sim_pi_C, 4 samples, the lane
# of commit 7ed9015 (later commits change comments only), 2026-12-20; static figures, once a cycle
# in brackets; no circuit failure at any corner):
#   tt  inl_ps 1.55 (1.42)  dnl_lsb 0.41 (0.32)  least high pulse 116.2 ps  lane 0.508 mW  41.8 CPU min  08:46-09:12 UTC
#   ss  inl_ps 2.47 (2.47)  dnl_lsb 0.59 (0.43)  least high pulse 109.8 ps  lane 0.377 mW  38.2 CPU min  09:12-09:33 UTC
#   ff  inl_ps 1.37 (1.32)  dnl_lsb 0.32 (0.32)  least high pulse 119.4 ps  lane 0.704 mW  36.9 CPU min  09:33-09:52 UTC
# Before (the A/B multiplexer, no retiming; commit ee4e341): tt 1.47 (1.80), 0.81 (1.49); ss 2.62
# (2.62), 1.39 (1.41); ff a circuit failure (seed 1001, a high pulse of 97.7 ps at the boundary 95 ->
# 96: docs/failures/2026-12-20-pi-ff-boundary-pulse.md); lane power 0.47, 0.35, about 0.67 mW.
# With the wire doubled (tclsh benches/pi_mc.tcl -corner C -samples 1 -cwire 3e-16, design-aid mode,
# sample 1 only, 2026-12-20): ss inl_ps 3.17 (2.99), dnl_lsb 0.58 (0.53), least high pulse 163.6 ps,
# 8.7 CPU min; tt 1.67 (1.64), 0.36 (0.28), 144.1 ps, 8.2 CPU min; ff 1.41 (1.32), 0.28 (0.29),
# 137.7 ps, 8.0 CPU min (before: ss 2.44 (1.87), 1.67 (1.04); tt 1.73 (1.44), 1.04 (0.51); ff 1.47
# (1.27), 0.75 (0.66)). At ss the doubled wire moves sample 1's INL from 2.47 to 3.17 ps.
# The largest static DNL steps are now those out of and into the first code of a segment (16k ->
# 16k + 1 and 16k - 1 -> 16k, at ss up to 0.59 LSB, seed 1004), of alternating sign from an even to
# an odd segment: the same two legs (15 into, 0 out of) move there in every segment, and a leg's
# pair offsets enter its step with opposite signs in even and odd segments; the static figure also
# compares a held code's second window with a neighbour stepped once a cycle (nominal at tt: -0.18
# and +0.30 LSB around code 16, against -0.01 and +0.13 once a cycle).
#
# Knobs under signoff (signoff sets neither): PI_MC_SAMPLES=N runs samples 1..N (default 4),
# PI_MC_CODES=c1,c2,... only those codes.
#
# It fails (exits non-zero) on a missing variable or file, an ngspice run that fails or stops short
# (after its one rerun), a log line of bench::ngspice's errors (or an alter that finds no device), a
# device count that differs from ngspice's listing, a ph0 edge missing from a window, a circuit failure (a
# window without exactly one rising edge of out and a high pulse of at least 0.4 T), or
# a garbled measurement (lib/bench.tcl, lib/measure.tcl, pi_mc::*; tests in tests/pi_mc.test).
#
# Design-aid mode (no SIGNOFF_DIR; from the project's root, after `make netlists`): the same deck
# writer and run, with a header and netlist it makes itself from the specification's corner table
# and build/netlist/ in build/dev/pi_mc/CORNER (or -run DIR):
#   tclsh benches/pi_mc.tcl ?-corner tt|ss|ff? ?-codes all|step:N|c1,c2,...? ?-samples N? ?-from K?
#        ?-nominal 0|1? ?-workers 1? ?-tmax 2.5e-12? ?-settle 6e-9? ?-freq 4e9? ?-cwire F?
#        ?-mcmatch GLOB? ?-run DIR? ?-reuse 0|1?
# -samples N -from K runs samples K..N; -nominal 1 adds sample 0 (no mismatch), printed as
# nominal_inl_ps and nominal_dnl_lsb. -codes all and step:N end with a repeat of code 0 (counted
# in DNL only); with step:N each DNL is the step's error over N LSB, a rough figure (the RC poles remember
# the previous cycle's mix: a code after a jump of 6 LSB read 0.9 LSB off at ss, nominal, 2026-12-20). -mcmatch GLOB
# applies the mismatch only to the devices whose ngspice name matches GLOB (e.g. "n.xdut.xl*.nt"
# for the leg tails); every device still draws its number. -reuse 1 runs nothing: it measures the
# runs already in the folder whose decks are the ones it would write, and leaves out (noted) the
# samples whose runs have not ended.

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib bench.tcl]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib lane_code.tcl]
source [file join $here .. lib phase_src.tcl]

namespace eval pi_mc {
    variable ncode 128
    # seed of sample k: base + k
    variable seed_base 1000
    # the code lines of window k change this long after the expected output edge of window k - 1
    # (negative: before it); the lane's retiming latches take them at their next pulse, which comes
    # 37 to 86 ps before that edge over the codes and corners (pi_pulse clocked from ph[s]'s fall):
    # at -190 ps the source's edges (10 to 90 %) keep 78 ps or more from the pulse on either side
    # (tt 83.6 / 95.6 ps before / after, ss 82.6 / 87.5, ff 78.0 / 106.5: the decks of the failure
    # note "A downward segment boundary lands in a falling edge at ss", rerun with the pulse saved,
    # 2026-12-22; -70 ps, with the pulse from ph[s]'s rise until then, falls inside the new pulse)
    variable delta -190e-12
    # edges of the code lines (PWL)
    variable tedge 20e-12
    # the slope of the phase sources at vdd/2 (V/s): about the ring's own
    variable srcslope 17e9
    # the least high pulse of out, as a share of the period
    variable minhigh 0.4
    # the settle before the first window (s): pi_out's duty-cycle loop of 2026-12-22 from its start
    # state (lib/lane_code.tcl dcc_ic) puts the edge within 0.2 ps and the duty within 0.5 % of their
    # final values after 5.7 to 9.3 ns over seven runs, the slowest ss seed 1024 (pi_out's header)
    variable tsettle 10e-9
}

# The shape factor a of the phase sources vdd/2 (1 + tanh(a sin(w t)) / tanh(a)): the one whose
# slope at vdd/2, vdd/2 a w / tanh(a), is srcslope (bisection; a/tanh(a) grows with a).
# (lib/phase_src.tcl, the phase sources of this bench and of the monitor's)
proc pi_mc::src_a {vdd T} {
    variable srcslope
    return [phase_src::shape_a $vdd $T $srcslope]
}

# ---------------------------------------------------------------------------------------------
# The arithmetic (tests/pi_mc.test). Each raises an error starting "pi_mc::PROC:" on a missing,
# garbled or out-of-range input.

# A list of codes (integers 0..127) -> the unwrapped codes u: u0 = c0, and each next code counted
# from the one before the short way round the 128 codes, u(k) = u(k-1) + d, d = c(k) - c(k-1)
# taken into -63..64: the interpolator's phase moves by d LSB, so 127 -> 0 is one step of +1 (to
# 128) and 0 -> 127 one of -1; a step of exactly 64 LSB (half a period either way) counts +64.
proc pi_mc::unwrap_codes {codes} {
    variable ncode
    if {[catch {llength $codes} n] || $n < 2} { error "pi_mc::unwrap_codes: at least two codes needed, got \"$codes\"" }
    set out {}
    set prev {}
    set half [expr {$ncode / 2}]
    foreach c $codes {
        if {![string is integer -strict $c] || $c < 0 || $c >= $ncode} {
            error "pi_mc::unwrap_codes: not a code 0..[expr {$ncode - 1}]: \"$c\""
        }
        if {$prev eq {}} {
            set u $c
        } else {
            set d [expr {($c - $prev) % $ncode}]
            if {$d > $half} { set d [expr {$d - $ncode}] }
            set u [expr {$u + $d}]
        }
        lappend out $u
        set prev $c
    }
    return $out
}

# INL and DNL of one sample. T: the period (s); units: the unwrapped codes of the windows (from
# unwrap_codes); phases: each window's output phase against ph0 (s), in any whole number of periods
# (taken modulo T here and unwrapped); ninl: how many leading windows count in the INL (the rest,
# such as a repeat of code 0 after 127, count only in the DNL steps).
# residual r(k) = phase(k) - u(k) T/128, unwrapped so that r(k) - r(k-1) lies within +-T/2;
# INL(k) = r(k) - offset, the offset (max + min)/2 of r over the INL windows: the minimax offset;
# DNL(k) = (r(k+1) - r(k)) / (T/128 (u(k+1) - u(k))), the step from window k to k+1 less its ideal,
# in LSB of its ideal size (a step down, u(k+1) < u(k), reads positive when it is larger than its
# ideal, as a step up does); dnl = largest |DNL(k)|, inl = largest |INL(k)| = (max - min)/2.
# Returns a dict: inl (s), dnl (LSB), offset (s), res (s, the unwrapped residuals), inls (s, the
# INL of every window), dnls (LSB, one a step), inl_at, dnl_at (the window of the largest; for
# dnl_at, the window the step starts from).
proc pi_mc::linearity {T units phases {ninl {}}} {
    variable ncode
    if {![string is double -strict $T] || $T <= 0} { error "pi_mc::linearity: T is not a positive number: \"$T\"" }
    if {[catch {llength $units} nu] || [catch {llength $phases} np]} { error "pi_mc::linearity: units or phases is not a list" }
    if {$nu != $np} { error "pi_mc::linearity: $nu units but $np phases" }
    if {$np < 2} { error "pi_mc::linearity: at least two windows needed, got $np" }
    if {$ninl eq {}} { set ninl $np }
    if {![string is integer -strict $ninl] || $ninl < 2 || $ninl > $np} { error "pi_mc::linearity: ninl must be 2..$np, not \"$ninl\"" }
    set lsb [expr {$T / double($ncode)}]
    set res {}
    set prev {}
    set pu {}
    foreach u $units p $phases {
        if {![string is integer -strict $u]} { error "pi_mc::linearity: unit is not an integer: \"$u\"" }
        if {![string is double -strict $p] || $p != $p || abs($p) > 1e-3} { error "pi_mc::linearity: phase is not a number of s: \"$p\"" }
        if {$pu ne {} && $u == $pu} { error "pi_mc::linearity: two windows in a row at the same unit $u" }
        set r [expr {fmod($p, $T) - $u * $lsb}]
        if {$prev ne {}} { set r [expr {$r - $T * round(($r - $prev) / $T)}] }
        lappend res $r
        set prev $r
        set pu $u
    }
    set rin [lrange $res 0 [expr {$ninl - 1}]]
    set mx [tcl::mathfunc::max {*}$rin]
    set mn [tcl::mathfunc::min {*}$rin]
    set off [expr {($mx + $mn) / 2.0}]
    set inls {}
    set inl 0.0
    set inl_at 0
    set k 0
    foreach r $res {
        set e [expr {$r - $off}]
        lappend inls $e
        if {$k < $ninl && abs($e) > $inl} { set inl [expr {abs($e)}]; set inl_at $k }
        incr k
    }
    set dnls {}
    set dnl 0.0
    set dnl_at 0
    for {set k 0} {$k + 1 < $np} {incr k} {
        set du [expr {[lindex $units $k+1] - [lindex $units $k]}]
        set e [expr {([lindex $res $k+1] - [lindex $res $k]) / ($lsb * $du)}]
        lappend dnls $e
        if {abs($e) > $dnl} { set dnl [expr {abs($e)}]; set dnl_at $k }
    }
    return [dict create inl $inl dnl $dnl offset $off res $res inls $inls dnls $dnls inl_at $inl_at dnl_at $dnl_at]
}

# The largest INL and DNL of ROWS, a list of {key inl dnl}, each with the key it came from (on a
# tie, the first); WHAT names the key ("sample", "dir"), CALLER the proc for the messages. Returns
# a dict: inl, inl_WHAT, dnl, dnl_WHAT.
proc pi_mc::largest {rows what caller} {
    if {[catch {llength $rows} n] || $n < 1} { error "pi_mc::$caller: no rows" }
    set best {}
    foreach r $rows {
        if {[llength $r] != 3} { error "pi_mc::$caller: a row is not {$what inl dnl}: \"$r\"" }
        lassign $r k i d
        foreach x [list $i $d] {
            if {![string is double -strict $x] || $x != $x || $x < 0} { error "pi_mc::$caller: $what $k: not a figure: \"$x\"" }
        }
        if {$best eq {}} { set best [dict create inl $i inl_$what $k dnl $d dnl_$what $k]; continue }
        if {$i > [dict get $best inl]} { dict set best inl $i; dict set best inl_$what $k }
        if {$d > [dict get $best dnl]} { dict set best dnl $d; dict set best dnl_$what $k }
    }
    return $best
}

# The worst of the samples. rows: a list of {sample inl dnl}. Returns a dict: inl, inl_sample, dnl,
# dnl_sample (the largest of each and the sample that gave it; on a tie, the first).
proc pi_mc::worst {rows} { largest $rows sample worst }

# For each window k, the edge of EDGES (crossing times, s) nearest to WANT(k), which must lie
# within TOL of it. Returns the list of those edges; an error names the first window without one.
proc pi_mc::nearest_edges {edges want tol what} {
    if {[catch {llength $edges} ne] || [catch {llength $want}]} { error "pi_mc::nearest_edges: edges or want is not a list" }
    if {$ne == 0} { error "pi_mc::nearest_edges: no $what edges at all" }
    set out {}
    set i 0
    set k 0
    foreach w $want {
        while {$i + 1 < $ne && abs([lindex $edges $i+1] - $w) <= abs([lindex $edges $i] - $w)} { incr i }
        set e [lindex $edges $i]
        if {abs($e - $w) > $tol} {
            error [format "pi_mc::nearest_edges: window %d: no %s edge within %.1f ps of %.4f ns (nearest %.4f ns)" \
                       $k $what [expr {$tol * 1e12}] [expr {$w * 1e9}] [expr {$e * 1e9}]]
        }
        lappend out $e
        incr k
    }
    return $out
}

# The bench's windows for a list of codes: each code on either side of a segment boundary (c mod 16
# = 0 or 15: the first and the last of a segment) is held two windows, every other code one, so
# that each boundary is read between two held codes, whichever way it is crossed. Returns a dict:
# wcodes, the code of each window; static, for each input code the window that the rows read (the
# second of a held code, else its one window); step, for each input code its first window (the
# code stepped once a cycle from the code before).
proc pi_mc::schedule {codes} {
    variable ncode
    if {[catch {llength $codes} n] || $n < 2} { error "pi_mc::schedule: at least two codes needed, got \"$codes\"" }
    set wc {}; set st {}; set sp {}
    foreach c $codes {
        if {![string is integer -strict $c] || $c < 0 || $c >= $ncode} { error "pi_mc::schedule: not a code 0..[expr {$ncode - 1}]: \"$c\"" }
        lappend sp [llength $wc]
        lappend wc $c
        if {$c % 16 == 0 || $c % 16 == 15} { lappend wc $c }
        lappend st [expr {[llength $wc] - 1}]
    }
    return [dict create wcodes $wc static $st step $sp]
}

# The codes both ways: 0, 1, ..., 127, 0 up (one LSB a step, 127 -> 0 included), then 127, 126,
# ..., 1, 0 down (0 -> 127 included), the 0 between them shared. Returns {codes parts}: parts, one
# {first last ninl dir} a direction, first and last the indices of its codes in the list (the
# direction's linearity takes codes first..last; its INL the first ninl of them, the repeat of its
# first code counting in the DNL only).
proc pi_mc::both_ways {} {
    variable ncode
    set codes {}
    for {set c 0} {$c < $ncode} {incr c} { lappend codes $c }
    lappend codes 0
    for {set c [expr {$ncode - 1}]} {$c >= 0} {incr c -1} { lappend codes $c }
    return [list $codes [list [list 0 $ncode $ncode up] [list $ncode [expr {2 * $ncode}] $ncode down]]]
}

# The codes at the logic's own pace after the two ramps (which end at code 0): {code count} pairs,
# one code a reference cycle (8 lane periods: guphi_ctrl steps a lane's code once a cycle of
# clk_ref, a divide-by-8 of the ring), down across the wrap boundary and back up: 0 for 8 windows
# (after the ramp's last), 127 for 8, then 0 for 8.
proc pi_mc::slew_tail {} { return {0 8 127 8 0 8} }

# The worse of the directions of one sample. rows: a list of {dir inl dnl}. Returns a dict inl,
# inl_dir, dnl, dnl_dir (the largest of each and the direction it came from; on a tie, the first).
proc pi_mc::worse_dir {rows} { largest $rows dir worse_dir }

# The check of every window. rises, falls: out's rising and falling crossings (s, increasing);
# centres: where each window's rising edge is expected (s); T: the period; minhigh: the least high
# and low pulse (s). Window k spans centre(k) +- T/2: it must hold exactly one rising edge, the high
# pulse that it starts (up to the next falling edge) must last at least minhigh, and so must the
# low pulse that ends at it (from the falling edge before; the first window's low pulse is not
# read when out has not fallen before it). Returns a list of {rise high low} a window (low empty
# where it is not read); an error "pi_mc::windows: window K: ..." names the first window that fails.
proc pi_mc::windows {rises falls centres T minhigh} {
    foreach {nm l} [list rises $rises falls $falls centres $centres] {
        if {[catch {llength $l} n]} { error "pi_mc::windows: $nm is not a list" }
        foreach x $l { if {![string is double -strict $x] || $x != $x} { error "pi_mc::windows: $nm holds a non-number: \"$x\"" } }
    }
    foreach x [list $T $minhigh] { if {![string is double -strict $x] || $x <= 0} { error "pi_mc::windows: T or minhigh is not a positive number: \"$x\"" } }
    if {![llength $centres]} { error "pi_mc::windows: no windows" }
    set out {}
    set k 0
    foreach c $centres {
        set in {}
        foreach r $rises { if {$r >= $c - $T / 2 && $r < $c + $T / 2} { lappend in $r } }
        if {[llength $in] != 1} {
            error [format "pi_mc::windows: window %d: %d rising edges of out within +-%.1f ps of %.4f ns, not one" \
                       $k [llength $in] [expr {$T / 2 * 1e12}] [expr {$c * 1e9}]]
        }
        set r [lindex $in 0]
        set f {}
        set fb {}
        foreach x $falls {
            if {$x < $r} { set fb $x; continue }
            if {$x > $r} { set f $x; break }
        }
        if {$f eq {}} { error [format "pi_mc::windows: window %d: no falling edge of out after its rise at %.4f ns" $k [expr {$r * 1e9}]] }
        set h [expr {$f - $r}]
        if {$h < $minhigh} {
            error [format "pi_mc::windows: window %d: high pulse %.1f ps, less than %.1f ps" $k [expr {$h * 1e12}] [expr {$minhigh * 1e12}]]
        }
        set lo {}
        if {$fb ne {}} {
            set lo [expr {$r - $fb}]
            if {$lo < $minhigh} {
                error [format "pi_mc::windows: window %d: low pulse %.1f ps before its rise, less than %.1f ps" $k [expr {$lo * 1e12}] [expr {$minhigh * 1e12}]]
            }
        } elseif {$k > 0} {
            error [format "pi_mc::windows: window %d: no falling edge of out before its rise at %.4f ns" $k [expr {$r * 1e9}]]
        }
        lappend out [list $r $h $lo]
        incr k
    }
    return $out
}

# The least high and the least low pulse of out that end within t0..t1: rises, falls (s,
# increasing). Returns {high low}, each empty where no such pulse ends there.
proc pi_mc::pulses_in {rises falls t0 t1} {
    foreach {nm l} [list rises $rises falls $falls] {
        if {[catch {llength $l}]} { error "pi_mc::pulses_in: $nm is not a list" }
        foreach x $l { if {![string is double -strict $x] || $x != $x} { error "pi_mc::pulses_in: $nm holds a non-number: \"$x\"" } }
    }
    set ev {}
    foreach r $rises { lappend ev [list $r 1] }
    foreach f $falls { lappend ev [list $f 0] }
    set ev [lsort -real -index 0 $ev]
    set hi {}; set lo {}
    set prev {}
    foreach e $ev {
        lassign $e t up
        if {$prev ne {} && [lindex $prev 1] != $up && $t >= $t0 && $t <= $t1} {
            set w [expr {$t - [lindex $prev 0]}]
            if {$up} { if {$lo eq {} || $w < $lo} { set lo $w } } else { if {$hi eq {} || $w < $hi} { set hi $w } }
        }
        set prev $e
    }
    return [list $hi $lo]
}

# The delay of a chain of stages: t0, the start event (s); diffs, the signals of the middle stages
# (each taken at zero, in either direction); out and level, the last stage, taken at its first
# crossing of level after the last middle one. Each event is the first crossing after the one
# before. Returns {delay {stage delays} rise|fall}, the last the direction of out's crossing.
proc pi_mc::chain_latency {t t0 diffs out level} {
    set ev $t0
    set st {}
    set dir {}
    set k 0
    foreach v [concat $diffs [list $out]] {
        set lv [expr {$k < [llength $diffs] ? 0.0 : $level}]
        set next {}
        foreach d {rise fall} {
            foreach e [measure::crossings $t $v $lv $d] {
                if {$e > $ev} {
                    if {$next eq {} || $e < [lindex $next 0]} { set next [list $e $d] }
                    break
                }
            }
        }
        if {$next eq {}} { error "pi_mc::chain_latency: stage [expr {$k + 1}] does not cross after [format %.4g $ev] s" }
        lappend st [expr {[lindex $next 0] - $ev}]
        lassign $next ev dir
        incr k
    }
    return [list [expr {$ev - $t0}] $st $dir]
}

# ---- seeded Gaussian (a linear congruential generator and Box-Muller; fixed, portable) ----
proc pi_mc::rng_seed {s} { variable rng; set rng [expr {($s * 2654435761 + 12345) % 2147483648}] }
proc pi_mc::rng_u {} { variable rng; set rng [expr {(1103515245 * $rng + 12345) % 2147483648}]; return [expr {($rng + 0.5) / 2147483648.0}] }
proc pi_mc::rng_g {} { return [expr {sqrt(-2.0 * log([rng_u])) * cos(6.283185307179586 * [rng_u])}] }

# ---------------------------------------------------------------------------------------------
# The device list, for mismatch: the subcircuits of the included files (and of the deck's own text),
# walked from the deck's top-level instances.

proc pi_mc::readsubs {text} {
    variable sub
    set cur {}
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\.include\s+(\S+)} $l -> inc]} {
            set inc [string trim $inc {"'}]
            if {[file exists $inc] && ![string match *.pm $inc]} {
                set f [open $inc r]; set t [read $f]; close $f
                readsubs $t
            }
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> nm]} { set cur [string tolower $nm]; set sub($cur) {}; continue }
        if {[regexp -nocase {^\.ends} $l]} { set cur {}; continue }
        if {$cur eq ""} continue
        if {[regexp -nocase {^(n\S*)\s} $l -> dn]} { lappend sub($cur) [list n [string tolower $dn]] }
        if {[regexp -nocase {^(x\S*)\s} $l -> xn]} {
            # the subcircuit name is the last word that is not a parameter assignment
            set sn {}
            foreach w [lrange [regexp -all -inline {\S+} $l] 1 end] { if {![string match *=* $w]} { set sn $w } }
            lappend sub($cur) [list x [string tolower $xn] [string tolower $sn]]
        }
    }
}
proc pi_mc::devices {s path} {
    variable sub
    if {![info exists sub($s)]} { error "pi_mc: no subcircuit $s in the netlists" }
    set out {}
    foreach e $sub($s) {
        if {[lindex $e 0] eq "n"} {
            lappend out "n.$path.[lindex $e 1]"
        } else {
            lappend out {*}[devices [lindex $e 2] "$path.[lindex $e 1]"]
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# The deck writer (the one of both modes).

# The bench's own stand-ins for the loads, on the supply vdd (not the lane's):
#   pi_in: the second lane's pi_mux input, its input inverter (slvt nfin 2/2, as Nu_k in pi_mux)
#   mon_in: a mon_mux input, the two level-1 data devices (one a path, nfin 3): here two slvt
#           inverters of nfin 3/3
#   clk_in: the lane clock's receiver, an slvt inverter of nfin 2/2
# every output with {cwire}
proc pi_mc::loads_text {} {
    return [join {
        ".subckt pi_mc_pi_in in vdd vss"
        "N1 y in vss vss nmos_slvt l=20n nfin=2"
        "N2 y in vdd vdd pmos_slvt l=20n nfin=2"
        "C1 y vss {cwire}"
        ".ends"
        ".subckt pi_mc_mon_in in vdd vss"
        "N1 ya in vss vss nmos_slvt l=20n nfin=3"
        "N2 ya in vdd vdd pmos_slvt l=20n nfin=3"
        "N3 yb in vss vss nmos_slvt l=20n nfin=3"
        "N4 yb in vdd vdd pmos_slvt l=20n nfin=3"
        "C1 ya vss {cwire}"
        "C2 yb vss {cwire}"
        ".ends"
        ".subckt pi_mc_diode in vss"
        "N1 in in vss vss nmos_slvt l=20n nfin=1"
        ".ends"
        ".subckt pi_mc_cp_in in vss"
        "N1 in in vss vss nmos_lvt l=20n nfin=8"
        ".ends"
        ".subckt pi_mc_clk_in in vdd vss"
        "N1 y in vss vss nmos_slvt l=20n nfin=2"
        "N2 y in vdd vdd pmos_slvt l=20n nfin=2"
        "C1 y vss {cwire}"
        ".ends"
    } \n]
}

# The top-level instances that hold devices: {instance subcircuit}
proc pi_mc::top_instances {} {
    set l [list {xdut lane}]
    for {set k 0} {$k < 8} {incr k} { lappend l [list xpb$k phase_buf] [list xq$k pi_mc_pi_in] [list xm$k pi_mc_mon_in] }
    lappend l {xlm pi_mc_mon_in} {xlc pi_mc_clk_in} {xbias bias} {xl1d pi_mc_diode} {xcpd pi_mc_cp_in}
    return $l
}

# PWL of a logic bit: bits, one a window; times, when window k's value starts (k >= 1)
proc pi_mc::pwl {bits times vdd} {
    variable tedge
    set prev [lindex $bits 0]
    set s "0 [expr {$prev * $vdd}]"
    foreach b [lrange $bits 1 end] ts [lrange $times 1 end] {
        if {$b != $prev} {
            append s " [format %.6e $ts] [expr {$prev * $vdd}] [format %.6e [expr {$ts + $tedge}]] [expr {$b * $vdd}]"
            set prev $b
        }
    }
    return "pwl($s)"
}

# A deck. p: a dict of head vdd T codes tchange tstop tmax alters (list of {device value}) listing
# (0/1) data (the wrdata file's name) probes (the vectors it saves and writes).
proc pi_mc::deck {p} {
    variable srcslope
    dict with p {}
    set d "$head\n"
    append d [loads_text]\n
    append d "* supplies: vdd for the phase buffers and the loads, vddl for the lane alone (its power)\n"
    append d "vdd vdd 0 $vdd\nvlane vddl 0 $vdd\n"
    # the eight phases: a smooth ring-like source (vdd/2 (1 + tanh(a sin(2 pi (t - k T/8) / T)) / tanh(a)),
    # its slope at vdd/2 srcslope, 17 mV/ps) behind 500 ohm into phase_buf;
    # each phase net also carries the second lane's pi_mux input and a mon_mux input
    set a [src_a $vdd $T]
    for {set k 0} {$k < 8} {incr k} {
        set dl [expr {$k * $T / 8.0}]
        append d "[phase_src::line bp$k p$k $vdd $T $a $dl]\n"
        append d "rp$k p$k pr$k 500\n"
        append d "xpb$k pr$k ph$k vdd 0 phase_buf\n"
        append d "xq$k ph$k vdd 0 pi_mc_pi_in\nxm$k ph$k vdd 0 pi_mc_mon_in\n"
    }
    # code lines as guphi_ctrl drives them (lib/lane_code.tcl): s0..s2 the Gray code of c[6:4],
    # t_i = (i < c[3:0]) xor c[4]; window k's code from tchange(k)
    set s0 {}; set s1 {}; set s2 {}
    for {set i 0} {$i < 16} {incr i} { set tb($i) {} }
    foreach c $codes {
        set lv [lane_code::levels $c]
        lappend s0 [lindex $lv 0]; lappend s1 [lindex $lv 1]; lappend s2 [lindex $lv 2]
        for {set i 0} {$i < 16} {incr i} { lappend tb($i) [lindex $lv [expr {$i + 3}]] }
    }
    # each line a PWL source (edges tedge) behind 1 kohm, the output of the logic's code register
    foreach k {0 1 2} l [list $s0 $s1 $s2] { append d "vs$k s${k}r 0 [pwl $l $tchange $vdd]\nrs$k s${k}r s$k 1k\n" }
    set tl {}
    for {set i 0} {$i < 16} {incr i} { append d "vt$i t${i}r 0 [pwl $tb($i) $tchange $vdd]\nrt$i t${i}r t$i 1k\n"; lappend tl t$i }
    # ibn: from the transistor bias block (on vdd, en high), its ipi0 mirror; ipi1 into the other
    # lane's diode, ibias into a diode standing for the pump's input
    append d "xbias vdd ibias ibn ipi1 vdd 0 bias\nxl1d ipi1 0 pi_mc_diode\nxcpd ibias 0 pi_mc_cp_in\n"
    append d "xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 [join $tl] ibn out vddl 0 lane\n"
    # out: a mon_mux input (in8) and the lane clock's receiver with 1 fF of clock wire
    append d "xlm out vdd 0 pi_mc_mon_in\nxlc out vdd 0 pi_mc_clk_in\ncld out 0 {1f*cscale}\n"
    # the retiming latches' state at the first window's code (19 bistable latches from a guess of
    # zero: no operating point; lib/lane_code.tcl)
    append d [lane_code::latch_ic xdut [lindex $codes 0] $vdd]
    append d [lane_code::dcc_ic xdut $vdd]
    append d ".option method=trap\n"
    append d ".control\n"
    foreach a $alters { append d "alter @[lindex $a 0]\[delvtrand\]=[format %.6f [lindex $a 1]]\n" }
    append d "save [join $probes]\n"
    append d "tran 0.5p [format %.6e $tstop] 0 [format %.4g $tmax] uic\n"
    if {$listing} { append d "listing e\n" }
    append d "wrdata $data [join $probes]\n"
    append d "let tlast = time\[length(time) - 1\]\necho tran_end = \$&tlast\n"
    append d ".endc\n.end\n"
    return $d
}

# The lines of a log that void a run: those of bench::ngspice, and an alter that found no device.
proc pi_mc::check_log {text tend log} {
    set pats [concat $bench::ngspice_errors [list $bench::singular] \
                  {{(?i)no such (device|parameter|instance)} {(?i)could not find} {(?i)unknown (device|parameter)} \
                   {(?i)^undefined parameter} {(?i)is not a valid}}]
    foreach line [split $text \n] {
        foreach pattern $pats {
            if {[regexp -- $pattern $line]} { error "pi_mc: ngspice reported `[string trim $line]` (see $log)" }
        }
    }
    bench::check_reached $text $tend $log
}

# One run of run_pool in DIR, deck NAME (WHAT names it in an error, with PREFIX the bench): its
# exit code must be 0 and its log pass check_log to TSTOP; its CPU time is added to bench::cpu_s.
# Returns {log text, its CPU seconds}. A run that left no exit code fails.
proc pi_mc::read_run {dir name tstop prefix what} {
    set log [file join $dir $name.log]
    if {![file exists [file join $dir $name.rc]]} { error "$prefix: $what did not run (no $name.rc)" }
    set fh [open [file join $dir $name.rc] r]; set rc [string trim [read $fh]]; close $fh
    if {$rc ne "0"} { error "$prefix: ngspice exited $rc on $what (see $log)" }
    set fh [open $log r]; set text [read $fh]; close $fh
    set c0 $bench::cpu_s
    bench::add_cpu [file join $dir $name.cpu]
    check_log $text [expr {$tstop * (1 - 1e-4)}] $log
    return [list $text [expr {$bench::cpu_s - $c0}]]
}

# ---------------------------------------------------------------------------------------------
# The run.

# The bench's windows. codes: the input codes (pi_mc::schedule holds each code on either side of a
# segment boundary two windows); slew: {code count} pairs after them, each code held count windows,
# as guphi_ctrl moves a lane's code one step a reference cycle toward a written one, each read as
# DNL from its last window (slew_at); jump: raw jump codes after those, one window each (a design
# aid: the lane's own answer to a code moved many steps in one window, which the logic never
# drives; none under signoff), checked like every window and outside the linearity. Window k's
# output edge is expected, from the nominal latency, at te(k) = tsettle + k T + dph + lat + u(k)
# T/128 (u the codes unwrapped the short way); the code of window k+1 starts delta after te(k)
# (delta < 0: before it; the lane's latches take it at their next pulse). These times come from the
# ideal phase sources and the nominal run only: they do not move with a sample's mismatch. Returns
# a dict: sch (pi_mc::schedule's), wcodes, units, tph (each window's ph0 edge), te, tch (each
# window's code change, 0 for the first), njump (the windows before the raw jumps), slew_at, tstop
# (the last window's high pulse ends about T/2 after its rise: te(end) + T).
proc pi_mc::plan {codes slew jump T tsettle dph lat delta} {
    variable ncode
    set sch [schedule $codes]
    set wcodes [dict get $sch wcodes]
    set slew_at {}
    foreach {c n} $slew {
        if {![string is integer -strict $c] || $c < 0 || $c >= $ncode} { error "pi_mc: not a slew code 0..[expr {$ncode - 1}]: \"$c\"" }
        if {![string is integer -strict $n] || $n < 1} { error "pi_mc: not a slew count: \"$n\"" }
        lappend wcodes {*}[lrepeat $n $c]
        lappend slew_at [expr {[llength $wcodes] - 1}]
    }
    set njump [llength $wcodes]
    foreach c $jump {
        if {![string is integer -strict $c] || $c < 0 || $c >= $ncode} { error "pi_mc: not a jump code 0..[expr {$ncode - 1}]: \"$c\"" }
        lappend wcodes $c
    }
    set units [unwrap_codes $wcodes]
    set tph {}; set te {}; set tch {0}
    set k 0
    foreach u $units {
        set tp [expr {$tsettle + $k * $T + $dph}]
        lappend tph $tp
        lappend te [expr {$tp + $lat + $u * $T / $ncode}]
        if {$k > 0} { lappend tch [expr {[lindex $te $k-1] + $delta}] }
        incr k
    }
    return [dict create sch $sch wcodes $wcodes units $units tph $tph te $te tch $tch njump $njump \
                slew_at $slew_at tstop [expr {[lindex $te end] + $T}]]
}

# One sample's figures from its waveforms: tv, vo, vp (the times, out and ph0, as the run's wrdata
# holds them) and w, a dict of the schedule: T; lvl, the threshold (vdd/2); minhigh, the least high
# and low pulse (s); units, each window's unwrapped code; tph, each window's ideal ph0 edge; te, each
# window's expected out edge (nominal latency); njump, the windows before the raw jumps; tstop, the
# run's end; scodes, the input codes; st, sp, their static and step windows (pi_mc::schedule);
# parts, {first last ninl dir} a direction (indices into scodes); slew_at, the windows read at the
# logic's pace.
# The sample's own latency lat: its out edge in window 1 against its ph0 edge there, less code 1's
# share of T; window k's edge is then expected at ph0's edge k + lat + u(k) T/128, and windows
# 0..njump-1 are checked about it (pi_mc::windows). The phase of window k is out's edge - ph0's edge.
# Returns a dict: lat; wr, pi_mc::windows' rows; ph, the phases; dirs, one dict a part (dn, its
# direction; pc, its codes; sph, qph, their static and once-a-cycle phases; r, q, their linearity);
# worse, sworse, pi_mc::worse_dir of the static and the once-a-cycle figures; slew, the largest |DNL|
# of the steps at slew_at ({} with fewer than three); jump, {high low} the least pulses after the
# last checked window ({} {} without raw jumps); lagmax, late, the largest |out's edge - te(k)| and
# out's edge - te(k).
# A window that fails raises its message with the error code {PI_MC WINDOW k}, k the window of the
# schedule ({} where no window is named).
proc pi_mc::measure_sample {tv vo vp w} {
    variable ncode
    dict with w {}
    set pe [nearest_edges [measure::crossings $tv $vp $lvl rise] $tph [expr {$T / 4}] ph0]
    set ro [measure::crossings $tv $vo $lvl rise]
    set fo [measure::crossings $tv $vo $lvl fall]
    set stage first
    if {[catch {
        set e1 [lindex [windows $ro $fo [list [lindex $te 1]] $T $minhigh] 0 0]
        set lat [expr {$e1 - [lindex $pe 1] - [lindex $units 1] * $T / $ncode}]
        set ce {}
        foreach u $units p $pe { lappend ce [expr {$p + $lat + $u * $T / $ncode}] }
        set stage all
        set wr [windows $ro $fo [lrange $ce 0 $njump-1] $T $minhigh]
    } msg]} {
        set kk {}
        if {[regexp {window (\d+)} $msg -> kk] && $stage eq "first"} { set kk 1 }
        return -code error -errorcode [list PI_MC WINDOW $kk] $msg
    }
    # the raw jumps' windows (design aid): not a circuit failure, their least pulses only (from the
    # last checked window to the end of the run)
    set jump {{} {}}
    if {[llength $ce] > $njump} {
        set jump [pulses_in $ro $fo [expr {[lindex $ce $njump-1] + $T / 2}] $tstop]
    }
    set oe [lmap x $wr {lindex $x 0}]
    set ph {}
    set lagmax 0.0; set late {}
    foreach o $oe p [lrange $pe 0 $njump-1] e [lrange $te 0 $njump-1] {
        lappend ph [expr {$o - $p}]
        set lagmax [expr {max($lagmax, abs($o - $e))}]
        if {$late eq {} || $o - $e > $late} { set late [expr {$o - $e}] }
    }
    # each direction on its own: static, the held windows; step, each code's first window, stepped
    # once a cycle; the sample's figures the worse direction's
    set dirs {}; set dr {}; set dq {}
    foreach pt $parts {
        lassign $pt i0 i1 nin dn
        set pc [lrange $scodes $i0 $i1]
        set pu [unwrap_codes $pc]
        set sph [lmap i [lrange $st $i0 $i1] {lindex $ph $i}]
        set qph [lmap i [lrange $sp $i0 $i1] {lindex $ph $i}]
        set r [linearity $T $pu $sph $nin]
        set q [linearity $T $pu $qph $nin]
        lappend dr [list $dn [dict get $r inl] [dict get $r dnl]]
        lappend dq [list $dn [dict get $q inl] [dict get $q dnl]]
        lappend dirs [dict create dn $dn pc $pc sph $sph qph $qph r $r q $q]
    }
    # the steps at the logic's own pace: the largest |DNL| of them
    set slew {}
    if {[llength $slew_at] > 2} {
        set su [unwrap_codes [lmap i $slew_at {lindex [dict get $w wcodes] $i}]]
        set slew [dict get [linearity $T $su [lmap i $slew_at {lindex $ph $i}] 2] dnl]
    }
    return [dict create lat $lat wr $wr ph $ph dirs $dirs worse [worse_dir $dr] sworse [worse_dir $dq] \
                slew $slew jump $jump lagmax $lagmax late $late]
}

proc pi_mc::main {cfg} {
    variable ncode
    variable minhigh
    variable seed_base
    variable sub
    dict with cfg {}
    set dir     [bench::env SIGNOFF_DIR]
    bench::give_way   ;# nice 19, so that CI's single long runs take the cores first (lib/bench.tcl)
    set vdd     [bench::env SIGNOFF_VDD]
    set sigma   [bench::env SIGNOFF_VT_SIGMA]
    set header  [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    foreach f [list $header $netlist] { if {![file exists $f]} { error "pi_mc: missing $f" } }
    if {![string is double -strict $sigma] || $sigma <= 0 || $sigma > 0.1} { error "pi_mc: SIGNOFF_VT_SIGMA is not a sigma in V: \"$sigma\"" }
    file mkdir $dir
    bench::spiceinit $dir
    set T [expr {1.0 / $freq}]
    set head [bench::deck_head "pi_mc: lane with phase buffers" {spice/lane.spice}]

    # devices: walk the subcircuits
    array unset sub
    array set sub {}
    readsubs $head
    readsubs [loads_text]
    set devs {}
    foreach ti [top_instances] { lappend devs {*}[devices [lindex $ti 1] [lindex $ti 0]] }
    set ndev [llength $devs]

    # 1. latency: a nominal run, code 0 held, settle plus 4 periods, that also lists its expanded deck
    # (the count of transistors). The latency is the sum of the stage delays after the ph0 edge
    # 2 periods before the end: the first crossing of ep - en (pi_mux's even path), then of outp - outn
    # (the mixer), then of fp - fn (the second pole), then of out at vdd/2, each the first after the
    # one before; each stage is far shorter than a period, so the sum is the latency itself, not
    # the latency modulo T.
    set probes {v(out) v(ph0) v(xdut.ep) v(xdut.en) v(xdut.outp) v(xdut.outn) v(xdut.xout.fp) v(xdut.xout.fn)}
    set cal [dict create head [string map [list "* pi_mc: lane with phase buffers" "* pi_mc: latency at code 0, nominal"] $head] \
                 vdd $vdd T $T codes {0 0} tchange {0 0} tstop [expr {$tsettle + 4 * $T}] tmax $tmax alters {} listing 1 \
                 data pi_mc_cal.txt probes $probes]
    if {$reuse} {
        set log [reused $dir pi_mc_cal [deck $cal] [expr {[dict get $cal tstop] * (1 - 1e-4)}]]
        if {$log eq {}} { error "pi_mc: -reuse: the latency run in $dir has not finished" }
    } else {
        set fh [open [file join $dir pi_mc_cal.cir] w]; puts -nonewline $fh [deck $cal]; close $fh
        set log [bench::ngspice $dir [file join $dir pi_mc_cal.cir] [expr {[dict get $cal tstop] * (1 - 1e-4)}]]
    }
    set sim_s [dict get $cal tstop]
    # the walk's names must be those of ngspice's expanded listing, one for one
    set listed [lsort [lmap {- n} [regexp -all -inline -line {^\s*\d+ : (n\.\S+)} $log] {string tolower $n}]]
    if {$listed ne [lsort $devs]} {
        error "pi_mc: the expanded deck lists [llength $listed] transistors, the device walk $ndev, not the same names: mismatch would miss some"
    }
    lassign [measure::read_wrdata [file join $dir pi_mc_cal.txt]] tv vo vp vap van vop von vfp vfn
    set lvl [expr {$vdd / 2.0}]
    set tref [expr {$tsettle + 2 * $T}]
    set p2 [lindex [nearest_edges [measure::crossings $tv $vp $lvl rise] [list $tref] [expr {$T / 2}] ph0] 0]
    set dph [expr {$p2 - $tref}]
    set diffs [list [lmap a $vap b $van {expr {$a - $b}}] [lmap a $vop b $von {expr {$a - $b}}] [lmap a $vfp b $vfn {expr {$a - $b}}]]
    lassign [chain_latency $tv $p2 $diffs $vo $lvl] lat stages odir
    set from rising
    if {$odir ne "rise"} {
        # out's rising edge comes from ph0's falling edge (and ph4's rising one): the chain from there
        set from falling
        set pf {}
        foreach e [measure::crossings $tv $vp $lvl fall] { if {$e > $p2} { set pf $e; break } }
        if {$pf eq {}} { error "pi_mc: no falling ph0 edge after [format %.4g $p2] s in the latency run" }
        lassign [chain_latency $tv $pf $diffs $vo $lvl] lc stages odir
        if {$odir ne "rise"} { error "pi_mc: out's first crossing falls after either edge of ph0" }
        set lat [expr {$pf - $p2 + $lc}]
    }
    puts [format "note: out rises %.2f ps after ph0's rising edge at code 0 (nominal), through the chain from ph0's %s edge (stages %s ps); ph0 %.2f ps after its source's edge; %d transistors" \
              [expr {$lat * 1e12}] $from [join [lmap x $stages {format %.1f [expr {$x * 1e12}]}] { + }] [expr {$dph * 1e12}] $ndev]

    # 2. the windows (pi_mc::plan): the codes either side of a segment boundary held two windows,
    # then the logic's pace, then the raw jumps; each window's expected edge and code change
    set pl [plan $codes $slew $jump $T $tsettle $dph $lat $delta]
    foreach k {wcodes units tph te tch njump slew_at tstop} { set $k [dict get $pl $k] }
    set sch [dict get $pl sch]

    # 3. the samples' decks, one a sample, split over the workers
    set names {}
    foreach smp $samples {
        set alters {}
        if {$smp > 0} {
            rng_seed [expr {$seed_base + $smp}]
            foreach dv $devs {
                # every device draws its number in the walk's order, so a filter keeps the others' draws
                set g [expr {$sigma * [rng_g]}]
                if {[string match $mcmatch $dv]} { lappend alters [list $dv $g] }
            }
        }
        set name [format pi_mc_s%02d $smp]
        set p [dict create head [string map [list "* pi_mc: lane with phase buffers" "* pi_mc: sample $smp"] $head] \
                   vdd $vdd T $T codes $wcodes tchange $tch tstop $tstop tmax $tmax alters $alters listing 0 data $name.txt \
                   probes {v(out) v(ph0) i(vlane)}]
        if {$reuse} {
            set dtext($name) [deck $p]
        } else {
            set fh [open [file join $dir $name.cir] w]; puts -nonewline $fh [deck $p]; close $fh
            file delete -force {*}[lmap x {txt log rc cpu csv} {file join $dir $name.$x}]
        }
        lappend names $name
    }
    if {$reuse} {
        # only the samples whose runs have ended, from decks equal to those written now
        set keep {}; set knames {}
        foreach smp $samples name $names {
            if {![file exists [file join $dir $name.rc]]} { puts "note: -reuse: sample $smp has not finished, left out"; continue }
            set fh [open [file join $dir $name.cir] r]; set old [read $fh]; close $fh
            if {$old ne $dtext($name)} { error "pi_mc: -reuse: $name.cir in $dir is not the deck this bench writes now" }
            lappend keep $smp; lappend knames $name
        }
        if {![llength $keep]} { error "pi_mc: -reuse: no finished sample in $dir" }
        set samples $keep; set names $knames
    }
    set nwk [expr {min($workers, [llength $names])}]
    if {$reuse} {
        puts "note: -reuse: [llength $names] finished samples measured, [format %.3f [expr {$tstop * 1e9}]] ns a sample"
    } else {
        puts "note: [llength $names] samples over $nwk workers, one thread each, [format %.3f [expr {$tstop * 1e9}]] ns a sample"
    }
    flush stdout
    if {!$reuse} { run_pool $dir $names $nwk }
    # a run that ngspice stopped short is run again once, from the start, at half the maximum step
    set again {}
    foreach smp $samples name $names {
        set log [file join $dir $name.log]
        if {![file exists $log]} continue
        set fh [open $log r]; set text [read $fh]; close $fh
        if {[regexp -nocase {timestep too small} $text]} {
            puts "note: sample $smp stopped short at a maximum step of [format %.3g [expr {$tmax * 1e12}]] ps; it is run again at half that step"
            bench::add_cpu [file join $dir $name.cpu]
            set fh [open [file join $dir $name.cir] r]; set d [read $fh]; close $fh
            set re "tran 0.5p (\\S+) 0 [format %.4g $tmax] uic\n"
            if {![regsub $re $d "tran 0.5p \\1 0 [format %.4g [expr {$tmax / 2.0}]] uic\n" d]} { error "pi_mc: no tran line to change in $name.cir" }
            file rename -force $log [file join $dir $name.first.log]
            set fh [open [file join $dir $name.cir] w]; puts -nonewline $fh $d; close $fh
            file delete -force {*}[lmap x {txt rc cpu} {file join $dir $name.$x}]
            lappend again $name
        }
    }
    if {[llength $again] && $reuse} { error "pi_mc: -reuse: samples stopped short: [join $again {, }]" }
    if {[llength $again]} { run_pool $dir $again [expr {min($workers, [llength $again])}] }

    # 4. each sample's figures. The sample's own latency: its out edge in its first held window
    # (window 1, code 0 again) against its ph0 edge there; then window k's edge is expected at
    # that edge + (u(k) - u(1)) T/128 + (k - 1) T, and every window must hold exactly one rising
    # edge within T/2 of it, whose high pulse lasts at least minhigh T (pi_mc::windows). A window
    # that fails is a circuit failure: it is printed with its code and seed, the other samples are
    # still measured, and the bench then fails.
    set rows {}; set srows {}
    set figs {}; set sfigs {}
    set lagmax 0.0
    set late {}
    set pw {}
    set fails {}
    set hmin {}
    set jhmin {}
    set jlmin {}
    set lmin {}
    set slmax {}
    set lats {}
    set dirrows {}
    set st [dict get $sch static]; set sp [dict get $sch step]
    set scodes [lmap i $st {lindex $wcodes $i}]
    foreach smp $samples name $names {
        lassign [read_run $dir $name $tstop pi_mc "sample $smp"] text cpu
        set sim_s [expr {$sim_s + $tstop}]
        set seed [expr {$smp > 0 ? $seed_base + $smp : 0}]
        lassign [measure::read_wrdata [file join $dir $name.txt]] tv vo vp iv
        set w [dict create T $T lvl $lvl minhigh [expr {$minhigh * $T}] units $units tph $tph te $te \
                   njump $njump tstop $tstop wcodes $wcodes scodes $scodes st $st sp $sp parts $parts slew_at $slew_at]
        if {[catch {measure_sample $tv $vo $vp $w} m opts]} {
            set ec [dict get $opts -errorcode]
            if {[lrange $ec 0 1] ne {PI_MC WINDOW}} { return -options $opts $m }
            set kk [lindex $ec 2]
            set wk [expr {$kk ne {} ? [lindex $wcodes $kk] : "?"}]
            set f "sample $smp (seed $seed), window $kk (code $wk): $m"
            puts "circuit failure: $f"
            lappend fails $f
            continue
        }
        set lat_s [dict get $m lat]
        set wr [dict get $m wr]
        lappend lats $lat_s
        foreach x $wr {
            set h [lindex $x 1]; if {$hmin eq {} || $h < $hmin} { set hmin $h }
            set l [lindex $x 2]; if {$l ne {} && ($lmin eq {} || $l < $lmin)} { set lmin $l }
        }
        lassign [dict get $m jump] h l
        if {$h ne {} && ($jhmin eq {} || $h < $jhmin)} { set jhmin $h }
        if {$l ne {} && ($jlmin eq {} || $l < $jlmin)} { set jlmin $l }
        set lagmax [expr {max($lagmax, [dict get $m lagmax])}]
        if {$late eq {} || [dict get $m late] > $late} { set late [dict get $m late] }
        set pr {}
        foreach dv [dict get $m dirs] {
            dict with dv {}
            lappend dirrows [list $smp $dn [dict get $r inl] [dict get $r dnl] [dict get $q inl] [dict get $q dnl]]
            dict set figs $smp $dn $r
            dict set sfigs $smp $dn $q
            set sfx [expr {[llength $parts] > 1 ? ".$dn" : ""}]
            write_csv [file join $dir $name$sfx.csv] $pc $sph $r
            write_csv [file join $dir $name$sfx.step.csv] $pc $qph $q
            append pr [format " %s: static inl_ps = %.3f at code %d, dnl_lsb = %.3f from code %d; once a cycle inl_ps = %.3f, dnl_lsb = %.3f from code %d;" \
                           $dn [expr {[dict get $r inl] * 1e12}] [lindex $pc [dict get $r inl_at]] [dict get $r dnl] \
                           [lindex $pc [dict get $r dnl_at]] [expr {[dict get $q inl] * 1e12}] [dict get $q dnl] [lindex $pc [dict get $q dnl_at]]]
        }
        set wd [dict get $m worse]
        set wq [dict get $m sworse]
        dict set figs $smp worse $wd
        dict set sfigs $smp worse $wq
        lappend rows [list $smp [dict get $wd inl] [dict get $wd dnl]]
        lappend srows [list $smp [dict get $wq inl] [dict get $wq dnl]]
        set z [dict get $m slew]
        if {$z ne {} && ($slmax eq {} || $z > $slmax)} { set slmax $z }
        set vv [lrepeat [llength $tv] $vdd]
        set pmw [expr {1e3 * [measure::mean_power $tv $vv $iv [lindex $tph 0] [lindex $te end]]}]
        lappend pw $pmw
        set lows [lmap x $wr {lindex $x 2}]
        set lows [lsearch -all -inline -not -exact $lows {}]
        puts [format "sample %d (seed %d):%s worse: inl_ps = %.3f (%s), dnl_lsb = %.3f (%s); latency %.2f ps, least high pulse %.1f ps, least low pulse %.1f ps, lane power %.3f mW, %.1f CPU s" \
                  $smp $seed $pr [expr {[dict get $wd inl] * 1e12}] [dict get $wd inl_dir] [dict get $wd dnl] [dict get $wd dnl_dir] \
                  [expr {$lat_s * 1e12}] [expr {[tcl::mathfunc::min {*}[lmap x $wr {lindex $x 1}]] * 1e12}] \
                  [expr {[tcl::mathfunc::min {*}$lows] * 1e12}] $pmw $cpu]
    }
    if {[llength $fails]} {
        bench::figure cpu_min [expr {$bench::cpu_s / 60.0}]
        error "circuit failure in [llength $fails] of [llength $samples] samples: [join $fails {; }]"
    }
    puts [format "note: output edges within %.2f ps of where the nominal latency puts them; the latest %.2f ps after it, so the code changed %.2f ps after the edge at the least (less than 0: before it)" \
              [expr {$lagmax * 1e12}] [expr {$late * 1e12}] [expr {($delta - $late) * 1e12}]]

    # 5. figures: the mismatch samples (sample 0, nominal, is printed but not counted); the rows
    # read the static figures of the worse direction, the once-a-cycle ones (inl_step_ps,
    # dnl_step_lsb) are for the datasheet; each direction's own worst is printed beside them
    set mc {}; set smc {}
    foreach r $rows q $srows { if {[lindex $r 0] > 0} { lappend mc $r; lappend smc $q } }
    if {[llength $mc]} {
        set wst [worst $mc]
        set wsq [worst $smc]
        set ws [dict get $wst inl_sample]
        set wdir [dict get $figs $ws worse inl_dir]
        set sfx [expr {[llength $parts] > 1 ? ".$wdir" : ""}]
        file copy -force [file join $dir [format pi_mc_s%02d%s.csv $ws $sfx]] [file join $dir pi_mc_worst.csv]
        puts "note: pi_mc_worst.csv is sample $ws, $wdir (the largest static INL); the largest static DNL is sample [dict get $wst dnl_sample] ([dict get $figs [dict get $wst dnl_sample] worse dnl_dir]); once a cycle, the largest INL sample [dict get $wsq inl_sample], DNL sample [dict get $wsq dnl_sample]"
        bench::figure inl_ps [expr {[dict get $wst inl] * 1e12}]
        bench::figure dnl_lsb [dict get $wst dnl]
        bench::figure inl_step_ps [expr {[dict get $wsq inl] * 1e12}]
        bench::figure dnl_step_lsb [dict get $wsq dnl]
        bench::figure samples [llength $mc]
        bench::figure worst_sample $ws
        bench::figure dnl_worst_sample [dict get $wst dnl_sample]
        if {[llength $parts] > 1} {
            foreach pt $parts {
                set dn [lindex $pt 3]
                set mi 0.0; set md 0.0; set qi 0.0; set qd 0.0
                foreach x $dirrows {
                    lassign $x sm d1 i1 d2 i2 d3
                    if {$sm <= 0 || $d1 ne $dn} continue
                    set mi [expr {max($mi, $i1)}]; set md [expr {max($md, $d2)}]
                    set qi [expr {max($qi, $i2)}]; set qd [expr {max($qd, $d3)}]
                }
                bench::figure inl_${dn}_ps [expr {$mi * 1e12}]
                bench::figure dnl_${dn}_lsb $md
                bench::figure dnl_step_${dn}_lsb $qd
            }
        }
    }
    if {[dict exists $figs 0]} {
        bench::figure nominal_inl_ps [expr {[dict get $figs 0 worse inl] * 1e12}]
        bench::figure nominal_dnl_lsb [dict get $figs 0 worse dnl]
        bench::figure nominal_dnl_step_lsb [dict get $sfigs 0 worse dnl]
    }
    bench::figure high_min_ps [expr {$hmin * 1e12}]
    if {$lmin ne {}} { bench::figure low_min_ps [expr {$lmin * 1e12}] }
    if {$slmax ne {}} { bench::figure dnl_slew_lsb $slmax }
    if {$jhmin ne {}} { bench::figure jump_high_ps [expr {$jhmin * 1e12}] }
    if {$jlmin ne {}} { bench::figure jump_low_ps [expr {$jlmin * 1e12}] }
    bench::figure latency_min_ps [expr {[tcl::mathfunc::min {*}$lats] * 1e12}]
    bench::figure latency_max_ps [expr {[tcl::mathfunc::max {*}$lats] * 1e12}]
    bench::figure power_mw [expr {[tcl::mathop::+ {*}$pw] / [llength $pw]}]
    bench::figure latency_ps [expr {$lat * 1e12}]
    bench::figure edge_late_ps [expr {$late * 1e12}]
    bench::figure cpu_min [expr {$bench::cpu_s / 60.0}]
    bench::figure sim_ns [expr {$sim_s * 1e9}]
    bench::figure devices $ndev
    bench::figure workers $nwk
}

# For -reuse: the log of run NAME in DIR, checked as bench::ngspice checks it, if its deck is TEXT
# and it has ended (its .cpu written); "" if it has not ended; an error if its deck differs.
proc pi_mc::reused {dir name text tend} {
    set cir [file join $dir $name.cir]
    if {![file exists $cir]} { return {} }
    set fh [open $cir r]; set old [read $fh]; close $fh
    if {$old ne $text} { error "pi_mc: -reuse: $name.cir in $dir is not the deck this bench writes now" }
    if {![file exists [file join $dir $name.cpu]]} { return {} }
    bench::add_cpu [file join $dir $name.cpu]
    set fh [open [file join $dir $name.log] r]; set log [read $fh]; close $fh
    check_log $log $tend [file join $dir $name.log]
    return $log
}

# Run the decks NAMES (NAME.cir in DIR) over NWK worker processes side by side, each running its
# share one after another (worker w takes names w, w + NWK, ...), each ngspice on one thread; waits
# for all. Each run leaves NAME.log, NAME.rc (its exit code) and NAME.cpu (bash's `times` of it).
proc pi_mc::run_pool {dir names nwk} {
    set pipes {}
    for {set w 0} {$w < $nwk} {incr w} {
        set mine {}
        for {set i $w} {$i < [llength $names]} {incr i $nwk} { lappend mine [lindex $names $i] }
        set sh [file join $dir pi_mc_w$w.sh]
        set fh [open $sh w]
        puts $fh "cd [list $dir]"
        # each run in its own shell, whose `times` gives that run's CPU time (user and system)
        puts $fh "for n in $mine; do bash -c 'ngspice -b \"\$1\".cir > \"\$1\".log 2>&1; echo \$? > \"\$1\".rc; times > \"\$1\".cpu' bash \$n; done"
        close $fh
        lappend pipes [open [list | bash $sh] r]
    }
    foreach pp $pipes { read $pp; catch {close $pp} }
}

# One sample's table: code, phase_ps (against ph0), inl_ps, dnl_lsb (the step from this window to
# the next; empty in the last)
proc pi_mc::write_csv {path codes ph r} {
    set fh [open $path w]
    puts $fh "code,phase_ps,inl_ps,dnl_lsb"
    set dn [dict get $r dnls]
    set k 0
    foreach c $codes p $ph e [dict get $r inls] {
        set d [lindex $dn $k]
        puts $fh [format "%d,%.4f,%.4f,%s" $c [expr {$p * 1e12}] [expr {$e * 1e12}] [expr {$d eq {} ? {} : [format %.4f $d]}]]
        incr k
    }
    close $fh
}

# ---------------------------------------------------------------------------------------------
# Design-aid mode (no SIGNOFF_DIR): options, and a header and netlist of its own made like
# signoff's, then the same run.

proc pi_mc::design_aid {argv} {
    variable ncode
    set root [file normalize [file join [file dirname [info script]] ..]]
    array set opt {
        -corner tt -freq 4e9 -codes all -samples 0 -nominal 0 -from 1 -workers 1 -tmax 2.5e-12
        -settle {} -run build/dev/pi_mc -mcmatch * -cwire {} -reuse 0 -jump none -slew auto -delta {}
    }
    foreach {k v} $argv {
        if {![info exists opt($k)]} { error "pi_mc: unknown option $k" }
        set opt($k) $v
    }
    # the specification's corner table (process, vdd, temp, rscale, cscale, cwire, vt_sigma)
    array set corners {
        tt {TT 0.700  25 1.0 1.0 0.15e-15 0.015}
        ss {SS 0.665 100 1.2 1.1 0.15e-15 0.015}
        ff {FF 0.735   0 0.8 0.9 0.15e-15 0.015}
    }
    if {![info exists corners($opt(-corner))]} { error "pi_mc: unknown corner $opt(-corner)" }
    lassign $corners($opt(-corner)) proc vdd temp rscale cscale cwire vtsig
    if {$opt(-cwire) ne ""} { set cwire $opt(-cwire) }
    set models [file join [bench::env PDK_ROOT] asap7 models ngspice 7nm_$proc.pm]
    if {![file exists $models]} { error "pi_mc: missing $models" }
    set dir [file join $root $opt(-run) $opt(-corner)]
    file mkdir $dir
    set fh [open [file join $dir header.spice] w]
    puts $fh ".include $models\n.temp $temp\n.param vdd=$vdd rscale=$rscale cscale=$cscale cwire=$cwire vt_sigma=$vtsig"
    close $fh
    set nl {}
    foreach c {phase_buf pi_mux pi_pulse pi_ret pi_leg pi_out bias} {
        set src [file join $root build netlist $c.spice]
        if {![file exists $src]} { error "pi_mc: missing $src (make netlists)" }
        set f [open $src r]; set d [read $f]; close $f
        regsub -all -line {^\*\*\.subckt} $d {.subckt} d
        regsub -all -line {^\*\*\.ends} $d {.ends} d
        regsub -all -line {^\.end$} $d {} d
        append nl $d\n
    }
    set fh [open [file join $dir netlist.spice] w]; puts -nonewline $fh $nl; close $fh
    array set ::env [list SIGNOFF_DIR $dir SIGNOFF_VDD $vdd SIGNOFF_VT_SIGMA $vtsig SIGNOFF_CORNER $opt(-corner) \
                         SIGNOFF_HEADER [file join $dir header.spice] SIGNOFF_NETLIST [file join $dir netlist.spice]]
    if {$opt(-codes) eq "all"} {
        lassign [both_ways] codes parts
    } elseif {$opt(-codes) eq "up"} {
        set codes {}; for {set c 0} {$c < $ncode} {incr c} { lappend codes $c }
        lappend codes 0
        set parts [list [list 0 $ncode $ncode up]]
    } elseif {[string match step:* $opt(-codes)]} {
        set st [string range $opt(-codes) 5 end]
        set codes {}; for {set c 0} {$c < $ncode} {incr c $st} { lappend codes $c }
        lappend codes 0
        set parts [list [list 0 [expr {[llength $codes] - 1}] [expr {[llength $codes] - 1}] up]]
    } else {
        set codes [split $opt(-codes) ,]
        set parts [list [list 0 [expr {[llength $codes] - 1}] [llength $codes] list]]
    }
    if {$opt(-slew) eq "auto"} {
        set slew [expr {$opt(-codes) eq "all" ? [slew_tail] : {}}]
    } elseif {$opt(-slew) eq "none"} {
        set slew {}
    } else {
        set slew [split $opt(-slew) ,]
    }
    set delta [expr {$opt(-delta) eq {} ? $pi_mc::delta : $opt(-delta)}]
    if {$opt(-settle) eq {}} { set opt(-settle) $pi_mc::tsettle }
    if {![string is double -strict $delta]} { error "pi_mc: -delta is not a time in s: \"$delta\"" }
    set samples {}
    if {$opt(-nominal)} { lappend samples 0 }
    for {set s $opt(-from)} {$s <= $opt(-samples)} {incr s} { lappend samples $s }
    if {![llength $samples]} { error "pi_mc: no sample to run (-nominal 1 or -samples N)" }
    set jump [expr {$opt(-jump) eq "none" ? {} : [split $opt(-jump) ,]}]
    return [dict create freq $opt(-freq) tsettle $opt(-settle) tmax $opt(-tmax) codes $codes parts $parts slew $slew jump $jump delta $delta \
                samples $samples workers $opt(-workers) mcmatch $opt(-mcmatch) reuse $opt(-reuse)]
}

proc pi_mc::signoff_cfg {} {
    variable ncode
    variable delta
    variable tsettle
    lassign [both_ways] codes parts
    set nsmp 4
    # PI_MC_SAMPLES runs samples 1..N (default 4, what CI's budget holds; 30 in `make pi-mc-sweep`);
    # PI_MC_CODES, a design check, the listed codes (comma-separated, all in the INL)
    if {[info exists ::env(PI_MC_SAMPLES)]} {
        set nsmp $::env(PI_MC_SAMPLES)
        if {![string is integer -strict $nsmp] || $nsmp < 1} { error "pi_mc: PI_MC_SAMPLES is not a count: \"$nsmp\"" }
        puts "note: PI_MC_SAMPLES = $nsmp (`make pi-mc-sweep` runs 30; the default, 4, is what CI runs)"
    }
    if {[info exists ::env(PI_MC_CODES)]} {
        set codes [split $::env(PI_MC_CODES) ,]
        set parts [list [list 0 [expr {[llength $codes] - 1}] [llength $codes] list]]
        puts "note: PI_MC_CODES = $::env(PI_MC_CODES) (a design check, not the bench's 128 codes)"
    }
    # PI_MC_WORKERS: the ngspice processes the samples are split over (default 4, what CI runs;
    # `make pi-mc-sweep` sets it), one thread each
    set nwk 4
    if {[info exists ::env(PI_MC_WORKERS)] && $::env(PI_MC_WORKERS) ne ""} {
        set nwk $::env(PI_MC_WORKERS)
        if {![string is integer -strict $nwk] || $nwk < 1 || $nwk > 16} { error "pi_mc: PI_MC_WORKERS is not a count of 1 to 16: \"$nwk\"" }
        puts "note: PI_MC_WORKERS = $nwk"
    }
    set samples {}; for {set s 1} {$s <= $nsmp} {incr s} { lappend samples $s }
    return [dict create freq 4e9 tsettle $tsettle tmax 2.5e-12 codes $codes parts $parts slew [slew_tail] jump {} delta $delta \
                samples $samples workers $nwk mcmatch * reuse 0]
}

if {![info exists ::pi_mc_no_main]} {
    if {[catch {
        if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
            if {[llength $argv]} { error "pi_mc: options are for the design-aid mode; under signoff it takes none" }
            set cfg [pi_mc::signoff_cfg]
        } else {
            set cfg [pi_mc::design_aid $argv]
        }
        pi_mc::main $cfg
    } msg]} {
        puts stderr "pi_mc: $msg"
        exit 1
    }
}
