"""Tests of the datasheet generator."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import datasheet, rf  # noqa: E402
from rfmeas.datasheet import DatasheetError  # noqa: E402

CONDITIONS = {"typical": ("tt", 1.8, 27.0), "slow_cold": ("ss", 1.62, -40.0), "fast_hot": ("ff", 1.98, 85.0)}
POINTS = [(corner, float(temp), float(vdd)) for corner in datasheet.CORNERS for temp in datasheet.TEMPERATURES
          for vdd in datasheet.SUPPLIES]
FREQUENCIES_HZ = np.array([0.001, 0.1, 0.5, 1.0, 2.2, 2.3, 2.4, 2.5, 2.6, 3.0, 5.0, 5.5, 10.0, 20.0]) * 1e9
MEASURE_INDEX = 6

# S21 less S21 at 2.4 GHz: the low band's highest at 0.5 GHz, the in-band peak at 2.5 GHz, and higher points
# at 1 MHz and 20 GHz that lie outside both spans
SHAPE_DB = np.array([3.0, -20.0, -6.0, -9.0, -1.0, -0.5, 0.0, 0.4, 0.2, -2.0, -20.0, -22.0, -30.0, 5.0])
S11, S12, S22 = 0.25, 0.01, 0.15
PARTS_ROWS = ["s11_parts_db,typical ld_scale=0.95 lg_scale=0.95,-14.1,dB,schematic",
              "s11_parts_db,typical ld_scale=0.95 lg_scale=1.05,-17.6,dB,schematic",
              "s11_parts_db,typical ld_scale=1.05 lg_scale=0.95,-12.7,dB,schematic",
              "s11_parts_db,typical ld_scale=1.05 lg_scale=1.05,-16.1,dB,schematic"]


def say(text):
    print(f"[datasheet] {text}", flush=True)


def write_cells(folder, extracted=("daubeta_core", "daubeta_ota")):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* The cells of bench rf"]
    for cell in ("daubeta_core", "daubeta_ota", "daubeta_supply", "daubeta_startup", "daubeta_buffer"):
        lines += [f"* {cell}, extracted by Magic" if cell in extracted else f"* {cell}", f".subckt {cell} A B", ".ends"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


def write_touchstone(folder, s21_db, shape=SHAPE_DB, frequencies=FREQUENCIES_HZ):
    folder.mkdir(parents=True, exist_ok=True)
    s = np.zeros((len(frequencies), 2, 2), complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 1] = S11, S12, S22
    s[:, 1, 0] = 10 ** ((s21_db + shape) / 20) * np.exp(1j * 0.5)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=50, name=rf.TOUCHSTONE)
    network.write_touchstone(filename=rf.TOUCHSTONE, dir=str(folder))


def noise_density(factor):
    return math.sqrt((factor - 1) * 4 * rf.BOLTZMANN * rf.T0 * rf.Z0)


def write_noise(folder, factor, low=0.4e9, high=4.4e9, count=41):
    folder.mkdir(parents=True, exist_ok=True)
    rows = [f" {hertz:.10e}  {1e-9:.10e}  {noise_density(factor):.10e}" for hertz in np.linspace(low, high, count)]
    (folder / rf.NOISE_FILE).write_text(" frequency  onoise_spectrum  inoise_spectrum\n" + "\n".join(rows) + "\n")


def s21_at(point):
    """A distinct S21 at each grid point: least at fast_hot, 85 C, 1.62 V and greatest at slow_cold, -40 C, 1.98 V."""
    corner, temp, vdd = point
    return {"typical": 14.0, "slow_cold": 15.0, "fast_hot": 13.0}[corner] - 0.01 * temp + 0.5 * (vdd - 1.8)


def values_csv(path, s21, extra=()):
    lines = ["row,where,value,unit,netlist"]
    for row, source in (("s21_db", s21), ("nf_db", lambda point: 5.0 + 0.01 * point[1]),
                        ("s11_db", lambda point: -12.0 + point[2]), ("mu_min", lambda point: 1.1 - 0.001 * point[1])):
        lines += [f"{row},{corner} temp={temp:g} vdd={vdd:g},{source((corner, temp, vdd))},dB,schematic" for corner, temp, vdd in POINTS]
    lines += ["wakeup_us,typical,0.5,us,schematic", "wakeup_us,slow_cold,1.3,us,schematic", "wakeup_us,fast_hot,0.3,us,schematic",
              "startup_us,typical,7.7,us,schematic", "startup_us,slow_cold,8.8,us,schematic", "startup_us,fast_hot,7.0,us,schematic",
              "loop_phase_margin_deg,typical,79,deg,schematic", "loop_phase_margin_deg,slow_cold,81,deg,schematic",
              "loop_phase_margin_deg,fast_hot,78,deg,schematic", "core_power_mw,typical,1.84,mW,schematic",
              "total_power_mw,typical,6.36,mW,schematic", "powerdown_current_ua,fast_hot,0.85,uA,schematic",
              "mu_wide_min,typical,1.012,,schematic", "mu_wide_min,slow_cold,1.004,,schematic",
              "mu_wide_min,fast_hot,1.020,,schematic", "supply_macro_db,typical,-13.9,dB,schematic",
              "supply_macro_db,slow_cold,-12.4,dB,schematic", "supply_macro_db,fast_hot,-15.8,dB,schematic", *extra]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_wakeup(folder, final_a, columns=("time", "core_current", "buffer_current", "v(pd)", "v(vdd)")):
    folder.mkdir(parents=True, exist_ok=True)
    time = np.linspace(0, 70e-6, 701)
    fall = 5e-6
    trace = {
        "time": time,
        "core_current": np.where(time < fall, 3e-9, final_a * (1 - np.exp(-(time - fall) / 0.5e-6))),
        "buffer_current": np.where(time < fall, 1e-9, 2.5e-3),
        "v(pd)": np.where(time < fall, 1.8, 0.0),
        "v(vdd)": np.full_like(time, 1.8),
    }
    rows = [" ".join(f"{trace[name][k]:.10e}" for name in columns) for k in range(len(time))]
    (folder / "wakeup.txt").write_text(" " + "  ".join(columns) + "\n" + "\n".join(rows) + "\n")


SUPPLY_OFFSETS_DB = {"macro": 30.0, "pin": 40.0, "rails": 0.0, "supply": -3.0, "supplyo": -20.0}
CORNER_OFFSETS_DB = {"typical": 0.0, "slow_cold": 5.0, "fast_hot": -5.0}


def supply_ratio_db(corner, case, hertz):
    """A ratio that rises 20 dB a decade, distinct for every case and corner."""
    return 20 * np.log10(hertz / 1e10) + SUPPLY_OFFSETS_DB[case] + CORNER_OFFSETS_DB[corner]


def write_supply(folder, corner="typical"):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(5, 10, 501)
    for case, (name, column, _) in datasheet.SUPPLY_CASES.items():
        rows = [f" {hertz:.10e}  {supply_ratio_db(corner, case, hertz):.10e}" for hertz in frequency]
        (folder / name).write_text(f" frequency  {column}\n" + "\n".join(rows) + "\n")


def write_parts(root, lg="6.8n", ld="13n"):
    path = root / "parts.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* Board parts\n.param lg={lg} ld={ld} rshunt=680 lg_scale=1 ld_scale=1 lg_q=10 ld_q=12 rfeed=10\n"
                    ".param decap_esl=0.5n bulk_c=100n\n")
    return path


def write_deck(folder, parts):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f'* rf\n.include "/work/sheets/nominal.spice"\n.include "{parts}"\n'
                                   ".include cells.spice\n.end\n")


def signoff_run(root, s21=s21_at, noise_count=5):
    """A sign-off run folder with every file that the generator reads."""
    values_csv(root / "spec" / "values.csv", s21, PARTS_ROWS)
    parts = write_parts(root / "parts")
    figures = {"spec.s21_sigma_db": 0.22, "s21_spread_db": 2.74, "spec.wakeup_mismatch_us": 2.55}
    (root / "report.json").write_text(json.dumps({"verdict": "OPEN", "not_run": [], "figures": figures}))
    for point in POINTS:
        corner, temp, vdd = point
        folder = root / "spec" / "rf" / f"{corner}_temp_{temp:g}_vdd_{vdd:g}"
        write_touchstone(folder, s21(point))
        write_cells(folder)
        write_deck(folder, parts)
        if (vdd, temp) == CONDITIONS[corner][1:]:
            write_noise(folder, 2.0, 2.38e9, 2.42e9, noise_count) if noise_count == 5 else write_noise(folder, 2.0)
    for corner, final in (("typical", 1.0e-3), ("slow_cold", 0.7e-3), ("fast_hot", 1.4e-3)):
        write_wakeup(root / "spec" / "wakeup" / corner, final)
        write_cells(root / "spec" / "wakeup" / corner)


def write_gate(path, typical=0.11, largest=0.23, rg1=5.6, rg3=5.8):
    """A gate resistance record with a distinct rise at typical and a larger one elsewhere."""
    points = [{"corner": corner, "temp": temp, "vdd": vdd, "nf_rise_db": typical} for corner, temp, vdd in POINTS]
    record = {"command": f"python -m rfmeas.gate --rg1 {rg1:g} --rg3 {rg3:g}", "rg1_ohm": rg1, "rg3_ohm": rg3,
              "typical_nf_rise_db": typical, "largest_nf_rise_db": largest, "points": points}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return record


def design_aids(root, samples=datasheet.SAMPLES):
    for corner, (_, vdd, temp) in CONDITIONS.items():
        folder = root / "rf" / "spec" / "rf" / f"{corner}_temp_{temp:g}_vdd_{vdd:g}"
        write_noise(folder, 2.0)
        write_cells(folder)
    for number in range(1, samples + 1):
        folder = root / "mismatch" / "spec" / "rf" / f"typical_sample_{number}"
        write_touchstone(folder, 13.0 + (0.2 if number % 2 else -0.2))
        write_cells(folder, extracted=())
    for corner in datasheet.CORNERS:
        write_supply(root / "supply" / "spec" / "supply" / corner, corner)
        write_cells(root / "supply" / "spec" / "supply" / corner)


def test_netlists_known(tmp_path):
    write_cells(tmp_path)
    kinds = datasheet.netlists(tmp_path)
    say(f"netlists: {kinds}")
    assert kinds == {"daubeta_core": "extracted", "daubeta_ota": "extracted", "daubeta_buffer": "schematic",
                     "daubeta_startup": "schematic", "daubeta_supply": "schematic"}
    assert datasheet.netlist_words(kinds) == ("core and OTA extracted (capacitance only), "
                                              "buffer, start-up and supply filter as schematics")
    write_cells(tmp_path, extracted=())
    assert datasheet.netlist_words(datasheet.netlists(tmp_path)) == "schematic"


def test_netlists_missing_cell_fails(tmp_path):
    tmp_path.joinpath("cells.spice").write_text("* daubeta_core, extracted by Magic\n.subckt daubeta_core A\n.ends\n")
    with pytest.raises(DatasheetError, match="does not hold the cells"):
        datasheet.netlists(tmp_path)
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.netlists(tmp_path / "absent")


@pytest.mark.parametrize("reverse", [False, True])
def test_grid_spread_known(tmp_path, reverse):
    # Run the same grid with the extremes swapped, so a worst taken by position shows
    source = (lambda point: 2 * 14.45 - s21_at(point)) if reverse else s21_at
    values_csv(tmp_path / "values.csv", source)
    points = datasheet.grid(datasheet.read_values(tmp_path / "values.csv"), "s21_db")
    low, typical, high = datasheet.spread(points)
    expected = [s21_at(point) for point in POINTS]
    if reverse:
        expected = [2 * 14.45 - value for value in expected]
    say(f"spread reversed={reverse}: {low:.4f} {typical:.4f} {high:.4f}")
    assert low == pytest.approx(min(expected))
    assert high == pytest.approx(max(expected))
    assert typical == pytest.approx(expected[POINTS.index(("typical", 27.0, 1.8))])
    assert high - low == pytest.approx(2.0 + 1.25 + 0.18)


def test_grid_missing_point_fails(tmp_path):
    values_csv(tmp_path / "values.csv", s21_at)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("s21_db,slow_cold temp=27 vdd=1.8,")) + "\n")
    with pytest.raises(DatasheetError, match="lacks 1 of the 27 points"):
        datasheet.grid(datasheet.read_values(path), "s21_db")


def test_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21_db,typical,fourteen,dB,schematic\n")
    with pytest.raises(DatasheetError, match="is not a number"):
        datasheet.read_values(path)
    path.write_text("name,value\ns21_db,14\n")
    with pytest.raises(DatasheetError, match="does not have the columns"):
        datasheet.read_values(path)


def test_touchstone_known(tmp_path):
    write_touchstone(tmp_path, 14.0)
    figures = datasheet.s_db_at(datasheet.touchstone(tmp_path))
    say(f"touchstone at 2.4 GHz: {figures}")
    assert figures["s21"] == pytest.approx(14.0, abs=1e-6)
    assert figures["s11"] == pytest.approx(20 * math.log10(S11), abs=1e-6)
    assert figures["s12"] == pytest.approx(20 * math.log10(S12), abs=1e-6)
    assert figures["s22"] == pytest.approx(20 * math.log10(S22), abs=1e-6)


def test_touchstone_garbled_fails(tmp_path):
    (tmp_path / f"{rf.TOUCHSTONE}.s2p").write_text("# Hz S RI R 50\n2.4e9 0.1 0.2 oops\n")
    with pytest.raises(DatasheetError):
        datasheet.touchstone(tmp_path)
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.touchstone(tmp_path / "absent")


def test_noise_figure_known(tmp_path):
    write_noise(tmp_path, 2.0)
    frequency, nf = datasheet.noise_figure(tmp_path)
    say(f"NF of a noise factor of 2: {nf[20]:.4f} dB at {frequency[20] / 1e9:g} GHz")
    assert np.allclose(nf, 10 * math.log10(2.0))
    assert frequency[20] == pytest.approx(2.4e9)
    assert datasheet.covers(frequency)
    write_noise(tmp_path / "narrow", 2.0, 2.38e9, 2.42e9, 5)
    assert not datasheet.covers(datasheet.noise_figure(tmp_path / "narrow")[0])


def test_noise_garbled_fails(tmp_path):
    write_noise(tmp_path, 2.0)
    path = tmp_path / rf.NOISE_FILE
    path.write_text(path.read_text().replace("inoise_spectrum", "sqrnoise", 1))
    with pytest.raises(DatasheetError, match="lacks the columns inoise_spectrum"):
        datasheet.noise_figure(tmp_path)


def test_noise_run_choice(tmp_path):
    signoff_run(tmp_path / "signoff")
    design_aids(tmp_path / "aids", samples=0)
    curves, command, key = datasheet.choose_noise(CONDITIONS, tmp_path / "signoff", tmp_path / "aids")
    say(f"narrow sign-off noise: NF from {command}")
    assert key == "noise" and "--out " + str(tmp_path / "aids" / "rf") in command
    for corner, (_, vdd, temp) in CONDITIONS.items():
        write_noise(tmp_path / "signoff" / "spec" / "rf" / f"{corner}_temp_{temp:g}_vdd_{vdd:g}", 2.0)
    assert datasheet.choose_noise(CONDITIONS, tmp_path / "signoff", tmp_path / "aids")[2] == "sign-off"


def test_noise_run_absent_fails(tmp_path):
    signoff_run(tmp_path / "signoff")
    with pytest.raises(DatasheetError, match="neither"):
        datasheet.choose_noise(CONDITIONS, tmp_path / "signoff", tmp_path / "aids")


def test_mismatch_samples(tmp_path):
    design_aids(tmp_path, samples=4)
    s21, kinds = datasheet.mismatch_samples(tmp_path, count=4)
    say(f"mismatch S21: {s21}")
    assert s21 == pytest.approx([13.2, 12.8, 13.2, 12.8], abs=1e-6)
    assert np.std(s21, ddof=1) == pytest.approx(0.4 / math.sqrt(3), rel=1e-6)
    assert datasheet.netlist_words(kinds) == "schematic"
    with pytest.raises(DatasheetError, match="holds 4 mismatch samples, not samples 1 to 5"):
        datasheet.mismatch_samples(tmp_path, count=5)


def test_supply_known(tmp_path):
    design_aids(tmp_path, samples=0)
    curves, kinds = datasheet.supply_response(tmp_path)
    points = datasheet.supply_points(curves)
    say(f"supply at 2.4 GHz, typical: {[round(points['typical'][(case, '2.4 GHz')], 3) for case in datasheet.SUPPLY_CASES]}")
    assert datasheet.netlist_words(kinds) == ("core and OTA extracted (capacitance only), "
                                              "buffer, start-up and supply filter as schematics")
    for corner in datasheet.CORNERS:
        for case in datasheet.SUPPLY_CASES:
            assert points[corner][(case, "1 MHz")] == pytest.approx(supply_ratio_db(corner, case, 1e6), abs=1e-6)
            assert points[corner][(case, "2.4 GHz")] == pytest.approx(supply_ratio_db(corner, case, 2.4e9), abs=1e-6)
    assert points["slow_cold"][("pin", "2.4 GHz")] == pytest.approx(20 * math.log10(0.24) + 45, abs=1e-6)


def test_supply_table_known(tmp_path):
    design_aids(tmp_path, samples=0)
    points = datasheet.supply_points(datasheet.supply_response(tmp_path)[0])
    text = datasheet.supply_table(points, "signoff sim X supply", "schematic")
    lines = text.splitlines()
    start = lines.index("   * - SUPPLYO alone")
    say(f"supply table, SUPPLYO alone: {lines[start:start + 5]}")
    assert lines[start + 1:start + 5] == ["     - 1 MHz", "     - -100.0 dB", "     - -95.0 dB", "     - -105.0 dB"]
    assert lines.index("     - typical") < lines.index("     - slow_cold") < lines.index("     - fast_hot")
    assert "``signoff sim X supply``, schematic" in text


@pytest.mark.parametrize("corner,name", [("typical", "supply_rails.txt"), ("slow_cold", "supply_pin.txt"),
                                         ("fast_hot", "supply_supplyo.txt")])
def test_supply_missing_file_fails(tmp_path, corner, name):
    design_aids(tmp_path, samples=0)
    (tmp_path / "supply" / "spec" / "supply" / corner / name).unlink()
    say(f"supply run without {corner}/{name}")
    with pytest.raises(DatasheetError, match=f"{corner}/{name} is missing; run signoff sim"):
        datasheet.supply_response(tmp_path)


def test_supply_old_or_garbled_fails(tmp_path):
    design_aids(tmp_path, samples=0)
    folder = tmp_path / "supply" / "spec" / "supply" / "fast_hot"
    path = folder / "supply_rails.txt"
    path.write_text(path.read_text().replace("rails_db", "vdd_to_rfout_db", 1))
    with pytest.raises(DatasheetError, match="lacks the columns rails_db"):
        datasheet.supply_response(tmp_path)
    write_supply(folder, "fast_hot")
    path = folder / "supply_pin.txt"
    lines = path.read_text().splitlines()
    lines[100] = " 1.0e8 nan?"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="not a row of numbers"):
        datasheet.supply_response(tmp_path)
    write_supply(folder, "fast_hot")
    (folder / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice is missing"):
        datasheet.supply_response(tmp_path)


def test_supply_point_outside_sweep_fails(tmp_path):
    design_aids(tmp_path, samples=0)
    curves = datasheet.supply_response(tmp_path)[0]
    frequency, ratio = curves["typical"]["pin"]
    curves["typical"]["pin"] = (frequency[frequency > 2e6], ratio[frequency > 2e6])
    with pytest.raises(DatasheetError, match="misses 1e\\+06 Hz"):
        datasheet.supply_points(curves)


def test_board_parts_known_and_missing(tmp_path):
    parts = write_parts(tmp_path / "parts", lg="7.5n", ld="14n")
    write_deck(tmp_path / "run", parts)
    found = datasheet.board_parts(tmp_path / "run")
    say(f"board parts: {found}")
    assert found["lg"] == pytest.approx(7.5e-9, rel=1e-9, abs=0) and found["ld"] == pytest.approx(14e-9, rel=1e-9, abs=0)
    assert (found["lg_q"], found["ld_q"], found["rshunt"]) == (10, 12, 680)
    parts.write_text(".param lg=7.5n ld=14n lg_q=10 ld_q=10\n")
    with pytest.raises(DatasheetError, match="does not set rshunt$"):
        datasheet.board_parts(tmp_path / "run")
    parts.write_text(".param lg=7.5n rshunt=680 lg_q=10 ld_q=10\n")
    with pytest.raises(DatasheetError, match="does not set ld$"):
        datasheet.board_parts(tmp_path / "run")
    parts.unlink()
    with pytest.raises(DatasheetError, match="parts file of .* is missing"):
        datasheet.board_parts(tmp_path / "run")
    with pytest.raises(DatasheetError, match="run.sp is missing"):
        datasheet.board_parts(tmp_path / "absent")


@pytest.mark.parametrize("columns", [("time", "core_current", "v(pd)", "v(vdd)"),
                                     ("time", "v(vdd)", "buffer_current", "v(pd)", "core_current")])
def test_wakeup_trace_by_name(tmp_path, columns):
    write_wakeup(tmp_path, 1e-3, columns)
    time, current = datasheet.wakeup_trace(tmp_path)
    final = current[np.argmin(np.abs(time - 50e-6))]
    say(f"wake-up columns {columns}: final {final * 1e3:.4f} mA")
    assert final == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert np.all(current[time < -0.1e-6] < 1e-8)
    assert time[0] == pytest.approx(-5e-6, abs=1e-7)


def test_wakeup_without_core_current_fails(tmp_path):
    write_wakeup(tmp_path, 1e-3, ("time", "buffer_current", "v(pd)", "v(vdd)"))
    with pytest.raises(DatasheetError, match="lacks the columns core_current"):
        datasheet.wakeup_trace(tmp_path)


def test_signoff_missing_or_incomplete_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no sign-off run to read; run signoff run signoff/daubeta.toml"):
        datasheet.load_signoff(tmp_path / "absent")
    signoff_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("wakeup_us,slow_cold")) + "\n")
    with pytest.raises(DatasheetError, match="wakeup_us lacks the corners slow_cold"):
        datasheet.load_signoff(tmp_path)
    (tmp_path / "report.json").write_text("{\"figures\": ")
    with pytest.raises(DatasheetError, match="is not JSON"):
        datasheet.load_signoff(tmp_path)


def test_gate_record_known(tmp_path):
    write_gate(tmp_path / "gate.json")
    gate = datasheet.load_gate(tmp_path / "gate.json")
    say(f"gate record: {gate}")
    assert gate["typical"] == pytest.approx(0.11)
    assert gate["largest"] == pytest.approx(0.23)
    assert gate["command"] == "python -m rfmeas.gate --rg1 5.6 --rg3 5.8"


def test_gate_record_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "gate.json"
    with pytest.raises(DatasheetError, match="is missing.*run python -m rfmeas.gate --rg1 5.6 --rg3 5.8"):
        datasheet.load_gate(path)
    path.write_text("{\"typical_nf_rise_db\": ")
    with pytest.raises(DatasheetError, match="is not JSON"):
        datasheet.load_gate(path)
    record = write_gate(path)
    del record["largest_nf_rise_db"]
    path.write_text(json.dumps(record))
    with pytest.raises(DatasheetError, match="lacks the number largest_nf_rise_db"):
        datasheet.load_gate(path)
    record = write_gate(path)
    record["points"] = record["points"][1:]
    path.write_text(json.dumps(record))
    with pytest.raises(DatasheetError, match="does not hold the 27 points"):
        datasheet.load_gate(path)


def test_gate_record_other_resistance_fails(tmp_path):
    say("a gate run at 11.2 ohm on M1 is not the drawn gate resistance")
    write_gate(tmp_path / "gate.json", rg1=11.2)
    with pytest.raises(DatasheetError, match="rg1_ohm = 11.2, not the drawn gate resistance"):
        datasheet.load_gate(tmp_path / "gate.json")


def test_whole_datasheet(tmp_path, monkeypatch):
    signoff_run(tmp_path / "signoff")
    design_aids(tmp_path / "aids")
    write_gate(tmp_path / "gate.json")
    monkeypatch.chdir(ROOT)
    plots, touchstone = tmp_path / "plots", tmp_path / "touchstone"
    say("whole generator on a made-up sign-off run")
    assert datasheet.main(["--signoff", str(tmp_path / "signoff"), "--aids", str(tmp_path / "aids"),
                           "--gate", str(tmp_path / "gate.json"), "--plots", str(plots), "--touchstone", str(touchstone)]) == 0

    # Check the plots and their metadata
    names = ["s_parameters", "noise_figure", "s21_temperature", "s21_supply", "s21_mismatch", "wakeup", "supply_rejection"]
    for name in names:
        path = plots / f"{name}.png"
        image = Image.open(path)
        assert path.stat().st_size < datasheet.LARGEST_PNG_BYTES
        assert image.size == (640, 420)
        assert image.text["Software"] == datasheet.GENERATOR
        assert image.text["Source"]
    assert "build/datasheet" not in Image.open(plots / "noise_figure.png").text["Source"]
    assert str(tmp_path / "aids" / "rf") in Image.open(plots / "noise_figure.png").text["Source"]

    # Check the table's known figures
    text = (plots / "characteristics.rst").read_text()
    lines = text.splitlines()

    def row(name):
        start = lines.index(f"   * - {name}")
        return [line.split("- ", 1)[1].strip() if "- " in line else "" for line in lines[start + 1:start + 7]]

    least = min(s21_at(point) for point in POINTS)
    greatest = max(s21_at(point) for point in POINTS)
    assert row("S21 at 2.4 GHz")[1:4] == [f"{least:.2f}", f"{s21_at(('typical', 27.0, 1.8)):.2f}", f"{greatest:.2f}"]
    assert row("S12 at 2.4 GHz")[1:4] == ["-40.0", "-40.0", "-40.0"]
    assert row("S22 at 2.4 GHz")[2] == f"{20 * math.log10(S22):.1f}"
    assert row("NF at 2.4 GHz, with the drawn gate resistance")[2:4] == [f"{5.27 + 0.11:.2f}", f"{5.85 + 0.23:.2f}"]
    assert row("Wake-up from PD release")[1:4] == ["0.30", "0.50", "1.30"]
    assert row(f"S21 sigma, {datasheet.SAMPLES} mismatch seeds")[2] == f"{0.2 * math.sqrt(300 / 299):.3f}"
    assert "``signoff run signoff/daubeta.toml``" in text
    assert "``python -m rfmeas.gate --rg1 5.6 --rg3 5.8``" in text
    assert row("S11 at 2.4 GHz, Lg and Ld each at 0.95 and 1.05")[1:4] == ["-17.6", "", "-12.7"]

    # Check the rows of the wide sweep and the supply
    typical, slow, fast = (s21_at((corner, temp, vdd)) for corner, (_, vdd, temp) in CONDITIONS.items())
    assert row("Highest S21, 0.1 to 10 GHz")[1:4] == [f"{fast + 0.4:.1f}", f"{typical + 0.4:.1f}", f"{slow + 0.4:.1f}"]
    assert row("Frequency of the highest S21")[1:4] == ["2.50", "2.50", "2.50"]
    assert row("Highest S21 from 0.1 to 1 GHz less S21 at 2.4 GHz")[1:4] == ["-6.0", "-6.0", "-6.0"]
    assert row("Least mu, 1 MHz to 30 GHz")[1:4] == ["1.004", "1.012", ""]
    assert row("Decoupled VDD node to RFOUT at 2.4 GHz, both rails driven")[1:4] == ["-15.8", "-13.9", "-12.4"]
    pin = [f"{supply_ratio_db(corner, 'pin', 2.4e9):.1f}" for corner in ("fast_hot", "typical", "slow_cold")]
    assert row("VDD pin to RFOUT at 2.4 GHz, board quiet")[1:4] == pin
    assert row("VDD pin to RFOUT at 2.4 GHz, board quiet")[5] == "supply"

    # Check the supply table
    supply = (plots / "supply.rst").read_text().splitlines()
    start = supply.index("   * - SUPPLY and SUPPLYO together")
    assert supply[start + 1:start + 5] == ["     - 1 MHz", f"     - {supply_ratio_db('typical', 'rails', 1e6):.1f} dB",
                                           f"     - {supply_ratio_db('slow_cold', 'rails', 1e6):.1f} dB",
                                           f"     - {supply_ratio_db('fast_hot', 'rails', 1e6):.1f} dB"]

    # Check the Touchstone copies
    copy = (touchstone / "daubeta_slow_cold.s2p").read_text().splitlines()
    assert copy[0].startswith("! daubeta S-parameters, slow_cold (ss, 1.62 V, -40 C)")
    assert any(datasheet.GENERATOR in line for line in copy[:5])
    assert any("Lg 6.8 nH and Ld 13 nH (Q 10 and 12 at 2.4 GHz) and a 680 ohm load shunt" in line for line in copy[:5])
    network = skrf.Network(str(touchstone / "daubeta_slow_cold.s2p"))
    assert network.s_db[MEASURE_INDEX, 1, 0] == pytest.approx(s21_at(("slow_cold", -40.0, 1.62)), abs=1e-6)


@pytest.mark.parametrize("shape,expected", [(SHAPE_DB, (-6.0, 0.5)),
                                            (np.where(FREQUENCIES_HZ == 1e9, -4.0, SHAPE_DB), (-4.0, 1.0))])
def test_low_band_known(tmp_path, shape, expected):
    # Swap which point of the low band is highest, so a peak taken by position shows
    write_touchstone(tmp_path, 12.0, shape)
    network = datasheet.touchstone(tmp_path)
    rise, ghz = datasheet.low_band(network)
    say(f"low band: {rise:+.3f} dB at {ghz:g} GHz")
    assert (rise, ghz) == pytest.approx(expected, abs=1e-6)
    peak, ghz = datasheet.s21_peak(network, datasheet.PLOT_HZ)
    assert (peak, ghz) == pytest.approx((12.4, 2.5), abs=1e-6)


def test_low_band_short_sweep_fails(tmp_path):
    keep = FREQUENCIES_HZ >= 0.5e9
    write_touchstone(tmp_path, 12.0, SHAPE_DB[keep], FREQUENCIES_HZ[keep])
    with pytest.raises(DatasheetError, match="short of 1e\\+08 to 1e\\+09 Hz"):
        datasheet.low_band(datasheet.touchstone(tmp_path))
    with pytest.raises(DatasheetError, match="short of the plot's 1e\\+08 to 1e\\+10 Hz"):
        datasheet.plot_span(datasheet.touchstone(tmp_path))


def test_plot_limits_known(tmp_path):
    write_touchstone(tmp_path, 14.0)
    span = datasheet.plot_span(datasheet.touchstone(tmp_path))
    say(f"plot span {span[0][0] / 1e9:g} to {span[0][-1] / 1e9:g} GHz, limits {datasheet.y_limits([span])}")
    assert len(span[0]) == len(FREQUENCIES_HZ) - 2
    assert datasheet.y_limits([span]) == (-20, 20)
    write_touchstone(tmp_path / "deep", 14.0, np.where(FREQUENCIES_HZ == 5e9, -114.0, SHAPE_DB))
    assert datasheet.y_limits([span, datasheet.plot_span(datasheet.touchstone(tmp_path / "deep"))]) == (-60, 20)


def test_signoff_without_supply_row_fails(tmp_path):
    signoff_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("supply_macro_db,fast_hot")) + "\n")
    with pytest.raises(DatasheetError, match="supply_macro_db lacks the corners fast_hot"):
        datasheet.load_signoff(tmp_path)
