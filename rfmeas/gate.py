"""Cost of the input devices' gate resistance in NF and S21."""

import argparse
import re
import sys
from pathlib import Path

from rfmeas import signoff_sim

CONFIG = signoff_sim.CONFIG
CELLS = ["daubeta_core", "daubeta_ota", "daubeta_startup", "daubeta_buffer"]
DEVICES = {"xm1": "g1", "xm3": "g3"}
RESULT = re.compile(r"^rf (\w+) temp=(-?[\d.]+) vdd=([\d.]+): (.*)$")


class GateError(Exception):
    pass


def with_gate_resistance(text, resistances):
    """The core netlist with a resistor in series with the gate of each device in resistances."""
    lines = []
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
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(config, out, jobs):
    try:
        printed = signoff_sim.run([config, "rf", "--corner", "typical,slow_cold,fast_hot", "--schematic", "--samples", 0,
                                   "--at", "vdd=1.62,1.8,1.98", "--at", "temp=-40,27,85", "-j", jobs, "--out", out],
                                  Path(out).parent / f"{Path(out).name}.log")
    except signoff_sim.SimError as error:
        raise GateError(str(error)) from None
    results = {}
    for line in printed.splitlines():
        match = RESULT.match(line.strip())
        if match:
            corner, temp, vdd, rest = match.groups()
            figures = dict(item.split("=") for item in rest.split(", "))
            results[(corner, float(temp), float(vdd))] = {name: float(value) for name, value in figures.items()}
    if len(results) != 27:
        raise GateError(f"signoff sim printed {len(results)} of 27 rf results, see {out}.log")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rg1", type=float, required=True, help="M1's gate resistance in ohm")
    parser.add_argument("--rg3", type=float, required=True, help="M3's gate resistance in ohm")
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--out", type=Path, default=Path("build/gate"))
    arguments = parser.parse_args(argv)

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
    worst = max(base, key=lambda point: base[point]["nf_db"])
    worst_gated = max(gated, key=lambda point: gated[point]["nf_db"])
    typical = ("typical", 27.0, 1.8)
    for name, point in (("typical", typical), ("worst NF without Rg", worst), ("worst NF with Rg", worst_gated)):
        corner, temp, vdd = point
        print(f"gate: {name} ({corner}, {temp:g} C, {vdd:g} V): NF {base[point]['nf_db']:.3f} -> {gated[point]['nf_db']:.3f} dB, "
              f"S21 {base[point]['s21_db']:.3f} -> {gated[point]['s21_db']:.3f} dB")
    nf = max(gated[point]["nf_db"] - base[point]["nf_db"] for point in base)
    s21 = min(gated[point]["s21_db"] - base[point]["s21_db"] for point in base)
    print(f"gate: over the 27 points NF rises by at most {nf:.3f} dB and S21 falls by at most {-s21:.3f} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except GateError as error:
        print(f"gate: {error}", file=sys.stderr)
        sys.exit(1)
