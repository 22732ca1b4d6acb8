import numpy as np
import pytest

from juniper_rx.trim import best_code, predict_code, predicted_db, procedure, step, zt_dbohm

EDGES = (100e-9, 300e-9, 500e-9)
DWELL = 200e-9


def output(resistance, droop=0.0, tau=10e-9):
    """Output of a TIA with settling tau and linear droop driven by 20, 40 and 20 uA dwells."""
    t = np.linspace(0.0, 800e-9, 8001)
    current = np.full(t.size, 20e-6)
    for edge, level in zip(EDGES, (20e-6, 40e-6, 20e-6)):
        settle = 1 - np.exp(-np.clip(t - edge, 0, None) / tau)
        previous = np.interp(edge - 1e-12, t, current)
        current = np.where(t >= edge, previous + (level - previous) * settle, current)
    return t, 0.6 + resistance * current + droop * t


def test_step_and_droop_known_answer():
    t, v = output(1000.0, droop=2e4)
    result = step(t, v, EDGES, DWELL)
    assert result["step_v"] == pytest.approx(20e-3, rel=1e-4)
    assert result["droop_v_per_s"] == pytest.approx(2e4, rel=1e-3)


def test_falling_output_gives_negative_step():
    t, v = output(-1000.0, droop=-2e4)
    result = step(t, v, EDGES, DWELL)
    assert result["step_v"] == pytest.approx(-20e-3, rel=1e-4)
    assert result["droop_v_per_s"] == pytest.approx(-2e4, rel=1e-3)


@pytest.mark.parametrize("edges, dwell", [
    ((100e-9, 300e-9), DWELL),
    ((100e-9, 200e-9, 500e-9), DWELL),              # overlapping dwells
    ((500e-9, 300e-9, 100e-9), DWELL),              # out of order
    ((100e-9, 300e-9, 700e-9), DWELL),              # past the record
    (EDGES, 0.0),
    (EDGES, np.nan),
    (None, DWELL),
])
def test_bad_dwells_fail(edges, dwell):
    t, v = output(1000.0)
    with pytest.raises(ValueError):
        step(t, v, edges, dwell)


def test_bad_waveforms_fail():
    t, v = output(1000.0)
    broken = v.copy()
    broken[4000] = np.nan
    for args in ((t, broken), (t[:-1], v), (t[::-1], v), ([], [])):
        with pytest.raises(ValueError):
            step(*args, EDGES, DWELL)


def test_zt_dbohm():
    assert zt_dbohm(20e-3, 20e-6) == pytest.approx(60.0, abs=1e-9)
    assert zt_dbohm(40e-3, 20e-6) == pytest.approx(66.0206, abs=1e-4)


@pytest.mark.parametrize("step_v, delta_i", [(0.0, 20e-6), (-20e-3, 20e-6), (20e-3, 0.0), (np.nan, 20e-6),
                                             ("x", 20e-6)])
def test_zt_dbohm_rejects(step_v, delta_i):
    with pytest.raises(ValueError):
        zt_dbohm(step_v, delta_i)


def test_prediction_scales_with_conductance():
    # legs of 7 R_0: code 7 keeps the fixed leg only, G is 7/10 of the reset code's, 20 log10(10/7) higher
    assert predicted_db(60.0, 7, leg_ratio=1 / 7) == pytest.approx(60.0 + 20 * np.log10(10 / 7), abs=1e-9)
    assert predicted_db(60.0, 0, leg_ratio=1 / 7) == pytest.approx(60.0 + 20 * np.log10(10 / 14), abs=1e-9)
    assert predicted_db(60.0, 4, leg_ratio=1 / 7) == pytest.approx(60.0, abs=1e-12)


def test_prediction_with_the_drawn_legs():
    # conductance 1 + 0.066 (7 - code): 1.198 at code 4 against 1.066 at code 6
    assert predicted_db(60.0, 6, leg_ratio=0.066) == pytest.approx(60.0 + 20 * np.log10(1.198 / 1.066), abs=1e-9)


def test_predict_code_moves_the_right_way():
    assert predict_code(60.0) == 4
    assert predict_code(59.0) == 6         # low transimpedance needs fewer legs
    assert predict_code(61.0) == 2
    assert predict_code(50.0) == 7
    assert predict_code(70.0) == 0


@pytest.mark.parametrize("kwargs", [dict(zt_reset_db=np.nan), dict(zt_reset_db=60.0, reset_code=8),
                                    dict(zt_reset_db=60.0, leg_ratio=0.0), dict(zt_reset_db=None)])
def test_predict_code_rejects(kwargs):
    with pytest.raises(ValueError):
        predict_code(**kwargs)


def test_best_code_in_both_orders():
    assert best_code({3: 59.5, 4: 60.8}) == 3
    assert best_code({3: 60.8, 4: 59.5}) == 4
    assert best_code({4: 60.8, 3: 59.5}) == 3
    assert best_code({5: 61.0, 6: 60.1, 7: 62.0}, target_db=61.9) == 7


def test_best_code_ties_go_low():
    assert best_code({3: 59.5, 4: 60.5}) == 3
    assert best_code({4: 60.5, 3: 59.5}) == 3


@pytest.mark.parametrize("measured", [{}, None, {8: 60.0}, {3: np.nan}, {3: "high"}, [(3, 60.0)]])
def test_best_code_rejects(measured):
    with pytest.raises(ValueError):
        best_code(measured)


# PROCEDURE

def steps_of(zt_by_code, calls):
    def step_db(code):
        calls.append(code)
        return zt_by_code[code]
    return step_db


def test_procedure_known_answer_steps_only_the_codes_it_needs():
    # 0.6 dB a code, 60.3 dBOhm at code 4 less 0.5: code 4 reads 59.8 and code 5 60.4
    zt = {code: 60.3 + 0.6 * (code - 4) for code in range(8)}
    calls = []
    picked = procedure(steps_of(zt, calls), correction_db=-0.5, leg_ratio=0.075)
    assert picked["code"] == 4
    assert picked["corrected_db"][5] == pytest.approx(60.4)
    assert sorted(calls) == [3, 4, 5]


def test_procedure_correction_sign_moves_the_code():
    zt = {code: 60.0 + 0.6 * (code - 4) for code in range(8)}
    assert procedure(steps_of(zt, []), correction_db=0.6, leg_ratio=0.075)["code"] == 3
    assert procedure(steps_of(zt, []), correction_db=-0.6, leg_ratio=0.075)["code"] == 5


@pytest.mark.parametrize("zt, code", [({2: 59.9, 3: 60.3, 4: 60.6}, 2), ({2: 60.3, 3: 59.9, 4: 60.6}, 3)])
def test_procedure_keeps_the_best_of_the_neighbours_in_both_orders(zt, code):
    full = {k: zt.get(k, 70.0) for k in range(8)}
    assert procedure(steps_of(full, []), leg_ratio=0.075)["code"] == code


@pytest.mark.parametrize("bad", [np.nan, "x", None])
def test_procedure_rejects_a_garbled_step(bad):
    zt = {code: 60.0 for code in range(8)}
    zt[4] = bad
    with pytest.raises(ValueError):
        procedure(steps_of(zt, []))


def test_procedure_rejects_a_missing_step():
    with pytest.raises(KeyError):
        procedure(steps_of({3: 60.0}, []))
