# pi_mc.test: tests of the arithmetic of benches/pi_mc.tcl (tcltest): the unwrapped codes, INL with
# the minimax offset, DNL with the wrap step 127 -> 0, the unwrap of phases taken modulo a period,
# the worst of several samples, the edge search and the latency chain. Known answers tight enough to
# catch a factor-2 wrong LSB, a swapped sign or a mean taken for the minimax offset; unequal samples
# in both orders; garbled or missing inputs, which must raise an error.
# Run: tclsh tests/all.tcl (or tclsh tests/pi_mc.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
set ::pi_mc_no_main 1
source [file join $::root benches pi_mc.tcl]

namespace eval ::pt {
    variable T 250e-12
    variable lsb [expr {250e-12 / 128.0}]
    # the 129 windows of the bench: codes 0..127, then 0 again
    proc codes {} { set c {}; for {set k 0} {$k < 128} {incr k} { lappend c $k }; lappend c 0; return $c }
    # phases lat + u lsb + err(u) (err: a dict unit -> error in LSB), taken modulo T when wrap is 1
    proc phases {units err {lat 235e-12} {wrap 1}} {
        variable T
        variable lsb
        lmap u $units {
            set e [expr {[dict exists $err $u] ? [dict get $err $u] : 0.0}]
            set p [expr {$lat + ($u + $e) * $lsb}]
            expr {$wrap ? fmod($p, $T) : $p}
        }
    }
    proc near {x want tol} {
        if {![string is double -strict $x]} { return "not a number: $x" }
        if {abs($x - $want) <= $tol} { return ok }
        return "got $x, expected $want +- $tol"
    }
}

# ---- unwrap_codes
test unwrap-1 {0..127 then 0: the last is 128, one step forward} -body {
    set u [pi_mc::unwrap_codes [pt::codes]]
    list [llength $u] [lindex $u 0] [lindex $u 127] [lindex $u 128]
} -result {129 0 127 128}

test unwrap-2 {the short way round: 8 -> 120 is -16, 120 -> 8 is +16} -body {
    pi_mc::unwrap_codes {0 8 120 8 0}
} -result {0 8 -8 8 0}

test unwrap-4 {down across the wrap: 0 -> 127 is -1; a step of exactly 64 counts +64 either way} -body {
    list [pi_mc::unwrap_codes {3 2 1 0 127 126}] [pi_mc::unwrap_codes {0 64 0}] [pi_mc::unwrap_codes {127 0 1}]
} -result {{3 2 1 0 -1 -2} {0 64 128} {127 128 129}}

test unwrap-3 {a code out of range, a non-integer or a single code fails} -body {
    lmap c {{0 128} {0 -1} {0 x} {0 1.5} {5} {}} { catch {pi_mc::unwrap_codes $c} }
} -result {1 1 1 1 1 1}

# ---- linearity: INL, DNL, offset
test lin-1 {a straight line: INL and DNL zero, the phases taken modulo T} -body {
    set u [pi_mc::unwrap_codes [pt::codes]]
    set r [pi_mc::linearity $pt::T $u [pt::phases $u {}] 128]
    list [pt::near [dict get $r inl] 0 1e-18] [pt::near [dict get $r dnl] 0 1e-6]
} -result {ok ok}

test lin-2 {one code bumped by +0.5 LSB: INL 0.25 LSB at it, DNL +0.5 into it and -0.5 out of it} -body {
    set u [pi_mc::unwrap_codes [pt::codes]]
    set r [pi_mc::linearity $pt::T $u [pt::phases $u {40 0.5}] 128]
    list [pt::near [dict get $r inl] [expr {0.25 * $pt::lsb}] 1e-17] \
        [pt::near [lindex [dict get $r inls] 40] [expr {0.25 * $pt::lsb}] 1e-17] \
        [pt::near [lindex [dict get $r inls] 0] [expr {-0.25 * $pt::lsb}] 1e-17] \
        [pt::near [dict get $r dnl] 0.5 1e-6] \
        [pt::near [lindex [dict get $r dnls] 39] 0.5 1e-6] \
        [pt::near [lindex [dict get $r dnls] 40] -0.5 1e-6] \
        [dict get $r inl_at] [dict get $r dnl_at]
} -result {ok ok ok ok ok ok 40 39}

test lin-3 {the minimax offset, not the mean: +1.2 and -0.4 LSB give 0.8 LSB of INL} -body {
    set u [pi_mc::unwrap_codes [pt::codes]]
    set r [pi_mc::linearity $pt::T $u [pt::phases $u {10 1.2 90 -0.4}] 128]
    list [pt::near [dict get $r inl] [expr {0.8 * $pt::lsb}] 1e-17] \
        [pt::near [dict get $r offset] [expr {235e-12 + 0.4 * $pt::lsb}] 1e-17] \
        [pt::near [dict get $r dnl] 1.2 1e-6]
} -result {ok ok ok}

test lin-4 {the wrap step 127 -> 0 counts: it is the largest here (0.7 LSB), the others at most 0.4} -body {
    set u [pi_mc::unwrap_codes [pt::codes]]
    set r [pi_mc::linearity $pt::T $u [pt::phases $u {126 -0.3 127 -0.7}] 128]
    list [pt::near [dict get $r dnl] 0.7 1e-6] [dict get $r dnl_at] [llength [dict get $r dnls]] \
        [pt::near [lindex [dict get $r dnls] 126] -0.4 1e-6]
} -result {ok 127 128 ok}

test lin-5 {the repeat of code 0 after 127 counts in the DNL only, not in the INL} -body {
    set u [pi_mc::unwrap_codes [pt::codes]]
    # the window of the repeat (unit 128) is 3 LSB off: its step is off by 3, the INL unmoved
    set r [pi_mc::linearity $pt::T $u [pt::phases $u {128 3.0}] 128]
    list [pt::near [dict get $r inl] 0 1e-18] [pt::near [dict get $r dnl] 3.0 1e-6]
} -result {ok ok}

test lin-6 {unwrap: the same answer whether the phases are modulo T, whole, or some a period off} -body {
    set u [pi_mc::unwrap_codes [pt::codes]]
    set err {3 0.6 77 -0.9}
    set a [pi_mc::linearity $pt::T $u [pt::phases $u $err 235e-12 1] 128]
    set b [pi_mc::linearity $pt::T $u [pt::phases $u $err 235e-12 0] 128]
    set ph [pt::phases $u $err 235e-12 1]
    lset ph 50 [expr {[lindex $ph 50] + $pt::T}]
    lset ph 51 [expr {[lindex $ph 51] - $pt::T}]
    set c [pi_mc::linearity $pt::T $u $ph 128]
    list [pt::near [dict get $a inl] [dict get $b inl] 1e-18] [pt::near [dict get $a inl] [dict get $c inl] 1e-18] \
        [pt::near [dict get $a dnl] [dict get $c dnl] 1e-6] [pt::near [dict get $a dnl] 0.9 1e-6]
} -result {ok ok ok ok}

test lin-7 {a factor-2 wrong LSB is caught: a line of slope T/64 a code reads 1 LSB of DNL a step} -body {
    set u [pi_mc::unwrap_codes [pt::codes]]
    set ph [lmap x $u { expr {fmod(235e-12 + 2 * $x * $pt::lsb, $pt::T)} }]
    set r [pi_mc::linearity $pt::T $u $ph 128]
    # the slope 2 LSB a code: every step reads +1 LSB (the wrap one included)
    list [pt::near [lindex [dict get $r dnls] 5] 1.0 1e-6] [pt::near [dict get $r dnl] 1.0 1e-6]
} -result {ok ok}

test lin-8 {steps of 8 codes: the DNL of a step is its error over 8 LSB} -body {
    set c {0 8 16 24 0}
    set u [pi_mc::unwrap_codes $c]
    set r [pi_mc::linearity $pt::T $u [pt::phases $u {16 2.0}] 4]
    list [pt::near [lindex [dict get $r dnls] 1] 0.25 1e-6] [pt::near [lindex [dict get $r dnls] 2] -0.25 1e-6]
} -result {ok ok}

test lin-9 {garbled or missing input fails} -body {
    set u {0 1 2}
    list [catch {pi_mc::linearity $pt::T $u {1e-12 2e-12}}] \
        [catch {pi_mc::linearity $pt::T $u {1e-12 abc 3e-12}}] \
        [catch {pi_mc::linearity $pt::T $u {1e-12 nan 3e-12}}] \
        [catch {pi_mc::linearity 0 $u {1e-12 2e-12 3e-12}}] \
        [catch {pi_mc::linearity $pt::T {0} {1e-12}}] \
        [catch {pi_mc::linearity $pt::T {0 1 1} {1e-12 2e-12 3e-12}}] \
        [catch {pi_mc::linearity $pt::T $u {1e-12 2e-12 3e-12} 4}] \
        [catch {pi_mc::linearity $pt::T $u {}}]
} -result {1 1 1 1 1 1 1 1}

# ---- worst
test worst-1 {the worst INL and DNL of unequal samples, in both orders, each with its sample} -body {
    set a {{1 1.0e-12 0.30} {2 2.5e-12 0.10} {3 0.5e-12 0.20}}
    set b [lreverse $a]
    set ra [pi_mc::worst $a]
    set rb [pi_mc::worst $b]
    list [dict get $ra inl] [dict get $ra inl_sample] [dict get $ra dnl] [dict get $ra dnl_sample] \
        [dict get $rb inl] [dict get $rb inl_sample] [dict get $rb dnl] [dict get $rb dnl_sample]
} -result {2.5e-12 2 0.30 1 2.5e-12 2 0.30 1}

test worst-2 {no samples, a short row or a non-number fails} -body {
    list [catch {pi_mc::worst {}}] [catch {pi_mc::worst {{1 2e-12}}}] [catch {pi_mc::worst {{1 abc 0.1}}}] \
        [catch {pi_mc::worst {{1 1e-12 -0.1}}}]
} -result {1 1 1 1}

# ---- nearest_edges
test edges-1 {the edge nearest each expected time; one too far away fails} -body {
    set e {1.0e-9 1.25e-9 1.5e-9 1.75e-9}
    list [pi_mc::nearest_edges $e {1.26e-9 1.49e-9} 20e-12 out] \
        [catch {pi_mc::nearest_edges $e {1.26e-9 1.62e-9} 20e-12 out} m] [string match "*window 1*" $m] \
        [catch {pi_mc::nearest_edges {} {1e-9} 20e-12 out}]
} -result {{1.25e-9 1.5e-9} 1 1 1}

# ---- chain_latency
test chain-1 {a chain of shifted waves: the sum of the stage delays, and the direction of the last} -body {
    # 4 GHz; stage 1 a sine delayed 20 ps, stage 2 delayed 50 ps in all, out a sine about 0.35 V
    # delayed 80 ps in all and inverted (so out falls first after a rising start)
    set t {}; for {set k 0} {$k <= 2000} {incr k} { lappend t [expr {$k * 0.5e-12}] }
    set w [expr {2 * acos(-1) * 4e9}]
    set s1 [lmap x $t { expr {sin($w * ($x - 20e-12))} }]
    set s2 [lmap x $t { expr {sin($w * ($x - 50e-12))} }]
    set o  [lmap x $t { expr {0.35 - 0.3 * sin($w * ($x - 80e-12))} }]
    lassign [pi_mc::chain_latency $t 250e-12 [list $s1 $s2] $o 0.35] lat st dir
    list [pt::near $lat 80e-12 0.05e-12] [pt::near [lindex $st 0] 20e-12 0.05e-12] $dir
} -result {ok ok fall}

test chain-2 {a stage that never crosses fails} -body {
    set t {0 1e-12 2e-12 3e-12}
    catch {pi_mc::chain_latency $t 0.5e-12 [list {1 1 1 1}] {0 0 1 1} 0.5}
} -result 1

# ---- schedule: the first code of each segment held two windows
test sched-1 {0..127 then 0: 146 windows; static reads the second window of 0, 15, 16, 31, ..., step the first} -body {
    set d [pi_mc::schedule [pt::codes]]
    set w [dict get $d wcodes]; set st [dict get $d static]; set sp [dict get $d step]
    list [llength $w] [lrange $w 0 3] [lrange $w 16 19] [llength $st] [lrange $st 0 2] [lrange $sp 0 2] \
        [lindex $st 16] [lindex $sp 16] [lindex $st 15] [lindex $sp 15] [lindex $st end] [lindex $sp end] [lindex $w end]
} -result {146 {0 0 1 2} {15 15 16 16} 129 {1 2 3} {0 2 3} 19 18 17 16 145 144 0}

test sched-2 {codes out of order: only the multiples of 16 are held; garbled or short input fails} -body {
    list [dict get [pi_mc::schedule {17 32 5}] wcodes] [dict get [pi_mc::schedule {17 32 5}] static] \
        [catch {pi_mc::schedule {0}}] [catch {pi_mc::schedule {0 128}}] [catch {pi_mc::schedule {0 x}}] [catch {pi_mc::schedule {}}]
} -result {{17 32 32 5} {0 2 3} 1 1 1 1}

# ---- static and once-a-cycle figures from the same run: a boundary code late only in its first window
test sched-3 {code 16 reads 2.6 ps late in its first window only: static DNL 0, once a cycle +1.33 into it and -1.33 out} -body {
    set d [pi_mc::schedule [pt::codes]]
    set w [dict get $d wcodes]
    set wu [pi_mc::unwrap_codes $w]
    set ph [pt::phases $wu {}]
    # the first window of code 16 (window 18) 2.6 ps late
    lset ph 18 [expr {[lindex $ph 18] + 2.6e-12}]
    set su [pi_mc::unwrap_codes [lmap i [dict get $d static] {lindex $w $i}]]
    set r [pi_mc::linearity $pt::T $su [lmap i [dict get $d static] {lindex $ph $i}] 128]
    set q [pi_mc::linearity $pt::T $su [lmap i [dict get $d step] {lindex $ph $i}] 128]
    list [pt::near [dict get $r dnl] 0 1e-6] [pt::near [lindex [dict get $q dnls] 15] [expr {2.6 / ($pt::lsb * 1e12)}] 1e-3] \
        [pt::near [lindex [dict get $q dnls] 16] [expr {-2.6 / ($pt::lsb * 1e12)}] 1e-3] [dict get $q dnl_at] \
        [pt::near [dict get $q inl] 1.3e-12 1e-15]
} -result {ok ok ok 15 ok}

# ---- both ways: the down ramp, its DNL's sign, the worse direction
test down-1 {both_ways: 257 codes, the up part 0..128 and the down part 128..256; 290 windows} -body {
    lassign [pi_mc::both_ways] c p
    set d [pi_mc::schedule $c]
    list [llength $c] [lrange $c 126 130] [lindex $c end] $p [llength [dict get $d wcodes]] [llength [dict get $d static]]
} -result {257 {126 127 0 127 126} 0 {{0 128 128 up} {128 256 128 down}} 290 257}

test down-2 {a code 0.5 LSB late: DNL +0.5 into it and -0.5 out of it going up, -0.5 into and +0.5 out going down} -body {
    lassign [pi_mc::both_ways] c p
    set up [lrange $c 0 128]; set dn [lrange $c 128 256]
    set uu [pi_mc::unwrap_codes $up]; set ud [pi_mc::unwrap_codes $dn]
    # code 40 is unit 40 going up and unit 40 - 128 = -88 going down (from 0 = 128 counted as 0)
    set ru [pi_mc::linearity $pt::T $uu [pt::phases $uu {40 0.5}] 128]
    set rd [pi_mc::linearity $pt::T $ud [pt::phases $ud {-88 0.5}] 128]
    set ku [lsearch $uu 40]; set kd [lsearch $ud -88]
    list [lindex $dn $kd] [pt::near [lindex [dict get $ru dnls] $ku-1] 0.5 1e-6] [pt::near [lindex [dict get $ru dnls] $ku] -0.5 1e-6] \
        [pt::near [lindex [dict get $rd dnls] $kd-1] -0.5 1e-6] [pt::near [lindex [dict get $rd dnls] $kd] 0.5 1e-6] \
        [pt::near [dict get $rd inl] [expr {0.25 * $pt::lsb}] 1e-18] [pt::near [dict get $rd dnl] 0.5 1e-6]
} -result {40 ok ok ok ok ok ok}

test down-3 {a down step 1.5 LSB large (a boundary crossed late) reads DNL +0.5, as the same step up} -body {
    set ud [pi_mc::unwrap_codes {17 16 15 14}]
    set ph [pt::phases $ud {15 -0.5 14 -0.5}]
    set r [pi_mc::linearity $pt::T $ud $ph 4]
    list [pt::near [lindex [dict get $r dnls] 1] 0.5 1e-6] [pt::near [lindex [dict get $r dnls] 0] 0 1e-6] [dict get $r dnl_at]
} -result {ok ok 1}

test worse-1 {the worse direction, unequal in both orders; garbled rows fail} -body {
    set a [pi_mc::worse_dir {{up 1.2e-12 0.4} {down 1.5e-12 0.3}}]
    set b [pi_mc::worse_dir {{down 1.5e-12 0.3} {up 1.2e-12 0.4}}]
    list [dict get $a inl_dir] [dict get $a dnl_dir] [dict get $b inl_dir] [dict get $b dnl_dir] [dict get $a inl] [dict get $b dnl] \
        [catch {pi_mc::worse_dir {}}] [catch {pi_mc::worse_dir {{up 1e-12}}}] [catch {pi_mc::worse_dir {{up x 0.1}}}] [catch {pi_mc::worse_dir {{up 1e-12 -0.1}}}]
} -result {down up down up 1.5e-12 0.4 1 1 1 1}

# ---- windows: one rising edge each, high pulse at least 0.4 T
namespace eval ::pt {
    # a clock of period T from t0: rises at t0 + k T + d(k), each high for h(k)
    proc clk {t0 n {d {}} {h {}}} {
        variable T
        set r {}; set f {}
        for {set k 0} {$k < $n} {incr k} {
            set dk [expr {[dict exists $d $k] ? [dict get $d $k] : 0.0}]
            set hk [expr {[dict exists $h $k] ? [dict get $h $k] : $T / 2}]
            lappend r [expr {$t0 + $k * $T + $dk}]
            lappend f [expr {$t0 + $k * $T + $dk + $hk}]
        }
        return [list $r $f]
    }
    proc centres {t0 n} { variable T; set c {}; for {set k 0} {$k < $n} {incr k} { lappend c [expr {$t0 + $k * $T + 20e-12}] }; return $c }
}
test win-1 {a clean clock: each window's rise and its high pulse} -body {
    lassign [pt::clk 1e-9 4 {2 3e-12} {1 110e-12}] r f
    set w [pi_mc::windows $r $f [pt::centres 1e-9 4] $pt::T 100e-12]
    list [llength $w] [pt::near [lindex $w 2 0] [expr {1e-9 + 2 * $pt::T + 3e-12}] 1e-18] [pt::near [lindex $w 1 1] 110e-12 1e-18] \
        [pt::near [lindex $w 0 1] 125e-12 1e-18]
} -result {4 ok ok ok}

test win-2 {a high pulse of 0.39 T fails, 0.41 T passes (either window)} -body {
    set out {}
    foreach k {0 3} {
        foreach hh {97.5e-12 102.5e-12} {
            lassign [pt::clk 1e-9 4 {} [dict create $k $hh]] r f
            lappend out [catch {pi_mc::windows $r $f [pt::centres 1e-9 4] $pt::T 100e-12} m] [regexp "window $k: high pulse" $m]
        }
    }
    set out
} -result {1 1 0 0 1 1 0 0}

test win-3 {a missing edge, a second rise in a window, or no fall after the last rise fails with its window} -body {
    lassign [pt::clk 1e-9 4] r f
    set c [pt::centres 1e-9 4]
    set a [catch {pi_mc::windows [lreplace $r 2 2] [lreplace $f 2 2] $c $pt::T 100e-12} m1]
    set r2 [lsort -real [concat $r [expr {1e-9 + $pt::T + 60e-12}]]]
    set f2 [lsort -real [concat $f [expr {1e-9 + $pt::T + 40e-12}]]]
    set b [catch {pi_mc::windows $r2 $f2 $c $pt::T 10e-12} m2]
    set e [catch {pi_mc::windows $r [lrange $f 0 end-1] $c $pt::T 100e-12} m3]
    list $a [string match "*window 2: 0 rising*" $m1] $b [string match "*window 1: 2 rising*" $m2] $e [string match "*window 3: no falling*" $m3]
} -result {1 1 1 1 1 1}

test win-5 {a low pulse of 0.39 T before a window's rise fails with its window, 0.41 T passes; the first window reads none} -body {
    set out {}
    foreach lo {97.5e-12 102.5e-12} {
        # window 2 rises early so that the low pulse before it is lo
        lassign [pt::clk 1e-9 4 [dict create 2 [expr {$lo - 125e-12}]]] r f
        lappend out [catch {pi_mc::windows $r $f [pt::centres 1e-9 4] $pt::T 100e-12} m] [regexp {window 2: low pulse} $m]
    }
    lassign [pt::clk 1e-9 3] r f
    set w [pi_mc::windows $r $f [pt::centres 1e-9 3] $pt::T 100e-12]
    lappend out [lindex $w 0 2] [pt::near [lindex $w 1 2] 125e-12 1e-18]
    # no fall before a later window's rise (the first fall missing) fails
    lappend out [catch {pi_mc::windows $r [lrange $f 1 end] [pt::centres 1e-9 3] $pt::T 100e-12} m] [regexp {window 1: no falling edge of out before} $m]
} -result {1 1 0 0 {} ok 1 1}

test pulses-1 {the least high and low pulses ending in a span: a runt of 40 ps high and one of 20 ps low, each found; none outside} -body {
    # rises/falls: a clock of 125 ps halves, then a 40 ps high runt and a 20 ps low one
    set r {0 250e-12 500e-12 560e-12}
    set f {125e-12 375e-12 540e-12 685e-12}
    lassign [pi_mc::pulses_in $r $f 0 1e-9] h l
    lassign [pi_mc::pulses_in $r $f 0 400e-12] h2 l2
    list [pt::near $h 40e-12 1e-18] [pt::near $l 20e-12 1e-18] [pt::near $h2 125e-12 1e-18] [pt::near $l2 125e-12 1e-18] \
        [pi_mc::pulses_in $r $f 2e-9 3e-9] [catch {pi_mc::pulses_in {0 x} $f 0 1}]
} -result {ok ok ok ok {{} {}} 1}

test win-4 {garbled input fails} -body {
    lassign [pt::clk 1e-9 2] r f
    set c [pt::centres 1e-9 2]
    list [catch {pi_mc::windows $r $f {} $pt::T 1e-12}] [catch {pi_mc::windows {1e-9 x} $f $c $pt::T 1e-12}] \
        [catch {pi_mc::windows $r $f $c 0 1e-12}] [catch {pi_mc::windows $r $f $c $pt::T -1}] [catch {pi_mc::windows "\{" $f $c $pt::T 1e-12}]
} -result {1 1 1 1 1}

# ---- one sample's figures from its waveforms (pi_mc::measure_sample), on the schedule the bench
# runs under signoff: both ways, the held boundary codes, the logic's pace; out's edges placed at
# known phases on ideal ramps
namespace eval ::pt {
    # the bench's windows: {w wcodes}, w the dict measure_sample takes (t0 the first ph0 edge,
    # lat the latency; jumps, raw jump codes after the logic's pace)
    proc sched {t0 lat {jumps {}}} {
        variable T
        lassign [pi_mc::both_ways] codes parts
        set pl [pi_mc::plan $codes [pi_mc::slew_tail] $jumps $T $t0 0.0 $lat -190e-12]
        set st [dict get $pl sch static]
        set wc [dict get $pl wcodes]
        return [dict create T $T lvl 0.35 minhigh [expr {0.4 * $T}] units [dict get $pl units] tph [dict get $pl tph] \
                    te [dict get $pl te] njump [dict get $pl njump] tstop [dict get $pl tstop] wcodes $wc \
                    scodes [lmap i $st {lindex $wc $i}] st $st sp [dict get $pl sch step] parts $parts \
                    slew_at [dict get $pl slew_at]]
    }
    # a square wave's corner points: rising at each of RISES, high for HIGH (a list, or one value),
    # 2 ps edges from 0 to 0.7 V
    proc square {rises high} {
        set pts {{0.0 0.0}}
        set k 0
        foreach r $rises {
            set h [expr {[llength $high] > 1 ? [lindex $high $k] : $high}]
            lappend pts [list [expr {$r - 1e-12}] 0.0] [list [expr {$r + 1e-12}] 0.7] \
                [list [expr {$r + $h - 1e-12}] 0.7] [list [expr {$r + $h + 1e-12}] 0.0]
            incr k
        }
        return $pts
    }
    # two piecewise-linear waves on the union of their corners: {t a b}
    proc merge2 {pa pb tend} {
        lappend pa [list $tend [lindex $pa end 1]]; lappend pb [list $tend [lindex $pb end 1]]
        set ts [lsort -real -unique [concat [lmap x $pa {lindex $x 0}] [lmap x $pb {lindex $x 0}]]]
        set out {}
        foreach p [list $pa $pb] {
            set v {}; set i 0; set n [llength $p]
            foreach t $ts {
                while {$i < $n - 2 && [lindex $p $i+1 0] <= $t} { incr i }
                lassign [lindex $p $i] t1 v1; lassign [lindex $p $i+1] t2 v2
                lappend v [expr {$t2 > $t1 ? $v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1) : $v2}]
            }
            lappend out $v
        }
        return [list $ts {*}$out]
    }
    # the waves of a sample whose out edge in window k is off by err(k) LSB (a dict); drop: windows
    # with no rising edge of out (held high through them)
    proc waves {w err {drop {}}} {
        variable T
        set rises {}; set highs {}
        set k 0
        foreach e [dict get $w te] {
            set d [expr {[dict exists $err $k] ? [dict get $err $k] : 0.0}]
            if {$k in $drop} {
                lset highs end [expr {[lindex $highs end] + $T}]
            } else { lappend rises [expr {$e + $d * $T / 128.0}]; lappend highs [expr {$T / 2}] }
            incr k
        }
        merge2 [square [dict get $w tph] [expr {$T / 2}]] [square $rises $highs] [dict get $w tstop]
    }
    # the first window of code c in the part dir (up: from the start; down: after the up part's end)
    proc win_of {w c dir {which static}} {
        set parts [dict get $w parts]
        set pt [lindex $parts [expr {$dir eq "up" ? 0 : 1}]]
        lassign $pt i0 i1
        set sc [dict get $w scodes]
        for {set i $i0} {$i <= $i1} {incr i} { if {[lindex $sc $i] == $c} { return [lindex [dict get $w [expr {$which eq "static" ? "st" : "sp"}]] $i] } }
        error "no code $c in $dir"
    }
}
test sample-1 {a straight lane: latency read, INL and DNL about zero both ways, the phases T apart less a code} -body {
    set w [pt::sched 2e-9 235e-12]
    lassign [pt::waves $w {}] tv vp vo
    set m [pi_mc::measure_sample $tv $vo $vp $w]
    set ws [dict get $m worse]
    list [pt::near [dict get $m lat] 235e-12 1e-15] [expr {[dict get $ws inl] < 1e-15}] [expr {[dict get $ws dnl] < 1e-3}] \
        [llength [dict get $m ph]] [dict get $w njump] [expr {[dict get $m slew] < 1e-3}] [dict get $m jump] \
        [expr {[dict get $m lagmax] < 1e-15}]
} -result {ok 1 1 314 314 1 {{} {}} 1}

test sample-2 {a code late by 0.5 LSB going up, another by 0.8 LSB going down: each direction's own, the worse down; the other order picks up} -body {
    set out {}
    foreach {eu ed} {0.5 0.8 0.8 0.5} {
        set w [pt::sched 2e-9 235e-12]
        set err [dict create [pt::win_of $w 40 up] $eu [pt::win_of $w 90 down] $ed]
        lassign [pt::waves $w $err] tv vp vo
        set m [pi_mc::measure_sample $tv $vo $vp $w]
        set d [dict get $m dirs]
        set lsb [expr {$pt::T / 128}]
        foreach x $d {
            lappend out [dict get $x dn] [pt::near [expr {[dict get $x r inl] / $lsb}] [expr {[dict get $x dn] eq "up" ? $eu / 2 : $ed / 2}] 1e-3] \
                [pt::near [dict get $x r dnl] [expr {[dict get $x dn] eq "up" ? $eu : $ed}] 1e-3]
        }
        lappend out [dict get $m worse inl_dir] [dict get $m worse dnl_dir]
    }
    set out
} -result {up ok ok down ok ok down down up ok ok down ok ok up up}

test sample-3 {a boundary code late by 0.6 LSB in its first window only: the static rows read nothing, once a cycle +0.6 LSB into it and -0.6 out} -body {
    set w [pt::sched 2e-9 235e-12]
    set k [pt::win_of $w 32 up step]
    set err [dict create $k 0.6]
    lassign [pt::waves $w $err] tv vp vo
    set m [pi_mc::measure_sample $tv $vo $vp $w]
    set up [lindex [dict get $m dirs] 0]
    set i [lsearch -exact [dict get $up pc] 31]
    list [expr {$k + 1 == [pt::win_of $w 32 up]}] [expr {[dict get $up r dnl] < 1e-3}] [pt::near [dict get $up q dnl] 0.6 1e-3] \
        [pt::near [lindex [dict get $up q dnls] $i] 0.6 1e-3] [pt::near [lindex [dict get $up q dnls] $i+1] -0.6 1e-3]
} -result {1 1 ok ok ok}

test sample-4 {the logic's pace: 127 held 8 windows 0.3 LSB late reads 0.3 LSB; a raw jump after it reads its pulses and no phase} -body {
    set w [pt::sched 2e-9 235e-12 {64}]
    set sa [dict get $w slew_at]
    set err [dict create [lindex $sa 1] 0.3]
    lassign [pt::waves $w $err] tv vp vo
    set m [pi_mc::measure_sample $tv $vo $vp $w]
    lassign [dict get $m jump] h l
    list [pt::near [dict get $m slew] 0.3 1e-3] [llength [dict get $m ph]] [pt::near $h 125e-12 1e-15] [expr {$l ne {}}]
} -result {ok 314 ok 1}

test sample-5 {a missing edge fails with the schedule's window; a missing edge in window 1 names window 1; no ph0 edge fails} -body {
    set w [pt::sched 2e-9 235e-12]
    lassign [pt::waves $w {} {200}] tv vp vo
    set a [catch {pi_mc::measure_sample $tv $vo $vp $w} m1 o1]
    lassign [pt::waves $w {} {1}] tv vp vo
    set b [catch {pi_mc::measure_sample $tv $vo $vp $w} m2 o2]
    set c [catch {pi_mc::measure_sample $tv $vo [lrepeat [llength $vp] 0.0] $w} m3 o3]
    list $a [dict get $o1 -errorcode] $b [dict get $o2 -errorcode] $c [expr {[lrange [dict get $o3 -errorcode] 0 1] ne {PI_MC WINDOW}}]
} -result {1 {PI_MC WINDOW 200} 1 {PI_MC WINDOW 1} 1 1}

# ---- the phase sources' shape
test src-1 {the source factor gives 17 mV/ps at vdd/2 (0.7 V, 4 GHz); a slope a sine exceeds fails} -body {
    set a [pi_mc::src_a 0.7 250e-12]
    set sl [expr {0.35 * $a * 2 * acos(-1) / 250e-12 / tanh($a)}]
    set old $pi_mc::srcslope
    set pi_mc::srcslope 5e9
    set f [catch {pi_mc::src_a 0.7 250e-12}]
    set pi_mc::srcslope $old
    list [pt::near $sl 17e9 1e6] [expr {$a > 1.5 && $a < 2.2}] $f
} -result {ok 1 1}

# ---- a run's files (run_pool's .rc, .log, .cpu)
test read_run-1 {a run that ended: its log and its CPU seconds (user + system, not one of them); a non-zero exit, no exit code, a short run or an unparsed CPU time fails} -body {
    set d [file join [tcltest::temporaryDirectory] pi_read_run]
    file delete -force $d; file mkdir $d
    proc w {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
    w $d/a.rc "0\n"; w $d/a.log "x\ntran_end = 4.2e-08\n"; w $d/a.cpu "0m0.010s 0m0.000s\n1m2.500s 0m1.500s\n"
    set old $bench::cpu_s
    lassign [pi_mc::read_run $d a 4.2e-8 pi_mc "sample 1"] text cpu
    set r [list [string match "*tran_end*" $text] $cpu [expr {$bench::cpu_s - $old}]]
    w $d/b.rc "1\n"; w $d/b.log "tran_end = 4.2e-08\n"; w $d/b.cpu "0m0s 0m0s\n0m1.0s 0m0.0s\n"
    lappend r [catch {pi_mc::read_run $d b 4.2e-8 pi_mc "sample 2"} m] [string match "*exited 1 on sample 2*" $m]
    lappend r [catch {pi_mc::read_run $d none 4.2e-8 pi_mc x}]
    w $d/c.rc "0\n"; w $d/c.log "tran_end = 2.0e-08\n"; w $d/c.cpu "0m0s 0m0s\n0m1.0s 0m0.0s\n"
    lappend r [catch {pi_mc::read_run $d c 4.2e-8 pi_mc x}]
    w $d/e.rc "0\n"; w $d/e.log "tran_end = 4.2e-08\n"; w $d/e.cpu "garbled\n"
    lappend r [catch {pi_mc::read_run $d e 4.2e-8 pi_mc x}]
    file delete -force $d
    set r
} -result {1 64.0 64.0 1 1 1 1 1}

cleanupTests
