# ---------------------------------------------------------------------------
# test_stacked.py  shared-diffusion comparator core floorplan
# ---------------------------------------------------------------------------

import pytest

from blocks import build, cmpbank
from oriel.checks import rings
from oriel.compiler import stacked
from oriel.compiler.core import Unbalance, check_table
from oriel.layout import gds
from oriel.layout.shapes import Box
from oriel.layout.strip import Gate, Strip
from oriel.sizing import threshold


# the roles of both output stages, so that either can be drawn
BOTH = dict(buffer_n=(420, 200), buffer_p=(420, 200), nor_n_in=(420, 150), nor_n_cross=(420, 200),
            nor_p_in=(420, 150), nor_p_cross=(420, 200), nand_p_in=(420, 200), nand_p_cross=(420, 200),
            nand_n_in=(420, 150), nand_n_cross=(420, 150))


def core(latch="nor", sizes=None):
    return stacked.StackedCore("cmp_t", dict(BOTH, **(cmpbank.STACKED_SIZES if sizes is None else sizes)), latch)


@pytest.fixture(scope="module", params=stacked.LATCHES)
def drawn(request):
    cell = core(request.param)
    return cell, cell.layout()


# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

def test_core_has_no_clock_buffer_and_one_tail_finger_a_side():
    devices = {d.name: d for d in core().circuit().devices}
    assert not any(name.startswith("MCK") for name in devices)
    assert devices["MT"].fingers == 2 and devices["MT"].gate == "CLK"
    assert {devices[n].gate for n in ("MRX1", "MRX2", "MRL1", "MRL2")} == {"CLK"}
    assert devices["MUDP"].gate == devices["MUDN"].gate == "VSS"
    assert (devices["MUDP"].drain, devices["MUDN"].drain) == ("xp", "xn")


def test_nand_form_drops_the_buffers():
    names = {d.name for d in core("nand").circuit().devices}
    assert not names & {"MBN1", "MBP1", "MSP1A", "MSN2B"}
    assert {"MSPA1", "MSPB2", "MSNA2", "MON1", "MOP2"} <= names


def test_unknown_latch_is_refused():
    with pytest.raises(ValueError, match="unknown output latch"):
        core("xor")


def test_channel_wired_to_the_wrong_net_is_refused():
    cell = core()
    strip = cell.rows["reset"][0]
    gates = list(strip.gates)
    gates[0] = Gate("MRX1", "rn", gates[0].w, gates[0].l)
    cell.rows["reset"] = [Strip(strip.kind, strip.nets, gates)]
    with pytest.raises(ValueError, match="MRX1"):
        cell.circuit()


def test_device_left_unplaced_is_refused():
    cell = core()
    cell.device("MX", "nfet_01v8", 420, 150, "xp", "VSS", "VSS", "VSS")
    with pytest.raises(ValueError, match="MX is not placed"):
        cell.circuit()


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def test_every_port_has_a_pin(drawn):
    _, layout = drawn
    assert set(layout.ports) == set(stacked.PORTS)


def test_one_p_ring_holds_the_nmos_and_one_n_ring_the_pmos(drawn, tmp_path):
    cell, layout = drawn
    assert [(kind, net) for _, kind, net in layout.rings] == [("p", "VSS"), ("n", "VDD")]
    outer_p, outer_n = layout.rings[0][0], layout.rings[1][0]
    assert outer_p.x0 < outer_n.x0 and outer_n.x1 < outer_p.x1
    path = gds.write(layout.shapes, cell.name, tmp_path / f"{cell.name}.gds")
    result = rings.check_cell(path)
    assert result.passed, result.problems


def test_integration_halves_are_mirror_images(drawn):
    cell, layout = drawn
    left, right = layout.groups[0][1], layout.groups[1][1]
    assert left.x0 == -right.x1 and left.x1 == -right.x0


def test_trim_sites_flank_the_integration_row(drawn):
    cell, _ = drawn
    placement = build.stacked_core("cmp_t")
    layout = placement.layout()
    site_p, site_n = layout.reserved["trim_p"], layout.reserved["trim_n"]
    core_box = Box(site_p.x1, site_p.y0, site_n.x0, site_p.y1)
    assert site_p.width == site_n.width == cmpbank.STACKED_SIZES["trim_room"][0]
    assert site_p.x1 <= layout.rings[0][0].x0 and layout.rings[0][0].x1 <= site_n.x0
    assert core_box.width > 0


@pytest.mark.parametrize("latch", stacked.LATCHES)
def test_logic_nmos_shorter_than_their_pmos_keep_one_column(latch):
    sizes = dict(BOTH, **cmpbank.STACKED_SIZES)
    sizes.update(buffer_n=(420, 150), nor_n_cross=(420, 150), out_n=(420, 150), nand_n_cross=(420, 200))
    cell = core(latch, sizes)
    layout = cell.layout()
    assert {"OUTP", "OUTN"} <= set(layout.ports)


def test_a_wire_of_every_internal_net_is_recorded(drawn):
    cell, layout = drawn
    internal = {"xp", "xn", "rn", "rp", "tail"}
    assert internal <= set(layout.wiring)


# ---------------------------------------------------------------------------
# Mu and its dummy
# ---------------------------------------------------------------------------

def mu_core(side="p", fingers=4, w=840, l=350):
    return stacked.StackedCore("cmp_m", dict(BOTH, **cmpbank.STACKED_SIZES), "nand",
                               Unbalance(side, w, l, fingers=fingers))


@pytest.mark.parametrize("side, node, other, own, cross", [("p", "xp", "xn", "MUA", "MUB"),
                                                           ("n", "xn", "xp", "MUB", "MUA")])
@pytest.mark.parametrize("fingers", [4, 8])
def test_lean_mu_takes_three_fingers_in_four_on_its_own_input(side, node, other, own, cross, fingers):
    devices = {d.name: d for d in mu_core(side, fingers).circuit().devices}
    assert devices[own].fingers == 3 * fingers // 4 and devices[cross].fingers == fingers // 4
    assert devices[own].drain == devices[cross].drain == node
    assert devices["MUD"].fingers == fingers and devices["MUD"].drain == other
    assert devices["MUD"].gate == "VSS"
    assert {devices[n].source for n in (own, cross, "MUD")} == {"tail"}
    assert not {"MUDP", "MUDN"} & set(devices)


@pytest.mark.parametrize("side", ["p", "n"])
def test_mu_and_dummy_strips_are_mirror_images(side):
    cell = mu_core(side, w=420, l=700)
    left, right = cell.rows["mu"]
    assert left.lengths == right.lengths and [g.l for g in left.gates] == [g.l for g in right.gates]
    layout = cell.layout()
    boxes = [box for kind, box in layout.groups if kind == "n"][2:4]
    assert boxes[0].x0 == -boxes[1].x1 and boxes[0].x1 == -boxes[1].x0


def test_four_fingers_put_the_cross_finger_at_the_inner_end_on_level_0():
    mu, _ = mu_core("p").rows["mu"]
    assert [(g.net, g.level) for g in mu.gates] == [("INP", 0), ("INP", 0), ("INP", 0), ("INN", 0)]
    _, mu = mu_core("n").rows["mu"]
    assert [(g.net, g.level) for g in mu.gates] == [("INN", 0), ("INN", 0), ("INN", 0), ("INP", 0)]


def test_eight_fingers_put_cross_heads_on_their_own_level():
    mu, _ = mu_core("p", 8, 1500).rows["mu"]
    assert {(g.net, g.level) for g in mu.gates} == {("INP", 0), ("INN", 1)}
    assert [g.net for g in mu.gates] == ["INP", "INP", "INN", "INP", "INP", "INN", "INP", "INP"]


@pytest.mark.parametrize("side", ["p", "n"])
def test_mu_core_lies_in_its_rings(side, tmp_path):
    cell = mu_core(side, 8, 1500)
    layout = cell.layout()
    path = gds.write(layout.shapes, cell.name, tmp_path / f"{cell.name}.gds")
    result = rings.check_cell(path)
    assert result.passed, result.problems
    assert {"xp", "xn", "tail", "INP", "INN"} <= set(layout.wiring)


def test_form_other_than_lean_is_refused():
    with pytest.raises(ValueError, match="lean form only"):
        stacked.StackedCore("cmp_m", dict(BOTH, **cmpbank.STACKED_SIZES), "nand",
                            Unbalance("p", 840, 350, fingers=4), "own")


def test_lean_mu_of_two_fingers_is_refused():
    with pytest.raises(ValueError, match="multiple of four"):
        mu_core("p", 2)


def test_tail_of_the_mu_strips_is_strapped_on_met1():
    layout = mu_core("p", 8, 1500).layout()
    plain = core("nand").layout()
    assert layout.wiring["tail"]["met1_um"] > plain.wiring["tail"]["met1_um"] + 2.0
    assert layout.wiring["VSS"]["met1_um"] > plain.wiring["VSS"].get("met1_um", 0.0)


def test_core_sits_in_the_middle_of_its_frame():
    placement = build.stacked_core("cmp_t")
    own = placement.layout()
    core_width = own.reserved["trim_n"].x0 - own.reserved["trim_p"].x1
    placement.frame = (core_width + 3000, 0)
    framed = placement.layout()
    site_p, site_n = framed.reserved["trim_p"], framed.reserved["trim_n"]
    boundary = framed.shapes.on("boundary")[0]
    assert site_p.x1 == own.reserved["trim_p"].x1 and site_n.x0 == own.reserved["trim_n"].x0
    assert site_p.x0 - boundary.x0 == boundary.x1 - site_n.x1 == 1500


# ---------------------------------------------------------------------------
# Drain form: a clock switch at each drain of the pair
# ---------------------------------------------------------------------------

def drain_core(unbalance=None, latch="nand"):
    return stacked.StackedCore("cmp_d", dict(BOTH, **cmpbank.DRAIN_SIZES), latch, unbalance, clock="drain")


def test_drain_form_switches_each_drain_and_puts_the_pair_on_vss():
    devices = {d.name: d for d in drain_core().circuit().devices}
    assert "MT" not in devices
    for switch, node, drain in (("MSW1", "xp", "dp"), ("MSW2", "xn", "dn")):
        assert devices[switch].gate == "CLK" and {devices[switch].drain, devices[switch].source} == {node, drain}
        assert (devices[switch].w, devices[switch].l) == cmpbank.DRAIN_SIZES["switch"]
    assert (devices["MIP"].drain, devices["MIN"].drain) == ("dp", "dn")
    assert {devices[n].source for n in ("MIP", "MIN", "MUDP", "MUDN")} == {"VSS"}
    assert (devices["MUDP"].drain, devices["MUDN"].drain) == ("dp", "dn")
    assert devices["MLN1"].w == devices["MLN2"].w == cmpbank.DRAIN_SIZES["latch_n"][0]
    assert not any(d.drain == "tail" or d.source == "tail" for d in devices.values())


@pytest.mark.parametrize("side, drain, other", [("p", "dp", "dn"), ("n", "dn", "dp")])
def test_drain_form_hangs_mu_and_its_dummy_on_the_pair_drains(side, drain, other):
    devices = {d.name: d for d in drain_core(Unbalance(side, 840, 350, fingers=4)).circuit().devices}
    assert devices["MUA"].drain == devices["MUB"].drain == drain and devices["MUD"].drain == other
    assert {devices[n].source for n in ("MUA", "MUB", "MUD")} == {"VSS"}


def test_unknown_clock_is_refused():
    with pytest.raises(ValueError, match="unknown clock switch"):
        stacked.StackedCore("cmp_d", dict(BOTH, **cmpbank.DRAIN_SIZES), "nand", clock="nokit")
    with pytest.raises(ValueError, match="no threshold fit for the clock form 'nokit'"):
        build.core_cells("nokit")


def test_drain_form_contacts_the_pair_drains_only_where_mu_joins_them():
    left, right = drain_core().rows["integration"]
    assert "dp" in left.bare and "dn" in right.bare
    left, right = drain_core(Unbalance("p", 840, 350, fingers=4)).rows["integration"]
    assert not left.bare and not right.bare


@pytest.mark.parametrize("unbalance", [None, Unbalance("p", 1500, 350, fingers=8), Unbalance("n", 420, 700, fingers=4)])
def test_drain_form_clock_leaves_on_met3_and_the_core_lies_in_its_rings(unbalance, tmp_path):
    cell = drain_core(unbalance)
    layout = cell.layout()
    assert set(layout.ports) == set(stacked.PORTS)
    clock = layout.wiring["CLK"]
    # the switch heads rise on met3 over the rows; no clock riser runs on met2 beside an input
    assert clock["met3_um"] > 5.0 and "met2_um" not in clock
    assert core("nand").layout().wiring["CLK"]["met2_um"] > 5.0
    path = gds.write(layout.shapes, cell.name, tmp_path / f"{cell.name}.gds")
    result = rings.check_cell(path)
    assert result.passed, result.problems


def test_the_bank_takes_the_drain_form_and_the_tail_form_still_builds():
    drain = build.core_cells()
    tail = build.core_cells("tail")
    assert set(drain) == set(tail) == {f"cmp_{name}" for name, _, _ in cmpbank.THRESHOLDS}
    assert cmpbank.CLOCK == "drain"
    for name in drain:
        assert "MSW1" in drain[name].devices and "MT" not in drain[name].devices
        assert "MT" in tail[name].devices and "MSW1" not in tail[name].devices


def test_drain_form_latch_gates_cross_on_li1_and_the_strip_runs_from_vss_through_the_switch():
    layout = drain_core(Unbalance("p", 840, 350, fingers=4)).layout()
    tail = mu_core("p").layout()
    for net in ("rn", "rp"):
        assert layout.wiring[net]["li1_um"] > tail.wiring[net].get("li1_um", 0.0) + 0.5
    cell = drain_core(Unbalance("p", 840, 350, fingers=4))
    left = cell.rows["integration"][0]
    assert left.nets[0] == "VSS" and [g.net for g in left.gates] == ["INP", "CLK", "rp"]


def test_drain_form_straps_the_vss_ends_of_the_0mv_core_on_met1():
    drain = drain_core().layout().wiring["VSS"]
    tail = core("nand").layout().wiring["VSS"]
    assert drain["met1_um"] > tail.get("met1_um", 0.0) + 1.0


# ---------------------------------------------------------------------------
# Drain form: capacitor fingers in the dummy
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fingers, caps, expected", [(4, 0, []), (4, 1, [0]), (4, 2, [1, 2]), (4, 3, [0, 1, 2]),
                                                     (4, 4, [0, 1, 2, 3]), (8, 4, [1, 2, 3, 4]), (8, 2, [3, 4])])
def test_capacitor_fingers_leave_every_off_finger_between_source_and_drain(fingers, caps, expected):
    assert list(stacked.cap_fingers(fingers, caps)) == expected


@pytest.mark.parametrize("side, drain, own", [("p", "dn", "INN"), ("n", "dp", "INP")])
@pytest.mark.parametrize("fingers", [4, 8])
def test_half_the_dummy_as_capacitors_gives_each_input_the_same_gate_area(side, drain, own, fingers):
    unbalance = Unbalance(side, 420, 500, fingers=fingers, caps=cmpbank.drain_caps(fingers))
    devices = {d.name: d for d in drain_core(unbalance).circuit().devices}
    caps, off = devices["MUC"], devices["MUD"]
    assert caps.drain == caps.source == off.drain == drain and caps.gate == own and off.gate == "VSS"
    assert caps.fingers == off.fingers == fingers // 2 and (caps.w, caps.l) == (420, 500)
    area = {net: sum(d.w * d.l * d.fingers for d in devices.values() if d.gate == net) for net in ("INP", "INN")}
    assert area["INP"] == area["INN"]


def test_capacitor_fingers_take_the_level_of_the_cross_heads():
    for fingers, level in ((4, 0), (8, 1)):
        unbalance = Unbalance("p", 1000, 350, fingers=fingers, caps=fingers // 2)
        mu, dummy = drain_core(unbalance).rows["mu"]
        assert {g.level for g in mu.gates if g.net == "INN"} == {g.level for g in dummy.gates if g.net == "INN"} == {level}
        assert {g.level for g in dummy.gates if g.net == "VSS"} == {0}


def test_a_dummy_all_capacitors_has_no_off_finger():
    devices = {d.name: d for d in drain_core(Unbalance("n", 630, 350, fingers=4, caps=4)).circuit().devices}
    assert "MUD" not in devices and devices["MUC"].fingers == 4


@pytest.mark.parametrize("caps", [-1, 5])
def test_more_capacitors_than_dummy_fingers_are_refused(caps):
    with pytest.raises(ValueError, match="cannot draw"):
        Unbalance("p", 420, 500, fingers=4, caps=caps)


def test_capacitor_dummy_in_the_tail_form_is_refused():
    with pytest.raises(ValueError, match="drain form only"):
        stacked.StackedCore("cmp_m", dict(BOTH, **cmpbank.STACKED_SIZES), "nand",
                            Unbalance("p", 420, 500, fingers=4, caps=2))


@pytest.mark.parametrize("unbalance", [Unbalance("p", 420, 500, fingers=4, caps=2),
                                       Unbalance("n", 420, 1000, fingers=4, caps=2),
                                       Unbalance("p", 1500, 350, fingers=8, caps=4)])
def test_capacitor_dummy_core_lies_in_its_rings_and_keeps_the_plain_height(unbalance, tmp_path):
    cell = drain_core(unbalance)
    layout = cell.layout()
    path = gds.write(layout.shapes, cell.name, tmp_path / f"{cell.name}.gds")
    result = rings.check_cell(path)
    assert result.passed, result.problems
    plain = drain_core(Unbalance(unbalance.side, unbalance.w, unbalance.l, fingers=unbalance.fingers)).layout()
    assert layout.shapes.bbox().height == plain.shapes.bbox().height


# ---------------------------------------------------------------------------
# Drain form: Mu sized for the shared network
# ---------------------------------------------------------------------------

def comparator(name):
    return next(c for c in check_table(cmpbank.THRESHOLDS) if c.name == name)


def test_ideal_threshold_takes_the_network_slope_and_offset_off_the_design_value():
    slope, offset = cmpbank.NETWORK["fine"]
    assert build.ideal_mv(comparator("f0")) == pytest.approx(-(84.375 - offset) / slope)
    assert build.ideal_mv(comparator("f6")) == pytest.approx((84.375 - offset) / slope)
    slope, offset = cmpbank.NETWORK["coarse"]
    assert build.ideal_mv(comparator("c2")) == pytest.approx((250.0 - offset) / slope)
    assert build.ideal_mv(comparator("c1")) == build.ideal_mv(comparator("f3")) == 0.0


@pytest.mark.parametrize("name, side", [("f2", "p"), ("f4", "n")])
def test_ideal_threshold_below_the_fitted_range_takes_the_least_mu(name, side):
    least = min(low for low, _ in threshold.sizable_ranges(side, "drain").values())
    assert abs(build.ideal_mv(comparator(name))) == pytest.approx(least + 0.01)


@pytest.mark.parametrize("past, clamped", [(-0.02, True), (0.02, False)])
def test_ideal_threshold_just_either_side_of_the_least_mu(monkeypatch, past, clamped):
    least = min(low for low, _ in threshold.sizable_ranges("p", "drain").values())
    # an offset that puts f1's value just below or just above the least fitted Mu
    offset = 56.25 - (least + 0.01 + past)
    monkeypatch.setitem(cmpbank.NETWORK, "fine", (1.0, offset))
    value = abs(build.ideal_mv(comparator("f1")))
    assert value == pytest.approx(least + 0.01 if clamped else least + 0.01 + past)


def test_group_without_a_network_line_is_refused(monkeypatch):
    monkeypatch.delitem(cmpbank.NETWORK, "coarse")
    with pytest.raises(KeyError, match="coarse"):
        build.ideal_mv(comparator("c0"))


def test_cores_held_to_the_area_target_stay_within_it_in_the_drain_form():
    cells = build.core_cells("drain")
    for name in cmpbank.AREA_HELD:
        assert build.core_area_um2(cells[f"cmp_{name}"]) <= cmpbank.AREA_UM2
    # f2 and f4 are not held, and take the least Mu
    assert build.core_area_um2(cells["cmp_f2"]) > cmpbank.AREA_UM2


def test_area_just_past_the_target_takes_a_stronger_mu(monkeypatch):
    first = build.core_cells("drain")["cmp_f1"]
    area = build.core_area_um2(first)
    monkeypatch.setattr(cmpbank, "AREA_UM2", area - 0.5)
    again = build.core_cells("drain")["cmp_f1"]
    assert build.core_area_um2(again) <= area - 0.5
    assert again.unbalance.l < first.unbalance.l


def test_area_target_that_no_mu_meets_is_refused(monkeypatch):
    monkeypatch.setattr(cmpbank, "AREA_UM2", 100.0)
    with pytest.raises(ValueError, match="no Mu within .* keeps the core within 100 um2"):
        build.core_cells("drain")
