import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from juniper_rx.eye import eye, sbr_height
from juniper_rx.prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
T = 800e-12
START = 20e-9
MAIN, POST = 0.1, 0.02                       # cursor amplitudes of the synthetic eye
LENGTH = 3 * 127 + 8                         # bits of the synthetic stimulus, past the record


def waveform(delay, periods=3, corrupt=None):
    """Piecewise-linear output through the cursor samples main*d[k] + post*d[k-1], d = +-1."""
    bits = prbs(7)
    count = periods * bits.size + 8
    symbols = np.where(np.resize(bits, count) == 1, 1.0, -1.0)
    previous = np.concatenate(([-1.0], symbols[:-1]))
    levels = MAIN * symbols + POST * previous
    if corrupt is not None:
        levels[corrupt] = -0.01
    knots = START + delay + np.arange(count) * T
    t = np.union1d(np.arange(0.0, START + periods * bits.size * T, 2e-12), knots[knots < START + periods * bits.size * T])
    return t, np.interp(t, np.concatenate(([0.0], knots)), np.concatenate(([-MAIN - POST], levels)))


@pytest.mark.parametrize("latency_bits, phase_slot", [(2, 10), (0, 27), (4, 3), (1, 20)])
def test_eye_known_answer(latency_bits, phase_slot):
    phase = (phase_slot + 0.5) * T / 32
    t, v = waveform(latency_bits * T + phase)
    result = eye(t, v, prbs(7), T, START, length=LENGTH)
    assert result["height"] == pytest.approx(2 * (MAIN - POST), abs=1e-9)
    assert result["latency_s"] == pytest.approx(latency_bits * T)
    assert result["phase_s"] == pytest.approx(phase)
    assert result["bit_errors"] == 0
    assert result["bits_checked"] > 120


def test_one_bad_bit_is_counted():
    bits = prbs(7)
    ones = np.flatnonzero(np.resize(bits, 3 * bits.size) == 1)
    target = ones[ones > 2 * bits.size][0]
    phase = 10.5 * T / 32
    t, v = waveform(2 * T + phase, corrupt=target)
    result = eye(t, v, bits, T, START, length=LENGTH)
    assert result["bit_errors"] == 1
    assert result["height"] == pytest.approx(-0.01 + MAIN - POST, abs=1e-9)
    assert result["phase_s"] == pytest.approx(phase)


def test_inverted_output_is_not_flipped():
    t, v = waveform(2 * T + 10.5 * T / 32)
    result = eye(t, -v, prbs(7), T, START, length=LENGTH)
    assert result["height"] < -0.05
    assert result["bit_errors"] > result["bits_checked"] / 4


def test_bits_past_the_stimulus_are_not_checked():
    # the source stops two bits before the record ends and holds its last level, where the
    # pattern goes on with the other level
    bits = prbs(7)
    count = 3 * bits.size
    stop = next(k for k in range(count - 2, 0, -1) if bits[k % bits.size] != bits[(k - 1) % bits.size])
    symbols = np.where(np.resize(bits, count + 8) == 1, 1.0, -1.0)
    symbols[stop:] = symbols[stop - 1]
    previous = np.concatenate(([-1.0], symbols[:-1]))
    levels = MAIN * symbols + POST * previous
    phase = 10.5 * T / 32
    knots = START + 2 * T + phase + np.arange(count + 8) * T
    end = START + count * T
    t = np.union1d(np.arange(0.0, end, 2e-12), knots[knots < end])
    v = np.interp(t, np.concatenate(([0.0], knots)), np.concatenate(([-MAIN - POST], levels)))

    result = eye(t, v, bits, T, START, length=stop)
    assert result["height"] == pytest.approx(2 * (MAIN - POST), abs=1e-9)
    assert result["bit_errors"] == 0
    assert result["latency_s"] == pytest.approx(2 * T)
    # checked from one pattern period into the record (bit 100 at 2 bits of latency) to the last bit sent
    assert result["bits_checked"] == stop - (bits.size - round(START / T) - 2)

    # told the stimulus is longer, the held bit is checked against the pattern and fails
    blind = eye(t, v, bits, T, START, length=count + 8)
    assert blind["bit_errors"] >= 1
    assert blind["height"] < 0


@pytest.mark.parametrize("length", [0, -5, 3.5, None, True])
def test_eye_rejects_a_bad_stimulus_length(length):
    t, v = waveform(2 * T)
    with pytest.raises(ValueError):
        eye(t, v, prbs(7), T, START, length=length)


def test_short_record_fails():
    t, v = waveform(2 * T, periods=3)
    keep = t < t[0] + 1.9 * 127 * T
    with pytest.raises(ValueError):
        eye(t[keep], v[keep], prbs(7), T, START, length=LENGTH)


@pytest.mark.parametrize("change", ["nan", "length", "order", "bits", "one_level", "period", "phases"])
def test_eye_rejects_garbled_input(change):
    t, v = waveform(2 * T)
    bits, period, phases = prbs(7), T, 32
    if change == "nan":
        v = v.copy()
        v[500] = np.nan
    elif change == "length":
        v = v[:-3]
    elif change == "order":
        t = t[::-1]
    elif change == "bits":
        bits = bits * 2
    elif change == "one_level":
        bits = np.ones(127, dtype=int)
    elif change == "period":
        period = -T
    elif change == "phases":
        phases = 0
    with pytest.raises(ValueError):
        eye(t, v, bits, period, START, phases, length=LENGTH)


# SINGLE-BIT RESPONSE

def pulse(cursors, baseline=0.3, peak=10e-9):
    """Piecewise-linear single-bit response through the given cursors, main cursor at index 1."""
    knots = peak + (np.arange(len(cursors)) - 1) * T
    t = np.union1d(np.arange(0.0, 30e-9, 1e-12), knots)
    h = np.interp(t, np.concatenate(([0.0, knots[0] - T], knots, [knots[-1] + T, 30e-9])),
                  np.concatenate(([0.0, 0.0], cursors, [0.0, 0.0])))
    return t, baseline + h


def test_sbr_known_answer():
    t, v = pulse([0.01, 0.2, 0.05, -0.02])
    result = sbr_height(t, v, T, pulse_start=8e-9)
    assert result["h0"] == pytest.approx(0.2, abs=1e-12)
    assert result["isi"] == pytest.approx(0.08, abs=1e-9)
    assert result["height"] == pytest.approx(0.12, abs=1e-9)
    assert result["t_peak"] == pytest.approx(10e-9, abs=1e-13)


def test_sbr_explicit_baseline():
    t, v = pulse([0.0, 0.2, 0.05])
    result = sbr_height(t, v, T, pulse_start=8e-9, baseline=0.31)
    assert result["h0"] == pytest.approx(0.19, abs=1e-12)
    assert result["height"] == pytest.approx(0.19 - 0.04 - 0.01 * 19, abs=1e-9)


def test_sbr_inverted_pulse_is_negative():
    t, v = pulse([-0.01, -0.2, -0.05])
    assert sbr_height(t, v, T, pulse_start=8e-9)["height"] < -0.05


@pytest.mark.parametrize("change", ["nan", "length", "start", "period", "early", "baseline"])
def test_sbr_rejects(change):
    t, v = pulse([0.01, 0.2, 0.05])
    start, period, baseline = 8e-9, T, None
    if change == "nan":
        v = v.copy()
        v[100] = np.nan
    elif change == "length":
        t = t[1:]
    elif change == "start":
        start = 40e-9
    elif change == "period":
        period = 0.0
    elif change == "early":
        start = 0.0
    elif change == "baseline":
        baseline = np.nan
    with pytest.raises(ValueError):
        sbr_height(t, v, period, start, baseline)


# POST STEP

def write_dat(path, names, columns):
    rows = np.column_stack(columns)
    text = " ".join(f"{name:<15}" for name in names) + "\n"
    text += "\n".join(" ".join(f"{x: .8e}" for x in row) for row in rows) + "\n"
    path.write_text(text)


def post(folder, *extra, env_dir=True):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "juniper_rx.eye", "--pattern", "prbs7_1g25", *extra], cwd=folder.parent, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def bench(tmp_path):
    folder = tmp_path / "eye_tt"
    folder.mkdir()
    t, v = waveform(2 * T + 10.5 * T / 32)
    write_dat(folder / "eye.dat", ["time", "v(out_p)", "v(out_n)"], [t, 0.6 + v / 2, 0.6 - v / 2])
    freq = np.linspace(1.0, 1e10, 2001)
    write_dat(folder / "noise.dat", ["frequency", "onoise_spectrum"], [freq, np.full(freq.size, 1e-7)])
    return folder


def test_post_prints_figures_and_plot(bench):
    done = post(bench, "--plot", str(bench / "eye.png"))
    assert done.returncode == 0, done.stderr
    noise = 1e-7 * np.sqrt(5e9 - 1.0)
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["height_mv", "bit_errors", "noise_mvrms", "snr"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["height_mv"] == pytest.approx(160.0, abs=1e-3)
    assert values["bit_errors"] == 0
    assert values["noise_mvrms"] == pytest.approx(noise * 1e3, rel=1e-4)
    assert values["snr"] == pytest.approx(0.16 / noise, rel=1e-3)
    size = (bench / "eye.png").stat().st_size
    assert 1000 < size < 150e3


def test_post_without_noise_run(bench):
    (bench / "noise.dat").unlink()
    done = post(bench)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == ["height_mv", "bit_errors"]


@pytest.mark.parametrize("damage", ["no_eye", "garbled_eye", "no_column", "garbled_noise", "no_dir",
                                    "short_noise"])
def test_post_fails_on_bad_input(bench, damage):
    if damage == "no_eye":
        (bench / "eye.dat").unlink()
    elif damage == "garbled_eye":
        lines = (bench / "eye.dat").read_text().splitlines()
        lines[40] = "1.0e-9 oops 0.5"
        (bench / "eye.dat").write_text("\n".join(lines) + "\n")
    elif damage == "no_column":
        text = (bench / "eye.dat").read_text().replace("v(out_n)", "v(out_x)", 1)
        (bench / "eye.dat").write_text(text)
    elif damage == "garbled_noise":
        (bench / "noise.dat").write_text("frequency onoise_spectrum\n1 nan\n2 1e-9\n")
    elif damage == "short_noise":
        write_dat(bench / "noise.dat", ["frequency", "onoise_spectrum"], [np.array([1.0, 1e9]), np.array([1e-7, 1e-7])])
    done = post(bench, env_dir=damage != "no_dir")
    assert done.returncode != 0
    assert "snr" not in done.stdout
