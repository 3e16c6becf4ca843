# ---------------------------------------------------------------------------
# fitdata.py  threshold searches for the threshold equation fit
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import datetime
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.core import loads
from benches.threshold import cores as netlists
from benches.threshold import corners as corner_probe
from benches.threshold import search
from blocks import cmpbank
from oriel.compiler import core, stacked
from oriel.layout import gds
from oriel.netlist import spice

GENERATOR = "benches.threshold.fitdata"
TRIM_CORNERS = corner_probe.TRIM_CORNERS

# ---------------------------------------------------------------------------
# Mu sizes measured: side, fingers, Wu per finger, Lu (nm)
# ---------------------------------------------------------------------------

SIZES = [
    ("p", 4, 1500, 1200), ("p", 4, 1500, 1000), ("p", 4, 1500, 700), ("p", 4, 1500, 500),
    ("p", 4, 1500, 300), ("p", 4, 2250, 300), ("p", 12, 1500, 300), ("p", 12, 1650, 300),
    ("p", 12, 1725, 300), ("p", 12, 1800, 300), ("p", 12, 1875, 300), ("p", 12, 1900, 300),
    ("n", 4, 1500, 500), ("n", 12, 1725, 300),
]

# Cores in the stacked floorplan. The two sides are mirror images, but each is
# still measured over its own sizes. Four fingers cover the fine cores, with
# 420 nm fingers made longer for the weaker Mu, and eight fingers the coarse
# ones.
EXTRACTED_SIZES = [
    (side, 4, w, l) for side in ("p", "n")
    for w, l in ((420, 1000), (420, 800), (420, 600), (420, 450), (420, 350), (630, 350), (840, 350), (1050, 350))
] + [
    (side, 8, w, 350) for side in ("p", "n") for w in (1000, 1250, 1400, 1550, 1650)
]
# The drain form's dummy draws half its fingers as capacitors
# (blocks.cmpbank.drain_caps) of Mu's length, which work against Mu: four
# fingers of 0.42/0.9 um set the extracted core's threshold on the other side
# of 0 mV at fs (-1.519 mV on the n side, in the first run of these sizes with
# 0.9 um among them, which the fit refused), so the fine sizes stop at 0.7 um.
DRAIN_SIZES = [
    (side, 4, w, l) for side in ("p", "n")
    for w, l in ((420, 700), (420, 600), (420, 500), (420, 420), (420, 350), (525, 350), (630, 350),
                 (840, 350), (1050, 350))
] + [
    (side, 8, w, 350) for side in ("p", "n") for w in (700, 850, 1000, 1150, 1300, 1500)
]
WINDOW_MV = {"p": (-900.5, 39.5), "n": (-39.5, 900.5)}

# The schematic fit cores carry the bench's load allowances with one trim
# load, the middle of the fine cores' loads, because the wiring and trim loads
# move a fine threshold by up to 14 mV. The extracted ones carry the trim load
# alone, because the extraction holds their wiring.
TRIM_FF = 5.0
COLUMNS = ["corner", "side", "fingers", "wu_nm", "lu_nm", "pair_w_nm", "pair_l_nm",
           "threshold_mv", "low_mv", "high_mv"]


def label(side, fingers, wu, lu):
    return f"mu_{side}_{fingers}x{wu}_{lu}"


class ExtractError(RuntimeError):
    pass


def fit_cores(directory, sizes, form=cmpbank.FORM):
    cores = []
    for side, fingers, wu, lu in sizes:
        name = label(side, fingers, wu, lu)
        text = netlists.schematic(name, core.Unbalance(side, wu, lu, fingers=fingers), form)
        path = netlists.write(Path(directory) / "schematic", name, text)
        loaded, cell = loads.loaded(path, directory, TRIM_FF, suffix="")
        cores.append(search.Core(name, loaded, WINDOW_MV[side], cell))
    return cores


# ---------------------------------------------------------------------------
# Extracted cores
# ---------------------------------------------------------------------------

def write_config(directory, cells):
    """Signoff configuration that names every cell with its GDS and netlist in directory."""
    directory = Path(directory).resolve()
    names = ", ".join(f'"{cell}"' for cell in cells)
    path = directory / "extract.toml"
    rule = "# " + "-" * 75
    path.write_text("\n".join([
        rule,
        f"# {path.name}  fit cores for signoff extract, written by {GENERATOR}",
        rule,
        "",
        'kind = "analog"',
        'kit  = "sky130"',
        "",
        "[library]",
        f"cells     = [{names}]",
        f'layout    = "{directory.as_posix()}/gds/{{cell}}.gds"',
        f'schematic = "{directory.as_posix()}/netlist/{{cell}}.spice"',
        "",
    ]))
    return path


def extract(directory, placements, jobs=3, signoff="signoff"):
    """Extracted netlist of each placement by name, through signoff's Magic extraction."""
    directory = Path(directory).resolve()
    if not placements:
        raise ExtractError("no core to extract")
    executable = shutil.which(signoff)
    if executable is None:
        raise ExtractError(f"{signoff} not found on PATH, no core can be extracted")
    (directory / "gds").mkdir(parents=True, exist_ok=True)
    (directory / "netlist").mkdir(parents=True, exist_ok=True)
    for name, placement in placements.items():
        gds.write(placement.layout().shapes, name, directory / "gds" / f"{name}.gds")
        (directory / "netlist" / f"{name}.spice").write_text(spice.subcircuit(placement.circuit(), GENERATOR))
    config = write_config(directory, list(placements))

    # Stale netlists of an earlier run must not stand in for a failed extraction.
    target = directory / "extracted"
    shutil.rmtree(target, ignore_errors=True)
    command = [executable, "extract", str(config), *placements, "-j", str(jobs),
               "--out", str(directory / "signoff"), "--to", str(target)]
    with open(directory / "extract.log", "w") as log:
        code = subprocess.run(command, cwd=directory, stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0:
        lines = (directory / "extract.log").read_text(errors="replace").strip().splitlines()
        raise ExtractError(f"signoff extract stopped with status {code}: {lines[-1] if lines else 'no output'} "
                           f"(see {directory / 'extract.log'})")

    paths = {}
    for name in placements:
        path = target / f"{name}.spice"
        if not path.is_file():
            raise ExtractError(f"signoff extract wrote no {path}")
        if search.subcircuit_name(path) != name:
            raise ExtractError(f"{path} does not hold the subcircuit {name}")
        paths[name] = path
    return paths


def fit_placement(name, side, fingers, wu, lu, form=cmpbank.FORM, clock="tail"):
    """A fit core in the stacked floorplan of the block's cores, without trim sites.

    The drain form takes the block's drain sizes and its capacitor dummy.
    """
    if clock == "tail":
        return stacked.StackedCore(name, cmpbank.STACKED_SIZES, cmpbank.LATCH,
                                   core.Unbalance(side, wu, lu, fingers=fingers), form)
    unbalance = core.Unbalance(side, wu, lu, fingers=fingers, caps=cmpbank.drain_caps(fingers))
    return stacked.StackedCore(name, cmpbank.DRAIN_SIZES, cmpbank.LATCH, unbalance, form, clock)


def extracted_cores(directory, sizes, form=cmpbank.FORM, jobs=3, signoff="signoff", clock="tail"):
    placements = {}
    for side, fingers, wu, lu in sizes:
        name = label(side, fingers, wu, lu)
        placements[name] = fit_placement(name, side, fingers, wu, lu, form, clock)
    paths = extract(directory, placements, jobs, signoff)

    cores = []
    for side, fingers, wu, lu in sizes:
        name = label(side, fingers, wu, lu)
        loaded, cell = loads.loaded(paths[name], Path(directory) / "loaded", TRIM_FF, wiring={}, suffix="")
        cores.append(search.Core(name, loaded, WINDOW_MV[side], cell))
    return cores


# ---------------------------------------------------------------------------
# Searches
# ---------------------------------------------------------------------------

# A bisection step that lands within a few microvolts of a threshold leaves
# the latch unresolved when it is read, most often at ss_cold. Such a run is
# searched again with every window moved by a fixed step, so that its steps
# fall elsewhere, and the CSV names the runs that were moved.
RETRY_SHIFT_MV = 0.13
RETRIES = 2


def shifted(cores, shift_mv):
    return [dataclasses.replace(core, window_mv=(core.window_mv[0] + shift_mv, core.window_mv[1] + shift_mv))
            for core in cores]


def searched(cores, run_dir, corner, search_run=None):
    """One run's search, moved on an undecided step; gives the run and the shift it took."""
    search_run = search_run or search.search
    for attempt in range(RETRIES + 1):
        shift = attempt * RETRY_SHIFT_MV
        folder = Path(run_dir) if attempt == 0 else Path(f"{run_dir}_moved{attempt}")
        try:
            return search_run(shifted(cores, shift), folder, corner), shift
        except search.SearchError as error:
            if "no clean decision" not in str(error) or attempt == RETRIES:
                raise


# Extracted cores share a run two at a time, so that the runs of one corner
# spread over more workers.
def measure(run_dir, sizes=SIZES, corners=TRIM_CORNERS, jobs=4, group=None, extracted=False, moved=None,
            clock="tail"):
    if group is None:
        group = 2 if extracted else 5
    if extracted:
        cores = extracted_cores(Path(run_dir) / "extracted", sizes, jobs=jobs, clock=clock)
    else:
        cores = fit_cores(Path(run_dir) / "netlist", sizes)
    groups = [cores[i:i + group] for i in range(0, len(cores), group)]
    tasks = [(corner, index) for corner in corners for index in range(len(groups))]

    def one(task):
        corner, index = task
        run, shift = searched(groups[index], Path(run_dir) / f"{corner}_{index}", corner)
        return corner, index, run, shift

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(one, tasks))
    results = {}
    for corner, index, run, shift in runs:
        if shift and moved is not None:
            moved.append((corner, [core.label for core in groups[index]], shift))
        for name, result in run.results.items():
            results[(corner, name)] = result
    return results, [run for _, _, run, _ in runs]


def pair(extracted):
    """Total width and length (nm) of one input device of the fit cores."""
    if extracted:
        return tuple(cmpbank.STACKED_SIZES["input"])
    w, l, fingers = cmpbank.SIZES["input"]
    return w * fingers, l


def write_csv(path, command, sizes, corners, results, extracted=False, commit=None, moved=(), clock="tail"):
    pair_w, pair_l = pair(extracted)
    made = f"# made by {command} on {datetime.date.today().isoformat()}"
    if commit:
        made += f" at commit {commit}"
    if extracted:
        loading = [
            "# cores drawn by oriel.compiler.stacked and extracted by signoff extract (Magic, c parasitics)",
            f"# no wiring allowance, {TRIM_FF:g} fF of trim load on each integration node",
        ]
        if clock == "drain":
            loading.append("# drain form: a clock switch at each drain of the pair, half the dummy's "
                           "fingers capacitors gated by the input of its side (blocks.cmpbank.drain_caps)")
    else:
        loading = [f"# load allowances of benches.core.loads with {TRIM_FF:g} fF of trim load "
                   f"on each integration node"]
    lines = [
        made,
        f"# {cmpbank.FORM} form, VCM {search.VCM} V, ideal 250 MHz clock, {search.LOAD_FF} fF loads, "
        f"{search.TSTEP_PS} ps step, {search.CYCLES} cycles a step with the last read",
        "# off dummy of Mu's size on the other node, decision read on the regeneration nodes",
        *loading,
        *[f"# {corner} search of {', '.join(names)} moved {shift:g} mV after an undecided step"
          for corner, names, shift in moved],
        ",".join(COLUMNS),
    ]
    for corner in corners:
        for side, fingers, wu, lu in sizes:
            result = results[(corner, label(side, fingers, wu, lu))]
            lines.append(f"{corner},{side},{fingers},{wu},{lu},{pair_w},{pair_l},"
                         f"{result.threshold_mv:.3f},{result.low_mv:.3f},{result.high_mv:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def commit():
    """Short hash of the checked-out commit, marked dirty when the tree differs from it."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                cwd=Path(__file__).resolve().parent)
    except OSError:
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--extracted", action="store_true",
                        help="search the cores extracted from their layouts, with the trim load only")
    parser.add_argument("--clock", choices=stacked.CLOCKS, default="tail",
                        help="clock switch of the extracted cores (the drain form needs --extracted)")
    parser.add_argument("--out", type=Path, help="CSV written (default tests/cases/threshold_lean.csv, "
                                                 "threshold_extracted.csv with --extracted, or "
                                                 "threshold_drain.csv with --clock drain)")
    parser.add_argument("--run", type=Path, help="run folder (default build/threshold/fitdata, "
                                                 "fitdata_extracted with --extracted, or fitdata_drain)")
    parser.add_argument("--corners", nargs="+", default=TRIM_CORNERS, choices=sorted(search.CORNERS))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side, one thread each")
    args = parser.parse_args(argv)
    if args.clock == "drain" and not args.extracted:
        parser.error("the drain form is fitted on extracted cores only (--extracted)")
    kind = "drain" if args.clock == "drain" else "extracted" if args.extracted else "lean"
    out = args.out or Path(f"tests/cases/threshold_{kind}.csv")
    run_dir = args.run or Path("build/threshold/fitdata" + ("" if kind == "lean" else f"_{kind}"))

    sizes = DRAIN_SIZES if kind == "drain" else EXTRACTED_SIZES if args.extracted else SIZES

    command = "PYTHONPATH=. python3 -m " + " ".join([GENERATOR] + [shlex.quote(a) for a in (argv or sys.argv[1:])])
    source = commit()
    moved = []
    try:
        results, runs = measure(run_dir, sizes, args.corners, args.jobs, extracted=args.extracted, moved=moved,
                                clock=args.clock)
    except (search.SearchError, ExtractError, loads.LoadError) as error:
        print(f"fit data not measured: {error}", file=sys.stderr)
        return 1
    write_csv(out, command, sizes, args.corners, results, args.extracted, source, moved, args.clock)

    cpu = sum(run.cpu_s for run in runs)
    print(f"{len(results)} searches in {len(runs)} ngspice runs, cpu {cpu:.1f} s, "
          f"{cpu / len(results):.1f} s per search, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
