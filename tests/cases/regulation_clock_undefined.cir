* VOUT held at 0.9 V; the step clock REGCLK sits at vdd/2, as a d_cosim output
* in its undefined state does
Vout VOUT 0 0.9
Xdut macro
.subckt macro
Vregclk regclk 0 0.6
.ends macro
