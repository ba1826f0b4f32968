package require tcltest
namespace import ::tcltest::*

set ::compare_test 1
source [file join [file dirname [info script]] .. study compare compare.tcl]

set cell_lib [liberty_text tests/cases/compare_cell.lib]
set garbled_lib [liberty_text tests/cases/compare_garbled.lib]
set delay_point {input_net_transition 0.1224740 total_output_net_capacitance 0.0090016}
set constraint_point {related_pin_transition 0.1224740 constrained_pin_transition 0.1224740}

proc bisection_row {tpass tfail {pass_ok 1} {fail_ok 1}} {
    return [dict create ref 542.5 pass_ok $pass_ok fail_ok $fail_ok tpass $tpass tfail $tfail tries 14]
}

proc kit {rise fall} {
    return [dict create rise $rise fall $fall]
}

# BISECTION RESULT
test compare-bisection-1 {a bracket just inside 1 ps gives the passing side} -body {
    bisection_result [bisection_row 918.999 918.0] deck 1.0
} -result 918.999

test compare-bisection-2 {a bracket just past 1 ps fails} -body {
    bisection_result [bisection_row 919.001 918.0] deck 1.0
} -returnCodes error -match glob -result {deck: bisection ended 1.001 ps wide, past 1.0 ps}

test compare-bisection-3 {an ample time that does not pass fails} -body {
    bisection_result [bisection_row 918.5 918.0 0 1] deck 1.0
} -returnCodes error -result {deck: the ample time does not pass}

test compare-bisection-4 {a failing bracket that passes fails} -body {
    bisection_result [bisection_row 918.5 918.0 1 0] deck 1.0
} -returnCodes error -result {deck: the failing bracket passes}

test compare-bisection-5 {a bracket in the wrong order fails} -body {
    bisection_result [bisection_row 918.0 918.5] deck 1.0
} -returnCodes error -match glob -result {deck: bisection ended -0.5 ps wide*}

test compare-bisection-6 {a result row without its bracket fails} -body {
    bisection_result [dict create ref 542.5 pass_ok 1 fail_ok 1 tpass 918.0] deck 1.0
} -returnCodes error -result {deck: no figure tfail}

# LARGER OF TWO DATA EDGES
test compare-larger-1 {the larger setup is picked in both orders} -body {
    list [larger {rise 918.9 fall 888.2}] [larger {fall 888.2 rise 918.9}]
} -result {{rise 918.9} {rise 918.9}}

test compare-larger-2 {the larger setup on the other edge is picked in both orders} -body {
    list [larger {rise 69.4 fall 126.3}] [larger {fall 126.3 rise 69.4}]
} -result {{fall 126.3} {fall 126.3}}

test compare-larger-3 {negative holds give the one nearer zero} -body {
    list [larger {rise -41.0 fall -54.7}] [larger {fall -54.7 rise -41.0}]
} -result {{rise -41.0} {rise -41.0}}

# ENERGY OF ONE CAPTURE
test compare-energy-1 {method one is the difference over the captures} -body {
    energy_difference 1545.5 45.5 8
} -result 187.5

test compare-energy-2 {a window without captures fails} -body {
    energy_difference 45.5 45.5 0
} -returnCodes error -result {no captures in the window}

test compare-energy-3 {method one takes the mean of the windows with D held low and high} -body {
    list [method_one 1545.5 40.5 50.5 8] [method_one 1545.5 50.5 40.5 8]
} -result {187.5 187.5}

test compare-energy-4 {a window adds supply, clock and data energy after checking Q} -body {
    window_energy deck {{q_start 0.002 q_end 0.001 e_supply 120.5 e_clock 30.25 e_data 4.25}} 0 8
} -result 155.0

test compare-energy-5 {a window that ends on the wrong level fails} -body {
    window_energy deck {{q_start 1.79 q_end 1.79 e_supply 120.5 e_clock 30.25 e_data 4.25}} 1 1
} -returnCodes error -result {deck: Q is 1.790 V at the window end, not low}

set windows {{0 50} {1 160} {2 245} {3 360} {4 450}}

test compare-slope-1 {least-squares slope through points off the line} -body {
    list [least_squares_slope $windows] [least_squares_slope [lreverse $windows]] \
        [least_squares_slope [lsort -index 1 -decreasing $windows]]
} -result {100.0 100.0 100.0}

test compare-slope-2 {least-squares slope with unequal spacing in both orders} -body {
    set points {{0 10} {1 25} {4 50}}
    list [format %.6f [least_squares_slope $points]] [format %.6f [least_squares_slope [lreverse $points]]]
} -result {9.615385 9.615385}

test compare-slope-3 {a single capture count fails} -body {
    least_squares_slope {{2 245} {2 250}}
} -returnCodes error -result {a slope needs two different capture counts}

# SECOND METHOD AGREEMENT
test compare-agree-1 {method two just inside 10% above method one} -body {
    format %.4f [check_agreement energy 109.99 100.0 0.10]
} -result 0.0999

test compare-agree-2 {method two just past 10% above method one fails} -body {
    check_agreement energy 110.01 100.0 0.10
} -returnCodes error -match glob -result {energy: 110 against 100 differs by 10.01%, past 10%}

test compare-agree-3 {just inside and just past 10% below} -body {
    list [catch {check_agreement energy 90.01 100.0 0.10}] [catch {check_agreement energy 89.99 100.0 0.10}]
} -result {0 1}

# LIBERTY READER
test compare-liberty-1 {a table value at a grid point} -body {
    table_value [liberty_table $cell_lib test_dff_1 Q rising_edge CLK cell_rise] $delay_point
} -result 0.27

test compare-liberty-2 {an interpolated value, linear in each slew} -body {
    format %.6f [table_value [liberty_table $cell_lib test_dff_1 D setup_rising CLK rise_constraint] $constraint_point]
} -result 0.126491

test compare-liberty-3 {on the grid in one slew, between points in the other} -body {
    format %.6f [table_value [liberty_table $cell_lib test_dff_1 D setup_rising CLK rise_constraint] \
        {related_pin_transition 0.01 constrained_pin_transition 0.25}]
} -result 0.197959

test compare-liberty-4 {a missing cell fails} -body {
    liberty_table $cell_lib test_dff_2 Q rising_edge CLK cell_rise
} -returnCodes error -result {no cell test_dff_2 in the Liberty file}

test compare-liberty-5 {a table with a short row fails} -body {
    liberty_table $garbled_lib short_row_dff_1 Q rising_edge CLK cell_rise
} -returnCodes error -match glob -result {garbled table: *has a row of 2, not 3}

test compare-liberty-6 {a table with a value that is no number fails} -body {
    liberty_table $garbled_lib bad_number_dff_1 Q rising_edge CLK cell_rise
} -returnCodes error -match glob -result {garbled table: '0.25O0000000' in values*}

test compare-liberty-7 {an index without its closing parenthesis fails} -body {
    liberty_table $garbled_lib unterminated_dff_1 Q rising_edge CLK cell_rise
} -returnCodes error -result {cell unterminated_dff_1: unexpected ';' in index_1}

test compare-liberty-8 {a cell that is never closed fails} -body {
    liberty_table [liberty_text tests/cases/compare_unclosed.lib] open_dff_1 Q rising_edge CLK cell_rise
} -returnCodes error -result {cell open_dff_1: unbalanced braces}

test compare-liberty-9 {a point outside the table fails} -body {
    table_value [liberty_table $cell_lib test_dff_1 Q rising_edge CLK cell_rise] \
        {input_net_transition 0.2 total_output_net_capacitance 0.0090016}
} -returnCodes error -match glob -result {0.2 is outside *}

test compare-liberty-10 {a missing Liberty file fails} -body {
    liberty_text tests/cases/compare_missing.lib
} -returnCodes error -result {Liberty file tests/cases/compare_missing.lib is missing}

test compare-liberty-11 {an arc the pin does not have fails} -body {
    liberty_table $cell_lib test_dff_1 D hold_rising CLK rise_constraint
} -returnCodes error -result {test_dff_1 pin D has 0 hold_rising arcs from CLK}

# NGSPICE OUTPUT
test compare-parse-1 {result rows are read} -body {
    parse_rows deck "x\nrow tcq_rise=542.54 tcq_fall=7.4053e2\n"
} -result {{tcq_rise 542.54 tcq_fall 7.4053e2}}

test compare-parse-2 {a garbled value fails} -body {
    parse_rows deck "row tcq_rise=542.54 tcq_fall=740.5.3\n"
} -returnCodes error -match glob -result {deck.sp: unparsed value 'tcq_fall=740.5.3'*}

test compare-parse-3 {a failed measure leaves an empty value and fails} -body {
    parse_rows deck "row tcq_rise= tcq_fall=740.53\n"
} -returnCodes error -match glob -result {deck.sp: unparsed value 'tcq_rise='*}

test compare-parse-4 {an ngspice error, even behind progress output, fails} -body {
    parse_rows deck " Reference value :  1.50771e-08Error: &tmid: no such variable.\nrow tcq_fall=740.53\n"
} -returnCodes error -match glob -result {deck.sp: ngspice reported: Reference value*Error: &tmid*}

test compare-parse-5 {an empty log fails} -body {
    parse_rows deck ""
} -returnCodes error -result {deck.sp printed no result rows}

test compare-figure-1 {a missing figure fails} -body {
    figure deck {{tcq_rise 542.54}} tcq_fall
} -returnCodes error -result {deck: no figure tcq_fall}

test compare-figure-2 {the last row holding a figure gives it} -body {
    figure deck {{tau 7500 ref 542.54} {tau -2000} {ref 542.6 tpass 918.9}} ref
} -result 542.6

test compare-figure-3 {clock to Q of both edges once Q took each level} -body {
    clock_to_q_figures deck {{q_settled 0.001 q_risen 1.8 q_end 0.0 tcq_rise 542.54 tcq_fall 740.53}}
} -result {tcq_rise 542.54 tcq_fall 740.53}

test compare-figure-4 {clock to Q fails when Q missed the rising capture} -body {
    clock_to_q_figures deck {{q_settled 0.001 q_risen 0.002 q_end 0.0 tcq_rise 542.54 tcq_fall 740.53}}
} -returnCodes error -result {deck: Q is 0.002 V after the rising capture, not high}

# KIT CLOCK TO Q
test compare-kit-1 {rise just inside 15% of the kit} -body {
    kit_check [kit 425.1 345.5] [kit 369.7 345.5] 0.15
} -result ok

test compare-kit-2 {rise just past 15% of the kit fails} -body {
    kit_check [kit 425.2 345.5] [kit 369.7 345.5] 0.15
} -returnCodes error -match glob -result {clock to Q, Q rise: * differs by 15.01%, past 15%}

test compare-kit-3 {fall just inside and just past 15% below the kit} -body {
    list [catch {kit_check [kit 369.7 293.7] [kit 369.7 345.5] 0.15}] \
        [catch {kit_check [kit 369.7 293.6] [kit 369.7 345.5] 0.15}]
} -result {0 1}

test compare-kit-4 {swapped edges fail even within 15%} -body {
    kit_check [kit 350.0 360.0] [kit 369.7 345.5] 0.15
} -returnCodes error -match glob -result {clock to Q edges are swapped*}

# AIMS
test compare-verdict-1 {an aim at its limit is met, just past it is not} -body {
    list [verdict 1.25 1.25] [verdict 1.2501 1.25] [verdict n/a 1.25]
} -result {met {not met} {not met}}

# MODELS AND PORTS
set netlist ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB
+ VPB VPWR Q
X0 Q a_1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 w=0.65 l=0.15
X1 a_2 a_3 a_4 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Cw0 CLK VGND 1.9e-17
.ends"

test compare-models-1 {model names are read from device lines} -body {
    used_models $netlist
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__special_nfet_01v8}

test compare-models-2 {a model the subset does not define fails} -body {
    check_models [used_models $netlist] [defined_models ".subckt  sky130_fd_pr__nfet_01v8 d g s b\n.ends"] dfxtp_1
} -returnCodes error -result {sky130_fd_pr__special_nfet_01v8, used by dfxtp_1, is not defined by the model subset}

test compare-models-3 {the PDK subset defines every model of both cells} -body {
    set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] compare_models_[pid].spice]
    set defined [defined_models [join [lmap file [models_file $path tt] {slurp $file}] \n]]
    file delete $path
    check_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8} $defined kit
} -result {}

test compare-ports-1 {ports are read across a continuation line} -body {
    subckt_ports $netlist sky130_fd_sc_hd__dfxtp_1
} -result {CLK D VGND VNB VPB VPWR Q}

test compare-ports-2 {the instance follows the netlist's port order} -body {
    instance sky130_fd_sc_hd__dfxtp_1 {CLK D VGND VNB VPB VPWR Q} CLK
} -result {Xdut clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1}

test compare-ports-3 {an unexpected port fails} -body {
    instance deflux_hd__cgdfxtn_1 {CLK_N D Q SET_B VPWR VGND VPB VNB} CLK_N
} -returnCodes error -result {deflux_hd__cgdfxtn_1 has an unexpected port SET_B}

test compare-ports-4 {a netlist without the cell fails} -body {
    subckt_ports $netlist deflux_hd__cgdfxtn_1
} -returnCodes error -result {no .subckt deflux_hd__cgdfxtn_1 in the netlist}

# RUNS
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] compare_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set out $scratch
spit $scratch/divider.sp "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\necho \"row half=\$&half\"\n.endc\n.end\n"
spit $scratch/broken.sp "* broken\nV1 a 0 1\nX1 a 0 no_such_cell\n.control\nop\necho \"row half=1\"\n.endc\n.end\n"

test compare-run-1 {each run has its own folder with one thread} -body {
    deck divider $scratch/divider.sp {}
    set rows [run_all {divider parse_rows}]
    list $rows [string trim [slurp $scratch/divider/.spiceinit]] [file exists $scratch/divider/divider.log]
} -result {{divider {{half 0.5}}} {set num_threads=1} 1}

test compare-run-2 {an ngspice failure fails the study and is listed with the others} -body {
    deck divider $scratch/divider.sp {}
    deck broken $scratch/broken.sp {}
    run_all {broken parse_rows divider parse_rows}
} -returnCodes error -match glob -result {1 of 2 runs failed:
ngspice failed on broken.sp: *}

test compare-run-3 {a deck field left without a value fails} -body {
    spit $scratch/field.sp "* field\n.include @MODELS@\n.end\n"
    deck field $scratch/field.sp {}
} -returnCodes error -result {field: no value for @MODELS@}

test compare-step-1 {a variant's decks carry its label and its own netlist} -setup {
    set cell_table [dict create deflux_hd__cgdfxtn_1 {CLK_N fall}]
    set instances [dict create deflux_hd__cgdfxtn_1 "Xdut clk d q vpwr 0 vpwr 0 deflux_hd__cgdfxtn_1"]
    set models_path $scratch/models_tt.spice
    set netlists [dict create deflux_hd__cgdfxtn_1 $scratch/drawn.spice]
} -body {
    set names [list [clock_to_q_deck deflux_hd__cgdfxtn_1 step_write_065 $scratch/write_065.spice] \
        [energy_deck deflux_hd__cgdfxtn_1 low 0 8 {} step_write_065 $scratch/write_065.spice] \
        [clock_to_q_deck deflux_hd__cgdfxtn_1]]
    set includes [lmap name $names {
        lindex [regexp -inline -line {^\.include (\S+/(?:drawn|write_065)\.spice)$} [slurp $scratch/$name/$name.sp]] 1
    }]
    list $names [lmap path $includes { file tail $path }]
} -cleanup {
    unset cell_table instances models_path netlists
} -result {{step_write_065_clock_to_q step_write_065_energy_low cgdfxtn_1_clock_to_q} {write_065.spice write_065.spice drawn.spice}}

test compare-step-2 {every variant applies to the drawn cut of the extraction} -body {
    set text [slurp tests/cases/sizing_variants.spice]
    set failed {}
    foreach {variant description edits} $variants {
        if {[catch {variant_netlist $text $variant} message]} { lappend failed $message }
    }
    set failed
} -result {}

# SIGNOFF BENCH MODE
test compare-bench-1 {run as a signoff bench, a missing netlist stops the run before any simulation} -body {
    set ::env(SIGNOFF_NETLIST) $scratch/bench/nokit_cells.spice
    set ::env(SIGNOFF_DIR) $scratch/bench
    file mkdir $scratch/bench
    set status [catch {exec tclsh study/compare/compare.tcl 2>@1} output]
    array unset ::env SIGNOFF_*
    list $status [string match "*nokit_cells.spice is missing*" $output] [file exists $scratch/bench/runs]
} -result {1 1 0}

file delete -force $scratch

cleanupTests
