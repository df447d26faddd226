"""Cost of the input devices' gate resistance in NF and S21."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from rfmeas import signoff_sim

CONFIG = signoff_sim.CONFIG
CELLS = ["daubeta_core", "daubeta_ota", "daubeta_startup", "daubeta_buffer", "daubeta_supply"]
DEVICES = {"xm1": "g1", "xm3": "g3"}
RESULT = re.compile(r"^rf (\w+) temp=(-?[\d.]+) vdd=([\d.]+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")

CORNERS = ["typical", "slow_cold", "fast_hot"]
SUPPLIES = [1.62, 1.8, 1.98]
TEMPERATURES = [-40, 27, 85]
POINTS = [(corner, float(temp), float(vdd)) for corner in CORNERS for temp in TEMPERATURES for vdd in SUPPLIES]
TYPICAL = ("typical", 27.0, 1.8)
OUT = Path("build/gate")
RECORD = "gate.json"


class GateError(Exception):
    pass


def with_gate_resistance(text, resistances):
    """The core netlist with a resistor in series with the gate of each device in resistances."""
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in resistances:
            device = words[0].lower()
            gate = DEVICES[device]
            if words[2] != gate:
                raise GateError(f"{device} has its gate on {words[2]}, not {gate}")
            words[2] = f"{gate}_poly"
            lines.append(" ".join(words))
            lines.append(f"rgate_{device[1:]} {gate} {gate}_poly {resistances[device]}")
            found.add(device)
            continue
        lines.append(line)
    if missing := sorted(set(resistances) - found):
        raise GateError(f"the netlist has no device {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def parse(printed, source):
    """The rf figures at each of the 27 points from what signoff sim printed: {(corner, temp, vdd): {name: value}}."""
    results = {}
    for line in printed.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        corner, temp, vdd, rest = match.groups()
        figures = {}
        for item in rest.split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise GateError(f"{source}: rf {corner} temp={temp} vdd={vdd} printed {rest!r} in place of its figures")
            figures[figure[1]] = float(figure[2])
        if missing := [name for name in ("nf_db", "s21_db") if name not in figures]:
            raise GateError(f"{source}: rf {corner} temp={temp} vdd={vdd} printed no {', '.join(missing)}")
        results[(corner, float(temp), float(vdd))] = figures
    if missing := [point for point in POINTS if point not in results]:
        corner, temp, vdd = missing[0]
        raise GateError(f"{source}: signoff sim printed {27 - len(missing)} of 27 rf results, "
                        f"the first missing {corner} temp={temp:g} vdd={vdd:g}")
    return {point: results[point] for point in POINTS}


def run(config, out, jobs):
    log = Path(out).parent / f"{Path(out).name}.log"
    try:
        printed = signoff_sim.run([config, "rf", "--corner", ",".join(CORNERS), "--schematic", "--samples", 0,
                                   "--at", "vdd=" + ",".join(map(str, SUPPLIES)),
                                   "--at", "temp=" + ",".join(map(str, TEMPERATURES)), "-j", jobs, "--out", out], log)
    except signoff_sim.SimError as error:
        raise GateError(str(error)) from None
    return parse(printed, log)


def cost(base, gated):
    """NF rise and S21 fall at each point, at typical, and the largest of each over the 27 points."""
    points = []
    for point in POINTS:
        corner, temp, vdd = point
        points.append({"corner": corner, "temp": temp, "vdd": vdd,
                       "nf_db": base[point]["nf_db"], "nf_gated_db": gated[point]["nf_db"],
                       "s21_db": base[point]["s21_db"], "s21_gated_db": gated[point]["s21_db"],
                       "nf_rise_db": round(gated[point]["nf_db"] - base[point]["nf_db"], 6),
                       "s21_fall_db": round(base[point]["s21_db"] - gated[point]["s21_db"], 6)})
    if not all(math.isfinite(value) for entry in points for value in entry.values() if isinstance(value, float)):
        raise GateError("a figure of the rf runs is not finite")
    typical = points[POINTS.index(TYPICAL)]
    largest = max(points, key=lambda entry: entry["nf_rise_db"])
    worst = max(points, key=lambda entry: entry["nf_db"])
    worst_gated = max(points, key=lambda entry: entry["nf_gated_db"])
    return {
        "typical_nf_rise_db": typical["nf_rise_db"],
        "largest_nf_rise_db": largest["nf_rise_db"],
        "largest_nf_rise_at": [largest["corner"], largest["temp"], largest["vdd"]],
        "largest_s21_fall_db": max(entry["s21_fall_db"] for entry in points),
        "worst_nf_db": worst["nf_db"],
        "worst_nf_at": [worst["corner"], worst["temp"], worst["vdd"]],
        "worst_nf_gated_db": worst_gated["nf_gated_db"],
        "worst_nf_gated_at": [worst_gated["corner"], worst_gated["temp"], worst_gated["vdd"]],
        "points": points,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rg1", type=float, required=True, help="M1's gate resistance in ohm")
    parser.add_argument("--rg3", type=float, required=True, help="M3's gate resistance in ohm")
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    command = f"python -m rfmeas.gate --rg1 {arguments.rg1:g} --rg3 {arguments.rg3:g}"
    if arguments.out != OUT:
        command += f" --out {arguments.out}"

    # Write the netlists with the gate resistors
    netlists = arguments.out / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text = Path(f"ip/{cell}.spice").read_text()
        if cell == "daubeta_core":
            text = with_gate_resistance(text, {"xm1": arguments.rg1, "xm3": arguments.rg3})
        (netlists / f"{cell}.spice").write_text(text)
    config = arguments.out / "config.toml"
    config.write_text(signoff_sim.configuration("rfmeas/gate.py", netlists))

    # Run the schematic with and without them
    print("gate: rf bench at 27 points without gate resistance", flush=True)
    base = run(CONFIG, arguments.out / "base", arguments.j)
    print(f"gate: rf bench at 27 points with Rg1 = {arguments.rg1:g} and Rg3 = {arguments.rg3:g} ohm", flush=True)
    gated = run(config, arguments.out / "gated", arguments.j)

    # Print the cost at typical and at the worst NF
    figures = cost(base, gated)
    worst = tuple(figures["worst_nf_at"])
    worst_gated = tuple(figures["worst_nf_gated_at"])
    for name, point in (("typical", TYPICAL), ("worst NF without Rg", worst), ("worst NF with Rg", worst_gated)):
        corner, temp, vdd = point
        print(f"gate: {name} ({corner}, {temp:g} C, {vdd:g} V): NF {base[point]['nf_db']:.3f} -> {gated[point]['nf_db']:.3f} dB, "
              f"S21 {base[point]['s21_db']:.3f} -> {gated[point]['s21_db']:.3f} dB")
    print(f"gate: over the 27 points NF rises by at most {figures['largest_nf_rise_db']:.3f} dB "
          f"and S21 falls by at most {figures['largest_s21_fall_db']:.3f} dB")

    # Write the figures for the datasheet
    record = {"command": command, "rg1_ohm": arguments.rg1, "rg3_ohm": arguments.rg3, "netlists": "schematic",
              "base_run": str(arguments.out / "base"), "gated_run": str(arguments.out / "gated"), **figures}
    path = arguments.out / RECORD
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"gate: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except GateError as error:
        print(f"gate: {error}", file=sys.stderr)
        sys.exit(1)
