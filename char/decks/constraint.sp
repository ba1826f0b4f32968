* Setup, hold or pulse width of one edge over its grid, by a seeded search on tau (ps)
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
.option klu method=gear trtol=0.15
@STATE@

Vdd vpwr 0 @VDD@
Vclk clk 0 PWL(0 0 1 0)
Vd d 0 PWL(0 0 1 0)
@INSTANCE@
Cload q 0 @LOAD@

.control
* Vectors made before the first analysis live in the const plot and keep
* their values through every tran, so every name is made here. A measure
* that fails leaves an error in the log, which stops the characteriser.
save q
let results = vector(@COUNT@) * 0
let sense = 0
let target = 0
let old = 0
let floor = 0
let ample = 0
let seed = 0
let step = 0
let tau = 0
let tpass = 0
let tfail = 0
let fail_known = 0
let mode = 0
let status = 0
let probes = 0
let ok = 0
let ref = 0
let tlate = 0
let before = 0
let pass_ok = 0
let level = 0
let end_ok = 0
let slope = 0
let bracket = 0
let plateau = 0
let mpass = 0
let mfail = 0
let pass_slope = 0
let fail_slope = 0
let squeeze = 0
@DECLARE@

*@POINT
@LEAD_IN@
let sense = @SENSE@
let target = @TARGET@
let old = @OLD@
let floor = @FLOOR@
let ample = @AMPLE@

* REFERENCE
* Clock to Q at the ample value, once for each row of points
if @REFERENCE@
  let tau = ample
  @REFERENCE_PROBE@
end

* SEARCH
* mode 0 tries the floor, 1 the seed, 2 steps down from a pass, 3 steps up
* from a failure, 4 narrows a bracket. Inside a bracket whose ends both lie
* on the slope of Q's level at the late time, the level is interpolated to
* zero and the next probe squeezes the other side; elsewhere it bisects.
* A step from one end on the slope aims just past the zero that the slope
* of the last point predicts, where that is nearer than the step.
* status 1 is a bracket within the resolution, 2 a floor that passes, 3 a
* probe count past its limit.
let tpass = ample
let tfail = floor
let fail_known = 0
let mpass = plateau
let mfail = -1
let pass_slope = 0
let fail_slope = 0
let squeeze = 0
let seed = @SEED@
let step = @STEP@
let mode = @START_MODE@
let status = 0
let probes = 0
while status eq 0
  if mode eq 1
    if seed ge tpass
      let mode = 2
    end
    if (seed le tfail) and fail_known
      let mode = 3
    end
    if seed le floor
      let seed = floor
    end
  end
  if mode eq 2
    let tau = tpass - step
    if pass_slope and (slope gt 0)
      if mpass / slope + 1 lt step
        let tau = tpass - mpass / slope - 1
      end
    end
    if tau le floor
      let tau = floor
      if fail_known
        let mode = 4
      end
    end
  end
  if mode eq 3
    let tau = tfail + step
    if fail_slope and (slope gt 0)
      if 1 - mfail / slope lt step
        let tau = tfail - mfail / slope + 1
      end
    end
    if tau ge tpass
      let mode = 4
    end
  end
  if mode eq 0
    let tau = floor
  end
  if mode eq 1
    let tau = seed
  end
  if mode eq 4
    let tau = (tpass + tfail) / 2
    if @INTERPOLATE@ and pass_slope and fail_slope
      let tau = tfail + (tpass - tfail) * mfail / (mfail - mpass)
    end
    if squeeze
      if ok
        let tau = tpass - 0.75 * @RESOLUTION@
      else
        let tau = tfail + 0.75 * @RESOLUTION@
      end
    end
    if tau lt tfail + 0.25 * @RESOLUTION@
      let tau = tfail + 0.25 * @RESOLUTION@
    end
    if tau gt tpass - 0.25 * @RESOLUTION@
      let tau = tpass - 0.25 * @RESOLUTION@
    end
    let squeeze = @INTERPOLATE@ and pass_slope and fail_slope and not squeeze
  end
  @PROBE@
  let probes = probes + 1
  let ok = (level gt 0) and end_ok
  if ok
    if (mode eq 0) or (tau le floor)
      let status = 2
    end
    let tpass = tau
    let mpass = level
    let pass_slope = level lt 0.7 * plateau
  else
    let tfail = tau
    let fail_known = 1
    let mfail = level
    let fail_slope = end_ok and (level gt -0.4)
  end
  if status eq 0
    if mode eq 0
      let mode = @AFTER_FLOOR@
    else
      if mode eq 1
        let mode = 3 - ok
      else
        if ((mode eq 2) and not ok) or ((mode eq 3) and ok)
          let mode = 4
        else
          if mode ne 4
            let step = 2 * step
          end
        end
      end
    end
    if (mode eq 4) and (tpass - tfail le @RESOLUTION@)
      let status = 1
    end
    if probes ge @PROBE_LIMIT@
      let status = 3
    end
  end
end
let results[@INDEX@] = tpass
if pass_slope and fail_slope and (tpass gt tfail)
  let slope = (mpass - mfail) / (tpass - tfail)
end
let bracket = tpass - tfail
echo "row @ROW@ old=$&old q_before=$&before ref=$&ref pass_ok=$&pass_ok status=$&status tpass=$&tpass tfail=$&tfail bracket=$&bracket probes=$&probes"
*@END
.endc
.end
