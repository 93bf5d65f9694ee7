Coast-Shaper hold leakage of the input switches

* The top plates sample the common mode, then the input steps to the level while the switches are open,
* so each switch holds the input on its source and a top plate near the common mode, as in a conversion
* once decision 1 has moved the bottom plates.
.param level = 0

* Supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref {rref}

* Input through its source impedance and the input switches
vinp vinp_src 0 pwl(0 0.45 110n 0.45 111n {0.45 + level / 2})
vinn vinn_src 0 pwl(0 0.45 110n 0.45 111n {0.45 - level / 2})
rsp vinp_src vinp 200
rsn vinn_src vinn 200
xswp vinp topp track vdda 0 bootstrap_switch
xswn vinn topn track vdda 0 bootstrap_switch

* Clear the pieces, close the stack, track and open the switches at 100 ns
vtrk trk_s 0 pwl(0 1.2 100n 1.2 100.1n 0)
vint int_s 0 pwl(0 1.2 20n 1.2 20.1n 0)
veq eq_s 0 pwl(0 1.2 20n 1.2 20.1n 0)
vstk stk_s 0 pwl(0 0 25n 0 25.1n 1.2)
vlow low_s 0 0
xbtrk track trk_s vddd 0 sg13g2_buf_2
xbint integ int_s vddd 0 sg13g2_buf_2
xbeq equal eq_s vddd 0 sg13g2_buf_2
xbstk stack stk_s vddd 0 sg13g2_buf_2
xblow low low_s vddd 0 sg13g2_buf_2

* Capacitor core with every weight neutral
xcore topp topn gatep gaten
+ low low low low low low low low low low low
+ low low low low low low low low low low low
+ integ stack low equal vref vdda 0 cap_core

* Comparator in reset as the gate load
xbclk clk low_s vddd 0 sg13g2_buf_2
xcmp gatep gaten clk outp outn vdda 0 strongarm_comparator
xlp outp_l outp vddd 0 sg13g2_buf_1
xln outn_l outn vddd 0 sg13g2_buf_1

.tran 1n 470n
.save v(topp) v(topn)

.control
run
let top = v(topp) - v(topn)

* Read the drift once the input step has settled
meas tran hold_early find top at=160n
meas tran hold_late find top at=460n
if length(hold_early) < 1 or length(hold_late) < 1
  echo "hold_leak: a measurement failed"
  quit 1
end
let droop = (hold_late - hold_early) / 0.3
echo "droop_v_per_us = $&droop"
* Report the run's own CPU time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
