# ---------------------------------------------------------------------------
# fitdata.py  threshold searches for the threshold equation fit
# ---------------------------------------------------------------------------

import argparse
import datetime
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.threshold import cores as netlists
from benches.threshold import search
from blocks import cmpbank
from oriel.compiler import core
from oriel.sizing import threshold

GENERATOR = "benches.threshold.fitdata"

# ---------------------------------------------------------------------------
# Mu sizes measured: side, Wu, Lu (nm)
# ---------------------------------------------------------------------------

SIZES = [
    ("p", 420,  300), ("p", 420,  350), ("p", 420,  400), ("p", 420,  475),
    ("p", 420,  550), ("p", 420,  650), ("p", 420,  800), ("p", 420, 1000),
    ("p", 420, 1300), ("p", 420, 1700), ("p", 420, 2200), ("p", 420, 2800),
    ("p", 840,  800), ("p", 840, 1600),
    ("n", 420,  400), ("n", 420, 1300),
]
WINDOW_MV = {"p": (-600.0, 40.0), "n": (-40.0, 600.0)}
COLUMNS = ["side", "wu_nm", "lu_nm", "pair_w_nm", "pair_l_nm", "threshold_mv", "low_mv", "high_mv"]


def fit_cores(directory, sizes):
    cores = []
    for side, wu, lu in sizes:
        name = f"mu_{side}_{wu}_{lu}"
        text = netlists.schematic(name, core.Unbalance(side, wu, lu, threshold.dummy_length(lu)))
        cores.append(search.Core(name, netlists.write(directory, name, text), WINDOW_MV[side]))
    return cores


def measure(run_dir, sizes=SIZES, jobs=4, group=4, corner="tt"):
    cores = fit_cores(Path(run_dir) / "netlist", sizes)
    groups = [cores[i:i + group] for i in range(0, len(cores), group)]

    def one(index):
        return search.search(groups[index], Path(run_dir) / f"group{index}", corner)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(one, range(len(groups))))
    results = {}
    for run in runs:
        results.update(run.results)
    return cores, results, runs


def write_csv(path, command, sizes, results):
    pair_w, pair_l, pair_fingers = cmpbank.SIZES["input"]
    lines = [
        f"# made by {command} on {datetime.date.today().isoformat()}",
        f"# tt, VDD {search.CORNERS['tt'][1]} V, VCM {search.VCM} V, ideal 250 MHz clock, "
        f"{search.LOAD_FF} fF loads, {search.TSTEP_PS} ps step, {search.CYCLES} cycles a step with the last read",
        f"# capacitor-connected Mu dummy of Mu's width and {threshold.DUMMY_RATIO} of its length "
        f"(not below {threshold.L_MIN} nm), decision read on the regeneration nodes",
        ",".join(COLUMNS),
    ]
    for side, wu, lu in sizes:
        result = results[f"mu_{side}_{wu}_{lu}"]
        lines.append(f"{side},{wu},{lu},{pair_w * pair_fingers},{pair_l},"
                     f"{result.threshold_mv:.3f},{result.low_mv:.3f},{result.high_mv:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", type=Path, default=Path("tests/cases/threshold_tt.csv"))
    parser.add_argument("--run", type=Path, default=Path("build/threshold/fitdata"))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side, one thread each")
    args = parser.parse_args(argv)

    command = "PYTHONPATH=. python3 -m " + " ".join([GENERATOR] + [shlex.quote(a) for a in (argv or sys.argv[1:])])
    try:
        _, results, runs = measure(args.run, SIZES, args.jobs)
    except search.SearchError as error:
        print(f"fit data not measured: {error}", file=sys.stderr)
        return 1
    write_csv(args.out, command, SIZES, results)

    cpu = sum(run.cpu_s for run in runs)
    print(f"{len(results)} searches in {len(runs)} ngspice runs, cpu {cpu:.1f} s, "
          f"{cpu / len(results):.1f} s per search, wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
