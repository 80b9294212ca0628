# pi_linearity.tcl: design check of one lane phase interpolator (spice/lane.spice with its cells pi_mux,
# pi_leg, pi_out), plain Tcl driving ngspice. It is a designer's bench, not a signoff bench (`make pi-linearity`;
# named pi_dev.tcl until 2026-12-19, as the runs of 2026-12-18 cite it).
#
# What it simulates, in one transient per run:
#   - eight phases 45 degrees apart at FREQ (default 4 GHz): for each, a pulse source (0 to vdd,
#     15 ps edges, delayed k*T/8) through 500 ohm into the project's phase_buf (cells/phase_buf.sch,
#     netlisted; with -driver inv, or when its netlist is missing, two slvt inverters of nfin 2/2
#     then 3/3 instead). Each phase net also carries the other lane's input (an slvt inverter of
#     nfin 2/2, like pi_mux's) and a monitor multiplexer input (an inverter of nfin 1/1).
#   - the lane, its ibn pin fed 20 uA by an ideal current source (the bias block's share), its own
#     supply source (for its power), its output loaded by an inverter (slvt nfin 2/2) and 1 fF of
#     wire, standing in for the monitor multiplexer input and the lane's clock wire.
#   - the code c steps through the chosen codes, one every CYCLES periods: s = c[6:4] on s2..s0 and
#     the thermometer t_i = (i < c[3:0]) on t0..t15, as PWL sources with 10 ps edges.
# What it measures, for each code, in the last period of its window:
#   phase(c) = (first rising crossing of out at vdd/2) - (first rising crossing of ph0 at vdd/2),
#   taken modulo T, then unwrapped along the codes.
#   INL(c) = phase(c) - c*T/128 - offset, with the minimax offset (the one that makes the largest
#   |INL| smallest); inl_ps = largest |INL(c)|.
#   DNL(c) = (phase(c+1) - phase(c) - T/128) / (T/128) between consecutive measured codes (with all
#   128 codes, the step from 127 back to 0 around the cycle is included); dnl_lsb = largest |DNL|.
#   With a code subset (-codes), DNL is the mean step between the measured codes and so only
#   a rough figure.
#   power_mw = mean power of the lane's own supply over all code windows (the 20 uA of ibn comes
#   from the bias block and is not in it).
#   cpu_s_per_code = ngspice's "Total analysis time" (one thread) over the number of codes.
# Mismatch (-samples N): samples 1..N, each MOSFET of the lane (and with -mcdrivers 1, of the phase
# drivers and loads too) gets delvtrand drawn from a Gaussian of sigma vt_sigma (15 mV), set by
# ngspice alter before the transient; sample k draws from the fixed seed 1000*SEED + k, one number
# per device in netlist order. Sample 0 is the nominal run (no mismatch). inl_worst_ps and
# dnl_worst_lsb are the largest over the mismatch samples run.
#
# Usage (from the project root):
#   tclsh benches/pi_linearity.tcl ?-corner tt|ss|ff? ?-freq 4e9? ?-codes all|step:N|c1,c2,...?
#        ?-cycles 3? ?-samples 0? ?-seed 1? ?-mcdrivers 0? ?-cwire 0.15e-15? ?-tstep 2e-12?
#        ?-run build/dev/lane? ?-netlist FILE? ?-tag NAME? ?-mcmatch GLOB? ?-from K?
#        ?-settle 1e-9? ?-driver auto|phase_buf|inv?
# -mcmatch GLOB applies the mismatch only to the devices whose ngspice name matches GLOB (for
# example "n.xdut.xl*.nt" for the leg tails); each device still draws its own number.
# -from K starts at sample K (to rerun one sample, or to split a run over two processes); the nominal
# figures are printed only when sample 0 is run.
# -netlist FILE includes FILE (which must define pi_mux, pi_leg, pi_out and lane) in place of the
# project's netlists (build/netlist/pi_*.spice from `make netlists`, and spice/lane.spice).
# It prints "name = value" lines; it exits 1 if ngspice fails or a measurement is missing.

set root [file normalize [file join [file dirname [info script]] ..]]

array set opt {
    -corner tt -freq 4e9 -codes all -cycles 3 -samples 0 -seed 1 -mcdrivers 0
    -cwire {} -tstep 2e-12 -run build/dev/lane -netlist {} -tag pi_linearity -mcmatch * -from 0 -settle 1e-9 -driver auto
}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "pi_linearity: unknown option $k"; exit 2 }
    set opt($k) $v
}

# ---- corners: the specification's table (process, vdd, temp, rscale, cscale, cwire, vt_sigma) ----
array set corners {
    tt {TT 0.700  25 1.0 1.0 0.15e-15 0.015}
    ss {SS 0.665 100 1.2 1.1 0.15e-15 0.015}
    ff {FF 0.735   0 0.8 0.9 0.15e-15 0.015}
}
if {![info exists corners($opt(-corner))]} { puts stderr "pi_linearity: unknown corner $opt(-corner)"; exit 2 }
lassign $corners($opt(-corner)) proc vdd temp rscale cscale cwire vtsig
if {$opt(-cwire) ne ""} { set cwire $opt(-cwire) }
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk asap7 models ngspice 7nm_$proc.pm]
set osdi   [file join $pdk asap7 models osdi bsimcmg.osdi]
foreach f [list $models $osdi] {
    if {![file exists $f]} { puts stderr "pi_linearity: missing $f"; exit 1 }
}

set f  $opt(-freq)
set T  [expr {1.0 / $f}]
set N  $opt(-cycles)
set t0 $opt(-settle) ;# settling time before the first code window

# ---- codes ----
if {$opt(-codes) eq "all"} {
    set codes {}; for {set c 0} {$c < 128} {incr c} { lappend codes $c }
} elseif {[string match step:* $opt(-codes)]} {
    set st [string range $opt(-codes) 5 end]
    set codes {}; for {set c 0} {$c < 128} {incr c $st} { lappend codes $c }
} else {
    set codes [split $opt(-codes) ,]
}
set ncodes [llength $codes]
set full [expr {$ncodes == 128}]

# ---- netlists: the project's, with the subckt lines that xschem comments out restored ----
set rundir [file join $root $opt(-run)]
file mkdir $rundir
proc slurp {p} { set h [open $p]; set d [read $h]; close $h; return $d }
proc spit {p d} { set h [open $p w]; puts -nonewline $h $d; close $h }
# written through a rename, so that a run starting beside this one never reads half a file
proc spit_atomic {p d} {
    if {[file exists $p] && [slurp $p] eq $d} return
    spit $p.[pid] $d
    file rename -force $p.[pid] $p
}
set incl {}
if {$opt(-netlist) ne ""} {
    lappend incl [file normalize $opt(-netlist)]
} else {
    foreach c {pi_mux pi_leg pi_out} {
        set src [file join $root build netlist $c.spice]
        if {![file exists $src]} { puts stderr "pi_linearity: missing $src (make netlists)"; exit 1 }
        set d [slurp $src]
        regsub -all -line {^\*\*\.subckt} $d {.subckt} d
        regsub -all -line {^\*\*\.ends} $d {.ends} d
        regsub -all -line {^\.end$} $d {} d
        set dst [file join $rundir $c.spice]
        spit_atomic $dst $d
        lappend incl $dst
    }
    lappend incl [file join $root spice lane.spice]
}
# the phase driver: the project's phase_buf when its netlist exists (or -driver phase_buf), else a
# stand-in of two inverters
set pbsrc [file join $root build netlist phase_buf.spice]
if {$opt(-driver) eq "auto"} { set opt(-driver) [expr {[file exists $pbsrc] ? "phase_buf" : "inv"}] }
if {$opt(-driver) eq "phase_buf"} {
    if {![file exists $pbsrc]} { puts stderr "pi_linearity: missing $pbsrc (make netlists)"; exit 1 }
    set d [slurp $pbsrc]
    regsub -all -line {^\*\*\.subckt} $d {.subckt} d
    regsub -all -line {^\*\*\.ends} $d {.ends} d
    regsub -all -line {^\.end$} $d {} d
    set dst [file join $rundir phase_buf.spice]
    spit_atomic $dst $d
    lappend incl $dst
} elseif {$opt(-driver) ne "inv"} {
    puts stderr "pi_linearity: -driver is auto, phase_buf or inv"; exit 2
}

# ---- device list of the lane, for mismatch: walk the subcircuits from the included files ----
array set sub {}
proc readsubs {p} {
    global sub
    set cur {}
    foreach line [split [slurp $p] \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\.include\s+(\S+)} $l -> inc]} {
            set inc [string trim $inc {"'}]
            if {[file exists $inc] && ![string match *.pm $inc]} { readsubs $inc }
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> nm]} { set cur [string tolower $nm]; set sub($cur) {}; continue }
        if {[regexp -nocase {^\.ends} $l]} { set cur {}; continue }
        if {$cur eq ""} continue
        if {[regexp -nocase {^(n\S*)\s} $l -> dn]} { lappend sub($cur) [list n [string tolower $dn]] }
        if {[regexp -nocase {^(x\S*)\s} $l -> xn]} {
            # the subcircuit name is the last word that is not a parameter assignment
            set words [regexp -all -inline {\S+} $l]
            set sn {}
            foreach w [lrange $words 1 end] { if {![string match *=* $w]} { set sn $w } }
            lappend sub($cur) [list x [string tolower $xn] [string tolower $sn]]
        }
    }
}
foreach p $incl { readsubs $p }
proc devices {s path} {
    global sub
    set out {}
    if {![info exists sub($s)]} { return $out }
    foreach e $sub($s) {
        if {[lindex $e 0] eq "n"} {
            lappend out "n.$path.[lindex $e 1]"
        } else {
            lappend out {*}[devices [lindex $e 2] "$path.[lindex $e 1]"]
        }
    }
    return $out
}
if {![info exists sub(lane)]} { puts stderr "pi_linearity: no subcircuit lane in the netlists"; exit 1 }
set lanedevs [devices lane xdut]
set drvdevs {}
for {set k 0} {$k < 8} {incr k} {
    if {$opt(-driver) eq "phase_buf"} { lappend drvdevs {*}[devices phase_buf xd$k] } else { lappend drvdevs n.xd$k.n1 n.xd$k.n2 n.xd$k.n3 n.xd$k.n4 }
    lappend drvdevs n.xq$k.n1 n.xq$k.n2 n.xr$k.n1 n.xr$k.n2
}

# ---- seeded Gaussian (a linear congruential generator and Box-Muller; fixed, portable) ----
proc rng_seed {s} { global rng; set rng [expr {($s * 2654435761 + 12345) % 2147483648}] }
proc rng_u {} { global rng; set rng [expr {(1103515245 * $rng + 12345) % 2147483648}]; return [expr {($rng + 0.5) / 2147483648.0}] }
proc rng_g {} { return [expr {sqrt(-2.0 * log([rng_u])) * cos(6.283185307179586 * [rng_u])}] }

# ---- PWL of a logic bit over the code windows ----
proc pwl {bits} {
    # bits: one 0/1 a window; window w starts at t0 + w*N*T; 10 ps edges
    global t0 N T vdd
    set tr 10e-12
    set prev [lindex $bits 0]
    set s "0 [expr {$prev * $vdd}]"
    set w 0
    foreach b $bits {
        if {$b != $prev} {
            set ts [expr {$t0 + $w * $N * $T}]
            append s " [format %.6e $ts] [expr {$prev * $vdd}] [format %.6e [expr {$ts + $tr}]] [expr {$b * $vdd}]"
            set prev $b
        }
        incr w
    }
    return "pwl($s)"
}

proc deck {sample} {
    global opt models osdi vdd temp rscale cscale cwire vtsig T N t0 codes ncodes incl lanedevs drvdevs
    set d "* pi_linearity: lane interpolator, corner $opt(-corner), sample $sample\n"
    append d ".include $models\n"
    foreach p $incl { append d ".include $p\n" }
    append d ".param rscale=$rscale cscale=$cscale cwire=$cwire vt_sigma=$vtsig\n"
    append d ".option temp=$temp method=trap\n"
    append d "vdd vdd 0 $vdd\nvlane vddl 0 $vdd\n"
    append d ".subckt pdrv in out vdd vss\n"
    append d "N1 m in vss vss nmos_slvt l=20n nfin=2\nN2 m in vdd vdd pmos_slvt l=20n nfin=2\n"
    append d "N3 out m vss vss nmos_slvt l=20n nfin=3\nN4 out m vdd vdd pmos_slvt l=20n nfin=3\n"
    append d "C1 m vss {cwire}\nC2 out vss {cwire}\n.ends\n"
    append d ".subckt pload in vdd vss nf=1\nN1 y in vss vss nmos_slvt l=20n nfin=nf\nN2 y in vdd vdd pmos_slvt l=20n nfin=nf\nC1 y vss {cwire}\n.ends\n"
    set tw [expr {$T / 2 - 15e-12}]
    for {set k 0} {$k < 8} {incr k} {
        set dl [expr {$k * $T / 8.0}]
        append d "vp$k p$k 0 pulse(0 $vdd [format %.6e $dl] 15p 15p [format %.6e $tw] [format %.6e $T])\n"
        append d "rp$k p$k pr$k 500\n"
        if {$opt(-driver) eq "phase_buf"} { append d "xd$k pr$k ph$k vdd 0 phase_buf\n" } else { append d "xd$k pr$k ph$k vdd 0 pdrv\n" }
        # the other lane's input (an inverter like pi_mux's, nfin 2/2) and a monitor input (1/1)
        append d "xq$k ph$k vdd 0 pload nf=2\nxr$k ph$k vdd 0 pload nf=1\n"
    }
    # code bits
    set s0 {}; set s1 {}; set s2 {}
    for {set i 0} {$i < 16} {incr i} { set tb($i) {} }
    foreach c $codes {
        set s [expr {$c >> 4}]; set m [expr {$c & 15}]
        lappend s0 [expr {$s & 1}]; lappend s1 [expr {($s >> 1) & 1}]; lappend s2 [expr {($s >> 2) & 1}]
        for {set i 0} {$i < 16} {incr i} { lappend tb($i) [expr {$i < $m ? 1 : 0}] }
    }
    append d "vs0 s0 0 [pwl $s0]\nvs1 s1 0 [pwl $s1]\nvs2 s2 0 [pwl $s2]\n"
    set tl {}
    for {set i 0} {$i < 16} {incr i} { append d "vt$i t$i 0 [pwl $tb($i)]\n"; lappend tl t$i }
    append d "iref vdd ibn 20u\n"
    append d "xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 [join $tl] ibn out vddl 0 lane\n"
    append d "xld out vdd 0 pload nf=2\ncld out 0 1f\n"
    set tstop [expr {$t0 + $ncodes * $N * $T}]
    append d ".control\nset num_threads=1\n"
    if {$sample > 0} {
        rng_seed [expr {$opt(-seed) * 1000 + $sample}]
        set devs $lanedevs
        if {$opt(-mcdrivers)} { lappend devs {*}$drvdevs }
        foreach dv $devs {
            # every device draws its number, so that a filter keeps the others' draws unchanged
            set g [expr {$vtsig * [rng_g]}]
            if {[string match $opt(-mcmatch) $dv]} { append d "alter @$dv\[delvtrand\]=[format %.5f $g]\n" }
        }
    }
    append d "tran 0.5p [format %.6e $tstop] 0 $opt(-tstep)\n"
    set vth [expr {$vdd / 2.0}]
    set w 0
    foreach c $codes {
        set td [expr {$t0 + ($w * $N + $N - 1) * $T}]
        append d "meas tran to$w when v(out)=$vth rise=1 td=[format %.6e $td]\n"
        append d "meas tran tp$w when v(ph0)=$vth rise=1 td=[format %.6e $td]\n"
        incr w
    }
    append d "meas tran ilane avg i(vlane) from=[format %.6e $t0] to=[format %.6e $tstop]\n"
    append d "let tend = time\[length(time)-1\]\nprint tend\n"
    append d "rusage all\n.endc\n.end\n"
    return $d
}

proc runone {sample} {
    global rundir opt
    set name "$opt(-tag)_$opt(-corner)_s$sample"
    set dk [file join $rundir $name.sp]
    spit $dk [deck $sample]
    spit_atomic [file join $rundir .spiceinit] "set num_threads=1\nosdi [set ::osdi]\n"
    set cwd [pwd]
    cd $rundir
    set rc [catch {exec ngspice -b $name.sp >& $name.log} err]
    cd $cwd
    set log [slurp [file join $rundir $name.log]]
    if {[regexp -line {^\s*Error|fatal error} $log]} { puts stderr "pi_linearity: ngspice error in $name.log"; exit 1 }
    return $log
}

proc analyse {log} {
    global codes ncodes T t0 N full vdd
    if {![regexp {tend\s*=\s*(\S+)} $log -> tend]} { error "no end time in log" }
    set tstop [expr {$t0 + $ncodes * $N * $T}]
    if {$tend < $tstop * 0.9999} { error "transient stopped at $tend of $tstop" }
    set ph {}
    for {set w 0} {$w < $ncodes} {incr w} {
        if {![regexp "\\mto$w\\s*=\\s*(\\S+)" $log -> to] || ![regexp "\\mtp$w\\s*=\\s*(\\S+)" $log -> tp]} {
            error "measurement missing for code [lindex $codes $w]"
        }
        set p [expr {fmod($to - $tp, $T)}]
        if {$p < 0} { set p [expr {$p + $T}] }
        lappend ph $p
    }
    # residual against the ideal line, unwrapped against the first code
    set lsb [expr {$T / 128.0}]
    set res {}
    set r0 {}
    foreach c $codes p $ph {
        set r [expr {$p - $c * $lsb}]
        if {$r0 eq ""} { set r0 $r }
        set dr [expr {$r - $r0}]
        set dr [expr {$dr - $T * round($dr / $T)}]
        lappend res [expr {$r0 + $dr}]
    }
    set mx [tcl::mathfunc::max {*}$res]; set mn [tcl::mathfunc::min {*}$res]
    set off [expr {($mx + $mn) / 2.0}]
    set inl [expr {($mx - $mn) / 2.0}]
    # DNL between consecutive measured codes (and around the cycle when all 128 are measured)
    set dnl 0.0
    set steps {}
    set n [llength $codes]
    for {set w 0} {$w < $n} {incr w} {
        if {$w + 1 < $n} {
            set dc [expr {[lindex $codes $w+1] - [lindex $codes $w]}]
            set dp [expr {[lindex $res $w+1] - [lindex $res $w]}]
        } elseif {$full} {
            set dc 1
            set dp [expr {[lindex $res 0] - [lindex $res $w]}]
        } else { break }
        set e [expr {$dp / ($dc * $lsb)}]
        lappend steps $e
        if {abs($e) > $dnl} { set dnl [expr {abs($e)}] }
    }
    regexp {ilane\s*=\s*(\S+)} $log -> il
    set cpu 0
    regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $log -> cpu
    return [list $inl $dnl [expr {-$il * $vdd * 1e3}] $cpu $res $off $steps]
}

set worst_inl 0; set worst_dnl 0; set cpusum 0; set nrun 0; set nmc 0
for {set smp $opt(-from)} {$smp <= $opt(-samples)} {incr smp} {
    set log [runone $smp]
    if {[catch {analyse $log} r]} { puts stderr "pi_linearity: sample $smp: $r"; exit 1 }
    lassign $r inl dnl p cpu res off steps
    set name "$opt(-tag)_$opt(-corner)_s$smp"
    set h [open [file join $rundir $name.csv] w]
    puts $h "code,phase_ps,inl_ps,dnl_lsb"
    foreach c $codes rr $res st [concat $steps [lrepeat [expr {[llength $codes] - [llength $steps]}] {}]] {
        puts $h [format "%d,%.4f,%.4f,%s" $c [expr {($rr + $c * $T / 128.0) * 1e12}] [expr {($rr - $off) * 1e12}] \
            [expr {$st eq "" ? "" : [format %.4f $st]}]]
    }
    close $h
    puts [format "sample %d: inl_ps = %.3f  dnl_lsb = %.3f  power_mw = %.3f  cpu_s = %.1f" $smp [expr {$inl * 1e12}] $dnl $p $cpu]
    if {$smp == 0} { set pw $p; set inl0 $inl; set dnl0 $dnl }
    if {$smp > 0} {
        incr nmc
        if {$inl > $worst_inl} { set worst_inl $inl }
        if {$dnl > $worst_dnl} { set worst_dnl $dnl }
    }
    set cpusum [expr {$cpusum + $cpu}]
    incr nrun
}
puts "corner = $opt(-corner)"
puts "freq_ghz = [expr {$f / 1e9}]"
puts "codes = $ncodes"
puts "devices = [llength $lanedevs]"
if {$opt(-from) == 0} {
    puts [format "inl_ps = %.3f" [expr {$inl0 * 1e12}]]
    puts [format "dnl_lsb = %.3f" $dnl0]
    puts [format "power_mw = %.3f" $pw]
}
if {$nmc > 0} {
    puts "samples = $nmc"
    puts [format "inl_worst_ps = %.3f" [expr {$worst_inl * 1e12}]]
    puts [format "dnl_worst_lsb = %.3f" $worst_dnl]
}
puts [format "cpu_s_per_code = %.2f" [expr {$cpusum / $nrun / $ncodes}]]
