daubeta 2.4 GHz low-noise amplifier
===================================

daubeta is a 2.4 GHz low-noise amplifier hard macro for the receiver of a low-power IoT radio on SKY130. The LNA is an inverter with cascodes and resistive feedback, and it is embedded in a beta-multiplier reference. The NMOS and PMOS input devices are the reference loop's own transistors, so the loop sets their transconductance to track 1/R1 of an on-chip poly resistor. The feedback resistor Rf is built from the same poly unit as R1. The gain goes as Gm Rf, so S21 holds over process, supply and temperature without trim.

A source follower on its own supply pin drives RFOUT into 50 ohm. The macro contains no logic. A single pin (PD) powers it down, and the same start-up network that ends power-down starts the macro from a supply ramp.

Block diagram
-------------

::

            Lg (Q=10)            +-----------------+  OUT   +----------------+
 RFIN --+----UUUU------ IN ----->| daubeta_core    |------->| daubeta_buffer |---> RFOUT
        |                        | M1..M4, R1, Rf, |        | follower into  |     (50 ohm)
    Cpad 100 fF                  | Cinv, Cin, Cd   |        | 50 ohm, VDDO   |
        |                        +-----------------+        +----------------+
       VSS                LDC |   FBP |  FBN |   ^ PG             ^ PG, PDB, BN
                              |       v      v   |                |
                    Ld (Q=10) |    +--------------+                |
                        UUUU       | daubeta_ota  |----------------+
                         |         +--------------+   PG
                        VDD               ^ NB (tail bias)
                           +-----------------+
 PD ---------------------->| daubeta_startup |---> power-down clamps and the start-up kick
                           +-----------------+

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
     - Core, OTA and start-up block. It is also the AC ground of Ld.
   * - VDDO
     - supply
     - Output follower only. Tie it to VDD on the board.
   * - VSS
     - ground
     -
   * - RFIN
     - RF input
     - Input pad with 100 fF to VSS, driven from 50 ohm. The board must give it a DC path to VSS.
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
   * - Source impedance at RFIN and load impedance at RFOUT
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

VDDO is brought out apart from VDD only so that the core's current can be measured on its own. You must tie the two on the board. The buffer's bias copy sits on VDD, because its gate PG is referred to VDD, and VDDO feeds the follower alone (Design review, Review of the first cut, case C5). With VDDO 50 mV above or below VDD, S21 at typical moves by at most 0.023 dB over the nine supply and temperature points (schematic, Design notes, Buffer copy on VDD). Every figure in this datasheet is simulated with the pins tied.

Application notes
-----------------

Input and output networks
~~~~~~~~~~~~~~~~~~~~~~~~~

Lg (8 nH) and Ld (16 nH) are not drawn in the macro. Every figure here includes them as lumped inductors with a Q of 10 at 2.4 GHz, set by a series loss. Lg sits between the RFIN pad and the core input IN, and Ld between the load node LDC and VDD. Both are part of the macro's top-level netlist as lumped models, so its pins are RFIN and RFOUT. They are not drawn, and the nodes they reach on the drawn core are IN and LDC. Build them to these values and this Q, because S11, S21 and NF all depend on them. Ld resonates OUT near 3 GHz, above the band, since a resonance at 2.4 GHz would lower the input resistance and S11 with it. S21 therefore still rises through 2.4 GHz (the slope and peak are in the characteristics), and any capacitance you add at OUT or IN moves it.

The input pad is modelled as 100 fF to VSS at RFIN. If your pad and its protection present more, retune Lg against it and repeat the rf bench.

RFIN has no DC bias of its own, because Cin blocks it from the gate of M1. The board must give RFIN a DC path to VSS, such as the 50 ohm source itself or a shunt inductor, so that the node does not charge. RFOUT is DC blocked on chip and needs no capacitor outside.

Supply
~~~~~~

Decouple VDD well at 2.4 GHz, next to Ld. Ld returns the output node to VDD, so RF on VDD reaches RFOUT with little or no loss (see the VDD to RFOUT rows and the supply rejection plot). VDDO couples far less, through the follower's drain. At low frequency both paths are blocked by the output's DC block.

Power-down and start-up
~~~~~~~~~~~~~~~~~~~~~~~

Drive PD high to power the macro down. PG is then parked at VDD, the low bias nodes are clamped to VSS and the PMOS cascode bias is pulled to VDD, so every branch has two off devices in series. When PD falls, a kick device pulls PG down until the core draws current, and the reference loop then settles. The wake-up time is measured from the PD edge until the core current stays within 5% of its final value. Budget the worst figure over mismatch at slow_cold, not the nominal one. Apply RF only after that time, because S21 and the match follow the core current.

With PD held low, the same kick starts the macro from a supply ramp. The start-up time is measured from the start of a 10 us ramp of VDD and VDDO until the core current stays within 5% of its final value.

Noise figure and gate resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's MOS models have no gate resistance and the extraction is capacitance only, so the simulated NF leaves out the gate poly of M1 and M3. Both devices are drawn with every finger contacted at both ends, which gives 5.6 and 5.8 ohm. In series with the gates these add at most 0.18 dB of NF over the 27 points (``python -m rfmeas.gate --rg1 5.6 --rg3 5.8``, schematic, Design notes, Gate resistance of the input devices). The characteristics give NF both without and with that rise. Use the second for your link budget.

Electrical characteristics
--------------------------

Min and max are taken over every corner at 1.62, 1.8 and 1.98 V and at -40, 27 and 85 C (27 points), or over the three corners at their own supply and temperature where the conditions say so. Typ is the typical corner at 1.8 V and 27 C. The Run column names the run in the second table that made each figure and whether it ran on the extracted layout or on the schematic. No figure in this table comes from the model. The model's agreement with the transistors and the linearity, which comes from the model with one transistor check, follow in their own sections. The sign-off run simulates the core and the OTA extracted (capacitance only) and the buffer and start-up block as schematics, since those two are not drawn yet. For that reason the run's own results table marks each row as met on the schematic.

.. include:: plots/characteristics.rst

S21, NF and S11 are judged by the sign-off run at the 27 points, and their extremes here are its own. S22 and S12 are read from the Touchstone file of each of the 27 run folders, and the gain peak, its frequency, the slope at 2.4 GHz and S21 at 5 GHz from those of the three corners (``python -m rfmeas.response``, slope fitted through the five points nearest 2.4 GHz). The 30-seed sigma is the sign-off's locked row on the extracted core. The 300-seed figure is on the schematic and scatters far less from one set of seeds to another.

Supply current at wake-up and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wakeup and startup benches print the peak current of VDD, of VDDO and of the two together from the event until the final value 60 us later. The figures are from the sign-off run (``signoff run signoff/daubeta.toml``, core and OTA extracted, buffer and start-up block as schematics), each corner at its own supply and temperature. Size your supply for the start-up peak, which is at most 1.5 times the final total. Over the 30 mismatch seeds at slow_cold the wake-up peak is at most 1.08 times its final total.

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
     - 3.63 mA
     - 3.53 mA
   * - Wake-up, slow_cold
     - 0.75 mA
     - 1.96 mA
     - 2.71 mA
     - 2.64 mA
   * - Wake-up, fast_hot
     - 1.44 mA
     - 3.25 mA
     - 4.69 mA
     - 4.64 mA
   * - Start-up, typical
     - 1.12 mA
     - 3.35 mA
     - 4.39 mA
     - 3.54 mA
   * - Start-up, slow_cold
     - 0.77 mA
     - 3.07 mA
     - 3.75 mA
     - 2.64 mA
   * - Start-up, fast_hot
     - 1.93 mA
     - 4.93 mA
     - 6.85 mA
     - 4.64 mA

Model
-----

A small-signal model of the macro (``model/daubeta_model.py``) gives S21 and NF at 2.4 GHz from the input network, the shunt-feedback core, the Ld and Cd branch and the buffer. Its parameters come from AC and ``.noise`` runs of each block alone at its ports, at the same corner as the transistors it is compared with, and its NF carries the drawn gate resistance of M1 and M3 as thermal noise. Its equations and parameters are described in the note Small-signal model. The figures are from the sign-off run's model bench (``signoff run signoff/daubeta.toml``, core and OTA extracted), whose locked row holds the error within 0.5 dB at every corner.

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
     - 14.53 dB
     - 14.45 dB
     - 0.084 dB
     - 4.81 dB
     - 4.73 dB
     - 4.72 dB
   * - slow_cold
     - 15.32 dB
     - 15.23 dB
     - 0.093 dB
     - 4.18 dB
     - 4.10 dB
     - 4.10 dB
   * - fast_hot
     - 13.04 dB
     - 12.96 dB
     - 0.078 dB
     - 5.50 dB
     - 5.42 dB
     - 5.42 dB

The model's gate resistance adds only its noise, 0.08 dB at typical, while the transistor run with the resistors in series (``python -m rfmeas.gate``) measured up to 0.18 dB. The characteristics use the larger figure.

For the sweeps over R1 and temperature, gm1 follows the beta-multiplier equation in moderate inversion with M2's body term. The two plots below are made by ``python3 -m model.sweeps`` (``make model-sweeps``). Against R1 the gain holds within 0.8 dB over +/-20% when Rf moves with R1, as it does on silicon, and falls by 1.8 dB when R1 moves alone.

.. figure:: plots/model_gain_r1.png

   Model S21 and NF at typical against R1, alone and with Rf moving with it.

.. figure:: plots/model_gain_temperature.png

   Model S21 and NF at typical against temperature, with the transistors' figures from the model bench's own rf runs (``signoff sim signoff/daubeta.toml model --corner typical --at temp=-40,27,85``, core and OTA extracted).

Linearity
---------

daubeta's linearity at 2.4 GHz is given as the input third-order intercept (IIP3, per tone) and the input 1 dB compression point (P1dB). Both are the available power of the 50 ohm source at RFIN, with RFOUT into 50 ohm. Every figure in this section comes from the two benches that ``make linearity`` runs, and the target writes the table below into ``build/linearity/table.md``.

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

   S21, S11 and S22 from 0.1 to 10 GHz at the three corners, extracted core and OTA.

.. figure:: plots/noise_figure.png

   Noise figure from 0.4 to 4.4 GHz at the three corners, without the gate resistance, from the run named in the plot.

.. figure:: plots/s21_temperature.png

   S21 at 2.4 GHz against temperature at 1.8 V, sign-off run.

.. figure:: plots/s21_supply.png

   S21 at 2.4 GHz against supply at 27 C, sign-off run.

.. figure:: plots/s21_mismatch.png

   S21 at 2.4 GHz over 300 fixed mismatch seeds at typical, schematic.

.. figure:: plots/wakeup.png

   VDD current after PD falls at the three corners, sign-off run.

.. figure:: plots/supply_rejection.png

   Ratio of RFOUT to a small signal on VDD or on VDDO at typical, extracted core and OTA.

.. figure:: plots/model_gain_r1.png

   Model S21 and NF at 2.4 GHz against R1 at typical and 27 C, R1 alone and with Rf moved with it.

.. figure:: plots/model_gain_temperature.png

   Model S21 and NF at 2.4 GHz against temperature at typical, with the transistors' figures marked.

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

The Touchstone file of each corner, at its own supply and temperature, is in ``doc/touchstone/daubeta_CORNER.s2p``. Its comment lines name the sign-off run and the netlists, and the ports are 50 ohm with Lg, Ld and the pad included.

``make datasheet`` rewrites the plots, the Touchstone copies and the characteristics table. It reads the last whole sign-off run (``signoff run signoff/daubeta.toml``) and fails if that run is missing or incomplete. It never runs the sign-off itself, but it reruns the design aids in the second table with ``signoff sim`` first (about three minutes).
