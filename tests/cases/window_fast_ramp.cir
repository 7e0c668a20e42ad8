* the bench's own ramp of 1 mV per cycle: lower edge +1.5 up and -1.5 down, upper edge +0.5 up and -0.5 down
.csparam t_settle = 200n
.csparam t_top = 620n
.csparam t_stop = 1080n
.csparam t_clock = 10n
Vsup vdd_src 0 1.2
Rsup vdd_src 0 60000
Vref vref_src 0 1.0
Rref vref_src 0 80000
Vclk cmpclk 0 PULSE(0 1.2 0 100p 100p 4.9n 10n)
Vout vout 0 PWL(0 0.879 200n 0.879 620n 0.921 1040n 0.879 1080n 0.879)
Vnomlo nom_lo 0 0.89
Vnomhi nom_hi 0 0.91
Vbelow below 0 PWL(0 1.2 330.550n 1.2 330.750n 0 950.550n 0 950.750n 1.2)
Vabove above 0 PWL(0 0 520.550n 0 520.750n 1.2 740.550n 1.2 740.750n 0)
Rbelow below 0 1meg
Rabove above 0 1meg
