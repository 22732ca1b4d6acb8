import argparse
import re
import sys
from pathlib import Path

import numpy as np

from juniper_rx import ngspice, response
from juniper_rx.noise import _vector, finite, input_referred, integrate
from juniper_rx.trim import CODES, NOISE_FMAX, REFERENCE

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RESET_CODE = 4
BAND_DBOHM = (59.0, 61.0)
MIN_BANDWIDTH = 0.9e9
PSRR_LIMIT_DB = -20.0
PSRR_FMAX = 200e6
EXTRACTED = "* rx_core, extracted by Magic"
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")
GAIN_FILE = re.compile(r"^gain_(?P<code>[01]{3})_(?P<current>\d+)u\.dat$")

# figures recomputed from the files must match those the run printed, to the digits it printed
AGREE_ABS = 1e-3
AGREE_REL = 1e-4


class PlotError(ValueError):
    pass


# MEASUREMENTS

def input_density(noise_freq, out_density, ac_freq, zt_db):
    """Input-referred current density: output density over |Zt|, Zt interpolated in log frequency."""
    noise_freq = _vector(noise_freq, "noise frequency")
    out_density = _vector(out_density, "output density")
    ac_freq, zt_db = response._sweep(ac_freq, zt_db)
    if noise_freq.size != out_density.size:
        raise PlotError("noise frequency and output density differ in length")
    if noise_freq[0] <= 0 or np.any(np.diff(noise_freq) <= 0):
        raise PlotError("noise frequencies must be positive and rise strictly")
    if np.any(out_density < 0):
        raise PlotError("output density is negative")
    if noise_freq[0] < ac_freq[0] or noise_freq[-1] > ac_freq[-1]:
        raise PlotError(f"noise from {noise_freq[0]:.4g} to {noise_freq[-1]:.4g} Hz lies outside "
                        f"the AC sweep from {ac_freq[0]:.4g} to {ac_freq[-1]:.4g} Hz")

    zt_ohm = 10 ** (np.interp(np.log(noise_freq), np.log(ac_freq), zt_db) / 20)
    return out_density / zt_ohm


def integrated_uarms(noise_freq, out_density, ac_freq, zt_db):
    """Output noise integrated to 5 GHz over the transimpedance at 50 MHz, in uArms."""
    zt_db = response.value_at(ac_freq, zt_db, REFERENCE)
    return input_referred(integrate(noise_freq, out_density, fmax=NOISE_FMAX), 10 ** (zt_db / 20)) * 1e6


def worst(values):
    """Key of the highest value."""
    if not isinstance(values, dict) or not values:
        raise PlotError("no values to pick the worst from")
    try:
        checked = {key: finite(value, f"value of {key}") for key, value in values.items()}
    except ValueError as exc:
        raise PlotError(str(exc)) from exc
    return max(checked, key=checked.get)


# RUN FILES

def _figures(log):
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        found = ngspice.FIGURE.match(line)
        if found:
            figures.setdefault(found.group(1), []).append(float(found.group(2)))
    return figures


def _logged(figures, name, log):
    values = figures.get(name)
    if not values or len(values) != 1:
        raise PlotError(f"{log} must print {name} exactly once")
    return values[0]


def _check(value, logged, name, folder):
    if not abs(value - logged) <= AGREE_ABS + AGREE_REL * abs(logged):
        raise PlotError(f"{folder}: {name} {value:.5g} from its files disagrees with {logged:.5g} in its log")


def netlist(folder):
    """'extracted' where the run's cells hold rx_core as extracted from its layout, else 'schematic'."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells} is missing")
    return "extracted" if EXTRACTED in cells.read_text().splitlines() else "schematic"


def _columns(data, names, path):
    missing = [name for name in names if name not in data]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    return [data[name] for name in names]


def read_trim(folder):
    """Trimmed code, responses at it and at the reset code, and input noise of one trim run."""
    folder = Path(folder)
    log = folder / "command.log"
    figures = _figures(log)
    code = _logged(figures, "trim_code", log)
    if code not in CODES:
        raise PlotError(f"{log}: trim_code {code:g} is not a code from 0 to 7")
    code = int(code)

    curves = {}
    for which in sorted({code, RESET_CODE}):
        path = folder / f"response_{which}" / "ac.dat"
        curves[which] = _columns(ngspice.read_wrdata(path), ("frequency", "zt"), path)
    path = folder / f"response_{code}" / "noise.dat"
    noise_freq, out_density = _columns(ngspice.read_wrdata(path), ("frequency", "onoise_spectrum"), path)

    ac_freq, zt_db = curves[code]
    result = dict(
        code=code, curves=curves, netlist=netlist(folder),
        zt_dbohm=response.value_at(ac_freq, zt_db, REFERENCE),
        zt_reset_dbohm=response.value_at(*curves[RESET_CODE], REFERENCE),
        bw_ghz=response.bandwidth(ac_freq, zt_db, REFERENCE) / 1e9,
        noise_uarms=integrated_uarms(noise_freq, out_density, ac_freq, zt_db),
        noise_freq=noise_freq, density=input_density(noise_freq, out_density, ac_freq, zt_db))
    for name in ("zt_dbohm", "bw_ghz", "noise_uarms"):
        _check(result[name], _logged(figures, name, log), name, folder)
    return result


def read_gain(path):
    """Frequency and supply to output gain in dB from a two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]

    # the deck does not set wr_vecnames, but a header line is allowed
    if rows and rows[0] == ["frequency", "gain"]:
        rows = rows[1:]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise PlotError(f"{path} has a line that is not two numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2:
        raise PlotError(f"{path} does not hold two columns of at least 2 rows")
    try:
        return response._sweep(data[:, 0], data[:, 1])
    except ValueError as exc:
        raise PlotError(f"{path}: {exc}") from None


def read_model(folder):
    """The transistors' and the model's response at the reset code from one model bench run."""
    folder = Path(folder)
    log = folder / "command.log"
    errors = _figures(log).get("bw_error_pct", [])
    if len(errors) != len(CODES):
        raise PlotError(f"{log} must print bw_error_pct once for each of the {len(CODES)} codes")

    path = folder / f"blocks_{RESET_CODE}" / "ac.dat"
    data = ngspice.read_wrdata(path)
    freq, p_re, p_im, n_re, n_im = _columns(data, ("frequency", "out_p_re", "out_p_im", "out_n_re", "out_n_im"),
                                            path)
    transistors = 20 * np.log10(np.abs((p_re - n_re) + 1j * (p_im - n_im)))
    path = folder / "model_ac" / "model_ac.dat"
    model_freq, model = _columns(ngspice.read_wrdata(path), ("frequency", f"zt{RESET_CODE}"), path)

    bw = response.bandwidth(freq, transistors, REFERENCE)
    bw_model = response.bandwidth(model_freq, model, REFERENCE)
    result = dict(curves={"transistors": (freq, transistors), "model": (model_freq, model)},
                  netlist=netlist(folder), bw_ghz=bw / 1e9, bw_model_ghz=bw_model / 1e9,
                  bw_error_pct=100 * (bw_model - bw) / bw)
    _check(result["bw_error_pct"], errors[RESET_CODE], "bw_error_pct", folder)
    return result


def read_psrr_sample(folder):
    """Gain curves of one psrr run and the case holding its highest gain up to 200 MHz."""
    folder = Path(folder)
    paths = sorted(path for path in folder.iterdir() if GAIN_FILE.match(path.name)) if folder.is_dir() else []
    if not paths:
        raise PlotError(f"{folder} holds no gain_CODE_CURRENT.dat")
    log = folder / "run.log"
    logged = _figures(log).get("gain_db", [])
    if len(logged) != len(paths):
        raise PlotError(f"{log} prints {len(logged)} gain_db for {len(paths)} gain files")

    curves, peaks = {}, {}
    for path in paths:
        found = GAIN_FILE.match(path.name)
        case = f"code {found['code']} at {int(found['current'])} uA"
        freq, gain = read_gain(path)
        inside = freq <= PSRR_FMAX * (1 + 1e-9)
        if not np.any(inside):
            raise PlotError(f"{path} has no point up to {PSRR_FMAX / 1e6:g} MHz")
        curves[case] = (freq, gain)
        peaks[case] = float(np.max(gain[inside]))
    case = worst(peaks)
    _check(peaks[case], max(logged), "gain_db", folder)
    return dict(curves=curves, case=case, gain_db=peaks[case], netlist=netlist(folder))


def _bench_root(folder, bench):
    folder = Path(folder)
    nested = folder / "spec" / bench
    return nested if nested.is_dir() else folder


def corner_folders(runs, bench):
    """The run folder of each locked corner, from output folders of a bench without samples."""
    found = {}
    for run in runs:
        root = _bench_root(run, bench)
        if not root.is_dir():
            raise PlotError(f"{root} is missing")
        for corner in CORNERS:
            if (root / corner).is_dir():
                if corner in found:
                    raise PlotError(f"{corner} is in both {found[corner]} and {root / corner}")
                found[corner] = root / corner
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"no {bench} run at {', '.join(missing)} under {', '.join(map(str, runs))}")
    return found


def psrr_folders(runs):
    """{corner: {sample: folder}} of every locked corner, from psrr output folders."""
    found = {corner: {} for corner in CORNERS}
    for run in runs:
        root = _bench_root(run, "psrr")
        if not root.is_dir():
            raise PlotError(f"{root} is missing")
        for path in sorted(root.iterdir()):
            m = SAMPLE_FOLDER.match(path.name)
            if not m or m["corner"] not in CORNERS:
                continue
            samples = found[m["corner"]]
            number = int(m["number"])
            if number in samples:
                raise PlotError(f"sample {number} at {m['corner']} is in both {samples[number]} and {path}")
            samples[number] = path
    missing = [corner for corner in CORNERS if not found[corner]]
    if missing:
        raise PlotError(f"no psrr sample at {', '.join(missing)} under {', '.join(map(str, runs))}")
    return found


def _one_netlist(results):
    kinds = {result["netlist"] for result in results}
    if len(kinds) != 1:
        raise PlotError("the runs mix extracted and schematic rx_core")
    return kinds.pop()


# PLOTS

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    return plt, figure, axes


def _save(plt, figure, axes, path, title):
    axes.set_title(title, fontsize=9)
    axes.grid(which="both", alpha=0.25)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_response(results, path):
    plt, figure, axes = _figure()
    axes.axhspan(*BAND_DBOHM, color="0.85", label="59 to 61 dBOhm at 50 MHz")
    axes.axvline(MIN_BANDWIDTH / 1e9, color="0.3", linestyle=":", label="0.9 GHz")
    for corner, result in results.items():
        freq, zt_db = result["curves"][result["code"]]
        axes.semilogx(freq / 1e9, zt_db, color=COLORS[corner], linewidth=1.5,
                      label=f"{corner}, code {result['code']}: {result['zt_dbohm']:.2f} dBOhm, "
                            f"{result['bw_ghz']:.2f} GHz")
        freq, zt_db = result["curves"][RESET_CODE]
        axes.semilogx(freq / 1e9, zt_db, color=COLORS[corner], linewidth=1, linestyle="--")
    axes.plot([], [], color="0.4", linestyle="--", linewidth=1, label=f"reset code {RESET_CODE}")
    axes.set_xlim(0.01, 10)
    axes.set_ylim(40, 66)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.legend(fontsize=7, loc="lower left")
    netlist = _one_netlist(results.values())
    _save(plt, figure, axes, path, f"trim bench, {netlist} rx_core, 20 uA: trimmed (solid) and reset code")


def plot_noise(results, path):
    plt, figure, axes = _figure()
    for corner, result in results.items():
        axes.loglog(result["noise_freq"] / 1e9, result["density"] * 1e12, color=COLORS[corner],
                    linewidth=1.5, label=f"{corner}, code {result['code']}: "
                                         f"{result['noise_uarms']:.3f} uArms to 5 GHz")
    axes.axvline(NOISE_FMAX / 1e9, color="0.3", linestyle=":", label="5 GHz, end of integration")
    axes.set_xlim(0.01, 6)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    axes.legend(fontsize=7, loc="upper left")
    netlist = _one_netlist(results.values())
    _save(plt, figure, axes, path, f"trim bench, {netlist} rx_core, 20 uA, trimmed code: "
                                   "output noise over |Zt|")


def plot_model(results, path):
    plt, figure, axes = _figure()
    for corner, result in results.items():
        freq, zt_db = result["curves"]["transistors"]
        axes.semilogx(freq / 1e9, zt_db, color=COLORS[corner], linewidth=1.5,
                      label=f"{corner}: {result['bw_ghz']:.3f} GHz, model {result['bw_model_ghz']:.3f} GHz "
                            f"({result['bw_error_pct']:+.1f} %)")
        freq, zt_db = result["curves"]["model"]
        axes.semilogx(freq / 1e9, zt_db, color=COLORS[corner], linewidth=1, linestyle="--")
    axes.plot([], [], color="0.4", linestyle="--", linewidth=1, label="Verilog-A model")
    axes.set_xlim(1e-5, 10)
    axes.set_ylim(20, 66)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.legend(fontsize=7, loc="lower center")
    netlist = _one_netlist(results.values())
    _save(plt, figure, axes, path, f"model bench, {netlist} rx_core (solid) and the model fitted "
                                   f"to it, code {RESET_CODE}")


def plot_psrr(samples, path):
    worst_samples = {corner: worst({n: s["gain_db"] for n, s in runs.items()}) for corner, runs in samples.items()}
    worst_corner = worst({corner: samples[corner][n]["gain_db"] for corner, n in worst_samples.items()})

    plt, figure, axes = _figure()
    for number, sample in sorted(samples[worst_corner].items()):
        freq, gain = sample["curves"][sample["case"]]
        axes.semilogx(freq, gain, color=COLORS[worst_corner], linewidth=0.6, alpha=0.25)
    axes.plot([], [], color=COLORS[worst_corner], linewidth=0.6, alpha=0.4,
              label=f"{worst_corner}, every sample at its worst code and current")
    for corner, number in worst_samples.items():
        sample = samples[corner][number]
        freq, gain = sample["curves"][sample["case"]]
        axes.semilogx(freq, gain, color=COLORS[corner], linewidth=2,
                      label=f"{corner}, sample {number}, {sample['case']}: {sample['gain_db']:.1f} dB")
    axes.plot([freq[0], PSRR_FMAX], [PSRR_LIMIT_DB] * 2, color="black", linewidth=1.5, linestyle="--",
              label="-20 dB limit to 200 MHz")
    axes.set_xlim(freq[0], PSRR_FMAX)
    axes.set_ylim(top=-15)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply to differential output (dB)")
    axes.legend(fontsize=7, loc="lower right")
    netlist = _one_netlist([s for runs in samples.values() for s in runs.values()])
    counts = {len(runs) for runs in samples.values()}
    count = f"{counts.pop()} mismatch samples per corner" if len(counts) == 1 else "mismatch samples"
    _save(plt, figure, axes, path, f"psrr bench, {netlist} rx_core, {count}")
    return worst_samples, worst_corner


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.plots",
                                     description="Datasheet plots from signoff runs of trim, psrr and model.")
    parser.add_argument("kind", choices=("response", "noise", "psrr", "model"))
    parser.add_argument("--runs", nargs="+", required=True,
                        help="output folders of signoff sim (or their spec/BENCH folders)")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)

    lines = []
    try:
        if args.kind in ("response", "noise"):
            folders = corner_folders(args.runs, "trim")
            results = {corner: read_trim(folder) for corner, folder in folders.items()}
            for corner, result in results.items():
                lines.append(f"{corner}_trim_code = {result['code']}")
                if args.kind == "response":
                    lines += [f"{corner}_zt_dbohm = {result['zt_dbohm']:.4f}",
                              f"{corner}_zt_reset_dbohm = {result['zt_reset_dbohm']:.4f}",
                              f"{corner}_bw_ghz = {result['bw_ghz']:.4f}"]
                else:
                    lines.append(f"{corner}_noise_uarms = {result['noise_uarms']:.4f}")
            (plot_response if args.kind == "response" else plot_noise)(results, args.out)
        elif args.kind == "model":
            folders = corner_folders(args.runs, "model")
            results = {corner: read_model(folder) for corner, folder in folders.items()}
            for corner, result in results.items():
                lines += [f"{corner}_bw_ghz = {result['bw_ghz']:.4f}",
                          f"{corner}_bw_model_ghz = {result['bw_model_ghz']:.4f}",
                          f"{corner}_bw_error_pct = {result['bw_error_pct']:.3f}"]
            plot_model(results, args.out)
        else:
            samples = {corner: {number: read_psrr_sample(folder) for number, folder in runs.items()}
                       for corner, runs in psrr_folders(args.runs).items()}
            worst_samples, worst_corner = plot_psrr(samples, args.out)
            for corner, number in worst_samples.items():
                lines += [f"{corner}_samples = {len(samples[corner])}",
                          f"{corner}_worst_sample = {number}",
                          f"{corner}_worst_gain_db = {samples[corner][number]['gain_db']:.3f}"]
            lines.append(f"# worst corner {worst_corner}")
    except (ValueError, ngspice.SimulationError) as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
