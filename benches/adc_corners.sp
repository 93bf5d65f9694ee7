Coast-Shaper whole circuit, 12 conversions of a -1 dBFS tone at fs/8

.include $ROOT/benches/adc_common.spice

* Land the eight counted sampling instants, conversions 4 to 11, on every eighth of the tone's period from zero
* phase. The first conversion samples the tone's zero crossing with a 0.87 V kick, about 30 LSB past full scale,
* and the loop's response to that residue has died out by conversion 4.
.param ftone=250000 phase=153.28125 kick=0.87 kick_stop=400n tstop=6.25u
.end
