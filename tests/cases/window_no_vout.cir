* no VOUT node
.csparam t_settle = 200n
.csparam t_top = 1040n
.csparam t_stop = 1920n
.csparam t_clock = 10n
Vsup vdd_src 0 1.2
Rsup vdd_src 0 60000
Vref vref_src 0 1.0
Rref vref_src 0 80000
Vclk cmpclk 0 PULSE(0 1.2 0 100p 100p 4.9n 10n)
Vother other 0 PWL(0 0.879 200n 0.879 1040n 0.921 1880n 0.879 1920n 0.879)
Vnomlo nom_lo 0 0.89
Vnomhi nom_hi 0 0.91
Vbelow below 0 PWL(0 1.2 440.550n 1.2 440.750n 0 1680.550n 0 1680.750n 1.2)
Vabove above 0 PWL(0 0 840.550n 0 840.750n 1.2 1280.550n 1.2 1280.750n 0)
Rbelow below 0 1meg
Rabove above 0 1meg
