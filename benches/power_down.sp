picoregulator power-down bench

.param iload = 0.001 window_mv = 20 gain = 4
.param tcode_start = 0 tm_start = 0 t_tm = 1n
.param pd_start = 1 pd_end = 1 t_pd = 1n

.include sg13g2_stdcell.spice
.include $ROOT/cells/picoregulator.spice
.include $ROOT/build/spice/controller_gates.spice
.include $ROOT/benches/macro_drive.spice

* resistive load
Rload VOUT 0 {0.9/iload}

.control
save i(Vsupply) i(Vreference)
tran 1n 300n
let tend = time[length(time) - 1]
let isupply = 0
let ireference = 0
meas tran isupply avg i(Vsupply) from=100n to=300n
meas tran ireference avg i(Vreference) from=100n to=300n
if tend < 299.9n
  echo "error: the transient stopped at $&tend s"
else
if (isupply = 0) | (ireference = 0)
  echo "error: a supply current measure failed"
else
  let ipd = -1e6*(isupply + ireference)
  echo "ipd_ua = $&ipd"
end
end
.endc

.end
