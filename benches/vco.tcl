# vco.tcl: the oscillator bench (bench `vco`), a signoff command bench.
#
# What is simulated, at the corner of SIGNOFF_HEADER: `ring` (spice/ring.spice: four ring_stage, the
# dummies of the ninth buffer) with its eight phase_buf (n0..n7 -> ph0..ph7) and div8 (spice/div8.spice,
# the ninth buffer and three tspc_div2) on n0; every leaf cell is its xschem netlist from SIGNOFF_NETLIST.
# Each phase ph(k) carries its real loads: one pi_mux input in each of two lanes and one mon_mux input
# (inputs in0..in7 of mon_mux are ph0..ph7). Where SIGNOFF_NETLIST holds the subcircuits pi_mux and
# mon_mux, the bench uses them (lane 0 select s2:0 = 0, lane 1 select 2, mon_mux selects sa = 0,
# sb = 1, in8 and in9 tied to vss); where it does not, each is stood in for by transistors of about
# its input's size: per phase an inverter of nfin 4/4 (lvt) for each lane's pi_mux input and one of
# nfin 2/2 for the mon_mux input, each output loaded by {1f*cscale}. The bench prints which it used
# (`note: loads ...`) and lists the real ones in its `cell`. The mux outputs are loaded by
# {2f*cscale} each, for the stages after them (the lanes' 16 pi_leg, the monitor's XOR).
# div8's fb drives {0.5f*cscale} for the pfd's fb input. The loads have their own supply (vddl), so
# the power figure is that of ring, phase buffers and divider.
# The circuit is written by lib/ring_deck.tcl, which the mismatch bench ring_mc shares.
# The cells' identical parallel legs are merged (lib/merge.tcl, merge::use; its header has the
# rule; not in ring_mc, whose mismatch is on every device): the decks include the run folder's
# cells_merged.spice, in which ring_stage, phase_buf and pi_mux hold one leg of each group of
# identical ones with m = K on every device and its wire capacitors K times over (ring_stage 88
# devices -> 36, phase_buf 20 -> 4, pi_mux 182 -> 158). Checked (2026-12-20, tt, band 6 alone,
# VCO_BANDS=6 with and without MERGE_LEGS=0, commit d95cff8): the same 2582 time points, every
# rising edge of ph0 and fb within 0.05 fs, the four frequencies and powers the same to the digits
# of vco_points.csv, the mean supply current within 1e-7 of itself; 86 CPU seconds against 113.
# MERGE_LEGS = 0 (a design check; signoff never sets it) runs the cells unmerged.
#
# Control window: the charge pump's compliance window, in which its up and down currents stay within
# 10 % of nominal, is taken as vc = 0.20 to 0.45 V. In CI each of the 16 bands is run at the four
# control voltages that the figures and the band table need: the window's ends, 0.20 and 0.45 V
# (each band's least and greatest frequency, for f_low, f_high and every band's span in the
# overlap), and 0.30 and 0.35 V, either side of the window's middle 0.325 V, where the band table
# (model/band_table.py, model/export_tuning.py through model/tuning.py) reads each band's frequency
# (between the two) and its gain (the slope between them). With VCO_CURVES=1 in the environment
# (`make vco-curves`, not CI) the bench runs the five-point tuning curves instead (0.2, 0.2625,
# 0.325, 0.3875, 0.45 V) and the target plots them. A band's least and greatest frequency are taken
# over its points, as with five; the bench notes any band whose frequency does not rise from point
# to point (`note: band B: f does not rise with vc`), where the window's ends might not be its
# extremes. With VCO_LEVELS="0.2000 0.2125 ... 0.4500" (a design aid that signoff never sets; the
# bench prints a note) it runs the listed levels instead: `make tuning` runs 21, 12.5 mV apart, for
# the band table's local slopes (model/band_table.py); `VCO_LEVELS=... signoff sim
# signoff/guphi.toml vco --corner C --out build/vco_dense_C` (the bench of 98ecfc2, 2026-12-22
# 11:34-12:10 UTC, the three corners side by side beside other runs) took 19.5 / 22.9 / 22.9 CPU
# minutes at tt / ss / ff (330.0 / 467.9 / 248.7 simulated ns; at ff bands 12 to 15 ran again at
# half the step), with f_low, f_high and overlap as CI's four levels give them. Band
# bits are DC levels at vdd or 0, as the logic's outputs hold them. vc is an ideal source: it stands
# for the loop filter's node.
#
# The run: one ngspice run a band (16 a corner), trap, in SIGNOFF_DIR with one thread. Each run
# starts from rest (uic: the supply ramps from 0 in 50 ps, and a 200 uA, 30 ps current pulse out of
# n0 at 80 ps starts the ring from a fixed state), then holds vc at each of its points for a window of
# 3.3 estimated periods; the first window starts its count 0.25 ns plus one estimated period after
# the start. The estimate is the period measured at the same vc in the band before, times 1.12 (the
# next band is slower by less than 12 %); band 0 starts from 250 ps (its slowest, ss with the wire
# doubled at vc = 0.20 V, is about 205 ps). Maximum step: the band's
# shortest estimated period / 64 (at least 50 steps a cycle), held within 1 to 4 ps (3.7 ps in
# band 6, the band of 4 GHz, at tt); band 0, whose period is not known yet, 1.5 ps. A band whose
# window has too few edges is run again with windows twice as long; one whose ngspice run fails is
# run again with half the maximum step (each noted in the output; at most three runs a band). At
# ff, band 0 failed ("timestep too small") with a 4 ps step, the reason for both rules; in the
# recorded ff run, bands 14 and 15 failed at 4 ps and passed at 2 ps. Checked against a maximum step
# of 1 ps at tt, bands 5 to 7 (VCO_TMAX=1e-12 and VCO_BANDS="5 6 7" in the environment): the 15
# frequencies read 0.09 % to 0.19 % lower (one 0.06 % higher) than with 1 ps, and the overlap of
# those three bands 63.4 % against 63.1 %.
#
# Frequency: from the rising crossings of ph0 (a buffered phase) at vdd/2 (measure::crossings). In
# each window the period that holds the vc step is left out (the count starts at the window's first
# edge), and the frequency is measure::mean_freq over the next NCOUNT = 2 whole periods (3 edges).
# A vc step settles within the period that holds it: checked at tt, band 6, a step of vc from 0.20
# to 0.45 V; the first whole period after it was within 0.02 ps of the steady one.
# Power: measure::mean_power of vdd x i(vdd) over the same periods.
# Divider: every whole period of fb (rising to rising) after the start must hold exactly 8 rising
# edges of ph0, and the parts before the first fb edge after the start and after the last at most 8
# each (a run holds about 13 ring periods after the start, so a band may have no whole fb period);
# the count of periods and parts that do not is div8_errors, the whole periods checked div8_periods
# (none in any band fails the bench).
#
# Figures (GHz, %; measure::band_figures over the bands {code fmin fmax}, fmin and fmax the lowest and
# highest frequency of that band over the vc window):
#   f_low_ghz    lowest frequency of the slowest band (code 15)
#   f_high_ghz   highest frequency of the fastest band (code 0)
#   overlap_pct  least (f_hi[k+1] - f_lo[k]) / min(span[k], span[k+1]) x 100 over adjacent codes
#                k, k+1 of which either reaches into 3.5-4.5 GHz (span = fmax - fmin of a band)
#   power_mw     ring + phase buffers + div8 at the window whose frequency is closest to 4 GHz
#   f_power_ghz  the frequency of that window
#   div8_errors  fb periods that did not hold 8 ring periods, or parts that held more (0 when div8
#                divides at every point)
#   div8_periods the whole fb periods checked, over all bands
# Files in SIGNOFF_DIR: vco_tuning.csv (band,vc,f_ghz), vco_points.csv (band,vc,f_ghz,p_mw),
# vco_bands.csv (band, f at the window's ends, mean and largest oscillator gain in GHz/V), the decks
# vco_bNN.cir and their logs.
#
# Cost: it prints cpu_min (its ngspice runs' user and system time), sim_ns (the simulated time of the
# runs that reached their end) and devices (transistors in the first band's expanded deck: 753 with
# the legs merged, of which 316 in the two pi_mux and 208 in mon_mux; 1153 unmerged, 1137 before the
# ring of 2026-12-20). Before the merge, with four points a band (signoff sim
# signoff/guphi.toml vco --corner C, 2026-12-20, the ring of 385f09e, beside about eight other
# ngspice runs on the machine): tt 70.2 simulated ns, 23.6 CPU minutes; ss 98.3 ns, 25.3; ff 53.6 ns,
# 26.2. With five points (CI run of 3d69170, 2026-12-19, the ring before): 88.3, 123.9, 67.3 ns and
# 23.6, 28.7, 26.0 CPU minutes. The simulated time falls by a fifth; most of what is left is the
# slow bands, whose 4 ps cap on the step gives them up to 170 steps a period. With the legs merged
# (signoff sim signoff/guphi.toml vco --corner C, 2026-12-20, the bench code of d95cff8, beside
# other ngspice runs): tt 15.3, ss 17.6, ff 15.9 CPU minutes for the same simulated time (70.2,
# 98.3, 53.6 ns);
# f_low_ghz 2.159, 1.449, 3.053, f_high_ghz 8.339, 6.111, 10.417, overlap_pct 52.8, 31.8, 56.8.
#
# A missing input, an ngspice error, a transient that stops short, too few edges or a failed
# measurement makes it exit non-zero (lib/bench.tcl, lib/measure.tcl).

set here [file dirname [info script]]
source [file join $here .. lib bench.tcl]
source [file join $here .. lib measure.tcl]
source [file join $here .. lib ring_deck.tcl]
source [file join $here .. lib merge.tcl]

# RING_START=1 (make ring-start; signoff sets none): the ring's start from its latched state and
# from a cold chip (benches/ring_start.tcl, a design bench, not a row) runs in this bench's place,
# on the header and netlist that signoff gives this entry.
if {[info exists env(RING_START)] && $env(RING_START) ni {"" 0}} {
    puts "note: RING_START = $env(RING_START) from the environment: benches/ring_start.tcl runs, not the vco bench"
    source [file join $here ring_start.tcl]
}

# the control voltages of a band's run: CI's four (the window's ends for the figures, and 0.30 and
# 0.35 V on either side of the window's middle for the band table's frequency and gain there), or,
# with VCO_CURVES=1 in the environment (make vco-curves), the five-point tuning curves
set vcs_ci     {0.2 0.3 0.35 0.45}
set vcs_curves {0.2 0.2625 0.325 0.3875 0.45}
set vcs $vcs_ci
if {[info exists env(VCO_CURVES)] && $env(VCO_CURVES) ne {} && $env(VCO_CURVES) ne {0}} {
    set vcs $vcs_curves
}
# design aid (signoff never sets it): VCO_LEVELS="0.20 0.2125 ... 0.45" runs each band at the listed
# control voltages instead (rising, within the window 0.20-0.45 V, at least 3), for a dense tuning
# (the band table's local gains, model/band_table.py); the csv files then give vc to 4 digits.
# The figures are then those of the listed levels (f_low and f_high the window's ends only if
# 0.20 and 0.45 V are listed).
set vc_fmt %.3f
proc levels_from_env {text} {
    set out {}
    foreach v $text {
        if {![string is double -strict $v]} { error "VCO_LEVELS: $v is not a number" }
        if {$v < 0.2 - 1e-9 || $v > 0.45 + 1e-9} { error "VCO_LEVELS: $v V is outside the window 0.20-0.45 V" }
        if {[llength $out] && $v <= [lindex $out end]} { error "VCO_LEVELS: $v does not rise from [lindex $out end]" }
        lappend out $v
    }
    if {[llength $out] < 3} { error "VCO_LEVELS: [llength $out] levels, fewer than 3" }
    return $out
}
if {[info exists env(VCO_LEVELS)] && [string trim $env(VCO_LEVELS)] ne {}} {
    if {$vcs ne $vcs_ci} {
        puts stderr "vco: VCO_LEVELS and VCO_CURVES are both set"
        exit 1
    }
    if {[catch {levels_from_env $env(VCO_LEVELS)} vcs]} {
        puts stderr "vco: $vcs"
        exit 1
    }
    set vc_fmt %.4f
    puts "note: design aid: VCO_LEVELS set, [llength $vcs] control voltages a band ([lindex $vcs 0] to [lindex $vcs end] V), not signoff's four"
}
set nsettle 0
set ncount  2
set nbands  16
set wlen    3.3
set tkick   0.25e-9
set tguess  250e-12
set grow    1.12

set sim_s 0.0
set ndev 0
proc main {} {
    global vcs nsettle ncount nbands wlen tguess grow env vc_fmt
    set dir     [bench::env SIGNOFF_DIR]
    bench::give_way   ;# nice 19, so that CI's single long runs take the cores first (lib/bench.tcl)
    set corner  [bench::env SIGNOFF_CORNER]
    set vdd     [bench::env SIGNOFF_VDD]
    set header  [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    foreach f [list $header $netlist] {
        if {![file exists $f]} { error "vco: missing $f" }
    }
    file mkdir $dir
    bench::spiceinit $dir
    set fh [open $netlist r]; set ntxt [read $fh]; close $fh
    lassign [ring_deck::loads $ntxt] real_pi real_mon
    # the cells' identical parallel legs merged (lib/merge.tcl; the header)
    merge::use $dir
    # design-check knobs (signoff sets neither): VCO_TMAX fixes the maximum step, VCO_BANDS runs
    # only the listed (consecutive) band codes
    set tmax_fixed [expr {[info exists env(VCO_TMAX)] ? $env(VCO_TMAX) : {}}]
    set blist [expr {[info exists env(VCO_BANDS)] ? $env(VCO_BANDS) : {}}]
    if {$blist eq {}} { for {set b 0} {$b < $nbands} {incr b} { lappend blist $b } }

    set rows {}        ;# band vc f p
    set bands {}       ;# {code fmin fmax}
    set bandrows {}
    set diverr 0
    set divper 0
    set prev {}
    foreach b $blist {
        if {$prev eq {}} {
            set test [lrepeat [llength $vcs] $tguess]
        } else {
            set test [lmap p $prev {expr {$p * $grow}}]
        }
        set res {}
        set tscale 1.0
        set tries 0
        while 1 {
            incr tries
            if {![catch {run_band $dir $b $test $vdd $header $netlist $real_pi $real_mon $tmax_fixed \
                             [expr {$prev eq {}}] $tscale} res opts]} break
            if {$tries >= 3} { return -options $opts $res }
            if {[string match "vco: too few edges*" $res]} {
                puts "note: band $b: $res; running it again with windows twice as long"
                set test [lmap p $test {expr {2.0 * $p}}]
            } elseif {[string match "bench: ngspice*" $res] || [string match "bench: a transient stopped*" $res]} {
                puts "note: band $b: [string range $res 0 200]; running it again with half the maximum step"
                set tscale [expr {$tscale / 2.0}]
            } else {
                return -options $opts $res
            }
        }
        lassign $res pts derr nwhole
        incr diverr $derr
        incr divper $nwhole
        set prev {}
        set fs {}
        foreach vc $vcs pt $pts {
            lassign $pt f p
            lappend rows [list $b $vc $f $p]
            lappend prev [expr {1.0 / $f}]
            lappend fs $f
        }
        for {set j 1} {$j < [llength $fs]} {incr j} {
            if {[lindex $fs $j] <= [lindex $fs $j-1]} { puts "note: band $b: f does not rise with vc ($fs)"; break }
        }
        set fmin [tcl::mathfunc::min {*}$fs]
        set fmax [tcl::mathfunc::max {*}$fs]
        lappend bands [list $b $fmin $fmax]
        # oscillator gain: mean over the window, and the largest slope between adjacent points
        set kmean [expr {([lindex $fs end] - [lindex $fs 0]) / ([lindex $vcs end] - [lindex $vcs 0])}]
        set kmax 0.0
        for {set j 1} {$j < [llength $vcs]} {incr j} {
            set k [expr {([lindex $fs $j] - [lindex $fs $j-1]) / ([lindex $vcs $j] - [lindex $vcs $j-1])}]
            if {abs($k) > abs($kmax)} { set kmax $k }
        }
        lappend bandrows [list $b [lindex $fs 0] [lindex $fs end] $kmean $kmax]
    }

    # files
    set fh [open [file join $dir vco_tuning.csv] w]
    puts $fh "band,vc,f_ghz"
    foreach r $rows { lassign $r b vc f p; puts $fh [format "%d,$vc_fmt,%.5f" $b $vc [expr {$f / 1e9}]] }
    close $fh
    set fh [open [file join $dir vco_points.csv] w]
    puts $fh "band,vc,f_ghz,p_mw"
    foreach r $rows { lassign $r b vc f p; puts $fh [format "%d,$vc_fmt,%.5f,%.4f" $b $vc [expr {$f / 1e9}] [expr {$p * 1e3}]] }
    close $fh
    set fh [open [file join $dir vco_bands.csv] w]
    puts $fh "band,f_vc020_ghz,f_vc045_ghz,kvco_mean_ghz_per_v,kvco_max_ghz_per_v"
    foreach r $bandrows {
        lassign $r b f0 f1 km kx
        puts $fh [format "%d,%.4f,%.4f,%.3f,%.3f" $b [expr {$f0 / 1e9}] [expr {$f1 / 1e9}] [expr {$km / 1e9}] [expr {$kx / 1e9}]]
    }
    close $fh

    # figures
    set fig [measure::band_figures $bands 3.5e9 4.5e9]
    set best {}
    foreach r $rows {
        lassign $r b vc f p
        if {$best eq {} || abs($f - 4e9) < abs([lindex $best 2] - 4e9)} { set best $r }
    }
    lassign $best bb bvc bf bp
    puts [format "note: %d adjacent pairs reach into 3.5-4.5 GHz; the point nearest 4 GHz is band %d at vc %.3f V" \
              [dict get $fig npairs] $bb $bvc]
    bench::figure f_low_ghz   [expr {[dict get $fig f_low] / 1e9}]
    bench::figure f_high_ghz  [expr {[dict get $fig f_high] / 1e9}]
    bench::figure overlap_pct [dict get $fig overlap_pct]
    bench::figure power_mw    [expr {$bp * 1e3}]
    bench::figure f_power_ghz [expr {$bf / 1e9}]
    if {$divper == 0} { error "vco: no whole fb period after the start in any band: the divider was not checked" }
    bench::figure div8_errors $diverr
    bench::figure div8_periods $divper
    # CPU time of the bench's ngspice runs (their user and system time, from bash's `times`)
    bench::figure cpu_min     [expr {$bench::cpu_s / 60.0}]
    bench::figure sim_ns      [expr {$::sim_s * 1e9}]
    bench::figure devices     $::ndev
}

# One band: write the deck, run it, measure each window. test: the estimated period at each vc.
# Returns {{{f p} ...} diverrors}.
proc run_band {dir b test vdd header netlist real_pi real_mon tmax_fixed first tscale} {
    global vcs nsettle ncount wlen tkick
    # windows; the first one starts after the kick and one more estimated period
    set tstart [expr {$tkick + [lindex $test 0]}]
    set t 0.0
    set starts {}
    set pwl {}
    foreach vc $vcs T $test {
        set len [expr {$wlen * $T + ($t == 0.0 ? $tstart : 0.0)}]
        lappend starts $t
        if {$t == 0.0} {
            lappend pwl 0 $vc
        } else {
            lappend pwl [expr {$t + 1e-12}] $vc
        }
        set t [expr {$t + $len}]
        lappend pwl $t $vc
    }
    set tstop $t
    lappend starts $tstop
    if {$tmax_fixed ne {}} {
        set tmax $tmax_fixed
    } elseif {$first} {
        # the first band's period is a guess: a step fine enough for the fastest ring (about 95 ps)
        set tmax 1.5e-12
    } else {
        set tmax [expr {[tcl::mathfunc::min {*}$test] / 64.0}]
        if {$tmax > 4e-12} { set tmax 4e-12 }
        if {$tmax < 1e-12} { set tmax 1e-12 }
    }
    set tmax [expr {$tmax * $tscale}]
    set name [format "vco_b%02d" $b]
    set deck [file join $dir $name.cir]
    set fh [open $deck w]
    # the circuit (lib/ring_deck.tcl), then this bench's analysis
    puts $fh [ring_deck::circuit "vco bench: band $b" $vdd $b "pwl([join [lmap x $pwl {format %.6g $x}] { }])" \
                  $real_pi $real_mon]
    puts $fh ".control"
    puts $fh "tran [format %.4g [expr {$tmax / 2}]] [format %.6g $tstop] 0 [format %.4g $tmax] uic"
    if {$first} { puts $fh "listing e" }
    puts $fh "wrdata $name.txt v(ph0) v(fb) i(vdd)"
    puts $fh "let tlast = time\[length(time) - 1\]"
    puts $fh "echo tran_end = \$&tlast"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    file delete -force [file join $dir $name.txt]
    # the log prints the end time to 6 digits: a run within 1e-4 of its end has reached it
    set log [bench::ngspice $dir $deck [expr {$tstop * (1 - 1e-4)}]]
    set ::sim_s [expr {$::sim_s + $tstop}]
    # the first band's deck lists its expanded netlist: the count of transistors in it
    if {$first} { set ::ndev [regexp -all -line {^\s*\d+ : n\.} $log] }
    lassign [measure::read_wrdata [file join $dir $name.txt]] tv ph fb iv
    set lvl [expr {$vdd / 2.0}]
    set edges [measure::crossings $tv $ph $lvl rise]
    set vv [lrepeat [llength $tv] $vdd]
    set out {}
    for {set j 0} {$j < [llength $vcs]} {incr j} {
        set t0 [lindex $starts $j]
        if {$j == 0} { set t0 $tstart }
        set t1 [lindex $starts [expr {$j + 1}]]
        set in {}
        foreach e $edges { if {$e > $t0 && $e <= $t1} { lappend in $e } }
        set need [expr {$nsettle + $ncount + 1}]
        if {[llength $in] < $need} {
            error "vco: too few edges in band $b, vc [lindex $vcs $j]: [llength $in] of $need"
        }
        set use [lrange $in $nsettle [expr {$nsettle + $ncount}]]
        set f [measure::mean_freq $use]
        set p [measure::mean_power $tv $vv $iv [lindex $use 0] [lindex $use end]]
        lappend out [list $f $p]
    }
    # divider: 8 ring periods in every whole fb period after the start, and at most 8 in the part
    # before the first fb edge after the start and in the part after the last (a run holds 13 or
    # more ring periods after the start, so a band may have one fb edge there and no whole period)
    set fbe {}
    foreach e [measure::crossings $tv $fb $lvl rise] { if {$e > $tstart} { lappend fbe $e } }
    set tend [lindex $tv end]
    set derr 0
    set bounds [concat [list $tstart] $fbe [list $tend]]
    for {set j 1} {$j < [llength $bounds]} {incr j} {
        set a [lindex $bounds $j-1]
        set z [lindex $bounds $j]
        set n 0
        foreach e $edges { if {$e > $a && $e <= $z} { incr n } }
        set whole [expr {$j > 1 && $j < [llength $bounds] - 1}]
        if {($whole && $n != 8) || (!$whole && $n > 8)} { incr derr }
    }
    set nwhole [expr {max(0, [llength $fbe] - 1)}]
    return [list $out $derr $nwhole]
}

if {[catch {main} msg opts]} {
    puts stderr "vco: $msg"
    exit 1
}
