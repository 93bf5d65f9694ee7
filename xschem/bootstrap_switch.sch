v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

T {Boost core} -40 -780 0 0 0.4 0.4 {}
T {Devices with the bottom plate as bulk sit in the isolated p-well of Diso.} -40 -750 0 0 0.25 0.25 {}
C {prim/nmos.sym} 120 -600 0 0 {name=Mgate_clamp
w=2u
l=0.13u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -630 0 1 {name=l151 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 140 -570 0 1 {name=l152 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 100 -600 0 0 {name=l153 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 140 -600 0 1 {name=l154 sig_type=std_logic lab=bottom}
T {wide, so after the kick it pulls the
gate to the bulk against Mpass} 60 -540 0 0 0.2 0.2 {}
C {prim/pmos.sym} 460 -600 0 0 {name=Mpass_up
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -630 0 1 {name=l155 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 480 -570 0 1 {name=l156 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 440 -600 0 0 {name=l157 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 480 -600 0 1 {name=l158 sig_type=std_logic lab=top}
T {small, so Mpass_low wins at
track start; regenerates turn-off} 400 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -600 0 0 {name=Ckick
model=cap_cmim
w=4.4u
l=4.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l159 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l160 sig_type=std_logic lab=kick}
T {30 fF lifts pass_gate past the
cascode's hold level, so Mpass lets go} 760 -550 0 0 0.2 0.2 {}
C {prim/nmos.sym} 120 -340 0 0 {name=Mswitch
w=3u
l=0.13u
ng=2
m=1
as=1.02p
ad=0.57p
ps=7.36u
pd=3.76u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -370 0 1 {name=l1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 140 -310 0 1 {name=l2 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l3 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 140 -340 0 1 {name=l4 sig_type=std_logic lab=bottom}
T {3 um: 330 ohm at slow_cold,
VOUT on the shared middle drain} 60 -280 0 0 0.2 0.2 {}
C {prim/nmos.sym} 460 -340 0 0 {name=Minput
w=0.15u
l=0.5u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -370 0 1 {name=l5 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 480 -310 0 1 {name=l6 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 440 -340 0 0 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 480 -340 0 1 {name=l8 sig_type=std_logic lab=bottom}
T {weak on purpose: limits the
input kick as the bottom plate falls} 400 -280 0 0 0.2 0.2 {}
C {prim/nmos.sym} 800 -340 0 0 {name=Mpass_low
w=0.6u
l=0.13u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l9 sig_type=std_logic lab=pass_low}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l10 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l11 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l12 sig_type=std_logic lab=bottom}
T {on TRACK itself, so it lets go before the
kick; with Mpass_cascode it still beats Mpass_up} 740 -280 0 0 0.2 0.2 {}
C {prim/nmos.sym} 1140 -340 0 0 {name=Mcascode
w=2u
l=0.13u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -370 0 1 {name=l13 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1160 -310 0 1 {name=l14 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 -340 0 1 {name=l16 sig_type=std_logic lab=bottom}
T {wide, so the cascode node
stays up while the gate discharges} 1080 -280 0 0 0.2 0.2 {}
C {prim/pmos.sym} 1480 -340 0 0 {name=Mpass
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
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l17 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1500 -310 0 1 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1460 -340 0 0 {name=l19 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1500 -340 0 1 {name=l20 sig_type=std_logic lab=top}
T {narrow, so Mgate_clamp wins once
the kick has lifted pass_gate} 1420 -280 0 0 0.2 0.2 {}
C {prim/pmos.sym} 120 -80 0 0 {name=Mcharge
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
C {devices/lab_pin.sym} 140 -110 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l22 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l24 sig_type=std_logic lab=top}
T {refills Cboost well within
one hold phase} 60 -20 0 0 0.2 0.2 {}
C {prim/nmos.sym} 800 -80 0 0 {name=Mgate_off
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
C {devices/lab_pin.sym} 820 -110 0 1 {name=l29 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l31 sig_type=std_logic lab=gate_reset}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {narrow, so the cascode node stays
up if the gate is still high} 740 -20 0 0 0.2 0.2 {}
C {prim/pmos.sym} 1140 -80 0 0 {name=Mclamp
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
C {devices/lab_pin.sym} 1160 -110 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l34 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l35 sig_type=std_logic lab=gate_reset}
C {devices/lab_pin.sym} 1160 -80 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {holds the cascode node at VDDA
while tracking} 1080 -20 0 0 0.2 0.2 {}
C {prim/nmos.sym} 1480 -80 0 0 {name=Mbottom
w=6u
l=0.13u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=l37 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -80 0 0 {name=l39 sig_type=std_logic lab=bottom_reset}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {strong, holds the bottom plate
while the gate charges} 1420 -20 0 0 0.2 0.2 {}
T {Phase logic} -40 120 0 0 0.4 0.4 {}
T {At the end of tracking pass_on falls, kick lifts pass_gate and Mgate_clamp pulls the gate to the bulk while the bulk still sits at the input.} -40 150 0 0 0.25 0.25 {}
T {The cascoded pull-down follows two inverters later from gate_reset, and the bottom plate is reset at track_late. At the start of tracking the bottom plate is held at VSS until the gate has charged.} -40 175 0 0 0.25 0.25 {}
C {prim/nmos.sym} 120 300 0 0 {name=Mtrack_n_pd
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
C {devices/lab_pin.sym} 140 270 0 1 {name=l41 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 140 330 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 300 0 0 {name=l43 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 140 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {small, to limit the kick back
into TRACK} 60 360 0 0 0.2 0.2 {}
C {prim/pmos.sym} 420 300 0 0 {name=Mtrack_n_pu
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 270 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 330 0 1 {name=l46 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 400 300 0 0 {name=l47 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 440 300 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 720 300 0 0 {name=Mtrack_p_pd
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
C {devices/lab_pin.sym} 740 270 0 1 {name=l49 sig_type=std_logic lab=track_p}
C {devices/lab_pin.sym} 740 330 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l51 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 740 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 1020 300 0 0 {name=Mtrack_p_pu
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l54 sig_type=std_logic lab=track_p}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l55 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 1320 300 0 0 {name=Mdelay_pd
w=0.15u
l=0.5u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 270 0 1 {name=l57 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1340 330 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l59 sig_type=std_logic lab=track_p}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {0.5 um long: with 48 fF the late phase
comes about 4 ns after, with a small Miller dip} 1260 360 0 0 0.2 0.2 {}
C {prim/pmos.sym} 1620 300 0 0 {name=Mdelay_pu
w=0.15u
l=0.5u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 270 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1640 330 0 1 {name=l62 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1600 300 0 0 {name=l63 sig_type=std_logic lab=track_p}
C {devices/lab_pin.sym} 1640 300 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 120 520 0 0 {name=Mlate_pd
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
C {devices/lab_pin.sym} 140 490 0 1 {name=l65 sig_type=std_logic lab=track_late}
C {devices/lab_pin.sym} 140 550 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 520 0 0 {name=l67 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 140 520 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 420 520 0 0 {name=Mlate_pu
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 490 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 550 0 1 {name=l70 sig_type=std_logic lab=track_late}
C {devices/lab_pin.sym} 400 520 0 0 {name=l71 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 440 520 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 720 520 0 0 {name=Mbottom_reset_pd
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
C {devices/lab_pin.sym} 740 490 0 1 {name=l161 sig_type=std_logic lab=bottom_reset}
C {devices/lab_pin.sym} 740 550 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 520 0 0 {name=l163 sig_type=std_logic lab=track_late}
C {devices/lab_pin.sym} 740 520 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 1020 520 0 0 {name=Mbottom_reset_pu
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l165 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l166 sig_type=std_logic lab=bottom_reset}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l167 sig_type=std_logic lab=track_late}
C {devices/lab_pin.sym} 1040 520 0 1 {name=l168 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 1320 520 0 0 {name=Mpass_on_pd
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
C {devices/lab_pin.sym} 1340 490 0 1 {name=l169 sig_type=std_logic lab=pass_on}
C {devices/lab_pin.sym} 1340 550 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l171 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {early path: drives the kick
before the pull-down starts} 1260 580 0 0 0.2 0.2 {}
C {prim/pmos.sym} 1620 520 0 0 {name=Mpass_on_pu
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 490 0 1 {name=l173 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1640 550 0 1 {name=l174 sig_type=std_logic lab=pass_on}
C {devices/lab_pin.sym} 1600 520 0 0 {name=l175 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 1640 520 0 1 {name=l176 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 120 740 0 0 {name=Mgate_reset_pd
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
C {devices/lab_pin.sym} 140 710 0 1 {name=l113 sig_type=std_logic lab=gate_reset}
C {devices/lab_pin.sym} 140 770 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 740 0 0 {name=l115 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 140 740 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 420 740 0 0 {name=Mgate_reset_pu
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 710 0 1 {name=l117 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 770 0 1 {name=l118 sig_type=std_logic lab=gate_reset}
C {devices/lab_pin.sym} 400 740 0 0 {name=l119 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 440 740 0 1 {name=l120 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1900 -340 0 0 {name=Cboost
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -370 0 1 {name=l121 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1900 -310 0 1 {name=l122 sig_type=std_logic lab=bottom}
T {296 fF, about 11 times the gate-side
load, gives a drive of 0.92 VDDA} 1860 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -80 0 0 {name=Cdelay
model=cap_cmim
w=5.6u
l=5.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -110 0 1 {name=l123 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1900 -50 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {48 fF delay load} 1860 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -80 0 0 {name=Clate
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -110 0 1 {name=l125 sig_type=std_logic lab=track_late}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {10 fF delay load} 2060 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 2150 -340 0 0 {name=Diso
model=isolbox
l=8u
w=10u
spiceprefix=X
}
C {devices/lab_pin.sym} 2150 -400 0 1 {name=l127 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 2150 -340 0 1 {name=l128 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2150 -280 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {holds Mswitch, Minput, Mpass_low,
Mpass_cascode, Mcascode, Mgate_clamp} 2110 -250 0 0 0.2 0.2 {}
T {Wire estimates} 2420 -520 0 0 0.4 0.4 {}
C {devices/capa.sym} 2440 -400 0 0 {name=Cw_gate
m=1
value=3f
}
C {devices/lab_pin.sym} 2440 -430 0 1 {name=l130 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2440 -370 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {wire estimate,
40 um of metal} 2400 -355 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 -400 0 0 {name=Cw_top
m=1
value=3f
}
C {devices/lab_pin.sym} 2700 -430 0 1 {name=l132 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 2700 -370 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {wire estimate,
40 um of metal} 2660 -355 0 0 0.2 0.2 {}
C {devices/capa.sym} 2960 -400 0 0 {name=Cw_bottom
m=1
value=5f
}
C {devices/lab_pin.sym} 2960 -430 0 1 {name=l134 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 2960 -370 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {wire estimate,
60 um, across Cboost} 2920 -355 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 -200 0 0 {name=Cw_pass
m=1
value=2f
}
C {devices/lab_pin.sym} 2440 -230 0 1 {name=l136 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 2440 -170 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {wire estimate,
25 um of metal} 2400 -155 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 -200 0 0 {name=Cw_track_n
m=1
value=3f
}
C {devices/lab_pin.sym} 2700 -230 0 1 {name=l138 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 2700 -170 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {wire estimate,
40 um, fans out across the cell} 2660 -155 0 0 0.2 0.2 {}
C {devices/capa.sym} 2960 -200 0 0 {name=Cw_track_p
m=1
value=3f
}
C {devices/lab_pin.sym} 2960 -230 0 1 {name=l140 sig_type=std_logic lab=track_p}
C {devices/lab_pin.sym} 2960 -170 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {wire estimate,
40 um, fans out across the cell} 2920 -155 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 0 0 0 {name=Cw_reset
m=1
value=3f
}
C {devices/lab_pin.sym} 2440 -30 0 1 {name=l142 sig_type=std_logic lab=bottom_reset}
C {devices/lab_pin.sym} 2440 30 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {wire estimate,
40 um to Mbottom} 2400 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 0 0 0 {name=Cw_pass_on
m=1
value=3f
}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l144 sig_type=std_logic lab=pass_on}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {wire estimate,
40 um to the core} 2660 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 2960 0 0 0 {name=Cw_gate_reset
m=1
value=3f
}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l146 sig_type=std_logic lab=gate_reset}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {wire estimate,
40 um to the core} 2920 45 0 0 0.2 0.2 {}
C {prim/nmos.sym} 1140 -600 0 0 {name=Mpass_cascode
w=0.6u
l=0.13u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l301 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l302 sig_type=std_logic lab=pass_low}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l303 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l304 sig_type=std_logic lab=bottom}
T {gate at VDDA: keeps the drain of
Mpass_low below VDDA in hold} 1080 -540 0 0 0.2 0.2 {}
C {prim/nmos.sym} 720 740 0 0 {name=Mkick_pd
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
C {devices/lab_pin.sym} 740 710 0 1 {name=l305 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 740 770 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 740 0 0 {name=l307 sig_type=std_logic lab=pass_on}
C {devices/lab_pin.sym} 740 740 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {strong, holds kick at the rails
against the charge fed back by Ckick} 660 800 0 0 0.2 0.2 {}
C {prim/pmos.sym} 1020 740 0 0 {name=Mkick_pu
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
C {devices/lab_pin.sym} 1040 710 0 1 {name=l309 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l310 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1000 740 0 0 {name=l311 sig_type=std_logic lab=pass_on}
C {devices/lab_pin.sym} 1040 740 0 1 {name=l312 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 1320 740 0 0 {name=Mreset_n_pd
w=0.15u
l=0.13u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 710 0 1 {name=l313 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 740 0 0 {name=l315 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1340 740 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {weak, with Creset_n delays the
pull-down about 0.3 ns after the kick} 1260 800 0 0 0.2 0.2 {}
C {prim/pmos.sym} 1620 740 0 0 {name=Mreset_n_pu
w=0.5u
l=0.13u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 710 0 1 {name=l317 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1640 770 0 1 {name=l318 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1600 740 0 0 {name=l319 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1640 740 0 1 {name=l320 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1900 740 0 0 {name=Creset_n
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 710 0 1 {name=l321 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l322 sig_type=std_logic lab=VSS}
T {10 fF delay load} 1860 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 200 0 0 {name=Cw_kick
m=1
value=3f
}
C {devices/lab_pin.sym} 2440 170 0 1 {name=l323 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2440 230 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {wire estimate,
40 um to Ckick} 2400 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 200 0 0 {name=Cw_pass_low
m=1
value=1f
}
C {devices/lab_pin.sym} 2700 170 0 1 {name=l325 sig_type=std_logic lab=pass_low}
C {devices/lab_pin.sym} 2700 230 0 1 {name=l326 sig_type=std_logic lab=VSS}
T {wire estimate,
10 um in the well} 2660 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 2960 200 0 0 {name=Cw_reset_n
m=1
value=2f
}
C {devices/lab_pin.sym} 2960 170 0 1 {name=l327 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 2960 230 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {wire estimate,
25 um of metal} 2920 245 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=TRACK}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=VSS}
