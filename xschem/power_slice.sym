v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 -30 80 -30 {}
L 4 -80 30 -60 30 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=VOUT dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=CODE dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=PDB dir=in}
T {@symname} -40 -45 0 0 0.2 0.2 {}
T {@name} -40 25 0 0 0.2 0.2 {}
T {VDD} -55 -37 0 0 0.15 0.15 {}
T {VSS} -55 -17 0 0 0.15 0.15 {}
T {VOUT} 55 -37 0 1 0.15 0.15 {}
T {CODE} -55 23 0 0 0.15 0.15 {}
T {PDB} -55 3 0 0 0.15 0.15 {}
