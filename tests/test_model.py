"""Tests of the model and its command bench."""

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


def say(text):
    print(f"[model] {text}", flush=True)


def ideal(gm=20e-3, rf=1e3, rl=500.0, lg=0.0, rlg=0.0, cpad=0.0, noise_out=0.0):
    """A shunt-feedback stage driven through an ideal DC block, with no buffer and no Ld."""
    core = dm.Core(cin=math.inf, gg1=0.0, cg1=0.0, gf=1 / rf, cf=0.0, gm=gm, gm_delay=0.0, gm1=gm, gout=1 / rl, cout=0.0,
                   cd=0.0, cldc=0.0, noise_g1=0.0, noise_out=noise_out, noise_cross_real=0.0, noise_cross_imag=0.0)
    return dm.Daubeta(temp=ROOM, rg1=0.0, rg3=0.0, input=dm.InputNetwork(cpad=cpad, lg=lg, rlg=rlg), core=core, load=None, buffer=None)


# Shunt-feedback stage, worked by hand for Gm = 20 mS, Rf = 1 kohm, RL = 500 ohm, Rs = 50 ohm

def test_gain_from_gate():
    # (1 - 20) 500 / 1500
    assert dm.shunt_feedback_gain(20e-3, 1e3, 500.0) == pytest.approx(-6.333333, rel=1e-6)


def test_input_resistance():
    # (1000 + 500) / (1 + 10)
    admittance = dm.input_admittance(0.0, 1e-3, 20e-3, 1 / 500)
    say(f"input resistance {1 / admittance.real:.4f} ohm")
    assert 1 / admittance == pytest.approx(136.3636, rel=1e-6)


def test_stage_s21_sign_and_size():
    # 2 x 136.36 / 186.36 x -6.3333
    result = dm.analyse(ideal())
    say(f"S21 of the ideal stage {result['s21']:.5f}")
    assert result["s21"] == pytest.approx(-9.268293, rel=1e-6)
    assert dm.analyse(ideal(rl=1e3))["s21"].real < result["s21"].real


def test_stage_noise_factor():
    # F = 1 + Rs/Rf ((1 + Gm Rs)/(Gm Rs - Rs/Rf))^2 + gamma/(Gm Rs) ((1 + Rs/Rf)/(1 - 1/(Gm Rf)))^2 = 1 + 0.221607 + 1.221607
    drain = 4 * dm.BOLTZMANN * dm.T0 * 20e-3
    result = dm.analyse(ideal(noise_out=drain))
    say(f"noise factor {result['noise_factor']:.6f}, shares {result['shares']}")
    assert result["shares"]["rf"] == pytest.approx(0.221607, rel=1e-5)
    assert result["shares"]["out"] == pytest.approx(1.221607, rel=1e-5)
    assert result["noise_factor"] == pytest.approx(2.443213, rel=1e-5)

    # The load carries no noise of its own, so it does not enter F
    assert dm.analyse(ideal(rl=2e3, noise_out=drain))["noise_factor"] == pytest.approx(2.443213, rel=1e-5)


# Series inductor

def test_lossless_inductor():
    impedance = dm.inductor(8e-9, 0.0, W)
    assert impedance == pytest.approx(120.6372j, rel=1e-6)
    assert dm.analyse(ideal(lg=8e-9))["shares"]["lg"] == 0


def test_lossy_inductor():
    # Q = 10 at 2.4 GHz gives 12.06 ohm, whose noise adds r/Rs at T0
    loss = 2 * math.pi * 2.4e9 * 8e-9 / 10
    assert dm.quality(8e-9, loss, W) == pytest.approx(10.0, rel=1e-9)
    assert dm.inductor(8e-9, loss, W) == pytest.approx(12.06372 + 120.6372j, rel=1e-6)
    share = dm.analyse(ideal(lg=8e-9, rlg=loss))["shares"]["lg"]
    say(f"Lg loss share {share:.6f}")
    assert share == pytest.approx(loss / 50, rel=1e-9)


def test_pad_raises_lg_noise():
    # |1 + j w Cpad Rs|^2 = 1 + 0.075398^2 for 100 fF
    loss = 12.06372
    share = dm.analyse(ideal(lg=8e-9, rlg=loss, cpad=100e-15))["shares"]["lg"]
    assert share == pytest.approx(loss / 50 * 1.0056849, rel=1e-6)


# Buffer

def test_follower_gain():
    # 20 / (20 + 3 + 20)
    assert dm.follower_gain(20e-3, 3e-3, 50.0) == pytest.approx(0.4651163, rel=1e-6)
    buffer = dm.Buffer(ccouple=math.inf, ggate=0.0, cgate=0.0, ggs=0.0, cgs=0.0, gm=20e-3, gm_delay=0.0, gmb=3e-3, csource=0.0,
                       cblock=math.inf, noise_out=0.0)
    gain, admittance = dm.buffer_response(buffer, W)
    assert gain == pytest.approx(0.4651163, rel=1e-6)
    assert admittance == 0


# Parameters from port admittances

def test_strip_series_resistor():
    # A 100 ohm series resistor less 30 ohm at port 1 and 20 ohm at port 2 leaves 50 ohm
    y = np.array([[1, -1], [-1, 1]]) / 100
    inner = dm.strip_series(y, 30.0, 20.0)
    assert inner == pytest.approx(np.array([[1, -1], [-1, 1]]) / 50, rel=1e-9)


def test_core_round_trip():
    known = dict(cin=2e-12, gg1=1e-4, cg1=600e-15, gf=1 / 1400, cf=-5e-15, gm=16e-3, gm_delay=35e-12, gout=5e-4, cout=200e-15)
    yg = known["gg1"] + 1j * W * known["cg1"]
    yf = known["gf"] + 1j * W * known["cf"]
    gm = known["gm"] * np.exp(-1j * W * known["gm_delay"])
    yo = known["gout"] + 1j * W * known["cout"]
    inner = np.array([[yg + yf, -yf], [gm - yf, yo + yf]])
    outer = dm.y_from_abcd(dm.series_abcd(1 / (1j * W * known["cin"])) @ dm.abcd_from_y(inner))

    # Add Cd of 2 pF to LDC, with 20 fF from LDC to ground
    ycd, ycldc = 1j * W * 2e-12, 1j * W * 20e-15
    y = np.zeros((3, 3), complex)
    y[:2, :2] = outer
    y[1, 1] += ycd
    y[1, 2] = y[2, 1] = -ycd
    y[2, 2] = ycd + ycldc
    core = dm.core_from_ports(y, known["cin"], 12e-3, W)
    for name, value in known.items():
        assert getattr(core, name) == pytest.approx(value, rel=1e-6), name
    assert core.cd == pytest.approx(2e-12, rel=1e-9)
    assert core.cldc == pytest.approx(20e-15, rel=1e-6)


def test_buffer_round_trip():
    known = dict(ccouple=0.5e-12, ggate=5e-5, cgate=30e-15, ggs=0.0, cgs=40e-15, gm=19e-3, gm_delay=1e-12, gmb=3e-3, csource=300e-15,
                 cblock=7.2e-12)
    buffer = dm.Buffer(noise_out=0.0, **known)
    ygate = known["ggate"] + 1j * W * known["cgate"]
    ygs = 1j * W * known["cgs"]
    gm = known["gm"] * np.exp(-1j * W * known["gm_delay"])
    ysource = known["gmb"] + 1j * W * known["csource"]
    inner = np.array([[ygate + ygs, -ygs], [-ygs - gm, ygs + ysource + gm]])
    abcd = dm.series_abcd(1 / (1j * W * known["ccouple"])) @ dm.abcd_from_y(inner) @ dm.series_abcd(1 / (1j * W * known["cblock"]))
    found = dm.buffer_from_ports(dm.y_from_abcd(abcd), known["ccouple"], known["cblock"], 0.0, W)
    for name, value in known.items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-6, abs=1e-15), name

    # The gain into 50 ohm falls below the bare follower's, because of the divider and the DC block
    gain, _ = dm.buffer_response(buffer, W)
    assert 0.3 < abs(gain) < dm.follower_gain(19e-3, 3e-3, 50.0)


def test_core_noise_recovers_sources():
    core = dm.Core(cin=2e-12, gg1=1e-4, cg1=600e-15, gf=1 / 1400, cf=0.0, gm=16e-3, gm_delay=35e-12, gm1=12e-3, gout=5e-4, cout=200e-15,
                   cd=0.0, cldc=0.0, noise_g1=0.0, noise_out=0.0, noise_cross_real=0.0, noise_cross_imag=0.0)
    truth = {"noise_g1": 8e-24, "noise_out": 4e-22, "noise_cross_real": -8e-24, "noise_cross_imag": 1.3e-23}
    cases = [(dm.inductor(l, r, W), 1 / 100) for r, l in bench.CORE_NOISE_INPUTS]
    densities = []
    for zin, yout in cases:
        transfer = np.linalg.inv(dm.core_matrix(core, dm.through_cin(core, zin, W), yout, W))
        a, b = transfer[1, 0], transfer[1, 1]
        cross = complex(truth["noise_cross_real"], truth["noise_cross_imag"])
        densities.append(abs(a) ** 2 * truth["noise_g1"] + abs(b) ** 2 * truth["noise_out"] + 2 * (a * np.conj(b) * cross).real
                         + dm.thermal(27) * core.gf * abs(a - b) ** 2)
    found, misfit = dm.core_noise(core, cases, densities, 27, W)
    assert misfit < 1e-9
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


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
    model = ideal(noise_out=1e-22)
    model.core.cin = 2e-12
    model.load = dm.Load(ld=16e-9, rld=24.13)
    model.buffer = dm.Buffer(ccouple=0.5e-12, ggate=5e-5, cgate=30e-15, ggs=0.0, cgs=40e-15, gm=19e-3, gm_delay=1e-12, gmb=3e-3,
                             csource=300e-15, cblock=7.2e-12, noise_out=6e-19)
    return {"model": dm.to_dict(model)}


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters()))
    model, _ = dm.load_parameters(path)
    assert model.core.gm == 20e-3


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


# Bench

def test_netlist_capacitors():
    cells = bench.subcircuits((CASES / "model_tiny_cells.spice").read_text())
    units, plain = bench.capacitors_at(cells, "daubeta_core", "in")
    assert units == [(31.6, 31.6)] and plain == pytest.approx(88e-15)
    units, plain = bench.capacitors_at(cells, "daubeta_buffer", "out")
    assert units == [(30.0, 30.0), (30.0, 30.0)] and plain == 0
    with pytest.raises(bench.BenchError):
        bench.capacitors_at(cells, "daubeta_ota", "out")


def test_rf_deck_replaces_cells():
    settings = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    deck = bench.rf_deck(settings, bench.RF_DECK.read_text())
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck
    assert "ip/daubeta_core.spice" not in deck and "print v(xdut.out)" in deck
    with pytest.raises(bench.BenchError, match="op line"):
        bench.rf_deck(settings, bench.RF_DECK.read_text().replace("\nop\n", "\n"))


def test_garbled_output(tmp_path):
    path = tmp_path / "core_in.txt"
    path.write_text(" frequency v(in) v(in)\n 2.39e9 1 0\n 2.4e9 x 0\n 2.41e9 1 0\n")
    with pytest.raises(bench.BenchError):
        bench.at_hertz(path, ["v(in)"])


def test_failing_deck(tmp_path):
    deck = "deck with a missing include\n.include \"/nonexistent/file.spice\"\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path / "run", "missing.sp", deck)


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
