# pfd_gain.test: tests of the measurement of benches/pfd_gain.tcl (the phase detector and pump's
# charge a cycle against the phase offset, a design aid), tcltest: pfdg::cycles (stored charge,
# ammeter integral, the offset of fb's edge, the pulse widths) on a synthetic wave of known answer,
# pfdg::mean_of, pfdg::slopes, pfdg::zeros, pfdg::bands and pfdg::grid, and garbled input.
# Run: tclsh tests/all.tcl (or tclsh tests/pfd_gain.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
set ::pfd_gain_test 1
source [file join $::root benches pfd_gain.tcl]

# a piecewise-linear waveform {t v t v ...} (t in ps) at time t (ps), held before and after
proc ::pwl_at {pts t} {
    set v [lindex $pts 1]
    foreach {ta va} $pts {tb vb} [lrange $pts 2 end] {
        if {$tb eq {}} { break }
        if {$t >= $ta && $t <= $tb} { return [expr {$tb == $ta ? $vb : $va + ($vb - $va) * ($t - $ta) / double($tb - $ta)}] }
        if {$t > $tb} { set v $vb }
    }
    return $v
}
# The wave of two cycles (bounds 0, 2000, 4000 ps), sampled every 1 ps (times in s):
#   cycle 1: ref rises 1000-1020 ps (crossing 1010), fb 1005-1025 (1015): dt_in 5 ps; up high
#     1040-1060 .. 1190-1210 (width 150 ps), dn 1050-1070 .. 1180-1200 (130 ps); vc +1 mV and n1
#     +0.5 mV over 1200-1300 ps; the ammeter 10 uA over 1100-1200 ps (1 fC)
#   cycle 2: fb 10 ps early (dt_in -10 ps); up 100 ps, dn 120 ps; vc -2 mV, n1 -1 mV over 3200-3300;
#     the ammeter -20 uA over 3100-3150 ps (-1 fC)
proc ::wave {} {
    set p(ref) {0 0 1000 0 1020 0.7 2000 0.7 2020 0 3000 0 3020 0.7 3900 0.7 3920 0}
    set p(fb)  {0 0 1005 0 1025 0.7 2005 0.7 2025 0 2990 0 3010 0.7 3900 0.7 3920 0}
    set p(up)  {0 0 1040 0 1060 0.7 1190 0.7 1210 0 3040 0 3060 0.7 3140 0.7 3160 0}
    set p(dn)  {0 0 1050 0 1070 0.7 1180 0.7 1200 0 3030 0 3050 0.7 3150 0.7 3170 0}
    set p(vc)  {0 0.3 1200 0.3 1300 0.301 3200 0.301 3300 0.299}
    set p(n1)  {0 0.3 1200 0.3 1300 0.3005 3200 0.3005 3300 0.2995}
    set p(i)   {0 0 1100 0 1100 10e-6 1200 10e-6 1200 0 3100 0 3100 -20e-6 3150 -20e-6 3150 0}
    set cols [dict create]
    foreach k {time v(vc) v(vc1) i(vam) v(ref) v(fb) v(up) v(dn)} { dict set cols $k {} }
    for {set t 0} {$t <= 4000} {incr t} {
        dict lappend cols time [expr {$t * 1e-12}]
        foreach k {v(vc) v(vc1) v(ref) v(fb) v(up) v(dn)} s {vc n1 ref fb up dn} { dict lappend cols $k [pwl_at $p($s) $t] }
        # the ammeter's steps: a time on a step takes the value after it (as a simulator's point would)
        set iv 0.0
        if {$t >= 1100 && $t < 1200} { set iv 10e-6 }
        if {$t >= 3100 && $t < 3150} { set iv -20e-6 }
        dict lappend cols i(vam) $iv
    }
    return $cols
}
set ::W [wave]
set ::TB {0.0 2e-9 4e-9}
proc ::fmt {cyc} {
    lmap d $cyc {
        list [format %.4f [expr {[dict get $d q] * 1e15}]] [format %.3f [expr {[dict get $d q_int] * 1e15}]] \
             [format %.3f [expr {[dict get $d dt_in] * 1e12}]] [format %.3f [expr {[dict get $d up_w] * 1e12}]] \
             [format %.3f [expr {[dict get $d dn_w] * 1e12}]] [format %.4f [dict get $d vc0]]
    }
}

test pfdg-cycles-1 {the known charges, offsets and widths of two cycles (stored charge over each whole cycle)} -body {
    fmt [pfdg::cycles $::W $::TB 2e-12 30e-12 0.35]
} -result {{17.0000 1.000 5.000 150.000 130.000 0.3000} {-34.0000 -1.000 -10.000 100.000 120.000 0.3010}}

test pfdg-cycles-2 {windows inside the cycles: the stored charge over each window only} -body {
    # cycle 1's window ends at 1250 ps, half way up the steps; cycle 2's starts at 3250 ps
    fmt [pfdg::cycles $::W $::TB 2e-12 30e-12 0.35 {{0.0 1.25e-9} {3.25e-9 4e-9}}]
} -result {{8.5000 1.000 5.000 150.000 130.000 0.3000} {-17.0000 -1.000 -10.000 100.000 120.000 0.3000}}

test pfdg-mean-1 {the mean of two cycles and the spread of their charge} -body {
    set m [pfdg::mean_of [pfdg::cycles $::W $::TB 2e-12 30e-12 0.35]]
    lmap k {q q_spread dt_in up_w dn_w} { format %.4g [dict get $m $k] }
} -result {-8.5e-15 5.1e-14 -2.5e-12 1.25e-10 1.25e-10}

test pfdg-cycles-garbled-1 {a cycle without a pulse of up is an error} -body {
    set w $::W
    dict set w v(up) [lrepeat [llength [dict get $w time]] 0.0]
    pfdg::cycles $w $::TB 2e-12 30e-12 0.35
} -returnCodes error -match glob -result {*no rising edge of up*}

test pfdg-cycles-garbled-2 {a pulse that does not end in its cycle, a missing column, a window outside its cycle, time not increasing} -body {
    set r {}
    set w $::W
    dict set w v(dn) [lmap t [dict get $w time] { expr {$t > 1.06e-9 ? 0.7 : 0.0} }]
    lappend r [catch {pfdg::cycles $w $::TB 2e-12 30e-12 0.35} m] [string match {*dn does not fall*} $m]
    set w $::W; dict unset w i(vam)
    lappend r [catch {pfdg::cycles $w $::TB 2e-12 30e-12 0.35} m] [string match {*no column i(vam)*} $m]
    lappend r [catch {pfdg::cycles $::W $::TB 2e-12 30e-12 0.35 {{0.0 2.5e-9} {2e-9 4e-9}}} m] [string match {*not inside its cycle*} $m]
    set w $::W; set ts [dict get $w time]; lset ts 10 [lindex $ts 9]; dict set w time $ts
    lappend r [catch {pfdg::cycles $w $::TB 2e-12 30e-12 0.35} m] [string match {*not increasing*} $m]
    lappend r [catch {pfdg::cycles $::W {0.0 5e-9} 2e-12 30e-12 0.35} m] [string match {*outside the wave*} $m]
} -result {1 1 1 1 1 1 1 1 1 1}

test pfdg-read-1 {read_wave: a wrdata file read back; a non-number or a short row is an error} -setup {
    set f [file join [tcltest::temporaryDirectory] pfdg_wave.txt]
} -body {
    set h [open $f w]; puts $h " time v(vc)\n 0.0 0.3\n 1e-12 0.3001\n 2e-12 0.3002"; close $h
    set r [list [dict get [pfdg::read_wave $f] v(vc)]]
    set h [open $f w]; puts $h " time v(vc)\n 0.0 0.3\n 1e-12 nan\n 2e-12 0.3002"; close $h
    lappend r [catch {pfdg::read_wave $f} m] [string match {*not a number*} $m]
    set h [open $f w]; puts $h " time v(vc)\n 0.0 0.3\n 1e-12\n 2e-12 0.3002"; close $h
    lappend r [catch {pfdg::read_wave $f} m] [string match {*ragged*} $m]
} -cleanup { file delete $f } -result {{0.3 0.3001 0.3002} 1 1 1 1}

test pfdg-slopes-1 {central differences inside, one-sided at the ends; x not increasing is an error} -body {
    list [pfdg::slopes {0 1 2 4} {0 1 3 7}] [catch {pfdg::slopes {0 1 1} {0 1 2}} m] [catch {pfdg::slopes {0 1} {0}}]
} -result {{1.0 1.5 2.0 2.0} 1 1}

test pfdg-zeros-1 {each crossing, linear between points; a point on zero counts once} -body {
    list [pfdg::zeros {0 1 2 3} {-1 1 -1 -1}] [pfdg::zeros {0 1 2} {-1 0 1}] [pfdg::zeros {0 1} {1 2}]
} -result {{0.5 1.5} 1 {}}

test pfdg-bands-1 {runs of points under the limit, with the least gain and where} -body {
    list [pfdg::bands {0 1 2 3 4} {1 0.3 0.2 1 0.4} 0.5] [pfdg::bands {0 1} {1 1} 0.5]
} -result {{{1 2 0.2 2} {4 4 0.4 4}} {}}

test pfdg-grid-1 {the grids: coarse -20..20 by 1, fine -4..16 by 0.5, both their union; a list; a garbled list} -body {
    set b [pfdg::grid both]
    list [llength [pfdg::grid coarse]] [llength [pfdg::grid fine]] [llength $b] [lindex $b 0] [lindex $b end] \
         [lrange $b 16 18] [pfdg::grid {3 -1 3}] [catch {pfdg::grid {1 x}}]
} -result {41 41 61 -20.0 20.0 {-4.0 -3.5 -3.0} {-1.0 3.0} 1}

cleanupTests
