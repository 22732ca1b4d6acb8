import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from juniper_rx import ngspice
from juniper_rx.prbs import number, prbs, pwl, write_source

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("order, taps", [(7, (7, 6)), (15, (15, 14))])
def test_sequence_follows_its_polynomial(order, taps):
    period = 2 ** order - 1
    bits = prbs(order, 2 * period)
    n = np.arange(order, bits.size)
    assert np.array_equal(bits[n], bits[n - taps[0]] ^ bits[n - taps[1]])
    assert prbs(order).size == period
    assert prbs(order).sum() == 2 ** (order - 1)


@pytest.mark.parametrize("order, shorter", [(7, range(1, 127)), (15, (7, 31, 151, 217, 1057, 4681))])
def test_period_is_full(order, shorter):
    period = 2 ** order - 1
    bits = prbs(order, 3 * period)
    for shift in shorter:
        assert not np.array_equal(bits[:period], bits[shift:shift + period])
    assert np.array_equal(bits[:period], bits[period:2 * period])


def test_length_repeats_the_period():
    bits = prbs(7, 300)
    assert bits.size == 300
    assert np.array_equal(bits[127:254], prbs(7))
    assert np.array_equal(bits[254:], prbs(7)[:46])


@pytest.mark.parametrize("order, length", [(9, None), (31, None), ("7", None), (7, 0), (7, -5), (7, 2.5),
                                           (7, True)])
def test_bad_order_or_length(order, length):
    with pytest.raises(ValueError):
        prbs(order, length)


def test_pwl_known_answer():
    points = pwl([0, 1, 1, 0], 1.0, 1.0, 3.0, 0.1, start=2.0)
    expected = [(0.0, 1.0), (3.0, 1.0), (3.1, 3.0), (5.0, 3.0), (5.1, 1.0), (6.0, 1.0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-12)


def test_pwl_first_bit_high_at_zero():
    points = pwl([1, 0], 1.0, -1.0, 2.0, 0.25)
    expected = [(0.0, -1.0), (0.25, 2.0), (1.0, 2.0), (1.25, -1.0), (2.0, -1.0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-12)


@pytest.mark.parametrize("bits, period, edge, start", [
    ([0, 2, 1], 1.0, 0.1, 0.0),
    ([], 1.0, 0.1, 0.0),
    ([[0, 1]], 1.0, 0.1, 0.0),
    ([0, 1], 1.0, 1.0, 0.0),
    ([0, 1], 1.0, 0.0, 0.0),
    ([0, 1], 0.0, 0.1, 0.0),
    ([0, 1], 1.0, 0.1, -1.0),
    ([0, 1], np.nan, 0.1, 0.0),
    ([0, 1], "1n", 0.1, 0.0),
])
def test_pwl_rejects(bits, period, edge, start):
    with pytest.raises(ValueError):
        pwl(bits, period, 0.0, 1.0, edge, start)


def test_write_source_format(tmp_path):
    points = [(k * 1e-9, float(k % 2)) for k in range(25)]
    path = tmp_path / "deep" / "src.inc"
    write_source(path, "iphoto", "vdd", "pd", points)
    lines = path.read_text().splitlines()
    assert lines[0] == "iphoto vdd pd pwl("
    assert lines[-1] == "+ )"
    body = [line[2:].split() for line in lines[1:-1]]
    assert all(line.startswith("+ ") for line in lines[1:])
    assert max(len(words) for words in body) <= 20
    values = [float(x) for words in body for x in words]
    assert values == pytest.approx([x for pair in points for x in pair])


@pytest.mark.parametrize("element, points", [
    ("iphoto", []),
    ("iphoto", [(0.0, 1.0), (0.0, 2.0)]),
    ("iphoto", [(0.0, 1.0), (1.0, np.nan)]),
    ("iphoto", [(0.0, 1.0, 2.0)]),
    ("i photo", [(0.0, 1.0), (1.0, 2.0)]),
    ("", [(0.0, 1.0), (1.0, 2.0)]),
])
def test_write_source_rejects(tmp_path, element, points):
    with pytest.raises(ValueError):
        write_source(tmp_path / "src.inc", element, "vdd", "pd", points)


def test_number_suffixes():
    assert number("15u") == pytest.approx(15e-6)
    assert number("60p") == pytest.approx(60e-12)
    assert number("20n") == pytest.approx(20e-9)
    assert number("3f") == pytest.approx(3e-15)
    assert number("2m") == pytest.approx(2e-3)
    assert number("1.25e9") == pytest.approx(1.25e9)
    for text in ("15x", "u", "", "1.2.3", "15 u"):
        with pytest.raises(ValueError):
            number(text)


def cli(*args, cwd):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "juniper_rx.prbs", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


ARGS = ["--order", "7", "--rate", "1.25e9", "--low", "15u", "--high", "25u", "--edge", "60p",
        "--start", "20n", "--periods", "2", "--element", "iphoto", "--plus", "vdd", "--minus", "pd"]


def test_cli_source_runs_in_ngspice(tmp_path):
    # the mean current over the second period is exactly (64 high + 63 low) / 127
    done = cli(*ARGS, "--out", "src/photo.inc", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == ""
    assert sorted(p.name for p in tmp_path.rglob("*")) == ["photo.inc", "src"]
    period = 127 * 0.8e-9
    deck = "\n".join([
        "prbs source check",
        f".include {tmp_path / 'src/photo.inc'}",
        "vsupply vdd 0 0",
        "rload pd 0 1k",
        ".control",
        "tran 10p 230n",
        f"meas tran mean_v avg v(pd) from={20e-9 + period:.6g} to={20e-9 + 2 * period:.6g}",
        "print mean_v",
        ".endc",
        ".end",
    ])
    log, figures = ngspice.run(deck, tmp_path / "run")
    expected = (64 * 25e-6 + 63 * 15e-6) / 127 * 1e3
    assert figures["mean_v"][-1] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("change", [("--low", "15x"), ("--order", "9"), ("--rate", "abc"), ("--edge", "900p"),
                                    ("--periods", "0")])
def test_cli_rejects(tmp_path, change):
    args = list(ARGS)
    args[args.index(change[0]) + 1] = change[1]
    done = cli(*args, "--out", "photo.inc", cwd=tmp_path)
    assert done.returncode != 0
    assert not (tmp_path / "photo.inc").exists()
