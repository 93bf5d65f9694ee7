v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Integration network: four pieces, integrate, stack, gate-reset and equalize switches, gate bypass} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=TOPP}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=TOPN}
C {devices/iopin.sym} -600 -220 0 0 {name=p3 lab=GATEP}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=GATEN}
C {devices/ipin.sym} -600 -140 0 0 {name=p5 lab=INT}
C {devices/ipin.sym} -600 -100 0 0 {name=p6 lab=STACK}
C {devices/ipin.sym} -600 -60 0 0 {name=p7 lab=GRST}
C {devices/ipin.sym} -600 -20 0 0 {name=p8 lab=EQ}
C {devices/iopin.sym} -600 20 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -600 60 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CI1[35:0] model=cap_cmim w=4.755e-6 l=4.755e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l11 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l12 sig_type=std_logic lab=B1}
T {piece 1: 36 U, about (C_T + C_P)/2 for a near 0.8} 30 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CI2[35:0] model=cap_cmim w=4.755e-6 l=4.755e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l13 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l14 sig_type=std_logic lab=A2}
T {piece 2: 36 U} 230 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=CI3[35:0] model=cap_cmim w=4.755e-6 l=4.755e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l15 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l16 sig_type=std_logic lab=A3}
T {piece 3: 36 U} 430 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CI4[35:0] model=cap_cmim w=4.755e-6 l=4.755e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l17 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l18 sig_type=std_logic lab=B4}
T {piece 4: 36 U} 630 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CBP model=cap_cmim w=4.755e-6 l=4.755e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l19 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l20 sig_type=std_logic lab=GATEP}
T {bypass C_B, one U: holds G below 4 against C_X} 930 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CBN model=cap_cmim w=4.755e-6 l=4.755e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l21 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l22 sig_type=std_logic lab=GATEN}
T {bypass C_B, one U} 1130 -310 0 0 0.2 0.2 {}
C {prim/pmos.sym} -300 0 0 0 {name=MBINTP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 2 0 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -280 30 2 0 {name=l24 sig_type=std_logic lab=INTB}
C {devices/lab_pin.sym} -320 0 0 0 {name=l25 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} -280 0 2 0 {name=l26 sig_type=std_logic lab=VDDA}
T {input inverter, drives up to eight PMOS gates} -240 -10 0 0 0.2 0.2 {}
C {prim/nmos.sym} -300 80 0 0 {name=MBINTN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 50 2 0 {name=l27 sig_type=std_logic lab=INTB}
C {devices/lab_pin.sym} -280 110 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 80 0 0 {name=l29 sig_type=std_logic lab=INT}
C {devices/lab_pin.sym} -280 80 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} -100 0 0 0 {name=MDINTP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 2 0 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -80 30 2 0 {name=l32 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} -120 0 0 0 {name=l33 sig_type=std_logic lab=INTB}
C {devices/lab_pin.sym} -80 0 2 0 {name=l34 sig_type=std_logic lab=VDDA}
T {gate driver, up to eight NMOS gates} -40 -10 0 0 0.2 0.2 {}
C {prim/nmos.sym} -100 80 0 0 {name=MDINTN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 50 2 0 {name=l35 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} -80 110 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 80 0 0 {name=l37 sig_type=std_logic lab=INTB}
C {devices/lab_pin.sym} -80 80 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} -300 200 0 0 {name=MBSTACKP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 170 2 0 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -280 230 2 0 {name=l40 sig_type=std_logic lab=STACKB}
C {devices/lab_pin.sym} -320 200 0 0 {name=l41 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} -280 200 2 0 {name=l42 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} -300 280 0 0 {name=MBSTACKN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 250 2 0 {name=l43 sig_type=std_logic lab=STACKB}
C {devices/lab_pin.sym} -280 310 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 280 0 0 {name=l45 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} -280 280 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} -100 200 0 0 {name=MDSTACKP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 170 2 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -80 230 2 0 {name=l48 sig_type=std_logic lab=STACK_ON}
C {devices/lab_pin.sym} -120 200 0 0 {name=l49 sig_type=std_logic lab=STACKB}
C {devices/lab_pin.sym} -80 200 2 0 {name=l50 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} -100 280 0 0 {name=MDSTACKN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 250 2 0 {name=l51 sig_type=std_logic lab=STACK_ON}
C {devices/lab_pin.sym} -80 310 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 280 0 0 {name=l53 sig_type=std_logic lab=STACKB}
C {devices/lab_pin.sym} -80 280 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} -300 400 0 0 {name=MBEQP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 370 2 0 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -280 430 2 0 {name=l56 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} -320 400 0 0 {name=l57 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} -280 400 2 0 {name=l58 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} -300 480 0 0 {name=MBEQN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 450 2 0 {name=l59 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} -280 510 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 480 0 0 {name=l61 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} -280 480 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} -100 400 0 0 {name=MDEQP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 370 2 0 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -80 430 2 0 {name=l64 sig_type=std_logic lab=EQ_ON}
C {devices/lab_pin.sym} -120 400 0 0 {name=l65 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} -80 400 2 0 {name=l66 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} -100 480 0 0 {name=MDEQN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 450 2 0 {name=l67 sig_type=std_logic lab=EQ_ON}
C {devices/lab_pin.sym} -80 510 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 480 0 0 {name=l69 sig_type=std_logic lab=EQB}
C {devices/lab_pin.sym} -80 480 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} -300 600 0 0 {name=MBGRSTP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 570 2 0 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -280 630 2 0 {name=l72 sig_type=std_logic lab=GRSTB}
C {devices/lab_pin.sym} -320 600 0 0 {name=l73 sig_type=std_logic lab=GRST}
C {devices/lab_pin.sym} -280 600 2 0 {name=l74 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} -300 680 0 0 {name=MBGRSTN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 650 2 0 {name=l75 sig_type=std_logic lab=GRSTB}
C {devices/lab_pin.sym} -280 710 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 680 0 0 {name=l77 sig_type=std_logic lab=GRST}
C {devices/lab_pin.sym} -280 680 2 0 {name=l78 sig_type=std_logic lab=VSS}
T {break-before-make: gate reset waits for the integrate switches to open} -300 780 0 0 0.25 0.25 {}
C {prim/pmos.sym} -300 800 0 0 {name=MGR1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 770 2 0 {name=l79 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -280 830 2 0 {name=l80 sig_type=std_logic lab=GRX}
C {devices/lab_pin.sym} -320 800 0 0 {name=l81 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} -280 800 2 0 {name=l82 sig_type=std_logic lab=VDDA}
T {NOR2 series PMOS, twice the inverter} -240 790 0 0 0.2 0.2 {}
C {prim/pmos.sym} -300 880 0 0 {name=MGR2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 850 2 0 {name=l83 sig_type=std_logic lab=GRX}
C {devices/lab_pin.sym} -280 910 2 0 {name=l84 sig_type=std_logic lab=GRST_ON}
C {devices/lab_pin.sym} -320 880 0 0 {name=l85 sig_type=std_logic lab=GRSTB}
C {devices/lab_pin.sym} -280 880 2 0 {name=l86 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} -100 800 0 0 {name=MGR3 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 770 2 0 {name=l87 sig_type=std_logic lab=GRST_ON}
C {devices/lab_pin.sym} -80 830 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 800 0 0 {name=l89 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} -80 800 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {prim/nmos.sym} -100 880 0 0 {name=MGR4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 850 2 0 {name=l91 sig_type=std_logic lab=GRST_ON}
C {devices/lab_pin.sym} -80 910 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 880 0 0 {name=l93 sig_type=std_logic lab=GRSTB}
C {devices/lab_pin.sym} -80 880 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 100 800 0 0 {name=MGR5 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 770 2 0 {name=l95 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 830 2 0 {name=l96 sig_type=std_logic lab=GRST_OFF}
C {devices/lab_pin.sym} 80 800 0 0 {name=l97 sig_type=std_logic lab=GRST_ON}
C {devices/lab_pin.sym} 120 800 2 0 {name=l98 sig_type=std_logic lab=VDDA}
T {complement for the PMOS halves} 160 790 0 0 0.2 0.2 {}
C {prim/nmos.sym} 100 880 0 0 {name=MGR6 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 850 2 0 {name=l99 sig_type=std_logic lab=GRST_OFF}
C {devices/lab_pin.sym} 120 910 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 880 0 0 {name=l101 sig_type=std_logic lab=GRST_ON}
C {devices/lab_pin.sym} 120 880 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 300 800 0 0 {name=MGR7 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 2 0 {name=l103 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 830 2 0 {name=l104 sig_type=std_logic lab=INT_OFF}
C {devices/lab_pin.sym} 280 800 0 0 {name=l105 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} 320 800 2 0 {name=l106 sig_type=std_logic lab=VDDA}
T {complements of the switch drives} 360 790 0 0 0.2 0.2 {}
C {prim/nmos.sym} 300 880 0 0 {name=MGR8 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 850 2 0 {name=l107 sig_type=std_logic lab=INT_OFF}
C {devices/lab_pin.sym} 320 910 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 880 0 0 {name=l109 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} 320 880 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 500 800 0 0 {name=MGR9 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 770 2 0 {name=l111 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 520 830 2 0 {name=l112 sig_type=std_logic lab=STACK_OFF}
C {devices/lab_pin.sym} 480 800 0 0 {name=l113 sig_type=std_logic lab=STACK_ON}
C {devices/lab_pin.sym} 520 800 2 0 {name=l114 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 500 880 0 0 {name=MGR10 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 850 2 0 {name=l115 sig_type=std_logic lab=STACK_OFF}
C {devices/lab_pin.sym} 520 910 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 880 0 0 {name=l117 sig_type=std_logic lab=STACK_ON}
C {devices/lab_pin.sym} 520 880 2 0 {name=l118 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 700 800 0 0 {name=MGR11 w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 2 0 {name=l119 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 830 2 0 {name=l120 sig_type=std_logic lab=EQ_OFF}
C {devices/lab_pin.sym} 680 800 0 0 {name=l121 sig_type=std_logic lab=EQ_ON}
C {devices/lab_pin.sym} 720 800 2 0 {name=l122 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 700 880 0 0 {name=MGR12 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 850 2 0 {name=l123 sig_type=std_logic lab=EQ_OFF}
C {devices/lab_pin.sym} 720 910 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 880 0 0 {name=l125 sig_type=std_logic lab=EQ_ON}
C {devices/lab_pin.sym} 720 880 2 0 {name=l126 sig_type=std_logic lab=VSS}
C {prim/nmos.sym} 0 1100 0 0 {name=MNI1A w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l127 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 1130 2 0 {name=l128 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l129 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} 20 1100 2 0 {name=l130 sig_type=std_logic lab=VSS}
T {TG 1/2 um: about 1 kohm, settles the share within a clock} 60 1090 0 0 0.2 0.2 {}
C {prim/pmos.sym} 150 1100 0 0 {name=MPI1A w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 1070 2 0 {name=l131 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 170 1130 2 0 {name=l132 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 130 1100 0 0 {name=l133 sig_type=std_logic lab=INT_OFF}
C {devices/lab_pin.sym} 170 1100 2 0 {name=l134 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 400 1100 0 0 {name=MNI1B w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 2 0 {name=l135 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 420 1130 2 0 {name=l136 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l137 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} 420 1100 2 0 {name=l138 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 550 1100 0 0 {name=MPI1B w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 1070 2 0 {name=l139 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 570 1130 2 0 {name=l140 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 530 1100 0 0 {name=l141 sig_type=std_logic lab=INT_OFF}
C {devices/lab_pin.sym} 570 1100 2 0 {name=l142 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 800 1100 0 0 {name=MNI2A w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 2 0 {name=l143 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 820 1130 2 0 {name=l144 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l145 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} 820 1100 2 0 {name=l146 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 950 1100 0 0 {name=MPI2A w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 970 1070 2 0 {name=l147 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 970 1130 2 0 {name=l148 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 930 1100 0 0 {name=l149 sig_type=std_logic lab=INT_OFF}
C {devices/lab_pin.sym} 970 1100 2 0 {name=l150 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 1200 1100 0 0 {name=MNI2B w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 2 0 {name=l151 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1220 1130 2 0 {name=l152 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l153 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} 1220 1100 2 0 {name=l154 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 1350 1100 0 0 {name=MPI2B w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 1070 2 0 {name=l155 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1370 1130 2 0 {name=l156 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1330 1100 0 0 {name=l157 sig_type=std_logic lab=INT_OFF}
C {devices/lab_pin.sym} 1370 1100 2 0 {name=l158 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 1600 1100 0 0 {name=MNI3A w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 2 0 {name=l159 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1620 1130 2 0 {name=l160 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l161 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} 1620 1100 2 0 {name=l162 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 1750 1100 0 0 {name=MPI3A w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1070 2 0 {name=l163 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 1770 1130 2 0 {name=l164 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1730 1100 0 0 {name=l165 sig_type=std_logic lab=INT_OFF}
C {devices/lab_pin.sym} 1770 1100 2 0 {name=l166 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 2000 1100 0 0 {name=MNI3B w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 2 0 {name=l167 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2020 1130 2 0 {name=l168 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l169 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} 2020 1100 2 0 {name=l170 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 2150 1100 0 0 {name=MPI3B w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 1070 2 0 {name=l171 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 2170 1130 2 0 {name=l172 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2130 1100 0 0 {name=l173 sig_type=std_logic lab=INT_OFF}
C {devices/lab_pin.sym} 2170 1100 2 0 {name=l174 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 0 1350 0 0 {name=MNI4A w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 2 0 {name=l175 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 20 1380 2 0 {name=l176 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l177 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} 20 1350 2 0 {name=l178 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 150 1350 0 0 {name=MPI4A w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 1320 2 0 {name=l179 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 170 1380 2 0 {name=l180 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 130 1350 0 0 {name=l181 sig_type=std_logic lab=INT_OFF}
C {devices/lab_pin.sym} 170 1350 2 0 {name=l182 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 400 1350 0 0 {name=MNI4B w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1320 2 0 {name=l183 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 420 1380 2 0 {name=l184 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l185 sig_type=std_logic lab=INT_ON}
C {devices/lab_pin.sym} 420 1350 2 0 {name=l186 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 550 1350 0 0 {name=MPI4B w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 1320 2 0 {name=l187 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 570 1380 2 0 {name=l188 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 530 1350 0 0 {name=l189 sig_type=std_logic lab=INT_OFF}
C {devices/lab_pin.sym} 570 1350 2 0 {name=l190 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 800 1350 0 0 {name=MNSP1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1320 2 0 {name=l191 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 820 1380 2 0 {name=l192 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l193 sig_type=std_logic lab=STACK_ON}
C {devices/lab_pin.sym} 820 1350 2 0 {name=l194 sig_type=std_logic lab=VSS}
T {TG 1/2 um: stack nodes ride over 0 to 0.9 V while tracking} 860 1340 0 0 0.2 0.2 {}
C {prim/pmos.sym} 950 1350 0 0 {name=MPSP1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 970 1320 2 0 {name=l195 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 970 1380 2 0 {name=l196 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 930 1350 0 0 {name=l197 sig_type=std_logic lab=STACK_OFF}
C {devices/lab_pin.sym} 970 1350 2 0 {name=l198 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 1200 1350 0 0 {name=MNSP2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1320 2 0 {name=l199 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1220 1380 2 0 {name=l200 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1180 1350 0 0 {name=l201 sig_type=std_logic lab=STACK_ON}
C {devices/lab_pin.sym} 1220 1350 2 0 {name=l202 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 1350 1350 0 0 {name=MPSP2 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 1320 2 0 {name=l203 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1370 1380 2 0 {name=l204 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1330 1350 0 0 {name=l205 sig_type=std_logic lab=STACK_OFF}
C {devices/lab_pin.sym} 1370 1350 2 0 {name=l206 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 1600 1350 0 0 {name=MNSP3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1320 2 0 {name=l207 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1620 1380 2 0 {name=l208 sig_type=std_logic lab=GATEP}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l209 sig_type=std_logic lab=STACK_ON}
C {devices/lab_pin.sym} 1620 1350 2 0 {name=l210 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 1750 1350 0 0 {name=MPSP3 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1320 2 0 {name=l211 sig_type=std_logic lab=GATEP}
C {devices/lab_pin.sym} 1770 1380 2 0 {name=l212 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1730 1350 0 0 {name=l213 sig_type=std_logic lab=STACK_OFF}
C {devices/lab_pin.sym} 1770 1350 2 0 {name=l214 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 2000 1350 0 0 {name=MNSN1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1320 2 0 {name=l215 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 2020 1380 2 0 {name=l216 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=l217 sig_type=std_logic lab=STACK_ON}
C {devices/lab_pin.sym} 2020 1350 2 0 {name=l218 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 2150 1350 0 0 {name=MPSN1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 1320 2 0 {name=l219 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2170 1380 2 0 {name=l220 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 2130 1350 0 0 {name=l221 sig_type=std_logic lab=STACK_OFF}
C {devices/lab_pin.sym} 2170 1350 2 0 {name=l222 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 0 1600 0 0 {name=MNSN2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l223 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l224 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l225 sig_type=std_logic lab=STACK_ON}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l226 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 150 1600 0 0 {name=MPSN2 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 1570 2 0 {name=l227 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 170 1630 2 0 {name=l228 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 130 1600 0 0 {name=l229 sig_type=std_logic lab=STACK_OFF}
C {devices/lab_pin.sym} 170 1600 2 0 {name=l230 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 400 1600 0 0 {name=MNSN3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 2 0 {name=l231 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 420 1630 2 0 {name=l232 sig_type=std_logic lab=GATEN}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l233 sig_type=std_logic lab=STACK_ON}
C {devices/lab_pin.sym} 420 1600 2 0 {name=l234 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 550 1600 0 0 {name=MPSN3 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 1570 2 0 {name=l235 sig_type=std_logic lab=GATEN}
C {devices/lab_pin.sym} 570 1630 2 0 {name=l236 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 530 1600 0 0 {name=l237 sig_type=std_logic lab=STACK_OFF}
C {devices/lab_pin.sym} 570 1600 2 0 {name=l238 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 800 1600 0 0 {name=MNRP w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 2 0 {name=l239 sig_type=std_logic lab=GATEP}
C {devices/lab_pin.sym} 820 1630 2 0 {name=l240 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l241 sig_type=std_logic lab=GRST_ON}
C {devices/lab_pin.sym} 820 1600 2 0 {name=l242 sig_type=std_logic lab=VSS}
T {TG 0.5/1 um: only the gate and C_B to reset} 860 1590 0 0 0.2 0.2 {}
C {prim/pmos.sym} 950 1600 0 0 {name=MPRP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 970 1570 2 0 {name=l243 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 970 1630 2 0 {name=l244 sig_type=std_logic lab=GATEP}
C {devices/lab_pin.sym} 930 1600 0 0 {name=l245 sig_type=std_logic lab=GRST_OFF}
C {devices/lab_pin.sym} 970 1600 2 0 {name=l246 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 1200 1600 0 0 {name=MNRN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 2 0 {name=l247 sig_type=std_logic lab=GATEN}
C {devices/lab_pin.sym} 1220 1630 2 0 {name=l248 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l249 sig_type=std_logic lab=GRST_ON}
C {devices/lab_pin.sym} 1220 1600 2 0 {name=l250 sig_type=std_logic lab=VSS}
C {prim/pmos.sym} 1350 1600 0 0 {name=MPRN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 1570 2 0 {name=l251 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1370 1630 2 0 {name=l252 sig_type=std_logic lab=GATEN}
C {devices/lab_pin.sym} 1330 1600 0 0 {name=l253 sig_type=std_logic lab=GRST_OFF}
C {devices/lab_pin.sym} 1370 1600 2 0 {name=l254 sig_type=std_logic lab=VDDA}
C {prim/nmos.sym} 1600 1600 0 0 {name=MNEQ w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 2 0 {name=l255 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 1620 1630 2 0 {name=l256 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l257 sig_type=std_logic lab=EQ_ON}
C {devices/lab_pin.sym} 1620 1600 2 0 {name=l258 sig_type=std_logic lab=VSS}
T {TG 1/2 um: clears the top plates in reset} 1660 1590 0 0 0.2 0.2 {}
C {prim/pmos.sym} 1750 1600 0 0 {name=MPEQ w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1570 2 0 {name=l259 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1770 1630 2 0 {name=l260 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 1730 1600 0 0 {name=l261 sig_type=std_logic lab=EQ_OFF}
C {devices/lab_pin.sym} 1770 1600 2 0 {name=l262 sig_type=std_logic lab=VDDA}
