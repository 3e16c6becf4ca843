# ---------------------------------------------------------------------------
# corners.py  threshold of the schematic cores over corners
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

GENERATOR = "benches.threshold.corners"
TRIM_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "fs", "sf"]


def spread(values):
    """Largest minus smallest threshold (mV)."""
    if not values:
        raise ValueError("no threshold to take a spread of")
    return max(values) - min(values)


def table_cores(directory, names, given=None):
    """Cores of the threshold table, schematic ones written to directory or given netlists."""
    pair_w, pair_l = cmpbank.STACKED_SIZES["input"]
    design = {name: value for name, _, value in cmpbank.THRESHOLDS}
    found = []
    for name in names:
        if name not in design:
            raise ValueError(f"no comparator {name} in the threshold table")
        if given:
            netlist = Path(given) / f"cmp_{name}.spice"
            if not netlist.is_file():
                raise ValueError(f"netlist {netlist} is missing")
        else:
            sized = threshold.size_unbalance(design[name], pair_w, pair_l)
            unbalance = core.Unbalance(*sized) if sized else None
            netlist = netlists.write(directory, f"cmp_{name}", netlists.stacked_schematic(f"cmp_{name}", unbalance))
        # wide enough for the corner spread of the embedded threshold
        window = (design[name] - 200.5, design[name] + 199.5)
        found.append(search.Core(name, netlist, window))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("names", nargs="+", help="comparators of the threshold table, e.g. c0 f4")
    parser.add_argument("--corners", nargs="+", default=TRIM_CORNERS, choices=sorted(search.CORNERS))
    parser.add_argument("--netlists", type=Path, help="folder of cmp_NAME.spice to search, such as "
                                                       "build/extracted, in place of the schematic cores")
    parser.add_argument("--run", type=Path, default=Path("build/threshold/corners"))
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs side by side, one thread each")
    args = parser.parse_args(argv)

    try:
        found = table_cores(args.run / "netlist", args.names, args.netlists)

        def one(corner):
            return corner, search.search(found, args.run / corner, corner)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = dict(pool.map(one, args.corners))
    except (search.SearchError, ValueError) as error:
        print(f"corner search failed: {error}", file=sys.stderr)
        return 1

    print(f"{'core':<6}" + "".join(f"{corner:>10}" for corner in args.corners) + f"{'spread':>10}")
    for item in found:
        values = [runs[corner].results[item.label].threshold_mv for corner in args.corners]
        print(f"{item.label:<6}" + "".join(f"{value:10.2f}" for value in values) + f"{spread(values):10.2f}")
    cpu = sum(run.cpu_s for run in runs.values())
    print(f"{len(found) * len(runs)} searches in {len(runs)} ngspice runs, cpu {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
