package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts netlist.tcl]
set cases [file join $root tests cases]
set cell deflux_hd__cgdfxtn_1
set schematic [file join $root cells cgdfxtn $cell.sch]
set symbol [file join $root cells cgdfxtn $cell.sym]
set ports {CLK_N D Q VPWR VGND VPB VNB}

source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    deflux_netlist_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc netlist_command {args} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc read_lines {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc subckt_line {path} {
    foreach line [read_lines $path] {
        if {[string match .subckt* $line]} {
            return $line
        }
    }
    return {}
}

proc device_lines {path} {
    return [lsearch -all -inline -regexp [read_lines $path] {^[A-Za-z]}]
}

proc fake_xschem {name body} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder xschem] w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes [file join $folder xschem] -permissions 0755
    return $folder
}

# REAL SCHEMATIC
test netlist-real-1 {the cell netlists with the symbol port order and 24 devices} -body {
    set output [file join $scratch real $cell.spice]
    lassign [netlist_command $schematic $output] status message
    list $status [subckt_line $output] [llength [device_lines $output]]
} -result [list 0 ".subckt $cell $ports" 24]

test netlist-real-2 {every device is a kit nfet or hvt pfet with its body on the well tap net} -body {
    set output [file join $scratch real $cell.spice]
    set count {}
    foreach line [device_lines $output] {
        set body [lindex $line 4]
        set model [lindex $line 5]
        dict incr count "$model $body"
    }
    lsort -stride 2 -index 0 $count
} -result {{sky130_fd_pr__nfet_01v8 VNB} 16 {sky130_fd_pr__pfet_01v8_hvt VPB} 8}

test netlist-real-3 {the check mode accepts the written netlist} -body {
    netlist_command --check [file join $scratch real $cell.spice] $cell $symbol
} -match glob -result [list 0 "$cell: 24 devices in *"]

test netlist-home-1 {an empty HOME is enough, and HOME/.xschem is created} -setup {
    set saved $env(HOME)
    set env(HOME) [file join $scratch home]
    file mkdir $env(HOME)
} -body {
    set output [file join $scratch home_run $cell.spice]
    lassign [netlist_command $schematic $output] status message
    list $status [file isdirectory [file join $env(HOME) .xschem]] [subckt_line $output]
} -cleanup {
    set env(HOME) $saved
} -result [list 0 1 ".subckt $cell $ports"]

# xschem stops at start-up when it cannot create HOME/.xschem, which happens
# when HOME itself is missing.
test netlist-home-2 {a HOME that does not exist yet is created} -setup {
    set saved $env(HOME)
    set env(HOME) [file join $scratch absent home]
} -body {
    set output [file join $scratch absent_run $cell.spice]
    lassign [netlist_command $schematic $output] status message
    list $status [file isdirectory [file join $env(HOME) .xschem]] [subckt_line $output]
} -cleanup {
    set env(HOME) $saved
} -result [list 0 1 ".subckt $cell $ports"]

# COMMENTED AND DAMAGED NETLISTS
test netlist-comment-1 {a top-level .subckt written as a comment is refused} -body {
    netlist_command --check [file join $cases commented_subckt.spice] $cell
} -match glob -result [list 1 "netlist: $cell: the .subckt line of * is a comment*"]

test netlist-comment-2 {xschem output without lvs_netlist is refused} -body {
    set folder [file join $scratch nolvs]
    file mkdir $folder
    netlist::run_xschem $schematic $folder $cell.spice {set undo_type memory}
    netlist::check [file join $folder $cell.spice] $cell $ports
} -returnCodes error -match glob -result "$cell: the .subckt line of * is a comment*"

test netlist-garbled-1 {a damaged netlist has no .subckt line for the cell} -body {
    netlist_command --check [file join $cases garbled.spice] $cell
} -match glob -result [list 1 "netlist: $cell: * has no .subckt $cell line"]

test netlist-order-1 {ports out of the symbol order are refused} -body {
    netlist_command --check [file join $cases swapped_ports.spice] $cell $symbol
} -match glob -result [list 1 "netlist: $cell: .subckt ports in * are {D CLK_N *}, the symbol order is {$ports}"]

# MISSING INPUTS
test netlist-missing-1 {a missing schematic fails and leaves no netlist} -body {
    set output [file join $scratch missing deflux_hd__missing_1.spice]
    lassign [netlist_command [file join $cases deflux_hd__missing_1.sch] $output] status message
    list $status $message [file exists $output]
} -match glob -result {1 {netlist: deflux_hd__missing_1: schematic * not found} 0}

test netlist-symbol-1 {a schematic without a symbol fails and removes an older netlist} -setup {
    set output [file join $scratch nosym deflux_hd__nosym_1.spice]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel ".subckt deflux_hd__nosym_1 A Y VPWR VGND VPB VNB\n.ends"
    close $channel
} -body {
    lassign [netlist_command [file join $cases deflux_hd__nosym_1.sch] $output] status message
    list $status $message [file exists $output]
} -match glob -result {1 {netlist: deflux_hd__nosym_1: symbol *deflux_hd__nosym_1.sym not found, so the port order is undefined} 0}

# XSCHEM FAILURES
# A stand-in xschem placed first on PATH covers the failures that the real one
# cannot be made to produce on request.
test netlist-xschem-1 {a failing xschem is reported with its status} -setup {
    set saved $env(PATH)
    set env(PATH) "[fake_xschem failing {echo "cannot load schematic" >&2; exit 3}]:$saved"
} -body {
    set output [file join $scratch failing $cell.spice]
    lassign [netlist_command $schematic $output] status message
    list $status $message [file exists $output]
} -cleanup {
    set env(PATH) $saved
} -match glob -result [list 1 "netlist: $cell: xschem exited with status 3\n*cannot load schematic*" 0]

test netlist-xschem-2 {an xschem run that writes no file is refused} -setup {
    set saved $env(PATH)
    set env(PATH) "[fake_xschem silent {exit 0}]:$saved"
} -body {
    set output [file join $scratch silent $cell.spice]
    netlist_command $schematic $output
} -cleanup {
    set env(PATH) $saved
} -match glob -result [list 1 "netlist: $cell: xschem exited normally but wrote no netlist"]

file delete -force $scratch
cleanupTests
