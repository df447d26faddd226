"""Tests of the board sweep's parts files and summary."""

import pytest

from rfmeas import board

PARTS = """* Board parts at their values
.param lg=6.8n ld=13n lg_scale=1 ld_scale=1 lg_q=10 ld_q=10 rfeed=10
.param decap_c=10p
.param bond_length=1 bond_radius=0.0125 bond_pitch=0.1 bond_coupled=1
"""


def say(text):
    print(f"[board] {text}", flush=True)


def test_cases():
    names = [case[0] for case in board.cases()]
    say(f"{len(names)} cases: {names}")
    assert len(names) == 13 and len(set(names)) == 13
    assert ("lg0.95_ld1.05", 0.95, 1.05, 10, 1, 1.0) in board.cases()
    assert ("q15", 1.0, 1.0, 15, 1, 1.0) in board.cases()
    assert ("uncoupled", 1.0, 1.0, 10, 0, 1.0) in board.cases()
    assert ("half_pitch", 1.0, 1.0, 10, 1, 0.5) in board.cases()


def test_parts_file_replaces_scales_and_q():
    text = board.parts_file(PARTS, 0.95, 1.05, 8)
    say(text.splitlines()[1])
    assert "lg=6.8n ld=13n lg_scale=0.95 ld_scale=1.05 lg_q=8 ld_q=8 rfeed=10" in text
    assert ".param decap_c=10p" in text
    assert "bond_pitch=0.1 bond_coupled=1" in text


def test_parts_file_replaces_the_bond_wires():
    uncoupled = board.parts_file(PARTS, 1, 1, 10, coupled=0)
    half = board.parts_file(PARTS, 1, 1, 10, pitch_scale=0.5)
    say(f"{uncoupled.splitlines()[3]} / {half.splitlines()[3]}")
    assert "bond_pitch=0.1 bond_coupled=0" in uncoupled
    assert "bond_pitch=0.05 bond_coupled=1" in half
    assert "bond_radius=0.0125" in half


@pytest.mark.parametrize("text", [PARTS.replace("lg_scale=1 ", ""), PARTS + PARTS.splitlines()[1] + "\n",
                                  PARTS.replace(" bond_coupled=1", ""), PARTS + PARTS.splitlines()[3] + "\n"])
def test_parts_file_must_set_each_once(text):
    with pytest.raises(board.BoardError):
        board.parts_file(text, 1, 1, 10)


def figures(s21, s11, peak, slope, s21_5ghz, nf=5.0, s12=-50.0):
    return {"s21_db": s21, "s11_db": s11, "peak_db": peak, "slope_db_per_ghz": slope, "s21_5ghz_db": s21_5ghz, "nf_db": nf,
            "s12_db": s12}


@pytest.mark.parametrize("order", ["worse_first", "worse_last"])
def test_summary_picks_the_worst(order):
    worse = figures(8.0, -9.0, 9.5, -2.0, -10.0, nf=6.1, s12=-31.0)
    better = figures(11.0, -15.0, 11.2, 3.0, -16.0, nf=5.2, s12=-45.0)
    points = [worse, better] if order == "worse_first" else [better, worse]
    row = board.summary({"case": {("typical", 27.0, 1.8): points[0], ("fast_hot", 85.0, 1.98): points[1]}})["case"]
    say(f"{order}: {row}")
    assert row["s21_low_db"] == 8.0 and row["s21_high_db"] == 11.0
    assert row["s11_worst_db"] == -9.0
    assert row["slope_low"] == -2.0 and row["slope_high"] == 3.0
    assert row["above_band_db"] == pytest.approx(1.5)
    assert row["rejection_5ghz_db"] == pytest.approx(18.0)
    assert row["nf_worst_db"] == 6.1
    assert row["s12_worst_db"] == -31.0
    assert row["nf_typical_db"] == (6.1 if order == "worse_first" else 5.2)


def test_point_names():
    from pathlib import Path
    assert board.point(Path("slow_cold_temp_-40.0_vdd_1.62")) == ("slow_cold", -40.0, 1.62)
    with pytest.raises(board.BoardError):
        board.point(Path("typical"))


def test_missing_runs_fail(tmp_path):
    (tmp_path / "spec" / "rf").mkdir(parents=True)
    with pytest.raises(board.BoardError):
        board.collect(tmp_path, 27)


def test_noise_figure(tmp_path):
    (tmp_path / "post.log").write_text("s21_db = 10.5\nnf_db = 5.19354\nmu_min = 1.09\n")
    assert board.noise_figure(tmp_path) == pytest.approx(5.19354)
    (tmp_path / "post.log").write_text("s21_db = 10.5\n")
    with pytest.raises(board.BoardError):
        board.noise_figure(tmp_path)


def test_runs_of_other_rows_are_skipped(tmp_path):
    (tmp_path / "spec" / "rf" / "typical_ld_scale_0.95_lg_scale_1.05_temp_27.0_vdd_1.8").mkdir(parents=True)
    with pytest.raises(board.BoardError, match="holds 0 rf runs"):
        board.collect(tmp_path, 27)
