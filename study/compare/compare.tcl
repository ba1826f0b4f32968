#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root common runs.tcl]
source [file join $root study variants.tcl]
set benches [file join $root study compare]
set out [file normalize build/study/compare]
set report_path [file normalize build/study/compare.txt]

# Run as a signoff bench, the cell comes from the netlist that signoff
# simulates and only the figures go to standard output.
set bench_mode [expr {[info exists env(SIGNOFF_NETLIST)] && [info exists env(SIGNOFF_DIR)]}]
if {$bench_mode} {
    set out [file normalize $env(SIGNOFF_DIR)/runs]
    set report_path [file normalize $env(SIGNOFF_DIR)/compare.txt]
}
set config signoff/deflux_hd.toml
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/sky130A
set liberty_path $pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# CONDITIONS
set corner tt_025C_1v80
set process tt
set vdd 1.80
set temp 25
set slew 0.1224740          ;# ns, 20% to 80% of a straight ramp
set ramp [expr {$slew / 0.6}]
set period 10.0             ;# ns, 100 MHz
set first_edge 2.5          ;# ns, active edges at first_edge + k * period
set timing_load 9.0016      ;# fF, the Liberty grid point 0.0090016 pF
set energy_load 5.0         ;# fF
set step 10p
set resolution 1.0          ;# ps
set window_cycles 8
set slope_cycles 4
set slope_captures {0 1 2 3 4}
set setup_range {7500 -2000} ;# ps, ample then failing
set hold_range {2000 -2000}

# AIMS AND BOUNDS
set aim_rise_ratio 1.25
set aim_fall_ratio 1.5
set aim_energy 150.0        ;# fJ
set energy_bound 0.10
set kit_bound 0.15

# cell clock_pin active_edge
set cells {
    deflux_hd__cgdfxtn_1     CLK_N fall
    sky130_fd_sc_hd__dfxtp_1 CLK   rise
}
set ours deflux_hd__cgdfxtn_1
set kit sky130_fd_sc_hd__dfxtp_1

proc fail {message} {
    if {![info exists ::compare_main]} { error $message }
    puts stderr "compare: $message"
    exit 1
}

proc short {cell} {
    regsub {^.*__} $cell {}
}

# MODELS AND NETLISTS
source [file join $root common models.tcl]

# WAVEFORMS
proc ns {value} {
    return [format %.7gn $value]
}

proc edge {index} {
    global first_edge period
    return [expr {$first_edge + $index * $period}]
}

proc clock_source {active_edge} {
    global vdd ramp period
    lassign [expr {$active_edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] before after
    set delay [expr {[edge 0] - $ramp / 2}]
    set width [expr {$period / 2 - $ramp}]
    return "$before $after [ns $delay] [ns $ramp] [ns $ramp] [ns $width] [ns $period]"
}

# Each change is {at level}, where at is the 50% time in ns and may be an
# expression of the deck's tau in ps.
proc data_source {start changes} {
    global vdd ramp
    set half [format %.7g [expr {$ramp / 2}]]
    set level [expr {$start * $vdd}]
    set text "0 $level"
    foreach change $changes {
        lassign $change at next
        append text " {($at-$half)*1e-9} $level"
        set level [expr {$next * $vdd}]
        append text " {($at+$half)*1e-9} $level"
    }
    return $text
}

# Every bench starts from the DC point, clocks in the opposite of the first
# value at edge 0 and the value itself at edge 1, so Q equals D from edge 1
# on, however the latch came out of the DC solution.
proc lead_in {value} {
    global period
    return [list [list [format %.7g [expr {[edge 1] - $period / 4}]] $value]]
}

# DECKS
proc deck {name template fields} {
    global out
    set text [string map $fields [slurp $template]]
    if {[regexp {@[A-Z_]+@} $text field]} { error "$name: no value for $field" }
    set folder $out/$name
    file mkdir $folder
    spit $folder/.spiceinit "set num_threads=1\n"
    spit $folder/$name.sp $text
    return $name
}

# A variant of a cell passes its own netlist and a label that names its runs.
proc common_fields {cell {netlist ""}} {
    global models_path netlists vdd temp
    lassign [dict get $::cell_table $cell] clock_pin active_edge
    if {$netlist eq ""} { set netlist [dict get $netlists $cell] }
    return [list @MODELS@ $models_path @NETLIST@ $netlist @VDD@ $vdd \
        @HALF@ [expr {$vdd / 2.0}] @TEMP@ $temp @CLOCK@ [clock_source $active_edge] \
        @INSTANCE@ [dict get $::instances $cell]]
}

proc clock_to_q_deck {cell {label ""} {netlist ""}} {
    global benches period step timing_load
    set changes [lead_in 0]
    lappend changes [list [edge 1]+[expr {$period / 4}] 1] [list [edge 2]+[expr {$period / 4}] 0]
    set fields [list @DATA@ [data_source 1 $changes] @LOAD@ ${timing_load}f @STEP@ $step \
        @STOP@ [ns [expr {[edge 3] + $period / 4}]] @SETTLED@ [ns [expr {[edge 1] + 0.2 * $period}]] \
        @RISEN@ [ns [expr {[edge 2] + 0.2 * $period}]] @RISE_EDGE@ [ns [edge 2]] @FALL_EDGE@ [ns [edge 3]]]
    if {$label eq ""} { set label [short $cell] }
    deck ${label}_clock_to_q $benches/clock_to_q.sp [concat [common_fields $cell $netlist] $fields]
}

# Setup moves the D edge towards the clock with D then held. Hold clocks in
# the new value, with ample setup, and moves its return past the clock.
proc constraint_deck {cell kind data_edge} {
    global benches period step timing_load vdd resolution setup_range hold_range
    set test [edge 2]
    set rising [expr {$data_edge eq "rise"}]
    if {$kind eq "setup"} {
        lassign [list [expr {!$rising}] $rising] old new
        set changes [lead_in $old]
        lappend changes [list "$test-tau/1000" $new]
        lassign $setup_range pass failing
    } else {
        lassign [list [expr {!$rising}] $rising] new old
        set changes [lead_in $old]
        lappend changes [list [expr {[edge 1] + $period / 4}] $new] [list "$test+tau/1000" $old]
        lassign $hold_range pass failing
    }
    set fields [list @DATA@ [data_source $new $changes] @LOAD@ ${timing_load}f @STEP@ $step \
        @STOP@ [ns [expr {$test + $period / 4}]] @SETTLED@ [ns [expr {[edge 1] + 0.2 * $period}]] \
        @EDGE@ [ns $test] @QEDGE@ [expr {$new ? "rise" : "fall"}] @SENSE@ [expr {$new ? 1 : -1}] \
        @TARGET@ [expr {$new * $vdd}] @PASS@ $pass @FAIL@ $failing @RESOLUTION@ $resolution]
    deck [short $cell]_${kind}_$data_edge $benches/constraint.sp [concat [common_fields $cell] $fields]
}

# D changes in the middle of the inactive phase of every capturing cycle of
# the window, which starts a quarter period after edge 1.
proc energy_deck {cell name start cycles capturing {label ""} {netlist ""}} {
    global benches period step energy_load
    set window [expr {[edge 1] + $period / 4}]
    set changes [lead_in $start]
    set level $start
    foreach cycle $capturing {
        set level [expr {!$level}]
        lappend changes [list [expr {[edge [expr {$cycle + 1}]] - $period / 4}] $level]
    }
    set fields [list @DATA@ [data_source [expr {!$start}] $changes] @LOAD@ ${energy_load}f @STEP@ $step \
        @START@ [ns $window] @STOP@ [ns [expr {$window + $cycles * $period}]]]
    if {$label eq ""} { set label [short $cell] }
    deck ${label}_energy_$name $benches/energy.sp [concat [common_fields $cell $netlist] $fields]
}

# The last row that holds the figure gives it.
proc figure {name rows key} {
    foreach row [lreverse $rows] {
        if {[dict exists $row $key]} { return [dict get $row $key] }
    }
    error "$name: no figure $key"
}

proc clock_to_q_figures {run rows} {
    check_level $run "before the rising capture" [figure $run $rows q_settled] 0 $::vdd
    check_level $run "after the rising capture" [figure $run $rows q_risen] 1 $::vdd
    check_level $run "after the falling capture" [figure $run $rows q_end] 0 $::vdd
    return [dict create tcq_rise [figure $run $rows tcq_rise] tcq_fall [figure $run $rows tcq_fall]]
}

# A window that starts with D high starts with Q high, and every capture
# toggles Q.
proc window_energy {run rows start captures} {
    check_level $run "at the window start" [figure $run $rows q_start] $start $::vdd
    check_level $run "at the window end" [figure $run $rows q_end] [expr {($start + $captures) % 2}] $::vdd
    set energy 0.0
    foreach key {e_supply e_clock e_data} {
        set energy [expr {$energy + [figure $run $rows $key]}]
    }
    return $energy
}

# FIGURES
proc larger {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [lindex $best 1]} { set best [list $key $value] }
    }
    if {$best eq ""} { error "no values to compare" }
    return $best
}

proc energy_difference {toggled constant captures} {
    if {$captures <= 0} { error "no captures in the window" }
    return [expr {double($toggled - $constant) / $captures}]
}

proc method_one {toggled low high captures} {
    return [energy_difference $toggled [expr {($low + $high) / 2.0}] $captures]
}

proc least_squares_slope {points} {
    set count [llength $points]
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    if {$count < 2} { error "a slope needs two points" }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} { error "a slope needs two different capture counts" }
    return [expr {$sxy / $sxx}]
}

proc relative_difference {value reference} {
    if {$reference == 0} { error "zero reference" }
    return [expr {abs($value - $reference) / abs($reference)}]
}

proc check_agreement {what value reference bound} {
    set difference [relative_difference $value $reference]
    if {$difference > $bound} {
        error "$what: [format %.4g $value] against [format %.4g $reference] differs by\
            [format %.2f [expr {100 * $difference}]]%, past [format %g [expr {100 * $bound}]]%"
    }
    return $difference
}

# Both edges within the bound of the kit, and in the kit's order.
proc kit_check {simulated liberty bound} {
    foreach edge {rise fall} {
        check_agreement "clock to Q, Q $edge" [dict get $simulated $edge] [dict get $liberty $edge] $bound
    }
    set sim_order [expr {[dict get $simulated rise] > [dict get $simulated fall]}]
    set kit_order [expr {[dict get $liberty rise] > [dict get $liberty fall]}]
    if {$sim_order != $kit_order} {
        error "clock to Q edges are swapped: simulated rise [dict get $simulated rise], fall\
            [dict get $simulated fall], kit rise [dict get $liberty rise], fall [dict get $liberty fall]"
    }
    return ok
}

proc verdict {value limit} {
    if {![string is double -strict $value]} { return "not met" }
    expr {$value <= $limit ? "met" : "not met"}
}

# LIBERTY
source [file join $root common read_liberty.tcl]

# REPORT HELPERS
proc ratio {value reference} {
    if {$reference <= 0} { return n/a }
    return [format %.2f [expr {double($value) / $reference}]]
}


# Sourcing the file for its tests defines the procedures only.
if {[info exists ::compare_test]} return
set ::compare_main 1
set started [clock milliseconds]

# NETLISTS AND MODELS
set cell_table [dict create]
foreach {cell clock_pin active_edge} $cells {
    dict set cell_table $cell [list $clock_pin $active_edge]
}
set netlists [dict create]
foreach cell [dict keys $cell_table] {
    dict set netlists $cell [file normalize build/extracted/$cell.spice]
}
if {$bench_mode} { dict set netlists $ours [file normalize $env(SIGNOFF_NETLIST)] }
if {![file exists [dict get $netlists $ours]]} { fail "[dict get $netlists $ours] is missing, run make all" }
if {![file exists [dict get $netlists $kit]]} {
    if {[catch {exec signoff extract $config $kit 2>@1} message]} {
        fail "signoff extract $kit failed: $message"
    }
    if {![file exists [dict get $netlists $kit]]} { fail "signoff extract wrote no [dict get $netlists $kit]" }
}

file delete -force $out $report_path
file mkdir $out
set models_path $out/models_$process.spice
if {[catch {models_file $models_path $process} model_list]} { fail $model_list }
set defined [defined_models [join [lmap file $model_list {slurp $file}] \n]]
set instances [dict create]
foreach cell [dict keys $cell_table] {
    set text [slurp [dict get $netlists $cell]]
    if {[catch {check_models [used_models $text] $defined $cell} message]} { fail $message }
    if {[catch {instance $cell [subckt_ports $text $cell] [lindex [dict get $cell_table $cell] 0]} line]} {
        fail $line
    }
    dict set instances $cell $line
}
if {[catch {liberty_text $liberty_path} liberty]} { fail $liberty }

# BENCHES
set names {}
set toggled {}
for {set cycle 1} {$cycle <= $window_cycles} {incr cycle} { lappend toggled $cycle }
foreach cell [dict keys $cell_table] {
    lappend names [clock_to_q_deck $cell]
    foreach kind {setup hold} {
        foreach data_edge {rise fall} {
            lappend names [constraint_deck $cell $kind $data_edge]
        }
    }
    lappend names [energy_deck $cell toggled 0 $window_cycles $toggled]
    lappend names [energy_deck $cell low 0 $window_cycles {}]
    lappend names [energy_deck $cell high 1 $window_cycles {}]
    lappend names [energy_deck $cell high_short 1 $slope_cycles {}]
    foreach captures $slope_captures {
        set capturing {}
        for {set cycle [expr {$slope_cycles - $captures + 1}]} {$cycle <= $slope_cycles} {incr cycle} {
            lappend capturing $cycle
        }
        lappend names [energy_deck $cell captures$captures 0 $slope_cycles $capturing]
    }
}

# sizing steps, outside signoff only
set step_windows [dict create toggled [list 0 $toggled] low {0 {}} high {1 {}}]
if {!$bench_mode} {
    file mkdir $out/netlists
    set drawn_text [slurp [dict get $netlists $ours]]
    foreach {variant description edits} $variants {
        if {[catch {variant_netlist $drawn_text $variant} text]} { fail "[dict get $netlists $ours]: $text" }
        set path $out/netlists/$variant.spice
        spit $path $text
        lappend names [clock_to_q_deck $ours step_$variant $path]
        dict for {window setting} $step_windows {
            lassign $setting start capturing
            lappend names [energy_deck $ours $window $start $window_cycles $capturing step_$variant $path]
        }
    }
}
set results [run_all [concat {*}[lmap name $names {list $name parse_rows}]]]

# FIGURES
set figures [dict create]
set problems {}
foreach cell [dict keys $cell_table] {
    set name [short $cell]
    if {[catch {
        set run ${name}_clock_to_q
        dict for {key value} [clock_to_q_figures $run [dict get $results $run]] {
            dict set figures $cell $key $value
        }

        foreach kind {setup hold} {
            foreach data_edge {rise fall} {
                set run ${name}_${kind}_$data_edge
                set rows [dict get $results $run]
                set start [expr {$kind eq "setup" ? $data_edge eq "fall" : $data_edge eq "rise"}]
                check_level $run "before the test" [figure $run $rows q_settled] $start $::vdd
                set last [lindex $rows end]
                dict set figures $cell ${kind}_$data_edge [bisection_result $last $run $resolution]
                dict set figures $cell ${kind}_reference_$data_edge [dict get $last ref]
            }
        }

        set windows [dict create toggled $window_cycles low 0 high 0 high_short 0]
        foreach count $slope_captures {
            dict set windows captures$count $count
        }
        dict for {window captures} $windows {
            set run ${name}_energy_$window
            dict set figures $cell energy_$window \
                [window_energy $run [dict get $results $run] [string match high* $window] $captures]
        }
        dict set figures $cell energy_one [method_one [dict get $figures $cell energy_toggled] \
            [dict get $figures $cell energy_low] [dict get $figures $cell energy_high] $window_cycles]
        set points [lmap count $slope_captures {list $count [dict get $figures $cell energy_captures$count]}]
        dict set figures $cell energy_two [least_squares_slope $points]
        set extra [expr {$window_cycles - $slope_cycles}]
        dict set figures $cell idle_low [energy_difference [dict get $figures $cell energy_low] \
            [dict get $figures $cell energy_captures0] $extra]
        dict set figures $cell idle_high [energy_difference [dict get $figures $cell energy_high] \
            [dict get $figures $cell energy_high_short] $extra]
    } message]} {
        lappend problems $message
    }
}

# SIZING STEPS
set steps [dict create]
if {!$bench_mode} {
    foreach {variant description edits} $variants {
        if {[catch {
            set run step_${variant}_clock_to_q
            set step [clock_to_q_figures $run [dict get $results $run]]
            dict for {window setting} $step_windows {
                lassign $setting start capturing
                set run step_${variant}_energy_$window
                dict set step energy_$window [window_energy $run [dict get $results $run] $start [llength $capturing]]
            }
            dict set step energy_one [method_one [dict get $step energy_toggled] [dict get $step energy_low] \
                [dict get $step energy_high] $window_cycles]
            dict set steps $variant $step
        } message]} {
            lappend problems $message
        }
    }
}
if {[llength $problems]} { fail [join $problems "\n"] }

# SECOND METHODS
foreach cell [dict keys $cell_table] {
    if {[catch {check_agreement "[short $cell] energy, method two against method one" \
            [dict get $figures $cell energy_two] [dict get $figures $cell energy_one] $energy_bound} message]} {
        lappend problems $message
    }
}

set kit_tables {
    tcq_rise Q rising_edge cell_rise
    tcq_fall Q rising_edge cell_fall
    setup_rise D setup_rising rise_constraint
    setup_fall D setup_rising fall_constraint
    hold_rise D hold_rising rise_constraint
    hold_fall D hold_rising fall_constraint
}
set at [dict create input_net_transition $slew total_output_net_capacitance [expr {$timing_load / 1000}] \
    related_pin_transition $slew constrained_pin_transition $slew]
set liberty_figures [dict create]
foreach {key pin timing_type table} $kit_tables {
    if {[catch {table_value [liberty_table $liberty $kit $pin $timing_type CLK $table] $at} value]} {
        fail "$liberty_path: $value"
    }
    dict set liberty_figures $key [expr {$value * 1000}]
}
set simulated [dict create rise [dict get $figures $kit tcq_rise] fall [dict get $figures $kit tcq_fall]]
set kit_liberty [dict create rise [dict get $liberty_figures tcq_rise] fall [dict get $liberty_figures tcq_fall]]
if {[catch {kit_check $simulated $kit_liberty $kit_bound} message]} { lappend problems $message }

# REPORT
proc line {format args} {
    global report
    append report [string trimright [format $format {*}$args]] \n
}

foreach cell [dict keys $cell_table] {
    foreach kind {setup hold} {
        lassign [larger [dict create rise [dict get $figures $cell ${kind}_rise] fall [dict get $figures $cell ${kind}_fall]]] edge value
        dict set figures $cell $kind $value
        dict set figures $cell ${kind}_edge $edge
    }
}

set report ""
line "%s against %s at %s (%s, %.2f V, %d C)." $ours $kit $corner $process $vdd $temp
line "Both netlists are written by signoff extract. Edges are straight ramps of %.7f ns" $slew
line "from 20%% to 80%%, and delays are taken at 50%%. Clock to Q, setup and hold are measured"
line "with %g fF on Q, energy with %g fF on Q and a %g MHz clock." $timing_load $energy_load [expr {1000 / $period}]
line ""
line "FIGURES"
line "%-34s %9s %9s %6s  %-19s %s" figure [short $ours] [short $kit] ratio aim verdict
set rows {
    tcq_rise   "clock to Q, Q rising (ps)"        rise_ratio
    tcq_fall   "clock to Q, Q falling (ps)"       fall_ratio
    energy_one "energy of one capture (fJ)"       energy
    setup_rise "setup, D rising (ps)"             ""
    setup_fall "setup, D falling (ps)"            ""
    setup      "setup, larger (ps)"               low
    hold_rise  "hold, D rising (ps)"              ""
    hold_fall  "hold, D falling (ps)"             ""
    hold       "hold, larger (ps)"                reported
    idle_low   "energy per cycle, D low (fJ)"     ""
    idle_high  "energy per cycle, D high (fJ)"    ""
}
foreach {key label aim} $rows {
    set value [dict get $figures $ours $key]
    set reference [dict get $figures $kit $key]
    set share [ratio $value $reference]
    switch -- $aim {
        rise_ratio { set aim_text "ratio <= $aim_rise_ratio"; set met [verdict $share $aim_rise_ratio] }
        fall_ratio { set aim_text "ratio <= $aim_fall_ratio"; set met [verdict $share $aim_fall_ratio] }
        energy { set aim_text "<= [format %g $aim_energy] fJ"; set met [verdict $value $aim_energy] }
        low { set aim_text "as low as possible"; set met "" }
        reported { set aim_text "reported"; set met "" }
        default { set aim_text ""; set met "" }
    }
    line "%-34s %9.1f %9.1f %6s  %-19s %s" $label $value $reference $share $aim_text $met
}
line ""
line "Ratios are %s over %s. None is given where %s's value is zero or negative." \
    [short $ours] [short $kit] [short $kit]
set edge_words {rise rising fall falling}
foreach kind {setup hold} {
    line "The larger %s is with D %s for %s and with D %s for %s." $kind \
        [dict get $edge_words [dict get $figures $ours ${kind}_edge]] [short $ours] \
        [dict get $edge_words [dict get $figures $kit ${kind}_edge]] [short $kit]
}
line "Energy counts the supply charge and the charge flowing into the clock and D pins, times VDD."
line "Energy per cycle with D held is the difference between windows of %d and %d cycles, which" \
    $window_cycles $slope_cycles
line "leaves out the tail of the capture before the window."

line ""
line "ENERGY OF ONE CAPTURE, TWO METHODS (fJ)"
line "Method one takes %d cycles with D toggling every cycle, less the mean of the same window" $window_cycles
line "with D held low and with D held high, over %d captures. Method two is the slope of a" $window_cycles
line "least-squares line through windows of %d cycles with %s and %s captures." $slope_cycles \
    [join [lrange $slope_captures 0 end-1] ", "] [lindex $slope_captures end]
line "%-10s %10s %10s %10s %6s  %s" cell "method one" "method two" difference bound "method two windows"
foreach cell [dict keys $cell_table] {
    set one [dict get $figures $cell energy_one]
    set two [dict get $figures $cell energy_two]
    set difference [relative_difference $two $one]
    set windows [join [lmap count $slope_captures {format %.1f [dict get $figures $cell energy_captures$count]}] " "]
    line "%-10s %10.1f %10.1f %9.1f%% %5g%%  %s" [short $cell] $one $two [expr {100 * $difference}] \
        [expr {100 * $energy_bound}] $windows
}

line ""
line "%s AGAINST THE KIT'S LIBERTY" [string toupper [short $kit]]
line "%-26s %12s %12s %11s  %s" figure simulated Liberty difference check
foreach {key label} {tcq_rise "clock to Q, Q rising (ps)" tcq_fall "clock to Q, Q falling (ps)"} {
    set value [dict get $figures $kit $key]
    set reference [dict get $liberty_figures $key]
    set difference [expr {100 * ($value - $reference) / $reference}]
    set bound [format %g [expr {100 * $kit_bound}]]
    line "%-26s %12.1f %12.1f %+10.1f%%  %s" $label $value $reference $difference \
        [expr {abs($difference) <= 100 * $kit_bound ? "within $bound%" : "past $bound%"}]
}
set sim_order [expr {[dict get $simulated rise] > [dict get $simulated fall] ? "rise > fall" : "rise <= fall"}]
set kit_order [expr {[dict get $kit_liberty rise] > [dict get $kit_liberty fall] ? "rise > fall" : "rise <= fall"}]
line "%-26s %12s %12s %11s  %s" "edge order" $sim_order $kit_order "" [expr {$sim_order eq $kit_order ? "same" : "swapped"}]
foreach {key label} {setup_rise "setup, D rising (ps)" setup_fall "setup, D falling (ps)"
        hold_rise "hold, D rising (ps)" hold_fall "hold, D falling (ps)"} {
    set value [dict get $figures $kit $key]
    set reference [dict get $liberty_figures $key]
    line "%-26s %12.1f %12.1f %+8.1f ps  %s" $label $value $reference [expr {$value - $reference}] "figure only"
}
line ""
line "Clock to Q is read at the grid point (%.7f ns, %.7f pF). The constraint tables hold" $slew [expr {$timing_load / 1000}]
line "0.01, 0.5 and 1.5 ns in both slews, so they are read linearly in each slew between"
line "0.01 and 0.5 ns. Constraints bend strongly with slew, so the reading can be off by tens"
line "of ps. The kit uses the same 10%% push-out of clock to Q (violation_delay_degrade_pct), but"
line "its reference run, output load, search resolution, the other constraint's margin and its"
line "simulator (HSPICE, runlvl=5) are not stated, and its netlist and models differ from ours."

line ""
line "SETUP AND HOLD SEARCH"
line "The D edge is bisected to %g ps. A point fails when clock to Q grows by more than 10%% over" $resolution
line "its value with ample time (setup %g ps, hold %g ps), or when Q ends more than 10%% of VDD" \
    [lindex $setup_range 0] [lindex $hold_range 0]
line "from the value to be stored. Setup is found with D then held, hold with ample setup. The"
line "data edge named for hold is the one that returns D after the clock edge, as in Liberty."
line "%-10s %-14s %12s %10s" cell search "ample tcq" found
foreach cell [dict keys $cell_table] {
    foreach kind {setup hold} {
        foreach data_edge {rise fall} {
            line "%-10s %-14s %9.1f ps %7.1f ps" [short $cell] "$kind, D $data_edge" \
                [dict get $figures $cell ${kind}_reference_$data_edge] [dict get $figures $cell ${kind}_$data_edge]
        }
    }
}

if {[dict size $steps]} {
    line ""
    line "SIZING STEPS"
    line "The extracted netlist of %s as built, with sizes and stack order varied in place." [short $ours]
    line "Clock to Q is taken with %g fF on Q and energy by method one, as above. Ratios are over %s." \
        $timing_load [short $kit]
    line "%-14s %9s %6s %9s %6s %10s  %s" variant tcq_rise ratio tcq_fall ratio energy_fJ description
    foreach {variant description edits} $variants {
        set step [dict get $steps $variant]
        line "%-14s %9.1f %6s %9.1f %6s %10.1f  %s" $variant \
            [dict get $step tcq_rise] [ratio [dict get $step tcq_rise] [dict get $figures $kit tcq_rise]] \
            [dict get $step tcq_fall] [ratio [dict get $step tcq_fall] [dict get $figures $kit tcq_fall]] \
            [dict get $step energy_one] $description
    }
}

line ""
line "%d ngspice runs, %d at a time, %.0f s wall, %.0f s CPU." [llength $names] [job_count] \
    [expr {([clock milliseconds] - $started) / 1000.0}] [cpu_seconds]

spit $report_path $report
if {!$bench_mode} {
    puts -nonewline $report
} else {
    foreach {name value} [list \
            energy_fj [dict get $figures $ours energy_one] \
            tcq_rise_ps [dict get $figures $ours tcq_rise] \
            tcq_fall_ps [dict get $figures $ours tcq_fall] \
            tcq_rise_ratio [expr {[dict get $figures $ours tcq_rise] / [dict get $figures $kit tcq_rise]}] \
            tcq_fall_ratio [expr {[dict get $figures $ours tcq_fall] / [dict get $figures $kit tcq_fall]}] \
            setup_ps [dict get $figures $ours setup] \
            hold_ps [dict get $figures $ours hold]] {
        if {![string is double -strict $value]} { fail "figure $name has no value ($value)" }
        puts [format "%s = %.4g" $name $value]
    }
}
if {[llength $problems]} { fail [join $problems "\n"] }
