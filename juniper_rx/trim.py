import numpy as np

from .noise import _vector

CODES = range(8)


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a number") from exc
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _code(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value not in CODES:
        raise ValueError(f"{name} {value!r} is not a code from 0 to 7")
    return int(value)


def _mean(t, v, begin, end):
    inside = (t > begin) & (t < end)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than 3 samples between {begin:.4g} s and {end:.4g} s")
    time = np.concatenate(([begin], t[inside], [end]))
    value = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]))
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (end - begin))


def step(t, v, edges, dwell):
    """Output step between the dwells at 20, 40 and 20 uA, with linear droop cancelled."""
    t = _vector(t, "time")
    v = _vector(v, "output")
    if t.size != v.size:
        raise ValueError("time and output differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    try:
        edges = [_number(edge, "edge") for edge in edges]
    except TypeError as exc:
        raise ValueError("edges must be three times") from exc
    if len(edges) != 3:
        raise ValueError("edges must be three times")
    dwell = _number(dwell, "dwell")
    if dwell <= 0:
        raise ValueError("dwell must be positive")
    if edges[1] < edges[0] + dwell or edges[2] < edges[1] + dwell:
        raise ValueError("the dwells overlap or are out of order")
    if edges[0] < t[0] or edges[2] + dwell > t[-1]:
        raise ValueError("a dwell lies outside the record")

    # settled half of every dwell
    va, vb, vc = (_mean(t, v, edge + dwell / 2, edge + dwell) for edge in edges)
    return dict(step_v=vb - (va + vc) / 2, droop_v_per_s=(vc - va) / (edges[2] - edges[0]),
                levels_v=(va, vb, vc))


def zt_dbohm(step_v, delta_i):
    """Transimpedance in dBohm from an output step and its current step."""
    step_v = _number(step_v, "step")
    delta_i = _number(delta_i, "current step")
    if step_v <= 0:
        raise ValueError(f"output step {step_v} V is not positive")
    if delta_i <= 0:
        raise ValueError(f"current step {delta_i} A is not positive")
    return float(20 * np.log10(step_v / delta_i))


def predicted_db(zt_reset_db, code, reset_code=4, leg_ratio=1 / 7):
    """Transimpedance at a code scaled from the one measured at the reset code."""
    zt_reset_db = _number(zt_reset_db, "reset transimpedance")
    code = _code(code, "code")
    reset_code = _code(reset_code, "reset code")
    leg_ratio = _number(leg_ratio, "leg ratio")
    if leg_ratio <= 0:
        raise ValueError("leg ratio must be positive")

    # conductance over G0, code 7 has the fixed leg only
    reset_conductance = 1 + (7 - reset_code) * leg_ratio
    conductance = 1 + (7 - code) * leg_ratio
    return float(zt_reset_db + 20 * np.log10(reset_conductance / conductance))


def predict_code(zt_reset_db, target_db=60.0, reset_code=4, leg_ratio=1 / 7):
    """Code whose predicted transimpedance is nearest the target."""
    target_db = _number(target_db, "target")
    predicted = {code: predicted_db(zt_reset_db, code, reset_code, leg_ratio) for code in CODES}
    return best_code(predicted, target_db)


def best_code(measured, target_db=60.0):
    """Code with the transimpedance nearest the target, ties to the lower code."""
    if not isinstance(measured, dict) or not measured:
        raise ValueError("no measured codes")
    target_db = _number(target_db, "target")
    distance = {_code(code, "code"): abs(_number(zt, f"transimpedance at code {code}") - target_db)
                for code, zt in measured.items()}
    return min(sorted(distance), key=lambda code: distance[code])
