# phase_src.tcl: the benches' ring-like phase sources, a smooth source behind a resistor into the
# project's phase_buf, so that a bench's phases reach their loads with a phase buffer's edge:
#     v(t) = vdd/2 (1 + tanh(a sin(2 pi (t - delay) / T)) / tanh(a))
# a chosen so that the slope at vdd/2, vdd/2 a (2 pi / T) / tanh(a), is that of a ring node (17 mV/ps
# at 4 GHz: cells/phase_buf.sch, "about 17 mV/ps", a design run at tt). Smooth, not a pulse: a
# pulse's corners crowd the time steps (pi_mc's header). Used by benches/pi_mc.tcl and
# benches/monitor_spec.tcl.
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
