set ::char_test 1
source [file join [file dirname [file normalize [info script]]] char.tcl]

# CLOCK PIN BY GATE AREA
# Thresholds are BSIM4's vth from an ngspice op of one device with the
# deck's model subset at tt and 25 C: |Vgs| = 1.8 V, |Vds| = 0.05 V, Vbs = 0,
# nfet_01v8 at w=0.65 l=0.15 and pfet_01v8_hvt at w=1 l=0.15.
set gate_thresholds {
    tt_025C_1v80 {sky130_fd_pr__nfet_01v8 0.767 sky130_fd_pr__pfet_01v8_hvt 0.860}
}
set eps_ox [expr {3.9 * 8.854e-12}]    ;# F/m
set capacitance_tolerance 0.30

# Both device types take the thin-oxide thickness of the corner. The hvt
# pfet model has its own toxe of 4.23e-9 m, which is 2% thicker.
proc oxide_thickness {process} {
    set path [pdk_dir]/libs.tech/combined/continuous/parameters_fet_$process.spice
    if {![file readable $path]} { error "parameter file $path is missing" }
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set pattern "^\\.param\\s+sw_tox_lv_corner\\s*=\\s*\\{($number)\\+corner_factor\\*($number)\\}"
    if {![regexp -line $pattern [slurp $path] -> nominal shift]} {
        error "[file tail $path] has no sw_tox_lv_corner"
    }
    # models_file sets corner_factor to 1
    return [expr {$nominal + $shift}]
}

# dlc and cgso are taken from the first bin (model.0) of the pm3 file. The
# continuous library that the decks include has these values in every bin,
# but the pm3 file gives the short pfet_01v8_hvt bins dlc = -1.106e-8.
proc pm3_parameters {model process} {
    set path [pdk_dir]/libs.ref/sky130_fd_pr/spice/${model}__$process.pm3.spice
    if {![file readable $path]} { error "model file $path is missing" }
    set text [slurp $path]
    set start [string first ".model ${model}__model.0 " $text]
    if {$start < 0} { error "[file tail $path] has no ${model}__model.0" }
    set parameters [dict create]
    foreach name {dlc cgso} {
        if {![regexp -start $start -nocase "\\m$name\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
            error "[file tail $path] has no number for $name"
        }
        dict set parameters $name $value
    }
    return $parameters
}

proc spice_value {text where} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number suffix]} {
        error "unparsed value '$text' in: $where"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

proc transistor {fields} {
    set line [join $fields]
    if {[llength $fields] < 6 || [lsearch -glob [lrange $fields 1 5] *=*] >= 0} {
        error "unparsed device line: $line"
    }
    set parameters [dict create mult 1]
    foreach parameter [lrange $fields 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $parameter -> key value]} { error "unparsed device line: $line" }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} { error "unparsed device line, no $key: $line" }
    }
    if {[catch {
        lmap key {w l mult} { spice_value [dict get $parameters $key] $line }
    } values]} {
        error "unparsed device line: $line"
    }
    lassign $values width length mult
    return [dict create name [lindex $fields 0] gate [lindex $fields 2] model [lindex $fields 5] \
        w $width l $length mult $mult]
}

# Per gate: Cox * W * Leff * (1 - |Vt| / VDD) + 2 * cgso * W, with W and L
# in um as the kit's netlists give them. Every capacitor from the clock net
# to another net adds its full value. Results are in fF.
proc clock_gate_estimate {netlist cell corner} {
    if {![file readable $netlist]} { error "netlist $netlist is missing" }
    set pin [dict get [cell_info $cell] clock]
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    set process [dict get $info process]
    if {![dict exists $::gate_thresholds $corner]} { error "no gate thresholds at $corner" }
    set thresholds [dict get $::gate_thresholds $corner]
    set text [slurp $netlist]
    if {$pin ni [subckt_ports $text $cell]} { error "$cell has no port $pin" }
    set cox [expr {$::eps_ox / [oxide_thickness $process]}]

    # CLOCK NET ELEMENTS
    set gates {}
    set wiring 0.0
    set connected 0
    foreach fields [subckt_lines $text $cell] {
        set kind [string toupper [string index [lindex $fields 0] 0]]
        set nodes [lrange $fields 1 [expr {$kind eq "X" ? 4 : 2}]]
        set touches [lmap node $nodes { expr {[base_net $node] eq [string tolower $pin]} }]
        if {1 in $touches} { set connected 1 }
        switch -- $kind {
            X {
                set device [transistor $fields]
                if {[base_net [dict get $device gate]] eq [string tolower $pin]} { lappend gates $device }
            }
            C {
                if {[llength $fields] < 4} { error "unparsed capacitor line: [join $fields]" }
                if {[tcl::mathop::+ {*}$touches] == 1} {
                    set wiring [expr {$wiring + [spice_value [lindex $fields 3] [join $fields]]}]
                }
            }
        }
    }
    if {!$connected} { error "$cell has no net $pin" }
    if {![llength $gates]} { error "$cell has no transistor gate on $pin" }

    # GATE TERMS
    set models [dict create]
    set devices {}
    set total [expr {$wiring * 1e15}]
    foreach device $gates {
        set model [dict get $device model]
        if {![dict exists $thresholds $model]} {
            error "no threshold for $model, the gate of [dict get $device name] on $pin"
        }
        if {![dict exists $models $model]} { dict set models $model [pm3_parameters $model $process] }
        set dlc [dict get $models $model dlc]
        set cgso [dict get $models $model cgso]
        set width [expr {[dict get $device w] * [dict get $device mult] * 1e-6}]
        set length [expr {[dict get $device l] * 1e-6 - 2 * $dlc}]
        set vt [dict get $thresholds $model]
        set intrinsic [expr {$cox * $width * $length * (1 - abs($vt) / $vdd) * 1e15}]
        set overlap [expr {2 * $cgso * $width * 1e15}]
        lappend devices [dict create name [dict get $device name] model $model intrinsic $intrinsic overlap $overlap]
        set total [expr {$total + $intrinsic + $overlap}]
    }
    return [dict create devices $devices wiring [expr {$wiring * 1e15}] total $total]
}

# The pin capacitance that the Liberty writer gives the clock, in fF.
proc characterised_clock_capacitance {figures corner} {
    set pins [read_figures $figures]
    if {[catch {dict size $pins}]} { error "$figures is no figure dictionary" }
    set vdd [dict get [corner_info $corner] vdd]
    set rise [charge_mean $pins clock 1 $vdd]
    set fall [charge_mean $pins clock 0 $vdd]
    return [expr {($rise + $fall) / 2 * 1e3}]
}

proc capacitance_agreement {estimate characterised {tolerance ""}} {
    if {$tolerance eq ""} { set tolerance $::capacitance_tolerance }
    if {$characterised <= 0} { error "characterised capacitance $characterised fF is not positive" }
    set ratio [expr {$estimate / $characterised}]
    if {abs($ratio - 1) > $tolerance} {
        error [format "clock pin: estimate %.4g fF against characterised %.4g fF, ratio %.3f, past %g%%" \
            $estimate $characterised $ratio [expr {$tolerance * 100}]]
    }
    return $ratio
}

proc check_clock_capacitance {corner cell netlist figures} {
    set estimate [clock_gate_estimate $netlist $cell $corner]
    set characterised [characterised_clock_capacitance $figures $corner]
    set ratio [capacitance_agreement [dict get $estimate total] $characterised]
    return [dict create estimate [dict get $estimate total] characterised $characterised ratio $ratio \
        wiring [dict get $estimate wiring] devices [dict get $estimate devices]]
}

# ONE POINT OF A SEARCH DECK
# A point of a deck with the lead-in of the state it starts from, which only
# the first point of that state carries, and the reference of its row.
proc deck_point {corner cell deck netlist index} {
    set nodes [cell_nodes $netlist $cell]
    switch -- $deck {
        setup - hold { lassign [constraint_deck $corner $cell $deck $nodes] fields points }
        width { lassign [width_deck $corner $cell $nodes] fields points }
        default { error "no search deck $deck" }
    }
    if {$index < 0 || $index >= [llength $points]} { error "$deck has no point $index" }
    set point [lindex $points $index]
    for {set first $index} {[dict get [lindex $points $first] @LEAD_IN@] eq ""} {incr first -1} {}
    dict set point @LEAD_IN@ [dict get [lindex $points $first] @LEAD_IN@]
    dict set point @REFERENCE@ 1
    return [list $fields $point]
}

# SEARCH BY A WHOLE BRACKET
# The point searched again from its floor by plain bisection, with no seed
# and no interpolation, as the seeded search's second method. Other
# simulator options may replace the deck's own.
proc whole_bracket {corner cell deck index netlist folder {options ""}} {
    set where "$cell $corner $deck point $index, whole bracket"
    set common [deck_inputs $corner $cell $netlist $folder.models.spice]
    lassign [deck_point $corner $cell $deck $netlist $index] fields point
    dict set point @SEED@ 0
    dict set point @START_MODE@ 0
    dict set point @INDEX@ 0
    dict set fields @AFTER_FLOOR@ 4
    dict set fields @INTERPOLATE@ 0
    dict set fields @COUNT@ 1
    set name [file tail $folder]
    set template [file join $::decks constraint.sp]
    if {$options ne ""} {
        set template $folder.template.sp
        set text [slurp [file join $::decks constraint.sp]]
        if {![regsub -line {^\.option .*$} $text ".option $options" text]} { error "constraint.sp has no .option line" }
        file mkdir [file dirname $template]
        spit $template $text
    }
    write_deck $folder $name $template [concat $common $fields] [list $point]
    set rows [run_deck $folder $name]
    return [lindex [search_table $rows $where [dict get [corner_info $corner] vdd] 1 [expr {$deck eq "width"}]] 0]
}

# HOLD BY A SWEEP
# The sweep deck keeps the circuit and the probes of the search deck and
# replaces its search with fixed values of tau. The pass test is the one the
# search uses, with the reference delay from the run at the ample time.
set sweep_span 20.0     ;# ps either side of the searched hold
set sweep_step 2.0      ;# ps
set sweep_agreement 2.0 ;# ps

proc sweep_template {path} {
    set text [slurp [file join $::decks constraint.sp]]
    set search [string first "\n* SEARCH\n" $text]
    set end [string first "\n*@END\n" $text]
    if {$search < 0 || $end < 0} { error "constraint.sp has no search block" }
    set sweep {
foreach tau_value @TAUS@
  let tau = $tau_value
  @PROBE@
  let ok = (level gt 0) and end_ok
  echo "row tau=$&tau ok=$&ok"
end}
    set head "row @ROW@ old=\$&old q_before=\$&before ref=\$&ref pass_ok=\$&pass_ok"
    spit $path "[string range $text 0 $search]echo \"$head\"$sweep[string range $text $end end]"
}

proc sweep_taus {hold} {
    set count [expr {round(2 * $::sweep_span / $::sweep_step) + 1}]
    return [lmap step [range $count] { format %.10g [expr {$hold - $::sweep_span + $step * $::sweep_step}] }]
}

# The first passing tau of a sweep that fails at its low end and passes
# from that tau up.
proc sweep_result {rows taus where vdd} {
    set head [lindex $rows 0]
    check_level $where "before the test edge" [value $head q_before $where] [value $head old $where] $vdd
    if {[value $head pass_ok $where] != 1} { error "$where: the ample time does not pass" }
    set results [lrange $rows 1 end]
    if {[llength $results] != [llength $taus]} {
        error "$where: [llength $results] sweep points, not [llength $taus]"
    }
    set first ""
    foreach row $results {
        set tau [value $row tau $where]
        set ok [value $row ok $where]
        if {$first eq "" && $ok == 1} { set first $tau }
        if {$first ne "" && $ok != 1} { error "$where: fails at $tau ps above a pass at $first ps" }
    }
    if {$first eq ""} { error "$where: no tau of the sweep passes" }
    if {$first == [lindex $taus 0]} { error "$where: the sweep passes at its lowest tau, $first ps" }
    return $first
}

# The middle point of the rise table of the hold deck.
proc hold_sweep {corner cell netlist figures folder} {
    set where "$cell $corner hold sweep"
    set holds [read_figures $figures]
    if {[catch {dict get $holds rise} rise] || [llength $rise] != 9} { error "$where: no nine rise holds in $figures" }
    set hold [lindex $rise 4]
    if {![string is double -strict $hold]} { error "$where: hold '$hold' is no number" }
    set common [deck_inputs $corner $cell $netlist $folder.models.spice]
    lassign [deck_point $corner $cell hold $netlist 4] fields point
    set taus [sweep_taus $hold]
    dict set point @TAUS@ [join $taus]
    set name [file tail $folder]
    set template $folder.template.sp
    sweep_template $template
    write_deck $folder $name $template [concat $common $fields] [list $point]
    set rows [run_deck $folder $name]
    set first [sweep_result $rows $taus $where [dict get [corner_info $corner] vdd]]
    if {abs($first - $hold) > $::sweep_agreement} {
        error "$where: first pass at $first ps against the searched $hold ps, past $::sweep_agreement ps"
    }
    return [dict create hold $hold first $first points [lmap row [lrange $rows 1 end] { dict values $row }]]
}

# Sourcing the file for its tests defines the procedures only.
if {[info exists ::crosscheck_test]} return
set corner tt_025C_1v80
set cell deflux_hd__cgdfxtn_1
set netlist [file join $root build extracted $cell.spice]
switch -- [lindex $argv 0] {
    capacitance {
        if {[catch {check_clock_capacitance $corner $cell $netlist \
            [result_folder $corner $cell pins]/figures.txt} result]} {
            puts stderr "crosscheck: $result"
            exit 1
        }
        foreach device [dict get $result devices] {
            puts [format "%-4s %-28s intrinsic %.4f fF  overlap %.4f fF" [dict get $device name] \
                [dict get $device model] [dict get $device intrinsic] [dict get $device overlap]]
        }
        puts [format "wiring %.4f fF" [dict get $result wiring]]
        puts [format "estimate %.4f fF  characterised %.4f fF  ratio %.4f" [dict get $result estimate] \
            [dict get $result characterised] [dict get $result ratio]]
    }
    hold {
        if {[catch {hold_sweep $corner $cell $netlist [result_folder $corner $cell hold]/figures.txt \
            [file join $root build crosscheck hold_rise_$corner]} result]} {
            puts stderr "crosscheck: $result"
            exit 1
        }
        puts "bisected hold [dict get $result hold] ps, first pass of the sweep [dict get $result first] ps"
        foreach point [dict get $result points] { puts $point }
    }
    default {
        puts stderr "usage: crosscheck.tcl capacitance | hold"
        exit 1
    }
}
