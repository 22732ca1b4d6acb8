import pytest

from juniper_rx.stability import FEEDBACK, hold, hold_control

NETLIST = """.subckt pedestal pg vdd vss
XND pg pg vss vss sg13_lv_nmos w=2u l=2u
.ends pedestal
.subckt juniper_rx in out_p out_n dcoc_en vdd vss
XAMP ap an ao nb vdd vss dcoc_amp
XLPF ao sg dcoc_en vdd vss dcoc_lpf
.ends juniper_rx
"""


def body(text, name):
    start = text.index(f".subckt {name}")
    return text[start:text.index(".ends", start)]


def test_ties_go_into_juniper_rx_only():
    text = hold(NETLIST)
    top = body(text, "juniper_rx")
    for net in ("sg", "ap", "an"):
        assert f"Rhold_{net} {net} hold_{net} {{hold_r}}" in top
        assert f"Vhold_{net} hold_{net} vss dc {{hold_{net}}}" in top
    assert "Lhold_ao hold_ao_l hold_ao 1meg" in top
    assert f"Rhold_fb ao an {{hold_r*{FEEDBACK}}}" in top
    assert "hold" not in body(text, "pedestal")


def test_held_inverting_input_cancels_the_tie_to_ao():
    # an = (FEEDBACK * source + ao) / (FEEDBACK + 1) must give back the locked an
    lines = hold_control()
    formula = next(line for line in lines if line.startswith("let held_an"))
    ao, an = 0.7, 0.3
    source = eval(formula.split("=", 1)[1].replace("v(xrx.an)", str(an)).replace("v(xrx.ao)", str(ao)))
    assert (FEEDBACK * source + ao) / (FEEDBACK + 1) == pytest.approx(an)
    assert source != pytest.approx(an)


def test_loop_is_frozen_after_the_levels_are_kept():
    lines = hold_control()
    kept = max(lines.index(line) for line in lines if line.startswith("alterparam hold_"))
    assert lines.index("alterparam en_level = 0") > kept
    assert lines.index("reset") > lines.index("alterparam en_level = 0")


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("juniper_rx", "receiver"),
    NETLIST.replace(" sg ", " gate "),
    NETLIST.replace("XAMP ap an ao", "XAMP p n o").replace("XLPF ao", "XLPF o"),
])
def test_missing_parts_fail(netlist):
    with pytest.raises(ValueError):
        hold(netlist)
