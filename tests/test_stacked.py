# ---------------------------------------------------------------------------
# test_stacked.py  shared-diffusion comparator core floorplan
# ---------------------------------------------------------------------------

import pytest

from blocks import build, cmpbank
from oriel.checks import rings
from oriel.compiler import stacked
from oriel.layout import gds
from oriel.layout.shapes import Box
from oriel.layout.strip import Gate, Strip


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
