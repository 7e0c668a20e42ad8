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
C {opin.sym} -500 160 0 0 {name=p5 lab=NBIAS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=r1}
T {five 50 kOhm segments set about 2 uA from VREF} 45 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R2 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=r1}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=r2}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R3 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=r2}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=r3}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R4 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=r3}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=r4}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R5 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 lab=r4}
C {lab_pin.sym} 1280 30 0 0 {name=l10 lab=RB}
C {lv_nmos.sym} 1600 0 0 0 {name=MSW w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l11 lab=RB}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=PDB}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=NBIAS}
C {lab_pin.sym} 1630 0 0 1 {name=l14 lab=VSS}
T {opens the reference path in power-down} 1645 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 220 0 0 {name=MD w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=NBIAS}
C {lab_pin.sym} -20 220 0 0 {name=l16 lab=NBIAS}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 30 220 0 1 {name=l18 lab=VSS}
T {two 1u/2u fingers; the tails use five, ratio 2.5} 45 260 0 0 0.2 0.2 {}
C {lv_nmos.sym} 320 220 0 0 {name=MPD w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l19 lab=NBIAS}
C {lab_pin.sym} 300 220 0 0 {name=l20 lab=PD}
C {lab_pin.sym} 340 250 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 350 220 0 1 {name=l22 lab=VSS}
T {holds the tails off in power-down} 365 260 0 0 0.2 0.2 {}
C {lv_pmos.sym} 640 220 0 0 {name=MPPD w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 250 0 1 {name=l23 lab=PDB}
C {lab_pin.sym} 620 220 0 0 {name=l24 lab=PD}
C {lab_pin.sym} 660 190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 670 220 0 1 {name=l26 lab=VDD}
T {minimum inverter} 685 260 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 220 0 0 {name=MNPD w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l27 lab=PDB}
C {lab_pin.sym} 940 220 0 0 {name=l28 lab=PD}
C {lab_pin.sym} 980 250 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 990 220 0 1 {name=l30 lab=VSS}
