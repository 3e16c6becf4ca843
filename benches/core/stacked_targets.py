# ---------------------------------------------------------------------------
# stacked_targets.py  targets of every extracted stacked core
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from benches.core import budget as bench
from benches.core import characterise, clock, extracted_sweep, loads
from benches.threshold import search
from benches.threshold.corners import TRIM_CORNERS
from blocks import build, cmpbank
from oriel.checks import capacitance

GENERATOR = "benches.core.stacked_targets"
ENERGY_CORNER = "ff_hot"
DELAY_CORNER = "ss_cold"
# Searched threshold window about each core's design value, wide enough for
# the corner spread of the coarse cores. The search drives the core through
# the same copy of the clock chain as the decision that it sets, because the
# drain form's threshold follows the clock's edge (c0 at tt searched at
# -147.6 mV with the ideal clock's 50 ps edge and did not decide 20 mV below
# that through the chain copy, on the extraction of 7a8e565).
HALF_WINDOW_MV = 200.0

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

WIRING_FF = 15.0        # switching wiring, every core
ENERGY_FJ = 175.0       # at ff_hot, c1 and every fine core
DELAY_NS = 1.25         # from the chain copy's input at ss_cold
MARGIN_NS = 0.2         # decision before CLK falls, six trim corners
AREA_UM2 = cmpbank.AREA_UM2     # without trim sites
CORE_BUDGET_FJ = 160.0  # the plan's core budget, against the mean of the ten
# c0 and c2 report their energy only, because their form is still open
ENERGY_REPORTED = ("c0", "c2")


class TargetError(RuntimeError):
    pass


@dataclass
class Core:
    name: str
    design_mv: float
    trim_ff: float
    area_um2: float = None
    wiring_ff: float = None
    thresholds: dict = field(default_factory=dict)  # corner: searched threshold (mV)
    budgets: dict = field(default_factory=dict)     # corner: Budget
    failures: dict = field(default_factory=dict)    # corner or "extraction": why

    def _at(self, corner, what):
        if corner not in self.budgets:
            raise TargetError(f"{self.name}: no figures at {corner}")
        return what(self.budgets[corner])

    @property
    def energy_fj(self):
        return self._at(ENERGY_CORNER, lambda found: found.energy_fj)

    @property
    def delay_ns(self):
        return self._at(DELAY_CORNER, lambda found: found.delay_ns)

    def margin(self, corners):
        """Least decision margin (ns) and its corner over the given corners."""
        missing = [corner for corner in corners if corner not in self.budgets]
        if missing:
            raise TargetError(f"{self.name}: no figures at {', '.join(missing)}")
        corner = min(corners, key=lambda c: self.budgets[c].decision_margin_ns)
        return self.budgets[corner].decision_margin_ns, corner

    def departure(self, corners):
        """Largest distance (mV) of a searched threshold from the design value, and its corner."""
        missing = [corner for corner in corners if corner not in self.thresholds]
        if missing:
            raise TargetError(f"{self.name}: no threshold at {', '.join(missing)}")
        corner = max(corners, key=lambda c: abs(self.thresholds[c] - self.design_mv))
        return abs(self.thresholds[corner] - self.design_mv), corner


def misses(cores, corners):
    """Every target that a core misses, as text; a core without a figure is refused."""
    found = []
    for item in cores:
        if item.failures:
            raise TargetError(f"{item.name} was not measured: {'; '.join(item.failures.values())}")
        checks = [
            ("switching wiring", item.wiring_ff, WIRING_FF, "fF", max),
            ("area", item.area_um2, AREA_UM2, "um2", max),
            ("delay at ss_cold", item.delay_ns, DELAY_NS, "ns", max),
            ("decision margin", item.margin(corners)[0], MARGIN_NS, "ns", min),
        ]
        if item.name not in ENERGY_REPORTED:
            checks.append(("energy at ff_hot", item.energy_fj, ENERGY_FJ, "fJ", max))
        for label, value, limit, unit, bound in checks:
            if value is None:
                raise TargetError(f"{item.name}: no {label}")
            missed = value > limit if bound is max else value < limit
            if missed:
                word = "above" if bound is max else "below"
                found.append(f"{item.name}: {label} {value:.3f} {unit} {word} {limit:g} {unit}")
    return found


def mean_energy(cores, names):
    """Mean energy (fJ) at ff_hot of the named cores, each of which must be measured."""
    by_name = {item.name: item for item in cores}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise TargetError(f"the mean needs every core, {', '.join(missing)} is missing")
    return sum(by_name[name].energy_fj for name in names) / len(names)


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def areas():
    """Core area (um2) of every cell as the compiler draws it, without trim sites or tile frame."""
    return {cell[len("cmp_"):]: build.core_area_um2(placement) for cell, placement in build.core_cells().items()}


def measure_corner(item, netlist, corner, run_dir):
    run_dir = Path(run_dir) / item.name / corner
    try:
        loaded, cell = loads.loaded(netlist, run_dir / "loaded", item.trim_ff, extracted_sweep.EXTRACTED)
        window = (item.design_mv - HALF_WINDOW_MV - 0.5, item.design_mv + HALF_WINDOW_MV - 0.5)
        found = search.search([search.Core(item.name, loaded, window, cell)], run_dir / "search", corner,
                              clock_copy=clock.copy)
        threshold = found.results[item.name].threshold_mv
        budget = extracted_sweep.decision(netlist, threshold, run_dir, corner, item.trim_ff, item.name,
                                          cmpbank.LATCH)
    except (search.SearchError, bench.BudgetError, characterise.CharacteriseError, loads.LoadError,
            extracted_sweep.SweepError) as error:
        return corner, None, None, str(error)
    return corner, threshold, budget, None


def measure(netlist_dir, run_dir, names, trims, corners=TRIM_CORNERS, jobs=3):
    design = {name: value for name, _, value in cmpbank.THRESHOLDS}
    unknown = [name for name in names if name not in design]
    if unknown:
        raise TargetError(f"no comparator {unknown[0]} in the threshold table")
    paths = {name: Path(netlist_dir) / f"cmp_{name}.spice" for name in names}
    for name, path in paths.items():
        if not path.is_file():
            raise TargetError(f"netlist {path} is missing")
        if name not in trims:
            raise TargetError(f"{name}: no trim stand-in")
    drawn = areas()
    cores = {}
    for name, path in paths.items():
        item = Core(name, design[name], trims[name], drawn[name])
        try:
            item.wiring_ff = extracted_sweep.switching_wiring(path)
        except capacitance.CapacitanceError as error:
            raise TargetError(f"{path}: {error}") from None
        cores[name] = item

    tasks = [(name, corner) for name in names for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: (task[0], measure_corner(cores[task[0]], paths[task[0]], task[1],
                                                                      run_dir)), tasks))
    for name, (corner, threshold, budget, failure) in results:
        if failure:
            cores[name].failures[corner] = failure
            continue
        cores[name].thresholds[corner] = threshold
        cores[name].budgets[corner] = budget
    return [cores[name] for name in names]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def table(cores, corners):
    rows = [f"{'core':<5} {'design mV':>9} {'trim fF':>7} {'area um2':>8} {'wiring fF':>9} {'energy fJ':>9} "
            f"{'delay ns':>8} {'margin ns':>9} {'at':<8} {'departure mV':>12} {'at':<8}"]
    for item in cores:
        if item.failures:
            rows.append(f"{item.name:<5} failed: {'; '.join(f'{c}: {w}' for c, w in item.failures.items())}")
            continue
        margin, margin_at = item.margin(corners)
        departure, departure_at = item.departure(corners)
        rows.append(f"{item.name:<5} {item.design_mv:9.3f} {item.trim_ff:7.2f} {item.area_um2:8.1f} "
                    f"{item.wiring_ff:9.2f} {item.energy_fj:9.1f} {item.delay_ns:8.3f} {margin:9.3f} "
                    f"{margin_at:<8} {departure:12.2f} {departure_at:<8}")
    return rows


def threshold_table(cores, corners):
    rows = [f"{'core':<5} " + " ".join(f"{corner:>9}" for corner in corners)]
    for item in cores:
        rows.append(f"{item.name:<5} " + " ".join(f"{item.thresholds.get(c, float('nan')):9.2f}" for c in corners))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Energy, delay, decision margin, wiring and "
                                                                 "area of every extracted stacked core.")
    parser.add_argument("netlists", type=Path, help="folder of extracted cmp_<name>.spice netlists")
    parser.add_argument("--cores", nargs="+", help="core names, every core of the table by default")
    parser.add_argument("--corners", default=",".join(TRIM_CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run", type=Path, default=Path("build/core/stacked_targets"))
    args = parser.parse_args(argv)
    names = args.cores or [name for name, _, _ in cmpbank.THRESHOLDS]
    corners = args.corners.split(",")
    try:
        for corner in (ENERGY_CORNER, DELAY_CORNER):
            if corner not in corners:
                raise TargetError(f"the targets need {corner} among the corners")
        unknown = [corner for corner in corners if corner not in search.CORNERS]
        if unknown:
            raise TargetError(f"unknown corner {unknown[0]}")
        trims = {name: loads.trim_ff(name) for name in names}
        cores = measure(args.netlists, args.run, names, trims, corners, args.jobs)
        print("\n".join(table(cores, corners)))
        print()
        print("\n".join(threshold_table(cores, corners)))
        found = misses(cores, corners)
    except (TargetError, loads.LoadError) as error:
        print(f"targets not measured: {error}", file=sys.stderr)
        return 1
    if set(names) == {name for name, _, _ in cmpbank.THRESHOLDS}:
        print(f"mean energy of the ten cores at {ENERGY_CORNER}: {mean_energy(cores, names):.1f} fJ "
              f"against the plan's {CORE_BUDGET_FJ:g} fJ core budget")
    print(f"{len(found)} targets missed" + "".join(f"\n  {line}" for line in found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
