# margins.tcl: the margins report with the wire load doubled (docs/margins.md), and the list of the
# runs behind it.
#
#   tclsh tools/margins.tcl -jobs ?-limits TOML? ?-config TOML?
#       prints one line "BENCH CORNER" for every [[bench]] of signoff/guphi.toml that has corners (no
#       no_corners key) at every [[corner]] of signoff/guphi.limits.toml, the bench with the largest
#       `minutes` first (so that the longest jobs start first); `make margins` runs each line with
#       `signoff sim signoff/guphi.toml BENCH --corner CORNER --at cwire=3e-16 --out build/margins/BENCH_CORNER`.
#   tclsh tools/margins.tcl ?-ci DIR? ?-margins DIR? ?-out FILE? ?-cost FILE? ?-cwire F? ?-commit REV?
#                           ?-allow-missing 1? ?-limits TOML? ?-config TOML?
#       writes the report. -ci (default build/signoff/guphi): the folder of a CI run
#       (`signoff run signoff/guphi.toml`), or `none`; -margins (default build/margins): the folders
#       BENCH_CORNER of the margins run and signoff's output of each, BENCH_CORNER.out; -out (default
#       docs/margins.md); -cost (default MARGINS/cost.md); -cwire (default 3e-16): the wire load of the
#       margins run, which every value taken from it must name (its `where` in values.csv reads
#       "CORNER cwire=3e-16"); -commit (default `git rev-parse --short HEAD`); -limits and -config
#       (default signoff/guphi.limits.toml and signoff/guphi.toml), other files in their form (tests).
#
# What it reads:
#   - signoff/guphi.limits.toml: each [[spec]] row (name, figure, min or max, unit, corners, stretch)
#     and the [[corner]] names; signoff/guphi.toml: each [[bench]] (name, minutes, no_corners).
#   - The figures at the corners' own wire load (cwire = 0.15 fF), from the CI run folder:
#     spec/values.csv (row,where,value,unit,netlist: one line for each row and corner where signoff
#     gave the row a value) and report.json (for a row with no value, the text of its item in the
#     check spec, or of its note for a stretch row: why signoff gave none). signoff writes no line
#     of values.csv for a row of which any corner gave no value, so such a row has no value here.
#   - The figures with the wire load doubled, from each margins folder BENCH_CORNER: its
#     spec/values.csv, and for a row with no value the line "row NAME, not measured: REASON" of
#     BENCH_CORNER.out; each header.spice there must set ".param cwire=3e-16" (what the decks
#     included). A row whose bench has no [[bench]] entry is "bench not built"; one whose bench
#     has no corners (the logic's) is not run again, since no wire load bears on it.
#   - Range headroom: each corner's vco_tuning.csv (band,vc,f_ghz) of the vco bench (or, where that
#     file is absent, vco_bands.csv: band and f at the two ends of the control window), from the CI
#     folder's spec/vco/CORNER and from the margins folder vco_CORNER; taken only where signoff gave
#     the vco rows a value at that corner, and only where the table gives, at k = 1, the f_low,
#     f_high and overlap of that run's values.csv (within 0.1 %, 0.05 points): else it fails.
#
# Margin of a figure x against its row's limit L (positive: inside the limit):
#   max limit:  (L - x) / |L| x 100 %        min limit:  (x - L) / |L| x 100 %
#   L = 0 (failures, violations, slack):  L - x (max) or x - L (min), in the row's unit.
# The worst of a row: the corner of least margin over the row's corners. A margin under 10 % is
# marked "under 10 %", a negative one "missed".
#
# Range headroom: scale every band's frequencies by k (a ring that runs k times as fast as the
# schematic's). The tuning still holds at k when k f_low <= 3.5 GHz, k f_high >= 4.5 GHz and the least
# overlap of adjacent bands of which either then reaches into 3.5-4.5 GHz is at least 20 %
# (measure::band_figures on the scaled bands, the vco bench's own definition; the three bounds are
# the limits of vco_low, vco_high and band_overlap). The overlap of a pair does not change with k,
# but which pairs reach in does, so the range of k is found exactly from the breakpoints
# 3.5/fmax, 4.5/fmin, 3.5/fmin and 4.5/fmax of every band (among them 3.5/f_low and 4.5/f_high),
# between which nothing changes, each tested with a point inside: least k and greatest k are the ends of
# the interval of k around 1 over which the tuning holds throughout, and "set by" names the bound
# that fails beyond each end. Over the corners: the greatest least k and the least greatest k.
#
# A missing or garbled limits file, configuration, values.csv, report.json or band table fails
# (exit 1, nothing written); so does a margins folder that is missing, unless -allow-missing 1, which
# writes it as "not run" and names it in the report's header.
package require Tcl 8.6
package require json
package require csv

namespace eval margins {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $margins::root lib measure.tcl]
source [file join $margins::root lib bench.tcl]

proc margins::fail {msg} { return -code error "margins: $msg" }

proc margins::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} { fail "cannot read $path" }
    set f [open $path r]; set text [read $f]; close $f
    return $text
}

# ---------------------------------------------------------------------------------------------
# A small reader of the TOML that the two signoff files use: [[table]] headers, key = value with
# a string, a number, true/false, an array of strings (over several lines) or an inline table
# (kept as its text). Returns a list of {TABLE DICT}, one for each [[table]] (TABLE "" for the keys
# before the first). Anything else fails.
proc margins::read_toml {path} {
    set lines [split [slurp $path] \n]
    set out {}
    set table ""
    set cur [dict create]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[\s*([A-Za-z_.]+)\s*\]\]\s*(#.*)?$} $line -> t]} {
            lappend out [list $table $cur]
            set table $t; set cur [dict create]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_.]+)\s*\]\s*(#.*)?$} $line -> t]} {
            lappend out [list $table $cur]
            set table $t; set cur [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key rest]} {
            fail "$path, line [expr {$i + 1}]: not a key = value line: $line"
        }
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $rest -> v]} { fail "$path, line [expr {$i + 1}]: unclosed string" }
            dict set cur $key [string map {\\\" \" \\\\ \\} $v]
        } elseif {[string index $rest 0] eq "\["} {
            set text $rest
            while {[regexp -all {\[} [regsub -all {"[^"]*"} $text ""]] != [regexp -all {\]} [regsub -all {"[^"]*"} $text ""]]} {
                incr i
                if {$i >= [llength $lines]} { fail "$path: array of $key is not closed" }
                append text " " [string trim [lindex $lines $i]]
            }
            set items {}
            foreach {- s} [regexp -all -inline {"([^"]*)"} $text] { lappend items $s }
            dict set cur $key $items
        } elseif {[string index $rest 0] eq "\{"} {
            dict set cur $key [regsub {\s*#.*$} $rest ""]
        } elseif {[regexp {^(true|false)\s*(#.*)?$} $rest -> v]} {
            dict set cur $key [expr {$v eq "true"}]
        } elseif {[regexp {^([-+0-9.eE_]+)\s*(#.*)?$} $rest -> v] && [string is double -strict [string map {_ ""} $v]]} {
            dict set cur $key [string map {_ ""} $v]
        } else {
            fail "$path, line [expr {$i + 1}]: unread value of $key: $rest"
        }
    }
    lappend out [list $table $cur]
    return $out
}

# The limits file: {ROWS CORNERS}. ROWS: dicts name figure bench fig unit stretch corners (a list;
# the file's corners where the row names none), and min and/or max.
proc margins::read_limits {path} {
    set rows {}
    set corners {}
    set specs {}
    foreach tv [read_toml $path] {
        lassign $tv t d
        if {$t eq "corner"} {
            if {![dict exists $d name]} { fail "$path: a \[\[corner\]\] with no name" }
            lappend corners [dict get $d name]
        } elseif {$t eq "spec"} {
            lappend specs $d
        }
    }
    if {![llength $corners]} { fail "$path: no \[\[corner\]\]" }
    foreach d $specs {
        foreach k {name figure} {
            if {![dict exists $d $k]} { fail "$path: a \[\[spec\]\] row with no $k" }
        }
        set name [dict get $d name]
        if {![regexp {^([A-Za-z0-9_-]+)\.([A-Za-z0-9_]+)$} [dict get $d figure] -> b f]} {
            fail "$path: row $name: figure [dict get $d figure] is not BENCH.NAME"
        }
        set r [dict create name $name figure [dict get $d figure] bench $b fig $f \
                   unit [expr {[dict exists $d unit] ? [dict get $d unit] : ""}] \
                   stretch [expr {[dict exists $d stretch] ? [dict get $d stretch] : 0}] \
                   corners [expr {[dict exists $d corners] ? [dict get $d corners] : $corners}]]
        set n 0
        foreach k {min max} {
            if {[dict exists $d $k]} {
                if {![string is double -strict [dict get $d $k]]} { fail "$path: row $name: $k is not a number" }
                dict set r $k [dict get $d $k]
                incr n
            }
        }
        if {$n != 1} { fail "$path: row $name has [expr {$n ? {both min and max} : {neither min nor max}}]: one limit a row is handled" }
        foreach c [dict get $r corners] {
            if {$c ni $corners} { fail "$path: row $name names corner $c, which is no \[\[corner\]\]" }
        }
        lappend rows $r
    }
    if {![llength $rows]} { fail "$path: no \[\[spec\]\] rows" }
    return [list $rows $corners]
}

# The configuration's benches: a dict NAME -> {minutes M no_corners REASON}.
proc margins::read_benches {path} {
    set out [dict create]
    foreach tv [read_toml $path] {
        lassign $tv t d
        if {$t ne "bench"} continue
        if {![dict exists $d name]} { fail "$path: a \[\[bench\]\] with no name" }
        dict set out [dict get $d name] [dict create \
            minutes [expr {[dict exists $d minutes] ? [dict get $d minutes] : 30}] \
            no_corners [expr {[dict exists $d no_corners] ? [dict get $d no_corners] : ""}]]
    }
    if {![dict size $out]} { fail "$path: no \[\[bench\]\]" }
    return $out
}

# The jobs of the margins run: a list of {BENCH CORNER}, longest bench first.
proc margins::jobs {benches corners} {
    set names [lsort -command [list apply {{b x y} {
        set d [expr {[dict get $b $y minutes] - [dict get $b $x minutes]}]
        expr {$d > 0 ? 1 : $d < 0 ? -1 : [string compare $x $y]}
    }} $benches] [dict keys $benches]]
    set out {}
    foreach n $names {
        if {[dict get $benches $n no_corners] ne ""} continue
        foreach c $corners { lappend out [list $n $c] }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# signoff's spec/values.csv: a dict ROW -> list of {WHERE VALUE}. A missing file, another header,
# a short line or a value that is not a number fails.
proc margins::read_values {path} {
    set lines [split [string trim [slurp $path]] \n]
    set head [string trim [lindex $lines 0]]
    if {$head ne "row,where,value,unit,netlist"} { fail "$path: not signoff's values.csv (header: $head)" }
    set out [dict create]
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line \r]
        if {[catch {csv::split $line} f] || [llength $f] != 5} { fail "$path: unread line: $line" }
        lassign $f row where value
        if {$row eq "" || $where eq ""} { fail "$path: a line with no row or where: $line" }
        if {![string is double -strict $value]} { fail "$path: not a number: $line" }
        dict lappend out $row [list $where $value]
    }
    return $out
}

# The corner of a `where` ("tt", "tt cwire=3e-16", "tt sample 10001"): its first word.
proc margins::corner_of {where} { lindex [split [string trim $where] " ,"] 0 }

# report.json of a signoff run: a dict {verdict V items {NAME TEXT ...} notes {TEXT ...}} of its
# check spec. A missing file, a file that is not JSON or one with no check spec fails.
proc margins::read_report {path} {
    set text [slurp $path]
    if {[catch {json::json2dict $text} r]} { fail "$path: not JSON ([string range $r 0 100])" }
    if {[catch {dict get $r checks spec} spec] || [catch {dict get $r verdict} verdict]} {
        fail "$path: no verdict or no check spec: not a report of signoff run"
    }
    set items [dict create]
    if {[catch {
        foreach it [dict get $spec items] { dict set items [dict get $it name] [dict get $it text] }
        set notes [expr {[dict exists $spec notes] ? [dict get $spec notes] : {}}]
    } msg]} { fail "$path: garbled items of the check spec ($msg)" }
    return [dict create verdict $verdict items $items notes $notes]
}

# ---------------------------------------------------------------------------------------------
# The margin of VALUE against ROW's limit: {KIND M}, KIND pct (M in %) or abs (M in the row's unit,
# for a limit of 0). Positive inside the limit.
proc margins::margin {row value} {
    if {![string is double -strict $value]} { fail "margin of [dict get $row name]: not a number: $value" }
    if {[dict exists $row max]} {
        set L [dict get $row max]
        set d [expr {$L - double($value)}]
    } elseif {[dict exists $row min]} {
        set L [dict get $row min]
        set d [expr {double($value) - $L}]
    } else {
        fail "row [dict get $row name] has no limit"
    }
    if {$L == 0} { return [list abs $d] }
    return [list pct [expr {$d / abs($L) * 100.0}]]
}

# The worst of VALUES (a list of {CORNER VALUE}) against ROW: {CORNER VALUE KIND M}, the least margin.
proc margins::worst {row values} {
    if {![llength $values]} { fail "worst of [dict get $row name]: no values" }
    set best {}
    foreach cv $values {
        lassign $cv c v
        lassign [margin $row $v] kind m
        if {$best eq {} || $m < [lindex $best 3]} { set best [list $c $v $kind $m] }
    }
    return $best
}

# A margin as the report prints it: "12.3 %", "**7.2 %** under 10 %", "**-5.0 %** missed",
# "3 failures" for a limit of 0.
proc margins::format_margin {kind m unit} {
    if {$kind eq "pct"} { set s [format "%.1f %%" $m] } else { set s [string trim "[format %.4g $m] $unit"] }
    if {$m < 0} { return "**$s** missed" }
    if {$kind eq "pct" && $m < 10} { return "**$s** under 10 %" }
    return $s
}

proc margins::cell {text} { string map [list \n " " \r "" | \\|] $text }

# ---------------------------------------------------------------------------------------------
# One side of the report: a dict ROW -> {values {{CORNER VALUE} ...} missing {{CORNER REASON} ...}}.

# The CI run folder (0.15 fF). A row that signoff gave a value has one at each of its corners.
proc margins::ci_side {dir rows} {
    set out [dict create]
    if {$dir eq "none"} {
        foreach r $rows {
            dict set out [dict get $r name] [dict create values {} missing [list [list {} "no CI run folder was given"]]]
        }
        return $out
    }
    set vals [read_values [file join $dir spec values.csv]]
    set rep [read_report [file join $dir report.json]]
    foreach r $rows {
        set name [dict get $r name]
        set values {}
        if {[dict exists $vals $name]} {
            foreach wv [dict get $vals $name] {
                lassign $wv where v
                if {[string match *cwire=* $where]} { fail "$dir: row $name was run at $where, not at the corner's own wire load" }
                lappend values [list [corner_of $where] $v]
            }
        }
        set missing {}
        foreach c [dict get $r corners] {
            if {[lsearch -index 0 -exact $values $c] < 0 && [llength $values]} { lappend missing [list $c "no value at $c in values.csv"] }
        }
        if {![llength $values]} {
            set reason ""
            if {[dict exists $rep items $name]} {
                set reason [with_log [dict get $rep items $name]]
            } else {
                foreach n [dict get $rep notes] {
                    if {[regexp "^stretch row [string map {. \\.} $name], \[^:\]*: (.*)\$" $n -> t]} { set reason $t }
                }
            }
            if {$reason eq ""} { set reason "report.json gives no reason" }
            set missing [list [list {} $reason]]
        }
        dict set out $name [dict create values $values missing $missing]
    }
    return $out
}

# The margins run (0.30 fF): folder DIR/BENCH_CORNER for each bench and corner. Returns {SIDE
# NOTRUN}, NOTRUN the folders that were missing (with -allow-missing).
proc margins::wire_side {dir rows benches cwire allow} {
    set out [dict create]
    set notrun {}
    set cache [dict create]
    foreach r $rows {
        set name [dict get $r name]
        set b [dict get $r bench]
        set values {}
        set missing {}
        if {![dict exists $benches $b]} {
            set missing [list [list {} "bench not built: no \[\[bench\]\] $b in the configuration"]]
        } elseif {[dict get $benches $b no_corners] ne ""} {
            set missing [list [list {} "not run again: no corner bears on bench $b ([dict get $benches $b no_corners]), nor a wire load"]]
        } else {
            foreach c [dict get $r corners] {
                set f [file join $dir ${b}_$c]
                if {![file isdirectory $f]} {
                    if {!$allow} {
                        if {[file exists $f.out]} { fail "no margins folder $f: signoff sim left none (see its output $f.out)" }
                        fail "no margins folder $f (make margins runs every bench at every corner)"
                    }
                    if {$f ni $notrun} { lappend notrun $f }
                    lappend missing [list $c "not run"]
                    continue
                }
                if {![dict exists $cache $f]} {
                    dict set cache $f [read_values [file join $f spec values.csv]]
                    check_header $f $b $cwire
                }
                set vals [dict get $cache $f]
                set got 0
                if {[dict exists $vals $name]} {
                    foreach wv [dict get $vals $name] {
                        lassign $wv where v
                        if {[corner_of $where] ne $c || ![regexp "(^| )cwire=[string map {. \\. + \\+} $cwire]( |\$)" $where]} {
                            fail "$f: row $name was run at \"$where\", not at $c with cwire=$cwire"
                        }
                        lappend values [list $c $v]
                        set got 1
                    }
                }
                if {!$got} {
                    set reason "signoff's output $f.out gives no reason"
                    if {[file exists $f.out]} {
                        foreach line [split [slurp $f.out] \n] {
                            if {[regexp "^row [string map {. \\.} $name], not measured: (.*)\$" $line -> t]} { set reason [with_log $t] }
                        }
                    } else {
                        set reason "no value, and no signoff output $f.out"
                    }
                    lappend missing [list $c $reason]
                }
            }
        }
        dict set out $name [dict create values $values missing $missing]
    }
    return [list $out $notrun]
}

# signoff's reason for a run with no value, and where it names the bench's command.log (a path from
# the project's root) that exists, the last line of that log that says why (not bash's "child
# process exited abnormally").
proc margins::with_log {reason} {
    variable root
    if {![regexp {see (\S+/command\.log)} $reason -> rel]} { return $reason }
    set p [expr {[file pathtype $rel] eq "absolute" ? $rel : [file join $root $rel]}]
    if {![file isfile $p]} { return $reason }
    set last ""
    foreach line [split [slurp $p] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "child process exited abnormally" $line]} { set last $line }
    }
    if {$last eq ""} { return $reason }
    return "$reason (its log ends: $last)"
}

# Every header.spice that signoff wrote for bench B in margins folder F must set the wire load of
# the margins run (".param cwire=3e-16"): what the bench's decks include. A folder that gave values
# must hold at least one.
proc margins::check_header {f b cwire} {
    set hs [glob -nocomplain -type f [file join $f spec $b * header.spice]]
    set vals [read_values [file join $f spec values.csv]]
    if {![llength $hs] && [dict size $vals]} { fail "$f: no header.spice under spec/$b: the wire load its decks saw is not known" }
    foreach h $hs {
        if {![regexp -line "^\\.param cwire=[string map {. \\. + \\+} $cwire]\\s*\$" [slurp $h]]} {
            fail "$h does not set .param cwire=$cwire"
        }
    }
}

# The three cells (worst, where, margin) of one side of a row.
proc margins::side_cells {row side} {
    set d [dict get $side [dict get $row name]]
    set values [dict get $d values]
    set missing [dict get $d missing]
    # corners of the same reason together
    set by [dict create]
    foreach cr $missing {
        lassign $cr c t
        dict lappend by $t $c
    }
    set parts {}
    dict for {t cs} $by {
        set cs [lmap c $cs {expr {$c eq "" ? [continue] : $c}}]
        lappend parts [expr {[llength $cs] ? "at [join $cs {, }]: $t" : $t}]
    }
    set why [join $parts "; "]
    if {![llength $values]} { return [list - "" [cell "no value: $why"]] }
    lassign [worst $row $values] c v kind m
    set text [format_margin $kind $m [dict get $row unit]]
    if {[llength $missing]} {
        append text " (at [join [lmap cv $values {lindex $cv 0}] {, }] only; no value $why)"
    }
    return [list [format %.4g $v] $c [cell $text]]
}

# ---------------------------------------------------------------------------------------------
# Range headroom.

# A band table {{CODE FMIN FMAX} ...} in GHz from a vco bench folder: vco_tuning.csv (band,vc,f_ghz:
# each band's least and greatest f over the control window) or, where it is absent, vco_bands.csv
# (band,f_vc020_ghz,f_vc045_ghz,...: the two ends). Fails on a missing or garbled file.
proc margins::read_bands {vdir} {
    set tun [file join $vdir vco_tuning.csv]
    set bnd [file join $vdir vco_bands.csv]
    set f [dict create]
    if {[file exists $tun]} {
        set lines [split [string trim [slurp $tun]] \n]
        if {[string trim [lindex $lines 0]] ne "band,vc,f_ghz"} { fail "$tun: header is not band,vc,f_ghz" }
        foreach line [lrange $lines 1 end] {
            set p [split [string trim $line] ,]
            if {[llength $p] != 3} { fail "$tun: unread line: $line" }
            lassign $p b vc g
            if {![string is integer -strict $b] || ![string is double -strict $vc] || ![string is double -strict $g] || $g <= 0} {
                fail "$tun: unread line: $line"
            }
            dict lappend f $b [expr {double($g)}]
        }
        set src $tun
    } elseif {[file exists $bnd]} {
        set lines [split [string trim [slurp $bnd]] \n]
        if {![string match "band,f_vc020_ghz,f_vc045_ghz*" [string trim [lindex $lines 0]]]} {
            fail "$bnd: header is not band,f_vc020_ghz,f_vc045_ghz,..."
        }
        foreach line [lrange $lines 1 end] {
            set p [split [string trim $line] ,]
            lassign $p b g0 g1
            if {[llength $p] < 3 || ![string is integer -strict $b] || ![string is double -strict $g0] || ![string is double -strict $g1] || $g0 <= 0 || $g1 <= 0} {
                fail "$bnd: unread line: $line"
            }
            dict lappend f $b [expr {double($g0)}] [expr {double($g1)}]
        }
        set src $bnd
    } else {
        fail "no vco_tuning.csv or vco_bands.csv in $vdir"
    }
    set bands {}
    dict for {b gs} $f { lappend bands [list $b [tcl::mathfunc::min {*}$gs] [tcl::mathfunc::max {*}$gs]] }
    if {[llength $bands] < 2} { fail "$src: fewer than two bands" }
    return $bands
}

# What fails with the bands scaled by k: a list of f_low, f_high, overlap (empty: the tuning holds).
proc margins::k_fails {bands k lo hi omin} {
    set scaled [lmap b $bands { list [lindex $b 0] [expr {$k * [lindex $b 1]}] [expr {$k * [lindex $b 2]}] }]
    set out {}
    if {[catch {measure::band_figures $scaled $lo $hi} fig]} {
        if {![string match "*no pair of adjacent bands reaches*" $fig]} { return -code error $fig }
        set fig [dict create f_low [tcl::mathfunc::min {*}[lmap b $scaled {lindex $b 1}]] \
                     f_high [tcl::mathfunc::max {*}[lmap b $scaled {lindex $b 2}]] overlap_pct {}]
    }
    if {[dict get $fig f_low] > $lo} { lappend out f_low }
    if {[dict get $fig f_high] < $hi} { lappend out f_high }
    if {[dict get $fig overlap_pct] eq {} || [dict get $fig overlap_pct] < $omin} { lappend out overlap }
    return $out
}

# The range of k around 1 over which the tuning holds throughout: a dict ok (0 where it fails at
# k = 1 already, with fails1 what fails), kmin, kmin_by, kmax, kmax_by.
proc margins::k_range {bands lo hi omin} {
    foreach x {lo hi omin} {
        if {![string is double -strict [set $x]]} { fail "k_range: $x is not a number" }
    }
    set f1 [k_fails $bands 1.0 $lo $hi $omin]
    if {[llength $f1]} { return [dict create ok 0 fails1 $f1] }
    set bp {}
    foreach b $bands {
        lassign $b code fmin fmax
        lappend bp [expr {$lo / $fmax}] [expr {$hi / $fmin}] [expr {$lo / $fmin}] [expr {$hi / $fmax}]
    }
    set bp [lsort -real -unique $bp]
    set below [lsort -real -decreasing [lmap x $bp {expr {$x < 1.0 ? $x : [continue]}}]]
    set above [lsort -real -increasing [lmap x $bp {expr {$x > 1.0 ? $x : [continue]}}]]
    lassign [k_edge $bands $below 0.5 0.0 $lo $hi $omin] kmin kmin_by
    lassign [k_edge $bands $above 2.0 Inf $lo $hi $omin] kmax kmax_by
    return [dict create ok 1 kmin $kmin kmin_by $kmin_by kmax $kmax kmax_by $kmax_by]
}

# One end of that range: walk the breakpoints BPS away from k = 1 (in order), testing a point
# between each two and each breakpoint itself; past the last, the point k = last x BEYOND. Returns
# {k by}: the k where the tuning last holds and what fails beyond it, or {NONE nothing} when
# nothing fails on that side.
proc margins::k_edge {bands bps beyond none lo hi omin} {
    set prev 1.0
    foreach b $bps {
        set fm [k_fails $bands [expr {($b + $prev) / 2.0}] $lo $hi $omin]
        if {[llength $fm]} { return [list $prev $fm] }
        set fb [k_fails $bands $b $lo $hi $omin]
        if {[llength $fb]} { return [list $b $fb] }
        set prev $b
    }
    set fm [k_fails $bands [expr {$prev * $beyond}] $lo $hi $omin]
    if {[llength $fm]} { return [list $prev $fm] }
    return [list $none nothing]
}

# The vco bench's folder of one corner in a signoff out folder: spec/vco/CORNER or
# spec/vco/CORNER_... (signoff sim --at names it so), exactly one.
proc margins::vco_dir {out c} {
    set found {}
    foreach d [glob -nocomplain -type d [file join $out spec vco *]] {
        set t [file tail $d]
        if {$t eq $c || [string match "${c}_*" $t]} { lappend found $d }
    }
    if {[llength $found] != 1} { fail "[llength $found] folders of the vco bench at $c under $out/spec/vco (one expected)" }
    return [lindex $found 0]
}

# Headroom of one side: a dict CORNER -> {k_range dict} or {none REASON}.
proc margins::headroom_side {kind dir side rows corners lo hi omin} {
    set vrows [lmap r $rows {expr {[dict get $r bench] eq "vco" ? $r : [continue]}}]
    set out [dict create]
    foreach c $corners {
        # the vco rows must have a value at this corner (a run that signoff voided is not read)
        set why ""
        foreach r $vrows {
            set d [dict get $side [dict get $r name]]
            if {[lsearch -index 0 -exact [dict get $d values] $c] < 0} {
                set m [dict get $d missing]
                set i [lsearch -index 0 -exact $m $c]
                if {$i < 0} { set i 0 }
                set why "the vco bench gave [dict get $r name] no value: [lindex $m $i 1]"
                break
            }
        }
        if {![llength $vrows]} { set why "no row of the vco bench" }
        if {$why ne ""} { dict set out $c [dict create none $why]; continue }
        set base [expr {$kind eq "ci" ? $dir : [file join $dir vco_$c]}]
        set vdir [vco_dir $base $c]
        set bands [read_bands $vdir]
        # the band table must be the one behind the figures: at k = 1 it gives the vco rows' values
        set fig [measure::band_figures $bands $lo $hi]
        foreach r $vrows {
            set v [lindex [lsearch -inline -index 0 -exact [dict get $side [dict get $r name] values] $c] 1]
            switch -- [dict get $r fig] {
                f_low_ghz   { set mine [dict get $fig f_low];  set tol [expr {1e-3 * abs($v)}] }
                f_high_ghz  { set mine [dict get $fig f_high]; set tol [expr {1e-3 * abs($v)}] }
                overlap_pct { set mine [dict get $fig overlap_pct]; set tol 0.05 }
                default continue
            }
            if {abs($mine - $v) > $tol} {
                fail "$vdir: its band table gives [dict get $r fig] [format %.6g $mine] at $c, the run's values.csv $v: not the table behind the figures"
            }
        }
        dict set out $c [k_range $bands $lo $hi $omin]
    }
    return $out
}

proc margins::k_text {h end} {
    if {[dict exists $h none]} { return [cell "no value: [dict get $h none]"] }
    if {![dict get $h ok]} { return "none: fails at k = 1 ([join [dict get $h fails1] {, }])" }
    set k [dict get $h $end]
    set by [dict get $h ${end}_by]
    if {$k == 0 || $k == Inf} { return "unbounded" }
    return [format "%.3f (set by %s)" $k [join $by ", "]]
}

# The worst over the corners: the greatest least k, the least greatest k.
proc margins::k_worst {hs end} {
    set best {}; set bc {}; set lack {}; set bad {}
    dict for {c h} $hs {
        if {[dict exists $h none]} { lappend lack $c; continue }
        if {![dict get $h ok]} { lappend bad $c; continue }
        set k [dict get $h $end]
        if {$best eq {} || ($end eq "kmin" && $k > $best) || ($end eq "kmax" && $k < $best)} { set best $k; set bc $c }
    }
    if {[llength $bad]} {
        set s "none: fails at k = 1 at [join $bad {, }]"
    } elseif {$best eq {}} {
        return "no value"
    } else {
        set s [format "%.3f at %s" $best $bc]
    }
    if {[llength $lack]} { append s " (no value at [join $lack {, }])" }
    return $s
}

# ---------------------------------------------------------------------------------------------
# The cost table of the margins run: a row for each folder BENCH_CORNER, from its command.log's
# cpu_min, sim_ns and devices; a run that printed no cpu_min gets its ngspice runs' *.cpu files as
# a lower bound.
proc margins::cost {dir jobs} {
    set out {}
    lappend out "| bench | corner | devices | simulated ns | CPU minutes |"
    lappend out "|---|---|---|---|---|"
    set total 0.0; set atleast 0
    foreach j $jobs {
        lassign $j b c
        set f [file join $dir ${b}_$c]
        if {![file isdirectory $f]} { lappend out "| $b | $c | - | - | not run |"; set atleast 1; continue }
        set cdirs [glob -nocomplain -type d [file join $f spec $b *]]
        set fig [dict create]
        set cpu 0.0; set ncpu 0
        foreach cd $cdirs {
            set logf [file join $cd command.log]
            if {[file exists $logf]} {
                foreach line [split [slurp $logf] \n] {
                    if {[regexp {^(cpu_min|sim_ns|devices) = (\S+)$} $line -> k v] && [string is double -strict $v]} { dict set fig $k $v }
                }
            }
            foreach cf [glob -nocomplain -type f [file join $cd *.cpu]] {
                set bench::cpu_s 0.0
                bench::add_cpu $cf
                set cpu [expr {$cpu + $bench::cpu_s / 60.0}]
                incr ncpu
            }
        }
        if {[dict exists $fig cpu_min]} {
            set m [dict get $fig cpu_min]
            set dv [expr {[dict exists $fig devices] ? int([dict get $fig devices]) : "-"}]
            set sn [expr {[dict exists $fig sim_ns] ? [format %.1f [dict get $fig sim_ns]] : "-"}]
            lappend out [format "| %s | %s | %s | %s | %.1f |" $b $c $dv $sn $m]
        } elseif {$ncpu} {
            set m $cpu; set atleast 1
            lappend out [format "| %s | %s | - | - | at least %.1f (no cpu_min printed: its finished ngspice runs) |" $b $c $m]
        } else {
            set m 0.0; set atleast 1
            lappend out "| $b | $c | - | - | not recorded (no cpu_min, no ngspice run finished) |"
        }
        set total [expr {$total + $m}]
    }
    lappend out [format "| all | | | | %s%.1f |" [expr {$atleast ? "at least " : ""}] $total]
    return $out
}

# ---------------------------------------------------------------------------------------------
proc margins::stamp {p} { clock format [file mtime $p] -format "%Y-%m-%d %H:%M UTC" -gmt 1 }

proc margins::main {argv} {
    variable root
    array set opt [list -ci build/signoff/guphi -margins build/margins -out docs/margins.md -cost {} \
                       -cwire 3e-16 -commit {} -allow-missing 0 -limits signoff/guphi.limits.toml \
                       -config signoff/guphi.toml]
    set listjobs 0
    if {[set i [lsearch -exact $argv -jobs]] >= 0} { set listjobs 1; set argv [lreplace $argv $i $i] }
    if {[llength $argv] % 2} { fail "usage: tclsh tools/margins.tcl -jobs | ?-ci DIR? ?-margins DIR? ?-out FILE? ?-cost FILE? ?-cwire F? ?-commit REV? ?-allow-missing 1? ?-limits TOML? ?-config TOML?" }
    foreach {k v} $argv {
        if {![info exists opt($k)]} { fail "unknown option $k" }
        set opt($k) $v
    }
    if {$listjobs} {
        lassign [read_limits [file join $root $opt(-limits)]] rows corners
        foreach j [jobs [read_benches [file join $root $opt(-config)]] $corners] { puts [join $j " "] }
        return
    }
    if {![string is double -strict $opt(-cwire)]} { fail "-cwire is not a number: $opt(-cwire)" }
    if {$opt(-cost) eq ""} { set opt(-cost) [file join $opt(-margins) cost.md] }
    if {$opt(-commit) eq ""} {
        if {[catch {exec git -C $root rev-parse --short HEAD} opt(-commit)]} { fail "git rev-parse failed: $opt(-commit)" }
    }
    set abs {}
    foreach k {-ci -margins -out -cost -limits -config} {
        set p $opt($k)
        dict set abs $k [expr {$p eq "none" || [file pathtype $p] eq "absolute" ? $p : [file join $root $p]}]
    }
    lassign [read_limits [dict get $abs -limits]] rows corners
    set benches [read_benches [dict get $abs -config]]
    set jobs [jobs $benches $corners]
    set ci [ci_side [dict get $abs -ci] $rows]
    lassign [wire_side [dict get $abs -margins] $rows $benches $opt(-cwire) $opt(-allow-missing)] wire notrun

    # the three bounds of the range headroom, from the rows of the vco bench
    set lo {}; set hi {}; set omin {}
    foreach r $rows {
        switch -- [dict get $r figure] {
            vco.f_low_ghz  { if {[dict exists $r max]} { set lo [dict get $r max] } }
            vco.f_high_ghz { if {[dict exists $r min]} { set hi [dict get $r min] } }
            vco.overlap_pct { if {[dict exists $r min]} { set omin [dict get $r min] } }
        }
    }
    if {$lo eq {} || $hi eq {} || $omin eq {}} { fail "the limits file lacks vco.f_low_ghz (max), vco.f_high_ghz (min) or vco.overlap_pct (min)" }
    set vcorners [lsort -unique [concat {*}[lmap r $rows {expr {[dict get $r bench] eq "vco" ? [dict get $r corners] : [continue]}}]]]
    set vcorners [lmap c $corners {expr {$c in $vcorners ? $c : [continue]}}]
    set hci [expr {$opt(-ci) eq "none" ? [dict create] : [headroom_side ci [dict get $abs -ci] $ci $rows $vcorners $lo $hi $omin]}]
    if {$opt(-ci) eq "none"} { foreach c $vcorners { dict set hci $c [dict create none "no CI run folder was given"] } }
    set hw [dict create]
    if {![dict exists $benches vco]} {
        foreach c $vcorners { dict set hw $c [dict create none "bench not built: no \[\[bench\]\] vco"] }
    } else {
        foreach c $vcorners {
            if {![file isdirectory [file join [dict get $abs -margins] vco_$c]]} {
                dict set hw $c [dict create none "not run"]
            } else {
                dict set hw $c [dict get [headroom_side wire [dict get $abs -margins] $wire $rows [list $c] $lo $hi $omin] $c]
            }
        }
    }

    # the header
    set today [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    if {$opt(-ci) eq "none"} {
        set ciline "no CI run folder (the 0.15 fF columns are empty)"
    } else {
        set rep [read_report [file join [dict get $abs -ci] report.json]]
        set ciline "the CI run (`signoff run signoff/guphi.toml`, `bash .ci/run`; its report.json of [stamp [file join [dict get $abs -ci] report.json]], SIGNOFF [dict get $rep verdict])"
    }
    set ran [lmap j $jobs {
        set f [file join [dict get $abs -margins] [join $j _] spec values.csv]
        expr {[file exists $f] ? [file mtime $f] : [continue]}
    }]
    set when [expr {[llength $ran] ? " from [clock format [tcl::mathfunc::min {*}$ran] -format {%Y-%m-%d %H:%M} -gmt 1] to [clock format [tcl::mathfunc::max {*}$ran] -format {%H:%M UTC} -gmt 1]" : ""}]
    set L {}
    lappend L "# Margins with the wire load doubled"
    lappend L ""
    lappend L "Generated by \`tools/margins.tcl\` on $today, commit $opt(-commit) (edit the script, not this file). 0.15 fF: $ciline. 0.30 fF: the margins run (\`make margins\`: \`signoff sim signoff/guphi.toml BENCH --corner CORNER --at cwire=$opt(-cwire) --out build/margins/BENCH_CORNER\` for each bench and corner, [llength $ran] of [llength $jobs] runs$when)."
    if {[llength $notrun] || $opt(-ci) eq "none"} {
        lappend L ""
        set s "**A placeholder, not the margins report:**"
        if {$opt(-ci) eq "none"} { append s " no CI run folder was given;" }
        if {[llength $notrun]} { append s " [llength $notrun] of the margins run's [llength $jobs] folders are not there (not run: [join [lmap f $notrun {file tail $f}] {, }]), and their rows read \"not run\";" }
        append s " \`make margins\` writes the whole report."
        lappend L $s
    }
    lappend L ""
    lappend L "Each row of the specification's limits (signoff/guphi.limits.toml), on the schematic: first with the corners' own wire load, \`cwire\` = 0.15 fF on every local net of every leaf cell, then with it doubled (0.30 fF), which stands for a layout's first effect, more wire on every net, while nothing analog is drawn. Worst: the figure of least margin over the row's corners, and that corner."
    lappend L ""
    lappend L "Margin, positive inside the limit: for a max limit L, (L - figure) / |L| x 100 %; for a min limit, (figure - L) / |L| x 100 %; for a limit of 0 (failures, violations, slack), the distance L - figure (max) or figure - L (min) in the row's unit. A margin under 10 % is marked **under 10 %**, a negative one **missed**. A stretch row gates nothing. \"no value\" gives the reason that the run folder states: signoff's text for a run it voided, a bench not built."
    lappend L ""
    lappend L "<!-- margins:begin -->"
    lappend L "| row | figure | limit | unit | 0.15 fF worst | 0.15 fF where | 0.15 fF margin | 0.30 fF worst | 0.30 fF where | 0.30 fF margin |"
    lappend L "|---|---|---|---|---|---|---|---|---|---|"
    set nmissed 0; set nlow 0
    foreach r $rows {
        if {[dict exists $r max]} { set lim "at most [dict get $r max]" } else { set lim "at least [dict get $r min]" }
        if {[dict get $r stretch]} { append lim " (stretch)" }
        set a [side_cells $r $ci]
        set b [side_cells $r $wire]
        if {[string match "*missed*" [lindex $b 2]]} { incr nmissed }
        if {[string match "*under 10 %*" [lindex $b 2]]} { incr nlow }
        lappend L "| [dict get $r name] | [dict get $r figure] | $lim | [dict get $r unit] | [join $a { | }] | [join $b { | }] |"
    }
    lappend L "<!-- margins:end -->"
    lappend L ""
    lappend L "## Range headroom"
    lappend L ""
    lappend L "Scale every band's frequencies by k, as if the ring ran k times as fast as its schematic. The tuning holds at k when k f_low <= $lo GHz, k f_high >= $hi GHz and the least overlap of adjacent bands of which either then reaches into $lo-$hi GHz is at least $omin % (the vco bench's overlap: (f_hi of the slower band - f_lo of the faster) / min(span of either) x 100; the bounds are the limits of vco_low, vco_high and band_overlap). A pair's overlap does not change with k; which pairs count does. Least k and greatest k: the ends of the interval of k around 1 over which it holds throughout, found exactly from the breakpoints $lo/fmax, $hi/fmin, $lo/fmin and $hi/fmax of every band; \"set by\" names what fails beyond that end. The bands: each corner's vco_tuning.csv of the vco bench, each band's least and greatest frequency over the control window (vco_bands.csv, the window's two ends, where there is no vco_tuning.csv), read only where signoff gave the vco rows a value at that corner. An extracted ring runs at 0.45 to 0.8 of its bare schematic: a least k above 0.45 says that the bands would not absorb the slowest of that."
    lappend L ""
    lappend L "<!-- headroom:begin -->"
    lappend L "| corner | 0.15 fF least k | 0.15 fF greatest k | 0.30 fF least k | 0.30 fF greatest k |"
    lappend L "|---|---|---|---|---|"
    foreach c $vcorners {
        lappend L "| $c | [k_text [dict get $hci $c] kmin] | [k_text [dict get $hci $c] kmax] | [k_text [dict get $hw $c] kmin] | [k_text [dict get $hw $c] kmax] |"
    }
    lappend L "| every corner | [k_worst $hci kmin] | [k_worst $hci kmax] | [k_worst $hw kmin] | [k_worst $hw kmax] |"
    lappend L "<!-- headroom:end -->"
    file mkdir [file dirname [dict get $abs -out]]
    set f [open [dict get $abs -out] w]; puts $f [join $L \n]; close $f

    set cost [cost [dict get $abs -margins] $jobs]
    set head "CPU time of the margins run (`make margins`, cwire = $opt(-cwire) F): each bench's ngspice runs at each corner (its cpu_min, from bash's `times`), the simulated time of the runs that reached their end, and the transistors in its largest deck, as the benches print them."
    file mkdir [file dirname [dict get $abs -cost]]
    set f [open [dict get $abs -cost] w]; puts $f "$head\n\n[join $cost \n]"; close $f
    puts [join $cost \n]
    puts "margins: wrote $opt(-out) ([llength $rows] rows; with the wire doubled $nmissed missed, $nlow under 10 %[expr {[llength $notrun] ? ", [llength $notrun] runs missing" : ""}]) and $opt(-cost)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {margins::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
