"""Tests of the Touchstone response reader."""

import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import rf  # noqa: E402
from rfmeas.response import ResponseError, response  # noqa: E402

GRID_HZ = np.round(np.arange(1, 101) * 0.1e9)
S11_DB, S12_DB, S22_DB = -12.0, -40.0, -18.0


def say(text):
    print(f"[response] {text}", flush=True)


def write_touchstone(folder, s21_db, hertz=GRID_HZ):
    """A two-port with S21 in dB given against frequency in GHz, and flat S11, S12 and S22."""
    folder.mkdir(parents=True, exist_ok=True)
    gigahertz = hertz / 1e9
    s = np.zeros((len(hertz), 2, 2), complex)
    phase = np.exp(-1j * 0.7 * gigahertz)
    s[:, 0, 0] = 10 ** (S11_DB / 20) * phase
    s[:, 0, 1] = 10 ** (S12_DB / 20) * phase
    s[:, 1, 1] = 10 ** (S22_DB / 20) * phase
    s[:, 1, 0] = 10 ** (s21_db(gigahertz) / 20) * phase
    network = skrf.Network(frequency=skrf.Frequency.from_f(hertz, unit="hz"), s=s, z0=50, name=rf.TOUCHSTONE)
    network.write_touchstone(filename=rf.TOUCHSTONE, dir=str(folder))


def parabola(peak_db, peak_ghz, curvature):
    return lambda gigahertz: peak_db - curvature * (gigahertz - peak_ghz) ** 2


# Peak, peak frequency, slope at 2.4 GHz, S21 at 5 and 5.5 GHz; a parabola's straight-line fit over points spaced
# evenly about 2.4 GHz gives its exact derivative there
CASES = {
    "peak below 2.4 GHz": (parabola(20.0, 2.0, 2.0), 20.0, 2.0, 19.68, -1.6, 2.0, -4.5),
    "peak above 2.4 GHz": (parabola(16.0, 3.0, 1.5), 16.0, 3.0, 15.46, 1.8, 10.0, 6.625),
    "straight line": (lambda gigahertz: 30.0 - 2.5 * gigahertz, 29.75, 0.1, 24.0, -2.5, 17.5, 16.25),
}


@pytest.mark.parametrize("case", CASES)
def test_known_answer(tmp_path, case):
    s21_db, peak_db, peak_ghz, at_db, slope, at_5, at_5_5 = CASES[case]
    write_touchstone(tmp_path, s21_db)
    figures = response(tmp_path)
    say(f"{case}: " + ", ".join(f"{name}={value:.4g}" for name, value in figures.items()))
    assert figures["peak_db"] == pytest.approx(peak_db, abs=1e-6)
    assert figures["peak_ghz"] == pytest.approx(peak_ghz, abs=1e-6)
    assert figures["s21_db"] == pytest.approx(at_db, abs=1e-6)
    assert figures["slope_db_per_ghz"] == pytest.approx(slope, abs=1e-6)
    assert figures["s21_5ghz_db"] == pytest.approx(at_5, abs=1e-6)
    assert figures["s21_5.5ghz_db"] == pytest.approx(at_5_5, abs=1e-6)
    assert figures["s11_db"] == pytest.approx(S11_DB, abs=1e-6)


def test_band_between_points(tmp_path):
    say("5.5 GHz halfway between two points of a 0.2 GHz grid")
    hertz = np.round(np.arange(1, 51) * 0.2e9)
    write_touchstone(tmp_path, lambda gigahertz: 30.0 - 2.5 * gigahertz, hertz)
    assert response(tmp_path)["s21_5.5ghz_db"] == pytest.approx(16.25, abs=1e-6)


def test_peak_outside_the_band_is_ignored(tmp_path):
    say("a higher gain at 50 MHz and at 12 GHz, outside 0.1 to 10 GHz, than the in-band peak at 3 GHz")
    hertz = np.round(np.concatenate([[0.05e9], GRID_HZ, [12e9]]))
    write_touchstone(tmp_path, lambda gigahertz: np.where((gigahertz < 0.1) | (gigahertz > 10), 30.0,
                                                          parabola(16.0, 3.0, 1.5)(gigahertz)), hertz)
    figures = response(tmp_path)
    assert figures["peak_db"] == pytest.approx(16.0, abs=1e-6)
    assert figures["peak_ghz"] == pytest.approx(3.0, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ResponseError, match="is missing"):
        response(tmp_path / "absent")


def test_no_point_at_measure_frequency_fails(tmp_path):
    say("grid offset by 50 MHz, so no point falls on 2.4 GHz")
    write_touchstone(tmp_path, parabola(20.0, 2.0, 2.0), GRID_HZ + 0.05e9)
    with pytest.raises(ResponseError, match="no point at 2.4 GHz"):
        response(tmp_path)


def test_too_few_points_beside_measure_frequency_fails(tmp_path):
    write_touchstone(tmp_path, parabola(20.0, 2.0, 2.0), np.round(np.array([2.3, 2.4, 2.5, 2.6, 5.0, 5.5]) * 1e9))
    with pytest.raises(ResponseError, match="2 points either side"):
        response(tmp_path)


def test_sweep_below_band_fails(tmp_path):
    write_touchstone(tmp_path, parabola(20.0, 2.0, 2.0), GRID_HZ[GRID_HZ <= 5.2e9])
    with pytest.raises(ResponseError, match="ends below 5.5 GHz"):
        response(tmp_path)
