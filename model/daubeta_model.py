"""Small-signal model of daubeta at 2.4 GHz."""

import cmath
import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 290.0
Z0 = 50.0
HERTZ = 2.4e9


class ModelError(Exception):
    pass


def omega(hertz=HERTZ):
    return 2 * math.pi * hertz


def parallel(first, second):
    return first * second / (first + second)


@dataclass
class InputNetwork:
    cpad: float
    lg: float
    rlg: float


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
    cd: float
    cldc: float
    noise_g1: float
    noise_out: float
    noise_cross_real: float
    noise_cross_imag: float


@dataclass
class Load:
    ld: float
    rld: float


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
    input: InputNetwork
    core: Core
    load: Load
    buffer: Buffer


# Passive elements

def capacitor(capacitance, w):
    """Admittance of a capacitor, zero for no capacitor."""
    return 1j * w * capacitance


def inductor(inductance, loss, w):
    """Impedance of an inductor with its series loss (doc/model.rst, Input network)."""
    return loss + 1j * w * inductance


def quality(inductance, loss, w):
    return w * inductance / loss if loss else math.inf


def thermal(temp):
    """4kT at a temperature in C."""
    return 4 * BOLTZMANN * (temp + KELVIN)


# Input network

def source_network(network, w, rs=Z0):
    """Thevenin equivalent of the source, pad and Lg seen from IN: (EMF factor, impedance).

    The pad shunts RFIN, so the source EMF reaches Lg divided by Rs and the pad.
    """
    ypad = capacitor(network.cpad, w)
    factor = 1 / (1 + rs * ypad)
    return factor, inductor(network.lg, network.rlg, w) + rs * factor


# Core: shunt feedback around Gm

def transconductance(gm, delay, w):
    """Gm = gm1 + gm3 through Cinv, with the cascodes' delay."""
    return gm * cmath.exp(-1j * w * delay)


def core_admittances(core, w):
    """Shunt at G1, feedback, Gm and shunt at OUT."""
    yg = core.gg1 + capacitor(core.cg1, w)
    yf = core.gf + capacitor(core.cf, w)
    return yg, yf, transconductance(core.gm, core.gm_delay, w), core.gout + capacitor(core.cout, w)


def core_matrix(core, ysource, yload, w):
    """Nodal matrix of G1 and OUT.

    It follows the small-signal model of A 300-uW 2.4-GHz PVT-Insensitive Subthreshold Reference-Based LNA,
    Section III-A, Fig. 4(b).

    ysource is the source branch at G1 through Cin, yload everything on OUT besides the core.
    """
    yg, yf, gm, yo = core_admittances(core, w)
    return np.array([[ysource + yg + yf, -yf], [gm - yf, yf + yo + yload]], complex)


def through_cin(core, zsource, w):
    """Source branch at G1, the source impedance in series with Cin."""
    if core.cin == math.inf:
        return 1 / zsource
    return 1 / (zsource + 1 / capacitor(core.cin, w))


def shunt_feedback_gain(gm, rf, rl):
    """Voltage gain from the gate to OUT of an ideal stage.

    (1 - Gm Rf) RL/(Rf + RL), from A 300-uW 2.4-GHz PVT-Insensitive Subthreshold Reference-Based LNA, Section III-A, Eq. 5.
    """
    return (1 - gm * rf) * rl / (rf + rl)


def input_admittance(yg, yf, gm, yout):
    """Admittance into G1, Yg + Yf (Gm + Yout)/(Yf + Yout), which is (1 + Gm RL)/(Rf + RL) for a resistive load.

    yout is the whole admittance on OUT, the core's own shunt included.
    """
    return yg + yf * (gm + yout) / (yf + yout)


# Output load: Cd in series with Ld to VDD, the bottom plate at LDC

def load_branch(core, load, w):
    """Admittance of the Cd, LDC and Ld branch seen from OUT."""
    if load is None or core.cd == 0:
        return 0
    zld = inductor(load.ld, load.rld, w)
    zldc = parallel(zld, 1 / capacitor(core.cldc, w)) if core.cldc else zld
    return 1 / (1 / capacitor(core.cd, w) + zldc)


def load_noise_share(core, load, w):
    """Current into OUT per volt of series noise in Ld's loss."""
    if load is None or core.cd == 0:
        return 0
    zld = inductor(load.ld, load.rld, w)
    ycldc = capacitor(core.cldc, w)
    return load_branch(core, load, w) / (1 + zld * ycldc)


# Buffer: follower into RL through the DC block

def follower_gain(gm, gmb, rl):
    """Source follower into a resistor, gm/(gm + gmb + 1/RL)."""
    return gm / (gm + gmb + 1 / rl)


def buffer_response(buffer, w, rl=Z0):
    """Voltage gain from IN to the load and the admittance into IN (doc/model.rst, Buffer)."""
    if buffer is None:
        return 1, 0
    yblock = 1 / (1 / capacitor(buffer.cblock, w) + rl) if buffer.cblock != math.inf else 1 / rl
    ygs = buffer.ggs + capacitor(buffer.cgs, w)
    gm = transconductance(buffer.gm, buffer.gm_delay, w)
    ysource = buffer.gmb + capacitor(buffer.csource, w)

    # Follow the gate at the source
    follow = (gm + ygs) / (gm + ygs + ysource + yblock)

    # Divide the input by the coupling capacitor
    ygate = buffer.ggate + capacitor(buffer.cgate, w) + ygs * (1 - follow)
    ycouple = capacitor(buffer.ccouple, w) if buffer.ccouple != math.inf else None
    if ycouple is None:
        divider, yin = 1, ygate
    else:
        divider, yin = ycouple / (ycouple + ygate), parallel(ycouple, ygate)
    return divider * follow * rl * yblock, yin


# Whole macro

def analyse(model, w=omega(), rs=Z0):
    """S21, S11 and the noise factor with each source's share of F - 1.

    The noise sources are Lg's and Ld's loss, Rf, the correlated pair of noise currents at G1 and OUT that
    stands for the devices and bias resistors of the core, the gate resistances, and the buffer's own noise at
    RFOUT (A 300-uW 2.4-GHz PVT-Insensitive Subthreshold Reference-Based LNA, Section III-A, Eq. 6).
    """
    core, buffer = model.core, model.buffer
    factor, zsource = source_network(model.input, w, rs)
    ysource = through_cin(core, zsource, w)
    gain, ybuffer = buffer_response(buffer, w, rs)
    yload = load_branch(core, model.load, w) + ybuffer
    transfer = np.linalg.inv(core_matrix(core, ysource, yload, w))
    from_g1, from_out = transfer[1, 0] * gain, transfer[1, 1] * gain

    # Signal from the source EMF to RFOUT
    s21 = 2 * from_g1 * ysource * factor

    # Input match
    yg, yf, gm, yo = core_admittances(core, w)
    zcore = 1 / input_admittance(yg, yf, gm, yo + yload) + (1 / capacitor(core.cin, w) if core.cin != math.inf else 0)
    zin = zcore + inductor(model.input.lg, model.input.rlg, w)
    ypad = capacitor(model.input.cpad, w)
    zrfin = 1 / (ypad + 1 / zin)
    s11 = (zrfin - rs) / (zrfin + rs)

    # Output noise densities, V^2/Hz at RFOUT
    kt = thermal(model.temp)
    gm3 = abs(transconductance(core.gm, core.gm_delay, w) - core.gm1)
    noise = {
        "lg": kt * model.input.rlg * abs(from_g1 * ysource) ** 2,
        "rf": kt * core.gf * abs(from_g1 - from_out) ** 2,
        "g1": core.noise_g1 * abs(from_g1) ** 2,
        "out": core.noise_out * abs(from_out) ** 2,
        "correlation": 2 * (from_g1 * np.conj(from_out) * complex(core.noise_cross_real, core.noise_cross_imag)).real,
        "rg1": kt * model.rg1 * core.gm1**2 * abs(from_out) ** 2,
        "rg3": kt * model.rg3 * gm3**2 * abs(from_out) ** 2,
        "ld": kt * (model.load.rld if model.load else 0) * abs(load_noise_share(core, model.load, w) * from_out) ** 2,
        "buffer": buffer.noise_out if buffer else 0.0,
    }
    source = 4 * BOLTZMANN * T0 * rs * abs(s21 / 2) ** 2
    shares = {name: value / source for name, value in noise.items()}
    return {"s21": s21, "s11": s11, "noise_factor": 1 + sum(shares.values()), "shares": shares}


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
    }


def replace_gates(model, rg1, rg3):
    return Daubeta(model.temp, rg1, rg3, model.input, model.core, model.load, model.buffer)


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
    """Two-port inside series impedances at its ports (doc/model.rst, Parameters)."""
    abcd = np.linalg.inv(series_abcd(first)) @ abcd_from_y(y) @ np.linalg.inv(series_abcd(second))
    return y_from_abcd(abcd)


def delay_of(value, w):
    """Delay that turns |value| into value, for a transconductance with a small lag."""
    return -cmath.phase(value) / w


def core_from_ports(y, cin, gm1, w=omega()):
    """Core parameters from its admittance matrix at IN, OUT and LDC, Cin from the netlist."""
    ydc = -y[1, 2]
    two_port = y[:2, :2].copy()
    two_port[1, 1] -= ydc
    inner = strip_series(two_port, 1 / capacitor(cin, w), 0)
    yf = -inner[0, 1]
    gm = inner[1, 0] - inner[0, 1]
    yg = inner[0, 0] + inner[0, 1]
    yo = inner[1, 1] + inner[0, 1]
    return Core(
        cin=cin, gg1=yg.real, cg1=yg.imag / w, gf=yf.real, cf=yf.imag / w, gm=abs(gm), gm_delay=delay_of(gm, w),
        gm1=gm1, gout=yo.real, cout=yo.imag / w, cd=ydc.imag / w, cldc=(y[2, 2] - ydc).imag / w,
        noise_g1=0.0, noise_out=0.0, noise_cross_real=0.0, noise_cross_imag=0.0)


def buffer_from_ports(y, ccouple, cblock, noise_out, w=omega()):
    """Buffer parameters from its admittance matrix at IN and OUT, the MIM capacitors from the netlist."""
    inner = strip_series(y, 1 / capacitor(ccouple, w), 1 / capacitor(cblock, w))
    ygs = -inner[0, 1]
    gm = inner[0, 1] - inner[1, 0]
    ygate = inner[0, 0] + inner[0, 1]
    ysource = inner[1, 1] + inner[1, 0]
    return Buffer(
        ccouple=ccouple, ggate=ygate.real, cgate=ygate.imag / w, ggs=ygs.real, cgs=ygs.imag / w, gm=abs(gm),
        gm_delay=delay_of(gm, w), gmb=ysource.real, csource=ysource.imag / w, cblock=cblock, noise_out=noise_out)


def gm1_from_low_frequency(y, rf):
    """M1's gm from NB and OUT driven at low frequency, where G1 sits on the Rn and Rf divider."""
    return (y[1, 0] / y[0, 0] + 1).real / rf


def core_noise(core, terminations, densities, temp, w=omega()):
    """Correlated noise currents at G1 and at OUT from .noise runs of the core alone (doc/model.rst, Noise).

    Each termination is (impedance at IN, admittance on OUT besides the core) and each density the noise
    at OUT in V^2/Hz. Rf's own noise is taken out first. Four terminations fix the two densities and the
    complex cross density; more are fitted by least squares. Returns the parameters and the worst
    relative misfit of the densities.
    """
    rows, rest = [], []
    for (zin, yout), density in zip(terminations, densities):
        transfer = np.linalg.inv(core_matrix(core, through_cin(core, zin, w), yout, w))
        from_g1, from_out = transfer[1, 0], transfer[1, 1]
        cross = 2 * from_g1 * np.conj(from_out)
        rows.append([abs(from_g1) ** 2, abs(from_out) ** 2, cross.real, -cross.imag])
        rest.append(density - thermal(temp) * core.gf * abs(from_g1 - from_out) ** 2)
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

SECTIONS = {"input": InputNetwork, "core": Core, "load": Load, "buffer": Buffer}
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
    return Daubeta(**values)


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
