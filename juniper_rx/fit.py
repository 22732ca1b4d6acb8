import argparse
import sys

import numpy as np
from scipy.optimize import least_squares

from juniper_rx import response
from juniper_rx.noise import _vector, finite

MIN_POINTS = 5
TOLERANCE = 0.05
SPAN = 1e4                  # fitted frequencies stay within this factor of the band


# INPUTS
def _frequencies(f):
    if np.iscomplexobj(f):
        raise ValueError("frequencies are complex: give f first and h second")
    f = _vector(f, "f")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rise strictly")
    return f


def _complex(h):
    # a real array is most likely a magnitude passed by mistake
    if not np.iscomplexobj(h):
        raise ValueError("h must be complex: convert magnitude and phase with complex_response")
    h = np.asarray(h, dtype=complex)
    if h.ndim != 1 or h.size < 2:
        raise ValueError("h must be a 1-D array of at least 2 values")
    if not np.all(np.isfinite(h)):
        raise ValueError("h holds NaN or infinity")
    if not np.any(h):
        raise ValueError("h is zero everywhere")
    return h


def _band(f, h, fmin, fmax):
    f = _frequencies(f)
    h = _complex(h)
    if f.size != h.size:
        raise ValueError("f and h differ in length")
    low = f[0] if fmin is None else finite(fmin, "fmin")
    high = f[-1] if fmax is None else finite(fmax, "fmax")
    if not low < high:
        raise ValueError(f"fmin {low:.4g} Hz is not below fmax {high:.4g} Hz")
    inside = (f >= low) & (f <= high)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise ValueError(f"fewer than {MIN_POINTS} points between {low:.4g} Hz and {high:.4g} Hz")
    f, h = f[inside], h[inside]
    if np.any(h == 0):
        raise ValueError(f"h is zero at {f[np.flatnonzero(h == 0)[0]]:.4g} Hz")
    return f, h


def complex_response(mag_db, phase_deg):
    """Complex response from magnitude in dB and phase in degrees."""
    mag_db = _vector(mag_db, "magnitude")
    phase_deg = _vector(phase_deg, "phase")
    if mag_db.size != phase_deg.size:
        raise ValueError("magnitude and phase differ in length")
    return 10 ** (mag_db / 20) * np.exp(1j * np.radians(phase_deg))


# MODEL RESPONSES
def lowpass1_response(f, gain, fp_hz):
    """gain / (1 + s/wp)"""
    return gain / (1 + 1j * np.asarray(f) / fp_hz)


def lowpass2_response(f, gain, f0_hz, q):
    """gain / (1 + s/(q w0) + s^2/w0^2)"""
    x = 1j * np.asarray(f) / f0_hz
    return gain / (1 + x / q + x ** 2)


def ctle_response(f, gain, fz_hz, fp1_hz, fp2_hz):
    """gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))"""
    s = 1j * np.asarray(f)
    return gain * (1 + s / fz_hz) / ((1 + s / fp1_hz) * (1 + s / fp2_hz))


def ctle_pair_response(f, gain, fz_hz, fp_hz, f2_hz, q2):
    """gain (1 + s/wz) / ((1 + s/wp)(1 + s/(q2 w2) + s^2/w2^2)): the boost's zero and pole, then a pole pair."""
    f = np.asarray(f)
    x = 1j * f / f2_hz
    return gain * (1 + 1j * f / fz_hz) / ((1 + 1j * f / fp_hz) * (1 + x / q2 + x ** 2))


def integrator_response(f, a0, fu_hz):
    """a0 / (1 + s |a0|/wu), which is wu/s above fu/|a0|; the sign of a0 is that of the whole response."""
    # |a0| in the pole keeps it in the left half-plane for an inverting integrator
    return a0 / (1 + 1j * np.asarray(f) * abs(a0) / fu_hz)


def integrator_lowpass_response(f, a0, fu_hz, fp_hz):
    """The lossy integrator with a further pole at fp."""
    return integrator_response(f, a0, fu_hz) / (1 + 1j * np.asarray(f) / fp_hz)


# STARTING VALUES
def _falls_to(f, y, level):
    """First frequency where y falls to level, interpolated in log frequency, or None."""
    below = np.flatnonzero(y <= level)
    if below.size == 0:
        return None
    k = below[0]
    if k == 0:
        return float(f[0])
    share = (y[k - 1] - level) / (y[k - 1] - y[k])
    return float(np.exp(np.log(f[k - 1]) + share * np.log(f[k] / f[k - 1])))


def _features(f, h):
    """Signed low-frequency value, gain in dB and unwrapped phase in degrees relative to it."""
    gain = abs(h[0]) * (-1.0 if h[0].real < 0 else 1.0)
    relative = h / gain
    return gain, 20 * np.log10(np.abs(relative)), np.degrees(np.unwrap(np.angle(relative)))


def _first(*values):
    return next((value for value in values if value is not None), None)


def _levy(f, h, zeros, poles):
    """Gain, zeros and poles (Hz) of the linearised fit N(s) - h D(s) = 0, weighted by 1/|h|."""
    scale = np.sqrt(f[0] * f[-1])
    x = 1j * f / scale
    columns = [x ** k for k in range(zeros + 1)] + [-h * x ** k for k in range(1, poles + 1)]
    matrix = np.column_stack(columns) / np.abs(h)[:, None]
    target = h / np.abs(h)
    coeffs = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                             np.concatenate([target.real, target.imag]), rcond=None)[0]
    if not np.all(np.isfinite(coeffs)):
        return 0.0, [], [], np.zeros(poles + 1)
    numerator, denominator = coeffs[:zeros + 1], np.concatenate(([1.0], coeffs[zeros + 1:]))

    # a root r of a polynomial in x is a corner at |r| times the scale
    def corners(poly):
        roots = np.roots(poly[::-1]) if np.any(poly[1:]) else np.array([])
        return sorted(float(abs(r) * scale) for r in roots if r != 0)
    return float(numerator[0]), corners(numerator), corners(denominator), denominator


def _lowpass1_starts(f, h):
    gain, db, phase = _features(f, h)
    starts = [(gain, _first(_falls_to(f, phase, -45), _falls_to(f, db, -3), f[-1]))]
    levy_gain, _, poles, _ = _levy(f, h, 0, 1)
    if poles:
        starts.append((levy_gain, poles[0]))
    return starts


def _lowpass2_starts(f, h):
    gain, db, phase = _features(f, h)
    f0 = _first(_falls_to(f, phase, -90), _falls_to(f, db, -3), f[-1])
    q = np.clip(10 ** (np.interp(np.log(f0), np.log(f), db) / 20), 0.1, 10)
    starts = [(gain, f0, q)]
    levy_gain, _, _, denominator = _levy(f, h, 0, 2)
    a1, a2 = abs(denominator[1]), abs(denominator[2])
    if a1 > 0 and a2 > 0:
        f0 = np.sqrt(f[0] * f[-1]) / np.sqrt(a2)
        starts.append((levy_gain, f0, np.clip(np.sqrt(a2) / a1, 0.1, 10)))
    return starts


def _ctle_starts(f, h):
    gain, db, phase = _features(f, h)
    peak = f[np.argmax(db)] if np.max(db) > 0.5 else _first(_falls_to(f, db, -3), f[-1])
    starts = [(gain, peak / 2, peak, 2 * peak)]
    levy_gain, zeros, poles, _ = _levy(f, h, 1, 2)
    if len(zeros) == 1 and len(poles) == 2:
        starts.append((levy_gain, zeros[0], poles[0], poles[1]))
    return starts


def _ctle_pair_starts(f, h):
    gain, db, phase = _features(f, h)
    peak = f[np.argmax(db)] if np.max(db) > 0.5 else _first(_falls_to(f, db, -3), f[-1])
    return [(gain, zero * peak, pole * peak, pair * peak, q)
            for zero in (0.3, 0.6) for pole in (0.4, 0.8) for pair in (1.5, 2.5) for q in (0.7, 1.2)
            if pole > zero]


def _integrator_starts(f, h):
    gain, db, phase = _features(f, h)
    corner = _first(_falls_to(f, phase, -45), _falls_to(f, db, -3))
    starts = [(gain, abs(h[-1]) * f[-1])]
    if corner is not None:
        starts.append((gain, abs(gain) * corner))
    levy_gain, _, poles, _ = _levy(f, h, 0, 1)
    if poles:
        starts.append((levy_gain, abs(levy_gain) * poles[0]))
    return starts


def _integrator_lowpass_starts(f, h):
    gain, db, phase = _features(f, h)
    pole = _first(_falls_to(f, phase, -135), f[-1])
    starts = [(a0, fu, pole) for a0, fu in _integrator_starts(f, h)]
    levy_gain, _, poles, _ = _levy(f, h, 0, 2)
    if len(poles) == 2:
        starts.append((levy_gain, abs(levy_gain) * poles[0], poles[1]))
    return starts


# FITS
class _Model:
    def __init__(self, keys, evaluate, starts, log_keys):
        self.keys = keys
        self.evaluate = evaluate
        self.starts = starts
        self.log_keys = log_keys


MODELS = {
    "lowpass1": _Model(("gain", "fp_hz"), lowpass1_response, _lowpass1_starts, ("fp_hz",)),
    "lowpass2": _Model(("gain", "f0_hz", "q"), lowpass2_response, _lowpass2_starts, ("f0_hz", "q")),
    "ctle": _Model(("gain", "fz_hz", "fp1_hz", "fp2_hz"), ctle_response, _ctle_starts,
                   ("fz_hz", "fp1_hz", "fp2_hz")),
    "ctle_pair": _Model(("gain", "fz_hz", "fp_hz", "f2_hz", "q2"), ctle_pair_response, _ctle_pair_starts,
                        ("fz_hz", "fp_hz", "f2_hz", "q2")),
    "integrator": _Model(("a0", "fu_hz"), integrator_response, _integrator_starts, ("fu_hz",)),
    "integrator_lowpass": _Model(("a0", "fu_hz", "fp_hz"), integrator_lowpass_response,
                                 _integrator_lowpass_starts, ("fu_hz", "fp_hz")),
}


def evaluate(model, f, parameters):
    """Response of a named model at f from a fit's result (its error is ignored)."""
    if model not in MODELS:
        raise ValueError(f"no model {model!r}; the models are {', '.join(MODELS)}")
    try:
        values = [finite(parameters[key], key) for key in MODELS[model].keys]
    except KeyError as exc:
        raise ValueError(f"the {model} parameters lack {exc}") from exc
    return MODELS[model].evaluate(_frequencies(f), *values)


def _fit(name, f, h, fmin, fmax, tolerance):
    model = MODELS[name]
    f, h = _band(f, h, fmin, fmax)
    tolerance = finite(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError(f"tolerance {tolerance} must be positive")

    # gain scaled by the first point, frequencies and q in log; the band bounds the corners
    scale = abs(h[0])
    weight = 1 / np.abs(h)
    lower = np.array([-np.inf] + [np.log(1e-3 if key in ("q", "q2") else f[0] / SPAN) for key in model.log_keys])
    upper = np.array([np.inf] + [np.log(1e3 if key in ("q", "q2") else f[-1] * SPAN) for key in model.log_keys])

    def unpack(x):
        return [x[0] * scale] + list(np.exp(x[1:]))

    def residual(x):
        error = (model.evaluate(f, *unpack(x)) - h) * weight
        return np.concatenate([error.real, error.imag])

    best = None
    with np.errstate(all="ignore"):
        for start in model.starts(f, h):
            if not np.all(np.isfinite(start)) or start[0] == 0 or min(start[1:]) <= 0:
                continue
            x0 = np.clip(np.concatenate(([start[0] / scale], np.log(start[1:]))), lower, upper)
            result = least_squares(residual, x0, bounds=(lower, upper), x_scale="jac",
                                   xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
            if not result.success or not np.isfinite(result.cost):
                continue
            if best is None or result.cost < best.cost:
                best = result
    if best is None:
        raise ValueError(f"the {name} fit did not converge")

    # a corner driven to its bound stands for a term the response lacks
    for key, x, low, high in zip(model.log_keys, best.x[1:], lower[1:], upper[1:]):
        if min(x - low, high - x) < 1e-6:
            raise ValueError(f"the {name} fit drove {key} to its bound {np.exp(x):.4g}")
    values = unpack(best.x)
    if name == "ctle":
        values[2:] = sorted(values[2:])
    error = float(np.max(np.abs(model.evaluate(f, *values) - h) * weight))
    if not error <= tolerance:
        raise ValueError(f"the {name} fit misses the response by {error:.2%}, "
                         f"more than the tolerance of {tolerance:.2%}")
    result = {key: float(value) for key, value in zip(model.keys, values)}
    result["error"] = error
    return result


def lowpass1(f, h, fmin=None, fmax=None, tolerance=TOLERANCE):
    """Fit gain / (1 + s/wp): gain (signed), fp_hz and error."""
    return _fit("lowpass1", f, h, fmin, fmax, tolerance)


def lowpass2(f, h, fmin=None, fmax=None, tolerance=TOLERANCE):
    """Fit gain / (1 + s/(q w0) + s^2/w0^2): gain (signed), f0_hz, q and error."""
    return _fit("lowpass2", f, h, fmin, fmax, tolerance)


def ctle(f, h, fmin=None, fmax=None, tolerance=TOLERANCE):
    """Fit gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)): gain (signed), fz_hz, fp1_hz <= fp2_hz, error."""
    return _fit("ctle", f, h, fmin, fmax, tolerance)


def ctle_pair(f, h, fmin=None, fmax=None, tolerance=TOLERANCE):
    """Fit gain (1 + s/wz) / ((1 + s/wp)(1 + s/(q2 w2) + s^2/w2^2)): gain (signed), fz_hz, fp_hz, f2_hz,
    q2 and error."""
    return _fit("ctle_pair", f, h, fmin, fmax, tolerance)


def integrator(f, h, fmin=None, fmax=None, tolerance=TOLERANCE):
    """Fit a0 / (1 + s |a0|/wu): a0 (signed), fu_hz and error."""
    return _fit("integrator", f, h, fmin, fmax, tolerance)


def integrator_lowpass(f, h, fmin=None, fmax=None, tolerance=TOLERANCE):
    """Fit the lossy integrator with a further pole: a0 (signed), fu_hz, fp_hz and error."""
    return _fit("integrator_lowpass", f, h, fmin, fmax, tolerance)


FITS = {"lowpass1": lowpass1, "lowpass2": lowpass2, "ctle": ctle, "ctle_pair": ctle_pair, "integrator": integrator,
        "integrator_lowpass": integrator_lowpass}


def bandwidth_hz(f, h, reference_hz):
    """Frequency above reference_hz where |h| falls 3 dB below its value there."""
    f = _frequencies(f)
    h = _complex(h)
    if f.size != h.size:
        raise ValueError("f and h differ in length")
    if np.any(h == 0):
        raise ValueError("h is zero at some frequency")
    reference_hz = finite(reference_hz, "reference")
    return response.bandwidth(f, 20 * np.log10(np.abs(h)), reference=reference_hz)


# COMMAND LINE
def main(argv=None):
    from juniper_rx.ngspice import SimulationError, read_wrdata
    from juniper_rx.prbs import number

    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.fit",
                                     description="Fit a block model to an AC response from wrdata.")
    parser.add_argument("model", choices=sorted(FITS))
    parser.add_argument("data", help="wrdata file with a frequency column")
    parser.add_argument("--real", required=True, help="column of the response's real part")
    parser.add_argument("--imag", required=True, help="column of the response's imaginary part")
    parser.add_argument("--fmin", type=number)
    parser.add_argument("--fmax", type=number)
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    parser.add_argument("--prefix", default="", help="put before every figure's name")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.data)
        for column in ("frequency", args.real, args.imag):
            if column not in data:
                raise ValueError(f"{args.data} has no column {column}")
        h = data[args.real] + 1j * data[args.imag]
        result = FITS[args.model](data["frequency"], h, args.fmin, args.fmax, args.tolerance)
    except (ValueError, SimulationError) as exc:
        print(f"fit: {exc}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{args.prefix}{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
