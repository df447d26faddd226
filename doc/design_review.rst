Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who read only the specification and the plan. They worked concrete cases through it and reported each fault with its failing case. A second reading of the plan and the specification added cases S1 and S2, found without simulation. The table gives each case, its severity, the fix and the test or run that covers it. Every finding of this first table is now covered by the test or run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - NF at typical and at ss, res high, 85 C. With Rf of 500 ohm, Gm of 20 mS and the Rf term referred to the S21 gain, NF came to 4.1 to 5.9 dB, not the 3.5 dB budgeted.
     - risks nf_db
     - Rf raised above 1 kohm (first three, now six units of the R1 resistor, 1.42 kohm), with ZL well above Rf (Ld at Q = 10). Noise factors are referred to the source EMF.
     - rf bench, nf_db at the nine supply and temperature points of every corner
   * - R2
     - A source resistor with ``temp`` set is not held at 290 K in ngspice ``.noise``, so NF read 0.65 dB low at 85 C.
     - risks a false pass of nf_db
     - The port resistors are noiseless and the reduction refers the output noise to 4kT0 Rs with T0 = 290 K.
     - ``tests/test_rf.py``: a matched attenuator gives NF equal to its loss at 290 K and 1 + (L - 1) T/T0 at 85 C
   * - R3
     - At fast_hot the OTA holds FBP at VGS1, and M2 and M2c share VGS1 less I2 R1, too little for both.
     - risks S21 and the loop gain at fast_hot
     - M2c takes its own gate bias (nc2), a diode over 0.33 V of poly, so M2 keeps its VDS above I2 R1. M1 runs near gm/ID = 16.
     - operating bench (``make operating``) at typical, slow_cold and fast_hot, and ``make crossings`` with the operating point at each crossing (design notes, Crossings)
   * - R4
     - With PC pulled to VDD in power-down, the clamp drove current through PC's filter into R1. A PC made from NB alone would never leave zero current.
     - misses power-down, or blocks wake-up
     - PC was first the filtered top of R1, clamped to VSS in power-down. It is now the tap of M2c's bias string, and in power-down an NMOS switch opens its branch and a PMOS pulls it to VDD (C4 and C6 below).
     - powerdown bench at fast_hot, wakeup bench at every corner
   * - R5
     - A macro that never starts settles at once to its leakage, so the settling rule is met and the rows pass.
     - false passes of wakeup_us and startup_us
     - A settling time is printed only when the final core current is above 0.3 mA and the event was found.
     - ``tests/test_settle.py``: a flat dead trace fails. The planted fault ``kick_sense_on_pdb`` leaves the loop dead and must fail wakeup_us.
   * - R6
     - At slow_cold a bias filter a decade below a slow loop and a Miller capacitor slewing on a starved tail take 7 to 40 us to settle.
     - blocks wakeup_us
     - Every bias-path pole lies between 30 and 85 MHz, FBP is clamped in power-down and the loop's unity-gain frequency is set by Cc and the OTA's gm.
     - wakeup bench at slow_cold, loop bench at every corner
   * - R7
     - The buffer's sink mirrors the leakage of its PMOS copy and its follower stays on in power-down.
     - risks the stretch power-down row
     - The start-up block clamps the sink's gate (BN, a port of the buffer) and the follower's bias resistor hangs from PDB.
     - powerdown bench at fast_hot
   * - R8
     - The follower's body effect and its coupling divider cost 6 dB, and Ld leaves little capacitance for OUT.
     - minor
     - The chain is simulated whole. OUT carries only about 0.1 pF of devices and the buffer, so Ld is large (first 20 nH, then 16 nH against the first extracted core, now 13 nH with the load shunt and the board's bond wire, see D1).
     - rf bench
   * - R9
     - The M3 to M4 ratio dominates the S21 mismatch.
     - risks s21_sigma_db
     - The mirror ratio went to K = 5 with source degeneration (see C3 below).
     - rf bench, s21_sigma_db over 30 seeds at typical, and ``make mismatch`` over 300 seeds
   * - S1
     - The kick's stop condition FBP = FBN also holds in the parked state (both at 0), and a kick skewed to conduct there also conducts in normal operation, so a few mV of offset decide whether a die wakes and whether its kick turns off.
     - blocks wake-up on some dies
     - The kick ends on an absolute sign of core current. An NMOS gated by NC overcomes a weak pull-up on the kick's gate, so the kick is on at zero current and off once the PG copies conduct. NB was tried first and is fooled during a supply ramp (see the design notes).
     - wakeup bench at every corner, startup bench at every corner, and the project's row wakeup_mismatch_us (30 seeds at slow_cold)
   * - S2
     - With Rf of res_generic_po alone and R1 mostly res_high_po, the two sheet resistances moving in opposite directions move Gm Rf by 3.3 dB, which the corners never show because they move both together.
     - risks the S21 spread on silicon
     - Rf is built from the same unit as R1 (res_high_po and res_generic_po in series), first three units each and now two for R1 and six for Rf, so Gm Rf depends on the unit's ratio alone.
     - ``make sheets``, the rf bench at each corner with res_high_po at one end of its range and res_generic_po at the other, both ways. S21 moved by at most 0.27 dB from the corner's own figure on the first cut's schematic and by at most 0.48 dB with the core and OTA extracted (see the design notes, Sheet resistances moved apart).

Review of the first cut
-----------------------

The first cut was reviewed after it landed. Its netlists were read device by device, its sign-off run was repeated, and the crossings, 300 mismatch seeds with each device group's share of the S21 variance, ngspice's own S-parameter analysis beside the project's reduction, and a small drawn cell of each kind of device were run outside the sign-off. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - M3 had 36 fingers of 5 um and M4 4 fingers of 4.5 um, so no row of identical fingers could hold both. The OTA load had one finger a side. M1 and M2 share no net.
     - blocks LVS of the core
     - M3 and M4 share a 4.5 um finger (40 and 8 fingers, K = 5). The OTA load has two fingers a side. M1 and M2 sit in ABBA groups with a break and dummies at each change.
     - LVS of the drawn core and OTA (``signoff/daubeta_core.toml``, ``signoff/daubeta_ota.toml``)
   * - C2
     - A res_high_po of L = 0.35 um fails Magic's rules, and 61% of the unit was head, whose mismatch has no length term.
     - blocks DRC of the core, risks s21_sigma_db
     - New R1 and Rf units with longer, wider res_high_po bodies, heads at most a fifth of the unit and res_generic_po of at least 2 by 1 um. The temperature ratio was picked again.
     - DRC of the drawn core, ``make mismatch``, ``make sheets``
   * - C3
     - Over 300 seeds sigma(S21) was 0.329 dB, and a 30-seed figure scatters by about 13%, so the 0.4 dB row could be missed by chance. M4 carried 58% of the variance.
     - risks s21_sigma_db
     - The mirror ratio K went from 10 to 5, so M4 has twice the area at the same finger, and M3 and M4 have source degeneration made of the R1 unit, with each PG copy degenerated to match. The cascode bias copies and the buffer's diode have four times the area. The buffer's copy kept its area and is degenerated instead.
     - ``make mismatch`` (300 seeds at typical, 0.250 dB, 95% interval 0.231 to 0.272 dB, group shares in the design notes), s21_sigma_db at every corner
   * - C4
     - VSD of M3c is PC + VSG3c - VGS1, nearly independent of VDD, so a fast PMOS against a slow NMOS squeezed M3c and M4c at 85 C.
     - risks S21, NF and the loop at the range's limits
     - PC is the tap of M2c's bias string, so that every stacked device keeps at least 50 mV of VDS - VDSAT. The worst is M4 with 69 mV (sf with res and cap low, -40 C, 1.62 V, last ``make crossings``).
     - ``make operating`` at each corner, ``make crossings`` (last run in the design notes, Crossings, every headroom row met)
   * - C5
     - The buffer's PG copy sat on VDDO while PG is referred to VDD, so 50 mV between the two supplies moved S21 by +0.31 and -0.62 dB.
     - a check that every bench hides by tying the pins
     - The copy moved to VDD, and VDDO feeds the follower alone. The datasheet requires the pins tied.
     - recorded rf runs with VDDO 50 mV above and below VDD and a start-up run with VDDO first (design notes)
   * - C6
     - In power-down M3 alone stood between VDD and VSS, 2.97 uA at fast_hot.
     - misses the stretch row
     - An NMOS switch gated by PDB in Rpc's branch and a PMOS that pulls PC to VDD, so M3c and M4c are off too.
     - powerdown bench at fast_hot (stretch row), wakeup_us at every corner, wakeup_mismatch_us
   * - C7
     - The weak-inversion BMR formula reads 20 mS where M1 gives about 13 mS, M2's source sits above its body, and OUT carries about 0.25 pF. Extracted devices are renamed, so probes fail.
     - fails model_s21_error_db
     - The model takes its parameters from AC runs of the block netlists at their ports and from the operating point, and uses the BMR equation with M2's body term for its sweeps.
     - the model bench at every corner, row model_s21_error_db (0.059 to 0.061 dB, core and OTA extracted), the planted fault ``ld_named_lg`` caught through that row, ``tests/test_model.py`` (the weak-inversion limit K ln K / R1 and the moderate-inversion figure below it) and ``make model-sweeps``
   * - C8
     - The kit's MOS models have rgatemod = 0 and the extraction is capacitance only, so the gate poly of M1 and M3 is invisible to nf_db.
     - a false pass of nf_db by up to 0.4 dB
     - M1's and M3's gates are contacted at both ends and strapped in metal. The drawn gate resistance and its cost in NF and S21 are recorded.
     - ``python -m rfmeas.gate`` with the drawn gate resistances, recorded in the design notes, and the model bench's NF, which carries Rg1 and Rg3 as noise (0.088 dB at typical, against 0.146 dB at typical and at most 0.154 dB over the 27 points from the run with the resistors, whose record the datasheet reads)
   * - C9
     - The gain rises through 2.4 GHz at 3.2 dB/GHz to a peak near 4.1 GHz, so S21 at 2.4 GHz moves with every capacitance at OUT.
     - risks the spread on extraction, and the 5 GHz band is amplified
     - S21 against frequency recorded at the three corners, and one attempt to centre the input and output networks together. It found no pair with a flat slope and S11 at -10 dB, and Lg and Ld were retuned against the extracted core instead.
     - the rf bench's Touchstone files at the three corners with the core and OTA extracted (design notes)
   * - C10
     - The kick and the OTA's slew make the supply current overshoot at wake-up, 11.9 mA against 4.6 mA final at fast_hot.
     - no row, but a coin-cell supply sees it
     - The wakeup and startup benches print the peak VDD, VDDO and total current after the event and the final total. The repaired design holds the total within 1.5 times its final value at every corner, at wake-up and at start-up from the startup bench's 10 us supply ramp, so the kick was left as it is.
     - wakeup and startup benches at every corner (``vdd_peak_ma``, ``vddo_peak_ma``, ``total_peak_ma``, ``total_final_ma``), with the 30 seeds of wakeup_mismatch_us at slow_cold (design notes, Supply current at wake-up)

Review of the drawn core and the model
--------------------------------------

The drawn core and OTA, the model and the datasheet were reviewed after they landed. The sign-off was rerun from a clean clone, the layout was read against its GDS and extracted with wire resistance as well, the rf bench was run with the off-chip parts moved, the supply bench was run with VDD and VDDO driven together, the model bench was run at two corners it had never run, new mismatch and wake-up seeds were run, and the tests and documents were read as a new user would. Figures of the failing cases are from the first drawn core, extracted, unless said. Cases D4 to D6 concern the drawing of the core and stay open until it is redrawn with the buffer, the start-up block and the top cell.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The board's parts. The output resonance sat at 3.0 GHz, so S21 at 2.4 GHz lay on a slope of 6.8 dB/GHz at typical and peaked 3.9 dB above the band. Ld at 0.95 moved S21 by -0.51 dB, and over the three corners with Ld at 0.9 to 1.1 and Q of 8 to 15, S21 ran from 11.47 to 17.18 dB.
     - the spread row held only for exact parts, and blockers near 3 GHz got more gain than the band
     - The input and output networks designed together on the board netlist and chosen among eight recorded candidates: a load shunt of two R1 units from LDC to VDD, Lg 6.8 nH and Ld 13 nH. The gain now peaks 0.2 to 0.3 dB above its 2.4 GHz figure, near 2.5 GHz. The NF targets (5.0 and 6.2 dB with the gates, now 5.40 and 6.44 dB), the spread target (2.74 dB, now 3.26 dB) and the spread with the parts at 0.95 to 1.05 (3.2 dB, now 3.67 dB) are not met, because no candidate that meets every locked row reaches them. S11 with the parts moved reaches -9.29 dB over the three corners and -9.23 dB at one crossing, so the -10 dB target at every part value is not met either. They stood in ``signoff/pending`` with their figures. The shunt has since moved to the board as a fixed part (case E7).
     - the rf bench's Touchstone files at the three corners (``python -m rfmeas.response``), ``make board``, and the project row s11_parts_db (S11 at typical with Lg and Ld each at 0.95 and 1.05, at worst -12.72 dB in the sign-off run)
   * - D2
     - Supply ripple. VDD to RFOUT was +1.9 dB at 2.4 GHz, against 11.8 dB of rejection in the first cut, because Ld returned to VDD and M3's source is VDD.
     - a radio's supply noise at 2.4 GHz reached the output amplified
     - Ld returns to the board's decoupled supply. Each rail is fed through 10 ohm and a ferrite bead and decoupled by 0402 parts, so the figure no longer rests on the capacitors' self-resonance. On-chip MIM decoupling was tried and not kept. Both rails to RFOUT were then -62.2 to -63.7 dB at 2.4 GHz, the bead's figure (case E3, which superseded this fix).
     - the supply bench at the three corners (design notes, Supply path)
   * - D3
     - Integrating the macro. Lg and Ld sat inside the macro's netlist between RFIN and IN and between LDC and VDD, IN and LDC were no pins, and the pad sat ahead of Lg, where an off-chip Lg puts it behind.
     - the macro could not be placed as documented
     - The macro's netlist holds the on-chip part alone with RFIN (the core's input) and LDC as pins. The pads, bond wires, Lg, Ld and decoupling are in the benches' board netlist, with their values in one parts file.
     - the macro netlist's pins and the board netlist that every deck instantiates. The macro's LVS comes with the drawn top cell.
   * - D4
     - Wire resistance. Magic's RC extraction of the core adds 1.03 dB of NF at typical and takes 0.49 dB of S21. M1's sources see 4.6 ohm to VSS, OUT 15.3 ohm to M3c's drains and M3's sources 3.2 ohm to Cs3.
     - a datasheet NF about 0.5 dB better than the drawn wiring
     - Open. M1's source return and OUT under 1 ohm to their pins, full-metal strips on the cascodes and s3 strapped wide belong to the core's redrawing in the next stage's layout.
     - not run yet. A recorded rf run with wire resistance at the three corners comes with the redrawn core.
   * - D5
     - Placing the core. No pin sits on a cell edge, there are no guard rings, the Rs3 and Rs4 centroids are 8 um apart, G1 carries 87 fF and G3 81 fF, and G1's track runs over M2's NB gates.
     - blocks a top level, and adds substrate noise and offset that no row sees
     - Open. Edge pins, the p+ and n-well rings, half-width degeneration units in one common-centroid row, the coupling MIMs' bottom plates on the driven side and NB off G1's track belong to the core's redrawing in the next stage's layout.
     - not run yet. The macro's DRC and LVS with the drawn top cell, its pins at the edges and the centroids read from the extracted device positions.
   * - D6
     - The layout code. The core script takes every pin to a met3 channel of 24 tracks, which is a channel router, and the finger rows come from a general generator of about 280 lines.
     - against the project's rule of short cell scripts
     - Open. Each cell's wires are to be drawn per net by coordinates when the core is redrawn in the next stage, and the shapes module is to keep only what the cells use.
     - reading the layout scripts after the redrawing
   * - D7
     - ``rfmeas/crossings.py`` read the locked limits and printed met or missed at the crossings, and a test tested that judge, while ``signoff sim`` already judges any row at an added corner.
     - the project re-judged what the sign-off judges
     - The script and its test are gone. ``benches/crossings.toml`` includes ``signoff/daubeta.toml`` and adds the seven crossings as corners and the headroom of eleven stacked devices as rows of at least 0.05 V.
     - ``make crossings`` through ``signoff sim`` (design notes, Crossings). In its last run every row is met but s11_parts_db, at -9.23 dB at fs with res and cap high, 85 C and 1.62 V.
   * - D8
     - The model row. The core and buffer enter as their port matrices at 2.4 GHz, so the agreement is nearly automatic. Doubling the pad capacitance moved s21_error_db from 0.084 to 0.089 dB, and no test caught a doubled parallel combination. No test ran the extraction on a known circuit.
     - a model row that could not fail on the equations
     - Known-answer tests of six closed forms to 1e-9, and of the bench's extraction in ngspice on hand-written stand-ins, every parameter within 0.1%. The model now takes the board's pads and bond wires, and the block decks hold PDB.
     - ``tests/test_model.py`` (50 cases), with planted factors of 2 in the ground bonds' parallel combination, the feedback admittance, the transconductances and the pad, each caught
   * - D9
     - A new user's first command, ``signoff sim signoff/daubeta.toml model --corner typical``, failed from a plain shell with "No module named 'skrf'", since only make put ``.venv`` on PATH.
     - the documented commands failed
     - Every bench's post and command names the project's interpreter.
     - the configurations in ``signoff/``, which name ``.venv/bin/python3``
   * - D10
     - The documents. The design notes gave R1 as three units of 380 ohm and later 474 ohm, Ld 20 and Lg 6 nH, and the model row as open. The datasheet's gate figure was a typed constant, ``rfmeas/response.py`` and ``rfmeas/gate.py`` had no tests, and the wake-up and power-down figures left out their worst seeds and the fast process at 1.62 V and -40 C.
     - stale and partial figures in the documents
     - The design notes rewritten as the current design, each figure with its run and each earlier design named. The datasheet reads the gate's NF cost from the gate record. Tests for the peak, slope and gate reductions. Wake-up and power-down recorded over the largest sets run.
     - the design notes, ``tests/test_response.py``, ``tests/test_gate.py``, the gate record ``build/gate/gate.json`` (0.146 dB at typical, at most 0.154 dB over the 27 points), the wake-up records (the fast process at 1.62 V and -40 C over 60 seeds, at most 4.58 us, and slow_cold over 120 seeds, at most 4.04 us) and the power-down record (30 seeds at fast_hot, 0.790 to 0.893 uA)

Review of the macro on its board
--------------------------------

The macro's boundary, the board netlist, the load shunt and the supply path were reviewed after they landed. The sign-off was rerun from a clean clone, the netlists and benches were read device by device, the rf bench was swept from 1 MHz to 30 GHz at the three corners, the ground bonds were given their mutual inductance, the supply bench was read node by node, and the model's tests were given planted factors of 2. Figures of the failing cases are from the core-shunt design (design notes), core and OTA extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Stability above the band. Swept to 30 GHz, mu fell below 1 from 16 to 22 GHz at every corner (0.985 at 18.9 GHz at typical), through the undamped loop of the on-chip VDD and VSS with the supply and ground bonds. The least mu of 1.062 in the documents was the lower edge of a 0.1 to 10 GHz sweep.
     - a macro that could oscillate with a reactive load at RFOUT
     - Every block on VDD runs from VDDC, fed through 15 ohm into a 20 pF MIM bank (``ip/daubeta_supply.spice``), which sets the supply loop's Q near 0.5. The package's six ground wires lower the ground's inductance too. The least mu above 0.5 GHz is now 1.037 over the 27 points, at the 30 GHz end of the sweep. Five candidates are recorded in the design notes (Supply path).
     - the rf bench's ``mu_wide_min`` from 1 MHz to 30 GHz with its frequency, held by the project row mu_wide_min at the three corners
   * - E2
     - The ground model. The four VSS bonds were 1 nH each in parallel with no mutual inductance. Coupled as parallel wires at 100 um they give about 0.5 nH, and S11 at the worst point went from -10.86 to -8.20 dB and S12 from -41.3 to -31.9 dB.
     - the S11 target and the stretch row lost 3 dB and isolation 9 dB on a real package
     - Every bond wire in one coupled subcircuit, ``daubeta_package``, in the datasheet's pad order, with k from the mutual inductance of parallel filaments at a stated pitch and length. RFIN and RFOUT each stand between two ground wires, every free pad is a ground (four VSS, two VSSO), and the buffer has its own ground return VSSO. S11 is now at most -11.84 dB and S12 at most -47.0 dB over the 27 points.
     - the rf bench on the coupled board, and ``make board``'s cases with the wires uncoupled and at half their pitch (design notes, Package and The board's parts)
   * - E3
     - The supply figure was the board's. From the decoupled VDD node to RFOUT the macro gave -0.74 dB at 2.4 GHz, so the quoted -62.8 dB was the feed and the bead, and the VDD pin alone reached RFOUT at -6.5 dB.
     - an integrator without the bead would get the supply's 2.4 GHz noise at the output unattenuated
     - Ld and the load shunt return to the board's ground, so no supply node feeds the output tank, and the on-chip filter of E1 divides the pin's ripple before it reaches VDDC. The supply bench prints the macro's own figure (RFOUT over the decoupled VDD node) beside the board's. The datasheet quotes the macro's own figures and names the bead as a required part.
     - the supply bench at the three corners, and the project row supply_macro_db at -10 dB or better (now -12.4 dB at worst, slow_cold; the VDD pin -11.7 dB)
   * - E4
     - Gain below the band. S21 had a second peak of 9.1 dB at 221 MHz at typical, 1.6 dB under the band.
     - sub-GHz blockers reached the mixer with nearly the band's gain
     - The rf bench prints ``low_band_db``, the highest S21 from 0.1 to 1 GHz less S21 at 2.4 GHz, and the datasheet plots S21 from 0.1 to 10 GHz. The buffer's DC block was halved to 3.6 pF, which takes the peak to at least 5.8 dB under the band. Three attempts are recorded (design notes, The low band). The 10 dB target is not met, because the 1.8 pF block that meets it takes the spread past its target and leaves mu_min at 1.004, and it stays in ``signoff/pending``.
     - the rf bench's ``low_band_db`` at the 27 points
   * - E5
     - Tests that could not fail. pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise, and twelve assertion sites in the model's tests compared values from 8e-24 to 2e-12 that way. The pad capacitance taken twice in the bench's extraction passed all 50 model tests.
     - the known-answer tests held only where the values were large
     - ``abs=0`` with a relative tolerance, or scaled units, on every approximate comparison of a small quantity in ``tests/``.
     - ``tests/test_model.py``: the pad taken twice in ``model/bench.py``'s extraction (a scratch copy) fails ``test_standin_board_parts`` at the pad, 200 fF against 100 fF, and so does the pad's sign flipped
   * - E6
     - The second circuit fault patched ``benches/board.spice``, a bench, while the specification asks for two planted faults in circuits.
     - one circuit fault where two are asked for
     - ``tests/faults/buffer_on_fbn.patch`` wires the buffer's input to FBN, the core's low-passed copy of OUT, in place of OUT in ``ip/daubeta.spice``, a slip between two net names of the top level. The model joins the buffer to OUT by its own equations. The board fault stays as a third.
     - ``signoff run``'s faults check, where model_s21_error_db reads about 31 dB with the slip
   * - E7
     - The spread on the board was 3.26 dB over the 27 points and 3.66 dB with Lg and Ld at 0.95 to 1.05, with S21 at typical 10.77 dB and NF 5.26 dB.
     - the headline figure at 82% of its limit
     - ``make spread`` splits the spread into the MOS, resistor and MIM corners, temperature and supply, each alone. The largest cause that the design could change was the shunt of R1 units, which made S21 rise with the poly sheet. The shunt is now a fixed 680 ohm board part beside Ld, chosen among eight recorded values. The spread is 2.34 dB over the 27 points and 2.78 dB with the parts at 0.95 to 1.05, S21 at typical 11.29 dB, and NF with the drawn gates 5.33 dB at typical and at most 6.39 dB.
     - ``make spread`` on the core-shunt and the current design, the spread goal of the sign-off, and ``make board`` (design notes, The spread)
