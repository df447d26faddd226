# daubeta

daubeta is a 2.4 GHz low-noise amplifier hard macro for the receiver of a low-power IoT radio on SKY130. Its LNA is an inverter with cascodes and resistive feedback, embedded in a beta-multiplier reference. The NMOS and PMOS input devices are the reference loop's own transistors, so the loop sets their transconductance to track 1/R1 of an on-chip poly resistor. The feedback resistor Rf is built from the same poly unit as R1, so the gain, which goes as Gm Rf, holds over process, supply and temperature without trim.

```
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
```

The circuits are hand-written SPICE in `ip/`, one block a file. `ip/daubeta.spice` is the top level and `ip/passives.spice` holds the pad and the lumped inductors (Lg 8 nH and Ld 16 nH, Q = 10 at 2.4 GHz), which are not drawn. The core and the OTA are drawn by short gdstk scripts in `layout/`, and `make layout` writes their GDS into `build/gds/`. The [datasheet](doc/datasheet.rst) gives the pins, the application notes, the characteristics over the corners with the run behind each figure, the linearity and the plots. The design reasoning is in `doc/design_notes.rst`, and the review findings with the run that covers each are in `doc/design_review.rst`.

## Cells

| Cell | Function | Schematic | Layout | Area |
|---|---|---|---|---|
| daubeta_core | M1 to M4 with their cascodes, R1, Rf, the mirror degeneration, the bias copies and the MIMs | [ip/daubeta_core.spice](ip/daubeta_core.spice) | [layout/core.py](layout/core.py), ![core](doc/layout_daubeta_core.png) | 186.3 x 155.9 um, 29,030 um2 |
| daubeta_ota | reference loop amplifier, NMOS pair in a cross-quad with an interleaved PMOS load | [ip/daubeta_ota.spice](ip/daubeta_ota.spice) | [layout/ota.py](layout/ota.py), ![ota](doc/layout_daubeta_ota.png) | 16.77 x 25.48 um, 427 um2 |
| daubeta_buffer | source follower into 50 ohm on VDDO, with its sink mirrored from PG | [ip/daubeta_buffer.spice](ip/daubeta_buffer.spice) | not drawn yet | |
| daubeta_startup | power-down clamps and the start-up kick | [ip/daubeta_startup.spice](ip/daubeta_startup.spice) | not drawn yet | |

The layout pictures are drawn from the GDS of `make layout` by `make png` (`layout/png.py`). The areas are those that `signoff run` reports for each drawn cell.

## Ports

| Port | Type | Description |
|---|---|---|
| VDD | supply | core, OTA and start-up, 1.62 to 1.98 V |
| VDDO | supply | output buffer, tied to VDD on the board, kept apart so the core's current can be measured |
| VSS | ground | |
| RFIN | RF input | input pad (100 fF to VSS), driven from 50 ohm with a DC path to ground outside the macro |
| RFOUT | RF output | buffer output, DC blocked on chip, into 50 ohm |
| PD | digital input | power-down, asserted high, VSS to VDD levels, asynchronous |

## Key parameters

Over the three corners (typical is tt, 1.8 V, 27 C; slow_cold is ss with res and cap high; fast_hot is ff with res and cap low), each at 1.62, 1.8 and 1.98 V and -40, 27 and 85 C, with the core and OTA extracted and the buffer and start-up block as schematics (`signoff run signoff/daubeta.toml`).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| S21 at 2.4 GHz | 12.70 | 14.45 | 15.44 | dB |
| NF at 2.4 GHz, without the gate resistance | 3.84 | 4.72 | 5.62 | dB |
| S11 at 2.4 GHz | -12.97 | -11.83 | -11.42 | dB |
| Core, OTA and start-up power | | 1.84 | | mW |
| Total power with the buffer | | 6.36 | | mW |
| Wake-up from PD release | 0.28 | 0.49 | 1.35 | us |
| Supply current in power-down | | | 0.85 | uA |

NF leaves out the gate resistance of M1 and M3, because the kit's models have none and the extraction is capacitance only. The drawn gates (5.6 and 5.8 ohm) add at most 0.18 dB, so the worst NF is about 5.8 dB (`python -m rfmeas.gate --rg1 5.6 --rg3 5.8`, schematic, see the design notes).

## Results

Each row is held to the specification's locked limit by `signoff run signoff/daubeta.toml`. The extracted column is that run, with the core and OTA extracted (capacitance only). The schematic column is `signoff sim signoff/daubeta.toml BENCH --corner typical,slow_cold,fast_hot --schematic`, with every block as its schematic and no wire loads on the drawn blocks. The worst case is over the corners, and over supply and temperature where the row asks for it.

| Figure | Limit | Schematic, typical | Schematic, worst | Extracted, typical | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| S21 at 2.4 GHz | at least 6 dB | 13.16 dB | 11.94 dB (fast_hot, 85 C, 1.62 V) | 14.45 dB | 12.70 dB (fast_hot, 85 C, 1.62 V) | met |
| S21 spread, highest less lowest | at most 4 dB | | 1.74 dB | | 2.74 dB | met |
| S21 sigma, 30 mismatch seeds at typical | at most 0.4 dB | 0.27 dB | | 0.22 dB | | met |
| NF at 2.4 GHz | at most 7 dB | 4.53 dB | 5.34 dB (fast_hot, 85 C, 1.62 V) | 4.72 dB | 5.62 dB (slow_cold, 85 C, 1.62 V) | met |
| S11 at 2.4 GHz | at most -6 dB, -10 dB stretch at typical | -21.8 dB | -18.1 dB (slow_cold, 85 C, 1.62 V) | -11.8 dB | -11.4 dB (slow_cold, 85 C, 1.62 V) | met |
| S22 at 2.4 GHz | | -15.7 dB | | -16.5 dB | | |
| S12 at 2.4 GHz | | -44.2 dB | | -42.5 dB | | |
| Least mu, 0.1 to 10 GHz | at least 1 | 1.096 | 1.061 (fast_hot, -40 C, 1.98 V) | 1.096 | 1.062 (fast_hot, -40 C, 1.98 V) | met |
| Core, OTA and start-up power at typical | at most 2 mW | 1.84 mW | | 1.84 mW | | met |
| Total power at typical | at most 10 mW | 6.36 mW | | 6.36 mW | | met |
| Wake-up from PD release | at most 10 us | 0.49 us | 1.50 us (slow_cold) | 0.49 us | 1.35 us (slow_cold) | met |
| Wake-up over 30 mismatch seeds at slow_cold | at most 10 us | | 2.45 us | | 2.55 us | met |
| Start-up from a 10 us supply ramp | at most 20 us | 7.65 us | 8.79 us (slow_cold) | 7.68 us | 8.84 us (slow_cold) | met |
| Reference loop phase margin | at least 45 deg | 79.7 deg | 79.3 deg (fast_hot) | 78.8 deg | 78.7 deg (fast_hot) | met |
| Supply current in power-down | 1 uA stretch | | 0.84 uA (fast_hot) | | 0.85 uA (fast_hot) | met |
| Model S21 less the transistors' S21 | at most 0.5 dB | | | 0.084 dB | 0.093 dB (slow_cold) | met |

The last sign-off run ended with SIGNOFF PASS. Every locked row is met, and both planted circuit faults are caught (`kick_sense_on_pdb` through wakeup_us and `ld_named_lg` through model_s21_error_db). `signoff/pending` still lists the parts that are not built yet, the drawn buffer and start-up block, and CI prints it.

The drawn blocks have their own configurations of kind analog, each with one row on that block alone and the other blocks as schematics.

| Configuration | Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|---|
| `signoff/daubeta_core.toml` | S21 at 2.4 GHz with the core extracted | at least 6 dB | 14.44 dB | 12.96 dB (fast_hot) | SIGNOFF PASS |
| `signoff/daubeta_ota.toml` | reference loop phase margin through the extracted OTA | at least 45 deg | 79.0 deg | 78.5 deg (fast_hot) | SIGNOFF PASS |

Design aids outside CI run on the schematic and keep their last runs in the design notes: `make mismatch` (sigma(S21) of 0.250 dB over 300 seeds at typical, 95% interval 0.231 to 0.272 dB, with each device group's share), `make crossings` (seven crossings of the process, resistor and MIM corners at both ends of supply and temperature, no figure missed, worst headroom 81 mV on M3) and `make sheets`, which runs with the core and OTA extracted.

## Model

`model/daubeta_model.py` computes S21 and NF at 2.4 GHz from the small-signal equations of the input network, the shunt-feedback core, the Ld and Cd branch and the buffer. The command bench `model` takes every parameter from AC and `.noise` runs of each block alone at its ports, at the same corner as the transistors, and compares the result with the macro's own rf run. The equations and the parameters are described in [doc/model.rst](doc/model.rst). Figures are from `signoff run signoff/daubeta.toml`, core and OTA extracted.

| Corner | Model S21 | Transistor S21 | Error | Model NF, with Rg1 and Rg3 | Transistor NF |
|---|---|---|---|---|---|
| typical | 14.53 dB | 14.45 dB | 0.084 dB | 4.81 dB | 4.72 dB |
| slow_cold | 15.32 dB | 15.23 dB | 0.093 dB | 4.18 dB | 4.10 dB |
| fast_hot | 13.04 dB | 12.96 dB | 0.078 dB | 5.50 dB | 5.42 dB |

The model also gives the linearity that CI is too short for (`make linearity`, recorded in the [datasheet](doc/datasheet.rst), Linearity). Its IIP3 is -12.2 dBm at typical, -15.3 dBm at slow_cold and -9.0 dBm at fast_hot (model, from the linearity bench on the extracted core and the buffer's schematic), against -11.3 dBm from one two-tone transistor run at typical (twotone bench, core and OTA extracted). The input 1 dB compression point is -21.9 dBm (model) and -22.7 dBm (transistors) at typical, set by the buffer's sink at typical and slow_cold and by the core at fast_hot.

## Using it

You need ngspice, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff`, the project's sign-off tool. Python packages are installed into `.venv` by make.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at the typical corner and prints the results table |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in `signoff/` |
| `make operating CORNER=slow_cold` | prints VDS less VDSAT of every stacked device and the branch currents |
| `make sheets` | runs the rf bench at each corner with the two poly sheet resistances moved in opposite directions |
| `make gmid` | prints the gm/ID tables that the devices were sized from |
| `make buffer` | prints the buffer's own figures at typical |
| `make layout` | draws the core and the OTA into `build/gds/` |
| `make png` | redraws the layout pictures in `doc/` |
| `make mismatch` | runs 300 mismatch seeds at typical with each device group's share of the S21 variance |
| `make crossings CROSSINGS_JOBS=4` | runs `signoff sim` on `benches/crossings.toml` at the seven crossings of process, resistor and MIM corners, both ends of supply and temperature, and prints its verdict on every row and on the stacked devices' headroom |
| `python -m rfmeas.gate --rg1 OHMS --rg3 OHMS` | runs the rf bench with a resistor in series with M1's and M3's gates, against the same run without, and writes the NF rise to `build/gate/gate.json` for the datasheet |
| `make model-sweeps` | draws the model's gain and NF against R1 and temperature into `doc/plots/` |
| `make linearity` | runs the model's linearity at the three corners and one two-tone transistor run at typical (about 35 minutes) |
| `make datasheet` | draws the datasheet's plots and copies the Touchstone files from the last sign-off run |
| `python -m rfmeas.response FOLDER ...` | prints the peak, the slope at 2.4 GHz and the 5 GHz band from the Touchstone file of each rf run folder |

`signoff` is a tool the project needs and does not contain. It runs the benches at the typical, slow_cold and fast_hot corners, over supply and temperature and a fixed-seed mismatch run, and holds each figure to the specification's locked limits. Its last line is its verdict, and only SIGNOFF PASS is signed off. Every row or part that is not met yet stands in `signoff/pending` with its reason and best figure, and CI prints that list.

The rf bench writes a Touchstone file of each run, `daubeta.s2p`, into its run folder under `build/signoff/`.
