import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "rx_ctrl.sh"
CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2", "rx_ctrl", "base")

CHECKS = ("setup", "hold", "recovery", "removal")
HEADER = re.compile(r"(corner|liberty|spef) (\S+)|worst (setup|hold|recovery|removal) slack (\S+) ns")


class FlowError(ValueError):
    pass


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise FlowError(f"{path}: {exc.strerror or exc}") from exc


def _slack(text, path):
    try:
        value = float(text)
    except ValueError as exc:
        raise FlowError(f"{path}: slack {text!r} is not a number") from exc
    if not math.isfinite(value):
        raise FlowError(f"{path}: slack {text!r} is not finite")
    return value


def read_timing(path, corner):
    """Worst setup, hold, recovery and removal slack in ns from the timing report of one corner."""
    text = _text(path)
    head = text.split("\n\n", 1)[0].splitlines()
    found = {}
    for line in head:
        match = HEADER.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path}: unparsed line {line!r}")
        key, value = (match[1], match[2]) if match[1] else (match[3], match[4])
        if key in found:
            raise FlowError(f"{path}: {key} given twice")
        found[key] = value
    for key in ("corner", "liberty", "spef") + CHECKS:
        if key not in found:
            raise FlowError(f"{path}: no {key} line")

    # a report of the other corner, or timed with the other corner's Liberty
    if found["corner"] != corner:
        raise FlowError(f"{path}: corner {found['corner']!r} where {corner!r} was expected")
    if f"_{corner}_" not in Path(found["liberty"]).name:
        raise FlowError(f"{path}: Liberty {found['liberty']} is not the {corner} corner's")
    return {check: _slack(found[check], path) for check in CHECKS}


def _metrics(path, keys):
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as exc:
        raise FlowError(f"{path}: not JSON ({exc})") from exc
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    values = []
    for key, kind in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, kind):
            raise FlowError(f"{path}: {key} is missing or not a number")
        if isinstance(value, float) and not math.isfinite(value):
            raise FlowError(f"{path}: {key} is not finite")
        if value < 0:
            raise FlowError(f"{path}: {key} is negative")
        values.append(value)
    return values


def read_route(path):
    """Violations left by the detailed router."""
    (violations,) = _metrics(path, [("detailedroute__route__drc_errors", int)])
    return violations


def read_design(path):
    """Standard cells and their area in um2 of the finished design, fill cells aside."""
    cells, area = _metrics(path, [("finish__design__instance__count__stdcell", int),
                                  ("finish__design__instance__area__stdcell", (int, float))])
    if cells == 0 or area == 0:
        raise FlowError(f"{path}: the design holds no cells")
    return cells, float(area)


def figures(work):
    """Figures of a finished run under the flow's work folder, worst over the corners."""
    work = Path(work)
    timing = {corner: read_timing(work / "reports" / STAGE / f"timing_{corner}.rpt", corner)
              for corner in CORNERS}
    violations = read_route(work / "logs" / STAGE / "5_2_route.json")
    cells, area = read_design(work / "logs" / STAGE / "6_report.json")

    result = {f"{check}_slack_ns": min(timing[corner][check] for corner in CORNERS) for check in CHECKS}
    result["route_violations"] = violations
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = timing[corner][check]
    result.update(cells=cells, area_um2=area)
    return result


def lines(result):
    form = dict(cells="d", route_violations="d", area_um2=".1f")
    return [f"{name} = {value:{form.get(name, '.4f')}}" for name, value in result.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.flow")
    parser.add_argument("--run", action="store_true", help="run flow/rx_ctrl.sh first")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="work folder of the flow (default build/flow)")
    args = parser.parse_args(argv)

    # the flow's own output goes to stderr, so that only figures reach stdout
    if args.run:
        try:
            status = subprocess.run(["bash", str(SCRIPT)], stdout=2).returncode
        except OSError as exc:
            status = f"not started ({exc})"
        if status != 0:
            print(f"flow: {SCRIPT.name} failed: {status}", file=sys.stderr)
            return 1
    try:
        result = figures(args.work)
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
