* Bootstrap switch start-up

* Supply ramp, with a zero-volt meter on the switch's own supply
vsupply vdda 0 pwl(0 0 1u {vdd})
vmeter vdda vdda_dut 0

* Track clock, 2 MS/s and high for 78 ns, through a kit buffer
vclock clock_source 0 pulse(0 {vdd} 100n 100p 100p 77.9n 500n)
xclock track clock_source vdda 0 sg13g2_buf_4
* Clock route from the control logic, a wire estimate for about 300 um
croute track 0 50f

* Input through 200 ohm
* It rises with the supply, as from a driver on the same rail, then holds 0.9 V, 0 V and 0.9 V.
vinput input_source 0 pwl(0 0 1u 0.9 5.25u 0.9 5.26u 0 5.75u 0 5.76u 0.9)
rsource input_source vin 200

* Switch under test, loaded with 2.4 pF of cmim through a zero-volt meter
xdut vin vout track vdda_dut 0 bootstrap_switch
vprobe vout top_plate 0
xload0 top_plate 0 cap_cmim w=10u l=10u m=1
xload1 top_plate 0 cap_cmim w=10u l=10u m=1
xload2 top_plate 0 cap_cmim w=10u l=10u m=1
xload3 top_plate 0 cap_cmim w=10u l=10u m=1
xload4 top_plate 0 cap_cmim w=10u l=10u m=1
xload5 top_plate 0 cap_cmim w=10u l=10u m=1
xload6 top_plate 0 cap_cmim w=10u l=10u m=1
xload7 top_plate 0 cap_cmim w=10u l=10u m=1
xload8 top_plate 0 cap_cmim w=10u l=10u m=1
xload9 top_plate 0 cap_cmim w=10u l=10u m=1
xload10 top_plate 0 cap_cmim w=10u l=10u m=1
xload11 top_plate 0 cap_cmim w=10u l=10u m=1
xload12 top_plate 0 cap_cmim w=10u l=10u m=1
xload13 top_plate 0 cap_cmim w=10u l=10u m=1
xload14 top_plate 0 cap_cmim w=10u l=10u m=1
xload15 top_plate 0 cap_cmim w=10u l=10u m=1

* Second switch for the on-resistance, held 0.1 V apart through 2 kohm
* Its input steps to 0, 0.45 and 0.9 V in the holds before 1.6, 2.1 and 2.6 us.
vron_input ron_source 0 pwl(0 0 1.9u 0 1.91u 0.45 2.4u 0.45 2.41u 0.9)
rron_source ron_source ron_in 200
vron_force ron_force 0 pwl(0 0 1u 0.1 1.9u 0.1 1.91u 0.55 2.4u 0.55 2.41u 1.0)
rron_force ron_force ron_out 2k
xron ron_in ron_out track vdda 0 bootstrap_switch

* Start from all nodes at zero, as at power-up
* The unpowered operating point does not converge at slow_cold, so uic skips it.
* The 20 ps step limit removes step-to-step ringing that would inflate vpair_max_v.
.tran 20p 6.1u uic
.save v(track) v(vdda_dut) v(vin) v(vout) v(xdut.bottom) v(xdut.bottom_reset) v(xdut.cascode) v(xdut.delay)
+ v(xdut.gate) v(xdut.gate_reset) v(xdut.kick) v(xdut.pass_gate) v(xdut.pass_low) v(xdut.pass_on) v(xdut.reset_n)
+ v(xdut.top) v(xdut.track_late) v(xdut.track_n) v(xdut.track_p) v(vdda) v(ron_in) v(ron_out) v(ron_force)
+ i(vmeter) i(vprobe)

.control
run

* Preset every measurement so that a failed meas is caught
let vdd_final = -999
let vgs_first = -999
let vgs_steady = -999
let ron_in_0 = -999
let ron_out_0 = -999
let ron_force_0 = -999
let ron_in_1 = -999
let ron_out_1 = -999
let ron_force_1 = -999
let ron_in_2 = -999
let ron_out_2 = -999
let ron_force_2 = -999
let leak_hold_high = -999
let leak_hold_low = -999
let supply_current = -999
let fall_high = -999
let off_high = -999
let fall_low = -999
let off_low = -999

* Read the supply after the ramp
meas tran vdd_final find v(vdda) at=3u > /dev/null
let half_supply = vdd_final / 2

* Gate drive 2 ns before the end of the first track phase after the ramp and of the tenth phase
let drive = v(xdut.gate) - v(vin)
meas tran vgs_first find drive at=1.176u > /dev/null
meas tran vgs_steady find drive at=4.676u > /dev/null

* Second switch at the end of its track phases with 0, 0.45 and 0.9 V in
meas tran ron_in_0 find v(ron_in) at=1.676u > /dev/null
meas tran ron_out_0 find v(ron_out) at=1.676u > /dev/null
meas tran ron_force_0 find v(ron_force) at=1.676u > /dev/null
meas tran ron_in_1 find v(ron_in) at=2.176u > /dev/null
meas tran ron_out_1 find v(ron_out) at=2.176u > /dev/null
meas tran ron_force_1 find v(ron_force) at=2.176u > /dev/null
meas tran ron_in_2 find v(ron_in) at=2.676u > /dev/null
meas tran ron_out_2 find v(ron_out) at=2.676u > /dev/null
meas tran ron_force_2 find v(ron_force) at=2.676u > /dev/null

* Hold droop current, 0.9 V held against 0 V in, then 0 V held against 0.9 V
meas tran leak_hold_high avg i(vprobe) from=5.30u to=5.58u > /dev/null
meas tran leak_hold_low avg i(vprobe) from=5.80u to=6.08u > /dev/null

* Switch supply current over two steady periods
meas tran supply_current avg i(vmeter) from=3.6u to=4.6u > /dev/null

* Time from the end of tracking until the gate is within 0.1 V of the input
meas tran fall_high when v(track)=$&half_supply fall=1 td=5.15u > /dev/null
meas tran off_high when v(xdut.gate)=1.0 fall=1 td=5.15u > /dev/null
meas tran fall_low when v(track)=$&half_supply fall=1 td=5.65u > /dev/null
meas tran off_low when v(xdut.gate)=0.1 fall=1 td=5.65u > /dev/null

* Fail the run on any missing measurement
let missing = 0
foreach name vdd_final vgs_first vgs_steady ron_in_0 ron_out_0 ron_force_0 ron_in_1 ron_out_1 ron_force_1 ron_in_2 ron_out_2 ron_force_2 leak_hold_high leak_hold_low supply_current fall_high off_high fall_low off_low
  if $name = -999
    echo "error: measurement $name failed"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

* Worst voltage across any two terminals of one device in the switch, anywhere in the run
let pair = vector(58)
let pair[0] = vecmax(abs(v(track)))
let pair[1] = vecmax(abs(v(track) - v(vdda_dut)))
let pair[2] = vecmax(abs(v(track) - v(xdut.bottom)))
let pair[3] = vecmax(abs(v(track) - v(xdut.pass_low)))
let pair[4] = vecmax(abs(v(track) - v(xdut.track_n)))
let pair[5] = vecmax(abs(v(vdda_dut)))
let pair[6] = vecmax(abs(v(vdda_dut) - v(xdut.bottom)))
let pair[7] = vecmax(abs(v(vdda_dut) - v(xdut.bottom_reset)))
let pair[8] = vecmax(abs(v(vdda_dut) - v(xdut.cascode)))
let pair[9] = vecmax(abs(v(vdda_dut) - v(xdut.delay)))
let pair[10] = vecmax(abs(v(vdda_dut) - v(xdut.gate)))
let pair[11] = vecmax(abs(v(vdda_dut) - v(xdut.gate_reset)))
let pair[12] = vecmax(abs(v(vdda_dut) - v(xdut.kick)))
let pair[13] = vecmax(abs(v(vdda_dut) - v(xdut.pass_gate)))
let pair[14] = vecmax(abs(v(vdda_dut) - v(xdut.pass_low)))
let pair[15] = vecmax(abs(v(vdda_dut) - v(xdut.pass_on)))
let pair[16] = vecmax(abs(v(vdda_dut) - v(xdut.reset_n)))
let pair[17] = vecmax(abs(v(vdda_dut) - v(xdut.top)))
let pair[18] = vecmax(abs(v(vdda_dut) - v(xdut.track_late)))
let pair[19] = vecmax(abs(v(vdda_dut) - v(xdut.track_n)))
let pair[20] = vecmax(abs(v(vdda_dut) - v(xdut.track_p)))
let pair[21] = vecmax(abs(v(vin) - v(vout)))
let pair[22] = vecmax(abs(v(vin) - v(xdut.bottom)))
let pair[23] = vecmax(abs(v(vin) - v(xdut.gate)))
let pair[24] = vecmax(abs(v(vout) - v(xdut.bottom)))
let pair[25] = vecmax(abs(v(vout) - v(xdut.gate)))
let pair[26] = vecmax(abs(v(xdut.bottom)))
let pair[27] = vecmax(abs(v(xdut.bottom) - v(xdut.bottom_reset)))
let pair[28] = vecmax(abs(v(xdut.bottom) - v(xdut.cascode)))
let pair[29] = vecmax(abs(v(xdut.bottom) - v(xdut.gate)))
let pair[30] = vecmax(abs(v(xdut.bottom) - v(xdut.pass_gate)))
let pair[31] = vecmax(abs(v(xdut.bottom) - v(xdut.pass_low)))
let pair[32] = vecmax(abs(v(xdut.bottom) - v(xdut.top)))
let pair[33] = vecmax(abs(v(xdut.bottom_reset)))
let pair[34] = vecmax(abs(v(xdut.bottom_reset) - v(xdut.track_late)))
let pair[35] = vecmax(abs(v(xdut.cascode)))
let pair[36] = vecmax(abs(v(xdut.cascode) - v(xdut.gate)))
let pair[37] = vecmax(abs(v(xdut.cascode) - v(xdut.gate_reset)))
let pair[38] = vecmax(abs(v(xdut.delay)))
let pair[39] = vecmax(abs(v(xdut.delay) - v(xdut.track_late)))
let pair[40] = vecmax(abs(v(xdut.delay) - v(xdut.track_p)))
let pair[41] = vecmax(abs(v(xdut.gate) - v(xdut.pass_gate)))
let pair[42] = vecmax(abs(v(xdut.gate) - v(xdut.top)))
let pair[43] = vecmax(abs(v(xdut.gate_reset)))
let pair[44] = vecmax(abs(v(xdut.gate_reset) - v(xdut.reset_n)))
let pair[45] = vecmax(abs(v(xdut.kick)))
let pair[46] = vecmax(abs(v(xdut.kick) - v(xdut.pass_gate)))
let pair[47] = vecmax(abs(v(xdut.kick) - v(xdut.pass_on)))
let pair[48] = vecmax(abs(v(xdut.kick) - v(xdut.reset_n)))
let pair[49] = vecmax(abs(v(xdut.pass_gate) - v(xdut.pass_low)))
let pair[50] = vecmax(abs(v(xdut.pass_gate) - v(xdut.top)))
let pair[51] = vecmax(abs(v(xdut.pass_on)))
let pair[52] = vecmax(abs(v(xdut.pass_on) - v(xdut.track_n)))
let pair[53] = vecmax(abs(v(xdut.reset_n)))
let pair[54] = vecmax(abs(v(xdut.track_late)))
let pair[55] = vecmax(abs(v(xdut.track_n)))
let pair[56] = vecmax(abs(v(xdut.track_n) - v(xdut.track_p)))
let pair[57] = vecmax(abs(v(xdut.track_p)))
let vpair_worst = vecmax(pair)

* Derive the figures
let vgs_ratio = vgs_first / vgs_steady
let ron_0 = 2000 * (ron_out_0 - ron_in_0) / (ron_force_0 - ron_out_0)
let ron_1 = 2000 * (ron_out_1 - ron_in_1) / (ron_force_1 - ron_out_1)
let ron_2 = 2000 * (ron_out_2 - ron_in_2) / (ron_force_2 - ron_out_2)
let ron_worst = ron_0
if ron_1 > ron_worst
  let ron_worst = ron_1
end
if ron_2 > ron_worst
  let ron_worst = ron_2
end
let leak_worst = abs(leak_hold_high) * 1e9
if abs(leak_hold_low) * 1e9 > leak_worst
  let leak_worst = abs(leak_hold_low) * 1e9
end
let off_worst = (off_high - fall_high) * 1e9
if (off_low - fall_low) * 1e9 > off_worst
  let off_worst = (off_low - fall_low) * 1e9
end
let power = supply_current * vdd_final * 1e6

* Report the detail, then the figures
echo "gate drive in the first and tenth track phase: $&vgs_first $&vgs_steady V"
echo "on-resistance at 0, 0.45 and 0.9 V: $&ron_0 $&ron_1 $&ron_2 ohm"
echo "hold droop current, 0.9 V held and 0 V held: $&leak_hold_high $&leak_hold_low A"
echo "vgs_first_ratio = $&vgs_ratio"
echo "ron_max_ohm = $&ron_worst"
echo "vpair_max_v = $&vpair_worst"
echo "leak_na = $&leak_worst"
echo "t_off_ns = $&off_worst"
echo "power_uw = $&power"
* Report the run's own CPU time
shell python3 $ROOT/scripts/ngspice_cpu.py
quit 0
.endc

.end
