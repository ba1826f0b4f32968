package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file normalize [exec mktemp -d]]

source [file join [file dirname [info script]] .. block bench.tcl]
cd $root

set route [slurp tests/cases/block_route.txt]
set report [slurp tests/cases/block_report.txt]
set tally [slurp tests/cases/block_tally.txt]
set library {deflux_hd__cgdfxtn_1}
set netlist [slurp tests/cases/block_ports.spice]

proc edited {text from to} {
    set index [string first $from $text]
    if {$index < 0} { error "no '$from' in the case" }
    return [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} { error "no $name in\n$text" }
    return $value
}

# The first entries of a DRC report that the router wrote after one iteration
proc violations {count} {
    set lines [split [slurp tests/cases/block_drc.txt] \n]
    return [join [lrange $lines 0 [expr {3 * $count - 1}]] \n]\n
}

# ROUTE LOG
test block-1 {the last iteration's count is taken, not the first} -body {
    block::route_figures $route
} -result {no_access 0 violations 0}

test block-2 {one violation left at the end is counted} -body {
    dict get [block::route_figures [edited $route "Number of violations = 0." "Number of violations = 1."]] violations
} -result 1

test block-3 {a standard-cell pin with no access point is counted} -body {
    dict get [block::route_figures [edited $route "#stdCellPinNoAp        = 0" "#stdCellPinNoAp        = 1"]] no_access
} -result 1

test block-4 {a macro pin with no access point is counted too} -body {
    dict get [block::route_figures [edited $route "#macroNoAp             = 0" "#macroNoAp             = 2"]] no_access
} -result 2

test block-32 {the worse of two routing passes counts whichever comes first} -body {
    set first [edited $route "#stdCellPinNoAp        = 0" "#stdCellPinNoAp        = 2"]
    set second "$route\n#stdCellPinNoAp        = 2\n#macroNoAp             = 0\n"
    append second {[INFO DRT-0198] Complete detail routing.}
    list [dict get [block::route_figures "$first\n#stdCellPinNoAp        = 0\n#macroNoAp             = 0\n"] no_access] \
        [dict get [block::route_figures $second] no_access]
} -result {2 2}

test block-33 {a pass with a standard-cell line but no macro line fails} -body {
    block::route_figures "$route\n#stdCellPinNoAp        = 0\n"
} -returnCodes error -result {route log: 2 standard-cell and 1 macro pin-access lines}

test block-5 {a log without the pin-access summary fails} -body {
    block::route_figures [edited $route "#stdCellPinNoAp" "#stdCellPinsWithoutAp"]
} -returnCodes error -result {route log: no #stdCellPinNoAp line in the pin-access summary}

test block-6 {a log cut before the end of detailed routing fails} -body {
    block::route_figures [edited $route "Complete detail routing." "Start detail routing."]
} -returnCodes error -result {route log: detailed routing did not complete}

test block-7 {a garbled violation count fails} -body {
    block::route_figures [edited $route "Number of violations = 0." "Number of violations = none."]
} -returnCodes error -result {route log: unparsed violation count 'none'}

# DRC REPORT
test block-8 {each entry of the DRC report is one violation} -body {
    list [block::report_violations ""] [block::report_violations [violations 2]] \
        [block::report_violations [slurp tests/cases/block_drc.txt]]
} -result {0 2 3}

test block-9 {an unparsed line of the DRC report fails} -body {
    block::report_violations "[violations 1]something else\n"
} -returnCodes error -result {DRC report: unparsed line 'something else'}

test block-10 {a DRC report that disagrees with the log fails} -body {
    block::figures $route [violations 1] $report $tally $library $netlist
} -returnCodes error -result {the route log counts 0 violations and its DRC report 1}

# UTILISATION
test block-11 {utilisation is the design area over the core area} -body {
    figure [block::figures $route "" $report $tally $library $netlist] utilisation_pct
} -result 94.89

test block-12 {79.99% is printed as it is, for the row to judge} -body {
    set low [edited $tally "design_um2 5651.6704" "design_um2 4763.9740"]
    figure [block::figures $route "" [edited $report "95% utilization" "80% utilization"] $low $library $netlist] utilisation_pct
} -result 79.99

test block-13 {a database figure far from the flow's report fails} -body {
    block::figures $route "" [edited $report "95% utilization" "90% utilization"] $tally $library $netlist
} -returnCodes error -result {utilisation 94.89% from the database, 90% in the flow's report}

test block-14 {a report without the design area fails} -body {
    block::reported_utilisation [edited $report "Design area" "Area"]
} -returnCodes error -result {final report: no design area line}

test block-15 {a tally that stops early fails} -body {
    block::tally_figures [edited $tally "tally end" ""]
} -returnCodes error -result {tally: the database was not read to the end}

test block-16 {a tally without the core area fails} -body {
    block::tally_figures [edited $tally "core_um2 5955.7120" "core_um2 nan"]
} -returnCodes error -result {tally: no core or design area}

# FLOP INSTANCES
test block-17 {the rarer flop type sets the figure whichever comes first} -body {
    set fewer_gated [edited $tally "master deflux_hd__cgdfxtn_1 32" "master deflux_hd__cgdfxtn_1 31"]
    set fewer_kit [edited $tally "master sky130_fd_sc_hd__dfxtp_1 32" "master sky130_fd_sc_hd__dfxtp_1 31"]
    set fewer [edited $report "Sequential cell                          64" "Sequential cell                          63"]
    list [figure [block::figures $route "" $fewer $fewer_gated $library $netlist] min_instances] \
        [figure [block::figures $route "" $fewer $fewer_kit $library $netlist] min_instances]
} -result {31 31}

test block-18 {a flop type missing from the block counts zero} -body {
    figure [block::figures $route "" $report $tally [linsert $library end deflux_hd__spdfxtp_1] "$netlist.subckt deflux_hd__spdfxtp_1 CLK D Q VPWR VGND VPB VNB\n"] min_instances
} -result 0

test block-30 {a flop outside the listed types fails against the flow's count} -body {
    block::figures $route "" [edited $report "Sequential cell                          64" "Sequential cell                          65"] $tally $library $netlist
} -returnCodes error -result {the database holds 64 flops of the listed types, the flow's report 65 sequential cells}

test block-31 {a report without the sequential count fails} -body {
    block::reported_flops [edited $report "Sequential cell" "Flop"]
} -returnCodes error -result {final report: no sequential cell count}

test block-19 {the library's cells are the committed LEF's macros} -body {
    block::library_cells views/lef
} -result deflux_hd__cgdfxtn_1

test block-20 {a folder with no LEF fails} -body {
    block::library_cells [makeDirectory nolef]
} -returnCodes error -match glob -result {no cell in */nolef}

# MISSING RUN
test block-21 {a flow folder without the route log fails} -body {
    block::run [makeDirectory noflow] views/lef tests/cases/block_ports.spice
} -returnCodes error -match glob -result {*noflow/logs/sky130hd/deflux_bank/base/5_2_route.log is missing}

test block-22 {the command line exits 1 on a missing run} -body {
    catch {exec tclsh block/bench.tcl --ports tests/cases/block_ports.spice [makeDirectory noflow] views/lef 2>@1} output
    string match {block bench: *is missing*} $output
} -result 1

# PINS OF THE LIBRARY'S CELLS
test block-23 {every signal pin of our cells is routed in the case} -body {
    set text [block::figures $route "" $report $tally $library $netlist]
    list [figure $text unrouted_pins] [figure $text pin_access_violations]
} -result {0 0}

test block-24 {one D pin left without a routed net is a pin-access violation} -body {
    set open [edited $tally "routed deflux_hd__cgdfxtn_1 D 32" "routed deflux_hd__cgdfxtn_1 D 31"]
    set text [block::figures $route "" $report $open $library $netlist]
    list [figure $text unrouted_pins] [figure $text pin_access_violations]
} -result {1 1}

test block-25 {router and routing failures add up} -body {
    set open [edited $tally "routed deflux_hd__cgdfxtn_1 Q 32" "routed deflux_hd__cgdfxtn_1 Q 30"]
    set blocked [edited $route "#stdCellPinNoAp        = 0" "#stdCellPinNoAp        = 1"]
    figure [block::figures $blocked "" $report $open $library $netlist] pin_access_violations
} -result 3

test block-26 {a circuit port that the database lacks fails} -body {
    block::figures $route "" $report $tally $library [string map {"CLK_N D Q" "CLK_N D Q QN"} $netlist]
} -returnCodes error -result {tally: no pin QN on the instances of deflux_hd__cgdfxtn_1}

test block-27 {a library cell without a subcircuit fails} -body {
    block::figures $route "" $report $tally $library "* empty\n.subckt other A\n.ends\n"
} -returnCodes error -result {no .subckt deflux_hd__cgdfxtn_1 in the netlist}

test block-28 {the supply ports need no route} -body {
    block::signal_ports $netlist deflux_hd__cgdfxtn_1
} -result {deflux_hd__cgdfxtn_1 {CLK_N D Q}}

test block-29 {the command line needs a netlist} -body {
    catch {exec tclsh block/bench.tcl build/block views/lef 2>@1} output
    set output
} -result {usage: bench.tcl --ports NETLIST... WORK LEF-FOLDER
child process exited abnormally}

cleanupTests
