import argparse
import copy
import os
import re
from pathlib import Path

from juniper_rx import ngspice, rails

CELLS = ("tia", "ctle", "outbuf", "dcoc_amp", "dcoc_lpf", "bias", "pdbias", "pdctl")

# OPERATING POINT
# The solver can land on a false point: an output above vdd, or a sink gate far below vss while
# the outputs look normal. Starting values near the true levels of the outputs, the sink gate and
# the op-amp's output lead it to the physical point, and ngspice.run voids a run in which any
# node of any point leaves the rails. The switched supply starts at vdd.
NODESET = ".nodeset v(xrx.vdds)={vdd} v(out_p)=0.3 v(out_n)=0.3 v(xrx.sg)=0.62 v(xrx.ao)=0.62 v(xrx.xamp.zero)=0.62"
OP_CHECK = f"op\n{rails.DUMP}"
LEVELS = ("rx_core", "juniper_rx")
DRAWN = {"rx_core": ("tia", "ctle")}


def receiver(code):
    """The receiver with its front end, output load and trim pins at a code."""
    bits = [(code >> k) & 1 for k in range(3)]
    pins = "\n".join(f"Xt{k} t{k} vdd 0 pin level={bit}" for k, bit in enumerate(bits))
    return ("Xfe pd in vpd vdd 0 frontend\n"
            "Xrx in out_p out_n t0 t1 t2 en down vpd vdd 0 juniper_rx\n"
            "Xdown down vdd 0 pin level=0\n"
            f"Xload out_p out_n 0 outload\n{pins}\n{NODESET}")


class Setting:
    """Corner, models, netlist and run folder of a command bench, from signoff or from the command line."""

    def __init__(self, argv=None, prog=None, options=()):
        parser = argparse.ArgumentParser(prog=prog)
        parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
        parser.add_argument("--out", type=Path, default=None)
        for name, kwargs in options:
            parser.add_argument(name, **kwargs)
        args = parser.parse_args(argv)
        self.args = args
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = read(os.environ["SIGNOFF_HEADER"])
            self.cells = read(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            self.corner = args.corner
            self.vdd = ngspice.CORNERS[args.corner]["vdd"]
            self.header = ngspice.header(args.corner)
            self.cells = "".join(read(ngspice.ROOT / "spice" / f"{cell}.spice") for cell in CELLS)
            self.folder = args.out or ngspice.ROOT / "build" / prog.split()[-1].split(".")[-1] / args.corner
        self.folder.mkdir(parents=True, exist_ok=True)

    def moved(self, vdd, temp):
        """The same bench at another supply and temperature, in a folder of its own."""
        other = copy.copy(self)
        other.header = ngspice.move(self.header, vdd=vdd, temp=temp)
        other.vdd = vdd
        other.folder = self.folder / f"{vdd:g}v_{temp:g}c"
        other.folder.mkdir(parents=True, exist_ok=True)
        return other

    def netlist(self):
        """The whole receiver with the bench front end, as one text."""
        # a drawn level comes extracted in the cells, and a second definition would shadow it
        levels = "".join(read(ngspice.ROOT / "spice" / f"{name}.spice") for name in LEVELS
                         if not defines(self.cells, name))
        return self.cells + levels + read(ngspice.ROOT / "benches" / "frontend.inc")

    def drawn(self, name):
        """True where the cells hold an extracted, flat definition of `name` without its children."""
        return defines(self.cells, name) and not any(defines(self.cells, child) for child in DRAWN[name])

    def deck(self, title, body, netlist=None):
        return f"* {title}\n{self.header}\n{netlist or self.netlist()}\n{body}\n.end\n"


def defines(netlist, name):
    return re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", netlist, re.I | re.M) is not None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} is missing")
    return path.read_text()
