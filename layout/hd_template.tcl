namespace eval hd {
    variable H      2.72     ;# cell height
    variable SITE   0.46     ;# unithd width
    variable W      0.0      ;# cell width, set by hd::frame
    variable cell   ""
    variable nports 0

    # Device rows
    variable NBOT   0.235    ;# bottom of n diffusion
    variable PTOP   2.485    ;# top of p diffusion

    # Placement rules
    variable ENDCAP 0.13     ;# poly.8
    variable CG     0.05     ;# licon.11, contact to gate
    variable CT     0.17     ;# licon and mcon size
    variable CE     0.04     ;# licon.5a
    variable CEND   0.06     ;# licon.5c, contact to diffusion end
    variable CSP    0.17     ;# licon.2
    variable POLYSP 0.21     ;# poly.2
    variable SDEXT  0.25     ;# poly.7
    variable PDSP   0.075    ;# poly.4
    variable DSP    0.27     ;# diff/tap.3

    # Device contacts keep their li1 below MIDLO (n) and above MIDHI (p), so
    # the li1 tracks at y = 0.85, 1.19, 1.53 and 1.87 stay free for wiring.
    variable MIDLO  0.595
    variable MIDHI  2.125

    # Positions recorded by hd::chain
    variable pos
    array set pos {}

    # Mask hints by layer, in internal units
    variable hints
    array set hints {}
}

# PRIMITIVES
# Magic's internal unit with the sky130A magicrc is 0.005 um
proc hd::u {v} {
    return [expr {int(round($v * 200.0))}]
}

proc hd::setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
}

proc hd::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc hd::li   {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }
proc hd::m1   {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc hd::poly {x1 y1 x2 y2} { rect poly $x1 $y1 $x2 $y2 }

# Wires along centre points {x y x y ...}, horizontal or vertical segments
proc hd::path {layer pts w} {
    set h [expr {$w / 2.0}]
    set n [expr {[llength $pts] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $pts [expr {2*$i}] [expr {2*$i+3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
            [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

proc hd::lipath   {pts {w 0.17}} { path locali $pts $w }
proc hd::polypath {pts {w 0.15}} { path poly $pts $w }
proc hd::m1path   {pts {w 0.14}} { path metal1 $pts $w }

# CELL FRAME
proc hd::begin {name} {
    variable cell; variable nports; variable pos; variable hints
    variable W
    array unset pos
    array set pos {}
    array unset hints
    array set hints {}
    set cell $name
    set nports 0
    set W 0.0
    snap internal
    load $name
    # The standard-cell device types are locked in the tech file
    tech unlock *
}

# Sites for a row whose diffusion ends at xend, half of diff/tap.3 from the edge
proc hd::sites_for {xend} {
    variable SITE
    return [expr {int(ceil(($xend + 0.135) / $SITE - 1e-6))}]
}

proc hd::frame {sites} {
    variable H; variable SITE; variable W
    set W [expr {$sites * $SITE}]
    set wu [u $W]; set hu [u $H]
    property FIXED_BBOX "0 0 $wu $hu"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"

    # Implants and hvtp run the full width, as in the kit's hd cells, so any
    # neighbour abuts cleanly. Magic still adds its own around the devices.
    hint NSDM 0.0 -0.19 $W 1.015
    hint PSDM 0.0 1.355 $W 2.91
    hint HVTP 0.0 1.25 $W $H

    # Wells
    rect nwell -0.19 1.305 [expr {$W + 0.19}] 2.91
    rect pwell 0.0 -0.085 $W 1.0

    # Rails, one mcon per site
    li 0.0 -0.085 $W 0.085
    li 0.0 [expr {$H - 0.085}] $W [expr {$H + 0.085}]
    m1 0.0 -0.24 $W 0.24
    m1 0.0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]
    for {set k 0} {$k < $sites} {incr k} {
        set x [expr {0.145 + $k * $SITE}]
        rect mcon $x -0.085 [expr {$x + 0.17}] 0.085
        rect mcon $x [expr {$H - 0.085}] [expr {$x + 0.17}] [expr {$H + 0.085}]
    }

    # Supply ports and body labels
    label_port VGND metal1 0.0 -0.24 $W 0.24 inout ground abutment
    label_port VPWR metal1 0.0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] inout power abutment
    label_port VPB nwell 0.145 [expr {$H - 0.085}] 0.315 [expr {$H + 0.085}] inout power
    label_port VNB pwell 0.145 -0.085 0.315 0.085 inout ground
}

# MASK HINTS
# A rectangle on a mask layer that only Magic's GDS output carries (NSDM,
# PSDM, HVTP, NPC). Magic 8.3.629 keeps the MASKHINTS_ property for GDS but
# saves it empty in the .mag, so hd::finish writes the values back itself.
proc hd::hint {layer x1 y1 x2 y2} {
    variable hints
    lappend hints($layer) [u $x1] [u $y1] [u $x2] [u $y2]
    property MASKHINTS_$layer [join $hints($layer) " "]
}

proc hd::fix_mag_hints {file} {
    variable hints
    set f [open $file r]
    set text [read $f]
    close $f
    set out {}
    foreach line [split [string trimright $text "\n"] "\n"] {
        if {[regexp {^string MASKHINTS_(\S+)\s*$} $line -> layer]
                && [info exists hints($layer)]} {
            set line "string MASKHINTS_$layer [join $hints($layer) " "]"
        }
        lappend out $line
    }
    set f [open $file w]
    puts $f [join $out "\n"]
    close $f
}

# LABELS AND PINS
# Ports are numbered in the order they are made, until hd::finish renumbers
proc hd::label_port {name layer x1 y1 x2 y2 class use {shape ""}} {
    variable nports
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {[catch {port $name index} idx] || $idx eq "" || $idx < 0} {
        incr nports
        port make $nports
    }
    port $name class $class
    port $name use $use
    if {$shape ne ""} { port $name shape $shape }
}

# Plain label at a point or over a rectangle
proc hd::tag {name layer x1 y1 {x2 ""} {y2 ""}} {
    if {$x2 eq ""} { set x2 $x1; set y2 $y1 }
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
}

proc hd::pin {name x1 y1 x2 y2 class {use signal}} {
    li $x1 $y1 $x2 $y2
    label_port $name locali $x1 $y1 $x2 $y2 $class $use
}

# DEVICE CHAINS
# A row of devices on shared diffusion, from x0. The n row grows up from
# NBOT and the p row down from PTOP. Elements alternate between nodes and
# gates and start and end with a contacted node:
#   {c NET TAG ?OPTS?}  contacted node, recorded in hd::pos under TAG
#   {s ?L?}             shared node without contact, at least L long
#   {g NAME W L}        gate of device NAME
# Node options:
#   n N       at most N contacts
#   len L     node at least L long, to leave room for wiring
#   at l|r    contact at the left or right of a long node
#   v lo|hi|mid  contacts low, high or centred (default: n low, p high)
#   full 1    contacts may fill the diffusion height
# A VGND node of the n row or a VPWR node of the p row is strapped to its
# rail. Returns the right edge of the diffusion. Gates record x1, x2, xc, w,
# y1 and y2 (the channel); nodes record x, x1, x2, y1 and y2 (the li1 strip)
# and cy1, cy2 (the contacts).
proc hd::chain {type x0 elems} {
    variable NBOT; variable PTOP; variable ENDCAP; variable CG; variable CT
    variable CE; variable CEND; variable CSP; variable POLYSP; variable SDEXT
    variable PDSP; variable pos; variable MIDLO; variable MIDHI
    if {$type eq "n"} {
        set dl ndiff; set cl ndiffc; set fl scnmos
    } else {
        set dl pdiff; set cl pdiffc; set fl scpmoshvt
    }
    set gates {}
    foreach e $elems {
        if {[lindex $e 0] eq "g"} { lappend gates $e }
    }
    set ng [llength $gates]
    set x $x0
    set gi 0
    foreach e $elems {
        set kind [lindex $e 0]

        # Gate
        if {$kind eq "g"} {
            lassign $e - name w l
            set y1 [expr {$type eq "n" ? $NBOT : $PTOP - $w}]
            set y2 [expr {$y1 + $w}]
            rect $fl $x $y1 [expr {$x + $l}] $y2
            poly $x [expr {$y1 - $ENDCAP}] [expr {$x + $l}] $y1
            poly $x $y2 [expr {$x + $l}] [expr {$y2 + $ENDCAP}]
            set pos($name,x1) $x
            set pos($name,x2) [expr {$x + $l}]
            set pos($name,xc) [expr {$x + $l / 2.0}]
            set pos($name,w) $w
            set pos($name,y1) $y1
            set pos($name,y2) $y2
            set x [expr {$x + $l}]
            incr gi
            continue
        }

        # Node between gates of widths wl and wr
        set wl [expr {$gi > 0 ? [lindex $gates [expr {$gi-1}] 2] : ""}]
        set wr [expr {$gi < $ng ? [lindex $gates $gi 2] : ""}]
        if {$wl eq ""} { set wl $wr }
        if {$wr eq ""} { set wr $wl }
        set wmin [expr {min($wl, $wr)}]
        set wmax [expr {max($wl, $wr)}]
        set first [expr {$gi == 0}]
        set last [expr {$gi == $ng}]
        set mixed [expr {!$first && !$last && $wl != $wr}]

        # Node length and contact position
        if {$kind eq "c"} {
            lassign $e - net tag
            set opts [lrange $e 3 end]
            set o [dict create n "" len 0 at "" v ""]
            foreach {k v} $opts { dict set o $k $v }
            set gapl [expr {$first ? $CEND : $CG}]
            set gapr [expr {$last ? $CEND : $CG}]
            set len [expr {$gapl + $CT + $gapr}]
            if {$first || $last} { set len [expr {max($len, $SDEXT)}] }
            if {$mixed} { set len [expr {max($len, $SDEXT + $PDSP)}] }
            set len [expr {max($len, [dict get $o len])}]
            set at [dict get $o at]
            if {$at eq ""} {
                if {$first} {
                    set at r
                } elseif {$last} {
                    set at l
                } elseif {$mixed} {
                    set at [expr {$wr > $wl ? "l" : "r"}]
                } else {
                    set at l
                }
            }
            if {$at eq "l"} {
                set cx1 [expr {$x + $gapl}]
            } else {
                set cx1 [expr {$x + $len - $gapr - $CT}]
            }
        } else {
            set len $POLYSP
            if {$wl != $wr} { set len [expr {$SDEXT + $PDSP}] }
            if {[llength $e] > 1} { set len [expr {max($len, [lindex $e 1])}] }
        }

        # Diffusion, stepped where the widths differ
        set x2 [expr {$x + $len}]
        if {!$mixed} {
            set h [expr {$first ? $wr : ($last ? $wl : $wmax)}]
            drawdiff $type $dl $x $x2 $h
        } else {
            drawdiff $type $dl $x $x2 $wmin
            if {$wr > $wl} {
                drawdiff $type $dl [expr {$x2 - $SDEXT}] $x2 $wmax
            } else {
                drawdiff $type $dl $x [expr {$x + $SDEXT}] $wmax
            }
        }

        # Contacts and their li1 strip
        if {$kind eq "c"} {
            # Contacts stay on the narrower side unless they sit under the wide part
            set hc [expr {$first ? $wr : ($last ? $wl : $wmin)}]
            if {$mixed} {
                if {($at eq "l" && $wl > $wr) || ($at eq "r" && $wr > $wl)} {
                    set hc $wmax
                }
            }
            set rail [expr {($type eq "n" && $net eq "VGND") || ($type eq "p" && $net eq "VPWR")}]

            # The strip runs 0.08 past the contacts (li.5) and keeps li.3 to a
            # rail of another net. Without full, it also stays out of the
            # middle of the cell, where the wiring runs.
            set full [expr {[dict exists $o full] && [dict get $o full]}]
            if {$type eq "n"} {
                set zlo [expr {$NBOT + $CE}]
                if {!$rail} { set zlo [expr {max($zlo, 0.085 + 0.17 + 0.08)}] }
                set zhi [expr {$NBOT + $hc - $CE}]
                if {!$full} { set zhi [expr {min($zhi, $MIDLO - 0.08)}] }
            } else {
                set zlo [expr {$PTOP - $hc + $CE}]
                if {!$full} { set zlo [expr {max($zlo, $MIDHI + 0.08)}] }
                set zhi [expr {$PTOP - $CE}]
                if {!$rail} { set zhi [expr {min($zhi, 2.635 - 0.17 - 0.08)}] }
            }
            set nc [expr {int(floor(($zhi - $zlo - $CT) / ($CT + $CSP) + 1e-9)) + 1}]
            if {$nc < 1} { set nc 1 }
            set ncmax [dict get $o n]
            if {$ncmax ne "" && $nc > $ncmax} { set nc $ncmax }
            set span [expr {$nc * $CT + ($nc - 1) * $CSP}]
            set va [dict get $o v]
            if {$va eq ""} { set va [expr {$type eq "n" ? "lo" : "hi"}] }
            switch $va {
                lo  { set yb $zlo }
                hi  { set yb [expr {$zhi - $span}] }
                default { set yb [expr {($zlo + $zhi - $span) / 2.0}] }
            }
            set yb [expr {round($yb * 200.0) / 200.0}]
            for {set k 0} {$k < $nc} {incr k} {
                set cy [expr {$yb + $k * ($CT + $CSP)}]
                rect $cl $cx1 $cy [expr {$cx1 + $CT}] [expr {$cy + $CT}]
            }
            set ly1 [expr {$yb - 0.08}]
            set ly2 [expr {$yb + $span + 0.08}]
            if {$rail} {
                if {$type eq "n"} { set ly1 0.0 } else { set ly2 2.72 }
            }
            li $cx1 $ly1 [expr {$cx1 + $CT}] $ly2
            set pos($tag,x) [expr {$cx1 + $CT / 2.0}]
            set pos($tag,x1) $cx1
            set pos($tag,x2) [expr {$cx1 + $CT}]
            set pos($tag,y1) $ly1
            set pos($tag,y2) $ly2
            set pos($tag,cy1) $yb
            set pos($tag,cy2) [expr {$yb + $span}]
        }
        set x $x2
    }
    return $x
}

proc hd::drawdiff {type layer x1 x2 h} {
    variable NBOT; variable PTOP
    if {$type eq "n"} {
        rect $layer $x1 $NBOT $x2 [expr {$NBOT + $h}]
    } else {
        rect $layer $x1 [expr {$PTOP - $h}] $x2 $PTOP
    }
}

# CONTACTS
# Gate contact centred at (x, y). The poly pad reaches 0.08 past the licon
# along pdir and the li1 pad along ldir (v or h).
proc hd::pc {x y {pdir v} {ldir h}} {
    set c 0.085
    if {$pdir eq "v"} {
        poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    } else {
        poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    }
    if {$ldir eq "h"} {
        li [expr {$x - 0.165}] [expr {$y - $c}] [expr {$x + 0.165}] [expr {$y + $c}]
    } else {
        li [expr {$x - $c}] [expr {$y - 0.165}] [expr {$x + $c}] [expr {$y + 0.165}]
    }
    rect polycont [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# Column of n licons from (x1, y) up, on diffusion drawn before
proc hd::dc {type x1 y {n 1}} {
    variable CT; variable CSP
    set cl [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    for {set k 0} {$k < $n} {incr k} {
        set cy [expr {$y + $k * ($CT + $CSP)}]
        rect $cl $x1 $cy [expr {$x1 + $CT}] [expr {$cy + $CT}]
    }
    li $x1 [expr {$y - 0.08}] [expr {$x1 + $CT}] \
        [expr {$y + $n * $CT + ($n - 1) * $CSP + 0.08}]
}

# li1 to met1 contact centred at (x, y). The met1 pad reaches 0.06 past the
# mcon along mdir and 0.03 across it.
proc hd::mcon {x y {mdir v}} {
    set c 0.085
    li [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    if {$mdir eq "v"} {
        m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
    rect mcon [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# DRC
# Count full-style DRC errors in top, leaving out rules that match skip
proc hd::drc_errors {top {skip ""}} {
    load $top
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    set why [drc listall why]
    foreach {msg boxes} $why {
        if {$skip ne "" && [regexp $skip $msg]} { continue }
        incr n [llength $boxes]
        puts stderr "DRC ($top): $msg ([llength $boxes])"
        set nshow 6
        if {[info exists ::env(HD_DRCSHOW)]} { set nshow $::env(HD_DRCSHOW) }
        foreach b [lrange $boxes 0 [expr {$nshow - 1}]] {
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v / 200.0}]] }
            puts stderr "     at $um"
        }
    }
    return $n
}

# A row cell has no taps, so the tap rules (nwell.4, LU.2, LU.3) can only
# hold in a row. The cell is checked flattened between two kit tap cells.
proc hd::drc_in_row {} {
    variable cell; variable W; variable SITE
    set tap sky130_fd_sc_hd__tapvpwrvgnd_1
    set wrap ${cell}__drcrow
    load $wrap
    tech unlock *
    box values [u [expr {-$SITE}]] 0 [u [expr {-$SITE}]] 0
    getcell $tap
    box values 0 0 0 0
    getcell $cell
    box values [u $W] 0 [u $W] 0
    getcell $tap
    select top cell
    flatten ${wrap}_flat
    set n [drc_errors ${wrap}_flat]
    load $cell
    return $n
}

# OUTPUT
# Number the ports in order, write the .mag, GDS and LEF under outdir (or
# HD_OUTDIR), then check DRC alone and in a row. Magic exits 1 on any error
# so the build stops.
proc hd::finish {{outdir build} {order ""}} {
    variable cell
    if {[info exists ::env(HD_OUTDIR)]} { set outdir $::env(HD_OUTDIR) }
    load $cell
    set i 0
    foreach p $order { port $p index [incr i] }
    select top cell
    foreach d {mag gds lef} { file mkdir $outdir/$d }
    set here [pwd]
    cd $outdir/mag
    save $cell
    cd $here
    fix_mag_hints $outdir/mag/$cell.mag
    gds write $outdir/gds/$cell.gds
    lef write $outdir/lef/$cell.lef
    set n1 [drc_errors $cell {\((nwell\.4|LU\.2|LU\.3)\)}]
    puts "DRC count for $cell alone (full rules but tap rules): $n1"
    set n2 [drc_in_row]
    puts "DRC count for $cell (full rules, between taps): $n2"
    if {$n1 != 0 || $n2 != 0} {
        puts stderr "ERROR: $cell has DRC errors"
        exit 1
    }
    exit 0
}
