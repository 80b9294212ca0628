# loop.tcl: the closed transistor loop (bench `loop`), a signoff command bench.
#
# What is simulated: guphi_top whole (spice/guphi_top.spice): pfd, cp, lpf, bias, the ring with its
# phase buffers, div8, both lanes and the monitor, every one of them transistors (the leaf cells'
# xschem netlists from SIGNOFF_NETLIST), at the corner of SIGNOFF_HEADER. All of its runs below are
# this one deck; they differ only in what the text says (a held control voltage, the reference's
# delay, the start and the length).
#
# The bench around it:
# - supply: vdd = the corner's vdd, one source for all of guphi_top; the reference driver and the
#   loads of mon_q and mon_clk have their own supply, so that their power is not counted.
# - reference: 500 MHz, from a pulse source with 20 ps edges through a 50 ohm source resistance
#   ({50*rscale}) into two inverters of transistors (nfin 2/3, then 4/6), which drive the pfd's ref
#   input: a real source impedance with real edges.
# - the control-voltage preset (vc_pre) off: pre = 0, as the logic holds it once the band is chosen
#   (its leakage into vc and its switch are in the deck).
# - codes: band b3:0 and pump icp3:0 preset for 4 GHz at this corner (the table below); both lanes
#   at fixed codes (lane 0 code 0, lane 1 code 45); the monitor reads ph0 against ph1 with its ring
#   running (mon_en = 1); mon_q and mon_clk each drive the input of a transistor inverter (nfin 2/2),
#   the load of the counter's flop. Codes and enables are DC levels at vdd or 0, as the logic's
#   outputs hold them.
#
# Start at lock, in four runs of the same deck:
# 1, 2. Open loop: the control voltage held by a source on vc (bench side, these runs only) at
#    vc0 - DVC and vc0 + DVC, each from rest (uic: the supply on at once, vc and the filter's inner
#    node at the held value, the ring in a fixed state, every other node at 0 V), NPRE reference
#    cycles. Each gives the frequency of the ring over its last TMEAS = 2 ns (the ring settles from
#    rest within 0.8 ns), fitted to the rising edges of all eight phases ph0..ph7 together
#    (measure::fit_freq: a common period, an offset a phase; the edges' scatter of about +-0.2 ps
#    at a 5 ps step weighs less than in the window's two end edges of ph0 alone), and the times
#    of fb's rising edges. The band bank's floating nodes start at their steady state (write_deck;
#    from 0 V they crept for tens of ns and slowed the ring by about 250 ppm over 6 ns at ss:
#    docs/failures/2026-12-19-loop-bank-node-creep.md).
# 3. The control voltage vc* at which ph0 runs at 8 fref, by linear interpolation of the two
#    (measure::lin_root), and fb's edges there, interpolated alike. The same open-loop run at vc*,
#    with the reference now placed so that its edge reaches the pfd PHI0 before fb's (fb late by
#    PHI0, the phase step), ends at T3, a quarter reference period before a reference edge (the
#    source low, no edge at the pfd) and at least NPRE - 1/2 reference cycles from the start, and
#    prints every node's voltage at T3 (the nodes as run 1 listed them with `display`).
# 4. The closed loop: the source on vc removed, every node started at its voltage at T3 (.ic on every
#    node, then the operating point with those held, so that the devices' inner nodes agree), and
#    the reference continuing where run 3 left it. The loop starts locked in frequency, PHI0 away
#    from where fb sat in open loop; it settles to its own static phase error (the pump's charge
#    injection and current mismatch, cells/pfd.sch), so the step it pulls in is PHI0 less that
#    (step_ps and phase_err_ps below). NSETTLE reference cycles to settle, then NLOCK cycles of
#    locked window, in one run. (The print step of every run is its maximum step: a state read by
#    `linearize` on a print step of half the run made the ff runs stop at 11.87 ns, where the same
#    run at a print step of 4 ps ran on.)
# Every run: trap, maximum step TMAX of the corner (about 50 steps a 250 ps cycle), chgtol = 1e-16
# (the charge floor of the truncation-error test; with the default 1e-14 these decks stop with
# "timestep too small" at quiet nodes of the reference driver and the pfd, from rest at ff within
# 25 ps and from the carried state at tt within 0.3 ns: docs/failures/2026-12-19-loop-timestep-
# chgtol.md). Runs 3 and 4 that stop short all the same go on from where they stopped: ngspice
# still writes the waveforms up to its last accepted time point and prints every node's voltage
# there, and the rest of the run starts from that state, the reference source's delay shifted by
# the time reached (run_span below; each stop is noted in the output, and
# docs/failures/2026-12-19-loop-ff-stops.md says what is known of them). Runs 1 and 2, from rest,
# are run again with the maximum step at 0.8, then 0.5 of the corner's.
#
# Figures (each from the locked window, the last NLOCK reference cycles of run 4):
#   freq_err_ppm = |f(ph0) / (8 fref) - 1| x 1e6, f(ph0) the mean frequency of the buffered ring phase
#                  ph0 from its rising crossings of vdd/2 over the window;
#   spur_dbc     = the larger reference sideband at f0 +- fref against the carrier f0 = 8 fref, from the
#                  spectrum of v(ph0) over the window (measure::spur_dbc: uniform resampling, mean
#                  removed, Hann window, DFT evaluated at the carrier and the two sidebands; the window
#                  is NLOCK reference periods long, so its bins are fref / NLOCK = 12.5 MHz apart and
#                  the sidebands NLOCK bins from the carrier);
#   power_mw     = mean of vdd x the supply's current over the window (loop, phase buffers, both lanes
#                  and the monitor draw from that one supply);
#   step_ps      = the phase error in the first reference cycle of run 4 (fb against ref at the pfd;
#                  positive: fb late): PHI0 as applied; the step that the loop pulls in is step_ps
#                  less phase_err_ps;
#   settle_ns    = time from the start of run 4 to the last reference cycle whose phase error differs
#                  by more than 2 ps from its mean over the window;
#   phase_err_ps = that mean static phase error, fb against ref;
#   vc_lock_mv   = vc* of run 3, the control voltage found open loop for 8 fref;
#   step_err_pct = largest |model - transistors| of the phase error's response to the step over the
#                  NSETTLE cycles of the settling phase, as a share of the step pulled in (step_ps
#                  less phase_err_ps), x 100: the phase-domain model (model/step.py: an
#                  event-driven charge-pump loop, each reference cycle a pump pulse as wide as the
#                  phase error into the filter's exact response, the oscillator integrating) fed
#                  with kvco_ghz_per_v and icp_ua below and the filter as drawn (the lpf
#                  netlist's R1, C1, C2) times rscale and cscale, against lock.csv's err_ps less
#                  phase_err_ps;
#   kvco_ghz_per_v = the oscillator gain of the preset band at vc*, (f2 - f1) / (vc2 - vc1) of runs
#                  1 and 2;
#   icp_ua       = the pump's current at vc*, the mean of its up and down currents, from a DC run of
#                  bias and cp at the corner with the pump's output held at vc* (pump_current below);
#   cpu_min, sim_ns, devices = the CPU time of the bench's ngspice runs (user and system, from bash's
#                  `times`), the simulated time of the runs that reached their end, and guphi_top's
#                  transistors (ngspice's expanded listing of run 1): the README's cost table.
# It also writes lock.csv (t_ns, vc, f_ghz, err_ps: control voltage, the frequency of ph0 averaged
# over each reference cycle, and the phase error fb - ref of that cycle) into its run folder, for the
# lock-transient plot and the comparison with the phase-domain model.
#
# Design-aid knobs (never set by signoff; the bench says so when one is set): LOOP_NSETTLE and
# LOOP_NLOCK in the environment shorten a trial run.
#
# A missing input, an ngspice error, a run from rest that stops short three times, a run from a
# state that stops within 20 ps of its start or eight times, a node of the state
# that the deck lacks, too few edges, or open-loop runs that put 8 fref more than 2 DVC from vc0 make
# it exit non-zero (lib/bench.tcl, lib/measure.tcl).

set here [file dirname [info script]]
source [file join $here .. lib bench.tcl]
source [file join $here .. lib measure.tcl]

# Presets a corner: band code, pump code, the centre vc0 of the two open-loop runs, the maximum
# step and the phase step PHI0. The band is the one whose tuning curve crosses 4 GHz nearest the middle of the pump's
# window (vco bench at each corner, signoff sim signoff/guphi.toml vco, 2026-12-18); vc0 is where
# this bench's own open-loop runs of 2026-12-19 put 8 fref (tt 0.320 V, ss 0.286 V, ff 0.330 V),
# since the window of the two runs, vc0 -+ DVC, must hold vc* within DVC. The maximum step is 5 ps,
# 3.2 ps at ff, where the edges are fastest: a 5 ps step stopped runs from rest at 0.29 and 1.5 ns
# (docs/failures/2026-12-19-loop-timestep-chgtol.md), and at 4 ps the closed-loop run stopped four
# times with "timestep too small" (CI run of ee285d8) where a run at 3.2 ps went through
# (docs/failures/2026-12-19-loop-ff-stops.md). PHI0, where the reference's edge is placed against
# fb's at the start, is the loop's own static phase error at the corner with the band table's pump
# codes (fb late by 6.1 ps at tt, early by 2.2 ps at ss, late by 3.9 ps at ff at its 3.2 ps step:
# the loop bench's runs of 2026-12-19) plus about 9 ps, so that the step the loop pulls in is about
# 9 ps at every corner: the comparison with the model is a share of that step, and the gap that a
# start off lock in frequency leaves is a fixed number of ps. The pump code keeps Icp x Kvco near the
# product the filter was
# designed for (benches/behavioural.tcl), with Kvco of that band and the bias block's current at the
# corner (ibias 15, 11.9, 20.1 uA at tt, ss, ff; Icp = ibias / 4 x (1 + code)).
set presets {
    tt {band 6  icp 4 vc0 0.320 tmax 5e-12 phi0 15e-12}
    ss {band 1  icp 6 vc0 0.286 tmax 5e-12 phi0 7e-12}
    ff {band 12 icp 3 vc0 0.330 tmax 3.2e-12 phi0 13e-12}
}
set fref    500e6
set nratio  8
set npre    1.5
set tmeas   2.0e-9
set dvc     0.006
set nsettle 12
set nlock   40
set lane0_code 0
set lane1_code 45
set chgtol  1e-16

foreach {knob var} {LOOP_NSETTLE nsettle LOOP_NLOCK nlock} {
    if {[info exists ::env($knob)] && $::env($knob) ne ""} {
        set $var $::env($knob)
        puts "note: $knob = $::env($knob) from the environment: a trial run, not the bench as specified"
    }
}

proc bits {value n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {($value >> $i) & 1}] }
    return $out
}

# The lane code's select and thermometer levels, as guphi_top's l<k>s0..2 and l<k>t0..15 want them.
proc lane_levels {prefix code} {
    set lines {}
    set s [expr {$code >> 4}]
    set n [expr {$code & 15}]
    foreach b [bits $s 3] i {0 1 2} {
        lappend lines "v${prefix}s$i ${prefix}s$i 0 [expr {$b ? "{vdd}" : 0}]"
    }
    for {set i 0} {$i < 16} {incr i} {
        lappend lines "v${prefix}t$i ${prefix}t$i 0 [expr {$i < $n ? "{vdd}" : 0}]"
    }
    return [join $lines \n]
}

# Write a deck. p: the corner's presets; o: a dict of
#   td     the reference source's delay
#   tend   the transient's end; tstep its maximum step
#   hold   the held control voltage (open loop), or {} for the closed loop
#   state  {} to start from rest, or a dict {node value} to start from (.ic on every node)
#   wave   the file for wrdata of the waveforms, or {}
#   nodes  {} or the list of the deck's nodes: the run then prints each one's voltage at its last
#          time point (`print v(NODE)[nlast]`) into the file `statefile` of the run folder, the
#          state that the next run starts from (a file, not the log: after a stopped run ngspice's
#          messages on stderr can fall inside a line of the log)
proc write_deck {path p o} {
    global fref lane0_code lane1_code
    set tref [expr {1.0 / $fref}]
    set band [dict get $p band]; set icp [dict get $p icp]
    set td [dict get $o td]; set tend [dict get $o tend]; set tstep [dict get $o tstep]
    set hold [dict get $o hold]; set state [dict get $o state]
    set codes {}
    foreach b [bits $band 4] i {0 1 2 3} { lappend codes "vb$i b$i 0 [expr {$b ? "{vdd}" : 0}]" }
    foreach b [bits $icp 4] i {0 1 2 3} { lappend codes "vicp$i icp$i 0 [expr {$b ? "{vdd}" : 0}]" }
    # monitor: ph0 against ph1
    foreach b [bits 0 4] i {0 1 2 3} { lappend codes "vsa$i sa$i 0 [expr {$b ? "{vdd}" : 0}]" }
    foreach b [bits 1 4] i {0 1 2 3} { lappend codes "vsb$i sb$i 0 [expr {$b ? "{vdd}" : 0}]" }
    set ports "ref en pre b0 b1 b2 b3 icp0 icp1 icp2 icp3"
    foreach k {0 1} {
        append ports " l${k}s0 l${k}s1 l${k}s2"
        for {set i 0} {$i < 16} {incr i} { append ports " l${k}t$i" }
    }
    append ports " sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 mon_en lane0 lane1 mon_q mon_clk fb vc vdd 0"
    set edge 20e-12
    if {$state eq {}} {
        # from rest: the filter at the held value, the ring from a fixed state (x(k) of stage k high
        # for odd k, their complements low)
        set ic [list "v(vc)=$hold" "v(xtop.xpll.xlpf.n1)=$hold"]
        array set hi {}
        foreach {node v} {n0 1 n5 0 n2 1 n7 0 n4 0 n1 1 n6 0 n3 1} {
            lappend ic "v(xtop.xpll.$node)=[expr {$v ? "{vdd}" : 0}]"
            set hi($node) $v
        }
        # the band bank (cells/ring_stage.sch): the node between each bank capacitor and its switch.
        # An on switch (its bit high) holds it at 0 V. Under an off switch it floats on the
        # capacitor, and in the ring's steady state the switch's reverse conduction clamps its lowest
        # point, at the bottom of the output's swing, to within about 10 mV of 0 V, so that it
        # follows its output with the capacitor all but uncharged. From 0 V it creeps there with a
        # time constant of about 6 ns (the switch's subthreshold current; ss, 2026-12-19:
        # docs/failures/2026-12-19-loop-bank-node-creep.md), which slowed the open-loop ring by
        # about 250 ppm over 6 ns. So it starts at its output's voltage: the steady state.
        set bits [bits $band 4]
        foreach k {1 2 3 4} outp {n0 n5 n2 n7} outn {n4 n1 n6 n3} {
            foreach b $bits i {0 1 2 3} {
                foreach side {p n} out [list $outp $outn] {
                    set v [expr {$b ? 0 : ($hi($out) ? "{vdd}" : 0)}]
                    lappend ic "v(xtop.xpll.xring.x$k.sw$side$i)=$v"
                }
            }
        }
        set uic uic
    } else {
        set ic {}
        dict for {node v} $state { lappend ic [format "v(%s)=%.9g" $node $v] }
        set uic {}
    }
    # what is kept: every vector for the run that lists them (display), else the waveforms and, for
    # a run that prints its state, every node
    set keep [list xtop.ph0 vc ref fb]
    if {[dict exists $o phases]} { lappend keep xtop.ph1 xtop.ph2 xtop.ph3 xtop.ph4 xtop.ph5 xtop.ph6 xtop.ph7 }
    if {[dict get $o nodes] ne {}} { set keep [lsort -unique [concat $keep [dict get $o nodes]]] }
    set saves {}
    if {![dict exists $o display]} {
        for {set i 0} {$i < [llength $keep]} {incr i 16} {
            lappend saves ".save [join [lmap n [lrange $keep $i [expr {$i + 15}]] {format v(%s) $n}] { }]"
        }
        lappend saves ".save i(vdd)"
    }
    set saves [join $saves \n]
    set f [open $path w]
    puts $f [bench::deck_head "guphi closed loop at [bench::env SIGNOFF_CORNER]" {
        spice/ring.spice spice/div8.spice spice/lane.spice spice/monitor.spice
        spice/guphi_pll.spice spice/guphi_top.spice}]
    puts $f "
* supply of the IP, and the bench's own supply (reference driver, loads of mon_q and mon_clk)
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
* the reference: pulse source, 50 ohm, two inverters of transistors
vrefsrc rsrc 0 pulse(0 {vdd} $td $edge $edge [expr {$tref/2 - $edge}] $tref)
rsrc rsrc refin {50*rscale}
Nd1n ref1 refin 0 0 nmos_rvt l=20n nfin=2
Nd1p ref1 refin vdrv vdrv pmos_rvt l=20n nfin=3
Nd2n ref ref1 0 0 nmos_rvt l=20n nfin=4
Nd2p ref ref1 vdrv vdrv pmos_rvt l=20n nfin=6
cref1 ref1 0 {cwire}
* codes and enables
ven en 0 {vdd}
vpre pre 0 0
vmonen mon_en 0 {vdd}
[join $codes \n]
[lane_levels l0 $lane0_code]
[lane_levels l1 $lane1_code]
xtop $ports guphi_top
* the counter's flop inputs on mon_q and mon_clk
Nqn qo mon_q 0 0 nmos_rvt l=20n nfin=2
Nqp qo mon_q vdrv vdrv pmos_rvt l=20n nfin=2
Nkn ko mon_clk 0 0 nmos_rvt l=20n nfin=2
Nkp ko mon_clk vdrv vdrv pmos_rvt l=20n nfin=2
cqo qo 0 {cwire}
cko ko 0 {cwire}"
    if {$hold ne {}} {
        puts $f "* open loop: the control voltage held (bench side, in these runs only)\nvhold vc 0 $hold"
    }
    puts $f "$saves"
    foreach line $ic { puts $f ".ic $line" }
    puts $f ".option method=trap chgtol=$::chgtol
.tran $tstep $tend 0 $tstep $uic
.control
run
let tran_end = time\[length(time)-1\]
print tran_end"
    if {[dict exists $o listing]} { puts $f "listing e" }
    if {[dict get $o wave] ne {}} {
        # the open-loop runs (phases 1) add ph1..ph7, for the frequency fitted over all eight phases
        set more [expr {[dict exists $o phases] ? " v(xtop.ph1) v(xtop.ph2) v(xtop.ph3) v(xtop.ph4) v(xtop.ph5) v(xtop.ph6) v(xtop.ph7)" : ""}]
        puts $f "set wr_singlescale\nset wr_vecnames\nwrdata [dict get $o wave] v(xtop.ph0) v(vc) v(ref) v(fb) i(vdd)$more"
    }
    if {[dict exists $o display]} { puts $f "display" }
    if {[dict get $o nodes] ne {}} {
        puts $f "let nlast = length(time)-1"
        set names [dict get $o nodes]
        for {set i 0} {$i < [llength $names]} {incr i 16} {
            puts $f "print [join [lmap n [lrange $names $i [expr {$i + 15}]] {format v(%s)\[nlast\] $n}] { }] >> [dict get $o statefile]"
        }
    }
    puts $f ".endc\n.end"
    close $f
}

# Write and run a deck, retrying a run that ngspice stops short ("timestep too small") with the
# maximum step cut to 0.8 and then 0.5 of the corner's: the stops move with the step
# (docs/failures/2026-12-19-loop-timestep-chgtol.md). signoff voids a run whose log holds such a
# stop, so a retry keeps the bench's own figures only; the step of each corner is chosen so that
# none is needed. Returns the log's text.
proc run_deck {dir name p o} {
    set tend [dict get $o tend]
    set t0 [dict get $o tstep]
    foreach scale {1.0 0.8 0.5} {
        dict set o tstep [expr {$t0 * $scale}]
        set deck [file join $dir $name.sp]
        write_deck $deck $p $o
        if {![catch {bench::ngspice $dir $deck $tend} log opts]} {
            if {[regexp -line {IC on non-existent node.*$} $log line]} { error "loop: $name: $line" }
            return $log
        }
        set text {}
        catch { set fh [open [file join $dir $name.log] r]; set text [read $fh]; close $fh }
        if {![regexp -nocase -line {timestep too small.*$} $text why]} { return -options $opts $log }
        puts "note: $name stopped short at maximum step [dict get $o tstep] s ($why); run again"
    }
    return -options $opts $log
}

# Run a span of time that starts from a carried state (o's state and nodes set), and go on where
# ngspice stopped: a run that stops short with "timestep too small" still prints the state at its
# last accepted time point t_s and writes its waveforms up to there, so the rest of the span is run
# from that state (the reference's delay less t_s: the same reference waveform, shifted), at the same
# maximum step, as a piece of its own (NAME_c2, NAME_c3, ...). A piece that ends within 20 ps of its
# start, or a ninth piece, is an error. Returns a dict: state (at the span's end), cols (the
# waveform columns over the whole span, time from the span's start, the pieces' joints not
# repeated; {} without wave), pieces.
proc run_span {dir name p o} {
    set span [dict get $o tend]
    set done 0.0
    set cols {}
    set state [dict get $o state]
    for {set piece 1} {$piece <= 8} {incr piece} {
        set nm [expr {$piece == 1 ? $name : "${name}_c$piece"}]
        set q $o
        dict set q td [expr {[dict get $o td] - $done}]
        dict set q tend [expr {$span - $done}]
        dict set q state $state
        dict set q statefile $nm.state
        if {[dict get $o wave] ne {}} { dict set q wave $nm.txt }
        file delete [file join $dir $nm.state]
        set deck [file join $dir $nm.sp]
        write_deck $deck $p $q
        set failed [catch {bench::ngspice $dir $deck [dict get $q tend]} log opts]
        set fh [open [file join $dir $nm.log] r]; set text [read $fh]; close $fh
        if {[regexp -line {IC on non-existent node.*$} $text line]} { error "loop: $nm: $line" }
        if {$failed} {
            if {![regexp -nocase -line {timestep too small.*$} $text why]} { return -options $opts $log }
            if {![regexp -line {^tran_end\s*=\s*(\S+)\s*$} $text -> ts] || ![string is double -strict $ts]} {
                error "loop: $nm stopped short and reported no end time (see $nm.log)"
            }
            if {$ts < 20e-12} { error "loop: $nm stopped at $ts s, within 20 ps of its start ($why)" }
        } else {
            set ts [dict get $q tend]
        }
        set fh [open [file join $dir $nm.state] r]; set st [read $fh]; close $fh
        set state [measure::printed_state $st [dict get $o nodes]]
        if {[dict get $o wave] ne {}} {
            set part [measure::read_wrdata [file join $dir $nm.txt]]
            set first [expr {$piece == 1 ? 0 : 1}]
            for {set i 0} {$i < [llength $part]} {incr i} {
                set col [lrange [lindex $part $i] $first end]
                if {$i == 0} { set col [lmap x $col { expr {$x + $done} }] }
                if {$piece == 1} { lappend cols $col } else { lset cols $i [concat [lindex $cols $i] $col] }
            }
        }
        if {!$failed} { return [dict create state $state cols $cols pieces $piece] }
        set done [expr {$done + $ts}]
        puts [format "note: %s stopped at %.4f ns of %.4f (%s); the rest runs from the state there" \
                  $nm [expr {$done * 1e9}] [expr {$span * 1e9}] $why]
    }
    error "loop: $name stopped short eight times"
}

set dir [bench::env SIGNOFF_DIR]
set corner [bench::env SIGNOFF_CORNER]
if {![dict exists $presets $corner]} { error "loop: no preset for corner $corner" }
set p [dict get $presets $corner]
set tmax [dict get $p tmax]
set phi0 [dict get $p phi0]
set vdd [bench::env SIGNOFF_VDD]
set half [expr {$vdd / 2.0}]
set tref [expr {1.0 / $fref}]
set f0 [expr {$nratio * $fref}]
bench::spiceinit $dir

# Runs 1 and 2: open loop at vc0 -+ DVC, from rest.
set tp [expr {$npre * $tref}]
set vc0 [dict get $p vc0]
set open {}
foreach k {1 2} sign {-1 1} {
    set vh [expr {$vc0 + $sign * $dvc}]
    set o [dict create td [expr {$tref / 2}] tend $tp tstep $tmax hold $vh state {} wave loop_open$k.txt nodes {} phases 1]
    # the first run lists its expanded deck (the count of guphi_top's transistors) and its vectors
    # (the deck's nodes, whose voltages carry the state from run 3 on)
    if {$k == 1} { dict set o listing 1; dict set o display 1 }
    set log [run_deck $dir loop_open$k $p $o]
    if {$k == 1} {
        set ndev [regexp -all -line {^\s*\d+ : n\.xtop\.} $log]
        set nodes [measure::node_names $log]
    }
    set cols [measure::read_wrdata [file join $dir loop_open$k.txt]]
    lassign $cols t ph0 vc refd fb ivdd
    set series {}
    foreach v [concat [list $ph0] [lrange $cols 6 12]] { lappend series [measure::crossings $t $v $half rise] }
    if {[llength $series] != 8} { error "loop: open-loop run $k wrote [llength $series] phases, not 8" }
    set f [measure::fit_freq $series [expr {$tp - $tmeas}] $tp]
    set fbe [lmap e [measure::crossings $t $fb $half rise] { expr {$e > 0.2 * $tref ? $e : [continue]} }]
    set rde [measure::crossings $t $refd $half rise]
    if {[llength $fbe] < 1 || [llength $rde] < 1} { error "loop: open-loop run $k gave no fb or ref edge" }
    lappend open [dict create vc $vh f $f fb $fbe tdrv [expr {[lindex $rde 0] - $tref / 2}]]
    puts [format "note: open loop at vc %.4f V: ph0 at %.6f GHz" $vh [expr {$f / 1e9}]]
}
lassign $open o1 o2
set fa [dict get $o1 f]; set fb2 [dict get $o2 f]
set vcs [measure::lin_root [dict get $o1 vc] $fa [dict get $o2 vc] $fb2 $f0]
# vc* may lie outside the two points by at most DVC (a linear extrapolation that far is still close)
if {abs($vcs - $vc0) > 2 * $dvc} {
    error [format "loop: the open-loop runs at %.4f and %.4f V (%.4f, %.4f GHz) put 8 fref at %.4f V, more than %.3f V from vc0: the preset is off" \
               [dict get $o1 vc] [dict get $o2 vc] [expr {$fa / 1e9}] [expr {$fb2 / 1e9}] $vcs [expr {2 * $dvc}]]
}
# fb's edges at vc*, interpolated edge by edge
set fbs {}
foreach ea [dict get $o1 fb] eb [dict get $o2 fb] {
    if {$ea eq {} || $eb eq {}} break
    lappend fbs [expr {$ea + ($eb - $ea) * ($vcs - [dict get $o1 vc]) / ([dict get $o2 vc] - [dict get $o1 vc])}]
}
set tdrv [dict get $o1 tdrv]
# the last fb edge of the runs, and the reference placed PHI0 ahead of it at the pfd
set tfb [lindex $fbs end]
set td3 [expr {$tfb - $phi0 - $tdrv}]
while {$td3 > 1.1 * $tref} { set td3 [expr {$td3 - $tref}] }
# on a 1 ps grid, so that T3 below is too (ngspice prints the end time to 6 digits)
set td3 [expr {round($td3 / 1e-12) * 1e-12}]
# run 3 ends a quarter period before a reference edge at the source, at least NPRE - 1/2 cycles in
set t3 [expr {round(($td3 + 0.75 * $tref) / 1e-12) * 1e-12}]
while {$t3 < $tp - 0.5 * $tref} { set t3 [expr {$t3 + $tref}] }
puts [format "note: vc* = %.5f V; run 3 ends at %.4f ns, its reference delay %.4f ns" $vcs [expr {$t3 * 1e9}] [expr {$td3 * 1e9}]]

set r3 [run_span $dir loop_open3 $p [dict create td $td3 tend $t3 tstep $tmax hold $vcs state {} wave {} \
                                       nodes $nodes]]
set state [dict get $r3 state]
dict set state vc $vcs
puts "note: run 3 carried [dict size $state] node voltages into the closed loop"

# The pump's current at vc*, for the model's step response: bias and cp of the same netlists at the
# corner, DC, the pump's output held at vc* by a source, one copy with up alone on and one with dn
# alone on, the preset code; each bias copy's lane outputs end in nmos_lvt nfin 8 diodes (a lane's
# tail mirror). rshunt = 1e10 gives every node a DC path: the disabled groups' inner nodes have
# none but through off devices (cells/cp.sch), and with 1e12 the operating point met a singular
# matrix at a code inverter's output on its way (tt and ff, 2026-12-19); at most 70 pA a node, under
# 1e-5 of the pump current. With it, ff at code 3 still met one in its cold start's first Newton
# iteration before gmin stepping completed: bench::ngspice_op_steps accepts that warning only when a
# stepping completes after it. Icp = the mean of the two.
proc pump_current {dir p vcs} {
    set icp [dict get $p icp]
    set f [open [file join $dir loop_icp.sp] w]
    puts $f [bench::deck_head "guphi pump current at [bench::env SIGNOFF_CORNER]" {}]
    puts $f "vdd vdd 0 {vdd}\nven en 0 {vdd}"
    foreach b [bits $icp 4] i {0 1 2 3} { puts $f "vicp$i icp$i 0 [expr {$b ? "{vdd}" : 0}]" }
    foreach k {u d} up {1 0} dn {0 1} {
        puts $f "xbias$k en ib$k pa$k pb$k vdd 0 bias
Nla$k pa$k pa$k 0 0 nmos_lvt l=20n nfin=8
Nlb$k pb$k pb$k 0 0 nmos_lvt l=20n nfin=8
vup$k up$k 0 [expr {$up ? "{vdd}" : 0}]
vupb$k upb$k 0 [expr {$up ? 0 : "{vdd}"}]
vdn$k dn$k 0 [expr {$dn ? "{vdd}" : 0}]
vdnb$k dnb$k 0 [expr {$dn ? 0 : "{vdd}"}]
xcp$k up$k upb$k dn$k dnb$k icp0 icp1 icp2 icp3 ib$k o$k vdd 0 cp
vo$k o$k 0 $vcs"
    }
    puts $f ".option rshunt=1e10\n.op\n.control\nrun\nprint i(vou) i(vod)\n.endc\n.end"
    close $f
    set log [bench::ngspice_op_steps $dir loop_icp.sp {^i\(vou\)}]
    # a source's current flows from its + node through it: the pump sourcing into o_u makes i(vou)
    # positive, sinking from o_d makes it negative
    if {![regexp -line {^i\(vou\)\s*=\s*(\S+)} $log -> iu] || ![regexp -line {^i\(vod\)\s*=\s*(\S+)} $log -> id]
        || ![string is double -strict $iu] || ![string is double -strict $id]} {
        error "loop: no pump currents in [file join $dir loop_icp.log]"
    }
    if {$iu <= 0 || $id >= 0} { error "loop: pump currents of the wrong sign: up $iu A, down $id A" }
    return [list $iu [expr {-$id}]]
}
lassign [pump_current $dir $p $vcs] iup idn
set icp_a [expr {($iup + $idn) / 2.0}]
puts [format "note: pump at vc*: up %.3f uA, down %.3f uA" [expr {$iup * 1e6}] [expr {$idn * 1e6}]]

# Run 4: the closed loop from run 3's state, NSETTLE + NLOCK reference cycles, starting a quarter
# period before a reference edge at the source (run_span: a stop is carried on from where it was).
set ncyc [expr {$nsettle + $nlock}]
set tend [expr {$ncyc * $tref}]
set r4 [run_span $dir loop_run $p [dict create td [expr {0.25 * $tref}] tend $tend tstep $tmax hold {} \
                                      state $state wave loop_run.txt nodes $nodes]]
set cols [dict get $r4 cols]
puts "note: run 4 ran in [dict get $r4 pieces] piece(s)"
lassign $cols t ph0 vc refd fb ivdd
# The locked window: the last NLOCK reference cycles (its end clamped to the last time point, which
# may differ from tend by rounding).
set t1 [expr {min($tend, [lindex $t end])}]
set t0 [expr {$t1 - $nlock * $tref}]

set edges [measure::crossings $t $ph0 $half rise]
set f [measure::mean_freq $edges $t0 $t1]
bench::figure freq_err_ppm [measure::freq_err_ppm $f $f0]
bench::figure spur_dbc [measure::spur_dbc $t $ph0 $f0 $fref $t0 $t1]
bench::figure power_mw [expr {1e3 * [measure::mean_power $t [lrepeat [llength $t] $vdd] $ivdd $t0 $t1]}]

# Phase error and settling: fb's rising edge against the reference's at the pfd.
set pairs [measure::phase_pairs [measure::crossings $t $refd $half rise] [measure::crossings $t $fb $half rise] $tref]
set inwin {}
foreach pr $pairs { if {[lindex $pr 0] >= $t0} { lappend inwin [lindex $pr 1] } }
if {[llength $inwin] < $nlock / 2} { error "loop: fb and ref edges do not pair up in the locked window" }
if {[llength $pairs] < 1 || [lindex $pairs 0 0] > 1.5 * $tref} { error "loop: no fb and ref pair in the first reference cycle" }
set mean [expr {[tcl::mathop::+ {*}$inwin] / double([llength $inwin])}]
set settle 0.0
foreach pr $pairs {
    if {abs([lindex $pr 1] - $mean) > 2e-12} { set settle [lindex $pr 0] }
}
bench::figure step_ps [expr {[lindex $pairs 0 1] * 1e12}]
bench::figure phase_err_ps [expr {$mean * 1e12}]
bench::figure settle_ns [expr {$settle * 1e9}]
bench::figure vc_lock_mv [expr {$vcs * 1e3}]
# CPU time of the bench's ngspice runs (ngspice's own count), and what it simulated
bench::figure cpu_min [expr {$bench::cpu_s / 60.0}]
bench::figure devices $ndev
bench::figure sim_ns [expr {(2 * $tp + $t3 + $tend) * 1e9}]

# lock.csv: per reference cycle, the control voltage, the mean frequency of ph0 and the phase error.
set csv [open [file join $dir lock.csv] w]
puts $csv "t_ns,vc,f_ghz,err_ps"
set k 0
set n [llength $t]
set ip 0
for {set c 1} {$c * $tref <= $tend + 1e-15} {incr c} {
    set ta [expr {($c - 1) * $tref}]; set tb [expr {$c * $tref}]
    set es {}
    foreach e $edges { if {$e >= $ta && $e < $tb} { lappend es $e } }
    while {$k < $n - 1 && [lindex $t $k] < $tb} { incr k }
    set err {}
    foreach pr $pairs { if {[lindex $pr 0] >= $ta && [lindex $pr 0] < $tb} { set err [lindex $pr 1] } }
    if {[llength $es] >= 2 && $err ne {}} {
        puts $csv [format "%.4f,%.5f,%.6f,%.4f" [expr {$tb * 1e9}] [lindex $vc $k] \
                       [expr {1e-9 * [measure::mean_freq $es]}] [expr {$err * 1e12}]]
    }
}
close $csv

# step_err_pct: the phase-domain model (model/step.py) on the same step, fed with what this bench
# measured or set at this corner: the oscillator gain from runs 1 and 2 (the slope of f(ph0) against
# the held vc), the pump current at vc* (pump_current above), the filter as drawn (R1, C1, C2 read
# from the lpf cell's netlist in SIGNOFF_NETLIST) times the corner's rscale and cscale, N = 8 and
# fref; it starts frequency-locked with the phase error step_ps - phase_err_ps and is compared with
# the transistor trace (lock.csv's err_ps less phase_err_ps) over the NSETTLE cycles of the
# settling phase.
set kvco [expr {($fb2 - $fa) / ([dict get $o2 vc] - [dict get $o1 vc])}]
set rscale [bench::env SIGNOFF_RSCALE]
set cscale [bench::env SIGNOFF_CSCALE]
set python [file join $bench::root .venv bin python]
if {![file executable $python]} { error "loop: no project venv at $python (make venv)" }
set cwd [pwd]
cd $bench::root
# the filter's nominal R1, C1, C2 as the lpf cell's netlist holds them (model.bench filter)
set status [catch {exec $python -m model.bench filter [bench::env SIGNOFF_NETLIST] 2>@1} lpf]
if {$status || ![regexp {^r1 (\S+) c1 (\S+) c2 (\S+)$} [string trim $lpf] -> r1 c1 c2]} {
    cd $cwd
    error "loop: the lpf cell's R1, C1, C2 not read from SIGNOFF_NETLIST: $lpf"
}
set status [catch {exec $python -m model.step --csv [file join $dir lock.csv] \
    --icp $icp_a --kvco $kvco --r1 [expr {$r1 * $rscale}] --c1 [expr {$c1 * $cscale}] \
    --c2 [expr {$c2 * $cscale}] --n $nratio --fref $fref \
    --step-ps [expr {[lindex $pairs 0 1] * 1e12}] --static-ps [expr {$mean * 1e12}] \
    --settle-cycles $nsettle 2>@1} out]
cd $cwd
puts $out
if {$status} { error "loop: the step model failed" }
if {![regexp -line {^step_err_pct = \S+$} $out]} { error "loop: the step model printed no step_err_pct" }
bench::figure kvco_ghz_per_v [expr {$kvco / 1e9}]
bench::figure icp_ua [expr {$icp_a * 1e6}]
