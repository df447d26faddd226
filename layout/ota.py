"""daubeta_ota layout"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layers import label, rect, via_stack  # noqa: E402
from mos import row  # noqa: E402

PAIR = "sky130_fd_pr__nfet_01v8_lvt"
LOAD = "sky130_fd_pr__pfet_01v8"
TAIL = "sky130_fd_pr__nfet_01v8"

# Device nets as in the schematic
NETS = {
    "m1": {"d": "d1", "g": "INP", "s": "common"},
    "m2": {"d": "OUT", "g": "INN", "s": "common"},
    "m3": {"d": "d1", "g": "d1", "s": "VDD"},
    "m4": {"d": "OUT", "g": "d1", "s": "VDD"},
    "m5": {"d": "common", "g": "TAIL", "s": "VSS"},
}

# Spacing between rows and from the rows to the side columns, um
ROW_GAP = 1.2
WELL_GAP = 1.6
COLUMN = 0.5
COLUMN_GAP = 0.5


def place(top, cell, dx, dy, pins):
    """Reference a cell at (dx, dy) and move its pins with it."""
    top.add(gdstk.Reference(cell, (dx, dy)))
    return {net: [(layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for layer, (x0, y0, x1, y1) in boxes]
            for net, boxes in pins.items()}


def pin(pins, net, layer):
    return next(box for metal, box in pins[net] if metal == layer)


def extent(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def build():
    top = gdstk.Cell("daubeta_ota")
    cells = []

    # Cross-quad pair, each row's left finger starting on its drain to share the source
    pair_low = row("ota_pair_low", PAIR, 5.0, 0.5, [("m1", 1, True), ("m2", 1)], NETS,
                   {"m1": "bottom", "m2": "top"}, "VSS", rails=["common", "d1", "OUT"])
    pair_high = row("ota_pair_high", PAIR, 5.0, 0.5, [("m2", 1, True), ("m1", 1)], NETS,
                    {"m1": "bottom", "m2": "top"}, "VSS", rails=["OUT", "d1", "common"], flip=True)

    # Mirror load interleaved ABBA about a shared VDD
    load = row("ota_load", LOAD, 2.0, 1.0, [("m3", 1, True), ("m4", 2), ("m3", 1)], NETS,
               {"m3": "top", "m4": "top"}, "VDD", rails=["VDD", "d1", "OUT"])

    # Tail on its own row, its gate on TAIL
    tail = row("ota_tail", TAIL, 1.6, 0.15, [("m5", 1)], NETS, {"m5": "top"}, "VSS",
               rails=["VSS", "common"])

    # Stack the rows on the pair's centre line
    pair_x0, _, pair_x1, _ = extent(pair_low[0])
    centre = (pair_x0 + pair_x1) / 2
    placed = {}
    y = 0.0
    for key, (cell, pins), gap in (("tail", tail, ROW_GAP), ("pair_low", pair_low, ROW_GAP),
                                   ("pair_high", pair_high, WELL_GAP), ("load", load, 0.0)):
        x0, y0, x1, y1 = extent(cell)
        dx = round(centre - (x0 + x1) / 2, 2)
        dy = round(y - y0, 2)
        placed[key] = place(top, cell, dx, dy, pins)
        placed[key + "_box"] = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        cells.append(cell)
        y = y1 + dy + gap

    boxes = [placed[key + "_box"] for key in ("tail", "pair_low", "pair_high", "load")]
    left_edge = min(box[0] for box in boxes) - COLUMN_GAP
    right_edge = max(box[2] for box in boxes) + COLUMN_GAP
    columns = {
        "common": (left_edge - COLUMN, left_edge),
        "INP": (left_edge - 2 * COLUMN - COLUMN_GAP, left_edge - COLUMN - COLUMN_GAP),
        "OUT": (right_edge, right_edge + COLUMN),
        "d1": (right_edge + COLUMN + COLUMN_GAP, right_edge + 2 * COLUMN + COLUMN_GAP),
        "VSS": (right_edge + 2 * COLUMN + 2 * COLUMN_GAP, right_edge + 3 * COLUMN + 2 * COLUMN_GAP),
    }

    def rail_to_column(net, box):
        """Extend a met2 rail to its net's met1 column and drop a via there."""
        x0, x1 = columns[net]
        y0, y1 = box[1], box[3]
        rect(top, "met2", min(box[0], x0), y0, max(box[2], x1), y1)
        via_stack(top, "met1", "met2", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)
        return y0, y1

    # Tail drain and both pair rows' source on the left column
    spans = [rail_to_column("common", pin(placed[key], "common", "met2"))
             for key in ("tail", "pair_low", "pair_high")]
    x0, x1 = columns["common"]
    rect(top, "met1", x0, min(s[0] for s in spans), x1, max(s[1] for s in spans))

    # Drains of the pair and the load on the right columns
    for net in ("OUT", "d1"):
        spans = [rail_to_column(net, pin(placed[key], net, "met2"))
                 for key in ("pair_low", "pair_high", "load")]
        x0, x1 = columns[net]
        low, high = min(s[0] for s in spans), max(s[1] for s in spans)
        if net == "d1":
            # Diode: the load's gate bar joins d1 above the OUT column
            gate = pin(placed["load"], "d1", "met1")
            rect(top, "met1", gate[0], gate[1], x1, gate[3])
            high = gate[3]
        rect(top, "met1", x0, low, x1, high)

    # INN bars face each other between the pair rows
    lower, upper = pin(placed["pair_low"], "INN", "met1"), pin(placed["pair_high"], "INN", "met1")
    middle = (lower[3] + upper[1]) / 2
    link = rect(top, "met1", min(lower[0], upper[0]), middle - 0.15, max(lower[2], upper[2]), middle + 0.15)
    rect(top, "met1", lower[0], lower[1], lower[2], link[3])
    rect(top, "met1", upper[0], link[1], upper[2], upper[3])

    # INP bars below and above the pair, joined by a met2 column
    x0, x1 = columns["INP"]
    ends = []
    for key in ("pair_low", "pair_high"):
        bar = pin(placed[key], "INP", "met1")
        via_stack(top, "met1", "met2", bar[0] + 0.085, bar[1] + 0.085, bar[2] - 0.085, bar[3] - 0.085)
        rect(top, "met2", x0, bar[1], bar[2], bar[3])
        ends.append(bar)
    inp = rect(top, "met2", x0, min(b[1] for b in ends), x1, max(b[3] for b in ends))

    # Substrate taps of the nfet rows on a met2 column
    x0, x1 = columns["VSS"]
    ends = []
    for key in ("tail", "pair_low", "pair_high"):
        tap = pin(placed[key], "VSS", "met1")
        right = tap[2]
        via_stack(top, "met1", "met2", right - 0.5 + 0.085, tap[1] + 0.085, right - 0.085, tap[3] - 0.085)
        rect(top, "met2", right - 0.5, tap[1], x1, tap[3])
        ends.append(tap)
    vss = rect(top, "met2", x0, min(t[1] for t in ends), x1, max(t[3] for t in ends))

    # Port labels, in the schematic's order
    vdd = pin(placed["load"], "VDD", "met1")
    out_x0, out_x1 = columns["OUT"]
    out_rail = pin(placed["pair_low"], "OUT", "met2")
    tail_gate = pin(placed["tail"], "TAIL", "met1")
    label(top, "met1", "VDD", (vdd[0] + vdd[2]) / 2, (vdd[1] + vdd[3]) / 2)
    label(top, "met2", "VSS", (vss[0] + vss[2]) / 2, (vss[1] + vss[3]) / 2)
    label(top, "met2", "INP", (inp[0] + inp[2]) / 2, (inp[1] + inp[3]) / 2)
    label(top, "met1", "INN", (link[0] + link[2]) / 2, (link[1] + link[3]) / 2)
    label(top, "met1", "OUT", (out_x0 + out_x1) / 2, (out_rail[1] + out_rail[3]) / 2)
    label(top, "met1", "TAIL", (tail_gate[0] + tail_gate[2]) / 2, (tail_gate[1] + tail_gate[3]) / 2)
    return top, cells


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/daubeta_ota.gds"
    top, cells = build()
    library = gdstk.Library()
    library.add(top, *cells)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"daubeta_ota: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {path}")


if __name__ == "__main__":
    main()
