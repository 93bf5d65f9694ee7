v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 0 0 200 120 {}
T {cdac} 10 -20 0 0 0.3 0.3 {}
T {@name} 10 -40 0 0 0.2 0.2 {}
L 7 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=DP[10:0] dir=in}
T {DP[10:0]} 5 14 0 0 0.15 0.15 {}
L 7 -20 40 0 40 {}
B 5 -22.5 37.5 -17.5 42.5 {name=DN[10:0] dir=in}
T {DN[10:0]} 5 34 0 0 0.15 0.15 {}
L 7 200 20 220 20 {}
B 5 217.5 17.5 222.5 22.5 {name=TOPP dir=inout}
T {TOPP} 195 14 0 1 0.15 0.15 {}
L 7 200 40 220 40 {}
B 5 217.5 37.5 222.5 42.5 {name=TOPN dir=inout}
T {TOPN} 195 34 0 1 0.15 0.15 {}
L 7 200 60 220 60 {}
B 5 217.5 57.5 222.5 62.5 {name=VREF dir=inout}
T {VREF} 195 54 0 1 0.15 0.15 {}
L 7 200 80 220 80 {}
B 5 217.5 77.5 222.5 82.5 {name=VDDA dir=inout}
T {VDDA} 195 74 0 1 0.15 0.15 {}
L 7 200 100 220 100 {}
B 5 217.5 97.5 222.5 102.5 {name=VSS dir=inout}
T {VSS} 195 94 0 1 0.15 0.15 {}
