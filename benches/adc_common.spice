* Coast-Shaper whole-circuit testbench

.include $ROOT/spice/coast_shaper.spice
.include $ROOT/spice/sar_logic.spice

* Defaults for a deck that sets none: a -1 dBFS tone with no phase offset at a 0.45 V common mode, no kick, and
* the search skipped
.param vdc=0 amplitude=0.80224 phase=0 vcm=0.45 kick=0 kick_stop=400n cal=0

* Supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref {rref}

* Clock at 32 MHz with 100 ps edges through a kit buffer
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
xbclk clk clk_s vddd 0 sg13g2_buf_4

* Reset released after 100 ns, with CAL_EN set before it
vrst rst_s 0 pwl(0 0 100n 0 100.1n {vdd})
vcal cal_s 0 {cal * vdd}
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
* or flips its decision. The strobes come at rises 3 to 13 of each frame, and the first frame after reset
* starts at clock 7 (218.75 ns), so the source has corners 100 ps apart from 0.3 to 4.3 ns after those eleven
* rises only, repeated every 500 ns. That span covers the slowest decision (slow_cold). Corners 200 ps apart
* left a wrong decision 1 mV from the threshold at fast_hot, where the latch regenerates fastest. The source
* drives nothing but its own load.
vbrk brk 0 pwl(0 0 218.75n 0 312.8n 0 312.9n 1 313n 0 313.1n 1 313.2n 0 313.3n 1 313.4n 0 313.5n 1 313.6n 0 313.7n 1 313.8n 0 313.9n 1
+ 314n 0 314.1n 1 314.2n 0 314.3n 1 314.4n 0 314.5n 1 314.6n 0 314.7n 1 314.8n 0 314.9n 1 315n 0 315.1n 1 315.2n 0 315.3n 1
+ 315.4n 0 315.5n 1 315.6n 0 315.7n 1 315.8n 0 315.9n 1 316n 0 316.1n 1 316.2n 0 316.3n 1 316.4n 0 316.5n 1 316.6n 0 316.7n 1
+ 316.8n 0 344.05n 0 344.15n 1 344.25n 0 344.35n 1 344.45n 0 344.55n 1 344.65n 0 344.75n 1 344.85n 0 344.95n 1 345.05n 0 345.15n 1 345.25n 0
+ 345.35n 1 345.45n 0 345.55n 1 345.65n 0 345.75n 1 345.85n 0 345.95n 1 346.05n 0 346.15n 1 346.25n 0 346.35n 1 346.45n 0 346.55n 1 346.65n 0
+ 346.75n 1 346.85n 0 346.95n 1 347.05n 0 347.15n 1 347.25n 0 347.35n 1 347.45n 0 347.55n 1 347.65n 0 347.75n 1 347.85n 0 347.95n 1 348.05n 0
+ 375.3n 0 375.4n 1 375.5n 0 375.6n 1 375.7n 0 375.8n 1 375.9n 0 376n 1 376.1n 0 376.2n 1 376.3n 0 376.4n 1 376.5n 0 376.6n 1
+ 376.7n 0 376.8n 1 376.9n 0 377n 1 377.1n 0 377.2n 1 377.3n 0 377.4n 1 377.5n 0 377.6n 1 377.7n 0 377.8n 1 377.9n 0 378n 1
+ 378.1n 0 378.2n 1 378.3n 0 378.4n 1 378.5n 0 378.6n 1 378.7n 0 378.8n 1 378.9n 0 379n 1 379.1n 0 379.2n 1 379.3n 0 406.55n 0
+ 406.65n 1 406.75n 0 406.85n 1 406.95n 0 407.05n 1 407.15n 0 407.25n 1 407.35n 0 407.45n 1 407.55n 0 407.65n 1 407.75n 0 407.85n 1 407.95n 0
+ 408.05n 1 408.15n 0 408.25n 1 408.35n 0 408.45n 1 408.55n 0 408.65n 1 408.75n 0 408.85n 1 408.95n 0 409.05n 1 409.15n 0 409.25n 1 409.35n 0
+ 409.45n 1 409.55n 0 409.65n 1 409.75n 0 409.85n 1 409.95n 0 410.05n 1 410.15n 0 410.25n 1 410.35n 0 410.45n 1 410.55n 0 437.8n 0 437.9n 1
+ 438n 0 438.1n 1 438.2n 0 438.3n 1 438.4n 0 438.5n 1 438.6n 0 438.7n 1 438.8n 0 438.9n 1 439n 0 439.1n 1 439.2n 0 439.3n 1
+ 439.4n 0 439.5n 1 439.6n 0 439.7n 1 439.8n 0 439.9n 1 440n 0 440.1n 1 440.2n 0 440.3n 1 440.4n 0 440.5n 1 440.6n 0 440.7n 1
+ 440.8n 0 440.9n 1 441n 0 441.1n 1 441.2n 0 441.3n 1 441.4n 0 441.5n 1 441.6n 0 441.7n 1 441.8n 0 469.05n 0 469.15n 1 469.25n 0
+ 469.35n 1 469.45n 0 469.55n 1 469.65n 0 469.75n 1 469.85n 0 469.95n 1 470.05n 0 470.15n 1 470.25n 0 470.35n 1 470.45n 0 470.55n 1 470.65n 0
+ 470.75n 1 470.85n 0 470.95n 1 471.05n 0 471.15n 1 471.25n 0 471.35n 1 471.45n 0 471.55n 1 471.65n 0 471.75n 1 471.85n 0 471.95n 1 472.05n 0
+ 472.15n 1 472.25n 0 472.35n 1 472.45n 0 472.55n 1 472.65n 0 472.75n 1 472.85n 0 472.95n 1 473.05n 0 500.3n 0 500.4n 1 500.5n 0 500.6n 1
+ 500.7n 0 500.8n 1 500.9n 0 501n 1 501.1n 0 501.2n 1 501.3n 0 501.4n 1 501.5n 0 501.6n 1 501.7n 0 501.8n 1 501.9n 0 502n 1
+ 502.1n 0 502.2n 1 502.3n 0 502.4n 1 502.5n 0 502.6n 1 502.7n 0 502.8n 1 502.9n 0 503n 1 503.1n 0 503.2n 1 503.3n 0 503.4n 1
+ 503.5n 0 503.6n 1 503.7n 0 503.8n 1 503.9n 0 504n 1 504.1n 0 504.2n 1 504.3n 0 531.55n 0 531.65n 1 531.75n 0 531.85n 1 531.95n 0
+ 532.05n 1 532.15n 0 532.25n 1 532.35n 0 532.45n 1 532.55n 0 532.65n 1 532.75n 0 532.85n 1 532.95n 0 533.05n 1 533.15n 0 533.25n 1 533.35n 0
+ 533.45n 1 533.55n 0 533.65n 1 533.75n 0 533.85n 1 533.95n 0 534.05n 1 534.15n 0 534.25n 1 534.35n 0 534.45n 1 534.55n 0 534.65n 1 534.75n 0
+ 534.85n 1 534.95n 0 535.05n 1 535.15n 0 535.25n 1 535.35n 0 535.45n 1 535.55n 0 562.8n 0 562.9n 1 563n 0 563.1n 1 563.2n 0 563.3n 1
+ 563.4n 0 563.5n 1 563.6n 0 563.7n 1 563.8n 0 563.9n 1 564n 0 564.1n 1 564.2n 0 564.3n 1 564.4n 0 564.5n 1 564.6n 0 564.7n 1
+ 564.8n 0 564.9n 1 565n 0 565.1n 1 565.2n 0 565.3n 1 565.4n 0 565.5n 1 565.6n 0 565.7n 1 565.8n 0 565.9n 1 566n 0 566.1n 1
+ 566.2n 0 566.3n 1 566.4n 0 566.5n 1 566.6n 0 566.7n 1 566.8n 0 594.05n 0 594.15n 1 594.25n 0 594.35n 1 594.45n 0 594.55n 1 594.65n 0
+ 594.75n 1 594.85n 0 594.95n 1 595.05n 0 595.15n 1 595.25n 0 595.35n 1 595.45n 0 595.55n 1 595.65n 0 595.75n 1 595.85n 0 595.95n 1 596.05n 0
+ 596.15n 1 596.25n 0 596.35n 1 596.45n 0 596.55n 1 596.65n 0 596.75n 1 596.85n 0 596.95n 1 597.05n 0 597.15n 1 597.25n 0 597.35n 1 597.45n 0
+ 597.55n 1 597.65n 0 597.75n 1 597.85n 0 597.95n 1 598.05n 0 625.3n 0 625.4n 1 625.5n 0 625.6n 1 625.7n 0 625.8n 1 625.9n 0 626n 1
+ 626.1n 0 626.2n 1 626.3n 0 626.4n 1 626.5n 0 626.6n 1 626.7n 0 626.8n 1 626.9n 0 627n 1 627.1n 0 627.2n 1 627.3n 0 627.4n 1
+ 627.5n 0 627.6n 1 627.7n 0 627.8n 1 627.9n 0 628n 1 628.1n 0 628.2n 1 628.3n 0 628.4n 1 628.5n 0 628.6n 1 628.7n 0 628.8n 1
+ 628.9n 0 629n 1 629.1n 0 629.2n 1 629.3n 0 718.75n 0) r=218.75n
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
