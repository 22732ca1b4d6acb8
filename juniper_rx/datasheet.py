import argparse
import csv
import itertools
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from juniper_rx.ngspice import ROOT

CONFIG = ROOT / "signoff" / "juniper_rx.toml"
LOCKED = ("tt", "slow_cold", "fast_hot")
TYPICAL = "tt"
CODES = 8
DASH = "—"
COLUMNS = ("row", "where", "value", "unit", "netlist")


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    row: str
    parameter: str
    conditions: str
    decimals: int
    source: str = "core"


# ELECTRICAL CHARACTERISTICS
# {samples} is filled in from the row's own sample count
LINES = (
    Line("transimpedance", "Transimpedance after trim", "Differential, 50 MHz, trimmed code", 2),
    Line("bandwidth", "Bandwidth", "-3 dB, trimmed code", 3),
    Line("input_noise", "Input-referred noise",
         "Output noise to 5 GHz over the midband transimpedance, trimmed code", 3),
    Line("eye_snr", "Eye SNR",
         "Eye height over rms output noise, 10 uApp PRBS-7 at 1.25 Gb/s, 20 mVpp 100 MHz supply ripple", 1),
    Line("function", "Bit errors", "Whole receiver, PRBS-7 at 1.25 Gb/s", 0),
    Line("supply_rejection", "Supply rejection",
         "Supply to differential output up to 200 MHz, codes 0 and 7 at 20 and 120 uA, {samples} mismatch "
         "samples. Typ is the tt mean of each sample's worst.", 1),
    Line("supply_rejection_quiet_cathode", "Supply rejection, cathode on a quiet node",
         "As above with the photodiode's cathode on a quiet node in place of vpd, {samples} mismatch "
         "samples (the project's own row). Typ is the tt mean of each sample's worst.", 1),
    Line("offset", "Output offset",
         "100 uA DC photocurrent, loop on, {samples} mismatch samples. Min and max are the extreme "
         "mean - 3 sigma and mean + 3 sigma over the corners, typ is the tt mean.", 2),
    Line("power", "Supply power", "tt only, averaged over the PRBS-7 eye record", 2),
    Line("tia_phase_margin", "TIA phase margin", "Main and dummy TIA, worst code", 1),
    Line("ctle_phase_margin", "CTLE phase margin", "Main and dummy CTLE transimpedance stage, worst", 1),
    Line("dcoc_phase_margin", "Offset-loop phase margin", "20, 100 and 120 uA photocurrent, worst", 1),
    Line("startup", "Start-up settling",
         "Supply ramp and loop re-enable, to within 5 mV at 100 uA, loop on, worst", 2),
    Line("pd_supply_current", "Supply current in power-down",
         "pd high, no light, the last 50 us of 200 us; fast_hot alone (the project's own row)", 3),
    Line("pd_wake_settle", "Power-down exit settling",
         "Release of pd to within 5 mV at 100 uA, dcoc_en low; slow_cold and fast_hot (the project's "
         "own row)", 2),
    Line("model_bandwidth", "Model bandwidth error", "Verilog-A model against the transistors, worst code", 2,
         "model against"),
    Line("model_prbs15_eye", "Model PRBS-15 eye height",
         "Verilog-A model, PRBS-15 at 1.25 Gb/s with the offset loop's baseline wander", 2, "model"),
)


@dataclass(frozen=True)
class Parameter:
    key: str
    label: str
    unit: str = ""
    scale: float = 1.0
    decimals: int = 3


# MODEL PARAMETERS
PARAMETERS = (
    *(Parameter(f"rt{code}", f"TIA transimpedance, code {code}", "Ohm", 1.0, 1) for code in range(CODES)),
    *(Parameter(f"f0_{code}", f"TIA natural frequency, code {code}", "GHz", 1e-9) for code in range(CODES)),
    *(Parameter(f"q_{code}", f"TIA quality factor, code {code}") for code in range(CODES)),
    Parameter("ctle_gain", "CTLE gain"),
    Parameter("ctle_fz", "CTLE zero", "GHz", 1e-9),
    Parameter("ctle_fp", "CTLE pole", "GHz", 1e-9),
    Parameter("ctle_f2", "CTLE second pole pair", "GHz", 1e-9),
    Parameter("ctle_q2", "CTLE second pole pair quality factor"),
    Parameter("buf_gain", "Output buffer gain"),
    Parameter("buf_f0", "Output buffer natural frequency", "GHz", 1e-9),
    Parameter("buf_q", "Output buffer quality factor"),
    Parameter("int_fu", "Offset-loop op-amp unity-gain frequency", "kHz", 1e-3, 1),
    Parameter("int_a0", "Offset-loop op-amp DC gain", "", 1.0, 0),
    Parameter("lpf_fp", "Offset-loop low-pass pole", "MHz", 1e-6),
    Parameter("gm_sink", "Sink transconductance", "mS", 1e3),
    Parameter("psr_p", "Supply gain to out_p at 100 MHz"),
    Parameter("psr_n", "Supply gain to out_n at 100 MHz"),
    Parameter("vin0", "Input level at the reference current", "V", 1.0, 4),
    Parameter("vout_p0", "out_p level at the reference current", "V", 1.0, 4),
    Parameter("vout_n0", "out_n level at the reference current", "V", 1.0, 4),
    Parameter("vdd_ref", "Supply of the fit", "V", 1.0, 2),
    Parameter("i_ref", "Reference photocurrent", "uA", 1e6, 1),
)

# printed by the model bench beside the card
FIGURES = (
    ("bw_error_pct", "Bandwidth error against the transistors, worst code", "%", CODES),
    ("prbs15_height_mv", "PRBS-15 eye height", "mV", 1),
    ("wander_mv", "Baseline wander", "mV", 1),
)


# CONFIGURATION
def load_config(path):
    """Corners and rows of a signoff configuration and the files it includes."""
    path = Path(path)
    corners, specs = {}, {}
    pending = [path]
    seen = set()
    while pending:
        current = pending.pop(0)
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        try:
            data = tomllib.loads(current.read_text())
        except OSError as exc:
            raise DatasheetError(f"cannot read {current}: {exc.strerror}") from exc
        except tomllib.TOMLDecodeError as exc:
            raise DatasheetError(f"{current} is not valid TOML: {exc}") from exc
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(ROOT / name)
        for kind, found in (("corner", corners), ("spec", specs)):
            for entry in data.get(kind, []):
                if "name" not in entry:
                    raise DatasheetError(f"{current} has a [[{kind}]] without a name")
                found[entry["name"]] = entry
    missing = [name for name in LOCKED if name not in corners]
    if missing:
        raise DatasheetError(f"{path} defines no corner {', '.join(missing)}")
    return corners, specs


def spec_of(specs, name):
    if name not in specs:
        raise DatasheetError(f"the specification has no row {name}")
    return specs[name]


def corners_of(spec):
    return tuple(spec.get("corners", LOCKED))


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    elif high is not None:
        text = f"≤ {high:g}"
    else:
        text = DASH
    return text + " (stretch)" * bool(spec.get("stretch"))


def worst(values, low=None, high=None):
    """The value nearest failing: highest under a lone max, lowest under a lone min, least margin in a range."""
    values = list(values)
    if not values:
        raise DatasheetError("no values to pick the worst from")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    raise DatasheetError("a row without limits has no worst value")


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not finite")
    return value


# VALUES
@dataclass(frozen=True)
class Where:
    corner: str
    changes: tuple = ()
    sample: int = None
    statistic: str = None


WHERE = re.compile(r"(?P<corner>\w+)(?P<changes>(?: \w+=[^\s,]+)*)(?: sample (?P<sample>\d+))?")
STATISTIC = re.compile(r"(?P<corner>\w+), (?P<statistic>\S+) of (?P<count>\d+) samples")


def parse_where(text, row):
    if match := STATISTIC.fullmatch(text):
        return Where(match["corner"], statistic=match["statistic"])
    if match := WHERE.fullmatch(text):
        changes = tuple(tuple(item.split("=", 1)) for item in match["changes"].split())
        sample = int(match["sample"]) if match["sample"] else None
        return Where(match["corner"], changes, sample)
    raise DatasheetError(f"values.csv, row {row}: cannot read where {text!r}")


def read_values(path):
    """{row: [(where text, value text, unit)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        header = next(table, None)
        if header is None or tuple(header[:len(COLUMNS)]) != COLUMNS:
            raise DatasheetError(f"{path} does not start with the columns {','.join(COLUMNS)}")
        for line_number, line in enumerate(table, start=2):
            if len(line) < 4:
                raise DatasheetError(f"{path}, line {line_number} has {len(line)} columns")
            rows.setdefault(line[0], []).append((line[1], line[2], line[3]))
    return rows


def row_values(values, spec):
    """{Where: [value]} of one row, each value read and its unit checked."""
    name = spec["name"]
    if name not in values:
        raise DatasheetError(f"values.csv has no row {name}")
    found = {}
    unit = spec.get("unit", "")
    for where_text, value_text, given_unit in values[name]:
        if given_unit != unit:
            raise DatasheetError(f"values.csv gives {name} in {given_unit!r}, the specification in {unit!r}")
        where = parse_where(where_text, name)
        found.setdefault(where, []).append(number(value_text, f"values.csv, {name} at {where_text}"))
    return found


def locked_values(found, spec):
    """{corner: [[values of one run or sample]]} at the row's locked corners, plain runs or samples."""
    name = spec["name"]
    samples = spec.get("samples", 0)
    result = {}
    for corner in corners_of(spec):
        runs = [values for where, values in found.items()
                if where.corner == corner and not where.changes and where.statistic is None]
        if not runs:
            raise DatasheetError(f"values.csv has no value of {name} at {corner}")
        sampled = [where for where in found if where.corner == corner and where.sample is not None
                   and not where.changes]
        if samples and len(sampled) != samples:
            raise DatasheetError(f"values.csv has {len(sampled)} samples of {name} at {corner}, "
                                 f"the specification {samples}")
        if not samples and sampled:
            raise DatasheetError(f"values.csv has mismatch samples of {name}, "
                                 "which the specification does not ask for")
        result[corner] = runs
    return result


def figure_values(log, name):
    """Every value printed as 'name = number' in a run's log."""
    values = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.I)
    for line in log.read_text(errors="replace").splitlines():
        if match := pattern.match(line):
            values.append(number(match[1], f"{log}, {name}"))
    return values


def run_log(folder):
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise DatasheetError(f"{folder} holds no run.log or command.log")


def sample_folders(runs, bench, corner):
    pattern = re.compile(rf"{re.escape(corner)}_sample_\d+")
    folder = runs / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return sorted(path for path in folder.iterdir() if path.is_dir() and pattern.fullmatch(path.name))


def three_sigma(values):
    """Mean - 3 sigma, mean and mean + 3 sigma, sigma from the sample variance (n - 1)."""
    if len(values) < 2:
        raise DatasheetError("3 sigma needs 2 samples or more")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean - 3 * sigma, mean, mean + 3 * sigma


def sampled_statistic(runs, found, spec):
    """{corner: (mean - 3 sigma, mean, mean + 3 sigma)} from every sample's log, held against values.csv."""
    name = spec["name"]
    if spec.get("statistic") != "3sigma":
        raise DatasheetError(f"{name}: the datasheet reads only the 3sigma statistic, "
                             f"not {spec.get('statistic')!r}")
    bench, figure = spec["figure"].split(".", 1)
    result = {}
    for corner in corners_of(spec):
        folders = sample_folders(runs, bench, corner)
        if len(folders) != spec.get("samples", 0):
            raise DatasheetError(f"{runs / bench} has {len(folders)} samples at {corner}, "
                                 f"the specification {spec.get('samples', 0)}")
        values = []
        for folder in folders:
            printed = figure_values(run_log(folder), figure)
            if len(printed) != 1:
                raise DatasheetError(f"{run_log(folder)} prints {figure} {len(printed)} times, not once")
            values += printed
        low, mean, high = three_sigma(values)

        recorded = [value for where, numbers in found.items()
                    if where.corner == corner and where.statistic == "3sigma" for value in numbers]
        if not recorded:
            raise DatasheetError(f"values.csv has no value of {name} at {corner}")
        if len(recorded) != 2 or not all(math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-9)
                                         for a, b in zip(sorted(recorded), (low, high))):
            raise DatasheetError(f"{name} at {corner}: values.csv gives {sorted(recorded)}, the samples in "
                                 f"{runs / bench} give {low:.6g} and {high:.6g}")
        result[corner] = (low, mean, high)
    return result


@dataclass(frozen=True)
class Summary:
    low: float
    typical: float
    high: float


def summarize(runs, values, spec):
    """Min, typ and max of one row over its locked corners."""
    found = row_values(values, spec)
    low, high = spec.get("min"), spec.get("max")
    if spec.get("statistic"):
        spread = sampled_statistic(runs, found, spec)
        return Summary(min(s[0] for s in spread.values()), spread[TYPICAL][1], max(s[2] for s in spread.values()))

    by_corner = locked_values(found, spec)
    every = [value for runs_at in by_corner.values() for run in runs_at for value in run]
    # a row of the project's own may leave out tt, and then has no typical value
    if TYPICAL not in corners_of(spec) and not spec.get("samples"):
        if not every:
            raise DatasheetError(f"{spec['name']} has no value at its corners")
        return Summary(min(every), None, max(every))
    if TYPICAL not in by_corner:
        raise DatasheetError(f"{spec['name']} is not run at {TYPICAL}")
    if spec.get("samples"):
        typical = statistics.fmean(worst(sample, low, high) for sample in by_corner[TYPICAL])
    else:
        typical = worst([value for run in by_corner[TYPICAL] for value in run], low, high)
    if corners_of(spec) == (TYPICAL,) and len(every) == 1:
        return Summary(None, typical, None)
    return Summary(min(every), typical, max(every))


def crossed_rows(values, corners, specs):
    """(row, corner words, worst value) of every row run with at, in the order of the specification."""
    result = []
    for spec in specs.values():
        if "at" not in spec:
            continue
        found = row_values(values, spec)
        at = {key.lower(): value if isinstance(value, list) else [value]
              for key, value in sorted(spec["at"].items())}
        for corner in corners_of(spec):
            for combination in itertools.product(*at.values()):
                wanted = dict(zip(at, combination))
                numbers = [value for where, numbers in found.items() if where.corner == corner
                           and _same(dict(where.changes), wanted) for value in numbers]
                if not numbers:
                    text = " ".join(f"{k}={v}" for k, v in wanted.items())
                    raise DatasheetError(f"values.csv has no value of {spec['name']} at {corner} {text}")
                result.append((spec, conditions_text(corners[corner], wanted),
                               worst(numbers, spec.get("min"), spec.get("max"))))
    return result


def _same(given, wanted):
    if set(given) != set(wanted):
        return False
    for key, value in wanted.items():
        try:
            if not math.isclose(float(given[key]), float(value)):
                return False
        except ValueError:
            if given[key] != str(value):
                return False
    return True


def conditions_text(corner, changes):
    vdd = changes.get("vdd", corner["vdd"])
    temp = changes.get("temp", corner["temp"])
    return f"{corner['process']}, {float(vdd):g} V, {float(temp):g} C"


# NETLISTS
def simulated_core(runs, bench, corners):
    """'extracted' or 'schematic': what every run folder of a bench at these corners simulated for rx_core."""
    kinds = set()
    for corner in corners:
        folders = [runs / bench / corner] if (runs / bench / corner).is_dir() else []
        folders += sample_folders(runs, bench, corner)
        if not folders:
            raise DatasheetError(f"{runs / bench} has no run at {corner}")
        for folder in folders:
            cells = folder / "cells.spice"
            if not cells.is_file():
                raise DatasheetError(f"{cells} is missing, so the simulated netlist is unknown")
            text = cells.read_text(errors="replace")
            if re.search(r"^\* rx_core, extracted by ", text, re.M):
                kinds.add("extracted")
            elif re.search(r"^\.subckt rx_core\s", text, re.M | re.I):
                kinds.add("schematic")
            else:
                raise DatasheetError(f"{cells} holds no rx_core")
    if len(kinds) != 1:
        raise DatasheetError(f"the runs of {bench} mix the extracted and the schematic rx_core")
    return kinds.pop()


def source_text(runs, line, spec):
    bench = spec["figure"].split(".", 1)[0]
    core = simulated_core(runs, bench, corners_of(spec))
    if line.source == "model":
        return "signoff run, model"
    if line.source == "model against":
        return f"signoff run, model against {core} core"
    return f"signoff run, {core} core"


# MODEL CARDS
def read_card(path):
    """{parameter: value} of the one .model card in a file."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    cards = [line for line in lines if line.lower().startswith(".model")]
    if len(cards) != 1 or len(lines) != 1:
        raise DatasheetError(f"{path} holds {len(cards)} .model cards and {len(lines) - len(cards)} other lines, "
                             "not one card")
    words = re.sub(r"\s*=\s*", "=", cards[0]).split()
    if len(words) < 3 or words[2] != "juniper_rx_model":
        raise DatasheetError(f"{path} is not a juniper_rx_model card")
    params = {}
    for word in words[3:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise DatasheetError(f"{path}: cannot read {word!r}")
        params[key.lower()] = number(value, f"{path}, {key}")
    return params


def model_corner(runs, corner):
    folder = runs / "model" / corner
    params = read_card(folder / "juniper_rx.model")
    missing = [p.key for p in PARAMETERS if p.key not in params]
    if missing:
        raise DatasheetError(f"{folder / 'juniper_rx.model'} lacks {', '.join(missing)}")
    log = folder / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    figures = {}
    for name, _, _, count in FIGURES:
        printed = figure_values(log, name)
        if len(printed) != count:
            raise DatasheetError(f"{log} prints {name} {len(printed)} times, not {count}")
        figures[name] = max(printed, key=abs)
    return params, figures


# TABLES
def fixed(value, decimals):
    if value is None:
        return DASH
    text = f"{value:.{decimals}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def cell(text):
    # a cell of punctuation alone, such as %, reads to docutils as a section adornment
    return re.sub(r"([^\w\s])", r"\\\1", text) if re.fullmatch(r"[!-/:-@[-`{-~]+", text) else text


def list_table(header, rows, title=""):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {cell(row[0])}")
        lines += [f"     - {cell(item)}".rstrip() for item in row[1:]]
    return "\n".join(lines) + "\n"


def generated(name):
    return f".. Generated by python3 -m juniper_rx.datasheet from {name}; do not edit.\n"


def electrical(runs, values, corners, specs, name):
    rows = []
    for line in LINES:
        spec = spec_of(specs, line.row)
        summary = summarize(runs, values, spec)
        conditions = line.conditions.format(samples=spec.get("samples", 0))
        rows.append([line.parameter, conditions, fixed(summary.low, line.decimals),
                     fixed(summary.typical, line.decimals), fixed(summary.high, line.decimals),
                     spec.get("unit", ""), limit_text(spec), source_text(runs, line, spec)])
    text = generated(name) + "\n" + list_table(
        ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"], rows)

    decimals = {spec_of(specs, line.row)["figure"]: (line.parameter, line.decimals) for line in LINES}
    crossed = []
    for spec, where, value in crossed_rows(values, corners, specs):
        parameter, places = decimals.get(spec["figure"], (spec.get("about", spec["name"]), 3))
        crossed.append([parameter, where, fixed(value, places), spec.get("unit", ""), limit_text(spec)])
    if crossed:
        text += "\n" + list_table(["Parameter", "Corner", "Value", "Unit", "Limit"], crossed,
                                  "Crossed corners kept as rows")
    return text


def model_parameters(runs, name):
    cards = {corner: model_corner(runs, corner) for corner in LOCKED}
    rows = []
    for p in PARAMETERS:
        rows.append([f"{p.label} (``{p.key}``)", p.unit,
                     *(fixed(cards[corner][0][p.key] * p.scale, p.decimals) for corner in LOCKED)])
    for key, label, unit, _ in FIGURES:
        rows.append([f"{label} (``{key}``)", unit, *(fixed(cards[corner][1][key], 2) for corner in LOCKED)])
    return generated(name) + "\n" + list_table(["Parameter", "Unit", *LOCKED], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.datasheet")
    parser.add_argument("--runs", type=Path, required=True, help="spec folder of a signoff run")
    parser.add_argument("--name", required=True, help="name of the run, for the files' first line")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)

    try:
        if not args.name.strip() or "\n" in args.name:
            raise DatasheetError("the run's name must be one non-empty line")
        if not args.runs.is_dir():
            raise DatasheetError(f"{args.runs} is not a folder")
        corners, specs = load_config(args.config)
        values = read_values(args.runs / "values.csv")
        texts = {"electrical.rst": electrical(args.runs, values, corners, specs, args.name),
                 "model_parameters.rst": model_parameters(args.runs, args.name)}
    except DatasheetError as exc:
        print(f"datasheet: {exc}; nothing written", file=sys.stderr)
        return 1

    # both tables are complete before either file is written
    args.out.mkdir(parents=True, exist_ok=True)
    for file, text in texts.items():
        (args.out / file).write_text(text)
        print(f"wrote {args.out / file}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
