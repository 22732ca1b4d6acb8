import numpy as np
import pytest

from juniper_rx.response import bandwidth, peaking, value_at


def one_pole(freq, f_pole, gain_db=60.0):
    return gain_db - 10 * np.log10(1 + (freq / f_pole) ** 2)


def test_one_pole_bandwidth():
    freq = np.logspace(6, 10, 801)
    assert bandwidth(freq, one_pole(freq, 1e9)) == pytest.approx(1e9, rel=0.01)


def test_half_and_double_pole_are_told_apart():
    freq = np.logspace(6, 10, 801)
    assert bandwidth(freq, one_pole(freq, 0.5e9)) == pytest.approx(0.5e9, rel=0.01)
    assert bandwidth(freq, one_pole(freq, 2e9)) == pytest.approx(2e9, rel=0.01)


def test_first_dip_counts_before_a_later_peak():
    freq = np.logspace(6, 10, 2001)
    gain = one_pole(freq, 3e9) - 4 * np.exp(-((np.log10(freq) - 8.7) / 0.05) ** 2)
    # the dip reaches -3 dB where 4 exp(-x^2) = 3, on its falling side
    first = 10 ** (8.7 - 0.05 * np.sqrt(np.log(4 / 3)))
    assert bandwidth(freq, gain) == pytest.approx(first, rel=0.02)


def test_gain_relative_to_reference_not_to_peak():
    freq = np.logspace(6, 10, 801)
    peaked = one_pole(freq, 1e9) + 2 * np.exp(-((np.log10(freq) - 8.5) / 0.1) ** 2)
    assert bandwidth(freq, peaked) == pytest.approx(1e9, rel=0.02)


def test_value_at_interpolates():
    freq = np.array([1e7, 1e8])
    assert value_at(freq, np.array([60.0, 50.0]), np.sqrt(1e15)) == pytest.approx(55.0)


def test_never_falling_fails():
    freq = np.logspace(6, 9, 301)
    with pytest.raises(ValueError):
        bandwidth(freq, np.full_like(freq, 60.0))


@pytest.mark.parametrize("freq, gain", [
    (np.array([1e6, 1e6, 1e7]), np.zeros(3)),
    (np.array([1e6, 1e7, 1e8]), np.array([0, np.nan, 0])),
    (np.array([1e6, 1e7]), np.zeros(3)),
    (np.array([1e6]), np.zeros(1)),
])
def test_garbled_sweep_fails(freq, gain):
    with pytest.raises(ValueError):
        bandwidth(freq, gain)


def test_reference_outside_sweep_fails():
    freq = np.logspace(8, 10, 101)
    with pytest.raises(ValueError):
        value_at(freq, one_pole(freq, 1e9), 50e6)


def test_peaking_of_a_known_bump():
    freq = np.logspace(6, 10, 2001)
    bumped = one_pole(freq, 5e9) + 2.0 * np.exp(-((np.log10(freq) - 8.9) / 0.1) ** 2)
    # the one-pole droop at the bump's centre lowers the peak by about 0.07 dB
    assert peaking(freq, bumped) == pytest.approx(2.0 - 10 * np.log10(1 + (10 ** 8.9 / 5e9) ** 2), abs=0.02)


def test_peaking_is_against_the_reference_not_the_first_point():
    freq = np.logspace(6, 10, 801)
    rising = 60.0 + 5 * np.clip(np.log10(freq) - 7, 0, None)
    rising[freq > 1e9] = 60.0 + 10
    # 60 + 5 log10(5) at 50 MHz, 70 above 1 GHz
    assert peaking(freq, rising) == pytest.approx(10 - 5 * np.log10(5), abs=0.02)


def test_flat_rolloff_has_no_peaking():
    freq = np.logspace(6, 10, 801)
    assert peaking(freq, one_pole(freq, 1e9)) == pytest.approx(0.0, abs=1e-3)


def test_peaking_with_a_garbled_sweep_fails():
    with pytest.raises(ValueError):
        peaking(np.array([1e6, 1e7, 1e7]), np.zeros(3))
    with pytest.raises(ValueError):
        peaking(np.logspace(6, 7, 11), np.zeros(11))
