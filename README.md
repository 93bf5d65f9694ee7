# Coast-Shaper

Coast-Shaper is a 10-bit passive noise-shaping SAR ADC for an industrial sensor interface, in IHP SG13G2 with
sg13_lv devices and cap_cmim. It converts at 2 MS/s from a 32 MHz clock, 16 clocks a conversion, and shapes its
quantization error over a 62.5 kHz band (an oversampling ratio of 16). The residue left on the CDAC after each
conversion is shared with four integration pieces, and in the next conversion the pieces are stacked in series
between the CDAC top plates and the comparator gates. The comparator then sees the new residue plus about four
times the integrated one, which gives the noise transfer function 1 - a z^-1 with no amplifier and no
residue-sampling capacitor. The design is a first cut on transistors with a drawn capacitor core (described
in the document Capacitor core layout). The model and the start-up search are not built.

```
 VINP -[bootstrap_switch]- TOPP --+-- cdac, P side (bottom plates to VREF or VSS)
                                  +-- integration_network --- GATEP --+
                                  |   (4 pieces, stack, integrate,    +-[strongarm_comparator]- COMP_P/COMP_N
                                  |    gate reset, equalize, C_B)     |            |
                                  +-- integration_network --- GATEN --+       sar_control -> DOUT[15:0], DVALID
 VINN -[bootstrap_switch]- TOPN --+-- cdac, N side                             (d_cosim under Icarus)
```

## Results

The capacitor core is drawn, and every bench that holds it simulates the core as Magic extracts it
(capacitance only). The comparator, the input switches and the logic buffers are simulated from their
schematics with junction areas and estimated wire loads. Unless a row says otherwise, each figure is from the
`signoff run` of `make test` in a clean clone (`.ci/run`) of this design. No figure comes from the model yet.

| Figure | tt | slow_cold | fast_hot | Limit | Bench |
|---|---|---|---|---|---|
| Passive gain G | 3.957 | 3.976 | 3.959 | 3.5 to 4.0 | network_gain |
| NTF zero a (full stack, open and integrate cycle) | 0.680 | 0.717 | 0.671 | 0.78 to 0.82 (project) | network_gain |
| Decision-11 step against the weight-1 step | 0.499 | 0.500 | 0.499 | 0.5 | network_gain |
| Weight errors of w256, w128, w64, w32, 10 mismatch samples | -0.35 to 0.24 LSB (w256) | | | within 4 LSB | weights |
| w256 error on the core alone, 10 mismatch samples | -0.42 to 0.17 LSB | | | within 4 LSB | weights of `signoff/cap_core.toml` |
| Comparator decision time, 0.8 to 1 mV through its stack path | 1.20 ns | 3.35 ns | 0.67 ns | 5 ns | comparator_delay |
| Differential kick on the gates, first 100 ps after the strobe | 60 uV | 31 uV | 137 uV | | comparator_delay |
| Comparator noise at 105 C (a .noise estimate) | 224 uV | 191 uV | 253 uV | 300 uV rms | comparator_noise |
| Comparator offset at the gates, 0.45 V, 10 mismatch samples | -11.76 to 9.48 mV | | | 15.27 mV either way (project) | comparator_offset |
| Boosted drive in the first track phase | 1.001 | 1.002 | 1.001 | at least 0.95 | bootstrap_startup |
| Input switch on-resistance, 0 to 0.9 V | 306 ohm | 443 ohm | 287 ohm | 500 ohm (plan) | bootstrap_startup |
| Input switch, largest voltage between two terminals | 1.232 V | 1.235 V | 1.348 V | 1.32 V (plan) | bootstrap_startup |
| Input switch hold leakage | 0.07 nA | 0.0001 nA | 9.4 nA | judged by linearity | bootstrap_startup |
| First conversions at nine DC inputs, largest error after a gain and offset fit | 0.014 LSB | 0.378 LSB | 0.081 LSB | 0.1 LSB (project) | linearity |
| SNDR over 62.5 kHz, -1 dBFS at fs/128, 128 conversions | 76.68 dB (third harmonic -76.82 dBc) | | | 70 dB | adc_typical |
| Analog power, VDDA and VREF, same record | 16.99 uW | | | 40 uW | adc_typical |
| Largest distance of a wrong decision from the fitted threshold, same record | 0.090 mV | | | 2 mV (project) | adc_typical |
| Largest code error after a gain and offset fit, 8 conversions | 0.74 LSB | 1.70 LSB | 0.55 LSB | 2 LSB | adc_corners |
| Largest distance of a wrong decision from the fitted threshold | 0 mV | 0 mV | 0 mV | 2 mV (project) | adc_corners |
| Largest code of the same conversions, of 543.75 LSB | 535.75 LSB | 530.56 LSB | 540.25 LSB | | adc_corners |
| Drawn core: DRC errors, LVS, area | 0, matched, 42,814 um2 | | | | `signoff/cap_core.toml` |
| Largest gap between a decision's drawn weight and the decoder, weights 32 (redundant) to 0.5 | 0.009 LSB | | | 0.05 LSB (project test) | `scripts/drawn_weights.py` |

Every weight of the drawn core is now binary against the decoder. Magic extracts about 0.45 fF from each CDAC
cell's top plate to its own bottom plate, which is 1 % of a unit but 21 % of a minimum cmim, so the small
cmims are drawn smaller by their fringe, the two minimum cmims are decoded at their drawn 1.17 and 0.59 LSB,
and the first unit pair of several halves is trimmed by a few nanometres (document Capacitor core layout).
A row of dummy units keeps the switching bottom plates away from the pieces, and the stack opens half a clock
after decision 11 moves its termination, so that its switches no longer take a charge that depends on that
decision. The first conversions are then within 0.014 LSB of a straight line at tt and 0.081 LSB at
fast_hot. At slow_cold they miss by 0.378 LSB: at -40 C and 1.08 V the stack switches hardly conduct with a
top plate near 0.55 V, so at inputs of +-0.2 V the gates lag the top plates by tens of nanoseconds and the
stack takes its share of the sampled charge late. Wider switches settle it but raise G, which stands at 3.976
against 4.0 at slow_cold, so `static_linearity` stays on the pending list (Design failures, section
Capacitor core). The code error of `adc_corners` at slow_cold grew from 1.41 to 1.70 LSB with these changes,
within its 2 LSB, and its cause was not examined. With binary weights the typical SNDR rose from 71.58 to
76.68 dB.

The top-plate parasitic of the extracted core is about 9 % of C_T against the plan's 5 %, so the LSB on the
top plates is 1.51 mV against 1.62 mV on the schematic, and a -1 dBFS tone of the 1.8 Vpp full scale comes
close to the end of the 543.75 LSB code range (536 LSB at tt in `adc_corners`). The schematic core no longer
gives a meaningful linearity, because the decoder now holds the drawn core's weights 1 and 0.5.

`adc_typical` builds its 128-conversion record from eight segments that run side by side. Each segment starts
from reset eight conversions before its 16 kept ones, with the tone's phase continued, because the loop forgets
its state within a few conversions (its pole is near zero). With 128 conversions the band holds bins 2 to 4
besides the tone, so the in-band figure of the converter needs the model's longer record. `make continuous`
runs the same tone as one record for comparison. With the first-cut input switch the continuous record gave
66.63 dB against 65.70 dB stitched, and 116 of the 128 codes were the same. With the mended switch on the
schematic core it gave 91.58 dB against 99.12 dB, and 120 of the 128 codes were the same (`make continuous`
and `signoff sim` runs, see `doc/failures.rst`).

Every whole-circuit run forces timepoints through each decision window, because ngspice otherwise steps over
the latch's regeneration and the simulated comparator holds or flips its decision. Each run fits the
comparator's threshold to its own decisions and checks every decision against the sign of the gates just
before its strobe: `wrong_decision_max_mv` is the largest distance of a wrong decision from that threshold.

`comparator_delay` feeds each comparator through a bench copy of its stack path: the CDAC side as a 2.36 pF cmim
behind 200 ohm, the three stack switches with their drivers, the two pieces as single cmims, C_B and the gate
reset. Each copy first decides the opposite sign, then the top plates swap on the falling clock edge and the
gates follow through the stack, so they hold 0.8 to 1 mV before the measured strobe. `kick_uv` is the largest
change of the differential gate voltage in the 100 ps after the buffered clock crosses half supply. On this
path the strobe's common-mode kick lifted the gates by over 100 mV and stalled the PMOS pair at slow_cold, so
11 fF from the clock inverter's output to each gate takes that charge back (Design failures, section
Comparator).

`comparator_offset` finds the input offset at the gates by bisection on the same path at 0.45 V. The ten
samples give 6.45, -2.56, -5.10, 6.69, 4.64, 9.48, 0.15, 6.60, -11.76 and 9.03 mV, a standard deviation of
7.0 mV. The limit is the redundancy's 10 LSB referred to the gates, 10 x 1.8 V / 1088 x k_r with k_r = 0.923
(the gate response to r from `network_gain` at tt on the schematic core). All ten samples meet it, but a 7 mV
spread leaves about 3 % of parts outside it.

The whole `.ci/run` took 63.8 minutes of wall time on 8 cores in the last clean-clone run of this design, which
ends SIGNOFF OPEN with every failing item on the pending list, so the 45-minute aim is missed. Its benches
used 560 CPU-minutes, 297 of them in the eight segments of `adc_typical`, so the wall time is set by the CPU
total over 8 cores. A whole-circuit conversion costs about 85 CPU-seconds at tt on the extracted core: each of the
nine runs of `signoff sim ... linearity --corner tt`, one conversion from reset, took 106 to 130 CPU-seconds
on the extracted core against 92 to 97 on the schematic core, and `perf` on one such run put 45 % of the time
in the PSP model's code and 13 % in the maths library. Rows that are
not met, and the parts that are not built, stand in `signoff/pending`, which CI prints with each bench's wall
and CPU time. The crossed corners are in `doc/crossed_corners.rst` and the whole circuit with device mismatch
in `doc/mismatch.rst`, both on the schematic core before the changes above.

## Ports

| Port | Dir | Description |
|---|---|---|
| VINP, VINN | in | 1.8 Vpp differential full scale, common mode 0.45 V |
| VREF | in | 0.9 V through a 100 ohm source impedance |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V analog and logic supplies, ground |
| CLK | in | 32 MHz, 50 % duty |
| RST_N | in | asynchronous reset, active low |
| CAL_EN | in | sampled when RST_N rises; low keeps the nominal weights |
| DOUT[15:0] | out | two's complement code in LSB/32 |
| DVALID | out | one-clock strobe per conversion |
| CAL_DONE, CAL_ERR | out | both rise after reset when CAL_EN was high, because the search is not built |

## Using it

You need the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 with d_cosim and Icarus
Verilog 13, Python 3 with numpy, scipy and pytest, and `signoff`. signoff is the project's sign-off tool and the
project cannot be signed off without it: only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells, compiles the logic for d_cosim and converts a -1 dBFS tone on the whole circuit at tt, printing its SNDR and analog power |
| `make test` | builds everything from source, runs pytest, runs `signoff run` on every configuration in `signoff/`, prints each bench's wall and CPU time and `signoff/pending` |
| `make layout` | draws the capacitor core in Magic into `build/layout/` (`make test` builds it first) |
| `make continuous` | converts the typical tone as one continuous 136-conversion record at tt, about two CPU-hours, outside CI |
| `make mismatch` | runs `adc_corners` at tt with device mismatch at two seeds, outside CI, as recorded in `doc/mismatch.rst` |
| `make crossed` | runs each block's shortest bench at ten crossings of supply, temperature, MOS and passive corners, three runs at a time, outside CI, and writes the table in `doc/crossed_corners.rst` |

`.ci/run` installs what the build uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `bootstrap_switch`, `strongarm_comparator`, `cdac`, `integration_network`, and the MOS symbols with junction areas |
| `spice/` | `cap_core` (CDAC and integration network, the drawn core), `coast_shaper` (the whole circuit) and `sar_logic` (the d_cosim boundary) |
| `layout/` | the Magic script that draws `cap_core` |
| `rtl/` | `sar_control` and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one for each bench that signoff runs |
| `coastshaper/`, `scripts/` | measurements and records of the whole-circuit runs, the segment and DC-level runners, the logic bench and the bench-time report |
| `signoff/` | the configuration, the locked limits and the pending list |
| `corners/`, `studies/` | the crossed corners and the whole-circuit mismatch run, which only `make crossed` and `make mismatch` read |
| `tests/` | pytest, Icarus benches, and the test cases in `tests/cases/` |
| `doc/` | design review, design failures, results and the crossed corners |
