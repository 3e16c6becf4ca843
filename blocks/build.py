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


def core_cells():
    table = core.check_table(cmpbank.THRESHOLDS)
    pair_w, pair_l, pair_fingers = cmpbank.SIZES["input"]
    cells = {}
    for comparator in table:
        if comparator.name in cmpbank.STACKED:
            if comparator.threshold_mv != 0:
                raise ValueError(f"cmp_{comparator.name}: the stacked floorplan holds no Mu yet")
            cells[f"cmp_{comparator.name}"] = stacked_core(f"cmp_{comparator.name}")
            continue
        unbalance = threshold.size_unbalance(comparator.threshold_mv, pair_w * pair_fingers, pair_l)
        if unbalance is not None:
            unbalance = core.Unbalance(*unbalance)
        cells[f"cmp_{comparator.name}"] = core.core(f"cmp_{comparator.name}", cmpbank.SIZES, unbalance, cmpbank.FORM)
    return cells


def stacked_core(name, sizes=None, latch=None):
    """A 0 mV core in the shared-diffusion floorplan, with its trim sites reserved."""
    sizes = cmpbank.STACKED_SIZES if sizes is None else sizes
    placement = stacked.StackedCore(name, sizes, latch or cmpbank.LATCH)
    room = sizes["trim_room"][0]
    placement.reserve("trim_p", room)
    placement.reserve("trim_n", room)
    return placement


def core_frame(cells):
    """Width and height of the largest core of each floorplan, which set the tile pitch of the bank."""
    frames = {}
    for name, placement in cells.items():
        kind = type(placement).__name__
        drawn = placement.layout()
        core = drawn.shapes.bbox()
        room = sum(box.width for box in drawn.reserved.values())
        width, height = frames.get(kind, (0, 0))
        frames[kind] = max(width, core.width - room), max(height, core.height)
    return frames


def build(out, only=None):
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    frames = core_frame(core_cells())
    for name, placement in core_cells().items():
        if only and name not in only:
            continue
        placement.frame = frames[type(placement).__name__]
        drawn = placement.layout()
        gds.write(drawn.shapes, name, out / "gds" / f"{name}.gds")
        (out / "netlist" / f"{name}.spice").write_text(spice.subcircuit(placement.circuit(), GENERATOR))
        print(f"built {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    build(args.out, set(args.cells) or None)
    return 0


if __name__ == "__main__":
    sys.exit(main())
