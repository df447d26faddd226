"""Tests of the two-tone reduction."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import twotone  # noqa: E402
from rfmeas.wrdata import ReductionError  # noqa: E402

LOW, HIGH = 2.4e9, 2.41e9
START, WINDOW, STEP = 100e-9, 100e-9, 4e-12
Z0 = 50.0

# Memoryless cubic after a matched source, so the amplifier sees half the EMF
A1, A3 = 4.0, -400.0
TWOTONE_DBM = [-40, -35, -30, -25]
COMPRESSION_DBM = [-35, -30, -27, -25, -24, -23, -22, -21, -20, -19, -18, -16]


def say(text):
    print(f"[twotone] {text}", flush=True)


def emf_of(power_dbm):
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10))


def expected_iip3_dbm():
    """Available power per tone at which a1 A = 3/4 |a3| A^3, with A half the EMF."""
    amplitude = math.sqrt(4 / 3 * abs(A1 / A3))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * Z0) / 1e-3)


def expected_p1db_dbm():
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(A1 / A3))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * Z0) / 1e-3)


def write_case(folder, low=LOW, high=HIGH, window=WINDOW, plan_low=None, plan_high=None, plan_window=None, skip=None):
    """A run folder as the twotone deck writes it, from the cubic."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(START - 1e-9, START + window + STEP / 2, STEP)
    lines = [f"tone_low_hz {plan_low or low:.9g}", f"tone_high_hz {plan_high or high:.9g}",
             f"window_start_s {START:.9g}", f"window_s {plan_window or window:.9g}", f"step_s {STEP:.9g}"]
    runs = [("twotone", power, (low, high)) for power in TWOTONE_DBM] + [("compression", power, (low,)) for power in COMPRESSION_DBM]
    for kind, power, tones in runs:
        name = f"{kind}_{power}.txt"
        lines.append(f"{kind} {name} {power}")
        if name == skip:
            continue
        emf = sum(emf_of(power) * np.sin(2 * math.pi * hertz * time) for hertz in tones)
        output = A1 * emf / 2 + A3 * (emf / 2) ** 3
        rows = ["time v(emf1) v(rfout)"] + [f"{t:.12e} {e:.12e} {v:.12e}" for t, e, v in zip(time, emf, output)]
        (folder / name).write_text("\n".join(rows) + "\n")
    (folder / twotone.PLAN).write_text("\n".join(lines) + "\n")
    return folder


def test_known_cubic(tmp_path):
    figures = twotone.reduce(write_case(tmp_path / "cubic"))
    say(f"IIP3 {figures['iip3_dbm']:.3f} dBm against {expected_iip3_dbm():.3f}, slope {figures['im3_slope']:.3f}")
    say(f"P1dB {figures['p1db_dbm']:.3f} dBm against {expected_p1db_dbm():.3f}, gain {figures['gain_db']:.3f} dB")
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3_dbm(), abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(10 * math.log10(A1**2 / 4 * 8 / 2), abs=0.05)
    assert figures["p1db_dbm"] == pytest.approx(expected_p1db_dbm(), abs=0.1)


def test_swapped_tones(tmp_path):
    say("a plan with the upper tone first must fail")
    folder = write_case(tmp_path / "swapped", plan_low=HIGH, plan_high=LOW)
    with pytest.raises(ReductionError, match="swapped"):
        twotone.reduce(folder)


def test_tones_off_plan(tmp_path):
    say("records whose tones are not the plan's must fail")
    folder = write_case(tmp_path / "moved", low=2.39e9, high=2.42e9, plan_low=LOW, plan_high=HIGH)
    with pytest.raises(ReductionError, match="strongest bins"):
        twotone.reduce(folder)


def test_window_not_whole(tmp_path):
    say("a window that is not a whole number of periods must fail")
    folder = write_case(tmp_path / "window", window=95e-9)
    with pytest.raises(ReductionError, match="whole number"):
        twotone.reduce(folder)


def test_missing_record(tmp_path):
    say("a missing record must fail")
    folder = write_case(tmp_path / "missing", skip="twotone_-30.txt")
    with pytest.raises(ReductionError, match="missing"):
        twotone.reduce(folder)


def test_missing_plan(tmp_path):
    say("a folder without its plan must fail")
    with pytest.raises(ReductionError, match="missing"):
        twotone.reduce(tmp_path)


def test_garbled_plan(tmp_path):
    say("a garbled plan must fail")
    folder = write_case(tmp_path / "garbled")
    path = folder / twotone.PLAN
    path.write_text(path.read_text().replace("window_s", "window_s 1e-7 extra\nwindow_seconds", 1))
    with pytest.raises(ReductionError, match="not a plan line"):
        twotone.reduce(folder)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_compression_point(order):
    points = [(-30.0, 20.0), (-25.0, 19.9), (-20.0, 19.5), (-15.0, 19.0), (-10.0, 17.0)]
    say(f"compression from points in {order} order")
    found, reference = twotone.compression_point(points if order == "rising" else points[::-1])
    assert found == pytest.approx(-15.0, abs=1e-9)
    assert reference == 20.0


def test_no_compression():
    say("a sweep that never compresses must fail")
    with pytest.raises(ReductionError):
        twotone.compression_point([(-30.0, 20.0), (-20.0, 19.8)])


def test_command_missing_folder(tmp_path, capsys):
    say("the command must fail on an empty folder")
    assert twotone.main([str(tmp_path)]) == 1
