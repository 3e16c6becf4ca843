# ---------------------------------------------------------------------------
# build.py  builds every cell's GDS and netlist
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from blocks import cmpbank
from oriel.compiler import core
from oriel.layout import gds
from oriel.netlist import spice
from oriel.sizing import threshold

GENERATOR = "blocks.build"


def core_cells():
    table = core.check_table(cmpbank.THRESHOLDS)
    pair_w, pair_l, pair_fingers = cmpbank.SIZES["input"]
    cells = {}
    for comparator in table:
        unbalance = threshold.size_unbalance(comparator.threshold_mv, pair_w * pair_fingers, pair_l)
        if unbalance is not None:
            unbalance = core.Unbalance(*unbalance)
        cells[f"cmp_{comparator.name}"] = core.core(f"cmp_{comparator.name}", cmpbank.SIZES, unbalance, cmpbank.FORM)
    return cells


def core_frame(cells):
    """Width and height of the largest core, which sets the tile pitch of the bank."""
    width = height = 0
    for placement in cells.values():
        drawn = placement.layout()
        core = drawn.shapes.bbox()
        room = sum(box.width for box in drawn.reserved.values())
        width, height = max(width, core.width - room), max(height, core.height)
    return width, height


def build(out, only=None):
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    frame = core_frame(core_cells())
    for name, placement in core_cells().items():
        if only and name not in only:
            continue
        placement.frame = frame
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
