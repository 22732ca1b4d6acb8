import numpy as np
import pytest

from juniper_rx.noise import input_referred, integrate


def test_flat_density_integrates_in_power():
    freq = np.linspace(1.0, 1e10, 1001)
    rms = integrate(freq, np.full(freq.size, 1e-7), fmax=5e9)
    assert rms == pytest.approx(1e-7 * np.sqrt(5e9 - 1.0), rel=1e-9)


def test_partial_last_interval_is_interpolated():
    # power rising linearly with frequency integrates exactly to a f^2 / 2
    freq = np.array([0.0, 3e9, 9e9])
    density = np.sqrt(1e-20 * freq)
    rms = integrate(freq, density, fmax=5e9)
    assert rms == pytest.approx(np.sqrt(1e-20 * 5e9 ** 2 / 2), rel=1e-12)


def test_upper_limit_is_used():
    freq = np.linspace(1.0, 1e10, 1001)
    density = np.full(freq.size, 1e-7)
    assert integrate(freq, density, fmax=2.5e9) == pytest.approx(1e-7 * np.sqrt(2.5e9 - 1.0), rel=1e-9)


@pytest.mark.parametrize("freq, density", [
    ([1.0, 1e9], [1e-9, 1e-9]),                      # ends below fmax
    ([1.0, 1e10, 5e9], [1e-9, 1e-9, 1e-9]),          # not rising
    ([1.0, 1.0, 1e10], [1e-9, 1e-9, 1e-9]),          # repeated frequency
    ([1.0, 1e10], [1e-9, np.nan]),
    ([1.0, 1e10], [1e-9, -1e-9]),
    ([1.0, 1e10], [1e-9]),
    ([], []),
    ("garbage", "garbage"),
    ([[1.0, 1e10]], [[1e-9, 1e-9]]),
])
def test_bad_spectrum_fails(freq, density):
    with pytest.raises(ValueError):
        integrate(freq, density)


def test_input_referred():
    assert input_referred(0.6e-3, 1000.0) == pytest.approx(0.6e-6, rel=1e-12)


@pytest.mark.parametrize("out_rms, zt", [(1e-3, 0.0), (1e-3, -1000.0), (np.nan, 1000.0), (None, 1000.0),
                                         (1e-3, "abc"), (-1e-3, 1000.0)])
def test_input_referred_rejects_bad_values(out_rms, zt):
    with pytest.raises(ValueError):
        input_referred(out_rms, zt)
