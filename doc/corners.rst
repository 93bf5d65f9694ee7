Whole-circuit corners
=====================

``adc_corners`` converts a -1 dBFS tone on the whole circuit, with the drawn core as Magic extracts it, at
every corner. It runs 12 conversions from reset with CAL_EN low and judges conversions 4 to 11. The tone is at
250 kHz (fs/8), and its phase puts the eight counted sampling instants on every eighth of its period from zero
phase, so the counted inputs are 0, ±0.567 and ±0.802 V: both signs, mid-scale twice and both crests. The
codes are fitted to a sine of the tone's frequency with its own amplitude, phase and offset. The phase takes
up the 1.4 to 1.8 ns by which the sampled value trails the stimulus through the 200 ohm source and the input
switch, which a plain gain and offset fit against the stimulus would read as code error (about 2 mV, over
1 LSB, at the zero crossings of this tone).

The first conversion also excites the loop for the fit of its zero. A differential step of 0.87 V is added to
the tone from reset until 400 ns, so that the first conversion samples 0.87 V, about 35 LSB past full scale,
and leaves a residue of 52 to 65 mV on the top plates. The step and the tone stay within VSS and VREF on each
input. The loop's pole is near 0.05 at tt and fast_hot, so the kick is gone by conversion 4. At slow_cold the
pole is about 0.27 (see NTF zero), and about 0.13 mV of the kick is still on the pieces entering conversion 4,
some 0.3 LSB at the comparator, yet conversions 4 to 7 give exactly the negated codes of conversions 8 to 11.

Figures
-------

========================= ===========================================================================
Figure                    Meaning
========================= ===========================================================================
``error_max_lsb``         largest code error of conversions 4 to 11 after the sine fit (row ``main_corners``)
``input_min_v``,          smallest and largest stimulus at the counted sampling instants
``input_max_v``
``sampling_delay_ns``     delay of the fitted sine behind the stimulus
``full_scale_vpp``        input range that the fitted gain maps onto ±543.75 LSB (row ``full_scale``)
``crest_margin_lsb``      distance of the -1 dBFS crest (0.80224 V) from the end code, with the fitted
                          offset on the side that clips first
``peak_code_lsb``         largest counted code
``wrong_decision_max_mv`` largest distance of a wrong decision from the fitted threshold (row
                          ``decision_window``)
``kick_residue_mv``       residue left by the kicked first conversion
``ntf_zero``,             zero a of the loop and its standard error, fitted on the pieces (see below)
``ntf_zero_stderr``
========================= ===========================================================================

Each conversion is also printed with its sampled input, its code and its error.

Results
-------

Extracted core, ``signoff sim signoff/coast_shaper.toml adc_corners --corner CORNER`` with run folders
``/work/runs/corners-final-tt``, ``/work/runs/corners-final-slow_cold`` and ``/work/runs/corners-final-fast_hot``.
The NTF zero of ``network_gain`` (extracted core, ``/work/runs/corners-network-tt``, ``-slow_cold`` and
``-fast_hot``) stands beside the zero fitted on the whole circuit.

=============================================== ============= ============= ============= =================
Figure                                          tt            slow_cold     fast_hot      Limit
=============================================== ============= ============= ============= =================
Largest code error after the sine fit (LSB)     0.815         1.142         0.548         2 (main_corners)
Counted inputs (V)                              -0.802 to     -0.802 to     -0.802 to
                                                +0.802        +0.802        +0.802
Sampling delay behind the stimulus (ns)         1.495         1.429         1.839
Fitted gain (LSB per V)                         669.16        663.14        675.28
Fitted offset (LSB)                             -0.063        0.000         -0.281
Full scale (Vpp)                                1.6252        1.6399        1.6104        1.8 (full_scale)
Crest margin of the -1 dBFS tone (LSB)          6.862         11.752        1.734
Largest counted code (LSB, of 543.75)           537.44        532.25        542.56
Wrong decisions of 132, largest distance (mV)   0, 0          0, 0          0, 0          2 (decision_window)
Residue of the kicked conversion (mV)           58.20         52.37         65.08
NTF zero on the pieces, with its standard error 0.688 ± 0.009 0.750 ± 0.012 0.683 ± 0.012
Residue share b on the pieces                   0.164         0.120         0.160
NTF zero a of ``network_gain``                  0.680         0.717         0.671
Residue share b of ``network_gain``             0.158         0.155         0.169
Transient CPU time (s)                          1577          1549          1470
=============================================== ============= ============= ============= =================

Every corner meets ``main_corners`` over the whole range. The transient of one run costs 25 to 26
CPU-minutes by ngspice's own count.

Code error at slow_cold
-----------------------

The code error at slow_cold comes from the search, not from the sampling. The top plates, read 10 ns after
the sampling instant and before the first strobe, lie within 0.10 LSB of a fitted sine at slow_cold (0.007 LSB
at tt and 0.021 LSB at fast_hot), while the codes miss theirs by up to 1.14 LSB.

The gates lag the top plates through the search. Each step of the largest weights moves a top plate by up to
190 mV, so that one top plate crosses mid-rail in the first decisions whatever the input, and there the stack's
transmission gates at ss, 1.08 V and -40 C hardly conduct (about 116 kohm for one gate with its top plate at
0.55 V). The table gives the gate voltage just before each strobe less what it would be with the stack
settled, k_r (r + G v) with v read on the pieces, in LSB, for conversions 4 (0 V) and 6 (0.802 V). From
decision 2 on, the values at tt stay within 0.6 LSB of a constant, which bounds the error of that estimate.

=============== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
Decision        1     2     3     4     5     6     7     8     9     10    11
=============== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
slow_cold 0 V   -0.71 -64.0 22.33 25.79 8.03  3.30  2.15  -0.59 -0.41 -0.31 -0.29
slow_cold 0.8 V -0.08 2.40  28.46 27.50 15.99 5.45  1.45  0.94  -0.39 0.21  -0.09
tt 0 V          -0.45 -1.43 -0.92 -0.71 -0.59 -0.46 -0.53 -0.49 -0.48 -0.47 -0.47
tt 0.8 V        -1.30 -0.82 -0.52 -0.31 -0.20 -0.08 -0.01 0.02  0.04  0.03  0.02
=============== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

Decision 5, the redundant weight, takes back the lag of decisions 1 to 4, which reaches 64 LSB in decision 2
while the residue there is still large. In decisions 6 and 7 the lag is still 2 to 5 LSB, and up to 1.3 LSB in
decision 8 (conversion 10), with no redundancy left, so a decision whose true input lies within the lag goes
the wrong way and the conversion ends up to that far off. No decision disagrees with the gates it saw, so
``wrong_decision_max_mv`` stays at zero. The same lag, with the top plates at a 0.50 V common mode, is what
leaves 25 LSB in ``linearity`` (document Input common mode at slow_cold).

The former bench counted conversions 4 to 11 of a 62.5 kHz tone with zero phase and gave 1.70 LSB at
slow_cold against 0.74 LSB at tt (last CI run). It was not rerun. Its inputs of 0.57 to 0.80 V sent a top
plate through mid-rail in the first decisions, as every input does here, and its gain and offset fit against
the stimulus at the sampling instant read the sampling delay as code error. Its tone was four times slower
than this one, so the delay weighed about a quarter as much (a plain fit on the runs above gives 1.74 LSB at
tt and 1.83 LSB at slow_cold), and the difference between its corners is the lag.

The error stays within the 2 LSB of ``main_corners`` at slow_cold with 0.86 LSB to spare. It is not a margin
of the design, because it comes from the same stack switches as the static bump of ``linearity`` and goes
with their repair (wider switches, or a gate drive that conducts over the whole swing).

Full scale
----------

With top-plate sampling the input lands 1:1 on the top plates, while the CDAC reaches only
C_T / (C_T + C_P) of the reference range, so the fitted gain maps 1.610 to 1.640 Vpp onto the code range
against the 1.8 Vpp of the specification. The row ``full_scale`` misses at every corner and stands on the
pending list. The -1 dBFS crest lands 1.73 LSB from the end code at fast_hot, where the fitted offset is
-0.28 LSB, and the counted crests reach 542.56 LSB. A comparator offset moves the first conversions after
reset by all of itself and the steady-state code by about a third, so at fast_hot a -1 dBFS tone clips in its
first conversions once the offset referred to the top plates exceeds about 2.6 mV (1.73 LSB), and in steady
state once it exceeds about 8 mV.

NTF zero
--------

The zero is fitted as v[n] = a v[n-1] + b r[n] + c over the 12 conversions, with the pieces' voltage held
before the first conversion as the start. r is the differential top-plate voltage 1 ns before the valid
strobe, after the last step and before the stack opens. v is the mean of the four pieces, read 8 ns after
integrate opens at rise 15, when they float. The constant c takes up a fixed charge injected at each
integration, and the standard error of a comes from the fit's residuals.

Two choices make the fit usable. Without the kick the residue is the quantization error alone, the pieces hold
about 100 uV, and an unmodelled term of about 20 uV rms in the whole circuit left the fit with a = 0.002 ±
0.118 at tt (11 conversions, no kick, ``/work/runs/corners-adc-tt-nokick``). The kick leaves 52 to 65 mV, the
first two equations then carry the fit, and its standard error falls to 0.009 to 0.012. The pieces are read
rather than the top plates, because at slow_cold the integration has not settled when integrate opens (the top
plates still move by about 10 % in the last 2 ns), so the top plates do not show what the pieces hold. Read on
the top plates, the same slow_cold record gave a = 0.129 ± 0.028 with b = 0.370
(``/work/runs/corners-adc-slow_cold-toponly``).

The fitted zero agrees with ``network_gain`` within 0.008 at tt and 0.013 at fast_hot. At slow_cold the loop
runs with a = 0.750 and b = 0.120 against the 0.717 and 0.155 of ``network_gain``, whose integrate phases last
30 and 40 ns, because the integrate switches do not share the residue fully within the 15.6 ns of the integrate
phase. The loop's pole a - b G is then about 0.27 at slow_cold against 0.10 from ``network_gain``, so the
shaping there is weaker than the block benches show. The model's loop at slow_cold should take its zero and
its pole from this fit, not from ``network_gain``.

The bench runs ``network_gain``'s deck beside the whole circuit at the same corner, because benches share no
results, and prints the model's zero from that run (``ntf_zero_model``, the network's a, which is the zero of
``coastshaper.model``) and its distance from the fitted zero (``ntf_zero_diff``). At tt that gave 0.680 against
the fitted 0.688, a difference of 0.008 (``signoff sim`` of ``adc_corners`` at tt, extracted core). From the
figures above, slow_cold is the widest at about 0.033, inside the 0.05 of the specification.

The fit's tests run a closed loop with a = 0.680, b = 0.158 and G = 3.957. With 2 uV injected at each
integration the fit returns a exactly. With the kick and 5 uV rms of reading noise it holds a within 0.02 at
every seed. Without the kick, over 12 conversions, its standard error exceeds 0.02 and covers its error.
