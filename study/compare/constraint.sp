* Setup or hold of one data edge, by bisection on tau (ps)
.include @MODELS@
.include @NETLIST@
.param vdd=@VDD@ tau=@PASS@
.temp @TEMP@

Vdd vpwr 0 {vdd}
Vclk clk 0 PULSE(@CLOCK@)
Vd d 0 PWL(@DATA@)
@INSTANCE@
Cload q 0 @LOAD@

.control
* Vectors made before the first analysis live in the const plot and so
* survive every later tran. Each tran starts a new plot, so a measure that
* fails leaves no stale value behind and its row does not parse.
let sense = @SENSE@
let target = @TARGET@
let tpass = @PASS@
let tfail = @FAIL@
let tmid = 0
let tlate = 0
let ref = 0
let pass_ok = 0
let fail_ok = 0
let tries = 0

* REFERENCE AT THE AMPLE TIME
alterparam tau = $&tpass
reset
tran @STEP@ @STOP@
meas tran q_settled find v(q) at=@SETTLED@
meas tran q_cross when v(q)=@HALF@ @QEDGE@=1 td=@EDGE@
let ref = (q_cross - @EDGE@) * 1e12
let tlate = @EDGE@ + 1.1 * ref * 1e-12
meas tran q_late find v(q) at=$&tlate
meas tran q_end find v(q) at=@STOP@
let pass_ok = (sense * (q_late - @HALF@) gt 0) and (sense * (q_end - target) gt -0.1 * @VDD@)
echo "row tau=$&tpass q_settled=$&q_settled ref=$&ref q_late=$&q_late q_end=$&q_end ok=$&pass_ok"

* BRACKET THAT MUST FAIL
alterparam tau = $&tfail
reset
tran @STEP@ @STOP@
meas tran q_late find v(q) at=$&tlate
meas tran q_end find v(q) at=@STOP@
let ok = (sense * (q_late - @HALF@) gt 0) and (sense * (q_end - target) gt -0.1 * @VDD@)
let fail_ok = 1 - ok
echo "row tau=$&tfail q_late=$&q_late q_end=$&q_end ok=$&ok"

* BISECTION
if pass_ok and fail_ok
  while (tpass - tfail gt @RESOLUTION@) and (tries lt 40)
    let tmid = (tpass + tfail) / 2
    alterparam tau = $&tmid
    reset
    tran @STEP@ @STOP@
    meas tran q_late find v(q) at=$&tlate
    meas tran q_end find v(q) at=@STOP@
    let ok = (sense * (q_late - @HALF@) gt 0) and (sense * (q_end - target) gt -0.1 * @VDD@)
    echo "row tau=$&tmid q_late=$&q_late q_end=$&q_end ok=$&ok"
    if ok
      let tpass = tmid
    else
      let tfail = tmid
    end
    let tries = tries + 1
  end
end
echo "row ref=$&ref pass_ok=$&pass_ok fail_ok=$&fail_ok tpass=$&tpass tfail=$&tfail tries=$&tries"
.endc
.end
