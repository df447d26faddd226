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
BOARD = ROOT / "benches" / "board.spice"
PARAMETERS = "model_parameters.json"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TIMEOUT = 600
JOBS = 2

# Drawn gate resistance of M1 and M3 (design notes, Gate resistance of the input devices)
RG1 = 5.6
RG3 = 5.8

# Block ports by role; every other port but VSS is a bias port
GROUND_PORT = "vss"
SUPPLY_PORTS = {"vdd", "vddo", "vsso"}
# PDB comes from the start-up block's inverter, 1 to 2 kohm to VDD, so it is held by a source as the supplies are.
# Held open, it left the buffer's 21 kohm gate bias resistor unloaded and read S21 0.22 dB high at typical.
LOGIC_PORTS = {"pdb"}
SUPPLIES = {"vdd#branch": "vdd_current", "vddo#branch": "vddo_current"}
HOLD = 1e9

# Terminations of the block decks, ohm
CORE_TERMINATION = {"in": 10.0, "out": 100.0, "ldc": 10.0}
# Source terminations at IN for the core's noise, (ohm, henry)
CORE_NOISE_INPUTS = [(10.0, 0.0), (1000.0, 0.0), (10.0, 8e-9), (300.0, 16e-9), (50.0, 4e-9)]
NO_INDUCTANCE = 1e-15
BUFFER_TERMINATION = {"in": 10.0, "out": rf.Z0}
SUPPLY_TERMINATION = {"vdd": 10.0, "vddc": 10.0}

# Pads where the model's equations place them, (subcircuit, net, net), each exactly once
BOARD_PLACES = [("daubeta_pad", "rfin", "vss"), ("daubeta_pad", "ldc", "vss"), ("daubeta_pad", "rfout", "vsso")]
SHUNT = ("ldc_board", "gnd")

# Board nets at the package's ports as model nodes; the decoupled supplies are AC ground
BOARD_NODES = {
    "gnd": dm.GROUND, "vdd_board": dm.GROUND, "vddo_board": dm.GROUND, "rfin_board": dm.RFIN_BOARD, "ldc_board": dm.LDC_BOARD,
    "sma_out": dm.SMA_OUT, "vss": dm.VSS, "vsso": dm.VSSO, "rfin": dm.RFIN, "ldc": dm.LDC, "rfout": dm.RFOUT, "vdd": dm.VDD,
    "vddo": dm.VDDO,
}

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
    for path in (RF_DECK, TOP, BOARD):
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


def logical_lines(text):
    """Lines without comments, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Element lines of each subcircuit, continuation lines joined, as {name: (ports, [words])}."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            cells[current][1].append(words)
    return cells


def instance_nets(lines, cell, where):
    """Instance name and nets of the one instance of cell among element lines."""
    found = [words for words in lines if words[0].startswith("x") and [word for word in words if "=" not in word][-1] == cell]
    if len(found) != 1:
        raise BenchError(f"{where} holds {len(found)} instances of {cell}, not one")
    words = [word for word in found[0] if "=" not in word]
    return words[0], words[1:-1]


def top_lines(text):
    """Element lines of a deck outside its subcircuits and control section, lower case."""
    lines, depth, control = [], 0, False
    for line in logical_lines(text)[1:]:
        words = line.lower().split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif depth == 0 and not control:
            lines.append(words)
    return lines


def instance_line(text, cell):
    """The one line of a deck that instantiates cell at its top level, as written."""
    found = [line for line in text.splitlines() if line.strip().lower().startswith("x") and line.split("$")[0].split()[-1].lower() == cell]
    if len(found) != 1:
        raise BenchError(f"the deck holds {len(found)} lines that instantiate {cell}, not one")
    return found[0].strip()


def block_ports(cells, block, deck_text, top_text):
    """Each port of a block with the rf deck's net that it sits on, in the block's port order."""
    if block not in cells:
        raise BenchError(f"the netlist holds no subcircuit {block}")
    macro = subcircuits(top_text)
    if "daubeta" not in macro:
        raise BenchError(f"{TOP} holds no subcircuit daubeta")
    pins, body = macro["daubeta"]
    _, nets = instance_nets(body, block, TOP)
    dut, deck_nets = instance_nets(top_lines(deck_text), "daubeta", RF_DECK)
    ports = cells[block][0]
    if len(nets) != len(ports) or len(deck_nets) != len(pins):
        raise BenchError(f"the instances of {block} and daubeta do not match their port lists")
    pin_nets = dict(zip(pins, deck_nets))
    return {port: pin_nets.get(net, f"{dut}.{net}") for port, net in zip(ports, nets)}


def check_ports(ports, block, wanted):
    if missing := [port for port in wanted if port not in ports]:
        raise BenchError(f"{block} has no port {', '.join(missing)}")


def is_instance_of(words, cell):
    return words[0].startswith("x") and [word for word in words if "=" not in word][-1] == cell


def wire_ends(cell, element):
    """The two ports of the package that one wire element reaches through its series chain."""
    ports, body = cell
    links = [words for words in body if words[0][0] in "rlc" and len(words) > 3]
    ends = []
    for start in element[1:3]:
        node, previous = start, element
        while node not in ports:
            onward = [words for words in links if node in words[1:3] and words is not previous]
            if len(onward) != 1:
                raise BenchError(f"daubeta_package: the wire {element[0]} meets {len(onward) + 1} elements at {node}, not a series chain")
            previous = onward[0]
            node = previous[2] if previous[1] == node else previous[1]
        ends.append(node)
    return ends


def package_wires(text):
    """The package's wires as (board node, die node) of the model, and the package's ports in order with their nodes.

    Each wire is a series chain of elements from one inductor, wires between the same two nets are one branch, and
    each pin of the macro must be reached by exactly one branch.
    """
    cells = subcircuits(text)
    for cell in ("daubeta_board", "daubeta_package"):
        if cell not in cells:
            raise BenchError(f"{BOARD} holds no subcircuit {cell}")
    ports = cells["daubeta_package"][0]
    _, nets = instance_nets(cells["daubeta_board"][1], "daubeta_package", BOARD)
    if len(nets) != len(ports):
        raise BenchError(f"{BOARD}: the package's instance and its port list do not match")
    if unknown := sorted(set(nets) - set(BOARD_NODES)):
        raise BenchError(f"{BOARD}: the package reaches {', '.join(unknown)}, which the model does not place")
    node = {port: BOARD_NODES[net] for port, net in zip(ports, nets)}
    wires = set()
    for words in cells["daubeta_package"][1]:
        if words[0].startswith("l"):
            ends = sorted((node[end] for end in wire_ends(cells["daubeta_package"], words)), key=lambda name: name in dm.DIE_ENDS)
            if ends[0] not in dm.BOARD_ENDS or ends[1] not in dm.DIE_ENDS:
                raise BenchError(f"daubeta_package: the wire {words[0]} runs from {ends[0]} to {ends[1]}, not from the board to a pin")
            wires.add(tuple(ends))
    pins = [die for _, die in wires]
    if sorted(pins) != sorted(dm.DIE_ENDS):
        raise BenchError(f"daubeta_package bonds the pins {', '.join(sorted(pins))}, not each of {', '.join(sorted(dm.DIE_ENDS))} once")
    return sorted(wires, key=lambda wire: dm.DIE_ENDS.index(wire[1])), list(zip(ports, (node[port] for port in ports)))


def board_parts(text):
    """The package's wires and ports, and the load shunt's element line, after checking that the board places its
    pads and the shunt as the model does."""
    cells = subcircuits(text)
    if "daubeta_board" not in cells:
        raise BenchError(f"{BOARD} holds no subcircuit daubeta_board")
    body = cells["daubeta_board"][1]
    for part, first, second in BOARD_PLACES:
        found = sum(1 for words in body if is_instance_of(words, part) and sorted(words[1:3]) == sorted([first, second]))
        if found != 1:
            raise BenchError(f"{BOARD} no longer places one {part} between {first} and {second}")
    shunts = [words for words in body if words[0].startswith("r") and sorted(words[1:3]) == sorted(SHUNT)]
    if len(shunts) != 1:
        raise BenchError(f"{BOARD} places {len(shunts)} resistors from {SHUNT[0]} to {SHUNT[1]}, not the one load shunt")
    wires, ports = package_wires(text)
    return wires, ports, shunts[0]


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


def deck_nets(*blocks):
    return sorted({net for ports in blocks for net in ports.values() if net != "0"})


def rf_deck(settings, text, nets):
    """The macro's rf deck with the signoff netlist in place of the cell files, printing the operating point of nets."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise BenchError(f"{RF_DECK} has no title line")
    body = CELL_INCLUDE.sub("", "\n".join(lines[1:]))
    for path in ("ip/daubeta.spice", "benches/board.spice"):
        pattern = re.compile(rf"(?im)^\s*\.include\s+{re.escape(path)}\s*$")
        if not pattern.search(body):
            raise BenchError(f"{RF_DECK} no longer includes {path}")
        body = pattern.sub("", body)
    vectors = [f"v({net})" for net in nets] + list(SUPPLIES)
    operating = "\n".join(f"print {vector}" for vector in vectors)
    control = list(re.finditer(r"(?im)^\s*op\s*$", body))
    if len(control) != 1:
        raise BenchError(f"{RF_DECK} should hold exactly one op line, it holds {len(control)}")
    start, end = control[0].span()
    body = body[:start] + f"save {' '.join(vectors)}\n" + body[start:end] + "\n" + operating + body[end:]
    return f"{lines[0]}, run by the model bench\n" + includes(settings, TOP, BOARD) + body + "\n"


def operating_point(log, nets, ground):
    """DC voltage of each net against the macro's VSS net, and the supply currents."""
    values = {}
    for line in log.splitlines():
        if match := OP_VALUE.match(line):
            values[match.group(1).lower()] = float(match.group(2))
    wanted = [f"v({net})" for net in nets] + list(SUPPLIES)
    if missing := [name for name in wanted if name not in values]:
        raise BenchError(f"the rf run printed no value for {', '.join(sorted(missing))}")
    point = {net: values[f"v({net})"] - values[f"v({ground})"] for net in nets}
    for vector, name in SUPPLIES.items():
        point[name] = -values[vector]
    return point


def holding_sources(ports, point, driven):
    """DC sources that hold every port that is not driven at its operating voltage.

    Bias ports are held through a noiseless 1 Gohm, so they are open at AC as in the macro, where the other
    blocks load them only lightly. Shorting them at AC lifted S21 by 0.26 dB at typical on the earlier board,
    mostly at NC and BN, since their own bypass capacitors leave them well short of an AC ground.
    """
    lines = []
    for port, net in ports.items():
        if port == GROUND_PORT or port in driven:
            continue
        if port in SUPPLY_PORTS | LOGIC_PORTS:
            lines.append(f"vhold_{port} {port} 0 dc {point[net]!r}")
        else:
            lines.append(f"vhold_{port} {port}_hold 0 dc {point[net]!r}\nrhold_{port} {port}_hold {port} {HOLD!r} noisy=0")
    return "\n".join(lines)


def holds(ports, driven, resistance):
    """Alter every bias port's holding resistor."""
    return "\n".join(f"alter rhold_{port} = {resistance!r}" for port in ports
                     if port != GROUND_PORT and port not in SUPPLY_PORTS | LOGIC_PORTS and port not in driven)


def terminations(ports, point, values, inductive=()):
    """A source and a noiseless resistor at each port, with a series inductor where the noise runs need one."""
    lines = []
    for port, resistance in values.items():
        dc = point[ports[port]]
        lines.append(f"v{port}_drive {port}_emf 0 dc {dc!r} ac 0")
        if port in inductive:
            lines.append(f"r{port}_term {port}_emf {port}_series {resistance!r} noisy=0")
            lines.append(f"l{port}_term {port}_series {port} {NO_INDUCTANCE!r}")
        else:
            lines.append(f"r{port}_term {port}_emf {port} {resistance!r} noisy=0")
    return "\n".join(lines)


def instance(name, ports, cell):
    nodes = ["0" if port == GROUND_PORT else port for port in ports]
    return f"{name} {' '.join(nodes)} {cell}"


def driven_ports(termination, ports):
    """The terminated ports, then the other supply ports, which are driven through their holding sources."""
    return list(termination) + [f"vhold_{port}" for port in ports if port in SUPPLY_PORTS and port not in termination]


def port_vectors(driven):
    voltages = [f"v({port.removeprefix('vhold_')})" for port in driven]
    currents = [f"i({port})" if port.startswith("vhold_") else f"i(v{port}_drive)" for port in driven]
    return voltages, currents


def ac_runs(ports, file_prefix, vectors, sweep=SWEEP):
    """One AC run per driven port, each writing the port voltages and source currents."""
    lines = []
    for port in ports:
        source = port if port.startswith("vhold") else f"v{port}_drive"
        lines += [f"alter {source} ac = 1", f"ac {sweep}", f"wrdata {file_prefix}_{port}.txt {vectors}", f"alter {source} ac = 0"]
    return "\n".join(lines)


NOISE_SAVE = "onoise_spectrum inoise_spectrum onoise_total inoise_total"


def core_deck(settings, ports, point):
    check_ports(ports, "daubeta_core", [*CORE_TERMINATION, "vdd", "nb", GROUND_PORT])
    driven = driven_ports(CORE_TERMINATION, ports)
    vectors = " ".join(sum(port_vectors(driven), []))
    low = "v(nb) v(out) i(vhold_nb) i(vout_drive)"
    noise = []
    for number, (resistance, inductance) in enumerate(CORE_NOISE_INPUTS):
        noise += [f"alter rin_term = {resistance!r}", f"alter lin_term = {max(inductance, NO_INDUCTANCE)!r}",
                  "alter vin_drive ac = 1", f"noise v(out) vin_drive {SWEEP}",
                  "setplot previous", f"wrdata core_noise_{number}.txt onoise_spectrum", "alter vin_drive ac = 0"]
    return f"""daubeta core alone at its ports
{includes(settings)}.option num_threads=1

* Ports held at the macro's operating point
{holding_sources(ports, point, CORE_TERMINATION)}

* IN, OUT and LDC through noiseless terminations
{terminations(ports, point, CORE_TERMINATION, inductive=("in",))}

{instance("xcore", ports, "daubeta_core")}

.control
set wr_singlescale
set wr_vecnames
unset sqrnoise
save {vectors} v(nb) i(vhold_nb) {NOISE_SAVE}
op

* Admittances at 2.4 GHz, VDD driven through its holding source
{ac_runs(driven, "core", vectors)}

* NB and OUT at low frequency for gm1, every bias port shorted so that FBP and PG cannot close the loop
{holds(ports, CORE_TERMINATION, 1e-3)}
{ac_runs(["vhold_nb", "out"], "core_low", low, LOW_SWEEP)}
{holds(ports, CORE_TERMINATION, HOLD)}

* Noise at OUT over the terminations at IN
{chr(10).join(noise)}
.endc

.end
"""


def buffer_deck(settings, ports, point):
    check_ports(ports, "daubeta_buffer", [*BUFFER_TERMINATION, "vdd", "vddo", "vsso", GROUND_PORT])
    driven = driven_ports(BUFFER_TERMINATION, ports)
    vectors = " ".join(sum(port_vectors(driven), []))
    return f"""daubeta buffer alone at its ports
{includes(settings)}.option num_threads=1

* Ports held at the macro's operating point
{holding_sources(ports, point, BUFFER_TERMINATION)}

* IN and OUT through noiseless terminations, OUT into the port's 50 ohm
{terminations(ports, point, BUFFER_TERMINATION)}

{instance("xbuffer", ports, "daubeta_buffer")}

.control
set wr_singlescale
set wr_vecnames
unset sqrnoise
save {vectors} {NOISE_SAVE}
op

* Admittances at 2.4 GHz, VDD, VDDO and VSSO driven through their holding sources
{ac_runs(driven, "buffer", vectors)}

* Noise at OUT with IN at AC ground
alter vin_drive ac = 1
noise v(out) vin_drive {SWEEP}
setplot previous
wrdata buffer_noise.txt onoise_spectrum
.endc

.end
"""


def supply_deck(settings, ports, point):
    check_ports(ports, "daubeta_supply", [*SUPPLY_TERMINATION, GROUND_PORT])
    driven = driven_ports(SUPPLY_TERMINATION, ports)
    vectors = " ".join(sum(port_vectors(driven), []))
    return f"""daubeta supply leaf alone at its ports
{includes(settings)}.option num_threads=1

* VDD and VDDC through noiseless terminations at the macro's operating point
{terminations(ports, point, SUPPLY_TERMINATION)}

{instance("xsupply", ports, "daubeta_supply")}

.control
set wr_singlescale
set wr_vecnames
save {vectors}
op

* Admittances at 2.4 GHz
{ac_runs(driven, "supply", vectors)}
.endc

.end
"""


BOARD_PARTS = ["pad", "lg", "ld"]


def package_current(node):
    return f"i(vwire_{node})"


def package_matrix(folder, wires):
    """Admittance matrix of the package's wires, in the order of wires."""
    pins = [die for _, die in wires]
    return admittance_matrix(folder, "package", [f"wire_{node}" for node in pins], [f"v(wire_{node})" for node in pins],
                             [package_current(node) for node in pins])


def passives_deck(settings, mims, package_ports, shunt):
    units = []
    for group, sizes in mims.items():
        for number, (width, length) in enumerate(sizes):
            name = f"{group}_{number}"
            units.append(f"v{name} {name} 0 dc 0 ac 1\nx{name} {name} 0 {MIM} w={width!r} l={length!r}")
    parts = "\n".join(f"v{part} {part} 0 dc 0 ac 1\nx{part} {part} 0 daubeta_{part}" for part in BOARD_PARTS)
    pins = [node for _, node in package_ports if node in dm.DIE_ENDS]
    package = " ".join(f"wire_{node}" if node in dm.DIE_ENDS else "0" for _, node in package_ports)
    sources = "\n".join(f"vwire_{node} wire_{node} 0 dc 0 ac 0" for node in pins)
    currents = [f"i(v{part})" for part in BOARD_PARTS] + ["i(vshunt)"]
    currents += [f"i(v{group}_{number})" for group, sizes in mims.items() for number in range(len(sizes))]
    vectors = " ".join([f"v(wire_{node})" for node in pins] + [package_current(node) for node in pins])
    runs = []
    for node in pins:
        runs += [f"alter vwire_{node} ac = 1", f"ac {SWEEP}", f"wrdata package_wire_{node}.txt {vectors}", f"alter vwire_{node} ac = 0"]
    return f"""daubeta board parts and MIM units alone
{includes(settings, BOARD)}.option num_threads=1

* Pad, Lg and Ld of the board, each driven with its far end grounded
{parts}

* Load shunt, its line as the board writes it
vshunt shunt 0 dc 0 ac 1
{" ".join(["rshunt_part", "shunt", "0", *shunt[3:]])}

* MIM units of the cells at the corner
{chr(10).join(units)}

* Package, each pin driven in turn with every board end grounded
{sources}
xpackage {package} daubeta_package

.control
set wr_singlescale
set wr_vecnames
ac {SWEEP}
wrdata passives.txt {" ".join(currents)}
{chr(10).join(runs)}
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


def block_matrix(folder, prefix, termination, ports):
    driven = driven_ports(termination, ports)
    return admittance_matrix(folder, prefix, driven, *port_vectors(driven))


def noise_density(path):
    (value,) = at_hertz(path, ["onoise_spectrum"])
    if not value > 0:
        raise BenchError(f"{path}: the noise at 2.4 GHz is not positive")
    return value**2


def mim_capacitance(currents, w):
    return sum((-current).imag / w for current in currents)


def reduce_blocks(folders, mims, plain, temp, wires, ports):
    w = dm.omega()
    core_ports, buffer_ports = ports["core"], ports["buffer"]

    # Board parts, the load shunt and the MIM units
    names = [f"i(v{part})" for part in [*BOARD_PARTS, "shunt"]]
    names += [f"i(v{group}_{number})" for group, sizes in mims.items() for number in range(len(sizes))]
    values = dict(zip(names, at_hertz(folders["passives"] / "passives.txt", names)))
    pad = -values["i(vpad)"]
    zlg, zld, zshunt = (1 / -values[f"i(v{part})"] for part in ("lg", "ld", "shunt"))
    capacitance = {group: mim_capacitance([values[f"i(v{group}_{number})"] for number in range(len(sizes))], w) + plain[group]
                   for group, sizes in mims.items()}
    board = dm.Board(lg=zlg.imag / w, rlg=zlg.real, ld=zld.imag / w, rld=zld.real, rshunt=zshunt.real, cpad=pad.imag / w)

    # Package as one coupled set
    package = dm.package_from_ports(wires, package_matrix(folders["passives"], wires), w)

    # Supply leaf
    y_supply = block_matrix(folders["supply"], "supply", SUPPLY_TERMINATION, ports["supply"])
    supply = dm.supply_from_ports(y_supply, w)
    if not supply.gfeed > 0 or not supply.cbank > 0:
        raise BenchError(f"the supply leaf shows a feed of {supply.gfeed:g} S and a bank of {supply.cbank:g} F")

    # Core: admittances with VDD, gm1 at low frequency, then its noise
    y = block_matrix(folders["core"], "core", CORE_TERMINATION, core_ports)
    if y.shape != (4, 4):
        raise BenchError(f"the core gave a {y.shape} admittance matrix, not one over IN, OUT, LDC and VDD")
    core = dm.core_from_ports(y[:3, :3], capacitance["cin"], 0.0, w)
    if not core.gf > 0:
        raise BenchError(f"the core shows no feedback conductance ({core.gf:g} S)")
    couplings = {"core": dm.couplings_from_ports(y, "core", w)}
    low = admittance_matrix(folders["core"], "core_low", ["vhold_nb", "out"], ["v(nb)", "v(out)"], ["i(vhold_nb)", "i(vout_drive)"], LOW_HERTZ)
    core.gm1 = dm.gm1_from_low_frequency(low, 1 / core.gf)
    cases = [{"in": dm.inductor(inductance, resistance, w), "out": CORE_TERMINATION["out"], "ldc": CORE_TERMINATION["ldc"]}
             for resistance, inductance in CORE_NOISE_INPUTS]
    densities = [noise_density(folders["core"] / f"core_noise_{number}.txt") for number in range(len(CORE_NOISE_INPUTS))]
    noise, misfit = dm.core_noise(core, couplings, cases, densities, temp, w)
    say(f"core noise fitted on {len(cases)} terminations within {misfit:.1e} of each density")
    for name, value in noise.items():
        setattr(core, name, value)

    # Buffer, its noise as a current at OUT
    y_buffer = block_matrix(folders["buffer"], "buffer", BUFFER_TERMINATION, buffer_ports)
    if y_buffer.shape != (5, 5):
        raise BenchError(f"the buffer gave a {y_buffer.shape} admittance matrix, not one over IN, OUT, VDD, VDDO and VSSO")
    signal = y_buffer[:2, :2]
    noise_current = dm.output_noise_current(noise_density(folders["buffer"] / "buffer_noise.txt"), signal,
                                            BUFFER_TERMINATION["in"], BUFFER_TERMINATION["out"])
    buffer = dm.buffer_from_ports(signal, capacitance["couple"], capacitance["block"], noise_current, w)
    couplings["buffer"] = dm.couplings_from_ports(y_buffer, "buffer", w)
    model = dm.Daubeta(temp=temp, rg1=RG1, rg3=RG3, board=board, package=package, supply=supply, core=core, buffer=buffer,
                       couplings=couplings)

    # The named Cd branch and the supply's feed are reciprocal, so record how far the blocks are not
    checks = {"core_noise_misfit": misfit, "core_in_to_ldc_ratio": float(abs(y[0, 2]) / abs(y[0, 0])),
              "core_cd_asymmetry": float(abs(y[2, 1] - y[1, 2]) / abs(y[1, 2])),
              "supply_feed_asymmetry": float(abs(y_supply[0, 1] - y_supply[1, 0]) / abs(y_supply[0, 1]))}
    return model, checks


def wire_inductance(model, board, die):
    name = dm.wire_name(board, die)
    return model.package[f"{name}/{name}"]["l"]


def summary(model, figures):
    """Main parameters with their units in their names."""
    core, buffer, board, supply = model.core, model.buffer, model.board, model.supply
    return {
        "gm_ms": core.gm * 1e3,
        "gm1_ms": core.gm1 * 1e3,
        "rf_ohm": 1 / core.gf,
        "cg1_ff": core.cg1 * 1e15,
        "cout_ff": core.cout * 1e15,
        "rout_ohm": 1 / core.gout if core.gout > 0 else math.inf,
        "cd_ff": core.cd * 1e15,
        "lg_nh": board.lg * 1e9,
        "ld_nh": board.ld * 1e9,
        "rshunt_ohm": board.rshunt,
        "rfin_bond_nh": wire_inductance(model, dm.RFIN_BOARD, dm.RFIN) * 1e9,
        "ground_nh": wire_inductance(model, dm.GROUND, dm.VSS) * 1e9,
        "output_ground_nh": wire_inductance(model, dm.GROUND, dm.VSSO) * 1e9,
        "supply_feed_ohm": 1 / supply.gfeed,
        "supply_bank_pf": supply.cbank * 1e12,
        "buffer_gm_ms": buffer.gm * 1e3,
        "buffer_gmb_ms": buffer.gmb * 1e3,
        "buffer_gain_db": figures["buffer_gain_db"],
    }


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        cells = subcircuits(Path(settings["SIGNOFF_NETLIST"]).read_text(errors="replace"))
        deck_text, top_text = RF_DECK.read_text(), TOP.read_text()
        ports = {block: block_ports(cells, f"daubeta_{block}", deck_text, top_text) for block in ("core", "buffer", "supply")}
        core_ports, buffer_ports = ports["core"], ports["buffer"]
        if len({block[GROUND_PORT] for block in ports.values()}) != 1:
            raise BenchError("the core, the buffer and the supply leaf sit on different VSS nets")
        wires, package_ports, shunt = board_parts(BOARD.read_text())
        mims, plain = {}, {}
        for group, cell, port in (("cin", "daubeta_core", "in"), ("couple", "daubeta_buffer", "in"), ("block", "daubeta_buffer", "out")):
            mims[group], plain[group] = capacitors_at(cells, cell, port)
        folders = {name: folder / name for name in ("rf", "passives", "core", "buffer", "supply")}
        nets = deck_nets(*ports.values())

        # Macro and the board's parts
        say(f"{settings['SIGNOFF_CORNER']}: macro rf deck and the board's parts")
        with ThreadPoolExecutor(JOBS) as pool:
            macro = pool.submit(run_deck, folders["rf"], "rf.sp", rf_deck(settings, deck_text, nets))
            passives = pool.submit(run_deck, folders["passives"], "passives.sp", passives_deck(settings, mims, package_ports, shunt))
            log = macro.result()
            passives.result()
        point = operating_point(log, nets, core_ports[GROUND_PORT])
        try:
            transistors = rf.reduce(folders["rf"])
        except (ReductionError, OSError) as error:
            raise BenchError(f"rf reduction: {error}") from None

        # Blocks at the macro's operating point
        say(f"{settings['SIGNOFF_CORNER']}: core, buffer and supply leaf alone")
        with ThreadPoolExecutor(JOBS) as pool:
            runs = [pool.submit(run_deck, folders["core"], "core.sp", core_deck(settings, core_ports, point)),
                    pool.submit(run_deck, folders["buffer"], "buffer.sp", buffer_deck(settings, buffer_ports, point)),
                    pool.submit(run_deck, folders["supply"], "supply.sp", supply_deck(settings, ports["supply"], point))]
            for run in runs:
                run.result()
        model, checks = reduce_blocks(folders, mims, plain, settings["temp"], wires, ports)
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
        **summary(model, figures),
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
