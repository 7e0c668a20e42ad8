window preamp lag bench

.include sg13g2_stdcell.spice

.param vdd = 1.2
.param vref = 1.0
.param window_mv = 20
.csparam supply = {vdd}

* window select (10 mV -> 0, 20 mV -> 1, 40 mV -> 2)
.param win1_level = {window_mv > 30 ? vdd : 0}
.param win0_level = {(window_mv > 15 && window_mv < 30) ? vdd : 0}

* supplies, clock and pins as in the window bench
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vlogic vdd_logic 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 1k
Vwin1 win1_src 0 {win1_level}
Rwin1 win1_src win1 1k
Vwin0 win0_src 0 {win0_level}
Rwin0 win0_src win0 1k
Xn cmpclk clk pd vdd_logic 0 sg13g2_nor2_2

* VOUT at two levels above the lower edge, then falling through it at 0.5 mV/ns
* The two levels give the preamp's gain and offset at the sampling instants,
* and the ramp gives how far the preamp output lags VOUT there.
.param ramp_start = 251n ramp_time = 50n ramp_drop = 0.025
.csparam ramp_from = {ramp_start}
.csparam ramp_rate = {-ramp_drop/ramp_time}
Vout vout_src 0 PWL(0 {0.9*vref} 150n {0.9*vref} 150.2n {0.9*vref - 0.005} {ramp_start} {0.9*vref - 0.005}
+ {ramp_start + ramp_time} {0.9*vref - 0.005 - ramp_drop} 320n {0.9*vref - 0.005 - ramp_drop})
Rout vout_src vout 1
Cout vout 0 1n

* block under test and its loads, APPR low
Xdut vdd 0 vref vout cmpclk pd win1 win0 0 below above window
Xbufbelow below_load below vdd_logic 0 sg13g2_buf_1
Xbufabove above_load above vdd_logic 0 sg13g2_buf_1

.control
save v(xdut.plop) v(xdut.plon) v(xdut.vlo) v(vout) v(cmpclk)
tran 0.1n 305n
let t_end = time[length(time) - 1]
if t_end < 304n
  echo "error: the transient stopped at $&t_end s"
else
  let half = supply/2
  let sample = 140n
  while sample < 296n
    let instant = -1
    meas tran instant when v(cmpclk)=$&half rise=1 td=$&sample
    let before = instant - 50p
    let out_p = -1
    let out_n = -1
    let level = -1
    let tap = -1
    meas tran out_p find v(xdut.plop) at=$&before
    meas tran out_n find v(xdut.plon) at=$&before
    meas tran level find v(vout) at=$&before
    meas tran tap find v(xdut.vlo) at=$&before
    echo "sample $&instant s: $&out_p $&out_n $&level $&tap V"
    let sample = sample + 10n
  end
  echo "ramp_start_s = $&ramp_from"
  echo "ramp_rate_v_per_s = $&ramp_rate"
end
.endc

.end
