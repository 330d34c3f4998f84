"""Drawn core of the readout channel: comparator and fast shaper as SKY130 shapes."""

import os
import re
import sys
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
ITEM_GAP = 1.0     # between the devices of a row; nwells reach halfway and merge

# wiring
WIRE = 0.26        # met1 stub and met2 track: a via with 0.055 each side
PITCH = 0.50
STUB_END = 0.16    # via half-width and its 0.085 end enclosure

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


def read_spice(*paths):
    """Subcircuits as {name: {device: (nets, model, sizes)}}, sizes evaluated from .param lines."""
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
                current = cells.setdefault(words[1], {})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                plain = [word for word in words[1:] if "=" not in word]
                sizes = {key.lower(): _number(value, params) for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line)}
                current[words[0]] = (plain[:-1], plain[-1], sizes)
    return cells


# devices

def mos(canvas, x, kind, length, width, sd, gates, lvt=False):
    """One diffusion strip of fingers, a tap column at each end. sd has one net more than gates.

    Returns the strip's width and its pins (side, net, x, y): sources, drains and taps up, gate bars down."""
    rail = {"n": "vss", "p": "vdd"}[kind]
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    pins = []
    spacing = max(SD, 0.21 + max(0.0, 0.27 - length))
    left = x + TAP + TAP_GAP
    right = left + spacing + len(gates) * (length + spacing)

    def contacts(center, net):
        count = max(1, int((width - 0.12 - 0.17) / 0.36) + 1)
        first, last = width / 2 - (count - 1) * 0.18, width / 2 + (count - 1) * 0.18
        for row in range(count):
            canvas.square("licon", center, first + row * 0.36, 0.17)
            canvas.square("mcon", center, first + row * 0.36, 0.17)
        canvas.box("li", center - 0.085, first - 0.165, center + 0.085, last + 0.165)
        end = max(width, last + 0.145)
        canvas.box("met1", center - WIRE / 2, min(first - 0.145, 0), center + WIRE / 2, end)
        pins.append(("up", net, center, end))

    # taps and implants; a long strip gets a tap bar under its gate bars too (latch-up spacing)
    low = -BAR_TOP - BAR - 0.77 if right - left > 20 else 0
    if low:
        canvas.box("tap", x, low, right + TAP_GAP + TAP, low + TAP)
        canvas.box(tap_implant, x - STRIP_GAP / 2, low - 0.125, right + TAP_GAP + TAP + STRIP_GAP / 2, low + TAP + 0.125)
        far = right + TAP_GAP + TAP / 2
        count = int((far - x - TAP / 2) / 0.36) + 1
        for n in range(count):
            canvas.square("licon", x + TAP / 2 + n * 0.36, low + TAP / 2, 0.17)
        canvas.box("li", x + TAP / 2 - 0.085, low + TAP / 2 - 0.165, far + 0.085, low + TAP / 2 + 0.165)
    for edge in (x, right + TAP_GAP):
        canvas.box("tap", edge, low, edge + TAP, width)
        if low:
            canvas.box("li", edge + TAP / 2 - 0.085, low + TAP / 2, edge + TAP / 2 + 0.085, width / 2)
        canvas.box(tap_implant, edge - (STRIP_GAP / 2 if edge == x else TAP_GAP / 2), -0.125,
                   edge + TAP + (TAP_GAP / 2 if edge == x else STRIP_GAP / 2), width + 0.125)
        contacts(edge + TAP / 2, rail)
    canvas.box("diff", left, 0, right, width)
    canvas.box(implant, left - TAP_GAP / 2, -0.125, right + TAP_GAP / 2, width + 0.125)
    if kind == "p":
        canvas.box("nwell", x - ITEM_GAP / 2, min(low, 0) - 0.18, right + TAP_GAP + TAP + ITEM_GAP / 2, width + 0.18)
    if lvt:
        canvas.box("lvtn", left - 0.18, -0.18, right + 0.18, width + 0.18)

    # sources and drains
    for index, net in enumerate(sd):
        contacts(left + spacing / 2 + index * (length + spacing), net)

    # fingers, and one gate bar for each run of fingers on the same net
    start = 0
    for index, net in enumerate(gates):
        x1 = left + spacing + index * (length + spacing)
        canvas.box("poly", x1, -BAR_TOP, x1 + length, width + 0.13)
        if index + 1 < len(gates) and gates[index + 1] == net:
            continue
        x0 = left + spacing + start * (length + spacing)
        center, half = (x0 + x1 + length) / 2, max((x1 + length - x0) / 2, 0.135)
        y = -BAR_TOP - BAR / 2
        canvas.box("poly", center - half, -BAR_TOP - BAR, center + half, -BAR_TOP)
        count = int((2 * half - 0.1 - 0.17) / 0.36) + 1
        for n in range(count):
            canvas.square("licon", center + (n - (count - 1) / 2) * 0.36, y, 0.17)
        reach = (count - 1) * 0.18 + 0.085
        canvas.box("li", center - reach - 0.08, y - 0.115, center + reach + 0.08, y + 0.115)
        canvas.square("mcon", center, y, 0.17)
        canvas.box("met1", center - WIRE / 2, y - 0.145, center + WIRE / 2, y + 0.145)
        pins.append(("down", net, center, y - 0.145))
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


def assemble(layout, name, rows, ports):
    """Stack rows of devices; the channel between two rows holds met2 tracks, and met1 spines on the left join them.

    rows: lists of (function, arguments); each function draws at x and returns its width and pins."""
    drawn = []
    for items in rows:
        row = Canvas(layout, f"{name}_row{len(drawn)}")
        x, pins = 0.0, []
        for function, args in items:
            width, more = function(row, x, *args)
            pins += more
            x += width + ITEM_GAP
        drawn.append((row.cell, pins))

    # heights: the lower half of a channel serves the row below, the upper half the row above
    offsets, tracks, y = [], [], 0.0
    for index in range(len(drawn) + 1):
        if index:
            y = offsets[-1] + drawn[index - 1][0].dbbox().top + 0.6
        for half, source in (("up", index - 1), ("down", index)):
            if 0 <= source < len(drawn):
                for net in sorted({net for side, net, _, _ in drawn[source][1] if side == half}):
                    tracks.append((net, y, half, source, index))
                    y += PITCH
            y += 0.4
        if index < len(drawn):
            offsets.append(y + 0.4 - drawn[index][0].dbbox().bottom)

    # a net in more than one channel gets a spine on the left
    channels = {}
    for net, _, _, _, channel in tracks:
        channels.setdefault(net, set()).add(channel)
    spined = sorted(net for net in channels if len(channels[net]) > 1)
    spine_x = {net: 0.3 + i * PITCH for i, net in enumerate(spined)}
    start = 0.3 + len(spined) * PITCH + 1.0

    top = Canvas(layout, name)
    reach, stubs = {}, {}
    for net, level, half, source, channel in tracks:
        xs = []
        for side, pin_net, px, py in drawn[source][1]:
            if side == half and pin_net == net:
                px, py = px + start, py + offsets[source]
                xs.append(px)
                top.box("met1", px - WIRE / 2, py, px + WIRE / 2, level + (STUB_END if half == "up" else -STUB_END))
                top.square("via", px, level, 0.15)
        if net in spine_x:
            xs.append(spine_x[net])
            top.square("via", spine_x[net], level, 0.15)
        reach[net, level] = xs
        stubs.setdefault(channel, []).extend(xs)

    # a net in both halves of one channel: a met1 jumper at the nearest x clear of every stub there
    for channel in sorted(stubs):
        here = [(net, level) for net, level, _, _, c in tracks if c == channel]
        names = [net for net, _ in here]
        for net in sorted({net for net in names if names.count(net) > 1}):
            levels = [level for n, level in here if n == net]
            pins = [x for level in levels for x in reach[net, level] if x >= start]
            x = clear_spot((min(pins) + max(pins)) / 2, stubs[channel], start)
            top.box("met1", x - WIRE / 2, min(levels) - STUB_END, x + WIRE / 2, max(levels) + STUB_END)
            for level in levels:
                top.square("via", x, level, 0.15)
                reach[net, level].append(x)
            stubs[channel].append(x)

    labelled = set(spine_x)
    for (net, level), xs in reach.items():
        top.box("met2", min(xs) - STUB_END, level - WIRE / 2, max(xs) + STUB_END, level + WIRE / 2)
        if net in ports and net not in labelled:
            top.text("met2_label", net, min(xs), level)
            labelled.add(net)
    for net, x in spine_x.items():
        levels = [level for track_net, level, *_ in tracks if track_net == net]
        top.box("met1", x - WIRE / 2, min(levels) - STUB_END, x + WIRE / 2, max(levels) + STUB_END)
        if net in ports:
            top.text("met1_label", net, x, (min(levels) + max(levels)) / 2)

    for (cell, _), offset in zip(drawn, offsets):
        top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(start, offset)))
    top.cell.flatten(-1, True)
    return top.cell


def space(canvas, x, width):
    return width, []


def strip(devices, kind, pattern, lvt=False):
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
    return mos, (kind, length, finger, sd, gates, lvt)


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
    rows = [
        [strip(devices, "p", [("Xcflt", 1)], lvt=True), strip(devices, "n", [("Xcvf", 1)])],
        [strip(devices, "p", [("Xclamp", 1)], lvt=True), strip(devices, "p", [("Xcrep", 1)], lvt=True),
         strip(devices, "p", [("Xstand", 1)], lvt=True), strip(devices, "p", [("Xcsrc", 1)], lvt=True),
         (mim, (size["Xcx"]["w"], "ifast", "vss", "up", "down")),
         (mim, (size["Xcdec"]["w"], "vclamp", "vss", "up", "down"))],
        [(resistors, (width, precise)), (resistors, (thin, filters, height)),
         (mim, (size["Xcc"]["w"], "ifast", "m", "down", "down", True))],
        [strip(devices, "n", [("dummy", 1), ("Xin_m", 0.5), ("Xin_p", 0.5), ("dummy", 1)]),
         (mim, (size["Xcf"]["w"], "inm", "fsout", "down", "up"))],
        [strip(devices, "n", [("dummy", 1), ("Xin_p", 0.5), ("Xin_m", 0.5), ("dummy", 1)]),
         strip(devices, "n", [("dummy", 1), ("Xtail", 1)]), strip(devices, "n", [("Xbn", 1), ("Xbp_snk", 1)]),
         strip(devices, "n", [("Xcp_snk", 1)])],
        [strip(devices, "p", [("Xpc2", 1)], lvt=True), strip(devices, "p", [("Xpc1", 1)], lvt=True),
         strip(devices, "p", [("dummy", 1), ("Xfold1", 2 / 6), ("Xfold2", 4 / 6), ("Xfold1", 4 / 6), ("Xfold2", 2 / 6), ("Xbp", 1)]),
         strip(devices, "p", [("Xib", 1), ("Xbn_src", 1)], lvt=True), strip(devices, "p", [("Xcn_src", 1)], lvt=True),
         strip(devices, "p", [("Xcp", 1)], lvt=True)],
        [(mim, (size["Xcl"]["w"], "fsout", "vss", "down", "up")),
         strip(devices, "n", [("Xnc2", 1)]), strip(devices, "n", [("Xnc1", 1)]),
         strip(devices, "n", [("Xm1", 0.5), ("Xm2", 1), ("Xm1", 0.5)]), strip(devices, "n", [("Xcn", 1)])],
    ]
    return assemble(layout, "fshaper", rows, ["vdd", "vss", "ifast", "fsout", "vbl", "ib"])


BLOCKS = {"comp": comp, "fshaper": fshaper}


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
