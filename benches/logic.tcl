# logic.tcl: guphi_ctrl's self-checking Verilator bench (bench `logic`), a signoff command bench
# that no transistor corner bears on.
#
# What runs: Verilator (--binary --timing --coverage-line) builds benches/logic/tb_logic.sv with
# guphi_ctrl (every rtl/*.sv) and the cycle model of the PLL and monitor, benches/logic/pll_model.sv,
# whose numbers come from benches/logic/pll_tuning.svh (each corner's and band's frequency at the
# mid-window preset and gain, the pump's unit current, the filter). The loops are closed around the
# model: the logic's band, pump code and vc_pre drive the model's ring, its fb and mon_q drive the
# logic. The cases (the testbench's header lists them): each corner at 437.5, 500 and 562.5 MHz,
# the pump code by the band search's count (each side of band_table.svh's two bounds), a loss of
# lock (the reference jumps past the band's reach), slips of the divider, fb stopping and
# the reference stopping while locked, the monitor's readings of known spacings (also after a sweep
# whose mon_clk did not run), lane codes in mission mode and their slew (one code a cycle the
# shorter way, watched on the pins through the whole run), register reads and writes, two
# calibrations that cannot succeed (a reference below the slowest band, one above the fastest) which
# must end with cal_fail, a ring that does not run (the model's ring latched at its first start,
# latched at every start, dead, or falling into its latch state in the power-up wait or a trial: the
# logic's kicks, en low for KICK_CYCLES, then lock, or cal_fail and ring_dead after RING_RETRIES
# kicks), and a band search and a lock detect of their
# own whose fb counts the testbench scripts, one count inside and one outside each threshold (the
# calibration's tolerance, the tie between two bands, LOCK_TOL, LOL_TOL both ways). Every wait in
# the testbench is bounded in reference cycles (the reference-stop case in time); a case that does
# not end in its bound fails its check.
#
# Figures:
#   failures           checks that failed, from the testbench's `failures = N` line
#   line_coverage_pct  lines of rtl/ reached (Verilator's line coverage, through verilator_coverage
#                      --write-info: DA lines of the files under rtl/ with a count above 0, over all
#                      DA lines of those files) x 100; the testbench's own files are not counted
#   cpu_min            the CPU time of the build, the simulation and the coverage report (user and
#                      system of the bench's ended children, /proc/self/stat): the README's cost table
# Files in SIGNOFF_DIR/logic: obj/ (the build), build.log, sim.log, coverage.dat, coverage.info.
#
# A missing tool or input, a compile error, a simulation that ends without its `failures` line, a
# coverage file that does not parse or holds no line of rtl/, makes it exit non-zero.

source [file join [file dirname [info script]] .. lib bench.tcl]

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The count of failed checks in a testbench log: exactly one line `failures = N`, N a whole number.
proc logic::parse_failures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*failures\s*=} $line]} {
            if {![regexp {^\s*failures\s*=\s*(\d+)\s*$} $line -> n]} {
                error "logic: unparsed failures line in the testbench's log: `$line`"
            }
            lappend found $n
        }
    }
    if {[llength $found] == 0} { error "logic: the testbench's log has no `failures = N` line (it did not finish)" }
    if {[llength $found] > 1} { error "logic: the testbench's log has [llength $found] `failures` lines" }
    return [lindex $found 0]
}

# Line coverage in % of the files under DIR, from an lcov trace file's text (verilator_coverage
# --write-info): SF: starts a file, DA:line,count a line; a line counts once per file (the highest
# count of its DA entries). An entry that does not parse, or no line under DIR, is an error.
proc logic::line_coverage {text dir} {
    set dir [string trimright [file normalize $dir] /]/
    set file ""
    array set hit {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^SF:(.+)$} $line -> file]} {
            set file [file normalize $file]
            continue
        }
        if {[string match DA:* $line]} {
            if {![regexp {^DA:(\d+),(\d+)(,\S+)?$} $line -> ln count]} {
                error "logic: unparsed coverage line `$line`"
            }
            if {$file eq ""} { error "logic: coverage line `$line` before any SF: line" }
            if {[string first $dir $file] != 0} continue
            set key "$file:$ln"
            if {![info exists hit($key)] || $count > $hit($key)} { set hit($key) $count }
            continue
        }
        if {$line eq "end_of_record"} { set file ""; continue }
        if {![regexp {^(TN|FN|FNDA|FNF|FNH|BRDA|BRF|BRH|LF|LH):} $line]} {
            error "logic: unparsed coverage line `$line`"
        }
    }
    set n [array size hit]
    if {$n == 0} { error "logic: the coverage file holds no line of $dir" }
    set h 0
    foreach key [array names hit] { if {$hit($key) > 0} { incr h } }
    return [expr {100.0 * $h / $n}]
}

proc logic::need_tool {name} {
    if {[auto_execok $name] eq ""} { error "logic: $name is not on PATH" }
}

proc logic::need_file {rel} {
    variable root
    set p [file join $root $rel]
    if {![file exists $p]} { error "logic: missing file $rel" }
    return $p
}

proc logic::read_text {path} {
    if {![file readable $path]} { error "logic: cannot read $path" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

proc logic::main {} {
    variable root
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "logic: environment variable SIGNOFF_DIR is not set (run this bench through signoff)"
    }
    foreach tool {verilator verilator_coverage} { need_tool $tool }
    # --timing needs Verilator 5; the version used is printed (the bench was written on 5.046)
    set ver [string trim [exec verilator --version]]
    if {![regexp {^Verilator (\d+)\.(\d+)} $ver -> major minor] || $major < 5} {
        error "logic: needs Verilator 5 or later for --timing, found `$ver`"
    }
    puts "note: $ver ([auto_execok verilator])"
    set dir [file join [file normalize $::env(SIGNOFF_DIR)] logic]
    file delete -force $dir
    file mkdir $dir

    set pkg [need_file rtl/guphi_pkg.sv]
    need_file rtl/band_table.svh
    need_file benches/logic/pll_tuning.svh
    set srcs [list $pkg]
    foreach f [lsort [glob -directory [file join $root rtl] *.sv]] {
        if {[file tail $f] ne "guphi_pkg.sv"} { lappend srcs $f }
    }
    lappend srcs [need_file benches/logic/pll_model.sv] [need_file benches/logic/tb_logic.sv]

    # build (one make job: the machine is shared)
    set cmd [list verilator --binary --timing --coverage-line --timescale 1ps/1fs -Wno-fatal \
                 -I[file join $root rtl] -I[file join $root benches logic] --top-module tb_logic \
                 -Mdir [file join $dir obj] -o tb -j 1 {*}$srcs]
    set blog [file join $dir build.log]
    if {[catch {exec {*}$cmd > $blog 2>@1} msg]} {
        error "logic: the Verilator build failed (see $blog): [string range $msg 0 300]"
    }
    set exe [file join $dir obj tb]
    if {![file executable $exe]} { error "logic: no testbench executable after the build (see $blog)" }

    # run, in the run folder (coverage.dat lands there)
    set slog [file join $dir sim.log]
    set here [pwd]
    cd $dir
    set status [catch {exec $exe > $slog 2>@1} msg]
    cd $here
    set text [read_text $slog]
    if {$status} {
        error "logic: the testbench exited with an error (see $slog): [string range $msg 0 300]"
    }
    set failures [parse_failures $text]
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line] || [string match "case *" $line]} { puts "note: $line" }
    }

    # coverage of rtl/ only
    set dat [file join $dir coverage.dat]
    if {![file exists $dat]} { error "logic: the testbench wrote no coverage.dat" }
    set info [file join $dir coverage.info]
    if {[catch {exec verilator_coverage --write-info $info $dat 2>@1} msg]} {
        error "logic: verilator_coverage failed: [string range $msg 0 300]"
    }
    set pct [line_coverage [read_text $info] [file join $root rtl]]

    puts [format "failures = %d" $failures]
    puts [format "line_coverage_pct = %.2f" $pct]
    puts [format "cpu_min = %.4g" [expr {[bench::children_cpu_s] / 60.0}]]
}

if {![info exists ::logic_no_main]} {
    if {[catch {logic::main} msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
