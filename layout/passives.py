"""Poly resistors and MIM capacitors"""

import gdstk

from layers import cut_array, rect, via_stack

# res_high_po head: poly past the marker, contact slot and its pitch across the body
HIGH_HEAD = 2.08
SLOT_W = 0.19
SLOT_L = 2.0
SLOT_PITCH = 0.71

# res_generic_po head: poly past the marker, with one row of licons at its far end
GENERIC_HEAD = 0.6
LICON = 0.17
LICON_PITCH = 0.34

# Spacings inside the resistor array
RPM_MIN_W = 1.27
HIGH_TO_POLY = 0.6
STRING_BUS = 0.8

# MIM: bottom-plate strip beyond capm, with its offsets from the capm edge
MIM_STRIP = (1.16, 1.64)
MIM_STRIP_VIA = (1.3, 1.5)
MIM_MET3_BEYOND = 1.66


def _heads_met1(cell, x0, x1, y0, y1):
    """li, mcon and met1 over one contact head, returns the met1 box."""
    rect(cell, "li", x0, y0, x1, y1)
    columns = max(1, int((x1 - x0 - 0.06 - LICON) / 0.36 + 1e-6) + 1)
    span = (columns - 1) * 0.36 + LICON
    left = (x0 + x1 - span) / 2
    cut_array(cell, "mcon", left, y0 + 0.03, left + span, y1 - 0.03)
    rows = max(1, int((y1 - y0 - 0.06 - LICON) / 0.36 + 1e-6) + 1)
    height = (rows - 1) * 0.36 + LICON
    bottom = (y0 + y1 - height) / 2
    return rect(cell, "met1", left - 0.06, bottom - 0.06, left + span + 0.06, bottom + height + 0.06)


def high_po_segment(cell, x0, y0, width, length):
    """One straight res_high_po body at (x0, y0), its marker from y0 to y0 + length.

    Returns the met1 boxes of the bottom and top heads.
    """
    x1 = x0 + width
    bottom, top = y0 - HIGH_HEAD, y0 + length + HIGH_HEAD
    rect(cell, "poly", x0, bottom, x1, top)
    rect(cell, "poly_res", x0, y0, x1, y0 + length)

    # Implants and the resistor mask
    centre = (x0 + x1) / 2
    half = max(width + 0.4, RPM_MIN_W) / 2
    rect(cell, "rpm", centre - half, bottom - 0.2, centre + half, top + 0.2)
    rect(cell, "psdm", centre - half, bottom - 0.11, centre + half, top + 0.11)
    rect(cell, "npc", x0 - 0.095, bottom - 0.095, x1 + 0.095, top + 0.095)

    # Contact slots in both heads
    slots = 1 + int((width - 0.35) / SLOT_PITCH + 1e-6)
    first = centre - (slots - 1) * SLOT_PITCH / 2 - SLOT_W / 2
    for index in range(slots):
        left = first + index * SLOT_PITCH
        rect(cell, "licon", left, y0 - SLOT_L, left + SLOT_W, y0)
        rect(cell, "licon", left, y0 + length, left + SLOT_W, y0 + length + SLOT_L)

    low = _heads_met1(cell, x0, x1, bottom, y0 + 0.08)
    high = _heads_met1(cell, x0, x1, y0 + length - 0.08, top)
    return low, high


def generic_po_segment(cell, x0, y0, width, length):
    """One straight res_generic_po body at (x0, y0), npc at its contacts only.

    Returns the met1 boxes of the bottom and top heads.
    """
    x1 = x0 + width
    bottom, top = y0 - GENERIC_HEAD, y0 + length + GENERIC_HEAD
    rect(cell, "poly", x0, bottom, x1, top)
    rect(cell, "poly_res", x0, y0, x1, y0 + length)

    heads = []
    for far in (bottom + 0.08, top - 0.08 - LICON):
        columns = max(1, int((width - 0.1 - LICON) / LICON_PITCH + 1e-6) + 1)
        span = (columns - 1) * LICON_PITCH + LICON
        left = (x0 + x1 - span) / 2
        for column in range(columns):
            x = left + column * LICON_PITCH
            rect(cell, "licon", x, far, x + LICON, far + LICON)
        rect(cell, "npc", left - 0.1, far - 0.1, left + span + 0.1, far + LICON + 0.1)
        rect(cell, "li", left - 0.08, far, left + span + 0.08, far + LICON)
        cut_array(cell, "mcon", left, far, left + span, far + LICON)
        heads.append(rect(cell, "met1", left - 0.06, far - 0.03, left + span + 0.06, far + LICON + 0.03))
    return heads[0], heads[1]


def _join(cell, first, second):
    """met1 from one head to another, an L that runs at the farther head's level."""
    if abs(first[1] + first[3] - second[1] - second[3]) < 1e-6:
        return rect(cell, "met1", min(first[0], second[0]), max(first[1], second[1]),
                    max(first[2], second[2]), min(first[3], second[3]))
    near, far = sorted((first, second), key=lambda box: abs(box[1] + box[3]))
    rect(cell, "met1", near[0], min(near[1], far[1]), near[2], max(near[3], far[3]))
    return rect(cell, "met1", min(near[0], far[0]), far[1], max(near[2], far[2]), far[3])


def _gap(unit):
    """Space from the res_high_po body to the res_generic_po, clear of rpm by 0.3."""
    high_rpm = max(unit["high_w"] + 0.4, RPM_MIN_W)
    return max(HIGH_TO_POLY, (high_rpm - unit["high_w"]) / 2 + 0.3)


def _unit_width(unit):
    high_rpm = max(unit["high_w"] + 0.4, RPM_MIN_W)
    return high_rpm / 2 + unit["high_w"] / 2 + 2 * _gap(unit) + unit["generic_w"]


def _draw_unit(cell, x0, unit, flip):
    """One res_high_po beside one res_generic_po, bodies centred on y = 0.

    The two are joined at the top (bottom when flipped), and the met1 boxes of the
    free heads are returned as (high end, generic end).
    """
    high_rpm = max(unit["high_w"] + 0.4, RPM_MIN_W)
    high_x = x0 + high_rpm / 2 - unit["high_w"] / 2
    generic_x = high_x + unit["high_w"] + _gap(unit)
    high = high_po_segment(cell, high_x, -unit["high_l"] / 2, unit["high_w"], unit["high_l"])
    generic = generic_po_segment(cell, generic_x, -unit["generic_l"] / 2, unit["generic_w"], unit["generic_l"])
    joined, free = (0, 1) if flip else (1, 0)
    _join(cell, high[joined], generic[joined])
    return high[free], generic[free]


def interleave(first, second):
    """Order of units in the array: alternating when the counts are equal, otherwise
    the smaller string spread symmetrically about the centre."""
    total = first + second
    if first == second:
        return [index % 2 for index in range(total)]
    fewer, more = (0, 1) if first < second else (1, 0)
    count = min(first, second)
    order = [more] * total
    for index in range((count + 1) // 2):
        position = int((index + 0.5) * total / count)
        order[position] = fewer
        order[total - 1 - position] = fewer
    return order


def resistor_array(strings, unit, counts=None, dummy_net="VSS", dummies=True, name="resistor_array"):
    """Interleaved strings of identical units with a dummy unit at each end.

    strings is a list of one or two (first_net, last_net) pairs, R1's and Rf's by default
    counts. unit holds the body sizes (high_w, high_l, generic_w, generic_l) and the
    default counts (r1_units, rf_units), so that they live beside the netlist's other
    sizes in the caller. The first string is joined below the array and the second
    above it, so that every join stays on met1. The string ends are brought to met2
    pins, and the dummies' heads are left on met1 for the parent to tie to dummy_net.
    With dummies unset the units stand alone, for a string that matches no other.
    """
    cell = gdstk.Cell(name)
    pins = {}
    pitch = _unit_width(unit)
    if counts is None:
        counts = (unit["r1_units"], unit["rf_units"])
    order = interleave(*counts)
    if dummies:
        order = [None] + order + [None]

    # Units
    heads = {0: [], 1: []}
    dummies = []
    for slot, string in enumerate(order):
        ends = _draw_unit(cell, slot * pitch, unit, flip=string == 1)
        if string is None:
            dummies.append(ends)
        else:
            heads[string].append(ends)

    # Series joins and string ends
    reach = max(unit["high_l"] / 2 + HIGH_HEAD, unit["generic_l"] / 2 + GENERIC_HEAD)
    for string, (first_net, last_net) in enumerate(strings):
        sign = -1 if string == 0 else 1
        low, high = sorted((sign * (reach + STRING_BUS), sign * (reach + STRING_BUS + 0.3)))
        units = heads[string]
        for left, right in zip(units, units[1:]):
            generic_end, high_end = left[1], right[0]
            for head in (generic_end, high_end):
                rect(cell, "met1", head[0], min(head[1], low), head[2], max(head[3], high))
            rect(cell, "met1", generic_end[0], low, high_end[2], high)
        pad_low, pad_high = sorted((sign * (reach + STRING_BUS), sign * (reach + STRING_BUS + 1.0)))
        for net, head in ((first_net, units[0][0]), (last_net, units[-1][1])):
            rect(cell, "met1", head[0], min(head[1], pad_low), head[2], max(head[3], pad_high))
            via_stack(cell, "met1", "met2", head[0] + 0.1, pad_low + 0.1, head[2] - 0.1, pad_high - 0.1)
            box = (head[0] + 0.015, pad_low + 0.015, head[2] - 0.015, pad_high - 0.015)
            pins.setdefault(net, []).append(("met2", box))

    # Dummies shorted to their rail, each segment end to end
    for ends in dummies:
        for head in ends:
            mirror = (head[0], -head[3], head[2], -head[1])
            rect(cell, "met1", head[0], min(head[1], mirror[1]), head[0] + 0.3, max(head[3], mirror[3]))
            pins.setdefault(dummy_net, []).append(("met1", head))
    return cell, pins


def parallel_row(units, unit, name="parallel_row"):
    """A row of identical units that share their high end's net, with a dummy unit at each end.

    units lists (high_net, generic_net) from left to right. Every unit is joined at the top.
    The high heads sit on a met1 bus doubled in met2 along the bottom, which runs under the
    short res_generic_po bodies, and every generic head is lifted onto a met2 pad. Pads of
    neighbouring units on one net are joined. The dummies are shorted onto the bus. The pins
    are the bus under the common net and each pad under its own net.
    """
    (common,) = {high_net for high_net, _ in units}
    cell = gdstk.Cell(name)
    pitch = _unit_width(unit)
    slots = [None] + list(units) + [None]

    # Units, the dummies shorted end to end, and every other generic head stretched down
    # far enough for two rows of vias onto its met2 pad
    high_heads = []
    pads = []
    for slot, nets in enumerate(slots):
        high, generic = _draw_unit(cell, slot * pitch, unit, flip=False)
        high_heads.append(high)
        if nets is None:
            for head in (high, generic):
                rect(cell, "met1", head[0], head[1], head[0] + 0.3, -head[1])
            rect(cell, "met1", generic[0], high[1], generic[2], generic[3])
            continue
        low = generic[1] - 0.67
        rect(cell, "met1", generic[0], low, generic[2], generic[3])
        via_stack(cell, "met1", "met2", generic[0] + 0.085, low + 0.085, generic[2] - 0.085, generic[3] - 0.085)
        pads.append((nets[1], (generic[0], low, generic[2], generic[3])))

    # Common bus on met1 and met2, with vias at every high head
    first, last = high_heads[0], high_heads[-1]
    bus = rect(cell, "met1", first[0], first[1], last[2], first[3])
    rect(cell, "met2", *bus)
    for head in high_heads:
        via_stack(cell, "met1", "met2", head[0] + 0.085, head[1] + 0.085, head[2] - 0.085, head[3] - 0.085)
    pins = {common: [("met2", bus)]}

    # Pads, neighbours on one net joined
    for (net, pad), (other, following) in zip(pads, pads[1:]):
        if net == other:
            rect(cell, "met2", pad[0], pad[1], following[2], pad[3])
    for net, pad in pads:
        pins.setdefault(net, []).append(("met2", pad))
    return cell, pins


def high_po_resistor(width, length, segments=1, ends=("A", "B"), name="high_po"):
    """A res_high_po of total marker length length, as straight segments in series.

    Segments are joined on met1, alternately at the top and the bottom. The pins are
    the met1 heads of the two ends, the first segment's bottom under ends[0].
    Every segment brings its own head resistance, 345.8 / (w + 0.156) ohm in the
    kit's model, so a split resistor must be split the same way in the schematic.
    """
    cell = gdstk.Cell(name)
    part = length / segments
    pitch = max(width + 0.4, RPM_MIN_W) + 0.84
    heads = [high_po_segment(cell, index * pitch, -part / 2, width, part) for index in range(segments)]
    for index, (left, right) in enumerate(zip(heads, heads[1:])):
        end = 1 if index % 2 == 0 else 0
        rect(cell, "met1", left[end][0], left[end][1], right[end][2], left[end][3])
    last = heads[-1][1] if segments % 2 == 1 else heads[-1][0]
    pins = {ends[0]: [("met1", heads[0][0])], ends[1]: [("met1", last)]}
    return cell, pins


def mim_capacitor(width, length, plates=("top", "bottom"), mirror=False, name="mim"):
    """A cap_mim_m3_1 of capm width by length, capm's lower left corner at the origin.

    The pins are plates[0] on the met4 over capm, which the schematic names first, and
    plates[1] on met3 beyond capm and on the met4 strip over its vias. The strip is on
    the right of capm, or on its left when mirror is set.
    """
    cell = gdstk.Cell(name)

    def across(x0, x1):
        return (width - x1, width - x0) if mirror else (x0, x1)

    def box(layer, x0, y0, x1, y1):
        x0, x1 = across(x0, x1)
        return rect(cell, layer, x0, y0, x1, y1)

    box("capm", 0, 0, width, length)
    box("met3", -0.2, -0.2, width + MIM_MET3_BEYOND, length + 0.2)

    # Top plate
    cut_array(cell, "via3", 0.3, 0.3, width - 0.3, length - 0.3)
    top = box("met4", 0.195, 0.195, width - 0.195, length - 0.195)

    # Bottom plate
    strip = box("met4", width + MIM_STRIP[0], -0.14, width + MIM_STRIP[1], length + 0.14)
    x0, x1 = across(width + MIM_STRIP_VIA[0], width + MIM_STRIP_VIA[1])
    cut_array(cell, "via3", x0, 0.0, x1, length)
    x0, x1 = across(width + MIM_STRIP[0], width + MIM_MET3_BEYOND)
    bottom = (x0, -0.2, x1, length + 0.2)
    pins = {plates[0]: [("met4", top)], plates[1]: [("met3", bottom), ("met4", strip)]}
    return cell, pins
