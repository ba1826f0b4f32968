# DEVICES IN PLACE

proc describe {device} {
    lassign $device model gate ends
    return "$model with gate $gate between [join [lsort [string tolower $ends]] { and }]"
}

proc find_devices {lines device} {
    lassign $device model gate ends
    set ends [lsort [string tolower $ends]]
    set found {}
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase {X*} [lindex $fields 0]] && [llength $fields] >= 6} {
            lassign $fields name drain gate_net source
            if {[string equal -nocase [lindex $fields 5] $model]
                    && [base_net $gate_net] eq [string tolower $gate]
                    && [lsort [list [base_net $drain] [base_net $source]]] eq $ends} {
                lappend found $index $name
            }
        }
        incr index
    }
    if {![llength $found]} { error "no [describe $device]" }
    return $found
}

# A device drawn with two fingers is two devices in the extraction. The count
# is one, all, or the exact number of devices that must match.
proc matching_devices {lines device count} {
    if {$count ni {one all} && !([string is integer -strict $count] && $count > 0)} {
        error "unknown count $count"
    }
    set found [find_devices $lines $device]
    set names [dict values $found]
    if {$count eq "one" && [llength $names] > 1} {
        error "expected one [describe $device], found $names"
    }
    if {[string is integer -strict $count] && [llength $names] != $count} {
        error "expected $count [describe $device], found $names"
    }
    return $found
}

proc device_field {line key} {
    if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} { return "" }
    return $value
}

proc set_field {line key value} {
    regsub -nocase "(\\s$key=)\\S+" $line "\\1$value" line
    return $line
}

proc resize_line {line parameter value} {
    if {$parameter eq "l"} {
        if {[device_field $line l] eq ""} { error "no length in: $line" }
        return [set_field $line l $value]
    }
    set width [device_field $line w]
    if {![string is double -strict $width] || $width <= 0} {
        error "no width in: $line"
    }
    set ratio [expr {double($value) / $width}]
    set change [expr {$value - $width}]
    foreach key {ad as} {
        set area [device_field $line $key]
        if {$area ne ""} {
            set line [set_field $line $key [format %.6g [expr {$area * $ratio}]]]
        }
    }
    foreach key {pd ps} {
        set perimeter [device_field $line $key]
        if {$perimeter ne ""} {
            set line [set_field $line $key [format %.6g [expr {$perimeter + 2 * $change}]]]
        }
    }
    return [set_field $line w $value]
}

proc resize {text device parameter value {count one}} {
    if {$parameter ni {w l}} { error "unknown parameter $parameter" }
    if {![string is double -strict $value] || $value <= 0} { error "bad $parameter '$value'" }
    set lines [split $text \n]
    dict for {index name} [matching_devices $lines $device $count] {
        lset lines $index [resize_line [lindex $lines $index] $parameter $value]
    }
    return [join $lines \n]
}

proc has_net {lines net} {
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match {[A-Za-z]*} [lindex $fields 0]]} continue
        foreach field [lrange $fields 1 end] {
            if {[string equal -nocase $field $net]} { return 1 }
        }
    }
    return 0
}

# The new gate is tied to the bare net, the node of its label. It therefore
# misses the few hundred ohms of gate wire that a drawn finger sees, which is
# about a picosecond on a stack gate.
proc regate {text device net {count one}} {
    if {![regexp {^[A-Za-z_][\w.]*$} $net]} { error "bad net '$net'" }
    set lines [split $text \n]
    if {![has_net $lines $net]} { error "no net $net in the netlist" }
    dict for {index name} [matching_devices $lines $device $count] {
        regsub {^(\s*\S+\s+\S+\s+)\S+} [lindex $lines $index] "\\1$net" line
        lset lines $index $line
    }
    return [join $lines \n]
}

proc device_value {text device parameter} {
    set lines [split $text \n]
    set found [matching_devices $lines $device one]
    set value [device_field [lindex $lines [lindex $found 0]] $parameter]
    if {![string is double -strict $value]} { error "[lindex $found 1] has no $parameter" }
    return $value
}

# VARIANTS
# model, gate net and diffusion nets, by base name
set stack_cmp {sky130_fd_pr__nfet_01v8 cmp {ws p}}        ;# N3, next to WS as drawn
set stack_z {sky130_fd_pr__nfet_01v8 z {p vgnd}}          ;# N4, next to VGND as drawn
set write_qi {sky130_fd_pr__nfet_01v8 di {qi ws}}         ;# N1
set write_qib {sky130_fd_pr__nfet_01v8 db {qib ws}}       ;# N2
set precharge {sky130_fd_pr__pfet_01v8_hvt clk_n {cmp vpwr}}
set qi_pullup {sky130_fd_pr__pfet_01v8_hvt qib {qi vpwr}}

set edit_kinds {w l gate}

# name, description, then edits of {kind device value count}
set variants [list \
    drawn "the cell as built" {} \
    stack_order "first layout's stack order, Z-gated nfet next to WS and CMP-gated next to VGND" [list \
        [list gate $stack_cmp z 2] \
        [list gate $stack_z cmp 2]] \
    stack_065 "all four stack fingers at 0.65 um" [list \
        [list w $stack_cmp 0.65 2] \
        [list w $stack_z 0.65 2]] \
    write_065 "write pair N1 and N2 at 0.65 um" [list \
        [list w $write_qi 0.65 one] \
        [list w $write_qib 0.65 one]] \
    precharge_064 "CMP precharge pfet at 0.64 um" [list \
        [list w $precharge 0.64 one]] \
    qi_pullup_042 "QI latch pull-up at 0.42 um, as in the first layout" [list \
        [list w $qi_pullup 0.42 one]]]

# Edits apply in order, so a later edit finds a device by its edited gate.
proc edit_netlist {text edits} {
    foreach edit $edits {
        if {[llength $edit] != 4} { error "an edit needs kind, device, value and count, not: $edit" }
        lassign $edit kind device value count
        if {$kind ni $::edit_kinds} { error "unknown edit kind $kind" }
        if {$kind eq "gate"} {
            set text [regate $text $device $value $count]
        } else {
            set text [resize $text $device $kind $value $count]
        }
    }
    return $text
}

proc variant_netlist {text name} {
    foreach {variant description edits} $::variants {
        if {$variant ne $name} continue
        if {[catch {edit_netlist $text $edits} result]} { error "variant $name: $result" }
        return $result
    }
    error "unknown variant $name"
}
