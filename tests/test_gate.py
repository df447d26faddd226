"""Tests of the gate resistance run."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import datasheet, gate, signoff_sim  # noqa: E402
from rfmeas.gate import GateError  # noqa: E402

NETLIST = """* core
.subckt daubeta_core VDD VSS IN OUT
xm1 x1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
xm1c OUT NC x1 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
xm3 x3 g3 s3 VDD sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=40
xrfl rfk g1 sky130_fd_pr__res_generic_po w=4 l=1
.ends
"""


def say(text):
    print(f"[gate] {text}", flush=True)


def nf_of(point):
    """A distinct NF at each point: highest at slow_cold, 85 C, 1.62 V."""
    corner, temp, vdd = point
    return {"typical": 4.7, "slow_cold": 5.2, "fast_hot": 5.0}[corner] + 0.005 * temp - 0.2 * (vdd - 1.8)


def s21_of(point):
    corner, temp, vdd = point
    return {"typical": 14.0, "slow_cold": 15.0, "fast_hot": 13.0}[corner] - 0.01 * temp


def printed(nf=nf_of, s21=s21_of, points=gate.POINTS):
    """Lines as signoff sim prints them, with a row line and the closing line."""
    lines = [f"rf {corner} temp={temp:.1f} vdd={vdd:g}: core_ma=1.0, s21_db={s21((corner, temp, vdd)):.5g}, "
             f"s11_db=-11.2, nf_db={nf((corner, temp, vdd)):.5g}, mu_min=1.1" for corner, temp, vdd in points]
    lines += ["row nf_db, met on the schematic: 5.625 dB (at most 7) at slow_cold temp=85.0 vdd=1.62; 27 values",
              "Not a sign-off. Schematic of daubeta_core; runs in build/gate/base/spec"]
    return "\n".join(lines) + "\n"


def grid(nf=nf_of, s21=s21_of):
    return {point: {"nf_db": nf(point), "s21_db": s21(point)} for point in gate.POINTS}


# Netlist with the gate resistors

def test_gate_moved_to_poly_node():
    text = gate.with_gate_resistance(NETLIST, {"xm1": 5.6, "xm3": 5.8})
    lines = text.splitlines()
    say("\n" + text)
    assert "xm1 x1 g1_poly VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40" in lines
    assert "rgate_m1 g1 g1_poly 5.6" in lines
    assert "xm3 x3 g3_poly s3 VDD sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=40" in lines
    assert "rgate_m3 g3 g3_poly 5.8" in lines
    assert "xm1c OUT NC x1 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24" in lines
    assert "xrfl rfk g1 sky130_fd_pr__res_generic_po w=4 l=1" in lines
    assert len(lines) == len(NETLIST.splitlines()) + 2


def test_committed_core_takes_the_resistors():
    text = gate.with_gate_resistance((ROOT / "ip/daubeta_core.spice").read_text(), {"xm1": 5.6, "xm3": 5.8})
    assert sum(line.startswith("rgate_") for line in text.splitlines()) == 2
    assert any(line.split()[:3] == ["xm1", "x1", "g1_poly"] for line in text.splitlines())


def test_gate_on_wrong_net_fails():
    with pytest.raises(GateError, match="xm1 has its gate on g3, not g1"):
        gate.with_gate_resistance(NETLIST.replace("xm1 x1 g1 ", "xm1 x1 g3 "), {"xm1": 5.6})


def test_device_absent_fails():
    with pytest.raises(GateError, match="no device xm3"):
        gate.with_gate_resistance(NETLIST.replace("xm3 ", "xm9 "), {"xm1": 5.6, "xm3": 5.8})


# Parsing of what signoff sim printed

def test_parse_27_points():
    results = gate.parse(printed(), "run.log")
    say(f"parsed {len(results)} points")
    assert list(results) == gate.POINTS
    assert results[("slow_cold", 85.0, 1.62)]["nf_db"] == pytest.approx(nf_of(("slow_cold", 85.0, 1.62)), abs=1e-4)
    assert results[("fast_hot", -40.0, 1.98)]["s21_db"] == pytest.approx(13.4, abs=1e-4)


def test_parse_missing_line_fails():
    text = "\n".join(line for line in printed().splitlines() if not line.startswith("rf fast_hot temp=27.0 vdd=1.8:"))
    with pytest.raises(GateError, match="printed 26 of 27 rf results, the first missing fast_hot temp=27 vdd=1.8"):
        gate.parse(text, "run.log")


def test_parse_garbled_line_fails():
    text = printed().replace("rf typical temp=27.0 vdd=1.8: core_ma=1.0", "rf typical temp=27.0 vdd=1.8: the post exited with 1, core_ma=1.0")
    with pytest.raises(GateError, match="in place of its figures"):
        gate.parse(text, "run.log")
    text = printed().replace("nf_db=", "noise_db=")
    with pytest.raises(GateError, match="printed no nf_db"):
        gate.parse(text, "run.log")


def test_run_through_stub(monkeypatch, tmp_path):
    calls = []

    def stub(arguments, log):
        calls.append([str(argument) for argument in arguments])
        return printed()

    monkeypatch.setattr(gate.signoff_sim, "run", stub)
    results = gate.run("config.toml", tmp_path / "base", 2)
    say(f"stub call: {' '.join(calls[0])}")
    assert len(results) == 27
    assert calls[0][:2] == ["config.toml", "rf"]
    assert "--schematic" in calls[0]
    assert calls[0][calls[0].index("--at") + 1] == "vdd=1.62,1.8,1.98"

    def broken(arguments, log):
        raise signoff_sim.SimError("signoff sim failed, see run.log")

    monkeypatch.setattr(gate.signoff_sim, "run", broken)
    with pytest.raises(GateError, match="signoff sim failed"):
        gate.run("config.toml", tmp_path / "base", 2)


# Cost over the 27 points

def test_cost_known():
    figures = gate.cost(grid(), grid(lambda point: nf_of(point) + 0.1 + 0.001 * point[1], lambda point: s21_of(point) - 0.05))
    say(f"typical rise {figures['typical_nf_rise_db']:.4f}, largest {figures['largest_nf_rise_db']:.4f} dB")
    assert figures["typical_nf_rise_db"] == pytest.approx(0.127)
    assert figures["largest_nf_rise_db"] == pytest.approx(0.185)
    assert figures["largest_nf_rise_at"][1] == 85.0
    assert figures["largest_s21_fall_db"] == pytest.approx(0.05)
    assert figures["worst_nf_at"] == ["slow_cold", 85.0, 1.62]
    assert len(figures["points"]) == 27


@pytest.mark.parametrize("place", [0, 26])
def test_cost_worst_in_either_order(place):
    odd = gate.POINTS[place]
    say(f"the highest NF and the largest rise at {odd}")
    flat = grid(lambda point: 9.0 if point == odd else 5.0, lambda point: 14.0)
    gated = grid(lambda point: 9.4 if point == odd else 5.1, lambda point: 13.0 if point == odd else 13.9)
    figures = gate.cost(flat, gated)
    assert figures["worst_nf_at"] == list(odd)
    assert figures["worst_nf_gated_at"] == list(odd)
    assert figures["worst_nf_db"] == 9.0 and figures["worst_nf_gated_db"] == 9.4
    assert figures["largest_nf_rise_db"] == pytest.approx(0.4)
    assert figures["largest_nf_rise_at"] == list(odd)
    assert figures["largest_s21_fall_db"] == pytest.approx(1.0)
    assert figures["typical_nf_rise_db"] == pytest.approx(0.1)


def test_cost_not_finite_fails():
    with pytest.raises(GateError, match="not finite"):
        gate.cost(grid(), grid(lambda point: float("nan")))


# Record for the datasheet

def test_main_writes_record_the_datasheet_reads(monkeypatch, tmp_path):
    def stub(arguments, log):
        config = str(arguments[0])
        if config == str(signoff_sim.CONFIG):
            return printed()
        assert "rgate_m1 g1 g1_poly 5.6" in (tmp_path / "netlists" / "daubeta_core.spice").read_text()
        return printed(lambda point: nf_of(point) + (0.12 if point == gate.TYPICAL else 0.2))

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(gate.signoff_sim, "run", stub)
    assert gate.main(["--rg1", "5.6", "--rg3", "5.8", "-j", "2", "--out", str(tmp_path)]) == 0
    record = json.loads((tmp_path / "gate.json").read_text())
    say(f"record: command {record['command']!r}, typical {record['typical_nf_rise_db']:.3f}, "
        f"largest {record['largest_nf_rise_db']:.3f} dB")
    assert record["command"] == f"python -m rfmeas.gate --rg1 5.6 --rg3 5.8 --out {tmp_path}"
    assert record["rg1_ohm"] == 5.6 and record["rg3_ohm"] == 5.8
    loaded = datasheet.load_gate(tmp_path / "gate.json")
    assert loaded["typical"] == pytest.approx(0.12, abs=2e-4)
    assert loaded["largest"] == pytest.approx(0.2, abs=2e-4)
