"""Linearity table, model against transistors."""

import argparse
import re
import sys
from pathlib import Path

from rfmeas import signoff_sim, twotone
from rfmeas.wrdata import ReductionError

CORNERS = ["typical", "slow_cold", "fast_hot"]
FIGURES = ["iip3_dbm", "p1db_dbm"]
RESULT = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(-?[\d.]+(?:[eE][-+]?\d+)?)$")


class LinearityError(Exception):
    pass


def parse(printed, bench):
    """Figures that signoff sim printed for one bench, by corner."""
    results = {}
    for line in printed.splitlines():
        match = RESULT.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        figures = {}
        for item in match.group(3).split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise LinearityError(f"{bench} {match.group(2)} printed no figures: {match.group(3)}")
            figures[figure.group(1)] = float(figure.group(2))
        results[match.group(2)] = figures
    return results


def simulate(bench, corners, out, jobs):
    try:
        printed = signoff_sim.run(["signoff/daubeta.toml", bench, "--corner", ",".join(corners), "-j", jobs, "--out", out],
                                  Path(out).parent / f"{Path(out).name}.log")
    except signoff_sim.SimError as error:
        raise LinearityError(str(error)) from None
    results = parse(printed, bench)
    if missing := [corner for corner in corners if corner not in results]:
        raise LinearityError(f"{bench} printed no figures at {', '.join(missing)}, see {out}.log")
    return results


def table(model, transistors):
    """Rows of the model's figures at each corner against the transistors' at typical."""
    lines = ["| Corner | Model IIP3 | Model P1dB | Transistor IIP3 | Transistor P1dB | IIP3 difference | P1dB difference |",
             "|---|---|---|---|---|---|---|"]
    for corner, figures in model.items():
        cells = [corner, *(f"{figures[name]:.2f} dBm" for name in FIGURES)]
        if corner in transistors:
            measured = transistors[corner]
            cells += [f"{measured[name]:.2f} dBm" for name in FIGURES]
            cells += [f"{figures[name] - measured[name]:+.2f} dB" for name in FIGURES]
        else:
            cells += ["", "", "", ""]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/linearity", type=Path)
    parser.add_argument("-j", default="2")
    parser.add_argument("--twotone-run", type=Path, help="reduce this finished twotone run folder in place of a new run")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)

    try:
        # Run the model at every corner
        print(f"linearity: model at {', '.join(CORNERS)}", flush=True)
        model = simulate("linearity", CORNERS, arguments.out / "model", arguments.j)

        # Run or reduce the transistors' two-tone bench at typical
        if arguments.twotone_run:
            print(f"linearity: reducing the two-tone run in {arguments.twotone_run}", flush=True)
            transistors = {"typical": twotone.reduce(arguments.twotone_run)}
        else:
            print("linearity: two-tone bench at typical", flush=True)
            transistors = simulate("twotone", ["typical"], arguments.out / "twotone", "1")
    except (LinearityError, ReductionError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    text = table(model, transistors)
    (arguments.out / "table.md").write_text(text + "\n")
    print(text)
    print(f"linearity: table in {arguments.out / 'table.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
