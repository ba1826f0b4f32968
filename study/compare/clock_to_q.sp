* Clock to Q of one flop, Q rising then Q falling
.include @MODELS@
.include @NETLIST@
.param vdd=@VDD@
.temp @TEMP@

Vdd vpwr 0 {vdd}
Vclk clk 0 PULSE(@CLOCK@)
Vd d 0 PWL(@DATA@)
@INSTANCE@
Cload q 0 @LOAD@

.control
tran @STEP@ @STOP@
meas tran q_settled find v(q) at=@SETTLED@
meas tran q_risen find v(q) at=@RISEN@
meas tran q_end find v(q) at=@STOP@
meas tran q_up when v(q)=@HALF@ rise=1 td=@RISE_EDGE@
meas tran q_down when v(q)=@HALF@ fall=1 td=@FALL_EDGE@
let tcq_rise = (q_up - @RISE_EDGE@) * 1e12
let tcq_fall = (q_down - @FALL_EDGE@) * 1e12
echo "row q_settled=$&q_settled q_risen=$&q_risen q_end=$&q_end tcq_rise=$&tcq_rise tcq_fall=$&tcq_fall"
.endc
.end
