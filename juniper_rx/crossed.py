import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from juniper_rx import ngspice

DECKS = ngspice.ROOT / "benches" / "blocks"
DOC = ngspice.ROOT / "doc" / "crossed_corners.rst"
FOLDER = ngspice.ROOT / "build" / "crossed"
LOCKED = tuple(ngspice.CORNERS)
CORNERS = (*LOCKED, *ngspice.CROSSED)
JOBS = 2
TIMEOUT = 120


class FigureError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    decimals: int
    low: float = None
    high: float = None
    basis: str = ""

    def judge(self, value):
        """'met' or 'missed' against the pass range, or None for a figure without one."""
        if self.low is None and self.high is None:
            return None
        if not math.isfinite(value):
            return "missed"
        if self.low is not None and value < self.low:
            return "missed"
        if self.high is not None and value > self.high:
            return "missed"
        return "met"

    def range_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return "none"


# FIGURES AND PASS RANGES
BLOCKS = {
    "tia": (
        Figure("zt_dbohm", "dBOhm", 2),
        Figure("bw_ghz", "GHz", 3),
        Figure("out_level_v", "V", 3, 0.45, 0.7, "the input node sits at the inverter trip point"),
    ),
    "ctle": (
        Figure("lf_gain_db", "dB", 2, -1.5, 1.5, "gain about 1, with Gm1's share of the spread within 1.5 dB"),
        Figure("boost_db", "dB", 2),
        Figure("boost_ghz", "GHz", 3),
        Figure("out_level_v", "V", 3),
    ),
    "outbuf": (
        Figure("gain_db", "dB", 2),
        Figure("bw_ghz", "GHz", 3, 1.2, None, "the chain's bandwidth target of 1.2 GHz at the slowest corner"),
        Figure("out_level_v", "V", 3, 0.15, 0.45, "the output level of the datasheet"),
        Figure("sink_margin_mv", "mV", 1, 50, None, "the follower sink 50 mV above V_DSAT"),
    ),
    "dcoc_amp": (
        Figure("dc_gain_db", "dB", 1, 40, None, "a loop gain over 100 for the offset"),
        Figure("gbw_khz", "kHz", 0),
        Figure("pm_deg", "deg", 1, 60, None, "the 60 degree target of the loops"),
    ),
    "dcoc_lpf": (
        Figure("corner_mhz", "MHz", 3, 0.68, None, "four times the highest loop crossover of 170 kHz"),
        Figure("droop_mv_per_us", "mV/us", 3, -1, 1, "a droop under 1 mV/us while the loop holds"),
    ),
    "bias": (
        Figure("i_ref_ua", "uA", 2),
        Figure("i_ref_vdd_pct", "%", 1),
    ),
    "pdbias": (
        Figure("vpd_0ua_v", "V", 3),
        Figure("vpd_120ua_v", "V", 3, 0.75, None,
               "0.2 V of photodiode reverse bias over the input node at 120 uA"),
        Figure("vpd_1ma1_v", "V", 3, 0.7, None, "above the input node at the high-light peak"),
        Figure("corner_mhz", "MHz", 2, None, 30, "a cathode on a quiet node still meets -20 dB to 200 MHz"),
        Figure("ripple_200mhz_db", "dB", 2),
        Figure("leakage_ua", "uA", 3),
    ),
}

BENCHES = [
    ["tia.sp", "photodiode front end, no DC light", "CTLE, outbuf, 50 fF", "code 4"],
    ["ctle.sp", "TIA at code 4", "outbuf, 50 fF", "gain from the CTLE's own input"],
    ["outbuf.sp", "TIA and CTLE", "50 fF", "gain from the buffer's own input"],
    ["dcoc_amp.sp", "20 kOhm at 0.15 and 0.45 V", "dcoc_lpf, 100 fF",
     "output held at 0.6 V by a DC-only loop; the lower of the two input levels"],
    ["dcoc_lpf.sp", "1 kOhm", "100 fF", "lowest corner at 0.35, 0.6 and 0.9 V; hold at 0.35 V, input to 0 V"],
    ["bias.sp", "supply through 0.1 Ohm", "both outbufs, dcoc_amp", "change from 1.08 to 1.32 V over 1.2 V"],
    ["pdbias.sp", "supply through 0.1 Ohm", "photodiode and replica, 200 fF, to an input held at 0.55 V",
     "0, 120 uA and 1.1 mA of photocurrent; corner and 200 MHz ripple the worst of the three"],
]


@dataclass
class Result:
    block: str
    corner: str
    values: dict = None
    error: str = None
    seconds: float = 0.0


# DECKS

def deck(block, corner):
    """The block's deck with the corner's model lines after its title line."""
    path = DECKS / f"{block}.sp"
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} is missing")
    title, _, body = path.read_text().partition("\n")
    return f"{title}\n{ngspice.header(corner)}{body}"


def parse(log, figures):
    """Values of the named figures, each printed exactly once as 'name = number'."""
    values = {}
    for figure in figures:
        pattern = re.compile(rf"^\s*{re.escape(figure.name)}\s*=\s*(.*?)\s*$", re.M)
        found = pattern.findall(log)
        if not found:
            raise FigureError(f"{figure.name} is missing")
        if len(found) > 1:
            raise FigureError(f"{figure.name} is printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise FigureError(f"{figure.name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{figure.name} is not finite: {found[0]!r}")
        values[figure.name] = value
    return values


def run_one(block, corner, folder=FOLDER):
    start = time.monotonic()
    result = Result(block, corner)
    try:
        log, _ = ngspice.run(deck(block, corner), Path(folder) / corner / block, block, TIMEOUT)
        result.values = parse(log, BLOCKS[block])
    except (ngspice.SimulationError, FigureError) as exc:
        result.error = str(exc)
    result.seconds = time.monotonic() - start
    return result


def run_all(blocks, corners, folder=FOLDER, jobs=JOBS):
    cases = [(block, corner) for block in blocks for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: run_one(*case, folder), cases))


# TABLE

def cell(figure, result):
    if result is None:
        return "not run"
    if result.error is not None:
        return "**failed**"
    value = result.values[figure.name]
    text = f"{value:.{figure.decimals}f}"
    return f"**{text} missed**" if figure.judge(value) == "missed" else text


def misses(results):
    """Every figure that missed its range, and every deck that failed, as text lines."""
    lines = []
    for result in results:
        if result.error is not None:
            lines.append(f"{result.block} at {result.corner}: failed, {result.error}")
            continue
        for figure in BLOCKS[result.block]:
            value = result.values[figure.name]
            if figure.judge(value) == "missed":
                lines.append(f"{result.block} {figure.name} at {result.corner}: "
                             f"{value:.{figure.decimals}f} {figure.unit}, range {figure.range_text()}")
    return lines


def corner_text(name):
    c = ngspice.CORNERS.get(name) or ngspice.CROSSED[name]
    kind = "locked" if name in ngspice.CORNERS else "crossed"
    return [name, kind, c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c["res"]]


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {item}" for item in row[1:]]
    return "\n".join(lines) + "\n"


def document(results, corners, seconds, jobs=JOBS):
    by_case = {(r.block, r.corner): r for r in results}
    blocks = [b for b in BLOCKS if any(r.block == b for r in results)]

    rows = []
    for block in blocks:
        for figure in BLOCKS[block]:
            rows.append([f"{block} {figure.name}", figure.unit, figure.range_text(),
                         *[cell(figure, by_case.get((block, corner))) for corner in corners]])

    failed = [r for r in results if r.error is not None]
    missed = misses(results)
    longest = max(results, key=lambda r: r.seconds)
    parts = [
        ".. Generated by python3 -m juniper_rx.crossed (make crossed). Do not edit by hand.",
        "",
        "Block benches at the crossed corners",
        "====================================",
        "",
        "Each block has a short deck in benches/blocks/ that drives it through a real source and loads it",
        "with its next stage. The table below comes from one run of ``make crossed`` on the schematic",
        "netlists of spice/ with their estimated wire loads, at the three locked corners and at the crossed",
        "corners that the specification's supply, temperature and process ranges allow. No figure here is",
        "extracted or from the model.",
        "",
        f"The run took {seconds:.0f} s with {jobs} decks at a time. The longest deck, {longest.block} at",
        f"{longest.corner}, took {longest.seconds:.1f} s.",
        "",
        "A figure outside its range is marked missed, and a deck that stopped is marked failed, with its",
        "error below. Figures without a range are printed only, because the architecture gives no budget",
        "for the block alone.",
        "",
        "Benches",
        "-------",
        "",
        list_table(["Deck", "Source", "Load", "Conditions"], BENCHES),
        "The sink margin is V_DS less PSP103's ``vdss`` (the drain saturation voltage at the bias",
        "point) of the buffer's sink, read from the operating point.",
        "",
        "The pass ranges come from the architecture's budgets:",
        "",
        *[f"- {block} {figure.name}, {figure.range_text()} {figure.unit}: {figure.basis}."
          for block in blocks for figure in BLOCKS[block] if figure.basis],
        "",
        "Corners",
        "-------",
        "",
        list_table(["Corner", "Kind", "Process", "vdd (V)", "temp (C)", "Passives"],
                   [corner_text(c) for c in corners]),
        "Figures",
        "-------",
        "",
        list_table(["Figure", "Unit", "Range", *corners], rows),
        "Misses and failures",
        "-------------------",
        "",
    ]
    if missed:
        parts += [f"- {line}" for line in missed]
    else:
        parts.append("Every figure with a range met it, and every deck ran.")
    parts.append("")
    if failed:
        parts.append(f"{len(failed)} of {len(results)} runs failed.")
        parts.append("")
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.crossed")
    parser.add_argument("--blocks", nargs="+", default=list(BLOCKS), choices=list(BLOCKS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)

    start = time.monotonic()
    results = run_all(args.blocks, args.corners, args.out, args.jobs)
    seconds = time.monotonic() - start
    args.doc.write_text(document(results, args.corners, seconds, args.jobs))

    for line in misses(results):
        print(line)
    print(f"{len(results)} runs in {seconds:.0f} s; table in {args.doc}")
    return 1 if any(r.error is not None for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
