import pytest

from juniper_rx.receiver import Setting, defines

EXTRACTED = """.subckt rx_core in rep cn cp sg nb t0 t1 t2 vdd vss
M1 cn in vss vss sg13_lv_nmos w=1u l=0.2u
.ends rx_core
"""


def setting(tmp_path, monkeypatch, cells):
    header = tmp_path / "header.sp"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(cells)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    return Setting([], prog="python3 -m juniper_rx.test")


def test_extracted_core_is_not_defined_twice(tmp_path, monkeypatch):
    text = setting(tmp_path, monkeypatch, EXTRACTED).netlist()
    assert len([line for line in text.splitlines() if line.lower().startswith(".subckt rx_core")]) == 1
    assert "M1 cn in vss vss" in text
    assert ".subckt juniper_rx" in text


def test_schematic_core_comes_from_its_file(tmp_path, monkeypatch):
    text = setting(tmp_path, monkeypatch, ".subckt tia in out t0 t1 t2 vdd vss\n.ends tia\n").netlist()
    assert ".subckt rx_core" in text
    assert ".subckt juniper_rx" in text


@pytest.mark.parametrize("text, expected", [
    (".SUBCKT rx_core a b\n.ends\n", True),
    (".subckt rx_core_tian a b\n.ends\n", False),
    ("* .subckt rx_core a b\n", False),
    ("", False),
])
def test_defines(text, expected):
    assert defines(text, "rx_core") is expected


def test_drawn_core_is_told_from_the_schematic(tmp_path, monkeypatch):
    assert setting(tmp_path, monkeypatch, EXTRACTED).drawn("rx_core")
    schematic = EXTRACTED + ".subckt tia in out t0 t1 t2 vdd vss\n.ends tia\n"
    assert not setting(tmp_path, monkeypatch, schematic).drawn("rx_core")
