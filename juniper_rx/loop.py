import re
from pathlib import Path

import numpy as np

from .ngspice import SimulationError

PARAMS = ".param tian_v=0 tian_i=0"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


# PROBE INSERTION

def _logical_lines(lines):
    """Physical line numbers of every logical line; comment lines may sit between continuations."""
    groups = []
    for number, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and groups:
            groups[-1].append(number)
        else:
            groups.append([number])
    return groups


def _tokens(lines, group):
    """(line number, start, end, text) of every token of a logical line."""
    tokens = []
    for number in group:
        line = re.split(r";|\s\$", lines[number], maxsplit=1)[0]
        begin = line.index("+") + 1 if number != group[0] else 0
        for match in re.finditer(r"[^\s()]+", line[begin:]):
            tokens.append((number, begin + match.start(), begin + match.end(), match.group()))
    return tokens


def insert_probe(netlist_text, subckt, net, tag):
    """Netlist with a Tian probe on the MOS gates that sit on `net` inside `subckt`.

    Only the gate pins of MOS instances placed directly in the subcircuit move to
    <net>_tian, and two sources are added before its .ends:

        Vtian_<tag> <net>_tian <net> dc 0 ac {tian_v}
        Itian_<tag> 0 <net>_tian dc 0 ac {tian_i}

    Itian injects its current into <net>_tian, and i(Vtian) flows from <net>_tian
    through Vtian into the driving side <net>.
    """
    for name, value in (("subckt", subckt), ("net", net), ("tag", tag)):
        if not isinstance(value, str) or not re.fullmatch(r"[\w.#\[\]<>:]+", value or ""):
            raise ValueError(f"{name} {value!r} is not a netlist name")
    if not isinstance(netlist_text, str) or not netlist_text.strip():
        raise ValueError("the netlist is empty")

    lines = netlist_text.splitlines()
    groups = _logical_lines(lines)
    net_key = net.lower()
    tian = f"{net}_tian"
    inside = False
    found = False
    moved = 0
    ends = None
    for group in groups:
        tokens = _tokens(lines, group)
        if not tokens:
            continue
        first = tokens[0][3].lower()
        if first == ".subckt" and len(tokens) > 1 and tokens[1][3].lower() == subckt.lower():
            if found:
                raise ValueError(f"subcircuit {subckt} is defined twice")
            inside = found = True
            continue
        if not inside:
            continue
        if first == ".subckt":
            raise ValueError(f"subcircuit {subckt} holds another .subckt or lacks its .ends")
        if first == ".ends":
            ends = group[0]
            inside = False
            continue
        names = [token[3].lower() for token in tokens]
        if tian.lower() in names:
            raise ValueError(f"{subckt} already holds net {tian}")
        if not first.startswith("x"):
            continue
        models = [k for k, name in enumerate(names) if name in MOS_MODELS]
        if not models:
            continue
        if models[0] != 5:
            raise ValueError(f"MOS instance {tokens[0][3]} does not have four pins")
        number, start, end, gate = tokens[2]
        if gate.lower() == net_key:
            lines[number] = lines[number][:start] + tian + lines[number][end:]
            moved += 1
    if not found:
        raise ValueError(f"subcircuit {subckt} is not in the netlist")
    if ends is None:
        raise ValueError(f"subcircuit {subckt} has no .ends")
    if moved == 0:
        raise ValueError(f"no MOS gate of {subckt} is on net {net}")

    probe = [f"Vtian_{tag} {tian} {net} dc 0 ac {{tian_v}}",
             f"Itian_{tag} 0 {tian} dc 0 ac {{tian_i}}"]
    lines[ends:ends] = probe
    return "\n".join(lines) + "\n"


# RETURN RATIO AND MARGIN

def _complex(values, name):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric") from exc
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a 1-D array of at least 2 values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def return_ratio(run_v, run_i):
    """Complex return ratio from the (i(Vtian), v(<net>_tian)) pairs of the two probe runs.

    This is Tian's method (M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
    "Striving for small-signal stability", IEEE Circuits and Devices Magazine,
    vol. 17, no. 1, 2001). With (i1, v1) from the run with tian_v=1 and (i2, v2)
    from the run with tian_i=1,

        D = 2 (i1 v2 - v1 i2) + v1 + i2,    T = D / (1 - D).

    For gates that draw no current set by the driving side, T is y12 / (y11 + y22)
    of the two-port formed by the driving net and the gates. T is real and
    positive at low frequency for negative feedback, and the closed loop goes as
    1 / (1 + T).
    """
    try:
        i1, v1 = run_v
        i2, v2 = run_i
    except (TypeError, ValueError) as exc:
        raise ValueError("each run must be a pair (probe current, probe voltage)") from exc
    i1, v1 = _complex(i1, "i1"), _complex(v1, "v1")
    i2, v2 = _complex(i2, "i2"), _complex(v2, "v2")
    if not i1.size == v1.size == i2.size == v2.size:
        raise ValueError("the two runs differ in length")
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(d == 1):
        raise ValueError("the probe runs give an infinite return ratio")
    return d / (1 - d)


def crossings(freq, T):
    """(frequency, phase margin in degrees) at every unity-gain crossing of T."""
    freq = _complex(freq, "freq")
    if np.any(freq.imag != 0):
        raise ValueError("frequencies are not real")
    freq = freq.real
    T = _complex(T, "T")
    if freq.size != T.size:
        raise ValueError("freq and T differ in length")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rise strictly")
    if np.any(T == 0):
        raise ValueError("T is zero")

    # phase from the lowest frequency, a negative real T reading -180 deg
    phase = np.unwrap(np.angle(T))
    phase = np.degrees(phase)
    if phase[0] > 90:
        phase -= 360
    elif phase[0] <= -270:
        phase += 360

    gain = np.log(np.abs(T))
    logf = np.log(freq)
    result = []
    for k in range(freq.size - 1):
        if gain[k] == 0:
            result.append((freq[k], 180 + phase[k]))
        elif gain[k] * gain[k + 1] < 0:
            share = gain[k] / (gain[k] - gain[k + 1])
            result.append((float(np.exp(logf[k] + share * (logf[k + 1] - logf[k]))),
                           float(180 + phase[k] + share * (phase[k + 1] - phase[k]))))
    if gain[-1] == 0:
        result.append((freq[-1], 180 + phase[-1]))
    return result


def phase_margin(freq, T):
    """Lowest phase margin in degrees over the unity-gain crossings of T.

    A loop whose T is negative at the lowest frequency is positive feedback. Where it
    has no crossing (a latched loop, whose small-signal gain has collapsed) the margin
    is read from the phase at the lowest frequency, 180 deg plus that phase, about 0, so
    that it fails like any other positive-feedback loop. A loop of either sign whose |T|
    stays below 1 over the whole sweep has no gain at its operating point (latched or
    railed) and reads 0 deg. A loop whose |T| stays above 1 was swept too narrowly and
    cannot be judged.
    """
    found = crossings(freq, T)
    if found:
        return float(min(margin for _, margin in found))
    T = _complex(T, "T")
    if T[0].real < 0:
        # phase at the lowest frequency, in (-270, 90] deg as in crossings
        phase = np.degrees(np.angle(T[0]))
        return float(180 + (phase - 360 if phase > 90 else phase))
    if np.all(np.abs(T) < 1):
        return 0.0
    raise ValueError("|T| never crosses 1 in the sweep")


# DECK SIDE

def tian_control(tag, path_prefix, sweep, net=None):
    """.control lines for the two probe runs; `net` defaults to the tag.

    The deck must hold PARAMS. The first run has tian_v=1, tian_i=0 and the second
    tian_v=0, tian_i=1, switched by alterparam followed by reset, which re-reads
    the deck (checked in ngspice 45). path_prefix is the instance path of the
    probed subcircuit (xdut.xtia), empty at top level. Every probe of a deck
    shares tian_v and tian_i, so a deck carries one probe. The runs are written
    to tian_<tag>_v.dat and tian_<tag>_i.dat in the deck's folder for read_runs.
    """
    net = net or tag
    for name, value in (("tag", tag), ("net", net)):
        if not isinstance(value, str) or not re.fullmatch(r"[\w.#\[\]<>:]+", value):
            raise ValueError(f"{name} {value!r} is not a netlist name")
    if not isinstance(sweep, str) or len(sweep.split()) != 4:
        raise ValueError(f"sweep {sweep!r} is not 'dec|oct|lin N fstart fstop'")
    prefix = f"{path_prefix.strip('.')}." if path_prefix else ""
    vectors = f"i(v.{prefix}vtian_{tag})" if prefix else f"i(vtian_{tag})"
    vectors += f" v({prefix}{net}_tian)"
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for run, (v, i) in (("v", (1, 0)), ("i", (0, 1))):
        lines += [f"alterparam tian_v={v}", f"alterparam tian_i={i}", "reset",
                  f"ac {sweep}", f"wrdata tian_{tag}_{run}.dat {vectors}"]
    return lines


def _read_run(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no sweep")
    names = lines[0].split()
    if len(names) != 5 or names[0] != "frequency" or names[1] != names[2] or names[3] != names[4]:
        raise SimulationError(f"{path} does not hold frequency and two complex vectors")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise SimulationError(f"{path} has a line that is not numbers") from exc
    if data.ndim != 2 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} does not have 5 finite columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def read_runs(folder, tag):
    """freq, run_v and run_i of the probe runs written by tian_control."""
    freq, i1, v1 = _read_run(Path(folder, f"tian_{tag}_v.dat"))
    freq_i, i2, v2 = _read_run(Path(folder, f"tian_{tag}_i.dat"))
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i, rtol=1e-9):
        raise SimulationError(f"the two probe runs of {tag} have different sweeps")
    return freq, (i1, v1), (i2, v2)
