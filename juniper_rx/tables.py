import argparse
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from juniper_rx import ngspice

CORNERS = ("tt", "slow_cold", "fast_hot")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.4, 0.5, 1.0)
RATIOS = (1.5, 2.0, 3.0)
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
VGS_STEP = 0.01

MOS_COLUMNS = ("corner", "device", "l_um", "vgs_v", "id_a_per_um", "gm_id", "gm_gds", "ft_hz")
INVERTER_COLUMNS = ("corner", "l_um", "ratio", "trip_v", "current_a_per_um", "gain", "fo4_s")


class TableError(ValueError):
    pass


def mosfet(name, kind, d, g, s, b, w_um, l_um, finger_um=5.0):
    """Kit MOSFET with junction areas and perimeters, split into fingers of at most finger_um."""
    ng = max(1, math.ceil(w_um / finger_um - 1e-9))
    return (f"{name} {d} {g} {s} {b} {kind} w={w_um:g}u l={l_um:g}u ng={ng} "
            f"as={w_um * 0.34:g}p ad={w_um * 0.34:g}p "
            f"ps={2 * w_um + 0.68 * ng:g}u pd={2 * w_um + 0.68 * ng:g}u")


def probe(instance, kind, quantity):
    return f"@n.{instance.lower()}.n{kind}[{quantity}]"


# DECKS

def mos_deck(corner, kind):
    vdd = ngspice.CORNERS[corner]["vdd"]
    sign = 1 if kind == "sg13_lv_nmos" else -1
    lines = [f"* {kind} gm/ID sweep at {corner}", ngspice.header(corner),
             f"VD d 0 {sign * vdd / 2:g}", "VG g 0 0"]
    names = []
    for i, length in enumerate(LENGTHS_UM):
        lines.append(mosfet(f"XM{i}", kind, "d", "g", "0", "0", 1.0, length))
        names.append(f"XM{i}")

    # PSP keeps the overlap charge apart from cgg, so the gate total adds cgsol and cgdol
    quantities = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
    saves = " ".join(probe(n, kind, q) for n in names for q in quantities)
    lets = []
    vectors = []
    for i, n in enumerate(names):
        for q in quantities:
            lets.append(f"let {q}_{i} = {probe(n, kind, q)}")
            vectors.append(f"{q}_{i}")
    lines += [".control", f"save {saves}",
              f"dc VG 0 {sign * vdd:g} {sign * VGS_STEP:g}",
              *lets, "set wr_singlescale", "set wr_vecnames",
              f"wrdata mos.dat {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_op_deck(corner):
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = [f"* self-biased inverters at {corner}", ngspice.header(corner), f"VDD vdd 0 {vdd:g}"]
    lets = []
    for i, (length, ratio) in enumerate(inverter_cases()):
        lines.append(mosfet(f"XN{i}", "sg13_lv_nmos", f"o{i}", f"o{i}", "0", "0", 1.0, length))
        lines.append(mosfet(f"XP{i}", "sg13_lv_pmos", f"o{i}", f"o{i}", "vdd", "vdd", ratio, length))
        lets += [f"let trip_{i} = v(o{i})",
                 f"let current_{i} = abs({probe(f'XN{i}', 'sg13_lv_nmos', 'ids')})",
                 f"let gain_{i} = ({probe(f'XN{i}', 'sg13_lv_nmos', 'gm')} + {probe(f'XP{i}', 'sg13_lv_pmos', 'gm')})"
                 f" / ({probe(f'XN{i}', 'sg13_lv_nmos', 'gds')} + {probe(f'XP{i}', 'sg13_lv_pmos', 'gds')})",
                 f"print trip_{i} current_{i} gain_{i}"]
    lines += [".control", "op", *lets, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fo4_deck(corner):
    vdd = ngspice.CORNERS[corner]["vdd"]
    lines = [f"* FO4 inverter delay at {corner}", ngspice.header(corner),
             ".options method=gear reltol=1e-4",
             ".subckt inverter a y vdd vss wn=1 wp=2 l=0.3",
             "XN y a vss vss sg13_lv_nmos w={wn*1e-6} l={l*1e-6} as={wn*0.34e-12} ad={wn*0.34e-12}"
             " ps={(2*wn+0.68)*1e-6} pd={(2*wn+0.68)*1e-6}",
             "XP y a vdd vdd sg13_lv_pmos w={wp*1e-6} l={l*1e-6} as={wp*0.34e-12} ad={wp*0.34e-12}"
             " ps={(2*wp+0.68)*1e-6} pd={(2*wp+0.68)*1e-6}",
             ".ends inverter",
             f"VDD vdd 0 {vdd:g}",
             f"VIN src 0 PULSE(0 {vdd:g} 200p 50p 50p 5n 10.4n)"]
    vectors = []
    for i, (length, ratio) in enumerate(inverter_cases()):
        size = f"wn=1 wp={ratio:g} l={length:g}"
        # the driver also sees FO4, so the device under test gets a realistic input edge
        lines.append(f"XD{i} src a{i} vdd 0 inverter {size}")
        lines.append(f"XU{i} a{i} y{i} vdd 0 inverter {size}")
        for k in range(3):
            lines.append(f"XA{i}_{k} a{i} na{i}_{k} vdd 0 inverter {size}")
        for k in range(4):
            lines.append(f"XL{i}_{k} y{i} ny{i}_{k} vdd 0 inverter {size}")
        vectors += [f"v(a{i})", f"v(y{i})"]
    lines += [".control", "tran 4p 10.4n", "set wr_singlescale", "set wr_vecnames",
              f"wrdata fo4.dat {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_cases():
    return [(length, ratio) for length in LENGTHS_UM for ratio in RATIOS]


# EXTRACTION

def crossings(t, v, level, rising):
    above = v > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for k in edges:
        if bool(above[k + 1]) != rising:
            continue
        fraction = (level - v[k]) / (v[k + 1] - v[k])
        times.append(t[k] + fraction * (t[k + 1] - t[k]))
    return times


def fo4_delay(t, v_in, v_out, vdd):
    """Mean of the rising and falling propagation delays, input falling first."""
    half = vdd / 2
    delays = []
    for in_rising in (False, True):
        starts = crossings(t, v_in, half, in_rising)
        ends = crossings(t, v_out, half, not in_rising)
        if not starts:
            raise TableError("inverter input never crosses mid-supply")
        later = [e for e in ends if e > starts[0]]
        if not later:
            raise TableError("inverter output never follows its input")
        delays.append(later[0] - starts[0])
    return float(np.mean(delays))


def mos_rows(corner, kind, data):
    vgs = np.abs(data[next(iter(data))])
    rows = []
    for i, length in enumerate(LENGTHS_UM):
        ids = np.abs(data[f"ids_{i}"])
        gm = np.abs(data[f"gm_{i}"])
        gds = np.abs(data[f"gds_{i}"])
        cgg = data[f"cgg_{i}"] + data[f"cgsol_{i}"] + data[f"cgdol_{i}"]
        for k in range(len(vgs)):
            if ids[k] <= 0 or gds[k] <= 0 or cgg[k] <= 0:
                continue
            rows.append(dict(corner=corner, device=kind, l_um=length, vgs_v=round(float(vgs[k]), 4),
                             id_a_per_um=float(ids[k]), gm_id=float(gm[k] / ids[k]),
                             gm_gds=float(gm[k] / gds[k]), ft_hz=float(gm[k] / (2 * math.pi * cgg[k]))))
    return rows


def run_corner_job(job, folder):
    corner, what = job
    work = Path(folder, f"{corner}_{what}")
    if what in DEVICES:
        ngspice.run(mos_deck(corner, what), work, what)
        return mos_rows(corner, what, ngspice.read_wrdata(work / "mos.dat"))
    if what == "inverter":
        _, figures = ngspice.run(inverter_op_deck(corner), work, what)
        rows = []
        for i, (length, ratio) in enumerate(inverter_cases()):
            try:
                trip, current, gain = (figures[f"{q}_{i}"][-1] for q in ("trip", "current", "gain"))
            except KeyError as exc:
                raise TableError(f"inverter run at {corner} printed no {exc}") from exc
            rows.append(dict(corner=corner, l_um=length, ratio=ratio, trip_v=trip,
                             current_a_per_um=current, gain=gain))
        return rows
    ngspice.run(fo4_deck(corner), work, what)
    data = ngspice.read_wrdata(work / "fo4.dat")
    t = data[next(iter(data))]
    vdd = ngspice.CORNERS[corner]["vdd"]
    return [fo4_delay(t, data[f"v(a{i})"], data[f"v(y{i})"], vdd) for i in range(len(inverter_cases()))]


def build(out, workers=2):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(c, w) for c in CORNERS for w in (*DEVICES, "inverter", "fo4")]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run_corner_job(job, out / "runs"), jobs)))

    mos = [row for (c, w), rows in results.items() if w in DEVICES for row in rows]
    inverter = []
    for corner in CORNERS:
        for row, delay in zip(results[(corner, "inverter")], results[(corner, "fo4")]):
            inverter.append(dict(row, fo4_s=delay))
    write_csv(out / "mos.csv", MOS_COLUMNS, mos)
    write_csv(out / "inverter.csv", INVERTER_COLUMNS, inverter)
    return out


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})


# READER

def read_csv(path, columns, text_columns):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != columns:
            raise TableError(f"{path} has columns {reader.fieldnames}, expected {list(columns)}")
        rows = []
        for number, raw in enumerate(reader, start=2):
            row = {}
            for key in columns:
                value = raw.get(key)
                if value is None or value == "":
                    raise TableError(f"{path} line {number} has no {key}")
                if key in text_columns:
                    row[key] = value
                    continue
                try:
                    row[key] = float(value)
                except ValueError as exc:
                    raise TableError(f"{path} line {number}: {key} = {value!r} is not a number") from exc
                if not math.isfinite(row[key]):
                    raise TableError(f"{path} line {number}: {key} is not finite")
            if None in raw:
                raise TableError(f"{path} line {number} has extra fields")
            rows.append(row)
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


class Tables:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.mos = read_csv(self.folder / "mos.csv", MOS_COLUMNS, ("corner", "device"))
        self.inverter = read_csv(self.folder / "inverter.csv", INVERTER_COLUMNS, ("corner",))

    def inverter_rows(self, corner, l_um):
        rows = [r for r in self.inverter if r["corner"] == corner and math.isclose(r["l_um"], l_um)]
        if len(rows) < 2:
            raise TableError(f"inverter table has {len(rows)} ratios for {corner} at L {l_um} um")
        return sorted(rows, key=lambda r: r["ratio"])

    def ratio_for_trip(self, l_um, trip_v, corner="tt"):
        """Wp/Wn that puts the trip point nearest trip_v, interpolated in log(ratio) within the table."""
        rows = self.inverter_rows(corner, l_um)
        trips = np.array([r["trip_v"] for r in rows])
        logs = np.log([r["ratio"] for r in rows])
        if np.any(np.diff(trips) <= 0):
            raise TableError(f"trip point does not rise with Wp/Wn at {corner}, L {l_um} um")
        return float(np.exp(np.interp(trip_v, trips, logs)))

    def inverter_at(self, corner, l_um, ratio, key):
        """A column of the inverter table interpolated in log(ratio)."""
        rows = self.inverter_rows(corner, l_um)
        logs = np.log([r["ratio"] for r in rows])
        values = np.array([r[key] for r in rows])
        return float(np.interp(math.log(ratio), logs, values))

    def mos_curve(self, corner, device, l_um):
        rows = [r for r in self.mos
                if r["corner"] == corner and r["device"] == device and math.isclose(r["l_um"], l_um)]
        if len(rows) < 2:
            raise TableError(f"no sweep of {device} at {corner}, L {l_um} um")
        rows.sort(key=lambda r: r["vgs_v"])
        return {key: np.array([r[key] for r in rows]) for key in MOS_COLUMNS[3:]}


def plot(path, tables, corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100, sharey=True)
    for axis, device in zip(axes, DEVICES):
        for length in LENGTHS_UM:
            curve = tables.mos_curve(corner, device, length)
            keep = curve["id_a_per_um"] > 1e-9
            axis.semilogx(curve["id_a_per_um"][keep] * 1e6, curve["gm_id"][keep], label=f"L {length:g} um")
        axis.set_title(f"{device} at {corner}, V_DS = VDD/2", fontsize=8)
        axis.set_xlabel("I_D/W (uA/um)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("gm/I_D (1/V)")
    axes[1].legend(fontsize=6)
    figure.suptitle("gm/ID tables, python3 -m juniper_rx.tables", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.tables")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        out = build(args.out, args.workers)
        tables = Tables(out)
        if args.plot:
            plot(args.plot, tables)
    except (ngspice.SimulationError, TableError) as exc:
        print(f"tables failed: {exc}", file=sys.stderr)
        return 1

    print(f"{'corner':<10} {'L/um':>5} {'Wp/Wn':>5} {'trip/V':>7} {'I/uA/um':>8} {'gain':>6} {'FO4/ps':>7}")
    for r in tables.inverter:
        print(f"{r['corner']:<10} {r['l_um']:5.2f} {r['ratio']:5.1f} {r['trip_v']:7.3f} "
              f"{r['current_a_per_um'] * 1e6:8.2f} {r['gain']:6.1f} {r['fo4_s'] * 1e12:7.1f}")
    print(f"tables written to {out} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
