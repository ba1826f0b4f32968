* deflux_hd__cgdfxtn_1 cut down to its two clock gates and one wiring capacitor
.subckt deflux_hd__cgdfxtn_1 CLK_N D Q VPWR VGND VPB VNB
X8 x__label1xt0 CLK_N__label9xt0 cmp__label0xt1 VNB__label15xt0 sky130_fd_pr__nfet_01v8 ad=0.11275 pd=1.05 as=0.182 ps=1.86 w=0.65 l=0.15
X17 VPWR__label12xt0 CLK_N__label9xt1 cmp__label0xt0 VPB__label14xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56
+ as=0.28 ps=2.56 w=1 l=0.15
X6 VGND__label13xt6 D__label10xt0 db__label5xt1 VNB__label15xt10 sky130_fd_pr__nfet_01v8 ad=0.084 pd=0.82 as=0.1176 ps=1.4 w=0.42 l=0.15
Rw0 CLK_N CLK_N__label9xt0 164.779
Rw1 CLK_N CLK_N__label9xt1 233.865
Cw0 CLK_N__label9xt0 VNB 1f
Cw1 CLK_N__label9xt0 CLK_N__label9xt1 5e-15
Cw2 D__label10xt0 VNB 3e-15
.ends deflux_hd__cgdfxtn_1
