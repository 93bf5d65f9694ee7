Coast-Shaper network gain

* Supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref {rref}

* Input through its source impedance and the input switches
vinp vinp_src 0 pwl(0 0.45 100n 0.45 101n 0.47 229n 0.47 230n 0.45)
vinn vinn_src 0 pwl(0 0.45 100n 0.45 101n 0.43 229n 0.43 230n 0.45)
rsp vinp_src vinp 200
rsn vinn_src vinn 200
xswp vinp topp track vdda 0 bootstrap_switch
xswn vinn topn track vdda 0 bootstrap_switch

* Control sequence through kit buffers: reset, preset v, gate reset, stack, integrate, DAC steps
vtrk trk_s 0 pwl(0 1.2 200n 1.2 200.1n 0 300n 0 300.1n 1.2 380n 1.2 380.1n 0 480n 0 480.1n 1.2 560n 1.2 560.1n 0)
vstk stk_s 0 pwl(0 0 110n 0 110.1n 1.2 210n 1.2 210.1n 0 300n 0 300.1n 1.2 400n 1.2 400.1n 0 480n 0 480.1n 1.2)
vint int_s 0 pwl(0 1.2 100n 1.2 100.1n 0 220n 0 220.1n 1.2 260n 1.2 260.1n 0 410n 0 410.1n 1.2 440n 1.2 440.1n 0)
vgrs grs_s 0 pwl(0 0 270n 0 270.1n 1.2 290n 1.2 290.1n 0 450n 0 450.1n 1.2 470n 1.2 470.1n 0)
veq eq_s 0 pwl(0 1.2 100n 1.2 100.1n 0)
vd7 d7_s 0 pwl(0 0 580n 0 580.1n 1.2)
vd1 d1_s 0 pwl(0 0 630n 0 630.1n 1.2)
vd0 d0_s 0 pwl(0 0 670n 0 670.1n 1.2)
vzero zero_s 0 0
xbtrk track trk_s vddd 0 sg13g2_buf_2
xbstk stack stk_s vddd 0 sg13g2_buf_2
xbint integ int_s vddd 0 sg13g2_buf_2
xbgrs grst grs_s vddd 0 sg13g2_buf_2
xbeq equal eq_s vddd 0 sg13g2_buf_2
xbd7 dp7 d7_s vddd 0 sg13g2_buf_2
xbd1 dp1 d1_s vddd 0 sg13g2_buf_2
xbd0 dp0 d0_s vddd 0 sg13g2_buf_2
xbz zero zero_s vddd 0 sg13g2_buf_2

* Capacitor core under test
xcore topp topn gatep gaten
+ zero zero zero dp7 zero zero zero zero zero dp1 dp0
+ zero zero zero zero zero zero zero zero zero zero zero
+ integ stack grst equal vref vdda 0 cap_core

* Comparator as the gate load, held in reset, with its outputs on the logic's input buffers
vclk clk_s 0 0
xbclk clk clk_s vddd 0 sg13g2_buf_2
xcmp gatep gaten clk outp outn vdda 0 strongarm_comparator
xlp outp_l outp vddd 0 sg13g2_buf_1
xln outn_l outn vddd 0 sg13g2_buf_1

.tran 0.5n 720n
.save v(topp) v(topn) v(gatep) v(gaten) v(xcore.xnet.a1) v(xcore.xnet.b1) v(xcore.xnet.a4) v(xcore.xnet.b4)

.control
run
let top = v(topp) - v(topn)
let gate = v(gatep) - v(gaten)
let piece = ((v(xcore.xnet.a1) - v(xcore.xnet.b1)) + (v(xcore.xnet.a4) - v(xcore.xnet.b4))) / 2

* Sample the sequence at its settled points
meas tran r0 find top at=215n
meas tran v1 find piece at=255n
meas tran t1 find top at=395n
meas tran g1 find gate at=395n
meas tran v2 find piece at=435n
meas tran ta find top at=575n
meas tran ga find gate at=575n
meas tran tb find top at=625n
meas tran gb find gate at=625n
meas tran tc find top at=665n
meas tran td find top at=715n
let ok = 1
if length(r0) < 1 or length(v1) < 1 or length(t1) < 1 or length(g1) < 1 or length(v2) < 1
  let ok = 0
end
if length(ta) < 1 or length(ga) < 1 or length(tb) < 1 or length(gb) < 1 or length(tc) < 1 or length(td) < 1
  let ok = 0
end
if ok = 0
  echo "network_gain: a measurement failed"
  quit 1
end

* Derive the loop coefficients
let b = v1 / r0
let resp_r = (gb - ga) / (tb - ta)
let resp_v = (g1 - resp_r * t1) / v1
let gain = resp_v / resp_r
let a = (v2 - b * t1) / v1
let p = a - b * gain
let lsb_mv = 1000 * (tc - tb) * (-1)
let d11_step_lsb = (td - tc) / (tc - tb)
echo "gate_resp_r = $&resp_r"
echo "gate_resp_v = $&resp_v"
echo "gain = $&gain"
echo "a = $&a"
echo "b = $&b"
echo "pole = $&p"
echo "lsb_mv = $&lsb_mv"
echo "d11_step_lsb = $&d11_step_lsb"
* Report the run's own CPU time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
