Sampled-value linearity
=======================

The sampled value is the differential charge that the input switches leave on the top plates at the sampling
edge, with the stack closed as in a conversion. Its static error is the part of the converter's error that no
decision can correct, and the model takes it from the ``sampling`` bench at each corner. The bench holds the
two ``bootstrap_switch`` cells, the drawn ``cap_core`` (simulated from its extraction) and the comparator,
which is held in reset as the gates' load, as it is while the converter tracks. Every phase line, the strobe
and the CDAC lines come from kit buffers (``sg13g2_buf_2``) fed by PWL sources with 100 ps edges, as the
logic's output drivers give them in the whole circuit, and each net carries the whole circuit's wire estimate.
The idle CDAC lines share one buffer, as in ``network_gain``, because they only drive the gates of the CDAC's
inverters. Each input comes from a DC source through 200 ohm at a 0.45 V common mode.

Running it
----------

To run the bench at one corner, type::

   signoff sim signoff/coast_shaper.toml sampling --corner slow_cold

``scripts/sampling.py`` writes one deck for each DC level from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``
and runs two at a time. Each deck starts from rest and replays the first conversion after reset up to the
point where ``linearity`` reads its residue, except that the code comes from an ideal search instead of the
comparator and moves the bottom plates all at once:

============= ================================================================================
Time          Action
============= ================================================================================
0             integrate and equalize closed, stack and input switches open (the reset state)
187.5 ns      integrate and equalize open, gate reset closes
203.125 ns    gate reset opens
218.75 ns     input switches and stack close, tracking starts
296.875 ns    input switches open (the sampling edge), the stack stays closed
328.125 ns    the CDAC lines of the level's code rise, where a conversion applies decision 1
555.25 ns     first read of the residue on the top plates
655.25 ns     second read, 1 ns before ``linearity`` reads its residue
656.25 ns     0 V deck only: the redundant 32 returns to neutral, read again 100 ns later
============= ================================================================================

The code of each level is an ideal search of ``level / 1.495 mV`` over the five decisions built of whole
units (256 down to the redundant 32), and the lower weights stay neutral. The top plates are then read within
25 mV of the common mode, as in a conversion, so the voltage dependence of the top-plate parasitics does not
enter. The unit-built weights keep their ratios at every corner far better than the small cmims, a fifth of
which is fringe that the capacitor corners do not scale, so the code adds little of the array's own error to
that of the sampled value. What it does add shows as a step where the code changes, largest at 0 V, where
decision 1 changes sign.

Levels do not share a transient. At slow_cold the integrate and equalize switches need far longer than a
conversion's reset to clear the pieces after a large level, so a level converted after another one depends on
it.

The first sweep has 37 levels: ``linearity``'s nine (``np.linspace(-0.79, 0.79, 9)``), 0.05, 0.5 and 0.7 V,
and 25 mV steps from 0.1 to 0.4 V, each of either sign. After it, the bench finds the largest error and splits
each gap beside that level into equal steps of at most 5 mV, two new levels a side in a round, and repeats
until both gaps are 5 mV or less, for at most four rounds. The spacing that it ends with is printed.

Errors and the LSB
------------------

The converted value of a level is its code plus its residue in LSB. The input is fitted to the converted
values of all levels with a gain and an offset, as ``linearity`` fits the input less the residue to the code,
and each error is the fit's residual in LSB. A value that falls below the line shows as a positive error in
both benches.

One LSB is the top-plate step of the redundant 32 divided by 32, measured in the 0 V deck after the read. The
decoder counts every weight in that unit, so it is also the volts per code that the gain fit of ``linearity``
finds (1.4936 mV against 1.4948 mV at tt, runs below). It scales only the residue, which stays within 32 LSB,
so an error of 0.1 % in it would move a level by 0.03 LSB at most.

The residue includes what the open switches leak between the sampling edge and the read, as in the first
conversion. The code therefore moves the top plates toward the common mode one clock after the sampling edge,
as a conversion does: a first version of the bench held them at the sampled level until the read, and at
fast_hot they drifted by 0.2 LSB in 100 ns at ±0.79 V (extracted core, run ``sampling-fh1``). The drift over
the last 100 ns before the read is printed for each level, so that the model does not count the hold
leakage twice.

==================================== ==========================================================================
Figure                               Meaning
==================================== ==========================================================================
``static_error_max_lsb``             largest absolute error after the fit
``static_error_lsb``                 the same error with its sign
``static_error_level_v``             differential input level of that error
``static_error_spacing_mv``          larger of the two gaps beside that level
``nine_level_error_max_lsb``         largest error at ``linearity``'s nine levels, fitted over those alone
``levels``                           number of levels converted
``lsb_mv``                           top-plate volts of one decoded LSB
``hold_drift_max_lsb_per_us``        largest drift of a residue before its read
``ngspice_cpu_s``                    CPU time of every ngspice run of the bench
==================================== ==========================================================================

Each level's code, residue, error and drift are printed in ``command.log`` as lines that begin with
``sampling level``, and written to ``levels.csv`` in the run folder (``level_v``, ``code_lsb``,
``residue_v``, ``converted_lsb``, ``error_lsb``, ``drift_lsb_per_us``). The CPU time of each ngspice run,
from its own resource usage, is in the same log.

Results
-------

All figures below are on the extracted core, from ``signoff sim signoff/coast_shaper.toml sampling`` with
the run folder named in the last row (``--out /work/runs/NAME``).

=============================== ============== ============== ==============
Figure                          tt             slow_cold      fast_hot
=============================== ============== ============== ==============
``static_error_max_lsb``        0.0148         0.3003         0.0248
Sign and level of that error    -, +0.380 V    +, +0.220 V    -, -0.005 V
``static_error_spacing_mv``     5.00           4.58           5.00
``nine_level_error_max_lsb``    0.0120         0.3087         0.0193
``levels``                      49             45             41
``lsb_mv``                      1.4936         1.5054         1.4794
``hold_drift_max_lsb_per_us``   0.001          0.000          0.368
``ngspice_cpu_s``               508.6          470.2          424.4
Run                             sampling-tt4   sampling-sc4   sampling-fh4
=============================== ============== ============== ==============

At tt the errors stay within ±0.015 LSB over the whole range, so the added levels only follow a flat ripple.
At fast_hot they stay within ±0.025 LSB, and the largest is the step of 0.045 LSB between -0.005 and 0 V,
where decision 1 changes sign, which is an error of the array and not of the sampled value. The drift of
0.37 LSB/us at ±0.79 V is the open switches' leakage with the input 0.4 V away from the top plates.
At slow_cold the sampled value bends by a bump of +0.300 LSB centred near +0.22 V and -0.278 LSB near
-0.22 V, each about 110 mV wide at half height, and by -0.24 and +0.22 LSB at the ends of the range:

=========== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Level (V)   -0.79   -0.25   -0.2204 -0.175  -0.125  +0.125  +0.175  +0.2204 +0.25   +0.79
=========== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Error (LSB) +0.219  -0.237  -0.278  -0.177  -0.028  +0.017  +0.185  +0.300  +0.259  -0.238
=========== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

Each level costs 10 to 12 CPU-seconds, against 140 to 164 CPU-seconds for one whole-circuit conversion of
``linearity`` at tt (``sampling-linearity-tt``). The bench stops adding levels at 50, so a corner stays
within 10 CPU-minutes.

Agreement with linearity
------------------------

``linearity`` converts its nine levels once each from reset on the whole circuit, and its errors below are
recomputed from the codes and residues of its run (code plus residue, fitted over the nine), at tt
(``sampling-linearity-tt``, inl_max_lsb 0.0143) and at slow_cold (``sampling-linearity-sc``, 0.3776). The
``sampling`` errors are those of the same nine levels of ``sampling-tt4`` and ``sampling-sc4``, refitted over
the nine alone. Both are on the extracted core.

========= ============ ============ ============ ============ ============ ============
Level (V) tt linearity tt sampling  difference   slow_cold    slow_cold    difference
                                                 linearity    sampling
========= ============ ============ ============ ============ ============ ============
-0.79     +0.0105      -0.0053      0.016        +0.0847      +0.0685      0.016
-0.5925   +0.0015      +0.0028      0.001        +0.0007      +0.0113      0.011
-0.395    -0.0108      -0.0002      0.011        -0.0397      -0.0276      0.012
-0.1975   +0.0073      -0.0023      0.010        -0.3711      -0.2824      0.089
0         -0.0143      +0.0120      0.026        +0.0693      +0.0016      0.068
+0.1975   +0.0022      -0.0007      0.003        +0.3776      +0.3087      0.069
+0.395    -0.0076      -0.0025      0.005        +0.0122      +0.0185      0.006
+0.5925   +0.0000      -0.0058      0.006        -0.0259      -0.0206      0.005
+0.79     +0.0113      +0.0019      0.009        -0.1078      -0.0781      0.030
========= ============ ============ ============ ============ ============ ============

At tt the two benches agree within 0.026 LSB, and both are within about 0.015 LSB of a line. At slow_cold
``sampling`` differs from ``linearity`` by 0.07 to 0.09 LSB at ±0.1975 V and 0 V, and reads the bump smaller.
A version of the bench that decoded every decision, the small cmims included, came within 0.056 LSB of
``linearity`` at each of the nine levels (run ``sampling-sc3``), but its errors also jumped by 0.12 LSB
between +0.1885 and +0.193 V, which a smooth sampling error cannot do. The difference is therefore mostly the
small cmims moving against the decoder at slow_cold, an error of the array that a conversion adds to the
sampled value's, and not part of the sampled value.

Limits
------

The bench reads the charge of the first conversion after reset, in which the pieces start cleared and the
top plates start equalized near 0.44 V. In steady operation the pieces hold the integrated residue, and the
top plates start tracking from the previous sample. The bench does not see the gates lagging through the
decisions, nor the leakage that a conversion sees, which only a whole-circuit conversion shows.
