Coast-Shaper whole circuit, 12 conversions of a -1 dBFS tone at fs/8

.include $ROOT/benches/adc_common.spice

* Land the eight counted sampling instants, conversions 4 to 11, on every eighth of the tone's period from zero
* phase. The first conversion samples the tone's zero crossing with a 0.87 V kick, about 35 LSB past full scale,
* and leaves a known residue whose decay fits the loop's zero.
.param ftone=250000 phase=153.28125 kick=0.87 kick_stop=400n tstop=6.25u

* Record the four integration pieces for the loop's zero
* The names are those of the extracted core, so this bench runs on the drawn core only. The top plates cannot
* stand in for the pieces, because at slow_cold the integration has not settled when integrate opens.
.save v(xadc.xcore.xnet_a1) v(xadc.xcore.xnet_b1) v(xadc.xcore.xnet_a2) v(xadc.xcore.xnet_b2)
+ v(xadc.xcore.xnet_a3) v(xadc.xcore.xnet_b3) v(xadc.xcore.xnet_a4) v(xadc.xcore.xnet_b4)
.control
wrdata pieces.txt v(xadc.xcore.xnet_a1) v(xadc.xcore.xnet_b1) v(xadc.xcore.xnet_a2) v(xadc.xcore.xnet_b2) v(xadc.xcore.xnet_a3) v(xadc.xcore.xnet_b3) v(xadc.xcore.xnet_a4) v(xadc.xcore.xnet_b4)
* Report the run's own CPU time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
