* a 1.05 V spike while PD is still high, then a rise that peaks at 920 mV after the release
Vout VOUT 0 PWL(0 0 20n 1.05 30n 0 50n 0 450n 0.92 500n 0.9 3u 0.9)
