package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file normalize [exec mktemp -d]]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout pin_access.tcl]
cd $root

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_lef [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]

proc cell {path name} {
    return [dict get [pin_access::read_lefs [list $path]] $name]
}

proc counts {path name} {
    set data [cell $path $name]
    set result {}
    foreach pin [pin_access::signal_pins $data] {
        lappend result $pin [llength [pin_access::tracks $data $pin]]
    }
    puts "$name: $result"
    return $result
}

proc least {paths args} {
    set text [pin_access::report $paths $args]
    if {![regexp -line {^min_tracks = (\d+)$} $text -> value]} { error "no min_tracks in\n$text" }
    return $value
}

proc run {args} {
    set status [catch {exec tclsh layout/pin_access.tcl {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split $output \n] end]]
}

# KIT AND LIBRARY CELLS
test pins-1 {the kit's dfxtp_1 reaches two tracks from CLK and three from D} -body {
    lrange [counts $kit_lef sky130_fd_sc_hd__dfxtp_1] 0 3
} -result {CLK 2 D 3}

test pins-22 {the kit's D loses track 1.53 to the cell's own met1 and reaches two} -body {
    lrange [counts $kit_lef sky130_fd_sc_hd__dfxtp_1] 0 3
} -result {CLK 2 D 2}

test pins-2 {our cgdfxtn_1 reaches two tracks from CLK_N and D and all six from Q} -body {
    counts views/lef/deflux_hd__cgdfxtn_1.lef deflux_hd__cgdfxtn_1
} -result {CLK_N 2 D 2 Q 6}

# BOUND
test pins-3 {a pin 5 nm short of its second track reaches one} -body {
    list [counts tests/cases/pins_tracks.lef pins_one] [least tests/cases/pins_tracks.lef pins_one]
} -result {{A 1} 1}

test pins-4 {a pin that reaches two tracks gives min_tracks 2} -body {
    least tests/cases/pins_tracks.lef pins_two
} -result 2

test pins-5 {a landing across two touching li1 rects counts} -body {
    counts tests/cases/pins_tracks.lef pins_straddle
} -result {A 1}

# ROUTER POSITIONS
test pins-23 {a pin between two li1 tracks is reached at its centre} -body {
    lsort -unique [lmap point [pin_access::access_points [cell tests/cases/pins_tracks.lef pins_between] A] {lindex $point 0}]
} -result 460

test pins-24 {a rect over three li1 tracks gets no centre position} -body {
    pin_access::columns {145 1000 1195 1400} 1380
} -result {230 690 1150}

test pins-25 {a rect over two li1 tracks gets its centre position too} -body {
    pin_access::columns {145 1000 735 1400} 920
} -result {230 440 690}

# VIAS AND SPACING
test pins-6 {only the vertical landing clears an obstruction beside the pin} -body {
    pin_access::access_points [cell tests/cases/pins_spacing.lef pins_rotated] A
} -result {{230 1190 L1M1_PR_R}}

test pins-7 {an obstruction 0.135 um above the landing blocks the pin} -body {
    counts tests/cases/pins_spacing.lef pins_blocked
} -result {A 0}

test pins-8 {an obstruction exactly 0.14 um above the landing leaves it} -body {
    pin_access::access_points [cell tests/cases/pins_spacing.lef pins_spaced] A
} -result {{230 1190 L1M1_PR}}

test pins-9 {the rails leave only the horizontal landing on the outer tracks} -body {
    set points [pin_access::access_points [cell views/lef/deflux_hd__cgdfxtn_1.lef deflux_hd__cgdfxtn_1] Q]
    lmap point $points { if {[lindex $point 1] in {510 2210}} { set point } else continue }
} -result {{13045 510 L1M1_PR} {13110 510 L1M1_PR} {13045 2210 L1M1_PR} {13110 2210 L1M1_PR}}

test pins-10 {without drawn rails a landing still keeps met1 spacing to them} -body {
    pin_access::access_points [cell tests/cases/pins_spacing.lef pins_norails] A
} -result {{230 510 L1M1_PR}}

# LEAST PIN
test pins-11 {the weaker pin sets the figure whichever comes first} -body {
    list [least tests/cases/pins_tracks.lef pins_weak_first] [least tests/cases/pins_tracks.lef pins_weak_last]
} -result {2 2}

test pins-12 {the weaker cell sets the figure whichever comes first} -body {
    list [least tests/cases/pins_tracks.lef pins_one pins_two] [least tests/cases/pins_tracks.lef pins_two pins_one]
} -result {1 1}

# UNREADABLE INPUT
test pins-13 {a missing LEF fails} -body {
    least tests/cases/pins_none.lef
} -returnCodes error -result {LEF file tests/cases/pins_none.lef is missing}

test pins-14 {a RECT with three numbers fails} -body {
    least tests/cases/pins_garbled.lef
} -returnCodes error -match glob -result {tests/cases/pins_garbled.lef:14: unparsed RECT line*}

test pins-15 {a MACRO without its END fails} -body {
    least tests/cases/pins_unterminated.lef
} -returnCodes error -match glob -result {*unterminated MACRO pins_unterminated}

test pins-16 {a PIN without its END fails} -body {
    least tests/cases/pins_open_pin.lef
} -returnCodes error -match glob -result {*unterminated PIN A}

test pins-17 {a LEF without a MACRO fails} -body {
    least tests/cases/pins_nomacro.lef
} -returnCodes error -result {tests/cases/pins_nomacro.lef has no MACRO}

test pins-18 {a cell that the LEF files lack fails} -body {
    least tests/cases/pins_tracks.lef pins_two pins_three
} -returnCodes error -result {cell pins_three is in none of the LEF files}

test pins-26 {a folder stands for every LEF in it} -body {
    least views/lef
} -result 2

test pins-27 {a folder with no LEF fails} -body {
    least [makeDirectory nolef]
} -returnCodes error -match glob -result {no LEF file in */nolef}

# PORTS OF THE CIRCUIT
proc ported {netlists args} {
    set text [pin_access::report [list tests/cases/pins_tracks.lef] $args 0 $netlists]
    regexp -line {^min_tracks = (\d+)$} $text -> value
    return $value
}

test pins-28 {a LEF whose pins are its circuit's ports is counted} -body {
    list [ported tests/cases/pins_ports.spice pins_two] [ported tests/cases/pins_ports.spice pins_between]
} -result {2 2}

test pins-29 {a circuit port that the LEF lacks fails} -body {
    ported tests/cases/pins_ports.spice pins_one
} -returnCodes error -result {LEF pins of pins_one (A VGND VPWR) differ from its circuit's ports (A B VGND VPWR)}

test pins-30 {a cell with no subcircuit fails} -body {
    ported tests/cases/pins_ports.spice pins_straddle
} -returnCodes error -result {no .subckt pins_straddle in the netlist}

test pins-31 {a missing netlist fails} -body {
    ported tests/cases/pins_none.spice pins_two
} -returnCodes error -result {netlist tests/cases/pins_none.spice is missing}

test pins-32 {our cell's LEF carries the ports of its schematic} -body {
    pin_access::report views/lef {} 0 build/spice/deflux_hd__cgdfxtn_1.spice
} -match glob -result {*min_tracks = 2*}

# THE ROUTER'S OWN ACCESS
proc router {args} {
    set text [pin_access::report {*}$args]
    set figures {}
    foreach name {geometric_min_tracks router_min_tracks min_tracks} {
        regexp -line "^$name = (\\d+)\$" $text -> value
        lappend figures $value
    }
    return $figures
}

test pins-33 {the router keeps two tracks for CLK_N and D and six for Q of our cell} -body {
    pin_access::router_tracks views/lef deflux_hd__cgdfxtn_1
} -result {deflux_hd__cgdfxtn_1 {CLK_N 2 D 2 Q 6}}

test pins-34 {the router keeps two tracks for the kit's CLK and D and three for Q} -body {
    pin_access::router_tracks {} sky130_fd_sc_hd__dfxtp_1
} -result {sky130_fd_sc_hd__dfxtp_1 {D 2 Q 3 CLK 2}}

test pins-35 {a tee pin that the geometry credits with two tracks keeps one at the router} -body {
    router tests/cases/pins_tee.lef {} 0 {} 1
} -result {2 1 1}

test pins-36 {a pin that the geometry gives one track and the router two counts one} -body {
    router tests/cases/pins_tracks.lef pins_one 0 {} 1
} -result {1 2 1}

test pins-37 {a stem pin gets only its own rect's positions} -body {
    list [least tests/cases/pins_stem.lef] [router tests/cases/pins_stem.lef {} 0 {} 1]
} -result {1 {1 1 1}}

test pins-38 {two pins that block each other fail at the router} -body {
    router tests/cases/pins_pair.lef {} 0 {} 1
} -returnCodes error -match glob -result {router pin access in R0 failed: *DRT-0085*}

test pins-39 {router output without its end fails} -body {
    pin_access::router_rows "access cell R0 A 1190 1530\n" R0
} -returnCodes error -result {router pin access in R0: output ended early}

test pins-40 {a garbled router line fails} -body {
    pin_access::router_rows "access cell R0 A 1190 x\naccess end\n" MX
} -returnCodes error -result {router pin access: unparsed line 'access cell R0 A 1190 x'}

test pins-41 {a pin that the router reaches nowhere counts zero} -body {
    pin_access::router_rows "access cell R0 A\naccess end\n" R0
} -result {cell {A {}}}

test pins-42 {the orientation with fewer tracks sets the count whichever comes first} -body {
    set two {cell {A {1190 1530}}}
    set one {cell {A {1190 1360}}}
    list [pin_access::fewer_tracks [pin_access::fewer_tracks {} $two] $one] \
        [pin_access::fewer_tracks [pin_access::fewer_tracks {} $one] $two]
} -result {{cell {A 1}} {cell {A 1}}}

# COMMAND LINE
test pins-19 {the command line prints min_tracks last and exits 0} -body {
    run --cells pins_one,pins_two tests/cases/pins_tracks.lef
} -result {0 {min_tracks = 1}}

test pins-20 {the command line prints no figure and exits 1 on a bad LEF} -body {
    run tests/cases/pins_tracks.lef tests/cases/pins_garbled.lef
} -result {1 {pin_access: tests/cases/pins_garbled.lef:14: unparsed RECT line 'RECT 0.145 1.105 0.315 ;'}}

test pins-21 {the command line fails on an unknown cell} -body {
    lindex [run --cells pins_three tests/cases/pins_tracks.lef] 0
} -result 1

cleanupTests
