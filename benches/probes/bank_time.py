# ---------------------------------------------------------------------------
# bank_time.py  CPU time per cycle of the ten-core bench
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
import time
from pathlib import Path

from probe_core import HERE, RUNS

DECKS = {"5": "bank_5.sp", "20": "bank_20.sp", "20 step": "bank_20_step.sp"}
OUTPUTS = ["c0", "c1", "c2", "f0", "f1", "f2", "f3", "f4", "f5", "f6"]
BANK_CYCLES = 162
BANK_POINTS = 6
BUDGET_MIN = 5.5

RUSAGE = {
    "load":     r"Netlist loading time = ([\d.]+)",
    "expand":   r"Subckt and Param expansion time = ([\d.]+)",
    "parse":    r"Netlist parsing time = ([\d.]+)",
    "analysis": r"Total analysis time \(seconds\) = ([\d.]+)",
    "elapsed":  r"Total elapsed time \(seconds\) = ([\d.]+)",
    "accepted": r"Accepted timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
}


def threads_of(pid):
    try:
        for line in open(f"/proc/{pid}/status"):
            if line.startswith("Threads:"):
                return int(line.split()[1])
    except OSError:
        return None
    return None


def children(pid):
    try:
        return [int(child) for child in open(f"/proc/{pid}/task/{pid}/children").read().split()]
    except OSError:
        return []


def run(label):
    deck = DECKS[label]
    stem = Path(deck).stem
    log = RUNS / f"{stem}.log"
    timing = RUNS / f"{stem}.time"
    with open(log, "w") as out, open(timing, "w") as err:
        process = subprocess.Popen(["/usr/bin/time", "-v", "ngspice", "-b", deck],
                                   cwd=HERE, stdout=out, stderr=err)
        # sample the thread count of the ngspice child while it runs
        most = 0
        while process.poll() is None:
            for child in children(process.pid):
                count = threads_of(child)
                if count:
                    most = max(most, count)
            time.sleep(0.2)
    if process.returncode != 0:
        raise SystemExit(f"{deck} failed with status {process.returncode}, see {log}")

    text = log.read_text()
    result = {}
    for key, pattern in RUSAGE.items():
        match = re.search(pattern, text)
        if match is None:
            raise SystemExit(f"{log}: no '{key}' line from rusage")
        result[key] = float(match.group(1))
    usage = timing.read_text()
    user = float(re.search(r"User time \(seconds\): ([\d.]+)", usage).group(1))
    system = float(re.search(r"System time \(seconds\): ([\d.]+)", usage).group(1))
    result["process"] = user + system
    result["percent"] = re.search(r"Percent of CPU this job got: (\d+)%", usage).group(1)
    result["threads"] = most
    return result


def toggles(path):
    """Output transitions through VDD/2 of each core over the run."""
    rows = [[float(value) for value in line.split()] for line in open(path) if line.strip()]
    counts = {}
    for index, name in enumerate(OUTPUTS):
        trace = [row[2 * index + 1] for row in rows]
        counts[name] = sum(1 for a, b in zip(trace, trace[1:]) if (a - 0.9) * (b - 0.9) < 0)
    return counts


def main():
    results = {label: run(label) for label in DECKS}

    print(f"{'deck':>8} {'process s':>10} {'analysis s':>11} {'start s':>8} {'points':>7} {'cpu %':>6} {'threads':>8}")
    for label, r in results.items():
        start = r["load"] + r["expand"] + r["parse"]
        print(f"{label:>8} {r['process']:10.2f} {r['analysis']:11.2f} {start:8.2f} "
              f"{int(r['accepted']):7d} {r['percent']:>6} {r['threads']:8d}")
    counts = toggles(RUNS / "bank_20_outputs.txt")
    print("output transitions in 20 cycles: " + ", ".join(f"{name} {count}" for name, count in counts.items()))

    # per cycle from the difference, start-up from the intercept
    short, long = results["5"], results["20"]
    per_cycle_process = (long["process"] - short["process"]) / 15
    per_cycle_analysis = (long["analysis"] - short["analysis"]) / 15
    start_up = short["process"] - 5 * per_cycle_process
    point = start_up + BANK_CYCLES * per_cycle_process
    print()
    print(f"per cycle: {per_cycle_process:.3f} s process, {per_cycle_analysis:.3f} s analysis")
    print(f"start-up: {start_up:.1f} s")
    print(f"{BANK_CYCLES} cycles: {point:.0f} s = {point / 60:.2f} min a point "
          f"(budget {BUDGET_MIN} min), {BANK_POINTS} points {BANK_POINTS * point / 60:.1f} min")
    print(f"per-cycle CPU a full point may use: {(BUDGET_MIN * 60 - start_up) / BANK_CYCLES:.2f} s")


if __name__ == "__main__":
    sys.exit(main())
