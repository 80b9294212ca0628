# bench.test: tests of lib/bench.tcl's CPU accounting (tcltest): bench::add_cpu reads the two lines
# of bash's `times`; bench::children_cpu_s reads this process's ended children from /proc/self/stat.
# Run: tclsh tests/all.tcl (or tclsh tests/bench.test). Temporary files: build/test-bench/ alone, build/test-measure/ under all.tcl.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
if {[temporaryDirectory] eq [pwd] || [temporaryDirectory] eq $::here} {
    file mkdir [file join $::root build test-bench]
    configure -tmpdir [file join $::root build test-bench]
}
source [file join $::root lib bench.tcl]

proc ::write {name text} {
    set p [file join [temporaryDirectory] $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

test add_cpu-1 {user and system of the children, minutes and seconds} -body {
    set bench::cpu_s 0.0
    bench::add_cpu [write a.cpu "0m0.002s 0m0.001s\n2m7.957s 0m0.124s\n"]
    bench::add_cpu [write b.cpu "0m0.000s 0m0.000s\n0m1.500s 1m0.000s\n"]
    format %.3f $bench::cpu_s
} -result [format %.3f [expr {127.957 + 0.124 + 1.5 + 60.0}]]

test add_cpu-2 {a garbled or missing file fails} -body {
    set r {}
    lappend r [catch {bench::add_cpu [write c.cpu "0m0.0s 0m0.0s\n2 minutes\n"]}]
    lappend r [catch {bench::add_cpu [write d.cpu "0m0.0s 0m0.0s\n"]}]
    lappend r [catch {bench::add_cpu [file join [temporaryDirectory] none.cpu]}]
} -result {1 1 1}

test children_cpu-1 {a child that spends CPU time adds it, one that sleeps adds about none} -body {
    set t0 [bench::children_cpu_s]
    exec bash -c {x=0; for i in $(seq 1 200000); do x=$((x+i)); done}
    set t1 [bench::children_cpu_s]
    exec sleep 0.5
    set t2 [bench::children_cpu_s]
    list [expr {$t1 - $t0 > 0.05 && $t1 - $t0 < 20}] [expr {$t2 - $t1 < 0.05}]
} -result {1 1}

testConstraint ngspice [expr {[auto_execok ngspice] ne {}}]

test op_steps-1 {a singular matrix that no stepping gets past fails} -constraints ngspice -body {
    # node b hangs between two capacitors: no DC path, every stepping fails
    set d [file join [temporaryDirectory] opsteps]
    file mkdir $d
    set f [open [file join $d float.sp] w]
    puts $f "* a node with no DC path\nv1 a 0 1\nc1 a b 1p\nc2 b 0 1p\nr1 a 0 1k\n.op\n.control\nrun\nprint v(a)\n.endc\n.end"
    close $f
    list [catch {bench::ngspice_op_steps $d float.sp {^v\(a\)}} msg] [string match "*no stepping got past*" $msg]
} -cleanup { file delete -force [file join [temporaryDirectory] opsteps] } -result {1 1}

foreach f {a.cpu b.cpu c.cpu d.cpu} { file delete [file join [temporaryDirectory] $f] }
test give_way-1 {a bench's process and the processes it starts after run at nice 19} -body {
    # in a child tclsh: its own nice value returned, then that of a shell it starts
    set script [write gw.tcl "source [list [file join $::root lib bench.tcl]]\nputs \[bench::give_way\]\nputs \[string trim \[exec sh -c {ps -o ni= -p \$\$}\]\]\n"]
    exec [info nameofexecutable] $script
} -cleanup {file delete [file join [temporaryDirectory] gw.tcl]} -result "19\n19"

test give_way-2 {a level that renice cannot set fails} -body {
    set script [write gw2.tcl "source [list [file join $::root lib bench.tcl]]\nputs \[bench::give_way 99\]\n"]
    exec [info nameofexecutable] $script
} -cleanup {file delete [file join [temporaryDirectory] gw2.tcl]} -returnCodes error -match glob -result {*not 99*}

cleanupTests
