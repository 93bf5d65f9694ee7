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

Stacking loss moves the NTF zero to 0.74
   ``network_gain`` at tt measures a = 0.744 over a full stack, open and integrate cycle, against the 0.78 to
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
