import argparse
import csv
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from juniper_rx import ngspice
from juniper_rx.eye import sbr_height
from juniper_rx.field import BOX as FIELD_BOX, TEST_POINT
from juniper_rx.noise import integrate
from juniper_rx.tables import Tables, TableError, mosfet
from juniper_rx.tables import build as build_tables

RUN_NAME = "sizing tt grid with corner follow-up"

# GRID
INVERTER_LENGTHS_UM = (0.2, 0.3, 0.4)
CURRENT_RANGE_A = (0.3e-3, 1.5e-3)  # one TIA at tt
GRID_POINTS = 7
RF_RANGE_OHM = (800.0, 3000.0)
WN_STEP_UM = 0.5

# CHOICE
MAX_CURRENT_A = 1.2e-3  # one TIA at tt
MIN_BANDWIDTH_HZ = 1.3e9  # TIA pair, differential, at the slow corners
FOLLOW_CORNERS = ("slow_cold", "fast_hot", "slow_hot", "fast_low_hot")
SLOW_CORNERS = ("slow_cold", "slow_hot")
SEARCH_STEPS = 8

# BENCH
PHOTO_DC_A = 20e-6
PULSE_A = 10e-6
BIT_S = 800e-12
EDGE_S = 60e-12
PULSE_START_S = 1e-9
POST_BITS = 12
RIPPLE_VPP = 0.02
RIPPLE_HZ = 100e6
RIPPLE_RUN_S = 25e-9
RIPPLE_SETTLE_S = 5e-9
NOISE_FMAX_HZ = 5e9
RPPD_SHEET_OHM = 260.0
RPPD_HEADS_OHM = 55.0  # both heads of a 1 um wide rppd, from a tt .op of l = 5 um
CMIM_F_PER_UM2 = 1.5e-15

# off-state load of the high-light R_F leg and sink leg, an estimate until they are built
HIGH_LIGHT_INPUT_F = 80e-15
HIGH_LIGHT_OUTPUT_F = 30e-15


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    wn_um: float
    wp_um: float
    l_um: float
    rf_ohm: float


# DEVICES

def rppd(name, a, b, ohm):
    length = (ohm - RPPD_HEADS_OHM) / RPPD_SHEET_OHM
    if length < 0.5:
        raise SizingError(f"{ohm:g} ohm is too low for a 1 um wide rppd")
    return f"{name} {a} {b} 0 rppd w=1u l={length:.3f}u b=0 m=1"


def cmim(name, plus, minus, farad):
    side = math.sqrt(farad / CMIM_F_PER_UM2)
    if not 1.14 <= side <= 75:
        raise SizingError(f"{farad:g} F does not fit one square cap_cmim")
    return f"{name} {plus} {minus} cap_cmim w={side:.3f}u l={side:.3f}u"


def inverter(prefix, a, y, vdd, wn_um, wp_um, l_um):
    return [mosfet(f"XN{prefix}", "sg13_lv_nmos", y, a, "0", "0", wn_um, l_um),
            mosfet(f"XP{prefix}", "sg13_lv_pmos", y, a, vdd, vdd, wp_um, l_um)]


def half(side, candidate):
    """One TIA with its next-stage load and the noise low-pass."""
    c = candidate
    return [f"* {side.upper()} TIA",
            f"VI{side} vdd tia_vdd_{side} 0",
            *inverter(f"T{side}", f"in_{side}", f"tia_{side}", f"tia_vdd_{side}", c.wn_um, c.wp_um, c.l_um),
            rppd(f"XRF{side}", f"in_{side}", f"tia_{side}", c.rf_ohm),
            f"XHLI{side} in_{side} 0 cparasitic c={HIGH_LIGHT_INPUT_F * 1e15:g}f",
            f"XHLO{side} tia_{side} 0 cparasitic c={HIGH_LIGHT_OUTPUT_F * 1e15:g}f",
            # CTLE input inverter, its output held by a self-biased copy in place of the TIS input
            *inverter(f"C{side}", f"tia_{side}", f"ctle_{side}", "vdd", 4, 8, 0.3),
            *inverter(f"R{side}", f"ctle_{side}", f"ctle_{side}", "vdd", 4, 8, 0.3),
            rppd(f"XRL{side}", f"tia_{side}", f"out_{side}", 1000),
            cmim(f"XCL{side}", f"out_{side}", "0", 80e-15)]


def deck(candidate, corner):
    vdd = ngspice.corner_values(corner)["vdd"]
    pulse = (f"PULSE({PHOTO_DC_A:g} {PHOTO_DC_A + PULSE_A:g} {PULSE_START_S:g} {EDGE_S:g} {EDGE_S:g} "
             f"{BIT_S - EDGE_S:g} 1)")
    quiet = f"[ {PHOTO_DC_A:g} {PHOTO_DC_A:g} {PULSE_START_S:g} {EDGE_S:g} {EDGE_S:g} {BIT_S - EDGE_S:g} 1 ]"
    sbr_stop = PULSE_START_S + POST_BITS * BIT_S
    lines = [f"* TIA pair sizing candidate wn={candidate.wn_um:g}u wp={candidate.wp_um:g}u "
             f"l={candidate.l_um:g}u rf={candidate.rf_ohm:g} at {corner}",
             ngspice.header(corner),
             ".options method=gear reltol=1e-4",
             "",
             "* SUPPLY",
             f"VSUP sup0 0 {vdd:g}",
             f"VRIP sup sup0 DC 0 SIN(0 {RIPPLE_VPP / 2:g} {RIPPLE_HZ:g})",
             "RSUP sup vdd 0.1",
             "",
             "* MAIN INPUT",
             f"IPD vdd pd DC {PHOTO_DC_A:g} AC 1 {pulse}",
             cmim("XCPD", "vdd", "pd", 100e-15),
             "LBOND pd in_main 400p",
             "XDPM vdd in_main 0 diodevdd_2kv",
             "XDNM vdd in_main 0 diodevss_2kv",
             cmim("XCPADM", "in_main", "0", 40e-15),
             # ideal sink of the average photocurrent, in place of the offset loop's NMOS
             f"ISINK in_main 0 {PHOTO_DC_A:g}",
             "",
             "* DUMMY INPUT",
             cmim("XCRD", "vdd", "in_dummy", 100e-15),
             "XDPD vdd in_dummy 0 diodevdd_2kv",
             "XDND vdd in_dummy 0 diodevss_2kv",
             cmim("XCPADD", "in_dummy", "0", 40e-15),
             "",
             *half("main", candidate),
             *half("dummy", candidate),
             "",
             ".control",
             "op",
             "let current_main = i(VImain)",
             "let current_dummy = i(VIdummy)",
             "let vin_main = v(in_main)",
             "let vout_main = v(tia_main)",
             "print current_main current_dummy vin_main vout_main",
             "set wr_singlescale",
             "set wr_vecnames",
             "* transimpedance and noise",
             "ac dec 40 1meg 20g",
             "let ztia = mag(v(tia_dummy) - v(tia_main))",
             "wrdata ac.dat ztia",
             "noise v(out_main,out_dummy) IPD dec 40 100k 10g",
             "setplot noise1",
             "wrdata noise.dat onoise_spectrum",
             "* single-bit response, ripple off",
             "alter @vrip[sin] = [ 0 0 100meg ]",
             f"tran 2p {sbr_stop:g}",
             "let sbr = v(out_dummy) - v(out_main)",
             "wrdata sbr.dat sbr",
             "* ripple alone",
             f"alter @vrip[sin] = [ 0 {RIPPLE_VPP / 2:g} {RIPPLE_HZ:g} ]",
             f"alter @ipd[pulse] = {quiet}",
             f"tran 5p {RIPPLE_RUN_S:g}",
             "let ripple = v(out_dummy) - v(out_main)",
             "let ripple_main = v(out_main)",
             "wrdata ripple.dat ripple ripple_main",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def bandwidth(freq, magnitude):
    """-3 dB frequency from the low-frequency value, past any peaking."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.size < 3 or freq.size != magnitude.size or magnitude[0] <= 0:
        raise SizingError("AC response is empty or zero")
    limit = magnitude[0] / math.sqrt(2)
    peak = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude[peak:] < limit)
    if below.size == 0:
        raise SizingError("AC response never falls 3 dB within the sweep")
    k = peak + below[0]
    # interpolate in log frequency and dB
    f0, f1 = math.log(freq[k - 1]), math.log(freq[k])
    m0, m1 = 20 * math.log10(magnitude[k - 1]), 20 * math.log10(magnitude[k])
    target = 20 * math.log10(limit)
    return float(math.exp(f0 + (target - m0) / (m1 - m0) * (f1 - f0)))


def ripple_peak(t, v, settle):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t[-1] <= settle:
        raise SizingError("ripple run ends before it settles")
    return float(np.max(np.abs(v[t >= settle] - v[0])))


def evaluate(candidate, corner, folder):
    name = f"{corner}_wn{candidate.wn_um:g}_rf{candidate.rf_ohm:g}"
    work = Path(folder, name)
    _, figures = ngspice.run(deck(candidate, corner), work, "tia")
    return measure(candidate, corner, work, figures)


def measure(candidate, corner, work, figures):
    try:
        current = abs(figures["current_main"][-1])
        current_dummy = abs(figures["current_dummy"][-1])
        vin = figures["vin_main"][-1]
    except KeyError as exc:
        raise SizingError(f"{work} printed no {exc}") from exc

    ac = ngspice.read_wrdata(work / "ac.dat")
    freq = np.real(ac["frequency"])
    ztia = ac["ztia"]
    noise = ngspice.read_wrdata(work / "noise.dat")
    rms = integrate(np.real(noise["frequency"]), noise["onoise_spectrum"], NOISE_FMAX_HZ)
    sbr = ngspice.read_wrdata(work / "sbr.dat")
    eye = sbr_height(sbr["time"], sbr["sbr"], BIT_S, PULSE_START_S)
    ripple = ngspice.read_wrdata(work / "ripple.dat")
    residue = ripple_peak(ripple["time"], ripple["ripple"], RIPPLE_SETTLE_S)
    single = ripple_peak(ripple["time"], ripple["ripple_main"], RIPPLE_SETTLE_S)

    height = eye["height"] - 2 * residue
    if rms <= 0:
        raise SizingError(f"{work} integrated no noise")
    return dict(asdict(candidate), corner=corner, current_a=current, current_dummy_a=current_dummy,
                vin_v=vin, zt_ohm=float(ztia[0]), bandwidth_hz=bandwidth(freq, ztia),
                h0_v=eye["h0"], isi_v=eye["isi"], ripple_v=residue, ripple_main_v=single, height_v=height,
                noise_v=rms, snr=height / rms)


# CHOICE

def choose_length(tables, corner="slow_cold"):
    """Inverter length with the highest gain over FO4 delay at slow_cold, the self-loaded gain-bandwidth."""
    best = None
    for length in INVERTER_LENGTHS_UM:
        ratio = tables.ratio_for_trip(length, ngspice.CORNERS["tt"]["vdd"] / 2)
        merit = (tables.inverter_at(corner, length, ratio, "gain")
                 / tables.inverter_at(corner, length, ratio, "fo4_s"))
        if best is None or merit > best[0]:
            best = (merit, length)
    return best[1]


def grid(tables):
    length = choose_length(tables)
    ratio = tables.ratio_for_trip(length, ngspice.CORNERS["tt"]["vdd"] / 2)
    per_um = tables.inverter_at("tt", length, ratio, "current_a_per_um")
    widths = []
    for current in np.geomspace(*CURRENT_RANGE_A, GRID_POINTS):
        wn = max(WN_STEP_UM, round(current / per_um / WN_STEP_UM) * WN_STEP_UM)
        if wn not in widths:
            widths.append(wn)
    resistors = [round(r / 50) * 50 for r in np.geomspace(*RF_RANGE_OHM, GRID_POINTS)]
    return [Candidate(wn, round(wn * ratio / WN_STEP_UM) * WN_STEP_UM or WN_STEP_UM, length, rf)
            for wn in widths for rf in resistors]


def neighbours(candidates, centre):
    """The centre and its neighbours in Wn and R_F on the grid, diagonals included."""
    widths = sorted({c.wn_um for c in candidates})
    resistors = sorted({c.rf_ohm for c in candidates})
    i, j = widths.index(centre.wn_um), resistors.index(centre.rf_ohm)
    near_w = set(widths[max(0, i - 1):i + 2])
    near_r = set(resistors[max(0, j - 1):j + 2])
    return [c for c in candidates if c.wn_um in near_w and c.rf_ohm in near_r]


def key(result):
    return (result["wn_um"], result["wp_um"], result["l_um"], result["rf_ohm"])


def feasible_at_tt(result):
    return (result["corner"] == "tt" and result["current_a"] <= MAX_CURRENT_A
            and result["bandwidth_hz"] >= MIN_BANDWIDTH_HZ)


def start_point(results):
    """Best tt SNR that could meet both limits, where the corner search begins."""
    eligible = [r for r in results if feasible_at_tt(r)]
    if not eligible:
        raise SizingError(f"no candidate draws at most {MAX_CURRENT_A * 1e3:g} mA with "
                          f"{MIN_BANDWIDTH_HZ / 1e9:g} GHz at tt")
    return max(eligible, key=lambda r: r["snr"])


def by_candidate(results):
    table = {}
    for r in results:
        table.setdefault(key(r), {})[r["corner"]] = r
    return table


def meets_limits(corners):
    return (corners["tt"]["current_a"] <= MAX_CURRENT_A
            and slowest(corners) >= MIN_BANDWIDTH_HZ)


def slowest(corners):
    return min(corners[name]["bandwidth_hz"] for name in SLOW_CORNERS)


def choose(results):
    """Best worst-corner SNR among candidates run at every corner that meet current and bandwidth."""
    best = None
    for corners in by_candidate(results).values():
        if set(corners) != {"tt", *FOLLOW_CORNERS} or not meets_limits(corners):
            continue
        worst = min(r["snr"] for r in corners.values())
        if best is None or worst > best[0]:
            best = (worst, corners)
    if best is None:
        raise SizingError("no candidate run at every corner meets the current and bandwidth limits")
    return best[1]


def next_centre(results, centre):
    """Where the corner search goes next: the best feasible candidate, else the widest slow bandwidth."""
    try:
        return as_candidate(choose(results)["tt"])
    except SizingError:
        pass
    run = [c for c in by_candidate(results).values() if set(c) == {"tt", *FOLLOW_CORNERS}
           and c["tt"]["current_a"] <= MAX_CURRENT_A]
    if not run:
        return centre
    return as_candidate(max(run, key=slowest)["tt"])


def as_candidate(result):
    return Candidate(result["wn_um"], result["wp_um"], result["l_um"], result["rf_ohm"])


# REPORT

COLUMNS = ("corner", "wn_um", "wp_um", "l_um", "rf_ohm", "current_a", "current_dummy_a", "vin_v", "zt_ohm",
           "bandwidth_hz", "h0_v", "isi_v", "ripple_v", "ripple_main_v", "height_v", "noise_v", "snr")


def write_results(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for r in results:
            writer.writerow({k: (f"{r[k]:.6g}" if isinstance(r[k], float) else r[k]) for k in COLUMNS})


def print_table(results):
    print(f"{'corner':<10} {'Wn/um':>6} {'Wp/um':>6} {'RF/ohm':>7} {'I/mA':>6} {'Zt/ohm':>7} {'BW/GHz':>7} "
          f"{'h0/mV':>6} {'ISI/mV':>6} {'rip/uV':>6} {'se/mV':>6} {'eye/mV':>6} {'n/mVrms':>7} {'SNR':>6}")
    for r in results:
        print(f"{r['corner']:<10} {r['wn_um']:6.1f} {r['wp_um']:6.1f} {r['rf_ohm']:7.0f} "
              f"{r['current_a'] * 1e3:6.3f} {r['zt_ohm']:7.0f} {r['bandwidth_hz'] / 1e9:7.2f} "
              f"{r['h0_v'] * 1e3:6.2f} {r['isi_v'] * 1e3:6.2f} {r['ripple_v'] * 1e6:6.2f} "
              f"{r['ripple_main_v'] * 1e3:6.2f} "
              f"{r['height_v'] * 1e3:6.2f} {r['noise_v'] * 1e3:7.4f} {r['snr']:6.2f}")


def plot(path, results, chosen=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    tt = [r for r in results if r["corner"] == "tt"]
    widths = sorted({r["wn_um"] for r in tt})
    resistors = sorted({r["rf_ohm"] for r in tt})
    snr = np.full((len(resistors), len(widths)), np.nan)
    for r in tt:
        snr[resistors.index(r["rf_ohm"]), widths.index(r["wn_um"])] = r["snr"]
    figure, axes = plt.subplots(figsize=(5.2, 3.8), dpi=100)
    image = axes.imshow(snr, origin="lower", aspect="auto", cmap="viridis")
    middle = np.nanmean(snr)
    for r in tt:
        i, j = resistors.index(r["rf_ohm"]), widths.index(r["wn_um"])
        label = f"{r['snr']:.1f}"
        if r["current_a"] > MAX_CURRENT_A or r["bandwidth_hz"] < MIN_BANDWIDTH_HZ:
            label += "*"
        axes.text(j, i, label, ha="center", va="center", fontsize=6,
                  color="white" if r["snr"] < middle else "black")
    if chosen is not None:
        i, j = resistors.index(chosen["rf_ohm"]), widths.index(chosen["wn_um"])
        axes.add_patch(Rectangle((j - 0.5, i - 0.5), 1, 1, fill=False, edgecolor="red", linewidth=1.5))
    axes.set_xticks(range(len(widths)), [f"{w:g}" for w in widths])
    axes.set_yticks(range(len(resistors)), [f"{r / 1e3:g}" for r in resistors])
    axes.set_xlabel(f"TIA inverter Wn (um), Wp/Wn {tt[0]['wp_um'] / tt[0]['wn_um']:.2g}, "
                    f"L {tt[0]['l_um']:g} um")
    axes.set_ylabel("R_F (kOhm)")
    axes.set_title(f"{RUN_NAME}: eye height over rms noise at tt\n"
                   f"* over {MAX_CURRENT_A * 1e3:g} mA or under {MIN_BANDWIDTH_HZ / 1e9:g} GHz at tt, "
                   f"red: chosen", fontsize=8)
    figure.colorbar(image, ax=axes, label="SNR")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# CHAIN OVER THE BOX
# A part is trimmed once, at 1.2 V and 27 C, and the code then holds from 1.08 to 1.32 V and 0 to
# 85 C. So the second stage is sized for the drift of the chain's gain over that box within each
# process, at a frozen code; the spread between processes is left to the trim. The TIS feedback is
# an rppd in parallel with a long NMOS gate and a short PMOS gate, and their shares against Gm1 set
# how the gain follows supply and temperature. The high-light parts' off-state load is present as
# an estimate, so that the bandwidth holds once they are built.
CHAIN_RUN_NAME = "chain box grid"
CHAIN_PROCESSES = ("tt", "slow_cold", "fast_hot")  # each locked corner's process and passives
TRIM_POINT, BOX = TEST_POINT, FIELD_BOX
CHAIN_CODE = 4
DRIFT_AIM_DB = 0.4
BANDWIDTH_AIM_HZ = 1.1e9
NOISE_AIM_A = 0.5e-6
R2_LENGTHS_UM = (50.0, 72.0, 100.0)
GATE_N_WIDTHS_UM = (16.0, 20.0, 24.0)  # L 1.4 um
GATE_P_WIDTHS_UM = (12.0, 15.0, 18.0)  # L 0.28 um
GM1_N_WIDTHS_UM = (7.5, 8.5)  # PMOS twice as wide
HIGH_LIGHT_LOAD = (("in", HIGH_LIGHT_INPUT_F), ("rep", HIGH_LIGHT_INPUT_F),
                   ("tm", HIGH_LIGHT_OUTPUT_F), ("td", HIGH_LIGHT_OUTPUT_F))


@dataclass(frozen=True)
class ChainCandidate:
    r2_l_um: float
    gate_n_um: float
    gate_p_um: float
    gm1_n_um: float


def _set_device(text, device, **values):
    match = re.search(rf"^{device}\s[^\n]*$", text, re.M)
    if not match:
        raise SizingError(f"the CTLE has no device {device}")
    line = match.group(0)
    for key, value in values.items():
        if not re.search(rf"\s{key}=\S+", line):
            raise SizingError(f"{device} has no {key}")
        line = re.sub(rf"(\s{key}=)\S+", rf"\g<1>{value}", line)
    return text[:match.start()] + line + text[match.end():]


def chain_ctle(ctle_text, candidate):
    """The CTLE subcircuit with a candidate's R_2 length, feedback gate and Gm1 widths."""
    c = candidate
    text = _set_device(ctle_text, "XR2", l=f"{c.r2_l_um:g}u")
    for device, width in (("XFN", c.gate_n_um), ("XFP", c.gate_p_um), ("XG1N", c.gm1_n_um),
                          ("XG1P", 2 * c.gm1_n_um)):
        text = _set_device(text, device, w=f"{width:g}u")
    return text


def with_high_light_load(core_text):
    """rx_core with the estimated off-state load of the high-light parts on its TIA nodes."""
    end = re.search(r"^\.ends\s+rx_core\b", core_text, re.M | re.I)
    if not end:
        raise SizingError("rx_core's schematic has no .ends rx_core")
    lines = ["* HIGH-LIGHT LOAD ESTIMATE"]
    lines += [f"XHL{k} {node} vss cparasitic c={farad * 1e15:g}f" for k, (node, farad) in enumerate(HIGH_LIGHT_LOAD)]
    return core_text[:end.start()] + "\n".join(lines) + "\n" + core_text[end.start():]


def chain_deck(netlist, process, point, code=CHAIN_CODE):
    from juniper_rx.trim import response_body
    vdd, temp = point
    header = ngspice.move(ngspice.header(process), vdd=vdd, temp=temp)
    return (f"* chain candidate, {process} process at {vdd:g} V and {temp:g} C, code {code}\n{header}\n"
            f"{netlist}\n.options method=gear reltol=1e-4\n{response_body(code)}\n.end\n")


def chain_measure(work):
    from juniper_rx.trim import read_response
    r = read_response(work)
    return dict(zt_db=r["zt_dbohm"], bandwidth_hz=r["bw_ghz"] * 1e9, peaking_db=r["peaking_db"],
                noise_a=r["noise_uarms"] * 1e-6)


def chain_evaluate(candidate, process, point, folder, netlist):
    c = candidate
    work = Path(folder, f"r{c.r2_l_um:g}_n{c.gate_n_um:g}_p{c.gate_p_um:g}_m{c.gm1_n_um:g}",
                f"{process}_{point[0]:g}v_{point[1]:g}c")
    ngspice.run(chain_deck(netlist, process, point), work, "chain")
    return dict(asdict(candidate), process=process, vdd=point[0], temp=point[1], **chain_measure(work))


def chain_summary(rows):
    """Drift over the box about the trim point within each process, and the worst of the rest."""
    table = {}
    for r in rows:
        key = (r["r2_l_um"], r["gate_n_um"], r["gate_p_um"], r["gm1_n_um"])
        table.setdefault(key, {}).setdefault(r["process"], {})[(r["vdd"], r["temp"])] = r
    summary = []
    for key, processes in table.items():
        if set(processes) != set(CHAIN_PROCESSES) or any(
                set(points) != {TRIM_POINT, *BOX} for points in processes.values()):
            continue
        drift = {process: [points[p]["zt_db"] - points[TRIM_POINT]["zt_db"] for p in BOX]
                 for process, points in processes.items()}
        trim_point = [points[TRIM_POINT]["zt_db"] for points in processes.values()]
        rs = [r for points in processes.values() for r in points.values()]
        summary.append(dict(
            r2_l_um=key[0], gate_n_um=key[1], gate_p_um=key[2], gm1_n_um=key[3],
            drift_db=max(abs(d) for ds in drift.values() for d in ds),
            drift_low_db=min(d for ds in drift.values() for d in ds),
            drift_high_db=max(d for ds in drift.values() for d in ds),
            spread_db=max(trim_point) - min(trim_point),
            bandwidth_hz=min(r["bandwidth_hz"] for r in rs),
            noise_a=max(r["noise_a"] for r in rs),
            peaking_db=max(r["peaking_db"] for r in rs)))
    return summary


def chain_merit(s):
    return min(s["bandwidth_hz"] / BANDWIDTH_AIM_HZ, NOISE_AIM_A / s["noise_a"])


def chain_choose(summary):
    """Best of bandwidth and noise against their aims, among candidates whose drift is in the aim."""
    eligible = [s for s in summary if s["drift_db"] <= DRIFT_AIM_DB]
    if not eligible:
        least = min((s["drift_db"] for s in summary), default=float("nan"))
        raise SizingError(f"no chain candidate drifts {DRIFT_AIM_DB:g} dB or less over the box "
                          f"at code {CHAIN_CODE}; the least drift is {least:.2f} dB")
    return max(eligible, key=lambda s: (round(chain_merit(s), 3), -s["peaking_db"]))


def chain_netlist(files, frontend, candidate):
    text = dict(files, ctle=chain_ctle(files["ctle"], candidate),
                rx_core=with_high_light_load(files["rx_core"]))
    return "".join(text[name] for name in files) + frontend


def chain_main(args):
    from juniper_rx.receiver import CELLS, LEVELS, read
    files = {name: read(ngspice.ROOT / "spice" / f"{name}.spice") for name in CELLS + LEVELS}
    frontend = read(ngspice.ROOT / "benches" / "frontend.inc")
    candidates = [ChainCandidate(r, n, p, m) for r in R2_LENGTHS_UM for n in GATE_N_WIDTHS_UM
                  for p in GATE_P_WIDTHS_UM for m in GM1_N_WIDTHS_UM]
    jobs = [(c, process, point) for c in candidates for process in CHAIN_PROCESSES
            for point in (TRIM_POINT, *BOX)]

    def job(item):
        candidate, process, point = item
        return chain_evaluate(candidate, process, point, Path(args.out, "chain"),
                              chain_netlist(files, frontend, candidate))

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        rows = list(pool.map(job, jobs))
    summary = chain_summary(rows)
    print(f"run: {CHAIN_RUN_NAME}, code {CHAIN_CODE}, high-light load estimate present")
    print(f"{'R2 l/um':>8} {'n/um':>5} {'p/um':>5} {'Gm1/um':>6} {'drift/dB':>15} {'spread/dB':>9} "
          f"{'BW/GHz':>7} {'n/uA':>6} {'peak/dB':>7}")
    for s in summary:
        print(f"{s['r2_l_um']:8g} {s['gate_n_um']:5g} {s['gate_p_um']:5g} {s['gm1_n_um']:6g} "
              f"{s['drift_low_db']:+7.2f}{s['drift_high_db']:+8.2f} {s['spread_db']:9.2f} "
              f"{s['bandwidth_hz'] / 1e9:7.3f} {s['noise_a'] * 1e6:6.3f} {s['peaking_db']:7.2f}")
    chosen = chain_choose(summary)
    for key in ("r2_l_um", "gate_n_um", "gate_p_um", "gm1_n_um", "drift_db", "spread_db"):
        print(f"chain_{key} = {chosen[key]:g}")
    print(f"chain_bandwidth_ghz = {chosen['bandwidth_hz'] / 1e9:.4f}")
    print(f"chain_noise_uarms = {chosen['noise_a'] * 1e6:.4f}")
    print(f"chain_peaking_db = {chosen['peaking_db']:.3f}")
    return 0


def run_all(jobs, folder, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: evaluate(job[0], job[1], folder), jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m juniper_rx.sizing")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--plot")
    parser.add_argument("--workers", type=int, default=2, choices=range(1, 9))
    parser.add_argument("--chain", action="store_true", help="size the CTLE over the chain corners")
    args = parser.parse_args(argv)
    if args.chain:
        return chain_main(args)
    start = time.monotonic()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    results = []
    try:
        if not Path(args.tables, "mos.csv").exists():
            build_tables(args.tables, args.workers)
        tables = Tables(args.tables)
        candidates = grid(tables)
        results = run_all([(c, "tt") for c in candidates], out / "runs", args.workers)
        centre = as_candidate(start_point(results))

        # corner search around the tt pick, moved until the pick has every neighbour run
        done = set()
        for _ in range(SEARCH_STEPS):
            jobs = [(c, corner) for c in neighbours(candidates, centre) if c not in done
                    for corner in FOLLOW_CORNERS]
            if not jobs:
                break
            results += run_all(jobs, out / "runs", args.workers)
            done.update(c for c, _ in jobs)
            centre = next_centre(results, centre)
        else:
            raise SizingError(f"corner search did not settle in {SEARCH_STEPS} steps")
        chosen = choose(results)
    except (ngspice.SimulationError, TableError, SizingError, ValueError) as exc:
        chosen = None
        failure = exc

    print(f"run: {RUN_NAME}")
    if results:
        write_results(out / "sizing.csv", results)
        print_table(results)
        if args.plot:
            plot(args.plot, results, chosen["tt"] if chosen else None)
    if chosen is None:
        print(f"sizing failed: {failure}", file=sys.stderr)
        return 1

    tt = chosen["tt"]
    print(f"wn_um = {tt['wn_um']:g}")
    print(f"wp_um = {tt['wp_um']:g}")
    print(f"l_um = {tt['l_um']:g}")
    print(f"rf_ohm = {tt['rf_ohm']:g}")
    print(f"snr = {min(r['snr'] for r in chosen.values()):.3f}")
    for corner, r in chosen.items():
        print(f"snr_{corner} = {r['snr']:.3f}")
    print(f"current_tt_ma = {tt['current_a'] * 1e3:.4f}")
    print(f"current_pair_tt_ma = {(tt['current_a'] + tt['current_dummy_a']) * 1e3:.4f}")
    print(f"bandwidth_tt_ghz = {tt['bandwidth_hz'] / 1e9:.4f}")
    for corner in SLOW_CORNERS:
        print(f"bandwidth_{corner}_ghz = {chosen[corner]['bandwidth_hz'] / 1e9:.4f}")
    print(f"elapsed_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
