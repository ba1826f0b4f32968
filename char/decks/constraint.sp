* Setup, hold or pulse width of one edge over its grid, by bisection on tau (ps)
.include @MODELS@
.include @NETLIST@
.param vdd=@VDD@ ramp=100p data_ramp=100p tau=0 old=0 new=1
.temp @TEMP@
.option klu method=gear trtol=0.15

Vdd vpwr 0 {vdd}
Vclk clk 0 @CLOCK@
Vd d 0 PWL(@DATA@)
@INSTANCE@
Cload q 0 @LOAD@

.control
* Vectors made before the first analysis live in the const plot and keep
* their values through every tran. A measure that fails leaves an error in
* the log, which stops the characteriser.
let sense = 0
let target = 0
let tpass = 0
let tfail = 0
let tmid = 0
let tlate = 0
let ref = 0
let before = 0
let pass_ok = 0
let fail_ok = 0
let ok = 0
let tries = 0

*@POINT
alterparam ramp = @RAMP@
alterparam data_ramp = @DATA_RAMP@
alterparam old = @OLD@
alterparam new = @NEW@
let sense = @SENSE@
let target = @TARGET@
let tpass = @PASS@
let tfail = @FAIL@
let tries = 0

alterparam tau = $&tpass
reset
tran 1p @STOP@ 0 @MAX_STEP@
meas tran q_before find v(q) at=@BEFORE@
let before = q_before
meas tran q_cross when v(q)=@MID@ @QEDGE@=1 td=@EDGE_START@
let ref = (q_cross - @EDGE@) * 1e12
let tlate = @EDGE@ + 1.1 * ref * 1e-12
meas tran q_late find v(q) at=$&tlate
meas tran q_end find v(q) at=@END@
let pass_ok = (sense * (q_late - @MID@) gt 0) and (sense * (q_end - target) gt -0.1 * @VDD@)

alterparam tau = $&tfail
reset
tran 1p @STOP@ 0 @MAX_STEP@
meas tran q_late find v(q) at=$&tlate
meas tran q_end find v(q) at=@END@
let ok = (sense * (q_late - @MID@) gt 0) and (sense * (q_end - target) gt -0.1 * @VDD@)
let fail_ok = 1 - ok

if pass_ok and fail_ok
  while (tpass - tfail gt @RESOLUTION@) and (tries lt 40)
    let tmid = (tpass + tfail) / 2
    alterparam tau = $&tmid
    reset
    tran 1p @STOP@ 0 @MAX_STEP@
    meas tran q_late find v(q) at=$&tlate
    meas tran q_end find v(q) at=@END@
    let ok = (sense * (q_late - @MID@) gt 0) and (sense * (q_end - target) gt -0.1 * @VDD@)
    if ok
      let tpass = tmid
    else
      let tfail = tmid
    end
    let tries = tries + 1
  end
end
echo "row clock=@CLOCK_INDEX@ data=@DATA_INDEX@ old=@OLD@ q_before=$&before ref=$&ref pass_ok=$&pass_ok fail_ok=$&fail_ok tpass=$&tpass tfail=$&tfail tries=$&tries"
*@END
.endc
.end
