import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from juniper_rx import ngspice, stimuli
from juniper_rx.eye import eye
from juniper_rx.mismatch import RecordError, sample_figures
from juniper_rx.prbs import prbs

RATE = 1.25e9
START = 20e-9
# the eye deck must reproduce the offset bench's sample, checked on vos at 5 uA
AGREEMENT_MV = 0.2


def figures(folder, names=("sink_0ua_ua", "vos_5ua_mv")):
    """{sample: {name: value}} from the run logs of a mismatch run of the offset bench."""
    try:
        samples = sample_figures(folder)
    except RecordError as exc:
        raise ngspice.SimulationError(f"{folder}: {exc}") from exc
    found = {}
    for sample, values in samples.items():
        missing = [name for name in names if name not in values]
        if missing:
            raise ngspice.SimulationError(f"sample {sample} under {folder} lacks {', '.join(missing)}")
        found[sample] = {name: values[name][-1] for name in names}
    return found


def worst(sink, count):
    """Samples with the `count` lowest and `count` highest sink currents at 0 uA, lowest first."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count {count!r} must be a positive integer")
    if len(sink) < 2:
        raise ValueError("at least two samples are needed")
    order = sorted(sink, key=lambda sample: (sink[sample], sample))
    low = order[:count]
    high = [sample for sample in reversed(order[-count:]) if sample not in low]
    return low + high


def header(run_deck):
    """Model, corner and seed lines of a signoff run, with its cells included by absolute path."""
    path = Path(run_deck)
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        if re.fullmatch(r"\.include\s+cells\.spice\s*", line.strip(), re.I):
            if not any(re.match(r"\.option\s.*\bseed=\d+", text, re.I) for text in lines[:number]):
                raise ngspice.SimulationError(f"{path} holds no seed, so it is not a mismatch sample")
            return "\n".join(lines[1:number] + [f".include {(path.parent / 'cells.spice').resolve()}"]) + "\n"
    raise ngspice.SimulationError(f"{path} does not include cells.spice")


def body(bench, cells):
    """The bench without its title, and without an include of a block that the run's cells define."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", cells, re.I | re.M))
    lines = Path(bench).read_text().splitlines()[1:]
    kept = [line for line in lines
            if not (match := re.fullmatch(r"\s*\.include\s+spice/(\w+)\.spice\s*", line, re.I))
            or match.group(1) not in defined]
    return "\n".join(kept) + "\n"


def run(folder, sample, offset_folder, bench):
    """Eye of one sample: (vos at 5 uA in mV, eye height in mV, bit errors)."""
    sample_folder = next(Path(offset_folder).glob(f"*_sample_{sample}"))
    cells = (sample_folder / "cells.spice").read_text()
    deck = f"* eye_low_light, sample {sample}\n{header(sample_folder / 'run.sp')}{body(bench, cells)}"
    out = Path(folder) / f"sample_{sample}"
    _, values = ngspice.run(deck, out)
    if "vos_5ua_mv" not in values:
        raise ngspice.SimulationError(f"{out} printed no vos_5ua_mv")
    data = ngspice.read_wrdata(out / "eye.dat")
    result = eye(data["time"], data["v(out_p)"] - data["v(out_n)"], prbs(7), 1 / RATE, START,
                 length=stimuli.length("prbs7_1g25_low"))
    return values["vos_5ua_mv"][0], result["height"] * 1e3, result["bit_errors"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.lowlight")
    parser.add_argument("offset", type=Path, help="folder of the offset bench's mismatch samples")
    parser.add_argument("--out", type=Path, default=Path("build/low_light/eye"))
    parser.add_argument("--count", type=int, default=2, help="samples taken at each end of the sink current")
    parser.add_argument("--bench", type=Path, default=ngspice.ROOT / "benches" / "eye_low_light.sp")
    args = parser.parse_args(argv)
    try:
        offset = figures(args.offset)
        chosen = worst({sample: values["sink_0ua_ua"] for sample, values in offset.items()}, args.count)
        with ThreadPoolExecutor(2) as pool:
            results = list(pool.map(lambda sample: run(args.out, sample, args.offset, args.bench), chosen))
    except (ValueError, ngspice.SimulationError, StopIteration) as exc:
        print(f"eye_low_light: {exc}", file=sys.stderr)
        return 1

    status = 0
    print("| Sample | Sink at 0 uA (uA) | vos at 5 uA, offset bench (mV) | vos at 5 uA, eye deck (mV) "
          "| Eye height (mV) | Bit errors |")
    print("|---|---|---|---|---|---|")
    for sample, (vos, height, errors) in zip(chosen, results):
        print(f"| {sample} | {offset[sample]['sink_0ua_ua']:.2f} | {offset[sample]['vos_5ua_mv']:.3f} "
              f"| {vos:.3f} | {height:.3f} | {errors} |")
        if abs(vos - offset[sample]["vos_5ua_mv"]) > AGREEMENT_MV:
            print(f"eye_low_light: sample {sample} does not reproduce the offset bench's die", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
