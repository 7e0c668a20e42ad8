* 2 uA from the supply and 1 uA from the reference
Vsupply VDD 0 1.2
Rsupply VDD 0 600k
Vreference VREF 0 1.0
Rreference VREF 0 1Meg
