# ---------------------------------------------------------------------------
# trim_range.py  trim step, switch load and range at the energy limit
# ---------------------------------------------------------------------------

import math
import re
import sys

import probe_core
from probe_core import RUNS

FREQUENCY = 100e6
WEIGHTS = [0.5, 1, 2, 4, 8, 16, 32]
ENERGY_LIGHT_FJ = 115.0
ENERGY_PER_FF = 3.9
LIMITS_FJ = {"limit": 200.0, "plan budget": 170.0}


def capacitances():
    """Capacitance (fF) seen at each probe leg from its source current."""
    found = {}
    for line in open(RUNS / "trim_switch.txt"):
        match = re.match(r"v((?:bare|drawn)_\w+)#branch = ([-\d.eE+]+),([-\d.eE+]+)", line)
        if match:
            found[match.group(1)] = -float(match.group(3)) / (2 * math.pi * FREQUENCY) * 1e15
    if len(found) != 48:
        raise SystemExit(f"trim_switch.txt: {len(found)} legs, expected 48")
    return found


def plan_array(unit, switch):
    """Switches scaled with weight (the half-unit bit keeps a minimum switch)."""
    load = step = 0.0
    for weight in WEIGHTS:
        on = weight * unit
        series = max(weight, 1) * switch
        off = on * series / (on + series)
        load += on + off
        step += on - off
    return load, step


def minimum_switch_array(lsb_step, switch):
    """Minimum switch on every bit, units sized for binary on-minus-off steps."""
    load = step = 0.0
    units = []
    for weight in WEIGHTS:
        target = weight * lsb_step
        on = (target + math.sqrt(target * target + 4 * target * switch)) / 2
        off = on * switch / (on + switch)
        load += on + off
        step += on - off
        units.append(on)
    return load, step, units


def largest(array, budget):
    low, high = 1e-6, 100.0
    for _ in range(200):
        middle = (low + high) / 2
        if array(middle)[0] > budget:
            high = middle
        else:
            low = middle
    return low


def main():
    probe_core.main()
    probe_core.ngspice("trim_switch.sp")
    found = capacitances()

    # switch table
    print(f"{'switch':6} {'W um':>5} {'Cu fF':>6} {'on fF':>7} {'off fF':>7} {'step fF':>8} {'on/off':>7} {'Csw fF':>7}  (node at 1.8 V / 0.9 V)")
    series = {}
    for style in ("bare", "drawn"):
        for width_tag, width in (("w042", 0.42), ("w168", 1.68)):
            for unit_tag, unit in (("c010", 0.1), ("c050", 0.5), ("c100", 1.0)):
                rows = []
                for bias in ("18", "09"):
                    on = found[f"{style}_{bias}_{width_tag}_{unit_tag}_on"]
                    off = found[f"{style}_{bias}_{width_tag}_{unit_tag}_off"]
                    rows.append((on, off))
                (on, off), (on_half, off_half) = rows
                switch = off * unit / (unit - off)
                series.setdefault((style, width), []).append(switch)
                print(f"{style:6} {width:5.2f} {unit:6.2f} {on:7.4f} {off:7.4f} {on - off:8.4f} {on / off:7.2f} "
                      f"{switch:7.3f}  {on_half - off_half:.4f} at 0.9 V")
    switch_drawn = sum(series[("drawn", 0.42)]) / 3
    switch_bare = sum(series[("bare", 0.42)]) / 3
    print(f"series switch capacitance, 0.42 um: {switch_drawn:.3f} fF drawn, {switch_bare:.3f} fF bare")

    # sensitivity
    text = probe_core.ngspice("trim_sensitivity.sp")
    rows = probe_core.results(text, "trim_sensitivity.sp", 10)
    threshold = {(float(r["base_ff"]), float(r["delta_ff"])): float(r["threshold_mv"]) for r in rows}
    print()
    for (base, delta), value in sorted(threshold.items()):
        print(f"base {base:5.1f} fF a node, imbalance {delta:+5.1f} fF: threshold {value:8.3f} mV")
    slope = {base: (threshold[(base, 2.0)] - threshold[(base, -2.0)]) / 4 for base in (7.0, 10.9)}
    for base, value in slope.items():
        print(f"sensitivity at {base} fF a node: {value:.2f} mV per fF of imbalance")

    # range within the energy figures
    print()
    for label, limit in LIMITS_FJ.items():
        budget = (limit - ENERGY_LIGHT_FJ) / ENERGY_PER_FF
        base = 7.0 if limit < 190 else 10.9
        for switch_label, switch in (("drawn", switch_drawn), ("bare", switch_bare)):
            unit = largest(lambda u: plan_array(u, switch), budget)
            load, step = plan_array(unit, switch)
            lsb = largest(lambda s: minimum_switch_array(s, switch), budget)
            load_min, step_min, units = minimum_switch_array(lsb, switch)
            print(f"{label} {limit:.0f} fJ: {budget:.1f} fF on both nodes, switch {switch_label} {switch:.3f} fF")
            print(f"  scaled switches: unit {unit:.3f} fF, range +/-{step:.2f} fF = +/-{step * slope[base]:.0f} mV at tt")
            print(f"  minimum switches: LSB step {lsb:.3f} fF, range +/-{step_min:.2f} fF = "
                  f"+/-{step_min * slope[base]:.0f} mV at tt (linear), units "
                  + " ".join(f"{u:.2f}" for u in units))

    # off units under a full swing, cycle by cycle
    text = probe_core.ngspice("trim_plate.sp")
    rows = probe_core.results(text, "trim_plate.sp", 22)
    print()
    for row in rows:
        print(f"{row['unit']} unit off, evaluation {int(row['cycle']) + 1:2d}: {float(row['c_ff']):.3f} fF, "
              f"plate down to {float(row['plate_low']):.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
