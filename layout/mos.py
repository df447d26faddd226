"""MOS finger rows"""

import gdstk

from layers import cut_array, rect, snap, via_stack

# Source/drain strip between gates, licon 0.08 from each gate
STRIP = 0.33
# Licon centre to the diffusion edge at an outer strip
OUTER = 0.145
# Outer strip centres of two segments at a diffusion break
BREAK = 0.7
# Poly licon to diffusion (licon.14, and licon.9 with psdm.5a)
POLY_CONTACT = {"nfet": 0.19, "pfet": 0.235}
LICON = 0.17
END_CAP = 0.13
VERTICAL = 0.4
# Shortest poly bar that holds one licon with 0.08 at each end
SHORT_BAR = LICON + 0.16


def layout_segments(groups, nets, dummies):
    """Split finger groups into diffusion segments, each with its fingers and strip nets.

    A group is (device, fingers) or (device, fingers, True) to start on the drain.
    Neighbouring groups share a diffusion when the strip between them is one net.
    """
    segments = []
    for group in groups:
        device, count = group[0], group[1]
        first, second = nets[device]["s"], nets[device]["d"]
        if len(group) > 2 and group[2]:
            first, second = second, first
        strips = [first if index % 2 == 0 else second for index in range(count + 1)]
        if segments and segments[-1]["strips"][-1] == first:
            segments[-1]["fingers"] += [device] * count
            segments[-1]["strips"] += strips[1:]
        else:
            segments.append({"fingers": [device] * count, "strips": strips})
    if dummies:
        for segment in segments:
            segment["fingers"] = ["dummy"] + segment["fingers"] + ["dummy"]
            segment["strips"] = [segment["strips"][0]] + segment["strips"] + [segment["strips"][-1]]
    return segments


def gate_runs(fingers, centres, nets, heads):
    """Neighbouring fingers on one gate net with the same heads, as dicts."""
    runs = []
    previous = None
    for finger, centre in zip(fingers, centres):
        key = None if finger == "dummy" else (nets[finger]["g"], heads[finger])
        if key is not None and key == previous:
            runs[-1]["last"] = centre
        elif key is not None:
            runs.append({"net": key[0], "heads": key[1], "first": centre, "last": centre})
        previous = key
    return runs


def row(name, model, width, length, groups, nets, heads, body, dummies=True, rails=None,
        gate_metal=0.5, gate_gap=0.3, contact_rows=1, strip_metal="full", strap_width=VERTICAL,
        tap=True, flip=False):
    """One row of MOS fingers of one model, finger width and length.

    groups lists (device, fingers[, drain first]) from left to right, nets gives each
    device its d, g and s nets, and heads gives "top", "bottom" or "both" for its gate
    contacts. body is the net of the tap along the bottom. rails lists the met2 tracks
    over the diffusion from the bottom up, each a net or a list of nets that share the
    track side by side.

    gate_metal is the height of the met1 and met2 gate bars, and gate_gap the space from
    a band to the met1 rail of a second gate net beyond it. contact_rows sets the rows of
    poly licons in each bar, and strap_width the met1 that joins the two bars of a gate
    contacted at both ends. With strip_metal "rail" each strip keeps its met1 to its own
    rail, which halves the drain to source wiring capacitance but leaves the rest of the
    finger on li. flip mirrors the row so that the tap is at the top.

    Returns the cell and its pins {net: [(layer, box), ...]}.
    """
    cell = gdstk.Cell(name)
    kind = "pfet" if "pfet" in model else "nfet"
    pitch = length + STRIP
    bottom, top = 0.0, snap(width)
    contact = POLY_CONTACT[kind]
    reach = LICON + 0.34 * (contact_rows - 1)
    if gate_metal < reach + 0.06:
        raise ValueError(f"{name}: gate metal of {gate_metal} um does not cover {contact_rows} contact rows")
    pins = {}

    def add_pin(net, layer, box):
        pins.setdefault(net, []).append((layer, box))

    def band_y(band, low, high):
        if band == "top":
            return snap(top + low), snap(top + high)
        return snap(bottom - high), snap(bottom - low)

    # Place segments and strips
    segments = layout_segments(groups, nets, dummies)
    x = 0.0
    for segment in segments:
        count = len(segment["fingers"])
        segment["strip_x"] = [snap(x + index * pitch) for index in range(count + 1)]
        segment["gate_x"] = [snap(x + (index + 0.5) * pitch) for index in range(count)]
        x = segment["strip_x"][-1] + BREAK
    diff_left = segments[0]["strip_x"][0] - OUTER
    diff_right = segments[-1]["strip_x"][-1] + OUTER

    # Row ends: gate straps inside, body ties outside
    strap_left = (snap(diff_left - 0.25 - strap_width), snap(diff_left - 0.25))
    strap_right = (snap(diff_right + 0.25), snap(diff_right + 0.25 + strap_width))
    tie_left = (snap(strap_left[0] - 0.3 - VERTICAL), snap(strap_left[0] - 0.3))
    tie_right = (snap(strap_right[1] + 0.3), snap(strap_right[1] + 0.3 + VERTICAL))
    row_left, row_right = tie_left[0], tie_right[1]

    # Assign source/drain tracks
    strip_nets = []
    for segment in segments:
        for net in segment["strips"]:
            if net not in strip_nets:
                strip_nets.append(net)
    tracks = [[net] if isinstance(net, str) else list(net) for net in (rails or strip_nets)]
    missing = set(strip_nets) - {net for track in tracks for net in track}
    if missing:
        raise ValueError(f"{name}: no track for {sorted(missing)}")
    usable_bottom, usable_top = bottom + 0.04, top - 0.04
    space = 0.3
    height = (usable_top - usable_bottom - space * (len(tracks) - 1)) / len(tracks)
    if height < 0.32:
        space = 0.2
        height = (usable_top - usable_bottom - space * (len(tracks) - 1)) / len(tracks)
    if height < 0.32:
        raise ValueError(f"{name}: {len(tracks)} tracks do not fit on a {width} um finger")
    rail_y = {}
    rail_x = {}
    for index, track in enumerate(tracks):
        y0 = snap(usable_bottom + index * (height + space))
        spans = []
        for net in track:
            xs = [strip for segment in segments
                  for strip, strip_net in zip(segment["strip_x"], segment["strips"]) if strip_net == net]
            spans.append([min(xs) - 0.16, max(xs) + 0.16])
        spans[0][0] = row_left
        spans[-1][1] = row_right
        for net, span in zip(track, spans):
            rail_y[net] = (y0, snap(y0 + height - 0.0025))
            rail_x[net] = (snap(span[0]), snap(span[1]))
        for left, right in zip(spans, spans[1:]):
            if right[0] - left[1] < space:
                raise ValueError(f"{name}: nets {track} overlap on one track")

    # Gate bars in each band, and dummy pads
    bars = {"top": [], "bottom": []}
    dummy_pads = []
    for segment in segments:
        fingers, gates = segment["fingers"], segment["gate_x"]
        for run in gate_runs(fingers, gates, nets, heads):
            x0, x1 = run["first"] - length / 2, run["last"] + length / 2
            if x1 - x0 < SHORT_BAR:
                middle = (x0 + x1) / 2
                x0, x1 = middle - SHORT_BAR / 2, middle + SHORT_BAR / 2
            for band in ("top", "bottom"):
                if run["heads"] in (band, "both"):
                    bars[band].append({"net": run["net"], "x0": snap(x0), "x1": snap(x1)})
        for index in (0, len(fingers) - 1):
            if fingers[index] == "dummy":
                outer = segment["strip_x"][0] if index == 0 else segment["strip_x"][-1]
                dummy_pads.append({"x": gates[index], "outer": outer})

    pad_half = max(length, SHORT_BAR) / 2
    for pad in dummy_pads:
        for band in ("top", "bottom"):
            if all(bar["x1"] + 0.21 <= pad["x"] - pad_half or bar["x0"] - 0.21 >= pad["x"] + pad_half
                   for bar in bars[band]):
                pad["band"] = band
                break
        else:
            raise ValueError(f"{name}: no room for the dummy pad at x = {pad['x']}")

    # Diffusion, source/drain strips and rail vias
    for segment in segments:
        strips = segment["strip_x"]
        rect(cell, "diff", strips[0] - OUTER, bottom, strips[-1] + OUTER, top)
        for strip, net in zip(strips, segment["strips"]):
            box = (strip - LICON / 2, bottom + 0.1, strip + LICON / 2, top - 0.1)
            cut_array(cell, "licon", *box)
            rect(cell, "li", strip - LICON / 2, bottom + 0.02, strip + LICON / 2, top - 0.02)
            y0, y1 = rail_y[net]
            if strip_metal == "full":
                cut_array(cell, "mcon", *box)
                rect(cell, "met1", strip - 0.115, bottom + 0.04, strip + 0.115, top - 0.04)
            else:
                cut_array(cell, "mcon", strip - LICON / 2, y0 + 0.06, strip + LICON / 2, y1 - 0.06)
            via_stack(cell, "met1", "met2", strip - 0.075, y0 + 0.085, strip + 0.075, y1 - 0.085)

    # Gate poly, with end caps past the diffusion or up into the bars
    for segment in segments:
        for finger, gate in zip(segment["fingers"], segment["gate_x"]):
            low, high = bottom - END_CAP, top + END_CAP
            if finger == "dummy":
                pad = next(pad for pad in dummy_pads if pad["x"] == gate)
                if pad["band"] == "top":
                    high = top + contact
                else:
                    low = bottom - contact
            else:
                if heads[finger] in ("bottom", "both"):
                    low = bottom - contact - reach - 0.08
                if heads[finger] in ("top", "both"):
                    high = top + contact + reach + 0.08
            rect(cell, "poly", gate - length / 2, low, gate + length / 2, high)

    # Tie each dummy to its outer strip
    for pad in dummy_pads:
        band = pad["band"]
        y0, y1 = band_y(band, contact - 0.08, contact + LICON + 0.08)
        rect(cell, "poly", pad["x"] - pad_half, y0, pad["x"] + pad_half, y1)
        c0, c1 = band_y(band, contact, contact + LICON)
        rect(cell, "licon", pad["x"] - LICON / 2, c0, pad["x"] + LICON / 2, c1)
        if pad["outer"] < pad["x"]:
            rect(cell, "li", pad["outer"] - LICON / 2, c0, pad["x"] + LICON / 2 + 0.08, c1)
        else:
            rect(cell, "li", pad["x"] - LICON / 2 - 0.08, c0, pad["outer"] + LICON / 2, c1)
        if band == "top":
            rect(cell, "li", pad["outer"] - LICON / 2, top - 0.02, pad["outer"] + LICON / 2, c1)
        else:
            rect(cell, "li", pad["outer"] - LICON / 2, c0, pad["outer"] + LICON / 2, bottom + 0.02)

    # One npc strip over every poly contact of a band
    for band in ("top", "bottom"):
        edges = [bar[side] for bar in bars[band] for side in ("x0", "x1")]
        edges += [pad["x"] + side * pad_half for pad in dummy_pads if pad["band"] == band for side in (-1, 1)]
        if edges:
            n0, n1 = band_y(band, contact - 0.1, contact + reach + 0.1)
            rect(cell, "npc", min(edges) - 0.02, n0, max(edges) + 0.02, n1)

    # Draw the bars: poly, licons, li, mcons and met1
    both_nets = {nets[device]["g"] for device in heads if heads[device] == "both"}
    band_metal = {}
    band_layer = {"top": {}, "bottom": {}}
    for band, band_bars in bars.items():
        if not band_bars:
            continue
        p0, p1 = band_y(band, contact - 0.08, contact + reach + 0.08)
        c0, c1 = band_y(band, contact, contact + reach)
        m0, m1 = band_y(band, contact - 0.03, contact - 0.03 + gate_metal)
        band_metal[band] = (m0, m1)
        for bar in band_bars:
            rect(cell, "poly", bar["x0"], p0, bar["x1"], p1)
            cut_array(cell, "licon", bar["x0"] + 0.08, c0, bar["x1"] - 0.08, c1)
            rect(cell, "li", bar["x0"], c0, bar["x1"], c1)
            cut_array(cell, "mcon", bar["x0"], c0, bar["x1"], c1)

        band_nets = []
        for bar in band_bars:
            if bar["net"] not in band_nets:
                band_nets.append(bar["net"])
        if len(band_nets) == 1:
            net = band_nets[0]
            x0, x1 = band_bars[0]["x0"] - 0.06, band_bars[-1]["x1"] + 0.06
            if net in both_nets:
                x0, x1 = strap_left[0], strap_right[1]
            add_pin(net, "met1", rect(cell, "met1", x0, m0, x1, m1))
            band_layer[band][net] = "met1"
        elif len(band_nets) == 2:
            # The main net takes met2 over the band, the other a met1 rail beyond it
            main = next((net for net in band_nets if net in both_nets), band_nets[0])
            other = band_nets[1] if main == band_nets[0] else band_nets[0]
            add_pin(main, "met2", rect(cell, "met2", strap_left[0], m0, strap_right[1], m1))
            o0, o1 = band_y(band, contact - 0.03 + gate_metal + gate_gap,
                            contact - 0.03 + gate_metal + gate_gap + min(gate_metal, 0.6))
            others = [bar for bar in band_bars if bar["net"] == other]
            add_pin(other, "met1", rect(cell, "met1", others[0]["x0"] - 0.06, o0, others[-1]["x1"] + 0.06, o1))
            for bar in band_bars:
                x0, x1 = bar["x0"] - 0.06, bar["x1"] + 0.06
                if bar["net"] == main:
                    rect(cell, "met1", x0, m0, x1, m1)
                    via_stack(cell, "met1", "met2", x0 + 0.085, m0 + 0.085, x1 - 0.085, m1 - 0.085)
                else:
                    # Narrow riser, so that the piece never counts as wide metal (met1.3)
                    rect(cell, "met1", x0, m0, x1, m1)
                    middle, half = (x0 + x1) / 2, min(x1 - x0, 0.8) / 2
                    rect(cell, "met1", middle - half, min(m0, o0), middle + half, max(m1, o1))
            band_layer[band] = {main: "met2", other: "met1"}
        else:
            raise ValueError(f"{name}: more than two gate nets in the {band} band")

    # Strap the two bands of a gate contacted at both ends
    for net in both_nets:
        if net not in band_layer["top"] or net not in band_layer["bottom"]:
            continue
        for x0, x1 in (strap_left, strap_right):
            rect(cell, "met1", x0, band_metal["bottom"][0], x1, band_metal["top"][1])
            for band in ("top", "bottom"):
                if band_layer[band][net] == "met2":
                    m0, m1 = band_metal[band]
                    via_stack(cell, "met1", "met2", x0 + 0.085, m0 + 0.085, x1 - 0.085, m1 - 0.085)

    # Source/drain rails on met2
    for net, (y0, y1) in rail_y.items():
        add_pin(net, "met2", rect(cell, "met2", rail_x[net][0], y0, rail_x[net][1], y1))

    # Implants, and lvtn for the low-threshold devices
    diffusion_implant = "psdm" if kind == "pfet" else "nsdm"
    tap_implant = "nsdm" if kind == "pfet" else "psdm"
    rect(cell, diffusion_implant, diff_left - 0.125, bottom - 0.125, diff_right + 0.125, top + 0.125)
    if "lvt" in model:
        rect(cell, "lvtn", diff_left - 0.18, bottom - 0.18, diff_right + 0.18, top + 0.18)

    # Tap along the bottom, tied to the body's rail at both ends
    lowest = bottom - 0.4
    if bars["bottom"] or any(pad["band"] == "bottom" for pad in dummy_pads):
        lowest = bottom - contact - reach - 0.08 - 0.3
    for net, boxes in pins.items():
        for layer, box in boxes:
            if layer == "met1" and box[3] < bottom:
                lowest = min(lowest, box[1] - 0.3)
    well_bottom = bottom
    if tap:
        t1 = snap(lowest)
        t0 = snap(t1 - 0.34)
        rect(cell, "tap", row_left, t0, row_right, t1)
        rect(cell, tap_implant, row_left - 0.125, t0 - 0.125, row_right + 0.125, t1 + 0.125)
        cut_array(cell, "licon", row_left + 0.12, t0 + 0.085, row_right - 0.12, t1 - 0.085)
        rect(cell, "li", row_left + 0.04, t0 + 0.085, row_right - 0.04, t1 - 0.085)
        cut_array(cell, "mcon", row_left + 0.04, t0 + 0.085, row_right - 0.04, t1 - 0.085)
        add_pin(body, "met1", rect(cell, "met1", row_left, t0, row_right, t1))
        well_bottom = t0
        if body in rail_y:
            y0, y1 = rail_y[body]
            for x0, x1 in (tie_left, tie_right):
                rect(cell, "met1", x0, t0, x1, y1)
                via_stack(cell, "met1", "met2", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)

    # N-well around the pfets and their tap
    if kind == "pfet":
        rect(cell, "nwell", row_left - 0.4, well_bottom - 0.4, row_right + 0.4, top + 0.4)

    if flip:
        for polygon in cell.polygons:
            polygon.mirror((0, 0), (1, 0))
        pins = {net: [(layer, (x0, -y1, x1, -y0)) for layer, (x0, y0, x1, y1) in boxes]
                for net, boxes in pins.items()}
    return cell, pins


def bounds(pins):
    """Bounding box of every pin box."""
    boxes = [box for entries in pins.values() for _, box in entries]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))
