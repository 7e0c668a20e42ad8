picoregulator load step bench

.param window_mv = 20 gain = 4
.param ilow = 0.5m ihigh = 2m t_step = 1.2u
* loop starts open on the wake preset, then closes
.param tcode_start = 24 tm_start = 1 t_tm = 50n
* PD clears the register first, as at every start of the macro
.param pd_start = 1 pd_end = 0 t_pd = 1n

.include sg13g2_stdcell.spice
.include $ROOT/cells/picoregulator.spice
.include $ROOT/cosim/controller_cosim.spice
.include $ROOT/benches/macro_drive.spice

* current sink with a 1 ns edge
* Its current folds back smoothly around 0.1 V, as a real sink's does. An ideal
* source would pull VOUT to -6 to -10 V at the operating point, while PD holds
* the array off, and a kink at 0 V stalls the start.
Vprofile PROFILE 0 PWL(0 {ilow} {t_step} {ilow} {t_step+1n} {ihigh})
Bsink VOUT 0 I = v(PROFILE)*0.5*(1 + tanh((v(VOUT) - 0.1)/0.02))
Rshunt VOUT 0 1Meg

* A step to 3 mA or more runs 2 us past the step, so that a lasting oscillation
* shows in the last 1 us; the error against 0.9 V there is printed as
* settled_error_mv. Steps to lower loads stop 0.8 us after the step.
.csparam tstop = {ihigh > 3m ? 3.2u : 2u}

.control
save v(VOUT)
tran 0.2n $&tstop
let tend = time[length(time) - 1]
let tsettle = tstop - 1u
let vstep = -1
let vlow = -1
let vmax = -1
let vmin = -1
meas tran vstep find v(VOUT) at=1.2u
meas tran vlow min v(VOUT) from=1.2u to=$&tstop
meas tran vmax max v(VOUT) from=$&tsettle to=$&tstop
meas tran vmin min v(VOUT) from=$&tsettle to=$&tstop
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
else
if (vstep <= 0) | (vlow <= 0) | (vmax <= 0) | (vmin <= 0)
  echo "error: the pre-step level, the minimum after the step or the last 1 us was not measured"
else
  let undershoot = 1000*(vstep - vlow)
  let prestep = 1000*vstep
  echo "undershoot_mv = $&undershoot"
  echo "prestep_mv = $&prestep"
  if tsettle > 2u
    let high = vmax - 0.9
    let low = 0.9 - vmin
    let settled = 1000*high
    if low > high
      let settled = 1000*low
    end
    echo "settled_error_mv = $&settled"
  end
end
end
.endc

.end
