package require tcltest
namespace import ::tcltest::*

set ::crosscheck_test 1
source [file join [file dirname [info script]] .. char crosscheck.tcl]

set corner tt_025C_1v80
set cell deflux_hd__cgdfxtn_1
set cases [file join $root tests cases]
set netlist [file join $root build extracted $cell.spice]
set pins_figures [result_folder $corner $cell pins]/figures.txt
set hold_figures [result_folder $corner $cell hold]/figures.txt
set runs [file join $root build crosscheck]

# CLOCK PIN CAPACITANCE
test cross-capacitance-1 {the estimate on the extracted netlist agrees with the characterised CLK_N capacitance} -body {
    set result [check_clock_capacitance $corner $cell $netlist $pins_figures]
    expr {abs([dict get $result ratio] - 1) <= 0.30}
} -result 1

test cross-capacitance-2 {the estimate adds both clock gates and the capacitors that leave the clock net} -body {
    set result [clock_gate_estimate $cases/crosscheck_gates.spice $cell $corner]
    list [lmap device [dict get $result devices] { dict get $device name }] \
        [format %.4f [dict get $result wiring]] [format %.4f [dict get $result total]]
} -result {{X8 X17} 1.0000 2.5158}

test cross-capacitance-3 {a doubled value fails in both orders} -body {
    list [catch {capacitance_agreement 3.6388 1.8194}] [catch {capacitance_agreement 1.8194 3.6388}]
} -result {1 1}

test cross-capacitance-4 {a halved value fails in both orders} -body {
    list [catch {capacitance_agreement 0.9097 1.8194}] [catch {capacitance_agreement 1.8194 0.9097}]
} -result {1 1}

test cross-capacitance-5 {values 29% apart agree and 31% apart do not} -body {
    list [catch {capacitance_agreement 1.29 1.0}] [catch {capacitance_agreement 1.31 1.0}] \
        [catch {capacitance_agreement 0.71 1.0}] [catch {capacitance_agreement 0.69 1.0}]
} -result {0 1 0 1}

test cross-capacitance-6 {the message of a failed comparison names both values} -body {
    capacitance_agreement 3.6388 1.8194
} -returnCodes error -result {clock pin: estimate 3.639 fF against characterised 1.819 fF, ratio 2.000, past 30%}

test cross-capacitance-7 {a device line with a garbled width fails} -body {
    clock_gate_estimate $cases/crosscheck_garbled.spice $cell $corner
} -returnCodes error -match glob -result {unparsed device line: X0 x__label1xt0 CLK_N__label9xt0 * w=0.6.5 l=0.15}

test cross-capacitance-8 {a device line short of a node fails} -body {
    clock_gate_estimate $cases/crosscheck_short.spice $cell $corner
} -returnCodes error -match glob -result {unparsed device line: X0 *}

test cross-capacitance-9 {a netlist without a CLK_N gate fails} -body {
    clock_gate_estimate $cases/crosscheck_nogate.spice $cell $corner
} -returnCodes error -result {deflux_hd__cgdfxtn_1 has no transistor gate on CLK_N}

test cross-capacitance-10 {a clock port that connects to nothing fails} -body {
    clock_gate_estimate $cases/crosscheck_nonet.spice $cell $corner
} -returnCodes error -result {deflux_hd__cgdfxtn_1 has no net CLK_N}

test cross-capacitance-11 {a missing netlist fails} -body {
    clock_gate_estimate $cases/crosscheck_missing.spice $cell $corner
} -returnCodes error -match glob -result {netlist */crosscheck_missing.spice is missing}

test cross-capacitance-12 {a missing pins figures file fails} -body {
    characterised_clock_capacitance $cases/crosscheck_missing.txt $corner
} -returnCodes error -match glob -result {no figures, */crosscheck_missing.txt is missing}

test cross-capacitance-13 {pins figures without clock charges fail} -setup {
    set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crosscheck_pins_[pid].txt]
    spit $path "charge_d_rise_active_q0 {d 1 3.07216}\n"
} -body {
    characterised_clock_capacitance $path $corner
} -cleanup {
    file delete $path
} -returnCodes error -result {no clock charge for a rising edge}

# HOLD BY A SWEEP
test cross-hold-1 {the sweep's first passing tau is within 2 ps of the searched hold at the middle point} -body {
    set result [hold_sweep $corner $cell $netlist $hold_figures $runs/test_hold_rise_$corner]
    list [expr {abs([dict get $result first] - [dict get $result hold]) <= 2.0}] \
        [string trim [slurp $runs/test_hold_rise_$corner/.spiceinit]]
} -result {1 {set num_threads=1}}

test cross-hold-2 {a missing figures file fails before any run} -body {
    list [catch {hold_sweep $corner $cell $netlist $cases/crosscheck_missing.txt $runs/test_missing} message] \
        $message [file exists $runs/test_missing]
} -match glob -result {1 {no figures, */crosscheck_missing.txt is missing} 0}

test cross-hold-3 {a sweep that passes at its lowest tau fails} -body {
    set taus {449.421 451.421 453.421}
    sweep_result {{clock 1 data 1 old 1 q_before 1.8 ref 664.38 pass_ok 1}
        {tau 449.421 ok 1} {tau 451.421 ok 1} {tau 453.421 ok 1}} $taus deck 1.8
} -returnCodes error -result {deck: the sweep passes at its lowest tau, 449.421 ps}

test cross-hold-4 {a failure above a pass fails} -body {
    set taus {449.421 451.421 453.421}
    sweep_result {{clock 1 data 1 old 1 q_before 1.8 ref 664.38 pass_ok 1}
        {tau 449.421 ok 0} {tau 451.421 ok 1} {tau 453.421 ok 0}} $taus deck 1.8
} -returnCodes error -result {deck: fails at 453.421 ps above a pass at 451.421 ps}

test cross-hold-5 {a figures file without nine rise holds fails} -body {
    hold_sweep $corner $cell $netlist [makeFile "fall {1 2 3}" holds_without_rise.txt] $runs/test_norise
} -returnCodes error -match glob -result {*hold sweep: no nine rise holds in *holds_without_rise.txt}

# SEEDED AGAINST WHOLE BRACKET
# The seeded result of one point, read from its deck's log in the build.
proc seeded {deck index} {
    set rows [parse_rows $deck [slurp [result_folder $::corner $::cell $deck]/$deck.log]]
    return [dict get [lindex $rows $index] tpass]
}

# setup point 6: rise, clock slew 1.5 ns, data 0.01 ns, whose neighbour one
# row up is about 300 ps away. hold point 4: the middle of the rise table.
# width point 0: the active pulse at the fastest slew; point 1 the same at
# 0.5 ns, which its floor clamps.
foreach {deck index} {setup 6 hold 4 width 0 width 1} {
    test cross-search-$deck-$index "the seeded search of $deck point $index agrees with a whole bracket within 1 ps" -body {
        set whole [whole_bracket $corner $cell $deck $index $netlist $runs/whole_${deck}_$index]
        set seed [seeded $deck $index]
        expr {abs($whole - $seed) <= 1.0 ? "agree" : "seeded $seed ps against whole $whole ps"}
    } -result agree
}

test cross-search-clamped {the width point at 0.5 ns is clamped to its floor in both searches} -body {
    list [seeded width 1] [whole_bracket $corner $cell width 1 $netlist $runs/whole_width_1b]
} -result {834.3 834.3}

# setup point 10: D falling, clock slew 0.01 ns, data slew 0.5 ns
test cross-accuracy-1 {the searched setup agrees within 1 ps with a search at a tenfold tighter reltol} -body {
    set tight [whole_bracket $corner $cell setup 10 $netlist $runs/tight_setup_10 "klu method=gear trtol=0.15 reltol=1e-4"]
    set seed [seeded setup 10]
    expr {abs($tight - $seed) <= 1.0 ? "agree" : "searched $seed ps against $tight ps"}
} -result agree

test cross-search-point {a point past the end of a deck fails} -body {
    deck_point $corner $cell setup $netlist 18
} -returnCodes error -result {setup has no point 18}

cleanupTests
