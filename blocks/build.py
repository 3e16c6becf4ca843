# ---------------------------------------------------------------------------
# build.py  builds every cell's GDS and netlist
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from blocks import cmpbank
from oriel.compiler import core, stacked
from oriel.layout import gds
from oriel.netlist import spice
from oriel.sizing import threshold

GENERATOR = "blocks.build"
AREA_STEP = 1.02
AREA_STEPS = 20


def core_cells(clock=None):
    """Every core of the threshold table, in the bank's clock form or the one named."""
    clock = clock or cmpbank.CLOCK
    sizes = cmpbank.STACKED_SIZES if clock == "tail" else cmpbank.DRAIN_SIZES
    table = core.check_table(cmpbank.THRESHOLDS)
    pair_w, pair_l = cmpbank.STACKED_SIZES["input"]
    cells = {}
    for comparator in table:
        name = f"cmp_{comparator.name}"
        if clock == "tail":
            unbalance = threshold.size_unbalance(comparator.threshold_mv, pair_w, pair_l)
            if unbalance is not None:
                unbalance = core.Unbalance(*unbalance)
            cells[name] = stacked_core(name, sizes, unbalance=unbalance, clock=clock)
            continue

        # a Mu made longer widens the core, so a core held to the area target
        # takes a stronger Mu until it fits
        target = ideal_mv(comparator)
        for _ in range(AREA_STEPS):
            unbalance = threshold.size_unbalance(target, pair_w, pair_l, clock)
            if unbalance is not None:
                unbalance = core.Unbalance(*unbalance, caps=cmpbank.drain_caps(unbalance[-1]))
            cells[name] = stacked_core(name, sizes, unbalance=unbalance, clock=clock)
            if comparator.name not in cmpbank.AREA_HELD or core_area_um2(cells[name]) <= cmpbank.AREA_UM2:
                break
            target *= AREA_STEP
        else:
            raise ValueError(f"{name}: no Mu within {AREA_STEPS} steps keeps the core within "
                             f"{cmpbank.AREA_UM2:g} um2")
    return cells


def core_area_um2(placement):
    """Core area (um2) as the compiler draws it, without trim sites or tile frame."""
    drawn = placement.layout()
    box = drawn.shapes.bbox()
    room = sum(site.width for site in drawn.reserved.values())
    return (box.width - room) * box.height / 1e6


def ideal_mv(comparator, clock="drain"):
    """Threshold from ideal sources (mV) that the shared network moves to the design value."""
    if comparator.threshold_mv == 0:
        return 0.0
    slope, offset = cmpbank.NETWORK[comparator.group]
    side = "p" if comparator.threshold_mv < 0 else "n"
    least = min(low for low, _ in threshold.sizable_ranges(side, clock).values())
    magnitude = max((abs(comparator.threshold_mv) - offset) / slope, least + 0.01)
    return math.copysign(magnitude, comparator.threshold_mv)


def groups():
    return {f"cmp_{c.name}": c.group for c in core.check_table(cmpbank.THRESHOLDS)}


def stacked_core(name, sizes=None, latch=None, unbalance=None, clock="tail"):
    """A core in the shared-diffusion floorplan, with its trim sites reserved."""
    sizes = cmpbank.STACKED_SIZES if sizes is None else sizes
    placement = stacked.StackedCore(name, sizes, latch or cmpbank.LATCH, unbalance, cmpbank.FORM, clock)
    room = sizes["trim_room"][0]
    placement.reserve("trim_p", room)
    placement.reserve("trim_n", room)
    return placement


def core_frame(cells, group_of):
    """Width and height of the largest core of each group, which set the tile pitch of that group."""
    frames = {}
    for name, placement in cells.items():
        group = group_of[name]
        drawn = placement.layout()
        core = drawn.shapes.bbox()
        room = sum(box.width for box in drawn.reserved.values())
        width, height = frames.get(group, (0, 0))
        frames[group] = max(width, core.width - room), max(height, core.height)
    return frames


def build(out, only=None, clock=None):
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    group_of = groups()
    frames = core_frame(core_cells(clock), group_of)
    for name, placement in core_cells(clock).items():
        if only and name not in only:
            continue
        placement.frame = frames[group_of[name]]
        drawn = placement.layout()
        gds.write(drawn.shapes, name, out / "gds" / f"{name}.gds")
        (out / "netlist" / f"{name}.spice").write_text(spice.subcircuit(placement.circuit(), GENERATOR))
        print(f"built {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default="build")
    parser.add_argument("--clock", choices=stacked.CLOCKS,
                        help="clock switch of the cores, the bank's (blocks.cmpbank.CLOCK) by default")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    build(args.out, set(args.cells) or None, args.clock)
    return 0


if __name__ == "__main__":
    sys.exit(main())
