* window comparator block

.subckt window VDD VSS VREF VOUT CMPCLK PD WIN1 WIN0 BELOW ABOVE

* ladder and edge selection
Xladder VDD VSS VREF PD T840 T880 T890 T895 T905 T910 T920 ladder
Xmuxlo VDD VSS WIN1 WIN0 T895 T890 T880 VLO tap_mux
Xmuxhi VDD VSS WIN1 WIN0 T905 T910 T920 VHI tap_mux

* tail bias
Xbias VDD VSS VREF PD NBIAS bias

* lower edge: BELOW is high while VOUT is under VLO
Xprelo VDD VSS NBIAS VLO VOUT PLOP PLON preamp
Xcmplo VDD VSS CMPCLK PLOP PLON BELOW strongarm

* upper edge: ABOVE is high while VOUT is over VHI
Xprehi VDD VSS NBIAS VOUT VHI PHIP PHIN preamp
Xcmphi VDD VSS CMPCLK PHIP PHIN ABOVE strongarm

.ends window
