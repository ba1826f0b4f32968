* cgdfxtn_1 supply current with the clock parked high, D equal to Q and CMP left half way
.include @MODELS@
.include @CELL@
.param vdd=@VDD@
.temp @TEMP@
* KLU solves the extracted RC network about twice as fast as Sparse, with the same results.
.option klu

Vdd VPWR 0 {vdd}
Vss VGND 0 0
Vclk CLK_N 0 {vdd}
Vd D 0 0
Xdut CLK_N D Q VPWR VGND VPWR VGND deflux_hd__cgdfxtn_1
Cload Q 0 5f
* the state that arming and then D returning to Q leaves behind
.ic v(Xdut.QI)={vdd} v(Xdut.QIB)=0 v(Xdut.CMP)={vdd/3} v(Xdut.Z)={vdd}

.control
tran 1n 20u
meas tran cmp_end find v(xdut.cmp) at=20u
meas tran q_end find v(q) at=20u
meas tran current avg i(vdd) from=10u to=20u
let supply_na = -current * 1e9
echo "row cmp_end=$&cmp_end q_end=$&q_end supply_na=$&supply_na"
.endc
.end
