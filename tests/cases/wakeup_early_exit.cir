* overshoot out of the band from 500 to 600 ns, then inside for good
Vout VOUT 0 PWL(0 0 50n 0 450n 0.9 500n 0.96 600n 0.9 3u 0.9)
