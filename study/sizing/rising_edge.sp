* cgdfxtn_1 false write on a slow rising CLK_N edge with D differing from Q
.include @MODELS@
.include @CELL@
.param vdd=@VDD@ slew=0.01n
.param ramp={slew/0.6}
.temp @TEMP@
* KLU solves the extracted RC network about twice as fast as Sparse, with the same results.
.option klu

Vdd VPWR 0 {vdd}
Vss VGND 0 0
Vclk CLK_N 0 PWL(0 0 4n 0 {4n + ramp} {vdd})
Vd D 0 PWL(0 0 1n 0 {1n + ramp} {vdd})
Xdut CLK_N D Q VPWR VGND VPWR VGND deflux_hd__cgdfxtn_1
Cload Q 0 5f
.ic v(Xdut.QI)={vdd} v(Xdut.QIB)=0

.control
foreach value 1e-11 5e-10 1.5e-9
  alterparam slew = $value
  reset
  tran 5p 10n
  meas tran qi_min min v(xdut.qi) from=4n to=10n
  meas tran q_max max v(q) from=4n to=10n
  echo "row slew=$value qi_min=$&qi_min q_max=$&q_max"
end
.endc
.end
