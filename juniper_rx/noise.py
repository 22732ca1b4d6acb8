import numpy as np


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric") from exc
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a 1-D array of at least 2 values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a number") from exc
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def integrate(freq, density, fmax=5e9):
    """RMS of a noise density (unit/sqrt(Hz)) integrated in power from freq[0] to fmax."""
    freq = _vector(freq, "freq")
    density = _vector(density, "density")
    if freq.size != density.size:
        raise ValueError("freq and density differ in length")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must rise strictly")
    if np.any(density < 0):
        raise ValueError("density is negative")
    if not np.isfinite(fmax) or fmax <= freq[0]:
        raise ValueError(f"fmax {fmax} is not above the first frequency {freq[0]}")
    if freq[-1] < fmax:
        raise ValueError(f"data end at {freq[-1]:.4g} Hz, below fmax {fmax:.4g} Hz")

    # power spectrum up to fmax
    power = density ** 2
    inside = freq < fmax
    f = np.append(freq[inside], fmax)
    p = np.append(power[inside], np.interp(fmax, freq, power))
    return float(np.sqrt(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(f))))


def input_referred(out_rms, zt_ohm):
    """Input-referred rms current from output rms voltage and transimpedance."""
    try:
        out_rms = float(out_rms)
        zt_ohm = float(zt_ohm)
    except (TypeError, ValueError) as exc:
        raise ValueError("output noise and transimpedance must be numbers") from exc
    if not np.isfinite(out_rms) or out_rms < 0:
        raise ValueError(f"output noise {out_rms} is not a finite non-negative number")
    if not np.isfinite(zt_ohm) or zt_ohm <= 0:
        raise ValueError(f"transimpedance {zt_ohm} must be positive")
    return out_rms / zt_ohm
