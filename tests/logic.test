# logic.test: tests of the figure parsing of benches/logic.tcl and benches/reset.tcl (tcltest).
# Known answers tight enough to catch a count off by one or a share taken of the wrong lines; a
# line counted twice; garbled or missing input, which must raise an error.
# Run: tclsh tests/all.tcl (or tclsh tests/logic.test).

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
set ::logic_no_main 1
set ::reset_no_main 1
source [file join $::root benches logic.tcl]
source [file join $::root benches reset.tcl]

namespace eval ::lt {
    # an lcov trace with lines of rtl/ and of the testbench
    proc info_text {rtl tb} {
        return [join [list \
            "TN:verilator_coverage" \
            "SF:$rtl/a.sv" "DA:10,5" "DA:11,0" "DA:12,1" "BRDA:10,0,0,5" "LF:3" "LH:2" "end_of_record" \
            "SF:$rtl/b.sv" "DA:3,0" "DA:3,7" "DA:4,0" "end_of_record" \
            "SF:$tb/tb_logic.sv" "DA:1,9" "DA:2,9" "DA:3,9" "DA:4,9" "end_of_record"] \n]
    }
}

# ---- failures line
test failures-known {one failures line gives its count} -body {
    logic::parse_failures "ok   a\nFAIL b\nchecks = 7\nfailures = 3\n- S i m u l a t i o n"
} -result 3

test failures-zero {zero is read as zero, not as missing} -body {
    logic::parse_failures "checks = 7\nfailures = 0"
} -result 0

test failures-missing {a log without the failures line is an error (the run did not finish)} -body {
    logic::parse_failures "ok   a\nchecks = 7\n"
} -returnCodes error -match glob -result {*no `failures = N` line*}

test failures-garbled {a garbled failures line is an error} -body {
    logic::parse_failures "checks = 7\nfailures = 3x\n"
} -returnCodes error -match glob -result {*unparsed failures line*}

test failures-negative {a negative count is garbled} -body {
    logic::parse_failures "failures = -1"
} -returnCodes error -match glob -result {*unparsed failures line*}

test failures-twice {two failures lines (a watchdog and the end) are an error} -body {
    logic::parse_failures "failures = 0\nfailures = 1"
} -returnCodes error -match glob -result {*2 `failures` lines*}

# ---- line coverage
test coverage-known {rtl lines only: a.sv 2 of 3, b.sv 1 of 2 (line 3 once, hit by the higher of its two entries): 3 of 5} -body {
    set pct [logic::line_coverage [lt::info_text /p/rtl /p/benches/logic] /p/rtl]
    format %.3f $pct
} -result 60.000

test coverage-testbench-ignored {the testbench's lines do not raise the figure} -body {
    set pct [logic::line_coverage [lt::info_text /p/rtl /p/rtl2] /p/rtl]
    format %.3f $pct
} -result 60.000

test coverage-all-hit {all rtl lines hit gives 100} -body {
    logic::line_coverage "SF:/p/rtl/a.sv\nDA:1,1\nDA:2,3\nend_of_record" /p/rtl
} -result 100.0

test coverage-garbled-da {a garbled DA line is an error} -body {
    logic::line_coverage "SF:/p/rtl/a.sv\nDA:1,x\nend_of_record" /p/rtl
} -returnCodes error -match glob -result {*unparsed coverage line `DA:1,x`*}

test coverage-garbled-line {a line of no known kind is an error} -body {
    logic::line_coverage "SF:/p/rtl/a.sv\nDA:1,1\n%000001 garbage\nend_of_record" /p/rtl
} -returnCodes error -match glob -result {*unparsed coverage line*}

test coverage-da-before-sf {a DA line outside a file is an error} -body {
    logic::line_coverage "DA:1,1\nSF:/p/rtl/a.sv\nDA:2,1" /p/rtl
} -returnCodes error -match glob -result {*before any SF*}

test coverage-no-rtl {a trace with no line of rtl/ is an error} -body {
    logic::line_coverage "SF:/p/benches/logic/tb.sv\nDA:1,1\nend_of_record" /p/rtl
} -returnCodes error -match glob -result {*no line of*}

test coverage-empty {an empty trace is an error} -body {
    logic::line_coverage "" /p/rtl
} -returnCodes error -match glob -result {*no line of*}

test coverage-prefix {a folder whose name only starts like rtl/ is not rtl/} -body {
    logic::line_coverage "SF:/p/rtlx/a.sv\nDA:1,1\nend_of_record" /p/rtl
} -returnCodes error -match glob -result {*no line of*}

# ---- reset bench: band table and log
test table-order {unequal codes keep their bands; the flat table puts band 0 in the low bits} -body {
    set text "// generated\nlocalparam logic \[3:0\] BAND_ICP \[16\] = '{4'd0, 4'd1, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7,\n  4'd8, 4'd9, 4'ha, 4'hB, 4'd12, 4'b1101, 14, 4'd15};"
    set codes [reset::band_table $text]
    list $codes [regexp -inline {64'h[0-9a-f]+} [reset::flat_table $codes]]
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 64'hfedcba9876543210}

test table-reversed {the same codes in the other order give the other flat table} -body {
    set text "localparam logic \[3:0\] BAND_ICP \[16\] = '{15, 14, 13, 12, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0};"
    regexp -inline {64'h[0-9a-f]+} [reset::flat_table [reset::band_table $text]]
} -result {64'h0123456789abcdef}

test table-short {15 codes are an error} -body {
    reset::band_table "localparam logic \[3:0\] BAND_ICP \[16\] = '{1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15};"
} -returnCodes error -match glob -result {*15 codes, not 16*}

test table-wide {a code of 16 is an error} -body {
    reset::band_table "localparam logic \[3:0\] BAND_ICP \[16\] = '{4'd16, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 0};"
} -returnCodes error -match glob -result {*not a 4-bit code*}

test table-garbled {a garbled entry is an error} -body {
    reset::band_table "localparam logic \[3:0\] BAND_ICP \[16\] = '{4'dx, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 0};"
} -returnCodes error -match glob -result {*unparsed band table entry*}

test table-missing {a file without the table is an error} -body {
    reset::band_table "// nothing here\n"
} -returnCodes error -match glob -result {*no `localparam*}

test flatfile-columns {three unequal columns keep their names (BAND_ICP is not read from BAND_ICP_FAST before it) and the bounds pass as they are} -body {
    set text "localparam int ICP_N_FAST = 67;\nlocalparam int ICP_N_SLOW = 61;\n"
    append text "localparam logic \[3:0\] BAND_ICP_FAST \[16\] = '{1, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15};\n"
    append text "localparam logic \[3:0\] BAND_ICP \[16\] = '{2, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 15};\n"
    append text "localparam logic \[3:0\] BAND_ICP_SLOW \[16\] = '{3, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 15, 15};\n"
    lrange [split [reset::flat_file $text] \n] 1 5
} -result {{localparam logic [63:0] BAND_ICP_FLAT = 64'hffedcba987654322;} {localparam logic [63:0] BAND_ICP_FAST_FLAT = 64'hfedcba9876543211;} {localparam logic [63:0] BAND_ICP_SLOW_FLAT = 64'hfffedcba98765433;} {localparam int ICP_N_FAST = 67;} {localparam int ICP_N_SLOW = 61;}}

test flatfile-no-bound {a table without ICP_N_SLOW is an error} -body {
    set text "localparam int ICP_N_FAST = 67;\n"
    foreach c {BAND_ICP_FAST BAND_ICP BAND_ICP_SLOW} { append text "localparam logic \[3:0\] $c \[16\] = '{1, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15};\n" }
    reset::flat_file $text
} -returnCodes error -match glob -result {*no `localparam int ICP_N_SLOW*}

test flatfile-no-column {a table without BAND_ICP_SLOW is an error} -body {
    set text "localparam int ICP_N_FAST = 67;\nlocalparam int ICP_N_SLOW = 61;\n"
    foreach c {BAND_ICP_FAST BAND_ICP} { append text "localparam logic \[3:0\] $c \[16\] = '{1, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15};\n" }
    reset::flat_file $text
} -returnCodes error -match glob -result {*BAND_ICP_SLOW*}

test flatfile-bounds-order {ICP_N_SLOW at or above ICP_N_FAST is an error} -body {
    set text "localparam int ICP_N_FAST = 61;\nlocalparam int ICP_N_SLOW = 67;\n"
    foreach c {BAND_ICP_FAST BAND_ICP BAND_ICP_SLOW} { append text "localparam logic \[3:0\] $c \[16\] = '{1, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15};\n" }
    reset::flat_file $text
} -returnCodes error -match glob -result {*not below*}

test resetlog-known {named ports and their count} -body {
    reset::parse_log "unknown: en at 40 ns (in reset) = x\nunknown: band at 40 ns (in reset) = 1x0x\nunknown: en at 243 ns (after reset) = x\nchecked_outputs = 15\nunknown_outputs = 2"
} -result {2 {en band}}

test resetlog-zero {no unknown port} -body {
    reset::parse_log "checked_outputs = 15\nunknown_outputs = 0\n"
} -result {0 {}}

test resetlog-mismatch {a count that does not match the named ports is an error} -body {
    reset::parse_log "unknown: en at 40 ns (in reset) = x\nunknown_outputs = 0"
} -returnCodes error -match glob -result {*names 1 unknown ports but counts 0*}

test resetlog-missing {a log without the figure is an error} -body {
    reset::parse_log "checked_outputs = 15\n"
} -returnCodes error -match glob -result {*0 `unknown_outputs` lines*}

test resetlog-garbled {a garbled figure line is an error} -body {
    reset::parse_log "unknown_outputs = two"
} -returnCodes error -match glob -result {*unparsed line*}

cleanupTests
