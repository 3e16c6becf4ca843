# ---------------------------------------------------------------------------
# fitdata.py  threshold searches for the threshold equation fit
# ---------------------------------------------------------------------------

import argparse
import datetime
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.core import loads
from benches.threshold import cores as netlists
from benches.threshold import corners as corner_probe
from benches.threshold import search
from blocks import cmpbank
from oriel.compiler import core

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
WINDOW_MV = {"p": (-900.5, 39.5), "n": (-39.5, 900.5)}

# The fit cores carry the bench's load allowances with one trim load, the
# middle of the fine cores' loads, because the wiring and trim loads move a
# fine threshold by up to 14 mV.
TRIM_FF = 5.0
COLUMNS = ["corner", "side", "fingers", "wu_nm", "lu_nm", "pair_w_nm", "pair_l_nm",
           "threshold_mv", "low_mv", "high_mv"]


def label(side, fingers, wu, lu):
    return f"mu_{side}_{fingers}x{wu}_{lu}"


def fit_cores(directory, sizes, form=cmpbank.FORM):
    cores = []
    for side, fingers, wu, lu in sizes:
        name = label(side, fingers, wu, lu)
        text = netlists.schematic(name, core.Unbalance(side, wu, lu, fingers=fingers), form)
        path = netlists.write(Path(directory) / "schematic", name, text)
        loaded, cell = loads.loaded(path, directory, TRIM_FF, suffix="")
        cores.append(search.Core(name, loaded, WINDOW_MV[side], cell))
    return cores


def measure(run_dir, sizes=SIZES, corners=TRIM_CORNERS, jobs=4, group=5):
    cores = fit_cores(Path(run_dir) / "netlist", sizes)
    groups = [cores[i:i + group] for i in range(0, len(cores), group)]
    tasks = [(corner, index) for corner in corners for index in range(len(groups))]

    def one(task):
        corner, index = task
        return corner, search.search(groups[index], Path(run_dir) / f"{corner}_{index}", corner)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(one, tasks))
    results = {}
    for corner, run in runs:
        for name, result in run.results.items():
            results[(corner, name)] = result
    return results, [run for _, run in runs]


def write_csv(path, command, sizes, corners, results):
    pair_w, pair_l, pair_fingers = cmpbank.SIZES["input"]
    lines = [
        f"# made by {command} on {datetime.date.today().isoformat()}",
        f"# {cmpbank.FORM} form, VCM {search.VCM} V, ideal 250 MHz clock, {search.LOAD_FF} fF loads, "
        f"{search.TSTEP_PS} ps step, {search.CYCLES} cycles a step with the last read",
        "# off dummy of Mu's size on the other node, decision read on the regeneration nodes",
        f"# load allowances of benches.core.loads with {TRIM_FF:g} fF of trim load on each integration node",
        ",".join(COLUMNS),
    ]
    for corner in corners:
        for side, fingers, wu, lu in sizes:
            result = results[(corner, label(side, fingers, wu, lu))]
            lines.append(f"{corner},{side},{fingers},{wu},{lu},{pair_w * pair_fingers},{pair_l},"
                         f"{result.threshold_mv:.3f},{result.low_mv:.3f},{result.high_mv:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", type=Path, default=Path("tests/cases/threshold_lean.csv"))
    parser.add_argument("--run", type=Path, default=Path("build/threshold/fitdata"))
    parser.add_argument("--corners", nargs="+", default=TRIM_CORNERS, choices=sorted(search.CORNERS))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side, one thread each")
    args = parser.parse_args(argv)

    command = "PYTHONPATH=. python3 -m " + " ".join([GENERATOR] + [shlex.quote(a) for a in (argv or sys.argv[1:])])
    try:
        results, runs = measure(args.run, SIZES, args.corners, args.jobs)
    except search.SearchError as error:
        print(f"fit data not measured: {error}", file=sys.stderr)
        return 1
    write_csv(args.out, command, SIZES, args.corners, results)

    cpu = sum(run.cpu_s for run in runs)
    print(f"{len(results)} searches in {len(runs)} ngspice runs, cpu {cpu:.1f} s, "
          f"{cpu / len(results):.1f} s per search, wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
