"""Datasheet plots and characteristics of daubeta."""

import argparse
import csv
import io
import json
import math
import re
import shutil
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

from rfmeas import rf, settle, signoff_sim  # noqa: E402
from rfmeas.response import ResponseError, response  # noqa: E402
from rfmeas.wrdata import ReductionError, need, read_table  # noqa: E402

GENERATOR = "rfmeas/datasheet.py"
LIMITS = Path("signoff/daubeta.limits.toml")
CONFIG = signoff_sim.CONFIG
SIGNOFF = Path("build/signoff/daubeta")
SIGNOFF_COMMAND = f"signoff run {CONFIG}"

CORNERS = ["typical", "slow_cold", "fast_hot"]
SUPPLIES = [1.62, 1.8, 1.98]
TEMPERATURES = [-40, 27, 85]
TYPICAL = ("typical", 27.0, 1.8)
CELLS = {"daubeta_core": "core", "daubeta_ota": "OTA", "daubeta_buffer": "buffer", "daubeta_startup": "start-up",
         "daubeta_supply": "supply filter"}

NOISE_BAND_HZ = (0.4e9, 4.4e9)
SAMPLES = 300
SUPPLY_POINTS_HZ = {"1 MHz": 1e6, "2.4 GHz": 2.4e9}

# Supply bench cases: file, column and what drives RFOUT
SUPPLY_CASES = {
    "macro": ("supply_macro.txt", "macro_db", "the decoupled VDD node, both rails driven"),
    "pin": ("supply_pin.txt", "pin_db", "a source at the macro's VDD pin, board supply quiet"),
    "rails": ("supply_rails.txt", "rails_db", "SUPPLY and SUPPLYO together"),
    "supply": ("supply_supply.txt", "supply_db", "SUPPLY alone"),
    "supplyo": ("supply_supplyo.txt", "supplyo_db", "SUPPLYO alone"),
}
PARTS = re.compile(r"\b(lg|ld|lg_q|ld_q|rshunt)=([\d.eE+-]+)(n?)\b")
PART_NAMES = ("lg", "ld", "lg_q", "ld_q", "rshunt")

# Span of the S-parameter plot, and the lowest dB it shows
PLOT_HZ = rf.BAND_HZ
PLOT_FLOOR_DB = -60

# Drawn gate resistance of M1 and M3 in ohm, and the run that gives its NF cost
GATE_OHMS = {"rg1_ohm": 5.6, "rg3_ohm": 5.8}
GATE_COMMAND = "python -m rfmeas.gate --rg1 5.6 --rg3 5.8"
GATE_RECORD = Path("build/gate/gate.json")

# Design aids: run folder under AID_ROOT and signoff sim arguments
AID_ROOT = Path("build/datasheet")
AIDS = {
    "noise": ("rf", ["rf", "--corner", "typical,slow_cold,fast_hot", "--samples", "0", "-j", "2"]),
    "mismatch": ("mismatch", ["rf", "--corner", "typical", "--schematic", "--samples", str(SAMPLES), "-j", "2"]),
    "supply": ("supply", ["supply", "--corner", "typical,slow_cold,fast_hot", "-j", "2"]),
}

SIZE_INCHES = (6.4, 4.2)
DPI = 100
LARGEST_PNG_BYTES = 80_000
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}

PARTS_POINTS = [f"typical ld_scale={ld:g} lg_scale={lg:g}" for ld in (0.95, 1.05) for lg in (0.95, 1.05)]

WHERE = re.compile(r"^(\w+) temp=(-?[\d.]+) vdd=([\d.]+)$")
CELL_HEADER = re.compile(r"^\* (daubeta_\w+)(, extracted by Magic)?\s*$", re.M)


class DatasheetError(Exception):
    pass


def aid_folder(name, root=AID_ROOT):
    return Path(root) / AIDS[name][0]


def aid_command(name, root=AID_ROOT):
    return " ".join(["signoff sim", str(CONFIG), *AIDS[name][1], "--out", str(aid_folder(name, root))])


def corner_conditions(path=LIMITS):
    """Process, supply and temperature of each corner, from the locked limits."""
    table = tomllib.loads(Path(path).read_text())
    conditions = {row["name"]: (row["process"], float(row["vdd"]), float(row["temp"])) for row in table.get("corner", [])}
    if missing := [corner for corner in CORNERS if corner not in conditions]:
        raise DatasheetError(f"{path} lacks the corners {', '.join(missing)}")
    return conditions


def limit(name, key, path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    for row in table.get("spec", []):
        if row["name"] == name and key in row:
            return float(row[key])
    raise DatasheetError(f"{path} has no {key} for the row {name}")


def corner_label(corner, conditions):
    process, vdd, temp = conditions[corner]
    return f"{corner} ({process}, {vdd:g} V, {temp:g} C)"


# Gate resistance run

def load_gate(path=GATE_RECORD):
    """The NF rise at typical and the largest over the 27 points, from the gate resistance run's record."""
    path = Path(path)
    advice = f"run {GATE_COMMAND} first"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the gate resistance's NF cost is not known; {advice}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON ({error}); {advice}") from None
    if not isinstance(record, dict):
        raise DatasheetError(f"{path} holds no record; {advice}")
    for key in ("typical_nf_rise_db", "largest_nf_rise_db", *GATE_OHMS):
        value = record.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise DatasheetError(f"{path} lacks the number {key}; {advice}")
    if not isinstance(record.get("command"), str) or not record["command"]:
        raise DatasheetError(f"{path} does not name its command; {advice}")
    points = record.get("points")
    if not isinstance(points, list) or len(points) != 27:
        raise DatasheetError(f"{path} does not hold the 27 points; {advice}")
    if other := [key for key, ohms in GATE_OHMS.items() if not math.isclose(record[key], ohms, rel_tol=1e-9)]:
        raise DatasheetError(f"{path} was run with {', '.join(f'{key} = {record[key]:g}' for key in other)}, "
                             f"not the drawn gate resistance; {advice}")
    return {"typical": float(record["typical_nf_rise_db"]), "largest": float(record["largest_nf_rise_db"]),
            "command": record["command"]}


# Netlists of a run

def netlists(folder):
    """Each cell's netlist in one run folder, extracted or schematic, from the run's cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the run's netlists are not known")
    kinds = {cell: "extracted" if extracted else "schematic" for cell, extracted in CELL_HEADER.findall(path.read_text())}
    if missing := [cell for cell in CELLS if cell not in kinds]:
        raise DatasheetError(f"{path} does not hold the cells {', '.join(missing)}")
    return {cell: kinds[cell] for cell in CELLS}


def netlist_words(kinds):
    extracted = [CELLS[cell] for cell, kind in kinds.items() if kind == "extracted"]
    schematic = [CELLS[cell] for cell, kind in kinds.items() if kind == "schematic"]

    def joined(names):
        return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]

    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout (capacitance only)"
    return f"{joined(extracted)} extracted (capacitance only), {joined(schematic)} as schematics"


# Sign-off run

def read_values(path):
    """Rows of a values.csv: {row: [(where, value)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} does not have the columns row, where and value")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {number}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: the value is not finite")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def grid(values, row):
    """A row's values at the 27 points: {(corner, temp, vdd): value}."""
    points = {}
    for where, value in values.get(row, []):
        match = WHERE.match(where)
        if match:
            points[(match[1], float(match[2]), float(match[3]))] = value
    wanted = [(corner, float(temp), float(vdd)) for corner in CORNERS for temp in TEMPERATURES for vdd in SUPPLIES]
    if missing := [point for point in wanted if point not in points]:
        corner, temp, vdd = missing[0]
        raise DatasheetError(f"the row {row} lacks {len(missing)} of the 27 points, the first {corner} temp={temp:g} vdd={vdd:g}")
    return {point: points[point] for point in wanted}


def by_corner(values, row, corners=CORNERS):
    """A row's value at each corner, for rows judged once a corner."""
    found = {where: value for where, value in values.get(row, []) if where in corners}
    if missing := [corner for corner in corners if corner not in found]:
        raise DatasheetError(f"the row {row} lacks the corners {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def spread(points):
    """Least, typical and greatest of a row over the 27 points."""
    values = list(points.values())
    return min(values), points[TYPICAL], max(values)


def load_signoff(folder):
    """The sign-off run's figures, checked for completeness."""
    folder = Path(folder)
    advice = f"run {SIGNOFF_COMMAND} first"
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path} is missing, so there is no sign-off run to read; {advice}")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path} is not JSON ({error}); {advice}") from None
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{report_path} holds no figures; {advice}")
    if report.get("not_run"):
        raise DatasheetError(f"{report_path} lists checks that were not run: {', '.join(map(str, report['not_run']))}; {advice}")
    for name in ("spec.s21_sigma_db", "s21_spread_db", "spec.wakeup_mismatch_us"):
        if not isinstance(figures.get(name), (int, float)):
            raise DatasheetError(f"{report_path} lacks the figure {name}; {advice}")
    values = read_values(folder / "spec" / "values.csv")
    try:
        run = {
            "s21": grid(values, "s21_db"),
            "nf": grid(values, "nf_db"),
            "s11": grid(values, "s11_db"),
            "mu": grid(values, "mu_min"),
            "mu_wide": by_corner(values, "mu_wide_min"),
            "supply_macro": by_corner(values, "supply_macro_db"),
            "wakeup": by_corner(values, "wakeup_us"),
            "startup": by_corner(values, "startup_us"),
            "margin": by_corner(values, "loop_phase_margin_deg"),
            "core_power": by_corner(values, "core_power_mw", ["typical"])["typical"],
            "total_power": by_corner(values, "total_power_mw", ["typical"])["typical"],
            "powerdown": by_corner(values, "powerdown_current_ua", ["fast_hot"])["fast_hot"],
            "s11_parts": by_corner(values, "s11_parts_db", PARTS_POINTS),
        }
    except DatasheetError as error:
        raise DatasheetError(f"{folder / 'spec' / 'values.csv'}: {error}; {advice}") from None
    run["sigma30"] = float(figures["spec.s21_sigma_db"])
    run["spread"] = float(figures["s21_spread_db"])
    run["wakeup_mismatch"] = float(figures["spec.wakeup_mismatch_us"])
    run["folder"] = folder
    return run


def rf_folder(root, corner, conditions, temp=None, vdd=None):
    """An rf run folder at a corner, by default at the corner's own supply and temperature."""
    _, own_vdd, own_temp = conditions[corner]
    temp, vdd = own_temp if temp is None else temp, own_vdd if vdd is None else vdd
    spec = Path(root) / "spec" / "rf"
    for name in (f"{corner}_temp_{temp:g}_vdd_{vdd:g}", corner):
        if (spec / name).is_dir() and (name != corner or (temp, vdd) == (own_temp, own_vdd)):
            return spec / name
    raise DatasheetError(f"{spec} has no run folder for {corner} at {temp:g} C and {vdd:g} V")


def wakeup_folder(root, corner):
    folder = Path(root) / "spec" / "wakeup" / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return folder


# Touchstone files

def touchstone(folder):
    path = Path(folder) / f"{rf.TOUCHSTONE}.s2p"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise DatasheetError(f"{path} cannot be read as a Touchstone file: {error}") from None
    if network.nports != 2 or len(network.f) < 2:
        raise DatasheetError(f"{path} is not a two-port with a frequency sweep")
    return network


def s_db_at(network, hertz=rf.MEASURE_HZ):
    """S11, S21, S12 and S22 in dB at one frequency, which the sweep must reach."""
    frequency = network.f
    if not frequency[0] * (1 - 1e-9) <= hertz <= frequency[-1] * (1 + 1e-9):
        raise DatasheetError(f"the sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz and misses {hertz:.4g} Hz")
    names = {"s11": (0, 0), "s21": (1, 0), "s12": (0, 1), "s22": (1, 1)}
    result = {}
    for name, (row, column) in names.items():
        values = network.s[:, row, column]
        value = complex(np.interp(hertz, frequency, values.real), np.interp(hertz, frequency, values.imag))
        result[name] = rf.db(value)
    return result


def s21_peak(network, band):
    """Highest S21 in dB inside a band and its frequency in GHz, the band within the sweep."""
    frequency = network.f
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise DatasheetError(f"the sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                             f"short of {low:.4g} to {high:.4g} Hz")
    try:
        peak, hertz = rf.s21_peak(frequency, network.s, band)
    except ReductionError as error:
        raise DatasheetError(str(error)) from None
    return rf.db(peak), hertz / 1e9


def low_band(network):
    """Highest S21 from 0.1 to 1 GHz less S21 at 2.4 GHz, and where it falls in GHz."""
    peak, ghz = s21_peak(network, rf.LOW_BAND_HZ)
    return peak - s_db_at(network)["s21"], ghz


def board_parts(folder):
    """Lg, Ld, their Q and the load shunt from the parts file that a run folder's deck includes."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck} is missing, so the run's board parts are not known")
    includes = re.findall(r'(?m)^\.include\s+"?([^"\s]*/parts/[^"\s]+)"?', deck.read_text())
    if len(includes) != 1:
        raise DatasheetError(f"{deck} does not include exactly one parts file")
    path = Path(includes[0])
    if not path.is_file():
        raise DatasheetError(f"{path}, the parts file of {deck}, is missing")
    found = {}
    for name, value, nano in PARTS.findall(path.read_text()):
        found.setdefault(name, float(value) * (1e-9 if nano else 1))
    if missing := [name for name in PART_NAMES if name not in found]:
        raise DatasheetError(f"{path} does not set {', '.join(missing)}")
    return {**found, "path": path}


def copy_touchstone(source, target, corner, conditions, words):
    """The Touchstone file of a corner with comment lines that name its run, its board and this generator."""
    source = Path(source)
    parts = board_parts(source.parent)
    text = source.read_text()
    header = [
        f"! daubeta S-parameters, {corner_label(corner, conditions)}, 50 ohm ports at the board's SMA_IN and SMA_OUT",
        f"! From {SIGNOFF_COMMAND} ({source}), {words}",
        f"! Board of benches/board.spice with Lg {parts['lg'] * 1e9:g} nH and Ld {parts['ld'] * 1e9:g} nH "
        f"(Q {parts['lg_q']:g} and {parts['ld_q']:g} at 2.4 GHz) and a {parts['rshunt']:g} ohm load shunt, "
        f"bond wires and pads included",
        f"! Copied by {GENERATOR}",
    ]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header) + "\n" + text)


# Noise

def noise_figure(folder):
    """Frequency and NF in dB from the rf run's noise file."""
    path = Path(folder) / rf.NOISE_FILE
    try:
        columns = read_table(path, "frequency")
        frequency, referred = need(columns, ["frequency", "inoise_spectrum"], path)
    except ReductionError as error:
        raise DatasheetError(str(error)) from None
    if np.any(referred.real <= 0):
        raise DatasheetError(f"{path} holds a noise density that is not positive")
    return frequency.real, 10 * np.log10(rf.noise_factor(referred.real))


def covers(frequency, band=NOISE_BAND_HZ):
    low, high = band
    return frequency[0] <= low * (1 + 1e-6) and frequency[-1] >= high * (1 - 1e-6) and len(frequency) >= 10


def noise_runs(root, conditions):
    """NF against frequency at each corner of a run, or None where the noise sweep is too narrow or absent."""
    curves = {}
    for corner in CORNERS:
        try:
            folder = rf_folder(root, corner, conditions)
            frequency, nf = noise_figure(folder)
        except DatasheetError:
            return None
        if not covers(frequency):
            return None
        curves[corner] = (frequency, nf, netlists(folder))
    return curves


def choose_noise(conditions, signoff=SIGNOFF, aids=AID_ROOT):
    """NF curves from the sign-off run where its noise sweep spans the band, else from the design-aid run."""
    curves = noise_runs(signoff, conditions)
    if curves:
        return curves, SIGNOFF_COMMAND, "sign-off"
    folder = aid_folder("noise", aids)
    curves = noise_runs(folder, conditions)
    if curves:
        return curves, aid_command("noise", aids), "noise"
    low, high = (hertz / 1e9 for hertz in NOISE_BAND_HZ)
    raise DatasheetError(f"neither {signoff} nor {folder} holds a noise sweep from {low:g} to {high:g} GHz at every corner; "
                         f"rerun {SIGNOFF_COMMAND} or run {aid_command('noise', aids)}")


# Mismatch

def mismatch_samples(aids=AID_ROOT, count=SAMPLES):
    """S21 at 2.4 GHz of each mismatch sample at typical, and the run's netlists."""
    spec = aid_folder("mismatch", aids) / "spec" / "rf"
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in spec.glob("typical_sample_*") if path.name.rsplit("_", 1)[1].isdigit())
    if numbers != list(range(1, count + 1)):
        raise DatasheetError(f"{spec} holds {len(numbers)} mismatch samples, not samples 1 to {count}; run {aid_command('mismatch', aids)}")
    s21 = np.array([s_db_at(touchstone(spec / f"typical_sample_{number}"))["s21"] for number in numbers])
    return s21, netlists(spec / "typical_sample_1")


# Supply rejection

def supply_response(aids=AID_ROOT, corners=CORNERS):
    """Each supply case's ratio to RFOUT in dB against frequency at each corner, and the run's netlists."""
    spec = aid_folder("supply", aids) / "spec" / "supply"
    advice = f"run {aid_command('supply', aids)}"
    curves, kinds = {}, None
    for corner in corners:
        folder = spec / corner
        curves[corner] = {}
        try:
            for case, (name, column, _) in SUPPLY_CASES.items():
                path = folder / name
                columns = read_table(path, "frequency")
                frequency, ratio = need(columns, ["frequency", column], path)
                if np.iscomplexobj(ratio):
                    raise DatasheetError(f"{path}: {column} is not real; {advice}")
                curves[corner][case] = (frequency, ratio)
        except ReductionError as error:
            raise DatasheetError(f"{error}; {advice}") from None
        corner_kinds = netlists(folder)
        if kinds is not None and corner_kinds != kinds:
            raise DatasheetError(f"the corners of {spec} were simulated on different netlists")
        kinds = corner_kinds
    return curves, kinds


def supply_points(curves):
    """Each case's ratio at 1 MHz and 2.4 GHz: {corner: {(case, where): dB}}."""
    return {corner: {(case, where): at_log_frequency(*cases[case], hertz) for case in SUPPLY_CASES
                     for where, hertz in SUPPLY_POINTS_HZ.items()} for corner, cases in curves.items()}


def supply_table(points, command, words):
    """The supply table of the datasheet, one row a case and frequency, one column a corner."""
    corners = list(points)
    lines = [f".. Generated by {GENERATOR} from ``{command}``.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 46 14" + " 13" * len(corners), "",
             "   * - Source, RFOUT into 50 ohm", "     - Frequency", *[f"     - {corner}" for corner in corners]]
    for case, (_, _, about) in SUPPLY_CASES.items():
        for where in SUPPLY_POINTS_HZ:
            lines += [f"   * - {about[0].upper() + about[1:]}", f"     - {where}",
                      *[f"     - {points[corner][(case, where)]:.1f} dB" for corner in corners]]
    lines += ["", f"Run: ``{command}``, {words}, each corner at its own supply and temperature."]
    return "\n".join(lines) + "\n"


def at_log_frequency(frequency, values, hertz):
    if not frequency[0] <= hertz <= frequency[-1]:
        raise DatasheetError(f"the sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz and misses {hertz:.4g} Hz")
    return float(np.interp(np.log10(hertz), np.log10(frequency), values))


# Wake-up

def wakeup_trace(folder):
    """Time from the PD fall and the core supply current of one wake-up run, read by column name."""
    path = Path(folder) / settle.EVENTS["pd_fall"][0]
    try:
        columns = read_table(path, "time")
        need(columns, ["time", "core_current", "v(pd)", "v(vdd)"], path)
        fall = settle.pd_fall(columns)
    except ReductionError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return columns["time"] - fall, columns["core_current"]


# Plots

def footnote(figure, text):
    wrapped = textwrap.fill(text, 118)
    figure.text(0.01, 0.01, wrapped, fontsize=6.5, va="bottom", ha="left", color="0.3")


def save(figure, path, title, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # Reduce to a palette of 64 colours, because antialiased lines alone take a full-colour PNG past 80 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    text = PngImagePlugin.PngInfo()
    for key, value in (("Title", title), ("Software", GENERATOR), ("Source", source)):
        text.add_text(key, value)
    image.save(path, optimize=True, pnginfo=text)
    size = path.stat().st_size
    if size > LARGEST_PNG_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {LARGEST_PNG_BYTES}")
    print(f"datasheet: wrote {path} ({size // 1000} kB)", flush=True)


def new_figure(bottom=0.2):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=bottom)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def mark_band(axes, scale=1e9):
    axes.axvline(rf.MEASURE_HZ / scale, color="0.4", linestyle=":", linewidth=1)
    axes.annotate("2.4 GHz", (rf.MEASURE_HZ / scale, 1), xycoords=("data", "axes fraction"),
                  xytext=(3, -10), textcoords="offset points", fontsize=7, color="0.3")


S_STYLES = {"s21": ("-", (1, 0)), "s11": ("--", (0, 0)), "s22": (":", (1, 1))}


def plot_span(network, band=PLOT_HZ):
    """Frequency in Hz and S in dB of the points inside the plot's span, which the sweep must cover."""
    low, high = band
    frequency = network.f
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise DatasheetError(f"the sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                             f"short of the plot's {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    return frequency[inside], network.s_db[inside]


def y_limits(spans, floor=PLOT_FLOOR_DB):
    """dB limits that hold every plotted curve, on 10 dB steps below and 5 dB above, and never under the floor."""
    values = np.concatenate([s_db[:, row, column].ravel() for _, s_db in spans for _, (row, column) in S_STYLES.values()])
    if not np.all(np.isfinite(values)):
        raise DatasheetError("the S-parameters to plot hold a value that is not finite")
    low = max(10 * math.floor(values.min() / 10), floor)
    high = 5 * math.ceil(values.max() / 5) + 5
    return low, high


def plot_s_parameters(networks, conditions, words, path):
    figure, axes = new_figure()
    spans = {corner: plot_span(network) for corner, network in networks.items()}
    for corner, (frequency, s_db) in spans.items():
        for name, (style, (row, column)) in S_STYLES.items():
            axes.semilogx(frequency / 1e9, s_db[:, row, column], style, color=COLOURS[corner], linewidth=1.2,
                          label=f"{name.upper()}, {corner}")
    mark_band(axes)
    axes.set_xlim(PLOT_HZ[0] / 1e9, PLOT_HZ[1] / 1e9)
    axes.set_ylim(*y_limits(spans.values()))
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("S21, S11 and S22 at each corner's own supply and temperature", fontsize=10)
    axes.legend(fontsize=6.5, ncol=3, loc="lower left")
    source = f"{SIGNOFF_COMMAND}, {words}"
    footnote(figure, f"Data: {source}. Corners: " + "; ".join(corner_label(corner, conditions) for corner in networks) +
             f". Plot: {GENERATOR}.")
    save(figure, path, "daubeta S-parameters", source)


def plot_noise(curves, command, conditions, path):
    figure, axes = new_figure()
    for corner, (frequency, nf, _) in curves.items():
        axes.plot(frequency / 1e9, nf, color=COLOURS[corner], linewidth=1.4, label=corner_label(corner, conditions))
    mark_band(axes)
    words = netlist_words(next(iter(curves.values()))[2])
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("Noise figure without the gate resistance of M1 and M3", fontsize=10)
    axes.legend(fontsize=7)
    source = f"{command}, {words}"
    footnote(figure, f"Data: {source}. Plot: {GENERATOR}.")
    save(figure, path, "daubeta noise figure", source)


def plot_s21_against(points, axis, conditions, words, path):
    figure, axes = new_figure()
    for corner in CORNERS:
        if axis == "temp":
            xs = TEMPERATURES
            ys = [points[(corner, float(temp), 1.8)] for temp in xs]
        else:
            xs = SUPPLIES
            ys = [points[(corner, 27.0, float(vdd))] for vdd in xs]
        process = conditions[corner][0]
        axes.plot(xs, ys, "o-", color=COLOURS[corner], label=f"{corner} ({process})")
    if axis == "temp":
        axes.set_xlabel("Temperature (C)")
        axes.set_title("S21 at 2.4 GHz against temperature, 1.8 V", fontsize=10)
    else:
        axes.set_xlabel("VDD and VDDO (V)")
        axes.set_title("S21 at 2.4 GHz against supply, 27 C", fontsize=10)
    axes.set_ylabel("S21 (dB)")
    axes.legend(fontsize=7)
    source = f"{SIGNOFF_COMMAND}, {words}"
    footnote(figure, f"Data: {source}, the corners' process and passive models at each point. Plot: {GENERATOR}.")
    save(figure, path, f"daubeta S21 against {'temperature' if axis == 'temp' else 'supply'}", source)


def plot_mismatch(s21, command, words, sigma_limit, path):
    figure, axes = new_figure()
    sigma = float(np.std(s21, ddof=1))
    mean = float(np.mean(s21))
    axes.hist(s21, bins=24, color="tab:blue", alpha=0.8, edgecolor="white")
    axes.axvline(mean, color="0.2", linewidth=1)
    axes.set_xlabel("S21 at 2.4 GHz (dB)")
    axes.set_ylabel("Samples")
    axes.set_title(f"S21 over {len(s21)} mismatch seeds at typical", fontsize=10)
    axes.text(0.02, 0.95, f"mean {mean:.2f} dB\nsigma {sigma:.3f} dB\nlimit: sigma at most {sigma_limit:g} dB",
              transform=axes.transAxes, va="top", fontsize=8)
    source = f"{command}, {words}"
    footnote(figure, f"Data: {source}, fixed seeds 1 to {len(s21)}. Plot: {GENERATOR}.")
    save(figure, path, "daubeta S21 mismatch", source)
    return sigma


def plot_wakeup(traces, conditions, words, path):
    figure, axes = new_figure()
    for corner, (time, current) in traces.items():
        shown = (time >= -0.5e-6) & (time <= 5e-6)
        axes.plot(time[shown] * 1e6, current[shown] * 1e3, color=COLOURS[corner], linewidth=1.2,
                  label=corner_label(corner, conditions))
    axes.axvline(0, color="0.4", linestyle=":", linewidth=1)
    axes.set_xlim(-0.5, 5)
    axes.set_xlabel("Time after PD falls (us)")
    axes.set_ylabel("VDD current (mA)")
    axes.set_title("The macro's VDD current at wake-up", fontsize=10)
    axes.legend(fontsize=7)
    source = f"{SIGNOFF_COMMAND}, {words}"
    footnote(figure, f"Data: {source}, wakeup bench. Plot: {GENERATOR}.")
    save(figure, path, "daubeta wake-up current", source)


def plot_supply(curves, command, words, conditions, path):
    figure, axes = new_figure(bottom=0.27)
    styles = {"macro": ("-", "decoupled VDD node"), "pin": ("--", "VDD pin"), "rails": (":", "board supplies")}
    for corner, cases in curves.items():
        for case, (style, label) in styles.items():
            frequency, ratio = cases[case]
            axes.semilogx(frequency, ratio, style, color=COLOURS[corner], linewidth=1.2, label=f"{label}, {corner}")
    mark_band(axes, scale=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("v(rfout) / v(source) (dB)")
    axes.set_title("Supply rejection to RFOUT at each corner", fontsize=10)

    # Leave room above the curves for the legend
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.3 * (high - low))
    axes.legend(fontsize=6, ncol=3, loc="upper left")
    source = f"{command}, {words}"
    footnote(figure, f"Data: {source}. Solid: RFOUT over the decoupled VDD node with both board supplies driven, the "
                     f"macro's own rejection. Dashed: a source in series at the VDD pin, board quiet. Dotted: RFOUT over "
                     f"the board supplies, with the bead. Corners: " + "; ".join(corner_label(corner, conditions) for corner in curves) +
             f". Plot: {GENERATOR}.")
    save(figure, path, "daubeta supply rejection", source)


# Characteristics table

def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def table(rows, runs):
    lines = [f".. Generated by {GENERATOR} from the runs in the second table.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 22 8 8 8 8 12", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Run"]
    for name, conditions, low, typical, high, unit, digits, run in rows:
        lines += [f"   * - {name}", f"     - {conditions}", f"     - {number(low, digits)}", f"     - {number(typical, digits)}",
                  f"     - {number(high, digits)}", f"     - {unit}", f"     - {run}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 12 58 30", "",
              "   * - Run", "     - Command", "     - Netlists"]
    for key, (command, words) in runs.items():
        lines += [f"   * - {key}", f"     - ``{command}``", f"     - {words}"]
    return "\n".join(lines) + "\n"


def characteristics(run, networks_grid, responses, supply, sigma300, gate):
    every = "every corner, 1.62 to 1.98 V, -40 to 85 C"
    corners = "three corners"
    s22 = {point: values["s22"] for point, values in networks_grid.items()}
    s12 = {point: values["s12"] for point, values in networks_grid.items()}
    below = {point: values["low_band"] for point, values in networks_grid.items()}
    nf_low, nf_typical, nf_high = spread(run["nf"])

    def over_corners(figures):
        values = list(figures.values())
        return min(values), figures["typical"], max(values)

    def response_row(name):
        return over_corners({corner: figures[name] for corner, figures in responses.items()})

    rows = [
        ("S21 at 2.4 GHz", every, *spread(run["s21"]), "dB", 2, "sign-off"),
        ("S21 spread, highest less lowest", every, None, None, run["spread"], "dB", 2, "sign-off"),
        ("S21 sigma, 30 mismatch seeds", "typical", None, run["sigma30"], None, "dB", 3, "sign-off"),
        (f"S21 sigma, {SAMPLES} mismatch seeds", "typical", None, sigma300, None, "dB", 3, "mismatch"),
        ("NF at 2.4 GHz, without gate resistance", every, nf_low, nf_typical, nf_high, "dB", 2, "sign-off"),
        ("NF at 2.4 GHz, with the drawn gate resistance", every, None, nf_typical + gate["typical"],
         nf_high + gate["largest"], "dB", 2, "sign-off, gate"),
        ("S11 at 2.4 GHz", every, *spread(run["s11"]), "dB", 1, "sign-off"),
        ("S11 at 2.4 GHz, Lg and Ld each at 0.95 and 1.05", "typical", min(run["s11_parts"].values()), None,
         max(run["s11_parts"].values()), "dB", 1, "sign-off"),
        ("S22 at 2.4 GHz", every, *spread(s22), "dB", 1, "sign-off"),
        ("S12 at 2.4 GHz", every, *spread(s12), "dB", 1, "sign-off"),
        ("Least mu, 0.1 to 10 GHz", every, *spread(run["mu"])[:2], None, "", 3, "sign-off"),
        ("Least mu, 1 MHz to 30 GHz", corners, min(run["mu_wide"].values()), run["mu_wide"]["typical"], None, "", 3,
         "sign-off"),
        ("Highest S21, 0.1 to 10 GHz", corners, *response_row("peak_db"), "dB", 1, "sign-off"),
        ("Frequency of the highest S21", corners, *response_row("peak_ghz"), "GHz", 2, "sign-off"),
        ("Highest S21 from 0.1 to 1 GHz less S21 at 2.4 GHz", every, *spread(below), "dB", 1, "sign-off"),
        ("S21 slope at 2.4 GHz", corners, *response_row("slope_db_per_ghz"), "dB/GHz", 1, "sign-off"),
        ("S21 at 5 GHz", corners, *response_row("s21_5ghz_db"), "dB", 1, "sign-off"),
        ("Power, core, OTA and start-up", "typical", None, run["core_power"], None, "mW", 2, "sign-off"),
        ("Power, whole macro with the buffer", "typical", None, run["total_power"], None, "mW", 2, "sign-off"),
        ("Supply current in power-down, VDD and VDDO", "fast_hot", None, None, run["powerdown"], "uA", 2, "sign-off"),
        ("Decoupled VDD node to RFOUT at 2.4 GHz, both rails driven", corners, *over_corners(run["supply_macro"]), "dB", 1,
         "sign-off"),
        ("VDD pin to RFOUT at 2.4 GHz, board quiet", corners,
         *over_corners({corner: points[("pin", "2.4 GHz")] for corner, points in supply.items()}), "dB", 1, "supply"),
        ("Decoupled VDD node to RFOUT at 1 MHz, both rails driven", corners,
         *over_corners({corner: points[("macro", "1 MHz")] for corner, points in supply.items()}), "dB", 1, "supply"),
        ("Wake-up from PD release", corners, *over_corners(run["wakeup"]), "us", 2, "sign-off"),
        ("Wake-up from PD release, 30 mismatch seeds", "slow_cold", None, None, run["wakeup_mismatch"], "us", 2, "sign-off"),
        ("Start-up from a 10 us supply ramp", corners, *over_corners(run["startup"]), "us", 2, "sign-off"),
        ("Reference loop phase margin", corners, *over_corners(run["margin"]), "deg", 1, "sign-off"),
    ]
    return rows


# Main

def simulate(signoff, conditions, aids=AID_ROOT):
    """Run the design aids that the datasheet reads, the noise run only if the sign-off run lacks a wide noise sweep."""
    names = ["mismatch", "supply"]
    if noise_runs(signoff, conditions) is None:
        names.insert(0, "noise")
    for name in names:
        folder = aid_folder(name, aids)
        print(f"datasheet: {aid_command(name, aids)}", flush=True)
        folder.parent.mkdir(parents=True, exist_ok=True)
        try:
            signoff_sim.run([CONFIG, *AIDS[name][1], "--out", folder], folder.parent / f"{folder.name}.log")
        except signoff_sim.SimError as error:
            raise DatasheetError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="folder of the last whole sign-off run")
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"))
    parser.add_argument("--touchstone", type=Path, default=Path("doc/touchstone"))
    parser.add_argument("--aids", type=Path, default=AID_ROOT, help="folder of the design aids' runs")
    parser.add_argument("--gate", type=Path, default=GATE_RECORD, help="record of the gate resistance run")
    parser.add_argument("--simulate", action="store_true", help="run the design aids with signoff sim first")
    arguments = parser.parse_args(argv)
    conditions = corner_conditions()

    # Read the gate resistance's NF cost before any run
    gate = load_gate(arguments.gate)

    # Check the sign-off run
    print(f"datasheet: reading the sign-off run in {arguments.signoff}", flush=True)
    run = load_signoff(arguments.signoff)
    if arguments.simulate:
        simulate(arguments.signoff, conditions, arguments.aids)

    # Read the corners' Touchstone files and the grid
    own = {corner: rf_folder(arguments.signoff, corner, conditions) for corner in CORNERS}
    networks = {corner: touchstone(folder) for corner, folder in own.items()}
    kinds = netlists(own["typical"])
    if any(netlists(folder) != kinds for folder in own.values()):
        raise DatasheetError("the corners of the sign-off run were simulated on different netlists")
    words = netlist_words(kinds)
    print(f"datasheet: sign-off run on {words}", flush=True)
    networks_grid = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                folder = rf_folder(arguments.signoff, corner, conditions, float(temp), float(vdd))
                network = touchstone(folder)
                networks_grid[(corner, float(temp), float(vdd))] = {**s_db_at(network), "low_band": low_band(network)[0]}

    try:
        responses = {corner: response(folder) for corner, folder in own.items()}
    except ResponseError as error:
        raise DatasheetError(str(error)) from None

    # Copy the Touchstone files
    for corner, folder in own.items():
        target = arguments.touchstone / f"daubeta_{corner}.s2p"
        copy_touchstone(folder / f"{rf.TOUCHSTONE}.s2p", target, corner, conditions, words)
        print(f"datasheet: wrote {target}", flush=True)

    # Draw the sign-off run's plots
    plot_s_parameters(networks, conditions, words, arguments.plots / "s_parameters.png")
    plot_s21_against(run["s21"], "temp", conditions, words, arguments.plots / "s21_temperature.png")
    plot_s21_against(run["s21"], "vdd", conditions, words, arguments.plots / "s21_supply.png")
    traces = {corner: wakeup_trace(wakeup_folder(arguments.signoff, corner)) for corner in CORNERS}
    wake_words = netlist_words(netlists(wakeup_folder(arguments.signoff, "typical")))
    plot_wakeup(traces, conditions, wake_words, arguments.plots / "wakeup.png")

    # Draw the noise figure from whichever run spans the band
    curves, noise_command, noise_key = choose_noise(conditions, arguments.signoff, arguments.aids)
    print(f"datasheet: noise figure from {noise_command}", flush=True)
    plot_noise(curves, noise_command, conditions, arguments.plots / "noise_figure.png")

    # Draw the design aids' plots
    s21, mismatch_kinds = mismatch_samples(arguments.aids)
    mismatch_command = aid_command("mismatch", arguments.aids)
    sigma300 = plot_mismatch(s21, mismatch_command, netlist_words(mismatch_kinds), limit("s21_sigma_db", "max"),
                             arguments.plots / "s21_mismatch.png")
    supply_curves, supply_kinds = supply_response(arguments.aids)
    supply_command = aid_command("supply", arguments.aids)
    supply_words = netlist_words(supply_kinds)
    plot_supply(supply_curves, supply_command, supply_words, conditions, arguments.plots / "supply_rejection.png")
    path = arguments.plots / "supply.rst"
    supply = supply_points(supply_curves)
    path.write_text(supply_table(supply, supply_command, supply_words))
    print(f"datasheet: wrote {path}", flush=True)

    # Write the characteristics table
    runs = {"sign-off": (SIGNOFF_COMMAND, words)}
    if noise_key != "sign-off":
        runs[noise_key] = (noise_command, netlist_words(next(iter(curves.values()))[2]))
    runs["mismatch"] = (mismatch_command, netlist_words(mismatch_kinds))
    runs["supply"] = (supply_command, supply_words)
    runs["gate"] = (gate["command"], f"schematic, NF rise {gate['typical']:.3f} dB at typical and at most "
                                     f"{gate['largest']:.3f} dB over the 27 points")
    rows = characteristics(run, networks_grid, responses, supply, sigma300, gate)
    path = arguments.plots / "characteristics.rst"
    path.write_text(table(rows, runs))
    print(f"datasheet: wrote {path}", flush=True)
    print(f"datasheet: S21 {run['s21'][TYPICAL]:.2f} dB at typical, sigma {sigma300:.3f} dB over {len(s21)} seeds, "
          f"NF from the {noise_key} run", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
