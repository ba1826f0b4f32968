#!/usr/bin/env tclsh

namespace eval netlist {
    variable pdk sky130A
    variable usage {usage: tclsh scripts/netlist.tcl SCHEMATIC [OUTPUT]
       tclsh scripts/netlist.tcl --check NETLIST CELL [SYMBOL]}
}

# SYMBOL PORT ORDER
proc netlist::symbol_ports {symbol} {
    set channel [open $symbol]
    set text [read $channel]
    close $channel

    set ports {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 [^\{]*\{(.*)\}\s*$} $line -> attributes]
                && [regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            lappend ports $name
        }
    }
    return $ports
}

# NETLIST CHECK
proc netlist::check {netlist cell {ports {}}} {
    if {![file isfile $netlist]} {
        error "$cell: netlist $netlist not found"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    # Continuation lines are joined first, so a long port list still reads as one line.
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found 0
    set ended 0
    set devices 0
    foreach line $lines {
        if {!$found} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name tail] && $name eq $cell} {
                set found 1
                set written [regexp -all -inline {\S+} $tail]
            }
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            set ended 1
            break
        } elseif {[regexp {^[A-Za-z]} $line]} {
            incr devices
        }
    }

    if {!$found} {
        set pattern [regsub -all {[][{}()*+?.\\^$|]} $cell {\\&}]
        if {[regexp -nocase -line "^\\s*\\*+\\s*\\.subckt\\s+${pattern}(\\s|\$)" $text]} {
            error "$cell: the .subckt line of $netlist is a comment (netlisted without lvs_netlist)"
        }
        error "$cell: $netlist has no .subckt $cell line"
    }
    if {!$ended} {
        error "$cell: .subckt $cell in $netlist has no .ends"
    }
    if {[llength $ports] && $written ne $ports} {
        error "$cell: .subckt ports in $netlist are {$written}, the symbol order is {$ports}"
    }
    if {$devices == 0} {
        error "$cell: .subckt $cell in $netlist contains no devices"
    }
    return $devices
}

# XSCHEM RUN
proc netlist::run_xschem {schematic directory name settings} {
    variable pdk
    global env

    set root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
    set rcfile [file join $root $pdk libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        error "xschemrc not found at $rcfile"
    }
    if {![info exists env(HOME)] || $env(HOME) eq {}} {
        error "HOME is not set, and xschem keeps its settings in HOME/.xschem"
    }
    file mkdir [file join $env(HOME) .xschem]

    # xschem applies only the last --tcl option, so every setting goes into one.
    # The kit xschemrc also opens a TCP listener on port 2022, which a batch run
    # has no use for.
    set settings "$settings; unset -nocomplain bespice_listen_port"
    set command [list xschem -r -n -s -q -x --rcfile $rcfile --tcl $settings \
        -o $directory -N $name $schematic]
    if {[catch {exec -ignorestderr -- {*}$command < /dev/null 2>@1} log options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "xschem exited with status [lindex $code 2]\n$log"
        }
        error "xschem could not be run: $log"
    }
    return $log
}

# SCHEMATIC TO NETLIST
proc netlist::run {schematic {output {}}} {
    set cell [file rootname [file tail $schematic]]
    if {$output eq {}} {
        set output [file join build spice $cell.spice]
    }
    set schematic [file normalize $schematic]
    set output [file normalize $output]
    file delete -force $output

    if {![file isfile $schematic]} {
        error "$cell: schematic $schematic not found"
    }
    set symbol [file rootname $schematic].sym
    if {![file isfile $symbol]} {
        error "$cell: symbol $symbol not found, so the port order is undefined"
    }
    set ports [symbol_ports $symbol]
    if {![llength $ports]} {
        error "$cell: symbol $symbol has no pins"
    }

    # Netlist into a private folder, so a failed run never leaves a file at OUTPUT.
    set directory [file dirname $output]
    file mkdir $directory
    set work [file join $directory .netlist.[pid]]
    file delete -force $work
    file mkdir $work
    try {
        if {[catch {run_xschem $schematic $work $cell.spice {set lvs_netlist 1; set undo_type memory}} message]} {
            error "$cell: $message"
        }
        set written [file join $work $cell.spice]
        if {![file isfile $written]} {
            error "$cell: xschem exited normally but wrote no netlist"
        }
        set devices [check $written $cell $ports]
        file rename -force $written $output
    } finally {
        file delete -force $work
    }
    return [list $output $devices $ports]
}

# COMMAND LINE
proc netlist::main {arguments} {
    variable usage

    if {[lindex $arguments 0] eq "--check"} {
        if {[llength $arguments] < 3 || [llength $arguments] > 4} {
            puts stderr $usage
            return 2
        }
        lassign $arguments -> netlist cell symbol
        try {
            set ports {}
            if {$symbol ne {}} {
                if {![file isfile $symbol]} {
                    error "$cell: symbol $symbol not found"
                }
                set ports [symbol_ports $symbol]
            }
            set devices [check $netlist $cell $ports]
        } on error message {
            puts stderr "netlist: $message"
            return 1
        }
        puts "$cell: $devices devices in $netlist"
        return 0
    }

    if {[llength $arguments] < 1 || [llength $arguments] > 2
            || [string match -* [lindex $arguments 0]]} {
        puts stderr $usage
        return 2
    }
    try {
        lassign [run {*}$arguments] output devices ports
    } on error message {
        puts stderr "netlist: $message"
        return 1
    }
    set cell [file rootname [file tail [lindex $arguments 0]]]
    puts "$cell: $devices devices, ports $ports, written to $output"
    return 0
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    exit [netlist::main $argv]
}
