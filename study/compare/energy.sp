* Energy drawn over a window of whole clock cycles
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
let supply = -i(vdd)
let clock_in = -i(vclk)
let data_in = -i(vd)
let clock_charging = (clock_in + abs(clock_in)) / 2
let data_charging = (data_in + abs(data_in)) / 2
meas tran q_supply integ supply from=@START@ to=@STOP@
meas tran q_clock integ clock_charging from=@START@ to=@STOP@
meas tran q_data integ data_charging from=@START@ to=@STOP@
meas tran q_start find v(q) at=@START@
meas tran q_end find v(q) at=@STOP@
let e_supply = @VDD@ * q_supply * 1e15
let e_clock = @VDD@ * q_clock * 1e15
let e_data = @VDD@ * q_data * 1e15
echo "row q_start=$&q_start q_end=$&q_end e_supply=$&e_supply e_clock=$&e_clock e_data=$&e_data"
.endc
.end
