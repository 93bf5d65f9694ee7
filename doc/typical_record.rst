Typical record
==============

``adc_typical`` converts a -1 dBFS tone at fs/128 (15.625 kHz) on the whole circuit at tt with CAL_EN low and
the drawn core as Magic extracts it. The 128 kept conversions come from eight segments that run side by side.
Each segment starts from reset eight conversions before its 16 kept ones, with the tone's phase continued, so
its lead-in conversions fall at the tone phases of the last eight kept conversions of the segment before. The
bench compares those codes and prints:

============================== ==============================================================================
Figure                         Meaning
============================== ==============================================================================
``stitch_pairs``               lead-in conversions that meet a kept conversion at the same tone phase
``stitch_mismatches``          how many of those pairs differ
``stitch_difference_max_lsb``  the largest difference
``stitch_settled_lead_in``     the lead-in conversion from which every segment agrees (8 when none does)
============================== ==============================================================================

Stitched record
---------------

The clean-clone CI run of this design, with decision windows forced at corners 200 ps apart, gave 78.79 dB
with a third harmonic of -80.20 dBc, 16.98 uW, 4 wrong decisions within 0.109 mV of the fitted threshold, and
14 of 56 stitch pairs different, by 0.50 to 1.19 LSB, the size of the last one or two decisions. ``make`` in a
fresh clone with an empty HOME gave the same 128 codes. The lead-in conversions agree in 5, 4, 6, 6, 6, 6, 6
and 3 of the 7 segment pairs, counted from the first, so the differences do not die out over the lead-in. A
difference in the last decisions most likely moves the quantization error of that conversion, which the loop
carries into the next conversions, so a segment from reset and the record it stands for keep trading single
steps. With 128 conversions the band holds only bins 2 to 4 besides the tone, and a few such steps move the
figure by a couple of dB: the same circuit gave 76.68 dB with a third harmonic of -76.82 dBc in the last CI
run before this one, with windows after every clock rise. The stitched figure is therefore a coarse check of
the whole circuit, and the converter's in-band figure needs the model's longer record.
Continuous record
-----------------

``make continuous`` ran the same tone as one record of 8 + 128 conversions at tt on the extracted core, with
windows after every clock rise (the deck before the strobe-only windows), in 14,995 CPU-seconds. It gave
78.00 dB with a third harmonic of -78.56 dBc, 16.99 uW and 6 wrong decisions within 0.103 mV of the fitted
threshold. Of its 128 codes 118 equal the stitched record's of the CI run, and the other 10 differ by up to
1.19 LSB, 6 of them in a row (kept conversions 46 to 51).

The third harmonic stands in the continuous record too, so it does not come from the stitching. The sampled
value does not carry it: the top plates read 10 ns after each sampling instant follow the stimulus with a
third harmonic of -103.4 dBc, while the codes against those sampled values leave -79.0 dBc in bin 3. An
ideal loop with a = 0.680, b = 0.158 and G = 3.957, fed the same sampled values with a 1 LSB or 0.5 LSB
quantizer, gives 89.6 to 92.8 dB with a third harmonic of -89.6 to -92.8 dBc. About 11 to 14 dB of in-band
error therefore arises in the conversion and the loop on transistors (scratch analysis of this run's
``waves.txt`` and codes, not committed).

Read conversion by conversion, the same run shows where. The CDAC follows the code within 0.016 LSB rms, and
the decisions follow the gate voltage, but the loop term at the gates holds, besides 0.688 of its last value
and 0.683 of the residue, a cubic term of the next sampled input that reaches -0.22 LSB at the crest. It sits
in the pieces' state, so the loop passes it to the code unshaped, at about -80 dBc. A loop emulation with
these measured terms gives a median of 79.9 dB and -81.4 dBc over 120 tone phases, which brackets the
record's 78.00 dB and -78.56 dBc, and 84.7 dB without the input terms. The charge most likely comes from the
stack switches' junctions, which ride on the input while the stack tracks it (Design failures, section
Sampled value, Third harmonic of the typical record).
