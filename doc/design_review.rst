Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and were given only the
specification and the plan. A second review of the plan, also by reading, followed. Each finding below is a
failing case that was shown by hand calculation or on the plan's loop equations, the fix that was made in the
plan or in the design, and the test or run that covers it now. Where nothing covers a finding yet, the table
says so and gives the reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Decision 11 had no capacitor, so the integrated residue spanned 1 LSB while the output carried 0.5 LSB.
       An unshaped 0.4 d11[n-1] term of about 170 uV stood in band.
     - high
     - Decision 11 moves one termination c0 (P side for +1, N side for -1) before integration, a 0.5 LSB step.
       On the drawn core the minimum cmim with its fringe makes it 0.59 LSB, which the decoder uses.
     - ``network_gain`` prints ``d11_step_lsb`` (0.5 at tt); ``weights`` prints ``error_d11_lsb``;
       ``adc_typical``; ``tests/test_model.py`` gives 27.6 uV of in-band quantization noise with the step and
       167.7 uV without it on the plan's loop.
   * - R2
     - A parasitic C_X on a middle stack node raises the loop gain to 4 + 2 C_X / C_I, so the gain row
       (at most 4.0) failed by construction.
     - high
     - A bypass capacitor of one unit from each top plate to its gate holds G near 3.8. G is the gate response
       to v over the gate response to r. No Metal5 plate sits on a middle stack node (the pieces' plus plates
       face the middle nodes).
     - ``network_gain`` prints ``gain``, ``gate_resp_v`` and ``gate_resp_r`` at every corner;
       ``tests/test_model.py`` gives 4 + 2 C_X / C_I for a known C_X and 4 C_S / (C_S + C_B) for a known C_B.
   * - R3
     - Alternating the forced sign measured the weight at fs/2, where the NTF is 1.8.
     - high
     - Each sign is forced for a whole block after two settling conversions.
     - ``tests/test_search.py`` recovers +2.3 LSB on w256 and -1.7 LSB on w32, and the reverse, within
       0.05 LSB on the noiseless loop, where alternate signs leave 0.2 LSB or more. The ``model`` bench runs
       the search at the 10 seeds of ``cal_error``.
   * - R4
     - Search errors built up toward w256, and LSB/8 words were too coarse.
     - high
     - Full-resolution sums, LSB/32 words (9 bits) whose rounding is carried into the next weight's sum, and
       the longest block for w32.
     - ``tests/test_search.py`` (a scale error of the LSB array reads as zero, ties round upward, words held
       at ±255, the carried fraction); the logic bench's planted fault ``search_word_truncated`` (a truncated
       word) fails ``logic_bench``.
   * - R5
     - One redundant 16 could not balance the 4 LSB weight window plus a 3-sigma offset.
     - medium
     - The redundant weight is 32 (weights sum to 543.5).
     - ``cdac`` carries the redundant 32. ``tests/test_search.py`` calibrates the weights at ±4 LSB in both
       orders with a ±10 LSB offset, and the logic bench's cases ``limits_*``, ``offset_*`` and ``clipped_*``
       check the RTL, a clipped block included.
   * - R6
     - The integration pieces were never cleared before the search.
     - medium
     - Integrate and equalize switches closed while RST_N is low (and through the first search conversion).
     - The logic testbench checks both switches closed during reset and the clearing conversion;
       ``tests/test_search.py`` and ``tests/test_model.py`` preset ±24 and ±100 LSB on the pieces. The
       charged-piece whole-circuit run is not built.
   * - R7
     - Every whole-circuit run began with a search, 131 CPU-minutes of runs.
     - medium
     - CAL_EN, sampled at reset, skips the search.
     - The logic bench runs cases with CAL_EN high and low, and the reset test both ways. ``adc_typical``
       fails unless its first conversion follows reset directly. The CPU time of each bench is printed in CI.
   * - R8
     - A 1.8 V / 1056 LSB made the weight rows fail from C_P alone.
     - high
     - Weights are measured in a unit of the array, so C_T / (C_T + C_P) is a gain. The unit is now the
       redundant 32's charge over 32 (case S3 below).
     - ``weights`` at every run; ``tests/test_weights_bench.py`` runs it on an array with 5 % added top-plate
       capacitance and on one with w128 and w64 swapped.
   * - R9
     - Phase changes that shared a clock edge could overlap by 50 ps and dump charge into v.
     - medium
     - An edge-level sequence in which each switch opens before the next closes; the integration network
       holds the gate reset off until the integrate drive is low.
     - The logic bench checks the edge order on the RTL; ``adc_corners`` at every corner.
   * - R10
     - The gate reset overlapped the return to neutral and ate input range.
     - medium
     - The gate reset opens on the falling edge of clock 15 before the bottom plates return.
     - ``adc_corners`` prints ``peak_code_lsb`` and ``full_scale_codes``. The model case comes with the model.
   * - R11
     - The first strobe shared the sampling edge, so kickback reached the source.
     - medium
     - Tracking ends on the falling edge of clock 2.
     - The logic bench checks the track window. The fast_hot run of the input switch is in
       ``bootstrap_startup``; the slow full-scale ramp is not run yet.
   * - R12
     - The PMOS pair had no overdrive at slow_cold.
     - medium
     - Gate capacitance allowed to 60 fF, pair sized over 0.40 to 0.50 V common mode.
     - ``comparator_delay`` at every corner, printing each common mode.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In reset and in each search tracking phase the top plates are only tied to each other, so 1 nA of
       leakage moves their common mode 0.4 V in 1 ms at 105 C, out of the comparator's range or below VSS.
     - high
     - Each search tracking phase grounds both top plates with all bottom plates at VSS, releases them, then
       sets neutral (about 0.44 V). In conversions the common mode is set again by tracking at every rise 0.
     - Not built: the drawn core has no bottom-plate state with both halves at VSS nor top-plate switches
       to ground, so the search only equalizes the top plates (document Start-up search, Limitation).
   * - S2
     - Stacking charges C_B and the comparator gate from the pieces, and that charge is lost when the stack
       opens, so a falls from 0.80 to about 0.70.
     - medium
     - ``network_gain`` measures a over a full stack, open and integrate cycle: 0.730 at tt with the real
       comparator gate. Restoring 0.78 needs pieces of about 48 units instead of the specification's four times
       the CDAC. The loss goes into the model's loop equations when the model is built.
     - Project row ``ntf_zero_window`` (0.78 to 0.82), open on the pending list.
   * - S3
     - The search measures each weight in units where the redundant 32 is exactly 32, while the weights were
       defined against the LSB array over 63. A 1 % error of the small cmims alone would show as 0.61 LSB of
       calibration error on w256.
     - high
     - One LSB is the redundant 32's charge divided by 32, in ``weights`` now and in the search and the model's
       true values when they are built. The 0.15 LSB limit stays.
     - ``weights`` and ``tests/test_weights_bench.py``.

Review of the first cut
-----------------------

The first cut on transistors was reviewed by reading its netlists, benches and pending list and by rerunning
its whole-circuit deck (Review of the first cut, sections F1 to F7).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At reltol 1e-3 ngspice stepped over the latch's regeneration, so the simulated comparator held or
       flipped about one small decision in four, which was read as a comparator fault.
     - high
     - Every whole-circuit deck forces timepoints 100 ps apart from 0.3 to 4.3 ns after each clock rise and
       uses KLU. The comparator is kept.
     - Project rows ``decision_window`` (``adc_corners`` at every corner) and ``decision_window_typical``
       (``adc_typical``), at most 2 mV from the fitted threshold; the threshold fit's tests in
       ``tests/test_measure.py``.
   * - F2
     - With the decisions resolved, 132 conversions in one process take over 90 CPU-minutes, more than CI can
       hold next to the other benches.
     - high
     - ``adc_typical`` runs eight segments side by side, each from reset with eight lead-in conversions and the
       tone's phase continued, and stitches the 128 kept codes.
     - ``adc_typical`` in CI; ``make continuous`` runs the same tone as one record, outside CI. The model test
       of stitched against continuous codes comes with the model, which is not built.
   * - F3
     - ``comparator_delay`` drives the gates through 1 kohm and 0.6 pF, ten times stiffer than the stack, so the
       strobe's kick on the real gates is not seen.
     - medium
     - ``comparator_delay`` drives each input through a copy of its stack path (the CDAC side's capacitance
       behind 200 ohm, the three stack switches, two pieces, C_B and the gate reset) and prints the kick in the
       first 100 ps after the strobe. On that path the strobe's common-mode kick left the PMOS pair without
       overdrive at slow_cold, so 11 fF from the clock inverter's output to each gate now takes the charge back.
     - ``comparator_delay`` at every corner and common mode prints ``t_decide_ns`` and ``kick_uv``; project row
       ``comparator_offset`` (10 mismatch samples through the same path); the whole-circuit rows of F1.
   * - F4
     - 1 Gohm from every node to ground moved the gates by 14 mV and cut SNDR by 11 dB, and still did not stop
       the long run from ending in the input switch's isolation diode.
     - high
     - The shunt is removed. With F1's timepoints no whole-circuit run has stopped.
     - Every whole-circuit bench fails on a run that does not reach its end time.
   * - F5
     - The input switch leaks 9.4 nA at fast_hot against the plan's 1 nA, yet the first conversions there stay
       within 0.08 LSB.
     - low
     - The hold error is judged on the whole circuit at every corner.
     - Project row ``static_linearity`` (``linearity``) at every corner; ``bootstrap_startup`` prints
       ``leak_na`` and ``vpair_max_v``.
   * - F6
     - The NTF zero is 0.73, not 0.8, because stacking charges C_B and the gate and the gate reset discards it.
     - low
     - The pieces stay at four times the CDAC, as the specification sets, and the model is to carry the loss.
     - The locked ``ntf_agreement`` row, which needs the model. Until then ``network_gain`` prints ``a`` and
       ``adc_corners`` prints the fitted ``ntf_zero``. The project row ``ntf_zero_window`` (0.78 to 0.82) is
       kept and stays on the pending list, because a smaller or no C_B raised a only to 0.749 and 0.769 while
       G reached 3.97 and 4.08 (Design failures, section Capacitor core).
   * - F7
     - The input switch pulls its bulk and boost plate down before its gate, so its turn-off depends on the
       input. First conversions after reset bend by 0.23 LSB and the third harmonic holds SNDR at 65.7 dB.
     - high
     - At the sampling edge a kick on the pass gate turns the pass PMOS off and an NMOS clamps the gate to the
       bulk while the bulk is still at the input. The cascoded pull-down follows, and the bottom plate and bulk
       are reset 4 ns later. A cascode under the pass-gate pull-down keeps every device within 1.32 V but for the
       clock-edge overshoot at fast_hot.
     - Project row ``static_linearity`` at every corner; ``adc_typical`` prints ``hd3_dbc`` beside ``sndr_db``.

Review of the corners work
--------------------------

The design with its drawn core was reviewed by reading its netlists, benches, configuration, pending list and
design failures, by rerunning ``network_gain`` on the extracted core at four corners, by DC sweeps of one stack
transmission gate at ss, 1.08 V and -40 C, by a closed-loop study of the NTF-zero fit, by an ideal loop of 128
conversions at three tone phases and by ``make`` in a fresh clone (Review of the corners work and the drawn
core, sections D1 to D13). The circuit repairs of D2, D3, D7, D9 and D10 are not built, because every row of the
specification is built first and each repair is then chosen by the model's SNDR at its worst corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``make`` in a fresh clone stopped on the missing layout of ``cap_core``, and the main job printed nothing
       for about 40 minutes.
     - high
     - Every target that simulates ``cap_core`` (``main``, ``continuous``, ``mismatch``, ``crossed``,
       ``commonmode``) builds the layout first. ``make`` follows the main job's log, so each segment is
       reported with its conversions and CPU time as it ends.
     - ``make`` in a fresh clone with an empty HOME.
   * - D2
     - At slow_cold one stack transmission gate measures 116 kohm at 0.55 V, the gates lag the top plates by
       about 20 ns, and the first conversions bend by 0.28 to 0.44 LSB in a bump about 95 mV wide near
       ±0.21 V, which a loop model puts at 72 to 74 dB.
     - high
     - Now: the ``sampling`` bench reads the settled sampled value at 25 or more levels, dense where the bump
       sits and 5 mV apart around the largest error, for the model. Not built: a stack switch that conducts over
       the whole swing at slow_cold (a clamped gate boost, or wider switches with a larger C_B), which is
       chosen by the model's SNDR once the specification is built.
     - ``sampling`` at every corner: 0.015, 0.300 and 0.025 LSB at tt, slow_cold and fast_hot (``signoff sim``,
       extracted core), held by the project row ``sampled_value`` and listed at slow_cold with
       ``static_linearity``.
   * - D3
     - The full scale is about 1.62 to 1.65 Vpp against the specification's 1.8 Vpp, because the input lands
       1:1 on the top plates while the CDAC reaches C_T / (C_T + C_P) of it, and no row said so.
     - high
     - Now: ``adc_corners`` prints ``full_scale_vpp`` and ``crest_margin_lsb`` at every corner, and the model
       is to carry the full scale and a 3-sigma offset with the sign that clips first. Not built: part of the
       array sampling the input on its bottom plates, or a smaller C_P.
     - Project row ``full_scale`` (at least 1.8 Vpp), on the pending list with its figures.
   * - D4
     - ``adc_corners`` counted conversions of the tone from 45 to 124 degrees only, inputs of 0.57 to 0.80 V.
     - high
     - The counted conversions spread over both signs, mid-scale and both crests, and the sampled inputs are
       printed.
     - ``main_corners`` at every corner: 0.815, 1.142 and 0.548 LSB after a sine fit over inputs of -0.802 to
       +0.802 V (``signoff sim``, extracted core). At slow_cold the gates lag the top plates by 2 to 5 LSB in
       decisions 6 and 7 and 1.3 LSB in decision 8, past the redundancy (document Whole-circuit corners).
   * - D5
     - The NTF-zero fit had seven equations and no constant term, so 2 uV of injection per integration moved a
       from 0.680 to 0.707 and 5 uV rms of reading error spread it by 0.061.
     - high
     - The fit has a constant term, runs over a record that excites the loop, and prints its standard error.
     - ``adc_corners`` prints ``ntf_zero`` and ``ntf_zero_stderr`` at every corner (0.688 ± 0.009, 0.750 ±
       0.012 and 0.683 ± 0.012 against ``network_gain``'s 0.680, 0.717 and 0.671); a closed-loop test with
       planted injection and reading noise holds a within 0.02. ``ntf_agreement`` needs the model.
   * - D6
     - The stitched 128-conversion record had never been compared with a continuous one on the extracted core,
       and its third harmonic is 7 to 16 dB above an ideal loop's.
     - medium
     - ``adc_typical`` compares each segment's lead-in codes with the kept codes of the segment before at the
       same tone phase. ``make continuous`` ran once on the extracted core.
     - ``adc_typical`` prints ``stitch_mismatches`` (14 of 56 pairs in CI); the phase continuation's unit test
       in ``tests/test_stitch.py``; the continuous run (78.00 dB, third harmonic -78.56 dBc, document Typical
       record). The harmonic arises after sampling: the pieces take a charge cubic in the sampled input while
       the stack tracks it, -0.22 LSB at the crest, which the loop passes to the code unshaped (Design
       failures, section Sampled value). Its repair is the stack switch's and is not built.
   * - D7
     - The bound of ``comparator_offset`` used the schematic's gate response and LSB (15.27 mV), while on the
       extracted core 10 LSB at the gates is 12.9 mV, which about 7 % of parts exceed.
     - medium
     - Now: the bound is 10 x 1.512 mV x 0.8516 = 12.87 mV from ``weights`` and ``network_gain`` on the
       extracted core at tt. Not built: an offset trim or a larger pair, so that 3 sigma (21 mV today) stays
       inside the redundancy.
     - Project row ``comparator_offset`` at 10 samples.
   * - D8
     - A deck's wall time was booked as its CPU time, and a 2-core machine could not run CI within its limit.
     - medium
     - Every run's CPU time is the ngspice process's own, from its rusage for a command bench and from
       ``/proc`` through ``scripts/ngspice_cpu.py`` for a deck, because ngspice's own timers give wall time.
     - The bench-time report in CI, which fails on a run without its CPU time.
   * - D9
     - The kit buffer on TRACK overshoots to 1.338 to 1.355 V and takes the input switch to 1.348 V at fast_hot
       and up to 1.361 V at the crossed 1.32 V corners.
     - low
     - Not built: a TRACK driver inside the rail, then ``linearity`` at fast_hot.
     - ``bootstrap_startup``; ``input_switch_stress`` on the pending list with three attempts.
   * - D10
     - At slow_cold and a 0.50 V common mode the stack gates lag through the decisions, and the first
       conversions at ±0.30 V end 25 LSB off while code plus residue stays within 0.37 LSB.
     - high
     - Now: ``linearity`` prints ``residue_max_lsb``, and ``make commonmode`` runs it at slow_cold at 0.40 and
       0.50 V. Not built: the stack switch repair of D2, which must also settle the gates at 0.50 V.
     - Project row ``residue`` (at most 1 LSB) at every corner; the common-mode runs (document Common mode at
       slow_cold); the 0.50 V failure on the pending list.
   * - D11
     - The error after 78 ns of tracking goes as exp(-78 ns / tau), so a coarse grid can catch only part of
       a narrow bump.
     - medium
     - ``sampling`` adds levels around its largest error until they are 5 mV apart there.
     - ``sampling`` prints the spacing beside ``static_error_max_lsb``.
   * - D12
     - The model's 13 runs with a sampling sweep in each would cost 166 to 251 CPU-minutes, and the
       whole-circuit benches 393.
     - medium
     - Timepoints are forced after the eleven strobe rises only, with corners 100 ps apart, which cut a frame
       of ``adc_corners`` at tt from about 116 to 101 CPU-seconds on a loaded machine, so 50 is not reached.
       Corners 200 ps apart cost 78 but left wrong decisions at fast_hot. The model's seed runs are to simulate
       only what mismatch changes.
     - The model's inputs stand under the pending row ``model``; the conversion cost before and after the cut
       (document Conversion cost).
   * - D13
     - With p = 0.055 the in-band shaped quantization noise is about 38 uV, not the plan's 20 uV, so the total
       is about 57 uV and 0.1 LSB of static error leaves SNDR near 73 dB.
     - medium
     - The budget is corrected, and the static-error goal of the 78 dB stretch is 0.04 LSB.
     - The model's quantization-noise test, which comes with the model.
