* long ramp into the band, then a short exit from 700 to 720 ns
Vout VOUT 0 PWL(0 0 50n 0 450n 0.9 700n 0.9 710n 0.95 720n 0.9 3u 0.9)
