import sys

import numpy as np

from .noise import _vector, finite


def _record(t, v):
    t = _vector(t, "time")
    v = _vector(v, "waveform")
    if t.size != v.size:
        raise ValueError("time and waveform differ in length")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time must rise")
    return t, v


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a number") from exc
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def sbr_height(t, v, bit_period, pulse_start, baseline=None):
    """Eye height of a single-bit response: main cursor less the sum of |ISI cursors|."""
    t, v = _record(t, v)
    bit_period = _positive(bit_period, "bit_period")
    pulse_start = finite(pulse_start, "pulse_start")
    if not t[0] <= pulse_start < t[-1]:
        raise ValueError(f"pulse start {pulse_start} lies outside the record")
    if baseline is None:
        before = np.flatnonzero(t < pulse_start)
        if before.size == 0:
            raise ValueError("no sample before the pulse to take the baseline from")
        baseline = v[before[-1]]
    baseline = finite(baseline, "baseline")

    # main cursor after the pulse starts
    h = v - baseline
    after = np.flatnonzero(t >= pulse_start)
    peak = after[np.argmax(h[after])]
    t_peak = t[peak]
    h0 = h[peak]

    # pre- and post-cursors
    cursors = []
    for k in range(-10, 11):
        instant = t_peak + k * bit_period
        if k != 0 and t[0] <= instant <= t[-1]:
            cursors.append(np.interp(instant, t, h))
    if not cursors:
        raise ValueError("the record holds no cursor beside the main one")
    isi = float(np.sum(np.abs(cursors)))
    return dict(height=float(h0 - isi), h0=float(h0), isi=isi, t_peak=float(t_peak))


def eye(t, v, bits, bit_period, start, phases=32, *, length):
    """Best eye height of a repeating pattern over latency (0 to 4 bits) and sampling phase.

    The stimulus carries `length` bits of the pattern from `start` and then holds its last level,
    so a bit is checked only where the stimulus has it and its whole period, after the latency,
    lies in the record.
    """
    t, v = _record(t, v)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a 1-D array of 0 and 1")
    if bits.min() == bits.max():
        raise ValueError("the pattern holds only one level")
    bit_period = _positive(bit_period, "bit_period")
    start = finite(start, "start")
    if isinstance(phases, bool) or not isinstance(phases, (int, np.integer)) or phases < 1:
        raise ValueError(f"phases {phases!r} must be a positive integer")
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)) or length < 1:
        raise ValueError(f"stimulus length {length!r} must be a positive whole number of bits")
    pattern = bits.size * bit_period
    if t[-1] - t[0] < 2 * pattern:
        raise ValueError(f"the record holds fewer than two pattern periods ({pattern:.4g} s each)")

    best = None
    for latency in range(5):
        # complete output bits after one settling period
        delay = latency * bit_period
        first = max(0, int(np.ceil((t[0] + pattern - start - delay) / bit_period - 1e-9)))
        last = min(int(np.floor((t[-1] - start - delay) / bit_period + 1e-9)) - 1, length - 1)
        if last < first:
            continue
        index = np.arange(first, last + 1)
        expected = bits[index % bits.size]
        if expected.min() == expected.max():
            continue
        for phase_index in range(phases):
            phase = (phase_index + 0.5) * bit_period / phases
            samples = np.interp(start + delay + index * bit_period + phase, t, v)
            height = samples[expected == 1].min() - samples[expected == 0].max()
            if best is None or height > best["height"]:
                errors = int(np.count_nonzero((samples > 0) != (expected == 1)))
                best = dict(height=float(height), phase_s=phase, latency_s=delay,
                            bit_errors=errors, bits_checked=int(index.size))
    if best is None:
        raise ValueError("no complete bit lies in the record after the settling period")
    return best


def _column(data, name, path):
    for key in (f"v({name})", name):
        if key in data:
            return data[key]
    raise ValueError(f"{path} has no column {name}")


def plot(path, t, v, bit_period, instant, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # two unit intervals centred on the sampling instants, traces split at the fold
    fold = np.mod(t - instant + 0.5 * bit_period, 2 * bit_period)
    breaks = np.flatnonzero(np.diff(fold) < 0) + 1
    figure, axes = plt.subplots(figsize=(4, 3), dpi=100)
    for time, value in zip(np.split(fold, breaks), np.split(v, breaks)):
        axes.plot(time * 1e12, value * 1e3, color="tab:blue", linewidth=0.4, alpha=0.4)
    axes.set_xlabel("time in two unit intervals (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def post(argv=None):
    import argparse
    import os
    from pathlib import Path

    from .ngspice import SimulationError, read_wrdata
    from .noise import integrate
    from . import stimuli
    from .prbs import prbs

    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.eye",
                                     description="Eye height, bit errors and SNR of an eye bench.")
    parser.add_argument("--pattern", required=True, choices=sorted(stimuli.PATTERNS),
                        help="the stimulus of the bench, as made by juniper_rx.stimuli")
    parser.add_argument("--plot")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        data = read_wrdata(folder / "eye.dat")
        v = _column(data, "out_p", "eye.dat") - _column(data, "out_n", "eye.dat")
        if "time" not in data:
            raise ValueError("eye.dat has no time column")
        t = data["time"]
        order, rate, _, _ = stimuli.PATTERNS[args.pattern]
        bit_period = 1.0 / rate
        result = eye(t, v, prbs(order), bit_period, stimuli.START, length=stimuli.length(args.pattern))
        lines = [f"height_mv = {result['height'] * 1e3:.4f}", f"bit_errors = {result['bit_errors']}"]

        # noise run is absent on the 2.5 Gb/s bench
        if (folder / "noise.dat").exists():
            noise = read_wrdata(folder / "noise.dat")
            if "frequency" not in noise or "onoise_spectrum" not in noise:
                raise ValueError("noise.dat lacks frequency or onoise_spectrum")
            rms = integrate(noise["frequency"], noise["onoise_spectrum"], 5e9)
            if rms <= 0:
                raise ValueError("integrated output noise is zero")
            lines += [f"noise_mvrms = {rms * 1e3:.5f}", f"snr = {result['height'] / rms:.4f}"]

        if args.plot:
            title = (f"{folder.name}: PRBS-{order} at {rate / 1e9:g} Gb/s, "
                     f"height {result['height'] * 1e3:.2f} mV")
            settled = t >= t[0] + prbs(order).size * bit_period
            instant = stimuli.START + result["latency_s"] + result["phase_s"]
            plot(args.plot, t[settled], v[settled], bit_period, instant, title)
    except (ValueError, SimulationError) as exc:
        print(f"eye: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(post())
