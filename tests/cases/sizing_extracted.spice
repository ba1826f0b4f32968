* cut from an extraction of deflux_hd__cgdfxtn_1
.subckt deflux_hd__cgdfxtn_1 CLK_N D Q VPWR VGND VPB VNB
X5 z__label4xt1 cmp__label3xt5 VGND__label13xt7 VNB__label15xt8 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.0567 ps=0.69 w=0.42 l=3
X6 VGND__label13xt8 cmp__label3xt4 p__label6xt0 VNB__label15xt9 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X11 cmp__label3xt2 z__label4xt5 VPWR__label12xt5 VPB__label14xt7 sky130_fd_pr__pfet_01v8_hvt ad=0.1176 pd=1.4 as=0.0567 ps=0.69 w=0.42 l=1
X13 VPWR__label12xt1 cmp__label3xt6 z__label4xt0 VPB__label14xt5 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1176 ps=1.4 w=0.42 l=0.15
X16 ws__label5xt2 z__label4xt2 p__label6xt2 VNB__label15xt15 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X21 p__label6xt3 z__label4xt3 ws__label5xt3 VNB__label15xt14 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X24 x__label2xt2 CLK_N__label9xt0 cmp__label3xt0 VNB__label15xt7 sky130_fd_pr__nfet_01v8 ad=0.15895 pd=1.27 as=0.182 ps=1.86 w=0.65 l=0.15
X25 p__label6xt1 cmp__label3xt3 VGND__label13xt9 VNB__label15xt10 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Rw151 z z__label4xt1 282.301
Rw152 z z__label4xn3 18.4476
Rw160 cmp cmp__label3xt1 671.731
.ends deflux_hd__cgdfxtn_1
