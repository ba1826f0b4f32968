source layout/hd_template.tcl

# DEVICE SIZES
# Chains and wiring follow these. Some gate contacts sit close above or
# below small devices and assume they stay narrow (n 0.42 to 0.65, p 0.42 to
# 0.64), which the build's DRC checks.
set L     0.15
set Wdn 0.42;  set Wdp 0.42      ;# D -> DB
set Wen 0.42;  set Wep 0.42      ;# DB -> DI
set Wpc 0.64                     ;# precharge pfet (CLK_N)
set Wev 0.65                     ;# evaluate nfet (CLK_N)
set Wk  0.42;  set Lk  1.0       ;# keeper pfet (Z)
set W5 0.42; set W6 0.42; set W7 0.42; set W8 0.42   ;# compare network
set Wh  0.42                     ;# CMP hold nfet (Z)
set Wi2p 0.42                    ;# delay inverter pfet
set Wi2n 0.42; set Li2n 3.0      ;# delay inverter long nfet
set W3 0.65;   set W4 0.65       ;# pulse stack, per finger (nf=2)
set W1 0.65;   set W2 0.65       ;# write pair
set Wap 0.42;  set Wan 0.42      ;# latch QIB -> QI
set Wbp 0.42;  set Wbn 0.42      ;# latch QI -> QIB
set Wop 1.0;   set Won 0.65      ;# output inverter

hd::begin deflux_hd__cgdfxtn_1

proc P {k} { return $hd::pos($k) }
proc + {args} { return [expr [join $args +]] }

# met1 line centres
set M_CMP 0.51; set M_DI 0.85; set M_QI 1.53; set M_DB 1.87; set M_QIB 2.21

# DEVICES
# The evaluate nfet heads the compare chain, so the hold nfet meets X and Z
# without crossing the clock column. The X node after the evaluate nfet is
# long enough for the CLK_N and M7 contacts side by side, and the one before
# the hold nfet keeps the M5 and hold gate contacts apart.
set x [hd::chain n 0.135 [list \
    {c DB dbn} [list g Mdn $Wdn $L] {c VGND gn1} [list g Men $Wen $L] {c DI din}]]
set x [hd::chain n [+ $x 0.27] [list \
    {c CMP cmpn} [list g Mev $Wev $L] {c X xl len 0.62} \
    [list g M7 $W7 $L] {s} [list g M8 $W8 $L] {c VGND gn2} \
    [list g M6 $W6 $L] {s} [list g M5 $W5 $L] {c X xr len 0.48} \
    [list g Mh $Wh $L] {c VGND gn3} [list g Mi2n $Wi2n $Li2n] {c Z zn}]]
set x [hd::chain n [+ $x 0.27] [list \
    {c QI qil} [list g M1 $W1 $L] {c WS ws1} [list g M4a $W4 $L] {c P p1} \
    [list g M3a $W3 $L] {c VGND gn4} [list g M3b $W3 $L] {c P p2} \
    [list g M4b $W4 $L] {c WS ws2} [list g M2 $W2 $L] {c QIB qib len 0.42} \
    [list g Mbn $Wbn $L] {c VGND gn5} [list g Man $Wan $L] {c QI qir}]]
set x [hd::chain n [+ $x 0.27] [list \
    {c VGND gn6} [list g Mon $Won $L] {c Q qn}]]
set xend $x

# Q sits on the first li1 track clear of the output gate contact, so it
# reaches all six met1 tracks
set xog [expr {[P Mon,x1] - 0.02}]
set qxt [expr {0.23 + 0.46 * ceil(($xog + 0.34 - 0.23) / 0.46 - 1e-6)}]
set SITES [expr {max([hd::sites_for $xend], int(ceil(($qxt + 0.17) / 0.46 - 1e-6)))}]
hd::frame $SITES

hd::chain p 0.135 [list \
    {c DB dbp} [list g Mdp $Wdp $L] {c VPWR vp1} [list g Mep $Wep $L] {c DI dip}]
hd::chain p [expr {[P Mev,x1] - 0.28}] [list \
    {c CMP cmpp} [list g Mpc $Wpc $L] {c VPWR vp2}]
# Delay inverter pfet and keeper over the long nfet
hd::chain p [expr {[P Mh,x1] + 0.26}] [list \
    {c Z zp} [list g Mi2p $Wi2p $L] {c VPWR vp3} [list g Mk $Wk $Lk] {c CMP cmpk}]
hd::chain p [expr {[P Mbn,x1] - 0.28}] [list \
    {c QIB qibp} [list g Mbp $Wbp $L] {c VPWR vp4} [list g Map $Wap $L] {c QI qirp}]
hd::chain p [expr {[P Mon,x1] - 0.28}] [list \
    {c VPWR vp5 full 1} [list g Mop $Wop $L] {c Q qp full 1}]

# Shared gate columns
foreach {n p} {Mdn Mdp Men Mep Mev Mpc Mbn Mbp Man Map Mon Mop} {
    hd::poly [P $n,x1] [P $n,y2] [P $n,x2] [P $p,y1]
}

# INPUT INVERTERS
# D pin
hd::pc 0.36 1.36 h v
# Carry the NPC of this contact to the cell edge, where a neighbour's NPC
# merges with it instead of needing npc.2 spacing
hd::hint NPC 0.0 0.975 0.545 1.345
hd::pin D 0.10 1.105 0.445 1.615 input
# DB ring around the D pin, through the rail contact column
set rx1 [P gn1,x1]; set rx2 [P gn1,x2]
hd::li [P dbn,x1] [P dbn,y2] [P dbn,x2] 0.935
hd::li [P dbn,x1] 0.765 $rx2 0.935
hd::li [P dbp,x1] 1.785 [P dbp,x2] [P dbp,y1]
hd::li [P dbp,x1] 1.785 $rx2 1.955
hd::li $rx1 0.765 $rx2 1.955
# DB gate
hd::pc [P Men,xc] 1.36 v v
hd::li $rx1 1.195 [P Men,xc] 1.525
# DI join
set dix1 [expr {[P Men,xc] + 0.085 + 0.17}]
hd::li $dix1 [P din,y1] [+ $dix1 0.17] [P dip,y2]
hd::li [P din,x1] [P din,y1] $dix1 [P din,y2]
hd::li [P dip,x1] [P dip,y1] $dix1 [P dip,y2]


# CLOCK AND CMP
# CMP strap from cmpn to cmpp, left of the clock column
hd::li [P cmpn,x1] [P cmpn,y1] [P cmpn,x2] [P cmpp,y2]
# CLK_N contact and pin, right of the clock column
set xck [expr {[P cmpn,x2] + 0.17}]
hd::poly [P Mev,x1] 1.055 [expr {$xck + 0.25}] 1.325
hd::rect polycont $xck 1.105 [expr {$xck + 0.17}] 1.275
hd::pin CLK_N $xck 1.025 [expr {$xck + 0.25}] 1.615 input

# COMPARE NETWORK
# X strap
hd::li [P xl,x1] [P xl,y2] [P xl,x2] 0.935
hd::li [P xr,x1] [P xr,y2] [P xr,x2] 0.935
hd::li [P xl,x1] 0.765 [P xr,x2] 0.935
# Gate contacts step down from M8 to M5, each pad over a shorter neighbour.
# The M7 pad reaches left, 0.235 clear of the precharge pfet (licon.9).
# M7 gate, DB
set g7 [expr {[P M7,x1] - 0.09}]
hd::poly [P M7,x1] [P M7,y2] [P M7,x2] 1.505
hd::poly [expr {$g7 - 0.05}] 1.505 [P M7,x2] 1.835
hd::rect polycont $g7 1.585 [expr {$g7 + 0.17}] 1.755
hd::li $g7 1.505 [expr {$g7 + 0.17}] 1.835
set xm7 [expr {$g7 + 0.085}]
# M8 gate, QIB
set g8 [expr {[P M8,x1] - 0.09}]
hd::poly [P M8,x1] [P M8,y2] [P M8,x2] 2.165
hd::poly [expr {$g8 - 0.08}] 2.165 [expr {$g8 + 0.25}] 2.435
hd::rect polycont $g8 2.215 [expr {$g8 + 0.17}] 2.385
set xq8 [expr {$g8 + 0.165}]
hd::li [expr {$g8 - 0.08}] 2.215 [expr {$g8 + 0.25}] 2.385
# M6 gate, QI
set g6 [expr {[P M6,x1] + 0.05}]
hd::poly [P M6,x1] [P M6,y2] [P M6,x2] 1.985
hd::poly [P M6,x1] 1.985 [expr {$g6 + 0.22}] 2.315
hd::rect polycont $g6 2.065 [expr {$g6 + 0.17}] 2.235
set xq6 [expr {$g6 - 0.005}]
hd::li [expr {$xq6 - 0.085}] 1.445 [expr {$g6 + 0.17}] 2.315
# M5 gate, DI
set g5 [expr {[P M5,x1] + 0.05}]
hd::poly [P M5,x1] [P M5,y2] [P M5,x2] 1.445
hd::poly [P M5,x1] 1.445 [expr {$g5 + 0.22}] 1.775
hd::rect polycont $g5 1.525 [expr {$g5 + 0.17}] 1.695
set xd5 [expr {$g5 + 0.085}]
hd::li $g5 1.105 [expr {$g5 + 0.17}] 1.775

# HOLD NFET AND DELAY INVERTER
# Hold gate, Z, joined to zp by a strap up the zp column
set gh [expr {[P Mh,x1] + 0.05}]
hd::poly [P Mh,x1] [P Mh,y2] [P Mh,x2] 1.055
hd::poly [expr {$gh - 0.08}] 1.055 [expr {$gh + 0.25}] 1.325
hd::rect polycont $gh 1.105 [expr {$gh + 0.17}] 1.275
hd::li [expr {$gh - 0.08}] 1.105 [P zp,x2] 1.275
hd::li [P zp,x1] 1.105 [P zp,x2] [P zp,y1]
# Z join
hd::li [P zp,x1] 1.615 [P zn,x2] 1.785
hd::li [P zn,x1] [P zn,y2] [P zn,x2] 1.785
# Keeper gate
set xkz [expr {[P Mk,x2] - 0.105}]
hd::poly [expr {$xkz - 0.165}] 1.565 [P Mk,x2] [P Mk,y1]
hd::pc $xkz 1.70 h h
# CMP to the long gate, through the pfet gate and a contact below the Z join
hd::poly [P Mi2p,x1] [P Mi2n,y2] [P Mi2p,x2] [P Mi2p,y1]
set xpg [expr {[P zp,x2] + 0.17}]
hd::poly [expr {$xpg - 0.08}] [P Mi2n,y2] [expr {$xpg + 0.25}] 1.08
hd::rect polycont $xpg 0.86 [expr {$xpg + 0.17}] 1.03
hd::li $xpg 0.425 [expr {$xpg + 0.17}] 1.11
set xcmp [expr {$xpg + 0.085}]
# Keeper drain, CMP, to a contact right of it and down to the long gate
set xkc [expr {[P cmpk,x2] + 0.06 + 0.235}]
hd::poly [expr {$xkc - 0.08}] 2.165 [expr {$xkc + 0.25}] 2.435
hd::poly $xkc [P Mi2n,y2] [expr {$xkc + 0.15}] 2.165
hd::rect polycont $xkc 2.215 [expr {$xkc + 0.17}] 2.385
hd::li [P cmpk,x1] 2.215 [expr {$xkc + 0.25}] 2.385

# PULSE STACK AND WRITE PAIR
# P and WS straps
hd::li [P p1,x1] [P p1,y2] [P p1,x2] 0.935
hd::li [P p2,x1] [P p2,y2] [P p2,x2] 0.935
hd::li [P p1,x1] 0.765 [P p2,x2] 0.935
hd::li [P ws1,x1] [P ws1,y2] [P ws1,x2] 1.275
hd::li [P ws2,x1] [P ws2,y2] [P ws2,x2] 1.275
hd::li [P ws1,x1] 1.105 [P ws2,x2] 1.275
# M4 gates, Z
foreach g {M4a M4b} {
    hd::poly [P $g,x1] [P $g,y2] [P $g,x2] 1.4
    hd::pc [P $g,xc] 1.53 v h
}
hd::li [P zn,x1] 1.445 [expr {[P M4b,xc] + 0.085}] 1.615
# M3 gates, CMP
# A poly bar above the Z wiring joins them to the long gate's right end.
hd::poly [P M3a,x1] [P M3a,y2] [P M3a,x2] 2.055
hd::poly [P M3b,x1] [P M3b,y2] [P M3b,x2] 2.055
set xr [expr {[P Mi2n,x2] - 0.15}]
hd::poly $xr [P Mi2n,y2] [P Mi2n,x2] 2.055
hd::poly $xr 1.905 [P M3b,x2] 2.055
# M1 gate, DI
set xm1 [expr {[P ws1,x1] - 0.17 - 0.165}]
hd::poly [P M1,x1] [P M1,y2] [P M1,x2] 1.325
hd::pc $xm1 1.19 h h
# M2 gate, DB
hd::poly [P M2,x1] [P M2,y2] [P M2,x2] 2.375
set xm2 [expr {[P M2,x1] - 0.035}]
hd::pc $xm2 2.21 v v
hd::li [expr {$xm2 - 0.085}] 1.785 [expr {$xm2 + 0.085}] 2.21


# LATCH AND OUTPUT
# QIB and QI joins
set qbx1 [expr {$xm2 + 0.085 + 0.17}]
hd::li $qbx1 [P qib,y1] [+ $qbx1 0.17] [P qibp,y2]
hd::li $qbx1 [P qib,y1] [P qib,x2] [P qib,y2]
hd::li $qbx1 [P qibp,y1] [P qibp,x2] [P qibp,y2]
set qix1 [expr {[P Man,x2] + 0.18}]
hd::li [P qir,x1] [P qir,y1] [+ $qix1 0.17] [P qir,y2]
hd::li [P qirp,x1] [P qirp,y1] [+ $qix1 0.17] [P qirp,y2]
hd::li $qix1 [P qir,y1] [+ $qix1 0.17] [P qirp,y2]
# Latch gates
set xbg [expr {[P Mbn,x2] - 0.075}]
hd::pc $xbg 1.19 v v
set xag [expr {[P Man,x1] + 0.075}]
hd::pc $xag 1.73 v v
hd::li $qbx1 1.645 [+ $xag 0.085] 1.815
hd::li [expr {$xbg - 0.085}] 1.105 $qix1 1.275
# Output inverter and Q pin
# A flat li1 pad on the output gate leaves room for a third source contact
# on the output pfet, which cuts the supply resistance to its source.
hd::pc $xog 1.16 v h
hd::li [+ $qix1 0.17] 1.105 [+ $xog 0.085] 1.275
set qx1 [expr {$qxt - 0.085}]
hd::li [P qn,x1] [P qn,y1] [+ $qx1 0.17] [P qn,y2]
hd::li [P qp,x1] [P qp,y1] [+ $qx1 0.17] [P qp,y2]
hd::pin Q $qx1 [P qn,y1] [+ $qx1 0.17] [P qp,y2] output

# MET1 LINES
# CMP
hd::mcon [P cmpn,x] $M_CMP h
hd::mcon $xcmp $M_CMP h
hd::m1path [list [P cmpn,x] $M_CMP $xcmp $M_CMP]
# DI, bridged on li1 where QI drops to its lower line
set xdl [expr {$dix1 + 0.085}]
set xba [expr {$xcmp + 0.7}]; set xqd [expr {$xba + 0.4}]; set xbb [expr {$xba + 0.8}]
hd::mcon $xdl $M_DI h
hd::mcon $xd5 1.19 h
hd::mcon $xba $M_DI h
hd::mcon $xbb $M_DI h
hd::li $xba 0.765 $xbb 0.935
hd::m1path [list $xdl $M_DI $xba $M_DI]
hd::m1path [list $xd5 $M_DI $xd5 1.19]
hd::m1path [list $xbb $M_DI $xm1 $M_DI $xm1 1.19]
hd::mcon $xm1 1.19 h
# QI
hd::mcon $xq6 $M_QI h
hd::m1path [list $xq6 $M_QI $xqd $M_QI $xqd 0.51 [P qir,x] 0.51]
hd::li [P qil,x1] [P qil,y1] [P qil,x2] 0.6
hd::mcon [P qil,x] 0.51 h
hd::mcon [P qir,x] 0.51 h
# DB
hd::mcon [expr {($rx1 + $rx2) / 2.0}] $M_DB h
hd::mcon $xm7 $M_DB h
hd::mcon $xm2 $M_DB h
hd::m1path [list [expr {($rx1 + $rx2) / 2.0}] $M_DB $xm2 $M_DB]
# QIB
hd::mcon $xq8 $M_QIB h
set xqb [P qibp,x]
hd::li [P qibp,x1] 2.1 [P qibp,x2] [P qibp,y2]
hd::mcon $xqb $M_QIB h
hd::m1path [list $xq8 $M_QIB $xqb $M_QIB]

# INNER NET LABELS
hd::tag DB locali [expr {($rx1+$rx2)/2}] 1.6
hd::tag DI locali [+ $dix1 0.085] 1.6
hd::tag X locali [P gn2,x] 0.85
hd::tag CMP locali [P cmpn,x] 1.7
hd::tag Z locali [P zn,x] 1.2
hd::tag WS locali [P gn4,x] 1.19
hd::tag P locali [P gn4,x] 0.85
hd::tag QI locali [+ $qix1 0.085] 1.6
hd::tag QIB locali [+ $qbx1 0.085] 1.3

puts "n row ends at $xend; cell width $SITES sites, [expr {$SITES * 0.46}] um"
hd::finish build {CLK_N D Q VPWR VGND VPB VNB}
