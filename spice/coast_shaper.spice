* Coast-Shaper whole circuit

.subckt coast_shaper VINP VINN VREF CLK RST_N CAL_EN CAL_DONE CAL_ERR VDDA VDDD VSS

* Input switches onto the CDAC top plates
xswp VINP TOPP TRACK VDDA VSS bootstrap_switch
xswn VINN TOPN TRACK VDDA VSS bootstrap_switch

* Capacitor core: CDAC, integration pieces and their switches
xcore TOPP TOPN GATEP GATEN
+ DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ INTEG STACK GRST EQUAL VREF VDDA VSS cap_core

* Comparator on the gates
xcmp GATEP GATEN STROBE COMP_P COMP_N VDDA VSS strongarm_comparator

* SAR control
xlogic CLK RST_N CAL_EN COMP_P COMP_N TRACK STROBE STACK INTEG GRST EQUAL
+ DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ CAL_DONE CAL_ERR VDDD VSS sar_logic

* wire estimates: switch to top plate, gate to comparator, control lines from the logic edge, 100 to 200 um of Metal2
cwsp TOPP VSS 4f
cwsn TOPN VSS 4f
cwgp GATEP VSS 2f
cwgn GATEN VSS 2f
cwstb STROBE VSS 10f
cwtrk TRACK VSS 10f
cwcp COMP_P VSS 8f
cwcn COMP_N VSS 8f
cwinteg INTEG VSS 10f
cwstack STACK VSS 10f
cwgrst GRST VSS 10f
cwequal EQUAL VSS 10f
cwdp10 DP10 VSS 10f
cwdp9 DP9 VSS 10f
cwdp8 DP8 VSS 10f
cwdp7 DP7 VSS 10f
cwdp6 DP6 VSS 10f
cwdp5 DP5 VSS 10f
cwdp4 DP4 VSS 10f
cwdp3 DP3 VSS 10f
cwdp2 DP2 VSS 10f
cwdp1 DP1 VSS 10f
cwdp0 DP0 VSS 10f
cwdn10 DN10 VSS 10f
cwdn9 DN9 VSS 10f
cwdn8 DN8 VSS 10f
cwdn7 DN7 VSS 10f
cwdn6 DN6 VSS 10f
cwdn5 DN5 VSS 10f
cwdn4 DN4 VSS 10f
cwdn3 DN3 VSS 10f
cwdn2 DN2 VSS 10f
cwdn1 DN1 VSS 10f
cwdn0 DN0 VSS 10f
.ends coast_shaper
