# ring_start.test: tests of the ring_start bench's measurement (benches/ring_start.tcl, tcltest): fb's
# edges after en's rise, the delays to fb's and ph0's first crossings and the ring's frequency on
# synthetic waves of known answer; a flat fb (and a ring that stops) must read "not running"; a
# frequency off the reference must read "not running"; a missing, short or garbled file must fail.
# Run: tclsh tests/all.tcl (or tclsh tests/ring_start.test). Temporary files: build/test-ring_start/
# alone, build/test-measure/ under all.tcl.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
if {[temporaryDirectory] eq [pwd] || [temporaryDirectory] eq $::here} {
    file mkdir [file join $::root build test-ring_start]
    configure -tmpdir [file join $::root build test-ring_start]
}
# the bench's procs; its main runs only when ::ring_start_test is unset
set ::ring_start_test 1
source [file join $::root benches ring_start.tcl]

namespace eval ::rst {
    variable vdd 0.7
    # a square wave of period T (s) between 0 and vdd, starting at t0 low, first rising at t0 + T/2,
    # sampled every dt up to tend; before t0 held at lvl0 (0 or vdd). Edges 2 ps long.
    proc square {t0 T tend dt {lvl0 0}} {
        variable vdd
        set v {}
        for {set i 0} {$i * $dt <= $tend + 1e-18} {incr i} {
            set t [expr {$i * $dt}]
            if {$t < $t0} { lappend v $lvl0; continue }
            set ph [expr {fmod($t - $t0, $T) / $T}]
            lappend v [expr {$ph < 0.5 ? 0.0 : $vdd}]
        }
        return $v
    }
    proc times {tend dt} {
        set out {}
        for {set i 0} {$i * $dt <= $tend + 1e-18} {incr i} { lappend out [expr {$i * $dt}] }
        return $out
    }
    # en: high, low from tf to tr, high after (a step at each, one sample long)
    proc en {tf tr tend dt} {
        variable vdd
        set v {}
        foreach t [times $tend $dt] { lappend v [expr {$t >= $tf && $t < $tr ? 0.0 : $vdd}] }
        return $v
    }
    # write a wrdata file of the paired form (t v t v ...) from columns t en fb ph0
    proc write {path t en fb ph0} {
        set fh [open $path w]
        foreach a $t b $en c $fb d $ph0 { puts $fh [format "%.6e %.6e %.6e %.6e %.6e %.6e" $a $b $a $c $a $d] }
        close $fh
    }
}

test ring_start-known-1 {a ring that starts at 4 GHz 0.1 ns after en's rise: edges, delays, f} -body {
    set dt 1e-12
    set tend 6e-9
    set t [rst::times $tend $dt]
    set en [rst::en 1e-9 2e-9 $tend $dt]
    # ph0 from 2.1 ns: 250 ps period, first rise at 2.225 ns; fb of 2 ns period: first rise at 3.1 ns
    set ph0 [rst::square 2.1e-9 250e-12 $tend $dt]
    set fb [rst::square 2.1e-9 2e-9 $tend $dt]
    set w [dict create t $t en $en fb $fb ph0 $ph0]
    set r [ring_start::judge $w 0.7 1.9e-9 $tend 4e9]
    # fb crosses at 3.1, 4.1, 5.1 ns after en's rise at 2.0 ns (the step sample); ph0 first at 2.225
    list [format %.4f [expr {[dict get $r ten] * 1e9}]] [dict get $r edges] \
        [format %.3f [expr {[dict get $r to_fb] * 1e9}]] [format %.3f [expr {[dict get $r to_ph0] * 1e9}]] \
        [format %.4f [expr {[dict get $r f] / 1e9}]] [dict get $r running]
} -result {1.9995 3 1.101 0.226 4.0000 1}

test ring_start-flat-1 {a flat fb (a ring held in its latched state) reads not running} -body {
    set dt 1e-12
    set tend 6e-9
    set t [rst::times $tend $dt]
    set en [rst::en 1e-9 2e-9 $tend $dt]
    set flatv {}
    foreach x $t { lappend flatv 0.55 }
    set w [dict create t $t en $en fb $flatv ph0 $flatv]
    set r [ring_start::judge $w 0.7 1.9e-9 $tend 4e9]
    list [dict get $r edges] [dict get $r to_fb] [dict get $r f] [dict get $r running] [ring_start::flat $w 0.7 0.3e-9 1e-9]
} -result {0 {} {} 0 {0 0}}

test ring_start-flat-2 {ph0 running but fb flat (a divider that does not divide) reads not running} -body {
    set dt 1e-12
    set tend 6e-9
    set t [rst::times $tend $dt]
    set en [rst::en 1e-9 2e-9 $tend $dt]
    set ph0 [rst::square 2.1e-9 250e-12 $tend $dt]
    set fb {}
    foreach x $t { lappend fb 0.0 }
    dict get [ring_start::judge [dict create t $t en $en fb $fb ph0 $ph0] 0.7 1.9e-9 $tend 4e9] running
} -result 0

test ring_start-stop-1 {a ring that runs and then stops before the end reads not running} -body {
    set dt 1e-12
    set tend 6e-9
    set t [rst::times $tend $dt]
    set en [rst::en 1e-9 2e-9 $tend $dt]
    set ph0 {}
    foreach x $t y [rst::square 2.1e-9 250e-12 $tend $dt] { lappend ph0 [expr {$x < 5.0e-9 ? $y : 0.0}] }
    set fb [rst::square 2.1e-9 2e-9 $tend $dt]
    dict get [ring_start::judge [dict create t $t en $en fb $fb ph0 $ph0] 0.7 1.9e-9 $tend 4e9] running
} -result 0

test ring_start-fref-1 {a ring at 4.2 GHz against a reference of 4 GHz (5 % off) reads not running} -body {
    set dt 1e-12
    set tend 6e-9
    set t [rst::times $tend $dt]
    set en [rst::en 1e-9 2e-9 $tend $dt]
    set ph0 [rst::square 2.1e-9 [expr {1 / 4.2e9}] $tend $dt]
    set fb [rst::square 2.1e-9 [expr {8 / 4.2e9}] $tend $dt]
    set r [ring_start::judge [dict create t $t en $en fb $fb ph0 $ph0] 0.7 1.9e-9 $tend 4e9]
    list [dict get $r running] [dict get [ring_start::judge [dict create t $t en $en fb $fb ph0 $ph0] 0.7 1.9e-9 $tend 4.2e9] running]
} -result {0 1}

test ring_start-flat-3 {the latched-state check counts fb and ph0 crossings in its window (fb once at 0.9995 ns, ph0 six times)} -body {
    set dt 1e-12
    set tend 3e-9
    set t [rst::times $tend $dt]
    set en [rst::en 1e-9 2e-9 $tend $dt]
    set ph0 [rst::square 0 250e-12 $tend $dt]
    set fb [rst::square 0 2e-9 $tend $dt]
    ring_start::flat [dict create t $t en $en fb $fb ph0 $ph0] 0.7 0.3e-9 1e-9
} -result {1 6}

test ring_start-noen-1 {an en that never rises is an error} -body {
    set dt 1e-12
    set tend 3e-9
    set t [rst::times $tend $dt]
    set en {}
    foreach x $t { lappend en 0.0 }
    ring_start::judge [dict create t $t en $en fb $en ph0 $en] 0.7 0 $tend {}
} -returnCodes error -match glob -result {ring_start::judge: en does not rise*}

test ring_start-file-1 {read_wave reads a wrdata file of en, fb, ph0 and judges it} -body {
    set dt 1e-12
    set tend 6e-9
    set t [rst::times $tend $dt]
    set en [rst::en 1e-9 2e-9 $tend $dt]
    set ph0 [rst::square 2.1e-9 250e-12 $tend $dt]
    set fb [rst::square 2.1e-9 2e-9 $tend $dt]
    set p [makeFile {} rs_good.txt]
    rst::write $p $t $en $fb $ph0
    set r [ring_start::judge [ring_start::read_wave $p] 0.7 1.9e-9 $tend 4e9]
    list [dict get $r edges] [dict get $r running]
} -result {3 1}

test ring_start-file-2 {a missing file fails} -body {
    ring_start::read_wave [file join [temporaryDirectory] no_such_wave.txt]
} -returnCodes error -match glob -result {measure::read_wrdata:*}

test ring_start-file-3 {a garbled file fails} -body {
    set p [makeFile "0 0.7 0 0 0 0\n1e-12 0.7 1e-12 nan 1e-12 0\n2e-12 0.7 2e-12 0 2e-12 0\n" rs_bad.txt]
    ring_start::read_wave $p
} -returnCodes error -match glob -result {measure::read_wrdata:*}

test ring_start-file-4 {a file of one vector (not en, fb, ph0) fails} -body {
    set p [makeFile "0 0.7\n1e-12 0.7\n2e-12 0.0\n" rs_one.txt]
    ring_start::read_wave $p
} -returnCodes error -match glob -result {ring_start::read_wave:*not en fb ph0}

test ring_start-file-5 {an empty file fails} -body {
    set p [makeFile {} rs_empty.txt]
    ring_start::read_wave $p
} -returnCodes error -match glob -result {measure::read_wrdata:*}

cleanupTests
