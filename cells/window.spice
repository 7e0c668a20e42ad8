* window comparator block

.subckt window VDD VSS VREF VOUT CMPCLK PD WIN1 WIN0 APPR BELOW ABOVE

* ladder and edge selection
* Both multiplexers carry the approach input, so the two edges see the same
* devices. APPR puts T840 on the upper edge, and the lower one never selects it.
Xladder VDD VSS VREF PD T840 T880 T890 T895 T905 T910 T920 ladder
Xmuxlo VDD VSS WIN1 WIN0 VSS T895 T890 T880 T840 VLO tap_mux
Xmuxhi VDD VSS WIN1 WIN0 APPR T905 T910 T920 T840 VHI tap_mux

* tail bias
Xbias VDD VSS VREF PD NBIAS bias

* lower edge: BELOW is high while VOUT is under VLO
Xprelo VDD VSS NBIAS VLO VOUT PLOP PLON preamp
Xcmplo VDD VSS CMPCLK PLOP PLON BELOW strongarm

* upper edge: ABOVE is high while VOUT is over VHI (T840 while APPR is high)
Xprehi VDD VSS NBIAS VOUT VHI PHIP PHIN preamp
Xcmphi VDD VSS CMPCLK PHIP PHIN ABOVE strongarm

.ends window
