# merge.test: tests of lib/merge.tcl, the merge of identical parallel legs (tcltest).
# Run: tclsh tests/all.tcl (or tclsh tests/merge.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
if {[temporaryDirectory] eq [pwd] || [temporaryDirectory] eq $::here} {
    file mkdir [file join $::root build test-merge]
    configure -tmpdir [file join $::root build test-merge]
}
source [file join $::root lib bench.tcl]
source [file join $::root lib merge.tcl]

# the element lines of subcircuit CELL in TEXT
proc ::body_of {text cell} {
    set out {}; set in 0
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt $cell\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} break
        if {$in} { lappend out $l }
    }
    return $out
}

# four identical legs: a series stack a-b with a private node and its wire capacitor
set ::four {* a cell of four legs
.subckt inv4 in out vdd vss
Np0a out in p0 vdd pmos_slvt l=20n nfin=6
Np0b p0 in vdd vdd pmos_slvt l=20n nfin=6
Np1a out in p1 vdd pmos_slvt l=20n nfin=6
Np1b p1 in vdd vdd pmos_slvt l=20n nfin=6
Np2a out in p2 vdd pmos_slvt l=20n nfin=6
Np2b p2 in vdd vdd pmos_slvt l=20n nfin=6
Np3a out in p3 vdd pmos_slvt l=20n nfin=6
Np3b p3 in vdd vdd pmos_slvt l=20n nfin=6
Cw1 p0 vss {cwire} m=1
Cw2 p1 vss {cwire} m=1
Cw3 p2 vss {cwire} m=1
Cw4 p3 vss {cwire} m=1
Cw5 out vss {cwire} m=1
.ends
}

test merge-1 {four identical legs become one with m=4 and the private capacitor four times over} -body {
    lassign [merge::text $::four] t notes
    list [body_of $t inv4] $notes
} -result [list {{Np0a out in p0 vdd pmos_slvt l=20n nfin=6 m=4} {Np0b p0 in vdd vdd pmos_slvt l=20n nfin=6 m=4} {Cw1 p0 vss {cwire} m=4} {Cw5 out vss {cwire} m=1}} {{inv4: 4 legs of Np0a,Np0b,Cw1 as one}}]

test merge-2 {legs that differ in one net, the model or nfin are not merged} -body {
    set r {}
    foreach {from to} {{Np2a out in p2 vdd} {Np2a out vss p2 vdd}
                       {Np2b p2 in vdd vdd pmos_slvt} {Np2b p2 in vdd vdd pmos_lvt}
                       {Np2b p2 in vdd vdd pmos_slvt l=20n nfin=6} {Np2b p2 in vdd vdd pmos_slvt l=20n nfin=4}} {
        lassign [merge::text [string map [list $from $to] $::four]] t notes
        set ms [lmap l [body_of $t inv4] { expr {[regexp {m=(\d+)} $l -> m] ? $m : 1} }]
        lappend r [llength [body_of $t inv4]] [lsort -unique $ms]
    }
    set r
} -result {7 {1 3} 7 {1 3} 7 {1 3}}

test merge-3 {a private node that drives a gate keeps its legs as drawn} -body {
    set txt [string map {{Cw5 out vss} {Ng p1 p1 vss vss nmos_slvt l=20n nfin=1
Cw5 out vss}} $::four]
    lassign [merge::text $txt] t notes
    # p1 is a gate: legs 0, 2, 3 merge (m=3), leg 1's two devices stay, the gate device stays
    list [llength [body_of $t inv4]] [lsort -unique [lmap l [body_of $t inv4] { expr {[regexp {m=(\d+)} $l -> m] ? $m : 1} }]] $notes
} -result {8 {1 3} {{inv4: 3 legs of Np0a,Np0b,Cw1 as one}}}

test merge-4 {a port, a bulk or a third drain on the private node keeps the legs apart} -body {
    set r {}
    foreach txt [list [string map {{inv4 in out vdd vss} {inv4 in out vdd vss p0 p1 p2 p3}} $::four] \
                      [string map {{Cw5 out vss {cwire} m=1} {Nb out in vdd p0 pmos_slvt l=20n nfin=1
Nc out in vdd p1 pmos_slvt l=20n nfin=1
Nd out in vdd p2 pmos_slvt l=20n nfin=1
Ne out in vdd p3 pmos_slvt l=20n nfin=1}} $::four] \
                      [string map {{Cw5 out vss {cwire} m=1} {Nb out in p0 vdd pmos_slvt l=20n nfin=1
Nc out in p1 vdd pmos_slvt l=20n nfin=1
Nd out in p2 vdd pmos_slvt l=20n nfin=1
Ne out in p3 vdd pmos_slvt l=20n nfin=1}} $::four]] {
        lassign [merge::text $txt] t notes
        # no two legs alike: each private node is a net of its own
        lappend r [llength [lsearch -all -regexp [body_of $t inv4] {m=4}]]
    }
    set r
} -result {0 0 0}

test merge-5 {parallel devices with all four nets equal merge; an m already there is multiplied; continuations join} -body {
    set txt {.subckt buf in out vdd vss
Na0p mid in vdd vdd pmos_slvt l=20n nfin=1 m=2
Na1p mid in vdd vdd pmos_slvt l=20n nfin=1 m=2
Na2p mid in vdd vdd pmos_slvt l=20n
+ nfin=1 m=2
Nb0p out mid vdd vdd pmos_slvt l=20n nfin=2
R1 out x {3k*rscale} m=1
R2 out x {3k*rscale} m=1
.ends buf}
    lassign [merge::text $txt] t notes
    list [body_of $t buf] $notes
} -result {{{Na0p mid in vdd vdd pmos_slvt l=20n nfin=1 m=6} {Nb0p out mid vdd vdd pmos_slvt l=20n nfin=2} {R1 out x {3k*rscale} m=1} {R2 out x {3k*rscale} m=1}} {{buf: 3 legs of Na0p as one}}}

test merge-6 {a leg with a resistor: m on it (its resistance over K); an m given as an expression} -body {
    set txt {.subckt rl a b vss
Na0 a a x0 vss nmos_slvt l=20n nfin=1 m={k1}
R0 x0 b 1k
Na1 a a x1 vss nmos_slvt l=20n nfin=1 m={k1}
R1 x1 b 1k
Nc0 x0 b vss vss nmos_slvt l=20n nfin=1
Nc1 x1 b vss vss nmos_slvt l=20n nfin=1
.ends rl}
    lassign [merge::text $txt] t notes
    list [body_of $t rl] $notes
} -result {{{Na0 a a x0 vss nmos_slvt l=20n nfin=1 m={(k1)*2}} {R0 x0 b 1k m=2} {Nc0 x0 b vss vss nmos_slvt l=20n nfin=1 m=2}} {{rl: 2 legs of Na0,R0,Nc0 as one}}}

test merge-7 {a garbled line fails} -body {
    set r {}
    set bads [list {Np0a out in p0 pmos_slvt l=20n nfin=6} {Np0a out in p0 vdd pmos_slvt l=20n nfin} \
                  {Cw1 p0 vss} "Np0a out in p0 vdd pmos_slvt l=\{20n nfin=6" {Cw1 p0 vss m=1}]
    foreach bad $bads {
        set txt [string map [list [lindex [split $bad] 0] XX] $::four]
        set txt [regsub -line "^XX.*$" $txt $bad]
        lappend r [catch {merge::text $txt} msg] [string match "merge: *" $msg]
    }
    lappend r [catch {merge::text ".subckt a x y\nN1 x y 0 0 nmos_slvt l=20n nfin=1\n"} msg] [string match "*no .ends*" $msg]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test merge-8 {lines outside subcircuits and subcircuits without legs pass through unchanged} -body {
    set txt "* head\n.param x=1\n.subckt s a b\nC1 a b 1f\nXu a b other\n.ends s\n.end"
    lassign [merge::text $txt] t notes
    list [expr {$t eq $txt}] $notes
} -result {1 {}}

test merge-9 {merge::copy writes a header naming its generator} -body {
    set in [file join [temporaryDirectory] four.spice]
    set out [file join [temporaryDirectory] four_m.spice]
    set fh [open $in w]; puts $fh $::four; close $fh
    set notes [merge::copy $in $out]
    set fh [open $out r]; set t [read $fh]; close $fh
    list [string match "*written by lib/merge.tcl*" [lindex [split $t \n] 0]] [llength [body_of $t inv4]] $notes
} -cleanup { file delete -force $in $out } -result {1 4 {{inv4: 4 legs of Np0a,Np0b,Cw1 as one}}}

test merge-10 {merge::use: the merged copy becomes the cells file of bench::deck_head; MERGE_LEGS = 0 leaves SIGNOFF_NETLIST} -body {
    set d [file join [temporaryDirectory] use]
    file mkdir $d
    set in [file join $d cells.spice]
    set fh [open $in w]; puts $fh $::four; close $fh
    set saved [array get ::env]
    set ::env(SIGNOFF_NETLIST) $in
    set ::env(SIGNOFF_HEADER) [file join $d header.spice]
    set r {}
    set bench::cells {}
    set p [merge::use $d]
    lappend r [expr {$p eq [file join $d cells_merged.spice]}] [file exists $p] \
        [expr {[lindex [split [bench::deck_head t {}] \n] 2] eq ".include $p"}]
    set bench::cells {}
    set ::env(MERGE_LEGS) 0
    lappend r [merge::use $d] [expr {[lindex [split [bench::deck_head t {}] \n] 2] eq ".include $in"}]
} -cleanup {
    unset -nocomplain ::env(MERGE_LEGS) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_HEADER)
    array set ::env $saved
    set bench::cells {}
    file delete -force [file join [temporaryDirectory] use]
} -output {*} -match glob -result {1 1 1 {} 1}

test merge-11 {merge::tree_times: a cell and the one below it twice over, each copy once; m multiplied, C and R by m} -body {
    set defs [dict create \
        top {{a b vss} {{N1 a b vss vss nmos_slvt l=20n nfin=2} {C1 a vss {cwire}} {X1 a b vss sub} {X2 b a vss sub}}} \
        sub {{p q vss} {{N2 p q vss vss pmos_slvt l=20n nfin=1 m=3} {R1 p q 1k}}}]
    unset -nocomplain o2
    set got [merge::tree_times $defs top 2 o2]
    list $got [lsort [dict keys $o2]] [dict get $o2 top_x2] [dict get $o2 sub_x2]
} -result {top_x2 {sub_x2 top_x2} {{a b vss} {{N1 a b vss vss nmos_slvt l=20n nfin=2 m=2} {C1 a vss {cwire} m=2} {X1 a b vss sub_x2} {X2 b a vss sub_x2}}} {{p q vss} {{N2 p q vss vss pmos_slvt l=20n nfin=1 m=6} {R1 p q 1k m=2}}}}

test merge-12 {merge::tree_times: three times over is not twice over; a missing cell or a source in a body fails} -body {
    set defs [dict create s {{a} {{N1 a a 0 0 nmos_slvt l=20n nfin=1 m=2}}}]
    unset -nocomplain o3 o
    set r [list [merge::tree_times $defs s 3 o3] [lindex [dict get $o3 s_x3] 1]]
    lappend r [catch {merge::tree_times [dict create t {{a} {{X1 a nothere}}}] t 2 o} msg] [string match "merge: no subcircuit nothere*" $msg]
    lappend r [catch {merge::tree_times [dict create t {{a} {{V1 a 0 1}}}] t 2 o} msg] [string match "merge: a line*" $msg]
} -result {s_x3 {{N1 a a 0 0 nmos_slvt l=20n nfin=1 m=6}} 1 1 1 1}

cleanupTests
