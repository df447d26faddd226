"""Tests of the linearity model's reduction."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, linearity  # noqa: E402
from rfmeas.wrdata import ReductionError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# Inverting and non-inverting cubics that compress, and one that expands
CUBICS = {
    "inverting": (-7.0, 20.0, 250.0),
    "follower": (0.4, 0.1, -0.25),
    "expanding": (0.4, 0.1, 0.25),
}


def say(text):
    print(f"[linearity] {text}", flush=True)


def write_record(path, amplitude, a1, a2, a3, lag=0.0):
    """A record of a memoryless cubic driven at the test frequency, as the block decks write it."""
    time = np.arange(linearity.SETTLE_S - 1e-9, linearity.SETTLE_S + linearity.WINDOW_S + linearity.STEP_S / 2, linearity.STEP_S)
    source = 0.2 + amplitude * np.cos(2 * math.pi * linearity.TEST_HZ * time)
    signal = amplitude * np.cos(2 * math.pi * linearity.TEST_HZ * (time - lag))
    output = 0.7 + a1 * signal + a2 * signal**2 + a3 * signal**3
    lines = ["time v(in) v(out)"] + [f"{t:.12e} {x:.12e} {y:.12e}" for t, x, y in zip(time, source, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def records(folder, cubic, amplitudes, lag=0.0):
    return [write_record(folder / f"cubic_{amplitude:g}.txt", amplitude, *cubic, lag=lag) for amplitude in amplitudes]


@pytest.mark.parametrize("name", ["inverting", "follower", "expanding"])
def test_known_cubic(tmp_path, name):
    a1, a2, a3 = CUBICS[name]
    amplitudes = [0.004, 0.008, 0.016, 0.024, 0.032, 0.048] if name == "inverting" else [0.02, 0.04, 0.08, 0.12, 0.16, 0.2]
    found = linearity.polynomial(records(tmp_path, CUBICS[name], amplitudes))
    say(f"{name}: a1 {found['a1']:.5g}, a2 {found['a2']:.5g}, a3 {found['a3']:.5g}")
    assert found["a1"] == pytest.approx(a1, rel=1e-4)
    assert found["a2"] == pytest.approx(a2, rel=1e-3)
    assert found["a3"] == pytest.approx(a3, rel=1e-3)


def test_known_intercept():
    a1, _, a3 = CUBICS["inverting"]
    amplitude = linearity.iip3_amplitude(a1, a3)
    say(f"IIP3 of the inverting cubic at {amplitude:.5f} V")

    # Check that the extrapolated tone and IM3 meet there
    assert abs(a1) * amplitude == pytest.approx(0.75 * abs(a3) * amplitude**3, rel=1e-9)
    assert amplitude == pytest.approx(0.193218, rel=1e-5)


def test_known_compression():
    a1, _, a3 = CUBICS["follower"]
    amplitude = linearity.compression_amplitude(a1, a3)
    say(f"1 dB compression of the follower cubic at {amplitude:.5f} V")

    # Check the describing function of the cubic there
    gain = a1 + 0.75 * a3 * amplitude**2
    assert 20 * math.log10(gain / a1) == pytest.approx(-1.0, abs=1e-9)
    assert amplitude == pytest.approx(math.sqrt(0.145 * a1 / -a3), rel=2e-3)


@pytest.mark.parametrize("name", ["inverting", "follower"])
def test_swept_compression(tmp_path, name):
    a1, a2, a3 = CUBICS[name]
    expected = linearity.compression_amplitude(a1, a3)
    amplitudes = np.linspace(0.2, 1.6, 15) * expected
    found = linearity.polynomial(records(tmp_path, CUBICS[name], amplitudes))
    say(f"{name}: swept 1 dB point {found['swept_1db']:.5f} V against {expected:.5f} V")
    assert found["swept_1db"] == pytest.approx(expected, rel=0.01)


def test_expansion_has_no_compression():
    a1, _, a3 = CUBICS["expanding"]
    say("an expanding cubic must give no 1 dB point")
    assert linearity.compression_amplitude(a1, a3) is None
    assert linearity.compression_amplitude(-a1, -a3) is None
    assert linearity.compression_amplitude(a1, -a3) is not None


def test_lag_keeps_coefficients(tmp_path):
    a1, a2, a3 = CUBICS["follower"]
    say("a delay after the cubic must leave its coefficients")
    found = linearity.polynomial(records(tmp_path, CUBICS["follower"], [0.02, 0.04, 0.08, 0.12, 0.16, 0.2], lag=5e-12))
    assert found["a1"] == pytest.approx(a1, rel=1e-4)
    assert found["a3"] == pytest.approx(a3, rel=1e-3)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_cascade(order):
    first, second = order
    say(f"cascade of {first} V and {second} V after a gain of 3")
    expected = 1 / math.sqrt(1 / first**2 + 9 / second**2)
    assert linearity.cascade(first, 3.0, second) == pytest.approx(expected, rel=1e-12)
    assert linearity.cascade(first, 3.0, 1e12) == pytest.approx(first, rel=1e-9)


def test_source_power():
    say("1 V at IN behind a gain of 0.5 is 10 dBm available")
    assert linearity.source_dbm(1.0, 0.5) == pytest.approx(10.0, abs=1e-9)
    assert linearity.load_dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)


def test_choose_load():
    gains = {f"gain_{load:g}": 1 + math.log10(load) for load in linearity.LOADS}
    say("the load is found between the tried resistances")
    assert linearity.choose_load(gains, 1 + math.log10(300)) == pytest.approx(300, rel=1e-6)
    with pytest.raises(linearity.LinearityError):
        linearity.choose_load(gains, 100.0)
    falling = {f"gain_{load:g}": -math.log10(load) for load in linearity.LOADS}
    with pytest.raises(linearity.LinearityError):
        linearity.choose_load(falling, -2.0)


def test_missing_record(tmp_path):
    say("a missing record must fail")
    written = records(tmp_path, CUBICS["follower"], [0.02, 0.04, 0.08])
    with pytest.raises(ReductionError):
        linearity.polynomial(written + [tmp_path / "absent.txt"])


def test_garbled_record(tmp_path):
    say("a garbled record must fail")
    written = records(tmp_path, CUBICS["follower"], [0.02, 0.04, 0.08, 0.12])
    text = written[1].read_text().splitlines()
    text[40] = "1.0e-08 garbled"
    written[1].write_text("\n".join(text) + "\n")
    with pytest.raises(ReductionError):
        linearity.polynomial(written)


def test_short_record(tmp_path):
    say("a record that misses the window must fail")
    path = tmp_path / "short.txt"
    time = np.arange(0, linearity.SETTLE_S, linearity.STEP_S)
    path.write_text("time v(in) v(out)\n" + "\n".join(f"{t:.12e} 0 0" for t in time) + "\n")
    with pytest.raises(ReductionError):
        linearity.polynomial([path, path, path])


def test_table_differences():
    from rfmeas import linearity as runner

    printed = ("linearity typical: iip3_dbm=-12.0, p1db_dbm=-22.0\n"
               "linearity fast_hot: iip3_dbm=-10.5, p1db_dbm=-20.25\n"
               "twotone typical: iip3_dbm=-9.0\nNot a sign-off.\n")
    model = runner.parse(printed, "linearity")
    say("the table gives the model less the transistors at typical alone")
    assert model == {"typical": {"iip3_dbm": -12.0, "p1db_dbm": -22.0}, "fast_hot": {"iip3_dbm": -10.5, "p1db_dbm": -20.25}}
    rows = runner.table(model, {"typical": {"iip3_dbm": -11.0, "p1db_dbm": -22.5}}).splitlines()
    assert rows[2].endswith("| -1.00 dB | +0.50 dB |")
    assert rows[3].endswith("|  |  |  |  |")


def test_table_garbled_line():
    from rfmeas import linearity as runner

    say("a bench line without figures must fail")
    with pytest.raises(runner.LinearityError):
        runner.parse("linearity typical: ngspice failed\n", "linearity")


def test_macro_deck_on_the_board():
    say("the macro deck must place the macro on the rf bench's board, its voltages taken against VSS")
    nets = linearity.macro_nets(CASES / "model_tiny_cells.spice")
    assert nets["in"] == "pin_rfin" and nets["rfout"] == "pin_rfout" and nets["bn"] == "xdut.bn" and nets["vss"] == "vss"
    assert nets["vdd"] == "xdut.vddc" and nets["vsso"] == "vsso"
    settings = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    deck = linearity.macro_deck(settings, nets)
    rf_deck = bench.RF_DECK.read_text()
    for cell in ("daubeta_board", "daubeta"):
        assert bench.instance_line(rf_deck, cell) in deck.splitlines()
    assert f'.include "{bench.BOARD}"' in deck and "passives" not in deck
    assert 'let value = v(pin_rfin) - v(vss)' in deck and "mag(v(pin_rfout) / v(xdut.out))" in deck


def test_macro_nets_need_the_buffer(tmp_path):
    say("a netlist without the buffer must fail")
    cells = (CASES / "model_tiny_cells.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells[: cells.index(".subckt daubeta_buffer")])
    with pytest.raises(bench.BenchError, match="daubeta_buffer"):
        linearity.macro_nets(netlist)
