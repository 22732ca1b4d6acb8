import re
import sys
from concurrent.futures import ThreadPoolExecutor

from juniper_rx import loop, ngspice
from juniper_rx.receiver import OP_CHECK, Setting, receiver

# LOOPS
# name: (subcircuit cloned for one instance or None, its parent, instance, probed net, path, sweep)
LOOPS = {
    "tia_main": ("tia", "rx_core", "XTM", "in", "xrx.xcore.xtm", "dec 20 1meg 50g"),
    "tia_dummy": ("tia", "rx_core", "XTD", "in", "xrx.xcore.xtd", "dec 20 1meg 50g"),
    "ctle_main": ("ctle", "rx_core", "XCM", "sum", "xrx.xcore.xcm", "dec 20 1meg 50g"),
    "ctle_dummy": ("ctle", "rx_core", "XCD", "sum", "xrx.xcore.xcd", "dec 20 1meg 50g"),
    "dcoc": (None, None, None, "sg", "xrx.xcore", "dec 20 1 1g"),
    "parked": ("dcoc_amp", "juniper_rx", "XAMP", "inn", "xrx.xamp", "dec 20 1 1g"),
}
# on the extracted core the tia and ctle are flat, and their probed nets keep the names x1_n
FLAT_NETS = {"tia_main": "in", "tia_dummy": "rep", "ctle_main": "xcm_sum", "ctle_dummy": "xcd_sum"}
CODES = range(8)
DCOC_CURRENTS = (20e-6, 100e-6, 120e-6)

# HELD LOOP
# A frozen loop has floating hold nodes, so its operating point is tied through 100 MOhm to the
# levels held at lock. The inverting input is also tied to ao through ten times that, as XCN is to
# XCF, so the tied divider equals the capacitive one and adds no pole-zero pair below the crossover.
# ao is held at DC alone, through 1 MH, so that a parked loop of the wrong sign is measured at the
# held point too, instead of latching at a rail where its gain has collapsed.
PARKED = ("parked",)
HELD_NETS = ("sg", "ap", "an", "ao")
FEEDBACK = 10


def clone(netlist, subckt, parent, instance):
    """Copy `subckt` as `<subckt>_tian` and give it to one instance of `parent` alone."""
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends\b[^\n]*\n", netlist, re.I | re.M | re.S)
    if not body:
        raise ValueError(f"subcircuit {subckt} is not in the netlist")
    copy = re.sub(rf"^(\.subckt\s+){subckt}\b", rf"\g<1>{subckt}_tian", body.group(0), flags=re.I | re.M)
    copy = re.sub(rf"^(\.ends\s+){subckt}\b", rf"\g<1>{subckt}_tian", copy, flags=re.I | re.M)
    outer = re.search(rf"^\.subckt\s+{parent}\b.*?^\.ends\b", netlist, re.I | re.M | re.S)
    if not outer:
        raise ValueError(f"subcircuit {parent} is not in the netlist")
    text = outer.group(0)
    line = re.search(rf"^{instance}\s[^\n]*\s{subckt}\s*$", text, re.I | re.M)
    if not line:
        raise ValueError(f"{parent} has no instance {instance} of {subckt}")
    changed = text[:line.start()] + re.sub(rf"\s{subckt}\s*$", f" {subckt}_tian", line.group(0)) \
        + text[line.end():]
    return netlist[:outer.start()] + changed + netlist[outer.end():] + copy


def hold(netlist, nets=HELD_NETS):
    """Netlist whose juniper_rx ties each held net to a source at {hold_<net>}: ao through 1 MH, the
    others through {hold_r}, and an to ao through {hold_r} times FEEDBACK."""
    body = re.search(r"^\.subckt\s+juniper_rx\b.*?^(\.ends\b[^\n]*)", netlist, re.I | re.M | re.S)
    if not body:
        raise ValueError("subcircuit juniper_rx is not in the netlist")
    for net in nets:
        if not re.search(rf"\s{net}(\s|$)", body.group(0), re.M):
            raise ValueError(f"juniper_rx has no net {net}")
    ties = ""
    for net in nets:
        if net == "ao":
            ties += "Rhold_ao ao hold_ao_l {hold_rl}\nLhold_ao hold_ao_l hold_ao 1meg\n"
        else:
            ties += f"Rhold_{net} {net} hold_{net} {{hold_r}}\n"
        ties += f"Vhold_{net} hold_{net} vss dc {{hold_{net}}}\n"
    ties += f"Rhold_fb ao an {{hold_r*{FEEDBACK}}}\n"
    return netlist[:body.start(1)] + ties + netlist[body.start(1):]


def hold_control(nets=HELD_NETS):
    """.control lines that lock the loop, keep each held level and freeze the loop on it."""
    lines = [OP_CHECK]
    for net in nets:
        level = f"v(xrx.{net})"
        if net == "an":
            level = f"({FEEDBACK + 1} * v(xrx.an) - v(xrx.ao)) / {FEEDBACK}"
        lines += [f"let held_{net} = {level}", f"alterparam hold_{net} = $&held_{net}"]
    lines += ["alterparam hold_r = 1e8", "alterparam hold_rl = 1k", "alterparam en_level = 0", "reset",
              OP_CHECK]
    return lines


def deck(setting, name, code, current):
    subckt, parent, instance, net, path, sweep = LOOPS[name]
    if name in FLAT_NETS and setting.drawn("rx_core"):
        subckt, net, path = None, FLAT_NETS[name], "xrx.xcore"
    netlist = setting.netlist()
    if subckt:
        netlist = clone(netlist, subckt, parent, instance)
        netlist = loop.insert_probe(netlist, f"{subckt}_tian", net, name)
    else:
        netlist = loop.insert_probe(netlist, "rx_core", net, name)
    params = ".param en_level=1"
    control = ["set num_threads=1", OP_CHECK]
    if name in PARKED:
        netlist = hold(netlist)
        params += " hold_r=1e12 hold_rl=1e12 " + " ".join(f"hold_{net}=0" for net in HELD_NETS)
        # the tied operating point's first Newton step meets a singular matrix, at the Miller zero
        # node or at a trim leg of the drawn core, so it starts there and goes straight to gmin stepping
        params += "\n.nodeset v(xrx.xamp.zero)=0.5\n.option noopiter"
        control = ["set num_threads=1"] + hold_control()
    control = "\n".join(control + loop.tian_control(name, path, sweep, net=net))
    body = f"""{loop.PARAMS}
{params}
Vsup vdd 0 dc {{vdd}}
Iphoto vpd pd dc {current}
{receiver(code)}
Xen en vdd 0 pin level={{en_level}}
.control
{control}
.endc"""
    return setting.deck(f"stability: {name}, code {code}, {current * 1e6:g} uA", body, netlist)


def margin(setting, name, code, current):
    """Phase margin of one loop, or the reason it cannot be judged; a failed simulation raises."""
    folder = setting.folder / f"{name}_{code}_{current * 1e6:g}ua"
    ngspice.run(deck(setting, name, code, current), folder)
    freq, run_v, run_i = loop.read_runs(folder, name)
    try:
        return loop.phase_margin(freq, loop.return_ratio(run_v, run_i)), ""
    except ValueError as exc:
        return float("nan"), str(exc)


def main(argv=None):
    setting = Setting(argv, prog="python3 -m juniper_rx.stability")
    jobs = [("tia_pm_deg", name, code, 20e-6) for name in ("tia_main", "tia_dummy") for code in CODES]
    jobs += [("ctle_pm_deg", name, 4, 20e-6) for name in ("ctle_main", "ctle_dummy")]
    jobs += [("dcoc_pm_deg", "dcoc", 4, current) for current in DCOC_CURRENTS]
    jobs += [("parked_pm_deg", "parked", 4, current) for current in (0.0, *DCOC_CURRENTS)]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: margin(setting, *job[1:]), jobs))
    # a loop that cannot be judged prints nan, which signoff takes as no value, so its row fails
    # while the other loops are still measured
    for (figure, name, code, current), (pm, reason) in zip(jobs, results):
        print(f"# {name} code {code} at {current * 1e6:g} uA{': ' + reason if reason else ''}")
        print(f"{figure} = {pm:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
