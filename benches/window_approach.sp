window approach bench

.include sg13g2_stdcell.spice

* defaults
.param vdd = 1.2
.param vref = 1.0
.param window_mv = 20

* power-down release, tap settling, approach ramp, APPR release
.param approach = {0.84*vref}
.param release = 20n
.param ramp_low = {approach - 0.006}
.param ramp_high = {approach + 0.006}
.param ramp_start = {release + 500n}
.param ramp_rate = 0.05e6
.param ramp_end = {ramp_start + (ramp_high - ramp_low)/ramp_rate}
.param appr_fall = {ramp_end + 10n}
.param finish = {appr_fall + 400n}
.csparam t_release = {release}
.csparam t_ramp = {ramp_start}
.csparam t_appr = {appr_fall}
.csparam t_stop = {finish}
.csparam nominal = {approach}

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
Vwin1 win1_src 0 {win1_level}
Rwin1 win1_src win1 1k
Vwin0 win0_src 0 {win0_level}
Rwin0 win0_src win0 1k
Xn cmpclk clk pd vdd_logic 0 sg13g2_nor2_2

* PD released and APPR held high, as in a wake-up, then APPR released
* The operating point is taken with PD high, so the taps start from power-down.
Vpd pd_src 0 PWL(0 {vdd} {release} {vdd} {release + 200p} 0)
Rpd pd_src pd 1k
Vappr appr_src 0 PWL(0 {vdd} {appr_fall} {vdd} {appr_fall + 200p} 0)
Rappr appr_src appr 1k

* VOUT under the approach tap while the taps settle, then up through it
* at 0.5 mV per cycle, and held above it when APPR falls
Vout vout_src 0 PWL(0 {ramp_low} {ramp_start} {ramp_low} {ramp_end} {ramp_high} {finish} {ramp_high})
Rout vout_src vout 1
Cout vout 0 1n

* block under test and its loads
Xdut vdd 0 vref vout cmpclk pd win1 win0 appr below above window
Xbufbelow below_load below vdd_logic 0 sg13g2_buf_1
Xbufabove above_load above vdd_logic 0 sg13g2_buf_1

.control
save v(below) v(above) v(cmpclk) v(vout) v(vdd_src) v(pd) v(xdut.t840) v(xdut.t890) v(xdut.t910)
+ v(xdut.vlo) v(xdut.vhi)
tran 0.2n $&t_stop
echo "window_approach: transient done"
let t_end = time[length(time) - 1]
let found = 1
if t_end < t_stop - 1n
  echo "error: the transient stopped at $&t_end s"
  let found = 0
end

* read the supply, with a value that marks a failed read
let half = -1
let half = v(vdd_src)[0]/2
if half <= 0
  echo "error: the supply was not found"
  let found = 0
end

* release instant at the PD pin of the block
if found > 0
  let released = -1
  meas tran released when v(pd)=$&half fall=1
  if released < t_release
    echo "error: PD release not found"
    let found = 0
  end
end

* The comparators kick the taps by about 1 mV at each clock edge, so every
* level is read 50 ps before the comparator clock rises, where it is sampled.
* settled levels: the mean of the last five samples before the ramp
if found > 0
  let t840_final = 0
  let t890_final = 0
  let t910_final = 0
  let vlo_final = 0
  let vhi_final = 0
  let sample = t_ramp - 50n
  let count = 0
  while count < 5
    let instant = -1
    meas tran instant when v(cmpclk)=$&half rise=1 td=$&sample
    if (instant < sample) | (instant > t_ramp)
      echo "error: no comparator clock edge before the ramp"
      let found = 0
      break
    end
    let before = instant - 50p
    meas tran level find v(xdut.t840) at=$&before
    let t840_final = t840_final + level/5
    meas tran level find v(xdut.t890) at=$&before
    let t890_final = t890_final + level/5
    meas tran level find v(xdut.t910) at=$&before
    let t910_final = t910_final + level/5
    meas tran level find v(xdut.vlo) at=$&before
    let vlo_final = vlo_final + level/5
    meas tran level find v(xdut.vhi) at=$&before
    let vhi_final = vhi_final + level/5
    let sample = instant + 1n
    let count = count + 1
  end
end

* first sample after the release from which each level stays within 1 mV
if found > 0
  let t840_in = -1
  let t890_in = -1
  let t910_in = -1
  let vlo_in = -1
  let vhi_in = -1
  let sample = released
  while sample < t_ramp - 10n
    let instant = -1
    meas tran instant when v(cmpclk)=$&half rise=1 td=$&sample
    if instant < sample
      echo "error: a comparator clock edge was not found after the release"
      let found = 0
      break
    end
    let before = instant - 50p
    meas tran level find v(xdut.t840) at=$&before
    if abs(level - t840_final) >= 1m
      let t840_in = -1
    else
      if t840_in < 0
        let t840_in = instant
      end
    end
    meas tran level find v(xdut.t890) at=$&before
    if abs(level - t890_final) >= 1m
      let t890_in = -1
    else
      if t890_in < 0
        let t890_in = instant
      end
    end
    meas tran level find v(xdut.t910) at=$&before
    if abs(level - t910_final) >= 1m
      let t910_in = -1
    else
      if t910_in < 0
        let t910_in = instant
      end
    end
    meas tran level find v(xdut.vlo) at=$&before
    if abs(level - vlo_final) >= 1m
      let vlo_in = -1
    else
      if vlo_in < 0
        let vlo_in = instant
      end
    end
    meas tran level find v(xdut.vhi) at=$&before
    if abs(level - vhi_final) >= 1m
      let vhi_in = -1
    else
      if vhi_in < 0
        let vhi_in = instant
      end
    end
    let sample = instant + 1n
  end
  if (t840_in < 0) | (t890_in < 0) | (t910_in < 0) | (vlo_in < 0) | (vhi_in < 0)
    echo "error: a tap was not within 1 mV of its level before the ramp"
    let found = 0
  end
end

if found > 0
  let t840_ns = (t840_in - released)*1e9
  let t890_ns = (t890_in - released)*1e9
  let t910_ns = (t910_in - released)*1e9
  let vlo_ns = (vlo_in - released)*1e9
  let vhi_ns = (vhi_in - released)*1e9
end

* decisions before the ramp, after the approach crossing and after APPR falls
if found > 0
  let t_before = t_ramp - 5n
  let t_after = t_end - 5n
  let below_before = -1
  let above_before = -1
  let below_after = -1
  let above_after = -1
  meas tran below_before find v(below) at=$&t_before
  meas tran above_before find v(above) at=$&t_before
  meas tran below_after find v(below) at=$&t_after
  meas tran above_after find v(above) at=$&t_after
  if (below_before < half) | (below_after < half)
    echo "error: BELOW is low with VOUT under the lower edge"
    let found = 0
  end
  if (above_before > half) | (above_before < -0.5)
    echo "error: ABOVE is not low with VOUT under the approach tap"
    let found = 0
  end
  if (above_after > half) | (above_after < -0.5)
    echo "error: ABOVE is not low after APPR fell with VOUT inside the window"
    let found = 0
  end
end

* the approach crossing: VOUT at the clock edge that set ABOVE on the ramp
if found > 0
  let t_set = -1
  meas tran t_set when v(above)=$&half rise=1 td=$&t_ramp
  if (t_set < t_ramp) | (t_set > t_appr)
    echo "error: ABOVE was not set on the ramp"
    let found = 0
  end
end
if found > 0
  let clock_set = -1
  meas tran clock_set when v(cmpclk)=$&half rise=last to=$&t_set
  let delay = t_set - clock_set
  let v_set = -1
  meas tran v_set find v(vout) at=$&clock_set
  if (clock_set < t_ramp) | (delay > 5n) | (v_set <= 0)
    echo "error: the approach flip did not follow a comparator clock edge within 5 ns"
    let found = 0
  end
end

* VHI back within 1 mV of the upper edge's tap after APPR falls, sampled as above
if found > 0
  let edge_final = 0
  let sample = t_end - 50n
  let count = 0
  while count < 4
    let instant = -1
    meas tran instant when v(cmpclk)=$&half rise=1 td=$&sample
    if instant < sample
      echo "error: no comparator clock edge at the end"
      let found = 0
      break
    end
    let before = instant - 50p
    meas tran level find v(xdut.t910) at=$&before
    let edge_final = edge_final + level/4
    let sample = instant + 1n
    let count = count + 1
  end
end
if found > 0
  let back = -1
  let sample = t_appr
  while sample < t_end - 10n
    let instant = -1
    meas tran instant when v(cmpclk)=$&half rise=1 td=$&sample
    if instant < sample
      break
    end
    let before = instant - 50p
    meas tran level find v(xdut.vhi) at=$&before
    if abs(level - edge_final) >= 1m
      let back = -1
    else
      if back < 0
        let back = instant
      end
    end
    let sample = instant + 1n
  end
  if back < t_appr
    echo "error: VHI did not return to the upper edge after APPR fell"
  end
end

if found > 0
  let approach_mv = v_set*1000
  let approach_error_mv = (v_set - nominal)*1000
  let approach_decision_ns = delay*1e9
  let t840_mv = t840_final*1000
  let t890_mv = t890_final*1000
  let t910_mv = t910_final*1000
  echo "t840_mv = $&t840_mv"
  echo "t890_mv = $&t890_mv"
  echo "t910_mv = $&t910_mv"
  echo "t840_within_1mv_ns = $&t840_ns"
  echo "t890_within_1mv_ns = $&t890_ns"
  echo "t910_within_1mv_ns = $&t910_ns"
  echo "vlo_within_1mv_ns = $&vlo_ns"
  echo "vhi_within_1mv_ns = $&vhi_ns"
  echo "approach_decision_ns = $&approach_decision_ns"
  echo "approach_error_mv = $&approach_error_mv"
  echo "approach_mv = $&approach_mv"
  if back > t_appr
    let appr_release_ns = (back - t_appr)*1e9
    echo "appr_release_ns = $&appr_release_ns"
  end
else
  echo "error: no figure"
end
.endc

.end
