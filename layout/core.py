"""daubeta core layout"""

import math
import sys

import gdstk

from layers import label, rect, via_stack
import mos
import passives

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Finger width and count of every MOS device, l = 0.15
SIZES = {
    "M1": (NFET, 5, 40),
    "M2": (NFET, 5, 40),
    "M1c": (NFET, 5, 24),
    "M2c": (NFET, 3, 4),
    "M3": (PFET, 4.5, 40),
    "M4": (PFET, 4.5, 8),
    "M3c": (PFET, 5, 20),
    "M4c": (PFET, 5, 4),
    "mbp1": (PFET, 3.5, 2),
    "mbp2": (PFET, 3.5, 2),
    "mnd1": (NFET, 4.6, 1),
    "mnd2": (NFET, 2.3, 1),
    "mpcs": (NFET, 1, 1),
    "mpcu": (PFET, 1, 1),
}
LENGTH = 0.15

# Drain, gate and source of every MOS device
NETS = {
    "M1": ("x1", "g1", "VSS"),
    "M2": ("x2", "NB", "s2"),
    "M1c": ("OUT", "NC", "x1"),
    "M2c": ("FBP", "nc2", "x2"),
    "M3": ("x3", "g3", "s3"),
    "M4": ("x4", "PG", "s4"),
    "M3c": ("OUT", "PC", "x3"),
    "M4c": ("FBP", "PC", "x4"),
    "mbp1": ("nd1", "PG", "sp1"),
    "mbp2": ("nd2", "PG", "sp2"),
    "mnd1": ("nd1", "nd1", "sd1"),
    "mnd2": ("nd2", "nd2", "sd2"),
    "mpcs": ("pct", "PDB", "pcs"),
    "mpcu": ("PC", "PDB", "VDD"),
}

# Single res_high_po resistors: first and second net, w, l
RESISTORS = {
    "rc": ("PG", "g3", 0.69, 5.5),
    "rn": ("g1", "NB", 0.35, 9.3),
    "rpc": ("pcs", "PC", 0.69, 1),
    "rfbn": ("OUT", "FBN", 0.35, 19),
    "rnb1": ("sd1", "VSS", 0.35, 6.7),
    "rnc": ("nd1", "NC", 0.69, 6),
    "rnb2a": ("sd2", "pct", 0.35, 3.42),
    "rnb2b": ("pct", "VSS", 0.35, 6),
    "rnc2": ("nd2", "nc2", 0.69, 6),
    "rp1": ("VDD", "sp1", 1, 1.71),
    "rp2": ("VDD", "sp2", 1, 2.25),
}

# R1 and Rf strings of identical units, from their first to their last net
STRINGS = [("s2", "VSS"), ("OUT", "g1")]
UNIT = {"high_w": 8.0, "high_l": 4.25, "generic_w": 4.0, "generic_l": 1.0, "r1_units": 2, "rf_units": 6}

# Mirror degeneration: the far end of each unit from VDD, left to right. Five units cannot
# sit symmetrically about a sixth, so Rs4 has three Rs3 units on one side and two on the
# other, and the two centroids lie 0.6 unit apart.
DEGENERATION = ["s3", "s3", "s3", "s4", "s3", "s3"]

# MIM capacitors: top plate, bottom plate, side of the square capm
CAPACITORS = {
    "cc": ("PG", "FBP", 44.7),
    "cin": ("IN", "g1", 31.6),
    "cinv": ("g1", "g3", 27.4),
    "cd": ("OUT", "LDC", 31.6),
    "cn": ("NB", "VSS", 12.2),
    "cpc": ("PC", "VSS", 22.4),
    "cfbn": ("FBN", "VSS", 7),
    "cnc": ("NC", "VSS", 22.4),
    "cnc2": ("nc2", "VSS", 22.4),
    "cs3": ("s3", "VDD", 50),
}

PORTS = ["VDD", "VSS", "IN", "OUT", "LDC", "PG", "FBP", "FBN", "NB", "NC", "PC", "PDB"]

# Input rows: wide gate metal, two rows of poly licons, and their bias gates kept 3 um off
INPUT_OPTIONS = {"gate_metal": 2.0, "gate_gap": 3.0, "contact_rows": 2, "strap_width": 2.0}


def device_nets(devices):
    return {device: dict(zip("dgs", NETS[device])) for device in devices}


def make_row(name, groups, heads, body, **options):
    """A row of the devices in groups, which must share a model and finger width."""
    devices = sorted({group[0] for group in groups})
    models = {SIZES[device][:2] for device in devices}
    if len(models) != 1:
        raise ValueError(f"{name}: devices of more than one model or finger width")
    model, width = models.pop()
    for device in devices:
        drawn = sum(group[1] for group in groups if group[0] == device)
        if drawn != SIZES[device][2]:
            raise ValueError(f"{name}: {device} has {drawn} fingers, not {SIZES[device][2]}")
    return mos.row(name, model, width, LENGTH, groups, device_nets(devices), heads, body, **options)


def input_nmos_row():
    """M1 and M2 as ABBA groups, a break and two dummies at every change.

    VSS takes the top track and x2 the bottom one, so that M1's drain lies next to
    neither gate bar.
    """
    quarter = SIZES["M1"][2] // 4
    groups = [("M1", quarter), ("M2", 2 * quarter), ("M1", 2 * quarter), ("M2", 2 * quarter), ("M1", quarter)]
    return make_row("row_m1_m2", groups, {"M1": "both", "M2": "top"}, "VSS",
                    rails=["x2", "s2", "x1", "VSS"], **INPUT_OPTIONS)


def input_pmos_row():
    """M3 and M4 in one common-centroid row, a break and two dummies at every change since
    their sources split. s3 takes the top track, nearest the degeneration row above, and
    M3's drain is kept off both gate bars. The body stays on VDD through the tap."""
    unit = SIZES["M3"][2] // 4
    groups = [("M3", unit), ("M4", 2), ("M3", unit), ("M4", 4), ("M3", unit), ("M4", 2), ("M3", unit)]
    return make_row("row_m3_m4", groups, {"M3": "both", "M4": "top"}, "VDD",
                    rails=["x4", "x3", "s4", "s3"], **INPUT_OPTIONS)


def nmos_cascode_row():
    return make_row("row_m1c", [("M1c", SIZES["M1c"][2])], {"M1c": "top"}, "VSS", rails=["x1", "OUT"],
                    strip_metal="rail")


def reference_cascode_row():
    return make_row("row_m2c", [("M2c", SIZES["M2c"][2])], {"M2c": "top"}, "VSS", rails=["x2", "FBP"])


def pmos_cascode_row():
    """M3c split about M4c, a break at each side since they share only the gate."""
    half = SIZES["M3c"][2] // 2
    groups = [("M3c", half), ("M4c", SIZES["M4c"][2]), ("M3c", half)]
    return make_row("row_m3c_m4c", groups, {"M3c": "top", "M4c": "top"}, "VDD",
                    rails=["x3", "x4", "FBP", "OUT"], strip_metal="rail")


def bias_pmos_row():
    """The two PG copies, their sources on the top tracks to meet Rp1 and Rp2 at the left end."""
    groups = [("mbp1", SIZES["mbp1"][2]), ("mbp2", SIZES["mbp2"][2])]
    return make_row("row_bias_p", groups, {"mbp1": "top", "mbp2": "top"}, "VDD",
                    rails=["nd1", "nd2", "sp1", "sp2"])


def diode_row(device):
    """One diode, its gate tied to its drain past the left end of the row."""
    drain, _, source = NETS[device]
    cell, pins = make_row(f"row_{device}", [(device, SIZES[device][2])], {device: "top"}, "VSS",
                          rails=[source, drain])
    tie_gate_to_rail(cell, pins, drain, "left")
    return cell, pins


def switch_nmos_row():
    return make_row("row_switch_n", [("mpcs", 1)], {"mpcs": "top"}, "VSS", rails=["pcs", "pct"])


def switch_pmos_row():
    return make_row("row_switch_p", [("mpcu", 1)], {"mpcu": "top"}, "VDD", rails=["VDD", "PC"])


ROW_DEVICES = {
    "row_m1_m2": ["M1", "M2"],
    "row_m3_m4": ["M3", "M4"],
    "row_m1c": ["M1c"],
    "row_m2c": ["M2c"],
    "row_m3c_m4c": ["M3c", "M4c"],
    "row_bias_p": ["mbp1", "mbp2"],
    "row_mnd1": ["mnd1"],
    "row_mnd2": ["mnd2"],
    "row_switch_n": ["mpcs"],
    "row_switch_p": ["mpcu"],
}


def tie_gate_to_rail(cell, pins, net, side):
    """Join a gate bar on met1 to the met2 rail of the same net past the row end."""
    (_, bar), = [entry for entry in pins[net] if entry[0] == "met1"]
    (_, rail), = [entry for entry in pins[net] if entry[0] == "met2"]
    if side == "left":
        x0 = rail[0]
        rect(cell, "met1", x0, bar[1], bar[2], bar[3])
    else:
        x0 = rail[2] - mos.VERTICAL
        rect(cell, "met1", bar[0], bar[1], rail[2], bar[3])
    x1 = x0 + mos.VERTICAL
    rect(cell, "met1", x0, min(bar[1], rail[1]), x1, max(bar[3], rail[3]))
    via_stack(cell, "met1", "met2", x0 + 0.085, rail[1] + 0.085, x1 - 0.085, rail[3] - 0.085)


ROWS = {
    "row_m1_m2": input_nmos_row,
    "row_m3_m4": input_pmos_row,
    "row_m1c": nmos_cascode_row,
    "row_m2c": reference_cascode_row,
    "row_m3c_m4c": pmos_cascode_row,
    "row_bias_p": bias_pmos_row,
    "row_mnd1": lambda: diode_row("mnd1"),
    "row_mnd2": lambda: diode_row("mnd2"),
    "row_switch_n": switch_nmos_row,
    "row_switch_p": switch_pmos_row,
}


# Floor plan: the input MOS rows from the bottom up, the degeneration row over M3/M4, the
# bias MOS rows above it, bias MIM rows from the bottom up (rightmost first), and right of
# the channel Cd, Cs3 beside the degeneration row and Cc above it
INPUT_STACK = ["row_m1_m2", "row_m1c", "row_m3c_m4c", "row_m3_m4"]
BIAS_STACK = ["row_m2c", "row_bias_p", "row_mnd1", "row_mnd2", "row_switch_n", "row_switch_p"]
MIM_ROWS = [["cnc2", "cnc", "cpc"], ["cn", "cfbn"]]

# Resistors on RF nets lie across the device column just under the MOS rows, and the PG
# copies' source resistors beside their row
NEAR_RESISTORS = ["rn", "rc", "rfbn"]
SOURCE_RESISTORS = ["rp1", "rp2"]

# Channel tracks on met3 from left to right: the RF nets narrow and nearest the devices,
# bias nets after them, NB and PG furthest from the RF nets, and FBP last beside Cc
TRACKS = [("OUT", 1.0), ("x1", 1.0), ("x3", 1.0), ("g1", 0.8), ("g3", 0.8), ("VSS", 3.0), ("VDD", 3.0),
          ("x2", 1.0), ("x4", 1.0), ("s2", 1.0), ("FBN", 1.0), ("NC", 1.0), ("nc2", 1.0), ("PC", 1.0),
          ("pcs", 1.0), ("pct", 1.0), ("PDB", 1.0), ("nd1", 1.0), ("nd2", 1.0), ("sd1", 1.0), ("sd2", 1.0),
          ("NB", 1.0), ("PG", 1.5), ("FBP", 1.0)]

# Sources wired straight to their resistors, off the channel
LOCAL_NETS = {"s3", "s4", "sp1", "sp2"}

TRACK_SPACE = 0.6
ROW_SPACE = 2.0
MIM_SPACE = 1.6
MIM_GAP = 3.0
STRAP = 1.5
STRAP_PITCH = 2.1
STUB_MIN = 0.4
STUB_MAX = 2.0
LEVEL = 1.0
INPUT_CAP_GAP = 1.5
RISER = 2.0
SOURCE_STRAP = 4.0


def shifted(pins, dx, dy):
    return {net: [(layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for layer, (x0, y0, x1, y1) in boxes]
            for net, boxes in pins.items()}


class Core:
    """The core's top cell, with a channel of met3 tracks right of the devices."""

    def __init__(self, channel_left):
        self.cell = gdstk.Cell("daubeta_core")
        self.cells = []
        self.track_x = {}
        x = channel_left
        for net, width in TRACKS:
            self.track_x[net] = (x, x + width)
            x += width + TRACK_SPACE
        self.right = x
        self.spans = {}
        self.stubs = []

    def place(self, cell, pins, dx, dy):
        self.cell.add(gdstk.Reference(cell, (dx, dy)))
        self.cells.append(cell)
        return shifted(pins, dx, dy)

    def reach(self, net, y0, y1):
        low, high = self.spans.get(net, (y0, y1))
        self.spans[net] = (min(low, y0), max(high, y1))

    def stub(self, net, layer, box):
        """Run met2 right from a met1 or met2 pin to its track, at the pin's height."""
        x0, y0, x1, y1 = box
        middle = (y0 + y1) / 2
        height = min(max(y1 - y0, STUB_MIN), STUB_MAX)
        s0, s1 = middle - height / 2, middle + height / 2
        start = x1 - 0.1
        if layer == "met1":
            start = max(x0, x1 - 0.6)
            via_stack(self.cell, "met1", "met2", start + 0.085, max(y0, s0) + 0.085, x1 - 0.085,
                      min(y1, s1) - 0.085)
        t0, t1 = self.track_x[net]
        rect(self.cell, "met2", start, s0, t1, s1)
        via_stack(self.cell, "met2", "met3", t0 + 0.085, s0 + 0.085, t1 - 0.085, s1 - 0.085)
        self.reach(net, s0, s1)
        self.stubs.append((net, (min(start, t0), s0, max(x1, t1), s1)))

    def strap(self, net, x0, y0, y1):
        """Run met4 right from x0 to a track, between y0 and y1."""
        t0, t1 = self.track_x[net]
        rect(self.cell, "met4", x0, y0, t1, y1)
        via_stack(self.cell, "met3", "met4", t0 + 0.09, y0 + 0.09, t1 - 0.09, y1 - 0.09)
        self.reach(net, y0, y1)

    def level_stub(self, net, box, level):
        """Extend a met1 pin up or down to its own level, then stub from there."""
        x0, y0, x1, y1 = box
        middle = (x0 + x1) / 2
        half = max(x1 - x0, 0.6) / 2
        low, high = min(y0, level - STUB_MIN / 2), max(y1, level + STUB_MIN / 2)
        rect(self.cell, "met1", middle - half, low, middle + half, high)
        self.stub(net, "met1", (middle - half, level - STUB_MIN / 2, middle + half, level + STUB_MIN / 2))

    def tracks(self):
        for net, (y0, y1) in self.spans.items():
            x0, x1 = self.track_x[net]
            rect(self.cell, "met3", x0, y0, x1, y1)

    def check(self):
        """Every pair of met2 stubs of different nets must be apart."""
        for index, (net, box) in enumerate(self.stubs):
            for other, second in self.stubs[index + 1:]:
                if net != other and box[0] < second[2] + 0.14 and second[0] < box[2] + 0.14 \
                        and box[1] < second[3] + 0.14 and second[1] < box[3] + 0.14:
                    raise ValueError(f"stubs of {net} and {other} touch at {box} and {second}")


def gate_to_plate(core, pins, net, plate_x, layers=("met2", "met1")):
    """Take a row's gate bars from their left ends to a MIM bottom plate on met3."""
    for layer, (x0, y0, x1, y1) in pins[net]:
        if layer not in layers:
            continue
        if layer == "met1":
            via_stack(core.cell, "met1", "met2", x0 + 0.085, y0 + 0.085, x0 + 0.6 - 0.085, y1 - 0.085)
        via_stack(core.cell, "met2", "met3", x0 + 0.085, y0 + 0.085, x0 + 0.6 - 0.085, y1 - 0.085)
        rect(core.cell, "met3", plate_x, y0, x0 + 0.6, y1)


def only(entries, layer):
    (box,) = [box for entry_layer, box in entries if entry_layer == layer]
    return box


def place_array(core, right):
    """The R1 and Rf array at the bottom, each string end on a level of its own.

    The array is mirrored so that Rf's OUT end lies under the channel and its g1 end
    under Cin, which takes it straight up on met3. Returns the next free height and
    the g1 end's met2 box.
    """
    cell, array_pins = passives.resistor_array(STRINGS, UNIT, name="resistor_array")
    (x0, y0), (x1, y1) = cell.bounding_box()
    origin = (right + x0, 6 * LEVEL - y0)
    core.cell.add(gdstk.Reference(cell, origin, rotation=math.pi, x_reflection=True))
    core.cells.append(cell)
    pins = {net: [(layer, (origin[0] - c, origin[1] + b, origin[0] - a, origin[1] + d))
                  for layer, (a, b, c, d) in entries] for net, entries in array_pins.items()}
    bottom, top = origin[1] + y0, origin[1] + y1
    ends = [(net, box) for net, entries in pins.items() for layer, box in entries if layer == "met2"]
    (feedback,) = [box for net, box in ends if net == "g1"]
    ends = [end for end in ends if end[0] != "g1"]
    below = sorted([end for end in ends if end[1][3] < (bottom + top) / 2], key=lambda end: -end[1][0])
    above = sorted([end for end in ends if end[1][1] > (bottom + top) / 2], key=lambda end: -end[1][0])
    for order, (net, box) in enumerate(below):
        core.level_stub(net, box, bottom - LEVEL * (order + 1))
    for order, (net, box) in enumerate(above):
        core.level_stub(net, box, top + LEVEL * (order + 1))

    # Tie both dummy units to VSS below everything else
    dummies = [box for layer, box in pins["VSS"] if layer == "met1"]
    for box in (min(dummies), max(dummies)):
        core.level_stub("VSS", box, bottom - LEVEL * (len(below) + 1))
    return top + LEVEL * (len(above) + 2), feedback


def place_near_resistors(core, right, floor):
    """The resistors on RF nets turned across, the far head lifted over the body to its stub."""
    for name in NEAR_RESISTORS:
        first, second, width, length = RESISTORS[name]
        cell, res_pins = passives.high_po_resistor(width, length, 1, ends=(first, second), name=name)
        (x0, y0), (x1, y1) = cell.bounding_box()
        origin = (right - 1.0 + y0, floor - x0)
        core.cell.add(gdstk.Reference(cell, origin, rotation=math.pi / 2))
        core.cells.append(cell)
        for net in (first, second):
            (_, (b0, c0, b1, c1)), = res_pins[net]
            box = (origin[0] - c1, origin[1] + b0, origin[0] - c0, origin[1] + b1)
            level = (box[1] + box[3]) / 2 if net == first else origin[1] + x1 + 1.2
            core.level_stub(net, box, level)
        floor = origin[1] + x1 + 1.2 + 2 * LEVEL
    return floor


def place_rows(core, names, right, floor):
    """MOS rows from the bottom up, right-aligned, every pin but the local ones stubbed to the channel."""
    placed = {}
    y = floor
    for name in names:
        print(f"drawing {name}")
        cell, row_pins = ROWS[name]()
        x0, y0, x1, y1 = mos.bounds(row_pins)
        (cx0, cy0), (cx1, cy1) = cell.bounding_box()
        dx, dy = right - x1, y - min(y0, cy0)
        pins = core.place(cell, row_pins, dx, dy)
        placed[name] = (pins, (cx0 + dx, cy0 + dy, cx1 + dx, cy1 + dy))
        for net, entries in pins.items():
            if net in LOCAL_NETS:
                continue
            for layer, box in entries:
                core.stub(net, layer, box)
        y += max(y1, cy1) - min(y0, cy0) + ROW_SPACE
    return placed, y


def riser(core, net, rail, top, x0, x1):
    """A met3 riser from a met2 rail in a row up to the height top."""
    via_stack(core.cell, "met2", "met3", x0 + 0.085, rail[1] + 0.085, x1 - 0.085, rail[3] - 0.085)
    rect(core.cell, "met3", x0, rail[1], x1, top)


def place_degeneration(core, rows, floor):
    """Rs3 and Rs4 in one row over M3/M4, Rs4's head straight above the row's centre.

    Risers on met3 take s4 down to its rail and s3 from its rail up to a met4 strap over the
    Rs3 heads, which goes on over the channel to Cs3. The common bus crosses the VDD track.
    Returns the next free height and the strap's left end, bottom and top.
    """
    print("drawing degeneration")
    pins, box = rows["row_m3_m4"]
    cell, res_pins = passives.parallel_row([("VDD", net) for net in DEGENERATION], UNIT, name="degeneration")
    (_, y0), (_, y1) = cell.bounding_box()
    (head,) = [pad for _, pad in res_pins["s4"]]
    centre = (box[0] + box[2]) / 2
    res_pins = core.place(cell, res_pins, centre - (head[0] + head[2]) / 2, floor - y0)
    top = floor + y1 - y0

    # Join the common bus to the VDD track
    bus = only(res_pins["VDD"], "met2")
    t0, t1 = core.track_x["VDD"]
    if not bus[0] < t0 < t1 < bus[2]:
        raise ValueError(f"the degeneration bus ends at x = {bus[2]:.2f}, short of the VDD track")
    via_stack(core.cell, "met2", "met3", t0 + 0.085, bus[1] + 0.085, t1 - 0.085, bus[3] - 0.085)
    core.reach("VDD", bus[1], bus[3])

    # Take Rs4's head down to the s4 rail
    head = only(res_pins["s4"], "met2")
    via_stack(core.cell, "met2", "met3", head[0] + 0.085, head[1] + 0.085, head[2] - 0.085, head[3] - 0.085)
    riser(core, "s4", only(pins["s4"], "met2"), head[3], centre - RISER / 2, centre + RISER / 2)

    # Strap the Rs3 heads left of the channel on met4
    heads = [pad for _, pad in res_pins["s3"]]
    middle = (heads[0][1] + heads[0][3]) / 2
    low, high = middle - SOURCE_STRAP / 2, middle + SOURCE_STRAP / 2
    channel = core.track_x[TRACKS[0][0]][0] - 0.3
    for pad in heads:
        if pad[2] < channel:
            via_stack(core.cell, "met2", "met4", pad[0] + 0.09, pad[1] + 0.09, pad[2] - 0.09, pad[3] - 0.09)

    # Raise the s3 rail onto the strap every half unit either side of the s4 riser, clear of
    # Cinv's met3 at the row's left end
    rail = only(pins["s3"], "met2")
    step = (heads[1][0] - heads[0][0]) / 2
    for index in range(1, int((box[2] - box[0]) / step) + 1):
        for x in (centre - index * step, centre + index * step):
            x0, x1 = x - RISER / 2, x + RISER / 2
            if box[0] + 4.0 < x0 and x1 < channel:
                riser(core, "s3", rail, high, x0, x1)
                via_stack(core.cell, "met3", "met4", x0 + 0.09, low + 0.09, x1 - 0.09, high - 0.09)
    return top + ROW_SPACE, (heads[0][0], low, high)


def place_source_resistors(core, rows):
    """Rp1 and Rp2 left of the bias PMOS row, each from the tap to the left end of its source rail."""
    pins, box = rows["row_bias_p"]
    tap = only(pins["VDD"], "met1")
    x = box[0] - 1.0
    for name in SOURCE_RESISTORS:
        first, second, width, length = RESISTORS[name]
        cell, res_pins = passives.high_po_resistor(width, length, 1, ends=(first, second), name=name)
        (cx0, _), (cx1, _) = cell.bounding_box()
        bottom = only(res_pins[first], "met1")
        res_pins = core.place(cell, res_pins, x - cx1, tap[3] - bottom[3])
        x += cx0 - cx1 - 1.0

        # Run the bottom head into the tap on met1 and the top head into the rail on met2
        head = only(res_pins[first], "met1")
        rect(core.cell, "met1", head[0], tap[1], tap[0] + 0.5, tap[3])
        head = only(res_pins[second], "met1")
        rail = only(pins[second], "met2")
        if not head[1] < rail[1] < rail[3] < head[3]:
            raise ValueError(f"{name}'s head misses the {second} rail at y = {rail[1]:.2f}")
        via_stack(core.cell, "met1", "met2", head[0] + 0.085, rail[1] + 0.085, head[2] - 0.085, rail[3] - 0.085)
        rect(core.cell, "met2", head[0], rail[1], rail[0] + 0.5, rail[3])


def place_source_cap(core, strap):
    """Cs3 right of the channel, the s3 strap running on to its top plate near its top edge.

    Cs3 sits as low as the strap allows, so that the column of caps stays lower than the
    device side. The bottom-plate strip lies on the far side, and its strap to the VDD track
    runs under Cs3. Returns Cs3's base and top, and the bottom of that strap.
    """
    left, low, high = strap
    top_net, bottom_net, side = CAPACITORS["cs3"]
    cell, cap_pins = passives.mim_capacitor(side, side, plates=(top_net, bottom_net), name="cs3")
    (cx0, _), _ = cell.bounding_box()
    base = high + 1.0 - side
    pins = core.place(cell, cap_pins, core.right + 1.0 - cx0, base)

    plate = only(pins[top_net], "met4")
    rect(core.cell, "met4", left, low, plate[0] + 1.0, high)
    strip = only(pins[bottom_net], "met4")
    level = base - 0.14 - 0.3 - STRAP
    rect(core.cell, "met4", strip[0], level, strip[2], strip[3])
    core.strap(bottom_net, strip[2], level, level + STRAP)
    return base, base + side, level


def place_input_caps(core, rows, feedback, floor):
    """Cin left of the M1/M2 row, as low as the array allows, and Cinv above it under the
    degeneration row, both wired straight onto the gate bars, and Rf's g1 end brought up
    into Cin's bottom plate."""
    nmos_pins, nmos_box = rows["row_m1_m2"]
    pmos_pins, _ = rows["row_m3_m4"]

    # Cin: its bottom plate on met3 onto both G1 bars
    top_net, bottom_net, side = CAPACITORS["cin"]
    cell, cap_pins = passives.mim_capacitor(side, side, plates=(top_net, bottom_net), name="cin")
    (_, _), (cin_right, _) = cell.bounding_box()
    cin_x, cin_y = nmos_box[0] - INPUT_CAP_GAP - cin_right, floor
    cin = core.place(cell, cap_pins, cin_x, cin_y)
    gate_to_plate(core, nmos_pins, "g1", only(cin["g1"], "met3")[0])
    x0, y0, x1, y1 = feedback
    if not cin_x < x0 < x1 < cin_x + side:
        raise ValueError(f"Rf's g1 end at x = {x0:.2f} misses Cin")
    via_stack(core.cell, "met2", "met3", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)
    rect(core.cell, "met3", x0, y0, x1, cin_y)
    plate = only(cin["IN"], "met4")
    label(core.cell, "met4", "IN", (plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2)

    # Cinv: strips aligned with Cin's, its bottom plate onto the G3 band
    top_net, bottom_net, side = CAPACITORS["cinv"]
    cell, cap_pins = passives.mim_capacitor(side, side, plates=(top_net, bottom_net), name="cinv")
    (_, _), (cinv_right, _) = cell.bounding_box()
    cinv_y = cin_y + CAPACITORS["cin"][2] + MIM_GAP
    cinv = core.place(cell, cap_pins, cin_x + cin_right - cinv_right, cinv_y)
    plate = only(cinv["g3"], "met3")
    band = only(pmos_pins["g3"], "met2")
    if not plate[1] < band[1] < band[3] < plate[3]:
        raise ValueError(f"the G3 band at y = {band[1]:.2f} misses Cinv")
    gate_to_plate(core, pmos_pins, "g3", plate[0], layers=("met2",))

    # Join Cinv's top plate to Cin's bottom strip on met4 through the gap between them
    plate = only(cinv["g1"], "met4")
    strip = only(cin["g1"], "met4")
    level = cin_y + CAPACITORS["cin"][2] + 0.14 + 0.4
    rect(core.cell, "met4", plate[2] - 4.0, level, plate[2] - 0.5, plate[1] + 1.0)
    rect(core.cell, "met4", plate[2] - 4.0, level, strip[2], level + STRAP)
    rect(core.cell, "met4", strip[0], strip[3] - 1.0, strip[2], level + STRAP)
    return cinv_y + CAPACITORS["cinv"][2] + MIM_GAP


def mirrored_cap(core, name, base):
    """A MIM right of the channel, its bottom-plate strip facing the tracks and strapped
    straight across, its top plate lifted over the strip's end. Returns the strap's top."""
    top_net, bottom_net, side = CAPACITORS[name]
    cell, cap_pins = passives.mim_capacitor(side, side, plates=(top_net, bottom_net), mirror=True, name=name)
    (cx0, _), _ = cell.bounding_box()
    pins = core.place(cell, cap_pins, core.right + 1.0 - cx0, base)

    strip = only(pins[bottom_net], "met4")
    core.strap(bottom_net, strip[2], base + side / 2 - STRAP / 2, base + side / 2 + STRAP / 2)
    plate = only(pins[top_net], "met4")
    level = strip[3] + 0.4
    rect(core.cell, "met4", plate[0], plate[3] - 1.0, plate[0] + 3.0, level + STRAP)
    core.strap(top_net, plate[0] + 3.0, level, level + STRAP)
    return level + STRAP


def place_load_cap(core, ceiling):
    """Cd right of the channel under Cs3, its top plate strapped across to OUT near its top."""
    top_net, bottom_net, side = CAPACITORS["cd"]
    cell, cap_pins = passives.mim_capacitor(side, side, plates=(top_net, bottom_net), name="cd")
    (cx0, _), (_, cy1) = cell.bounding_box()
    base = ceiling - MIM_GAP - cy1
    cd = core.place(cell, cap_pins, core.right + 1.0 - cx0, base)
    plate = only(cd["OUT"], "met4")
    core.strap("OUT", plate[0], plate[3] - 1.0 - STRAP, plate[3] - 1.0)
    strip = only(cd["LDC"], "met4")
    label(core.cell, "met4", "LDC", (strip[0] + strip[2]) / 2, (strip[1] + strip[3]) / 2)


def place_bias_caps(core, right, floor):
    """The bias MIM rows, rightmost first, their straps on met4 through the gaps between rows.

    Returns the left edge of the top row.
    """
    bases = []
    y = floor + STRAP_PITCH * (len(MIM_ROWS[0]) - 1)
    for index, row in enumerate(MIM_ROWS):
        bases.append(y)
        above = len(MIM_ROWS[index + 1]) - 1 if index + 1 < len(MIM_ROWS) else 0
        y += max(CAPACITORS[name][2] for name in row) + 1.5 + STRAP_PITCH * (len(row) + above)

    for row, base in zip(MIM_ROWS, bases):
        row_top = base + max(CAPACITORS[name][2] for name in row)
        x = right
        for index, name in enumerate(row):
            top_net, bottom_net, side = CAPACITORS[name]
            cell, cap_pins = passives.mim_capacitor(side, side, plates=(top_net, bottom_net), name=name)
            (cx0, _), (cx1, _) = cell.bounding_box()
            cap_pins = core.place(cell, cap_pins, x - cx1, base)
            x = x - cx1 + cx0 - MIM_SPACE

            # Take the bottom plate straight across, or down into the gap below when others are in the way
            strip = only(cap_pins[bottom_net], "met4")
            if index == 0:
                core.strap(bottom_net, strip[0], base + side / 2 - STRAP / 2, base + side / 2 + STRAP / 2)
            else:
                level = base - 0.55 - STRAP - STRAP_PITCH * (index - 1)
                rect(core.cell, "met4", strip[0], level, strip[2], strip[3])
                core.strap(bottom_net, strip[0], level, level + STRAP)

            # Raise the top plate into the gap above, the rightmost lowest
            plate = only(cap_pins[top_net], "met4")
            level = row_top + 0.65 + STRAP_PITCH * index
            rect(core.cell, "met4", plate[2] - 3.0, plate[3] - 1.0, plate[2] - 0.5, level + STRAP)
            core.strap(top_net, plate[2] - 3.0, level, level + STRAP)
    return x + MIM_SPACE


def place_bias_resistors(core, right, floor):
    """The bias resistors side by side, each end on a level of its own above or below them."""
    names = [name for name in RESISTORS if name not in NEAR_RESISTORS + SOURCE_RESISTORS]
    x = right
    heads = []
    for name in reversed(names):
        first, second, width, length = RESISTORS[name]
        cell, res_pins = passives.high_po_resistor(width, length, 1, ends=(first, second), name=name)
        (cx0, cy0), (cx1, _) = cell.bounding_box()
        heads.append((first, second, core.place(cell, res_pins, x - cx1, floor + (len(names) + 2) * LEVEL - cy0)))
        x = x - cx1 + cx0 - 2.0
    top_level = max(box[3] for _, _, pins in heads for entries in pins.values() for _, box in entries)
    for order, (first, second, pins) in enumerate(heads):
        core.level_stub(first, only(pins[first], "met1"), floor + (order + 1) * LEVEL)
        core.level_stub(second, only(pins[second], "met1"), top_level + (order + 2) * LEVEL)


def draw(path):
    right = 0.0
    core = Core(right + 1.0)

    # Place the blocks from the bottom up
    array_top, feedback = place_array(core, core.right)
    floor = place_near_resistors(core, right, array_top)
    rows, floor = place_rows(core, INPUT_STACK, right, floor)
    floor, strap = place_degeneration(core, rows, floor)
    bias_rows, stack_top = place_rows(core, BIAS_STACK, right, floor)
    rows.update(bias_rows)
    place_source_resistors(core, rows)
    input_top = place_input_caps(core, rows, feedback, array_top)

    # Stack Cd, Cs3 and Cc right of the channel, then place the bias MIMs and resistors
    cs3_base, cs3_top, _ = place_source_cap(core, strap)
    place_load_cap(core, cs3_base)
    mirrored_cap(core, "cc", cs3_top + MIM_GAP)
    mim_left = place_bias_caps(core, right, max(input_top, floor))
    place_bias_resistors(core, mim_left - 2.0, stack_top)

    # Draw the tracks and label the ports that sit on them
    core.check()
    core.tracks()
    for net in PORTS:
        if net in core.spans:
            x0, x1 = core.track_x[net]
            y0, y1 = core.spans[net]
            label(core.cell, "met3", net, (x0 + x1) / 2, (y0 + y1) / 2)

    library = gdstk.Library()
    library.add(core.cell, *core.cells)
    library.write_gds(path)
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    print(f"wrote {path}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    draw(sys.argv[1])
