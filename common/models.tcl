# MODEL SUBSET
# A deck includes only the fet files of the combined library, which load in
# a fraction of a second where the whole .lib section takes seconds. The
# special nfet of the kit's flops is not in the continuous library, so its
# corner file and the mismatch slopes that file reads come from the kit's
# primitives, as combined/corners/PROCESS.spice takes them.
proc pdk_dir {} {
    global env
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    return $root/sky130A
}

proc model_files {process} {
    set continuous [pdk_dir]/libs.tech/combined/continuous
    set primitives [pdk_dir]/libs.ref/sky130_fd_pr/spice
    set files {}
    foreach name [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global models_fet] {
        lappend files $continuous/$name.spice
    }
    lappend files $primitives/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice
    lappend files $primitives/sky130_fd_pr__special_nfet_01v8__${process}.pm3.spice
    return $files
}

proc models_file {path process {mismatch 0}} {
    set files [model_files $process]
    set text ".param MC_MM_SWITCH=$mismatch\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file $files {
        if {![file readable $file]} { error "model file $file is missing" }
        append text ".include $file\n"
    }
    spit $path $text
    return $files
}

proc defined_models {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.(?:subckt|model)\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return [lsort -unique $names]
}

proc used_models {text} {
    set names {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase {x*} [lindex $fields 0]]} continue
        set bare [lsearch -all -inline -not [lrange $fields 1 end] *=*]
        lappend names [string tolower [lindex $bare end]]
    }
    return [lsort -unique $names]
}

proc check_models {used defined where} {
    foreach name $used {
        if {$name ni $defined} { error "$name, used by $where, is not defined by the model subset" }
    }
}

# NETLISTS
# Extracted nets carry a suffix after a double underscore (z__label4xt1), and
# ngspice ignores case, so nets are compared by their lower-case base name.
proc base_net {net} {
    regsub {__.*} $net {} base
    return [string tolower $base]
}

proc subckt_ports {text cell} {
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt] && [lindex $fields 1] eq $cell} {
            return [lsearch -all -inline -not [lrange $fields 2 end] *=*]
        }
    }
    error "no .subckt $cell in the netlist"
}

# The flop under test, with its clock pin on node clk.
proc instance {cell ports clock_pin} {
    set nodes [dict create $clock_pin clk D d Q q VPWR vpwr VPB vpwr VGND 0 VNB 0]
    set line Xdut
    foreach port $ports {
        if {![dict exists $nodes $port]} { error "$cell has an unexpected port $port" }
        append line " " [dict get $nodes $port]
    }
    if {[llength $ports] != [dict size $nodes]} { error "$cell has ports $ports" }
    return "$line $cell"
}

# Element lines of one subcircuit as field lists, continuations joined.
proc subckt_lines {text cell} {
    regsub -all {\n\+} $text { } text
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
            continue
        }
        if {!$inside || $keyword eq "" || [string index $keyword 0] eq "*"} continue
        if {$keyword eq ".ends"} { return $lines }
        lappend lines $fields
    }
    if {$inside} { error ".subckt $cell is never closed" }
    error "no .subckt $cell in the netlist"
}

# Nets of the cell that hold its state: every net of its element lines but
# the ports, as the instance Xdut names them, and Q at the top level.
proc state_nodes {text cell} {
    set ports [string tolower [subckt_ports $text $cell]]
    set nets {}
    foreach fields [subckt_lines $text $cell] {
        set kind [string toupper [string index [lindex $fields 0] 0]]
        switch -- $kind {
            X {
                set bare [lsearch -all -inline -not [lrange $fields 1 end] *=*]
                set nodes [lrange $bare 0 end-1]
            }
            R - C { set nodes [lrange $fields 1 2] }
            default { error "unexpected element in $cell: [join $fields]" }
        }
        foreach node $nodes { lappend nets [string tolower $node] }
    }
    set nodes {}
    foreach net [lsort -unique $nets] {
        if {$net in $ports || $net eq "0"} continue
        lappend nodes xdut.$net
    }
    if {"q" in $ports} { lappend nodes q }
    return $nodes
}
