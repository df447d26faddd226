daubeta 2.4 GHz low-noise amplifier
===================================

daubeta is a 2.4 GHz low-noise amplifier hard macro for the receiver of a low-power IoT radio on SKY130. The LNA is an inverter with cascodes and resistive feedback, and it is embedded in a beta-multiplier reference. The NMOS and PMOS input devices are the reference loop's own transistors, so the loop sets their transconductance to track 1/R1 of an on-chip poly resistor. The feedback resistor Rf is built from the same poly unit as R1. The gain goes as Gm Rf, so S21 holds over process, supply and temperature without trim.

The macro is the on-chip part alone. The input inductor Lg and the load inductor Ld are board parts, and the macro brings out both nodes they land on, RFIN and LDC. A load shunt of two R1 units (474 ohm) from LDC to VDD sits inside the core and sets the output tank's Q near 1. A source follower on its own supply pin drives RFOUT into 50 ohm. The macro contains no logic. A single pin (PD) powers it down, and the same start-up network that ends power-down starts the macro from a supply ramp.

Block diagram
-------------

::

  board                               | daubeta
                                      |
  SMA_IN --Lg--bond--+-------------- RFIN --Cin--> daubeta_core --OUT--> daubeta_buffer --> RFOUT --+--bond--> SMA_OUT
                     |                |              |   |  ^ PG            ^ PG, PDB, BN          |
                  pad 100 fF          |              Cd  |  |               |                  pad 100 fF
                                      |              |   |  +- daubeta_ota -+
  VDD node --Ld--bond--+------------- LDC -----------+   |       ^ FBP, FBN, NB
                       |              |   shunt 474 ohm  |
                  pad 100 fF          |   LDC to VDD     +-- daubeta_startup <-- PD
                                      |
  SUPPLY --10 ohm--bead--+ VDD node --bond-- VDD
  SUPPLYO --10 ohm--bead--+ VDDO node --bond-- VDDO
  paddle (board ground) --4 bonds-- VSS

The VDD node is decoupled by a 10 pF part at the VDD bond, another at Ld's return and a 100 nF part, and the VDDO node by one 10 pF and one 100 nF part, as the application circuit below lists.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - Core, OTA, start-up block and the buffer's bias copy, 1.62 to 1.98 V. The load shunt returns LDC to it on chip.
   * - VDDO
     - supply
     - Output follower alone. Tie it to VDD on the board.
   * - VSS
     - ground
     - Four down bonds to the paddle.
   * - RFIN
     - RF input
     - The core's input, DC blocked on chip by Cin. Its pad (100 fF) and bond wire follow Lg on the board.
   * - LDC
     - RF load
     - The load node behind Cd. Ld runs from it to the decoupled board supply.
   * - RFOUT
     - RF output
     - Follower output, DC blocked on chip, into 50 ohm.
   * - PD
     - digital input
     - Power-down, asserted high, VSS to VDD levels, asynchronous.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDD, with VDDO tied to it
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Source impedance at SMA_IN and load impedance at SMA_OUT
     -
     - 50
     -
     - ohm

The characteristics are given at three process corners, each simulated at every supply and temperature above:

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 15 15

   * - Corner
     - MOS models
     - Poly resistors and MIM
     - Own supply
     - Own temperature
   * - typical
     - tt
     - typical
     - 1.8 V
     - 27 C
   * - slow_cold
     - ss
     - high
     - 1.62 V
     - -40 C
   * - fast_hot
     - ff
     - low
     - 1.98 V
     - 85 C

VDDO is brought out apart from VDD only so that the core's current can be measured on its own. You must tie the two on the board. The buffer's bias copy sits on VDD, because its gate PG is referred to VDD, and VDDO feeds the follower alone (Design review, Review of the first cut, case C5). On the first cut's schematic, VDDO 50 mV above or below VDD moved S21 at typical by at most 0.023 dB over the nine supply and temperature points. That run has not been repeated on the present network. Every figure in this datasheet is simulated with both rails driven from the same supply voltage.

Application notes
-----------------

Application circuit
~~~~~~~~~~~~~~~~~~~

Every figure in this datasheet is simulated with the macro on the board of ``benches/board.spice``, whose part values are set in ``benches/parts/nominal.spice``. Build your board to the same parts, because S11, S21 and NF all depend on them.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Part
     - Value
     - Placed
   * - Lg
     - 6.8 nH, 5%, Q at least 10 at 2.4 GHz
     - from the 50 ohm source to RFIN's bond wire
   * - Ld
     - 13 nH, 5%, Q at least 10 at 2.4 GHz
     - from LDC's bond wire to the decoupled VDD node
   * - Bond wires
     - 1 nH and 0.2 ohm each, about 1 mm of 25 um gold
     - one each at RFIN, LDC, RFOUT, VDD and VDDO
   * - VSS bonds
     - four bond wires as above, in parallel
     - from VSS to the paddle, which is the board ground
   * - Pads
     - 100 fF to VSS
     - at RFIN, LDC and RFOUT
   * - Feed resistor
     - 10 ohm
     - in each supply feed, ahead of the bead
   * - Ferrite bead
     - GHz-band 0402, at least 220 ohm at 100 MHz and 600 ohm at 1 GHz, at most 0.7 ohm DC
     - from the feed resistor to the decoupled node, one per rail
   * - 10 pF C0G, 0402
     - mounted ESL 0.9 nH or less
     - on the VDD node at the VDD bond, a second at Ld's return, and one on the VDDO node at its bond
   * - 100 nF
     - mounted ESL about 0.7 nH
     - one on each decoupled node

The benches model each inductor as a lumped coil with a series loss set by Q = 10 at 2.4 GHz, the bead as 0.7 ohm in series with 376 nH, 600 ohm and 0.05 pF in parallel, each 10 pF part with 0.5 nH and 0.2 ohm and each 100 nF part with 0.7 nH and 0.05 ohm. VDDO is fed like VDD. The two rails are one on your board and are kept apart in the benches only to measure the currents.

Input and output networks
~~~~~~~~~~~~~~~~~~~~~~~~~

Lg with the RFIN bond wire matches the core to the 50 ohm source, and Ld with the LDC bond wire tunes OUT through Cd. The core's feedback loads OUT to a Q near 1.6, while the input match needs a Q near 3. The load shunt lowers the output tank's Q to near 1, so the response is centred on the band, 5% parts move S21 little, and the loop of the core with the bond wires stays stable. Without the shunt, mu fell to 0.22. Lg's own loss (12 ohm at Q 10, in series with the source) costs about 0.9 dB of NF, so the smallest Lg that holds S11 with the parts at their tolerance was chosen. The candidates compared and their figures are in the Design notes, Input and output networks.

The parts are 5% parts. With Lg and Ld each at 0.95 and 1.05, S11 at typical is at most -12.7 dB (Lg at 0.95 with Ld at 1.05), from the sign-off run's own row on the parts (``signoff run signoff/daubeta.toml``, core and OTA extracted). Over the nine combinations of Lg and Ld at 0.95, 1 and 1.05 and the 27 points, S21 runs from 8.49 to 12.15 dB, a spread of 3.67 dB, and S11 is at most -9.29 dB (Lg at 0.95 with Ld at 1.05, slow_cold, 85 C, 1.62 V). That S11 meets the specification's limit of -6 dB but misses the network's own target of -10 dB at every point and part value, as Lg at 0.95 with Ld at 1 does (-9.85 dB). With exact parts the worst S11 is -10.86 dB at the same point (``make board``, core and OTA extracted).

The figures assume a Q of 10 at 2.4 GHz in both inductors, and you should use parts of at least that Q. ``make board`` also runs both inductors at Q 8 and Q 15 (core and OTA extracted). A higher Q raises S21 and lowers NF, and it thins the match: at Q 15 S11 reaches -9.43 dB at slow_cold, 85 C and 1.62 V.

.. list-table::
   :header-rows: 1

   * - Q of Lg and Ld
     - S21 over the 27 points
     - S11, worst
     - NF at typical
     - NF, worst
   * - 8
     - 8.28 to 11.43 dB
     - -12.02 dB
     - 5.52 dB
     - 6.58 dB
   * - 10
     - 8.70 to 11.97 dB
     - -10.86 dB
     - 5.26 dB
     - 6.29 dB
   * - 15
     - 9.29 to 12.71 dB
     - -9.43 dB
     - 4.89 dB
     - 5.88 dB

NF here leaves out the gate resistance (Noise figure and gate resistance).

RFIN carries no DC. Cin (2 pF MIM) blocks it from M1's gate on chip, so the board needs no DC block and no DC path at RFIN, and the macro draws no current through it. In the benches the 50 ohm source returns RFIN to ground through Lg. LDC sits at VDD, since the shunt ties it to VDD on chip and Ld ties it to the board supply, so Ld carries almost no DC. RFOUT is DC blocked on chip and needs no capacitor outside.

The pads are modelled as 100 fF to VSS. If your pads and their protection present more, retune Lg and Ld against them and repeat the rf bench and ``make board``.

Supply
~~~~~~

Ripple on the supply reaches RFOUT by two paths. Ld returns the output tank to the decoupled VDD node, and M3's source is the VDD pin. The feed of the application circuit holds both off the band. The bead and the 10 ohm resistor isolate the decoupled node from the supply above about 100 MHz, and the 10 pF parts hold the node at 2.4 GHz. The resistor damps the bead against the 100 nF part, whose inductance resonates with the 10 pF parts near 1.15 GHz. There the figure of both rails peaks at -22.7 to -23.5 dB over the three corners, as the supply rejection plot shows.

The supply bench drives the board supplies (SUPPLY and SUPPLYO) together and each alone, with RFIN and RFOUT in 50 ohm. Its last case drives a source in series with the macro's VDD pin while the board is quiet. That case is the macro's own rejection, about -6.5 dB at 2.4 GHz because M3's source is VDD, and it is what any ripple picked up between the decoupling and the pad sees. Keep the VDD bond short and the 10 pF part at its land.

.. include:: plots/supply.rst

The feed was chosen with the supply bench on the core before the load shunt (core and OTA extracted), with the parts file's values moved, and those runs were not repeated on the present network. Without the bead, with the same feed resistor and capacitors, the figure of both rails at 2.4 GHz rested on where the 10 pF parts self-resonate. A mounted ESL of 0.3, 0.4, 0.5, 0.6, 0.7 and 0.8 nH gave -14.5, -25.4, -22.5, -14.7, -11.0 and -8.8 dB at typical, and at slow_cold the figure rose above -10 dB from 0.7 nH. With the bead, 0.3, 0.7 and 0.9 nH give -47.8, -44.5 and -40.4 dB at slow_cold, and a bead 40% low at 1 GHz (360 ohm) with 0.9 nH still gives -36.4 dB. On-chip MIM decoupling between VDD and VSS (5, 20 and 50 pF) was simulated and is not used. With the bond wires it made new resonances, up to +13.6 dB at the VDD pin between 0.49 and 1.95 GHz, and it cannot improve the pin's own rejection, since a source at the pin moves the whole chip against the board ground.

Power-down and start-up
~~~~~~~~~~~~~~~~~~~~~~~

Drive PD high to power the macro down. PG is then parked at VDD, the low bias nodes are clamped to VSS and the PMOS cascode bias is pulled to VDD, so every branch has two off devices in series. When PD falls, a kick device pulls PG down until the core draws current, and the reference loop then settles. The wake-up time is measured from the PD edge until the macro's VDD current stays within 5% of its final value. Apply RF only after that time, because S21 and the match follow the core current.

The wake-up figures below are from ``signoff sim`` runs of the wakeup bench with the core and OTA extracted and the buffer and start-up block as schematics. Budget the worst figure over mismatch, not the nominal one. The worst over every seed run is 4.58 us, on the fast_hot models at 1.62 V and -40 C, above the 4.04 us of 120 seeds at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Conditions
     - Nominal
     - Over mismatch seeds
     - Run
   * - three corners at their own supply and temperature
     - 0.28 to 1.37 us (slow_cold)
     -
     - ``signoff run signoff/daubeta.toml``
   * - slow_cold, 30 seeds
     - 1.37 us
     - 0.67 to 2.99 us
     - ``signoff run signoff/daubeta.toml``
   * - fast_hot models (ff, res and cap low) at 1.62 V and -40 C, 60 seeds
     - 1.90 us
     - 0.79 to 4.58 us (sigma 0.78 us)
     - ``signoff sim signoff/daubeta.toml wakeup --corner fast_hot --at vdd=1.62 --at temp=-40 --samples 60``
   * - slow_cold, 120 seeds 20001 to 20120
     - 1.37 us
     - 0.69 to 4.04 us (sigma 0.50 us)
     - ``signoff sim signoff/daubeta.toml wakeup --corner slow_cold --samples 120 --seed 2``

In power-down the macro draws 0.853 uA at fast_hot, 1.98 V and 85 C, and 0.790 to 0.893 uA over 30 mismatch seeds (sigma 0.027 uA), from ``signoff sim signoff/daubeta.toml powerdown --corner fast_hot --at vdd=1.98 --at temp=85 --samples 30`` (core and OTA extracted).

With PD held low, the same kick starts the macro from a supply ramp. The start-up time is measured from the start of a 10 us ramp of VDD and VDDO until the macro's VDD current stays within 5% of its final value.

Noise figure and gate resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's MOS models have no gate resistance and the extraction is capacitance only, so the simulated NF leaves out the gate poly of M1 and M3. Both devices are drawn with every finger contacted at both ends, which gives 5.6 and 5.8 ohm. In series with the gates they raise NF by 0.146 dB at typical and by at most 0.154 dB over the 27 points (typical, 85 C, 1.62 V), and they lower S21 by at most 0.114 dB. On that run the worst NF is 5.48 dB without them and 5.64 dB with them, both at fast_hot, 85 C and 1.62 V. The figures are from ``python -m rfmeas.gate --rg1 5.6 --rg3 5.8``, which runs the rf bench on the schematic with and without the resistors and keeps its record in ``build/gate/gate.json``. The characteristics give NF without the gate resistance and with these rises added to the extracted figures. Use the second for your link budget.

Electrical characteristics
--------------------------

Min and max are taken over every corner at 1.62, 1.8 and 1.98 V and at -40, 27 and 85 C (27 points), or over the three corners at their own supply and temperature where the conditions say so. Typ is the typical corner at 1.8 V and 27 C. The Run column names the run in the second table that made each figure, and the second table says whether it ran on the extracted layout or on the schematic. No figure in this table comes from the model. The sign-off run simulates the core and the OTA extracted (capacitance only) and the buffer and start-up block as schematics, since those two are not drawn yet. For that reason the run's own results table marks each row as met on the schematic.

.. include:: plots/characteristics.rst

S21, NF and S11 are judged by the sign-off run at the 27 points, and their extremes here are its own. S22 and S12 are read from the Touchstone file of each of the 27 run folders, and the gain peak, its frequency, the slope at 2.4 GHz and S21 at 5 GHz from those of the three corners (``python -m rfmeas.response``, slope fitted through the five points nearest 2.4 GHz). The 30-seed sigma is the sign-off's locked row on the extracted core. The same 30 seeds on the schematic give 0.251 dB (S21 9.73 to 10.62 dB, ``signoff sim signoff/daubeta.toml rf --corner typical --at vdd=1.8 --at temp=27 --samples 30 --schematic``). The 300-seed figure is on the schematic and scatters far less from one set of seeds to another.

Supply current at wake-up and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wakeup and startup benches print the peak current at the macro's VDD pin, at its VDDO pin and of the two together, from the event until the final value 60 us later. The board's decoupling is outside these currents. The figures are from the sign-off run (``signoff run signoff/daubeta.toml``, core and OTA extracted, buffer and start-up block as schematics), each corner at its own supply and temperature. Size your supply for the start-up peak, which is at most 1.5 times the final total. Over the 30 mismatch seeds at slow_cold the wake-up peak is at most 1.06 times its final total.

.. list-table::
   :header-rows: 1

   * - Event and corner
     - Peak VDD
     - Peak VDDO
     - Peak total
     - Final total
   * - Wake-up, typical
     - 1.05 mA
     - 2.58 mA
     - 3.62 mA
     - 3.53 mA
   * - Wake-up, slow_cold
     - 0.75 mA
     - 1.96 mA
     - 2.71 mA
     - 2.64 mA
   * - Wake-up, fast_hot
     - 1.44 mA
     - 3.24 mA
     - 4.68 mA
     - 4.64 mA
   * - Start-up, typical
     - 1.12 mA
     - 3.35 mA
     - 4.39 mA
     - 3.53 mA
   * - Start-up, slow_cold
     - 0.77 mA
     - 3.06 mA
     - 3.77 mA
     - 2.64 mA
   * - Start-up, fast_hot
     - 1.93 mA
     - 4.92 mA
     - 6.84 mA
     - 4.64 mA

Model
-----

A small-signal model of the macro on its board (``model/daubeta_model.py``) gives S21 and NF at 2.4 GHz from the input network, the shunt-feedback core, the Cd, LDC and Ld branch and the buffer, with the pads, the bond wires and the supply and ground bonds where the board puts them. Its parameters come from AC and ``.noise`` runs of each block alone at its ports, at the same corner as the transistors it is compared with. Its NF carries the drawn gate resistance of M1 and M3 as thermal noise and the load shunt's noise at LDC. The equations, the parameters and what the agreement does and does not check are described in the note Small-signal model. The figures are from the sign-off run's model bench (``signoff run signoff/daubeta.toml``, core and OTA extracted), whose locked row holds the error within 0.5 dB at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model S21
     - Transistor S21
     - Error
     - Model NF with Rg1 and Rg3
     - Model NF without them
     - Transistor NF
   * - typical
     - 10.704 dB
     - 10.766 dB
     - 0.061 dB
     - 5.32 dB
     - 5.23 dB
     - 5.26 dB
   * - slow_cold
     - 11.525 dB
     - 11.585 dB
     - 0.059 dB
     - 4.72 dB
     - 4.63 dB
     - 4.64 dB
   * - fast_hot
     - 8.971 dB
     - 9.030 dB
     - 0.059 dB
     - 6.07 dB
     - 5.99 dB
     - 6.02 dB

The model's gate resistance adds only its noise, 0.09 dB at typical, while the transistor run with the resistors in series (``python -m rfmeas.gate``, schematic) measured 0.146 dB. The characteristics use the transistor figure. The planted circuit fault ``ld_named_lg``, which puts Lg's subcircuit in Ld's place on the board, moves the model's error to 5.17 dB at typical (model 10.70 dB, transistors 5.54 dB), so the locked row catches it.

For the sweeps over R1 and temperature, gm1 follows the beta-multiplier equation in moderate inversion with M2's body term. The two plots below are made by ``python3 -m model.sweeps`` (``make model-sweeps``) from the model bench at typical. Against R1 the gain holds within 1.1 dB over +/-20% when Rf moves with R1, as it does on silicon, and moves by 2.8 dB when R1 moves alone. Over -40 to 85 C the model's S21 falls from 11.02 to 10.42 dB, against 11.22, 10.77 and 10.41 dB from the transistors at -40, 27 and 85 C.

.. figure:: plots/model_gain_r1.png

   Model S21 and NF at typical against R1, alone and with Rf moving with it.

.. figure:: plots/model_gain_temperature.png

   Model S21 and NF at typical against temperature, with the transistors' figures from the model bench's own rf runs (``signoff sim signoff/daubeta.toml model --corner typical --at temp=-40,27,85``, core and OTA extracted).

Linearity
---------

daubeta's linearity at 2.4 GHz is given as the input third-order intercept (IIP3, per tone) and the input 1 dB compression point (P1dB). Both are the available power of the 50 ohm source at RFIN, with RFOUT into 50 ohm. Every figure in this section comes from the two benches that ``make linearity`` runs, and the target writes the table below into ``build/linearity/table.md``.

The figures in this section were made on the earlier network, before the load shunt, with Lg 8 nH and Ld 16 nH inside the old top-level netlist and S21 of 14.4 dB at typical. They have not been rerun on the present macro and board, so treat them as a record of that network rather than of this one. The description of the benches below is that of the runs that made them.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3
     - P1dB
     - Source
   * - typical
     - -12.22 dBm
     - -21.86 dBm
     - model, core extracted, buffer as schematic
   * - slow_cold
     - -15.26 dBm
     - -24.90 dBm
     - model, core extracted, buffer as schematic
   * - fast_hot
     - -9.00 dBm
     - -18.64 dBm
     - model, core extracted, buffer as schematic
   * - typical
     - -11.28 dBm
     - -22.73 dBm
     - two-tone transistor run, core and OTA extracted, buffer and start-up as schematics

At typical the model reads IIP3 0.94 dB low and P1dB 0.87 dB high against the transistors. The output 1 dB compression point of the transistor run is -9.32 dBm, at a small-signal gain of 14.40 dB.

Running it
~~~~~~~~~~

``make linearity`` runs two benches of ``signoff/daubeta.toml`` that no row uses, so the sign-off never runs them:

* ``signoff sim signoff/daubeta.toml linearity --corner typical,slow_cold,fast_hot -j 2 --out build/linearity/model``, the model at the three corners (about 6 minutes).
* ``signoff sim signoff/daubeta.toml twotone --corner typical -j 1 --out build/linearity/twotone``, the transistors at typical (1718 s on one thread).

You can reduce a finished two-tone run again without simulating it, with ``python -m rfmeas.linearity --twotone-run FOLDER``. The figures above come from one two-tone run and from the model run that followed it, with the core and OTA extracted.

The model
~~~~~~~~~

The model bench (``python3 -m model.linearity``) simulates the core and the buffer each in its own deck, from the netlists that signoff provides. It first wakes the whole macro from power-down as the rf bench does, and takes the voltages at every block port and three voltage gains at 2.4 GHz from it. These are RFIN's source EMF to IN (0.946 at typical), IN to OUT (6.95) and OUT to RFOUT (0.401). Each block deck then holds the bias ports at those voltages with sources.

Cin and the buffer's two MIMs block DC at the ports, so the transfer cannot be taken from a DC sweep. Each block is driven with a sine at 1 GHz, well above the 30 to 80 MHz poles of the bias filters and well below the 3 GHz output resonance, at 14 or 15 amplitudes. The buffer drives 50 ohm. LDC is fed through a resistor that gives the core its 2.4 GHz gain at 1 GHz (1.21 kohm at typical), so OUT swings as far as it does in the macro. a1 and a3 are fitted to the fundamental's gain against amplitude, which goes as a1 + 3/4 a3 A^2, and a2 is taken from the second harmonic.

The formulas are those of B. Razavi, RF Microelectronics, second edition, Sections 2.2.2 (gain compression), 2.2.4 (intermodulation) and 2.2.5 (cascaded nonlinear stages). Each stage's intercept is A_IIP3 = sqrt(4/3 \|a1/a3\|) and its 1 dB point A_1dB = sqrt(0.145 \|a1/a3\|), as amplitudes at its own input. The cascade is 1/A_IIP3^2 = 1/A_1^2 + G_1^2/A_2^2, with G_1 the core's gain. Amplitudes at IN are referred to the source by the input network's gain at 2.4 GHz.

Note that the core is driven from an ideal source at IN in its own deck, so its polynomial leaves out the source impedance that the feedback through Rf sees in the macro.

The two-tone run
~~~~~~~~~~~~~~~~

``benches/twotone.sp`` wakes the macro from power-down as the rf bench does, then drives RFIN from a noiseless 50 ohm source and loads RFOUT with 50 ohm. The post script ``python3 -m rfmeas.twotone`` transforms each record over its window and refuses a window that does not hold a whole number of periods of every tone and product.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Tones
     - 2.400 and 2.410 GHz, 10 MHz apart, five times the loop's 2 MHz bandwidth
   * - Window
     - 100 ns after 100 ns of settling, a whole number of periods of every tone and product
   * - Time step
     - 2 ps, fixed, with reltol = 1e-4
   * - Two-tone powers
     - -40, -35, -30 and -25 dBm a tone
   * - Single-tone powers
     - -35, -27, -24, -22, -20, -18, -16 and -14 dBm at 2.400 GHz

.. list-table::
   :header-rows: 1

   * - Input a tone
     - Output a tone
     - IM3 output
     - IIP3
   * - -40 dBm
     - -25.56 dBm
     - -83.68 dBm
     - -10.94 dBm
   * - -35 dBm
     - -20.65 dBm
     - -68.28 dBm
     - -11.14 dBm
   * - -30 dBm
     - -15.97 dBm
     - -52.04 dBm
     - -11.76 dBm
   * - -25 dBm
     - -12.40 dBm
     - -34.93 dBm
     - -12.82 dBm

Each IIP3 is extrapolated from the gain of the weakest record. The reported IIP3 is the mean of the records whose gain lies within 0.5 dB of that gain (-40 to -30 dBm). The record at -25 dBm is 1.8 dB compressed and is left out. The IM3 slope over the three records is 3.16 dB/dB. P1dB is interpolated in the single-tone sweep between -24 and -22 dBm.

Which stage compresses first
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block's 1 dB point was also found from its own amplitude sweep ("swept" below) and referred to the source in the same way. All figures are from the model run.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Core IIP3
     - -9.61 dBm
     - -12.22 dBm
     - -6.73 dBm
   * - Buffer IIP3
     - -8.77 dBm
     - -12.28 dBm
     - -5.11 dBm
   * - Core P1dB, from a1 and a3
     - -19.24 dBm
     - -21.86 dBm
     - -16.36 dBm
   * - Buffer P1dB, from a1 and a3
     - -18.41 dBm
     - -21.91 dBm
     - -14.75 dBm
   * - Core P1dB, swept
     - -19.15 dBm
     - -20.94 dBm
     - -17.69 dBm
   * - Buffer P1dB, swept
     - -20.81 dBm
     - -24.05 dBm
     - -17.16 dBm
   * - Buffer sink current
     - 2.51 mA
     - 1.91 mA
     - 3.21 mA
   * - Sink current times 50 ohm, as power into 50 ohm
     - -8.02 dBm
     - -10.40 dBm
     - -5.88 dBm
   * - Buffer output at its swept 1 dB point
     - -7.28 dBm
     - -9.66 dBm
     - -5.20 dBm

At typical the buffer compresses first, 1.7 dB before the core. The follower can pull RFOUT down only as far as its sink lets it, and 2.51 mA into 50 ohm is 126 mV peak, or -8.0 dBm. The buffer's gain has fallen by 1 dB at -7.3 dBm out, 0.38 V peak at its input, just past that limit. The core reaches its own 1 dB point at 0.41 V peak on OUT. At slow_cold the sink falls to 1.91 mA and the buffer leads by 3.1 dB. At fast_hot the sink rises to 3.21 mA, and the core compresses first, 0.5 dB before the buffer.

The sink limit is abrupt, so the cubic of the buffer's derivatives places its 1 dB point 2.4 dB too high at typical, and the model's P1dB inherits this. The whole macro compresses at -22.7 dBm (transistors), below either stage alone, because both stages are partly compressed there. Combining the two swept points by the same cascade rule gives -23.1 dBm.

Plots
-----

.. figure:: plots/s_parameters.png

   S21, S11 and S22 at the board's SMA ports from 0.1 to 10 GHz at the three corners, sign-off run, core and OTA extracted.

.. figure:: plots/noise_figure.png

   Noise figure from 0.4 to 4.4 GHz at the three corners, without the gate resistance, from the run named in the plot.

.. figure:: plots/s21_temperature.png

   S21 at 2.4 GHz against temperature at 1.8 V, sign-off run, core and OTA extracted.

.. figure:: plots/s21_supply.png

   S21 at 2.4 GHz against supply at 27 C, sign-off run, core and OTA extracted.

.. figure:: plots/s21_mismatch.png

   S21 at 2.4 GHz over 300 fixed mismatch seeds at typical, schematic.

.. figure:: plots/wakeup.png

   The macro's VDD current after PD falls at the three corners, sign-off run, core and OTA extracted.

.. figure:: plots/supply_rejection.png

   Ratio of RFOUT to a small signal on both board supplies (solid) and in series with the VDD pin with the board quiet (dashed) at the three corners, supply bench, core and OTA extracted.

Every plot names its run, its netlists and its generator in its footnote. The model's two plots are drawn by ``make model-sweeps``, which ``make datasheet`` runs first, and the others by ``rfmeas/datasheet.py``, which also names itself and the run in each PNG's metadata.

Layout
------

The core and the OTA are drawn. The buffer and the start-up block are not drawn yet. The areas are those that ``signoff run signoff/daubeta_core.toml`` and ``signoff run signoff/daubeta_ota.toml`` report.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Cell
     - Size
     - Area
   * - daubeta_core
     - 186.3 x 155.9 um
     - 29,030 um2
   * - daubeta_ota
     - 16.77 x 25.48 um
     - 427 um2

.. figure:: layout_daubeta_core.png

   daubeta_core, drawn by ``make layout`` and pictured by ``make png``.

.. figure:: layout_daubeta_ota.png

   daubeta_ota, drawn by ``make layout`` and pictured by ``make png``.

Data files
----------

The Touchstone file of each corner, at its own supply and temperature, is in ``doc/touchstone/daubeta_CORNER.s2p``. Its comment lines name the sign-off run, the netlists and the board parts. The ports are 50 ohm at the board's SMA_IN and SMA_OUT, so Lg, Ld, the bond wires and the pads are included.

The Python commands in this datasheet (``python -m rfmeas...``, ``python3 -m model...``) run in the project's environment, which ``make venv`` builds and ``. .venv/bin/activate`` enters. The ``signoff`` commands need only ``make venv``, because the benches name the project's interpreter themselves.

``make datasheet`` rewrites the plots, the Touchstone copies, the characteristics table and the supply table. It reads the last whole sign-off run (``signoff run signoff/daubeta.toml``) and fails if that run is missing or incomplete. It never runs the sign-off itself. It reruns the gate resistance run first when its record is missing or older than the netlists, and then the design aids in the characteristics' second table and the supply bench with ``signoff sim``.
