# bench.tcl: what every guphi command bench shares. A command bench is run by signoff from the
# project's root, once a corner (and sample), with SIGNOFF_HEADER (models, .temp and the corner's
# .params), SIGNOFF_NETLIST (the listed leaf cells' subcircuits) and SIGNOFF_DIR (its run folder)
# set. It writes its decks into SIGNOFF_DIR, runs ngspice there in batch on one thread, and prints
# its figures as `name = number`. Any failure (a missing variable or file, an ngspice error, a run
# that stopped short of its end time) raises an error, and the bench exits non-zero.
package require Tcl 8.6

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The value of environment variable NAME; an error if it is unset or empty.
proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: environment variable $name is not set (run this bench through signoff)"
    }
    return $::env($name)
}

# A file of the project, by its path from the root, as an absolute path that must exist.
proc bench::project_file {rel} {
    variable root
    set path [file join $root $rel]
    if {![file exists $path]} { error "bench: missing project file $rel" }
    return $path
}

# Write the .spiceinit of a run folder: one thread, the kit's BSIM-CMG through OSDI.
proc bench::spiceinit {dir} {
    set osdi [file join [bench::env PDK_ROOT] asap7 models osdi bsimcmg.osdi]
    if {![file exists $osdi]} { error "bench: the asap7 kit's bsimcmg.osdi is not under PDK_ROOT" }
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "set ng_nomodcheck"
    puts $f "set numdgt=10"
    puts $f "osdi $osdi"
    close $f
}

# Lower this bench's scheduling priority to nice 19, and so that of every process it starts after
# (its ngspice runs, its workers, the model): CI (`make test`) starts every job of signoff run at
# once on 8 cores, and its longest paths are single processes that nothing can split, the loop
# bench's closed loop (one ngspice run of 24 to 43 CPU minutes a corner in the CI run of 12585e8)
# and the flow's router and DRC deck; with every job at one priority those ran 1.7 to 1.8 times
# their CPU time in wall (loop ff 48.4 CPU minutes, 85 minutes of wall), while the cores ran out of
# other work only at the end. A bench of many decks side by side (pi_mc, monitor, ring_mc, vco,
# model) calls this, so that the single long runs take a core each first and these benches the
# rest. Priority changes when a run ends, never what it computes. A missing renice, or one that
# fails, is an error. Returns the new nice value, read back from ps.
proc bench::give_way {{level 19}} {
    foreach tool {renice ps} {
        if {[auto_execok $tool] eq ""} { error "bench: $tool is not on PATH" }
    }
    exec renice -n $level -p [pid]
    set now [string trim [exec ps -o ni= -p [pid]]]
    if {$now ne $level} { error "bench: renice left this bench at nice `$now`, not $level" }
    return $now
}

# The lines that start every deck: the corner's header, the cells and the SPICE levels above
# (given by their paths from the project's root). The cells are SIGNOFF_NETLIST, or the merged copy
# of it that a nominal bench made its cells file (bench::cells, set by merge::use of lib/merge.tcl).
namespace eval bench { variable cells {} }
proc bench::deck_head {title levels} {
    variable cells
    set c [expr {$cells ne {} ? $cells : [bench::env SIGNOFF_NETLIST]}]
    set lines [list "* $title" ".include [bench::env SIGNOFF_HEADER]" ".include $c"]
    foreach rel $levels {
        lappend lines ".include [bench::project_file $rel]"
    }
    return [join $lines \n]
}

# The lines of an ngspice log that void a run (regexps): bench::ngspice fails on any of them and on
# a singular matrix; bench::ngspice_op_steps lets a singular matrix pass where a stepping got past it.
namespace eval bench {
    variable ngspice_errors {{(?i)^\s*error} {(?i)timestep too small} {(?i)simulation\(s\) aborted}
                             {(?i)no such vector} {(?i)measure.*failed}}
    variable singular {(?i)singular matrix}
}

# Run ngspice in batch on DECK (a file in DIR). TEND is the transient's end time in seconds (or
# "" for a deck with no transient): the log must reach it. Returns the log's text.
proc bench::ngspice {dir deck {tend ""}} {
    if {[auto_execok ngspice] eq ""} { error "bench: ngspice is not on PATH" }
    set log [file join $dir [file rootname [file tail $deck]].log]
    set cpuf [file join $dir [file rootname [file tail $deck]].cpu]
    set here [pwd]
    cd $dir
    # bash's `times` gives the CPU time of its children: ngspice's user and system time
    set status [catch {exec bash -c {ngspice -b "$1" > "$2" 2>&1; rc=$?; times > "$3"; exit $rc} \
                           bash [file tail $deck] $log $cpuf} msg]
    cd $here
    bench::add_cpu $cpuf
    set f [open $log r]; set text [read $f]; close $f
    if {$status} {
        # ngspice exits non-zero on errors; an aborted run may also exit 0 (checked below).
        error "bench: ngspice failed on $deck (see $log): [string range $msg 0 300]"
    }
    foreach pattern [concat $bench::ngspice_errors [list $bench::singular]] {
        foreach line [split $text \n] {
            if {[regexp -- $pattern $line]} {
                error "bench: ngspice reported `[string trim $line]` on $deck (see $log)"
            }
        }
    }
    if {$tend ne ""} {
        bench::check_reached $text $tend $log
    }
    return $text
}

# Add the children's CPU time of a run (the second line of bash's `times`: "0m1.5s 0m0.1s", user
# and system) to bench::cpu_s. A missing or unparsed file is an error.
namespace eval bench { variable cpu_s 0.0 }
proc bench::add_cpu {path} {
    variable cpu_s
    if {![file readable $path]} { error "bench: no CPU time file $path" }
    set f [open $path r]; set lines [split [string trim [read $f]] \n]; close $f
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        error "bench: unparsed CPU time in $path: [join $lines { / }]"
    }
    set cpu_s [expr {$cpu_s + 60 * $um + $us + 60 * $sm + $ss}]
}

# The transient must have reached TEND: the bench's control block echoes `tran_end = <time>` after
# each run (from the last point of its time vector).
proc bench::check_reached {text tend log} {
    set reached {}
    foreach line [split $text \n] {
        if {[regexp {^tran_end\s*=\s*(\S+)} $line -> t]} { lappend reached $t }
    }
    if {![llength $reached]} { error "bench: no tran_end line in $log: the run did not report its end" }
    foreach t $reached {
        if {![string is double -strict $t] || $t < $tend * (1 - 1e-6)} {
            error "bench: a transient stopped at $t s, short of $tend s (see $log)"
        }
    }
}

# Print a figure as signoff reads it.
proc bench::figure {name value} {
    if {![string is double -strict $value]} { error "bench: figure $name is not a number: $value" }
    puts [format "%s = %.6g" $name $value]
}

# The CPU time (s, user and system) of this process's children that have ended, from
# /proc/self/stat (its cutime and cstime, in clock ticks of `getconf CLK_TCK`): for a bench whose
# tools are not ngspice (Verilator, Icarus). A missing or unparsed file is an error.
proc bench::children_cpu_s {} {
    if {![file readable /proc/self/stat]} { error "bench: no /proc/self/stat to read the CPU time from" }
    set f [open /proc/self/stat r]; set text [read $f]; close $f
    set i [string last ")" $text]
    set rest [split [string trim [string range $text [expr {$i + 1}] end]]]
    set tck [exec getconf CLK_TCK]
    set cut [lindex $rest 13]; set cst [lindex $rest 14]
    if {$i < 0 || ![string is integer -strict $cut] || ![string is integer -strict $cst] || ![string is integer -strict $tck] || $tck <= 0} {
        error "bench: unparsed /proc/self/stat: [string range $text 0 200]"
    }
    return [expr {double($cut + $cst) / $tck}]
}

# Run a deck of DC operating points (bench::ngspice) and return its log, accepting one warning:
# ngspice's first Newton iteration from its cold start may meet a singular matrix ("singular
# matrix": a node of a switched-off branch, or a device's inner node, with no conductance at that
# start), after which it falls back to gmin stepping, then source stepping. Such a warning is
# accepted only when, before the next result line (RESULT, a regexp), ngspice reports that a
# stepping completed; any other error fails as in bench::ngspice.
proc bench::ngspice_op_steps {dir deck result} {
    if {![catch {bench::ngspice $dir [file join $dir $deck]} msg opts]} { return $msg }
    if {![string match "*singular matrix*" $msg]} { return -options $opts $msg }
    set fh [open [file join $dir [file rootname $deck].log] r]; set log [read $fh]; close $fh
    set lines [split $log \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        foreach pattern $bench::ngspice_errors {
            if {[regexp -- $pattern $line]} { error "bench: ngspice reported `[string trim $line]` in $deck's log" }
        }
        if {[regexp -- $bench::singular $line]} {
            set ok 0
            for {set j [expr {$i + 1}]} {$j < [llength $lines]} {incr j} {
                set l2 [string trim [lindex $lines $j]]
                if {[regexp {stepping completed} $l2]} { set ok 1; break }
                if {[regexp -- $result $l2]} break
            }
            if {!$ok} { error "bench: a singular matrix in $deck's log that no stepping got past" }
        }
    }
    return $log
}
