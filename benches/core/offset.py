# ---------------------------------------------------------------------------
# offset.py  fixed-seed offset Monte Carlo of comparator cores
# ---------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from benches.core import loads
from benches.ngspice import MODELS
from benches.threshold import search
from benches.threshold.search import CORNERS

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------

CORNER = "tt"
SECTION = "tt_mm"           # tt with per-device mismatch (MC_MM_SWITCH=1)
HALF_WINDOW_MV = 150.0
# The window sits 0.5 mV below the design threshold, as in search.py, so that
# no bisection step lands exactly on the threshold of a symmetric core.
SHIFT_MV = -0.5
RESOLUTION_MV = 0.25
BIN_MV = 2.0
JOBS = 2
SEED_RANGE = (1, 2**31 - 1)

# ngspice 45 seeds its generator from the process id just before it reads the
# deck, so a seed set in .spiceinit is lost. The seed goes into the deck as
# .option seed=N, which is applied after reading and before the parameters
# are drawn. seedinfo makes ngspice log the seed it applied.
SEED_CARD = ".option seedinfo seed={seed}"
SEED_LINE = re.compile(r"^Seed value for random number generator is set to (-?\d+)\s*$", re.MULTILINE)

# ngspice passes m=N to the device but not to the model's mult, so the N
# fingers of a device would share one mismatch draw. The bench copy of each
# netlist sets mult=N beside m=N, which scales the draw by 1/sqrt(N).
MULTIPLIER = re.compile(r"(?<![\w.])m=(\d+)(?![\w.])")


class OffsetError(RuntimeError):
    pass


@dataclass
class Core:
    label: str
    netlist: Path
    design_mv: float

    def __post_init__(self):
        self.netlist = Path(self.netlist)
        if not math.isfinite(self.design_mv):
            raise OffsetError(f"{self.label}: design threshold {self.design_mv} mV is not a number")

    def searched(self, half_window_mv):
        low = self.design_mv - half_window_mv + SHIFT_MV
        high = self.design_mv + half_window_mv + SHIFT_MV
        try:
            return search.Core(self.label, self.netlist, (low, high))
        except search.SearchError as error:
            raise OffsetError(str(error)) from None


@dataclass
class Summary:
    count: int
    mean_mv: float
    sigma_mv: float
    least_mv: float
    least_seed: int
    greatest_mv: float
    greatest_seed: int
    bins: list


@dataclass
class Study:
    cores: list
    seeds: list
    reference_mv: dict
    thresholds_mv: dict                     # label -> {seed: threshold}
    cpu_s: dict = field(default_factory=dict)  # run name -> seconds
    undecided: dict = field(default_factory=dict)  # seed -> message, single-core studies only

    def offsets(self, label):
        reference = self.reference_mv[label]
        return {seed: self.thresholds_mv[label][seed] - reference for seed in self.seeds
                if seed not in self.undecided}

    @property
    def runs(self):
        return len(self.cpu_s)

    @property
    def total_cpu_s(self):
        return sum(self.cpu_s.values())


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_seeds(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise OffsetError(f"seed file {path} is missing") from None
    except OSError as error:
        raise OffsetError(f"cannot read seed file {path}: {error.strerror}") from None

    seeds = {}
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip()
        if not word or word.startswith("#"):
            continue
        if not re.fullmatch(r"[+-]?\d+", word):
            raise OffsetError(f"{path} line {number}: {word!r} is not an integer seed")
        seed = int(word)
        check_seed(seed, f"{path} line {number}")
        if seed in seeds:
            raise OffsetError(f"{path} line {number}: seed {seed} repeats line {seeds[seed]}")
        seeds[seed] = number

    if len(seeds) < 2:
        raise OffsetError(f"seed file {path} holds {len(seeds)} seed(s), at least 2 are needed")
    return list(seeds)


def check_seed(seed, where):
    # ngspice skips a seed below 1 with a warning and keeps its own.
    low, high = SEED_RANGE
    if not low <= seed <= high:
        raise OffsetError(f"{where}: seed {seed} is outside {low} to {high}")


def per_finger(netlist, directory):
    """Bench copy of a netlist with mult=N beside every m=N."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise OffsetError(f"cannot read netlist {netlist}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line[:1] in "Xx" and "mult=" not in line.lower():
            found = MULTIPLIER.findall(line)
            if len(found) > 1:
                raise OffsetError(f"{netlist}: device line {line!r} gives m twice")
            if found:
                line = f"{line} mult={found[0]}"
        lines.append(line)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / netlist.name
    if path.resolve() == netlist.resolve():
        raise OffsetError(f"the bench copy of {netlist} would overwrite it")
    path.write_text("\n".join(lines) + "\n")
    return path


def parse_core(text):
    netlist, colon, design = text.rpartition(":")
    if not colon or not netlist:
        raise OffsetError(f"{text!r} is not NETLIST:THRESHOLD_MV")
    try:
        design_mv = float(design)
    except ValueError:
        raise OffsetError(f"{text!r}: threshold {design!r} is not a number in mV") from None
    return Core(Path(netlist).stem, Path(netlist), design_mv)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def reference(cores, run_dir, half_window_mv=HALF_WINDOW_MV, resolution_mv=RESOLUTION_MV, ngspice="ngspice"):
    found = [core.searched(half_window_mv) for core in cores]
    try:
        return search.search(found, run_dir, CORNER, resolution_mv=resolution_mv, ngspice=ngspice)
    except search.SearchError as error:
        raise OffsetError(f"mismatch-free reference: {error}") from None


def sample(cores, seed, run_dir, half_window_mv=HALF_WINDOW_MV, resolution_mv=RESOLUTION_MV, ngspice="ngspice"):
    check_seed(seed, "sample")
    found = [core.searched(half_window_mv) for core in cores]
    try:
        run = search.search(found, run_dir, CORNER, resolution_mv=resolution_mv, ngspice=ngspice,
                            section=SECTION, cards=[SEED_CARD.format(seed=seed)])
    except search.SearchError as error:
        raise OffsetError(f"seed {seed}: {error}") from None

    applied = SEED_LINE.findall(run.log.read_text(errors="replace"))
    if applied != [str(seed)]:
        raise OffsetError(f"seed {seed}: ngspice logged seed(s) {applied or 'none'} instead, see {run.log}")
    return run


def monte_carlo(cores, seeds, run_dir, jobs=JOBS, half_window_mv=HALF_WINDOW_MV, resolution_mv=RESOLUTION_MV,
                ngspice="ngspice", keep_undecided=False):
    """Threshold of every core for every seed.

    With keep_undecided a seed whose copy does not flip inside the window is
    listed in study.undecided instead of stopping the study; this needs a
    single core, so that the failure belongs to it.
    """
    if not cores:
        raise OffsetError("no core to sample")
    if keep_undecided and len(cores) != 1:
        raise OffsetError("seeds that do not flip can only be listed for one core at a time")
    if jobs < 1:
        raise OffsetError(f"{jobs} jobs, at least 1 is needed")
    if not half_window_mv > resolution_mv > 0:
        raise OffsetError(f"half window {half_window_mv} mV and resolution {resolution_mv} mV do not fit")
    labels = [core.label for core in cores]
    if len(set(labels)) != len(labels):
        raise OffsetError(f"core labels repeat: {labels}")
    if len(set(seeds)) != len(seeds) or len(seeds) < 2:
        raise OffsetError(f"seeds must be at least 2 and distinct: {seeds}")
    for seed in seeds:
        check_seed(seed, "seed list")
    if not re.search(rf"^\.lib\s+{SECTION}\s*$", MODELS.read_text(errors="replace"), re.MULTILINE):
        raise OffsetError(f"model library {MODELS} has no section {SECTION}")

    run_dir = Path(run_dir)
    cores = [Core(core.label, per_finger(core.netlist, run_dir / "netlist"), core.design_mv) for core in cores]
    study = Study(cores, list(seeds), {}, {label: {} for label in labels})
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        tasks = {pool.submit(reference, cores, run_dir / "reference", half_window_mv, resolution_mv, ngspice): None}
        for seed in seeds:
            tasks[pool.submit(sample, cores, seed, run_dir / f"seed_{seed}", half_window_mv, resolution_mv,
                              ngspice)] = seed
        for task in as_completed(tasks):
            seed = tasks[task]
            try:
                run = task.result()
            except OffsetError as error:
                if keep_undecided and seed is not None and "does not flip" in str(error):
                    study.undecided[seed] = str(error)
                    continue
                for other in tasks:
                    other.cancel()
                raise
            except BaseException:
                for other in tasks:
                    other.cancel()
                raise
            study.cpu_s["reference" if seed is None else f"seed_{seed}"] = run.cpu_s
            for label, result in run.results.items():
                if seed is None:
                    study.reference_mv[label] = result.threshold_mv
                else:
                    study.thresholds_mv[label][seed] = result.threshold_mv
    return study


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def summary(values):
    """Figures of offsets given as a mapping from seed to mV."""
    pairs = list(values.items())
    if len(pairs) < 2:
        raise OffsetError(f"{len(pairs)} value(s), a spread needs at least 2")
    for seed, value in pairs:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OffsetError(f"seed {seed}: offset {value!r} is not a finite number")

    numbers = [value for _, value in pairs]
    least_seed, least = min(pairs, key=lambda pair: pair[1])
    greatest_seed, greatest = max(pairs, key=lambda pair: pair[1])
    return Summary(len(pairs), statistics.fmean(numbers), statistics.stdev(numbers),
                   least, least_seed, greatest, greatest_seed, histogram(numbers))


def histogram(numbers, bin_mv=BIN_MV):
    """(lower edge, count) of every bin from the least value to the greatest."""
    first = math.floor(min(numbers) / bin_mv)
    last = math.floor(max(numbers) / bin_mv)
    counts = {index: 0 for index in range(first, last + 1)}
    for value in numbers:
        counts[math.floor(value / bin_mv)] += 1
    return [(index * bin_mv, count) for index, count in counts.items()]


def report(study, seeds_path, half_window_mv, resolution_mv):
    _, vdd, temperature = CORNERS[CORNER]
    labels = [core.label for core in study.cores]
    width = max(12, *(len(label) for label in labels))
    figures = {label: summary(study.offsets(label)) for label in labels}

    lines = [
        f"offset Monte Carlo  {SECTION} models, VDD {vdd:.2f} V, {temperature} C",
        f"{len(study.seeds)} seeds from {seeds_path}, window +/-{half_window_mv:g} mV around the design "
        f"threshold, resolution {resolution_mv:g} mV",
        "",
        f"{'core':<{width}} {'design mV':>10} {'mismatch-free mV':>17}",
    ]
    for core in study.cores:
        lines.append(f"{core.label:<{width}} {core.design_mv:10.2f} {study.reference_mv[core.label]:17.3f}")

    # offsets per seed
    lines += ["", "offset mV, threshold minus the mismatch-free threshold",
              f"{'seed':>10} " + " ".join(f"{label:>{width}}" for label in labels)]
    for seed in study.seeds:
        if seed in study.undecided:
            lines.append(f"{seed:>10} " + " ".join(f"{'no flip':>{width}}" for _ in labels))
            continue
        offsets = " ".join(f"{study.thresholds_mv[label][seed] - study.reference_mv[label]:{width}.3f}"
                           for label in labels)
        lines.append(f"{seed:>10} {offsets}")

    # figures
    rows = [
        ("no flip", lambda s: f"{len(study.undecided):d}"),
        ("count", lambda s: f"{s.count:d}"),
        ("mean mV", lambda s: f"{s.mean_mv:.3f}"),
        ("sigma mV", lambda s: f"{s.sigma_mv:.3f}"),
        ("least mV", lambda s: f"{s.least_mv:.3f}"),
        ("  at seed", lambda s: f"{s.least_seed}"),
        ("greatest mV", lambda s: f"{s.greatest_mv:.3f}"),
        ("  at seed", lambda s: f"{s.greatest_seed}"),
    ]
    lines += ["", f"{'':<12} " + " ".join(f"{label:>{width}}" for label in labels)]
    for name, form in rows:
        lines.append(f"{name:<12} " + " ".join(f"{form(figures[label]):>{width}}" for label in labels))

    # histograms
    for label in labels:
        lines += ["", f"{label} offset histogram, {BIN_MV:g} mV bins",
                  f"{'from mV':>8} {'to mV':>8} {'count':>6}"]
        for low, count in figures[label].bins:
            lines.append(f"{low:8.1f} {low + BIN_MV:8.1f} {count:6d}  {'#' * count}".rstrip())

    largest = max(study.cpu_s.values())
    lines += ["", f"cpu {study.total_cpu_s:.1f} s in {study.runs} ngspice runs, "
                  f"{study.total_cpu_s / study.runs:.1f} s per run, largest {largest:.1f} s"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def with_trim(core, trim_ff, directory):
    """The core on a copy of its netlist with the trim stand-in on xp and xn and no other load."""
    try:
        path, _ = loads.loaded(core.netlist, directory, trim_ff, {"xp": 0.0, "xn": 0.0}, suffix="")
    except loads.LoadError as error:
        raise OffsetError(str(error)) from None
    return Core(core.label, path, core.design_mv)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.offset",
                                     description="Fixed-seed offset Monte Carlo of comparator cores.")
    parser.add_argument("cores", nargs="+", metavar="NETLIST:THRESHOLD_MV",
                        help="core netlist and its design threshold in mV")
    parser.add_argument("--seeds", type=Path, required=True, help="seed file, one integer a line")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs side by side")
    parser.add_argument("--window", type=float, default=HALF_WINDOW_MV, help="half search window in mV")
    parser.add_argument("--resolution", type=float, default=RESOLUTION_MV, help="mV")
    parser.add_argument("--run", type=Path, default=Path("build/core/offset"))
    parser.add_argument("--keep-undecided", action="store_true",
                        help="list seeds that do not flip (one core only) and exit 1 after the report")
    parser.add_argument("--trim", type=float, default=None,
                        help="fF of trim stand-in added on xp and xn, for extracted netlists")
    args = parser.parse_args(argv)

    # A stale summary must not outlive a failed run.
    out = args.run / "summary.txt"
    out.unlink(missing_ok=True)

    try:
        cores = [parse_core(text) for text in args.cores]
        if args.trim is not None:
            cores = [with_trim(core, args.trim, args.run / "trimmed") for core in cores]
        seeds = read_seeds(args.seeds)
        study = monte_carlo(cores, seeds, args.run, args.jobs, args.window, args.resolution,
                            keep_undecided=args.keep_undecided)
        text = report(study, args.seeds, args.window, args.resolution)
    except OffsetError as error:
        print(f"offset Monte Carlo failed: {error}", file=sys.stderr)
        return 1

    args.run.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    print(f"written to {out}")
    if study.undecided:
        print(f"{len(study.undecided)} seed(s) did not flip: {', '.join(map(str, sorted(study.undecided)))}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
