# deflux_hd__cgdfxtn_1 -- Magic Tcl layout of the conditional-discharge
# pulsed flip-flop with negative clock (CLK_N), for sky130_fd_sc_hd rows.
#
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         cells/cgdfxtn/deflux_hd__cgdfxtn_1.tcl
# Writes build/mag, build/gds and build/lef views; exits 1 on any DRC error.
#
# Floor plan, left to right (n row below, p row above):
#   in   D -> DB -> DI inverters (D pin at the left edge)
#   cmp  compare network X-(DI)-CA-(QI)-VGND, X-(DB)-CB-(QIB)-VGND
#   clk  evaluate nfet / precharge pfet on CLK_N (pin on the next li1 track
#        right of their gate), keeper pfet (Z)
#   dly  delay inverter CMP -> Z: long nfet below, stacked pfets above
#   core write pair and pulse stack: QI-(DI)-WS-(Z)-P-(CMP)-VGND-(CMP)-P-(Z)-WS-(DB)-QIB
#   latch QI/QIB cross-coupled inverters, then the output inverter (Q pin)
# Wiring: li1 for device connections and the n-to-p joins; four met1 lines
# carry DB, DI, QI and QIB across the CMP and Z joins (y = 0.51 QI,
# 0.85 DI, 1.87 DB, 2.21 QIB), and are obstructions in the LEF.
# CMP reaches the long gate, the stacked pfets and the pulse stack in poly.
# Width is set by the n row (15 nfets, 17 gates with a 3 um one); the p row
# has room to spare.  Pins: D at x 0.23 and CLK_N at x 3.91 on met1 tracks
# 1.19 and 1.53; Q on its li1 track on all six.
#
# Device sizes below may change: chains and wiring follow them, and the width
# is recomputed.  Some gate-contact heights assume the small devices stay
# narrow (n 0.42..0.65, p 0.42..0.64 where a contact sits close above or
# below); the build's DRC stops anything that no longer fits.
source layout/hd_template.tcl

# ---- device sizes (um); sizes may move after simulation ------------------
set L     0.15
set Wdn 0.42;  set Wdp 0.42      ;# D -> DB
set Wen 0.42;  set Wep 0.42      ;# DB -> DI
set Wpc 0.64                     ;# precharge pfet (CLK_N)
set Wev 0.65                     ;# evaluate nfet (CLK_N)
set Wk  0.42;  set Lk  1.0       ;# keeper pfet (Z)
set W5 0.42; set W6 0.42; set W7 0.42; set W8 0.42   ;# compare network
set Wi2p 0.42; set Wi2q 0.42     ;# delay inverter pfets (stacked)
set Wi2n 0.42; set Li2n 3.0      ;# delay inverter long nfet
set W3 0.65;   set W4 0.65       ;# pulse stack, per finger (nf=2)
set W1 0.65;   set W2 0.65       ;# write pair
set Wap 0.42;  set Wan 0.42      ;# latch QIB -> QI
set Wbp 0.42;  set Wbn 0.42      ;# latch QI -> QIB
set Wop 1.0;   set Won 0.65      ;# output inverter

hd::begin deflux_hd__cgdfxtn_1

# shorthands for recorded positions
proc P {k} { return $hd::pos($k) }
proc + {args} { return [expr [join $args +]] }

# met1 lines (track centres); li1 wiring uses the same y values (0.85, 1.19,
# 1.53, 1.87) between the device rows
set M_QI 0.51; set M_DI 0.85; set M_DB 1.87; set M_QIB 2.21

# ============================================================================
# Devices
# ============================================================================
set x [hd::chain n 0.135 [list \
    {c DB dbn} [list g Mdn $Wdn $L] {c VGND gn1} [list g Men $Wen $L] {c DI din}]]
set x [hd::chain n [+ $x 0.27] [list \
    {c X xl} [list g M7 $W7 $L] {s} [list g M8 $W8 $L] {c VGND gn2} \
    [list g M6 $W6 $L] {s} [list g M5 $W5 $L] {c X xr len 0.33} \
    [list g Mev $Wev $L] {c CMP cmpn}]]
set x [hd::chain n [+ $x 0.27] [list \
    {c VGND gn3} [list g Mi2n $Wi2n $Li2n] {c Z zn}]]
set x [hd::chain n [+ $x 0.27] [list \
    {c QI qil} [list g M1 $W1 $L] {c WS ws1} [list g M4a $W4 $L] {c P p1} \
    [list g M3a $W3 $L] {c VGND gn4} [list g M3b $W3 $L] {c P p2} \
    [list g M4b $W4 $L] {c WS ws2} [list g M2 $W2 $L] {c QIB qib len 0.42} \
    [list g Mbn $Wbn $L] {c VGND gn5} [list g Man $Wan $L] {c QI qir}]]
set x [hd::chain n [+ $x 0.27] [list \
    {c VGND gn6} [list g Mon $Won $L] {c Q qn}]]
set xend $x
# output gate contact, and the li1 track (x = 0.23 + 0.46 k) for the Q join
# and pin: the first one clear of that contact, so that the router reaches Q
# on all six met1 tracks
set xog [expr {[P Mon,x1] - 0.02}]
set qxt [expr {0.23 + 0.46 * ceil(($xog + 0.34 - 0.23) / 0.46 - 1e-6)}]
# width: whole unithd sites around the n row and the Q track
set SITES [expr {max([hd::sites_for $xend], int(ceil(($qxt + 0.17) / 0.46 - 1e-6)))}]
hd::frame $SITES

hd::chain p 0.135 [list \
    {c DB dbp} [list g Mdp $Wdp $L] {c VPWR vp1} [list g Mep $Wep $L] {c DI dip}]
hd::chain p [expr {[P Mev,x1] - 0.28}] [list \
    {c VPWR vp2} [list g Mpc $Wpc $L] {c CMP cmpp} [list g Mk $Wk $Lk] \
    {c VPWR vp3} [list g Mi2q $Wi2q $L] {s} [list g Mi2p $Wi2p $L] {c Z zp}]
hd::chain p [expr {[P Mbn,x1] - 0.28}] [list \
    {c QIB qibp} [list g Mbp $Wbp $L] {c VPWR vp4} [list g Map $Wap $L] {c QI qirp}]
hd::chain p [expr {[P Mon,x1] - 0.28}] [list \
    {c VPWR vp5} [list g Mop $Wop $L] {c Q qp full 1}]

# gate columns shared by an n and a p device
foreach {n p} {Mdn Mdp Men Mep Mev Mpc Mbn Mbp Man Map Mon Mop} {
    hd::poly [P $n,x1] [P $n,y2] [P $n,x2] [P $p,y1]
}

# ============================================================================
# in: D -> DB -> DI
# ============================================================================
# D pin: gate contact on the D column, li1 over two met1 tracks at x = 0.23
hd::pc 0.36 1.36 h v
# NPC of this contact reaches the cell edge on the kit cells' edge band
hd::hint NPC 0.0 0.975 0.545 1.345
hd::pin D 0.10 1.105 0.445 1.615 input
# DB ring around the D pin (as a two-stage buffer does): n and p DB contacts
# joined through a vertical in the rail-contact column
set rx1 [P gn1,x1]; set rx2 [P gn1,x2]
hd::li [P dbn,x1] [P dbn,y2] [P dbn,x2] 0.935
hd::li [P dbn,x1] 0.765 $rx2 0.935
hd::li [P dbp,x1] 1.785 [P dbp,x2] [P dbp,y1]
hd::li [P dbp,x1] 1.785 $rx2 1.955
hd::li $rx1 0.765 $rx2 1.955
# DB gate contact on the Men/Mep column, joined to the ring
hd::pc [P Men,xc] 1.36 v v
hd::li $rx1 1.195 [P Men,xc] 1.525
# DI: n and p contacts joined by a vertical right of the DB gate contact
set dix1 [expr {[P Men,xc] + 0.085 + 0.17}]
hd::li $dix1 [P din,y1] [+ $dix1 0.17] [P dip,y2]
hd::li [P din,x1] [P din,y1] $dix1 [P din,y2]
hd::li [P dip,x1] [P dip,y1] $dix1 [P dip,y2]

# ============================================================================
# cmp: X strap on li1 track 0.85; gate contacts staggered in height
# ============================================================================
hd::li [P xl,x1] [P xl,y2] [P xl,x2] 0.935
hd::li [P xr,x1] [P xr,y2] [P xr,x2] 0.935
hd::li [P xl,x1] 0.765 [P xr,x2] 0.935
# DI on li1 track 1.19 from the DI vertical to M5 (next to Mev); the gate
# contacts of M7, M8, M6 sit above it, each pad clear of its neighbours' legs
# (the met1 jog from 1.19 to 0.85 keeps 0.14 from QI's drop at M6)
set xdi [expr {[P M6,x1] + 0.135 + 0.4}]
hd::li [+ $dix1 0.17] 1.105 [expr {[P M5,x1] + 0.22}] 1.275
hd::poly [P M5,x1] [P M5,y2] [P M5,x2] 1.1
hd::pc [expr {[P M5,x1] + 0.135}] 1.19 v h
# M6 (QI): contact at 1.73, li1 down to met1 at 1.53
hd::poly [P M6,x1] [P M6,y2] [P M6,x2] 1.6
hd::pc [expr {[P M6,x1] + 0.135}] 1.73 v v
hd::li [expr {[P M6,x1] + 0.05}] 1.445 [expr {[P M6,x1] + 0.22}] 1.73
# M8 (QIB): contact at 2.27, met1 2.21
hd::poly [P M8,x1] [P M8,y2] [P M8,x2] 2.2
hd::pc [expr {[P M8,x1] + 0.135}] 2.27 v v
# M7 (DB): contact at 1.87, met1 1.87
hd::poly [P M7,x1] [P M7,y2] [P M7,x2] 1.8
hd::pc [expr {[P M7,x2] - 0.135}] 1.87 v v

# ============================================================================
# clk: CLK_N gate contact on the Mev/Mpc column (clear of M5's pad), pin on
# the li1 track right of the column, CMP join right of the pin
# ============================================================================
set xck [expr {0.23 + 0.46 * ceil(([P Mev,x2] + 0.21 - 0.23) / 0.46 - 1e-6)}]
set xckc [expr {[P M5,x1] + 0.27 + 0.21 + 0.135}]
hd::pc $xckc 1.36 v v
hd::pin CLK_N [expr {$xck - 0.085}] 1.105 [expr {$xck + 0.085}] 1.615 input
hd::li [expr {$xckc - 0.085}] 1.195 [expr {$xck + 0.085}] 1.525
# CMP: n contact up to li1 track 0.85 and right to the join; the join runs up
# right of the pin to the p contact
set cwx1 [expr {$xck + 0.085 + 0.17}]
hd::li [P cmpn,x1] [P cmpn,y2] [P cmpn,x2] 0.935
hd::li [P cmpn,x1] 0.765 [+ $cwx1 0.17] 0.935
hd::li $cwx1 0.765 [+ $cwx1 0.17] [P cmpp,y2]
hd::li [P cmpp,x1] [P cmpp,y1] $cwx1 [P cmpp,y2]
# CMP li1 -> poly: gate contact beside the join, poly to the long gate
set xcp [expr {$cwx1 + 0.17 + 0.085}]
hd::pc $xcp 1.19 v v
hd::li $cwx1 1.105 $xcp 1.275
hd::poly [+ $xcp 0.135] 1.025 [+ [P Mi2n,x1] 0.15] 1.175
hd::poly [P Mi2n,x1] [P Mi2n,y2] [+ [P Mi2n,x1] 0.15] 1.175

# ============================================================================
# dly: stacked pfet gates tied down to the long gate; keeper gate to Z
# ============================================================================
hd::poly [P Mi2q,x1] [P Mi2n,y2] [P Mi2p,x2] [expr {[P Mi2q,y1] - 0.075}]
hd::poly [P Mi2q,x1] [expr {[P Mi2q,y1] - 0.1}] [P Mi2q,x2] [P Mi2q,y1]
hd::poly [P Mi2p,x1] [expr {[P Mi2p,y1] - 0.1}] [P Mi2p,x2] [P Mi2p,y1]
# keeper gate (Z): its poly down to a contact at y 1.70
set xkz [expr {[P Mk,x2] - 0.105}]
hd::poly [expr {$xkz - 0.165}] 1.565 [P Mk,x2] [P Mk,y1]
hd::pc $xkz 1.70 h h
# Z: from the keeper contact along y 1.70 to the stacked pfets' Z contact and
# the long nfet's Z contact (whose join then runs down)
hd::li [expr {$xkz - 0.165}] 1.615 [P zn,x2] 1.785
hd::li [P zp,x1] 1.615 [P zp,x2] [P zp,y1]
hd::li [P zn,x1] [P zn,y2] [P zn,x2] 1.785

# ============================================================================
# core
# ============================================================================
# P strap on li1 track 0.85, WS strap on track 1.19
hd::li [P p1,x1] [P p1,y2] [P p1,x2] 0.935
hd::li [P p2,x1] [P p2,y2] [P p2,x2] 0.935
hd::li [P p1,x1] 0.765 [P p2,x2] 0.935
hd::li [P ws1,x1] [P ws1,y2] [P ws1,x2] 1.275
hd::li [P ws2,x1] [P ws2,y2] [P ws2,x2] 1.275
hd::li [P ws1,x1] 1.105 [P ws2,x2] 1.275
# M4a, M4b (Z): contacts on track 1.53, joined by li1 to the Z join
foreach g {M4a M4b} {
    hd::poly [P $g,x1] [P $g,y2] [P $g,x2] 1.4
    hd::pc [P $g,xc] 1.53 v h
}
hd::li [P zn,x1] 1.445 [expr {[P M4b,xc] + 0.085}] 1.615
# M3a, M3b (CMP): legs up to a poly bar at 1.905 .. 2.055 that runs left over
# the Z join to a riser at the long gate's right end
hd::poly [P M3a,x1] [P M3a,y2] [P M3a,x2] 2.055
hd::poly [P M3b,x1] [P M3b,y2] [P M3b,x2] 2.055
set xr [expr {[P Mi2n,x2] - 0.15}]
hd::poly $xr [P Mi2n,y2] [P Mi2n,x2] 2.055
hd::poly $xr 1.905 [P M3b,x2] 2.055
# M1 (DI): contact at 1.19 left of the WS join, met1 jog from 0.85
set xm1 [expr {[P ws1,x1] - 0.17 - 0.165}]
hd::poly [P M1,x1] [P M1,y2] [P M1,x2] 1.325
hd::pc $xm1 1.19 h h
# M2 (DB): contact at 2.21, li1 down to met1 1.87
hd::poly [P M2,x1] [P M2,y2] [P M2,x2] 2.375
set xm2 [expr {[P M2,x1] - 0.035}]
hd::pc $xm2 2.21 v v
hd::li [expr {$xm2 - 0.085}] 1.785 [expr {$xm2 + 0.085}] 2.21

# ============================================================================
# latch and output
# ============================================================================
# QIB join left of the Mbn/Mbp column; QI join right of the Man/Map column
set qbx1 [expr {$xm2 + 0.085 + 0.17}]
hd::li $qbx1 [P qib,y1] [+ $qbx1 0.17] [P qibp,y2]
hd::li $qbx1 [P qib,y1] [P qib,x2] [P qib,y2]
hd::li $qbx1 [P qibp,y1] [P qibp,x2] [P qibp,y2]
set qix1 [expr {[P Man,x2] + 0.18}]
hd::li [P qir,x1] [P qir,y1] [+ $qix1 0.17] [P qir,y2]
hd::li [P qirp,x1] [P qirp,y1] [+ $qix1 0.17] [P qirp,y2]
hd::li $qix1 [P qir,y1] [+ $qix1 0.17] [P qirp,y2]
# Mbn/Mbp gate (QI) at 1.19, Man/Map gate (QIB) at 1.73
set xbg [expr {[P Mbn,x2] - 0.075}]
hd::pc $xbg 1.19 v v
set xag [expr {[P Man,x1] + 0.075}]
hd::pc $xag 1.73 v v
hd::li $qbx1 1.645 [+ $xag 0.085] 1.815
hd::li [expr {$xbg - 0.085}] 1.105 $qix1 1.275
# output inverter: gate at 1.16 from the QI join; Q join and pin at the right
hd::pc $xog 1.16 v v
hd::li [+ $qix1 0.17] 1.105 [+ $xog 0.085] 1.275
set qx1 [expr {$qxt - 0.085}]
hd::li [P qn,x1] [P qn,y1] [+ $qx1 0.17] [P qn,y2]
hd::li [P qp,x1] [P qp,y1] [+ $qx1 0.17] [P qp,y2]
hd::pin Q $qx1 [P qn,y1] [+ $qx1 0.17] [P qp,y2] output

# ============================================================================
# met1 lines (obstructions in the LEF)
# ============================================================================
# QI: from M6 down to 0.51, right to the core's QI contact and the latch
set xq6 [expr {[P M6,x1] + 0.135}]
hd::mcon $xq6 1.53 h
hd::m1path [list $xq6 1.53 $xq6 $M_QI [P qir,x] $M_QI]
hd::li [P qil,x1] [P qil,y1] [P qil,x2] 0.6
hd::mcon [P qil,x] $M_QI h
hd::mcon [P qir,x] $M_QI h
# DI: from the li1 strip (1.19) down to 0.85, right to M1's contact
hd::mcon $xdi 1.19 v
hd::m1 [expr {$xdi - 0.115}] 0.78 [expr {$xdi + 0.115}] 1.19
hd::m1path [list $xdi $M_DI $xm1 $M_DI $xm1 1.19]
hd::mcon $xm1 1.19 h
# DB: from the ring to M7 and M2 on 1.87
hd::mcon [expr {($rx1 + $rx2) / 2.0}] $M_DB h
set xm7 [expr {[P M7,x2] - 0.135}]
hd::mcon $xm7 $M_DB h
hd::mcon $xm2 $M_DB h
hd::m1path [list [expr {($rx1 + $rx2) / 2.0}] $M_DB $xm2 $M_DB]
# QIB: from M8 to the QIB join on 2.21
set xq8 [expr {[P M8,x1] + 0.135}]
hd::mcon $xq8 $M_QIB h
set xqb [P qibp,x]
hd::li [P qibp,x1] 2.1 [P qibp,x2] [P qibp,y2]
hd::mcon $xqb $M_QIB h
hd::m1path [list $xq8 $M_QIB $xqb $M_QIB]

# ============================================================================
# labels of inner nets (probes)
# ============================================================================
hd::tag DB locali [expr {($rx1+$rx2)/2}] 1.6
hd::tag DI locali [+ $dix1 0.085] 1.6
hd::tag X locali [P gn2,x] 0.85
hd::tag CMP locali [+ $cwx1 0.085] 1.7
hd::tag Z locali [P zn,x] 1.2
hd::tag WS locali [P gn4,x] 1.19
hd::tag P locali [P gn4,x] 0.85
hd::tag QI locali [+ $qix1 0.085] 1.6
hd::tag QIB locali [+ $qbx1 0.085] 1.3

puts "n row ends at $xend; cell width $SITES sites, [expr {$SITES * 0.46}] um"
hd::finish build {CLK_N D Q VPWR VGND VPB VNB}
