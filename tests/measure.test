# measure.test: tests of lib/measure.tcl (tcltest). Each proc is fed signals of known answer,
# tight enough to catch a factor of 2, a swapped edge or a sign error; where a proc picks a worst,
# unequal values are given in both orders; missing or garbled inputs must raise an error.
# Run: tclsh tests/all.tcl (or tclsh tests/measure.test). Temporary files: build/test-measure/.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
if {[temporaryDirectory] eq [pwd] || [temporaryDirectory] eq $::here} {
    file mkdir [file join $::root build test-measure]
    configure -tmpdir [file join $::root build test-measure]
}
source [file join $::root lib measure.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne {}}]

namespace eval ::mt {
    variable pi [expr {acos(-1.0)}]

    # "ok" when |x - want| <= tol, else a message with both
    proc near {x want tol} {
        if {![string is double -strict $x]} { return "not a number: $x" }
        if {abs($x - $want) <= $tol} { return ok }
        return "got $x, expected $want +- $tol"
    }
    # near over two lists of equal length
    proc nearl {xs wants tol} {
        if {[llength $xs] != [llength $wants]} {
            return "got [llength $xs] values ($xs), expected [llength $wants] ($wants)"
        }
        foreach x $xs w $wants {
            set r [near $x $w $tol]
            if {$r ne "ok"} { return $r }
        }
        return ok
    }
    # a list of n+1 times 0, dt, ..., n dt (offset t0)
    proc times {n dt {t0 0.0}} {
        set t {}
        for {set k 0} {$k <= $n} {incr k} { lappend t [expr {$t0 + $k * $dt}] }
        return $t
    }
    # a limited square wave of phase ph: 0.35 + 0.35 tanh(5 sin ph) (0..0.7 V, smooth edges of
    # about 16 ps at 4 GHz, odd harmonics that decay fast, so sampling does not alias)
    proc sq {ph} { return [expr {0.35 + 0.35 * tanh(5.0 * sin($ph))}] }
    # phase-modulated square wave at fc, modulation beta sin(2 pi fm t), on the times t
    proc pm_square {t fc fm beta} {
        variable pi
        lmap x $t { sq [expr {2 * $pi * $fc * $x + $beta * sin(2 * $pi * $fm * $x)}] }
    }
    # AM and PM sine: (1 + m cos wm t) cos(wc t + beta sin wm t); upper sideband (m + beta)/2,
    # lower (m - beta)/2 (to first order)
    proc ampm {t fc fm m beta} {
        variable pi
        lmap x $t {
            expr {(1.0 + $m * cos(2 * $pi * $fm * $x))
                  * cos(2 * $pi * $fc * $x + $beta * sin(2 * $pi * $fm * $x))}
        }
    }
    # 20 log10(J1(beta)/J0(beta)), from the series (ample for beta < 0.1)
    proc pm_dbc {beta} {
        set j0 [expr {1.0 - $beta**2 / 4.0 + $beta**4 / 64.0}]
        set j1 [expr {$beta / 2.0 - $beta**3 / 16.0 + $beta**5 / 384.0}]
        return [expr {20.0 * log10($j1 / $j0)}]
    }
    # write text to a temporary file, return its path
    proc file_of {name text} { return [makeFile $text $name] }
}

# =============================================================================================
# read_wrdata

test read-1.1 {paired form t v(a) t v(b) t v(c), no header: scale once, three vectors} -body {
    set p [mt::file_of w1.txt [join {
        { 0.00000000e+00  1.00000000e+00  0.00000000e+00 -2.00000000e+00  0.00000000e+00  5.0e-01}
        { 1.00000000e-12  1.50000000e+00  1.00000000e-12 -2.50000000e+00  1.00000000e-12  6.0e-01}
        { 2.00000000e-12  2.00000000e+00  2.00000000e-12 -3.00000000e+00  2.00000000e-12  7.0e-01}
    } \n]]
    measure::read_wrdata $p
} -result {{0.0 1e-12 2e-12} {1.0 1.5 2.0} {-2.0 -2.5 -3.0} {0.5 0.6 0.7}}

test read-1.2 {paired form with the wr_vecnames header} -body {
    set p [mt::file_of w2.txt [join {
        { time            v(a)            time            v(b)           }
        { 0.00000000e+00  1.00000000e+00  0.00000000e+00 -2.00000000e+00 }
        { 1.00000000e-12  1.50000000e+00  1.00000000e-12 -2.50000000e+00 }
    } \n]]
    measure::read_wrdata $p
} -result {{0.0 1e-12} {1.0 1.5} {-2.0 -2.5}}

test read-1.3 {single scale (wr_singlescale), no header: four columns, all kept} -body {
    set p [mt::file_of w3.txt [join {
        { 0.0e+00  1.0e+00 -2.0e+00  3.0e+00}
        { 1.0e-12  1.5e+00 -2.5e+00  4.0e+00}
        { 2.0e-12  2.0e+00 -3.0e+00  5.0e+00}
    } \n]]
    measure::read_wrdata $p
} -result {{0.0 1e-12 2e-12} {1.0 1.5 2.0} {-2.0 -2.5 -3.0} {3.0 4.0 5.0}}

test read-1.4 {single scale with header: a vector equal to the scale is still a vector} -body {
    set p [mt::file_of w4.txt [join {
        { time v(a) v(b) v(c)}
        { 0.0 1.0 0.0 7.0}
        { 1.0e-12 2.0 1.0e-12 8.0}
    } \n]]
    measure::read_wrdata $p
} -result {{0.0 1e-12} {1.0 2.0} {0.0 1e-12} {7.0 8.0}}

test read-1.5 {one vector, blank lines skipped, CRLF line ends} -body {
    set p [mt::file_of w5.txt " 0.0  3.0\r\n\r\n 1.0e-12  4.0\r\n 2.0e-12  5.0\r\n\n"]
    measure::read_wrdata $p
} -result {{0.0 1e-12 2e-12} {3.0 4.0 5.0}}

test read-1.6 {ngspice's own wrdata, all four forms, read back to the known sources} -constraints {
    ngspice
} -body {
    set dir [file join [temporaryDirectory] ngspice_wr]
    file mkdir $dir
    set deck [file join $dir wr.cir]
    set fh [open $deck w]
    puts $fh [join {
        {wrdata forms}
        {V1 a 0 pwl(0 0 1n 0.7)}
        {V2 b 0 pwl(0 0 1n -1.4)}
        {R1 a 0 1k}
        {.control}
        {set num_threads=1}
        {tran 10p 1n}
        {wrdata plain.txt v(a) v(b) i(V1)}
        {set wr_vecnames}
        {wrdata names.txt v(a) v(b) i(V1)}
        {set wr_singlescale}
        {wrdata single_names.txt v(a) v(b) i(V1)}
        {unset wr_vecnames}
        {wrdata single.txt v(a) v(b) i(V1)}
        {.endc}
        {.end}
    } \n]
    close $fh
    set here [pwd]
    cd $dir
    catch {exec ngspice -b wr.cir > wr.log 2>@1}
    cd $here
    set out {}
    foreach f {plain names single_names single} {
        set c [measure::read_wrdata [file join $dir $f.txt]]
        lassign $c t a b i
        set r [llength $c]
        # v(a) = 0.7 t / 1n, v(b) = -2 v(a), i(V1) = -v(a)/1k (positive into the + terminal)
        foreach x $t y $a z $b w $i {
            if {abs($y - 0.7 * $x / 1e-9) > 1e-6 || abs($z + 2 * $y) > 1e-6
                    || abs($w + $y / 1e3) > 1e-9} {
                set r "row t=$x: $y $z $w"
                break
            }
        }
        lappend out $f $r [expr {[llength $t] > 50}] [lindex $t end]
    }
    set out
} -cleanup {
    file delete -force [file join [temporaryDirectory] ngspice_wr]
} -result {plain 4 1 1e-9 names 4 1 1e-9 single_names 4 1 1e-9 single 4 1 1e-9}

test read-2.1 {missing file fails} -body {
    measure::read_wrdata [file join [temporaryDirectory] no_such_file.txt]
} -returnCodes error -match glob -result {measure::read_wrdata: no such file*}

test read-2.2 {empty file fails} -body {
    measure::read_wrdata [mt::file_of e1.txt ""]
} -returnCodes error -match glob -result {*no data rows*}

test read-2.3 {header only fails} -body {
    measure::read_wrdata [mt::file_of e2.txt " time v(a)"]
} -returnCodes error -match glob -result {*no data rows*}

test read-2.4 {one data row fails} -body {
    measure::read_wrdata [mt::file_of e3.txt " 0.0 1.0"]
} -returnCodes error -match glob -result {*one data row*}

test read-2.5 {ragged file fails (a row one column short), naming the line} -body {
    measure::read_wrdata [mt::file_of e4.txt "0 1 0 2\n1e-12 1 1e-12\n2e-12 1 2e-12 2"]
} -returnCodes error -match glob -result {*line 2: 3 columns, 4 expected (ragged*}

test read-2.6 {a word among the numbers fails} -body {
    measure::read_wrdata [mt::file_of e5.txt "0 1\n1e-12 oops\n2e-12 3"]
} -returnCodes error -match glob -result {*line 2: not a number: "oops"}

test read-2.7 {nan fails} -body {
    measure::read_wrdata [mt::file_of e6.txt "0 1\n1e-12 nan\n2e-12 3"]
} -returnCodes error -match glob -result {*not a number: "nan"}

test read-2.8 {a garbled number (1.2.3) fails} -body {
    measure::read_wrdata [mt::file_of e7.txt "0 1\n1e-12 1.2.3\n2e-12 3"]
} -returnCodes error -match glob -result {*not a number: "1.2.3"}

test read-2.9 {a cut exponent (1.5e) fails} -body {
    measure::read_wrdata [mt::file_of e8.txt "0 1\n1e-12 1.5e\n2e-12 3"]
} -returnCodes error -match glob -result {*not a number: "1.5e"}

test read-2.10 {an octal-looking integer (012) fails} -body {
    measure::read_wrdata [mt::file_of e9.txt "0 1\n1e-12 012\n2e-12 3"]
} -returnCodes error -match glob -result {*not a number: "012"}

test read-2.17 {a value that overflows a double (1e400) fails} -body {
    measure::read_wrdata [mt::file_of e15.txt "0 1\n1e-12 1e400\n2e-12 3"]
} -returnCodes error -match glob -result {*out of range*}

test read-2.11 {header names three, data has two columns: fails} -body {
    measure::read_wrdata [mt::file_of e10.txt "time v(a) v(b)\n0 1\n1e-12 2"]
} -returnCodes error -match glob -result {*header names 3 vectors, data has 2 columns}

test read-2.12 {paired header whose scale columns differ fails} -body {
    measure::read_wrdata [mt::file_of e11.txt "time v(a) time v(b)\n0 1 0 2\n1e-12 1 2e-12 2"]
} -returnCodes error -match glob -result {*row 2: scale columns differ*}

test read-2.13 {a decreasing scale fails} -body {
    measure::read_wrdata [mt::file_of e12.txt "0 1\n2e-12 2\n1e-12 3"]
} -returnCodes error -match glob -result {*row 3: the scale decreases*}

test read-2.14 {a header mixing names and numbers fails} -body {
    measure::read_wrdata [mt::file_of e13.txt "time 1.0\n0 1\n1e-12 2"]
} -returnCodes error -match glob -result {*header mixes names and numbers}

test read-2.15 {a scale alone (one column) fails} -body {
    measure::read_wrdata [mt::file_of e14.txt "0\n1e-12\n2e-12"]
} -returnCodes error -match glob -result {*a scale and no vector}

test read-2.16 {a folder in place of a file fails} -body {
    measure::read_wrdata [temporaryDirectory]
} -returnCodes error -match glob -result {*not a readable file*}

# =============================================================================================
# crossings

# triangle wave 0..1 V, period 1 ns, rising on [0, 0.5 ns], sampled every 0.1 ns (linear between
# samples, so interpolation is exact): crossing 0.3 V rising at k + 0.15 ns, falling at k + 0.85 ns
set ::tri_t [mt::times 30 1e-10]
set ::tri_v [lmap x $::tri_t {
    set ph [expr {fmod($x / 1e-9 + 1e-9, 1.0)}]
    expr {$ph < 0.5 ? 2.0 * $ph : 2.0 - 2.0 * $ph}
}]

test cross-1.1 {rising crossings of a triangle at 0.3 V} -body {
    mt::nearl [measure::crossings $::tri_t $::tri_v 0.3 rise] {0.15e-9 1.15e-9 2.15e-9} 1e-17
} -result ok

test cross-1.2 {falling crossings of the same triangle (not the rising ones)} -body {
    mt::nearl [measure::crossings $::tri_t $::tri_v 0.3 fall] {0.85e-9 1.85e-9 2.85e-9} 1e-17
} -result ok

test cross-1.3 {interpolation between coarse samples of a ramp: v = 2e9 t, level 0.7 at 0.35 ns} -body {
    mt::nearl [measure::crossings {0 2e-10 4e-10 6e-10} {0 0.4 0.8 1.2} 0.7 rise] {3.5e-10} 1e-18
} -result ok

test cross-1.4 {a falling ramp has no rising crossing} -body {
    measure::crossings {0 1e-10 2e-10} {1.0 0.5 0.0} 0.4 rise
} -result {}

test cross-1.5 {negative level on a sine: sign of the level kept} -body {
    # sin(2 pi t/T) = -0.5 rising at T (11/12), falling at T (7/12), T = 1 ns, fine sampling
    set t [mt::times 2000 1e-12]
    set v [lmap x $t { expr {sin(2 * $mt::pi * $x / 1e-9)}}]
    list [mt::nearl [measure::crossings $t $v -0.5 rise] {0.9166667e-9 1.9166667e-9} 2e-14] \
         [mt::nearl [measure::crossings $t $v -0.5 fall] {0.5833333e-9 1.5833333e-9} 2e-14]
} -result {ok ok}

test cross-1.6 {a sample exactly at the level is the crossing; rises and falls alternate} -body {
    list [measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 rise] \
         [measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 fall]
} -result {1.0 3.0}

test cross-2.1 {unequal lengths fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {measure::crossings: t has 3 samples, v has 2}

test cross-2.2 {a bad dir fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*dir must be rise or fall*}

test cross-2.3 {a non-numeric level fails} -body {
    measure::crossings {0 1} {0 1} half rise
} -returnCodes error -match glob -result {*level is not a number*}

test cross-2.4 {a non-numeric sample fails} -body {
    measure::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {*v holds a non-number: "x"}

test cross-2.5 {a decreasing time fails} -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {*t decreases*}

test cross-2.6 {a single sample fails} -body {
    measure::crossings {0} {0} 0.5 rise
} -returnCodes error -match glob -result {*at least 2 needed*}

test cross-2.7 {an Inf sample fails} -body {
    measure::crossings {0 1 2} {0 Inf 1} 0.5 rise
} -returnCodes error -match glob -result {*non-number*}

# =============================================================================================
# mean_freq

# five periods of 1 ns, then five of 0.5 ns
set ::edges {0 1e-9 2e-9 3e-9 4e-9 5e-9 5.5e-9 6e-9 6.5e-9 7e-9 7.5e-9}

test freq-1.1 {all edges: (n-1)/span = 10/7.5 ns} -body {
    mt::near [measure::mean_freq $::edges] [expr {10 / 7.5e-9}] 1
} -result ok

test freq-1.2 {window on the fast part only: 2 GHz} -body {
    mt::near [measure::mean_freq $::edges 5e-9 8e-9] 2e9 1
} -result ok

test freq-1.3 {window on the slow part only, bounds inclusive: 1 GHz} -body {
    mt::near [measure::mean_freq $::edges 0 5e-9] 1e9 1
} -result ok

test freq-1.4 {lower bound only} -body {
    mt::near [measure::mean_freq $::edges 4.9e-9] [expr {5 / 2.5e-9}] 1
} -result ok

# fit_freq: two phases of period 250 ps, offsets 0 and 31.25 ps, an alternating +-0.2 ps on every
# edge (a time step's scatter): the fit is far closer than the window's two ends alone
set ::fa {}; set ::fb {}
for {set i 0} {$i < 12} {incr i} {
    set j [expr {($i % 2) ? 0.2e-12 : -0.2e-12}]
    lappend ::fa [expr {$i * 250e-12 + $j}]
    lappend ::fb [expr {$i * 250e-12 + 31.25e-12 - $j}]
}

test fitf-1.1 {two phases, scattered edges: 4 GHz within 30 ppm} -body {
    mt::near [measure::fit_freq [list $::fa $::fb] 0 3e-9] 4e9 [expr {4e9 * 30e-6}]
} -result ok

test fitf-1.2 {a window that leaves the first edges out: still 4 GHz} -body {
    mt::near [measure::fit_freq [list $::fa $::fb] 0.6e-9 3e-9] 4e9 [expr {4e9 * 40e-6}]
} -result ok

test fitf-1.3 {a phase at twice the period is not averaged into 4 GHz} -body {
    set slow [lmap e $::fa {expr {2 * $e}}]
    set f [measure::fit_freq [list $slow] 0 6e-9]
    mt::near $f 2e9 [expr {2e9 * 30e-6}]
} -result ok

test fitf-2.1 {a missed edge fails} -body {
    measure::fit_freq [list [lreplace $::fa 5 5] $::fb] 0 3e-9
} -returnCodes error -match glob -result {*missed or doubled edge*}

test fitf-2.2 {a phase with one edge in a window of many periods fails (a stopped phase)} -body {
    measure::fit_freq [list $::fa {0 1e-8}] 0 3e-9
} -returnCodes error -match glob -result {*phase 1: 1 edge(s) in a window of 12.00 periods*}

# a window of 1.6 periods of 4 GHz (400 ps), eight phases 31.25 ps apart with the +-0.2 ps scatter:
# the phases whose two edges fall inside it carry the period, those with one are left out
set ::f8 {}
for {set k 0} {$k < 8} {incr k} {
    set ph {}
    for {set i 0} {$i < 12} {incr i} {
        set j [expr {($i % 2) ? 0.2e-12 : -0.2e-12}]
        lappend ph [expr {$i * 250e-12 + $k * 31.25e-12 + $j}]
    }
    lappend ::f8 $ph
}

test fitf-1.4 {a short window: phases of one edge left out, 4 GHz from the others} -body {
    # the window 0.99 to 1.39 ns: phases 0 to 4 hold two edges (1.0/1.25, 1.031/1.281, ... 1.125/1.375),
    # phases 5 to 7 one (1.156, 1.188, 1.219: the next at 1.406 and later)
    set n1 0
    foreach ph $::f8 { set c 0; foreach e $ph { if {$e >= 0.99e-9 && $e <= 1.39e-9} { incr c } }; if {$c == 1} { incr n1 } }
    list $n1 [mt::near [measure::fit_freq $::f8 0.99e-9 1.39e-9] 4e9 [expr {4e9 * 2e-3}]]
} -result {3 ok}

test fitf-1.5 {the phases of one edge change nothing: the same as the two-edge phases alone} -body {
    expr {[measure::fit_freq $::f8 0.99e-9 1.39e-9] == [measure::fit_freq [lrange $::f8 0 4] 0.99e-9 1.39e-9]}
} -result 1

test fitf-2.6 {no phase with two edges fails} -body {
    measure::fit_freq [list {1.0e-9 2e-9} {1.1e-9 2.1e-9}] 0.9e-9 1.5e-9
} -returnCodes error -match glob -result {*no phase has two edges*}

test fitf-2.7 {a phase with no edge in the window fails} -body {
    measure::fit_freq [list $::fa {5e-9 6e-9}] 0 3e-9
} -returnCodes error -match glob -result {*phase 1: no edge in the window*}

test fitf-2.3 {no series fails} -body {
    measure::fit_freq {} 0 3e-9
} -returnCodes error -match glob -result {*no edge series*}

test fitf-2.4 {a garbled bound fails} -body {
    measure::fit_freq [list $::fa] 0 3ns
} -returnCodes error -match glob -result {*tmax is not a number*}

test fitf-2.5 {edges out of order fail} -body {
    measure::fit_freq [list {0 2e-10 1e-10 3e-10}] 0 1e-9
} -returnCodes error -match glob -result {*not strictly increasing*}

test freq-2.1 {one edge in the window fails} -body {
    measure::mean_freq $::edges 7.2e-9 9e-9
} -returnCodes error -match glob -result {measure::mean_freq: 1 edge(s) in the window*}

test freq-2.2 {no edges fail} -body {
    measure::mean_freq {}
} -returnCodes error -match glob -result {*0 edge(s)*}

test freq-2.3 {edges out of order fail} -body {
    measure::mean_freq {0 2e-9 1e-9}
} -returnCodes error -match glob -result {*not strictly increasing*}

test freq-2.4 {a garbled bound fails} -body {
    measure::mean_freq $::edges 1ns
} -returnCodes error -match glob -result {*tmin is not a number*}

test freq-2.5 {an empty window (tmax < tmin) fails} -body {
    measure::mean_freq $::edges 5e-9 1e-9
} -returnCodes error -match glob -result {*empty window*}

# =============================================================================================
# freq_err_ppm

test ppm-1.1 {100 ppm high} -body {
    mt::near [measure::freq_err_ppm 4.0004e9 4e9] 100.0 1e-6
} -result ok

test ppm-1.2 {250 ppm low reads positive (absolute)} -body {
    mt::near [measure::freq_err_ppm 3.999e9 4e9] 250.0 1e-6
} -result ok

test ppm-1.3 {f and fexp not swapped: 1.5 against 1 is 500000 ppm, not 333333} -body {
    mt::near [measure::freq_err_ppm 1.5 1] 5e5 1e-6
} -result ok

test ppm-2.1 {fexp = 0 fails} -body {
    measure::freq_err_ppm 4e9 0
} -returnCodes error -match glob -result {measure::freq_err_ppm: fexp must be > 0*}

test ppm-2.2 {fexp < 0 fails} -body {
    measure::freq_err_ppm 4e9 -4e9
} -returnCodes error -match glob -result {*fexp must be > 0*}

test ppm-2.3 {a non-numeric f fails} -body {
    measure::freq_err_ppm {} 4e9
} -returnCodes error -match glob -result {*f is not a number*}

# =============================================================================================
# spur_dbc: fc 4 GHz, fm 500 MHz; window 2 ns to 34 ns = 16 periods of fm, samples every 2 ps

set ::sp_t [mt::times 18000 2e-12]

test spur-1.1 {PM square wave, beta 0.02: each sideband J1/J0 of the carrier, -40.00 dBc} -body {
    set v [mt::pm_square $::sp_t 4e9 5e8 0.02]
    mt::near [measure::spur_dbc $::sp_t $v 4e9 5e8 2e-9 34e-9] [mt::pm_dbc 0.02] 0.02
} -result ok

test spur-1.2 {PM square wave, beta 0.04 (sign of beta flipped): -34.0 dBc} -body {
    set v [mt::pm_square $::sp_t 4e9 5e8 -0.04]
    mt::near [measure::spur_dbc $::sp_t $v 4e9 5e8 2e-9 34e-9] [mt::pm_dbc 0.04] 0.02
} -result ok

test spur-1.3 {AM+PM, upper sideband larger: max is (m+beta)/2 = 0.015, -36.48 dBc} -body {
    set v [mt::ampm $::sp_t 4e9 5e8 0.02 0.01]
    mt::near [measure::spur_dbc $::sp_t $v 4e9 5e8 2e-9 34e-9] [expr {20 * log10(0.015)}] 0.02
} -result ok

test spur-1.4 {AM+PM, lower sideband larger (beta negated): still -36.48 dBc} -body {
    set v [mt::ampm $::sp_t 4e9 5e8 0.02 -0.01]
    mt::near [measure::spur_dbc $::sp_t $v 4e9 5e8 2e-9 34e-9] [expr {20 * log10(0.015)}] 0.02
} -result ok

test spur-1.5 {carrier 0.3 bin off 4 GHz (9.4 MHz), asked at 4 GHz: still read} -body {
    set v [mt::pm_square $::sp_t [expr {4e9 + 0.3 / 32e-9}] 5e8 0.02]
    mt::near [measure::spur_dbc $::sp_t $v 4e9 5e8 2e-9 34e-9] [mt::pm_dbc 0.02] 0.05
} -result ok

test spur-1.6 {unevenly sampled data (steps of 1.5 and 2.5 ps), resampled} -body {
    set t {}
    set x 0.0
    for {set k 0} {$x <= 36e-9} {incr k} {
        lappend t $x
        set x [expr {$x + ($k % 2 ? 2.5e-12 : 1.5e-12)}]
    }
    set v [mt::pm_square $t 4e9 5e8 0.02]
    mt::near [measure::spur_dbc $t $v 4e9 5e8 2e-9 34e-9] [mt::pm_dbc 0.02] 0.02
} -result ok

test spur-1.7 {coarse data (10 ps, 25 points a period) of a sine with PM: -40.00 dBc} -body {
    set t [mt::times 3600 1e-11]
    set v [mt::ampm $t 4e9 5e8 0.0 0.02]
    mt::near [measure::spur_dbc $t $v 4e9 5e8 2e-9 34e-9] [mt::pm_dbc 0.02] 0.02
} -result ok

test spur-1.10 {coarse data (20 ps): resampled at 20 points a period, so that a tone at 15.5 GHz (4 fc - fm) does not fold onto fc + fm} -body {
    set t [mt::times 1800 2e-11]
    set v [lmap x $t { expr {cos(2 * $mt::pi * 4e9 * $x) + 0.1 * cos(2 * $mt::pi * 15.5e9 * $x)}}]
    set r [measure::spur_dbc $t $v 4e9 5e8 2e-9 34e-9]
    expr {$r < -40 ? "ok" : "reads $r"}
} -result ok

test spur-1.8 {a clean carrier: only the window's leakage floor, below -75 dBc at 16 periods} -body {
    set v [mt::pm_square $::sp_t 4e9 5e8 0.0]
    expr {[measure::spur_dbc $::sp_t $v 4e9 5e8 2e-9 34e-9] < -75}
} -result 1

test spur-1.9 {a DC offset of the wave does not change the reading (the mean is removed)} -body {
    set v [lmap y [mt::pm_square $::sp_t 4e9 5e8 0.02] { expr {$y + 5.0}}]
    mt::near [measure::spur_dbc $::sp_t $v 4e9 5e8 2e-9 34e-9] [mt::pm_dbc 0.02] 0.02
} -result ok

test spur-2.1 {a window of 16.3 fm periods fails} -body {
    measure::spur_dbc $::sp_t [mt::pm_square $::sp_t 4e9 5e8 0.02] 4e9 5e8 2e-9 34.6e-9
} -returnCodes error -match glob -result {measure::spur_dbc: the window holds 16.3* periods of fm, not an integer count}

test spur-2.2 {one fm period is too short a window} -body {
    measure::spur_dbc $::sp_t [mt::pm_square $::sp_t 4e9 5e8 0.02] 4e9 5e8 2e-9 4e-9
} -returnCodes error -match glob -result {*1 period(s) of fm*}

test spur-2.3 {a window past the data fails} -body {
    measure::spur_dbc $::sp_t [mt::pm_square $::sp_t 4e9 5e8 0.02] 4e9 5e8 20e-9 52e-9
} -returnCodes error -match glob -result {*not inside the data*}

test spur-2.4 {fm above fc fails} -body {
    measure::spur_dbc $::sp_t [mt::pm_square $::sp_t 4e9 5e8 0.02] 4e8 5e8 2e-9 34e-9
} -returnCodes error -match glob -result {*must be below fc*}

test spur-2.5 {fc = 0 fails} -body {
    measure::spur_dbc $::sp_t [mt::pm_square $::sp_t 4e9 5e8 0.02] 0 5e8 2e-9 34e-9
} -returnCodes error -match glob -result {*fc must be > 0*}

test spur-2.6 {unequal lengths fail} -body {
    measure::spur_dbc $::sp_t [lrange [mt::pm_square $::sp_t 4e9 5e8 0.02] 1 end] 4e9 5e8 2e-9 34e-9
} -returnCodes error -match glob -result {*t has 18001 samples, v has 18000}

test spur-2.7 {a flat signal (no carrier) fails} -body {
    measure::spur_dbc {0 1e-8 2e-8 4e-8} {0.3 0.3 0.3 0.3} 4e9 5e8 2e-9 34e-9
} -returnCodes error -match glob -result {*no carrier*}

test spur-2.8 {a garbled sample fails} -body {
    measure::spur_dbc {0 1e-8 2e-8 4e-8} {0.3 0.3 nan 0.3} 4e9 5e8 2e-9 34e-9
} -returnCodes error -match glob -result {*non-number*}

test spur-2.9 {t1 before t0 fails} -body {
    measure::spur_dbc $::sp_t [mt::pm_square $::sp_t 4e9 5e8 0.02] 4e9 5e8 34e-9 2e-9
} -returnCodes error -match glob -result {*empty window*}

# =============================================================================================
# mean_power

test power-1.1 {0.7 V, -1 mA (a supply delivering): +0.7 mW} -body {
    mt::near [measure::mean_power {0 1e-9 2e-9} {0.7 0.7 0.7} {-1e-3 -1e-3 -1e-3} 0 2e-9] 0.7e-3 1e-12
} -result ok

test power-1.2 {0.7 V, +1 mA (a load): -0.7 mW (sign kept)} -body {
    mt::near [measure::mean_power {0 1e-9 2e-9} {0.7 0.7 0.7} {1e-3 1e-3 1e-3} 0 2e-9] -0.7e-3 1e-12
} -result ok

test power-1.3 {ramp current, window off the samples: mean of 0.7 x 1e6 t over [0.25, 2.75] ns} -body {
    # -v i = 0.7 * 1e6 * t (1 mA at 1 ns); trapezoids are exact on a line: 0.7e6 * 1.5e-9
    set t [mt::times 3 1e-9]
    set i [lmap x $t { expr {-1e6 * $x}}]
    mt::near [measure::mean_power $t {0.7 0.7 0.7 0.7} $i 0.25e-9 2.75e-9] [expr {0.7e6 * 1.5e-9}] 1e-15
} -result ok

test power-1.4 {current pulses 4 mA for 1/4 of each 1 ns period: 0.7 mW mean} -body {
    set t {}; set i {}
    for {set k 0} {$k < 4} {incr k} {
        foreach {dt a} {0 0 0.001 -4e-3 0.249 -4e-3 0.25 0} {
            lappend t [expr {($k + $dt) * 1e-9}]
            lappend i $a
        }
    }
    lappend t 4e-9; lappend i 0
    set v [lmap x $t { expr {0.7}}]
    # each pulse: 4 mA over 0.248 ns flat + two 1 ps ramps (half each): 0.249 ns of 4 mA
    mt::near [measure::mean_power $t $v $i 0 4e-9] [expr {0.7 * 4e-3 * 0.249}] 1e-12
} -result ok

test power-2.1 {window starting before the data fails} -body {
    measure::mean_power {0 1e-9 2e-9} {0.7 0.7 0.7} {-1 -1 -1} -1e-9 1e-9
} -returnCodes error -match glob -result {measure::mean_power: window * is not inside the data*}

test power-2.2 {window ending after the data fails} -body {
    measure::mean_power {0 1e-9 2e-9} {0.7 0.7 0.7} {-1 -1 -1} 0 3e-9
} -returnCodes error -match glob -result {*not inside the data*}

test power-2.3 {an empty window fails} -body {
    measure::mean_power {0 1e-9 2e-9} {0.7 0.7 0.7} {-1 -1 -1} 1e-9 1e-9
} -returnCodes error -match glob -result {*empty window*}

test power-2.4 {unequal lengths fail} -body {
    measure::mean_power {0 1e-9 2e-9} {0.7 0.7 0.7} {-1 -1} 0 1e-9
} -returnCodes error -match glob -result {*unequal lengths*}

test power-2.5 {a garbled current fails} -body {
    measure::mean_power {0 1e-9 2e-9} {0.7 0.7 0.7} {-1 {} -1} 0 1e-9
} -returnCodes error -match glob -result {*i holds a non-number*}

# =============================================================================================
# band_figures (GHz in, GHz out: the proc is unit-free)

# spans 0.7, 0.6, 0.5, 0.6; overlaps (k, k+1) = fmax[k+1] - fmin[k]: 0.2/0.6, 0.2/0.5, 0.2/0.5
set ::bands {{0 4.3 5.0} {1 3.9 4.5} {2 3.6 4.1} {3 3.2 3.8}}

proc ::mt::bf {bands lo hi} {
    set d [measure::band_figures $bands $lo $hi]
    list [dict get $d npairs] \
        [format %.4f [dict get $d f_low]] [format %.4f [dict get $d f_high]] \
        [format %.4f [dict get $d overlap_pct]]
}

test band-1.1 {four bands: least overlap 33.33 % (first pair), f_low 3.2, f_high 5.0} -body {
    mt::bf $::bands 3.5 4.5
} -result {3 3.2000 5.0000 33.3333}

test band-1.2 {same bands in shuffled order: same figures} -body {
    mt::bf [lreverse $::bands] 3.5 4.5
} -result {3 3.2000 5.0000 33.3333}

test band-1.3 {least overlap on the last pair instead (both orders of the worst)} -body {
    # overlaps: (0,1) 0.3/0.6 = 50 %, (1,2) 0.2/0.5 = 40 %, (2,3) 0.1/0.5 = 20 %
    mt::bf {{0 4.2 5.0} {1 3.9 4.5} {2 3.6 4.1} {3 3.1 3.7}} 3.5 4.5
} -result {3 3.1000 5.0000 20.0000}

test band-1.4 {a pair with neither band in [lo, hi] is not counted, though its overlap is least} -body {
    # bands 4 (3.0-3.45) and 5 (2.6-3.02) lie below 3.5: pair (4,5) overlaps 0.02/0.42 = 4.8 %;
    # pair (3,4) counts (band 3 reaches in): 0.25/0.45 = 55.6 %
    mt::bf [concat $::bands {{4 3.0 3.45} {5 2.6 3.02}}] 3.5 4.5
} -result {4 2.6000 5.0000 33.3333}

test band-1.5 {a gap between bands gives a negative overlap} -body {
    # (0,1): 4.0 - 4.1 = -0.1 over min span 0.5: -20 %
    mt::bf {{0 4.1 4.6} {1 3.5 4.0}} 3.5 4.5
} -result {1 3.5000 4.6000 -20.0000}

test band-1.6 {a band touching lo (fmax = lo) reaches in} -body {
    # pair (0,1): band 1 ends at 3.5 = lo: counted, 0.1/0.4 = 25 %
    mt::bf {{0 3.4 3.9} {1 3.1 3.5}} 3.5 4.5
} -result {1 3.1000 3.9000 25.0000}

test band-1.7 {f_low and f_high come from the end bands, in Hz too} -body {
    set d [measure::band_figures {{2 3.0e9 3.6e9} {1 3.4e9 4.0e9} {0 3.8e9 4.6e9}} 3.5e9 4.5e9]
    list [dict get $d f_low] [dict get $d f_high] [format %.4f [dict get $d overlap_pct]]
} -result {3000000000.0 4600000000.0 33.3333}

test band-2.1 {a higher code that is faster fails} -body {
    measure::band_figures {{0 3.6 4.1} {1 3.9 4.5}} 3.5 4.5
} -returnCodes error -match glob -result {measure::band_figures: band 1 is not slower than band 0*}

test band-2.2 {no pair reaching into [lo, hi] fails} -body {
    measure::band_figures $::bands 10 11
} -returnCodes error -match glob -result {*no pair of adjacent bands reaches into*}

test band-2.3 {a band of two numbers fails} -body {
    measure::band_figures {{0 4.3 5.0} {1 3.9}} 3.5 4.5
} -returnCodes error -match glob -result {*a band must be {code fmin fmax}*}

test band-2.4 {a duplicated code fails} -body {
    measure::band_figures {{0 4.3 5.0} {0 3.9 4.5}} 3.5 4.5
} -returnCodes error -match glob -result {*code 0 appears twice*}

test band-2.5 {codes with a gap fail} -body {
    measure::band_figures {{0 4.3 5.0} {2 3.9 4.5}} 3.5 4.5
} -returnCodes error -match glob -result {*not consecutive*}

test band-2.6 {fmin above fmax fails} -body {
    measure::band_figures {{0 5.0 4.3} {1 3.9 4.5}} 3.5 4.5
} -returnCodes error -match glob -result {*fmin 5.0 > fmax 4.3*}

test band-2.7 {a single band fails} -body {
    measure::band_figures {{0 3.5 4.5}} 3.5 4.5
} -returnCodes error -match glob -result {*1 band(s)*}

test band-2.8 {a garbled frequency fails} -body {
    measure::band_figures {{0 4.3 5.0} {1 3.9 4.5GHz}} 3.5 4.5
} -returnCodes error -match glob -result {*fmax is not a number*}

test band-2.9 {a non-integer code fails} -body {
    measure::band_figures {{0 4.3 5.0} {b1 3.9 4.5}} 3.5 4.5
} -returnCodes error -match glob -result {*code is not an integer*}

test band-2.10 {hi below lo fails} -body {
    measure::band_figures $::bands 4.5 3.5
} -returnCodes error -match glob -result {*empty range*}

# =============================================================================================
# inst_freq

test inst-1.1 {periods of 1 ns then 2 ns: mid-times and 1/period} -body {
    set r [measure::inst_freq {0 1e-9 3e-9}]
    list [llength $r] [mt::nearl [lmap p $r {lindex $p 0}] {0.5e-9 2e-9} 1e-18] \
        [mt::nearl [lmap p $r {lindex $p 1}] {1e9 0.5e9} 1e-3]
} -result {2 ok ok}

test inst-1.2 {from crossings of the triangle: 1 GHz at mid-periods} -body {
    set r [measure::inst_freq [measure::crossings $::tri_t $::tri_v 0.3 rise]]
    list [mt::nearl [lmap p $r {lindex $p 0}] {0.65e-9 1.65e-9} 1e-17] \
        [mt::nearl [lmap p $r {lindex $p 1}] {1e9 1e9} 1e-3]
} -result {ok ok}

test inst-2.1 {one edge fails} -body {
    measure::inst_freq {1e-9}
} -returnCodes error -match glob -result {measure::inst_freq: 1 edge(s)*}

test inst-2.2 {edges out of order fail} -body {
    measure::inst_freq {0 2e-9 1e-9}
} -returnCodes error -match glob -result {*not strictly increasing*}

test inst-2.3 {a garbled edge fails} -body {
    measure::inst_freq {0 1e-9 x}
} -returnCodes error -match glob -result {*edge is not a number: "x"}

# =============================================================================================
# node_names and printed_state: the state a loop run hands to the next (tests/cases/loop_state.txt, the
# log of a small deck run by ngspice)

set ::state_case [file join $::root tests cases loop_state.txt]
proc ::mt::statelog {} { set fh [open $::state_case r]; set t [read $fh]; close $fh; return $t }

test nodes-1.1 {the node voltages of the vector list, the scale and branch currents left out} -body {
    measure::node_names [mt::statelog]
} -result {a b x1.m}

test nodes-1.2 {a device's inner node (holding #) is left out} -body {
    measure::node_names "Here are the vectors currently active:\n    n.x1.m1#di          : voltage, real, 5 long\n    out                 : voltage, real, 5 long\n"
} -result {out}

test nodes-1.3 {a name of 20 characters or more, run into its colon, is read whole} -body {
    measure::node_names "Here are the vectors currently active:\n    xtop.xlane0.xmux.anb: voltage, real, 1150 long\n    xtop.xlane0.xl10.sa : voltage, real, 1150 long\n"
} -result {xtop.xlane0.xl10.sa xtop.xlane0.xmux.anb}

test nodes-2.1 {a log with no vector list fails} -body {
    measure::node_names "No. of Data Rows : 229\n"
} -returnCodes error -match glob -result {*no vector list*}

test nodes-2.2 {a vector list with no node voltage fails} -body {
    measure::node_names "Here are the vectors currently active:\n    time                : time, real, 229 long \[default scale\]\n"
} -returnCodes error -match glob -result {*names no node voltage*}

test state-1.1 {the printed voltages of the nodes asked for} -body {
    set d [measure::printed_state [mt::statelog] {x1.m b}]
    list [dict keys $d] [mt::near [dict get $d x1.m] 8.3973984259e-02 1e-15] [mt::near [dict get $d b] 1.6794796852e-01 1e-15]
} -result {{x1.m b} ok ok}

test state-1.2 {unequal values stay with their own nodes, in either order of the list} -body {
    set d [measure::printed_state [mt::statelog] {b x1.m}]
    expr {[dict get $d b] > [dict get $d x1.m]}
} -result 1

test state-2.1 {a node of the list that was not printed fails} -body {
    measure::printed_state [mt::statelog] {a b x1.m}
} -returnCodes error -match glob -result {*no printed value for node a}

test state-2.2 {a garbled value fails} -body {
    measure::printed_state "v(b)\[nlast\] = 1.6e-01x\n" {b}
} -returnCodes error -match glob -result {*value of b is not a number*}

test state-2.3 {a node printed twice with different values fails} -body {
    measure::printed_state "v(b)\[nlast\] = 0.1\nv(b)\[nlast\] = 0.2\n" {b}
} -returnCodes error -match glob -result {*printed twice*}

test state-2.4 {an empty list of nodes fails} -body {
    measure::printed_state [mt::statelog] {}
} -returnCodes error -match glob -result {*no node asked for*}

# =============================================================================================
# phase_pairs: fb against the nearest reference edge

test pairs-1.1 {fb late by 5 ps, then early by 3 ps: signs kept} -body {
    set p [measure::phase_pairs {1e-9 3e-9} {1.005e-9 2.997e-9} 2e-9]
    list [llength $p] [mt::near [lindex $p 0 1] 5e-12 1e-16] [mt::near [lindex $p 1 1] -3e-12 1e-16]
} -result {2 ok ok}

test pairs-1.2 {the nearest fb edge is taken, either side} -body {
    set p [measure::phase_pairs {2e-9} {0.5e-9 1.9e-9 2.3e-9} 2e-9]
    mt::near [lindex $p 0 1] -0.1e-9 1e-16
} -result ok

test pairs-1.3 {a reference edge with no fb edge within half a period gets no pair} -body {
    llength [measure::phase_pairs {1e-9 5e-9} {1.01e-9} 2e-9]
} -result 1

test pairs-2.1 {fb edges out of order fail} -body {
    measure::phase_pairs {1e-9} {2e-9 1e-9} 2e-9
} -returnCodes error -match glob -result {*not strictly increasing*}

test pairs-2.2 {tref of zero fails} -body {
    measure::phase_pairs {1e-9} {1e-9} 0
} -returnCodes error -match glob -result {*tref must be > 0*}

# =============================================================================================
# lin_root: where the line through two points takes a value

test root-1.1 {f = 4e9 between 3.9 GHz at 0.31 V and 4.1 GHz at 0.33 V: 0.32 V} -body {
    mt::near [measure::lin_root 0.31 3.9e9 0.33 4.1e9 4e9] 0.32 1e-12
} -result ok

test root-1.2 {the points in the other order give the same root} -body {
    mt::near [measure::lin_root 0.33 4.1e9 0.31 3.9e9 4e9] 0.32 1e-12
} -result ok

test root-1.3 {a falling line, a root outside the two points} -body {
    mt::near [measure::lin_root 0 1.0 1 0.5 0.0] 2.0 1e-12
} -result ok

test root-2.1 {a flat line fails} -body {
    measure::lin_root 0 1 1 1 2
} -returnCodes error -match glob -result {*flat*}

test root-2.2 {a garbled input fails} -body {
    measure::lin_root 0 1 x 2 2
} -returnCodes error -match glob -result {*x2 is not a number*}

# =============================================================================================
# the plot scripts (tools/plot_tuning.py, tools/plot_lock.py), with the project's .venv python

set ::py [file join $::root .venv bin python]
testConstraint venv [file executable $::py]

# run a plot script: {exit-code first-line-of-output}
proc ::mt::plot {script args} {
    set rc [catch {exec $::py [file join $::root tools $script] {*}$args 2>@1} out opts]
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        set rc [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : -1}]
    }
    return [list $rc [lindex [split $out \n] 0]]
}
# "ok" when path is a PNG file smaller than 100 kB
proc ::mt::png_ok {path} {
    if {![file exists $path]} { return "no file" }
    set fh [open $path rb]
    set sig [read $fh 8]
    close $fh
    if {$sig ne "\x89PNG\r\n\x1a\n"} { return "not a PNG" }
    if {[file size $path] >= 100000} { return "[file size $path] bytes" }
    return ok
}

set ::tune_csv "band,vc,f_ghz\n"
foreach b {0 1 2 3} {
    foreach vc {0.2 0.3 0.4 0.5} {
        append ::tune_csv "$b,$vc,[expr {4.9 - 0.3 * $b - 0.5 * (0.5 - $vc)}]\n"
    }
}
set ::lock_csv "t_ns,vc,f_ghz,err_ps\n"
for {set k 0} {$k < 200} {incr k} {
    append ::lock_csv "[expr {$k * 0.5}],[expr {0.4 + 0.05 * exp(-$k / 50.0)}],[expr {4.0 + 0.3 * exp(-$k / 50.0)}],[expr {5.0 * exp(-$k / 20.0)}]\n"
}

test plot-1.1 {plot_tuning.py draws a small PNG, with a title} -constraints venv -body {
    set png [file join [temporaryDirectory] tune.png]
    list [mt::plot plot_tuning.py [makeFile $::tune_csv tune.csv] $png "vco, tt"] [mt::png_ok $png]
} -cleanup { file delete -force [file join [temporaryDirectory] tune.png] } -result {{0 {}} ok}

test plot-1.2 {plot_lock.py draws a small PNG} -constraints venv -body {
    set png [file join [temporaryDirectory] lock.png]
    list [mt::plot plot_lock.py [makeFile $::lock_csv lock.csv] $png] [mt::png_ok $png]
} -cleanup { file delete -force [file join [temporaryDirectory] lock.png] } -result {{0 {}} ok}

test plot-2.1 {plot_tuning.py fails on a missing CSV} -constraints venv -body {
    mt::plot plot_tuning.py [file join [temporaryDirectory] none.csv] [file join [temporaryDirectory] x.png]
} -match glob -result {1 {plot_tuning: error: cannot read*}}

test plot-2.2 {plot_tuning.py fails on a wrong header} -constraints venv -body {
    mt::plot plot_tuning.py [makeFile "band,vc,f\n0,0.2,4.0\n" bad_t1.csv] [file join [temporaryDirectory] x.png]
} -match glob -result {1 {*header is*}}

test plot-2.3 {plot_tuning.py fails on a non-number} -constraints venv -body {
    mt::plot plot_tuning.py [makeFile "band,vc,f_ghz\n0,0.2,4.0\n0,0.3,fast\n" bad_t2.csv] [file join [temporaryDirectory] x.png]
} -match glob -result {1 {*line 3: not a number*}}

test plot-2.4 {plot_tuning.py fails on a short row} -constraints venv -body {
    mt::plot plot_tuning.py [makeFile "band,vc,f_ghz\n0,0.2\n" bad_t3.csv] [file join [temporaryDirectory] x.png]
} -match glob -result {1 {*line 2: 2 fields, 3 expected}}

test plot-2.5 {plot_tuning.py fails on an empty CSV} -constraints venv -body {
    mt::plot plot_tuning.py [makeFile "" bad_t4.csv] [file join [temporaryDirectory] x.png]
} -match glob -result {1 {*is empty}}

test plot-2.6 {plot_lock.py fails on a missing CSV} -constraints venv -body {
    mt::plot plot_lock.py [file join [temporaryDirectory] none.csv] [file join [temporaryDirectory] x.png]
} -match glob -result {1 {plot_lock: error: cannot read*}}

test plot-2.7 {plot_lock.py fails on the tuning header} -constraints venv -body {
    mt::plot plot_lock.py [makeFile $::tune_csv bad_l1.csv] [file join [temporaryDirectory] x.png]
} -match glob -result {1 {*header is*}}

test plot-2.8 {plot_lock.py fails on nan} -constraints venv -body {
    mt::plot plot_lock.py [makeFile "t_ns,vc,f_ghz,err_ps\n0,0.4,4.0,1\n0.5,nan,4.0,1\n" bad_l2.csv] [file join [temporaryDirectory] x.png]
} -match glob -result {1 {*line 3: not a finite number*}}

test plot-2.9 {plot_lock.py fails when time goes back} -constraints venv -body {
    mt::plot plot_lock.py [makeFile "t_ns,vc,f_ghz,err_ps\n1,0.4,4.0,1\n0.5,0.4,4.0,1\n" bad_l3.csv] [file join [temporaryDirectory] x.png]
} -match glob -result {1 {*time goes back*}}

test plot-2.10 {no PNG is left by the failed runs} -constraints venv -body {
    file exists [file join [temporaryDirectory] x.png]
} -result 0

# =============================================================================================
test pkg-1.1 {the package is provided at 1.0} -body {
    package present guphi_measure
} -result 1.0

# =============================================================================================
# spur_bound: fc 4 GHz, fm 500 MHz, window 2 ns to 34 ns (16 periods of fm), samples every 2 ps;
# a quadratic phase drift (the carrier's frequency moving by 100 ppm over the window) is removed

proc ::mt::pm_drift {t fc fm beta} {
    variable pi
    lmap x $t { sq [expr {2 * $pi * $fc * ($x + 1e-4 * ($x - 18e-9) ** 2 / 64e-9) + $beta * sin(2 * $pi * $fm * $x)}] }
}

test spurb-1.1 {PM, beta 0.02, with drift: -40.00 dBc, the floor far under it} -body {
    set v [mt::pm_drift $::sp_t 4e9 5e8 0.02]
    lassign [measure::spur_bound $::sp_t $v 4e9 5e8 2e-9 34e-9 [measure::crossings $::sp_t $v 0.35 rise]] sb fl
    list [mt::near $sb [mt::pm_dbc 0.02] 0.05] [expr {$fl < -80 ? "ok" : $fl}]
} -result {ok ok}

test spurb-1.2 {PM, beta 0.002: -60.0 dBc (not -54 or -66)} -body {
    set v [mt::pm_drift $::sp_t 4e9 5e8 -0.002]
    lassign [measure::spur_bound $::sp_t $v 4e9 5e8 2e-9 34e-9 [measure::crossings $::sp_t $v 0.35 rise]] sb fl
    mt::near $sb [mt::pm_dbc 0.002] 0.1
} -result ok

test spurb-1.3 {AM+PM, upper and lower sidebands unequal in both orders: the larger, -36.48 dBc} -body {
    set out {}
    foreach m {0.01 -0.01} {
        set v [mt::ampm $::sp_t 4e9 5e8 0.02 $m]
        lassign [measure::spur_bound $::sp_t $v 4e9 5e8 2e-9 34e-9 [measure::crossings $::sp_t $v 0.0 rise]] sb
        lappend out [mt::near $sb [expr {20 * log10(0.015)}] 0.05]
    }
    set out
} -result {ok ok}

test spurb-1.4 {a window of no whole number of fm periods fails} -body {
    set v [mt::pm_square $::sp_t 4e9 5e8 0.02]
    measure::spur_bound $::sp_t $v 4e9 5e8 2e-9 33e-9 [measure::crossings $::sp_t $v 0.35 rise]
} -returnCodes error -match glob -result {*not a whole number*}

test spurb-1.5 {too few edges in the window fails} -body {
    set v [mt::pm_square $::sp_t 4e9 5e8 0.02]
    measure::spur_bound $::sp_t $v 4e9 5e8 2e-9 34e-9 {3e-9 3.25e-9}
} -returnCodes error -match glob -result {*edges in the window*}

test spurb-1.6 {a window outside the data fails} -body {
    set v [mt::pm_square $::sp_t 4e9 5e8 0.02]
    measure::spur_bound $::sp_t $v 4e9 5e8 0.0 32e-9 [measure::crossings $::sp_t $v 0.35 rise]
} -returnCodes error -match glob -result {*not inside the data*}

# tone_amp: a 3 mV tone at 500 MHz on a ramp, window 2 ns to 34 ns
test tone-1.1 {3 mV at fm on a ramp and a second tone: 3 mV (not 1.5 or 6)} -body {
    set v [lmap x $::sp_t { expr {0.3 + 0.5 * $x / 36e-9 + 0.003 * sin(2 * acos(-1) * 5e8 * $x + 0.4) + 0.002 * sin(2 * acos(-1) * 1e9 * $x)} }]
    mt::near [expr {[measure::tone_amp $::sp_t $v 5e8 2e-9 34e-9] * 1e3}] 3.0 0.02
} -result ok

test tone-1.2 {a window of no whole number of periods fails} -body {
    measure::tone_amp $::sp_t [lrepeat [llength $::sp_t] 0.3] 5e8 2e-9 33.3e-9
} -returnCodes error -match glob -result {*not a whole number*}

test tone-1.3 {unequal lengths fail} -body {
    measure::tone_amp $::sp_t {0.1 0.2} 5e8 2e-9 34e-9
} -returnCodes error -match glob -result {*samples*}

cleanupTests
