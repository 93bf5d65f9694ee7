Cost of a whole-circuit conversion
==================================

A whole-circuit run is one ngspice process on one thread. Its time goes into the Newton iterations of each
timepoint, about half of it in the PSP model of the transistors, so its cost follows its timepoints.
The deck forces timepoints through each decision window with the source ``vbrk`` in
``benches/adc_common.spice``, because the step control otherwise steps over the latch's regeneration. After
each corner of ``vbrk``, ngspice restarts the step at a tenth of the distance to the next corner and doubles
it from there, so every corner costs several timepoints whatever the circuit does.

The comparator is strobed at rises 3 to 13 of each frame, and the first frame after reset starts at clock 7
(218.75 ns). ``vbrk`` has corners 100 ps apart from 0.3 to 4.3 ns after those eleven rises only, repeated
every 500 ns from 218.75 ns. The span is sized to the slowest decision. At slow_cold the strobe comes 0.55 ns
after its clock rise, and the slowest decision whose output moved in ``typical-cost-lin-sc-before`` (0.05 mV
on the gates, the first decision of the mid-scale level) came 3.26 ns after its strobe, 3.81 ns after the
rise. ``adc_typical``, ``adc_corners`` and ``linearity`` fail if any strobe of a run lacks corners at most
100 ps apart from the strobe to 3.4 ns after it (``coastshaper/windows.py``).

Before this change ``vbrk`` had corners 100 ps apart from 0.3 to 4.3 ns after every clock rise, so 5 of the
16 windows of a frame forced timepoints where no decision is taken, and so did the 7 clocks of reset.

Corners 200 ps apart were tried first and are the "strobe rises, 200 ps" rows below. They gave the same codes
and decisions at tt and slow_cold, but in the clean-clone CI run that followed they left wrong decisions
1.016 mV (``adc_corners``) and 0.650 mV (``linearity``) from the fitted threshold at fast_hot, where the latch
regenerates fastest and the same benches with corners 100 ps apart had none. With corners 100 ps apart after
the strobe rises only, ``adc_corners`` at fast_hot gave 0.548 LSB, no wrong decision and the same crest and
zero as before, ``linearity`` at fast_hot 0.081 LSB with no wrong decision, and ``adc_corners`` at tt the same
figures as before at 1260 CPU-seconds for 12.5 frames, about 101 CPU-seconds a frame on a loaded machine
(``signoff sim`` runs ``v100-adc-fast_hot``, ``v100-lin-fast_hot`` and ``v100-adc-tt``).

Measuring the cost
------------------

Every figure below is on the extracted core (Magic, capacitance only) with the other blocks from their
schematics. CPU time is that of the ngspice process alone, from its rusage, as ``coastshaper/runs.py``
prints it for a command bench and ``scripts/ngspice_cpu.py`` for a deck. The machine was shared with other
runs, which makes each CPU-second longer than on an idle machine: the same first conversion took 106 to 130
CPU-seconds in earlier runs. Compare rows with each other, not with figures from another machine.

``linearity`` converts nine DC levels once each from reset, in runs of 0.72 us (reset and one conversion,
23 clocks). Each row below is one run of ``signoff sim signoff/coast_shaper.toml linearity --corner CORNER``
into the named run folder.

========= ==================== ========================== ============== ============ ==========
Corner    Forcing              Run                        CPU a run (s)  Timepoints   Iterations
========= ==================== ========================== ============== ============ ==========
tt        every rise, 100 ps   typical-cost-lin-tt-before 153.0 to 160.4 6190 to 6208 18117
tt        strobe rises, 200 ps typical-cost-lin-tt-c200   94.2 to 102.7  3195 to 3215 11872
slow_cold every rise, 100 ps   typical-cost-lin-sc-before 143.6 to 155.1 6101 to 6113 18319
slow_cold strobe rises, 200 ps typical-cost-lin-sc-c200   89.4 to 95.6   3050 to 3086 11331
========= ==================== ========================== ============== ============ ==========

Iterations are the mean of the nine runs. The nine runs of a corner together fell from 1412 to 884
CPU-seconds at tt and from 1341 to 833 at slow_cold, 37 to 38 % less. The timepoints halved, but each
timepoint now takes 3.7 iterations against 2.9, because the longer steps between corners need more.

``adc_corners`` converts a -1 dBFS tone at fs/32 for 6.8 us, which is 13.6 frames and 13 conversions. Its
cost for each frame is the cost of a conversion in a long record, reset included.

========= ==================== ========================== ======= ========== ========== ===============
Corner    Forcing              Run                        CPU (s) Timepoints Iterations CPU a frame (s)
========= ==================== ========================== ======= ========== ========== ===============
tt        every rise, 100 ps   typical-cost-adc-tt-before 1572.9  59402      180324     115.7
tt        strobe rises, 200 ps typical-cost-adc-tt-c200   1066.6  34882      128389     78.4
slow_cold every rise, 100 ps   typical-cost-adc-sc-before 1574.9  58176      183162     115.8
slow_cold strobe rises, 200 ps typical-cost-adc-sc-c200   1026.0  33315      124352     75.4
========= ==================== ========================== ======= ========== ========== ===============

With corners 200 ps apart a conversion in a long record cost about 78 CPU-seconds at tt on this shared
machine, against 116 before, and 75 against 116 at slow_cold. With the corners 100 ps apart that the deck
keeps, a frame costs about 101 CPU-seconds, so the earlier estimate of 85 CPU-seconds a conversion, made on a
less loaded machine, scales to about 74, and the cost is not yet at 50.

Figures before and after, corners 200 ps apart
------------------------------------------------

Every code and every decision of the nine levels stayed as it was. The residue left on the top plates after
the last decision moved by at most 1 uV (0.0007 LSB).

========= =============== ================== ================= =========================
Level (V) Code at tt      Residue at tt (mV) Code at slow_cold Residue at slow_cold (mV)
========= =============== ================== ================= =========================
-0.7900   -16942 / -16942 1.406 / 1.406      -16776 / -16776   -0.299 / -0.298
-0.5925   -12680 / -12680 -0.172 / -0.172    -12590 / -12590   0.246 / 0.246
-0.3950   -8456 / -8456   0.030 / 0.030      -8402 / -8402     0.631 / 0.631
-0.1975   -4232 / -4232   0.186 / 0.186      -4178 / -4178     -0.241 / -0.242
+0.0000   -8 / -8         0.402 / 0.402      8 / 8             -0.487 / -0.487
+0.1975   4216 / 4216     0.560 / 0.560      4178 / 4178       0.220 / 0.221
+0.3950   8440 / 8440     0.758 / 0.759      8402 / 8402       -0.600 / -0.600
+0.5925   12680 / 12680   0.183 / 0.183      12590 / 12590     -0.219 / -0.219
+0.7900   16904 / 16904   0.349 / 0.350      16776 / 16776     0.323 / 0.322
========= =============== ================== ================= =========================

Each cell gives the value before and after the change. Codes are in LSB/32.

========================= ========= ======== ================ ===============
Figure of ``linearity``   tt before tt after slow_cold before slow_cold after
========================= ========= ======== ================ ===============
``inl_max_lsb``           0.0143    0.0143   0.3776           0.3772
``wrong_decision_max_mv`` 0.072     0.074    0.000            0.000
``wrong_decisions``       1         1        0                0
``decision_offset_mv``    0.445     0.437    0.230            0.217
========================= ========= ======== ================ ===============

The gate voltage that the decision check reads 50 ps before each strobe differs by up to 25 uV at tt and
81 uV at slow_cold, which moves the fitted threshold by up to 13 uV. Where both runs have a timepoint the
gate waveforms agree within 3 uV. The difference comes from interpolating between timepoints that now
fall elsewhere, just as the strobe's kick starts to move the gates, and stays far inside the 2 mV of
``decision_window``.

``adc_corners`` gave the same 13 codes and the same 143 decisions before and after, at tt and at
slow_cold. The residue after each conversion moved by at most 1.0 uV at tt and 2.6 uV at slow_cold.

========================= ========= ======== ================ ===============
Figure of ``adc_corners`` tt before tt after slow_cold before slow_cold after
========================= ========= ======== ================ ===============
``error_max_lsb``         0.7367    0.7367   1.6956           1.6956
``peak_code_lsb``         535.75    535.75   530.56           530.56
``strobes``               143       143      143              143
``wrong_decision_max_mv`` 0.000     0.000    0.000            0.000
``decision_offset_mv``    0.286     0.272    0.331            0.309
``ntf_zero``              0.9319    0.9000   -0.0217          -0.0216
``ntf_b``                 0.1579    0.1552   0.2659           0.2662
========================= ========= ======== ================ ===============

``ntf_zero`` moved by 0.03 at tt although every code and decision stayed. The integrated voltage that its
fit reads after each conversion moved by up to 2.8 uV, and a fit of v[n] = a v[n-1] + b r[n] over eight
conversions whose residues stay within 1.2 mV turns that into 0.03 of a. The same fit gives -0.02 at
slow_cold, where ``network_gain`` gives 0.717, so it cannot judge a change of the forcing.

Where the time goes
-------------------

In the runs with the new ``vbrk``, a clock with a strobe window takes about 192 timepoints and a quiet clock
about 65. Of those 65, about 28 come from the deck's 1 ns print step, which caps every step between windows,
and about 13 follow each clock edge. The clocks that sample and integrate take about 100. A frame of 16
clocks therefore takes about 2,600 timepoints, and the eleven windows take 1,400 of them beyond what the same
clocks would take without a window (``typical-cost-lin-tt-c200``, first conversion at -0.79 V).

A maximum step of 4 ns in place of the 1 ns print step cut the timepoints of the first conversion at tt by
10 % and its iterations by 6 %, with the same codes. Its CPU time (102 CPU-seconds at -0.79 V and at 0 V,
run ``typical-tmax-4n``) stayed within the spread of the shared machine, so the deck keeps its 1 ns.
