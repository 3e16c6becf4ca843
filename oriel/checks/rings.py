# ---------------------------------------------------------------------------
# rings.py  guard-ring check of built cells
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from oriel.tech import sky130

CHAIN = ["tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
STRAP = CHAIN[CHAIN.index("li1"):]          # the chain without the tap: metal that straps a ring side
CONDUCTORS = ["li1", "met1", "met2", "met3"]
SIDES = ["bottom", "top", "left", "right"]


class RingCheckError(Exception):
    """The check could not run on its input."""


@dataclass
class Ring:
    tap: kdb.Polygon
    hole: kdb.Polygon
    kind: str
    well: kdb.Polygon = None


@dataclass
class CellResult:
    cell: str
    islands: int
    rings: int
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return self.islands > 0 and not self.problems

    def line(self):
        verdict = "pass" if self.passed else "fail"
        return f"{self.cell}: {count(self.islands, 'island')} in {count(self.rings, 'ring')}, {verdict}"


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def load_cell(path, cell_name=None):
    path = Path(path)
    cell_name = cell_name or path.stem
    if not path.is_file():
        raise RingCheckError(f"{cell_name}: no GDS file at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RingCheckError(f"{cell_name}: {path} cannot be read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise RingCheckError(f"{cell_name}: no cell of that name in {path} (cells: {names})")
    return layout, cell


class Layers:
    """Flattened, merged regions of one cell, fetched by layer name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}

    def _index(self, name):
        number, datatype = sky130.layer(name)
        return self.layout.find_layer(number, datatype)

    def __getitem__(self, name):
        if name not in self.regions:
            index = self._index(name)
            region = kdb.Region() if index is None else kdb.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def texts(self, name):
        index = self._index(name)
        if index is None:
            return kdb.Texts()
        return kdb.Texts(self.cell.begin_shapes_rec(index))


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

def um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def find_rings(layers):
    rings = []
    for tap in layers["tap"].each():
        if not tap.holes():
            continue
        kind, well = ring_kind(layers, tap)
        for index in range(tap.holes()):
            hole = kdb.Polygon(list(tap.each_point_hole(index)))
            rings.append(Ring(tap, hole, kind, well))
    return rings


def ring_kind(layers, tap):
    """Name the tap's type, with the n-well that holds it when it is n+."""
    tap_region = kdb.Region(tap)
    psdm_full = (tap_region - layers["psdm"]).is_empty()
    nsdm_full = (tap_region - layers["nsdm"]).is_empty()
    psdm_any = not (tap_region & layers["psdm"]).is_empty()
    nsdm_any = not (tap_region & layers["nsdm"]).is_empty()
    in_well = not (tap_region & layers["nwell"]).is_empty()
    wells = list(layers["nwell"].covering(tap_region).each())

    if psdm_full and not nsdm_any:
        return ("p+", None) if not in_well else ("p+ tap in n-well", None)
    if nsdm_full and not psdm_any:
        if wells:
            return "n+", wells[0]
        return ("n+ tap partly outside n-well" if in_well else "n+ tap outside n-well"), None
    if psdm_any and nsdm_any:
        return "tap under both implants", None
    return "tap without a full implant", None


def describe(ring, well):
    if ring.kind == "p+":
        return "a p+ ring"
    if ring.kind == "n+":
        return "an n+ ring" if well is None or ring.well == well else "an n+ ring of another n-well"
    return f"a ring of {ring.kind}"


def ring_sides(ring):
    """Tap strips between the ring's hole and its outer edge, per side."""
    outer, inner = ring.tap.bbox(), ring.hole.bbox()
    strips = {
        "bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top":    kdb.Box(inner.left, inner.top, inner.right, outer.top),
        "left":   kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right":  kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    tap = kdb.Region(ring.tap)
    hole = kdb.Region(ring.hole)
    sides = {}
    for name in SIDES:
        # A tap with several holes reaches past this hole's own sides, so keep
        # only the pieces of the strip that border the hole.
        strip = strips[name]
        if strip.empty() or strip.width() <= 0 or strip.height() <= 0:
            sides[name] = kdb.Region()
            continue
        sides[name] = (tap & kdb.Region(strip)).interacting(hole)
    return sides


def ring_box(ring, sides):
    box = ring.hole.bbox()
    for region in sides.values():
        box += region.bbox()
    return box


def find_islands(layers):
    gates = layers["diff"] & layers["poly"]
    islands = list(layers["diff"].interacting(gates).each())
    return sorted(islands, key=lambda island: (island.bbox().bottom, island.bbox().left))


# ---------------------------------------------------------------------------
# Connectivity
# ---------------------------------------------------------------------------

def trace_net(layers, seed, start="tap", names=CHAIN):
    """Every shape of the chain that is joined to the seed, a shape or region on its start layer."""
    chain = [layers[name] for name in names]
    net = [kdb.Region() for _ in names]
    net[names.index(start)].insert(seed)
    size = -1
    while True:
        for order in (range(1, len(names)), range(len(names) - 2, -1, -1)):
            for index in order:
                touching = kdb.Region()
                if index > 0:
                    touching += net[index - 1]
                if index < len(names) - 1:
                    touching += net[index + 1]
                net[index] = net[index] + chain[index].overlapping(touching)
                net[index].merge()
        count = sum(region.count() for region in net)
        if count == size:
            break
        size = count
    return dict(zip(names, net))


def net_labels(layers, net):
    names = set()
    for metal in CONDUCTORS:
        for suffix in ("label", "pin"):
            layer_name = f"{metal}.{suffix}"
            if layer_name not in sky130.LAYERS:
                continue
            for text in layers.texts(layer_name).interacting(net[metal]).each():
                names.add(text.string)
    return names


def strapped_contacts(layers, net, side):
    """The side's tap contacts that li1 of the ring's net covers."""
    return layers["licon"].overlapping(side).inside(net["li1"])


def side_joints(net, side, contacts):
    """The mcon over the side that joins the li1 on its contacts to met1 of the ring's net."""
    li1 = net["li1"].interacting(contacts)
    return (net["mcon"] & side).overlapping(li1).overlapping(net["met1"])


def strap_labels(layers, net, joints, straps):
    """Labels that the side's met1 reaches through metal alone, not through the tap.

    straps keeps the metal nets traced so far in the cell, with their labels.
    """
    met1 = net["met1"].overlapping(joints)
    for strap, labels in straps:
        if (met1 - strap["met1"]).is_empty():
            return labels
    strap = trace_net(layers, met1, "met1", STRAP)
    straps.append((strap, net_labels(layers, strap)))
    return straps[-1][1]


def side_problem(layers, net, side, name, wanted, straps):
    """What keeps the contacted side of the given name from being strapped to its supply, or None.

    wanted is None when the ring is not tied to its supply at all.
    """
    contacts = strapped_contacts(layers, net, side)
    if contacts.is_empty():
        return f"has no li1 over the licons on its {name} side"
    joints = side_joints(net, side, contacts)
    if joints.is_empty():
        return f"has no met1 joined to the li1 on its {name} side"
    if wanted and wanted not in strap_labels(layers, net, joints, straps):
        return f"has its {name} side tied to {wanted} only through the tap"
    return None


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check_cell(path, cell_name=None, ground="VSS", supply="VDD"):
    layout, cell = load_cell(path, cell_name)
    layers = Layers(layout, cell)
    dbu = layout.dbu
    name = cell.name
    problems = []

    islands = find_islands(layers)
    rings = find_rings(layers)
    if not islands:
        problems.append("no transistor island (diff crossed by poly) in the cell, so nothing is checked")
        return CellResult(name, 0, len(rings), problems)

    nwell = layers["nwell"]
    guarding = []
    for island in islands:
        where = um(island.bbox(), dbu)
        island_region = kdb.Region(island)
        wells = list(nwell.covering(island_region).each())
        if wells:
            mos, wanted, well = "PMOS", "n+", wells[0]
        elif (island_region & nwell).is_empty():
            mos, wanted, well = "NMOS", "p+", None
        else:
            problems.append(f"island {where} straddles the n-well edge")
            continue

        around = [r for r in rings if not island_region.inside(kdb.Region(r.hole)).is_empty()]
        if not around:
            problems.append(f"{mos} island {where} lies in no closed guard ring" + open_ring_note(layers, island, dbu))
            continue
        right = [r for r in around if r.kind == wanted and (well is None or r.well == well)]
        if not right:
            innermost = min(around, key=lambda r: r.hole.area())
            need = "a p+ ring outside n-well" if wanted == "p+" else "an n+ ring in the island's n-well"
            box = um(ring_box(innermost, ring_sides(innermost)), dbu)
            problems.append(f"{mos} island {where} lies in {describe(innermost, well)} {box}, where {need} is needed")
        for ring in around:
            if ring.kind in ("p+", "n+") and not any(ring is g for g in guarding):
                guarding.append(ring)

    nets, straps = {}, []
    for ring in guarding:
        sides = ring_sides(ring)
        where = um(ring_box(ring, sides), dbu)
        wanted, other = (ground, supply) if ring.kind == "p+" else (supply, ground)
        if ring.tap not in nets:
            net = trace_net(layers, ring.tap)
            nets[ring.tap] = net, net_labels(layers, net)
        net, labels = nets[ring.tap]
        tied = wanted if wanted in labels else None
        for side in SIDES:
            if sides[side].is_empty():
                problems.append(f"{ring.kind} ring {where} has no tap on its {side} side")
            elif (layers["licon"] & sides[side]).is_empty():
                problems.append(f"{ring.kind} ring {where} has no licon on its {side} side")
            elif problem := side_problem(layers, net, sides[side], side, tied, straps):
                problems.append(f"{ring.kind} ring {where} {problem}")

        if wanted not in labels:
            found = ", ".join(sorted(labels)) if labels else "no label"
            problems.append(f"{ring.kind} ring {where} is not tied to {wanted} (its net carries {found})")
        elif other in labels:
            problems.append(f"{ring.kind} ring {where} joins {wanted} to {other}")

    return CellResult(name, len(islands), len(rings), problems)


def open_ring_note(layers, island, dbu):
    """Point at a tap that spans the island but does not close around it."""
    box = island.bbox()
    for tap in layers["tap"].each():
        outer = tap.bbox()
        if box.inside(outer):
            return f" (the tap {um(outer, dbu)} around it is open)"
    return ""


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m oriel.checks.rings",
                                     description="Check that every transistor island of a GDS cell "
                                                 "lies in a closed, contacted guard ring tied to its supply.")
    parser.add_argument("gds", nargs="+", help="GDS files, one cell each")
    parser.add_argument("--cell", help="cell name when a single file is given (default: file stem)")
    parser.add_argument("--ground", default="VSS", help="label of the p+ ring net (default VSS)")
    parser.add_argument("--supply", default="VDD", help="label of the n+ ring net (default VDD)")
    args = parser.parse_args(argv)
    if args.cell and len(args.gds) > 1:
        parser.error("--cell needs exactly one GDS file")

    passed = 0
    for path in args.gds:
        try:
            result = check_cell(path, args.cell, args.ground, args.supply)
        except RingCheckError as error:
            print(f"{error}, fail")
            continue
        print(result.line())
        for problem in result.problems:
            print(f"    {problem}")
        passed += result.passed

    failed = len(args.gds) - passed
    print(f"{count(len(args.gds), 'cell')} checked, {passed} pass, {failed} fail")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
