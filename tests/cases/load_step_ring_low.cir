* 50 mV dip after the step, then 10 mV over and 30 mV under 0.9 V in the
* last 1 us (2.2 to 3.2 us)
Vout VOUT 0 PWL(0 0.9 1.2u 0.9 1.3u 0.85 2.0u 0.9 2.5u 0.91 2.8u 0.87 3.2u 0.9)
.csparam tload = 1.2u
