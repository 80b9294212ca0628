# results_table.tcl: writes the README's table of results from a signoff run.
#
#   tclsh tools/results_table.tcl RUN_DIR "RUN DESCRIPTION" ?-readme FILE? ?-margins FILE? ?-limits FILE? ?-pending FILE?
#        ?-sweeps "CORNER DIR ..." -sweep-run "SWEEPS' DESCRIPTION"?
#
# (-readme, -margins, -limits and -pending default to README.md, docs/margins.md,
# signoff/guphi.limits.toml and signoff/pending; the tests give others.)
# RUN_DIR is a signoff out folder (build/signoff/guphi after `signoff run signoff/guphi.toml`); its
# spec/values.csv gives each row's value at each corner (row,where,value,unit,netlist). The rows,
# limits and units come from signoff/guphi.limits.toml; which rows are pending from signoff/pending.
# For each row: the worst value over the corners (greatest against a max, least against a min), the
# corner where it is, and the status: met, missed, or not built (no value), then "; pending" where
# signoff/pending lists the row. A row that values.csv leaves out because a corner gave no value
# takes the figures that its bench printed at the other corners (their command.log), and its status
# says "met at CORNERS only" (or missed); a corner whose run signoff voided
# (its item in RUN_DIR/report.json: "gave no value: at ...") is left out of them.
# The columns "margin, 0.15 fF" and "margin, 0.30 fF" are each row's margin at the corners' own wire
# load and with it doubled (cwire = 0.30 fF), each with the corner where it is least, as
# docs/margins.md gives them (its table between <!-- margins:begin --> and <!-- margins:end -->,
# columns "row", "0.15 fF where", "0.15 fF margin", "0.30 fF where" and "0.30 fF margin";
# tools/margins.tcl writes it), cut to the margin itself: a "no value: REASON" cell reads "no value",
# and "(at tt, ff only; no value at ss: REASON)" reads "(tt, ff only)". The line that names the run
# names that file's date and commit too. A missing docs/margins.md, one with no such table, or one
# that lacks a row of the limits file fails the script.
# One short line a row: the reasons (why a row has no value, why it is pending) stay in
# signoff/pending and docs/margins.md; a row that signoff/pending lists reads "pending" in its
# status.
# The table replaces what stands between <!-- results:begin --> and <!-- results:end --> in
# README.md, under a line that names the run.
# -sweeps names the signoff out folders of pi_mc's 30-sample sweeps (`make pi-mc-sweep CORNER=C`:
# build/signoff/pi_mc_sweep_C), a corner and a folder each; the table then has a column "30 samples"
# after "worst": for each row whose figure is pi_mc's, the worst of that figure over the sweeps
# (DIR/spec/pi_mc/CORNER/command.log's `FIGURE = number` line) and its corner, and "circuit failure
# at C" for a sweep whose log has no such line but the bench's "circuit failure" lines (a sweep
# that failed as a circuit prints no figure); every other row reads "-". A sweep folder without
# that log, or whose log has neither, fails the script, and so does a figure that is not a number.
# -sweep-run names the sweeps' runs in the line above the table.
# It also writes the cost table between <!-- cost:begin --> and <!-- cost:end -->: for each bench
# that prints cpu_min, sim_ns and devices (the transistor benches), at each corner, from the lines
# `name = number` of RUN_DIR/spec/BENCH/CORNER/command.log (a bench of the logic prints cpu_min
# alone, and its row has no devices or simulated time); a bench folder whose log has sim_ns or
# devices but lacks one of the three fails the script; a bench folder with no such lines but with the *.cpu files of finished
# ngspice runs (a bench that did not finish) gets their sum as a lower bound. Both tables are
# generated: edit this script, not the tables.
package require Tcl 8.6

proc fail {msg} { puts stderr "results_table: $msg"; exit 1 }
set usage "usage: tclsh tools/results_table.tcl RUN_DIR \"RUN DESCRIPTION\" ?-readme FILE? ?-margins FILE? ?-limits FILE? ?-pending FILE? ?-sweeps \"CORNER DIR ...\" -sweep-run TEXT?"
if {[llength $argv] < 2 || [llength $argv] % 2} { fail $usage }
lassign $argv rundir run
set root [file normalize [file join [file dirname [info script]] ..]]
array set opt [list -readme [file join $root README.md] -margins [file join $root docs margins.md] \
                   -limits [file join $root signoff guphi.limits.toml] -pending [file join $root signoff pending] \
                   -sweeps {} -sweep-run {}]
foreach {k v} [lrange $argv 2 end] {
    if {![info exists opt($k)]} { fail "unknown option $k; $usage" }
    set opt($k) [expr {$k in {-sweeps -sweep-run} ? $v : [file normalize $v]}]
}
if {[llength $opt(-sweeps)] % 2} { fail "-sweeps takes pairs of a corner and a folder: \"$opt(-sweeps)\"" }
if {[llength $opt(-sweeps)] && $opt(-sweep-run) eq ""} { fail "-sweeps needs -sweep-run, the sweeps' runs" }

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path r]; set text [read $f]; close $f
    return $text
}

# report.json of the run, as text (the items' messages name the corners whose run gave no value)
set report [slurp [file join $rundir report.json]]

# The limits file's [[spec]] rows, in order: dicts of name figure min max unit stretch corners.
set rows {}
set cur {}
foreach line [split [slurp $opt(-limits)] \n] {
    set line [string trim $line]
    if {$line eq {[[spec]]}} {
        if {[dict size $cur]} { lappend rows $cur }
        set cur [dict create stretch 0 corners all unit {}]
        continue
    }
    if {[string match {\[*} $line]} {
        if {[dict size $cur]} { lappend rows $cur }
        set cur {}
        continue
    }
    if {![dict size $cur]} continue
    if {[regexp {^(name|figure|unit)\s*=\s*"([^"]*)"} $line -> k v]} { dict set cur $k $v }
    if {[regexp {^(min|max)\s*=\s*(\S+)} $line -> k v]} { dict set cur $k $v }
    if {[regexp {^stretch\s*=\s*true} $line]} { dict set cur stretch 1 }
    if {[regexp {^corners\s*=\s*\[(.*)\]} $line -> v]} { dict set cur corners [string map {\" "" , " "} $v] }
}
if {[dict size $cur]} { lappend rows $cur }
if {![llength $rows]} { fail "no \[\[spec\]\] rows in signoff/guphi.limits.toml" }

# Values a row: list of {corner value}.
set values [dict create]
set csv [split [string trim [slurp [file join $rundir spec values.csv]]] \n]
if {[lindex $csv 0] ne "row,where,value,unit,netlist"} { fail "unexpected header in values.csv: [lindex $csv 0]" }
foreach line [lrange $csv 1 end] {
    set f [split $line ,]
    if {[llength $f] < 3} { fail "unparsed line in values.csv: $line" }
    lassign $f row where value
    if {$value eq ""} continue
    if {![string is double -strict $value]} { fail "not a number in values.csv: $line" }
    dict lappend values $row [list $where $value]
}

# Pending reasons by row.
set pending [dict create]
foreach line [split [slurp $opt(-pending)] \n] {
    if {[regexp {^guphi:spec:(\S+)\s+(.*)$} $line -> row reason]} { dict set pending $row [string trim $reason] }
}

# The margins with the wire load doubled, by row, from docs/margins.md's table: "CORNER: MARGIN",
# or its "no value: ..." where it has none. Cells are split at the bars that are not escaped (\|).
proc md_cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} { return {} }
    set cells {}; set cur ""
    set body [string range $line 1 end-1]
    for {set i 0} {$i < [string length $body]} {incr i} {
        set ch [string index $body $i]
        if {$ch eq "\\" && [string index $body $i+1] eq "|"} { append cur "\\|"; incr i; continue }
        if {$ch eq "|"} { lappend cells [string trim $cur]; set cur ""; continue }
        append cur $ch
    }
    lappend cells [string trim $cur]
    return $cells
}
set mtext [slurp $opt(-margins)]
set mi [string first "<!-- margins:begin -->" $mtext]; set mj [string first "<!-- margins:end -->" $mtext]
if {$mi < 0 || $mj < $mi} { fail "$opt(-margins) has no <!-- margins:begin --> ... <!-- margins:end --> table" }
set mlines [lmap l [split [string range $mtext $mi $mj] \n] {expr {[string match |* [string trim $l]] ? $l : [continue]}}]
set mhead [md_cells [lindex $mlines 0]]
set ci_row [lsearch -exact $mhead row]
set ci_cols {}
foreach side {0.15 0.30} {
    set w [lsearch -exact $mhead "$side fF where"]; set m [lsearch -exact $mhead "$side fF margin"]
    if {$ci_row < 0 || $w < 0 || $m < 0} { fail "$opt(-margins): its table has no columns row, $side fF where, $side fF margin" }
    lappend ci_cols $w $m
}
# a margin cell cut to the margin: "no value" for "no value: REASON", "(at CORNERS only; ...)" as
# "(CORNERS only)"
proc short_margin {w m} {
    if {[string match "no value*" $m] || $m eq "-"} { return "no value" }
    if {[regexp {^(.*?) \(at ([a-z, ]+) only;.*\)$} $m -> head cs]} { set m "$head ($cs only)" }
    return [expr {$w eq "" ? $m : "$w: $m"}]
}
set wire [dict create]
foreach l [lrange $mlines 2 end] {
    set c [md_cells $l]
    if {[llength $c] != [llength $mhead]} { fail "$opt(-margins): a row of [llength $c] cells under a header of [llength $mhead]: $l" }
    set cells {}
    foreach {wi mi} $ci_cols {
        set w [lindex $c $wi]; set m [lindex $c $mi]
        if {$m eq ""} { fail "$opt(-margins): row [lindex $c $ci_row] has an empty margin" }
        lappend cells [short_margin $w $m]
    }
    dict set wire [lindex $c $ci_row] $cells
}
if {![regexp {Generated by `tools/margins.tcl` on (\S+), commit ([^ ]+?) } $mtext -> mdate mcommit]} {
    fail "$opt(-margins) has no line \"Generated by `tools/margins.tcl` on DATE, commit REV\""
}

# The sweeps' worst of a pi_mc figure: "VALUE UNIT (CORNER)", with "; circuit failure at C" for each
# sweep that failed as a circuit, or "-" for another bench's figure.
proc sweep_cell {figure dir unit} {
    if {![regexp {^pi_mc\.(.+)$} $figure -> fig]} { return "-" }
    set worst ""; set where ""; set failed {}
    foreach {c d} $::opt(-sweeps) {
        set logf [file join $d spec pi_mc $c command.log]
        if {![file exists $logf]} { fail "sweep at $c: no $logf" }
        set v ""; set cf 0
        foreach line [split [slurp $logf] \n] {
            if {[regexp "^[string map {. \\.} $fig] = (\\S+)\$" $line -> x]} {
                if {![string is double -strict $x]} { fail "$logf: $fig is not a number: $x" }
                set v $x
            }
            if {[string match "circuit failure*" $line]} { set cf 1 }
        }
        if {$v eq "" && !$cf} { fail "$logf has neither $fig nor a circuit failure" }
        if {$v eq ""} { lappend failed $c; continue }
        if {$worst eq "" || ($dir eq "max" && $v > $worst) || ($dir eq "min" && $v < $worst)} { set worst $v; set where $c }
    }
    set cell [expr {$worst eq "" ? "" : "[format %.4g $worst] $unit ($where)"}]
    if {[llength $failed]} { append cell [expr {$cell eq "" ? "" : "; "}] "circuit failure at [join $failed {, }]" }
    return $cell
}

set out {}
set sw [expr {[llength $opt(-sweeps)] > 0}]
lappend out "Made by \`tools/results_table.tcl\` from $run. Worst: the figure over the corners and its corner. Margins at the corners' own wire load (0.15 fF) and with it doubled (0.30 fF), each at the corner where it is least, from docs/margins.md (tools/margins.tcl, $mdate, commit $mcommit), which defines the margin and gives each reason for a missing value; signoff/pending gives the reason of each row marked pending.[expr {$sw ? " 30 samples: the worst of pi_mc's figure over $opt(-sweep-run)." : ""}]"
lappend out ""
if {$sw} {
    lappend out "| row | figure | limit | worst | 30 samples | margin, 0.15 fF | margin, 0.30 fF | status |"
    lappend out "|---|---|---|---|---|---|---|---|"
} else {
    lappend out "| row | figure | limit | worst | margin, 0.15 fF | margin, 0.30 fF | status |"
    lappend out "|---|---|---|---|---|---|---|"
}
foreach r $rows {
    set name [dict get $r name]
    if {[dict exists $r max]} { set lim "at most [dict get $r max]"; set dir max } else { set lim "at least [dict get $r min]"; set dir min }
    append lim " [dict get $r unit]"
    if {[dict get $r stretch]} { append lim " (stretch)" }
    set worst ""; set where ""
    if {[dict exists $values $name]} {
        foreach cv [dict get $values $name] {
            lassign $cv c v
            if {$worst eq "" || ($dir eq "max" && $v > $worst) || ($dir eq "min" && $v < $worst)} {
                set worst $v; set where $c
            }
        }
    }
    # a row with no value in values.csv (a corner gave none): its bench's own figures at the corners
    # that printed them (RUN_DIR/spec/BENCH/CORNER/command.log), named as such in the status
    # (not at a corner whose run signoff voided: report.json's item of the row says "N of M runs gave
    # no value: at CORNERS, ...")
    set partial {}
    set void {}
    if {[regexp "\"name\":\\s*\"[string map {. \\.} $name]\",\\s*\"status\":\\s*\"\[^\"\]*\",\\s*\"text\":\\s*\"\[^\"\]*gave no value: at (\[a-z, \]+?),? the " $report -> cs]} {
        set void [regexp -all -inline {tt|ss|ff} $cs]
    }
    if {$worst eq "" && [regexp {^([^.]+)\.(.+)$} [dict get $r figure] -> bench fig]} {
        foreach cdir [lsort [glob -nocomplain -type d [file join $rundir spec $bench *]]] {
            set c [file tail $cdir]
            if {[dict get $r corners] ne "all" && $c ni [dict get $r corners]} continue
            if {$c in $void} continue
            set logf [file join $cdir command.log]
            if {![file exists $logf]} continue
            foreach line [split [slurp $logf] \n] {
                if {[regexp "^[string map {. \\.} $fig] = (\\S+)\$" $line -> v] && [string is double -strict $v]} {
                    lappend partial [list $c $v]
                }
            }
        }
        foreach cv $partial {
            lassign $cv c v
            if {$worst eq "" || ($dir eq "max" && $v > $worst) || ($dir eq "min" && $v < $worst)} {
                set worst $v; set where $c
            }
        }
    }
    if {$worst eq ""} {
        set status "no value"
        set shown "-"
    } elseif {[llength $partial]} {
        set ok [expr {$dir eq "max" ? $worst <= [dict get $r max] : $worst >= [dict get $r min]}]
        set shown [format %.4g $worst]
        set cs [lmap cv $partial {lindex $cv 0}]
        set status "[expr {$ok ? {met} : {missed}}] at [join $cs {, }] only"
    } else {
        set ok [expr {$dir eq "max" ? $worst <= [dict get $r max] : $worst >= [dict get $r min]}]
        set status [expr {$ok ? "met" : "missed"}]
        set shown [format %.4g $worst]
        set ncorner [llength [dict get $values $name]]
        if {[dict get $r corners] eq "all" && $ncorner < 3} { append status " ($ncorner of 3 corners)" }
    }
    if {[dict exists $pending $name]} { append status "; pending" }
    if {![dict exists $wire $name]} { fail "$opt(-margins) has no row $name: write it again with tools/margins.tcl" }
    set unit [dict get $r unit]
    set wshown [expr {$shown eq "-" ? "-" : "$shown $unit ($where)"}]
    lassign [dict get $wire $name] m15 m30
    if {$sw} {
        lappend out "| $name | [dict get $r figure] | $lim | $wshown | [sweep_cell [dict get $r figure] $dir $unit] | $m15 | $m30 | $status |"
    } else {
        lappend out "| $name | [dict get $r figure] | $lim | $wshown | $m15 | $m30 | $status |"
    }
}

# The cost table: a row for each bench and corner folder under RUN_DIR/spec.
set cost {}
lappend cost "From the same run: each transistor bench's ngspice runs at each corner, their CPU time (user and system, from bash's \`times\`), the simulated time of the runs that reached their end, and the transistors in the largest deck (ngspice's expanded listing); for the logic's benches (Verilator, Icarus) the CPU time of their build and simulation (their ended children, /proc/self/stat). signoff runs one job a bench and corner, at most one a core."
lappend cost ""
lappend cost "| bench | corner | devices | simulated ns | CPU minutes |"
lappend cost "|---|---|---|---|---|"
set total 0.0
# the CPU time in a run folder's *.cpu files (bash's `times` of each finished ngspice run), minutes,
# read as the benches read it (bench::add_cpu)
source [file join $root lib bench.tcl]
proc cpu_files {cdir} {
    set bench::cpu_s 0.0
    foreach f [glob -nocomplain -type f [file join $cdir *.cpu]] {
        if {[catch {bench::add_cpu $f} msg]} { fail $msg }
    }
    return [expr {$bench::cpu_s / 60.0}]
}
foreach bdir [lsort [glob -nocomplain -type d [file join $rundir spec *]]] {
    set cdirs [lsort -command {apply {{a b} {
        set o {tt ss ff}
        expr {[lsearch $o [file tail $a]] - [lsearch $o [file tail $b]]}
    }}} [glob -nocomplain -type d [file join $bdir *]]]
    foreach cdir $cdirs {
        set logf [file join $cdir command.log]
        if {![file exists $logf]} continue
        set fig [dict create]
        foreach line [split [slurp $logf] \n] {
            if {[regexp {^(cpu_min|sim_ns|devices) = (\S+)$} $line -> k v]} { dict set fig $k $v }
        }
        if {![dict size $fig]} {
            # a transistor bench that did not finish (its job stopped at the time-out, or failed):
            # the CPU time of the ngspice runs it finished, as a lower bound
            if {![llength [glob -nocomplain -type f [file join $cdir *.cpu]]]} continue
            set m [cpu_files $cdir]
            set total [expr {$total + $m}]
            lappend cost [format "| %s | %s | - | - | at least %.1f (did not finish: the runs it finished) |" \
                              [file tail $bdir] [file tail $cdir] $m]
            continue
        }
        # a bench of the logic (Verilator, Icarus) prints cpu_min alone: no transistors, no ngspice time
        set keys [expr {[dict exists $fig sim_ns] || [dict exists $fig devices] ? {cpu_min sim_ns devices} : {cpu_min}}]
        foreach k $keys {
            if {![dict exists $fig $k]} { fail "$logf has no $k line" }
            if {![string is double -strict [dict get $fig $k]]} { fail "$logf: $k is not a number" }
        }
        set total [expr {$total + [dict get $fig cpu_min]}]
        if {[llength $keys] == 1} {
            lappend cost [format "| %s | %s | - | - | %.1f |" [file tail $bdir] [file tail $cdir] [dict get $fig cpu_min]]
            continue
        }
        lappend cost [format "| %s | %s | %d | %.1f | %.1f |" [file tail $bdir] [file tail $cdir] \
                          [expr {int([dict get $fig devices])}] [dict get $fig sim_ns] [dict get $fig cpu_min]]
    }
}
if {[llength $cost] == 4} { fail "no bench folder under $rundir/spec printed cpu_min, sim_ns and devices" }
lappend cost [format "| all | | | | %s%.1f |" [expr {[string match *finish* $cost] ? {at least } : {}}] $total]

proc splice {text b e lines} {
    set i [string first $b $text]; set j [string first $e $text]
    if {$i < 0 || $j < $i} { fail "$::readme has no $b ... $e markers" }
    return "[string range $text 0 [expr {$i + [string length $b] - 1}]]\n[join $lines \n]\n[string range $text $j end]"
}
set readme $opt(-readme)
set text [slurp $readme]
set text [splice $text "<!-- results:begin -->" "<!-- results:end -->" $out]
set text [splice $text "<!-- cost:begin -->" "<!-- cost:end -->" $cost]
set f [open $readme w]; puts -nonewline $f $text; close $f
puts "results_table: wrote [llength $rows] rows into $readme"
