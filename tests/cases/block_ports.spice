* Ports of the library's cell as the extraction writes them
.subckt deflux_hd__cgdfxtn_1 CLK_N D Q VPWR VGND
+ VPB VNB
.ends
