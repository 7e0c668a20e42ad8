picoregulator load step bench

.param window_mv = 20 gain = 4
.param ilow = 0.5m ihigh = 2m t_step = 400n
* loop starts in test mode near its settled code, then closes
* scripts/load_step.py sets tcode_start, because the model starts on the same code.
.param tm_start = 1 t_tm = 20n
* PD stays low, so the window's taps and bias start settled
* From a PD release the taps settle from VREF for some 150 ns, and the loop's
* first excursions then follow the taps and not the edges. TM loads the
* register from the first clock edge, and the wake-up bench covers the release.
.param pd_start = 0 pd_end = 0 t_pd = 1n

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

* start VOUT on its set point
* The loop then settles within about 150 ns, so the step comes at 400 ns, on a
* CLK fall as before. From 0 V and the wake preset of 24 units, VOUT overshot to
* 1.14 V at 0.5 mA and took 700 ns to decay to the window.
.ic v(VOUT)=0.9

* A step to 3 mA or more runs 2 us past the step, so that a lasting oscillation
* shows in the last 1 us. The error against 0.9 V there is printed as
* settled_error_mv. Steps to lower loads stop 400 ns after the step, well past
* the minimum, which comes 20 to 30 ns after it.
.csparam tload = {t_step}
.csparam tstop = {ihigh > 3m ? t_step + 2u : t_step + 400n}

.control
save v(VOUT)
tran 0.2n $&tstop
wrdata vout_wave.txt v(VOUT)
let tend = time[length(time) - 1]
let tbefore = tload - 100n
let tsettle = tstop - 1u
let ttail = tstop - 100n
let vstep = -1
let vbefore_max = -1
let vbefore_min = -1
let vlow = -1
let vtail = -1
let vmax = -1
let vmin = -1
meas tran vstep find v(VOUT) at=$&tload
meas tran vbefore_max max v(VOUT) from=$&tbefore to=$&tload
meas tran vbefore_min min v(VOUT) from=$&tbefore to=$&tload
meas tran vlow min v(VOUT) from=$&tload to=$&tstop
meas tran vtail min v(VOUT) from=$&ttail to=$&tstop
meas tran vmax max v(VOUT) from=$&tsettle to=$&tstop
meas tran vmin min v(VOUT) from=$&tsettle to=$&tstop

* check the run, the measures and the settled start
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
else
if (vstep <= 0) | (vbefore_max <= 0) | (vbefore_min <= 0) | (vlow <= 0) | (vtail <= 0) | (vmax <= 0) | (vmin <= 0)
  echo "error: the pre-step level, the minimum after the step or the last 1 us was not measured"
else
if (vbefore_max > 0.935) | (vbefore_min < 0.865)
  echo "error: VOUT left the 35 mV band in the 100 ns before the step, so the loop had not settled"
else
* figures
* A long step is judged by its settled error even where VOUT never came back
* and was still falling at the end. The undershoot needs a turn.
  if tstop > tload + 1.5u
    let high = vmax - 0.9
    let low = 0.9 - vmin
    let settled = 1000*high
    if low > high
      let settled = 1000*low
    end
    echo "settled_error_mv = $&settled"
  end
  if vtail < vlow + 0.1m
    echo "error: VOUT was still at its minimum in the last 100 ns, so the undershoot had not turned"
  else
    let undershoot = 1000*(vstep - vlow)
    let prestep = 1000*vstep
    echo "undershoot_mv = $&undershoot"
    echo "prestep_mv = $&prestep"
  end
end
end
end
.endc

.end
