"""Tests of the loop bench's reduction."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import loop  # noqa: E402
from rfmeas.wrdata import ReductionError  # noqa: E402
from spice_run import run_deck  # noqa: E402

BENCH = ROOT / "benches" / "loop.sp"
CASE = ROOT / "tests" / "cases" / "loop_two_pole.sp"


# Element values of the two-pole case
GM1, ROUT1, COUT1 = 1e-3, 100e3, 31.831e-12
GM2, ROUT2, COUT2, RLOAD = 1e-3, 2e3, 19.894e-12, 2e3
PARAMETERS = ".param gm1=1m rout1=100k cout1=31.831p gm2=1m rout2=2k cout2=19.894p rload=2k"
POLARITY = ".param polarity=1"


def say(text):
    print(f"[loop] {text}", flush=True)


def expected():
    """DC gain in dB, unity-gain frequency in MHz and phase margin in degrees of the two-pole case."""
    parallel = ROUT2 * RLOAD / (ROUT2 + RLOAD)
    gain = GM1 * ROUT1 * GM2 * parallel
    first, second = 1 / (2 * math.pi * ROUT1 * COUT1), 1 / (2 * math.pi * parallel * COUT2)

    # Solve |T|^2 = 1 as a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return 20 * math.log10(gain), unity / 1e6, margin


def figures_of(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text)}


def reduction(folder):
    return subprocess.run([sys.executable, "-m", "rfmeas.loop", str(folder)], cwd=ROOT, capture_output=True, text=True)


def control_block(text):
    """The analyses of a deck's control section, after the bench's wake-up run, which only sets the operating point."""
    return re.search(r"(?ms)^set wr_singlescale$.*?^\.endc$", text)[0]


def run_case(folder, polarity):
    deck = CASE.read_text()
    assert PARAMETERS in deck and POLARITY in deck, f"{CASE} no longer holds the values that the test expects"
    deck = deck.replace(POLARITY, f".param polarity={polarity}")
    run_deck(folder, "case.sp", deck)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("loop")
    for name, polarity in (("negative", 1), ("positive", -1)):
        say(f"running the two-pole case with {name} feedback")
        run_case(base / name, polarity)
    return base


def test_same_injection_as_bench():
    bench, case = BENCH.read_text(), CASE.read_text()
    for line in ("vtian pg pg_ota dc 0 ac 1", "itian 0 pg dc 0 ac 0"):
        say(f"checking '{line}' in both decks")
        assert re.search(rf"(?m)^{line}$", bench), f"{BENCH} lacks '{line}'"
        assert re.search(rf"(?m)^{line}$", case), f"{CASE} lacks '{line}'"
    assert control_block(bench) == control_block(case), "the case deck runs other analyses than the bench"


def test_two_pole(runs):
    dc_gain, unity, margin = expected()
    done = reduction(runs / "negative")
    say(f"two-pole: printed {done.stdout.split()}, expected {dc_gain:.4f} dB, {unity:.5f} MHz, {margin:.3f} deg")
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert set(figures) == {"phase_margin_deg", "unity_gain_mhz", "dc_gain_db"}

    # The sweep starts at 1 kHz, a fiftieth of the first pole, which lowers the gain by 0.002 dB
    assert figures["dc_gain_db"] == pytest.approx(dc_gain, abs=0.005)
    assert figures["unity_gain_mhz"] == pytest.approx(unity, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.1)


def test_positive_feedback_fails(runs):
    done = reduction(runs / "positive")
    say(f"positive feedback: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert "positive" in done.stderr
    assert not figures_of(done.stdout)


def drop_current_run(folder):
    (folder / loop.CURRENT_FILE).unlink()


def swap_runs(folder):
    first, second = folder / loop.VOLTAGE_FILE, folder / loop.CURRENT_FILE
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)


def garble_voltage_run(folder):
    path = folder / loop.VOLTAGE_FILE
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


FAULTS = {
    drop_current_run: "missing",
    swap_runs: "not the voltage injection run",
    garble_voltage_run: "columns where the header names",
}


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.__name__)
def test_fault_fails(runs, tmp_path, fault):
    folder = tmp_path / "run"
    shutil.copytree(runs / "negative", folder)
    fault(folder)
    done = reduction(folder)
    say(f"{fault.__name__}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert FAULTS[fault] in done.stderr
    assert not figures_of(done.stdout)


def test_no_crossing_fails():
    frequency = np.logspace(3, 9, 61)
    gain = 1e6 / (1 + 1j * frequency / 1e4)
    say("a loop gain above 1 over the whole sweep must fail")
    with pytest.raises(ReductionError, match="never falls to 1"):
        loop.margins(frequency, gain)


def test_low_gain_fails():
    frequency = np.logspace(3, 9, 61)
    gain = 0.5 / (1 + 1j * frequency / 1e4)
    say("a DC loop gain below 1 must fail")
    with pytest.raises(ReductionError, match="below 1"):
        loop.margins(frequency, gain)
