# phase_src.tcl: the benches' ring-like phase sources, a smooth source behind a resistor into the
# project's phase_buf, so that a bench's phases reach their loads with a phase buffer's edge:
#     v(t) = vdd/2 (1 + tanh(a sin(2 pi (t - delay) / T)) / tanh(a))
# a chosen so that the slope at vdd/2, vdd/2 a (2 pi / T) / tanh(a), is that of a ring node (17 mV/ps
# at 4 GHz: cells/phase_buf.sch, "about 17 mV/ps", a design run at tt). Smooth, not a pulse: a
# pulse's corners crowd the time steps (pi_mc's header). Used by benches/pi_mc.tcl and
# benches/monitor_spec.tcl; line_stopped (below) by benches/pi_dcc_stop.tcl.
namespace eval phase_src {
    # the slope at vdd/2 (V/s): about the ring's own
    variable slope 17e9
}

# The shape factor a whose slope at vdd/2 is WANT_SLOPE (V/s, phase_src::slope if none; bisection, a / tanh(a) grows with a);
# vdd in V, T in s. A slope that a sine of amplitude vdd/2 already exceeds fails.
proc phase_src::shape_a {vdd T {want_slope {}}} {
    set sl [expr {$want_slope eq {} ? $phase_src::slope : $want_slope}]
    set want [expr {$sl / ($vdd / 2.0 * 2 * 3.141592653589793 / $T)}]
    if {$want <= 1.0} { error "phase_src::shape_a: a sine is already steeper than [expr {$sl * 1e-9}] mV/ps" }
    set lo 1e-6; set hi 50.0
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        if {$m / tanh($m) < $want} { set lo $m } else { set hi $m }
    }
    return [expr {($lo + $hi) / 2}]
}

# The source's line: B source NAME from node P to ground, shape A, period T and delay DL (s).
proc phase_src::line {name p vdd T a dl} {
    return "$name $p 0 v = [format %.6g [expr {$vdd / 2.0}]] * (1 + tanh([format %.6g $a] * sin([format %.10g [expr {2 * 3.141592653589793 / $T}]] * (time - [format %.6e $dl]))) / [format %.8g [expr {tanh($a)}]])"
}

# ---- a phase that stops and restarts (benches/pi_dcc_stop.tcl)
# The same source with its time argument held: v(tw), tw = time before the hold instant h, h from h
# to h + ts, time - ts after. Held at h, the source keeps the level it had at h; with ts a whole
# number of periods it then resumes at the phase it would have had without the stop. The benches
# hold each phase at one of its extremes (slope zero there), so that the held waveform is smooth:
# a level of vdd or 0 exactly, entered and left with no corner.

# The instant at or after T1 at which a phase of delay DL (period T) is held, and its level there
# (1: vdd, 0: 0 V), for MODE
#   held: its first extreme at or after t1, a peak (vdd) at dl + T/4 + n T or a trough (0 V) at
#         dl + 3 T/4 + n T: each phase ends the edge it is in and stays at that rail, as a ring's
#         nodes stop when its stages stop switching (a phase rising at t1 stays high; ph[k] and
#         ph[k+4], half a period apart, always stop at opposite levels)
#   low:  its first trough at or after t1: every phase low, as a ring whose supply is cut leaves
#         its buffers' outputs
# Returns {h level}.
proc phase_src::hold_at {mode T dl t1} {
    foreach {nm x} [list T $T dl $dl t1 $t1] {
        if {![string is double -strict $x] || $x != $x} { error "phase_src::hold_at: $nm is not a number: \"$x\"" }
    }
    if {$T <= 0} { error "phase_src::hold_at: T must be positive, not $T" }
    # the extremes: peaks at dl + T/4 + n T, troughs at dl + 3T/4 + n T
    set pk [expr {$dl + $T / 4.0 + $T * ceil(($t1 - $dl - $T / 4.0) / $T - 1e-9)}]
    set tr [expr {$dl + 3 * $T / 4.0 + $T * ceil(($t1 - $dl - 3 * $T / 4.0) / $T - 1e-9)}]
    switch -- $mode {
        held { return [expr {$pk <= $tr ? [list $pk 1] : [list $tr 0]}] }
        low  { return [list $tr 0] }
        default { error "phase_src::hold_at: mode must be held or low, not \"$mode\"" }
    }
}

# The source's line as phase_src::line, held from H for TS (s): see above.
proc phase_src::line_stopped {name p vdd T a dl h ts} {
    foreach {nm x} [list h $h ts $ts] {
        if {![string is double -strict $x] || $x != $x} { error "phase_src::line_stopped: $nm is not a number: \"$x\"" }
    }
    if {$ts <= 0} { error "phase_src::line_stopped: the stop must be longer than 0, not $ts" }
    set hs [format %.9e $h]
    set he [format %.9e [expr {$h + $ts}]]
    set tw "((time < $hs) ? time : ((time < $he) ? $hs : (time - [format %.9e $ts])))"
    return "$name $p 0 v = [format %.6g [expr {$vdd / 2.0}]] * (1 + tanh([format %.6g $a] * sin([format %.10g [expr {2 * 3.141592653589793 / $T}]] * ($tw - [format %.6e $dl]))) / [format %.8g [expr {tanh($a)}]])"
}
