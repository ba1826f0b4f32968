* Input pin energy and charge, and leakage, through a sequence of states
.include @MODELS@
.include @NETLIST@
.param vdd=@VDD@ ramp=100p
.temp @TEMP@
.option klu method=gear trtol=0.15

Vdd vpwr 0 {vdd}
Vclk clk 0 PWL(@CLOCK@)
Vd d 0 PWL(@DATA@)
@INSTANCE@
Cload q 0 @LOAD@

.control
*@POINT
alterparam ramp = @RAMP@
reset
tran 1p @STOP@ 0 @MAX_STEP@
let power = -(@VDD@ * i(vdd) + v(clk) * i(vclk) + v(d) * i(vd))
@MEASURES@
*@END
.endc
.end
