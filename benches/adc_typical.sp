Coast-Shaper whole circuit, 128 conversions of a -1 dBFS tone at fs/128

.param ftone=15625 tstop=66.8u
.include $ROOT/benches/adc_common.spice
.end
