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
   36 units and the case stays open on the pending list. The crossed corners give 0.725 to 0.742
   (``make crossed``, schematic).

   Two more attempts shrank the bypass capacitor, which takes part of the lost charge (``network_gain`` at tt,
   schematic, in a copy with only C_B changed). A half-area C_B gave a = 0.749 with G = 3.97, at the edge of
   the 4.0 bound. No C_B at all gave a = 0.769 with G = 4.08, which breaks the passive-gain row, and the
   window is still missed because the comparator gate and the stack switches keep charging from the pieces.
   The one-unit C_B stays, a = 0.730 is the best figure that keeps G inside its row at every corner, and the
   model carries the zero as built.

Top plates broken by half-grid rounding
   The first extracted core failed LVS with two groups of TOPP and TOPN units cut off their rows. The unit
   centres lie on a half step of Magic's 5 nm grid, so a TopMetal1 join computed from one centre ended 5 nm
   short of a contact square computed from another. Every join now overlaps its contacts by 0.1 um, and each
   square is placed by its lower edge and an exact width (``signoff run signoff/cap_core.toml --only drc,lvs``).

CDAC tracks under the pieces
   With the CDAC below the pieces and every CDAC track run down under them, ``weights`` on the extracted core
   gave weight errors of +1.6 to +2.1 LSB for w256 and -1.2 LSB for w64, and an LSB of 1.27 mV against
   1.62 mV on the schematic (``signoff sim signoff/cap_core.toml weights``, tt, 10 samples). The pieces' bottom
   plates ride on the top plates while stacked, so every track under them coupled a weight's bottom plate to
   a top plate. The network's switches also sat at the foot of a 66 um channel, and their top-plate risers ran
   beside the gate risers. The CDAC now lies above the pieces with its tracks running up, and the switches
   have their own channel below the array (w256 within -0.14 to 0.27 LSB over 10 samples, LSB 1.484 mV).

Passive gain over 4 on the extracted array
   ``network_gain`` on the extracted core gave G = 4.19, then 4.06 once the switches had moved, against the
   specification's 3.5 to 4.0 (``signoff sim signoff/coast_shaper.toml network_gain``, tt). Rerunning the
   extracted deck with classes of wiring capacitance removed showed that the couplings between the P and N
   stacks across different levels (a top plate to the other stack's middle node or gate) moved G by 0.17,
   more than the middle nodes' capacitance to ground (0.04). They came from interleaved piece rows, from
   TOPP and TOPN buses crossing the pieces, from the two C_B cells in adjacent rows, and from neighbouring
   switch risers. The stacks now meet in one pair of rows at the same level, TOPP and TOPN run outside the
   array on opposite sides, each C_B sits beside its own bus, and the switches are ordered so that
   neighbours share a net or a level (G = 3.959, 3.960 and 3.927 at tt, slow_cold and fast_hot).

NTF zero lower on the extracted array
   ``network_gain`` on the extracted core gives a = 0.680 at tt (0.663 to 0.713 over the corners) against
   0.735 on the schematic, because the gates, the C_B bottom plates and the middle nodes now carry their
   wiring capacitance, and the stack charges it and loses it at each gate reset. The case stays open with
   the NTF zero window on the pending list.

Top-plate parasitic over the plan's 5 % of C_T
   On the first drawn core the weights bench read an LSB of 1.484 mV against 1.623 mV on the schematic, a
   top-plate parasitic of about 9 % of C_T with the stacked pieces' plates included (``signoff run
   signoff/cap_core.toml``, tt). The full scale shrank with it, and ``adc_corners`` at tt on that core
   reached 543.5 LSB in one counted conversion, the end of the code range, where the schematic peaks at
   497.5 LSB. TOPP carried 121 fF of wiring, 41 fF of it to VSS and 19 fF to TOPN, because the CDAC rows
   alternated between the sides and each side left the array on four TopMetal2 stubs.

   The attempts below were compared on the couplings of ``signoff extract signoff/cap_core.toml``, the LSB
   of ``signoff sim signoff/cap_core.toml weights --samples 2`` and G and a of ``signoff sim
   signoff/coast_shaper.toml network_gain`` at tt, slow_cold and fast_hot, all on the extracted core. LVS
   matched in every extraction. DRC was run on the kept layout only (zero violations).

   .. list-table::
      :header-rows: 1
      :widths: 34 9 9 9 10 20 9

      * - Layout
        - TOPP to VSS (fF)
        - TOPN to VSS (fF)
        - TOPP to TOPN (fF)
        - LSB (mV)
        - G at tt, slow_cold, fast_hot
        - a at tt
      * - First cut, alternating rows
        - 41.2
        - 40.1
        - 19.3
        - 1.484
        - 3.959, 3.960, 3.927
        - 0.680
      * - Sides grouped 3 um apart, each side's rows strapped and taken out on one stub, buses on opposite
          sides
        - 31.6
        - 43.9
        - 3.3
        - 1.508 to 1.509
        - 3.957, 3.956, 3.925
        - 0.682
      * - Same, CDAC moved 3 um further from the pieces
        - 34.5
        - 44.1
        - 3.3
        - not run
        - not run
        - not run
      * - Same as the second, straps two columns further in
        - 32.1
        - 44.4
        - 3.3
        - not run
        - not run
        - not run
      * - Both buses on the right, the N side's C_B moved beside them
        - 31.6
        - 42.0
        - 3.8
        - 1.512 to 1.514
        - 3.937, 3.960, 3.939
        - 0.687
      * - Second layout with unit contacts of 2.0 um
        - 32.2
        - 43.6
        - 1.8
        - 1.510 to 1.512
        - 3.955, 3.953, 3.922
        - 0.682
      * - Both buses on the right with unit contacts of 2.0 um (kept)
        - 32.2
        - 41.7
        - 2.3
        - 1.514 to 1.516
        - 3.935, 3.957, 3.936
        - 0.687

   Grouping the sides removed most of the coupling between TOPP and TOPN. Moving the CDAC away from the
   pieces cut TOPP to A1 from 5.1 to 2.9 fF but added more to VSS, because every spread row opens more of
   the substrate to the TopMetal wires, so it was dropped. The smaller contacts cut the coupling of each
   top plate to its own units' Metal5 margins by about 11 fF a side, yet raised the LSB by 0.2 % only.
   The kept layout leaves the LSB at 1.515 mV, short of the 1.575 mV aimed at, and TOPP and TOPN at 32 and
   42 fF to VSS, against 15 fF aimed at. Extractions of the GDS with both buses on the right, before the
   contacts shrank, with parts of it erased, put the remaining VSS load at about 12 fF a side in the units'
   own rows, 3 fF (TOPP) and 8 fF (TOPN) in the dummy ring, about 9 fF a side in the switch channel and
   8 fF (TOPP) and 13 fF (TOPN) in the buses beside the array. This is open.

Linearity lost on the extracted core
   With the drawn core in every whole-circuit bench, ``linearity`` gave 0.396, 0.438 and 0.671 LSB at tt,
   slow_cold and fast_hot (``make test`` in a clean clone), against 0.023 LSB at tt on the schematic core
   with the same comparator (``signoff sim --schematic``). The attempts below were run with ``signoff sim
   signoff/coast_shaper.toml linearity`` on the extracted core at tt unless a corner is named.

   #. The extracted netlist coupled the P stack's middle node A1 by 0.35 fF and its bottom plate B1 by 3.7 fF
      to the P side's CDAC bottom plates, because the last piece row sat next to the first CDAC row. A
      Metal5 shield strip on VSS between the two rows took only a third of the A1 coupling away (Magic
      still sees the MIM top plate's edge over it), so a row of dummy units now separates the pieces from
      the CDAC, and no middle node or gate couples to a bottom plate. The linearity did not improve
      (0.611 LSB), so this was not the cause.
   #. Magic adds about 0.45 fF between every CDAC cell's top plate and its own bottom plate (the TopMetal1
      contact and the row's TopMetal1 joins over the Metal5 margin), whatever the cell's size. That is 1 %
      of a unit but 21 % of a 1.15 um cmim, so the weights 8 to 0.5 read 0.12 to 0.18 LSB heavy
      (``scripts/drawn_weights.py`` on the extraction). A scratch rerun with every top-plate to bottom-plate
      coupling set to 1.06 % of its cmim gave 0.021 LSB, which confirmed the cause. The cmims of weights 8,
      4 and 2 were shrunk to 3.32, 2.305 and 1.57 um so that cmim and fringe together keep their weights.
      Weights 1 and 0.5 are minimum cmims and cannot shrink, so the decoder takes them at their drawn
      1.17 and 0.59 LSB (37 and 19 in LSB/32). Result: 0.197 LSB.
   #. The halves of weights 256 and 128 then read 0.15 and 0.18 LSB light against the LSB array, from
      their share of fringe and their coupling to the other side's top plate. The first unit pair dealt to
      each of those halves was drawn 5 to 15 nm wider. Result: 0.088 LSB at tt, 0.141 LSB at fast_hot.
   #. The same trims on the halves of weights 64, 32, 32 and 16 left every decision within 0.01 LSB of the
      decoder. Result: 0.050 LSB at tt and 0.113 LSB at fast_hot. Most of what remained followed the sign
      of decision 11: the termination moved at the falling edge where the stack also opened, so the stack
      switches took a charge that depended on that decision, and the step as taken was 0.623 LSB at tt
      and 0.630 LSB at fast_hot against 0.585 LSB from the capacitances.
   #. The stack now opens at rise 14, half a clock after decision 11, and integrate closes at fall 14
      (``rtl/sar_control.sv``). Result: 0.014 LSB at tt, 0.081 LSB at fast_hot, 0.378 LSB at slow_cold.

   At slow_cold the error sits at the two inputs of -0.1975 and +0.1975 V (-0.371 and +0.378 LSB), where one
   side's top plate tracks near 0.55 V. There the stack switches, with 1.08 V on their gates at -40 C,
   hardly conduct, and the gates settle toward the top plates with a time constant of tens of nanoseconds,
   through tracking and through every decision (the gate moved from -140.6 to -163.5 mV over the last
   60 ns before the first strobe, against -167.7 mV at tt). The stack takes its share of the sampled charge
   late, and decision 3 was taken on gates about 11 mV away from where the top plates put them. The earlier phase timing gives
   the same 0.352 LSB (a scratch run of the same decks with the earlier control), so this is the stack
   path, not the new timing.

   Wider stack switches settle it, but raise the passive gain. Scratch runs of the same slow_cold decks
   with the extracted netlist's stack switches scaled (and their drivers with them) took the deviation of
   the -0.1975 V point from the line through its neighbours from 0.386 LSB to -0.068 LSB with all three
   switches of each side four times wider, and to 0.043 LSB with the outer two four times and the middle
   one twice as wide. ``network_gain`` on the same netlists at tt gave G = 4.003, 3.987 and, with only the
   outer two widened, 3.979, against 3.957 as drawn, and slow_cold already stands at 3.976 against the
   specification's 4.0. A layout with the outer switches in four slots and the middle ones in two passed
   DRC and LVS at 48,655 um2.

   That layout was then taken through ``signoff sim`` with C_B grown to 1.3 units (4.755 by 6.2 um) and the
   STACK_OFF inverter widened to 2 and 1 um. ``linearity`` gave 0.030, 0.122 and 0.123 LSB at tt,
   slow_cold and fast_hot, G was 3.919, 4.043 and 3.927 and a 0.651, 0.666 and 0.643, and
   ``comparator_delay`` 1.21, 3.59 and 0.67 ns. Once the switches settle, G at slow_cold rises well past
   its former 3.976, so C_B would have to be about 1.6 units, with a near 0.63. With C_B at 1.6 units
   (5.15 by 7.1 um) the drawn weights stayed within 0.01 LSB of the decoder without a new trim, G came to
   3.860, 3.972 and 3.868 at tt, slow_cold and fast_hot with a at 0.642, 0.657 and 0.634, but ``linearity`` still gave
   0.123 LSB at slow_cold and 0.124 LSB at fast_hot, where the wider switches had worsened it from
   0.081 LSB. The change was not kept, and ``static_linearity`` stays on the pending list for slow_cold.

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

Start-up search
---------------

Calibration error over 0.15 LSB at the ten seeds
   With 32, 32, 16 and 16 conversions a sign, the ten-seed run gave ``cal_error_lsb`` from 0.032 to 0.318 LSB,
   four seeds over 0.15 LSB and the worst at seed 6, always on w256 (``signoff sim signoff/coast_shaper.toml
   model --corner tt --samples 10 -j 2 --out build/signoff/model_seeds``, model). The bench now writes each
   loop's parameters into its run folder, and ``scripts/search_study.py`` reruns the search on them. The study
   showed three causes. The comparator noise (0.14 LSB rms) and the kT/C noise (0.04 LSB rms) are too small to
   break the loop's limit cycles, so a block keeps a bias that a longer block does not remove, and eight times
   the former lengths brought the drawn rms only from 0.154 to 0.088 LSB (the study with its lengths changed).
   Each stored word enters every later weight, w32's four times in w256, and with it the rounding of the words
   to LSB/32, worth about 0.04 LSB rms on w256. And the loop passes 0.34 of its quantization error at DC, about
   0.12 LSB rms a conversion, so 4096 clocks leave w256 near 0.06 LSB rms even with white errors.

   The three attempts below are rated on the same run's loops by the larger error of the two offset signs, at
   each loop's own noise seed (the bench's figure) and over 30 further noise draws of each loop, and on the
   loops of the three corner runs (``signoff sim signoff/coast_shaper.toml model --corner X --samples 0 --out
   build/signoff/model_X``).

   The first attempt split the count as the chain asks, 64 conversions a sign for w32 and 16 for the others
   (3860 clocks). It gave 0.155 LSB at seed 3, 0.212 LSB at fast_hot and 0.133 LSB rms over the draws (95 %
   below 0.228 LSB). The lengths were kept, because a longer w32 block is where the chain needs it, but they
   do not hold the row.

   The second attempt also carried the fraction that each rounded word leaves into the next weight's sum. It
   gave 0.124 LSB at the ten seeds, within the row, but 0.180 LSB at fast_hot and 0.133 LSB rms over the draws
   (95 % below 0.233 LSB), so the pass at the ten seeds belongs to those noise draws. The carry was kept,
   because it removes a known error for a 10-bit register.

   The third attempt added the dither of decision 10 (see the start-up search's rules), taken off at its
   nominal weight and carried by both blocks of a weight. It gave 0.155 LSB at seed 3, 0.088 LSB at the corners
   and 0.095 LSB rms over the draws (95 % below 0.166 LSB), and it is the rule built. The row still misses at
   seed 3 by 0.005 LSB and in about one draw in ten, and the work stopped there. Forcing decision 11 from the
   LFSR in place of its comparison was tried first and dropped, because the dither then sits in the
   quantization error, the quantizer's step doubles and the drawn spread grew. Presets of decision 9 or 11,
   pairs of presets, and an ideal uniform dither of ±1.2 LSB in the model gave no smaller spread than decision
   10 alone.

Comparator
----------

Decision memory through the SR latch
   A NOR SR latch placed directly on the latch nodes made each decision alternate with the previous one over plus
   or minus 165 uV, because the NOR input capacitance follows the latch state. Equal-load inverters now feed a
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

Wrong decisions on the floating gates, a simulator artifact
   In the first whole-circuit runs about one decision in four with less than 10 mV on the gates went the wrong
   way, and ``adc_corners`` gave 6.5 LSB of code error at tt and 11.8 LSB at fast_hot. The comparator was not at
   fault. At reltol 1e-3 the accepted timepoints through the latch's regeneration were 110 to 480 ps apart, and
   Gear integration with steps that long damps the latch's unstable mode (Review of the first cut, section F1), so
   the simulated latch stayed metastable or tipped the wrong way while the truncation-error control saw a smooth
   waveform. Five comparator changes were simulated against it (drain capacitors removed, an 8 um pair, PMOS
   cascodes, two more inverters before the SR latch, wider stack switches with C_B doubled) and none removed the
   errors, because all five were measured on the artifact and say nothing about the comparator. Every
   whole-circuit deck now forces timepoints 100 ps apart from 0.3 to 4.3 ns after each clock rise, from a PWL
   source on a node of its own, and uses the KLU solver. Each run fits the comparator's threshold to its own
   decisions and prints the largest distance of a wrong decision from it (``wrong_decision_max_mv``). On the
   ``adc_corners`` runs of this deck (schematic, 12 conversions, 143 strobes each) the worst is 0.29 mV at tt,
   0.55 mV at slow_cold and 0.48 mV at fast_hot, and the code error after the gain and offset fit is 0.87, 0.70
   and 0.73 LSB. Over the 128 conversions of ``adc_typical`` at tt, 67 of 1408 decisions lie on the wrong side, by
   at most 1.45 mV, which is the strobe's kick on the gates and not the time step.

Gate input lost around the flip of the delay bench
   The first version of the stack-path delay bench opened and closed the stack around the input flip, in the
   converter's order. The floating middle stack nodes took unequal charge injection from the six switches, and
   the gates held 0.96 to 0.99 mV instead of 1 mV. Holding the gates on the top plates through the gate reset
   during the flip instead was too slow, because the gate-reset switch is weak at mid-rail. The bench now keeps
   the stack closed and lets the flip reach the gates through the stack path, as a DAC step does, and checks
   that the gates hold 0.8 to 1 mV before the measured strobe (``comparator_delay``, schematic, tt).

Strobe kick on the stack path slowed the decisions at slow_cold
   Fed through a copy of its stack path, the comparator took 6.63 ns at 0.45 V common mode and did not decide
   at 0.50 V within the clock phase (``comparator_delay`` at slow_cold, schematic). When the tail turned on,
   its rise pushed charge through the pair's gate capacitance onto gates that hold only C_B and their own
   capacitance for the first nanoseconds. The gates' common mode rose by 110 to 130 mV, which left the PMOS
   pair with almost no overdrive at -40 C, and the kickback through the drains took half the input in the
   first nanosecond. The stack switches conduct little at mid-rail at that corner, so the gates also still
   carried up to 0.4 mV of the previous decision's reset kick at the next strobe. Five changes were tried on
   a scratch copy of the bench with the 0.45 and 0.50 V copies of the P sign, at slow_cold:

   #. 8 fF from each drain to the opposite gate, against the pair's gate-drain capacitance. The common-mode
      kick grew, 0.45 V took 10.1 ns and 0.50 V decided the wrong way. Dropped.
   #. 8 fF from the clock inverter's output (clkb) to each gate, which falls as the tail rises and takes the
      charge back. 3.25 and 4.30 ns.
   #. The same with 14 fF. 2.61 and 3.07 ns, but the previous decision's kick now overshot and the 0.50 V
      copy held 1.05 mV at its strobe, so the compensation is past its balance.
   #. 20 fF from clkb with 6 fF drain cross-coupling. 2.67 and 3.13 ns, no better than clkb alone.
   #. 11 fF from clkb to each gate. 2.85 and 3.54 ns. Kept.

   With the fifth change in the schematic, ``comparator_delay`` gives 1.20, 3.35 and 0.67 ns at tt, slow_cold
   and fast_hot, with a kick of 60, 31 and 137 uV in the first 100 ps. The two capacitors add 11 fF to each
   gate, so ``network_gain`` at tt moves from a = 0.730 to 0.722 and from k_r = 0.938 to 0.923, and
   ``comparator_noise`` at fast_hot gives 252.8 uV against 253 uV before (signoff sim, schematic). In the whole
   circuit ``adc_corners`` then leaves none of its 143 decisions on the wrong side of the fitted threshold at tt,
   slow_cold or fast_hot, where the clean-clone run before the change had them at up to 0.67, 1.20 and 0.96 mV,
   and its code error after the fit is 0.64, 0.71 and 0.71 LSB (signoff sim, schematic).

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

Input-dependent turn-off bent the sampled value
   The first cut pulled the bottom plate, which is also the switch's bulk, down to VSS before the gate, so the
   gate fell from input + VDDA to VDDA with the bulk at 0. A low input was still conducting when the bulk fell
   and a high one was already off, and the charge left on the top plate depended on the input. The first
   conversions at nine DC inputs bent by 0.232 LSB at tt (``linearity``, schematic), and the third harmonic
   held the 128-conversion SNDR at 65.7 dB. On a differential scratch bench of the two switches alone (2.52 pF
   of cmim a side, 11 DC inputs, held value read 8 to 25 ns after the edge), the first cut bent by 0.233, 0.223
   and 0.068 LSB at tt, slow_cold and fast_hot. Six sequences were tried, the first five on a three-input
   scratch deck:

   #. The pass gate released from the bulk and carried to the top plate by a PMOS on the gate, with an NMOS
      clamping the gate to the bulk. The pass gate floated down with the bulk, the pass PMOS stayed on and the
      pull-down dragged top, gate and bulk down together, to -0.33 V on the bulk. Dropped.
   #. The same with a 10 fF kick capacitor from the gate-reset drive onto the pass gate and a 4 ns bottom-plate
      delay. The gate reaches the bulk within 0.5 ns with the bulk still at the input, and the scratch bench
      bends by 0.0003, 0.0008 and 0.0002 LSB. Kept, but it put 1.58 V across two terminals at fast_hot.
   #. A latch between the top and bottom plates with its own kick inverter and the pull-down delayed to the
      bottom-plate reset. The kick lifted the whole floating group, so the latch did not flip. Dropped.
   #. The third with an opposite 20 fF kick on the gate. It flipped, but with 0.05 V in the gate's charge lifted
      the bulk and gate to 0.55 V and the switch conducted again. Dropped.
   #. The third with 390 fF from the bulk to VSS and a 0.5 um input device. Turn-off failed at 0.05 V in.
      Dropped.
   #. The fifth with a wider clamp, a narrower pull-up and a 29 fF kick. At tt the charging PMOS turned on once
      the gate sat at the input and lifted the floating group, and at fast_hot the switch did not turn on at
      the start of tracking. Dropped.

   With the second sequence in the whole circuit, ``linearity`` gives 0.024 LSB at tt, 0.028 LSB at slow_cold and
   0.044 LSB at fast_hot (signoff sim, schematic), and ``adc_typical`` 87.2 dB at tt.

Device stress of the gate-first turn-off
   The second sequence above put 1.58 V across ``Mpass_low`` (its gate at 0 V, its drain risen with the pass gate
   to input + VDDA) and up to 1.42 V across ``Mcascode`` (the cascode node pulled to VSS while the gate still sat
   at input + VDDA) for about 1 ns after each sampling edge, against 1.32 V. The kick capacitor also lifted the
   gate-reset drive 80 mV above VDDA at fast_hot, and the 1 um delay inverter dipped below VSS. Every attempt
   below puts an NMOS cascode with its gate at VDDA under ``Mpass_low`` and moves the delay inverter to 0.5 um
   with 48 fF, which cleared the first and last faults. Stress is the largest voltage between two terminals of
   any device, and the residual is that of the differential scratch bench, both at tt, slow_cold and fast_hot:

   #. A 15 fF kick on a node of its own with a strong inverter, and the pull-down two inverters later through a
      10 fF delay, with a narrower ``Mgate_off``. Stress 1.267, 1.381 and 1.356 V (``Mcascode`` at slow_cold),
      residual 0.0007, 0.0079 and 0.0007 LSB. Dropped, because at slow_cold the gate stalled near the top plate.
   #. The first with a 1 um pass PMOS, a 2 um clamp and a 20 fF kick. Stress 1.267, 1.270 and 1.364 V, residual
      0.0034, 0.0176 and 0.0094 LSB. Dropped for a 0.005 LSB target that is tighter than the converter needs.
   #. The second with a 40 fF kick, an early bleed and the cascode clamp driven from the kick. Stress 1.334,
      1.391 and 1.415 V (``Mpass``, gate to pass gate). Dropped.
   #. The second with a 30 fF kick and ``Mpass_low`` driven from TRACK itself, so it lets go before the kick.
      Stress 1.232, 1.235 and 1.348 V, residual 0.0028, 0.0156 and 0.0074 LSB. Kept.

   The cell is the fourth attempt. In the whole circuit ``linearity`` gives 0.026 LSB at tt, 0.042 LSB at
   slow_cold and 0.044 LSB at fast_hot, and ``bootstrap_startup`` gives an on-resistance of 443 ohm at slow_cold
   (signoff sim, schematic). The 1.348 V left at fast_hot is the overshoot of the clock edges at 1.32 V, the
   same as in the first cut (below).

Unpowered operating point
   At slow_cold the unpowered operating point did not converge, and at tt it converged to a false state with
   milliamps flowing. The start-up bench starts its transient from rest with the input rising with the supply.

Clock edges above the rail
   Long-channel delay inverters and the NAND stack order undershot by 80 to 100 mV, and the kit's buf_4
   overshot TRACK by 35 mV at fast_hot. Minimum-length devices with cmim delay loads and the late input on top
   of each stack fixed the first. A 50 fF clock-route wire estimate on TRACK is in the bench. Overshoot of up to
   27 mV for 30 to 60 ps per edge remains, so the worst terminal pair is 1.347 V at fast_hot against 1.32 V.
   TRACK itself, from the kit's buf_4 through the 50 fF route, reaches 1.338 V, so the cell alone cannot bring
   this pair under 1.32 V at that corner (open).

Clock overshoot at every 1.32 V corner
   ``make crossed`` shows the largest voltage between two terminals above 1.32 V at every crossed corner with a
   1.32 V supply: 1.361 V at ss and -40 C, 1.352 V at ff and -40 C, and 1.351 V at ff and 105 C with the slow
   passives (schematic). A scratch rerun of the ss, 1.32 V, -40 C deck that printed every terminal pair put the
   worst on ``track_p`` against VSS (1.361 V), with TRACK itself at 1.355 V from the kit's buf_4 through the
   50 fF route. The cause is the clock-edge overshoot of the entry above, which follows the supply and not the
   MOS corner, and it is largest with slow devices in the cold. Open, with the fast_hot case.

Hold leakage at fast_hot
   The switch leaks 9.4 nA at fast_hot against the plan's first figure of 1 nA. sg13_lv_nmos leaks about
   2.9 nA/um there with its gate at 0 V and 0.9 V across it, and the 500 ohm limit at slow_cold needs at least
   2.3 um. The leak flows only while the input terminal is the lower one, so the error it leaves depends on the
   signal and is judged on the whole circuit instead: the first conversions of ``linearity`` at fast_hot stay
   within 0.044 LSB of a straight line, the input extremes included, against the 0.1 LSB row (signoff sim,
   schematic).

Whole circuit
-------------

Transient time
   The first eight-conversion runs took about 3 CPU-s a clock. ngspice drops the truncation tolerance to 1 when
   XSPICE devices are present; ``.options xtrtol=7`` restores the normal value. Most timepoints sit in the 2 ns
   after each clock edge, where the bridges, buffers and drivers switch. With reltol at 1e-3 for the
   whole-circuit benches the cost was about 55 CPU-s a microsecond (adc_corners, 6.8 us in 6 minutes at each
   corner). A reltol of 3e-4 gave the same five codes at 1.3 times the time, and 1e-3 moved one code by 1 LSB.
   The timepoints that now resolve each decision window raise the cost to about 86 CPU-s a microsecond with KLU
   (adc_corners at tt, 6.8 us in 584 s).

Operating point of the whole circuit
   With the pieces, the stack nodes and the gates floating until the logic's reset state reaches them, the
   operating point failed. The whole-circuit benches start from rest (``uic``) and hold reset for 100 ns.

Transient stopped during strobes
   Whole-circuit runs stopped with "timestep too small" during a comparator strobe at tt and fast_hot, and the
   first cut put 1 Gohm from every node to ground (``rshunt``) to keep them going. The shunt was not part of the
   circuit and was not harmless. It drained about 0.45 nA from each gate and piece at mid-scale, moved the gates'
   common mode by 14 mV, and took the typical SNDR from 66.6 dB to 55.7 dB (Review of the first cut, section F4).
   It still did not stop the 128-conversion run from ending at 11.47 us in the isolation diode of the input
   switch. With timepoints forced through every decision window and the shunt removed, every whole-circuit run of
   this deck has reached its end time, which points to the same stepped-over regeneration as the wrong decisions
   above: ``adc_corners`` at tt, slow_cold and fast_hot, the eight segments of ``adc_typical`` and the nine
   ``linearity`` runs at tt.

The 128-conversion record does not fit CI
   With the decisions resolved a conversion costs about 43 CPU-s at tt (``adc_corners``, 6.8 us in 584 s), so
   136 conversions in one ngspice process take over 90 minutes. The loop's pole is near zero and reset clears
   the pieces, so the record is built from segments. ``adc_typical`` runs eight segments side by side, each
   from reset with eight lead-in conversions before its 16 kept ones and the tone's phase continued, and stitches
   the kept codes. On a loaded machine the eight segments took 21 minutes of wall time. ``make continuous`` runs
   the same tone as one 136-conversion record for comparison. With the first-cut input switch at tt, the
   continuous record gave 66.63 dB and the stitched one 65.70 dB, both set by the third harmonic. Of the 128 kept
   codes 116 are the same in both, and the other 12 differ by one LSB with alternating signs inside two segments
   half a tone period apart, which is the loop moving its quantization error, not a lost state (scratch
   comparison of the ``codes.txt`` of both runs, schematic). The continuous run took 3926 CPU-s. With the mended
   switch the continuous record gave 91.58 dB against 99.12 dB stitched, both the third-harmonic bin alone, and
   120 of the 128 codes were the same, the other 8 off by one LSB (6218 CPU-s).

The main job on a fresh clone
   Once the models configuration named the drawn layout for ``cap_core``, ``make`` in a fresh clone stopped with
   "layout of cap_core: there is no file build/layout/cap_core.gds", because the ``main`` target built the
   netlists and the logic but not the layout (``continuous``, ``mismatch`` and ``crossed`` had the same gap). The
   main job also printed nothing for its 40 minutes. Every target that simulates the core now builds the layout
   first, and ``make`` follows the bench's log so that each segment is reported as it ends.

Counted conversions off the tone's eighths
   The first version of the whole-range ``adc_corners`` took the first valid strobe to come at rise 19
   (593.75 ns), but it comes at rise 21 (656.5 ns), so the counted samples landed 5.6 degrees off the eighths of
   the 250 kHz tone and the kicked first conversion sampled only 0.79 V, short of full scale. The tone's phase
   (153.28125 degrees) now comes from the measured strobe.

NTF zero fitted on an unexcited record
   Fitted on the top plates over 11 conversions with no kick, the zero came out 0.002 ± 0.118 at tt (extracted
   core, scratch run), because the pieces hold only about 100 uV and an unmodelled term of about 20 uV
   dominates. With the kicked first conversion and the top plates read as the integrated voltage, slow_cold
   gave 0.129 ± 0.028 with b = 0.370, because the integration has not settled when integrate opens there. The
   bench now kicks the first conversion past full scale and reads the four pieces (document Whole-circuit
   corners, section NTF zero).

CPU time that was wall time
   ngspice 45's own timers ("Total analysis time", "Total elapsed time" and ``rusage totalcputime``) all read
   about 5.06 s for two runs sharing one core that used about 2.5 CPU-seconds each, so they give wall time. An
   inline ``shell awk`` on ``/proc/$PPID/stat`` in a ``.control`` block failed too, because ngspice substitutes
   ``$`` variables and strips quotes. Each deck now calls ``scripts/ngspice_cpu.py``, which climbs from its
   shell to the ngspice process and prints that process's own user and system time from ``/proc``. The line
   can land on the same line as ngspice's progress text, so ``bench_times`` matches it anywhere in a line.

Cost of a conversion not at 50 CPU-seconds
   Forcing corners 200 ps apart after the eleven strobe rises only, in place of 100 ps after every rise, cut
   a conversion by about a third with every code and decision unchanged at tt and slow_cold (document
   Conversion cost). In the clean-clone CI run that followed, fast_hot showed wrong decisions 1.016 mV
   (``adc_corners``) and 0.650 mV (``linearity``) from the fitted threshold, where the same benches with
   corners 100 ps apart had none, and ``linearity`` moved from 0.081 to 0.089 LSB. The latch regenerates
   fastest at fast_hot, so 200 ps corners let the step control step over its regeneration again. The windows
   keep the eleven strobe rises with corners 100 ps apart, which gave 0.548 LSB, 0.081 LSB and no wrong
   decision at fast_hot again, and the window check now requires 100 ps. A frame of ``adc_corners`` at tt then
   costs about 101 CPU-seconds on a loaded machine against about 116 before, so the aim of 50 is not reached.
   A 4 ns maximum step in place of the 1 ns print step cut the timepoints of a first conversion by 10 % with
   the same codes, but its CPU time stayed within the spread of the shared machine, so the deck keeps its 1 ns.

Reset during operation
   With CAL_EN low the logic holds integrate and equalize closed only while RST_N is low and for about three
   clocks after its release. At slow_cold these transmission gates clear the pieces slowly, and every bench
   reset once, at power-up, with the pieces empty, so none showed it. Pulled low for 100 ns once decision 7
   is strobed (``make reset``, slow_cold, extracted core), RST_N left 17.0 mV on the pieces at a +0.3 V input,
   and the first two codes were 47.7 and 9.4 LSB off; at +0.8 V it left 44.8 mV, the first five codes sat at
   the end code and the sixth was 6.3 LSB off. After 0.6 us the pieces held 1.0 and 2.7 mV and one code was
   off; after 1.1 us they held 0.1 and 0.2 mV and every code was within 2 LSB. The Ports tables of the
   datasheet and the README now give the 1.1 us and the conversions to discard after a shorter reset.

Reset while the input is tracked or during the first decisions
   While RST_N is low the logic holds the stack open and the gate reset off, so the comparator gates keep the
   charge that they held when RST_N fell. ``make reset`` lets RST_N fall 10 ns after rise 9, once decision 7 is
   strobed, when the gates hold little more than the residue. Until the first decisions have taken off most of
   the sampled input they hold about as much as during tracking, and the one gate reset of the tail frame after
   the release does not clear it. At +0.8 V (the same bench with its fall moved, slow_cold, extracted core, each
   fall run once): falling 7.5 ns after rise 2, while the input is tracked, RST_N left 321 mV on the gates
   through the reset and the first code was 3.41 LSB off after 1.32 and 2.32 us low; falling 10 ns after rise 3,
   during decision 1, it left 463 mV from 661 mV at the fall, and the first code was 2.28 LSB off after 1.29 and
   2.29 us low. The next codes were within 0.59 LSB, and the pieces held 0.06 mV or less. The Ports tables of the
   datasheet and the README give the 1.1 us for a reset that falls once decision 7 is strobed, and say that at
   least the first conversion after a reset at any other time is to be discarded.

Code-error row read as the whole range
   The datasheet's code-error row said "whole range" for the 8 conversions of ``adc_corners``. A longer
   record at slow_cold exceeds its 2 LSB, because the stack's dead zone adds to the shaped quantization error
   at inputs that those 8 conversions do not sample; no bench of the project runs such a record. The row now
   names its record, and the datasheet's known limits say that longer records at slow_cold exceed 2 LSB.

Sampled value
-------------

Levels sharing one transient
   The first ``sampling`` deck converted several levels in one transient, each with a reset, track, hold and
   read cycle. At slow_cold the integrate and equalize switches left up to 56 mV on the pieces after a 62.5 ns
   reset and 29 mV after 187.5 ns, and -0.1975 V sampled after other levels read up to 0.24 LSB apart
   (extracted core, scratch runs). Each level now has its own deck, which starts from rest.

Reading the top plates at the sampled level
   Read with the top plates still at the sampled level, the open input switches at fast_hot leaked about 0.2 LSB
   in 100 ns at ±0.79 V, and at slow_cold the read came out about 0.08 LSB short of ``linearity`` at ±0.1975 V,
   because a voltage read at the sampled level is not the charge that a conversion reads near the common
   mode. The bench now applies the level's code one clock after the sampling edge and reads the residue where
   ``linearity`` does.

Decoding every decision
   With all eleven decisions in the level's code, slow_cold errors jumped by up to 0.12 LSB between levels
   4.5 mV apart, because the capacitor corners do not scale the small cmims' fringe and the decoder holds the
   typical drawn weights. The code now uses only the five weights built of whole units (256 to the redundant
   32). At slow_cold the bench still reads the bump 0.07 to 0.09 LSB smaller than ``linearity`` at -0.1975,
   0 and +0.1975 V, most likely the small cmims' drift against the decoder, which ``linearity`` includes.

Third harmonic of the typical record
   The continuous 136-conversion record on the extracted core gave 78.00 dB with a third harmonic of
   -78.56 dBc, against 89.6 to 92.8 dB and -89.6 to -92.8 dBc from an ideal loop with the same a, b and G fed
   the record's own sampled values. The sampled top plates follow the stimulus within -103.4 dBc, so the
   harmonic arises after sampling. A scratch analysis of that run's waves and codes (not committed) read, for
   every conversion, the top plates 10 ns after the sampling edge, the top plates and gates 50 ps before each
   strobe, and both 1 ns before integration, and found:

   - The CDAC is linear. The sampled value less the residue follows the code within 0.016 LSB rms, and the
     decision steps on the top plates match the decoder within 0.01 LSB.
   - The decisions follow the gates. Given the loop term read at the end of a conversion, a SAR with the
     measured steps and a 0.27 LSB threshold gives the record's code in 122 of 128 conversions, and only 6 of
     1507 decisions disagree with the gate voltage before their strobe.
   - The gates' lag behind the top plates is 0.125 LSB rms at decision 1 and 0.010 LSB at decision 7, well
     inside the redundancy.
   - The loop term u (gate voltage over k_r less the top plates, G v in the loop equations) follows
     u[n+1] = 0.688 u[n] + 0.683 r[n] only with a term in the next sampled input x (in LSB):
     0.00095 x - 0.00036 x^3 / 500^2. With the cubic the fit leaves 0.039 LSB rms, without it 0.055 LSB.

   At the -1 dBFS crest (537 LSB) the cubic is -0.22 LSB. It sits in the pieces' state, so it reaches the code
   through 1 / (1 - p z^-1), unshaped, and its third harmonic alone is about 0.055 LSB, or -80 dBc. A loop
   with the measured steps, threshold, a, bG and these terms, run at 120 random tone phases of a 128-conversion
   record, gives a median of 79.9 dB (5 to 95 %: 77.3 to 84.5 dB) and a third harmonic of -81.4 dBc (one run in
   twenty above -78.0 dBc), against 84.7 dB and -88.9 dBc without the input terms and 94.4 dB and -94.8 dBc with
   an ideal half-LSB quantizer. On a 4096-conversion record the terms give -82.4 dBc against -94.3 dBc.

   The cause is therefore an input-dependent, nonlinear charge that the pieces take while the stack tracks the
   input with the top plates. Most likely it is the junction capacitance of the stack switches on the middle
   and gate nodes, which rides on the input and varies with it, but no run has separated the nodes yet. The
   remaining gap to the ideal loop is the quantization pattern of a noiseless record, set by the drawn weights
   of the last two decisions (1.17 and 0.59 LSB) and the comparator's threshold. The repair belongs to the stack
   switch's (less junction on the middle nodes, or junctions that do not follow the input), and the model does
   not yet carry the term.

Planted faults
--------------

Hold-state slips that the model does not see
   The first candidates for the planted fault on the model's SNDR undid the input switch's hold state, each
   in a copy of the tree with the model run at fast_hot (``signoff sim`` of ``model``, scratch runs): the bulk
   reset's gate tied to VSS, so the bulk is never pulled down in hold, gave a droop of 0.38 LSB/us at
   ±0.79 V and 79.48 dB; the gate-off device's source tied to the input instead of VSS gave 0.53 LSB/us and
   80.04 dB; the bulk reset driven without its delay, so the bulk is released with the gate, left the
   sampled value within 0.022 LSB and gave 79.21 dB. The model's SNDR at fast_hot is 79.40 dB, so none moved
   it. Over the 0.4 us between sampling and the last decision these droops leave under 0.2 LSB, mostly
   proportional to the input. The planted fault draws the boost capacitor 5 um square instead of 14 um,
   which bends the sampled value at slow_cold by 0.38 LSB and takes the model's SNDR there to 67.4 dB
   (67.2 dB before the search's dither).

Logic flow
----------

Flow time-out under CI load
   The clean-clone CI run of commit 8e63dfd stopped the ``flow`` bench at its 20-minute limit in detailed
   routing. The flow takes about 9 minutes of wall time on 2 cores on a quiet machine, but in CI it shares the
   8 cores with every other bench, about 16 processes at once, and had reached only detailed routing after 20
   minutes. Every other item of that run ended as listed in the pending file, and all three planted faults of
   the models configuration were caught. The bench now has 60 minutes.
