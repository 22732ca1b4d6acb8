import argparse
import math
import os
import re
import sys
from pathlib import Path

# A node more than this beyond vss or vdd marks a false operating point. No node of the receiver
# or its benches sits outside the rails at DC, and a forward junction clamps well inside 0.1 V.
MARGIN = 0.1
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
CURRENT = re.compile(r"#(branch|flow\()", re.I)
FILE = "rails.txt"
MARK = "* operating point"

# ngspice control lines after each op: every node of the point, appended to FILE
DUMP = f"""echo "{MARK}" >> {FILE}
print all >> {FILE}"""
# a deck that dumps, at any indentation, inside a loop or not
DUMPS = re.compile(rf"^\s*print\s+all\s*>>\s*{re.escape(FILE)}\s*$", re.M)


class RailError(ValueError):
    pass


def read(path):
    """Node voltages of each operating point in a dump of ngspice's 'print all', one dict a point."""
    path = Path(path)
    if not path.is_file():
        raise RailError(f"{path} is missing")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip() == MARK:
            points.append({})
            continue
        if not line.strip():
            continue
        if not points:
            raise RailError(f"{path} line {number} comes before the first operating point mark")
        found = LINE.match(line)
        if not found:
            raise RailError(f"{path} line {number} is not 'name = value': {line.strip()!r}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise RailError(f"{path} line {number} holds no number: {line.strip()!r}") from None
        if not CURRENT.search(name):
            points[-1][name.lower()] = value
    if not points:
        raise RailError(f"{path} holds no operating point")
    for index, values in enumerate(points, 1):
        if not values:
            raise RailError(f"{path}: operating point {index} holds no node voltage")
    return points


def outside(values, margin=MARGIN):
    """The nodes below vss or above v(vdd) by more than margin, worst first, as (name, volts)."""
    if "vdd" not in values:
        raise RailError("the operating point has no node vdd to take the upper rail from")
    top = values["vdd"]
    if not math.isfinite(top) or top <= 0:
        raise RailError(f"vdd is {top}, not a supply")
    found = []
    for name, value in values.items():
        if not math.isfinite(value):
            found.append((name, value, math.inf))
        elif value < -margin:
            found.append((name, value, -value))
        elif value > top + margin:
            found.append((name, value, value - top))
    found.sort(key=lambda item: -item[2])
    return [(name, value) for name, value, _ in found]


def check_folder(folder, margin=MARGIN):
    """Check every operating point dumped in folder; raise RailError on a missing dump or a node outside the rails."""
    points = read(Path(folder) / FILE)
    for index, values in enumerate(points, 1):
        bad = outside(values, margin)
        if bad:
            listed = ", ".join(f"{name} at {value:.4g} V" for name, value in bad[:4])
            more = f" and {len(bad) - 4} more" if len(bad) > 4 else ""
            raise RailError(f"operating point {index} lies outside the rails: {listed}{more}")
    return len(points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.rails",
                                     description="Void a run whose operating point leaves the rails at any node.")
    parser.add_argument("folder", nargs="?", type=Path)
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rails: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        count = check_folder(folder)
    except RailError as exc:
        print(f"rails: {exc}", file=sys.stderr)
        return 1
    print(f"* rails: {count} operating points inside the rails", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
