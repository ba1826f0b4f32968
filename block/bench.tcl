#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root common runs.tcl]
source [file join $root common models.tcl]

namespace eval block {
    variable design deflux_bank
    variable kit_flop sky130_fd_sc_hd__dfxtp_1
}

# FLOW REPORTS
# The pin-access summaries of the detailed router and the violation count of
# its last iteration. The flow routes again after antenna repair, and each
# pass prints its own summary, so the worst pass counts. The log must reach
# the end of detailed routing.
proc block::route_figures {text} {
    set passes {}
    foreach key {stdCellPinNoAp macroNoAp} {
        set counts [regexp -all -inline -line "^#$key\\s*=\\s*(\\d+)\\s*\$" $text]
        if {![llength $counts]} {
            error "route log: no #$key line in the pin-access summary"
        }
        lappend passes [lmap {line count} $counts {set count}]
    }
    lassign $passes cells macros
    if {[llength $cells] != [llength $macros]} {
        error "route log: [llength $cells] standard-cell and [llength $macros] macro pin-access lines"
    }
    set no_access 0
    foreach cell $cells macro $macros {
        set no_access [expr {max($no_access, $cell + $macro)}]
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $text]
    if {![llength $counts]} { error "route log: no violation count" }
    set last [lindex $counts end]
    if {![string is integer -strict $last]} { error "route log: unparsed violation count '$last'" }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} {
        error "route log: detailed routing did not complete"
    }
    return [dict create no_access $no_access violations $last]
}

# Each violation in the router's DRC report starts with its type.
proc block::report_violations {text} {
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {![regexp {^(srcs:|bbox = |comment:)} $line]} {
            error "DRC report: unparsed line '$line'"
        }
    }
    return $count
}

# The flow rounds its utilisation to a whole percent.
proc block::reported_utilisation {text} {
    set lines [regexp -all -inline -line {^Design area (\S+) um\^2 (\S+)% utilization\.$} $text]
    if {![llength $lines]} { error "final report: no design area line" }
    set percent [lindex $lines end]
    if {![finite $percent]} { error "final report: unparsed utilisation '$percent'" }
    return $percent
}

# The flow's count of sequential cells, a second count of the flops
proc block::reported_flops {text} {
    if {![regexp -line {^\s*Sequential cell\s+(\d+)\s+\S+\s*$} $text -> count]} {
        error "final report: no sequential cell count"
    }
    return $count
}

proc block::tally_figures {text} {
    set core ""
    set area ""
    set masters [dict create]
    set routed [dict create]
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^core_um2 (\S+)$} $line -> value]} {
            set core $value
        } elseif {[regexp {^design_um2 (\S+)$} $line -> value]} {
            set area $value
        } elseif {[regexp {^master (\S+) (\d+)$} $line -> name count]} {
            dict set masters $name $count
        } elseif {[regexp {^routed (\S+) (\S+) (\d+)$} $line -> name pin count]} {
            dict set routed $name $pin $count
        } elseif {$line eq "tally end"} {
            set ended 1
        }
    }
    if {!$ended} { error "tally: the database was not read to the end" }
    if {![finite $core] || ![finite $area] || $core <= 0} { error "tally: no core or design area" }
    return [dict create core $core area $area masters $masters routed $routed]
}

# Signal ports of each cell's circuit. The supply ports are the template's
# and need no route of their own.
proc block::signal_ports {text types} {
    set ports [dict create]
    foreach type $types {
        dict set ports $type [lsearch -all -inline -not -regexp [subckt_ports $text $type] {^(VPWR|VGND|VPB|VNB)$}]
    }
    return $ports
}

proc block::instances {tally type} {
    return [expr {[dict exists $tally masters $type] ? [dict get $tally masters $type] : 0}]
}

# Signal pins of the library's cells in the block that no routed net
# reaches. Every port of the cell's circuit must appear in the database.
proc block::unrouted_pins {tally ports library} {
    set missing 0
    foreach type $library {
        set count [instances $tally $type]
        if {!$count} continue
        foreach pin [dict get $ports $type] {
            if {![dict exists $tally routed $type $pin]} {
                error "tally: no pin $pin on the instances of $type"
            }
            incr missing [expr {$count - [dict get $tally routed $type $pin]}]
        }
    }
    return $missing
}

# Every cell of the library, from its committed LEF
proc block::library_cells {lef_dir} {
    set types {}
    foreach path [lsort [glob -nocomplain -directory $lef_dir *.lef]] {
        foreach {- name} [regexp -all -inline -line {^\s*MACRO\s+(\S+)\s*$} [slurp $path]] {
            lappend types $name
        }
    }
    if {![llength $types]} { error "no cell in $lef_dir" }
    return $types
}

# FIGURES
proc block::figures {route drc report tally library netlist} {
    variable kit_flop
    set route [route_figures $route]
    set listed [report_violations $drc]
    if {$listed != [dict get $route violations]} {
        error "the route log counts [dict get $route violations] violations and its DRC report $listed"
    }

    set tally [tally_figures $tally]
    set utilisation [expr {100.0 * [dict get $tally area] / [dict get $tally core]}]
    set reported [reported_utilisation $report]
    if {abs($utilisation - $reported) > 0.5} {
        error "utilisation [format %.2f $utilisation]% from the database, $reported% in the flow's report"
    }

    set ports [signal_ports $netlist $library]
    set unrouted [unrouted_pins $tally $ports $library]
    set no_access [dict get $route no_access]

    set text ""
    set least ""
    set flops 0
    foreach type [linsert $library end $kit_flop] {
        set count [instances $tally $type]
        append text "instances_$type = $count\n"
        if {$least eq "" || $count < $least} { set least $count }
        incr flops $count
    }
    set sequential [reported_flops $report]
    if {$flops != $sequential} {
        error "the database holds $flops flops of the listed types, the flow's report $sequential sequential cells"
    }
    append text [format "utilisation_pct = %.2f\n" $utilisation]
    append text "min_instances = $least\n"
    append text "router_pins_without_access = $no_access\n"
    append text "unrouted_pins = $unrouted\n"
    append text "pin_access_violations = [expr {$no_access + $unrouted}]\n"
    append text "router_violations = [dict get $route violations]\n"
    return $text
}

proc block::run {work lef_dir netlists} {
    variable design
    set tail [file join sky130hd $design base]
    set logs [file join $work logs $tail]
    set reports [file join $work reports $tail]
    set odb [file join $work results $tail 6_final.odb]
    foreach path [list $logs/5_2_route.log $reports/5_route_drc.rpt $logs/6_report.log $odb] {
        if {![file exists $path]} { error "$path is missing" }
    }
    set netlist ""
    foreach path $netlists {
        if {![file readable $path]} { error "netlist $path is missing" }
        append netlist [slurp $path] \n
    }
    set library [library_cells $lef_dir]
    set tally [exec env BLOCK_ODB=$odb BLOCK_CELLS=$library \
        openroad -no_init -no_splash -exit [file join $::root block tally.tcl] 2>@1]
    return [figures [slurp $logs/5_2_route.log] [slurp $reports/5_route_drc.rpt] \
        [slurp $logs/6_report.log] $tally $library $netlist]
}

# COMMAND LINE
if {![info exists argv0] || [file tail $argv0] ne "bench.tcl"} return
cd $root
set netlists {}
set arguments $argv
while {[lindex $arguments 0] eq "--ports"} {
    lappend netlists [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
}
lassign $arguments work lef_dir
if {![llength $netlists] || $work eq "" || $lef_dir eq ""} {
    puts stderr "usage: bench.tcl --ports NETLIST... WORK LEF-FOLDER"
    exit 1
}
if {[catch {block::run $work $lef_dir $netlists} text]} {
    puts stderr "block bench: $text"
    exit 1
}
puts -nonewline $text
