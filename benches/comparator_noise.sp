Comparator input-referred noise

* ngspice has no periodic noise analysis, so vn_uv is an estimate from .noise.
* Each comparator is held at the middle of its integration phase with CLK
* high, and its gate-referred density is integrated from 1 kHz to 1/(2 t_int).
* Flicker below 1 kHz acts as a slow offset and is left out.

* Use the sparse solver, because KLU breaks .noise
.options sparse
.param step = 0.5m

* Supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* Clock, high for the operating point and one strobe for the transient
Vclk clk_src 0 dc {vdd} pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
Xclk_040 clk_040 clk_src vdd 0 sg13g2_buf_4
Xclk_045 clk_045 clk_src vdd 0 sg13g2_buf_4
Xclk_050 clk_050 clk_src vdd 0 sg13g2_buf_4

* Inputs, balanced for the operating point and 1 mV apart in the transient
Vinp_040 src_inp_040 0 dc 0.40 ac 1 pwl(0 {0.40+step} 1u {0.40+step})
Vinn_040 src_inn_040 0 dc 0.40 pwl(0 {0.40-step} 1u {0.40-step})
Vinp_045 src_inp_045 0 dc 0.45 ac 1 pwl(0 {0.45+step} 1u {0.45+step})
Vinn_045 src_inn_045 0 dc 0.45 pwl(0 {0.45-step} 1u {0.45-step})
Vinp_050 src_inp_050 0 dc 0.50 ac 1 pwl(0 {0.50+step} 1u {0.50+step})
Vinn_050 src_inn_050 0 dc 0.50 pwl(0 {0.50-step} 1u {0.50-step})

* Gate-node source impedance
* The resistors are noiseless because the gate node's own kT/C is budgeted
* with the integration network, not with the comparator.
Rinp_040 src_inp_040 inp_040 1k noisy=0
Rinn_040 src_inn_040 inn_040 1k noisy=0
XCinp_040 inp_040 0 cap_cmim w=20u l=20u m=1
XCinn_040 inn_040 0 cap_cmim w=20u l=20u m=1
Rinp_045 src_inp_045 inp_045 1k noisy=0
Rinn_045 src_inn_045 inn_045 1k noisy=0
XCinp_045 inp_045 0 cap_cmim w=20u l=20u m=1
XCinn_045 inn_045 0 cap_cmim w=20u l=20u m=1
Rinp_050 src_inp_050 inp_050 1k noisy=0
Rinn_050 src_inn_050 inn_050 1k noisy=0
XCinp_050 inp_050 0 cap_cmim w=20u l=20u m=1
XCinn_050 inn_050 0 cap_cmim w=20u l=20u m=1

* Comparators, loaded by the logic input buffers
Xdut_040 inp_040 inn_040 clk_040 outp_040 outn_040 vdda 0 strongarm_comparator
Xdut_045 inp_045 inn_045 clk_045 outp_045 outn_045 vdda 0 strongarm_comparator
Xdut_050 inp_050 inn_050 clk_050 outp_050 outn_050 vdda 0 strongarm_comparator
Xloadp_040 bufp_040 outp_040 vdd 0 sg13g2_buf_1
Xloadn_040 bufn_040 outn_040 vdd 0 sg13g2_buf_1
Xloadp_045 bufp_045 outp_045 vdd 0 sg13g2_buf_1
Xloadn_045 bufn_045 outn_045 vdd 0 sg13g2_buf_1
Xloadp_050 bufp_050 outp_050 vdd 0 sg13g2_buf_1
Xloadn_050 bufn_050 outn_050 vdd 0 sg13g2_buf_1

* Operating-point holders
* With CLK high the drains have no DC path, and a plain operating point lands
* on the latch's metastable point with the input pair in triode. A 1 H
* inductor from each drain and each latch node to a bias source sets the
* integration operating point instead. The inductors are noiseless and take
* signal and noise current in the same share, so the gate-referred density
* does not depend on their value, and they carry under 10 nA during the
* strobe. The drain bias starts at 0 V and is set from the transient.
Vbias_drain_040 bias_drain_040 0 0
Vbias_latch_040 bias_latch_040 0 0
Lhold_dp_040 xdut_040.drain_p bias_drain_040 1
Lhold_dn_040 xdut_040.drain_n bias_drain_040 1
Lhold_lp_040 xdut_040.latch_p bias_latch_040 1
Lhold_ln_040 xdut_040.latch_n bias_latch_040 1
Vbias_drain_045 bias_drain_045 0 0
Vbias_latch_045 bias_latch_045 0 0
Lhold_dp_045 xdut_045.drain_p bias_drain_045 1
Lhold_dn_045 xdut_045.drain_n bias_drain_045 1
Lhold_lp_045 xdut_045.latch_p bias_latch_045 1
Lhold_ln_045 xdut_045.latch_n bias_latch_045 1
Vbias_drain_050 bias_drain_050 0 0
Vbias_latch_050 bias_latch_050 0 0
Lhold_dp_050 xdut_050.drain_p bias_drain_050 1
Lhold_dn_050 xdut_050.drain_n bias_drain_050 1
Lhold_lp_050 xdut_050.latch_p bias_latch_050 1
Lhold_ln_050 xdut_050.latch_n bias_latch_050 1

.control
echo "comparator_noise: vn_uv is an estimate from .noise, not a periodic noise analysis"

* Run one strobe to read the integration
echo "comparator_noise: transient of one strobe"
tran 10p 8n 0 20p
set tran_plot = $curplot
let end_time = time[length(time)-1]
if end_time < 7.9n
  echo "error: the transient stopped at $&end_time s"
  quit 1
end

* Read the integration time of each comparator
* The integration ends when the latch common mode leaves ground (50 mV). t_int
* is the time the drains would take to ramp to their level at that moment, at
* their mean slope between 10 % and 90 % of it. Timing from the CLK edge
* instead would count the clock path and understate the noise at fast_hot.
* Measurements print to /dev/null because every printed "name = value" line
* is read as a figure.
foreach case 040 045 050
  let drain_cm = (v(xdut_{$case}.drain_p) + v(xdut_{$case}.drain_n))/2
  let latch_cm = (v(xdut_{$case}.latch_p) + v(xdut_{$case}.latch_n))/2
  let drain_end = -1
  meas tran drain_end find drain_cm when latch_cm=0.05 rise=1 > /dev/null
  if drain_end < 0
    echo "error: the latch of $case never left ground"
    quit 1
  end
  let level_10 = 0.1*drain_end
  let level_90 = 0.9*drain_end
  let time_10 = -1
  let time_90 = -1
  meas tran time_10 when drain_cm=$&level_10 rise=1 > /dev/null
  meas tran time_90 when drain_cm=$&level_90 rise=1 > /dev/null
  if time_10 < 0 or time_90 < time_10
    echo "error: the drain ramp of $case was not measured"
    quit 1
  end
  let integration = (time_90 - time_10)/0.8
  let t_int_$case = integration
  let bias = drain_end/2
  alter vbias_drain_$case dc = $&bias
  let t_int_ns = integration*1e9
  echo "comparator_noise: $case integrates for $&t_int_ns ns up to $&drain_end V"
end

* Take the gate-to-drain gain of each comparator at the held operating point
echo "comparator_noise: gains and noise at the integration operating point"
ac dec 100 1k 100G
foreach case 040 045 050
  let gain_sq_$case = mag((v(xdut_{$case}.drain_p) - v(xdut_{$case}.drain_n))/(v(inp_$case) - v(inn_$case)))^2
end
set gain_plot = $curplot

* Refer the differential drain noise to the gates and integrate it
* Each pair of noise plots is destroyed after use, so a failed run cannot
* leave an earlier spectrum in reach of the next one.
foreach case 040 045 050
  setplot const
  let vn_$case = -1
  noise v(xdut_{$case}.drain_p, xdut_{$case}.drain_n) vinp_$case dec 100 1k 100G
  set total_plot = $curplot
  setplot previous
  let input_density = onoise_spectrum^2/{$gain_plot}.gain_sq_$case
  let bandwidth = 1/(2*{$tran_plot}.t_int_$case)
  let inside = frequency le bandwidth
  let power = integ(input_density*inside)
  let noise_uv = sqrt(power[length(power)-1])*1e6
  let bandwidth_ghz = bandwidth*1e-9
  echo "comparator_noise: $case gives $&noise_uv uV over $&bandwidth_ghz GHz"
  set noise_plot = $curplot
  setplot const
  let vn_$case = {$noise_plot}.noise_uv
  destroy $noise_plot $total_plot
  if vn_$case <= 0
    echo "error: the noise of $case was not measured"
    quit 1
  end
end

* Keep the worst common mode
let vn_worst = vn_040
if vn_045 > vn_worst
  let vn_worst = vn_045
end
if vn_050 > vn_worst
  let vn_worst = vn_050
end
* Print the figures
echo "vn_cm040_uv = $&vn_040"
echo "vn_cm045_uv = $&vn_045"
echo "vn_cm050_uv = $&vn_050"
echo "vn_uv = $&vn_worst"
* Report the run's own CPU time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
