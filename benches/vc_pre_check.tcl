# vc_pre_check.tcl: design check of the control-voltage preset `vc_pre` (cells/vc_pre.sch), plain Tcl
# driving ngspice through lib/bench.tcl; a designer's bench, not a signoff bench.
#
# What it runs, at one corner (its own header, as benches/cp_window.tcl builds one: the kit's model
# card of the corner, .temp, and .param rscale cscale cwire):
#   pre comes from a source (pin) through two rvt nfin 2 inverters in series (real edges; 1f*cscale
#   on each inverter output); vc_pre's vc pin reaches the filter's node through a 0 V source
#   that reads the current (the probe, not a block).
#   leak:   pre low, vc held by a source at 0.20, 0.32 and 0.45 V (points of one DC sweep, so the
#           node behind the open switch has settled): the current that the cell sources into vc,
#           and the supply current with pre low at 0.32 V.
#   ref:    pre high, vc on the real lpf alone: the reference's value (v(vc)) and the supply current
#           with pre high.
#   hold:   as ref with the pump idle on vc too (cells/cp.sch, up and dn low, code 7, its ibias from
#           the bias cell with en high, the lane outputs of bias into nmos_lvt nfin 8 diodes): the
#           value vc is held at against the idle pump (the target of the settling), the idle pump's
#           net current into vc, and hold_ohm: the rise of vc when a test current source (a probe)
#           pushes 1 uA more into vc, over 1 uA.
#   settle: pump idle and real lpf, both C1 and C2 start at 0.20 V (settle_lo) or 0.45 V
#           (settle_hi), pre rises 2 ns in: the time from pre crossing vdd/2 to the last time
#           |vc - hold| > 5 mV, the error of C1's node (xlpf.n1) then and 500 ns after the edge,
#           and the error of vc at the run's end (-tsettle).
#   off:    pre high (vc at its hold value) falls 5 ns in (run A) against the same circuit with
#           pre low from the start and both capacitors at that hold value (run B): the step that the
#           turn-off leaves on vc, dv = vA - vB at 100 ns after the edge (after C2 and C1 have
#           shared the charge through R1, R1 C1 C2 / (C1 + C2) = 10 ns), and the charge
#           dv (C1 + C2) with C1 = 30p cscale, C2 = 1.8p cscale.
#   on:     pre low, both capacitors at the hold value, pre rises 5 ns in: the charge into vc through
#           the probe from 50 ps before to 300 ps after pre crosses vdd/2 (injection and the charge
#           shared from the reference's node), that charge over C1 + C2 as a step, and the largest
#           |vc - hold| in the 5 ns after the edge (on C2 before R1 spreads it).
#   cold:   the first power-up (also alone: -mode cold, with ref and hold before it): pump idle and
#           the real lpf, vc and C1's node from 0 V, pre rises 2 ns in (the logic raises vc_pre in
#           the power-up wait's first cycle and holds the pfd in reset): the time from pre's edge to
#           the last |v - hold| > 5, 2, 1 and 0.5 mV for vc and for C1's node, each node's mean
#           error over each of the band search's four count windows (from pre's edge, the logic's
#           constants read from rtl/guphi_pkg.sv at 500 MHz: vcm::count_windows), and C1's node at
#           the fourth window's end (-tcold, the run's length, must leave the slowest of them
#           settled before its last tenth).
# The transients carry `.option rshunt=1e12 chgtol=1e-16` (rshunt: 1e12 ohm from every node to
# ground, 0.3 pA at vc, a drift of 0.01 mV a microsecond on C1 + C2; chgtol as the loop bench
# sets it); without them the settling run stopped with "timestep too small" at some corners and
# sizes. Their maximum step is 20 ps. A run that stops short fails the check; it is not retried.
# Figures, "name = value": vcpre_<corner>_<figure>. Leakage as a static phase error:
#   leakage / Icp x Tref at Icp = 15 uA and 25 uA, Tref = 2 ns, from the largest |leakage| of the
#   three vc values (sign kept).
# Usage: tclsh benches/vc_pre_check.tcl ?-corner tt|ss|ff? ?-dir build/vc_pre_check? ?-cwire 0.15e-15?
#        ?-tsettle 800e-9? ?-tcold 1500e-9? ?-mode all|cold?
#        tclsh benches/vc_pre_check.tcl -selftest 1   (the measurement procs on signals of known answer)
# Corners as the specification's: tt 0.700 V 25 C rscale 1.0 cscale 1.0; ss 0.665 V 100 C 1.2 1.1;
# ff 0.735 V 0 C 0.8 0.9. The kit is read from $PDK_ROOT/asap7. Netlists: build/netlist/vc_pre.spice,
# lpf.spice, cp.spice and bias.spice (make netlists). It exits non-zero when a netlist or the kit is
# missing, ngspice fails or stops short, or a figure cannot be measured (vc not settled by -tsettle,
# or vc or C1's node not within 0.5 mV by -tcold).
package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bench.tcl]

array set opt {-corner tt -dir build/vc_pre_check -cwire 0.15e-15 -tsettle 800e-9 -tcold 1500e-9 -mode all -selftest 0}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "error: unknown option $k"; exit 2 }
    set opt($k) $v
}
if {$opt(-mode) ni {all cold}} { puts stderr "error: -mode is all or cold, not $opt(-mode)"; exit 2 }
# C1's node (the filter's second node) as the decks name it
set c1n vc1

# ---- measurement procs (tested by -selftest) ----
namespace eval vcm {}
# read wrdata output (wr_singlescale, wr_vecnames): a dict column-name -> list; every row numeric
proc vcm::read_wave {path} {
    if {![file readable $path]} { error "vcm: no wave file $path" }
    set f [open $path r]; set lines [split [string trim [read $f]] \n]; close $f
    if {[llength $lines] < 3} { error "vcm: $path has too few rows" }
    set names [lindex $lines 0]
    set cols [dict create]
    foreach n $names { dict set cols $n {} }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} { error "vcm: $path: a row of [llength $line] values, not [llength $names]" }
        foreach n $names x $line {
            if {![string is double -strict $x]} { error "vcm: $path: not a number: $x" }
            dict lappend cols $n $x
        }
    }
    return $cols
}
proc vcm::check {ts vs} {
    if {[llength $ts] < 2 || [llength $ts] != [llength $vs]} { error "vcm: wave of [llength $ts] times and [llength $vs] values" }
    foreach x [concat $ts $vs] { if {![string is double -strict $x]} { error "vcm: not a number: $x" } }
}
# value at time t (linear interpolation); t outside the wave is an error
proc vcm::at {ts vs t} {
    vcm::check $ts $vs
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} { error "vcm: time $t outside [lindex $ts 0]..[lindex $ts end]" }
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set t1 [lindex $ts $i]
        if {$t1 >= $t} {
            set t0 [lindex $ts [expr {$i-1}]]; set v0 [lindex $vs [expr {$i-1}]]; set v1 [lindex $vs $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1-$v0)*($t-$t0)/($t1-$t0)}]
        }
    }
    return [lindex $vs end]
}
# first time after tfrom that v crosses level in direction dir (rise|fall)
proc vcm::cross {ts vs level dir tfrom} {
    vcm::check $ts $vs
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set t1 [lindex $ts $i]; if {$t1 < $tfrom} continue
        set v0 [expr {[lindex $vs [expr {$i-1}]] - $level}]; set v1 [expr {[lindex $vs $i] - $level}]
        if {($dir eq "rise" && $v0 < 0 && $v1 >= 0) || ($dir eq "fall" && $v0 > 0 && $v1 <= 0)} {
            set t0 [lindex $ts [expr {$i-1}]]
            return [expr {$t0 + ($t1-$t0)*(-$v0)/($v1-$v0)}]
        }
    }
    error "vcm: no $dir crossing of $level after $tfrom"
}
# settling: the last time after t0 at which |v - target| > tol (interpolated), minus t0. An error if
# the wave is still outside tol at its end or its last tenth (not settled), or never inside.
proc vcm::settle {ts vs target tol t0} {
    vcm::check $ts $vs
    set n [llength $ts]
    set tend [lindex $ts end]
    # tlast: the time of the last return inside tol; "" while the wave has not left tol after t0
    set tlast ""; set outside 0
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $ts [expr {$i-1}]]; set tb [lindex $ts $i]
        if {$tb < $t0} continue
        set ea [expr {abs([lindex $vs [expr {$i-1}]] - $target) - $tol}]
        set eb [expr {abs([lindex $vs $i] - $target) - $tol}]
        if {$eb > 0} {
            set outside 1
        } elseif {$ea > 0} {
            set outside 0
            set tlast [expr {max($t0, $ta + ($tb-$ta)*$ea/($ea-$eb))}]
        }
    }
    if {$outside} { error "vcm: not settled within $tol of $target by $tend" }
    if {$tlast eq ""} { set tlast $t0 }
    if {$tlast > $t0 + 0.9*($tend-$t0)} { error "vcm: settled only in the last tenth of the run ($tlast of $tend)" }
    return [expr {max(0.0, $tlast - $t0)}]
}
# trapezoidal integral of v over [t0, t1]
proc vcm::integral {ts vs t0 t1} {
    vcm::check $ts $vs
    if {$t0 < [lindex $ts 0] || $t1 > [lindex $ts end] || $t1 <= $t0} { error "vcm: bad interval $t0..$t1" }
    set s 0.0; set tp $t0; set vp [vcm::at $ts $vs $t0]
    foreach t $ts v $vs {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        set s [expr {$s + 0.5*($v+$vp)*($t-$tp)}]; set tp $t; set vp $v
    }
    set v1 [vcm::at $ts $vs $t1]
    return [expr {$s + 0.5*($v1+$vp)*($t1-$tp)}]
}
# largest |v - ref| over [t0, t1], sign kept
proc vcm::peak_dev {ts vs ref t0 t1} {
    vcm::check $ts $vs
    set best 0.0; set seen 0
    foreach t $ts v $vs {
        if {$t < $t0 || $t > $t1} continue
        incr seen
        if {abs($v-$ref) > abs($best)} { set best [expr {$v-$ref}] }
    }
    if {!$seen} { error "vcm: no sample in $t0..$t1" }
    return $best
}
# the value of largest magnitude in a list, sign kept
proc vcm::worst {xs} {
    if {![llength $xs]} { error "vcm: worst of nothing" }
    set w [lindex $xs 0]
    foreach x $xs {
        if {![string is double -strict $x]} { error "vcm: not a number: $x" }
        if {abs($x) > abs($w)} { set w $x }
    }
    return $w
}

# mean of v over [t0, t1]
proc vcm::mean {ts vs t0 t1} {
    return [expr {[vcm::integral $ts $vs $t0 $t1] / ($t1 - $t0)}]
}
# The band search's count windows after pre rises (the first cycle of the power-up wait), in
# seconds, as the logic runs them (rtl/startup_seq.sv, rtl/band_search.sv): the wait of
# STARTUP_CYCLES, then trial k (0-based) settles BAND_SETTLE_CYCLES and counts BAND_COUNT_CYCLES,
# and one cycle (its verdict) before the next: trial k counts over
#   [S + B + k (B + C + 1), S + B + k (B + C + 1) + C] / fref.
# The constants are read by name from the package (PKG); a missing file or name is an error.
# Returns a list of NTRIALS pairs {t0 t1}.
proc vcm::count_windows {pkg fref ntrials} {
    if {![file readable $pkg]} { error "vcm: no package file $pkg" }
    set f [open $pkg r]; set txt [read $f]; close $f
    regsub -all -line {//.*$} $txt {} txt
    foreach n {STARTUP_CYCLES BAND_SETTLE_CYCLES BAND_COUNT_CYCLES} {
        if {![regexp "localparam\\s+int\\s+$n\\s*=\\s*(\\d+)\\s*;" $txt -> k($n)]} { error "vcm: $pkg: no localparam int $n" }
    }
    if {!($fref > 0) || $ntrials < 1} { error "vcm: bad reference $fref or trials $ntrials" }
    set out {}
    for {set i 0} {$i < $ntrials} {incr i} {
        set c0 [expr {$k(STARTUP_CYCLES) + $k(BAND_SETTLE_CYCLES) + $i * ($k(BAND_SETTLE_CYCLES) + $k(BAND_COUNT_CYCLES) + 1)}]
        lappend out [list [expr {$c0 / double($fref)}] [expr {($c0 + $k(BAND_COUNT_CYCLES)) / double($fref)}]]
    }
    return $out
}

if {$opt(-selftest)} {
    set fails 0
    proc expect {what got want tol} {
        global fails
        if {![string is double -strict $got] || abs($got-$want) > $tol} { puts "FAIL $what: got $got, expected $want +- $tol"; incr fails } else { puts "ok   $what" }
    }
    proc expect_error {what script} {
        global fails
        if {[catch {uplevel 1 $script}]} { puts "ok   $what (error raised)" } else { puts "FAIL $what: no error"; incr fails }
    }
    # exponential approach from above and from below: tau 100 ns, 130 mV -> 5 mV at tau ln 26 = 325.8 ns
    set ts {}; set up {}; set dn {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k*0.5e-9}]; lappend ts $t
        set e [expr {$t < 10e-9 ? 0.13 : 0.13*exp(-($t-10e-9)/100e-9)}]
        lappend up [expr {0.32 + $e}]; lappend dn [expr {0.32 - $e}]
    }
    expect "settle from above" [vcm::settle $ts $up 0.32 0.005 10e-9] 325.8e-9 0.5e-9
    expect "settle from below" [vcm::settle $ts $dn 0.32 0.005 10e-9] 325.8e-9 0.5e-9
    expect "settle to 1 mV" [vcm::settle $ts $up 0.32 0.001 10e-9] [expr {100e-9*log(130.0)}] 0.5e-9
    expect_error "settle to a wrong target" { vcm::settle $ts $up 0.30 0.005 10e-9 }
    expect_error "settle too late (tau 1 us)" {
        set vv {}; foreach t $ts { lappend vv [expr {0.32 + 0.13*exp(-$t/1e-6)}] }; vcm::settle $ts $vv 0.32 0.005 0
    }
    # rising and falling crossings of a ramp 0..0.7 V over 1..2 ns and back 5..6 ns
    set tr {0 1e-9 2e-9 5e-9 6e-9 8e-9}; set vr {0 0 0.7 0.7 0 0}
    expect "rise crossing" [vcm::cross $tr $vr 0.35 rise 0] 1.5e-9 1e-15
    expect "fall crossing" [vcm::cross $tr $vr 0.35 fall 0] 5.5e-9 1e-15
    expect_error "no second rise" { vcm::cross $tr $vr 0.35 rise 3e-9 }
    # integral of a 10 uA pulse 100 ps wide is 1 fC; of its negative -1 fC
    set ti {0 1e-10 1.0001e-10 2e-10 2.0001e-10 5e-10}; set ii {0 0 1e-5 1e-5 0 0}
    expect "charge of a pulse" [vcm::integral $ti $ii 0 5e-10] 1e-15 2e-18
    set iin {}; foreach x $ii { lappend iin [expr {-$x}] }
    expect "charge of a negative pulse" [vcm::integral $ti $iin 0 5e-10] -1e-15 2e-18
    expect "peak deviation, sign" [vcm::peak_dev $tr $vr 0.5 0 8e-9] -0.5 1e-12
    expect "worst, order 1" [vcm::worst {1e-9 -3e-9 2e-9}] -3e-9 1e-18
    expect "worst, order 2" [vcm::worst {2e-9 -3e-9 1e-9}] -3e-9 1e-18
    expect "worst, positive" [vcm::worst {-1e-9 3e-9}] 3e-9 1e-18
    expect_error "worst of nothing" { vcm::worst {} }
    expect_error "garbled value" { vcm::worst {1e-9 abc} }
    expect_error "unequal wave" { vcm::at {0 1} {0} 0.5 }
    expect_error "time outside" { vcm::at {0 1} {0 1} 2 }
    set wf [file join $root build vc_pre_check selftest.txt]
    file mkdir [file dirname $wf]
    set f [open $wf w]; puts $f " time v(vc)\n 0 0.1\n 1e-9 garbled\n 2e-9 0.2"; close $f
    expect_error "garbled wave file" { vcm::read_wave $wf }
    expect_error "missing wave file" { vcm::read_wave [file join $root build vc_pre_check nofile.txt] }
    # the mean of the ramp over 1..2 ns is 0.35 V; over 0..8 ns (0.7 x 3 + 0.35 x 2) / 8
    expect "mean of a ramp" [vcm::mean $tr $vr 1e-9 2e-9] 0.35 1e-12
    expect "mean of the whole wave" [vcm::mean $tr $vr 0 8e-9] [expr {(0.7*3 + 0.35*2)/8}] 1e-12
    # count windows of a package of known constants: S 192, B 16, C 64 at 500 MHz
    set pf [file join $root build vc_pre_check selftest_pkg.sv]
    set f [open $pf w]
    puts $f "package p;\n  // localparam int STARTUP_CYCLES = 1;\n  localparam int STARTUP_CYCLES     = 192;\n  localparam int BAND_SETTLE_CYCLES = 16;\n  localparam int BAND_COUNT_CYCLES  = 64;\nendpackage"
    close $f
    set cw [vcm::count_windows $pf 500e6 4]
    expect "first window's start" [lindex $cw 0 0] 416e-9 1e-15
    expect "first window's end" [lindex $cw 0 1] 544e-9 1e-15
    expect "fourth window's start" [lindex $cw 3 0] [expr {416e-9 + 3*162e-9}] 1e-15
    expect "windows" [llength $cw] 4 0
    set f [open $pf w]; puts $f "package p;\n  localparam int STARTUP_CYCLES = 192;\n  localparam int BAND_COUNT_CYCLES = 64;\nendpackage"; close $f
    expect_error "a package without BAND_SETTLE_CYCLES" { vcm::count_windows $pf 500e6 4 }
    expect_error "a missing package" { vcm::count_windows [file join $root build vc_pre_check nopkg.sv] 500e6 4 }
    if {$fails} { puts "$fails failed"; exit 1 }
    puts "all passed"
    exit 0
}

# ---- corner and decks ----
array set corners {
    tt {TT 0.700 25 1.0 1.0}
    ss {SS 0.665 100 1.2 1.1}
    ff {FF 0.735 0 0.8 0.9}
}
if {![info exists corners($opt(-corner))]} { puts stderr "error: unknown corner $opt(-corner)"; exit 2 }
lassign $corners($opt(-corner)) proc vdd temp rscale cscale
if {![info exists env(PDK_ROOT)]} { puts stderr "error: PDK_ROOT is not set"; exit 1 }
set model [file join $env(PDK_ROOT) asap7 models ngspice 7nm_$proc.pm]
if {![file exists $model]} { puts stderr "error: the asap7 kit is not under PDK_ROOT ($model)"; exit 1 }

proc subckt_of {cell} {
    global root
    set f [file join $root build netlist $cell.spice]
    if {![file exists $f]} { puts stderr "error: $f is missing (make netlists)"; exit 1 }
    set fh [open $f]; set txt [read $fh]; close $fh
    # xschem comments out the top .subckt/.ends lines: restore them for a plain ngspice run
    regsub -all -line {^\*\*\.subckt} $txt {.subckt} txt
    regsub -all -line {^\*\*\.ends} $txt {.ends} txt
    regsub -all -line {^\.end$} $txt {} txt
    return $txt
}
set cells ""
foreach c {vc_pre lpf cp bias} { append cells [subckt_of $c] \n }

set dir [file join $root $opt(-dir) $opt(-corner)]
file mkdir $dir
if {[catch {bench::spiceinit $dir} err]} { puts stderr "error: $err"; exit 1 }

set c1 [expr {30e-12*$cscale}]; set c2 [expr {1.8e-12*$cscale}]
set head "* vc_pre check, corner $opt(-corner)\n.include $model\n.temp $temp\n"
append head ".param rscale=$rscale cscale=$cscale cwire=$opt(-cwire)\n$cells\n"
append head "Vdd vdd 0 $vdd\nVss vss 0 0\n"
# the driver of pre: a source through two inverters (rvt nfin 2)
append head "Ndr1p pinb pin vdd vdd pmos_rvt l=20n nfin=2\nNdr1n pinb pin vss vss nmos_rvt l=20n nfin=2\n"
append head "Ndr2p pre pinb vdd vdd pmos_rvt l=20n nfin=2\nNdr2n pre pinb vss vss nmos_rvt l=20n nfin=2\n"
append head "Cdr1 pinb 0 {1f*cscale}\nCdr2 pre 0 {1f*cscale}\n"
append head "Xdut pre vcx vc1x vdd vss vc_pre\nVam vcx vc 0\nVam1 vc1x $c1n 0\n"
set lpfx "Xlpf vc $c1n vss lpf\n"
set pump $lpfx
append pump "Vup up 0 0\nVupb upb 0 $vdd\nVdn dn 0 0\nVdnb dnb 0 $vdd\n"
append pump "Vi0 icp0 0 $vdd\nVi1 icp1 0 $vdd\nVi2 icp2 0 $vdd\nVi3 icp3 0 0\n"
append pump "Ven en 0 $vdd\nXb en ibias ipi0 ipi1 vdd vss bias\n"
append pump "Nl0 ipi0 ipi0 vss vss nmos_lvt l=20n nfin=8\nNl1 ipi1 ipi1 vss vss nmos_lvt l=20n nfin=8\n"
append pump "Xcp up upb dn dnb icp0 icp1 icp2 icp3 ibias vc vdd vss cp\n"

proc run {name body {tend ""}} {
    global dir
    set f [open [file join $dir $name.sp] w]; puts $f $body; close $f
    if {[catch {bench::ngspice $dir $name.sp $tend} text]} { puts stderr "error: $text"; exit 1 }
    return $text
}
proc echoed {text key} {
    foreach line [split $text \n] {
        if {[regexp "^$key\\s*=\\s*(\\S+)" $line -> v] && [string is double -strict $v]} { return $v }
    }
    puts stderr "error: no value $key in the log"; exit 1
}
set c $opt(-corner)
proc fig {name value} { global c; bench::figure vcpre_${c}_$name $value }

# ref: pre high, the lpf alone; hold: with the idle pump
set t [run ref "$head\nVpin pin 0 $vdd\n$lpfx.option method=trap\n.control\nop\necho vref = \$&v(vc)\necho idd = \$&i(vdd)\n.endc\n.end\n"]
set vref [echoed $t vref]
fig vref_v $vref
fig idd_on_ua [expr {-[echoed $t idd]*1e6}]
fig p_on_uw [expr {-[echoed $t idd]*$vdd*1e6}]
set t [run hold "$head\nVpin pin 0 $vdd\n$pump\nItest 0 vc 0\n.option method=trap\n.control\nop\necho vhold = \$&v(vc)\necho iam = \$&i(vam)\necho iam1 = \$&i(vam1)\nalter Itest dc=1u\nop\necho vpush = \$&v(vc)\n.endc\n.end\n"]
set vhold [echoed $t vhold]
fig vhold_v $vhold
fig hold_shift_mv [expr {($vhold-$vref)*1e3}]
fig hold_pump_idle_na [expr {-([echoed $t iam]+[echoed $t iam1])*1e9}]
fig hold_ohm [expr {([echoed $t vpush]-$vhold)/1e-6}]

# cold: the first power-up. vc and C1's node from 0 V (.ic), pre rises 2 ns in as the logic raises
# vc_pre in the wait's first cycle, the pump idle (the pfd held in reset) and the filter as drawn;
# the bias is on from the start (it feeds only the idle pump here; its start is not what is read).
# Read against the hold value: the time from pre's edge to the last |v - hold| > 5, 2, 1, 0.5 mV
# for vc and C1's node, and each node's mean error over each of the band search's four count
# windows (vcm::count_windows from rtl/guphi_pkg.sv at 500 MHz, after pre's edge), and C1's node
# at the fourth window's end (where the search ends and the loop is let go).
set tc $opt(-tcold)
set cw [vcm::count_windows [file join $root rtl guphi_pkg.sv] 500e6 4]
if {$tc < 2e-9 + [lindex $cw end 1] + 20e-9} { puts stderr "error: -tcold $tc ends before the fourth count window (to [lindex $cw end 1] s after pre's edge)"; exit 2 }
set body "$head\nVpin pin 0 PWL(0 0 2n 0 2.02n $vdd)\n$pump\n.ic v(vc)=0 v($c1n)=0\n"
append body ".option method=trap rshunt=1e12 chgtol=1e-16\n.tran 10p $tc 0 20p\n.control\nrun\nlet tlast = time\[length(time)-1\]\necho \"tran_end = \$&tlast\"\n"
append body "set wr_singlescale\nset wr_vecnames\nwrdata cold.txt v(vc) v($c1n) v(pre)\n.endc\n.end\n"
run cold $body $tc
set w [vcm::read_wave [file join $dir cold.txt]]
set tt [dict get $w time]; set vc [dict get $w v(vc)]; set v1 [dict get $w v($c1n)]
set tedge [vcm::cross $tt [dict get $w v(pre)] [expr {$vdd/2}] rise 0]
foreach tol {0.005 0.002 0.001 0.0005} k {5 2 1 0p5} {
    foreach node {vc c1} wave [list $vc $v1] {
        if {[catch {vcm::settle $tt $wave $vhold $tol $tedge} tset]} { puts stderr "error: cold, $node to $tol V: $tset"; exit 1 }
        fig cold_${node}_${k}mv_ns [expr {$tset*1e9}]
    }
}
set i 0
foreach win $cw {
    incr i
    lassign $win a b
    fig cold_trial${i}_vc_mv [expr {([vcm::mean $tt $vc [expr {$tedge+$a}] [expr {$tedge+$b}]]-$vhold)*1e3}]
    fig cold_trial${i}_c1_mv [expr {([vcm::mean $tt $v1 [expr {$tedge+$a}] [expr {$tedge+$b}]]-$vhold)*1e3}]
}
fig cold_search_end_c1_mv [expr {([vcm::at $tt $v1 [expr {$tedge+[lindex $cw end 1]}]]-$vhold)*1e3}]
if {$opt(-mode) eq "cold"} {
    fig cpu_s $bench::cpu_s
    exit 0
}

# leak: pre low, vc forced
# C1's pin of the cell is tied to vc through a 0 V source (Vvc1), so that i(vvc) is all the cell
# sources into the filter and i(vvc1) the part of it into C1's pin
set body "$head\nVpin pin 0 0\nVvc vc 0 0.32\nVvc1 $c1n vc 0\n.option method=trap\n.control\n"
# one DC sweep of vc (each point starts from the last; separate operating points needed gmin
# stepping at ss, which warned of a singular matrix on the way), read at 0.20, 0.32 and 0.45 V
append body "dc Vvc 0.20 0.45 0.01\n"
foreach v {0.20 0.32 0.45} k {0p20 0p32 0p45} i {0 12 25} {
    append body "let l_$k = i(vvc)\[$i\]\nlet l1_$k = i(vvc1)\[$i\]\nlet d_$k = i(vdd)\[$i\]\nlet v_$k = v(vc)\[$i\]\n"
    append body "echo leak_$k = \$&l_$k\necho leak1_$k = \$&l1_$k\necho iddoff_$k = \$&d_$k\necho vat_$k = \$&v_$k\n"
}
append body ".endc\n.end\n"
set t [run leak $body]
set leaks {}
foreach v {0.20 0.32 0.45} {
    set k [string map {. p} $v]
    # i(vvc): current from vc through the holding source, i.e. what the cell sources into vc and
    # C1's node together (i(vvc1) the part into C1's node)
    if {abs([echoed $t vat_$k] - $v) > 1e-6} { puts stderr "error: leak: the sweep point is not at $v V"; exit 1 }
    set l [echoed $t leak_$k]; lappend leaks $l
    fig leak_na_vc$k [expr {$l*1e9}]
    fig leak_c1pin_na_vc$k [expr {[echoed $t leak1_$k]*1e9}]
}
set lw [vcm::worst $leaks]
fig leak_worst_na [expr {$lw*1e9}]
foreach icp {15 25} {
    fig static_phase_err_ps_icp$icp [expr {$lw/($icp*1e-6)*2e-9*1e12}]
}
fig idd_off_na [expr {-[echoed $t iddoff_0p32]*1e9}]

# settle from either window edge
set ts $opt(-tsettle)
foreach {tag v0} {lo 0.20 hi 0.45} {
    set body "$head\nVpin pin 0 PWL(0 0 2n 0 2.02n $vdd)\n$pump\n.ic v(vc)=$v0 v($c1n)=$v0\n"
    append body ".option method=trap rshunt=1e12 chgtol=1e-16\n.tran 10p $ts 0 20p\n.control\nrun\nlet tlast = time\[length(time)-1\]\necho \"tran_end = \$&tlast\"\n"
    append body "set wr_singlescale\nset wr_vecnames\nwrdata settle_$tag.txt v(vc) v($c1n) v(pre)\n.endc\n.end\n"
    run settle_$tag $body $ts
    set w [vcm::read_wave [file join $dir settle_$tag.txt]]
    set tt [dict get $w time]; set vc [dict get $w v(vc)]
    set tedge [vcm::cross $tt [dict get $w v(pre)] [expr {$vdd/2}] rise 0]
    if {[catch {vcm::settle $tt $vc $vhold 0.005 $tedge} tset]} { puts stderr "error: settle_$tag: $tset"; exit 1 }
    fig settle_${tag}_ns [expr {$tset*1e9}]
    fig settle_${tag}_c1_err_mv [expr {([vcm::at $tt [dict get $w v($c1n)] [expr {$tedge+$tset}]]-$vhold)*1e3}]
    fig settle_${tag}_vc_end_err_mv [expr {([lindex $vc end]-$vhold)*1e3}]
    # what C1 still holds 500 ns after the edge: where vc returns to (within R1 C2 = 11 ns) when
    # pre falls after a count of about 300 ns
    fig settle_${tag}_c1_err_500ns_mv [expr {([vcm::at $tt [dict get $w v($c1n)] [expr {$tedge+500e-9}]]-$vhold)*1e3}]
}

# turn-off: A (pre falls 5 ns in) against B (pre low throughout), both from the hold value
set toff 110e-9
set body "$head\nVpin pin 0 PWL(0 $vdd 5n $vdd 5.02n 0)\n$pump\n"
append body ".option method=trap rshunt=1e12 chgtol=1e-16\n.tran 2p $toff 0 20p\n.control\nrun\nlet tlast = time\[length(time)-1\]\necho \"tran_end = \$&tlast\"\n"
append body "set wr_singlescale\nset wr_vecnames\nwrdata off_a.txt v(vc) i(vam) i(vam1) v(pre)\n.endc\n.end\n"
run off_a $body $toff
set body "$head\nVpin pin 0 0\n$pump\n.ic v(vc)=$vhold v($c1n)=$vhold\n"
append body ".option method=trap rshunt=1e12 chgtol=1e-16\n.tran 2p $toff 0 20p\n.control\nrun\nlet tlast = time\[length(time)-1\]\necho \"tran_end = \$&tlast\"\n"
append body "set wr_singlescale\nset wr_vecnames\nwrdata off_b.txt v(vc)\n.endc\n.end\n"
run off_b $body $toff
set wa [vcm::read_wave [file join $dir off_a.txt]]
set wb [vcm::read_wave [file join $dir off_b.txt]]
set tedge [vcm::cross [dict get $wa time] [dict get $wa v(pre)] [expr {$vdd/2}] fall 0]
set tm [expr {$tedge + 100e-9}]
set va [vcm::at [dict get $wa time] [dict get $wa v(vc)] $tm]
set vb [vcm::at [dict get $wb time] [dict get $wb v(vc)] $tm]
set va0 [vcm::at [dict get $wa time] [dict get $wa v(vc)] [expr {$tedge - 0.5e-9}]]
if {abs($va0 - $vhold) > 1e-3} { puts stderr "error: off_a did not start at the hold value ($va0 vs $vhold)"; exit 1 }
set dv [expr {$va - $vb}]
fig off_step_mv [expr {$dv*1e3}]
fig off_charge_fc [expr {$dv*($c1+$c2)*1e15}]
fig off_charge_probe_fc [expr {[vcm::integral [dict get $wa time] [lmap x [dict get $wa i(vam)] y [dict get $wa i(vam1)] { expr {$x + $y} }] [expr {$tedge-50e-12}] [expr {$tedge+300e-12}]]*1e15}]
fig off_peak_mv [expr {[vcm::peak_dev [dict get $wa time] [dict get $wa v(vc)] $vb $tedge [expr {$tedge+5e-9}]]*1e3}]

# turn-on from the hold value
set ton 20e-9
set body "$head\nVpin pin 0 PWL(0 0 5n 0 5.02n $vdd)\n$pump\n.ic v(vc)=$vhold v($c1n)=$vhold\n"
append body ".option method=trap rshunt=1e12 chgtol=1e-16\n.tran 2p $ton 0 20p\n.control\nrun\nlet tlast = time\[length(time)-1\]\necho \"tran_end = \$&tlast\"\n"
append body "set wr_singlescale\nset wr_vecnames\nwrdata on.txt v(vc) i(vam) i(vam1) v(pre)\n.endc\n.end\n"
run on $body $ton
set w [vcm::read_wave [file join $dir on.txt]]
set tedge [vcm::cross [dict get $w time] [dict get $w v(pre)] [expr {$vdd/2}] rise 0]
set q [vcm::integral [dict get $w time] [lmap x [dict get $w i(vam)] y [dict get $w i(vam1)] { expr {$x + $y} }] [expr {$tedge-50e-12}] [expr {$tedge+300e-12}]]
fig on_charge_fc [expr {$q*1e15}]
fig on_step_mv [expr {$q/($c1+$c2)*1e3}]
fig on_peak_mv [expr {[vcm::peak_dev [dict get $w time] [dict get $w v(vc)] $vhold $tedge [expr {$tedge+5e-9}]]*1e3}]
fig cpu_s $bench::cpu_s
