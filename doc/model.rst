Small-signal model
==================

The model computes S21 and NF of daubeta at 2.4 GHz from the small-signal equations of its blocks. The source drives RFIN through 50 ohm, the pad shunts RFIN, and Lg with its series loss brings the signal to IN. Cin couples IN to G1, where the core is a shunt-feedback stage: Gm (M1 and M3, the PMOS half through Cinv) drives OUT, Rf feeds OUT back to G1, and OUT carries its own capacitance and the cascodes' output resistance. Ld reaches VDD from OUT through Cd in series, with the bottom plate of Cd at LDC. The buffer is a follower whose gate is coupled from OUT by a MIM capacitor and whose source drives the 50 ohm load at RFOUT through the DC block. The equations follow the small-signal model of A 300-uW 2.4-GHz PVT-Insensitive Subthreshold Reference-Based LNA (Section III-A, Fig. 4 and Eqs. 1, 5 and 6), extended by the pad, the load branch and the buffer. The code is ``model/daubeta_model.py``.

Every parameter is taken at the same corner as the transistors it is compared with, from AC and ``.noise`` runs of each block alone at its ports. You never type a parameter in, and the model reads no device probe, because the extracted core and OTA have renamed devices.

Running the model
-----------------

The model is the command bench ``model`` of ``signoff/daubeta.toml``. Run it one corner at a time:

::

   signoff sim signoff/daubeta.toml model --corner typical

It takes about 7 s a corner on one thread, with at most two ngspice runs at once. The bench prints these figures and writes every parameter, the operating point and each noise source's share into ``model_parameters.json`` in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Meaning
   * - ``s21_db``, ``nf_db``
     - the model's S21 and NF at 2.4 GHz, NF with the drawn gate resistance
   * - ``transistor_s21_db``, ``transistor_nf_db``
     - the same from the macro's rf deck at the same corner, reduced by ``rfmeas.rf``
   * - ``s21_error_db``
     - the magnitude of the model's S21 less the transistors', judged by the row model_s21_error_db (at most 0.5 dB at every corner)
   * - ``nf_without_gate_resistance_db``
     - the model's NF without Rg1 and Rg3, the figure to compare with ``transistor_nf_db``
   * - ``s11_db``, ``transistor_s11_db``
     - the input match of the model and of the transistors
   * - ``gm_ms``, ``gm1_ms``, ``rf_ohm``, ``cg1_ff``, ``cout_ff``, ``rout_ohm``, ``cd_ff``, ``lg_nh``, ``ld_nh``, ``buffer_gm_ms``, ``buffer_gmb_ms``, ``buffer_gain_db``
     - the main parameters, for reading only

Results
-------

These are the runs ``signoff sim signoff/daubeta.toml model --corner CORNER`` for each corner, with the core and OTA extracted (capacitance only) and the buffer and start-up block as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model S21
     - Transistor S21
     - s21_error_db
     - Model NF
     - Model NF without Rg
     - Transistor NF
   * - typical
     - 14.531 dB
     - 14.447 dB
     - 0.084 dB
     - 4.810 dB
     - 4.726 dB
     - 4.724 dB
   * - slow_cold
     - 15.322 dB
     - 15.228 dB
     - 0.093 dB
     - 4.179 dB
     - 4.098 dB
     - 4.095 dB
   * - fast_hot
     - 13.041 dB
     - 12.963 dB
     - 0.078 dB
     - 5.496 dB
     - 5.415 dB
     - 5.417 dB

The model reads about 0.08 dB high at every corner. The block runs leave the bias nets open, so the loads that the OTA and the start-up block place on them are missing from the model. That is the likely cause, but it was not isolated. The planted fault ``tests/faults/ld_named_lg.patch``, which instantiates Lg in place of Ld in the top level, leaves the model at 14.53 dB and takes the transistors to 5.65 dB, so s21_error_db reads 8.89 dB at typical.

Parameters
----------

Each block is simulated alone in its own deck, which includes the signoff header and netlist, so the core and OTA are extracted wherever they are drawn. The bench first runs the macro's rf deck, generated from ``benches/rf.sp`` with the signoff netlist in place of the cell files. Its wake-up and operating point give the DC voltage of every net at a block port (``v(xdut.NET)``) and the supply currents. In the block decks the supplies are held by sources. Every bias port (PG, FBP, FBN, NB, NC, PC, PDB, BN) is held at its operating voltage through a noiseless 1 Gohm, so it is open at AC as it is in the macro. Note that holding every bias port at AC ground raised the model's S21 by 0.26 dB at typical, most of it at NC and BN, because their own bypass capacitors are far from a short at 2.4 GHz.

Each RF port is driven in turn through a noiseless termination. The admittance matrix is then Y = I V^-1 over the runs, from the port voltages and the currents of the driving sources, so the terminations do not enter it.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Source
     - Typical
   * - Cpad
     - AC run of ``daubeta_pad`` alone
     - 100 fF
   * - Lg, its loss
     - AC run of ``daubeta_lg`` alone, L = Im Z/w, r = Re Z
     - 8 nH, 12.06 ohm
   * - Ld, its loss
     - AC run of ``daubeta_ld`` alone
     - 16 nH, 24.13 ohm
   * - Cin
     - the MIM from IN in the netlist, its value from an AC run of the same kit unit at the corner, plus the plain capacitors in parallel with it
     - 2.105 pF
   * - Yg (Gg1 + jw Cg1), Yf (1/Rf + jw Cf), Gm, Yo (1/Rout + jw Cout)
     - core admittances at IN, OUT and LDC with Cin stripped from IN
     - Cg1 633 fF, Rf 1459 ohm, Gm 16.18 mS, Cout 207 fF, Rout 2009 ohm
   * - Cd, C at LDC
     - the core's LDC column
     - 2.104 pF, 20 fF
   * - gm1
     - NB and OUT driven at 1 kHz with every bias port shorted
     - 11.80 mS
   * - noise currents at G1 and OUT
     - five ``.noise`` runs of the core with different terminations at IN
     - see Noise
   * - buffer Yc, Ygate, Ygs, gm, Ysource (gmb + jw Csource), Cblock
     - buffer admittances at IN and OUT with the coupling MIM and the DC block stripped
     - gm 19.08 mS, gmb 3.15 mS, gain into 50 ohm -7.93 dB
   * - buffer noise at RFOUT
     - ``.noise`` run of the buffer into a noiseless 50 ohm, IN at AC ground
     - 0.80 nV/sqrt(Hz)
   * - Rg1, Rg3
     - drawn values (design notes, Gate resistance of the input devices)
     - 5.6 ohm, 5.8 ohm

Core
~~~~

The core is written as a two-node network of G1 and OUT. With Ys the source branch at G1 (the source, pad and Lg in series with Cin) and YL everything on OUT besides the core (the load branch and the buffer's input):

::

   | Ys + Yg + Yf     -Yf         | | vG1  |   | Ys VTh + iG1 |
   | Gm - Yf          Yf + Yo + YL| | vOUT | = | iOUT         |

The admittance into G1 is Yg + Yf (Gm + Yout)/(Yf + Yout), where Yout = Yo + YL. For a resistive load RL it reduces to (1 + Gm RL)/(Rf + RL), and the gain from G1 to OUT to (1 - Gm Rf) RL/(Rf + RL) (Eq. 5 of the paper). Gm is written as |Gm| exp(-jw tau), where tau (35 ps at typical) collects the cascodes' and the Cinv branch's lag. The parameters come from the core's admittances by stripping Cin from IN and reading the intrinsic matrix of G1 and OUT: Yf = -Y12, Gm = Y21 - Y12, Yg = Y11 + Y12 and Yo = Y22 + Y12, with Cd's branch to LDC taken out of Y22 first. The inversion is exact at 2.4 GHz, so an error in Cin moves the named parameters but not S21. The coupling from IN to LDC is left out, since it is 4e-5 of Y11.

The PMOS half of Gm is |Gm - gm1|. gm1 comes from the low-frequency run, where G1 sits on the divider of Rn and Rf and Gm Rf - 1 = Y21/Y11. Rf there is taken from its RF value.

Output load and buffer
~~~~~~~~~~~~~~~~~~~~~~

The load branch is Cd in series with Ld, whose far end is VDD, and the capacitance of LDC to ground across Ld. The follower's source follows its gate by (gm + Ygs)/(gm + Ygs + Ysource + Yblock), where Yblock is the DC block in series with 50 ohm. For ideal capacitors and no gate-source capacitance this is gm/(gm + gmb + 1/RL). The buffer's input admittance is Yc in series with the gate node, Yg0 + Ygs (1 - follow). Ysource lumps gmb with the follower's and the sink's output conductance.

Noise
~~~~~

The model sums, at RFOUT, the thermal noise of Lg's and Ld's series loss, of Rf (4kT Re Yf between OUT and G1), of Rg1 and Rg3 (4kT Rg gm^2 at OUT, with M3's share of Gm for Rg3), a correlated pair of noise currents at G1 and OUT that stands for every device and bias resistor of the core, and the buffer's own output noise. NF refers the total to 4kT0 Rs with T0 = 290 K, as the rf bench does.

The pair at G1 and OUT has four unknowns (both densities and the complex cross density). The bench finds them from ``.noise`` runs of the core with IN terminated by 10 ohm, 1 kohm, 10 ohm with 8 nH, 300 ohm with 16 nH and 50 ohm with 4 nH, after taking Rf's own noise out. The fit of the five runs holds to 1e-7, so the pair is a complete description of the core's noise. An uncorrelated pair fitted to two of the runs read a negative density at G1, so the cross density cannot be left out.

At typical the shares of F - 1 are: the drain current 1.21, Rf 0.29, Lg 0.25, G1 0.12, the buffer 0.11, Rg1 0.04, Ld 0.03, Rg3 0.02, and the correlation -0.05.

Limits of the model
~~~~~~~~~~~~~~~~~~~

- The gate resistance enters as noise only. The model leaves out its loss of signal, so it adds 0.08 dB of NF at typical where ``python -m rfmeas.gate --rg1 5.6 --rg3 5.8`` measured 0.18 dB on the schematic. Use the larger figure for a link budget.
- Rg3's noise uses M3's share of Gm, which already includes the Cinv divider, so it reads about 20% low.
- The buffer's noise is taken with its IN at AC ground rather than on the core's output impedance.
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
     - 15.47 to 13.67 dB
     - 4.36 to 5.23 dB
   * - R1 and Rf from 0.8 to 1.2 times
     - 13.97 to 14.75 dB
     - 4.63 to 5.02 dB
   * - -40 to 85 C, model
     - 14.83 to 14.28 dB
     - 3.98 to 5.44 dB
   * - -40 to 85 C, transistors
     - 14.83 to 14.15 dB
     - 3.87 to 5.37 dB

.. image:: plots/model_gain_r1.png

.. image:: plots/model_gain_temperature.png

Both plots come from the model at the typical corner (``python3 -m model.sweeps``), on the extracted core and OTA. The transistor points in the second are the transistor figures of ``signoff sim signoff/daubeta.toml model --corner typical --at temp=-40,27,85``, whose rf deck is the rf bench's. The model's NF includes Rg1 and Rg3 and the transistors' does not.
