window edge bench

.include sg13g2_stdcell.spice

* defaults
.param vdd = 1.2
.param vref = 1.0
.param window_mv = 20

* edges and ramp
.param edge_lo = {0.9*vref - window_mv/2000}
.param edge_hi = {0.9*vref + window_mv/2000}
.param ramp_start = {edge_lo - 0.015}
.param ramp_stop = {edge_hi + 0.015}
.param t_settle = 200n
.param t_ramp = {(ramp_stop - ramp_start)/0.05e6}
.param t_stop = {t_settle + t_ramp + 40n}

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
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 1k
Vwin1 win1_src 0 PWL(0 0 1n 0 1.2n {win1_level})
Rwin1 win1_src win1 1k
Vwin0 win0_src 0 PWL(0 0 1n 0 1.2n {win0_level})
Rwin0 win0_src win0 1k
Xn cmpclk clk pd vdd_logic 0 sg13g2_nor2_1

* VOUT ramp at 0.5 mV per cycle
Vout vout_src 0 PWL(0 {ramp_start} {t_settle} {ramp_start} {t_settle + t_ramp} {ramp_stop})
Rout vout_src vout 1
Cout vout 0 1n

* nominal edges as nodes for the measurement
Vnomlo nom_lo 0 {edge_lo}
Vnomhi nom_hi 0 {edge_hi}

* block under test and its loads
Xdut vdd 0 vref vout cmpclk pd win1 win0 below above window
Xbufbelow below_load below vdd_logic 0 sg13g2_buf_1
Xbufabove above_load above vdd_logic 0 sg13g2_buf_1

.save v(below) v(above) v(cmpclk) v(vout) v(vdd_src) v(nom_lo) v(nom_hi) i(vsup) i(vref)
.tran 0.2n {t_stop}

.control
run
echo "window: transient done, measuring edges"
let half = v(vdd_src)[0]/2
let nominal_lo = v(nom_lo)[0]
let nominal_hi = v(nom_hi)[0]
let t_begin = 190n
let t_end = length(time) - 1
let t_end = time[t_end]
let found = 1

* check the decisions at both ends of the ramp
meas tran below_start find v(below) at=190n
meas tran above_start find v(above) at=190n
meas tran below_end find v(below) at=$&t_end
meas tran above_end find v(above) at=$&t_end
if below_start < half
  echo "window: BELOW is low below the lower edge"
  let found = 0
end
if above_start > half
  echo "window: ABOVE is high below the lower edge"
  let found = 0
end
if below_end > half
  echo "window: BELOW never cleared"
  let found = 0
end
if above_end < half
  echo "window: ABOVE never set"
  let found = 0
end

* find each flip and the comparator edge that made it
if found > 0
  meas tran t_below when v(below)=$&half fall=1 td=$&t_begin
  meas tran t_above when v(above)=$&half rise=1 td=$&t_begin
  meas tran t_clk_lo when v(cmpclk)=$&half rise=last to=$&t_below
  meas tran t_clk_hi when v(cmpclk)=$&half rise=last to=$&t_above
  meas tran v_lo find v(vout) at=$&t_clk_lo
  meas tran v_hi find v(vout) at=$&t_clk_hi
  let edge_low_mv = (v_lo - nominal_lo)*1000
  let edge_high_mv = (v_hi - nominal_hi)*1000
  let edge_error_mv = abs(edge_low_mv)
  if abs(edge_high_mv) > edge_error_mv
    let edge_error_mv = abs(edge_high_mv)
  end
  let decision_lo_ns = (t_below - t_clk_lo)*1e9
  let decision_hi_ns = (t_above - t_clk_hi)*1e9
  let decision_ns = decision_lo_ns
  if decision_hi_ns > decision_ns
    let decision_ns = decision_hi_ns
  end
  meas tran iref_avg avg i(vref) from=$&t_begin to=$&t_end
  meas tran idd_avg avg i(vsup) from=$&t_begin to=$&t_end
  let iref_ua = -iref_avg*1e6
  let idd_ua = -idd_avg*1e6
  echo "edge_low_mv = $&edge_low_mv"
  echo "edge_high_mv = $&edge_high_mv"
  echo "decision_ns = $&decision_ns"
  echo "iref_ua = $&iref_ua"
  echo "idd_ua = $&idd_ua"
  echo "edge_error_mv = $&edge_error_mv"
else
  echo "window: an edge was not found, no figure"
end
.endc

.end
