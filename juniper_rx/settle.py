import argparse
import os
import sys
from pathlib import Path

import numpy as np

from juniper_rx.ngspice import SimulationError, read_wrdata


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not fall")
    return t, v


def settle_time(t, v, begin, end, band):
    """Time from begin until v stays within +-band up to end; end - begin where it never settles."""
    t, v = _record(t, v)
    if not t[0] <= begin < end <= t[-1] or band <= 0:
        raise ValueError("window lies outside the record or band is not positive")
    inside = (t >= begin) & (t <= end)
    tw, vw = t[inside], v[inside]
    outside = np.abs(vw) > band
    if outside[-1]:
        return end - begin
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # the band is crossed between the last sample outside and the next one
    t0, t1, v0, v1 = tw[last], tw[last + 1], abs(vw[last]), abs(vw[last + 1])
    return t0 + (t1 - t0) * (v0 - band) / (v0 - v1) - begin


def kick(t, v, at, end):
    """Signed extreme of v - v(at) over [at, end]: how far re-enabling moves the output."""
    t, v = _record(t, v)
    if not t[0] < at < end <= t[-1]:
        raise ValueError("the kick window lies outside the record")
    # from the last sample before the edge
    before = v[t < at][-1]
    change = v[(t >= at) & (t <= end)] - before
    if change.size == 0:
        raise ValueError("no sample after the re-enable")
    return float(change[np.argmax(np.abs(change))])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.settle")
    parser.add_argument("--band", type=float, default=5e-3)
    parser.add_argument("--window", type=float, nargs=2, action="append", required=True,
                        metavar=("BEGIN", "END"))
    parser.add_argument("--kick", type=float, metavar="TIME", help="re-enable time, measured to the end")
    parser.add_argument("--record", default="startup.dat", help="wrdata file in the run folder")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = read_wrdata(folder / args.record)
        t, vp, vn = data["time"], data["v(out_p)"], data["v(out_n)"]
    except (KeyError, SimulationError) as exc:
        print(f"{args.record} unreadable: {exc}", file=sys.stderr)
        return 1
    try:
        for begin, end in args.window:
            print(f"settle_us = {settle_time(t, vp - vn, begin, end, args.band) * 1e6:.4g}")
        if args.kick is not None:
            print(f"kick_mv = {kick(t, vp - vn, args.kick, t[-1]) * 1e3:.4g}")
    except ValueError as exc:
        print(f"{args.record} does not fit the windows: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
