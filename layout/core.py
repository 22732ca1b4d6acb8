import argparse
import math
import os
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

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
TRACK_GAP = 0.9            # three times M3.b: sidewall coupling falls with the gap
END_GAP = 1.0              # between two tracks that share a slot end to end
SPINE_GAP = 0.6
M2_SPACE = 0.21
CUT_PITCH = 0.48           # of via arrays, 0.29 um apart as in a large array
STACK = 0.4                # Metal2 to Metal5 landing pads of a via stack
RAIL_BAR = 0.6             # least rail bar along a tie line
RAIL_SPINE = 2.0           # least rail spine at the core's edge
GAP = 0.6                  # between the outlines of neighbouring devices in a row
CLEAR = 0.3                # between a row's edge and its channel's first track; only pads reach the edge
ROW_GAP = 1.0              # between two rows with no channel between them
TAP_GAP = 1.0              # between a row's tallest MOS and its tie strip
TAP_LINE_GAP = 0.6         # between the nmos and pmos tie lines of one row
WELL_GAP = 1.5             # between nmos and pmos devices in one row
FOLD = 26.0                # longest straight rppd segment
FOLD_BESIDE_INVERTER = 9.0 # no deeper than the CTLE's nmos
HEAD = 0.135               # one rppd head as a length of body, rzspec / rsh at tt
LVS_SLACK = 0.009          # LVS compares a resistor's length within 1%

# FLOORPLAN
# the left half is the main path, the right half its mirror image
MAIN, DUMMY = ("XTM.", "XCM."), ("XTD.", "XCD.")
PAIRED_NETS = {"in": "rep", "tm": "td", "cn": "cp"}
RAILS = ("vdd", "vss")
INVERTER = ("XTM.XMN", "XTM.XMP")
INVERTER_UNITS = 4         # of each device of the interleaved inverters
# nets whose capacitance does not matter: rails, the filtered cathode bias, trim bits and bias nodes
QUIET = RAILS + ("vpd", "t0", "t1", "t2", "XTM.tb0", "XTM.tb1", "XTM.tb2", "sg", "pg", "ss", "XCM.rep")

# RAIL BARS
# Supply current of each half of a row (mA) at fast_hot: the device currents (@...[ids]) at the four
# operating points of the offset bench on the schematic (signoff sim signoff/juniper_rx.toml offset
# --corner fast_hot --samples 0 --schematic), the largest of the four. Each half of the inverter rows
# holds half of the TIA pair's units and one CTLE. The trim row's 13 nA are rounded up, and the
# feedback row's half on the sink's side carries the sink at 120 uA.
# A bar's end at a spine carries both halves when the core is fed from one side, as the resistance
# extraction feeds it (from its first label) and as an integrator that reaches one pin would, so
# each bar is sized for twice its half. A bar on Metal3 also grows to its row's far side and takes
# Metal4 and Metal5 wherever no other net or capacitor lies there; the rule does not count these,
# the drop asks for them.
RAIL_BARS = {
    ("pmos", "vdd"): (6.23, ("Metal2", "Metal3")),             # TIA PMOS 3.04, CTLE PMOS 3.19
    ("nmos", "vss"): (6.20, ("Metal2", "Metal3")),             # TIA NMOS 3.01, CTLE NMOS 3.19
    ("trim", "vdd"): (0.001, ("Metal2",)),
    ("trim", "vss"): (0.001, ("Metal2",)),
    ("feedback", "vss"): (0.15, ("Metal2",)),                  # the pedestal's half 0.03
}

# CURRENT DENSITY
# SG13G2 Process Specification, section 2.15, at 105 C, with half again in margin
MARGIN = 1.5
METAL_CURRENT = 2.0        # mA per um of width, Metal2 to Metal5
CUT_CURRENT = 0.4          # mA per cut, Via1 to Via4
VIAS = {("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}


@dataclass
class Template:
    cell: gdstk.Cell
    box: tuple
    terminals: list          # (role, x, y, side): side 1 on the top edge, -1 on the bottom edge
    kind: str = ""           # nmos or pmos, which sets the tie strip
    stripes: dict = field(default_factory=dict)   # terminal index -> (x0, x1, y) of its stripe's far end
    metal: float = 0.0       # height of a tie strip's Metal1


@dataclass
class Unit:
    template: Template
    nets: dict               # role -> net
    mirrored: bool = False   # reflected about the axis
    name: str = ""
    flipped: bool = False    # upside down, its terminals facing the channel below
    x: float = 0.0
    y: float = 0.0

    def point(self, x, y):
        return (self.x - x if self.mirrored else self.x + x, self.y - y if self.flipped else self.y + y)

    def box(self):
        x0, y0, x1, y1 = self.template.box
        a, b = self.point(x0, y0), self.point(x1, y1)
        return (min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1]))

    def extent(self):
        x0, _, x1, _ = self.template.box
        return (-x1, -x0) if self.mirrored else (x0, x1)

    def height(self):
        return self.template.box[3] - self.template.box[1]

    def reference(self):
        return gdstk.Reference(self.template.cell, (self.x, self.y), rotation=math.pi if self.mirrored else 0,
                               x_reflection=self.mirrored != self.flipped)


@dataclass
class TieLine:
    kind: str                # of the MOS it ties
    rail: str
    depth: float             # from the row's edge to the strips' near side
    height: float
    strips: list             # (x0, x1, template) under each run of like MOS
    current: float = 0.0     # mA at fast_hot in each half of its rail bar
    layers: tuple = ()       # of the rail bar
    width: float = RAIL_BAR  # of each layer of the rail bar
    placed: list = field(default_factory=list)

    def middle(self):
        """From the row's edge to the centre of the strips' Metal1."""
        template = self.strips[0][2]
        return self.depth + template.box[3] - template.terminals[0][2]

    def bar(self):
        """From the row's edge to the near and far sides of the rail bar, which grows away from the row."""
        near = self.middle() - max(RAIL_BAR, self.strips[0][2].metal) / 2
        return near, near + max(self.width, self.strips[0][2].metal)

    def far(self):
        return max(self.depth + self.height, self.bar()[1])


@dataclass
class Row:
    name: str
    pairs: list              # (left units, right units) from the axis outward
    flipped: bool = False
    align: str = ""          # rows that share a tag share the widths of their columns
    lines: list = field(default_factory=list)
    edge: float = 0.0        # y of the side that faces the channel
    depth: float = 0.0

    def units(self):
        return [u for left, right in self.pairs for u in left + right]


class Terminal(NamedTuple):
    net: str
    x: float
    channel: int             # channel c lies between rows c - 1 and c
    side: int                # 1 when it comes from the row below the channel, -1 from the row above
    unit: Unit = None
    index: int = 0

    def y(self):
        return self.unit.point(*self.unit.template.terminals[self.index][1:3])[1]


class RailSpine(NamedTuple):
    x: float                 # of the right one; the left one is its mirror image
    width: float


class Strap(NamedTuple):
    net: str
    x: float
    y0: float
    y1: float
    side: int = 0            # as for its terminal
    y_track: float = 0.0


@dataclass
class Track:
    net: str
    x0: float
    x1: float
    pull: float              # toward the row above when positive, the row below when negative
    slot: int = -1
    y: float = 0.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{round(value * 1e6, 4):g}u"


# RAIL SIZES

def rail_width(current, layers=1, least=RAIL_BAR):
    """Width of each of the layers of a rail that carries current (mA), on a 10 nm grid so that it centres
    on the grid."""
    need = MARGIN * current / METAL_CURRENT / layers
    return max(least, math.ceil(round(need / (2 * GRID), 6)) * 2 * GRID)


def rail_cuts(current):
    """Via cuts that carry current (mA)."""
    return math.ceil(round(MARGIN * current / CUT_CURRENT, 6))


# KIT PCELLS

class Kit:
    """Makes the kit's PCells one at a time in KLayout and reads each back with gdstk."""

    def __init__(self, folder):
        python = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(python), str(python / "pycell4klayout-api/source/python")]
        import klayout.db

        # The kit's library writes its preprocessed modules under one fixed name in the temporary
        # folder and removes them, so two builds at once (faults are built side by side) remove each
        # other's. Each build takes a temporary folder of its own.
        shared = tempfile.tempdir
        tempfile.tempdir = tempfile.mkdtemp(prefix="rx_core_pcells_")
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = shared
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


def lift(cell, x, y, inward):
    """A terminal's via stack up to Metal4. Its Metal2 and Metal3 pads reach into the row (inward is -1 or 1)
    for their least area, clear of the channel's first track."""
    via1(cell, x, y)
    y0, y1 = sorted((y - inward * PAD / 2, y + inward * (PAD / 2 + 0.27)))
    rect(cell, "Metal2", x - STRAP / 2, y0, x + STRAP / 2, y1)
    rect(cell, "Metal3", x - STRAP / 2, y0, x + STRAP / 2, y1)
    square(cell, "Via2", x, y, CUT)
    square(cell, "Via3", x, y, CUT)


def stack(cell, x, y, bottom):
    """Vias from Metal5 (or Metal4, Metal3) down to a Metal2 landing."""
    layers = ["Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = ["Via2", "Via3", "Via4"]
    for layer in layers[:layers.index(bottom) + 1]:
        square(cell, layer, x, y, STACK)
    for cut in cuts[:layers.index(bottom)]:
        square(cell, cut, x, y, CUT)


def array(x_size, y_size):
    """Columns and rows of via cuts that fit in an overlap, 0.06 um in from its edges."""
    return tuple(1 + int((size - 0.12 - CUT) / CUT_PITCH + 1e-6) for size in (x_size, y_size))


def cuts(cell, layer, x, y, x_size, y_size):
    """An array of via cuts inside an overlap, 0.06 um in from its edges, centred on the grid."""
    columns, rows = array(x_size, y_size)
    x, y = snap(x), snap(y)
    for column in range(columns):
        for row in range(rows):
            square(cell, layer, x + (column - (columns - 1) / 2) * CUT_PITCH, y + (row - (rows - 1) / 2) * CUT_PITCH, CUT)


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

    terminals, ends = [], {}
    for index, stripe in enumerate(stripes):
        x = (stripe[0] + stripe[2]) / 2
        square(cell, "Metal1", x, top - PAD / 2, PAD)
        terminals.append(("s" if index % 2 == 0 else "d", x, top - PAD / 2, 1))
        ends[index] = (stripe[0], stripe[2], stripe[1])

    # gate contact 0.22 um above the active (Cnt.e) and one strap pitch beyond the last stripe
    x_gate = terminals[-1][1] + 0.5
    y_gate = top + 0.3
    rect(cell, "GatPoly", gates[0][0], top + 0.15, x_gate + 0.15, top + 0.45)
    square(cell, "Cont", x_gate, y_gate, 0.16)
    square(cell, "Metal1", x_gate, y_gate, PAD)
    terminals.append(("g", x_gate, y_gate, 1))
    return Template(cell, outline(cell), terminals, kind, ends)


def rppd_template(kit, width, length, segments, riser):
    """An rppd as straight segments joined head to head in Metal1. An even count ends both heads on top;
    the open bottom head of one segment either rises on Metal1 beside the body or stays a bottom terminal."""
    piece = snap(length / segments)
    name = f"rppd_w{width:g}_l{piece:g}_x{segments}{'' if riser else '_down'}".replace(".", "p")
    pcell = kit.make(f"rppd_w{width:g}_l{piece:g}_pcell".replace(".", "p"), "rppd",
                     {"w": um(width * 1e-6), "l": um(piece * 1e-6)})
    x0, _, x1, _ = outline(pcell)
    pitch = x1 - x0 + GAP
    bottom, top = boxes(pcell, "Metal1")[0], boxes(pcell, "Metal1")[-1]
    cell = gdstk.Cell(name)
    for index in range(segments):
        cell.add(gdstk.Reference(pcell, (index * pitch, 0)))
        if index:
            head = bottom if index % 2 else top
            rect(cell, "Metal1", head[0] + (index - 1) * pitch, head[1], head[2] + index * pitch, head[3])

    x_first, y_top, y_bottom = (top[0] + top[2]) / 2, (top[1] + top[3]) / 2, (bottom[1] + bottom[3]) / 2
    last = (segments - 1) * pitch
    terminals = [("1", x_first, y_top, 1)]
    if segments % 2 == 0:
        terminals.append(("2", x_first + last, y_top, 1))
    elif riser:
        x_side = last + x1 + 0.4
        rect(cell, "Metal1", bottom[2] + last - 0.1, bottom[1], x_side + PAD / 2, bottom[3])
        rect(cell, "Metal1", x_side - PAD / 2, bottom[1], x_side + PAD / 2, y_top + PAD / 2)
        terminals.append(("2", x_side, y_top, 1))
    else:
        terminals.append(("2", x_first + last, y_bottom, -1))
    for _, x, y, _ in terminals:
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
    return Template(cell, outline(cell), [("bottom", x_bottom, y_bottom, 1), ("top", x_top, y_top, 1)])


def tap_template(kit, kind, length):
    """A substrate (ptap1) or well (ntap1) tie strip."""
    name = f"{kind}_{length:g}".replace(".", "p")
    height = "1.26u" if kind == "ptap1" else "1u"   # two rows of Via1; ntap1 1 um wide for NBL.a
    pcell = kit.make(name + "_pcell", kind, {"w": um(length * 1e-6), "l": height})
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    metal = boxes(pcell, "Metal1")
    y0, y1 = min(b[1] for b in metal), max(b[3] for b in metal)
    return Template(cell, outline(cell), [("tap", (metal[0][0] + metal[0][2]) / 2, (y0 + y1) / 2, 0)], metal=y1 - y0)


# UNITS OF EACH DEVICE

def microns(device, key):
    return round(device.params[key] * 1e6, 4)


def resistor_segments(length, fold=FOLD):
    return 1 if length <= fold else 2 * math.ceil(length / (2 * fold))


def resistor_length(device, segments=1):
    """Drawn length of an rppd. Each joint of a folded one adds two heads, and their share leaves the body,
    up to LVS_SLACK of it."""
    length = microns(device, "l")
    return round(length - min(2 * HEAD * (segments - 1), LVS_SLACK * length), 4)


def units(kit, device, mirrored=False, per_unit=0, fold=FOLD):
    """The PCells that draw one device: one for each m, or one for each group of per_unit fingers.
    An rppd longer than fold is folded; terminal 2 of a shorter one rises beside it unless it is a rail."""
    copies = int(device.params.get("m", 1))
    nets = dict(device.nets)
    if device.kind == "rppd":
        segments = resistor_segments(microns(device, "l"), fold)
        template = rppd_template(kit, microns(device, "w"), resistor_length(device, segments), segments,
                                 nets["2"] not in RAILS)
    elif device.kind == "cap_cmim":
        template = cmim_template(kit, microns(device, "w"), microns(device, "l"))
    else:
        kind = "nmos" if device.kind.endswith("nmos") else "pmos"
        fingers = int(device.params.get("ng", 1))
        per_unit = per_unit or fingers
        if fingers % per_unit:
            raise RuntimeError(f"{device.name}: {fingers} fingers do not split into units of {per_unit}")
        width, length = microns(device, "w"), microns(device, "l")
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


def abba(count, right=False):
    """Which device each unit place holds outward from the axis on one side: A B B A A B ... With places
    in fours the right side takes the complement, B A A B, which keeps the common centroid, balances a
    quadratic gradient too and makes the two devices' wiring mirror images of each other."""
    places = ["AB"[(index + 1) // 2 % 2] for index in range(count)]
    if right and count % 4 == 0:
        places = ["B" if place == "A" else "A" for place in places]
    return places


def common_centroid(kit, main, copy):
    """Units of two devices interleaved about the axis (see abba), a dummy finger at each end."""
    fingers = int(main.params.get("ng", 1))
    if fingers % INVERTER_UNITS:
        raise RuntimeError(f"{main.name}: {fingers} fingers do not split into {INVERTER_UNITS} units")
    a = units(kit, main, per_unit=fingers // INVERTER_UNITS)
    b = units(kit, copy, per_unit=fingers // INVERTER_UNITS)
    if len(a) % 2:
        raise RuntimeError(f"{main.name}: an odd number of units cannot sit on both sides of the axis")
    half = len(a) // 2
    left = {"A": iter(a[:half]), "B": iter(b[:half])}
    right = {"A": iter(a[half:]), "B": iter(b[half:])}
    pairs = []
    for near, far in zip(abba(len(a)), abba(len(a), right=True)):
        unit = next(right[far])
        unit.mirrored = True
        pairs.append(([next(left[near])], [unit]))
    pairs.append(([dummy(kit, main, False)], [dummy(kit, main, True)]))
    return pairs


def interleaved_legs(kit, by_name, legs, fold=FOLD):
    """Resistor legs (index, device) alternating main and dummy outward from the axis, each leg's pair mirrored."""
    pairs = []
    for index, leg in legs:
        copy = by_name[counterpart(leg.name)]
        near, far = (leg, copy) if index % 2 == 0 else (copy, leg)
        pairs.append((units(kit, near, fold=fold), units(kit, far, mirrored=True, fold=fold)))
    return pairs


def floorplan(kit, devices):
    """Rows from bottom to top, each a list of unit pairs mirrored about the axis."""
    by_name = {d.name: d for d in devices}
    taken = set()

    def take(name):
        if name not in by_name or name in taken:
            return None
        taken.add(name)
        return by_name[name]

    def mirrored(*names, turned=()):
        """Each main-path device with its counterpart mirrored; those named in turned are reflected."""
        pairs = []
        for name in names:
            main, copy = take(name), take(counterpart(name))
            if main is None or copy is None:
                continue
            reflect = name in turned
            for left, right in zip(units(kit, main, reflect), units(kit, copy, not reflect)):
                pairs.append(([left], [right]))
        return pairs

    def alone(devices, mirror=False):
        return [u for device in devices if take(device.name) for u in units(kit, device, mirror)]

    def core(kind, net=None):
        return [d for d in devices if "." not in d.name and d.kind.endswith(kind)
                and (net is None or net in d.nets.values())]

    # FEEDBACK LEGS, SINK, PEDESTAL AND INPUT REPLICA
    # the trim legs' heads face the trim row's channel, where in and rep take the lowest tracks
    legs = list(enumerate(d for d in devices if d.name.startswith("XTM.") and d.kind == "rppd"))
    for _, leg in legs:
        taken.update({leg.name, counterpart(leg.name)})
    fixed = [(index, leg) for index, leg in legs if "tm" in leg.nets.values()]
    feedback = interleaved_legs(kit, by_name, [leg for leg in legs if leg not in fixed])
    feedback.append((alone(core("nmos", "in") + core("rppd")), alone(core("nmos", "rep"), True)))
    replica = sorted(core("cap_cmim"), key=lambda d: d.params["w"])
    feedback.append(([], alone(replica, True)))
    rows = [Row("feedback", feedback)]

    # TRIM GATES
    # nmos nearest the axis, the gates of the legs across it first
    trims = ("XSN0", "XSN2", "XSN1", "XSP0", "XSP2", "XSP1", "XIP0", "XIP1", "XIP2", "XIN0", "XIN1", "XIN2")
    rows.append(Row("trim", mirrored(*["XTM." + name for name in trims]), flipped=True))

    # INVERTERS AND CTLE
    # Both rows face one channel. The fixed leg, on the output, is folded beside the nmos; the CTLE's
    # nmos and pmos stand in columns, so their straps meet the same tracks.
    nmos = common_centroid(kit, take(INVERTER[0]), take(counterpart(INVERTER[0])))
    pmos = common_centroid(kit, take(INVERTER[1]), take(counterpart(INVERTER[1])))
    # The fixed leg and Gm2's bias diode share the column under C_hp, and R_hp stands under R_2.
    beside = interleaved_legs(kit, by_name, fixed, fold=FOLD_BESIDE_INVERTER) + mirrored("XCM.XRN")
    nmos.append(([u for left, _ in beside for u in left], [u for _, right in beside for u in right]))
    nmos += [([], [])] * (len(pmos) + 1 - len(nmos))

    # the feedback gates' ties cross the channel in opposite directions, so one gate is reflected aside
    nmos += mirrored("XCM.XG1N", "XCM.XG2N", "XCM.XFN", turned=("XCM.XFN",)) + mirrored("XCM.XRHP")
    nmos += mirrored("XCM.XTN")
    pmos += mirrored("XCM.XCHP", "XCM.XG1P", "XCM.XG2P", "XCM.XFP", "XCM.XR2", "XCM.XTP", "XCM.XRP",
                     "XCM.XCREP", turned=("XCM.XR2",))
    rows.append(Row("nmos", nmos, align="inverter"))
    rows.append(Row("pmos", pmos, flipped=True, align="inverter"))

    rest = [d.name for d in devices if d.name not in taken]
    if rest:
        raise RuntimeError("the floorplan places no " + ", ".join(rest))
    return rows


# PLACEMENT

def group_width(group):
    return sum(u.extent()[1] - u.extent()[0] for u in group) + GAP * max(0, len(group) - 1)


def mos_kind(group, outer):
    if not group:
        return ""
    return (group[-1] if outer else group[0]).template.kind


def place_columns(rows):
    """x of every unit: pairs packed outward from the axis, an aligned group of rows sharing column widths."""
    widths = {}
    for row in rows:
        for index, (left, right) in enumerate(row.pairs):
            key = (row.align or row.name, index)
            widths[key] = max(widths.get(key, 0.0), group_width(left), group_width(right))
    for row in rows:
        cursor, previous = GAP / 2, ("", "")
        for index, (left, right) in enumerate(row.pairs):
            inner = (mos_kind(left, False), mos_kind(right, False))
            if any(a and b and a != b for a, b in zip(previous, inner)):
                cursor += WELL_GAP - GAP
            position = cursor
            for unit in left:
                lo, hi = unit.extent()
                unit.x = -position - hi
                position += hi - lo + GAP
            position = cursor
            for unit in right:
                lo, hi = unit.extent()
                unit.x = position - lo
                position += hi - lo + GAP
            width = widths[(row.align or row.name, index)]
            if width:
                cursor += width + GAP
                previous = (mos_kind(left, True) or previous[0], mos_kind(right, True) or previous[1])


def tie_lines(kit, row):
    """Tie strips under each run of like MOS, a line of them for each kind, beyond the row's tallest MOS."""
    mos = [u for u in row.units() if u.template.kind]
    if not mos:
        return []
    depth = max(u.height() for u in mos) + TAP_GAP
    ordered = sorted(row.units(), key=lambda u: u.x + u.extent()[0])
    lines = []
    for kind in ("nmos", "pmos"):
        if not any(u.template.kind == kind for u in mos):
            continue
        runs, run = [], []
        for unit in ordered + [None]:
            if unit is not None and unit.template.kind == kind:
                run.append(unit)
                continue
            if run:
                runs.append((min(u.x + u.extent()[0] for u in run), max(u.x + u.extent()[1] for u in run)))
            run = []
        tap = "ptap1" if kind == "nmos" else "ntap1"
        rail = "vss" if kind == "nmos" else "vdd"
        if (row.name, rail) not in RAIL_BARS:
            raise RuntimeError(f"the rail table gives no current for the {row.name} row's {rail}")
        current, layers = RAIL_BARS[(row.name, rail)]
        strips = [(x0, x1, tap_template(kit, tap, round(x1 - x0, 2))) for x0, x1 in runs]
        height = strips[0][2].box[3] - strips[0][2].box[1]
        line = TieLine(kind, rail, depth, height, strips, current, layers, rail_width(2 * current, len(layers)))
        if "Metal3" in layers:
            line.width = max(line.width, max(u.height() for u in row.units()) - line.bar()[0])
        lines.append(line)
        depth = line.far() + TAP_LINE_GAP
    return lines


def row_depth(row):
    return max([u.height() for u in row.units()] + [line.far() for line in row.lines])


def line_y(row, rail):
    """Centre of the Metal1 of a row's tie line on a rail."""
    line = next(line for line in row.lines if line.rail == rail)
    return row.edge + line.middle() if row.flipped else row.edge - line.middle()


def bar_span(row, line):
    """Lower and upper y of a tie line's rail bar."""
    near, far = line.bar()
    return (row.edge + near, row.edge + far) if row.flipped else (row.edge - far, row.edge - near)


def place_row(cell, row):
    """Units aligned on the row's edge, then the tie strips, and a well and pSD over each pmos run."""
    for unit in row.units():
        unit.flipped = row.flipped
        unit.y = row.edge + unit.template.box[3] if row.flipped else row.edge - unit.template.box[3]
        cell.add(unit.reference())

    for line in row.lines:
        for x0, x1, template in line.strips:
            strip = Unit(template, {}, flipped=row.flipped, name=template.cell.name)
            strip.x = snap((x0 + x1 - template.box[0] - template.box[2]) / 2)
            reach = line.depth + template.box[3]
            strip.y = row.edge + reach if row.flipped else row.edge - reach
            cell.add(strip.reference())
            line.placed.append(strip)

        # the pSD stops where the PCells' own does, 0.3 um past the active, and fills the gaps between
        # devices that would otherwise be pSD.b notches
        if line.kind != "pmos":
            continue
        for strip in line.placed:
            a = strip.box()
            run = [u for u in row.units() if u.template.kind == "pmos" and a[0] - 0.01 <= u.box()[0] <= a[2]]
            b = [u.box() for u in run]
            far = a[3] if row.flipped else a[1]
            rect(cell, "NWell", min([a[0]] + [c[0] for c in b]), min(far, row.edge),
                 max([a[2]] + [c[2] for c in b]), max(far, row.edge))
            sign = 1 if row.flipped else -1
            inner, outer = row.edge + sign * 0.155, row.edge + sign * (max(u.height() for u in run) + 0.1)
            rect(cell, "pSD", min(c[0] for c in b) + 0.1, min(inner, outer), max(c[2] for c in b) - 0.1,
                 max(inner, outer))


def tied(row, unit, index):
    """Whether a terminal reaches its rail's tie line on Metal1: a source on its own strip's rail, a bottom
    terminal over a tie line, or the gate of a dummy."""
    role, _, _, side = unit.template.terminals[index]
    net = unit.nets[role]
    line = next((line for line in row.lines if line.rail == net), None)
    if line is None:
        return False
    if index in unit.template.stripes:
        return unit.template.kind == line.kind
    return side == -1 or (role == "g" and unit.nets.get("s") == unit.nets.get("d") == net)


def tie(cell, row, unit, index):
    role, x, y, _ = unit.template.terminals[index]
    y_line = line_y(row, unit.nets[role])
    if index in unit.template.stripes:
        x0, x1, y_far = unit.template.stripes[index]
        (a, y0), (b, _) = unit.point(x0, y_far), unit.point(x1, y_far)
        rect(cell, "Metal1", min(a, b), min(y0, y_line), max(a, b), max(y0, y_line))
    elif role == "g":
        # a dummy's gate joins its last stripe, which is tied already
        _, x_last, y_last, _ = unit.template.terminals[max(unit.template.stripes)]
        (a, c), (b, d) = unit.point(x_last - PAD / 2, y_last - PAD / 2), unit.point(x + PAD / 2, y + PAD / 2)
        rect(cell, "Metal1", min(a, b), min(c, d), max(a, b), max(c, d))
    else:
        x_point, y_point = unit.point(x, y)
        rect(cell, "Metal1", x_point - PAD / 2, min(y_point, y_line), x_point + PAD / 2, max(y_point, y_line))
        via1(cell, x_point, y_line)


# CHANNELS AND TRACKS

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
    """The other half's name of a net: rep for in, in for rep, XTD.f0 for XTM.f0, vdd for vdd."""
    for main, copy in list(PAIRED_NETS.items()) + list(zip(MAIN, DUMMY)):
        for this, other in ((main, copy), (copy, main)):
            if net == this or (this.endswith(".") and net.startswith(this)):
                return other + net[len(this):]
    return net


def quiet(net):
    return mirror_name(net) in QUIET


def terminals_of(rows):
    """Every terminal that a channel must reach, and those tied to a tie line on Metal1 (row, unit, index)."""
    found, ties = [], []
    for number, row in enumerate(rows):
        for unit in row.units():
            for index, (role, x, _, side) in enumerate(unit.template.terminals):
                if tied(row, unit, index):
                    ties.append((row, unit, index))
                    continue
                facing = -side if row.flipped else side
                x_point = unit.x - x if unit.mirrored else unit.x + x
                found.append(Terminal(unit.nets[role], x_point, number + 1 if facing == 1 else number, facing,
                                      unit, index))
    return found, ties


def blocked_by_caps(row):
    """Metal4 keeps off a MIM capacitor: its plate stacks carry Metal4 pads, and its bottom plate would couple."""
    spans = []
    for unit in row.units():
        if unit.template.cell.name.startswith("cmim"):
            x0, _, x1, _ = unit.box()
            spans.append((x0 - SPINE_GAP, x1 + SPINE_GAP))
    return spans


def free_column(preferred, blocked, width=SPINE):
    """The x nearest the preferred one, on the grid, clear of every blocked (x0, x1) span."""
    for step in range(4000):
        for sign in (1, -1):
            x = snap(preferred + sign * step * 0.05)
            if all(x1 <= x - width / 2 or x0 >= x + width / 2 for x0, x1 in blocked):
                return x
    raise RuntimeError(f"no free column near x {preferred:.2f}")


def preferred_column(spans, xs):
    """The x that keeps the tracks shortest: inside every (x0, x1) span if they overlap, near the middle
    of the terminals xs, else the median end of the spans."""
    low, high = max(s[0] for s in spans), min(s[1] for s in spans)
    if low <= high:
        return min(max(sum(xs) / len(xs), low), high)
    ends = sorted(v for s in spans for v in s)
    return ends[len(ends) // 2]


def spine_columns(rows, terminals):
    """A Metal4 spine for each net found in several channels: net -> (x, first channel, last channel).
    A main net's copy takes the mirrored column."""
    channels = {}
    for terminal in terminals:
        channels.setdefault(terminal.net, set()).add(terminal.channel)
    spines, placed = {}, []
    for net in sorted(channels, key=lambda n: (mirror_name(n) != n, n)):
        if len(channels[net]) < 2 or net in RAILS or net in spines:
            continue
        first, last = min(channels[net]), max(channels[net])
        spans = [(min(t.x for t in terminals if t.net == net and t.channel == c),
                  max(t.x for t in terminals if t.net == net and t.channel == c)) for c in sorted(channels[net])]
        blocked = [(x - SPINE / 2 - SPINE_GAP, x + SPINE / 2 + SPINE_GAP) for x, a, b in placed
                   if a <= last and first <= b]
        for row in rows[first:last]:
            blocked += blocked_by_caps(row)
        copy = mirror_copy(net)
        if copy != net and copy in channels:
            blocked += [(-x1, -x0) for x0, x1 in blocked] + [(-SPINE - SPINE_GAP / 2, SPINE + SPINE_GAP / 2)]
        x = free_column(preferred_column(spans, [t.x for t in terminals if t.net == net]), blocked)
        spines[net] = (x, first, last)
        placed.append((x, first, last))
        if copy != net and copy in channels:
            spines[copy] = (-x, first, last)
            placed.append((-x, first, last))
    return spines


def rail_drops(rows, terminals, spines):
    """Rail terminals in a channel that drop straight through the channel and the row across it on Metal4,
    to that row's tie line of their rail: (terminal, row). The others keep a track to the rail spines."""
    drops = []
    for terminal in terminals:
        if terminal.net not in RAILS:
            continue
        row = terminal.channel if terminal.side == 1 else terminal.channel - 1
        if not 0 <= row < len(rows) or not any(line.rail == terminal.net for line in rows[row].lines):
            continue
        low, high = min(terminal.channel, row), max(terminal.channel, row + 1)
        blocked = [(x - SPINE - SPINE_GAP / 2, x + SPINE + SPINE_GAP / 2) for x, first, last in spines.values()
                   if first <= high and low <= last]
        blocked += [(t.x - SPINE - SPINE_GAP / 2, t.x + SPINE + SPINE_GAP / 2) for t, _ in drops
                    if t.channel == terminal.channel]
        blocked += blocked_by_caps(rows[row])
        if all(b <= terminal.x or a >= terminal.x for a, b in blocked):
            drops.append((terminal, row))
    return drops


def widen(x0, x1, least=0.6):
    if x1 - x0 < least:
        middle = (x0 + x1) / 2
        return middle - least / 2, middle + least / 2
    return x0, x1


def channel_tracks(terminals, spines, channel, rails):
    """The tracks of one channel: each net from its first to its last terminal or spine; a rail from its
    terminals on each side out to that side's rail spine. A track is pulled toward the row with more of
    its terminals, a quiet net's far less."""
    tracks = []
    for net in sorted({t.net for t in terminals if t.channel == channel}):
        mine = [t for t in terminals if t.net == net and t.channel == channel]
        weight = 0.1 if quiet(net) else 1.0
        if net in RAILS:
            for sign in (-1, 1):
                xs = [t.x for t in mine if t.x * sign > 0]
                if xs:
                    xs.append(sign * (rails[net].x + rails[net].width / 2))
                    pull = -weight * sum(t.side for t in mine if t.x * sign > 0)
                    tracks.append(Track(net, *widen(min(xs) - STRAP / 2, max(xs) + STRAP / 2), pull))
            continue
        xs = [t.x for t in mine]
        pull = -sum(t.side for t in mine)
        if net in spines:
            x, first, last = spines[net]
            xs += [x - SPINE / 2, x + SPINE / 2]
            pull += (channel < last) - (channel > first)
        tracks.append(Track(net, *widen(min(xs) - STRAP / 2, max(xs) + STRAP / 2), weight * pull))
    return tracks


def overlapping(a, b, gap=END_GAP):
    return a.x0 < b.x1 + gap and b.x0 < a.x1 + gap


def mirrored_track(track, tracks):
    for other in tracks:
        if (other.net == mirror_copy(track.net) and abs(other.x0 + track.x1) < 0.01
                and abs(other.x1 + track.x0) < 0.01):
            return other
    return None


def stack_tracks(tracks):
    """Slots from the bottom of a channel. Tracks pulled down fill slots from the bottom and those pulled
    up from the top, the strongest pull nearest its row. Each takes the first slot with room for it, and
    a net and its mirror copy share a slot unless they overlap. Returns the number of slots."""
    stacks = ([], [])
    for up in (False, True):
        slots = stacks[up]
        for track in sorted((t for t in tracks if (t.pull > 0) == up), key=lambda t: (-abs(t.pull), t.x0 > 0, t.net)):
            if track.slot >= 0:
                continue
            other = mirrored_track(track, tracks)
            together = [track] if other in (None, track) or other.slot >= 0 else [track, other]
            groups = [together] if len(together) == 1 or not overlapping(*together) else [[t] for t in together]
            used = []
            for group in groups:
                chosen = next((s for s in range(len(slots)) if s not in used
                               and not any(overlapping(t, o) for t in group for o in slots[s])), None)
                if chosen is None:
                    slots.append([])
                    chosen = len(slots) - 1
                used.append(chosen)
                slots[chosen] += group
                for member in group:
                    member.slot = chosen
    ordered = stacks[0] + stacks[1][::-1]

    # neighbouring slots with room for each other's tracks become one
    index = 0
    while index < len(ordered) - 1:
        if any(overlapping(a, b) for a in ordered[index] for b in ordered[index + 1]):
            index += 1
        else:
            ordered[index] += ordered.pop(index + 1)
    for index, slot in enumerate(ordered):
        for track in slot:
            track.slot = index
    return len(ordered)


def touching(a, b, width=STRAP):
    """Two vertical straps of different nets closer than the metal space."""
    return (a.net != b.net and abs(a.x - b.x) < width + M2_SPACE
            and a.y0 < b.y1 + M2_SPACE and b.y0 < a.y1 + M2_SPACE)


def lift_straps(straps, columns):
    """Straps to draw on Metal4. While two nets' Metal2 straps would touch, the strap in most such pairs
    (one from the row above before one from below) goes up a via stack and along Metal4 instead, if no
    Metal4 column or other lifted strap is near."""
    lifted = []
    while True:
        pairs = [(a, b) for index, a in enumerate(straps) for b in straps[index + 1:]
                 if a not in lifted and b not in lifted and touching(a, b)]
        if not pairs:
            return lifted
        count = {}
        for strap in (s for pair in pairs for s in pair):
            count[strap] = count.get(strap, 0) + 1
        for candidate in sorted(count, key=lambda s: (-count[s], s.side, s.x)):
            if not any(touching(candidate, other, SPINE) for other in columns + lifted):
                lifted.append(candidate)
                break
        else:
            a, b = pairs[0]
            raise RuntimeError(f"straps of {a.net} and {b.net} cross at x {a.x:.2f}")


# DRAWING

def draw_straps(cell, rows, channels, terminals, spines, drops):
    """A Metal2 strap from every terminal to its track, or a Metal4 one where two nets' straps would touch."""
    for channel, (tracks, _) in enumerate(channels):
        straps = []
        for terminal in (t for t in terminals if t.channel == channel):
            found = [t for t in tracks if t.net == terminal.net and t.x0 - 0.01 <= terminal.x <= t.x1 + 0.01]
            if not found:
                raise RuntimeError(f"{terminal.net} has no track over its terminal at x {terminal.x:.2f}")
            y, y_track = terminal.y(), found[0].y
            straps.append(Strap(terminal.net, terminal.x, min(y - PAD / 2, y_track - TRACK / 2),
                                max(y + PAD / 2, y_track + TRACK / 2), terminal.side, y_track))
        columns = []
        for net, (x, first, last) in spines.items():
            ys = [t.y for c in range(first, last + 1) for t in channels[c][0] if t.net == net]
            columns.append(Strap(net, x, min(ys) - TRACK / 2, max(ys) + TRACK / 2))
        for terminal, row in drops:
            if terminal.channel == channel:
                y, y_line = terminal.y(), line_y(rows[row], terminal.net)
                columns.append(Strap(terminal.net, terminal.x, min(y, y_line), max(y, y_line)))
        lifted = lift_straps(straps, columns)

        for strap, terminal in zip(straps, (t for t in terminals if t.channel == channel)):
            if strap in lifted:
                lift(cell, strap.x, terminal.y(), -strap.side)
                rect(cell, "Metal4", strap.x - SPINE / 2, strap.y0, strap.x + SPINE / 2, strap.y1)
                cuts(cell, "Via3", strap.x, strap.y_track, SPINE, TRACK)
                continue
            via1(cell, strap.x, terminal.y())
            rect(cell, "Metal2", strap.x - STRAP / 2, strap.y0, strap.x + STRAP / 2, strap.y1)

            # straps of one net that meet a track from either side closer than a via pitch share one via
            near = [s for s in straps if s is not strap and s not in lifted and s.net == strap.net
                    and s.y_track == strap.y_track and abs(s.x - strap.x) < STRAP + M2_SPACE]
            if any(s.x < strap.x for s in near):
                continue
            for other in near:
                rect(cell, "Metal2", strap.x - STRAP / 2, strap.y_track - TRACK / 2, other.x + STRAP / 2,
                     strap.y_track + TRACK / 2)
            cuts(cell, "Via2", strap.x, strap.y_track, STRAP, TRACK)


def spine_spans(spines, channels):
    """x and the lower and upper y of each net's Metal4 spine."""
    found = {}
    for net, (x, first, last) in spines.items():
        ys = [t.y for c in range(first, last + 1) for t in channels[c][0] if t.net == net]
        found[net] = (x, min(ys) - TRACK / 2, max(ys) + TRACK / 2)
    return found


def free_pieces(x0, x1, blocked, least=1.0):
    """The parts of x0 to x1 clear of every blocked (x0, x1) span, at least least long."""
    pieces, start = [], x0
    for a, b in sorted(blocked) + [(x1, x1)]:
        if a - start >= least:
            pieces.append((start, min(a, x1)))
        start = max(start, b)
    return pieces


def draw_rails(cell, rows, channels, spines, drops, rails):
    """Rail drops; along each tie line a rail bar out to both spines of its rail; the spines. Returns where
    each rail is pinned: (spine, y0, y1) of the bar that carries most current."""
    # a drop onto a bar with Metal3 meets the bar's own Metal4
    for terminal, row in drops:
        x, y, y_line = terminal.x, terminal.y(), line_y(rows[row], terminal.net)
        lift(cell, x, y, -terminal.side)
        rect(cell, "Metal4", x - SPINE / 2, min(y, y_line) - PAD / 2, x + SPINE / 2, max(y, y_line) + PAD / 2)
        if "Metal3" in next(line for line in rows[row].lines if line.rail == terminal.net).layers:
            continue
        rect(cell, "Metal3", x - STACK / 2, y_line - RAIL_BAR / 2, x + STACK / 2, y_line + RAIL_BAR / 2)
        cuts(cell, "Via2", x, y_line, STACK, RAIL_BAR)
        cuts(cell, "Via3", x, y_line, SPINE, RAIL_BAR)

    bars = {rail: [] for rail in RAILS}
    for row in rows:
        for line in row.lines:
            bars[line.rail].append((line.current, *bar_span(row, line), row, line))
    tracks = [t for found, _ in channels for t in found if t.net in RAILS]
    reach = {}
    for rail in RAILS:
        if not bars[rail]:
            raise RuntimeError(f"{rail} reaches no tie line")
        ys = [y for bar in bars[rail] for y in bar[1:3]]
        ys += [t.y + side * TRACK / 2 for t in tracks if t.net == rail for side in (-1, 1)]
        reach[rail] = (min(ys), max(ys))
    for track in tracks:
        spine = rails[track.net]
        cuts(cell, "Via3", math.copysign(spine.x, track.x0), track.y, spine.width, TRACK)

    # METAL4 OF OTHER NETS
    # (net, x0, x1, y0, y1) of the signal spines, the rail spines, the rail drops and the capacitors
    columns = [(net, x - SPINE / 2, x + SPINE / 2, y0, y1)
               for net, (x, y0, y1) in spine_spans(spines, channels).items()]
    for rail, spine in rails.items():
        for x in (-spine.x, spine.x):
            columns.append((rail, x - spine.width / 2, x + spine.width / 2, *reach[rail]))
    for terminal, row in drops:
        y, y_line = terminal.y(), line_y(rows[row], terminal.net)
        columns.append((terminal.net, terminal.x - SPINE / 2, terminal.x + SPINE / 2, min(y, y_line), max(y, y_line)))
    for row in rows:
        for unit in row.units():
            if unit.template.cell.name.startswith("cmim"):
                x0, y0, x1, y1 = unit.box()
                columns.append(("", x0, x1, y0, y1))

    # BARS
    for rail, found in bars.items():
        spine = rails[rail]
        x_edge = spine.x + spine.width / 2
        for _, y0, y1, row, line in found:
            for layer in line.layers:
                rect(cell, layer, -x_edge, y0, x_edge, y1)
            for pair in zip(line.layers, line.layers[1:]):
                cuts(cell, VIAS[pair], 0.0, (y0 + y1) / 2, 2 * x_edge, y1 - y0)
            y_line = line_y(row, line.rail)
            for strip in line.placed:
                x0, _, x1, _ = strip.box()
                cuts(cell, "Via1", (x0 + x1) / 2, y_line, x1 - x0 - 0.8, max(RAIL_BAR, strip.template.metal))
            for x in (-spine.x, spine.x):
                if "Metal3" not in line.layers:
                    rect(cell, "Metal3", x - spine.width / 2, y0, x + spine.width / 2, y1)
                    cuts(cell, "Via2", x, (y0 + y1) / 2, spine.width, y1 - y0)
                cuts(cell, "Via3", x, (y0 + y1) / 2, spine.width, y1 - y0)
            if "Metal3" not in line.layers:
                continue

            # Metal4 and Metal5 wherever free: Metal4 clear of other nets' columns, Metal5 of the capacitors
            near = [(a - SPINE_GAP, b + SPINE_GAP, net) for net, a, b, c, d in columns
                    if net != rail and c < y1 + SPINE_GAP and d > y0 - SPINE_GAP]
            fourth = free_pieces(-x_edge, x_edge, [(a, b) for a, b, _ in near])
            fifth = free_pieces(-x_edge, x_edge, [(a, b) for a, b, net in near if not net])
            if not fourth or fourth[0][0] > -spine.x - spine.width / 2 or fourth[-1][1] < spine.x + spine.width / 2:
                raise RuntimeError(f"the {row.name} row's {rail} bar has no Metal4 over its spines")
            # the Via3 under the spines are their own arrays
            inner = spine.x - spine.width / 2 - 0.3
            for a, b in fourth:
                rect(cell, "Metal4", a, y0, b, y1)
                for c, d in free_pieces(a, b, [(-x_edge, -inner), (inner, x_edge)]):
                    cuts(cell, "Via3", (c + d) / 2, (y0 + y1) / 2, d - c, y1 - y0)
            for a, b in fifth:
                rect(cell, "Metal5", a, y0, b, y1)
                for c, d in fourth:
                    if min(b, d) - max(a, c) >= 1.0:
                        cuts(cell, "Via4", (max(a, c) + min(b, d)) / 2, (y0 + y1) / 2, min(b, d) - max(a, c), y1 - y0)

    # SPINES
    pins = {}
    for rail, found in bars.items():
        spine, (low, high) = rails[rail], reach[rail]
        for x in (-spine.x, spine.x):
            rect(cell, "Metal4", x - spine.width / 2, low, x + spine.width / 2, high)
        pins[rail] = (spine, *max(found, key=lambda bar: bar[0])[1:3])
    return pins


def pin(cell, port, layer, x, y, x_half, y_half):
    number, _ = LAYER[layer]
    corners = (snap(x - x_half), snap(y - y_half)), (snap(x + x_half), snap(y + y_half))
    cell.add(gdstk.rectangle(*corners, number, PIN))
    cell.add(gdstk.Label(port, (snap(x), snap(y)), layer=number, texttype=TEXT))


def label_ports(cell, ports, channels, spines, pins):
    """A label on the top end of a spine, on the first track of a port with one channel, or on both spines of
    a rail beside its bar with the most current."""
    for port in ports:
        if port in RAILS:
            # The resistance extraction puts a port's node at its first label, so the main path's side
            # comes first.
            spine, y0, y1 = pins[port]
            for x in (-spine.x, spine.x):
                pin(cell, port, "Metal4", x, (y0 + y1) / 2, spine.width / 2, (y1 - y0) / 2)
        elif port in spines:
            x, first, last = spines[port]
            y = max(t.y for c in range(first, last + 1) for t in channels[c][0] if t.net == port)
            pin(cell, port, "Metal4", x, y, SPINE / 2, TRACK / 2)
        else:
            found = [t for tracks, _ in channels for t in tracks if t.net == port]
            if not found:
                raise RuntimeError(f"port {port} has no terminal in the layout")
            pin(cell, port, "Metal3", (found[0].x0 + found[0].x1) / 2, found[0].y, 0.2, TRACK / 2)


# TOP

@dataclass
class Plan:
    rows: list
    channels: list           # (tracks, slot count) of each channel from the bottom up
    terminals: list          # those reached through a channel
    ties: list               # (row, unit, index) of those tied on Metal1
    spines: dict
    drops: list
    rails: dict              # rail -> RailSpine


def pinned(rows, rail):
    """The tie line whose bar carries most of a rail's current. The rail is pinned where it meets the spines."""
    return max((line for row in rows for line in row.lines if line.rail == rail), key=lambda line: line.current)


def rail_spines(rows, half_width):
    """A Metal4 spine of each rail on each side beyond the widest row, vss inside vdd. A spine carries the ends
    of its rail's bars but the pinned one, and is wide enough for the cuts that join that one's end."""
    found, x = {}, half_width + 1.5
    for rail in ("vss", "vdd"):
        top = pinned(rows, rail)
        current = sum(2 * line.current for row in rows for line in row.lines if line.rail == rail and line is not top)
        width = rail_width(current, least=RAIL_SPINE)
        near, far = top.bar()
        while math.prod(array(width, far - near)) < rail_cuts(2 * top.current):
            width = round(width + 2 * GRID, 4)
        found[rail] = RailSpine(snap(x + width / 2), width)
        x = found[rail].x + width / 2 + 1.0
    return found


def plan(kit, devices):
    """Places every unit and track of the core."""
    rows = floorplan(kit, devices)
    place_columns(rows)
    for row in rows:
        row.lines = tie_lines(kit, row)
        row.depth = row_depth(row)
    half_width = max(abs(u.x + x) for row in rows for u in row.units() for x in u.extent())
    rails = rail_spines(rows, half_width)

    # SPINES, DROPS AND TRACKS
    terminals, ties = terminals_of(rows)
    spines = spine_columns(rows, terminals)
    drops = rail_drops(rows, terminals, spines)
    terminals = [t for t in terminals if all(t is not d for d, _ in drops)]
    channels = []
    for channel in range(len(rows) + 1):
        tracks = channel_tracks(terminals, spines, channel, rails)
        channels.append((tracks, stack_tracks(tracks)))

    # ROWS AND CHANNELS FROM THE BOTTOM UP
    y = 0.0
    for index in range(len(rows) + 1):
        tracks, count = channels[index]
        if count:
            for track in tracks:
                track.y = y + CLEAR + TRACK / 2 + track.slot * (TRACK + TRACK_GAP)
            y += 2 * CLEAR + count * (TRACK + TRACK_GAP) - TRACK_GAP
        elif 0 < index < len(rows):
            y += ROW_GAP
        if index < len(rows):
            rows[index].edge = y if rows[index].flipped else y + rows[index].depth
            y += rows[index].depth
    return Plan(rows, channels, terminals, ties, spines, drops, rails)


def draw(cell, placed, ports):
    for row in placed.rows:
        place_row(cell, row)
    for row, unit, index in placed.ties:
        tie(cell, row, unit, index)
    draw_straps(cell, placed.rows, placed.channels, placed.terminals, placed.spines, placed.drops)
    for tracks, _ in placed.channels:
        for track in tracks:
            rect(cell, "Metal3", track.x0, track.y - TRACK / 2, track.x1, track.y + TRACK / 2)
    for net, (x, first, last) in placed.spines.items():
        ys = [t.y for c in range(first, last + 1) for t in placed.channels[c][0] if t.net == net]
        rect(cell, "Metal4", x - SPINE / 2, min(ys) - TRACK / 2, x + SPINE / 2, max(ys) + TRACK / 2)
        for y_track in ys:
            cuts(cell, "Via3", x, y_track, SPINE, TRACK)
    pins = draw_rails(cell, placed.rows, placed.channels, placed.spines, placed.drops, placed.rails)
    label_ports(cell, ports, placed.channels, placed.spines, pins)


def read(schematic):
    subcircuits = netlist.read(schematic)
    devices = netlist.flatten(subcircuits, TOP)
    for device in devices:
        if device.kind in ("sg13_lv_nmos", "sg13_lv_pmos") and device.nets["b"] not in RAILS:
            raise RuntimeError(f"{device.name}: bulk on {device.nets['b']}; every tie strip is on vdd or vss")
    return subcircuits[TOP].ports, devices


def build(schematic, folder):
    ports, devices = read(schematic)
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    draw(top, plan(Kit(folder), devices), ports)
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
