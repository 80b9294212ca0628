# ring_deck.tcl: the oscillator deck that the vco and ring_mc benches share (Tcl 8.6).
#
# The circuit: `ring` (spice/ring.spice: four ring_stage, the dummies of the ninth buffer) with its
# eight phase_buf (n0..n7 -> ph0..ph7) and div8 (spice/div8.spice: the ninth buffer and three
# tspc_div2) on n0, every leaf cell from SIGNOFF_NETLIST. Each phase ph(k) carries its real loads:
# one pi_mux input in each of two lanes and one mon_mux input (lane 0 select s2:0 = 0, lane 1
# select 2; mon_mux sa = 0, sb = 1, in8 and in9 tied to vss), or, where SIGNOFF_NETLIST lacks
# pi_mux or mon_mux, transistor stand-ins of about their inputs' size (the vco bench's header has
# the sizes). The mux outputs carry {2f*cscale} each (the lanes' pi_leg, the monitor's XOR), div8's
# fb {0.5f*cscale} (the pfd's fb input). The loads have their own supply (vddl). Supplies ramp from
# 0 in 50 ps, and a 200 uA, 30 ps current pulse out of n0 at 80 ps starts the ring from a fixed
# state (the run is from rest, uic). Band bits are DC levels at vdd or 0, as the logic's outputs
# hold them; vc is a source given by the caller (a PWL of held levels), standing for the loop
# filter's node. The ring's en (its kick, cells/ring_kick.sch, in the ring) is on the supply vdd
# (the deck's source), so the kick is off and the ring free, unless the caller names another net.
#
#   ring_deck::loads netlist       -> {real_pi real_mon}: which loads SIGNOFF_NETLIST's text allows
#   ring_deck::circuit title vdd band vcsrc real_pi real_mon ?opts?
#                                  -> the deck's text up to its .control block; opts a dict:
#                                     en NET (the ring's en, default vdd), kick 0|1 (the start
#                                     pulse into n0, default 1), ramp S (the supplies' ramp from 0,
#                                     default 50e-12; 0 for DC sources)
#   ring_deck::loads_text real_pi real_mon -> the subcircuit vco_loads
#
# Each bench writes its own .control block (analysis, mismatch, what it saves) after the circuit.

namespace eval ring_deck {}

# Which loads the netlist text NTXT holds. Fails when it lacks a cell of the ring, its buffers or
# div8; prints which loads it uses (`note: loads ...`).
proc ring_deck::loads {ntxt} {
    foreach c {ring_stage ring_kick phase_buf tspc_div2} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$c\\s" $ntxt]} {
            error "ring_deck: SIGNOFF_NETLIST has no subcircuit $c"
        }
    }
    set real_pi  [regexp -nocase -line {^\s*\.subckt\s+pi_mux\s} $ntxt]
    set real_mon [regexp -nocase -line {^\s*\.subckt\s+mon_mux\s} $ntxt]
    puts "note: loads pi_mux [expr {$real_pi ? {real cell} : {stand-in}}],\
          mon_mux [expr {$real_mon ? {real cell} : {stand-in}}]"
    return [list $real_pi $real_mon]
}

# The circuit of the deck, from its title line to `.option method=trap`: the corner's header, the
# cells, ring and div8, the loads, the supplies at VDD, the control-voltage source VCSRC (its
# value, e.g. "pwl(0 0.3 ...)"), band code BAND (0..15) on b3:0, the ring, its buffers, div8 and the
# start pulse; OPTS as in the header (en, kick, ramp).
proc ring_deck::circuit {title vdd band vcsrc real_pi real_mon {opts {}}} {
    set o [dict merge {en vdd kick 1 ramp 50e-12} $opts]
    foreach k [dict keys $o] { if {$k ni {en kick ramp}} { error "ring_deck::circuit: unknown option $k" } }
    set ramp [dict get $o ramp]
    if {![string is double -strict $ramp] || $ramp < 0} { error "ring_deck::circuit: ramp must be a time >= 0, not \"$ramp\"" }
    set sup [expr {$ramp > 0 ? "pwl(0 0 $ramp $vdd)" : $vdd}]
    set bits {}
    for {set k 0} {$k < 4} {incr k} { lappend bits [expr {(($band >> $k) & 1) ? $vdd : 0}] }
    set L {}
    lappend L [bench::deck_head $title {spice/ring.spice spice/div8.spice}]
    lappend L [loads_text $real_pi $real_mon]
    lappend L "vdd vdd 0 $sup"
    lappend L "vddl vddl 0 $sup"
    lappend L "vvc vc 0 $vcsrc"
    for {set k 0} {$k < 4} {incr k} { lappend L "vb$k b$k 0 [lindex $bits $k]" }
    lappend L "xring vc b0 b1 b2 b3 [dict get $o en] n0 n1 n2 n3 n4 n5 n6 n7 vdd 0 ring"
    for {set k 0} {$k < 8} {incr k} { lappend L "xpb$k n$k ph$k vdd 0 phase_buf" }
    lappend L "xdiv n0 fb vdd 0 div8"
    lappend L "cfb fb 0 {0.5f*cscale}"
    if {[dict get $o kick]} { lappend L "ikick n0 0 pulse(0 200u 80p 10p 10p 30p 1)" }
    lappend L "xload ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddl 0 vco_loads"
    lappend L ".option method=trap"
    return [join $L \n]
}

# The loads on ph0..ph7, on their own supply: real pi_mux and mon_mux where the netlist has them,
# transistor stand-ins where it does not.
proc ring_deck::loads_text {real_pi real_mon} {
    set L {}
    lappend L ".subckt vco_loads ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss"
    if {$real_pi} {
        # lane 0 segment 0, lane 1 segment 2: the select pins (g0 g0b g1 g1b g2 g2b, the Gray code of
        # the segment and its complement, as the lane's retiming latches give them) as DC levels
        lappend L "xpi0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss vdd vss vdd vss vdd a0p a0n b0p b0n a0d b0d vdd vss pi_mux"
        lappend L "xpi1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss vdd vss vss vdd a1p a1n b1p b1n a1d b1d vdd vss pi_mux"
        foreach n {a0p a0n b0p b0n a1p a1n b1p b1n} { lappend L "c$n $n vss {2f*cscale}" }
    } else {
        for {set k 0} {$k < 8} {incr k} {
            foreach l {0 1} {
                lappend L "Npi${k}${l}p pio${k}${l} ph$k vdd vdd pmos_lvt l=20n nfin=4"
                lappend L "Npi${k}${l}n pio${k}${l} ph$k vss vss nmos_lvt l=20n nfin=4"
                lappend L "cpi${k}${l} pio${k}${l} vss {1f*cscale}"
            }
        }
    }
    if {$real_mon} {
        # sa = 0 (in0), sb = 1 (in1): DC levels; in8, in9 (the lanes) tied to vss
        lappend L "xmm ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss vss vss vss vss vss vdd vss vss vss ma mb vdd vss mon_mux"
        lappend L "cma ma vss {2f*cscale}"
        lappend L "cmb mb vss {2f*cscale}"
    } else {
        for {set k 0} {$k < 8} {incr k} {
            lappend L "Nmm${k}p mmo$k ph$k vdd vdd pmos_lvt l=20n nfin=2"
            lappend L "Nmm${k}n mmo$k ph$k vss vss nmos_lvt l=20n nfin=2"
            lappend L "cmm$k mmo$k vss {1f*cscale}"
        }
    }
    lappend L ".ends vco_loads"
    return [join $L \n]
}
