import argparse
import os
import sys
from pathlib import Path

import numpy as np

from juniper_rx.eye import _column, _positive, _record, eye
from juniper_rx.noise import finite

WINDOW = 15                 # longest run of PRBS-15


def wander(t, v, bits, bit_period, start, window=WINDOW, latency_s=None, phase_s=None, *, length):
    """Baseline wander of an NRZ record, in volts, with the eye height.

    Every output bit after one pattern period of settling is sampled at
    start + latency + k * bit_period + phase. The ideal level of a bit is the
    mean of all samples of its value (ones or zeros), and the residual is the
    sample less that level. The wander is the peak-to-peak of the residual's
    moving average over `window` bits. Latency and phase are given together or
    taken from eye(), on v or on -v, whichever has the higher eye, so an
    inverted output has the same wander. The height is eye() of v as given,
    negative when the output is inverted. The stimulus carries `length` bits,
    and no bit past them is sampled.
    """
    t, v = _record(t, v)
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window < 1:
        raise ValueError(f"window {window!r} must be a positive integer")
    if (latency_s is None) != (phase_s is None):
        raise ValueError("give latency and phase together, or neither")

    # eye of the record as given, inverted only to find the instant
    best = eye(t, v, bits, bit_period, start, length=length)
    height = best["height"]
    polarity = 1.0
    if height < 0:
        inverted = eye(t, -v, bits, bit_period, start, length=length)
        if inverted["height"] > height:
            best, polarity = inverted, -1.0
    if latency_s is None:
        latency_s, phase_s = best["latency_s"], best["phase_s"]
    latency_s = finite(latency_s, "latency")
    phase_s = finite(phase_s, "phase")
    if latency_s < 0 or not 0 <= phase_s < bit_period:
        raise ValueError("latency must not be negative and the phase must lie within one bit")

    # complete bits after one pattern period of settling
    bits = np.asarray(bits)
    pattern = bits.size * bit_period
    first = max(0, int(np.ceil((t[0] + pattern - start - latency_s) / bit_period - 1e-9)))
    last = min(int(np.floor((t[-1] - start - latency_s) / bit_period + 1e-9)) - 1, length - 1)
    index = np.arange(first, last + 1)
    if index.size < 2 * window:
        raise ValueError(f"{index.size} settled bits are fewer than two windows of {window}")
    expected = bits[index % bits.size]
    samples = np.interp(start + latency_s + index * bit_period + phase_s, t, v)

    # residual against the ideal levels, then its moving average
    residual = samples.copy()
    for level in (0, 1):
        chosen = expected == level
        if not np.any(chosen):
            raise ValueError(f"no settled bit is a {level}")
        residual[chosen] -= samples[chosen].mean()
    average = np.convolve(residual, np.ones(window) / window, mode="valid")
    return dict(wander=float(np.ptp(average)), height=float(height), latency_s=float(latency_s),
                phase_s=float(phase_s), inverted=polarity < 0, bits_checked=int(index.size))


def main(argv=None):
    from juniper_rx.ngspice import SimulationError, read_wrdata
    from juniper_rx.prbs import number, prbs

    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.wander",
                                     description="Baseline wander and eye height of an eye bench.")
    parser.add_argument("--order", type=int, required=True, choices=(7, 15))
    parser.add_argument("--rate", type=number, required=True)
    parser.add_argument("--start", type=number, required=True)
    parser.add_argument("--length", type=int, required=True, help="bits that the stimulus carries after start")
    parser.add_argument("--window", type=int, default=WINDOW)
    parser.add_argument("--data", help="wrdata file with time, v(out_p) and v(out_n); "
                                       "eye.dat in $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)

    try:
        path = args.data
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ValueError("SIGNOFF_DIR is not set and no --data is given")
            path = Path(folder) / "eye.dat"
        data = read_wrdata(path)
        if "time" not in data:
            raise ValueError(f"{path} has no time column")
        v = _column(data, "out_p", path) - _column(data, "out_n", path)
        result = wander(data["time"], v, prbs(args.order), 1.0 / _positive(args.rate, "rate"),
                        args.start, args.window, length=args.length)
    except (ValueError, SimulationError) as exc:
        print(f"wander: {exc}", file=sys.stderr)
        return 1
    print(f"wander_mv = {result['wander'] * 1e3:.4f}")
    print(f"height_mv = {result['height'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
