* two inverters with wiring pieces
.subckt twin A Y VPWR VGND
X0 Y__p1 mid VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 Y__p1 mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 mid A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 mid A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 Y Y__p1 12.5
C0 mid 0 1.2e-16
.ends
.subckt flop CLK D Q VPWR VGND
X0 Q inner VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 inner D CLK VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
