# loop.test: tests of what the loop bench (benches/loop.tcl) adds to its band search and its step
# (tcltest): lib/measure.tcl's whole_count (a trial's whole count) and step_delay (the reference's
# delay for the step aimed at), and the bench's own script of model/search.py's search (search_py,
# taken from benches/loop.tcl's text and run as the bench runs it, with the project's .venv).
# Run: tclsh tests/all.tcl (or tclsh tests/loop.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
source [file join $::root lib measure.tcl]

proc ::wc {args} {
    set d [measure::whole_count {*}$args]
    list [format %.4f [dict get $d x]] [dict get $d lo] [dict get $d hi] [dict get $d n]
}

test whole_count-1 {x = m f / (n fref), floor and ceil, the nearer of the two} -body {
    list [wc 3.9082e9 500e6 64 8] [wc 4.2312e9 500e6 64 8] [wc 3.580617e9 500e6 64 8]
} -result {{62.5312 62 63 63} {67.6992 67 68 68} {57.2899 57 58 57}}

test whole_count-2 {a whole x gives one count; a factor of 2 in f or in the divider shows} -body {
    list [wc 4.0e9 500e6 64 8] [wc 8.0e9 500e6 64 8] [wc 4.0e9 500e6 64 4] [wc 4.0e9 500e6 32 8]
} -result {{64.0000 64 64 64} {128.0000 128 128 128} {128.0000 128 128 128} {32.0000 32 32 32}}

test whole_count-3 {a tie, x half-way, takes the floor; just past it the ceil} -body {
    list [lindex [wc 3.90625e9 500e6 64 8] 3] [lindex [wc 3.90626e9 500e6 64 8] 3] [lindex [wc 3.90624e9 500e6 64 8] 3]
} -result {62 63 62}

test whole_count-4 {a garbled, missing or out-of-range input fails} -body {
    set r {}
    foreach args {
        {{} 500e6 64 8} {abc 500e6 64 8} {4e9 0 64 8} {-4e9 500e6 64 8} {4e9 500e6 64.5 8}
        {4e9 500e6 0 8} {4e9 500e6 64 x} {4e9 500e6 64 -8} {nan 500e6 64 8}
    } {
        lappend r [catch {measure::whole_count {*}$args} msg]
        if {![string match measure::whole_count:* $msg]} { lappend r $msg }
    }
    set r
} -result {1 1 1 1 1 1 1 1 1}

test step_delay-1 {the reference moves by S0 - (E0 + aim): its sign and each term} -body {
    # from td0 = 1 ns: fb's first edge 0.4 ps late of the estimate (S0), E0 10 ps, aim 6 ps: the
    # reference 15.6 ps earlier, so that fb falls 16 ps behind it
    list [format %.4f [expr {[measure::step_delay 1e-9 0.4e-12 10e-12 6e-12] * 1e12}]] \
        [format %.4f [expr {[measure::step_delay 1e-9 0.4e-12 -2.81e-12 6e-12] * 1e12}]] \
        [format %.4f [expr {[measure::step_delay 1e-9 -0.4e-12 0 0] * 1e12}]]
} -result {984.4000 997.2100 999.6000}

test step_delay-2 {the first cycle's error of a run at the delay returned is E0 + aim} -body {
    # fb's first edge at t_fb, fixed by the state; the reference's edge at td (the driver's delay
    # cancels): s0 = t_fb - td0, and the error at td = t_fb - td
    set tfb 1.0123e-9; set td0 1.0e-9
    set s0 [expr {$tfb - $td0}]
    set td [measure::step_delay $td0 $s0 7.5e-12 6e-12]
    format %.4f [expr {($tfb - $td) * 1e12}]
} -result 13.5000

test step_delay-3 {a garbled or missing input fails} -body {
    set r {}
    foreach args {{{} 0 0 0} {1e-9 x 0 0} {1e-9 0 {} 0} {1e-9 0 0 6ps}} {
        lappend r [catch {measure::step_delay {*}$args}]
    }
    lappend r [catch {measure::step_delay 1e-9 0 0}]
} -result {1 1 1 1 1}

test step_side-1 {the step starts on the side from which the static run came, in both orders} -body {
    list [measure::step_side -0.37 7.94 6e-12] [measure::step_side 0.2 -2.81 6e-12] \
        [measure::step_side 0.2 -2.81 -6e-12] [measure::step_side 1.0 1.0 6e-12]
} -result {-6e-12 6e-12 6e-12 6e-12}

test step_side-2 {a garbled or missing input fails} -body {
    list [catch {measure::step_side x 1 6e-12}] [catch {measure::step_side 0 {} 6e-12}] [catch {measure::step_side 0 1}]
} -result {1 1 1}

# The bench's script of the search (set search_py {...} in benches/loop.tcl), run with the counts
# known so far, as the bench runs it: "need B" or the result line.
proc ::search_script {} {
    set fh [open [file join $::root benches loop.tcl] r]; set text [read $fh]; close $fh
    set i [string first "\nset search_py \{" $text]
    if {$i < 0} { error "no search_py in benches/loop.tcl" }
    set cmd {}
    foreach line [split [string range $text [expr {$i + 1}] end] \n] {
        append cmd $line \n
        if {[info complete $cmd]} break
    }
    eval $cmd
    return $search_py
}
set ::py [file join $::root .venv bin python]
testConstraint venv [file executable $::py]
proc ::run_search {args} {
    set cwd [pwd]
    cd $::root
    set status [catch {exec $::py -c [search_script] {*}$args 2>@1} out]
    cd $cwd
    if {$status} { error "search_py failed: $out" }
    return [string trim $out]
}
proc ::table_code {band count} {
    set cwd [pwd]
    cd $::root
    set out [exec $::py -m model.search code $band $count]
    cd $cwd
    return [string trim $out]
}
# Drive the search to its end on counts of a table {band count ...}: the trials it asks for in order
# and its result line.
proc ::drive {counts} {
    set known {}
    for {set k 0} {$k < 7} {incr k} {
        set out [run_search {*}[lmap {b n} $known {format %d:%d $b $n}]]
        if {[regexp {^need (\d+)$} $out -> b]} {
            if {![dict exists $counts $b]} { error "asked for band $b, not in the test's counts" }
            lappend known $b [dict get $counts $b]
            continue
        }
        return $out
    }
    error "more than 6 calls"
}

test search_py-1 {the first trial is band 8; a bracket 9 (64) and 10 (60): band 9, its code by count} -constraints venv -body {
    set counts {}
    for {set b 0} {$b < 16} {incr b} { lappend counts $b [expr {100 - 4 * $b}] }
    set out [drive $counts]
    list [run_search] $out
} -result [list {need 8} "band 9 count 64 fail 0 icp [table_code 9 64] trials 8:68 12:52 10:60 9:64"]

test search_py-2 {the bracket's nearer count, in both orders; a tie to the faster band} -constraints venv -body {
    # band 8 passes, 12, 10 and 9 fail: the bracket is 8 and 9
    set r {}
    foreach {n8 n9} {67 62  65 61  66 62} {
        set out [drive [list 8 $n8 12 40 10 50 9 $n9]]
        regexp {^band (\d+) count (\d+)} $out -> b n
        lappend r $b $n
    }
    set r
} -result {9 62 8 65 8 66}

test search_py-3 {every trial slow: a fifth trial of band 0, and a count far from 64 flags fail} -constraints venv -body {
    set out [drive {8 30 4 40 2 45 1 50 0 55}]
    regexp {^band (\d+) count (\d+) fail ([01]) icp \d+ trials (.*)$} $out -> b n fl tr
    list $b $n $fl $tr
} -result {0 55 1 {8:30 4:40 2:45 1:50 0:55}}

test search_py-4 {a garbled count fails} -constraints venv -body {
    list [catch {run_search 8:x}] [catch {run_search 8}] [catch {run_search 8:-3}]
} -result {1 1 1}

cleanupTests
