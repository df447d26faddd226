"""Tests of the crossings table."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import crossings  # noqa: E402

CORNERS = ["one", "two"]
SUPPLIES = [1.62, 1.98]
TEMPERATURES = [-40, 85]
BOUNDS = {"rf.s21_db": (6, None, "s21_db"), "rf.nf_db": (None, 7, "nf_db")}


def say(text):
    print(f"[crossings] {text}", flush=True)


def log_of(values):
    """Lines as signoff sim prints them, with one (s21, nf) pair a crossing in corner, temp, vdd order."""
    lines, pairs = [], iter(values)
    for corner in CORNERS:
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                s21, nf = next(pairs)
                lines.append(f"rf {corner} temp={float(temp)} vdd={vdd}: core_ma=1.0, s21_db={s21}, nf_db={nf}")
    return "\n".join(lines) + "\nNot a sign-off.\n"


def rows_of(log):
    results = crossings.parse(log)
    rows = crossings.judge(results, BOUNDS, CORNERS, benches=["rf"], supplies=SUPPLIES, temperatures=TEMPERATURES)
    return results, {row[1]: row[2:] for row in rows}


def test_known_answer():
    say("eight crossings, S21 from 12 to 15 dB, NF from 4 to 6.5 dB")
    values = [(15, 4), (14, 5), (13, 6.5), (12, 4.5), (14.5, 4), (13.5, 5), (12.5, 6), (14, 4.2)]
    results, rows = rows_of(log_of(values))
    assert rows["s21_db"][0] == 12
    assert rows["s21_db"][1] == "one temp=85 vdd=1.98"
    assert rows["s21_db"][3] == "met"
    assert rows["nf_db"][0] == 6.5
    assert rows["nf_db"][3] == "met"
    assert crossings.spread(results, CORNERS, SUPPLIES, TEMPERATURES) == pytest.approx(3)


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_in_either_order(order):
    say(f"one S21 below its limit and one NF above it, placed {order}")
    values = [(14, 4)] * 7
    values = [(5.5, 7.5)] + values if order == "first" else values + [(5.5, 7.5)]
    _, rows = rows_of(log_of(values))
    assert rows["s21_db"][0] == 5.5 and rows["s21_db"][3] == "missed"
    assert rows["nf_db"][0] == 7.5 and rows["nf_db"][3] == "missed"
    where = "one temp=-40 vdd=1.62" if order == "first" else "two temp=85 vdd=1.98"
    assert rows["s21_db"][1] == where


def test_garbled_run_fails():
    say("one run printed an error in place of its figures")
    log = log_of([(14, 4)] * 8).replace("core_ma=1.0, s21_db=14, nf_db=4", "the post of bench rf exited with 1", 1)
    results, rows = rows_of(log)
    assert rows["run"][3] == "failed"
    with pytest.raises(crossings.CrossingError):
        crossings.spread(results, CORNERS, SUPPLIES, TEMPERATURES)


def test_missing_run_fails():
    say("one crossing printed nothing at all")
    lines = log_of([(14, 4)] * 8).splitlines()
    results, rows = rows_of("\n".join(lines[1:]))
    assert rows["run"][3] == "failed"
    assert rows["s21_db"][3] == "failed"


def test_limits_from_the_locked_file():
    say("limits of the rows that hold at every corner")
    bounds = crossings.limits(ROOT / "signoff/daubeta.limits.toml")
    assert bounds["rf.s21_db"][0] == 6
    assert bounds["rf.nf_db"][1] == 7
    assert bounds["wakeup.wakeup_us"][1] == 10
    assert bounds["operating.margin_m3c"][0] == crossings.HEADROOM
