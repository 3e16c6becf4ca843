# ---------------------------------------------------------------------------
# test_stacked_targets.py  targets of every extracted stacked core
# ---------------------------------------------------------------------------

import pytest

from benches.core import budget as bench
from benches.core import stacked_targets as targets

CORNERS = ("tt", "ss_cold", "ff_hot")


def core(name="f6", wiring=14.0, area=140.0, energy=170.0, delay=1.2, margins=(0.5, 0.3, 0.6),
         thresholds=(84.0, 90.0, 80.0), design=84.375):
    item = targets.Core(name, design, 5.0, area, wiring)
    for corner, margin, threshold in zip(CORNERS, margins, thresholds):
        found = bench.Budget(name, corner, energy if corner == "ff_hot" else energy / 2)
        found.delay_ns = delay if corner == "ss_cold" else delay / 2
        found.decision_margin_ns = margin
        item.budgets[corner] = found
        item.thresholds[corner] = threshold
    return item


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("margins, least, at", [((0.5, 0.3, 0.6), 0.3, "ss_cold"), ((0.3, 0.5, 0.6), 0.3, "tt"),
                                                ((0.6, 0.5, 0.3), 0.3, "ff_hot")])
def test_margin_is_the_least_in_any_order(margins, least, at):
    assert core(margins=margins).margin(CORNERS) == (least, at)


@pytest.mark.parametrize("thresholds, largest, at", [((84.0, 90.0, 80.0), 5.625, "ss_cold"),
                                                     ((90.0, 84.0, 75.0), 9.375, "ff_hot")])
def test_departure_is_the_largest_in_any_order(thresholds, largest, at):
    departure, corner = core(thresholds=thresholds).departure(CORNERS)
    assert departure == pytest.approx(largest) and corner == at


def test_departure_keeps_the_sign_of_a_negative_design():
    item = core("f0", thresholds=(-84.0, -70.0, -90.0), design=-84.375)
    assert item.departure(CORNERS) == (pytest.approx(14.375), "ss_cold")


def test_missing_corner_fails():
    item = core()
    del item.budgets["tt"]
    with pytest.raises(targets.TargetError, match="no figures at tt"):
        item.margin(CORNERS)
    with pytest.raises(targets.TargetError, match="no figures at ff_hot"):
        core(energy=170.0).__class__("f6", 84.375, 5.0).energy_fj


# ---------------------------------------------------------------------------
# Misses
# ---------------------------------------------------------------------------

def test_core_on_every_limit_misses_nothing():
    item = core(wiring=targets.WIRING_FF, area=targets.AREA_UM2, energy=targets.ENERGY_FJ,
                delay=targets.DELAY_NS, margins=(targets.MARGIN_NS, 0.5, 0.5))
    assert targets.misses([item], CORNERS) == []


@pytest.mark.parametrize("changes, label", [
    (dict(wiring=targets.WIRING_FF + 0.01), "switching wiring"),
    (dict(area=targets.AREA_UM2 + 0.1), "area"),
    (dict(energy=targets.ENERGY_FJ + 0.1), "energy at ff_hot"),
    (dict(delay=targets.DELAY_NS + 0.001), "delay at ss_cold"),
    (dict(margins=(0.5, targets.MARGIN_NS - 0.001, 0.5)), "decision margin"),
])
def test_just_past_each_limit_is_a_miss(changes, label):
    found = targets.misses([core(**changes)], CORNERS)
    assert len(found) == 1 and found[0].startswith(f"f6: {label}")


def test_coarse_energy_is_reported_not_judged():
    assert targets.misses([core("c2", energy=400.0, design=250.0, thresholds=(250.0,) * 3)], CORNERS) == []
    assert targets.misses([core("c1", energy=400.0, design=0.0, thresholds=(0.5,) * 3)], CORNERS)


def test_failed_core_is_refused():
    item = core()
    item.failures["ss_cold"] = "search did not flip"
    with pytest.raises(targets.TargetError, match="f6 was not measured: search did not flip"):
        targets.misses([item], CORNERS)


def test_missing_wiring_is_refused():
    with pytest.raises(targets.TargetError, match="no switching wiring"):
        targets.misses([core(wiring=None)], CORNERS)


def test_mean_energy_needs_every_core():
    cores = [core("f5", energy=150.0), core("f6", energy=170.0)]
    assert targets.mean_energy(cores, ["f5", "f6"]) == pytest.approx(160.0)
    with pytest.raises(targets.TargetError, match="f4 is missing"):
        targets.mean_energy(cores, ["f4", "f5", "f6"])


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    assert targets.main([str(tmp_path), "--cores", "f6", "--run", str(tmp_path / "run")]) == 1
    assert "cmp_f6.spice is missing" in capsys.readouterr().err


def test_unknown_core_fails(tmp_path, capsys):
    assert targets.main([str(tmp_path), "--cores", "f9", "--run", str(tmp_path / "run")]) == 1
    assert "f9" in capsys.readouterr().err


def test_corners_without_the_delay_corner_fail(tmp_path, capsys):
    assert targets.main([str(tmp_path), "--cores", "f6", "--corners", "tt,ff_hot"]) == 1
    assert "ss_cold" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    (tmp_path / "cmp_f6.spice").write_text("this is no netlist\n")
    assert targets.main([str(tmp_path), "--cores", "f6", "--run", str(tmp_path / "run")]) == 1
    assert "targets not measured" in capsys.readouterr().err
