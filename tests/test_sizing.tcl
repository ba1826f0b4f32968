package require tcltest
namespace import ::tcltest::*

set ::sizing_test 1
source [file join [file dirname [info script]] .. study sizing sizing.tcl]
set cases [file join $root tests cases]

proc line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

proc field {line key} {
    return [device_field $line $key]
}

set extracted_case [slurp [file join $cases sizing_extracted.spice]]
set pulse_stack {sky130_fd_pr__nfet_01v8 cmp {p vgnd}}

# DEVICES IN PLACE
test resize-1 {a width change scales ad and as and adds twice the change to pd and ps} -body {
    set line [line_of [resize $extracted_case $keeper w 0.84] X11]
    list [field $line w] [field $line ad] [field $line as] [field $line pd] [field $line ps] [field $line l]
} -result {0.84 0.2352 0.1134 2.24 1.53 1}

test resize-2 {a narrower width shrinks the areas and perimeters} -body {
    set line [line_of [resize $extracted_case $delay_nfet w 0.21] X5]
    list [field $line w] [field $line ad] [field $line as] [field $line pd] [field $line ps]
} -result {0.21 0.0588 0.02835 0.98 0.27}

test resize-3 {a length change leaves the width, areas and perimeters} -body {
    set line [line_of [resize $extracted_case $delay_nfet l 3.5] X5]
    list [field $line l] [field $line w] [field $line ad] [field $line as] [field $line pd] [field $line ps]
} -result {3.5 0.42 0.1176 0.0567 1.4 0.69}

test resize-4 {only the matching device changes} -body {
    set text [resize $extracted_case $delay_nfet l 3.5]
    set changed {}
    foreach old [split $extracted_case \n] new [split $text \n] {
        if {$old ne $new} { lappend changed [lindex $old 0] }
    }
    set changed
} -result X5

test resize-5 {a device that is not in the netlist fails} -body {
    resize $extracted_case {sky130_fd_pr__nfet_01v8 q {vgnd z}} l 1.0
} -returnCodes error -result {no sky130_fd_pr__nfet_01v8 with gate q between vgnd and z}

test resize-6 {the right nets on the wrong model fail} -body {
    resize $extracted_case {sky130_fd_pr__nfet_01v8 z {cmp vpwr}} l 1.0
} -returnCodes error -match glob -result {no sky130_fd_pr__nfet_01v8 with gate z*}

test resize-7 {two fingers where one device is expected fail and are named} -body {
    resize $extracted_case $pulse_stack w 1.0
} -returnCodes error -result {expected one sky130_fd_pr__nfet_01v8 with gate cmp between p and vgnd, found X6 X25}

test resize-8 {both fingers change when all are asked for} -body {
    set text [resize $extracted_case $pulse_stack w 1.0 all]
    list [field [line_of $text X6] w] [field [line_of $text X25] w] [field [line_of $text X25] ad]
} -result {1.0 1.0 0.135}

test resize-9 {drain and source are matched in either order} -body {
    set swapped [string map {{X5 z__label4xt1 cmp__label3xt5 VGND__label13xt7} {X5 VGND__label13xt7 cmp__label3xt5 z__label4xt1}} $extracted_case]
    field [line_of [resize $swapped $delay_nfet l 2.5] X5] l
} -result 2.5

test resize-10 {schematic names in capitals without a suffix also match} -body {
    set line "XMNZ Z CMP VGND VNB sky130_fd_pr__nfet_01v8 L=3 W=0.42 nf=1 m=1"
    resize $line $delay_nfet l 2.5
} -result {XMNZ Z CMP VGND VNB sky130_fd_pr__nfet_01v8 L=2.5 W=0.42 nf=1 m=1}

test resize-11 {a width that is not a number fails} -body {
    resize $extracted_case $keeper w wide
} -returnCodes error -result {bad w 'wide'}

test device-1 {design lengths are read from the netlist} -body {
    list [device_value $extracted_case $delay_nfet l] [device_value $extracted_case $keeper l]
} -result {3 1}

test device-2 {reading one value from two fingers fails} -body {
    device_value $extracted_case $pulse_stack w
} -returnCodes error -match glob -result {expected one * found X6 X25}

test resize-12 {an exact count that does not match fails and names the devices} -body {
    resize $extracted_case $pulse_stack w 1.0 3
} -returnCodes error -result {expected 3 sky130_fd_pr__nfet_01v8 with gate cmp between p and vgnd, found X6 X25}

test resize-13 {an unknown count fails} -body {
    resize $extracted_case $pulse_stack w 1.0 both
} -returnCodes error -result {unknown count both}

# GATE REWRITE
set upper_stack {sky130_fd_pr__nfet_01v8 z {ws p}}

test regate-1 {both fingers take the new gate and keep their diffusion and sizes} -body {
    set text [regate $extracted_case $upper_stack cmp 2]
    list [line_of $text X16] [line_of $text X21]
} -result {{X16 ws__label5xt2 cmp p__label6xt2 VNB__label15xt15 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15} {X21 p__label6xt3 cmp ws__label5xt3 VNB__label15xt14 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15}}

test regate-2 {only the matching devices change} -body {
    set text [regate $extracted_case $upper_stack cmp all]
    set changed {}
    foreach old [split $extracted_case \n] new [split $text \n] {
        if {$old ne $new} { lappend changed [lindex $old 0] }
    }
    set changed
} -result {X16 X21}

test regate-3 {a device that is not in the netlist fails} -body {
    regate $extracted_case {sky130_fd_pr__nfet_01v8 cmp {ws p}} z 2
} -returnCodes error -result {no sky130_fd_pr__nfet_01v8 with gate cmp between p and ws}

test regate-4 {two fingers where one device is expected fail and are named} -body {
    regate $extracted_case $upper_stack cmp
} -returnCodes error -result {expected one sky130_fd_pr__nfet_01v8 with gate z between p and ws, found X16 X21}

test regate-5 {more fingers than the count fail} -body {
    regate $extracted_case $pulse_stack z 1
} -returnCodes error -result {expected 1 sky130_fd_pr__nfet_01v8 with gate cmp between p and vgnd, found X6 X25}

test regate-6 {a net the netlist does not have as a bare node fails} -body {
    regate $extracted_case $upper_stack ws 2
} -returnCodes error -result {no net ws in the netlist}

test regate-7 {the stack gates swapped both ways give the drawn order} -body {
    set text [regate $extracted_case $upper_stack cmp 2]
    set text [regate $text $pulse_stack z 2]
    lmap name {X16 X21 X6 X25} { lindex [line_of $text $name] 2 }
} -result {cmp cmp z z}

# VARIANTS
set variants_case [slurp [file join $cases sizing_variants.spice]]

proc edited_fields {old new} {
    set keys {}
    foreach before [regexp -all -inline {\S+} $old] after [regexp -all -inline {\S+} $new] position {name drain gate source body model} {
        if {$before eq $after} continue
        if {[regexp {^(\w+)=} $before -> key]} {
            lappend keys [string tolower $key]
        } else {
            lappend keys $position
        }
    }
    return [lsort $keys]
}

proc variant_changes {text name} {
    set edited [variant_netlist $text $name]
    set old_lines [split $text \n]
    set new_lines [split $edited \n]
    if {[llength $old_lines] != [llength $new_lines]} { error "line count changed" }
    set changes {}
    foreach old $old_lines new $new_lines {
        if {$old ne $new} { lappend changes [lindex $old 0] [edited_fields $old $new] }
    }
    return $changes
}

test variants-1 {names are unique whole words} -body {
    set names {}
    foreach {name description edits} $variants { lappend names $name }
    list [expr {[llength $names] == [llength [lsort -unique $names]]}] \
        [lsearch -all -inline -not -regexp $names {^[a-z][a-z0-9_]*$}] [lindex $names 0]
} -result {1 {} drawn}

test variants-2 {every variant has a one-line description and well formed edits} -body {
    set problems {}
    foreach {name description edits} $variants {
        if {[string trim $description] eq "" || [string first \n $description] >= 0} {
            lappend problems "$name: description"
        }
        foreach edit $edits {
            lassign $edit kind device value count
            if {[llength $edit] != 4 || $kind ni $edit_kinds || [llength $device] != 3} {
                lappend problems "$name: $edit"
            } elseif {$kind in {w l} && !([string is double -strict $value] && $value > 0)} {
                lappend problems "$name: $kind $value"
            } elseif {$count ni {one all} && !([string is integer -strict $count] && $count > 0)} {
                lappend problems "$name: count $count"
            }
        }
    }
    set problems
} -result {}

test variants-3 {each variant changes exactly its own devices and fields} -body {
    set result {}
    foreach {name description edits} $variants {
        lappend result $name [variant_changes $variants_case $name]
    }
    set result
} -result {drawn {} stack_order {X2 gate X3 gate X9 gate X10 gate} stack_065 {X2 {ad as pd ps w} X3 {ad as pd ps w} X9 {ad as pd ps w} X10 {ad as pd ps w}} write_065 {X11 {ad as pd ps w} X18 {ad as pd ps w}} precharge_064 {X16 {ad as pd ps w}} qi_pullup_042 {X23 {ad as pd ps w}}}

test variants-4 {the edited values} -body {
    set stack [variant_netlist $variants_case stack_order]
    list [lmap name {X2 X10 X3 X9} { lindex [line_of $stack $name] 2 }] \
        [field [line_of [variant_netlist $variants_case stack_065] X9] w] \
        [field [line_of [variant_netlist $variants_case write_065] X18] w] \
        [field [line_of [variant_netlist $variants_case precharge_064] X16] w] \
        [field [line_of [variant_netlist $variants_case qi_pullup_042] X23] w]
} -result {{z z cmp cmp} 0.65 0.65 0.64 0.42}

test variants-5 {the drawn variant is the netlist itself} -body {
    expr {[variant_netlist $variants_case drawn] eq $variants_case}
} -result 1

test variants-6 {a variant that no longer matches the netlist names itself} -body {
    variant_netlist $extracted_case stack_order
} -returnCodes error -result {variant stack_order: no sky130_fd_pr__nfet_01v8 with gate cmp between p and ws}

test variants-7 {an unknown variant or edit kind fails} -body {
    list [catch {variant_netlist $variants_case stack_050} one] $one \
        [catch {edit_netlist $variants_case [list [list m $precharge 2 one]]} two] $two
} -result {1 {unknown variant stack_050} 1 {unknown edit kind m}}

# NGSPICE OUTPUT
test parse-1 {result rows are read} -body {
    parse_rows deck "x\nrow length=1.5 q_rise=1.6 q_fall=1e-9 width_ps=212.5\n"
} -result {{length 1.5 q_rise 1.6 q_fall 1e-9 width_ps 212.5}}

test parse-2 {a failed measure leaves an empty value and fails} -body {
    parse_rows deck "row length=1.5 q_rise=1.6 width_ps=\n"
} -returnCodes error -match glob -result {deck.sp: unparsed value 'width_ps='*}

test parse-3 {a log without rows fails} -body {
    parse_rows deck "ngspice stopped\n"
} -returnCodes error -result {deck.sp printed no result rows}

# MARGIN ROWS
set margin_log [slurp [file join $cases sizing_margin.out]]
set no_capture "row data=1.60 slew=1e-11 margin=0
row data=0 slew=1e-11 generated_ps=689.3 narrowest_ps=518.3 sink_ua=5.2 margin=1.33
row data=1.60 slew=1.5e-9 generated_ps=740.7 narrowest_ps=616.8 sink_ua=3.4 margin=1.2
row data=0 slew=1.5e-9 generated_ps=749.4 narrowest_ps=608.2 sink_ua=3.7 margin=1.23
"

test margin-1 {the four rows of a real run are read} -body {
    set rows [margin_rows deck $margin_log]
    list [llength $rows] [edge [lindex $rows 0]] [edge [lindex $rows 1]] [format %.2f [least_margin $rows]]
} -result {4 rise fall 1.20}

test margin-2 {a garbled row fails} -body {
    margin_rows deck [string map [list "margin=1.2\n" "margin=1..2\n"] $no_capture]
} -returnCodes error -match glob -result {deck.sp: unparsed value 'margin=1..2'*}

test margin-3 {a row without its narrowest width fails} -body {
    margin_rows deck [string map {{narrowest_ps=616.8 } {}} $no_capture]
} -returnCodes error -match glob -result {deck.sp: row without narrowest_ps*}

test margin-4 {a row without the margin fails} -body {
    margin_rows deck [string map {{ margin=1.23} {}} $no_capture]
} -returnCodes error -match glob -result {deck.sp: row without margin*}

test margin-5 {an empty log fails} -body {
    margin_rows deck ""
} -returnCodes error -result {deck.sp printed no result rows}

test margin-6 {no capture is read as margin 0 and is the least} -body {
    set rows [margin_rows deck $no_capture]
    list [dict get [lindex $rows 0] margin] [least_margin $rows]
} -result {0 0}

test margin-7 {a missing case fails} -body {
    margin_rows deck [join [lrange [split $no_capture \n] 0 2] \n]
} -returnCodes error -match glob -result {deck.sp: expected four rows*got 3}

test margin-8 {a case printed twice fails} -body {
    set lines [split $no_capture \n]
    margin_rows deck [join [list {*}[lrange $lines 0 2] [lindex $lines 2]] \n]
} -returnCodes error -match glob -result {deck.sp: expected four rows*}

test margin-9 {an error line and no rows from a failed bound fails} -body {
    margin_rows deck "margin error: still captures with a sink of 4E-05 A (data 1.6, slew 1e-11)\n"
} -returnCodes error -result {deck.sp: ngspice reported: margin error: still captures with a sink of 4E-05 A (data 1.6, slew 1e-11)}

# FIGURES
test least-1 {least of unequal values in both orders} -body {
    list [least {1.31 1.2 1.56}] [least {1.56 1.2 1.31}]
} -result {1.2 1.2}

test least-2 {least margin over rows in both orders} -body {
    set rows [margin_rows deck $no_capture]
    set rows [lrange $rows 1 end]
    list [least_margin $rows] [least_margin [lreverse $rows]]
} -result {1.2 1.2}

test least-3 {no values fails} -body {
    least {}
} -returnCodes error -result {no values}

proc rounded {values} {
    lmap value $values { format %.6f $value }
}

test statistics-1 {mean, sample deviation and mean less three deviations} -body {
    list [rounded [statistics {1.2 1.4 1.3 1.1}]] [rounded [statistics {1.1 1.3 1.4 1.2}]]
} -result {{1.250000 0.129099 0.862702} {1.250000 0.129099 0.862702}}

test statistics-2 {two unequal samples in both orders} -body {
    list [rounded [statistics {2.0 1.0}]] [rounded [statistics {1.0 2.0}]]
} -result {{1.500000 0.707107 -0.621320} {1.500000 0.707107 -0.621320}}

test statistics-3 {equal samples have no deviation} -body {
    rounded [statistics {1.3 1.3 1.3}]
} -result {1.300000 0.000000 1.300000}

test statistics-4 {one sample fails} -body {
    statistics {1.3}
} -returnCodes error -result {a standard deviation needs two samples, got 1}

test verdict-1 {nominal margin just either side of 1.5} -body {
    list [verdict 1.5001 1.5] [verdict 1.4999 1.5] [verdict 1.5 1.5]
} -result {met below met}

test verdict-2 {mean less three deviations just either side of 1.0} -body {
    list [verdict 1.0001 1.0] [verdict 0.9999 1.0] [verdict 1.0 1.0]
} -result {met below met}

# CORNERS AND RUNS
test corner-1 {a known corner gives process, supply and temperature} -body {
    corner fs_n40C_1v60
} -result {fs 1.60 -40}

test corner-2 {an unknown corner fails} -body {
    corner fs_n40C_1v80
} -returnCodes error -result {unknown corner fs_n40C_1v80}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] deflux_sizing_test_[pid]]
file delete -force $scratch

test deck-1 {every run has its own folder with one ngspice thread} -setup {
    set saved $out
    set out $scratch
} -body {
    set name [deck [file join $root study sizing margin.sp] margin_test fs_n40C_1v60 cell.spice {@STEPS@ 9 @STEP@ 10p}]
    list $name [slurp $scratch/margin_test/.spiceinit] [file exists $scratch/margin_test/margin_test.sp]
} -cleanup {
    set out $saved
} -result [list margin_test "set num_threads=1\n" 1]

test deck-2 {a field left without a value fails} -setup {
    set saved $out
    set out $scratch
} -body {
    deck [file join $root study sizing margin.sp] margin_test fs_n40C_1v60 cell.spice {@STEPS@ 9}
} -cleanup {
    set out $saved
} -returnCodes error -match glob -result {*margin.sp: no value for @STEP@}

test deck-3 {a seed turns on mismatch} -setup {
    set saved $out
    set out $scratch
} -body {
    deck [file join $root study sizing margin.sp] margin_seed fs_n40C_1v60 cell.spice {@STEPS@ 9 @STEP@ 10p} 7
    set text [slurp $scratch/margin_seed/margin_seed.sp]
    list [regexp {\n\.option seed=7\n} $text] [regexp {MC_MM_SWITCH=1} [slurp $scratch/models/fs_mismatch.spice]]
} -cleanup {
    set out $saved
} -result {1 1}

test jobs-1 {STUDY_JOBS sets the job count} -setup {
    set saved [array get env STUDY_JOBS]
    set env(STUDY_JOBS) 3
} -body {
    job_count
} -cleanup {
    unset -nocomplain env(STUDY_JOBS)
    array set env $saved
} -result 3

test jobs-2 {a job count that is not a positive integer fails} -setup {
    set saved [array get env STUDY_JOBS]
    set env(STUDY_JOBS) 0
} -body {
    job_count
} -cleanup {
    unset -nocomplain env(STUDY_JOBS)
    array set env $saved
} -returnCodes error -result {STUDY_JOBS must be a positive integer, not '0'}

test jobs-3 {without STUDY_JOBS every core is used} -setup {
    set saved [array get env STUDY_JOBS]
    unset -nocomplain env(STUDY_JOBS)
} -body {
    expr {[job_count] == [exec nproc]}
} -cleanup {
    array set env $saved
} -result 1

proc toy_run {name control} {
    global scratch
    file mkdir $scratch/$name
    spit $scratch/$name/.spiceinit "set num_threads=1\n"
    spit $scratch/$name/$name.sp "* $name\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n$control\n.endc\n.end\n"
    return $name
}

test run-1 {a crash, a garbled row and a silent run each fail the study} -setup {
    set saved $out
    set out $scratch
    set runs {}
    dict set runs [toy_run run_good {echo "row volts=1"}] parse_rows
    dict set runs [toy_run run_crash "echo \"row volts=1\"\nquit 1"] parse_rows
    dict set runs [toy_run run_garbled {echo "row volts=$&nothing"}] parse_rows
    dict set runs [toy_run run_silent {echo "done"}] parse_rows
    set jobs [array get env STUDY_JOBS]
    set env(STUDY_JOBS) 2
} -body {
    catch {run_all $runs} message
    list [lindex [split $message \n] 0] [regexp {ngspice failed on run_crash.sp} $message] \
        [regexp {run_garbled.sp: (unparsed value 'volts='|ngspice reported)} $message] \
        [regexp {run_silent.sp printed no result rows} $message] [regexp {run_good} $message]
} -cleanup {
    set out $saved
    unset -nocomplain env(STUDY_JOBS)
    array set env $jobs
} -result {{3 of 4 runs failed:} 1 1 1 0}

test run-2 {good runs give their rows} -setup {
    set saved $out
    set out $scratch
    set runs {}
    dict set runs [toy_run run_one {echo "row volts=1"}] parse_rows
    dict set runs [toy_run run_two {echo "row volts=2 amps=0.002"}] parse_rows
} -body {
    set results [run_all $runs]
    list [dict get $results run_one] [dict get $results run_two] [file exists $scratch/run_two/run_two.log]
} -cleanup {
    set out $saved
} -result {{{volts 1}} {{volts 2 amps 0.002}} 1}

# WORST SAMPLE
set samples [list {qi_min 1.59 q_max 0.002} {qi_min 1.31 q_max 0.001}]

test extreme-1 {lowest of unequal samples} -body {
    list [extreme $samples qi_min lowest] [extreme [lreverse $samples] qi_min lowest]
} -result {1.31 1.31}

test extreme-2 {highest of unequal samples} -body {
    list [extreme $samples q_max highest] [extreme [lreverse $samples] q_max highest]
} -result {0.002 0.002}

test extreme-3 {no samples fails} -body {
    extreme {} qi_min lowest
} -returnCodes error -result {no rows for qi_min}

test extreme-4 {a sample without the figure fails} -body {
    extreme [list {q_max 0.001}] qi_min lowest
} -returnCodes error -match glob -result {row without qi_min*}

test extreme-5 {an unknown sense fails} -body {
    extreme $samples qi_min worst
} -returnCodes error -result {unknown sense worst}

file delete -force $scratch
# WIRING CAPACITANCE
set wiring "* cut
Cw0 z__label4xt1 VGND__label13xn2 1.5e-15
Cw1 zz__a_1_2 VGND 4e-15
Cw2 cmp__label3xt5 z__label4xt3 0.25e-15
X0 z cmp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2.5"

test wiring-1 {capacitors on either end of the net are summed, other nets with a longer name are not} -body {
    format %.3f [net_wiring_ff $wiring z]
} -result 1.750

test wiring-2 {the sum does not depend on the order of the lines} -body {
    format %.3f [net_wiring_ff [join [lreverse [split $wiring \n]] \n] z]
} -result 1.750

test wiring-3 {a net with no capacitor fails} -body {
    net_wiring_ff $wiring qi
} -returnCodes error -result {no capacitor on net qi}

test wiring-4 {a garbled value fails} -body {
    net_wiring_ff "Cw0 z__label4xt1 VGND 1.5f" z
} -returnCodes error -match glob -result {capacitor value '1.5f' is not a number*}

test wiring-5 {a capacitor line with too few fields fails} -body {
    net_wiring_ff "Cw0 z__label4xt1 VGND" z
} -returnCodes error -match glob -result {unparsed capacitor line*}

cleanupTests
