* cgdfxtn_1 CMP keeper against the compare network
.include @MODELS@
.include @CELL@
.param vdd=@VDD@ slew=@SLEW@
.param ramp={slew/0.6}
.temp @TEMP@
* KLU solves the extracted RC network about twice as fast as Sparse, with the same results.
.option klu

Vdd VPWR 0 {vdd}
Vss VGND 0 0
* clock rises at 1 ns and stays high, D differs from the stored 0
Vclk CLK_N 0 PWL(0 0 1n 0 {1n + ramp} {vdd})
Vd D 0 {vdd}
Xdut CLK_N D Q VPWR VGND VPWR VGND deflux_hd__cgdfxtn_1
Cload Q 0 5f
.ic v(Xdut.QI)={vdd} v(Xdut.QIB)=0 v(Xdut.CMP)={vdd} v(Xdut.Z)=0

.control
tran 2p 6n
meas tran clock_up when v(clk_n)=@HALF@ rise=1
meas tran z_up when v(xdut.z)=@HALF@ rise=1
meas tran cmp_end find v(xdut.cmp) at=6n
let arm_ps = (z_up - clock_up) * 1e12
echo "row arm_ps=$&arm_ps cmp_end=$&cmp_end"
.endc
.end
