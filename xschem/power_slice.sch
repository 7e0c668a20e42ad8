v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power slice} -200 -200 0 0 0.4 0.4 {}
T {NAND of CODE and PDB: a unit is on only while CODE is high and PD is low. In power-down PDB is low, the series NMOS opens
and both PMOS hold GATE at VDD, so the unit is off whatever the level of CODE, which floats with the controller's rail off.
The CODE pair is the minimum inverter of before: its load is only the unit gate and about 3 fF of wire} -160 220 0 0 0.2 0.2 {}
T {1.3u/0.13u ng=2 gives 83 uA at slow_hot in triode (VSD 0.21 V), so 64 units give 5.3 mA against 4.8 mA.
A wider unit would coarsen the 4 to 7 mV code step. The fingers share the drain on VOUT} 250 60 0 0 0.2 0.2 {}
C {iopin.sym} -180 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} -180 -110 0 0 {name=p2 lab=VSS}
C {iopin.sym} -180 -80 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -180 -50 0 0 {name=p4 lab=CODE}
C {ipin.sym} -180 -20 0 0 {name=p5 lab=PDB}
T {CODE pull-up, minimum: it only recharges the unit gate} 40 -80 0 0 0.15 0.15 {}
C {lv_pmos.sym} 0 -60 0 0 {name=MP w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=CODE}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 30 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=GATE}
T {PDB pull-up, minimum: it only holds GATE at VDD in power-down} -60 -130 0 0 0.15 0.15 {}
C {lv_pmos.sym} -100 -60 0 0 {name=MPD w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -60 0 0 {name=l15 lab=PDB}
C {lab_pin.sym} -80 -90 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -70 -60 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -80 -30 0 1 {name=l18 lab=GATE}
T {series pull-down, 0.3u each, so that the stack pulls GATE down as the 0.15u inverter NMOS did} 40 80 0 0 0.15 0.15 {}
C {lv_nmos.sym} 0 60 0 0 {name=MN w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=CODE}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=GATE}
C {lab_pin.sym} 30 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=STACK}
C {lv_nmos.sym} 0 160 0 0 {name=MND w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l19 lab=PDB}
C {lab_pin.sym} 20 130 0 1 {name=l20 lab=STACK}
C {lab_pin.sym} 30 160 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=VSS}
T {gate wire estimate} 140 -10 0 0 0.2 0.2 {}
C {capa.sym} 120 0 0 0 {name=Cw1 value=3f}
C {lab_pin.sym} 120 -30 0 1 {name=l9 lab=GATE}
C {lab_pin.sym} 120 30 0 1 {name=l10 lab=VSS}
C {lv_pmos.sym} 250 0 0 0 {name=MU w=1.3u l=0.13u ng=2 as=0.442p ad=0.247p ps=3.96u pd=2.06u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l11 lab=GATE}
C {lab_pin.sym} 270 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 270 30 0 1 {name=l14 lab=VOUT}
