* cgdfxtn_1 pulse margin, generated width over the narrowest capturing width
.include @MODELS@
.include @CELL@
.param vdd=@VDD@ slew=1e-11 dnew=@VDD@
.param ramp={slew/0.6}
.param fall={0.2n + ramp + 2n}
.temp @TEMP@
* KLU solves the extracted RC network about twice as fast as Sparse, with the same results.
.option klu
.option noinit

Vdd VPWR 0 {vdd}
Vss VGND 0 0
Vclk CLK_N 0 PWL(0 0 0.2n 0 {0.2n + ramp} {vdd} {fall} {vdd} {fall + ramp} 0)
Vd D 0 {dnew}
Xdut CLK_N D Q VPWR VGND VPWR VGND deflux_hd__cgdfxtn_1
Cload Q 0 5f
* latch starts at the old value, so QI (the inverse of Q) equals the new D
.ic v(xdut.qi)={dnew} v(xdut.qib)={vdd - dnew}

* SINK ON Z
* The sink current in amperes is the voltage of Vsink, so each bisection step
* alters Vsink and does not reset the deck.
Vsink isink 0 0
Bsink xdut.z 0 I={v(isink)*0.5*(1+tanh((v(xdut.cmp)-vdd/2)/0.03))*min(1,max(0,v(xdut.z)/0.1))}

.control
save v(q) v(xdut.cmp) v(xdut.z)
set upper = 40e-6
set steps = @STEPS@
foreach slew 1e-11 1.5e-9
  foreach data @VDD@ 0
    destroy all
    alterparam slew = $slew
    alterparam dnew = $data
    reset
    let fall = 0.2e-9 + $slew / 0.6 + 2e-9
    let tstop = fall + $slew / 0.6 + 3e-9
    set fall = "$&fall"
    set tstop = "$&tstop"

    * sink off
    alter vsink dc = 0
    tran @STEP@ $tstop 0 @STEP@
    meas tran q_end find v(q) at=$tstop
    if abs(q_end - $data) >= 0.2 * @VDD@
      echo "row data=$data slew=$slew margin=0"
    else
      meas tran cmp_up when v(xdut.cmp)=@HALF@ rise=1 td=$fall
      meas tran z_down when v(xdut.z)=@HALF@ fall=1 td=$fall
      let width = (z_down - cmp_up) * 1e12
      set generated = "$&width"
      set narrowest = "$&width"
      set low = 0
      set high = $upper

      * upper bound
      destroy all
      alter vsink dc = $upper
      tran @STEP@ $tstop 0 @STEP@
      meas tran q_end find v(q) at=$tstop
      if abs(q_end - $data) < 0.2 * @VDD@
        echo "margin error: still captures with a sink of $upper A (data $data, slew $slew)"
        quit 1
      end

      * bisection
      repeat $steps
        destroy all
        let middle = ($low + $high) / 2
        alter vsink dc = middle
        tran @STEP@ $tstop 0 @STEP@
        meas tran q_end find v(q) at=$tstop
        echo "probe sink=$&middle q_end=$&q_end"
        if abs(q_end - $data) < 0.2 * @VDD@
          meas tran cmp_up when v(xdut.cmp)=@HALF@ rise=1 td=$fall
          meas tran z_down when v(xdut.z)=@HALF@ fall=1 td=$fall
          let width = (z_down - cmp_up) * 1e12
          set narrowest = "$&width"
          set low = "$&middle"
        else
          set high = "$&middle"
        end
      end
      let margin = $generated / $narrowest
      let sink_ua = $low * 1e6
      echo "row data=$data slew=$slew generated_ps=$generated narrowest_ps=$narrowest sink_ua=$&sink_ua margin=$&margin"
    end
  end
end
.endc
.end
