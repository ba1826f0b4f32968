#!/usr/bin/env tclsh
# Writes the functional Verilog of every flop in a Liberty file, with specify
# delays and checks taken from its tables.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root common runs.tcl]
source [file join $root common read_liberty.tcl]

# Table entries that the specify block quotes: the middle of the delay grid
# and of the constraint grid.
set delay_point {3 3}
set constraint_point {1 1}

proc entry {table point where} {
    set rows [dict get $table values]
    lassign $point row column
    if {[llength $rows] == 1} { set row 0 }
    set value [lindex $rows $row $column]
    if {$value eq ""} { error "$where has no entry at $point" }
    return $value
}

proc arc_table {group pin timing_type table} {
    set pins [subgroups $group pin $pin]
    if {[llength $pins] != 1} { error "[dict get $group value] has [llength $pins] pins $pin" }
    foreach timing [subgroups [lindex $pins 0] timing] {
        if {![catch {attribute $timing timing_type} type] && $type eq $timing_type} {
            set tables [subgroups $timing $table]
            if {[llength $tables] != 1} { error "$pin $timing_type has no single $table" }
            return [lindex $tables 0]
        }
    }
    error "$pin has no $timing_type timing"
}

# Values of a table group by entry, as liberty_table gives them.
proc group_entry {group point where} {
    set rows {}
    foreach row [attribute $group values] {
        lappend rows [numbers $row $where]
    }
    return [entry [dict create values $rows] $point $where]
}

proc delay_text {value} {
    return [format %.3f $value]
}

proc module_text {cell_group} {
    set cell [lindex [dict get $cell_group value] 0]
    set flops [subgroups $cell_group ff]
    if {[llength $flops] != 1} { error "$cell is not a single flop" }
    set clocked_on [attribute [lindex $flops 0] clocked_on]
    set next_state [attribute [lindex $flops 0] next_state]
    if {![regexp {^(!?)(\w+)$} $clocked_on -> invert clock]} { error "$cell: unread clocked_on '$clocked_on'" }
    set edge [expr {$invert eq "!" ? "negedge" : "posedge"}]
    set opposite [expr {$invert eq "!" ? "posedge" : "negedge"}]
    set suffix [expr {$invert eq "!" ? "falling" : "rising"}]
    set inputs {}
    set outputs {}
    foreach pin [subgroups $cell_group pin] {
        set name [lindex [dict get $pin value] 0]
        switch -- [attribute $pin direction] {
            input { lappend inputs $name }
            output { lappend outputs $name }
            default { error "$cell pin $name has direction [attribute $pin direction]" }
        }
    }
    if {[llength $outputs] != 1} { error "$cell has outputs $outputs" }
    set output [lindex $outputs 0]
    set data [lsearch -all -inline -not $inputs $clock]
    if {[llength $data] != 1 || $data ne $next_state} { error "$cell: data pin $data is not next_state $next_state" }

    set rise [group_entry [arc_table $cell_group $output ${suffix}_edge cell_rise] $::delay_point "$cell cell_rise"]
    set fall [group_entry [arc_table $cell_group $output ${suffix}_edge cell_fall] $::delay_point "$cell cell_fall"]
    set checks {}
    foreach data_edge {rise fall} verilog_edge {posedge negedge} {
        set setup [group_entry [arc_table $cell_group $data setup_$suffix ${data_edge}_constraint] \
            $::constraint_point "$cell setup $data_edge"]
        set hold [group_entry [arc_table $cell_group $data hold_$suffix ${data_edge}_constraint] \
            $::constraint_point "$cell hold $data_edge"]
        lappend checks "        \$setuphold($edge $clock, $verilog_edge $data, [delay_text $setup], [delay_text $hold]);"
    }
    foreach constraint {rise_constraint fall_constraint} width_edge {posedge negedge} {
        set width [group_entry [arc_table $cell_group $clock min_pulse_width $constraint] \
            $::constraint_point "$cell $constraint width"]
        lappend checks "        \$width($width_edge $clock, [delay_text $width]);"
    }

    set text "`celldefine\nmodule $cell (\n"
    set ports {}
    foreach pin $inputs { lappend ports "    input  $pin" }
    lappend ports "    output reg $output"
    append text [join $ports ",\n"] "\n"
    append text "`ifdef USE_POWER_PINS\n    ,\n    inout  VPWR,\n    inout  VGND,\n    inout  VPB,\n    inout  VNB\n`endif\n);\n\n"
    append text "    always @($edge $clock)\n        $output <= $data;\n\n"
    append text "    specify\n"
    append text "        ($edge $clock => ($output +: $data)) = ([delay_text $rise], [delay_text $fall]);\n"
    append text [join $checks \n] "\n"
    append text "    endspecify\n\nendmodule\n`endcelldefine\n"
    return $text
}

proc verilog_text {liberty_path} {
    set text [liberty_text $liberty_path]
    if {![regexp {library\s*\(\s*"?([^")]+)"?\s*\)} $text -> library]} { error "$liberty_path has no library group" }
    set library [liberty_group $text library $library]
    set cells [subgroups $library cell]
    if {![llength $cells]} { error "$liberty_path has no cell" }
    set result "// Functional models of the deflux_hd flip-flops, written by char/verilog.tcl from [file tail $liberty_path].\n"
    append result "`timescale 1ns / 1ps\n"
    foreach cell $cells {
        append result "\n" [module_text $cell]
    }
    return $result
}

if {[info exists ::verilog_test]} return
if {[llength $argv] != 2} {
    puts stderr "usage: verilog.tcl LIBERTY OUTPUT"
    exit 1
}
lassign $argv liberty_path output
if {[catch {verilog_text $liberty_path} text]} {
    puts stderr "verilog: $text"
    exit 1
}
file mkdir [file dirname $output]
spit $output $text
