# ---------------------------------------------------------------------------
# test_core_forms.py  Mu and dummy of every threshold form
# ---------------------------------------------------------------------------

import pytest

from blocks import cmpbank
from oriel.compiler import core


def devices(unbalance, form):
    circuit = core.core("cmp_x", cmpbank.SIZES, unbalance, form).circuit()
    return {d.name: d for d in circuit.devices if d.name.startswith("MU")}


def test_vdd_form_has_a_capacitor_connected_dummy():
    found = devices(core.Unbalance("n", 420, 470, 150), "vdd")
    assert (found["MU"].drain, found["MU"].gate, found["MU"].source) == ("xn", "VDD", "tail")
    assert (found["MUD"].drain, found["MUD"].gate, found["MUD"].source, found["MUD"].l) == ("xp", "VDD", "xp", 150)


def test_split_form_shares_fingers_between_inputs():
    found = devices(core.Unbalance("p", 1000, 300, fingers=4), "split")
    assert (found["MUA"].gate, found["MUA"].fingers, found["MUA"].drain) == ("INP", 2, "xp")
    assert (found["MUB"].gate, found["MUB"].fingers, found["MUB"].drain) == ("INN", 2, "xp")
    assert (found["MUD"].drain, found["MUD"].gate, found["MUD"].source, found["MUD"].fingers) == ("xn", "VSS", "tail", 4)


@pytest.mark.parametrize("side, node, own, cross", [("p", "xp", "MUA", "MUB"), ("n", "xn", "MUB", "MUA")])
def test_lean_form_gives_three_fingers_in_four_to_its_own_input(side, node, own, cross):
    found = devices(core.Unbalance(side, 1100, 300, fingers=12), "lean")
    assert found[own].fingers == 9 and found[cross].fingers == 3
    assert found[own].gate == ("INP" if side == "p" else "INN")
    assert {found[own].drain, found[cross].drain} == {node}
    assert found["MUD"].fingers == 12 and found["MUD"].gate == "VSS"


def test_own_form_gates_mu_by_its_own_input():
    found = devices(core.Unbalance("n", 1000, 300, fingers=2), "own")
    assert (found["MU"].gate, found["MU"].drain, found["MU"].fingers) == ("INN", "xn", 2)


@pytest.mark.parametrize("form", core.FORMS)
def test_zero_core_holds_a_dummy_on_both_nodes(form):
    found = devices(None, form)
    assert set(found) == {"MUDP", "MUDN"}
    left, right = found["MUDP"], found["MUDN"]
    assert (left.drain, right.drain) == ("xp", "xn")
    assert (left.gate, left.w, left.l, left.fingers) == (right.gate, right.w, right.l, right.fingers)


@pytest.mark.parametrize("form, fingers", [("split", 3), ("lean", 6), ("lean", 2)])
def test_finger_count_the_form_cannot_share_is_refused(form, fingers):
    with pytest.raises(ValueError, match="fingers"):
        core.core("cmp_x", cmpbank.SIZES, core.Unbalance("n", 1000, 300, fingers=fingers), form)


def test_unknown_form_is_refused():
    with pytest.raises(ValueError, match="unknown threshold form 'nokit'"):
        core.core("cmp_x", cmpbank.SIZES, None, "nokit")


@pytest.mark.parametrize("form, unbalance", [
    ("split", core.Unbalance("n", 1000, 300, fingers=4)),
    ("lean", core.Unbalance("p", 1200, 300, fingers=12)),
    ("own", core.Unbalance("p", 1000, 300, fingers=2)),
])
def test_every_form_lays_out(form, unbalance):
    layout = core.core("cmp_x", cmpbank.SIZES, unbalance, form).layout()
    assert layout.shapes.bbox().width > 0
