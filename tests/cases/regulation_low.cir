* VOUT 10 mV over and 20 mV under 0.9 V in the last 1 us
Vout VOUT 0 PWL(0 0.7 1u 0.9 1.2u 0.91 1.4u 0.88 1.6u 0.9 2u 0.9)
