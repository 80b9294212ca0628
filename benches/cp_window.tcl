# cp_window.tcl: design check of the charge pump's compliance window (plain Tcl driving ngspice; not a
# signoff bench).
#
# What it runs: the transistor netlist of `cp` (build/netlist/cp.spice, from cells/cp.sch) at one corner,
# its ibias pin fed 15 uA by an ideal current source (or, with -bias real, by the `bias` cell's ibias
# output, en high, its ipi0/ipi1 into nmos_lvt nfin 8 diodes), the output held by a voltage source
# swept from 0 to vdd in 5 mV steps, for each code asked. Four static switch states: up alone on
# (up=1 upb=0 dn=0 dnb=1), down alone on, both on, both off. `.option rshunt=1e12` lets the sweep
# converge at code 0, where the disabled groups' inner nodes have no DC path (at most 0.7 pA a node).
#   up current   Iup(v)  = current that the pump sources into out with up alone on
#   down current Idn(v)  = current that the pump sinks from out with dn alone on
#   nominal      Inom    = (Iup + Idn)/2 at out = 0.325 V (the middle of the 0.20-0.45 V target)
#   window               = the range of out around 0.325 V in which both |Iup/Inom - 1| and |Idn/Inom - 1|
#                          stay at or below 0.10
#   mismatch             = (Iup - Idn)/Inom at 0.325 V, and its largest magnitude over 0.20-0.45 V
#   both-on net, off leak = the net current that the pump sources into out with both switches on, and
#                          with both off, at 0.325 V
# Prints "name = value" lines: cp_<corner>_c<code>_<figure>.
#
# Usage: tclsh benches/cp_window.tcl ?-corner tt|ss|ff? ?-codes {0 7 15}? ?-dir build/cp_window?
#        ?-bias ideal|real?
# Corners as the specification's: tt 0.700 V 25 C rscale 1.0 cscale 1.0; ss 0.665 V 100 C 1.2 1.1;
# ff 0.735 V 0 C 0.8 0.9; cwire 0.15 fF (-cwire sets another). The kit is read from $PDK_ROOT/asap7.
# Results of the cp as drawn are in the header of cells/cp.sch.
set opt(-corner) tt
set opt(-codes) {0 7 15}
set opt(-dir) build/cp_window
set opt(-bias) ideal
set opt(-cwire) 0.15e-15
foreach {k v} $argv {
  if {![info exists opt($k)]} { puts stderr "error: unknown option $k"; exit 2 }
  set opt($k) $v
}
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists env(PDK_ROOT)]} { puts stderr "error: PDK_ROOT is not set"; exit 1 }
set kit [file join $env(PDK_ROOT) asap7]
set osdi [file join $kit models osdi bsimcmg.osdi]
if {![file exists $osdi]} { puts stderr "error: the asap7 kit is not under PDK_ROOT"; exit 1 }
array set corners {
  tt {TT 0.700 25 1.0 1.0}
  ss {SS 0.665 100 1.2 1.1}
  ff {FF 0.735 0 0.8 0.9}
}
if {![info exists corners($opt(-corner))]} { puts stderr "error: unknown corner $opt(-corner)"; exit 2 }
lassign $corners($opt(-corner)) proc vdd temp rscale cscale
set model [file join $kit models ngspice 7nm_$proc.pm]

proc subckt_of {root cell} {
  set f [file join $root build netlist $cell.spice]
  if {![file exists $f]} { puts stderr "error: $f is missing (make $f)"; exit 1 }
  set fh [open $f]; set txt [read $fh]; close $fh
  # xschem comments out the top .subckt/.ends lines: restore them for a plain ngspice run
  regsub -all -line {^\*\*\.subckt} $txt {.subckt} txt
  regsub -all -line {^\*\*\.ends} $txt {.ends} txt
  regsub -all -line {^\.end$} $txt {} txt
  return $txt
}

set dir [file join $root $opt(-dir) $opt(-corner)]
file mkdir $dir
set fh [open [file join $dir .spiceinit] w]
puts $fh "set num_threads=1\nosdi $osdi"
close $fh
set cpnet [subckt_of $root cp]
set biasnet [expr {$opt(-bias) eq "real" ? [subckt_of $root bias] : ""}]

proc bits {code} { set b {}; for {set k 0} {$k < 4} {incr k} { lappend b [expr {($code >> $k) & 1}] }; return $b }

# one deck per code and switch state; the out source's current, sign: positive into the pump
proc run_state {dir name code state} {
  global vdd temp rscale cscale model cpnet biasnet opt
  lassign $state up dn
  set v(up) [expr {$up*$vdd}]; set v(upb) [expr {(1-$up)*$vdd}]
  set v(dn) [expr {$dn*$vdd}]; set v(dnb) [expr {(1-$dn)*$vdd}]
  set deck "* cp window: code $code up=$up dn=$dn\n.include $model\n.temp $temp\n"
  append deck ".param rscale=$rscale cscale=$cscale cwire=$opt(-cwire)\n"
  append deck ".option method=trap rshunt=1e12\n$cpnet\n$biasnet\n"
  append deck "Vdd vdd 0 $vdd\nVss vss 0 0\n"
  foreach s {up upb dn dnb} { append deck "V$s $s 0 $v($s)\n" }
  set k 0
  foreach b [bits $code] { append deck "Vicp$k icp$k 0 [expr {$b*$vdd}]\n"; incr k }
  if {$opt(-bias) eq "real"} {
    append deck "Ven en 0 $vdd\nXb en ibias ipi0 ipi1 vdd vss bias\n"
    append deck "Nl0 ipi0 ipi0 vss vss nmos_lvt l=20n nfin=8\nNl1 ipi1 ipi1 vss vss nmos_lvt l=20n nfin=8\n"
  } else {
    append deck "Ib vdd ibias 15u\n"
  }
  append deck "Xcp up upb dn dnb icp0 icp1 icp2 icp3 ibias out vdd vss cp\nVout out 0 0.325\n"
  append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
  append deck "dc Vout 0 $vdd 0.005\nwrdata $name.txt i(vout)\n.endc\n.end\n"
  set fh [open [file join $dir $name.sp] w]; puts $fh $deck; close $fh
  set cwd [pwd]; cd $dir
  if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} err]} {
    cd $cwd; puts stderr "error: ngspice failed on $dir/$name.sp: $err"; exit 1
  }
  cd $cwd
  set fh [open [file join $dir $name.txt]]; gets $fh
  set vs {}; set is {}
  while {[gets $fh line] >= 0} {
    if {[llength $line] < 2} continue
    lappend vs [lindex $line 0]; lappend is [lindex $line 1]
  }
  close $fh
  if {[llength $vs] < 10} { puts stderr "error: $dir/$name: too few points"; exit 1 }
  return [list $vs $is]
}
proc interp {xs ys x} {
  for {set i 1} {$i < [llength $xs]} {incr i} {
    set x1 [lindex $xs $i]
    if {$x1 >= $x} {
      set x0 [lindex $xs [expr {$i-1}]]; set y0 [lindex $ys [expr {$i-1}]]; set y1 [lindex $ys $i]
      return [expr {$y0 + ($y1-$y0)*($x-$x0)/($x1-$x0)}]
    }
  }
  return [lindex $ys end]
}
set c $opt(-corner)
foreach code $opt(-codes) {
  lassign [run_state $dir c${code}_up $code {1 0}] vs iu
  lassign [run_state $dir c${code}_dn $code {0 1}] vs2 id
  lassign [run_state $dir c${code}_both $code {1 1}] vs3 ib
  lassign [run_state $dir c${code}_off $code {0 0}] vs4 io
  # i(vout) is the current that enters the source's + node from out: positive when the pump sources
  set iup {}; set idn {}
  foreach a $iu b $id { lappend iup [expr {$a}]; lappend idn [expr {-$b}] }
  set inom [expr {([interp $vs $iup 0.325] + [interp $vs $idn 0.325])/2.0}]
  if {$inom <= 0} { puts stderr "error: no pump current at code $code"; exit 1 }
  # window: walk out from the point nearest 0.325 V both ways
  set n [llength $vs]; set i0 0
  for {set i 0} {$i < $n} {incr i} { if {abs([lindex $vs $i]-0.325) < abs([lindex $vs $i0]-0.325)} { set i0 $i } }
  proc ok {i} { upvar iup iup idn idn inom inom
    expr {abs([lindex $iup $i]/$inom-1) <= 0.10 && abs([lindex $idn $i]/$inom-1) <= 0.10} }
  set lo $i0; while {$lo > 0 && [ok [expr {$lo-1}]]} { incr lo -1 }
  set hi $i0; while {$hi < $n-1 && [ok [expr {$hi+1}]]} { incr hi }
  if {![ok $i0]} { set wlo nan; set whi nan } else { set wlo [lindex $vs $lo]; set whi [lindex $vs $hi] }
  set mm [expr {([interp $vs $iup 0.325]-[interp $vs $idn 0.325])/$inom}]
  set mmax 0
  for {set i 0} {$i < $n} {incr i} {
    set v [lindex $vs $i]
    if {$v < 0.2-1e-9 || $v > 0.45+1e-9} continue
    set m [expr {([lindex $iup $i]-[lindex $idn $i])/$inom}]
    if {abs($m) > abs($mmax)} { set mmax $m }
  }
  set dev 0
  for {set i 0} {$i < $n} {incr i} {
    set v [lindex $vs $i]
    if {$v < 0.2-1e-9 || $v > 0.45+1e-9} continue
    foreach arr {iup idn} { set d [expr {[lindex [set $arr] $i]/$inom-1}]; if {abs($d) > abs($dev)} { set dev $d } }
  }
  set pre "cp_${c}_c$code"
  puts [format "%s_inom_ua = %.3f" $pre [expr {$inom*1e6}]]
  puts [format "%s_iup_ua = %.3f" $pre [expr {[interp $vs $iup 0.325]*1e6}]]
  puts [format "%s_idn_ua = %.3f" $pre [expr {[interp $vs $idn 0.325]*1e6}]]
  puts [format "%s_window_lo_v = %s" $pre [expr {$wlo eq "nan" ? "nan" : [format %.3f $wlo]}]]
  puts [format "%s_window_hi_v = %s" $pre [expr {$whi eq "nan" ? "nan" : [format %.3f $whi]}]]
  puts [format "%s_mismatch_pct = %.2f" $pre [expr {$mm*100}]]
  puts [format "%s_mismatch_max_pct_0p20_0p45 = %.2f" $pre [expr {$mmax*100}]]
  puts [format "%s_dev_max_pct_0p20_0p45 = %.2f" $pre [expr {$dev*100}]]
  puts [format "%s_both_on_net_na = %.2f" $pre [expr {[interp $vs3 $ib 0.325]*1e9}]]
  puts [format "%s_off_leak_na = %.2f" $pre [expr {[interp $vs4 $io 0.325]*1e9}]]
  # the curve, every 25 mV, for the record
  set row {}
  foreach v {0.15 0.175 0.2 0.25 0.3 0.35 0.4 0.45 0.475 0.5} {
    lappend row [format "%.3f:%.3f/%.3f" $v [expr {[interp $vs $iup $v]/$inom}] [expr {[interp $vs $idn $v]/$inom}]]
  }
  puts "# $pre Iup/Inom / Idn/Inom at out: $row"
}
