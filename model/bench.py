"""Command bench of the model."""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import daubeta_model as dm
from rfmeas import rf
from rfmeas.wrdata import ReductionError, need, read_table

ROOT = Path(__file__).resolve().parents[1]
RF_DECK = ROOT / "benches" / "rf.sp"
TOP = ROOT / "ip" / "daubeta.spice"
PASSIVES = ROOT / "ip" / "passives.spice"
PARAMETERS = "model_parameters.json"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TIMEOUT = 600
JOBS = 2

# Drawn gate resistance of M1 and M3 (design notes, Gate resistance of the input devices)
RG1 = 5.6
RG3 = 5.8

# Block ports and the macro nets that they sit on in the model
CORE_PORTS = {"VDD": "vdd", "VSS": "0", "IN": "xdut.in", "OUT": "xdut.out", "LDC": "xdut.ldc", "PG": "xdut.pg",
              "FBP": "xdut.fbp", "FBN": "xdut.fbn", "NB": "xdut.nb", "NC": "xdut.nc", "PC": "xdut.pc", "PDB": "xdut.pdb"}
BUFFER_PORTS = {"VDD": "vdd", "VDDO": "vddo", "VSS": "0", "IN": "xdut.out", "PG": "xdut.pg", "PDB": "xdut.pdb",
                "BN": "xdut.bn", "OUT": "rfout"}
SUPPLIES = {"vdd#branch": "vdd_current", "vddo#branch": "vddo_current"}
SUPPLY_PORTS = {"VDD", "VDDO"}
HOLD = 1e9

# Terminations of the block decks, ohm
CORE_TERMINATION = {"in": 10.0, "out": 100.0, "ldc": 10.0}
# Source terminations at IN for the core's noise, (ohm, henry)
CORE_NOISE_INPUTS = [(10.0, 0.0), (1000.0, 0.0), (10.0, 8e-9), (300.0, 16e-9), (50.0, 4e-9)]
NO_INDUCTANCE = 1e-15
BUFFER_TERMINATION = {"in": 10.0, "out": rf.Z0}

SWEEP = "lin 3 2.39g 2.41g"
LOW_SWEEP = "lin 3 0.9k 1.1k"
LOW_HERTZ = 1e3

CELL_INCLUDE = re.compile(r"(?im)^\s*\.include\s+\S*ip/daubeta_\w+\.spice\s*$")
OP_VALUE = re.compile(r"^\s*([\w#().]+)\s*=\s*([-+0-9.eE]+)\s*$")
SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b.*$|simulation\(s\) aborted|timestep too small")
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    pass


def say(text):
    print(f"# model: {text}", file=sys.stderr, flush=True)


# Environment and files

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff sim")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names {settings[name]}, which is missing")
    for path in (RF_DECK, TOP, PASSIVES):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    try:
        settings["temp"] = float(settings["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {settings['SIGNOFF_TEMP']!r}") from None
    return settings


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuits(text):
    """Element lines of each subcircuit, continuation lines joined, as {name: (ports, [words])}."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            cells[current][1].append(words)
    return cells


def capacitors_at(cells, cell, port):
    """MIM units and plain capacitors from one port of a cell to its other plate: (MIM (w, l) list, plain farads)."""
    if cell not in cells:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    mims = {}
    for words in cells[cell][1]:
        if words[0].startswith("x") and MIM in words and port in words[1:3]:
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in parameters or "l" not in parameters:
                raise BenchError(f"{cell}: the MIM {words[0]} gives no w and l")
            other = words[2] if words[1] == port else words[1]
            unit = (spice_number(parameters["w"]), spice_number(parameters["l"]))
            mims.setdefault(other, []).extend([unit] * int(spice_number(parameters.get("m", "1"))))
    if len(mims) != 1:
        raise BenchError(f"{cell}: expected MIM capacitors from {port.upper()} to one other net, found {len(mims)}")
    (other, units), = mims.items()
    plain = 0.0
    for words in cells[cell][1]:
        if words[0].startswith("c") and {words[1], words[2]} == {port, other}:
            plain += spice_number(words[3])
    return units, plain


# Runs

def run_deck(folder, name, deck, log_name="run.log", timeout=TIMEOUT):
    """Write the deck into its folder, run ngspice and return its log; any error fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    settings = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=settings, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder / name} ran longer than {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice ended with code {done.returncode} on {folder / name}, see {folder / log_name}")
    if error := SPICE_ERROR.search(log):
        raise BenchError(f"ngspice reported '{error.group(0).strip()}' on {folder / name}")
    if "Transient op started" in log:
        raise BenchError(f"the operating point of {folder / name} failed and fell back on a transient one")
    return log


def includes(settings, *more):
    paths = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], *map(str, more)]
    return "".join(f'.include "{path}"\n' for path in paths)


def rf_deck(settings, text):
    """The macro's rf deck with the signoff netlist in place of the cell files, printing the operating point."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise BenchError(f"{RF_DECK} has no title line")
    body = CELL_INCLUDE.sub("", "\n".join(lines[1:]))
    for path in ("ip/daubeta.spice", "ip/passives.spice"):
        pattern = re.compile(rf"(?im)^\s*\.include\s+{re.escape(path)}\s*$")
        if not pattern.search(body):
            raise BenchError(f"{RF_DECK} no longer includes {path}")
        body = pattern.sub("", body)
    nets = sorted({net for net in [*CORE_PORTS.values(), *BUFFER_PORTS.values()] if net != "0"})
    vectors = [f"v({net})" for net in nets] + list(SUPPLIES)
    operating = "\n".join(f"print {vector}" for vector in vectors)
    control = list(re.finditer(r"(?im)^\s*op\s*$", body))
    if len(control) != 1:
        raise BenchError(f"{RF_DECK} should hold exactly one op line, it holds {len(control)}")
    start, end = control[0].span()
    body = body[:start] + f"save {' '.join(vectors)}\n" + body[start:end] + "\n" + operating + body[end:]
    return f"{lines[0]}, run by the model bench\n" + includes(settings, TOP, PASSIVES) + body + "\n"


def operating_point(log):
    values = {}
    for line in log.splitlines():
        if match := OP_VALUE.match(line):
            values[match.group(1).lower()] = float(match.group(2))
    nets = {net for net in [*CORE_PORTS.values(), *BUFFER_PORTS.values()] if net != "0"}
    wanted = [f"v({net})" for net in nets] + list(SUPPLIES)
    if missing := [name for name in wanted if name not in values]:
        raise BenchError(f"the rf run printed no value for {', '.join(sorted(missing))}")
    point = {net: values[f"v({net})"] for net in nets}
    point["0"] = 0.0
    for vector, name in SUPPLIES.items():
        point[name] = -values[vector]
    return point


def holding_sources(ports, point, driven):
    """DC sources that hold every port that is not driven at its operating voltage.

    Bias ports are held through a noiseless 1 Gohm, so they are open at AC as in the macro, where the other
    blocks load them only lightly. Shorting them at AC lifted S21 by 0.26 dB at typical, mostly at NC and BN,
    since their own bypass capacitors leave them well short of an AC ground.
    """
    lines = []
    for port, net in ports.items():
        name = port.lower()
        if port == "VSS" or name in driven:
            continue
        if port in SUPPLY_PORTS:
            lines.append(f"vhold_{name} {name} 0 dc {point[net]!r}")
        else:
            lines.append(f"vhold_{name} {name}_hold 0 dc {point[net]!r}\nrhold_{name} {name}_hold {name} {HOLD!r} noisy=0")
    return "\n".join(lines)


def holds(ports, resistance):
    """Alter every bias port's holding resistor."""
    return "\n".join(f"alter rhold_{port.lower()} = {resistance!r}" for port in ports if port != "VSS" and port not in SUPPLY_PORTS
                     and port.lower() not in CORE_TERMINATION)


def terminations(ports, point, values, inductive=()):
    """A source and a noiseless resistor at each port, with a series inductor where the noise runs need one."""
    lines = []
    for port, resistance in values.items():
        dc = point[ports[port.upper()]]
        lines.append(f"v{port}_drive {port}_emf 0 dc {dc!r} ac 0")
        if port in inductive:
            lines.append(f"r{port}_term {port}_emf {port}_series {resistance!r} noisy=0")
            lines.append(f"l{port}_term {port}_series {port} {NO_INDUCTANCE!r}")
        else:
            lines.append(f"r{port}_term {port}_emf {port} {resistance!r} noisy=0")
    return "\n".join(lines)


def ac_runs(ports, file_prefix, vectors, sweep=SWEEP):
    """One AC run per driven port, each writing the port voltages and source currents."""
    lines = []
    for port in ports:
        source = port if port.startswith("vhold") else f"v{port}_drive"
        lines += [f"alter {source} ac = 1", f"ac {sweep}", f"wrdata {file_prefix}_{port}.txt {vectors}", f"alter {source} ac = 0"]
    return "\n".join(lines)


NOISE_SAVE = "onoise_spectrum inoise_spectrum onoise_total inoise_total"


def core_deck(settings, point):
    ports = list(CORE_TERMINATION)
    currents = " ".join(f"i(v{port}_drive)" for port in ports)
    vectors = " ".join(f"v({port})" for port in ports) + " " + currents
    low = "v(nb) v(out) i(vhold_nb) i(vout_drive)"
    noise = []
    for number, (resistance, inductance) in enumerate(CORE_NOISE_INPUTS):
        noise += [f"alter rin_term = {resistance!r}", f"alter lin_term = {max(inductance, NO_INDUCTANCE)!r}",
                  "alter vin_drive ac = 1", f"noise v(out) vin_drive {SWEEP}",
                  "setplot previous", f"wrdata core_noise_{number}.txt onoise_spectrum", "alter vin_drive ac = 0"]
    return f"""daubeta core alone at its ports
{includes(settings)}.option num_threads=1

* Ports held at the macro's operating point
{holding_sources(CORE_PORTS, point, ports)}

* IN, OUT and LDC through noiseless terminations
{terminations(CORE_PORTS, point, CORE_TERMINATION, inductive=("in",))}

xcore vdd 0 in out ldc pg fbp fbn nb nc pc pdb daubeta_core

.control
set wr_singlescale
set wr_vecnames
unset sqrnoise
save {vectors} v(nb) i(vhold_nb) {NOISE_SAVE}
op

* Admittances at 2.4 GHz
{ac_runs(ports, "core", vectors)}

* NB and OUT at low frequency for gm1, every bias port shorted so that FBP and PG cannot close the loop
{holds(CORE_PORTS, 1e-3)}
{ac_runs(["vhold_nb", "out"], "core_low", low, LOW_SWEEP)}
{holds(CORE_PORTS, HOLD)}

* Noise at OUT over the terminations at IN
{chr(10).join(noise)}
.endc

.end
"""


def buffer_deck(settings, point):
    ports = list(BUFFER_TERMINATION)
    vectors = " ".join(f"v({port})" for port in ports) + " " + " ".join(f"i(v{port}_drive)" for port in ports)
    return f"""daubeta buffer alone at its ports
{includes(settings)}.option num_threads=1

* Ports held at the macro's operating point
{holding_sources(BUFFER_PORTS, point, ports)}

* IN and OUT through noiseless terminations, OUT into the port's 50 ohm
{terminations(BUFFER_PORTS, point, BUFFER_TERMINATION)}

xbuffer vdd vddo 0 in pg pdb bn out daubeta_buffer

.control
set wr_singlescale
set wr_vecnames
unset sqrnoise
save {vectors} {NOISE_SAVE}
op

* Admittances at 2.4 GHz
{ac_runs(ports, "buffer", vectors)}

* Noise at OUT with IN at AC ground
alter vin_drive ac = 1
noise v(out) vin_drive {SWEEP}
setplot previous
wrdata buffer_noise.txt onoise_spectrum
.endc

.end
"""


def passives_deck(settings, mims):
    units = []
    for group, sizes in mims.items():
        for number, (width, length) in enumerate(sizes):
            name = f"{group}_{number}"
            units.append(f"v{name} {name} 0 dc 0 ac 1\nx{name} {name} 0 {MIM} w={width!r} l={length!r}")
    currents = " ".join(["i(vpad)", "i(vlg)", "i(vld)"] + [f"i(v{group}_{number})" for group, sizes in mims.items() for number in range(len(sizes))])
    return f"""daubeta pad, Lg, Ld and MIM units alone
{includes(settings, PASSIVES)}.option num_threads=1

* Pad, Lg and Ld, each driven with its far end grounded
vpad pad 0 dc 0 ac 1
xpad pad 0 daubeta_pad
vlg lg 0 dc 0 ac 1
xlg lg 0 daubeta_lg
vld ld 0 dc 0 ac 1
xld ld 0 daubeta_ld

* MIM units of the cells at the corner
{chr(10).join(units)}

.control
set wr_singlescale
set wr_vecnames
ac {SWEEP}
wrdata passives.txt {currents}
.endc

.end
"""


# Reduction

def at_hertz(path, names, hertz=dm.HERTZ):
    try:
        columns = read_table(path, "frequency")
        values = need(columns, ["frequency", *names], path)
        return [rf.at(values[0].real, column, hertz, path) for column in values[1:]]
    except ReductionError as error:
        raise BenchError(str(error)) from None


def admittance_matrix(folder, prefix, ports, voltage_names, current_names, hertz=dm.HERTZ):
    """Y = I V^-1 over one run per driven port, currents into the block."""
    voltages, currents = [], []
    for port in ports:
        values = at_hertz(folder / f"{prefix}_{port}.txt", [*voltage_names, *current_names], hertz)
        voltages.append(values[: len(voltage_names)])
        currents.append([-value for value in values[len(voltage_names):]])
    voltage, current = np.array(voltages, complex).T, np.array(currents, complex).T
    if abs(np.linalg.det(voltage)) == 0:
        raise BenchError(f"the {prefix} runs give a singular set of port voltages")
    return current @ np.linalg.inv(voltage)


def noise_density(path):
    (value,) = at_hertz(path, ["onoise_spectrum"])
    if not value > 0:
        raise BenchError(f"{path}: the noise at 2.4 GHz is not positive")
    return value**2


def mim_capacitance(currents, w):
    return sum((-current).imag / w for current in currents)


def reduce_blocks(folders, mims, plain, temp):
    w = dm.omega()

    # Pad, Lg, Ld and the MIM units
    names = ["i(vpad)", "i(vlg)", "i(vld)"] + [f"i(v{group}_{number})" for group, sizes in mims.items() for number in range(len(sizes))]
    values = dict(zip(names, at_hertz(folders["passives"] / "passives.txt", names)))
    pad = -values["i(vpad)"]
    zlg, zld = 1 / -values["i(vlg)"], 1 / -values["i(vld)"]
    capacitance = {group: mim_capacitance([values[f"i(v{group}_{number})"] for number in range(len(sizes))], w) + plain[group]
                   for group, sizes in mims.items()}
    network = dm.InputNetwork(cpad=pad.imag / w, lg=zlg.imag / w, rlg=zlg.real)
    load = dm.Load(ld=zld.imag / w, rld=zld.real)

    # Core: admittances, gm1 at low frequency, then its noise
    ports = list(CORE_TERMINATION)
    y = admittance_matrix(folders["core"], "core", ports, [f"v({port})" for port in ports], [f"i(v{port}_drive)" for port in ports])
    core = dm.core_from_ports(y, capacitance["cin"], 0.0, w)
    if not core.gf > 0:
        raise BenchError(f"the core shows no feedback conductance ({core.gf:g} S)")
    low = admittance_matrix(folders["core"], "core_low", ["vhold_nb", "out"], ["v(nb)", "v(out)"], ["i(vhold_nb)", "i(vout_drive)"], LOW_HERTZ)
    core.gm1 = dm.gm1_from_low_frequency(low, 1 / core.gf)
    rout, rldc = CORE_TERMINATION["out"], CORE_TERMINATION["ldc"]
    ydc = 1 / (1 / dm.capacitor(core.cd, w) + dm.parallel(rldc, 1 / dm.capacitor(core.cldc, w)))
    cases = [(dm.inductor(inductance, resistance, w), 1 / rout + ydc) for resistance, inductance in CORE_NOISE_INPUTS]
    densities = [noise_density(folders["core"] / f"core_noise_{number}.txt") for number in range(len(CORE_NOISE_INPUTS))]
    noise, misfit = dm.core_noise(core, cases, densities, temp, w)
    say(f"core noise fitted on {len(cases)} terminations within {misfit:.1e} of each density")
    for name, value in noise.items():
        setattr(core, name, value)

    # Buffer
    ports = list(BUFFER_TERMINATION)
    y_buffer = admittance_matrix(folders["buffer"], "buffer", ports, [f"v({port})" for port in ports], [f"i(v{port}_drive)" for port in ports])
    buffer = dm.buffer_from_ports(y_buffer, capacitance["couple"], capacitance["block"], noise_density(folders["buffer"] / "buffer_noise.txt"), w)
    model = dm.Daubeta(temp=temp, rg1=RG1, rg3=RG3, input=network, core=core, load=load, buffer=buffer)
    # The model leaves out the core's coupling from IN to LDC, so record its size
    checks = {"core_noise_misfit": misfit, "core_in_to_ldc_ratio": float(abs(y[0, 2]) / abs(y[0, 0]))}
    return model, checks


def summary(model):
    """Main parameters with their units in their names."""
    core, buffer = model.core, model.buffer
    return {
        "gm_ms": core.gm * 1e3,
        "gm1_ms": core.gm1 * 1e3,
        "rf_ohm": 1 / core.gf,
        "cg1_ff": core.cg1 * 1e15,
        "cout_ff": core.cout * 1e15,
        "rout_ohm": 1 / core.gout if core.gout > 0 else math.inf,
        "cd_ff": core.cd * 1e15,
        "lg_nh": model.input.lg * 1e9,
        "ld_nh": model.load.ld * 1e9,
        "buffer_gm_ms": buffer.gm * 1e3,
        "buffer_gmb_ms": buffer.gmb * 1e3,
        "buffer_gain_db": dm.db(dm.buffer_response(buffer, dm.omega())[0]),
    }


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        cells = subcircuits(Path(settings["SIGNOFF_NETLIST"]).read_text(errors="replace"))
        mims, plain = {}, {}
        for group, cell, port in (("cin", "daubeta_core", "in"), ("couple", "daubeta_buffer", "in"), ("block", "daubeta_buffer", "out")):
            mims[group], plain[group] = capacitors_at(cells, cell, port)
        folders = {name: folder / name for name in ("rf", "passives", "core", "buffer")}

        # Macro and passives
        say(f"{settings['SIGNOFF_CORNER']}: macro rf deck and the passives")
        with ThreadPoolExecutor(JOBS) as pool:
            macro = pool.submit(run_deck, folders["rf"], "rf.sp", rf_deck(settings, RF_DECK.read_text()))
            passives = pool.submit(run_deck, folders["passives"], "passives.sp", passives_deck(settings, mims))
            log = macro.result()
            passives.result()
        point = operating_point(log)
        try:
            transistors = rf.reduce(folders["rf"])
        except (ReductionError, OSError) as error:
            raise BenchError(f"rf reduction: {error}") from None

        # Blocks at the macro's operating point
        say(f"{settings['SIGNOFF_CORNER']}: core and buffer alone")
        with ThreadPoolExecutor(JOBS) as pool:
            core = pool.submit(run_deck, folders["core"], "core.sp", core_deck(settings, point))
            buffer = pool.submit(run_deck, folders["buffer"], "buffer.sp", buffer_deck(settings, point))
            core.result()
            buffer.result()
        model, checks = reduce_blocks(folders, mims, plain, settings["temp"])
        figures = dm.figures(model)
    except (BenchError, dm.ModelError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    results = {
        "s21_db": figures["s21_db"],
        "nf_db": figures["nf_db"],
        "transistor_s21_db": transistors["s21_db"],
        "transistor_nf_db": transistors["nf_db"],
        "s21_error_db": abs(figures["s21_db"] - transistors["s21_db"]),
        "nf_without_gate_resistance_db": figures["nf_without_gate_resistance_db"],
        "s11_db": figures["s11_db"],
        "transistor_s11_db": transistors["s11_db"],
        **summary(model),
    }
    shares = dm.analyse(model)["shares"]
    record = {
        "corner": settings["SIGNOFF_CORNER"],
        "header": settings["SIGNOFF_HEADER"],
        "figures": results,
        "noise_shares": shares,
        "checks": checks,
        "operating_point": point,
        "model": dm.to_dict(model),
    }
    (folder / PARAMETERS).write_text(json.dumps(record, indent=2) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
