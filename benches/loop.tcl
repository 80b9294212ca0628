# loop.tcl: the closed transistor loop (bench `loop`), a signoff command bench.
#
# What is simulated: guphi_top whole (spice/guphi_top.spice): pfd, cp, lpf, bias, the ring with its
# phase buffers, div8 and both lanes, every one of them transistors (the leaf cells' xschem
# netlists from SIGNOFF_NETLIST), at the corner of SIGNOFF_HEADER. The monitor is not in guphi_top
# yet (its cells are not built: signoff/pending); the bench drives its selects and enable all the
# same and loads mon_q, mon_clk with 1 Mohm, so that it runs as it is once the monitor is in.
#
# The bench around it:
# - supply: vdd = the corner's vdd, one source for all of guphi_top; the reference driver has its own
#   supply, so that its power is not counted.
# - reference: 500 MHz, from a pulse source with 20 ps edges through a 50 ohm source resistance
#   ({50*rscale}) into two inverters of transistors (nfin 2/3, then 4/6), which drive the pfd's ref
#   input: a real source impedance with real edges.
# - codes: band b3:0 and pump icp3:0 preset to the values that give 4 GHz at this corner (the table
#   below, from the vco bench at each corner); both lanes at fixed codes (lane 0 code 0, lane 1 code
#   45); the monitor's selects set to read ph0 against ph1, mon_en = 1. Codes and enables are DC levels at
#   vdd or 0, as the logic's outputs would hold them.
# - start: from rest (uic): the supply on at once, the control voltage and the filter's inner node at
#   vc0 near lock (.ic), the ring in a fixed state, every other node at 0 V. A pre-run of 3 reference
#   cycles with en = 0 (pump idle) times fb's first rising edge from that start and the reference
#   driver's delay; the run then places the reference's first edge at the pfd PHI0 = 50 ps ahead of
#   fb's (fb late by 50 ps), a phase error the loop must pull in.
#
# The run: a fixed count of reference cycles, NSETTLE = 100 (200 ns) for the error to settle, then
# NLOCK = 100 cycles of locked window: 400 ns. trap, maximum step 5 ps (50 steps a 250 ps cycle).
#
# Figures (each from the locked window, the last NLOCK reference cycles):
#   freq_err_ppm = |f(ph0) / (8 fref) - 1| x 1e6, f(ph0) the mean frequency of the buffered ring phase
#                  ph0 from its rising crossings of vdd/2 over the window;
#   spur_dbc     = the larger reference sideband at f0 +- fref against the carrier f0 = 8 fref, from the
#                  spectrum of v(ph0) over the window (measure::spur_dbc: uniform resampling, mean
#                  removed, Hann window, DFT evaluated at the carrier and the two sidebands; the window
#                  is 100 reference periods long, so its bins are 5 MHz apart);
#   power_mw     = mean of vdd x the supply's current over the window (loop, phase buffers and both
#                  lanes draw from that one supply);
#   settle_ns    = time from the start to the last reference cycle whose phase error (fb's rising edge
#                  against ref's at the pfd) differs by more than 2 ps from its mean over the window;
#   phase_err_ps = that mean static phase error, fb against ref (positive: fb late).
# It also writes lock.csv (t_ns, vc, f_ghz: control voltage and the frequency of ph0 averaged over each
# reference cycle) into its run folder, for the lock-transient plot.
#
# A missing input, an ngspice error, a transient that stops short, or too few edges makes it exit
# non-zero (lib/bench.tcl, lib/measure.tcl).

set here [file dirname [info script]]
source [file join $here .. lib bench.tcl]
source [file join $here .. lib measure.tcl]

# Presets a corner: band code, pump code and control voltage near lock. The band is the one whose
# tuning curve crosses 4 GHz nearest the middle of the pump's window, and vc0 that crossing, from the
# vco bench at each corner (signoff sim signoff/guphi.toml vco, 2026-12-18); the pump code keeps
# Icp x Kvco near 30 uA x 2 GHz/V, the product the filter was designed for (benches/behavioural.tcl),
# with Kvco of that band and the bias block's current at the corner (ibias 15, 11.9, 20.1 uA at tt,
# ss, ff; Icp = ibias / 4 x (1 + code)).
set presets {
    tt {band 6  icp 4 vc0 0.333}
    ss {band 1  icp 7 vc0 0.307}
    ff {band 12 icp 4 vc0 0.325}
}
set fref    500e6
set nratio  8
set nsettle 100
set nlock   100
set phi0    50e-12
set lane0_code 0
set lane1_code 45
set tmax    5e-12

proc bits {value n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {($value >> $i) & 1}] }
    return $out
}

# The lane code's select and thermometer levels, as guphi_top's l<k>s0..2 and l<k>t0..15 want them.
proc lane_levels {prefix code} {
    set lines {}
    set s [expr {$code >> 4}]
    set n [expr {$code & 15}]
    foreach b [bits $s 3] i {0 1 2} {
        lappend lines "v${prefix}s$i ${prefix}s$i 0 [expr {$b ? "{vdd}" : 0}]"
    }
    for {set i 0} {$i < 16} {incr i} {
        lappend lines "v${prefix}t$i ${prefix}t$i 0 [expr {$i < $n ? "{vdd}" : 0}]"
    }
    return [join $lines \n]
}

# Write a deck: the corner's presets P, enable level EN (1 or 0), reference delay TD, end time TEND,
# waveforms into WAVE.
proc write_deck {path p en td tend wave} {
    global fref lane0_code lane1_code tmax
    set tref [expr {1.0 / $fref}]
    set band [dict get $p band]; set icp [dict get $p icp]; set vc0 [dict get $p vc0]
    set codes {}
    foreach b [bits $band 4] i {0 1 2 3} { lappend codes "vb$i b$i 0 [expr {$b ? "{vdd}" : 0}]" }
    foreach b [bits $icp 4] i {0 1 2 3} { lappend codes "vicp$i icp$i 0 [expr {$b ? "{vdd}" : 0}]" }
    # monitor: ph0 against ph1
    foreach b [bits 0 4] i {0 1 2 3} { lappend codes "vsa$i sa$i 0 [expr {$b ? "{vdd}" : 0}]" }
    foreach b [bits 1 4] i {0 1 2 3} { lappend codes "vsb$i sb$i 0 [expr {$b ? "{vdd}" : 0}]" }
    set ports "ref en b0 b1 b2 b3 icp0 icp1 icp2 icp3"
    foreach k {0 1} {
        append ports " l${k}s0 l${k}s1 l${k}s2"
        for {set i 0} {$i < 16} {incr i} { append ports " l${k}t$i" }
    }
    append ports " sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 mon_en lane0 lane1 mon_q mon_clk fb vc vdd 0"
    set edge 20e-12
    set ic "v(vc)=$vc0 v(xtop.xpll.xlpf.n1)=$vc0"
    # the ring from a fixed state: x(k) of stage k high for odd k, their complements low
    foreach {node v} {n0 1 n5 0 n2 1 n7 0 n4 0 n1 1 n6 0 n3 1} {
        append ic " v(xtop.xpll.$node)=[expr {$v ? "{vdd}" : 0}]"
    }
    set f [open $path w]
    puts $f [bench::deck_head "guphi closed loop at [bench::env SIGNOFF_CORNER]" {
        spice/ring.spice spice/div8.spice spice/lane.spice
        spice/guphi_pll.spice spice/guphi_top.spice}]
    puts $f "
* supply of the IP, and the reference driver's own supply
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
* the reference: pulse source, 50 ohm, two inverters of transistors
vrefsrc rsrc 0 pulse(0 {vdd} $td $edge $edge [expr {$tref/2 - $edge}] $tref)
rsrc rsrc refin {50*rscale}
Nd1n ref1 refin 0 0 nmos_rvt l=20n nfin=2
Nd1p ref1 refin vdrv vdrv pmos_rvt l=20n nfin=3
Nd2n ref ref1 0 0 nmos_rvt l=20n nfin=4
Nd2p ref ref1 vdrv vdrv pmos_rvt l=20n nfin=6
cref1 ref1 0 {cwire}
* codes and enables
ven en 0 [expr {$en ? "{vdd}" : 0}]
vmonen mon_en 0 {vdd}
[join $codes \n]
[lane_levels l0 $lane0_code]
[lane_levels l1 $lane1_code]
xtop $ports guphi_top
rmonq mon_q 0 1meg
rmonclk mon_clk 0 1meg
* start from rest (uic): the supply on at once, the filter at vc0, the ring from a fixed state
.ic $ic
.option method=trap
.tran $tmax $tend 0 $tmax uic
.control
run
let tlast = time\[length(time)-1\]
echo \"tran_end = \$&tlast\"
set wr_singlescale
set wr_vecnames
wrdata $wave v(xtop.ph0) v(vc) v(ref) v(fb) i(vdd)
.endc
.end"
    close $f
}

set dir [bench::env SIGNOFF_DIR]
set corner [bench::env SIGNOFF_CORNER]
if {![dict exists $presets $corner]} { error "loop: no preset for corner $corner" }
set p [dict get $presets $corner]
set vdd [bench::env SIGNOFF_VDD]
set half [expr {$vdd / 2.0}]
set tref [expr {1.0 / $fref}]
bench::spiceinit $dir

# Pre-run: 3 reference cycles with the currents off (en = 0: the pump idle, vc held at vc0), to find
# when fb's second rising edge comes from rest, and the reference driver's delay.
set td_pre [expr {$tref / 2}]
set deck [file join $dir loop_pre.sp]
set tpre [expr {3 * $tref}]
write_deck $deck $p 0 $td_pre $tpre loop_pre.txt
bench::ngspice $dir $deck $tpre
lassign [measure::read_wrdata [file join $dir loop_pre.txt]] t ph0 vc refd fb ivdd
set fbe [measure::crossings $t $fb $half rise]
set fbe [lmap e $fbe { expr {$e > 0.2 * $tref ? $e : [continue]} }]
set rde [measure::crossings $t $refd $half rise]
if {[llength $fbe] < 1 || [llength $rde] < 1} { error "loop: the pre-run gave no fb or ref edge" }
set tdrv [expr {[lindex $rde 0] - $td_pre}]
# The run: the reference's edge at the pfd PHI0 ahead of fb's (fb late by PHI0: the loop must pull in).
set td [expr {[lindex $fbe 0] - $phi0 - $tdrv}]
while {$td < 0.1 * $tref} { set td [expr {$td + $tref}] }
set deck [file join $dir loop.sp]
set tend [expr {($nsettle + $nlock) * $tref}]
write_deck $deck $p 1 $td $tend loop_wave.txt
bench::ngspice $dir $deck $tend

lassign [measure::read_wrdata [file join $dir loop_wave.txt]] t ph0 vc refd fb ivdd
# The locked window: the last NLOCK reference cycles (its end clamped to the last time point, which
# may differ from tend by rounding).
set t1 [expr {min($tend, [lindex $t end])}]
set t0 [expr {$t1 - $nlock * $tref}]

set edges [measure::crossings $t $ph0 $half rise]
set win {}
foreach e $edges { if {$e >= $t0} { lappend win $e } }
set f [measure::mean_freq $win]
set f0 [expr {$nratio * $fref}]
bench::figure freq_err_ppm [measure::freq_err_ppm $f $f0]
bench::figure spur_dbc [measure::spur_dbc $t $ph0 $f0 $fref $t0 $t1]
bench::figure power_mw [expr {1e3 * [measure::mean_power $t [lrepeat [llength $t] $vdd] $ivdd $t0 $t1]}]

# Static phase error and settling: fb's rising edge against the reference's at the pfd.
set redges [measure::crossings $t $refd $half rise]
set fedges [measure::crossings $t $fb $half rise]
set pairs {}
foreach r $redges {
    # the fb edge nearest this reference edge
    set best {}
    foreach e $fedges {
        if {$best eq "" || abs($e - $r) < abs($best - $r)} { set best $e }
        if {$e > $r + $tref} break
    }
    if {$best ne "" && abs($best - $r) < $tref / 2} { lappend pairs [list $r [expr {$best - $r}]] }
}
set inwin {}
foreach p $pairs { if {[lindex $p 0] >= $t0} { lappend inwin [lindex $p 1] } }
if {[llength $inwin] < $nlock / 2} { error "loop: fb and ref edges do not pair up in the locked window" }
set mean [expr {[tcl::mathop::+ {*}$inwin] / double([llength $inwin])}]
set settle 0.0
foreach p $pairs {
    if {abs([lindex $p 1] - $mean) > 2e-12} { set settle [lindex $p 0] }
}
bench::figure phase_err_ps [expr {$mean * 1e12}]
bench::figure settle_ns [expr {$settle * 1e9}]

# lock.csv: per reference cycle, the control voltage and the mean frequency of ph0.
set csv [open [file join $dir lock.csv] w]
puts $csv "t_ns,vc,f_ghz"
set k 0
set n [llength $t]
for {set c 1} {$c * $tref <= $tend} {incr c} {
    set ta [expr {($c - 1) * $tref}]; set tb [expr {$c * $tref}]
    set es {}
    foreach e $edges { if {$e >= $ta && $e < $tb} { lappend es $e } }
    while {$k < $n - 1 && [lindex $t $k] < $tb} { incr k }
    if {[llength $es] >= 2} {
        puts $csv [format "%.4f,%.5f,%.6f" [expr {$tb * 1e9}] [lindex $vc $k] [expr {1e-9 * [measure::mean_freq $es]}]]
    }
}
close $csv
