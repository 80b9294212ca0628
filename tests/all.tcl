# all.tcl: runs every tests/*.test with tcltest in this one process, prints
# "N passed, N failed" (", N skipped" when any were skipped) from tcltest's totals, and exits
# non-zero when a test failed, a test file raised an error, or no test ran.
# Usage: tclsh tests/all.tcl ?tcltest options? (e.g. -match 'spur*' -verbose bpe).
# Temporary files go to build/test-measure/ under the project root.

package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tmp [file join $root build test-measure]
file mkdir $tmp

tcltest::configure -testdir $here -tmpdir $tmp -singleproc 1 -file *.test {*}$argv

# cleanupTests calls this hook before it resets its counters: keep the latest totals (in one
# process they add up over the files until the final cleanupTests of runAllTests).
array set ::totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    array set ::totals [array get numTests]
}

set bad [tcltest::runAllTests]

set line "$::totals(Passed) passed, $::totals(Failed) failed"
if {$::totals(Skipped) > 0} { append line ", $::totals(Skipped) skipped" }
if {$bad && $::totals(Failed) == 0} { puts "error: a test file raised an error (see above)" }
if {$::totals(Total) == 0} { puts "error: no test ran" }
puts $line
exit [expr {$bad || $::totals(Failed) > 0 || $::totals(Total) == 0}]
