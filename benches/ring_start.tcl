# ring_start.tcl: the ring's start from its latched state and from a cold chip, through its kick (a
# design bench, not a bench of a row): `make ring-start CORNER=C`, which runs it through signoff's
# header and netlist as the vco bench's entry gives them (RING_START=1 signoff sim
# signoff/guphi.toml vco --corner C: benches/vco.tcl hands over to this file when RING_START is set;
# signoff sets none).
#
# What is simulated: lib/ring_deck.tcl's deck (ring with its kick, cells/ring_kick.sch; its eight
# phase_buf, div8 on n0, the real pi_mux and mon_mux loads, the cells' identical legs merged as in
# the vco bench), band 8, vc held by a DC source, with no start pulse into n0. The ring's en is
# driven as the chip drives it: a PWL source with 20 ps edges behind {1k*rscale} into two inverters
# of transistors (rvt nfin 2) on vdd, whose output is en. Cases:
#   latch_V, mirror_V (V = 0 and the corner's preset 0.325 / 0.310 / 0.337 V at tt / ss / ff):
#       from rest (uic), supplies DC, the eight ring nodes set (.ic) in the latched state (n0, n2,
#       n4, n6 at vdd, n1, n3, n5, n7 at 0) or its mirror, en's chain at its high level (a DC point
#       under those .ic did not converge at tt, mirror, vc 0: gmin and source stepping failed);
#       every other node from 0, settled before 0.3 ns; en high to t_fall = 2 ns, low to
#       t_rise = 4 ns, high to the end, 4 ns later. Before t_fall the ring must stay at rest (ph0
#       does not cross vdd/2 in [0.3 ns, t_fall]: the state holds at that corner; fb's crossings
#       there are printed beside it); after t_rise fb must run.
#   ref_V: the same deck from rest with the ring in its differential state (the loop bench's
#       from-rest state: n0 n2 n1 n3 high, n4 n6 n5 n7 low; en high throughout), 2.5 ns: f_ref is the
#       ring's own oscillation at that vc, against which the other cases' frequency is checked.
#   cold: from rest (uic), both supplies ramped from 0 over 5 ns, vc = 0, en low until 5.5 ns (the
#       supply up), then high; 4 ns after.
# Measurement (ring_start::judge, tested in tests/ring_start.test): fb's crossings of vdd/2 both
# ways after en's rise (en's own crossing of vdd/2), the time from en's rise to fb's first crossing
# and to ph0's first crossing, and the ring's frequency f from ph0's rising crossings in the last
# half of the window after en's rise. A case is running when fb crosses at least 2 times after en's
# rise (one high and one low half-period of fb: 4 ring periods each), ph0 toggles to the end (its
# last rising crossing within 2 of f's periods of the run's end) and f is within 2 % of the corner's
# f_ref at that vc (the cold case: of f_ref at vc 0), i.e. the same oscillation, not a harmonic or a
# stall. The bench prints per case `CASE: edges N, en_to_fb_ns X, en_to_ph0_ns Y, f_ghz F, running
# 0|1` and exits non-zero if a latched case's state did not hold before en fell (the state not
# reached: the case shows nothing) or any case is not running.
#
# Cost: 46.5 simulated ns a corner (four cases of 8 ns, two of 2.5, the cold start 9.5), at a
# maximum step of 2.5 ps: about 3 CPU minutes a corner (the runs below).
#
# Results (RING_START=1 signoff sim signoff/guphi.toml vco --corner C --out DIR, at tt through make
# ring-start CORNER=tt, on the tree of this change; 2026-12-23, ss 11:13-11:16 UTC, tt and ff
# 11:16-11:19 UTC, two corners side by side; 46.5 simulated ns and 2.41 / 2.67 / 2.67 CPU minutes
# at ss / tt / ff): every case running; the latched state held at every corner before en fell.
#   corner case          held (n0 n1 V)   n0 n4, en low   f_ghz (f_ref)     fb edges  en->fb ns  en->ph0 ns
#   tt     latch 0        0.557 0.103      0.527 0.180     3.1662 (3.1669)   3         1.181      0.021
#   tt     mirror 0       0.103 0.557 *    0.527 0.180     3.1661            3         1.175      0.019
#   tt     latch 0.325    0.571 0.092      0.511 0.201     3.5140 (3.5145)   3         1.068      0.018
#   tt     mirror 0.325   0.092 0.571 *    0.511 0.201     3.5140            3         1.062      0.017
#   tt     cold (vc 0)    -                -               3.1659            4         0.247      0.019
#   ss     latch 0        0.522 0.098      0.480 0.164     2.1511 (2.1516)   2         1.729      0.026
#   ss     mirror 0       0.098 0.522      0.480 0.164     2.1510            2         0.800      0.025
#   ss     latch 0.310    0.535 0.087      0.462 0.186     2.3989 (2.3994)   2         1.555      0.022
#   ss     mirror 0.310   0.087 0.535      0.462 0.186     2.3988            2         0.723      0.021
#   ss     cold (vc 0)    -                -               2.1508            2         1.248      0.025
#   ff     latch 0        0.583 0.116      0.561 0.201     4.3469 (4.3477)   4         0.865      0.017
#   ff     mirror 0       0.116 0.583      0.561 0.200     4.3468            4         0.405      0.016
#   ff     latch 0.337    0.599 0.104      0.545 0.223     4.8348 (4.8349)   4         0.781      0.015
#   ff     mirror 0.337   0.104 0.599      0.545 0.223     4.8347            5         0.368      0.014
#   ff     cold (vc 0)    -                -               4.3468            4         0.635      0.016
# So with en high the latched state holds at every corner and vc (ph0 did not cross vdd/2 in 0.3 to
# 2.0 ns; n0 = n4 and n1 = n5); with en low the ring sits in one differential state whatever it
# started from (n0 0.46 to 0.56 V, n4 0.16 to 0.22 V, the same from both latched states); from en's
# rise through vdd/2 ph0 first crosses within 14 to 26 ps and the ring runs at its own frequency
# (f within 0.03 % of f_ref), and fb's first edge follows within 0.25 to 1.73 ns (div8's state: at
# most four ring periods). * At tt, in the mirror state (n0 low, so div8's clock stopped low), fb
# crossed vdd/2 20 times in 0.3 to 2.0 ns with the ring at rest: div8 toggles on its own there
# (tspc_div2's dynamic qb floats to about 0.34 V with its clock low, and the stages after it run on
# that level; the divider alone with its clock held at 0, tt, 2 ns from rest, a scratch deck: the
# same); at ss and ff fb stayed flat. While en is low the kick holds n0 high, so div8's clock is
# high and fb stays flat.
#
# Run again with ring_stage's fixed load at 4.35 fF (cells/ring_stage.sch, 2026-12-23: the kick's load
# given back; make ring-start CORNER=C, 12:00-12:16 UTC, the three corners side by side beside
# other runs, 3.08 to 3.39 CPU minutes a corner): every case running and every latched state held
# before en fell; f_ref 3.2267 / 3.5831 GHz at tt (vc 0 / 0.325 V), 2.1948 / 2.4489 at ss,
# 4.4227 / 4.9209 at ff (the ring about 1.9, 2.0 and 1.7 % faster than with 5.0 fF); en -> fb
# 0.535 to 1.160 ns at tt, 0.709 to 1.697 at ss, 0.362 to 0.851 at ff; en -> ph0 14 to 25 ps;
# fb crossed vdd/2 20 times at tt in the mirror state at vc 0 with the ring at rest, as above.
#
# Files in SIGNOFF_DIR: ring_start_CASE.cir, .log, .txt (wrdata: en, fb, ph0, n0, n4, n1, n5).

set here [file dirname [info script]]
source [file join $here .. lib bench.tcl]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib ring_deck.tcl]
source [file join $here .. lib merge.tcl]

namespace eval ring_start {
    variable band 8
    variable presets {tt 0.325 ss 0.310 ff 0.337}
    variable t_fall 2e-9
    variable t_rise 4e-9
    variable t_after 4e-9
    variable t_ref 2.5e-9
    variable t_ramp 5e-9
    variable t_cold_rise 5.5e-9
    variable t_flat0 0.3e-9
    variable tmax 2.5e-12
    variable min_edges 2
    variable f_tol 0.02
}

# The wave of a run: read_wrdata of en, fb, ph0 (and any more vectors) -> dict t en fb ph0. A
# missing or garbled file, or fewer than three vectors, is an error.
proc ring_start::read_wave {path} {
    set cols [measure::read_wrdata $path]
    if {[llength $cols] < 4} { error "ring_start::read_wave: $path holds [expr {[llength $cols] - 1}] vectors, not en fb ph0" }
    lassign $cols t en fb ph0 n0 n4 n1 n5
    set w [dict create t $t en $en fb $fb ph0 $ph0]
    if {[llength $cols] >= 8} { dict set w n0 $n0; dict set w n4 $n4; dict set w n1 $n1; dict set w n5 $n5 }
    return $w
}

# The value of vector NAME of wave W at time X (linear between samples); an error outside the run.
proc ring_start::at {w name x} {
    set t [dict get $w t]
    set v [dict get $w $name]
    if {$x < [lindex $t 0] || $x > [lindex $t end]} { error "ring_start::at: [format %.4g $x] s is outside the run" }
    set k 0
    while {[lindex $t [expr {$k + 1}]] < $x} { incr k }
    set t0 [lindex $t $k]; set t1 [lindex $t [expr {$k + 1}]]
    set v0 [lindex $v $k]; set v1 [lindex $v [expr {$k + 1}]]
    return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0) : $v0}]
}

# The crossings of v at level, both ways, in time order.
proc ring_start::both {t v level} {
    return [lsort -real [concat [measure::crossings $t $v $level rise] [measure::crossings $t $v $level fall]]]
}

# The count of crossings of vdd/2 by fb and by ph0 in [t0, t1]: {nfb nph0}. 0 0 is a ring at rest.
proc ring_start::flat {w vdd t0 t1} {
    set out {}
    foreach s {fb ph0} {
        set n 0
        foreach e [both [dict get $w t] [dict get $w $s] [expr {$vdd / 2.0}]] { if {$e >= $t0 && $e <= $t1} { incr n } }
        lappend out $n
    }
    return $out
}

# Judge a run W (ring_start::read_wave) after en's rise: en's first rising crossing of vdd/2 at or
# after tfrom, fb's crossings both ways after it, the delays to fb's and ph0's first crossings, the
# ring's frequency from ph0's rising crossings in the last half of [ten, tend], and running against
# FREF (Hz; {} for none: then only fb and ph0 are judged). Returns a dict: ten edges to_fb to_ph0 f
# running (to_fb, to_ph0, f {} where there is none). An en that never rises is an error.
proc ring_start::judge {w vdd tfrom tend fref} {
    variable min_edges
    variable f_tol
    set t [dict get $w t]
    set half [expr {$vdd / 2.0}]
    set ten {}
    foreach e [measure::crossings $t [dict get $w en] $half rise] { if {$e >= $tfrom} { set ten $e; break } }
    if {$ten eq {}} { error "ring_start::judge: en does not rise after [format %.4g $tfrom] s" }
    if {![string is double -strict $tend] || $tend <= $ten} { error "ring_start::judge: the end [format %.4g $tend] s is not after en's rise" }
    set fbe {}
    foreach e [both $t [dict get $w fb] $half] { if {$e > $ten} { lappend fbe $e } }
    set phe {}
    foreach e [both $t [dict get $w ph0] $half] { if {$e > $ten} { lappend phe $e } }
    set phr {}
    set mid [expr {($ten + $tend) / 2.0}]
    foreach e [measure::crossings $t [dict get $w ph0] $half rise] { if {$e >= $mid} { lappend phr $e } }
    set f {}
    if {[llength $phr] >= 3} { set f [measure::mean_freq $phr] }
    set running [expr {[llength $fbe] >= $min_edges && $f ne {} && [lindex $phr end] >= $tend - 2.0 / $f}]
    if {$running && $fref ne {}} {
        if {![string is double -strict $fref] || $fref <= 0} { error "ring_start::judge: fref must be a frequency, not \"$fref\"" }
        set running [expr {abs($f / $fref - 1.0) <= $f_tol}]
    }
    return [dict create ten $ten edges [llength $fbe] \
                to_fb [expr {[llength $fbe] ? [lindex $fbe 0] - $ten : {}}] \
                to_ph0 [expr {[llength $phe] ? [lindex $phe 0] - $ten : {}}] f $f running $running]
}

# The ring's frequency in the last half of [t0, tend] from ph0's rising crossings (a reference run).
proc ring_start::ref_freq {w vdd t0 tend} {
    set mid [expr {($t0 + $tend) / 2.0}]
    set r {}
    foreach e [measure::crossings [dict get $w t] [dict get $w ph0] [expr {$vdd / 2.0}] rise] { if {$e >= $mid} { lappend r $e } }
    return [measure::mean_freq $r]
}

# One deck: case NAME at vc VC. KIND latch | mirror | ref | cold. Returns the run's wave.
proc ring_start::run {dir vdd vc kind real_pi real_mon} {
    variable band
    variable t_fall
    variable t_rise
    variable t_after
    variable t_ref
    variable t_ramp
    variable t_cold_rise
    variable tmax
    set name [expr {$kind eq "cold" ? "ring_start_cold" : [format "ring_start_%s_%.3f" $kind $vc]}]
    set e 20e-12
    set ic {}
    switch -- $kind {
        latch  { set hi {n0 n2 n4 n6}; set ramp 0 }
        mirror { set hi {n1 n3 n5 n7}; set ramp 0 }
        ref    { set hi {n0 n2 n1 n3}; set ramp 0 }
        cold   { set hi {}; set ramp $t_ramp }
        default { error "ring_start::run: unknown kind $kind" }
    }
    if {$kind in {latch mirror}} {
        set tstop [expr {$t_rise + $t_after}]
        set ensrc "pwl(0 $vdd [expr {$t_fall - $e / 2}] $vdd [expr {$t_fall + $e / 2}] 0 [expr {$t_rise - $e / 2}] 0 [expr {$t_rise + $e / 2}] $vdd)"
    } elseif {$kind eq "ref"} {
        set tstop $t_ref
        set ensrc $vdd
    } else {
        set tstop [expr {$t_cold_rise + $t_after}]
        set ensrc "pwl(0 0 [expr {$t_cold_rise - $e / 2}] 0 [expr {$t_cold_rise + $e / 2}] $vdd)"
    }
    if {$kind ne "cold"} {
        # from rest (uic) with the ring nodes set and en's chain at its level (the kick off from
        # the first instant); every other node starts at 0 and settles within the first 0.3 ns
        foreach k {0 1 2 3 4 5 6 7} { lappend ic "v(n$k)=[expr {"n$k" in $hi ? $vdd : 0}]" }
        lappend ic "v(enin)=$vdd" "v(enm)=0" "v(en)=$vdd" "v(xring.xkick.enb)=0"
    }
    set deck [file join $dir $name.cir]
    set fh [open $deck w]
    puts $fh [ring_deck::circuit "ring_start: $kind, vc $vc, band $band" $vdd $band $vc $real_pi $real_mon \
                  [dict create en en kick 0 ramp $ramp]]
    # en as the chip drives it: a source with real edges behind 1 kohm into two inverters
    puts $fh "ven enraw 0 $ensrc"
    puts $fh "ren enraw enin {1k*rscale}"
    puts $fh "Nep1 enm enin vdd vdd pmos_rvt l=20n nfin=2"
    puts $fh "Nen1 enm enin 0 0 nmos_rvt l=20n nfin=2"
    puts $fh "Nep2 en enm vdd vdd pmos_rvt l=20n nfin=2"
    puts $fh "Nen2 en enm 0 0 nmos_rvt l=20n nfin=2"
    puts $fh "cen en 0 {cwire}"
    foreach l $ic { puts $fh ".ic $l" }
    puts $fh ".control"
    puts $fh "tran [format %.4g [expr {$tmax / 2}]] [format %.6g $tstop] 0 [format %.4g $tmax] uic"
    puts $fh "wrdata $name.txt v(en) v(fb) v(ph0) v(n0) v(n4) v(n1) v(n5)"
    puts $fh "let tlast = time\[length(time) - 1\]"
    puts $fh "echo tran_end = \$&tlast"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    file delete -force [file join $dir $name.txt]
    bench::ngspice $dir $deck [expr {$tstop * (1 - 1e-4)}]
    set ::ring_start::sim_s [expr {$::ring_start::sim_s + $tstop}]
    return [list $name [read_wave [file join $dir $name.txt]] $tstop]
}

proc ring_start::main {} {
    variable presets
    variable t_fall
    variable t_rise
    variable t_flat0
    variable t_cold_rise
    variable band
    variable sim_s 0.0
    set dir [bench::env SIGNOFF_DIR]
    set corner [bench::env SIGNOFF_CORNER]
    set vdd [bench::env SIGNOFF_VDD]
    if {![dict exists $presets $corner]} { error "ring_start: no preset for corner $corner (tt, ss, ff)" }
    file mkdir $dir
    bench::spiceinit $dir
    set fh [open [bench::env SIGNOFF_NETLIST] r]; set ntxt [read $fh]; close $fh
    lassign [ring_deck::loads $ntxt] real_pi real_mon
    merge::use $dir
    set bad {}
    set fref [dict create]
    foreach vc [list 0 [dict get $presets $corner]] {
        lassign [run $dir $vdd $vc ref $real_pi $real_mon] name w tstop
        dict set fref $vc [ref_freq $w $vdd 0 $tstop]
        puts [format "%s: f_ref_ghz %.4f (the ring from its differential state, en high)" $name [expr {[dict get $fref $vc] / 1e9}]]
        foreach kind {latch mirror} {
            lassign [run $dir $vdd $vc $kind $real_pi $real_mon] name w tstop
            lassign [flat $w $vdd $t_flat0 $t_fall] nfb nph
            # the ring at rest: ph0 does not cross; fb's crossings are printed beside it (div8
            # with its clock stopped low, the mirror's n0, toggles on its own at tt: the header)
            set held [expr {$nph == 0}]
            set r [judge $w $vdd [expr {$t_rise - 0.1e-9}] $tstop [dict get $fref $vc]]
            set lat [lmap n {n0 n1 n4 n5} { format %.3f [at $w $n [expr {$t_fall - 0.05e-9}]] }]
            set kick [lmap n {n0 n4} { format %.3f [at $w $n [expr {$t_rise - 0.05e-9}]] }]
            report $name $r "held before en fell $held (fb, ph0 crossings in [format %.1f [expr {$t_flat0 * 1e9}]]-[format %.1f [expr {$t_fall * 1e9}]] ns: $nfb, $nph; n0 n1 n4 n5 [join $lat { }] V); n0 n4 with en low [join $kick { }] V"
            if {!$held} { lappend bad "$name: the latched state did not hold before en fell" }
            if {$nfb > 0} { puts "note: $name: fb crossed vdd/2 $nfb times with the ring at rest (div8 on its own)" }
            if {![dict get $r running]} { lappend bad "$name: fb not running after en rose" }
        }
    }
    lassign [run $dir $vdd 0 cold $real_pi $real_mon] name w tstop
    set r [judge $w $vdd [expr {$t_cold_rise - 0.1e-9}] $tstop [dict get $fref 0]]
    report $name $r "cold start, supplies over 5 ns, vc 0"
    if {![dict get $r running]} { lappend bad "$name: fb not running after en rose" }
    puts [format "sim_ns = %.1f" [expr {$sim_s * 1e9}]]
    puts [format "cpu_min = %.2f" [expr {$bench::cpu_s / 60.0}]]
    if {[llength $bad]} { error "ring_start: [join $bad {; }]" }
    puts "ring_start: every case ran (band $band, corner $corner)"
}

proc ring_start::report {name r note} {
    set fmt {[expr {$x eq {} ? "none" : [format %.3f [expr {$x * 1e9}]]}]}
    set x [dict get $r to_fb]; set tfb [subst $fmt]
    set x [dict get $r to_ph0]; set tph [subst $fmt]
    set f [dict get $r f]
    puts [format "%s: edges %d, en_to_fb_ns %s, en_to_ph0_ns %s, f_ghz %s, running %d; %s" $name \
              [dict get $r edges] $tfb $tph [expr {$f eq {} ? "none" : [format %.4f [expr {$f / 1e9}]]}] \
              [dict get $r running] $note]
}

if {![info exists ::ring_start_test]} {
    if {[catch {ring_start::main} msg]} {
        puts stderr "ring_start: $msg"
        exit 1
    }
    exit 0
}
