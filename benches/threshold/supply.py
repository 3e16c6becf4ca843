# ---------------------------------------------------------------------------
# supply.py  threshold shift with supply, review probe
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.threshold import cores as netlists
from benches.threshold import search
from blocks import cmpbank
from oriel.compiler import core
from oriel.sizing import threshold

SUPPLIES = (1.80, 1.782, 1.71)
RESOLUTION_MV = 0.05

PAIR_W, PAIR_L, PAIR_FINGERS = cmpbank.SIZES["input"]
DESIGN = {name: value for name, _, value in cmpbank.THRESHOLDS}
C2_MU = threshold.size_unbalance(DESIGN["c2"], PAIR_W * PAIR_FINGERS, PAIR_L)
F6_MU = threshold.size_unbalance(DESIGN["f6"], PAIR_W * PAIR_FINGERS, PAIR_L)

# ---------------------------------------------------------------------------
# Probe cores: label, Mu (side, Wu, Lu, dummy Lu) or None, Mu fingers,
# gate on common mode, window (mV)
# ---------------------------------------------------------------------------

PROBES = [
    ("c2",          C2_MU,                 1, False, (100.0, 500.0)),
    ("f6",          F6_MU,                 1, False, (0.0, 250.0)),
    ("c1",          None,                  1, False, (-60.5, 59.5)),
    ("c2_cm_gate",  C2_MU,                 1, True,  (-40.0, 100.0)),
    ("c2_cm_wide",  ("n", 4000, 300, 300), 2, True,  (100.0, 500.0)),
]


def probe_cores(directory):
    cores = []
    for label, mu, fingers, common_mode, window in PROBES:
        name = f"probe_{label}"
        text = netlists.schematic(name, core.Unbalance(*mu) if mu else None)
        if common_mode:
            text = netlists.mu_gate_on_common_mode(text, fingers)
        cores.append(search.Core(label, netlists.write(directory, name, text), window))
    return cores


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.threshold.supply")
    parser.add_argument("--run", type=Path, default=Path("build/threshold/supply"))
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)

    cores = probe_cores(args.run / "netlist")
    groups = [cores[:3], cores[3:]]
    tasks = [(vdd, index) for vdd in SUPPLIES for index in range(len(groups))]

    def one(task):
        vdd, index = task
        return vdd, search.search(groups[index], args.run / f"vdd{vdd:.3f}_{index}", "tt", vdd=vdd,
                                  resolution_mv=RESOLUTION_MV)

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = list(pool.map(one, tasks))
    except search.SearchError as error:
        print(f"supply probe failed: {error}", file=sys.stderr)
        return 1

    found = {}
    for vdd, run in runs:
        for label, result in run.results.items():
            found[(label, vdd)] = result.threshold_mv

    nominal = SUPPLIES[0]
    print(f"c2 Mu {C2_MU[1]}/{C2_MU[2]} nm, f6 Mu {F6_MU[1]}/{F6_MU[2]} nm")
    print(f"{'core':<12}" + "".join(f"{f'{vdd:.3f} V':>11}" for vdd in SUPPLIES)
          + "".join(f"{f'dV/dVDD {vdd:.3f}':>17}" for vdd in SUPPLIES[1:]))
    for core_ in cores:
        values = [found[(core_.label, vdd)] for vdd in SUPPLIES]
        slopes = [(found[(core_.label, vdd)] - values[0]) / ((vdd - nominal) * 1000) for vdd in SUPPLIES[1:]]
        print(f"{core_.label:<12}" + "".join(f"{value:11.2f}" for value in values)
              + "".join(f"{slope:17.3f}" for slope in slopes))
    cpu = sum(run.cpu_s for _, run in runs)
    searches = sum(len(run.results) for _, run in runs)
    print(f"{searches} searches, {len(runs)} ngspice runs, cpu {cpu:.1f} s, "
          f"resolution {RESOLUTION_MV} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
