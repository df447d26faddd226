"""SKY130 drawing layers and via stacks"""

import math

import gdstk

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}

# Label layer of each metal
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cut size, pitch and enclosure by the metal below and above, um
CUTS = {
    "licon": {"size": 0.17, "pitch": 0.34, "below": ("diff", 0.06), "above": ("li", 0.0)},
    "mcon": {"size": 0.17, "pitch": 0.36, "below": ("li", 0.0), "above": ("met1", 0.06)},
    "via": {"size": 0.15, "pitch": 0.32, "below": ("met1", 0.085), "above": ("met2", 0.085)},
    "via2": {"size": 0.2, "pitch": 0.4, "below": ("met2", 0.085), "above": ("met3", 0.085)},
    "via3": {"size": 0.2, "pitch": 0.4, "below": ("met3", 0.09), "above": ("met4", 0.09)},
}

# Metals in stack order, with the cut that joins each to the next
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def grid_floor(value, grid=0.005):
    return round(math.floor(value / grid + 1e-6) * grid, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a named layer, corners snapped to the 5 nm grid."""
    layer_number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def cut_array(cell, cut, x0, y0, x1, y1):
    """Fill a box with as many cuts as fit at their pitch, centred, at least one."""
    size, pitch = CUTS[cut]["size"], CUTS[cut]["pitch"]
    x0, y0 = -grid_floor(-x0), -grid_floor(-y0)
    x1, y1 = grid_floor(x1), grid_floor(y1)
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = x0 + grid_floor((x1 - x0 - (columns - 1) * pitch - size) / 2)
    bottom = y0 + grid_floor((y1 - y0 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, low, high, x0, y0, x1, y1):
    """Join metal low to metal high over a box, with every cut between and its enclosures.

    The box is the area that the cuts may use. Each metal is drawn over the box grown by the
    larger of the enclosures that it needs, so the caller's own wires only have to touch it.
    """
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    grow = {metal: 0.0 for metal in levels}
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_ABOVE[lower]
        grow[lower] = max(grow[lower], CUTS[cut]["below"][1])
        grow[upper] = max(grow[upper], CUTS[cut]["above"][1])
        cut_array(cell, cut, x0, y0, x1, y1)
    for metal in levels:
        rect(cell, metal, x0 - grow[metal], y0 - grow[metal], x1 + grow[metal], y1 + grow[metal])


def label(cell, metal, text, x, y):
    """Port label on a metal's label layer, in the cell that holds it."""
    layer_number, texttype = LABELS[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))
