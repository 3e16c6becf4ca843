# ---------------------------------------------------------------------------
# sweep.py  core sizing sweep against the energy and delay budget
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
from oriel.compiler import core
from oriel.netlist import spice

GENERATOR = "benches.core.sweep"
ENERGY_CORNER = bench.ENERGY_CORNER
DELAY_CORNERS = bench.DELAY_CORNERS
HALF_WINDOW_MV = 60.0

# ---------------------------------------------------------------------------
# Variants: size overrides on the landed table (w, l, fingers in nm)
# ---------------------------------------------------------------------------
# Every round is given against the table that the sizing started from, so
# that a round gives the same cores after the bank's table has moved on.

LANDED = {
    "input":        (1000,  300,  4),
    "tail":         (1500,  250,  2),
    "latch_n":      (1000,  150,  1),
    "latch_p":      (1000,  150,  1),
    "reset":        ( 420,  150,  1),
    "clock1_n":     ( 420,  250,  1),
    "clock1_p":     ( 840,  150,  1),
    "clock2_n":     ( 840,  150,  1),
    "clock2_p":     (1260,  250,  2),
    "buffer_n":     ( 840,  150,  1),
    "buffer_p":     ( 420,  250,  1),
    "nor_n":        ( 420,  250,  1),
    "nor_p":        (1260,  250,  1),
    "out_n":        ( 420,  250,  1),
    "out_p":        ( 840,  250,  1),
    "unbalance_dummy": (1000, 300, 4),
    "trim_room":    (12000,   0,  0),
}

# Idle-off NMOS leak a few pA per um at L = 0.15 um at ff_room and PMOS a few
# pA per um from L = 0.20 um, so the rounds after the first shorten them.
SHORT = {
    "clock1_n":  ( 420, 150, 1),
    "clock2_p":  (1000, 200, 2),
    "tail":      (1000, 150, 2),
    "buffer_p":  ( 420, 200, 1),
    "nor_n":     ( 420, 200, 1),
    "nor_p":     (1000, 200, 1),
    "out_n":     ( 420, 150, 1),
    "out_p":     ( 840, 200, 1),
}
ROUND3 = dict(SHORT, input=(1500, 200, 4), buffer_n=(420, 150, 1), latch_n=(840, 150, 1), latch_p=(630, 150, 1))
ROUND4 = dict(ROUND3, tail=(1500, 150, 2), buffer_p=(630, 200, 1))
ROUND5 = dict(ROUND4, input=(1000, 300, 4), nor_p=(1260, 200, 1), out_n=(630, 150, 1))

# pair of 1.8 um2 (offset sigma 9.8 mV in 50 tt_mm seeds), one-finger clock
# stage 2 and a least 0 mV dummy
ROUND6 = dict(ROUND4, input=(1500, 300, 4), clock2_p=(1260, 200, 1), clock2_n=(420, 150, 1), out_p=(630, 200, 1),
              unbalance_dummy=(420, 300, 4))

# least output stage and clock buffer that still drive their loads
LEAST_OUTPUT = dict(buffer_n=(420, 150, 1), buffer_p=(420, 200, 1), nor_n=(420, 200, 1), nor_p=(840, 200, 1),
                    out_n=(420, 150, 1), out_p=(630, 200, 1))
LEAST_CLOCK = dict(clock1_p=(420, 150, 1), clock2_n=(420, 150, 1), clock2_p=(1000, 200, 1), tail=(1000, 150, 2))


def _on(base, **changes):
    return dict(base, **changes)


SETS = {
    "round1": {
        "landed":       {},
        "tail_w1_l15":  {"tail": (1000, 150, 2)},
        "tail_l15":     {"tail": (1500, 150, 2)},
        "ck2p_1":       {"clock2_p": (1260, 250, 1)},
        "ck_small":     {"clock2_p": (1260, 250, 1), "clock2_n": (420, 150, 1), "clock1_p": (420, 150, 1)},
        "nor_small":    {"nor_p": (840, 250, 1)},
        "out_small":    {"out_p": (630, 250, 1), "out_n": (420, 250, 1)},
        "buf_small":    {"buffer_n": (420, 150, 1)},
        "latch_small":  {"latch_n": (840, 150, 1), "latch_p": (630, 150, 1)},
        "latch_big":    {"latch_n": (1500, 150, 1), "latch_p": (1000, 150, 1)},
        "in_narrow":    {"input": (750, 400, 4)},
        "in_wide":      {"input": (1500, 200, 4)},
    },
    "round2": {
        "short":        SHORT,
        "short_ck1":    _on(SHORT, clock2_p=(840, 200, 1), clock2_n=(420, 150, 1), clock1_p=(420, 150, 1)),
        "short_ck2":    _on(SHORT, clock2_p=(1000, 200, 1), clock2_n=(420, 150, 1)),
        "short_tail7":  _on(SHORT, tail=(700, 150, 2)),
        "short_nor":    _on(SHORT, nor_p=(840, 200, 1)),
        "short_out":    _on(SHORT, out_p=(630, 200, 1)),
        "short_buf":    _on(SHORT, buffer_n=(420, 150, 1)),
        "short_latch":  _on(SHORT, latch_n=(840, 150, 1), latch_p=(630, 150, 1)),
        "short_inw":    _on(SHORT, input=(1500, 200, 4)),
    },
    "round3": {
        "r3":           ROUND3,
        "r3_norn6":     _on(ROUND3, nor_n=(630, 200, 1)),
        "r3_outp":      _on(ROUND3, out_p=(1260, 200, 1), out_n=(630, 150, 1)),
        "r3_bufp":      _on(ROUND3, buffer_p=(630, 200, 1)),
        "r3_bufn":      _on(ROUND3, buffer_n=(840, 150, 1)),
        "r3_tail15":    _on(ROUND3, tail=(1500, 150, 2)),
        "r3_latchn":    _on(ROUND3, latch_n=(1260, 150, 1)),
        "r3_latchp":    _on(ROUND3, latch_p=(1000, 150, 1)),
        "r3_in3":       _on(ROUND3, input=(1200, 250, 4)),
        "r3_norp":      _on(ROUND3, nor_p=(630, 200, 1)),
        "r3_ck":        _on(ROUND3, clock2_p=(1000, 200, 1), clock2_n=(420, 150, 1)),
    },
    "round4": {
        "r4":           ROUND4,
        "r4_norp13":    _on(ROUND4, nor_p=(1260, 200, 1)),
        "r4_norp15":    _on(ROUND4, nor_p=(1500, 200, 1)),
        "r4_outn":      _on(ROUND4, out_n=(630, 150, 1)),
        "r4_outp6":     _on(ROUND4, out_p=(630, 200, 1)),
        "r4_ck1":       _on(ROUND4, clock2_p=(1260, 200, 1), clock2_n=(420, 150, 1)),
        "r4_tail2":     _on(ROUND4, tail=(2000, 150, 2)),
    },
    "round5": {
        "r5":           ROUND5,
        "r5_tail2":     _on(ROUND5, tail=(2000, 150, 2)),
        "r5_in25":      _on(ROUND5, input=(1000, 250, 4)),
        "r5_in25w":     _on(ROUND5, input=(1200, 250, 4)),
        "r5_ck1":       _on(ROUND5, clock2_p=(1260, 200, 1), clock2_n=(420, 150, 1)),
        "r5_dummy":     _on(ROUND5, unbalance_dummy=(420, 300, 4)),
    },
    "round6": {
        "r6":           ROUND6,
        "r6_outn":      _on(ROUND6, out_n=(630, 150, 1)),
        "r6_tail2":     _on(ROUND6, tail=(2000, 150, 2)),
        "r6_outn_tail2": _on(ROUND6, out_n=(630, 150, 1), tail=(2000, 150, 2)),
        "r6_norp13":    _on(ROUND6, nor_p=(1260, 200, 1)),
        "r6_latchp":    _on(ROUND6, latch_p=(840, 150, 1)),
        "chosen":       _on(ROUND6, out_n=(630, 150, 1), tail=(2000, 150, 2), clock1_p=(420, 150, 1)),
    },
    "attempts": {
        "chosen":       _on(ROUND6, out_n=(630, 150, 1), tail=(2000, 150, 2), clock1_p=(420, 150, 1)),
        "a1_output":    _on(ROUND6, **dict(LEAST_OUTPUT, tail=(2000, 150, 2), clock1_p=(420, 150, 1))),
        "a2_clock":     _on(ROUND6, **dict(LEAST_CLOCK, out_n=(630, 150, 1))),
        "a3_both":      _on(ROUND6, **dict(LEAST_OUTPUT, **LEAST_CLOCK)),
    },
    "floor": {
        "least_output": _on(ROUND4, **LEAST_OUTPUT),
        "least_clock":  _on(ROUND4, **LEAST_CLOCK),
        "least_both":   _on(ROUND4, **LEAST_OUTPUT, **LEAST_CLOCK),
        "least_pair":   _on(ROUND4, **LEAST_OUTPUT, **LEAST_CLOCK, input=(1000, 300, 4),
                            unbalance_dummy=(420, 300, 4)),
    },
}


class SweepError(RuntimeError):
    pass


@dataclass
class Point:
    name: str
    overrides: dict
    energy: bench.Budget = None
    delays: dict = field(default_factory=dict)      # corner: Budget
    thresholds: dict = field(default_factory=dict)  # corner: searched threshold (mV)
    failure: str = ""

    @property
    def energy_fj(self):
        return self.energy.energy_fj if self.energy else None

    @property
    def delay_ns(self):
        """Worst clock-to-output delay over the delay corners."""
        if self.failure or not self.delays:
            return None
        return max(found.delay_ns for found in self.delays.values())

    @property
    def margin_ns(self):
        """Least time from the decision to the falling clock over the delay corners."""
        if self.failure or not self.delays:
            return None
        return min(found.decision_margin_ns for found in self.delays.values())


def sizes_of(overrides, base=None):
    base = dict(LANDED if base is None else base)
    for role, value in overrides.items():
        if role not in base:
            raise SweepError(f"unknown device role {role!r}")
        if len(value) != 3 or not all(isinstance(number, int) and number >= 0 for number in value):
            raise SweepError(f"{role}: size {value!r} must be three whole numbers of nm (w, l, fingers)")
        base[role] = tuple(value)
    return base


def netlist(name, overrides, directory, unbalance=None, form=cmpbank.FORM):
    """Schematic netlist of one sweep core; the 0 mV core unless unbalance is given."""
    sizes = sizes_of(overrides)
    cell = f"sw_{name}"
    text = spice.subcircuit(core.core(cell, sizes, unbalance, form).circuit(), GENERATOR)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{cell}.spice"
    path.write_text(text)
    return path


def measure(name, overrides, run_dir, trim_ff=loads.SWEEP_TRIM_FF, corners=(ENERGY_CORNER,) + DELAY_CORNERS,
            threshold_mv=0.0, unbalance=None):
    """Budget runs of one variant about its searched threshold at each corner.

    A failed run is kept as the point's failure.
    """
    run_dir = Path(run_dir) / name
    point = Point(name, overrides)
    try:
        path = netlist(name, overrides, run_dir, unbalance)
        loaded, cell = loads.loaded(path, run_dir / "loaded", trim_ff)
        window = (threshold_mv - HALF_WINDOW_MV - 0.5, threshold_mv + HALF_WINDOW_MV - 0.5)
        for corner in corners:
            searched = search.search([search.Core(name, loaded, window, cell)], run_dir / corner / "search", corner)
            point.thresholds[corner] = searched.results[name].threshold_mv
            found = bench.budget(path, point.thresholds[corner], run_dir / corner, corner, trim_ff)
            if corner == ENERGY_CORNER:
                point.energy = found
            if corner in DELAY_CORNERS:
                point.delays[corner] = found
    except (bench.BudgetError, loads.LoadError, search.SearchError, SweepError, ValueError) as error:
        point.failure = str(error)
    return point


def run(variants, run_dir, jobs=2, trim_ff=loads.SWEEP_TRIM_FF, corners=(ENERGY_CORNER,) + DELAY_CORNERS):
    if not variants:
        raise SweepError("no variant to run")
    if jobs < 1:
        raise SweepError(f"{jobs} jobs, at least one is needed")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure, name, overrides, run_dir, trim_ff, corners)
                   for name, overrides in variants.items()]
        return [future.result() for future in futures]


# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

def meets(point, energy_fj=bench.ENERGY_TARGET_FJ, delay_ns=bench.DELAY_TARGET_NS):
    """True when the point holds the energy and delay targets and decides inside the evaluation phase."""
    if point.failure or point.energy is None or not point.delays:
        return False
    return point.energy_fj <= energy_fj and point.delay_ns <= delay_ns and point.margin_ns >= 0


def excess(point, energy_fj=bench.ENERGY_TARGET_FJ, delay_ns=bench.DELAY_TARGET_NS):
    """Sum of the fractions by which a point exceeds its targets, for ranking misses."""
    over = max(0.0, point.energy_fj / energy_fj - 1) + max(0.0, point.delay_ns / delay_ns - 1)
    return over + max(0.0, -point.margin_ns) / delay_ns


def best(points, energy_fj=bench.ENERGY_TARGET_FJ, delay_ns=bench.DELAY_TARGET_NS):
    """The least energy of the points that hold the delay target and decide in time.

    The second value tells whether that point also holds the energy target.
    Where no point holds the delay, the least summed excess is taken.
    """
    measured = [point for point in points if not point.failure and point.energy and point.delays]
    if not measured:
        raise SweepError("no variant was measured, every run failed")
    timely = [point for point in measured if point.delay_ns <= delay_ns and point.margin_ns >= 0]
    if timely:
        chosen = min(timely, key=lambda point: (point.energy_fj, point.delay_ns))
        return chosen, meets(chosen, energy_fj, delay_ns)
    return min(measured, key=lambda point: (excess(point, energy_fj, delay_ns), point.energy_fj)), False


def table(points):
    rows = [f"{'variant':<16} {'energy fJ':>9} {'int':>6} {'reg':>6} {'out':>6} {'clock':>6} "
            + " ".join(f"{corner + ' ns':>11}" for corner in DELAY_CORNERS) + f" {'margin ns':>9} {'offset mV':>9}"]
    for point in points:
        if point.failure:
            rows.append(f"{point.name:<16} failed: {point.failure}")
            continue
        groups = point.energy.groups if point.energy else {}
        shown = [f"{groups.get(group, float('nan')):6.1f}" for group in bench.GROUPS]
        delays = [f"{point.delays[c].delay_ns:11.3f}" if c in point.delays else f"{'':>11}" for c in DELAY_CORNERS]
        energy = f"{point.energy_fj:9.1f}" if point.energy else f"{'':>9}"
        margin = f"{point.margin_ns:9.3f}" if point.delays else f"{'':>9}"
        offsets = list(point.thresholds.values())
        offset = f"{max(offsets, key=abs):9.2f}" if offsets else f"{'':>9}"
        rows.append(f"{point.name:<16} {energy} {' '.join(shown)} {' '.join(delays)} {margin} {offset}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.sweep",
                                     description="Sizing sweep of the 0 mV core with its load allowances.")
    parser.add_argument("sets", nargs="+", choices=sorted(SETS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--trim", type=float, default=loads.SWEEP_TRIM_FF, help="fF of trim load on each integration node")
    parser.add_argument("--run", type=Path, default=Path("build/core/sweep"))
    args = parser.parse_args(argv)
    variants = {}
    for name in args.sets:
        variants.update(SETS[name])
    try:
        points = run(variants, args.run, args.jobs, args.trim)
        chosen, passing = best(points)
    except SweepError as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(points)))
    verdict = "meets every target" if passing else "misses a target"
    print(f"best: {chosen.name} ({verdict})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
