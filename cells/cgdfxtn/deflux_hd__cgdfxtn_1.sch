v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -560 -120 0 0 0.4 0.4 {}
T {DATA INVERTER} -80 -120 0 0 0.4 0.4 {}
T {DATA BUFFER} 240 -120 0 0 0.4 0.4 {}
T {PRECHARGE, KEEPER, EVALUATE, COMPARE AND HOLD} 680 -120 0 0 0.4 0.4 {}
T {DELAY INVERTER I2} 1280 -120 0 0 0.4 0.4 {}
T {WRITE AND PULSE STACK} 1640 -120 0 0 0.4 0.4 {}
T {LATCH A} 2240 -120 0 0 0.4 0.4 {}
T {LATCH B} 2600 -120 0 0 0.4 0.4 {}
T {OUTPUT} 2960 -120 0 0 0.4 0.4 {}
N 20 -30 20 -50 {lab=VPWR}
N 20 0 80 0 {lab=VPB}
N 20 170 20 190 {lab=VGND}
N 20 140 80 140 {lab=VNB}
N 20 30 20 70 {lab=DB}
N 20 70 20 110 {lab=DB}
N 20 70 80 70 {lab=DB}
N -20 0 -40 0 {lab=D}
N -40 0 -40 70 {lab=D}
N -40 70 -40 140 {lab=D}
N -40 140 -20 140 {lab=D}
N -40 70 -80 70 {lab=D}
N 340 -30 340 -50 {lab=VPWR}
N 340 0 400 0 {lab=VPB}
N 340 170 340 190 {lab=VGND}
N 340 140 400 140 {lab=VNB}
N 340 30 340 70 {lab=DI}
N 340 70 340 110 {lab=DI}
N 340 70 400 70 {lab=DI}
N 300 0 280 0 {lab=DB}
N 280 0 280 70 {lab=DB}
N 280 70 280 140 {lab=DB}
N 280 140 300 140 {lab=DB}
N 280 70 240 70 {lab=DB}
N 780 -30 780 -50 {lab=VPWR}
N 740 0 720 0 {lab=CLK_N}
N 780 0 840 0 {lab=VPB}
N 1020 -30 1020 -50 {lab=VPWR}
N 980 0 960 0 {lab=Z}
N 1020 0 1080 0 {lab=VPB}
N 780 30 780 70 {lab=CMP}
N 1020 30 1020 70 {lab=CMP}
N 780 70 1020 70 {lab=CMP}
N 780 70 780 110 {lab=CMP}
N 1020 70 1080 70 {lab=CMP}
N 740 140 720 140 {lab=CLK_N}
N 780 140 840 140 {lab=VNB}
N 780 170 780 210 {lab=X}
N 780 210 780 250 {lab=X}
N 780 210 1020 210 {lab=X}
N 1020 210 1020 250 {lab=X}
N 1020 210 1080 210 {lab=X}
N 740 280 720 280 {lab=DI}
N 780 280 840 280 {lab=VNB}
N 780 310 780 350 {lab=CA}
N 780 350 780 390 {lab=CA}
N 780 350 840 350 {lab=CA}
N 780 450 780 470 {lab=VGND}
N 740 420 720 420 {lab=QI}
N 780 420 840 420 {lab=VNB}
N 980 280 960 280 {lab=DB}
N 1020 280 1080 280 {lab=VNB}
N 1020 310 1020 350 {lab=CB}
N 1020 350 1020 390 {lab=CB}
N 1020 350 1080 350 {lab=CB}
N 1020 450 1020 470 {lab=VGND}
N 1020 530 1020 550 {lab=X}
N 980 580 960 580 {lab=Z}
N 1020 580 1080 580 {lab=VNB}
N 1020 610 1020 630 {lab=VGND}
N 980 420 960 420 {lab=QIB}
N 1020 420 1080 420 {lab=VNB}
N 1380 90 1380 110 {lab=VPWR}
N 1380 140 1440 140 {lab=VPB}
N 1380 170 1380 210 {lab=Z}
N 1380 210 1380 250 {lab=Z}
N 1380 210 1440 210 {lab=Z}
N 1380 310 1380 330 {lab=VGND}
N 1380 280 1440 280 {lab=VNB}
N 1320 140 1340 140 {lab=CMP}
N 1320 140 1320 280 {lab=CMP}
N 1320 280 1340 280 {lab=CMP}
N 1320 140 1280 140 {lab=CMP}
N 1740 -30 1740 -50 {lab=QI}
N 1700 0 1680 0 {lab=DI}
N 1740 0 1800 0 {lab=VNB}
N 1980 -30 1980 -50 {lab=QIB}
N 1940 0 1920 0 {lab=DB}
N 1980 0 2040 0 {lab=VNB}
N 1740 30 1740 70 {lab=WS}
N 1980 30 1980 70 {lab=WS}
N 1740 70 1980 70 {lab=WS}
N 1740 70 1740 110 {lab=WS}
N 1980 70 2040 70 {lab=WS}
N 1700 140 1680 140 {lab=CMP}
N 1740 140 1800 140 {lab=VNB}
N 1740 170 1740 210 {lab=P}
N 1740 210 1740 250 {lab=P}
N 1740 210 1800 210 {lab=P}
N 1740 310 1740 330 {lab=VGND}
N 1700 280 1680 280 {lab=Z}
N 1740 280 1800 280 {lab=VNB}
N 2340 -30 2340 -50 {lab=VPWR}
N 2340 0 2400 0 {lab=VPB}
N 2340 170 2340 190 {lab=VGND}
N 2340 140 2400 140 {lab=VNB}
N 2340 30 2340 70 {lab=QI}
N 2340 70 2340 110 {lab=QI}
N 2340 70 2400 70 {lab=QI}
N 2300 0 2280 0 {lab=QIB}
N 2280 0 2280 70 {lab=QIB}
N 2280 70 2280 140 {lab=QIB}
N 2280 140 2300 140 {lab=QIB}
N 2280 70 2240 70 {lab=QIB}
N 2700 -30 2700 -50 {lab=VPWR}
N 2700 0 2760 0 {lab=VPB}
N 2700 170 2700 190 {lab=VGND}
N 2700 140 2760 140 {lab=VNB}
N 2700 30 2700 70 {lab=QIB}
N 2700 70 2700 110 {lab=QIB}
N 2700 70 2760 70 {lab=QIB}
N 2660 0 2640 0 {lab=QI}
N 2640 0 2640 70 {lab=QI}
N 2640 70 2640 140 {lab=QI}
N 2640 140 2660 140 {lab=QI}
N 2640 70 2600 70 {lab=QI}
N 3060 -30 3060 -50 {lab=VPWR}
N 3060 0 3120 0 {lab=VPB}
N 3060 170 3060 190 {lab=VGND}
N 3060 140 3120 140 {lab=VNB}
N 3060 30 3060 70 {lab=Q}
N 3060 70 3060 110 {lab=Q}
N 3060 70 3120 70 {lab=Q}
N 3020 0 3000 0 {lab=QI}
N 3000 0 3000 70 {lab=QI}
N 3000 70 3000 140 {lab=QI}
N 3000 140 3020 140 {lab=QI}
N 3000 70 2960 70 {lab=QI}
C {ipin.sym} -420 0 0 0 {name=p0 lab=CLK_N}
C {ipin.sym} -420 40 0 0 {name=p1 lab=D}
C {opin.sym} -480 80 0 0 {name=p2 lab=Q}
C {iopin.sym} -480 120 0 0 {name=p3 lab=VPWR}
C {iopin.sym} -480 160 0 0 {name=p4 lab=VGND}
C {iopin.sym} -480 200 0 0 {name=p5 lab=VPB}
C {iopin.sym} -480 240 0 0 {name=p6 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPDB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=p8 lab=VPWR}
C {lab_pin.sym} 80 0 0 1 {name=p9 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MNDB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=p11 lab=VGND}
C {lab_pin.sym} 80 140 0 1 {name=p12 lab=VNB}
C {lab_pin.sym} 80 70 0 1 {name=p13 lab=DB}
C {lab_pin.sym} -80 70 0 0 {name=p14 lab=D}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 0 0 0 {name=MPDI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 340 -50 0 1 {name=p16 lab=VPWR}
C {lab_pin.sym} 400 0 0 1 {name=p17 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=MNDI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 190 0 1 {name=p19 lab=VGND}
C {lab_pin.sym} 400 140 0 1 {name=p20 lab=VNB}
C {lab_pin.sym} 400 70 0 1 {name=p21 lab=DI}
C {lab_pin.sym} 240 70 0 0 {name=p22 lab=DB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 0 0 0 {name=MPPRE
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 780 -50 0 1 {name=p24 lab=VPWR}
C {lab_pin.sym} 720 0 0 0 {name=p25 lab=CLK_N}
C {lab_pin.sym} 840 0 0 1 {name=p26 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MPKEEP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -50 0 1 {name=p28 lab=VPWR}
C {lab_pin.sym} 960 0 0 0 {name=p29 lab=Z}
C {lab_pin.sym} 1080 0 0 1 {name=p30 lab=VPB}
C {lab_pin.sym} 1080 70 0 1 {name=p31 lab=CMP}
C {sky130_fd_pr/nfet_01v8.sym} 760 140 0 0 {name=MNEVAL
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 140 0 0 {name=p33 lab=CLK_N}
C {lab_pin.sym} 840 140 0 1 {name=p34 lab=VNB}
C {lab_pin.sym} 1080 210 0 1 {name=p35 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 280 0 0 {name=MN5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 280 0 0 {name=p37 lab=DI}
C {lab_pin.sym} 840 280 0 1 {name=p38 lab=VNB}
C {lab_pin.sym} 840 350 0 1 {name=p39 lab=CA}
C {sky130_fd_pr/nfet_01v8.sym} 760 420 0 0 {name=MN6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 470 0 1 {name=p41 lab=VGND}
C {lab_pin.sym} 720 420 0 0 {name=p42 lab=QI}
C {lab_pin.sym} 840 420 0 1 {name=p43 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=MN7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 280 0 0 {name=p45 lab=DB}
C {lab_pin.sym} 1080 280 0 1 {name=p46 lab=VNB}
C {lab_pin.sym} 1080 350 0 1 {name=p47 lab=CB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MN8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 470 0 1 {name=p49 lab=VGND}
C {lab_pin.sym} 960 420 0 0 {name=p50 lab=QIB}
C {lab_pin.sym} 1080 420 0 1 {name=p51 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 580 0 0 {name=MNHOLD
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 530 0 1 {name=p104 lab=X}
C {lab_pin.sym} 960 580 0 0 {name=p105 lab=Z}
C {lab_pin.sym} 1080 580 0 1 {name=p106 lab=VNB}
C {lab_pin.sym} 1020 630 0 1 {name=p107 lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 140 0 0 {name=MPZ
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1380 90 0 1 {name=p53 lab=VPWR}
C {lab_pin.sym} 1440 140 0 1 {name=p57 lab=VPB}
C {lab_pin.sym} 1440 210 0 1 {name=p58 lab=Z}
C {sky130_fd_pr/nfet_01v8.sym} 1360 280 0 0 {name=MNZ
W=0.42
L=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 330 0 1 {name=p60 lab=VGND}
C {lab_pin.sym} 1440 280 0 1 {name=p61 lab=VNB}
C {lab_pin.sym} 1280 140 0 0 {name=p62 lab=CMP}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=MN1
W=0.73
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1740 -50 0 1 {name=p64 lab=QI}
C {lab_pin.sym} 1680 0 0 0 {name=p65 lab=DI}
C {lab_pin.sym} 1800 0 0 1 {name=p66 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=MN2
W=0.73
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 -50 0 1 {name=p68 lab=QIB}
C {lab_pin.sym} 1920 0 0 0 {name=p69 lab=DB}
C {lab_pin.sym} 2040 0 0 1 {name=p70 lab=VNB}
C {lab_pin.sym} 2040 70 0 1 {name=p71 lab=WS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 140 0 0 {name=MN3
W=1.46
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 140 0 0 {name=p73 lab=CMP}
C {lab_pin.sym} 1800 140 0 1 {name=p74 lab=VNB}
C {lab_pin.sym} 1800 210 0 1 {name=p75 lab=P}
C {sky130_fd_pr/nfet_01v8.sym} 1720 280 0 0 {name=MN4
W=1.46
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1740 330 0 1 {name=p77 lab=VGND}
C {lab_pin.sym} 1680 280 0 0 {name=p78 lab=Z}
C {lab_pin.sym} 1800 280 0 1 {name=p79 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2320 0 0 0 {name=MPQI
W=0.48
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2340 -50 0 1 {name=p81 lab=VPWR}
C {lab_pin.sym} 2400 0 0 1 {name=p82 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2320 140 0 0 {name=MNQI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2340 190 0 1 {name=p84 lab=VGND}
C {lab_pin.sym} 2400 140 0 1 {name=p85 lab=VNB}
C {lab_pin.sym} 2400 70 0 1 {name=p86 lab=QI}
C {lab_pin.sym} 2240 70 0 0 {name=p87 lab=QIB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2680 0 0 0 {name=MPQIB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2700 -50 0 1 {name=p89 lab=VPWR}
C {lab_pin.sym} 2760 0 0 1 {name=p90 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2680 140 0 0 {name=MNQIB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2700 190 0 1 {name=p92 lab=VGND}
C {lab_pin.sym} 2760 140 0 1 {name=p93 lab=VNB}
C {lab_pin.sym} 2760 70 0 1 {name=p94 lab=QIB}
C {lab_pin.sym} 2600 70 0 0 {name=p95 lab=QI}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3040 0 0 0 {name=MPQ
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 3060 -50 0 1 {name=p97 lab=VPWR}
C {lab_pin.sym} 3120 0 0 1 {name=p98 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3040 140 0 0 {name=MNQ
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3060 190 0 1 {name=p100 lab=VGND}
C {lab_pin.sym} 3120 140 0 1 {name=p101 lab=VNB}
C {lab_pin.sym} 3120 70 0 1 {name=p102 lab=Q}
C {lab_pin.sym} 2960 70 0 0 {name=p103 lab=QI}
