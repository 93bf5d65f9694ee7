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

Every unit is a cap_cmim of 4.755 um square on its own Metal5 plate. The inner array has 20 columns and 16
rows at a pitch of 6.6 um by 7.0 um (8.0 um in the piece rows), and a ring of dummy units surrounds it, so the
array holds 22 by 18 cells. Both plates of every dummy are tied to VSS at the upper left corner, so LVS drops
them as shorted. The rows, from the bottom, are:

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Rows
     - Top plate
     - Contents
   * - 0 to 3
     - B3, A4, A4, B3
     - pieces CI3 and CI4 of the N stack, 18 units a row; C_B of the N side at the left end of row 0
   * - 4 to 7
     - A1, B2, B2, A1
     - pieces CI1 and CI2 of the P stack; C_B of the P side at the right end of row 7
   * - 8, 11, 12, 15
     - TOPP
     - CDAC, P side
   * - 9, 10, 13, 14
     - TOPN
     - CDAC, N side

Each piece fills two rows that are mirrored about the centre of its stack's four rows. The pieces' top plates (A1, B2, B3 and A4) are the middle stack nodes, so no
Metal5 plate sits on one. The CDAC units of one
side come in pairs mirrored through the centre of the CDAC rows, so every half has its centroid there. The
pairs are ranked by their distance from that centre and dealt to the halves in proportion to their size,
which spreads every weight over the CDAC rows. Weight 16 and the single cmims of weights 8 to 1 and of the
terminations sit in columns 7 to 12 of the inner rows (11 and 12 for P, 10 and 13 for N). The ends of the
outer CDAC rows and of the piece rows hold further dummies.

Note that the two stacks are not interleaved. Where a row of one stack meets a row of the other, the coupling
between plates at different levels of the two stacks raises the passive gain, so the stacks meet in one pair
of rows only (rows 3 and 4), whose plates sit at the same level of both stacks. The first arrangement, with
the pieces interleaved about one centroid, gave a passive gain of 4.04 at tt on the extracted array.

Wiring
------

Top plates are joined along each row in TopMetal1. The pieces' rows are joined by TopMetal2 buses inside the
array, one column each. TOPP and TOPN leave the array on TopMetal2 stubs, on the right and on the left, so
that neither crosses a piece of the other stack.

Each CDAC cell has its own Metal4 track, which runs up under the cells above it to the CDAC channel. No track
runs under a piece, because the pieces ride on the top plates and the gates while stacked. The bottom plates
of a piece row are joined in Metal5 along the row and taken out on Metal3 to Metal4 lines beside the array.

The CDAC inverters and drivers sit in a PMOS row and an NMOS row on both sides of a channel above the array,
and the network's switches and buffers sit in the same way below it. Every terminal reaches its net's Metal3
track in the channel on Metal2. All ports are labelled on their tracks.

Results
-------

These figures are from ``signoff run signoff/cap_core.toml`` and from ``signoff sim`` runs of
``signoff/coast_shaper.toml`` on the extracted core, all at tt unless stated.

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
     - 39,409 um2 (169.6 by 232.3 um)
     -
   * - Wiring capacitance
     - 3,509 fF
     -
   * - Extraction time (pex)
     - 11 s
     -
   * - Weight 256 error, 10 mismatch samples, core alone
     - -0.14 to 0.27 LSB
     -
   * - LSB on the floating top plates, core alone
     - 1.484 mV
     - 1.623 mV
   * - Passive gain G at tt, slow_cold, fast_hot
     - 3.959, 3.960, 3.927
     - 3.856 at tt
   * - NTF zero a at tt, slow_cold, fast_hot
     - 0.680, 0.713, 0.663
     - 0.735 at tt
   * - Weight errors w256, w128, w64, w32, 10 mismatch samples, models configuration
     - within -0.46 to 0.31 LSB
     -
   * - ``adc_corners`` largest code error after a gain and offset fit
     - 0.84 LSB
     - 0.93 LSB
   * - ``adc_corners`` largest wrong-decision distance
     - 0 mV
     - 0.47 mV
   * - ``adc_corners`` largest code, and codes at full scale
     - 543.5 LSB, 1
     - 497.5 LSB, 0

The LSB figure shows a top-plate parasitic of about 9 % of C_T on the extracted core, against 5 % in the
plan. It comes mostly from the dummy ring, the coupling between TOPP and TOPN, and the pieces' bottom plates,
which sit on the top plates while stacked. It shrinks the range by the same amount, so the -1 dBFS tone of
``adc_corners`` drives one of its counted conversions to full scale at tt. The schematic figures in this
table are from the same benches run with ``--schematic``, without the estimated wire loads.

Planted fault
-------------

``tests/cases/cap_core_w256_unit_on_w128.patch`` places one unit of the P side's weight-256 A half again with
the bottom plate of the weight-128 A half. ``signoff run signoff/cap_core.toml`` rebuilds the layout with
``make layout`` and LVS catches it (the two halves then hold 15 and 9 units).
