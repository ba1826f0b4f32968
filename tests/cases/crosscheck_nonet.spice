* deflux_hd__cgdfxtn_1 whose clock port connects to nothing
.subckt deflux_hd__cgdfxtn_1 CLK_N D Q VPWR VGND VPB VNB
X0 x__label1xt0 CLK__label9xt0 cmp__label0xt1 VNB__label15xt0 sky130_fd_pr__nfet_01v8 ad=0.11275 pd=1.05 as=0.182 ps=1.86 w=0.65 l=0.15
Rw0 CLK CLK__label9xt0 164.779
.ends deflux_hd__cgdfxtn_1
