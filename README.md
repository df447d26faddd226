# daubeta

daubeta is a 2.4 GHz low-noise amplifier hard macro for the receiver of a low-power IoT radio on SKY130. Its LNA is an inverter with cascodes and resistive feedback, embedded in a beta-multiplier reference. The NMOS and PMOS input devices are the reference loop's own transistors, so the loop sets their transconductance to track 1/R1 of an on-chip poly resistor. The feedback resistor Rf is built from the same poly unit as R1, so the gain, which goes as Gm Rf, holds over process, supply and temperature without trim. Its S21 spreads 2.34 dB over every corner, supply and temperature of the range (`signoff run signoff/daubeta.toml`, core and OTA extracted, specification limit 4 dB).

```
 board                                | daubeta
                                      |
 SMA_IN --Lg--bond--+--------------- RFIN --Cin--> daubeta_core --OUT--> daubeta_buffer --> RFOUT --+--bond--> SMA_OUT
                    |                 |              |   |  ^ PG            ^ PG, PDB, BN          |
                 pad 100 fF           |              Cd  |  |               |                  pad 100 fF
                                      |              |   |  +- daubeta_ota -+
 GND --Ld--+--bond--+--------------- LDC ------------+   |       ^ FBP, FBN, NB
 GND --680 ohm--+   |                 |                  +-- daubeta_startup <-- PD
                 pad 100 fF           |
 SUPPLY --10 ohm--bead--+ VDD node --bond-- VDD --15 ohm--+ VDDC, every block on VDD
                                      |                   = 20 pF
 SUPPLYO --10 ohm--bead--+ VDDO node --bond-- VDDO, the follower alone
 paddle (board ground) --4 wires-- VSS, --2 wires-- VSSO (the buffer's ground return)
```

The circuits are hand-written SPICE in `ip/`, one block a file. `ip/daubeta.spice` is the macro, the on-chip part alone, with RFIN (the core's input) and LDC (the load node behind Cd) as pins. Lg (6.8 nH) and Ld (13 nH), both with Q = 10 at 2.4 GHz, the load shunt (680 ohm, 1%), the 100 fF pads, the bond wires and the supply feed and decoupling are board parts. They are in the board netlist `benches/board.spice`, whose values are set in `benches/parts/nominal.spice`, and every bench places the macro on that board. The bond wires are one coupled package in the pad order below. The core and the OTA are drawn by short gdstk scripts in `layout/`, and `make layout` writes their GDS into `build/gds/`. The [datasheet](doc/datasheet.rst) gives the pins, the application circuit, the characteristics over the corners with the run behind each figure, and the plots. The design reasoning is in `doc/design_notes.rst`, the review findings with the run that covers each are in `doc/design_review.rst`, and the model is described in [doc/model.rst](doc/model.rst).

## Cells

| Cell | Function | Netlist | Layout | Area |
|---|---|---|---|---|
| daubeta | the macro: the five blocks below and their wiring | [ip/daubeta.spice](ip/daubeta.spice) | not drawn yet | |
| daubeta_core | M1 to M4 with their cascodes, R1, Rf, the mirror degeneration, the bias copies and the MIMs | [ip/daubeta_core.spice](ip/daubeta_core.spice) | [layout/core.py](layout/core.py), ![core](doc/layout_daubeta_core.png) | 186.3 x 155.9 um, 29,030 um2 |
| daubeta_ota | reference loop amplifier, NMOS pair in a cross-quad with an interleaved PMOS load | [ip/daubeta_ota.spice](ip/daubeta_ota.spice) | [layout/ota.py](layout/ota.py), ![ota](doc/layout_daubeta_ota.png) | 16.77 x 25.48 um, 427 um2 |
| daubeta_buffer | source follower into 50 ohm on VDDO, its sink mirrored from PG and returned to VSSO | [ip/daubeta_buffer.spice](ip/daubeta_buffer.spice) | not drawn yet | |
| daubeta_startup | power-down clamps and the start-up kick | [ip/daubeta_startup.spice](ip/daubeta_startup.spice) | not drawn yet | |
| daubeta_supply | the damped supply: 15 ohm of poly from VDD feeding a 20 pF MIM bank at VDDC | [ip/daubeta_supply.spice](ip/daubeta_supply.spice) | not drawn yet | |
| daubeta_board | the application board, not part of the macro: Lg, Ld, the load shunt, pads, the coupled bond wires, supply feed and decoupling | [benches/board.spice](benches/board.spice), values in [benches/parts/nominal.spice](benches/parts/nominal.spice) | | |

The layout pictures are drawn from the GDS of `make layout` by `make png` (`layout/png.py`). The areas are those that `signoff run` reports for each drawn cell.

## Ports

| Port | Type | Side, in the pad order | Description |
|---|---|---|---|
| VDD | supply | south | core, OTA, start-up and the buffer's bias copy through the on-chip filter, 1.62 to 1.98 V |
| VDDO | supply | south | output follower alone, tied to VDD on the board, kept apart so the core's current can be measured |
| VSS | ground | west, north | four wires to the paddle, two of them beside RFIN |
| VSSO | ground | east | the buffer's ground return, two wires to the paddle beside RFOUT |
| RFIN | RF input | west | the core's input, DC blocked on chip; its pad (100 fF) and bond wire follow Lg on the board |
| LDC | RF load | south | the load node behind Cd; Ld and the 680 ohm shunt run from its bond wire to the board's ground |
| RFOUT | RF output | east | follower output, DC blocked on chip, into 50 ohm |
| PD | digital input | north | power-down, asserted high, VSS to VDD levels, asynchronous |

The pads stand three to a side at a 100 um pitch: west VSS, RFIN, VSS; north VSS, PD, VSS; east VSSO, RFOUT, VSSO; south VDDO, LDC, VDD. The board netlist couples the wires on each side as parallel filaments of 1 mm.

## Key parameters

Over the three corners (typical is tt, 1.8 V, 27 C; slow_cold is ss with res and cap high; fast_hot is ff with res and cap low), each at 1.62, 1.8 and 1.98 V and -40, 27 and 85 C, on the board of `benches/board.spice`, with the core and OTA extracted and the buffer, start-up block and supply filter as schematics (`signoff run signoff/daubeta.toml`).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| S21 at 2.4 GHz | 9.66 | 11.29 | 12.00 | dB |
| S21 spread, highest less lowest | | | 2.34 | dB |
| NF at 2.4 GHz, without the gate resistance | 4.21 | 5.19 | 6.24 | dB |
| NF at 2.4 GHz, with the drawn gate resistance | | 5.33 | 6.39 | dB |
| S11 at 2.4 GHz | -21.1 | -15.9 | -11.8 | dB |
| S12 at 2.4 GHz | | -47.2 | -47.0 | dB |
| S21 below 1 GHz, under S21 at 2.4 GHz | 5.8 | 6.3 | | dB |
| Supply rejection at 2.4 GHz, decoupled VDD node to RFOUT | 12.4 | 13.9 | | dB |
| Core, OTA and start-up power | | 1.83 | | mW |
| Total power with the buffer | | 6.27 | | mW |
| Wake-up from PD release | 0.30 | 0.53 | 1.42 | us |
| Supply current in power-down | | | 0.85 | uA |

The first NF row leaves out the gate resistance of M1 and M3, because the kit's models have none and the extraction is capacitance only. The drawn gates (5.6 and 5.8 ohm) raise NF by 0.146 dB at typical and by at most 0.153 dB over the 27 points (`python -m rfmeas.gate --rg1 5.6 --rg3 5.8`, schematic), and the second NF row adds those rises to the extracted figures. S12 and the band below 1 GHz are over the 27 points of the same run, read from its Touchstone files and the rf bench's `low_band_db`.

## Results

Each row is held to the specification's locked limit by `signoff run signoff/daubeta.toml`. The extracted columns are that run, with the core and OTA extracted (capacitance only) and the buffer, start-up block and supply filter as schematics, so signoff words each of its rows "met on the schematic". The schematic columns are `signoff sim signoff/daubeta.toml rf loop wakeup startup power powerdown supply --corner typical,slow_cold,fast_hot --schematic --samples 0 -j 2`, with every block as its schematic. `signoff sim` judges every row at every corner it is given, including the rows that the limits hold at one corner only, so that run also reports the power rows at slow_cold and fast_hot. The worst case is over the corners, and over supply and temperature where the row asks for it.

| Figure | Limit | Schematic, typical | Schematic, worst | Extracted, typical | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| S21 at 2.4 GHz | at least 6 dB | 10.98 dB | 9.61 dB (fast_hot, 85 C, 1.62 V) | 11.29 dB | 9.66 dB (fast_hot, 85 C, 1.62 V) | met in both |
| S21 spread, highest less lowest (goal) | at most 4 dB | | 2.01 dB | | 2.34 dB | met in both |
| S21 sigma, 30 mismatch seeds at typical | at most 0.4 dB | 0.242 dB | | 0.207 dB | | met in both |
| NF at 2.4 GHz, without the gate resistance | at most 7 dB | 4.60 dB | 5.47 dB (fast_hot, 85 C, 1.62 V) | 5.19 dB | 6.24 dB (slow_cold, 85 C, 1.62 V) | met in both |
| S11 at 2.4 GHz | at most -6 dB, -10 dB stretch at typical | -16.2 dB | -13.6 dB (slow_cold, 85 C, 1.62 V) | -15.9 dB | -11.8 dB (slow_cold, 85 C, 1.62 V) | met in both |
| S11 at typical with Lg and Ld each at 0.95 and 1.05 (project row) | at most -10 dB | | -13.9 dB (Ld 1.05, Lg 0.95) | | -12.6 dB (Ld 1.05, Lg 0.95) | met in both |
| S22 at 2.4 GHz | | -18.3 dB | | -18.3 dB | | |
| S12 at 2.4 GHz | | -46.2 dB | | -47.2 dB | | |
| Least mu, 0.1 to 10 GHz | at least 1 | 1.025 | 1.016 (fast_hot, -40 C, 1.98 V) | 1.025 | 1.016 (fast_hot, -40 C, 1.98 V) | met in both |
| Least mu, 1 MHz to 30 GHz (project row) | at least 1 | 1.00001 at 1 MHz | | 1.00001 at 1 MHz | | met in both |
| Supply rejection at 2.4 GHz, decoupled VDD node to RFOUT (project row) | at most -10 dB | -17.9 dB | -17.1 dB (slow_cold) | -13.9 dB | -12.4 dB (slow_cold) | met in both |
| Core, OTA and start-up power at typical | at most 2 mW | 1.83 mW | 2.80 mW (fast_hot) | 1.83 mW | | met at typical in both; the schematic run's fast_hot figure is over the limit, which the limits hold at typical only |
| Total power at typical | at most 10 mW | 6.27 mW | 9.06 mW (fast_hot) | 6.27 mW | | met in both |
| Wake-up from PD release | at most 10 us | 0.53 us | 1.57 us (slow_cold) | 0.53 us | 1.42 us (slow_cold) | met in both |
| Wake-up over 30 mismatch seeds at slow_cold (project row) | at most 10 us | | not run | | 3.21 us | met |
| Start-up from a 10 us supply ramp | at most 20 us | 8.01 us | 9.14 us (slow_cold) | 8.04 us | 9.18 us (slow_cold) | met in both |
| Reference loop phase margin | at least 45 deg | 79.2 deg | 78.8 deg (fast_hot) | 78.2 deg | 78.2 deg (fast_hot) | met in both |
| Supply current in power-down | 1 uA stretch | | 0.84 uA (fast_hot) | | 0.85 uA (fast_hot) | met in both |
| Model S21 less the transistors' S21 | at most 0.5 dB | | not run | 0.013 dB | 0.014 dB (slow_cold) | met |

The schematic sigma is the locked 30 seeds at typical from `signoff sim signoff/daubeta.toml rf --corner typical --at vdd=1.8 --at temp=27 --at lg_scale=1 --at ld_scale=1 --samples 30 --schematic`. The extracted power figures equal the schematic ones because the extraction adds capacitance only. The least mu from 1 MHz to 30 GHz sits at 1 MHz, where both DC-blocked ports are lossless and mu tends to 1. Above 0.5 GHz it is at least 1.037 over the 27 points (design notes, Supply path).

The whole sign-off ended SIGNOFF PASS on all three configurations. `signoff/daubeta.toml` met its 14 locked rows, its spread goal and its four project rows, and the three planted faults are caught (`kick_sense_on_pdb` through wakeup_us, and `buffer_on_fbn` and `ld_named_lg` through model_s21_error_db). `signoff/pending` still lists seven rows, and CI prints them:

- The buffer, the start-up block (`layout_buffer_startup`) and the supply filter (`layout_supply_filter`) are not drawn yet.
- S21 below 1 GHz stands at least 5.8 dB under the band against the design's target of 10 dB, after three recorded attempts (`network_low_band_target`).
- NF with the drawn gates is 5.33 dB at typical and 6.39 dB at worst. That meets the current targets of 5.4 and 6.4 dB, but not the earlier network's 5.0 and 6.2 dB (`network_nf_target`).
- S11 with Lg at 0.95 and Ld at 1.05 reaches -9.71 dB at one of the 27 points against the network's target of -10 dB at every point and part value (`network_s11_parts_target`).
- From `make crossings`, outside CI, the S11 row at the parts' tolerance, written for typical, reads -9.66 dB at one crossing (`crossings_s11_parts`), and the reference loop's unity-gain frequency falls to 0.74 MHz at four crossing points, where no row holds it (`crossings_loop_unity_gain`).

The network targets are the design's own and are tighter than the specification's locked limits, which every row meets.

The drawn blocks have their own configurations of kind analog, each with one row on that block alone and the other blocks as schematics. Both ended SIGNOFF PASS in the same run.

| Configuration | Row | Limit | Typical | Worst | Verdict |
|---|---|---|---|---|---|
| `signoff/daubeta_core.toml` | S21 at 2.4 GHz with the core extracted, after DRC, LVS and extraction of the core | at least 6 dB | 11.29 dB | 9.98 dB (fast_hot) | SIGNOFF PASS |
| `signoff/daubeta_ota.toml` | reference loop phase margin through the extracted OTA, with its planted layout fault | at least 45 deg | 78.5 deg | 78.0 deg (fast_hot) | SIGNOFF PASS |

Design aids outside CI keep their last runs in the design notes and the datasheet. On the current design, core and OTA extracted:

- `make spread` splits the spread into its ingredients. The MOS corners move S21 by 0.93 dB, the resistor sheet by 0.65 dB, the MIM by 0.77 dB, temperature by 0.94 dB and supply by 0.31 dB, and the sheet now works against the others.
- `make board` runs the rf bench with Lg and Ld at 0.95, 1 and 1.05, both at Q 8 and 15, and the bond wires uncoupled and at half pitch. With the parts at 0.95 to 1.05, S21 runs from 9.45 to 12.23 dB over the 27 points (2.78 dB) and S11 reaches -9.71 dB at slow_cold, 85 C, 1.62 V.
- `make crossings` runs seven crossings of the process, resistor and MIM corners at both ends of supply and temperature through `signoff sim`. Every row is met but s11_parts_db, S21 runs from 9.55 to 12.10 dB, and the least headroom is 57 mV.
- `make mismatch` gives each device group's share of the S21 variance over 300 seeds (schematic), and `make sheets` moves the two poly sheet resistances apart.

Their figures are kept in the design notes.

## Model

`model/daubeta_model.py` computes S21 and NF at 2.4 GHz from the small-signal equations of the macro on its board: the input network with Lg, the coupled package and the pad, the shunt-feedback core, the Cd, LDC, Ld and shunt branch, the supply filter and the buffer with its own ground return. The command bench `model` takes every parameter from AC and `.noise` runs of each block and board part alone at its ports, at the same corner as the transistors, and compares the result with the macro's own rf run. The equations, the parameters and what the agreement checks are described in [doc/model.rst](doc/model.rst), and 66 pytest cases check the closed forms, planted factors of 2 and the extraction on stand-in netlists. Figures are from `signoff run signoff/daubeta.toml`, core and OTA extracted.

| Corner | Model S21 | Transistor S21 | Error | Model NF, with Rg1 and Rg3 | Model NF, without them | Transistor NF |
|---|---|---|---|---|---|---|
| typical | 11.278 dB | 11.291 dB | 0.013 dB | 5.27 dB | 5.18 dB | 5.19 dB |
| slow_cold | 11.640 dB | 11.654 dB | 0.014 dB | 4.68 dB | 4.59 dB | 4.59 dB |
| fast_hot | 9.967 dB | 9.979 dB | 0.012 dB | 5.98 dB | 5.90 dB | 5.91 dB |

The planted faults `buffer_on_fbn` (the buffer's input on FBN in the macro's netlist) and `ld_named_lg` (Lg's subcircuit in Ld's place on the board) move the transistors and leave the model put, and the sign-off's faults check finds model_s21_error_db missed with each.

`make linearity` gives the model's IIP3 of -11.80 dBm and P1dB of -21.44 dBm at typical, against -12.23 and -23.99 dBm from the two-tone transistor run (core and OTA extracted). The model's P1dB reads 2.55 dB high, and the datasheet's Linearity section gives both.

## Using it

You need ngspice, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff`, the project's sign-off tool. The Python packages go into `.venv`:

```
make venv
. .venv/bin/activate
```

Run every command below from the project's root in that environment. The benches of `signoff/*.toml` call `.venv/bin/python3` themselves, so `signoff sim` and `signoff run` also work from a plain shell once `make venv` has run, and the make targets put `.venv/bin` on their own path. The Python commands (`python3 -m rfmeas...`, `python3 -m model...`) need the environment, or the interpreter named in full as `.venv/bin/python3`.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at the typical corner and prints the results table |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/daubeta.toml rf --corner typical --samples 0 --at vdd=1.8 --at temp=27 -j 2 --out build/run1` | runs one bench at one corner and point, with the S11 row's four part values, and prints its figures and rows |
| `make operating CORNER=slow_cold` | prints VDS less VDSAT of every stacked device, the supply filter's drop and the branch currents |
| `make sheets` | runs the rf bench at each corner with the two poly sheet resistances moved in opposite directions |
| `make board` | runs the rf bench at the 27 points with Lg and Ld each at 0.95, 1 and 1.05, both at Q 8 and 15, and the bond wires uncoupled and at half pitch, and prints the S21 range, the worst S11, NF and S12 of each case |
| `make spread` | runs the rf bench at 27 C and 1.8 V with each ingredient of the corners moved alone (MOS ss and ff, resistor sheet high and low, MIM high and low, -40 and 85 C, 1.62 and 1.98 V) and at the 27 points, and prints each ingredient's move of S21, the sum of their swings against the spread, NF, the worst S11 and the gain below 1 GHz (about 2.5 minutes at `SPREAD_JOBS=2`) |
| `make gmid` | prints the gm/ID tables that the devices were sized from |
| `make buffer` | prints the buffer's own figures at typical |
| `make layout` | draws the core and the OTA into `build/gds/` |
| `make png` | redraws the layout pictures in `doc/` |
| `make mismatch` | runs 300 mismatch seeds at typical with each device group's share of the S21 variance |
| `make crossings CROSSINGS_JOBS=4` | runs `signoff sim` on `benches/crossings.toml` at the seven crossings of process, resistor and MIM corners, both ends of supply and temperature, and prints its verdict on every row and on the stacked devices' headroom (about 20 minutes) |
| `python3 -m rfmeas.gate --rg1 5.6 --rg3 5.8` | runs the rf bench on the schematic with a resistor in series with M1's and M3's gates, against the same run without, and writes the NF rise to `build/gate/gate.json` for the datasheet |
| `make model-sweeps` | draws the model's gain and NF against R1 and temperature into `doc/plots/` |
| `make linearity` | runs the model's linearity at the three corners and one two-tone transistor run at typical (about 45 minutes) |
| `make datasheet` | reruns the gate record if it is missing or older than the netlists, then the model sweeps, the mismatch and supply runs, and draws the datasheet's plots and tables and copies the Touchstone files from the last sign-off run |
| `python3 -m rfmeas.response FOLDER ...` | prints the peak, the slope at 2.4 GHz and the 5 GHz band from the Touchstone file of each rf run folder, for example `build/signoff/daubeta/spec/rf/typical` |

`signoff` is a tool the project needs and does not contain. It runs the benches at the typical, slow_cold and fast_hot corners, over supply and temperature and a fixed-seed mismatch run, and holds each figure to the specification's locked limits. Its last line is its verdict, and only SIGNOFF PASS is signed off. Every row or part that is not met yet stands in `signoff/pending` with its reason and best figure, and CI prints that list.

The rf bench writes a Touchstone file of each run, `daubeta.s2p`, into its run folder under `build/signoff/`. It spans 1 MHz to 30 GHz, and its ports are the board's SMA_IN and SMA_OUT, so Lg, Ld, the load shunt, the bond wires and the pads are included.
