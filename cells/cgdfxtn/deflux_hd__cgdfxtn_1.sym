v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -90 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 -80 -30 -70 -20 {}
L 4 -70 -20 -80 -10 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLK_N dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=D dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
A 4 -85 -20 5 0 360 {}
T {CLK_N} -65 -26 0 0 0.2 0.2 {}
T {D} -75 14 0 0 0.2 0.2 {}
T {Q} 75 -6 0 1 0.2 0.2 {}
T {VPWR} -24 -56 0 1 0.15 0.15 {}
T {VPB} 24 -56 0 0 0.15 0.15 {}
T {VGND} -24 46 0 1 0.15 0.15 {}
T {VNB} 24 46 0 0 0.15 0.15 {}
T {@symname} 0 86 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -96 0 0 0.2 0.2 {}
