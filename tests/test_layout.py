import itertools
import math
from pathlib import Path

import gdstk
import pytest

from layout.core import (INVERTER, INVERTER_UNITS, LAYER, RAIL_BARS, RAILS, SCHEMATIC, TOP, VIAS, Kit, Strap, Track,
                         abba, bar_span, counterpart, draw, free_column, free_pieces, lift_straps, mirror_copy,
                         mirror_name, mirrored_track, plan, preferred_column, rail_cuts, rail_width, read,
                         resistor_length, resistor_segments, stack_tracks, touching, units)
from layout.netlist import Device, NetlistError, flatten, number, read as read_netlist

CHILD = """\
.subckt stage a y vdd vss
* inverter with a feedback leg
XN y a vss vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1p ad=1p
+ ps=5u pd=5u
XP y a vdd vdd sg13_lv_pmos w=8u l=0.2u
XR a mid vss rppd w=1u l=12.6u
XC mid y cap_cmim w=5u l=5u
.ends stage
"""

PARENT = """\
.subckt pair in rep out vdd vss
XA in out vdd vss stage
XB rep spare vdd vss stage
XS in rep ss vss sg13_lv_nmos w=16u l=1u
.ends pair
"""


@pytest.fixture
def files(tmp_path):
    child, parent = tmp_path / "stage.spice", tmp_path / "pair.spice"
    child.write_text(CHILD)
    parent.write_text(PARENT)
    return [parent, child]


# NETLIST

def test_numbers_with_suffixes():
    assert number("40u") == pytest.approx(40e-6)
    assert number("0.2u") == pytest.approx(0.2e-6)
    assert number("1.5meg") == pytest.approx(1.5e6)
    assert number("2k") == pytest.approx(2e3)
    assert number("-3m") == pytest.approx(-3e-3)


def test_flattened_devices_and_nets(files):
    devices = {d.name: d for d in flatten(read_netlist(files), "pair")}
    assert sorted(devices) == ["XA.XC", "XA.XN", "XA.XP", "XA.XR", "XB.XC", "XB.XN", "XB.XP", "XB.XR", "XS"]

    inverter = devices["XA.XN"]
    assert inverter.kind == "sg13_lv_nmos"
    assert inverter.nets == {"d": "out", "g": "in", "s": "vss", "b": "vss"}
    assert inverter.params["w"] == pytest.approx(4e-6)
    assert inverter.params["ng"] == 2
    assert inverter.params["pd"] == pytest.approx(5e-6)   # from the continuation line

    # local nets get their instance's prefix; ports take the parent's nets
    assert devices["XA.XR"].nets == {"1": "in", "2": "XA.mid", "b": "vss"}
    assert devices["XB.XR"].nets == {"1": "rep", "2": "XB.mid", "b": "vss"}
    assert devices["XB.XC"].nets == {"top": "XB.mid", "bottom": "spare"}
    assert devices["XS"].nets == {"d": "in", "g": "rep", "s": "ss", "b": "vss"}
    assert devices["XA.XR"].params["l"] == pytest.approx(12.6e-6)


@pytest.mark.parametrize("line", [
    "XN y a vss vss sg13_lv_nmos w=4u l",            # parameter without a value
    "XN y a vss sg13_lv_nmos w=4u l=0.2u",           # three nets on a MOS
    "XN y a vss vss sg13_lv_nmos w=4x u l=0.2u",     # stray word among the parameters
    "XN y a vss vss sg13_lv_nmos w=four l=0.2u",     # value that is no number
    "XN y a vss vss nfet_unknown w=4u l=0.2u",       # cell that is neither kit nor subcircuit
    "XN y a vss vss sg13_lv_nmos l=0.2u",            # no width
    "MN y a vss vss sg13_lv_nmos w=4u l=0.2u",       # not an X instance
])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt bad a y vdd vss\n{line}\n.ends bad\n")
    with pytest.raises(NetlistError):
        flatten(read_netlist([path]), "bad")


def test_wrong_port_count_fails(tmp_path, files):
    path = tmp_path / "top.spice"
    path.write_text(".subckt top a y vdd\nXA a y vdd stage\n.ends top\n")
    with pytest.raises(NetlistError):
        flatten(read_netlist([path, files[1]]), "top")


def test_missing_subcircuit_or_end_fails(tmp_path, files):
    with pytest.raises(NetlistError):
        flatten(read_netlist(files), "nothere")
    path = tmp_path / "open.spice"
    path.write_text(".subckt open a b\nXR a b b rppd w=1u l=2u\n")
    with pytest.raises(NetlistError):
        read_netlist([path])
    with pytest.raises(FileNotFoundError):
        read_netlist([tmp_path / "absent.spice"])


# DEVICES

def test_mirror_names_both_ways():
    for main, copy in [("in", "rep"), ("tm", "td"), ("cn", "cp"), ("XTM.f0", "XTD.f0"), ("XCM.sum", "XCD.sum")]:
        assert mirror_copy(main) == copy
        assert mirror_copy(copy) == main
        assert mirror_name(copy) == main
        assert mirror_name(main) == main
    for shared in ("vdd", "t1", "sg"):
        assert mirror_copy(shared) == shared


def test_folds_and_head_compensation():
    assert [resistor_segments(length) for length in (3.5, 17.2, 25.2, 50.4, 60.0)] == [1, 1, 1, 2, 4]
    assert resistor_segments(17.2, fold=9.0) == 2

    # one joint adds two heads of 0.135 um each; on a short leg only 0.9% comes off, inside LVS's 1%
    long_leg = Device("XR1", "rppd", {}, {"w": 1e-6, "l": 50.4e-6})
    short_leg = Device("XR0", "rppd", {}, {"w": 2e-6, "l": 17.2e-6})
    assert resistor_length(long_leg, 2) == pytest.approx(50.13)
    assert resistor_length(long_leg) == pytest.approx(50.4)
    assert resistor_length(short_leg, 2) == pytest.approx(17.2 * 0.991)


def test_fingers_that_do_not_split_fail():
    device = Device("XM", "sg13_lv_nmos", {"d": "a", "g": "b", "s": "vss", "b": "vss"},
                    {"w": 6e-6, "l": 0.2e-6, "ng": 6})
    with pytest.raises(RuntimeError):
        units(None, device, per_unit=4)


def test_abba_order_is_common_centroid():
    assert abba(2) == abba(2, right=True) == ["A", "B"]
    assert abba(4) == ["A", "B", "B", "A"]
    assert abba(4, right=True) == ["B", "A", "A", "B"]
    for count in (2, 4, 8):
        # places at -1, -2, ... on the left and 1, 2, ... on the right
        where = {"A": [], "B": []}
        for index, (near, far) in enumerate(zip(abba(count), abba(count, right=True))):
            where[near].append(-(index + 1))
            where[far].append(index + 1)
        assert len(where["A"]) == len(where["B"]) == count
        assert sum(where["A"]) == sum(where["B"]) == 0
        if count % 4 == 0:
            assert sum(x * x for x in where["A"]) == sum(x * x for x in where["B"])


# TRACKS

def test_strongest_pull_sits_nearest_its_row():
    for strong, weak in (("tm", "in"), ("in", "tm")):
        tracks = [Track(strong, -10, 10, 5.0), Track(weak, -8, 8, 2.0), Track("sg", -5, 5, -1.0)]
        assert stack_tracks(tracks) == 3
        slots = {t.net: t.slot for t in tracks}
        assert slots == {"sg": 0, weak: 1, strong: 2}


def test_mirror_copies_share_a_slot_unless_they_overlap():
    apart = [Track("XCM.sum", -44, -32, 1.0), Track("XCD.sum", 32, 44, 1.0)]
    assert mirrored_track(apart[0], apart) is apart[1]
    assert stack_tracks(apart) == 1

    crossing = [Track("tm", -30, 15, 4.0), Track("td", -15, 30, 4.0)]
    assert stack_tracks(crossing) == 2
    assert {t.slot for t in crossing} == {0, 1}


def test_neighbouring_slots_merge_when_they_fit():
    tracks = [Track("a", -20, -10, -2.0), Track("b", -15, -5, -1.0), Track("c", 10, 20, 1.0)]
    assert stack_tracks(tracks) == 2
    assert tracks[0].slot == 0 and tracks[1].slot == 1 and tracks[2].slot in (0, 1)


def test_spine_column():
    assert preferred_column([(-10, 4), (-6, 12)], [-10, 4, -6, 12, 0]) == pytest.approx(0)
    assert preferred_column([(-10, -4), (-2, 12)], [-10, -4, -2, 12]) == pytest.approx(-2)
    assert preferred_column([(-12, 2), (4, 10)], [-12, 2, 4, 10]) == pytest.approx(4)

    # the nearest free place on either side of a blocked span
    assert free_column(1.0, [(0.0, 1.6)]) == pytest.approx(1.75)
    assert free_column(0.6, [(0.0, 1.6)]) == pytest.approx(-0.15)
    with pytest.raises(RuntimeError):
        free_column(0.0, [(-500.0, 500.0)])


def test_straps_of_two_nets_touch_closer_than_the_space():
    a = Strap("tm", 0.0, 0.0, 5.0)
    assert touching(a, Strap("in", 0.46, 4.0, 9.0))
    assert not touching(a, Strap("in", 0.48, 4.0, 9.0))
    assert not touching(a, Strap("in", 0.2, 5.3, 9.0))
    assert not touching(a, Strap("tm", 0.2, 4.0, 9.0))


def test_the_strap_from_above_is_lifted_first():
    below, above = Strap("XTD.f2", -10.56, 0.0, 18.0, 1), Strap("t1", -10.3, 10.0, 20.0, -1)
    for straps in ([below, above], [above, below]):
        assert lift_straps(straps, []) == [above]

    # a spine beside the upper strap leaves the lower one to lift; with both blocked, no layout exists
    assert lift_straps([below, above], [Strap("tm", -9.9, 0.0, 30.0)]) == [below]
    with pytest.raises(RuntimeError):
        lift_straps([below, above], [Strap("tm", -9.9, 0.0, 30.0), Strap("in", -11.0, 0.0, 30.0)])


def test_one_strap_crossing_two_is_lifted_alone():
    long = Strap("XTD.f2", -10.56, 0.0, 18.0, 1)
    short = [Strap("XTM.tb1", -10.62, 8.0, 20.0, -1), Strap("t1", -10.12, 10.0, 20.0, -1)]
    assert lift_straps([long] + short, []) == [long]


def test_free_pieces_skip_blocked_spans_and_slivers():
    assert free_pieces(-10, 10, []) == [(-10, 10)]
    assert free_pieces(-10, 10, [(2, 3), (-4, -3)]) == [(-10, -4), (-3, 2), (3, 10)]
    assert free_pieces(-10, 10, [(-3, 2), (-4, -2)]) == [(-10, -4), (2, 10)]    # overlapping spans
    assert free_pieces(-10, 10, [(-9.5, 9.5)]) == []                            # ends under 1 um
    assert free_pieces(-10, 10, [(-12, -8), (8, 12)]) == [(-8, 8)]


# RAIL SIZES

def test_rail_width_and_cuts_follow_the_rule_with_margin():
    # 4 mA with half again is 6 mA: 3 um of Metal2 to Metal5, 15 cuts
    assert rail_width(4.0) == pytest.approx(3.0)
    assert rail_width(4.0, 2) == pytest.approx(1.5)
    assert rail_width(6.2, 2) == pytest.approx(2.33)        # 2.325 rounds up on the 10 nm grid
    assert rail_width(0.1) == pytest.approx(0.6)            # never below the least bar
    assert rail_cuts(4.0) == 15
    assert rail_cuts(4.1) == 16
    assert rail_cuts(0.001) == 1


# THE DRAWN CORE

@pytest.fixture(scope="module")
def core(tmp_path_factory):
    ports, devices = read(SCHEMATIC)
    return plan(Kit(tmp_path_factory.mktemp("pcells")), devices)


def test_core_is_mirrored_about_the_axis(core):
    matched = 0
    for row in core.rows:
        for left, right in row.pairs:
            if not (left and right):
                continue
            a, b = left[0], right[0]
            assert a.x + a.extent()[1] == pytest.approx(-(b.x + b.extent()[0]), abs=1e-3)
            if mirror_copy(a.name) == b.name or a.name == b.name:
                assert a.template.cell.name == b.template.cell.name
                matched += 1
    assert matched > 30
    for net, (x, first, last) in core.spines.items():
        assert core.spines[mirror_copy(net)] == (pytest.approx(-x), first, last)


def test_main_and_dummy_tracks_match(core):
    # the sink, the pedestal and the input replica (with its return to vpd) are no mirror images of each other
    sink = {t.channel for t in core.terminals if t.unit.name in ("XMS", "XMP")}
    for channel, (tracks, _) in enumerate(core.channels):
        for track in tracks:
            if track.net in ("sg", "pg", "ss", "vpd") or (channel in sink and track.net in ("in", "rep")):
                continue
            copy = mirrored_track(track, tracks)
            assert copy is not None, f"{track.net} has no mirror image in channel {channel}"
            assert abs(copy.slot - track.slot) <= 1


def test_every_terminal_has_a_track(core):
    for terminal in core.terminals:
        tracks = core.channels[terminal.channel][0]
        assert any(t.net == terminal.net and t.x0 <= terminal.x <= t.x1 for t in tracks)


def test_inverter_units_interleave_about_a_common_centroid(core):
    for device in INVERTER:
        row = next(r for r in core.rows if any(u.name == device for u in r.units()))
        placed = sorted(row.units(), key=lambda u: u.x + sum(u.extent()) / 2)
        where = {name: [u.x + sum(u.extent()) / 2 for u in placed if u.name == name]
                 for name in (device, counterpart(device))}
        assert [len(xs) for xs in where.values()] == [INVERTER_UNITS, INVERTER_UNITS]

        # same centroid on the axis, and the same second moment, which a nested pair lacks
        main, copy = where.values()
        assert sum(main) / len(main) == pytest.approx(0, abs=1e-3)
        assert sum(copy) / len(copy) == pytest.approx(0, abs=1e-3)
        assert sum(x * x for x in main) == pytest.approx(sum(x * x for x in copy), rel=1e-6)

        # the two devices alternate, no more than two units of one side by side
        names = [u.name for u in placed if u.name in where]
        assert max(len(list(group)) for _, group in itertools.groupby(names)) <= 2

        # a dummy finger beyond each end
        inner = [u for u in placed if u.name in where or u.name == device + " dummy"]
        assert inner[0].name == inner[-1].name == device + " dummy"
        assert sum(u.name == device + " dummy" for u in placed) == 2


# RAILS

def shapes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def covered(rectangles, at, along, vertical=True):
    """Length of metal through the point (at, along) across a bar, on a line x = at (vertical) or y = at."""
    spans = sorted((r[1], r[3]) if vertical else (r[0], r[2]) for r in rectangles
                   if (r[0] <= at <= r[2] if vertical else r[1] <= at <= r[3]))
    low = high = None
    for a, b in spans:
        if high is None or a > high + 1e-6:
            if low is not None and low <= along <= high:
                break
            low, high = a, b
        else:
            high = max(high, b)
    return high - low if low is not None and low <= along <= high else 0.0


def narrowest(rectangles, x0, x1, y, step=0.1):
    return min(covered(rectangles, x0 + k * step, y) for k in range(int((x1 - x0) / step) + 1))


def count(rectangles, x0, x1, y0, y1):
    return sum(x0 <= (a + c) / 2 <= x1 and y0 <= (b + d) / 2 <= y1 for a, b, c, d in rectangles)


# SG13G2 Process Specification, section 2.15, with half again in margin
def least_width(current):
    return 1.5 * current / 2.0 - 1e-6          # Metal2 to Metal5, 2 mA per um


def least_cuts(current):
    return math.ceil(1.5 * current / 0.4 - 1e-9)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    ports, devices = read(SCHEMATIC)
    placed = plan(Kit(tmp_path_factory.mktemp("pcells")), devices)
    cell = gdstk.Cell(TOP)
    draw(cell, placed, ports)
    return placed, cell


def test_rail_bars_and_cuts_carry_the_tables_currents(drawn):
    placed, cell = drawn
    checked = set()
    for row in placed.rows:
        for line in row.lines:
            half, layers = RAIL_BARS[(row.name, line.rail)]
            end = 2 * half              # both halves, fed from one side
            y0, y1 = bar_span(row, line)
            y = (y0 + y1) / 2
            spine = placed.rails[line.rail]
            for sign in (-1, 1):
                x0, x1 = sorted((0.0, sign * spine.x))
                width = sum(narrowest(shapes(cell, layer), x0, x1, y) for layer in layers)
                assert width >= least_width(end), f"{row.name} {line.rail} bar, {width:.2f} um"
                assert count(shapes(cell, "Via1"), x0, x1, y0, y1) >= least_cuts(half)
                for pair in zip(layers, layers[1:]):
                    assert count(shapes(cell, VIAS[pair]), x0, x1, y0, y1) >= least_cuts(end)

                # the cuts from the bar's top layer up to its Metal4 spine
                x_spine = sign * spine.x
                for via in ("Via2", "Via3")[len(layers) - 1:]:
                    found = count(shapes(cell, via), x_spine - spine.width / 2, x_spine + spine.width / 2, y0, y1)
                    assert found >= least_cuts(end), f"{row.name} {line.rail}: {found} {via} at its spine"
            checked.add((row.name, line.rail))
    assert checked == set(RAIL_BARS)


def test_rail_spines_carry_their_other_bars(drawn):
    placed, cell = drawn
    metal4 = shapes(cell, "Metal4")
    for rail in RAILS:
        bars = sorted(2 * current for (_, name), (current, _) in RAIL_BARS.items() if name == rail)
        spine = placed.rails[rail]
        spans = [bar_span(row, line) for row in placed.rows for line in row.lines if line.rail == rail]
        low, high = min(s[0] for s in spans), max(s[1] for s in spans)
        for x in (-spine.x, spine.x):
            width = min(covered(metal4, low + k * 0.1, x, vertical=False) for k in range(int((high - low) / 0.1) + 1))
            assert width >= least_width(sum(bars[:-1]))
            assert width >= 2.0 - 1e-6


def test_rail_current_leaves_only_through_tie_lines(drawn):
    # drops and rail tracks reach gates and capacitor plates alone, so the table holds every supply current
    placed, _ = drawn
    for terminal in placed.terminals + [t for t, _ in placed.drops]:
        if terminal.net in RAILS:
            role = terminal.unit.template.terminals[terminal.index][0]
            assert role == "g" or terminal.unit.template.cell.name.startswith("cmim"), terminal.unit.name


def test_rails_are_pinned_on_both_sides(drawn):
    _, cell = drawn
    for rail in RAILS:
        xs = [label.origin[0] for label in cell.labels if label.text == rail]
        assert len(xs) == 2 and xs[0] == pytest.approx(-xs[1]) and xs[0] < 0
