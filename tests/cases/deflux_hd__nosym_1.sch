v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 70 {lab=Y}
N 20 70 20 110 {lab=Y}
N 20 70 80 70 {lab=Y}
N -20 0 -40 0 {lab=A}
N -40 0 -40 140 {lab=A}
N -40 140 -20 140 {lab=A}
N 20 -30 20 -50 {lab=VPWR}
N 20 170 20 190 {lab=VGND}
N 20 0 80 0 {lab=VPB}
N 20 140 80 140 {lab=VNB}
C {ipin.sym} -40 70 0 0 {name=p1 lab=A}
C {opin.sym} 80 70 0 0 {name=p2 lab=Y}
C {iopin.sym} -160 -40 0 0 {name=p3 lab=VPWR}
C {iopin.sym} -160 0 0 0 {name=p4 lab=VGND}
C {iopin.sym} -160 40 0 0 {name=p5 lab=VPB}
C {iopin.sym} -160 80 0 0 {name=p6 lab=VNB}
C {lab_pin.sym} 20 -50 0 1 {name=p7 lab=VPWR}
C {lab_pin.sym} 20 190 0 1 {name=p8 lab=VGND}
C {lab_pin.sym} 80 0 0 1 {name=p9 lab=VPB}
C {lab_pin.sym} 80 140 0 1 {name=p10 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
