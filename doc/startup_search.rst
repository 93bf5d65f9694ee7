Start-up search
===============

The start-up search measures the weights 32, 64, 128 and 256 against the LSB array after a reset with CAL_EN
high, and stores each as a 9-bit correction word in LSB/32 that the decoder adds to its nominal weight. It is
``rtl/startup_search.sv``, instantiated in ``sar_control`` as ``search``, and ``coastshaper/search.py`` runs
the same search bit for bit on any loop object, so that the model and the logic bench share one definition.

For each weight the higher decisions stay neutral and the weight's own decision is forced to +1 for a block of
conversions and then to -1 for a block. The lower decisions convert what is left on the top plates while the
shaping loop keeps running. The input switches stay open and the top plates are equalized while tracking, so
every search conversion samples a differential zero and its lower code converges on minus the forced weight.
Each block starts with two settling conversions whose codes are not counted. The weights are measured in the
order w32, w64, w128, w256, and every code is decoded with the words already stored, so w64 is measured
against the corrected w32 and so on.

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
w32, +1 then -1             2 x (2 + 32) 4                   1088
w64, +1 then -1             2 x (2 + 32) 3                   1088
w128, +1 then -1            2 x (2 + 16) 2                   576
w256, +1 then -1            2 x (2 + 16) 1                   576
Total                       209                              3348
=========================== ============ =================== ======

CAL_DONE rises at the 3348th rising edge, which also starts the first normal conversion.

In every search conversion the controller differs from a normal conversion in three ways:

* TRACK stays low, and EQ closes at rise 0 and opens at fall 2 in its place.
* The neutral and forced decisions get no strobe. The forced decision is applied at the falling edge that
  would capture it (fall 6 for decision 4, fall 3 for decision 1).
* DP and DN of the neutral decisions stay low, so the neutral halves stay where tracking left them.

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
     - 6
     - conversion within the block, 0 and 1 settling
   * - ``force_minus``
     - 1
     - sign of the forced decision, low in the first block
   * - ``total``
     - 22, signed
     - L plus the minus block's counted codes minus the plus block's, in LSB/32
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
       The code holds the forced decision at its nominal weight and nothing for the neutral ones. These codes
       are not input samples, and CAL_DONE low marks them.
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
one plus ``total / 2L``, and that quotient is the word. With L a power of two the division is a shift, and
``total`` starts at L instead of zero, so the shift gives the nearest word with ties rounded upward. A sum of
1120 over 32 conversions a sign (17.5 words) stores 18, and one of -16 over 16 a sign (-0.5) stores 0.

A word beyond ±255 is held at ±255 and raises CAL_ERR. A weight that is more than 8 LSB from nominal is far
outside the ±4 LSB window of the drawn core, so the held word is kept only as a sign of the fault.

A counted conversion reaches its end code when every decision below the forced one has the same sign. The
weight is then stored as zero (the nominal weight) and CAL_ERR rises at the end. The settling conversions are
not tested.

``coastshaper.search.run_search(loop)`` returns a ``SearchResult`` with the words by decision index
(``register_words`` gives them in the order w256, w128, w64, w32), ``cal_err``, ``clocks`` (3348), the sums,
the clipped and held flags of each weight, and every conversion's decisions, force and code. It raises
``SearchError`` if the loop returns decisions that do not keep to the force. A model whose ``convert`` does not
add its own sampling noise passes it as ``input_noise_lsb``. The ``lengths`` argument exists for studies only,
because the RTL holds 32, 32, 16 and 16.

The calibration error of a weight is its stored weight minus its true weight in units of the redundant 32's
charge divided by 32 (``search.calibration_error``), so a scale error of the whole LSB array is not counted.

Limitation
----------

The search does not reset the top plates' common mode. Each search tracking phase should ground both top
plates with every bottom plate at VSS, release them and then set the bottom plates neutral, so that the common
mode starts near 0.44 V whatever leaked during reset. That needs a bottom-plate state with both halves at VSS
and top-plate switches to ground, which the drawn core does not have. Until they are built, the search only
equalizes the top plates with the input switches open, which samples a differential zero but leaves the
common mode where the last reset or conversion put it, and leakage moves it through the search. No
whole-circuit bench runs the search, because they all run with CAL_EN low.

Verification
------------

``tests/test_search.py`` drives the search on a small loop with the plan's a = 0.8, b = 0.2 and G = 4,
noiseless unless stated. It checks that planted errors of +2.3 LSB on w256 and -1.7 LSB on w32, and the
reverse, are recovered within 0.05 LSB, while forcing the sign in alternate conversions leaves at least
0.2 LSB. It also covers a 5 % scale error of the whole array (every word zero), the weights at ±4 LSB in both
orders with a ±10 LSB comparator offset, a w256 36 LSB high that clips and keeps word zero, pieces charged
to ±24 and ±100 LSB that change no decision after the clearing conversion, the rounding and holding rules,
and the 3348 clocks.

The logic bench (``logic``) runs ``tests/logic/tb_sar_reset.sv``, with one controller at CAL_EN low and one
at CAL_EN high through the whole search, and ``tests/logic/tb_search.sv`` on each case in
``tests/cases/logic/``. ``scripts/logic_cases.py`` writes the cases from the model's ``Loop`` and
``run_search``. Each case holds the decision at every strobe of every conversion, the expected DOUT of every
conversion, the words, CAL_ERR and the clock of CAL_DONE. The testbench drives COMP_P 5 ns after each strobe
rises and a random value everywhere else, and counts every mismatch of DOUT, DVALID, STROBE, TRACK, the
words and the flags. To regenerate the cases after a change to the search or the model, type::

   python3 scripts/logic_cases.py

``tests/test_logic.py`` fails when a committed case differs from what the generator writes.

The cases below come from the model's ``Loop`` with its default parameters (a = 0.8, b = 0.2, G = 4, not the
block benches' figures) and 0.4 LSB of comparator noise, and are printed by ``scripts/logic_cases.py``. Errors
and offsets are in LSB, words are w256, w128, w64, w32, and the calibration error is the worst of the four.

================== ============================ ====== ==================== ======= ==============
Case               Weight errors                Offset Words                CAL_ERR Cal. error
================== ============================ ====== ==================== ======= ==============
cal_en_low         1.3, -0.8, 0.4, -0.2         0      search not run       0
nominal            0                            0      0, -1, 0, 0          0       -0.031
limits_high_first  4, 4, -4, -4                 0      125, 128, -128, -128 0       -0.094
limits_low_first   -4, -4, 4, 4                 0      -129, -128, 128, 128 0       -0.031
offset_plus        2.3, 0, 0, -1.7              10     72, -1, 0, -55       0       -0.050
offset_minus       -2.3, 0, 0, 1.7              -10    -73, 0, 0, 54        0       +0.019
clipped_w256       36, -1, 0.5, 0               10     0, -34, 14, -1       1       w256 clipped
clipped_w32        1, -1, 0.5, 36               0      -255, -255, -255, 0  1       w32 clipped
tie                0.6, -0.3, 0.2, 0.1          0      20, -10, 7, 3        0       +0.025
================== ============================ ====== ==================== ======= ==============

In ``clipped_w32`` the clipped w32 keeps its nominal weight, 36 LSB below the true one, so the lower codes
of every later weight are off by as much and their words are held at -255. The ``tie`` case is the first
seed whose sums land exactly half way between two words (w64), so that the tie rule is exercised. ``nominal``
has a tie on w256 as well.

``signoff sim signoff/coast_shaper.toml logic --corner tt --out build/signoff/logic`` prints
``failures = 0`` and ``reset_unknowns = 0`` on the RTL. The planted fault
``tests/cases/search_word_truncated.patch`` starts the sums at zero, so every word is truncated. The same
command on a copy of the tree with the patch applied and ``make rtl`` run prints ``failures = 476``, in six
of the nine cases.

On transistors
--------------

``make search`` runs the whole circuit at tt with CAL_EN high from reset through the clearing conversion and
the first block of w32 (two settling and 32 counted conversions with decision 4 forced to +1), on the extracted
core, with the input held at the common mode (``scripts/search_run.py`` through ``studies/search.toml``). It
checks every decision against the gates before its strobe and every strobe against the forced windows, and
counts the TRACK and EQ pulses and the strobes of each conversion.

In the run on the committed circuit TRACK never rose after reset, EQ rose once in every conversion after the
clearing one, each conversion had exactly the 7 strobes of decisions 5 to 11, and no decision disagreed with
the gates (0 wrong decisions, 0 strobes outside the windows). The lower codes settled within the first
settling conversion into a cycle of three, -32.25, -32.25 and -31.75 LSB, and the 32 counted ones averaged
-32.078 LSB. The devices are noiseless in a transient, so nothing dithers the loop there, and its
quantization error repeats instead of averaging out. This is the case the search's noise budget is about:
the model draws comparator and kT/C noise at every conversion, and the transistor run shows what is left
without it. The run took 2526 CPU-seconds for 35 conversions.
