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


# LOOPS THAT CANNOT BE JUDGED

def fake_margin(monkeypatch, tmp_path, T):
    import numpy as np
    from juniper_rx import loop, stability

    freq = np.logspace(0, 9, 91)

    class Setting:
        folder = tmp_path

    monkeypatch.setattr(stability, "deck", lambda *args: "")
    monkeypatch.setattr(stability.ngspice, "run", lambda *args, **kwargs: ("", {}))
    monkeypatch.setattr(stability.loop, "read_runs", lambda folder, name: (freq, None, None))
    monkeypatch.setattr(stability.loop, "return_ratio", lambda v, i: T(freq))
    return stability.margin(Setting(), "tia_main", 4, 20e-6)


def test_a_loop_that_stays_above_unity_gives_no_margin(monkeypatch, tmp_path):
    import math
    pm, reason = fake_margin(monkeypatch, tmp_path, lambda f: 2.0 + 0 * f)
    assert math.isnan(pm)
    assert "never crosses" in reason


def test_a_loop_without_gain_reads_zero(monkeypatch, tmp_path):
    pm, reason = fake_margin(monkeypatch, tmp_path, lambda f: 0.5 / (1 + 1j * f / 1e6))
    assert pm == 0.0
    assert reason == ""


def test_a_one_pole_loop_keeps_its_margin(monkeypatch, tmp_path):
    # 100 / (1 + j f/1 kHz) crosses near 100 kHz with about 90 deg of margin
    pm, reason = fake_margin(monkeypatch, tmp_path, lambda f: 100 / (1 + 1j * f / 1e3))
    assert pm == pytest.approx(90.6, abs=0.5)
    assert reason == ""


def test_a_failed_simulation_still_raises(monkeypatch, tmp_path):
    from juniper_rx import stability

    def fail(*args, **kwargs):
        raise stability.ngspice.SimulationError("timestep too small")

    class Setting:
        folder = tmp_path

    monkeypatch.setattr(stability, "deck", lambda *args: "")
    monkeypatch.setattr(stability.ngspice, "run", fail)
    with pytest.raises(stability.ngspice.SimulationError):
        stability.margin(Setting(), "tia_main", 4, 20e-6)
