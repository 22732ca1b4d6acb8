import numpy as np
import pytest

from juniper_rx import logic
from juniper_rx.logic import (CODES, END, ENABLE, HIGH, LOW, VDD, Checks, Undecided, drift,
                              expected_step, judge, pin_code, read_count, read_figure, read_parameters)

MODEL_TEXT = """module m(a);
    parameter real rt0 = 1086.0 from (0:inf);
    parameter real rt4 = 1.466k from (0:inf);   // reset code
    parameter real vin0 = 0.57;
    parameter real psr_n = -2e-3;
    parameter integer order = 2;
    real unused;
endmodule
"""


def parameters(**changes):
    values = {f"rt{code}": 1000.0 + 100.0 * code for code in CODES}
    values.update(ctle_gain=0.9, buf_gain=0.8, vout_p0=0.272, vout_n0=0.272, wake_time=30e-6)
    values.update(changes)
    return values


# PARAMETER READER
def test_reader_known_answer():
    values = read_parameters(MODEL_TEXT)
    assert values == {"rt0": 1086.0, "rt4": pytest.approx(1466.0), "vin0": 0.57, "psr_n": -2e-3}


@pytest.mark.parametrize("line", [
    "parameter real rt0 = 2 * rt1;",
    "parameter real rt0 = 1086.0",
    "parameter real rt0 = 10x86;",
    "parameter real rt0 = 1, rt1 = 2;",
    "parameter real = 5;",
])
def test_reader_garbled_line_fails(line):
    with pytest.raises(ValueError):
        read_parameters(MODEL_TEXT.replace("parameter real vin0 = 0.57;", line))


def test_reader_repeated_or_absent_parameters_fail():
    with pytest.raises(ValueError):
        read_parameters(MODEL_TEXT + "    parameter real rt0 = 1.0;\n")
    with pytest.raises(ValueError):
        read_parameters("module m(a);\nendmodule\n")


def test_shipped_model_has_what_the_bench_reads():
    values = read_parameters(logic.MODEL.read_text())
    for code in CODES:
        assert expected_step(values, code, HIGH - LOW) > 0
    assert "vout_p0" in values and "vout_n0" in values
    assert logic.fits_schedule(values) == values["wake_time"]


def test_expected_step():
    assert expected_step(parameters(), 4, 20e-6) == pytest.approx(20e-6 * 1400 * 0.9 * 0.8, rel=1e-12)
    with pytest.raises(ValueError):
        expected_step(parameters(), 8, 20e-6)
    values = parameters()
    del values["buf_gain"]
    with pytest.raises(ValueError):
        expected_step(values, 4, 20e-6)


# WAVEFORM MEASURES
def test_drift_known_answer_and_sign():
    t = np.linspace(0, 10e-6, 10001)
    assert drift(t, 0.1 + 1e3 * t, (1e-6, 2e-6), (5e-6, 6e-6)) == pytest.approx(4e-3, rel=1e-6)
    assert drift(t, 0.1 - 1e3 * t, (1e-6, 2e-6), (5e-6, 6e-6)) == pytest.approx(-4e-3, rel=1e-6)


def test_drift_bad_windows_and_waveforms_fail():
    t = np.linspace(0, 10e-6, 10001)
    v = 0.1 + 1e3 * t
    for first, second in (((5e-6, 6e-6), (1e-6, 2e-6)), ((1e-6, 2e-6), (9e-6, 11e-6)), ((2e-6, 1e-6), (5e-6, 6e-6))):
        with pytest.raises(ValueError):
            drift(t, v, first, second)
    broken = v.copy()
    broken[5000] = np.nan
    for args in ((t, broken), (t[:-1], v), (t[::-1], v)):
        with pytest.raises(ValueError):
            drift(*args, (1e-6, 2e-6), (5e-6, 6e-6))


def test_peak_known_answer_and_sign():
    t = np.linspace(0, 10e-6, 10001)
    dip = np.where((t > 4e-6) & (t < 5e-6), -3e-3, 1e-3)
    assert logic.peak(t, dip, 1e-6, 8e-6) == pytest.approx(3e-3)
    assert logic.peak(t, -dip, 1e-6, 8e-6) == pytest.approx(3e-3)
    assert logic.peak(t, dip, 6e-6, 8e-6) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        logic.peak(t, dip, 6e-6, 11e-6)
    broken = dip.copy()
    broken[100] = np.inf
    with pytest.raises(ValueError):
        logic.peak(t, broken, 1e-6, 8e-6)


def test_pin_code_reads_the_first_pin_as_the_least_significant_bit():
    t = np.linspace(0, 100e-9, 101)
    low, high = np.zeros_like(t), np.full_like(t, VDD)
    assert pin_code(t, [high, low, low], 20e-9, 50e-9, VDD) == 1
    assert pin_code(t, [low, low, high], 20e-9, 50e-9, VDD) == 4
    assert pin_code(t, [high, low, high, high], 20e-9, 50e-9, VDD) == 0b1101
    assert pin_code(t, [np.full_like(t, 0.3), np.full_like(t, 0.9)], 20e-9, 50e-9, VDD) == 2


def test_pin_code_edge_in_the_window_is_undecided():
    t = np.linspace(0, 100e-9, 1001)
    rising = np.where(t < 40e-9, 0.0, VDD)
    assert pin_code(t, [rising], 45e-9, 80e-9, VDD) == 1
    assert pin_code(t, [rising], 5e-9, 35e-9, VDD) == 0
    with pytest.raises(Undecided):
        pin_code(t, [rising], 20e-9, 50e-9, VDD)
    with pytest.raises(Undecided):
        pin_code(t, [np.full_like(t, VDD / 2)], 20e-9, 50e-9, VDD)
    with pytest.raises(ValueError):
        pin_code(t, [rising], 90e-9, 120e-9, VDD)
    with pytest.raises(ValueError):
        pin_code(t, [], 20e-9, 50e-9, VDD)


# FIGURE LINES
def test_figure_reader():
    text = "# reset, inputs unknown cfg_rdata 1100\nunknown_outputs = 0\n$finish called\n"
    assert read_count(text, "unknown_outputs") == 0
    assert read_count("unknown_outputs = 3", "unknown_outputs") == 3
    assert read_figure("x = 1\n  failures = -2.5e1 \n", "failures") == -25.0


@pytest.mark.parametrize("text", [
    "",
    "# unknown_outputs = 0",
    "unknown_outputs = ",
    "unknown_outputs = x",
    "unknown_outputs = nan",
    "unknown_outputs = 0\nunknown_outputs = 0",
    "unknown_outputs = 1.5",
    "unknown_outputs = -1",
])
def test_figure_reader_fails_on_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        read_count(text, "unknown_outputs")


# BUS SCHEDULE
def bus_rows():
    rows = [line.split() for line in logic.bus_vectors().splitlines()[2:]]
    return np.array([float(row[0]) for row in rows]), rows


def test_bus_vectors_write_on_rising_edges_at_100_mhz():
    times, rows = bus_rows()
    clock = np.array([row[1] == "1s" for row in rows])
    rises = times[1:][clock[1:] & ~clock[:-1]]
    assert np.allclose(np.diff(rises), 10e-9)
    on_grid = {round(time / 5e-9): row for time, row in zip(times, rows) if abs(time / 5e-9 - round(time / 5e-9)) < 1e-6}
    edges = {round(time / 5e-9) for time, _ in logic.writes()}
    for time, word in logic.writes():
        tick = round(time / 5e-9)
        for row in (on_grid[tick - 1], on_grid[tick]):
            assert row[3] == "1s"
            assert int("".join(bit[0] for bit in row[4:]), 2) == word
        assert on_grid[tick][1:3] == ["1s", "1s"]
        # the enable falls after the edge unless the next edge writes too
        assert on_grid[tick + 1][3] == ("1s" if tick + 2 in edges else "0s")
        if tick - 2 not in edges:
            assert on_grid[tick - 2][3] == "0s"


def test_bus_vectors_release_rst_n_near_edges():
    times, rows = bus_rows()
    assert np.all(np.diff(times) > 0)

    def at(time):
        index = int(np.argmin(np.abs(times - time)))
        assert abs(times[index] - time) < 1e-15
        return rows[index][1] + rows[index][2]      # clk and rst_n

    after, before = 20.5e-6, 21.5e-6
    assert [at(time) for time in (after - 5e-9, after, after + 50e-12)] == ["0s0s", "1s0s", "1s1s"]
    assert [at(time) for time in (before - 5e-9, before - 50e-12, before)] == ["0s0s", "0s1s", "1s1s"]
    assert [at(time) for time in (logic.RELEASE - 5e-9, logic.RELEASE)] == ["1s0s", "0s1s"]


def test_release_edges_known_answer():
    assert logic.release_edges("after_edge") == pytest.approx((20.51e-6, 20.54e-6))
    assert logic.release_edges("before_edge") == pytest.approx((21.5e-6, 21.53e-6))


def test_wake_time_must_fit_the_schedule():
    assert logic.fits_schedule(parameters(wake_time=30e-6)) == 30e-6
    for wake_time in (10e-6, 60e-6):
        with pytest.raises(ValueError):
            logic.fits_schedule(parameters(wake_time=wake_time))
    values = parameters()
    del values["wake_time"]
    with pytest.raises(ValueError):
        logic.fits_schedule(values)


# CHECKS ON SYNTHETIC WAVEFORMS
def register(t, trim_reset, ignored_edges):
    """Words of an ideal register that ignores writes on the given number of edges after a release."""
    reset_word = 0b001000 | trim_reset
    word = np.full(t.size, reset_word)
    events = [(time, written) for time, written in logic.writes()
              if not any(released < time <= released + ignored_edges * 10e-9 for _, released in logic.resets())]
    events += [(asserted, reset_word) for asserted, _ in logic.resets()]
    for time, value in sorted(events):
        word[t > time + 0.1e-9] = value
    return word


def synthetic(values, trim_reset=4, gain=1.0, slope=0.0, returns=True, ignored_edges=2,
              powers_down=True, drops=True, wakes=True, holds=True, wake_offset=1.0):
    """Waveforms of an ideal register and receiver on the bench schedule."""
    t = np.arange(0, END + 0.5e-9, 1e-9)
    word = register(t, trim_reset, ignored_edges)
    code, enabled = word & 7, (word >> 3) & 1
    gains = values["ctle_gain"] * values["buf_gain"]
    light = np.interp(t, *zip(*logic.light()))
    rt = np.array([values[f"rt{k}"] for k in CODES])[code]

    # sweep with the loop frozen, then re-enabled at 40 uA
    diff = np.where(enabled == 0, gain * (light - LOW) * rt * gains + slope * t, 0.0)
    displaced = (HIGH - LOW) * values["rt4"] * gains
    after = t > ENABLE
    diff[after] = displaced * (np.exp(-(t[after] - ENABLE) / 1e-6) if returns else 1.0)

    # wake at 40 uA and code 2, then a fall to 20 uA
    offset = (HIGH - LOW) * values["rt2"] * gains
    awake = t >= logic.WAKE
    start = offset * wake_offset if drops else 0.0
    diff[awake] = start * (np.exp(-(t[awake] - logic.WAKE) / 1e-6) if wakes else 1.0)
    fallen = t >= logic.LIGHT_FALL
    response = (light[fallen] - HIGH) * values["rt2"] * gains
    diff[fallen] += response * (1.0 if holds else np.exp(-(t[fallen] - logic.LIGHT_FALL) / 1e-6))

    data = {"time": t, "v(out_p)": np.full(t.size, values["vout_p0"]), "v(out_n)": values["vout_n0"] - diff}
    if powers_down:
        down = (t >= logic.POWER_DOWN) & (t < logic.WAKE)
        data["v(out_p)"][down] = 0.0
        data["v(out_n)"][down] = 0.0
    for bit, name in enumerate(("v(t0)", "v(t1)", "v(t2)")):
        data[name] = VDD * ((code >> bit) & 1)
    data["v(en)"] = VDD * enabled
    data["v(pd)"] = VDD * ((word >> 4) & 1)
    data["v(hl)"] = VDD * ((word >> 5) & 1)
    for bit in range(6):
        data[f"v(rd{bit})"] = VDD * ((word >> bit) & 1)
    return data


def failed(data, values):
    checks = judge(data, values, Checks())
    return len(checks.records), sorted(name for name, passed, _ in checks.records if not passed)


HELD = sorted(f"{release}_held_{pin}" for release in ("after_edge", "before_edge")
              for pin in ("cfg_rdata", "trim", "dcoc_en", "pd", "hl"))


def test_judge_passes_the_ideal_receiver():
    values = parameters()
    assert failed(synthetic(values), values) == (85, [])


def test_judge_catches_the_trim_reset_value():
    values = parameters()
    assert failed(synthetic(values, trim_reset=0), values)[1] == sorted(
        ["reset_cfg_rdata", "reset_trim"]
        + [f"{release}_{check}" for release in ("after_edge", "before_edge")
           for check in ("asserted_cfg_rdata", "held_cfg_rdata", "held_trim")])


def test_judge_catches_a_register_that_leaves_reset_an_edge_early():
    values = parameters()
    assert failed(synthetic(values, ignored_edges=1), values)[1] == HELD
    assert failed(synthetic(values, ignored_edges=0), values)[1] == HELD


def test_judge_catches_a_register_that_misses_the_fourth_edge():
    values = parameters()
    assert failed(synthetic(values, ignored_edges=4), values)[1] == sorted(
        f"{release}_stored_{pin}" for release in ("after_edge", "before_edge") for pin in ("cfg_rdata", "trim"))


@pytest.mark.parametrize("gain", [2.0, 0.5, -1.0, 1.02])
def test_judge_catches_a_wrong_step(gain):
    values = parameters()
    assert failed(synthetic(values, gain=gain), values)[1] == sorted(f"code{code}_step" for code in CODES)


def test_judge_steps_are_judged_against_their_own_code():
    values = parameters()
    swapped = parameters(rt3=values["rt4"], rt4=values["rt3"])
    assert failed(synthetic(values), swapped)[1] == ["code3_step", "code4_step"]


def test_judge_catches_drift_and_a_loop_that_does_not_return():
    values = parameters()
    assert failed(synthetic(values, slope=250.0), values)[1] == ["hold_drift"]
    assert failed(synthetic(values, slope=-250.0), values)[1] == ["hold_drift"]
    assert failed(synthetic(values, returns=False), values)[1] == ["enable_return"]


def test_judge_catches_outputs_left_up_in_power_down():
    values = parameters()
    assert failed(synthetic(values, powers_down=False), values)[1] == ["power_down_out_n", "power_down_out_p"]


def test_judge_catches_a_loop_that_does_not_wake_or_keeps_its_state():
    values = parameters()
    assert failed(synthetic(values, wakes=False), values)[1] == ["wake_out_n", "wake_settled"]
    assert failed(synthetic(values, drops=False), values)[1] == ["wake_from_zero"]
    # an offset of the other sign, or a third of it, is no acquisition from zero
    for wake_offset in (-1.0, 0.3):
        assert failed(synthetic(values, wake_offset=wake_offset), values)[1] == ["wake_from_zero"]


def test_judge_catches_a_loop_that_runs_on_after_the_wake_time():
    values = parameters()
    assert failed(synthetic(values, holds=False), values)[1] == ["wake_hold_drift", "wake_hold_step"]


def test_judge_counts_an_unknown_pin_as_a_failure():
    values = parameters()
    data = synthetic(values)
    data["v(t1)"] = np.full(data["time"].size, VDD / 2)
    names = failed(data, values)[1]
    assert "reset_trim" in names and "code2_trim" in names and "before_edge_stored_trim" in names
    assert len(names) == 15
    data = synthetic(values)
    data["v(hl)"] = np.full(data["time"].size, VDD / 2)
    assert failed(data, values)[1] == sorted(["reset_hl", "high_light_hl"] + [
        f"{release}_{check}_hl" for release in ("after_edge", "before_edge") for check in ("held", "stored")])


# ICARUS
def test_reset_test_runs_in_icarus(tmp_path, capsys):
    assert logic.main(["reset", "--out", str(tmp_path)]) == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out.splitlines()


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["reset", "--out", str(tmp_path)]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_missing_compiled_model_fails_without_a_figure(tmp_path, capsys):
    assert logic.main(["bench", "--out", str(tmp_path), "--osdi", str(tmp_path / "none.osdi")]) == 1
    assert "failures" not in capsys.readouterr().out
