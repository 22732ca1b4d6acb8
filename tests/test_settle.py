import numpy as np
import pytest

from juniper_rx.settle import kick, main, settle_time


def decay(tau, amplitude, t):
    return amplitude * np.exp(-t / tau)


def test_exponential_known_answer():
    t = np.linspace(0, 20e-6, 20001)
    v = decay(1e-6, 0.1, t)
    # 0.1 * exp(-t/1us) = 5 mV at t = ln(20) us
    assert settle_time(t, v, 0, 20e-6, 5e-3) == pytest.approx(np.log(20) * 1e-6, rel=1e-3)


def test_negative_excursion_counts():
    t = np.linspace(0, 20e-6, 20001)
    v = -decay(2e-6, 0.1, t)
    assert settle_time(t, v, 0, 20e-6, 5e-3) == pytest.approx(2 * np.log(20) * 1e-6, rel=1e-3)


def test_window_start_is_subtracted():
    t = np.linspace(0, 50e-6, 50001)
    v = np.where(t < 30e-6, 0.0, decay(1e-6, 0.1, t - 30e-6))
    assert settle_time(t, v, 30e-6, 50e-6, 5e-3) == pytest.approx(np.log(20) * 1e-6, rel=1e-3)


def test_late_excursion_wins_over_early_one():
    t = np.linspace(0, 20e-6, 20001)
    early = np.where(t < 1e-6, 0.05, 0.0)
    late = np.where((t > 8e-6) & (t < 9e-6), -0.05, 0.0)
    assert settle_time(t, early + late, 0, 20e-6, 5e-3) == pytest.approx(9e-6, abs=2e-9)
    assert settle_time(t, late + early, 0, 20e-6, 5e-3) == pytest.approx(9e-6, abs=2e-9)


def test_never_settled_reads_the_whole_window():
    t = np.linspace(0, 20e-6, 2001)
    assert settle_time(t, np.full_like(t, 0.02), 0, 20e-6, 5e-3) == pytest.approx(20e-6)


@pytest.mark.parametrize("t, v", [
    (np.array([0.0]), np.array([0.0])),
    (np.linspace(0, 1, 5), np.array([0, 1, np.nan, 0, 0.0])),
    (np.linspace(0, 1, 5), np.zeros(4)),
])
def test_garbled_input_fails(t, v):
    with pytest.raises(ValueError):
        settle_time(t, v, 0, 1, 5e-3)


def test_window_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        settle_time(t, np.zeros_like(t), 0, 2e-6, 5e-3)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--window", "0", "1e-6"]) != 0


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "startup.dat").write_text("time v(out_p) v(out_n)\n0 0 x\n1 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--window", "0", "1"]) != 0


# KICK

def test_kick_known_answer_and_sign():
    t = np.linspace(0, 20e-6, 20001)
    v = 0.01 + np.where(t < 5e-6, 0.0, -decay(2e-6, 0.05, t - 5e-6))
    # the output sits at 10 mV and re-enabling pulls it 50 mV down
    assert kick(t, v, 5e-6, 20e-6) == pytest.approx(-0.05, rel=1e-3)
    assert kick(t, -v, 5e-6, 20e-6) == pytest.approx(0.05, rel=1e-3)


def test_kick_picks_the_larger_excursion_in_either_order():
    t = np.linspace(0, 20e-6, 20001)
    small = np.where((t > 6e-6) & (t < 7e-6), 0.03, 0.0)
    large = np.where((t > 10e-6) & (t < 11e-6), -0.05, 0.0)
    assert kick(t, small + large, 5e-6, 20e-6) == pytest.approx(-0.05)
    early_large = np.where((t > 6e-6) & (t < 7e-6), -0.05, 0.0)
    late_small = np.where((t > 10e-6) & (t < 11e-6), 0.03, 0.0)
    assert kick(t, early_large + late_small, 5e-6, 20e-6) == pytest.approx(-0.05)
    assert kick(t, -(small + large), 5e-6, 20e-6) == pytest.approx(0.05)


def test_kick_ignores_what_came_before():
    t = np.linspace(0, 20e-6, 20001)
    v = np.where(t < 4e-6, -0.3, 0.0) + np.where(t > 12e-6, 0.002, 0.0)
    assert kick(t, v, 5e-6, 20e-6) == pytest.approx(0.002)


@pytest.mark.parametrize("at, end", [(-1e-6, 10e-6), (5e-6, 30e-6), (10e-6, 5e-6)])
def test_kick_window_outside_record_fails(at, end):
    t = np.linspace(0, 20e-6, 201)
    with pytest.raises(ValueError):
        kick(t, np.zeros_like(t), at, end)


def test_kick_of_garbled_waveform_fails():
    t = np.linspace(0, 20e-6, 201)
    v = np.zeros_like(t)
    v[100] = np.nan
    with pytest.raises(ValueError):
        kick(t, v, 5e-6, 20e-6)


def test_main_prints_settle_and_kick(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 40e-6, 4001)
    diff = np.where(t < 20e-6, 0.0, -decay(1e-6, 0.1, t - 20e-6))
    rows = "\n".join(f"{time:.9g} {0.3 + d / 2:.9g} {0.3 - d / 2:.9g}" for time, d in zip(t, diff))
    (tmp_path / "startup.dat").write_text("time v(out_p) v(out_n)\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--window", "0", "15e-6", "--window", "20e-6", "40e-6", "--kick", "20e-6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "settle_us = 0"
    assert float(lines[1].split("=")[1]) == pytest.approx(np.log(20), rel=2e-2)
    assert float(lines[2].split("=")[1]) == pytest.approx(-100, rel=1e-3)


def test_kick_outside_record_fails_in_main(tmp_path, monkeypatch):
    rows = "\n".join(f"{time:.9g} 0.3 0.3" for time in np.linspace(0, 10e-6, 101))
    (tmp_path / "startup.dat").write_text("time v(out_p) v(out_n)\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--window", "0", "5e-6", "--kick", "20e-6"]) != 0


def test_main_reads_the_named_record(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 40e-6, 4001)
    diff = np.where(t < 20e-6, 0.0, -decay(1e-6, 0.1, t - 20e-6))
    rows = "\n".join(f"{time:.9g} {0.3 + d / 2:.9g} {0.3 - d / 2:.9g}" for time, d in zip(t, diff))
    (tmp_path / "pd.dat").write_text("time v(out_p) v(out_n)\n" + rows + "\n")
    (tmp_path / "startup.dat").write_text("time v(out_p) v(out_n)\n0 0.3 0.3\n40e-6 0.3 0.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--record", "pd.dat", "--window", "20e-6", "40e-6"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(np.log(20), rel=2e-2)
    assert main(["--record", "missing.dat", "--window", "20e-6", "40e-6"]) != 0
