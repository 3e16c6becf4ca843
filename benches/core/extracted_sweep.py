# ---------------------------------------------------------------------------
# extracted_sweep.py  sizing sweep of the stacked core on extracted layouts
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from benches.core import budget as bench
from benches.core import characterise, loads
from benches.threshold import fitdata, search
from blocks import build, cmpbank
from oriel.checks import capacitance
from oriel.compiler import core
from oriel.sizing import threshold as equation

GENERATOR = "benches.core.extracted_sweep"
ENERGY_CORNER = "ff_hot"
DELAY_CORNER = "ss_cold"
HALF_WINDOW_MV = 40.0
MU_HALF_WINDOW_MV = 200.0
TRIM_FF = 3.4
ENERGY_TARGET_FJ = 160.0
DELAY_TARGET_NS = 1.25
MARGIN_NS = 0.2
# Only the trim stand-in is added: the extraction holds the wiring.
EXTRACTED = {"xp": 0.0, "xn": 0.0}

# ---------------------------------------------------------------------------
# Rounds: size overrides (w, l in nm) on the table the sizing started from
# ---------------------------------------------------------------------------

START = {
    "input":       (1500,  300),
    "tail":        (1500,  150),
    "dummy":       ( 420,     ),
    "latch_n":     ( 420,  150),
    "latch_p":     ( 420,  150),
    "reset":       ( 420,  150),
    "buffer_n":    ( 420,  200),
    "buffer_p":    ( 420,  200),
    "nor_n_in":    ( 420,  150),
    "nor_n_cross": ( 420,  200),
    "nor_p_in":    ( 420,  150),
    "nor_p_cross": ( 420,  200),
    "out_n":       ( 420,  200),
    "out_p":       ( 420,  200),
    "nand_p_in":   ( 420,  200),
    "nand_p_cross": ( 420,  200),
    "nand_n_in":   ( 420,  150),
    "nand_n_cross": ( 420,  150),
    "trim_room":   (12000,    ),
}

# NAND output stage with the latch at 0.84 um, from round 3 on
LATCHN = dict(latch="nand", latch_n=(840, 150), latch_p=(840, 150), nand_p_in=(840, 200))

# round 5's least delay with an input pair of 0.9 um2
ROUND6 = dict(LATCHN, input=(3000, 300), tail=(2000, 150), latch_n=(630, 150), latch_p=(630, 150),
              nand_p_in=(1260, 200), out_p=(840, 200))

# round 6's least delay
ROUND7 = dict(ROUND6, nand_n_in=(630, 150), nand_n_cross=(630, 150))

# round 7's choice, with larger input pairs for offset
ROUND8 = dict(ROUND7, tail=(1500, 150))

# the block table, for the cores with Mu
BLOCK = dict(cmpbank.STACKED_SIZES, latch=cmpbank.LATCH)

ROUNDS = {
    "round1": {
        "start":       {},
        "tail_10":     {"tail": (1000, 150)},
        "in_10":       {"input": (1000, 300), "tail": (1000, 150)},
        "in_l20":      {"input": (1500, 200)},
        "latch_63":    {"latch_n": (630, 150), "latch_p": (630, 150)},
        "latchn_84":   {"latch_n": (840, 150)},
        "bufp_84":     {"buffer_p": (840, 200)},
        "out_fast":    {"buffer_p": (840, 200), "nor_p_in": (840, 150), "nor_p_cross": (840, 200)},
        "nand":        {"latch": "nand"},
        "nand_tail10": {"latch": "nand", "tail": (1000, 150)},
        "nand_in10":   {"latch": "nand", "input": (1000, 300), "tail": (1000, 150)},
        "nand_l63":    {"latch": "nand", "latch_n": (630, 150), "latch_p": (630, 150)},
    },
    "round2": {
        "l84_b126":    {"latch_n": (840, 150), "latch_p": (840, 150), "buffer_p": (1260, 200)},
        "l84_b126_i2": {"latch_n": (840, 150), "latch_p": (840, 150), "buffer_p": (1260, 200),
                        "input": (1500, 200)},
        "l84_b126_t2": {"latch_n": (840, 150), "latch_p": (840, 150), "buffer_p": (1260, 200),
                        "tail": (2000, 150), "input": (2000, 300)},
        "l126_b126":   {"latch_n": (1260, 150), "latch_p": (840, 150), "buffer_p": (1260, 200)},
        "nand_l84":    {"latch": "nand", "latch_n": (840, 150), "latch_p": (840, 150),
                        "nand_p_in": (840, 200)},
        "nand_l84_i2": {"latch": "nand", "latch_n": (840, 150), "latch_p": (840, 150),
                        "nand_p_in": (840, 200), "input": (1500, 200)},
        "nand_l126":   {"latch": "nand", "latch_n": (1260, 150), "latch_p": (840, 150),
                        "nand_p_in": (840, 200)},
        "nand_l84_p12": {"latch": "nand", "latch_n": (840, 150), "latch_p": (840, 150),
                         "nand_p_in": (1260, 200), "nand_p_cross": (840, 200)},
    },
    "round3": {
        "n_w20l20":    {"latch": "nand", "input": (2000, 200), "tail": (2000, 150), "latch_n": (840, 150),
                        "latch_p": (840, 150), "nand_p_in": (840, 200)},
        "n_w20l20_t15": {"latch": "nand", "input": (2000, 200), "tail": (1500, 150), "latch_n": (840, 150),
                         "latch_p": (840, 150), "nand_p_in": (840, 200)},
        "n_w20l30":    {"latch": "nand", "input": (2000, 300), "tail": (2000, 150), "latch_n": (840, 150),
                        "latch_p": (840, 150), "nand_p_in": (840, 200)},
        "n_w25l20":    {"latch": "nand", "input": (2500, 200), "tail": (2500, 150), "latch_n": (840, 150),
                        "latch_p": (840, 150), "nand_p_in": (840, 200)},
        "n_w20l20_l126": {"latch": "nand", "input": (2000, 200), "tail": (2000, 150), "latch_n": (1260, 150),
                          "latch_p": (840, 150), "nand_p_in": (1260, 200)},
        "n_w15l15":    {"latch": "nand", "input": (1500, 150), "tail": (1500, 150), "latch_n": (840, 150),
                        "latch_p": (840, 150), "nand_p_in": (840, 200)},
        "n_w20l20_l63": {"latch": "nand", "input": (2000, 200), "tail": (2000, 150), "latch_n": (630, 150),
                         "latch_p": (630, 150), "nand_p_in": (840, 200)},
        "n_w20l20_o84": {"latch": "nand", "input": (2000, 200), "tail": (2000, 150), "latch_n": (840, 150),
                         "latch_p": (840, 150), "nand_p_in": (840, 200), "out_p": (840, 200)},
    },
    "round4": {
        "w25_o84":     {**LATCHN, "input": (2500, 200), "tail": (2500, 150), "out_p": (840, 200)},
        "w30_o84":     {**LATCHN, "input": (3000, 200), "tail": (3000, 150), "out_p": (840, 200)},
        "w30l30_o84":  {**LATCHN, "input": (3000, 300), "tail": (3000, 150), "out_p": (840, 200)},
        "w25_o126":    {**LATCHN, "input": (2500, 200), "tail": (2500, 150), "out_p": (1260, 200),
                        "out_n": (630, 200)},
        "w25_o84_p126": {**LATCHN, "input": (2500, 200), "tail": (2500, 150), "out_p": (840, 200),
                         "nand_p_in": (1260, 200), "nand_n_cross": (630, 150), "nand_n_in": (630, 150)},
        "w25_o84_l126": {**LATCHN, "input": (2500, 200), "tail": (2500, 150), "out_p": (840, 200),
                         "latch_n": (1260, 150), "latch_p": (1260, 150)},
        "w25t20_o84":  {**LATCHN, "input": (2500, 200), "tail": (2000, 150), "out_p": (840, 200)},
        "w20_o84_n63": {**LATCHN, "input": (2000, 200), "tail": (2000, 150), "out_p": (840, 200),
                        "nand_n_cross": (630, 150), "nand_n_in": (630, 150)},
    },
    "round5": {
        "l63":         {**LATCHN, "input": (2000, 200), "tail": (2000, 150), "latch_n": (630, 150),
                        "latch_p": (630, 150)},
        "l63_p126":    {**LATCHN, "input": (2000, 200), "tail": (2000, 150), "latch_n": (630, 150),
                        "latch_p": (630, 150), "nand_p_in": (1260, 200)},
        "l42_p126":    {**LATCHN, "input": (2000, 200), "tail": (2000, 150), "latch_n": (420, 150),
                        "latch_p": (420, 150), "nand_p_in": (1260, 200)},
        "w25l30_l63":  {**LATCHN, "input": (2500, 300), "tail": (2500, 150), "latch_n": (630, 150),
                        "latch_p": (630, 150), "nand_p_in": (1260, 200), "out_p": (840, 200)},
        "w30l30_l63":  {**LATCHN, "input": (3000, 300), "tail": (2500, 150), "latch_n": (630, 150),
                        "latch_p": (630, 150), "nand_p_in": (1260, 200), "out_p": (840, 200)},
        "w25l40_l63":  {**LATCHN, "input": (2500, 400), "tail": (2500, 150), "latch_n": (630, 150),
                        "latch_p": (630, 150), "nand_p_in": (1260, 200), "out_p": (840, 200)},
        "w30l30_t20":  {**LATCHN, "input": (3000, 300), "tail": (2000, 150), "latch_n": (630, 150),
                        "latch_p": (630, 150), "nand_p_in": (1260, 200), "out_p": (840, 200)},
        "w30l30_l42":  {**LATCHN, "input": (3000, 300), "tail": (2500, 150), "latch_n": (420, 150),
                        "latch_p": (420, 150), "nand_p_in": (1260, 200), "out_p": (840, 200)},
    },
    "round6": {
        "r6":          {**ROUND6},
        "r6_n63":      {**ROUND6, "nand_n_in": (630, 150), "nand_n_cross": (630, 150)},
        "r6_o126":     {**ROUND6, "out_p": (1260, 200), "out_n": (630, 200)},
        "r6_l42":      {**ROUND6, "latch_n": (420, 150), "latch_p": (420, 150)},
        "r6_w25":      {**ROUND6, "input": (2500, 300)},
        "r6_t15":      {**ROUND6, "tail": (1500, 150)},
        "r6_pc84":     {**ROUND6, "nand_p_cross": (840, 200)},
        "r6_in126":    {**ROUND6, "nand_p_in": (1680, 200), "nand_n_in": (630, 150), "nand_n_cross": (630, 150)},
    },
    "round7": {
        "r7_t15":      {**ROUND7, "tail": (1500, 150)},
        "r7_l42":      {**ROUND7, "latch_n": (420, 150), "latch_p": (420, 150)},
        "r7_t15_l42":  {**ROUND7, "tail": (1500, 150), "latch_n": (420, 150), "latch_p": (420, 150)},
        "r7_t15_o63":  {**ROUND7, "tail": (1500, 150), "out_p": (630, 200)},
    },
    "round8": {
        "r8_l40":      {**ROUND8, "input": (3000, 400)},
        "r8_w40":      {**ROUND8, "input": (4000, 300)},
        "r8_w35l35":   {**ROUND8, "input": (3500, 350)},
    },
    # cores with Mu at their own trim stand-in, a stronger tail or latch for
    # the delay that the larger stand-ins cost
    "round9": {
        "f0_block":    {**BLOCK, "core": "f0"},
        "f0_t20":      {**BLOCK, "core": "f0", "tail": (2000, 150)},
        "f0_t25":      {**BLOCK, "core": "f0", "tail": (2500, 150)},
        "f0_t20_l84":  {**BLOCK, "core": "f0", "tail": (2000, 150), "latch_n": (840, 150), "latch_p": (840, 150)},
        "f6_t20":      {**BLOCK, "core": "f6", "tail": (2000, 150)},
        "f4_t20":      {**BLOCK, "core": "f4", "tail": (2000, 150)},
    },
}


class SweepError(RuntimeError):
    pass


@dataclass
class Point:
    name: str
    sizes: dict
    wiring_ff: float = None              # extracted capacitance less VDD to VSS
    thresholds: dict = field(default_factory=dict)
    budgets: dict = field(default_factory=dict)
    failure: str = ""

    @property
    def energy_fj(self):
        found = self.budgets.get(ENERGY_CORNER)
        return found.energy_fj if found else None

    @property
    def delay_ns(self):
        found = self.budgets.get(DELAY_CORNER)
        return found.delay_ns if found else None

    @property
    def margin_ns(self):
        found = [b.decision_margin_ns for b in self.budgets.values()]
        return min(found) if found else None


def sizes_of(overrides, base=None):
    sizes = dict(START if base is None else base)
    for role, value in overrides.items():
        if role in ("latch", "core"):
            continue
        if role not in sizes:
            raise SweepError(f"unknown device role {role!r}")
        if len(value) != len(sizes[role]) or not all(isinstance(n, int) and n > 0 for n in value):
            raise SweepError(f"{role}: size {value!r} must be {len(sizes[role])} whole numbers of nm")
        sizes[role] = tuple(value)
    return sizes


def switching_wiring(path):
    """Extracted capacitance of a core less the part between VDD and VSS (fF)."""
    extraction = capacitance.read(path)
    return extraction.wiring_ff - extraction.net("VDD").ground_ff


def measure(name, overrides, run_dir, trim_ff=TRIM_FF, corners=(ENERGY_CORNER, DELAY_CORNER), base=None):
    """Draw, extract and measure one variant in its own folder; a failure is kept on the point."""
    run_dir = Path(run_dir) / name
    sizes = sizes_of(overrides, base)
    latch = overrides.get("latch", "nor")
    point = Point(name, sizes)
    cell = f"sw_{name}"
    try:
        unbalance, design = None, 0.0
        if "core" in overrides:
            table = {n: v for n, _, v in cmpbank.THRESHOLDS}
            if overrides["core"] not in table:
                raise SweepError(f"no comparator {overrides['core']!r} in the threshold table")
            design = table[overrides["core"]]
            unbalance = core.Unbalance(*equation.size_unbalance(design, *sizes["input"]))
            trim_ff = loads.trim_ff(overrides["core"])
        placement = build.stacked_core(cell, sizes, latch, unbalance)
        path = fitdata.extract(run_dir, {cell: placement}, jobs=1)[cell]
        point.wiring_ff = switching_wiring(path)
        loaded, loaded_cell = loads.loaded(path, run_dir / "loaded", trim_ff, EXTRACTED)
        half = HALF_WINDOW_MV if unbalance is None else MU_HALF_WINDOW_MV
        window = (design - half - 0.5, design + half - 0.5)
        for corner in corners:
            found = search.search([search.Core(name, loaded, window, loaded_cell)], run_dir / corner / "search",
                                  corner)
            threshold = found.results[name].threshold_mv
            point.thresholds[corner] = threshold
            point.budgets[corner] = decision(path, threshold, run_dir / corner, corner, trim_ff, name, latch)
    except (fitdata.ExtractError, search.SearchError, bench.BudgetError, characterise.CharacteriseError,
            loads.LoadError, capacitance.CapacitanceError, SweepError, ValueError) as error:
        point.failure = str(error)
    return point


DECISION = re.compile(r"^DECIDE\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


def decision(netlist, threshold_mv, run_dir, corner, trim_ff, label, latch="nor", cycles=characterise.CYCLES):
    """Energy, worst delay from the clock chain's input and least decision margin of one extracted core.

    The decision is the 50% rise of the first latch node to move (s or r
    after the buffers, a or b of the NAND latch), and its margin is taken to
    the 50% fall of CLK at the core's pin.
    """
    run_dir = Path(run_dir)
    path, cell = loads.loaded(netlist, run_dir, trim_ff, EXTRACTED, suffix="_decision")
    core = characterise.Core(label, path, threshold_mv, cell=cell)
    vdd = search.CORNERS[corner][1]
    extra = []
    for cycle in range(1, cycles):
        edge = characterise.expected_edge(core, cycle)
        low, high = characterise.cycle_window(cycle)
        node = {"nor": ("s", "r"), "nand": ("a", "b")}[latch][0 if edge == "rise" else 1]
        extra += [f"meas tran tdec_{cycle} when v(xcore0.{node})={vdd / 2:g} rise=1 from={low:g}n to={high:g}n",
                  f"meas tran tfall_{cycle} when v(clk0)={vdd / 2:g} fall=1 from={low:g}n to={high:g}n",
                  f"echo DECIDE {cycle} $&tdec_{cycle} $&tfall_{cycle}"]
    run = characterise.characterise([core], run_dir, corner, cycles, extra=extra)
    result = run.results[label]
    found = bench.Budget(label, corner, result.energy_fj)
    found.delay_ns = result.chain_worst_ns
    found.decision_margin_ns = least_margin(run.log.read_text(errors="replace"), cycles, f"{label} ({run.log})")
    return found


def least_margin(log, cycles, label):
    """Least time (ns) from a decision to the fall of CLK over the measured cycles of a bench log."""
    margins = {}
    for line in log.splitlines():
        if not line.startswith("DECIDE"):
            continue
        match = DECISION.match(line)
        try:
            cycle, decided, fell = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except (AttributeError, ValueError):
            raise SweepError(f"{label}: cannot parse bench line {line!r}") from None
        if cycle in margins:
            raise SweepError(f"{label}: cycle {cycle} is decided twice")
        margins[cycle] = (fell - decided) * 1e9
    expected = set(range(1, cycles))
    if set(margins) != expected:
        missing = sorted(expected - set(margins))
        raise SweepError(f"{label}: decisions of cycles {sorted(margins)} found, {missing} missing of "
                         f"{cycles - 1} expected")
    return min(margins.values())


def run(variants, run_dir, jobs=2, trim_ff=TRIM_FF, corners=(ENERGY_CORNER, DELAY_CORNER)):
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

def timely(point, delay_ns=DELAY_TARGET_NS, margin_ns=MARGIN_NS):
    return (not point.failure and point.delay_ns is not None and point.delay_ns <= delay_ns
            and point.margin_ns >= margin_ns)


def best(points, energy_fj=ENERGY_TARGET_FJ, delay_ns=DELAY_TARGET_NS, margin_ns=MARGIN_NS):
    """Least energy of the points that hold the delay and the decision margin, and whether it holds the energy.

    Where no point holds both, the point with the largest least margin is taken.
    """
    measured = [p for p in points if not p.failure and p.energy_fj is not None and p.delay_ns is not None]
    if not measured:
        raise SweepError("no variant was measured, every run failed")
    held = [p for p in measured if timely(p, delay_ns, margin_ns)]
    if held:
        chosen = min(held, key=lambda p: (p.energy_fj, p.delay_ns))
        return chosen, chosen.energy_fj <= energy_fj
    return max(measured, key=lambda p: (p.margin_ns, -p.energy_fj)), False


def table(points, corners=(ENERGY_CORNER, DELAY_CORNER)):
    rows = [f"{'variant':<12} {'wiring fF':>9} {'energy fJ':>9} {'delay ns':>9} {'margin ns':>9} "
            + " ".join(f"{c + ' mV':>11}" for c in corners)]
    for point in points:
        if point.failure:
            rows.append(f"{point.name:<12} failed: {point.failure}")
            continue
        thresholds = " ".join(f"{point.thresholds.get(c, float('nan')):11.2f}" for c in corners)
        rows.append(f"{point.name:<12} {point.wiring_ff:9.2f} {point.energy_fj:9.1f} {point.delay_ns:9.3f} "
                    f"{point.margin_ns:9.3f} {thresholds}")
    return rows


def block(run_dir, corners, trim_ff=TRIM_FF, jobs=3):
    """The block table's core at each corner, one corner a worker."""
    overrides = {"latch": cmpbank.LATCH}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure, f"block_{corner}", overrides, run_dir, trim_ff, (corner,),
                               cmpbank.STACKED_SIZES) for corner in corners]
        points = [future.result() for future in futures]
    merged = Point("block", dict(cmpbank.STACKED_SIZES))
    for point in points:
        if point.failure:
            merged.failure = merged.failure or point.failure
        merged.wiring_ff = point.wiring_ff
        merged.thresholds.update(point.thresholds)
        merged.budgets.update(point.budgets)
    return merged


def corner_table(point, corners):
    rows = [f"{'corner':<8} {'threshold mV':>12} {'energy fJ':>9} {'delay ns':>9} {'margin ns':>9}"]
    for corner in corners:
        found = point.budgets[corner]
        rows.append(f"{corner:<8} {point.thresholds[corner]:12.2f} {found.energy_fj:9.1f} {found.delay_ns:9.3f} "
                    f"{found.decision_margin_ns:9.3f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Sizing sweep of the stacked core, each variant drawn, "
                                                 "extracted by signoff and measured in its own folder.")
    parser.add_argument("rounds", nargs="*", metavar="ROUND", help=f"rounds of {', '.join(ROUNDS)}")
    parser.add_argument("--block", action="store_true",
                        help="measure the block table's core at --corners instead of the rounds")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_hot,fs,sf")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--trim", type=float, default=TRIM_FF, help="fF of trim stand-in on xp and xn")
    parser.add_argument("--run", type=Path, default=Path("build/core/extracted_sweep"))
    args = parser.parse_args(argv)
    if args.block:
        corners = args.corners.split(",")
        unknown = [corner for corner in corners if corner not in search.CORNERS]
        if unknown:
            print(f"sweep failed: unknown corner {unknown[0]}", file=sys.stderr)
            return 1
        point = block(args.run, corners, args.trim, args.jobs)
        if point.failure:
            print(f"block core failed: {point.failure}", file=sys.stderr)
            return 1
        print(f"block core, switching wiring {point.wiring_ff:.2f} fF")
        print("\n".join(corner_table(point, corners)))
        return 0
    if not args.rounds:
        parser.error("name at least one round, or --block")
    unknown = [name for name in args.rounds if name not in ROUNDS]
    if unknown:
        parser.error(f"unknown round {unknown[0]}, known: {', '.join(ROUNDS)}")
    variants = {}
    for name in args.rounds:
        variants.update(ROUNDS[name])
    try:
        points = run(variants, args.run, args.jobs, args.trim)
        chosen, passing = best(points)
    except SweepError as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(points)))
    verdict = "holds the energy target too" if passing else "misses a target"
    print(f"best: {chosen.name} ({verdict})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
