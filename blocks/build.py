# ---------------------------------------------------------------------------
# build.py  builds every cell's GDS and netlist
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from blocks import cmpbank
from oriel.compiler import core, stacked
from oriel.layout import gds
from oriel.netlist import spice
from oriel.sizing import threshold

GENERATOR = "blocks.build"


def core_cells(clock=None):
    """Every core of the threshold table, in the bank's clock form or the one named."""
    clock = clock or cmpbank.CLOCK
    sizes = cmpbank.STACKED_SIZES if clock == "tail" else cmpbank.DRAIN_SIZES
    table = core.check_table(cmpbank.THRESHOLDS)
    pair_w, pair_l = cmpbank.STACKED_SIZES["input"]
    cells = {}
    for comparator in table:
        unbalance = threshold.size_unbalance(comparator.threshold_mv, pair_w, pair_l)
        if unbalance is not None:
            unbalance = core.Unbalance(*unbalance)
        cells[f"cmp_{comparator.name}"] = stacked_core(f"cmp_{comparator.name}", sizes, unbalance=unbalance,
                                                       clock=clock)
    return cells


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
