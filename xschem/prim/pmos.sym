v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=pmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
template="name=M1
w=1u
l=0.13u
ng=1
m=1
as=0.36p
ad=0.36p
ps=2.72u
pd=2.72u
model=sg13_lv_pmos
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 -20 0 2 0 {}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 19.921875 -0.078125 20.078125 0.078125 {name=B dir=in}
P 4 4 12.5 -20 7.5 -17.5 12.5 -15 12.5 -20 {fill=true}
T {@name} 5 -30 0 1 0.2 0.2 {}
T {w=@w l=@l ng=@ng} 31.25 -26.25 0 0 0.2 0.2 {layer=13}
T {as=@as ad=@ad} 31.25 -2.5 0 0 0.2 0.2 {layer=13}
T {D} 22.5 17.5 0 0 0.15 0.15 {layer=7}
T {S} 22.5 -17.5 2 1 0.15 0.15 {layer=7}
T {B} 20 -10 0 0 0.15 0.15 {layer=7}
