Whole circuit with device mismatch
==================================

The weight rows and the comparator offset row judge mismatch block by block. To see the whole circuit with
every device drawn from its mismatch law at once, ``make mismatch`` runs ``adc_corners`` at tt with the first
two of signoff's fixed mismatch seeds, beside the nominal run. The configuration
``studies/whole_mismatch.toml`` includes the sign-off configuration and adds two rows with samples, so CI
never runs it.

The runs below converted a -1 dBFS tone at fs/32 and counted 8 conversions after 4 settling conversions, as
``adc_corners`` did at every corner before its counted conversions were spread over a whole period of the
tone (document Whole-circuit corners).

Results
-------

Schematic with the estimated wire loads, before the drawn core was put back, ``make mismatch`` at tt:

============================== ========= ========= =========
Figure                          nominal   sample 1  sample 2
============================== ========= ========= =========
Code error after the fit (LSB)  0.502     0.473     0.534
Peak code (LSB)                 502.5     503.5     501.5
Fitted comparator threshold     1.20 mV   0.39 mV   4.29 mV
Wrong decisions of 143          3         2         2
Largest wrong-decision distance 0.673 mV  0.666 mV  0.598 mV
Fitted NTF zero                 0.702     0.709     0.657
============================== ========= ========= =========

Both samples meet the bounds of the rows they stand beside: the code error stays within 2 LSB and every wrong
decision lies within 2 mV of the fitted threshold. The threshold itself moves by up to 3.1 mV, which is the
comparator's offset with the kick of the stack path added. The loop and the start-up search tolerate a fixed
offset, and the redundancy covers 10 LSB at the gates.

Each run took about 25 CPU-minutes, with the machine shared with other runs.
