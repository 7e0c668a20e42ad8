v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 190 80 190 {}
L 4 -80 -10 -80 190 {}
L 4 80 -10 80 190 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout sim_pinnumber=1}
T {VDD} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=WIN1 dir=in sim_pinnumber=3}
T {WIN1} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=WIN0 dir=in sim_pinnumber=4}
T {WIN0} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=APPR dir=in sim_pinnumber=5}
T {APPR} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=TAP10 dir=in sim_pinnumber=6}
T {TAP10} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=TAP20 dir=in sim_pinnumber=7}
T {TAP20} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=TAP40 dir=in sim_pinnumber=8}
T {TAP40} -75 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=TAPAPPR dir=in sim_pinnumber=9}
T {TAPAPPR} -75 164 0 0 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VTAP dir=out sim_pinnumber=10}
T {VTAP} 75 4 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 195 0 0 0.2 0.2 {}
