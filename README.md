# Coast-Shaper

Coast-Shaper is a 10-bit passive noise-shaping SAR ADC for an industrial sensor interface, in IHP SG13G2 with
sg13_lv devices and cap_cmim. It converts at 2 MS/s from a 32 MHz clock, 16 clocks a conversion, and shapes its
quantization error over a 62.5 kHz band (an oversampling ratio of 16). The residue left on the CDAC after each
conversion is shared with four integration pieces, and in the next conversion the pieces are stacked in series
between the CDAC top plates and the comparator gates. The comparator then sees the new residue plus about four
times the integrated one, which gives the noise transfer function 1 - a z^-1 with no amplifier and no
residue-sampling capacitor. The design is a first cut on transistors with a drawn capacitor core (described
in the document Capacitor core layout), a start-up search that calibrates the four largest weights, and a
Python model that takes its parameters from the block benches at each corner. The datasheet
(`doc/datasheet.md`) describes the IP for its users.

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
schematics with junction areas and estimated wire loads. Each figure names its run: CI is the `signoff run` of
`make test` in a clean clone (`.ci/run`) of this design, and `signoff sim` is a run of one bench at one corner
on the same circuit. The model's figures come from `signoff sim` runs of the `model` bench, and the logic's
from the `logic` and `flow` benches. The datasheet gathers the main figures with their plots.

| Figure | tt | slow_cold | fast_hot | Limit | Bench, run |
|---|---|---|---|---|---|
| Passive gain G | 3.957 | 3.976 | 3.959 | 3.5 to 4.0 | network_gain, CI |
| NTF zero a (full stack, open and integrate cycle) | 0.680 | 0.717 | 0.671 | 0.78 to 0.82 (project) | network_gain, CI |
| Decision-11 step against the weight-1 step | 0.499 | 0.500 | 0.499 | 0.5 | network_gain, CI |
| Weight errors of w256, w128, w64, w32, 10 mismatch samples | -0.35 to 0.24 LSB (w256) | | | within 4 LSB | weights, CI |
| w256 error on the core alone, 10 mismatch samples | -0.42 to 0.17 LSB | | | within 4 LSB | weights of `signoff/cap_core.toml`, CI |
| Comparator decision time, 0.8 to 1 mV through its stack path | 1.20 ns | 3.35 ns | 0.67 ns | 5 ns | comparator_delay, CI |
| Comparator noise at 105 C (a .noise estimate) | 224 uV | 191 uV | 253 uV | 300 uV rms | comparator_noise, CI |
| Comparator offset at the gates, 0.45 V, 10 mismatch samples | -11.76 to 9.48 mV | | | 12.87 mV either way (project) | comparator_offset, CI |
| Input switch on-resistance, 0 to 0.9 V | 306 ohm | 443 ohm | 287 ohm | 500 ohm (plan) | bootstrap_startup, CI |
| Input switch, largest voltage between two terminals | 1.232 V | 1.235 V | 1.348 V | 1.32 V (plan) | bootstrap_startup, CI |
| Sampled value, largest static error after a gain and offset fit, 41 to 49 DC levels | 0.015 LSB | 0.300 LSB at +0.220 V | 0.025 LSB | 0.1 LSB (project) | sampling, CI |
| First conversions at nine DC inputs, code plus residue after a gain and offset fit | 0.014 LSB | 0.377 LSB | 0.081 LSB | 0.1 LSB (project) | linearity, CI (fast_hot: signoff sim, 100 ps corners) |
| Same conversions, largest residue after the last decision | 0.941 LSB | 0.419 LSB | 1.172 LSB | 1 LSB (project) | linearity, CI (fast_hot: signoff sim, 100 ps corners) |
| SNDR over 62.5 kHz, -1 dBFS at fs/128, 128 conversions | 78.79 dB (third harmonic -80.20 dBc) | | | 70 dB | adc_typical, CI with corners 200 ps apart |
| Analog power, VDDA and VREF, same record | 16.98 uW | | | 40 uW | adc_typical, CI |
| Lead-in codes that differ from the kept codes at the same tone phase, same record | 14 of 56, largest 1.19 LSB | | | | adc_typical, CI |
| Largest code error after a sine fit, 8 conversions over one period of a 250 kHz tone | 0.815 LSB | 1.142 LSB | 0.548 LSB | 2 LSB | adc_corners, CI (fast_hot: signoff sim, 100 ps corners) |
| Full scale that the fitted gain maps onto the code range | 1.625 Vpp | 1.640 Vpp | 1.610 Vpp | 1.8 Vpp (project) | adc_corners, CI (fast_hot: signoff sim, 100 ps corners) |
| Distance of the -1 dBFS crest from the end code | 6.9 LSB | 11.8 LSB | 1.7 LSB | | adc_corners, CI (fast_hot: signoff sim, 100 ps corners) |
| NTF zero fitted on the pieces, with its standard error | 0.688 ± 0.009 | 0.750 ± 0.012 | 0.683 ± 0.012 | | adc_corners, CI (fast_hot: signoff sim, 100 ps corners) |
| Largest distance of a wrong decision from the fitted threshold | 0 mV | 0 mV | 0 mV | 2 mV (project) | adc_corners, CI (fast_hot: signoff sim, 100 ps corners) |
| Drawn core: DRC errors, LVS, area | 0, matched, 42,814 um2 | | | | `signoff/cap_core.toml`, CI |
| SNDR after calibration, -1 dBFS near 10 kHz, 8192 conversions (model) | 80.26 dB | 74.22 dB | 79.25 dB | 70 dB | model, signoff sim |
| SNDR before calibration (model) | 80.46 dB | 61.10 dB | 79.22 dB | printed | model, signoff sim |
| Start-up search length | 3860 clocks | 3860 clocks | 3860 clocks | 4096 clocks | model, signoff sim |
| Largest calibration error of the four weights (model) | 0.088 LSB | 0.054 LSB | 0.055 LSB | 0.15 LSB | model, signoff sim |
| Same, ten mismatch seeds at tt (model) | 0.036 to 0.155 LSB, one seed over | | | 0.15 LSB | model, signoff sim |
| NTF zero of the model less the zero fitted on the pieces | 0.008 | | | 0.05 | adc_corners, signoff sim |
| Logic bench mismatches against the model's cases; unknown outputs after reset | 0; 0 | | | 0; 0 | logic, signoff sim |
| Routing violations; worst setup and hold slack at slow and fast with 5 % derate | 0; 1.923 and 0.372 ns slow, 4.022 and 0.096 ns fast | | | 0; no negative slack | flow, signoff sim |
| Logic power at 32 MHz, routed block | 724 uW | | | reported | flow, signoff sim |

CI is the clean-clone run of this design with decision windows forced at corners 200 ps apart. That spacing
left wrong decisions 1.016 mV (`adc_corners`) and 0.650 mV (`linearity`) from the threshold at fast_hot, inside
the 2 mV row but a sign of a stepped-over regeneration, so the windows went back to corners 100 ps apart and
the fast_hot figures of those two benches are from `signoff sim` runs of the deck as committed, which gave no wrong decision. The documents Whole-circuit corners,
Sampled-value linearity and Input common mode at slow_cold hold each bench's runs in detail.

### What limits the converter

The sampled value is linear within 0.025 LSB at tt and fast_hot. At slow_cold (-40 C, 1.08 V) the stack's
transmission gates have a dead zone near mid-rail, where one gate measures 116 kohm, so the gates lag the top
plates. While tracking this bends the sampled value by a bump of 0.30 LSB near ±0.22 V (`sampling`), and
through the decisions it costs up to 1.3 LSB in decisions without redundancy left, which sets the 1.14 LSB
code error of `adc_corners` there (document Whole-circuit corners). With the input common mode at 0.50 V
instead of 0.45 V the same lag ends the first conversions at ±0.30 V 23 LSB off (`make commonmode`, document
Input common mode at slow_cold). The stack switch repair comes once every row of the specification is built,
and is chosen by the model's SNDR at its worst corner.

The input lands 1:1 on the top plates while the CDAC reaches only C_T / (C_T + C_P) of the reference range,
and the extracted top-plate parasitic is about 9 % of C_T, so the full scale is 1.61 to 1.64 Vpp against the
specification's 1.8 Vpp. At fast_hot the -1 dBFS crest lands 1.7 LSB from the end code, so a comparator
offset of about 2.6 mV on the top plates clips the first conversions after reset.

The comparator's offset row is the redundancy's 10 LSB at the gates on the extracted core at tt,
10 x 1.512 mV (`weights`) x 0.8516 (`gate_resp_r` of `network_gain`) = 12.87 mV. The ten samples in CI give
6.45, -2.56, -5.10, 6.69, 4.64, 9.48, 0.15, 6.60, -11.76 and 9.03 mV, a mean of 2.4 mV and a standard
deviation of 7.0 mV, so all ten meet it, but a normal spread of that mean and deviation leaves about 8 % of
parts outside it and 3 sigma is 21 mV. The residue after the last decision is read from zero, so it carries
the comparator's threshold, which takes it to 1.17 LSB at fast_hot.

### The typical record

`adc_typical` builds its 128-conversion record from eight segments that run side by side. Each segment starts
from reset eight conversions before its 16 kept ones, with the tone's phase continued, because the loop forgets
its state within a few conversions. The lead-in conversions of each segment fall at the tone phases of the
last kept conversions of the segment before, so the bench compares those codes and prints
`stitch_mismatches`, the largest difference and the lead-in conversion from which every segment agrees.
`make continuous` runs the same tone as one record: on the extracted core it gave 78.00 dB with a third
harmonic of -78.56 dBc, and 118 of its 128 codes equal the stitched ones. The sampled top plates carry only
-103.4 dBc of third harmonic and an ideal loop fed them gives about 90 dB. The rest arises in the loop: the
pieces take a charge that is cubic in the sampled input while the stack tracks it (-0.22 LSB at the crest),
and the loop passes it to the code unshaped (document Typical record).

### Simulation cost

Every whole-circuit run forces timepoints through each decision window, because ngspice otherwise steps over
the latch's regeneration, and checks every decision against the sign of the gates just before its strobe
(`wrong_decision_max_mv`) and every strobe against its deck's forced windows (`unforced_strobes`). The windows
now cover the eleven strobes of each frame only, with corners 100 ps apart. A frame of `adc_corners` at tt
then costs about 101 CPU-seconds on a loaded machine against about 116 with windows after every clock rise
(document Conversion cost). Corners 200 ps apart cost only 78, but they left wrong decisions at fast_hot.
Every CPU figure is the ngspice process's own, read from its rusage or `/proc`, and CI prints each run's wall
and CPU time.

The whole `.ci/run` of commit 2627076, before the model, the search and the flow, took 69.9 minutes of wall
time on 8 cores, over the 45-minute aim, and its benches used 453 CPU-minutes, 278 of them in the eight
segments of `adc_typical` (clean-clone run with the 200 ps corners). The model's three corners and ten seeds
add about 45 CPU-minutes, its planted fault about 20 and the flow about 15, so a whole run now takes longer
still. About twenty ngspice processes share the eight cores while `signoff run` starts every bench,
so each CPU-second there is longer than on an idle machine.

## Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the project, and each must make its row
fail there. The first lines of each patch say what it breaks.

| Patch | Slip | Row that catches it |
|---|---|---|
| `tests/cases/comparator_cint_small.patch` | comparator integration caps drawn 3 um instead of 6 um | `comparator_noise` |
| `tests/cases/bootstrap_boost_small.patch` | input switch boost cap drawn 5 um instead of 14 um, so the model's SNDR at slow_cold falls to 67.4 dB | `sndr` (model) |
| `tests/cases/cap_core_w256_unit_on_w128.patch` | one unit of w256 drawn on the w128 line of the core | LVS of `signoff/cap_core.toml` |
| `tests/cases/search_word_truncated.patch` | the search's sums start at zero, so its words are truncated, not rounded | `logic_bench` |

## Ports

| Port | Dir | Description |
|---|---|---|
| VINP, VINN | in | 1.8 Vpp differential full scale, common mode 0.45 V |
| VREF | in | 0.9 V through a 100 ohm source impedance |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V analog and logic supplies, ground |
| CLK | in | 32 MHz, 50 % duty |
| RST_N | in | asynchronous reset, active low; after a reset that falls once decision 7 is strobed, at least 1.1 us low for the first conversion after the release to be right at slow_cold, or discard up to 6 conversions after a 100 ns reset at DC inputs up to +0.8 V (`make reset`, extracted core, slow_cold); after a reset that falls at any other time, while the input is tracked or during the first decisions, discard at least the first conversion whatever the low time, because it was more than 2 LSB off at +0.8 V at slow_cold after 1.32 and 2.32 us low for a fall during tracking and after 1.29 and 2.29 us low for a fall during decision 1 (the same bench with its fall moved to 7.5 ns after rise 2 and to 10 ns after rise 3 of a frame, each run once outside `make reset`, extracted core) |
| CAL_EN | in | sampled when RST_N rises; high runs the start-up search, low keeps the nominal weights |
| DOUT[15:0] | out | two's complement code in LSB/32 |
| DVALID | out | one-clock strobe per conversion |
| CAL_DONE, CAL_ERR | out | the search ended 3860 clocks after reset; a search block reached its end code or a word its limit |

## Using it

You need the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 with d_cosim and Icarus
Verilog 13, Python 3 with numpy, scipy, pytest and matplotlib (for the datasheet plots), and `signoff`. signoff is the project's sign-off tool and the
project cannot be signed off without it: only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells, compiles the logic for d_cosim, draws the core and converts a -1 dBFS tone on the whole circuit at tt, reporting each segment as it ends, then printing its SNDR and analog power (about 40 minutes on 8 cores) |
| `make test` | builds everything from source, runs pytest, runs `signoff run` on every configuration in `signoff/`, prints each bench's wall and CPU time and `signoff/pending` |
| `make layout` | draws the capacitor core in Magic into `build/layout/` (`make test` builds it first) |
| `make continuous` | converts the typical tone as one continuous 136-conversion record at tt through `studies/continuous.toml`, about three CPU-hours, outside CI |
| `make commonmode` | runs `linearity` at slow_cold with the input common mode at 0.40 and 0.50 V and 17 levels, outside CI, as recorded in `doc/common_mode.rst` |
| `make mismatch` | runs `adc_corners` at tt with device mismatch at two seeds, outside CI, as recorded in `doc/mismatch.rst` |
| `make model` | runs the `model` bench at the three corners and two mismatch seeds, one run at a time (document Loop model) |
| `make flow` | takes `sar_control` and `startup_search` through the kit's stock OpenROAD flow into `build/flow` (document SAR logic through the OpenROAD flow) |
| `make search` | runs the search's clearing conversion and first block on the whole circuit at tt, about an hour, outside CI (document Start-up search) |
| `make reset` | pulls RST_N low after decision 7 for 0.1 to 2.1 us at two DC inputs on the whole circuit at slow_cold, eight runs, five at a time, about half an hour, outside CI, and prints the conversions to discard after each and the shortest clean reset |
| `make crossed` | runs each block's shortest bench at ten crossings of supply, temperature, MOS and passive corners, three runs at a time, outside CI, and writes the table in `doc/crossed_corners.rst` |

`.ci/run` installs what the build uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `bootstrap_switch`, `strongarm_comparator`, `cdac`, `integration_network`, and the MOS symbols with junction areas |
| `spice/` | `cap_core` (CDAC and integration network, the drawn core), `coast_shaper` (the whole circuit) and `sar_logic` (the d_cosim boundary) |
| `layout/` | the Magic script that draws `cap_core` |
| `rtl/` | `sar_control`, `startup_search` and the d_cosim wrapper |
| `flow/` | the OpenROAD flow script, its configuration, constraints and report readers |
| `benches/` | ngspice testbenches, one for each bench that signoff runs |
| `coastshaper/`, `scripts/` | the loop model, the start-up search in Python, measurements and records of the whole-circuit runs, the segment and DC-level runners, the model and logic benches, the datasheet plots and the bench-time report |
| `signoff/` | the configuration, the locked limits and the pending list |
| `corners/`, `studies/` | the crossed corners, the whole-circuit mismatch run, the continuous record, the search run and the reset run, which only `make crossed`, `make mismatch`, `make continuous`, `make search` and `make reset` read |
| `tests/` | pytest, Icarus benches, and the test cases in `tests/cases/` |
| `doc/` | the datasheet, design review, design failures, the core layout, the model, the start-up search, the logic flow, the crossed corners and the studies of the corners, the sampled value, the common mode, the conversion cost and the typical record |
