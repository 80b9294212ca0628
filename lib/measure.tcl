# measure.tcl: the measurement library of the guphi benches (Tcl 8.6).
#
# The benches turn ngspice waveforms (written with `wrdata`) into figures with these procs:
#
#   measure::read_wrdata path              -> list of columns {t v1 v2 ...}
#   measure::crossings t v level dir       -> times where v crosses level (dir rise | fall)
#   measure::mean_freq edges ?tmin? ?tmax? -> (n-1)/(t_last - t_first) over the edges in the window
#   measure::freq_err_ppm f fexp           -> |f/fexp - 1| x 1e6
#   measure::spur_dbc t v fc fm t0 t1      -> larger sideband at fc +- fm against the carrier, dBc
#   measure::mean_power t v i t0 t1        -> mean of -v x i over [t0, t1], W
#   measure::band_figures bands lo hi      -> dict {f_low f_high overlap_pct npairs}
#   measure::inst_freq edges               -> list of {t f} pairs (period mid-time, 1/period)
#   measure::node_names log                -> the node voltages that ngspice's `display` lists
#   measure::printed_state log nodes       -> dict {node value} from "v(NODE)[nlast] = VALUE" lines
#   measure::phase_pairs ref fb tref       -> list of {t_ref t_fb-t_ref} for the nearest fb edges
#   measure::lin_root x1 y1 x2 y2 y0       -> x where the line through two points takes y0
#   measure::whole_count f fref m n        -> dict {x lo hi n}: a band search trial's whole count
#   measure::step_delay td0 s0 e0 aim      -> the reference's delay that makes a step of aim past e0
#   measure::step_side s0 e0 aim           -> the step aimed at, signed to start on s0's side of e0
#
# Every proc raises a Tcl error (message starting "measure::PROC:") on a missing, empty, garbled
# or out-of-range input; none returns 0 or an empty result in place of a failure. (crossings may
# return an empty list: that is its answer when the signal does not cross the level.)
# Units are SI throughout (s, Hz, V, A, W). Tests: tests/measure.test, run by `tclsh tests/all.tcl`.

package require Tcl 8.6
package provide guphi_measure 1.0

namespace eval ::measure {
    namespace export read_wrdata crossings mean_freq freq_err_ppm spur_dbc mean_power \
        band_figures inst_freq node_names printed_state phase_pairs lin_root spur_bound tone_amp \
        whole_count step_delay step_side
    variable pi [expr {acos(-1.0)}]
}

# ---------------------------------------------------------------------------------------------
# Helpers (not part of the API)

# A plain decimal number (ngspice prints 1.00000000e-13); no nan, inf, hex or empty strings.
namespace eval ::measure {
    variable NumRe {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}
proc ::measure::IsNum {x} {
    variable NumRe
    return [regexp "^$NumRe\$" $x]
}

proc ::measure::Fail {proc msg} {
    return -code error -level 2 -errorcode [list MEASURE $proc] "measure::$proc: $msg"
}

# Check that x is a number; returns it as a double.
proc ::measure::Num {proc name x} {
    if {![IsNum [string trim $x]]} {
        return -code error -level 2 -errorcode [list MEASURE $proc] \
            "measure::$proc: $name is not a number: \"$x\""
    }
    return [expr {double([string trim $x])}]
}

# Check a waveform: a list of at least two finite numbers; returns the list of doubles.
proc ::measure::Vec {proc name l} {
    if {[catch {llength $l} n]} {
        return -code error -level 2 -errorcode [list MEASURE $proc] \
            "measure::$proc: $name is not a list"
    }
    if {$n < 2} {
        return -code error -level 2 -errorcode [list MEASURE $proc] \
            "measure::$proc: $name has $n samples (at least 2 needed)"
    }
    # double() rejects non-numbers and NaN; the sum is infinite (or a domain error) with an Inf
    if {[catch {lmap x $l {expr {double($x)}}} out]
            || [catch {::tcl::mathop::+ {*}$out} sum] || $sum == Inf || $sum == -Inf} {
        foreach x $l {
            if {[catch {expr {double($x)}} y] || $y == Inf || $y == -Inf} {
                return -code error -level 2 -errorcode [list MEASURE $proc] \
                    "measure::$proc: $name holds a non-number: \"$x\""
            }
        }
        return -code error -level 2 -errorcode [list MEASURE $proc] \
            "measure::$proc: $name holds values whose sum overflows"
    }
    return $out
}

# Check that a time vector never decreases.
proc ::measure::Monotonic {proc name t} {
    set prev [lindex $t 0]
    set k 0
    foreach x $t {
        if {$x < $prev} {
            return -code error -level 2 -errorcode [list MEASURE $proc] \
                "measure::$proc: $name decreases at sample $k ($prev then $x)"
        }
        set prev $x
        incr k
    }
}

# Check an edge list: numbers, strictly increasing.
proc ::measure::Edges {proc edges} {
    if {[catch {llength $edges}]} {
        return -code error -level 2 -errorcode [list MEASURE $proc] \
            "measure::$proc: edges is not a list"
    }
    set out {}
    set prev {}
    foreach e $edges {
        if {![IsNum $e]} {
            return -code error -level 2 -errorcode [list MEASURE $proc] \
                "measure::$proc: edge is not a number: \"$e\""
        }
        set e [expr {double($e)}]
        if {$prev ne {} && $e <= $prev} {
            return -code error -level 2 -errorcode [list MEASURE $proc] \
                "measure::$proc: edges are not strictly increasing ($prev then $e)"
        }
        lappend out $e
        set prev $e
    }
    return $out
}

# Linear interpolation of the sampled (t, v) at time x, t non-decreasing, x inside [t0, tend].
# k is a hint: an index with t(k) <= x (searches forward from it). Returns {value k}.
proc ::measure::Interp {t v x k} {
    set n [llength $t]
    while {$k < $n - 2 && [lindex $t [expr {$k + 1}]] <= $x} { incr k }
    set ta [lindex $t $k]
    set tb [lindex $t [expr {$k + 1}]]
    set va [lindex $v $k]
    set vb [lindex $v [expr {$k + 1}]]
    if {$tb == $ta} { return [list $vb $k] }
    return [list [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}] $k]
}

# ---------------------------------------------------------------------------------------------
# read_wrdata path -> {t v1 v2 ...}
#
# ngspice's `wrdata FILE v(a) v(b)` writes one row a time point. By default the scale is repeated
# before each vector (t v(a) t v(b)); with `set wr_singlescale` it is written once (t v(a) v(b));
# with `set wr_vecnames` a first line of names comes first (e.g. "time v(a) time v(b)").
# Form detection: with a header, the paired form is the one whose names repeat the first name at
# every even position; without one, an even number of columns whose even columns (0, 2, ...) are
# equal in every row is the paired form. Either way the paired form is checked: its scale columns
# must be equal in every row. One vector (two columns) reads the same in both forms.
# Fails on: a missing or unreadable file, no data rows or a single row, rows of unequal length,
# a token that is not a plain number (nan and inf included), a header whose count of names does
# not match the data, a scale that decreases. Blank lines are skipped.
proc ::measure::read_wrdata {path} {
    if {![file exists $path]} { Fail read_wrdata "no such file: $path" }
    if {![file isfile $path] || ![file readable $path]} {
        Fail read_wrdata "not a readable file: $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    # the header: a first non-blank line that starts with something other than a number
    set header {}
    set body $text
    if {[regexp -indices {\S+} $text first]} {
        set tok [string range $text {*}$first]
        if {![IsNum $tok]} {
            set eol [string first \n $text [lindex $first 0]]
            if {$eol < 0} { set eol [string length $text] }
            set header [regexp -all -inline {\S+} [string range $text 0 $eol]]
            set body [string range $text [expr {$eol + 1}] end]
            foreach tok $header {
                if {[IsNum $tok]} { Fail read_wrdata "$path: header mixes names and numbers" }
            }
        }
    }
    # only digits, signs, points, exponents and white space may follow: then each line is a list
    if {[regexp -indices {[^-+0-9eE.\s]} $body bad]} {
        set lineno [expr {[regexp -all \n [string range $body 0 [lindex $bad 0]]] + 1}]
        if {$header ne {}} { incr lineno }
        set tok [lindex [regexp -inline {\S+} [string range $body [lindex $bad 0] end]] 0]
        Fail read_wrdata "$path line $lineno: not a number: \"$tok\""
    }
    set rows {}
    set ncol -1
    set lineno [expr {$header ne {} ? 1 : 0}]
    foreach line [split $body \n] {
        incr lineno
        set n [llength $line]
        if {$n == 0} continue
        if {$ncol < 0} {
            set ncol $n
        } elseif {$n != $ncol} {
            Fail read_wrdata "$path line $lineno: $n columns, $ncol expected (ragged file)"
        }
        lappend rows $line
    }
    set nrow [llength $rows]
    if {$nrow == 0} { Fail read_wrdata "$path holds no data rows" }
    if {$nrow < 2} { Fail read_wrdata "$path holds one data row (at least 2 needed)" }
    if {$header ne {} && [llength $header] != $ncol} {
        Fail read_wrdata "$path: header names [llength $header] vectors, data has $ncol columns"
    }
    # every token a plain decimal number: double() rejects the garbled (1.2.3, 1e, -, .) and an
    # octal-looking integer (012, which Tcl would read as octal) is refused on its own
    set raw {}
    for {set c 0} {$c < $ncol} {incr c} { lappend raw [lmap r $rows {lindex $r $c}] }
    set octal [regexp {(?:^|\s)[-+]?0[0-9]+(?=\s|$)} $body]
    if {$octal || [catch {lmap col $raw {lmap x $col {expr {double($x)}}}} num]} {
        set k 0
        foreach r $rows {
            incr k
            foreach tok $r {
                if {![IsNum $tok] || [regexp {^[-+]?0[0-9]+$} $tok]} {
                    Fail read_wrdata "$path data row $k: not a number: \"$tok\""
                }
            }
        }
        Fail read_wrdata "$path: garbled numbers"
    }
    # a number too large for a double (1e400) reads as Inf
    foreach col $num {
        if {[catch {::tcl::mathop::+ {*}$col} sum] || $sum == Inf || $sum == -Inf} {
            Fail read_wrdata "$path: a value out of range (overflow)"
        }
    }

    # the form
    set paired 0
    if {$ncol >= 4 && $ncol % 2 == 0} {
        set paired 1
        for {set c 2} {$c < $ncol} {incr c 2} {
            if {$header ne {}} {
                if {[lindex $header $c] ne [lindex $header 0]} { set paired 0 }
            } elseif {[lindex $raw $c] ne [lindex $raw 0]} {
                set paired 0
            }
        }
    }
    if {$paired} {
        # a header said paired: the scale columns must agree (compared as numbers)
        set s0 [lindex $raw 0]
        for {set c 2} {$c < $ncol} {incr c 2} {
            if {[lindex $raw $c] eq $s0} continue
            set k 0
            foreach a $s0 b [lindex $raw $c] {
                incr k
                if {$a != $b} {
                    Fail read_wrdata "$path data row $k: scale columns differ ($a, $b)"
                }
            }
        }
        set idx [list 0]
        for {set c 1} {$c < $ncol} {incr c 2} { lappend idx $c }
    } else {
        set idx {}
        for {set c 0} {$c < $ncol} {incr c} { lappend idx $c }
    }
    if {[llength $idx] < 2} { Fail read_wrdata "$path holds a scale and no vector" }
    set cols {}
    foreach c $idx { lappend cols [lindex $num $c] }
    set prev [lindex $cols 0 0]
    set k 0
    foreach x [lindex $cols 0] {
        incr k
        if {$x < $prev} { Fail read_wrdata "$path data row $k: the scale decreases ($prev then $x)" }
        set prev $x
    }
    return $cols
}

# ---------------------------------------------------------------------------------------------
# crossings t v level dir -> list of times
#
# A sample is "high" when v >= level. A rise is a low sample followed by a high one, a fall a
# high sample followed by a low one; so rises and falls alternate. The time is linearly
# interpolated between the two samples (a sample exactly at level is its own crossing time).
# Fails on unequal lengths, fewer than two samples, non-numbers, a decreasing t, or a dir that
# is not rise or fall. Returns an empty list when v does not cross.
proc ::measure::crossings {t v level dir} {
    if {$dir ni {rise fall}} { Fail crossings "dir must be rise or fall, not \"$dir\"" }
    set level [Num crossings level $level]
    set t [Vec crossings t $t]
    set v [Vec crossings v $v]
    if {[llength $t] != [llength $v]} {
        Fail crossings "t has [llength $t] samples, v has [llength $v]"
    }
    Monotonic crossings t $t
    set out {}
    set tp [lindex $t 0]
    set vp [lindex $v 0]
    if {$dir eq "rise"} {
        foreach tc [lrange $t 1 end] vc [lrange $v 1 end] {
            if {$vc >= $level && $vp < $level} {
                lappend out [expr {$tp + ($level - $vp) * ($tc - $tp) / ($vc - $vp)}]
            }
            set tp $tc
            set vp $vc
        }
    } else {
        foreach tc [lrange $t 1 end] vc [lrange $v 1 end] {
            if {$vc < $level && $vp >= $level} {
                lappend out [expr {$tp + ($level - $vp) * ($tc - $tp) / ($vc - $vp)}]
            }
            set tp $tc
            set vp $vc
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# mean_freq edges ?tmin? ?tmax? -> Hz
#
# Over the edges e with tmin <= e <= tmax (all edges when the bounds are omitted or empty):
# (n - 1) / (e_last - e_first). Fails with fewer than two edges in the window, edges not strictly
# increasing, or a non-numeric bound.
proc ::measure::mean_freq {edges {tmin {}} {tmax {}}} {
    set edges [Edges mean_freq $edges]
    if {$tmin ne {}} { set tmin [Num mean_freq tmin $tmin] }
    if {$tmax ne {}} { set tmax [Num mean_freq tmax $tmax] }
    if {$tmin ne {} && $tmax ne {} && $tmax <= $tmin} {
        Fail mean_freq "empty window: tmax $tmax <= tmin $tmin"
    }
    set in {}
    foreach e $edges {
        if {($tmin eq {} || $e >= $tmin) && ($tmax eq {} || $e <= $tmax)} { lappend in $e }
    }
    set n [llength $in]
    if {$n < 2} { Fail mean_freq "$n edge(s) in the window (at least 2 needed)" }
    return [expr {($n - 1) / ([lindex $in end] - [lindex $in 0])}]
}

# ---------------------------------------------------------------------------------------------
# fit_freq series tmin tmax -> Hz
#
# One frequency from the edges of several phases of one oscillator (series: a list of edge lists,
# one a phase, e.g. the rising crossings of ph0..ph7): over the edges e with tmin <= e <= tmax, the
# least-squares fit of e(k, i) = a(k) + i T, a common period T and an offset a(k) of each phase's
# own, i the edge's index within its phase. T = sum_k sum_i (i - i_k)(e - e_k) / sum_k sum_i
# (i - i_k)^2 (i_k, e_k the means of phase k); returns 1 / T. Each interior edge is fitted, not only
# the window's two ends, so a time step's scatter of the edges weighs less than in mean_freq. A phase
# with a single edge in the window carries no period (its offset a(k) is free) and is left out of
# the fit, if the window is shorter than two fitted periods, where a phase may hold one edge; in a
# longer window it has stopped, and fails. Fails also with a phase of no edge in the window, with
# no phase of two edges or more, edges not strictly increasing, a gap between consecutive edges of
# a phase more than 1.5 times (or less than 0.5 times) the phase's median spacing (a missed or
# doubled edge), or a non-numeric bound.
proc ::measure::fit_freq {series tmin tmax} {
    set tmin [Num fit_freq tmin $tmin]
    set tmax [Num fit_freq tmax $tmax]
    if {$tmax <= $tmin} { Fail fit_freq "empty window: tmax $tmax <= tmin $tmin" }
    if {[llength $series] < 1} { Fail fit_freq "no edge series" }
    set sxy 0.0; set sxx 0.0
    set k 0
    set single {}
    foreach edges $series {
        set edges [Edges fit_freq $edges]
        set in {}
        foreach e $edges { if {$e >= $tmin && $e <= $tmax} { lappend in $e } }
        set n [llength $in]
        if {$n == 0} { Fail fit_freq "phase $k: no edge in the window" }
        if {$n == 1} { lappend single $k; incr k; continue }
        set gaps {}
        for {set i 1} {$i < $n} {incr i} { lappend gaps [expr {[lindex $in $i] - [lindex $in $i-1]}] }
        set med [lindex [lsort -real $gaps] [expr {[llength $gaps] / 2}]]
        foreach g $gaps {
            if {$g > 1.5 * $med || $g < 0.5 * $med} {
                Fail fit_freq "phase $k: an edge spacing of $g s against the median $med s (a missed or doubled edge)"
            }
        }
        set im [expr {($n - 1) / 2.0}]
        set em [expr {[tcl::mathop::+ {*}$in] / double($n)}]
        set i 0
        foreach e $in {
            set sxy [expr {$sxy + ($i - $im) * ($e - $em)}]
            set sxx [expr {$sxx + ($i - $im) * ($i - $im)}]
            incr i
        }
        incr k
    }
    if {$sxx == 0.0} { Fail fit_freq "no phase has two edges in the window (at least 2 needed)" }
    set T [expr {$sxy / $sxx}]
    if {$T <= 0} { Fail fit_freq "a period of $T s fitted" }
    if {[llength $single] && $tmax - $tmin >= 2.0 * $T} {
        Fail fit_freq "phase [lindex $single 0]: 1 edge(s) in a window of [format %.2f [expr {($tmax - $tmin) / $T}]] periods (a stopped phase)"
    }
    return [expr {1.0 / $T}]
}

# ---------------------------------------------------------------------------------------------
# freq_err_ppm f fexp -> |f/fexp - 1| x 1e6. Fails on fexp <= 0 or a non-number.
proc ::measure::freq_err_ppm {f fexp} {
    set f [Num freq_err_ppm f $f]
    set fexp [Num freq_err_ppm fexp $fexp]
    if {$fexp <= 0} { Fail freq_err_ppm "fexp must be > 0, not $fexp" }
    return [expr {abs($f / $fexp - 1.0) * 1e6}]
}

# ---------------------------------------------------------------------------------------------
# spur_dbc t v fc fm t0 t1 -> dBc
#
# Method: v is resampled by linear interpolation onto M uniform points t0 + k T/M (k = 0..M-1,
# T = t1 - t0), M = ceil(T fc p), where p, the points per carrier period, is the data's own
# median step within the window expressed per carrier period, held between 20 and 256 (so the
# resampling keeps the data's edges and never falls below 20 points a period). The mean is
# removed and a periodic Hann window w_k = 0.5 (1 - cos(2 pi k / M)) applied. The DFT
# X(f) = sum_k x_k w_k exp(-j 2 pi f k T/M) is evaluated directly (no FFT) at 9 points spaced
# 1/8 bin over +- 0.5 bin (bin = 1/T) around each of fc, fc - fm and fc + fm; each tone's
# amplitude is the largest |X| of its 9 points, so that a carrier a little off fc is still read
# (the Hann scalloping left at a 1/16-bin offset is about 0.02 dB). The result is
# 20 log10(max(|X(fc - fm)|, |X(fc + fm)|) / |X(fc)|).
# The window must hold an integer count N of fm periods (|T fm - N| <= 1e-6), so that the
# sidebands fall N bins from the carrier, where an on-bin carrier's Hann leakage is zero; N >= 2
# is required (at N = 1 the carrier's main lobe covers the sideband bins). Off the bin centre the
# search still sees the carrier's leakage, at most |W(N - 1/2)| relative to it: about -62 dBc at
# N = 8 and -81 dBc at N = 16. A sideband well above that reads true; one near it reads high
# (at N = 8, a -46 dBc sideband reads about -45.5). Use N >= 16 for sidebands below -45 dBc.
# Fails also on: unequal lengths, [t0, t1] not inside the data, fc <= 0, fm <= 0, fm >= fc,
# and a carrier of no amplitude (below 1e-9 of the signal's peak).
proc ::measure::spur_dbc {t v fc fm t0 t1} {
    variable pi
    set fc [Num spur_dbc fc $fc]
    set fm [Num spur_dbc fm $fm]
    set t0 [Num spur_dbc t0 $t0]
    set t1 [Num spur_dbc t1 $t1]
    set t [Vec spur_dbc t $t]
    set v [Vec spur_dbc v $v]
    if {[llength $t] != [llength $v]} {
        Fail spur_dbc "t has [llength $t] samples, v has [llength $v]"
    }
    Monotonic spur_dbc t $t
    if {$fc <= 0} { Fail spur_dbc "fc must be > 0, not $fc" }
    if {$fm <= 0} { Fail spur_dbc "fm must be > 0, not $fm" }
    if {$fm >= $fc} { Fail spur_dbc "fm ($fm) must be below fc ($fc)" }
    if {$t1 <= $t0} { Fail spur_dbc "empty window: t1 $t1 <= t0 $t0" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        Fail spur_dbc "window \[$t0, $t1\] is not inside the data \[[lindex $t 0], [lindex $t end]\]"
    }
    set T [expr {$t1 - $t0}]
    set nper [expr {$T * $fm}]
    set nround [expr {round($nper)}]
    if {abs($nper - $nround) > 1e-6} {
        Fail spur_dbc "the window holds $nper periods of fm, not an integer count"
    }
    if {$nround < 2} { Fail spur_dbc "the window holds $nround period(s) of fm (at least 2 needed)" }

    # points a carrier period: the data's median step in the window, held in [20, 256]
    set steps {}
    set tp {}
    foreach x $t {
        if {$x >= $t0 && $x <= $t1} {
            if {$tp ne {} && $x > $tp} { lappend steps [expr {$x - $tp}] }
            set tp $x
        }
    }
    set ppc 20.0
    if {[llength $steps] > 0} {
        set steps [lsort -real $steps]
        set med [lindex $steps [expr {[llength $steps] / 2}]]
        set ppc [expr {1.0 / ($fc * $med)}]
        if {$ppc < 20.0} { set ppc 20.0 }
        if {$ppc > 256.0} { set ppc 256.0 }
    }
    set M [expr {int(ceil($T * $fc * $ppc - 1e-9))}]
    set dt [expr {$T / $M}]

    # resample, remove the mean, window
    set x {}
    set k 0
    while {$k < [llength $t] - 2 && [lindex $t [expr {$k + 1}]] <= $t0} { incr k }
    set sum 0.0
    for {set m 0} {$m < $M} {incr m} {
        lassign [Interp $t $v [expr {$t0 + $m * $dt}] $k] y k
        lappend x $y
        set sum [expr {$sum + $y}]
    }
    set mean [expr {$sum / $M}]
    set xw {}
    set m 0
    foreach y $x {
        lappend xw [expr {($y - $mean) * 0.5 * (1.0 - cos(2.0 * $pi * $m / $M))}]
        incr m
    }

    set amp {}
    foreach f0 [list $fc [expr {$fc - $fm}] [expr {$fc + $fm}]] {
        set best 0.0
        for {set j -4} {$j <= 4} {incr j} {
            set f [expr {$f0 + $j / 8.0 / $T}]
            set mag [DftMag $xw $dt $f]
            if {$mag > $best} { set best $mag }
        }
        lappend amp $best
    }
    lassign $amp ac alo ahi
    # the carrier's amplitude (Hann coherent gain 1/2: |X| = A M / 4) against the signal's peak
    set peak 0.0
    foreach y $x { if {abs($y) > $peak} { set peak [expr {abs($y)}] } }
    if {$ac <= 0 || 4.0 * $ac / $M <= 1e-9 * $peak} {
        Fail spur_dbc "no carrier at $fc Hz (amplitude [expr {4.0 * $ac / $M}] against a peak of $peak)"
    }
    set sb [expr {max($alo, $ahi)}]
    if {$sb <= 0} {
        Fail spur_dbc "sidebands of exactly zero amplitude (no dB value)"
    }
    return [expr {20.0 * log10($sb / $ac)}]
}

# ---------------------------------------------------------------------------------------------
# mean_power t v i t0 t1 -> W
#
# Mean of p = -v i over [t0, t1]: trapezoidal integration of the sampled p, with p linearly
# interpolated at t0 and t1, divided by t1 - t0. ngspice's source current is positive into the
# + terminal, so a supply that delivers power has negative current and the result is positive.
# Fails on unequal lengths, non-numbers, a decreasing t, or a window not inside the data.
proc ::measure::mean_power {t v i t0 t1} {
    set t0 [Num mean_power t0 $t0]
    set t1 [Num mean_power t1 $t1]
    set t [Vec mean_power t $t]
    set v [Vec mean_power v $v]
    set i [Vec mean_power i $i]
    if {[llength $t] != [llength $v] || [llength $t] != [llength $i]} {
        Fail mean_power "unequal lengths: t [llength $t], v [llength $v], i [llength $i]"
    }
    Monotonic mean_power t $t
    if {$t1 <= $t0} { Fail mean_power "empty window: t1 $t1 <= t0 $t0" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        Fail mean_power "window \[$t0, $t1\] is not inside the data \[[lindex $t 0], [lindex $t end]\]"
    }
    set p {}
    foreach vv $v ii $i { lappend p [expr {-$vv * $ii}] }
    # the samples strictly inside the window, with interpolated end points
    lassign [Interp $t $p $t0 0] p0 k
    set ts [list $t0]
    set ps [list $p0]
    foreach tj $t pj $p {
        if {$tj > $t0 && $tj < $t1} {
            lappend ts $tj
            lappend ps $pj
        }
    }
    lassign [Interp $t $p $t1 $k] p1 k
    lappend ts $t1
    lappend ps $p1
    set e 0.0
    set ta [lindex $ts 0]
    set pa [lindex $ps 0]
    foreach tb [lrange $ts 1 end] pb [lrange $ps 1 end] {
        set e [expr {$e + 0.5 * ($pa + $pb) * ($tb - $ta)}]
        set ta $tb
        set pa $pb
    }
    return [expr {$e / ($t1 - $t0)}]
}

# ---------------------------------------------------------------------------------------------
# band_figures bands lo hi -> dict {f_low F f_high F overlap_pct P npairs N}
#
# bands: a list of {code fmin fmax}, fmin and fmax the lowest and highest frequency of that
# band over the control-voltage window. Codes are integers, consecutive once sorted; a higher
# code is a slower band (checked: each band's mid frequency (fmin + fmax)/2 must be below that
# of the code before it, else this fails).
#   f_low  = fmin of the slowest band (highest code), f_high = fmax of the fastest (lowest code).
#   For adjacent codes k (faster) and k+1 (slower), the overlap is the part of the faster band's
#   range that the slower one also covers: fmax[k+1] - fmin[k] (negative for a gap), and
#   overlap_pct = least over the pairs of overlap / min(span[k], span[k+1]) x 100, span = fmax -
#   fmin. (Written with bands in ascending frequency, this is f_hi[lower] - f_lo[upper].)
#   Only pairs of which either band reaches into [lo, hi] count (a band reaches in when
#   [fmin, fmax] intersects [lo, hi]); npairs is their number. Fails when no pair reaches in,
#   with fewer than two bands, on a duplicated code, fmin > fmax, a span of zero in a counted
#   pair, or non-numbers.
proc ::measure::band_figures {bands lo hi} {
    set lo [Num band_figures lo $lo]
    set hi [Num band_figures hi $hi]
    if {$hi <= $lo} { Fail band_figures "empty range: hi $hi <= lo $lo" }
    if {[catch {llength $bands} nb]} { Fail band_figures "bands is not a list" }
    if {$nb < 2} { Fail band_figures "$nb band(s) (at least 2 needed)" }
    set rows {}
    foreach b $bands {
        if {[catch {llength $b} nf] || $nf != 3} {
            Fail band_figures "a band must be {code fmin fmax}, not \"$b\""
        }
        lassign $b code fmin fmax
        if {![string is integer -strict $code]} {
            Fail band_figures "band code is not an integer: \"$code\""
        }
        set fmin [Num band_figures fmin $fmin]
        set fmax [Num band_figures fmax $fmax]
        if {$fmin <= 0} { Fail band_figures "band $code: fmin must be > 0, not $fmin" }
        if {$fmin > $fmax} { Fail band_figures "band $code: fmin $fmin > fmax $fmax" }
        lappend rows [list [expr {int($code)}] $fmin $fmax]
    }
    set rows [lsort -integer -index 0 $rows]
    set prev {}
    foreach r $rows {
        lassign $r code fmin fmax
        if {$prev ne {}} {
            lassign $prev pc pmin pmax
            if {$code == $pc} { Fail band_figures "code $code appears twice" }
            if {$code != $pc + 1} { Fail band_figures "codes are not consecutive ($pc then $code)" }
            if {($fmin + $fmax) / 2.0 >= ($pmin + $pmax) / 2.0} {
                Fail band_figures "band $code is not slower than band $pc (mid\
                    [expr {($fmin + $fmax) / 2.0}] >= [expr {($pmin + $pmax) / 2.0}])"
            }
        }
        set prev $r
    }
    set f_high [lindex $rows 0 2]
    set f_low [lindex $rows end 1]
    set best {}
    set npairs 0
    for {set j 0} {$j < [llength $rows] - 1} {incr j} {
        lassign [lindex $rows $j] ca fmina fmaxa
        lassign [lindex $rows [expr {$j + 1}]] cb fminb fmaxb
        set ina [expr {$fmaxa >= $lo && $fmina <= $hi}]
        set inb [expr {$fmaxb >= $lo && $fminb <= $hi}]
        if {!$ina && !$inb} continue
        set span [expr {min($fmaxa - $fmina, $fmaxb - $fminb)}]
        if {$span <= 0} { Fail band_figures "bands $ca, $cb: a span of zero" }
        set pct [expr {($fmaxb - $fmina) / $span * 100.0}]
        if {$best eq {} || $pct < $best} { set best $pct }
        incr npairs
    }
    if {$npairs == 0} { Fail band_figures "no pair of adjacent bands reaches into \[$lo, $hi\]" }
    return [dict create f_low $f_low f_high $f_high overlap_pct $best npairs $npairs]
}

# ---------------------------------------------------------------------------------------------
# inst_freq edges -> list of {t f}: for each pair of consecutive edges, the mid-time and
# 1/period. Fails with fewer than two edges or edges not strictly increasing.
proc ::measure::inst_freq {edges} {
    set edges [Edges inst_freq $edges]
    if {[llength $edges] < 2} {
        Fail inst_freq "[llength $edges] edge(s) (at least 2 needed)"
    }
    set out {}
    set a [lindex $edges 0]
    foreach b [lrange $edges 1 end] {
        lappend out [list [expr {0.5 * ($a + $b)}] [expr {1.0 / ($b - $a)}]]
        set a $b
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# node_names log -> list of the node voltages that ngspice's `display` lists in a run's log (lines
# "    xtop.xpll.n0        : voltage, real, 1827 long"), sorted; names holding '#' (devices' inner
# nodes) are left out. A name of 20 characters or more runs into its colon ("xtop.xlane0.xmux.anb:
# voltage, ..."). Fails when the log holds no such list or the list has no node.
proc ::measure::node_names {log} {
    if {[string first "Here are the vectors currently active" $log] < 0} {
        Fail node_names "the log holds no vector list (display)"
    }
    set out {}
    foreach {- name} [regexp -all -inline -line {^\s+([^\s:]+)\s*: voltage, real, \d+ long} $log] {
        if {[string first # $name] < 0} { lappend out $name }
    }
    if {![llength $out]} { Fail node_names "the vector list names no node voltage" }
    return [lsort -unique $out]
}

# ---------------------------------------------------------------------------------------------
# printed_state log nodes -> dict {node value}: the voltages that a run printed at its last time
# point, one line each, "v(NODE)[nlast] = VALUE", for every node of the list NODES. Fails on a node
# of the list that the log does not give, on one given twice with different values, and on a value
# that is not a number.
proc ::measure::printed_state {log nodes} {
    set got [dict create]
    foreach {- name value} [regexp -all -inline -line {^v\((\S+)\)\[nlast\]\s*=\s*(\S+)\s*$} $log] {
        set v [Num printed_state "value of $name" $value]
        if {[dict exists $got $name] && [dict get $got $name] != $v} {
            Fail printed_state "$name printed twice, $v and [dict get $got $name]"
        }
        dict set got $name $v
    }
    set out [dict create]
    foreach n $nodes {
        if {![dict exists $got $n]} { Fail printed_state "no printed value for node $n" }
        dict set out $n [dict get $got $n]
    }
    if {![dict size $out]} { Fail printed_state "no node asked for" }
    return $out
}

# ---------------------------------------------------------------------------------------------
# phase_pairs ref fb tref -> list of {t_ref err}: for each reference edge, the error
# err = t_fb - t_ref of the fb edge nearest it, kept where |err| < tref/2 (positive: fb late).
# Fails on edge lists not strictly increasing or tref <= 0.
proc ::measure::phase_pairs {ref fb tref} {
    set ref [Edges phase_pairs $ref]
    set fb [Edges phase_pairs $fb]
    set tref [Num phase_pairs tref $tref]
    if {$tref <= 0} { Fail phase_pairs "tref must be > 0, not $tref" }
    set out {}
    set k 0
    set n [llength $fb]
    foreach r $ref {
        # the fb edges are sorted: step k to the last one at or before r
        while {$k < $n - 1 && [lindex $fb [expr {$k + 1}]] <= $r} { incr k }
        set best {}
        foreach j [list $k [expr {$k + 1}]] {
            if {$j >= $n} continue
            set e [lindex $fb $j]
            if {$best eq {} || abs($e - $r) < abs($best - $r)} { set best $e }
        }
        if {$best ne {} && abs($best - $r) < $tref / 2.0} { lappend out [list $r [expr {$best - $r}]] }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# lin_root x1 y1 x2 y2 y0 -> the x at which the line through (x1, y1) and (x2, y2) takes y0.
# Fails on non-numbers or y1 == y2 (no single answer).
proc ::measure::lin_root {x1 y1 x2 y2 y0} {
    foreach n {x1 y1 x2 y2 y0} { set $n [Num lin_root $n [set $n]] }
    if {$y1 == $y2} { Fail lin_root "y1 equals y2 ($y1): the line is flat" }
    return [expr {$x1 + ($y0 - $y1) * ($x2 - $x1) / ($y2 - $y1)}]
}

# ---------------------------------------------------------------------------------------------
# whole_count f fref m n -> dict {x X lo LO hi HI n N}: the count that a band search trial of the
# logic reads for a ring at f (Hz) divided by n, over m reference cycles at fref (Hz): x = m f /
# (n fref) fb cycles in the window; the logic counts fb's rising edges, a whole number, floor(x)
# or ceil(x) by the window's phase (lo, hi; equal when x is whole: model/search.py's counts). n:
# the one of the two nearer x (a tie, x half-way, takes lo). Fails on non-numbers, f or fref not
# > 0, m or n not a whole number > 0.
proc ::measure::whole_count {f fref m n} {
    set f [Num whole_count f $f]
    set fref [Num whole_count fref $fref]
    foreach k {m n} {
        if {![string is integer -strict [set $k]] || [set $k] <= 0} { Fail whole_count "$k must be a whole number > 0, not \"[set $k]\"" }
    }
    if {$f <= 0 || $fref <= 0} { Fail whole_count "frequencies must be > 0: f $f, fref $fref" }
    set x [expr {double($m) * $f / ($n * $fref)}]
    set lo [expr {int(floor($x))}]
    set hi [expr {$x == $lo ? $lo : $lo + 1}]
    set near [expr {$x - $lo <= $hi - $x ? $lo : $hi}]
    return [dict create x $x lo $lo hi $hi n $near]
}

# ---------------------------------------------------------------------------------------------
# step_delay td0 s0 e0 aim -> s: the reference's delay that makes the first cycle's phase error
# e0 + aim, given a run from the same state with the reference at delay td0 whose first cycle's
# error (fb - ref, positive: fb late) read s0: fb's first edge is where it was (t_fb = td0' + s0,
# td0' the reference's edge at td0), so the reference moves by s0 - (e0 + aim): td0 + s0 - e0 - aim.
# All in s. Fails on non-numbers.
proc ::measure::step_delay {td0 s0 e0 aim} {
    foreach k {td0 s0 e0 aim} { set $k [Num step_delay $k [set $k]] }
    return [expr {$td0 + $s0 - $e0 - $aim}]
}

# ---------------------------------------------------------------------------------------------
# step_side s0 e0 aim -> -|aim| when e0 > s0 (a run that started at s0 rose towards e0: the step
# starts below e0 too), else +|aim|: a step that approaches e0 from the side from which that run
# did. Fails on non-numbers.
proc ::measure::step_side {s0 e0 aim} {
    foreach k {s0 e0 aim} { set $k [Num step_side $k [set $k]] }
    return [expr {$e0 > $s0 ? -abs($aim) : abs($aim)}]
}

# ---------------------------------------------------------------------------------------------
# |X(f)| of the (already windowed) samples xw, sample spacing dt, at the one frequency f (Hz): the
# DFT evaluated off the bin grid (used by spur_dbc and BhDft).
proc ::measure::DftMag {xw dt f} {
    variable pi
    set w [expr {2.0 * $pi * $f * $dt}]
    set re 0.0; set im 0.0; set m 0
    foreach y $xw {
        set ph [expr {$w * $m}]
        set re [expr {$re + $y * cos($ph)}]
        set im [expr {$im - $y * sin($ph)}]
        incr m
    }
    return [expr {hypot($re, $im)}]
}

# ---------------------------------------------------------------------------------------------
# Blackman-Harris (4 terms, sidelobes under -92 dB) DFT of the samples x at the frequencies fs
# (Hz), sample spacing dt: the list of |X(f)| (used by spur_bound and tone_amp below).
proc ::measure::BhDft {x dt fs} {
    variable pi
    set M [llength $x]
    set xw {}
    set m 0
    foreach y $x {
        set a [expr {2.0 * $pi * $m / $M}]
        lappend xw [expr {$y * (0.35875 - 0.48829 * cos($a) + 0.14128 * cos(2 * $a) - 0.01168 * cos(3 * $a))}]
        incr m
    }
    set out {}
    foreach f $fs { lappend out [DftMag $xw $dt $f] }
    return $out
}

# ---------------------------------------------------------------------------------------------
# spur_bound t v fc fm t0 t1 edges -> {sideband_dbc floor_dbc}
#
# The reference sideband of an oscillator's output against its carrier, and the spectrum's floor
# beside it, from the output's spectrum over [t0, t1] (a whole number N >= 4 of fm periods):
# - drift removal: the output's rising edges (edges, those inside the window) are fitted by
#   e(i) = a + b i + c i^2; the quadratic part (the carrier's frequency drifting over the window)
#   is taken out of the time axis: v is read at t = tau + c ((tau - a) / b)^2 on a uniform grid of
#   tau, 32 points a carrier period, over [t0 - D, t1 - D] (D = 10 ps, so that the read times stay
#   inside the data; |c i^2| over the window must stay under D). The linear part is a carrier
#   at 1 / b, read there.
# - mean removed, 4-term Blackman-Harris window; the DFT evaluated at the carrier fc' = 1 / b, at
#   fc' -+ fm, and at the floor's bins fc' -+ k / T (T = t1 - t0, k from N/2 to 3N/2, those within
#   5 bins of N left out: the window's main lobe is 4 bins wide each side).
# Returns the larger sideband and the largest floor bin, each in dB against the carrier.
# Fails on a window that is not N >= 4 whole fm periods (and N < 12, which leaves no floor bin),
# fewer than 8 edges in it, a quadratic
# drift of 10 ps or more, a window not inside the data, and no carrier.
proc ::measure::spur_bound {t v fc fm t0 t1 edges} {
    foreach n {fc fm t0 t1} { set $n [Num spur_bound $n [set $n]] }
    set t [Vec spur_bound t $t]
    set v [Vec spur_bound v $v]
    if {[llength $t] != [llength $v]} { Fail spur_bound "t has [llength $t] samples, v has [llength $v]" }
    Monotonic spur_bound t $t
    if {$fc <= 0 || $fm <= 0 || $fm >= $fc} { Fail spur_bound "need 0 < fm < fc (fc $fc, fm $fm)" }
    set T [expr {$t1 - $t0}]
    if {$T <= 0} { Fail spur_bound "empty window: t1 $t1 <= t0 $t0" }
    set N [expr {round($T * $fm)}]
    if {abs($T * $fm - $N) > 1e-6 || $N < 4} { Fail spur_bound "the window holds [expr {$T * $fm}] periods of fm, not a whole number of at least 4" }
    set D 10e-12
    if {$t0 - $D - $D < [lindex $t 0] || $t1 > [lindex $t end] + 1e-15} {
        Fail spur_bound "window \[$t0, $t1\] (less $D s) is not inside the data \[[lindex $t 0], [lindex $t end]\]"
    }
    set in {}
    foreach e [Edges spur_bound $edges] { if {$e >= $t0 && $e <= $t1} { lappend in $e } }
    set ne [llength $in]
    if {$ne < 8} { Fail spur_bound "$ne edges in the window (at least 8 needed)" }
    # least squares of e = a + b i + c i^2 (i centred for conditioning)
    set ic [expr {($ne - 1) / 2.0}]
    set S [lrepeat 5 0.0]; set R [lrepeat 3 0.0]
    set i 0
    foreach e $in {
        set x [expr {$i - $ic}]
        for {set p 0} {$p < 5} {incr p} { lset S $p [expr {[lindex $S $p] + $x ** $p}] }
        for {set p 0} {$p < 3} {incr p} { lset R $p [expr {[lindex $R $p] + $e * $x ** $p}] }
        incr i
    }
    lassign $S s0 s1 s2 s3 s4
    lassign $R r0 r1 r2
    # 3x3 normal equations by Cramer's rule
    set det [expr {$s0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    if {$det == 0} { Fail spur_bound "singular edge fit" }
    set a [expr {($r0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($r1 * $s4 - $s3 * $r2) + $s2 * ($r1 * $s3 - $s2 * $r2)) / $det}]
    set b [expr {($s0 * ($r1 * $s4 - $r2 * $s3) - $r0 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $r2 - $r1 * $s2)) / $det}]
    set c [expr {($s0 * ($s2 * $r2 - $s3 * $r1) - $s1 * ($s1 * $r2 - $s3 * $r0) + $r0 * ($s1 * $s3 - $s2 * $s2)) / $det}]
    if {$b <= 0} { Fail spur_bound "a period of $b s fitted" }
    if {abs($c) * $ic * $ic >= $D} { Fail spur_bound "a quadratic drift of [expr {abs($c) * $ic * $ic}] s over the window (at most $D s)" }
    set fcp [expr {1.0 / $b}]
    set Mn [expr {int(ceil($T * $fcp * 32))}]
    set dt [expr {$T / $Mn}]
    set x {}; set k 0; set sum 0.0
    while {$k < [llength $t] - 2 && [lindex $t [expr {$k + 1}]] <= $t0 - 2 * $D} { incr k }
    for {set m 0} {$m < $Mn} {incr m} {
        set tau [expr {$t0 - $D + $m * $dt}]
        set u [expr {($tau - $a) / $b}]
        set tt [expr {$tau + $c * $u * $u}]
        lassign [Interp $t $v $tt $k] y k
        lappend x $y
        set sum [expr {$sum + $y}]
    }
    set mean [expr {$sum / $Mn}]
    set x [lmap y $x { expr {$y - $mean} }]
    set fs [list $fcp [expr {$fcp - $fm}] [expr {$fcp + $fm}]]
    set kf {}
    for {set j [expr {$N / 2}]} {$j <= 3 * $N / 2} {incr j} {
        if {abs($j - $N) <= 5} continue
        lappend fs [expr {$fcp - $j / $T}] [expr {$fcp + $j / $T}]
    }
    if {[llength $fs] < 4} { Fail spur_bound "a window of $N fm periods leaves no floor bin (N >= 12 needed)" }
    set X [BhDft $x $dt $fs]
    set ac [lindex $X 0]
    if {$ac <= 0} { Fail spur_bound "no carrier" }
    set sb [expr {max([lindex $X 1], [lindex $X 2])}]
    set fl [tcl::mathfunc::max {*}[lrange $X 3 end]]
    if {$sb <= 0 || $fl <= 0} { Fail spur_bound "a tone of exactly zero amplitude (no dB value)" }
    return [list [expr {20.0 * log10($sb / $ac)}] [expr {20.0 * log10($fl / $ac)}]]
}

# ---------------------------------------------------------------------------------------------
# tone_amp t v f t0 t1 -> the amplitude (peak, in v's unit) of the tone at f in v over [t0, t1]
# (a whole number, at least 4, of periods of f): v resampled at 64 points a period, its straight
# line (mean and drift) removed, 4-term Blackman-Harris window, |X(f)| / (M a0 / 2).
# Fails on a window of no whole number of periods, or not inside the data.
proc ::measure::tone_amp {t v f t0 t1} {
    foreach n {f t0 t1} { set $n [Num tone_amp $n [set $n]] }
    set t [Vec tone_amp t $t]
    set v [Vec tone_amp v $v]
    if {[llength $t] != [llength $v]} { Fail tone_amp "t has [llength $t] samples, v has [llength $v]" }
    Monotonic tone_amp t $t
    set T [expr {$t1 - $t0}]
    if {$f <= 0 || $T <= 0} { Fail tone_amp "need f > 0 and t1 > t0" }
    set N [expr {round($T * $f)}]
    if {abs($T * $f - $N) > 1e-6 || $N < 4} { Fail tone_amp "the window holds [expr {$T * $f}] periods, not a whole number of at least 4" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end] + 1e-15} { Fail tone_amp "window not inside the data" }
    set Mn [expr {64 * $N}]
    set dt [expr {$T / $Mn}]
    set x {}; set k 0
    while {$k < [llength $t] - 2 && [lindex $t [expr {$k + 1}]] <= $t0} { incr k }
    for {set m 0} {$m < $Mn} {incr m} {
        lassign [Interp $t $v [expr {min($t0 + $m * $dt, [lindex $t end])}] $k] y k
        lappend x $y
    }
    set mm [expr {($Mn - 1) / 2.0}]
    set ym [expr {[tcl::mathop::+ {*}$x] / $Mn}]
    set sxy 0.0; set sxx 0.0; set m 0
    foreach y $x { set sxy [expr {$sxy + ($m - $mm) * ($y - $ym)}]; set sxx [expr {$sxx + ($m - $mm) ** 2}]; incr m }
    set sl [expr {$sxy / $sxx}]
    set m -1
    set x [lmap y $x { incr m; expr {$y - $ym - $sl * ($m - $mm)} }]
    set X [lindex [BhDft $x $dt [list $f]] 0]
    return [expr {$X / ($Mn * 0.35875 / 2.0)}]
}
