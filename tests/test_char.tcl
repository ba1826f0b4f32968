package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file normalize [exec mktemp -d]]

set ::char_test 1
source [file join [file dirname [info script]] .. char char.tcl]
cd $root

proc bisection_row {tpass tfail {pass_ok 1} {fail_ok 1}} {
    return [dict create ref 425.5 pass_ok $pass_ok fail_ok $fail_ok tpass $tpass tfail $tfail tries 14]
}

proc constraint_row {old q_before} {
    return [dict create clock 0 data 0 old $old q_before $q_before ref 425.5 pass_ok 1 fail_ok 1 \
        tpass 900.5 tfail 900.0 tries 14]
}

# A stand-in for ngspice that prints a stored log, to run the whole command
# on a broken simulation in a few milliseconds.
proc fake_run {log {netlist tests/cases/sizing_extracted.spice}} {
    set folder [makeDirectory fake_ngspice]
    set script [file join $folder ngspice]
    set handle [open $script w]
    puts $handle "#!/bin/sh\ncat [file normalize $log]"
    close $handle
    file attributes $script -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$folder:$saved"
    set ::env(CHAR_OUT) [makeDirectory char_out]
    set status [catch {exec tclsh char/char.tcl run tt_025C_1v80 deflux_hd__cgdfxtn_1 delay $netlist} output]
    set ::env(PATH) $saved
    unset ::env(CHAR_OUT)
    return [list $status $output]
}

# BISECTION
test char-bisection-1 {a bracket of exactly 1 ps gives the passing side} -body {
    bisection_result [bisection_row 901.0 900.0] point 1.0
} -result 901.0

test char-bisection-2 {a bracket just past 1 ps fails} -body {
    bisection_result [bisection_row 901.001 900.0] point 1.0
} -returnCodes error -match glob -result {point: bisection ended 1.001 ps wide, past 1.0 ps}

test char-bisection-3 {an ample time that does not pass fails} -body {
    bisection_result [bisection_row 900.5 900.0 0 1] point 1.0
} -returnCodes error -result {point: the ample time does not pass}

test char-bisection-4 {a failing bracket that passes fails a setup or hold} -body {
    bisection_result [bisection_row 7000 -4000 1 0] point 1.0
} -returnCodes error -result {point: the failing bracket passes}

test char-bisection-5 {a pulse width whose shortest pulse passes is that pulse} -body {
    bisection_result [bisection_row 7000 2501.0 1 0] point 1.0 1
} -result 2501.0

test char-bisection-6 {a row without its bracket fails} -body {
    bisection_result [dict remove [bisection_row 901 900] tfail] point 1.0
} -returnCodes error -result {point: no figure tfail}

test char-constraint-1 {Q away from the old value before the edge fails} -body {
    constraint_table [list [constraint_row 0 1.79]] deck 1.8 1
} -returnCodes error -match glob -result {deck point 0,0: Q is 1.790 V before the test edge, not low}

test char-constraint-2 {a table with a point missing fails} -body {
    constraint_table [lrepeat 8 [constraint_row 0 0.0]] deck 1.8 9
} -returnCodes error -result {deck: 8 points, not 9}

test char-rows-1 {a figure of nan fails} -body {
    parse_rows deck "row slew=0 cell_rise=nan"
} -returnCodes error -result {deck.sp: unparsed value 'cell_rise=nan' in: row slew=0 cell_rise=nan}

test char-rows-2 {a figure of inf fails} -body {
    parse_rows deck "row slew=0 cell_rise=-inf"
} -returnCodes error -result {deck.sp: unparsed value 'cell_rise=-inf' in: row slew=0 cell_rise=-inf}

# WIDER WIDTH
test char-width-1 {the wider of the two values of D, wider one captured high} -body {
    wider_widths {300.0 900.0 2501.0 200.0 950.0 2501.0}
} -result {300.0 950.0 2501.0}

test char-width-2 {the wider of the two values of D, wider one captured low} -body {
    wider_widths {200.0 950.0 2501.0 300.0 900.0 2501.0}
} -result {300.0 950.0 2501.0}

test char-width-3 {a width missing fails} -body {
    wider_widths {200.0 950.0 2501.0 300.0 900.0}
} -returnCodes error -result {5 widths, not 6}

# MAXIMUM LOAD
set loads {0.001 0.01 0.1}
test char-load-1 {the slower row sets the limit, slower row last} -body {
    format %.4f [max_load $loads {{100 800 1200} {100 1000 2000}} 1500]
} -result 0.0550

test char-load-2 {the slower row sets the limit, slower row first} -body {
    format %.4f [max_load $loads {{100 1000 2000} {100 800 1200}} 1500]
} -result 0.0550

test char-load-3 {a transition just under the limit at the largest load keeps that load} -body {
    max_load $loads {{100 800 1499.9}} 1500
} -result 0.1

test char-load-4 {a transition past the limit at the smallest load fails} -body {
    max_load $loads {{1500.1 1600 1700}} 1500
} -returnCodes error -match glob -result {*past 1500 ps at the smallest load}

# GUARD BAND
test char-guard-1 {four standard deviations in proportion to each hold} -body {
    guarded {100.0 400.0} 0.05
} -result {120.0 480.0}

test char-guard-2 {a nominal hold too small to scale fails} -body {
    relative_sigma 5.0 0.4 point
} -returnCodes error -match glob -result {point: nominal hold 0.400 ps is too small*}

test char-guard-3 {the deviation of unequal samples in both orders} -body {
    list [lrange [statistics {10.0 14.0}] 0 1] [lrange [statistics {14.0 10.0}] 0 1]
} -result [list [list 12.0 [expr {sqrt(8.0)}]] [list 12.0 [expr {sqrt(8.0)}]]]

test char-guard-4 {a single sample fails} -body {
    statistics {10.0}
} -returnCodes error -result {a standard deviation needs two samples, got 1}

# Figures of two sampled corners in a scratch tree: nominal holds of 100 ps
# at every point, and samples spread by the given deviation at one point.
proc guard_tree {spread_corner spread_position spread} {
    set out [makeDirectory guard_[incr ::guard_trees]]
    set saved $::char_out
    set ::char_out $out
    foreach corner $::sigma_corners {
        foreach data_edge {rise fall} {
            file mkdir $out/$corner/cell/hold_$data_edge
            spit $out/$corner/cell/hold_$data_edge/figures.txt [lrepeat 9 100.0]
        }
        for {set seed 1} {$seed <= $::samples} {incr seed} {
            set values {}
            foreach position {0 1 2 3} {
                set offset 0.0
                if {$corner eq $spread_corner && $position == $spread_position} {
                    set offset [expr {$seed % 2 ? $spread : -$spread}]
                }
                lappend values [expr {100.0 + $offset}]
            }
            file mkdir $out/$corner/cell/sigma_$seed
            spit $out/$corner/cell/sigma_$seed/figures.txt $values
        }
    }
    set result [lindex [guard_fraction cell] 0]
    set ::char_out $saved
    return [format %.4f $result]
}
set guard_trees 0
set sigma_of_5 [format %.4f [expr {5.0 * sqrt(30.0 / 29.0) / 100.0}]]

test char-guard-5 {the largest deviation is taken, spread at the first sampled corner} -body {
    guard_tree tt_025C_1v80 1 5.0
} -result $sigma_of_5

test char-guard-6 {the largest deviation is taken, spread at the last sampled corner and point} -body {
    guard_tree ff_n40C_1v95 3 5.0
} -result $sigma_of_5

test char-guard-7 {a missing sample stops the guard band} -setup {
    set out [makeDirectory guard_missing]
    set saved $::char_out
    set ::char_out $out
} -body {
    guard_fraction cell
} -cleanup {
    set ::char_out $saved
} -returnCodes error -match glob -result {cell tt_025C_1v80 sigma_1: no figures*}

# DECK TEXT
test char-expand-1 {a template without a point block fails} -setup {
    set template [makeFile "* deck\n.end\n" nopoint.sp]
} -body {
    expand $template {} {}
} -returnCodes error -result {nopoint.sp has no point block}

test char-expand-2 {a field left without a value fails} -setup {
    set template [makeFile "* deck\n.control\n*@POINT\necho @A@ @B@\n*@END\n.endc\n" fields.sp]
} -body {
    expand $template {@A@ 1} {{}}
} -returnCodes error -result {fields.sp: no value for @B@}

test char-expand-3 {the point block repeats for every point} -setup {
    set template [makeFile "* deck\n*@POINT\necho @A@\n*@END\n.end\n" repeat.sp]
} -body {
    expand $template {} {{@A@ 1} {@A@ 2}}
} -result "* deck\necho 1\necho 2\n.end\n"

test char-pwl-1 {a data change ramps about its 50% time} -body {
    pwl 0 {{10 1}} 50e-12 1.8
} -result {0 0.0 {(10)*1e-9-(50e-12)/2} 0.0 {(10)*1e-9+(50e-12)/2} 1.8}

# STATES
test char-states-1 {the pin sequence visits all eight states} -body {
    llength [lsort -unique [event_states]]
} -result 8

test char-states-2 {captures and only captures change Q} -body {
    set changes {}
    set previous 0
    foreach state [event_states] {pin level label} $events {
        if {[lindex $state 2] != $previous} { lappend changes $label }
        set previous [lindex $state 2]
    }
    set changes
} -result {capture_rise capture_fall}

# BROKEN RUNS
test char-run-1 {a missing netlist stops the run with cell, corner and deck named} -body {
    fake_run tests/cases/char_delay_garbled.out tests/cases/no_such_netlist.spice
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: netlist *no_such_netlist.spice is missing*}}

test char-run-2 {a garbled ngspice row stops the run with cell, corner and deck named} -body {
    fake_run tests/cases/char_delay_garbled.out
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: delay.sp: unparsed value 'cell_rise=nan*}}

test char-run-3 {a failed measure stops the run with cell, corner and deck named} -body {
    fake_run tests/cases/char_delay_measure.out
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: delay.sp: ngspice reported: Error: measure  rise_at*}}

test char-run-4 {a log with no rows stops the run} -body {
    fake_run tests/cases/char_delay_empty.out
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: delay.sp printed no result rows*}}

test char-run-5 {a capture that leaves Q at the wrong level stops the run} -body {
    fake_run tests/cases/char_delay_level.out
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: delay point 0,0: Q is 0.900 V after the rising capture, not high*}}

test char-run-6 {a table with points missing stops the run} -body {
    fake_run tests/cases/char_delay_short.out
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: delay: 1 points, not 49*}}

# MODEL SUBSET
# One delay point of each cell with the fet files alone and with the whole
# .lib section of the combined library.
proc subset_figures {cell models_text label} {
    set corner tt_025C_1v80
    set folder [file join [makeDirectory subset] $label]
    set models $folder.models.spice
    spit $models $models_text
    lassign [delay_deck $corner $cell] fields points
    set fields [concat [common_fields $corner $cell [file normalize build/extracted/$cell.spice] $models] $fields]
    write_deck $folder delay [file join $::decks delay.sp] $fields [list [lindex $points 24]]
    set rows [run_deck $folder delay]
    return [lindex $rows 0]
}

foreach cell {deflux_hd__cgdfxtn_1 sky130_fd_sc_hd__dfxtp_1} number {1 2} {
    test char-subset-$number "the model subset gives $cell's figures within 0.1% of the whole library" -body {
        set dir [makeDirectory subset]
        models_file $dir/subset.spice tt
        set subset [subset_figures $cell [slurp $dir/subset.spice] ${cell}_subset]
        set whole [subset_figures $cell ".lib \"[pdk_dir]/libs.tech/combined/sky130.lib.spice\" tt\n" ${cell}_whole]
        set worst 0.0
        foreach key {cell_rise rise_transition cell_fall fall_transition rise_energy fall_energy} {
            set difference [expr {abs([dict get $subset $key] - [dict get $whole $key]) / abs([dict get $whole $key])}]
            set worst [expr {max($worst, $difference)}]
        }
        expr {$worst <= 0.001 ? "within" : "apart by [format %.3f [expr {100 * $worst}]]%"}
    } -result within
}

# THE KIT'S OWN MODELS
# The kit's ss and ff tables follow the models in libs.tech/ngspice, which
# signoff does not simulate. The characteriser's delay deck with those models
# must land within signoff's 10% median of the kit's dfxtp_1 tables there.
proc kit_model_error {corner} {
    set cell sky130_fd_sc_hd__dfxtp_1
    set process [dict get [corner_info $corner] process]
    set folder [file join [makeDirectory kit_models] $corner]
    set models $folder.models.spice
    spit $models ".lib \"[pdk_dir]/libs.tech/ngspice/sky130.lib.spice\" $process\n"
    lassign [delay_deck $corner $cell] fields points
    set fields [concat [common_fields $corner $cell [file normalize build/extracted/$cell.spice] $models] $fields]
    write_deck $folder delay [file join $::decks delay.sp] $fields $points
    set tables [delay_tables [run_deck $folder delay] delay [dict get [corner_info $corner] vdd] 49]
    set text [liberty_text [kit_liberty $corner]]
    set errors {}
    foreach key {cell_rise rise_transition cell_fall fall_transition} {
        set kit [join [dict get [liberty_table $text $cell Q rising_edge CLK $key] values]]
        foreach own [dict get $tables $key] reference $kit {
            lappend errors [expr {abs($own - 1e3 * $reference) / (1e3 * $reference)}]
        }
    }
    set errors [lsort -real $errors]
    set count [llength $errors]
    return [expr {($count % 2) ? [lindex $errors [expr {$count / 2}]]
        : ([lindex $errors [expr {$count / 2 - 1}]] + [lindex $errors [expr {$count / 2}]]) / 2.0}]
}

foreach corner {ss_100C_1v60 ff_n40C_1v95} number {1 2} {
    test char-kit-$number "with the kit's own models dfxtp_1 lands within 10% of the kit's $corner tables" -body {
        set error [kit_model_error $corner]
        expr {$error <= 0.10 ? "within" : "median [format %.1f [expr {100 * $error}]]%"}
    } -result within
}

cleanupTests
