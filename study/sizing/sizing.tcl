#!/usr/bin/env tclsh
# Sizing study of deflux_hd__cgdfxtn_1 on its schematic netlist.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set cell deflux_hd__cgdfxtn_1
set schematic build/spice/$cell.spice
set extracted [file normalize build/extracted/$cell.spice]
set out [file normalize build/study]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/sky130A
set models_dir $pdk/libs.tech/combined/continuous

# name process vdd temp
set corners {
    tt_025C_1v80 tt 1.80 25
    ss_100C_1v60 ss 1.60 100
    ss_n40C_1v60 ss 1.60 -40
    fs_100C_1v60 fs 1.60 100
    fs_n40C_1v60 fs 1.60 -40
    ff_n40C_1v95 ff 1.95 -40
    sf_100C_1v60 sf 1.60 100
    sf_n40C_1v60 sf 1.60 -40
}
set lengths {0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.8 2.0 2.2 2.5 3.0}

proc fail {message} {
    if {![info exists ::sizing_main]} { error $message }
    puts stderr "sizing: $message"
    exit 1
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# PARAMETRISED NETLIST
# The delay nfet and the keeper are found by their nets, so the study follows
# the schematic whatever xschem names the instances.
proc parametrise {text} {
    set found {delay 0 keeper 0}
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match {X*} [lindex $fields 0]] && [llength $fields] >= 6} {
            lassign $fields name drain gate source bulk model
            set ends [lsort [list $drain $source]]
            if {$model eq "sky130_fd_pr__nfet_01v8" && $gate eq "CMP" && $ends eq {VGND Z}} {
                regexp {\mL=(\S+)} $line -> ::design_length
                regsub {\mL=\S+} $line {L={ldelay}} line
                dict incr found delay
            }
            if {$model eq "sky130_fd_pr__pfet_01v8_hvt" && $gate eq "Z" && $ends eq {CMP VPWR}} {
                regsub {\mL=\S+} $line {L={lkeep}} line
                regsub {\mW=\S+} $line {W={wkeep}} line
                dict incr found keeper
            }
        }
        lappend lines $line
    }
    dict for {device count} $found {
        if {$count != 1} { fail "expected one $device device in the netlist, found $count" }
    }
    return [join $lines \n]
}

proc models_file {process {mismatch 0}} {
    global models_dir out
    set path $out/models_$process[expr {$mismatch ? "_mismatch" : ""}].spice
    set text ".param MC_MM_SWITCH=$mismatch\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global models_fet] {
        append text ".include $models_dir/$file.spice\n"
    }
    spit $path $text
    return [file normalize $path]
}

# CAPTURE MARGIN
# A row captures when both data edges reach 80% of their swing. The narrowest
# capturing pulse is taken at the shortest capturing length, whatever the row order.
proc capture_margin {rows vdd design_length lengths} {
    set first ""
    set design ""
    foreach row $rows {
        foreach key {length q_rise q_fall width_ps} {
            if {![dict exists $row $key]} { error "row without $key: $row" }
        }
        set captured [expr {[dict get $row q_rise] > 0.8 * $vdd && [dict get $row q_fall] < 0.2 * $vdd}]
        if {$captured && ($first eq "" || [dict get $row length] < [dict get $first length])} {
            set first $row
        }
        if {[dict get $row length] == $design_length} {
            if {!$captured} { error "no capture at the design length" }
            set design $row
        }
    }
    if {$design eq ""} { error "the sweep has no row at the design length" }
    if {[dict get $first length] <= [tcl::mathfunc::min {*}$lengths]} {
        error "captures at the shortest length of the sweep, so the narrowest pulse is not found"
    }
    set margin [expr {double([dict get $design width_ps]) / [dict get $first width_ps]}]
    return [list [dict get $first length] [dict get $first width_ps] [dict get $design width_ps] $margin]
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

# RUNS
# A seed turns on device mismatch, one sample for each ngspice process.
proc deck {template corner_name slew values {seed ""} {netlist ""}} {
    global corners out
    set index [lsearch -exact $corners $corner_name]
    lassign [lrange $corners $index+1 $index+3] process vdd temp
    set name [file rootname [file tail $template]]_${corner_name}_$slew
    set models [models_file $process 0]
    if {$netlist eq ""} {
        set netlist [file normalize $out/cell.spice]
    } else {
        append name _extracted
    }
    if {$seed ne ""} {
        append name _seed$seed
        set models [models_file $process 1]
    }
    set text [string map [list @MODELS@ $models @CELL@ $netlist \
        @LDELAY@ $::design_length @VDD@ $vdd @HALF@ [expr {$vdd / 2.0}] @TEMP@ $temp @SLEW@ $slew @LENGTHS@ $values @WIDTHS@ $values] [slurp $template]]
    if {$seed ne ""} {
        set text [regsub {\n} $text "\n.option seed=$seed\n"]
    }
    spit $out/$name.sp $text
    return $name
}

proc run_all {names} {
    global out
    set cores [exec nproc]
    set pending $names
    set running {}
    set results {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $cores} {
            set name [lindex $pending 0]
            set pending [lrange $pending 1 end]
            # ngspice writes model warnings (bsim4v5.out) into its working folder
            set pipe [open [list |sh -c {cd "$0" && exec ngspice -b "$1"} $out $name.sp 2>@1]]
            dict set running $name $pipe
        }
        set name [lindex [dict keys $running] 0]
        set pipe [dict get $running $name]
        set log [read $pipe]
        if {[catch {close $pipe} message]} {
            spit $out/$name.log $log
            fail "ngspice failed on $name.sp: $message"
        }
        spit $out/$name.log $log
        dict unset running $name
        dict set results $name [parse_rows $name $log]
    }
    return $results
}

proc parse_rows {name log} {
    set rows {}
    foreach line [split $log \n] {
        if {![string match "row *" $line]} continue
        set row {}
        foreach pair [lrange $line 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value] || ![string is double -strict $value]} {
                fail "$name.sp: unparsed value '$pair' in: $line"
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    if {![llength $rows]} { fail "$name.sp printed no result rows" }
    return $rows
}

# STUDY
# Sourcing the file for its tests defines the procedures only.
if {[info exists ::sizing_test]} return
set ::sizing_main 1

file mkdir $out
if {![file exists $schematic]} { fail "$schematic is missing, run make netlist" }
if {![file exists $extracted]} { fail "$extracted is missing, run make extract" }
spit $out/cell.spice [parametrise [slurp $schematic]]
if {![string is double -strict $design_length]} { fail "delay nfet length '$design_length' is not a number" }
if {[lsearch -real $lengths $design_length] < 0} {
    set lengths [lsort -real [linsert $lengths end $design_length]]
}

set capture_corners {tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60 fs_100C_1v60 fs_n40C_1v60}
set names {}
foreach corner $capture_corners {
    foreach slew {0.01n 1.5n} {
        lappend names [deck study/sizing/capture.sp $corner $slew $lengths]
    }
}
foreach corner {fs_100C_1v60 fs_n40C_1v60 ss_100C_1v60} {
    lappend names [deck study/sizing/keeper.sp $corner 0.01n {0.75 1.0 2.0}]
}
foreach corner {fs_100C_1v60 ss_100C_1v60 tt_025C_1v80} {
    lappend names [deck study/sizing/hold_high.sp $corner 0.01n {0.42}]
}
foreach corner {ff_n40C_1v95 sf_100C_1v60 sf_n40C_1v60 fs_100C_1v60 tt_025C_1v80} {
    lappend names [deck study/sizing/rising_edge.sp $corner 0.01n {}]
}
set parked_corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 fs_100C_1v60}
foreach corner $parked_corners {
    lappend names [deck study/sizing/parked_high.sp $corner 0.01n {}]
    lappend names [deck study/sizing/parked_high.sp $corner 0.01n {} "" $extracted]
}
set mismatch_corners {ff_n40C_1v95 sf_100C_1v60 sf_n40C_1v60}
set samples 30
foreach corner $mismatch_corners {
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend names [deck study/sizing/rising_edge.sp $corner 0.01n {} $seed]
    }
}
foreach corner $capture_corners {
    foreach slew {0.01n 1.5n} {
        lappend names [deck study/sizing/capture.sp $corner $slew $design_length "" $extracted]
    }
}
lappend names [deck study/sizing/delay_current.sp tt_025C_1v80 0.01n {}]
set results [run_all $names]

# REPORT
set report ""
append report "CAPTURE AND PULSE WIDTH (delay nfet L = $design_length um)\n"
append report [format "%-14s %-6s %8s %10s %10s %7s\n" corner slew min_L min_ps design_ps margin]
foreach corner $capture_corners {
    foreach slew {0.01n 1.5n} {
        set vdd [lindex $corners [lsearch -exact $corners $corner]+2]
        if {[catch {capture_margin [dict get $results capture_${corner}_$slew] $vdd $design_length $lengths} result]} {
            fail "$corner $slew: $result"
        }
        lassign $result length narrowest design margin
        append report [format "%-14s %-6s %8.2f %10.0f %10.0f %7.2f\n" $corner $slew $length $narrowest $design $margin]
    }
}

append report "\nEXTRACTED LAYOUT AT THE DESIGN LENGTH\n"
append report [format "%-14s %-6s %8s %8s %10s\n" corner slew q_rise q_fall width_ps]
foreach corner $capture_corners {
    foreach slew {0.01n 1.5n} {
        set row [lindex [dict get $results capture_${corner}_${slew}_extracted] 0]
        append report [format "%-14s %-6s %8.3f %8.3f %10.0f\n" $corner $slew \
            [dict get $row q_rise] [dict get $row q_fall] [dict get $row width_ps]]
    }
}

append report "\nKEEPER LENGTH AGAINST ARMING TIME (CLK_N rise to Z rise, D differs from Q)\n"
append report [format "%-14s %6s %8s %8s\n" corner lkeep arm_ps cmp_end]
foreach corner {fs_100C_1v60 fs_n40C_1v60 ss_100C_1v60} {
    foreach row [dict get $results keeper_${corner}_0.01n] {
        append report [format "%-14s %6.2f %8.0f %8.3f\n" $corner [dict get $row lkeep] [dict get $row arm_ps] [dict get $row cmp_end]]
    }
}

append report "\nCMP HELD WITH THE CLOCK STOPPED HIGH FOR 100 us, D EQUAL TO Q\n"
append report [format "%-14s %8s %8s\n" corner cmp_min q_end]
foreach corner {fs_100C_1v60 ss_100C_1v60 tt_025C_1v80} {
    foreach row [dict get $results hold_high_${corner}_0.01n] {
        append report [format "%-14s %8.3f %8.3f\n" $corner [dict get $row cmp_min] [dict get $row q_end]]
    }
}

append report "\nCLOCK PARKED HIGH, D EQUAL TO Q, CMP LEFT AT VDD/3 (10 us to 20 us)\n"
append report [format "%-14s %-10s %8s %8s %10s\n" corner netlist cmp_end q_end supply_na]
foreach corner $parked_corners {
    foreach {netlist suffix} {schematic "" extracted _extracted} {
        set row [lindex [dict get $results parked_high_${corner}_0.01n$suffix] 0]
        append report [format "%-14s %-10s %8.3f %8.3f %10.2f\n" $corner $netlist [dict get $row cmp_end] [dict get $row q_end] [dict get $row supply_na]]
    }
}

append report "\nRISING CLK_N EDGE WITH D DIFFERING FROM Q (QI must stay high)\n"
append report [format "%-14s %6s %8s %8s\n" corner slew qi_min q_max]
foreach corner {ff_n40C_1v95 sf_100C_1v60 sf_n40C_1v60 fs_100C_1v60 tt_025C_1v80} {
    foreach row [dict get $results rising_edge_${corner}_0.01n] {
        append report [format "%-14s %6.2f %8.3f %8.3f\n" $corner [expr {[dict get $row slew] * 1e9}] [dict get $row qi_min] [dict get $row q_max]]
    }
}

append report "\nRISING CLK_N EDGE UNDER MISMATCH, $samples SAMPLES, WORST OVER THE THREE SLEWS\n"
append report [format "%-14s %8s %8s\n" corner qi_min q_max]
foreach corner $mismatch_corners {
    set rows {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend rows {*}[dict get $results rising_edge_${corner}_0.01n_seed$seed]
    }
    append report [format "%-14s %8.3f %8.3f\n" $corner [extreme $rows qi_min lowest] [extreme $rows q_max highest]]
}

append report "\nDELAY NFET (W 0.42 um, L $design_length um) MEAN CURRENT, DRAIN FROM VDD TO VDD/2, tt_025C_1v80\n"
append report [format "%.1f uA\n" [dict get [lindex [dict get $results delay_current_tt_025C_1v80_0.01n] 0] current_ua]]

spit $out/sizing.txt $report
puts -nonewline $report
