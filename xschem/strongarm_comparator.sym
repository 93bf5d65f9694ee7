v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 0 -100 0 {}
L 4 -140 40 -100 40 {}
L 4 100 -20 140 -20 {}
L 4 100 20 140 20 {}
L 4 0 -120 0 -80 {}
L 4 0 80 0 120 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INP dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=INN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=CLK dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDA dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {INP} -95 -47.5 0 0 0.2 0.2 {}
T {INN} -95 -7.5 0 0 0.2 0.2 {}
T {CLK} -95 32.5 0 0 0.2 0.2 {}
T {OUTP} 95 -27.5 0 1 0.2 0.2 {}
T {OUTN} 95 12.5 0 1 0.2 0.2 {}
T {VDDA} 5 -77.5 0 0 0.2 0.2 {}
T {VSS} 5 62.5 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.2 0.2 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
