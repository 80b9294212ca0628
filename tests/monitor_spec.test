# monitor_spec.test: tests of benches/monitor_spec.tcl (the monitor as the specification reads it):
# pair_measure (|t_b - t_a| at the mux inputs from their crossings), pairs, thr_a_pwl, draws, and the
# gathering of the workers' results (gather_result, merge_pairs, pool_run with stand-in workers,
# worst_row), tcltest. The count model has
# its own tests in tests/model_test.py (class MonitorCount).
# Run: tclsh tests/all.tcl (or tclsh tests/monitor.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
set ::monitor_test 1
source [file join $::root benches monitor_spec.tcl]

# edges of a 250 ps clock at phase ph (ps), rises at ph + n T, falls at ph + T/2 + n T, n = 0..5,
# with the falls moved by dfall
proc ::clk {ph {dfall 0.0}} {
    set r {}; set f {}
    for {set n 0} {$n < 6} {incr n} {
        lappend r [expr {$ph + $n*250.0}]
        lappend f [expr {$ph + 125.0 + $n*250.0 + $dfall}]
    }
    return [list $r $f]
}

test pair_measure-1 {b after a, and a after b: the known spacing, not its double or its sign} -body {
    lassign [clk 300.0] ra fa
    lassign [clk 331.25] rb fb
    set x [pair_measure $ra $fa $rb $fb 300.0 [expr {300.0 + 500 - 62.5}] 250.0 2]
    set y [pair_measure $rb $fb $ra $fa 331.25 [expr {331.25 + 500 - 62.5}] 250.0 2]
    list [format %.4f $x] [format %.4f $y]
} -result {31.2500 31.2500}

test pair_measure-2 {rising and falling differences are averaged; b nearest within a period} -body {
    # b's falls 1 ps later than its rises: mean of 40 and 41
    lassign [clk 300.0] ra fa
    lassign [clk 340.0 1.0] rb fb
    set x [pair_measure $ra $fa $rb $fb 300.0 737.5 250.0 2]
    # a b 90 ps before a (nearer than the one 160 ps after)
    lassign [clk 210.0] rb2 fb2
    set y [pair_measure $ra $fa $rb2 $fb2 300.0 737.5 250.0 2]
    list [format %.4f $x] [format %.4f $y]
} -result {40.5000 90.0000}

test pair_measure-3 {a window without its edges, or b without an edge near a, fails} -body {
    lassign [clk 300.0] ra fa
    lassign [clk 331.25] rb fb
    set r {}
    lappend r [catch {pair_measure $ra $fa $rb $fb 300.0 600.0 250.0 2}]
    lappend r [catch {pair_measure $ra $fa {} {} 300.0 737.5 250.0 2}]
    lappend r [catch {pair_measure {} {} $rb $fb 300.0 737.5 250.0 2}]
} -result {1 1 1}

test pairs-1 {each pair twice, a and b swapped; the lane against the ring phase it leads by nearest T/4, then that phase + 4} -body {
    set P [pairs 37 0 228.87]
    set r [list [llength $P] [lindex $P 0] [lindex $P 1] [lindex $P 2]]
    # code 37 at a latency of 228.87 ps: 301.1 ps, 51.1 ps modulo T; it leads ph4 (125 ps) by 73.9
    # ps (11.4 from T/4) and ph3 by 42.6 (19.9): r0 = ph4, then ph0
    lappend r [lrange $P 16 19] [lmap p [lrange $P 16 19] {lindex $p 3}]
    # then r0, r0 + 4 and the lane against the park code 15, each both ways
    lappend r [lrange $P 20 end]
    set r
} -result {26 {ph0-ph1 spacing 0 1 1.0} {ph0-ph1 spacing 1 0 1.0} {ph1-ph2 spacing 1 2 1.5} {{lane0@37-ph4 lane_ref 8 4 0} {lane0@37-ph4 lane_ref 4 8 0} {lane0@37-ph0 lane_ref 8 0 0} {lane0@37-ph0 lane_ref 0 8 0}} {4 8 0 8} {{lane0@37-static-ph4 static 4 15 0} {lane0@37-static-ph4 static 15 4 0} {lane0@37-static-ph0 static 0 15 0} {lane0@37-static-ph0 static 15 0 0} {lane0@37-static-lane static 8 15 0} {lane0@37-static-lane static 15 8 0}}}

test pairs-2 {lane 1 reads on pin 9; another latency picks another first reference} -body {
    set P [pairs 94 1 100.0]
    # 94 T/128 + 100 = 283.6 ps, 33.6 modulo T: it leads ph3 (93.75) by 60.2 ps (2.3 from T/4),
    # ph4 by 91.4, ph2 by 28.9: r0 = ph3, then ph7
    list [lrange $P 16 17] [lmap p [lrange $P 16 19] {expr {[lindex $p 2] == 9 ? [lindex $p 3] : "-"}}] \
        [lmap p [lrange $P 20 end] {lrange $p 2 3}]
} -result {{{lane1@94-ph3 lane_ref 9 3 0} {lane1@94-ph3 lane_ref 3 9 0}} {3 - 7 -} {{3 15} {15 3} {7 15} {15 7} {9 15} {15 9}}}

test pair_times-1 {a pair holds 1.7 periods, its window 0.5 after its change; a static reading 2.7, its window 1.5 after} -body {
    lassign [pair_times {{x lane_ref 8 4 0} {y static 4 15 0} {z static 15 4 0}} 2] t e
    list $t $e
} -result {{{500.0 625.0 925.0} {925.0 1300.0 1600.0} {1600.0 1975.0 2275.0}} 2275.0}

test static_measure-1 {half the high time over the window's rising edges: not the high time, not the low time} -body {
    # high 131 ps a period of 250, rising at 20 + k T
    set r {20.0 270.0 520.0 770.0}
    set f {151.0 401.0 651.0 901.0}
    list [static_measure $r $f 0.0 500.0 250.0 2] [static_measure {20.0 270.0} {153.0 399.0} 0.0 500.0 250.0 2]
} -result {65.5 65.5}

test static_measure-2 {a window without its rising edges, or a rise without its fall, fails} -body {
    list [catch {static_measure {20.0} {151.0} 0.0 500.0 250.0 2}] [catch {static_measure {20.0 270.0} {151.0} 0.0 500.0 250.0 2}] \
        [catch {static_measure {} {} 0.0 500.0 250.0 1}]
} -result {1 1 1}

test thr_a_pwl-1 {the forced cycle: a held across clock 0 where d must be 1 for rise, 0 for fall} -body {
    set r {}
    foreach c {{rise 1} {rise 0} {fall 1} {fall 0}} {
        lappend r [llength [regexp -all -inline {\S+} [string range [thr_a_pwl {*}$c 5.0 1000.0 0.7] 4 end-1]]]
    }
    # a pulse adds 8 numbers (four points) to the 2 of the start and the 4 of the test rise
    lappend r [thr_a_pwl rise 0 5.0 1000.0 0.7]
} -result {14 6 6 14 {pwl(0 0 1275.0000p 0 1290.0000p 0.7)}}

test draws-1 {the same seed gives the same draws, another seed others, sigma sets the spread} -body {
    set devs {}
    for {set i 0} {$i < 2000} {incr i} { lappend devs n.x$i }
    set a [draws $devs 3001 0.015]
    set b [draws $devs 3001 0.015]
    set c [draws $devs 3002 0.015]
    set g [dict values $a]
    set m [mean $g]
    set v 0.0; foreach x $g { set v [expr {$v + ($x - $m)**2}] }
    set sd [expr {sqrt($v / [llength $g])}]
    list [expr {$a eq $b}] [expr {$a eq $c}] [expr {abs($m) < 0.001}] [expr {abs($sd - 0.015) < 0.0015}] [lindex $a 0]
} -result {1 0 1 1 n.x0}

test tap_last-1 {the lane taps' devices draw last, then their loads', each group in its order; the others keep their draws} -body {
    set devs {n.xmon.xmux.n1 n.xmon.ntl0an n.xmon.xt0.na0p n.xlane.x1 n.xmon.xt1.nb0n n.xmon.xt0.na0n n.xmon.xflop.n2 n.xmon.xt2.n1}
    set t [tap_last $devs]
    set a [draws $devs 3003 0.015]
    set b [draws $t 3003 0.015]
    # the first devices of both orders draw alike until the first tap or load
    list $t [expr {[lindex $a 1] == [lindex $b 1]}] [expr {[dict get $b n.xlane.x1] == [lindex [draws {n.xmon.xmux.n1 n.xlane.x1} 3003 0.015] 3]}]
} -result {{n.xmon.xmux.n1 n.xlane.x1 n.xmon.xflop.n2 n.xmon.xt2.n1 n.xmon.xt0.na0p n.xmon.xt1.nb0n n.xmon.xt0.na0n n.xmon.ntl0an} 1 1}

test lane_ic-1 {the lane's latches at a code: x and q at the pin's level, qb its complement, all 19 latches' 57 nodes and pi_out's 13 (70)} -body {
    # code 37: segment 2 (Gray 3: s0 = s1 = 1, s2 = 0), step 5 in an even segment: t0..t4 = 1
    set l [lane_ic 37 0.7]
    set r [list [string match ".ic *\n" $l] [llength [regexp -all -inline {v\(xlane\.[^)]+\)=} $l]]]
    foreach n {xrs0.x g0 g0b xrs2.x g2 g2b xr4.x q4 qb4 xr5.x q5 qb5} {
        regexp "v\\(xlane\\.$n\\)=(\\S+)" $l -> v
        lappend r $v
    }
    set r
} -result {1 70 0.7 0.7 0.0 0.0 0.0 0.7 0.7 0.7 0.0 0.0 0.0 0.7}

test lane_ic-2 {an odd segment turns the legs over; another vdd sets the level; no code, no start state} -body {
    # code 16: segment 1 (odd), step 0: every t_i = 1
    set l [lane_ic 16 0.665]
    set r {}
    foreach n {q0 q15 qb0 g0 g1} { regexp "v\\(xlane\\.$n\\)=(\\S+)" $l -> v; lappend r $v }
    lappend r [catch {lane_ic 128 0.7}] [catch {lane_ic x 0.7}]
} -result {0.665 0.665 0.0 0.665 0.0 1 1}

test acc_circuit-1 {deck l sets its lane's latches (the sample's code) and pi_out's duty-cycle loop (two .ic lines), deck s has no lane and no start state} -setup {
    set ::env(SIGNOFF_HEADER) /nokit/header.spice
    set ::env(SIGNOFF_NETLIST) /nokit/cells.spice
} -body {
    set P [pairs 37 0 228.87]
    lassign [acc_circuit 0.7 [lrange $P 16 end] 37 0 228.87 1] cl tl
    lassign [acc_circuit 0.7 [lrange $P 0 15] 37 0 228.87 0] cs ts
    list [expr {[string first [lane_ic 37 0.7] $cl] >= 0}] [regexp -all {\n\.ic } $cl] [regexp -all {\.ic } $cs] [regexp -all {Xlane } $cs] $tl $ts
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -result {1 2 0 0 12125.0 7550.0}

test acc_circuit-2 {deck p: the stand-in lanes at STAND's phases, each its own (pin 8 the first); a STAND not of two numbers fails} -setup {
    set ::env(SIGNOFF_HEADER) /nokit/header.spice
    set ::env(SIGNOFF_NETLIST) /nokit/cells.spice
} -body {
    set P [lrange [pairs 37 0 228.87] 0 15]
    # a source rises at its phase + 100 ps modulo T: 10 -> 110 ps; 200 -> 50 ps
    lassign [acc_circuit 0.7 $P 37 0 228.87 0 {10.0 200.0}] cp tp
    lassign [acc_circuit 0.7 $P 37 0 228.87 0] cs ts
    list [regexp {Vs8 s8 0 pulse\(0 0.7 110.0000p } $cp] [regexp {Vs9 s9 0 pulse\(0 0.7 50.0000p } $cp] \
        [expr {$tp == $ts}] [expr {[regsub -all -line {^Vs[89] .*$} $cp {}] eq [regsub -all -line {^Vs[89] .*$} $cs {}]}] \
        [catch {acc_circuit 0.7 $P 37 0 228.87 0 {10.0}}] [catch {acc_circuit 0.7 $P 37 0 228.87 0 {10.0 x}}]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -result {1 1 1 1 1 1}

# ---- the workers' results -------------------------------------------------------------------------
set ::wtmp [file join [tcltest::temporaryDirectory] monitor_spec_pool]
test op_failed-1 {a run voided in its operating point: none found, or a singular matrix before the transient's first point} -body {
    set found "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes n.x#t and vdm#branch\nNote: Dynamic gmin stepping completed\n\nInitial Transient Solution\n"
    set none "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nError: The operating point could not be simulated successfully.\n"
    set late "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nInitial Transient Solution\nWarning: singular matrix:  check node n.y#t\n"
    set step "Initial Transient Solution\nError: timestep too small\n"
    set both "Warning: singular matrix:  check node n.x#t\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\ndoAnalyses: TRAN:  Timestep too small\n"
    set noinit "Warning: singular matrix:  check node n.x#t\n"
    list [op_failed $found] [op_failed $none] [op_failed $late] [op_failed $step] [op_failed $both] [op_failed $noinit] [op_failed ""]
} -result {1 1 0 0 0 0 0}

file delete -force $::wtmp
file mkdir $::wtmp
proc ::wfile {name text} {
    set p [file join $::wtmp $name]
    set fh [open $p w]; puts -nonewline $fh $text; close $fh
    return $p
}

test gather_result-1 {a worker's result: its values as written, exactly} -body {
    set p [wfile ring.result "fmon 600885012.3456789\nvstop 0.000118015\ncpu_s 15.3\nsim_s 2.6e-08\nend ring\n"]
    set d [gather_result $p ring {fmon vstop}]
    list [dict get $d fmon] [dict get $d vstop] [dict get $d cpu_s] [dict size $d]
} -result {600885012.3456789 0.000118015 15.3 4}

test gather_result-2 {no result file, or one of another unit, fails} -body {
    set r {}
    lappend r [catch {gather_result [file join $::wtmp nothing.result] ring {fmon vstop}} m] [string match "*left no result*" $m]
    set p [wfile other.result "fmon 1e9\nvstop 0\ncpu_s 1\nsim_s 1\nend lat\n"]
    lappend r [catch {gather_result $p ring {fmon vstop}}]
} -result {1 1 1}

test gather_result-3 {a garbled result fails: a line of three words, a value not a number, a key missing, twice or unknown, no end line} -body {
    set r {}
    foreach text {
        "fmon 1e9 2\nvstop 0\ncpu_s 1\nsim_s 1\nend ring\n"
        "fmon 1e9x\nvstop 0\ncpu_s 1\nsim_s 1\nend ring\n"
        "vstop 0\ncpu_s 1\nsim_s 1\nend ring\n"
        "fmon 1e9\nfmon 1e9\nvstop 0\ncpu_s 1\nsim_s 1\nend ring\n"
        "fmon 1e9\nvstop 0\nlat 3\ncpu_s 1\nsim_s 1\nend ring\n"
        "fmon 1e9\nvstop 0\ncpu_s 1\nsim_s 1\n"
        "fmon \{1e9\nvstop 0\ncpu_s 1\nsim_s 1\nend ring\n"
        ""
    } {
        lappend r [catch {gather_result [wfile g.result $text] ring {fmon vstop}}]
    }
    set r
} -result {1 1 1 1 1 1 1 1}

test gather_result-4 {a deck's result: its pairs file must exist; fmon_acc a number or none} -body {
    set csv [wfile x.pairs.csv "pair\n"]
    set r {}
    lappend r [dict get [gather_result [wfile a.result "pairs $csv\nfmon_acc none\nndev 856\ncpu_s 1\nsim_s 1\nend a\n"] a [unit_keys acc 1 l]] fmon_acc]
    lappend r [catch {gather_result [wfile a.result "pairs [file join $::wtmp no.csv]\nfmon_acc none\nndev 856\ncpu_s 1\nsim_s 1\nend a\n"] a [unit_keys acc 1 l]}]
    lappend r [catch {gather_result [wfile a.result "pairs $csv\nfmon_acc fast\nndev 856\ncpu_s 1\nsim_s 1\nend a\n"] a [unit_keys acc 1 l]}]
    # deck s must give its power
    lappend r [catch {gather_result [wfile a.result "pairs $csv\nfmon_acc none\nndev 856\ncpu_s 1\nsim_s 1\nend a\n"] a [unit_keys acc 1 s]}]
} -result {none 1 1 1}

set ::phead "pair,kind,sa,sb,setoff_ps,measurement_ps,w0_ps,level0,rises_ps,falls_ps,clk_ps,q"
proc ::prows {n tag} {
    set o {}
    for {set i 0} {$i < $n} {incr i} { lappend o "$tag$i,spacing,0,1,1,32.25,100.0,0,1 2,3 4,5,1" }
    return [join $o \n]
}
test merge_pairs-1 {a sample's pairs: the header, s's 16 rows, then l's 10} -body {
    set s [wfile s.csv "$::phead\n[prows 16 s]\n"]
    set l [wfile l.csv "$::phead\n[prows 10 l]\n"]
    set out [merge_pairs [file join $::wtmp m.csv] $s $l]
    set fh [open $out r]; set lines [split [string trim [read $fh]] \n]; close $fh
    list [llength $lines] [expr {[lindex $lines 0] eq $::phead}] [lindex [split [lindex $lines 1] ,] 0] [lindex [split [lindex $lines 16] ,] 0] [lindex [split [lindex $lines 17] ,] 0] [lindex [split [lindex $lines end] ,] 0]
} -result {27 1 s0 s15 l0 l9}

test merge_pairs-2 {a missing file, a row short (of s or of l), another header or a short row fails} -body {
    set s [wfile s.csv "$::phead\n[prows 16 s]\n"]
    set l [wfile l.csv "$::phead\n[prows 10 l]\n"]
    set r {}
    lappend r [catch {merge_pairs [file join $::wtmp m.csv] [file join $::wtmp none.csv] $l}]
    lappend r [catch {merge_pairs [file join $::wtmp m.csv] [wfile s15.csv "$::phead\n[prows 15 s]\n"] $l}]
    lappend r [catch {merge_pairs [file join $::wtmp m.csv] $s [wfile l2.csv "$::phead\n[prows 4 l]\n"]}]
    lappend r [catch {merge_pairs [file join $::wtmp m.csv] $s [wfile lh.csv "pair,kind\n[prows 10 l]\n"]}]
    lappend r [catch {merge_pairs [file join $::wtmp m.csv] $s [wfile lr.csv "$::phead\nl0,spacing,0\n[prows 9 l]\n"]}]
} -result {1 1 1 1 1}

# stand-in workers for pool_run: this script with DIR RESULT NAME KIND ARGS; by its name, a unit
# writes its result (ok*), exits 1 (fail*), exits 0 with no result (none*) or writes a garbled one
# (garbled*); an ok unit of kind ring writes fmon = 1e9 + its first argument (or 1e9)
set ::fake [wfile fake_worker.tcl {
lassign $argv dir res name kind a1
if {![file isdirectory $dir]} { exit 3 }
puts "note: ran $name in [file tail $dir]"
switch -glob -- $name {
    fail* { puts stderr "a failure"; exit 1 }
    none* { exit 0 }
    garbled* { set fh [open $res w]; puts $fh "fmon 1e9
vstop"; close $fh; exit 0 }
    ok* {
        set fh [open $res w]
        if {$kind eq "ring"} {
            puts $fh [list fmon [expr {1e9 + ($a1 eq {} ? 0 : $a1)}]]; puts $fh "vstop 0"
        } else { puts $fh [list lat 228.87654321] }
        puts $fh "cpu_s 1.5"; puts $fh "sim_s 2e-9"; puts $fh [list end $name]; close $fh
    }
}
exit 0
}]
proc ::fakekit {} {
    set k [file join $::wtmp kit]
    file mkdir [file join $k asap7 models osdi]
    close [open [file join $k asap7 models osdi bsimcmg.osdi] w]
    return $k
}
proc ::with_kit {script} {
    set had [info exists ::env(PDK_ROOT)]
    if {$had} { set old $::env(PDK_ROOT) }
    set ::env(PDK_ROOT) [fakekit]
    set rc [catch {uplevel 1 $script} r opts]
    if {$had} { set ::env(PDK_ROOT) $old } else { unset ::env(PDK_ROOT) }
    return -options $opts $r
}

test pool_run-1 {the units over two workers: each result, a value passed on exactly, the notes} -body {
    with_kit {
        set d [file join $::wtmp pool1]
        file delete -force $d
        lassign [pool_run $d 2 {{oklat {} lat {}} {okring0 {} ring {}} {okring1 {oklat} ring {@oklat.lat}}} \
                     [list [info nameofexecutable] $::fake]] R notes
        list [lsort [dict keys $R]] [dict get $R okring1 fmon] [dict get $R oklat lat] [llength $notes] \
            [file exists [file join $d w0 .spiceinit]] [file exists [file join $d w1 .spiceinit]]
    }
} -result {{oklat okring0 okring1} 1000000228.8765432 228.87654321 3 1 1}

test pool_run-2 {a worker that fails, leaves no result or a garbled one: pool_run fails and names it} -body {
    with_kit {
        set r {}
        foreach bad {fail1 none1 garbled1} {
            set d [file join $::wtmp pool_$bad]
            file delete -force $d
            lappend r [catch {pool_run $d 3 [list {oklat {} lat {}} [list $bad {} ring {}] {okring {oklat} ring {@oklat.lat}}] \
                                  [list [info nameofexecutable] $::fake]} m] [string match "*unit $bad*" $m]
        }
        set r
    }
} -result {1 1 1 1 1 1}

test pool_run-3 {a unit after a failed one does not start; units whose needs never come fail} -body {
    with_kit {
        set d [file join $::wtmp pool3]
        file delete -force $d
        set r [catch {pool_run $d 1 {{fail2 {} ring {}} {okring {} ring {}}} [list [info nameofexecutable] $::fake]} m]
        lappend r [file exists [file join $d w0 okring.result]]
        lappend r [catch {pool_run $d 1 {{okring {nothing} ring {}}} [list [info nameofexecutable] $::fake]} m] [string match "*never started*" $m]
    }
} -result {1 0 1 1}

test worst_row-1 {the worst row of a sample: the largest |err|, a negative one over a smaller positive, in both orders} -body {
    set head "sample,f_mon_ghz,pair,sa,sb,measurement_ps,count,reading_ps,err_ps,kind,setoff_ps,raw_err_ps"
    set a [wfile a.csv "$head\n0,0.6,ph0-ph1,0,1,32,1,32,0.5,spacing,1,0.5\n2,0.61,lane0@16-ph3,8,3,60,1,60,-1.6,lane,0,-1.6\n2,0.62,ph1-ph2,1,2,32,1,32,1.2,spacing,1,1.2\n3,0.6,ph0-ph1,0,1,32,1,32,9.9,spacing,1,9.9\n"]
    set b [wfile b.csv "$head\n2,0.62,ph1-ph2,1,2,32,1,32,1.2,spacing,1,1.2\n2,0.61,lane0@16-ph3,8,3,60,1,60,-1.6,lane,0,-1.6\n"]
    # a lane's row against one of its references (kind lane_ref) is a note, not a reading: its -3.0
    # is passed over for the mean's -1.1
    set c [wfile c.csv "$head\n2,0.61,lane0@16-ph3,8,3,60,1,60,-3.0,lane_ref,0,-3.0\n2,0.62,ph1-ph2,1,2,32,1,32,0.9,spacing,1,0.9\n2,0.61,lane0@16-mean-ph3-ph7,8,3,60,1,60,-1.1,lane,0,-1.1\n"]
    # a static reading (kind static) is a note too; a lane's edge (kind lane_edge) is a reading
    set e [wfile e.csv "$head\n2,0.61,lane0@16-static-lane,8,15,64,1,64,-2.5,static,0,-2.5\n2,0.61,lane0@16-mean-ph3-ph7,8,3,60,1,60,-1.1,lane,0,-1.1\n2,0.61,lane0@16-edge-ph3-ph7,8,3,61,1,61,1.3,lane_edge,0,1.3\n"]
    list [worst_row $a 2] [worst_row $b 2] [catch {worst_row $a 5}] [worst_row $c 2] [worst_row $e 2]
} -result {{lane0@16-ph3 0.61 -1.6} {lane0@16-ph3 0.61 -1.6} 1 {lane0@16-mean-ph3-ph7 0.61 -1.1} {lane0@16-edge-ph3-ph7 0.61 1.3}}

test worst_of-1 {the largest |err| of a kind over some samples: a negative over a smaller positive, in both orders; none fails} -body {
    set head "sample,f_mon_ghz,pair,sa,sb,measurement_ps,count,reading_ps,err_ps,kind,setoff_ps,raw_err_ps"
    set a [wfile wo_a.csv "$head\n0,0.6,ph0-ph1,0,1,32,1,32,0.5,spacing,1,0.5\n8,0.6,ph1-ph2,1,2,32,1,32,-1.6,spacing,1,-1.6\n9,0.6,ph1-ph2,1,2,32,1,32,1.2,spacing,1,1.2\n1,0.6,lane0@16-mean-ph3-ph7,8,3,60,1,60,-3.0,lane,0,-3.0\n"]
    set b [wfile wo_b.csv "$head\n9,0.6,ph1-ph2,1,2,32,1,32,1.2,spacing,1,1.2\n8,0.6,ph1-ph2,1,2,32,1,32,-1.6,spacing,1,-1.6\n"]
    set g [wfile wo_g.csv "$head\n8,0.6,ph1-ph2,1,2,32,1,32,x,spacing,1,1.2\n"]
    list [worst_of $a {8 9} spacing] [worst_of $b {8 9} spacing] [worst_of $a {0 1} spacing] [worst_of $a {0 1} lane] \
        [catch {worst_of $a {5} spacing}] [catch {worst_of $g {8} spacing}] [catch {worst_of [file join $::wtmp none.csv] {0} spacing}] \
        [catch {worst_of [wfile wo_s.csv "$head\n8,0.6,ph1-ph2,1,2,32,1,32,1.2,spacing,1\n"] {8} spacing}]
} -result {1.6 1.6 0.5 3.0 1 1 1 1}

test duty_reading-1 {the time y - yb > 0 in the window over 2m: a pulse, one across the window's start, from either level; not alternating fails} -body {
    set r {}
    # a 62.5 ps pulse in [0, 250): 31.25 ps (T/8 on the reading's scale)
    lappend r [duty_reading 0.0 0 {31.25} {93.75} 250.0 1]
    # high before the window: a fall inside it, a rise later: 40 + (250 - 200) = 90 ps high, 45
    lappend r [duty_reading 0.0 1 {-30.0 200.0} {-35.0 40.0} 250.0 1]
    # two periods, a pulse of 50 in each: 100 / 4 = 25; the edges after the window are left out
    lappend r [duty_reading 100.0 0 {120.0 370.0 620.0} {170.0 420.0 670.0} 250.0 2]
    lappend r [catch {duty_reading 0.0 1 {10.0} {20.0} 250.0 1}] [catch {duty_reading 0.0 0 {10.0 20.0} {30.0} 250.0 1}]
    lmap x $r {format %.4f $x}
} -result {31.2500 45.0000 25.0000 1.0000 1.0000}

# spacing rows of a pairs file (read_pairs_csv's dicts): the eight pairs both ways, pair k's duty
# reading its measurement D_k plus E_k (a pulse of width 2 (D_k + E_k) in [w0, w0 + 250))
proc ::duty_rows {D E {skip {}}} {
    set rows {}
    for {set k 0} {$k < 8} {incr k} {
        foreach o {0 1} {
            if {"$k$o" in $skip} continue
            set w [expr {2.0*([lindex $D $k] + [lindex $E $k] + ($o ? 0.1 : -0.1))}]
            lappend rows [dict create pair "ph$k-ph[expr {($k+1)%8}]" kind spacing sa $k sb [expr {($k+1)%8}] \
                              meas [lindex $D $k] w0 1000.0 level0 0 rises {1010.0} falls [list [expr {1010.0 + $w}]]]
        }
    }
    return $rows
}

test duty_errors-1 {each pair's duty reading, mean of both orders, against the mean of the eight: the known errors} -body {
    set D {32.25 32.75 29.25 28.75 32.25 33.75 29.25 31.75}
    set E {0.2 -0.6 0.1 0.0 0.3 0.0 0.0 0.0}
    # the mean error (0.0) comes off: each pair's own error
    set r [lmap e [duty_errors [duty_rows $D $E] 250.0 1] {format %.3f [lindex $e 1]}]
    # an error of a common 0.5 on every pair reads 0 on each
    set c [lmap e [duty_errors [duty_rows $D [lrepeat 8 0.5]] 250.0 1] {format %.3f [lindex $e 1]}]
    list $r $c [lindex [worst_pair [duty_errors [duty_rows $D $E] 250.0 1]] 0]
} -result {{0.200 -0.600 0.100 0.000 0.300 0.000 0.000 0.000} {0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000} ph1-ph2}

test duty_errors-2 {a pair read one way only, or seven pairs, fails} -body {
    set D [lrepeat 8 31.25]; set E [lrepeat 8 0.0]
    list [catch {duty_errors [duty_rows $D $E {31}] 250.0 1} m1] [string match "*both ways*" $m1] \
        [catch {duty_errors [duty_rows $D $E {70 71}] 250.0 1} m2] [string match "*7 spacing pairs*" $m2]
} -result {1 1 1 1}

test worst_pair-1 {the largest |err|, a negative over a smaller positive, in both orders} -body {
    list [worst_pair {{ph0-ph1 0.5} {ph1-ph2 -0.9} {ph2-ph3 0.7}}] [worst_pair {{ph2-ph3 0.7} {ph1-ph2 -0.9} {ph0-ph1 0.5}}] [catch {worst_pair {}}]
} -result {{ph1-ph2 -0.9} {ph1-ph2 -0.9} 1}

test circ_mean-1 {the circular mean modulo T: across the period's end, not its middle} -body {
    list [format %.3f [circ_mean {249.0 1.0 250.0 0.0} 250.0 x]] [format %.3f [circ_mean {10.0 12.0} 250.0 x]] [catch {circ_mean {} 250.0 x}]
} -result {0.000 11.000 1}

test place_lanes-1 {wider: the earlier phase advanced (a tap's falling edge LEAD before its rise), the later delayed (a rising edge); narrower the other way; lane 0 on the even phase} -body {
    set tr {}
    for {set k 0} {$k < 8} {incr k} { lappend tr [expr {$k*31.25 + 5.0}] }
    set taps {10.0 137.0 12.0 138.0}
    set r {}
    # ph1-ph2 wider: ph1 (odd, pin 9) advanced: 36.25 - 13 - 138 = -114.75 -> 135.25; ph2 (even, pin 8) delayed: 67.5 - 13 - 10 = 44.5
    lappend r [lmap x [place_lanes ph1-ph2 1 13.0 $tr $taps 250.0] {format %.2f $x}]
    # narrower: ph1 delayed: 36.25 - 13 - 12 = 11.25; ph2 advanced: 67.5 - 13 - 137 -> 167.5
    lappend r [lmap x [place_lanes ph1-ph2 -1 13.0 $tr $taps 250.0] {format %.2f $x}]
    # ph7-ph0 wider: ph7 (pin 9) advanced: 223.75 - 13 - 138 = 72.75; ph0 (pin 8) delayed: 5 - 13 - 10 -> 232
    lappend r [lmap x [place_lanes ph7-ph0 1 13.0 $tr $taps 250.0] {format %.2f $x}]
    lappend r [catch {place_lanes ph1-ph3 1 13.0 $tr $taps 250.0}] [catch {place_lanes ph1-ph2 0 13.0 $tr $taps 250.0}] \
        [catch {place_lanes ph1-ph2 1 13.0 [lrange $tr 0 6] $taps 250.0}]
} -result {{44.50 135.25} {167.50 11.25} {232.00 72.75} 1 1 1}

test deck_edges-1 {the phases' rising edges modulo T and each tap's edges less its stand-in's phase, from a wrdata file; a short file fails} -body {
    # 0 .. 1500 ps at 0.5 ps: in k rises at k T/8 + 5, falls T/2 later; tap 0 (stand-in at 50) rises at
    # 60 and falls at 187, tap 1 (stand-in at 100) rises at 112 and falls at 238 (10 ps edges)
    proc ::sq {t r f} {
        set x [expr {fmod($t - $r + 2500.0, 250.0)}]
        set h [expr {fmod($f - $r + 2500.0, 250.0)}]
        if {$x < 5} { return [expr {0.35 + 0.07*$x}] }
        if {$x < $h - 5} { return 0.7 }
        if {$x < $h + 5} { return [expr {0.35 - 0.07*($x - $h)}] }
        if {$x > 245} { return [expr {0.35 - 0.07*(250 - $x)}] }
        return 0.0
    }
    set txt ""
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i*0.5}]
        set row [list [format %.6e [expr {$t*1e-12}]]]
        for {set k 0} {$k < 8} {incr k} { lappend row [sq $t [expr {$k*31.25 + 5}] [expr {$k*31.25 + 130}]] }
        lappend row [sq $t 60.0 187.0] [sq $t 112.0 238.0] 0.0 0.0 0.0
        append txt "[join $row { }]\n"
    }
    set f [wfile de.dat $txt]
    lassign [deck_edges $f 0.7 {50.0 100.0} 300.0 250.0] tr taps
    set short [wfile de2.dat "0 0 0 0 0 0 0 0 0\n1e-12 0 0 0 0 0 0 0 0\n"]
    list [lmap x $tr {format %.2f $x}] [lmap x $taps {format %.2f $x}] [catch {deck_edges $short 0.7 {50.0 100.0} 300.0 250.0}]
} -result {{5.00 36.25 67.50 98.75 130.00 161.25 192.50 223.75} {10.00 137.00 12.00 138.00} 1}

file delete -force $::wtmp

cleanupTests
