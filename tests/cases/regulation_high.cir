* VOUT 20 mV over and 10 mV under 0.9 V in the last 1 us, mean 0.902
Vout VOUT 0 PWL(0 0.7 1u 0.9 1.2u 0.92 1.4u 0.89 1.6u 0.9 2u 0.9)
