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
}
CODES = range(8)
DCOC_CURRENTS = (20e-6, 100e-6, 120e-6)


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


def deck(setting, name, code, current):
    subckt, parent, instance, net, path, sweep = LOOPS[name]
    netlist = setting.netlist()
    if subckt:
        netlist = clone(netlist, subckt, parent, instance)
        netlist = loop.insert_probe(netlist, f"{subckt}_tian", net, name)
    else:
        netlist = loop.insert_probe(netlist, "rx_core", net, name)
    control = "\n".join(["set num_threads=1", OP_CHECK] + loop.tian_control(name, path, sweep, net=net))
    body = f"""{loop.PARAMS}
Vsup vdd 0 dc {{vdd}}
Iphoto vdd pd dc {current}
{receiver(code)}
Xen en vdd 0 pin level=1
.control
{control}
.endc"""
    return setting.deck(f"stability: {name}, code {code}, {current * 1e6:g} uA", body, netlist)


def margin(setting, name, code, current):
    folder = setting.folder / f"{name}_{code}_{current * 1e6:g}ua"
    ngspice.run(deck(setting, name, code, current), folder)
    freq, run_v, run_i = loop.read_runs(folder, name)
    return loop.phase_margin(freq, loop.return_ratio(run_v, run_i))


def main(argv=None):
    setting = Setting(argv, prog="python3 -m juniper_rx.stability")
    jobs = [("tia_pm_deg", name, code, 20e-6) for name in ("tia_main", "tia_dummy") for code in CODES]
    jobs += [("ctle_pm_deg", name, 4, 20e-6) for name in ("ctle_main", "ctle_dummy")]
    jobs += [("dcoc_pm_deg", "dcoc", 4, current) for current in DCOC_CURRENTS]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: margin(setting, *job[1:]), jobs))
    for (figure, name, code, current), pm in zip(jobs, results):
        print(f"# {name} code {code} at {current * 1e6:g} uA")
        print(f"{figure} = {pm:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
