v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 80 0 0 {name=p3 lab=WIN1}
C {ipin.sym} -500 120 0 0 {name=p4 lab=WIN0}
C {ipin.sym} -500 160 0 0 {name=p5 lab=TAP10}
C {ipin.sym} -500 200 0 0 {name=p6 lab=TAP20}
C {ipin.sym} -500 240 0 0 {name=p7 lab=TAP40}
C {opin.sym} -500 280 0 0 {name=p8 lab=VTAP}
C {lv_pmos.sym} 0 0 0 0 {name=MP1 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=WIN1B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WIN1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 30 0 0 1 {name=l4 lab=VDD}
T {minimum inverter} 45 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 320 0 0 0 {name=MN1 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=WIN1B}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=WIN1}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 350 0 0 1 {name=l8 lab=VSS}
C {lv_pmos.sym} 640 0 0 0 {name=MP0 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=WIN0B}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=WIN0}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 670 0 0 1 {name=l12 lab=VDD}
T {minimum inverter} 685 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 0 0 0 {name=MN0 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=WIN0B}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=WIN0}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 990 0 0 1 {name=l16 lab=VSS}
C {lv_pmos.sym} 1280 0 0 0 {name=MPA10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=SEL10B}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=WIN1B}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1310 0 0 1 {name=l20 lab=VDD}
T {small NAND} 1325 40 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1600 0 0 0 {name=MPB10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=SEL10B}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=WIN0B}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1630 0 0 1 {name=l24 lab=VDD}
C {lv_nmos.sym} 0 220 0 0 {name=MNA10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=SEL10B}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=WIN1B}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=mid10}
C {lab_pin.sym} 30 220 0 1 {name=l28 lab=VSS}
C {lv_nmos.sym} 320 220 0 0 {name=MNB10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l29 lab=mid10}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=WIN0B}
C {lab_pin.sym} 340 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 350 220 0 1 {name=l32 lab=VSS}
C {lv_pmos.sym} 640 220 0 0 {name=MP10 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 250 0 1 {name=l33 lab=SEL10}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=SEL10B}
C {lab_pin.sym} 660 190 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 670 220 0 1 {name=l36 lab=VDD}
T {minimum inverter} 685 260 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 220 0 0 {name=MN10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=SEL10}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=SEL10B}
C {lab_pin.sym} 980 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 990 220 0 1 {name=l40 lab=VSS}
C {lv_pmos.sym} 1280 220 0 0 {name=MPA20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 250 0 1 {name=l41 lab=SEL20B}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=WIN1B}
C {lab_pin.sym} 1300 190 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1310 220 0 1 {name=l44 lab=VDD}
T {small NAND} 1325 260 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1600 220 0 0 {name=MPB20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l45 lab=SEL20B}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=WIN0}
C {lab_pin.sym} 1620 190 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1630 220 0 1 {name=l48 lab=VDD}
C {lv_nmos.sym} 0 440 0 0 {name=MNA20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=SEL20B}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=WIN1B}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=mid20}
C {lab_pin.sym} 30 440 0 1 {name=l52 lab=VSS}
C {lv_nmos.sym} 320 440 0 0 {name=MNB20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l53 lab=mid20}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=WIN0}
C {lab_pin.sym} 340 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 350 440 0 1 {name=l56 lab=VSS}
C {lv_pmos.sym} 640 440 0 0 {name=MP20 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l57 lab=SEL20}
C {lab_pin.sym} 620 440 0 0 {name=l58 lab=SEL20B}
C {lab_pin.sym} 660 410 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 670 440 0 1 {name=l60 lab=VDD}
T {minimum inverter} 685 480 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 440 0 0 {name=MN20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l61 lab=SEL20}
C {lab_pin.sym} 940 440 0 0 {name=l62 lab=SEL20B}
C {lab_pin.sym} 980 470 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 990 440 0 1 {name=l64 lab=VSS}
C {lv_nmos.sym} 1280 440 0 0 {name=MTN10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l65 lab=VTAP}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=SEL10}
C {lab_pin.sym} 1300 470 0 1 {name=l67 lab=TAP10}
C {lab_pin.sym} 1310 440 0 1 {name=l68 lab=VSS}
T {static load, so a small gate is enough} 1325 480 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1600 440 0 0 {name=MTP10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l69 lab=VTAP}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=SEL10B}
C {lab_pin.sym} 1620 410 0 1 {name=l71 lab=TAP10}
C {lab_pin.sym} 1630 440 0 1 {name=l72 lab=VDD}
T {conducts at 0.9 V where the NMOS is weak} 1645 480 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 660 0 0 {name=MTN20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=VTAP}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=SEL20}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=TAP20}
C {lab_pin.sym} 30 660 0 1 {name=l76 lab=VSS}
T {static load, so a small gate is enough} 45 700 0 0 0.2 0.2 {}
C {lv_pmos.sym} 320 660 0 0 {name=MTP20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l77 lab=VTAP}
C {lab_pin.sym} 300 660 0 0 {name=l78 lab=SEL20B}
C {lab_pin.sym} 340 630 0 1 {name=l79 lab=TAP20}
C {lab_pin.sym} 350 660 0 1 {name=l80 lab=VDD}
T {conducts at 0.9 V where the NMOS is weak} 365 700 0 0 0.2 0.2 {}
C {lv_nmos.sym} 640 660 0 0 {name=MTN40 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l81 lab=VTAP}
C {lab_pin.sym} 620 660 0 0 {name=l82 lab=WIN1}
C {lab_pin.sym} 660 690 0 1 {name=l83 lab=TAP40}
C {lab_pin.sym} 670 660 0 1 {name=l84 lab=VSS}
T {static load, so a small gate is enough} 685 700 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 660 0 0 {name=MTP40 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l85 lab=VTAP}
C {lab_pin.sym} 940 660 0 0 {name=l86 lab=WIN1B}
C {lab_pin.sym} 980 630 0 1 {name=l87 lab=TAP40}
C {lab_pin.sym} 990 660 0 1 {name=l88 lab=VDD}
T {conducts at 0.9 V where the NMOS is weak} 1005 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 660 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l89 lab=VTAP}
C {lab_pin.sym} 1280 690 0 0 {name=l90 lab=VSS}
T {1 pF holds the tap against leakage and coupling} 1325 700 0 0 0.2 0.2 {}
