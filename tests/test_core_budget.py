# ---------------------------------------------------------------------------
# test_core_budget.py  load allowances, budget bench and sizing sweep
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from benches.core import budget, characterise, loads, sweep, targets
from benches.threshold.search import CORNERS

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "views" / "netlist" / "cmp_c1.spice"

CORE = """\
* test core
.subckt tcore VDD VSS CLK INP INN OUTP OUTN
XMRX1 xp clki VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
XMIP xp INP tail VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 m=4
XMIN xn INN tail VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 m=4
.ends tcore
"""


def write(tmp_path, text, name="tcore.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Allowances
# ---------------------------------------------------------------------------

def test_allowances_add_trim_to_integration_nodes():
    found = loads.allowances(4.0)
    assert found["xp"] == loads.WIRING_FF["xp"] + 4.0
    assert found["xn"] == loads.WIRING_FF["xn"] + 4.0
    assert found["rp"] == loads.WIRING_FF["rp"]


@pytest.mark.parametrize("trim, wiring", [(-0.1, None), (0.0, {"xp": -0.1}), (0.0, {"xp": float("nan")})],
                         ids=["negative_trim", "negative_wiring", "nan_wiring"])
def test_allowances_refuse_bad_values(trim, wiring):
    with pytest.raises(loads.LoadError):
        loads.allowances(trim, wiring)


def test_loaded_copy_renames_and_loads(tmp_path):
    path, cell = loads.loaded(write(tmp_path, CORE), tmp_path / "out", 2.0, {"xp": 1.5, "tail": 1.0, "xn": 0.0})
    text = path.read_text()
    assert cell == "tcore_loaded" and ".subckt tcore_loaded VDD" in text
    assert "CALLOW_xp xp VSS 3.5f" in text and "CALLOW_tail tail VSS 1f" in text
    assert text.index("CALLOW_xp") < text.index(".ends")


def test_loaded_refuses_a_net_that_is_not_in_the_core(tmp_path):
    with pytest.raises(loads.LoadError, match="rp"):
        loads.loaded(write(tmp_path, CORE), tmp_path / "out", 0.0, {"xp": 1.0, "rp": 1.0})


@pytest.mark.parametrize("text", ["", CORE + CORE.replace("tcore", "tcore2"), CORE.replace(".ends tcore\n", "")],
                         ids=["empty", "two_cells", "no_ends"])
def test_loaded_refuses_a_garbled_netlist(tmp_path, text):
    with pytest.raises(loads.LoadError):
        loads.loaded(write(tmp_path, text), tmp_path / "out", 0.0, {"xp": 1.0})


def test_loaded_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(loads.LoadError, match="cannot read"):
        loads.loaded(tmp_path / "absent.spice", tmp_path / "out")


# ---------------------------------------------------------------------------
# Instrumented netlist
# ---------------------------------------------------------------------------
# The view is the stacked core with the NAND latch and no clock buffer of its
# own. The compact core (own clock buffer, NOR latch) and the stacked core
# with the NOR latch come from the core_kinds fixture.

KINDS = ("compact", "stacked_nor", "stacked_nand")
LATCH = {"compact": "nor", "stacked_nor": "nor", "stacked_nand": "nand"}


def without(netlist, tmp_path, *devices):
    """Copy of a netlist without the lines of the named devices."""
    lines = [line for line in netlist.read_text().splitlines() if not line.startswith(tuple(f"X{d} " for d in devices))]
    return write(tmp_path, "\n".join(lines) + "\n", "short.spice")


def test_view_is_the_stacked_nand_core():
    text = VIEW.read_text()
    assert "XMSPA1 a rn VDD VDD" in text and " clki " not in text and " qb " not in text


@pytest.mark.parametrize("kind", KINDS)
def test_every_pull_up_gets_an_ammeter(tmp_path, core_kinds, kind):
    path, cell, devices = budget.instrument(core_kinds[kind], tmp_path / "out")
    text = path.read_text()
    expected = sorted(device for group in budget.node_groups(LATCH[kind]).values() for device in group
                      if kind == "compact" or device not in budget.OWN_CLOCK)
    assert devices == expected
    for device in expected:
        assert f"VAM_{device} VDD vdd_{device.lower()} 0" in text
    for line in text.splitlines():
        if line.startswith("X"):
            assert "VDD" not in line.split()[1:4:2], line
    assert budget.has_net(path, "clki") is (kind == "compact")


def test_output_group_follows_the_latch():
    assert budget.node_groups("nor") == budget.GROUPS
    nand = budget.node_groups("nand")
    assert nand["output"] == ("MSPA1", "MSPA2", "MSPB1", "MSPB2", "MOP1", "MOP2")
    assert {group: nand[group] for group in ("integration", "regeneration", "clock")} == \
        {group: budget.GROUPS[group] for group in ("integration", "regeneration", "clock")}
    with pytest.raises(budget.BudgetError, match="'xor'"):
        budget.node_groups("xor")


@pytest.mark.parametrize("kind, device", [
    ("compact", "XMEXTRA"), ("stacked_nor", "XMEXTRA"), ("stacked_nand", "XMEXTRA"),
    ("stacked_nand", "XMBP1"), ("stacked_nor", "XMSPA1"),
], ids=["compact", "stacked_nor", "stacked_nand", "nor_device_in_nand", "nand_device_in_nor"])
def test_a_pull_up_in_no_group_fails(tmp_path, core_kinds, kind, device):
    extra = f"{device} xp rn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 nf=1 m=1\n.ends"
    text = core_kinds[kind].read_text().replace(".ends", extra)
    with pytest.raises(budget.BudgetError, match=f"{device} draws from VDD but is in no node group"):
        budget.instrument(write(tmp_path, text, "extra.spice"), tmp_path / "out")


@pytest.mark.parametrize("kind, device", [
    ("compact", "MOP1"), ("compact", "MRL2"), ("compact", "MSP1A"),
    ("stacked_nor", "MOP1"), ("stacked_nor", "MRL2"), ("stacked_nor", "MBP2"),
    ("stacked_nand", "MOP1"), ("stacked_nand", "MRL2"), ("stacked_nand", "MSPA2"), ("stacked_nand", "MSPB1"),
])
def test_a_missing_pull_up_fails(tmp_path, core_kinds, kind, device):
    with pytest.raises(budget.BudgetError, match=device):
        budget.instrument(without(core_kinds[kind], tmp_path, device), tmp_path / "out")


@pytest.mark.parametrize("dropped, kept", [("MCK1P", "MCK2P"), ("MCK2P", "MCK1P")])
def test_half_a_clock_buffer_fails(tmp_path, core_kinds, dropped, kept):
    netlist = without(core_kinds["compact"], tmp_path, dropped)
    with pytest.raises(budget.BudgetError, match=f"has {kept} but lacks {dropped}"):
        budget.instrument(netlist, tmp_path / "out")


def test_own_kind_allowances_are_the_default(tmp_path, core_kinds):
    added = {}
    for kind in KINDS:
        path, _, _ = budget.instrument(core_kinds[kind], tmp_path / kind)
        added[kind] = {line.split()[1] for line in path.read_text().splitlines() if line.startswith("CALLOW_")}
    assert added["compact"] == set(loads.WIRING_FF)
    assert added["stacked_nor"] == set(loads.WIRING_FF) - {"clki", "clkb"}
    # the committed views are the drain form, which has no tail node
    assert added["stacked_nand"] == {"xp", "xn", "rp", "rn", "a", "b", "na", "nb"}


@pytest.mark.parametrize("kind, net", [("compact", "sp1"), ("compact", "clkb"), ("stacked_nor", "sp2"),
                                       ("stacked_nor", "tail"), ("stacked_nand", "na")])
def test_a_core_lacking_a_net_of_its_kind_is_refused(tmp_path, core_kinds, kind, net):
    text = re.sub(rf"\b{net}\b", "n7", core_kinds[kind].read_text())
    with pytest.raises(loads.LoadError, match=f"nets {net} of the allowance table"):
        budget.instrument(write(tmp_path, text, "renamed.spice"), tmp_path / "out")


def test_a_core_of_no_known_latch_is_refused(tmp_path):
    text = re.sub(r"\bb\b", "n7", VIEW.read_text())
    with pytest.raises(budget.BudgetError, match="neither of the latch pairs"):
        budget.instrument(write(tmp_path, text, "nolatch.spice"), tmp_path / "out")


def test_clock_stage_starts_at_clki_or_at_the_pin(core_kinds):
    cores = [characterise.Core("compact", core_kinds["compact"], 0.0), characterise.Core("bare", VIEW, 0.0)]
    lines = budget.extra_measures(cores, [[], []], 1.8, 3)
    assert any(re.match(r"meas tran tclki_0_1 when v\(xcore0\.clki\)=0\.9 rise=1 ", line) for line in lines)
    assert any(re.match(r"meas tran tclki_1_1 when v\(clk1\)=0\.9 rise=1 ", line) for line in lines)


# Cycle 1 takes the input below the threshold (OUTP falls), cycle 2 above it
@pytest.mark.parametrize("kind, falling, rising", [("compact", "r", "s"), ("stacked_nor", "r", "s"),
                                                   ("stacked_nand", "b", "a")])
def test_decision_node_follows_the_latch(core_kinds, kind, falling, rising):
    core = characterise.Core("core", core_kinds[kind], 0.0)
    lines = budget.extra_measures([core], [[]], 1.8, 3)
    assert any(re.match(rf"meas tran tdec_0_1 when v\(xcore0\.{falling}\)=0\.9 rise=1 ", line) for line in lines)
    assert any(re.match(rf"meas tran tdec_0_2 when v\(xcore0\.{rising}\)=0\.9 rise=1 ", line) for line in lines)


def test_a_missing_netlist_fails_the_clock_stage(tmp_path):
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.has_net(tmp_path / "absent.spice", "clki")
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.extra_measures([characterise.Core("absent", tmp_path / "absent.spice", 0.0, cell="x")], [[]], 1.8, 3)


# ---------------------------------------------------------------------------
# Stages, groups and budgets
# ---------------------------------------------------------------------------

def test_stages_sum_to_the_delay():
    stages = budget.stage_times(1.0, 1.1, 1.45, 1.4, 1.8, 2.1)
    assert stages["integration"] == pytest.approx(0.3)
    assert sum(stages.values()) == pytest.approx(1.1)


def test_stage_crossings_out_of_order_fail():
    with pytest.raises(budget.BudgetError, match="out of order"):
        budget.stage_times(1.0, 1.1, 1.4, 1.4, 1.8, 1.7)


def result(energy_fj, clock_fj=10.0, rising=(0.8,), falling=(0.9,)):
    found = characterise.Result("c1", "cmp_c1", list(rising), list(falling))
    found.core_fj, found.clock_fj = energy_fj - clock_fj, clock_fj
    return found


CROSSINGS = {1: (5.0, 5.9, 5.1, 5.35, 5.3, 5.7, 6.0), 2: (9.0, 9.8, 9.1, 9.3, 9.35, 9.6, 10.0)}


def groups(total):
    return {"integration": total * 0.5, "regeneration": total * 0.2, "output": total * 0.3, "clock": 0.0}


@pytest.mark.parametrize("share, passes", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)],
                         ids=["groups_low_past", "groups_low_inside", "groups_high_inside", "groups_high_past"])
def test_groups_must_agree_with_the_supplies(share, passes):
    # the clock driver's own 10 fJ joins the clock group
    parts = groups(200.0 * share - 10.0)
    if passes:
        found = budget.assemble(result(200.0), "ff_hot", parts, CROSSINGS, "log")
        assert found.rest_fj == pytest.approx(200.0 * (1 - share))
    else:
        with pytest.raises(budget.BudgetError, match="apart"):
            budget.assemble(result(200.0), "ff_hot", parts, CROSSINGS, "log")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)], ids=["worst_second", "worst_first"])
def test_worst_cycle_and_least_margin_are_taken(order):
    crossings = {cycle: CROSSINGS[cycle] for cycle in order}
    found = budget.assemble(result(100.0, 0.0), "ss_cold", groups(100.0), crossings, "log")
    assert found.delay_ns == pytest.approx(0.9)
    assert found.stages["output latch"] == pytest.approx(0.2)
    assert found.decision_margin_ns == pytest.approx(0.3)


def budget_of(energy, stages, delay):
    found = budget.Budget("c1", "ff_hot", energy, dict(groups(energy)), 0.0, dict(stages), delay, 0.1)
    return found


@pytest.mark.parametrize("row", list(budget.ENERGY_BUDGET_FJ))
def test_energy_row_just_past_its_budget_is_over(row):
    found = budget_of(100.0, dict.fromkeys(budget.STAGES, 0.1), 0.4)
    found.groups = {name: 0.0 for name in budget.GROUPS}
    found.groups[row] = budget.ENERGY_BUDGET_FJ[row] + 0.01
    assert budget.over(budget.energy_rows(found)) == [row]
    found.groups[row] = budget.ENERGY_BUDGET_FJ[row] - 0.01
    assert budget.over(budget.energy_rows(found)) == []


@pytest.mark.parametrize("row", ["clock buffer", "core", "output latch", "total"])
def test_delay_row_just_past_its_budget_is_over(row):
    stages = {"clock buffer": 0.1, "integration": 0.1, "regeneration": 0.1, "output latch": 0.1}
    limit = budget.DELAY_TARGET_NS if row == "total" else budget.DELAY_BUDGET_NS[row]
    if row == "core":
        stages["integration"] = limit / 2
        stages["regeneration"] = limit / 2 + 0.001
    elif row != "total":
        stages[row] = limit + 0.001
    delay = limit + 0.001 if row == "total" else 0.5
    assert budget.over(budget.delay_rows(budget_of(100.0, stages, delay))) == [row]


def test_garbled_bench_lines_fail():
    core = characterise.Core("c1", VIEW, 0.0)
    for text in ["AMM 0 MRX1 nonsense\n", "STAGE 0 1 1e-9 2e-9\n", "STAGE 0 1 1e-9 x 1 1 1\n"]:
        with pytest.raises(budget.BudgetError, match="cannot parse"):
            budget.parse(text, [core], [["MRX1"]], 3, 1.8, "log")


def test_missing_charge_fails():
    core = characterise.Core("c1", VIEW, 0.0)
    with pytest.raises(budget.BudgetError, match="charge of MRX2"):
        budget.parse("AMM 0 MRX1 1e-13\n", [core], [["MRX1", "MRX2"]], 3, 1.8, "log")


def test_charge_of_a_device_in_no_group_fails():
    core = characterise.Core("c1", VIEW, 0.0)
    with pytest.raises(budget.BudgetError, match="MEXTRA is in no node group"):
        budget.parse("AMM 0 MEXTRA 1e-13\n", [core], [["MEXTRA"]], 3, 1.8, "log")


def test_missing_stage_fails():
    core = characterise.Core("c1", VIEW, 0.0)
    text = "AMM 0 MRX1 1e-13\nEDGE 0 1 fall 5e-9 6e-9\n"
    with pytest.raises(budget.BudgetError, match="cycle 1"):
        budget.parse(text, [core], [["MRX1"]], 3, 1.8, "log")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(budget.BudgetError, match="not found"):
        budget.budget(VIEW, 0.0, tmp_path / "run", "tt")


# ---------------------------------------------------------------------------
# One run and its second method
# ---------------------------------------------------------------------------

EXTRA_FF = 5.0


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    run = tmp_path_factory.mktemp("budget")
    plain = budget.budget(VIEW, 0.0, run / "plain", "tt", trim_ff=0.0, cycles=4)
    heavy = budget.budget(VIEW, 0.0, run / "heavy", "tt", trim_ff=EXTRA_FF, cycles=4)
    return plain, heavy


def test_bare_core_has_only_the_chain_copy_as_its_clock(pair):
    plain, _ = pair
    print(f"bare core at tt: {plain.energy_fj:.1f} fJ, clock {plain.groups['clock']:.1f} fJ, "
          f"chain input to CLK {plain.clock_path_ns:.3f} ns, CLK to OUTP {plain.delay_ns:.3f} ns")
    assert plain.stages["clock buffer"] == 0.0
    assert 0 < plain.clock_path_ns < plain.delay_ns


def test_buffered_core_adds_its_own_clock_devices(pair, tmp_path, core_kinds):
    plain, _ = pair
    found = budget.budget(core_kinds["compact"], 0.0, tmp_path / "run", "tt", trim_ff=0.0, cycles=4)
    print(f"compact core at tt: {found.energy_fj:.1f} fJ, clock {found.groups['clock']:.1f} fJ, "
          f"clock buffer {found.stages['clock buffer']:.3f} ns, chain input to CLK {found.clock_path_ns:.3f} ns")
    assert abs(found.rest_fj) <= budget.AGREEMENT * found.energy_fj
    assert found.stages["clock buffer"] > 0 and found.clock_path_ns > 0
    assert found.groups["clock"] > plain.groups["clock"]


def test_budget_run_agrees_with_the_supplies(pair):
    for found in pair:
        assert abs(found.rest_fj) <= budget.AGREEMENT * found.energy_fj
        assert sum(found.stages.values()) == pytest.approx(found.delay_ns, abs=1e-6)
        assert found.decision_margin_ns > 0


def test_integration_energy_follows_the_added_capacitance(pair):
    # Both integration nodes swing the full supply every decision, so extra
    # capacitance on each must cost 2 C VDD^2. Part of that charge reaches xp
    # and xn from the rn and rp reset switches through the latch NMOS, which
    # conduct until the integration nodes are within a threshold of VDD.
    plain, heavy = pair
    vdd = CORNERS["tt"][1]
    hand_fj = 2 * EXTRA_FF * vdd ** 2
    added = {group: heavy.groups[group] - plain.groups[group] for group in budget.GROUPS}
    core = added["integration"] + added["regeneration"]
    print(f"+{EXTRA_FF} fF a node: integration +{added['integration']:.2f} fJ, regeneration "
          f"+{added['regeneration']:.2f} fJ, 2 C V^2 = {hand_fj:.2f} fJ")
    assert abs(core / hand_fj - 1) < 0.10
    assert added["integration"] > 0.8 * hand_fj
    assert abs(added["output"]) < 0.05 * hand_fj and abs(added["clock"]) < 0.05 * hand_fj


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

def point(name, energy, delay, margin=0.1, failure=""):
    found = sweep.Point(name, {})
    if failure:
        found.failure = failure
        return found
    found.energy = budget.Budget(name, "ff_hot", energy)
    found.delays = {"ss_cold": budget.Budget(name, "ss_cold", energy, delay_ns=delay, decision_margin_ns=margin),
                    "ss_hot": budget.Budget(name, "ss_hot", energy, delay_ns=delay - 0.1, decision_margin_ns=margin)}
    return found


@pytest.mark.parametrize("energy, delay, margin, passes", [
    (175.0, 1.2, 0.0, True),
    (175.01, 1.2, 0.1, False),
    (170.0, 1.201, 0.1, False),
    (170.0, 1.1, -0.001, False),
], ids=["at_targets", "energy_past", "delay_past", "decision_late"])
def test_targets_just_past(energy, delay, margin, passes):
    assert sweep.meets(point("a", energy, delay, margin)) is passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["cheaper_first", "cheaper_second"])
def test_best_takes_the_least_energy_that_passes(order):
    points = [point("cheap", 150.0, 1.1), point("dear", 160.0, 1.0)]
    chosen, passing = sweep.best([points[i] for i in order])
    assert chosen.name == "cheap" and passing


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["timely_first", "timely_second"])
def test_best_holds_the_delay_before_it_saves_energy(order):
    points = [point("timely", 290.0, 1.19), point("late", 270.0, 1.21)]
    chosen, passing = sweep.best([points[i] for i in order])
    assert chosen.name == "timely" and not passing


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["cheaper_first", "cheaper_second"])
def test_best_takes_the_least_energy_of_the_timely_misses(order):
    points = [point("cheap", 280.0, 1.19), point("dear", 297.0, 1.05)]
    chosen, passing = sweep.best([points[i] for i in order])
    assert chosen.name == "cheap" and not passing


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["nearer_first", "nearer_second"])
def test_best_takes_the_least_excess_when_none_is_timely(order):
    points = [point("near", 180.0, 1.25), point("far", 170.0, 1.5)]
    chosen, passing = sweep.best([points[i] for i in order])
    assert chosen.name == "near" and not passing


def test_worst_delay_corner_is_taken():
    found = point("a", 150.0, 1.0)
    found.delays["ss_hot"].delay_ns = 1.3
    assert found.delay_ns == 1.3 and not sweep.meets(found)


def test_failed_points_are_listed_and_never_chosen():
    points = [point("broken", 0, 0, failure="OUTP did not fall"), point("slow", 200.0, 1.4)]
    chosen, passing = sweep.best(points)
    assert chosen.name == "slow" and not passing
    assert any("failed: OUTP did not fall" in row for row in sweep.table(points))
    with pytest.raises(sweep.SweepError, match="every run failed"):
        sweep.best(points[:1])


@pytest.mark.parametrize("overrides", [{"nokit": (420, 150, 1)}, {"tail": (420, 150)}, {"tail": (420.5, 150, 2)}],
                         ids=["unknown_role", "two_numbers", "fraction"])
def test_bad_overrides_fail(overrides):
    with pytest.raises(sweep.SweepError):
        sweep.sizes_of(overrides)


def test_failed_run_is_kept_as_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    found = sweep.measure("broken", {}, tmp_path, corners=("tt",))
    assert "not found" in found.failure and not sweep.meets(found)


# ---------------------------------------------------------------------------
# Needed trim range and trim loads
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, error", [("c0", 0.0), ("c1", 0.0), ("f0", 9.4), ("f6", 9.4), ("f1", 6.2667),
                                         ("f4", 3.1333), ("f3", 0.0)])
def test_fold_error_grows_toward_the_outer_fine_cores(name, error):
    assert loads.fold_error_mv(name) == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("name", ["f7", "nokit", "c", ""])
def test_unknown_core_has_no_fold_error(name):
    with pytest.raises(loads.LoadError):
        loads.fold_error_mv(name)


def test_needed_range_adds_every_part():
    assert loads.needed_range_mv("f0", 20.0, 10.0) == pytest.approx(20.0 + 9.4 + 40.0 + 8.0)
    assert loads.needed_range_mv("c1", 0.0, 10.0) == pytest.approx(48.0)


@pytest.mark.parametrize("departure, sigma", [(-0.01, 10.0), (10.0, -0.01), (float("nan"), 1.0)])
def test_needed_range_refuses_a_signed_or_missing_figure(departure, sigma):
    with pytest.raises(loads.LoadError):
        loads.needed_range_mv("f0", departure, sigma)


@pytest.mark.parametrize("name", ["c1", "f0", "f1", "f2", "f3", "f4", "f5", "f6"])
def test_core_has_a_trim_load(name):
    assert loads.trim_ff(name) > 0


@pytest.mark.parametrize("name", ["c0", "c2"])
def test_coarse_core_has_a_trim_load(name):
    assert loads.trim_ff(name) > 0


def test_trim_load_of_an_unknown_core_fails():
    with pytest.raises(loads.LoadError):
        loads.trim_ff("nokit")


# ---------------------------------------------------------------------------
# Targets of every core
# ---------------------------------------------------------------------------

def target_core(energy, delays, margins):
    found = targets.Core("f0", -84.375)
    found.budgets[budget.ENERGY_CORNER] = budget.Budget("f0", budget.ENERGY_CORNER, energy)
    for corner, delay, margin in zip(budget.DELAY_CORNERS, delays, margins):
        found.budgets[corner] = budget.Budget("f0", corner, energy, delay_ns=delay, decision_margin_ns=margin)
    return found


@pytest.mark.parametrize("energy, delays, margins, missed", [
    (175.0, (1.2, 1.0), (0.0, 0.1), []),
    (175.01, (1.2, 1.0), (0.1, 0.1), ["energy"]),
    (170.0, (1.0, 1.201), (0.1, 0.1), ["delay"]),
    (170.0, (1.201, 1.0), (0.1, 0.1), ["delay"]),
    (170.0, (1.0, 1.0), (0.1, -0.001), ["decision"]),
    (170.0, (1.0, 1.0), (-0.001, 0.1), ["decision"]),
], ids=["at_targets", "energy_past", "delay_past_second", "delay_past_first", "late_second", "late_first"])
def test_target_misses(energy, delays, margins, missed):
    assert targets.misses(target_core(energy, delays, margins)) == missed


def test_core_not_measured_misses_everything():
    found = targets.Core("f0", -84.375, failure="ss_cold: no flip")
    assert targets.misses(found) == ["energy", "delay", "decision"]
    assert "failed: ss_cold: no flip" in targets.table([found])[1]
    partly = target_core(170.0, (1.0, 1.0), (0.1, 0.1))
    del partly.budgets[budget.DELAY_CORNERS[1]]
    assert targets.misses(partly) == ["energy", "delay", "decision"]


def test_targets_refuse_unknown_core_and_missing_netlist(tmp_path):
    with pytest.raises(targets.TargetError, match="nokit"):
        targets.measure(tmp_path, tmp_path / "run", ["nokit"])
    with pytest.raises(targets.TargetError, match="missing"):
        targets.measure(tmp_path, tmp_path / "run", ["c1"])


def test_chosen_point_is_the_bank_table():
    # The compact tile splits the tail switch and clock2_p into more, narrower
    # fingers, so a role matches when its length and total width do.
    from blocks import cmpbank
    chosen = sweep.sizes_of(sweep.SETS["round6"]["chosen"])
    assert chosen.keys() == cmpbank.SIZES.keys()
    for role, (w, l, fingers) in cmpbank.SIZES.items():
        chosen_w, chosen_l, chosen_fingers = chosen[role]
        assert (l, w * fingers) == (chosen_l, chosen_w * chosen_fingers), role


def test_stand_in_trim_load_only_for_a_core_without_one():
    trim = targets.trim_loads(6.0)
    assert trim("f6") == loads.trim_ff("f6")
    assert trim("c2") == 6.0 if loads.TRIM_FF["c2"] is None else loads.trim_ff("c2")
    with pytest.raises(loads.LoadError):
        targets.trim_loads()("nokit")
