daubeta 2.4 GHz low-noise amplifier
===================================

daubeta is a 2.4 GHz low-noise amplifier hard macro for the receiver of a low-power IoT radio on SKY130. The LNA is an inverter with cascodes and resistive feedback, and it is embedded in a beta-multiplier reference. The NMOS and PMOS input devices are the reference loop's own transistors, so the loop sets their transconductance to track 1/R1 of an on-chip poly resistor. The feedback resistor Rf is built from the same poly unit as R1. The gain goes as Gm Rf, so S21 holds over process, supply and temperature without trim.

The macro is the on-chip part alone. An on-chip supply filter (15 ohm feeding 20 pF) feeds every block on VDD, and a source follower on its own supply pin VDDO and its own ground return VSSO drives RFOUT into 50 ohm through a 3.6 pF DC block. The input inductor Lg, the load inductor Ld and a 680 ohm load shunt beside Ld are board parts, and the macro brings out both nodes they land on, RFIN and LDC. The macro contains no logic. A single pin (PD) powers it down, and the same start-up network that ends power-down starts the macro from a supply ramp.

Block diagram
-------------

::

  board                                    | daubeta
                                           |
  SMA_IN --Lg--bond----------------------- RFIN --Cin--> daubeta_core --OUT--> daubeta_buffer --3.6 pF--> RFOUT --bond--> SMA_OUT
                                           |               |   |  ^ PG          ^ PG, PDB, BN
                                           |               Cd  |  +-- daubeta_ota --+
           +--Ld (13 nH)--+                |               |   |      ^ FBP, FBN, NB
  GND -----+              +--bond--------- LDC ------------+   +-- daubeta_startup <-- PD
           +--680 ohm-----+                |
                                           |
  SUPPLY  --10 ohm--bead--+ VDD node  --bond-- VDD  --15 ohm--+ VDDC, 20 pF to VSS: core, OTA, start-up, buffer bias
  SUPPLYO --10 ohm--bead--+ VDDO node --bond-- VDDO ---------- follower drain
  paddle (board ground) --4 bonds-- VSS
  paddle (board ground) --2 bonds-- VSSO (follower's sink and the RFOUT pad)

Each decoupled node carries a 10 pF part at its bond and a 100 nF part, as the application circuit below lists. Ld and the load shunt return to the board ground, so the output tank draws no RF current from the supply.

Pins
----

The pads stand three to a side, and the Side column gives where each pin is bonded.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 64

   * - Pin
     - Side
     - Type
     - Description
   * - VDD
     - south
     - supply
     - Core, OTA, start-up block and the buffer's bias copy, all through the on-chip supply filter, 1.62 to 1.98 V.
   * - VDDO
     - south
     - supply
     - Output follower's drain alone. Tie it to VDD on the board.
   * - VSS
     - west, north
     - ground
     - Ground of every block and of every body and well. Four bond wires to the paddle.
   * - VSSO
     - east
     - ground
     - The buffer's own ground return, for its sink and the RFOUT pad. Two bond wires to the paddle.
   * - RFIN
     - west
     - RF input
     - The core's input, DC blocked on chip by Cin (2 pF). Lg feeds it through its bond wire.
   * - LDC
     - south
     - RF load
     - The load node behind Cd (2 pF from OUT). Ld and the load shunt return it to the board ground.
   * - RFOUT
     - east
     - RF output
     - Follower output, DC blocked on chip by 3.6 pF, into 50 ohm.
   * - PD
     - north
     - digital input
     - Power-down, asserted high, VSS to VDD levels, asynchronous.

Pad order
~~~~~~~~~

Every pin has its own bond wire of 1 mm at a 100 um pad pitch, and wires on one side run parallel and couple. The benches model exactly this order, so keep it. The two ground pads either side of RFIN and of RFOUT carry the return current of each signal wire and lower its loop inductance. PD's wire carries no current and is not modelled.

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


VDDO is brought out apart from VDD so that the core's current can be measured on its own, and it does not pass through the on-chip filter. You must tie the two on the board. The buffer's bias copy sits on the filtered VDD, because its gate PG is referred to VDD, and VDDO feeds the follower alone. On the first drawn core's schematic, VDDO 50 mV above or below VDD moved S21 at typical by at most 0.023 dB over the nine supply and temperature points. That run has not been repeated on the current design. Every figure in this datasheet is simulated with both rails driven from the same supply voltage.

Application notes
-----------------

Application circuit
~~~~~~~~~~~~~~~~~~~

Every figure in this datasheet is simulated with the macro on the board of ``benches/board.spice``, whose part values are set in ``benches/parts/nominal.spice``. Build your board to the same parts, because S11, S21 and NF all depend on them. The ferrite beads are required parts. The macro's own supply rejection at 2.4 GHz is only 12 to 16 dB (see Supply), and the bead with its feed resistor takes the board supply's ripple a further 55 dB down.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Part
     - Value
     - Placed
   * - Lg
     - 6.8 nH, 5%, Q at least 10 at 2.4 GHz
     - from the 50 ohm source to the RFIN bond wire
   * - Ld
     - 13 nH, 5%, Q at least 10 at 2.4 GHz
     - from the board end of the LDC bond wire to the board ground
   * - Load shunt
     - 680 ohm, 1% thin film, 0402
     - from the board end of the LDC bond wire to the board ground, beside Ld
   * - Bond wires
     - 1 mm of 25 um gold at a 100 um pitch, about 0.87 nH and 0.2 ohm each, coupled to their neighbours
     - one a pin, in the pad order above
   * - Ground bonds
     - four wires to VSS and two to VSSO
     - to the paddle, which is the board ground
   * - Feed resistor
     - 10 ohm
     - in each supply feed, ahead of the bead
   * - Ferrite bead, required
     - GHz-band 0402, at least 220 ohm at 100 MHz and 600 ohm at 1 GHz, at most 0.7 ohm DC
     - from the feed resistor to the decoupled node, one per rail
   * - 10 pF C0G, 0402
     - mounted ESL about 0.5 nH
     - one on the VDD node at the VDD bond and one on the VDDO node at the VDDO bond
   * - 100 nF
     - mounted ESL about 0.7 nH
     - one on each decoupled node

The benches model each inductor as a lumped coil with a series loss set by Q = 10 at 2.4 GHz, the bead as 0.7 ohm in series with 376 nH, 600 ohm and 0.05 pF in parallel, each 10 pF part with 0.5 nH and 0.2 ohm and each 100 nF part with 0.7 nH and 0.05 ohm. The pads are 100 fF each, RFIN and LDC to VSS and RFOUT to VSSO. VDDO is fed like VDD. The two rails are one on your board and are kept apart in the benches only to measure the currents.

Input and output networks
~~~~~~~~~~~~~~~~~~~~~~~~~

Lg with the RFIN bond wire matches the core to the 50 ohm source, and Ld with the LDC bond wire tunes OUT through Cd. The core's feedback loads OUT to a Q near 1.6, while the input match needs a Q near 3. The load shunt holds the output tank's Q low, so the response is centred on the band, 5% parts move S21 little and the core stays stable on its bond wires. The shunt is a fixed board part, so it does not follow the die's poly sheet. Lg's own loss (10.3 ohm at Q 10, in series with the source) costs NF, so the smallest Lg that holds S11 with the parts at their tolerance was chosen. The candidates compared and their figures are in the Design notes, Input and output networks.

The parts are 5% parts. With Lg and Ld each at 0.95 and 1.05, S11 at typical is at most -12.6 dB (Lg at 0.95 with Ld at 1.05), from the sign-off run's own row on the parts (``signoff run signoff/daubeta.toml``, core and OTA extracted). Over the nine combinations of Lg and Ld at 0.95, 1 and 1.05 and the 27 points, S21 runs from 9.45 to 12.23 dB, a spread of 2.78 dB, and S11 is at most -9.71 dB with Lg at 0.95 and Ld at 1.05. With exact parts the worst S11 is -11.84 dB (``make board`` on the current design as recorded in the Design notes, The board's parts, core and OTA extracted).

The figures assume a Q of 10 at 2.4 GHz in both inductors, and you should use parts of at least that Q. ``make board`` also runs both inductors at Q 8 and Q 15 (same run). A higher Q raises S21 and lowers NF, and it thins the match.

.. list-table::
   :header-rows: 1

   * - Q of Lg and Ld
     - S21 over the 27 points
     - S11, worst
     - NF at typical
     - NF, worst
   * - 8
     - 9.23 to 11.48 dB
     - -12.68 dB
     - 5.45 dB
     - 6.53 dB
   * - 10
     - 9.66 to 12.00 dB
     - -11.84 dB
     - 5.19 dB
     - 6.24 dB
   * - 15
     - 10.25 to 12.72 dB
     - -10.76 dB
     - 4.83 dB
     - 5.84 dB

NF here leaves out the gate resistance (see Noise figure and gate resistance).

Below the band the core is a broadband inverter, and S21 peaks again between 0.1 and 1 GHz. That peak stands at least 5.8 dB under S21 at 2.4 GHz over the 27 points, the least at slow_cold, 85 C and 1.62 V (178 MHz), from the Touchstone files of the sign-off run (core and OTA extracted). If a strong signal below 1 GHz reaches your antenna, filter it ahead of RFIN.

RFIN carries no DC. Cin blocks it from M1's gate on chip, so the board needs no DC block and no DC path at RFIN, and the macro draws no current through it. In the benches the 50 ohm source returns RFIN to ground through Lg. Cd blocks OUT's DC on chip, so LDC sits at ground through Ld and neither Ld nor the shunt carries DC. RFOUT is DC blocked on chip and needs no capacitor outside.

If your pads and their protection present more than 100 fF, retune Lg and Ld against them and repeat the rf bench and ``make board``.

Supply
~~~~~~

Supply ripple reaches RFOUT through the macro's VDD pin. The on-chip filter feeds VDDC, which every block on VDD uses, from the pin through 15 ohm into 20 pF. It damps the ring of the on-chip supply and ground with their bond wires, and it divides 2.4 GHz ripple at the pin by about 4.6 before it reaches the core. Its DC drop is 15.3 mV at typical, 12.0 mV at slow_cold and 19.7 mV at fast_hot (``make operating``, schematic). Ld and the load shunt return to the board ground, so no ripple enters the output tank directly.

The macro's own rejection is the ratio of RFOUT to the decoupled VDD node of the board with both rails driven, and the sign-off holds it at -10 dB or better at the three corners (row supply_macro_db). It is -13.9, -12.4 and -15.8 dB at 2.4 GHz at typical, slow_cold and fast_hot, in both the sign-off run and the supply run of the table below (core and OTA extracted). A source in series with the VDD pin, with the board quiet, gives -12.7, -11.7 and -13.8 dB (supply run). That figure is what any ripple picked up between the decoupling and the pad sees, so keep the VDD bond short and the 10 pF part at its land. The bead is what keeps the board supply's own ripple off the decoupled node. From SUPPLY alone the figure at 2.4 GHz is a further 55 dB down, and without the bead you get the macro's figure alone.

The supply bench drives the board supplies (SUPPLY and SUPPLYO) together and each alone, and then the VDD pin, with RFIN and RFOUT in 50 ohm. The macro's figure is RFOUT over the decoupled VDD node in the run with both rails driven.

.. include:: plots/supply.rst

The feed resistor damps the bead against the 100 nF part. The filter's feed and bank were chosen among 5, 10 and 15 ohm and 20 and 30 pF (Design notes, Choosing the filter). On-chip MIM decoupling straight between VDD and VSS, without a feed, was tried on an earlier design and not kept, because it made new resonances with the bond wires.

Power-down and start-up
~~~~~~~~~~~~~~~~~~~~~~~

Drive PD high to power the macro down. PG is then parked at VDD, the low bias nodes are clamped to VSS and the PMOS cascode bias is pulled to VDD, so every branch has two off devices in series. When PD falls, a kick device pulls PG down until the core draws current, and the reference loop then settles. The wake-up time is measured from the PD edge until the macro's VDD current stays within 5% of its final value. Apply RF only after that time, because S21 and the match follow the core current.

The wake-up figures of the current design are from the sign-off run (``signoff run signoff/daubeta.toml``), with the core and OTA extracted and the buffer, start-up block and supply filter as schematics. Budget the worst figure over mismatch, not the nominal one. The longer seed runs in the last two rows are of the core-shunt design (load shunt inside the core, uncoupled ground bonds, no supply filter) and have not been repeated on the current design. On that design the worst over every seed run was 4.58 us, on the fast_hot models at 1.62 V and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Conditions
     - Nominal
     - Over mismatch seeds
     - Run
   * - three corners at their own supply and temperature
     - 0.30 to 1.42 us (slow_cold)
     -
     - ``signoff run signoff/daubeta.toml``
   * - slow_cold, 30 seeds
     - 1.42 us
     - 0.90 to 3.21 us
     - ``signoff run signoff/daubeta.toml``
   * - fast_hot models (ff, res and cap low) at 1.62 V and -40 C, 60 seeds, core-shunt design
     - 1.90 us
     - 0.79 to 4.58 us (sigma 0.78 us)
     - ``signoff sim signoff/daubeta.toml wakeup --corner fast_hot --at vdd=1.62 --at temp=-40 --samples 60``
   * - slow_cold, 120 seeds 20001 to 20120, core-shunt design
     - 1.37 us
     - 0.69 to 4.04 us (sigma 0.50 us)
     - ``signoff sim signoff/daubeta.toml wakeup --corner slow_cold --samples 120 --seed 2``

In power-down the macro draws 0.853 uA at fast_hot, 1.98 V and 85 C (sign-off run). On the core-shunt design it drew 0.790 to 0.893 uA over 30 mismatch seeds (sigma 0.027 uA), from ``signoff sim signoff/daubeta.toml powerdown --corner fast_hot --at vdd=1.98 --at temp=85 --samples 30`` (core and OTA extracted).

With PD held low, the same kick starts the macro from a supply ramp. The start-up time is measured from the start of a 10 us ramp of VDD and VDDO until the macro's VDD current stays within 5% of its final value.

Noise figure and gate resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's MOS models have no gate resistance and the extraction is capacitance only, so the simulated NF leaves out the gate poly of M1 and M3. Both devices are drawn with every finger contacted at both ends, which gives 5.6 and 5.8 ohm. In series with the gates they raise NF by 0.146 dB at typical and by at most 0.153 dB over the 27 points (typical, 85 C, 1.98 V), and they lower S21 by at most 0.114 dB. On that run the worst NF is 5.47 dB without them and 5.62 dB with them, both at fast_hot, 85 C and 1.62 V. The figures are from ``python -m rfmeas.gate --rg1 5.6 --rg3 5.8``, which runs the rf bench on the schematic of the current design with and without the resistors and keeps its record in ``build/gate/gate.json``. The characteristics give NF without the gate resistance and with these rises added to the extracted figures. Use the second for your link budget.

Electrical characteristics
--------------------------

Min and max are taken over every corner at 1.62, 1.8 and 1.98 V and at -40, 27 and 85 C (27 points), or over the three corners at their own supply and temperature where the conditions say so. Typ is the typical corner at 1.8 V and 27 C. The Run column names the run in the second table that made each figure, and the second table says whether it ran on the extracted layout or on the schematic. No figure in this table comes from the model. The sign-off run simulates the core and the OTA extracted (capacitance only) and the buffer, the start-up block and the supply filter as schematics, since those three are not drawn yet. For that reason the run's own results table marks each row as met on the schematic. The sign-off run ended with SIGNOFF PASS.

.. include:: plots/characteristics.rst

S21, NF and S11 are judged by the sign-off run at the 27 points, and their extremes here are its own. S22, S12 and the low band (the highest S21 from 0.1 to 1 GHz less S21 at 2.4 GHz, the rf bench's ``low_band_db``) are read from the Touchstone file of each of the 27 run folders. The highest S21 from 0.1 to 10 GHz, its frequency, the slope at 2.4 GHz and S21 at 5 GHz are read from those of the three corners (slope fitted through the five points nearest 2.4 GHz, as ``python -m rfmeas.response`` does). The least mu from 1 MHz to 30 GHz falls at the 1 MHz end of the sweep, where both DC-blocked ports make mu tend to 1, so it shows that the macro is unconditionally stable and gives no margin. Above 0.5 GHz the least mu is 1.037 over the 27 points, at the 30 GHz end (``make spread``, as recorded in the Design notes, Stability above the band). The supply rows are described under Supply.

The 30-seed sigma is the sign-off's locked row on the extracted core. The 300-seed figure is on the schematic, with S21 from 10.21 to 11.47 dB (mean 10.98 dB), and scatters far less from one set of seeds to another.

Supply current at wake-up and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wakeup and startup benches print the peak current at the macro's VDD pin, at its VDDO pin and of the two together, from the event until the final value 60 us later. The board's decoupling is outside these currents. The figures are from the sign-off run (``signoff run signoff/daubeta.toml``, core and OTA extracted, buffer, start-up block and supply filter as schematics), each corner at its own supply and temperature. With a 10 us supply ramp the start-up peak is at most 1.48 times the final total at the three corners. A slower ramp draws more: a 1 ms ramp at slow_cold exceeds this ratio, and this datasheet bounds no slower ramp, so leave margin above it. Over the 30 mismatch seeds at slow_cold the wake-up peak is at most 1.05 times its final total.

.. list-table::
   :header-rows: 1

   * - Event and corner
     - Peak VDD
     - Peak VDDO
     - Peak total
     - Final total
   * - Wake-up, typical
     - 1.05 mA
     - 2.57 mA
     - 3.62 mA
     - 3.53 mA
   * - Wake-up, slow_cold
     - 0.75 mA
     - 1.96 mA
     - 2.71 mA
     - 2.64 mA
   * - Wake-up, fast_hot
     - 1.44 mA
     - 3.23 mA
     - 4.68 mA
     - 4.63 mA
   * - Start-up, typical
     - 1.13 mA
     - 3.35 mA
     - 4.40 mA
     - 3.53 mA
   * - Start-up, slow_cold
     - 0.78 mA
     - 3.10 mA
     - 3.81 mA
     - 2.64 mA
   * - Start-up, fast_hot
     - 1.93 mA
     - 4.92 mA
     - 6.84 mA
     - 4.63 mA

Model
-----

A small-signal model of the macro on its board (``model/daubeta_model.py``) gives S21 and NF at 2.4 GHz from the input network, the shunt-feedback core, the Cd, LDC, Ld and load shunt branch and the buffer, with the pads, the coupled package and the supply filter where the board and the macro put them. Its parameters come from AC and ``.noise`` runs of each block alone at its ports, at the same corner as the transistors it is compared with. Its NF carries the drawn gate resistance of M1 and M3 as thermal noise and the load shunt's noise at LDC. The equations, the parameters and what the agreement does and does not check are described in the note Small-signal model. The figures are from the sign-off run's model bench (``signoff run signoff/daubeta.toml``, core and OTA extracted, buffer, start-up block and supply filter as schematics), whose locked row holds the error within 0.5 dB at every corner.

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
     - 11.278 dB
     - 11.291 dB
     - 0.013 dB
     - 5.27 dB
     - 5.18 dB
     - 5.19 dB
   * - slow_cold
     - 11.640 dB
     - 11.654 dB
     - 0.014 dB
     - 4.68 dB
     - 4.59 dB
     - 4.59 dB
   * - fast_hot
     - 9.967 dB
     - 9.979 dB
     - 0.012 dB
     - 5.98 dB
     - 5.90 dB
     - 5.91 dB

The model's gate resistance adds only its noise, 0.09 dB at typical, while the transistor run with the resistors in series (``python -m rfmeas.gate``, schematic) measured 0.146 dB. The characteristics use the transistor figure. The planted circuit fault ``ld_named_lg``, which puts Lg's subcircuit in Ld's place on the board, was written against an earlier board and has not been run on the coupled package.

For the sweeps over R1 and temperature, gm1 follows the beta-multiplier equation in moderate inversion with M2's body term. The two plots below are made by ``python3 -m model.sweeps`` (``make model-sweeps``) from the model bench at typical, with the core and OTA extracted. Against R1 the gain holds within 1.05 dB over +/-20% when Rf moves with R1, as it does on silicon (10.64 to 11.69 dB), and moves by 2.76 dB when R1 moves alone. Over -40 to 85 C the model's S21 falls from 11.65 to 10.91 dB, against 11.79, 11.29 and 10.85 dB from the transistors at -40, 27 and 85 C.

.. figure:: plots/model_gain_r1.png

   Model S21 and NF at typical against R1, alone and with Rf moving with it.

.. figure:: plots/model_gain_temperature.png

   Model S21 and NF at typical against temperature, with the transistors' figures from the model bench's own rf runs (``signoff sim signoff/daubeta.toml model --corner typical --at temp=-40,27,85``, core and OTA extracted).

Linearity
---------

daubeta's linearity at 2.4 GHz is given as the input third-order intercept (IIP3, per tone) and the input 1 dB compression point (P1dB). Both are the available power of the 50 ohm source at RFIN, with RFOUT into 50 ohm. Every figure in this section comes from the two benches that ``make linearity`` runs, and the target writes the table below into ``build/linearity/table.md``.

The figures in this section are of the current macro on its board (``make linearity``), with the core and OTA extracted and the buffer, start-up block and supply filter as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3
     - P1dB
     - Source
   * - typical
     - -11.80 dBm
     - -21.44 dBm
     - model, core extracted, buffer as schematic
   * - slow_cold
     - -14.73 dBm
     - -24.36 dBm
     - model, core extracted, buffer as schematic
   * - fast_hot
     - -8.08 dBm
     - -17.72 dBm
     - model, core extracted, buffer as schematic
   * - typical
     - -12.23 dBm
     - -23.99 dBm
     - two-tone transistor run, core and OTA extracted, buffer, start-up block and supply filter as schematics

At typical the model reads IIP3 0.43 dB high and P1dB 2.55 dB high against the transistors. The output 1 dB compression point of the transistor run is -13.78 dBm, at a small-signal gain of 11.21 dB.

Running it
~~~~~~~~~~

``make linearity`` runs two benches of ``signoff/daubeta.toml`` that no row uses, so the sign-off never runs them:

* ``signoff sim signoff/daubeta.toml linearity --corner typical,slow_cold,fast_hot -j 2 --out build/linearity/model``, the model at the three corners (about 6 minutes).
* ``signoff sim signoff/daubeta.toml twotone --corner typical -j 1 --out build/linearity/twotone``, the transistors at typical (about half an hour on one thread).

You can reduce a finished two-tone run again without simulating it, with ``python -m rfmeas.linearity --twotone-run FOLDER``. The figures above come from one two-tone run and from the model run before it, with the core and OTA extracted.

The model
~~~~~~~~~

The model bench (``python3 -m model.linearity``) simulates the core and the buffer each in its own deck, from the netlists that signoff provides. It first wakes the whole macro from power-down as the rf bench does, and takes the voltages at every block port and three voltage gains at 2.4 GHz from it. These are RFIN's source EMF to IN (1.40 at typical), IN to OUT (3.22) and OUT to RFOUT (0.421). Each block deck then holds the bias ports at those voltages with sources.

Cin and the buffer's two MIMs block DC at the ports, so the transfer cannot be taken from a DC sweep. Each block is driven with a sine at 1 GHz, well above the 30 to 80 MHz poles of the bias filters and below the output resonance near 2.6 GHz, at 14 or 15 amplitudes. The buffer drives 50 ohm. LDC is fed through a resistor that gives the core its 2.4 GHz gain at 1 GHz (309 ohm at typical), so OUT swings as far as it does in the macro. a1 and a3 are fitted to the fundamental's gain against amplitude, which goes as a1 + 3/4 a3 A^2, and a2 is taken from the second harmonic.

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
     - -28.75 dBm
     - -84.26 dBm
     - -12.25 dBm
   * - -35 dBm
     - -23.88 dBm
     - -69.31 dBm
     - -12.22 dBm
   * - -30 dBm
     - -19.31 dBm
     - -54.56 dBm
     - -12.10 dBm
   * - -25 dBm
     - -15.81 dBm
     - -41.10 dBm
     - -11.33 dBm

Each IIP3 is extrapolated from the gain of the weakest record. The reported IIP3 is the mean of the records whose gain lies within 0.5 dB of that gain (-40 and -35 dBm, which agree within 0.03 dB). The IM3 slope over the records is 2.99 dB/dB. P1dB is interpolated in the single-tone sweep.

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
     - -10.92 dBm
     - -13.79 dBm
     - -7.19 dBm
   * - Buffer IIP3
     - -4.45 dBm
     - -7.61 dBm
     - -0.78 dBm
   * - Core P1dB, from a1 and a3
     - -20.56 dBm
     - -23.42 dBm
     - -16.82 dBm
   * - Buffer P1dB, from a1 and a3
     - -14.09 dBm
     - -17.25 dBm
     - -10.41 dBm
   * - Core P1dB, swept
     - -19.61 dBm
     - -22.50 dBm
     - -16.36 dBm
   * - Buffer P1dB, swept
     - -16.53 dBm
     - -19.39 dBm
     - -13.03 dBm
   * - Buffer sink current
     - 2.50 mA
     - 1.91 mA
     - 3.20 mA
   * - Sink current times 50 ohm, as power into 50 ohm
     - -8.05 dBm
     - -10.42 dBm
     - -5.91 dBm
   * - Buffer output at its swept 1 dB point
     - -7.33 dBm
     - -9.70 dBm
     - -5.26 dBm

The core now compresses first at every corner, 3.1 dB before the buffer at typical and slow_cold and 3.3 dB at fast_hot. The fixed 680 ohm shunt loads OUT harder than the shunt of R1 units did, so the core's gain from IN to OUT is 3.2 rather than 7, and the buffer's input swings less at a given input power. The core reaches its own 1 dB point at 0.25 V peak on OUT at typical. The buffer is still limited by its sink, 2.50 mA into 50 ohm or -8.0 dBm, and its gain has fallen by 1 dB at -7.3 dBm out.

The whole macro compresses at -23.99 dBm (transistors), below either stage alone. Combining the two swept points by the same cascade rule gives -21.4 dBm, 2.6 dB above the transistors, and the model's P1dB of -21.44 dBm carries the same gap. The gap was not traced. Note that the core's polynomial comes from an ideal source at IN, which leaves out the source impedance that the feedback through Rf sees in the macro.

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

   Ratio of RFOUT to the decoupled VDD node with both board supplies driven (solid, the macro's own rejection), to a source in series with the VDD pin with the board quiet (dashed) and to both board supplies (dotted) at the three corners, supply bench, core and OTA extracted.

Every plot names its run, its netlists and its generator in its footnote. The model's two plots are drawn by ``make model-sweeps``, which ``make datasheet`` runs first, and the others by ``rfmeas/datasheet.py``, which also names itself and the run in each PNG's metadata.

Layout
------

The core and the OTA are drawn. The buffer, the start-up block and the supply filter are not drawn yet. The areas are those that ``signoff run signoff/daubeta_core.toml`` and ``signoff run signoff/daubeta_ota.toml`` report.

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

The supply filter's bank of four 50 by 50 um MIM units takes about 10,000 um2 when it is drawn.

.. figure:: layout_daubeta_core.png

   daubeta_core, drawn by ``make layout`` and pictured by ``make png``.

.. figure:: layout_daubeta_ota.png

   daubeta_ota, drawn by ``make layout`` and pictured by ``make png``.

Data files
----------

The Touchstone file of each corner, at its own supply and temperature, is in ``doc/touchstone/daubeta_CORNER.s2p``. It runs from 1 MHz to 30 GHz, and its comment lines name the sign-off run, the netlists and the board parts. The ports are 50 ohm at the board's SMA_IN and SMA_OUT, so Lg, Ld, the load shunt, the bond wires and the pads are included.

The Python commands in this datasheet (``python -m rfmeas...``, ``python3 -m model...``) run in the project's environment, which ``make venv`` builds and ``. .venv/bin/activate`` enters. The ``signoff`` commands need only ``make venv``, because the benches name the project's interpreter themselves.

``make datasheet`` rewrites the plots, the Touchstone copies, the characteristics table and the supply table. It reads the last whole sign-off run (``signoff run signoff/daubeta.toml``) and fails if that run is missing or incomplete. It never runs the sign-off itself. It reruns the gate resistance run first when its record is missing or older than the netlists, and then the design aids in the characteristics' second table with ``signoff sim``.
