import shutil
from pathlib import Path

import numpy as np
import pytest

from juniper_rx.ngspice import SimulationError
from juniper_rx.plots import (CORNERS, PlotError, input_density, integrated_uarms, main, read_model, read_psrr_sample,
                              read_trim, worst)

CASES = Path(__file__).parent / "cases" / "plots"
FREQ = np.logspace(6, 10, 81)


def corners(tmp_path, bench):
    """The typed tt run copied to every locked corner."""
    for source in sorted((CASES / bench).iterdir()):
        for corner in CORNERS:
            shutil.copytree(source, tmp_path / bench / source.name.replace("tt", corner, 1))
    return tmp_path / bench


# INPUT-REFERRED DENSITY

def test_flat_density_over_flat_zt():
    density = input_density(FREQ, np.full(FREQ.size, 1e-8), FREQ, np.full(FREQ.size, 60.0))
    assert density == pytest.approx(np.full(FREQ.size, 1e-11), rel=1e-9)


def test_double_zt_halves_the_density():
    density = input_density(FREQ, np.full(FREQ.size, 1e-8), FREQ, np.full(FREQ.size, 20 * np.log10(2000)))
    assert density == pytest.approx(np.full(FREQ.size, 5e-12), rel=1e-9)


def test_zt_interpolated_in_log_frequency():
    # 60 dB at 10 MHz and 20 dB at 1 GHz: 40 dB, 100 Ohm, half-way in log frequency
    density = input_density([1e7, 1e8], [1e-8, 1e-8], [1e7, 1e9], [60.0, 20.0])
    assert density[1] == pytest.approx(1e-10, rel=1e-9)


@pytest.mark.parametrize("noise_freq, out_density", [
    (FREQ[:-1], np.full(FREQ.size, 1e-8)),          # lengths differ
    (FREQ[::-1], np.full(FREQ.size, 1e-8)),         # falling frequency
    (FREQ, np.full(FREQ.size, -1e-8)),
    (FREQ, np.full(FREQ.size, np.nan)),
    (FREQ * 2, np.full(FREQ.size, 1e-8)),           # beyond the AC sweep
])
def test_bad_density_inputs_fail(noise_freq, out_density):
    with pytest.raises(ValueError):
        input_density(noise_freq, out_density, FREQ, np.full(FREQ.size, 60.0))


def test_integrated_noise_known_answer():
    # 10 nV/sqrt(Hz) from 10 MHz to 5 GHz over 1 kOhm
    freq = np.logspace(7, 9.8, 57)
    out = np.full(freq.size, 1e-8)
    assert integrated_uarms(freq, out, FREQ, np.full(FREQ.size, 60.0)) == pytest.approx(
        1e-8 * np.sqrt(5e9 - 1e7) / 1e3 * 1e6, rel=1e-6)
    assert integrated_uarms(freq, 2 * out, FREQ, np.full(FREQ.size, 60.0)) == pytest.approx(1.41, rel=0.01)


# WORST PICK

def test_worst_is_the_highest_in_both_orders():
    assert worst({1: -30.0, 2: -25.0}) == 2
    assert worst({1: -25.0, 2: -30.0}) == 1


@pytest.mark.parametrize("values", [{}, None, {1: np.nan}, {1: "x"}, [(-30.0)]])
def test_worst_rejects(values):
    with pytest.raises(PlotError):
        worst(values)


# RUN FILES

def test_trim_run_read_and_checked_against_its_log():
    result = read_trim(CASES / "trim" / "tt")
    assert result["code"] == 5
    assert result["zt_dbohm"] == pytest.approx(60.0)
    assert result["zt_reset_dbohm"] == pytest.approx(58.0)
    assert result["bw_ghz"] == pytest.approx(1.0)
    assert result["noise_uarms"] == pytest.approx(0.7070, abs=1e-4)
    assert result["netlist"] == "extracted"
    assert result["density"][0] == pytest.approx(1e-11)


@pytest.mark.parametrize("name, text", [
    ("command.log", "trim_code = 5\nzt_dbohm = 60.0000\nbw_ghz = 1.0000\nnoise_uarms = 1.4140\n"),
    ("command.log", "trim_code = 5\nzt_dbohm = 60.0000\nbw_ghz = 1.0000\n"),
    ("command.log", "trim_code = 9\nzt_dbohm = 60.0000\nbw_ghz = 1.0000\nnoise_uarms = 0.7070\n"),
    ("response_5/ac.dat", " frequency zt\n1e6 60\n1e7 sixty\n"),
    ("response_5/noise.dat", None),
    ("response_4/ac.dat", None),
    ("cells.spice", None),
])
def test_broken_trim_run_fails(tmp_path, name, text):
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "trim" / "tt", folder)
    if text is None:
        (folder / name).unlink()
    else:
        (folder / name).write_text(text)
    with pytest.raises((ValueError, SimulationError)):
        read_trim(folder)


def test_psrr_sample_worst_case():
    first = read_psrr_sample(CASES / "psrr" / "tt_sample_1")
    second = read_psrr_sample(CASES / "psrr" / "tt_sample_2")
    assert (first["case"], first["gain_db"]) == ("code 111 at 20 uA", -32.0)
    assert (second["case"], second["gain_db"]) == ("code 000 at 20 uA", -30.0)


@pytest.mark.parametrize("name, text", [
    ("run.log", "gain_db = -3.500000000e+01\ngain_db = -2.600000000e+01\n"),
    ("run.log", "gain_db = -3.500000000e+01\n"),
    ("run.log", None),
    ("gain_111_20u.dat", "1e3 -70\n1e5 -38 extra\n"),
    ("gain_111_20u.dat", "1e3 -70\n"),
    ("gain_111_20u.dat", "1e5 -70\n1e3 -38\n"),
    ("cells.spice", None),
])
def test_broken_psrr_sample_fails(tmp_path, name, text):
    folder = tmp_path / "tt_sample_1"
    shutil.copytree(CASES / "psrr" / "tt_sample_1", folder)
    if text is None:
        (folder / name).unlink()
    else:
        (folder / name).write_text(text)
    with pytest.raises(ValueError):
        read_psrr_sample(folder)


def test_psrr_sample_without_gain_files_fails(tmp_path):
    with pytest.raises(ValueError):
        read_psrr_sample(tmp_path)


# COMMAND

@pytest.mark.parametrize("kind, bench", [("response", "trim"), ("noise", "trim"), ("psrr", "psrr")])
def test_plot_written(tmp_path, capsys, kind, bench):
    runs = corners(tmp_path, bench)
    out = tmp_path / f"{kind}.png"
    assert main([kind, "--runs", str(runs), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000
    printed = capsys.readouterr().out
    expected = {"response": "fast_hot_bw_ghz = 1.0000", "noise": "slow_cold_noise_uarms = 0.7070",
                "psrr": "tt_worst_sample = 2"}[kind]
    assert expected in printed


def test_missing_corner_fails(tmp_path, capsys):
    shutil.copytree(CASES / "trim" / "tt", tmp_path / "trim" / "tt")
    assert main(["response", "--runs", str(tmp_path / "trim"), "--out", str(tmp_path / "r.png")]) == 1
    assert "slow_cold, fast_hot" in capsys.readouterr().err
    assert not (tmp_path / "r.png").exists()


# MODEL AGAINST THE TRANSISTORS

def one_pole_bandwidth(pole):
    """Where a single pole falls 3 dB below its gain at the 50 MHz reference."""
    return pole * np.sqrt((1 + (50e6 / pole) ** 2) * 10 ** 0.3 - 1)


def model_run(folder, model_pole=1.1e9, logged=None, codes=8):
    """A model bench run whose transistors have one pole at 1 GHz and whose model has it at model_pole."""
    if logged is None:
        logged = 100 * (one_pole_bandwidth(model_pole) / one_pole_bandwidth(1e9) - 1)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* rx_core, extracted by Magic\n")
    errors = [logged if code == 4 else 0.0 for code in range(codes)]
    (folder / "command.log").write_text("".join(f"bw_error_pct = {value}\n" for value in errors))
    f = np.logspace(6, 10, 4001)
    out_n = -1000 / (1 + 1j * f / 1e9)
    (folder / "blocks_4").mkdir()
    rows = ["frequency out_p_re out_p_im out_n_re out_n_im"]
    rows += [f"{x:.10g} 0 0 {y.real:.10g} {y.imag:.10g}" for x, y in zip(f, out_n)]
    (folder / "blocks_4" / "ac.dat").write_text("\n".join(rows) + "\n")
    (folder / "model_ac").mkdir()
    zt = 20 * np.log10(1000 / np.abs(1 + 1j * f / model_pole))
    rows = ["frequency zt4"] + [f"{x:.10g} {y:.10g}" for x, y in zip(f, zt)]
    (folder / "model_ac" / "model_ac.dat").write_text("\n".join(rows) + "\n")
    return folder


def test_model_run_known_answer(tmp_path):
    result = read_model(model_run(tmp_path / "tt"))
    assert result["bw_ghz"] == pytest.approx(1.0, rel=2e-3)
    assert result["bw_model_ghz"] == pytest.approx(1.1, rel=2e-3)
    assert result["bw_error_pct"] == pytest.approx(9.95, abs=0.01)


def test_model_run_below_the_transistors_keeps_its_sign(tmp_path):
    result = read_model(model_run(tmp_path / "tt", model_pole=0.9e9))
    assert result["bw_error_pct"] == pytest.approx(-9.95, abs=0.01)


@pytest.mark.parametrize("pole, logged, codes", [(1.1e9, -10.0, 8), (1.1e9, 20.0, 8), (1.1e9, 10.0, 7)])
def test_model_run_that_disagrees_with_its_log_fails(tmp_path, pole, logged, codes):
    with pytest.raises(PlotError):
        read_model(model_run(tmp_path / "tt", pole, logged, codes))


def test_model_run_without_its_model_response_fails(tmp_path):
    folder = model_run(tmp_path / "tt")
    (folder / "model_ac" / "model_ac.dat").unlink()
    with pytest.raises(SimulationError):
        read_model(folder)


def test_model_plot_written(tmp_path, capsys):
    for corner in CORNERS:
        model_run(tmp_path / "model" / corner)
    out = tmp_path / "model.png"
    assert main(["model", "--runs", str(tmp_path / "model"), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "slow_cold_bw_error_pct = 9.9" in capsys.readouterr().out
