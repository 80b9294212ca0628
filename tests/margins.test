# margins.test: tests of tools/margins.tcl (the margins report with the wire load doubled) and of the
# column "margin, wire doubled" of tools/results_table.tcl (tcltest). The inputs are written by hand
# in tests/cases/margins/: a small limits file and configuration (limits.toml, config.toml: corners
# tt and ss), a CI-like run folder (ci/: values.csv, report.json, vco_bands.csv of each corner,
# command.log, kept as command.log.txt and renamed in a copy), and the folders of a margins run
# (wire/BENCH_CORNER with values.csv, vco_tuning.csv or vco_bands.csv, command.log (the same) and signoff's output BENCH_CORNER.out; loop_ss is a run that signoff voided).
# Run: tclsh tests/all.tcl (or tclsh tests/margins.test). Temporary files: build/test-margins/ alone,
# build/test-measure/ under all.tcl.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
if {[temporaryDirectory] eq [pwd] || [temporaryDirectory] eq $::here} {
    file mkdir [file join $::root build test-margins]
    configure -tmpdir [file join $::root build test-margins]
}
source [file join $::root tools margins.tcl]
# The case folder is copied into the temporary directory, where each command.log.txt becomes the
# command.log that signoff's run folders hold (the repository keeps no file named *.log).
set ::case [file join [temporaryDirectory] case-margins]
file delete -force $::case
file copy [file join $::here cases margins] $::case
foreach ::logtxt [exec find $::case -name command.log.txt] {
    file rename $::logtxt [file rootname $::logtxt]
}
if {![llength [exec find $::case -name command.log]]} { error "margins.test: no command.log in the copied case" }

proc ::tmp {name} { file join [temporaryDirectory] $name }
proc ::write {name text} {
    set p [tmp $name]
    file mkdir [file dirname $p]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
proc ::copy {from to} { file mkdir [file dirname $to]; file copy -force $from $to }
proc ::readf {p} { set f [open $p r]; set t [read $f]; close $f; return $t }
# tools/margins.tcl as a command on the test case; returns {EXIT OUTPUT}
proc ::run_margins {args} {
    set cmd [list [info nameofexecutable] [file join $::root tools margins.tcl] \
                 -limits [file join $::case limits.toml] -config [file join $::case config.toml] -commit test123 {*}$args]
    set rc [catch {exec {*}$cmd 2>@1} out]
    return [list $rc $out]
}
proc ::row {name} { dict create name $name unit u }

# ---- the margin ------------------------------------------------------------------------------

test margin-1 {max and min limits: (L - x) / |L| and (x - L) / |L|, in %} -body {
    set r {}
    lappend r [format %.4f [lindex [margins::margin [dict create name a max 24] 12] 1]]
    lappend r [format %.4f [lindex [margins::margin [dict create name a max 24] 30] 1]]
    lappend r [format %.4f [lindex [margins::margin [dict create name b min 6] 7.5] 1]]
    lappend r [format %.4f [lindex [margins::margin [dict create name b min 6] 4.5] 1]]
    lappend r [lindex [margins::margin [dict create name b min 6] 7.5] 0]
} -result {50.0000 -25.0000 25.0000 -25.0000 pct}

test margin-2 {a negative limit: the margin is taken against |L|, positive inside} -body {
    list [format %.4f [lindex [margins::margin [dict create name spur max -33] -70] 1]] \
         [format %.4f [lindex [margins::margin [dict create name spur max -33] -31] 1]]
} -result {112.1212 -6.0606}

test margin-3 {a limit of 0: the distance in the row's unit, for max and min} -body {
    list [margins::margin [dict create name f max 0] 0] [margins::margin [dict create name f max 0] 2] \
         [margins::margin [dict create name s min 0] 15] [margins::margin [dict create name s min 0] -3.5]
} -result {{abs 0.0} {abs -2.0} {abs 15.0} {abs -3.5}}

test margin-4 {a figure that is not a number, or a row with no limit, fails} -body {
    list [catch {margins::margin [dict create name a max 24] abc}] [catch {margins::margin [dict create name a max 24] {}}] \
         [catch {margins::margin [dict create name a] 1}]
} -result {1 1 1}

test format-1 {margins printed: plain, under 10 %, missed; a limit of 0 in its unit} -body {
    list [margins::format_margin pct 50 %] [margins::format_margin pct 7.24 %] [margins::format_margin pct -5 %] \
         [margins::format_margin abs 0.0 failures] [margins::format_margin abs -2.0 failures] [margins::format_margin pct 10.0 %]
} -result {{50.0 %} {**7.2 %** under 10 %} {**-5.0 %** missed} {0 failures} {**-2 failures** missed} {10.0 %}}

# ---- the worst corner ------------------------------------------------------------------------

test worst-1 {against a max the greatest figure is worst, in both orders} -body {
    set r [dict create name p max 24]
    list [lrange [margins::worst $r {{tt 10} {ss 20}}] 0 1] [lrange [margins::worst $r {{ss 20} {tt 10}}] 0 1]
} -result {{ss 20} {ss 20}}

test worst-2 {against a min the least figure is worst, in both orders} -body {
    set r [dict create name h min 4.5]
    list [lrange [margins::worst $r {{tt 4.6} {ff 4.9}}] 0 1] [lrange [margins::worst $r {{ff 4.9} {tt 4.6}}] 0 1]
} -result {{tt 4.6} {tt 4.6}}

test worst-3 {against a negative max (dBc) the greatest (least negative) is worst, in both orders} -body {
    set r [dict create name s max -33]
    list [lrange [margins::worst $r {{tt -70} {ss -60}}] 0 1] [lrange [margins::worst $r {{ss -60} {tt -70}}] 0 1]
} -result {{ss -60} {ss -60}}

test worst-4 {no values fails} -body {
    catch {margins::worst [dict create name p max 24] {}}
} -result 1

# ---- range headroom --------------------------------------------------------------------------

test k-1 {two bands: least k = 4.5 / f_high, greatest k = 3.5 / f_low} -body {
    # band 0: 4.0-5.0 GHz, band 1: 3.0-4.5 GHz: overlap (4.5 - 4.0) / 1.0 = 50 %, which holds at every k
    set h [margins::k_range {{0 4.0 5.0} {1 3.0 4.5}} 3.5 4.5 20]
    list [dict get $h ok] [format %.4f [dict get $h kmin]] [dict get $h kmin_by] [format %.4f [dict get $h kmax]] [dict get $h kmax_by]
} -result {1 0.9000 f_high 1.1667 f_low}

test k-2 {a pair of poor overlap that reaches in only on a slower ring sets the least k, in any order of the bands} -body {
    # band 1 (5.0-6.05) overlaps band 0 (6.0-7.0) by 0.05 / 1.0 = 5 %; at k = 1 neither reaches into
    # 3.5-4.5 GHz, at k <= 0.9 band 1 does (5.0 k <= 4.5), long before the coverage's 4.5 / 7.0 = 0.643
    set bands {{0 6.0 7.0} {1 5.0 6.05} {2 4.0 5.5} {3 3.0 4.5}}
    set r {}
    foreach b [list $bands [lreverse $bands]] {
        set h [margins::k_range $b 3.5 4.5 20]
        lappend r [format %.4f [dict get $h kmin]] [dict get $h kmin_by] [format %.4f [dict get $h kmax]] [dict get $h kmax_by]
    }
    set r
} -result {0.9000 overlap 1.1667 f_low 0.9000 overlap 1.1667 f_low}

test k-3 {a tuning that fails at k = 1 has no headroom, and says what fails} -body {
    set a [margins::k_range {{0 4.0 4.4} {1 3.5 4.1} {2 3.0 3.6}} 3.5 4.5 20]
    set b [margins::k_range {{0 4.0 5.0} {1 3.6 4.5}} 3.5 4.5 20]
    list [dict get $a ok] [dict get $a fails1] [dict get $b ok] [dict get $b fails1]
} -result {0 {f_high overlap} 0 f_low}

test k-5 {sixteen bands: the exact ends agree with a scan of k in steps of 0.001} -body {
    # each band 8 % slower than the one before, spanning 12 % of its fmin, band 11 only 9 %
    set bands {}
    for {set b 0} {$b < 16} {incr b} {
        set fmin [expr {5.6 * pow(0.92, $b)}]
        lappend bands [list $b $fmin [expr {$fmin * ($b == 11 ? 1.09 : 1.12)}]]
    }
    set h [margins::k_range $bands 3.5 4.5 20]
    set lo 1000; while {$lo > 300 && ![llength [margins::k_fails $bands [expr {($lo - 1) / 1000.0}] 3.5 4.5 20]]} { incr lo -1 }
    set hi 1000; while {$hi < 2000 && ![llength [margins::k_fails $bands [expr {($hi + 1) / 1000.0}] 3.5 4.5 20]]} { incr hi }
    list [expr {abs([dict get $h kmin] - $lo / 1000.0) < 1e-3}] [expr {abs([dict get $h kmax] - $hi / 1000.0) < 1e-3}] \
         [dict get $h kmin_by] [dict get $h kmax_by] [format %.4f [dict get $h kmin]]
} -result {1 1 f_high overlap 0.7175}

test k-4 {garbled bands fail} -body {
    list [catch {margins::k_range {{0 4.0 5.0}} 3.5 4.5 20}] [catch {margins::k_range {{0 4.0 x} {1 3.0 4.5}} 3.5 4.5 20}] \
         [catch {margins::k_range {{0 4.0 5.0} {1 3.0 4.5}} 3.5 4.5 {}}]
} -result {1 1 1}

test bands-1 {vco_tuning.csv: each band's least and greatest over all points; vco_bands.csv: the two ends} -body {
    set t [margins::read_bands [file join $::case wire vco_tt spec vco tt_cwire_3e-16]]
    set d [tmp bands_only]
    file mkdir $d
    file copy -force [file join $::case wire vco_tt spec vco tt_cwire_3e-16 vco_bands.csv] $d
    list [lindex $t 2] [lindex [margins::read_bands $d] 2]
} -result {{2 3.2 3.97} {2 3.2 3.95}}

test bands-2 {a missing or garbled band table fails} -body {
    set d [tmp bands_bad]
    file mkdir $d
    set r [catch {margins::read_bands $d}]
    write bands_bad/vco_tuning.csv "band,vc,f_ghz\n0,0.2,4.1\n1,0.2,abc\n"
    lappend r [catch {margins::read_bands $d}]
    write bands_bad/vco_tuning.csv "band,f\n0,4.1\n1,3.9\n"
    lappend r [catch {margins::read_bands $d}]
    write bands_bad/vco_tuning.csv "band,vc,f_ghz\n0,0.2,4.1\n0,0.45,4.5\n"
    lappend r [catch {margins::read_bands $d}]
} -result {1 1 1 1}

# ---- the files of a run ----------------------------------------------------------------------

test values-1 {values.csv: rows by name, a quoted where with a comma} -body {
    set p [write v1/values.csv "row,where,value,unit,netlist\na,tt,1.5,ps,configured\na,\"tt, mean of 30 samples\",2,ps,configured\n"]
    margins::read_values $p
} -result {a {{tt 1.5} {{tt, mean of 30 samples} 2}}}

test values-2 {a missing values.csv, another header, a short line or a value that is no number fails} -body {
    set r [catch {margins::read_values [tmp none/values.csv]}]
    lappend r [catch {margins::read_values [write v2/a.csv "row,value\na,1\n"]}]
    lappend r [catch {margins::read_values [write v2/b.csv "row,where,value,unit,netlist\na,tt\n"]}]
    lappend r [catch {margins::read_values [write v2/c.csv "row,where,value,unit,netlist\na,tt,nan?,ps,configured\n"]}]
    lappend r [catch {margins::read_values [write v2/d.csv "row,where,value,unit,netlist\na,tt,,ps,configured\n"]}]
} -result {1 1 1 1 1}

test report-1 {report.json: the verdict and the texts of the check spec's items} -body {
    set r [margins::read_report [file join $::case ci report.json]]
    list [dict get $r verdict] [dict get $r items pi_inl]
} -result {FAIL {there is no [[bench]] named pi_mc yet}}

test report-2 {a missing report.json, one that is not JSON, or one with no check spec fails} -body {
    set r [catch {margins::read_report [tmp none/report.json]}]
    # (\x7b is an open brace: the text is cut short)
    lappend r [catch {margins::read_report [write r2/a.json "\x7b\"verdict\": \"OPEN\", \"checks\": "]}]
    lappend r [catch {margins::read_report [write r2/b.json "{\"verdict\": \"OPEN\", \"checks\": {\"timing\": {}}}"]}]
} -result {1 1 1}

test withlog-1 {a reason that names an existing command.log gets that log's last line that says why} -body {
    set p [write wl/spec/x/command.log "note: a\nbench: a half kick's Gamma is 0.755\nchild process exited abnormally\n"]
    list [margins::with_log "the command of bench x exited with 1; see $p"] \
         [margins::with_log "the command of bench x exited with 1; see [tmp wl/none/command.log]"] [margins::with_log "no log here"]
} -match glob -result {{*see */command.log (its log ends: bench: a half kick's Gamma is 0.755)} {*see */none/command.log} {no log here}}

test jobs-1 {the jobs: every bench with corners at every corner, the longest bench first, none of the logic's} -body {
    lassign [run_margins -jobs] rc out
    list $rc $out
} -result [list 0 "loop tt\nloop ss\nvco tt\nvco ss"]

# ---- the report, end to end on the test case ---------------------------------------------------

test report-end-1 {the report of the test case: figures, worst corners, margins, reasons and headroom} -body {
    set out [tmp e1/margins.md]
    lassign [run_margins -ci [file join $::case ci] -margins [file join $::case wire] -out $out -cost [tmp e1/cost.md]] rc msg
    set t [readf $out]
    set r [list $rc]
    foreach want {
        {| vco_low | vco.f_low_ghz | at most 3.5 | GHz | 3.3 | tt | **5.7 %** under 10 % | 3.2 | tt | **8.6 %** under 10 % |}
        {| vco_high | vco.f_high_ghz | at least 4.5 | GHz | 4.6 | ss | **2.2 %** under 10 % | 4.4 | ss | **-2.2 %** missed |}
        {| power | loop.power_mw | at most 24 | mW | 1.8 | tt | 92.5 % | 1.9 | tt | 92.1 % |}
        {| spur | loop.spur_dbc | at most -33 | dBc | -60 | ss | 81.8 % | -31 | ss | **-6.1 %** missed |}
        {| lock | loop.freq_err_ppm | at most 100 | ppm | - |  | no value: 1 of 2 runs gave no value: at ss, the command of bench loop printed: timestep too small;}
        {| 40 | tt | 60.0 % (at tt only; no value at ss: 1 of 1 runs gave no value: at ss cwire=3e-16,}
        {| lock_time | loop.lock_us | at most 3 (stretch) | us | 2.9 | ss | **3.3 %** under 10 % | 3.1 | ss | **-3.3 %** missed |}
        {| logic | logic.failures | at most 0 | failures | 0 | tt | 0 failures | - |  | no value: not run again: no corner bears on bench logic}
        {| pi_inl | pi_mc.inl_ps | at most 4 | ps | - |  | no value: there is no [[bench]] named pi_mc yet | - |  | no value: bench not built: no [[bench]] pi_mc in the configuration |}
        {| tt | 0.918 (set by f_high) | 1.061 (set by f_low) | 0.947 (set by f_high) | 1.094 (set by f_low) |}
        {| ss | none: fails at k = 1 (overlap) | none: fails at k = 1 (overlap) | none: fails at k = 1 (f_high, overlap) |}
        {| every corner | none: fails at k = 1 at ss |}
        {commit test123}
    } {
        lappend r [expr {[string first $want $t] >= 0 ? "ok" : "missing: $want"}]
    }
    set r
} -result {0 ok ok ok ok ok ok ok ok ok ok ok ok ok}

test report-end-2 {the cost table: each run's cpu_min, a voided run's finished ngspice runs as a lower bound} -body {
    lassign [run_margins -ci [file join $::case ci] -margins [file join $::case wire] -out [tmp e2/margins.md] -cost [tmp e2/cost.md]] rc msg
    set t [readf [tmp e2/cost.md]]
    list $rc [string first "| loop | tt | 1731 | 113.4 | 46.5 |" $t] [string first "| loop | ss | - | - | at least 30.5" $t] \
         [string first "| all | | | | at least 118.1 |" $t]
} -match regexp -result {0 \d+ \d+ \d+}

# a copy of the test case's margins folders to break
proc ::wire_copy {name} {
    set d [tmp $name]
    file delete -force $d
    file mkdir [file dirname $d]
    file copy [file join $::case wire] $d
    return $d
}

test report-end-3 {a margins folder that is missing fails and writes nothing; with -allow-missing 1 it is named} -body {
    set w [wire_copy e3/wire]
    file delete -force [file join $w loop_ss]
    set out [tmp e3/margins.md]
    file delete -force $out
    lassign [run_margins -ci [file join $::case ci] -margins $w -out $out] rc1 msg1
    set wrote [file exists $out]
    lassign [run_margins -ci [file join $::case ci] -margins $w -out $out -allow-missing 1] rc2 msg2
    set t [readf $out]
    list $rc1 [string match "*no margins folder*loop_ss*" $msg1] $wrote $rc2 [string match "*placeholder*not run: loop_ss)*" $t] \
         [string match "*60.0 % (at tt only; no value at ss: not run)*" $t]
} -result {1 1 0 0 1 1}

test report-end-4 {a garbled values.csv of a margins folder, a value not run at cwire = 3e-16, or a header.spice of another cwire, fails} -body {
    set w [wire_copy e4/wire]
    write e4/wire/vco_ss/spec/values.csv "row,where,value\nvco_low,ss,3\n"
    lassign [run_margins -ci [file join $::case ci] -margins $w -out [tmp e4/m.md]] rc1 msg1
    set w [wire_copy e4/wire]
    write e4/wire/vco_ss/spec/values.csv "row,where,value,unit,netlist\nvco_low,ss,3,GHz,configured\n"
    lassign [run_margins -ci [file join $::case ci] -margins $w -out [tmp e4/m.md]] rc2 msg2
    set w [wire_copy e4/wire]
    set h [file join $w vco_ss spec vco ss_cwire_3e-16 header.spice]
    set t [readf $h]
    write e4/wire/vco_ss/spec/vco/ss_cwire_3e-16/header.spice [string map {cwire=3e-16\n cwire=1.5e-16\n} $t]
    lassign [run_margins -ci [file join $::case ci] -margins $w -out [tmp e4/m.md]] rc3 msg3
    list $rc1 $rc2 [string match "*not at ss with cwire=3e-16*" $msg2] $rc3 [string match "*does not set .param cwire=3e-16*" $msg3]
} -result {1 1 1 1 1}

test report-end-5 {a CI folder with no report.json, a garbled values.csv, or run at another wire load, fails} -body {
    set c [tmp e5/ci]
    set r {}
    foreach broken {report values where} {
        file delete -force $c
        copy [file join $::case ci] $c
        switch $broken {
            report { file delete [file join $c report.json] }
            values { write e5/ci/spec/values.csv "row,where,value,unit,netlist\nvco_low,tt,3..3,GHz,configured\n" }
            where  { write e5/ci/spec/values.csv "row,where,value,unit,netlist\nvco_low,tt cwire=3e-16,3.3,GHz,configured\n" }
        }
        lappend r [lindex [run_margins -ci $c -margins [file join $::case wire] -out [tmp e5/m.md]] 0]
    }
    set r
} -result {1 1 1}

test report-end-6 {a band table that does not give the run's vco figures at k = 1 fails} -body {
    set w [wire_copy e6/wire]
    write e6/wire/vco_ss/spec/vco/ss_cwire_3e-16/vco_bands.csv \
        "band,f_vc020_ghz,f_vc045_ghz,kvco_mean_ghz_per_v,kvco_max_ghz_per_v\n0,4.0,4.6,2,2\n1,3.5,4.1,2,2\n2,3.0,3.6,2,2\n"
    lassign [run_margins -ci [file join $::case ci] -margins $w -out [tmp e6/m.md]] rc msg
    list $rc [string match "*gives f_high_ghz 4.6 at ss, the run's values.csv 4.4*" $msg]
} -result {1 1}

# ---- results_table's column --------------------------------------------------------------------

test results-1 {results_table: one short line a row, the margins at both wire loads from the margins report, no reasons} -body {
    set m [tmp r1/margins.md]
    lassign [run_margins -ci [file join $::case ci] -margins [file join $::case wire] -out $m -cost [tmp r1/cost.md]] rc msg
    copy [file join $::case README.md] [tmp r1/README.md]
    exec [info nameofexecutable] [file join $::root tools results_table.tcl] [file join $::case ci] "the test case" \
        -readme [tmp r1/README.md] -margins $m -limits [file join $::case limits.toml] -pending [file join $::case pending]
    set t [readf [tmp r1/README.md]]
    set r {}
    foreach want {
        {| row | figure | limit | worst | margin, 0.15 fF | margin, 0.30 fF | status |}
        {| vco_high | vco.f_high_ghz | at least 4.5 GHz | 4.6 GHz (ss) | ss: **2.2 %** under 10 % | ss: **-2.2 %** missed | met (2 of 3 corners) |}
        {| vco_low | vco.f_low_ghz | at most 3.5 GHz | 3.3 GHz (tt) | tt: **5.7 %** under 10 % | tt: **8.6 %** under 10 % | met (2 of 3 corners) |}
        {| power | loop.power_mw | at most 24 mW | 1.8 mW (tt) | tt: 92.5 % | tt: 92.1 % | met |}
        {| lock | loop.freq_err_ppm | at most 100 ppm | - | no value | tt: 60.0 % (tt only) | no value; pending |}
        {| lock_time | loop.lock_us | at most 3 us (stretch) | 2.9 us (ss) | ss: **3.3 %** under 10 % | ss: **-3.3 %** missed | met (2 of 3 corners) |}
        {| pi_inl | pi_mc.inl_ps | at most 4 ps | - | no value | no value | no value; pending |}
        {(tools/margins.tcl, }
        {| vco | tt | 1137 | 88.3 | 17.7 |}
    } {
        lappend r [expr {[string first $want $t] >= 0 ? "ok" : "missing: $want"}]
    }
    # no reason in the table: no row names a pending reason or signoff's text for a missing value
    set i [string first "<!-- results:begin -->" $t]; set j [string first "<!-- results:end -->" $t]
    set table [string range $t $i $j]
    lappend r [regexp -all {gave no value|bench not built|signoff voids|cwire=3e-16} $table]
    set r
} -result {ok ok ok ok ok ok ok ok ok 0}

test results-2 {results_table fails on a missing margins report, or one that lacks a row} -body {
    copy [file join $::case README.md] [tmp r2/README.md]
    set cmd [list [info nameofexecutable] [file join $::root tools results_table.tcl] [file join $::case ci] "the test case" \
                 -readme [tmp r2/README.md] -limits [file join $::case limits.toml] -pending [file join $::case pending]]
    set r [catch {exec {*}$cmd -margins [tmp r2/none.md] 2>@1}]
    set m [tmp r2/margins.md]
    run_margins -ci [file join $::case ci] -margins [file join $::case wire] -out $m -cost [tmp r2/cost.md]
    set t [readf $m]
    set f [open $m w]; puts -nonewline $f [regsub -line {^\| power \|.*$\n} $t ""]; close $f
    lappend r [catch {exec {*}$cmd -margins $m 2>@1} msg] [string match "*has no row power*" $msg]
    # the README is left as it was
    lappend r [expr {[string first "<!-- results:begin -->\n<!-- results:end -->" [readf [tmp r2/README.md]]] >= 0}]
} -result {1 1 1 1}

test results-3 {results_table's 30-sample column: the sweeps' worst with its corner, a sweep that failed as a circuit named, other rows "-"; a garbled or missing sweep fails} -body {
    set m [tmp r3/margins.md]
    run_margins -ci [file join $::case ci] -margins [file join $::case wire] -out $m -cost [tmp r3/cost.md]
    foreach {c body} {
        tt "inl_ps = 2.5\ndnl_lsb = 0.62\n"
        ss "inl_ps = 3.25\ndnl_lsb = 0.41\n"
        ff "circuit failure: sample 3 (seed 1003), window 1 (code 0): ...\n"
    } {
        file mkdir [tmp r3/sw_$c/spec/pi_mc/$c]
        set f [open [tmp r3/sw_$c/spec/pi_mc/$c/command.log] w]; puts -nonewline $f [subst -nocommands -novariables $body]; close $f
    }
    set sw [list tt [tmp r3/sw_tt] ss [tmp r3/sw_ss] ff [tmp r3/sw_ff]]
    set cmd [list [info nameofexecutable] [file join $::root tools results_table.tcl] [file join $::case ci] "the test case" \
                 -margins $m -limits [file join $::case limits.toml] -pending [file join $::case pending]]
    copy [file join $::case README.md] [tmp r3/README.md]
    exec {*}$cmd -readme [tmp r3/README.md] -sweeps $sw -sweep-run "the sweeps of the test"
    set t [readf [tmp r3/README.md]]
    set r {}
    foreach want {
        {| row | figure | limit | worst | 30 samples | margin, 0.15 fF | margin, 0.30 fF | status |}
        {| pi_inl | pi_mc.inl_ps | at most 4 ps | - | 3.25 ps (ss); circuit failure at ff | no value | no value | no value; pending |}
        {| power | loop.power_mw | at most 24 mW | 1.8 mW (tt) | - | tt: 92.5 % | tt: 92.1 % | met |}
        {30 samples: the worst of pi_mc's figure over the sweeps of the test.}
    } {
        lappend r [expr {[string first $want $t] >= 0 ? "ok" : "missing: $want"}]
    }
    # the same sweeps given in the other order read the same worst
    copy [file join $::case README.md] [tmp r3/README2.md]
    exec {*}$cmd -readme [tmp r3/README2.md] -sweeps [list ff [tmp r3/sw_ff] ss [tmp r3/sw_ss] tt [tmp r3/sw_tt]] -sweep-run "the sweeps of the test"
    lappend r [expr {[string first {| 3.25 ps (ss); circuit failure at ff |} [readf [tmp r3/README2.md]]] >= 0}]
    # a garbled figure, a missing log, and a sweep with no -sweep-run fail
    set f [open [tmp r3/sw_ss/spec/pi_mc/ss/command.log] w]; puts $f "inl_ps = 3.x"; close $f
    lappend r [catch {exec {*}$cmd -readme [tmp r3/README.md] -sweeps $sw -sweep-run x 2>@1} msg] [string match "*not a number*" $msg]
    lappend r [catch {exec {*}$cmd -readme [tmp r3/README.md] -sweeps [list tt [tmp r3/none]] -sweep-run x 2>@1} msg] [string match "*no *command.log*" $msg]
    lappend r [catch {exec {*}$cmd -readme [tmp r3/README.md] -sweeps [list tt [tmp r3/sw_tt]] 2>@1} msg] [string match "*needs -sweep-run*" $msg]
} -result {ok ok ok ok 1 1 1 1 1 1 1}

foreach d {bands_only bands_bad v1 v2 wl r1 r2 r3 e1 e2 e3 e4 e5 e6} { file delete -force [tmp $d] }
cleanupTests
