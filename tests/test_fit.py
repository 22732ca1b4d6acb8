import numpy as np
import pytest

from juniper_rx import fit

F = np.logspace(6, 10.3, 200)
F_LOOP = np.logspace(2, 8, 200)

CASES = [
    ("lowpass2", F, dict(gain=-1400.0, f0_hz=1.6e9, q=0.62)),
    ("ctle", F, dict(gain=1.1, fz_hz=0.6e9, fp1_hz=1.5e9, fp2_hz=6e9)),
    ("ctle_pair", F, dict(gain=0.91, fz_hz=0.3e9, fp_hz=0.37e9, f2_hz=1.7e9, q2=0.86)),
    ("lowpass1", F, dict(gain=0.72, fp_hz=3e9)),
    ("integrator", F_LOOP, dict(a0=300.0, fu_hz=2e6)),
    ("integrator", F_LOOP, dict(a0=-300.0, fu_hz=2e6)),
    ("integrator_lowpass", F_LOOP, dict(a0=300.0, fu_hz=2e6, fp_hz=20e6)),
]


def noisy(h, seed=7, level=0.01):
    rng = np.random.default_rng(seed)
    return h * (1 + level * rng.standard_normal(h.size))


# KNOWN ANSWERS
@pytest.mark.parametrize("model, f, known", CASES)
def test_fit_recovers_known_parameters(model, f, known):
    result = fit.FITS[model](f, fit.evaluate(model, f, known))
    assert set(result) == set(known) | {"error"}
    for key, value in known.items():
        assert result[key] == pytest.approx(value, rel=0.01)
    assert result["error"] < 1e-6


@pytest.mark.parametrize("model, f, known", CASES)
def test_fit_with_one_percent_noise(model, f, known):
    result = fit.FITS[model](f, noisy(fit.evaluate(model, f, known)))
    for key, value in known.items():
        assert result[key] == pytest.approx(value, rel=0.03)
    assert 0.01 < result["error"] < 0.05


def test_fit_from_magnitude_and_phase():
    h = fit.lowpass2_response(F, -1400.0, 1.6e9, 0.62)
    h = fit.complex_response(20 * np.log10(np.abs(h)), np.degrees(np.angle(h)))
    result = fit.lowpass2(F, h)
    assert result["gain"] == pytest.approx(-1400.0, rel=1e-6)
    assert result["f0_hz"] == pytest.approx(1.6e9, rel=1e-6)


@pytest.mark.parametrize("start", [(1.0, 0.5e9, 1e9, 8e9), (1.0, 0.5e9, 8e9, 1e9)])
def test_ctle_poles_come_out_in_order(monkeypatch, start):
    monkeypatch.setattr(fit.MODELS["ctle"], "starts", lambda f, h: [start])
    result = fit.ctle(F, fit.ctle_response(F, 1.1, 0.6e9, 6e9, 1.5e9))
    assert result["fp1_hz"] == pytest.approx(1.5e9, rel=0.01)
    assert result["fp2_hz"] == pytest.approx(6e9, rel=0.01)


def test_band_leaves_out_both_ends():
    h = fit.lowpass2_response(F, -1400.0, 1.6e9, 0.62)
    h[F < 20e6] *= 2
    h[F > 3e9] *= 0.5
    with pytest.raises(ValueError, match="misses"):
        fit.lowpass2(F, h)
    result = fit.lowpass2(F, h, 20e6, 3e9)
    assert result["gain"] == pytest.approx(-1400.0, rel=1e-6)
    assert result["f0_hz"] == pytest.approx(1.6e9, rel=1e-6)


def test_three_poles_do_not_pass_for_one():
    h = 0.72 / (1 + 1j * F / 3e9) ** 3
    with pytest.raises(ValueError, match="misses"):
        fit.lowpass1(F, h)


def test_one_pole_does_not_pass_for_two():
    with pytest.raises(ValueError, match="bound"):
        fit.lowpass2(F, fit.lowpass1_response(F, 0.72, 3e9))


def test_flat_response_is_no_integrator():
    with pytest.raises(ValueError, match="bound"):
        fit.integrator(F_LOOP, np.full(F_LOOP.size, 300.0 + 0j))


def test_tolerance_is_applied():
    h = noisy(fit.lowpass1_response(F, 0.72, 3e9))
    assert fit.lowpass1(F, h)["error"] > 0.01
    with pytest.raises(ValueError, match="tolerance"):
        fit.lowpass1(F, h, tolerance=0.01)


def test_no_convergence_fails(monkeypatch):
    class Stopped:
        success = False
        cost = 0.0
        x = None
    monkeypatch.setattr(fit, "least_squares", lambda *args, **kwargs: Stopped())
    with pytest.raises(ValueError, match="converge"):
        fit.lowpass1(F, fit.lowpass1_response(F, 0.72, 3e9))


# MODEL RESPONSES
def test_responses_at_their_corners():
    assert fit.lowpass1_response(np.array([3e9]), 2.0, 3e9)[0] == pytest.approx(1 - 1j)
    assert fit.lowpass2_response(np.array([1.6e9]), -1400.0, 1.6e9, 0.62)[0] == pytest.approx(868j)
    assert fit.ctle_response(np.array([1e3]), 1.1, 0.6e9, 1.5e9, 6e9)[0] == pytest.approx(1.1, rel=1e-5)
    # an inverting integrator is -wu/s well above its pole
    assert fit.integrator_response(np.array([1e6]), 1e4, 2e6)[0] == pytest.approx(-2j, rel=1e-3)
    assert fit.integrator_response(np.array([1e6]), -1e4, 2e6)[0] == pytest.approx(2j, rel=1e-3)


def test_evaluate_ignores_the_error_and_needs_every_key():
    known = dict(gain=0.72, fp_hz=3e9, error=0.01)
    assert np.allclose(fit.evaluate("lowpass1", F, known), fit.lowpass1_response(F, 0.72, 3e9))
    with pytest.raises(ValueError):
        fit.evaluate("lowpass1", F, dict(gain=0.72))
    with pytest.raises(ValueError):
        fit.evaluate("nomodel", F, known)


# BANDWIDTH
def test_bandwidth_of_known_responses():
    h = fit.lowpass1_response(F, 0.72, 3e9)
    assert fit.bandwidth_hz(F, h, 10e6) == pytest.approx(3e9, rel=0.01)
    # a Butterworth pair falls 3 dB at f0
    h = fit.lowpass2_response(F, -1400.0, 1.6e9, 1 / np.sqrt(2))
    assert fit.bandwidth_hz(F, h, 10e6) == pytest.approx(1.6e9, rel=0.01)


def test_bandwidth_is_against_the_reference():
    # q = 2: |h|^2 falls to half its value at 10 MHz at (f/f0)^2 = 2.2038, at f0 at 1.3904
    h = fit.lowpass2_response(F, 1.0, 1e9, 2.0)
    assert fit.bandwidth_hz(F, h, 10e6) == pytest.approx(1e9 * np.sqrt(2.2038), rel=0.005)
    assert fit.bandwidth_hz(F, h, 1e9) == pytest.approx(1e9 * np.sqrt(1.3904), rel=0.005)


# GARBLED INPUT
def garbled(change):
    f = F.copy()
    h = fit.lowpass1_response(F, 0.72, 3e9)
    band = (None, None)
    if change == "swapped":
        f, h = h, f
    elif change == "magnitude":
        h = 20 * np.log10(np.abs(h))
    elif change == "length":
        h = h[:-1]
    elif change == "falling":
        f, h = f[::-1], h[::-1]
    elif change == "repeated":
        f[10] = f[9]
    elif change == "negative":
        f = f - 2e6
    elif change == "nan":
        h[50] = np.nan
    elif change == "zero":
        h = np.zeros_like(h)
    elif change == "narrow":
        band = (1e9, 1.05e9)
    elif change == "inverted_band":
        band = (3e9, 1e9)
    elif change == "scalar":
        f, h = 1e9, 1 + 0j
    return f, h, band


CHANGES = ["swapped", "magnitude", "length", "falling", "repeated", "negative", "nan", "zero",
           "narrow", "inverted_band", "scalar"]


@pytest.mark.parametrize("change", CHANGES)
@pytest.mark.parametrize("model", sorted(fit.FITS))
def test_garbled_input_fails(model, change):
    f, h, band = garbled(change)
    with pytest.raises(ValueError):
        fit.FITS[model](f, h, *band)


@pytest.mark.parametrize("change", ["swapped", "magnitude", "length", "falling", "nan", "zero"])
def test_bandwidth_of_garbled_input_fails(change):
    f, h, _ = garbled(change)
    with pytest.raises(ValueError):
        fit.bandwidth_hz(f, h, 10e6)


def test_bandwidth_reference_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        fit.bandwidth_hz(F, fit.lowpass1_response(F, 0.72, 3e9), 1e3)


def test_complex_response_known_and_garbled():
    assert fit.complex_response([20.0, 0.0], [-90.0, 180.0]) == pytest.approx([-10j, -1])
    with pytest.raises(ValueError):
        fit.complex_response([20.0, 0.0], [-90.0])
    with pytest.raises(ValueError):
        fit.complex_response([20.0, np.nan], [0.0, 0.0])


# COMMAND LINE
def write_dat(path, names, columns):
    rows = np.column_stack(columns)
    text = " ".join(f"{name:<15}" for name in names) + "\n"
    text += "\n".join(" ".join(f"{x: .10e}" for x in row) for row in rows) + "\n"
    path.write_text(text)


def test_command_line_prints_figures(tmp_path, capsys):
    h = fit.lowpass2_response(F, -1400.0, 1.6e9, 0.62)
    write_dat(tmp_path / "ac.dat", ["frequency", "tia_re", "tia_im"], [F, h.real, h.imag])
    code = fit.main(["lowpass2", str(tmp_path / "ac.dat"), "--real", "tia_re", "--imag", "tia_im",
                     "--fmin", "20e6", "--fmax", "3e9", "--prefix", "tia_"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert list(values) == ["tia_gain", "tia_f0_hz", "tia_q", "tia_error"]
    assert values["tia_gain"] == pytest.approx(-1400.0, rel=1e-4)
    assert values["tia_f0_hz"] == pytest.approx(1.6e9, rel=1e-4)
    assert values["tia_q"] == pytest.approx(0.62, rel=1e-4)


@pytest.mark.parametrize("damage", ["missing", "column", "garbled"])
def test_command_line_fails_on_bad_input(tmp_path, capsys, damage):
    h = fit.lowpass1_response(F, 0.72, 3e9)
    path = tmp_path / "ac.dat"
    if damage != "missing":
        write_dat(path, ["frequency", "h_re", "h_im"], [F, h.real, h.imag])
    if damage == "column":
        write_dat(path, ["frequency", "h_re", "other"], [F, h.real, h.imag])
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e+0", "x+0", 3))
    code = fit.main(["lowpass1", str(path), "--real", "h_re", "--imag", "h_im"])
    assert code == 1
    assert capsys.readouterr().err.startswith("fit: ")


def test_ctle_pair_needs_its_pole_pair():
    # three real poles and a zero, no resonance: the pair's q must stay under 0.5 or the fit fails
    h = fit.ctle_response(F, 1.1, 0.6e9, 1.5e9, 6e9)
    try:
        result = fit.ctle_pair(F, h, tolerance=0.01)
    except ValueError:
        return
    assert result["q2"] < 0.5


def test_ctle_pair_misses_a_resonant_lowpass_with_a_further_pole():
    h = fit.lowpass2_response(F, 1.0, 1.7e9, 0.9) / (1 + 1j * F / 2e9) / (1 + 1j * F / 3e9)
    with pytest.raises(ValueError):
        fit.ctle_pair(F, h, tolerance=0.01)
