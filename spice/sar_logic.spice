* Coast-Shaper SAR logic in d_cosim

.subckt sar_logic CLK RST_N CAL_EN COMP_P COMP_N TRACK STROBE STACK INT GRST EQ DP10 DP9 DP8 DP7
+ DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CAL_DONE CAL_ERR VDDD
+ VSS vddd={vdd}

* Input receivers
* A buf_1 on each input loads its net as one input of the synthesized logic would.
xrx_clk r_clk CLK VDDD VSS sg13g2_buf_1
xrx_rst_n r_rst_n RST_N VDDD VSS sg13g2_buf_1
xrx_cal_en r_cal_en CAL_EN VDDD VSS sg13g2_buf_1
xrx_comp_p r_comp_p COMP_P VDDD VSS sg13g2_buf_1
xrx_comp_n r_comp_n COMP_N VDDD VSS sg13g2_buf_1

* Input bridges
* Both thresholds sit at mid-supply to leave no X band, which Icarus would take
* as a second posedge on every clock edge.
ain [r_clk r_rst_n r_cal_en r_comp_p r_comp_n] [d_clk d_rst_n d_cal_en d_comp_p d_comp_n]
+ input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* RTL under Icarus
* The outputs follow the wrapper, controls[29:0] and then code[16:0], each MSB first.
alogic [d_clk d_rst_n d_cal_en d_comp_p d_comp_n] [d_track d_strobe d_stack d_int d_grst d_eq
+ d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn10 d_dn9 d_dn8 d_dn7
+ d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_cal_done d_cal_err dvalid dout15 dout14 dout13
+ dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ sar_cosim_model
.model sar_cosim_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"]
+ delay=100p

* Output bridges
aout [d_track d_strobe d_stack d_int d_grst d_eq d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4
+ d_dp3 d_dp2 d_dp1 d_dp0 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_cal_done d_cal_err] [a_track a_strobe a_stack a_int a_grst a_eq a_dp10 a_dp9 a_dp8 a_dp7
+ a_dp6 a_dp5 a_dp4 a_dp3 a_dp2 a_dp1 a_dp0 a_dn10 a_dn9 a_dn8 a_dn7 a_dn6 a_dn5 a_dn4 a_dn3
+ a_dn2 a_dn1 a_dn0 a_cal_done a_cal_err] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p

* Output drivers
* A buf_2 gives each output the drive of a synthesized output cell.
xdrv_track TRACK a_track VDDD VSS sg13g2_buf_2
xdrv_strobe STROBE a_strobe VDDD VSS sg13g2_buf_2
xdrv_stack STACK a_stack VDDD VSS sg13g2_buf_2
xdrv_int INT a_int VDDD VSS sg13g2_buf_2
xdrv_grst GRST a_grst VDDD VSS sg13g2_buf_2
xdrv_eq EQ a_eq VDDD VSS sg13g2_buf_2
xdrv_dp10 DP10 a_dp10 VDDD VSS sg13g2_buf_2
xdrv_dp9 DP9 a_dp9 VDDD VSS sg13g2_buf_2
xdrv_dp8 DP8 a_dp8 VDDD VSS sg13g2_buf_2
xdrv_dp7 DP7 a_dp7 VDDD VSS sg13g2_buf_2
xdrv_dp6 DP6 a_dp6 VDDD VSS sg13g2_buf_2
xdrv_dp5 DP5 a_dp5 VDDD VSS sg13g2_buf_2
xdrv_dp4 DP4 a_dp4 VDDD VSS sg13g2_buf_2
xdrv_dp3 DP3 a_dp3 VDDD VSS sg13g2_buf_2
xdrv_dp2 DP2 a_dp2 VDDD VSS sg13g2_buf_2
xdrv_dp1 DP1 a_dp1 VDDD VSS sg13g2_buf_2
xdrv_dp0 DP0 a_dp0 VDDD VSS sg13g2_buf_2
xdrv_dn10 DN10 a_dn10 VDDD VSS sg13g2_buf_2
xdrv_dn9 DN9 a_dn9 VDDD VSS sg13g2_buf_2
xdrv_dn8 DN8 a_dn8 VDDD VSS sg13g2_buf_2
xdrv_dn7 DN7 a_dn7 VDDD VSS sg13g2_buf_2
xdrv_dn6 DN6 a_dn6 VDDD VSS sg13g2_buf_2
xdrv_dn5 DN5 a_dn5 VDDD VSS sg13g2_buf_2
xdrv_dn4 DN4 a_dn4 VDDD VSS sg13g2_buf_2
xdrv_dn3 DN3 a_dn3 VDDD VSS sg13g2_buf_2
xdrv_dn2 DN2 a_dn2 VDDD VSS sg13g2_buf_2
xdrv_dn1 DN1 a_dn1 VDDD VSS sg13g2_buf_2
xdrv_dn0 DN0 a_dn0 VDDD VSS sg13g2_buf_2
xdrv_cal_done CAL_DONE a_cal_done VDDD VSS sg13g2_buf_2
xdrv_cal_err CAL_ERR a_cal_err VDDD VSS sg13g2_buf_2

.ends sar_logic
