Comparator input offset through the stack path

.include $ROOT/benches/stack_path.spice

* Top-plate inputs
* Every trial first decides a 30 mV low input and then the trial input, so the
* decision under test always follows a low one. The search moves trial, and
* the offset is read at the gates, where k_r and the switches' injection no
* longer matter.
.param trial = 0
.param first = 30m
.param flip = 21n

* Supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* Clock, 32 MHz with 100 ps edges through a kit buffer
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
Xclk clk clk_src vdd 0 sg13g2_buf_4

* Stack and gate-reset phases as in the delay bench
Vstack stack_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
Vgrst grst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

* Top-plate sources around 0.45 V and the stack path
Vinp src_inp 0 pwl(0 {0.45-first/2} {flip} {0.45-first/2} {flip+100p} {0.45+trial/2})
Vinn src_inn 0 pwl(0 {0.45+first/2} {flip} {0.45+first/2} {flip+100p} {0.45-trial/2})
Xpath src_inp src_inn inp inn stack_src grst_src vdd 0 stack_path

* Piece plates at the common mode for the operating point
.ic v(xpath.xside_p.a1)=0.45 v(xpath.xside_p.b1)=0.45 v(xpath.xside_p.a2)=0.45 v(xpath.xside_p.b2)=0.45
.ic v(xpath.xside_n.a1)=0.45 v(xpath.xside_n.b1)=0.45 v(xpath.xside_n.a2)=0.45 v(xpath.xside_n.b2)=0.45

* Comparator with the logic input buffers as loads
Xdut inp inn clk outp outn vdda 0 strongarm_comparator
Xloadp bufp outp vdd 0 sg13g2_buf_1
Xloadn bufn outn vdd 0 sg13g2_buf_1

.control
save v(vdd) inp inn outp outn

* Bisect the top-plate input between -30 and +30 mV
* The first two trials check that the ends decide low and high. Each of the
* 13 that follow halves the bracket, to 7 uV at the top plates. The step is
* capped at 20 ps, as in the delay bench, so that the regeneration is resolved.
* Measurements print to /dev/null because every printed "name = value" line is
* read as a figure.
set low = -0.03
set high = 0.03
set gate_low = 0
set gate_high = 0
set count = 0
repeat 15
  if $count = 0
    set trial_value = $low
  else
    if $count = 1
      set trial_value = $high
    else
      let middle = ($low + $high)/2
      set trial_value = "$&middle"
    end
  end

  * Run one trial
  alterparam trial = $trial_value
  reset
  tran 10p 50n 0 20p
  let end_time = time[length(time)-1]
  if end_time < 49.9n
    echo "error: trial $count stopped at $&end_time s"
    quit 1
  end
  let half = v(vdd)[0]/2
  let gate_diff = v(inp) - v(inn)

  * Read the first decision, the gates before the second strobe and the second decision
  let first_p = -100
  let first_n = -100
  let level_p = -100
  let level_n = -100
  let gate_before = -100
  meas tran first_p find v(outp) at=35n > /dev/null
  meas tran first_n find v(outn) at=35n > /dev/null
  meas tran level_p find v(outp) at=49.9n > /dev/null
  meas tran level_n find v(outn) at=49.9n > /dev/null
  meas tran gate_before find gate_diff at=36.2n > /dev/null
  if first_p < -10 or first_n < -10 or level_p < -10 or level_n < -10 or gate_before < -10
    echo "error: a level of trial $count was not measured"
    quit 1
  end
  if first_p > half or first_n < half
    echo "error: trial $count did not decide the first input low"
    quit 1
  end
  let gate_mv = gate_before*1e3

  * Narrow the bracket on the side of the decision
  if level_p > half and level_n < half
    if $count = 0
      echo "error: the comparator decides $&gate_mv mV high, so its offset lies below the search"
      quit 1
    end
    set high = $trial_value
    set gate_high = "$&gate_before"
    echo "comparator_offset: trial $count decides $&gate_mv mV at the gates high"
  else
    if level_p < half and level_n > half
      if $count = 1
        echo "error: the comparator decides $&gate_mv mV low, so its offset lies above the search"
        quit 1
      end
      set low = $trial_value
      set gate_low = "$&gate_before"
      echo "comparator_offset: trial $count decides $&gate_mv mV at the gates low"
    else
      echo "error: trial $count left the outputs unresolved"
      quit 1
    end
  end
  destroy $curplot
  let next = $count + 1
  set count = "$&next"
end

* Take the middle of the last bracket at the gates
let offset = ($gate_low + $gate_high)/2*1e3
let bracket = ($gate_high - $gate_low)*1e3
echo "comparator_offset: bracket of $&bracket mV at the gates"
echo "offset_mv = $&offset"
* Report the run's own CPU time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
