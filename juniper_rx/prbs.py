import argparse
import re
import sys
from pathlib import Path

import numpy as np

TAPS = {7: (7, 6), 15: (15, 14)}   # x^7+x^6+1, x^15+x^14+1
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def prbs(order, length=None):
    """PRBS bits (0/1) of one full period, or `length` bits repeating."""
    if order not in TAPS:
        raise ValueError(f"PRBS order {order!r} is not 7 or 15")
    period = 2 ** order - 1
    if length is None:
        length = period
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)) or length < 1:
        raise ValueError(f"length {length!r} must be a positive integer")

    # Fibonacci register seeded with ones
    first, second = TAPS[order]
    state = (1 << order) - 1
    bits = np.empty(period, dtype=int)
    for k in range(period):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & period
        bits[k] = bit
    return np.resize(bits, int(length))


def pwl(bits, bit_period, low, high, edge, start=0.0):
    """(time, value) pairs of an NRZ waveform; every edge starts at its bit boundary."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty 1-D array of 0 and 1")
    values = [bit_period, low, high, edge, start]
    if not all(isinstance(x, (int, float, np.floating, np.integer)) and np.isfinite(x) for x in values):
        raise ValueError("bit period, levels, edge and start must be finite numbers")
    if bit_period <= 0 or not 0 < edge < bit_period or start < 0:
        raise ValueError("need bit_period > 0, 0 < edge < bit_period and start >= 0")

    level = {0: float(low), 1: float(high)}
    points = [(0.0, level[0])]
    previous = 0
    for k, bit in enumerate(bits):
        if bit != previous:
            boundary = start + k * bit_period
            if boundary > points[-1][0]:
                points.append((boundary, level[previous]))
            points.append((boundary + edge, level[bit]))
            previous = bit
    end = start + bits.size * bit_period
    if end > points[-1][0]:
        points.append((end, level[previous]))
    return [(float(time), float(value)) for time, value in points]


def write_source(path, element, plus, minus, points, per_line=10):
    """Write one ngspice PWL source element, continued with '+' lines."""
    for name in (element, plus, minus):
        if not isinstance(name, str) or not name or re.search(r"\s", name):
            raise ValueError(f"element and node names must be single words, not {name!r}")
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] == 0:
        raise ValueError("points must be (time, value) pairs")
    if not np.all(np.isfinite(points)):
        raise ValueError("points hold NaN or infinity")
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError("PWL times must rise strictly")

    pairs = [f"{time:.12g} {value:.12g}" for time, value in points]
    lines = [f"{element} {plus} {minus} pwl("]
    for first in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[first:first + per_line]))
    lines.append("+ )")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def number(text):
    """Value of a number with an optional f, p, n, u or m suffix."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)\s*", str(text))
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.prbs",
                                     description="Write a PRBS photocurrent source for ngspice.")
    parser.add_argument("--order", type=int, required=True, choices=sorted(TAPS))
    parser.add_argument("--rate", type=number, required=True)
    parser.add_argument("--low", type=number, required=True)
    parser.add_argument("--high", type=number, required=True)
    parser.add_argument("--edge", type=number, required=True)
    parser.add_argument("--start", type=number, default=0.0)
    parser.add_argument("--periods", type=int, default=1)
    parser.add_argument("--element", required=True)
    parser.add_argument("--plus", required=True)
    parser.add_argument("--minus", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.rate <= 0 or args.periods < 1:
        parser.error("rate and periods must be positive")

    bits = prbs(args.order, (2 ** args.order - 1) * args.periods)
    try:
        points = pwl(bits, 1.0 / args.rate, args.low, args.high, args.edge, args.start)
        write_source(args.out, args.element, args.plus, args.minus, points)
    except ValueError as exc:
        parser.error(str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
