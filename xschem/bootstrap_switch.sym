v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VIN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=TRACK dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDA dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -70 0 0 0.2 0.2 {}
T {VIN} -75 -27 0 0 0.15 0.15 {}
T {VOUT} 75 -7 0 1 0.15 0.15 {}
T {TRACK} -75 13 0 0 0.15 0.15 {}
T {VDDA} 5 -47 0 0 0.15 0.15 {}
T {VSS} 5 35 0 0 0.15 0.15 {}
