# ---------------------------------------------------------------------------
# form.py  threshold form study over corners and supply
# ---------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from benches.core import characterise
from benches.threshold import cores as netlists
from benches.threshold import corners as corner_probe
from benches.threshold import search
from blocks import cmpbank
from oriel.compiler import core
from oriel.layout import gds
from oriel.netlist import spice

GENERATOR = "benches.threshold.form"
TRIM_CORNERS = corner_probe.TRIM_CORNERS
SUPPLIES = (1.71, 1.89)         # V, at tt
STUDY_CORES = ["c0", "c2", "f0", "f4"]
ENERGY_CORNER = "ff_hot"
DELAY_CORNER = "ss_cold"
HALF_WINDOW_MV = 300.0

# ---------------------------------------------------------------------------
# Mu of the forms that are not the bank's: side, Wu per finger, Lu, dummy Lu,
# fingers (nm)
# ---------------------------------------------------------------------------
# The vdd sizes are those of the landed cores (fit at tt, commit ff419af).
# A split Mu of twice the pair's W/L carries as much current from the far
# input as the pair's own device, so the core can never flip there (8 fingers
# of 1.02/0.3 um did not flip inside 900 mV). Its c0 and c2 carry 6 fingers,
# the largest clear of that pole, and own c0 and c2 carry 16 fingers of
# 1/0.3 um. Both are reported at the threshold they reach.

FIXED = {
    # The lean Mu of the compact tile, as the fit of extracted compact cores
    # sized it at commit faadf0a. The fit now serves the stacked floorplan.
    "lean": {
        "c0": core.Unbalance("p", 1725, 300, fingers=12),
        "c2": core.Unbalance("n", 1780, 300, fingers=12),
        "f0": core.Unbalance("p", 1770, 300, fingers=4),
        "f4": core.Unbalance("n", 1500, 1300, fingers=4),
    },
    "vdd": {
        "c0": core.Unbalance("p", 420, 470, 150),
        "c2": core.Unbalance("n", 420, 470, 150),
        "f0": core.Unbalance("p", 420, 1005, 150),
        "f4": core.Unbalance("n", 420, 2010, 250),
    },
    "split": {
        "c0": core.Unbalance("p", 1000, 300, fingers=6),
        "c2": core.Unbalance("n", 1000, 300, fingers=6),
        "f0": core.Unbalance("p", 850, 300, fingers=4),
        "f4": core.Unbalance("n", 1000, 700, fingers=2),
    },
    "own": {
        "c0": core.Unbalance("p", 1000, 300, fingers=16),
        "c2": core.Unbalance("n", 1000, 300, fingers=16),
        "f0": core.Unbalance("p", 800, 300, fingers=6),
        "f4": core.Unbalance("n", 600, 300, fingers=2),
    },
}

# Attempts on c2 at other finger lengths with the W/L of one finger kept,
# trading corner spread against the gate area that costs energy.
ATTEMPTS = {
    "lean_l200": ("lean", {"c2": core.Unbalance("n", 815, 200, fingers=12)}),
    "lean_l250": ("lean", {"c2": core.Unbalance("n", 1015, 250, fingers=12)}),
    "lean_l350": ("lean", {"c2": core.Unbalance("n", 1425, 350, fingers=12)}),
}
VARIANTS = list(core.FORMS) + list(ATTEMPTS)


class StudyError(RuntimeError):
    pass


@dataclass
class Figures:
    form: str
    name: str
    design_mv: float
    corners: dict = field(default_factory=dict)     # corner: threshold (mV)
    supplies: dict = field(default_factory=dict)    # VDD (V): threshold at tt (mV)
    energy_fj: float = None
    delay_ns: float = None

    @property
    def spread_mv(self):
        return corner_probe.spread(list(self.corners.values()))

    @property
    def sensitivity(self):
        return sensitivity(self.supplies)


def sensitivity(supplies):
    """Least-squares slope of threshold against supply, in mV per mV."""
    if len(supplies) < 2:
        raise StudyError(f"a supply sensitivity needs two supplies or more, not {len(supplies)}")
    points = sorted(supplies.items())
    mean_v = sum(v for v, _ in points) / len(points)
    mean_t = sum(t for _, t in points) / len(points)
    spread_v = sum((v - mean_v) ** 2 for v, _ in points)
    slope = sum((v - mean_v) * (t - mean_t) for v, t in points) / spread_v
    return slope / 1000


def check_corners(corners):
    """The corners to run, refusing an unknown one and any missing trim corner."""
    unknown = [corner for corner in corners if corner not in search.CORNERS]
    if unknown:
        raise StudyError(f"unknown corner {unknown[0]!r}, known: {', '.join(search.CORNERS)}")
    missing = [corner for corner in TRIM_CORNERS if corner not in corners]
    if missing:
        raise StudyError(f"the study needs every trim corner, {', '.join(missing)} is missing")
    if len(set(corners)) != len(corners):
        raise StudyError(f"corners repeat: {corners}")
    return list(corners)


def form_of(variant):
    if variant in ATTEMPTS:
        return ATTEMPTS[variant][0]
    if variant in core.FORMS:
        return variant
    raise StudyError(f"unknown form or attempt {variant!r}, known: {', '.join(VARIANTS)}")


def unbalance(variant, name):
    design = dict((n, v) for n, _, v in cmpbank.THRESHOLDS)[name]
    if design == 0:
        return None
    sizes = ATTEMPTS[variant][1] if variant in ATTEMPTS else FIXED.get(variant, {})
    if name not in sizes:
        raise StudyError(f"no Mu size for {name} in {variant}")
    return sizes[name]


def study_cores(directory, variant, names):
    design = dict((n, v) for n, _, v in cmpbank.THRESHOLDS)
    found = []
    for name in names:
        if name not in design:
            raise StudyError(f"no comparator {name} in the threshold table")
        cell = f"{variant}_{name}"
        text = netlists.schematic(cell, unbalance(variant, name), form_of(variant))
        window = (design[name] - HALF_WINDOW_MV - 0.5, design[name] + HALF_WINDOW_MV - 0.5)
        found.append(search.Core(name, netlists.write(directory, cell, text), window))
    return found


def write_views(directory, variants, names):
    """GDS, netlist and a signoff configuration of every study core, for DRC and LVS."""
    directory = Path(directory)
    (directory / "gds").mkdir(parents=True, exist_ok=True)
    (directory / "netlist").mkdir(parents=True, exist_ok=True)
    cells = []
    for variant in variants:
        for name in names:
            cell = f"{variant}_{name}"
            placement = core.core(cell, cmpbank.SIZES, unbalance(variant, name), form_of(variant))
            gds.write(placement.layout().shapes, cell, directory / "gds" / f"{cell}.gds")
            (directory / "netlist" / f"{cell}.spice").write_text(spice.subcircuit(placement.circuit(), GENERATOR))
            cells.append(cell)
    config = directory / "form.toml"
    config.write_text("\n".join([
        'kind = "analog"',
        'kit  = "sky130"',
        "",
        "[[corner]]",
        'name = "tt"',
        'process = "tt"',
        f"vdd = {search.CORNERS['tt'][1]}",
        f"temp = {search.CORNERS['tt'][2]}",
        "",
        "[library]",
        f"cells     = [{', '.join(repr(cell).replace(chr(39), chr(34)) for cell in cells)}]",
        f'layout    = "{directory.as_posix()}/gds/{{cell}}.gds"',
        f'schematic = "{directory.as_posix()}/netlist/{{cell}}.spice"',
        "",
    ]))
    return config


def run_study(run_dir, forms, names, corners, jobs):
    corners = check_corners(corners)
    run_dir = Path(run_dir)
    found = {form: study_cores(run_dir / "netlist", form, names) for form in forms}
    tasks = [(form, corner, None) for form in forms for corner in corners]
    tasks += [(form, "tt", vdd) for form in forms for vdd in SUPPLIES]

    def one(task):
        form, corner, vdd = task
        folder = run_dir / form / (corner if vdd is None else f"vdd{vdd:.2f}")
        return task, search.search(found[form], folder, corner, vdd)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        searched = list(pool.map(one, tasks))

    design = dict((n, v) for n, _, v in cmpbank.THRESHOLDS)
    figures = {(form, name): Figures(form, name, design[name]) for form in forms for name in names}
    for (form, corner, vdd), run in searched:
        for name in names:
            value = run.results[name].threshold_mv
            if vdd is None:
                figures[(form, name)].corners[corner] = value
            else:
                figures[(form, name)].supplies[vdd] = value
    for item in figures.values():
        item.supplies.setdefault(search.CORNERS["tt"][1], item.corners["tt"])

    # delay and energy at the threshold each core has at that corner
    def timed(task):
        form, corner = task
        cores = [characterise.Core(c.label, c.netlist, figures[(form, c.label)].corners[corner])
                 for c in found[form]]
        return task, characterise.characterise(cores, run_dir / form / f"timing_{corner}", corner)

    timing_tasks = [(form, corner) for form in forms for corner in (ENERGY_CORNER, DELAY_CORNER)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        timing = list(pool.map(timed, timing_tasks))
    for (form, corner), run in timing:
        for name in names:
            result = run.results[name]
            if corner == ENERGY_CORNER:
                figures[(form, name)].energy_fj = result.energy_fj
            if corner == DELAY_CORNER:
                figures[(form, name)].delay_ns = result.worst_ns
    cpu = sum(run.cpu_s for _, run in searched) + sum(run.cpu_s for _, run in timing)
    return figures, cpu, len(searched) + len(timing)


def table(figures, corners):
    rows = [f"{'form':<6} {'core':<4} {'design':>8}" + "".join(f"{c:>9}" for c in corners)
            + f"{'spread':>8} {'mV/mV':>7} {'fJ':>7} {'ns':>6}"]
    for item in figures.values():
        rows.append(f"{item.form:<6} {item.name:<4} {item.design_mv:8.2f}"
                    + "".join(f"{item.corners[c]:9.2f}" for c in corners)
                    + f"{item.spread_mv:8.1f} {item.sensitivity:7.3f} {item.energy_fj:7.1f} {item.delay_ns:6.3f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--forms", nargs="+", default=list(core.FORMS), choices=VARIANTS,
                        help="forms, or attempts on c2 at other lengths")
    parser.add_argument("--cores", nargs="+", default=STUDY_CORES)
    parser.add_argument("--corners", nargs="+", default=TRIM_CORNERS)
    parser.add_argument("--run", type=Path, default=Path("build/threshold/form"))
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs side by side, one thread each")
    parser.add_argument("--views", action="store_true",
                        help="write the layouts and netlists of the study cores and a signoff configuration, "
                             "and run nothing")
    args = parser.parse_args(argv)

    if args.views:
        try:
            config = write_views(args.run / "views", args.forms, args.cores)
        except (StudyError, ValueError) as error:
            print(f"form study views not written: {error}", file=sys.stderr)
            return 1
        print(f"wrote {config}; check with: signoff run {config} --only drc,lvs")
        return 0

    try:
        figures, cpu, runs = run_study(args.run, args.forms, args.cores, args.corners, args.jobs)
    except (StudyError, search.SearchError, characterise.CharacteriseError, ValueError) as error:
        print(f"form study failed: {error}", file=sys.stderr)
        return 1

    print(f"thresholds in mV at {', '.join(args.corners)}; supply sensitivity at tt from "
          f"{', '.join(f'{v:g}' for v in SUPPLIES)} and {search.CORNERS['tt'][1]:g} V; "
          f"energy at {ENERGY_CORNER}, delay at 20 mV at {DELAY_CORNER}")
    print("\n".join(table(figures, args.corners)))
    print(f"{runs} ngspice runs, cpu {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
