"""Tests of the settling reduction of the wakeup and startup benches."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import settle  # noqa: E402

VDD = 1.8
STEP = 1e-9
STOP = 70e-6
EDGE = 5e-6
RAMP = 1e-6
FINAL = 1e-3
LEAKAGE = 5e-9
TAU = 1e-6
PEAKS = {"vdd_peak_ma", "vddo_peak_ma", "total_peak_ma", "total_final_ma"}


def say(text):
    print(f"[settle] {text}", flush=True)


def figures_of(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text)}


def write_trace(folder, name, time, current, pd, supply, buffer=None):
    folder.mkdir(parents=True, exist_ok=True)
    if buffer is None:
        buffer = np.zeros_like(time)
    rows = "\n".join(f" {t:.10e}  {i:.10e}  {b:.10e}  {p:.10e}  {s:.10e}" for t, i, b, p, s in zip(time, current, buffer, pd, supply))
    (folder / name).write_text(" time  core_current  buffer_current  v(pd)  v(vdd)\n" + rows + "\n")


def grid(stop=STOP):
    return np.linspace(0, stop, int(round(stop / STEP)) + 1)


def pd_edge(time, falling=True):
    """PD level with a 1 ns edge at EDGE, crossing VDD/2 at EDGE + 0.5 ns."""
    share = np.clip((time - EDGE) / 1e-9, 0, 1)
    return VDD * (1 - share) if falling else VDD * share


def exponential(time, start):
    return np.where(time < start, LEAKAGE, LEAKAGE + (FINAL - LEAKAGE) * (1 - np.exp(-np.maximum(time - start, 0) / TAU)))


def overshoot(time, start):
    """A step to 120% of the final current 1 us after the event, which falls back to it 4 us after."""
    return np.where(time < start + 1e-6, LEAKAGE, np.where(time < start + 4e-6, 1.2 * FINAL, FINAL))


def reduction(folder, event):
    return subprocess.run([sys.executable, "-m", "rfmeas.settle", "--event", event, str(folder)], cwd=ROOT, capture_output=True, text=True)


def check_figure(folder, event, expected_us, tolerance_us):
    done = reduction(folder, event)
    say(f"{folder.name}: printed {done.stdout.split()}, expected {expected_us:.6g} us")
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    name = settle.EVENTS[event][1]
    assert set(figures) == {name, *PEAKS}
    assert figures[name] == pytest.approx(expected_us, abs=tolerance_us)
    return figures


def check_fails(folder, event, message):
    done = reduction(folder, event)
    say(f"{folder.name}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures_of(done.stdout)


def wakeup(folder, current=exponential, falling=True, stop=STOP, buffer=None):
    time = grid(stop)
    crossing = EDGE + 0.5e-9
    buffer_current = None if buffer is None else buffer(time, crossing)
    write_trace(folder, "wakeup.txt", time, current(time, crossing), pd_edge(time, falling), np.full_like(time, VDD), buffer_current)


def startup(folder, current=exponential, pd_level=0.0):
    time = grid()
    supply = VDD * np.clip((time - RAMP) / 10e-6, 0, 1)
    write_trace(folder, "startup.txt", time, current(time, RAMP), np.full_like(time, pd_level), supply)


def test_wakeup_exponential(tmp_path):
    wakeup(tmp_path / "exponential")
    check_figure(tmp_path / "exponential", "pd_fall", TAU * math.log(20) * 1e6, 1e-3)


def test_wakeup_overshoot(tmp_path):
    wakeup(tmp_path / "overshoot", current=overshoot)
    check_figure(tmp_path / "overshoot", "pd_fall", 4.0, 2e-3)


def test_startup_exponential(tmp_path):
    startup(tmp_path / "ramp")
    check_figure(tmp_path / "ramp", "ramp_start", TAU * math.log(20) * 1e6, 1e-3)


def test_rising_edge_fails(tmp_path):
    wakeup(tmp_path / "rising", falling=False)
    check_fails(tmp_path / "rising", "pd_fall", "PD starts low")


def test_no_edge_fails(tmp_path):
    time = grid()
    for name, level in (("held_high", VDD), ("held_low", 0.0)):
        write_trace(tmp_path / name, "wakeup.txt", time, exponential(time, EDGE), np.full_like(time, level), np.full_like(time, VDD))
    check_fails(tmp_path / "held_high", "pd_fall", "never falls")
    check_fails(tmp_path / "held_low", "pd_fall", "PD starts low")


def check_dead(folder, event):
    """A dead macro is given the whole window, which misses the wake-up and start-up limits (10 and 20 us)."""
    done = reduction(folder, event)
    say(f"{folder.name}: exit {done.returncode}, printed {done.stdout.split()}, {done.stderr.strip()}")
    assert done.returncode == 0, done.stderr
    assert "did not start" in done.stderr
    figures = figures_of(done.stdout)
    assert set(figures) == {settle.EVENTS[event][1], *PEAKS}
    assert figures[settle.EVENTS[event][1]] == pytest.approx(60.0)
    assert figures[settle.EVENTS[event][1]] > 20


def test_dead_trace_fails(tmp_path):
    def leakage(time, start):
        return np.full_like(time, LEAKAGE)

    wakeup(tmp_path / "dead_wakeup", current=leakage)
    check_dead(tmp_path / "dead_wakeup", "pd_fall")
    startup(tmp_path / "dead_startup", current=leakage)
    check_dead(tmp_path / "dead_startup", "ramp_start")


def test_just_above_floor_settles(tmp_path):
    def small(time, start):
        return np.where(time < start, LEAKAGE, 0.31e-3)

    wakeup(tmp_path / "small_wakeup", current=small)
    check_figure(tmp_path / "small_wakeup", "pd_fall", 0.0, 0.01)


def test_short_trace_fails(tmp_path):
    wakeup(tmp_path / "short", stop=EDGE + 50e-6)
    check_fails(tmp_path / "short", "pd_fall", "before the final value")


def test_pd_high_during_ramp_fails(tmp_path):
    startup(tmp_path / "pd_high", pd_level=VDD)
    check_fails(tmp_path / "pd_high", "ramp_start", "not held low")


def test_missing_file_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    check_fails(tmp_path / "empty", "pd_fall", "missing")


def test_garbled_file_fails(tmp_path):
    wakeup(tmp_path / "garbled")
    path = tmp_path / "garbled" / "wakeup.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    check_fails(tmp_path / "garbled", "pd_fall", "not a row of numbers")


def test_wrong_columns_fail(tmp_path):
    wakeup(tmp_path / "columns")
    path = tmp_path / "columns" / "wakeup.txt"
    path.write_text(path.read_text().replace("core_current", "vdd#branch", 1))
    check_fails(tmp_path / "columns", "pd_fall", "has the columns")


def pulse(time, start, at, width, height, final):
    """A current that steps to height for width at start + at and then holds final."""
    return np.where(time < start + at, LEAKAGE, np.where(time < start + at + width, height, final))


def check_peaks(folder, core_first):
    """Core and buffer peaks at different times, so the total peak is neither one's peak alone plus the other's final."""
    early, late = (2e-6, 6e-6) if core_first else (6e-6, 2e-6)
    wakeup(folder, current=lambda time, start: pulse(time, start, early, 1e-6, 3e-3, 1e-3),
           buffer=lambda time, start: pulse(time, start, late, 1e-6, 5e-3, 2e-3))
    figures = check_figure(folder, "pd_fall", early * 1e6 + 1, 1e-2)
    assert figures["vdd_peak_ma"] == pytest.approx(3.0, rel=1e-6)
    assert figures["vddo_peak_ma"] == pytest.approx(5.0, rel=1e-6)
    # The buffer still holds its leakage while the core peaks first, and its final 2 mA where it peaks later.
    expected_total = 5.0 + 1.0 if core_first else 5.0 + LEAKAGE * 1e3
    assert figures["total_peak_ma"] == pytest.approx(expected_total, rel=1e-6)
    assert figures["total_final_ma"] == pytest.approx(3.0, rel=1e-6)


def test_peak_currents_core_first(tmp_path):
    check_peaks(tmp_path / "core_first", core_first=True)


def test_peak_currents_buffer_first(tmp_path):
    check_peaks(tmp_path / "buffer_first", core_first=False)


def test_peak_before_event_ignored(tmp_path):
    wakeup(tmp_path / "before", buffer=lambda time, start: np.where(np.abs(time - 2e-6) < 1e-7, 9e-3, 2e-3))
    figures = check_figure(tmp_path / "before", "pd_fall", TAU * math.log(20) * 1e6, 1e-3)
    assert figures["vddo_peak_ma"] == pytest.approx(2.0, rel=1e-6)
