import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from juniper_rx import fit, ngspice, prbs, response, stimuli, wander
from juniper_rx.receiver import OP_CHECK, Setting, receiver
from juniper_rx.trim import REFERENCE

CODES = range(8)
RESET_CODE = 4
I_REF = 20e-6
I_HIGH = 100e-6
OSDI = ngspice.ROOT / "build" / "model" / "juniper_rx.osdi"

# nets that keep their names in the extracted core and the schematic alike
PROBES = {"tia": "xrx.xcore.tm", "ctle": "xrx.cn", "out_n": "out_n", "out_p": "out_p",
          "amp": "xrx.ao", "gate": "xrx.sg"}

# FIT BANDS
# The signal path is fitted from above the offset loop to one and a half times the receiver's
# bandwidth at that code and corner, where the blocks' higher poles start to show; the offset
# loop's op-amp and low-pass around its crossover. The model is judged by its bandwidth against
# the transistors; a block fit is refused only where it misses by so much that its form is wrong,
# and every fit's error is printed.
SIGNAL_FMIN = 20e6
SIGNAL_SPAN = 1.5
SIGNAL_TOLERANCE = 0.3
BAND_AMP = dict(fmin=1e3, fmax=1e6, tolerance=0.3)
BAND_LPF = dict(fmin=1e4, fmax=3e6, tolerance=0.05)
RIPPLE = 100e6

# PRBS-15 EYE
RATE = 1.25e9
SETTLE = 2e-6
# two periods of PRBS-15 and a tail that outlasts the record's last 2 ns
EYE_BITS = 2 * (2 ** 15 - 1) + stimuli.TAIL


def ac_lines(name, probes):
    lines = []
    for key, net in probes.items():
        lines.append(f"let {key}_re = real(v({net}))")
        lines.append(f"let {key}_im = imag(v({net}))")
    columns = " ".join(f"{key}_re {key}_im" for key in probes)
    return "\n".join(lines) + f"\nwrdata {name} {columns}"


def ac_deck(setting, title, code, supply_ac, probes, sweep, name):
    """AC of the whole receiver at 20 uA with the loop closed, from the photocurrent or from the supply."""
    body = f"""Vsup vdd 0 dc {{vdd}}{" ac 1" if supply_ac else ""}
Iphoto vpd pd dc {I_REF}{"" if supply_ac else " ac 1"}
{receiver(code)}
Xen en vdd 0 pin level=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{OP_CHECK}
save {" ".join(f"v({net})" for net in probes.values())}
ac {sweep}
{ac_lines(name, probes)}
.endc"""
    return setting.deck(f"model: {title}", body)


def block_deck(setting, code):
    """Small-signal response of every block in place, photocurrent to each probe."""
    return ac_deck(setting, f"blocks in place at code {code}", code, False, PROBES, "dec 20 1k 10g", "ac.dat")


def operating_deck(setting):
    """Operating points at 20 and 100 uA, loop closed, for the sink's transconductance and the levels."""
    lines = []
    for tag, current in (("low", I_REF), ("high", I_HIGH)):
        lines.append(f"alter iphoto dc = {current}")
        lines.append(OP_CHECK)
        for key, net in (("in", "in"), ("out_p", "out_p"), ("out_n", "out_n"), ("gate", "xrx.sg")):
            lines.append(f"let {key}_{tag} = v({net})")
            lines.append(f"echo \"op_{key}_{tag} = $&{key}_{tag}\"")
    body = f"""Vsup vdd 0 dc {{vdd}}
Iphoto vpd pd dc {I_REF}
{receiver(RESET_CODE)}
Xen en vdd 0 pin level=1
.control
set num_threads=1
{chr(10).join(lines)}
.endc"""
    return setting.deck("model: operating points at 20 and 100 uA", body)


def supply_deck(setting):
    """Supply to each output in place at the reset code."""
    return ac_deck(setting, "supply to each output at the reset code", RESET_CODE, True,
                   {"out_p": "out_p", "out_n": "out_n"}, "dec 20 10meg 1g", "supply.dat")


def complex_columns(data, key, path):
    for part in ("re", "im"):
        if f"{key}_{part}" not in data:
            raise ngspice.SimulationError(f"{path} has no column {key}_{part}")
    return data[f"{key}_re"] + 1j * data[f"{key}_im"]


def read_blocks(folder):
    path = Path(folder) / "ac.dat"
    data = ngspice.read_wrdata(path)
    return data["frequency"], {key: complex_columns(data, key, path) for key in PROBES}


def read_operating(log):
    """op_KEY_low and op_KEY_high values echoed by operating_deck."""
    values = {}
    for line in log.splitlines():
        m = ngspice.FIGURE.match(line)
        if m and m.group(1).startswith("op_"):
            values[m.group(1)[3:]] = float(m.group(2))
    need = [f"{key}_{tag}" for key in ("in", "out_p", "out_n", "gate") for tag in ("low", "high")]
    missing = [name for name in need if name not in values]
    if missing:
        raise ngspice.SimulationError(f"operating points lack {', '.join(missing)}")
    return values


def signed_at(f, h, frequency):
    """Magnitude at a frequency, signed by the real part (a supply gain in or out of phase)."""
    k = int(np.argmin(np.abs(np.log(f / frequency))))
    return float(np.abs(h[k]) * np.sign(h[k].real))


# FIT
def fit_parameters(blocks, operating, supply, vdd):
    """Model parameters from the in-place responses, the operating points and the supply response."""
    params = {}
    errors = {}
    band = {}
    for code in CODES:
        f, h = blocks[code]
        band[code] = dict(fmin=SIGNAL_FMIN, tolerance=SIGNAL_TOLERANCE,
                          fmax=SIGNAL_SPAN * bandwidths(f, 20 * np.log10(np.abs(h["out_p"] - h["out_n"]))))
        tia = fit.lowpass2(f, h["tia"], **band[code])
        if tia["gain"] >= 0:
            raise ValueError(f"the TIA at code {code} does not invert")
        params[f"rt{code}"] = -tia["gain"]
        params[f"f0_{code}"] = tia["f0_hz"]
        params[f"q_{code}"] = tia["q"]
        errors[f"tia_{code}"] = tia["error"]

    f, h = blocks[RESET_CODE]
    ctle = fit.ctle_pair(f, h["ctle"] / h["tia"], **band[RESET_CODE])
    follower = fit.lowpass2(f, h["out_n"] / h["ctle"], **band[RESET_CODE])
    amp = fit.integrator(f, h["amp"] / (h["out_p"] - h["out_n"]), **BAND_AMP)
    lpf = fit.lowpass1(f, h["gate"] / h["amp"], **BAND_LPF)
    for name, result in (("ctle", ctle), ("follower", follower), ("amp", amp)):
        if result["gain" if name != "amp" else "a0"] <= 0:
            raise ValueError(f"the {name} fit has the wrong sign")
    errors.update(ctle=ctle["error"], follower=follower["error"], amp=amp["error"], lpf=lpf["error"])

    step = operating["gate_high"] - operating["gate_low"]
    if step <= 0:
        raise ValueError("the sink gate did not rise with the photocurrent")
    f_supply, h_supply = supply
    params.update(
        ctle_gain=ctle["gain"], ctle_fz=ctle["fz_hz"], ctle_fp=ctle["fp_hz"], ctle_f2=ctle["f2_hz"],
        ctle_q2=ctle["q2"], buf_gain=follower["gain"], buf_f0=follower["f0_hz"], buf_q=follower["q"],
        i_ref=I_REF, vin0=operating["in_low"], vout_p0=operating["out_p_low"],
        vout_n0=operating["out_n_low"], vdd_ref=vdd,
        int_fu=amp["fu_hz"], int_a0=amp["a0"], lpf_fp=lpf["fp_hz"],
        gm_sink=(I_HIGH - I_REF) / step,
        psr_p=signed_at(f_supply, h_supply["out_p"], RIPPLE),
        psr_n=signed_at(f_supply, h_supply["out_n"], RIPPLE))
    return params, errors


def model_card(params, name="jrx"):
    values = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    return f".model {name} juniper_rx_model {values}"


def osdi_line():
    if not OSDI.is_file():
        raise ngspice.SimulationError(f"{OSDI} is missing: run make model")
    return f"pre_osdi {OSDI}"


# MODEL RUNS
def model_ac_deck(params, vdd):
    """The model at every code side by side, photocurrent to the differential output."""
    rows = [f"Vsup vdd 0 dc {vdd}"]
    for code in CODES:
        rows.append(f"Iph{code} vdd in{code} dc {I_REF} ac 1")
        for bit in range(3):
            level = vdd if (code >> bit) & 1 else 0
            rows.append(f"Vt{code}{bit} t{code}{bit} 0 dc {level}")
        rows.append(f"Nrx{code} in{code} p{code} n{code} t{code}0 t{code}1 t{code}2 vdd 0 vdd 0 jrx")
        rows.append(f"Cp{code} p{code} 0 50f\nCn{code} n{code} 0 50f")
    columns = []
    lets = []
    for code in CODES:
        lets.append(f"let zt{code} = db(v(p{code})-v(n{code}))")
        columns.append(f"zt{code}")
    return f"""* model: photocurrent to output at every code
{model_card(params)}
{chr(10).join(rows)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{osdi_line()}
op
ac dec 40 1k 20g
{chr(10).join(lets)}
wrdata model_ac.dat {" ".join(columns)}
.endc
.end
"""


def eye_deck(params, vdd, source):
    stop = SETTLE + 2 * (2 ** 15 - 1) / RATE + 2e-9
    return f"""* model: PRBS-15 at 1.25 Gb/s with the offset loop on
{model_card(params)}
Vsup vdd 0 dc {vdd}
* photocurrent in uA from a file; filesource steps through it, where a PWL of 65,000 points is searched
* at every time step
Aphoto %v([photo_ua]) photo
.model photo filesource (file="{source.name}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
Rphoto photo_ua 0 1meg
Gphoto vdd in photo_ua 0 1e-6
Ven en 0 dc {vdd}
Vt0 t0 0 dc {vdd if RESET_CODE & 1 else 0}
Vt1 t1 0 dc {vdd if RESET_CODE & 2 else 0}
Vt2 t2 0 dc {vdd if RESET_CODE & 4 else 0}
Nrx in out_p out_n t0 t1 t2 en 0 vdd 0 jrx
Cp out_p 0 50f
Cn out_n 0 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{osdi_line()}
save v(out_p) v(out_n)
tran 20p {stop:.6g} 0 20p
wrdata eye.dat v(out_p) v(out_n)
.endc
.end
"""


def eye_source(path):
    """PRBS-15, 10 uApp about 20 uA after SETTLE at the average, as time and uA."""
    bits = prbs.prbs(15, EYE_BITS)
    low, high = I_REF - stimuli.SWING / 2, I_REF + stimuli.SWING / 2
    wave = prbs.pwl(bits, 1 / RATE, low, high, stimuli.EDGE, SETTLE)
    first = high if bits[0] else low
    head = [(0.0, I_REF), (SETTLE - stimuli.EDGE, I_REF), (SETTLE, first)]
    points = head + [p for p in wave if p[0] > SETTLE]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{time:.12g} {value * 1e6:.6g}\n" for time, value in points))


def bandwidths(f, zt_db):
    return response.bandwidth(f, zt_db, REFERENCE)


def error_pct(model_hz, transistors_hz):
    if transistors_hz <= 0 or model_hz <= 0:
        raise ValueError("bandwidths must be positive")
    return 100.0 * (model_hz - transistors_hz) / transistors_hz


# BENCH
def main(argv=None):
    setting = Setting(argv, prog="python3 -m juniper_rx.model")
    folder = setting.folder

    def run_block(code):
        where = folder / f"blocks_{code}"
        ngspice.run(block_deck(setting, code), where)
        return read_blocks(where)

    def run_operating(_):
        log, _ = ngspice.run(operating_deck(setting), folder / "operating")
        return read_operating(log)

    def run_supply(_):
        where = folder / "supply"
        ngspice.run(supply_deck(setting), where)
        data = ngspice.read_wrdata(where / "supply.dat")
        path = where / "supply.dat"
        return data["frequency"], {key: complex_columns(data, key, path) for key in ("out_p", "out_n")}

    with ThreadPoolExecutor(2) as pool:
        blocks = dict(zip(CODES, pool.map(run_block, CODES)))
        operating, supply = pool.map(lambda job: job(None), (run_operating, run_supply))
    params, errors = fit_parameters(blocks, operating, supply, setting.vdd)
    zt_reset = 20 * np.log10(params[f"rt{RESET_CODE}"] * params["ctle_gain"] * params["buf_gain"])
    print(f"zt_reset_dbohm = {zt_reset:.4f}")
    (folder / "juniper_rx.model").write_text(
        f"* fitted by python3 -m juniper_rx.model at {setting.corner}\n{model_card(params)}\n")

    # model against the transistors, photocurrent to the differential output
    ngspice.run(model_ac_deck(params, setting.vdd), folder / "model_ac")
    model_ac = ngspice.read_wrdata(folder / "model_ac" / "model_ac.dat")
    for code in CODES:
        f, h = blocks[code]
        transistors = bandwidths(f, 20 * np.log10(np.abs(h["out_p"] - h["out_n"])))
        model = bandwidths(model_ac["frequency"], model_ac[f"zt{code}"])
        print(f"# code {code}: transistors {transistors / 1e9:.4f} GHz, model {model / 1e9:.4f} GHz")
        print(f"bw_error_pct = {error_pct(model, transistors):.3f}")

    # PRBS-15 eye with the loop's baseline wander
    eye_source(folder / "eye" / "prbs15.txt")
    ngspice.run(eye_deck(params, setting.vdd, folder / "eye" / "prbs15.txt"), folder / "eye", timeout=1200)
    data = ngspice.read_wrdata(folder / "eye" / "eye.dat")
    result = wander.wander(data["time"], data["v(out_p)"] - data["v(out_n)"], prbs.prbs(15),
                           1 / RATE, SETTLE, length=EYE_BITS)
    print(f"prbs15_height_mv = {result['height'] * 1e3:.4f}")
    print(f"wander_mv = {result['wander'] * 1e3:.4f}")

    for key, value in params.items():
        print(f"{key} = {value:.6g}")
    for key, value in errors.items():
        print(f"fit_error_{key}_pct = {value * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, ngspice.SimulationError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
