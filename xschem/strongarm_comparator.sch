v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -560 -40 0 0 {name=p6 lab=INP}
C {devices/ipin.sym} -560 0 0 0 {name=p7 lab=INN}
C {devices/ipin.sym} -560 40 0 0 {name=p8 lab=CLK}
C {devices/opin.sym} -560 100 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -560 140 0 0 {name=p10 lab=OUTN}
C {devices/iopin.sym} -560 200 0 0 {name=p11 lab=VDDA}
C {devices/iopin.sym} -560 240 0 0 {name=p12 lab=VSS}
T {Clock inverter} -40 -140 0 0 0.4 0.4 {}
C {prim/pmos.sym} 0 0 0 0 {name=Mclk_up
w=2u
l=0.13u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 1 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 2 1 {name=l17 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 0 2 1 {name=l18 sig_type=std_logic lab=VDDA}
T {raises clkb for the four reset gates} -40 40 0 0 0.25 0.25 {}
C {prim/nmos.sym} 0 180 0 0 {name=Mclk_dn
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 150 2 1 {name=l21 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 180 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 210 2 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 180 2 1 {name=l24 sig_type=std_logic lab=VSS}
T {1 um is enough for the 3 um tail gate} -40 220 0 0 0.25 0.25 {}
T {Tail and input pair} 380 -140 0 0 0.4 0.4 {}
C {prim/pmos.sym} 420 0 0 0 {name=Mtail
w=3u
l=0.13u
ng=1
m=1
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 2 1 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 400 0 0 0 {name=l29 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 440 30 2 1 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 0 2 1 {name=l31 sig_type=std_logic lab=VDDA}
T {narrow, so it limits the pair current and noise at fast_hot} 380 40 0 0 0.25 0.25 {}
C {prim/pmos.sym} 420 180 0 0 {name=Minp
w=28u
l=0.13u
ng=7
m=1
as=5.92p
ad=5.92p
ps=34.96u
pd=34.96u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 150 2 1 {name=l34 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 180 0 0 {name=l35 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 440 210 2 1 {name=l36 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 440 180 2 1 {name=l37 sig_type=std_logic lab=VDDA}
T {28 um carries enough current near threshold at slow_cold} 380 220 0 0 0.25 0.25 {}
C {prim/pmos.sym} 840 180 0 0 {name=Minn
w=28u
l=0.13u
ng=7
m=1
as=5.92p
ad=5.92p
ps=34.96u
pd=34.96u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 150 2 1 {name=l40 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 180 0 0 {name=l41 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 860 210 2 1 {name=l42 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 860 180 2 1 {name=l43 sig_type=std_logic lab=VDDA}
T {matches Minp, 7 fingers of 4 um} 800 220 0 0 0.25 0.25 {}
T {Cross-coupled latch} 380 280 0 0 0.4 0.4 {}
C {prim/pmos.sym} 420 360 0 0 {name=Mlatch_up_p
w=0.6u
l=0.13u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 330 2 1 {name=l47 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 400 360 0 0 {name=l48 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 440 390 2 1 {name=l49 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 440 360 2 1 {name=l50 sig_type=std_logic lab=VDDA}
T {small, so the drains integrate longer before it conducts} 380 400 0 0 0.25 0.25 {}
C {prim/pmos.sym} 840 360 0 0 {name=Mlatch_up_n
w=0.6u
l=0.13u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 330 2 1 {name=l53 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 820 360 0 0 {name=l54 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 860 390 2 1 {name=l55 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 860 360 2 1 {name=l56 sig_type=std_logic lab=VDDA}
T {matches Mlatch_up_p} 800 400 0 0 0.25 0.25 {}
C {prim/nmos.sym} 420 540 0 0 {name=Mlatch_dn_p
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 510 2 1 {name=l59 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 400 540 0 0 {name=l60 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 440 570 2 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 540 2 1 {name=l62 sig_type=std_logic lab=VSS}
T {sets the regeneration time at slow_cold} 380 580 0 0 0.25 0.25 {}
C {prim/nmos.sym} 840 540 0 0 {name=Mlatch_dn_n
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 510 2 1 {name=l65 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 820 540 0 0 {name=l66 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 860 570 2 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 540 2 1 {name=l68 sig_type=std_logic lab=VSS}
T {matches Mlatch_dn_p} 800 580 0 0 0.25 0.25 {}
T {Reset to VSS while CLK is low} 1220 -140 0 0 0.4 0.4 {}
C {prim/nmos.sym} 1260 0 0 0 {name=Mreset_drain_p
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 2 1 {name=l72 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l73 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1280 30 2 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 0 2 1 {name=l75 sig_type=std_logic lab=VSS}
T {clears the drains well inside the reset phase} 1220 40 0 0 0.25 0.25 {}
C {prim/nmos.sym} 1260 180 0 0 {name=Mreset_drain_n
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 150 2 1 {name=l78 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1240 180 0 0 {name=l79 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1280 210 2 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 180 2 1 {name=l81 sig_type=std_logic lab=VSS}
T {matches Mreset_drain_p} 1220 220 0 0 0.25 0.25 {}
C {prim/nmos.sym} 1260 360 0 0 {name=Mreset_latch_p
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 330 2 1 {name=l84 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 1240 360 0 0 {name=l85 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1280 390 2 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 360 2 1 {name=l87 sig_type=std_logic lab=VSS}
T {same size as the drain resets} 1220 400 0 0 0.25 0.25 {}
C {prim/nmos.sym} 1260 540 0 0 {name=Mreset_latch_n
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 510 2 1 {name=l90 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1240 540 0 0 {name=l91 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1280 570 2 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 540 2 1 {name=l93 sig_type=std_logic lab=VSS}
T {matches Mreset_latch_p} 1220 580 0 0 0.25 0.25 {}
T {Integration capacitors} 1640 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=Cint_p
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -30 2 1 {name=l97 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1680 30 2 1 {name=l98 sig_type=std_logic lab=VSS}
T {55 fF lengthens the integration, which sets the noise at fast_hot} 1640 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1680 180 0 0 {name=Cint_n
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 150 2 1 {name=l101 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1680 210 2 1 {name=l102 sig_type=std_logic lab=VSS}
T {matches Cint_p} 1640 220 0 0 0.25 0.25 {}
T {Kick compensation} 1640 280 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1680 420 0 0 {name=Ckick_p
model=cap_cmim
w=2.655u
l=2.655u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 390 2 1 {name=l218 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1680 450 2 1 {name=l219 sig_type=std_logic lab=INP}
T {11 fF: clkb's fall takes back the gate charge that the rising tail pushes through the pair} 1640 460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1680 600 0 0 {name=Ckick_n
model=cap_cmim
w=2.655u
l=2.655u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 570 2 1 {name=l220 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1680 630 2 1 {name=l221 sig_type=std_logic lab=INN}
T {matches Ckick_p} 1640 640 0 0 0.25 0.25 {}
T {Latch output buffers} 2060 -140 0 0 0.4 0.4 {}
C {prim/pmos.sym} 2100 0 0 0 {name=Mbuf_up_p
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 2 1 {name=l106 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l107 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 2120 30 2 1 {name=l108 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2120 0 2 1 {name=l109 sig_type=std_logic lab=VDDA}
T {strong pull-up against the weak pull-down} 2060 40 0 0 0.25 0.25 {}
C {prim/nmos.sym} 2100 180 0 0 {name=Mbuf_dn_p
w=0.3u
l=0.13u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 150 2 1 {name=l112 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l113 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 2120 210 2 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 180 2 1 {name=l115 sig_type=std_logic lab=VSS}
T {weak, so the latch common mode never trips it} 2060 220 0 0 0.25 0.25 {}
C {prim/pmos.sym} 2100 360 0 0 {name=Mbuf_up_n
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 330 2 1 {name=l118 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l119 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 2120 390 2 1 {name=l120 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2120 360 2 1 {name=l121 sig_type=std_logic lab=VDDA}
T {matches Mbuf_up_p} 2060 400 0 0 0.25 0.25 {}
C {prim/nmos.sym} 2100 540 0 0 {name=Mbuf_dn_n
w=0.3u
l=0.13u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 510 2 1 {name=l124 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l125 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 2120 570 2 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 540 2 1 {name=l127 sig_type=std_logic lab=VSS}
T {matches Mbuf_dn_p} 2060 580 0 0 0.25 0.25 {}
T {SR latch} 2480 -140 0 0 0.4 0.4 {}
C {prim/pmos.sym} 2520 0 0 0 {name=Mnand_p_up1
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -30 2 1 {name=l131 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l132 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2540 30 2 1 {name=l133 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2540 0 2 1 {name=l134 sig_type=std_logic lab=VDDA}
T {drives the logic input buffer} 2480 40 0 0 0.25 0.25 {}
C {prim/pmos.sym} 2520 180 0 0 {name=Mnand_p_up2
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 150 2 1 {name=l137 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2500 180 0 0 {name=l138 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2540 210 2 1 {name=l139 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2540 180 2 1 {name=l140 sig_type=std_logic lab=VDDA}
T {holds OUTP through the reset phase} 2480 220 0 0 0.25 0.25 {}
C {prim/nmos.sym} 2520 360 0 0 {name=Mnand_p_dn1
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 330 2 1 {name=l143 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2500 360 0 0 {name=l144 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2540 390 2 1 {name=l145 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 2540 360 2 1 {name=l146 sig_type=std_logic lab=VSS}
T {two in series balance the pull-up} 2480 400 0 0 0.25 0.25 {}
C {prim/nmos.sym} 2520 540 0 0 {name=Mnand_p_dn2
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 510 2 1 {name=l149 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 2500 540 0 0 {name=l150 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2540 570 2 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 540 2 1 {name=l152 sig_type=std_logic lab=VSS}
T {matches Mnand_p_dn1} 2480 580 0 0 0.25 0.25 {}
C {prim/pmos.sym} 2940 0 0 0 {name=Mnand_n_up1
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -30 2 1 {name=l155 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l156 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2960 30 2 1 {name=l157 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2960 0 2 1 {name=l158 sig_type=std_logic lab=VDDA}
T {matches Mnand_p_up1} 2900 40 0 0 0.25 0.25 {}
C {prim/pmos.sym} 2940 180 0 0 {name=Mnand_n_up2
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 150 2 1 {name=l161 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2920 180 0 0 {name=l162 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2960 210 2 1 {name=l163 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2960 180 2 1 {name=l164 sig_type=std_logic lab=VDDA}
T {matches Mnand_p_up2} 2900 220 0 0 0.25 0.25 {}
C {prim/nmos.sym} 2940 360 0 0 {name=Mnand_n_dn1
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 330 2 1 {name=l167 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2920 360 0 0 {name=l168 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2960 390 2 1 {name=l169 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 2960 360 2 1 {name=l170 sig_type=std_logic lab=VSS}
T {matches Mnand_p_dn1} 2900 400 0 0 0.25 0.25 {}
C {prim/nmos.sym} 2940 540 0 0 {name=Mnand_n_dn2
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 510 2 1 {name=l173 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 2920 540 0 0 {name=l174 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2960 570 2 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 540 2 1 {name=l176 sig_type=std_logic lab=VSS}
T {matches Mnand_p_dn2} 2900 580 0 0 0.25 0.25 {}
T {Wire estimates} -40 720 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 840 0 0 {name=Cwire_drain_p
m=1
value=3f
}
C {devices/lab_pin.sym} 0 810 2 1 {name=l180 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 0 870 2 1 {name=l181 sig_type=std_logic lab=VSS}
T {wire estimate, 20 um of Metal2 at 0.15 fF/um} -40 880 0 0 0.25 0.25 {}
C {devices/capa.sym} 420 840 0 0 {name=Cwire_drain_n
m=1
value=3f
}
C {devices/lab_pin.sym} 420 810 2 1 {name=l184 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 420 870 2 1 {name=l185 sig_type=std_logic lab=VSS}
T {wire estimate, 20 um of Metal2 at 0.15 fF/um} 380 880 0 0 0.25 0.25 {}
C {devices/capa.sym} 840 840 0 0 {name=Cwire_latch_p
m=1
value=2f
}
C {devices/lab_pin.sym} 840 810 2 1 {name=l188 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 840 870 2 1 {name=l189 sig_type=std_logic lab=VSS}
T {wire estimate, 12 um of Metal2 at 0.15 fF/um} 800 880 0 0 0.25 0.25 {}
C {devices/capa.sym} 1260 840 0 0 {name=Cwire_latch_n
m=1
value=2f
}
C {devices/lab_pin.sym} 1260 810 2 1 {name=l192 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1260 870 2 1 {name=l193 sig_type=std_logic lab=VSS}
T {wire estimate, 12 um of Metal2 at 0.15 fF/um} 1220 880 0 0 0.25 0.25 {}
C {devices/capa.sym} 1680 840 0 0 {name=Cwire_tail
m=1
value=2f
}
C {devices/lab_pin.sym} 1680 810 2 1 {name=l196 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1680 870 2 1 {name=l197 sig_type=std_logic lab=VSS}
T {wire estimate, 12 um of Metal1 at 0.15 fF/um} 1640 880 0 0 0.25 0.25 {}
C {devices/capa.sym} 2100 840 0 0 {name=Cwire_clkb
m=1
value=3f
}
C {devices/lab_pin.sym} 2100 810 2 1 {name=l200 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2100 870 2 1 {name=l201 sig_type=std_logic lab=VSS}
T {wire estimate, 20 um of Metal2 at 0.15 fF/um} 2060 880 0 0 0.25 0.25 {}
C {devices/capa.sym} 2520 840 0 0 {name=Cwire_set_b
m=1
value=1f
}
C {devices/lab_pin.sym} 2520 810 2 1 {name=l204 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2520 870 2 1 {name=l205 sig_type=std_logic lab=VSS}
T {wire estimate, 6 um of Metal1 at 0.15 fF/um} 2480 880 0 0 0.25 0.25 {}
C {devices/capa.sym} 2940 840 0 0 {name=Cwire_reset_b
m=1
value=1f
}
C {devices/lab_pin.sym} 2940 810 2 1 {name=l208 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2940 870 2 1 {name=l209 sig_type=std_logic lab=VSS}
T {wire estimate, 6 um of Metal1 at 0.15 fF/um} 2900 880 0 0 0.25 0.25 {}
C {devices/capa.sym} 3360 840 0 0 {name=Cwire_outp
m=1
value=2f
}
C {devices/lab_pin.sym} 3360 810 2 1 {name=l212 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 3360 870 2 1 {name=l213 sig_type=std_logic lab=VSS}
T {wire estimate, 12 um of Metal2 at 0.15 fF/um} 3320 880 0 0 0.25 0.25 {}
C {devices/capa.sym} 3780 840 0 0 {name=Cwire_outn
m=1
value=2f
}
C {devices/lab_pin.sym} 3780 810 2 1 {name=l216 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 3780 870 2 1 {name=l217 sig_type=std_logic lab=VSS}
T {wire estimate, 12 um of Metal2 at 0.15 fF/um} 3740 880 0 0 0.25 0.25 {}
