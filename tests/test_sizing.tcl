package require tcltest
namespace import ::tcltest::*

set ::sizing_test 1
source [file join [file dirname [info script]] .. study sizing sizing.tcl]

proc row {length rise fall width} {
    return [dict create length $length q_rise $rise q_fall $fall width_ps $width]
}

set sweep {1.0 1.5 2.0 3.0}
set rows [list [row 1.0 0.1 0.0 100] [row 1.5 1.6 0.0 200] [row 2.0 1.6 0.0 300] [row 3.0 1.6 0.0 500]]

# SHORTEST CAPTURING LENGTH
test capture-1 {narrowest pulse at the shortest capturing length} -body {
    capture_margin $rows 1.6 3.0 $sweep
} -result {1.5 200 500 2.5}

test capture-2 {rows in the reverse order give the same result} -body {
    capture_margin [lreverse $rows] 1.6 3.0 $sweep
} -result {1.5 200 500 2.5}

test capture-3 {a rise just under 80% of VDD is no capture} -body {
    set edge [list [row 1.0 0.1 0.0 100] [row 1.5 1.279 0.0 200] [row 2.0 1.6 0.0 300] [row 3.0 1.6 0.0 500]]
    lindex [capture_margin $edge 1.6 3.0 $sweep] 0
} -result 2.0

test capture-4 {a rise just over 80% of VDD captures} -body {
    set edge [list [row 1.0 0.1 0.0 100] [row 1.5 1.281 0.0 200] [row 2.0 1.6 0.0 300] [row 3.0 1.6 0.0 500]]
    lindex [capture_margin $edge 1.6 3.0 $sweep] 0
} -result 1.5

test capture-5 {a fall that stays just over 20% of VDD is no capture} -body {
    set edge [list [row 1.0 0.1 0.0 100] [row 1.5 1.6 0.321 200] [row 2.0 1.6 0.0 300] [row 3.0 1.6 0.0 500]]
    lindex [capture_margin $edge 1.6 3.0 $sweep] 0
} -result 2.0

test capture-6 {capture at the shortest swept length fails} -body {
    capture_margin [list [row 1.0 1.6 0.0 100] [row 3.0 1.6 0.0 500]] 1.6 3.0 $sweep
} -returnCodes error -match glob -result {captures at the shortest length*}

test capture-7 {no capture at the design length fails} -body {
    capture_margin [list [row 1.0 0.1 0.0 100] [row 3.0 0.1 0.0 500]] 1.6 3.0 $sweep
} -returnCodes error -result {no capture at the design length}

test capture-8 {a sweep without the design length fails} -body {
    capture_margin [list [row 1.0 0.1 0.0 100] [row 2.0 1.6 0.0 300]] 1.6 3.0 $sweep
} -returnCodes error -result {the sweep has no row at the design length}

test capture-9 {a row with a missing figure fails} -body {
    capture_margin [list [dict create length 3.0 q_rise 1.6]] 1.6 3.0 $sweep
} -returnCodes error -match glob -result {row without q_fall*}

# WORST SAMPLE
set samples [list {qi_min 1.59 q_max 0.002} {qi_min 1.31 q_max 0.001}]

test extreme-1 {lowest of unequal samples} -body {
    list [extreme $samples qi_min lowest] [extreme [lreverse $samples] qi_min lowest]
} -result {1.31 1.31}

test extreme-2 {highest of unequal samples} -body {
    list [extreme $samples q_max highest] [extreme [lreverse $samples] q_max highest]
} -result {0.002 0.002}

test extreme-3 {no samples fails} -body {
    extreme {} qi_min lowest
} -returnCodes error -result {no rows for qi_min}

test extreme-4 {a sample without the figure fails} -body {
    extreme [list {q_max 0.001}] qi_min lowest
} -returnCodes error -match glob -result {row without qi_min*}

test extreme-5 {an unknown sense fails} -body {
    extreme $samples qi_min worst
} -returnCodes error -result {unknown sense worst}

# NGSPICE OUTPUT
test parse-1 {result rows are read} -body {
    parse_rows deck "x\nrow length=1.5 q_rise=1.6 q_fall=1e-9 width_ps=212.5\n"
} -result {{length 1.5 q_rise 1.6 q_fall 1e-9 width_ps 212.5}}

test parse-2 {a failed measure leaves an empty value and fails} -body {
    parse_rows deck "row length=1.5 q_rise=1.6 width_ps=\n"
} -returnCodes error -match glob -result {deck.sp: unparsed value 'width_ps='*}

test parse-3 {a log without rows fails} -body {
    parse_rows deck "ngspice stopped\n"
} -returnCodes error -result {deck.sp printed no result rows}

# PARAMETRISED NETLIST
set netlist ".subckt c Z CMP VGND VPWR VNB VPB
XMNZ Z CMP VGND VNB sky130_fd_pr__nfet_01v8 L=3 W=0.42 nf=1 m=1
XMK CMP Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=1 W=0.42 nf=1 m=1
.ends"

test netlist-1 {delay nfet and keeper become parameters} -body {
    set text [parametrise $netlist]
    list [regexp {XMNZ .* L=\{ldelay\} W=0.42} $text] [regexp {XMK .* L=\{lkeep\} W=\{wkeep\}} $text]
} -result {1 1}

test netlist-2 {a netlist without the delay nfet fails} -body {
    parametrise [string map {CMP CLK} $netlist]
} -returnCodes error -match glob -result {expected one delay device*}

test netlist-3 {a netlist with two keepers fails} -body {
    parametrise "$netlist\nXMK2 VPWR Z CMP VPB sky130_fd_pr__pfet_01v8_hvt L=1 W=0.42"
} -returnCodes error -match glob -result {expected one keeper device*}

cleanupTests
