# ---------------------------------------------------------------------------
# test_rings.py  guard-ring check of built cells
# ---------------------------------------------------------------------------

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from blocks import cmpbank
from oriel.checks import rings
from oriel.checks.rings import RingCheckError, check_cell
from oriel.layout import gds
from oriel.layout import primitives as prim
from oriel.layout.primitives import Finger, Island, RowFrame, draw_island, draw_ring
from oriel.layout.shapes import Box, Shapes
from oriel.tech.sky130 import rule

ROOT = Path(__file__).resolve().parents[1]
BUILT = [ROOT / "build" / "gds" / f"cmp_{name}.gds" for name, _, _ in cmpbank.THRESHOLDS]
CLEAR = 300
SIDE = {"bottom": 0, "top": 1, "left": 2, "right": 3}
CUT = 520      # ring li1 and met1 ending here clear the other sides' by their spacing


# ---------------------------------------------------------------------------
# Test tiles
# ---------------------------------------------------------------------------

def guarded(kind, dy=0, ring=None, well=True, label="auto", label_dy=0, label_at="top", open_side=None,
            bare_side=None, bare=("licon",), cut_side=None):
    """One island of the given kind in its own ring, placed dy above the origin.

    bare_side loses the ring's shapes on the layers in bare; cut_side keeps its li1
    and met1 but parts them from the other sides'. Returns the shapes and the
    ring's outer box.
    """
    pmos = kind == "pfet_01v8"
    supply = "VDD" if pmos else "VSS"
    island = Island(kind, 840, 150, ["d", supply, "d"], [Finger("M1", "g"), Finger("M1", "g")])
    frame = RowFrame([island], supply)
    drawn, _ = draw_island(island, frame, 0)
    shapes = Shapes()
    shapes.extend(drawn, 0, dy)
    diff = shapes.on("diff")[0]
    shapes.add("psdm" if pmos else "nsdm", diff.grown(rule("nsd.5a")))

    reach = CLEAR + prim.TAP_W
    outer = Box(-reach, dy + frame.bottom - reach, island.width + reach, dy + frame.top + reach)
    polarity = ring or ("n" if pmos else "p")
    ring_shapes = draw_ring(outer, polarity)
    if not well:
        ring_shapes.boxes.pop("nwell", None)
    if pmos and polarity == "p":
        shapes.add("nwell", diff.grown(rule("difftap.8")))
    if open_side:
        ring_shapes.boxes["tap"].remove(prim.ring_sides(outer)[SIDE[open_side]])
    if bare_side:
        strip = prim.ring_sides(outer)[SIDE[bare_side]]
        for layer in bare:
            ring_shapes.boxes[layer] = [b for b in ring_shapes.on(layer) if not on_side(b, strip)]
    if cut_side:
        strip = prim.ring_sides(outer)[SIDE[cut_side]]
        for layer in ("li1", "met1"):
            ring_shapes.boxes[layer] = [cut(b, outer, cut_side) if on_side(b, strip) else b
                                        for b in ring_shapes.on(layer)]
    shapes.extend(ring_shapes)

    text = supply if label == "auto" else label
    if text:
        x, y = met1_middle(outer, label_at)
        shapes.label("met1.label", text, x, y + label_dy)
    return shapes, outer


def top_met1(outer):
    return met1_middle(outer, "top")


def met1_middle(outer, side):
    """Middle of the ring's met1 bar on the given side."""
    x, y = (outer.x0 + outer.x1) // 10 * 5, (outer.y0 + outer.y1) // 10 * 5
    half = prim.TAP_W // 2
    return {"bottom": (x, outer.y0 + half), "top": (x, outer.y1 - half),
            "left": (outer.x0 + half, y), "right": (outer.x1 - half, y)}[side]


def inside(box, frame):
    return box.x0 >= frame.x0 and box.x1 <= frame.x1 and box.y0 >= frame.y0 and box.y1 <= frame.y1


def on_side(box, strip):
    """A ring shape of the side: its centre lies on the side's tap strip."""
    cx, cy = (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2
    return strip.x0 <= cx <= strip.x1 and strip.y0 <= cy <= strip.y1


def cut(box, outer, side):
    """The side's li1 or met1 bar shortened to end CUT inside the ring's corners, clear of the other sides'."""
    if side in ("bottom", "top"):
        return Box(max(box.x0, outer.x0 + CUT), box.y0, min(box.x1, outer.x1 - CUT), box.y1)
    return Box(box.x0, max(box.y0, outer.y0 + CUT), box.x1, min(box.y1, outer.y1 - CUT))


def where(outer):
    return rings.um(kdb.Box(outer.x0, outer.y0, outer.x1, outer.y1), 0.001)


def other_side(side):
    """A side to carry the ring's label, away from the one under test."""
    return "bottom" if side == "top" else "top"


def clean_tile(**nmos):
    shapes, outer = guarded("nfet_01v8", **nmos)
    pmos, _ = guarded("pfet_01v8", dy=outer.y1 + 2000)
    shapes.extend(pmos)
    return shapes


def write(tmp_path, shapes, name="tile"):
    return gds.write(shapes, name, tmp_path / f"{name}.gds")


def problems(tmp_path, shapes):
    result = check_cell(write(tmp_path, shapes))
    assert not result.passed
    return "\n".join(result.problems)


# ---------------------------------------------------------------------------
# Clean tile
# ---------------------------------------------------------------------------

def test_clean_tile_passes(tmp_path):
    result = check_cell(write(tmp_path, clean_tile()))
    assert result.problems == []
    assert (result.islands, result.rings, result.passed) == (2, 2, True)
    assert result.line() == "tile: 2 islands in 2 rings, pass"


def test_label_on_met3_reached_through_the_vias_ties_the_ring(tmp_path):
    shapes, outer = guarded("nfet_01v8", label=None)
    x, y = top_met1(outer)
    prim.via1(shapes, x, y)
    prim.via2(shapes, x, y)
    shapes.label("met3.label", "VSS", x, y)
    assert check_cell(write(tmp_path, shapes)).passed


def test_label_on_met3_without_a_via_does_not_tie_the_ring(tmp_path):
    shapes, outer = guarded("nfet_01v8", label=None)
    x, y = top_met1(outer)
    prim.via2(shapes, x, y)
    shapes.label("met3.label", "VSS", x, y)
    assert "not tied to VSS (its net carries no label)" in problems(tmp_path, shapes)


# ---------------------------------------------------------------------------
# Ring faults
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_open_on_one_side_fails(tmp_path, side):
    shapes, _ = guarded("nfet_01v8", open_side=side)
    found = problems(tmp_path, shapes)
    assert "NMOS island (0.000, 0.000)-(1.160, 0.840) um lies in no closed guard ring" in found
    assert "is open" in found


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_side_without_contacts_fails(tmp_path, side):
    shapes = clean_tile(bare_side=side)
    found = problems(tmp_path, shapes)
    assert f"has no licon on its {side} side" in found
    assert found.count("\n") == 0


def test_one_contact_on_a_side_is_enough(tmp_path):
    shapes, outer = guarded("nfet_01v8")
    strip = prim.ring_sides(outer)[SIDE["left"]]
    on_side = [b for b in shapes.on("licon") if inside(b, strip)]
    assert len(on_side) > 1
    shapes.boxes["licon"] = [b for b in shapes.on("licon") if b not in on_side[1:]]
    assert check_cell(write(tmp_path, shapes)).passed


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_side_without_li1_over_its_contacts_fails(tmp_path, side):
    shapes = clean_tile(bare_side=side, bare=("li1",), label_at=other_side(side))
    _, outer = guarded("nfet_01v8")
    assert problems(tmp_path, shapes) == f"p+ ring {where(outer)} has no li1 over the licons on its {side} side"


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_side_without_met1_over_its_li1_fails(tmp_path, side):
    shapes = clean_tile(bare_side=side, bare=("met1",), label_at=other_side(side))
    _, outer = guarded("nfet_01v8")
    assert problems(tmp_path, shapes) == f"p+ ring {where(outer)} has no met1 joined to the li1 on its {side} side"


def test_side_without_mcon_between_its_li1_and_met1_fails(tmp_path):
    shapes = clean_tile(bare_side="left", bare=("mcon",))
    assert problems(tmp_path, shapes).endswith("has no met1 joined to the li1 on its left side")


@pytest.mark.parametrize("short, passed", [(0, True), (5, False)])
def test_li1_over_one_contact_is_enough_and_just_short_of_it_is_not(tmp_path, short, passed):
    shapes, outer = guarded("nfet_01v8")
    strip = prim.ring_sides(outer)[SIDE["left"]]
    kept = [b for b in shapes.on("licon") if on_side(b, strip)][0]
    for layer in ("licon", "mcon", "li1"):
        shapes.boxes[layer] = [b for b in shapes.on(layer) if b == kept or not on_side(b, strip)]
    shapes.add("li1", Box(kept.x0, kept.y0, kept.x1, kept.y1 - short))
    assert shapes.on("mcon").count(kept) == 1
    result = check_cell(write(tmp_path, shapes))
    assert result.passed == passed
    if not passed:
        assert result.problems == [f"p+ ring {where(outer)} has no li1 over the licons on its left side"]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_side_strapped_apart_from_the_ring_net_fails(tmp_path, side):
    shapes = clean_tile(cut_side=side, label_at=other_side(side))
    _, outer = guarded("nfet_01v8")
    assert problems(tmp_path, shapes) == f"p+ ring {where(outer)} has its {side} side tied to VSS only through the tap"


def test_cut_side_carrying_the_label_leaves_the_others_apart(tmp_path):
    shapes, outer = guarded("nfet_01v8", cut_side="top")
    assert problems(tmp_path, shapes).splitlines() == [
        f"p+ ring {where(outer)} has its {side} side tied to VSS only through the tap"
        for side in ("bottom", "left", "right")]


def test_n_ring_around_nmos_fails(tmp_path):
    shapes, _ = guarded("nfet_01v8", ring="n", well=False, label="VDD")
    found = problems(tmp_path, shapes)
    assert "NMOS island (0.000, 0.000)-(1.160, 0.840) um lies in a ring of n+ tap outside n-well" in found
    assert "where a p+ ring outside n-well is needed" in found


def test_p_ring_around_pmos_fails(tmp_path):
    shapes, _ = guarded("pfet_01v8", ring="p", label="VSS")
    found = problems(tmp_path, shapes)
    assert "PMOS island (0.000, 0.000)-(1.160, 0.840) um lies in a p+ ring" in found
    assert "where an n+ ring in the island's n-well is needed" in found


def test_p_ring_in_nwell_fails(tmp_path):
    shapes, outer = guarded("nfet_01v8")
    shapes.add("nwell", outer.grown(rule("difftap.8")))
    found = problems(tmp_path, shapes)
    assert "PMOS island (0.000, 0.000)-(1.160, 0.840) um lies in a ring of p+ tap in n-well" in found


def test_n_ring_of_another_well_fails(tmp_path):
    shapes, outer = guarded("pfet_01v8", well=False)
    for side in prim.ring_sides(outer):
        shapes.add("nwell", side.grown(rule("difftap.8")))
    shapes.add("nwell", shapes.on("diff")[0].grown(100))
    found = problems(tmp_path, shapes)
    assert "PMOS island (0.000, 0.000)-(1.160, 0.840) um lies in an n+ ring of another n-well" in found


def wrong_ring(shapes, outer, polarity):
    """Make the ring at outer a wrong one for NMOS: n+ outside well, or p+ in a band of well."""
    if polarity == "n":
        shapes.boxes["nwell"] = [b for b in shapes.on("nwell") if b != outer.grown(rule("difftap.8"))]
    else:
        for side in prim.ring_sides(outer):
            shapes.add("nwell", side.grown(rule("difftap.8")))


@pytest.mark.parametrize("inner, outer", [("n", "p"), ("p", "n")])
def test_wrong_rings_name_the_innermost(tmp_path, inner, outer):
    shapes, inner_box = guarded("nfet_01v8", ring=inner, label=None)
    wrong_ring(shapes, inner_box, inner)
    outer_box = inner_box.grown(2000)
    shapes.extend(draw_ring(outer_box, outer))
    wrong_ring(shapes, outer_box, outer)
    kind = {"n": "n+ tap outside n-well", "p": "p+ tap in n-well"}[inner]
    box = rings.um(kdb.Box(inner_box.x0, inner_box.y0, inner_box.x1, inner_box.y1), 0.001)
    assert problems(tmp_path, shapes) == (f"NMOS island (0.000, 0.000)-(1.160, 0.840) um lies in a ring of "
                                          f"{kind} {box}, where a p+ ring outside n-well is needed")


def test_island_across_the_well_edge_fails(tmp_path):
    shapes, _ = guarded("nfet_01v8")
    shapes.add("nwell", Box(500, -200, 3000, 1000))
    assert "island (0.000, 0.000)-(1.160, 0.840) um straddles the n-well edge" in problems(tmp_path, shapes)


@pytest.mark.parametrize("kind, label, wanted, carried", [
    ("nfet_01v8", None, "VSS", "no label"),
    ("nfet_01v8", "VDD", "VSS", "VDD"),
    ("pfet_01v8", None, "VDD", "no label"),
    ("pfet_01v8", "VSS", "VDD", "VSS"),
])
def test_ring_not_tied_to_its_supply_fails(tmp_path, kind, label, wanted, carried):
    shapes, _ = guarded(kind, label=label)
    found = problems(tmp_path, shapes)
    assert f"not tied to {wanted} (its net carries {carried})" in found


def test_ring_carrying_both_supplies_fails(tmp_path):
    shapes, outer = guarded("nfet_01v8")
    x, y = top_met1(outer)
    shapes.label("met1.label", "VDD", x + 1000, y)
    assert "joins VSS to VDD" in problems(tmp_path, shapes)


def test_label_on_the_met1_edge_ties_and_just_past_it_does_not(tmp_path):
    edge = prim.BAR // 2
    shapes, _ = guarded("nfet_01v8", label_dy=edge)
    assert check_cell(write(tmp_path, shapes)).passed
    shapes, _ = guarded("nfet_01v8", label_dy=edge + 5)
    assert "not tied to VSS" in problems(tmp_path, shapes)


def test_other_supply_names_are_honoured(tmp_path):
    shapes, _ = guarded("nfet_01v8", label="GND")
    path = write(tmp_path, shapes)
    assert not check_cell(path).passed
    assert check_cell(path, ground="GND").passed


@pytest.mark.parametrize("tied", ["inner", "outer"])
def test_every_ring_around_an_island_must_be_tied(tmp_path, tied):
    shapes, inner = guarded("nfet_01v8", label="VSS" if tied == "inner" else None)
    outer = inner.grown(2000)
    shapes.extend(draw_ring(outer, "p"))
    if tied == "outer":
        x, y = top_met1(outer)
        shapes.label("met1.label", "VSS", x, y)
    result = check_cell(write(tmp_path, shapes))
    assert len(result.problems) == 1
    assert "not tied to VSS" in result.problems[0]


def test_rings_sharing_a_side_are_judged_apiece(tmp_path):
    shapes, low = guarded("nfet_01v8")
    upper, high = guarded("nfet_01v8", dy=low.height - prim.TAP_W, bare_side="top")
    assert high.y0 == low.y1 - prim.TAP_W
    shapes.extend(upper)
    result = check_cell(write(tmp_path, shapes))
    assert result.rings == 2
    box = kdb.Box(high.x0, high.y0, high.x1, high.y1)
    assert result.problems == [f"p+ ring {rings.um(box, 0.001)} has no licon on its top side"]


# ---------------------------------------------------------------------------
# Island faults
# ---------------------------------------------------------------------------

def test_island_outside_every_ring_fails(tmp_path):
    shapes = clean_tile()
    island = Island("nfet_01v8", 420, 150, ["d", "s"], [Finger("M2", "g")])
    loose, _ = draw_island(island, RowFrame([island], "VSS"), 0)
    shapes.extend(loose, 20000, 0)
    found = problems(tmp_path, shapes)
    assert found == "NMOS island (20.000, 0.000)-(20.730, 0.420) um lies in no closed guard ring"


def test_island_on_the_ring_is_not_inside_it(tmp_path):
    shapes, outer = guarded("nfet_01v8")
    shapes.add("diff", Box(outer.x0 + 100, 0, -90, 420))
    shapes.add("poly", Box(-250, -130, -100, 550))
    assert "lies in no closed guard ring" in problems(tmp_path, shapes)


def test_cell_without_islands_fails(tmp_path):
    shapes = draw_ring(Box(0, 0, 5000, 5000), "p")
    shapes.label("met1.label", "VSS", 2500, 145)
    result = check_cell(write(tmp_path, shapes))
    assert not result.passed
    assert result.islands == 0
    assert "no transistor island" in result.problems[0]


# ---------------------------------------------------------------------------
# Unreadable inputs
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(RingCheckError, match="no GDS file"):
        check_cell(tmp_path / "absent.gds")


def test_missing_cell_fails(tmp_path):
    path = write(tmp_path, clean_tile())
    with pytest.raises(RingCheckError, match=r"other: no cell of that name .* \(cells: tile\)"):
        check_cell(path, "other")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tile.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(RingCheckError, match="cannot be read"):
        check_cell(path)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_passes_only_when_every_cell_passes(tmp_path, capsys):
    good = write(tmp_path, clean_tile(), "good")
    bad = write(tmp_path, clean_tile(label=None), "bad")
    assert rings.main([str(good)]) == 0
    assert rings.main([str(good), str(bad), str(tmp_path / "absent.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "good: 2 islands in 2 rings, pass"
    assert "bad: 2 islands in 2 rings, fail" in lines
    assert any(line.startswith("absent: no GDS file") and line.endswith("fail") for line in lines)
    assert lines[-1] == "3 cells checked, 1 pass, 2 fail"


def test_cli_cell_option(tmp_path, capsys):
    path = write(tmp_path, clean_tile())
    assert rings.main([str(path), "--cell", "tile"]) == 0
    assert rings.main([str(path), "--cell", "other"]) == 1
    with pytest.raises(SystemExit) as stop:
        rings.main([str(path), str(path), "--cell", "tile"])
    assert stop.value.code == 2


# ---------------------------------------------------------------------------
# Built cells
# ---------------------------------------------------------------------------

def test_built_cells_pass():
    missing = [path for path in BUILT if not path.is_file()]
    assert not missing, f"run make build first, missing {missing}"
    run = subprocess.run([sys.executable, "-m", "oriel.checks.rings", *map(str, BUILT)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == f"{len(BUILT)} cells checked, {len(BUILT)} pass, 0 fail"
