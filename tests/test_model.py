"""Tests of the model and its command bench."""

import dataclasses
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402
from model import daubeta_model as dm  # noqa: E402

CASES = ROOT / "tests" / "cases"
W = dm.omega()
ROOM = dm.T0 - dm.KELVIN
RS = 50.0
TIGHT = 1e-9


def say(text):
    print(f"[model] {text}", flush=True)


def board(lg=0.0, rlg=0.0, ld=0.0, rld=0.0, cpad=0.0, rshunt=math.inf):
    return dm.Board(lg=lg, rlg=rlg, ld=ld, rld=rld, rshunt=rshunt, cpad=cpad)


WIRES = [(dm.GROUND, dm.VSS), (dm.GROUND, dm.VSSO), (dm.RFIN_BOARD, dm.RFIN), (dm.LDC_BOARD, dm.LDC), (dm.SMA_OUT, dm.RFOUT),
         (dm.GROUND, dm.VDD), (dm.GROUND, dm.VDDO)]


def entry(first, second):
    return f"{dm.wire_name(*first)}/{dm.wire_name(*second)}"


def package(lbond=0.0, rbond=0.0, mutual=None):
    """Every wire of lbond and rbond, four of them in parallel from GND to VSS and two to VSSO, with mutual
    inductances given as {(wire, wire): henry}."""
    share = {(dm.GROUND, dm.VSS): 4, (dm.GROUND, dm.VSSO): 2}
    wires = {entry(wire, wire): {"r": rbond / share.get(wire, 1), "l": lbond / share.get(wire, 1)} for wire in WIRES}
    for (first, second), value in (mutual or {}).items():
        wires[entry(first, second)] = wires[entry(second, first)] = {"r": 0.0, "l": value}
    return wires


def stage(gm=20e-3, rf=1e3, rl=500.0, cd=0.0, cldc=0.0, noise_out=0.0):
    """A shunt-feedback core behind an ideal DC block with its load RL on OUT."""
    return dm.Core(cin=math.inf, gg1=0.0, cg1=0.0, gf=1 / rf, cf=0.0, gm=gm, gm_delay=0.0, gm1=gm, gout=1 / rl, cout=0.0,
                   gcd=0.0, cd=cd, gldc=0.0, cldc=cldc, noise_g1=0.0, noise_out=noise_out, noise_cross_real=0.0, noise_cross_imag=0.0)


def follower(gm=19e-3, gmb=3e-3, ccouple=math.inf, ggate=0.0, cgate=0.0, noise_out=0.0):
    """A follower with no gate-source capacitance and ideal DC blocks."""
    return dm.Buffer(ccouple=ccouple, ggate=ggate, cgate=cgate, ggs=0.0, cgs=0.0, gm=gm, gm_delay=0.0, gmb=gmb, csource=0.0,
                     cblock=math.inf, noise_out=noise_out)


def macro(core=None, parts=None, buffer=None, couplings=None, wires=None, supply=None):
    return dm.Daubeta(temp=ROOM, rg1=0.0, rg3=0.0, board=parts or board(), package=wires or package(), supply=supply,
                      core=core or stage(), buffer=buffer, couplings=couplings or {})


def leaf(rfeed=15.0, cbank=20e-12, cpin=0.0):
    return dm.Supply(gfeed=1 / rfeed, cfeed=0.0, gbank=0.0, cbank=cbank, gpin=0.0, cpin=cpin)


def impedance_of(inductance, loss):
    return loss + 1j * W * inductance


def capacitance(value):
    return 1j * W * value


def shunt_feedback(gm, rf, yout):
    """Admittance into the gate and gain to OUT of a shunt-feedback stage with everything on OUT in yout."""
    yf = 1 / rf
    return yf * (gm + yout) / (yf + yout), (yf - gm) / (yf + yout)


# Known answers of the equations, each a dictionary of (model, hand) pairs

GM, RF, RL = 20e-3, 1e3, 500.0
LG, RLG = 8e-9, 2 * math.pi * 2.4e9 * 8e-9 / 10
BOND, RBOND, PAD = 1e-9, 0.2, 100e-15


def ideal_stage():
    # Rin = (1000 + 500)/(1 + 10) = 1500/11 ohm and the gain (1 - 20) 500/1500, so S21 = 2 x 1500/2050 x -19/3 = -380/41
    result = dm.analyse(macro())
    return {"s21": (result["s21"], -380 / 41), "s11": (result["s11"], 19 / 41)}


def input_network():
    """Source, Lg, bond wire, RFIN pad and four ground bonds around the ideal stage; the chip is then a one-port on VSS.

    The LDC pad and bond wire (Ld shorted) make a second path from VSS to GND.
    """
    parts = board(lg=LG, rlg=RLG, cpad=PAD)
    result = dm.analyse(macro(parts=parts, wires=package(BOND, RBOND)))
    bond = impedance_of(BOND, RBOND)
    ground = 1 / (4 / bond + 1 / (1 / capacitance(PAD) + bond))
    yin, gain = shunt_feedback(GM, RF, 1 / RL)
    chip = 1 / (capacitance(PAD) + yin)
    zin = impedance_of(LG, RLG) + bond + chip + ground
    return {"s11": (result["s11"], (zin - RS) / (zin + RS)), "s21": (result["s21"], 2 * (ground + gain * chip) / (RS + zin))}


def supply_bond():
    """The input network with an admittance from VDD to VSS, which opens a third path to GND through the VDD bond."""
    parts = board(lg=LG, rlg=RLG, cpad=PAD)
    supply = 20e-3 + capacitance(5e-12)
    couplings = {"core": {"vdd/vdd": {"g": 20e-3, "c": 5e-12}}}
    result = dm.analyse(macro(parts=parts, couplings=couplings, wires=package(BOND, RBOND)))
    bond = impedance_of(BOND, RBOND)
    ground = 1 / (4 / bond + 1 / (1 / capacitance(PAD) + bond) + 1 / (1 / supply + bond))
    yin, _ = shunt_feedback(GM, RF, 1 / RL)
    zin = impedance_of(LG, RLG) + bond + 1 / (capacitance(PAD) + yin) + ground
    return {"s11": (result["s11"], (zin - RS) / (zin + RS))}


def supply_leaf():
    """The input network with the supply leaf: VSS reaches GND through the bank, the feed and the VDD bond too."""
    parts = board(lg=LG, rlg=RLG, cpad=PAD)
    rfeed, cbank, cpin = 15.0, 20e-12, 0.4e-12
    result = dm.analyse(macro(parts=parts, wires=package(BOND, RBOND), supply=leaf(rfeed, cbank, cpin)))
    bond = impedance_of(BOND, RBOND)
    vdd = 1 / (capacitance(cpin) + 1 / (rfeed + 1 / capacitance(cbank)))
    ground = 1 / (4 / bond + 1 / (1 / capacitance(PAD) + bond) + 1 / (vdd + bond))
    yin, gain = shunt_feedback(GM, RF, 1 / RL)
    chip = 1 / (capacitance(PAD) + yin)
    zin = impedance_of(LG, RLG) + bond + chip + ground
    return {"s11": (result["s11"], (zin - RS) / (zin + RS)), "s21": (result["s21"], 2 * (ground + gain * chip) / (RS + zin))}


def supply_impedance():
    """The supply leaf alone from VDD, VSS grounded: the pin's capacitance beside the feed and the bank in series."""
    rfeed, cbank, cpin = 15.0, 20e-12, 0.4e-12
    network = dm.Network()
    network.short(dm.VSS, dm.GROUND)
    dm.add_supply(network, leaf(rfeed, cbank, cpin), W)
    found = 1 / network.port_matrix([dm.VDD])[0, 0]
    return {"vdd": (found, 1 / (capacitance(cpin) + 1 / (rfeed + 1 / capacitance(cbank))))}


def coupled_pair():
    """The RFIN and LDC wires (1 and 0.8 nH, 0.2 and 0.3 ohm, k = 0.5) in series from RFIN_BOARD to LDC, aiding when
    the current runs from board to die in both, and opposing when the second is joined at its die end."""
    first, second = (dm.RFIN_BOARD, dm.RFIN), (dm.LDC_BOARD, dm.LDC)
    mutual = 0.5 * math.sqrt(1e-9 * 0.8e-9)
    wires = {entry(first, first): {"r": 0.2, "l": 1e-9}, entry(second, second): {"r": 0.3, "l": 0.8e-9},
             entry(first, second): {"r": 0.0, "l": mutual}, entry(second, first): {"r": 0.0, "l": mutual}}
    answers = {}
    for name, joined, grounded, inductance in (("aiding", dm.LDC_BOARD, dm.LDC, 1.8e-9 + 2 * mutual),
                                               ("opposing", dm.LDC, dm.LDC_BOARD, 1.8e-9 - 2 * mutual)):
        network = dm.Network()
        network.short(dm.RFIN, joined)
        network.short(grounded, dm.GROUND)
        dm.add_package(network, wires, W)
        found = 1 / network.port_matrix([dm.RFIN_BOARD])[0, 0]
        answers[name] = (found, impedance_of(inductance, 0.5))
    return answers


def load_branch():
    """Cd to LDC, its pad and Cldc to VSS, and Ld and the shunt to ground, with ideal bond wires."""
    ld, rld, cd, cldc, rshunt = 16e-9, 24.13, 2e-12, 20e-15, 680.0
    parts = board(ld=ld, rld=rld, cpad=PAD, rshunt=rshunt)
    result = dm.analyse(macro(core=stage(cd=cd, cldc=cldc), parts=parts))
    branch = 1 / (capacitance(cldc + PAD) + 1 / impedance_of(ld, rld) + 1 / rshunt)
    yin, gain = shunt_feedback(GM, RF, 1 / RL + 1 / (1 / capacitance(cd) + branch))
    chip = 1 / (capacitance(PAD) + yin)
    return {"s21": (result["s21"], 2 * chip / (RS + chip) * gain), "s11": (result["s11"], (chip - RS) / (chip + RS))}


def buffer_chain():
    """Coupling divider into the follower's gate and the follower into the RFOUT pad and 50 ohm, ideal bond wires."""
    ccouple, ggate, cgate, gm, gmb = 0.5e-12, 5e-5, 30e-15, 19e-3, 3e-3
    model = macro(parts=board(cpad=PAD), buffer=follower(gm=gm, gmb=gmb, ccouple=ccouple, ggate=ggate, cgate=cgate))
    result = dm.analyse(model)
    ycouple, ygate = capacitance(ccouple), ggate + capacitance(cgate)
    yin, gain = shunt_feedback(GM, RF, 1 / RL + 1 / (1 / ycouple + 1 / ygate))
    chip = 1 / (capacitance(PAD) + yin)
    follow = gm / (gm + gmb + capacitance(PAD) + 1 / RS)
    expected = 2 * chip / (RS + chip) * gain * ycouple / (ycouple + ygate) * follow
    return {"s21": (result["s21"], expected)}


def bonded_chain():
    """Ideal stage and follower with every bond wire in place, no pads, solved by loop analysis.

    I1 enters RFIN, I2 leaves RFOUT into the bond wire and 50 ohm, I1 - I2 leaves VSS through the four ground
    bonds, and vf is the follower's source against VSS.
    """
    gm, gmb = 19e-3, 3e-3
    model = macro(wires=package(BOND, RBOND), buffer=follower(gm=gm, gmb=gmb))
    result = dm.analyse(model)
    bond = impedance_of(BOND, RBOND)
    ground = bond / 4
    yin, gain = shunt_feedback(GM, RF, 1 / RL)
    core = 1 / yin
    loops = np.array([
        [RS + bond + core + ground, -ground, 0],
        [gm * gain * core, -1, -(gm + gmb)],
        [ground, -(ground + bond + RS), 1],
    ], complex)
    first, second, _ = np.linalg.solve(loops, [1, 0, 0])
    return {"s21": (result["s21"], 2 * RS * second), "s11": (result["s11"], 1 - 2 * RS * first)}


KNOWN = {"ideal_stage": ideal_stage, "input_network": input_network, "supply_bond": supply_bond, "supply_leaf": supply_leaf,
         "supply_impedance": supply_impedance, "coupled_pair": coupled_pair, "load_branch": load_branch, "buffer_chain": buffer_chain, "bonded_chain": bonded_chain}


def worst_error(answers):
    return max(abs(found / expected - 1) for found, expected in answers.values())


@pytest.mark.parametrize("name", list(KNOWN))
def test_known_answer(name):
    answers = KNOWN[name]()
    for figure, (found, expected) in answers.items():
        say(f"{name}: {figure} {found:.6f} against {expected:.6f} by hand")
    assert worst_error(answers) < TIGHT


def test_known_answers_are_not_trivial():
    # Each configuration must differ from the ideal stage alone, or its elements would go unchecked
    bare = ideal_stage()["s21"][1]
    for name in ("input_network", "load_branch", "buffer_chain", "bonded_chain"):
        moved = abs(KNOWN[name]()["s21"][1] / bare - 1)
        say(f"{name} moves S21 by {moved:.1%} from the ideal stage")
        assert moved > 0.02
    assert abs(supply_bond()["s11"][1] / input_network()["s11"][1] - 1) > 1e-3
    assert abs(supply_leaf()["s11"][1] / input_network()["s11"][1] - 1) > 1e-3
    pair = coupled_pair()
    assert abs(pair["aiding"][1] / pair["opposing"][1]) > 2


def mutual_scaled(factor):
    def wrap(original):
        def changed(wires, w):
            names, matrix = original(wires, w)
            diagonal = np.diag(np.diag(matrix))
            return names, diagonal + factor * (matrix - diagonal)
        return changed
    return wrap


PLANTED = {
    "mutual inductance": ("package_matrix", mutual_scaled(2.0)),
    "sign of k": ("package_matrix", mutual_scaled(-1.0)),
    "supply feed": ("add_supply", lambda original: lambda network, supply, w: original(network, supply and dataclasses.replace(supply, gfeed=2 * supply.gfeed), w)),
    "bond wire impedance": ("package_matrix", lambda original: lambda wires, w: (lambda names, matrix: (names, 2 * matrix))(*original(wires, w))),
    "feedback admittance": ("core_admittances", lambda original: lambda core, w: (lambda yg, yf, gm, yo: (yg, 2 * yf, gm, yo))(*original(core, w))),
    "transconductance": ("transconductance", lambda original: lambda gm, delay, w: 2 * original(gm, delay, w)),
    "pad admittance": ("capacitor", lambda original: lambda value, w: original(2 * value if value == PAD else value, w)),
}


@pytest.mark.parametrize("fault", list(PLANTED))
def test_planted_factor_of_two_is_caught(monkeypatch, fault):
    name, wrap = PLANTED[fault]
    monkeypatch.setattr(dm, name, wrap(getattr(dm, name)))
    errors = {known: worst_error(build()) for known, build in KNOWN.items()}
    say(f"planted {fault}: worst relative error {max(errors.values()):.3g} in {max(errors, key=errors.get)}")
    assert max(errors.values()) > 1e-3


# Noise

def test_stage_noise_factor():
    # F = 1 + Rs/Rf ((1 + Gm Rs)/(Gm Rs - Rs/Rf))^2 + gamma/(Gm Rs) ((1 + Rs/Rf)/(1 - 1/(Gm Rf)))^2 = 1 + 0.221607 + 1.221607
    drain = 4 * dm.BOLTZMANN * dm.T0 * 20e-3
    result = dm.analyse(macro(core=stage(noise_out=drain)))
    say(f"noise factor {result['noise_factor']:.6f}, shares {result['shares']}")
    assert result["shares"]["rf"] == pytest.approx(0.221607, rel=1e-5)
    assert result["shares"]["out"] == pytest.approx(1.221607, rel=1e-5)
    assert result["noise_factor"] == pytest.approx(2.443213, rel=1e-5)

    # The load carries no noise of its own, so it does not enter F
    assert dm.analyse(macro(core=stage(rl=2e3, noise_out=drain)))["noise_factor"] == pytest.approx(2.443213, rel=1e-5)


def test_series_loss_share():
    # Lg's loss sits in series with the source, ahead of the pad, so its share is r/Rs at T0 whatever the chip
    result = dm.analyse(macro(parts=board(lg=LG, rlg=RLG, cpad=PAD)))
    say(f"Lg loss share {result['shares']['lg']:.6f}")
    assert dm.quality(LG, RLG, W) == pytest.approx(10.0, rel=1e-9)
    assert result["shares"]["lg"] == pytest.approx(RLG / RS, rel=1e-9)
    assert result["shares"]["bonds"] == 0

    # Without pads the RFIN bond is in series with the source, while the ground bonds' noise also lifts VSS, on which
    # the stage's output stands: v_out = v_ground (1 - H) when the EMF gives E H
    result = dm.analyse(macro(wires=package(BOND, RBOND)))
    bond = impedance_of(BOND, RBOND)
    yin, gain = shunt_feedback(GM, RF, 1 / RL)
    through = (bond / 4 + gain / yin) / (RS + bond + 1 / yin + bond / 4)
    expected = (RBOND * abs(through) ** 2 + RBOND / 4 * abs(1 - through) ** 2) / (RS * abs(through) ** 2)
    say(f"bond wire share {result['shares']['bonds']:.6f} against {expected:.6f}")
    assert result["shares"]["bonds"] == pytest.approx(expected, rel=1e-9)


def test_shunt_noise_share():
    # A conductance at LDC makes 4kT G of noise there; nodes RFIN (G1 behind an ideal Cin), OUT and LDC, by hand
    gldc, cd, ld = 2e-3, 2e-12, 13e-9
    core = stage(cd=cd)
    core.gldc = gldc
    result = dm.analyse(macro(core=core, parts=board(ld=ld, cpad=PAD)))
    yf, ycd = 1 / RF, capacitance(cd)
    nodes = np.array([
        [1 / RS + capacitance(PAD) + yf, -yf, 0],
        [GM - yf, yf + 1 / RL + ycd, -ycd],
        [0, -ycd, ycd + gldc + capacitance(PAD) + 1 / impedance_of(ld, 0.0)],
    ])
    impedance = np.linalg.inv(nodes)
    expected = gldc * abs(impedance[1, 2]) ** 2 / (RS * abs(impedance[1, 0] / RS) ** 2)
    say(f"LDC conductance share {result['shares']['ldc']:.5f} against {expected:.5f}")
    assert result["shares"]["ldc"] == pytest.approx(expected, rel=1e-9)

    # The board's shunt behind an ideal LDC wire makes the same noise as that conductance in its place
    rshunt = 680.0
    core.gldc = 0.0
    result = dm.analyse(macro(core=core, parts=board(ld=ld, cpad=PAD, rshunt=rshunt)))
    nodes[2, 2] += 1 / rshunt - gldc
    impedance = np.linalg.inv(nodes)
    expected = abs(impedance[1, 2]) ** 2 / rshunt / (RS * abs(impedance[1, 0] / RS) ** 2)
    say(f"board shunt share {result['shares']['rshunt']:.5f} against {expected:.5f}")
    assert result["shares"]["rshunt"] == pytest.approx(expected, rel=1e-9)
    assert result["shares"]["ldc"] == 0


def test_coupled_wire_noise():
    # Two coupled wires in series make 4kT (R1 + R2) of open-circuit noise, whatever their mutual inductance
    answers = {}
    for k in (0.0, 0.5, -0.5):
        first, second = (dm.RFIN_BOARD, dm.RFIN), (dm.LDC_BOARD, dm.LDC)
        mutual = k * math.sqrt(1e-9 * 0.8e-9)
        wires = {entry(first, first): {"r": 0.2, "l": 1e-9}, entry(second, second): {"r": 0.3, "l": 0.8e-9},
                 entry(first, second): {"r": 0.0, "l": mutual}, entry(second, first): {"r": 0.0, "l": mutual}}
        network = dm.Network()
        network.admittance(dm.RFIN_BOARD, dm.GROUND, 1 / RS)
        network.short(dm.RFIN, dm.LDC_BOARD)
        network.short(dm.LDC, dm.GROUND)
        pairs, admittance = dm.add_package(network, wires, W)
        noise = dm.passive_noise(network.solve(), dm.RFIN_BOARD, pairs, admittance, dm.thermal(ROOM))
        series = impedance_of(1.8e-9 + 2 * mutual, 0.5)
        answers[k] = (noise, dm.thermal(ROOM) * 0.5 * abs(RS / (RS + series)) ** 2)
    for k, (found, expected) in answers.items():
        say(f"coupled wires, k {k:+.1f}: {found * 1e20:.6f} against {expected * 1e20:.6f} (1e-20 V^2/Hz)")
        assert found * 1e20 == pytest.approx(expected * 1e20, rel=1e-9, abs=0)
    assert answers[0.5][1] < 0.99 * answers[-0.5][1]


def test_buffer_noise_share():
    # A noise current at RFOUT against VSS sees the follower's 1/(gm + gmb) beside the 50 ohm load
    current = 1e-22
    gm, gmb = 19e-3, 3e-3
    result = dm.analyse(macro(buffer=follower(gm=gm, gmb=gmb, noise_out=current)))
    output = current / abs(gm + gmb + 1 / RS) ** 2
    expected = output / (4 * dm.BOLTZMANN * dm.T0 * RS * abs(result["s21"] / 2) ** 2)
    assert result["shares"]["buffer"] == pytest.approx(expected, rel=1e-9)


def test_output_noise_current():
    # A series 40 ohm after a 10 ohm source gives 50 ohm out, so 1 V/sqrt(Hz) into 50 ohm is 40 mA/sqrt(Hz) short-circuited
    y = np.array([[1, -1], [-1, 1]]) / 40
    assert dm.output_noise_current(1.0, y, 10.0, 50.0) == pytest.approx(0.04**2, rel=1e-12, abs=0)
    assert dm.output_noise_current(1.0, np.diag([0.0, 1 / 25]), 10.0, 50.0) == pytest.approx(0.06**2, rel=1e-12, abs=0)


def test_core_noise_recovers_sources():
    core = dm.Core(cin=2e-12, gg1=1e-4, cg1=600e-15, gf=1 / 1400, cf=0.0, gm=16e-3, gm_delay=35e-12, gm1=12e-3, gout=5e-4, cout=200e-15,
                   gcd=0.0, cd=2e-12, gldc=2e-3, cldc=20e-15, noise_g1=0.0, noise_out=0.0, noise_cross_real=0.0, noise_cross_imag=0.0)
    couplings = {"core": {"in/ldc": {"g": 1e-6, "c": 1e-16}}}
    truth = {"noise_g1": 8e-24, "noise_out": 4e-22, "noise_cross_real": -8e-24, "noise_cross_imag": 1.3e-23}
    cases = [{"in": dm.inductor(l, r, W), "out": 100.0, "ldc": 10.0} for r, l in bench.CORE_NOISE_INPUTS]
    densities = []
    for case in cases:
        solution = dm.terminated_core(core, couplings, case, W)
        a, b = solution.transfer(dm.OUT, dm.G1), solution.transfer(dm.OUT, dm.OUT)
        cross = complex(truth["noise_cross_real"], truth["noise_cross_imag"])
        shunt = solution.transfer(dm.OUT, dm.LDC)
        densities.append(abs(a) ** 2 * truth["noise_g1"] + abs(b) ** 2 * truth["noise_out"] + 2 * (a * np.conj(b) * cross).real
                         + dm.thermal(27) * (core.gf * abs(a - b) ** 2 + core.gldc * abs(shunt) ** 2))
    found, misfit = dm.core_noise(core, couplings, cases, densities, 27, W)
    assert misfit < 1e-9
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=0), name
    with pytest.raises(dm.ModelError, match="four"):
        dm.core_noise(core, couplings, cases[:3], densities[:3], 27, W)


# Parameters from port admittances

def reduce_nodes(matrix, keep):
    """Admittance matrix at the kept nodes of a nodal matrix, the others left open."""
    inner = [number for number in range(len(matrix)) if number not in keep]
    return matrix[np.ix_(keep, keep)] - matrix[np.ix_(keep, inner)] @ np.linalg.solve(matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, keep)])


CORE_KNOWN = dict(cin=2e-12, gg1=1e-4, cg1=600e-15, gf=1 / 1400, cf=-5e-15, gm=16e-3, gm_delay=35e-12, gout=5e-4, cout=200e-15,
                  gcd=1e-6, cd=2e-12, gldc=2e-3, cldc=20e-15)
# Unequal in each direction, so that a swapped row and column shows
CORE_COUPLINGS = {"in/ldc": 3e-6 + 1e-17j, "ldc/in": -2e-6 + 4e-17j, "in/vdd": 1e-5 - 2e-16j, "vdd/in": 4e-5 + 3e-15j,
                  "out/vdd": 3e-3 - 5e-14j, "vdd/out": -1e-4 - 6e-14j, "ldc/vdd": -2e-3 + 1e-16j, "vdd/ldc": -2.5e-3 + 2e-16j,
                  "vdd/vdd": 4e-3 + 1.05e-12j}


def core_ports():
    """Port matrix over IN, OUT, LDC and VDD of the known core, from its nodes IN, G1, OUT and LDC."""
    k = CORE_KNOWN
    ycin, yg, yf = capacitance(k["cin"]), k["gg1"] + capacitance(k["cg1"]), k["gf"] + capacitance(k["cf"])
    gm = k["gm"] * np.exp(-1j * W * k["gm_delay"])
    yo, ydc, yldc = k["gout"] + capacitance(k["cout"]), k["gcd"] + capacitance(k["cd"]), k["gldc"] + capacitance(k["cldc"])
    nodes = np.array([
        [ycin, -ycin, 0, 0],
        [-ycin, ycin + yg + yf, -yf, 0],
        [0, gm - yf, yf + yo + ydc, -ydc],
        [0, 0, -ydc, ydc + yldc],
    ])
    y = np.zeros((4, 4), complex)
    y[:3, :3] = reduce_nodes(nodes, [0, 2, 3])
    ports = list(dm.PORT_NODES["core"])
    for key, value in CORE_COUPLINGS.items():
        row, column = (ports.index(port) for port in key.split("/"))
        y[row, column] += value
    return y


def test_core_round_trip():
    y = core_ports()
    core = dm.core_from_ports(y[:3, :3], CORE_KNOWN["cin"], 12e-3, W)
    for name, value in CORE_KNOWN.items():
        assert getattr(core, name) == pytest.approx(value, rel=1e-6, abs=0), name
    couplings = {"core": dm.couplings_from_ports(y, "core", W)}
    assert sorted(couplings["core"]) == sorted(CORE_COUPLINGS)

    # Check that the network rebuilds the whole port matrix, VSS at ground
    network = dm.Network()
    network.short(dm.VSS, dm.GROUND)
    dm.add_core(network, core, W)
    dm.add_couplings(network, couplings, "core", W)
    rebuilt = network.port_matrix([dm.PORT_NODES["core"][port] for port in dm.PORT_NODES["core"]])
    say(f"core port matrix rebuilt within {np.max(np.abs(rebuilt - y)) / np.max(np.abs(y)):.1e}")
    assert np.allclose(rebuilt, y, rtol=0, atol=1e-9 * np.max(np.abs(y)))


BUFFER_KNOWN = dict(ccouple=0.5e-12, ggate=5e-5, cgate=30e-15, ggs=1e-5, cgs=40e-15, gm=19e-3, gm_delay=1e-12, gmb=3e-3, csource=300e-15,
                    cblock=7.2e-12)
BUFFER_COUPLINGS = {"vdd/vdd": 1e-5 + 5e-13j, "vddo/vddo": 2e-4 + 2e-12j, "vddo/in": 1.6e-2 + 1.7e-13j, "in/vddo": 2e-6 + 1e-16j,
                    "vddo/out": -1.6e-2 - 2e-13j, "out/vddo": -3e-4 + 1e-15j, "vdd/vddo": 1e-6 + 3e-16j, "vddo/vdd": -4e-6 + 1e-16j,
                    "vsso/vsso": 3e-3 + 1e-12j, "out/vsso": -2.5e-3 - 1e-14j, "vsso/out": -2e-3 + 3e-14j, "vsso/vddo": 1e-6 + 2e-16j}


def test_buffer_round_trip():
    k = BUFFER_KNOWN
    ycouple, yblock = capacitance(k["ccouple"]), capacitance(k["cblock"])
    ygate, ygs, ysource = k["ggate"] + capacitance(k["cgate"]), k["ggs"] + capacitance(k["cgs"]), k["gmb"] + capacitance(k["csource"])
    gm = k["gm"] * np.exp(-1j * W * k["gm_delay"])

    # Nodes IN, gate, source, OUT
    nodes = np.array([
        [ycouple, -ycouple, 0, 0],
        [-ycouple, ycouple + ygate + ygs, -ygs, 0],
        [0, -ygs - gm, ygs + ysource + gm + yblock, -yblock],
        [0, 0, -yblock, yblock],
    ])
    y = np.zeros((5, 5), complex)
    y[:2, :2] = reduce_nodes(nodes, [0, 3])
    ports = list(dm.PORT_NODES["buffer"])
    for key, value in BUFFER_COUPLINGS.items():
        row, column = (ports.index(port) for port in key.split("/"))
        y[row, column] = value
    found = dm.buffer_from_ports(y[:2, :2], k["ccouple"], k["cblock"], 0.0, W)
    for name, value in k.items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-6, abs=0), name

    couplings = {"buffer": dm.couplings_from_ports(y, "buffer", W)}
    network = dm.Network()
    network.short(dm.VSS, dm.GROUND)
    dm.add_buffer(network, found, W)
    dm.add_couplings(network, couplings, "buffer", W)
    rebuilt = network.port_matrix([dm.PORT_NODES["buffer"][port] for port in dm.PORT_NODES["buffer"]])
    assert np.allclose(rebuilt, y, rtol=0, atol=1e-9 * np.max(np.abs(y)))


def test_supply_round_trip():
    # A 15 ohm feed, 20 pF bank and 0.3 pF at the pin come back from the leaf's port matrix at VDD and VDDC
    network = dm.Network()
    network.short(dm.VSS, dm.GROUND)
    dm.add_supply(network, leaf(15.0, 20e-12, 0.3e-12), W)
    y = network.port_matrix([dm.VDD, dm.VDDC])
    found = dm.supply_from_ports(y, W)
    say(f"supply leaf: feed {1 / found.gfeed:.4f} ohm, bank {found.cbank * 1e12:.4f} pF, pin {found.cpin * 1e12:.4f} pF")
    assert 1 / found.gfeed == pytest.approx(15.0, rel=1e-9)
    assert found.cbank * 1e12 == pytest.approx(20.0, rel=1e-9, abs=0)
    assert found.cpin * 1e12 == pytest.approx(0.3, rel=1e-9, abs=0)
    assert found.cfeed * 1e15 == pytest.approx(0.0, abs=1e-9)


def test_package_round_trip():
    # The package's Z comes back from its Y, in the order of the wires given
    wires = package(BOND, RBOND, {(WIRES[2], WIRES[0]): 0.21e-9, (WIRES[5], WIRES[6]): 0.3e-9})
    names, matrix = dm.package_matrix(wires, W)
    found = dm.package_from_ports(names, np.linalg.inv(matrix), W)
    for key, value in wires.items():
        assert found[key]["l"] * 1e9 == pytest.approx(value["l"] * 1e9, rel=1e-9, abs=1e-12), key
        assert found[key]["r"] == pytest.approx(value["r"], rel=1e-9, abs=1e-12), key
    with pytest.raises(dm.ModelError, match=r"6-wire matrix, not \(7, 7\)"):
        dm.package_from_ports(names[:6], np.linalg.inv(matrix), W)


def test_package_wire_without_impedance_must_not_couple():
    wires = package(0.0, 0.0, {(WIRES[2], WIRES[0]): 0.2e-9})
    with pytest.raises(dm.ModelError, match="couples"):
        dm.analyse(macro(wires=wires))


def test_couplings_need_the_whole_matrix():
    with pytest.raises(dm.ModelError, match="4-port"):
        dm.couplings_from_ports(np.eye(3, dtype=complex), "core", W)


def test_network_without_ground_fails():
    network = dm.Network()
    network.admittance("a", "b", 1e-3)
    with pytest.raises(dm.ModelError, match="singular"):
        network.solve()


# Reference equation

WEAK = {"vt0": 0.45, "n": 1.5, "m": 1.0, "ispec": 1e3}


def test_charge_inverts():
    for ratio in (1e-4, 0.3, 30.0):
        q = dm.charge(ratio, 1.0)
        assert q * q + q == pytest.approx(ratio, rel=1e-12)


def test_reference_weak_inversion():
    # K ln K / R1 = 5 ln 5 / 474 = 16.977 mS with the body tied to the source
    gm1 = dm.bmr_gm1(474.0, 5, WEAK, 27)
    say(f"weak inversion gm1 {gm1 * 1e3:.3f} mS")
    assert dm.weak_inversion_gm1(474.0, 5) == pytest.approx(16.9772e-3, rel=1e-5)
    assert gm1 == pytest.approx(16.9772e-3, rel=2e-3)

    # With M2's body term (m = n) the weak-inversion gm1 falls by n
    body = dict(WEAK, m=1.5)
    assert dm.bmr_gm1(474.0, 5, body, 27) == pytest.approx(16.9772e-3 / 1.5, rel=2e-3)


def test_reference_moderate_inversion():
    moderate = {"vt0": 0.75, "n": 1.7, "m": 1.175, "ispec": 1.8e-3}
    gm1 = dm.bmr_gm1(474.0, 5, moderate, 27)
    current = dm.bmr_current(474.0, 5, moderate, 27)
    say(f"moderate inversion gm1 {gm1 * 1e3:.3f} mS at I2 {current * 1e6:.1f} uA")
    assert gm1 < 0.8 * dm.weak_inversion_gm1(474.0, 5)

    # Check the root: VGS1 at 5 I2 equals VGS2 at I2 with its source I2 R1 up
    gate1 = dm.gate_voltage(5 * current, 0.0, moderate, 27)
    gate2 = dm.gate_voltage(current, current * 474.0, moderate, 27)
    assert gate1 == pytest.approx(gate2, abs=1e-9)

    # A larger R1 gives less current
    assert dm.bmr_current(570.0, 5, moderate, 27) < current


# Parameter files

def parameters():
    model = macro(core=stage(noise_out=1e-22, cd=2e-12), parts=board(lg=LG, rlg=RLG, ld=16e-9, rld=24.13, cpad=PAD, rshunt=680.0),
                  buffer=dm.Buffer(noise_out=6e-23, **BUFFER_KNOWN), couplings={"core": {"out/vdd": {"g": 3e-3, "c": -5e-14}}},
                  wires=package(BOND, RBOND, {(WIRES[2], WIRES[0]): 0.21e-9}), supply=leaf())
    model.core.cin = 2e-12
    return {"model": dm.to_dict(model)}


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters()))
    model, _ = dm.load_parameters(path)
    assert model.core.gm == 20e-3
    assert model.couplings["core"]["out/vdd"] == {"g": 3e-3, "c": -5e-14}
    assert dm.figures(model)["s21_db"] == pytest.approx(dm.figures(dm.from_dict(parameters()["model"]))["s21_db"], abs=1e-12)


def test_parameters_missing(tmp_path):
    with pytest.raises(dm.ModelError, match="missing"):
        dm.load_parameters(tmp_path / "model_parameters.json")


@pytest.mark.parametrize("text", ["{\"model\": {\"temp\": 27,", "[1, 2]", "\"just a string\""])
def test_parameters_garbled(tmp_path, text):
    path = tmp_path / "model_parameters.json"
    path.write_text(text)
    with pytest.raises(dm.ModelError):
        dm.load_parameters(path)


@pytest.mark.parametrize("change", ["drop", "text", "nan", "bool"])
def test_parameters_bad_value(tmp_path, change):
    data = parameters()
    core = data["model"]["core"]
    if change == "drop":
        del core["gf"]
    else:
        core["gf"] = {"text": "1k", "nan": float("nan"), "bool": True}[change]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(dm.ModelError, match="gf"):
        dm.load_parameters(path)


@pytest.mark.parametrize("change", ["section", "wire", "self", "value"])
def test_parameters_bad_package(tmp_path, change):
    data = parameters()
    wires = data["model"]["package"]
    rfin = entry(WIRES[2], WIRES[2])
    if change == "section":
        del data["model"]["package"]
    elif change == "wire":
        wires["gnd-out/gnd-out"] = {"r": 0.2, "l": 1e-9}
    elif change == "self":
        del wires[rfin]
    else:
        wires[rfin]["l"] = "1n"
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(dm.ModelError, match="package"):
        dm.load_parameters(path)


@pytest.mark.parametrize("change", ["section", "block", "pair", "value"])
def test_parameters_bad_coupling(tmp_path, change):
    data = parameters()
    model = data["model"]
    if change == "section":
        del model["couplings"]
    elif change == "block":
        model["couplings"]["ota"] = {}
    elif change == "pair":
        model["couplings"]["core"]["out/vddo"] = {"g": 0.0, "c": 0.0}
    else:
        model["couplings"]["core"]["out/vdd"]["c"] = "50f"
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(dm.ModelError, match="couplings"):
        dm.load_parameters(path)


def test_no_load_shunt_fails():
    with pytest.raises(dm.ModelError, match="shunt"):
        dm.analyse(macro(parts=board(rshunt=0.0)))


# Bench

def test_netlist_capacitors():
    cells = bench.subcircuits((CASES / "model_tiny_cells.spice").read_text())
    units, plain = bench.capacitors_at(cells, "daubeta_core", "in")
    assert units == [(31.6, 31.6)] and plain == pytest.approx(88e-15, rel=1e-9, abs=0)
    units, plain = bench.capacitors_at(cells, "daubeta_buffer", "out")
    assert units == [(30.0, 30.0), (30.0, 30.0)] and plain == 0
    with pytest.raises(bench.BenchError):
        bench.capacitors_at(cells, "daubeta_ota", "out")


def test_block_ports_follow_the_macro():
    cells = bench.subcircuits((CASES / "model_tiny_cells.spice").read_text())
    deck, top = bench.RF_DECK.read_text(), bench.TOP.read_text()
    core = bench.block_ports(cells, "daubeta_core", deck, top)
    buffer = bench.block_ports(cells, "daubeta_buffer", deck, top)
    say(f"core ports {core}")
    supply = bench.block_ports(cells, "daubeta_supply", deck, top)
    assert core["in"] == "pin_rfin" and core["ldc"] == "ldc" and core["out"] == "xdut.out" and core["vss"] == "vss"
    assert buffer["in"] == "xdut.out" and buffer["out"] == "pin_rfout" and buffer["vddo"] == "vddo" and buffer["vsso"] == "vsso"
    assert core["vdd"] == buffer["vdd"] == supply["vddc"] == "xdut.vddc" and supply["vdd"] == "vdd"
    with pytest.raises(bench.BenchError, match="instances of daubeta"):
        bench.block_ports(cells, "daubeta_core", deck.replace("daubeta\n", "daubeta_old\n"), top)


def test_board_places():
    text = bench.BOARD.read_text()
    wires, ports, shunt = bench.board_parts(text)
    say(f"package wires {wires}")
    assert wires == [(dm.GROUND, dm.VSS), (dm.GROUND, dm.VSSO), (dm.RFIN_BOARD, dm.RFIN), (dm.LDC_BOARD, dm.LDC), (dm.SMA_OUT, dm.RFOUT),
                     (dm.GROUND, dm.VDD), (dm.GROUND, dm.VDDO)]
    assert dict(ports)["rfout_board"] == dm.SMA_OUT and dict(ports)["vdd_board"] == dm.GROUND and shunt[:3] == ["rshunt", "ldc_board", "gnd"]

    say("a board with the RFOUT pad on VSS, without the VDDO wire, without the shunt or with a wire to a stray net must fail")
    with pytest.raises(bench.BenchError, match="rfout and vsso"):
        bench.board_parts(text.replace("xpad_rfout RFOUT VSSO daubeta_pad", "xpad_rfout RFOUT VSS daubeta_pad"))
    unbonded = "\n".join(line for line in text.splitlines() if not line.lower().startswith("lvddo"))
    with pytest.raises(bench.BenchError, match="pins"):
        bench.board_parts(unbonded)
    with pytest.raises(bench.BenchError, match="load shunt"):
        bench.board_parts(text.replace("rshunt ldc_board GND {rshunt}", "rshunt ldc_board vdd_board {rshunt}"))
    with pytest.raises(bench.BenchError, match="series chain"):
        bench.board_parts(text.replace("rrfin rfin_wire RFIN 0.2", "rrfin rfin_wire RFIN 0.2\ncstray rfin_wire GND 1p"))


def test_rf_deck_replaces_cells():
    settings = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    deck = bench.rf_deck(settings, bench.RF_DECK.read_text(), ["vss", "xdut.out"])
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck
    assert f'.include "{bench.BOARD}"' in deck and f'.include "{bench.TOP}"' in deck
    assert "ip/daubeta_core.spice" not in deck and "print v(xdut.out)" in deck
    with pytest.raises(bench.BenchError, match="op line"):
        bench.rf_deck(settings, bench.RF_DECK.read_text().replace("\nop\n", "\n"), ["vss"])
    with pytest.raises(bench.BenchError, match="board.spice"):
        bench.rf_deck(settings, bench.RF_DECK.read_text().replace(".include benches/board.spice", ""), ["vss"])


def test_operating_point_against_vss():
    log = "v(vss) = 2.0e-04\nv(xdut.out) = 7.3e-01\nvdd#branch = -1.0e-03\nvddo#branch = -5.0e-03\n"
    point = bench.operating_point(log, ["vss", "xdut.out"], "vss")
    assert point["xdut.out"] == pytest.approx(0.7298) and point["vss"] == 0 and point["vdd_current"] == pytest.approx(1e-3, rel=1e-9, abs=0)
    with pytest.raises(bench.BenchError, match="xdut.pg"):
        bench.operating_point(log, ["vss", "xdut.pg"], "vss")


def test_garbled_output(tmp_path):
    path = tmp_path / "core_in.txt"
    path.write_text(" frequency v(in) v(in)\n 2.39e9 1 0\n 2.4e9 x 0\n 2.41e9 1 0\n")
    with pytest.raises(bench.BenchError):
        bench.at_hertz(path, ["v(in)"])


def test_failing_deck(tmp_path):
    deck = "deck with a missing include\n.include \"/nonexistent/file.spice\"\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path / "run", "missing.sp", deck)


# Extraction on stand-in cells of known parameters, through ngspice

def standin_extraction(folder):
    settings = {"SIGNOFF_HEADER": str(CASES / "model_standin_header.spice"), "SIGNOFF_NETLIST": str(CASES / "model_standin_cells.spice")}
    cells = bench.subcircuits(Path(settings["SIGNOFF_NETLIST"]).read_text())
    deck, top = bench.RF_DECK.read_text(), bench.TOP.read_text()
    ports = {block: bench.block_ports(cells, f"daubeta_{block}", deck, top) for block in ("core", "buffer", "supply")}
    point = {net: 0.9 for net in bench.deck_nets(*ports.values())}
    point.update({ports["supply"]["vdd"]: 1.8, ports["core"]["vdd"]: 1.78, ports["buffer"]["vddo"]: 1.8, ports["buffer"]["vsso"]: 0.0,
                  ports["core"]["vss"]: 0.0})
    mims, plain = {}, {}
    for group, cell, port in (("cin", "daubeta_core", "in"), ("couple", "daubeta_buffer", "in"), ("block", "daubeta_buffer", "out")):
        mims[group], plain[group] = bench.capacitors_at(cells, cell, port)
    wires, package_ports, shunt = bench.board_parts(bench.BOARD.read_text())
    folders = {name: folder / name for name in ("passives", "core", "buffer", "supply")}
    bench.run_deck(folders["passives"], "passives.sp", bench.passives_deck(settings, mims, package_ports, shunt))
    bench.run_deck(folders["core"], "core.sp", bench.core_deck(settings, ports["core"], point))
    bench.run_deck(folders["buffer"], "buffer.sp", bench.buffer_deck(settings, ports["buffer"], point))
    bench.run_deck(folders["supply"], "supply.sp", bench.supply_deck(settings, ports["supply"], point))
    return bench.reduce_blocks(folders, mims, plain, 27.0, wires, ports)


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    say("extracting the stand-in core, buffer, supply leaf and package with ngspice")
    return standin_extraction(tmp_path_factory.mktemp("standin"))


def mim(width, length):
    return 2e-15 * width * length


def test_standin_board_parts(standin):
    model, _ = standin
    # Lg 5 nH x 1.2 at Q 12, Ld 10 nH x 0.9 at Q 15 and the 560 ohm shunt, from the stand-in header's parameters
    board = model.board
    assert board.lg * 1e9 == pytest.approx(6.0, rel=1e-3, abs=0)
    assert board.rlg == pytest.approx(W * 6e-9 / 12, rel=1e-3, abs=0)
    assert board.ld * 1e9 == pytest.approx(9.0, rel=1e-3, abs=0)
    assert board.rld == pytest.approx(W * 9e-9 / 15, rel=1e-3, abs=0)
    assert board.rshunt == pytest.approx(560.0, rel=1e-6, abs=0)
    assert board.cpad * 1e15 == pytest.approx(100.0, rel=1e-3, abs=0)


def filaments(length, spacing):
    """Mutual inductance of parallel filaments, 0.2 l (ln(2l/d) - 1 + d/l) nH with l and d in mm."""
    return 0.2 * length * (math.log(2 * length / spacing) - 1 + spacing / length)


def test_standin_package(standin):
    # 1.2 mm wires of 12.5 um radius at a 120 um pitch, from the stand-in header; nH throughout
    model, _ = standin
    length, pitch = 1.2, 0.12
    wire = 0.2 * length * (math.log(2 * length / 0.0125) - 0.75)
    near, far = filaments(length, pitch), filaments(length, 2 * pitch)
    names = {wire_: dm.wire_name(*wire_) for wire_ in WIRES}
    vss, vsso, rfin, ldc, rfout, vdd, vddo = (names[wire_] for wire_ in WIRES)
    expected = {
        # A lone wire on the south side, and its neighbours there
        f"{ldc}/{ldc}": (wire, 0.2), f"{ldc}/{vdd}": (near, 0.0), f"{vdd}/{vddo}": (far, 0.0),
        # Two ground pairs at twice the pitch in parallel, the west pair beside RFIN
        f"{vss}/{vss}": ((wire + far) / 4, 0.05), f"{vss}/{rfin}": (near / 2, 0.0), f"{vsso}/{vsso}": ((wire + far) / 2, 0.1),
        f"{vsso}/{rfout}": (near, 0.0), f"{vss}/{vsso}": (0.0, 0.0),
    }
    for key, (inductance, resistance) in expected.items():
        found = model.package[key]
        say(f"stand-in package {key}: {found['l'] * 1e9:.5f} nH against {inductance:.5f} nH, {found['r']:.5f} ohm")
        assert found["l"] * 1e9 == pytest.approx(inductance, rel=1e-6, abs=1e-9), key
        assert found["r"] == pytest.approx(resistance, rel=1e-6, abs=1e-9), key


def test_standin_core(standin):
    model, checks = standin
    core = model.core
    shunt = 1 / (10e3 + 1 / capacitance(100e-12))
    expected = {"cin": mim(31.6, 31.6), "gg1": shunt.real, "cg1": 600e-15 + shunt.imag / W, "gf": 1 / 1.4e3, "gm": 16e-3, "gm1": 16e-3,
                "gout": 1 / 2e3, "cout": 250e-15, "cd": mim(31.6, 31.6), "cldc": 20e-15,
                "noise_g1": dm.thermal(27) * shunt.real, "noise_out": dm.thermal(27) / 2e3}
    for name, value in expected.items():
        say(f"stand-in core {name}: {getattr(core, name):.5g} against {value:.5g}")
        assert getattr(core, name) == pytest.approx(value, rel=1e-3, abs=0), name
    assert abs(core.cf) < 1e-18 and abs(core.gm_delay) < 1e-15 and abs(core.gldc) < 1e-9
    assert checks["core_noise_misfit"] < 1e-6

    # VDD drives 3 mS into OUT and carries 1 pF to VSS and 50 fF to OUT
    couplings = model.couplings["core"]
    assert couplings["out/vdd"]["g"] == pytest.approx(3e-3, rel=1e-3, abs=0)
    assert couplings["out/vdd"]["c"] == pytest.approx(-50e-15, rel=1e-3, abs=0)
    assert couplings["vdd/out"]["c"] == pytest.approx(-50e-15, rel=1e-3, abs=0)
    assert couplings["vdd/vdd"]["c"] == pytest.approx(1.05e-12, rel=1e-3, abs=0)
    assert abs(couplings["vdd/out"]["g"]) < 1e-9 and abs(couplings["in/vdd"]["g"]) < 1e-9


def test_standin_supply(standin):
    # 12 ohm of feed, three 40 x 40 um MIM units and 0.3 pF at the pin, from the stand-in cells
    model, checks = standin
    supply = model.supply
    say(f"stand-in supply: feed {1 / supply.gfeed:.4f} ohm, bank {supply.cbank * 1e12:.4f} pF, pin {supply.cpin * 1e12:.4f} pF")
    assert 1 / supply.gfeed == pytest.approx(12.0, rel=1e-4)
    assert supply.cbank * 1e12 == pytest.approx(3 * mim(40, 40) * 1e12, rel=1e-4, abs=0)
    assert supply.cpin * 1e12 == pytest.approx(0.3, rel=1e-4, abs=0)
    assert abs(supply.cfeed) * 1e15 < 1e-3 and abs(supply.gbank) < 1e-9 and checks["supply_feed_asymmetry"] < 1e-6


def test_standin_buffer(standin):
    model, _ = standin
    buffer = model.buffer
    expected = {"ccouple": mim(16, 16), "ggate": 1 / 20e3, "cgate": 30e-15, "cgs": 40e-15, "gm": 19e-3, "gmb": 3e-3, "csource": 300e-15,
                "cblock": 4 * mim(30, 30)}
    for name, value in expected.items():
        say(f"stand-in buffer {name}: {getattr(buffer, name):.5g} against {value:.5g}")
        assert getattr(buffer, name) == pytest.approx(value, rel=1e-3, abs=0), name
    assert abs(buffer.ggs) < 1e-9 and buffer.noise_out > 0
    couplings = model.couplings["buffer"]
    assert couplings["vsso/vsso"]["g"] > 1e-4
    assert couplings["vdd/vdd"]["c"] == pytest.approx(0.5e-12, rel=1e-3, abs=0)
    assert couplings["vddo/vddo"]["c"] == pytest.approx(2e-12, rel=1e-3, abs=0)
    assert abs(couplings["out/vddo"]["g"]) < 1e-9 and abs(couplings["in/vdd"]["g"]) < 1e-9


def run_bench(tmp_path, **changes):
    settings = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(CASES / "model_missing_models.spice"),
                    SIGNOFF_NETLIST=str(CASES / "model_tiny_cells.spice"), SIGNOFF_TEMP="27", SIGNOFF_CORNER="typical")
    settings.update(changes)
    return subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=settings, capture_output=True, text=True, timeout=300)


def test_bench_fails_on_failed_simulation(tmp_path):
    done = run_bench(tmp_path)
    say(f"bench ended with {done.returncode}: {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode != 0
    assert "ngspice" in done.stderr
    assert "s21_error_db" not in done.stdout


def test_bench_fails_on_missing_netlist(tmp_path):
    done = run_bench(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "s21_error_db" not in done.stdout
