* VOUT rises after the step, so nothing falls below the pre-step level
Vout VOUT 0 PWL(0 0.9 1.2u 0.9 1.3u 0.95 2u 0.95)
.csparam tload = 1.2u
