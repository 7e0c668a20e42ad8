* 60 mV dip below a 0.91 V pre-step level
Vout VOUT 0 PWL(0 0.91 1.2u 0.91 1.3u 0.85 1.5u 0.9 2u 0.9)
.csparam tload = 1.2u
