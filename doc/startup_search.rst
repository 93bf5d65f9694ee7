Start-up search
===============

The start-up search measures the weights 32, 64, 128 and 256 against the LSB array after a reset with CAL_EN
high, and stores each as a 9-bit correction word in LSB/32 that the decoder adds to its nominal weight. It is
``rtl/startup_search.sv``, instantiated in ``sar_control`` as ``search``, and ``coastshaper/search.py`` runs
the same search bit for bit on any loop object, so that the model and the logic bench share one definition.

For each weight the higher decisions stay neutral and the weight's own decision is forced to +1 for a block of
conversions and then to -1 for a block. The lower decisions convert what is left on the top plates while the
shaping loop keeps running. The input switches stay open and the top plates are equalized while tracking, so
every search conversion samples a differential zero plus a known dither, and its lower code converges on minus
the forced weight. Each block starts with two settling conversions whose codes are not counted. The weights are
measured in the order w32, w64, w128, w256, and every code is decoded with the words already stored, so w64 is
measured against the corrected w32 and so on.

The decoder in ``sar_control`` adds each decision's weight to the code at the falling edge that captures it,
so the four words cost one adder rather than a wider sum at clock 14.

Running order
-------------

The search starts at the release of RST_N and ends with CAL_DONE. Clocks are counted as rising edges after
RST_N rises.

=========================== ============ =================== ======
Phase                       Conversions  Forced decision     Clocks
=========================== ============ =================== ======
Reset synchronizer and tail                                  4
Clearing conversion         1            4 (w32) at +1       16
w32, +1 then -1             2 x (2 + 64) 4                   2112
w64, +1 then -1             2 x (2 + 16) 3                   576
w128, +1 then -1            2 x (2 + 16) 2                   576
w256, +1 then -1            2 x (2 + 16) 1                   576
Total                       241                              3860
=========================== ============ =================== ======

CAL_DONE rises at the 3860th rising edge, which also starts the first normal conversion. That is 260 clocks
more than the 3600 that the architecture plan set for the final lengths, and 236 within the 4096 of the
specification.

In every search conversion the controller differs from a normal conversion in four ways:

* TRACK stays low, and EQ closes at rise 0 and opens at fall 2 in its place.
* The neutral and forced decisions get no strobe. The forced decision is applied at the falling edge that
  would capture it (fall 6 for decision 4, fall 3 for decision 1).
* DP and DN of the neutral decisions stay low, so the neutral halves stay where tracking left them.
* Decision 10 is set to the dither sign at fall 0, while EQ is closed, and returned to neutral at fall 3,
  at least half a clock before the first strobe. It is then decided as usual at rise 12. The clearing conversion has no
  dither.

The clearing conversion keeps INTEG and EQ closed from reset through rise 15 of the first conversion, so the
four pieces are shorted whatever they held at reset. The stack stays open and the gate reset is skipped in the
tail before it, because the stack or the gate reset must not close while INTEG is closed. At rise 15 of the
clearing conversion INTEG and EQ open and the gate reset closes, as in every conversion. Its decisions are
captured but not used.

Registers and flags
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Register
     - Bits
     - Content
   * - ``stage``
     - 2
     - tail, clearing, measuring or finished
   * - ``step``
     - 2
     - weight being measured, 0 for w32 to 3 for w256
   * - ``position``
     - 7
     - conversion within the block, 0 and 1 settling
   * - ``force_minus``
     - 1
     - sign of the forced decision, low in the first block
   * - ``total``
     - 22, signed
     - L plus the carried fraction plus the minus block's counted codes minus the plus block's, in LSB/32
   * - ``fraction``
     - 10, signed
     - what the stored words lack, in LSB/32 over 128
   * - ``dither``
     - 7
     - LFSR state, 1 at the start of every block
   * - ``clipped``
     - 1
     - a counted conversion of this weight reached its end code
   * - ``any_error``
     - 1
     - a finished weight was clipped or its word was held at the limit
   * - ``word_w256`` to ``word_w32``
     - 9, signed
     - stored words, ``correction_w256`` to ``correction_w32`` in ``sar_control``

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Output
     - During and after the search
   * - DOUT, DVALID
     - Every search conversion gives its code with a DVALID pulse at clock 14, as a normal conversion does.
       The code holds the forced decision at its nominal weight, nothing for the neutral ones, and the dither
       taken off at decision 10's nominal weight. These codes are not input samples, and CAL_DONE low marks
       them.
   * - CAL_DONE
     - Rises at the end of the search and stays high until the next reset. It stays low after a reset with
       CAL_EN low.
   * - CAL_ERR
     - Rises with CAL_DONE if any weight was clipped or held at the limit, and stays high until the next
       reset. It stays low after a reset with CAL_EN low.

CAL_EN is read at the release of RST_N. Changing it later has no effect until the next reset. With CAL_EN low
every word stays zero and the first conversion after release is a normal one.

Rules
-----

The counted codes of one weight are summed as the minus block's codes minus the plus block's, at full
resolution. Because every code holds the forced decision at its nominal weight, the new weight is the nominal
one plus ``total / 2L``, and that quotient is the word. The block lengths L are 64 for w32 and 16 for w64, w128
and w256 conversions a sign. With L a power of two the division is a shift, and ``total`` starts at L, so the
shift gives the nearest word with ties rounded upward. A sum of 2240 over 64 conversions a sign (17.5 words)
stores 18, and one of -16 over 16 a sign (-0.5) stores 0.

Each stored word differs from its sum by a fraction of a word, and every later weight is measured through the
earlier words, so the fractions would add up toward w256 (four times w32's). The search keeps what the stored
words lack in ``fraction``, in LSB/32 over 128, and starts the next weight's sum at L plus that fraction at the
next weight's scale, rounded down. The word of 18 above leaves -64, so the w64 sum starts at 16 - 16 = 0. A
clipped or held word adds nothing to the fraction.

The dither is a preset of decision 10 (1.17 LSB, nominal 37 in LSB/32) while the top plates are equalized,
which adds plus or minus its weight to the sampled zero. Each output bit of a 7-bit LFSR (x^7 + x^6 + 1,
started at 1) gives two conversions, +1 then -1 for a one and the reverse for a zero, so the dither adds to
zero over every pair. The LFSR restarts with each block and steps after every second conversion, so both
blocks of a weight carry the same sequence and the sequence over a block starts +1, -1, -1, +1, -1, +1. Each
code has the dither taken off at the nominal weight. The error of decision 10's true weight against 37
cancels in the difference of the two blocks, and again over every pair. The dither breaks the loop's limit
cycles, which the comparator noise (0.14 LSB rms at tt) is too small to break, and which left each block with
a bias that more conversions do not average away.

A word beyond ±255 is held at ±255 and raises CAL_ERR. A weight that is more than 8 LSB from nominal is far
outside the ±4 LSB window of the drawn core, so the held word is kept only as a sign of the fault.

A counted conversion reaches its end code when every decision below the forced one has the same sign. The
weight is then stored as zero (the nominal weight) and CAL_ERR rises at the end. The settling conversions are
not tested.

``coastshaper.search.run_search(loop)`` returns a ``SearchResult`` with the words by decision index
(``register_words`` gives them in the order w256, w128, w64, w32), ``cal_err``, ``clocks`` (3860), the sums
with their carried fractions, the fraction after each weight, the clipped and held flags of each weight, and
every conversion's decisions, force, dither and code. It raises ``SearchError`` if the loop returns decisions
that do not keep to the force. The loop's ``convert`` takes the dither as ``preset=(9, sign)``. A model whose
``convert`` does not add its own sampling noise passes it as ``input_noise_lsb``. The ``lengths``, ``dither``
and ``carry`` arguments exist for studies only, because the RTL holds 64, 16, 16 and 16 with both.

The calibration error of a weight is its stored weight minus its true weight in units of the redundant 32's
charge divided by 32 (``search.calibration_error``), so a scale error of the whole LSB array is not counted.

Choice of the rules
-------------------

``scripts/search_study.py`` reruns the search on the loops that the model bench wrote into the run folders of a
``model`` run (``parameters.json``), under the former rule and each step of the present one. It prints the
worst calibration error of each loop at the run's own noise seed, which is the bench's ``cal_error_lsb``, and
with ``--draws N`` the rms and the 95th percentile of that error over N further noise draws of every loop. To
rerun it on the ten-seed run, type::

   python3 scripts/search_study.py build/signoff/model_seeds/spec/model/tt_sample_* --draws 30

The figures below are from the model, on the loops of the ten-seed run
``signoff sim signoff/coast_shaper.toml model --corner tt --samples 10 -j 1 --out build/signoff/model_seeds``
and of the three corner runs
``signoff sim signoff/coast_shaper.toml model --corner X --samples 0 --out build/signoff/model_X``. Each error
is the larger of the two offset signs, and the drawn figures take 30 further noise draws of each seed's loop.

=============================== ======== ====== ========= ======= ========== ===========
Rule                            Lengths  Clocks Ten seeds Corners Drawn, rms Drawn, 95 %
=============================== ======== ====== ========= ======= ========== ===========
Former                          32, 32,  3348   0.318     0.149   0.154      0.272
                                16, 16
Longer w32 block                64, 16,  3860   0.155     0.212   0.133      0.228
                                16, 16
And the carried fraction        64, 16,  3860   0.124     0.180   0.133      0.233
                                16, 16
And the dither (built)          64, 16,  3860   0.155     0.088   0.095      0.166
                                16, 16
=============================== ======== ====== ========= ======= ========== ===========

The chain of words sets the lengths. An error of w32 enters w64 once, w128 twice and w256 four times, so w32
gets the longest block. With the codes' error falling as one over the square root of the block length, the
best split of a fixed count is 4 : 2 : 1 : 1, and 64, 16, 16, 16 spends the 4096 clocks about as well as any
split in powers of two. The carried fraction takes the rounding of the words out of the chain, and the dither
brings the drawn rms down by about 30 % and the corners from 0.180 to 0.088 LSB. The built rule misses the
specification's 0.15 LSB at seed 3 by 0.005 LSB, and in about one draw in ten. None of the rules holds every
weight within 0.15 LSB with margin.

The spread depends on the comparator offset, which moves the lower array's codes by about a third of the
offset, and the model takes the offset at ±3 sigma only. ``--offset-scale`` reruns the study with each loop's
offset scaled. On the ten seeds' loops with 30 draws each, the drawn rms is:

=============================== ====== ====== ====== ======
Offset, of its 3-sigma value    0      0.33   0.67   1
=============================== ====== ====== ====== ======
Former rule                     0.099  0.162  0.146  0.154
Carried fraction, no dither     0.065  0.143  0.128  0.133
Built                           0.108  0.128  0.103  0.095
=============================== ====== ====== ====== ======

At zero offset the dither itself leaves a bias, and the rule without it does better there. The built rule has
the lowest worst case over the offsets.

Limitation
----------

The search does not reset the top plates' common mode. Each search tracking phase should ground both top
plates with every bottom plate at VSS, release them and then set the bottom plates neutral, so that the common
mode starts near 0.44 V whatever leaked during reset. That needs a bottom-plate state with both halves at VSS
and top-plate switches to ground, which the drawn core does not have. Until they are built, the search only
equalizes the top plates with the input switches open, which samples a differential zero but leaves the
common mode where the last reset or conversion put it, and leakage moves it through the search. No
whole-circuit bench runs the search, because they all run with CAL_EN low.

The search holds every weight within the specification's 0.15 LSB at the three corners but not at the ten
seeds (0.155 LSB at seed 3), and its drawn spread leaves no margin (see Choice of the rules). Within 4096
clocks the loop's own quantization error sets a floor near 0.06 LSB rms on w256, so a lower figure needs more
clocks or a loop that passes less of its quantization error at DC.

Verification
------------

``tests/test_search.py`` drives the search on a small loop with the plan's a = 0.8, b = 0.2 and G = 4,
noiseless unless stated. It checks that planted errors of +2.3 LSB on w256 and -1.7 LSB on w32, and the
reverse, are recovered within 0.05 LSB, while forcing the sign in alternate conversions leaves at least
0.2 LSB. It also covers a 5 % scale error of the whole array (every word zero), the weights at ±4 LSB in both
orders with a ±10 LSB comparator offset, a w256 36 LSB high that clips and keeps word zero, pieces charged
to ±24 and ±100 LSB that change no decision after the clearing conversion, the rounding and holding rules,
the carried fraction (seven known sums, and the tie of w32 entering the w64 sum as -16), the dither sequence
and its restart with every block, a dither preset 0.3 LSB off decision 10's weight in either direction that
leaves every weight within 0.05 LSB, and the 3860 clocks.

The logic bench (``logic``) runs ``tests/logic/tb_sar_reset.sv``, with one controller at CAL_EN low and one
at CAL_EN high through the whole search, and ``tests/logic/tb_search.sv`` on each case in
``tests/cases/logic/``. ``scripts/logic_cases.py`` writes the cases from the model's ``Loop`` and
``run_search``. Each case holds the decision at every strobe of every conversion, the expected DOUT of every
conversion, the words, CAL_ERR and the clock of CAL_DONE. The testbench drives COMP_P 5 ns after each strobe
rises and a random value everywhere else, and counts every mismatch of DOUT, DVALID, STROBE, TRACK, the
words and the flags, and of decision 10's DP and DN against the case's dither sign from clock 1 to clock 3
and against neutral from clock 4 to clock 12. To regenerate the cases after a change to the search or the
model, type::

   python3 scripts/logic_cases.py

``tests/test_logic.py`` fails when a committed case differs from what the generator writes.

The cases below come from the model's ``Loop`` with its default parameters (a = 0.8, b = 0.2, G = 4, not the
block benches' figures) and 0.4 LSB of comparator noise, and are printed by ``scripts/logic_cases.py``. Errors
and offsets are in LSB, words are w256, w128, w64, w32, and the calibration error is the worst of the four.

================== ============================ ====== ==================== ======= ==============
Case               Weight errors                Offset Words                CAL_ERR Cal. error
================== ============================ ====== ==================== ======= ==============
cal_en_low         1.3, -0.8, 0.4, -0.2         0      search not run       0
nominal            0                            0      1, 0, 0, 0           0       +0.031
limits_high_first  4, 4, -4, -4                 0      129, 128, -128, -128 0       +0.031
limits_low_first   -4, -4, 4, 4                 0      -128, -128, 128, 128 0       +0.000
offset_plus        2.3, 0, 0, -1.7              10     74, 0, 0, -55        0       -0.019
offset_minus       -2.3, 0, 0, 1.7              -10    -71, 1, 1, 54        0       +0.081
clipped_w256       36, -1, 0.5, 0               10     0, -32, 15, 0        1       w256 clipped
clipped_w32        1, -1, 0.5, 36               0      -255, -255, -255, 0  1       w32 clipped
tie                0.6, -0.3, 0.2, 0.1          0      18, -10, 6, 3        0       -0.038
================== ============================ ====== ==================== ======= ==============

In ``clipped_w32`` the clipped w32 keeps its nominal weight, 36 LSB below the true one, so the lower codes
of every later weight are off by as much and their words are held at -255. The ``tie`` case is the first
seed (9) whose sums land exactly half way between two words (w256), so that the tie rule is exercised.

``signoff sim signoff/coast_shaper.toml logic --corner tt --out build/signoff/logic`` prints
``failures = 0`` and ``reset_unknowns = 0`` on the RTL. The planted fault
``tests/cases/search_word_truncated.patch`` starts the sums at the carried fraction alone, without L, so every
word is truncated. The same command on a copy of the tree made with ``git archive``, with the patch applied
by ``patch -p1`` and ``make rtl`` run, prints ``failures = 614``, in seven of the nine cases.

On transistors
--------------

``make search`` runs the whole circuit at tt with CAL_EN high from reset through the clearing conversion, the
two settling conversions and the first 16 counted conversions of w32's +1 block (``scripts/search_run.py``
through ``studies/search.toml``), on the extracted core, with the input held at the common mode. The whole
block of 64 counted conversions would take about an hour and a half on one core. The run checks every
decision against the gates before its strobe and every strobe against the forced windows, and counts the
TRACK and EQ pulses and the strobes of each conversion.

In the run on the committed circuit (1322 CPU-seconds for 19 conversions) TRACK never rose after reset, EQ rose
once in every conversion after the clearing one, each conversion had exactly the 7 strobes of decisions 5 to
11, and no decision disagreed with the gates (0 wrong decisions, 0 strobes outside the windows). The codes,
with the forced w32 and the dither taken off at their nominal weights, alternate between -31.719 and
-32.281 LSB, and their signs follow the dither's sequence from the first settling conversion on (+1, -1, -1,
+1, -1, +1 and so on). The 16 counted conversions average -32.000 LSB.

An earlier run of the search without the dither (blocks of 32, commit 5662705) showed why the dither is
there. Its lower codes fell into a cycle of three, -32.25, -32.25 and -31.75 LSB, from the first settling
conversion on, and its 32 counted ones averaged -32.078 LSB. The devices are noiseless in a transient, so
nothing but a dither breaks such a cycle there, and in the model the comparator's 0.14 LSB of noise at tt was
too small to break it either.
