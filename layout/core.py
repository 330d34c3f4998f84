"""Drawn core of the readout channel: preamplifier, fast shaper and comparator as SKY130 shapes."""

import os
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "met1_label": (68, 5), "met2_label": (69, 5),
}

# MOS strip
SD = 0.29          # contacted source or drain: licon and 0.06 to each gate
TAP = 0.41         # tap column: licon with 0.12 each side
TAP_GAP = 0.30     # implants of diffusion and tap meet halfway
BAR_TOP = 0.25     # poly past the diffusion down to the gate bar
BAR = 0.33         # gate bar: licon with 0.08 above and below
STRIP_GAP = 0.30
STACK_GAP = 0.36    # uncontacted diffusion between two gates in series
BREAK = 0.30        # a cut in a strip's diffusion
GATE_PITCH = 4.0    # a long gate bar gets a contact and a pin this often
MIRROR_ROWS = 2
ITEM_GAP = 1.0     # between the devices of a row; nwells reach halfway and merge

# wiring
WIRE = 0.26        # met1 stub and met2 track: a via with 0.055 each side
PITCH = 0.50
STUB_END = 0.16    # via half-width and its 0.085 end enclosure
STRAP_PITCH = 40.0

# res_high_po
HEAD = 2.16        # 2.0 um contact slot with 0.08 each end
RES_GAP = 0.60


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(name, db.DTrans(snap(x), snap(y))))


# netlist

def _number(text, params):
    text = text.strip().strip("'")
    if text.startswith("{"):
        return eval(text.strip("{}"), {"__builtins__": {}}, params)
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text, re.I)
    if not match:
        return params[text]
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1]) * scale.get((match[2] or "").lower(), 1)


class Subcircuit(dict):
    """Devices and instances by name, as {name: (nets, model, sizes)}, with the port list."""
    ports = ()


def read_spice(*paths):
    """Subcircuits by name, sizes evaluated from .param lines."""
    params, cells, current = {}, {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".param":
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                    params[name] = _number(value, params)
            elif words[0].lower() == ".subckt":
                current = cells.setdefault(words[1], Subcircuit())
                current.ports = [word for word in words[2:] if "=" not in word]
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                plain = [word for word in words[1:] if "=" not in word]
                sizes = {key.lower(): _number(value, params) for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line)}
                current[words[0]] = (plain[:-1], plain[-1], sizes)
    return cells


def flatten(cells, name, prefix="", nets=None):
    """The kit devices under a subcircuit as {path: (nets, model, sizes, parent)}, nets named from the top.

    Capacitors written as C lines are estimated wire loads and are left out."""
    found = {}
    for device, (pins, model, sizes) in cells[name].items():
        if device[0].upper() == "C":
            continue
        mapped = [(nets or {}).get(pin, prefix + pin) for pin in pins]
        if model in cells:
            found |= flatten(cells, model, f"{prefix}{device}/", dict(zip(cells[model].ports, mapped)))
        else:
            found[prefix + device] = (mapped, model, sizes, name)
    return found


# devices

def mos(canvas, x, kind, length, width, sd, gates, lvt=False, body=None, below=()):
    """One diffusion strip of fingers, a tap column at each end. sd has one net more than gates.

    length and width may be lists, one entry a finger. None in sd leaves that diffusion uncontacted (a series
    stack), None in gates breaks the diffusion for that finger's length. Returns the strip's width and its pins
    (side, net, x, y): sources, drains and taps up, gate bars down, and the sources, drains and taps of nets in
    below down as well, past the gate bars."""
    rail = body or {"n": "vss", "p": "vdd"}[kind]
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    lengths = length if isinstance(length, list) else [length] * len(gates)
    widths = width if isinstance(width, list) else [width] * len(gates)
    height = max(widths)
    pins = []

    # columns and fingers from left to right
    columns, fingers = [], []
    place = x + TAP + TAP_GAP
    for index, net in enumerate(sd):
        near = [i for i in (index - 1, index) if 0 <= i < len(gates) and gates[i] is not None]
        if net is None:
            assert len(near) == 2, "an uncontacted diffusion lies between two fingers"
        # where the width steps, the wider side keeps 0.27 of diffusion past its gate
        if net is None or len({widths[i] for i in near}) > 1:
            span = STACK_GAP
        else:
            span = max(SD, 0.21 + max(0.0, 0.27 - min(lengths[i] for i in near)))
        columns.append((place, span))
        place += span
        if index < len(gates):
            fingers.append(place)
            place += lengths[index]
    left, right = columns[0][0], place

    def contacts(center, net, width):
        count = max(1, int((width - 0.12 - 0.17) / 0.36) + 1)
        first, last = width / 2 - (count - 1) * 0.18, width / 2 + (count - 1) * 0.18
        for row in range(count):
            canvas.square("licon", center, first + row * 0.36, 0.17)
            canvas.square("mcon", center, first + row * 0.36, 0.17)
        canvas.box("li", center - 0.085, first - 0.165, center + 0.085, last + 0.165)
        if net in below:
            canvas.box("met1", center - WIRE / 2, bottom, center + WIRE / 2, last + 0.145)
            pins.append(("down", net, center, bottom))
            columns_below.append(center)
        else:
            end = max(height, last + 0.145)
            canvas.box("met1", center - WIRE / 2, min(first - 0.145, 0), center + WIRE / 2, end)
            pins.append(("up", net, center, end))

    # taps and implants; a long strip gets a tap bar under its gate bars too (latch-up spacing)
    low = -BAR_TOP - BAR - 0.77 if right - left > 20 else 0
    bottom, columns_below = min(low, -BAR_TOP - BAR), []
    if low:
        canvas.box("tap", x, low, right + TAP_GAP + TAP, low + TAP)
        canvas.box(tap_implant, x - STRIP_GAP / 2, low - 0.125, right + TAP_GAP + TAP + STRIP_GAP / 2, low + TAP + 0.125)
        far = right + TAP_GAP + TAP / 2
        count = int((far - x - TAP / 2) / 0.36) + 1
        for n in range(count):
            canvas.square("licon", x + TAP / 2 + n * 0.36, low + TAP / 2, 0.17)
        canvas.box("li", x + TAP / 2 - 0.085, low + TAP / 2 - 0.165, far + 0.085, low + TAP / 2 + 0.165)
    for edge in (x, right + TAP_GAP):
        canvas.box("tap", edge, low, edge + TAP, height)
        if low:
            canvas.box("li", edge + TAP / 2 - 0.085, low + TAP / 2, edge + TAP / 2 + 0.085, height / 2)
        # the column's implant runs down to the tap bar's, so that the whole tap lies under it
        canvas.box(tap_implant, edge - (STRIP_GAP / 2 if edge == x else TAP_GAP / 2), low - 0.125,
                   edge + TAP + (TAP_GAP / 2 if edge == x else STRIP_GAP / 2), height + 0.125)
        contacts(edge + TAP / 2, rail, height)
    canvas.box(implant, left - TAP_GAP / 2, -0.125, right + TAP_GAP / 2, height + 0.125)
    if kind == "p":
        well = min(low, 0) - 0.18
        canvas.box("nwell", x - ITEM_GAP / 2, well, right + TAP_GAP + TAP + ITEM_GAP / 2, max(height + 0.18, well + 0.84))
    if lvt:
        canvas.box("lvtn", left - 0.18, -0.18, right + 0.18, height + 0.18)

    # diffusion a finger at a time; at a step in width the wider side keeps 0.27 of overhang
    bounds = [left]
    for index in range(1, len(gates)):
        place, span = columns[index]
        if gates[index - 1] is None:
            bounds.append(place)
        elif gates[index] is None:
            bounds.append(place + span)
        elif widths[index - 1] > widths[index]:
            bounds.append(place + 0.27)
        elif widths[index - 1] < widths[index]:
            bounds.append(place + span - 0.27)
        else:
            bounds.append(place + span / 2)
    bounds.append(right)
    for index, width in enumerate(widths):
        if gates[index] is not None:
            canvas.box("diff", bounds[index], 0, bounds[index + 1], width)

    # sources and drains
    for index, net in enumerate(sd):
        if net is not None:
            place, span = columns[index]
            contacts(place + span / 2, net, min(widths[i] for i in (index - 1, index) if 0 <= i < len(gates) and gates[i] is not None))

    # fingers, and one gate bar for each run of fingers on the same net, contacted every GATE_PITCH
    start = 0
    for index, net in enumerate(gates):
        if net is None:
            start = index + 1
            continue
        x1 = fingers[index]
        canvas.box("poly", x1, -BAR_TOP, x1 + lengths[index], widths[index] + 0.13)
        if index + 1 < len(gates) and gates[index + 1] == net:
            continue
        x0 = fingers[start]
        center, half = (x0 + x1 + lengths[index]) / 2, max((x1 + lengths[index] - x0) / 2, 0.135)
        y = -BAR_TOP - BAR / 2
        canvas.box("poly", center - half, -BAR_TOP - BAR, center + half, -BAR_TOP)
        count = int((2 * half - 0.1 - 0.17) / 0.36) + 1
        for n in range(count):
            canvas.square("licon", center + (n - (count - 1) / 2) * 0.36, y, 0.17)
        # li encloses the licons by 0.08 across the bar only, so that neighbouring bars' li keep 0.17 apart
        reach = (count - 1) * 0.18 + 0.085
        canvas.box("li", center - reach, y - 0.165, center + reach, y + 0.165)
        taps = int((2 * half - 0.4) / GATE_PITCH) + 1
        middles = [fingers[i] + lengths[i] / 2 for i in range(start, index + 1)]
        for n in range(taps):
            at = center + (n - (taps - 1) / 2) * GATE_PITCH
            # clear of the columns that pass the bar, on a finger's middle if need be
            if any(abs(at - column) < WIRE + 0.14 for column in columns_below):
                at = min((middle for middle in middles if all(abs(middle - column) >= WIRE + 0.14 for column in columns_below)),
                         key=lambda middle: abs(middle - at))
            canvas.square("mcon", at, y, 0.17)
            canvas.box("met1", at - WIRE / 2, y - 0.145, at + WIRE / 2, y + 0.145)
            pins.append(("down", net, at, y - 0.145))
        start = index + 1
    # one nitride cut over every bar, so that neighbouring cuts never come closer than 0.27
    canvas.box("npc", left, -BAR_TOP - BAR / 2 - 0.185, right, -BAR_TOP - BAR / 2 + 0.185)
    return right + TAP_GAP + TAP - x, pins


def resistors(canvas, x, width, units, height=None):
    """res_high_po strips side by side, one implant and marker frame for all.

    units: (length, top net, bottom net, "top" or "bottom" alignment). Neighbours that share a net named
    with a leading "_" are joined by a met1 bridge, and that net gets no pin."""
    pins, pitch = [], width + RES_GAP
    top = (height or max(unit[0] for unit in units)) - 0.16
    heads = []
    for index, (length, upper, lower, align) in enumerate(units):
        x0 = x + index * pitch
        center = x0 + width / 2
        # Magic reads the marker's 0.08 um into each head as body, so the drawn body is l - 0.16
        length -= 0.16
        base = top - length if align == "top" else 0.0
        canvas.box("poly", x0, base - HEAD, x0 + width, base + length + HEAD)
        canvas.box("polyres", x0, base - 0.08, x0 + width, base + length + 0.08)
        for y0, y1, net, side in ((base - HEAD + 0.08, base - 0.08, lower, "down"),
                                  (base + length + 0.08, base + length + HEAD - 0.08, upper, "up")):
            canvas.box("licon", center - 0.095, y0, center + 0.095, y1)
            canvas.box("li", center - 0.175, y0, center + 0.175, y1)
            count = int((y1 - y0 - 0.29) / 0.36) + 1
            for n in range(count):
                canvas.square("mcon", center, (y0 + y1) / 2 + (n - (count - 1) / 2) * 0.36, 0.17)
            canvas.box("met1", center - WIRE / 2, y0, center + WIRE / 2, y1)
            if net.startswith("_"):
                heads.append((net, center, y0, y1))
            else:
                pins.append((side, net, center, y1 if side == "up" else y0))
    for net in {head[0] for head in heads}:
        ends = [head for head in heads if head[0] == net]
        assert len(ends) == 2 and abs(ends[0][1] - ends[1][1]) < pitch + 0.01, f"{net} joins no two neighbours"
        canvas.box("met1", ends[0][1], ends[0][2], ends[1][1], ends[0][3])
    right = x + len(units) * pitch - RES_GAP
    # the marker reaches halfway to the next device, so that two groups' markers merge
    canvas.box("rpm", x - ITEM_GAP / 2, -HEAD - 0.2, right + ITEM_GAP / 2, top + HEAD + 0.2)
    for layer, grow in (("psdm", 0.11), ("npc", 0.1)):
        canvas.box(layer, x - grow, -HEAD - grow, right + grow, top + HEAD + grow)
    return right - x, pins


def mim(canvas, x, side, upper, lower, upper_side="up", lower_side="down", near_left=False):
    """cap_mim_m3_1 of side x side: top plate (upper) on met4 out to a met3 island, bottom plate (lower) on a met3 tab."""
    # 0.3 um margins keep plates 1.6 um apart
    plate, x = side + 0.28, x + 0.3
    canvas.box("met3", x, 0, x + plate, plate)
    canvas.box("capm", x + 0.14, 0.14, x + 0.14 + side, 0.14 + side)
    canvas.box("met4", x + 0.14, 0.14, x + 0.14 + side, 0.14 + side)
    count = max(1, int((side - 0.6) / 1.0) + 1)
    step = (side - 0.6) / max(count - 1, 1)
    for i in range(count):
        for j in range(count):
            canvas.square("via3", x + 0.44 + i * step, 0.44 + j * step, 0.2)
    center = x + 1.2 if near_left else x + plate / 2
    top_x, bottom_x = (center - 0.6, center + 0.6) if upper_side == lower_side else (center, center)

    # the island keeps 1.2 um from the plate and 1.34 um from capm
    island = plate + 1.7 if upper_side == "up" else -1.7
    canvas.box("met4", top_x - 0.4, min(island, side), top_x + 0.4, max(island, 0.5))
    via_stack(canvas, top_x, island, "met4", "met1")
    tab = plate + 0.6 if lower_side == "up" else -0.6
    canvas.box("met3", bottom_x - 0.4, min(tab, plate - 0.5), bottom_x + 0.4, max(tab, 0.5))
    via_stack(canvas, bottom_x, tab, "met3", "met1")
    return plate + 0.6, [(upper_side, upper, top_x, island), (lower_side, lower, bottom_x, tab)]


CUTS = [("met1", "via", 0.15, "met2"), ("met2", "via2", 0.2, "met3"), ("met3", "via3", 0.2, "met4")]
METALS = ["met1", "met2", "met3", "met4"]


def via_stack(canvas, x, y, upper, lower):
    for below, cut, size, above in CUTS[METALS.index(lower):METALS.index(upper)]:
        canvas.square(cut, x, y, size)
        for metal in (below, above):
            canvas.square(metal, x, y, 0.5 if metal in ("met3", "met4") else 0.4)


# block assembly

def clear_spot(middle, taken, start):
    """The x nearest middle, right of start, with a wire's width and spacing to every x in taken."""
    for step in range(100000):
        for x in (middle + step * GRID, middle - step * GRID):
            if x > start and all(abs(x - other) > WIRE + 0.15 for other in taken):
                return snap(x)
    raise ValueError("no room for a jumper")


class Flipped(list):
    """A row drawn upside down: sources and drains face the channel below, gate bars the one above."""


def assemble(layout, name, rows, ports, straps=(), wells=(), near=(), local=()):
    """Stack rows of devices; the channel between two rows holds met2 tracks, and met1 spines on the left join them.

    rows: lists of (function, arguments); each function draws at x and returns its width and pins. A net in
    straps joins its channels with met3 straps over the rows instead of a spine. wells: (first, last) row
    ranges that share one nwell. Nets in near take the tracks next to their rows. A net in local reaches its spine
    from the lower half of a channel only, where a jumper joins both halves."""
    drawn = []
    for items in rows:
        row = Canvas(layout, f"{name}_row{len(drawn)}")
        x, pins = 0.0, []
        for function, args in items:
            width, more = function(row, x, *args)
            pins += more
            x += width + ITEM_GAP
        box = row.cell.dbbox()
        if isinstance(items, Flipped):
            pins = [({"up": "down", "down": "up"}[side], net, px, -py) for side, net, px, py in pins]
            drawn.append((row.cell, pins, -box.top, -box.bottom, True))
        else:
            drawn.append((row.cell, pins, box.bottom, box.top, False))

    # each channel half: the pins of the row that faces it
    halves = {}
    for index in range(len(drawn) + 1):
        for half, source in (("up", index - 1), ("down", index)):
            if 0 <= source < len(drawn):
                for side, net, px, py in drawn[source][1]:
                    if side == half:
                        halves.setdefault((index, half), {}).setdefault(net, []).append(px)
    channels = {}
    for (channel, _), nets in halves.items():
        for net in nets:
            channels.setdefault(net, set()).add(channel)
    spined = sorted(net for net in channels if len(channels[net]) > 1 and net not in straps)
    spine_x = {net: 0.3 + i * PITCH for i, net in enumerate(spined)}
    start = 0.3 + len(spined) * PITCH + 1.0

    # a net in both halves of one channel: a met1 jumper at the nearest x clear of every stub there
    jumpers = {}
    for channel in range(len(drawn) + 1):
        lower, upper = halves.get((channel, "up"), {}), halves.get((channel, "down"), {})
        taken = [x + start for nets in (lower, upper) for xs in nets.values() for x in xs]
        for net in sorted(set(lower) & set(upper)):
            xs = [x + start for x in lower[net] + upper[net]]
            jumpers[channel, net] = clear_spot((min(xs) + max(xs)) / 2, taken, start)
            taken.append(jumpers[channel, net])

    def spined(channel, half, net):
        return net in spine_x and not (net in local and half == "down" and (channel, net) in jumpers)

    # extents; a strapped net spans the same x in all its channels
    extent = {}
    for (channel, half), nets in halves.items():
        for net, xs in nets.items():
            xs = [x + start for x in xs] + ([spine_x[net]] if spined(channel, half, net) else [])
            if (channel, net) in jumpers:
                xs.append(jumpers[channel, net])
            extent[channel, half, net] = [min(xs), max(xs)]
    for net in straps:
        keys = [key for key in extent if key[2] == net]
        low, high = min(extent[key][0] for key in keys), max(extent[key][1] for key in keys)
        for key in keys:
            extent[key] = [low, high]

    # tracks: nets whose extents keep apart share a level (left edge first)
    level_of, offsets, y = {}, [], 0.0
    for index in range(len(drawn) + 1):
        if index:
            y = offsets[-1] + drawn[index - 1][3] + 0.6
        for half in ("up", "down"):
            ends = []
            here = sorted(halves.get((index, half), {}), key=lambda net: (net not in near, extent[index, half, net][0], net))
            for net in here:
                low, high = extent[index, half, net]
                level = next((n for n, end in enumerate(ends) if low - end > 2 * STUB_END + 0.3), len(ends))
                if level == len(ends):
                    ends.append(high)
                ends[level] = high
                level_of[index, half, net] = level
            # level 0 lies next to the row that the half serves
            for net in here:
                level = level_of[index, half, net]
                level_of[index, half, net] = y + (level if half == "up" else len(ends) - 1 - level) * PITCH
            y += len(ends) * PITCH + 0.4
        if index < len(drawn):
            offsets.append(y + 0.4 - drawn[index][2])

    top = Canvas(layout, name)
    for (channel, half, net), level in level_of.items():
        source = channel - 1 if half == "up" else channel
        for side, pin_net, px, py in drawn[source][1]:
            if side == half and pin_net == net:
                px, py = px + start, py + offsets[source]
                top.box("met1", px - WIRE / 2, py, px + WIRE / 2, level + (STUB_END if half == "up" else -STUB_END))
                top.square("via", px, level, 0.15)
        if spined(channel, half, net):
            top.square("via", spine_x[net], level, 0.15)
        if (channel, net) in jumpers:
            top.square("via", jumpers[channel, net], level, 0.15)
        low, high = extent[channel, half, net]
        top.box("met2", low - STUB_END, level - WIRE / 2, high + STUB_END, level + WIRE / 2)
    for (channel, net), x in jumpers.items():
        levels = [level_of[channel, half, net] for half in ("up", "down")]
        top.box("met1", x - WIRE / 2, min(levels) - STUB_END, x + WIRE / 2, max(levels) + STUB_END)

    # straps: met3 over the rows, a via2 on every level of the net
    for net in straps:
        levels = sorted(level for (_, _, other), level in level_of.items() if other == net)
        crossed = [cell for (cell, _, bottom, _, _), offset in zip(drawn, offsets) if levels[0] < bottom + offset < levels[-1]]
        assert all(cell.bbox_per_layer(layout.layer(*LAYERS["met3"])).empty() for cell in crossed), f"{net}'s straps cross met3"
        low, high = extent[next(key for key in extent if key[2] == net)]
        count = max(1, int((high - low) / STRAP_PITCH) + 1)
        for n in range(count):
            x = low + 0.2 + (high - low - 0.4) * (n / (count - 1) if count > 1 else 0.5)
            top.box("met3", x - 0.25, levels[0] - 0.25, x + 0.25, levels[-1] + 0.25)
            for level in levels:
                top.square("via2", x, level, 0.2)
                top.square("met2", x, level, 0.4)

    labelled = set(spine_x)
    for (channel, half, net), level in level_of.items():
        if net in ports and net not in labelled:
            top.text("met2_label", net, extent[channel, half, net][0], level)
            labelled.add(net)
    for net, x in spine_x.items():
        levels = [level for (_, _, other), level in level_of.items() if other == net]
        top.box("met1", x - WIRE / 2, min(levels) - STUB_END, x + WIRE / 2, max(levels) + STUB_END)
        if net in ports:
            top.text("met1_label", net, x, max(levels))

    for first, last in wells:
        width = max(drawn[index][0].dbbox().right for index in range(first, last + 1))
        top.box("nwell", start - ITEM_GAP / 2, offsets[first] + drawn[first][2] - 0.2, start + width,
                offsets[last] + drawn[last][3] + 0.2)

    for (cell, _, _, _, flipped), offset in zip(drawn, offsets):
        trans = db.DTrans(db.DTrans.M0 if flipped else db.DTrans.R0, db.DVector(start, offset))
        top.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    top.cell.flatten(-1, True)
    return top.cell


def space(canvas, x, width):
    return width, []


def apart(items):
    """Items with a gap between wells of different bodies (nwell spacing 1.27 um)."""
    spaced = []
    for item in items:
        if spaced and item[1][6] != spaced[-1][1][6]:
            spaced.append((space, (0.3,)))
        spaced.append(item)
    return spaced


def strip(devices, kind, pattern, lvt=False, below=()):
    """A mos() call from (device, share of its fingers) pairs; "dummy" at an end adds a finger tied to the end net.

    Fingers keep the schematic's w/nf, so that the extracted devices fall in the same model bins."""
    sd, gates, shapes = [], [], set()
    for position, (name, share) in enumerate(pattern):
        if name == "dummy":
            continue
        (drain, gate, source, _), _, size = devices[name]
        fingers = size.get("nf", 1)
        count = fingers * share
        assert abs(count - round(count)) < 1e-6, f"{name}: {fingers} fingers do not split by {share}"
        shapes.add((size["l"], size["w"] / fingers))
        if not sd:
            odd = round(count) % 2 and any(other != "dummy" for other, _ in pattern[position + 1:])
            sd.append(drain if odd else source)
        assert sd[-1] in (source, drain), f"{name} shares no net with the device before it"
        for index in range(round(count)):
            gates.append(gate)
            sd.append(source if sd[-1] == drain else drain)
    assert len(shapes) == 1, f"one finger shape a strip, not {sorted(shapes)}"
    if pattern[0][0] == "dummy":
        sd, gates = [sd[0]] + sd, [sd[0]] + gates
    if pattern[-1][0] == "dummy":
        sd, gates = sd + [sd[-1]], gates + [sd[-1]]
    length, finger = shapes.pop()
    return mos, (kind, length, finger, sd, gates, lvt, None, tuple(below))


def comp(layout, cells):
    devices = {name: ([{"out": "o2"}.get(net, net) for net in nets], model, size) for name, (nets, model, size) in cells["comp_amp"].items()}
    devices |= cells["comp"]
    loads = [devices[name][2]["l"] for name in ("Xrl1", "Xrl2")]
    width = devices["Xrl1"][2]["w"]
    rows = [
        [(resistors, (width, [(loads[0], "vss", "vss", "top"), (loads[0], "d1", "vdd", "top"),
                              (loads[1], "o1", "vdd", "top"), (loads[1], "vss", "vss", "top")]))],
        [strip(devices, "n", [("dummy", 1), ("Xin_m", 0.5), ("Xin_p", 0.5), ("dummy", 1)])],
        [strip(devices, "n", [("dummy", 1), ("Xin_p", 0.5), ("Xin_m", 0.5), ("dummy", 1)])],
        [strip(devices, "n", [("Xbn", 1), ("Xtail", 1), ("Xtail2", 1)]),
         strip(devices, "p", [("Xib", 1)], lvt=True), strip(devices, "p", [("Xbn_src", 1)], lvt=True)],
        [strip(devices, "n", [("dummy", 1), ("Xg_p", 1), ("Xg_m", 1), ("dummy", 1)]),
         strip(devices, "p", [("Xl4", 1), ("Xl3", 1)], lvt=True)],
        [(space, (6.0,)), strip(devices, "n", [("Xinv_n", 1)]), strip(devices, "p", [("Xinv_p", 1)], lvt=True)],
    ]
    return assemble(layout, "comp", rows, ["vdd", "vss", "inp", "inm", "trig", "ib"])


def chain(name, size, count, first, last, align):
    """A long resistor as count series units, first at the bottom of the first unit and last at the top of the last."""
    assert count % 2, "an odd count puts the two ends on opposite sides"
    nets = [first] + [f"_{name}{n}" for n in range(1, count)] + [last]
    return [(size["l"] / count, *((nets[n + 1], nets[n]) if n % 2 == 0 else (nets[n], nets[n + 1])), align)
            for n in range(count)]


def fshaper(layout, cells):
    ota = {"inp": "vblf", "out": "fsout"}
    devices = {name: ([ota.get(net, net) for net in nets], model, size) for name, (nets, model, size) in cells["fs_ota"].items()}
    devices |= cells["fshaper"]
    pins = dict(zip(cells["fs_restorer"].ports, cells["fshaper"]["Xblr"][0]))
    devices |= {f"Xblr/{name}": ([pins.get(net, f"blr_{net}") for net in nets], model, size)
                for name, (nets, model, size) in cells["fs_restorer"].items()}
    size = {name: devices[name][2] for name in devices}
    width, thin = size["Xrx"]["w"], size["Xrvf"]["w"]
    assert width == size["Xrin"]["w"] == size["Xrf1"]["w"] == size["Xrf2"]["w"] == size["Xcres"]["w"] and thin == size["Xrflt"]["w"]

    # X (ifast), m and the clamp's gate stay below the passives, inm above them next to the pair's gates
    # inm, fsout, vblf and vcp leave at the top, next to the OTA; the other ends stay short where they matter
    clamp = chain("cres", size["Xcres"], 5, "vclamp", "vss", "bottom")
    precise = ([(size["Xrx"]["l"], "vss", "vss", "bottom"), (size["Xrx"]["l"], "vss", "ifast", "bottom"),
                (size["Xrin"]["l"], "inm", "m", "top"), (size["Xrf1"]["l"], "inm", "_rf", "top"),
                (size["Xrf2"]["l"], "fsout", "_rf", "top")] + clamp + [(clamp[0][0], "vss", "vss", "bottom")])
    filters = ([(size["Xrvf"]["l"] / 7, "vss", "vss", "top")] + chain("rvf", size["Xrvf"], 7, "vbl", "vblf", "top")
               + chain("rflt", size["Xrflt"], 7, "gx", "vcp", "top") + [(size["Xrflt"]["l"] / 7, "vss", "vss", "top")])
    height = max(unit[0] for unit in precise)

    # restorer pair under C_f's fsout pin, the sense units first, so that one short gate bar loads fsout
    sense = [f"Xsense{n}" for n in range(1, 8)] + [f"Xref{n}" for n in range(1, 9)]
    rows = [
        [strip(devices, "p", [("Xcflt", 1)], lvt=True), strip(devices, "n", [("Xcvf", 1)]),
         strip(devices, "p", [("Xpsw", 1)], lvt=True), strip(devices, "p", [("Xpsg", 1)], lvt=True),
         strip(devices, "p", [("Xpt", 1)], lvt=True, below=["pu"]),
         (mim, (size["Xcpu"]["w"], "pu", "vss", "down", "up"))],
        [strip(devices, "n", [("Xblr/Xout", 1)]),
         strip(devices, "n", [("Xblr/Xnx", 1), ("Xblr/Xnp", 1)], below=["blr_p"]),
         strip(devices, "p", [("Xblr/Xpm", 1), ("Xblr/Xpd", 1)], below=["blr_p"]),
         strip(devices, "p", [("Xclamp", 1)], lvt=True), strip(devices, "p", [("Xcrep", 1)], lvt=True),
         strip(devices, "p", [("Xstand", 1)], lvt=True), strip(devices, "p", [("Xcsrc", 1), ("Xblr/Xbsrc", 1)], lvt=True, below=["blr_bn"]),
         (mim, (size["Xcx"]["w"], "ifast", "vss", "up", "down")),
         (mim, (size["Xcdec"]["w"], "vclamp", "vss", "up", "down"))],
        [(resistors, (width, precise)), (resistors, (thin, filters, height)),
         (mim, (size["Xcc"]["w"], "ifast", "m", "down", "down", True))],
        [strip(devices, "n", [("dummy", 1), ("Xin_m", 0.5), ("Xin_p", 0.5), ("dummy", 1)]),
         (mim, (size["Xcf"]["w"], "inm", "fsout", "down", "up"))],
        [strip(devices, "n", [("dummy", 1), ("Xin_p", 0.5), ("Xin_m", 0.5), ("dummy", 1)]),
         strip(devices, "n", [("dummy", 1)] + [(f"Xblr/{name}", 1) for name in sense] + [("dummy", 1)]),
         strip(devices, "n", [("dummy", 1), ("Xtail", 1)]), strip(devices, "n", [("Xbn", 1), ("Xbp_snk", 1)]),
         strip(devices, "n", [("Xcp_snk", 1)]),
         strip(devices, "n", [("Xblr/Xbn", 1), ("Xblr/Xtail1", 1), ("Xblr/Xtail2", 1), ("Xblr/Xsink1", 1), ("Xblr/Xsink2", 1)],
               below=["blr_bn"])],
        [strip(devices, "p", [("Xpc2", 1)], lvt=True), strip(devices, "p", [("Xpc1", 1)], lvt=True),
         strip(devices, "p", [("dummy", 1), ("Xfold1", 2 / 6), ("Xfold2", 4 / 6), ("Xfold1", 4 / 6), ("Xfold2", 2 / 6), ("Xbp", 1)]),
         strip(devices, "p", [("Xib", 1), ("Xbn_src", 1)], lvt=True), strip(devices, "p", [("Xcn_src", 1)], lvt=True),
         strip(devices, "p", [("Xcp", 1)], lvt=True),
         strip(devices, "p", [("Xblr/Xrd", 1), ("Xblr/Xsm1", 1), ("Xblr/Xsm2", 1), ("Xblr/Xsd", 1)], lvt=True,
               below=["blr_a", "blr_s", "blr_r"])],
        [(mim, (size["Xcl"]["w"], "fsout", "vss", "down", "up")),
         strip(devices, "n", [("Xnc2", 1)]), strip(devices, "n", [("Xnc1", 1)]),
         strip(devices, "n", [("Xm1", 0.5), ("Xm2", 1), ("Xm1", 0.5)]), strip(devices, "n", [("Xcn", 1)])],
    ]
    return assemble(layout, "fshaper", rows, ["vdd", "vss", "ifast", "fsout", "vbl", "ib"], local=["fsout"])


def finger_shape(device):
    """(polarity, lvt, l, finger width, body) of a MOS, with the body None where it is the polarity's rail."""
    (*_, body), model, size = device[:3]
    kind = "p" if "pfet" in model else "n"
    return kind, "lvt" in model, size["l"], size["w"] / size.get("nf", 1), None if body == {"p": "vdd", "n": "vss"}[kind] else body


def trails(fingers):
    """Fingers (net, gate, net) joined end to end into strips of shared diffusion, as (sd, gates) pairs.

    A strip starts on a net with an odd count of fingers, or else on the busiest net, and prefers a next
    finger that does not end it, then one on the same gate."""
    unused, found = list(fingers), []
    while unused:
        degree = Counter(net for finger in unused for net in (finger[0], finger[2]))
        odd = [net for net in degree if degree[net] % 2]
        sd, gates = [max(odd or degree, key=lambda net: (degree[net], net))], []
        while True:
            here = sd[-1]
            choices = [finger for finger in unused if here in (finger[0], finger[2])]
            if not choices:
                break

            def rank(finger):
                other = finger[2] if finger[0] == here else finger[0]
                return degree[other] - 1 - (other == here) <= 0, bool(gates) and finger[1] != gates[-1]

            finger = min(choices, key=rank)
            unused.remove(finger)
            other = finger[2] if finger[0] == here else finger[0]
            for net in (here, other):
                degree[net] -= 1
            sd.append(other)
            gates.append(finger[1])
        found.append((sd, gates))
    return found


def strips(devices, names):
    """mos() items for the named devices: one group for each finger shape, chained by trails()."""
    groups = {}
    for name in sorted(names):
        (drain, gate, source, _), _, size = devices[name][:3]
        for _ in range(round(size.get("nf", 1))):
            groups.setdefault(finger_shape(devices[name]), []).append((drain, gate, source))
    items = []
    for (kind, lvt, length, width, body), fingers in groups.items():
        for sd, gates in trails(fingers):
            items.append((mos, (kind, length, width, sd, gates, lvt, body)))
    return items


def facing(items, nets):
    """mos() items whose sources, drains and taps leave on the gate side, but for those on nets."""
    turned = []
    for function, (kind, length, width, sd, gates, lvt, *body) in items:
        rail = (body and body[0]) or {"n": "vss", "p": "vdd"}[kind]
        turned.append((function, (kind, length, width, sd, gates, lvt, body[0] if body else None, {*sd, rail} - set(nets) - {None})))
    return turned


def split(item):
    """A long strip cut in two at the middle one of the columns on its first net."""
    function, (kind, length, width, sd, gates, *more) = item
    cuts = [index for index, net in enumerate(sd) if net == sd[0] and 0 < index < len(gates)]
    if not cuts:
        return [item]
    cut = min(cuts, key=lambda index: abs(2 * index - len(gates)))
    return [(function, (kind, length, width, sd[:cut + 1], gates[:cut], *more)),
            (function, (kind, length, width, sd[cut:], gates[cut:], *more))]


def centroid(counts, rows):
    """Slots on a grid, each group point-symmetric about the centre as far as its count allows.

    counts: {group: slots}. Groups of odd count go first: one takes the centre if there is one, the others share
    the couples of slots nearest to it. The rest are handed out from the centre outwards, to the group with the
    largest share still to place. Returns the grid's rows, None for a dummy slot."""
    total = sum(counts.values())
    for columns in range(-(-total // rows), -(-total // rows) + 3):
        order = sorted(((r, c) for r in range(rows) for c in range(columns)),
                       key=lambda s: ((2 * s[0] - rows + 1) ** 2 + (2 * s[1] - columns + 1) ** 2, s))
        couples, seen = [], set()
        for slot in order:
            if slot not in seen:
                mate = (rows - 1 - slot[0], columns - 1 - slot[1])
                seen |= {slot, mate}
                couples.append((slot, mate))
        grid, left = [[None] * columns for _ in range(rows)], dict(counts)
        odd = sorted((group for group in left if left[group] % 2), key=lambda group: (-left[group], str(group)))
        for slot, mate in couples:
            if odd:
                pair = [odd.pop(0) for _ in range(1 if slot == mate else 2) if odd]
            elif slot == mate:
                pair = []
            else:
                even = [group for group in left if left[group] >= 2]
                group = max(even, key=lambda group: (left[group] / counts[group], counts[group], str(group)), default=None)
                pair = [group, group] if group else []
            for (r, c), group in zip((slot, mate), pair):
                grid[r][c] = group
                left[group] -= 1
        if not any(left.values()):
            return grid
    raise ValueError(f"no grid of {rows} rows holds {counts}")


def slots(cells, key):
    """Cells in slots of two from one group, as {group: [slot, ...]}; a group's odd cell has a slot and group of its own."""
    groups, found = {}, {}
    for cell in cells:
        groups.setdefault(key(cell), []).append(cell)
    for group, members in sorted(groups.items()):
        if len(members) > 1:
            found[group] = [members[n:n + 2] for n in range(0, len(members) - 1, 2)]
        if len(members) % 2:
            found[(*group, "lone")] = [members[-1:]]
    return found


def array(groups, rows):
    """The slots of groups on a grid by centroid(), as rows of slots, None for a dummy."""
    queues = {group: list(members) for group, members in groups.items()}
    return [[queues[group].pop(0) if group else None for group in row]
            for row in centroid({group: len(members) for group, members in groups.items()}, rows)]


def mirror_row(slots, unit, dummy=False):
    """A row of mirror units: the two of a slot share their drain, a lone one is followed by a cut, and the dummies
    at both ends (or all of a dummy row) are off, every terminal on vdd."""
    model, size = unit[1], unit[2]
    sd, gates, lengths = ["vdd", "vdd"], ["vdd"], [size["l"]]
    for slot in slots:
        gate, drain = ("vdd", "vdd") if dummy or not slot else (slot[0][0][1], slot[0][0][0])
        lone = slot and len(slot) == 1 and not dummy
        sd += [drain, "vdd"]
        gates += [gate, None if lone else gate]
        lengths += [size["l"], BREAK if lone else size["l"]]
    sd, gates, lengths = sd + ["vdd"], gates + ["vdd"], lengths + [size["l"]]
    return mos, ("p", lengths, size["w"], sd, gates, "lvt" in model)


def sink_row(slots):
    """A row of sink cells as series stacks: the two of a slot share their output, a lone one is followed by a cut,
    neighbours share vss, and there is a dummy at each end.

    slots: lists of one or two cells, each cell (sink device, cascode device) as netlist entries, or None for two
    dummies."""
    sd, gates, lengths, widths = ["vss"], [], [], []
    sink, cascode = next(slot[0] for slot in slots if slot)

    def finger(gate, device, net, length=None):
        gates.append(gate)
        lengths.append(length or device[2]["l"])
        widths.append(device[2]["w"])
        sd.append(net)

    finger("vss", sink, "vss")
    for slot in slots:
        if not slot:
            finger("vss", sink, "vss")
            finger("vss", sink, "vss")
        elif len(slot) == 1:
            finger(slot[0][0][0][1], sink, None)
            finger(slot[0][1][0][1], cascode, slot[0][1][0][0])
            finger(None, sink, "vss", BREAK)
        else:
            (sink_a, cascode_a), (sink_b, cascode_b) = slot
            finger(sink_a[0][1], sink, None)
            finger(cascode_a[0][1], cascode, cascode_a[0][0])
            finger(cascode_b[0][1], cascode, None)
            finger(sink_b[0][1], sink, "vss")
    finger("vss", sink, "vss")
    return mos, ("n", lengths, widths, sd, gates, False)


def preamp(layout, cells):
    devices = flatten(cells, "preamp")
    transistors = {name for name, device in devices.items() if "fet" in device[1]}
    parent = {name: devices[name][3] for name in devices}
    instance = {name: name.rsplit("/", 1)[0] for name in devices}
    unit = next(iter(cells["preamp_diode"].values()))
    mirror = sorted(name for name in transistors if devices[name][1] == unit[1] and
                    (devices[name][2]["w"], devices[name][2]["l"]) == (unit[2]["w"], unit[2]["l"]))
    gate_line = Counter(devices[name][0][1] for name in mirror).most_common(1)[0][0]

    # sink cells: the device on vss and its cascode above it
    stacked = {name for name in transistors if parent[name] == "preamp_sink"}
    cells_of = {}
    for name in sorted(stacked):
        cells_of.setdefault(instance[name], []).append(devices[name])
    sinks = [tuple(sorted(pair, key=lambda device: device[0][2] != "vss")) for pair in cells_of.values()]
    assert all(sink[0][0] == cascode[0][2] for sink, cascode in sinks)

    # the rest by role; the fast outputs are the pin and what the fast cells' cascodes drive, other than a rail
    rest = transistors - set(mirror) - stacked
    outputs = {devices[name][0][0] for name in rest if parent[name] == "preamp_fast_cell"} - {"vdd", "vss"} | {"ifast"}
    pins = {name for name in rest if {devices[name][0][0], devices[name][0][2]} & outputs}
    dumps = {name for name in rest if parent[name] in ("preamp_fast_cell", "preamp_fast_casc")} - pins
    slow = {name for name in rest if parent[name] in ("preamp_slow_cell", "preamp_slow_casc")}
    bits = {name for name in rest if parent[name] == "preamp_bit"}
    inputs = rest - pins - dumps - slow - bits
    near_input = {name for name in inputs if gate_line in devices[name][0][::2]}

    # mirror array: a pair of units shares its drain; the ring of dummies is off
    grid = array(slots([devices[name] for name in mirror], lambda device: (device[0][1], device[0][0])), MIRROR_ROWS)
    mirror_rows = ([[mirror_row(grid[0], unit, dummy=True)]] + [[mirror_row(row, unit)] for row in grid] +
                   [[mirror_row(grid[-1], unit, dummy=True)]])

    # sink arrays: the fast output's alone, so that no other net runs beside it; the rest around the references
    groups = slots(sinks, lambda cell: (cell[1][0][0], cell[1][0][1]))
    fast_sinks, other_sinks = (array({group: members for group, members in groups.items() if (group[0] in outputs) == side}, rows)
                               for side, rows in ((True, 2), (False, 3)))

    # slow cells: a branch's cascodes in wells on the branch node, with the switches of every four cells beside them
    branch = {instance[name]: devices[name][0][2] for name in slow if parent[name] == "preamp_slow_cell" and "pfet" in devices[name][1]}
    slow_items = []
    for node in sorted(set(branch.values())):
        members = sorted(cell for cell in branch if branch[cell] == node)
        for group in (members[n:n + 4] for n in range(0, len(members), 4)):
            names = {name for name in slow if instance[name] in group}
            cascodes = {name for name in names if "pfet" in devices[name][1]}
            slow_items += strips(devices, cascodes) + strips(devices, names - cascodes)
    slow_items += strips(devices, {name for name in slow if instance[name] not in branch})
    bit_items = [item for cell in sorted({instance[name] for name in bits})
                 for item in strips(devices, {name for name in bits if instance[name] == cell})]

    # input row: the common gate first, under the mirror, then a capacitor on the gate line beside the
    # devices that it drives, which sort first among the rest; other caps and resistors by kind
    input_items = strips(devices, near_input)
    coupled = []
    for name in sorted(set(devices) - transistors):
        (first, second, *_), model, size = devices[name][:3]
        if "mim" in model and gate_line in (first, second):
            coupled.append((mim, (size["w"], first, second, "up", "up")))
    input_items += coupled + strips(devices, inputs - near_input)
    for name in sorted(set(devices) - transistors):
        (first, second, *_), model, size = devices[name][:3]
        if "mim" in model and gate_line not in (first, second):
            input_items.append((mim, (size["w"], first, second, "up", "up")))
        elif "mim" not in model:
            input_items.append((resistors, (size["w"], [(size["l"], first, second, "top")])))

    # the fast output's devices face one channel from both sides: its pin cascodes, then its sinks
    pin_items = [part for item in strips(devices, pins) for part in split(item)]
    output_rows = [facing(pin_items[0::2] + [sink_row(fast_sinks[0])], outputs),
                   Flipped(facing(pin_items[1::2] + [sink_row(fast_sinks[1])], outputs))]

    rows = ([[sink_row(row)] for row in other_sinks] + [Flipped(apart(slow_items)), Flipped(bit_items), input_items] +
            mirror_rows + [strips(devices, dumps)] + output_rows)
    first = len(other_sinks) + 3
    return assemble(layout, "preamp", rows, ["vdd", "vss", "in", "g0", "g1", "g2", "g3", "ifast", "islow", "ib"],
                    straps=[gate_line], wells=[(first, first + len(mirror_rows) - 1)], near=[gate_line, *outputs])


BLOCKS = {"comp": comp, "fshaper": fshaper, "preamp": preamp}


def picture(layout, target):
    """The drawn blocks side by side, with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), 900, 600)


def main(gds, png=None):
    cells = read_spice(*sorted((ROOT / "ip").glob("*.spice")))
    core = db.Layout()
    core.dbu = 0.001
    whole, x = core.create_cell("core"), 0.0
    for name, block in BLOCKS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = block(layout, cells)
        Path(gds).mkdir(parents=True, exist_ok=True)
        layout.write(str(Path(gds) / f"{name}.gds"))
        copy = core.create_cell(name)
        copy.copy_tree(cell)
        whole.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - cell.dbbox().left, -cell.dbbox().bottom)))
        whole.shapes(core.layer(*LAYERS["met1_label"])).insert(db.DText(name, db.DTrans(x, -6)))
        x += cell.dbbox().width() + 10
    if png:
        picture(core, png)


if __name__ == "__main__":
    main(*sys.argv[1:])
