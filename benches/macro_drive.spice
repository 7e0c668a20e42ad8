* macro drive and pin sources

* supplies through their source impedance
Vsupply VDDS 0 {vdd}
Rsupply VDDS VDD 0.5
Vreference VREFS 0 {vref}
Rreference VREFS VREF 100

* clock from a 50 Ohm source
Vclock CLKS 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclock CLKS CLK 50

* control pins through 1 kOhm with 200 ps edges
Vpd PDS 0 PWL(0 {vdd*pd_start} {t_pd} {vdd*pd_start} {t_pd+200p} {vdd*pd_end})
Rpd PDS PD 1k
Vtm TMS 0 PWL(0 {vdd*tm_start} {t_tm} {vdd*tm_start} {t_tm+200p} 0)
Rtm TMS TM 1k
Vwin1 WIN1S 0 {window_mv > 30 ? vdd : 0}
Rwin1 WIN1S WIN1 1k
Vwin0 WIN0S 0 {(window_mv > 15) && (window_mv < 30) ? vdd : 0}
Rwin0 WIN0S WIN0 1k
Vgain1 GAIN1S 0 {gain > 2 ? vdd : 0}
Rgain1 GAIN1S GAIN1 1k
Vgain0 GAIN0S 0 {(gain == 2) || (gain == 4) ? vdd : 0}
Rgain0 GAIN0S GAIN0 1k
Vtcode6 TCODE6S 0 {vdd*(floor(tcode_start/64) - 2*floor(tcode_start/128))}
Rtcode6 TCODE6S TCODE6 1k
Vtcode5 TCODE5S 0 {vdd*(floor(tcode_start/32) - 2*floor(tcode_start/64))}
Rtcode5 TCODE5S TCODE5 1k
Vtcode4 TCODE4S 0 {vdd*(floor(tcode_start/16) - 2*floor(tcode_start/32))}
Rtcode4 TCODE4S TCODE4 1k
Vtcode3 TCODE3S 0 {vdd*(floor(tcode_start/8) - 2*floor(tcode_start/16))}
Rtcode3 TCODE3S TCODE3 1k
Vtcode2 TCODE2S 0 {vdd*(floor(tcode_start/4) - 2*floor(tcode_start/8))}
Rtcode2 TCODE2S TCODE2 1k
Vtcode1 TCODE1S 0 {vdd*(floor(tcode_start/2) - 2*floor(tcode_start/4))}
Rtcode1 TCODE1S TCODE1 1k
Vtcode0 TCODE0S 0 {vdd*(floor(tcode_start/1) - 2*floor(tcode_start/2))}
Rtcode0 TCODE0S TCODE0 1k

* macro, pin loads and the domain's decap
Xdut VDD 0 VREF VOUTPIN CLK PD WIN1 WIN0 GAIN1 GAIN0 TM
+ TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 BELOW ABOVE picoregulator
Cbelow BELOW 0 100f
Cabove ABOVE 0 100f
Vsense VOUTPIN VOUT 0
Cdecap VOUT 0 1n
