Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Figures name the run that gave them.

Capacitor core and its benches
------------------------------

Pieces charged during reset in ``network_gain``
   The first run gave b = 0.66 instead of about 0.2. The bench held the input at its preset difference while
   the network was in reset, so the equalize switch and the input switches split the difference and left
   charge on the pieces. The input now stays at zero difference until reset ends (schematic, tt).

Operating point of ``weights`` failed
   With every network switch open, the pieces, the middle stack nodes and the gates had no DC path and
   ngspice could not find an operating point. The bench now holds the integrate switches closed while the
   top plates are held, which is also the state the network starts a conversion from.

Small weights read low by charge integration
   Integrating the holding sources' current with ``meas integ`` read the single-cmim halves 1 % to 1.6 % low
   against the unit halves, while a separate check of each cmim gave the expected values. The current spikes
   of the small halves are a few timepoints wide, so the trapezoid sum over the simulator's points misses part
   of their charge. The bench now leaves the top plates floating after sampling and reads each decision's
   step as a voltage, which is exact to the simulator's tolerance (schematic, tt: every top weight within
   0.03 LSB of nominal).

Stacking loss moves the NTF zero to 0.73
   ``network_gain`` at tt measures a = 0.730 over a full stack, open and integrate cycle, against the 0.78 to
   0.82 window of the plan. Stacking charges the bypass capacitor, the comparator gate and the gate wire from
   the pieces, and that charge is lost when the stack opens. Restoring 0.78 by unit count needs pieces of about
   48 units, 5.3 times the CDAC instead of the 4 times that the specification sets, so the pieces stay at
   36 units and the case stays open on the pending list.

SAR control and its d_cosim boundary
------------------------------------

A 47-bit output vector hung ngspice
   The Icarus shim of d_cosim moves at most 32 bits a port. The wrapper has two output vectors, the switch
   controls and the code. Icarus keeps ports in declaration order, so the split is safe.

Unknown-value checks failed on known values
   ``$isunknown`` on a concatenation returned 1 for known values in Icarus 13. The benches test
   ``(^{...}) === 1'bx`` instead.

Icarus limits in the benches
   Icarus 13 does not support unpacked array parameters, a string ``case`` failed at run time, and Icarus 12
   rejects ``return`` in a task. The benches use a weight function, if and else, and a wrapper task.

Correction registers became undefined in synthesis
   Registers written only by their reset became undefined constants in Yosys, and the netlist decoded an
   all-ones conversion as 2032 instead of 17392 while the RTL passed. The registers now load zero on every
   clock, and the logic tests run the same cases on the Yosys netlist.

Node names read as operators
   ``wrdata`` failed on nets named ``int`` and ``eq``, which ngspice reads as a function and an operator. The
   nets are named ``integ`` and ``equal`` wherever a bench reaches them.

Two clock edges from one transition
   An input bridge with a band between its thresholds gave Icarus two rising edges for every clock edge
   (0 to X, then X to 1). Both thresholds sit at half the supply.

Comparator
----------

Decision memory through the SR latch
   A NOR SR latch placed directly on the latch nodes made each decision alternate with the previous one over
   plus or minus 165 uV, because the NOR input capacitance follows the latch state. Equal-load inverters now feed a
   NAND latch, and the memory on a 1 kohm source is under 2 uV (``comparator_delay`` deck, schematic, tt).

Wrong operating point for the noise estimate
   With the clock simply held high, the DC solution is the latch's metastable point with the pair in triode, and
   ``.noise`` meant nothing. The noise bench holds the drains and latch nodes through 1 H inductors at levels
   taken from a transient in the same deck (1 MH inductors stopped the transient with "timestep too small").

Integration time taken from the clock edge
   Timing the integration phase from the clock edge counted the clock path and understated the noise at
   fast_hot by about 20 % against a transient check with injected noise. The bench times the drain ramp.

Noise over the limit in early sizings
   A 6 um / 0.3 um pair with 75 fF gave 460 uV at fast_hot, because the pair ran at high overdrive there. The pair
   is 28 um in 4 um fingers with a narrow, current-limiting tail. One-finger 20 um devices took 10.3 ns at
   slow_cold against 3.4 ns in 5 fingers, so every wide device uses 4 um fingers.

Truncated transient read as a result
   A slow_cold run stopped at the falling clock edge and still printed values. The deck now checks that the
   transient reached its end time, and sends intermediate ``meas`` output to /dev/null so that only the named
   figures are printed.

Wrong decisions on the floating gates (open)
   In the whole circuit at tt, about one decision in four with less than 10 mV on the gates goes the wrong way,
   for inputs up to 5 mV, while ``comparator_delay`` resolves 1 mV from a 1 kohm source. Strobing the comparator
   lifts the floating gates by about 120 mV of common mode, and the gates follow the drains during
   regeneration, because through the three stack switches in series they are stiff only through C_B and their
   own capacitance for the first nanosecond. ``adc_corners`` shows the result: 0.55 LSB of code error at
   slow_cold, where the decision is slower than that transient, and 6.5 LSB at tt and 11.8 LSB at fast_hot.
   Five changes were simulated on eight-conversion runs at tt (scratch runs, schematic), and none removed the
   errors: the drain integration capacitors removed (2 wrong of 14), an 8 um pair without them (2 of 15), PMOS
   cascodes under the pair (4 of 14), two more inverters between the latch and the SR latch (4 of 14), and
   stack switches four times wider with C_B doubled (6 of 16, then one-sided, as an offset of about 5 mV that
   follows a +1 decision). The errors are decided inside the comparator, so the next attempt is a comparator
   whose input pair is isolated from the regenerating nodes (a preamplifier stage or input sampling switches)
   at the same noise.

Input switch
------------

Unit arrays written in xschem syntax in a deck
   ``xload[15:0]`` in a plain deck makes one capacitor, so the load was one unit and the sampled error looked
   like 43 mV. The bench writes sixteen cmim lines.

Sequencing of the boosted gate and the bottom plate
   Pulling the bottom plate and the gate down on the same edge kicked the input while the switch was still on,
   and the cascode saw 1.43 V. When the pass PMOS turned off early, gate to bulk reached 1.36 V at fast_hot, and
   a floating bottom plate went to -0.1 V at the start of tracking. The cell now pulls the bottom plate down
   first, with the gate still tied to the top plate, holds the bottom plate at VSS until the gate has charged,
   and keeps the input device weak.

Unpowered operating point
   At slow_cold the unpowered operating point did not converge, and at tt it converged to a false state with
   milliamps flowing. The start-up bench starts its transient from rest with the input rising with the supply.

Clock edges above the rail
   Long-channel delay inverters and the NAND stack order undershot by 80 to 100 mV, and the kit's buf_4
   overshot TRACK by 35 mV at fast_hot. Minimum-length devices with cmim delay loads and the late input on top
   of each stack fixed the first. A 50 fF clock-route wire estimate on TRACK is in the bench. Overshoot of up to
   27 mV for 30 to 60 ps per edge remains, so the worst terminal pair is 1.347 V at fast_hot against 1.32 V.

Hold leakage at fast_hot (open)
   The switch leaks 9.4 nA at fast_hot against the plan's 1 nA. sg13_lv_nmos leaks about 2.9 nA/um there with
   its gate at 0 V and 0.9 V across it, and the 500 ohm limit at slow_cold needs at least 2.3 um. Meeting both
   needs the hold gate about 0.2 V below VSS, which is not built.

Whole circuit
-------------

Transient time
   The first eight-conversion runs took about 3 CPU-s a clock. ngspice drops the truncation tolerance to 1 when
   XSPICE devices are present; ``.options xtrtol=7`` restores the normal value. Most timepoints sit in the 2 ns
   after each clock edge, where the bridges, buffers and drivers switch. With reltol at 1e-3 for the
   whole-circuit benches the cost is about 55 CPU-s a microsecond (adc_corners, 6.8 us in 6 minutes at each
   corner). A reltol of 3e-4 gave the same five codes at 1.3 times the time, and 1e-3 moved one code by 1 LSB.

Operating point of the whole circuit
   With the pieces, the stack nodes and the gates floating until the logic's reset state reaches them, the
   operating point failed. The whole-circuit benches start from rest (``uic``) and hold reset for 100 ns.

Transient stopped during strobes
   Whole-circuit runs stopped with "timestep too small" during a comparator strobe: at 2.09 us at tt with the
   -1 dBFS tone at fs/128, at 8.94 us with the same tone shifted by 90 degrees, and at 5.56 us at fast_hot with
   the tone at fs/32. The error named the isolation diode of the input switch in one run and no cause in the
   others. Raising the iteration limit (itl4 = 50) did not help, and 1 Tohm from every node to ground
   (``rshunt``) cleared only the first. 1 Gohm on every node let the fast_hot run finish. It drifts a 0.7 pF gate
   by 0.3 mV of common mode in a conversion and a piece's voltage by 0.04 %, which is small against the
   comparator errors above but is still a numerical aid in the whole-circuit benches, not part of the circuit.
   With it, the 128-conversion run of ``make test`` still stops at 11.47 us, in the isolation diode of the input
   switch on the P side, the same in two runs, so the SNDR and power rows of adc_typical are not measured yet
   (open). A scratch run of the same deck with that diode removed from the input-switch netlist passed 13 us
   without a stop, so the kit's isolbox model (its forward diode ``dinner`` has a 100 nA knee) is where the next
   attempt starts: the well must stay in the schematic for the layout, so its bias has to be kept off the
   diode's forward region or its model reviewed.
