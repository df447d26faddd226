Design notes
============

daubeta is an inverter LNA with cascodes and resistive feedback inside a beta-multiplier reference (BMR), followed by a source follower into 50 ohm. The macro holds the on-chip part alone, and every bench places it on a board netlist with the pads, the bond wires, Lg, Ld and the supply feed. These notes describe each part of the design as it now stands. Under each part, every design failure met on the way is kept as a short note with its cause and its fix.

Every figure names the run that made it and the netlists it ran on:

* Extracted means the sign-off's capacitance-only extraction of the drawn core and OTA, with the buffer, the start-up block and the supply filter as schematics, since those three are not drawn yet.
* Schematic means every block as its schematic.
* Proxy means an extracted core netlist of the first drawn core, with the core-shunt design's shunt added as schematic devices and run with ``--schematic``. It served while that network was chosen, before the shunt was drawn.
* Model means the model bench.

A figure of an earlier design names that design, and none of them enters a table of the current design. The designs are these:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Design
     - What it was
   * - first cut
     - K = 10, R1 and Rf each three units of 380 ohm (1.14 kohm), Lg 6 nH and Ld 20 nH with the 100 fF pad inside the macro's netlist, schematic only
   * - repaired schematic
     - K = 5, the drawable resistor unit (R1 two units, 474 ohm, Rf six units, 1.42 kohm), PC from M2c's bias string, the power-down switch, four times the area on the bias copies, Lg 6 nH and Ld 20 nH, before the core was drawn and before the mirror degeneration
   * - first drawn core
     - the repaired circuit with the mirror degeneration, the core and OTA drawn, Lg 8 nH and Ld 16 nH with the pad inside the macro's netlist, no bond wires, Ld returned to VDD
   * - unshunted core on the board
     - the first drawn core moved onto the board netlist below, with Lg 8 nH and Ld 16 nH and no load shunt
   * - core-shunt design
     - the macro with RFIN and LDC as pins, the board netlist with four uncoupled ground bonds, Lg 6.8 nH and Ld 13 nH with Ld returned to the decoupled supply, and a load shunt of two R1 units (474 ohm) from LDC to VDD inside the core
   * - current design
     - the core-shunt design on the coupled package with the buffer's own ground VSSO, the on-chip supply filter, the load shunt moved to the board as a fixed 680 ohm with Ld to ground, and the buffer's DC block halved to 3.6 pF

The sign-off run behind the current figures is ``signoff run`` on the three configurations of this tree, which ended with rc 0 and SIGNOFF PASS on each (see Sign-off).

Macro and board
---------------

The macro ``daubeta`` in ``ip/daubeta.spice`` holds the core, the OTA, the start-up block, the buffer and the on-chip supply filter, and nothing else. Its pins are VDD, VDDO, VSS, VSSO, RFIN, LDC, RFOUT and PD. RFIN is the core's input, and Cin (2 pF of MIM) blocks DC on chip. LDC is the load node behind Cd (2 pF of MIM from OUT). VSSO is the buffer's own ground return, for the sources of its sink and diode and for the RFOUT pad. Every body and every poly resistor's well stays on VSS, so the buffer sits on the common substrate.

The board is ``daubeta_board`` in ``benches/board.spice``, and every deck places both:

::

   xboard supply supplyo 0 rfin rfout vdd_board vddo_board vss vsso pin_rfin ldc pin_rfout daubeta_board
   xdut vdd vddo vss vsso pin_rfin ldc pin_rfout pd daubeta

The sources ``vsupply`` and ``vsupplyo`` feed the board. The zero-volt sources ``vdd`` and ``vddo`` sit between the board's bond wires and the macro's pins and measure the macro's own pin currents, so the wake-up, start-up and power figures are the macro's and leave out the board's decoupling.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Part
     - Placed
     - Value
   * - Lg
     - from the 50 ohm source to the RFIN bond wire
     - 6.8 nH, Q of 10 at 2.4 GHz (10.3 ohm in series)
   * - Ld
     - from the LDC bond wire to the board's ground
     - 13 nH, Q of 10 at 2.4 GHz (19.6 ohm in series)
   * - load shunt
     - from the LDC bond wire to the board's ground, beside Ld
     - 680 ohm, a 1% thin-film 0402 part
   * - pad
     - RFIN and LDC to VSS, RFOUT to VSSO
     - 100 fF
   * - bond wires
     - every pin, in one coupled package (see Package)
     - 1 mm of 25 um gold at a 100 um pitch, 0.865 nH each and 0.2 ohm (its skin loss at 2.4 GHz)
   * - ground
     - VSS and VSSO to the paddle, which is the board's ground
     - four wires to VSS and two to VSSO
   * - supply feed and decoupling
     - each rail
     - see Supply path

The values are global parameters in ``benches/parts/nominal.spice``, which every configuration includes through its ``[vars]`` entry ``parts``. ``lg_scale`` and ``ld_scale`` scale the two inductors, ``lg_q`` and ``ld_q`` set their Q, and ``bond_pitch`` and ``bond_coupled`` set the package's coupling, so ``make board`` and the project row s11_parts_db move the parts without an edit to the board. At typical the on-chip supply feed drops 15.3 mV, 12.0 mV at slow_cold and 19.7 mV at fast_hot (``make operating``, schematic, figure ``supply_drop_mv``).

Package
~~~~~~~

The bond wires are one subcircuit, ``daubeta_package``, with every wire as a plain inductor and its skin loss, in the pad order that the datasheet gives. Three pads stand on each side of the die:

.. list-table::
   :header-rows: 1

   * - Side
     - Pads, in order
   * - west, input
     - VSS, RFIN, VSS
   * - north
     - VSS, PD, VSS
   * - east, output
     - VSSO, RFOUT, VSSO
   * - south
     - VDDO, LDC, VDD

Wires on one side run parallel at the pad pitch and couple as parallel filaments, M = 0.2 l (ln(2l/d) - 1 + d/l) nH with l and d in mm. The self inductance of a 1 mm wire of 25 um is 0.2 l (ln(2l/r) - 0.75) = 0.865 nH, so neighbours at 100 um couple with k = 0.485 and the two ends of a side, 200 um apart, with k = 0.347. Wires on different sides meet at right angles and are not coupled. PD's wire carries no current and is left out. RFIN and RFOUT each sit between two ground wires, whose return current lowers the signal loop's inductance, so the RFIN wire reads 0.714 nH in the model bench rather than 0.865 nH. Every free pad position is a ground, so VSS has four wires and VSSO two.

``make board`` runs the package as one case of the board, with the wires uncoupled and at half the pitch (k = 0.633 and 0.485) beside the stated pitch (see The board's parts).

Ground bonds without mutual inductance
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The core-shunt design's board had four VSS bonds of 1 nH in parallel with no coupling, 0.25 nH. Parallel wires at a 100 um pitch couple with k near 0.5, which gives about 0.5 nH, and with that the review measured S11 at the worst point going from -10.86 to -8.20 dB and S12 from -41.3 to -31.9 dB (case E2). The package above replaced the four bonds.

Separate ground for the buffer
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The buffer's ground was first the core's. These rf runs are of the core-shunt design's network on the package above, at slow_cold, 85 C and 1.62 V (core and OTA extracted), and show what the ground split and the supply filter (then 10 ohm feeding 20 pF) each do:

.. list-table::
   :header-rows: 1

   * - Ground and supply
     - S12
     - S11
   * - one VSS, no filter
     - -39.3 dB
     - -13.8 dB
   * - buffer wholly on VSSO, no filter
     - -39.2 dB
     - -14.1 dB
   * - one VSS, with the filter
     - -39.3 dB
     - -11.3 dB
   * - buffer wholly on VSSO, with the filter
     - -47.6 dB
     - -11.7 dB
   * - the buffer's sources on VSSO and its bodies on VSS, with the filter (kept)
     - -53.5 dB
     - -11.3 dB

Without the filter the split bought little, but with the filter on VSS the follower's return current shared the input's ground wires and held S12 near -39 dB. Sources on VSSO with the bodies on VSS keep the buffer on the common substrate, as it will be drawn, and gave the best isolation.

Inductors inside the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~

Up to the first drawn core the macro's netlist held Lg between RFIN and IN and Ld between LDC and VDD, with the pad ahead of Lg, while the datasheet told the user to build both inductors. IN and LDC were no pins, and an off-chip Lg puts the pad behind Lg, not ahead of it. The macro now holds the on-chip part alone with RFIN and LDC as pins, and the pads, bond wires, Lg, Ld and decoupling are in the board netlist. The netlist's pins are the only check so far, because the macro's LVS comes with the drawn top cell.

Core
----

The core is a BMR whose two input devices are the LNA. M1 (NMOS, 40 fingers of 5 um) and M3 (PMOS, 40 fingers of 4.5 um) take the input together, M3 through Cinv (1.5 pF), and drive OUT through the cascodes M1c and M3c. Rf (six units, 1.42 kohm) feeds OUT back to G1 and is M1's diode path at DC. M2 equals M1 and sits on R1 (two units, 474 ohm), and M4 (eight of M3's fingers, so K = 5) is the mirror input. The OTA holds FBP, the reference branch's drain, equal to FBN, which is OUT low-passed, so both branches see the same drain voltage. The loop sets I2 from VGS1 = VGS2 + I2 R1, and I1 = K I2, so gm1 follows 1/R1 and the gain, which goes as Gm Rf, holds over process, supply and temperature.

R1, Rf and the mirror degeneration are strings of one unit, a res_high_po of w 8, l 4.25 in series with a res_generic_po of w 4, l 1 (237 ohm at 27 C). Gm Rf therefore depends on the unit's ratio alone, whichever way the two poly sheets move. M3 and M4 are degenerated by Rs3 (five units in parallel, bypassed by Cs3 of 5 pF) and Rs4 (one unit), about 36 mV each at typical, and each PG copy carries its own res_high_po that drops as much. Two PG copies bias the cascodes. NC comes from a diode over poly, and nc2 from a second string whose tap sets PC, the gate of both PMOS cascodes.

The core's VDD is VDDC, behind the on-chip supply filter (see Supply path). The load shunt that lies across the output tank is a board part (see Input and output networks).

The operating point below is from ``signoff sim signoff/daubeta.toml operating --corner typical,slow_cold,fast_hot --schematic --samples 0`` (schematic, each corner at its own supply and temperature). The core, OTA and start-up block take 1.827 mW at typical (sign-off run, extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - I1
     - 749 uA
     - 535 uA
     - 1057 uA
   * - I2
     - 150 uA
     - 107 uA
     - 212 uA
   * - gm1
     - 13.03 mS
     - 11.72 mS
     - 14.22 mS
   * - gm3
     - 7.98 mS
     - 7.37 mS
     - 8.64 mS
   * - VDD pin current
     - 1.02 mA
     - 0.73 mA
     - 1.43 mA
   * - least VDS - VDSAT of the core's eight stacked devices
     - 215 mV (M1)
     - 142 mV (M4)
     - 188 mV (M2c)

Noise figure of 5.8 to 6.8 dB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An early version of the first cut had R1 of 1.5 kohm and an M1 of 120 um, so I1 was 590 uA and NF at OUT was 5.8 dB or more. The channel noise of M1 and M3 made two thirds of the output noise. The first cut then took R1 to three units of 380 ohm (1.14 kohm), M1 and M2 to 200 um and M3 to 180 um, for I1 of 830 uA, Gm of 23 mS and NF of 4.6 dB at typical (first cut, schematic). The widths stand. R1 has since become two units of 237 ohm (474 ohm), for the reasons in the next two notes.

Mirror ratio K of 5
~~~~~~~~~~~~~~~~~~~

In the first cut M4 carried 58% of the S21 variance, because the M3 to M4 ratio sets I1 and M4 was the smaller device. More area for M4 at K = 10 would have needed M3 to grow by the same factor, which doubles the PMOS capacitance on G3, and source degeneration needs the resistor under M3 bypassed at 2.4 GHz. A smaller K gives M4 twice its first-cut area at the same finger, at the cost of I2, which doubles to a fifth of I1. K = 5 was chosen, and the degeneration was added later (see Mirror degeneration). M3 has 40 fingers of 4.5 um, M4 eight of the same finger, and M4c is w = 20. R1 was retuned for the new ratio to 474 ohm, so I2 R1 is 71 mV. In the current design I1 is 749 uA and I2 150 uA at typical (operating point above).

Mirror degeneration
~~~~~~~~~~~~~~~~~~~

The sign-off judges the locked mismatch row at typical, but ``signoff sim`` with all three corners also runs the 30 fixed seeds at slow_cold and fast_hot. At slow_cold the first drawn core, before its degeneration, gave 0.438 dB on its schematic and 0.409 dB extracted, against the 0.4 dB limit. K = 5 had not bought what it was meant to. In strong inversion the BMR's I2 moves by about sqrt(K)/(sqrt(K) - 1) times the relative error of the mirror, which is 1.8 at K = 5 against 1.5 at K = 10, so the smaller ratio gave back most of M4's extra area.

M3 and M4 now have source degeneration made of the R1 unit, Rs4 one unit and Rs3 five in parallel, each dropping about 36 mV at typical. Cs3 (5 pF) bypasses Rs3 at 2.4 GHz, and the earlier estimate of 13 pF for the bypass was too high. A first trial with ideal resistors left the PG copies undegenerated, so PG moved by the drop and the copies drew about 50% more, which took the core to 1.98 mW (first drawn core's schematic). Every PG copy now has its own res_high_po that drops what Rs4 drops at that copy's current (935 ohm for mbp1, 1.11 kohm for mbp2 and 740 ohm for the buffer's copy).

The runs below are of the first drawn core's schematic (``python -m rfmeas.mismatch --samples 60 --corner slow_cold`` and the sign-off's 30 seeds).

.. list-table::
   :header-rows: 1

   * - Run, first drawn core's schematic, slow_cold
     - sigma(S21)
     - M3 and M4
     - M1 and M2
     - Bias copies
     - Buffer
   * - 60 seeds, without degeneration
     - 0.444 dB
     - 75.2%
     - 8.2%
     - 9.9%
     - 3.1%
   * - 60 seeds, with degeneration
     - 0.333 dB
     - 66.9%
     - 15.5%
     - 10.8%
     - 3.4%
   * - the 30 fixed seeds of the locked row, with degeneration
     - 0.365 dB
     -
     -
     -
     -

The drop costs M3 and M4 about 36 mV of headroom. The least headroom at the crossings is in Crossings.

Resistor unit that can be drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut's unit (res_high_po of w 1.41, l 0.35) fails Magic's minimum length of 0.51 um, and 61% of it was head, whose mismatch has no length term. In the kit's model the two heads of one res_high_po add 345.8/(w + 0.156) ohm, and the body 325 ohm per square over (l + 0.247)/w. The unit is now the following.

.. list-table::
   :header-rows: 1

   * - Part
     - Device
     - w (um)
     - l (um)
     - Resistance at 27 C
   * - body and heads
     - res_high_po
     - 8
     - 4.25
     - 183 ohm of body, 42 ohm of heads (18% of the unit)
   * - tilt
     - res_generic_po
     - 4
     - 1
     - 12 ohm

R1 is two units and Rf six, so the two differ only in their count. On the repaired schematic, before its PC change, six units of Rf gave an NF of 5.48 dB at the worst grid point against 5.72 dB for five, with nearly the same spread (2.71 and 2.67 dB).

The heads carry no temperature coefficient, so the unit's res_high_po part has about 420 ppm/K against the first cut's 200. Gm Rf holds either way, because Gm follows 1/R1 and both are the same unit. The share of res_generic_po was picked by sweeping its length in every R1 and Rf unit at w = 4 um (first drawn core's schematic with the degeneration, Lg 8 nH and Ld 16 nH, ``signoff sim signoff/daubeta.toml rf --corner typical --schematic --at temp=-40,27,85``, one run a length with the file restored after).

.. list-table::
   :header-rows: 1

   * - res_generic_po length
     - Share of the unit
     - S21 at -40 C
     - S21 at 85 C
     - Move
   * - 0.5 um
     - 3%
     - 13.62 dB
     - 12.87 dB
     - 0.75 dB
   * - 1 um
     - 5%
     - 13.58 dB
     - 12.81 dB
     - 0.77 dB
   * - 2 um
     - 10%
     - 13.49 dB
     - 12.68 dB
     - 0.82 dB
   * - 4 um
     - 19%
     - 13.26 dB
     - 12.33 dB
     - 0.93 dB

The tilt part barely acts on the drift, because Gm Rf holds without it and the rest of the drift lies in the MOS devices and the load. It stays at 1 um, the shortest that the rules allow. In the current design S21 at typical and 1.8 V falls from 11.22 dB at -40 C to 10.41 dB at 85 C (sign-off run, extracted).

Sheet resistances moved apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rf is built from R1's unit so that Gm Rf does not care how the two poly sheets move against each other. ``make sheets`` runs the rf bench at each corner with res_high_po at 370 ohm per square and res_generic_po at 42.1, then at 277 and 55.6, which are each kit's high and low corner in opposite directions. S21 moved by at most 0.27 dB from the corner's own figure on the first cut's schematic, and by at most 0.48 dB on the first drawn core, extracted (slow_cold with res_high_po low), against the 3.3 dB that an Rf of res_generic_po alone would allow. On the current design, extracted, S21 moves by at most 0.62 dB from the corner's own figure (fast_hot with res_high_po high, 9.36 against 9.98 dB) and by at most 0.46 dB elsewhere (slow_cold with res_high_po low, 12.11 against 11.65 dB) (``make sheets``). The lowest, 9.36 dB, lies 0.30 dB under the lowest of the 27 points, because the fixed shunt no longer makes up for a high sheet (see The spread). The core-shunt design's load shunt was made of the same unit, and the current design's is a board part. Note that ngspice keeps the kit's sheet parameters when they are redefined as plain numbers, because they carry a GAUSS term, so the override files keep that term.

Bias copies with four times the area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut the cascode bias copies mbp1 and mbp2 carried 15% of the S21 variance with 0.26 um2 each. Four times the area at L = 0.15 um means four times the current, so longer and stacked copies were tried first, on the repaired schematic. A copy of L = 0.3 um gave less than a tenth of the current of an L = 0.15 um copy of the same W/L (pfet threshold roll-off), so it cannot follow M4. Two stacked L = 0.15 um devices gave about 0.28 of a single one and missed M4's drain-induced barrier lowering, so S21 fell by 1.9 dB from 1.62 to 1.98 V at fast_hot and -40 C with the buffer's copy stacked, and the loop stayed parked at fast_hot, -40 C and 1.98 V with mbp1 and mbp2 stacked.

mbp1 and mbp2 are now single devices of w = 7, nf = 2, four times the area and the current (mbp1 carries 37.8 uA at typical, operating point above). Their diodes grew to w = 4.6 and 2.3 um, and Rnb1 and Rnb2 shrank to match. The buffer's diode has four times the area (w = 5, l = 1), and its sink went to l = 1 (w = 260) to stay its mirror. The buffer's copy keeps its first-cut size (w = 7, nf = 2), because four times its area would have cost about 140 uA more on VDD and taken the core past 2 mW. This leaves one requirement of the review's case C3 unmet, and the buffer's share of the variance is given in Mismatch contributors.

Cascode headroom at the fs crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With PC taken from the top of R1 (I2 R1, 71 mV), M3c and M4c kept only 10 and 14 mV of VDS - VDSAT at fs with res and cap low, 85 C and 1.62 V (repaired schematic, first ``make crossings`` after the K change), because VSD of M3c is PC + VSG3c - VGS1. PC is now the tap of M2c's bias string (xrnb2a over xrnb2b). It is a copy gated by PG times a poly resistor, so it tracks I2 R1 and falls to zero while the loop is parked, and it sits at 0.222 V at typical (operating point of the sign-off run's model bench, extracted). The tap was chosen so that M3 and M3c share the headroom. Rpc went to 1 kohm, since the tap's own 3 kohm now takes part in PC's filter with Cpc. The least headroom at the crossings is in Crossings.

Reference loop and OTA
----------------------

The OTA is a five-transistor amplifier with an nfet_01v8_lvt input pair in a cross-quad, a PMOS mirror load of two fingers a side and an NMOS tail whose gate is NB, so its current follows the core. Its output is PG. Cc (4 pF) sits across M4 from PG to FBP, so a break at PG cuts every loop, and the loop bench breaks it there by Tian's method. Loop figures are from the sign-off run (extracted) and the tail current from the operating point above (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - phase margin
     - 78.8 deg
     - 80.6 deg
     - 78.7 deg
   * - unity-gain frequency
     - 1.75 MHz
     - 1.20 MHz
     - 2.20 MHz
   * - DC loop gain
     - 61.4 dB
     - 60.6 dB
     - 57.0 dB
   * - OTA tail current
     - 4.38 uA
     - 2.53 uA
     - 6.42 uA

The tail carries far less than the 10 uA that the OTA's netlist once stated, and the loop's unity-gain frequency still lies between 1 and 3 MHz.

OTA tail shorted to its own gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut's first operating point settled with 27 uA in the core and FBP at 55 mV while FBN sat at 0.6 V. The OTA's tail node was named ``tail`` and its gate port ``TAIL``. SPICE names are not case-sensitive, so the tail source was tied to NB and the pair had no current. The node is now ``common``.

Loop gain with a right-half-plane pole
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first loop bench of the first cut, with Tian's injection at PG, reported a phase that rose from 0 to 90 degrees across the dominant pole and a gain that never fell to 1. The Miller capacitor sat in the OTA block, on the OTA side of the break, where it fed the OTA's output back to its non-inverting input. That local loop is positive and does not pass through the break. Cc now belongs to the core, across M4 from PG to FBP, so the break at PG cuts every loop.

Start-up and power-down
-----------------------

The start-up block makes PDB from PD. With PD asserted it pulls PG to VDD and NB, NC, FBP and BN to VSS, while the core turns PC high behind its own switch, so the loop is parked at its degenerate point with two off devices in every branch. When PD falls, a kick device pulls PG down while NC shows no core current. An NMOS gated by NC overcomes a weak, long pull-up on the kick's gate once the PG copies conduct, so the kick stops on an absolute sign of current. The same kick starts the loop from a supply ramp with PD low.

Wake-up is measured from PD at VDD/2, and start-up from the start of a 10 us supply ramp, until the core's supply current stays within 5% of its value 60 us later. The figures are extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Run
   * - wake-up, three corners
     - 0.300 us (fast_hot), 0.526 us (typical), 1.423 us (slow_cold)
     - sign-off run
   * - wake-up, 30 mismatch seeds at slow_cold
     - at most 3.21 us
     - sign-off run, row wakeup_mismatch_us
   * - wake-up, fast process at 1.62 V and -40 C, core-shunt design
     - 1.896 us, and 0.789 to 4.581 us over 60 seeds
     - ``signoff sim signoff/daubeta.toml wakeup --corner fast_hot --at vdd=1.62 --at temp=-40 --samples 60``
   * - wake-up, 120 seeds at slow_cold (seeds 20001 to 20120), core-shunt design
     - 0.686 to 4.040 us
     - ``signoff sim signoff/daubeta.toml wakeup --corner slow_cold --samples 120 --seed 2``
   * - start-up, three corners
     - 7.43 us (fast_hot), 8.04 us (typical), 9.18 us (slow_cold)
     - sign-off run
   * - supply current in power-down, fast_hot at 1.98 V and 85 C
     - 0.853 uA
     - sign-off run
   * - the same over 30 seeds, core-shunt design
     - 0.790 to 0.893 uA (sigma 0.027 uA)
     - ``signoff sim signoff/daubeta.toml powerdown --corner fast_hot --at vdd=1.98 --at temp=85 --samples 30``

Over seeds the wake-up of the core-shunt design reached 4.58 us at the fast process, 1.62 V and -40 C, further than the 4.04 us of the 120 seeds at slow_cold. Those two seed runs have not been repeated on the current design, whose start-up block and loop are unchanged. The 30 seeds that the project row wakeup_mismatch_us holds at slow_cold reach 3.21 us.

Start-up at slow_cold held by a false sign of current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Start-up at slow_cold took 22.5 us against the 20 us limit (first cut). The kick first ended on NB. During the ramp, with NC and PC still at VSS, both cascodes were off, so OUT and NB floated up to 0.9 V through M3's leakage while no current flowed. NB then stopped the kick, and the loop waited for NC to creep up. The kick now ends on NC, which rises only once the PG copies conduct.

A dead macro read as a crash
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling reduction first refused to print a figure for a macro that never started. The sign-off counts a missing figure as an error, not as a missed row, so the planted fault that leaves the loop dead was not caught. A dead macro is now given the whole 60 us window, which misses both the wake-up and the start-up limits, and the reason is written to the log.

Operating point found at the parked loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the repaired schematic, ``op`` found the parked loop (the kick half on, about 40 uA in the core) at some corners and a latched state of the OTA (2 mA in the core, FBP near VDD) at others. Both solve the DC equations, and the wake-up bench started cleanly from the same netlists, so neither state is reached from power-down. The rf, loop, operating and supply benches now wake the macro in a 6 us transient first, with PD released at 0.5 us. They set the final voltages of PG, OUT, FBP, NC and nc2 as nodesets, reset, and find the operating point from there. The power bench averages its supplies after a wake-up in the same transient. The core current that every rf run prints shows a dead loop at once, and ``make mismatch`` refuses a sample whose core draws less than 0.3 mA.

Wake-up held by an early kick stop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the copies at four times the current, NC charged through Rnc while PG was still high, and the kick's sense (w = 2, l = 0.5) ended the kick with about 3 uA in the core. The OTA then slewed PG down on a tail of a few uA. Wake-up at slow_cold took 4.1 us, and 11.1 us on the worst of the 30 seeds of the project row wakeup_mismatch_us (the repaired circuit before this fix). The sense is now w = 0.5, l = 2, the same area, so the kick holds until NC shows the core's current and not only the copies'.

Power-down leakage at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut drew 2.97 uA in power-down at fast_hot. PC was clamped to VSS there, so M3c was on, and OUT reached NB's clamp through Rf and Rn. M3 was then the only off device between VDD and VSS, and at 180 um it leaks about 2 uA at ff and 85 C. The repair follows.

Power-down with two off devices in every branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In power-down an NMOS switch gated by PDB (xmpcs) opens PC's branch and a PMOS (xmpcu) pulls PC to VDD, so M3c and M4c are off as well as M3 and M4. The start-up block no longer clamps PC and has lost its PC port. The current design draws 0.853 uA at fast_hot, and at most 0.893 uA over 30 seeds (table above).

Supply current at wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut the kick drove PG low until NC stopped it and the OTA then slewed PG back, so the total supply current peaked at 11.9 mA against 4.6 mA final at fast_hot. The wakeup and startup benches print the peak VDD, VDDO and total current from the event until the final value, 60 us later, and the final total. The figures below are from the sign-off run (extracted, each corner at its own supply and temperature).

.. list-table::
   :header-rows: 1

   * - Event and corner
     - Peak VDD
     - Peak VDDO
     - Peak total
     - Final total
     - Peak over final
   * - Wake-up, typical
     - 1.05 mA
     - 2.57 mA
     - 3.62 mA
     - 3.53 mA
     - 1.03
   * - Wake-up, slow_cold
     - 0.75 mA
     - 1.96 mA
     - 2.71 mA
     - 2.64 mA
     - 1.03
   * - Wake-up, fast_hot
     - 1.44 mA
     - 3.23 mA
     - 4.68 mA
     - 4.63 mA
     - 1.01
   * - Start-up, typical
     - 1.13 mA
     - 3.35 mA
     - 4.40 mA
     - 3.53 mA
     - 1.25
   * - Start-up, slow_cold
     - 0.78 mA
     - 3.10 mA
     - 3.81 mA
     - 2.64 mA
     - 1.44
   * - Start-up, fast_hot
     - 1.93 mA
     - 4.92 mA
     - 6.84 mA
     - 4.63 mA
     - 1.48

Over the 60 seeds at the fast process, 1.62 V and -40 C of the core-shunt design the largest peak total was 4.44 mA and the largest final total 4.37 mA, and over the 120 seeds at slow_cold 3.06 and 2.99 mA. The total stays within twice its final value at every corner, at wake-up and at start-up from the startup bench's 10 us supply ramp, so no attempt was made on the kick's strength or its stop. The wake-up overshoot went away between the first cut and the first drawn core, but it was not traced to one change. The largest ratio is at start-up, where the buffer's sink follows PG before the loop has settled during the ramp.

Buffer
------

The buffer is an LVT NMOS source follower whose drain is on its own supply VDDO. Its gate is coupled from OUT by a MIM capacitor and biased through a poly resistor from PDB, so the follower is off in power-down. Its sink mirrors a PMOS copy of the reference current (gate on PG, source on VDD) through the diode BN, which the start-up block clamps in power-down. The sink carries 2.51 mA at typical, 1.89 mA at slow_cold and 3.22 mA at fast_hot (operating point above, schematic). From OUT to the 50 ohm load, through the RFOUT pad and its bond wire, the gain is -7.84 dB at typical (model bench of the sign-off run, extracted).

Buffer gain short of the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut's follower lost 8.1 dB into 50 ohm, not the 6 dB planned. Its input may add only about 50 fF to OUT, which caps its width, and its body sits on VSS. An LVT follower gives about 1 dB more than a standard one at that load, so the follower is LVT.

Buffer copy on VDD
~~~~~~~~~~~~~~~~~~

The buffer's PG copy sat on VDDO in the first cut, while PG is referred to VDD, so 50 mV between the supplies moved S21 at typical by -0.62 and +0.31 dB. The copy now sits on VDD, and VDDO feeds the follower alone. The rf bench takes a parameter ``vddo_offset`` for this check only. The runs below are of the first drawn core's schematic (``signoff sim signoff/daubeta.toml rf --corner typical --schematic --at vddo_offset=-0.05,0,0.05 --at vdd=1.62,1.8,1.98 --at temp=-40,27,85``) and have not been repeated on the current design.

.. list-table::
   :header-rows: 1

   * - VDDO less VDD
     - S21 at 1.8 V, 27 C
     - Largest move over the nine supply and temperature points
   * - -50 mV
     - 13.138 dB
     - -0.023 dB
   * - 0
     - 13.158 dB
     -
   * - +50 mV
     - 13.175 dB
     - +0.021 dB

``benches/startup_vddo_first.sp`` ramps VDDO over 10 us from 1 us and VDD over 10 us from 20 us, with PD low, through a configuration that includes ``signoff/daubeta.toml`` and adds it as bench ``vddo_first``. On the first drawn core's schematic, with VDD at 0, VDDO drew 5 to 73 nA at the three corners (the follower's gate PDB sits at 0), start-up from the VDD ramp took 7.0 to 8.8 us, and VDDO peaked at 3.1 to 5.1 mA during the VDD ramp. The first cut was estimated to drive about 1 mA into BN in that state.

Input and output networks
-------------------------

The input is matched by Lg (6.8 nH) and the RFIN bond wire against the core's shunt-feedback input, whose resistance is about (Rf + ZL)/(1 + Gm ZL), in parallel with G1's capacitance through Cin and the pad. The output tank is Ld (13 nH) and the LDC bond wire in series with Cd, against OUT's capacitance (about 0.21 pF, model bench). Rf alone loads OUT to about 0.4 kohm, a tank Q near 1.6, while the input match needs a Q near 3. The load shunt, a fixed 680 ohm on the board from the LDC bond wire to ground beside Ld, holds the tank's Q low. That centres the response near the band, keeps Lg and Ld at 5% off from moving S21 much, and keeps the core stable on its bond wires. Since the shunt is a board part, it does not follow the die's poly sheet.

Gain against frequency
~~~~~~~~~~~~~~~~~~~~~~

S21 against frequency comes from the Touchstone file ``daubeta.s2p`` that the rf post writes into each run's folder, read by ``python -m rfmeas.response``, which fits the slope through the five points nearest 2.4 GHz. The figures are from the 27-point runs of ``make spread`` (core and OTA extracted), each corner at its own supply and temperature. The low band is the highest S21 from 0.1 to 1 GHz less S21 at 2.4 GHz, the rf bench's ``low_band_db``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak
     - S21 at 2.4 GHz
     - Slope at 2.4 GHz
     - S21 at 5 GHz
     - S21 at 5.5 GHz
     - Low band
     - S11 at 2.4 GHz
   * - typical
     - 11.67 dB at 2.57 GHz
     - 11.29 dB
     - 3.6 dB/GHz
     - -12.3 dB
     - -16.1 dB
     - -6.3 dB, at 224 MHz
     - -15.9 dB
   * - slow_cold
     - 11.89 dB at 2.51 GHz
     - 11.65 dB
     - 3.3 dB/GHz
     - -14.1 dB
     - -18.1 dB
     - -6.4 dB, at 186 MHz
     - -13.3 dB
   * - fast_hot
     - 10.32 dB at 2.63 GHz
     - 9.98 dB
     - 2.9 dB/GHz
     - -11.2 dB
     - -14.9 dB
     - -6.5 dB, at 276 MHz
     - -18.5 dB

The 5 GHz band gets 21 to 26 dB less gain than the 2.4 GHz band, and the peak stands 0.24 to 0.38 dB above S21 at 2.4 GHz.

The low band
~~~~~~~~~~~~

Below the band the core is a broadband inverter, and on the core-shunt design S21 peaked again near 220 MHz only 1.6 dB under its in-band figure (review case E4). The target is at least 10 dB under S21 at 2.4 GHz everywhere below 1 GHz, at the three corners, kept only where the other targets hold. The peak passes the input network and reaches RFOUT through the buffer's DC block, the one element whose corner can move without touching the match. These attempts ran over the 27 points, core and OTA extracted:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Least rejection below 1 GHz
     - Spread
     - Cost
   * - core-shunt design, DC block of 1.8 pF in place of 7.2 pF
     - 10.2 dB
     - 3.44 dB, from 3.26 dB
     - S22 from -17 to -9 dB, mu_min 1.004
   * - current network, DC block of 1.8 pF
     - 11.3 dB
     - 2.51 dB, from 2.29 dB
     - S21 at typical down 0.32 dB, S22 -9.9 dB at fast_hot, mu_min 1.004
   * - current network, DC block of 3.6 pF (kept)
     - 5.8 dB
     - 2.34 dB
     - S21 at typical down 0.04 dB, S22 -15.5 dB at worst, mu_min 1.016

The 1.8 pF block meets the low band but takes the spread past its 2.5 dB target and leaves mu_min 0.4% above 1, so the 3.6 pF block was kept and the low-band target stays in ``signoff/pending`` at 5.8 dB. A high-pass in the input network would cost NF through Lg's loss, and a smaller Cin would need a larger Lg for the same reason.

Load shunt on the board
~~~~~~~~~~~~~~~~~~~~~~~

In the core-shunt design the shunt was two R1 units (474 ohm) from LDC to VDD inside the core. Made of the R1 unit, it made S21 rise with the poly sheet, and it tied the output tank to the supply. On the package and with the supply filter, a fixed shunt to ground was tried at several values, with Ld returned to ground too (rf bench, core and OTA extracted, the buffer's DC block then 7.2 pF). The three-point columns are typical at 27 C and 1.8 V, and slow_cold and fast_hot at 85 C and 1.62 V. NF leaves out the gates.

.. list-table::
   :header-rows: 1

   * - Shunt, Lg, Ld
     - S21 at typical
     - NF at typical
     - Worst NF
     - Worst S11
     - Spread over the 27 points
   * - 470 ohm, 6.8 nH, 13 nH
     - 10.03 dB
     - 5.35 dB
     - 6.44 dB
     - -11.6 dB
     - 2.08 dB
   * - 470 ohm, 7.5 nH, 13 nH
     - 10.01 dB
     - 5.49 dB
     - 6.59 dB, three points
     - -13.9 dB, three points
     -
   * - 470 ohm, 6.8 nH, 14 nH
     - 10.27 dB
     - 5.32 dB
     - 6.42 dB, three points
     - -10.8 dB, three points
     -
   * - 560 ohm, 6.8 nH, 13 nH
     - 10.68 dB
     - 5.26 dB
     - 6.33 dB, three points
     - -11.8 dB, three points
     -
   * - 560 ohm, 6.8 nH, 13.5 nH
     - 10.82 dB
     - 5.25 dB
     - 6.32 dB, three points
     - -11.3 dB, three points
     -
   * - 620 ohm, 6.5 nH, 13 nH
     - 11.00 dB
     - 5.19 dB
     - 6.25 dB, three points
     - -10.6 dB, three points
     -
   * - 680 ohm, 6.8 nH, 13 nH (kept)
     - 11.33 dB
     - 5.19 dB
     - 6.24 dB
     - -12.0 dB
     - 2.29 dB
   * - 750 ohm, 6.8 nH, 13 nH
     - 11.63 dB
     - 5.15 dB
     - 6.20 dB
     - -12.0 dB
     - 2.37 dB

A larger shunt gives more gain and less NF but a higher tank Q, so the spread and the parts' sensitivity grow. 680 ohm is the smallest E12 value that meets the NF targets with the gates added (about 0.15 dB), and it keeps the spread under 2.5 dB.

How the core-shunt network was chosen
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This note is of the core-shunt design, on the board of four uncoupled ground bonds and with Ld returned to the supply. The candidates were compared on these targets, in order: NF at most 5.0 dB at typical and 6.2 dB at worst with the drawn gates included, the spread with Lg and Ld at 0.95 to 1.05 at most 3.2 dB, S11 at most -10 dB at every point and part value, no frequency more than 1 dB above the band, and the slope at 2.4 GHz. Every candidate ran on the board above. Candidate 0 is the unshunted core on the board (extracted, rf bench at typical), and the others ran on the proxy core over the 27 points of the three corners. NF leaves out the gates here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 15 12 12 16

   * - #
     - Network
     - S21 at typical
     - NF, typical and worst
     - Worst S11 over the 27 points
     - Spread over the 27 points
     - Other
   * - 0
     - no shunt, Lg 8 nH, Ld 16 nH
     - 18.87 dB
     - 5.25 dB
     - -7.8 dB at typical
     - 6.2 dB, estimated from a three-port run
     - S11 about -3.4 dB at slow_cold, estimated
   * - 1
     - no shunt, Lg 6.8 nH, Ld 12 nH
     - 15.78 dB
     - 4.84 and 5.82 dB (slow_cold, 85 C, 1.62 V)
     - -9.4 dB
     - 4.00 dB
     - least mu 0.217, unstable
   * - 2
     - shunt of two units, Lg 7.5 nH, Ld 13 nH
     - 10.61 dB
     - 5.49 and 6.54 dB
     - -12.4 dB
     - 3.26 dB
     -
   * - 3
     - shunt of three units (711 ohm), Lg 7.0 nH, Ld 13 nH
     - 12.37 dB
     - 5.15 and 6.17 dB
     - -11.6 dB
     - 3.65 dB
     -
   * - 4
     - shunt of three units, Lg 7.5 nH, Ld 14 nH
     - 12.70 dB
     - 5.31 and 6.35 dB
     - -11.3 dB
     - 3.80 dB
     -
   * - 5
     - shunt of two units, Lg 6.2 nH, Ld 13 nH
     - 10.65 dB
     - 5.14 and 6.16 dB
     - -9.3 dB
     - 3.21 dB
     - S11 above -10 dB with the parts at their values
   * - 6
     - shunt of two units, Lg 7.5 nH, Ld 12 nH
     - 10.20 dB
     - 5.52 and 6.57 dB
     - -13.5 dB
     - 3.14 dB
     -
   * - 7, chosen
     - shunt of two units, Lg 6.8 nH, Ld 13 nH
     - 10.69 dB
     - 5.26 and 6.29 dB
     - -11.2 dB
     - 3.24 dB
     -

Candidate 1 shows why the shunt stays. Without it the least mu fell to 0.217, so the core with the board's bond wires is unstable and fails the locked mu row. A three-unit shunt (candidates 3 and 4) gives more gain and, at Lg 7.0 nH, less NF, but its spread over the 27 points rises to 3.65 dB and above. Among the two-unit shunts a smaller Lg lowers NF and thins the S11 margin. Candidate 5 falls short of -10 dB with the parts at their values, and candidate 7 has the least NF of the two-unit shunts whose S11 stays at -10 dB or better over the 27 points.

The review's probe of a six-unit shunt (1.42 kohm) with Lg 8.1 nH and Ld 15.4 nH, on the first drawn core, centred the peak at typical but let it wander from 2.32 to 2.49 GHz over the corners, with a spread of 3.8 dB and NF of 6.4 dB at 85 C. Lg, Ld and the shunt were screened first with a three-port AC run of the extracted macro at its RFIN, LDC and RFOUT pins, with the board's parts added in numpy (fixed shunts of 474 ohm to 4 kohm and an extra capacitance at RFIN). That screen is not kept in the project. It predicted a spread of 2.2 dB for a fixed 474 ohm, but the shunt made of R1 units gives about 3.2 dB, because S21 then rises with the poly sheet, so slow_cold with res high gives the highest gain.

Where the noise comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

The contributions below are of the core-shunt design, from ``.noise`` of its candidate 2 at typical (proxy), in the noise factor less one (F - 1 = 2.53, NF 5.49 dB).

.. list-table::
   :header-rows: 1

   * - Source
     - Contribution to F - 1
     - Share
   * - MOS devices of the core
     - 1.39
     - 55%
   * - resistors of the core, mostly Rf
     - 0.46
     - 18%
   * - buffer
     - 0.26
     - 10%
   * - loss of Lg
     - 0.23
     - 9%
   * - load shunt
     - 0.15
     - 6%
   * - loss of Ld
     - 0.03
     - 1%

Lg's loss (11.3 ohm at 7.5 nH and Q = 10) in series with the 50 ohm source would give 0.9 dB of NF on its own, which is why a smaller Lg lowers NF. With the two-unit shunt and Ld of 13 nH, Lg of 6.2, 6.8, 7.5 and 8.2 nH gave 5.14, 5.26, 5.49 and 5.80 dB at typical (proxy), while the S11 margin thinned with the smaller values. For the chosen network at typical the model bench of the sign-off run puts Lg's contribution at 0.21, the shunt's at 0.15 and the buffer's at 0.21 (model).

Targets
~~~~~~~

The current design was chosen among recorded candidates by these targets, in order. Every locked row is met in the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Target
     - Value
     - Figure of the current design
   * - S21 spread over the 27 points, core and OTA extracted
     - at most 2.5 dB
     - 2.34 dB, met (``make spread``, 9.66 to 12.00 dB)
   * - S21 spread with Lg and Ld at 0.95 to 1.05
     - at most 3.0 dB
     - 2.78 dB, met (``make board``, 9.45 to 12.23 dB)
   * - S21 at typical
     - at least 10.5 dB
     - 11.29 dB, met
   * - NF with the drawn gates at typical
     - at most 5.4 dB
     - 5.33 dB, met (5.188 dB extracted plus the gate record's 0.146 dB)
   * - NF with the drawn gates at worst
     - at most 6.4 dB
     - 6.39 dB, met (6.239 dB at slow_cold, 85 C, 1.62 V, plus at most 0.153 dB)
   * - S21 below 1 GHz
     - at least 10 dB under S21 at 2.4 GHz
     - 5.8 dB under, not met after three attempts (see The low band)
   * - S11 over the 27 points on the coupled board
     - at most -10 dB
     - -11.84 dB, met
   * - S12
     - at most -30 dB
     - -47.0 dB, met

The core-shunt design's own NF targets (5.0 and 6.2 dB with the gates) are still not met, at 5.33 and 6.39 dB. Its target of S11 at most -10 dB at every point and part value is not met either. With Lg at 0.95 and Ld at 1.05, S11 reaches -9.71 dB at one of the 27 points (``make board``), and -9.66 dB at a crossing, against -9.29 and -9.23 dB in the core-shunt design. These stand in ``signoff/pending`` with their figures. S11 at typical with Lg and Ld at 0.95 and 1.05 holds, and the project row s11_parts_db holds it at -10 dB or better.

The board's parts
~~~~~~~~~~~~~~~~~

``make board`` (``rfmeas/board.py``) runs the rf bench at the 27 points of the three corners with Lg and Ld each at 0.95, 1 and 1.05 of their values, then with both Q at 8 and 15, then with the package's wires uncoupled and at half their pitch. It prints for each case the least and greatest S21, the worst S11, NF at typical and at worst, the range of the slope, the largest rise above the band, the least rejection of 5 GHz and the worst S12.

The table is from the final run of ``make board`` on the current design (core and OTA extracted, NF without the gates). It ended with these lines:

::

   board: Lg and Ld at 0.95 to 1.05: S21 from 9.45 to 12.23 dB (spread 2.78 dB), worst S11 -9.71 dB
   board: Q of 8 and 15: S21 from 9.23 to 12.72 dB (spread 3.49 dB), worst S11 -10.76 dB
   board: bond wires uncoupled, coupled and at half pitch: S21 from 9.42 to 12.94 dB (spread 3.52 dB), worst S11 -11.44 dB

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 9 8 8 12 8 9 8

   * - Case
     - S21 low
     - S21 high
     - Worst S11
     - NF at typical
     - Worst NF
     - Slope at 2.4 GHz
     - Peak over S21
     - S21 less S21 at 5 GHz
     - Worst S12
   * - Lg at 0.95, Ld at 0.95
     - 9.45 dB
     - 11.71 dB
     - -11.10 dB
     - 5.17 dB
     - 6.23 dB
     - 3.44 to 4.45 dB/GHz
     - 0.71 dB
     - 19.7 dB
     - -47.0 dB
   * - Lg at 0.95, Ld at 1
     - 9.64 dB
     - 11.95 dB
     - -10.36 dB
     - 5.15 dB
     - 6.21 dB
     - 2.91 to 3.99 dB/GHz
     - 0.60 dB
     - 20.0 dB
     - -47.0 dB
   * - Lg at 0.95, Ld at 1.05
     - 9.78 dB
     - 12.14 dB
     - -9.71 dB
     - 5.14 dB
     - 6.19 dB
     - 2.10 to 3.53 dB/GHz
     - 0.50 dB
     - 20.2 dB
     - -46.9 dB
   * - Lg at 1, Ld at 0.95
     - 9.46 dB
     - 11.74 dB
     - -12.71 dB
     - 5.21 dB
     - 6.26 dB
     - 3.25 to 4.29 dB/GHz
     - 0.64 dB
     - 20.2 dB
     - -47.0 dB
   * - Lg and Ld at 1
     - 9.66 dB
     - 12.00 dB
     - -11.84 dB
     - 5.19 dB
     - 6.24 dB
     - 2.62 to 3.84 dB/GHz
     - 0.53 dB
     - 20.5 dB
     - -47.0 dB
   * - Lg at 1, Ld at 1.05
     - 9.81 dB
     - 12.20 dB
     - -11.07 dB
     - 5.17 dB
     - 6.22 dB
     - 1.79 to 3.39 dB/GHz
     - 0.44 dB
     - 20.8 dB
     - -46.8 dB
   * - Lg at 1.05, Ld at 0.95
     - 9.45 dB
     - 11.75 dB
     - -14.48 dB
     - 5.27 dB
     - 6.32 dB
     - 3.02 to 4.09 dB/GHz
     - 0.56 dB
     - 20.6 dB
     - -47.0 dB
   * - Lg at 1.05, Ld at 1
     - 9.66 dB
     - 12.02 dB
     - -13.45 dB
     - 5.25 dB
     - 6.30 dB
     - 2.25 to 3.64 dB/GHz
     - 0.46 dB
     - 20.9 dB
     - -47.0 dB
   * - Lg at 1.05, Ld at 1.05
     - 9.82 dB
     - 12.23 dB
     - -12.54 dB
     - 5.23 dB
     - 6.28 dB
     - 1.39 to 3.20 dB/GHz
     - 0.38 dB
     - 21.2 dB
     - -46.8 dB
   * - Q of 8
     - 9.23 dB
     - 11.48 dB
     - -12.68 dB
     - 5.45 dB
     - 6.53 dB
     - 2.34 to 3.65 dB/GHz
     - 0.50 dB
     - 20.1 dB
     - -47.3 dB
   * - Q of 15
     - 10.25 dB
     - 12.72 dB
     - -10.76 dB
     - 4.83 dB
     - 5.84 dB
     - 2.95 to 4.08 dB/GHz
     - 0.57 dB
     - 21.0 dB
     - -46.3 dB
   * - bond wires uncoupled
     - 10.23 dB
     - 12.94 dB
     - -11.99 dB
     - 5.19 dB
     - 6.24 dB
     - 3.70 to 5.55 dB/GHz
     - 0.80 dB
     - 22.5 dB
     - -53.9 dB
   * - bond wires at half pitch
     - 9.42 dB
     - 11.67 dB
     - -11.44 dB
     - 5.22 dB
     - 6.27 dB
     - 2.55 to 3.78 dB/GHz
     - 0.56 dB
     - 20.0 dB
     - -43.6 dB

Over the nine cases of Lg and Ld the least S21 moves by 0.37 dB and the greatest by 0.52 dB, so the spread with the parts is mostly the spread over the corners. S11 rises above -10 dB only with Lg at 0.95 and Ld at 1.05. A Q of 15 raises S21 by about 0.6 dB and lowers NF at typical by 0.36 dB. Without the coupling, S21 reads 0.6 to 0.9 dB high, S12 7 dB low and the spread over the 27 points 2.71 dB. At half the pitch S12 rises to -43.6 dB.

Output resonance far above 2.4 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Lg of 2 nH and Ld of 10 nH the first cut's gain peaked above 3.4 GHz. OUT carries only about 0.1 pF of devices (the cascode drains, Rf and the buffer's input), not the 0.44 pF that the plan allowed, because the cascodes keep M1's and M3's Miller capacitance off it. Ld went to 20 nH and Lg to 6 nH. An earlier version of this note said that the gain at 2.4 GHz was then within 1 dB of its peak. That was false. The first cut peaked at 17.0 dB at 4.1 GHz, 2.8 dB above its 14.2 dB at 2.4 GHz.

One attempt to centre the two networks together
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the repaired schematic, Lg (4 to 15 nH) and Ld (20 to 40 nH) were swept at typical for a slope under 1 dB/GHz with S11 at -10 dB or better. No pair met both. Every pair with a slope under 1 dB/GHz had S11 of -6.8 dB or worse, because a resonance at 2.4 GHz is what lowers the shunt-feedback input resistance. The best pair that kept S11 at -10.5 dB (Lg 5.5 nH, Ld 24 nH) still had 2.8 dB/GHz and widened the spread to 3.12 dB, so it was not kept.

Extracted S11 and the retune of Lg and Ld
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the core first drawn and extracted, S11 at 2.4 GHz fell from -14.8 dB on the schematic to -6.2 dB at typical and -4.75 dB at slow_cold (Lg 6 nH, Ld 20 nH). The extracted netlist has about 64 fF from G1 to VSS (mostly Cin's bottom plate), 20 fF more on OUT and coupling from OUT to G3. The extra load on OUT pulled the output resonance down to about 2.8 GHz, and the higher load impedance at 2.4 GHz lowered the input resistance well below 50 ohm. A sweep of Lg (6 to 12 nH) and Ld (12 to 24 nH) against the extracted core, with a copy of the rf bench that is not kept, chose Lg 8 nH and Ld 16 nH for the first drawn core, with a spread of 2.82 dB and a worst S11 of -11.1 dB before the degeneration. Its output resonance sat at 3.0 GHz, so S21 lay on a slope of 6.8 dB/GHz at typical and peaked 3.9 dB above the band (18.3 dB at 3.02 GHz, sign-off run of the first drawn core). That is the starting point of the next note.

Gain that rested on exact parts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first drawn core, Ld at 0.95 moved S21 by -0.51 dB, Ld at 0.9 by -1.09 dB and a Q of 15 by +0.62 dB, and S11 at typical reached -10.5 dB with Ld at 1.05. Over the three corners with Ld at 0.9 to 1.1 and Q of 8 to 15, S21 ran from 11.47 to 17.18 dB (the review, case D1). Moving the parts to the board put the bond wires and pads where the board has them, and on the unshunted core on the board S11 fell to -7.8 dB at typical. The networks were then designed together with the load shunt, as above.

The spread
----------

The spread is the highest S21 less the lowest over the 27 points of the three corners. ``make spread`` (``rfmeas/spread.py`` on ``benches/spread.toml``) splits it into its ingredients. It runs the rf bench at 27 C and 1.8 V at typical and then with one ingredient moved alone to each side: the MOS corners ss and ff (corners of their own with no res or cap keys), the resistor sheets high and low and the MIM high and low (typical with ``-D sheets=`` on a file that it writes from the kit's own ``.param`` lines of that corner), the temperature at -40 and 85 C, and the supply at 1.62 and 1.98 V. The slow_cold side is the side that the slow_cold corner takes (ss, high, high, -40 C, 1.62 V). It then runs the 27 points of the three corners. Core and OTA are extracted.

.. list-table::
   :header-rows: 1

   * - Ingredient
     - Core-shunt design, slow_cold side
     - fast_hot side
     - Swing
     - Current design, slow_cold side
     - fast_hot side
     - Swing
   * - MOS ss, ff
     - +0.078 dB
     - -0.809 dB
     - 0.887 dB
     - +0.104 dB
     - -0.828 dB
     - 0.932 dB
   * - resistor sheet high, low
     - +0.115 dB
     - -0.341 dB
     - 0.457 dB
     - -0.418 dB
     - +0.232 dB
     - 0.650 dB
   * - MIM high, low
     - +0.353 dB
     - -0.414 dB
     - 0.767 dB
     - +0.353 dB
     - -0.418 dB
     - 0.771 dB
   * - temperature -40, 85 C
     - +0.452 dB
     - -0.361 dB
     - 0.812 dB
     - +0.499 dB
     - -0.443 dB
     - 0.942 dB
   * - supply 1.62, 1.98 V
     - -0.188 dB
     - +0.143 dB
     - 0.330 dB
     - -0.178 dB
     - +0.133 dB
     - 0.310 dB
   * - sum of the swings
     -
     -
     - 3.254 dB
     -
     -
     - 3.606 dB
   * - spread over the 27 points
     -
     -
     - 3.261 dB
     -
     -
     - 2.341 dB

S21 at typical is 10.766 dB in the core-shunt design and 11.291 dB now. In the core-shunt design every ingredient but the supply moved S21 the same way at both corners, so the swings added up to the spread. With the shunt on the board the resistor sheet turns over. A high sheet lowers gm1, which raises the die's input resistance, and lowers the buffer's bias through its copy's resistor. The shunt of R1 units rose with the sheet and more than made up for both, and the fixed shunt does not, so slow_cold's high sheet now takes 0.42 dB off and fast_hot's low sheet adds 0.23 dB. It works against the MOS, MIM and temperature ingredients at both corners, and the spread falls 0.92 dB although the sum of the swings rises. The MOS corner stays the largest single cause on the fast_hot side, through the core's voltage gain at ff, and temperature acts mostly through the follower.

Supply path
-----------

Every block on VDD (the core, the OTA, the start-up block and the buffer's bias copy) runs from VDDC, which the on-chip filter ``daubeta_supply`` feeds from the VDD pin through 15 ohm of res_generic_po (w 20, l 6.2) into a 20 pF MIM bank (four 50 by 50 um units) to VSS. The follower's drain alone is on VDDO. The filter does two things:

* It damps the loop of the on-chip VDD and VSS with their bond wires. About 1.1 nH of VDD and ground wire against the 20 pF bank has a characteristic impedance near 7.3 ohm, so the 15 ohm feed sets a Q near 0.5.
* It filters 2.4 GHz ripple on chip. The bank's 3.3 ohm at 2.4 GHz against the 15 ohm feed divides the pin's ripple by about 4.6 (13 dB) before it reaches VDDC.

Its DC drop comes out of every stacked device's headroom, 15.3 mV at typical, 12.0 mV at slow_cold and 19.7 mV at fast_hot (``make operating``, schematic), so a 1.62 V supply leaves the core about 1.60 V. Every stacked device still keeps at least 142 mV of VDS less VDSAT at the three corners (M3 and M4 at slow_cold) and at least 57 mV at the crossings (see Crossings).

On the board each rail is fed through rfeed (10 ohm), then a GHz-band 0402 ferrite bead, to its decoupled node. The bead is modelled as 0.7 ohm DC in series with 376 nH, 600 ohm and 0.05 pF in parallel, which fits a bead rated 220 ohm at 100 MHz and 600 ohm at 1 GHz. The VDD node carries an 0402 10 pF C0G at the VDD bond (0.5 nH of mounted ESL, 0.2 ohm) and one 100 nF (0.7 nH, 0.05 ohm), and VDDO the same two parts. The two rails are tied on the board and kept apart in the benches to measure the currents. Ld and the load shunt return to the board's ground, so no RF current of the output tank flows in the supply.

The supply bench drives the board supplies with a small-signal source and prints the transfer to RFOUT at 1 MHz and 2.4 GHz. The cases are both rails together (rails, and macro, which is RFOUT over the decoupled VDD node in the same run), SUPPLY alone, SUPPLYO alone, and a source in series at the macro's VDD pin with the board quiet (pin). The macro figure is the macro's own rejection from its decoupled board node, with no help from the bead, and the project row supply_macro_db holds it at -10 dB or better at the three corners. The figures below are from ``signoff sim signoff/daubeta.toml supply --corner typical,slow_cold,fast_hot --samples 0`` (core and OTA extracted, each corner at its own supply and temperature).

.. list-table::
   :header-rows: 1

   * - To RFOUT from
     - typical
     - slow_cold
     - fast_hot
   * - the decoupled VDD node (macro), 2.4 GHz
     - -13.9 dB
     - -12.4 dB
     - -15.8 dB
   * - the VDD pin, 2.4 GHz
     - -12.7 dB
     - -11.7 dB
     - -13.8 dB
   * - the decoupled VDD node (macro), 1 MHz
     - -59.3 dB
     - -58.3 dB
     - -60.3 dB
   * - the VDD pin, 1 MHz
     - -59.9 dB
     - -58.8 dB
     - -61.2 dB
   * - both rails from the board supplies, 2.4 GHz
     - -70.7 dB
     - -69.2 dB
     - -72.7 dB
   * - SUPPLY alone, 2.4 GHz
     - -69.3 dB
     - -68.3 dB
     - -70.4 dB
   * - SUPPLYO alone, 2.4 GHz
     - -84.4 dB
     - -85.9 dB
     - -82.0 dB

The bead is still needed on the board. It takes the board supply's own 2.4 GHz ripple down by a further 55 dB, which the datasheet asks for.

Choosing the filter
~~~~~~~~~~~~~~~~~~~

These candidates ran with the load shunt on the board, at slow_cold, the worst corner for rejection (supply and rf benches, core and OTA extracted, the buffer's DC block then four units). S21 and S11 are at 85 C and 1.62 V.

.. list-table::
   :header-rows: 1

   * - Feed and bank
     - Macro, 2.4 GHz
     - VDD pin, 2.4 GHz
     - S21
     - S11
   * - 5 ohm, 20 pF
     - -8.6 dB
     - -8.7 dB
     - 10.74 dB
     - -12.3 dB
   * - 10 ohm, 20 pF
     - -10.3 dB
     - -10.0 dB
     - 10.72 dB
     - -12.0 dB
   * - 10 ohm, 30 pF
     - -11.1 dB
     - -10.7 dB
     - 10.75 dB
     - -12.1 dB
   * - 15 ohm, 20 pF (kept)
     - -12.2 dB
     - -11.5 dB
     - 10.75 dB
     - -11.8 dB

The feed sets the rejection more cheaply than the bank, and 15 ohm costs no gain. The bank of 20 pF takes 10,000 um2, so a larger one was not kept.

The review's probe with ideal parts (10 ohm into 20 pF for every block on VDD and 5 ohm in series with 10 pF on VDDO) cost 1.15 dB of S21 and took S12 from -44 to -27 dB on the core-shunt design, because the follower's return shared the input's ground. With the buffer's sources on VSSO, S12 stays at -47 dB or better over the 27 points, and VDDO needs no filter of its own: its figure is -82 dB or better from SUPPLYO.

Stability above the band
~~~~~~~~~~~~~~~~~~~~~~~~

On the core-shunt design's board, mu fell below 1 from 16 to 22 GHz at every corner (0.985 at 18.9 GHz at typical), through the undamped loop of the on-chip VDD and VSS with the supply and ground bonds (review case E1). The rf bench now sweeps from 1 MHz to 30 GHz and prints the least mu over that span as ``mu_wide_min`` with its frequency, and the project row mu_wide_min holds it at 1 or more at the three corners. The locked row keeps mu_min from 0.1 to 10 GHz. On the package alone, without the filter, the least mu above 0.5 GHz was already 1.0015 at 30 GHz at slow_cold, since six ground wires in place of four lower the ground's inductance. With the filter it is at least 1.037 above 0.5 GHz over the 27 points, lowest at the 30 GHz end of the sweep (the 27-point runs of ``make spread``). Below that, both ports are DC blocked and mu falls smoothly to 1.00001 at 1 MHz, where ``mu_wide_min`` sits, so that figure says the macro is unconditionally stable and no more.

Supply ripple amplified to RFOUT
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first drawn core, VDD to RFOUT was +1.9 dB at 2.4 GHz (+2.0 dB with VDDO driven too), against 11.8 dB of rejection in the first cut, because Ld returned to VDD and M3's source is VDD. Ld then returned to the board's decoupled supply, and the supply bench drove the board's supplies through the feed, the bond wires and the decoupling.

Rejection that was the board's bead
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the core-shunt design the rails' figure was -62.2 to -63.7 dB at 2.4 GHz, but from the decoupled node to RFOUT the macro gave -0.74 dB, so the figure was the bead's alone (review case E3). Two paths carried the ripple. Ld returned to the decoupled node, so ripple entered the output tank directly, and M3's source and the shunt were on VDD. No on-chip filter can reach the first path, so Ld and the shunt now return to the board's ground, and the filter above takes care of the second.

Rejection that rested on the capacitors' resonance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first feed was the 10 ohm resistor without a bead, with the same capacitors. On the unshunted core on the board, the rails' figure at 2.4 GHz was -22.5, -20.8 and -25.2 dB at typical, slow_cold and fast_hot, but it rested on where the 10 pF parts self-resonate. A mounted ESL of 0.3, 0.4, 0.5, 0.6, 0.7 and 0.8 nH gave -14.5, -25.4, -22.5, -14.7, -11.0 and -8.8 dB at typical, and the figure rose above -10 dB at slow_cold from 0.7 nH. With the bead, an ESL of 0.3, 0.7 and 0.9 nH gave -47.8, -44.5 and -40.4 dB at slow_cold, and the bead 40% low at 1 GHz (360 ohm) with 0.9 nH gave -36.4 dB (same core).

On-chip decoupling without a feed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MIM decoupling of 5, 20 and 50 pF straight between VDD and VSS was tried on the unshunted core on the board and not kept. It made new resonances with the bond wires, with peaks of the pin figure of +4.9 to +13.6 dB between 0.49 and 1.95 GHz, and it could not improve the pin figure, since a source at the pin moved the whole chip against the board's ground. The series feed of the current filter damps those resonances and lets the bank hold VDDC while the pin moves.

Mismatch
--------

The locked row holds sigma(S21) over 30 fixed seeds at typical. The sign-off run gives 0.207 dB (extracted). The same 30 seeds on the schematic give 0.242 dB, with S21 from 10.42 to 11.36 dB (``signoff sim signoff/daubeta.toml rf --corner typical --at vdd=1.8 --at temp=27 --at lg_scale=1 --at ld_scale=1 --samples 30 --schematic``). ``make datasheet``'s 300 seeds on the schematic give 0.235 dB, with S21 from 10.21 to 11.47 dB.

Mismatch contributors
~~~~~~~~~~~~~~~~~~~~~

``make mismatch`` runs the rf bench over 300 seeds at typical on the schematic, first with every device's draw and then with each group alone. The other groups are held by renamed copies of the kit's devices whose mismatch is multiplied by zero, so every group sees the same draws as in the full run. A sample whose core draws less than 0.3 mA did not wake and stops the run. On the current design it gives sigma(S21) = 0.235 dB over 300 samples, with a 95% interval of 0.217 to 0.255 dB (the first drawn core gave 0.250 dB).

.. list-table::
   :header-rows: 1

   * - Group, current design's schematic
     - sigma(S21) alone
     - Share of the variance
   * - M3/M4
     - 0.177 dB
     - 57.2%
   * - M1/M2
     - 0.087 dB
     - 13.9%
   * - R1
     - 0.028 dB
     - 1.4%
   * - Rf
     - 0.012 dB
     - 0.2%
   * - cascode bias copies
     - 0.094 dB
     - 16.2%
   * - cascodes M1c to M4c
     - 0.030 dB
     - 1.7%
   * - other core devices
     - 0.026 dB
     - 1.2%
   * - buffer
     - 0.032 dB
     - 1.9%
   * - OTA
     - 0.005 dB
     - 0.1%
   * - start-up
     - 0.000 dB
     - 0.0%
   * - supply filter
     - 0.001 dB
     - 0.0%
   * - Sum of the groups
     -
     - 93.7%

The rest of the variance is the interaction between groups. The group of other core devices holds Rs3, Rs4, the copies' resistors and the rest of the core's poly and MIM. M3 and M4 still lead with the degeneration in place.

Gate resistance of the input devices
------------------------------------

The kit's MOS models have rgatemod = 0 and the extraction is capacitance only, so no bench sees the gate poly of M1 and M3. Both are drawn with every finger contacted at both ends by two rows of licons and the bars strapped in metal at both row ends. For fingers contacted at both ends the series gate resistance is Rg = (R_head/2 + R_sq W/(12 L))/nf, with R_sq = 48.2 ohm per square and L = 0.15 um. R_head is one finger's poly neck from the diffusion edge to its bar plus its share of the bar's licons (152 ohm each) and mcons (9.3 ohm each, the values in Magic's tech file). The resistance of li and the spreading in the bar are left out.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - R_head
     - R_sq W/(12 L)
     - Rg
     - With the metal bands and the feed vias
   * - M1
     - 40 of 5 um
     - about 100 ohm
     - 133.9 ohm
     - 4.6 ohm
     - 5.6 ohm
   * - M3
     - 40 of 4.5 um
     - about 116 ohm
     - 120.5 ohm
     - 4.5 ohm
     - 5.8 ohm

``python -m rfmeas.gate --rg1 5.6 --rg3 5.8`` runs the rf bench on the schematic at the 27 points, without and then with a resistor in series with each gate. The resistors are a design aid and never enter the product netlist. It writes its record to ``build/gate/gate.json``, from which the datasheet takes the gate's NF cost. In the current design NF rises from 4.601 to 4.747 dB at typical (0.146 dB), and by at most 0.153 dB over the 27 points (typical, 85 C, 1.98 V). At the worst point (fast_hot, 85 C, 1.62 V) NF goes from 5.469 to 5.622 dB, and S21 falls by at most 0.114 dB (schematic). The sign-off's NF leaves this out. The model bench carries Rg1 and Rg3 as thermal noise, which adds 0.088 dB at typical (model NF 5.270 dB against 5.182 dB without them, sign-off run).

Drawn core and OTA
------------------

The core is 186.3 by 155.9 um (29,030 um2) and the OTA 16.77 by 25.48 um (427 um2). Both are DRC clean in Magic and KLayout and match their schematics in netgen (``signoff run signoff/daubeta_core.toml`` and ``signoff run signoff/daubeta_ota.toml``, SIGNOFF PASS, the OTA's run catching its planted layout fault). The load shunt's two units, which stood upright right of Cd in the core-shunt design, are gone with the shunt's move to the board, and the area they took is free. The outline did not change. The R1 and Rf centroids still coincide (0.000 um apart, read from the device positions in Magic's flat.ext). The degeneration row holds five Rs3 units and one Rs4 unit, so no order of it is mirror-symmetric, and the two centroids are 0.6 of a unit (8 um) apart.

The review found the drawing not yet ready for a top level (cases D4 to D6). These items belong to the redrawing of the core with the buffer, the start-up block, the supply filter and the top cell:

* Wire resistance. Magic's RC extraction of the first drawn core added 1.03 dB of NF at typical and took 0.49 dB of S21, through M1's source rail, OUT's li strips and M3's source strap.
* Placement. No pin sits on the cell's edge, there are no guard rings, the Rs3 and Rs4 centroids are 8 um apart, and G1's track runs over M2's NB gates.
* The layout code. The core script routes pins through a channel of met3 tracks and the finger rows come from a general generator, where each cell's wires should be drawn per net by coordinates.

Model
-----

``model/daubeta_model.py`` computes S21 and NF at 2.4 GHz from the small-signal equations of the input network, the shunt-feedback core, the load branch and the buffer, with the board's pads, Lg, Ld, the load shunt and the coupled package. The command bench ``model`` takes every parameter from AC and ``.noise`` runs of each block, the supply filter and each board part alone at its ports, at the same corner as the transistors, and compares the result with the macro's rf run. The package enters as its matrix of wire impedances, measured by driving each pin's wire with the board ends grounded, and VDDC, VSS and VSSO are nodes of the model's network. doc/model.rst gives the equations. The figures below are from the sign-off run (core and OTA extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model S21
     - Transistor S21
     - s21_error_db
     - Model NF without the gates
     - Transistor NF
   * - typical
     - 11.278 dB
     - 11.291 dB
     - 0.013 dB
     - 5.182 dB
     - 5.188 dB
   * - slow_cold
     - 11.640 dB
     - 11.654 dB
     - 0.014 dB
     - 4.593 dB
     - 4.587 dB
   * - fast_hot
     - 9.967 dB
     - 9.979 dB
     - 0.012 dB
     - 5.896 dB
     - 5.910 dB

Two planted faults move the transistors while the model, which joins the blocks and the board by its own equations, stays put. ``tests/faults/buffer_on_fbn.patch`` wires the buffer's input to FBN, the core's low-passed copy of OUT, in ``ip/daubeta.spice``, and ``tests/faults/ld_named_lg.patch`` places the Lg subcircuit where Ld belongs in ``benches/board.spice``. The sign-off's faults check runs model_s21_error_db with each and finds it missed.

Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model bench held every bias port of the block decks at AC ground and read 0.26 dB above the transistors at typical. NC and BN carry their own bypass capacitors, which are far from a short at 2.4 GHz, so grounding them hid part of the cascode's and the buffer's loss. The ports are now held at their operating voltage through a noiseless 1 Gohm, so they are open at AC as in the macro.

The core's noise was first fitted as two uncorrelated noise currents at G1 and OUT, and one of them came out negative. The fit now takes a correlated pair from five ``.noise`` runs.

The sweep over temperature first held every parameter but Gm at its typical value. Its S21 then rose with temperature while the transistors' fell, because the buffer's gain alone drops by 0.84 dB from -40 to 85 C. Only Gm follows the reference equation now, and the other parameters are interpolated between model bench runs at -40, 27 and 85 C.

PDB left open in the block decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block decks left PDB open. That left the buffer's 21 kohm gate bias unloaded, and the model read 0.22 dB high. PDB is now held by a source in the block decks.

A model row that could not fail on its equations
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core and the buffer enter the model as their port matrices at 2.4 GHz, which the equations reproduce exactly, so the row checks the blocks' loading and the wiring, not the equations (the review, case D8). On the first drawn core, doubling the pad capacitance moved s21_error_db only from 0.084 to 0.089 dB, and no test caught a doubled parallel combination. ``tests/test_model.py`` (50 cases) now checks six closed forms to 1e-9, and planted factors of 2 in the ground bonds' parallel combination, the feedback admittance, the transconductances and the pad are each caught, with moves of 19 to 129%. The bench's extraction runs in ngspice on hand-written stand-ins (``tests/cases/model_standin_*.spice``) and must return every parameter within 0.1%. It returns them within 1e-5.

Tests that could not fail
~~~~~~~~~~~~~~~~~~~~~~~~~

pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise, so twelve assertions on capacitances and noise densities of 8e-24 to 2e-12 passed whatever the value, and the pad capacitance taken twice in the bench's extraction passed every model test (the review, case E5). Every approximate comparison of a small quantity in ``tests/`` now gives ``abs=0`` with a relative tolerance, or compares scaled units. The pad taken twice, or with its sign flipped, in a scratch copy of ``model/bench.py`` now fails ``test_standin_board_parts`` (200 fF against 100 fF).

A circuit fault that was a bench fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault that moved the model's figure patched ``benches/board.spice``, a bench, so only one planted fault was in the circuits (the review, case E6). ``buffer_on_fbn`` is a slip of the top level's net names in ``ip/daubeta.spice``. With it, the transistors' S21 falls to about -21 dB and s21_error_db reads 31 to 33 dB at the three corners (faults check on the core-shunt design), and it is caught in the current sign-off run too.

Two other slips were tried for the planted fault on the first drawn core. The pad tied after Lg moved S21 by only 0.22 dB, too little for the row to catch, and the Ld subcircuit in Lg's place took S11 to -2.9 dB.

Linearity from the model
~~~~~~~~~~~~~~~~~~~~~~~~

The core's deck first held LDC at VDD alone, so Cd would have loaded OUT with about 80 ohm at the 1 GHz test frequency, and OUT would have swung far less than in the macro. LDC is now fed through the resistor that gives the core its 2.4 GHz gain at 1 GHz, chosen by the bench from a sweep of loads. The cubic fitted to the buffer's transfer places its 1 dB point 2.4 dB too high, because the follower's sink limits the swing abruptly. On the first drawn core (Lg 8 nH, Ld 16 nH) the model's P1dB at typical was 0.87 dB above the two-tone transistor run's -22.7 dBm and its IIP3 0.94 dB below the run's -11.3 dBm. On the current design (``make linearity``, core and OTA extracted) the model gives IIP3 of -11.80, -14.73 and -8.08 dBm and P1dB of -21.44, -24.36 and -17.72 dBm at typical, slow_cold and fast_hot. The two-tone run at typical gives -12.23 dBm and -23.99 dBm, so the model reads IIP3 0.43 dB high and P1dB 2.55 dB high. The core now compresses first, and the model's stages, each driven in its own deck, put the cascade's 1 dB point 2.6 dB above the macro's. That gap was not traced (datasheet, Linearity).

Sign-off
--------

``signoff run`` on ``signoff/daubeta.toml`` simulates the core and OTA extracted and the buffer, the start-up block and the supply filter as schematics, so it words each row as met on the schematic. The last run on the current design ended with SIGNOFF PASS (spec 16 of 16, goals 1 of 1, faults 3 of 3, lock), and so did ``signoff/daubeta_core.toml`` and ``signoff/daubeta_ota.toml``. Its results table is in ``build/signoff/daubeta/spec/table.md``.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Typical
     - Range over the 27 points or the corners
   * - S21 at 2.4 GHz
     - 11.291 dB
     - 9.660 dB (fast_hot, 85 C, 1.62 V) to 12.000 dB (slow_cold, -40 C, 1.98 V), spread 2.34 dB
   * - sigma(S21), 30 seeds
     - 0.207 dB
     - 
   * - NF at 2.4 GHz, without the gates
     - 5.188 dB
     - 4.215 to 6.239 dB (slow_cold, 85 C, 1.62 V)
   * - S11 at 2.4 GHz
     - -15.91 dB
     - -21.10 to -11.84 dB (slow_cold, 85 C, 1.62 V)
   * - S11 with Lg and Ld at 0.95 and 1.05 (row s11_parts_db)
     - 
     - -21.27 to -12.59 dB (Ld at 1.05, Lg at 0.95)
   * - least mu, 0.1 to 10 GHz
     - 
     - 1.016 (fast_hot, -40 C, 1.98 V) to 1.037
   * - least mu, 1 MHz to 30 GHz (row mu_wide_min)
     - 1.00001 at 1 MHz
     - the same at the three corners
   * - decoupled VDD node to RFOUT at 2.4 GHz (row supply_macro_db)
     - -13.85 dB
     - -12.38 dB (slow_cold) to -15.81 dB
   * - core, OTA and start-up power
     - 1.828 mW
     - 
   * - total power
     - 6.267 mW
     - 
   * - wake-up
     - 0.526 us
     - 0.300 to 1.423 us (slow_cold), at most 3.21 us over 30 seeds at slow_cold
   * - start-up
     - 8.04 us
     - 7.43 to 9.18 us (slow_cold)
   * - power-down current at fast_hot
     - 
     - 0.853 uA
   * - phase margin
     - 78.2 deg
     - 78.2 to 80.0 deg
   * - model S21 less the transistors'
     - 0.013 dB
     - 0.012 to 0.014 dB

The three planted circuit and board faults are caught: ``kick_sense_on_pdb`` through wakeup_us, and ``buffer_on_fbn`` and ``ld_named_lg`` through model_s21_error_db. The buffer, the start-up block and the supply filter are still simulated as schematics, with their estimated wire loads where they have them, and their drawing stays in ``signoff/pending``.

Benches, tests and the planted fault after the repairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake-up run that opens the rf and loop benches broke two pytest cases. The rf case replaced the macro with a resistive pad, which had none of the nodes that the nodesets name, and the loop case compared the whole control section with the bench's. The pad now carries those nodes, and the loop case compares the analyses after the wake-up run. The planted fault on the kick's sense no longer applied once the sense was resized, so the sign-off reported an error in place of a caught fault. The patch was made again against the new line. Note that ``signoff sim`` ends with a non-zero code when a row misses, so the design aids (``rfmeas/signoff_sim.py``) fail a run only when it did not reach its summary line.

Faults and aids left behind by the package
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The move to the coupled package, VSSO and the supply filter broke four things that no row showed at once. The two planted faults no longer applied, since each patch held lines that had changed, and a fault that does not apply is reported as an error, not as caught. Both patches were made again against the new netlists. The gate record and ``make mismatch`` list the cells whose netlists they copy, and both stopped with "no file ... daubeta_supply.spice" until the new leaf was added to their lists. The rf tests' stand-in macro had the old pins and failed with "Too many parameters for subcircuit" until it took VSSO.

Commands from a plain shell
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/daubeta.toml model --corner typical`` first failed from a plain shell with "No module named 'skrf'", since only make put ``.venv`` on PATH. Every bench's post and command in ``signoff/*.toml`` now names the project's interpreter (``.venv/bin/python3``), so ``signoff sim`` works from a plain shell once ``make venv`` has run.

Reductions without tests
~~~~~~~~~~~~~~~~~~~~~~~~

``rfmeas/response.py`` and ``rfmeas/gate.py`` had no tests, and the datasheet's gate figure was a typed constant. ``tests/test_response.py`` now covers the peak, the slope, the 5 GHz figure, a missing file and a trace without a 2.4 GHz point. ``tests/test_gate.py`` covers the netlist edit, the parsing and the worst point picked in both orders, and ``tests/test_board.py`` covers ``make board``'s reduction. ``rfmeas/gate.py`` writes ``build/gate/gate.json``, and ``rfmeas/datasheet.py`` reads the gate's NF cost from it.

Board sweep stopped by another row's runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``make board`` stopped at its first case, because the rf bench also ran the project's row at the parts' tolerance, whose run folders carry lg_scale and ld_scale in their names and set those values over the parts file. ``rfmeas/board.py`` now skips runs that set parameters of their own, and a test holds that. Those runs still cost about 40% more time on each case.

Crossings
---------

``make crossings`` runs ``signoff sim`` on ``benches/crossings.toml``, a design aid outside ``signoff/`` so that CI does not run it. The configuration includes ``signoff/daubeta.toml`` and adds the seven crossings of the process, resistor and MIM corners as corners of its own: ss with res and cap low, ff with res and cap high, ff with res and cap low, and sf and fs each with res and cap high and low. Each runs at 1.62 and 1.98 V and at -40 and 85 C, 28 points in all. It also adds the headroom of eleven stacked devices as rows of at least 0.05 V. The rf, loop, wakeup, startup and supply benches run extracted, and the operating bench with ``--schematic``, because it probes devices by name. ``signoff sim`` replaces every row's corners with the crossings, so the rows that the sign-off holds at typical alone are judged at every crossing here. It does not compute the spread goal, and with ``--samples 0`` it runs no mismatch seeds. The power, power-down and model benches are not part of the run.

The table gives the row lines of the last run on the current design (``build/crossings.log``), with the verdict that ``signoff sim`` printed. The run is complete, and ``make crossings`` ended with a non-zero status because one row missed.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 36 14

   * - Row
     - Limit
     - Worst
     - At
     - Verdict
   * - s21_typical_db, s21_db
     - at least 6 dB
     - 9.548 dB
     - ff, res and cap high, 85 C, 1.62 V
     - met
   * - s21_highest_db
     - at most 40 dB
     - 12.105 dB
     - sf, res and cap high, -40 C, 1.98 V
     - met
   * - nf_db
     - at most 7 dB
     - 6.366 dB
     - ff, res and cap high, 85 C, 1.62 V
     - met
   * - s11_db
     - at most -6 dB
     - -11.611 dB
     - fs, res and cap high, 85 C, 1.62 V
     - met
   * - s11_typical_db
     - at most -10 dB
     - -11.611 dB
     - fs, res and cap high, 85 C, 1.62 V
     - met
   * - s11_parts_db
     - at most -10 dB
     - -9.661 dB
     - fs, res and cap high, Ld at 1.05, Lg at 0.95, 85 C, 1.62 V
     - missed, 2 of 112 values outside
   * - mu_min
     - at least 1
     - 1.016
     - ff, res and cap low, -40 C, 1.98 V
     - met
   * - mu_wide_min
     - at least 1
     - 1.00001
     - at 1 MHz at every point
     - met
   * - supply_macro_db
     - at most -10 dB
     - -12.637 dB
     - fs, res and cap high, -40 C, 1.98 V
     - met
   * - loop_phase_margin_deg
     - at least 45 deg
     - 75.20 deg
     - sf, res and cap low, 85 C, 1.62 V
     - met
   * - wakeup_us
     - at most 10 us
     - 2.418 us
     - ff, res and cap high, -40 C, 1.62 V
     - met
   * - startup_us
     - at most 20 us
     - 9.867 us
     - sf, res and cap low, -40 C, 1.62 V
     - met
   * - headroom_m1
     - at least 0.05 V
     - 0.187 V
     - ss, res and cap low, -40 C, 1.62 V
     - met
   * - headroom_m1c
     - at least 0.05 V
     - 0.247 V
     - sf, res and cap high, 85 C, 1.98 V
     - met
   * - headroom_m2
     - at least 0.05 V
     - 0.200 V
     - fs, res and cap high, -40 C, 1.62 V
     - met
   * - headroom_m2c
     - at least 0.05 V
     - 0.155 V
     - sf, res and cap low, 85 C, 1.98 V
     - met
   * - headroom_m3
     - at least 0.05 V
     - 0.057 V
     - sf, res and cap low, -40 C, 1.62 V
     - met
   * - headroom_m3c
     - at least 0.05 V
     - 0.104 V
     - fs, res and cap low, 85 C, 1.62 V
     - met
   * - headroom_m4
     - at least 0.05 V
     - 0.057 V
     - sf, res and cap low, -40 C, 1.62 V
     - met
   * - headroom_m4c
     - at least 0.05 V
     - 0.101 V
     - fs, res and cap low, 85 C, 1.62 V
     - met
   * - headroom_tail
     - at least 0.05 V
     - 0.131 V
     - sf, res and cap low, 85 C, 1.62 V
     - met
   * - headroom_pair
     - at least 0.05 V
     - 0.118 V
     - sf, res and cap low, -40 C, 1.62 V
     - met
   * - headroom_sink
     - at least 0.05 V
     - 0.377 V
     - ss, res and cap low, 85 C, 1.62 V
     - met

The miss is the project row s11_parts_db, which the sign-off holds at typical alone. At fs with res and cap high, 85 C and 1.62 V, with Ld at 1.05 and Lg at 0.95, S11 reaches -9.66 dB (-9.23 dB in the core-shunt design), so the match does not hold at -10 dB with 5% parts at every crossing. It stays in ``signoff/pending``.

S21 runs from 9.55 to 12.10 dB over the 28 points, 2.56 dB, which no row judges here, and the low band stays at least 5.4 dB under the band. NF reaches 6.37 dB without the gates. The least headroom is M4's and M3's 57 mV at sf with res and cap low, -40 C and 1.62 V, 12 mV less than in the core-shunt design, which is the supply filter's drop. The loop's unity-gain frequency runs from 0.74 MHz (ff with res and cap high, -40 C) to 2.67 MHz, so it falls below the 1 MHz that the loop was sized for at four points (ff and fs with res and cap high, -40 C, both supplies). No row holds the unity-gain frequency, and the phase margin stays at least 75.2 deg.

Crossings judged by project code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rfmeas/crossings.py`` once read the locked limits and printed met or missed for S21, NF, S11, mu and wake-up at the crossings, and a test tested that judge, while ``signoff sim`` already judges any row at an added corner. The script and its test are gone, and the crossings are corners of ``benches/crossings.toml``, where the sign-off tool judges every row.
