# ---------------------------------------------------------------------------
# noise_probe.py  operating points and reset noise of cmp_c1
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import math

import probe_core
import rawfile
from probe_core import NETLIST, RUNS, devices

VDD = 1.8
BOLTZMANN = 1.380649e-23
HOT_K = 398.15
REVIEW_NODE_F = 15e-15

ROLES = [
    # role               instances
    ("input pair",       ["xmip", "xmin"]),
    ("input dummy",      ["xmdi"]),
    ("tail",             ["xmt"]),
    ("Mu dummies",       ["xmudp", "xmudn"]),
    ("latch NMOS",       ["xmln1", "xmln2"]),
    ("latch PMOS",       ["xmlp1", "xmlp2"]),
    ("reset x",          ["xmrx1", "xmrx2"]),
    ("reset r",          ["xmrl1", "xmrl2"]),
]


def region(values):
    # The model reports PMOS voltages with the sign of an NMOS (vgs is Vsg).
    vgs, vds, vth, vdsat = (values[key] for key in ("vgs", "vds", "vth", "vdsat"))
    vth = abs(vth)
    if abs(vds) < 1e-3:
        return "Vds=0"
    if vgs < vth - 0.05:
        return "off" if vgs < vth - 0.2 else "weak"
    return "sat" if abs(vds) >= vdsat else "triode"


def first(signals, level, rising, time, after):
    found = [rawfile.crossing(time, signal, level, rising, after) for signal in signals]
    found = [instant for instant in found if instant is not None]
    if not found:
        raise SystemExit(f"no crossing of {level} V after {after * 1e12:.1f} ps")
    return min(found)


def snapshot(data, prefix, name, model, instant):
    time = data["time"]
    values = {}
    for key in ("gm", "gds", "gmbs"):
        values[key] = rawfile.at(time, data[f"{prefix}{name}.m{model}[{key}]"], instant)
    values["id"] = rawfile.at(time, data[f"i({prefix}{name}.m{model}[id])"], instant)
    for key in ("vgs", "vds", "vbs", "vth", "vdsat"):
        values[key] = rawfile.at(time, data[f"v({prefix}{name}.m{model}[{key}])"], instant)
    return values


def main():
    probe_core.main()
    probe_core.ngspice("noise_op.sp")
    data = rawfile.read(RUNS / "noise_op.raw")
    time = data["time"]
    node = {name: data[f"v(xcore.{name})"] for name in ("clki", "xp", "xn", "rn", "rp")}

    # instants
    start = first([node["clki"]], 0.9 * VDD, True, time, 0.0)
    latch = first([node["xp"], node["xn"]], VDD / 2, False, time, start)
    regen = first([node["rn"], node["rp"]], VDD / 2, False, time, start)
    instants = [("start", start), ("x at VDD/2", latch), ("r at VDD/2", regen)]
    print("instants: " + ", ".join(f"{label} {t * 1e12:.1f} ps" for label, t in instants))
    print(f"clki 50% at {first([node['clki']], VDD / 2, True, time, 0.0) * 1e12:.1f} ps")

    kinds = {name: ("n" if "nfet" in model else "p", model) for name, _, model in
             devices((NETLIST / "cmp_c1.spice").read_text())}
    prefix = "@m.xcore."

    # per device at the start of integration
    print()
    print(f"{'device':8} {'gm uS':>9} {'gds uS':>9} {'id uA':>9} {'vgs':>6} {'vds':>6} {'vth':>6} {'region':>7}")
    for name, (kind, model) in kinds.items():
        values = snapshot(data, prefix, name, model, start)
        print(f"{name:8} {values['gm'] * 1e6:9.3f} {values['gds'] * 1e6:9.3f} {values['id'] * 1e6:9.3f} "
              f"{values['vgs']:6.3f} {values['vds']:6.3f} {values['vth']:6.3f} {region(values):>7}")

    # by role at the three instants
    print()
    header = "".join(f" {label + ' gm':>18} {'gds':>8}" for label, _ in instants)
    print(f"{'role':14}{header}   (uS per device, regions at start)")
    for role, names in ROLES:
        row = f"{role:14}"
        regions = []
        for _, instant in instants:
            samples = [snapshot(data, prefix, name, kinds[name][1], instant) for name in names]
            gm = max(s["gm"] for s in samples)
            gds = max(s["gds"] for s in samples)
            row += f" {gm * 1e6:18.3f} {gds * 1e6:8.2f}"
            if instant == start:
                regions = [region(s) for s, name in zip(samples, names)]
        print(row + "   " + "/".join(regions))

    # node capacitance with the core frozen at the start of integration
    text = probe_core.ngspice("noise_cap.sp")
    rows = probe_core.results(text, "noise_cap.sp", 4)
    capacitance = {(float(r["temp_c"]), r["node"]): float(r["c_ff"]) * 1e-15 for r in rows}
    print()
    for (temperature, name), value in sorted(capacitance.items()):
        print(f"C({name}) at {temperature:.0f} C: {value * 1e15:.2f} fF")

    # reset noise on the nodes
    kt = BOLTZMANN * HOT_K
    cxp, cxn = capacitance[(125.0, "xp")], capacitance[(125.0, "xn")]
    schematic = math.sqrt(kt / cxp + kt / cxn)
    review = math.sqrt(2 * kt / REVIEW_NODE_F)
    print(f"kT/C at 125 C, differential on the nodes: {schematic * 1e3:.2f} mV rms on the schematic nodes, "
          f"{review * 1e3:.3f} mV rms on two 15 fF nodes")

    # input referral of a charge on xp
    text = probe_core.ngspice("noise_kick.sp")
    rows = probe_core.results(text, "noise_kick.sp", 10)
    threshold = {(int(float(r["loaded"])), round(float(r["delay_s"]) * 1e12, 1), float(r["charge_ac"])):
                 float(r["threshold_mv"]) for r in rows}
    print()
    per_charge = {}
    for (loaded, delay, charge), value in sorted(threshold.items()):
        print(f"load {'15 fF' if loaded else 'none '} pulse at {delay:7.1f} ps, {charge:+5.0f} aC: {value:8.4f} mV")
    for loaded, delay in sorted({(key[0], key[1]) for key in threshold}):
        shift = (threshold[(loaded, delay, 20.0)] - threshold[(loaded, delay, -20.0)]) / 40
        per_charge[(loaded, delay)] = shift
        print(f"load {'15 fF' if loaded else 'none '} pulse at {delay:7.1f} ps: {shift * 1e3:.2f} uV per aC")

    bare = per_charge[(0, 1151.0)] * 1e-3 / 1e-18
    heavy = per_charge[(1, 1151.0)] * 1e-3 / 1e-18
    input_schematic = bare * math.sqrt(kt * cxp + kt * cxn)
    input_review = heavy * math.sqrt(2 * kt * REVIEW_NODE_F)
    print(f"input-referred reset noise at 125 C: {input_schematic * 1e3:.3f} mV rms on the schematic nodes, "
          f"{input_review * 1e3:.3f} mV rms on 15 fF nodes "
          f"(node-to-input ratio {bare * cxp:.3f} and {heavy * REVIEW_NODE_F:.3f})")


if __name__ == "__main__":
    sys.exit(main())
