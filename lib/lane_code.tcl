# lane_code.tcl: a lane code's levels on the lane's code pins, as guphi_ctrl drives them
# (rtl/guphi_pkg.sv: lane_sel, lane_legs). Used by the benches that hold a lane (pi_mc, loop,
# monitor_spec); tests in tests/lane_code.test.
#
# A code c (0..127) is segment s = c[6:4] and step m = c[3:0]. The lane's pins:
#   s0..s2   the Gray code of s, g = s ^ (s >> 1): at each segment boundary one pin changes
#   t0..t15  t_i = (i < m) XOR s[0]: t_i = 1 puts leg i on the odd phase. In an even segment
#            (ph[s] even) m legs are on ph[s+1], the odd one; in an odd segment the legs on the
#            odd phase ph[s] are the 16 - m with i >= m. So every one-code step changes one t pin,
#            and a boundary (16k - 1 <-> 16k) changes one t pin and one s pin.
namespace eval lane_code {}

# {s0 s1 s2 t0 ... t15} as 0/1 for code c
proc lane_code::levels {c} {
    if {![string is integer -strict $c] || $c < 0 || $c > 127} { error "lane_code::levels: not a code 0..127: \"$c\"" }
    set s [expr {$c >> 4}]
    set m [expr {$c & 15}]
    set g [expr {$s ^ ($s >> 1)}]
    set out {}
    for {set b 0} {$b < 3} {incr b} { lappend out [expr {($g >> $b) & 1}] }
    for {set i 0} {$i < 16} {incr i} { lappend out [expr {($i < $m) ^ ($s & 1)}] }
    return $out
}

# The code that levels {s0 s1 s2 t0..t15} stand for (the inverse of levels)
proc lane_code::code {lv} {
    if {[catch {llength $lv} n] || $n != 19} { error "lane_code::code: 19 levels needed, got \"$lv\"" }
    foreach x $lv { if {$x ne "0" && $x ne "1"} { error "lane_code::code: not a level 0/1: \"$x\"" } }
    set g [expr {[lindex $lv 0] | ([lindex $lv 1] << 1) | ([lindex $lv 2] << 2)}]
    set s [expr {$g ^ ($g >> 1) ^ ($g >> 2)}]
    set t [lrange $lv 3 end]
    set ones [tcl::mathop::+ {*}$t]
    if {$s & 1} { set t [lmap x $t {expr {1 - $x}}] }
    set m [tcl::mathop::+ {*}$t]
    # a thermometer: legs 0..m-1 set, the rest clear
    for {set i 0} {$i < 16} {incr i} {
        if {[lindex $t $i] != ($i < $m)} { error "lane_code::code: t0..t15 are not a thermometer for segment $s: \"[lrange $lv 3 end]\"" }
    }
    if {$m == 16} { error "lane_code::code: all 16 legs stepped in segment $s: not a code" }
    return [expr {($s << 4) | $m}]
}

# The start state of a lane's 19 retiming latches (pi_ret: x, q, qb) at DC code C, as an .ic line
# for the lane instance INST (a name of the deck, e.g. xdut): each latch holds the level its code
# pin gives (x = q = d, qb = not d), as it does once its pulse has opened; the legs' NAND pairs and
# pi_mux's decoder follow from q and qb. From a guess of zero the 19 bistable latches leave no
# operating point, so the benches set them (benches/pi_mc.tcl, benches/monitor_spec.tcl).
proc lane_code::latch_ic {inst c vdd} {
    set lv [lane_code::levels $c]
    set ns {}
    foreach k {0 1 2} {
        set b [lindex $lv $k]
        lappend ns "v($inst.xrs$k.x)=[expr {$b * $vdd}]" "v($inst.g$k)=[expr {$b * $vdd}]" "v($inst.g${k}b)=[expr {(1 - $b) * $vdd}]"
    }
    for {set i 0} {$i < 16} {incr i} {
        set b [lindex $lv [expr {$i + 3}]]
        lappend ns "v($inst.xr$i.x)=[expr {$b * $vdd}]" "v($inst.q$i)=[expr {$b * $vdd}]" "v($inst.qb$i)=[expr {(1 - $b) * $vdd}]"
    }
    return ".ic [join $ns { }]\n"
}

# The start state of pi_out's duty-cycle loop (cells/pi_out.sch) in lane instance INST, as an .ic
# line for a run from zero (uic): the operating point the loop ends at in the nominal lane at code 0
# (pi_mc's deck, 14 ns from the earlier start state, the mean over its last nanosecond; tt, ss, ff,
# 2026-12-22): the sense filters' four nodes at vdd/2 (out's and o2's mean at 50 % duty; 0.484 to
# 0.503 vdd there); the integrator's output vc and the slicer's coupled gate gp at 0.3055 + 0.2843
# vdd (0.504, 0.495, 0.515 V at tt, ss, ff there, 0.700 to 0.744 vdd: a line through the three
# corners, which differ in vdd; within 0.3 mV of each); the other coupled gate gn, its reference
# vcm and stage 2's outputs rp, rn at 0.745 vdd (0.736 to 0.754 vdd there); the mirror's gate dm at
# 0.6 vdd (0.589 to 0.624) and its two source nodes sm, so at 0.94 vdd. The loop then corrects only
# a sample's own offset and the lane's power-up from there. Until 2026-12-22 the state was vdd/2
# and 0.74 vdd alone (vc 14 and 29 mV above these at tt and ff, 2 mV under at ss).
proc lane_code::dcc_ic {inst vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} { error "lane_code::dcc_ic: not a supply: \"$vdd\"" }
    set ns {}
    foreach n {da1 da2 db1 db2} { lappend ns "v($inst.xout.$n)=[expr {0.5 * $vdd}]" }
    set vc [format %.4f [expr {0.3055 + 0.2843 * $vdd}]]
    foreach n {vc gp} { lappend ns "v($inst.xout.$n)=$vc" }
    foreach n {gn vcm rp rn} { lappend ns "v($inst.xout.$n)=[format %.4f [expr {0.745 * $vdd}]]" }
    lappend ns "v($inst.xout.dm)=[format %.4f [expr {0.6 * $vdd}]]"
    foreach n {sm so} { lappend ns "v($inst.xout.$n)=[format %.4f [expr {0.94 * $vdd}]]" }
    return ".ic [join $ns { }]\n"
}
