"""Small-signal model of daubeta at 2.4 GHz."""

import cmath
import json
import math
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 290.0
Z0 = 50.0
HERTZ = 2.4e9

# Nodes of the board and the macro
GROUND = "gnd"
SMA_IN = "sma_in"
RFIN_BOARD = "rfin_board"
RFIN = "rfin"
G1 = "g1"
OUT = "out"
LDC = "ldc"
LDC_BOARD = "ldc_board"
GATE = "gate"
FOLLOWER = "follower"
RFOUT = "rfout"
SMA_OUT = "sma_out"
VDD = "vdd"
VDDC = "vddc"
VDDO = "vddo"
VSS = "vss"
VSSO = "vsso"

# Block ports on the macro's nodes, VSS being each block's reference
PORT_NODES = {
    "core": {"in": RFIN, "out": OUT, "ldc": LDC, "vdd": VDDC},
    "buffer": {"in": OUT, "out": RFOUT, "vdd": VDDC, "vddo": VDDO, "vsso": VSSO},
}
SUPPLY_PORTS = ("vdd", "vddo", "vsso")

# Ends of the package's bond wires: the board side, and the pins of the macro
BOARD_ENDS = (GROUND, RFIN_BOARD, LDC_BOARD, SMA_OUT)
DIE_ENDS = (VSS, VSSO, RFIN, LDC, RFOUT, VDD, VDDO)

# Port pairs that the named parameters leave out, besides those of a supply port
UNNAMED_PAIRS = {"core": [("in", "ldc"), ("ldc", "in")], "buffer": []}


class ModelError(Exception):
    pass


def omega(hertz=HERTZ):
    return 2 * math.pi * hertz


@dataclass
class Board:
    lg: float
    rlg: float
    ld: float
    rld: float
    rshunt: float
    cpad: float


@dataclass
class Supply:
    gfeed: float
    cfeed: float
    gbank: float
    cbank: float
    gpin: float
    cpin: float


@dataclass
class Core:
    cin: float
    gg1: float
    cg1: float
    gf: float
    cf: float
    gm: float
    gm_delay: float
    gm1: float
    gout: float
    cout: float
    gcd: float
    cd: float
    gldc: float
    cldc: float
    noise_g1: float
    noise_out: float
    noise_cross_real: float
    noise_cross_imag: float


@dataclass
class Buffer:
    ccouple: float
    ggate: float
    cgate: float
    ggs: float
    cgs: float
    gm: float
    gm_delay: float
    gmb: float
    csource: float
    cblock: float
    noise_out: float


@dataclass
class Daubeta:
    temp: float
    rg1: float
    rg3: float
    board: Board
    package: dict
    supply: Supply
    core: Core
    buffer: Buffer
    couplings: dict


# Passive elements

def capacitor(capacitance, w):
    """Admittance of a capacitor."""
    return 1j * w * capacitance


def dc_block(capacitance, w):
    """Impedance of a series capacitor, zero for an infinite one."""
    return 0.0 if capacitance == math.inf else 1 / capacitor(capacitance, w)


def inductor(inductance, loss, w):
    """Impedance of an inductor or bond wire with its series loss."""
    return loss + 1j * w * inductance


def quality(inductance, loss, w):
    return w * inductance / loss if loss else math.inf


def thermal(temp):
    """4kT at a temperature in C."""
    return 4 * BOLTZMANN * (temp + KELVIN)


def transconductance(gm, delay, w):
    """A transconductance with a small lag, |gm| exp(-j w delay)."""
    return gm * cmath.exp(-1j * w * delay)


# Nodal analysis at one frequency

class Network:
    """Nodal admittance matrix with GND as the reference.

    A zero impedance merges its two nodes, so that ideal wiring needs no huge conductance.
    """

    def __init__(self):
        self.merged = {}
        self.entries = []

    def node(self, name):
        while name in self.merged:
            name = self.merged[name]
        return name

    def short(self, first, second):
        first, second = self.node(first), self.node(second)
        if first == second:
            return
        if second == GROUND:
            first, second = second, first
        self.merged[second] = first

    def entry(self, row, column, value):
        self.entries.append((row, column, value))

    def admittance(self, first, second, value):
        self.entry(first, first, value)
        self.entry(second, second, value)
        self.entry(first, second, -value)
        self.entry(second, first, -value)

    def impedance(self, first, second, value):
        if value == 0:
            self.short(first, second)
        else:
            self.admittance(first, second, 1 / value)

    def transconductance(self, source, sink, plus, minus, value):
        """A current value (v(plus) - v(minus)) out of node source and into node sink."""
        self.entry(source, plus, value)
        self.entry(source, minus, -value)
        self.entry(sink, plus, -value)
        self.entry(sink, minus, value)

    def matrix(self):
        names = sorted({self.node(name) for row, column, _ in self.entries for name in (row, column)} - {GROUND})
        index = {name: number for number, name in enumerate(names)}
        matrix = np.zeros((len(names), len(names)), complex)
        for row, column, value in self.entries:
            row, column = self.node(row), self.node(column)
            if GROUND not in (row, column):
                matrix[index[row], index[column]] += value
        return index, matrix

    def solve(self):
        index, matrix = self.matrix()
        try:
            return Solution(self, index, np.linalg.inv(matrix))
        except np.linalg.LinAlgError:
            raise ModelError("the network is singular; a node has no path to ground") from None

    def port_matrix(self, nodes):
        """Admittance matrix at the given nodes against GND, every other node left open."""
        index, matrix = self.matrix()
        ports = [index[self.node(name)] for name in nodes]
        inner = [number for number in range(len(index)) if number not in ports]
        reduced = matrix[np.ix_(ports, ports)]
        if inner:
            reduced = reduced - matrix[np.ix_(ports, inner)] @ np.linalg.solve(matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, ports)])
        return reduced


class Solution:
    def __init__(self, network, index, impedance):
        self.network, self.index, self.impedance = network, index, impedance

    def voltage(self, node, into):
        """Voltage at node per ampere into node into, returning through GND."""
        node, into = self.network.node(node), self.network.node(into)
        if GROUND in (node, into):
            return 0.0
        return self.impedance[self.index[node], self.index[into]]

    def transfer(self, node, into, out_of=GROUND):
        """Voltage at node per ampere into node into and out of node out_of."""
        return self.voltage(node, into) - self.voltage(node, out_of)


# Blocks

def core_admittances(core, w):
    """Shunt at G1, feedback, Gm and shunt at OUT."""
    yg = core.gg1 + capacitor(core.cg1, w)
    yf = core.gf + capacitor(core.cf, w)
    return yg, yf, transconductance(core.gm, core.gm_delay, w), core.gout + capacitor(core.cout, w)


def add_core(network, core, w):
    """Shunt-feedback core on RFIN, OUT and LDC against VSS.

    It follows the small-signal model of A 300-uW 2.4-GHz PVT-Insensitive Subthreshold Reference-Based LNA,
    Section III-A, Fig. 4(b), with Cin ahead of G1 and Cd to LDC.
    """
    yg, yf, gm, yo = core_admittances(core, w)
    network.impedance(RFIN, G1, dc_block(core.cin, w))
    network.admittance(G1, VSS, yg)
    network.admittance(G1, OUT, yf)
    network.transconductance(OUT, VSS, G1, VSS, gm)
    network.admittance(OUT, VSS, yo)
    network.admittance(OUT, LDC, core.gcd + capacitor(core.cd, w))
    network.admittance(LDC, VSS, core.gldc + capacitor(core.cldc, w))


def add_buffer(network, buffer, w):
    """Source follower from OUT through the coupling capacitor, into RFOUT through the DC block."""
    network.impedance(OUT, GATE, dc_block(buffer.ccouple, w))
    network.admittance(GATE, VSS, buffer.ggate + capacitor(buffer.cgate, w))
    network.admittance(GATE, FOLLOWER, buffer.ggs + capacitor(buffer.cgs, w))
    network.transconductance(VSS, FOLLOWER, GATE, FOLLOWER, transconductance(buffer.gm, buffer.gm_delay, w))
    network.admittance(FOLLOWER, VSS, buffer.gmb + capacitor(buffer.csource, w))
    network.impedance(FOLLOWER, RFOUT, dc_block(buffer.cblock, w))


def coupling_key(row, column):
    return f"{row}/{column}"


def add_couplings(network, couplings, block, w):
    """Port admittances that the named parameters leave out, on the block's nodes against VSS."""
    nodes = PORT_NODES[block]
    for key, value in couplings.get(block, {}).items():
        row, column = (nodes[port] for port in key.split("/"))
        admittance = value["g"] + capacitor(value["c"], w)
        network.entry(row, column, admittance)
        network.entry(row, VSS, -admittance)
        network.entry(VSS, column, -admittance)
        network.entry(VSS, VSS, admittance)


def add_supply(network, supply, w):
    """The on-chip supply leaf: the feed from VDD to VDDC and the bank from VDDC to VSS.

    Returns its noise ports as (out of, into) pairs and its admittance matrix there. Without the leaf VDDC is VDD.
    """
    if supply is None:
        network.short(VDDC, VDD)
        return [], np.zeros((0, 0), complex)
    feed = supply.gfeed + capacitor(supply.cfeed, w)
    bank = supply.gbank + capacitor(supply.cbank, w)
    pin = supply.gpin + capacitor(supply.cpin, w)
    network.admittance(VDD, VDDC, feed)
    network.admittance(VDDC, VSS, bank)
    network.admittance(VDD, VSS, pin)
    return [(VSS, VDD), (VSS, VDDC)], np.array([[feed + pin, -feed], [-feed, feed + bank]], complex)


# Package of coupled bond wires

def wire_name(board, die):
    return f"{board}-{die}"


def wire_ends(name):
    ends = tuple(name.split("-"))
    if len(ends) != 2 or ends[0] not in BOARD_ENDS or ends[1] not in DIE_ENDS:
        raise ModelError(f"{name!r} is no bond wire from a board node to a pin")
    return ends


def package_matrix(package, w):
    """Wires as (board, die) and their impedance matrix R + jwL, every pair not given being uncoupled."""
    names = sorted({name for key in package for name in key.split("/")})
    index = {name: number for number, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)), complex)
    for key, value in package.items():
        first, second = key.split("/")
        matrix[index[first], index[second]] = value["r"] + 1j * w * value["l"]
    return [wire_ends(name) for name in names], matrix


def add_package(network, package, w):
    """Bond wires as one coupled set, Y = (R + jwL)^-1 stamped between the board and die end of each wire.

    A wire without impedance joins its ends. Returns the other wires as (board, die) pairs and their Y, whose
    real part sets their correlated thermal noise.
    """
    wires, matrix = package_matrix(package, w)
    ideal = [number for number in range(len(wires)) if matrix[number, number] == 0]
    for number in ideal:
        if np.any(matrix[number, :] != 0) or np.any(matrix[:, number] != 0):
            raise ModelError(f"the bond wire {wire_name(*wires[number])} has no impedance of its own but couples to others")
        network.short(*wires[number])
    kept = [number for number in range(len(wires)) if number not in ideal]
    if not kept:
        return [], np.zeros((0, 0), complex)
    try:
        admittance = np.linalg.inv(matrix[np.ix_(kept, kept)])
    except np.linalg.LinAlgError:
        raise ModelError("the package's inductance matrix is singular") from None
    pairs = [wires[number] for number in kept]
    for row, (board, die) in enumerate(pairs):
        for column, (plus, minus) in enumerate(pairs):
            network.transconductance(board, die, plus, minus, admittance[row, column])
    return pairs, admittance


def passive_noise(solution, output, pairs, admittance, kt):
    """Output noise of a passive multiport at uniform temperature, whose noise currents correlate as 4kT Re(Y)."""
    if not pairs:
        return 0.0
    gains = np.array([solution.transfer(output, into, out_of) for out_of, into in pairs])
    return float((gains @ (kt * admittance.real) @ np.conj(gains)).real)


# Whole macro on the board

def build(model, w, rs=Z0):
    """Network of the source, board and macro, the output node, Lg and Ld as (name, node, node, impedance, loss),
    and the passive multiports as {name: (pairs, admittance)}.

    Ld and the load shunt return to the board's ground, and the board supply behind the VDD and VDDO wires is held
    at AC ground by its decoupling.
    """
    board = model.board
    if not board.rshunt > 0:
        raise ModelError(f"the board's load shunt is {board.rshunt:g} ohm")
    network = Network()
    pad = capacitor(board.cpad, w)
    losses = []

    def series(name, first, second, impedance, loss):
        network.impedance(first, second, impedance)
        losses.append((name, first, second, impedance, loss))

    # Source, Lg and the RFIN pad
    network.admittance(SMA_IN, GROUND, 1 / rs)
    series("lg", SMA_IN, RFIN_BOARD, inductor(board.lg, board.rlg, w), board.rlg)
    network.admittance(RFIN, VSS, pad)

    # Core, then the LDC pad, and Ld and the shunt on the board
    add_core(network, model.core, w)
    add_couplings(network, model.couplings, "core", w)
    network.admittance(LDC, VSS, pad)
    series("ld", LDC_BOARD, GROUND, inductor(board.ld, board.rld, w), board.rld)
    network.admittance(LDC_BOARD, GROUND, 1 / board.rshunt)
    passives = {"rshunt": ([(GROUND, LDC_BOARD)], np.array([[1 / board.rshunt]], complex))}

    # Buffer, the RFOUT pad on VSSO, and the load
    output = OUT
    if model.buffer is not None:
        add_buffer(network, model.buffer, w)
        add_couplings(network, model.couplings, "buffer", w)
        output = SMA_OUT
    network.admittance(RFOUT, VSSO, pad)
    network.admittance(SMA_OUT, GROUND, 1 / rs)

    # Supply leaf and the package
    passives["supply"] = add_supply(network, model.supply, w)
    passives["bonds"] = add_package(network, model.package, w)
    return network, output, losses, passives


def analyse(model, w=omega(), rs=Z0):
    """S21, S11 and the noise factor with each source's share of F - 1.

    The noise sources are the series loss of Lg and Ld, the load shunt, the supply leaf, the bond wires, Rf, the
    conductance at LDC, the correlated pair of noise currents at G1 and OUT that stands for the devices and bias
    resistors of the core, the gate resistances, and the buffer's own noise current at RFOUT (A 300-uW 2.4-GHz
    PVT-Insensitive Subthreshold Reference-Based LNA, Section III-A, Eq. 6).
    """
    core, buffer = model.core, model.buffer
    network, output, losses, passives = build(model, w, rs)
    solution = network.solve()

    # Signal from the source EMF, injected as a Norton current
    s21 = 2 * solution.transfer(output, SMA_IN) / rs
    s11 = 2 * solution.transfer(SMA_IN, SMA_IN) / rs - 1

    # Output noise densities, V^2/Hz
    kt = thermal(model.temp)
    from_g1 = solution.transfer(output, G1, VSS)
    from_out = solution.transfer(output, OUT, VSS)
    gm3 = abs(transconductance(core.gm, core.gm_delay, w) - core.gm1)
    noise = {"lg": 0.0, "ld": 0.0}
    for name, first, second, impedance, loss in losses:
        if loss:
            noise[name] += kt * loss * abs(solution.transfer(output, first, second) / impedance) ** 2
    for name, (pairs, admittance) in passives.items():
        noise[name] = passive_noise(solution, output, pairs, admittance, kt)
    noise.update({
        "rf": kt * core.gf * abs(solution.transfer(output, G1, OUT)) ** 2,
        "ldc": kt * core.gldc * abs(solution.transfer(output, LDC, VSS)) ** 2,
        "g1": core.noise_g1 * abs(from_g1) ** 2,
        "out": core.noise_out * abs(from_out) ** 2,
        "correlation": 2 * (from_g1 * np.conj(from_out) * complex(core.noise_cross_real, core.noise_cross_imag)).real,
        "rg1": kt * model.rg1 * core.gm1**2 * abs(from_out) ** 2,
        "rg3": kt * model.rg3 * gm3**2 * abs(from_out) ** 2,
        "buffer": buffer.noise_out * abs(solution.transfer(output, RFOUT, VSS)) ** 2 if buffer else 0.0,
    })
    source = 4 * BOLTZMANN * T0 / rs * abs(solution.transfer(output, SMA_IN)) ** 2
    shares = {name: value / source for name, value in noise.items()}
    buffer_gain = solution.transfer(output, SMA_IN) / solution.transfer(OUT, SMA_IN)
    return {"s21": s21, "s11": s11, "noise_factor": 1 + sum(shares.values()), "shares": shares, "buffer_gain": buffer_gain}


def db(value):
    return 20 * math.log10(abs(value))


def figures(model, w=omega()):
    result = analyse(model, w)
    gateless = analyse(replace_gates(model, 0.0, 0.0), w)
    return {
        "s21_db": db(result["s21"]),
        "s11_db": db(result["s11"]),
        "nf_db": 10 * math.log10(result["noise_factor"]),
        "nf_without_gate_resistance_db": 10 * math.log10(gateless["noise_factor"]),
        "buffer_gain_db": db(result["buffer_gain"]),
    }


def replace_gates(model, rg1, rg3):
    return replace(model, rg1=rg1, rg3=rg3)


# Parameters from the blocks' port admittances at one frequency

def series_abcd(impedance):
    return np.array([[1, impedance], [0, 1]], complex)


def abcd_from_y(y):
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    return np.array([[-y22 / y21, -1 / y21], [-(y11 * y22 - y12 * y21) / y21, -y11 / y21]], complex)


def y_from_abcd(abcd):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return np.array([[d / b, -(a * d - b * c) / b], [-1 / b, a / b]], complex)


def strip_series(y, first, second):
    """Two-port inside series impedances at its ports."""
    abcd = np.linalg.inv(series_abcd(first)) @ abcd_from_y(y) @ np.linalg.inv(series_abcd(second))
    return y_from_abcd(abcd)


def delay_of(value, w):
    """Delay that turns |value| into value, for a transconductance with a small lag."""
    return -cmath.phase(value) / w


def core_from_ports(y, cin, gm1, w=omega()):
    """Core parameters from its admittance matrix at IN, OUT and LDC, Cin from the netlist.

    The Cd branch is taken from the OUT row, so it is reciprocal, and the coupling between IN and LDC is left
    to the couplings.
    """
    ydc = -y[1, 2]
    two_port = y[:2, :2].copy()
    two_port[1, 1] -= ydc
    inner = strip_series(two_port, dc_block(cin, w), 0)
    yf = -inner[0, 1]
    gm = inner[1, 0] - inner[0, 1]
    yg = inner[0, 0] + inner[0, 1]
    yo = inner[1, 1] + inner[0, 1]
    yldc = y[2, 2] - ydc
    return Core(
        cin=cin, gg1=yg.real, cg1=yg.imag / w, gf=yf.real, cf=yf.imag / w, gm=abs(gm), gm_delay=delay_of(gm, w),
        gm1=gm1, gout=yo.real, cout=yo.imag / w, gcd=ydc.real, cd=ydc.imag / w, gldc=yldc.real, cldc=yldc.imag / w,
        noise_g1=0.0, noise_out=0.0, noise_cross_real=0.0, noise_cross_imag=0.0)


def buffer_from_ports(y, ccouple, cblock, noise_out, w=omega()):
    """Buffer parameters from its admittance matrix at IN and OUT, the MIM capacitors from the netlist."""
    inner = strip_series(y, dc_block(ccouple, w), dc_block(cblock, w))
    ygs = -inner[0, 1]
    gm = inner[0, 1] - inner[1, 0]
    ygate = inner[0, 0] + inner[0, 1]
    ysource = inner[1, 1] + inner[1, 0]
    return Buffer(
        ccouple=ccouple, ggate=ygate.real, cgate=ygate.imag / w, ggs=ygs.real, cgs=ygs.imag / w, gm=abs(gm),
        gm_delay=delay_of(gm, w), gmb=ysource.real, csource=ysource.imag / w, cblock=cblock, noise_out=noise_out)


def couplings_from_ports(y, block, w=omega()):
    """Entries of a block's admittance matrix that its named parameters leave out, as {"row/column": {"g", "c"}}.

    These are the rows and columns of its supply ports and the pairs in UNNAMED_PAIRS. y follows the order of
    PORT_NODES[block].
    """
    ports = list(PORT_NODES[block])
    if y.shape != (len(ports), len(ports)):
        raise ModelError(f"the {block} needs a {len(ports)}-port matrix over {', '.join(ports)}, not {y.shape}")
    found = {}
    for row, first in enumerate(ports):
        for column, second in enumerate(ports):
            if first in SUPPLY_PORTS or second in SUPPLY_PORTS or (first, second) in UNNAMED_PAIRS[block]:
                value = y[row, column]
                found[coupling_key(first, second)] = {"g": float(value.real), "c": float(value.imag / w)}
    return found


def supply_from_ports(y, w=omega()):
    """Supply leaf from its admittance matrix at VDD and VDDC against VSS: the feed, the bank and the shunt at VDD."""
    feed = -(y[0, 1] + y[1, 0]) / 2
    pin, bank = y[0, 0] - feed, y[1, 1] - feed
    return Supply(gfeed=feed.real, cfeed=feed.imag / w, gbank=bank.real, cbank=bank.imag / w, gpin=pin.real, cpin=pin.imag / w)


def package_from_ports(wires, y, w=omega()):
    """Package from the admittance matrix of its wires, each driven at its die end with every board end grounded."""
    if y.shape != (len(wires), len(wires)):
        raise ModelError(f"the package needs a {len(wires)}-wire matrix, not {y.shape}")
    impedance = np.linalg.inv(y)
    names = [wire_name(*wire) for wire in wires]
    return {f"{first}/{second}": {"r": float(impedance[row, column].real), "l": float(impedance[row, column].imag / w)}
            for row, first in enumerate(names) for column, second in enumerate(names)}


def gm1_from_low_frequency(y, rf):
    """M1's gm from NB and OUT driven at low frequency, where G1 sits on the Rn and Rf divider."""
    return (y[1, 0] / y[0, 0] + 1).real / rf


def output_noise_current(density, y, zin, zout):
    """Noise current density at port 2 of a two-port from its voltage density there, port 1 on zin and port 2 on zout."""
    yout = y[1, 1] - y[1, 0] * y[0, 1] / (y[0, 0] + 1 / zin)
    return density * abs(yout + 1 / zout) ** 2


def terminated_core(core, couplings, termination, w):
    """The core alone on its bench: VDD and VSS at ground, each RF port on its termination impedance."""
    network = Network()
    network.short(VSS, GROUND)
    network.short(VDDC, GROUND)
    add_core(network, core, w)
    add_couplings(network, couplings, "core", w)
    for port, node in (("in", RFIN), ("out", OUT), ("ldc", LDC)):
        network.impedance(node, GROUND, termination[port])
    return network.solve()


def core_noise(core, couplings, terminations, densities, temp, w=omega()):
    """Correlated noise currents at G1 and at OUT from .noise runs of the core alone.

    Each termination gives the impedance at "in", "out" and "ldc", and each density the noise at OUT in V^2/Hz.
    The thermal noise of Rf and of the conductance at LDC is taken out first. Four terminations fix the two densities and the complex cross density;
    more are fitted by least squares. Returns the parameters and the worst relative misfit of the densities.
    """
    rows, rest = [], []
    for termination, density in zip(terminations, densities):
        solution = terminated_core(core, couplings, termination, w)
        from_g1, from_out = solution.transfer(OUT, G1), solution.transfer(OUT, OUT)
        cross = 2 * from_g1 * np.conj(from_out)
        rows.append([abs(from_g1) ** 2, abs(from_out) ** 2, cross.real, -cross.imag])
        own = core.gf * abs(from_g1 - from_out) ** 2 + core.gldc * abs(solution.transfer(OUT, LDC)) ** 2
        rest.append(density - thermal(temp) * own)
    if len(rows) < 4:
        raise ModelError(f"the core's noise needs four terminations, {len(rows)} given")
    rows, rest = np.array(rows), np.array(rest)
    solution = np.linalg.lstsq(rows, rest, rcond=None)[0]
    misfit = float(np.max(np.abs(rows @ solution - rest) / np.array(densities)))
    shunt, drain, real, imag = map(float, solution)
    return {"noise_g1": shunt, "noise_out": drain, "noise_cross_real": real, "noise_cross_imag": imag}, misfit


# Beta-multiplier reference in moderate inversion (EKV charge-based model)

def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def charge(current, specific):
    """Normalized inversion charge at the source, from i = q^2 + q."""
    ratio = current / specific
    return 2 * ratio / (1 + math.sqrt(1 + 4 * ratio))


def overdrive(current, specific):
    """(VP - VS)/UT of a saturated device, 2q + ln q (Enz and Vittoz, Charge-Based MOS Transistor Modeling, Chapter 3)."""
    q = charge(current, specific)
    return 2 * q + math.log(q)


def gate_voltage(current, source, device, temp):
    """VG of a saturated device at a drain current with its source above its body.

    VG = VT0 + m VS + n UT (2q + ln q), where m is the body-effect factor (m = n in the EKV model, m = 1 for a
    device whose body is tied to its source).
    """
    ut = thermal_voltage(temp)
    return device["vt0"] + device["m"] * source + device["n"] * ut * overdrive(current, device["ispec"])


def transconductance_ekv(current, device, temp):
    """gm = Ispec q/(n UT) (Enz and Vittoz, Charge-Based MOS Transistor Modeling, Chapter 3)."""
    return device["ispec"] * charge(current, device["ispec"]) / (device["n"] * thermal_voltage(temp))


def bmr_current(r1, ratio, device, temp):
    """I2 where VGS1(K I2) = VGS2(I2, VSB = I2 R1) + I2 R1, M1 equal to M2.

    VT0 cancels, so the reference depends on Ispec, n and m alone. The residual falls from n UT ln K at
    zero current, so a bracket in current holds exactly one root besides the degenerate point.
    """
    ut = thermal_voltage(temp)

    def residual(current):
        return device["n"] * ut * (overdrive(ratio * current, device["ispec"]) - overdrive(current, device["ispec"])) - device["m"] * current * r1

    low, high = 1e-12, 1.0
    if residual(low) <= 0 or residual(high) >= 0:
        raise ModelError(f"the reference equation has no root between {low:g} and {high:g} A for R1 = {r1:g} ohm")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if residual(middle) > 0:
            low = middle
        else:
            high = middle
        if high / low - 1 < 1e-12:
            break
    return math.sqrt(low * high)


def bmr_gm1(r1, ratio, device, temp):
    """gm1 of M1 at K I2 in the reference."""
    return transconductance_ekv(ratio * bmr_current(r1, ratio, device, temp), device, temp)


def weak_inversion_gm1(r1, ratio):
    """K ln K / R1 (A 300-uW 2.4-GHz PVT-Insensitive Subthreshold Reference-Based LNA, Section III-B, Eq. 9)."""
    return ratio * math.log(ratio) / r1


# Parameter files

SECTIONS = {"board": Board, "supply": Supply, "core": Core, "buffer": Buffer}
SCALARS = ("temp", "rg1", "rg3")


def to_dict(model):
    return asdict(model)


def from_dict(data):
    """Model from its parameters, every one present and a finite number."""
    if not isinstance(data, dict):
        raise ModelError("the parameters are not a table")
    values = {}
    for name in SCALARS:
        values[name] = number(data, name, name)
    for name, kind in SECTIONS.items():
        section = data.get(name)
        if not isinstance(section, dict):
            raise ModelError(f"the parameters lack the section {name}")
        values[name] = kind(**{field.name: number(section, field.name, f"{name}.{field.name}") for field in fields(kind)})
    values["couplings"] = couplings_from_dict(data.get("couplings"))
    values["package"] = package_from_dict(data.get("package"))
    return Daubeta(**values)


def package_from_dict(data):
    if not isinstance(data, dict) or not data:
        raise ModelError("the parameters lack the section package")
    package = {}
    for key, value in data.items():
        pair = key.split("/")
        if len(pair) != 2 or not isinstance(value, dict):
            raise ModelError(f"package holds {key!r}, which is no pair of bond wires")
        try:
            for name in pair:
                wire_ends(name)
        except ModelError as error:
            raise ModelError(f"package holds {key!r}: {error}") from None
        package[key] = {part: number(value, part, f"package.{key}.{part}") for part in ("r", "l")}
    wires = {name for key in package for name in key.split("/")}
    if missing := sorted(name for name in wires if f"{name}/{name}" not in package):
        raise ModelError(f"package gives no self impedance of {', '.join(missing)}")
    return package


def couplings_from_dict(data):
    if not isinstance(data, dict):
        raise ModelError("the parameters lack the section couplings")
    couplings = {}
    for block, entries in data.items():
        if block not in PORT_NODES or not isinstance(entries, dict):
            raise ModelError(f"couplings.{block} is not a block's table")
        couplings[block] = {}
        for key, value in entries.items():
            pair = key.split("/")
            if len(pair) != 2 or not set(pair) <= set(PORT_NODES[block]) or not isinstance(value, dict):
                raise ModelError(f"couplings.{block} holds {key!r}, which is no pair of its ports")
            couplings[block][key] = {part: number(value, part, f"couplings.{block}.{key}.{part}") for part in ("g", "c")}
    return couplings


def number(table, key, where):
    if key not in table:
        raise ModelError(f"the parameters lack {where}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a finite number: {value!r}")
    return float(value)


def load_parameters(path):
    """The model and the whole parameter file, as the bench writes it."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or "model" not in data:
        raise ModelError(f"{path} holds no model section")
    return from_dict(data["model"]), data
