import pytest

from layout.core import mirror_name, track_order
from layout.netlist import NetlistError, flatten, number, read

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


def test_numbers_with_suffixes():
    assert number("40u") == pytest.approx(40e-6)
    assert number("0.2u") == pytest.approx(0.2e-6)
    assert number("1.5meg") == pytest.approx(1.5e6)
    assert number("2k") == pytest.approx(2e3)
    assert number("-3m") == pytest.approx(-3e-3)


def test_flattened_devices_and_nets(files):
    devices = {d.name: d for d in flatten(read(files), "pair")}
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
        flatten(read([path]), "bad")


def test_wrong_port_count_fails(tmp_path, files):
    path = tmp_path / "top.spice"
    path.write_text(".subckt top a y vdd\nXA a y vdd stage\n.ends top\n")
    with pytest.raises(NetlistError):
        flatten(read([path, files[1]]), "top")


def test_missing_subcircuit_or_end_fails(tmp_path, files):
    with pytest.raises(NetlistError):
        flatten(read(files), "nothere")
    path = tmp_path / "open.spice"
    path.write_text(".subckt open a b\nXR a b b rppd w=1u l=2u\n")
    with pytest.raises(NetlistError):
        read([path])
    with pytest.raises(FileNotFoundError):
        read([tmp_path / "absent.spice"])


def test_tracks_mirror_each_pair_between_rail_tracks():
    order = track_order({"in", "rep", "tm", "td", "vss", "t0", "XTM.f0", "XTD.f0"})
    assert order == ["t0", "vss", "tm", "in", "XTM.f0", "XTD.f0", "rep", "td", "vss"]
    middle = order[2:-1]
    for index, net in enumerate(middle):
        assert mirror_name(middle[-1 - index]) == mirror_name(net)
    assert track_order({"vdd", "t1", "sg"}) == ["sg", "t1", "vdd"]
