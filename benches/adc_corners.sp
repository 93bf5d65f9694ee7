Coast-Shaper whole circuit, 12 conversions of a -1 dBFS tone at fs/32

.param ftone=62500 tstop=6.8u
.include $ROOT/benches/adc_common.spice

.control
* Report the run's own CPU time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
