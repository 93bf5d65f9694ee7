* Comparator source through the stack path

* One side, from the CDAC to the comparator gate
* The pieces are single cmims of the capacitance of 36 units, because a bench
* copy needs no unit array. The N side uses the same subcircuit: its pieces
* face the stack the same way (A3, B3, A4, B4 take the places of B1, A1, B2, A2).
* The open integrate switches on the piece plates are left out, since their
* junctions are a few fF against 1.25 pF.
.subckt stack_side source gate stack_on stack_off grst_on grst_off vdda vss
rdac source top 200 ; bottom-plate drivers in parallel and the reference's 100 ohm
xct top vss cap_cmim w=39.595u l=39.595u m=1 ; C_T, 2.358 pF like the CDAC side
xmn1 top stack_on b1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; MNSP1
xmp1 top stack_off b1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; MPSP1
xpiece1 a1 b1 cap_cmim w=28.795u l=28.795u m=1 ; 1.248 pF, 36 units of 4.755 um with their perimeter
xmn2 a1 stack_on b2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; MNSP2
xmp2 a1 stack_off b2 vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; MPSP2
xpiece2 b2 a2 cap_cmim w=28.795u l=28.795u m=1 ; same as piece 1
xmn3 a2 stack_on gate vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; MNSP3
xmp3 a2 stack_off gate vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; MPSP3
xcb top gate cap_cmim w=4.755u l=4.755u m=1 ; C_B, one unit
xmnr gate grst_on top vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; MNRP
xmpr gate grst_off top vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; MPRP

* Wire estimates of the network
cwire_a1 a1 vss 2f
cwire_b2 b2 vss 2f
cwire_gate gate vss 3f
.ends stack_side

* Both sides with their switch drivers
.subckt stack_path source_p source_n gate_p gate_n stack grst vdd vss
xside_p source_p gate_p stack_on stack_off grst_on grst_off vdd vss stack_side
xside_n source_n gate_n stack_on stack_off grst_on grst_off vdd vss stack_side

xbstack stack_on stack vdd vss sg13g2_buf_2 ; in place of the network's 2/1 um driver
xmstack_up stack_off stack_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; MGR9
xmstack_dn stack_off stack_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; MGR10

xbgrst grst_on grst vdd vss sg13g2_buf_1 ; in place of the network's NOR
xmgrst_up grst_off grst_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; MGR5
xmgrst_dn grst_off grst_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; MGR6
.ends stack_path
