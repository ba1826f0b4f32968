# LIBERTY WRITER
# Tables are read from the figures of each deck under build/char/CORNER/CELL.

proc number {value} {
    return [format %.6f $value]
}

proc number_list {values {scale 1.0}} {
    return [join [lmap value $values { number [expr {$value * $scale}] }] ", "]
}

proc table_text {indent name template axes rows scale} {
    set pad [string repeat " " $indent]
    set text "$pad$name (\"$template\") \{\n"
    foreach axis $axes index {1 2} {
        if {$axis eq ""} continue
        append text "$pad    index_$index\(\"[number_list $axis]\");\n"
    }
    set lines [lmap row $rows { format {"%s"} [number_list $row $scale] }]
    append text "$pad    values([join $lines ", \\\n$pad        "]);\n"
    append text "$pad\}\n"
    return $text
}

# AREA
proc lef_area {path cell} {
    if {![file readable $path]} { error "LEF $path is missing" }
    set text [slurp $path]
    set pattern "MACRO\\s+$cell\\M(.*?)END\\s+$cell\\M"
    if {![regexp $pattern $text -> body]} { error "no MACRO $cell in $path" }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} { error "MACRO $cell has no SIZE" }
    return [expr {$width * $height}]
}

proc cell_lef {cell} {
    if {[string match sky130_fd_sc_hd__* $cell]} {
        return [pdk_dir]/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    }
    return [file join $::root views lef $cell.lef]
}

# MAXIMUM LOAD
# The load at which the slowest output transition of any input slew reaches
# the limit, linear between grid points; the largest load when it never does.
proc max_load {loads transitions limit} {
    set count [llength $loads]
    set worst {}
    for {set column 0} {$column < $count} {incr column} {
        lappend worst [tcl::mathfunc::max {*}[lmap row $transitions { lindex $row $column }]]
    }
    if {[lindex $worst 0] >= $limit} { error "the output transition is past $limit ps at the smallest load" }
    for {set column 1} {$column < $count} {incr column} {
        set high [lindex $worst $column]
        if {$high < $limit} continue
        set low [lindex $worst $column-1]
        set load_low [lindex $loads $column-1]
        set load_high [lindex $loads $column]
        return [expr {$load_low + ($load_high - $load_low) * ($limit - $low) / ($high - $low)}]
    }
    return [lindex $loads end]
}

# HOLD GUARD BAND
# Four standard deviations of the sampled holds under mismatch, in ps, one
# band for each clock-slew row of each hold table, from the samples of that
# row at the sampled corner. A sample mean above the nominal hold adds its shift.
# A band never scales with the nominal hold, which a later design may bring
# near zero while its spread stays.
proc guard_bands {cell} {
    set corner $::sigma_corner
    set samples {}
    for {set seed 1} {$seed <= $::samples} {incr seed} {
        lappend samples [load_figures $corner $cell sigma_$seed]
    }
    set holds [load_figures $corner $cell hold]
    set bands [dict create]
    set report ""
    foreach data_edge {rise fall} first {0 3} {
        set rows [grid_rows [dict get $holds $data_edge] 3]
        foreach row {0 1 2} {
            set values [lmap sample $samples { sample_value $sample [expr {$first + $row}] "$cell sigma" }]
            set nominal [lindex $rows $row $row]
            lassign [guard_band $values $nominal] band mean sigma
            dict lappend bands $data_edge $band
            append report [format "%s %s %s %d %.2f %.2f %.2f %.2f\n" $cell $corner $data_edge $row \
                $nominal $mean $sigma $band]
        }
    }
    return [list $bands $report]
}

# The band, then the mean and deviation it came from.
proc guard_band {values nominal} {
    lassign [statistics $values] mean sigma
    return [list [expr {max(0.0, $mean - $nominal) + $::guard_sigmas * $sigma}] $mean $sigma]
}

proc sample_value {sample index where} {
    if {[llength $sample] != 6} { error "$where: [llength $sample] holds in a sample, not 6" }
    return [lindex $sample $index]
}

# Each row of a 3 by 3 table takes its own band.
proc guarded {values bands} {
    if {[llength $values] != 9 || [llength $bands] != 3} {
        error "[llength $values] holds and [llength $bands] bands, not 9 and 3"
    }
    set guarded {}
    foreach value $values index [range 9] {
        lappend guarded [expr {$value + [lindex $bands [expr {$index / 3}]]}]
    }
    return $guarded
}

# CELL GROUP
proc clock_literal {cell level} {
    set pin [dict get [cell_info $cell] clock]
    return [expr {$level ? $pin : "!$pin"}]
}

proc slew_mean {figures labels} {
    set values {}
    foreach label $labels {
        lappend values [dict get $figures energy_$label]
    }
    set means {}
    foreach index [range [llength [lindex $values 0]]] {
        lappend means [mean [lmap list $values { lindex $list $index }]]
    }
    return $means
}

proc charge_mean {figures pin rising vdd} {
    set charges {}
    dict for {key entry} $figures {
        if {![string match charge_* $key] || [string match charge_capture_* $key] || [string match charge_clock_arm_* $key]} continue
        lassign $entry entry_pin entry_rising charge
        if {$entry_pin eq $pin && $entry_rising == $rising} { lappend charges $charge }
    }
    if {![llength $charges]} { error "no $pin charge for a [expr {$rising ? "rising" : "falling"}] edge" }
    return [expr {[mean $charges] / $vdd / 1000.0}]
}

proc power_group {indent when rise fall slews} {
    set pad [string repeat " " $indent]
    set text "$pad    internal_power () \{\n"
    if {$when ne ""} { append text "$pad        when : \"$when\";\n" }
    append text [table_text [expr {$indent + 8}] fall_power power_inputs_1 [list $slews] [list $fall] 1e-3]
    append text [table_text [expr {$indent + 8}] rise_power power_inputs_1 [list $slews] [list $rise] 1e-3]
    append text "$pad    \}\n"
    return $text
}

proc pin_head {indent name capacitance rise fall clock} {
    set pad [string repeat " " $indent]
    set text "$pad    pin (\"$name\") \{\n"
    append text "$pad        capacitance : [number $capacitance];\n"
    append text "$pad        clock : \"[expr {$clock ? "true" : "false"}]\";\n"
    append text "$pad        direction : \"input\";\n"
    append text "$pad        fall_capacitance : [number $fall];\n"
    append text "$pad        max_transition : [number $::slew_limit];\n"
    append text "$pad        related_ground_pin : \"VGND\";\n"
    append text "$pad        related_power_pin : \"VPWR\";\n"
    append text "$pad        rise_capacitance : [number $rise];\n"
    return $text
}

proc cell_text {corner cell bands} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    set clock [dict get [cell_info $cell] clock]
    set edge [dict get [cell_info $cell] edge]
    set active_level [expr {$edge eq "rise"}]
    lassign [delay_grid $corner] slews loads
    set delay [load_figures $corner $cell delay]
    set pins [load_figures $corner $cell pins]
    set leakage [load_figures $corner $cell leakage]
    set constraint_axes [list $::constraint_slews $::constraint_slews]
    set text "    cell (\"$cell\") \{\n"

    # LEAKAGE
    set states {}
    dict for {state value} $leakage {
        lassign [split $state ""] clock_level d q
        set when "[clock_literal $cell $clock_level]&[expr {$d ? "D" : "!D"}]&[expr {$q ? "Q" : "!Q"}]"
        append text "        leakage_power () \{\n            value : [number $value];\n            when : \"$when\";\n        \}\n"
        lappend states $value
    }
    if {[llength $states] != 8} { error "$cell: [llength $states] leakage states, not 8" }
    append text "        area : [number [lef_area [cell_lef $cell] $cell]];\n"
    append text "        cell_footprint : \"[regsub {_\d+$} $cell {}]\";\n"
    append text "        cell_leakage_power : [number [mean $states]];\n"
    append text "        ff (\"IQ\",\"IQ_N\") \{\n"
    append text "            clocked_on : \"[expr {$edge eq "rise" ? $clock : "!$clock"}]\";\n"
    append text "            next_state : \"D\";\n        \}\n"
    foreach {pg type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        append text "        pg_pin (\"$pg\") \{\n            pg_type : \"$type\";\n"
        if {$bias ne ""} { append text "            related_bias_pin : \"$bias\";\n" }
        if {$type in {pwell nwell}} { append text "            physical_connection : \"device_layer\";\n" }
        append text "            voltage_name : \"$pg\";\n        \}\n"
    }

    # CLOCK PIN
    set rise_charge [charge_mean $pins clock 1 $vdd]
    set fall_charge [charge_mean $pins clock 0 $vdd]
    append text [pin_head 4 $clock [expr {($rise_charge + $fall_charge) / 2}] $rise_charge $fall_charge 1]
    set active_same [slew_mean $pins {clock_active_q0 clock_active_q1}]
    set inactive_same [slew_mean $pins {clock_inactive_q0 clock_inactive_q1}]
    set inactive_differ [slew_mean $pins {clock_arm_q0 clock_arm_q1}]
    set zero [lmap value $slews { expr {0.0} }]
    # A capture's energy is on Q's arcs, so the active edge with D different
    # from Q carries none here.
    if {$edge eq "fall"} {
        append text [power_group 8 "(D&Q)|(!D&!Q)" $inactive_same $active_same $slews]
        append text [power_group 8 "(D&!Q)|(!D&Q)" $inactive_differ $zero $slews]
    } else {
        append text [power_group 8 "(D&Q)|(!D&!Q)" $active_same $inactive_same $slews]
        append text [power_group 8 "(D&!Q)|(!D&Q)" $zero $inactive_differ $slews]
    }
    set widths [load_figures $corner $cell width]
    lassign [expr {$edge eq "fall" ? {inactive active} : {active inactive}}] high low
    append text "            timing () \{\n"
    append text [table_text 16 fall_constraint constraint_3_0_1 [list $::constraint_slews] \
        [list [dict get $widths $low]] 1e-3]
    append text "                related_pin : \"$clock\";\n"
    append text [table_text 16 rise_constraint constraint_3_0_1 [list $::constraint_slews] \
        [list [dict get $widths $high]] 1e-3]
    append text "                timing_type : \"min_pulse_width\";\n            \}\n        \}\n"

    # DATA PIN
    set rise_charge [charge_mean $pins d 1 $vdd]
    set fall_charge [charge_mean $pins d 0 $vdd]
    append text [pin_head 4 D [expr {($rise_charge + $fall_charge) / 2}] $rise_charge $fall_charge 0]
    foreach level [list $active_level [expr {!$active_level}]] phase {active inactive} {
        foreach q {0 1} {
            set when "[clock_literal $cell $level]&[expr {$q ? "Q" : "!Q"}]"
            append text [power_group 8 $when [dict get $pins energy_d_rise_${phase}_q$q] \
                [dict get $pins energy_d_fall_${phase}_q$q] $slews]
        }
    }
    set suffix [expr {$edge eq "fall" ? "falling" : "rising"}]
    foreach kind {setup hold} {
        set tables [load_figures $corner $cell $kind]
        set rise [dict get $tables rise]
        set fall [dict get $tables fall]
        if {$kind eq "hold" && [dict get [cell_info $cell] guard]} {
            set rise [guarded $rise [dict get $bands rise]]
            set fall [guarded $fall [dict get $bands fall]]
        }
        append text "            timing () \{\n"
        append text [table_text 16 fall_constraint vio_3_3_1 $constraint_axes [grid_rows $fall 3] 1e-3]
        append text "                related_pin : \"$clock\";\n"
        append text [table_text 16 rise_constraint vio_3_3_1 $constraint_axes [grid_rows $rise 3] 1e-3]
        append text "                timing_type : \"${kind}_$suffix\";\n            \}\n"
    }
    append text "        \}\n"

    # OUTPUT PIN
    set count [llength $loads]
    set tables [dict create]
    foreach key {cell_rise rise_transition cell_fall fall_transition rise_energy fall_energy} {
        dict set tables $key [grid_rows [dict get $delay $key] $count]
    }
    set limit [expr {$::slew_limit * 1e3}]
    set largest [expr {min([max_load $loads [dict get $tables rise_transition] $limit], \
        [max_load $loads [dict get $tables fall_transition] $limit])}]
    set axes [list $slews $loads]
    append text "        pin (\"Q\") \{\n            direction : \"output\";\n            function : \"IQ\";\n"
    append text "            internal_power () \{\n"
    append text [table_text 16 fall_power power_outputs_1 $axes [dict get $tables fall_energy] 1e-3]
    append text "                related_pin : \"$clock\";\n"
    append text [table_text 16 rise_power power_outputs_1 $axes [dict get $tables rise_energy] 1e-3]
    append text "            \}\n"
    append text "            max_capacitance : [number $largest];\n"
    append text "            power_down_function : \"(!VPWR + VGND)\";\n"
    append text "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append text "            timing () \{\n"
    append text [table_text 16 cell_fall del_1_7_7 $axes [dict get $tables cell_fall] 1e-3]
    append text [table_text 16 cell_rise del_1_7_7 $axes [dict get $tables cell_rise] 1e-3]
    append text [table_text 16 fall_transition del_1_7_7 $axes [dict get $tables fall_transition] 1e-3]
    append text "                related_pin : \"$clock\";\n"
    append text [table_text 16 rise_transition del_1_7_7 $axes [dict get $tables rise_transition] 1e-3]
    append text "                timing_sense : \"non_unate\";\n"
    append text "                timing_type : \"${suffix}_edge\";\n            \}\n        \}\n    \}\n"
    return $text
}

# LIBRARY
proc library_head {corner name} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    set temp [dict get $info temp]
    lassign [delay_grid $corner] slews loads
    set text "/* Written by char/char.tcl from the netlists that signoff extract writes. */\n"
    append text "library (\"$name\") \{\n"
    foreach line {
        {technology("cmos");}
        {delay_model : "table_lookup";}
        {time_unit : "1ns";}
        {voltage_unit : "1V";}
        {leakage_power_unit : "1nW";}
        {current_unit : "1mA";}
        {pulling_resistance_unit : "1kohm";}
        {capacitive_load_unit(1.0000000000, "pf");}
        {default_max_transition : 1.5000000000;}
        {input_threshold_pct_fall : 50.000000000;}
        {input_threshold_pct_rise : 50.000000000;}
        {output_threshold_pct_fall : 50.000000000;}
        {output_threshold_pct_rise : 50.000000000;}
        {slew_derate_from_library : 1.0000000000;}
        {slew_lower_threshold_pct_fall : 20.000000000;}
        {slew_lower_threshold_pct_rise : 20.000000000;}
        {slew_upper_threshold_pct_fall : 80.000000000;}
        {slew_upper_threshold_pct_rise : 80.000000000;}
    } {
        append text "    $line\n"
    }
    append text "    nom_process : 1.0000000000;\n    nom_temperature : [number $temp];\n"
    append text "    nom_voltage : [number $vdd];\n"
    append text "    default_operating_conditions : \"$corner\";\n"
    append text "    operating_conditions (\"$corner\") \{\n        process : 1.0000000000;\n"
    append text "        temperature : [number $temp];\n        voltage : [number $vdd];\n"
    append text "        tree_type : \"balanced_tree\";\n    \}\n"
    foreach {pg level} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        append text "    voltage_map(\"$pg\", [number $level]);\n"
    }
    append text "    lu_table_template (\"del_1_7_7\") \{\n"
    append text "        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n"
    append text "        index_1(\"[number_list $slews]\");\n        index_2(\"[number_list $loads]\");\n    \}\n"
    append text "    lu_table_template (\"vio_3_3_1\") \{\n"
    append text "        variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";\n"
    append text "        index_1(\"[number_list $::constraint_slews]\");\n"
    append text "        index_2(\"[number_list $::constraint_slews]\");\n    \}\n"
    append text "    lu_table_template (\"constraint_3_0_1\") \{\n"
    append text "        variable_1 : \"related_pin_transition\";\n"
    append text "        index_1(\"[number_list $::constraint_slews]\");\n    \}\n"
    append text "    power_lut_template (\"power_inputs_1\") \{\n"
    append text "        variable_1 : \"input_transition_time\";\n        index_1(\"[number_list $slews]\");\n    \}\n"
    append text "    power_lut_template (\"power_outputs_1\") \{\n"
    append text "        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n"
    append text "        index_1(\"[number_list $slews]\");\n        index_2(\"[number_list $loads]\");\n    \}\n"
    return $text
}

proc write_liberty {corner output name cells} {
    set text [library_head $corner $name]
    foreach cell $cells {
        set bands {}
        if {[dict get [cell_info $cell] guard]} {
            lassign [guard_bands $cell] bands report
            spit [file join $::char_out guard_$cell.txt] $report
        }
        append text [cell_text $corner $cell $bands]
    }
    append text "\}\n"
    file mkdir [file dirname $output]
    spit $output $text
}
