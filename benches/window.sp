window edge bench

.include sg13g2_stdcell.spice

* defaults
.param vdd = 1.2
.param vref = 1.0
.param window_mv = 20

* edges and ramp
.param edge_lo = {0.9*vref - window_mv/2000}
.param edge_hi = {0.9*vref + window_mv/2000}
.param ramp_low = {edge_lo - 0.010}
.param ramp_high = {edge_hi + 0.010}
.param settle = 100n
.param clock_period = 10n
.param ramp_rate = 0.1e6
.param ramp_time = {(ramp_high - ramp_low)/ramp_rate}
.param top = {settle + ramp_time}
.param finish = {top + ramp_time + 40n}
.csparam t_settle = {settle}
.csparam t_top = {top}
.csparam t_stop = {finish}
.csparam t_clock = {clock_period}

* window select (10 mV -> 0, 20 mV -> 1, 40 mV -> 2)
.param win1_level = {window_mv > 30 ? vdd : 0}
.param win0_level = {(window_mv > 15 && window_mv < 30) ? vdd : 0}

* supplies
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vlogic vdd_logic 0 {vdd}

* clock, power-down and window pins
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p {clock_period/2 - 100p} {clock_period})
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 1k
Vwin1 win1_src 0 PWL(0 0 1n 0 1.2n {win1_level})
Rwin1 win1_src win1 1k
Vwin0 win0_src 0 PWL(0 0 1n 0 1.2n {win0_level})
Rwin0 win0_src win0 1k
Xn cmpclk clk pd vdd_logic 0 sg13g2_nor2_2

* VOUT up through both edges and back down, 1 mV per cycle by default
* The ramp spans each edge by 10 mV, so an edge that misses by more is not found.
* The selected tap settles within 100 ns of the window select, some ten time
* constants of the ladder and its 1 pF hold capacitor, and the ramp reaches
* the lower edge 100 ns later.
Vout vout_src 0 PWL(0 {ramp_low} {settle} {ramp_low} {top} {ramp_high} {top + ramp_time} {ramp_low}
+ {finish} {ramp_low})
Rout vout_src vout 1
Cout vout 0 1n

* nominal edges as nodes for the measurement
Vnomlo nom_lo 0 {edge_lo}
Vnomhi nom_hi 0 {edge_hi}

* block under test and its loads, APPR low
Xdut vdd 0 vref vout cmpclk pd win1 win0 0 below above window
Xbufbelow below_load below vdd_logic 0 sg13g2_buf_1
Xbufabove above_load above vdd_logic 0 sg13g2_buf_1

.control
save v(below) v(above) v(cmpclk) v(vout) v(vdd_src) v(nom_lo) v(nom_hi) i(vsup) i(vref)
tran 0.2n $&t_stop
echo "window: transient done, measuring four crossings"
let t_end = time[length(time) - 1]
let t_begin = t_settle - 10n
let found = 1
if t_end < t_stop - 1n
  echo "error: the transient stopped at $&t_end s"
  let found = 0
end

* read the supply and the nominal edges, each with a value that marks a failed read
let half = -1
let nominal_lo = -1
let nominal_hi = -1
let half = v(vdd_src)[0]/2
let nominal_lo = v(nom_lo)[0]
let nominal_hi = v(nom_hi)[0]
if (half <= 0) | (nominal_lo <= 0) | (nominal_hi <= nominal_lo)
  echo "error: the supply or a nominal edge was not found"
  let found = 0
end

* check the decisions before the ramp, at its top and at its end
* The end is read 1 ns before the last point, where a measure at the last
* point itself can fall outside the interval by rounding.
if found > 0
  let below_start = -1
  let above_start = -1
  let below_top = -1
  let above_top = -1
  let below_end = -1
  let above_end = -1
  meas tran below_start find v(below) at=$&t_begin
  meas tran above_start find v(above) at=$&t_begin
  meas tran below_top find v(below) at=$&t_top
  meas tran above_top find v(above) at=$&t_top
  let t_last = t_end - 1n
  meas tran below_end find v(below) at=$&t_last
  meas tran above_end find v(above) at=$&t_last
  if (below_start < half) | (below_end < half)
    echo "error: BELOW is low with VOUT under the lower edge"
    let found = 0
  end
  if (above_start > half) | (above_end > half) | (above_start < -0.5) | (above_end < -0.5)
    echo "error: ABOVE is not low with VOUT under the lower edge"
    let found = 0
  end
  if (below_top > half) | (below_top < -0.5)
    echo "error: BELOW did not clear on the way up"
    let found = 0
  end
  if above_top < half
    echo "error: ABOVE was not set on the way up"
    let found = 0
  end
end

* find each flip, up and then down
if found > 0
  let t_low_up = -1
  let t_high_up = -1
  let t_high_down = -1
  let t_low_down = -1
  meas tran t_low_up when v(below)=$&half fall=1 td=$&t_begin
  meas tran t_high_up when v(above)=$&half rise=1 td=$&t_begin
  meas tran t_high_down when v(above)=$&half fall=1 td=$&t_top
  meas tran t_low_down when v(below)=$&half rise=1 td=$&t_top
  if (t_low_up < t_begin) | (t_low_up > t_top) | (t_high_up < t_begin) | (t_high_up > t_top)
    echo "error: an edge was not found on the way up"
    let found = 0
  end
  if (t_high_down < t_top) | (t_low_down < t_top)
    echo "error: an edge was not found on the way down"
    let found = 0
  end
end

* the comparator clock edge that made each flip, and VOUT there
if found > 0
  let clock_low_up = -1
  let clock_high_up = -1
  let clock_high_down = -1
  let clock_low_down = -1
  meas tran clock_low_up when v(cmpclk)=$&half rise=last to=$&t_low_up
  meas tran clock_high_up when v(cmpclk)=$&half rise=last to=$&t_high_up
  meas tran clock_high_down when v(cmpclk)=$&half rise=last to=$&t_high_down
  meas tran clock_low_down when v(cmpclk)=$&half rise=last to=$&t_low_down
  let delay_low_up = t_low_up - clock_low_up
  let delay_high_up = t_high_up - clock_high_up
  let delay_high_down = t_high_down - clock_high_down
  let delay_low_down = t_low_down - clock_low_down
  let decision = delay_low_up
  if delay_high_up > decision
    let decision = delay_high_up
  end
  if delay_high_down > decision
    let decision = delay_high_down
  end
  if delay_low_down > decision
    let decision = delay_low_down
  end
  let first = delay_low_up
  if delay_high_up < first
    let first = delay_high_up
  end
  if delay_high_down < first
    let first = delay_high_down
  end
  if delay_low_down < first
    let first = delay_low_down
  end
  if (first <= 0) | (decision > 5n) | (clock_low_up < 0) | (clock_high_up < 0) | (clock_high_down < 0) | (clock_low_down < 0)
    echo "error: a flip did not follow a comparator clock edge within 5 ns"
    let found = 0
  end
end

* VOUT half a clock period before those clock edges against the nominal edges
* Each edge lies between the sample that flipped its decision and the sample
* a clock period before, which did not. On the ramp VOUT half a period before
* the flipping edge is the midpoint of the two, so a crossing is found to
* within half the ramp's step per cycle either way.
if found > 0
  let half_period = -1
  let half_period = t_clock/2
  if half_period <= 0
    echo "error: the comparator clock period was not found"
    let found = 0
  end
end
if found > 0
  let v_low_up = -1
  let v_high_up = -1
  let v_high_down = -1
  let v_low_down = -1
  let at_low_up = clock_low_up - half_period
  let at_high_up = clock_high_up - half_period
  let at_high_down = clock_high_down - half_period
  let at_low_down = clock_low_down - half_period
  meas tran v_low_up find v(vout) at=$&at_low_up
  meas tran v_high_up find v(vout) at=$&at_high_up
  meas tran v_high_down find v(vout) at=$&at_high_down
  meas tran v_low_down find v(vout) at=$&at_low_down
  if (v_low_up <= 0) | (v_high_up <= 0) | (v_high_down <= 0) | (v_low_down <= 0)
    echo "error: VOUT was not found at a comparator clock edge"
    let found = 0
  end
end

* supply currents over the ramp
if found > 0
  let iref_avg = 1
  let idd_avg = 1
  meas tran iref_avg avg i(vref) from=$&t_begin to=$&t_end
  meas tran idd_avg avg i(vsup) from=$&t_begin to=$&t_end
  if (iref_avg >= 0) | (idd_avg >= 0)
    echo "error: a supply current measure failed"
    let found = 0
  end
end

* crossings, hysteresis and the worst of each
if found > 0
  let low_up = (v_low_up - nominal_lo)*1000
  let low_down = (v_low_down - nominal_lo)*1000
  let high_up = (v_high_up - nominal_hi)*1000
  let high_down = (v_high_down - nominal_hi)*1000
  let hysteresis_low = low_up - low_down
  let hysteresis_high = high_up - high_down
  let hysteresis = hysteresis_low
  if abs(hysteresis_high) > abs(hysteresis)
    let hysteresis = hysteresis_high
  end
  let worst = abs(low_up)
  if abs(low_down) > worst
    let worst = abs(low_down)
  end
  if abs(high_up) > worst
    let worst = abs(high_up)
  end
  if abs(high_down) > worst
    let worst = abs(high_down)
  end
  let decision_ns = decision*1e9
  let iref_ua = -iref_avg*1e6
  let idd_ua = -idd_avg*1e6
  echo "edge_low_up_mv = $&low_up"
  echo "edge_low_down_mv = $&low_down"
  echo "edge_high_up_mv = $&high_up"
  echo "edge_high_down_mv = $&high_down"
  echo "hysteresis_low_mv = $&hysteresis_low"
  echo "hysteresis_high_mv = $&hysteresis_high"
  echo "hysteresis_mv = $&hysteresis"
  echo "decision_ns = $&decision_ns"
  echo "iref_ua = $&iref_ua"
  echo "idd_ua = $&idd_ua"
  echo "edge_error_mv = $&worst"
else
  echo "error: an edge was not found, no figure"
end
.endc

.end
