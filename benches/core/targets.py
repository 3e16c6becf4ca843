# ---------------------------------------------------------------------------
# targets.py  energy and delay targets of every core with allowances
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from benches.core import budget as bench
from benches.core import loads
from benches.threshold import search
from blocks import cmpbank

CORNERS = (bench.ENERGY_CORNER,) + bench.DELAY_CORNERS
HALF_WINDOW_MV = 150.0


class TargetError(RuntimeError):
    pass


@dataclass
class Core:
    name: str
    design_mv: float
    thresholds: dict = field(default_factory=dict)  # corner: searched threshold (mV)
    budgets: dict = field(default_factory=dict)     # corner: Budget
    failure: str = ""

    @property
    def energy_fj(self):
        found = self.budgets.get(bench.ENERGY_CORNER)
        return found.energy_fj if found else None

    @property
    def delay_ns(self):
        found = [self.budgets[corner].delay_ns for corner in bench.DELAY_CORNERS if corner in self.budgets]
        return max(found) if len(found) == len(bench.DELAY_CORNERS) else None

    @property
    def margin_ns(self):
        found = [self.budgets[corner].decision_margin_ns for corner in bench.DELAY_CORNERS if corner in self.budgets]
        return min(found) if len(found) == len(bench.DELAY_CORNERS) else None


def trim_loads(stand_in_ff=None):
    """Trim load of each core from the allowance table; a core with none takes stand_in_ff if given."""
    def trim(name):
        try:
            return loads.trim_ff(name)
        except loads.LoadError:
            if stand_in_ff is None:
                raise
            return stand_in_ff
    return trim


def misses(found, energy_fj=bench.ENERGY_TARGET_FJ, delay_ns=bench.DELAY_TARGET_NS):
    """Names of the targets a core misses; a core that was not measured misses every one."""
    if found.failure or found.energy_fj is None or found.delay_ns is None:
        return ["energy", "delay", "decision"]
    missed = []
    if found.energy_fj > energy_fj:
        missed.append("energy")
    if found.delay_ns > delay_ns:
        missed.append("delay")
    if found.margin_ns < 0:
        missed.append("decision")
    return missed


def measure_corner(cores, netlists, corner, run_dir, trim):
    """Search every core's threshold at one corner, then run its budget about that threshold."""
    searched = []
    for found in cores:
        path, cell = loads.loaded(netlists[found.name], run_dir / corner / "loaded", trim(found.name))
        low, high = found.design_mv - HALF_WINDOW_MV - 0.5, found.design_mv + HALF_WINDOW_MV - 0.5
        searched.append(search.Core(found.name, path, (low, high), cell))
    run = search.search(searched, run_dir / corner / "search", corner)
    figures = {}
    for found in cores:
        threshold = run.results[found.name].threshold_mv
        figures[found.name] = (threshold, bench.budget(netlists[found.name], threshold,
                                                       run_dir / corner / found.name, corner, trim(found.name)))
    return corner, figures


def measure(netlist_dir, run_dir, names=None, jobs=3, trim=loads.trim_ff):
    design = {name: value for name, _, value in cmpbank.THRESHOLDS}
    names = list(design) if names is None else list(names)
    unknown = [name for name in names if name not in design]
    if unknown:
        raise TargetError(f"no comparator {unknown[0]} in the threshold table")
    netlists = {}
    for name in names:
        path = Path(netlist_dir) / f"cmp_{name}.spice"
        if not path.is_file():
            raise TargetError(f"netlist {path} is missing")
        netlists[name] = path
    cores = [Core(name, design[name]) for name in names]
    run_dir = Path(run_dir)

    def one(corner):
        try:
            return measure_corner(cores, netlists, corner, run_dir, trim)
        except (search.SearchError, bench.BudgetError, loads.LoadError) as error:
            return corner, str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner, figures in pool.map(one, CORNERS):
            if isinstance(figures, str):
                for found in cores:
                    found.failure = found.failure or f"{corner}: {figures}"
                continue
            for found in cores:
                found.thresholds[corner], found.budgets[corner] = figures[found.name]
    return cores


def table(cores):
    rows = [f"{'core':<5} {'design mV':>9} " + " ".join(f"{corner + ' mV':>11}" for corner in CORNERS)
            + f" {'energy fJ':>9} " + " ".join(f"{corner + ' ns':>11}" for corner in bench.DELAY_CORNERS)
            + f" {'margin ns':>9}  misses"]
    for found in cores:
        if found.failure:
            rows.append(f"{found.name:<5} failed: {found.failure}")
            continue
        thresholds = " ".join(f"{found.thresholds[corner]:11.2f}" for corner in CORNERS)
        delays = " ".join(f"{found.budgets[corner].delay_ns:11.3f}" for corner in bench.DELAY_CORNERS)
        rows.append(f"{found.name:<5} {found.design_mv:9.3f} {thresholds} {found.energy_fj:9.1f} {delays} "
                    f"{found.margin_ns:9.3f}  {', '.join(misses(found)) or 'none'}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.targets",
                                     description="Energy and delay of every core with its load allowances.")
    parser.add_argument("netlists", type=Path, help="folder of cmp_<name>.spice schematic netlists")
    parser.add_argument("--cores", nargs="+", help="core names, every core of the table by default")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--stand-in", type=float, metavar="FF",
                        help="trim load of a core that has none in the table, named in the output")
    parser.add_argument("--run", type=Path, default=Path("build/core/targets"))
    args = parser.parse_args(argv)
    try:
        cores = measure(args.netlists, args.run, args.cores, args.jobs, trim_loads(args.stand_in))
    except TargetError as error:
        print(f"targets not measured: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(cores)))
    for found in cores:
        if loads.TRIM_FF.get(found.name) is None:
            print(f"{found.name}: no trim load in the table, run with the stand-in of {args.stand_in} fF")
    missed = [found.name for found in cores if misses(found)]
    print(f"{len(cores) - len(missed)} of {len(cores)} cores meet every target")
    return 1 if any(found.failure for found in cores) else 0


if __name__ == "__main__":
    sys.exit(main())
