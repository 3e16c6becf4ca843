# ---------------------------------------------------------------------------
# targets.py  energy and delay targets of every core with allowances
# ---------------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from benches.core import budget as bench
from benches.core import characterise, loads
from benches.threshold import cores as kinds
from benches.threshold import search
from blocks import cmpbank
from oriel.checks import capacitance

CORNERS = (bench.ENERGY_CORNER,) + bench.DELAY_CORNERS
HALF_WINDOW_MV = 150.0

# ---------------------------------------------------------------------------
# Extracted cores
# ---------------------------------------------------------------------------
# An extracted netlist carries its own wiring, so it takes the trim load alone:
# a wiring table of zeros adds no capacitor but still holds the nets of the
# integration and regeneration stages, which every core kind has, to be
# present under their schematic names. The drain form has no tail node.

EXTRACTED_WIRING = {net: 0.0 for net in ("xp", "xn", "rn", "rp")}
PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN")   # the benches' instance order
# Corners at which every extracted core must decide 20 mV either side of its
# own threshold before CLK falls; they hold the targets' corners.
DECISION_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "fs")
# Extracted against schematic with allowances: the most either figure may
# depart from the other, as a fraction of the schematic figure.
AGREEMENT = 0.05
# Compared figures: (label, corner, unit, figure of a bench.Budget)
COMPARED = (
    ("energy", bench.ENERGY_CORNER, "fJ", lambda found: found.energy_fj),
    ("delay", "ss_cold", "ns", lambda found: found.delay_ns),
    ("delay", "ss_hot", "ns", lambda found: found.delay_ns),
)
FIGURES = "figures.json"


class TargetError(RuntimeError):
    pass


@dataclass
class Core:
    name: str
    design_mv: float
    thresholds: dict = field(default_factory=dict)  # corner: searched threshold (mV)
    budgets: dict = field(default_factory=dict)     # corner: Budget
    failure: str = ""
    failures: dict = field(default_factory=dict)    # corner: why the core has no figures there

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
    """Search every core's threshold at one corner, then run its budget about that threshold.

    Each core takes the wiring allowances of its own kind.
    """
    searched = []
    for found in cores:
        wiring = kinds.wiring(netlists[found.name])
        path, cell = loads.loaded(netlists[found.name], run_dir / corner / "loaded", trim(found.name), wiring)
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
        except (search.SearchError, bench.BudgetError, loads.LoadError, kinds.KindError) as error:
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


# ---------------------------------------------------------------------------
# Extracted netlists
# ---------------------------------------------------------------------------

def check_corners(corners):
    """Refuse a corner that the benches' corner table does not define."""
    unknown = [corner for corner in corners if corner not in search.CORNERS]
    if unknown:
        raise TargetError(f"corner {unknown[0]} is not in the corner table of benches.threshold.search "
                          f"(known: {', '.join(search.CORNERS)})")


def check_extracted(path):
    """Refuse an extracted netlist with no wiring capacitor or with ports out of the benches' order."""
    try:
        extraction = capacitance.read(path)
    except capacitance.CapacitanceError as error:
        raise TargetError(str(error)) from None
    if extraction.capacitors == 0 or not extraction.wiring_ff > 0:
        raise TargetError(f"{path} holds no wiring capacitor, so it is not an extraction "
                          f"(a schematic netlist passed by mistake?)")
    ports = tuple(port.upper() for port in extraction.ports)
    if ports != PORTS:
        raise TargetError(f"{path}: ports {' '.join(extraction.ports)}, the benches need {' '.join(PORTS)}")
    return extraction


def core_netlists(netlist_dir, names=None, extracted=False):
    """Netlist of every named core (every core of the table by default), all missing ones named at once."""
    design = {name: value for name, _, value in cmpbank.THRESHOLDS}
    names = list(design) if names is None else list(names)
    unknown = [name for name in names if name not in design]
    if unknown:
        raise TargetError(f"no comparator {unknown[0]} in the threshold table")
    netlists = {name: Path(netlist_dir) / f"cmp_{name}.spice" for name in names}
    missing = [name for name, path in netlists.items() if not path.is_file()]
    if missing:
        raise TargetError(f"{netlist_dir} lacks cores {', '.join(missing)}: "
                          f"{', '.join(str(netlists[name]) for name in missing)} missing")
    if extracted:
        for path in netlists.values():
            check_extracted(path)
    return netlists, {name: design[name] for name in names}


def decision_budget(netlist, threshold_mv, run_dir, corner, trim_ff, label, cycles=characterise.CYCLES,
                    wiring=None, ngspice="ngspice"):
    """Energy, delay and decision margin of one core with no node groups.

    The bench of benches.core.budget without its ammeters, which need the
    schematic's device names: an extracted netlist numbers its devices.
    """
    wiring = EXTRACTED_WIRING if wiring is None else wiring
    run_dir = Path(run_dir)
    path, cell = loads.loaded(netlist, run_dir, trim_ff, wiring, suffix="_budget")
    core = characterise.Core(label, path, threshold_mv, cell=cell)
    vdd = search.CORNERS[corner][1]
    extra = bench.extra_measures([core], [[]], vdd, cycles)
    run = characterise.characterise([core], run_dir, corner, cycles, extra=extra, ngspice=ngspice)
    _, crossings = bench.parse(run.log.read_text(errors="replace"), [core], [[]], cycles, vdd, run.log)[0]
    return timing(run.results[label], corner, crossings)


def timing(result, corner, crossings):
    """Budget of energy, slowest cycle's stages and least decision margin, from characterise's result."""
    found = bench.Budget(result.label, corner, result.energy_fj)
    delays, margins = {}, []
    for cycle in sorted(crossings):
        clock, output, clki, xp, xn, decision, clock_fall = crossings[cycle]
        delays[cycle] = (output - clock, bench.stage_times(clock, clki, xp, xn, decision, output))
        margins.append(clock_fall - decision)
    if not delays:
        raise bench.BudgetError(f"{result.label}: no cycle with a decision")
    worst = max(delays, key=lambda cycle: delays[cycle][0])
    found.delay_ns, found.stages = delays[worst]
    found.decision_margin_ns = min(margins)
    return found


def search_thresholds(cores, paths, run_dir, corner, half_window_mv=HALF_WINDOW_MV):
    """Threshold (mV) of each core at one corner, or why it has none.

    Every core goes into one search. A core that the failure of that run
    names (one that does not flip inside its window) is left out and the rest
    are searched again; a failure that names no core has each core searched
    alone, so that one bad core costs only itself.
    """
    def entry(found):
        path, cell = paths[found.name]
        low, high = found.design_mv - half_window_mv - 0.5, found.design_mv + half_window_mv - 0.5
        return search.Core(found.name, path, (low, high), cell)

    thresholds = {}
    remaining = list(cores)
    attempt = 0
    while remaining:
        folder = run_dir / ("search" if attempt == 0 else f"search_{attempt}")
        attempt += 1
        try:
            run = search.search([entry(found) for found in remaining], folder, corner)
        except search.SearchError as error:
            named = [found for found in remaining if str(error).startswith(f"{found.name}: ")]
            if named:
                thresholds[named[0].name] = f"threshold search: {error}"
                remaining.remove(named[0])
                continue
            if len(remaining) == 1:
                thresholds[remaining[0].name] = f"threshold search: {error}"
                break
            for found in remaining:
                try:
                    alone = search.search([entry(found)], run_dir / f"search_{found.name}", corner)
                    thresholds[found.name] = alone.results[found.name].threshold_mv
                except search.SearchError as error:
                    thresholds[found.name] = f"threshold search: {error}"
            break
        thresholds.update({found.name: run.results[found.name].threshold_mv for found in remaining})
        break
    return {found.name: thresholds[found.name] for found in cores}


def measure_extracted_corner(cores, netlists, corner, run_dir, trims, cycles=characterise.CYCLES,
                             half_window_mv=HALF_WINDOW_MV):
    """(threshold, Budget) of each core at one corner, or a string that says why it has none."""
    run_dir = Path(run_dir) / corner
    paths = {found.name: loads.loaded(netlists[found.name], run_dir / "loaded", trims[found.name],
                                      EXTRACTED_WIRING) for found in cores}
    thresholds = search_thresholds(cores, paths, run_dir, corner, half_window_mv)
    figures = {}
    for found in cores:
        threshold = thresholds[found.name]
        if isinstance(threshold, str):
            figures[found.name] = threshold
            continue
        try:
            figures[found.name] = (threshold, decision_budget(netlists[found.name], threshold,
                                                              run_dir / found.name, corner, trims[found.name],
                                                              f"cmp_{found.name}", cycles))
        except (characterise.CharacteriseError, bench.BudgetError, loads.LoadError) as error:
            figures[found.name] = f"no decision measured: {error}"
    return figures


def measure_extracted(netlist_dir, run_dir, names=None, jobs=3, trim=loads.trim_ff, corners=DECISION_CORNERS,
                      cycles=characterise.CYCLES):
    """Thresholds, energy, delay and decision margin of every extracted core at every corner.

    Each core takes its trim load and no wiring allowance. A core that has no
    figures at a corner keeps the reason in failures; at a corner of the
    targets it also sets the core's failure.
    """
    check_corners(corners)
    netlists, design = core_netlists(netlist_dir, names, extracted=True)
    # every corner measures one copy, also when the folder is extracted again meanwhile
    copies = Path(run_dir) / "netlists"
    copies.mkdir(parents=True, exist_ok=True)
    for name, path in netlists.items():
        netlists[name] = copies / path.name
        netlists[name].write_bytes(path.read_bytes())
        check_extracted(netlists[name])
    trims = {}
    for name in netlists:
        try:
            trims[name] = trim(name)
        except loads.LoadError as error:
            raise TargetError(str(error)) from None
    cores = [Core(name, design[name]) for name in netlists]

    def one(corner):
        try:
            return corner, measure_extracted_corner(cores, netlists, corner, run_dir, trims, cycles)
        except loads.LoadError as error:
            return corner, {found.name: str(error) for found in cores}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner, figures in pool.map(one, corners):
            for found in cores:
                figure = figures[found.name]
                if isinstance(figure, str):
                    found.failures[corner] = figure
                    if corner in CORNERS:
                        found.failure = found.failure or f"{corner}: {figure}"
                    continue
                found.thresholds[corner], found.budgets[corner] = figure
    return cores


# ---------------------------------------------------------------------------
# Decisions at every corner
# ---------------------------------------------------------------------------

def decision_misses(found, corners=DECISION_CORNERS):
    """Corners at which a core does not decide, or decides only as CLK falls or after."""
    missed = []
    for corner in corners:
        measured = found.budgets.get(corner)
        margin = None if measured is None else measured.decision_margin_ns
        if margin is None or not margin > 0:
            missed.append(corner)
    return missed


def decision_table(cores, corners=DECISION_CORNERS):
    """Decision margin to the falling clock (ns) of every core at every corner, and its threshold (mV)."""
    rows = [f"{'core':<5} " + " ".join(f"{corner + ' ns':>10}" for corner in corners) + "   "
            + " ".join(f"{corner + ' mV':>11}" for corner in corners) + "  misses"]
    notes = []
    for found in cores:
        margins, thresholds = [], []
        for corner in corners:
            measured = found.budgets.get(corner)
            if measured is None or measured.decision_margin_ns is None:
                margins.append(f"{'none':>10}")
                notes.append(f"{found.name} at {corner}: {found.failures.get(corner, 'not measured')}")
            else:
                margins.append(f"{measured.decision_margin_ns:10.3f}")
            value = found.thresholds.get(corner)
            thresholds.append(f"{'-':>11}" if value is None else f"{value:11.2f}")
        rows.append(f"{found.name:<5} {' '.join(margins)}   {' '.join(thresholds)}  "
                    f"{', '.join(decision_misses(found, corners)) or 'none'}")
    return rows + notes


# ---------------------------------------------------------------------------
# Extracted against schematic
# ---------------------------------------------------------------------------

@dataclass
class Figure:
    """One compared figure of one core."""
    label: str
    corner: str
    unit: str
    schematic: float = None
    extracted: float = None
    limit: float = AGREEMENT

    @property
    def ratio(self):
        if self.schematic is None or self.extracted is None or not self.schematic > 0:
            return None
        return self.extracted / self.schematic

    @property
    def departure(self):
        """Fraction by which the extracted figure departs from the schematic one, either way."""
        ratio = self.ratio
        return math.inf if ratio is None or math.isnan(ratio) else abs(ratio - 1)

    @property
    def passed(self):
        # the tolerance keeps 1.05 times a figure inside 5% in binary arithmetic
        return self.departure <= self.limit + 1e-9


@dataclass
class Comparison:
    name: str
    figures: list

    @property
    def departure(self):
        return max(figure.departure for figure in self.figures)

    @property
    def passed(self):
        return all(figure.passed for figure in self.figures)

    @property
    def worst(self):
        return max(self.figures, key=lambda figure: figure.departure)


def compare(schematic, extracted, limit=AGREEMENT):
    """Comparison of each extracted core with the schematic core of its name, in the extracted order."""
    by_name = {found.name: found for found in schematic}
    rows = []
    for found in extracted:
        reference = by_name.get(found.name)
        figures = []
        for label, corner, unit, figure_of in COMPARED:
            def value(core):
                if core is None or corner not in core.budgets:
                    return None
                return figure_of(core.budgets[corner])
            figures.append(Figure(label, corner, unit, value(reference), value(found), limit))
        rows.append(Comparison(found.name, figures))
    return rows


def worst(comparisons):
    """Comparison that departs furthest from its schematic figures, the first one on a tie; None for none."""
    if not comparisons:
        return None
    return max(comparisons, key=lambda comparison: comparison.departure)


def comparison_table(comparisons):
    heads = [f"{label} at {corner} ({unit})" for label, corner, unit, _ in COMPARED]
    rows = [f"{'core':<5} " + "  ".join(f"{head:^33}" for head in heads),
            f"{'':<5} " + "  ".join(f"{'schematic':>9} {'extracted':>9} {'ratio':>6} {'':>6}" for _ in heads)]
    for comparison in comparisons:
        cells = []
        for figure in comparison.figures:
            shown = ["-" if value is None else f"{value:.1f}" if figure.unit == "fJ" else f"{value:.3f}"
                     for value in (figure.schematic, figure.extracted)]
            ratio = "-" if figure.ratio is None else f"{figure.ratio:.3f}"
            cells.append(f"{shown[0]:>9} {shown[1]:>9} {ratio:>6} {'pass' if figure.passed else 'miss':>6}")
        rows.append(f"{comparison.name:<5} " + "  ".join(cells))
    return rows


def comparison_summary(comparisons, limit=AGREEMENT):
    missed = [comparison.name for comparison in comparisons if not comparison.passed]
    lines = [f"{len(comparisons) - len(missed)} of {len(comparisons)} extracted cores within {limit:.0%} of "
             f"the schematic with allowances on every figure"]
    found = worst(comparisons)
    if found is not None:
        figure = found.worst
        how = ("has no figure" if figure.ratio is None
               else f"{figure.ratio:.3f} times the schematic ({figure.ratio - 1:+.1%})")
        lines.append(f"worst core {found.name}: {figure.label} at {figure.corner} {how}")
    return lines


# ---------------------------------------------------------------------------
# Saved figures of a schematic run
# ---------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def save(cores, netlist_dir, stand_in_ff, path):
    """Figures of a run with the digest of each netlist, for a later comparison."""
    record = {"netlists": str(Path(netlist_dir).resolve()), "stand_in_ff": stand_in_ff, "cores": {}}
    for found in cores:
        netlist = Path(netlist_dir) / f"cmp_{found.name}.spice"
        record["cores"][found.name] = {
            "design_mv": found.design_mv, "digest": digest(netlist), "failure": found.failure,
            "thresholds": found.thresholds,
            "budgets": {corner: {"energy_fj": measured.energy_fj, "delay_ns": measured.delay_ns,
                                 "decision_margin_ns": measured.decision_margin_ns}
                        for corner, measured in found.budgets.items()},
        }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def load(path, names, stand_in_ff):
    """Schematic figures saved by save, refused when stale, partial or taken with another stand-in."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError:
        raise TargetError(f"no schematic figures at {path}: run benches.core.targets on the schematic "
                          f"netlists first (its figures go to RUN/{FIGURES})") from None
    except ValueError as error:
        raise TargetError(f"{path} is not a figures file: {error}") from None
    if record.get("stand_in_ff") != stand_in_ff:
        raise TargetError(f"{path} was measured with a stand-in of {record.get('stand_in_ff')} fF, "
                          f"not {stand_in_ff} fF")
    cores = []
    for name in names:
        saved = record["cores"].get(name)
        if saved is None:
            raise TargetError(f"{path} holds no figures of {name}")
        netlist = Path(record["netlists"]) / f"cmp_{name}.spice"
        if not netlist.is_file() or digest(netlist) != saved["digest"]:
            raise TargetError(f"{path}: the figures of {name} are stale, {netlist} has changed since or is gone")
        found = Core(name, saved["design_mv"], dict(saved["thresholds"]), failure=saved["failure"])
        for corner, figures in saved["budgets"].items():
            found.budgets[corner] = bench.Budget(f"cmp_{name}", corner, figures["energy_fj"],
                                                 delay_ns=figures["delay_ns"],
                                                 decision_margin_ns=figures["decision_margin_ns"])
        cores.append(found)
    return cores


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.targets",
                                     description="Energy and delay of every core with its load allowances; "
                                                 "with --extracted, of every extracted core with its trim "
                                                 "load alone, against the schematic figures.")
    parser.add_argument("netlists", type=Path, help="folder of cmp_<name>.spice netlists")
    parser.add_argument("--cores", nargs="+", help="core names, every core of the table by default")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--stand-in", type=float, metavar="FF",
                        help="trim load of a core that has none in the table, named in the output")
    parser.add_argument("--extracted", action="store_true",
                        help="the netlists are extractions: no wiring allowance, decisions at "
                             f"{', '.join(DECISION_CORNERS)}, comparison with the schematic figures")
    parser.add_argument("--schematic", type=Path, metavar="FIGURES",
                        help=f"with --extracted, figures of a schematic run (default build/core/targets/{FIGURES})")
    parser.add_argument("--run", type=Path, help="run folder, build/core/targets or, with --extracted, "
                                                 "build/core/targets_extracted")
    args = parser.parse_args(argv)
    if args.schematic and not args.extracted:
        parser.error("--schematic goes with --extracted")
    run = args.run or Path("build/core/targets_extracted" if args.extracted else "build/core/targets")
    try:
        if args.extracted:
            netlists, _ = core_netlists(args.netlists, args.cores, extracted=True)
            reference = load(args.schematic or Path("build/core/targets") / FIGURES, list(netlists), args.stand_in)
            cores = measure_extracted(args.netlists, run, args.cores, args.jobs, trim_loads(args.stand_in))
        else:
            cores = measure(args.netlists, run, args.cores, args.jobs, trim_loads(args.stand_in))
    except TargetError as error:
        print(f"targets not measured: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(cores)))
    for found in cores:
        if loads.TRIM_FF.get(found.name) is None:
            print(f"{found.name}: no trim load in the table, run with the stand-in of {args.stand_in} fF")
    missed = [found.name for found in cores if misses(found)]
    print(f"{len(cores) - len(missed)} of {len(cores)} cores meet every target")
    if not args.extracted:
        print(f"figures saved to {save(cores, args.netlists, args.stand_in, run / FIGURES)}")
        return 1 if any(found.failure for found in cores) else 0

    print()
    print(f"Decision 20 mV either side of each core's own threshold: margin to the falling clock")
    print("\n".join(decision_table(cores)))
    late = [found.name for found in cores if decision_misses(found)]
    print(f"{len(cores) - len(late)} of {len(cores)} cores decide before CLK falls at every corner")
    print()
    print(f"Extracted against schematic with allowances, within {AGREEMENT:.0%}")
    comparisons = compare(reference, cores)
    print("\n".join(comparison_table(comparisons)))
    print("\n".join(comparison_summary(comparisons)))
    return 1 if any(found.failures for found in cores) else 0


if __name__ == "__main__":
    sys.exit(main())
