Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who read only the specification and the plan. They worked concrete cases through it and reported each fault with its failing case. A second reading of the plan and the specification added cases S1 and S2, found without simulation. The table gives each case, its severity, the fix and the test or run that covers it. Every finding is now covered by the test or run named beside it.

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
     - The chain is simulated whole. OUT carries only about 0.1 pF of devices and the buffer, so Ld is large (first 20 nH, now 16 nH against the extracted core).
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
     - PC is the tap of M2c's bias string, so that every stacked device keeps at least 50 mV of VDS - VDSAT. The worst is M3 with 81 mV.
     - ``make operating`` at each corner, ``make crossings`` (last run in the design notes, no figure missed)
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
     - the model bench at every corner, row model_s21_error_db (0.078 to 0.093 dB, core and OTA extracted), the planted fault ``ld_named_lg`` caught through that row, ``tests/test_model.py`` (the weak-inversion limit K ln K / R1 and the moderate-inversion figure below it) and ``make model-sweeps``
   * - C8
     - The kit's MOS models have rgatemod = 0 and the extraction is capacitance only, so the gate poly of M1 and M3 is invisible to nf_db.
     - a false pass of nf_db by up to 0.4 dB
     - M1's and M3's gates are contacted at both ends and strapped in metal. The drawn gate resistance and its cost in NF and S21 are recorded.
     - ``python -m rfmeas.gate`` with the drawn gate resistances, recorded in the design notes, and the model bench's NF, which carries Rg1 and Rg3 as noise (0.08 dB at typical, against 0.18 dB from the run with the resistors, which the datasheet uses)
   * - C9
     - The gain rises through 2.4 GHz at 3.2 dB/GHz to a peak near 4.1 GHz, so S21 at 2.4 GHz moves with every capacitance at OUT.
     - risks the spread on extraction, and the 5 GHz band is amplified
     - S21 against frequency recorded at the three corners, and one attempt to centre the input and output networks together. It found no pair with a flat slope and S11 at -10 dB, and Lg and Ld were retuned against the extracted core instead.
     - the rf bench's Touchstone files at the three corners with the core and OTA extracted (design notes)
   * - C10
     - The kick and the OTA's slew make the supply current overshoot at wake-up, 11.9 mA against 4.6 mA final at fast_hot.
     - no row, but a coin-cell supply sees it
     - The wakeup and startup benches print the peak VDD, VDDO and total current after the event and the final total. The repaired design already holds the total within 1.5 times its final value at every corner, so the kick was left as it is.
     - wakeup and startup benches at every corner (``vdd_peak_ma``, ``vddo_peak_ma``, ``total_peak_ma``, ``total_final_ma``), with the 30 seeds of wakeup_mismatch_us at slow_cold (design notes, Supply current at wake-up)
