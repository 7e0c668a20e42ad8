* VOUT held at 0.9 V; the step clock REGCLK pulses only while TM loads the
* register, then rests: the register is never clocked in the last 1 us
Vout VOUT 0 0.9
Xdut macro
.subckt macro
Vregclk regclk 0 PULSE(0 1.2 5n 50p 50p 4.9n 10n 5)
.ends macro
