v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -500 120 0 0 {name=p4 lab=INP}
C {ipin.sym} -500 160 0 0 {name=p5 lab=INN}
C {opin.sym} -500 200 0 0 {name=p6 lab=Q}
C {lv_nmos.sym} 0 0 0 0 {name=MT w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 30 0 0 1 {name=l4 lab=VSS}
T {clocked tail, wide enough to decide within half a cycle at slow_hot} 45 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 320 0 0 0 {name=M1 w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=X1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 350 0 0 1 {name=l8 lab=VSS}
T {1.5 um2, the preamp gain divides its offset} 365 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 640 0 0 0 {name=M2 w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=X2}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 670 0 0 1 {name=l12 lab=VSS}
T {matched to M1} 685 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 0 0 0 {name=M3 w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=ON}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=OP}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=X1}
C {lab_pin.sym} 990 0 0 1 {name=l16 lab=VSS}
T {cross-coupled NMOS, the largest offset term, and with M5 the regeneration gm against the wired ON and OP at slow_cold} 1005 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1280 0 0 0 {name=M4 w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=OP}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ON}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=X2}
C {lab_pin.sym} 1310 0 0 1 {name=l20 lab=VSS}
C {lv_pmos.sym} 1600 0 0 0 {name=M5 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=OP}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=ON}
C {lab_pin.sym} 1630 0 0 1 {name=l24 lab=VDD}
T {cross-coupled PMOS, 2 um: near VDD/2 at slow_cold both pairs sit close to threshold} 1645 40 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 220 0 0 {name=M6 w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=ON}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=OP}
C {lab_pin.sym} 30 220 0 1 {name=l28 lab=VDD}
C {lv_pmos.sym} 320 220 0 0 {name=M7 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 340 250 0 1 {name=l31 lab=ON}
C {lab_pin.sym} 350 220 0 1 {name=l32 lab=VDD}
T {precharge while CLK is low} 365 260 0 0 0.2 0.2 {}
C {lv_pmos.sym} 640 220 0 0 {name=M8 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 660 250 0 1 {name=l35 lab=OP}
C {lab_pin.sym} 670 220 0 1 {name=l36 lab=VDD}
C {lv_pmos.sym} 960 220 0 0 {name=M9 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 980 250 0 1 {name=l39 lab=X1}
C {lab_pin.sym} 990 220 0 1 {name=l40 lab=VDD}
C {lv_pmos.sym} 1280 220 0 0 {name=M10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1300 250 0 1 {name=l43 lab=X2}
C {lab_pin.sym} 1310 220 0 1 {name=l44 lab=VDD}
C {lv_pmos.sym} 1600 220 0 0 {name=MPIS w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=ON}
C {lab_pin.sym} 1620 250 0 1 {name=l47 lab=S}
C {lab_pin.sym} 1630 220 0 1 {name=l48 lab=VDD}
T {equal inverters load ON and OP alike in either latch state, so the latch adds no hysteresis} 1645 260 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 440 0 0 {name=MNIS w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=S}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=ON}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 30 440 0 1 {name=l52 lab=VSS}
T {weak PMOS and strong NMOS keep the threshold under the common-mode dip of ON and OP} 45 480 0 0 0.2 0.2 {}
C {lv_pmos.sym} 320 440 0 0 {name=MPIR w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=OP}
C {lab_pin.sym} 340 470 0 1 {name=l55 lab=R}
C {lab_pin.sym} 350 440 0 1 {name=l56 lab=VDD}
C {lv_nmos.sym} 640 440 0 0 {name=MNIR w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l57 lab=R}
C {lab_pin.sym} 620 440 0 0 {name=l58 lab=OP}
C {lab_pin.sym} 660 470 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 670 440 0 1 {name=l60 lab=VSS}
C {lv_pmos.sym} 960 440 0 0 {name=MPAS w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 940 440 0 0 {name=l62 lab=S}
C {lab_pin.sym} 980 470 0 1 {name=l63 lab=midS}
C {lab_pin.sym} 990 440 0 1 {name=l64 lab=VDD}
T {NOR latch holds through precharge, flips before precharge resets S and R} 1005 480 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1280 440 0 0 {name=MPBS w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l65 lab=midS}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=QI}
C {lab_pin.sym} 1300 470 0 1 {name=l67 lab=QB}
C {lab_pin.sym} 1310 440 0 1 {name=l68 lab=VDD}
C {lv_nmos.sym} 1600 440 0 0 {name=MNAS w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l69 lab=QB}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=S}
C {lab_pin.sym} 1620 470 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1630 440 0 1 {name=l72 lab=VSS}
C {lv_nmos.sym} 0 660 0 0 {name=MNBS w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=QB}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=QI}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 30 660 0 1 {name=l76 lab=VSS}
C {lv_pmos.sym} 320 660 0 0 {name=MPAR w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 300 660 0 0 {name=l78 lab=R}
C {lab_pin.sym} 340 690 0 1 {name=l79 lab=midR}
C {lab_pin.sym} 350 660 0 1 {name=l80 lab=VDD}
C {lv_pmos.sym} 640 660 0 0 {name=MPBR w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l81 lab=midR}
C {lab_pin.sym} 620 660 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 660 690 0 1 {name=l83 lab=QI}
C {lab_pin.sym} 670 660 0 1 {name=l84 lab=VDD}
C {lv_nmos.sym} 960 660 0 0 {name=MNAR w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l85 lab=QI}
C {lab_pin.sym} 940 660 0 0 {name=l86 lab=R}
C {lab_pin.sym} 980 690 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 990 660 0 1 {name=l88 lab=VSS}
C {lv_nmos.sym} 1280 660 0 0 {name=MNBR w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l89 lab=QI}
C {lab_pin.sym} 1260 660 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 1300 690 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1310 660 0 1 {name=l92 lab=VSS}
C {lv_pmos.sym} 1600 660 0 0 {name=MPO w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1580 660 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 1620 690 0 1 {name=l95 lab=Q}
C {lab_pin.sym} 1630 660 0 1 {name=l96 lab=VDD}
T {drives the decision bus and a cell input} 1645 700 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 880 0 0 {name=MNO w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=Q}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 30 880 0 1 {name=l100 lab=VSS}
