* cgdfxtn_1 capture of both data edges against the delay-nfet length
.include @MODELS@
.include @CELL@
.param vdd=@VDD@ ldelay=@LDELAY@ lkeep=1.0 wkeep=0.42 slew=@SLEW@
.param ramp={slew/0.6}
.temp @TEMP@

Vdd VPWR 0 {vdd}
Vss VGND 0 0
Vclk CLK_N 0 PULSE(0 {vdd} 0.5n {ramp} {ramp} 3n 10n)
Vd D 0 PWL(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)
Xdut CLK_N D Q VPWR VGND VPWR VGND deflux_hd__cgdfxtn_1
Cload Q 0 5f
.ic v(Xdut.QI)={vdd} v(Xdut.QIB)=0

.control
foreach length @LENGTHS@
  alterparam ldelay = $length
  reset
  tran 5p 20n
  meas tran q_rise find v(q) at=9.5n
  meas tran q_fall find v(q) at=19.5n
  meas tran cmp_up when v(xdut.cmp)=@HALF@ rise=1
  meas tran z_down when v(xdut.z)=@HALF@ fall=1
  let width_ps = (z_down - cmp_up) * 1e12
  echo "row length=$length q_rise=$&q_rise q_fall=$&q_fall width_ps=$&width_ps"
end
.endc
.end
