#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root common runs.tcl]
source [file join $root common models.tcl]
source [file join $root common read_liberty.tcl]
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
set max_step 1n
set pins_max_step 200p          ;# the pin charges need it at the default chgtol
set tstep 1p
set early_edge 9.0              ;# ns, test edge of a probe whose D or clock moves up to 7 ns before it
set late_edge 4.0               ;# ns, test edge of any other probe
set lead_edge 1.0               ;# ns, the capture of a lead-in
set lead_active 6.0             ;# ns, its active phase
set lead_ramp 100e-12           ;# s
set resolution 1.0              ;# ps
set ample 7000.0                ;# ps, a setup, hold or pulse that always passes
set setup_floor -4000.0         ;# ps, a setup that never passes
set hold_floor -2000.0
set neighbour_step 32.0         ;# ps, first step from a neighbour's result
set seed_step 2.0               ;# ps, from a seed that three neighbours predict
set pair_step 8.0               ;# ps, from a seed that the first table of a pair predicts
set sigma_step 16.0             ;# ps, from the nominal hold
set probe_limit 40
set interpolate 1
set first_step 64.0             ;# ps, from a seed of zero where no neighbour has a result
set event_spacing 10.0          ;# ns, between events of the pins deck
set samples 8
set sigma_corner ss_100C_1v60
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

# Share of VDD at the clock's inactive and active level.
proc clock_map {cell} {
    return [expr {[dict get [cell_info $cell] edge] eq "rise" ? {0 1} : {1 0}}]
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
# Each capture is its own run from an armed state: D holds the new value and
# Q the old one. The edge comes late enough for the slowest ramp to start
# after zero. The leakage that each energy leaves out is the mean supply
# current over the last nanosecond of its window, which ends 1.5 ns before
# the inactive edge would come; a breakpoint on D keeps a time point there.
proc delay_deck {corner cell nodes} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    lassign [delay_grid $corner] slews loads
    set edge [expr {max($::late_edge, [ramp_of [lindex $slews end]] * 0.5e9 + 1.0)}]
    set end [expr {$edge + [dict get $info half] - 1.5}]
    set fields [concat [list @STOP@ [ns [expr {$end + 0.1}]] @END@ [ns $end] @REST@ [ns [expr {$end - 1}]] \
        @EDGE@ [ns $edge] @TSTEP@ $::tstep] [state_fields $nodes]]
    set points {}
    foreach new {1 0} {
        set lead [state_lines $corner $cell armed $new $edge $nodes {q vdd#branch}]
        set data [list $new [list [list [expr {$end - 1}] 1e-12 $new]]]
        lassign [expr {$new ? {@LOW@ @HIGH@} : {@HIGH@ @LOW@}}] first second
        foreach slew $slews i [range [llength $slews]] {
            set ramp [ramp_of $slew]
            set clock [list 0 [list [list $edge $ramp 1]]]
            set waves [wave_lines vclk {*}$clock $vdd [clock_map $cell]][wave_lines vd {*}$data $vdd]
            foreach load $loads j [range [llength $loads]] {
                lappend points [list @LEAD_IN@ $lead @WAVES@ $waves @LOAD@ ${load}p @SLEW_INDEX@ $i @LOAD_INDEX@ $j \
                    @RISING@ $new @QEDGE@ [expr {$new ? "rise" : "fall"}] @FIRST@ $first @SECOND@ $second \
                    @LOAD_ENERGY@ [expr {$new * $load * 1e3 * $vdd * $vdd}] \
                    @START@ [ns [expr {$edge - $ramp * 0.5e9}]]]
                set lead ""
            }
        }
    }
    return [list $fields $points]
}

proc range {count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} { lappend list $index }
    return $list
}

# SEARCHES
# Setup, hold and pulse width are searched on tau (ps) between a floor that
# fails and an ample value that passes. Every probe starts from a settled
# state that a lead-in run sets once for the deck: its end is taken into
# .ic, so a probe simulates only the edges under test. Waveforms are set
# with alter, so the circuit is parsed again only for a new state. Each
# change of a waveform is {at ramp level}: at is the 50% time in ns, a number
# or an expression of tau; ramp is the full swing time in s.
proc wave_lines {source start changes vdd {levels {0 1}}} {
    set lets ""
    set values [list 0 [expr {[lindex $levels $start] * $vdd}]]
    set level $start
    set index 0
    foreach change $changes {
        lassign $change at ramp next
        foreach side {-1 1} value [list [expr {[lindex $levels $level] * $vdd}] [expr {[lindex $levels $next] * $vdd}]] {
            if {[string is double -strict $at]} {
                lappend values [format %.6g [expr {$at * 1e-9 + $side * $ramp / 2}]]
            } else {
                set name ${source}_[incr index]
                append lets "let $name = ($at) * 1e-9 + [format %.6g [expr {$side * $ramp / 2}]]\n"
                lappend values "\$&$name"
            }
            lappend values $value
        }
        set level $next
    }
    lappend values 1 [expr {[lindex $levels $level] * $vdd}]
    return "${lets}alter @$source\[pwl\] = \[ [join $values] \]\n"
}

proc wave_names {text} {
    return [lsort -unique [regexp -all -inline {\m(?:vclk|vd)_\d+\M} $text]]
}

# LEAD-IN STATES
# idle: Q holds the old value with the clock inactive and D equal to Q.
# armed: as idle, then D takes the new value. open: the clock stays active
# after the capture, then D takes the new value. Each state is taken where a
# regular clock of the corner's period puts the probe's test edge: the
# clock has been inactive for half a period there, or active for a whole
# period less the inactive pulse.
proc lead_waves {corner state new edge} {
    set info [corner_info $corner]
    set half [dict get $info half]
    set start $::lead_edge
    set inactive [expr {$start + $::lead_active}]
    set clock [list 0 [list [list $start $::lead_ramp 1] [list $inactive $::lead_ramp 0]]]
    set snap [expr {$inactive + $half - $edge}]
    switch -- $state {
        idle { set data [list [expr {!$new}] {}] }
        armed { set data [list [expr {!$new}] [list [list [expr {$inactive + 0.5}] $::data_ramp_fixed $new]]] }
        open {
            set clock [list 0 [list [list $start $::lead_ramp 1]]]
            set data [list [expr {!$new}] [list [list [expr {$start + $half / 2}] $::data_ramp_fixed $new]]]
            set snap [expr {$start + [dict get $info period] - $edge}]
        }
        default { error "unknown lead-in state $state" }
    }
    set last [expr {[llength [lindex $data 1]] ? [lindex $data 1 end 0] : $start}]
    if {$snap < $last + 1.0 || $snap < $inactive + 0.5} {
        error "the $state state at $corner is taken too soon after the lead-in"
    }
    return [list $clock $data $snap]
}

# The lead-in starts from the operating point of its first input levels,
# which op finds without the .ic, and its end voltages become the .ic of
# every later probe. A reset restores the sources and clears every save,
# so the waves and saves are given again after each.
proc state_lines {corner cell state new edge nodes {saves q}} {
    set vdd [dict get [corner_info $corner] vdd]
    lassign [lead_waves $corner $state $new $edge] clock data snap
    set waves [wave_lines vclk {*}$clock $vdd [clock_map $cell]][wave_lines vd {*}$data $vdd]
    set save ""
    for {set first 0} {$first < [llength $nodes]} {incr first 8} {
        append save "save [join [lmap node [lrange $nodes $first $first+7] { string cat v($node) }]]\n"
    }
    set text "$waves${save}op\n"
    foreach node $nodes index [range [llength $nodes]] {
        append text "let s_$index = v($node)\nalterparam ic_$index = \$&s_$index\n"
    }
    append text "destroy all\nreset\n$waves${save}tran @TSTEP@ [ns [expr {$snap + 0.5}]] 0 @MAX_STEP@\n"
    foreach node $nodes index [range [llength $nodes]] {
        append text "meas tran s_$index find v($node) at=[ns $snap]\nalterparam ic_$index = \$&s_$index\n"
    }
    append text "destroy all\nreset\nsave [join $saves]"
    return $text
}

proc state_fields {nodes} {
    set params {}
    set conditions {}
    foreach node $nodes index [range [llength $nodes]] {
        lappend params "ic_$index=0"
        lappend conditions "v($node)=\{ic_$index\}"
    }
    set text ""
    foreach {kind list} [list .param $params .ic $conditions] {
        for {set first 0} {$first < [llength $list]} {incr first 8} {
            append text "$kind [join [lrange $list $first $first+7]]\n"
        }
    }
    return [list @STATE@ [string trimright $text \n]]
}

# A probe sets ok from Q at 1.1 times the reference delay and at the end.
# Its level is Q's distance past 50% at the late time, as a share of VDD.
proc probe_lines {waves} {
    return "${waves}tran @TSTEP@ @STOP@ 0 @MAX_STEP@
meas tran q_late find v(q) at=\$&tlate
meas tran q_end find v(q) at=@END@
let level = sense * (q_late - @MID@) / @VDD@
let end_ok = sense * (q_end - target) gt -0.1 * @VDD@
destroy all"
}

proc reference_lines {waves} {
    return "${waves}tran @TSTEP@ @STOP@ 0 @MAX_STEP@
meas tran q_before find v(q) at=@BEFORE@
let before = q_before
meas tran q_cross when v(q)=@MID@ @QEDGE@=1 td=@BEFORE@
let ref = (q_cross - @EDGE@) * 1e12
let tlate = @EDGE@ + 1.1 * ref * 1e-12
meas tran q_late find v(q) at=\$&tlate
meas tran q_end find v(q) at=@END@
let plateau = sense * (q_late - @MID@) / @VDD@
let pass_ok = (plateau gt 0) and (sense * (q_end - target) gt -0.1 * @VDD@)
destroy all"
}

# One point of a search. Without a seed, or where the floor is tried first,
# the floor is the first probe. A floor that passes is the answer only where
# clamped.
# A point whose state differs from the one before runs the lead-in first.
proc search_point {corner cell index row edge ramp clock data new floor seed step first lead {floor_first 0}} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    set waves [wave_lines vclk {*}$clock $vdd [clock_map $cell]][wave_lines vd {*}$data $vdd]
    set stop [expr {$edge + [dict get $info half] - 1.5}]
    set timing [list @EDGE@ [ns $edge] @STOP@ [ns $stop] @END@ [ns [expr {$stop - 0.1}]]]
    set before [ns [expr {$edge - $ramp * 0.5e9}]]
    set qedge [expr {$new ? "rise" : "fall"}]
    return [list @INDEX@ $index @ROW@ $row @OLD@ [expr {!$new}] @SENSE@ [expr {$new ? 1 : -1}] \
        @TARGET@ [expr {$new * $vdd}] @FLOOR@ $floor @SEED@ [expr {$seed eq "" ? 0 : $seed}] @STEP@ $step \
        @START_MODE@ [expr {$seed eq "" || $floor_first ? 0 : 1}] @REFERENCE@ $first @LEAD_IN@ $lead \
        @PROBE@ [string map $timing [probe_lines $waves]] \
        @REFERENCE_PROBE@ [string map [concat $timing [list @BEFORE@ $before @QEDGE@ $qedge]] [reference_lines $waves]]]
}

proc search_fields {corner cell points clamped nodes} {
    set names [wave_names [join [lmap point $points { dict get $point @PROBE@ }]]]
    return [concat [list @COUNT@ [llength $points] @DECLARE@ [join [lmap name $names { string cat "let $name = 0" }] \n] \
        @LOAD@ ${::constraint_load}p @TSTEP@ $::tstep @AMPLE@ $::ample @RESOLUTION@ $::resolution \
        @PROBE_LIMIT@ $::probe_limit @AFTER_FLOOR@ [expr {$clamped ? 1 : 4}] @INTERPOLATE@ $::interpolate] \
        [state_fields $nodes]]
}

proc cell_nodes {netlist cell} {
    return [state_nodes [slurp $netlist] $cell]
}

# A seed from the results of earlier points of a 3 by 3 grid that starts at
# index base: the row before, the column before, or both with the corner
# between them. The second table of a pair takes its first column from the
# first table's steps between rows, which both data edges share.
proc grid_seed {i j base {other ""}} {
    set at [expr {$base + 3 * $i + $j}]
    if {$j > 0 && $i > 0} {
        set left [expr {$at - 1}]
        set above [expr {$at - 3}]
        return [list "results\[$left\] + results\[$above\] - results\[[expr {$above - 1}]\]" $::seed_step]
    }
    if {$j > 0} { return [list "results\[[expr {$at - 1}]\]" $::neighbour_step] }
    if {$other eq ""} {
        if {$i == 0} { return [list 0 $::first_step] }
        return [list "results\[[expr {$at - 3}]\]" $::neighbour_step]
    }
    if {$i == 0} { return [list "results\[$other\]" $::neighbour_step] }
    set mate [expr {$other + 3 * $i}]
    return [list "results\[[expr {$at - 3}]\] + results\[$mate\] - results\[[expr {$mate - 3}]\]" $::pair_step]
}

# SETUP AND HOLD
# Setup moves the new value of D towards the test edge. Hold starts with the
# new value at ample setup and moves its return past the edge. The data edge
# names the edge of D that is constrained. One deck searches both data
# edges, rise first.
proc constraint_edge {kind} {
    return [expr {$kind eq "setup" ? $::early_edge : $::late_edge}]
}

proc constraint_waves {kind data_edge clock_ramp data_ramp} {
    set test [constraint_edge $kind]
    set new [expr {$data_edge eq "rise" ? $kind eq "setup" : $kind ne "setup"}]
    set clock [list 0 [list [list $test $clock_ramp 1]]]
    if {$kind eq "setup"} {
        set data [list [expr {!$new}] [list [list "$test-tau/1000" $data_ramp $new]]]
    } else {
        set data [list $new [list [list "$test+tau/1000" $data_ramp [expr {!$new}]]]]
    }
    return [list $new $clock $data]
}

proc constraint_deck {corner cell kind nodes} {
    set floor [expr {$kind eq "setup" ? $::setup_floor : $::hold_floor}]
    set state [expr {$kind eq "setup" ? "idle" : "armed"}]
    set points {}
    foreach data_edge {rise fall} base {0 9} other {"" 0} {
        foreach clock_slew $::constraint_slews i {0 1 2} {
            foreach data_slew $::constraint_slews j {0 1 2} {
                lassign [constraint_waves $kind $data_edge [ramp_of $clock_slew] [ramp_of $data_slew]] new clock data
                lassign [grid_seed $i $j $base $other] seed step
                set edge [constraint_edge $kind]
                set lead [expr {$i == 0 && $j == 0 ? [state_lines $corner $cell $state $new $edge $nodes] : ""}]
                lappend points [search_point $corner $cell [expr {$base + 3 * $i + $j}] \
                    "rise=[expr {$data_edge eq "rise"}] clock=$i data=$j" $edge [ramp_of $clock_slew] $clock $data $new \
                    $floor $seed $step [expr {$j == 0}] $lead]
            }
        }
    }
    return [list [search_fields $corner $cell $points 0 $nodes] $points]
}

# MINIMUM PULSE WIDTH
# The active pulse starts with the active edge and must let the new value in.
# The inactive pulse comes before an active edge that must capture. Both
# values of D are captured, and the wider of the two pulses is the width. The
# floor is the shortest pulse that the clock ramp can draw.
proc width_edge {pulse} {
    return [expr {$pulse eq "active" ? $::late_edge : $::early_edge}]
}

proc width_waves {pulse new ramp} {
    set test [width_edge $pulse]
    if {$pulse eq "active"} {
        set clock [list 0 [list [list $test $ramp 1] [list "$test+tau/1000" $ramp 0]]]
    } else {
        set clock [list 1 [list [list "$test-tau/1000" $ramp 0] [list $test $ramp 1]]]
    }
    return [list $clock [list $new {}]]
}

proc width_floor {ramp} {
    return [format %.1f [expr {$ramp * 1e12 + 1.0}]]
}

proc width_deck {corner cell nodes} {
    set points {}
    set index 0
    foreach pulse {active inactive} state {armed open} {
        set base $index
        foreach new {1 0} {
            foreach slew $::constraint_slews i {0 1 2} {
                set ramp [ramp_of $slew]
                lassign [width_waves $pulse $new $ramp] clock data
                if {$new == 1 && $i == 0} {
                    lassign [list 0 $::first_step] seed step
                } elseif {$new == 1} {
                    lassign [list "results\[[expr {$index - 1}]\]" $::neighbour_step] seed step
                } else {
                    lassign [list "results\[[expr {$base + $i}]\]" $::neighbour_step] seed step
                }
                set lead [expr {$i == 0 ? [state_lines $corner $cell $state $new [width_edge $pulse] $nodes] : ""}]
                lappend points [search_point $corner $cell $index \
                    "active=[expr {$pulse eq "active"}] clock=$i data=$new" [width_edge $pulse] $ramp $clock $data $new \
                    [width_floor $ramp] $seed $step 1 $lead 1]
                incr index
            }
        }
    }
    return [list [search_fields $corner $cell $points 1 $nodes] $points]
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

# Both pins move with the slew of the point.
proc pins_deck {corner cell} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    lassign [delay_grid $corner] slews
    set first [pins_first $slews]
    set fields [list @LOAD@ ${::constraint_load}p @STOP@ [ns [expr {$first + [llength $::events] / 3 * $::event_spacing - 1.4}]] \
        @TSTEP@ $::tstep @PINS_MAX_STEP@ $::pins_max_step]
    set points {}
    foreach slew $slews i [range [llength $slews]] {
        set ramp [ramp_of $slew]
        set clock {}
        set data {}
        set index 0
        foreach {pin level label} $::events {
            set at [expr {$first + $index * $::event_spacing}]
            if {$pin eq "clock"} {
                lappend clock [list $at $ramp $level]
            } else {
                lappend data [list $at $ramp $level]
            }
            incr index
        }
        set waves [wave_lines vclk 0 $clock $vdd [clock_map $cell]][wave_lines vd 0 $data $vdd]
        lappend points [list @WAVES@ $waves @MEASURES@ [pins_measures $vdd $ramp $i $first]]
    }
    return [list $fields $points]
}

# The first event comes late enough for the slowest ramp to start after zero.
proc pins_first {slews} {
    return [expr {max($::first, [ramp_of [lindex $slews end]] * 0.5e9 + 1.0)}]
}

proc pins_measures {vdd ramp slew_index first} {
    set text ""
    set row "row slew=$slew_index"
    set index 0
    foreach {pin level label} $::events {
        set at [expr {$first + $index * $::event_spacing}]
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
    set levels [clock_map $cell]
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
# One process a sample: both data edges at the diagonal point of each
# clock-slew row, searched from the nominal hold in a narrow bracket.
proc sigma_deck {corner cell holds nodes} {
    set points {}
    set index 0
    foreach data_edge {rise fall} {
        foreach slew $::constraint_slews i {0 1 2} {
            set ramp [ramp_of $slew]
            lassign [constraint_waves hold $data_edge $ramp $ramp] new clock data
            set nominal [lindex [dict get $holds $data_edge] $i $i]
            set lead [expr {$i == 0 ? [state_lines $corner $cell armed $new $::late_edge $nodes] : ""}]
            lappend points [search_point $corner $cell $index "rise=[expr {$data_edge eq "rise"}] clock=$i data=$i" \
                $::late_edge $ramp $clock $data $new $::hold_floor $nominal $::sigma_step 1 $lead]
            incr index
        }
    }
    return [list [search_fields $corner $cell $points 0 $nodes] $points]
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
        set rising [value $row rising $where]
        lassign [expr {$rising ? {rise 1} : {fall 0}}] edge level
        check_level $point "before the [expr {$rising ? "rising" : "falling"}] capture" [value $row q_before $point] \
            [expr {!$level}] $vdd
        check_level $point "after the [expr {$rising ? "rising" : "falling"}] capture" [value $row q_after $point] \
            $level $vdd
        dict lappend tables cell_$edge [value $row delay $point]
        dict lappend tables ${edge}_transition [value $row transition $point]
        dict lappend tables ${edge}_energy [value $row energy $point]
    }
    if {[llength $rows] != 2 * $count} { error "$where: [llength $rows] runs, not [expr {2 * $count}]" }
    return $tables
}

# Widths of D captured high, then low, at each clock slew, for the active
# pulse and then the inactive one.
proc wider_widths {widths} {
    if {[llength $widths] != 12} { error "[llength $widths] widths, not 12" }
    set figures [dict create]
    foreach pulse {active inactive} first {0 6} {
        set one [lrange $widths $first $first+2]
        set zero [lrange $widths $first+3 $first+5]
        dict set figures $pulse [lmap high $one low $zero { expr {max($high, $low)} }]
    }
    return $figures
}

# Nine constraints of each data edge, rise first.
proc edge_tables {values} {
    if {[llength $values] != 18} { error "[llength $values] constraints, not 18" }
    return [dict create rise [lrange $values 0 8] fall [lrange $values 9 17]]
}

proc grid_rows {values count} {
    set rows {}
    for {set index 0} {$index < [llength $values]} {incr index $count} {
        lappend rows [lrange $values $index [expr {$index + $count - 1}]]
    }
    return $rows
}

# A search ends with a pass within the resolution above a failure, or, where
# clamped, with a floor that passes. It never ends on the ample value, which
# was not probed at that point. The bracket is printed apart, because the
# ends are printed to six digits only.
proc search_result {row where resolution {clamped 0}} {
    foreach key {ref pass_ok status tpass tfail bracket probes} {
        if {![dict exists $row $key]} { error "$where: no figure $key" }
    }
    set tpass [dict get $row tpass]
    set tfail [dict get $row tfail]
    if {[dict get $row pass_ok] != 1} { error "$where: the ample value does not pass" }
    switch -- [dict get $row status] {
        1 {}
        2 {
            if {$clamped} { return $tpass }
            error "$where: the failing end of the bracket passes at $tpass ps"
        }
        3 { error "$where: no bracket after [dict get $row probes] probes, pass $tpass ps, fail $tfail ps" }
        default { error "$where: the search ended with status [dict get $row status]" }
    }
    if {$tpass >= $::ample} { error "$where: nothing short of the ample $::ample ps passes" }
    set width [dict get $row bracket]
    if {$width <= 0 || $width > $resolution} {
        error "$where: search ended [format %.4g $width] ps wide, past $resolution ps"
    }
    return $tpass
}

proc search_table {rows where vdd count {clamped 0}} {
    set values {}
    foreach row $rows {
        set point "$where point [join [lmap {key value} [lrange $row 0 5] { string cat $key=$value }]]"
        check_level $point "before the test edge" [value $row q_before $point] [value $row old $point] $vdd
        lappend values [search_result $row $point $::resolution $clamped]
    }
    if {[llength $rows] != $count} { error "$where: [llength $rows] points, not $count" }
    return $values
}

# FIGURES OF ONE DECK
# deck name: template, builder and reader. The reader turns the rows into
# the figures that the Liberty writer takes.
proc deck_plan {corner cell deck netlist} {
    switch -glob -- $deck {
        delay { return [list delay.sp [delay_deck $corner $cell [cell_nodes $netlist $cell]]] }
        setup - hold {
            return [list constraint.sp [constraint_deck $corner $cell $deck [cell_nodes $netlist $cell]]]
        }
        width { return [list constraint.sp [width_deck $corner $cell [cell_nodes $netlist $cell]]] }
        pins { return [list pins.sp [pins_deck $corner $cell]] }
        leakage { return [list leakage.sp [leakage_deck $corner $cell]] }
        sigma_* {
            if {$corner ne $::sigma_corner} { error "no mismatch samples at $corner" }
            set holds [dict create]
            dict for {data_edge values} [load_figures $corner $cell hold] {
                dict set holds $data_edge [grid_rows $values 3]
            }
            return [list constraint.sp [sigma_deck $corner $cell $holds [cell_nodes $netlist $cell]]]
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
        setup - hold { return [edge_tables [search_table $rows $where $vdd 18]] }
        width { return [wider_widths [search_table $rows $where $vdd 12 1]] }
        pins { return [pins_figures $cell $rows $where $vdd] }
        leakage { return [leakage_figures $rows $where $vdd] }
        sigma_* { return [search_table $rows $where $vdd 6] }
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

# The model subset of the corner written to models, held to the devices of
# the netlist, and the fields that every deck takes.
proc deck_inputs {corner cell netlist models {mismatch 0}} {
    if {![file readable $netlist]} { error "netlist $netlist is missing" }
    file mkdir [file dirname $models]
    set files [models_file $models [dict get [corner_info $corner] process] $mismatch]
    check_models [used_models [slurp $netlist]] [defined_models [join [lmap file $files {slurp $file}] \n]] $cell
    return [common_fields $corner $cell [file normalize $netlist] $models]
}

proc characterise {corner cell deck netlist} {
    set folder [result_folder $corner $cell $deck]
    set seed ""
    set mismatch 0
    if {[regexp {^sigma_(\d+)$} $deck -> seed]} { set mismatch 1 }
    set common [deck_inputs $corner $cell $netlist [file dirname $folder]/models_$deck.spice $mismatch]
    lassign [deck_plan $corner $cell $deck $netlist] template plan
    lassign $plan fields points
    set fields [concat $common $fields]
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
