# ---------------------------------------------------------------------------
# test_tech.py  SKY130 layers, rules and device kinds
# ---------------------------------------------------------------------------

import pytest

from oriel.tech import sky130

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, number", [
    ("nwell",      (64, 20)),
    ("diff",       (65, 20)),
    ("poly",       (66, 20)),
    ("nsdm",       (93, 44)),
    ("psdm",       (94, 20)),
    ("met3",       (70, 20)),
    ("met3.label", (70, 5)),
])
def test_layer_numbers(name, number):
    assert sky130.layer(name) == number


def test_unknown_layer_is_refused():
    with pytest.raises(KeyError, match="nokit_layer"):
        sky130.layer("nokit_layer")


def test_rules_by_kit_name():
    assert sky130.rule("difftap.2") == 420
    assert sky130.rule("poly.1a") == 150


def test_unknown_rule_is_refused():
    with pytest.raises(KeyError, match="nokit.1"):
        sky130.rule("nokit.1")


def test_every_rule_in_nm_lies_on_the_grid():
    off = {name: value for name, value in sky130.RULES.items() if value % sky130.GRID}
    assert off == {}


# ---------------------------------------------------------------------------
# Device kinds
# ---------------------------------------------------------------------------

def test_only_the_two_core_devices_are_offered():
    assert set(sky130.DEVICES) == {"nfet_01v8", "pfet_01v8"}


@pytest.mark.parametrize("kind, model, polarity, implant", [
    ("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", "nsdm"),
    ("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", "psdm"),
])
def test_device_kind(kind, model, polarity, implant):
    spec = sky130.device(kind)
    assert (spec.model, spec.polarity, spec.implant) == (model, polarity, implant)
    assert (spec.min_w, spec.min_l) == (420, 150)


def test_unknown_device_kind_is_refused():
    with pytest.raises(ValueError, match="unknown device 'nokit_fet'"):
        sky130.device("nokit_fet")


# ---------------------------------------------------------------------------
# Grid snapping
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, snapped", [(0, 0), (2, 0), (3, 5), (417, 415), (418, 420), (-7, -5)])
def test_snap(value, snapped):
    assert sky130.snap(value) == snapped


def test_micrometres_to_grid():
    assert sky130.nm(0.42) == 420
    assert sky130.nm(1.2345) == 1235
