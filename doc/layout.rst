Capacitor core layout
=====================

The drawn core ``cap_core`` holds both CDAC sides, the four integration pieces, the two bypass capacitors C_B,
the CDAC inverters and drivers and the network's switches and buffers. It is drawn by one Magic script,
``layout/cap_core.tcl``, and you build it with ``make layout``, which writes ``build/layout/cap_core.mag``,
its device cells and ``build/layout/cap_core.gds``. Nothing is written into the source tree.

.. image:: cap_core_layout.png
   :width: 400

The picture is drawn from the GDS by ``scripts/layout_png.py`` (KLayout in batch). Rerun it after
``make layout`` if you change the script.

Array
-----

Every unit is a cap_cmim of 4.755 um square on its own Metal5 plate, with a top-plate contact of 2.0 um square
at its centre. The inner array has 20 columns and 17 rows at a pitch of 6.6 um by 7.0 um (8.0 um in the piece
rows), and a ring of dummy units surrounds it, so the array holds 22 by 19 cells. The two CDAC sides are kept
3 um further apart than the other rows. Both plates of every dummy are tied to VSS at the upper left corner,
so LVS drops them as shorted. The rows, from the bottom, are:

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Rows
     - Top plate
     - Contents
   * - 0 to 3
     - B3, A4, A4, B3
     - pieces CI3 and CI4 of the N stack, 18 units a row; C_B of the N side at the right end of row 0
   * - 4 to 7
     - A1, B2, B2, A1
     - pieces CI1 and CI2 of the P stack; C_B of the P side at the right end of row 7
   * - 8
     - VSS
     - dummy units between the pieces and the CDAC
   * - 9 to 12
     - TOPP
     - CDAC, P side
   * - 13 to 16
     - TOPN
     - CDAC, N side

Each piece fills two rows that are mirrored about the centre of its stack's four rows. The pieces' top plates
(A1, B2, B3 and A4) are the middle stack nodes, so no Metal5 plate sits on one. The CDAC units of one side
come in pairs mirrored through the centre of that side's four rows, so every half of the side has its
centroid there. The pairs are ranked by their distance from that centre and dealt to the halves in
proportion to their size, which spreads every weight over the side's rows. Weight 16 and the single cmims
of weights 8 to 1 and of the terminations sit in columns 7 to 12 of the inner rows (10 and 11 for P, 14 and
15 for N). The ends of the outer CDAC rows and of the piece rows hold further dummies. The dummy row keeps
the switching bottom plates of the P side away from the pieces, whose top plates are middle stack nodes:
next to the first CDAC row, A1 caught 0.35 fF from them.

Magic extracts about 0.45 fF from each CDAC cell's top plate to its own bottom plate, over and above the
cmim, whatever the cell's size. The cmims of weights 8, 4 and 2 are therefore drawn at 3.32, 2.305 and
1.57 um instead of 3.345, 2.35 and 1.65 um, so that each with its fringe keeps its weight. Weights 1 and 0.5
are minimum cmims of 1.15 um, which come out at 1.17 and 0.59 LSB, and the decoder in ``rtl/sar_control.sv``
uses those values. The first unit pair of several halves of weights 256 to 16 is drawn a few nanometres
wider or taller (4.75 to 4.78 um, listed in the script's ``place_side`` calls and in ``xschem/cdac.sch``),
which evens out the fringe and the coupling to the other side's top plate that each half carries. With
these, every decision of the extracted core is within 0.01 LSB of the decoder's weight, the LSB being the
LSB array's charge over its decoded weight (``python3 scripts/drawn_weights.py`` after ``make extract``;
``tests/test_drawn.py`` holds the decoder to 0.05 LSB of it).

Note that neither the stacks nor the CDAC sides are interleaved. Where a row of one stack meets a row of the
other, the coupling between plates at different levels of the two stacks raises the passive gain, so the
stacks meet in one pair of rows only (rows 3 and 4), whose plates sit at the same level of both stacks. The
CDAC sides meet in one pair of rows too (rows 12 and 13), because every TOPP row next to a TOPN row adds
about 5 fF between them, and that coupling counts twice for a differential signal.

Wiring
------

Top plates are joined along each row in TopMetal1. The pieces' rows are joined by TopMetal2 buses inside the
array, one column each. The four rows of each CDAC side are joined by a TopMetal2 strap over column 18 and
leave the array on one stub at the side's lowest row. Both buses run down on the right of the array, TOPP
at x = 153 um and TOPN at x = 164 um, next to the switches, so their channel tracks stay short and neither
bus crosses a piece. The stub from the N side's C_B passes under the TOPP bus on a TopMetal1 jumper.

Each CDAC cell has its own Metal4 track, which runs up under the cells above it to the CDAC channel. No track
runs under a piece, because the pieces ride on the top plates and the gates while stacked. The bottom plates
of a piece row are joined in Metal5 along the row and taken out on Metal3 to Metal4 lines beside the array.

The CDAC inverters and drivers sit in a PMOS row and an NMOS row on both sides of a channel above the array,
and the network's switches and buffers sit in the same way below it. Every terminal reaches its net's Metal3
track in the channel on Metal2. All ports are labelled on their tracks.

Results
-------

These figures are from the ``signoff run`` of ``make test`` in a clean clone and from ``signoff extract
signoff/cap_core.toml``, all at tt unless stated. The LSB comes from the ``weights`` bench of
``signoff/cap_core.toml``, and the schematic figures are from the same benches run with ``--schematic``,
without the estimated wire loads, before the small cmims were resized.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Extracted core
     - Schematic
   * - DRC violations (kit KLayout deck)
     - 0
     -
   * - LVS
     - 482 devices and 33 ports match
     -
   * - Area
     - 42,814 um2 (176.7 by 242.3 um)
     -
   * - Wiring capacitance
     - 3,496 fF
     -
   * - Extraction time (pex)
     - 3 s
     -
   * - Wiring on TOPP, and on TOPN
     - 86.8 fF, 92.1 fF
     -
   * - TOPP to VSS, TOPN to VSS, TOPP to TOPN
     - 37.7 fF, 42.2 fF, 2.3 fF
     -
   * - Weight 256 error, 10 mismatch samples, core alone
     - -0.42 to 0.17 LSB
     -
   * - LSB on the floating top plates, core alone, 10 mismatch samples
     - 1.510 to 1.513 mV
     - 1.623 mV
   * - Passive gain G at tt, slow_cold, fast_hot
     - 3.957, 3.976, 3.959
     - 3.856 at tt
   * - NTF zero a at tt, slow_cold, fast_hot
     - 0.680, 0.717, 0.671
     - 0.735 at tt
   * - Weight errors w256, w128, w64, w32, 10 mismatch samples, models configuration
     - within -0.35 to 0.24 LSB
     -
   * - Largest gap between a decision's drawn weight and the decoder, weights 32 (redundant) to 0.5
     - 0.009 LSB
     -

Against the nominal 1.654 mV, the LSB shows a top-plate parasitic of about 9 % of C_T on the extracted core,
against 5 % in the plan, so the full-scale range is still short of the plan. What remains on TOPP and TOPN is
mostly capacitance to the substrate, from the units' own rows, from the buses beside the array and from the
switch channel. The dummy row added about 5 fF from TOPP to VSS. The stacked pieces' plates also load the top
plates while stacked.

In the whole circuit the extracted core shortens the range. On the first arrangement, with alternating TOPP
and TOPN rows and 121 fF of wiring on TOPP, ``adc_corners`` at tt reached 543.5 LSB, the end of the code
range, and the -1 dBFS tone of ``adc_typical`` clipped for five conversions at each peak (65.99 dB, a
``signoff sim`` run). On the kept arrangement the ``signoff run`` of ``make test`` in a clean clone gives a
largest code of 535.75 LSB at tt and 540.25 LSB at fast_hot in ``adc_corners`` (the code range now ends at
543.75 LSB), code errors of 0.74 and 0.55 LSB after the fit, and 76.68 dB in ``adc_typical``. The first
conversions of ``linearity`` are within 0.014 LSB of a straight line at tt and 0.081 LSB at fast_hot, and
0.378 LSB at slow_cold, where the stack switches settle too slowly (Design failures, section Capacitor core).

Planted fault
-------------

``tests/cases/cap_core_w256_unit_on_w128.patch`` places one unit of the P side's weight-256 A half (row 10,
column 0) again with the bottom plate of the weight-128 A half. ``signoff run signoff/cap_core.toml``
rebuilds the layout with ``make layout`` and LVS catches it (the two halves then hold 15 and 9 units).
