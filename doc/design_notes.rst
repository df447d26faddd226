Design notes
============

These notes keep each design failure met while the first cut was built, with its cause and its fix. Figures are from the schematic at the typical corner unless a corner is named.

OTA tail shorted to its own gate
--------------------------------

The first operating point settled with 27 uA in the core and FBP at 55 mV while FBN sat at 0.6 V. The OTA's tail node was named ``tail`` and its gate port ``TAIL``. SPICE names are not case-sensitive, so the tail source was tied to NB and the pair had no current. The node is now ``common``.

Output resonance far above 2.4 GHz
----------------------------------

With Lg of 2 nH and Ld of 10 nH the gain peaked above 3.4 GHz. OUT carries only about 0.1 pF (the cascode drains, Rf and the buffer's input), not the 0.44 pF the plan allowed, because the cascodes keep M1's and M3's Miller capacitance off it. Ld is 20 nH and Lg 6 nH, which puts S11 at -18 dB. An earlier version of this note said that the gain at 2.4 GHz was then within 1 dB of its peak. That was false. The first cut's gain peaked at 17.0 dB at 4.1 GHz, 2.8 dB above its 14.2 dB at 2.4 GHz (see Gain against frequency).

Noise figure of 5.8 to 6.8 dB
-----------------------------

With R1 of 1.5 kohm and M1 of 120 um, I1 was 590 uA and NF at OUT was 5.8 dB or more. The channel noise of M1 and M3 made two thirds of the output noise. R1 is now three units of 380 ohm (1.14 kohm), M1 and M2 are 200 um wide and M3 is 180 um, so I1 is 830 uA and Gm is 23 mS. NF is 4.6 dB at typical and at most 5.5 dB over the grid, with the core still at 1.7 mW.

Loop gain with a right-half-plane pole
--------------------------------------

The first loop bench, with Tian's injection at PG, reported a phase that rose from 0 to 90 degrees across the dominant pole and a gain that never fell to 1. The Miller capacitor sat in the OTA block, on the OTA side of the break, where it fed the OTA's output back to its non-inverting input. That local loop is positive and does not pass through the break. Cc now belongs to the core, across M4 from PG to FBP, so the break at PG cuts every loop. The phase margin is 73 to 79 degrees and the unity-gain frequency 1.3 to 2.9 MHz over the three corners.

Start-up at slow_cold held by a false sign of current
-----------------------------------------------------

Start-up at slow_cold took 22.5 us against the 20 us limit. The kick first ended on NB. During the ramp, with NC and PC still at VSS, both cascodes were off, so OUT and NB floated up to 0.9 V through M3's leakage while no current flowed. NB then stopped the kick, and the loop waited for NC to creep up. The kick now ends on NC, which rises only once the PG copies conduct. Start-up at slow_cold is 10.3 us.

A dead macro read as a crash
----------------------------

The settling reduction first refused to print a figure for a macro that never started. sign-off counts a missing figure as an error, not as a missed row, so the planted fault that leaves the loop dead was not caught. A dead macro is now given the whole 60 us window, which misses both the wake-up and the start-up limits, and the reason is written to the log.

Sheet resistances moved apart
-----------------------------

Rf is built from the same unit as R1, so Gm Rf should not care how the two poly sheets move against each other. ``make sheets`` runs the rf bench at each corner with res_high_po at 370 ohm per square and res_generic_po at 42.1, then at 277 and 55.6 (each kit's high and low corner, in opposite directions). S21 at 2.4 GHz, from the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - As the corner sets them
     - res_high_po high, res_generic_po low
     - res_high_po low, res_generic_po high
   * - typical
     - 14.19 dB
     - 14.29 dB
     - 14.05 dB
   * - slow_cold
     - 14.86 dB
     - 14.86 dB
     - 14.62 dB
   * - fast_hot
     - 12.65 dB
     - 12.92 dB
     - 12.66 dB

The largest move is 0.27 dB, against the 3.3 dB that an Rf of res_generic_po alone would allow. Note that ngspice keeps the kit's sheet parameters when they are redefined as plain numbers, because they carry a GAUSS term, so the override files keep that term.

Buffer gain short of the plan
-----------------------------

The follower loses 8.1 dB into 50 ohm, not the 6 dB planned. Its input may add only about 50 fF to OUT, which caps its width, and its body sits on VSS. An LVT follower gives about 1 dB more than a standard one at that load. S21 still has 6 dB of margin at the worst grid point.

Power-down leakage at fast_hot
------------------------------

The stretch row misses, with 2.97 uA at fast_hot. In power-down PC is clamped to VSS, so M3c is on, and OUT reaches NB's clamp through Rf and Rn. M3 is then the only off device between VDD and VSS, and at 180 um it leaks about 2 uA at ff and 85 C. The repair is in Power-down with two off devices in every branch.

Repairs after the review of the first cut
=========================================

The sections below follow the review of the first cut (see Design review, Review of the first cut). Each figure names the command that made it and the netlist it ran on. Where a section names no netlist, the figures are from the schematic, with the estimated wire loads until the core and OTA were drawn and without them after. ``signoff sim`` runs were made with ``--schematic -j 4``, and ``--samples 0`` unless a number of samples is given.

Mirror ratio K of 5
-------------------

M4 carried 58% of the S21 variance in the first cut, because the M3 to M4 ratio sets I1 and M4 was the smaller device. Three levers were weighed:

* More area for M4 at K = 10. M3 must then grow by the same factor, so twice the area for M4 needs M3 twice as wide, which doubles the PMOS input capacitance on G3.
* Source degeneration of M3 and M4. The resistor under M3 must be bypassed at 2.4 GHz, which takes about 13 pF of MIM.
* A smaller K. At K = 5 M4 has twice its first-cut area at the same finger, and the cost is I2, which doubles to a fifth of I1.

K = 5 was chosen, and the second lever was added later (see Mirror degeneration). M3 has 40 fingers of 4.5 um (w = 180) and M4 eight of the same finger (w = 36), and M4c is w = 20. Since the BMR sets I2 from VGS1 = VGS2 + I2 R1 with M1 equal to M2, R1 was retuned for the new ratio to 474 ohm, so I2 R1 is 71 mV. At typical I1 is 751 uA and I2 150 uA (``make operating CORNER=typical``), and the core, OTA and start-up take 1.84 mW (power bench, typical), against the 2 mW limit.

Resistor unit that can be drawn
-------------------------------

The first-cut unit (res_high_po of w = 1.41, l = 0.35) fails Magic's minimum length of 0.51 um, and 61% of it was head. In the kit's model the two heads of one res_high_po add 345.8/(w + 0.156) ohm, and their mismatch scales with 1/sqrt(w) alone, while the body adds 325 ohm per square over (l + 0.247)/w. The new unit is listed below.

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

R1 is two units (474 ohm) and Rf six units (1.42 kohm), so R1 and Rf differ only in their count. Rf rose from 1.14 kohm. S21 at typical was then 15.2 dB against the first cut's 14.2 dB, with NF unchanged at 4.6 dB (schematic with the estimated wire loads, Lg 6 nH and Ld 20 nH). In runs made before the PC change below, six units gave an NF of 5.48 dB at the worst grid point against 5.72 dB for five, with nearly the same S21 spread (2.71 and 2.67 dB, rf bench, all corners).

The heads carry no temperature coefficient, so the new unit has a higher one than the first cut's: about 420 ppm/K for the res_high_po part against about 200. Gm Rf holds either way, because Gm follows 1/R1 and R1 and Rf are the same unit. What is left moves S21 by 0.9 dB from -40 to 85 C at typical and 1.8 V.

The share of res_generic_po was picked again by sweeping its length in every R1 and Rf unit, at w = 4 um, with the mirror degeneration below in place. Each length was written into the R1 and Rf units of ``ip/daubeta_core.spice`` for one run of ``signoff sim signoff/daubeta.toml rf --corner typical --schematic --at temp=-40,27,85`` (Lg 8 nH and Ld 16 nH), and the file was restored afterwards:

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

The tilt part barely acts on the temperature drift, because Gm Rf holds without it and the rest of the drift lies in the MOS devices and the load. It stays at 1 um, the shortest that the rules allow.

``make sheets`` runs the rf bench with the two poly sheets moved apart. S21 at 2.4 GHz, with the core and OTA extracted (last run of ``make sheets``, final design):

.. list-table::
   :header-rows: 1

   * - Corner
     - As the corner sets them
     - res_high_po high, res_generic_po low
     - res_high_po low, res_generic_po high
   * - typical
     - 14.45 dB
     - 14.55 dB
     - 14.22 dB
   * - slow_cold
     - 15.23 dB
     - 15.22 dB
     - 14.75 dB
   * - fast_hot
     - 12.96 dB
     - 13.12 dB
     - 12.98 dB

The largest move is 0.48 dB, at slow_cold with res_high_po low. Before the drawing and the mirror degeneration it was 0.23 dB.

Operating point found at the parked loop
----------------------------------------

With the repaired core, ``op`` found the parked loop (the kick half on, about 40 uA in the core) at some corners and a latched state of the OTA (2 mA in the core, FBP near VDD) at others. Both solve the DC equations. The wake-up bench from the same netlists started cleanly at every corner, so these states are not reached from power-down. The first cut's plain ``op`` landed on the running loop at the points it was run at.

The rf, loop and operating benches now wake the macro in a 6 us transient first, with PD released at 0.5 us. They set the final voltages of PG, OUT, FBP, NC and nc2 as nodesets, reset, and find the operating point from there. The power bench averages its supplies after a wake-up from PD in the same transient. The core current that every rf run prints shows a dead loop at once, and ``make mismatch`` refuses a sample whose core draws less than 0.3 mA.

Bias copies with four times the area
------------------------------------

The cascode bias copies mbp1 and mbp2 carried 15% of the S21 variance with 0.26 um2 each. Four times the area at L = 0.15 um means four times the current, so longer and stacked copies were tried first. Both failed:

* A copy of L = 0.3 um gave less than a tenth of the current of an L = 0.15 um copy of the same W/L (pfet threshold roll-off), so it cannot follow M4.
* Two stacked L = 0.15 um devices gave about 0.28 of a single one in moderate inversion and missed M4's drain-induced barrier lowering. With the buffer's copy stacked, S21 fell by 1.9 dB from 1.62 to 1.98 V at fast_hot and -40 C. With mbp1 and mbp2 stacked, NC and nc2 rose so late that the loop stayed parked at fast_hot, -40 C and 1.98 V (wakeup bench).

mbp1 and mbp2 are now single devices of w = 7, nf = 2 (four times the area and the current, about 38 and 32 uA at typical). Their diodes grew to w = 4.6 and 2.3 um, and Rnb1 and Rnb2 shrank to drops of about 0.29 and 0.36 V at typical. The buffer's diode has four times the area (w = 5, l = 1), and its sink went to l = 1 (w = 260) to stay its mirror. The buffer's copy keeps its first-cut size (w = 7, nf = 2), because four times its area at L = 0.15 um costs about 140 uA more on VDD, which would take the core to about 2.1 mW. Note that this leaves one requirement of the review unmet. The buffer's share of the variance is given in Mismatch contributors.

Cascode headroom at the fs crossing
-----------------------------------

With PC taken from the top of R1 (I2 R1, 71 mV), M3c and M4c kept only 10 and 14 mV of VDS - VDSAT at fs with res and cap low, 85 C and 1.62 V (``make crossings``, first run after the K change), because VSD3c is PC + VSG3c - VGS1. PC is now the tap of M2c's bias string (xrnb2a over xrnb2b), which sits near 0.22 V at typical. It is a copy gated by PG times a poly resistor, so it tracks I2 R1 and falls to zero while the loop is parked. The tap was chosen so that M3 and M3c share the headroom. Before the mirror degeneration the worst figures over all corners and crossings were 97 mV for M4c (fs, passives low, 85 C, 1.62 V) and 102 mV for M3 (sf, passives low, -40 C, 1.62 V). The final figures are in Crossings. Rpc went to 1 kohm, since the tap's own 3 kohm now takes part in PC's filter with Cpc.

The OTA's tail carries 4.4 uA at typical and 1.7 to 7.9 uA over the corners and crossings, not the 10 uA its comment stated. The loop's unity-gain frequency still lies between 1.2 and 2.4 MHz at the three corners (loop bench).

Buffer copy on VDD
------------------

The buffer's PG copy now sits on VDD, and VDDO feeds the follower alone. The rf bench takes a parameter ``vddo_offset`` for this check only. At typical, with the final schematic (``signoff sim signoff/daubeta.toml rf --corner typical --schematic --at vddo_offset=-0.05,0,0.05 --at vdd=1.62,1.8,1.98 --at temp=-40,27,85``):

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

The first cut moved by -0.62 and +0.31 dB. ``benches/startup_vddo_first.sp`` ramps VDDO over 10 us from 1 us and VDD over 10 us from 20 us, with PD low. It runs through ``signoff sim`` in a configuration that includes ``signoff/daubeta.toml`` and adds it as bench ``vddo_first`` (final schematic, three corners).

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDO current with VDD at 0
     - Start-up from the VDD ramp
     - Peak VDDO current during the VDD ramp
   * - typical
     - 6 nA
     - 7.7 us
     - 3.4 mA
   * - slow_cold
     - 5 nA
     - 8.8 us
     - 3.1 mA
   * - fast_hot
     - 73 nA
     - 7.0 us
     - 5.1 mA

With VDD at 0 the copy is unpowered and the follower's gate (PDB) sits at 0, so VDDO draws only leakage. The first cut was estimated to drive about 1 mA into BN in that state.

Power-down with two off devices in every branch
-----------------------------------------------

In power-down an NMOS switch gated by PDB (xmpcs) opens PC's branch and a PMOS (xmpcu) pulls PC to VDD, so M3c and M4c are off as well as M3 and M4. The start-up block no longer clamps PC and has lost its PC port. The supply current in power-down at fast_hot is 0.85 uA (powerdown bench, fast_hot) against the stretch limit of 1 uA. The first cut drew 2.97 uA.

Wake-up held by an early kick stop
----------------------------------

With the copies at four times the current, NC charged through Rnc while PG was still high, and the kick's sense (w = 2, l = 0.5) ended the kick with about 3 uA in the core. The OTA then slewed PG down on a tail of a few uA. Wake-up at slow_cold took 4.1 us, and 11.1 us on the worst of 30 mismatch seeds (``signoff sim signoff/daubeta.toml wakeup --corner slow_cold``), which missed the project's row wakeup_mismatch_us.

The sense is now w = 0.5, l = 2, the same area, so the kick holds until NC shows the core's current and not only the copies'. Wake-up is 1.22 us at slow_cold, 0.27 us at fast_hot and at most 3.0 us over the 30 seeds at slow_cold. The kick's own current peaks near 100 uA, 50 to 120 ns after PD falls.

Supply current at wake-up
-------------------------

The first cut's supply current overshot after PD fell, because the kick drove PG low until NC stopped it and the OTA then slewed PG back. The total peaked at 11.9 mA against 4.6 mA final at fast_hot. The wakeup and startup benches now write the VDDO current beside the core's and print the peak VDD, VDDO and total current from the event until the final value, 60 us later, with the final total. With the repaired design (``signoff sim signoff/daubeta.toml wakeup --corner typical,slow_cold,fast_hot --samples 0 -j 2`` and the same for startup, core and OTA extracted):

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
     - 2.58 mA
     - 3.63 mA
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
     - 3.25 mA
     - 4.69 mA
     - 4.64 mA
     - 1.01
   * - Start-up, typical
     - 1.12 mA
     - 3.35 mA
     - 4.39 mA
     - 3.54 mA
     - 1.24
   * - Start-up, slow_cold
     - 0.77 mA
     - 3.07 mA
     - 3.75 mA
     - 2.64 mA
     - 1.42
   * - Start-up, fast_hot
     - 1.93 mA
     - 4.93 mA
     - 6.85 mA
     - 4.64 mA
     - 1.48

Over the 30 mismatch seeds of wakeup_mismatch_us at slow_cold (``signoff run signoff/daubeta.toml``) the wake-up peak is at most 1.08 times the final total (2.81 mA). The total already stays within twice its final value at every corner, so no attempt was made on the kick's strength or its stop, and the start-up block is unchanged. The wake-up overshoot has gone since the first cut, but it was not traced to one change. The largest ratio is at start-up, where the buffer's sink follows PG before the loop has settled during the ramp (the peak lies at 7.5 us at fast_hot, with VDD near 1.3 V).

Gain against frequency
----------------------

S21 against frequency comes from the Touchstone file ``daubeta.s2p`` that the rf post writes into each run's folder. The final figures are from the sign-off run (``signoff run signoff/daubeta.toml``, core and OTA extracted, each corner at its own supply and temperature, Lg 8 nH and Ld 16 nH):

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak
     - S21 at 2.4 GHz
     - Slope at 2.4 GHz
     - S21 at 5 GHz
     - S21 at 5.5 GHz
     - S11 at 2.4 GHz
   * - typical
     - 18.3 dB at 3.02 GHz
     - 14.45 dB
     - 6.8 dB/GHz
     - -6.8 dB
     - -10.6 dB
     - -11.8 dB
   * - slow_cold
     - 19.9 dB at 2.89 GHz
     - 15.23 dB
     - 9.4 dB/GHz
     - -8.6 dB
     - -12.4 dB
     - -11.6 dB
   * - fast_hot
     - 15.2 dB at 3.02 GHz
     - 12.96 dB
     - 4.4 dB/GHz
     - -5.8 dB
     - -9.5 dB
     - -13.0 dB

``python -m rfmeas.response`` reads the figures from each run folder's Touchstone file. The slope is taken from a straight line through the five points nearest 2.4 GHz. The 5 GHz band gets about 21 dB less gain than the 2.4 GHz band.

The table below is from the schematic with the estimated wire loads, Lg 6 nH and Ld 20 nH, before the core was drawn (``signoff sim signoff/daubeta.toml rf --samples 0``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak
     - S21 at 2.4 GHz
     - Slope at 2.4 GHz
     - S21 at 5 GHz
     - S21 at 5.5 GHz
     - S11 at 2.4 GHz
   * - typical
     - 18.7 dB at 3.72 GHz
     - 15.22 dB
     - 4.7 dB/GHz
     - 6.6 dB
     - 2.1 dB
     - -14.8 dB
   * - slow_cold
     - 20.0 dB at 3.55 GHz
     - 15.81 dB
     - 5.7 dB/GHz
     - 4.5 dB
     - 0.2 dB
     - -13.2 dB
   * - fast_hot
     - 15.8 dB at 3.89 GHz
     - 13.72 dB
     - 3.9 dB/GHz
     - 7.6 dB
     - 3.2 dB
     - -14.4 dB
   * - typical, first cut
     - 17.0 dB at 4.08 GHz
     - 14.19 dB
     - 3.2 dB/GHz
     - 9.6 dB
     - 4.8 dB
     - -18.2 dB

The gain still rose steeply through 2.4 GHz, so S21 there moved with every capacitance at OUT and G1, as the extraction then showed (see Extracted S11 and the retune of Lg and Ld).

On the schematic, one attempt was made to centre the input and output networks together, by sweeping Lg (4 to 15 nH) and Ld (20 to 40 nH) at typical. No pair met both targets (a slope under 1 dB/GHz with S11 at most -10 dB). Every pair with a slope under 1 dB/GHz had S11 of -6.8 dB or worse (Lg 4 nH with Ld 30 nH gave 0.3 dB/GHz and -6.8 dB). The best pair that kept S11 at -10.5 dB at typical (Lg 5.5 nH, Ld 24 nH) still had 2.8 dB/GHz, and over all corners it widened the spread to 3.12 dB and took S11 to -7.9 dB at slow_cold and 85 C. The attempt was not kept, so Lg stayed 6 nH and Ld 20 nH until the extraction.

Mirror degeneration
-------------------

The sign-off run judges the locked mismatch row at typical, but ``signoff sim`` with all three corners also runs its 30 fixed seeds at slow_cold and fast_hot. At slow_cold the first repaired core gave sigma(S21) = 0.438 dB on the schematic, and 0.409 dB with the core and OTA extracted, against the 0.4 dB limit. Over 60 seeds at slow_cold (``python -m rfmeas.mismatch --samples 60 --corner slow_cold``) it was 0.444 dB (95% interval 0.376 to 0.541 dB), with M3 and M4 at 75% of the variance, the bias copies at 10% and M1 and M2 at 8%. At typical over 60 seeds it was 0.319 dB, with M3 and M4 at 71%, above the plan's budget of 0.3 dB.

K = 5 had not bought what it was meant to. In strong inversion the BMR's I2 moves by about sqrt(K)/(sqrt(K) - 1) times the relative error of the mirror, which is 1.8 at K = 5 against 1.5 at K = 10, so the smaller ratio gave back most of M4's extra area.

M3 and M4 now have source degeneration made of the R1 unit. Rs4 is one unit (237 ohm) and Rs3 five units in parallel, so each drops about 36 mV at typical, and Cs3 (5 pF of MIM) bypasses Rs3 at 2.4 GHz. The earlier estimate of 13 pF for the bypass was too high. With 5 pF S21 at typical is 13.16 dB against 13.13 dB without degeneration, and NF 4.53 dB against 4.45 dB (rf bench, typical, schematic, Lg and Ld as retuned below).

A first trial with ideal resistors (60 and 300 ohm) left the PG copies undegenerated. Because PG then moves by the drop, the bias copies and the buffer's copy drew about 50% more, which took the core to 1.98 mW and the buffer's sink to 3.8 mA at typical. Every PG copy now has its own res_high_po (w = 1) that drops what Rs4 drops at that copy's current: 935 ohm for mbp1, 1.11 kohm for mbp2 and 740 ohm for the buffer's copy. Power is back to 1.84 mW at typical.

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - sigma(S21)
     - M3 and M4
     - M1 and M2
     - Bias copies
     - Buffer
   * - slow_cold, 60 seeds, without degeneration
     - 0.444 dB
     - 75.2%
     - 8.2%
     - 9.9%
     - 3.1%
   * - slow_cold, 60 seeds, with degeneration
     - 0.333 dB
     - 66.9%
     - 15.5%
     - 10.8%
     - 3.4%
   * - slow_cold, the 30 fixed seeds of the locked row, with degeneration
     - 0.365 dB
     -
     -
     -
     -

The drop costs M3 and M4 about 36 mV of headroom, and the worst margin of M3 over the crossings is now 81 mV, against the rule of 50 mV (see Crossings).

Extracted S11 and the retune of Lg and Ld
-----------------------------------------

With the core drawn and extracted, S11 at 2.4 GHz fell from -14.8 dB on the schematic to -6.2 dB at typical and -4.75 dB at slow_cold, which breaks the -6 dB row. The extracted netlist has about 64 fF from G1 to VSS (mostly Cin's bottom plate), 20 fF more on OUT and coupling from OUT to G3. The extra load on OUT pulled the output resonance from 3.7 GHz down to about 2.8 GHz. The shunt-feedback input resistance is about (Rf + ZL)/(1 + Gm ZL), so the higher load impedance at 2.4 GHz lowered it well below 50 ohm.

Lg and Ld were swept against the extracted core (Lg 6 to 12 nH, Ld 12 to 24 nH, three corners, then the 27 points of supply and temperature for the best pairs). The sweep ran ``signoff sim`` on ``signoff/daubeta_core.toml`` with a copy of the rf bench in build/ whose inductors took their values from parameters (``--at lg_nh=... --at ld_nh=...``). That copy is not kept in the project.

.. list-table::
   :header-rows: 1

   * - Lg, Ld
     - Lowest S21
     - Highest S21
     - Spread
     - Worst S11
     - Worst NF
   * - 6 nH, 20 nH (before)
     - 13.75 dB
     - 17.56 dB
     - 3.81 dB
     - -4.11 dB
     - 5.86 dB
   * - 7 nH, 15 nH
     - 12.32 dB
     - 14.80 dB
     - 2.48 dB
     - -13.07 dB
     - 5.70 dB
   * - 7 nH, 16 nH
     - 12.79 dB
     - 15.61 dB
     - 2.82 dB
     - -10.68 dB
     - 5.67 dB
   * - 8 nH, 16 nH (kept)
     - 12.67 dB
     - 15.49 dB
     - 2.82 dB
     - -11.11 dB
     - 5.57 dB
   * - 7 nH, 17 nH
     - 13.16 dB
     - 16.30 dB
     - 3.14 dB
     - -8.66 dB
     - 5.64 dB

The runs used the core of the drawing before the mirror degeneration, with the OTA as a schematic. Lg is now 8 nH and Ld 16 nH. The output resonance sits near 3 GHz, so the gain at 2.4 GHz is about 15 dB and the spread falls by 1 dB. This was also the attempt to centre both networks that the review asked for. No pair gave a slope under 1 dB/GHz at 2.4 GHz with S11 at -10 dB or better, because a resonance at 2.4 GHz is exactly what lowers the input resistance. The slope at 2.4 GHz is 5 to 9 dB/GHz over the three corners (see Gain against frequency, extracted).

Mismatch contributors
---------------------

``make mismatch`` runs the rf bench over 300 seeds at typical on the schematic, first with every device's draw and then with each group alone. The other groups are held by renamed copies of the kit's devices whose mismatch is multiplied by zero, so every group sees the same draws as in the full run. A sample whose core draws less than 0.3 mA did not wake and stops the run. The last run (``make mismatch``, final schematic) gave sigma(S21) = 0.250 dB over 300 samples, with a 95% interval of 0.231 to 0.272 dB. The plan's budget is 0.3 dB.

.. list-table::
   :header-rows: 1

   * - Group
     - sigma(S21) alone
     - Share of the variance
   * - M3/M4
     - 0.193 dB
     - 59.8%
   * - M1/M2
     - 0.098 dB
     - 15.4%
   * - R1
     - 0.026 dB
     - 1.1%
   * - Rf
     - 0.012 dB
     - 0.2%
   * - cascode bias copies
     - 0.096 dB
     - 14.8%
   * - cascodes M1c to M4c
     - 0.032 dB
     - 1.7%
   * - other core devices
     - 0.028 dB
     - 1.3%
   * - buffer
     - 0.033 dB
     - 1.7%
   * - OTA
     - 0.006 dB
     - 0.1%
   * - start-up
     - 0.000 dB
     - 0.0%
   * - Sum of the groups
     - 
     - 96.1%

The groups sum to 96% of the variance, so what is left is the interaction between groups. The group of other core devices holds the degeneration resistors Rs3 and Rs4, the copies' resistors and the rest of the core's poly and MIM. M3 and M4 still lead, with the degeneration in place. The buffer's copy kept its first-cut area, and its degeneration brings the buffer's share to 1.7%.


Crossings
---------

``make crossings`` runs the rf, loop, wakeup, startup and operating benches on the schematic at seven crossings of the process, resistor and MIM corners (ss with res and cap low, ff with res and cap high, ff with res and cap low, which is fast_hot at 1.62 V, and sf and fs with both passive corners), each at 1.62 and 1.98 V and at -40 and 85 C. Each figure is held to its locked limit where the limit holds at every corner, and each stacked device to the 50 mV headroom rule. It stays out of CI. The last run (final schematic, ``make crossings``) found no figure missed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - At
     - Limit
     - Verdict
   * - rf.core_ma
     - 0.7392 to 1.427
     - range over the crossings
     - 
     - no limit
   * - rf.mu_min
     - 1.062
     - ff_passives_low temp=-40 vdd=1.98
     - at least 1
     - met
   * - rf.nf_db
     - 5.356
     - ff_passives_high temp=85 vdd=1.62
     - at most 7
     - met
   * - rf.s11_db
     - -17.55
     - fs_passives_high temp=85 vdd=1.62
     - at most -6
     - met
   * - rf.s12_db
     - -45.16 to -43.39
     - range over the crossings
     - 
     - no limit
   * - rf.s21_db
     - 11.94
     - ff_passives_low temp=85 vdd=1.62
     - at least 6
     - met
   * - rf.s22_db
     - -17.11 to -13.36
     - range over the crossings
     - 
     - no limit
   * - loop.dc_gain_db
     - 55.02 to 65.73
     - range over the crossings
     - 
     - no limit
   * - loop.phase_margin_deg
     - 76.22
     - sf_passives_low temp=85 vdd=1.62
     - at least 45
     - met
   * - loop.unity_gain_mhz
     - 0.8222 to 3.05
     - range over the crossings
     - 
     - no limit
   * - wakeup.wakeup_us
     - 2.377
     - fs_passives_high temp=-40 vdd=1.62
     - at most 10
     - met
   * - startup.startup_us
     - 9.357
     - sf_passives_low temp=-40 vdd=1.62
     - at most 20
     - met
   * - operating.copy_ua
     - 28.54 to 50.02
     - range over the crossings
     - 
     - no limit
   * - operating.core_ma
     - 0.7392 to 1.427
     - range over the crossings
     - 
     - no limit
   * - operating.gm1_ms
     - 10.77 to 15.5
     - range over the crossings
     - 
     - no limit
   * - operating.gm3_ms
     - 6.708 to 9.833
     - range over the crossings
     - 
     - no limit
   * - operating.i1_ua
     - 534.2 to 1057
     - range over the crossings
     - 
     - no limit
   * - operating.i2_ua
     - 107 to 211.6
     - range over the crossings
     - 
     - no limit
   * - operating.margin_m1
     - 0.1868
     - ss_passives_low temp=-40 vdd=1.62
     - at least 0.05
     - met
   * - operating.margin_m1c
     - 0.2459
     - sf_passives_high temp=85 vdd=1.98
     - at least 0.05
     - met
   * - operating.margin_m2
     - 0.2012
     - fs_passives_high temp=-40 vdd=1.62
     - at least 0.05
     - met
   * - operating.margin_m2c
     - 0.1537
     - sf_passives_low temp=85 vdd=1.98
     - at least 0.05
     - met
   * - operating.margin_m3
     - 0.08057
     - sf_passives_low temp=-40 vdd=1.62
     - at least 0.05
     - met
   * - operating.margin_m3c
     - 0.1091
     - fs_passives_low temp=85 vdd=1.62
     - at least 0.05
     - met
   * - operating.margin_m4
     - 0.08048
     - sf_passives_low temp=-40 vdd=1.62
     - at least 0.05
     - met
   * - operating.margin_m4c
     - 0.1054
     - fs_passives_low temp=85 vdd=1.62
     - at least 0.05
     - met
   * - operating.margin_pair
     - 0.1429
     - sf_passives_low temp=-40 vdd=1.62
     - at least 0.05
     - met
   * - operating.margin_sink
     - 0.4069
     - ss_passives_low temp=85 vdd=1.62
     - at least 0.05
     - met
   * - operating.margin_tail
     - 0.1316
     - sf_passives_low temp=85 vdd=1.62
     - at least 0.05
     - met
   * - operating.sink_ma
     - 1.973 to 3.229
     - range over the crossings
     - 
     - no limit
   * - operating.tail_ua
     - 1.818 to 7.853
     - range over the crossings
     - 
     - no limit
   * - S21 spread over the crossings
     - 2.02 dB
     - 
     - at most 4
     - met

The spread row here covers the crossings alone. The locked spread row covers the three corners, in the sign-off run.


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

``python -m rfmeas.gate --rg1 5.6 --rg3 5.8`` runs the rf bench on the schematic at the 27 points of the three corners with a resistor in series with each gate, a design aid that never enters the product netlist. NF rises from 4.53 to 4.71 dB at typical, and from 5.34 to 5.53 dB at the worst point (fast_hot, 85 C, 1.62 V). Over the 27 points NF rises by at most 0.18 dB and S21 falls by at most 0.15 dB. The NF figures that the sign-off gives leave this out, so add 0.2 dB to them.

Benches, tests and the planted fault after the repairs
-----------------------------------------------------

The wake-up run that now opens the rf and loop benches broke two of the pytest cases. The rf case replaces the macro with a resistive pad, which has none of the nodes that the nodesets name, and the loop case compared the whole control section with the bench's. The pad now carries those nodes, and the loop case compares the analyses after the wake-up run. The planted fault on the kick's sense no longer applied once the sense was resized, so the sign-off reported an error in place of a caught fault. The patch was made again against the new line, and the sign-off run catches it through wakeup_us. Note that ``signoff sim`` ends with a non-zero code when a row misses, so the design aids (``rfmeas/signoff_sim.py``) fail a run only when it did not reach its summary line.

Drawn core and OTA
------------------

The core is 186.3 by 155.9 um (29,030 um2) and the OTA 16.77 by 25.48 um (427 um2), about 0.029 mm2 together against the plan's 0.07 mm2 (``signoff run signoff/daubeta_core.toml`` and ``signoff/daubeta_ota.toml``, Magic and KLayout DRC and netgen LVS clean). The degeneration row holds five Rs3 units and one Rs4 unit, so no order of it is mirror-symmetric. Rs4 sits at the centre with three Rs3 units on one side and two on the other, and a dummy at each end, which leaves the two centroids 0.6 of a unit (8 um) apart. The VDD bus over the row drops 1.2 mV under both at 1.2 mA. The s3 rail took the top track beside the upper g3 bar, which adds 14.6 fF from g3 to s3 (an AC ground), about 0.5% of the Cinv divider.

Sign-off of the drawn core and OTA
----------------------------------

``signoff run signoff/daubeta.toml`` now simulates the core and OTA extracted (capacitance only) and the buffer and start-up block as schematics. Every locked row that has a bench is met. The model's row stays open, since the model is not built. The spread is 2.74 dB (12.70 to 15.44 dB), and the worst NF is 5.62 dB at slow_cold, 85 C and 1.62 V, or about 5.8 dB with the gate resistance above. The README gives the results beside the schematic's.

Model against the transistors
-----------------------------

The first model bench held every bias port of the block decks (PG, FBP, FBN, NB, NC, PC, PDB and BN) at AC ground, and its S21 read 0.26 dB above the transistors at typical. NC and BN carry their own bypass capacitors, which are far from a short at 2.4 GHz, so holding them grounded hid part of the cascode's and the buffer's loss. The ports are now held at their operating voltage through a noiseless 1 Gohm, so they are open at AC as in the macro, and the model reads 0.078 to 0.093 dB high at the three corners (``signoff run signoff/daubeta.toml``, core and OTA extracted). The rest is probably the OTA's and the start-up block's loads on the bias nets, which the block runs leave out, but it was not isolated.

The core's noise was first fitted as two uncorrelated noise currents at G1 and OUT, and one of them came out negative. The fit now takes a correlated pair from five ``.noise`` runs, and the model's NF without the gate resistance agrees with the transistors within 0.003 dB.

The sweep over temperature first held every parameter but Gm at its typical value. Its S21 then rose with temperature while the transistors' fell, because the buffer's gain alone drops by 0.84 dB from -40 to 85 C. Only Gm follows the reference equation now, and the other parameters are interpolated between model bench runs at -40, 27 and 85 C.

The planted fault ``tests/faults/ld_named_lg.patch`` names the Lg subcircuit in Ld's place in the top level. The block runs cannot see it, so the model stays at 14.53 dB while the transistors fall to 5.65 dB at typical, and s21_error_db reads 8.9 dB. Two other slips were tried on the rf bench first. The pad tied after Lg moved S21 by only 0.22 dB, too little for the row to catch, and the Ld subcircuit in Lg's place took S11 to -2.9 dB.

Linearity from the model
------------------------

The core's deck first held LDC at VDD alone, so Cd would have loaded OUT with about 80 ohm at the 1 GHz test frequency, and OUT would swing far less than in the macro. LDC is now fed through the resistor that gives the core its 2.4 GHz gain at 1 GHz (1.21 kohm at typical), chosen by the bench from a sweep of loads. The cubic fitted to the buffer's transfer places its 1 dB point 2.4 dB higher than the buffer's own amplitude sweep, because the follower's sink limits the swing abruptly. The model's P1dB at typical is therefore 0.87 dB above the two-tone transistor run's -22.7 dBm, and its IIP3 0.94 dB below the run's -11.3 dBm (``make linearity``, recorded in the datasheet, Linearity). The buffer compresses first at typical and slow_cold, and the core at fast_hot.

Sign-off with the model
-----------------------

``signoff run signoff/daubeta.toml`` ended with SIGNOFF PASS. The model's row is met at every corner, and both planted circuit faults are caught, ``kick_sense_on_pdb`` through wakeup_us and ``ld_named_lg`` through model_s21_error_db. The buffer and the start-up block are still simulated as schematics with their estimated wire loads, and their drawing stays in ``signoff/pending``.
