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


def peak(t, v, begin, end):
    """Greatest magnitude of a waveform over a window."""
    t, v = _record(t, v)
    _window(t, begin, end)
    inside = (t > begin) & (t < end)
    values = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]))
    return float(np.max(np.abs(values)))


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
RETURNED = 20e-6
HIGH_LIGHT = 20.1e-6
NEAR_EDGE = {               # rst_n asserted, then released this far from a rising edge
    "after_edge": (20.2e-6, 20.5e-6, 50e-12),
    "before_edge": (21.0e-6, 21.5e-6, -50e-12),
}
POWER_FREEZE = 26e-6
POWER_DOWN = 27e-6
WAKE = 32e-6
SETTLE_TIME = 20e-6         # from waking to the settled output
LIGHT_FALL = 84e-6
END = 90e-6
READ = (20e-9, 50e-9)       # pin window after a write

# LIMITS
STEP_TOLERANCE = 0.01
DRIFT_MAX = 1e-3
RETURN_MAX = 5e-3
POWER_DOWN_MAX = 5e-3

# REGISTER WORDS: hl, pd, dcoc_en, trim[2:0]
RESET_WORD = 0b001100
FREEZE_WORD = 0b000100
ENABLE_WORD = 0b001100
HIGH_LIGHT_WORD = 0b101100
SCRAMBLE_WORD = 0b110011    # every bit away from its reset value
STORED_CODE = 2
STORED_WORD = 0b001000 | STORED_CODE
POWER_FREEZE_WORD = STORED_CODE
POWER_DOWN_WORD = 0b010000 | STORED_CODE


def code_edges(code):
    start = FIRST_CODE + code * CODE_PERIOD + LEAD
    return (start, start + DWELL, start + 2 * DWELL)


def release_edges(name):
    """The first and the fourth rising edge after a release near an edge."""
    _, edge, offset = NEAR_EDGE[name]
    first = edge + CLOCK if offset > 0 else edge
    return first, first + 3 * CLOCK


def writes():
    """Register writes as (rising clock edge, cfg_wdata)."""
    sequence = [(FREEZE, FREEZE_WORD)]
    sequence += [(FIRST_CODE + code * CODE_PERIOD, code) for code in CODES]
    sequence += [(HOLD, FREEZE_WORD), (ENABLE, ENABLE_WORD), (HIGH_LIGHT, HIGH_LIGHT_WORD)]

    # the first two edges after a release must not take the scrambled word; the fourth takes the stored code
    for name in NEAR_EDGE:
        first, fourth = release_edges(name)
        sequence += [(first, SCRAMBLE_WORD), (first + CLOCK, SCRAMBLE_WORD), (fourth, STORED_WORD)]
    sequence += [(POWER_FREEZE, POWER_FREEZE_WORD), (POWER_DOWN, POWER_DOWN_WORD), (WAKE, POWER_FREEZE_WORD)]
    return sequence


def resets():
    """rst_n low as (assertion, release)."""
    return [(0.0, RELEASE)] + [(asserted, edge + offset) for asserted, edge, offset in NEAR_EDGE.values()]


def light():
    """Photocurrent as PWL points: 20 uA, stepped to 40 uA and back at every code, 40 uA from before
    re-enable through power-down, then 20 uA once the loop holds again."""
    points = [(0.0, LOW)]
    steps = [code_edges(code)[1:] for code in CODES]
    for rise, fall in steps:
        points += [(rise, LOW), (rise + LIGHT_EDGE, HIGH), (fall, HIGH), (fall + LIGHT_EDGE, LOW)]
    points += [(DISPLACE, LOW), (DISPLACE + LIGHT_EDGE, HIGH), (LIGHT_FALL, HIGH), (LIGHT_FALL + LIGHT_EDGE, LOW),
               (END, LOW)]
    return points


def bus_vectors():
    """d_source lines for clk, rst_n, cfg_we and cfg_wdata[5:0]: one line every half clock and one at
    every change of rst_n."""
    half = CLOCK / 2
    edges = {}
    for time, word in writes():
        tick = time / half
        if abs(tick - round(tick)) > 1e-6 or round(tick) % 2:
            raise ValueError(f"write at {time:g} s is not on a rising clock edge")
        edges[round(tick)] = word

    # data and enable change on the falling edge before the rising edge that takes them
    rows = []
    word = 0
    for tick in range(1, round(END / half) + 1):
        clk = int(tick % 2 == 0 and tick >= 2)
        we = 0
        for edge in (tick, tick + 1):
            if edge in edges:
                word, we = edges[edge], 1
        rows.append((tick * half, clk, we, word))

    # rst_n may change between the half clocks
    for time in sorted({time for interval in resets() for time in interval}):
        if time > 0 and abs(time / half - round(time / half)) > 1e-6:
            before = max(row for row in rows if row[0] < time)
            rows.append((time,) + before[1:])
    rows.sort()

    lines = ["* clk rst_n cfg_we cfg_wdata[5:0]", "0 " + " ".join(["Us"] * 9)]
    for time, clk, we, word in rows:
        low = any(asserted <= time + 1e-15 and time + 1e-15 < released for asserted, released in resets())
        bits = " ".join(f"{(word >> bit) & 1}s" for bit in range(5, -1, -1))
        lines.append(f"{time:.9e} {clk}s {int(not low)}s {we}s {bits}")
    return "\n".join(lines) + "\n"


def deck(osdi, vvp):
    pwl = " ".join(f"{t:.6e} {i:g}" for t, i in light())
    return f"""* logic: rx_ctrl under d_cosim drives the receiver model through reset, every code, a freeze, a re-enable, resets near a clock edge and a power-down
.model receiver juniper_rx_model
Vsup vdd 0 dc {VDD}
Iphoto 0 in pwl({pwl})
Nrx in out_p out_n t0 t1 t2 en pd vdd 0 receiver

* REGISTER BUS
* A vector file drives the bus rather than a Verilog bus master, because it is written from the same
* schedule that places the windows of the checks.
.model bus d_source(input_file="bus.txt")
Abus [clk rst_n we w5 w4 w3 w2 w1 w0] bus
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
Actrl [clk rst_n we w5 w4 w3 w2 w1 w0] [r5 r4 r3 r2 r1 r0 q2 q1 q0 qen qpd qhl] ctrl

* PINS
* hl has no pin on the model yet and is read at its bridge
.model pin dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=50p t_fall=50p)
Apins [q0 q1 q2 qen qpd qhl] [p0 p1 p2 pen ppd hl] pin
Rt0 p0 t0 1k
Rt1 p1 t1 1k
Rt2 p2 t2 1k
Ren pen en 1k
Rpd ppd pd 1k
* d_cosim holds its outputs low until reset, so the operating point is taken with the loop closed,
* as reset leaves it
.ic v(en)={VDD}
Aread [r0 r1 r2 r3 r4 r5] [rd0 rd1 rd2 rd3 rd4 rd5] pin

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(SAVED)}
tran 1n {END:g}
wrdata logic.dat {" ".join(SAVED)}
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

    def window(self, name, data, pins, begin, end, wanted):
        try:
            read = pin_code(data["time"], [data[pin] for pin in pins], begin, end, VDD)
        except Undecided as exc:
            self.expect(name, False, str(exc))
            return
        width = len(pins)
        self.expect(name, read == wanted, f"{read:0{width}b}, wanted {wanted:0{width}b}")

    def code(self, name, data, pins, time, wanted):
        self.window(name, data, pins, time + READ[0], time + READ[1], wanted)

    def register(self, name, data, begin, end, word):
        """Read-back and every output pin of the register against one word."""
        self.window(f"{name}_cfg_rdata", data, READBACK, begin, end, word)
        self.window(f"{name}_trim", data, TRIM, begin, end, word & 7)
        self.window(f"{name}_dcoc_en", data, ENABLE_PIN, begin, end, (word >> 3) & 1)
        self.window(f"{name}_pd", data, POWER_DOWN_PIN, begin, end, (word >> 4) & 1)
        self.window(f"{name}_hl", data, HIGH_LIGHT_PIN, begin, end, (word >> 5) & 1)

    @property
    def failures(self):
        return sum(not passed for _, passed, _ in self.records)


TRIM = ("v(t0)", "v(t1)", "v(t2)")
ENABLE_PIN = ("v(en)",)
POWER_DOWN_PIN = ("v(pd)",)
HIGH_LIGHT_PIN = ("v(hl)",)
READBACK = tuple(f"v(rd{bit})" for bit in range(6))
SAVED = ("v(out_p)", "v(out_n)") + TRIM + ENABLE_PIN + POWER_DOWN_PIN + HIGH_LIGHT_PIN + READBACK


def fits_schedule(parameters):
    """Refuse a model whose wake time outlasts the bench's window for it."""
    try:
        wake_time = parameters["wake_time"]
    except KeyError as exc:
        raise ValueError("the model has no parameter wake_time") from exc
    if not SETTLE_TIME <= wake_time <= LIGHT_FALL - WAKE - 1e-6:
        raise ValueError(f"wake_time {wake_time:g} s does not fit the bench, which waits from "
                         f"{SETTLE_TIME:g} s to {LIGHT_FALL - WAKE - 1e-6:g} s after waking")
    return wake_time


def judge(data, parameters, checks):
    """Every check of the bench on its waveforms."""
    t = data["time"]
    diff = data["v(out_p)"] - data["v(out_n)"]
    reference = parameters["vout_p0"] - parameters["vout_n0"]

    # reset
    checks.code("reset_trim", data, TRIM, RELEASE, 4)
    checks.code("reset_dcoc_en", data, ENABLE_PIN, RELEASE, 1)
    checks.code("reset_pd", data, POWER_DOWN_PIN, RELEASE, 0)
    checks.code("reset_hl", data, HIGH_LIGHT_PIN, RELEASE, 0)
    checks.code("reset_cfg_rdata", data, READBACK, RELEASE, RESET_WORD)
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
    final = level(t, diff, RETURNED - 0.5e-6, RETURNED)
    checks.expect("enable_return", abs(final - reference) <= RETURN_MAX,
                  f"{(final - reference) * 1e3:.3f} mV from the reference "
                  f"{(RETURNED - ENABLE) * 1e6:.1f} us after re-enable")

    # high-light bit, read at its bridge and back
    checks.code("high_light_hl", data, HIGH_LIGHT_PIN, HIGH_LIGHT, 1)
    checks.code("high_light_cfg_rdata", data, READBACK, HIGH_LIGHT, HIGH_LIGHT_WORD)

    # resets released near a clock edge: nothing taken before the fourth edge, the stored code on it
    for name, (asserted, _, _) in NEAR_EDGE.items():
        first, fourth = release_edges(name)
        checks.code(f"{name}_asserted_cfg_rdata", data, READBACK, asserted, RESET_WORD)
        checks.register(f"{name}_held", data, first + CLOCK + 2e-9, fourth - 2e-9, RESET_WORD)
        checks.register(f"{name}_stored", data, fourth + READ[0], fourth + READ[1], STORED_WORD)

    # power-down with the loop frozen, at 40 uA
    checks.code("power_freeze_dcoc_en", data, ENABLE_PIN, POWER_FREEZE, 0)
    checks.code("power_freeze_cfg_rdata", data, READBACK, POWER_FREEZE, POWER_FREEZE_WORD)
    checks.code("power_down_pd", data, POWER_DOWN_PIN, POWER_DOWN, 1)
    checks.code("power_down_cfg_rdata", data, READBACK, POWER_DOWN, POWER_DOWN_WORD)
    for output in ("out_p", "out_n"):
        worst = peak(t, data[f"v({output})"], POWER_DOWN + 0.1e-6, WAKE - 0.1e-6)
        checks.expect(f"power_down_{output}", worst <= POWER_DOWN_MAX,
                      f"{worst * 1e3:.3f} mV at most from 0 V")

    # wake with dcoc_en still low: the loop starts from zero, so the output first shows the whole
    # offset of 40 uA, then settles while the wake timer runs
    checks.code("wake_pd", data, POWER_DOWN_PIN, WAKE, 0)
    checks.code("wake_dcoc_en", data, ENABLE_PIN, WAKE, 0)
    checks.code("wake_cfg_rdata", data, READBACK, WAKE, POWER_FREEZE_WORD)
    offset = expected_step(parameters, STORED_CODE, HIGH - LOW)
    early = level(t, diff, WAKE + 0.1e-6, WAKE + 0.3e-6) - reference
    checks.expect("wake_from_zero", early / offset >= 0.5,
                  f"{early * 1e3:.3f} mV from the reference on waking, {offset * 1e3:.3f} mV with no loop")
    settle = (WAKE + SETTLE_TIME - 0.5e-6, WAKE + SETTLE_TIME)
    for output in ("out_p", "out_n"):
        returned = level(t, data[f"v({output})"], *settle) - parameters[f"v{output}0"]
        checks.expect(f"wake_{output}", abs(returned) <= RETURN_MAX,
                      f"{returned * 1e3:+.3f} mV from its level {SETTLE_TIME * 1e6:.0f} us after waking")
    final = level(t, diff, *settle) - reference
    checks.expect("wake_settled", abs(final) <= RETURN_MAX,
                  f"{final * 1e3:.3f} mV from the reference {SETTLE_TIME * 1e6:.0f} us after waking")

    # once the timer has run out, the loop holds again: a fall to 20 uA stays on the output
    before = (LIGHT_FALL - 1e-6, LIGHT_FALL)
    after = (LIGHT_FALL + 1e-6, LIGHT_FALL + 2e-6)
    measured = drift(t, diff, before, after)
    wanted = expected_step(parameters, STORED_CODE, LOW - HIGH)
    error = measured / wanted - 1
    checks.expect("wake_hold_step", abs(error) <= STEP_TOLERANCE,
                  f"{measured * 1e3:.4f} mV, model {wanted * 1e3:.4f} mV ({error * 100:+.3f} %)")
    moved = drift(t, diff, after, (END - 1e-6, END))
    checks.expect("wake_hold_drift", abs(moved) < DRIFT_MAX,
                  f"{moved * 1e3:+.4f} mV over {(END - 1e-6 - after[0]) * 1e6:.2f} us")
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
        fits_schedule(parameters)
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
