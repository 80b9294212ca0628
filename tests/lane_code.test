# lane_code.test: tests of lib/lane_code.tcl (tcltest): a lane code's levels on the lane's pins (the
# Gray select, the legs on the segment's odd phase) and back. Known answers in even and odd
# segments and at a boundary, the one-pin-a-step property over every step of the 128 codes and
# the wrap 127 -> 0, the inverse over all codes; out-of-range and garbled input must fail.
# Run: tclsh tests/all.tcl (or tclsh tests/lane_code.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
source [file join [file dirname $::here] lib lane_code.tcl]

test lane-code-0 {code 0: segment 0, Gray 000, no leg on the odd phase} {
    lane_code::levels 0
} {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}

test lane-code-37 {code 37 = 0x25: segment 2 (Gray 011), even: legs 0..4 on the odd phase} {
    lane_code::levels 37
} {1 1 0 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0}

test lane-code-21 {code 21 = 0x15: segment 1 (Gray 001), odd: legs 5..15 on the odd phase (ph1)} {
    lane_code::levels 21
} {1 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1}

test lane-code-16 {code 16: segment 1, step 0: all 16 legs on ph1, the odd phase} {
    lane_code::levels 16
} {1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test lane-code-112 {code 112: segment 7 (Gray 100), odd: all legs on ph7} {
    lane_code::levels 112
} {0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test lane-code-steps {every one-code step changes one leg pin, and one select pin at a boundary only} {
    set bad {}
    for {set c 0} {$c < 128} {incr c} {
        set n [expr {($c + 1) % 128}]
        set a [lane_code::levels $c]; set b [lane_code::levels $n]
        set ds 0; set dt 0
        foreach x [lrange $a 0 2] y [lrange $b 0 2] { if {$x != $y} { incr ds } }
        foreach x [lrange $a 3 end] y [lrange $b 3 end] { if {$x != $y} { incr dt } }
        set want [expr {$n % 16 == 0 ? 1 : 0}]
        if {$dt != 1 || $ds != $want} { lappend bad "$c->$n: $ds select, $dt legs" }
    }
    set bad
} {}

test lane-code-inverse {code of levels gives the code back, for all 128} {
    set bad {}
    for {set c 0} {$c < 128} {incr c} { if {[lane_code::code [lane_code::levels $c]] != $c} { lappend bad $c } }
    set bad
} {}

test lane-code-range {a code out of range fails} -body {
    lane_code::levels 128
} -returnCodes error -match glob -result {lane_code::levels: not a code*}

test lane-code-garbled {a garbled code fails} -body {
    lane_code::levels 3x
} -returnCodes error -match glob -result {lane_code::levels: not a code*}

test lane-code-not-therm {legs that are not a thermometer fail} -body {
    lane_code::code {0 0 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0}
} -returnCodes error -match glob -result {*not a thermometer*}

test lane-code-short {too few levels fail} -body {
    lane_code::code {0 0 0}
} -returnCodes error -match glob -result {*19 levels needed*}

test latch_ic-1 {the latches' start state on the named instance: 57 nodes, the code's levels} -body {
    set l [lane_code::latch_ic xdut 0 0.7]
    set n [llength [regexp -all -inline {v\(xdut\.[^)]+\)=} $l]]
    list $n [string match ".ic *" $l] [regexp {v\(xdut\.qb0\)=([0-9.]+)} $l -> qb0] [expr {$qb0 + 0}] \
        [regexp -all {xlane} $l]
} -result [list 57 1 1 [expr {(1 - [lindex [lane_code::levels 0] 3]) * 0.7}] 0]

test latch_ic-2 {a code out of range fails} -body {
    lane_code::latch_ic xdut 128 0.7
} -returnCodes error -match glob -result {*not a code 0..127*}

test dcc_ic-1 {pi_out's duty-cycle loop start state: thirteen nodes under xout, the filters at vdd/2, vc and gp on their line in vdd, the rest at their fractions of vdd} -body {
    set l [lane_code::dcc_ic xdut 0.7]
    set n [llength [regexp -all -inline {v\(xdut\.xout\.[^)]+\)=} $l]]
    foreach nd {da2 vc gp gn dm so} { regexp "v\\(xdut\\.xout\\.$nd\\)=(\[0-9.\]+)" $l -> ic($nd) }
    list $n [string match ".ic *" $l] [format %.4f $ic(da2)] $ic(vc) $ic(gp) $ic(gn) $ic(dm) $ic(so)
} -result {13 1 0.3500 0.5045 0.5045 0.5215 0.4200 0.6580}

test dcc_ic-2 {a supply that is not a number fails} -body {
    lane_code::dcc_ic xdut vdd
} -returnCodes error -match glob -result {*not a supply*}

cleanupTests
