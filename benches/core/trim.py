# ---------------------------------------------------------------------------
# trim.py  trim sensitivity and the trim load it implies
# ---------------------------------------------------------------------------

import argparse
import functools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches.core import loads
from benches.threshold import cores as kinds
from benches.threshold import search
from benches.threshold.search import CORNERS

# ---------------------------------------------------------------------------
# Trim array
# ---------------------------------------------------------------------------
# Two complementary arrays of binary units, one on xp and one on xn, share a
# 7-bit offset-binary code. Every unit is switched to VSS by a minimum nfet,
# whose series junction capacitance (drawn, 0.42 um) is the off load.

WEIGHTS = (0.5, 1, 2, 4, 8, 16, 32)
SWITCH_FF = 0.406
CODES = 2 ** len(WEIGHTS)

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------

DELTA_FF = 4.0          # imbalance of the outer copies, xp minus xn
HALF_WINDOW_MV = 150.0
RESOLUTION_MV = 0.25
START_FF = 6.0
TOLERANCE_FF = 0.1
ITERATIONS = 6
CORNER = "ss_cold"
STEP_CORNER = "ff_hot"

SUFFIXES = {
    #  copy      suffix          imbalance sign
    "plus":    ("_trim_plus",    1),
    "zero":    ("_trim_zero",    0),
    "minus":   ("_trim_minus",  -1),
}


class TrimError(RuntimeError):
    pass


@dataclass
class Array:
    lsb_step_ff: float
    switch_ff: float
    units: tuple            # Cu of each bit, LSB first (fF)

    @property
    def on(self):
        return tuple(self.units)

    @property
    def off(self):
        return tuple(unit * self.switch_ff / (unit + self.switch_ff) for unit in self.units)

    @property
    def steps(self):
        """On minus off of each bit (fF)."""
        return tuple(on - off for on, off in zip(self.on, self.off))

    @property
    def load_ff(self):
        """Load of both arrays together, the same at every code."""
        return sum(self.on) + sum(self.off)

    @property
    def node_ff(self):
        return self.load_ff / 2

    @property
    def range_ff(self):
        """Imbalance at either end of the code range (plus or minus)."""
        return sum(self.steps)


def minimum_switch_array(lsb_step, switch=SWITCH_FF):
    """Array with a minimum switch on every bit and units sized for binary steps."""
    if not lsb_step > 0:
        raise TrimError(f"LSB step {lsb_step} fF must be positive")
    if not switch > 0:
        raise TrimError(f"switch capacitance {switch} fF must be positive")

    # on - on Csw / (on + Csw) = step, solved for on
    units = []
    for weight in WEIGHTS:
        step = weight * lsb_step
        units.append((step + math.sqrt(step * step + 4 * step * switch)) / 2)
    return Array(lsb_step, switch, tuple(units))


def lsb_for_range(range_mv, slope_mv_per_ff):
    """LSB step (fF) whose full-code imbalance moves the threshold by range_mv."""
    if not range_mv > 0:
        raise TrimError(f"trim range {range_mv} mV must be positive")
    if not slope_mv_per_ff > 0:
        raise TrimError(f"slope {slope_mv_per_ff} mV per fF must be positive")
    return range_mv / (slope_mv_per_ff * sum(WEIGHTS))


def largest_step(steps):
    """Largest imbalance change between adjacent codes, as (lower code, fF).

    From code k to k + 1 the lowest clear bit j of k sets and the bits below
    it clear, so the imbalance moves by twice the step of bit j less the steps
    below it. The first code wins a tie.
    """
    if len(steps) != len(WEIGHTS):
        raise TrimError(f"{len(steps)} bit steps given, the array has {len(WEIGHTS)} bits")
    found = None
    for code in range(CODES - 1):
        bit = (~code & (code + 1)).bit_length() - 1
        step = 2 * (steps[bit] - sum(steps[:bit]))
        if found is None or step > found[1]:
            found = (code, step)
    return found


# ---------------------------------------------------------------------------
# Sensitivity
# ---------------------------------------------------------------------------

@dataclass
class Sensitivity:
    corner: str
    base_ff: float
    delta_ff: float
    slope_mv_per_ff: float
    zero_mv: float
    cpu_s: float
    results: dict = field(default_factory=dict)


def slope(plus, minus, delta_ff):
    """Threshold shift per fF of imbalance from the searches at +delta and -delta.

    More load on xp must raise the threshold. The slower fall of xp delays the
    fall of rn, whose latch nfet has its source on xp, so INP must rise to keep
    the decision balanced. The two search intervals must not overlap, because
    an overlap leaves the sign of the shift undecided.
    """
    if plus.low_mv < minus.high_mv:
        raise TrimError(
            f"the threshold does not rise with load on xp: {plus.low_mv:.3f} to {plus.high_mv:.3f} mV "
            f"at +{delta_ff:g} fF, {minus.low_mv:.3f} to {minus.high_mv:.3f} mV at -{delta_ff:g} fF")
    return (plus.threshold_mv - minus.threshold_mv) / (2 * delta_ff)


def copies(netlist, directory, threshold_mv, base_ff, delta_ff, half_window_mv, extracted=False):
    """Search cores of three loaded copies of one core netlist, with the allowances of its kind.

    An extracted netlist holds its own wiring and takes the trim loads alone.
    """
    # off centre, so that no bisection step lands on the expected threshold
    window = (threshold_mv - half_window_mv - 0.5, threshold_mv + half_window_mv - 0.5)
    try:
        allowances = {} if extracted else kinds.wiring(netlist)
    except kinds.KindError as error:
        raise TrimError(str(error)) from None
    cores = []
    for label, (suffix, sign) in SUFFIXES.items():
        wiring = dict(allowances)
        wiring["xp"] = wiring.get("xp", 0.0) + base_ff + sign * delta_ff / 2
        wiring["xn"] = wiring.get("xn", 0.0) + base_ff - sign * delta_ff / 2
        try:
            path, cell = loads.loaded(netlist, directory, trim_ff=0.0, wiring=wiring, suffix=suffix)
            cores.append(search.Core(label, path, window, cell))
        except (loads.LoadError, search.SearchError) as error:
            raise TrimError(str(error)) from None
    return cores


def sensitivity(netlist, threshold_mv, corner, base_ff, delta_ff, run_dir, half_window_mv=HALF_WINDOW_MV,
                resolution_mv=RESOLUTION_MV, ngspice="ngspice", extracted=False):
    if corner not in CORNERS:
        raise TrimError(f"unknown corner {corner!r}, known: {', '.join(CORNERS)}")
    if not delta_ff > 0:
        raise TrimError(f"imbalance {delta_ff} fF must be positive")
    if base_ff < delta_ff / 2:
        raise TrimError(f"base load {base_ff:g} fF is less than half the imbalance of {delta_ff:g} fF")

    run_dir = Path(run_dir)
    cores = copies(netlist, run_dir, threshold_mv, base_ff, delta_ff, half_window_mv, extracted)
    try:
        run = search.search(cores, run_dir, corner, resolution_mv=resolution_mv, ngspice=ngspice)
    except search.SearchError as error:
        raise TrimError(f"threshold search at {corner}, {base_ff:g} fF a node: {error}") from None

    results = run.results
    value = slope(results["plus"], results["minus"], delta_ff)
    return Sensitivity(corner, base_ff, delta_ff, value, results["zero"].threshold_mv, run.cpu_s, results)


# ---------------------------------------------------------------------------
# Trim load
# ---------------------------------------------------------------------------

@dataclass
class Iteration:
    number: int
    base_ff: float
    slope_mv_per_ff: float
    zero_mv: float
    array: Array
    cpu_s: float

    @property
    def change_ff(self):
        return self.array.node_ff - self.base_ff


@dataclass
class TrimLoad:
    corner: str
    range_mv: float
    iterations: list
    step_corner: str
    step_slope_mv_per_ff: float
    step_code: int
    step_ff: float
    step_cpu_s: float

    @property
    def final(self):
        return self.iterations[-1]

    @property
    def array(self):
        return self.final.array

    @property
    def base_ff(self):
        return self.array.node_ff

    @property
    def step_mv(self):
        return self.step_slope_mv_per_ff * self.step_ff

    @property
    def cpu_s(self):
        return sum(item.cpu_s for item in self.iterations) + self.step_cpu_s


def next_base(done):
    """Base load of the next iteration.

    The first step takes the array's own load. Later steps are secant steps on
    the change T' - T, because the slope falls so fast with load that the plain
    step contracts by only about 0.6 (ss_cold, 100 mV) and would need nine or
    more iterations from 6 fF.
    """
    last = done[-1]
    if len(done) < 2:
        return last.array.node_ff
    before = done[-2]
    turn = last.change_ff - before.change_ff
    if turn == 0:
        return last.array.node_ff
    return last.base_ff - last.change_ff * (last.base_ff - before.base_ff) / turn


def trim_load(netlist, threshold_mv, range_mv, corner=CORNER, switch_ff=SWITCH_FF, run_dir="build/core/trim",
              start_ff=START_FF, delta_ff=DELTA_FF, resolution_mv=RESOLUTION_MV, iterations=ITERATIONS,
              step_corner=STEP_CORNER, measure=sensitivity, ngspice="ngspice", report=None):
    """Constant trim load per integration node at which the array it needs gives range_mv."""
    if not range_mv > 0:
        raise TrimError(f"trim range {range_mv} mV must be positive")
    if iterations < 1:
        raise TrimError("at least one iteration is needed")
    run_dir = Path(run_dir)

    # fixed point of base load, slope, LSB step and array load
    done = []
    base = start_ff
    for number in range(1, iterations + 1):
        found = measure(netlist, threshold_mv, corner, base, delta_ff, run_dir / f"iteration_{number}",
                        resolution_mv=resolution_mv, ngspice=ngspice)
        array = minimum_switch_array(lsb_for_range(range_mv, found.slope_mv_per_ff), switch_ff)
        done.append(Iteration(number, base, found.slope_mv_per_ff, found.zero_mv, array, found.cpu_s))
        if report:
            report(done[-1])
        if abs(done[-1].change_ff) < TOLERANCE_FF:
            break
        base = next_base(done)
    else:
        raise TrimError(f"no fixed point in {iterations} iterations, the last one moved the load by "
                        f"{done[-1].change_ff:+.3f} fF")

    # largest code step at the fast corner
    array = done[-1].array
    fast = measure(netlist, threshold_mv, step_corner, array.node_ff, delta_ff, run_dir / step_corner,
                   resolution_mv=resolution_mv, ngspice=ngspice)
    code, step = largest_step(array.steps)
    return TrimLoad(corner, range_mv, done, step_corner, fast.slope_mv_per_ff, code, step, fast.cpu_s)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def core_spec(text):
    """NETLIST:THRESHOLD, the threshold in mV."""
    netlist, _, value = text.rpartition(":")
    if not netlist:
        raise TrimError(f"core {text!r} needs a threshold, as NETLIST:THRESHOLD")
    try:
        return Path(netlist), float(value)
    except ValueError:
        raise TrimError(f"core {text!r}: the threshold must be a number of mV") from None


def heading():
    return (f"{'iteration':>9} {'T fF':>7} {'slope mV/fF':>12} {'zero mV':>8} {'LSB fF':>7} "
            f"{'range fF':>9} {'T next fF':>10} {'change fF':>10} {'cpu s':>7}")


def row(item):
    array = item.array
    return (f"{item.number:9d} {item.base_ff:7.3f} {item.slope_mv_per_ff:12.3f} {item.zero_mv:8.2f} "
            f"{array.lsb_step_ff:7.4f} {array.range_ff:9.3f} {array.node_ff:10.3f} {item.change_ff:+10.3f} "
            f"{item.cpu_s:7.1f}")


def summary(result):
    array = result.array
    lines = [
        f"trim load {result.base_ff:.3f} fF a node ({array.load_ff:.3f} fF both arrays), "
        f"slope {result.final.slope_mv_per_ff:.3f} mV per fF at {result.corner}",
        f"LSB step {array.lsb_step_ff:.4f} fF, full code +/-{array.range_ff:.3f} fF "
        f"= +/-{array.range_ff * result.final.slope_mv_per_ff:.1f} mV, switch {array.switch_ff:g} fF",
        "",
        f"{'bit':>3} {'weight':>6} {'Cu fF':>7} {'off fF':>7} {'step fF':>8}",
    ]
    for bit, (weight, on, off, step) in enumerate(zip(WEIGHTS, array.on, array.off, array.steps)):
        lines.append(f"{bit:3d} {weight:6g} {on:7.3f} {off:7.3f} {step:8.4f}")
    lines += [
        "",
        f"largest step {result.step_ff:.4f} fF (code {result.step_code} to {result.step_code + 1}), "
        f"slope {result.step_slope_mv_per_ff:.3f} mV per fF at {result.step_corner}: "
        f"{result.step_mv:.2f} mV at {result.step_corner}",
        f"cpu {result.cpu_s:.1f} s in {len(result.iterations) + 1} ngspice runs",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.trim",
                                     description="Trim sensitivity of a core and the trim load it implies.")
    parser.add_argument("core", metavar="NETLIST:THRESHOLD", help="core netlist and its threshold in mV")
    parser.add_argument("--range", type=float, required=True, dest="range_mv",
                        help="threshold shift at either end of the code range, mV")
    parser.add_argument("--corner", default=CORNER, choices=sorted(CORNERS))
    parser.add_argument("--switch", type=float, default=SWITCH_FF, help="series switch capacitance, fF")
    parser.add_argument("--start", type=float, default=START_FF, help="first trim load a node, fF")
    parser.add_argument("--delta", type=float, default=DELTA_FF, help="imbalance of the slope copies, fF")
    parser.add_argument("--resolution", type=float, default=RESOLUTION_MV, help="mV")
    parser.add_argument("--run", type=Path, default=Path("build/core/trim"))
    parser.add_argument("--extracted", action="store_true",
                        help="the netlist is extracted, so it takes the trim loads and no wiring allowance")
    args = parser.parse_args(argv)

    try:
        netlist, threshold_mv = core_spec(args.core)
        print(heading())
        measure = functools.partial(sensitivity, extracted=args.extracted)
        result = trim_load(netlist, threshold_mv, args.range_mv, args.corner, args.switch, args.run,
                           args.start, args.delta, args.resolution, measure=measure,
                           report=lambda item: print(row(item), flush=True))
    except TrimError as error:
        print(f"trim load failed: {error}", file=sys.stderr)
        return 1

    print()
    print("\n".join(summary(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
