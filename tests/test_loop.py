from pathlib import Path

import numpy as np
import pytest

from juniper_rx import loop, ngspice
from juniper_rx.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "measure"

NETLIST = """\
* two blocks
.subckt amp in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 out in vdd vdd sg13_lv_pmos w=4u l=0.3u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 in bias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
X4 out in vss vss
* extracted form
+ sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1 in out vss rppd w=1u l=10u b=0 m=1
.ends amp
.subckt other in out vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
"""


# PROBE INSERTION

def test_probe_moves_only_gates_on_the_net():
    text = loop.insert_probe(NETLIST, "amp", "in", "fb")
    lines = text.splitlines()
    assert "XM1 out in_tian vss vss sg13_lv_nmos w=2u" in lines[2]
    assert lines[3].startswith("XM2 out in_tian vdd vdd")
    assert lines[5].startswith("XM3 in bias vss vss")            # drain on the net stays
    assert lines[6] == "X4 out in_tian vss vss"
    assert lines[9].startswith("XR1 in out vss rppd")
    assert lines[10] == "Vtian_fb in_tian in dc 0 ac {tian_v}"
    assert lines[11] == "Itian_fb 0 in_tian dc 0 ac {tian_i}"
    assert lines[12] == ".ends amp"
    assert "XM1 out in vss vss sg13_lv_nmos w=1u" in text          # other subcircuit untouched
    assert text.count("_tian") == 5


def test_probe_on_mixed_case_names():
    text = loop.insert_probe(NETLIST.replace("out in vss vss", "out IN vss vss"), "AMP", "in", "fb")
    assert "XM1 out in_tian vss vss" in text


@pytest.mark.parametrize("subckt, net", [("nokit_amp", "in"), ("amp", "nowhere"), ("amp", "bias_x"),
                                         ("amp", "vss"), ("amp", "in out")])
def test_probe_needs_subckt_and_gate(subckt, net):
    with pytest.raises(ValueError):
        loop.insert_probe(NETLIST, subckt, net, "fb")


def test_probe_rejects_broken_netlists():
    with pytest.raises(ValueError):
        loop.insert_probe(NETLIST.replace(".ends amp\n", ""), "amp", "in", "fb")
    with pytest.raises(ValueError):
        loop.insert_probe(loop.insert_probe(NETLIST, "amp", "in", "fb"), "amp", "in", "fb")
    with pytest.raises(ValueError):
        loop.insert_probe("", "amp", "in", "fb")
    with pytest.raises(ValueError):
        loop.insert_probe(NETLIST.replace("XM1 out in vss vss", "XM1 out in vss"), "amp", "in", "fb")


# RETURN RATIO

def two_port(y11, y12, y21, y22):
    """Probe readings of the two runs for a loop given by the y-parameters of driver net and gates."""
    total = y11 + y12 + y21 + y22
    run_v = ((y12 * y21 - y11 * y22) / total, (y11 + y21) / total)
    run_i = ((y11 + y12) / total, 1 / total)
    return run_v, run_i


def test_return_ratio_of_unilateral_loop():
    s = 2j * np.pi * np.logspace(3, 9, 61)
    gm, go, cg = 2e-3, 1e-4, 20e-15
    run_v, run_i = two_port(go + s * 1e-13, gm + 0 * s, 0 * s, s * cg)
    T = loop.return_ratio(run_v, run_i)
    assert np.allclose(T, gm / (go + s * 1e-13 + s * cg), rtol=1e-9)
    assert T[0].real == pytest.approx(20.0, rel=1e-3)


def test_return_ratio_sign_follows_the_feedback():
    ones = np.ones(4)
    positive = loop.return_ratio(*two_port(1e-4 * ones, -2e-3 * ones, 0 * ones, 1e-6 * ones))
    assert np.all(positive.real < 0)
    assert positive[0] == pytest.approx(-2e-3 / (1e-4 + 1e-6))


def test_return_ratio_runs_are_not_interchangeable():
    ones = np.ones(4)
    run_v, run_i = two_port(1e-4 * ones, 2e-3 * ones, 0 * ones, 1e-5 * ones)
    assert not np.allclose(loop.return_ratio(run_i, run_v), loop.return_ratio(run_v, run_i))


@pytest.mark.parametrize("damage", ["nan", "length", "single", "shape", "text"])
def test_return_ratio_rejects(damage):
    ones = np.ones(4, dtype=complex)
    run_v, run_i = (ones, 2 * ones), (ones, 3 * ones)
    if damage == "nan":
        run_v = (np.array([1, np.nan, 1, 1]), 2 * ones)
    elif damage == "length":
        run_i = (ones[:3], 3 * ones[:3])
    elif damage == "single":
        run_v = ones
    elif damage == "shape":
        run_v = (ones.reshape(2, 2), 2 * ones.reshape(2, 2))
    elif damage == "text":
        run_i = ("a", "b")
    with pytest.raises(ValueError):
        loop.return_ratio(run_v, run_i)


# PHASE MARGIN

def test_margin_of_integrator_with_phase_ramp():
    freq = np.logspace(4, 9, 501)
    phase = -90 - 60 * freq / 1e6
    T = (1e6 / freq) * np.exp(1j * np.radians(phase))
    assert loop.phase_margin(freq, T) == pytest.approx(30.0, abs=0.1)


def test_positive_feedback_reads_negative_margin():
    freq = np.logspace(3, 9, 601)
    T = -10 / (1 + 1j * freq / 1e6)
    expected = -np.degrees(np.arctan(np.sqrt(99)))
    assert loop.phase_margin(freq, T) == pytest.approx(expected, abs=0.1)
    assert loop.phase_margin(freq, T) < 0


@pytest.mark.parametrize("phases, margins", [((-120, -150), (60, 30)), ((-150, -120), (30, 60))])
def test_lowest_of_several_crossings(phases, margins):
    x = np.linspace(0, 9, 901)
    freq = 10 ** (3 + x / 2)
    gain = np.exp(2 * np.cos(x * np.pi / 4))       # crossings at x = 2 and x = 6
    T = gain * np.exp(1j * np.radians(np.where(x < 4, *phases)))
    found = loop.crossings(freq, T)
    assert [margin for _, margin in found] == pytest.approx(list(margins), abs=1e-9)
    assert [f for f, _ in found] == pytest.approx([1e4, 1e6], rel=1e-3)
    assert loop.phase_margin(freq, T) == pytest.approx(30.0, abs=1e-9)


def test_latched_loop_reads_its_sign():
    freq = np.logspace(0, 9, 91)
    small = 1e-5 / (1 + 1j * freq / 1e4)
    assert loop.phase_margin(freq, -small) == pytest.approx(0.0, abs=0.1)
    assert loop.phase_margin(freq, -small * np.exp(0.2j)) == pytest.approx(np.degrees(0.2), abs=0.1)


def test_loop_without_gain_reads_zero():
    # a loop railed at its operating point, negative feedback but |T| below 1 at every frequency
    freq = np.logspace(0, 9, 91)
    small = 1e-5 / (1 + 1j * freq / 1e4)
    assert loop.phase_margin(freq, small) == 0.0
    # one point of |T| at 1 or above without a crossing is a sweep that cannot be judged
    above = small.copy()
    above[:] = 2.0
    with pytest.raises(ValueError):
        loop.phase_margin(freq, above)


@pytest.mark.parametrize("damage", ["above", "nan", "falling", "length", "zero_freq"])
def test_margin_rejects(damage):
    freq = np.logspace(3, 9, 61)
    T = 1e6 / freq * np.exp(-1.5j)
    if damage == "above":
        T = T * 1e7
    elif damage == "nan":
        T[5] = np.nan
    elif damage == "falling":
        freq = freq[::-1]
    elif damage == "length":
        T = T[:-1]
    elif damage == "zero_freq":
        freq[0] = 0.0
    with pytest.raises(ValueError):
        loop.phase_margin(freq, T)


# NGSPICE CHAIN

def stages(count):
    """Analytic return ratio of the stand-in rings in tests/cases/measure."""
    gains = [2e-3 * 10e3, 1e-3 * 5e3, 0.2e-3 * 10e3][:count]
    taus = [10e3 * 30.02e-12, 5e3 * 320e-15, 10e3 * 40e-15][:count]
    if count == 2:
        taus[1] = 5e3 * 320e-15
    sign = -1 if count % 2 else 1

    def ratio(freq):
        s = 2j * np.pi * freq
        return -sign * np.prod([g / (1 + s * tau) for g, tau in zip(gains, taus)], axis=0)
    return ratio


def run_probe(tmp_path, name, net):
    text = loop.insert_probe((CASES / f"{name}.sp").read_text(), "ring", net, net)
    control = loop.tian_control(net, "xloop", "dec 50 1k 10g")
    deck = text + loop.PARAMS + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    ngspice.run(deck, tmp_path)
    freq, run_v, run_i = loop.read_runs(tmp_path, net)
    return freq, loop.return_ratio(run_v, run_i)


def test_tian_chain_in_ngspice(tmp_path):
    freq, T = run_probe(tmp_path, "loop_odd", "n3")
    analytic = stages(3)(freq)
    assert T[0].real == pytest.approx(200.0, rel=1e-3)
    assert np.allclose(T, analytic, rtol=1e-3, atol=1e-6)
    assert loop.phase_margin(freq, T) == pytest.approx(loop.phase_margin(freq, analytic), abs=1.0)
    assert 35 < loop.phase_margin(freq, T) < 45


def test_flipped_loop_fails_in_ngspice(tmp_path):
    freq, T = run_probe(tmp_path, "loop_even", "n2")
    assert T[0].real == pytest.approx(-100.0, rel=1e-3)
    assert np.allclose(T, stages(2)(freq), rtol=1e-3, atol=1e-6)
    assert loop.phase_margin(freq, T) <= 0


# DECK SIDE

def test_tian_control_lines():
    lines = loop.tian_control("fb", "xdut.xtia", "dec 20 1k 20g", net="vin")
    assert lines.index("alterparam tian_v=1") < lines.index("ac dec 20 1k 20g")
    first, second = [k for k, line in enumerate(lines) if line.startswith("ac ")]
    assert lines[first - 1] == lines[second - 1] == "reset"
    assert "alterparam tian_i=1" in lines[first:second]
    assert lines[first + 1] == "wrdata tian_fb_v.dat i(v.xdut.xtia.vtian_fb) v(xdut.xtia.vin_tian)"
    assert lines[second + 1] == "wrdata tian_fb_i.dat i(v.xdut.xtia.vtian_fb) v(xdut.xtia.vin_tian)"
    assert loop.tian_control("vin", "", "dec 20 1k 20g")[-1] == "wrdata tian_vin_i.dat i(vtian_vin) v(vin_tian)"
    for bad in (("fb", "x", "dec 20 1k"), ("f b", "x", "dec 20 1k 20g"), ("fb", "x", None)):
        with pytest.raises(ValueError):
            loop.tian_control(*bad)


def test_read_runs_rejects_bad_files(tmp_path):
    with pytest.raises(SimulationError):
        loop.read_runs(tmp_path, "fb")
    header = " frequency i(x) i(x) v(y) v(y)\n"
    good = header + " 1e3 1 0 2 0\n 1e4 1 0 2 0\n"
    (tmp_path / "tian_fb_v.dat").write_text(good)
    (tmp_path / "tian_fb_i.dat").write_text(header + " 1e3 1 0 2 0\n 1e4 1 0 oops 0\n")
    with pytest.raises(SimulationError):
        loop.read_runs(tmp_path, "fb")
    (tmp_path / "tian_fb_i.dat").write_text(" frequency i(x) v(y)\n 1e3 1 2\n 1e4 1 2\n")
    with pytest.raises(SimulationError):
        loop.read_runs(tmp_path, "fb")
    (tmp_path / "tian_fb_i.dat").write_text(header + " 1e3 1 0 2 0\n 2e4 1 0 2 0\n")
    with pytest.raises(SimulationError):
        loop.read_runs(tmp_path, "fb")
    (tmp_path / "tian_fb_i.dat").write_text(good)
    freq, run_v, run_i = loop.read_runs(tmp_path, "fb")
    assert freq.tolist() == [1e3, 1e4] and run_v[1][0] == 2
