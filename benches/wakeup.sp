picoregulator wake-up bench

.param iload = 0.001 window_mv = 20 gain = 4
.param tcode_start = 0 tm_start = 0 t_tm = 1n
* power-down released at 50 ns with VOUT at 0 V
.param pd_start = 1 pd_end = 0 t_pd = 50n

.include sg13g2_stdcell.spice
.include $ROOT/cells/picoregulator.spice
.include $ROOT/cosim/controller_cosim.spice
.include $ROOT/benches/macro_drive.spice

* resistive load
Rload VOUT 0 {0.9/iload}

* The row allows 1 us from the PD release, and the run goes on 200 ns past that
* to show VOUT staying in the band. A run still outside the band at its end
* prints about 1200 ns, so it misses the row.
.csparam tstop = 1.25u

* At the PD release (50 ns) both StrongARMs evaluate with VOUT and every tap at 0 V, so
* each latch resolves from an exact balance. At slow_cold a step of 0.2 ns let the solver
* step into it and stop ("Timestep too small"). Each corner of this idle source is a
* breakpoint, which holds the step to 0.1 ns for 6 ns from the release; elsewhere the
* step may grow to 1 ns (failure note Wake runs stop at slow_cold).
Vfine fine 0 PWL(0 0
+ 50.0n 0 50.1n 0 50.2n 0 50.3n 0 50.4n 0 50.5n 0 50.6n 0 50.7n 0 50.8n 0 50.9n 0
+ 51.0n 0 51.1n 0 51.2n 0 51.3n 0 51.4n 0 51.5n 0 51.6n 0 51.7n 0 51.8n 0 51.9n 0
+ 52.0n 0 52.1n 0 52.2n 0 52.3n 0 52.4n 0 52.5n 0 52.6n 0 52.7n 0 52.8n 0 52.9n 0
+ 53.0n 0 53.1n 0 53.2n 0 53.3n 0 53.4n 0 53.5n 0 53.6n 0 53.7n 0 53.8n 0 53.9n 0
+ 54.0n 0 54.1n 0 54.2n 0 54.3n 0 54.4n 0 54.5n 0 54.6n 0 54.7n 0 54.8n 0 54.9n 0
+ 55.0n 0 55.1n 0 55.2n 0 55.3n 0 55.4n 0 55.5n 0 55.6n 0 55.7n 0 55.8n 0 55.9n 0
+ 56.0n 0)
Rfine fine 0 1meg

.control
save v(VOUT)
tran 0.2n $&tstop 0 1n
wrdata vout_wave.txt v(VOUT)
* last sample outside 0.9 V +/- 35 mV, counted from the middle of the PD edge
let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
else
let outside = abs(v(VOUT) - 0.9) gt 0.035
let last = vecmax(time*outside)
let settle = 1e9*(last - 50.1e-9)
let final = v(VOUT)[length(time) - 1]
let finalmv = 1000*final
* peak VOUT after the PD release
let released = time gt 50.1e-9
let peak = 1000*vecmax(v(VOUT)*released)
echo "settle_ns = $&settle"
echo "final_mv = $&finalmv"
echo "wake_peak_mv = $&peak"
end
.endc

.end
