v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 0 0 200 140 {}
T {integration_network} 10 -20 0 0 0.3 0.3 {}
T {@name} 10 -40 0 0 0.2 0.2 {}
L 7 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=TOPP dir=inout}
T {TOPP} 5 14 0 0 0.15 0.15 {}
L 7 -20 40 0 40 {}
B 5 -22.5 37.5 -17.5 42.5 {name=TOPN dir=inout}
T {TOPN} 5 34 0 0 0.15 0.15 {}
L 7 -20 60 0 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=INT dir=in}
T {INT} 5 54 0 0 0.15 0.15 {}
L 7 -20 80 0 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=STACK dir=in}
T {STACK} 5 74 0 0 0.15 0.15 {}
L 7 -20 100 0 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=GRST dir=in}
T {GRST} 5 94 0 0 0.15 0.15 {}
L 7 -20 120 0 120 {}
B 5 -22.5 117.5 -17.5 122.5 {name=EQ dir=in}
T {EQ} 5 114 0 0 0.15 0.15 {}
L 7 200 20 220 20 {}
B 5 217.5 17.5 222.5 22.5 {name=GATEP dir=inout}
T {GATEP} 195 14 0 1 0.15 0.15 {}
L 7 200 40 220 40 {}
B 5 217.5 37.5 222.5 42.5 {name=GATEN dir=inout}
T {GATEN} 195 34 0 1 0.15 0.15 {}
L 7 200 60 220 60 {}
B 5 217.5 57.5 222.5 62.5 {name=VDDA dir=inout}
T {VDDA} 195 54 0 1 0.15 0.15 {}
L 7 200 80 220 80 {}
B 5 217.5 77.5 222.5 82.5 {name=VSS dir=inout}
T {VSS} 195 74 0 1 0.15 0.15 {}
