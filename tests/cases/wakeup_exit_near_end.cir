* inside the band from 300 ns, out from 1.40 to 1.42 us
Vout VOUT 0 PWL(0 0 50n 0 300n 0.9 1.4u 0.9 1.41u 0.95 1.42u 0.9 1.5u 0.9)
