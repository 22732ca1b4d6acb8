import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import gdstk

from layout import netlist

SCHEMATIC = ["spice/rx_core.spice", "spice/tia.spice", "spice/ctle.spice"]
TOP = "rx_core"

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0), "MIM": (36, 0),
}
PIN, TEXT = 2, 25

# RULES AND PITCHES (um)
GRID = 0.005
CUT = 0.19                 # Via1 to Via4
PAD = 0.31                 # Metal1 landing of a Via1; its square just meets M1.d
STRAP = 0.26               # vertical Metal2 from a terminal to its track
TRACK = 0.3                # horizontal Metal3 track in a channel
SPINE = 0.3                # vertical Metal4 that joins one net's tracks
RAIL_TRACK = 1.0           # vdd and vss carry the core's few mA
RAIL_SPINE = 2.0
METAL_GAP = 0.3            # between tracks, and between spines (0.24 beside wide metal)
CUT_PITCH = 0.48           # of via arrays, 0.29 um apart as in a large array
STACK = 0.4                # Metal2 to Metal5 landing pads of a via stack
GAP = 0.6                  # between the outlines of neighbouring devices in a row
CLEAR = 0.6                # between a row's top and the first track, and the last track and the next row
TAP_GAP = 1.0              # between a tap strip and the devices above it
TAP_OVERHANG = 1.2         # of a tap strip beyond the devices at each end
FOLD = 26.0                # longest straight rppd segment, which halves the feedback row's height

# A folded rppd gains one pair of heads at each joint: 0.4% on the 50 um feedback leg of w 1 um.

# FLOORPLAN
# rows from bottom to top; the left half is the main path, the right half its mirror image
MAIN, DUMMY = ("XTM.", "XCM."), ("XTD.", "XCD.")
PAIRED_NETS = {"in": "rep", "tm": "td", "cn": "cp"}
RAILS = ("vdd", "vss")
INVERTER = ("XTM.XMN", "XTM.XMP")


@dataclass
class Template:
    cell: gdstk.Cell
    box: tuple
    terminals: list          # (role, x, y) of each Metal1 landing


@dataclass
class Unit:
    template: Template
    nets: dict               # role -> net
    mirrored: bool = False
    name: str = ""
    x: float = 0.0
    y: float = 0.0

    def point(self, x, y):
        return (self.x - x if self.mirrored else self.x + x, self.y + y)

    def box(self):
        x0, y0, x1, y1 = self.template.box
        a, b = self.point(x0, y0), self.point(x1, y1)
        return (min(a[0], b[0]), a[1], max(a[0], b[0]), b[1])


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{round(value * 1e6, 4):g}u"


# KIT PCELLS

class Kit:
    """Makes the kit's PCells one at a time in KLayout and reads each back with gdstk."""

    def __init__(self, folder):
        python = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(python), str(python / "pycell4klayout-api/source/python")]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
        self.db = klayout.db
        self.folder = folder
        self.cells = {}

    def make(self, name, kind, params):
        if name in self.cells:
            return self.cells[name]
        layout = self.db.Layout()
        layout.technology_name = "sg13g2"
        device = layout.create_cell(kind, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        top = layout.create_cell(name)
        top.insert(self.db.CellInstArray(device.cell_index(), self.db.Trans()))
        top.flatten(True)
        path = self.folder / f"{name}.gds"
        layout.write(str(path), self.db.SaveLayoutOptions())
        cell = next(c for c in gdstk.read_gds(str(path)).cells if c.name == name)

        # drop the PCells' own texts (nmos, sub!, well), which the extraction would take for net names
        for label in list(cell.labels):
            cell.remove(label)
        self.cells[name] = cell
        return cell


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(set(found))


def outline(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x0, y0, x1, y1)


def via1(cell, x, y):
    square(cell, "Metal1", x, y, PAD)
    square(cell, "Via1", x, y, CUT)
    rect(cell, "Metal2", x - STRAP / 2, y - PAD / 2, x + STRAP / 2, y + PAD / 2)


def stack(cell, x, y, bottom):
    """Vias from Metal5 (or Metal4, Metal3) down to a Metal2 landing."""
    layers = ["Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = ["Via2", "Via3", "Via4"]
    for layer in layers[:layers.index(bottom) + 1]:
        square(cell, layer, x, y, STACK)
    for cut in cuts[:layers.index(bottom)]:
        square(cell, cut, x, y, CUT)


# DEVICE TEMPLATES

def mos_template(kit, kind, width, length, fingers):
    """A MOS with its gates joined by a poly bar above the channel, contacted beside the last finger."""
    name = f"{kind}_w{width:g}_l{length:g}_ng{fingers}".replace(".", "p")
    pcell = kit.make(name + "_pcell", kind, {"w": um(width * 1e-6), "l": um(length * 1e-6), "ng": str(fingers)})
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    active = max(boxes(pcell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    top = active[3]
    gates = [b for b in boxes(pcell, "GatPoly") if b[1] < active[1] and b[3] > top]
    stripes = [b for b in boxes(pcell, "Metal1") if b[1] <= active[1] + 0.01 and b[3] >= top - 0.01]
    if len(gates) != fingers or len(stripes) != fingers + 1:
        raise RuntimeError(f"{name}: the PCell drew {len(gates)} gates and {len(stripes)} source/drain stripes")

    terminals = []
    for index, stripe in enumerate(stripes):
        x = (stripe[0] + stripe[2]) / 2
        square(cell, "Metal1", x, top - PAD / 2, PAD)
        terminals.append(("s" if index % 2 == 0 else "d", x, top - PAD / 2))

    # gate contact 0.22 um above the active (Cnt.e) and one strap pitch beyond the last stripe
    x_gate = terminals[-1][1] + 0.5
    y_gate = top + 0.3
    rect(cell, "GatPoly", gates[0][0], top + 0.15, x_gate + 0.15, top + 0.45)
    square(cell, "Cont", x_gate, y_gate, 0.16)
    square(cell, "Metal1", x_gate, y_gate, PAD)
    terminals.append(("g", x_gate, y_gate))
    return Template(cell, outline(cell), terminals)


def rppd_template(kit, width, length):
    """An rppd as a chain of straight segments no longer than FOLD, joined head to head in Metal1."""
    segments = max(1, -int(-length // FOLD))
    name = f"rppd_w{width:g}_l{length:g}".replace(".", "p")
    piece = f"rppd_w{width:g}_l{length / segments:g}".replace(".", "p")
    pcell = kit.make(piece + "_pcell", "rppd", {"w": um(width * 1e-6), "l": um(snap(length / segments) * 1e-6)})
    x0, _, x1, _ = outline(pcell)
    pitch = x1 - x0 + GAP
    bottom, top = boxes(pcell, "Metal1")[0], boxes(pcell, "Metal1")[-1]
    cell = gdstk.Cell(name)
    for index in range(segments):
        cell.add(gdstk.Reference(pcell, (index * pitch, 0)))
        if index:
            head = bottom if index % 2 else top
            rect(cell, "Metal1", head[0] + (index - 1) * pitch, head[1], head[2] + index * pitch, head[3])

    # the first segment's top head lands in place; an open bottom head lands beside its body
    x_first = (top[0] + top[2]) / 2
    square(cell, "Metal1", x_first, (top[1] + top[3]) / 2, PAD)
    terminals = [("1", x_first, (top[1] + top[3]) / 2)]
    last = (segments - 1) * pitch
    if segments % 2 == 0:
        terminals.append(("2", x_first + last, (top[1] + top[3]) / 2))
    else:
        x_side = last + x1 + 0.4
        rect(cell, "Metal1", bottom[2] + last - 0.1, bottom[1], x_side + PAD / 2, bottom[3])
        terminals.append(("2", x_side, (bottom[1] + bottom[3]) / 2))
    for _, x, y in terminals:
        square(cell, "Metal1", x, y, PAD)
    return Template(cell, outline(cell), terminals)


def cmim_template(kit, width, length):
    """A MIM capacitor with both plates brought up to Metal2 above its top edge."""
    name = f"cmim_w{width:g}_l{length:g}".replace(".", "p")
    pcell = kit.make(name + "_pcell", "cmim", {"w": um(width * 1e-6), "l": um(length * 1e-6)})
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    plate = boxes(pcell, "Metal5")[0]
    top_plate = boxes(pcell, "TopMetal1")[0]

    # bottom plate: a Metal5 tab and a via stack
    x_bottom, y_bottom = plate[0] + 0.5, plate[3] + 0.5
    rect(cell, "Metal5", x_bottom - STACK / 2, plate[3] - 0.1, x_bottom + STACK / 2, y_bottom)
    stack(cell, x_bottom, y_bottom, "Metal5")

    # top plate: a TopMetal1 tab at its minimum width (TM1.a) out past the bottom plate, and a TopVia1
    # enclosed by 0.42 um (TV1.d) on a Metal5 island 0.44 um clear of the bottom plate
    x_top, y_top = top_plate[2] - 0.82, plate[3] + 0.75
    rect(cell, "TopMetal1", x_top - 0.82, top_plate[3] - 1.0, x_top + 0.82, y_top + 0.63)
    square(cell, "TopVia1", x_top, y_top, 0.42)
    square(cell, "Metal5", x_top, y_top, 0.62)
    stack(cell, x_top, y_top, "Metal5")
    return Template(cell, outline(cell), [("bottom", x_bottom, y_bottom), ("top", x_top, y_top)])


def tap_template(kit, kind, length):
    """A substrate (ptap1) or well (ntap1) tie strip, landed at both ends."""
    name = f"{kind}_{length:g}".replace(".", "p")
    height = "0.78u" if kind == "ptap1" else "1u"   # ntap1 1 um wide for NBL.a
    pcell = kit.make(name + "_pcell", kind, {"w": um(length * 1e-6), "l": height})
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    metal = boxes(pcell, "Metal1")[0]
    y = (metal[1] + metal[3]) / 2
    terminals = []
    for x in (metal[0] + 0.3, metal[2] - 0.3):
        terminals.append(("tap", x, y))
    return Template(cell, outline(cell), terminals)


# UNITS OF EACH DEVICE

def microns(device, key):
    return round(device.params[key] * 1e6, 4)


def resistor_length(device):
    return microns(device, "l")


def units(kit, device, split=False, mirrored=False):
    """The PCells that draw one device: one for each m, or in a matched array one for each finger pair."""
    copies = int(device.params.get("m", 1))
    nets = dict(device.nets)
    if device.kind == "rppd":
        template = rppd_template(kit, microns(device, "w"), resistor_length(device))
    elif device.kind == "cap_cmim":
        template = cmim_template(kit, microns(device, "w"), microns(device, "l"))
    else:
        kind = "nmos" if device.kind.endswith("nmos") else "pmos"
        fingers = int(device.params.get("ng", 1))
        width, length = microns(device, "w"), microns(device, "l")
        per_unit = fingers if not split else 2 if fingers % 2 == 0 else 1
        template = mos_template(kit, kind, width * per_unit / fingers, length, per_unit)
        copies *= fingers // per_unit
    return [Unit(template, dict(nets), mirrored, device.name) for _ in range(copies)]


def dummy(kit, device, mirrored):
    """One shorted finger of a matched array's size, every terminal on the bulk."""
    kind = "nmos" if device.kind.endswith("nmos") else "pmos"
    fingers = int(device.params.get("ng", 1))
    template = mos_template(kit, kind, microns(device, "w") / fingers, microns(device, "l"), 1)
    rail = device.nets["b"]
    return Unit(template, {"s": rail, "d": rail, "g": rail}, mirrored, device.name + " dummy")


def counterpart(name):
    for main, copy in zip(MAIN, DUMMY):
        if name.startswith(main):
            return copy + name[len(main):]
    return name


def common_centroid(kit, main, copy):
    """Finger pairs of two devices interleaved ABBA about the centre, a dummy finger at each end."""
    a, b = units(kit, main, split=True), units(kit, copy, split=True)
    order = []
    for index in range(len(a)):
        order += [a[index], b[index]] if index % 2 == 0 else [b[index], a[index]]
    half = len(order) // 2
    for unit in order[half:]:
        unit.mirrored = True
    return [dummy(kit, main, False)] + order[:half], order[half:] + [dummy(kit, main, True)]


def mirrored_halves(kit, by_name, left):
    """The main devices on the left, their counterparts mirrored in the same order on the right."""
    placed, right = [], []
    for device in left:
        placed += units(kit, device)
    for device in reversed(left):
        right += units(kit, by_name[counterpart(device.name)], mirrored=True)
    return placed, right


def interleaved_legs(kit, by_name, legs):
    """Resistor legs alternating main and dummy outward from the axis, each leg's pair mirrored."""
    left, right = [], []
    for index, leg in enumerate(legs):
        copy = by_name[counterpart(leg.name)]
        near, far = (leg, copy) if index % 2 == 0 else (copy, leg)
        left = units(kit, near) + left
        right = right + units(kit, far, mirrored=True)
    return left, right


def floorplan(kit, devices):
    """Rows from bottom to top, each a pair of unit lists left and right of the axis."""
    by_name = {d.name: d for d in devices}
    placed = set()

    def take(test):
        chosen = [d for d in devices if d.name not in placed and test(d)]
        for device in chosen:
            placed.update({device.name, counterpart(device.name)})
        return chosen

    def main_side(prefix, kind, test=lambda d: True):
        return take(lambda d: d.name.startswith(prefix) and d.kind.endswith(kind) and test(d)
                    and counterpart(d.name) in by_name)

    def core(kind, net=None):
        return take(lambda d: "." not in d.name and d.kind.endswith(kind) and (net is None or net in d.nets.values()))

    def drawn(chosen, mirrored=False):
        return [u for d in chosen for u in units(kit, d, mirrored=mirrored)]

    # the feedback legs at the bottom, so the input spines pass only the inverter rows,
    # with the replica capacitors beside the dummy legs
    left, right = interleaved_legs(kit, by_name, main_side("XTM.", "rppd"))
    rows = [("feedback", left, right + drawn(core("cap_cmim"), True))]

    # the sink and pedestal close the two ends of the nmos inverter row
    sink, pedestal = drawn(core("rppd") + core("nmos", "in")), drawn(core("nmos", "rep"), True)
    for name in INVERTER:
        if name in by_name:
            device = take(lambda d: d.name == name)[0]
            left, right = common_centroid(kit, device, by_name[counterpart(name)])
            if device.kind.endswith("nmos"):
                left, right, sink, pedestal = sink + left, right + pedestal, [], []
            rows.append((name, left, right))
    rows.append(("sink", sink, pedestal))

    rows.append(("trim_n", *mirrored_halves(kit, by_name, main_side("XTM.", "nmos"))))
    rows.append(("trim_p", *mirrored_halves(kit, by_name, main_side("XTM.", "pmos"))))
    rows.append(("ctle_caps", *mirrored_halves(kit, by_name, main_side("XCM.", "cap_cmim"))))
    rows.append(("ctle_n", *mirrored_halves(kit, by_name, main_side("XCM.", "rppd") + main_side("XCM.", "nmos"))))
    rows.append(("ctle_p", *mirrored_halves(kit, by_name, main_side("XCM.", "pmos"))))

    # anything the rows above do not name, one row for each kind
    for kind in ("nmos", "pmos", "rppd", "cap_cmim"):
        rest = take(lambda d: d.kind.endswith(kind))
        rows.append(("other " + kind, drawn(rest), []))
    return [row for row in rows if row[1] or row[2]]


# PLACEMENT

def place_row(kit, cell, left, right, bottom):
    """Places a row top-aligned above bottom, packed outward from the axis, with a tie strip under MOS."""
    row = left + right
    height = max(u.template.box[3] - u.template.box[1] for u in row)
    kinds = {u.template.cell.name.split("_")[0] for u in row}
    if {"nmos", "pmos"} <= kinds:
        raise RuntimeError("a row holds both nmos and pmos")
    tap = "ntap1" if "pmos" in kinds else "ptap1" if "nmos" in kinds else ""
    x_left = -GAP / 2 - sum(u.template.box[2] - u.template.box[0] + GAP for u in left) + GAP
    x_right = GAP / 2 + sum(u.template.box[2] - u.template.box[0] + GAP for u in right) - GAP
    if not left:
        x_left = GAP / 2
    if not right:
        x_right = -GAP / 2
    strip = None
    if tap:
        length = x_right - x_left + 2 * TAP_OVERHANG
        strip = Unit(tap_template(kit, tap, length), {"tap": "vdd" if tap == "ntap1" else "vss"}, name=tap)
        strip.x = x_left - TAP_OVERHANG - strip.template.box[0]
        strip.y = bottom - strip.template.box[1]
        bottom = strip.box()[3] + TAP_GAP
    top = bottom + height
    x = x_left
    for unit in row:
        x0, _, x1, y1 = unit.template.box
        unit.x = x + x1 if unit.mirrored else x - x0
        unit.y = top - y1
        x += x1 - x0 + GAP
        if unit is row[len(left) - 1]:
            x = GAP / 2
    placed = row + ([strip] if strip else [])
    for unit in placed:
        cell.add(gdstk.Reference(unit.template.cell, (unit.x, unit.y),
                                 rotation=math.pi if unit.mirrored else 0, x_reflection=unit.mirrored))
        for role, x, y in unit.template.terminals:
            via1(cell, *unit.point(x, y))
    # one well and one pSD over a pmos row; the pSD stops where the PCells' own does, 0.3 um past the
    # active, and fills the gaps between devices that would otherwise be pSD.b notches
    if tap == "ntap1":
        outlines = [u.box() for u in placed]
        rect(cell, "NWell", min(b[0] for b in outlines), strip.box()[1], max(b[2] for b in outlines), top)
        outlines = [u.box() for u in row]
        rect(cell, "pSD", min(b[0] for b in outlines) + 0.1, bottom - 0.1, max(b[2] for b in outlines) - 0.1, top - 0.155)
    return placed, top


# WIRING

def mirror_name(net):
    """The main path's name of a net: in for rep, XTM.f0 for XTD.f0, vdd for vdd."""
    for main, copy in PAIRED_NETS.items():
        if net == copy:
            return main
    for main, copy in zip(MAIN, DUMMY):
        if net.startswith(copy):
            return main + net[len(copy):]
    return net


def mirror_copy(net):
    return PAIRED_NETS.get(net, counterpart(net))


def sides(net, xs, half_width):
    """-1 for a spine on the left, 1 on the right, both for a net that the two halves share."""
    if net in PAIRED_NETS or net.startswith(MAIN):
        return (-1,)
    if mirror_name(net) != net:
        return (1,)
    mean = sum(xs) / len(xs)
    if abs(mean) < 0.25 * half_width:
        return (-1, 1)
    return (-1,) if mean < 0 else (1,)


def width(net, rail, signal):
    return rail if net in RAILS else signal


def track_order(nets):
    """Each main net mirrored by its copy about the middle, between two tracks of each rail; other shared nets below.

    The second rail track shields the pairs from the row above and gives the outer net of each
    half a rail beside it, so the main and dummy nets see the same capacitance to vdd and vss."""
    mains = sorted(n for n in nets if (n in PAIRED_NETS or n.startswith(MAIN)) and mirror_copy(n) in nets)
    copies = [mirror_copy(n) for n in mains]
    rails = [n for n in RAILS if n in nets]
    shared = sorted(n for n in nets if n not in mains + copies + rails)
    if not mains:
        return shared + rails
    return shared + rails + mains[::-1] + copies + rails[::-1]


def channel(placed, top):
    """The terminals of a placed row, the centres of each net's tracks above it, and the next row's bottom."""
    terminals = [(u.nets[role], *u.point(x, y)) for u in placed for role, x, y in u.template.terminals]
    y, y_tracks = top + CLEAR, {}
    for net in track_order({net for net, _, _ in terminals}):
        y_tracks.setdefault(net, []).append(y + width(net, RAIL_TRACK, TRACK) / 2)
        y += width(net, RAIL_TRACK, TRACK) + METAL_GAP
    return terminals, y_tracks, y - METAL_GAP + CLEAR


def cuts(cell, layer, x, y, x_size, y_size):
    """An array of via cuts inside an overlap, 0.06 um in from its edges."""
    columns = 1 + int((x_size - 0.12 - CUT) / CUT_PITCH + 1e-6)
    rows = 1 + int((y_size - 0.12 - CUT) / CUT_PITCH + 1e-6)
    for column in range(columns):
        for row in range(rows):
            square(cell, layer, x + (column - (columns - 1) / 2) * CUT_PITCH, y + (row - (rows - 1) / 2) * CUT_PITCH, CUT)


def spine_columns(channels, extents):
    """Places each spine just outside the rows it passes, clear of the spines beside it."""
    where = {}
    for index, (_, y_tracks, _) in enumerate(channels):
        for net in y_tracks:
            where.setdefault(net, []).append(index)
    spine_nets = [net for net, found in where.items() if len(found) > 1]
    spans = {}
    for net in spine_nets:
        first, last = spans.get(mirror_name(net), (len(channels), -1))
        spans[mirror_name(net)] = (min(first, where[net][0]), max(last, where[net][-1]))

    # the inputs first, then the shortest spines nearest the rows
    offsets, taken = {}, []
    for key in sorted(spans, key=lambda k: (k not in PAIRED_NETS, spans[k][1] - spans[k][0], k)):
        first, last = spans[key]
        half = width(key, RAIL_SPINE, SPINE) / 2
        offset = max(extents[row] for row in range(first + 1, last + 1)) + 1.0 + half
        while True:
            near = [x + w for a, b, x, w in taken
                    if a <= last and first <= b and abs(offset - x) < w + half + METAL_GAP - 0.001]
            if not near:
                break
            offset = max(near) + METAL_GAP + half
        taken.append((first, last, offset, half))
        offsets[key] = offset

    spines = {}
    for net in spine_nets:
        xs = [x for terminals, _, _ in channels for n, x, _ in terminals if n == net]
        spines[net] = [sign * offsets[mirror_name(net)] for sign in sides(net, xs, max(extents))]
    return spines


def wire(cell, rows, channels, ports):
    extents = [max(max(-u.box()[0], u.box()[2]) for u in placed) for placed in rows]
    spines = spine_columns(channels, extents)

    # a strap from every terminal up to its net's first track, and each track out to its spines
    for terminals, y_tracks, _ in channels:
        reach = {}
        for net, x, y in terminals:
            half = width(net, RAIL_TRACK, TRACK) / 2
            rect(cell, "Metal2", x - STRAP / 2, y - PAD / 2, x + STRAP / 2, y_tracks[net][0] + half)
            cuts(cell, "Via2", x, y_tracks[net][0], STRAP, 2 * half)
            reach.setdefault(net, []).extend([x - 0.2, x + 0.2])
        for net, ys in y_tracks.items():
            if len(ys) > 1 and net not in spines:
                raise RuntimeError(f"the second track of {net} has no spine to join it")
            half = width(net, RAIL_TRACK, TRACK) / 2
            spine = width(net, RAIL_SPINE, SPINE)
            span = reach[net] + [x + sign * spine / 2 for x in spines.get(net, []) for sign in (-1, 1)]
            x0, x1 = min(span), max(span)
            if x1 - x0 < 0.6:
                x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
            for y_track in ys:
                rect(cell, "Metal3", x0, y_track - half, x1, y_track + half)
                for x in spines.get(net, []):
                    cuts(cell, "Via3", x, y_track, spine, 2 * half)

    for net, columns in spines.items():
        half, spine = width(net, RAIL_TRACK, TRACK) / 2, width(net, RAIL_SPINE, SPINE)
        ys = [y for _, y_tracks, _ in channels for y in y_tracks.get(net, [])]
        for x in columns:
            rect(cell, "Metal4", x - spine / 2, min(ys) - half, x + spine / 2, max(ys) + half)

    # port labels on the top end of a spine, or on the track of a port with one channel
    for port in ports:
        found = [(terminals, y_tracks) for terminals, y_tracks, _ in channels if port in y_tracks]
        if not found:
            raise RuntimeError(f"port {port} has no terminal in the layout")
        y_half = width(port, RAIL_TRACK, TRACK) / 2
        if port in spines:
            x, y = spines[port][0], max(y for _, y_tracks in found for y in y_tracks[port])
            layer, x_half = "Metal4", width(port, RAIL_SPINE, SPINE) / 2
        else:
            terminals, y_tracks = found[0]
            x, y = min(x for n, x, _ in terminals if n == port), y_tracks[port][0]
            layer, x_half = "Metal3", 0.2
        number, _ = LAYER[layer]
        cell.add(gdstk.rectangle((snap(x - x_half), snap(y - y_half)), (snap(x + x_half), snap(y + y_half)), number, PIN))
        cell.add(gdstk.Label(port, (snap(x), snap(y)), layer=number, texttype=TEXT))


# TOP

def build(schematic, folder):
    subcircuits = netlist.read(schematic)
    devices = netlist.flatten(subcircuits, TOP)
    for device in devices:
        if device.kind in ("sg13_lv_nmos", "sg13_lv_pmos") and device.nets["b"] not in RAILS:
            raise RuntimeError(f"{device.name}: bulk on {device.nets['b']}; every tie strip is on vdd or vss")
    kit = Kit(folder)
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    rows, channels = [], []
    bottom = 0.0
    for _, left, right in floorplan(kit, devices):
        placed, row_top = place_row(kit, top, left, right, bottom)
        rows.append(placed)
        channels.append(channel(placed, row_top))
        bottom = channels[-1][2]
    wire(top, rows, channels, subcircuits[TOP].ports)
    for cell in top.dependencies(True):
        library.add(cell)
    library.add(top)
    return library, top


def main():
    parser = argparse.ArgumentParser(description="Draw rx_core from the kit's PCells.")
    parser.add_argument("--out", default="build/layout/rx_core.gds")
    parser.add_argument("--schematic", nargs="+", default=SCHEMATIC)
    args = parser.parse_args()
    start = time.time()
    out = Path(args.out)
    folder = out.parent / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    library, top = build(args.schematic, folder)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {time.time() - start:.1f} s")


if __name__ == "__main__":
    main()
