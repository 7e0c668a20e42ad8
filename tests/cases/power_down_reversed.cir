* 2 uA pushed back into the supply, 1 uA drawn from the reference
Vsupply VDD 0 1.2
Iback 0 VDD 2u
Vreference VREF 0 1.0
Rreference VREF 0 1Meg
