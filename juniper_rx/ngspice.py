import os
import re
import subprocess
from pathlib import Path

from juniper_rx import rails

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# CORNERS
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow_cold": dict(process="ss", vdd=1.08, temp=0, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot": dict(process="ff", vdd=1.32, temp=85, res="bcs", cap="bcs", hbt="bcs"),
}

# CROSSED CORNERS
# run outside signoff by the block decks; cornerDIO.lib has no skewed sections, and its corners
# move only the Schottky diode, so sf and fs take dio_tt
CROSSED = {
    "slow_hot": dict(process="ss", vdd=1.08, temp=85, res="wcs", cap="wcs", hbt="wcs"),
    "fast_cold": dict(process="ff", vdd=1.32, temp=0, res="bcs", cap="bcs", hbt="bcs"),
    "fast_low_hot": dict(process="ff", vdd=1.08, temp=85, res="bcs", cap="bcs", hbt="bcs"),
    "sf_low_cold": dict(process="sf", vdd=1.08, temp=0, res="typ", cap="typ", hbt="typ", diode="tt"),
    "sf_high_hot": dict(process="sf", vdd=1.32, temp=85, res="typ", cap="typ", hbt="typ", diode="tt"),
    "fs_low_cold": dict(process="fs", vdd=1.08, temp=0, res="typ", cap="typ", hbt="typ", diode="tt"),
    "fs_high_hot": dict(process="fs", vdd=1.32, temp=85, res="typ", cap="typ", hbt="typ", diode="tt"),
    "slow_cold_bcs": dict(process="ss", vdd=1.08, temp=0, res="bcs", cap="bcs", hbt="bcs"),
    "fast_hot_wcs": dict(process="ff", vdd=1.32, temp=85, res="wcs", cap="wcs", hbt="wcs"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2 ngspice models")
    return Path(root)


def corner_values(corner):
    """Process, supply, temperature and passives of a locked or a crossed corner."""
    if corner in CORNERS:
        return CORNERS[corner]
    if corner in CROSSED:
        return CROSSED[corner]
    raise KeyError(f"no corner {corner!r}")


def header(corner="tt"):
    """Model and corner lines for a deck run outside signoff."""
    c = corner_values(corner)
    models = pdk_root() / MODELS
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".lib {models}/cornerDIO.lib dio_{c.get('diode', c['process'])}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]) + "\n"


def move(header_text, vdd=None, temp=None):
    """A header with its supply and temperature lines replaced; each must stand there once."""
    text = header_text
    for pattern, line, value in ((r"^\.temp[ \t]+\S+[ \t]*$", ".temp {:g}", temp),
                                 (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", ".param vdd={:g}", vdd)):
        if value is None:
            continue
        found = re.findall(pattern, text, re.M | re.I)
        if len(found) != 1:
            raise SimulationError(f"the header has {len(found)} lines like {line.format(0)!r}, not one")
        text = re.sub(pattern, line.format(value), text, flags=re.M | re.I)
    return text


def write_spiceinit(folder):
    osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", timeout=1800):
    """Run one ngspice deck in folder; return its log and the figures it printed as 'name = number'."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / rails.FILE).unlink(missing_ok=True)
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck} timed out after {timeout} s") from exc
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines()
             if re.search(r"\berror\b|no such vector|cannot open|singular matrix|timestep too small",
                          line, re.I) and "errors: 0" not in line.lower()]
    if proc.returncode != 0 or fatal:
        raise SimulationError(f"{deck} failed: " + "; ".join(fatal[:5] or [f"exit {proc.returncode}"]))
    # a deck that dumps its operating points is void when any node leaves the rails
    if rails.DUMPS.search(deck_text):
        try:
            rails.check_folder(folder)
        except rails.RailError as exc:
            raise SimulationError(f"{deck}: {exc}") from None
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            figures.setdefault(m.group(1), []).append(float(m.group(2)))
    return log, figures


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise SimulationError(f"{path} repeats a column name (a complex vector); write real vectors")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise SimulationError(f"{path} has a line that is not numbers") from exc
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} does not have {len(names)} columns of data")
    return {name: data[:, i] for i, name in enumerate(names)}
