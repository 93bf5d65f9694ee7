SAR logic through the OpenROAD flow
===================================

The SAR logic, ``sar_control`` with the start-up search ``startup_search`` that it instantiates, is taken from
RTL to a routed block by the stock OpenROAD flow scripts of the PDK's ihp-sg13g2 platform at 32 MHz. The
script ``flow/run_flow.sh`` runs the flow, times the routed block at the slow and fast corners and reports its
power at the typical corner. You run it with ``make flow``, which works in ``build/flow``, or as the bench
``flow`` of ``signoff/coast_shaper.toml``:

.. code-block:: bash

   signoff sim signoff/coast_shaper.toml flow --corner tt --out build/signoff/flow

The flow runs in a folder of its own under the working folder (``run/``), so nothing of the flow or the
platform is copied into the project. The script takes ``rtl/startup_search.sv`` whenever the file is there.
Its progress goes to stderr, and its figures to stdout. It exits non-zero when the flow fails, when a report
is missing or when a figure can't be read.

.. image:: sar_logic_layout.png
   :width: 400

The picture of the routed block is drawn from its GDS by ``flow/block_png.py`` (KLayout in batch). Rerun it
after ``make flow`` if the logic changes.

Flow settings
-------------

The project's own files are ``flow/config.mk``, the constraints ``flow/sar_logic.sdc``, the routing tracks
``flow/make_tracks.tcl`` and the global-routing layers ``flow/fastroute.tcl``. Every other setting is the
platform's.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - ``slow fast``
     - the flow repairs setup and hold at both corners, not only at the typical one
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns
     - the flow repairs on estimated parasitics, so a margin keeps the routed slack above zero
   * - ``CORE_UTILIZATION``, ``CORE_MARGIN``
     - 40 %, 20 um
     - the power ring needs a core of 100 um or more and room outside it
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty limits every net to a fanout of 8, the clock included
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y
     - the platform's tracks miss the cell grid, which slows detailed routing
   * - ``FASTROUTE_TCL``
     - adjustment 0.3 on Metal2 to Metal5
     - leaves room for the detailed router
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - the decap cells break rule M1.b
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - reads the SystemVerilog as written
   * - ``OR_SEED``
     - 1
     - a fixed seed for placement
   * - ``NUM_CORES``
     - 2
     - as CI runs it

Yosys runs with ``TMPDIR=/tmp``, because its ABC step hangs with a long temporary folder.

Constraints
-----------

The clock has a period of 31.25 ns, and both of its edges are used. The phases move on both edges, and the
decisions are captured and applied on falling edges. The inputs come from the analog blocks and the outputs
drive them through kit buffers, as in ``spice/sar_logic.spice``.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Ports
     - Constraint
     - Reason
   * - ``clk``
     - 31.25 ns, 0.1 ns uncertainty, driven by a buf_4
     - 32 MHz with 16 clocks a conversion
   * - ``comp_p``, ``comp_n``
     - 10 ns after the rise at most, 0 ns at least, driven by a buf_1
     - the strobe leaves within its 5 ns output budget and the comparator decides within 5 ns of it, and
       the SR latch holds the decision until the next strobe
   * - ``rst_n``, ``cal_en``
     - 5 ns delay bound, no hold check
     - the reset is asynchronous and its release passes the reset synchronizer, and CAL_EN is held from
       before the release
   * - every output
     - within 5 ns of either clock edge, loaded with a buf_2 input and 10 fF
     - the CDAC keeps more than 10 ns to settle before the next strobe

The outputs are constrained against both edges, so each path is held to the next edge of either kind. The
load is the buf_2 input capacitance read from the Liberty of the corner plus 10 fF of wire. The SDC also sets
the 5 % derate (``set_timing_derate -early 0.95`` and ``-late 1.05``).

Figures
-------

Each corner is timed in an OpenROAD session of its own (``flow/corner_report.tcl``) on the routed block,
``6_final.odb`` with the parasitics that the flow extracted into ``6_final.spef``, with only that corner's
Liberty loaded, the project's SDC and propagated clocks. The route is checked on the same database by
``flow/route_report.tcl``. The reports are read by ``flow/read_reports.py``, which takes the worst slack of
every path that OpenSTA reports and fails on a report that is missing or can't be read.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``route_violations``
     - design-rule violations on the final layout, plus nets with an antenna violation and unrouted nets
   * - ``setup_slack_slow_ns``, ``hold_slack_slow_ns``
     - worst setup and hold slack with ``sg13g2_stdcell_slow_1p08V_125C``
   * - ``setup_slack_fast_ns``, ``hold_slack_fast_ns``
     - worst setup and hold slack with ``sg13g2_stdcell_fast_1p32V_m40C``
   * - ``logic_power_uw``
     - total power at 32 MHz with ``sg13g2_stdcell_typ_1p20V_25C``

Power is taken with ``comp_p`` toggling 0.5 times a clock, its upper estimate for a fresh decision at every
clock, and with ``rst_n`` and ``cal_en`` held high. OpenSTA propagates that activity through the logic. The
kit buffers that the outputs drive are outside the block and are not counted.

Results
-------

The run below is ``signoff sim signoff/coast_shaper.toml flow --corner tt`` on the logic with the search's
dither and carried rounding (commit 7287979), on the routed netlist. Synthesis gives 1420 cells
(21,045 um2). The worst paths of each corner are in the run's ``reports/slow.rpt`` and ``reports/fast.rpt``.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - ``route_violations``
     - 0
   * - ``setup_slack_slow_ns``
     - 1.923
   * - ``hold_slack_slow_ns``
     - 0.372
   * - ``setup_slack_fast_ns``
     - 4.022
   * - ``hold_slack_fast_ns``
     - 0.096
   * - ``logic_power_uw``
     - 724.39

The flow took 545 s of wall time and 865 CPU-seconds on 2 cores, detailed routing the most of it. The first
run of the flow, on the search without the dither (commit 07ed536, 1197 cells, 18,444 um2), gave 0 violations,
setup slack of 0.932 and 3.660 ns, hold slack of 0.372 and 0.096 ns and 696.95 uW, of which 438 uW was the clock
alone (the same report with no input activity). Its worst setup path at the slow corner ran from ``comp_p``
into the running decode (``decoded[15]``), captured on the falling edge, and its worst hold path was a
register's enable loop (``dout[8]``). A run of the same logic with RTL that differed only in comments gave
the same reports to the last digit.

The slow corner's setup slack is the smallest margin. It is what the decode path leaves of the half clock
after the 10 ns that the constraints give the strobe and the comparator, so a slower comparator would need a
shorter decode path.

Limits of the figures
---------------------

The platform has one set of extraction rules, so both corners are timed with the same nominal parasitics,
and the slow corner is not given its larger wire capacitance. The power figure rests on the stated activity
and not on a simulation of the routed netlist.
