# behavioural.tcl: the loop on behavioural blocks (`make behavioural`). A design aid that chooses the pump
# current and the loop filter; it is not a bench of a signoff row, and nothing in it is a transistor.
#
# The loop: fref = 500 MHz, divide-by-N = 8, output 4 GHz, oscillator gain Kvco (Hz/V, 2 GHz/V unless
# given per band on the command line), tri-state PFD and charge pump of current Icp, and the project's
# passive filter (lpf): R1 in series with C1 from vc to vss, C2 from vc to vss.
#   Icp = Iu x (1 + code), Iu = 3.75 uA, code 0..15 (the pump's law at ibias = 15 uA); the band's code is
#   the one whose Icp x Kvco comes nearest to Icp0 x Kvco0 = 30 uA x 2 GHz/V, so that the loop gain stays
#   the same in every band.
#   R1 = 6 kohm, C1 = 30 pF, C2 = 1.8 pF (times rscale, cscale).
#
# It runs three things and prints them as a table and as "name = value" lines:
# 1. The closed-form linear model of a type-II third-order charge-pump PLL:
#      G(s) = Icp Kvco Z(s) / (N s),  Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
#      (Icp in A, Kvco in Hz/V: the 2 pi of the pump, Icp/2pi per rad, and of the oscillator cancel)
#      H(s) = G / (1 + G), output phase over N x reference phase.
#    Unity-gain frequency fc (|G| = 1), phase margin PM = 180 + arg G(j 2 pi fc), closed-loop -3 dB
#    bandwidth (first frequency above the peak where |H| = 1/sqrt 2), peaking = max |H| in dB, all on
#    a logarithmic grid from 10 kHz to 2 GHz refined by bisection; beside them the classic formulas
#      wz = 1/(R1 C1), wp = (C1 + C2)/(R1 C1 C2), K = Icp Kvco / N,
#      wn = sqrt(K / (C1 + C2)), zeta = (R1 C1 / 2) wn (the second-order loop without C2),
#      wc ~ K R1 C1 / (C1 + C2) (|G| = 1 between zero and pole), PM ~ atan(wc / wz) - atan(wc / wp).
#    For each band (each Kvco given) over rscale 0.8, 1.0, 1.2 and cscale 0.9, 1.0, 1.1 (filter only: the
#    pump current is held at the code's nominal value, the worse case, since the bias block's current
#    falls as rscale rises and so partly cancels it), and again with the loop gain off by x0.8 and x1.25
#    (a margin for the pump current's corner spread and for the oscillator gain's), the worst bandwidth
#    and peaking.
# 2. ngspice, AC, the same linear model built of controlled sources and the lpf's R and C (a check that
#    the formulas and the circuit agree): -3 dB bandwidth and peaking of v(thf)/v(thr).
# 3. ngspice, transient, the loop with a sampled behavioural PFD and pump and an oscillator that is a phase
#    integrator (excess phase against N fref): the PFD's state is the difference of the edge counts of ref
#    and fb clamped to -1..1, floor(fref t) - floor(fref t - e), and the pump drives Icp times that state
#    into the filter; e (phase error in reference cycles) integrates -Kvco (vc - vc0) / N. Started with a
#    phase error of phi0 = 100 ps (fb late), the filter at vc0 = 0.325 V. Figures: the settling time,
#    from t = 0 to the last reference edge at which |e| exceeds 10 % of phi0 (and 5 %); the overshoot
#    (largest error of the opposite sign, as a share of phi0); and the largest vc excursion. Run at
#    nominal R and C and at the four extremes of rscale 0.8/1.2 and cscale 0.9/1.1. The reset-delay
#    overlap of a real PFD (both currents on together) is left out: with matched currents it adds no charge.
#    Maximum time step 1 ps, 400 ns (200 reference cycles), trap.
#
# Usage: tclsh benches/behavioural.tcl ?-kvco {2.0 ...}? ?-dir build/behavioural? ?-quick 1?
#   -kvco: oscillator gain per band in GHz/V (the measured values, one a band); -quick 1 runs the
#   transient at nominal only.
set opt(-kvco) {2.0}
set opt(-dir) build/behavioural
set opt(-quick) 0
foreach {k v} $argv {
  if {![info exists opt($k)]} { puts stderr "error: unknown option $k"; exit 2 }
  set opt($k) $v
}
set root [file normalize [file join [file dirname [info script]] ..]]
set dir [file join $root $opt(-dir)]
file mkdir $dir

# ---- the design ---------------------------------------------------------------------------------
set pi [expr {acos(-1)}]
set fref 500e6
set N 8
set Iu 3.75e-6
set Kvco0 2.0e9
set Icp0 30e-6
set R1 6000.0
set C1 30e-12
set C2 1.8e-12
set vc0 0.325
set phi0 100e-12

proc code_for {kvco} {
  global Iu Icp0 Kvco0
  set c [expr {int(round($Icp0*$Kvco0/$kvco/$Iu)) - 1}]
  return [expr {$c < 0 ? 0 : ($c > 15 ? 15 : $c)}]
}

# ---- closed-form linear model (complex numbers as {re im}) -----------------------------------------
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc cdiv {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]
  list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}] }
proc cabs {a} { lassign $a ar ai; expr {hypot($ar,$ai)} }
proc carg {a} { lassign $a ar ai; expr {atan2($ai,$ar)} }
# open-loop gain at frequency f
proc G {f icp kv r1 c1 c2} {
  global pi N
  set w [expr {2*$pi*$f}]
  set num [list 1.0 [expr {$w*$r1*$c1}]]
  set cs [expr {$c1*$c2/($c1+$c2)}]
  # s (C1+C2) (1 + s R1 Cs) with s = jw: j w Ct (1 + j w R1 Cs) = -w^2 Ct R1 Cs + j w Ct
  set den [list [expr {-$w*$w*($c1+$c2)*$r1*$cs}] [expr {$w*($c1+$c2)}]]
  set z [cdiv $num $den]
  # Icp Kvco Z / (N s): divide by j w N
  set g [cdiv [list [expr {$icp*$kv*[lindex $z 0]}] [expr {$icp*$kv*[lindex $z 1]}]] [list 0.0 [expr {$N*$w}]]]
  return $g
}
proc Hmag {f args} {
  set g [G $f {*}$args]
  set h [cdiv $g [list [expr {1.0+[lindex $g 0]}] [lindex $g 1]]]
  return [cabs $h]
}
# fc, PM, bandwidth, peaking of the linear model
proc linear {icp kv r1 c1 c2} {
  global pi
  set fs {}; set n 1200
  set f0 1e4; set f1 2e9
  set pk 0; set fpk $f0; set prev {}
  for {set i 0} {$i <= $n} {incr i} {
    set f [expr {$f0*pow($f1/$f0, double($i)/$n)}]
    set h [Hmag $f $icp $kv $r1 $c1 $c2]
    if {$h > $pk} { set pk $h; set fpk $f }
    lappend fs [list $f $h]
  }
  # -3 dB: first grid point above the peak below 1/sqrt2, then bisection
  set bw nan; set lo $fpk
  foreach p $fs {
    lassign $p f h
    if {$f <= $fpk} { set lo $f; continue }
    if {$h < sqrt(0.5)} {
      set a $lo; set b $f
      for {set k 0} {$k < 60} {incr k} {
        set m [expr {sqrt($a*$b)}]
        if {[Hmag $m $icp $kv $r1 $c1 $c2] < sqrt(0.5)} { set b $m } else { set a $m }
      }
      set bw [expr {sqrt($a*$b)}]; break
    }
    set lo $f
  }
  # unity gain: |G| falls monotonically
  set a $f0; set b $f1
  for {set k 0} {$k < 80} {incr k} {
    set m [expr {sqrt($a*$b)}]
    if {[cabs [G $m $icp $kv $r1 $c1 $c2]] > 1} { set a $m } else { set b $m }
  }
  set fc [expr {sqrt($a*$b)}]
  set pm [expr {180.0 + [carg [G $fc $icp $kv $r1 $c1 $c2]]*180.0/$pi}]
  return [list $bw [expr {20*log10($pk)}] $fc $pm]
}
proc formulas {icp kv r1 c1 c2} {
  global pi N
  set K [expr {$icp*$kv/$N}]
  set wz [expr {1.0/($r1*$c1)}]
  set wp [expr {($c1+$c2)/($r1*$c1*$c2)}]
  set wn [expr {sqrt($K/($c1+$c2))}]
  set zeta [expr {$r1*$c1/2.0*$wn}]
  set wc [expr {$K*$r1*$c1/($c1+$c2)}]
  set fc [expr {$wc/2/$pi}]
  set pm [expr {(atan($wc/$wz) - atan($wc/$wp))*180.0/$pi}]
  return [list [expr {$wz/2/$pi}] [expr {$wp/2/$pi}] [expr {$wn/2/$pi}] $zeta $fc $pm]
}

# ---- ngspice runs ------------------------------------------------------------------------------
set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
proc ngrun {name deck} {
  global dir
  set fh [open [file join $dir $name.sp] w]; puts $fh $deck; close $fh
  set cwd [pwd]; cd $dir
  set rc [catch {exec ngspice -b $name.sp > $name.log 2>@1} err]
  cd $cwd
  set fh [open [file join $dir $name.log]]; set log [read $fh]; close $fh
  if {$rc || [regexp -nocase {error|aborted|too small} $log]} {
    puts stderr "error: ngspice failed on $dir/$name.sp (see $name.log)"; exit 1
  }
  return $log
}
proc meas {log name} {
  if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> v]} { puts stderr "error: no $name in the ngspice log"; exit 1 }
  return $v
}
proc filter_lines {rs cs} {
  global R1 C1 C2
  # the lpf cell's topology: R1 in series with C1 from vc to vss, C2 from vc to vss
  return "R1 vc n1 {$R1*$rs}\nC1 n1 0 {[expr {$C1}]*$cs}\nC2 vc 0 {[expr {$C2}]*$cs}\n"
}
# AC of the linear phase-domain model
proc ac_run {icp kv rs cs} {
  global N
  set d "* linear phase-domain loop, ac\nVin thr 0 dc 0 ac 1\n"
  append d "Gpd 0 vc thr thf [expr {$icp}]\n" [filter_lines $rs $cs]
  append d "Gvco 0 thf vc 0 [expr {$kv/$N}]\nCint thf 0 1\nRdc thf 0 1e15\n"
  append d ".control\nac dec 400 1e5 2e9\nlet h = mag(v(thf))\nlet hdb = db(v(thf))\n"
  append d "meas ac pk max hdb\nmeas ac bw when hdb=-3.0103 fall=last\nprint pk bw\n.endc\n.end\n"
  set log [ngrun ac $d]
  return [list [meas $log bw] [meas $log pk]]
}
# transient of the sampled behavioural loop; returns settle10, settle5, overshoot, vc range
proc tran_run {name icp kv rs cs} {
  global N fref vc0 phi0 dir
  set e0 [expr {$phi0*$fref}]
  set d "* sampled behavioural loop, transient\n"
  append d ".param fref=$fref icp=$icp kv=$kv nd=$N vc0=$vc0\n"
  append d "Vbrk brk 0 pulse(0 1 0 1p 1p [expr {0.5/$fref-1e-12}] [expr {1.0/$fref}])\nRbrk brk 0 1k\n"
  append d "* PFD and pump: state = clamp(floor(fref t) - floor(fref t - e), -1, 1)\n"
  append d "Bcp 0 vc I = icp*max(-1, min(1, floor(fref*time+1e-9) - floor(fref*time+1e-9 - v(e))))\n"
  append d [filter_lines $rs $cs]
  append d "* oscillator and divider: excess phase of fb against fref t, in reference cycles\n"
  append d "Be 0 e I = -kv*(v(vc)-vc0)/nd\nCe e 0 1\n"
  append d ".ic v(e)=$e0 v(vc)=$vc0 v(n1)=$vc0\n.option method=trap reltol=1e-6 abstol=1e-15 vntol=1e-10 chgtol=1e-20\n"
  append d ".control\ntran 1p 400n 0 1p uic\nlinearize v(e) v(vc)\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
  append d "wrdata $name.txt v(e) v(vc)\n.endc\n.end\n"
  set log [ngrun $name $d]
  set fh [open [file join $dir $name.txt]]; gets $fh
  set ts {}; set es {}; set vmin 1e9; set vmax -1e9
  while {[gets $fh line] >= 0} {
    if {[llength $line] < 3} continue
    lassign $line t e v
    lappend ts $t; lappend es $e
    if {$v < $vmin} { set vmin $v }; if {$v > $vmax} { set vmax $v }
  }
  close $fh
  set tend [lindex $ts end]
  if {$tend < 399e-9} { puts stderr "error: $name stopped at $tend s"; exit 1 }
  # sample e at each reference edge (the PFD sees the error there)
  set T [expr {1.0/$fref}]; set k 0; set i 0; set n [llength $ts]
  set s10 0; set s5 0; set ov 0
  for {set k 0} {$k*$T <= $tend} {incr k} {
    set tk [expr {$k*$T}]
    while {$i < $n-1 && [lindex $ts [expr {$i+1}]] < $tk} { incr i }
    set t0 [lindex $ts $i]; set t1 [lindex $ts [expr {min($i+1,$n-1)}]]
    set ea [lindex $es $i]; set eb [lindex $es [expr {min($i+1,$n-1)}]]
    set ek [expr {$t1 > $t0 ? $ea + ($eb-$ea)*($tk-$t0)/($t1-$t0) : $ea}]
    set r [expr {$ek/$e0}]
    if {abs($r) > 0.10} { set s10 $tk }
    if {abs($r) > 0.05} { set s5 $tk }
    if {-$r > $ov} { set ov [expr {-$r}] }
  }
  return [list $s10 $s5 $ov $vmin $vmax]
}

# ---- 1 and 2: linear model, nominal -------------------------------------------------------------
set code0 [code_for $Kvco0]
set icpn [expr {$Iu*(1+$code0)}]
lassign [linear $icpn $Kvco0 $R1 $C1 $C2] bw0 pk0 fc0 pm0
lassign [formulas $icpn $Kvco0 $R1 $C1 $C2] fz fp fn zeta fcf pmf
lassign [ac_run $icpn $Kvco0 1.0 1.0] bwac pkac
set bw $bw0; set pk $pk0; set fc $fc0; set pm $pm0
puts "== behavioural loop: fref 500 MHz, N 8, Kvco [format %.2f [expr {$Kvco0/1e9}]] GHz/V, code $code0, Icp [format %.2f [expr {$icpn*1e6}]] uA"
puts [format "   R1 %.0f ohm, C1 %.1f pF, C2 %.2f pF (times rscale, cscale)" $R1 [expr {$C1*1e12}] [expr {$C2*1e12}]]
puts [format "   zero %.3f MHz, pole %.2f MHz, fn %.3f MHz, zeta %.3f" [expr {$fz/1e6}] [expr {$fp/1e6}] [expr {$fn/1e6}] $zeta]
puts [format "   %-34s %10s %10s %10s" "" "formulas" "linear" "ngspice ac"]
puts [format "   %-34s %10.3f %10.3f %10s" "unity-gain frequency fc (MHz)" [expr {$fcf/1e6}] [expr {$fc/1e6}] "-"]
puts [format "   %-34s %10.2f %10.2f %10s" "phase margin (deg)" $pmf $pm "-"]
puts [format "   %-34s %10s %10.3f %10.3f" "closed-loop -3 dB bandwidth (MHz)" "-" [expr {$bw/1e6}] [expr {$bwac/1e6}]]
puts [format "   %-34s %10s %10.3f %10.3f" "peaking (dB)" "-" $pk $pkac]

# ---- per band, over rscale and cscale, and with the loop-gain margin ----------------------------
puts "== bands: closed-form linear model over rscale 0.8/1.0/1.2 x cscale 0.9/1.0/1.1 (pump current at its code's nominal)"
puts [format "   %5s %8s %5s %8s %9s %9s %9s %9s %9s" band "Kvco" code "Icp" "bw_min" "bw_max" "pk_max" "pm_min" "gainerr"]
set allbwmin 1e12; set allbwmax 0; set allpk -1e9; set allpm 1e9
set mbwmin 1e12; set mbwmax 0; set mpk -1e9
set b 0
foreach kg $opt(-kvco) {
  set kv [expr {$kg*1e9}]
  set code [code_for $kv]; set icp [expr {$Iu*(1+$code)}]
  set gerr [expr {$icp*$kv/($Icp0*$Kvco0)}]
  set bmin 1e12; set bmax 0; set pmax -1e9; set pmn 1e9
  foreach rs {0.8 1.0 1.2} {
    foreach cs {0.9 1.0 1.1} {
      lassign [linear $icp $kv [expr {$R1*$rs}] [expr {$C1*$cs}] [expr {$C2*$cs}]] bw pk fc pm
      set bmin [expr {min($bmin,$bw)}]; set bmax [expr {max($bmax,$bw)}]
      set pmax [expr {max($pmax,$pk)}]; set pmn [expr {min($pmn,$pm)}]
      foreach g {0.8 1.25} {
        lassign [linear [expr {$icp*$g}] $kv [expr {$R1*$rs}] [expr {$C1*$cs}] [expr {$C2*$cs}]] bw2 pk2
        set mbwmin [expr {min($mbwmin,$bw2)}]; set mbwmax [expr {max($mbwmax,$bw2)}]; set mpk [expr {max($mpk,$pk2)}]
      }
    }
  }
  puts [format "   %5d %8.3f %5d %8.2f %9.3f %9.3f %9.3f %9.2f %9.3f" $b $kg $code [expr {$icp*1e6}] \
        [expr {$bmin/1e6}] [expr {$bmax/1e6}] $pmax $pmn $gerr]
  set allbwmin [expr {min($allbwmin,$bmin)}]; set allbwmax [expr {max($allbwmax,$bmax)}]
  set allpk [expr {max($allpk,$pmax)}]; set allpm [expr {min($allpm,$pmn)}]
  incr b
}
puts [format "   with the loop gain also x0.8 and x1.25: bandwidth %.3f to %.3f MHz, peaking up to %.3f dB" \
      [expr {$mbwmin/1e6}] [expr {$mbwmax/1e6}] $mpk]

# ---- 3: sampled behavioural transient ----------------------------------------------------------
puts "== transient, sampled behavioural PFD and pump, phase error 100 ps at t = 0 (Kvco [format %.2f [expr {$Kvco0/1e9}]] GHz/V, code $code0)"
puts [format "   %7s %7s %12s %12s %11s %14s" rscale cscale "settle10_ns" "settle5_ns" "overshoot" "vc range (V)"]
set cases {{1.0 1.0}}
if {!$opt(-quick)} { lappend cases {0.8 0.9} {0.8 1.1} {1.2 0.9} {1.2 1.1} }
set worst10 0
foreach c $cases {
  lassign $c rs cs
  set name tran_r${rs}_c${cs}
  lassign [tran_run $name $icpn $Kvco0 $rs $cs] s10 s5 ov vmin vmax
  puts [format "   %7.2f %7.2f %12.1f %12.1f %10.1f%% %7.4f-%.4f" $rs $cs [expr {$s10*1e9}] [expr {$s5*1e9}] [expr {$ov*100}] $vmin $vmax]
  if {$rs == 1.0 && $cs == 1.0} { set nom [list $s10 $s5 $ov] }
  set worst10 [expr {max($worst10,$s10)}]
}

# ---- figures ------------------------------------------------------------------------------------
puts [format "icp_ua = %.3f" [expr {$icpn*1e6}]]
puts [format "icp_unit_ua = %.3f" [expr {$Iu*1e6}]]
puts [format "r1_ohm = %.0f" $R1]
puts [format "c1_pf = %.3f" [expr {$C1*1e12}]]
puts [format "c2_pf = %.3f" [expr {$C2*1e12}]]
puts [format "fc_mhz = %.3f" [expr {$fc0/1e6}]]
puts [format "pm_deg = %.2f" $pm0]
puts [format "bw_mhz = %.3f" [expr {$bw0/1e6}]]
puts [format "bw_ac_mhz = %.3f" [expr {$bwac/1e6}]]
puts [format "peaking_db = %.3f" $pk0]
puts [format "peaking_ac_db = %.3f" $pkac]
puts [format "bw_min_mhz = %.3f" [expr {$allbwmin/1e6}]]
puts [format "bw_max_mhz = %.3f" [expr {$allbwmax/1e6}]]
puts [format "peaking_max_db = %.3f" $allpk]
puts [format "pm_min_deg = %.2f" $allpm]
puts [format "settle10_ns = %.1f" [expr {[lindex $nom 0]*1e9}]]
puts [format "settle5_ns = %.1f" [expr {[lindex $nom 1]*1e9}]]
puts [format "overshoot_pct = %.1f" [expr {[lindex $nom 2]*100}]]
puts [format "settle10_worst_ns = %.1f" [expr {$worst10*1e9}]]
