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
C {ipin.sym} -500 160 0 0 {name=p5 lab=APPR}
C {ipin.sym} -500 200 0 0 {name=p6 lab=TAP10}
C {ipin.sym} -500 240 0 0 {name=p7 lab=TAP20}
C {ipin.sym} -500 280 0 0 {name=p8 lab=TAP40}
C {ipin.sym} -500 320 0 0 {name=p9 lab=TAPAPPR}
C {opin.sym} -500 360 0 0 {name=p10 lab=VTAP}
C {lv_pmos.sym} 0 0 0 0 {name=MP1 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WIN1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=WIN1B}
C {lab_pin.sym} 30 0 0 1 {name=l4 lab=VDD}
T {minimum inverter} 45 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 320 0 0 0 {name=MN1 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=WIN1B}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=WIN1}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 350 0 0 1 {name=l8 lab=VSS}
C {lv_pmos.sym} 640 0 0 0 {name=MP0 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=WIN0}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=WIN0B}
C {lab_pin.sym} 670 0 0 1 {name=l12 lab=VDD}
T {minimum inverter} 685 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 0 0 0 {name=MN0 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=WIN0B}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=WIN0}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 990 0 0 1 {name=l16 lab=VSS}
C {lv_pmos.sym} 1280 0 0 0 {name=MPAP w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=APPR}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=APPRB}
C {lab_pin.sym} 1310 0 0 1 {name=l20 lab=VDD}
T {minimum inverter} 1325 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1600 0 0 0 {name=MNAP w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=APPRB}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=APPR}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1630 0 0 1 {name=l24 lab=VSS}
C {lv_pmos.sym} 0 220 0 0 {name=MPA10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=WIN1B}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=SEL10B}
C {lab_pin.sym} 30 220 0 1 {name=l28 lab=VDD}
T {small NAND, APPR low enables it} 45 260 0 0 0.2 0.2 {}
C {lv_pmos.sym} 320 220 0 0 {name=MPB10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=WIN0B}
C {lab_pin.sym} 340 250 0 1 {name=l31 lab=SEL10B}
C {lab_pin.sym} 350 220 0 1 {name=l32 lab=VDD}
C {lv_pmos.sym} 640 220 0 0 {name=MPC10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=APPRB}
C {lab_pin.sym} 660 250 0 1 {name=l35 lab=SEL10B}
C {lab_pin.sym} 670 220 0 1 {name=l36 lab=VDD}
C {lv_nmos.sym} 960 220 0 0 {name=MNA10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=SEL10B}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=WIN1B}
C {lab_pin.sym} 980 250 0 1 {name=l39 lab=mid10}
C {lab_pin.sym} 990 220 0 1 {name=l40 lab=VSS}
C {lv_nmos.sym} 1280 220 0 0 {name=MNB10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l41 lab=mid10}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=WIN0B}
C {lab_pin.sym} 1300 250 0 1 {name=l43 lab=low10}
C {lab_pin.sym} 1310 220 0 1 {name=l44 lab=VSS}
C {lv_nmos.sym} 1600 220 0 0 {name=MNC10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l45 lab=low10}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=APPRB}
C {lab_pin.sym} 1620 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1630 220 0 1 {name=l48 lab=VSS}
T {static select, so a stack of three is fast enough} 1645 260 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 440 0 0 {name=MP10 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=SEL10B}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=SEL10}
C {lab_pin.sym} 30 440 0 1 {name=l52 lab=VDD}
T {minimum inverter} 45 480 0 0 0.2 0.2 {}
C {lv_nmos.sym} 320 440 0 0 {name=MN10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l53 lab=SEL10}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=SEL10B}
C {lab_pin.sym} 340 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 350 440 0 1 {name=l56 lab=VSS}
C {lv_pmos.sym} 640 440 0 0 {name=MPA20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 620 440 0 0 {name=l58 lab=WIN1B}
C {lab_pin.sym} 660 470 0 1 {name=l59 lab=SEL20B}
C {lab_pin.sym} 670 440 0 1 {name=l60 lab=VDD}
T {small NAND, APPR low enables it} 685 480 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 440 0 0 {name=MPB20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 940 440 0 0 {name=l62 lab=WIN0}
C {lab_pin.sym} 980 470 0 1 {name=l63 lab=SEL20B}
C {lab_pin.sym} 990 440 0 1 {name=l64 lab=VDD}
C {lv_pmos.sym} 1280 440 0 0 {name=MPC20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=APPRB}
C {lab_pin.sym} 1300 470 0 1 {name=l67 lab=SEL20B}
C {lab_pin.sym} 1310 440 0 1 {name=l68 lab=VDD}
C {lv_nmos.sym} 1600 440 0 0 {name=MNA20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l69 lab=SEL20B}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=WIN1B}
C {lab_pin.sym} 1620 470 0 1 {name=l71 lab=mid20}
C {lab_pin.sym} 1630 440 0 1 {name=l72 lab=VSS}
C {lv_nmos.sym} 0 660 0 0 {name=MNB20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=mid20}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=WIN0}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=low20}
C {lab_pin.sym} 30 660 0 1 {name=l76 lab=VSS}
C {lv_nmos.sym} 320 660 0 0 {name=MNC20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l77 lab=low20}
C {lab_pin.sym} 300 660 0 0 {name=l78 lab=APPRB}
C {lab_pin.sym} 340 690 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 350 660 0 1 {name=l80 lab=VSS}
T {static select, so a stack of three is fast enough} 365 700 0 0 0.2 0.2 {}
C {lv_pmos.sym} 640 660 0 0 {name=MP20 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 620 660 0 0 {name=l82 lab=SEL20B}
C {lab_pin.sym} 660 690 0 1 {name=l83 lab=SEL20}
C {lab_pin.sym} 670 660 0 1 {name=l84 lab=VDD}
T {minimum inverter} 685 700 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 660 0 0 {name=MN20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l85 lab=SEL20}
C {lab_pin.sym} 940 660 0 0 {name=l86 lab=SEL20B}
C {lab_pin.sym} 980 690 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 990 660 0 1 {name=l88 lab=VSS}
C {lv_pmos.sym} 1280 660 0 0 {name=MPA40 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1260 660 0 0 {name=l90 lab=WIN1}
C {lab_pin.sym} 1300 690 0 1 {name=l91 lab=SEL40B}
C {lab_pin.sym} 1310 660 0 1 {name=l92 lab=VDD}
T {small NAND, APPR low enables it} 1325 700 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1600 660 0 0 {name=MPB40 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1580 660 0 0 {name=l94 lab=APPRB}
C {lab_pin.sym} 1620 690 0 1 {name=l95 lab=SEL40B}
C {lab_pin.sym} 1630 660 0 1 {name=l96 lab=VDD}
C {lv_nmos.sym} 0 880 0 0 {name=MNA40 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=SEL40B}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=WIN1}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=mid40}
C {lab_pin.sym} 30 880 0 1 {name=l100 lab=VSS}
C {lv_nmos.sym} 320 880 0 0 {name=MNB40 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 850 0 1 {name=l101 lab=mid40}
C {lab_pin.sym} 300 880 0 0 {name=l102 lab=APPRB}
C {lab_pin.sym} 340 910 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 350 880 0 1 {name=l104 lab=VSS}
C {lv_pmos.sym} 640 880 0 0 {name=MP40 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 620 880 0 0 {name=l106 lab=SEL40B}
C {lab_pin.sym} 660 910 0 1 {name=l107 lab=SEL40}
C {lab_pin.sym} 670 880 0 1 {name=l108 lab=VDD}
T {minimum inverter} 685 920 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 880 0 0 {name=MN40 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l109 lab=SEL40}
C {lab_pin.sym} 940 880 0 0 {name=l110 lab=SEL40B}
C {lab_pin.sym} 980 910 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 990 880 0 1 {name=l112 lab=VSS}
C {lv_nmos.sym} 1280 880 0 0 {name=MTN10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l113 lab=VTAP}
C {lab_pin.sym} 1260 880 0 0 {name=l114 lab=SEL10}
C {lab_pin.sym} 1300 910 0 1 {name=l115 lab=TAP10}
C {lab_pin.sym} 1310 880 0 1 {name=l116 lab=VSS}
T {static load, so a small gate is enough} 1325 920 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1600 880 0 0 {name=MTP10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l117 lab=TAP10}
C {lab_pin.sym} 1580 880 0 0 {name=l118 lab=SEL10B}
C {lab_pin.sym} 1620 910 0 1 {name=l119 lab=VTAP}
C {lab_pin.sym} 1630 880 0 1 {name=l120 lab=VDD}
T {conducts at 0.9 V where the NMOS is weak} 1645 920 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 1100 0 0 {name=MTN20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=VTAP}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=SEL20}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=TAP20}
C {lab_pin.sym} 30 1100 0 1 {name=l124 lab=VSS}
T {static load, so a small gate is enough} 45 1140 0 0 0.2 0.2 {}
C {lv_pmos.sym} 320 1100 0 0 {name=MTP20 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l125 lab=TAP20}
C {lab_pin.sym} 300 1100 0 0 {name=l126 lab=SEL20B}
C {lab_pin.sym} 340 1130 0 1 {name=l127 lab=VTAP}
C {lab_pin.sym} 350 1100 0 1 {name=l128 lab=VDD}
T {conducts at 0.9 V where the NMOS is weak} 365 1140 0 0 0.2 0.2 {}
C {lv_nmos.sym} 640 1100 0 0 {name=MTN40 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l129 lab=VTAP}
C {lab_pin.sym} 620 1100 0 0 {name=l130 lab=SEL40}
C {lab_pin.sym} 660 1130 0 1 {name=l131 lab=TAP40}
C {lab_pin.sym} 670 1100 0 1 {name=l132 lab=VSS}
T {static load, so a small gate is enough} 685 1140 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 1100 0 0 {name=MTP40 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l133 lab=TAP40}
C {lab_pin.sym} 940 1100 0 0 {name=l134 lab=SEL40B}
C {lab_pin.sym} 980 1130 0 1 {name=l135 lab=VTAP}
C {lab_pin.sym} 990 1100 0 1 {name=l136 lab=VDD}
T {conducts at 0.9 V where the NMOS is weak} 1005 1140 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1280 1100 0 0 {name=MTNAP w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l137 lab=VTAP}
C {lab_pin.sym} 1260 1100 0 0 {name=l138 lab=APPR}
C {lab_pin.sym} 1300 1130 0 1 {name=l139 lab=TAPAPPR}
C {lab_pin.sym} 1310 1100 0 1 {name=l140 lab=VSS}
T {static load, so a small gate is enough} 1325 1140 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1600 1100 0 0 {name=MTPAP w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l141 lab=TAPAPPR}
C {lab_pin.sym} 1580 1100 0 0 {name=l142 lab=APPRB}
C {lab_pin.sym} 1620 1130 0 1 {name=l143 lab=VTAP}
C {lab_pin.sym} 1630 1100 0 1 {name=l144 lab=VDD}
T {conducts at 0.84 V where the NMOS is weak} 1645 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1320 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l145 lab=VTAP}
C {lab_pin.sym} 0 1350 0 0 {name=l146 lab=VSS}
T {1 pF holds the tap against leakage and coupling} 45 1360 0 0 0.2 0.2 {}
