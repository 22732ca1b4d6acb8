import argparse
import sys
from pathlib import Path

from juniper_rx import prbs

# BENCH STIMULI
# name: (order, rate, periods, average photocurrent)
PATTERNS = {
    "prbs7_1g25": (7, 1.25e9, 3, 20e-6),
    "prbs7_2g5": (7, 2.5e9, 5, 20e-6),
    "prbs7_1g25_low": (7, 1.25e9, 3, 5e-6),
}
AVERAGE = 20e-6
SWING = 10e-6
EDGE = 60e-12
START = 20e-9
# The pattern runs this many bits past its whole periods, so it outlasts the bench's record and no
# bit that the eye checks meets a source that has stopped.
TAIL = 16


def points(order, rate, periods, average=AVERAGE):
    """Photocurrent of the eye benches: the average before START, then the pattern 10 uA about it."""
    bits = prbs.prbs(order, (2 ** order - 1) * periods + TAIL)
    wave = prbs.pwl(bits, 1.0 / rate, average - SWING / 2, average + SWING / 2, EDGE, START)
    # hold the average until one edge before the pattern, so the operating point is at the average
    first = average + SWING / 2 if bits[0] else average - SWING / 2
    head = [(0.0, average), (START - EDGE, average), (START, first)]
    return head + [p for p in wave if p[0] > START]


def length(name):
    """Bits of a pattern's stimulus after START."""
    order, _, periods, _ = PATTERNS[name]
    return (2 ** order - 1) * periods + TAIL


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.stimuli")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    for name, (order, rate, periods, average) in PATTERNS.items():
        prbs.write_source(args.out / f"{name}.inc", "iphoto", "vpd", "pd", points(order, rate, periods, average))
    return 0


if __name__ == "__main__":
    sys.exit(main())
