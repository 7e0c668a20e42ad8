* VOUT falls from 0.9 V at the step and is still falling at the end: 0.65 V at
* 3.2 us, so the settled error over the last 1 us is 250 mV, and no undershoot
Vout VOUT 0 PWL(0 0.9 1.2u 0.9 1.3u 0.80 3.2u 0.65)
.csparam tload = 1.2u
