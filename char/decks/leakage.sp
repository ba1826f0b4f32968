* Leakage from every source in each state of the clock pin, D and Q
.include @MODELS@
.include @NETLIST@
.param vdd=@VDD@
.temp @TEMP@
.option klu method=gear trtol=0.15

Vdd vpwr 0 {vdd}
Vclk clk 0 PWL(@CLOCK@)
Vd d 0 PWL(@DATA@)
@INSTANCE@
Cload q 0 @LOAD@

.control
* Nodes between stacked devices charge through subthreshold current for
* tens of microseconds, so each state is held long before it is measured.
tran 1n @STOP@ 0 @MAX_HOLD_STEP@
let power = -(@VDD@ * i(vdd) + v(clk) * i(vclk) + v(d) * i(vd))
*@POINT
meas tran q_@NAME@ find v(q) at=@END@
meas tran leak_@NAME@ find power at=@END@
let leakage_@NAME@ = leak_@NAME@ * 1e9
echo "row clock=@CLOCK_LEVEL@ data=@DATA_LEVEL@ stored=@STORED@ q=$&q_@NAME@ leakage=$&leakage_@NAME@"
*@END
.endc
.end
