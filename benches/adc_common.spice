* Coast-Shaper whole-circuit testbench

.include $ROOT/spice/coast_shaper.spice
.include $ROOT/spice/sar_logic.spice

* Defaults for a deck that sets none: a -1 dBFS tone with no phase offset at a 0.45 V common mode, and no kick
.param vdc=0 amplitude=0.80224 phase=0 vcm=0.45 kick=0 kick_stop=400n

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

* Differential input around the common mode through 200 ohm a side
* A kick adds a differential step from reset to kick_stop, so that a deck can drive the first conversion past
* full scale and leave a known residue for the loop to integrate.
vinp vinp_s 0 sin({vcm + vdc / 2} {amplitude / 2} {ftone} 0 0 {phase})
vinn vinn_s 0 sin({vcm - vdc / 2} {-amplitude / 2} {ftone} 0 0 {phase})
vkickp vinp_k vinp_s pwl(0 {kick / 2} {kick_stop} {kick / 2} {kick_stop + 10n} 0)
vkickn vinn_k vinn_s pwl(0 {-kick / 2} {kick_stop} {-kick / 2} {kick_stop + 10n} 0)
rsp vinp_k vinp 200
rsn vinn_k vinn 200

* Converter, with its flags on the next stage's inputs
xadc vinp vinn vref clk rst_n cal_en cal_done cal_err vdda vddd 0 coast_shaper
xld cal_done_l cal_done vddd 0 sg13g2_buf_1
xle cal_err_l cal_err vddd 0 sg13g2_buf_1

* Timepoints through every decision window
* The step control otherwise steps over the latch's regeneration, and the simulated comparator then holds
* or flips its decision. Corners 100 ps apart from 0.3 to 4.3 ns after each clock rise cover the slowest
* decision at slow_cold. The source drives nothing but its own load.
vbrk brk 0 pwl(0 0 0.3n 0 0.4n 1 0.5n 0 0.6n 1 0.7n 0 0.8n 1 0.9n 0 1.0n 1 1.1n 0 1.2n 1 1.3n 0 1.4n 1
+ 1.5n 0 1.6n 1 1.7n 0 1.8n 1 1.9n 0 2.0n 1 2.1n 0 2.2n 1 2.3n 0 2.4n 1 2.5n 0 2.6n 1 2.7n 0 2.8n 1
+ 2.9n 0 3.0n 1 3.1n 0 3.2n 1 3.3n 0 3.4n 1 3.5n 0 3.6n 1 3.7n 0 3.8n 1 3.9n 0 4.0n 1 4.1n 0 4.2n 1
+ 4.3n 0 31.25n 0) r=0
rbrk brk 0 1k

.save v(xadc.topp) v(xadc.topn) v(xadc.gatep) v(xadc.gaten) v(xadc.strobe) v(xadc.comp_p)
+ i(vdda) i(vrefs)
* Keep the normal truncation tolerance, which ngspice otherwise drops to 1 for the bridges at seven times the
* timepoints. The breakpoints above, not reltol, resolve the decisions.
.options klu xtrtol=7 reltol=1e-3 itl4=50

* Start from rest: the pieces and gates float until the reset state reaches them
.tran 1n {tstop} uic

.control
set noinit
run
rusage trantime totiter accept
wrdata waves.txt v(xadc.topp) v(xadc.topn) i(vdda) i(vrefs) v(xadc.gatep) v(xadc.gaten) v(xadc.strobe) v(xadc.comp_p)
eprvcd xadc.xlogic.dvalid xadc.xlogic.dout15 xadc.xlogic.dout14 xadc.xlogic.dout13 xadc.xlogic.dout12 xadc.xlogic.dout11 xadc.xlogic.dout10 xadc.xlogic.dout9 xadc.xlogic.dout8 xadc.xlogic.dout7 xadc.xlogic.dout6 xadc.xlogic.dout5 xadc.xlogic.dout4 xadc.xlogic.dout3 xadc.xlogic.dout2 xadc.xlogic.dout1 xadc.xlogic.dout0 > dout.vcd
.endc
