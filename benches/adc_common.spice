* Coast-Shaper whole-circuit testbench

.include $ROOT/spice/coast_shaper.spice
.include $ROOT/spice/sar_logic.spice

* Supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref {rref}

* Clock at 32 MHz with 100 ps edges through a kit buffer
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
xbclk clk clk_s vddd 0 sg13g2_buf_4

* Reset released after 100 ns with the search skipped
vrst rst_s 0 pwl(0 0 100n 0 100.1n {vdd})
vcal cal_s 0 0
xbrst rst_n rst_s vddd 0 sg13g2_buf_1
xbcal cal_en cal_s vddd 0 sg13g2_buf_1

* Differential tone at -1 dBFS of 1.8 Vpp around 0.45 V, through 200 ohm a side
vinp vinp_s 0 sin(0.45 0.40112 {ftone})
vinn vinn_s 0 sin(0.45 -0.40112 {ftone})
rsp vinp_s vinp 200
rsn vinn_s vinn 200

* Converter, with its flags on the next stage's inputs
xadc vinp vinn vref clk rst_n cal_en cal_done cal_err vdda vddd 0 coast_shaper
xld cal_done_l cal_done vddd 0 sg13g2_buf_1
xle cal_err_l cal_err vddd 0 sg13g2_buf_1

.save v(xadc.topp) v(xadc.topn) i(vdda) i(vrefs)
* Keep the normal truncation tolerance, which ngspice otherwise drops to 1 for the bridges at seven times the
* timepoints, and the default reltol: 1e-4 gave the same codes to 1 LSB in five conversions at 1.8 times the time.
* rshunt puts 1 Gohm on every node: with none, or with 1 Tohm, the floating gates and pieces stopped runs with
* "timestep too small" during a strobe. It drifts a 0.7 pF gate by 0.3 mV of common mode in a conversion and a
* piece's voltage by 0.04 %.
.options xtrtol=7 reltol=1e-3 rshunt=1e9 itl4=50

* Start from rest: the pieces and gates float until the reset state reaches them
.tran 1n {tstop} uic

.control
set noinit
run
rusage trantime totiter accept
wrdata waves.txt v(xadc.topp) v(xadc.topn) i(vdda) i(vrefs)
eprvcd xadc.xlogic.dvalid xadc.xlogic.dout15 xadc.xlogic.dout14 xadc.xlogic.dout13 xadc.xlogic.dout12 xadc.xlogic.dout11 xadc.xlogic.dout10 xadc.xlogic.dout9 xadc.xlogic.dout8 xadc.xlogic.dout7 xadc.xlogic.dout6 xadc.xlogic.dout5 xadc.xlogic.dout4 xadc.xlogic.dout3 xadc.xlogic.dout2 xadc.xlogic.dout1 xadc.xlogic.dout0 > dout.vcd
.endc
