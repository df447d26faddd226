"""S21 and S11 with the board's Lg and Ld moved from their values, and with the bond wires' coupling."""

import argparse
import re
import sys
from pathlib import Path

from rfmeas import response, signoff_sim

CORNERS = ["typical", "slow_cold", "fast_hot"]
SCALES = [0.95, 1.0, 1.05]
QUALITY = [8, 15]
NOMINAL_Q = 10
TYPICAL = ("typical", 27.0, 1.8)
OWN_PARAMETERS = re.compile(r"_(lg|ld)_(scale|q)_")
SUPPLIES = "vdd=1.62,1.8,1.98"
TEMPERATURES = "temp=-40,27,85"
PARAMETERS = re.compile(r"\blg_scale=\S+ ld_scale=\S+ lg_q=\S+ ld_q=\S+")
BONDS = re.compile(r"\bbond_pitch=(\S+) bond_coupled=\S+")


class BoardError(Exception):
    pass


def cases():
    """Name, Lg scale, Ld scale, Q, coupling and pitch scale of every board case.

    Each inductor at 0.95, 1 and 1.05, then both Q at 8 and 15, then the bond wires uncoupled and at half their pitch.
    """
    table = [(f"lg{lg:g}_ld{ld:g}", lg, ld, NOMINAL_Q, 1, 1.0) for lg in SCALES for ld in SCALES]
    table += [(f"q{q}", 1.0, 1.0, q, 1, 1.0) for q in QUALITY]
    table += [("uncoupled", 1.0, 1.0, NOMINAL_Q, 0, 1.0), ("half_pitch", 1.0, 1.0, NOMINAL_Q, 1, 0.5)]
    return table


def parts_file(text, lg, ld, q, coupled=1, pitch_scale=1.0):
    """The parts file with the inductors' scales and Q and the bond wires' coupling and pitch replaced."""
    if len(PARAMETERS.findall(text)) != 1:
        raise BoardError("the parts file must set lg_scale, ld_scale, lg_q and ld_q once, in that order, on one line")
    bonds = BONDS.findall(text)
    if len(bonds) != 1:
        raise BoardError("the parts file must set bond_pitch and bond_coupled once, in that order, on one line")
    pitch = float(bonds[0]) * pitch_scale
    text = PARAMETERS.sub(f"lg_scale={lg:g} ld_scale={ld:g} lg_q={q:g} ld_q={q:g}", text)
    return BONDS.sub(f"bond_pitch={pitch:g} bond_coupled={coupled:g}", text)


def point(folder):
    """The corner and its supply and temperature from a run folder's name, such as typical_temp_27.0_vdd_1.8."""
    match = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)_vdd_([\d.]+)", folder.name)
    if not match:
        raise BoardError(f"{folder} is not a run folder of one corner, temperature and supply")
    return match.group(1), float(match.group(2)), float(match.group(3))


def noise_figure(folder):
    """NF at 2.4 GHz as the rf bench's reduction printed it in the run folder."""
    path = Path(folder) / "post.log"
    found = re.findall(r"(?m)^nf_db = (\S+)$", path.read_text()) if path.is_file() else []
    if len(found) != 1:
        raise BoardError(f"{path} does not print nf_db exactly once")
    return float(found[0])


def collect(run, expected):
    """Figures of every run folder of the rf bench under run, by (corner, temp, vdd)."""
    # Skip the runs of rows that set parameters of their own, such as the S11 row at the parts' tolerance, whose
    # lg_scale and ld_scale override the parts file
    folders = sorted(path for path in (Path(run) / "spec" / "rf").iterdir()
                     if path.is_dir() and not OWN_PARAMETERS.search(path.name))
    figures = {point(folder): {**response.response(folder), "nf_db": noise_figure(folder)} for folder in folders}
    if len(figures) != expected:
        raise BoardError(f"{run} holds {len(figures)} rf runs, not {expected}")
    return figures


def summary(results):
    """Per case: least and greatest S21, worst S11, least and greatest slope, largest rise above the band, least 5 GHz rejection."""
    rows = {}
    for name, figures in results.items():
        values = list(figures.values())
        rows[name] = {
            "s21_low_db": min(value["s21_db"] for value in values),
            "s21_high_db": max(value["s21_db"] for value in values),
            "s11_worst_db": max(value["s11_db"] for value in values),
            "nf_typical_db": figures.get(TYPICAL, {}).get("nf_db", float("nan")),
            "nf_worst_db": max(value["nf_db"] for value in values),
            "slope_low": min(value["slope_db_per_ghz"] for value in values),
            "slope_high": max(value["slope_db_per_ghz"] for value in values),
            "above_band_db": max(value["peak_db"] - value["s21_db"] for value in values),
            "rejection_5ghz_db": min(value["s21_db"] - value["s21_5ghz_db"] for value in values),
            "s12_worst_db": max(value["s12_db"] for value in values),
        }
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=signoff_sim.CONFIG)
    parser.add_argument("--parts", type=Path, default=Path("benches/parts/nominal.spice"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--out", type=Path, default=Path("build/board"))
    arguments = parser.parse_args(argv)

    corners = arguments.corners.split(",")
    base = arguments.parts.read_text()
    (arguments.out / "parts").mkdir(parents=True, exist_ok=True)
    results = {}
    for name, lg, ld, q, coupled, pitch in cases():
        # Write the case's parts file and run the rf bench at every point of the corners
        parts = arguments.out / "parts" / f"{name}.spice"
        parts.write_text(f"* Generated by rfmeas/board.py from {arguments.parts}\n" + parts_file(base, lg, ld, q, coupled, pitch))
        run = arguments.out / name
        print(f"board: {name} (Lg x{lg:g}, Ld x{ld:g}, Q {q:g}, bond coupling {coupled}, pitch x{pitch:g}), rf at {arguments.corners}", flush=True)
        command = [arguments.config, "rf", "--corner", arguments.corners, "--samples", 0, "--at", SUPPLIES, "--at", TEMPERATURES, "-j", arguments.j,
                   "-D", f"parts={parts}", "--out", run]
        if arguments.schematic:
            command.append("--schematic")
        try:
            signoff_sim.run(command, arguments.out / f"{name}.log")
        except signoff_sim.SimError as error:
            raise BoardError(str(error)) from None
        results[name] = collect(run, 9 * len(corners))

    # Print each case, then the range over every case
    rows = summary(results)
    print(f"{'case':14s} {'S21 low':>8s} {'S21 high':>8s} {'S11 worst':>9s} {'NF typ':>7s} {'NF worst':>8s} {'slope':>13s} {'above':>6s} {'5 GHz':>6s} {'S12':>6s}")
    for name, row in rows.items():
        print(f"{name:14s} {row['s21_low_db']:8.2f} {row['s21_high_db']:8.2f} {row['s11_worst_db']:9.2f} "
              f"{row['nf_typical_db']:7.2f} {row['nf_worst_db']:8.2f} "
              f"{row['slope_low']:6.2f}..{row['slope_high']:5.2f} {row['above_band_db']:6.2f} {row['rejection_5ghz_db']:6.1f} {row['s12_worst_db']:6.1f}")
    for label, names in (("Lg and Ld at 0.95 to 1.05", [name for name, _, _, q, coupled, pitch in cases()
                                                          if q == NOMINAL_Q and coupled and pitch == 1.0]),
                         ("Q of 8 and 15", ["lg1_ld1", *[f"q{q}" for q in QUALITY]]),
                         ("bond wires uncoupled, coupled and at half pitch", ["lg1_ld1", "uncoupled", "half_pitch"])):
        low = min(rows[name]["s21_low_db"] for name in names)
        high = max(rows[name]["s21_high_db"] for name in names)
        worst = max(rows[name]["s11_worst_db"] for name in names)
        print(f"board: {label}: S21 from {low:.2f} to {high:.2f} dB (spread {high - low:.2f} dB), worst S11 {worst:.2f} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BoardError, response.ResponseError) as error:
        print(f"board: {error}", file=sys.stderr)
        sys.exit(1)
