package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file normalize [exec mktemp -d]]

set ::char_test 1
source [file join [file dirname [info script]] .. char char.tcl]
cd $root

proc search_row {tpass tfail {status 1} {pass_ok 1}} {
    return [dict create rise 1 clock 0 data 0 old 0 q_before 0.0 ref 425.5 pass_ok $pass_ok status $status \
        tpass $tpass tfail $tfail bracket [expr {$tpass - $tfail}] probes 9]
}

# A stand-in for ngspice that prints a stored log, to run the whole command
# on a broken simulation in a few milliseconds.
proc fake_run {log {netlist tests/cases/sizing_extracted.spice} {deck delay}} {
    set folder [makeDirectory fake_ngspice]
    set script [file join $folder ngspice]
    set handle [open $script w]
    puts $handle "#!/bin/sh\ncat [file normalize $log]"
    close $handle
    file attributes $script -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$folder:$saved"
    set ::env(CHAR_OUT) [makeDirectory char_out]
    set status [catch {exec tclsh char/char.tcl run tt_025C_1v80 deflux_hd__cgdfxtn_1 $deck $netlist} output]
    set ::env(PATH) $saved
    unset ::env(CHAR_OUT)
    return [list $status $output]
}

# SEARCH RESULTS
test char-search-1 {a bracket of exactly 1 ps gives the passing side} -body {
    search_result [search_row 901.0 900.0] point 1.0
} -result 901.0

test char-search-2 {a bracket just past 1 ps fails} -body {
    search_result [search_row 901.001 900.0] point 1.0
} -returnCodes error -match glob -result {point: search ended 1.001 ps wide, past 1.0 ps}

test char-search-3 {a bracket in the wrong order fails} -body {
    search_result [search_row 900.0 900.5] point 1.0
} -returnCodes error -match glob -result {point: search ended -0.5 ps wide*}

test char-search-4 {an ample value that does not pass fails} -body {
    search_result [search_row 901.0 900.0 1 0] point 1.0
} -returnCodes error -result {point: the ample value does not pass}

test char-search-5 {a floor that passes fails a setup or hold} -body {
    search_result [search_row -4000.0 -4000.0 2] point 1.0
} -returnCodes error -result {point: the failing end of the bracket passes at -4000.0 ps}

test char-search-6 {a floor that passes is the width where clamped} -body {
    search_result [search_row 834.3 834.3 2] point 1.0 1
} -result 834.3

test char-search-7 {a search past its probe count fails} -body {
    search_result [search_row 950.0 900.0 3] point 1.0
} -returnCodes error -result {point: no bracket after 9 probes, pass 950.0 ps, fail 900.0 ps}

test char-search-8 {a search that ends on the ample value fails} -body {
    search_result [search_row 7000.0 6999.5] point 1.0
} -returnCodes error -result {point: nothing short of the ample 7000.0 ps passes}

test char-search-9 {an unknown status fails} -body {
    search_result [search_row 901.0 900.0 0] point 1.0
} -returnCodes error -result {point: the search ended with status 0}

test char-search-10 {a row without its bracket fails} -body {
    search_result [dict remove [search_row 901.0 900.0] bracket] point 1.0
} -returnCodes error -result {point: no figure bracket}

test char-table-1 {Q away from the old value before the edge fails} -body {
    search_table [list [dict replace [search_row 901.0 900.0] q_before 1.79]] deck 1.8 1
} -returnCodes error -match glob -result {deck point rise=1 clock=0 data=0: Q is 1.790 V before the test edge, not low}

test char-table-2 {a table with a point missing fails} -body {
    search_table [lrepeat 17 [search_row 901.0 900.0]] deck 1.8 18
} -returnCodes error -result {deck: 17 points, not 18}

test char-table-3 {the two data edges split rise first} -body {
    edge_tables [concat [lrepeat 9 1.0] [lrepeat 9 2.0]]
} -result [list rise [lrepeat 9 1.0] fall [lrepeat 9 2.0]]

test char-table-4 {a constraint missing fails} -body {
    edge_tables [lrepeat 17 1.0]
} -returnCodes error -result {17 constraints, not 18}

test char-rows-1 {a figure of nan fails} -body {
    parse_rows deck "row slew=0 cell_rise=nan"
} -returnCodes error -result {deck.sp: unparsed value 'cell_rise=nan' in: row slew=0 cell_rise=nan}

test char-rows-2 {a figure of inf fails} -body {
    parse_rows deck "row slew=0 cell_rise=-inf"
} -returnCodes error -result {deck.sp: unparsed value 'cell_rise=-inf' in: row slew=0 cell_rise=-inf}

# WIDER WIDTH
test char-width-1 {the wider of the two values of D, wider one captured high} -body {
    wider_widths {300.0 900.0 2501.0 200.0 950.0 2501.0 600.0 834.3 2501.0 500.0 834.3 2501.0}
} -result {active {300.0 950.0 2501.0} inactive {600.0 834.3 2501.0}}

test char-width-2 {the wider of the two values of D, wider one captured low} -body {
    wider_widths {200.0 950.0 2501.0 300.0 900.0 2501.0 500.0 834.3 2501.0 600.0 834.3 2501.0}
} -result {active {300.0 950.0 2501.0} inactive {600.0 834.3 2501.0}}

test char-width-3 {a width missing fails} -body {
    wider_widths {200.0 950.0 2501.0 300.0 900.0 2501.0 500.0 834.3 2501.0 600.0 834.3}
} -returnCodes error -result {11 widths, not 12}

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
test char-guard-1 {each row of a hold table takes its own band} -body {
    guarded {100.0 100.0 100.0 400.0 400.0 400.0 -50.0 -50.0 -50.0} {10.0 20.0 30.0}
} -result {110.0 110.0 110.0 420.0 420.0 420.0 -20.0 -20.0 -20.0}

test char-guard-2 {a table short of a point fails} -body {
    guarded {100.0 100.0} {10.0 20.0 30.0}
} -returnCodes error -result {2 holds and 3 bands, not 9 and 3}

test char-guard-3 {the deviation of unequal samples in both orders} -body {
    list [lrange [statistics {10.0 14.0}] 0 1] [lrange [statistics {14.0 10.0}] 0 1]
} -result [list [list 12.0 [expr {sqrt(8.0)}]] [list 12.0 [expr {sqrt(8.0)}]]]

test char-guard-4 {a single sample fails} -body {
    statistics {10.0}
} -returnCodes error -result {a standard deviation needs two samples, got 1}

# Figures of the sampled corner in a scratch tree: nominal holds of 100 ps
# at every point, and samples spread by the given deviation in each of the
# six rows, rise first.
proc guard_tree {spreads} {
    set out [makeDirectory guard_[incr ::guard_trees]]
    set saved $::char_out
    set ::char_out $out
    set corner $::sigma_corner
    file mkdir $out/$corner/cell/hold
    spit $out/$corner/cell/hold/figures.txt [list rise [lrepeat 9 100.0] fall [lrepeat 9 100.0]]
    for {set seed 1} {$seed <= $::samples} {incr seed} {
        set values [lmap spread $spreads { expr {100.0 + ($seed % 2 ? $spread : -$spread)} }]
        file mkdir $out/$corner/cell/sigma_$seed
        spit $out/$corner/cell/sigma_$seed/figures.txt $values
    }
    set bands [lindex [guard_bands cell] 0]
    set ::char_out $saved
    return [dict map {edge values} $bands { lmap value $values { format %.3f $value } }]
}
set guard_trees 0
proc band_of {spread} {
    set count $::samples
    set sigma [expr {$spread * sqrt(double(($count / 2) * 2 + ($count % 2)) / ($count - 1))}]
    return [format %.3f [expr {$::guard_sigmas * $sigma}]]
}

test char-guard-5 {each row keeps its own spread, spreads rising down the rows} -body {
    guard_tree {5.0 10.0 20.0 0.0 0.0 0.0}
} -result [list rise [list [band_of 5.0] [band_of 10.0] [band_of 20.0]] fall {0.000 0.000 0.000}]

test char-guard-6 {each row keeps its own spread, spreads falling down the rows, on the fall table} -body {
    guard_tree {0.0 0.0 0.0 20.0 10.0 5.0}
} -result [list rise {0.000 0.000 0.000} fall [list [band_of 20.0] [band_of 10.0] [band_of 5.0]]]

test char-guard-9 {a sample mean above the nominal hold adds its shift to the band} -body {
    format %.3f [lindex [guard_band {110.0 114.0} 100.0] 0]
} -result [format %.3f [expr {12.0 + 4.0 * sqrt(8.0)}]]

test char-guard-10 {a sample mean below the nominal hold leaves the band at four deviations} -body {
    format %.3f [lindex [guard_band {86.0 90.0} 100.0] 0]
} -result [format %.3f [expr {4.0 * sqrt(8.0)}]]

test char-guard-7 {a missing sample stops the guard band} -setup {
    set out [makeDirectory guard_missing]
    set saved $::char_out
    set ::char_out $out
} -body {
    guard_bands cell
} -cleanup {
    set ::char_out $saved
} -returnCodes error -match glob -result "cell $sigma_corner sigma_1: no figures*"

test char-guard-8 {a sample short of a row fails} -body {
    sample_value {1.0 2.0 3.0 4.0 5.0} 0 "cell sigma"
} -returnCodes error -result {cell sigma: 5 holds in a sample, not 6}

# STATE NODES
test char-nodes-1 {the nets of a cell but its ports, with the wiring pieces, named in the instance} -body {
    state_nodes [slurp tests/cases/state_nodes.spice] twin
} -result {xdut.mid xdut.y__p1}

test char-nodes-2 {a cell with a port Q keeps Q at the top level} -body {
    state_nodes [slurp tests/cases/state_nodes.spice] flop
} -result {xdut.inner q}

test char-nodes-3 {an element the reader does not know fails} -body {
    state_nodes [slurp tests/cases/state_nodes_inductor.spice] twin
} -returnCodes error -result {unexpected element in twin: L0 Y out 1n}

test char-nodes-4 {a netlist without the cell fails} -body {
    state_nodes [slurp tests/cases/state_nodes.spice] absent_cell
} -returnCodes error -result {no .subckt absent_cell in the netlist}

# SEARCHES
# The search of the real template runs in ngspice with probes that set Q's
# level from a known answer: pass above it, fail at it and below. slope is
# a level on a ramp 40 ps each side, step a level that jumps, and flip a
# late level that always passes while the stored value ends wrong.
proc mock_probe {answer shape} {
    switch -- $shape {
        slope {
            return "let level = (tau - $answer) / 80\nif level gt 0.3\n  let level = 0.3\nend\nif level lt -0.5\n  let level = -0.5\nend\nlet end_ok = 1\nlet level = level - 1e-9 * (tau le $answer)"
        }
        step { return "let level = 0.3 * (tau gt $answer) - 0.5 * (tau le $answer)\nlet end_ok = 1" }
        flip { return "let level = 0.3\nlet end_ok = tau gt $answer" }
    }
}

# Batch ngspice wants one analysis in a run, so the reference runs an op.
proc mock_reference {answer} {
    return "op\ndestroy all\nlet before = old * 1.8\nlet ref = 100\nlet tlate = 0\nlet plateau = 0.3\nlet pass_ok = ample gt $answer"
}

proc mock_deck {name plan answers {shape slope} {extra {}}} {
    lassign $plan fields points
    set mocked {}
    foreach point $points answer $answers {
        dict set point @PROBE@ [mock_probe $answer $shape]
        dict set point @REFERENCE_PROBE@ [mock_reference $answer]
        dict set point @LEAD_IN@ ""
        lappend mocked [dict merge $point $extra]
    }
    set folder [makeDirectory mock_$name]
    set empty [makeFile "* empty\n" mock_empty.spice]
    set fields [concat [list @MODELS@ $empty @NETLIST@ $empty @VDD@ 1.8 @TEMP@ 25 @INSTANCE@ "Rq q 0 1k" \
        @MAX_STEP@ 1n @MID@ 0.9 @LOW@ 0.36 @HIGH@ 1.44] $fields]
    write_deck $folder $name [file join $::decks constraint.sp] $fields $mocked
    return [run_deck $folder $name]
}

# Every result must be within the resolution above its answer. A probe a
# hair above the answer passes and prints as the answer, since ngspice
# prints six digits.
proc misses {results answers} {
    set missed {}
    foreach result $results answer $answers {
        if {!($result >= $answer && $result <= $answer + $::resolution)} { lappend missed "$result for $answer" }
    }
    return $missed
}

proc one_point {seed step {floor -4000.0}} {
    set point [search_point tt_025C_1v80 deflux_hd__cgdfxtn_1 0 "rise=1 clock=0 data=0" $::early_edge \
        [ramp_of 0.01] {0 {}} {0 {}} 1 $floor $seed $step 1 ""]
    return [list [search_fields tt_025C_1v80 deflux_hd__cgdfxtn_1 [list $point] 0 {}] [list $point]]
}

proc searched {name plan answers {shape slope} {clamped 0} {extra {}}} {
    set rows [mock_deck $name $plan $answers $shape $extra]
    return [search_table $rows $name 1.8 [llength $answers] $clamped]
}

foreach shape {slope step flip} {
    test char-seed-$shape-1 "a seed far below the answer widens up and finds it ($shape)" -body {
        misses [searched below_$shape [one_point 0 32.0] 1234.5 $shape] 1234.5
    } -result {}

    test char-seed-$shape-2 "a seed far above the answer widens down and finds it ($shape)" -body {
        misses [searched above_$shape [one_point 5000 32.0] 1234.5 $shape] 1234.5
    } -result {}

    test char-seed-$shape-3 "a whole bracket without a seed finds it ($shape)" -body {
        misses [searched whole_$shape [one_point "" 0] -1234.5 $shape] -1234.5
    } -result {}
}

# Grids whose answers rise and fall along both axes, in both orders.
set rising {100.5 210.5 330.5 160.5 260.5 390.5 420.5 570.5 700.5}
set falling [lreverse $rising]
foreach name {rising falling} {
    test char-grid-$name "each point of a grid of $name answers is found from its neighbours" -body {
        set answers [concat [set $name] [lmap value [set $name] { expr {$value + 37.0} }]]
        misses [searched grid_$name [constraint_deck tt_025C_1v80 deflux_hd__cgdfxtn_1 setup {}] $answers] $answers
    } -result {}
}

test char-width-floor-1 {a pulse that passes at the floor is clamped to it, other points are found} -body {
    set plan [width_deck tt_025C_1v80 deflux_hd__cgdfxtn_1 {}]
    set floors [lmap point [lindex $plan 1] { dict get $point @FLOOR@ }]
    set answers [lmap floor $floors index [range 12] { expr {$index % 3 == 0 ? 226.5 + $index : $floor - 50.0} }]
    set results [searched width_floor $plan $answers slope 1]
    list [lmap result $results floor $floors index [range 12] { expr {$index % 3 == 0 ? "" : $result - $floor} }] \
        [misses [lmap result $results index [range 12] { expr {$index % 3 == 0 ? $result : 0} }] \
            [lmap answer $answers index [range 12] { expr {$index % 3 == 0 ? $answer : -0.5} }]]
} -result [list [lrepeat 4 {} 0.0 0.0] {}]

test char-width-floor-2 {a width seed below the floor starts from the floor and finds the answer} -body {
    set plan [width_deck tt_025C_1v80 deflux_hd__cgdfxtn_1 {}]
    set floors [lmap point [lindex $plan 1] { dict get $point @FLOOR@ }]
    set answers [lmap floor $floors { expr {$floor + 300.5} }]
    misses [searched width_above $plan $answers slope 1 {@SEED@ 0}] $answers
} -result {}

test char-never-1 {a setup whose floor passes fails} -body {
    searched never_fails [one_point 0 32.0] -5000.0
} -returnCodes error -match glob -result {never_fails point rise=1 clock=0 data=0: the failing end of the bracket passes at -4000*}

test char-never-2 {a setup that never passes short of the ample value fails} -body {
    searched never_passes [one_point 0 32.0] 8000.0
} -returnCodes error -match glob -result {never_passes point rise=1 clock=0 data=0: the ample value does not pass}

test char-never-3 {a search past its probe limit fails} -body {
    searched limited [one_point 0 32.0] 1234.5 step 0 {@PROBE_LIMIT@ 4}
} -returnCodes error -match glob -result {limited point rise=1 clock=0 data=0: no bracket after 4 probes*}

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
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: delay.sp: unparsed value 'delay=nan*}}

test char-run-3 {a failed measure stops the run with cell, corner and deck named} -body {
    fake_run tests/cases/char_delay_measure.out
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: delay.sp: ngspice reported: Error: measure  cross*}}

test char-run-4 {a log with no rows stops the run} -body {
    fake_run tests/cases/char_delay_empty.out
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: delay.sp printed no result rows*}}

test char-run-5 {a capture that leaves Q at the wrong level stops the run} -body {
    fake_run tests/cases/char_delay_level.out
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: delay point 0,0: Q is 0.900 V after the rising capture, not high*}}

test char-run-6 {a table with runs missing stops the run} -body {
    fake_run tests/cases/char_delay_short.out
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 delay: delay: 2 runs, not 98*}}

test char-run-7 {a setup whose floor passes stops the run with cell, corner and deck named} -body {
    fake_run tests/cases/char_setup_floor.out tests/cases/sizing_extracted.spice setup
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 setup: setup point rise=1 clock=0 data=0: the failing end of the bracket passes at -4000 ps*}}

test char-run-8 {a search log cut off in a row stops the run with cell, corner and deck named} -body {
    fake_run tests/cases/char_setup_truncated.out tests/cases/sizing_extracted.spice setup
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 setup: setup.sp: unparsed value 'da'*}}

test char-run-10 {a search log with points missing stops the run} -body {
    fake_run tests/cases/char_setup_short.out tests/cases/sizing_extracted.spice setup
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 setup: setup: 2 points, not 18*}}

test char-run-9 {a garbled search row stops the run} -body {
    fake_run tests/cases/char_setup_garbled.out tests/cases/sizing_extracted.spice setup
} -match glob -result {1 {char: deflux_hd__cgdfxtn_1 tt_025C_1v80 setup: setup.sp: unparsed value 'tpass=83*.2.1'*}}

# MODEL SUBSET
# The first rising and falling capture of each cell with the fet files alone
# and with the whole .lib section of the combined library.
proc subset_figures {cell models_text label} {
    set corner tt_025C_1v80
    set folder [file join [makeDirectory subset] $label]
    set models $folder.models.spice
    spit $models $models_text
    set netlist [file normalize build/extracted/$cell.spice]
    lassign [delay_deck $corner $cell [cell_nodes $netlist $cell]] fields points
    set fields [concat [common_fields $corner $cell $netlist $models] $fields]
    write_deck $folder delay [file join $::decks delay.sp] $fields [list [lindex $points 0] [lindex $points 49]]
    return [run_deck $folder delay]
}

foreach cell {deflux_hd__cgdfxtn_1 sky130_fd_sc_hd__dfxtp_1} number {1 2} {
    test char-subset-$number "the model subset gives $cell's figures within 0.1% of the whole library" -body {
        set dir [makeDirectory subset]
        models_file $dir/subset.spice tt
        set subset [subset_figures $cell [slurp $dir/subset.spice] ${cell}_subset]
        set whole [subset_figures $cell ".lib \"[pdk_dir]/libs.tech/combined/sky130.lib.spice\" tt\n" ${cell}_whole]
        set worst 0.0
        foreach own $subset other $whole {
            foreach key {delay transition energy} {
                set difference [expr {abs([dict get $own $key] - [dict get $other $key]) / abs([dict get $other $key])}]
                set worst [expr {max($worst, $difference)}]
            }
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
    set netlist [file normalize build/extracted/$cell.spice]
    lassign [delay_deck $corner $cell [cell_nodes $netlist $cell]] fields points
    set fields [concat [common_fields $corner $cell $netlist $models] $fields]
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
