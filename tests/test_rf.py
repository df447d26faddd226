"""Tests of the rf bench and its reduction."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import rf  # noqa: E402
from spice_run import run_deck  # noqa: E402

DECK = ROOT / "benches" / "rf.sp"
INCLUDE = ".include ip/daubeta.spice"
BOARD = ".include benches/board.spice"
Z0 = 50.0
KELVIN = 273.15


# Core and buffer loads of the stand-in, 1 mA and 2 mA at 1.8 V
CORE_OHMS = 1800.0
BUFFER_OHMS = 900.0


def say(text):
    print(f"[rf] {text}", flush=True)


def matched_pi(loss_db):
    gain = 10 ** (loss_db / 20)
    shunt = Z0 * (gain + 1) / (gain - 1)
    return shunt, Z0 * (gain**2 - 1) / (2 * gain), shunt


# Stand-in pads, as shunt at RFIN, series, shunt at RFOUT in ohms, and temperature in C
CASES = {
    "pad_6db_t0": (matched_pi(6.0), 16.85),
    "pad_6db_hot": (matched_pi(6.0), 85.0),
    "pi_mismatched": ((200.0, 30.0, 80.0), 27.0),
}


def stand_in(shunt_in, series, shunt_out):
    return f"""\
.subckt daubeta VDD VDDO VSS VSSO RFIN LDC RFOUT PD
rcore VDD VSS {CORE_OHMS!r}
rbuffer VDDO VSSO {BUFFER_OHMS!r}
rin RFIN VSS {shunt_in!r}
rseries RFIN RFOUT {series!r}
rout RFOUT VSS {shunt_out!r}
rpd PD VSS 1meg
rldc LDC VSS 1meg
rpg pg VSS 1meg
rout_node out VSS 1meg
rfbp fbp VSS 1meg
rnc nc VSS 1meg
xcore VSS daubeta_stand_in_core
.ends

* Holds the node that the bench's nodesets name inside the core
.subckt daubeta_stand_in_core VSS
rnc2 nc2 VSS 1meg
.ends
"""


# The board's ports joined straight to the macro's pins
STRAIGHT_BOARD = """\
.subckt daubeta_board SUPPLY SUPPLYO GND SMA_IN SMA_OUT VDD VDDO VSS VSSO RFIN LDC RFOUT
vsupply SUPPLY VDD 0
vsupplyo SUPPLYO VDDO 0
vground GND VSS 0
vgroundo GND VSSO 0
vrfin SMA_IN RFIN 0
vrfout RFOUT SMA_OUT 0
.ends
"""


def expected_s(shunt_in, series, shunt_out):
    """S-matrix of the pi pad from its ABCD matrix."""
    abcd = np.array([[1, 0], [1 / shunt_in, 1]]) @ np.array([[1, series], [0, 1]]) @ np.array([[1, 0], [1 / shunt_out, 1]])
    (a, b), (c, d) = abcd
    denominator = a + b / Z0 + c * Z0 + d
    return np.array([[a + b / Z0 - c * Z0 - d, 2 * (a * d - b * c)], [2, -a + b / Z0 - c * Z0 + d]]) / denominator


def expected_nf_db(s, celsius):
    """A passive two-port at T fed from a matched source at T0 has F = 1 + (1/GA - 1) T/T0."""
    available_gain = abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)
    return 10 * math.log10(1 + (1 / available_gain - 1) * (celsius + KELVIN) / rf.T0)


def expected_mu(s):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def figures_of(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text)}


def reduction(folder):
    return subprocess.run([sys.executable, "-m", "rfmeas.rf", str(folder)], cwd=ROOT, capture_output=True, text=True)


def run_bench(folder, pad, celsius):
    """Run the rf deck on a stand-in pad in its own folder, as the sign-off tool would. Returns the ngspice figures."""
    deck = DECK.read_text()
    assert deck.count(INCLUDE + "\n") == 1, f"{DECK} should include the macro exactly once"
    deck = deck.replace(INCLUDE + "\n", stand_in(*pad) + f".param vdd=1.8\n.temp {celsius}\n")

    # Replace the board by straight connections and drop the blocks, which the stand-in does not use
    assert deck.count(BOARD + "\n") == 1, f"{DECK} should include the board exactly once"
    deck = deck.replace(BOARD + "\n", STRAIGHT_BOARD)
    deck = re.sub(r"(?m)^\.include ip/daubeta_\w+\.spice\n", "", deck)
    stdout, log = run_deck(folder, "rf.sp", deck)
    assert f"TEMP = {celsius:.6f}" in log, f"the deck did not run at {celsius} C"
    return figures_of(stdout)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("rf")
    found = {}
    for name, (pad, celsius) in CASES.items():
        say(f"running the rf deck on {name} at {celsius} C")
        found[name] = base / name, run_bench(base / name, pad, celsius)
    return found


@pytest.mark.parametrize("name", CASES)
def test_pad(runs, name):
    folder, spice = runs[name]
    pad, celsius = CASES[name]
    s = expected_s(*pad)
    say(f"{name}: core_ma = {spice.get('core_ma')}")
    assert spice["core_ma"] == pytest.approx(1.8 / CORE_OHMS * 1e3, rel=1e-6)

    done = reduction(folder)
    say(f"{name}: reduction printed {done.stdout.split()}")
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert set(figures) == {"s21_db", "s11_db", "s22_db", "s12_db", "nf_db", "mu_min", "mu_min_ghz", "mu_wide_min",
                            "mu_wide_ghz", "low_band_db", "low_band_ghz"}

    # Check the printed figures
    for key, (row, column) in {"s11_db": (0, 0), "s21_db": (1, 0), "s12_db": (0, 1), "s22_db": (1, 1)}.items():
        if abs(s[row, column]) > 1e-6:
            assert figures[key] == pytest.approx(20 * math.log10(abs(s[row, column])), abs=1e-3), key
        else:
            assert figures[key] < -100, key
    assert figures["nf_db"] == pytest.approx(expected_nf_db(s, celsius), abs=5e-3)
    assert figures["mu_min"] == pytest.approx(expected_mu(s), rel=1e-4)
    assert figures["mu_wide_min"] == pytest.approx(expected_mu(s), rel=1e-4)
    assert figures["low_band_db"] == pytest.approx(0, abs=1e-3)

    # Check the complex S-matrix in the Touchstone file
    network = skrf.Network(str(folder / "daubeta.s2p"))
    index = np.argmin(abs(network.f - rf.MEASURE_HZ))
    assert network.f[index] == pytest.approx(rf.MEASURE_HZ, rel=1e-6)
    assert np.allclose(network.s[index], s, atol=1e-5), f"{network.s[index]} against {s}"


def test_known_loss(runs):
    loss = 10 ** 0.6
    for name, celsius in (("pad_6db_t0", 16.85), ("pad_6db_hot", 85.0)):
        figures = figures_of(reduction(runs[name][0]).stdout)
        say(f"{name}: s21_db = {figures['s21_db']}, nf_db = {figures['nf_db']}")
        assert figures["s21_db"] == pytest.approx(-6.0, abs=1e-3)
        assert figures["nf_db"] == pytest.approx(10 * math.log10(1 + (loss - 1) * (celsius + KELVIN) / rf.T0), abs=5e-3)
    assert figures["nf_db"] > 6.5


def swap_ports(folder):
    first, second = folder / rf.PORT_FILES[1], folder / rf.PORT_FILES[2]
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)


def drop_noise(folder):
    (folder / rf.NOISE_FILE).unlink()


def garble_port2(folder):
    path = folder / rf.PORT_FILES[2]
    lines = path.read_text().splitlines()
    lines[5] = lines[5][: len(lines[5]) // 2] + " ngspice"
    path.write_text("\n".join(lines) + "\n")


def empty_port1(folder):
    (folder / rf.PORT_FILES[1]).write_text("")


def nan_in_port1(folder):
    path = folder / rf.PORT_FILES[1]
    lines = path.read_text().splitlines()
    words = lines[10].split()
    words[-1] = "nan"
    lines[10] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def cut_band(folder):
    for port in (1, 2):
        path = folder / rf.PORT_FILES[port]
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-20]) + "\n")


# Two points less at either end leave the sweep at 28.8 GHz or from 1.02 MHz
def cut_top(folder):
    for port in (1, 2):
        path = folder / rf.PORT_FILES[port]
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-2]) + "\n")


def cut_bottom(folder):
    for port in (1, 2):
        path = folder / rf.PORT_FILES[port]
        lines = path.read_text().splitlines()
        path.write_text("\n".join([lines[0], *lines[3:]]) + "\n")


def scale_inoise(folder):
    path = folder / rf.NOISE_FILE
    lines = path.read_text().splitlines()
    rows = [" ".join(f"{value:.9e}" for value in (float(f), float(o), 1.5 * float(i))) for f, o, i in (line.split() for line in lines[1:])]
    path.write_text("\n".join([lines[0], *rows]) + "\n")


FAULTS = {
    swap_ports: "swapped",
    drop_noise: "missing",
    garble_port2: "not a row of numbers",
    empty_port1: "no data",
    nan_in_port1: "NaN",
    cut_band: "short of",
    cut_top: "short of",
    cut_bottom: "short of",
    scale_inoise: "gain",
}


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.__name__)
def test_fault_fails(runs, tmp_path, fault):
    folder = tmp_path / "run"
    shutil.copytree(runs["pad_6db_t0"][0], folder)
    fault(folder)
    done = reduction(folder)
    say(f"{fault.__name__}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert FAULTS[fault] in done.stderr
    assert not figures_of(done.stdout)


def test_no_folder():
    done = subprocess.run([sys.executable, "-m", "rfmeas.rf"], cwd=ROOT, capture_output=True, text=True,
                          env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    say(f"no folder: exit {done.returncode}")
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_mu_min_takes_least(order):
    low, high = expected_s(200.0, 30.0, 80.0), expected_s(*matched_pi(6.0))
    pair = [low, high] if order == "low_first" else [high, low]
    frequency = np.array([1e9, 2e9])
    value, hertz = rf.mu_min(frequency, np.array(pair))
    say(f"mu_min {order}: {value:.5f} at {hertz / 1e9:g} GHz")
    assert expected_mu(low) < expected_mu(high) - 1
    assert value == pytest.approx(expected_mu(low), rel=1e-9)
    assert hertz == (1e9 if order == "low_first" else 2e9)


def test_mu_min_band():
    frequency = np.array([0.05e9, 1e9, 12e9])
    s = np.array([expected_s(200.0, 30.0, 80.0), expected_s(*matched_pi(6.0)), expected_s(200.0, 30.0, 80.0)])
    say("mu_min ignores points outside 0.1 to 10 GHz")
    value, hertz = rf.mu_min(frequency, s)
    assert value == pytest.approx(expected_mu(s[1]), rel=1e-9)
    assert hertz == 1e9


# Synthetic runs on the bench's own sweep, 100 points a decade with 2.4 GHz on a point
SWEEP_HZ = 977712.666673 * 10 ** (np.arange(450) / 100)
OLD_SWEEP_HZ = 97.7712666673e6 * 10 ** (np.arange(202) / 100)


def nearest(frequency, hertz):
    return int(np.argmin(abs(frequency - hertz)))


def unilateral(frequency, s21=2.0, s22=0.5):
    """S11 = S12 = 0, so mu is exactly 1/|S22| at every point."""
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    return s


def write_run(folder, frequency, s, referred=1e-9):
    """Port and noise files as the deck writes them, from a given S-matrix and a given input-referred noise."""
    folder.mkdir(parents=True)
    header = " frequency " + " ".join(f"{name} {name}" for name in ("v(emf1)", "v(emf2)", "v(rfin)", "v(rfout)"))
    for port in (1, 2):
        emf = np.zeros((len(frequency), 2), complex)
        emf[:, port - 1] = 1
        terminal = s[:, :, port - 1] / 2
        terminal[:, port - 1] += 0.5
        rows = []
        for index, hertz in enumerate(frequency):
            values = [*emf[index], *terminal[index]]
            rows.append(f"{hertz:.10e} " + " ".join(f"{value.real:.10e} {value.imag:.10e}" for value in values))
        (folder / rf.PORT_FILES[port]).write_text("\n".join([header, *rows]) + "\n")

    gain = abs(s[nearest(frequency, rf.MEASURE_HZ), 1, 0]) / 2
    noise = [f"{hertz:.10e} {gain * referred:.10e} {referred:.10e}" for hertz in np.linspace(0.4e9, 4.4e9, 41)]
    (folder / rf.NOISE_FILE).write_text("\n".join([" frequency onoise_spectrum inoise_spectrum", *noise]) + "\n")


def test_mu_wide_known(tmp_path):
    s = unilateral(SWEEP_HZ)
    dip, inside = nearest(SWEEP_HZ, 18.9e9), nearest(SWEEP_HZ, 3e9)
    s[dip, 1, 1] = 1.25
    s[inside, 1, 1] = 1 / 1.5
    write_run(tmp_path / "run", SWEEP_HZ, s)
    figures = rf.reduce(tmp_path / "run")
    say(f"mu_min = {figures['mu_min']:.5f} at {figures['mu_min_ghz']:.4g} GHz, "
        f"mu_wide_min = {figures['mu_wide_min']:.5f} at {figures['mu_wide_ghz']:.4g} GHz")
    assert figures["mu_min"] == pytest.approx(1.5, rel=1e-6)
    assert figures["mu_min_ghz"] == pytest.approx(SWEEP_HZ[inside] / 1e9, rel=1e-9)
    assert figures["mu_wide_min"] == pytest.approx(0.8, rel=1e-6)
    assert figures["mu_wide_ghz"] == pytest.approx(SWEEP_HZ[dip] / 1e9, rel=1e-9)
    assert figures["mu_wide_ghz"] == pytest.approx(18.9, rel=0.02)


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_mu_wide_takes_least(tmp_path, order):
    s = unilateral(SWEEP_HZ)
    first, second = nearest(SWEEP_HZ, 12e9), nearest(SWEEP_HZ, 25e9)
    least = first if order == "low_first" else second
    s[first, 1, 1], s[second, 1, 1] = (1.25, 1 / 0.9) if order == "low_first" else (1 / 0.9, 1.25)
    write_run(tmp_path / "run", SWEEP_HZ, s)
    figures = rf.reduce(tmp_path / "run")
    say(f"mu_wide_min {order}: {figures['mu_wide_min']:.5f} at {figures['mu_wide_ghz']:.4g} GHz")
    assert figures["mu_wide_min"] == pytest.approx(0.8, rel=1e-6)
    assert figures["mu_wide_ghz"] == pytest.approx(SWEEP_HZ[least] / 1e9, rel=1e-9)
    assert figures["mu_min"] == pytest.approx(2.0, rel=1e-6)


def test_mu_wide_reads_lower_edge(tmp_path):
    s = unilateral(SWEEP_HZ)
    edge = nearest(SWEEP_HZ, 1e6)
    s[edge, 1, 1] = 1 / 0.95
    write_run(tmp_path / "run", SWEEP_HZ, s)
    figures = rf.reduce(tmp_path / "run")
    say(f"mu_wide_min at the lower edge: {figures['mu_wide_min']:.5f} at {figures['mu_wide_ghz'] * 1e3:.4g} MHz")
    assert SWEEP_HZ[edge] == pytest.approx(1.0005e6, rel=1e-4)
    assert figures["mu_wide_min"] == pytest.approx(0.95, rel=1e-6)


def test_low_band_known(tmp_path):
    s = unilateral(SWEEP_HZ)
    peak = nearest(SWEEP_HZ, 0.22e9)
    s[(SWEEP_HZ >= 0.1e9 * 0.999) & (SWEEP_HZ <= 1e9 * 1.001), 1, 0] = 0.5
    s[peak, 1, 0] = 1.0

    # Gain outside 0.1 to 1 GHz, higher than the band's, must be left out
    s[nearest(SWEEP_HZ, 50e6), 1, 0] = 4.0
    s[nearest(SWEEP_HZ, 1.5e9), 1, 0] = 4.0
    write_run(tmp_path / "run", SWEEP_HZ, s)
    figures = rf.reduce(tmp_path / "run")
    say(f"low_band_db = {figures['low_band_db']:.4f} at {figures['low_band_ghz']:.4g} GHz")
    assert figures["s21_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert figures["low_band_db"] == pytest.approx(-20 * math.log10(2), abs=1e-6)
    assert figures["low_band_ghz"] == pytest.approx(SWEEP_HZ[peak] / 1e9, rel=1e-9)


@pytest.mark.parametrize("order", ["high_first", "high_last"])
def test_low_band_takes_highest(tmp_path, order):
    s = unilateral(SWEEP_HZ, s21=4.0)
    first, second = nearest(SWEEP_HZ, 0.2e9), nearest(SWEEP_HZ, 0.8e9)
    highest = first if order == "high_first" else second
    s[(SWEEP_HZ >= 0.1e9 * 0.999) & (SWEEP_HZ <= 1e9 * 1.001), 1, 0] = 0.1
    s[first, 1, 0], s[second, 1, 0] = (2.0, 1.0) if order == "high_first" else (1.0, 2.0)
    write_run(tmp_path / "run", SWEEP_HZ, s)
    figures = rf.reduce(tmp_path / "run")
    say(f"low_band_db {order}: {figures['low_band_db']:.4f} at {figures['low_band_ghz']:.4g} GHz")
    assert figures["low_band_db"] == pytest.approx(-20 * math.log10(2), abs=1e-6)
    assert figures["low_band_ghz"] == pytest.approx(SWEEP_HZ[highest] / 1e9, rel=1e-9)


@pytest.mark.parametrize("sweep", ["old_band", "to_28ghz", "from_1p5mhz"])
def test_short_sweep_fails(tmp_path, sweep):
    frequency = {"old_band": OLD_SWEEP_HZ, "to_28ghz": SWEEP_HZ[SWEEP_HZ < 28e9], "from_1p5mhz": SWEEP_HZ[SWEEP_HZ > 1.5e6]}[sweep]
    write_run(tmp_path / "run", frequency, unilateral(frequency))
    done = reduction(tmp_path / "run")
    say(f"{sweep}: {frequency[0] / 1e6:.4g} MHz to {frequency[-1] / 1e9:.4g} GHz, exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert "short of" in done.stderr
    assert not figures_of(done.stdout)
