import numpy as np

from juniper_rx.noise import _vector


def _sweep(freq, gain_db):
    freq = _vector(freq, "freq")
    gain_db = _vector(gain_db, "gain")
    if freq.size != gain_db.size:
        raise ValueError("freq and gain differ in length")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rise strictly")
    return freq, gain_db


def value_at(freq, gain_db, f0):
    """Gain at f0, interpolated in log frequency."""
    freq, gain_db = _sweep(freq, gain_db)
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0:.4g} Hz lies outside the sweep")
    return float(np.interp(np.log(f0), np.log(freq), gain_db))


def bandwidth(freq, gain_db, reference=50e6, drop=3.0):
    """First frequency above the reference where the gain falls `drop` dB below its value there."""
    freq, gain_db = _sweep(freq, gain_db)
    level = value_at(freq, gain_db, reference) - drop
    above = freq > reference
    f, g = np.log(freq[above]), gain_db[above]
    below = np.nonzero(g < level)[0]
    if below.size == 0:
        raise ValueError(f"the gain never falls {drop} dB below its value at {reference:.4g} Hz")
    k = below[0]
    if k == 0:
        return float(freq[above][0])
    share = (g[k - 1] - level) / (g[k - 1] - g[k])
    return float(np.exp(f[k - 1] + share * (f[k] - f[k - 1])))


def peaking(freq, gain_db, reference=50e6):
    """Largest gain above the reference frequency, in dB over the gain at the reference."""
    freq, gain_db = _sweep(freq, gain_db)
    level = value_at(freq, gain_db, reference)
    above = freq > reference
    if not np.any(above):
        raise ValueError(f"the sweep ends at the reference {reference:.4g} Hz")
    return float(max(np.max(gain_db[above]) - level, 0.0))
