# results_table.tcl: writes the README's table of results from a signoff run.
#
#   tclsh tools/results_table.tcl RUN_DIR "RUN DESCRIPTION"
#
# RUN_DIR is a signoff out folder (build/signoff/guphi after `signoff run signoff/guphi.toml`); its
# spec/values.csv gives each row's value at each corner (row,where,value,unit,netlist). The rows,
# limits and units come from signoff/guphi.limits.toml; the reasons of rows not met from
# signoff/pending. For each row: the worst value over the corners (greatest against a max, least
# against a min), the corner where it is, and the status: met, missed, or not built (no value).
# The table replaces what stands between <!-- results:begin --> and <!-- results:end --> in
# README.md, under a line that names the run. The table is generated: edit this script, not the table.
package require Tcl 8.6

proc fail {msg} { puts stderr "results_table: $msg"; exit 1 }
if {[llength $argv] != 2} { fail "usage: tclsh tools/results_table.tcl RUN_DIR \"RUN DESCRIPTION\"" }
lassign $argv rundir run
set root [file normalize [file join [file dirname [info script]] ..]]

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path r]; set text [read $f]; close $f
    return $text
}

# The limits file's [[spec]] rows, in order: dicts of name figure min max unit stretch corners.
set rows {}
set cur {}
foreach line [split [slurp [file join $root signoff guphi.limits.toml]] \n] {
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
foreach line [split [slurp [file join $root signoff pending]] \n] {
    if {[regexp {^guphi:spec:(\S+)\s+(.*)$} $line -> row reason]} { dict set pending $row [string trim $reason] }
}

set out {}
lappend out "Made by \`tools/results_table.tcl\` from $run."
lappend out ""
lappend out "| row | figure | limit | worst | unit | where | status |"
lappend out "|---|---|---|---|---|---|---|"
foreach r $rows {
    set name [dict get $r name]
    if {[dict exists $r max]} { set lim "at most [dict get $r max]"; set dir max } else { set lim "at least [dict get $r min]"; set dir min }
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
    if {$worst eq ""} {
        set status "not built"
        set shown "-"
    } else {
        set ok [expr {$dir eq "max" ? $worst <= [dict get $r max] : $worst >= [dict get $r min]}]
        set status [expr {$ok ? "met" : "missed"}]
        set shown [format %.4g $worst]
        set ncorner [llength [dict get $values $name]]
        if {[dict get $r corners] eq "all" && $ncorner < 3} { append status " ($ncorner of 3 corners measured)" }
    }
    if {[dict exists $pending $name]} { append status ": [dict get $pending $name]" }
    lappend out "| $name | [dict get $r figure] | $lim | $shown | [dict get $r unit] | $where | $status |"
}

set readme [file join $root README.md]
set text [slurp $readme]
set b "<!-- results:begin -->"; set e "<!-- results:end -->"
set i [string first $b $text]; set j [string first $e $text]
if {$i < 0 || $j < $i} { fail "README.md has no results markers" }
set text "[string range $text 0 [expr {$i + [string length $b] - 1}]]\n[join $out \n]\n[string range $text $j end]"
set f [open $readme w]; puts -nonewline $f $text; close $f
puts "results_table: wrote [llength $rows] rows into README.md"
