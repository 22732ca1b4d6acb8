import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from juniper_rx import rails

CONFIG = Path("signoff/juniper_rx.toml")
CELL = "rx_core"
BENCH = "offset"
CORNER = "fast_hot"
DROP_MV = 10.0             # on either rail
SINK_UA = 3.0              # from the capacitance-only figure
SINK = re.compile(r"^\s*sink_0ua_ua\s*=\s*(\S+)\s*$", re.M)
CORE = "xrx.xcore."        # the core's instance in the offset bench
# the sink's degeneration resistor, and the deck's reading of it: v(ss) over a copy of it carrying 30 uA
DEGENERATION = re.compile(r"^X\S+\s+(ss(?:__\S+)?)\s+(\S+)\s+\S+\s+rppd\b", re.M)
REFERENCE_UA = 30.0


class IrError(ValueError):
    pass


# SCRATCH CONFIGURATION

def resistance_config(source, target):
    """Copy a configuration with its drawn cell extracted with wire resistance; return the copy's path."""
    source, target = Path(source), Path(target)
    text = source.read_text()
    original = tomllib.loads(text)
    found = None
    for block in re.finditer(r"^\[\[cell\]\]\n(?:(?!^\[).*\n?)*", text, re.M):
        if re.search(rf'^name[ \t]*=[ \t]*"{CELL}"[ \t]*$', block.group(0), re.M):
            found = block
    if found is None:
        raise IrError(f"{source} lists no [[cell]] named {CELL}")
    cell, count = re.subn(r'^parasitics[ \t]*=[ \t]*"c"[ \t]*$', 'parasitics = "rc"', found.group(0), flags=re.M)
    if count != 1:
        raise IrError(f'{source}: the {CELL} cell has no line parasitics = "c"')
    text = text[:found.start()] + cell + text[found.end():]

    # Paths in a configuration are the project's, so the copy's include resolves from the root as before.
    copy = tomllib.loads(text)
    changed = [c for c in copy.get("cell", []) if c.get("name") == CELL]
    if [c.get("parasitics") for c in changed] != ["rc"] or len(copy.get("cell", [])) != len(original.get("cell", [])):
        raise IrError(f"{source}: the copy does not hold one {CELL} cell with parasitics rc")
    include = copy.get("include")
    if include and not Path(include).is_file():
        raise IrError(f"{source}: its include {include} does not resolve from {Path.cwd()}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


# MEASUREMENT

def pieces(values, rail):
    """{node: volts} of the pieces NET__* of a rail that the resistance extraction split off."""
    return {name: value for name, value in values.items() if name.rsplit(".", 1)[-1].startswith(rail + "__")}


def drops(points):
    """Worst drop of each rail over the operating points, as {rail: (mV, node, point)}: vdd pieces below
    the supply node vdd, vss pieces above ground."""
    worst = {}
    for index, values in enumerate(points, 1):
        if "vdd" not in values:
            raise IrError(f"operating point {index} has no supply node vdd")
        for rail, drop in (("vdd", lambda v: values["vdd"] - v), ("vss", lambda v: v)):
            found = pieces(values, rail)
            if not found:
                raise IrError(f"operating point {index} has no {rail}__ pieces: no resistance was extracted")
            node = max(found, key=lambda name: drop(found[name]))
            millivolts = 1e3 * drop(found[node])
            if rail not in worst or millivolts > worst[rail][0]:
                worst[rail] = (millivolts, node, index)
    return worst


def only(path, pattern, what):
    """The one match of pattern in a file; a missing file or any other count fails."""
    path = Path(path)
    if not path.is_file():
        raise IrError(f"{path} is missing")
    found = pattern.findall(path.read_text())
    if len(found) != 1:
        raise IrError(f"{path} holds {what} {len(found)} times, not once")
    return found[0]


def sink(log):
    """The main sink current at 0 uA (uA) that the offset deck prints once in its run log."""
    text = only(log, SINK, "sink_0ua_ua")
    try:
        return float(text)
    except ValueError:
        raise IrError(f"{log}: sink_0ua_ua is {text!r}, not a number") from None


def local_sink(points, reading, netlist):
    """The sink current at 0 uA with its resistor's drop taken to the resistor's own vss piece. The deck
    reads v(ss) against ground, which on a resistance extraction counts the local vss rise as current."""
    top, bottom = (CORE + node.lower() for node in only(netlist, DEGENERATION, "an rppd on the net ss"))
    matching = [values for values in points
                if all(name in values for name in (CORE + "ss", "ref", top, bottom))
                and abs(values[CORE + "ss"] / values["ref"] * REFERENCE_UA - reading) <= 1e-3 * abs(reading)]
    if len(matching) != 1:
        raise IrError(f"{len(matching)} operating points give the deck's sink reading of {reading:g} uA, not one")
    values = matching[0]
    return (values[top] - values[bottom]) / values["ref"] * REFERENCE_UA


def measure(folder, netlist):
    """Rail drops, the deck's sink reading and the sink current at its own vss of one run of the offset bench."""
    folder = Path(folder)
    try:
        points = rails.read(folder / rails.FILE)
    except rails.RailError as exc:
        raise IrError(str(exc)) from None
    reading = sink(folder / "run.log")
    return drops(points), reading, local_sink(points, reading, netlist)


# RECORD

def verdict(met):
    return "met" if met else "missed"


def record(worst, sink_rc, sink_local, sink_c, command):
    rows = [
        ["vdd drop below the supply node (mV)", f"≤ {DROP_MV:g}", f"{worst['vdd'][0]:.1f}", worst["vdd"][1],
         verdict(worst["vdd"][0] <= DROP_MV)],
        ["vss rise above ground (mV)", f"≤ {DROP_MV:g}", f"{worst['vss'][0]:.1f}", worst["vss"][1],
         verdict(worst["vss"][0] <= DROP_MV)],
        ["Main sink at 0 uA as the deck reads it, resistance against capacitance only (uA)", f"within ± {SINK_UA:g}",
         f"{sink_rc:.1f} against {sink_c:.1f} ({sink_rc - sink_c:+.1f})", "",
         verdict(abs(sink_rc - sink_c) <= SINK_UA)],
        ["Main sink at 0 uA at its resistor's own vss, against capacitance only (uA)", f"within ± {SINK_UA:g}",
         f"{sink_local:.1f} against {sink_c:.1f} ({sink_local - sink_c:+.1f})", "",
         verdict(abs(sink_local - sink_c) <= SINK_UA)],
    ]
    lines = [
        f".. Generated by {command}; do not edit.",
        "",
        "Rail drop of the drawn core",
        "===========================",
        "",
        f"The offset bench's operating points at {CORNER} (ff, 1.32 V, 85 C) ran on rx_core extracted with",
        "its wire resistance, through a copy of signoff/juniper_rx.toml whose rx_core cell has parasitics",
        "rc, and the same bench ran on the configuration as it is (capacitance only) for the sink's",
        "reference. The drop is that of the worst rail piece over the bench's operating points. The",
        "extraction feeds each rail from one of its pins, the first labelled, so the far half's current",
        "crosses the core as it would if an integrator reached one pin only. The offset deck reads the",
        "sink as v(ss) against ground, which here also counts the vss rise under the sink's resistor, so",
        "the sink is given both as read and with that resistor's drop taken to its own vss piece.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [["Figure", "Target", "Value", "Worst piece", "Status"], *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {item}".rstrip() for item in row[1:]]
    return "\n".join(lines) + "\n", all(row[-1] == "met" for row in rows)


# RUNS

def simulate(config, out):
    command = ["signoff", "sim", str(config), BENCH, "--corner", CORNER, "--samples", "0", "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-8:])
        raise IrError(f"{' '.join(command)} exited {done.returncode}:\n{tail}")
    return Path(out) / "spec" / BENCH / CORNER


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.ir",
                                     description="Rail drop of the drawn core on a resistance extraction at fast_hot.")
    parser.add_argument("--out", type=Path, default=Path("build/ir"))
    parser.add_argument("--record", type=Path, default=Path("doc/ir_drop.rst"))
    args = parser.parse_args(argv)
    try:
        scratch = resistance_config(CONFIG, args.out / "juniper_rx_rc.toml")
        with ThreadPoolExecutor(2) as pool:
            runs = [pool.submit(simulate, config, args.out / name)
                    for config, name in ((scratch, "run"), (CONFIG, "run_c"))]
            folders = [run.result() for run in runs]
        worst, sink_rc, sink_local = measure(folders[0], args.out / "run" / "netlists" / f"{CELL}.spice")
        sink_c = sink(folders[1] / "run.log")
    except IrError as exc:
        print(f"ir: {exc}", file=sys.stderr)
        return 1
    text, met = record(worst, sink_rc, sink_local, sink_c, "python3 -m juniper_rx.ir (make ir)")
    args.record.write_text(text)
    for rail, (millivolts, node, point) in worst.items():
        print(f"{rail}: {millivolts:.1f} mV at {node}, operating point {point}")
    print(f"sink at 0 uA: {sink_rc:.2f} uA read and {sink_local:.2f} uA at its own vss with resistance, "
          f"{sink_c:.2f} uA with capacitance only")
    print(f"{'met' if met else 'missed'}; wrote {args.record}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
