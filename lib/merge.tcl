# merge.tcl: the exact merge of identical parallel legs inside subcircuits (Tcl 8.6), for the
# nominal benches (no per-device mismatch: with mismatch no two legs are identical).
#
# A transient's cost goes with the count of devices it evaluates; a leaf cell that draws one wide
# device as K identical legs (ring_stage's fast inverter as 4 series-stacked legs, phase_buf's 7
# parallel devices) costs K times one leg. K identical circuits between the same nets, each in the
# same state, carry the same currents at every instant, so one of them with every element K times
# over is the same circuit seen from those nets: a MOS with m = K (an m on a subcircuit instance
# does not reach OSDI devices, so m goes on each device line), a capacitor with m = K (K times its
# capacitance), a resistor with m = K (its resistance over K). The wire capacitor on a leg's private
# node becomes K times its value with it.
#
# The rule, in each subcircuit:
# - a node is leg-internal when it is not a port, not a global node (0, gnd, .global), touched by no
#   MOS gate or bulk and by no element other than MOS, capacitor and resistor, and touched by
#   exactly two MOS source/drain terminals of two different devices (a series node of a stack);
#   capacitors and resistors on it are any number. A gate on it keeps it a port of its own (a
#   latch's state): such a node is never internal, and the devices around it stay as drawn;
# - a leg is a connected set of MOS, capacitors and resistors joined through leg-internal nodes; a
#   MOS with none is a leg of its own; a capacitor or resistor with none is left as it stands;
# - two legs merge when their signatures are identical: each element's kind, model, parameters
#   (as written) and nets, the leg-internal nodes renamed in order of first appearance. The first
#   leg in the netlist is kept with every element's m times K (an m already there is multiplied);
#   the others are dropped, and their private nodes with them.
# Exact in the circuit equations: the legs' private nodes start alike (from rest, or from one
# operating point, as the equations are symmetric) and the kept leg's nodes follow the same
# trajectory; merged and unmerged decks still differ by the step control's own scatter (its
# truncation test sees K times the charge in one element). Each bench that uses it says in its
# header how the merge was checked.
#
#   merge::text TEXT        -> {merged-text notes}: TEXT a SPICE file of subcircuits; notes one line
#                              a merged group ("cell: K legs of A,B,C as one")
#   merge::copy IN OUT      -> notes: writes OUT from IN, a header line naming this file
#   merge::cells DIR        -> {path notes}: SIGNOFF_NETLIST merged into DIR/cells_merged.spice
#   merge::tree_times DEFS NAME K OUTV -> NAME_xK: a subcircuit and those below it K times over (two
#                              identical instances in one state as one)
#
# A line inside a subcircuit that it cannot read (a MOS line with fewer than four nets and a model,
# a parameter without `=`, unbalanced braces, a capacitor or resistor without a value, a nested
# .subckt, a missing .ends) is an error.

namespace eval merge {}

# The tokens of a SPICE line, a {...} expression one token (with any spaces inside it).
proc merge::tokens {line} {
    set out {}
    set cur {}
    set depth 0
    foreach ch [split $line {}] {
        if {$ch eq "\{"} { incr depth }
        if {$ch eq "\}"} {
            incr depth -1
            if {$depth < 0} { error "merge: unbalanced braces in `$line`" }
        }
        if {$depth == 0 && [string is space $ch]} {
            if {$cur ne {}} { lappend out $cur; set cur {} }
        } else {
            append cur $ch
        }
    }
    if {$depth != 0} { error "merge: unbalanced braces in `$line`" }
    if {$cur ne {}} { lappend out $cur }
    return $out
}

# Parameters key=value (a list of tokens) -> a list {key value ...}, keys lower case. LINE for the
# error.
proc merge::params {toks line} {
    set out {}
    foreach t $toks {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $t -> k v]} {
            error "merge: a parameter without `=` in `$line`"
        }
        lappend out [string tolower $k] $v
    }
    return $out
}

# One element line of a subcircuit -> a dict: kind (n, c, r, x or other), name, nodes (lower case),
# sd (for n: the indices of d and s in nodes), model, params, toks.
proc merge::element {line} {
    set toks [merge::tokens $line]
    set name [lindex $toks 0]
    set kind [string tolower [string index $name 0]]
    set e [dict create name $name toks $toks line $line]
    switch -- $kind {
        n {
            if {[llength $toks] < 6 || [string first = [join [lrange $toks 0 5] { }]] >= 0} {
                error "merge: a MOS line without drain, gate, source, bulk and model: `$line`"
            }
            dict set e kind n
            dict set e nodes [string tolower [lrange $toks 1 4]]
            dict set e model [string tolower [lindex $toks 5]]
            dict set e params [merge::params [lrange $toks 6 end] $line]
        }
        c - r {
            if {[llength $toks] < 4 || [string first = [join [lrange $toks 0 3] { }]] >= 0} {
                error "merge: a [expr {$kind eq {c} ? {capacitor} : {resistor}}] line without two nets and a value: `$line`"
            }
            dict set e kind $kind
            dict set e nodes [string tolower [lrange $toks 1 2]]
            dict set e model [lindex $toks 3]
            dict set e params [merge::params [lrange $toks 4 end] $line]
        }
        x {
            set n {}
            foreach t [lrange $toks 1 end] {
                if {[string first = $t] >= 0 || [string tolower $t] eq "params:"} break
                lappend n $t
            }
            dict set e kind x
            dict set e nodes [string tolower [lrange $n 0 end-1]]
        }
        default {
            # any other element: every token after its name may be a net (the safe side: each one
            # is kept out of every leg)
            dict set e kind other
            dict set e nodes [string tolower [lrange $toks 1 end]]
        }
    }
    return $e
}

# The element's line with its m times K.
proc merge::times_m {e k} {
    set toks [dict get $e toks]
    set fixed [lrange $toks 0 [expr {[dict get $e kind] eq "n" ? 5 : 3}]]
    set rest {}
    set found 0
    foreach t [lrange $toks [llength $fixed] end] {
        if {[regexp {^([mM])=(.+)$} $t -> key v]} {
            set found 1
            set v0 [string trim $v {{}}]
            if {[string is double -strict $v0]} {
                set nv [expr {$v0 * $k}]
                if {$nv == round($nv)} { set nv [expr {entier(round($nv))}] }
                set t "m=$nv"
            } else {
                set t "m={($v0)*$k}"
            }
        }
        lappend rest $t
    }
    if {!$found} { lappend rest "m=$k" }
    return [join [concat $fixed $rest] " "]
}

# A subcircuit and every one below it, K times over (K identical copies of it on the same nets, all
# in one state): NAME_xK, whose MOS, capacitor and resistor lines are times_m's and whose instances
# are of the cells below it, each K times over in turn. defs: a dict {cell {ports body}} (body: the
# element lines); the copies go into the caller's variable OUTV (a dict {copy {ports body}}), each
# once. Returns the copy's name. A cell that defs lacks, or any line but a MOS, capacitor, resistor
# or subcircuit instance, is an error.
proc merge::tree_times {defs name k outv} {
    upvar 1 $outv out
    if {![info exists out]} { set out [dict create] }
    set cp "${name}_x$k"
    if {[dict exists $out $cp]} { return $cp }
    if {![dict exists $defs $name]} { error "merge: no subcircuit $name to copy $k times over" }
    lassign [dict get $defs $name] ports body
    set nb {}
    foreach l $body {
        set e [merge::element $l]
        switch -- [dict get $e kind] {
            n - c - r { lappend nb [merge::times_m $e $k] }
            x {
                set tok [dict get $e toks]
                set i [expr {[llength [dict get $e nodes]] + 1}]
                set sub [merge::tree_times $defs [lindex $tok $i] $k out]
                lappend nb [join [lreplace $tok $i $i $sub] " "]
            }
            default { error "merge: a line that a copy K times over can't hold: `$l`" }
        }
    }
    dict set out $cp [list $ports $nb]
    return $cp
}

# A subcircuit's body (its element lines, comments and continuations already taken out), its ports
# and the global nodes -> {body notes}.
proc merge::body {cell ports body globals} {
    set els {}
    set dots {}
    set i 0
    foreach l $body {
        if {[string index $l 0] eq "."} {
            if {[regexp -nocase {^\.subckt\s} $l]} { error "merge: a .subckt inside $cell" }
            lappend els [dict create kind dot line $l nodes {}]
        } else {
            lappend els [merge::element $l]
        }
    }
    # the nodes' uses
    set outside [dict create]
    foreach p [concat $ports $globals {0 gnd}] { dict set outside [string tolower $p] 1 }
    set sd [dict create]
    set block [dict create]
    set idx 0
    foreach e $els {
        set nodes [dict get $e nodes]
        switch -- [dict get $e kind] {
            n {
                lassign $nodes d g s b
                dict set block $g 1
                dict set block $b 1
                dict lappend sd $d $idx
                dict lappend sd $s $idx
            }
            c - r - dot {}
            default { foreach n $nodes { dict set block $n 1 } }
        }
        incr idx
    }
    set internal [dict create]
    dict for {n users} $sd {
        if {[dict exists $outside $n] || [dict exists $block $n]} continue
        if {[llength $users] == 2 && [lindex $users 0] != [lindex $users 1]} { dict set internal $n 1 }
    }
    # legs: union of elements through internal nodes
    set parent {}
    for {set j 0} {$j < [llength $els]} {incr j} { lappend parent $j }
    set owner [dict create]
    set idx 0
    foreach e $els {
        if {[dict get $e kind] in {n c r}} {
            foreach n [dict get $e nodes] {
                if {![dict exists $internal $n]} continue
                if {[dict exists $owner $n]} {
                    set a [merge::root parent [dict get $owner $n]]
                    set b [merge::root parent $idx]
                    if {$a != $b} { lset parent $b $a }
                } else {
                    dict set owner $n $idx
                }
            }
        }
        incr idx
    }
    set legs [dict create]
    set order {}
    set idx 0
    foreach e $els {
        set kind [dict get $e kind]
        set inleg 0
        if {$kind eq "n"} { set inleg 1 }
        if {$kind in {c r}} {
            foreach n [dict get $e nodes] { if {[dict exists $internal $n]} { set inleg 1 } }
        }
        if {$inleg} {
            set r [merge::root parent $idx]
            if {![dict exists $legs $r]} { lappend order $r }
            dict lappend legs $r $idx
        }
        incr idx
    }
    # signatures
    set groups [dict create]
    set gorder {}
    foreach r $order {
        set sig [merge::signature $els [dict get $legs $r] $internal]
        if {![dict exists $groups $sig]} { lappend gorder $sig }
        dict lappend groups $sig $r
    }
    set drop [dict create]
    set scale [dict create]
    set notes {}
    foreach sig $gorder {
        set rs [dict get $groups $sig]
        set k [llength $rs]
        if {$k < 2} continue
        foreach j [dict get $legs [lindex $rs 0]] { dict set scale $j $k }
        foreach r [lrange $rs 1 end] { foreach j [dict get $legs $r] { dict set drop $j 1 } }
        set names [lmap j [dict get $legs [lindex $rs 0]] { dict get [lindex $els $j] name }]
        lappend notes "$cell: $k legs of [join $names ,] as one"
    }
    set out {}
    set idx 0
    foreach e $els {
        if {[dict exists $drop $idx]} {
        } elseif {[dict exists $scale $idx]} {
            lappend out [merge::times_m $e [dict get $scale $idx]]
        } else {
            lappend out [dict get $e line]
        }
        incr idx
    }
    return [list $out $notes]
}

proc merge::root {pvar j} {
    upvar $pvar parent
    while {[lindex $parent $j] != $j} { set j [lindex $parent $j] }
    return $j
}

# A leg's signature: its elements in a fixed order (each with its leg-internal nodes as `?`, then
# its netlist order), the internal nodes renamed #0, #1, ... in order of first appearance, each
# element {kind model nets params}, a capacitor's or resistor's two nets in sorted order.
proc merge::signature {els members internal} {
    set coarse {}
    foreach j $members {
        set e [lindex $els $j]
        set nodes [lmap n [dict get $e nodes] { expr {[dict exists $internal $n] ? "?" : $n} }]
        lappend coarse [list [list [dict get $e kind] [dict get $e model] $nodes [dict get $e params]] $j]
    }
    set names [dict create]
    set sig {}
    foreach item [lsort -index 0 $coarse] {
        set e [lindex $els [lindex $item 1]]
        set nodes {}
        foreach n [dict get $e nodes] {
            if {[dict exists $internal $n]} {
                if {![dict exists $names $n]} { dict set names $n "#[dict size $names]" }
                lappend nodes [dict get $names $n]
            } else {
                lappend nodes $n
            }
        }
        if {[dict get $e kind] in {c r}} { set nodes [lsort $nodes] }
        lappend sig [list [dict get $e kind] [dict get $e model] $nodes [dict get $e params]]
    }
    return $sig
}

# SPICE text -> {merged-text notes}. Lines outside subcircuits are kept as they are; inside, comment
# lines and inline comments are dropped and continuation lines joined.
proc merge::text {text} {
    set globals {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.global\s+(.*)$} $line -> g]} { lappend globals {*}[string tolower $g] }
    }
    set out {}
    set notes {}
    set in 0
    set body {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {!$in} {
            if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> cell rest]} {
                set in 1
                set head $line
                set ports {}
                foreach t [regexp -all -inline {\S+} $rest] {
                    if {[string first = $t] >= 0 || [string tolower $t] eq "params:"} break
                    lappend ports [string tolower $t]
                }
                set body {}
            } else {
                lappend out $raw
            }
            continue
        }
        if {[regexp {^\*} $line] || $line eq ""} continue
        regsub {\s[$;].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $body]} { error "merge: a continuation line with nothing before it in $cell" }
            lset body end "[lindex $body end] [string trim [string range $line 1 end]]"
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            lassign [merge::body $cell $ports $body $globals] nb nn
            lappend out $head {*}$nb $line
            lappend notes {*}$nn
            set in 0
            continue
        }
        lappend body $line
    }
    if {$in} { error "merge: subcircuit $cell has no .ends" }
    return [list [join $out \n] $notes]
}

# IN (a SPICE file of subcircuits) merged into OUT. Returns the notes.
proc merge::copy {in out} {
    set fh [open $in r]; set text [read $fh]; close $fh
    lassign [merge::text $text] merged notes
    set fh [open $out w]
    puts $fh "* $in with identical parallel legs merged, written by lib/merge.tcl (merge::copy)"
    puts $fh $merged
    close $fh
    return $notes
}

# SIGNOFF_NETLIST merged into DIR/cells_merged.spice -> {path notes}.
proc merge::cells {dir} {
    set out [file join $dir cells_merged.spice]
    set notes [merge::copy [bench::env SIGNOFF_NETLIST] $out]
    return [list $out $notes]
}

# The MOS lines of each subcircuit in TEXT -> a dict {cell count}.
proc merge::counts {text} {
    set out [dict create]
    set cell {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> c]} { set cell $c; dict set out $c 0; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set cell {}; continue }
        if {$cell ne {} && [regexp -nocase {^\s*n} $line]} { dict incr out $cell }
    }
    return $out
}

# A nominal bench's hook (lib/bench.tcl must be sourced): SIGNOFF_NETLIST merged into
# DIR/cells_merged.spice becomes the cells file that bench::deck_head includes (bench::cells), and a
# note gives each merged cell's MOS count before and after. MERGE_LEGS = 0 in the environment (a
# design check; signoff never sets it) leaves the cells unmerged and says so. Returns the merged
# file's path, or {}.
proc merge::use {dir} {
    if {[info exists ::env(MERGE_LEGS)] && $::env(MERGE_LEGS) eq "0"} {
        puts "note: MERGE_LEGS = 0 from the environment: the cells' legs unmerged (a design check, not the bench as specified)"
        return {}
    }
    set in [bench::env SIGNOFF_NETLIST]
    lassign [merge::cells $dir] out notes
    set fh [open $in r]; set a [merge::counts [read $fh]]; close $fh
    set fh [open $out r]; set b [merge::counts [read $fh]]; close $fh
    set changed {}
    dict for {c n} $a {
        if {[dict exists $b $c] && [dict get $b $c] != $n} { lappend changed "$c $n -> [dict get $b $c]" }
    }
    set bench::cells $out
    puts "note: legs merged (lib/merge.tcl, [llength $notes] groups): MOS a cell [expr {[llength $changed] ? [join $changed {, }] : {none merged}}]"
    return $out
}
