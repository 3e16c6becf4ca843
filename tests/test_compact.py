# ---------------------------------------------------------------------------
# test_compact.py  banded placement with channel routing
# ---------------------------------------------------------------------------

import pytest

from oriel.checks import rings
from oriel.layout import compact, gds
from oriel.layout import primitives as prim
from oriel.layout.primitives import Finger, Island

NFET, PFET = "nfet_01v8", "pfet_01v8"


def buffer(flip=True, frame=None):
    """Two inverters in two NMOS bands and one flipped PMOS band."""
    cell = compact.Compact("buf", ["A", "Y", "VDD", "VSS"])
    cell.device("MN1", NFET, 420, 150, "m", "A", "VSS", "VSS")
    cell.device("MP1", PFET, 840, 150, "m", "A", "VDD", "VDD")
    cell.device("MN2", NFET, 840, 150, "Y", "m", "VSS", "VSS")
    cell.device("MP2", PFET, 840, 150, "Y", "m", "VDD", "VDD")
    cell.row("n", "VSS", [Island(NFET, 420, 150, ["m", "VSS"], [Finger("MN1", "A")])])
    cell.row("n", "VSS", [Island(NFET, 840, 150, ["VSS", "Y", "VSS"], [Finger("MN2", "m")] * 2)], flip=True)
    cell.row("p", "VDD", [Island(PFET, 840, 150, ["m", "VDD"], [Finger("MP1", "A")]),
                          Island(PFET, 840, 150, ["VDD", "Y"], [Finger("MP2", "m")])], flip=flip)
    cell.frame = frame
    return cell


def test_circuit_counts_fingers():
    devices = {d.name: d.fingers for d in buffer().circuit().devices}
    assert devices == {"MN1": 1, "MP1": 1, "MN2": 2, "MP2": 1}


def test_bands_of_one_polarity_share_one_ring(tmp_path):
    cell = buffer()
    drawn = cell.layout()
    assert [(polarity, net) for _, polarity, net in drawn.rings] == [("p", "VSS"), ("n", "VDD")]
    path = gds.write(drawn.shapes, "buf", tmp_path / "buf.gds")
    result = rings.check_cell(path)
    assert result.passed, result.problems
    assert (result.islands, result.rings) == (4, 2)


def test_nets_on_one_track_keep_apart():
    cell = buffer()
    cell.layout()
    for band in cell.rows:
        taken = {}
        for (channel, net), (x0, x1) in band.spans.items():
            taken.setdefault((channel, band.tracks[(channel, net)]), []).append((x0, x1, net))
        for segments in taken.values():
            segments.sort()
            for (_, end, net), (start, _, other) in zip(segments, segments[1:]):
                assert start - end >= compact.TRACK_ROOM, f"{net} and {other} share a track too closely"


def test_columns_that_overlap_keep_their_pitch():
    cell = buffer()
    cell.layout()
    columns = list(cell.columns.values())
    assert columns, "the buffer needs columns between its bands"
    for first in columns:
        for second in columns:
            if first is second or first.high < second.low or second.high < first.low:
                continue
            assert abs(first.x - second.x) >= prim.COLUMN_PITCH


@pytest.mark.parametrize("flip", [False, True])
def test_flipped_band_has_its_heads_above_the_diffusion(flip):
    cell = buffer(flip)
    drawn = cell.layout()
    diffusion = drawn.groups[-1][1]
    near = [box for box in drawn.shapes.on("npc") if box.y1 > diffusion.y0 - 1000 and box.y0 < diffusion.y1 + 1000]
    assert len(near) == 1
    assert (near[0].y0 > diffusion.y1) == flip


def test_every_port_is_labelled_once():
    drawn = buffer().layout()
    assert sorted(label.text for label in drawn.shapes.labels) == ["A", "VDD", "VSS", "Y"]
    assert set(drawn.ports) == {"A", "Y", "VDD", "VSS"}


def test_frame_widens_the_boundary_only():
    plain = buffer().layout()
    framed = buffer(frame=(40000, 30000)).layout()
    assert plain.shapes.on("met1") == framed.shapes.on("met1")
    boundary = framed.shapes.on("boundary")[0]
    assert (boundary.width, boundary.height) == (40000, 30000)


def test_supply_of_the_other_ring_is_refused():
    cell = compact.Compact("bad", ["A", "Y", "VDD", "VSS"])
    cell.device("MN", NFET, 420, 150, "VDD", "A", "VSS", "VSS")
    cell.device("MP", PFET, 420, 150, "Y", "A", "VDD", "VDD")
    cell.row("n", "VSS", [Island(NFET, 420, 150, ["VDD", "VSS"], [Finger("MN", "A")])])
    cell.row("p", "VDD", [Island(PFET, 420, 150, ["Y", "VDD"], [Finger("MP", "A")])])
    with pytest.raises(ValueError, match="VDD reaches a band tied to VSS"):
        cell.layout()


def test_ring_net_strapped_below_the_diffusion_is_refused():
    cell = compact.Compact("bad", ["A", "Y", "VSS"])
    with pytest.raises(ValueError, match="must reach its ring from above the diffusion"):
        cell.row("n", "VSS", [Island(NFET, 420, 150, ["Y", "VSS"], [Finger("MN", "A")], ["VSS"])])
