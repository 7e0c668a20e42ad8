v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 80 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -500 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -500 160 0 0 {name=p5 lab=INN}
C {opin.sym} -500 200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -500 240 0 0 {name=p7 lab=OUTN}
C {lv_nmos.sym} 0 0 0 0 {name=MT w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 30 0 0 1 {name=l4 lab=VSS}
T {five 1u/2u fingers mirror 2 uA up to 5 uA} 45 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 320 0 0 0 {name=M1 w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 350 0 0 1 {name=l8 lab=VSS}
T {32 um2 for 1 mV sigma; W/L 8 keeps the tail headroom at slow_hot} 365 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 640 0 0 0 {name=M2 w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 670 0 0 1 {name=l12 lab=VSS}
T {matched to M1} 685 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RL1A w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=rl1}
T {100 kOhm loads; more drop starves the pair at 1.1 V} 1005 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RL1B w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=rl1}
C {lab_pin.sym} 1280 30 0 0 {name=l16 lab=OUTN}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RL2A w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=rl2}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RL2B w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l19 lab=rl2}
C {lab_pin.sym} 0 250 0 0 {name=l20 lab=OUTP}
