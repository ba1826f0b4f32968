package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file normalize [exec mktemp -d]]

set ::verilog_test 1
source [file join [file dirname [info script]] .. char verilog.tcl]
cd $root

set typical views/lib/deflux_hd__tt_025C_1v80.lib
set text [slurp $typical]

proc edited {name from to} {
    global text
    set index [string first $from $text]
    if {$index < 0} { error "no '$from' in the typical Liberty" }
    return [makeFile [string replace $text $index [expr {$index + [string length $from] - 1}] $to] $name]
}

test verilog-1 {the path delay is the middle entry of the delay tables} -body {
    set verilog [verilog_text $typical]
    regexp {\(negedge CLK_N => \(Q \+: D\)\) = \(([0-9.]+), ([0-9.]+)\);} $verilog -> rise fall
    set library [liberty_group $text cell deflux_hd__cgdfxtn_1]
    set rise_table [arc_table $library Q falling_edge cell_rise]
    set fall_table [arc_table $library Q falling_edge cell_fall]
    list [expr {abs($rise - [group_entry $rise_table {3 3} rise]) < 0.0005}] \
        [expr {abs($fall - [group_entry $fall_table {3 3} fall]) < 0.0005}]
} -result {1 1}

test verilog-2 {both data edges get setup and hold, and both clock levels a width} -body {
    set verilog [verilog_text $typical]
    list [regexp -all {\$setuphold\(negedge CLK_N, (pos|neg)edge D,} $verilog] \
        [regexp -all {\$width\((pos|neg)edge CLK_N,} $verilog]
} -result {2 2}

test verilog-3 {a missing Liberty file fails} -body {
    verilog_text tests/cases/no_such.lib
} -returnCodes error -match glob -result {Liberty file tests/cases/no_such.lib is missing}

test verilog-4 {a cell that is not a flop fails} -body {
    verilog_text [edited noff.lib {ff ("IQ","IQ_N")} {latch ("IQ","IQ_N")}]
} -returnCodes error -result {deflux_hd__cgdfxtn_1 is not a single flop}

test verilog-5 {a garbled entry in the delay table fails} -body {
    set start [string first {cell_rise ("del_1_7_7")} $text]
    set index [string first {values("} $text $start]
    set garbled [string replace $text [expr {$index + 8}] [expr {$index + 8}] x]
    verilog_text [makeFile $garbled garbled.lib]
} -returnCodes error -match glob -result {garbled table*}

test verilog-6 {a missing hold arc fails} -body {
    verilog_text [edited nohold.lib {timing_type : "hold_falling";} {timing_type : "recovery_falling";}]
} -returnCodes error -result {D has no hold_falling timing}

cleanupTests
