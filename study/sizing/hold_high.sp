* cgdfxtn_1 CMP held high with the clock stopped high and D equal to Q
.include @MODELS@
.include @CELL@
.param vdd=@VDD@
.temp @TEMP@
* KLU solves the extracted RC network about twice as fast as Sparse, with the same results.
.option klu

Vdd VPWR 0 {vdd}
Vss VGND 0 0
Vclk CLK_N 0 PWL(0 0 1n 0 1.05n {vdd})
Vd D 0 0
Xdut CLK_N D Q VPWR VGND VPWR VGND deflux_hd__cgdfxtn_1
Cload Q 0 5f
.ic v(Xdut.QI)={vdd} v(Xdut.QIB)=0 v(Xdut.CMP)={vdd} v(Xdut.Z)=0

.control
tran 1n 100u
meas tran cmp_min min v(xdut.cmp) from=2n to=100u
meas tran q_end find v(q) at=100u
echo "row cmp_min=$&cmp_min q_end=$&q_end"
.endc
.end
