# ---------------------------------------------------------------------------
# test_strip.py  shared-diffusion strips and net-tagged wires
# ---------------------------------------------------------------------------

import pytest

from oriel.layout import strip as st
from oriel.layout.shapes import Box, Shapes
from oriel.layout.strip import Bridge, Gate, Strip, aligned
from oriel.layout.wires import Wires
from oriel.tech.sky130 import rule

NFET, PFET = "nfet_01v8", "pfet_01v8"


def _key(box):
    return (box.x0, box.y0, box.x1, box.y1)


def stack(widths=(1500, 1500, 420), lengths=(150, 300, 150), heads=("bottom",) * 3, bridge=None):
    gates = [Gate(f"M{k}", f"g{k}", w, l, head) for k, (w, l, head) in enumerate(zip(widths, lengths, heads))]
    if bridge:
        gates[1] = Gate("M1", "g1", widths[1], lengths[1], "bottom", bridge=Bridge("MB", "gb", bridge))
    return Strip(NFET, ["VSS", "tail", "xp", "rn"], gates)


# ---------------------------------------------------------------------------
# Region lengths
# ---------------------------------------------------------------------------

def test_plain_regions_take_the_contact_lengths():
    found = stack(widths=(420, 420, 420), lengths=(150, 150, 150), heads=("bottom", "top", "bottom"))
    assert found.lengths == [st.END_REGION, st.INNER_REGION, st.INNER_REGION, st.END_REGION]


def test_a_width_step_keeps_source_drain_length_and_poly_space():
    found = stack(widths=(420, 1500, 420), heads=("bottom", "top", "bottom"))
    assert found.lengths[1] >= rule("poly.7") + rule("poly.4")
    assert found.lengths[2] >= rule("poly.7") + rule("poly.4")


def test_heads_side_by_side_keep_poly_space():
    found = stack(widths=(420, 420, 420), lengths=(150, 150, 150))
    gxs = found.gate_x()
    pads = [centre - st.HEAD_W // 2 for centre in found.centres()]
    assert pads[1] - (pads[0] + st.HEAD_W) >= rule("poly.2")
    assert gxs[1] - gxs[0] > 150 + st.INNER_REGION


def test_least_lengths_are_kept():
    found = Strip(NFET, ["a", "b"], [Gate("M0", "g", 420, 150)], least={0: 550})
    assert found.lengths[0] == 550


def test_uncontacted_end_region_is_refused():
    with pytest.raises(ValueError, match="must be contacted"):
        Strip(NFET, ["a", "b"], [Gate("M0", "g", 420, 150)], bare={"a"})


def test_region_count_must_follow_gates():
    with pytest.raises(ValueError, match="one more region"):
        Strip(NFET, ["a", "b", "c"], [Gate("M0", "g", 420, 150)])


def test_size_below_the_kit_minimum_is_refused():
    with pytest.raises(ValueError, match="below"):
        Strip(NFET, ["a", "b"], [Gate("M0", "g", 415, 150)])


def test_head_side_must_be_known():
    with pytest.raises(ValueError, match="bottom or top"):
        Gate("M0", "g", 420, 150, "left")


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def test_each_channel_has_the_width_of_its_gate():
    found = stack(widths=(1500, 1500, 420))
    drawn = found.draw()
    for gate, x in zip(found.gates, found.gate_x()):
        under = [b for b in drawn.shapes.on("diff") if b.x0 == x and b.x1 == x + gate.l]
        assert under == [Box(x, 0, x + gate.l, gate.w)]


def test_bridge_shares_both_regions_and_recesses_the_gap():
    found = stack(bridge=420)
    drawn = found.draw()
    gate = found.gates[1]
    x = found.gate_x()[1]
    channels = sorted((b for b in drawn.shapes.on("diff") if b.x0 == x and b.x1 == x + gate.l), key=_key)
    assert [(b.y0, b.y1) for b in channels] == [(0, 1500), (1500 + st.BRIDGE_GAP, 1500 + st.BRIDGE_GAP + 420)]
    # nothing of the regions reaches within poly.4 of the column in the gap
    gap = [b for b in drawn.shapes.on("diff") if b.y0 < 1500 + st.BRIDGE_GAP and b.y1 > 1500]
    for box in gap:
        assert box.x1 <= x - rule("poly.4") or box.x0 >= x + gate.l + rule("poly.4")
    assert [h.net for h in drawn.heads if h.side == "top"] == ["gb"]


def test_bridge_channels_are_listed():
    gate = Gate("M1", "g1", 1500, 300, bridge=Bridge("MB", "gb", 420))
    assert [c[:2] for c in gate.channels()] == [("M1", "g1"), ("MB", "gb")]
    with pytest.raises(ValueError, match="bridged gate"):
        Gate("M1", "g1", 1500, 300, "top", bridge=Bridge("MB", "gb", 420))


def test_mirror_draws_the_exact_mirror_image():
    found = stack()
    plain = found.draw(0, 0)
    mirrored = found.draw(0, 0, mirror=True)
    width = found.width
    for layer, boxes in plain.shapes.boxes.items():
        flipped = sorted((Box(width - b.x1, b.y0, width - b.x0, b.y1) for b in boxes), key=_key)
        assert flipped == sorted(mirrored.shapes.on(layer), key=_key), layer
    assert [r.net for r in mirrored.regions] == ["rn", "xp", "tail", "VSS"]


def test_top_heads_form_one_row_above_the_tallest_column():
    found = Strip(PFET, ["a", "b", "c"], [Gate("M0", "g0", 840, 200, "top"), Gate("M1", "g1", 420, 200, "top")])
    heads = found.draw().heads
    assert {h.y for h in heads} == {840 + st.HEAD_Y}


def test_region_and_head_lookup_refuse_missing_nets():
    drawn = stack().draw()
    assert drawn.region("xp").net == "xp"
    with pytest.raises(KeyError):
        drawn.region("xn")
    with pytest.raises(KeyError):
        drawn.head("xn")


# ---------------------------------------------------------------------------
# Head clearance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("distance, fails", [(rule("licon.14"), False), (rule("licon.14") - 5, True)])
def test_head_contact_just_past_licon14_is_refused(distance, fails):
    head = st.Head("g", 0, 0, "top")
    diffusion = [Box(-500, -500 - st.LICON // 2 - distance, 500, -st.LICON // 2 - distance)]
    if fails:
        with pytest.raises(ValueError, match="licon|diffusion"):
            st._check_heads([head], diffusion, NFET)
    else:
        st._check_heads([head], diffusion, NFET)


def test_npc_boxes_merge_only_closer_than_their_space():
    grow = st.LICON // 2 + st.NPC_GROW
    near = [st.Head("a", 0, 0, "top"), st.Head("b", 2 * grow + rule("npc.2") - 5, 0, "top")]
    far = [st.Head("a", 0, 0, "top"), st.Head("b", 2 * grow + rule("npc.2"), 0, "top")]
    assert len(st._npc_boxes(near, grow)) == 1
    assert len(st._npc_boxes(far, grow)) == 2


# ---------------------------------------------------------------------------
# Alignment
# ---------------------------------------------------------------------------

def test_aligned_strips_share_gate_centres():
    top = Strip(PFET, ["s", "VDD", "sp", "q"], [Gate("A", "a", 420, 200, "top"), Gate("B", "b", 420, 150, "top"),
                                               Gate("C", "c", 420, 200, "top")], bare={"sp"})
    bottom = Strip(NFET, ["s", "VSS", "q", "VSS"], [Gate("D", "a", 420, 150), Gate("E", "b", 420, 150),
                                                   Gate("F", "c", 420, 150)])
    least_top, least_bottom = aligned([top, bottom])
    top = Strip(PFET, top.nets, top.gates, top.bare, least_top)
    bottom = Strip(NFET, bottom.nets, bottom.gates, least=least_bottom)
    assert top.centres() == bottom.centres()
    assert top.width == bottom.width


def test_aligned_refuses_unequal_gate_counts():
    one = Strip(NFET, ["a", "b"], [Gate("M0", "g", 420, 150)])
    two = Strip(NFET, ["a", "b", "c"], [Gate("M0", "g", 420, 150), Gate("M1", "h", 420, 150)])
    with pytest.raises(ValueError, match="equal numbers"):
        aligned([one, two])


# ---------------------------------------------------------------------------
# Wires
# ---------------------------------------------------------------------------

def test_wires_record_length_per_net_and_layer():
    wires = Wires(Shapes())
    wires.hline("a", "met1", 0, 0, 2000)
    wires.vline("a", "met2", 0, 0, 1000)
    assert wires.usage["a"] == {"met1_um": 2.0, "met2_um": 1.0}


def test_path_refuses_a_diagonal_segment():
    with pytest.raises(ValueError, match="Manhattan"):
        Wires(Shapes()).path("a", "met1", [(0, 0), (100, 100)])


def test_stack_draws_every_cut_between_its_layers():
    wires = Wires(Shapes())
    wires.stack("a", 0, 0, "li1", "met3")
    assert [len(wires.shapes.on(layer)) for layer in ("mcon", "via", "via2")] == [1, 1, 1]
    with pytest.raises(ValueError, match="must rise"):
        wires.stack("a", 0, 0, "met2", "li1")


@pytest.mark.parametrize("tall", [False, True])
def test_a_stepped_region_takes_its_contacts_in_its_tall_part_when_asked(tall):
    gates = [Gate("M0", "g0", 3000, 300), Gate("M1", "g1", 630, 150)]
    found = Strip(NFET, ["tail", "xp", "rn"], gates, tall_contacts=tall)
    drawn = found.draw()
    region = drawn.regions[1]
    if tall:
        assert region.x == region.x0 + rule("licon.11") + st.LICON // 2
        assert region.high > 2500
        # the column stays inside the tall part, enclosed by licon.5a
        assert region.x + st.LICON // 2 + rule("licon.5a") <= region.x0 + st.TALL
    else:
        assert region.x == region.x0 + (region.x1 - region.x0) // 10 * 5
        assert region.high < 630


@pytest.mark.parametrize("mirror", [False, True])
def test_head_of_an_odd_length_gate_spans_the_gate_on_grid(mirror):
    strip = Strip("nfet_01v8", ["a", "b"], [Gate("M", "g", 420, 745, "top")])
    drawn = strip.draw(mirror=mirror)
    head = drawn.heads[0]
    gate = next(box for box in drawn.shapes.on("poly") if box.y0 < 0)
    assert (head.box.x0, head.box.x1) == (gate.x0, gate.x1)
    assert head.box.width == 745
