# ---------------------------------------------------------------------------
# test_extracted_budget.py  energy and delay budget of an extracted core
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches.core import characterise
from benches.core import extracted_budget as budget

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "views" / "netlist" / "cmp_c1.spice"


def write(tmp_path, text, name="core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Instrumented netlist
# ---------------------------------------------------------------------------

def test_every_pull_up_gets_the_group_of_the_net_it_charges(tmp_path):
    path, _, owner, nodes = budget.instrument(VIEW, tmp_path, 3.4)
    text = path.read_text()
    assert sorted(owner.values()).count("integration") == 2
    assert sorted(owner.values()).count("regeneration") == 4
    assert nodes == ("a", "b")
    for ammeter in owner:
        assert f"{ammeter} VDD " in text


def test_a_pull_up_of_an_unknown_net_is_refused(tmp_path):
    text = VIEW.read_text().replace(".ends", "XEXTRA zz CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n.ends")
    with pytest.raises(budget.BudgetError, match="zz, which is in no node group"):
        budget.instrument(write(tmp_path, text), tmp_path / "out", 3.4)


def test_an_nmos_on_vdd_is_refused(tmp_path):
    text = VIEW.read_text().replace(".ends", "XEXTRA xp CLK VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends")
    with pytest.raises(budget.BudgetError, match="source or drain on VDD"):
        budget.instrument(write(tmp_path, text), tmp_path / "out", 3.4)


def test_a_group_with_no_pull_up_is_refused(tmp_path):
    lines = [line for line in VIEW.read_text().splitlines() if not line.startswith(("XMRX1", "XMRX2"))]
    with pytest.raises(budget.BudgetError, match="no pull-up charges the integration"):
        budget.instrument(write(tmp_path, "\n".join(lines) + "\n"), tmp_path / "out", 3.4)


@pytest.mark.parametrize("nets, expected", [({"s", "r", "q"}, ("s", "r")), ({"a", "b"}, ("a", "b"))])
def test_decision_nodes_follow_the_output_stage(nets, expected):
    assert budget.decision_nodes(nets) == expected


def test_a_core_with_no_latch_nodes_is_refused():
    with pytest.raises(budget.BudgetError, match="no output latch nodes"):
        budget.decision_nodes({"s", "b"})


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

GOOD = "\n".join([
    "AMM vam0 1.0e-14",
    "AMM vam1 2.0e-14",
    "STAGE 1 5.2e-09 5.25e-09 5.6e-09 6.0e-09",
    "STAGE 2 9.2e-09 9.25e-09 9.6e-09 10.0e-09",
])


def test_group_energy_is_charge_times_vdd_per_decision():
    groups, crossings = budget.parse(GOOD, {"vam0": "integration", "vam1": "output"}, 3, 2.0, "log")
    assert groups["integration"] == pytest.approx(1.0e-14 * 2.0 / 2 * 1e15)
    assert groups["output"] == pytest.approx(20.0)
    assert crossings[2] == pytest.approx([9.2, 9.25, 9.6, 10.0])


@pytest.mark.parametrize("line", ["AMM vam0 lots", "STAGE 1 5e-9 x 5e-9 6e-9", "STAGE 1 5e-9"])
def test_garbled_lines_fail(line):
    with pytest.raises(budget.BudgetError, match="cannot parse"):
        budget.parse(GOOD + "\n" + line, {"vam0": "integration", "vam1": "output"}, 3, 2.0, "log")


def test_missing_charge_or_cycle_fails():
    with pytest.raises(budget.BudgetError, match="charge of vam2"):
        budget.parse(GOOD, {"vam0": "integration", "vam2": "output"}, 3, 2.0, "log")
    with pytest.raises(budget.BudgetError, match="cycle 3"):
        budget.parse(GOOD, {"vam0": "integration"}, 4, 2.0, "log")


def test_chain_and_output_edges_must_pair(tmp_path):
    text = "EDGE 0 1 rise 5.0e-09 6.0e-09\nCHAIN 1 4.8e-09\nEDGE 0 2 fall 9.0e-09 10.0e-09\n"
    with pytest.raises(budget.BudgetError, match="do not pair"):
        budget.edges_of(text, "log")
    found = budget.edges_of(text + "CHAIN 2 8.8e-09\n", "log")
    assert found[2] == pytest.approx((8.8, 9.0, 10.0))


# ---------------------------------------------------------------------------
# Stages and the worst cycle
# ---------------------------------------------------------------------------

def test_stages_sum_to_the_delay_from_the_chain():
    stages = budget.stage_times(0.0, 0.2, 0.45, 0.4, 0.9, 1.2)
    assert stages == pytest.approx({"clock": 0.2, "integration": 0.2, "regeneration": 0.5, "output latch": 0.3})
    assert sum(stages.values()) == pytest.approx(1.2)


def test_crossings_out_of_order_fail():
    with pytest.raises(budget.BudgetError, match="out of order"):
        budget.stage_times(0.0, 0.2, 0.45, 0.4, 0.3, 1.2)


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_slowest_cycle_sets_the_delay_and_least_margin_the_margin(first, second):
    result = characterise.Result("c", "c", core_fj=100.0, clock_fj=40.0)
    groups = {"integration": 40.0, "regeneration": 20.0, "output": 40.0}
    edges = {1: (4.0, 4.2, 4.0 + first), 2: (8.0, 8.2, 8.0 + second)}
    crossings = {1: [4.4, 4.5, 4.8, 5.1], 2: [8.4, 8.5, 8.7, 9.1]}
    found = budget.assemble(result, groups, crossings, edges, "ff_hot")
    assert found.delay_ns == pytest.approx(1.3)
    assert found.decision_margin_ns == pytest.approx(0.3)
    assert found.groups["clock"] == 40.0


def test_groups_far_from_the_supplies_fail():
    result = characterise.Result("c", "c", core_fj=100.0, clock_fj=40.0)
    groups = {"integration": 40.0, "regeneration": 20.0, "output": 25.0}
    with pytest.raises(budget.BudgetError, match="more than 10% apart"):
        budget.assemble(result, groups, {1: [4.4, 4.5, 4.8, 5.1]}, {1: (4.0, 4.2, 5.2)}, "ff_hot")


@pytest.mark.parametrize("row", list(budget.ENERGY_BUDGET_FJ))
def test_an_energy_row_just_past_its_budget_is_over(row):
    found = budget.Budget("c", "ff_hot", 100.0, {group: 0.0 for group in budget.ENERGY_BUDGET_FJ})
    found.groups[row] = budget.ENERGY_BUDGET_FJ[row] + 0.01
    assert budget.over(budget.energy_rows(found)) == [row]
    found.groups[row] = budget.ENERGY_BUDGET_FJ[row]
    assert budget.over(budget.energy_rows(found)) == []


def test_the_delay_total_just_past_its_target_is_over():
    found = budget.Budget("c", "ss_cold", 100.0, stages={"clock": 0.1, "integration": 0.1, "regeneration": 0.1,
                                                          "output latch": 0.1})
    found.delay_ns = budget.DELAY_TARGET_NS + 0.001
    assert budget.over(budget.delay_rows(found)) == ["total"]
    found.delay_ns = budget.DELAY_TARGET_NS
    assert budget.over(budget.delay_rows(found)) == []


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="unknown corner"):
        budget.measure(VIEW, 0.0, tmp_path, "warm", 3.4)
