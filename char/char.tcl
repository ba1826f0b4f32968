#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study runs.tcl]
source [file join $root char models.tcl]
source [file join $root char read_liberty.tcl]
source [file join $root char liberty.tcl]
set decks [file join $root char decks]
set char_out [expr {[info exists env(CHAR_OUT)] ? $env(CHAR_OUT) : [file join $root build char]}]

# CORNERS
# name: process, vdd, temperature, the kit library whose dfxtp_1 grid we take
# and the period of the benches. The kit ships no fs library, and fs shares
# the supply and temperature of ss_100C_1v60.
set corners {
    tt_025C_1v80 {tt 1.80 25 tt_025C_1v80 20}
    ss_100C_1v60 {ss 1.60 100 ss_100C_1v60 30}
    ff_n40C_1v95 {ff 1.95 -40 ff_n40C_1v95 20}
    fs_100C_1v60 {fs 1.60 100 ss_100C_1v60 30}
}

# CELLS
# A guarded cell takes the mismatch guard band on its hold.
set cells {
    deflux_hd__cgdfxtn_1     {clock CLK_N edge fall guard 1}
    sky130_fd_sc_hd__dfxtp_1 {clock CLK   edge rise guard 0}
}

# BENCH SETTINGS
set first 3.0                   ;# ns, the first active clock edge
set data_ramp_fixed 50e-12      ;# s, data edges of the delay and width decks
set constraint_slews {0.01 0.5 1.5}
set constraint_load 0.0034345   ;# pF
set max_step 200p
set resolution 1.0              ;# ps
set setup_bracket {7000 -4000}  ;# ps, passing then failing
set hold_bracket {7000 -4000}
set width_pass 7000
set event_spacing 10.0          ;# ns, between events of the pins deck
set samples 30
set sigma_bracket 300.0         ;# ps either side of the nominal hold
set sigma_corners {tt_025C_1v80 ff_n40C_1v95}
set guard_sigmas 4.0
set slew_limit 1.5              ;# ns, max_transition of every input and of Q

proc fail {message} {
    if {![info exists ::char_main]} { error $message }
    puts stderr "char: $message"
    exit 1
}

proc corner_info {corner} {
    if {![dict exists $::corners $corner]} { error "unknown corner $corner" }
    lassign [dict get $::corners $corner] process vdd temp grid period
    return [dict create process $process vdd $vdd temp $temp grid $grid period $period half [expr {$period / 2.0}]]
}

proc cell_info {cell} {
    if {![dict exists $::cells $cell]} { error "unknown cell $cell" }
    return [dict get $::cells $cell]
}

# GRIDS
# Delay and energy tables use the slews and loads of dfxtp_1's Q tables in
# the kit's library of the corner.
proc kit_liberty {corner} {
    set grid [dict get [corner_info $corner] grid]
    return [pdk_dir]/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$grid.lib
}

proc delay_grid {corner} {
    set text [liberty_text [kit_liberty $corner]]
    set table [liberty_table $text sky130_fd_sc_hd__dfxtp_1 Q rising_edge CLK cell_rise]
    return [dict get $table axes]
}

# WAVEFORMS
proc ns {value} {
    return [format %.6gn $value]
}

proc edge_time {corner index} {
    return [expr {$::first + $index * [dict get [corner_info $corner] period]}]
}

# Each change is {at level}: at is the 50% time in ns, a number or an
# expression of tau in ps; level is 0 or 1, or an expression of parameters.
proc pwl {start changes ramp vdd} {
    set level [level_text $start $vdd]
    set text "0 $level"
    foreach change $changes {
        lassign $change at next
        append text " {($at)*1e-9-($ramp)/2} $level"
        set level [level_text $next $vdd]
        append text " {($at)*1e-9+($ramp)/2} $level"
    }
    return $text
}

proc level_text {level vdd} {
    if {[string is double -strict $level]} { return [expr {$level * $vdd}] }
    return "{($level)*$vdd}"
}

proc clock_levels {cell vdd} {
    if {[dict get [cell_info $cell] edge] eq "rise"} { return [list 0 $vdd] }
    return [list $vdd 0]
}

# A regular clock whose active edges cross 50% at first + k * period.
proc clock_pulse {corner cell} {
    set info [corner_info $corner]
    lassign [clock_levels $cell [dict get $info vdd]] inactive active
    set half [dict get $info half]
    return "PULSE($inactive $active {$::first*1e-9-ramp/2} {ramp} {ramp} {$half*1e-9-ramp} [ns [dict get $info period]])"
}

# DECKS
# The block between *@POINT and *@END is repeated for every grid point with
# that point's fields.
proc expand {template fields points} {
    set text [slurp $template]
    if {![regexp -indices {\*@POINT\n} $text begin] || ![regexp -indices {\*@END\n} $text end]} {
        error "[file tail $template] has no point block"
    }
    set head [string range $text 0 [lindex $begin 0]-1]
    set block [string range $text [lindex $begin 1]+1 [lindex $end 0]-1]
    set tail [string range $text [lindex $end 1]+1 end]
    set body ""
    foreach point $points {
        append body [string map $point $block]
    }
    set text [string map $fields "$head$body$tail"]
    if {[regexp {@[A-Z_]+@} $text field]} { error "[file tail $template]: no value for $field" }
    return $text
}

proc common_fields {corner cell netlist models} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    set text [slurp $netlist]
    return [list @MODELS@ $models @NETLIST@ $netlist @VDD@ $vdd @TEMP@ [dict get $info temp] \
        @INSTANCE@ [instance $cell [subckt_ports $text $cell] [dict get [cell_info $cell] clock]] @MAX_STEP@ $::max_step \
        @MID@ [expr {0.5 * $vdd}] @LOW@ [expr {0.2 * $vdd}] @HIGH@ [expr {0.8 * $vdd}]]
}

proc ramp_of {slew} {
    return [expr {$slew / 0.6 * 1e-9}]
}

# DELAY TABLE
# Edge 0 clears Q, edge 1 captures a one and edge 2 a zero. D moves in the
# middle of the inactive phase before each.
proc delay_deck {corner cell} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    set half [dict get $info half]
    lassign [delay_grid $corner] slews loads
    set rise_edge [edge_time $corner 1]
    set fall_edge [edge_time $corner 2]
    set settle [expr {$half - 1.5}]
    set changes [list [list [expr {$rise_edge - $half / 2}] 1] [list [expr {$fall_edge - $half / 2}] 0]]
    set stop [expr {$fall_edge + $settle}]
    set fields [list @CLOCK@ [clock_pulse $corner $cell] @DATA@ [pwl 0 $changes $::data_ramp_fixed $vdd] \
        @STOP@ [ns $stop] @END@ [ns [expr {$stop - 0.1}]] @RISE_EDGE@ [ns $rise_edge] @FALL_EDGE@ [ns $fall_edge] \
        @RISE_END@ [ns [expr {$rise_edge + $settle}]] @RISE_REST@ [ns [expr {$rise_edge + $settle - 1}]] \
        @FALL_REST@ [ns [expr {$stop - 1.1}]]]
    set points {}
    foreach slew $slews i [range [llength $slews]] {
        set ramp [ramp_of $slew]
        foreach load $loads j [range [llength $loads]] {
            lappend points [list @RAMP@ $ramp @LOAD@ ${load}p @SLEW_INDEX@ $i @LOAD_INDEX@ $j \
                @LOAD_ENERGY@ [expr {$load * 1e3 * $vdd * $vdd}] \
                @RISE_START@ [ns [expr {$rise_edge - $ramp * 0.5e9}]] \
                @FALL_START@ [ns [expr {$fall_edge - $ramp * 0.5e9}]]]
        }
    }
    return [list $fields $points]
}

proc range {count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} { lappend list $index }
    return $list
}

# SETUP AND HOLD
# Setup moves the new value of D towards the test edge. Hold clocks in the
# new value with ample setup and moves its return past the edge. The data
# edge names the edge of D that is constrained.
proc constraint_points {corner kind data_edge pass failing} {
    set vdd [dict get [corner_info $corner] vdd]
    set test [edge_time $corner 1]
    set rising [expr {$data_edge eq "rise"}]
    set new [expr {$kind eq "setup" ? $rising : !$rising}]
    set points {}
    foreach clock_slew $::constraint_slews i {0 1 2} {
        foreach data_slew $::constraint_slews j {0 1 2} {
            set ramp [ramp_of $clock_slew]
            lappend points [list @RAMP@ $ramp @DATA_RAMP@ [ramp_of $data_slew] @CLOCK_INDEX@ $i \
                @DATA_INDEX@ $j @PASS@ $pass @FAIL@ $failing @OLD@ [expr {!$new}] @NEW@ $new \
                @SENSE@ [expr {$new ? 1 : -1}] @TARGET@ [expr {$new * $vdd}] \
                @QEDGE@ [expr {$new ? "rise" : "fall"}] \
                @EDGE_START@ [ns [expr {$test - $ramp * 0.5e9}]] @BEFORE@ [ns [expr {$test - $ramp * 0.5e9}]]]
        }
    }
    return $points
}

proc data_changes {corner kind} {
    set test [edge_time $corner 1]
    set half [dict get [corner_info $corner] half]
    if {$kind eq "setup"} { return [list [list "$test-tau/1000" new]] }
    return [list [list [expr {$test - $half / 2}] new] [list "$test+tau/1000" old]]
}

proc constraint_fields {corner cell kind} {
    set info [corner_info $corner]
    set stop [expr {[edge_time $corner 1] + [dict get $info half] - 1.5}]
    return [list @CLOCK@ [clock_pulse $corner $cell] \
        @DATA@ [pwl old [data_changes $corner $kind] data_ramp [dict get $info vdd]] \
        @LOAD@ ${::constraint_load}p @STOP@ [ns $stop] @END@ [ns [expr {$stop - 0.1}]] \
        @EDGE@ [ns [edge_time $corner 1]] \
        @RESOLUTION@ $::resolution]
}

proc constraint_deck {corner cell kind data_edge} {
    lassign [expr {$kind eq "setup" ? $::setup_bracket : $::hold_bracket}] pass failing
    return [list [constraint_fields $corner $cell $kind] [constraint_points $corner $kind $data_edge $pass $failing]]
}

# MINIMUM PULSE WIDTH
# The active pulse starts with the active edge and must let the new value in.
# The inactive pulse comes before an active edge that must capture. Both
# values of D are captured, and the wider of the two pulses is the width.
proc width_deck {corner cell pulse} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    set half [dict get $info half]
    lassign [clock_levels $cell $vdd] inactive active
    set test [edge_time $corner 1]
    if {$pulse eq "active"} {
        set clock [list [list $::first 1] [list [expr {$::first + $half}] 0] [list $test 1] [list "$test+tau/1000" 0]]
        set data [list [list [expr {$test - $half / 2}] new]]
    } else {
        set clock [list [list $::first 1] [list "$test-tau/1000" 0] [list $test 1]]
        set data [list [list [expr {$::first + $half / 2}] new]]
    }
    set levels [expr {$active > $inactive ? {0 1} : {1 0}}]
    set clock_text [pwl_levels 0 $clock ramp $levels $vdd]
    set stop [expr {$test + $half - 1.5}]
    set fields [list @CLOCK@ "PWL($clock_text)" @DATA@ [pwl old $data $::data_ramp_fixed $vdd] \
        @LOAD@ ${::constraint_load}p @STOP@ [ns $stop] @END@ [ns [expr {$stop - 0.1}]] @EDGE@ [ns $test] \
        @RESOLUTION@ $::resolution]
    set points {}
    foreach new {1 0} {
        foreach slew $::constraint_slews i {0 1 2} {
            set ramp [ramp_of $slew]
            set shortest [format %.1f [expr {$ramp * 1e12 + 1.0}]]
            lappend points [list @RAMP@ $ramp @DATA_RAMP@ $::data_ramp_fixed @CLOCK_INDEX@ $i @DATA_INDEX@ $new \
                @PASS@ $::width_pass @FAIL@ $shortest @OLD@ [expr {!$new}] @NEW@ $new \
                @SENSE@ [expr {$new ? 1 : -1}] @TARGET@ [expr {$new * $vdd}] @QEDGE@ [expr {$new ? "rise" : "fall"}] \
                @EDGE_START@ [ns [expr {$test - $ramp * 0.5e9}]] @BEFORE@ [ns [expr {$test - $ramp * 0.5e9}]]]
        }
    }
    return [list $fields $points]
}

# Clock changes name 1 for the active level and 0 for the inactive one.
proc pwl_levels {start changes ramp levels vdd} {
    set mapped {}
    foreach change $changes {
        lassign $change at level
        lappend mapped [list $at [lindex $levels $level]]
    }
    return [pwl [lindex $levels $start] $mapped $ramp $vdd]
}

# INPUT PINS
# One pass through the states of clock, D and Q, every event followed by a
# settled hold. Events: pin, level (clock: 1 active, 0 inactive) and the
# label of an event whose energy is kept.
set events {
    clock 1 lead
    clock 0 clock_inactive_q0
    clock 1 clock_active_q0
    d     1 d_rise_active_q0
    d     0 d_fall_active_q0
    clock 0 -
    d     1 d_rise_inactive_q0
    d     0 d_fall_inactive_q0
    clock 1 -
    d     1 -
    clock 0 clock_arm_q0
    clock 1 capture_rise
    clock 0 clock_inactive_q1
    clock 1 clock_active_q1
    d     0 d_fall_active_q1
    d     1 d_rise_active_q1
    clock 0 -
    d     0 d_fall_inactive_q1
    d     1 d_rise_inactive_q1
    clock 1 -
    d     0 -
    clock 0 clock_arm_q1
    clock 1 capture_fall
}

# Q after each event, from the sequence above.
proc event_states {} {
    set clock 0
    set d 0
    set q 0
    set states {}
    foreach {pin level label} $::events {
        if {$pin eq "clock"} {
            if {$level == 1 && !$clock} { set q $d }
            set clock $level
        } else {
            set d $level
        }
        lappend states [list $clock $d $q]
    }
    return $states
}

proc pins_deck {corner cell} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    lassign [clock_levels $cell $vdd] inactive active
    set levels [expr {$active > $inactive ? {0 1} : {1 0}}]
    set clock {}
    set data {}
    set index 0
    foreach {pin level label} $::events {
        set at [expr {$::first + $index * $::event_spacing}]
        if {$pin eq "clock"} { lappend clock [list $at $level] } else { lappend data [list $at $level] }
        incr index
    }
    set stop [expr {$::first + $index * $::event_spacing - 1.5}]
    set fields [list @CLOCK@ [pwl_levels 0 $clock ramp $levels $vdd] @DATA@ [pwl 0 $data ramp $vdd] \
        @LOAD@ ${::constraint_load}p @STOP@ [ns $stop]]
    lassign [delay_grid $corner] slews
    set points {}
    foreach slew $slews i [range [llength $slews]] {
        lappend points [list @RAMP@ [ramp_of $slew] @MEASURES@ [pins_measures $vdd [ramp_of $slew] $i]]
    }
    return [list $fields $points]
}

proc pins_measures {vdd ramp slew_index} {
    set text ""
    set row "row slew=$slew_index"
    set index 0
    foreach {pin level label} $::events {
        set at [expr {$::first + $index * $::event_spacing}]
        set start [expr {$at - $ramp * 0.5e9}]
        set end [expr {$at + $::event_spacing - 1.5}]
        set charged [expr {$at + $ramp * 1e9 + 2.0}]
        set source [expr {$pin eq "clock" ? "vclk" : "vd"}]
        set name e$index
        append text "meas tran ${name}_q find v(q) at=[ns $end]\n"
        append row " ${name}_q=$&${name}_q"
        if {$label ne "-"} {
            append text "meas tran ${name}_supply integ i(vdd) from=[ns $start] to=[ns $end]\n"
            append text "meas tran ${name}_rest avg i(vdd) from=[ns [expr {$end - 1}]] to=[ns $end]\n"
            append text "meas tran ${name}_pin integ i($source) from=[ns $start] to=[ns $charged]\n"
            append text "let ${name}_energy = -$vdd * (${name}_supply - ${name}_rest * [ns [expr {$end - $start}]]) * 1e15\n"
            append text "let ${name}_charge = abs(${name}_pin) * 1e15\n"
            append row " ${name}_energy=$&${name}_energy ${name}_charge=$&${name}_charge"
        }
        incr index
    }
    append text "echo \"$row\"\n"
    return $text
}

# LEAKAGE
# Each change is {pin level hold}: the clock level is 1 for active, and a
# held state is measured at the end of its hold.
set leakage_steps {
    clock 1 1
    clock 0 1
    clock 1 0
    d     1 1
    clock 0 1
    clock 1 1
    clock 0 1
    clock 1 0
    d     0 1
    clock 0 1
}
set leakage_hold 100.0          ;# us

proc leakage_deck {corner cell} {
    set vdd [dict get [corner_info $corner] vdd]
    lassign [clock_levels $cell $vdd] inactive active
    set levels [expr {$active > $inactive ? {0 1} : {1 0}}]
    set active_level [expr {[dict get [cell_info $cell] edge] eq "rise"}]
    set at $::first
    set clock {}
    set data {}
    set points {}
    set state {0 0 0}
    foreach {pin level hold} $::leakage_steps {
        lassign $state clock_now d q
        if {$pin eq "clock"} {
            if {$level && !$clock_now} { set q $d }
            lappend clock [list $at $level]
            set state [list $level $d $q]
        } else {
            lappend data [list $at $level]
            set state [list $clock_now $level $q]
        }
        set at [expr {$at + ($hold ? $::leakage_hold * 1e3 : $::event_spacing)}]
        if {!$hold} continue
        lassign $state clock_now d q
        set pin_level [expr {$clock_now ? $active_level : !$active_level}]
        lappend points [list @NAME@ s$pin_level$d$q @CLOCK_LEVEL@ $pin_level @DATA_LEVEL@ $d @STORED@ $q \
            @END@ [ns [expr {$at - 1.0}]]]
    }
    set fields [list @CLOCK@ [pwl_levels 0 $clock $::data_ramp_fixed $levels $vdd] \
        @DATA@ [pwl 0 $data $::data_ramp_fixed $vdd] @LOAD@ ${::constraint_load}p @STOP@ [ns $at] \
        @MAX_HOLD_STEP@ 1u]
    return [list $fields $points]
}

proc leakage_figures {rows where vdd} {
    if {[llength $rows] != 8} { error "$where: [llength $rows] states, not 8" }
    set figures [dict create]
    foreach row $rows {
        set state [value $row clock $where][value $row data $where][value $row stored $where]
        check_level "$where state $state" "at the DC point" [value $row q $where] [value $row stored $where] $vdd
        dict set figures $state [value $row leakage $where]
    }
    return $figures
}

# HOLD UNDER MISMATCH
# One process a sample: both data edges at the fastest and the slowest
# constraint point, bisected in a bracket about the nominal hold.
proc sigma_points {corner holds} {
    set points {}
    foreach data_edge {rise fall} {
        foreach index {0 2} {
            set nominal [lindex [dict get $holds $data_edge] $index $index]
            set pass [expr {$nominal + $::sigma_bracket}]
            set failing [expr {$nominal - $::sigma_bracket}]
            set point [lindex [constraint_points $corner hold $data_edge $pass $failing] [expr {$index * 4}]]
            lappend points $point
        }
    }
    return $points
}

# RUNNING A DECK
proc write_deck {folder name template fields points {seed ""}} {
    set text [expand $template $fields $points]
    if {$seed ne ""} { set text [regsub {\n} $text "\n.option seed=$seed\n"] }
    file delete -force $folder
    file mkdir $folder
    spit $folder/.spiceinit "set num_threads=1\n"
    spit $folder/$name.sp $text
}

proc run_deck {folder name} {
    set before [cpu_seconds]
    set status [catch {exec sh -c {cd "$0" && exec ngspice -b "$1"} $folder $name.sp 2>@1} log]
    spit $folder/$name.log $log
    spit $folder/cpu.txt [format "%.2f\n" [expr {[cpu_seconds] - $before}]]
    if {$status} {
        set lines [split [string trim $log] \n]
        set first [lsearch -inline -nocase $lines *error*]
        error "ngspice failed: [expr {$first ne "" ? [string trim $first] : [lindex $lines end]}]"
    }
    return [parse_rows $name $log]
}

# CHECKS OF THE ROWS
proc value {row key where} {
    if {![dict exists $row $key]} { error "$where: no figure $key" }
    return [dict get $row $key]
}

proc delay_tables {rows where vdd count} {
    set tables [dict create]
    foreach row $rows {
        set point "$where point [value $row slew $where],[value $row load $where]"
        check_level $point "before the rising capture" [value $row q_low $point] 0 $vdd
        check_level $point "after the rising capture" [value $row q_high $point] 1 $vdd
        check_level $point "after the falling capture" [value $row q_end $point] 0 $vdd
        foreach key {cell_rise rise_transition cell_fall fall_transition rise_energy fall_energy} {
            dict lappend tables $key [value $row $key $point]
        }
    }
    if {[llength $rows] != $count} { error "$where: [llength $rows] points, not $count" }
    return $tables
}

# Widths of D captured high, then low, at each clock slew.
proc wider_widths {widths} {
    if {[llength $widths] != 6} { error "[llength $widths] widths, not 6" }
    return [lmap one [lrange $widths 0 2] zero [lrange $widths 3 5] { expr {max($one, $zero)} }]
}

proc grid_rows {values count} {
    set rows {}
    for {set index 0} {$index < [llength $values]} {incr index $count} {
        lappend rows [lrange $values $index [expr {$index + $count - 1}]]
    }
    return $rows
}

proc constraint_table {rows where vdd count {clamped 0}} {
    if {[llength $rows] != $count} { error "$where: [llength $rows] points, not $count" }
    set values {}
    foreach row $rows {
        set point "$where point [value $row clock $where],[value $row data $where]"
        check_level $point "before the test edge" [value $row q_before $point] [value $row old $point] $vdd
        lappend values [bisection_result $row $point $::resolution $clamped]
    }
    return $values
}

# FIGURES OF ONE DECK
# deck name: template, builder and reader. The reader turns the rows into
# the figures that the Liberty writer takes.
proc deck_plan {corner cell deck} {
    switch -glob -- $deck {
        delay { return [list delay.sp [delay_deck $corner $cell]] }
        setup_rise - setup_fall - hold_rise - hold_fall {
            lassign [split $deck _] kind data_edge
            return [list constraint.sp [constraint_deck $corner $cell $kind $data_edge]]
        }
        width_active - width_inactive {
            return [list constraint.sp [width_deck $corner $cell [lindex [split $deck _] 1]]]
        }
        pins { return [list pins.sp [pins_deck $corner $cell]] }
        leakage { return [list leakage.sp [leakage_deck $corner $cell]] }
        sigma_* {
            if {$corner ni $::sigma_corners} { error "no mismatch samples at $corner" }
            set holds [dict create]
            foreach data_edge {rise fall} {
                dict set holds $data_edge [grid_rows [load_figures $corner $cell hold_$data_edge] 3]
            }
            return [list constraint.sp [list [constraint_fields $corner $cell hold] [sigma_points $corner $holds]]]
        }
    }
    error "unknown deck $deck"
}

proc read_deck {corner cell deck rows} {
    set where $deck
    set vdd [dict get [corner_info $corner] vdd]
    switch -glob -- $deck {
        delay {
            lassign [delay_grid $corner] slews loads
            return [delay_tables $rows $where $vdd [expr {[llength $slews] * [llength $loads]}]]
        }
        setup_* - hold_* { return [constraint_table $rows $where $vdd 9] }
        width_* { return [wider_widths [constraint_table $rows $where $vdd 6 1]] }
        pins { return [pins_figures $cell $rows $where $vdd] }
        leakage { return [leakage_figures $rows $where $vdd] }
        sigma_* { return [constraint_table $rows $where $vdd 4] }
    }
    error "unknown deck $deck"
}

proc result_folder {corner cell deck} {
    return [file join $::char_out $corner $cell $deck]
}

proc read_figures {path} {
    if {![file readable $path]} { error "no figures, $path is missing" }
    set figures [string trim [slurp $path]]
    if {$figures eq ""} { error "no figures in $path" }
    return $figures
}

proc load_figures {corner cell deck} {
    if {[catch {read_figures [result_folder $corner $cell $deck]/figures.txt} figures]} {
        error "$cell $corner $deck: $figures"
    }
    return $figures
}

proc characterise {corner cell deck netlist} {
    if {![file readable $netlist]} { error "netlist $netlist is missing" }
    set folder [result_folder $corner $cell $deck]
    set process [dict get [corner_info $corner] process]
    set seed ""
    set mismatch 0
    if {[regexp {^sigma_(\d+)$} $deck -> seed]} { set mismatch 1 }
    file mkdir [file dirname $folder]
    set models [file dirname $folder]/models_$deck.spice
    set files [models_file $models $process $mismatch]
    set defined [defined_models [join [lmap file $files {slurp $file}] \n]]
    check_models [used_models [slurp $netlist]] $defined $cell
    lassign [deck_plan $corner $cell $deck] template plan
    lassign $plan fields points
    set fields [concat [common_fields $corner $cell [file normalize $netlist] $models] $fields]
    write_deck $folder $deck [file join $::decks $template] $fields $points $seed
    set rows [run_deck $folder $deck]
    set figures [read_deck $corner $cell $deck $rows]
    spit $folder/figures.txt $figures
    return $figures
}

# PIN FIGURES
proc event_index {label} {
    set index 0
    foreach {pin level name} $::events {
        if {$name eq $label} { return $index }
        incr index
    }
    error "no event $label"
}

proc mean {values} {
    if {![llength $values]} { error "no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Energies in fJ by slew and charges in fC at the middle slew.
proc pins_figures {cell rows where vdd} {
    set states [event_states]
    set active_level [expr {[dict get [cell_info $cell] edge] eq "rise"}]
    set figures [dict create]
    foreach row $rows {
        set slew [value $row slew $where]
        foreach state $states index [range [llength $states]] {
            set q [value $row e${index}_q "$where slew $slew"]
            check_level "$where slew $slew" "after event $index" $q [lindex $state 2] $vdd
        }
        foreach {pin level label} $::events {
            if {$label eq "-"} continue
            set index [event_index $label]
            dict lappend figures energy_$label [value $row e${index}_energy "$where slew $slew"]
        }
        if {$slew != 3} continue
        foreach {pin level label} $::events {
            if {$label eq "-"} continue
            set index [event_index $label]
            set rising [expr {$pin eq "d" ? $level : ($level ? $active_level : !$active_level)}]
            dict set figures charge_$label [list $pin $rising [value $row e${index}_charge "$where slew $slew"]]
        }
    }
    if {[llength [dict get $figures energy_lead]] != 7} { error "$where: [llength $rows] slews, not 7" }
    return $figures
}

# Sourcing the file for its tests defines the procedures only.
if {[info exists ::char_test]} return
set ::char_main 1
set usage "usage: char.tcl run CORNER CELL DECK NETLIST | liberty CORNER OUTPUT NAME CELL..."
switch -- [lindex $argv 0] {
    run {
        if {[llength $argv] != 5} { fail $usage }
        lassign $argv - corner cell deck netlist
        if {[catch {characterise $corner $cell $deck $netlist} message]} {
            fail "$cell $corner $deck: $message"
        }
    }
    liberty {
        if {[llength $argv] < 5} { fail $usage }
        lassign $argv - corner output name
        if {[catch {write_liberty $corner $output $name [lrange $argv 4 end]} message]} {
            fail "$corner: $message"
        }
    }
    default { fail $usage }
}
