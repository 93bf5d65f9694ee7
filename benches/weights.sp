Coast-Shaper weight charge bench

* Supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref {rref}

* Top plates sampled at the input common mode through the input switches, then left floating
vcm cm_src 0 0.45
rcm cm_src cm 200
xswp cm topp track vdda 0 bootstrap_switch
xswn cm topn track vdda 0 bootstrap_switch

* Reset and sample, then stack as in a conversion
vtrk trk_s 0 pwl(0 1.2 40n 1.2 40.1n 0)
vint int_s 0 pwl(0 1.2 20n 1.2 20.1n 0)
veq eq_s 0 pwl(0 1.2 20n 1.2 20.1n 0)
vstk stk_s 0 pwl(0 0 25n 0 25.1n 1.2)
vlow low_s 0 0
xbtrk track trk_s vddd 0 sg13g2_buf_2
xbint integ int_s vddd 0 sg13g2_buf_2
xbeq equal eq_s vddd 0 sg13g2_buf_2
xbstk stack stk_s vddd 0 sg13g2_buf_2
xblow low low_s vddd 0 sg13g2_buf_2

* Each decision in turn, +1 then -1, through kit buffers
vdp10 dp10_s 0 pwl(0 0 60n 0 60.1n 1.2 80n 1.2 80.1n 0)
vdn10 dn10_s 0 pwl(0 0 100n 0 100.1n 1.2 120n 1.2 120.1n 0)
xbp10 dp10 dp10_s vddd 0 sg13g2_buf_2
xbn10 dn10 dn10_s vddd 0 sg13g2_buf_2
vdp9 dp9_s 0 pwl(0 0 140n 0 140.1n 1.2 160n 1.2 160.1n 0)
vdn9 dn9_s 0 pwl(0 0 180n 0 180.1n 1.2 200n 1.2 200.1n 0)
xbp9 dp9 dp9_s vddd 0 sg13g2_buf_2
xbn9 dn9 dn9_s vddd 0 sg13g2_buf_2
vdp8 dp8_s 0 pwl(0 0 220n 0 220.1n 1.2 240n 1.2 240.1n 0)
vdn8 dn8_s 0 pwl(0 0 260n 0 260.1n 1.2 280n 1.2 280.1n 0)
xbp8 dp8 dp8_s vddd 0 sg13g2_buf_2
xbn8 dn8 dn8_s vddd 0 sg13g2_buf_2
vdp7 dp7_s 0 pwl(0 0 300n 0 300.1n 1.2 320n 1.2 320.1n 0)
vdn7 dn7_s 0 pwl(0 0 340n 0 340.1n 1.2 360n 1.2 360.1n 0)
xbp7 dp7 dp7_s vddd 0 sg13g2_buf_2
xbn7 dn7 dn7_s vddd 0 sg13g2_buf_2
vdp6 dp6_s 0 pwl(0 0 380n 0 380.1n 1.2 400n 1.2 400.1n 0)
vdn6 dn6_s 0 pwl(0 0 420n 0 420.1n 1.2 440n 1.2 440.1n 0)
xbp6 dp6 dp6_s vddd 0 sg13g2_buf_2
xbn6 dn6 dn6_s vddd 0 sg13g2_buf_2
vdp5 dp5_s 0 pwl(0 0 460n 0 460.1n 1.2 480n 1.2 480.1n 0)
vdn5 dn5_s 0 pwl(0 0 500n 0 500.1n 1.2 520n 1.2 520.1n 0)
xbp5 dp5 dp5_s vddd 0 sg13g2_buf_2
xbn5 dn5 dn5_s vddd 0 sg13g2_buf_2
vdp4 dp4_s 0 pwl(0 0 540n 0 540.1n 1.2 560n 1.2 560.1n 0)
vdn4 dn4_s 0 pwl(0 0 580n 0 580.1n 1.2 600n 1.2 600.1n 0)
xbp4 dp4 dp4_s vddd 0 sg13g2_buf_2
xbn4 dn4 dn4_s vddd 0 sg13g2_buf_2
vdp3 dp3_s 0 pwl(0 0 620n 0 620.1n 1.2 640n 1.2 640.1n 0)
vdn3 dn3_s 0 pwl(0 0 660n 0 660.1n 1.2 680n 1.2 680.1n 0)
xbp3 dp3 dp3_s vddd 0 sg13g2_buf_2
xbn3 dn3 dn3_s vddd 0 sg13g2_buf_2
vdp2 dp2_s 0 pwl(0 0 700n 0 700.1n 1.2 720n 1.2 720.1n 0)
vdn2 dn2_s 0 pwl(0 0 740n 0 740.1n 1.2 760n 1.2 760.1n 0)
xbp2 dp2 dp2_s vddd 0 sg13g2_buf_2
xbn2 dn2 dn2_s vddd 0 sg13g2_buf_2
vdp1 dp1_s 0 pwl(0 0 780n 0 780.1n 1.2 800n 1.2 800.1n 0)
vdn1 dn1_s 0 pwl(0 0 820n 0 820.1n 1.2 840n 1.2 840.1n 0)
xbp1 dp1 dp1_s vddd 0 sg13g2_buf_2
xbn1 dn1 dn1_s vddd 0 sg13g2_buf_2
vdp0 dp0_s 0 pwl(0 0 860n 0 860.1n 1.2 880n 1.2 880.1n 0)
vdn0 dn0_s 0 pwl(0 0 900n 0 900.1n 1.2 920n 1.2 920.1n 0)
xbp0 dp0 dp0_s vddd 0 sg13g2_buf_2
xbn0 dn0 dn0_s vddd 0 sg13g2_buf_2

* Capacitor core under test
xcore topp topn gatep gaten
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ integ stack low equal vref vdda 0 cap_core

.tran 1n 940n
.save v(topp) v(topn)

.control
run
let top = v(topp) - v(topn)

* Charge step of each decision, both signs, read as the floating top-plate step
let qdiff = vector(11)
foreach k 10 9 8 7 6 5 4 3 2 1 0
  let t0 = 58e-9 + 80e-9 * (10 - $k)
  let t1 = t0 + 20e-9
  let t2 = t0 + 40e-9
  let t3 = t0 + 60e-9
  meas tran s0 find top at=$&t0
  meas tran s1 find top at=$&t1
  meas tran s2 find top at=$&t2
  meas tran s3 find top at=$&t3
  if length(s0) < 1 or length(s1) < 1 or length(s2) < 1 or length(s3) < 1
    echo "weights: a step measurement failed"
    quit 1
  end
  let qdiff[$k] = ((s1 - s0) - (s3 - s2)) / 2
  unlet s0 s1 s2 s3
end

* Express the top weights in the search's unit, the redundant 32's charge over 32
let lsb = qdiff[6] / 32
let e256 = qdiff[10] / lsb - 256
let e128 = qdiff[9] / lsb - 128
let e64 = qdiff[8] / lsb - 64
let e32 = qdiff[7] / lsb - 32
let ehalf = qdiff[0] / lsb - 0.5
let lsb_mv = abs(lsb) * 1000
echo "error_w256_lsb = $&e256"
echo "error_w128_lsb = $&e128"
echo "error_w64_lsb = $&e64"
echo "error_w32_lsb = $&e32"
echo "error_d11_lsb = $&ehalf"
echo "lsb_mv = $&lsb_mv"
* Report the run's own CPU time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
