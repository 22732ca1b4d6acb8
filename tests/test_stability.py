import pytest

from juniper_rx.stability import clone

NETLIST = """.subckt tia in out vdd vss
XMN out in vss vss sg13_lv_nmos w=1u l=0.2u
.ends tia
.subckt rx_core a b vdd vss
XTM a x vdd vss tia
XTD b y vdd vss tia
.ends rx_core
"""


def test_clone_goes_to_one_instance_only():
    text = clone(NETLIST, "tia", "rx_core", "XTM")
    assert "XTM a x vdd vss tia_tian" in text
    assert "XTD b y vdd vss tia\n" in text
    assert ".subckt tia_tian in out vdd vss" in text
    assert ".ends tia_tian" in text
    assert text.count(".subckt tia in out vdd vss") == 1


def test_clone_of_the_other_instance():
    text = clone(NETLIST, "tia", "rx_core", "XTD")
    assert "XTD b y vdd vss tia_tian" in text
    assert "XTM a x vdd vss tia\n" in text


@pytest.mark.parametrize("subckt, parent, instance", [
    ("ctle", "rx_core", "XTM"),
    ("tia", "juniper_rx", "XTM"),
    ("tia", "rx_core", "XCM"),
])
def test_clone_of_missing_parts_fails(subckt, parent, instance):
    with pytest.raises(ValueError):
        clone(NETLIST, subckt, parent, instance)
