#!/usr/bin/env tclsh

namespace eval pin_access {
    variable here [file dirname [file normalize [info script]]]
    source [file join $here .. common models.tcl]
    source [file join $here .. common runs.tcl]

    # Lengths are whole nanometres from here on.

    # TRACKS
    variable li1_pitch   460   ;# li1 PITCH 0.46, vertical
    variable li1_offset  230   ;# li1 OFFSET 0.23
    variable met1_pitch  340   ;# met1 PITCH 0.34, horizontal
    variable met1_offset 170   ;# met1 OFFSET 0.17
    variable grid          5   ;# MANUFACTURINGGRID 0.005

    # VIAS
    # Half sizes of the li1-to-met1 vias of sky130_fd_sc_hd.tlef. The mcon cut
    # is 0.17 square and its li1 landing equals the cut (ENCLOSURE 0 0). Only
    # L1M1_PR and L1M1_PR_R are tried, because L1M1_PR_M and L1M1_PR_MR repeat
    # their met1 landings and L1M1_PR_C covers both, so it never fits where
    # neither of them does.
    variable cut_half 85
    variable vias {
        L1M1_PR   {145 115}
        L1M1_PR_R {115 145}
    }

    # MET1 RULES
    variable met1_space      140   ;# SPACINGTABLE, width below 3 um
    variable met1_wide_width 3000
    variable met1_wide_space 280   ;# SPACINGTABLE, width 3 um and over

    # The hd rails are 0.48 um of met1 centred on the top and bottom edges. A
    # landing keeps met1 spacing to them even where a LEF draws no rail.
    variable rail_half 240
}

# LEF READER
proc pin_access::nm {text where} {
    if {![string is double -strict $text]} { error "$where: '$text' is not a number" }
    return [expr {round($text * 1000)}]
}

proc pin_access::rect {line where} {
    set number {-?[0-9]*\.?[0-9]+}
    if {![regexp "^RECT\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s*;\$" $line -> x1 y1 x2 y2]} {
        error "$where: unparsed RECT line '$line'"
    }
    set x1 [nm $x1 $where]
    set y1 [nm $y1 $where]
    set x2 [nm $x2 $where]
    set y2 [nm $y2 $where]
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# A cell is a dict of its width, height, pins (shapes by layer), uses and obs
# (shapes by layer).
proc pin_access::read_lef {path} {
    if {![file readable $path]} { error "LEF file $path is missing" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set cells [dict create]
    set cell ""
    set pin ""
    set block ""
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]

        if {$cell eq ""} {
            if {$keyword eq "MACRO"} {
                set cell [lindex $words 1]
                if {$cell eq ""} { error "$where: MACRO without a name" }
                if {[dict exists $cells $cell]} { error "$where: MACRO $cell is defined twice" }
                set data [dict create width "" height "" pins [dict create] uses [dict create] obs [dict create]]
            }
            continue
        }

        # PORT AND OBS SHAPES
        if {$block ne ""} {
            switch -- $keyword {
                LAYER {
                    set layer [string trimright [lindex $words 1] ";"]
                }
                RECT {
                    if {$layer eq ""} { error "$where: RECT before any LAYER" }
                    set key [expr {$block eq "port" ? [list pins $pin $layer] : [list obs $layer]}]
                    set shapes [expr {[dict exists $data {*}$key] ? [dict get $data {*}$key] : {}}]
                    lappend shapes [rect $line $where]
                    dict set data {*}$key $shapes
                }
                END {
                    if {[llength $words] != 1} { error "$where: unterminated [string toupper $block]" }
                    set block ""
                }
                CLASS - WIDTH {}
                default { error "$where: unparsed line '$line'" }
            }
            continue
        }

        # PIN HEADER
        if {$pin ne ""} {
            switch -- $keyword {
                USE {
                    dict set data uses $pin [string toupper [string trimright [lindex $words 1] ";"]]
                }
                PORT {
                    set block port
                    set layer ""
                }
                END {
                    if {[lindex $words 1] ne $pin} { error "$where: unterminated PIN $pin" }
                    set pin ""
                }
                PIN - MACRO {
                    error "$where: unterminated PIN $pin"
                }
            }
            continue
        }

        # MACRO BODY
        switch -- $keyword {
            SIZE {
                if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]} {
                    error "$where: unparsed SIZE line '$line'"
                }
                dict set data width [nm $width $where]
                dict set data height [nm $height $where]
            }
            ORIGIN {
                if {![regexp {^ORIGIN\s+(\S+)\s+(\S+)\s*;$} $line -> x y] || [nm $x $where] != 0 || [nm $y $where] != 0} {
                    error "$where: only ORIGIN 0 0 is read"
                }
            }
            PIN {
                set pin [lindex $words 1]
                if {$pin eq ""} { error "$where: PIN without a name" }
                if {[dict exists $data pins $pin]} { error "$where: PIN $pin of $cell is defined twice" }
                dict set data pins $pin [dict create]
                dict set data uses $pin SIGNAL
            }
            OBS {
                set block obs
                set layer ""
            }
            MACRO {
                error "$where: unterminated MACRO $cell"
            }
            END {
                if {[lindex $words 1] ne $cell} { error "$where: unterminated MACRO $cell" }
                if {[dict get $data width] eq ""} { error "$where: MACRO $cell has no SIZE" }
                dict set cells $cell $data
                set cell ""
            }
        }
    }
    if {$pin ne ""} { error "$path: unterminated PIN $pin of $cell" }
    if {$cell ne ""} { error "$path: unterminated MACRO $cell" }
    if {![dict size $cells]} { error "$path has no MACRO" }
    return $cells
}

# A folder stands for every LEF file in it.
proc pin_access::lef_files {paths} {
    set files {}
    foreach path $paths {
        if {[file isdirectory $path]} {
            set found [lsort [glob -nocomplain -directory $path *.lef]]
            if {![llength $found]} { error "no LEF file in $path" }
            lappend files {*}$found
        } else {
            lappend files $path
        }
    }
    return $files
}

proc pin_access::read_lefs {paths} {
    set cells [dict create]
    foreach path [lef_files $paths] {
        dict for {cell data} [read_lef $path] {
            if {[dict exists $cells $cell]} { error "MACRO $cell is in more than one LEF" }
            dict set cells $cell $data
        }
    }
    return $cells
}

# GEOMETRY
# True when the union of the rects holds the whole box. Each vertical slab
# between rect edges must be covered from bottom to top, so a box that
# straddles two touching rects counts.
proc pin_access::covers {rects box} {
    lassign $box xlo ylo xhi yhi
    set cuts [list $xlo $xhi]
    foreach shape $rects {
        lassign $shape left bottom right top
        foreach x [list $left $right] {
            if {$x > $xlo && $x < $xhi} { lappend cuts $x }
        }
    }
    set cuts [lsort -integer -unique $cuts]
    foreach left [lrange $cuts 0 end-1] right [lrange $cuts 1 end] {
        set spans {}
        foreach shape $rects {
            lassign $shape x1 y1 x2 y2
            if {$x1 <= $left && $x2 >= $right} { lappend spans [list $y1 $y2] }
        }
        set reach $ylo
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span y1 y2
            if {$y1 > $reach} break
            if {$y2 > $reach} { set reach $y2 }
        }
        if {$reach < $yhi} { return 0 }
    }
    return 1
}

# Spacing at corners is the straight distance, as in DRC.
proc pin_access::clear_of {box shapes} {
    variable met1_space
    variable met1_wide_width
    variable met1_wide_space
    lassign $box xlo ylo xhi yhi
    foreach shape $shapes {
        lassign $shape x1 y1 x2 y2
        set dx [expr {max(0, $x1 - $xhi, $xlo - $x2)}]
        set dy [expr {max(0, $y1 - $yhi, $ylo - $y2)}]
        set space [expr {min($x2 - $x1, $y2 - $y1) >= $met1_wide_width ? $met1_wide_space : $met1_space}]
        if {$dx * $dx + $dy * $dy < $space * $space} { return 0 }
    }
    return 1
}

# ACCESS POINTS
proc pin_access::signal_pins {data} {
    set names {}
    dict for {pin use} [dict get $data uses] {
        if {$use ni {POWER GROUND}} { lappend names $pin }
    }
    return $names
}

proc pin_access::met1_blockages {data pin} {
    set shapes {}
    dict for {other layers} [dict get $data pins] {
        if {$other ne $pin && [dict exists $layers met1]} {
            lappend shapes {*}[dict get $layers met1]
        }
    }
    if {[dict exists $data obs met1]} {
        lappend shapes {*}[dict get $data obs met1]
    }
    return $shapes
}

# The positions that the detailed router tries in one li1 rect: every li1
# track in it, and its centre on the manufacturing grid when it spans fewer
# than three tracks. The router pairs a rect's positions only with points
# inside that rect. The LEF's rects stand in for the router's maximal rects.
proc pin_access::columns {shape width} {
    variable li1_pitch
    variable li1_offset
    variable grid
    lassign $shape left bottom right top
    set columns {}
    for {set x $li1_offset} {$x < $width} {incr x $li1_pitch} {
        if {$x >= $left && $x <= $right} { lappend columns $x }
    }
    if {[llength $columns] < 3} {
        lappend columns [expr {($left + $right) / 2 / $grid * $grid}]
    }
    return [lsort -integer -unique $columns]
}

# Every legal via of the pin, as {x y via}, on the router's x positions and
# met1 tracks.
proc pin_access::access_points {data pin} {
    variable met1_pitch
    variable met1_offset
    variable cut_half
    variable vias
    variable met1_space
    variable rail_half

    set layers [dict get $data pins $pin]
    if {![dict exists $layers li1]} { return {} }
    set li1 [dict get $layers li1]
    set blockages [met1_blockages $data $pin]
    set width [dict get $data width]
    set height [dict get $data height]
    set band_low [expr {$rail_half + $met1_space}]
    set band_high [expr {$height - $rail_half - $met1_space}]

    set points {}
    foreach shape $li1 {
        lassign $shape left bottom right top
        foreach x [columns $shape $width] {
            for {set y $met1_offset} {$y < $height} {incr y $met1_pitch} {
                if {$y < $bottom || $y > $top} continue
                set landing [list [expr {$x - $cut_half}] [expr {$y - $cut_half}] [expr {$x + $cut_half}] [expr {$y + $cut_half}]]
                if {![covers $li1 $landing]} continue
                foreach {via half} $vias {
                    lassign $half half_x half_y
                    set metal [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
                    if {[lindex $metal 1] < $band_low || [lindex $metal 3] > $band_high} continue
                    if {[clear_of $metal $blockages]} { lappend points [list $x $y $via] }
                }
            }
        }
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 [lsort -unique $points]]]
}

proc pin_access::tracks {data pin} {
    return [point_rows [access_points $data $pin]]
}

proc pin_access::point_rows {points} {
    return [lsort -integer -unique [lmap point $points {lindex $point 1}]]
}

# The netlists' text, for the ports of each cell's circuit
proc pin_access::netlist_text {paths} {
    set text ""
    foreach path $paths {
        if {![file readable $path]} { error "netlist $path is missing" }
        append text [slurp $path] \n
    }
    return $text
}

# The LEF must carry exactly the ports of the cell's circuit, so no port
# escapes the count.
proc pin_access::check_ports {name data text} {
    set circuit [lsort [subckt_ports $text $name]]
    set drawn [lsort [dict keys [dict get $data pins]]]
    if {$circuit ne $drawn} {
        error "LEF pins of $name ([join $drawn { }]) differ from its circuit's ports ([join $circuit { }])"
    }
}

proc pin_access::microns {length} {
    return [string trimright [string trimright [format %.3f [expr {$length / 1000.0}]] 0] .]
}

# REPORT
proc pin_access::report {paths {names {}} {show_points 0} {netlists {}} {router 0}} {
    set cells [read_lefs $paths]
    if {![llength $names]} { set names [dict keys $cells] }
    foreach name $names {
        if {![dict exists $cells $name]} { error "cell $name is in none of the LEF files" }
    }
    if {[llength $netlists]} {
        set text [netlist_text $netlists]
        foreach name $names {
            check_ports $name [dict get $cells $name] $text
        }
    }

    if {$router} { set routed [router_tracks $paths $names] }

    set text ""
    set least ""
    set geometric ""
    set router_least ""
    foreach name $names {
        set data [dict get $cells $name]
        foreach pin [signal_pins $data] {
            set points [access_points $data $pin]
            if {$show_points} {
                foreach point $points {
                    lassign $point x y via
                    append text "# $name $pin x [microns $x] y [microns $y] $via\n"
                }
            }
            set rows [point_rows $points]
            set values [lmap y $rows {microns $y}]
            if {![llength $values]} { set values none }
            set count [llength $rows]
            append text "# $name $pin tracks at y = [join $values {, }]\n"
            append text "tracks_${name}_$pin = $count\n"
            if {$geometric eq "" || $count < $geometric} { set geometric $count }
            if {$router} {
                if {![dict exists $routed $name $pin]} { error "router pin access: no figure for $name $pin" }
                set by_router [dict get $routed $name $pin]
                append text "router_tracks_${name}_$pin = $by_router\n"
                if {$router_least eq "" || $by_router < $router_least} { set router_least $by_router }
                set count [expr {min($count, $by_router)}]
            }
            if {$least eq "" || $count < $least} { set least $count }
        }
    }
    if {$least eq ""} { error "no signal pin in [join $names {, }]" }
    if {$router} {
        append text "geometric_min_tracks = $geometric\n"
        append text "router_min_tracks = $router_least\n"
    }
    append text "min_tracks = $least\n"
    return $text
}

# THE ROUTER'S OWN ACCESS
# OpenROAD's pin access places each cell alone in every orientation, and a
# pin's count is its distinct met1 tracks among the access points that the
# router keeps, least over the orientations. The router stops looking once it
# holds enough points, so it can keep fewer tracks than the geometry allows.
proc pin_access::router_tracks {paths names} {
    global env
    set lefs [lmap path [lef_files $paths] {file normalize $path}]
    set flow [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    variable here
    set work [exec mktemp -d]
    set counts [dict create]
    try {
        foreach orient {R0 MX MY R180} {
            set odb [file join $work $orient.odb]
            set log [file join $work $orient.log]
            if {[catch {exec env FLOW_HOME=$flow ROUTER_ODB=$odb ROUTER_ORIENT=$orient \
                    ROUTER_LEFS=$lefs ROUTER_CELLS=$names \
                    openroad -no_init -no_splash -threads 1 -exit [file join $here router_access.tcl] \
                    > $log 2>@1} message]} {
                set text [expr {[file exists $log] ? [slurp $log] : ""}]
                set failure [lsearch -inline -regexp [split $text \n] {ERROR|Error}]
                error "router pin access in $orient failed: [expr {$failure ne "" ? $failure : $message}]"
            }
            set stored 0
            set text [slurp $log]
            foreach key {stdCellValidViaAp stdCellValidPlanarAp} {
                if {![regexp -line "^#$key\\s*=\\s*(\\d+)\\s*\$" $text -> count]} {
                    error "router pin access in $orient: no #$key line"
                }
                incr stored $count
            }
            set output [exec env ROUTER_ODB=$odb ROUTER_POINTS=$stored \
                openroad -python -no_init -no_splash -exit [file join $here router_access.py] 2>@1]
            set rows [router_rows $output $orient]
            foreach name $names {
                if {![dict exists $rows $name]} { error "router pin access in $orient: no pins of $name" }
            }
            set counts [fewer_tracks $counts $rows]
        }
    } finally {
        file delete -force $work
    }
    return $counts
}

# Each pin keeps the fewer of its on-track counts, old and new. Points off
# the met1 tracks do not count.
proc pin_access::fewer_tracks {counts rows} {
    variable met1_pitch
    variable met1_offset
    dict for {cell pins} $rows {
        dict for {pin values} $pins {
            set count 0
            foreach y $values {
                if {($y - $met1_offset) % $met1_pitch == 0} { incr count }
            }
            if {![dict exists $counts $cell $pin] || $count < [dict get $counts $cell $pin]} {
                dict set counts $cell $pin $count
            }
        }
    }
    return $counts
}

# Lines "access CELL ORIENT PIN Y..." up to "access end"
proc pin_access::router_rows {text orient} {
    set rows [dict create]
    set ended 0
    foreach line [split $text \n] {
        if {$line eq "access end"} {
            set ended 1
        } elseif {[string match "access *" $line]} {
            set words [lrange [split [string trim $line]] 1 end]
            lassign $words cell placed pin
            set values [lrange $words 3 end]
            foreach value $values {
                if {![string is integer -strict $value]} { error "router pin access: unparsed line '$line'" }
            }
            if {$pin eq ""} { error "router pin access: unparsed line '$line'" }
            dict set rows $cell $pin $values
        } elseif {[string match "Traceback*" $line]} {
            error "router pin access in $orient: the reader failed"
        }
    }
    if {!$ended} { error "router pin access in $orient: output ended early" }
    return $rows
}

# COMMAND LINE
if {![info exists argv0] || [file tail $argv0] ne "pin_access.tcl"} return

set names {}
set netlists {}
set show_points 0
set router 0
set paths {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments word]
    switch -glob -- $word {
        --cells {
            if {![llength $arguments]} {
                puts stderr "pin_access: --cells needs a list of cells"
                exit 1
            }
            set arguments [lassign $arguments list]
            set names [split $list ,]
            if {"" in $names} {
                puts stderr "pin_access: empty name in --cells $list"
                exit 1
            }
        }
        --ports {
            if {![llength $arguments]} {
                puts stderr "pin_access: --ports needs a netlist"
                exit 1
            }
            set arguments [lassign $arguments netlist]
            lappend netlists $netlist
        }
        --points { set show_points 1 }
        --router { set router 1 }
        -* {
            puts stderr "pin_access: unknown option $word"
            exit 1
        }
        default { lappend paths $word }
    }
}
if {![llength $paths]} {
    puts stderr "usage: pin_access.tcl \[--cells A,B\] \[--ports NETLIST\] \[--router\] \[--points\] LEF-or-folder..."
    exit 1
}
if {[catch {pin_access::report $paths $names $show_points $netlists $router} text]} {
    puts stderr "pin_access: $text"
    exit 1
}
puts -nonewline $text
