Comparator decision time, energy and strobe kick through the stack path

.include $ROOT/benches/stack_path.spice

* Input steps at the top-plate sources
* Each copy first decides the opposite sign, and the top plates swap at flip,
* on the falling clock edge as a DAC step would. The gates follow through the
* stack path at k_r (0.92 at tt) and keep what is left of the first decision's
* kicks, so the measured second strobe sees 0.8 to 1 mV and must toggle the SR
* latch. At slow_cold the stack switches are weak at mid-rail and the gates
* still carry up to 0.1 mV of the first decision at the second strobe.
.param first = 0.5m
.param second = 0.535m
.param flip = 21n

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

* Stack and gate-reset phases
* The operating point is taken with the stack open and the gate reset closed.
* The gate reset opens and the stack closes in the converter's order before the
* first strobe, and both stay so.
Vstack stack_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
Vgrst grst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

* Top-plate sources, INP above INN at the second strobe (OUTP rises)
Vinp_p040 src_inp_p040 0 pwl(0 {0.40-first} {flip} {0.40-first} {flip+100p} {0.40+second})
Vinn_p040 src_inn_p040 0 pwl(0 {0.40+first} {flip} {0.40+first} {flip+100p} {0.40-second})
Vinp_p045 src_inp_p045 0 pwl(0 {0.45-first} {flip} {0.45-first} {flip+100p} {0.45+second})
Vinn_p045 src_inn_p045 0 pwl(0 {0.45+first} {flip} {0.45+first} {flip+100p} {0.45-second})
Vinp_p050 src_inp_p050 0 pwl(0 {0.50-first} {flip} {0.50-first} {flip+100p} {0.50+second})
Vinn_p050 src_inn_p050 0 pwl(0 {0.50+first} {flip} {0.50+first} {flip+100p} {0.50-second})

* Top-plate sources, INN above INP at the second strobe (OUTN rises)
Vinp_n040 src_inp_n040 0 pwl(0 {0.40+first} {flip} {0.40+first} {flip+100p} {0.40-second})
Vinn_n040 src_inn_n040 0 pwl(0 {0.40-first} {flip} {0.40-first} {flip+100p} {0.40+second})
Vinp_n045 src_inp_n045 0 pwl(0 {0.45+first} {flip} {0.45+first} {flip+100p} {0.45-second})
Vinn_n045 src_inn_n045 0 pwl(0 {0.45-first} {flip} {0.45-first} {flip+100p} {0.45+second})
Vinp_n050 src_inp_n050 0 pwl(0 {0.50+first} {flip} {0.50+first} {flip+100p} {0.50-second})
Vinn_n050 src_inn_n050 0 pwl(0 {0.50-first} {flip} {0.50-first} {flip+100p} {0.50+second})

* Stack paths from the top-plate sources to the comparator gates
Xpath_p040 src_inp_p040 src_inn_p040 inp_p040 inn_p040 stack_src grst_src vdd 0 stack_path
Xpath_p045 src_inp_p045 src_inn_p045 inp_p045 inn_p045 stack_src grst_src vdd 0 stack_path
Xpath_p050 src_inp_p050 src_inn_p050 inp_p050 inn_p050 stack_src grst_src vdd 0 stack_path
Xpath_n040 src_inp_n040 src_inn_n040 inp_n040 inn_n040 stack_src grst_src vdd 0 stack_path
Xpath_n045 src_inp_n045 src_inn_n045 inp_n045 inn_n045 stack_src grst_src vdd 0 stack_path
Xpath_n050 src_inp_n050 src_inn_n050 inp_n050 inn_n050 stack_src grst_src vdd 0 stack_path

* Piece plates at the common mode for the operating point
* With the stack open the pieces have no DC path. Holding their plates at the
* common mode starts them discharged.
.ic v(xpath_p040.xside_p.a1)=0.40 v(xpath_p040.xside_p.b1)=0.40 v(xpath_p040.xside_p.a2)=0.40 v(xpath_p040.xside_p.b2)=0.40
.ic v(xpath_p040.xside_n.a1)=0.40 v(xpath_p040.xside_n.b1)=0.40 v(xpath_p040.xside_n.a2)=0.40 v(xpath_p040.xside_n.b2)=0.40
.ic v(xpath_p045.xside_p.a1)=0.45 v(xpath_p045.xside_p.b1)=0.45 v(xpath_p045.xside_p.a2)=0.45 v(xpath_p045.xside_p.b2)=0.45
.ic v(xpath_p045.xside_n.a1)=0.45 v(xpath_p045.xside_n.b1)=0.45 v(xpath_p045.xside_n.a2)=0.45 v(xpath_p045.xside_n.b2)=0.45
.ic v(xpath_p050.xside_p.a1)=0.50 v(xpath_p050.xside_p.b1)=0.50 v(xpath_p050.xside_p.a2)=0.50 v(xpath_p050.xside_p.b2)=0.50
.ic v(xpath_p050.xside_n.a1)=0.50 v(xpath_p050.xside_n.b1)=0.50 v(xpath_p050.xside_n.a2)=0.50 v(xpath_p050.xside_n.b2)=0.50
.ic v(xpath_n040.xside_p.a1)=0.40 v(xpath_n040.xside_p.b1)=0.40 v(xpath_n040.xside_p.a2)=0.40 v(xpath_n040.xside_p.b2)=0.40
.ic v(xpath_n040.xside_n.a1)=0.40 v(xpath_n040.xside_n.b1)=0.40 v(xpath_n040.xside_n.a2)=0.40 v(xpath_n040.xside_n.b2)=0.40
.ic v(xpath_n045.xside_p.a1)=0.45 v(xpath_n045.xside_p.b1)=0.45 v(xpath_n045.xside_p.a2)=0.45 v(xpath_n045.xside_p.b2)=0.45
.ic v(xpath_n045.xside_n.a1)=0.45 v(xpath_n045.xside_n.b1)=0.45 v(xpath_n045.xside_n.a2)=0.45 v(xpath_n045.xside_n.b2)=0.45
.ic v(xpath_n050.xside_p.a1)=0.50 v(xpath_n050.xside_p.b1)=0.50 v(xpath_n050.xside_p.a2)=0.50 v(xpath_n050.xside_p.b2)=0.50
.ic v(xpath_n050.xside_n.a1)=0.50 v(xpath_n050.xside_n.b1)=0.50 v(xpath_n050.xside_n.a2)=0.50 v(xpath_n050.xside_n.b2)=0.50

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
* Save the clocks, gates, outputs and supply currents
save v(vdd) clk_p040 clk_p045 clk_p050 clk_n040 clk_n045 clk_n050
save inp_p040 inp_p045 inp_p050 inp_n040 inp_n045 inp_n050
save inn_p040 inn_p045 inn_p050 inn_n040 inn_n045 inn_n050
save high_p040 high_p045 high_p050 high_n040 high_n045 high_n050
save low_p040 low_p045 low_p050 low_n040 low_n045 low_n050
save i(vdda_p040) i(vdda_p045) i(vdda_p050) i(vdda_n040) i(vdda_n045) i(vdda_n050)

* Run two strobes and the reset after the second
* The step is capped at 20 ps, because at slow_cold the falling clock edge
* otherwise stops the run with "timestep too small". The cap also resolves the
* latch's regeneration.
echo "comparator_delay: transient of six comparators on their stack paths, 62.5 ns"
tran 10p 62.5n 0 20p
let end_time = time[length(time)-1]
if end_time < 62.4n
  echo "error: the transient stopped at $&end_time s"
  quit 1
end
let supply = v(vdd)[0]
let half = supply/2

* Expected sign of the gate difference at the second strobe
let sign_p040 = 1
let sign_p045 = 1
let sign_p050 = 1
let sign_n040 = -1
let sign_n045 = -1
let sign_n050 = -1

* Check both decisions, the input and the kick, and time the second strobe
* The levels at 35 ns show that the first decision was held through the reset
* phase. The gates are read 50 ps before the clock source starts its second
* rise and again 100 ps after the buffered clock crosses half supply, so the
* kick is that of the strobe's first 100 ps and not the regeneration's. The
* change by the output edge, which holds the regeneration's kick, is printed
* on the progress line only.
* Measurements print to /dev/null because every printed "name = value" line is
* read as a figure.
let before_time = 36.2n
foreach case p040 p045 p050 n040 n045 n050
  let gate_diff = v(inp_$case) - v(inn_$case)
  let before_high = -100
  let before_low = -100
  let after_high = -100
  let after_low = -100
  let clk_edge = -1
  let out_edge = -1
  let charge = 1
  let gate_before = -100
  let gate_kicked = -100
  let gate_decided = -100
  meas tran before_high find v(high_$case) at=35n > /dev/null
  meas tran before_low find v(low_$case) at=35n > /dev/null
  meas tran after_high find v(high_$case) at=50n > /dev/null
  meas tran after_low find v(low_$case) at=50n > /dev/null
  meas tran clk_edge when v(clk_$case)=$&half rise=2 > /dev/null
  meas tran out_edge when v(high_$case)=$&half rise=1 from=36n > /dev/null
  meas tran charge integ i(vdda_$case) from=31.25n to=62.5n > /dev/null
  meas tran gate_before find gate_diff at=$&before_time > /dev/null
  if before_high < -10 or before_low < -10 or after_high < -10 or after_low < -10
    echo "error: an output level of $case was not measured"
    quit 1
  end
  if clk_edge < 0 or out_edge < 0 or charge > 0
    echo "error: an edge or the supply charge of $case was not measured"
    quit 1
  end
  let kick_time = clk_edge + 100p
  meas tran gate_kicked find gate_diff at=$&kick_time > /dev/null
  meas tran gate_decided find gate_diff at=$&out_edge > /dev/null
  if gate_before < -10 or gate_kicked < -10 or gate_decided < -10
    echo "error: the gate difference of $case was not measured"
    quit 1
  end
  if before_high > half or before_low < half
    echo "error: $case did not hold the opposite decision of the first strobe"
    quit 1
  end
  let input_uv = gate_before*1e6
  let signed_uv = sign_$case*input_uv
  if signed_uv < 800 or signed_uv > 1000
    echo "error: $case holds $&input_uv uV on its gates before the strobe, not 0.8 to 1 mV"
    quit 1
  end
  if after_high < half or after_low > half
    echo "error: $case did not decide the 1 mV input at the second strobe"
    quit 1
  end
  let delay = (out_edge - clk_edge)*1e9
  let energy = -charge*supply*1e15
  let kick = (gate_kicked - gate_before)*1e6
  let swing = (gate_decided - gate_before)*1e6
  let delay_$case = delay
  let energy_$case = energy
  let kick_$case = abs(kick)
  echo "comparator_delay: $case holds $&input_uv uV, is kicked by $&kick uV in 100 ps and $&swing uV by the output edge, decides in $&delay ns and draws $&energy fJ"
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

* Keep the slowest common mode, the largest energy and the largest kick
let delay_worst = delay_040
if delay_045 > delay_worst
  let delay_worst = delay_045
end
if delay_050 > delay_worst
  let delay_worst = delay_050
end
let energy_worst = energy_p040
let kick_worst = kick_p040
foreach case p045 p050 n040 n045 n050
  if energy_$case > energy_worst
    let energy_worst = energy_$case
  end
  if kick_$case > kick_worst
    let kick_worst = kick_$case
  end
end

* Print the figures
echo "t_decide_cm040_ns = $&delay_040"
echo "t_decide_cm045_ns = $&delay_045"
echo "t_decide_cm050_ns = $&delay_050"
echo "t_decide_ns = $&delay_worst"
echo "energy_fj = $&energy_worst"
echo "kick_uv = $&kick_worst"
* Report the run's own CPU time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
