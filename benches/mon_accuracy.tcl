#!/usr/bin/env tclsh
# mon_accuracy.tcl: the phase monitor's design check (plain Tcl driving ngspice; not a signoff bench;
# `make mon-accuracy`; named mon_dev.tcl until 2026-12-19, as the runs of 2026-12-18 cite it).
#
# Parts (each one ngspice deck in the run folder RUNFOLDER/CORNER[_w2][TAG]/, one thread, fixed seeds;
# every deck sets .option method=trap gmin=1e-15, see docs/failures/2026-12-18-mon-dc-op-cold.md):
#   acc   spice/monitor.spice, all four cells as transistors. Ten 4 GHz square waves of known phase on
#         in0..in9: each a pulse source (15 ps edges) through {1k*rscale} into two inverters (rvt, nfin 2
#         then 4) with {1f*cscale} for the lanes' load. ph k sits at k*T/8 plus a known error (PHERR),
#         the lanes at 71.3 and 183.9 ps. The selects (PWL, 20 ps edges, through {2k*rscale}) step
#         through PAIRS, 8 periods each: 3 settle, 4 are measured (from a rising edge of the a input).
#         reading = (time that y - yb > 0, crossings interpolated) / (4 periods) * T/2: the duty that
#         the flop, which compares y with yb, sees. Transient measurement = |t_b - t_a| at the mux inputs,
#         mean of the rising-edge and falling-edge differences at vdd/2. err = reading - measurement.
#         Figures: err_max over the pairs with codes 0..9; spacing_err_max = the eight adjacent pairs,
#         each against the mean of the eight (reading - mean reading) - (spacing - mean spacing);
#         spacing_swap_err_max = the same with each pair read in both orders and averaged;
#         lane_err_max over the lane pairs, and lane_cal_err_max after subtracting the common offset that
#         the eight adjacent pairs show (their spacings sum to T); codes10_15_err_max (codes that alias
#         to in8/in9); power_uw = mean power of the monitor's own supply after 1 ns; q_ok/q_bad = flop
#         samples equal/unequal to the sign of y - yb at the sampling instant (edges within 4 ps of a
#         crossing are left out).
#   aper  mon_xor driving mon_flop; clock = a pulse with 150 ps edges into a replica of mon_ring's
#         output buffer (slvt inverters nfin 2, 4). The XOR's output edge is stepped against the clock
#         edge, 50 cycles for rising and 50 for falling d (2 ps steps, then 0.15 ps steps about the
#         instant found): t_rise, t_fall = the latest arrival after the clock's mid-swing that the
#         flop still takes; offset = t_fall - t_rise, the width that the flop takes off every pulse.
#   ring  mon_ring loaded by mon_flop's clock pin and 1 fF for the counter: frequency over 10 cycles,
#         power, clk with en low, and a model of a 2^16-sample count at that frequency (counterr).
#   cin   mon_mux alone, sa = 0, sb = 1: charge that each in pin draws over its own 20 ps rising edge,
#         over vdd: the pins' effective input capacitance.
#   reacc the analysis of acc again, on the run folder's acc.log and acc.dat (no simulation).
#   -mc N acc repeated N times, every device of the four cells with delvtrand from a Gaussian of sigma
#         -vtsigma (default 0.015 V), Tcl's srand(seed), seeds seed0..seed0+N-1. -mcells "LIST" applies
#         the draws to those cells only (every cell's draws are still made, so they stay the same).
#
# usage: tclsh benches/mon_accuracy.tcl ?-corner tt|ss|ff? ?-cwire F? ?-parts "acc aper ring cin"?
#            ?-mc N? ?-seed0 S? ?-tag T? ?-dir RUNFOLDER? ?-netdir DIR? ?-step PS? ?-vtsigma V?
# Netlists: DIR/mon_*.spice (default build/netlist, from `make netlists`), .subckt lines restored in
# the deck. Exits 1 when a simulation fails or stops early. Output: "name = value" lines and, per
# run, acc.txt (one row a pair) in the run folder.

set root [file normalize [file join [file dirname [info script]] ..]]
array set opt [list -corner tt -cwire {} -parts {acc aper ring cin} -mc 0 -seed0 1 \
    -dir $root/build/dev/mon -netdir $root/build/netlist -step 1 -tag {} -vtsigma 0.015 -mcells {mon_mux mon_xor mon_flop mon_ring}]
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "unknown option $k"; exit 2 }
    set opt($k) $v
}
array set corners {
    tt {TT 0.700 25  1.0 1.0}
    ss {SS 0.665 100 1.2 1.1}
    ff {FF 0.735 0   0.8 0.9}
}
if {![info exists corners($opt(-corner))]} { puts stderr "unknown corner $opt(-corner)"; exit 2 }
lassign $corners($opt(-corner)) PM VDD TEMP RSCALE CSCALE
set CWIRE [expr {$opt(-cwire) eq {} ? 0.15e-15 : $opt(-cwire)}]
set PDK [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set T 250.0 ;# ps, the 4 GHz period of the inputs
set VTH [expr {$VDD/2}]

set run [file join $opt(-dir) $opt(-corner)[expr {$CWIRE > 0.2e-15 ? "_w2" : ""}]$opt(-tag)]
file mkdir $run
set fh [open $run/.spiceinit w]
puts $fh "set num_threads=1\nosdi $PDK/asap7/models/osdi/bsimcmg.osdi"
close $fh

# ---- netlists --------------------------------------------------------------------------------
proc readf {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc writef {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
set cells {mon_mux mon_xor mon_flop mon_ring}
set NET {}
foreach c $cells {
    set f [file join $opt(-netdir) $c.spice]
    if {![file exists $f]} { puts stderr "missing netlist $f (make netlists)"; exit 1 }
    set t [readf $f]
    regsub -all -line {^\*\*\.subckt} $t {.subckt} t
    regsub -all -line {^\*\*\.ends} $t {.ends} t
    regsub -all -line {^\.end$} $t {} t
    if {![regexp -line "^\\.subckt $c " $t]} { puts stderr "$f has no subckt $c"; exit 1 }
    dict set NET $c $t
}
set MONITOR [readf $root/spice/monitor.spice]

# mismatch: a threshold offset on every N instance, from a seeded Gaussian
proc gauss {} {
    set u1 [expr {max(rand(), 1e-12)}]; set u2 [expr {rand()}]
    return [expr {sqrt(-2.0*log($u1))*cos(6.283185307179586*$u2)}]
}
proc with_mismatch {text sigma {apply 1}} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^N\S+ } $line]} {
            # the draw is made in any case, so that a cell's draws do not depend on the others' being applied
            set v [expr {$sigma*[gauss]}]
            if {$apply} { append line [format " delvtrand=%.5f" $v] }
        }
        append out $line \n
    }
    return $out
}
proc cellnets {seed} {
    global NET cells opt
    set t {}
    if {$seed > 0} { expr {srand($seed)} }
    foreach c $cells {
        if {$seed > 0} { append t [with_mismatch [dict get $NET $c] $opt(-vtsigma) [expr {$c in $opt(-mcells)}]] } else { append t [dict get $NET $c] }
    }
    return $t
}

proc header {} {
    global PDK PM VDD TEMP RSCALE CSCALE CWIRE
    return "* guphi monitor design check\n.include $PDK/asap7/models/ngspice/7nm_$PM.pm\n.temp $TEMP\n.param rscale=$RSCALE cscale=$CSCALE cwire=$CWIRE\n.option method=trap gmin=1e-15\n"
}
# a clock driver: pulse source with 15 ps edges through 1 kohm into two inverters
set DRV {
.subckt drv in out vdd vss
Nip1 m in vdd vdd pmos_rvt l=20n nfin=2
Nin1 m in vss vss nmos_rvt l=20n nfin=2
Nip2 out m vdd vdd pmos_rvt l=20n nfin=4
Nin2 out m vss vss nmos_rvt l=20n nfin=4
Cm m vss {cwire}
.ends drv
}

proc runspice {deck name} {
    global run
    writef $run/$name.sp $deck
    set here [pwd]; cd $run
    set rc [catch {exec ngspice -b $name.sp >& $name.log} err]
    cd $here
    set log [readf $run/$name.log]
    if {[regexp -nocase {(^|\n)[^\n]*(error|abort|timestep too small)[^\n]*} $log m]} {
        puts stderr "ngspice $name: [string trim $m]"; exit 1
    }
    # the run must reach its stop time (an aborted run can exit 0)
    if {![regexp {\ntran \S+ ([0-9.]+)([pn])} $deck -> ts u] || ![regexp {time\[length\(time\)-1\]\s*=\s*(\S+)} $log -> tl]} {
        puts stderr "ngspice $name: no stop time or last time point"; exit 1
    }
    set ts [expr {$ts * ($u eq "n" ? 1e-9 : 1e-12)}]
    if {abs($tl - $ts) > 1e-12} { puts stderr "ngspice $name: stopped at $tl s of $ts s"; exit 1 }
    return $log
}
# wrdata file -> dict of vectors (time in ps)
proc readdata {file names} {
    set h [open $file]
    set cols {}
    foreach n $names { lappend cols {} }
    set tt {}
    while {[gets $h line] >= 0} {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] < 2*[llength $names]} continue
        lappend tt [expr {[lindex $f 0]*1e12}]
        set i 0
        foreach n $names {
            lset cols $i end+1 [lindex $f [expr {2*$i+1}]]
            incr i
        }
    }
    close $h
    set d [dict create time $tt]
    set i 0
    foreach n $names { dict set d $n [lindex $cols $i]; incr i }
    return $d
}
# threshold crossings: list of {time dir} (dir 1 rising, 0 falling), linear interpolation
proc crossings {tt vv th} {
    set out {}
    set n [llength $tt]
    set vp [lindex $vv 0]; set tp [lindex $tt 0]
    for {set i 1} {$i < $n} {incr i} {
        set v [lindex $vv $i]; set t [lindex $tt $i]
        if {($vp < $th) != ($v < $th)} {
            set tc [expr {$tp + ($th - $vp)*($t - $tp)/($v - $vp)}]
            lappend out [list $tc [expr {$v > $vp}]]
        }
        set vp $v; set tp $t
    }
    return $out
}
proc edges {cr dir t0 t1} {
    set o {}
    foreach c $cr { lassign $c t d; if {$d == $dir && $t >= $t0 && $t < $t1} { lappend o $t } }
    return $o
}
# time a signal is above threshold within [t0,t1], from its crossings and its level at t0
proc hightime {cr t0 t1 high0} {
    set h $high0; set tl $t0; set sum 0.0
    foreach c $cr {
        lassign $c t d
        if {$t <= $t0} continue
        if {$t >= $t1} break
        if {$h} { set sum [expr {$sum + $t - $tl}] }
        set h $d; set tl $t
    }
    if {$h} { set sum [expr {$sum + $t1 - $tl}] }
    return $sum
}
proc valueat {tt vv t} {
    # binary search
    set lo 0; set hi [expr {[llength $tt]-1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo+$hi)/2}]
        if {[lindex $tt $m] <= $t} { set lo $m } else { set hi $m }
    }
    set t0 [lindex $tt $lo]; set t1 [lindex $tt $hi]
    set v0 [lindex $vv $lo]; set v1 [lindex $vv $hi]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1-$v0)*($t - $t0)/($t1 - $t0)}]
}
proc mean {l} { set s 0.0; foreach x $l { set s [expr {$s+$x}] }; return [expr {$s/[llength $l]}] }
proc maxabs {l} { set m 0.0; foreach x $l { set m [expr {max($m, abs($x))}] }; return $m }

# ---- the accuracy run -------------------------------------------------------------------------
# input delays (ps): ph k at k*T/8 plus a known spacing error; lanes at arbitrary phases
set PHERR {0 2.0 -1.5 3.0 -2.5 1.0 -3.0 0.5}
set LANE {71.3 183.9}
# pairs {sa sb}: eight adjacent, two swapped, wider spacings, lanes against phases, codes 10..15
# (the lanes' pairs, and those of codes 10..15, are chosen with |t_b - t_a| between T/8 and 3T/8, as
# a sweep would choose them)
set PAIRS {
    {0 1} {1 2} {2 3} {3 4} {4 5} {5 6} {6 7} {7 0}
    {1 0} {2 1} {3 2} {4 3} {5 4} {6 5} {7 6} {0 7}
    {0 2} {1 4} {3 6}
    {8 0} {8 4} {1 8} {5 8} {9 3} {4 9} {9 7}
    {4 4} {10 1} {3 11} {12 4} {13 4} {14 0} {3 15}
}
set HOLD 8 ;# periods per pair
set TSAMP 12.0 ;# ps, the flop's sampling instant after the clock's mid-swing (taken from the aper part when it runs)
proc acc_deck {seed} {
    global T PHERR LANE PAIRS HOLD VDD DRV MONITOR opt
    set d [header]
    append d $DRV [cellnets $seed] $MONITOR
    append d "Vdd vdd 0 $VDD\nVdm vdm 0 $VDD\nVdr vdr 0 $VDD\n"
    set dl {}
    for {set k 0} {$k < 8} {incr k} { lappend dl [expr {$k*$T/8 + [lindex $PHERR $k]}] }
    lappend dl {*}$LANE
    for {set k 0} {$k < 10} {incr k} {
        set td [expr {[lindex $dl $k] + 100.0}]
        append d [format "Vs%d s%d 0 pulse(0 %g %gp 15p 15p %gp %gp)\n" $k $k $VDD $td [expr {$T/2-15}] $T]
        append d "Rs$k s$k r$k {1k*rscale}\nXd$k r$k in$k vdr 0 drv\nCl$k in$k 0 {1f*cscale}\n"
    }
    # select codes (PWL, 20 ps edges, through 2 kohm); the pair changes every HOLD periods
    set tsw [expr {$HOLD*$T}]
    foreach X {a b} idx {0 1} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set pwl {}
            set prev -1
            set i 0
            foreach p $PAIRS {
                set v [expr {(([lindex $p $idx] >> $bit) & 1) ? $VDD : 0}]
                set t0 [expr {$i*$tsw}]
                if {$i == 0} { lappend pwl 0 $v } elseif {$v != $prev} {
                    lappend pwl [format %gp $t0] $prev [format %gp [expr {$t0+20}]] $v
                }
                set prev $v; incr i
            }
            append d "Vsel$X$bit vs$X$bit 0 pwl([join $pwl { }])\nRsel$X$bit vs$X$bit s$X$bit {2k*rscale}\n"
        }
    }
    append d "Ven ven 0 pwl(0 0 300p 0 320p $VDD)\nRen ven en {2k*rscale}\n"
    append d "Xmon in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 en q sclk vdm 0 monitor\n"
    append d "Cq q 0 {1f*cscale}\nCsclk sclk 0 {1f*cscale}\n"
    set tstop [expr {[llength $PAIRS]*$tsw}]
    append d ".control\ntran 0.2p ${tstop}p 0 $opt(-step)p\n"
    append d "meas tran idm avg i(vdm) from=1n to=${tstop}p\n"
    append d "wrdata acc.dat v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(in8) v(in9) v(xmon.y)-v(xmon.yb) v(q) v(sclk) v(xmon.a) v(xmon.b) v(xmon.y)\n"
    append d "print time\[length(time)-1\]\n.endc\n.end\n"
    return $d
}
proc alias {c} { return [expr {$c <= 9 ? $c : 8 + ($c & 1)}] }
proc acc_analyse {log datfile tag} {
    global T PAIRS HOLD VDD VTH run
    set names {in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 y q sclk a b ys}
    set D [readdata $datfile $names]
    set tt [dict get $D time]
    if {![regexp {time\[length\(time\)-1\]\s*=\s*(\S+)} $log -> tlast]} { puts stderr "no last time point"; exit 1 }
    set tstop [expr {[llength $PAIRS]*$HOLD*$T}]
    if {abs($tlast*1e12 - $tstop) > 1} { puts stderr "run stopped at $tlast"; exit 1 }
    regexp {idm\s*=\s*(\S+)} $log -> idm
    foreach n $names { set C($n) [crossings $tt [dict get $D $n] [expr {$n eq "y" ? 0.0 : $VTH}]] }
    set rows {}; set res {}
    set i 0
    foreach p $PAIRS {
        lassign $p sa sb
        set w0 [expr {$i*$HOLD*$T + 3*$T}]
        set w1 [expr {$w0 + 4*$T}]
        incr i
        set row [dict create sa $sa sb $sb]
        # codes 10..15 select in8 (even codes) or in9 (odd codes)
        set ia [alias $sa]; set ib [alias $sb]
        set valid 1
        # the window starts on a rising edge of the a input
        set ref in$ia
        set e [edges $C($ref) 1 $w0 $w1]
        set t0 [lindex $e 0]; set t1 [expr {$t0 + 4*$T}]
        set hy [hightime $C(y) $t0 $t1 [expr {[valueat $tt [dict get $D y] $t0] > 0}]]
        set hs [hightime $C(ys) $t0 $t1 [expr {[valueat $tt [dict get $D ys] $t0] > $VTH}]]
        set per [expr {([lindex $e end] - [lindex $e 0])/([llength $e]-1)}]
        dict set row duty [expr {$hy/($t1-$t0)}]
        dict set row reading [expr {$hy/($t1-$t0)*$per/2}]
        dict set row reading_se [expr {$hs/($t1-$t0)*$per/2}]
        if {$valid} {
            set dd1 {}; set dd0 {}
            foreach dir {1 0} {
                set ea [edges $C(in$ia) $dir $t0 [expr {$t1 - $T/2}]]
                set eb [edges $C(in$ib) $dir [expr {$t0 - $T}] [expr {$t1 + $T}]]
                foreach ta $ea {
                    # nearest b edge of the same direction
                    set best {}
                    foreach tb $eb { if {$best eq {} || abs($tb-$ta) < abs($best-$ta)} { set best $tb } }
                    lappend dd$dir [expr {$best - $ta}]
                }
            }
            set dr [mean $dd1]; set df [mean $dd0]
            dict set row d_rise $dr
            dict set row d_fall $df
            dict set row delta [expr {abs(($dr+$df)/2)}]
            dict set row err [expr {[dict get $row reading] - [dict get $row delta]}]
            dict set row err_rise [expr {[dict get $row reading] - abs($dr)}]
            dict set row err_se [expr {[dict get $row reading_se] - [dict get $row delta]}]
        }
        # flop: q after each clock edge against y at the edge
        set ok 0; set bad 0; set close 0; set ones 0; set ns 0
        foreach tc [edges $C(sclk) 1 [expr {$w0 - $T}] [expr {$w0 + ($HOLD-3)*$T}]] {
            set near 0
            foreach c $C(y) { if {abs([lindex $c 0] - $tc - $::TSAMP) < 4} { set near 1 } }
            set yv [expr {[valueat $tt [dict get $D y] [expr {$tc + $::TSAMP}]] > 0}]
            set qv [expr {[valueat $tt [dict get $D q] [expr {$tc + 300}]] > $VTH}]
            incr ns; incr ones $qv
            if {$near} { incr close } elseif {$yv == $qv} { incr ok } else { incr bad }
        }
        dict set row q_ok $ok; dict set row q_bad $bad; dict set row q_near $close
        lappend rows $row
    }
    # mux delay: in0 -> a and in1 -> b in the first pair's window, mean of rising and falling edges
    set w0 [expr {3*$T}]; set w1 [expr {7*$T}]
    set md {}
    foreach {i o} {in0 a in1 b} {
        foreach dir {1 0} {
            foreach te [edges $C($i) $dir $w0 $w1] {
                set to [lindex [edges $C($o) $dir $te [expr {$te + 100}]] 0]
                if {$to ne {}} { lappend md [expr {$to - $te}] }
            }
        }
    }
    # spacing against the mean of the eight adjacent pairs
    set adj [lrange $rows 0 7]
    set rd {}; set tr {}
    foreach r $adj { lappend rd [dict get $r reading]; lappend tr [dict get $r delta] }
    set mr [mean $rd]; set mt [mean $tr]
    set f [open $run/acc$tag.txt w]
    puts $f [format "%-4s %-4s %8s %9s %9s %9s %9s %8s %8s %8s  %s" sa sb duty reading delta_tr d_rise d_fall err err_rise err_se "q ok/bad/near"]
    set errs {}; set serrs {}; set qbad 0; set qok 0
    set k 0
    foreach r $rows {
        if {[dict exists $r err]} {
            puts $f [format "%-4d %-4d %8.5f %9.3f %9.3f %9.3f %9.3f %8.3f %8.3f %8.3f  %d/%d/%d" [dict get $r sa] [dict get $r sb] \
                [dict get $r duty] [dict get $r reading] [dict get $r delta] [dict get $r d_rise] [dict get $r d_fall] \
                [dict get $r err] [dict get $r err_rise] [dict get $r err_se] [dict get $r q_ok] [dict get $r q_bad] [dict get $r q_near]]
            if {[dict get $r sa] <= 9 && [dict get $r sb] <= 9} { lappend errs [dict get $r err] }
        } else {
            puts $f [format "%-4d %-4d %8.5f %9.3f %9s %9s %9s %8s %8s %8s  %d/%d/%d" [dict get $r sa] [dict get $r sb] \
                [dict get $r duty] [dict get $r reading] - - - - - - [dict get $r q_ok] [dict get $r q_bad] [dict get $r q_near]]
        }
        if {$k < 8} { lappend serrs [expr {([dict get $r reading]-$mr) - ([dict get $r delta]-$mt)}] }
        incr qbad [dict get $r q_bad]; incr qok [dict get $r q_ok]
        incr k
    }
    set lane {}
    foreach r $rows {
        set sa [dict get $r sa]; set sb [dict get $r sb]
        if {$sa <= 9 && $sb <= 9 && ($sa >= 8 || $sb >= 8)} { lappend lane [dict get $r err] }
    }
    # the same with each adjacent pair read in both orders (sa, sb swapped) and the two readings averaged
    set rw {}; set tw {}
    for {set k 0} {$k < 8} {incr k} {
        set r1 [lindex $rows $k]; set r2 [lindex $rows [expr {8 + $k}]]
        lappend rw [expr {([dict get $r1 reading] + [dict get $r2 reading])/2}]
        lappend tw [expr {([dict get $r1 delta] + [dict get $r2 delta])/2}]
    }
    set mrw [mean $rw]; set mtw [mean $tw]; set werrs {}
    foreach a $rw b $tw { lappend werrs [expr {($a - $mrw) - ($b - $mtw)}] }
    puts $f [format "spacing errors against the mean (ps): %s" [join [lmap x $serrs {format %.3f $x}] " "]]
    puts $f [format "spacing errors against the mean, both orders averaged (ps): %s" [join [lmap x $werrs {format %.3f $x}] " "]]
    close $f
    set unused {}
    foreach r $rows { if {[dict get $r sa] > 9 || [dict get $r sb] > 9} { lappend unused [dict get $r err] } }
    # lane readings with the reading chain's common offset removed by the eight adjacent pairs (their
    # spacings add up to T, so their mean reading must be T/8)
    set lanec {}
    foreach e $lane { lappend lanec [expr {$e - ($mr - $mt)}] }
    return [dict create err_max [maxabs $errs] spacing_err_max [maxabs $serrs] lane_err_max [maxabs $lane] \
        spacing_swap_err_max [maxabs $werrs] lane_cal_err_max [maxabs $lanec] mux_delay_ps [mean $md] \
        adj_err_mean [expr {$mr - $mt}] q_bad $qbad q_ok $qok power_uw [expr {-$idm*$VDD*1e6}] unused $unused]
}

# ---- flop aperture ------------------------------------------------------------------------------
set AP 500.0 ;# ps, clock period of the aperture run
set AN 50    ;# cycles for each direction of d
proc aper_deck {cr cf step} {
    global VDD DRV NET AP AN
    set d [header]
    append d $DRV [dict get $NET mon_xor] [dict get $NET mon_flop]
    append d "Vdd vdd 0 $VDD\n"
    # clock: 2 GHz pulse with 150 ps edges (a ring node's) into a replica of mon_ring's output
    # buffer (inverters of nfin 2 and 4, slvt); mid-swing edges near AP/2 + n AP
    append d "Vc c0 0 pulse(0 $VDD [expr {$AP/2-75}]p 150p 150p [expr {$AP/2-150}]p ${AP}p)\n"
    append d "Nc1p c1 c0 vdd vdd pmos_slvt l=20n nfin=2\nNc1n c1 c0 0 0 nmos_slvt l=20n nfin=2\nCc1 c1 0 {cwire}\n"
    append d "Nc2p clk c1 vdd vdd pmos_slvt l=20n nfin=4\nNc2n clk c1 0 0 nmos_slvt l=20n nfin=4\nCc2 clk 0 {cwire+1f*cscale}\n"
    # d = a xor b. Cycles 0..AN-1: b low, d rises with a; cycles AN..2AN-1: b high, d falls as a rises.
    # a rises at the clock edge + s - 30 ps (about the path's delay), s stepped by step a cycle
    set pa {0 0}
    for {set n 0} {$n < 2*$AN} {incr n} {
        set s [expr {$n < $AN ? $cr + ($n - $AN/2)*$step : $cf + ($n - 3*$AN/2)*$step}]
        set t0 [expr {$n*$AP + $AP/2 - 30 + $s}]
        lappend pa [format %.3fp $t0] 0 [format %.3fp [expr {$t0+15}]] $VDD [format %.3fp [expr {$t0+200}]] $VDD [format %.3fp [expr {$t0+215}]] 0
    }
    append d "Va a0 0 pwl([join $pa { }])\nRa a0 a1 {1k*rscale}\nXda a1 a vdd 0 drv\n"
    set tb [expr {($AN - 1)*$AP + $AP/2 + 300}]
    append d "Vb b0 0 pwl(0 0 ${tb}p 0 [expr {$tb+15}]p $VDD)\nRb b0 b1 {1k*rscale}\nXdb b1 b vdd 0 drv\n"
    append d "Xx a b y yb vdd 0 mon_xor\nXf y yb clk q vdd 0 mon_flop\nCq q 0 {1f*cscale}\n"
    append d ".control\ntran 0.2p [expr {2*$AN*$AP}]p 0 0.5p\nwrdata aper.dat v(y)-v(yb) v(clk) v(q)\nprint time\[length(time)-1\]\n.endc\n.end\n"
    return $d
}
proc aper_analyse {cr cf step} {
    global run VTH AP AN
    set D [readdata $run/aper.dat {y clk q}]
    set tt [dict get $D time]
    set cy [crossings $tt [dict get $D y] 0.0]
    set cc [crossings $tt [dict get $D clk] $VTH]
    set res {}
    foreach {dir lo hi} [list 1 0 $AN 0 $AN [expr {2*$AN}]] {
        # for each cycle: (edge of d) - (clock edge), and q after the edge
        set pts {}
        # the first two cycles of each direction are lead-in (start-up, and b switching)
        for {set n [expr {$lo + 2}]} {$n < $hi} {incr n} {
            set tc [lindex [edges $cc 1 [expr {$n*$AP+0.2*$AP}] [expr {$n*$AP+0.8*$AP}]] 0]
            set ed [edges $cy $dir [expr {$tc-100}] [expr {$tc+100}]]
            if {![llength $ed]} continue
            set td [lindex $ed 0]
            set qv [expr {[valueat $tt [dict get $D q] [expr {$tc+0.45*$AP}]] > $VTH}]
            set sn [expr {$n < $AN ? $cr + ($n - $AN/2)*$step : $cf + ($n - 3*$AN/2)*$step}]
            lappend pts [list [expr {$td - $tc}] $qv [expr {$td - $tc - $sn}]]
        }
        # the sampling instant: where q changes from "d edge before" to "d edge after"
        set pts [lsort -real -index 0 $pts]
        set want [expr {$dir ? 1 : 0}] ;# d edge well before the clock -> q = new value
        set tsamp {}; set nflip 0
        for {set i 1} {$i < [llength $pts]} {incr i} {
            lassign [lindex $pts [expr {$i-1}]] s0 q0; lassign [lindex $pts $i] s1 q1
            if {$q0 != $q1} { incr nflip }
            if {$q0 == $want && $q1 != $want} { set tsamp [expr {($s0+$s1)/2}] }
        }
        if {[lindex $pts 0 1] != $want || [lindex $pts end 1] == $want || $nflip != 1} { set tsamp {} }
        if {$tsamp eq {}} { puts stderr "aperture: no single transition for dir $dir: $pts"; exit 1 }
        dict set res [expr {$dir ? "t_rise" : "t_fall"}] $tsamp
        dict set res [expr {$dir ? "k_rise" : "k_fall"}] [mean [lmap x $pts {lindex $x 2}]]
    }
    dict set res offset [expr {[dict get $res t_fall] - [dict get $res t_rise]}]
    return $res
}

# ---- input load of mon_mux ---------------------------------------------------------------------
# each in pin from its own source (20 ps edges, 60 ps apart), sa = 0 and sb = 1 (in0 and in1 selected);
# the charge drawn over its rising edge, over vdd, is the pin's effective capacitance
proc cin_deck {} {
    global VDD NET
    set d [header]
    append d [dict get $NET mon_mux] "Vdd vdd 0 $VDD\n"
    for {set k 0} {$k < 10} {incr k} {
        append d [format "Vi%d in%d 0 pulse(0 %g %dp 20p 20p 400p 1000p)\n" $k $k $VDD [expr {100 + 60*$k}]]
    }
    append d "Xm in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 0 0 0 0 vdd 0 0 0 a b vdd 0 mon_mux\nCa a 0 2f\nCb b 0 2f\n"
    append d ".control\ntran 0.2p 800p 0 0.5p\n"
    for {set k 0} {$k < 10} {incr k} {
        set t0 [expr {100 + 60*$k - 5}]
        append d "meas tran q$k integ i(vi$k) from=${t0}p to=[expr {$t0+60}]p\n"
    }
    append d "print time\[length(time)-1\]\n.endc\n.end\n"
    return $d
}

# ---- ring alone -------------------------------------------------------------------------------
proc ring_deck {} {
    global VDD NET
    set d [header]
    append d [dict get $NET mon_ring] [dict get $NET mon_flop]
    append d "Vdd vdd 0 $VDD\nVdr vdr 0 $VDD\n"
    append d "Ven e0 0 pwl(0 0 1n 0 1.02n $VDD 30n $VDD 30.02n 0)\nRen e0 en {2k*rscale}\n"
    append d "Xr en clk vdr 0 mon_ring\nXf 0 vdd clk q vdd 0 mon_flop\nCc clk 0 {1f*cscale}\n"
    append d ".control\ntran 0.2p 35n 0 2p\n"
    append d "meas tran t1 when v(clk)=[expr {$VDD/2}] rise=3\nmeas tran t2 when v(clk)=[expr {$VDD/2}] rise=13\n"
    append d "let f = 10/(t2-t1)\nprint f\nmeas tran tr3 trig v(xr.r3) val=[expr {0.1*$VDD}] rise=5 targ v(xr.r3) val=[expr {0.9*$VDD}] rise=5\nmeas tran tclk trig v(clk) val=[expr {0.1*$VDD}] rise=5 targ v(clk) val=[expr {0.9*$VDD}] rise=5\nmeas tran ir avg i(vdr) from=t1 to=t2\nmeas tran vstop find v(clk) at=34.9n\n"
    append d "print time\[length(time)-1\]\n.endc\n.end\n"
    return $d
}

# ---- the count that the counter would make -----------------------------------------------------
# 2^16 samples of the XOR pattern (two pulses of width w a period T, at an offset) at instants n Ts:
# the worst |ones/N * T/2 - w| over w in {31.25 40 62.5 93.75} ps and four offsets, for Ts/T = r.
# A model of the count only (no circuit): it shows whether the ring's ratio to 4 GHz lies near a
# fraction of small denominator, where 2^16 samples would cover the period unevenly.
proc counterr {r} {
    set N 65536; set worst 0.0
    foreach w {31.25 40 62.5 93.75} {
        foreach off {0 0.1 0.23 0.37} {
            set D [expr {$w/125.0}]; set c 0
            for {set n 0} {$n < $N} {incr n} { if {fmod($n*$r + $off, 0.5) < $D/2} { incr c } }
            set worst [expr {max($worst, abs(double($c)/$N - $D)*125)}]
        }
    }
    return $worst
}

# ---- main -------------------------------------------------------------------------------------
puts "corner = $opt(-corner)  vdd = $VDD  temp = $TEMP  rscale = $RSCALE  cscale = $CSCALE  cwire = $CWIRE"
set parts $opt(-parts)
if {"ring" in $parts} {
    set log [runspice [ring_deck] ring]
    regexp {\nf\s*=\s*(\S+)} $log -> f
    regexp {ir\s*=\s*(\S+)} $log -> ir
    regexp {vstop\s*=\s*(\S+)} $log -> vs
    puts [format "ring_freq_ghz = %.4f" [expr {$f/1e9}]]
    puts [format "ring_power_uw = %.2f" [expr {-$ir*$VDD*1e6}]]
    puts [format "ring_stopped_v = %.3f" $vs]
    puts [format "ring_ratio_4ghz = %.4f" [expr {4e9/$f}]]
    puts [format "count_model_err_ps = %.3f" [counterr [expr {4e9/$f}]]]
}
if {"cin" in $parts} {
    set log [runspice [cin_deck] cin]
    set cs {}
    for {set k 0} {$k < 10} {incr k} {
        if {![regexp "q$k\\s+=\\s+(\\S+)" $log -> q]} { puts stderr "cin: no charge for in$k"; exit 1 }
        lappend cs [expr {-$q/$VDD*1e15}]
    }
    puts "mux_cin_ff = [join [lmap c $cs {format %.3f $c}] { }]"
    puts [format "mux_cin_spread_pct = %.2f" [expr {100.0*([tcl::mathfunc::max {*}$cs] - [tcl::mathfunc::min {*}$cs])/([tcl::mathfunc::max {*}$cs])}]]
}
if {"aper" in $parts} {
    # coarse pass (2 ps steps over +-50 ps), then a fine pass (0.15 ps steps) about each instant found
    runspice [aper_deck 0 0 2.0] aper
    set a [aper_analyse 0 0 2.0]
    set d1 [expr {[dict get $a t_rise] - [dict get $a k_rise]}]; set d2 [expr {[dict get $a t_fall] - [dict get $a k_fall]}]
    runspice [aper_deck $d1 $d2 0.15] aper
    set a [aper_analyse $d1 $d2 0.15]
    puts [format "flop_t_rise_ps = %.2f" [dict get $a t_rise]]
    puts [format "flop_t_fall_ps = %.2f" [dict get $a t_fall]]
    puts [format "flop_offset_ps = %.2f" [dict get $a offset]]
    set TSAMP [expr {([dict get $a t_rise] + [dict get $a t_fall])/2}]
}
if {"acc" in $parts || "reacc" in $parts} {
    # reacc: analyse the run folder's acc.log and acc.dat again, without simulating
    if {"acc" in $parts} { set log [runspice [acc_deck 0] acc] } else { set log [readf $run/acc.log] }
    set r [acc_analyse $log $run/acc.dat {}]
    foreach k {err_max spacing_err_max spacing_swap_err_max lane_err_max lane_cal_err_max adj_err_mean power_uw mux_delay_ps} { puts [format "acc_%s = %.3f" $k [dict get $r $k]] }
    puts "acc_q_ok = [dict get $r q_ok]"
    puts "acc_q_bad = [dict get $r q_bad]"
    puts [format "acc_codes10_15_err_max = %.3f" [maxabs [dict get $r unused]]]
}
if {$opt(-mc) > 0} {
    set E {}; set S {}; set L {}; set SW {}; set LC {}
    for {set s $opt(-seed0)} {$s < $opt(-seed0) + $opt(-mc)} {incr s} {
        set log [runspice [acc_deck $s] mc$s]
        file rename -force $run/acc.dat $run/mc$s.dat
        set r [acc_analyse $log $run/mc$s.dat _mc$s]
        file delete $run/mc$s.dat
        puts [format "mc seed %d: err_max %.3f spacing_err_max %.3f spacing_swap_err_max %.3f lane_err_max %.3f lane_cal_err_max %.3f adj_err_mean %.3f q_bad %d" $s \
            [dict get $r err_max] [dict get $r spacing_err_max] [dict get $r spacing_swap_err_max] [dict get $r lane_err_max] \
            [dict get $r lane_cal_err_max] [dict get $r adj_err_mean] [dict get $r q_bad]]
        lappend E [dict get $r err_max]; lappend S [dict get $r spacing_err_max]; lappend L [dict get $r lane_err_max]
        lappend SW [dict get $r spacing_swap_err_max]; lappend LC [dict get $r lane_cal_err_max]
    }
    puts [format "mc_samples = %d" $opt(-mc)]
    puts [format "mc_err_max = %.3f" [maxabs $E]]
    puts [format "mc_spacing_err_max = %.3f" [maxabs $S]]
    puts [format "mc_lane_err_max = %.3f" [maxabs $L]]
    puts [format "mc_spacing_swap_err_max = %.3f" [maxabs $SW]]
    puts [format "mc_lane_cal_err_max = %.3f" [maxabs $LC]]
}
