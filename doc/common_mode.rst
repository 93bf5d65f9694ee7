Input common mode at slow_cold
==============================

During the decisions both top plates sit near the input common mode, and the comparator gates follow them
through the stack's transmission gates. At ss, 1.08 V and -40 C one stack gate measures 18 kohm with its top
plate at 0.45 V and 57 kohm at 0.50 V, so the gates settle within a decision at the nominal 0.45 V but lag it
at 0.50 V. A lagging gate steers the search wrong by more than the redundancy can take back, and the
conversion then ends with several LSB left on the top plates. ``linearity`` adds that residue back to the code,
so its ``inl_max_lsb`` does not show such a conversion. It therefore also prints the code alone against the
input (``code_error_max_lsb``) and the largest residue left after the last decision (``residue_max_lsb``),
which the project row ``residue`` bounds at 1 LSB at every corner.

At the nominal common mode
--------------------------

``linearity`` as CI runs it (nine levels at 0.45 V, extracted core, run folders
``/work/runs/corners-linearity-CORNER``) gives:

======================== ======== ========= ========
Figure                   tt       slow_cold fast_hot
======================== ======== ========= ========
``inl_max_lsb``          0.0143   0.3776    0.0811
``code_error_max_lsb``   0.6167   0.5653    0.7944
``residue_max_lsb``      0.9406   0.4186    1.1713
======================== ======== ========= ========

The residue is measured from zero, so it carries the comparator's offset as well as the part of the last
step that the search leaves, which spans about ±0.6 LSB with the drawn weights of 1.17 and 0.59 LSB for the
last two decisions. The fitted threshold lies 0.445 mV above zero at the gates at tt and 0.553 mV at
fast_hot, about 0.35 and 0.44 LSB on the top plates, and the residues lean to the positive side by about
that much. At fast_hot this takes the largest residue to 1.171 LSB (+0.790 V), above the 1 LSB of the
``residue`` row, and 1.073 LSB at -0.395 V, while code plus residue stays within 0.081 LSB of a line. These
conversions are within their redundancy, and the row misses at fast_hot for the offset rather than for a
lagging gate. Each corner cost 17 to 24 CPU-minutes (1000, 1410 and 1308 CPU-s at tt, slow_cold and
fast_hot).

Running the study
-----------------

``make commonmode`` builds the netlists, the logic and the drawn core, then runs ``linearity`` at slow_cold
with the input common mode at 0.40 V and at 0.50 V. It is not part of CI. Three environment variables of
``scripts/linearity.py`` set the study:

===================== ======= ======================================================================
Variable              Default Meaning
===================== ======= ======================================================================
``LINEARITY_VCM``     0.45    input common mode in volts, passed to the deck as ``vcm``
``LINEARITY_LEVELS``  9       9 levels from -0.79 to +0.79 V, or 17 with ±0.10, ±0.25, ±0.30 and ±0.50 V
``LINEARITY_WORKERS`` 3       ngspice runs at once
===================== ======= ======================================================================

The target runs 17 levels, one first conversion from reset at each, and prints the code error and the code
plus residue error of every level after each common mode. ``COMMONMODE_OUT`` sets the run folder (default
``build/signoff/commonmode``). Both common modes run even when the first misses a row, and the target fails if
either leaves no figures. At slow_cold a common mode costs about 45 CPU-minutes (2562 CPU-s at 0.40 V and
2824 CPU-s at 0.50 V, the sum of the ngspice runs).

Results
-------

Extracted core, ``make commonmode`` with ``LINEARITY_WORKERS=2``, run folders
``/work/runs/corners-commonmode/vcm0.40`` and ``/work/runs/corners-commonmode/vcm0.50``. Errors are in LSB
after a gain and offset fit over all 17 levels.

========= ============ ============ ============ ============ ============
Input     0.40 V code  0.40 V code  0.50 V code  0.50 V code  0.50 V
(V)       alone        plus residue alone        plus residue residue
========= ============ ============ ============ ============ ============
-0.7900   -0.220       +0.146       +1.412       +0.046       +3.800
-0.5925   -0.435       +0.055       +13.493      +0.049       -9.603
-0.5000   -0.115       +0.053       -17.026      -0.024       +20.372
-0.3950   +0.537       -0.135       +9.074       +0.017       -6.470
-0.3000   +0.386       -0.294       -23.122      -0.046       +25.154
-0.2500   +0.339       -0.118       +7.855       +0.037       -6.239
-0.1975   +0.384       -0.065       +2.967       -0.175       -1.490
-0.1000   -0.300       -0.057       +1.596       -0.362       -0.582
+0.0000   +0.169       +0.072       +0.235       +0.061       -0.313
+0.1000   +0.138       +0.032       -1.625       +0.379       +0.563
+0.1975   -0.546       +0.044       -2.996       +0.180       +1.482
+0.2500   -0.501       +0.112       -7.884       -0.052       +6.251
+0.3000   -0.548       +0.309       +23.092      +0.031       -25.141
+0.3950   +0.426       +0.160       -9.103       -0.033       +6.484
+0.5000   -0.047       -0.074       +16.997      +0.011       -20.361
+0.5925   +0.273       -0.075       -13.522      -0.062       +9.613
+0.7900   +0.058       -0.164       -1.442       -0.058       -3.790
========= ============ ============ ============ ============ ============

=================================== ============ ==========
Figure                              0.40 V       0.50 V
=================================== ============ ==========
``inl_max_lsb`` (code plus residue) 0.3095       0.3787
``code_error_max_lsb``              0.548        23.12
``residue_max_lsb``                 0.589        25.15
Wrong decisions (largest distance)  1 (0.084 mV) none
=================================== ============ ==========

At 0.40 V every conversion ends within 0.59 LSB of its final step, and the code alone stays within 0.55 LSB of
a line. At 0.50 V the conversions from ±0.25 V to ±0.59 V end 6 to 25 LSB off, with the same residue left on
the top plates, while code plus residue stays within 0.38 LSB of a line and no decision disagrees with the
gates it saw. The loop would integrate such a residue, some 50 times its quantization step. The residue row
misses at slow_cold with a 0.50 V common mode (25.15 LSB against 1 LSB), and this stays so until the stack
switches conduct over the whole swing at 1.08 V and -40 C.

The same lag is present at the nominal 0.45 V with a moving input, where the top plates sweep through mid-rail
during the first decisions (document Whole-circuit corners, section Code error at slow_cold).
