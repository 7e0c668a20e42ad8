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
C {lv_nmos.sym} 0 0 0 0 {name=MT w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 30 0 0 1 {name=l4 lab=VSS}
T {clocked tail, small to save charge} 45 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 320 0 0 0 {name=M1 w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=X1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 350 0 0 1 {name=l8 lab=VSS}
T {0.75 um2, the preamp gain divides its offset} 365 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 640 0 0 0 {name=M2 w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=X2}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 670 0 0 1 {name=l12 lab=VSS}
T {matched to M1} 685 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 0 0 0 {name=M3 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=ON}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=OP}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=X1}
C {lab_pin.sym} 990 0 0 1 {name=l16 lab=VSS}
T {cross-coupled NMOS} 1005 40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1280 0 0 0 {name=M4 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=OP}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ON}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=X2}
C {lab_pin.sym} 1310 0 0 1 {name=l20 lab=VSS}
C {lv_pmos.sym} 1600 0 0 0 {name=M5 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=ON}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=OP}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1630 0 0 1 {name=l24 lab=VDD}
T {cross-coupled PMOS} 1645 40 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 220 0 0 {name=M6 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=OP}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=ON}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 30 220 0 1 {name=l28 lab=VDD}
C {lv_pmos.sym} 320 220 0 0 {name=M7 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 250 0 1 {name=l29 lab=ON}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 340 190 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 350 220 0 1 {name=l32 lab=VDD}
T {precharge while CLK is low} 365 260 0 0 0.2 0.2 {}
C {lv_pmos.sym} 640 220 0 0 {name=M8 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 250 0 1 {name=l33 lab=OP}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 660 190 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 670 220 0 1 {name=l36 lab=VDD}
C {lv_pmos.sym} 960 220 0 0 {name=M9 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 1 {name=l37 lab=X1}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 980 190 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 990 220 0 1 {name=l40 lab=VDD}
C {lv_pmos.sym} 1280 220 0 0 {name=M10 w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 250 0 1 {name=l41 lab=X2}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1300 190 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1310 220 0 1 {name=l44 lab=VDD}
C {lv_pmos.sym} 1600 220 0 0 {name=MPAS w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l45 lab=QI}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=ON}
C {lab_pin.sym} 1620 190 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1630 220 0 1 {name=l48 lab=VDD}
T {SR latch holds through precharge} 1645 260 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 440 0 0 {name=MPBS w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=QI}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 20 410 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 30 440 0 1 {name=l52 lab=VDD}
C {lv_nmos.sym} 320 440 0 0 {name=MNAS w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l53 lab=QI}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=ON}
C {lab_pin.sym} 340 470 0 1 {name=l55 lab=midS}
C {lab_pin.sym} 350 440 0 1 {name=l56 lab=VSS}
C {lv_nmos.sym} 640 440 0 0 {name=MNBS w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l57 lab=midS}
C {lab_pin.sym} 620 440 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 660 470 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 670 440 0 1 {name=l60 lab=VSS}
C {lv_pmos.sym} 960 440 0 0 {name=MPAR w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 470 0 1 {name=l61 lab=QB}
C {lab_pin.sym} 940 440 0 0 {name=l62 lab=OP}
C {lab_pin.sym} 980 410 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 990 440 0 1 {name=l64 lab=VDD}
T {small NAND} 1005 480 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1280 440 0 0 {name=MPBR w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 470 0 1 {name=l65 lab=QB}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=QI}
C {lab_pin.sym} 1300 410 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1310 440 0 1 {name=l68 lab=VDD}
C {lv_nmos.sym} 1600 440 0 0 {name=MNAR w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l69 lab=QB}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=OP}
C {lab_pin.sym} 1620 470 0 1 {name=l71 lab=midR}
C {lab_pin.sym} 1630 440 0 1 {name=l72 lab=VSS}
C {lv_nmos.sym} 0 660 0 0 {name=MNBR w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=midR}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=QI}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 30 660 0 1 {name=l76 lab=VSS}
C {lv_pmos.sym} 320 660 0 0 {name=MPO w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l77 lab=Q}
C {lab_pin.sym} 300 660 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 340 630 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 350 660 0 1 {name=l80 lab=VDD}
T {drives a cell input and wire} 365 700 0 0 0.2 0.2 {}
C {lv_nmos.sym} 640 660 0 0 {name=MNO w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 620 660 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 660 690 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 670 660 0 1 {name=l84 lab=VSS}
T {estimated wire loads, left out of the LVS netlist} -500 1440 0 0 0.2 0.2 {}
C {capa.sym} -500 1500 0 0 {name=Cw1 value=1f}
C {lab_pin.sym} -500 1470 0 1 {name=lw1a lab=ON}
C {lab_pin.sym} -500 1530 0 1 {name=lw1b lab=VSS}
C {capa.sym} -300 1500 0 0 {name=Cw2 value=1f}
C {lab_pin.sym} -300 1470 0 1 {name=lw2a lab=OP}
C {lab_pin.sym} -300 1530 0 1 {name=lw2b lab=VSS}
C {capa.sym} -100 1500 0 0 {name=Cw3 value=1f}
C {lab_pin.sym} -100 1470 0 1 {name=lw3a lab=QI}
C {lab_pin.sym} -100 1530 0 1 {name=lw3b lab=VSS}
C {capa.sym} 100 1500 0 0 {name=Cw4 value=1f}
C {lab_pin.sym} 100 1470 0 1 {name=lw4a lab=QB}
C {lab_pin.sym} 100 1530 0 1 {name=lw4b lab=VSS}
