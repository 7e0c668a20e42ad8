picoregulator regulation bench

.param iload = 0.001 window_mv = 20 gain = 4
* loop starts in test mode near its settled code, with VOUT on its set point,
* then closes
* The start code is the load over one power-array unit's current at 0.9 V, the
* line of scripts/loop_start.py, so it lies within about 10 units of the settled
* code. TM holds it for 100 ns, because the comparators give no valid decision
* for some 70 ns after PD falls.
.param unit_ma = {vdd < 1.2 ? 0.095 + 0.6*(vdd - 1.1) : 0.155 + 0.95*(vdd - 1.2)}
.param tcode_start = {min(max(floor(1000*iload/unit_ma + 0.5), 1), 64)}
.param tm_start = 1 t_tm = 100n
* PD clears the register first, as at every start of the macro
.param pd_start = 1 pd_end = 0 t_pd = 1n

.include sg13g2_stdcell.spice
.include $ROOT/cells/picoregulator.spice
.include $ROOT/cosim/controller_cosim.spice
.include $ROOT/benches/macro_drive.spice

* resistive load
Rload VOUT 0 {0.9/iload}

* start VOUT on its set point
.ic v(VOUT)=0.9

* The loop closes at 100 ns on a code near its settled one, so every load runs
* 1.3 us and the last 1 us, from 300 ns, is measured as before.
.csparam tstop = 1.3u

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
  let highest = 1000*vmax
  let lowest = 1000*vmin
  echo "vout_error_mv = $&error"
  echo "ripple_mv = $&ripple"
  echo "vout_mean_mv = $&mean"
  echo "vout_max_mv = $&highest"
  echo "vout_min_mv = $&lowest"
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
