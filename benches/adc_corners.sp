Coast-Shaper whole circuit, 11 conversions of a -1 dBFS tone at fs/8

.include $ROOT/benches/adc_common.spice

* Land the eight counted sampling instants on every eighth of the tone's period, the first on a zero crossing
.param ftone=250000 phase=23.90625 tstop=5.7u
.end
