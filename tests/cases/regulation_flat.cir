* VOUT held at 0.9 V in the last 1 us, after a large start-up swing
Vout VOUT 0 PWL(0 0 0.5u 1.1 0.99u 0.9 2u 0.9)
