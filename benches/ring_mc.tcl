# ring_mc.tcl: the ring's phase spacing under mismatch (bench `ring_mc`), a signoff command bench.
#
# What is simulated, at the corner of SIGNOFF_HEADER: the vco bench's deck (lib/ring_deck.tcl):
# `ring` (four ring_stage and the dummies of the ninth buffer) with its eight phase_buf (n0..n7 ->
# ph0..ph7), div8 on n0 (the ninth buffer and three tspc_div2), and on each phase its real loads, one
# pi_mux input in each of two lanes (selects 0 and 2) and one mon_mux input (selects 0 and 1), the
# mux outputs loaded by {2f*cscale}, fb by {0.5f*cscale}; every leaf cell is its xschem netlist
# from SIGNOFF_NETLIST. The band is the one of 4 GHz at the corner (tt 7, ss 3, ff 11: the band whose
# tuning crosses 4 GHz nearest the middle of the pump's window, in the vco bench's tuning of the
# ring of 2026-12-20, `make tuning`: signoff sim signoff/guphi.toml vco --corner tt, ss, ff,
# 2026-12-20, commit e48b3fb); band bits are DC levels at vdd or 0, and vc is held by a source
# (standing for the loop filter's node).
#
# Mismatch: every transistor of the deck (devices = 1137: ring, buffers, div8, both pi_mux and
# mon_mux) gets delvtrand = vt_sigma x g (SIGNOFF_VT_SIGMA, 15 mV at every corner), set by ngspice
# `alter` before the transient; g is drawn from a seeded Gaussian (a linear congruential generator
# and Box-Muller, the generator of the lane's design check), sample k = 1..30 from the fixed seed
# 1000 + k, one draw a transistor in netlist order (ring_mc::devices walks the subcircuits; each
# run's expanded listing must name exactly the transistors that drew, else the bench fails). The
# same seed gives the same draws at every corner. Sample 0 is the nominal deck (no mismatch): it is
# printed apart (spacing_nominal_ps) and is not one of the samples.
#
# 4 GHz in each sample: each run holds vc at one level and measures ph0's frequency f over its
# window; a sample is taken when |f / 4 GHz - 1| <= 0.5 %, else it is run again at a corrected vc:
# the first correction is (4 GHz - f) / Kvco with the band's gain from that tuning (the slope of the
# tuning's segment that holds 4 GHz: 2.87, 3.57, 3.40 GHz/V at tt, ss, ff), later ones the secant of
# the sample's own last two runs; at most 4 runs a sample, vc within the pump's window 0.20-0.45 V.
# The first vc is where that tuning puts 4 GHz (351.0, 312.4, 303.6 mV; the ring before 2026-12-20
# had bands 6, 1, 12 at 320.6, 284.6, 329.5 mV, the loop bench's vc* of 2026-12-19). Why one level a run, not
# two with an interpolation: the spacing errors hardly move with frequency (sample 1 at tt held at
# vc = 0.30 and 0.34 V in one run, 3.94 and 4.07 GHz: its eight errors within 0.07 ps of each
# other), so a run within 0.5 % of 4 GHz is taken as it is, and one short run serves most samples
# (mismatch moved f at the first vc by -1.4 to +0.7 % at tt: 7 or 8 samples of 30 needed a second run).
#
# The run: trap, from rest (uic: the supplies ramp from 0 in 50 ps, a 200 uA, 30 ps current pulse out
# of n0 at 80 ps starts the ring from a fixed state), to tstop = 0.35 ns + 3 x 263 ps + 20 ps =
# 1.159 ns (263 ps: the period at 4 GHz less 5 %, so that a run 5 % slow still holds its window).
# Window: the first three rising edges of ph0 at or after 0.35 ns, two whole periods. Settling,
# checked at tt in runs of 3 and 4 ns (nominal, and sample 1 with vc stepped): the first period
# after the kick is off by up to 6.7 ps, and the second (from 0.37 to 0.40 ns) is within 0.1 ps of
# the later ones.
# Maximum step: the period at 4 GHz / 64 = 3.9 ps (the vco bench's rule: period/64, within 1 to
# 4 ps); a run that ngspice fails or stops short is run again with half of it (at most twice): at
# ff, 5 of 39 runs stopped at 3.9 ps and passed at 1.95 ps (docs/failures/2026-12-19-ring-mc-ff-
# timestep.md). Checked against a maximum step of 1 ps (2026-12-19): at tt, samples 1 to 3
# (RING_MC_TMAX=1e-12, RING_MC_SAMPLES=3), each sample's largest error read 0.055, 0.004 and
# 0.013 ps lower at 3.9 ps (1.136 against 1.191 ps for sample 1), each pair within 0.06 ps; the
# worst samples of ss and ff by hand (the bench's procs, one run at the bench's vc with a 1 ps
# step): ss sample 6 read 2.364 ps at 3.9 ps against 2.384 ps at 1 ps; ff sample 6 1.967 against
# 1.678 ps and ff sample 29 (the largest spread, 0.47 ps) 1.195 against 1.062 ps, so at ff the 3.9 ps
# step reads high by up to 0.3 ps. f reads 0.1 to 0.2 % lower at 3.9 ps, as in the vco bench's check.
#
# Measurement (ring_mc::window, ring_mc::spacing): the rising crossings of ph0..ph7 at vdd/2
# (measure::crossings on the wrdata of the eight phases). In each ph0 period j of the window (edge
# e(j) to e(j+1)), each of ph1..ph7 must rise exactly once and in order; with t(0) = e(j) and
# t(8) = e(j+1), the error of pair k (ph(k) -> ph(k+1), pair 7 is ph7 -> the next ph0) is
# t(k+1) - t(k) - T(j)/8, T(j) = e(j+1) - e(j); each pair's error is its mean over the two periods
# (the eight sum to zero), and its range over them is the spread. f = 1 / the mean period.
#
# Figures:
#   spacing_err_ps     largest |error| over the eight pairs, worst of samples 1..30
#   samples            mismatch samples measured (30)
#   worst_sample, worst_pair   the sample of that figure and its pair k (ph(k) -> ph(k+1))
#   spacing_rms_ps     rms of the 240 pair errors of samples 1..30
#   spacing_nominal_ps the largest |error| of sample 0 (no mismatch)
#   f_min_ghz, f_max_ghz   ph0's frequency over the windows taken, samples 1..30 (within 0.5 % of 4 GHz)
#   spread_max_ps      the largest spread of a pair's error over a window's two periods (settling)
#   runs               ngspice runs of the samples 0..30 (31 when every first run is within 0.5 %)
#   cpu_min, wall_min, sim_ns, devices   the CPU time of all ngspice runs (user and system, from
#                      bash's `times`), the bench's wall time, the simulated time, the transistors
# Files in SIGNOFF_DIR: ring_mc.csv (sample, f_ghz, vc, runs, the eight errors in ps, the largest,
# the spread); w0/ and w1/ hold each worker's decks ring_mc_sKK_rR.cir, logs and waveforms.
#
# Cost: two worker processes (this script with -worker W 2), each running samples W, W + 2, ... one
# ngspice at a time in its own folder; a run is about 21 CPU-seconds at tt (1137 transistors,
# 1.159 ns at 3.9 ps). signoff sim signoff/guphi.toml ring_mc --corner C, 2026-12-19, beside other
# jobs on the machine: tt 39 runs, 14.2 CPU minutes, 8.2 minutes wall; ss 38 runs, 12.4 and 7.3;
# ff 39 runs (five of them again at half the step), 16.4 and 10.5. 7 or 8 of the 30 samples needed a
# second run at each corner, none a third.
#
# Design-check knobs (signoff sets neither; the bench notes each): RING_MC_TMAX fixes the maximum
# step, RING_MC_SAMPLES the count of samples. RING_MC_WORKERS sets the count of worker processes
# (default 2) where the machine is shared; the samples and figures do not depend on it.
#
# A missing input, an ngspice error that the reruns do not mend, a transient that stops short, a
# listing that names other transistors than drew, too few edges, a phase that misses an edge or
# rises out of order, a sample not within 0.5 % of 4 GHz after four runs or whose vc leaves the
# pump's window, or a worker that exits non-zero makes it exit non-zero (lib/bench.tcl,
# lib/measure.tcl).

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib bench.tcl]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib ring_deck.tcl]

namespace eval ring_mc {
    # corner presets: the band of 4 GHz, the first control voltage tried and the oscillator gain
    # used for the first correction (header: where they come from)
    variable presets {
        tt {band 7  vc0 0.3510 kvco 2.87e9}
        ss {band 3  vc0 0.3124 kvco 3.57e9}
        ff {band 11 vc0 0.3036 kvco 3.40e9}
    }
    variable f0       4e9      ;# the frequency at which the spacing is taken
    variable ftol     0.005    ;# ... within this share of it
    variable maxruns  4        ;# runs a sample at most to get there
    variable vcwin    {0.20 0.45}  ;# the pump's compliance window: vc must stay in it
    variable nsamples 30
    variable nworkers 2
    variable seedbase 1000     ;# sample k draws from the seed seedbase + k
    variable tsettle  0.35e-9  ;# from the start to the window's first counted edge of ph0
    variable nper     2        ;# whole periods of ph0 counted
    variable tslow    263e-12  ;# the longest period allowed for (4 GHz less 5 %)
}

# ---------------------------------------------------------------------------------------------
# The spacing measurement.
#
# ring_mc::spacing edges t0 t1 -> dict {f T errs spread nper}
#   edges: eight lists of rising-crossing times, ph0..ph7. Over the ph0 edges e(0) < ... < e(N)
#   inside [t0, t1] (N >= 1 whole periods), each period j (e(j) to e(j+1)) must hold exactly one
#   edge t(k, j) of each of ph1..ph7, in the order ph1 < ph2 < ... < ph7; with t(0, j) = e(j) and
#   t(8, j) = e(j+1), the spacing of pair k (ph(k) -> ph(k+1), pair 7 is ph7 -> the next ph0) is
#   t(k+1, j) - t(k, j) and its error that less T(j)/8, T(j) = e(j+1) - e(j).
#   errs: for each pair k = 0..7 the mean of its error over the N periods (s; the eight sum to 0);
#   T: the mean period; f = 1/T; spread: the largest, over the pairs, of max - min of the pair's
#   error over the periods (a window whose spacing still moves shows it); nper: N.
#   Fails on: not eight lists, a non-number or edges not strictly increasing, fewer than two ph0
#   edges in the window, a period missing an edge of a phase or holding two, phases out of order.
proc ring_mc::spacing {edges t0 t1} {
    if {[catch {llength $edges} n] || $n != 8} {
        error "ring_mc::spacing: eight edge lists (ph0..ph7) needed, got [expr {[string is integer -strict $n] ? $n : {no list}}]"
    }
    foreach n {t0 t1} {
        if {![string is double -strict [set $n]]} { error "ring_mc::spacing: $n is not a number: [set $n]" }
    }
    if {$t1 <= $t0} { error "ring_mc::spacing: empty window: t1 $t1 <= t0 $t0" }
    set lists {}
    for {set k 0} {$k < 8} {incr k} {
        set prev {}
        set l {}
        foreach e [lindex $edges $k] {
            if {![string is double -strict $e]} { error "ring_mc::spacing: ph$k: edge is not a number: \"$e\"" }
            if {$prev ne {} && $e <= $prev} { error "ring_mc::spacing: ph$k: edges not strictly increasing ($prev then $e)" }
            set prev $e
            lappend l [expr {double($e)}]
        }
        lappend lists $l
    }
    set e0 {}
    foreach e [lindex $lists 0] { if {$e >= $t0 && $e <= $t1} { lappend e0 $e } }
    set N [expr {[llength $e0] - 1}]
    if {$N < 1} { error "ring_mc::spacing: [llength $e0] ph0 edge(s) in \[$t0, $t1\] (at least 2 needed)" }
    set sum [lrepeat 8 0.0]
    set lo [lrepeat 8 {}]
    set hi [lrepeat 8 {}]
    set Tsum 0.0
    for {set j 0} {$j < $N} {incr j} {
        set a [lindex $e0 $j]
        set z [lindex $e0 [expr {$j + 1}]]
        set T [expr {$z - $a}]
        set Tsum [expr {$Tsum + $T}]
        set t [list $a]
        for {set k 1} {$k < 8} {incr k} {
            set in {}
            foreach e [lindex $lists $k] { if {$e > $a && $e < $z} { lappend in $e } }
            if {[llength $in] != 1} {
                error "ring_mc::spacing: ph$k has [llength $in] edges in the ph0 period [format %.6g $a] to [format %.6g $z] s (one needed)"
            }
            if {[lindex $in 0] <= [lindex $t end]} {
                error "ring_mc::spacing: ph$k rises before ph[expr {$k - 1}] in the ph0 period from [format %.6g $a] s (phases out of order)"
            }
            lappend t [lindex $in 0]
        }
        lappend t $z
        for {set k 0} {$k < 8} {incr k} {
            set err [expr {[lindex $t [expr {$k + 1}]] - [lindex $t $k] - $T / 8.0}]
            lset sum $k [expr {[lindex $sum $k] + $err}]
            if {[lindex $lo $k] eq {} || $err < [lindex $lo $k]} { lset lo $k $err }
            if {[lindex $hi $k] eq {} || $err > [lindex $hi $k]} { lset hi $k $err }
        }
    }
    set errs [lmap s $sum {expr {$s / $N}}]
    set spread 0.0
    foreach l $lo h $hi { if {$h - $l > $spread} { set spread [expr {$h - $l}] } }
    set Tm [expr {$Tsum / $N}]
    return [dict create f [expr {1.0 / $Tm}] T $Tm errs $errs spread $spread nper $N]
}

# ring_mc::largest errs -> {pair value}: the pair k (0..7) of the largest |error| and that |error|.
# The first of equal ones. Fails on an empty list or a non-number.
proc ring_mc::largest {errs} {
    if {![llength $errs]} { error "ring_mc::largest: no errors" }
    set best {}
    set k 0
    foreach e $errs {
        if {![string is double -strict $e]} { error "ring_mc::largest: not a number: \"$e\"" }
        if {$best eq {} || abs($e) > [lindex $best 1]} { set best [list $k [expr {abs($e)}]] }
        incr k
    }
    return $best
}

# ring_mc::worst samples -> {sample value}: from a list of {sample value} pairs, the one with the
# largest value (the first of equal ones). Fails on no sample or a value that is not a number.
proc ring_mc::worst {samples} {
    if {![llength $samples]} { error "ring_mc::worst: no sample" }
    set best {}
    foreach s $samples {
        if {[llength $s] != 2 || ![string is double -strict [lindex $s 1]]} { error "ring_mc::worst: not {sample value}: \"$s\"" }
        if {$best eq {} || [lindex $s 1] > [lindex $best 1]} { set best $s }
    }
    return $best
}

# ---------------------------------------------------------------------------------------------
# Mismatch: a seeded Gaussian (a linear congruential generator and Box-Muller: fixed and portable,
# the generator of the lane's design check), and the deck's transistors by name.
namespace eval ring_mc { variable rng 1 }
proc ring_mc::rng_seed {s} { variable rng; set rng [expr {($s * 2654435761 + 12345) % 2147483648}] }
proc ring_mc::rng_u {} {
    variable rng
    set rng [expr {(1103515245 * $rng + 12345) % 2147483648}]
    return [expr {($rng + 0.5) / 2147483648.0}]
}
proc ring_mc::rng_g {} { return [expr {sqrt(-2.0 * log([rng_u])) * cos(6.283185307179586 * [rng_u])}] }

# ring_mc::devices text -> the ngspice names of every transistor that the top-level x lines of TEXT
# instantiate, walking the .subckt definitions that TEXT holds: "n.<instance path>.<device>", all
# lower case, in netlist order (e.g. n.xring.x1.nrn0a). Fails on an x line whose subcircuit TEXT
# does not define, and on a continuation line (+), which this reader does not join.
proc ring_mc::devices {text} {
    set subs [dict create]
    set top {}
    set cur {}
    foreach line [split $text \n] {
        set l [string tolower [string trim $line]]
        if {$l eq {} || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+"} { error "ring_mc::devices: a continuation line: $line" }
        if {[regexp {^\.subckt\s+(\S+)} $l -> nm]} { set cur $nm; dict set subs $cur {}; continue }
        if {[regexp {^\.ends} $l]} { set cur {}; continue }
        set first [string index $l 0]
        if {$first ni {n x}} continue
        set words [regexp -all -inline {\S+} $l]
        if {$first eq "n"} {
            set e [list n [lindex $words 0]]
        } else {
            set sn {}
            foreach w [lrange $words 1 end] { if {![string match *=* $w]} { set sn $w } }
            set e [list x [lindex $words 0] $sn]
        }
        if {$cur eq {}} { lappend top $e } else { dict lappend subs $cur $e }
    }
    set out {}
    foreach e $top { lappend out {*}[Walk $subs $e {}] }
    return $out
}
proc ring_mc::Walk {subs e path} {
    if {[lindex $e 0] eq "n"} {
        return [list [join [concat n $path [list [lindex $e 1]]] .]]
    }
    lassign $e - inst sn
    if {![dict exists $subs $sn]} { error "ring_mc::devices: instance $inst of $sn, which no .subckt defines" }
    set out {}
    foreach c [dict get $subs $sn] { lappend out {*}[Walk $subs $c [concat $path [list $inst]]] }
    return $out
}

# ---------------------------------------------------------------------------------------------
# The bench.

# What both the parent and its workers need, from the environment: a dict.
proc ring_mc::context {} {
    variable presets
    global env
    set c [dict create]
    foreach {k v} {dir SIGNOFF_DIR corner SIGNOFF_CORNER vdd SIGNOFF_VDD header SIGNOFF_HEADER
                   netlist SIGNOFF_NETLIST sigma SIGNOFF_VT_SIGMA} {
        dict set c $k [bench::env $v]
    }
    foreach f [list [dict get $c header] [dict get $c netlist]] {
        if {![file exists $f]} { error "missing $f" }
    }
    set corner [dict get $c corner]
    if {![dict exists $presets $corner]} { error "no preset for corner $corner (tt, ss, ff)" }
    dict for {k v} [dict get $presets $corner] { dict set c $k $v }
    if {![string is double -strict [dict get $c sigma]] || [dict get $c sigma] <= 0} {
        error "SIGNOFF_VT_SIGMA must be a positive number, not [dict get $c sigma]"
    }
    # design-check knobs (signoff sets none): RING_MC_TMAX fixes the maximum step, RING_MC_SAMPLES
    # the count of mismatch samples
    dict set c tmax [expr {1.0 / $ring_mc::f0 / 64.0}]
    dict set c nsamples $ring_mc::nsamples
    dict set c knobs {}
    if {[info exists env(RING_MC_TMAX)]} { dict set c tmax $env(RING_MC_TMAX); dict lappend c knobs RING_MC_TMAX=$env(RING_MC_TMAX) }
    if {[info exists env(RING_MC_SAMPLES)]} { dict set c nsamples $env(RING_MC_SAMPLES); dict lappend c knobs RING_MC_SAMPLES=$env(RING_MC_SAMPLES) }
    set fh [open [dict get $c netlist] r]; set ntxt [read $fh]; close $fh
    lassign [ring_deck::loads $ntxt] real_pi real_mon
    dict set c real_pi $real_pi
    dict set c real_mon $real_mon
    # every transistor of the deck, by ngspice's name: the cells, ring, div8 and the loads
    set texts [list $ntxt]
    foreach rel {spice/ring.spice spice/div8.spice} {
        set fh [open [bench::project_file $rel] r]; lappend texts [read $fh]; close $fh
    }
    lappend texts [ring_deck::circuit "devices" [dict get $c vdd] [dict get $c band] 0 $real_pi $real_mon]
    dict set c devices [ring_mc::devices [join $texts \n]]
    if {![llength [dict get $c devices]]} { error "the deck has no transistor" }
    return $c
}

# The draws of sample K (0: none): {device delvtrand ...}, from the fixed seed seedbase + K, one
# number a device in the order of ring_mc::devices.
proc ring_mc::draws {c k} {
    if {$k == 0} { return {} }
    rng_seed [expr {$ring_mc::seedbase + $k}]
    set out {}
    foreach d [dict get $c devices] { lappend out $d [expr {[dict get $c sigma] * [rng_g]}] }
    return $out
}

# One run of sample K at control voltage VC: write the deck, run it, measure. Returns the dict of
# ring_mc::spacing plus tstop. A run that ngspice fails is run again with half the maximum step
# (at most twice).
proc ring_mc::run {c dir k r vc draws} {
    variable tsettle
    variable nper
    variable tslow
    set vdd [dict get $c vdd]
    set tstop [expr {$tsettle + ($nper + 1) * $tslow + 20e-12}]
    set tmax [dict get $c tmax]
    set name [format "ring_mc_s%02d_r%d" $k $r]
    for {set try 1} {1} {incr try} {
        set deck [file join $dir $name.cir]
        set fh [open $deck w]
        # the circuit (lib/ring_deck.tcl), then the mismatch and the analysis
        puts $fh [ring_deck::circuit "ring_mc bench: sample $k, run $r, vc [format %.5f $vc] V" $vdd \
                      [dict get $c band] [format %.6f $vc] [dict get $c real_pi] [dict get $c real_mon]]
        puts $fh ".control"
        foreach {d g} $draws { puts $fh "alter @$d\[delvtrand\]=[format %.7f $g]" }
        puts $fh "tran [format %.4g [expr {$tmax / 2}]] [format %.6g $tstop] 0 [format %.4g $tmax] uic"
        puts $fh "listing e"
        puts $fh "wrdata $name.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)"
        puts $fh "let tlast = time\[length(time) - 1\]"
        puts $fh "echo tran_end = \$&tlast"
        puts $fh ".endc"
        puts $fh ".end"
        close $fh
        file delete -force [file join $dir $name.txt]
        if {![catch {bench::ngspice $dir $deck [expr {$tstop * (1 - 1e-4)}]} log opts]} break
        if {$try >= 3 || !([string match "bench: ngspice*" $log] || [string match "bench: a transient stopped*" $log])} {
            return -options $opts $log
        }
        puts "note: sample $k run $r: [string range $log 0 200]; running it again with half the maximum step"
        set tmax [expr {$tmax / 2.0}]
    }
    set ::ring_mc::sim_s [expr {$::ring_mc::sim_s + $tstop}]
    # every transistor that ngspice expanded is one that drew its number (none left out, none extra)
    set listed [lsort [lmap {- n} [regexp -all -inline -line {^\s*\d+ : (n\.\S+)} $log] {set n}]]
    if {$listed ne [lsort [dict get $c devices]]} {
        error "sample $k: ngspice's transistors ([llength $listed]) are not the [llength [dict get $c devices]] that the bench drew for"
    }
    set res [window [file join $dir $name.txt] $vdd $tsettle $nper]
    dict set res tmax $tmax
    return $res
}

# The spacing of a run's wrdata file PATH (t, ph0..ph7): rising crossings at vdd/2; the window holds
# the first NPER + 1 edges of ph0 from TSETTLE on. Fails on a garbled file or too few edges.
proc ring_mc::window {path vdd tsettle nper} {
    set cols [measure::read_wrdata $path]
    if {[llength $cols] != 9} { error "ring_mc::window: $path holds [expr {[llength $cols] - 1}] vectors, not ph0..ph7" }
    set tv [lindex $cols 0]
    set edges {}
    for {set k 0} {$k < 8} {incr k} {
        lappend edges [measure::crossings $tv [lindex $cols [expr {$k + 1}]] [expr {$vdd / 2.0}] rise]
    }
    set in {}
    foreach e [lindex $edges 0] { if {$e >= $tsettle} { lappend in $e } }
    if {[llength $in] < $nper + 1} {
        error "ring_mc::window: [llength $in] ph0 edges after [format %.4g $tsettle] s in $path ([expr {$nper + 1}] needed)"
    }
    return [spacing $edges [lindex $in 0] [lindex $in $nper]]
}

# Sample K: runs at vc until ph0 runs within ftol of f0. The first run is at the preset vc0; the
# second moves vc by the frequency error over the preset gain; later ones by the secant of the
# sample's own last two runs. Returns {k f vc runs errs spread}.
proc ring_mc::sample {c dir k} {
    variable f0
    variable ftol
    variable maxruns
    variable vcwin
    set draws [draws $c $k]
    set vc [dict get $c vc0]
    set prev {}
    for {set r 1} {$r <= $maxruns} {incr r} {
        set res [run $c $dir $k $r $vc $draws]
        set f [dict get $res f]
        if {abs($f / $f0 - 1.0) <= $ftol} {
            return [list $k $f $vc $r [dict get $res errs] [dict get $res spread]]
        }
        if {$prev ne {} && [lindex $prev 1] != $f} {
            set vcn [measure::lin_root [lindex $prev 0] [lindex $prev 1] $vc $f $f0]
        } else {
            set vcn [expr {$vc + ($f0 - $f) / [dict get $c kvco]}]
        }
        puts [format "note: sample %d run %d: %.4f GHz at vc %.4f V, outside 4 GHz +- %.1f %%; next vc %.4f V" \
                  $k $r [expr {$f / 1e9}] $vc [expr {$ftol * 100}] $vcn]
        if {$vcn < [lindex $vcwin 0] || $vcn > [lindex $vcwin 1]} {
            error "sample $k: 4 GHz needs vc = [format %.4f $vcn] V, outside the pump's window $vcwin"
        }
        set prev [list $vc $f]
        set vc $vcn
    }
    error "sample $k: ph0 not within 4 GHz +- [expr {$ftol * 100}] % after $maxruns runs"
}

# A worker: samples K = W, W + NW, ... of 0..nsamples, in its own folder; writes its results to
# RESULTS (one line a sample, then cpu_s and sim_s).
namespace eval ring_mc { variable sim_s 0.0 }
proc ring_mc::worker {w nw results} {
    set c [context]
    set dir [file join [dict get $c dir] w$w]
    file mkdir $dir
    bench::spiceinit $dir
    set lines {}
    for {set k $w} {$k <= [dict get $c nsamples]} {incr k $nw} {
        lappend lines [sample $c $dir $k]
    }
    set fh [open $results w]
    foreach l $lines { puts $fh [list sample {*}$l] }
    puts $fh [list cpu_s $bench::cpu_s]
    puts $fh [list sim_s $ring_mc::sim_s]
    close $fh
}

proc ring_mc::main {} {
    variable nworkers
    variable f0
    set t0 [clock milliseconds]
    set c [context]
    bench::give_way   ;# nice 19, so that CI's single long runs take the cores first (lib/bench.tcl)
    foreach k [dict get $c knobs] { puts "note: design-check knob $k (not a signoff run)" }
    # RING_MC_WORKERS: the count of worker processes (default 2), for a machine shared with other
    # runs; each sample is the same deck and seed whichever worker runs it, so the figures do not move
    global env
    if {[info exists env(RING_MC_WORKERS)]} {
        if {![string is integer -strict $env(RING_MC_WORKERS)] || $env(RING_MC_WORKERS) < 1} {
            error "RING_MC_WORKERS must be a positive integer, not $env(RING_MC_WORKERS)"
        }
        set nworkers $env(RING_MC_WORKERS)
        puts "note: RING_MC_WORKERS=$nworkers worker processes (the samples and figures as with 2)"
    }
    set dir [dict get $c dir]
    file mkdir $dir
    set script [file normalize [info script]]
    if {$script eq {} || ![file exists $script]} { set script [file join $bench::root benches ring_mc.tcl] }
    # the workers, side by side; each inherits the environment
    set pipes {}
    for {set w 0} {$w < $nworkers} {incr w} {
        set res [file join $dir ring_mc_w$w.txt]
        file delete -force $res
        lappend pipes [open [list | [info nameofexecutable] $script -worker $w $nworkers $res 2>@1] r] $res
    }
    set bad {}
    set rows {}
    set cpu 0.0
    set sim 0.0
    set w 0
    foreach {p res} $pipes {
        set out [read $p]
        if {[catch {close $p} msg]} { lappend bad "worker $w: [string trim $out] $msg" }
        # the workers' notes, less the note on the loads that each repeats
        foreach l [split [string trim $out] \n] { if {$l ne {} && ![string match "note: loads *" $l]} { puts $l } }
        if {![llength $bad]} {
            set fh [open $res r]; set txt [read $fh]; close $fh
            foreach l [split [string trim $txt] \n] {
                switch -- [lindex $l 0] {
                    sample { lappend rows [lrange $l 1 end] }
                    cpu_s  { set cpu [expr {$cpu + [lindex $l 1]}] }
                    sim_s  { set sim [expr {$sim + [lindex $l 1]}] }
                    default { error "a garbled line in $res: $l" }
                }
            }
        }
        incr w
    }
    if {[llength $bad]} { error [join $bad "; "] }
    set rows [lsort -integer -index 0 $rows]
    set n [dict get $c nsamples]
    if {[llength $rows] != $n + 1} { error "[llength $rows] samples came back, [expr {$n + 1}] expected" }

    set fh [open [file join $dir ring_mc.csv] w]
    puts $fh "sample,f_ghz,vc,runs,[join [lmap k {0 1 2 3 4 5 6 7} {format err_ph%d_ph%d_ps $k [expr {($k + 1) % 8}]}] ,],largest_ps,spread_ps"
    set worst {}
    set fs {}
    set sq 0.0
    set nerr 0
    set runs 0
    set spread 0.0
    foreach row $rows {
        lassign $row k f vc r errs sp
        lassign [largest $errs] pair big
        puts $fh [format "%d,%.5f,%.5f,%d,%s,%.4f,%.4f" $k [expr {$f / 1e9}] $vc $r \
                      [join [lmap e $errs {format %.4f [expr {$e * 1e12}]}] ,] [expr {$big * 1e12}] [expr {$sp * 1e12}]]
        incr runs $r
        if {$k == 0} { set nominal [list $pair $big]; continue }
        lappend worst [list $k $big]
        set pairof($k) $pair
        lappend fs $f
        foreach e $errs { set sq [expr {$sq + $e * $e}]; incr nerr }
        if {$sp > $spread} { set spread $sp }
    }
    close $fh
    lassign [worst $worst] wk wv
    puts [format "note: worst sample %d, pair ph%d -> ph%d; nominal (no mismatch) largest %.3f ps at ph%d -> ph%d" \
              $wk $pairof($wk) [expr {($pairof($wk) + 1) % 8}] [expr {[lindex $nominal 1] * 1e12}] \
              [lindex $nominal 0] [expr {([lindex $nominal 0] + 1) % 8}]]
    bench::figure spacing_err_ps [expr {$wv * 1e12}]
    bench::figure samples        [llength $worst]
    bench::figure worst_sample   $wk
    bench::figure worst_pair     $pairof($wk)
    bench::figure spacing_rms_ps [expr {sqrt($sq / $nerr) * 1e12}]
    bench::figure spacing_nominal_ps [expr {[lindex $nominal 1] * 1e12}]
    bench::figure f_min_ghz      [expr {[tcl::mathfunc::min {*}$fs] / 1e9}]
    bench::figure f_max_ghz      [expr {[tcl::mathfunc::max {*}$fs] / 1e9}]
    bench::figure spread_max_ps  [expr {$spread * 1e12}]
    bench::figure runs           $runs
    bench::figure cpu_min        [expr {$cpu / 60.0}]
    bench::figure wall_min       [expr {([clock milliseconds] - $t0) / 60000.0}]
    bench::figure sim_ns         [expr {$sim * 1e9}]
    bench::figure devices        [llength [dict get $c devices]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "-worker"} {
        lassign $::argv - w nw res
        if {[catch {ring_mc::worker $w $nw $res} msg]} { puts stderr "ring_mc worker $w: $msg"; exit 1 }
        exit 0
    }
    if {[catch {ring_mc::main} msg]} {
        puts stderr "ring_mc: $msg"
        exit 1
    }
}
