# ---------------------------------------------------------------------------
# test_extracted_sweep.py  sizing sweep of the stacked core
# ---------------------------------------------------------------------------

import pytest

from benches.core import budget as bench
from benches.core import extracted_sweep as sweep
from blocks import build
from oriel.checks import capacitance


def point(name, energy, delay, margin, failure=""):
    found = sweep.Point(name, {})
    found.failure = failure
    if not failure:
        found.wiring_ff = 20.0
        for corner in (sweep.ENERGY_CORNER, sweep.DELAY_CORNER):
            budget = bench.Budget(name, corner, energy if corner == sweep.ENERGY_CORNER else energy / 2)
            budget.delay_ns = delay if corner == sweep.DELAY_CORNER else delay / 2
            budget.decision_margin_ns = margin if corner == sweep.DELAY_CORNER else 0.6
            found.budgets[corner] = budget
            found.thresholds[corner] = 0.5
    return found


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

def test_overrides_replace_their_roles_only():
    sizes = sweep.sizes_of({"input": (2000, 200), "latch": "nand"})
    assert sizes["input"] == (2000, 200)
    assert sizes["tail"] == sweep.START["tail"]
    assert "latch" not in sizes


@pytest.mark.parametrize("overrides, message", [
    ({"pair": (1000, 150)}, "unknown device role"),
    ({"input": (1000,)}, "2 whole numbers"),
    ({"input": (1000, 0)}, "2 whole numbers"),
    ({"input": (1000.0, 150)}, "2 whole numbers"),
])
def test_bad_overrides_are_refused(overrides, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.sizes_of(overrides)


def test_every_round_names_known_roles():
    for variants in sweep.ROUNDS.values():
        for overrides in variants.values():
            sweep.sizes_of(overrides)


def test_every_variant_of_the_last_rounds_draws(tmp_path):
    for name, overrides in sweep.ROUNDS["round8"].items():
        placement = build.stacked_core(f"sw_{name}", sweep.sizes_of(overrides), overrides.get("latch", "nor"))
        assert placement.layout().ports


# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_least_energy_of_the_timely_points_is_taken(order):
    points = [point("a", 250.0, 1.20, 0.30), point("b", 240.0, 1.24, 0.25)]
    if order:
        points.reverse()
    chosen, held = sweep.best(points)
    assert chosen.name == "b" and not held


def test_a_point_just_past_the_delay_or_margin_is_not_timely():
    assert sweep.timely(point("a", 150.0, sweep.DELAY_TARGET_NS, sweep.MARGIN_NS))
    assert not sweep.timely(point("a", 150.0, sweep.DELAY_TARGET_NS + 0.001, sweep.MARGIN_NS))
    assert not sweep.timely(point("a", 150.0, sweep.DELAY_TARGET_NS, sweep.MARGIN_NS - 0.001))


def test_energy_just_at_the_target_holds_it():
    chosen, held = sweep.best([point("a", sweep.ENERGY_TARGET_FJ, 1.0, 0.5)])
    assert held
    chosen, held = sweep.best([point("a", sweep.ENERGY_TARGET_FJ + 0.1, 1.0, 0.5)])
    assert not held


@pytest.mark.parametrize("order", [0, 1])
def test_without_a_timely_point_the_largest_margin_is_taken(order):
    points = [point("a", 200.0, 1.5, 0.10), point("b", 300.0, 1.4, 0.15)]
    if order:
        points.reverse()
    chosen, held = sweep.best(points)
    assert chosen.name == "b" and not held


def test_failed_points_are_passed_over_and_all_failed_is_an_error():
    chosen, _ = sweep.best([point("a", 0, 0, 0, failure="no flip"), point("b", 250.0, 1.2, 0.3)])
    assert chosen.name == "b"
    with pytest.raises(sweep.SweepError, match="every run failed"):
        sweep.best([point("a", 0, 0, 0, failure="no flip")])


def test_table_names_a_failure():
    rows = sweep.table([point("a", 250.0, 1.2, 0.3), point("b", 0, 0, 0, failure="no flip")])
    assert rows[1].split()[:5] == ["a", "20.00", "250.0", "1.200", "0.300"]
    assert rows[2] == "b            failed: no flip"


def test_run_needs_variants_and_a_worker():
    with pytest.raises(sweep.SweepError, match="no variant"):
        sweep.run({}, "run")
    with pytest.raises(sweep.SweepError, match="at least one"):
        sweep.run({"a": {}}, "run", jobs=0)


# ---------------------------------------------------------------------------
# Switching wiring
# ---------------------------------------------------------------------------

def test_switching_wiring_leaves_out_vdd_to_vss(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core VDD VSS a\nC0 VDD VSS 5f\nC1 a VSS 1.5f\nC2 a VDD 0.5f\n.ends core\n")
    assert sweep.switching_wiring(path) == pytest.approx(2.0)


def test_switching_wiring_of_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core VDD VSS a\nC0 VDD VSS lots\n.ends core\n")
    with pytest.raises(capacitance.CapacitanceError):
        sweep.switching_wiring(path)


def test_command_line_needs_a_known_round_or_the_block(capsys):
    with pytest.raises(SystemExit):
        sweep.main([])
    with pytest.raises(SystemExit):
        sweep.main(["round99"])
    assert sweep.main(["--block", "--corners", "tt,warm"]) == 1
    assert "unknown corner warm" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Decision margin from the bench log
# ---------------------------------------------------------------------------

def decide_log(margins_ns, fall_ns=3.0):
    return "\n".join(["Circuit: bench"] + [f"DECIDE {cycle} {(fall_ns - margin) * 1e-9:.6e} {fall_ns * 1e-9:.6e}"
                                           for cycle, margin in enumerate(margins_ns, start=1)] + ["DONE"])


@pytest.mark.parametrize("margins", [(0.40, 0.25, 0.50), (0.50, 0.40, 0.25)])
def test_least_margin_in_any_order(margins):
    assert sweep.least_margin(decide_log(margins), 4, "core") == pytest.approx(0.25)


def test_decision_after_the_clock_fall_is_a_negative_margin():
    assert sweep.least_margin(decide_log((0.30, -0.01)), 3, "core") == pytest.approx(-0.01)


@pytest.mark.parametrize("line", ["DECIDE 2 1.2e-09", "DECIDE 2 $&tdec_2 3e-09", "DECIDE x 1e-09 3e-09"])
def test_garbled_decision_line_fails(line):
    log = decide_log((0.30,)) + "\n" + line
    with pytest.raises(sweep.SweepError, match="cannot parse"):
        sweep.least_margin(log, 3, "core")


@pytest.mark.parametrize("margins", [(), (0.30,), (0.30, 0.20, 0.10)])
def test_missing_or_extra_cycles_fail(margins):
    with pytest.raises(sweep.SweepError, match="expected"):
        sweep.least_margin(decide_log(margins), 3, "core")


def test_cycle_decided_twice_fails():
    log = decide_log((0.30, 0.20)) + "\nDECIDE 2 1e-09 3e-09"
    with pytest.raises(sweep.SweepError, match="twice"):
        sweep.least_margin(log, 3, "core")


def test_variant_of_an_unknown_core_fails_on_its_point(tmp_path):
    point = sweep.measure("f9_block", {**sweep.BLOCK, "core": "f9"}, tmp_path)
    assert "no comparator 'f9'" in point.failure


def test_variants_with_mu_draw_their_core(tmp_path):
    for name, overrides in sweep.ROUNDS["round9"].items():
        sizes = sweep.sizes_of(overrides)
        assert "core" not in sizes and sizes["input"] == sweep.BLOCK["input"]
