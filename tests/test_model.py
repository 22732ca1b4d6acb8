import subprocess

import numpy as np
import pytest

from juniper_rx import fit, model, ngspice

F = np.logspace(3, 10, 141)

KNOWN = dict(
    ctle=dict(gain=0.91, fz_hz=0.3e9, fp_hz=0.37e9, f2_hz=1.7e9, q2=0.86),
    follower=dict(gain=0.81, f0_hz=4.3e9, q=0.42),
    amp=dict(a0=1200.0, fu_hz=330e3),
    lpf=dict(gain=1.0, fp_hz=1.1e6),
)


def tia_known(code):
    return dict(gain=-(1000.0 + 140.0 * code), f0_hz=1.5e9 - 30e6 * code, q=0.8 - 0.04 * code)


def synthetic_blocks():
    """Probe voltages of a receiver whose blocks are the known responses, for 1 A of photocurrent."""
    blocks = {}
    for code in model.CODES:
        tia = fit.evaluate("lowpass2", F, tia_known(code))
        ctle = tia * fit.evaluate("ctle_pair", F, KNOWN["ctle"])
        out_n = ctle * fit.evaluate("lowpass2", F, KNOWN["follower"])
        out_p = np.full(F.size, 1e-3 + 0j)
        amp = (out_p - out_n) * fit.evaluate("integrator", F, KNOWN["amp"])
        gate = amp * fit.evaluate("lowpass1", F, KNOWN["lpf"])
        blocks[code] = (F, dict(tia=tia, ctle=ctle, out_n=out_n, out_p=out_p, amp=amp, gate=gate))
    return blocks


OPERATING = {"in_low": 0.571, "in_high": 0.575, "out_p_low": 0.2719, "out_p_high": 0.2720,
             "out_n_low": 0.2717, "out_n_high": 0.2718, "gate_low": 0.448, "gate_high": 0.648}


def supply(p=0.43, n=0.41):
    f = np.logspace(7, 9, 41)
    return f, {"out_p": np.full(f.size, p + 0.01j), "out_n": np.full(f.size, n + 0.01j)}


# FIT OF THE BLOCKS
def test_fit_recovers_every_block():
    params, errors = model.fit_parameters(synthetic_blocks(), OPERATING, supply(), 1.2)
    for code in model.CODES:
        known = tia_known(code)
        assert params[f"rt{code}"] == pytest.approx(-known["gain"], rel=1e-3)
        assert params[f"f0_{code}"] == pytest.approx(known["f0_hz"], rel=1e-3)
        assert params[f"q_{code}"] == pytest.approx(known["q"], rel=1e-3)
    assert params["ctle_gain"] == pytest.approx(0.91, rel=1e-3)
    assert params["ctle_f2"] == pytest.approx(1.7e9, rel=1e-3)
    assert params["buf_gain"] == pytest.approx(0.81, rel=1e-3)
    assert params["buf_f0"] == pytest.approx(4.3e9, rel=1e-3)
    assert params["int_a0"] == pytest.approx(1200, rel=1e-2)
    assert params["int_fu"] == pytest.approx(330e3, rel=1e-2)
    assert params["lpf_fp"] == pytest.approx(1.1e6, rel=1e-2)
    # 80 uA over a 0.2 V rise of the sink gate
    assert params["gm_sink"] == pytest.approx(0.4e-3, rel=1e-6)
    assert params["psr_p"] == pytest.approx(0.43, rel=1e-3)
    assert params["psr_n"] == pytest.approx(0.41, rel=1e-3)
    assert params["vout_p0"] == 0.2719 and params["vout_n0"] == 0.2717
    assert max(errors.values()) < 1e-3


def test_fit_refuses_a_tia_that_does_not_invert():
    blocks = synthetic_blocks()
    f, h = blocks[3]
    blocks[3] = (f, dict(h, tia=-h["tia"], ctle=-h["ctle"], out_n=-h["out_n"]))
    with pytest.raises(ValueError, match="code 3 does not invert"):
        model.fit_parameters(blocks, OPERATING, supply(), 1.2)


def test_fit_refuses_a_sink_gate_that_falls_with_light():
    operating = dict(OPERATING, gate_high=0.3)
    with pytest.raises(ValueError, match="sink gate"):
        model.fit_parameters(synthetic_blocks(), operating, supply(), 1.2)


def test_supply_gain_keeps_its_sign():
    f, h = supply(p=-0.2)
    assert model.signed_at(f, h["out_p"], 100e6) == pytest.approx(-0.2, rel=1e-2)
    assert model.signed_at(f, h["out_n"], 100e6) == pytest.approx(0.41, rel=1e-2)


# READERS
def test_operating_points_are_read_from_the_log():
    log = "\n".join(f"op_{key} = {value}" for key, value in OPERATING.items()) + "\nother = 3\n"
    assert model.read_operating(log) == OPERATING


def test_a_missing_operating_point_fails():
    log = "\n".join(f"op_{key} = {value}" for key, value in OPERATING.items() if key != "gate_high")
    with pytest.raises(ngspice.SimulationError, match="gate_high"):
        model.read_operating(log)


def test_a_garbled_block_file_fails(tmp_path):
    (tmp_path / "ac.dat").write_text("frequency tia_re\n1 2\n3 4\n")
    with pytest.raises(ngspice.SimulationError, match="tia_im"):
        model.read_blocks(tmp_path)


def test_a_missing_block_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        model.read_blocks(tmp_path)


# COMPARISON
def test_bandwidth_error_in_both_directions():
    assert model.error_pct(1.1e9, 1.0e9) == pytest.approx(10.0)
    assert model.error_pct(0.9e9, 1.0e9) == pytest.approx(-10.0)
    assert model.error_pct(1.0e9, 2.0e9) == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        model.error_pct(1e9, 0.0)


# THE MODEL ITSELF
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "juniper_rx.osdi"
    subprocess.run(["openvaf", str(ngspice.ROOT / "model" / "juniper_rx.va"), "-o", str(path)],
                   check=True, capture_output=True)
    return path


def test_model_follows_its_equations_at_every_code(osdi, tmp_path, monkeypatch):
    params, _ = model.fit_parameters(synthetic_blocks(), OPERATING, supply(), 1.2)
    monkeypatch.setattr(model, "OSDI", osdi)
    ngspice.run(model.model_ac_deck(params, 1.2), tmp_path)
    data = ngspice.read_wrdata(tmp_path / "model_ac.dat")
    f = data["frequency"]
    band = (f > 50e6) & (f < 5e9)
    for code in model.CODES:
        chain = (fit.evaluate("lowpass2", f, tia_known(code)) * fit.evaluate("ctle_pair", f, KNOWN["ctle"])
                 * fit.evaluate("lowpass2", f, KNOWN["follower"]))
        expected = 20 * np.log10(np.abs(chain))
        assert np.max(np.abs(data[f"zt{code}"][band] - expected[band])) < 0.05

    # the offset loop takes out the low frequencies: a high-pass corner, not a flat response
    low = data["zt4"][np.argmin(np.abs(f - 10e3))]
    assert low < data["zt4"][np.argmin(np.abs(f - 50e6))] - 3


def test_missing_compiled_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", tmp_path / "none.osdi")
    with pytest.raises(ngspice.SimulationError, match="make model"):
        model.model_ac_deck({}, 1.2)
