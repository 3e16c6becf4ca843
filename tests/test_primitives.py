# ---------------------------------------------------------------------------
# test_primitives.py  transistor islands and guard rings
# ---------------------------------------------------------------------------

import pytest

from oriel.layout import primitives as prim
from oriel.layout.primitives import Finger, Island, RowFrame, draw_island, draw_ring
from oriel.layout.shapes import Box
from oriel.tech import sky130


def island(kind="nfet_01v8", w=420, l=150, fingers=1):
    sd = ["d" if i % 2 == 0 else "s" for i in range(fingers + 1)]
    return Island(kind, w, l, sd, [Finger("M1", "g")] * fingers)


# ---------------------------------------------------------------------------
# Island structure
# ---------------------------------------------------------------------------

def test_diffusion_count_must_follow_fingers():
    with pytest.raises(ValueError, match="one more source or drain"):
        Island("nfet_01v8", 420, 150, ["d", "s", "d"], [Finger("M1", "g")])


def test_close_fingers_with_separate_gates_are_refused():
    fingers = [Finger("M1", "a"), Finger("M2", "b")]
    with pytest.raises(ValueError, match="too close"):
        Island("nfet_01v8", 420, 150, ["d", "s", "d"], fingers)


# ---------------------------------------------------------------------------
# Drawn island
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("w, l, fingers", [(420, 150, 1), (1000, 150, 2), (2000, 300, 4)])
def test_drawn_island_matches_its_size(w, l, fingers):
    device = island(w=w, l=l, fingers=fingers)
    shapes, bars = draw_island(device, RowFrame([device], "VSS"), 1000)

    assert shapes.on("diff") == [Box(1000, 0, 1000 + device.width, w)]
    across = [b for b in shapes.on("poly") if b.y0 < 0 and b.y1 > w]
    assert len(across) == fingers
    assert all(b.width == l for b in across)
    assert [b.x0 for b in across] == [1000 + device.gate_x(i) for i in range(fingers)]
    assert {bar.net for bar in bars} == {"d", "s", "g"}


def test_drawn_island_keeps_licon_inside_diffusion():
    device = island(w=1000, fingers=2)
    shapes, _ = draw_island(device, RowFrame([device], "VSS"), 0)
    diff = shapes.on("diff")[0]
    inside = [b for b in shapes.on("licon") if b.y1 <= diff.y1 and b.y0 >= diff.y0]
    assert len(inside) == len(device.licon_rows()) * len(device.sd_nets)
    for b in inside:
        assert b.x0 >= diff.x0 + prim.rule("licon.5a") and b.x1 <= diff.x1 - prim.rule("licon.5a")


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("polarity, implant", [("p", "psdm"), ("n", "nsdm")])
def test_ring_is_closed_and_implanted(polarity, implant):
    outer = Box(0, 0, 10000, 5000)
    shapes = draw_ring(outer, polarity)

    taps = shapes.on("tap")
    assert len(taps) == 4
    assert sum(b.width * b.height for b in taps) == (
        outer.width * outer.height - (outer.width - 2 * prim.TAP_W) * (outer.height - 2 * prim.TAP_W))
    assert Box(min(b.x0 for b in taps), min(b.y0 for b in taps),
               max(b.x1 for b in taps), max(b.y1 for b in taps)) == outer
    assert len(shapes.on(implant)) == 4
    assert shapes.on("nsdm" if implant == "psdm" else "psdm") == []
    assert len(shapes.on("licon")) >= 4


def test_only_the_n_ring_sits_in_nwell():
    outer = Box(0, 0, 10000, 5000)
    assert draw_ring(outer, "p").on("nwell") == []
    assert draw_ring(outer, "n").on("nwell") == [outer.grown(prim.rule("difftap.8"))]


# ---------------------------------------------------------------------------
# Gate heads at the closest finger pitch
# ---------------------------------------------------------------------------

def test_separate_heads_at_closest_length_keep_poly_spacing():
    import klayout.db as kdb

    island = Island("pfet_01v8", 1260, 200, ["VDD", "mid", "out"], [Finger("MA", "a"), Finger("MB", "b")])
    frame = RowFrame([island], "VDD")
    shapes, _ = draw_island(island, frame, 0)
    poly = kdb.Region()
    for box in shapes.on("poly"):
        poly.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    poly.merge()
    assert poly.count() == 2
    assert poly.space_check(sky130.rule("poly.2")).is_empty()
