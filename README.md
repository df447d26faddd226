# daubeta

daubeta is a 2.4 GHz low-noise amplifier hard macro for the receiver of a low-power IoT radio on SKY130. Its LNA is an inverter with cascodes and resistive feedback, embedded in a beta-multiplier reference. The NMOS and PMOS input devices are the reference loop's own transistors, so the loop sets their transconductance to track 1/R1 of an on-chip poly resistor. The feedback resistor Rf is built from the same poly unit as R1, so the gain, which goes as Gm Rf, holds over process, supply and temperature without trim.

```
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
```

The circuits are hand-written SPICE in `ip/`, one block a file. `ip/daubeta.spice` is the macro, the on-chip part alone, with RFIN (the core's input) and LDC (the load node behind Cd) as pins. Lg (6.8 nH) and Ld (13 nH), both with Q = 10 at 2.4 GHz, the 100 fF pads, the 1 nH bond wires and the supply feed and decoupling are board parts. They are in the board netlist `benches/board.spice`, whose values are set in `benches/parts/nominal.spice`, and every bench places the macro on that board. The core and the OTA are drawn by short gdstk scripts in `layout/`, and `make layout` writes their GDS into `build/gds/`. The [datasheet](doc/datasheet.rst) gives the pins, the application circuit, the characteristics over the corners with the run behind each figure, and the plots. The design reasoning is in `doc/design_notes.rst`, the review findings with the run that covers each are in `doc/design_review.rst`, and the model is described in [doc/model.rst](doc/model.rst).

## Cells

| Cell | Function | Netlist | Layout | Area |
|---|---|---|---|---|
| daubeta | the macro: the four blocks below and their wiring | [ip/daubeta.spice](ip/daubeta.spice) | not drawn yet | |
| daubeta_core | M1 to M4 with their cascodes, R1, Rf, the load shunt (two R1 units from LDC to VDD), the mirror degeneration, the bias copies and the MIMs | [ip/daubeta_core.spice](ip/daubeta_core.spice) | [layout/core.py](layout/core.py), ![core](doc/layout_daubeta_core.png) | 186.3 x 155.9 um, 29,030 um2 |
| daubeta_ota | reference loop amplifier, NMOS pair in a cross-quad with an interleaved PMOS load | [ip/daubeta_ota.spice](ip/daubeta_ota.spice) | [layout/ota.py](layout/ota.py), ![ota](doc/layout_daubeta_ota.png) | 16.77 x 25.48 um, 427 um2 |
| daubeta_buffer | source follower into 50 ohm on VDDO, with its sink mirrored from PG | [ip/daubeta_buffer.spice](ip/daubeta_buffer.spice) | not drawn yet | |
| daubeta_startup | power-down clamps and the start-up kick | [ip/daubeta_startup.spice](ip/daubeta_startup.spice) | not drawn yet | |
| daubeta_board | the application board, not part of the macro: Lg, Ld, pads, bond wires, four VSS down bonds, supply feed and decoupling | [benches/board.spice](benches/board.spice), values in [benches/parts/nominal.spice](benches/parts/nominal.spice) | | |

The layout pictures are drawn from the GDS of `make layout` by `make png` (`layout/png.py`). The areas are those that `signoff run` reports for each drawn cell.

## Ports

| Port | Type | Description |
|---|---|---|
| VDD | supply | core, OTA, start-up and the buffer's bias copy, 1.62 to 1.98 V |
| VDDO | supply | output follower alone, tied to VDD on the board, kept apart so the core's current can be measured |
| VSS | ground | four down bonds to the paddle |
| RFIN | RF input | the core's input, DC blocked on chip; its pad (100 fF) and bond wire follow Lg on the board |
| LDC | RF load | the load node behind Cd; Ld runs from here to the decoupled board supply |
| RFOUT | RF output | follower output, DC blocked on chip, into 50 ohm |
| PD | digital input | power-down, asserted high, VSS to VDD levels, asynchronous |

## Key parameters

Over the three corners (typical is tt, 1.8 V, 27 C; slow_cold is ss with res and cap high; fast_hot is ff with res and cap low), each at 1.62, 1.8 and 1.98 V and -40, 27 and 85 C, on the board of `benches/board.spice`, with the core and OTA extracted and the buffer and start-up block as schematics (`signoff run signoff/daubeta.toml`).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| S21 at 2.4 GHz | 8.70 | 10.77 | 11.96 | dB |
| S21 spread, highest less lowest | | | 3.26 | dB |
| NF at 2.4 GHz, without the gate resistance | 4.30 | 5.26 | 6.29 | dB |
| NF at 2.4 GHz, with the drawn gate resistance | | 5.40 | 6.44 | dB |
| S11 at 2.4 GHz | -20.8 | -15.2 | -10.9 | dB |
| Core, OTA and start-up power | | 1.83 | | mW |
| Total power with the buffer | | 6.28 | | mW |
| Wake-up from PD release | 0.28 | 0.50 | 1.37 | us |
| Supply current in power-down | | | 0.85 | uA |

The first NF row leaves out the gate resistance of M1 and M3, because the kit's models have none and the extraction is capacitance only. The drawn gates (5.6 and 5.8 ohm) raise NF by 0.146 dB at typical and by at most 0.154 dB over the 27 points (`python -m rfmeas.gate --rg1 5.6 --rg3 5.8`, schematic), and the second NF row adds those rises to the extracted figures.

## Results

Each row is held to the specification's locked limit by `signoff run signoff/daubeta.toml`. The extracted columns are that run, with the core and OTA extracted (capacitance only) and the buffer and start-up block as schematics, so signoff words each of its rows "met on the schematic". The schematic columns are `signoff sim signoff/daubeta.toml rf loop wakeup startup power powerdown --corner typical,slow_cold,fast_hot --schematic --samples 0 -j 2`, with every block as its schematic. `signoff sim` judges every row at every corner it is given, including the rows that the limits hold at one corner only, so that run also reports the power rows at slow_cold and fast_hot. The worst case is over the corners, and over supply and temperature where the row asks for it.

| Figure | Limit | Schematic, typical | Schematic, worst | Extracted, typical | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| S21 at 2.4 GHz | at least 6 dB | 10.25 dB | 8.57 dB (fast_hot, 85 C, 1.62 V) | 10.77 dB | 8.70 dB (fast_hot, 85 C, 1.62 V) | met in both |
| S21 spread, highest less lowest (goal) | at most 4 dB | | 2.67 dB | | 3.26 dB | met in both |
| S21 sigma, 30 mismatch seeds at typical | at most 0.4 dB | 0.251 dB | | 0.308 dB | | met in both |
| NF at 2.4 GHz, without the gate resistance | at most 7 dB | 4.55 dB | 5.48 dB (fast_hot, 85 C, 1.62 V) | 5.26 dB | 6.29 dB (slow_cold, 85 C, 1.62 V) | met in both |
| S11 at 2.4 GHz | at most -6 dB, -10 dB stretch at typical | -16.2 dB | -14.0 dB (slow_cold, 85 C, 1.62 V) | -15.2 dB | -10.9 dB (slow_cold, 85 C, 1.62 V) | met in both |
| S11 at typical with Lg and Ld each at 0.95 and 1.05 (project row) | at most -10 dB | | -13.9 dB (Ld 1.05, Lg 0.95) | | -12.7 dB (Ld 1.05, Lg 0.95) | met in both |
| S22 at 2.4 GHz | | -24.2 dB | | -29.5 dB | | |
| S12 at 2.4 GHz | | -46.5 dB | | -44.2 dB | | |
| Least mu, 0.1 to 10 GHz | at least 1 | 1.097 | 1.062 (fast_hot, -40 C, 1.98 V) | 1.097 | 1.062 (fast_hot, -40 C, 1.98 V) | met in both |
| Core, OTA and start-up power at typical | at most 2 mW | 1.83 mW | 2.80 mW (fast_hot) | 1.83 mW | | met at typical in both; the schematic run's fast_hot figure is over the limit, which the limits hold at typical only |
| Total power at typical | at most 10 mW | 6.28 mW | 9.07 mW (fast_hot) | 6.28 mW | | met in both |
| Wake-up from PD release | at most 10 us | 0.50 us | 1.51 us (slow_cold) | 0.50 us | 1.37 us (slow_cold) | met in both |
| Wake-up over 30 mismatch seeds at slow_cold | at most 10 us | | not run | | 2.99 us | met |
| Wake-up over 120 more seeds at slow_cold and 60 seeds with the fast process at 1.62 V and -40 C (records, not rows) | at most 10 us | | not run | | 4.04 us (slow_cold), 4.58 us (fast process) | within the limit, above the 4 us budget |
| Start-up from a 10 us supply ramp | at most 20 us | 7.90 us | 9.02 us (slow_cold) | 7.93 us | 9.07 us (slow_cold) | met in both |
| Reference loop phase margin | at least 45 deg | 79.8 deg | 79.3 deg (fast_hot) | 78.8 deg | 78.7 deg (fast_hot) | met in both |
| Supply current in power-down | 1 uA stretch | | 0.84 uA (fast_hot) | | 0.85 uA (fast_hot) | met in both |
| Model S21 less the transistors' S21 | at most 0.5 dB | | not run | 0.061 dB | 0.061 dB (typical) | met |

The schematic sigma is the locked 30 seeds at typical from `signoff sim signoff/daubeta.toml rf --corner typical --at vdd=1.8 --at temp=27 --samples 30 --schematic`. The extracted power figures equal the schematic ones because the extraction adds capacitance only. The wake-up records are `signoff sim signoff/daubeta.toml wakeup --corner slow_cold --samples 120 --seed 2` and `signoff sim signoff/daubeta.toml wakeup --corner fast_hot --at vdd=1.62 --at temp=-40 --samples 60`, core and OTA extracted.

The whole sign-off ended SIGNOFF PASS on all three configurations. `signoff/daubeta.toml` met its 14 locked rows, its spread goal and its project rows, and both planted circuit faults are caught (`kick_sense_on_pdb` through wakeup_us and `ld_named_lg` through model_s21_error_db). `signoff/pending` still lists six rows, and CI prints them: the buffer and start-up block are not drawn yet (`layout_buffer_startup`), NF with the drawn gates is 5.40 dB at typical and 6.44 dB at worst against the network's targets of 5.0 and 6.2 dB (`network_nf_target`), the S21 spread is 3.26 dB against the network's target of 2.74 dB and 3.67 dB with the parts at 0.95 to 1.05 against 3.2 dB (`network_spread_target`), and S11 with the parts at 0.95 to 1.05 reaches -9.29 dB at one corner point against the network's target of -10 dB at every point (`network_s11_parts_target`). Two more come from `make crossings`, outside CI: the S11 row at the parts' tolerance, written for typical, reads -9.23 dB at one crossing (`crossings_s11_parts`), and the reference loop's unity-gain frequency falls to 0.75 MHz at four crossing points, where no row holds it (`crossings_loop_unity_gain`). The network targets are the design's own and are tighter than the specification's locked limits, which every row meets.

The drawn blocks have their own configurations of kind analog, each with one row on that block alone and the other blocks as schematics. Both ended SIGNOFF PASS in the same run.

| Configuration | Row | Limit | Typical | Worst | Verdict |
|---|---|---|---|---|---|
| `signoff/daubeta_core.toml` | S21 at 2.4 GHz with the core extracted, after DRC, LVS and extraction of the core | at least 6 dB | 10.76 dB | 9.02 dB (fast_hot) | SIGNOFF PASS |
| `signoff/daubeta_ota.toml` | reference loop phase margin through the extracted OTA, with its planted layout fault | at least 45 deg | 79.0 deg | 78.5 deg (fast_hot) | SIGNOFF PASS |

Design aids outside CI keep their last runs in the design notes and the datasheet. `make board` runs the rf bench with Lg and Ld at 0.95, 1 and 1.05 and both at Q 8 and 15 (with the parts at 0.95 to 1.05, S21 runs from 8.49 to 12.15 dB over the 27 points and S11 reaches -9.29 dB at slow_cold, 85 C, 1.62 V; at Q 8 S21 is 8.28 to 11.43 dB with NF 5.52 dB at typical, and at Q 15 9.29 to 12.71 dB with NF 4.89 dB and S11 at worst -9.43 dB, core and OTA extracted). `make datasheet` runs 300 mismatch seeds at typical on the schematic (sigma(S21) 0.225 dB) and the supply bench at the three corners (both board supplies to RFOUT at 2.4 GHz -62.2 to -63.7 dB, core and OTA extracted). `make mismatch` gives each device group's share of the S21 variance, `make crossings` runs seven crossings of the process, resistor and MIM corners at both ends of supply and temperature through `signoff sim`, and `make sheets` moves the two poly sheet resistances apart. Their figures are kept in the design notes.

## Model

`model/daubeta_model.py` computes S21 and NF at 2.4 GHz from the small-signal equations of the macro on its board: the input network with Lg, the bond wire and the pad, the shunt-feedback core, the Cd, LDC and Ld branch with the load shunt's noise, and the buffer, with the supply and ground bonds as impedances and VDD and VDDO as ports of the core and the buffer. The command bench `model` takes every parameter from AC and `.noise` runs of each block alone at its ports, at the same corner as the transistors, and compares the result with the macro's own rf run. The equations, the parameters and what the agreement checks are described in [doc/model.rst](doc/model.rst), and 50 pytest cases check the closed forms, planted factors of 2 and the extraction on stand-in netlists. Figures are from `signoff run signoff/daubeta.toml`, core and OTA extracted.

| Corner | Model S21 | Transistor S21 | Error | Model NF, with Rg1 and Rg3 | Model NF, without them | Transistor NF |
|---|---|---|---|---|---|---|
| typical | 10.704 dB | 10.766 dB | 0.061 dB | 5.32 dB | 5.23 dB | 5.26 dB |
| slow_cold | 11.525 dB | 11.585 dB | 0.059 dB | 4.72 dB | 4.63 dB | 4.64 dB |
| fast_hot | 8.971 dB | 9.030 dB | 0.059 dB | 6.07 dB | 5.99 dB | 6.02 dB |

The planted fault `ld_named_lg` puts Lg's subcircuit in Ld's place on the board and moves the error to 5.17 dB at typical (model 10.70 dB, transistors 5.54 dB). The linearity in the datasheet (`make linearity`) was computed on the earlier network, before the load shunt and with Lg 8 nH and Ld 16 nH, and has not been rerun.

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
| `make operating CORNER=slow_cold` | prints VDS less VDSAT of every stacked device and the branch currents |
| `make sheets` | runs the rf bench at each corner with the two poly sheet resistances moved in opposite directions |
| `make board` | runs the rf bench at the 27 points with Lg and Ld each at 0.95, 1 and 1.05 and both at Q 8 and 15, and prints the S21 range, the worst S11 and NF of each case |
| `make spread` | runs the rf bench at 27 C and 1.8 V with each ingredient of the corners moved alone (MOS ss and ff, resistor sheet high and low, MIM high and low, -40 and 85 C, 1.62 and 1.98 V) and at the 27 points, and prints each ingredient's move of S21, the sum of their swings against the spread, NF, the worst S11 and the gain below 1 GHz (about 2.5 minutes at `SPREAD_JOBS=2`) |
| `make gmid` | prints the gm/ID tables that the devices were sized from |
| `make buffer` | prints the buffer's own figures at typical |
| `make layout` | draws the core and the OTA into `build/gds/` |
| `make png` | redraws the layout pictures in `doc/` |
| `make mismatch` | runs 300 mismatch seeds at typical with each device group's share of the S21 variance |
| `make crossings CROSSINGS_JOBS=4` | runs `signoff sim` on `benches/crossings.toml` at the seven crossings of process, resistor and MIM corners, both ends of supply and temperature, and prints its verdict on every row and on the stacked devices' headroom |
| `python3 -m rfmeas.gate --rg1 5.6 --rg3 5.8` | runs the rf bench on the schematic with a resistor in series with M1's and M3's gates, against the same run without, and writes the NF rise to `build/gate/gate.json` for the datasheet |
| `make model-sweeps` | draws the model's gain and NF against R1 and temperature into `doc/plots/` |
| `make linearity` | runs the model's linearity at the three corners and one two-tone transistor run at typical (about 35 minutes on the earlier network) |
| `make datasheet` | reruns the gate record if it is missing or older than the netlists, then the model sweeps, the mismatch and supply runs, and draws the datasheet's plots and tables and copies the Touchstone files from the last sign-off run |
| `python3 -m rfmeas.response FOLDER ...` | prints the peak, the slope at 2.4 GHz and the 5 GHz band from the Touchstone file of each rf run folder, for example `build/signoff/daubeta/spec/rf/typical` |

`signoff` is a tool the project needs and does not contain. It runs the benches at the typical, slow_cold and fast_hot corners, over supply and temperature and a fixed-seed mismatch run, and holds each figure to the specification's locked limits. Its last line is its verdict, and only SIGNOFF PASS is signed off. Every row or part that is not met yet stands in `signoff/pending` with its reason and best figure, and CI prints that list.

The rf bench writes a Touchstone file of each run, `daubeta.s2p`, into its run folder under `build/signoff/`. Its ports are the board's SMA_IN and SMA_OUT, so Lg, Ld, the bond wires and the pads are included.
