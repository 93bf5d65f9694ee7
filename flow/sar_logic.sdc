# SAR logic constraints

set period 31.25
set half_period [expr {$period / 2}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set analog_outputs [get_ports {track strobe stack integ grst eq dp[*] dn[*]}]
set digital_outputs [get_ports {dout[*] dvalid cal_done cal_err}]
set comparator_inputs [get_ports {comp_p comp_n}]
set static_inputs [get_ports {rst_n cal_en}]

# Drivers and loads
# The comparator's output inverters are weak, so its outputs are taken as driven by a buf_1.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat $comparator_inputs $static_inputs]

# Each output drives the input of a buf_2 and about 10 fF of wire to the analog blocks.
set buffer_input 0
foreach pin [get_lib_pins */sg13g2_buf_2/A] {
  set buffer_input [expr {max($buffer_input, [get_property $pin capacitance])}]
}
set_load [expr {$buffer_input + 0.010}] [concat $analog_outputs $digital_outputs]

# Comparator decision
# The strobe leaves within the 5 ns output budget below and the comparator decides within 5 ns of it,
# so comp_p settles 10 ns after the rise and is captured on the falling edge.
# Its SR latch then holds the decision until the next strobe, which is never earlier than the next rise.
set_input_delay -clock clk -max 10.0 $comparator_inputs
set_input_delay -clock clk -min 0.0 $comparator_inputs

# Reset and calibration mode
# rst_n is asynchronous and its release passes the reset synchronizer, and cal_en is held from before
# the release, so both are bounded by a plain delay and have no hold check.
set_max_delay 5.0 -ignore_clock_latency -from $static_inputs
set_false_path -hold -from $static_inputs

# Outputs
# Phases and CDAC lines move on both edges and must reach their buffers within 5 ns of the edge,
# so the CDAC keeps more than 10 ns to settle before the next strobe. Output delays on both edges
# check each path against the next edge of either kind.
set output_budget 5.0
set_output_delay -clock clk -max [expr {$half_period - $output_budget}] [concat $analog_outputs $digital_outputs]
set_output_delay -clock clk -clock_fall -max [expr {$half_period - $output_budget}] -add_delay [concat $analog_outputs $digital_outputs]
set_output_delay -clock clk -min 0.0 -add_delay [concat $analog_outputs $digital_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [concat $analog_outputs $digital_outputs]
