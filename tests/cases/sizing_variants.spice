* cut from an extraction of deflux_hd__cgdfxtn_1, stack drawn with the CMP-gated fingers next to WS
.subckt deflux_hd__cgdfxtn_1 CLK_N D Q VPWR VGND VPB VNB
X2 ws__label4xt2 cmp__label0xt5 p__label3xt1 VNB__label15xt7 sky130_fd_pr__nfet_01v8 ad=0.09855 pd=1 as=0.09855 ps=1 w=0.73 l=0.15
X3 VGND__label13xt9 z__label2xt2 p__label3xt2 VNB__label15xt6 sky130_fd_pr__nfet_01v8 ad=0.107 pd=1.055 as=0.09855 ps=1 w=0.73 l=0.15
X5 cb db__label5xt3 x__label1xt3 VNB__label15xt14 sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X9 p__label3xt3 z__label2xt3 VGND__label13xt10 VNB__label15xt5 sky130_fd_pr__nfet_01v8 ad=0.09855 pd=1 as=0.107 ps=1.055 w=0.73 l=0.15
X10 p__label3xt0 cmp__label0xt4 ws__label4xt1 VNB__label15xt8 sky130_fd_pr__nfet_01v8 ad=0.09855 pd=1 as=0.09855 ps=1 w=0.73 l=0.15
X11 qib__label8xt2 db__label5xt2 ws__label4xt3 VNB__label15xt15 sky130_fd_pr__nfet_01v8 ad=0.107 pd=1.055 as=0.2044 ps=2.02 w=0.73 l=0.15
X12 VPWR__label12xt2 qi__label7xt7 qib__label8xt1 VPB__label14xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.084 pd=0.82 as=0.1176 ps=1.4 w=0.42 l=0.15
X15 z__label2xt1 cmp__label0xt3 VGND__label13xt7 VNB__label15xt9 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.107 ps=1.055 w=0.42 l=2.5
X16 VPWR__label12xt0 CLK_N__label9xt1 cmp__label0xt0 VPB__label14xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
X18 ws__label4xt0 di__label6xt2 qi__label7xt2 VNB__label15xt17 sky130_fd_pr__nfet_01v8 ad=0.2044 pd=2.02 as=0.107 ps=1.055 w=0.73 l=0.15
X21 VPWR__label12xt6 z__label2xt5 cmp__label0xt2 VPB__label14xt3 sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1176 ps=1.4 w=0.42 l=1
X23 qi__label7xt0 qib__label8xt5 VPWR__label12xt7 VPB__label14xt6 sky130_fd_pr__pfet_01v8_hvt ad=0.1344 pd=1.52 as=0.0915 ps=0.88 w=0.48 l=0.15
Rw146 cmp cmp__label0xt1 288.671
Rw148 cmp cmp__label0xn3 209.499
Rw149 cmp__label0xn3 cmp__label0xt5 689.747
Rw156 z z__label2xt1 267.243
Rw158 z z__label2xn2 116.745
Rw160 z__label2xn2 z__label2xt2 815.091
.ends deflux_hd__cgdfxtn_1
