import numpy as np
import pytest

from juniper_rx import wander
from juniper_rx.prbs import prbs, pwl

T = 800e-12
START = 20e-9
LEVEL = 0.1                  # NRZ levels are +-LEVEL
PERIODS = 8
BITS = prbs(7)
LENGTH = PERIODS * BITS.size   # bits of the stimulus


def record(disturbance=None, periods=PERIODS):
    """Ideal NRZ of repeating PRBS-7 with 0.2 UI edges and eight points a bit, plus a disturbance."""
    count = periods * BITS.size
    points = np.array(pwl(np.resize(BITS, count), T, -LEVEL, LEVEL, 0.2 * T, START))
    t = np.arange(0.0, START + count * T, T / 8)
    v = np.interp(t, points[:, 0], points[:, 1])
    if disturbance is not None:
        v = v + disturbance(t)
    return t, v


def sine(amplitude, period_bits, phase=0.0):
    return lambda t: amplitude * np.sin(2 * np.pi * (t - START) / (period_bits * T) + phase)


# KNOWN ANSWERS
def test_clean_nrz_has_no_wander():
    t, v = record()
    result = wander.wander(t, v, BITS, T, START, length=LENGTH)
    assert result["wander"] == pytest.approx(0.0, abs=1e-9)
    assert result["height"] == pytest.approx(2 * LEVEL, abs=1e-9)
    assert result["latency_s"] == pytest.approx(0.0)
    assert not result["inverted"]
    # bits 102 to 1014: one pattern after t = 0, and the record ends inside bit 1015
    assert result["bits_checked"] == 913


@pytest.mark.parametrize("phase", [0.0, np.pi])
def test_slow_sine_gives_twice_its_amplitude(phase):
    # 300 bits a period: the 15-bit average keeps 99.6 % of it
    t, v = record(sine(0.01, 300, phase))
    result = wander.wander(t, v, BITS, T, START, length=LENGTH)
    assert result["wander"] == pytest.approx(2 * 0.01, rel=0.02)
    assert result["height"] == pytest.approx(2 * LEVEL - 2 * 0.01, rel=0.02)


def test_window_length_sets_the_average():
    # a 15-bit average cancels a 15-bit sine, and keeps sin(pi/3) / (15 sin(pi/45)) of a 45-bit one
    t, v = record(sine(0.01, 15))
    assert wander.wander(t, v, BITS, T, START, length=LENGTH)["wander"] < 0.02 * 0.01
    t, v = record(sine(0.01, 45))
    kept = np.sin(np.pi / 3) / (15 * np.sin(np.pi / 45))
    assert wander.wander(t, v, BITS, T, START, length=LENGTH)["wander"] == pytest.approx(2 * 0.01 * kept, rel=0.02)
    single = wander.wander(t, v, BITS, T, START, window=1, length=LENGTH)
    assert single["wander"] == pytest.approx(2 * 0.01, rel=0.02)


@pytest.mark.parametrize("rise", [0.02, -0.02])
def test_ramp_gives_its_range(rise):
    duration = PERIODS * BITS.size * T
    t, v = record(lambda t: rise * (t - START) / duration)
    result = wander.wander(t, v, BITS, T, START, length=LENGTH)
    # the averages' centres span all settled bits but one window
    span = (result["bits_checked"] - 15) * T
    assert result["wander"] == pytest.approx(abs(rise) * span / duration, rel=0.01)


def test_sign_flip_keeps_the_wander():
    t, v = record(sine(0.01, 300))
    upright = wander.wander(t, v, BITS, T, START, length=LENGTH)
    flipped = wander.wander(t, -v, BITS, T, START, length=LENGTH)
    assert flipped["wander"] == pytest.approx(upright["wander"], rel=1e-9)
    assert flipped["inverted"] and not upright["inverted"]
    assert flipped["height"] < 0 < upright["height"]
    assert flipped["latency_s"] == upright["latency_s"]
    assert flipped["phase_s"] == upright["phase_s"]


def test_given_instant_is_used():
    t, v = record(sine(0.01, 300), periods=8)
    free = wander.wander(t, v, BITS, T, START, length=LENGTH)
    # one bit late, every sample is the next bit's
    late = wander.wander(t, v, BITS, T, START, latency_s=T, phase_s=free["phase_s"], length=LENGTH)
    assert late["wander"] > 5 * free["wander"]


# GARBLED INPUT
@pytest.mark.parametrize("change", ["nan", "short", "one_level", "length", "window", "zero_window",
                                    "latency_only", "phase_outside", "period"])
def test_garbled_input_fails(change):
    t, v = record(sine(0.01, 300))
    bits, period, arguments = BITS, T, {}
    if change == "nan":
        v[3000] = np.nan
    elif change == "short":
        keep = t < 1.9 * BITS.size * T
        t, v = t[keep], v[keep]
    elif change == "one_level":
        bits = np.ones(127, dtype=int)
    elif change == "length":
        v = v[:-1]
    elif change == "window":
        arguments = dict(window=500)
    elif change == "zero_window":
        arguments = dict(window=0)
    elif change == "latency_only":
        arguments = dict(latency_s=0.0)
    elif change == "phase_outside":
        arguments = dict(latency_s=0.0, phase_s=1.5 * T)
    elif change == "period":
        period = -T
    with pytest.raises(ValueError):
        wander.wander(t, v, bits, period, START, **arguments, length=LENGTH)


# COMMAND LINE
def write_dat(path, names, columns):
    rows = np.column_stack(columns)
    text = " ".join(f"{name:<15}" for name in names) + "\n"
    text += "\n".join(" ".join(f"{x: .10e}" for x in row) for row in rows) + "\n"
    path.write_text(text)


def test_command_line_prints_figures(tmp_path, monkeypatch, capsys):
    t, v = record(sine(0.01, 300))
    write_dat(tmp_path / "eye.dat", ["time", "v(out_p)", "v(out_n)"], [t, 0.6 + v / 2, 0.6 - v / 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = wander.main(["--order", "7", "--rate", "1.25e9", "--start", "20n", "--length", str(LENGTH)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert list(values) == ["wander_mv", "height_mv"]
    assert values["wander_mv"] == pytest.approx(20.0, rel=0.02)
    assert values["height_mv"] == pytest.approx(180.0, rel=0.02)


@pytest.mark.parametrize("damage", ["no_dir", "missing", "no_column"])
def test_command_line_fails_on_bad_input(tmp_path, monkeypatch, capsys, damage):
    t, v = record()
    names = ["time", "v(out_p)", "v(other)" if damage == "no_column" else "v(out_n)"]
    if damage != "missing":
        write_dat(tmp_path / "eye.dat", names, [t, 0.6 + v / 2, 0.6 - v / 2])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if damage != "no_dir":
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = wander.main(["--order", "7", "--rate", "1.25e9", "--start", "20n", "--length", str(LENGTH)])
    assert code == 1
    assert capsys.readouterr().err.startswith("wander: ")
