import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from juniper_rx import ngspice, response
from juniper_rx.noise import _vector, finite, input_referred, integrate
from juniper_rx.receiver import OP_CHECK, Setting, receiver

CODES = range(8)

# each binary leg's conductance over the fixed leg's, per unit of code below 7
LEG_RATIO = 0.066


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
        edges = [finite(edge, "edge") for edge in edges]
    except TypeError as exc:
        raise ValueError("edges must be three times") from exc
    if len(edges) != 3:
        raise ValueError("edges must be three times")
    dwell = finite(dwell, "dwell")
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
    step_v = finite(step_v, "step")
    delta_i = finite(delta_i, "current step")
    if step_v <= 0:
        raise ValueError(f"output step {step_v} V is not positive")
    if delta_i <= 0:
        raise ValueError(f"current step {delta_i} A is not positive")
    return float(20 * np.log10(step_v / delta_i))


def predicted_db(zt_reset_db, code, reset_code=4, leg_ratio=LEG_RATIO):
    """Transimpedance at a code scaled from the one measured at the reset code."""
    zt_reset_db = finite(zt_reset_db, "reset transimpedance")
    code = _code(code, "code")
    reset_code = _code(reset_code, "reset code")
    leg_ratio = finite(leg_ratio, "leg ratio")
    if leg_ratio <= 0:
        raise ValueError("leg ratio must be positive")

    # conductance over G0, code 7 has the fixed leg only
    reset_conductance = 1 + (7 - reset_code) * leg_ratio
    conductance = 1 + (7 - code) * leg_ratio
    return float(zt_reset_db + 20 * np.log10(reset_conductance / conductance))


def predict_code(zt_reset_db, target_db=60.0, reset_code=4, leg_ratio=LEG_RATIO):
    """Code whose predicted transimpedance is nearest the target."""
    target_db = finite(target_db, "target")
    predicted = {code: predicted_db(zt_reset_db, code, reset_code, leg_ratio) for code in CODES}
    return best_code(predicted, target_db)


def best_code(measured, target_db=60.0):
    """Code with the transimpedance nearest the target, ties to the lower code."""
    if not isinstance(measured, dict) or not measured:
        raise ValueError("no measured codes")
    target_db = finite(target_db, "target")
    distance = {_code(code, "code"): abs(finite(zt, f"transimpedance at code {code}") - target_db)
                for code, zt in measured.items()}
    return min(sorted(distance), key=lambda code: distance[code])


def procedure(step_db, reset_code=4, target_db=60.0, correction_db=0.0, leg_ratio=LEG_RATIO):
    """Code picked from the DC steps: the reset code's, then the predicted code's and its neighbours'.

    step_db(code) gives a code's step in dBOhm and is called once for each code the procedure needs.
    Each step is corrected by correction_db, the difference between the 50 MHz value and the step.
    """
    correction_db = finite(correction_db, "correction")
    measured = {}

    def corrected(code):
        if code not in measured:
            measured[code] = finite(step_db(code), f"step at code {code}") + correction_db
        return measured[code]

    predicted = predict_code(corrected(_code(reset_code, "reset code")), target_db, reset_code, leg_ratio)
    tried = {code: corrected(code) for code in (predicted - 1, predicted, predicted + 1) if code in CODES}
    return dict(code=best_code(tried, target_db), predicted=predicted, corrected_db=dict(measured))


# PRODUCTION PROCEDURE
# 20, 40 and 20 uA with equal dwell after the loop is frozen at 20 uA
FREEZE = 0.3e-6
START = 0.5e-6
DWELL = 1e-6
LOW, HIGH = 20e-6, 40e-6
REFERENCE = 50e6
NOISE_FMAX = 5e9
RESET_CODE = 4

# TARGET
# The 50 MHz transimpedance that the rows judge reads STEP_TO_AC_DB above the frozen DC step at tt,
# so the procedure adds it to every step. TARGET_DB centres the code found at 1.2 V and 27 C in
# the window that the gain then drifts over from 1.08 to 1.32 V and 0 to 85 C.
STEP_TO_AC_DB = -0.07
TARGET_DB = 60.2


def edges(dwell):
    return (START, START + dwell, START + 2 * dwell)


def step_deck(setting, code, dwell):
    e0, e1, e2 = edges(dwell)
    rise = 50e-12
    current = (f"0 {LOW} {e1:g} {LOW} {e1 + rise:g} {HIGH} {e2:g} {HIGH} {e2 + rise:g} {LOW}")
    body = f"""Vsup vdd 0 dc {{vdd}}
Iphoto vpd pd pwl({current})
{receiver(code)}
* loop enable low from FREEZE on, through 1 kOhm
Ven end 0 pwl(0 {{vdd}} {FREEZE:g} {{vdd}} {FREEZE + rise:g} 0)
Ren end en 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{OP_CHECK}
save v(out_p) v(out_n)
tran 1n {e2 + dwell + 0.1e-6:g} 0 {max(2e-9, dwell / 500):g}
wrdata step.dat v(out_p) v(out_n)
.endc"""
    return setting.deck(f"trim: frozen-loop step at code {code}", body)


def measure_step(setting, code, dwell=DWELL):
    folder = setting.folder / f"step_{code}"
    ngspice.run(step_deck(setting, code, dwell), folder)
    data = ngspice.read_wrdata(folder / "step.dat")
    return step(data["time"], data["v(out_p)"] - data["v(out_n)"], edges(dwell), dwell)


def response_body(code):
    """AC and .noise of the whole receiver at 20 uA and a code, each half's noise alone too."""
    return f"""Vsup vdd 0 dc {{vdd}}
Iphoto vpd pd dc {LOW} ac 1
{receiver(code)}
Xen en vdd 0 pin level=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{OP_CHECK}
noise v(out_p,out_n) Iphoto dec 25 1meg 6g
setplot noise1
wrdata noise.dat onoise_spectrum
noise v(out_n) Iphoto dec 25 1meg 6g
setplot noise3
wrdata noise_main.dat onoise_spectrum
noise v(out_p) Iphoto dec 25 1meg 6g
setplot noise5
wrdata noise_dummy.dat onoise_spectrum
save v(out_p) v(out_n)
ac dec 40 1meg 20g
let zt = db(v(out_p)-v(out_n))
wrdata ac.dat zt
.endc"""


def response_deck(setting, code):
    return setting.deck(f"trim: response and noise at code {code}", response_body(code))


def read_response(folder):
    """Transimpedance, bandwidth, peaking and input noise from the files of response_body."""
    folder = Path(folder)
    ac = ngspice.read_wrdata(folder / "ac.dat")
    zt = response.value_at(ac["frequency"], ac["zt"], REFERENCE)

    # each half alone: out_n carries the main half, out_p the dummy half
    referred = {}
    for name, data in (("noise", "noise.dat"), ("noise_main", "noise_main.dat"),
                       ("noise_dummy", "noise_dummy.dat")):
        data = ngspice.read_wrdata(folder / data)
        out_rms = integrate(data["frequency"], data["onoise_spectrum"], fmax=NOISE_FMAX)
        referred[f"{name}_uarms"] = input_referred(out_rms, 10 ** (zt / 20)) * 1e6
    return dict(zt_dbohm=zt, bw_ghz=response.bandwidth(ac["frequency"], ac["zt"], REFERENCE) / 1e9,
                peaking_db=response.peaking(ac["frequency"], ac["zt"], REFERENCE), **referred)


def measure_response(setting, code):
    folder = setting.folder / f"response_{code}"
    ngspice.run(response_deck(setting, code), folder)
    return read_response(folder)


def main(argv=None):
    setting = Setting(argv, prog="python3 -m juniper_rx.trim",
                      options=[("--dwell", dict(type=float, default=DWELL, help="seconds at each level"))])
    dwell = setting.args.dwell
    with ThreadPoolExecutor(2) as pool:
        steps = dict(zip(CODES, pool.map(lambda code: measure_step(setting, code, dwell), CODES)))

    # procedure: reset code, prediction from the leg ratios, then the prediction and its neighbours
    raw = {code: zt_dbohm(steps[code]["step_v"], HIGH - LOW) for code in CODES}
    picked = procedure(raw.__getitem__, RESET_CODE, TARGET_DB, STEP_TO_AC_DB)
    chosen = picked["code"]
    print(f"# reset code {RESET_CODE}: step {raw[RESET_CODE]:.3f} dBOhm; predicted code {picked['predicted']}; "
          f"chosen code {chosen}")
    for code in CODES:
        print(f"step_dbohm = {raw[code]:.4f}")
    print(f"droop_mv_per_us = {steps[chosen]['droop_v_per_s'] * 1e-3:.4g}")
    print(f"trim_code = {chosen}")

    with ThreadPoolExecutor(2) as pool:
        untrimmed, trimmed = pool.map(lambda code: measure_response(setting, code), (RESET_CODE, chosen))
    print(f"step_trimmed_dbohm = {raw[chosen]:.4f}")
    print(f"step_to_ac_db = {trimmed['zt_dbohm'] - raw[chosen]:.4f}")
    print(f"zt_untrimmed_dbohm = {untrimmed['zt_dbohm']:.4f}")
    print(f"zt_dbohm = {trimmed['zt_dbohm']:.4f}")
    print(f"bw_ghz = {trimmed['bw_ghz']:.4f}")
    print(f"noise_uarms = {trimmed['noise_uarms']:.4f}")
    print(f"peaking_db = {trimmed['peaking_db']:.3f}")
    print(f"noise_main_uarms = {trimmed['noise_main_uarms']:.4f}")
    print(f"noise_dummy_uarms = {trimmed['noise_dummy_uarms']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
