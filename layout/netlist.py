import re
from dataclasses import dataclass, field
from pathlib import Path

# terminal names of the kit devices, in instance order
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "b"),
    "cap_cmim": ("top", "bottom"),
}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    params: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read(paths):
    subcircuits = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"{path}: bad .subckt line: {line}")
                current = Subcircuit(words[1], words[2:])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends outside a subcircuit")
                subcircuits[current.name] = current
                current = None
            elif keyword.startswith("."):
                continue
            elif current is None:
                raise NetlistError(f"{path}: element outside a subcircuit: {line}")
            else:
                current.lines.append(line)
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits


def instance(line):
    words = line.split()
    if not words[0].lower().startswith("x"):
        raise NetlistError(f"only X instances are expected: {line}")
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    nets, cell = words[1:split - 1], words[split - 1]
    if not nets:
        raise NetlistError(f"instance without nets or cell: {line}")
    params = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"bad parameter {word!r}: {line}")
        params[key.lower()] = number(value)
    return words[0], nets, cell, params


def flatten(subcircuits, top):
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(cell, prefix, mapping):
        for line in subcircuits[cell].lines:
            name, nets, kind, params = instance(line)
            nets = [mapping.get(n, prefix + n) for n in nets]
            if kind in TERMINALS:
                if len(nets) != len(TERMINALS[kind]):
                    raise NetlistError(f"{cell}: {name} has {len(nets)} nets, {kind} needs {len(TERMINALS[kind])}")
                if not {"w", "l"} <= params.keys():
                    raise NetlistError(f"{cell}: {name} needs w and l")
                devices.append(Device(prefix + name, kind, dict(zip(TERMINALS[kind], nets)), params))
            elif kind in subcircuits:
                ports = subcircuits[kind].ports
                if len(nets) != len(ports):
                    raise NetlistError(f"{cell}: {name} has {len(nets)} nets, {kind} has {len(ports)} ports")
                walk(kind, f"{prefix}{name}.", dict(zip(ports, nets)))
            else:
                raise NetlistError(f"{cell}: {name} uses unknown cell {kind}")

    walk(top, "", {port: port for port in subcircuits[top].ports})
    return devices
