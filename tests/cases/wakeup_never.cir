* VOUT stays at 0.8 V, outside the band to the end
Vout VOUT 0 PWL(0 0 50n 0 450n 0.8 3u 0.8)
