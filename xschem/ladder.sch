v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 80 0 0 {name=p3 lab=VREF}
C {ipin.sym} -500 120 0 0 {name=p4 lab=PD}
C {opin.sym} -500 160 0 0 {name=p11 lab=T840}
C {opin.sym} -500 200 0 0 {name=p5 lab=T880}
C {opin.sym} -500 240 0 0 {name=p6 lab=T890}
C {opin.sym} -500 280 0 0 {name=p7 lab=T895}
C {opin.sym} -500 320 0 0 {name=p8 lab=T905}
C {opin.sym} -500 360 0 0 {name=p9 lab=T910}
C {opin.sym} -500 400 0 0 {name=p10 lab=T920}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R200 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=n199}
T {200 units of 500 Ohm give 5 mV taps; 7 um2 each keeps the tap ratio within 0.2 mV} 45 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R199 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=n199}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=n198}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R198 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=n198}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=n197}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R197 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=n197}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=n196}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R196 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 lab=n196}
C {lab_pin.sym} 1280 30 0 0 {name=l10 lab=n195}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R195 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=n195}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=n194}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R194 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l13 lab=n194}
C {lab_pin.sym} 0 250 0 0 {name=l14 lab=n193}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=R193 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 0 {name=l15 lab=n193}
C {lab_pin.sym} 320 250 0 0 {name=l16 lab=n192}
C {sg13g2_pr/rppd.sym} 640 220 0 0 {name=R192 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 190 0 0 {name=l17 lab=n192}
C {lab_pin.sym} 640 250 0 0 {name=l18 lab=n191}
C {sg13g2_pr/rppd.sym} 960 220 0 0 {name=R191 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 190 0 0 {name=l19 lab=n191}
C {lab_pin.sym} 960 250 0 0 {name=l20 lab=n190}
C {sg13g2_pr/rppd.sym} 1280 220 0 0 {name=R190 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 190 0 0 {name=l21 lab=n190}
C {lab_pin.sym} 1280 250 0 0 {name=l22 lab=n189}
C {sg13g2_pr/rppd.sym} 1600 220 0 0 {name=R189 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 190 0 0 {name=l23 lab=n189}
C {lab_pin.sym} 1600 250 0 0 {name=l24 lab=n188}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R188 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 0 {name=l25 lab=n188}
C {lab_pin.sym} 0 470 0 0 {name=l26 lab=n187}
C {sg13g2_pr/rppd.sym} 320 440 0 0 {name=R187 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 410 0 0 {name=l27 lab=n187}
C {lab_pin.sym} 320 470 0 0 {name=l28 lab=n186}
C {sg13g2_pr/rppd.sym} 640 440 0 0 {name=R186 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 410 0 0 {name=l29 lab=n186}
C {lab_pin.sym} 640 470 0 0 {name=l30 lab=n185}
C {sg13g2_pr/rppd.sym} 960 440 0 0 {name=R185 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 410 0 0 {name=l31 lab=n185}
C {lab_pin.sym} 960 470 0 0 {name=l32 lab=T920}
C {sg13g2_pr/rppd.sym} 1280 440 0 0 {name=R184 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 410 0 0 {name=l33 lab=T920}
C {lab_pin.sym} 1280 470 0 0 {name=l34 lab=n183}
C {sg13g2_pr/rppd.sym} 1600 440 0 0 {name=R183 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 410 0 0 {name=l35 lab=n183}
C {lab_pin.sym} 1600 470 0 0 {name=l36 lab=T910}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R182 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l37 lab=T910}
C {lab_pin.sym} 0 690 0 0 {name=l38 lab=T905}
C {sg13g2_pr/rppd.sym} 320 660 0 0 {name=R181 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 630 0 0 {name=l39 lab=T905}
C {lab_pin.sym} 320 690 0 0 {name=l40 lab=n180}
C {sg13g2_pr/rppd.sym} 640 660 0 0 {name=R180 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 630 0 0 {name=l41 lab=n180}
C {lab_pin.sym} 640 690 0 0 {name=l42 lab=T895}
C {sg13g2_pr/rppd.sym} 960 660 0 0 {name=R179 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 630 0 0 {name=l43 lab=T895}
C {lab_pin.sym} 960 690 0 0 {name=l44 lab=T890}
C {sg13g2_pr/rppd.sym} 1280 660 0 0 {name=R178 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 630 0 0 {name=l45 lab=T890}
C {lab_pin.sym} 1280 690 0 0 {name=l46 lab=n177}
C {sg13g2_pr/rppd.sym} 1600 660 0 0 {name=R177 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 630 0 0 {name=l47 lab=n177}
C {lab_pin.sym} 1600 690 0 0 {name=l48 lab=T880}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R176 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l49 lab=T880}
C {lab_pin.sym} 0 910 0 0 {name=l50 lab=n175}
C {sg13g2_pr/rppd.sym} 320 880 0 0 {name=R175 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 850 0 0 {name=l51 lab=n175}
C {lab_pin.sym} 320 910 0 0 {name=l52 lab=n174}
C {sg13g2_pr/rppd.sym} 640 880 0 0 {name=R174 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 850 0 0 {name=l53 lab=n174}
C {lab_pin.sym} 640 910 0 0 {name=l54 lab=n173}
C {sg13g2_pr/rppd.sym} 960 880 0 0 {name=R173 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 850 0 0 {name=l55 lab=n173}
C {lab_pin.sym} 960 910 0 0 {name=l56 lab=n172}
C {sg13g2_pr/rppd.sym} 1280 880 0 0 {name=R172 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 850 0 0 {name=l57 lab=n172}
C {lab_pin.sym} 1280 910 0 0 {name=l58 lab=n171}
C {sg13g2_pr/rppd.sym} 1600 880 0 0 {name=R171 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 850 0 0 {name=l59 lab=n171}
C {lab_pin.sym} 1600 910 0 0 {name=l60 lab=n170}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R170 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l61 lab=n170}
C {lab_pin.sym} 0 1130 0 0 {name=l62 lab=n169}
C {sg13g2_pr/rppd.sym} 320 1100 0 0 {name=R169 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1070 0 0 {name=l63 lab=n169}
C {lab_pin.sym} 320 1130 0 0 {name=l64 lab=T840}
C {sg13g2_pr/rppd.sym} 640 1100 0 0 {name=R168 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1070 0 0 {name=l65 lab=T840}
C {lab_pin.sym} 640 1130 0 0 {name=l66 lab=n167}
C {sg13g2_pr/rppd.sym} 960 1100 0 0 {name=R167 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1070 0 0 {name=l67 lab=n167}
C {lab_pin.sym} 960 1130 0 0 {name=l68 lab=n166}
C {sg13g2_pr/rppd.sym} 1280 1100 0 0 {name=R166 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1070 0 0 {name=l69 lab=n166}
C {lab_pin.sym} 1280 1130 0 0 {name=l70 lab=n165}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=R165 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1070 0 0 {name=l71 lab=n165}
C {lab_pin.sym} 1600 1130 0 0 {name=l72 lab=n164}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=R164 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l73 lab=n164}
C {lab_pin.sym} 0 1350 0 0 {name=l74 lab=n163}
C {sg13g2_pr/rppd.sym} 320 1320 0 0 {name=R163 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1290 0 0 {name=l75 lab=n163}
C {lab_pin.sym} 320 1350 0 0 {name=l76 lab=n162}
C {sg13g2_pr/rppd.sym} 640 1320 0 0 {name=R162 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1290 0 0 {name=l77 lab=n162}
C {lab_pin.sym} 640 1350 0 0 {name=l78 lab=n161}
C {sg13g2_pr/rppd.sym} 960 1320 0 0 {name=R161 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1290 0 0 {name=l79 lab=n161}
C {lab_pin.sym} 960 1350 0 0 {name=l80 lab=n160}
C {sg13g2_pr/rppd.sym} 1280 1320 0 0 {name=R160 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1290 0 0 {name=l81 lab=n160}
C {lab_pin.sym} 1280 1350 0 0 {name=l82 lab=n159}
C {sg13g2_pr/rppd.sym} 1600 1320 0 0 {name=R159 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1290 0 0 {name=l83 lab=n159}
C {lab_pin.sym} 1600 1350 0 0 {name=l84 lab=n158}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=R158 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l85 lab=n158}
C {lab_pin.sym} 0 1570 0 0 {name=l86 lab=n157}
C {sg13g2_pr/rppd.sym} 320 1540 0 0 {name=R157 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1510 0 0 {name=l87 lab=n157}
C {lab_pin.sym} 320 1570 0 0 {name=l88 lab=n156}
C {sg13g2_pr/rppd.sym} 640 1540 0 0 {name=R156 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1510 0 0 {name=l89 lab=n156}
C {lab_pin.sym} 640 1570 0 0 {name=l90 lab=n155}
C {sg13g2_pr/rppd.sym} 960 1540 0 0 {name=R155 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1510 0 0 {name=l91 lab=n155}
C {lab_pin.sym} 960 1570 0 0 {name=l92 lab=n154}
C {sg13g2_pr/rppd.sym} 1280 1540 0 0 {name=R154 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1510 0 0 {name=l93 lab=n154}
C {lab_pin.sym} 1280 1570 0 0 {name=l94 lab=n153}
C {sg13g2_pr/rppd.sym} 1600 1540 0 0 {name=R153 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1510 0 0 {name=l95 lab=n153}
C {lab_pin.sym} 1600 1570 0 0 {name=l96 lab=n152}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=R152 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l97 lab=n152}
C {lab_pin.sym} 0 1790 0 0 {name=l98 lab=n151}
C {sg13g2_pr/rppd.sym} 320 1760 0 0 {name=R151 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1730 0 0 {name=l99 lab=n151}
C {lab_pin.sym} 320 1790 0 0 {name=l100 lab=n150}
C {sg13g2_pr/rppd.sym} 640 1760 0 0 {name=R150 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1730 0 0 {name=l101 lab=n150}
C {lab_pin.sym} 640 1790 0 0 {name=l102 lab=n149}
C {sg13g2_pr/rppd.sym} 960 1760 0 0 {name=R149 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1730 0 0 {name=l103 lab=n149}
C {lab_pin.sym} 960 1790 0 0 {name=l104 lab=n148}
C {sg13g2_pr/rppd.sym} 1280 1760 0 0 {name=R148 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1730 0 0 {name=l105 lab=n148}
C {lab_pin.sym} 1280 1790 0 0 {name=l106 lab=n147}
C {sg13g2_pr/rppd.sym} 1600 1760 0 0 {name=R147 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1730 0 0 {name=l107 lab=n147}
C {lab_pin.sym} 1600 1790 0 0 {name=l108 lab=n146}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=R146 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1950 0 0 {name=l109 lab=n146}
C {lab_pin.sym} 0 2010 0 0 {name=l110 lab=n145}
C {sg13g2_pr/rppd.sym} 320 1980 0 0 {name=R145 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1950 0 0 {name=l111 lab=n145}
C {lab_pin.sym} 320 2010 0 0 {name=l112 lab=n144}
C {sg13g2_pr/rppd.sym} 640 1980 0 0 {name=R144 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1950 0 0 {name=l113 lab=n144}
C {lab_pin.sym} 640 2010 0 0 {name=l114 lab=n143}
C {sg13g2_pr/rppd.sym} 960 1980 0 0 {name=R143 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1950 0 0 {name=l115 lab=n143}
C {lab_pin.sym} 960 2010 0 0 {name=l116 lab=n142}
C {sg13g2_pr/rppd.sym} 1280 1980 0 0 {name=R142 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1950 0 0 {name=l117 lab=n142}
C {lab_pin.sym} 1280 2010 0 0 {name=l118 lab=n141}
C {sg13g2_pr/rppd.sym} 1600 1980 0 0 {name=R141 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1950 0 0 {name=l119 lab=n141}
C {lab_pin.sym} 1600 2010 0 0 {name=l120 lab=n140}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=R140 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l121 lab=n140}
C {lab_pin.sym} 0 2230 0 0 {name=l122 lab=n139}
C {sg13g2_pr/rppd.sym} 320 2200 0 0 {name=R139 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2170 0 0 {name=l123 lab=n139}
C {lab_pin.sym} 320 2230 0 0 {name=l124 lab=n138}
C {sg13g2_pr/rppd.sym} 640 2200 0 0 {name=R138 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2170 0 0 {name=l125 lab=n138}
C {lab_pin.sym} 640 2230 0 0 {name=l126 lab=n137}
C {sg13g2_pr/rppd.sym} 960 2200 0 0 {name=R137 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2170 0 0 {name=l127 lab=n137}
C {lab_pin.sym} 960 2230 0 0 {name=l128 lab=n136}
C {sg13g2_pr/rppd.sym} 1280 2200 0 0 {name=R136 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2170 0 0 {name=l129 lab=n136}
C {lab_pin.sym} 1280 2230 0 0 {name=l130 lab=n135}
C {sg13g2_pr/rppd.sym} 1600 2200 0 0 {name=R135 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2170 0 0 {name=l131 lab=n135}
C {lab_pin.sym} 1600 2230 0 0 {name=l132 lab=n134}
C {sg13g2_pr/rppd.sym} 0 2420 0 0 {name=R134 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2390 0 0 {name=l133 lab=n134}
C {lab_pin.sym} 0 2450 0 0 {name=l134 lab=n133}
C {sg13g2_pr/rppd.sym} 320 2420 0 0 {name=R133 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2390 0 0 {name=l135 lab=n133}
C {lab_pin.sym} 320 2450 0 0 {name=l136 lab=n132}
C {sg13g2_pr/rppd.sym} 640 2420 0 0 {name=R132 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2390 0 0 {name=l137 lab=n132}
C {lab_pin.sym} 640 2450 0 0 {name=l138 lab=n131}
C {sg13g2_pr/rppd.sym} 960 2420 0 0 {name=R131 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2390 0 0 {name=l139 lab=n131}
C {lab_pin.sym} 960 2450 0 0 {name=l140 lab=n130}
C {sg13g2_pr/rppd.sym} 1280 2420 0 0 {name=R130 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2390 0 0 {name=l141 lab=n130}
C {lab_pin.sym} 1280 2450 0 0 {name=l142 lab=n129}
C {sg13g2_pr/rppd.sym} 1600 2420 0 0 {name=R129 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2390 0 0 {name=l143 lab=n129}
C {lab_pin.sym} 1600 2450 0 0 {name=l144 lab=n128}
C {sg13g2_pr/rppd.sym} 0 2640 0 0 {name=R128 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2610 0 0 {name=l145 lab=n128}
C {lab_pin.sym} 0 2670 0 0 {name=l146 lab=n127}
C {sg13g2_pr/rppd.sym} 320 2640 0 0 {name=R127 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2610 0 0 {name=l147 lab=n127}
C {lab_pin.sym} 320 2670 0 0 {name=l148 lab=n126}
C {sg13g2_pr/rppd.sym} 640 2640 0 0 {name=R126 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2610 0 0 {name=l149 lab=n126}
C {lab_pin.sym} 640 2670 0 0 {name=l150 lab=n125}
C {sg13g2_pr/rppd.sym} 960 2640 0 0 {name=R125 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2610 0 0 {name=l151 lab=n125}
C {lab_pin.sym} 960 2670 0 0 {name=l152 lab=n124}
C {sg13g2_pr/rppd.sym} 1280 2640 0 0 {name=R124 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2610 0 0 {name=l153 lab=n124}
C {lab_pin.sym} 1280 2670 0 0 {name=l154 lab=n123}
C {sg13g2_pr/rppd.sym} 1600 2640 0 0 {name=R123 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2610 0 0 {name=l155 lab=n123}
C {lab_pin.sym} 1600 2670 0 0 {name=l156 lab=n122}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=R122 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l157 lab=n122}
C {lab_pin.sym} 0 2890 0 0 {name=l158 lab=n121}
C {sg13g2_pr/rppd.sym} 320 2860 0 0 {name=R121 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2830 0 0 {name=l159 lab=n121}
C {lab_pin.sym} 320 2890 0 0 {name=l160 lab=n120}
C {sg13g2_pr/rppd.sym} 640 2860 0 0 {name=R120 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2830 0 0 {name=l161 lab=n120}
C {lab_pin.sym} 640 2890 0 0 {name=l162 lab=n119}
C {sg13g2_pr/rppd.sym} 960 2860 0 0 {name=R119 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2830 0 0 {name=l163 lab=n119}
C {lab_pin.sym} 960 2890 0 0 {name=l164 lab=n118}
C {sg13g2_pr/rppd.sym} 1280 2860 0 0 {name=R118 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2830 0 0 {name=l165 lab=n118}
C {lab_pin.sym} 1280 2890 0 0 {name=l166 lab=n117}
C {sg13g2_pr/rppd.sym} 1600 2860 0 0 {name=R117 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2830 0 0 {name=l167 lab=n117}
C {lab_pin.sym} 1600 2890 0 0 {name=l168 lab=n116}
C {sg13g2_pr/rppd.sym} 0 3080 0 0 {name=R116 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3050 0 0 {name=l169 lab=n116}
C {lab_pin.sym} 0 3110 0 0 {name=l170 lab=n115}
C {sg13g2_pr/rppd.sym} 320 3080 0 0 {name=R115 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3050 0 0 {name=l171 lab=n115}
C {lab_pin.sym} 320 3110 0 0 {name=l172 lab=n114}
C {sg13g2_pr/rppd.sym} 640 3080 0 0 {name=R114 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3050 0 0 {name=l173 lab=n114}
C {lab_pin.sym} 640 3110 0 0 {name=l174 lab=n113}
C {sg13g2_pr/rppd.sym} 960 3080 0 0 {name=R113 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3050 0 0 {name=l175 lab=n113}
C {lab_pin.sym} 960 3110 0 0 {name=l176 lab=n112}
C {sg13g2_pr/rppd.sym} 1280 3080 0 0 {name=R112 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3050 0 0 {name=l177 lab=n112}
C {lab_pin.sym} 1280 3110 0 0 {name=l178 lab=n111}
C {sg13g2_pr/rppd.sym} 1600 3080 0 0 {name=R111 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3050 0 0 {name=l179 lab=n111}
C {lab_pin.sym} 1600 3110 0 0 {name=l180 lab=n110}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=R110 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3270 0 0 {name=l181 lab=n110}
C {lab_pin.sym} 0 3330 0 0 {name=l182 lab=n109}
C {sg13g2_pr/rppd.sym} 320 3300 0 0 {name=R109 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3270 0 0 {name=l183 lab=n109}
C {lab_pin.sym} 320 3330 0 0 {name=l184 lab=n108}
C {sg13g2_pr/rppd.sym} 640 3300 0 0 {name=R108 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3270 0 0 {name=l185 lab=n108}
C {lab_pin.sym} 640 3330 0 0 {name=l186 lab=n107}
C {sg13g2_pr/rppd.sym} 960 3300 0 0 {name=R107 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3270 0 0 {name=l187 lab=n107}
C {lab_pin.sym} 960 3330 0 0 {name=l188 lab=n106}
C {sg13g2_pr/rppd.sym} 1280 3300 0 0 {name=R106 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3270 0 0 {name=l189 lab=n106}
C {lab_pin.sym} 1280 3330 0 0 {name=l190 lab=n105}
C {sg13g2_pr/rppd.sym} 1600 3300 0 0 {name=R105 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3270 0 0 {name=l191 lab=n105}
C {lab_pin.sym} 1600 3330 0 0 {name=l192 lab=n104}
C {sg13g2_pr/rppd.sym} 0 3520 0 0 {name=R104 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3490 0 0 {name=l193 lab=n104}
C {lab_pin.sym} 0 3550 0 0 {name=l194 lab=n103}
C {sg13g2_pr/rppd.sym} 320 3520 0 0 {name=R103 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3490 0 0 {name=l195 lab=n103}
C {lab_pin.sym} 320 3550 0 0 {name=l196 lab=n102}
C {sg13g2_pr/rppd.sym} 640 3520 0 0 {name=R102 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3490 0 0 {name=l197 lab=n102}
C {lab_pin.sym} 640 3550 0 0 {name=l198 lab=n101}
C {sg13g2_pr/rppd.sym} 960 3520 0 0 {name=R101 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3490 0 0 {name=l199 lab=n101}
C {lab_pin.sym} 960 3550 0 0 {name=l200 lab=n100}
C {sg13g2_pr/rppd.sym} 1280 3520 0 0 {name=R100 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3490 0 0 {name=l201 lab=n100}
C {lab_pin.sym} 1280 3550 0 0 {name=l202 lab=n99}
C {sg13g2_pr/rppd.sym} 1600 3520 0 0 {name=R99 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3490 0 0 {name=l203 lab=n99}
C {lab_pin.sym} 1600 3550 0 0 {name=l204 lab=n98}
C {sg13g2_pr/rppd.sym} 0 3740 0 0 {name=R98 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3710 0 0 {name=l205 lab=n98}
C {lab_pin.sym} 0 3770 0 0 {name=l206 lab=n97}
C {sg13g2_pr/rppd.sym} 320 3740 0 0 {name=R97 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3710 0 0 {name=l207 lab=n97}
C {lab_pin.sym} 320 3770 0 0 {name=l208 lab=n96}
C {sg13g2_pr/rppd.sym} 640 3740 0 0 {name=R96 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3710 0 0 {name=l209 lab=n96}
C {lab_pin.sym} 640 3770 0 0 {name=l210 lab=n95}
C {sg13g2_pr/rppd.sym} 960 3740 0 0 {name=R95 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3710 0 0 {name=l211 lab=n95}
C {lab_pin.sym} 960 3770 0 0 {name=l212 lab=n94}
C {sg13g2_pr/rppd.sym} 1280 3740 0 0 {name=R94 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3710 0 0 {name=l213 lab=n94}
C {lab_pin.sym} 1280 3770 0 0 {name=l214 lab=n93}
C {sg13g2_pr/rppd.sym} 1600 3740 0 0 {name=R93 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3710 0 0 {name=l215 lab=n93}
C {lab_pin.sym} 1600 3770 0 0 {name=l216 lab=n92}
C {sg13g2_pr/rppd.sym} 0 3960 0 0 {name=R92 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3930 0 0 {name=l217 lab=n92}
C {lab_pin.sym} 0 3990 0 0 {name=l218 lab=n91}
C {sg13g2_pr/rppd.sym} 320 3960 0 0 {name=R91 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3930 0 0 {name=l219 lab=n91}
C {lab_pin.sym} 320 3990 0 0 {name=l220 lab=n90}
C {sg13g2_pr/rppd.sym} 640 3960 0 0 {name=R90 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3930 0 0 {name=l221 lab=n90}
C {lab_pin.sym} 640 3990 0 0 {name=l222 lab=n89}
C {sg13g2_pr/rppd.sym} 960 3960 0 0 {name=R89 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3930 0 0 {name=l223 lab=n89}
C {lab_pin.sym} 960 3990 0 0 {name=l224 lab=n88}
C {sg13g2_pr/rppd.sym} 1280 3960 0 0 {name=R88 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3930 0 0 {name=l225 lab=n88}
C {lab_pin.sym} 1280 3990 0 0 {name=l226 lab=n87}
C {sg13g2_pr/rppd.sym} 1600 3960 0 0 {name=R87 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3930 0 0 {name=l227 lab=n87}
C {lab_pin.sym} 1600 3990 0 0 {name=l228 lab=n86}
C {sg13g2_pr/rppd.sym} 0 4180 0 0 {name=R86 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4150 0 0 {name=l229 lab=n86}
C {lab_pin.sym} 0 4210 0 0 {name=l230 lab=n85}
C {sg13g2_pr/rppd.sym} 320 4180 0 0 {name=R85 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 4150 0 0 {name=l231 lab=n85}
C {lab_pin.sym} 320 4210 0 0 {name=l232 lab=n84}
C {sg13g2_pr/rppd.sym} 640 4180 0 0 {name=R84 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 4150 0 0 {name=l233 lab=n84}
C {lab_pin.sym} 640 4210 0 0 {name=l234 lab=n83}
C {sg13g2_pr/rppd.sym} 960 4180 0 0 {name=R83 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 4150 0 0 {name=l235 lab=n83}
C {lab_pin.sym} 960 4210 0 0 {name=l236 lab=n82}
C {sg13g2_pr/rppd.sym} 1280 4180 0 0 {name=R82 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 4150 0 0 {name=l237 lab=n82}
C {lab_pin.sym} 1280 4210 0 0 {name=l238 lab=n81}
C {sg13g2_pr/rppd.sym} 1600 4180 0 0 {name=R81 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 4150 0 0 {name=l239 lab=n81}
C {lab_pin.sym} 1600 4210 0 0 {name=l240 lab=n80}
C {sg13g2_pr/rppd.sym} 0 4400 0 0 {name=R80 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4370 0 0 {name=l241 lab=n80}
C {lab_pin.sym} 0 4430 0 0 {name=l242 lab=n79}
C {sg13g2_pr/rppd.sym} 320 4400 0 0 {name=R79 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 4370 0 0 {name=l243 lab=n79}
C {lab_pin.sym} 320 4430 0 0 {name=l244 lab=n78}
C {sg13g2_pr/rppd.sym} 640 4400 0 0 {name=R78 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 4370 0 0 {name=l245 lab=n78}
C {lab_pin.sym} 640 4430 0 0 {name=l246 lab=n77}
C {sg13g2_pr/rppd.sym} 960 4400 0 0 {name=R77 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 4370 0 0 {name=l247 lab=n77}
C {lab_pin.sym} 960 4430 0 0 {name=l248 lab=n76}
C {sg13g2_pr/rppd.sym} 1280 4400 0 0 {name=R76 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 4370 0 0 {name=l249 lab=n76}
C {lab_pin.sym} 1280 4430 0 0 {name=l250 lab=n75}
C {sg13g2_pr/rppd.sym} 1600 4400 0 0 {name=R75 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 4370 0 0 {name=l251 lab=n75}
C {lab_pin.sym} 1600 4430 0 0 {name=l252 lab=n74}
C {sg13g2_pr/rppd.sym} 0 4620 0 0 {name=R74 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4590 0 0 {name=l253 lab=n74}
C {lab_pin.sym} 0 4650 0 0 {name=l254 lab=n73}
C {sg13g2_pr/rppd.sym} 320 4620 0 0 {name=R73 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 4590 0 0 {name=l255 lab=n73}
C {lab_pin.sym} 320 4650 0 0 {name=l256 lab=n72}
C {sg13g2_pr/rppd.sym} 640 4620 0 0 {name=R72 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 4590 0 0 {name=l257 lab=n72}
C {lab_pin.sym} 640 4650 0 0 {name=l258 lab=n71}
C {sg13g2_pr/rppd.sym} 960 4620 0 0 {name=R71 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 4590 0 0 {name=l259 lab=n71}
C {lab_pin.sym} 960 4650 0 0 {name=l260 lab=n70}
C {sg13g2_pr/rppd.sym} 1280 4620 0 0 {name=R70 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 4590 0 0 {name=l261 lab=n70}
C {lab_pin.sym} 1280 4650 0 0 {name=l262 lab=n69}
C {sg13g2_pr/rppd.sym} 1600 4620 0 0 {name=R69 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 4590 0 0 {name=l263 lab=n69}
C {lab_pin.sym} 1600 4650 0 0 {name=l264 lab=n68}
C {sg13g2_pr/rppd.sym} 0 4840 0 0 {name=R68 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4810 0 0 {name=l265 lab=n68}
C {lab_pin.sym} 0 4870 0 0 {name=l266 lab=n67}
C {sg13g2_pr/rppd.sym} 320 4840 0 0 {name=R67 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 4810 0 0 {name=l267 lab=n67}
C {lab_pin.sym} 320 4870 0 0 {name=l268 lab=n66}
C {sg13g2_pr/rppd.sym} 640 4840 0 0 {name=R66 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 4810 0 0 {name=l269 lab=n66}
C {lab_pin.sym} 640 4870 0 0 {name=l270 lab=n65}
C {sg13g2_pr/rppd.sym} 960 4840 0 0 {name=R65 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 4810 0 0 {name=l271 lab=n65}
C {lab_pin.sym} 960 4870 0 0 {name=l272 lab=n64}
C {sg13g2_pr/rppd.sym} 1280 4840 0 0 {name=R64 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 4810 0 0 {name=l273 lab=n64}
C {lab_pin.sym} 1280 4870 0 0 {name=l274 lab=n63}
C {sg13g2_pr/rppd.sym} 1600 4840 0 0 {name=R63 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 4810 0 0 {name=l275 lab=n63}
C {lab_pin.sym} 1600 4870 0 0 {name=l276 lab=n62}
C {sg13g2_pr/rppd.sym} 0 5060 0 0 {name=R62 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5030 0 0 {name=l277 lab=n62}
C {lab_pin.sym} 0 5090 0 0 {name=l278 lab=n61}
C {sg13g2_pr/rppd.sym} 320 5060 0 0 {name=R61 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 5030 0 0 {name=l279 lab=n61}
C {lab_pin.sym} 320 5090 0 0 {name=l280 lab=n60}
C {sg13g2_pr/rppd.sym} 640 5060 0 0 {name=R60 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 5030 0 0 {name=l281 lab=n60}
C {lab_pin.sym} 640 5090 0 0 {name=l282 lab=n59}
C {sg13g2_pr/rppd.sym} 960 5060 0 0 {name=R59 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 5030 0 0 {name=l283 lab=n59}
C {lab_pin.sym} 960 5090 0 0 {name=l284 lab=n58}
C {sg13g2_pr/rppd.sym} 1280 5060 0 0 {name=R58 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 5030 0 0 {name=l285 lab=n58}
C {lab_pin.sym} 1280 5090 0 0 {name=l286 lab=n57}
C {sg13g2_pr/rppd.sym} 1600 5060 0 0 {name=R57 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 5030 0 0 {name=l287 lab=n57}
C {lab_pin.sym} 1600 5090 0 0 {name=l288 lab=n56}
C {sg13g2_pr/rppd.sym} 0 5280 0 0 {name=R56 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5250 0 0 {name=l289 lab=n56}
C {lab_pin.sym} 0 5310 0 0 {name=l290 lab=n55}
C {sg13g2_pr/rppd.sym} 320 5280 0 0 {name=R55 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 5250 0 0 {name=l291 lab=n55}
C {lab_pin.sym} 320 5310 0 0 {name=l292 lab=n54}
C {sg13g2_pr/rppd.sym} 640 5280 0 0 {name=R54 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 5250 0 0 {name=l293 lab=n54}
C {lab_pin.sym} 640 5310 0 0 {name=l294 lab=n53}
C {sg13g2_pr/rppd.sym} 960 5280 0 0 {name=R53 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 5250 0 0 {name=l295 lab=n53}
C {lab_pin.sym} 960 5310 0 0 {name=l296 lab=n52}
C {sg13g2_pr/rppd.sym} 1280 5280 0 0 {name=R52 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 5250 0 0 {name=l297 lab=n52}
C {lab_pin.sym} 1280 5310 0 0 {name=l298 lab=n51}
C {sg13g2_pr/rppd.sym} 1600 5280 0 0 {name=R51 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 5250 0 0 {name=l299 lab=n51}
C {lab_pin.sym} 1600 5310 0 0 {name=l300 lab=n50}
C {sg13g2_pr/rppd.sym} 0 5500 0 0 {name=R50 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5470 0 0 {name=l301 lab=n50}
C {lab_pin.sym} 0 5530 0 0 {name=l302 lab=n49}
C {sg13g2_pr/rppd.sym} 320 5500 0 0 {name=R49 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 5470 0 0 {name=l303 lab=n49}
C {lab_pin.sym} 320 5530 0 0 {name=l304 lab=n48}
C {sg13g2_pr/rppd.sym} 640 5500 0 0 {name=R48 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 5470 0 0 {name=l305 lab=n48}
C {lab_pin.sym} 640 5530 0 0 {name=l306 lab=n47}
C {sg13g2_pr/rppd.sym} 960 5500 0 0 {name=R47 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 5470 0 0 {name=l307 lab=n47}
C {lab_pin.sym} 960 5530 0 0 {name=l308 lab=n46}
C {sg13g2_pr/rppd.sym} 1280 5500 0 0 {name=R46 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 5470 0 0 {name=l309 lab=n46}
C {lab_pin.sym} 1280 5530 0 0 {name=l310 lab=n45}
C {sg13g2_pr/rppd.sym} 1600 5500 0 0 {name=R45 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 5470 0 0 {name=l311 lab=n45}
C {lab_pin.sym} 1600 5530 0 0 {name=l312 lab=n44}
C {sg13g2_pr/rppd.sym} 0 5720 0 0 {name=R44 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5690 0 0 {name=l313 lab=n44}
C {lab_pin.sym} 0 5750 0 0 {name=l314 lab=n43}
C {sg13g2_pr/rppd.sym} 320 5720 0 0 {name=R43 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 5690 0 0 {name=l315 lab=n43}
C {lab_pin.sym} 320 5750 0 0 {name=l316 lab=n42}
C {sg13g2_pr/rppd.sym} 640 5720 0 0 {name=R42 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 5690 0 0 {name=l317 lab=n42}
C {lab_pin.sym} 640 5750 0 0 {name=l318 lab=n41}
C {sg13g2_pr/rppd.sym} 960 5720 0 0 {name=R41 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 5690 0 0 {name=l319 lab=n41}
C {lab_pin.sym} 960 5750 0 0 {name=l320 lab=n40}
C {sg13g2_pr/rppd.sym} 1280 5720 0 0 {name=R40 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 5690 0 0 {name=l321 lab=n40}
C {lab_pin.sym} 1280 5750 0 0 {name=l322 lab=n39}
C {sg13g2_pr/rppd.sym} 1600 5720 0 0 {name=R39 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 5690 0 0 {name=l323 lab=n39}
C {lab_pin.sym} 1600 5750 0 0 {name=l324 lab=n38}
C {sg13g2_pr/rppd.sym} 0 5940 0 0 {name=R38 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5910 0 0 {name=l325 lab=n38}
C {lab_pin.sym} 0 5970 0 0 {name=l326 lab=n37}
C {sg13g2_pr/rppd.sym} 320 5940 0 0 {name=R37 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 5910 0 0 {name=l327 lab=n37}
C {lab_pin.sym} 320 5970 0 0 {name=l328 lab=n36}
C {sg13g2_pr/rppd.sym} 640 5940 0 0 {name=R36 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 5910 0 0 {name=l329 lab=n36}
C {lab_pin.sym} 640 5970 0 0 {name=l330 lab=n35}
C {sg13g2_pr/rppd.sym} 960 5940 0 0 {name=R35 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 5910 0 0 {name=l331 lab=n35}
C {lab_pin.sym} 960 5970 0 0 {name=l332 lab=n34}
C {sg13g2_pr/rppd.sym} 1280 5940 0 0 {name=R34 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 5910 0 0 {name=l333 lab=n34}
C {lab_pin.sym} 1280 5970 0 0 {name=l334 lab=n33}
C {sg13g2_pr/rppd.sym} 1600 5940 0 0 {name=R33 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 5910 0 0 {name=l335 lab=n33}
C {lab_pin.sym} 1600 5970 0 0 {name=l336 lab=n32}
C {sg13g2_pr/rppd.sym} 0 6160 0 0 {name=R32 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6130 0 0 {name=l337 lab=n32}
C {lab_pin.sym} 0 6190 0 0 {name=l338 lab=n31}
C {sg13g2_pr/rppd.sym} 320 6160 0 0 {name=R31 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 6130 0 0 {name=l339 lab=n31}
C {lab_pin.sym} 320 6190 0 0 {name=l340 lab=n30}
C {sg13g2_pr/rppd.sym} 640 6160 0 0 {name=R30 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 6130 0 0 {name=l341 lab=n30}
C {lab_pin.sym} 640 6190 0 0 {name=l342 lab=n29}
C {sg13g2_pr/rppd.sym} 960 6160 0 0 {name=R29 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 6130 0 0 {name=l343 lab=n29}
C {lab_pin.sym} 960 6190 0 0 {name=l344 lab=n28}
C {sg13g2_pr/rppd.sym} 1280 6160 0 0 {name=R28 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 6130 0 0 {name=l345 lab=n28}
C {lab_pin.sym} 1280 6190 0 0 {name=l346 lab=n27}
C {sg13g2_pr/rppd.sym} 1600 6160 0 0 {name=R27 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 6130 0 0 {name=l347 lab=n27}
C {lab_pin.sym} 1600 6190 0 0 {name=l348 lab=n26}
C {sg13g2_pr/rppd.sym} 0 6380 0 0 {name=R26 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6350 0 0 {name=l349 lab=n26}
C {lab_pin.sym} 0 6410 0 0 {name=l350 lab=n25}
C {sg13g2_pr/rppd.sym} 320 6380 0 0 {name=R25 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 6350 0 0 {name=l351 lab=n25}
C {lab_pin.sym} 320 6410 0 0 {name=l352 lab=n24}
C {sg13g2_pr/rppd.sym} 640 6380 0 0 {name=R24 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 6350 0 0 {name=l353 lab=n24}
C {lab_pin.sym} 640 6410 0 0 {name=l354 lab=n23}
C {sg13g2_pr/rppd.sym} 960 6380 0 0 {name=R23 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 6350 0 0 {name=l355 lab=n23}
C {lab_pin.sym} 960 6410 0 0 {name=l356 lab=n22}
C {sg13g2_pr/rppd.sym} 1280 6380 0 0 {name=R22 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 6350 0 0 {name=l357 lab=n22}
C {lab_pin.sym} 1280 6410 0 0 {name=l358 lab=n21}
C {sg13g2_pr/rppd.sym} 1600 6380 0 0 {name=R21 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 6350 0 0 {name=l359 lab=n21}
C {lab_pin.sym} 1600 6410 0 0 {name=l360 lab=n20}
C {sg13g2_pr/rppd.sym} 0 6600 0 0 {name=R20 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6570 0 0 {name=l361 lab=n20}
C {lab_pin.sym} 0 6630 0 0 {name=l362 lab=n19}
C {sg13g2_pr/rppd.sym} 320 6600 0 0 {name=R19 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 6570 0 0 {name=l363 lab=n19}
C {lab_pin.sym} 320 6630 0 0 {name=l364 lab=n18}
C {sg13g2_pr/rppd.sym} 640 6600 0 0 {name=R18 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 6570 0 0 {name=l365 lab=n18}
C {lab_pin.sym} 640 6630 0 0 {name=l366 lab=n17}
C {sg13g2_pr/rppd.sym} 960 6600 0 0 {name=R17 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 6570 0 0 {name=l367 lab=n17}
C {lab_pin.sym} 960 6630 0 0 {name=l368 lab=n16}
C {sg13g2_pr/rppd.sym} 1280 6600 0 0 {name=R16 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 6570 0 0 {name=l369 lab=n16}
C {lab_pin.sym} 1280 6630 0 0 {name=l370 lab=n15}
C {sg13g2_pr/rppd.sym} 1600 6600 0 0 {name=R15 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 6570 0 0 {name=l371 lab=n15}
C {lab_pin.sym} 1600 6630 0 0 {name=l372 lab=n14}
C {sg13g2_pr/rppd.sym} 0 6820 0 0 {name=R14 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 6790 0 0 {name=l373 lab=n14}
C {lab_pin.sym} 0 6850 0 0 {name=l374 lab=n13}
C {sg13g2_pr/rppd.sym} 320 6820 0 0 {name=R13 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 6790 0 0 {name=l375 lab=n13}
C {lab_pin.sym} 320 6850 0 0 {name=l376 lab=n12}
C {sg13g2_pr/rppd.sym} 640 6820 0 0 {name=R12 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 6790 0 0 {name=l377 lab=n12}
C {lab_pin.sym} 640 6850 0 0 {name=l378 lab=n11}
C {sg13g2_pr/rppd.sym} 960 6820 0 0 {name=R11 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 6790 0 0 {name=l379 lab=n11}
C {lab_pin.sym} 960 6850 0 0 {name=l380 lab=n10}
C {sg13g2_pr/rppd.sym} 1280 6820 0 0 {name=R10 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 6790 0 0 {name=l381 lab=n10}
C {lab_pin.sym} 1280 6850 0 0 {name=l382 lab=n9}
C {sg13g2_pr/rppd.sym} 1600 6820 0 0 {name=R9 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 6790 0 0 {name=l383 lab=n9}
C {lab_pin.sym} 1600 6850 0 0 {name=l384 lab=n8}
C {sg13g2_pr/rppd.sym} 0 7040 0 0 {name=R8 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 7010 0 0 {name=l385 lab=n8}
C {lab_pin.sym} 0 7070 0 0 {name=l386 lab=n7}
C {sg13g2_pr/rppd.sym} 320 7040 0 0 {name=R7 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 7010 0 0 {name=l387 lab=n7}
C {lab_pin.sym} 320 7070 0 0 {name=l388 lab=n6}
C {sg13g2_pr/rppd.sym} 640 7040 0 0 {name=R6 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 7010 0 0 {name=l389 lab=n6}
C {lab_pin.sym} 640 7070 0 0 {name=l390 lab=n5}
C {sg13g2_pr/rppd.sym} 960 7040 0 0 {name=R5 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 7010 0 0 {name=l391 lab=n5}
C {lab_pin.sym} 960 7070 0 0 {name=l392 lab=n4}
C {sg13g2_pr/rppd.sym} 1280 7040 0 0 {name=R4 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 7010 0 0 {name=l393 lab=n4}
C {lab_pin.sym} 1280 7070 0 0 {name=l394 lab=n3}
C {sg13g2_pr/rppd.sym} 1600 7040 0 0 {name=R3 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 7010 0 0 {name=l395 lab=n3}
C {lab_pin.sym} 1600 7070 0 0 {name=l396 lab=n2}
C {sg13g2_pr/rppd.sym} 0 7260 0 0 {name=R2 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 7230 0 0 {name=l397 lab=n2}
C {lab_pin.sym} 0 7290 0 0 {name=l398 lab=n1}
C {sg13g2_pr/rppd.sym} 320 7260 0 0 {name=R1 w=2e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 7230 0 0 {name=l399 lab=n1}
C {lab_pin.sym} 320 7290 0 0 {name=l400 lab=VSS}
C {lv_pmos.sym} 640 7260 0 0 {name=MSW w=80u l=0.13u ng=16 as=15.2p ad=16.7p ps=86.08u pd=96.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 7290 0 1 {name=l401 lab=TOP}
C {lab_pin.sym} 620 7260 0 0 {name=l402 lab=PD}
C {lab_pin.sym} 660 7230 0 1 {name=l403 lab=VREF}
C {lab_pin.sym} 670 7260 0 1 {name=l404 lab=VDD}
T {about 37 Ohm at slow_hot, lowers the taps by 0.36 mV at most} 685 7300 0 0 0.2 0.2 {}
