"""Tests of the mismatch reduction."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import mismatch  # noqa: E402

# Chi-square quantiles for 299 degrees of freedom, from published tables
CHI_SQUARE_299 = {0.025: 252.9, 0.975: 348.9}


def say(text):
    print(f"[mismatch] {text}", flush=True)


def write_samples(folder, values, core_ma=1.0):
    for sample, value in enumerate(values, start=1):
        run = folder / "spec" / "rf" / f"typical_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"s21_db = {value}\ns11_db = -15\n")
        (run / "run.log").write_text(f"core_ma = {core_ma}\n")


def test_known_sigma(tmp_path):
    say("four samples of 1, 2, 3 and 4 dB")
    write_samples(tmp_path, [1, 2, 3, 4])
    values = mismatch.sample_values(tmp_path, 4)
    assert values == [1, 2, 3, 4]
    assert mismatch.sigma(values) == pytest.approx(math.sqrt(5 / 3))


def test_interval_against_tables():
    say("95% interval of sigma over 300 samples")
    low, high = mismatch.interval(1.0, 300)
    assert low == pytest.approx(math.sqrt(299 / CHI_SQUARE_299[0.975]), rel=2e-3)
    assert high == pytest.approx(math.sqrt(299 / CHI_SQUARE_299[0.025]), rel=2e-3)
    assert low < 1 < high


def test_missing_sample_fails(tmp_path):
    say("the last of three samples left no post log")
    write_samples(tmp_path, [1, 2])
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_values(tmp_path, 3)


def test_garbled_sample_fails(tmp_path):
    say("a post log without its S21 line")
    write_samples(tmp_path, [1, 2])
    (tmp_path / "spec/rf/typical_sample_2/post.log").write_text("s21_db = nan?\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_values(tmp_path, 2)


def test_dead_sample_fails(tmp_path):
    say("a sample whose loop never woke")
    write_samples(tmp_path, [1, 2], core_ma=0.01)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_values(tmp_path, 2)


def test_every_instance_has_a_group():
    say("every kit device of the four cells falls in a group")
    mismatch.check_groups(ROOT / "ip")
    assert mismatch.group_of("daubeta_core", "xrfbn") == "other core devices"
    assert mismatch.group_of("daubeta_core", "xrfl") == "Rf"
    assert mismatch.group_of("daubeta_ota", "xm3") == "OTA"


def test_hold_others_switches_only_other_groups():
    say("the R1 netlist keeps R1's draws and holds the rest")
    text = "xr1a s2 r1a VSS sky130_fd_pr__res_high_po w=8 l=4\nxm1 x1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 $ input\ncw1 OUT VSS 10f\n"
    held = mismatch.hold_others("daubeta_core", text, "R1").splitlines()
    assert held[0].endswith("sky130_fd_pr__res_high_po w=8 l=4")
    assert "sky130_fd_pr__nfet_01v8__held w=200" in held[1]
    assert held[2] == "cw1 OUT VSS 10f"
