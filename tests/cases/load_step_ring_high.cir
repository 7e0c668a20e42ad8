* 50 mV dip after the step, a 60 mV overshoot before the last 1 us, then
* 25 mV over and 10 mV under 0.9 V in the last 1 us (2.2 to 3.2 us)
Vout VOUT 0 PWL(0 0.9 1.2u 0.9 1.3u 0.85 1.6u 0.96 2.0u 0.9 2.5u 0.925 2.8u 0.89 3.2u 0.9)
.csparam tload = 1.2u
