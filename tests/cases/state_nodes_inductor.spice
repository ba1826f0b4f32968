* a cell with an element the state reader does not know
.subckt twin A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
L0 Y out 1n
.ends
