comparator noise bench

* defaults
.param vdd = 1.2
.param vref = 1.0
.param window_mv = 20
.param path_hi = 0

* VOUT on the edge of the path under test, so that its preamp is balanced
.param edge_lo = {0.9*vref - window_mv/2000}
.param edge_hi = {0.9*vref + window_mv/2000}
.param vout_level = {path_hi > 0 ? edge_hi : edge_lo}
.param win1_level = {window_mv > 30 ? vdd : 0}
.param win0_level = {(window_mv > 15 && window_mv < 30) ? vdd : 0}

* supplies and pins held still
* CMPCLK stays low, so each StrongARM is in precharge and loads its preamp as
* it does while the preamp tracks VOUT. The sources are ideal and noiseless,
* so every noise figure is the block's own.
Vsup vdd 0 {vdd}
Vref vref 0 {vref}
Vclk cmpclk 0 0
Vpd pd 0 0
Vwin1 win1 0 {win1_level}
Vwin0 win0 0 {win0_level}
Vout vout 0 dc {vout_level} ac 1

* block under test
Xdut vdd 0 vref vout cmpclk pd win1 win0 below above window

* preamp outputs of the path under test, picked by two sources in series
.param pick_hi = {path_hi > 0 ? 1 : 0}
Ephi pre_p mid_p xdut.phip 0 {pick_hi}
Eplo mid_p 0 xdut.plop 0 {1 - pick_hi}
Enhi pre_n mid_n xdut.phin 0 {pick_hi}
Enlo mid_n 0 xdut.plon 0 {1 - pick_hi}

.control
* operating point: the preamp must sit near balance, with its tail on
op
let offset = 1000*(v(pre_p) - v(pre_n))
let tail = v(xdut.nbias)
echo "preamp_offset_mv = $&offset"
echo "nbias_v = $&tail"

* differential gain from VOUT and its bandwidth
ac dec 50 1k 10G
let gain_trace = mag(v(pre_p) - v(pre_n))
let low_gain = -1
let corner_hz = -1
meas ac low_gain find gain_trace at=1k
let half_power = low_gain/sqrt(2)
meas ac corner_hz when gain_trace=$&half_power fall=1
echo "gain = $&low_gain"
echo "bandwidth_hz = $&corner_hz"

* output noise, its spectrum and each device's share
* The summary count of 1 keeps every device's integrated noise in the noise2 plot.
noise v(pre_p, pre_n) vout dec 50 1k 10G 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
echo "onoise_total_v = $&onoise_total"
print all
.endc

.end
