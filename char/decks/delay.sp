* Clock to Q delay, transition and capture energy over the slew and load grid
.include @MODELS@
.include @NETLIST@
.param vdd=@VDD@ ramp=100p load=1f
.temp @TEMP@
.option klu method=gear trtol=0.15 chgtol=1e-16

Vdd vpwr 0 {vdd}
Vclk clk 0 @CLOCK@
Vd d 0 PWL(@DATA@)
@INSTANCE@
Cload q 0 {load}

.control
*@POINT
alterparam ramp = @RAMP@
alterparam load = @LOAD@
reset
tran 1p @STOP@ 0 @MAX_STEP@
meas tran q_low find v(q) at=@RISE_START@
meas tran q_high find v(q) at=@RISE_END@
meas tran q_end find v(q) at=@END@
meas tran rise_at when v(q)=@MID@ rise=1 td=@RISE_START@
meas tran rise_20 when v(q)=@LOW@ rise=1 td=@RISE_START@
meas tran rise_80 when v(q)=@HIGH@ rise=1 td=@RISE_START@
meas tran fall_at when v(q)=@MID@ fall=1 td=@FALL_START@
meas tran fall_80 when v(q)=@HIGH@ fall=1 td=@FALL_START@
meas tran fall_20 when v(q)=@LOW@ fall=1 td=@FALL_START@
meas tran rise_charge integ i(vdd) from=@RISE_START@ to=@RISE_END@
meas tran fall_charge integ i(vdd) from=@FALL_START@ to=@END@
meas tran rise_rest avg i(vdd) from=@RISE_REST@ to=@RISE_END@
meas tran fall_rest avg i(vdd) from=@FALL_REST@ to=@END@
let cell_rise = (rise_at - @RISE_EDGE@) * 1e12
let rise_transition = (rise_80 - rise_20) * 1e12
let cell_fall = (fall_at - @FALL_EDGE@) * 1e12
let fall_transition = (fall_20 - fall_80) * 1e12
let rise_energy = -@VDD@ * (rise_charge - rise_rest * (@RISE_END@ - @RISE_START@)) * 1e15 - @LOAD_ENERGY@
let fall_energy = -@VDD@ * (fall_charge - fall_rest * (@END@ - @FALL_START@)) * 1e15
echo "row slew=@SLEW_INDEX@ load=@LOAD_INDEX@ q_low=$&q_low q_high=$&q_high q_end=$&q_end cell_rise=$&cell_rise rise_transition=$&rise_transition cell_fall=$&cell_fall fall_transition=$&fall_transition rise_energy=$&rise_energy fall_energy=$&fall_energy"
*@END
.endc
.end
