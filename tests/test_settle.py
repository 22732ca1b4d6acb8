import numpy as np
import pytest

from juniper_rx.settle import main, settle_time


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
