import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from juniper_rx import ngspice
from juniper_rx.trim import step

ROOT = ngspice.ROOT
RTL = ROOT / "rtl" / "rx_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"
MODEL = ROOT / "model" / "juniper_rx.va"
OSDI = ROOT / "build" / "model" / "juniper_rx.osdi"
CODES = range(8)


class BenchError(RuntimeError):
    pass


# MODEL PARAMETERS
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMKkmunpfa]?)$")
SCALE = {"": 1.0, "T": 1e12, "G": 1e9, "M": 1e6, "K": 1e3, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*(\S+?)\s*"
                       r"(?:(?:from|exclude)\s*[\[(][^;]*)?;\s*(?://.*)?$")


def verilog_number(text):
    """A Verilog-A real literal, with or without a scale factor."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_parameters(text):
    """Defaults of every `parameter real NAME = VALUE` line of a Verilog-A module."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"^\s*parameter\s+real\b", line):
            continue
        match = PARAMETER.match(line)
        if not match:
            raise ValueError(f"line {number}: parameter line not understood: {line.strip()}")
        name = match.group(1)
        if name in values:
            raise ValueError(f"line {number}: parameter {name} given twice")
        try:
            values[name] = verilog_number(match.group(2))
        except ValueError as exc:
            raise ValueError(f"line {number}: {name}: {exc}") from exc
    if not values:
        raise ValueError("no parameter real lines")
    return values


def expected_step(parameters, code, delta_i):
    """Frozen-loop step of out_p - out_n for a photocurrent step at a code."""
    if code not in CODES:
        raise ValueError(f"code {code!r} is not from 0 to 7")
    try:
        gain = parameters[f"rt{code}"] * parameters["ctle_gain"] * parameters["buf_gain"]
    except KeyError as exc:
        raise ValueError(f"the model has no parameter {exc.args[0]}") from exc
    return delta_i * gain


# WAVEFORMS
def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and waveform must be vectors of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def _window(t, begin, end):
    if not end > begin:
        raise ValueError(f"window {begin:.4g} s to {end:.4g} s is empty")
    if begin < t[0] or end > t[-1]:
        raise ValueError(f"window {begin:.4g} s to {end:.4g} s lies outside the record")


def level(t, v, begin, end):
    """Time average of a waveform over a window."""
    t, v = _record(t, v)
    _window(t, begin, end)
    inside = (t > begin) & (t < end)
    time = np.concatenate(([begin], t[inside], [end]))
    value = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]))
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (end - begin))


def drift(t, v, first, second):
    """Change of the average level from one window to a later one."""
    if first[1] > second[0]:
        raise ValueError("the second window must follow the first")
    return level(t, v, *second) - level(t, v, *first)


class Undecided(ValueError):
    pass


def pin_code(t, pins, begin, end, vdd):
    """Code read from logic pins over a window, the first pin the least significant bit.

    A pin must stay below 0.3 vdd or above 0.7 vdd over the whole window."""
    if not pins:
        raise ValueError("no pins")
    code = 0
    for bit, v in enumerate(pins):
        t_pin, v = _record(t, v)
        _window(t_pin, begin, end)
        inside = (t_pin > begin) & (t_pin < end)
        values = np.concatenate(([np.interp(begin, t_pin, v)], v[inside], [np.interp(end, t_pin, v)]))
        if values.max() <= 0.3 * vdd:
            continue
        if values.min() >= 0.7 * vdd:
            code |= 1 << bit
            continue
        raise Undecided(f"pin {bit} lies between {values.min():.3f} V and {values.max():.3f} V")
    return code


# FIGURE LINES
def read_figure(text, name):
    """The one value printed as `name = number`."""
    values = []
    for line in text.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=(.*)$", line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError as exc:
                raise ValueError(f"{name} line not understood: {line.strip()}") from exc
    if not values:
        raise ValueError(f"no {name} line")
    if len(values) > 1:
        raise ValueError(f"{name} printed {len(values)} times")
    if not np.isfinite(values[0]):
        raise ValueError(f"{name} is not finite")
    return values[0]


def read_count(text, name):
    value = read_figure(text, name)
    if value < 0 or value != int(value):
        raise ValueError(f"{name} = {value:g} is not a count")
    return int(value)


# TOOLS
def _tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def _run(command, folder, log, timeout):
    try:
        proc = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{Path(command[0]).name} timed out after {timeout} s") from exc
    text = proc.stdout + proc.stderr
    (folder / log).write_text(text)
    return proc.returncode, text


def compile_verilog(top, sources, output, folder):
    code, text = _run([_tool("iverilog"), "-g2012", "-s", top, "-o", str(output)] + [str(s) for s in sources],
                      folder, f"{top}.iverilog.log", timeout=120)
    if code != 0 or not Path(folder, output).is_file():
        raise BenchError(f"iverilog failed on {top}: " + " ".join(text.split())[:400])


# RESET TEST
def reset(folder):
    """Icarus reset test; returns the number of output bits unknown after reset."""
    folder.mkdir(parents=True, exist_ok=True)
    compile_verilog("rx_ctrl_reset_tb", [BENCHES / "rx_ctrl_reset_tb.sv", RTL], "reset.vvp", folder)
    code, text = _run([_tool("vvp"), "-n", "reset.vvp"], folder, "reset.log", timeout=120)
    if code != 0:
        raise BenchError(f"vvp failed with exit {code}: " + " ".join(text.split())[:400])
    try:
        return read_count(text, "unknown_outputs")
    except ValueError as exc:
        raise BenchError(f"reset test: {exc}") from exc


# BENCH SCHEDULE
VDD = 1.2
CLOCK = 10e-9
LOW, HIGH = 20e-6, 40e-6
LIGHT_EDGE = 100e-12
RELEASE = 55e-9
FREEZE = 5e-6
FIRST_CODE = 5.4e-6
CODE_PERIOD = 0.7e-6
LEAD = 50e-9                # from a write to the first dwell
DWELL = 200e-9
HOLD = 11e-6
DISPLACE = 11.4e-6
ENABLE = 12e-6
END = 20e-6
READ = (20e-9, 50e-9)       # pin window after a write

# LIMITS
STEP_TOLERANCE = 0.01
DRIFT_MAX = 1e-3
RETURN_MAX = 5e-3

FREEZE_WORD = 0b0100
ENABLE_WORD = 0b1100


def code_edges(code):
    start = FIRST_CODE + code * CODE_PERIOD + LEAD
    return (start, start + DWELL, start + 2 * DWELL)


def writes():
    """Register writes as (rising clock edge, cfg_wdata)."""
    sequence = [(FREEZE, FREEZE_WORD)]
    sequence += [(FIRST_CODE + code * CODE_PERIOD, code) for code in CODES]
    sequence += [(HOLD, FREEZE_WORD), (ENABLE, ENABLE_WORD)]
    return sequence


def light():
    """Photocurrent as PWL points: 20 uA, stepped to 40 uA and back at every code, 40 uA before re-enable."""
    points = [(0.0, LOW)]
    steps = [code_edges(code)[1:] for code in CODES]
    for rise, fall in steps:
        points += [(rise, LOW), (rise + LIGHT_EDGE, HIGH), (fall, HIGH), (fall + LIGHT_EDGE, LOW)]
    points += [(DISPLACE, LOW), (DISPLACE + LIGHT_EDGE, HIGH), (END, HIGH)]
    return points


def bus_vectors():
    """d_source lines for clk, rst_n, cfg_we and cfg_wdata[3:0], one line every half clock."""
    ticks = {round(time / (CLOCK / 2)): word for time, word in writes()}
    for time, _ in writes():
        if abs(time / CLOCK - round(time / CLOCK)) > 1e-6:
            raise ValueError(f"write at {time:g} s is not on a rising clock edge")
    release = round(RELEASE / (CLOCK / 2))
    lines = ["* clk rst_n cfg_we cfg_wdata[3:0]", "0 Us Us Us Us Us Us Us"]
    word = 0
    for tick in range(1, round(END / (CLOCK / 2)) + 1):
        clk = int(tick % 2 == 0 and tick >= 2)
        we = 0
        # data and enable change on the falling edge before the rising edge that takes them
        for edge in (tick, tick + 1):
            if edge in ticks and edge % 2 == 0:
                word, we = ticks[edge], 1
        rst_n = int(tick >= release)
        bits = " ".join(f"{(word >> bit) & 1}s" for bit in (3, 2, 1, 0))
        lines.append(f"{tick * CLOCK / 2:.6e} {clk}s {rst_n}s {we}s {bits}")
    return "\n".join(lines) + "\n"


def deck(osdi, vvp):
    pwl = " ".join(f"{t:.6e} {i:g}" for t, i in light())
    return f"""* logic: rx_ctrl under d_cosim drives the receiver model through reset, every code, a freeze and a re-enable
.model receiver juniper_rx_model
Vsup vdd 0 dc {VDD}
Iphoto 0 in pwl({pwl})
Nrx in out_p out_n t0 t1 t2 en vdd 0 receiver

* REGISTER BUS
* A vector file drives the bus rather than a Verilog bus master, because it is written from the same
* schedule that places the windows of the checks.
.model bus d_source(input_file="bus.txt")
Abus [clk rst_n we w3 w2 w1 w0] bus
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
Actrl [clk rst_n we w3 w2 w1 w0] [r3 r2 r1 r0 q2 q1 q0 qen] ctrl

* PINS
.model pin dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=50p t_fall=50p)
Apins [q0 q1 q2 qen] [p0 p1 p2 pen] pin
Rt0 p0 t0 1k
Rt1 p1 t1 1k
Rt2 p2 t2 1k
Ren pen en 1k
* d_cosim holds its outputs low until reset, and with dcoc_en low the model's held loop has no DC
* solution, so the operating point is taken with the loop closed, as reset leaves it
.ic v(en)={VDD}
Aread [r0 r1 r2 r3] [rd0 rd1 rd2 rd3] pin

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(t0) v(t1) v(t2) v(en) v(rd0) v(rd1) v(rd2) v(rd3)
tran 1n {END:g}
wrdata logic.dat v(out_p) v(out_n) v(t0) v(t1) v(t2) v(en) v(rd0) v(rd1) v(rd2) v(rd3)
.endc
.end
"""


def simulate(folder, osdi):
    """Compile the wrapper, run the deck and return its waveforms."""
    osdi = Path(osdi)
    if not osdi.is_file():
        raise BenchError(f"{osdi} is missing; build it with `make model`")
    folder.mkdir(parents=True, exist_ok=True)
    compile_verilog("rx_ctrl_cosim", [BENCHES / "rx_ctrl_cosim.sv", RTL], "ctrl.vvp", folder)
    (folder / "bus.txt").write_text(bus_vectors())
    (folder / "logic.sp").write_text(deck(osdi.resolve(), (folder / "ctrl.vvp").resolve()))
    (folder / "logic.dat").unlink(missing_ok=True)

    code, log = _run([_tool("ngspice"), "-b", "logic.sp"], folder, "logic.log", timeout=600)
    fatal = [line for line in log.splitlines()
             if re.search(r"\berror\b|no such vector|cannot open|singular matrix|timestep too small|abort",
                          line, re.I) and "errors: 0" not in line.lower()]
    if code != 0 or fatal:
        raise BenchError("ngspice failed: " + "; ".join(fatal[:5] or [f"exit {code}"]))
    try:
        data = ngspice.read_wrdata(folder / "logic.dat")
    except ngspice.SimulationError as exc:
        raise BenchError(str(exc)) from exc
    if data["time"][-1] < END * (1 - 1e-6):
        raise BenchError(f"the waveforms stop at {data['time'][-1]:.4g} s, before {END:g} s")
    return data


# CHECKS
class Checks:
    def __init__(self):
        self.records = []

    def expect(self, name, passed, detail):
        self.records.append((name, bool(passed), detail))
        print(f"# {'pass' if passed else 'FAIL'} {name}: {detail}")

    def code(self, name, data, pins, time, wanted):
        try:
            read = pin_code(data["time"], [data[pin] for pin in pins], time + READ[0], time + READ[1], VDD)
        except Undecided as exc:
            self.expect(name, False, str(exc))
            return
        width = len(pins)
        self.expect(name, read == wanted, f"{read:0{width}b}, wanted {wanted:0{width}b}")

    @property
    def failures(self):
        return sum(not passed for _, passed, _ in self.records)


TRIM = ("v(t0)", "v(t1)", "v(t2)")
ENABLE_PIN = ("v(en)",)
READBACK = ("v(rd0)", "v(rd1)", "v(rd2)", "v(rd3)")


def judge(data, parameters, checks):
    """Every check of the bench on its waveforms."""
    t = data["time"]
    diff = data["v(out_p)"] - data["v(out_n)"]
    reference = parameters["vout_p0"] - parameters["vout_n0"]

    # reset
    checks.code("reset_trim", data, TRIM, RELEASE, 4)
    checks.code("reset_dcoc_en", data, ENABLE_PIN, RELEASE, 1)
    checks.code("reset_cfg_rdata", data, READBACK, RELEASE, ENABLE_WORD)
    settled = level(t, diff, FREEZE - 0.5e-6, FREEZE)
    checks.expect("settled", abs(settled - reference) <= RETURN_MAX,
                  f"{(settled - reference) * 1e3:.3f} mV from the reference at 20 uA")

    # freeze
    checks.code("freeze_dcoc_en", data, ENABLE_PIN, FREEZE, 0)
    checks.code("freeze_trim", data, TRIM, FREEZE, 4)
    checks.code("freeze_cfg_rdata", data, READBACK, FREEZE, FREEZE_WORD)

    # every code, frozen
    for code in CODES:
        written = FIRST_CODE + code * CODE_PERIOD
        checks.code(f"code{code}_cfg_rdata", data, READBACK, written, code)
        checks.code(f"code{code}_trim", data, TRIM, written, code)
        checks.code(f"code{code}_dcoc_en", data, ENABLE_PIN, written, 0)
        measured = step(t, diff, code_edges(code), DWELL)["step_v"]
        wanted = expected_step(parameters, code, HIGH - LOW)
        error = measured / wanted - 1
        checks.expect(f"code{code}_step", abs(error) <= STEP_TOLERANCE,
                      f"{measured * 1e3:.4f} mV, model {wanted * 1e3:.4f} mV ({error * 100:+.3f} %)")

    # hold at constant light and code 4, from just after the freeze to the end of the sweep
    first = (FREEZE + READ[1], FIRST_CODE - 0.1e-6)
    second = (HOLD + READ[1], DISPLACE - 0.1e-6)
    moved = drift(t, diff, first, second)
    checks.expect("hold_drift", abs(moved) < DRIFT_MAX,
                  f"{moved * 1e3:+.4f} mV over {(second[0] - first[0]) * 1e6:.2f} us")

    # re-enable at 40 uA, so that the loop has an offset to null
    displaced = level(t, diff, DISPLACE + 0.3e-6, ENABLE)
    print(f"# displaced by 40 uA before re-enable: {(displaced - reference) * 1e3:.3f} mV")
    checks.code("enable_dcoc_en", data, ENABLE_PIN, ENABLE, 1)
    checks.code("enable_trim", data, TRIM, ENABLE, 4)
    checks.code("enable_cfg_rdata", data, READBACK, ENABLE, ENABLE_WORD)
    final = level(t, diff, END - 0.5e-6, END)
    checks.expect("enable_return", abs(final - reference) <= RETURN_MAX,
                  f"{(final - reference) * 1e3:.3f} mV from the reference "
                  f"{(END - ENABLE) * 1e6:.1f} us after re-enable")
    return checks


def bench(folder, model=MODEL, osdi=OSDI):
    """The self-checking bench; returns its checks."""
    model = Path(model)
    if not model.is_file():
        raise BenchError(f"{model} is missing")
    try:
        parameters = read_parameters(model.read_text())
        for code in CODES:
            expected_step(parameters, code, HIGH - LOW)
        for name in ("vout_p0", "vout_n0"):
            if name not in parameters:
                raise ValueError(f"the model has no parameter {name}")
    except ValueError as exc:
        raise BenchError(f"{model}: {exc}") from exc
    data = simulate(folder, osdi)
    return judge(data, parameters, Checks())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.logic")
    parser.add_argument("command", nargs="?", choices=("reset", "bench"),
                        help="one part alone; both run without it")
    parser.add_argument("--out", type=Path, default=None,
                        help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--model", type=Path, default=MODEL, help="Verilog-A source of the parameters")
    parser.add_argument("--osdi", type=Path, default=OSDI, help="compiled model")
    args = parser.parse_args(argv)
    base = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")

    try:
        if args.command in (None, "reset"):
            print(f"unknown_outputs = {reset(base / 'reset')}", flush=True)
        if args.command in (None, "bench"):
            checks = bench(base / "bench", args.model, args.osdi)
            print(f"checks = {len(checks.records)}")
            print(f"failures = {checks.failures}")
    except (BenchError, ValueError) as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
