#!/usr/bin/env tclsh
# Sizing study of deflux_hd__cgdfxtn_1 on its extracted netlist.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root common runs.tcl]
source [file join $root study variants.tcl]
source [file join $root common models.tcl]
set cell deflux_hd__cgdfxtn_1
set extracted [file normalize build/extracted/$cell.spice]
set out [file normalize build/study]

# name, then process, vdd and temperature
set corners {
    tt_025C_1v80 {tt 1.80 25}
    ss_100C_1v60 {ss 1.60 100}
    ss_n40C_1v60 {ss 1.60 -40}
    fs_100C_1v60 {fs 1.60 100}
    fs_n40C_1v60 {fs 1.60 -40}
    ff_n40C_1v95 {ff 1.95 -40}
    sf_100C_1v60 {sf 1.60 100}
    sf_n40C_1v60 {sf 1.60 -40}
}

# model, gate net and diffusion nets, by base name
set delay_nfet {sky130_fd_pr__nfet_01v8 cmp {vgnd z}}
set keeper {sky130_fd_pr__pfet_01v8_hvt z {cmp vpwr}}

set pulse_corners {ss_100C_1v60 ss_n40C_1v60 fs_100C_1v60 fs_n40C_1v60}
set margin_limit 1.5
set sigma_limit 1.0
set pulse_samples 10
set margin_step 10p
set bisection_steps 9

proc fail {message} {
    if {![info exists ::sizing_main]} { error $message }
    puts stderr "sizing: $message"
    exit 1
}

proc corner {name} {
    if {![dict exists $::corners $name]} { error "unknown corner $name" }
    return [dict get $::corners $name]
}

proc models_path {process {mismatch 0}} {
    global out
    file mkdir $out/models
    set path $out/models/$process[expr {$mismatch ? "_mismatch" : ""}].spice
    models_file $path $process $mismatch
    return $path
}

# FIGURES
proc least {values} {
    if {![llength $values]} { error "no values" }
    return [tcl::mathfunc::min {*}$values]
}

proc verdict {value limit} {
    return [expr {$value >= $limit ? "met" : "below"}]
}

# WORST SAMPLE
proc extreme {rows key sense} {
    if {$sense ni {lowest highest}} { error "unknown sense $sense" }
    set best ""
    foreach row $rows {
        if {![dict exists $row $key]} { error "row without $key: $row" }
        set value [dict get $row $key]
        if {$best eq "" || ($sense eq "lowest" ? $value < $best : $value > $best)} {
            set best $value
        }
    }
    if {$best eq ""} { error "no rows for $key" }
    return $best
}

# WIRING CAPACITANCE
# Sum of the extracted capacitors with one end on the named net, in fF. A net
# is matched by its base name before the extractor's double underscore.
proc net_wiring_ff {text net} {
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match {C*} [lindex $fields 0]]} continue
        if {[llength $fields] < 4} { error "unparsed capacitor line: $line" }
        lassign $fields - a b value
        if {![string is double -strict $value]} { error "capacitor value '$value' is not a number: $line" }
        if {[lsearch -exact [lmap node [list $a $b] { regsub {__.*} $node {} }] $net] >= 0} {
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {!$found} { error "no capacitor on net $net" }
    return [expr {$total * 1e15}]
}

# A run that does not capture with the sink off prints margin 0 and no widths.
proc margin_rows {name log} {
    set rows [parse_rows $name $log]
    set cases {}
    foreach row $rows {
        foreach key {data slew margin} {
            if {![dict exists $row $key]} { error "$name.sp: row without $key: $row" }
        }
        set margin [dict get $row margin]
        if {$margin < 0} { error "$name.sp: negative margin in: $row" }
        if {$margin > 0} {
            foreach key {generated_ps narrowest_ps} {
                if {![dict exists $row $key]} { error "$name.sp: row without $key: $row" }
            }
        }
        lappend cases [list [dict get $row data] [dict get $row slew]]
    }
    if {[llength $rows] != 4 || [llength [lsort -unique $cases]] != 4} {
        error "$name.sp: expected four rows, both data edges at both slews, got [llength $rows]"
    }
    return $rows
}

proc edge {row} {
    return [expr {[dict get $row data] > 0 ? "rise" : "fall"}]
}

proc least_margin {rows} {
    set margins {}
    foreach row $rows { lappend margins [dict get $row margin] }
    return [least $margins]
}

# DECKS
# Every run has its own folder, because ngspice reads .spiceinit from its
# working folder and writes model warnings (bsim4v5.out) there.
proc deck {template name corner_name cell fields {seed ""}} {
    global out
    lassign [corner $corner_name] process vdd temp
    set models [models_path $process [expr {$seed ne ""}]]
    set text [string map [list @MODELS@ $models @CELL@ $cell @VDD@ $vdd \
        @HALF@ [expr {$vdd / 2.0}] @TEMP@ $temp {*}$fields] [slurp $template]]
    if {$seed ne ""} {
        set text [regsub {\n} $text "\n.option seed=$seed\n"]
    }
    if {[regexp {@[A-Z]+@} $text field]} { error "$template: no value for $field" }
    set folder $out/$name
    file delete -force $folder
    file mkdir $folder
    spit $folder/.spiceinit "set num_threads=1\n"
    spit $folder/$name.sp $text
    return $name
}

proc variant {name text} {
    file mkdir $::out/netlists
    set path $::out/netlists/$name.spice
    spit $path $text
    return $path
}

proc add {name parser} {
    dict set ::runs $name $parser
}

# STUDY
# Sourcing the file for its tests defines the procedures only.
if {[info exists ::sizing_test]} return
set ::sizing_main 1

if {![file exists $extracted]} { fail "$extracted is missing, run make extract" }
file mkdir $out
set netlist [slurp $extracted]
if {[catch {
    set design_length [device_value $netlist $delay_nfet l]
    set keeper_length [device_value $netlist $keeper l]
} message]} {
    fail "$extracted: $message"
}

set cell_file [variant extracted $netlist]
set runs {}

# pulse margin, nominal and mismatch
foreach corner $pulse_corners {
    set fields [list @STEPS@ $bisection_steps @STEP@ $margin_step]
    add [deck study/sizing/margin.sp margin_$corner $corner $cell_file $fields] margin_rows
    for {set seed 1} {$seed <= $pulse_samples} {incr seed} {
        add [deck study/sizing/margin.sp margin_${corner}_seed$seed $corner $cell_file $fields $seed] margin_rows
    }
}
add [deck study/sizing/margin.sp margin_fs_n40C_1v60_step5p fs_n40C_1v60 $cell_file \
    [list @STEPS@ $bisection_steps @STEP@ 5p]] margin_rows

# delay length in place
set delay_lengths {}
foreach change {-0.5 -0.25 0 0.25 0.5} {
    lappend delay_lengths [format %.6g [expr {$design_length + $change}]]
}
foreach length $delay_lengths {
    if {$length == $design_length} continue
    set path [variant delay_l$length [resize $netlist $delay_nfet l $length]]
    add [deck study/sizing/margin.sp margin_fs_n40C_1v60_delay_l$length fs_n40C_1v60 $path \
        [list @STEPS@ $bisection_steps @STEP@ $margin_step]] margin_rows
}

# sizing steps in place
set steps_corner fs_n40C_1v60
foreach {name description edits} $variants {
    if {[catch {edit_netlist $netlist $edits} text]} { fail "$extracted, variant $name: $text" }
    set path [variant step_$name $text]
    add [deck study/sizing/margin.sp margin_${steps_corner}_variant_$name $steps_corner $path \
        [list @STEPS@ $bisection_steps @STEP@ $margin_step]] margin_rows
}

# keeper length in place
set keeper_lengths [lsort -real -unique [list 0.75 [format %.6g $keeper_length] 2]]
set keeper_corners {fs_100C_1v60 fs_n40C_1v60 ss_100C_1v60}
foreach length $keeper_lengths {
    set path $cell_file
    if {$length != $keeper_length} {
        set path [variant keeper_l$length [resize $netlist $keeper l $length]]
    }
    foreach corner $keeper_corners {
        add [deck study/sizing/keeper.sp keeper_${corner}_l$length $corner $path {@SLEW@ 0.01n}] parse_rows
    }
}

set hold_corners {fs_100C_1v60 ss_100C_1v60 tt_025C_1v80}
foreach corner $hold_corners {
    add [deck study/sizing/hold_high.sp hold_high_$corner $corner $cell_file {}] parse_rows
}

set parked_corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 fs_100C_1v60}
foreach corner $parked_corners {
    add [deck study/sizing/parked_high.sp parked_high_$corner $corner $cell_file {}] parse_rows
}

set rising_corners {ff_n40C_1v95 sf_100C_1v60 sf_n40C_1v60 fs_100C_1v60 tt_025C_1v80}
foreach corner $rising_corners {
    add [deck study/sizing/rising_edge.sp rising_edge_$corner $corner $cell_file {}] parse_rows
}
set mismatch_corners {ff_n40C_1v95 sf_100C_1v60 sf_n40C_1v60}
set rising_samples 30
foreach corner $mismatch_corners {
    for {set seed 1} {$seed <= $rising_samples} {incr seed} {
        add [deck study/sizing/rising_edge.sp rising_edge_${corner}_seed$seed $corner $cell_file {} $seed] parse_rows
    }
}

foreach corner {tt_025C_1v80 fs_n40C_1v60} {
    add [deck study/sizing/delay_current.sp delay_current_$corner $corner $cell_file [list @LDELAY@ $design_length]] parse_rows
}

set results [run_all $runs]

# REPORT
proc slew_ns {row} {
    return [format %.2f [expr {[dict get $row slew] * 1e9}]]
}

# rows in the order 0.01 ns rise, 0.01 ns fall, 1.5 ns rise, 1.5 ns fall
proc case_order {rows} {
    set ordered {}
    foreach slew {1e-11 1.5e-9} {
        foreach data {1 0} {
            foreach row $rows {
                if {[dict get $row slew] == $slew && ([dict get $row data] > 0) == $data} {
                    lappend ordered $row
                }
            }
        }
    }
    return $ordered
}

proc least_row {rows} {
    set least [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row margin] < [dict get $least margin]} { set least $row }
    }
    return $least
}

proc margin_line {label row} {
    if {[dict get $row margin] == 0} {
        return [format "%-14s %6s %-5s %12s %12s %7s\n" $label [slew_ns $row] [edge $row] - - "0 (no capture)"]
    }
    return [format "%-14s %6s %-5s %12.0f %12.0f %7.2f\n" $label [slew_ns $row] [edge $row] \
        [dict get $row generated_ps] [dict get $row narrowest_ps] [dict get $row margin]]
}

set report ""
append report "PULSE MARGIN, NOMINAL (extracted netlist, delay nfet L = $design_length um, sink on Z bisected in $bisection_steps steps, $margin_step maximum time step)\n"
append report [format "%-14s %6s %-5s %12s %12s %7s\n" corner slew_ns edge generated_ps narrowest_ps margin]
foreach corner $pulse_corners {
    foreach row [dict get $results margin_$corner] {
        append report [margin_line $corner $row]
    }
}
append report "\nLEAST NOMINAL MARGIN PER CORNER, OVER BOTH DATA EDGES AND SLEWS (extracted netlist, limit $margin_limit)\n"
append report [format "%-14s %7s %s\n" corner margin verdict]
foreach corner $pulse_corners {
    set margin [least_margin [dict get $results margin_$corner]]
    append report [format "%-14s %7.3f %s\n" $corner $margin [verdict $margin $margin_limit]]
}

append report "\nPULSE MARGIN UNDER MISMATCH, $pulse_samples SAMPLES, LEAST OF EACH SAMPLE OVER BOTH DATA EDGES AND SLEWS (extracted netlist, limit $sigma_limit on mean - 3 sigma)\n"
append report [format "%-14s %7s %7s %13s %-7s %7s\n" corner mean sigma mean-3sigma verdict least]
foreach corner $pulse_corners {
    set margins {}
    for {set seed 1} {$seed <= $pulse_samples} {incr seed} {
        lappend margins [least_margin [dict get $results margin_${corner}_seed$seed]]
    }
    lassign [statistics $margins] mean sigma low
    append report [format "%-14s %7.3f %7.3f %13.3f %-7s %7.3f\n" $corner $mean $sigma $low [verdict $low $sigma_limit] [least $margins]]
}

append report "\nDELAY NFET LENGTH AGAINST PULSE MARGIN, fs_n40C_1v60, NOMINAL (extracted netlist, delay nfet L varied in place)\n"
append report [format "%6s %10s %10s %10s %10s %7s %-7s %13s\n" L_um 0.01_rise 0.01_fall 1.50_rise 1.50_fall least verdict widest_gen_ps]
foreach length $delay_lengths {
    set name margin_fs_n40C_1v60_delay_l$length
    if {$length == $design_length} { set name margin_fs_n40C_1v60 }
    set rows [dict get $results $name]
    set cells [lmap row [case_order $rows] { format %.2f [dict get $row margin] }]
    set widths {}
    foreach row $rows {
        if {[dict exists $row generated_ps]} { lappend widths [dict get $row generated_ps] }
    }
    set margin [least_margin $rows]
    set widest [expr {[llength $widths] ? [format %.0f [tcl::mathfunc::max {*}$widths]] : "-"}]
    append report [format "%6s %10s %10s %10s %10s %7.3f %-7s %13s\n" $length {*}$cells $margin [verdict $margin $margin_limit] $widest]
}

append report "\nSIZING STEPS, $steps_corner, NOMINAL (extracted netlist as built, with sizes and stack order varied in place)\n"
append report [format "%-14s %10s %10s %10s %10s %7s %-7s %-11s %13s\n" variant 0.01_rise 0.01_fall 1.50_rise 1.50_fall \
    least verdict least_case generated_ps]
foreach {name description edits} $variants {
    set rows [dict get $results margin_${steps_corner}_variant_$name]
    set cells [lmap row [case_order $rows] { format %.2f [dict get $row margin] }]
    set worst [least_row $rows]
    set margin [dict get $worst margin]
    set generated [expr {$margin > 0 ? [format %.0f [dict get $worst generated_ps]] : "-"}]
    append report [format "%-14s %10s %10s %10s %10s %7.3f %-7s %-11s %13s\n" $name {*}$cells $margin \
        [verdict $margin $margin_limit] "[slew_ns $worst] [edge $worst]" $generated]
}
append report "The generated width is that of the case with the least margin. The variants are:\n"
foreach {name description edits} $variants {
    append report [format "  %-14s %s\n" $name $description]
}

append report "\nPULSE MARGIN AGAINST TIME STEP, fs_n40C_1v60, NOMINAL (extracted netlist)\n"
append report [format "%6s %-5s %16s %16s %10s %10s\n" slew_ns edge generated_10p_ps generated_5p_ps margin_10p margin_5p]
foreach row [dict get $results margin_fs_n40C_1v60] fine [dict get $results margin_fs_n40C_1v60_step5p] {
    if {[dict get $row margin] == 0 || [dict get $fine margin] == 0} {
        append report [format "%6s %-5s %16s %16s %10.2f %10.2f\n" [slew_ns $row] [edge $row] - - [dict get $row margin] [dict get $fine margin]]
        continue
    }
    append report [format "%6s %-5s %16.1f %16.1f %10.3f %10.3f\n" [slew_ns $row] [edge $row] \
        [dict get $row generated_ps] [dict get $fine generated_ps] [dict get $row margin] [dict get $fine margin]]
}

append report "\nKEEPER LENGTH AGAINST ARMING TIME, CLK_N RISE TO Z RISE WITH D DIFFERING FROM Q (extracted netlist, keeper L varied in place)\n"
append report [format "%-14s %6s %8s %8s\n" corner lkeep arm_ps cmp_end]
foreach corner $keeper_corners {
    foreach length $keeper_lengths {
        set row [lindex [dict get $results keeper_${corner}_l$length] 0]
        append report [format "%-14s %6.2f %8.0f %8.3f\n" $corner $length [dict get $row arm_ps] [dict get $row cmp_end]]
    }
}

append report "\nCMP HELD WITH THE CLOCK STOPPED HIGH FOR 100 us, D EQUAL TO Q (extracted netlist)\n"
append report [format "%-14s %8s %8s\n" corner cmp_min q_end]
foreach corner $hold_corners {
    set row [lindex [dict get $results hold_high_$corner] 0]
    append report [format "%-14s %8.3f %8.3f\n" $corner [dict get $row cmp_min] [dict get $row q_end]]
}

append report "\nCLOCK PARKED HIGH, D EQUAL TO Q, CMP LEFT AT VDD/3, 10 us TO 20 us (extracted netlist)\n"
append report [format "%-14s %8s %8s %10s\n" corner cmp_end q_end supply_na]
foreach corner $parked_corners {
    set row [lindex [dict get $results parked_high_$corner] 0]
    append report [format "%-14s %8.3f %8.3f %10.2f\n" $corner [dict get $row cmp_end] [dict get $row q_end] [dict get $row supply_na]]
}

append report "\nRISING CLK_N EDGE WITH D DIFFERING FROM Q, QI MUST STAY HIGH (extracted netlist)\n"
append report [format "%-14s %6s %8s %8s\n" corner slew_ns qi_min q_max]
foreach corner $rising_corners {
    foreach row [dict get $results rising_edge_$corner] {
        append report [format "%-14s %6s %8.3f %8.3f\n" $corner [slew_ns $row] [dict get $row qi_min] [dict get $row q_max]]
    }
}

append report "\nRISING CLK_N EDGE UNDER MISMATCH, $rising_samples SAMPLES, WORST OVER THE THREE SLEWS (extracted netlist)\n"
append report [format "%-14s %8s %8s\n" corner qi_min q_max]
foreach corner $mismatch_corners {
    set rows {}
    for {set seed 1} {$seed <= $rising_samples} {incr seed} {
        lappend rows {*}[dict get $results rising_edge_${corner}_seed$seed]
    }
    append report [format "%-14s %8.3f %8.3f\n" $corner [extreme $rows qi_min lowest] [extreme $rows q_max highest]]
}

append report "\nDELAY NFET MEAN CURRENT, DRAIN FROM VDD TO VDD/2 (single device, W 0.42 um, L $design_length um from the extracted netlist)\n"
foreach corner {tt_025C_1v80 fs_n40C_1v60} {
    append report [format "%-14s %.1f uA\n" $corner [dict get [lindex [dict get $results delay_current_$corner] 0] current_ua]]
}
append report [format "Wiring capacitance on Z in the extracted netlist: %.2f fF\n" [net_wiring_ff $netlist z]]

append report "\n[dict size $runs] ngspice processes\n"

spit $out/sizing.txt $report
puts -nonewline $report
