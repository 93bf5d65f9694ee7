Loop model
==========

The model converts a tone with the loop's own equations, conversion by conversion, and takes every number
it needs from block decks that it runs at the same corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. It then runs the start-up search of ``coastshaper/search.py`` on the modelled loop,
bit for bit as the logic runs it, and decodes the tone with the stored words and with the nominal ones. The
code is in ``coastshaper/model.py`` (the loop, the decoder and the spectrum), ``coastshaper/blocks.py`` (the
block figures, the kit's laws and the drawn sizes) and ``scripts/model_bench.py`` (the ``model`` bench).

Loop equations
--------------

Every level is in LSB at the top plates, one LSB being the top-plate step of the redundant 32 divided by 32.
A conversion of the input x runs as follows:

#. The switches sample x less the static error of the sampled value at x, plus sampling noise.
#. Each decision j compares the residue r, plus G times the integrated voltage v of the conversion before,
   plus the comparator's offset and a fresh draw of its noise, with zero. A decision of +1 subtracts the
   physical weight of decision j from r. The held value leaks from the second decision on.
#. Decision 11 moves a termination of about half an LSB, so the residue that is integrated is the true
   quantization error.
#. The pieces share the residue, v = a v + b r, and take integration noise.

The comparator sees k_r (r + G v). The attenuation k_r scales r and v alike, so it enters only where a
figure is given at the gates: the comparator's noise and offset are divided by k_r to refer them to the top
plates. The loss of charge to C_B and the gate at each stacking is inside the a that ``network_gain``
measures. The NTF is (1 - a z^-1) / (1 - p z^-1) with p = a - b G, and ``model.ntf_zero`` returns its zero,
a, for comparison with the zero fitted on the transistors.

A conversion with ``clear`` holds the integrate and equalize switches closed, so the comparator sees only its
offset and noise and v is zero afterwards. A forced conversion leaves the decisions above the forced one
neutral and sets the forced one without a strobe, as the search does.

The decoder adds each decision times its weight in LSB/32, with ``NOMINAL`` from the search module and the
four correction words on w256 to w32.

Parameters
----------

=============================== =========================== ===================================================
Parameter                       Deck                        Figure or rule
=============================== =========================== ===================================================
a, b, G                         ``network_gain``            ``a``, ``b``, ``gain``
k_r                             ``network_gain``            ``gate_resp_r``
LSB in volts                    ``network_gain``, weights   ``lsb_mv`` (the step of decision 10) over the
                                                            measured weight of decision 10
Physical weights                ``weights``                 the step of every decision over the redundant
                                                            32's step over 32 (the deck's own ``qdiff``)
Weight mismatch                 kit, netlist                one draw a drawn cmim, 1 %/sqrt(area in um2) from
                                                            the kit's ``capacitors_mod_mismatch.lib``
Comparator noise                ``comparator_noise``        ``vn_uv`` (an estimate from .noise) over k_r
Comparator offset               kit, netlist                3 sigma of the input pair, threshold law of
                                                            ``sg13g2_moslv_mismatch.lib`` with W and L of
                                                            both devices, over k_r, either sign
Sampling noise                  netlist                     2kT/C_T, C_T from the drawn cmims on one top plate
Integration noise               netlist                     kT over 4 C_I plus (C_T + C_P) / 2
Hold leakage                    ``hold_leak.spice``         ``droop_v_per_us`` at five levels, interpolated
Sampled value                   ``sampling`` decks          code plus residue at 19 levels, interpolated and
                                                            continued along the end segments
=============================== =========================== ===================================================

Decision 11's step is the weights deck's too. ``network_gain`` prints its own ratio of decision 11 to decision 10
(``d11_step_lsb``, 0.499 at tt against 0.585 / 1.166 = 0.502 from the weights deck), which the progress shows
beside it.

The weights deck runs on the extracted array. At a corner run the kit's models carry no mismatch, so the model
multiplies each measured weight by a mismatch drawn from the kit's cmim law for each drawn cmim of the
decision's four halves, with the run's seed (seed 1 when no seed is set). At a seed run the weights deck
itself carries the kit's mismatch and no draw is added.

The weights deck leaves the gates without the comparator, so its LSB is about 0.7 % larger than in a
conversion. The model takes the LSB from ``network_gain`` instead, whose gates carry the comparator. C_P is
what makes the top-plate step of the redundant 32 smaller than its share of C_T, and C_T / (C_T + C_P) is
printed in the progress (0.907 at tt).

The sampled value comes from the decks of ``coastshaper/sampling.py``, each converting one DC level from rest
as ``scripts/sampling.py`` runs them. The model counts each level's decisions with the measured weights, so
that the array's own error stays out of the sampled value, adds the residue in the deck's own LSB, and takes
off the leakage between the code's move and the read, because the model adds the leakage back at each
decision. The input lands 1:1 on the top plates, so the difference between the level in LSB and its sampled
value holds the gain that C_P leaves and the static error together. The model therefore reaches the full
scale that C_P leaves without a separate figure, and prints it as ``full_scale_vpp``. To keep a corner within
10 CPU-minutes the model runs 19 levels (linearity's nine and ±0.05, ±0.1, ±0.15, ±0.25 and ±0.3 V) where the
``sampling`` bench runs 41 and then adds levels around its largest error.

``benches/hold_leak.spice`` samples the common mode and then steps the input to the level, so each switch
holds the input on its source and a top plate near the common mode, as in a conversion once decision 1 has
moved. It reads the drift from 60 to 360 ns after the sampling edge. The input stays at its DC level, which a
10 kHz tone leaves within 13 mV over a conversion.

Start-up search and SNDR
------------------------

The model runs ``coastshaper.search.run_search`` on the loop from reset, with the loop's own sampling noise and
the search's dither preset as the only input, and then converts the tone on the same loop. The tone is -1 dBFS
of 1.8 Vpp in bin 41 of 8192 conversions (10.01 kHz), after 64 conversions that are discarded. The SNDR is taken over the 256 bins of
62.5 kHz with a Blackman-Harris window, leaving out the four bins of DC and the seven of the tone's main lobe.
The whole sequence runs once with the offset at each sign, and the worse figure of the two is printed, as is
the larger calibration error.

The ``cal_error_lsb`` of a run is the largest of the four stored weights' errors against the true weight in
the decoded LSB array, as ``search.calibration_error`` defines it.

Running it
----------

To run the model at one corner, type::

   signoff sim signoff/coast_shaper.toml model --corner tt --samples 0

To run it at two mismatch seeds, type::

   signoff sim signoff/coast_shaper.toml model --corner tt --samples 2

``make model`` runs the three corners and then two seeds, one run at a time. A corner run simulates
``network_gain``, the weights, ``comparator_noise``, five hold levels and 19 sampling levels, two decks at a
time. A seed run simulates only ``network_gain``, the weights and ``comparator_noise``, and has no static error
or hold leakage. The bench exits non-zero when a deck fails or a figure is missing. Each run writes the loop's
parameters and seed to ``parameters.json`` in its run folder, from which ``scripts/search_study.py`` reruns the
search.

==================== ==============================================================================
Figure               Meaning
==================== ==============================================================================
``sndr_db``          SNDR after calibration, the worse offset sign (model)
``sndr_precal_db``   SNDR with the nominal words (model)
``cal_clocks``       clocks from the release of reset to CAL_DONE
``cal_error_lsb``    largest calibration error of the four weights, either offset sign
``cal_err``          1 when a search block reached its end code
``ntf_zero``         a, the NTF zero of the model
``ntf_pole``         a - b G
``full_scale_vpp``   input range that reaches the sum of the weights, with the sampled gain
``crest_margin_lsb`` distance of the tone's crest plus the offset from the sum of the weights
``offset_3sigma_mv`` 3-sigma offset of the input pair at the gates
``ngspice_cpu_s``    CPU seconds of every ngspice run of the bench
==================== ==============================================================================

Results
-------

Every figure below is from the model, fed by block decks on the extracted ``cap_core`` with the other blocks as
schematics, with the start-up search of 64, 16, 16 and 16 conversions a sign, its carried fraction and its
dither. The corner runs were made with
``signoff sim signoff/coast_shaper.toml model --corner X --samples 0 --out build/signoff/model_X``, the seed
run with ``signoff sim signoff/coast_shaper.toml model --corner tt --samples 10 -j 1 --out
build/signoff/model_seeds``.

=============================== ============== ============== ==============
Figure                          tt             slow_cold      fast_hot
=============================== ============== ============== ==============
``sndr_db``                     80.26          74.22          79.25
``sndr_precal_db``              80.46          61.10          79.22
``cal_clocks``                  3860           3860           3860
``cal_error_lsb``               0.088          0.054          0.055
``ntf_zero``                    0.680          0.717          0.671
``ntf_pole``                    0.054          0.101          0.002
``full_scale_vpp``              1.625          1.639          1.611
``crest_margin_lsb``            3.23           7.80           -1.60
``offset_3sigma_mv``            4.89           4.89           4.89
Sampled value, line-fit error   0.013 LSB      0.289 LSB      0.025 LSB
Comparator noise at the gates   183 uV         120 uV         253 uV
Hold leakage at ±0.79 V         0.002 LSB/us   0.000 LSB/us   0.382 LSB/us
``ngspice_cpu_s``               348            384            380
=============================== ============== ============== ==============

At fast_hot the crest of the tone with the offset at 3 sigma passes the end code by 1.6 LSB, and the peak
code sits at the end code with either sign. The clipped crests cost little SNDR, because only a few
conversions near each crest reach the end code.

At slow_cold the weights deck reads w128 0.57 LSB high and w256 0.23 LSB low, which the nominal words leave
uncorrected (61.1 dB before calibration). The sampling decks show no step where w128 changes sign, so the
weights deck's read, 20 ns after each step, may be caught by the stack's lag at -40 C. The model takes the
weights deck's figures as the array's. The search stores 17 on w128 and -6 or -7 on w256, and the SNDR after
calibration is 74.2 dB.

The calibration error depends on the seed's noise draw and on the sign of the offset. At the ten seeds it
ranges from 0.036 to 0.155 LSB, mostly largest on w256, and seed 3 misses the 0.15 LSB of the
specification:

====== =================== ===================== ============== ==================
Seed   ``cal_error_lsb``   Worst weight, offset  ``sndr_db``    ``sndr_precal_db``
====== =================== ===================== ============== ==================
1      0.036               w64, +3.8 LSB         78.92          80.00
2      0.134               w256, -3.9 LSB        79.58          78.81
3      0.155               w256, -3.8 LSB        80.35          72.65
4      0.064               w128, +3.8 LSB        79.08          79.78
5      0.091               w256, either          79.82          74.63
6      0.130               w256, +3.9 LSB        79.49          77.95
7      0.139               w256, +3.9 LSB        79.99          77.96
8      0.036               w128, either          79.55          75.78
9      0.148               w256, -3.8 LSB        77.62          78.86
10     0.040               w256, -3.9 LSB        79.38          78.05
====== =================== ===================== ============== ==================

Every seed stores its words within 3860 clocks. The spread of these figures over further noise draws, and
the rules that were tried before, are given with the start-up search.

A corner run costs about 6 CPU-minutes and a seed run about 2, so three corners and ten seeds take
about 40 CPU-minutes.

Limitations
-----------

The offset uses the threshold law of the input pair alone (1.63 mV of sigma at the gates). The
``comparator_offset`` bench draws every device of the comparator through its stack path, and its ten samples
in CI spread with a standard deviation of 7.0 mV, so the range that the model leaves for the crest is
optimistic.

Sampling noise is taken on C_T, without C_P, which overstates it by about 5 %. The comparator noise is an
estimate from .noise and is drawn afresh at every decision.
