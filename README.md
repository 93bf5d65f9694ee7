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

The rows marked extracted simulate the drawn capacitor core as Magic extracts it, from `signoff sim` runs of
the named bench. Every other figure is from the schematic with junction areas and estimated wire loads,
the capacitor core included. No figure comes from the model yet.

| Figure | tt | slow_cold | fast_hot | Limit | Bench |
|---|---|---|---|---|---|
| Passive gain G, extracted core, comparator before the kick compensation | 3.935 | 3.957 | 3.936 | 3.5 to 4.0, extracted | network_gain |
| NTF zero a, extracted core, comparator before the kick compensation | 0.687 | 0.723 | 0.677 | 0.78 to 0.82 (plan) | network_gain |
| Weight errors w256, w128, w64, w32, 10 mismatch samples, extracted | within 0.61 LSB | | | within 4 LSB, extracted | weights |
| Passive gain G, schematic | 3.88 | 3.92 | 3.90 | 3.5 to 4.0, extracted | network_gain |
| NTF zero a (full stack, open and integrate cycle) | 0.722 | 0.752 | 0.718 | 0.78 to 0.82 (plan) | network_gain |
| Decision-11 step | 0.500 LSB | | | 0.5 LSB | network_gain |
| Weight errors w256, w128, w64, w32, 10 mismatch samples | within 0.34 LSB | | | within 4 LSB, extracted | weights |
| Comparator decision time, 0.8 to 1 mV through its stack path | 1.20 ns | 3.35 ns | 0.67 ns | 5 ns | comparator_delay |
| Differential kick on the gates, first 100 ps after the strobe | 60 uV | 31 uV | 137 uV | | comparator_delay |
| Comparator noise at 105 C (a .noise estimate) | 224 uV | 191 uV | 253 uV | 300 uV rms | comparator_noise |
| Comparator offset at the gates, 0.45 V, 10 mismatch samples | -11.76 to 9.48 mV | | | 15.27 mV either way (project) | comparator_offset |
| Boosted drive in the first track phase | 1.001 | 1.002 | 1.001 | at least 0.95 | bootstrap_startup |
| Input switch on-resistance, 0 to 0.9 V | 306 ohm | 443 ohm | 287 ohm | 500 ohm (plan) | bootstrap_startup |
| Input switch, largest voltage between two terminals | 1.232 V | 1.235 V | 1.348 V | 1.32 V (plan) | bootstrap_startup |
| Input switch hold leakage | 0.07 nA | 0.0001 nA | 9.4 nA | judged by linearity | bootstrap_startup |
| First conversions at nine DC inputs, largest error after a gain and offset fit | 0.026 LSB | 0.042 LSB | 0.044 LSB | 0.1 LSB (project) | linearity |
| SNDR over 62.5 kHz, -1 dBFS at fs/128, 128 conversions | 99.1 dB | | | 70 dB | adc_typical |
| Third harmonic, same record | -99.1 dBc | | | | adc_typical |
| Analog power, VDDA and VREF, same record | 11.6 uW | | | 40 uW | adc_typical |
| Largest code error after a gain and offset fit, 8 conversions | 0.64 LSB | 0.71 LSB | 0.71 LSB | 2 LSB | adc_corners |
| Largest distance of a wrong decision from the fitted threshold | 1.26 mV (128 conversions, before the kick compensation), 0 mV | 0 mV | 0 mV | 2 mV (project) | adc_typical, adc_corners |
| Same, first extracted core with alternating CDAC rows | 0.84 LSB | | | 2 LSB | adc_corners |

`adc_typical` builds its 128-conversion record from eight segments that run side by side. Each segment starts
from reset eight conversions before its 16 kept ones, with the tone's phase continued, because the loop forgets
its state within a few conversions (its pole is near zero). The devices are noiseless in a transient and the
circuit is symmetric, so for the coherent tone the in-band error falls in the odd bins, and with 128 conversions
the band holds bins 2 to 4 besides the tone. `make continuous` runs the same tone as one record for comparison.
With the first-cut input switch the continuous record gave 66.63 dB against 65.70 dB stitched, and 116 of the
128 codes were the same. With the mended switch it gave 91.58 dB against 99.12 dB, and 120 of the 128 codes were
the same (`make continuous` and `signoff sim` runs, see `doc/failures.rst`).

Every whole-circuit run forces timepoints through each decision window, because ngspice otherwise steps over
the latch's regeneration and the simulated comparator holds or flips its decision. Each run fits the
comparator's threshold to its own decisions and checks every decision against the sign of the gates just
before its strobe: `wrong_decision_max_mv` is the largest distance of a wrong decision from that threshold.

The SNDR of 99.1 dB is the third-harmonic bin alone, so it shows that the sampled value is no longer bent, not
what the converter resolves: the shaped quantization noise of a 62.5 kHz band needs a longer record, which the
model will give. Before the input switch was mended the same bench gave 65.7 dB (a `signoff sim` run), with the third harmonic at
-65.7 dBc and 0.232 LSB of error on the linearity bench.

The network, comparator and `adc_corners` rows are from `signoff sim` runs of the comparator with its kick
compensation, in which `adc_corners` put none of its 143 decisions at any corner on the wrong side of the
fitted threshold. The `linearity` and `adc_typical` rows and the other block rows are from the `signoff run` of
`make test` in a clean clone of the design before that change (`.ci/run`, 35.5 minutes of wall time and 307
CPU-minutes on 8 cores, with one other ngspice run beside it). Rows that are not met, and the parts that are
not built, stand in `signoff/pending`, which CI prints with each bench's wall and CPU time.

`comparator_delay` feeds each comparator through a bench copy of its stack path: the CDAC side as a 2.36 pF cmim
behind 200 ohm, the three stack switches with their drivers, the two pieces as single cmims, C_B and the gate
reset. Each copy first decides the opposite sign, then the top plates swap on the falling clock edge and the
gates follow through the stack, so they hold 0.8 to 1 mV before the measured strobe. At slow_cold the stack
switches conduct little at mid-rail and the gates still carry up to 0.1 mV of the previous decision. `kick_uv`
is the largest change of the differential gate voltage in the 100 ps after the buffered clock crosses half
supply. The regeneration kicks the gates by up to 7 mV later in the decision, once the latch has committed.
On this path the strobe's common-mode kick lifted the gates by over 100 mV and stalled the PMOS pair at
slow_cold, so 11 fF from the clock inverter's output to each gate takes that charge back (Design failures, section Comparator).

`comparator_offset` finds the input offset at the gates by bisection on the same path at 0.45 V. The ten
samples give 6.45, -2.56, -5.10, 6.69, 4.64, 9.48, 0.15, 6.60, -11.76 and 9.03 mV, a standard deviation of
7.0 mV. The limit is the redundancy's 10 LSB referred to the gates, 10 x 1.8 V / 1088 x k_r with k_r = 0.923
(the gate response to r from `network_gain` at tt). All ten samples meet it, but a 7 mV spread leaves about 3 %
of parts outside it.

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
| `corners/` | the crossed corners, which only `make crossed` reads |
| `tests/` | pytest, Icarus benches, and the test cases in `tests/cases/` |
| `doc/` | design review, design failures, results and the crossed corners |
