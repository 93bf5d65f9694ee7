# Coast-Shaper datasheet

Coast-Shaper is a 10-bit SAR ADC with passive first-order noise shaping for sensor interfaces in IHP SG13G2. It
converts at 2 MS/s from a 32 MHz clock and shapes its quantization error out of a 62.5 kHz band, an
oversampling ratio of 16. After each conversion the residue on the CDAC is shared with four integration
capacitors, and in the next conversion they are stacked in series between the CDAC top plates and the
comparator, which then sees the new residue plus about four times the integrated one. No amplifier and no
residue-sampling capacitor is used. At power-up an optional start-up search measures the four largest weights
against the lower array and stores correction words that the decoder uses.

This page describes the IP as built: the drawn capacitor core extracted from its layout, the other analog
blocks as schematics with junction areas and estimated wire loads, the SAR logic in RTL and as a routed block,
and the Python model that takes its parameters from those simulations. Every figure names the run it comes
from and whether it is from the model, the schematic or the extracted layout.

## Blocks

| Block | Form | Contents |
|---|---|---|
| `bootstrap_switch` | xschem | one per input, bootstrapped NMOS with its own boost cmim; the gate turns off before the bulk and boost plate are released |
| `cdac` | xschem, drawn in `cap_core` | binary array per side with a redundant 32, every weight in two halves to keep the common mode, terminations, inverter drivers from VREF |
| `integration_network` | xschem, drawn in `cap_core` | four pieces of about C_T / 2, stack, integrate, gate-reset and equalize switches, C_B of one unit from each top plate to its gate |
| `strongarm_comparator` | xschem | PMOS input pair, SR latch, two 11 fF cmims that cancel the strobe's common-mode kick |
| `sar_control`, `startup_search` | SystemVerilog | frame counter, phases, decisions, decoder with correction words, start-up search |

## Ports

| Port | Dir | Description |
|---|---|---|
| VINP, VINN | in | differential input around a 0.45 V common mode; each input must stay between VSS and VREF |
| VREF | in | 0.9 V, driven through a 100 ohm source impedance in every bench |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V analog and logic supplies, ground |
| CLK | in | 32 MHz, 50 % duty |
| RST_N | in | asynchronous reset, active low. After a reset that falls once decision 7 is strobed, hold it low for at least 1.1 us, so that the first conversion after the release is within 2 LSB of the steady code at slow_cold; after 0.6 us low discard the first conversion, after 100 ns the first 2 at a +0.3 V input and the first 6 at +0.8 V (whole circuit on the extracted core at slow_cold, CAL_EN low, DC inputs, RST_N falling 10 ns after rise 9, once decision 7 is strobed, and low for 0.1, 0.6, 1.1 or 2.1 us: `make reset`). After a reset that falls at any other time, while the input is tracked or during the first decisions, discard at least the first conversion whatever the low time: the comparator gates keep the charge that they held when RST_N fell, and at +0.8 V the first code was 3.4 LSB off after 1.32 and 2.32 us low for a fall 7.5 ns after rise 2, while the input is tracked, and 2.3 LSB off after 1.29 and 2.29 us low for a fall 10 ns after rise 3, during decision 1 (the same bench with its fall moved, each run once outside `make reset`) |
| CAL_EN | in | read when RST_N rises; high runs the start-up search, low keeps the nominal weights |
| DOUT[15:0] | out | two's complement code in LSB/32 |
| DVALID | out | one-clock strobe per conversion, at rise 14 |
| CAL_DONE | out | rises when the search ends and stays high until the next reset; stays low with CAL_EN low |
| CAL_ERR | out | rises with CAL_DONE if a search block reached its end code or a word reached ±8 LSB |

## Timing

A conversion takes 16 clocks. Rise n and fall n are the edges of clock n of the frame.

| Edge | Action |
|---|---|
| rise 0 | stack closes, tracking starts |
| fall 2 | tracking ends, the sampling instant |
| rise 3 to rise 13 | decisions 1 to 11 strobed, each captured and applied on the next falling edge |
| fall 13 | decision 11 moves a termination, a half-LSB step |
| rise 14 | stack opens; DVALID rises with the code of the conversion |
| fall 14 | integrate closes, the four pieces share the residue |
| rise 15 | integrate opens, gate reset closes |
| fall 15 | gate reset opens, the bottom plates return to neutral |

The code is the sum of the eleven decisions times their weights, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1.17 and
0.59 LSB (the last two are the drawn minimum cmims with their fringe), with the four correction words added to
the top four. The weights sum to 543.75 LSB, so the code spans ±543.75 LSB, and the first four decisions
tolerate a residue error of up to 32 LSB.

## Start-up search

With CAL_EN high at the release of RST_N, the logic runs one clearing conversion and then measures w32, w64,
w128 and w256 in that order. For each weight the higher decisions stay neutral, the weight's own decision is
forced to +1 for a block and then to -1 for a block, and the lower decisions convert the residue while the
shaping loop keeps running. The input switches stay open and the top plates are equalized while tracking.
Each block has two settling conversions and L counted ones (64, 16, 16 and 16). While the top plates are
equalized, decision 10 is preset to a known dither sign from a 7-bit LFSR and returned to neutral after EQ
opens, so each conversion samples plus or minus its weight, and the code has the dither taken off. The dither
breaks the loop's limit cycles, which the comparator's noise is too small to break. The word is the
difference of the two blocks' code sums divided by 2L, with the rounding left by the earlier words carried
in, rounded to LSB/32 in a 9-bit signed word. CAL_DONE rises 3860 clocks after the release of RST_N. The
document Start-up search gives the rules and registers. On transistors, `make search` runs the clearing
conversion and the start of the first block at tt: every code follows the dither's sequence and no decision
disagrees with the gates.

Note that the search does not yet reset the top-plate common mode in its tracking phases. It equalizes the
top plates, which samples a differential zero, and the common mode stays where the last conversion left it.

## Results

The whole-circuit figures come from the clean-clone CI run of 2627076, whose analog circuit is the one
described here, with decision windows forced at corners 200 ps apart (starred figures: `signoff sim` of the
deck with corners 100 ps apart, as committed). The model and logic figures come from `signoff sim` runs of
the benches named, on the circuit as committed.

| Figure | tt | slow_cold | fast_hot | Specification | Source, run |
|---|---|---|---|---|---|
| SNDR after calibration, -1 dBFS near 10 kHz, 62.5 kHz | 80.26 dB | 74.22 dB | 79.25 dB | at least 70 dB | model, `model` |
| SNDR before calibration | 80.46 dB | 61.10 dB | 79.22 dB | printed | model, `model` |
| Start-up search length | 3860 clocks | 3860 clocks | 3860 clocks | at most 4096 | model and RTL, `model`, `logic` |
| Largest calibration error of the four weights | 0.088 LSB | 0.054 LSB | 0.055 LSB | at most 0.15 LSB | model, `model` |
| Same, ten mismatch seeds at tt | 0.036 to 0.155 LSB, one seed over | | | at most 0.15 LSB | model, `model` |
| SNDR over 62.5 kHz, -1 dBFS at fs/128, 128 conversions | 78.79 dB | | | at least 70 dB | extracted layout, `adc_typical`, CI |
| Analog power, VDDA and VREF, 2 MS/s | 16.98 uW | | | at most 40 uW | extracted layout, `adc_typical`, CI |
| Logic power at 32 MHz, routed block | 724 uW | | | reported | routed netlist, `flow` |
| Passive gain G | 3.957 | 3.976 | 3.959 | 3.5 to 4.0 | extracted layout, `network_gain`, CI |
| NTF zero a | 0.680 | 0.717 | 0.671 | near 0.8 | extracted layout, `network_gain`, CI |
| NTF zero fitted on the transistors | 0.688 ± 0.009 | 0.750 ± 0.012 | 0.683 ± 0.012* | within 0.05 of the model | extracted layout, `adc_corners` |
| Largest code error after a sine fit, 8 conversions over one period of a 250 kHz tone | 0.815 LSB | 1.142 LSB | 0.548 LSB* | at most 2 LSB | extracted layout, `adc_corners`, CI |
| Full scale that the fitted gain maps onto the code range | 1.625 Vpp | 1.640 Vpp | 1.610 Vpp* | 1.8 Vpp | extracted layout, `adc_corners`, CI |
| Weight errors before trim, 10 mismatch samples | -0.35 to 0.24 LSB | | | within ±4 LSB | extracted layout, `weights`, CI |
| Comparator decision time, 1 mV | 1.20 ns | 3.35 ns | 0.67 ns | at most 5 ns | schematic, `comparator_delay`, CI |
| Comparator input-referred noise at 105 C (.noise estimate) | 224 uV | 191 uV | 253 uV | at most 300 uV rms | schematic, `comparator_noise`, CI |
| Sampled value, largest static error | 0.015 LSB | 0.300 LSB | 0.025 LSB | 0.1 LSB (project) | extracted layout, `sampling`, CI |
| Logic bench mismatches, unknown outputs after reset | 0, 0 | | | 0, 0 | RTL in Icarus, `logic` |
| Routing violations; worst setup and hold slack, slow and fast, 5 % derate | 0; 1.923, 0.372 ns (slow); 4.022, 0.096 ns (fast) | | | 0; no negative slack | routed netlist, `flow` |
| Drawn core: DRC, LVS, area | 0 errors, matched, 41,577 um2 | | | | extracted layout, `signoff/cap_core.toml`, CI |

The model and the transistors are compared on the NTF zero: `adc_corners` runs `network_gain` beside the
whole circuit and prints the difference between the model's zero and the zero fitted on the pieces.

Power is split by supply. The analog figure holds VDDA and the reference. The kit buffers that drive the
strobe, TRACK, the network switches and the CDAC lines sit on VDDD with the logic, and the flow's logic power
covers the routed block alone, at a stated switching activity (document SAR logic through the OpenROAD flow).

## Spectra

The model's spectrum at tt after calibration, 8192 conversions of a -1 dBFS tone near 10 kHz:

![Model spectrum at tt](spectrum_model.png)

The transistors' spectrum at tt, one continuous record of 128 conversions of a -1 dBFS tone at fs/128 on the
extracted core (`make continuous`, with decision windows after every clock rise). A record this short puts the
loop's quantization error on the tone's harmonics, so its in-band figure is coarse:

![Transistor spectrum at tt](spectrum_transistors.png)

SNDR against input level on the model at tt, after calibration:

![SNDR against input level](sndr_vs_level.png)

The start-up search on the model at tt: each weight's running estimate, less its true value, through its
minus block, with the ±0.15 LSB band of the specification shaded:

![Search convergence](search_convergence.png)

The drawn capacitor core (document Capacitor core layout):

![Capacitor core](cap_core_layout.png)

`scripts/datasheet_plots.py` draws the first four plots from a `model` run folder and a whole-circuit run
folder, and `scripts/layout_png.py` draws the core.

## Known limits

These are open, with their figures, on the project's pending list:

- The full scale is 1.61 to 1.64 Vpp against 1.8 Vpp, because the input lands 1:1 on the top plates while
  the CDAC reaches C_T / (C_T + C_P) of the reference range, with an extracted C_P of about 9 % of C_T. At
  fast_hot a -1 dBFS crest with a 3-sigma offset passes the end code.
- At slow_cold (-40 C, 1.08 V) the stack's transmission gates have a dead zone near mid-rail, which bends the
  sampled value by 0.30 LSB near ±0.22 V and sets the model's worst SNDR (74.2 dB). At a 0.50 V input common
  mode the first conversions there end up to 25 LSB off. Records at slow_cold longer than the 8 conversions of
  the code-error row exceed its 2 LSB, because the dead zone adds to the shaped quantization error at inputs
  that those 8 conversions do not sample.
- The NTF zero is 0.67 to 0.72, below the plan's 0.8, because stacking loses charge to C_B and the gate.
- The typical record's third harmonic comes from a charge, cubic in the sampled input, that the pieces take
  while the stack tracks the input.
- The input switch sees up to 1.35 V between two terminals at the 1.32 V corners, from clock-edge overshoot of
  the TRACK buffer.
- The search does not reset the top-plate common mode.
- The search leaves every weight within 0.15 LSB at the three corners but one of ten mismatch seeds at
  0.155 LSB, because the loop passes a third of its quantization error at DC and the search's 3860 clocks
  average it only so far.
