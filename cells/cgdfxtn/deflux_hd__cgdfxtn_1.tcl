source layout/hd_template.tcl

# DEVICE SIZES
set L     0.15
set Wdn 0.42;  set Wdp 0.42      ;# D -> DB
set Wen 0.42;  set Wep 0.42      ;# DB -> DI
set Wpc 1.0                      ;# precharge pfet (CLK_N)
set Wev 0.65                     ;# evaluate nfet (CLK_N)
set Wk  0.42;  set Lk  1.0       ;# keeper pfet (Z)
set Wc  0.42                     ;# compare network N5 to N8
set Wh  0.42                     ;# X hold nfet (Z)
set Wi2p 0.42                    ;# delay inverter pfet
set Wi2n 0.42; set Li2n 2.5      ;# delay inverter long nfet
set W3 0.73;   set W4 0.73       ;# pulse stack, per finger (nf=2)
set W1 0.73;   set W2 0.73       ;# write pair
set Wl 0.42                      ;# latch nfets and QIB pull-up
set Wlq 0.48                     ;# QI pull-up, which sets the Q fall
set Wop 1.0;   set Won 0.65      ;# output inverter

hd::begin deflux_hd__cgdfxtn_1

proc P {k} { return $hd::pos($k) }
proc + {args} { return [expr [join $args +]] }
proc - {a b} { return [expr {$a - $b}] }

# Channel tracks for li1, and the two met1 tracks that inner nets use
set T1 0.85; set T2 1.19; set T3 1.53; set T4 1.87; set T5 2.30
set MX 0.51; set MW 0.85; set MD 1.53

# li1 strip along a track from xa to xb
proc track {y xa xb} {
    hd::li [expr {min($xa,$xb)}] [expr {$y - 0.085}] [expr {max($xa,$xb)}] [expr {$y + 0.085}]
}

# Vertical li1 strip of width 0.17 centred on x
proc riser {x ya yb} {
    hd::li [expr {$x - 0.085}] [expr {min($ya,$yb)}] [expr {$x + 0.085}] [expr {max($ya,$yb)}]
}

# Gate contact centred at (x, y), its li1 pad along x (h) or y (v). The
# poly pad is widened to reach the gate between g1 and g2.
proc gate {x y g1 g2 {ldir h}} {
    hd::pc $x $y v $ldir
    hd::poly [expr {min($x - 0.135, $g1)}] [expr {$y - 0.165}] [expr {max($x + 0.135, $g2)}] [expr {$y + 0.165}]
}

# Run a gate's poly up from its n diffusion to y
proc stem {name y} {
    hd::poly [P $name,x1] [P $name,y2] [P $name,x2] $y
}

# DEVICES
# Pulse generator and stack: CMP at the left edge, the shared X node, the
# two stack finger pairs around WS, then the long delay gate with Z at its end.
set x [hd::chain n 0.135 [list \
    {c CMP cmpn} [list g Mev $Wev $L] {c X xb len 0.40} [list g Mh $Wh $L] {c VGND g1} \
    [list g M4a $W4 $L] {c P p1} [list g M3a $W3 $L] {c WS ws0} [list g M3b $W3 $L] {c P p2} \
    [list g M4b $W4 $L] {c VGND g2} [list g Mi2n $Wi2n $Li2n] {c Z zn}]]
set xdinv [+ $x 0.27]
# The D pin sits on the site track over the DB contact, so the DB gate
# column is pushed right until its contacts clear the pin.
set xdp [expr {0.23 + 0.46 * round(($xdinv + 0.145 - 0.23) / 0.46)}]
set g3len 0.40
set x [hd::chain n $xdinv [list \
    {c DB dbn} [list g Mdn $Wdn $L] [list c VGND g3 len $g3len] [list g Men $Wen $L] {c DI din}]]
set xcmpr [+ $x 0.27]
set x [hd::chain n $xcmpr [list \
    {c VGND g4} [list g M6 $Wc $L] {s} [list g M5 $Wc $L] {c X xc} \
    [list g M7 $Wc $L] {s 0.27} [list g M8 $Wc $L] {c VGND g5}]]
set xlatch [+ $x 0.27]
set x [hd::chain n $xlatch [list \
    {c WS ws1} [list g M2 $W2 $L] {c QIB qibl} [list g Mbn $Wl $L] {c VGND g6 len 0.40} \
    [list g Man $Wl $L] {c QI qir} [list g M1 $W1 $L] {c WS ws2}]]
set xout [+ $x 0.27]
set x [hd::chain n $xout [list {c VGND g7} [list g Mon $Won $L] {c Q qn}]]
set xend $x
puts "n row ends at $xend"

set SITES [hd::sites_for $xend]
hd::frame $SITES

hd::chain p 0.135 [list {c CMP cmpp} [list g Mpc $Wpc $L] {c VPWR vp1}]
set xk [expr {[P zn,x1] - 0.05 - $L - 0.27 - $Lk - 0.28}]
hd::chain p $xk [list {c CMP cmpk} [list g Mk $Wk $Lk] {c VPWR vp2} [list g Mi2p $Wi2p $L] {c Z zp}]
hd::chain p $xdinv [list {c DB dbp} [list g Mdp $Wdp $L] [list c VPWR vp3 len $g3len] [list g Mep $Wep $L] {c DI dip}]
hd::chain p [- [P Mbn,x1] 0.28] [list \
    {c QIB qibp} [list g Mbp $Wl $L] {c VPWR vp4 len 0.40} [list g Map $Wlq $L] {c QI qip}]
hd::chain p [- [P Mon,x1] 0.28] [list {c VPWR vp5 full 1} [list g Mop $Wop $L] {c Q qp full 1}]

# Shared gate columns
foreach {n p} {Mev Mpc Mdn Mdp Men Mep Mbn Mbp Man Map Mon Mop} {
    hd::poly [P $n,x1] [P $n,y2] [P $n,x2] [P $p,y1]
}

# PRECHARGE, CLOCK AND X
riser [P cmpn,x] [P cmpn,y1] [P cmpp,y2]
track $T4 [P cmpn,x1] [P cmpn,x2]
# The clock contact sits in the narrow window between the evaluate and
# precharge diffusions, offset right of the CMP strip.
set yck [expr {[P Mpc,y1] - 0.235 - 0.085}]
set xck [+ [P Mev,x2] 0.055]
gate $xck $yck [P Mev,x1] [P Mev,x2] v
set xckp 0.69
hd::pin CLK_N [- $xckp 0.085] [- $yck 0.165] [+ $xckp 0.085] 1.615 input
hd::li [- $xck 0.085] [- $yck 0.165] [+ $xckp 0.085] [+ $yck 0.165]
hd::mcon [P xb,x] $MX h

# STACK
# The hold nfet and the first Z finger share one contact on a poly bar over
# their rail node. The CMP fingers share another over WS.
stem Mh [+ $T3 0.165]
stem M4a [+ $T3 0.165]
hd::poly [P Mh,x1] [- $T3 0.165] [P M4a,x2] [+ $T3 0.165]
gate [P g1,x] $T3 [P g1,x] [P g1,x]
stem M3a [+ $T4 0.165]
stem M3b [+ $T4 0.165]
hd::poly [P M3a,x1] [- $T4 0.165] [P M3b,x2] [+ $T4 0.165]
gate [P ws0,x] $T4 [P ws0,x] [P ws0,x]
stem M4b [+ $T3 0.165]
gate [P M4b,xc] $T3 [P M4b,x1] [P M4b,x2]
# P link at T2, WS up to its met1 line
riser [P p1,x] [P p1,y1] [+ $T2 0.085]
riser [P p2,x] [P p2,y1] [+ $T2 0.085]
track $T2 [P p1,x1] [P p2,x2]
riser [P ws0,x] [P ws0,y1] [+ $MW 0.085]
hd::mcon [P ws0,x] $MW h

# DELAY INVERTER AND KEEPER
# CMP reaches the long gate through a riser at its left end, and the
# delay pfet's gate joins the long gate directly.
set xr [+ [P Mi2n,x1] 0.085]
hd::poly [P Mi2n,x1] [P Mi2n,y2] [+ [P Mi2n,x1] 0.27] [- $T4 0.085]
gate $xr $T4 [P Mi2n,x1] [+ [P Mi2n,x1] 0.27]
hd::poly [P Mi2p,x1] [P Mi2n,y2] [P Mi2p,x2] [P Mi2p,y1]
riser [P cmpk,x] $T4 [P cmpk,y2]
set xkg [expr {([P Mk,x1] + [P Mk,x2]) / 2.0}]
hd::poly [- $xkg 0.135] [- $T3 0.165] [+ $xkg 0.135] [P Mk,y1]
gate $xkg $T3 [- $xkg 0.135] [+ $xkg 0.135]
riser [P zn,x] [P zn,y1] [P zp,y2]
track $T3 [- [P g1,x] 0.165] [P zn,x2]
track $T4 [P cmpn,x1] [P cmpk,x2]

# DATA INVERTERS
# DB joins its n and p drains through the DB gate column, at T1 and T4, so
# the D pin can sit between them on the DB node's own track.
set xdb [- [P Men,x1] 0.055]
set ydbl [expr {[P Men,y2] + 0.19 + 0.085}]
set ydbh [expr {[P Mep,y1] - 0.235 - 0.085}]
gate $xdb $ydbl $xdb [P Men,x2] v
gate $xdb $ydbh $xdb [P Men,x2] v
riser [P dbn,x] [P dbn,y1] [+ $T1 0.085]
riser [P dbp,x] [- $T4 0.085] [P dbp,y2]
track $T1 [P dbn,x1] [+ $xdb 0.085]
track $T4 [P dbp,x1] [+ $xdb 0.085]
set yd [expr {($T2 + $T3) / 2.0}]
gate $xdp $yd $xdp [P Mdn,x2] v
hd::pin D [- $xdp 0.085] [- $T2 0.085] [+ $xdp 0.085] [+ $T3 0.085] input
riser [P din,x] [P din,y1] [P dip,y2]

# DB BRIDGE
# The DB column continues under the DI strip as poly to a contact in the gap.
set xbr [expr {[P din,x2] + 0.17 + 0.085}]
hd::poly [P Men,x1] [- $ydbl 0.075] $xbr [+ $ydbl 0.075]
gate $xbr $ydbl $xbr $xbr v

# COMPARE NETWORK
stem M6 [+ $T4 0.165]
gate [- [P M6,x2] 0.135] $T4 [P M6,x1] [P M6,x2]
stem M5 [+ $T3 0.165]
gate [+ [P M5,x1] 0.135] $T3 [P M5,x1] [P M5,x2]
set ym7 [expr {[P M7,y2] + 0.19 + 0.085}]
gate [P M7,xc] $ym7 [P M7,x1] [P M7,x2]
stem M8 [+ $T5 0.165]
gate [P M8,xc] $T5 [P M8,x1] [P M8,x2]
hd::mcon [P xc,x] $MX h

# WRITE PAIR AND LATCH
set ym2 [expr {[P M2,y2] + 0.19 + 0.085}]
set xm2 [- [P M2,x1] 0.055]
gate $xm2 $ym2 [P M2,x1] [P M2,x2] v
hd::li [- $xm2 0.085] [- $T1 0.085] [+ $xm2 0.085] $ym2
riser [P qibl,x] [P qibl,y1] [P qibp,y2]
riser [P qir,x] [P qir,y1] [P qip,y2]
# Cross-coupling: QI at T2 onto the QI column, QIB at T4 onto the QIB column
set xqi [+ [P Mbn,x2] 0.055]
gate $xqi [- $T2 0.09] [P Mbn,x1] [P Mbn,x2] v
set xqib [- [P Man,x1] 0.055]
set yqib [expr {[P Map,y1] - 0.235 - 0.085}]
gate $xqib $yqib [P Man,x1] [P Man,x2] v
track $T2 $xqi [P qir,x2]
track $T4 [P qibl,x1] [+ $xqib 0.085]
# QI bridge from the QI column over the write nfet to the compare network
set ybq [expr {$ym2 + 0.165 + 0.21 + 0.165}]
set xbq [- [P M2,x1] 0.2]
hd::poly $xbq [- $ybq 0.075] [P Mbn,x2] [+ $ybq 0.075]
gate $xbq $ybq $xbq $xbq
riser $xbq $ybq [+ $T4 0.085]
# M1 gate, DI, lands from the met1 hop
set xm1 [+ [P M1,x2] 0.14]
stem M1 [+ $T3 0.165]
gate $xm1 $T3 [P M1,x1] [P M1,x2]
hd::mcon $xm1 $MD h
foreach node {ws1 ws2} { hd::mcon [P $node,x] $MX h }

# OUTPUT
set yq [expr {[P Mop,y1] - 0.235 - 0.085}]
set xq [- [P Mon,x1] 0.135]
gate $xq $yq $xq [P Mon,x2]
track $T2 [P qir,x1] [+ $xq 0.165]
set qxt [expr {0.23 + 0.46 * ceil(([P qn,x1] + 0.085 - 0.23) / 0.46 - 1e-6)}]
riser [P qn,x] [P qn,y1] [P qp,y2]
hd::pin Q [expr {min([P qn,x1], $qxt - 0.085)}] [P qn,y1] [expr {max([P qn,x2], $qxt + 0.085)}] [P qp,y2] output

# LONG NETS
# DB runs at T1 from its bridge to its compare nfet and the write nfet. DI runs at T3 and climbs to met1 over the latch. QI and QIB
# run back to the compare network at T4 and T5.
track $T1 [- $xbr 0.085] $xm2
track $T3 [P din,x1] [+ [P M8,x2] 0.15]
track $T4 [- [P M6,x2] 0.3] $xbq
track $T5 [P M8,xc] [P qibl,x2]
set xdh [+ [P M8,x2] 0.15]
hd::mcon $xdh $MD h
hd::m1path [list $xdh $MD $xm1 $MD]

# met1: X from the pulse generator to the compare network, and WS from the
# stack to both write nfets. WS steps down to the X track once X has ended.
hd::m1path [list [P xb,x] $MX [P xc,x] $MX]
set xj [+ [P xc,x] 0.36]
hd::m1path [list [P ws0,x] $MW $xj $MW $xj $MX [P ws2,x] $MX]

# INNER NET LABELS
hd::tag CMP locali [P cmpn,x] 1.0
hd::tag X locali [P xb,x] 0.4
hd::tag Z locali [P zn,x] 1.0
hd::tag P locali [P p1,x] 0.4
hd::tag WS locali [P ws0,x] 0.4
hd::tag DB locali [P dbn,x] 0.4
hd::tag DI locali [P din,x] 1.0
hd::tag QI locali [P qir,x] 1.0
hd::tag QIB locali [P qibl,x] 1.0

puts "cell width $SITES sites, [expr {$SITES * 0.46}] um"
hd::finish build {CLK_N D Q VPWR VGND VPB VNB}
