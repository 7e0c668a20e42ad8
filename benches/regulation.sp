picoregulator regulation bench

.param iload = 0.001 window_mv = 20 gain = 4
* loop starts open on the wake preset, then closes
.param tcode_start = 24 tm_start = 1 t_tm = 50n
* PD clears the register first, as at every start of the macro
.param pd_start = 1 pd_end = 0 t_pd = 1n

.include sg13g2_stdcell.spice
.include $ROOT/cells/picoregulator.spice
.include $ROOT/cosim/controller_cosim.spice
.include $ROOT/benches/macro_drive.spice

* resistive load
Rload VOUT 0 {0.9/iload}

* Light loads run 1 us longer, because the overshoot after the start decays
* only at iload over 1 nF.
.csparam tstop = {iload < 0.5m ? 3u : 2u}

.control
save v(VOUT) v(xdut.regclk)
tran 0.2n $&tstop
let tend = time[length(time) - 1]
let tmeasure = tstop - 1u
let vmax = -1
let vmin = -1
let vmean = -1
meas tran vmax max v(VOUT) from=$&tmeasure to=$&tstop
meas tran vmin min v(VOUT) from=$&tmeasure to=$&tstop
meas tran vmean avg v(VOUT) from=$&tmeasure to=$&tstop
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
else
if (vmax <= 0) | (vmin <= 0) | (vmean <= 0)
  echo "error: a VOUT measure over the last 1 us failed"
else
  let high = vmax - 0.9
  let low = 0.9 - vmin
  let error = 1000*high
  if low > high
    let error = 1000*low
  end
  let ripple = 1000*(vmax - vmin)
  let mean = 1000*vmean
  echo "vout_error_mv = $&error"
  echo "ripple_mv = $&ripple"
  echo "vout_mean_mv = $&mean"
end
end
* register clock rate: pulses of the step clock REGCLK, one for each cycle in
* which the register is clocked, counted on their rising edges over the last
* 1 us. REGCLK must swing to a logic high (a dead or undefined d_cosim
* output stays at 0 or at vdd/2) and must show the TM load at the start.
let clockhigh = -1
let clockrises = -1
let clockall = -1
let clockhigh = vecmax(v(xdut.regclk))
if clockhigh > 1.0
  let npoints = length(time)
  let clockon = v(xdut.regclk) gt clockhigh/2
  let clockrise = clockon[1,npoints-1] gt clockon[0,npoints-2]
  let clocktime = time[1,npoints-1]
  let clockall = mean(clockrise)*length(clockrise)
  let clockrises = mean(clockrise*(clocktime gt tmeasure)*(clocktime le tstop))*length(clockrise)
end
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
else
if (clockhigh <= 1.0) | (clockall < 3) | (clockrises < 0)
  echo "error: the register clock REGCLK is missing, stuck or never clocked"
else
  let clockrate = clockrises/(1e6*(tstop - tmeasure))
  echo "clock_rate_per_us = $&clockrate"
end
end
.endc

.end
