Small-signal model
==================

The model computes S21 and NF of daubeta on its board at 2.4 GHz from the small-signal equations of its blocks and of the board's parts. The 50 ohm source drives Lg, whose far end reaches the RFIN pad through a bond wire. The pad shunts RFIN to the chip's VSS, and RFIN is the core's IN. Cin couples IN to G1, where the core is a shunt-feedback stage: Gm (M1 and M3, the PMOS half through Cinv) drives OUT, Rf feeds OUT back to G1, and OUT carries its own capacitance and the cascodes' output resistance. Cd couples OUT to LDC, which has its own pad and reaches the board through a second bond wire. There Ld and the 680 ohm load shunt return to the board's ground. The buffer is a follower whose gate is coupled from OUT by a MIM capacitor and whose source drives RFOUT through the DC block. Its current sink returns to VSSO, the buffer's own ground pin. RFOUT has its own pad to VSSO and reaches the 50 ohm load through a third bond wire. Every block's VDD is VDDC, which the supply leaf feeds from the VDD pin through 15 ohm and holds with a 20 pF MIM bank to VSS. VDD and VDDO each reach the decoupled board supply through a bond wire, VSS reaches ground through four bond wires and VSSO through two. The wires on each side of the die are coupled, and the model holds them as one set of mutual inductances. The core equations follow the small-signal model of A 300-uW 2.4-GHz PVT-Insensitive Subthreshold Reference-Based LNA (Section III-A, Fig. 4 and Eqs. 1, 5 and 6), extended by the board, the load branch and the buffer. The code is ``model/daubeta_model.py``.

Every parameter is taken at the same corner as the transistors it is compared with, from AC and ``.noise`` runs of each block and each board part alone at its ports. You never type a parameter in, and the model reads no device probe, because the extracted core and OTA have renamed devices.

Running the model
-----------------

The model is the command bench ``model`` of ``signoff/daubeta.toml``. Run it one corner at a time:

::

   signoff sim signoff/daubeta.toml model --corner typical

It takes about 8 s a corner on one thread, with at most two ngspice runs at once. The bench prints these figures and writes every parameter, the operating point and each noise source's share into ``model_parameters.json`` in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Meaning
   * - ``s21_db``, ``nf_db``
     - the model's S21 and NF at 2.4 GHz, NF with the drawn gate resistance
   * - ``transistor_s21_db``, ``transistor_nf_db``
     - the same from the macro's rf deck on the board at the same corner, reduced by ``rfmeas.rf``
   * - ``s21_error_db``
     - the magnitude of the model's S21 less the transistors', judged by the row model_s21_error_db (at most 0.5 dB at every corner)
   * - ``nf_without_gate_resistance_db``
     - the model's NF without Rg1 and Rg3, the figure to compare with ``transistor_nf_db``
   * - ``s11_db``, ``transistor_s11_db``
     - the input match of the model and of the transistors
   * - ``buffer_gain_db``
     - the voltage gain from OUT to the 50 ohm load, through the buffer, the RFOUT pad and its bond wire
   * - ``gm_ms``, ``gm1_ms``, ``rf_ohm``, ``cg1_ff``, ``cout_ff``, ``rout_ohm``, ``cd_ff``, ``lg_nh``, ``ld_nh``, ``rshunt_ohm``, ``buffer_gm_ms``, ``buffer_gmb_ms``
     - the main parameters, for reading only
   * - ``rfin_bond_nh``, ``ground_nh``, ``output_ground_nh``
     - the package's inductance from RFIN_BOARD to RFIN, from GND to VSS and from GND to VSSO, each with the other pins open
   * - ``supply_feed_ohm``, ``supply_bank_pf``
     - the supply leaf's feed resistance and bank capacitance

What the row checks
-------------------

The core and the buffer enter the model through their port admittances at 2.4 GHz, which the equations reproduce exactly. model_s21_error_db therefore checks the blocks' loading of each other and the wiring of the macro and the board: where each pad, bond wire and inductor is placed, which block port sits on which net, and that the block decks hold their ports where the macro holds them. A change inside a block (a shunt from LDC to VDD, or another capacitor in the core) moves both sides alike and needs no change to the model.

The row does not check the equations themselves. An error in them would be absorbed into the extracted parameters and still give the right S21. The equations are checked instead by known-answer tests in ``tests/test_model.py``. Each compares the model with a hand-worked closed form (the ideal shunt-feedback stage, the input network with its pad and ground bonds, the same with the supply leaf, the leaf's own impedance, two coupled wires in series aiding and opposing, the load branch with the shunt, the coupling divider and follower, and the whole chain with every bond wire) to 1e-9. A planted factor of 2 in the mutual inductances, the sign of k, the wires' impedance, the supply's feed, the feedback admittance, the transconductances or the pad capacitance is caught. The extraction is tested on hand-written stand-in cells (``tests/cases/model_standin_cells.spice``) with a known Gm, Rf, gm1, capacitances and supply leaf, run through the bench's own decks in ngspice, and every parameter must come back within 0.1%, each small one compared with no absolute tolerance, so a pad taken twice in the extraction fails. The package is extracted there from ``benches/board.spice`` with 1.2 mm wires at a 120 um pitch, and its entries must match the parallel-filament formulas to 1e-6.

Results
-------

These figures are from the model bench of the sign-off run (``signoff run signoff/daubeta.toml``), with the core and OTA extracted (capacitance only) and the buffer, start-up block and supply leaf as schematics, on ``benches/board.spice`` with the parts of ``benches/parts/nominal.spice`` (Lg 6.8 nH, Ld 13 nH, a 680 ohm shunt, 1 mm wires at a 100 um pitch, coupled).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model S21
     - Transistor S21
     - s21_error_db
     - Model NF
     - Model NF without Rg
     - Transistor NF
     - Model S11
     - Transistor S11
   * - typical
     - 11.278 dB
     - 11.291 dB
     - 0.013 dB
     - 5.270 dB
     - 5.182 dB
     - 5.188 dB
     - -15.92 dB
     - -15.91 dB
   * - slow_cold
     - 11.640 dB
     - 11.654 dB
     - 0.014 dB
     - 4.678 dB
     - 4.593 dB
     - 4.587 dB
     - -13.27 dB
     - -13.27 dB
   * - fast_hot
     - 9.967 dB
     - 9.979 dB
     - 0.012 dB
     - 5.979 dB
     - 5.896 dB
     - 5.910 dB
     - -18.49 dB
     - -18.48 dB

The model reads about 0.01 dB low at every corner, and its NF without the gate resistance reads within 0.015 dB of the transistors'. On the board before the coupled package, with the load shunt still in the core, the model read 0.06 dB low. On the core before its LDC shunt (Lg 8 nH, Ld 16 nH), where the model read 0.03 dB low, a diagnostic deck that wired the extracted core and the buffer schematic onto the board exactly as the model assumes, with their bias ports held as in the block decks and no OTA or start-up block, gave 18.832 dB against the model's 18.842 dB and the transistors' 18.873 dB. The equations and the extraction therefore agree with ngspice to 0.01 dB, and the rest is what the model leaves out (see Limits of the model).

Two planted faults move the transistors and leave the model put, and the sign-off's faults check finds model_s21_error_db missed with each. ``tests/faults/buffer_on_fbn.patch`` wires the buffer's input to FBN in place of OUT in ``ip/daubeta.spice``, a slip of the top level's net names that the model, which joins the buffer to OUT by its own equations, cannot see. It took the transistors' S21 to about -21 dB and s21_error_db to 31 to 33 dB on the core-shunt design. ``tests/faults/ld_named_lg.patch`` instantiates Lg in place of Ld on the board. On the core-shunt design's board it left the model at 10.70 dB and took the transistors to 5.54 dB, so s21_error_db read 5.17 dB at typical. Both patches were made again against the current netlists, and the faults check of the last sign-off run caught both.

Board and supply
----------------

The board parts are simulated alone in the bench's passives deck, from the subcircuits of ``benches/board.spice`` (``daubeta_pad``, ``daubeta_lg``, ``daubeta_ld`` and ``daubeta_package``) and the shunt's own line in ``daubeta_board``, with the parts file that the configuration includes. A change of Lg, Ld, the shunt or the wires' length, pitch and coupling in the parts file therefore reaches the model without an edit. The bench fails if a pad or the shunt is no longer where the equations place it, or if a wire of the package reaches a net that the model does not hold.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Element
     - Placed
     - Typical
   * - Lg, its loss
     - from the 50 ohm source to the RFIN wire
     - 6.8 nH, 10.25 ohm
   * - pad
     - RFIN and LDC to VSS, RFOUT to VSSO
     - 100 fF
   * - Ld, its loss
     - from the LDC wire to the board's ground
     - 13 nH, 19.60 ohm
   * - load shunt
     - from the LDC wire to the board's ground
     - 680 ohm
   * - package
     - GND to VSS (four wires) and to VSSO (two), RFIN_BOARD to RFIN, LDC_BOARD to LDC, the 50 ohm load to RFOUT, the board supply to VDD and to VDDO
     - 0.87 nH and 0.2 ohm a wire, 0.29 nH to VSS, 0.58 nH to VSSO
   * - supply leaf
     - feed from VDD to VDDC, bank from VDDC to VSS
     - 14.98 ohm, 20.12 pF

The package is taken at its ports. Each pin is driven in turn with every board end grounded, which gives the admittance matrix of the wires between their two ends. Wires between the same two nets (the ground wires) act as one branch, so each pin must be reached by exactly one branch. The bench inverts the matrix and stores R + jwL of each branch and of each pair, and the model stamps Y = (R + jwL)^-1 between the board and die ends of the branches. An entry of L is the inductance with the other pins open, so the RFIN wire reads 0.71 nH, less than the 0.87 nH of a lone wire, because the west ground wires that flank it carry a loop current through the north ones. The wires' noise currents correlate as 4kT Re(Y).

The supply leaf is simulated alone in its own deck, like the blocks. VDD and VDDC are driven in turn through noiseless terminations, and the feed, the bank and the shunt at the VDD pin are read from the admittance matrix against VSS. Its noise is that of the same two-port, 4kT Re(Y).

The supply and ground wires enter as their impedances, because they are in the signal's path. In rf runs of the transistors at typical on the core before its LDC shunt (18.87 dB), ground bonds without inductance gave 17.69 dB and moved S11 from -7.76 to -11.73 dB, since the output current returns through them and feeds back into the input loop. Supply bonds without inductance gave 18.73 dB, since M3's signal current is drawn from VDD. To give the model these paths, VDD (on VDDC) is a port of the core, and VDD, VDDO and VSSO are ports of the buffer. The model keeps the entries of their rows and columns as couplings beside the named parameters. The board supply behind the VDD and VDDO wires is taken as AC ground. With both kinds of bond without inductance, making the decoupling ideal moved the transistors' S21 by 0.006 dB.

Parameters
----------

Each block and the supply leaf is simulated alone in its own deck, which includes the signoff header and netlist, so the core and OTA are extracted wherever they are drawn. The bench first runs the macro's rf deck, generated from ``benches/rf.sp`` with the signoff netlist in place of the cell files. Its wake-up and operating point give the DC voltage of every net at a block port against the macro's VSS, and the supply currents. The bench finds these nets from the block instances in ``ip/daubeta.spice`` and the macro's instance in ``benches/rf.sp``.

In the block decks the supplies, VSSO and PDB are held by sources. PDB comes from the start-up block's inverter, 1 to 2 kohm to VDD, and the buffer's 21 kohm gate bias resistor returns to it. Held open, PDB left that resistor unloaded, and on the core before its LDC shunt the model read 0.22 dB high at typical. Every other bias port (PG, FBP, FBN, NB, NC, PC, BN) is held at its operating voltage through a noiseless 1 Gohm, so it is open at AC as it is in the macro, where the other blocks load it only lightly.

Each RF port is driven in turn through a noiseless termination, and each supply port through its holding source. The admittance matrix is then Y = I V^-1 over the runs, from the port voltages and the currents of the driving sources, so the terminations do not enter it.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Source
     - Typical
   * - Cin
     - the MIM from IN in the netlist, its value from an AC run of the same kit unit at the corner, plus the plain capacitors in parallel with it
     - 2.105 pF
   * - Yg (Gg1 + jw Cg1), Yf (1/Rf + jw Cf), Gm, Yo (1/Rout + jw Cout)
     - core admittances at IN, OUT and LDC with Cin stripped from IN
     - Cg1 633 fF, Rf 1459 ohm, Gm 16.17 mS, Cout 207 fF, Rout 2008 ohm
   * - Cd, C and G at LDC
     - the core's LDC column, each with its conductance
     - 2.104 pF, 20 fF, no conductance to speak of
   * - gm1
     - NB and OUT driven at 1 kHz with every bias port shorted
     - 11.80 mS
   * - noise currents at G1 and OUT
     - five ``.noise`` runs of the core with different terminations at IN
     - see Noise
   * - buffer Yc, Ygate, Ygs, gm, Ysource (gmb + jw Csource), Cblock
     - buffer admittances at IN and OUT with the coupling MIM and the DC block stripped, VSSO held at AC ground
     - gm 19.04 mS, gmb 3.16 mS, OUT to the load -7.70 dB
   * - buffer noise current at RFOUT
     - ``.noise`` run of the buffer into a noiseless 50 ohm, IN at AC ground, turned into a current with the buffer's output admittance
     - 31 pA/sqrt(Hz)
   * - couplings
     - the rows and columns of VDD, VDDO and VSSO, and the core's coupling between IN and LDC
     - VDD into OUT -5.2 mS, VSSO into OUT -5.5 mS
   * - Rg1, Rg3
     - drawn values (design notes, Gate resistance of the input devices)
     - 5.6 ohm, 5.8 ohm

Core
~~~~

The core is written as a network of G1 and OUT on VSS. With Ys the source branch at G1 (the source and board in series with Cin) and YL everything on OUT besides the core (the load branch and the buffer's input):

::

   | Ys + Yg + Yf     -Yf         | | vG1  |   | Ys VTh + iG1 |
   | Gm - Yf          Yf + Yo + YL| | vOUT | = | iOUT         |

The admittance into G1 is Yg + Yf (Gm + Yout)/(Yf + Yout), where Yout = Yo + YL. For a resistive load RL it reduces to (1 + Gm RL)/(Rf + RL), and the gain from G1 to OUT to (1 - Gm Rf) RL/(Rf + RL) (Eq. 5 of the paper). Gm is written as |Gm| exp(-jw tau), where tau (35 ps at typical) collects the cascodes' and the Cinv branch's lag. The parameters come from the core's admittances by stripping Cin from IN and reading the intrinsic matrix of G1 and OUT: Yf = -Y12, Gm = Y21 - Y12, Yg = Y11 + Y12 and Yo = Y22 + Y12, with Cd's branch to LDC taken out of Y22 first. The inversion is exact at 2.4 GHz, so an error in Cin moves the named parameters but not S21.

The PMOS half of Gm is |Gm - gm1|. gm1 comes from the low-frequency run, where G1 sits on the divider of Rn and Rf and Gm Rf - 1 = Y21/Y11. Rf there is taken from its RF value.

The whole macro is solved as one nodal network at 2.4 GHz with the board's ground as reference. The board's elements are placed as listed above, the blocks' named elements between their nodes and VSS, and the couplings as port entries against VSS. A zero impedance joins its two nodes, so an ideal element needs no large conductance.

Output load and buffer
~~~~~~~~~~~~~~~~~~~~~~

The load branch is Cd from OUT to LDC, then the LDC pad and the admittance of LDC to VSS (the bottom plate), and the bond wire to the board, where Ld and the shunt return to ground. The follower's gate sits behind the coupling capacitor on Ygate, and its source drives the DC block, the RFOUT pad and the bond wire into 50 ohm. For ideal capacitors, no gate-source capacitance and no pad, the follower's gain is gm/(gm + gmb + 1/RL). Ysource lumps gmb with the follower's and the sink's output conductance. The sink returns to VSSO, so its conductance sits on VSSO in the buffer and on VSS in Ysource, and the VSSO couplings make up the difference exactly.

Noise
~~~~~

The model sums, at the 50 ohm load, the thermal noise of the series loss of Lg and Ld, of the load shunt, of the package and the supply leaf (each 4kT Re Y over its ports), of Rf (4kT Re Yf between OUT and G1), of the conductance at LDC (4kT Gldc), of Rg1 and Rg3 (4kT Rg gm^2 at OUT, with M3's share of Gm for Rg3), a correlated pair of noise currents at G1 and OUT that stands for every device and bias resistor of the core, and the buffer's own noise current at RFOUT. NF refers the total to 4kT0 Rs with T0 = 290 K, as the rf bench does.

The pair at G1 and OUT has four unknowns (both densities and the complex cross density). The bench finds them from ``.noise`` runs of the core with IN terminated by 10 ohm, 1 kohm, 10 ohm with 8 nH, 300 ohm with 16 nH and 50 ohm with 4 nH, after taking the noise of Rf and of the conductance at LDC out. The fit of the five runs holds to 1e-8, so the pair is a complete description of the core's noise. An uncorrelated pair fitted to two of the runs read a negative density at G1, so the cross density cannot be left out.

At typical the shares of F - 1 are: the drain current 1.41, Rf 0.28, the buffer 0.26, Lg 0.21, G1 0.12, the load shunt 0.09, Rg1 0.04, Ld 0.03, Rg3 0.02, the bond wires 0.006, the supply leaf 0.005, and the correlation -0.10.

Limits of the model
~~~~~~~~~~~~~~~~~~~

- The OTA and the start-up block are not in the model. The bias nets are open at AC, so their loads on the bias nets and on VDD are missing. On the core before its LDC shunt, wiring the OTA and start-up block to the core deck moved the model's S21 by 0.02 dB at typical.
- PDB is held at AC ground rather than on the start-up inverter's output resistance.
- The board supply behind the VDD and VDDO wires is AC ground, so the decoupling capacitors and the ferrite beads are left out.
- The buffer's noise is taken as a current from RFOUT to VSS, although the sink's share of it returns to VSSO.
- The core's noise is taken with VDD held and the buffer's with its IN at AC ground, so neither sees the supply bond or the core's output impedance.
- The gate resistance enters as noise only. The model leaves out its loss of signal, so it adds 0.09 dB of NF at typical where ``python -m rfmeas.gate --rg1 5.6 --rg3 5.8`` measured 0.18 dB on the schematic. Use the larger figure for a link budget.
- Rg3's noise uses M3's share of Gm, which already includes the Cinv divider, so it reads about 20% low.
- The model holds only at 2.4 GHz, since each admittance is written as a conductance and a capacitance at that frequency.

Reference equation and the sweeps
---------------------------------

For the sweeps over R1 and temperature, gm1 follows the beta-multiplier equation VGS1(K I2) = VGS2(I2, VSB = I2 R1) + I2 R1 with K = 5 and M1 equal to M2. In the EKV charge-based model (Enz and Vittoz, Charge-Based MOS Transistor Modeling, Chapter 3), a saturated device obeys VG = VT0 + m VS + n UT (2q + ln q) with I = Ispec (q^2 + q), and gm = Ispec q/(n UT). VT0 cancels, so the reference needs only Ispec, the slope factor n and the body factor m. For m = 1 (a body tied to its source) and weak inversion the solution reduces to gm1 = K ln K/R1 (Eq. 9 of the paper), and with M2's body term it becomes K ln K/(m R1). In moderate inversion it gives less.

``python3 -m model.sweeps`` (or ``make model-sweeps``) runs the model bench at typical and -40, 27 and 85 C, then a DC deck on the kit's nfet at M1's size with VDS of 0.3 V, its source at 0, 50, 100 and 150 mV above its body, and R1's string, at -40, -10, 27, 55 and 85 C. It fits VT0, n, m and Ispec on ln ID from 10 uA to 3 mA at each temperature.

.. list-table::
   :header-rows: 1

   * - Temperature
     - n
     - m
     - Ispec
     - R1
   * - -40 C
     - 1.749
     - 1.172
     - 1.249 mA
     - 462.4 ohm
   * - 27 C
     - 1.701
     - 1.175
     - 1.812 mA
     - 474.1 ohm
   * - 85 C
     - 1.688
     - 1.178
     - 2.351 mA
     - 487.7 ohm

The fit holds each current within 5.7%. R1's string has tc1 = +427 ppm/K. At typical the reference equation gives I1 = 744 uA and gm1 = 12.88 mS, against 11.80 mS from the model bench and 16.98 mS from K ln K/R1. Over -40 to 85 C it moves gm1 by -3.4%, as the bench's own gm1 does (-3.6%).

In the sweep over R1, Gm scales with the reference's gm1, so the PMOS half holds its share, and the drain noise scales with Gm. Every other parameter is held at its typical value, once with Rf held and once with Rf moving with R1, as a move of the poly sheet would do. In the sweep over temperature, Gm follows the reference in the same way, and every other parameter (Rf, the capacitances, the cascodes, the buffer and the noise densities) is interpolated between the model bench's runs at -40, 27 and 85 C.

.. list-table::
   :header-rows: 1

   * - Sweep
     - S21
     - NF
   * - R1 from 0.8 to 1.2 times, Rf held
     - 12.81 to 10.04 dB
     - 4.70 to 5.85 dB
   * - R1 and Rf from 0.8 to 1.2 times
     - 11.74 to 10.69 dB
     - 4.96 to 5.64 dB
   * - -40 to 85 C, model
     - 11.70 to 10.97 dB
     - 4.41 to 5.97 dB
   * - -40 to 85 C, transistors
     - 11.85 to 10.91 dB
     - 4.27 to 5.89 dB

.. image:: plots/model_gain_r1.png

.. image:: plots/model_gain_temperature.png

Both plots come from the model at the typical corner (``python3 -m model.sweeps``), on the extracted core and OTA. The transistor points in the second are the transistor figures of ``signoff sim signoff/daubeta.toml model --corner typical --at temp=-40,27,85``, whose rf deck is the rf bench's. The model's NF includes Rg1 and Rg3 and the transistors' does not.
