* VOUT held at 0.9 V; the step clock REGCLK inside the macro gives 5 TM pulses
* from 5 ns, one pulse from 998 to 1003 ns across the start of the last 1 us,
* then 25 pulses of 4 ns every 40 ns from 1010 ns: 25 rising edges and 26
* falling edges in the last 1 us
Vout VOUT 0 0.9
Xdut macro
.subckt macro
Vregclk regclk 0 PWL(
+ 0 0 5e-09 0 5.05e-09 1.2 9.9e-09 1.2 9.95e-09 0 1.5e-08 0 1.505e-08 1.2 1.99e-08 1.2
+ 1.995e-08 0 2.5e-08 0 2.505e-08 1.2 2.99e-08 1.2 2.995e-08 0 3.5e-08 0 3.505e-08 1.2
+ 3.99e-08 1.2 3.995e-08 0 4.5e-08 0 4.505e-08 1.2 4.99e-08 1.2 4.995e-08 0 9.98e-07 0
+ 9.9805e-07 1.2 1.003e-06 1.2 1.00305e-06 0 1.01e-06 0 1.01005e-06 1.2 1.014e-06 1.2
+ 1.01405e-06 0 1.05e-06 0 1.05005e-06 1.2 1.054e-06 1.2 1.05405e-06 0 1.09e-06 0
+ 1.09005e-06 1.2 1.094e-06 1.2 1.09405e-06 0 1.13e-06 0 1.13005e-06 1.2 1.134e-06 1.2
+ 1.13405e-06 0 1.17e-06 0 1.17005e-06 1.2 1.174e-06 1.2 1.17405e-06 0 1.21e-06 0
+ 1.21005e-06 1.2 1.214e-06 1.2 1.21405e-06 0 1.25e-06 0 1.25005e-06 1.2 1.254e-06 1.2
+ 1.25405e-06 0 1.29e-06 0 1.29005e-06 1.2 1.294e-06 1.2 1.29405e-06 0 1.33e-06 0
+ 1.33005e-06 1.2 1.334e-06 1.2 1.33405e-06 0 1.37e-06 0 1.37005e-06 1.2 1.374e-06 1.2
+ 1.37405e-06 0 1.41e-06 0 1.41005e-06 1.2 1.414e-06 1.2 1.41405e-06 0 1.45e-06 0
+ 1.45005e-06 1.2 1.454e-06 1.2 1.45405e-06 0 1.49e-06 0 1.49005e-06 1.2 1.494e-06 1.2
+ 1.49405e-06 0 1.53e-06 0 1.53005e-06 1.2 1.534e-06 1.2 1.53405e-06 0 1.57e-06 0
+ 1.57005e-06 1.2 1.574e-06 1.2 1.57405e-06 0 1.61e-06 0 1.61005e-06 1.2 1.614e-06 1.2
+ 1.61405e-06 0 1.65e-06 0 1.65005e-06 1.2 1.654e-06 1.2 1.65405e-06 0 1.69e-06 0
+ 1.69005e-06 1.2 1.694e-06 1.2 1.69405e-06 0 1.73e-06 0 1.73005e-06 1.2 1.734e-06 1.2
+ 1.73405e-06 0 1.77e-06 0 1.77005e-06 1.2 1.774e-06 1.2 1.77405e-06 0 1.81e-06 0
+ 1.81005e-06 1.2 1.814e-06 1.2 1.81405e-06 0 1.85e-06 0 1.85005e-06 1.2 1.854e-06 1.2
+ 1.85405e-06 0 1.89e-06 0 1.89005e-06 1.2 1.894e-06 1.2 1.89405e-06 0 1.93e-06 0
+ 1.93005e-06 1.2 1.934e-06 1.2 1.93405e-06 0 1.97e-06 0 1.97005e-06 1.2 1.974e-06 1.2
+ 1.97405e-06 0 2.1e-06 0)
.ends macro
