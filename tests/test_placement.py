# ---------------------------------------------------------------------------
# test_placement.py  placement database checks and its two views
# ---------------------------------------------------------------------------

import pytest

from oriel.layout.placement import Placement
from oriel.layout.primitives import Finger, Island

NFET, PFET = "nfet_01v8", "pfet_01v8"


def inverter(n_island=None, p_island=None, n_row="n"):
    placement = Placement("inv", ["A", "Y", "VDD", "VSS"])
    placement.device("MN", NFET, 420, 150, "Y", "A", "VSS", "VSS")
    placement.device("MP", PFET, 840, 150, "Y", "A", "VDD", "VDD")
    if n_island is None:
        n_island = Island(NFET, 420, 150, ["VSS", "Y", "VSS"], [Finger("MN", "A")] * 2)
    if p_island is None:
        p_island = Island(PFET, 840, 150, ["Y", "VDD"], [Finger("MP", "A")])
    placement.row(n_row, "VSS", [n_island])
    placement.row("p", "VDD", [p_island])
    return placement


# ---------------------------------------------------------------------------
# Accepted placement
# ---------------------------------------------------------------------------

def test_circuit_counts_fingers():
    circuit = inverter().circuit()
    assert circuit.ports == ["A", "Y", "VDD", "VSS"]
    assert [(d.name, d.w, d.l, d.fingers) for d in circuit.devices] == [
        ("MN", 420, 150, 2), ("MP", 840, 150, 1)]


def test_fingers_of_one_device_may_sit_in_two_islands():
    placement = Placement("inv", ["A", "Y", "VSS"])
    placement.device("MN", NFET, 420, 150, "Y", "A", "VSS", "VSS")
    placement.row("n", "VSS", [Island(NFET, 420, 150, ["Y", "VSS"], [Finger("MN", "A")]),
                               Island(NFET, 420, 150, ["VSS", "Y"], [Finger("MN", "A")])])
    assert placement.circuit().devices[0].fingers == 2


def test_layout_carries_every_port():
    drawn = inverter().layout()
    assert set(drawn.ports) == {"A", "Y", "VDD", "VSS"}
    assert sorted(label.text for label in drawn.shapes.labels) == ["A", "VDD", "VSS", "Y"]


# ---------------------------------------------------------------------------
# Refused placements
# ---------------------------------------------------------------------------

def refused(placement, match):
    with pytest.raises(ValueError, match=match):
        placement.circuit()
    with pytest.raises(ValueError, match=match):
        placement.layout()


def test_finger_on_wrong_diffusion_nets_is_refused():
    wrong = Island(NFET, 420, 150, ["VSS", "A", "VSS"], [Finger("MN", "A")] * 2)
    refused(inverter(n_island=wrong), "finger of MN is wired to")


def test_finger_with_source_and_drain_shorted_is_refused():
    wrong = Island(NFET, 420, 150, ["VSS", "VSS", "Y"], [Finger("MN", "A")] * 2)
    refused(inverter(n_island=wrong), "finger of MN is wired to")


def test_finger_on_wrong_gate_net_is_refused():
    wrong = Island(NFET, 420, 150, ["VSS", "Y", "VSS"], [Finger("MN", "Y")] * 2)
    refused(inverter(n_island=wrong), "finger of MN is wired to")


def test_device_placed_nowhere_is_refused():
    placement = inverter()
    placement.device("MX", NFET, 420, 150, "Y", "A", "VSS", "VSS")
    refused(placement, "MX is not placed")


def test_finger_of_unknown_device_is_refused():
    wrong = Island(NFET, 420, 150, ["VSS", "Y", "VSS"], [Finger("MN", "A"), Finger("MX", "A")])
    refused(inverter(n_island=wrong), "unknown device MX")


@pytest.mark.parametrize("w, l", [(840, 150), (420, 300)])
def test_island_of_another_size_is_refused(w, l):
    wrong = Island(NFET, w, l, ["VSS", "Y", "VSS"], [Finger("MN", "A")] * 2)
    refused(inverter(n_island=wrong), "MN is drawn in an island of another size or kind")


def test_island_of_another_kind_is_refused():
    wrong = Island(PFET, 420, 150, ["VSS", "Y", "VSS"], [Finger("MN", "A")] * 2)
    refused(inverter(n_island=wrong), "MN is drawn in an island of another size or kind")


def test_pmos_in_nmos_row_is_refused():
    placement = Placement("inv", ["A", "Y", "VDD", "VSS"])
    placement.device("MN", NFET, 420, 150, "Y", "A", "VSS", "VSS")
    placement.device("MP", PFET, 840, 150, "Y", "A", "VDD", "VDD")
    placement.row("n", "VSS", [Island(NFET, 420, 150, ["Y", "VSS"], [Finger("MN", "A")]),
                               Island(PFET, 840, 150, ["Y", "VDD"], [Finger("MP", "A")])])
    refused(placement, "MP is placed in a row of the other polarity")


def test_nmos_in_pmos_row_is_refused():
    refused(inverter(n_row="p"), "MN is placed in a row of the other polarity")


def test_device_defined_twice_is_refused():
    placement = inverter()
    with pytest.raises(ValueError, match="MN is defined twice"):
        placement.device("MN", NFET, 420, 150, "Y", "A", "VSS", "VSS")


def test_device_of_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="nokit_fet"):
        Placement("inv", ["A"]).device("MX", "nokit_fet", 420, 150, "Y", "A", "VSS", "VSS")


def test_port_without_a_device_is_refused():
    placement = inverter()
    placement.ports.append("EN")
    refused(placement, "EN")


# ---------------------------------------------------------------------------
# Rows of one polarity next to each other
# ---------------------------------------------------------------------------

def layer_region(shapes, name):
    import klayout.db as kdb

    region = kdb.Region()
    for box in shapes.on(name):
        region.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


@pytest.mark.parametrize("order", [["n", "n", "p", "p"], ["p", "p", "n", "n"], ["p", "n", "n", "p"]])
def test_stacked_rows_keep_well_and_tap_spacing(order):
    from oriel.tech import sky130

    placement = Placement("stack", ["A", "Y", "VDD", "VSS"])
    rows = []
    for index, polarity in enumerate(order):
        kind, ring, source = (NFET, "VSS", "VSS") if polarity == "n" else (PFET, "VDD", "VDD")
        name = f"M{index}"
        placement.device(name, kind, 420, 150, "Y", "A", source, source)
        rows.append((polarity, ring, [Island(kind, 420, 150, ["Y", source], [Finger(name, "A")])]))
    for polarity, ring, islands in rows:
        placement.row(polarity, ring, islands)
    shapes = placement.layout().shapes

    assert layer_region(shapes, "nwell").space_check(sky130.rule("nwell.2a")).is_empty()
    assert layer_region(shapes, "tap").space_check(sky130.rule("difftap.3")).is_empty()
