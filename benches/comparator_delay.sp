Comparator decision time and energy

* Input steps
* Each copy first decides the opposite sign and the inputs swap at flip, so
* the measured second strobe must toggle the SR latch.
.param step = 0.5m
.param flip = 28n

* Supplies
Vdd vdd 0 {vdd}
Vdda_p040 vdda_p040 0 {vdd}
Vdda_p045 vdda_p045 0 {vdd}
Vdda_p050 vdda_p050 0 {vdd}
Vdda_n040 vdda_n040 0 {vdd}
Vdda_n045 vdda_n045 0 {vdd}
Vdda_n050 vdda_n050 0 {vdd}

* Clock, 32 MHz with 100 ps edges, one kit buffer per comparator
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
Xclk_p040 clk_p040 clk_src vdd 0 sg13g2_buf_4
Xclk_p045 clk_p045 clk_src vdd 0 sg13g2_buf_4
Xclk_p050 clk_p050 clk_src vdd 0 sg13g2_buf_4
Xclk_n040 clk_n040 clk_src vdd 0 sg13g2_buf_4
Xclk_n045 clk_n045 clk_src vdd 0 sg13g2_buf_4
Xclk_n050 clk_n050 clk_src vdd 0 sg13g2_buf_4

* Inputs, INP above INN at the second strobe (OUTP rises)
Vinp_p040 src_inp_p040 0 pwl(0 {0.40-step} {flip} {0.40-step} {flip+100p} {0.40+step})
Vinn_p040 src_inn_p040 0 pwl(0 {0.40+step} {flip} {0.40+step} {flip+100p} {0.40-step})
Vinp_p045 src_inp_p045 0 pwl(0 {0.45-step} {flip} {0.45-step} {flip+100p} {0.45+step})
Vinn_p045 src_inn_p045 0 pwl(0 {0.45+step} {flip} {0.45+step} {flip+100p} {0.45-step})
Vinp_p050 src_inp_p050 0 pwl(0 {0.50-step} {flip} {0.50-step} {flip+100p} {0.50+step})
Vinn_p050 src_inn_p050 0 pwl(0 {0.50+step} {flip} {0.50+step} {flip+100p} {0.50-step})

* Inputs, INN above INP at the second strobe (OUTN rises)
Vinp_n040 src_inp_n040 0 pwl(0 {0.40+step} {flip} {0.40+step} {flip+100p} {0.40-step})
Vinn_n040 src_inn_n040 0 pwl(0 {0.40-step} {flip} {0.40-step} {flip+100p} {0.40+step})
Vinp_n045 src_inp_n045 0 pwl(0 {0.45+step} {flip} {0.45+step} {flip+100p} {0.45-step})
Vinn_n045 src_inn_n045 0 pwl(0 {0.45-step} {flip} {0.45-step} {flip+100p} {0.45+step})
Vinp_n050 src_inp_n050 0 pwl(0 {0.50+step} {flip} {0.50+step} {flip+100p} {0.50-step})
Vinn_n050 src_inn_n050 0 pwl(0 {0.50-step} {flip} {0.50-step} {flip+100p} {0.50+step})

* Gate-node source impedance, 1 kohm and a 0.6 pF cmim on each input
Rinp_p040 src_inp_p040 inp_p040 1k
Rinn_p040 src_inn_p040 inn_p040 1k
XCinp_p040 inp_p040 0 cap_cmim w=20u l=20u m=1
XCinn_p040 inn_p040 0 cap_cmim w=20u l=20u m=1
Rinp_p045 src_inp_p045 inp_p045 1k
Rinn_p045 src_inn_p045 inn_p045 1k
XCinp_p045 inp_p045 0 cap_cmim w=20u l=20u m=1
XCinn_p045 inn_p045 0 cap_cmim w=20u l=20u m=1
Rinp_p050 src_inp_p050 inp_p050 1k
Rinn_p050 src_inn_p050 inn_p050 1k
XCinp_p050 inp_p050 0 cap_cmim w=20u l=20u m=1
XCinn_p050 inn_p050 0 cap_cmim w=20u l=20u m=1
Rinp_n040 src_inp_n040 inp_n040 1k
Rinn_n040 src_inn_n040 inn_n040 1k
XCinp_n040 inp_n040 0 cap_cmim w=20u l=20u m=1
XCinn_n040 inn_n040 0 cap_cmim w=20u l=20u m=1
Rinp_n045 src_inp_n045 inp_n045 1k
Rinn_n045 src_inn_n045 inn_n045 1k
XCinp_n045 inp_n045 0 cap_cmim w=20u l=20u m=1
XCinn_n045 inn_n045 0 cap_cmim w=20u l=20u m=1
Rinp_n050 src_inp_n050 inp_n050 1k
Rinn_n050 src_inn_n050 inn_n050 1k
XCinp_n050 inp_n050 0 cap_cmim w=20u l=20u m=1
XCinn_n050 inn_n050 0 cap_cmim w=20u l=20u m=1

* Comparators
* Outputs are named by the level they must reach: high is OUTP in the p copies
* and OUTN in the n copies.
Xdut_p040 inp_p040 inn_p040 clk_p040 high_p040 low_p040 vdda_p040 0 strongarm_comparator
Xdut_p045 inp_p045 inn_p045 clk_p045 high_p045 low_p045 vdda_p045 0 strongarm_comparator
Xdut_p050 inp_p050 inn_p050 clk_p050 high_p050 low_p050 vdda_p050 0 strongarm_comparator
Xdut_n040 inp_n040 inn_n040 clk_n040 low_n040 high_n040 vdda_n040 0 strongarm_comparator
Xdut_n045 inp_n045 inn_n045 clk_n045 low_n045 high_n045 vdda_n045 0 strongarm_comparator
Xdut_n050 inp_n050 inn_n050 clk_n050 low_n050 high_n050 vdda_n050 0 strongarm_comparator

* Logic input buffers as output loads
Xloadp_p040 bufp_p040 high_p040 vdd 0 sg13g2_buf_1
Xloadn_p040 bufn_p040 low_p040 vdd 0 sg13g2_buf_1
Xloadp_p045 bufp_p045 high_p045 vdd 0 sg13g2_buf_1
Xloadn_p045 bufn_p045 low_p045 vdd 0 sg13g2_buf_1
Xloadp_p050 bufp_p050 high_p050 vdd 0 sg13g2_buf_1
Xloadn_p050 bufn_p050 low_p050 vdd 0 sg13g2_buf_1
Xloadp_n040 bufp_n040 low_n040 vdd 0 sg13g2_buf_1
Xloadn_n040 bufn_n040 high_n040 vdd 0 sg13g2_buf_1
Xloadp_n045 bufp_n045 low_n045 vdd 0 sg13g2_buf_1
Xloadn_n045 bufn_n045 high_n045 vdd 0 sg13g2_buf_1
Xloadp_n050 bufp_n050 low_n050 vdd 0 sg13g2_buf_1
Xloadn_n050 bufn_n050 high_n050 vdd 0 sg13g2_buf_1

.control
* Save the clocks, outputs and supply currents
save v(vdd) clk_p040 clk_p045 clk_p050 clk_n040 clk_n045 clk_n050
save high_p040 high_p045 high_p050 high_n040 high_n045 high_n050
save low_p040 low_p045 low_p050 low_n040 low_n045 low_n050
save i(vdda_p040) i(vdda_p045) i(vdda_p050) i(vdda_n040) i(vdda_n045) i(vdda_n050)

* Run two strobes and the reset after the second
* The step is capped at 20 ps, because at slow_cold the falling clock edge
* otherwise stops the run with "timestep too small".
echo "comparator_delay: transient of six comparators, 62.5 ns"
tran 10p 62.5n 0 20p
let end_time = time[length(time)-1]
if end_time < 62.4n
  echo "error: the transient stopped at $&end_time s"
  quit 1
end
let supply = v(vdd)[0]
let half = supply/2

* Check both decisions and time the second strobe of each copy
* The strobes rise near 5 ns and 36.25 ns. The levels at 35 ns show that the
* first decision was held through the reset phase. Measurements print to
* /dev/null because every printed "name = value" line is read as a figure.
foreach case p040 p045 p050 n040 n045 n050
  let before_high = -100
  let before_low = -100
  let after_high = -100
  let after_low = -100
  let clk_edge = -1
  let out_edge = -1
  let charge = 1
  meas tran before_high find v(high_$case) at=35n > /dev/null
  meas tran before_low find v(low_$case) at=35n > /dev/null
  meas tran after_high find v(high_$case) at=50n > /dev/null
  meas tran after_low find v(low_$case) at=50n > /dev/null
  meas tran clk_edge when v(clk_$case)=$&half rise=2 > /dev/null
  meas tran out_edge when v(high_$case)=$&half rise=1 from=36n > /dev/null
  meas tran charge integ i(vdda_$case) from=31.25n to=62.5n > /dev/null
  if before_high < -10 or before_low < -10 or after_high < -10 or after_low < -10
    echo "error: an output level of $case was not measured"
    quit 1
  end
  if clk_edge < 0 or out_edge < 0 or charge > 0
    echo "error: an edge or the supply charge of $case was not measured"
    quit 1
  end
  if before_high > half or before_low < half
    echo "error: $case did not hold the opposite decision of the first strobe"
    quit 1
  end
  if after_high < half or after_low > half
    echo "error: $case did not decide the 1 mV input at the second strobe"
    quit 1
  end
  let delay = (out_edge - clk_edge)*1e9
  let energy = -charge*supply*1e15
  let delay_$case = delay
  let energy_$case = energy
  echo "comparator_delay: $case decides in $&delay ns and draws $&energy fJ"
end

* Keep the slower sign at each common mode
let delay_040 = delay_p040
if delay_n040 > delay_040
  let delay_040 = delay_n040
end
let delay_045 = delay_p045
if delay_n045 > delay_045
  let delay_045 = delay_n045
end
let delay_050 = delay_p050
if delay_n050 > delay_050
  let delay_050 = delay_n050
end

* Keep the slowest common mode and the largest energy
let delay_worst = delay_040
if delay_045 > delay_worst
  let delay_worst = delay_045
end
if delay_050 > delay_worst
  let delay_worst = delay_050
end
let energy_worst = energy_p040
foreach case p045 p050 n040 n045 n050
  if energy_$case > energy_worst
    let energy_worst = energy_$case
  end
end

* Print the figures
echo "t_decide_cm040_ns = $&delay_040"
echo "t_decide_cm045_ns = $&delay_045"
echo "t_decide_cm050_ns = $&delay_050"
echo "t_decide_ns = $&delay_worst"
echo "energy_fj = $&energy_worst"
.endc

.end
