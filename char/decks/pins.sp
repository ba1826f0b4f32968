* Input pin energy and charge through a sequence of states
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
.option klu method=gear trtol=0.15

Vdd vpwr 0 @VDD@
Vclk clk 0 PWL(0 0 1 0)
Vd d 0 PWL(0 0 1 0)
@INSTANCE@
Cload q 0 @LOAD@

.control
save q vdd#branch vclk#branch vd#branch
*@POINT
@WAVES@
tran @TSTEP@ @STOP@ 0 @PINS_MAX_STEP@
@MEASURES@
destroy all
*@END
.endc
.end
