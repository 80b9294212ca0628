# reset.tcl: guphi_ctrl's outputs after reset, in Icarus (bench `reset`), a signoff command bench
# that no transistor corner bears on.
#
# What runs: Icarus 13 (iverilog -g2012, vvp) on benches/logic/tb_reset.sv with every rtl/*.sv. The
# testbench has two cases, each on its own guphi_ctrl with the inputs at valid levels: clk_ref
# running from the start (fb only while en is high, mon_clk only while mon_en is, as the circuit
# gives them), rst_n low from 3 to 43 ns, each of the 15 output ports checked for x or z bits in
# reset (40 ns) and 100 and 200 reference cycles after it (243, 443 ns); and clk_ref (fb and
# mon_clk too) stopped through the start of the reset, checked in reset with no clock yet run (40
# ns: the outputs as rst_n forces them) and after the clocks start and the reset ends (270 ns). Its
# header has the detail. On the logic of 5401e67 (every output a register with an asynchronous
# clear, reg_rdata with none) the second case read reg_rdata unknown in reset (unknown_outputs 1,
# by hand on 2026-12-22); on the synchronous resets with the forced outputs it reads 0.
# Icarus 13 has no unpacked array parameters, so the band table's three columns reach it through
# band_table_flat.svh, which this script writes into the run folder from rtl/band_table.svh (each
# column's 16 codes as one 64-bit localparam, band b at bits 4b+3:4b: BAND_ICP_FLAT,
# BAND_ICP_FAST_FLAT, BAND_ICP_SLOW_FLAT, and the bounds ICP_N_FAST, ICP_N_SLOW as they are) and
# selects with -DGUPHI_FLAT_BAND_TABLE (rtl/regs.sv, rtl/guphi_ctrl.sv).
#
# Figure:
#   unknown_outputs  output ports with an unknown bit at either check, from the testbench's
#                    `unknown_outputs = N` line; each is named in a `note: unknown: ...` line
#   cpu_min          the CPU time of the compile and the simulation (user and system of the bench's
#                    ended children, /proc/self/stat): the README's cost table
# Files in SIGNOFF_DIR/reset: inc/band_table_flat.svh, tb_reset.vvp, build.log, sim.log.
#
# A missing tool or input, a band table that does not parse, a compile error, or a log without its
# figure (or whose named ports do not add up to it) makes it exit non-zero.

source [file join [file dirname [info script]] .. lib bench.tcl]

namespace eval reset {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The 16 pump codes of band_table.svh's text: `localparam logic [3:0] BAND_ICP [16] = '{...};`,
# each element a 4-bit number (4'dN, 4'hN, 4'bN or N) of 0..15. Anything else is an error.
proc reset::band_table {text {name BAND_ICP}} {
    # drop comments
    regsub -all {//[^\n]*} $text {} text
    set re [string map [list NAME $name] {localparam\s+logic\s*\[3:0\]\s*NAME\s*\[16\]\s*=\s*'\{([^\}]*)\}\s*;}]
    if {![regexp $re $text -> body]} {
        error "reset: no `localparam logic \[3:0\] $name \[16\] = '{...};` in the band table"
    }
    set codes {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {[regexp {^4'[dD]([0-9]+)$} $item -> v]} {
            scan $v %d v
        } elseif {[regexp {^4'[hH]([0-9a-fA-F])$} $item -> v]} {
            scan $v %x v
        } elseif {[regexp {^4'[bB]([01]{1,4})$} $item -> v]} {
            set v [expr "0b$v"]
        } elseif {[regexp {^[0-9]+$} $item]} {
            scan $item %d v
        } else {
            error "reset: unparsed band table entry `$item`"
        }
        if {$v < 0 || $v > 15} { error "reset: band table entry `$item` is not a 4-bit code" }
        lappend codes $v
    }
    if {[llength $codes] != 16} { error "reset: the band table holds [llength $codes] codes, not 16" }
    return $codes
}

# The text of band_table_flat.svh for CODES (index = band).
proc reset::flat_table {codes {name BAND_ICP_FLAT}} {
    set hex ""
    for {set b 15} {$b >= 0} {incr b -1} { append hex [format %x [lindex $codes $b]] }
    return "// written by benches/reset.tcl from rtl/band_table.svh for Icarus (no unpacked array parameters)\nlocalparam logic \[63:0\] $name = 64'h$hex;\n"
}

# A count bound of band_table.svh's text: `localparam int NAME = N;` (N a whole number < 256).
proc reset::table_bound {text name} {
    regsub -all {//[^\n]*} $text {} text
    set re [string map [list NAME $name] {localparam\s+int\s+NAME\s*=\s*([0-9]+)\s*;}]
    if {![regexp $re $text -> v]} {
        error "reset: no `localparam int $name = N;` in the band table"
    }
    scan $v %d v
    if {$v > 255} { error "reset: $name = $v is not a count of 8 bits" }
    return $v
}

# The whole of band_table_flat.svh from band_table.svh's text: the three columns flat (BAND_ICP_FLAT,
# BAND_ICP_FAST_FLAT, BAND_ICP_SLOW_FLAT; rtl/regs.sv and rtl/guphi_ctrl.sv) and the two bounds.
proc reset::flat_file {text} {
    set nf [table_bound $text ICP_N_FAST]
    set ns [table_bound $text ICP_N_SLOW]
    if {$ns >= $nf} { error "reset: ICP_N_SLOW $ns is not below ICP_N_FAST $nf" }
    set out [flat_table [band_table $text BAND_ICP]]
    foreach {col flat} {BAND_ICP_FAST BAND_ICP_FAST_FLAT BAND_ICP_SLOW BAND_ICP_SLOW_FLAT} {
        set line [lindex [split [flat_table [band_table $text $col] $flat] \n] 1]
        append out "$line\n"
    }
    append out "localparam int ICP_N_FAST = $nf;\nlocalparam int ICP_N_SLOW = $ns;\n"
    return $out
}

# The unknown outputs of a tb_reset log: returns {N {names}}; exactly one `unknown_outputs = N`
# line, and the distinct ports of the `unknown: PORT at ...` lines must number N.
proc reset::parse_log {text} {
    set found {}
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^\s*unknown_outputs\s*=} $line]} {
            if {![regexp {^\s*unknown_outputs\s*=\s*(\d+)\s*$} $line -> n]} {
                error "reset: unparsed line in the testbench's log: `$line`"
            }
            lappend found $n
        } elseif {[regexp {^unknown:} $line]} {
            if {![regexp {^unknown: (\w+) at } $line -> port]} {
                error "reset: unparsed line in the testbench's log: `$line`"
            }
            if {$port ni $names} { lappend names $port }
        }
    }
    if {[llength $found] != 1} {
        error "reset: the testbench's log has [llength $found] `unknown_outputs` lines, not one"
    }
    set n [lindex $found 0]
    if {$n != [llength $names]} {
        error "reset: the log names [llength $names] unknown ports but counts $n"
    }
    return [list $n $names]
}

proc reset::read_text {path} {
    if {![file readable $path]} { error "reset: cannot read $path" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

proc reset::main {} {
    variable root
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "reset: environment variable SIGNOFF_DIR is not set (run this bench through signoff)"
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "reset: $tool is not on PATH" }
    }
    # the version used is printed (the bench was written on Icarus 13.0)
    catch {exec iverilog -V 2>@1} ver
    set ver [lindex [split $ver \n] 0]
    if {![regexp {^Icarus Verilog version (\d+)} $ver -> major]} {
        error "reset: unparsed iverilog version `$ver`"
    }
    puts "note: $ver ([auto_execok iverilog])"
    set dir [file join [file normalize $::env(SIGNOFF_DIR)] reset]
    file delete -force $dir
    file mkdir [file join $dir inc]

    set flat [flat_file [read_text [file join $root rtl band_table.svh]]]
    set f [open [file join $dir inc band_table_flat.svh] w]
    puts -nonewline $f $flat
    close $f

    set pkg [file join $root rtl guphi_pkg.sv]
    set tb [file join $root benches logic tb_reset.sv]
    foreach p [list $pkg $tb] { if {![file exists $p]} { error "reset: missing file $p" } }
    set srcs [list $pkg]
    foreach p [lsort [glob -directory [file join $root rtl] *.sv]] {
        if {[file tail $p] ne "guphi_pkg.sv"} { lappend srcs $p }
    }
    lappend srcs $tb
    set vvp [file join $dir tb_reset.vvp]
    set blog [file join $dir build.log]
    if {[catch {exec iverilog -g2012 -DGUPHI_FLAT_BAND_TABLE -I[file join $dir inc] \
                    -I[file join $root rtl] -s tb_reset -o $vvp {*}$srcs > $blog 2>@1} msg]} {
        error "reset: iverilog failed (see $blog): [string range $msg 0 300]"
    }
    set slog [file join $dir sim.log]
    if {[catch {exec vvp -n $vvp > $slog 2>@1} msg]} {
        error "reset: vvp failed (see $slog): [string range $msg 0 300]"
    }
    lassign [parse_log [read_text $slog]] n names
    foreach line [split [read_text $slog] \n] {
        if {[string match "unknown: *" $line]} { puts "note: $line" }
    }
    puts [format "unknown_outputs = %d" $n]
    puts [format "cpu_min = %.4g" [expr {[bench::children_cpu_s] / 60.0}]]
}

if {![info exists ::reset_no_main]} {
    if {[catch {reset::main} msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
