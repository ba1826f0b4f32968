* Clock to Q delay, transition and capture energy over the slew and load grid
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
.option klu method=gear trtol=0.15 chgtol=1e-15
@STATE@

Vdd vpwr 0 @VDD@
Vclk clk 0 PWL(0 0 1 0)
Vd d 0 PWL(0 0 1 0)
@INSTANCE@
Cload q 0 1f

.control
*@POINT
@LEAD_IN@
@WAVES@
alter cload = @LOAD@
tran @TSTEP@ @STOP@ 0 @MAX_STEP@
meas tran q_before find v(q) at=@START@
meas tran q_after find v(q) at=@END@
meas tran cross when v(q)=@MID@ @QEDGE@=1 td=@START@
meas tran first when v(q)=@FIRST@ @QEDGE@=1 td=@START@
meas tran second when v(q)=@SECOND@ @QEDGE@=1 td=@START@
meas tran charge integ i(vdd) from=@START@ to=@END@
meas tran rest avg i(vdd) from=@REST@ to=@END@
let delay = (cross - @EDGE@) * 1e12
let transition = (second - first) * 1e12
let energy = -@VDD@ * (charge - rest * (@END@ - @START@)) * 1e15 - @LOAD_ENERGY@
echo "row rising=@RISING@ slew=@SLEW_INDEX@ load=@LOAD_INDEX@ q_before=$&q_before q_after=$&q_after delay=$&delay transition=$&transition energy=$&energy"
destroy all
*@END
.endc
.end
