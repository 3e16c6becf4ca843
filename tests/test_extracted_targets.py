# ---------------------------------------------------------------------------
# test_extracted_targets.py  targets of the extracted cores against the schematic
# ---------------------------------------------------------------------------
# Short tests: made-up figures and refusals before any simulation, and one
# extracted core at one corner. The ten-core tables are the bench command
#   python3 -m benches.core.targets build/extracted --extracted --jobs 3 --stand-in 6.39

import math
import re
import shutil
from pathlib import Path

import pytest

from benches.core import budget, characterise, loads, targets
from benches.threshold import cores as kinds
from benches.threshold import search
from blocks import cmpbank

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "views" / "netlist" / "cmp_c1.spice"
NAMES = [name for name, _, _ in cmpbank.THRESHOLDS]

EXTRACTED = """\
* {cell}, extracted by Magic
.subckt {cell} VDD VSS CLK INP INN OUTP OUTN
X0 xp clki VDD VDD sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.42 w=0.42 l=0.15
{capacitors}.ends {cell}
"""


def extraction(folder, name, capacitors="Cw0 xp VSS 1.5e-16\n", ports=None):
    text = EXTRACTED.format(cell=f"cmp_{name}", capacitors=capacitors)
    if ports:
        text = text.replace("VDD VSS CLK INP INN OUTP OUTN", ports)
    path = Path(folder) / f"cmp_{name}.spice"
    path.write_text(text)
    return path


def core(name, energy, cold, hot):
    """Core with made-up figures at the targets' corners."""
    found = targets.Core(name, 0.0)
    found.budgets["ff_hot"] = budget.Budget(name, "ff_hot", energy, delay_ns=0.9, decision_margin_ns=0.4)
    found.budgets["ss_cold"] = budget.Budget(name, "ss_cold", energy, delay_ns=cold, decision_margin_ns=0.3)
    found.budgets["ss_hot"] = budget.Budget(name, "ss_hot", energy, delay_ns=hot, decision_margin_ns=0.3)
    return found


# ---------------------------------------------------------------------------
# Corners and refusals
# ---------------------------------------------------------------------------

def test_decision_corners_are_in_the_corner_table():
    targets.check_corners(targets.DECISION_CORNERS)
    assert set(targets.CORNERS) <= set(targets.DECISION_CORNERS)
    assert search.CORNERS["fs"][0] == "fs"


def test_an_unknown_corner_is_refused():
    with pytest.raises(targets.TargetError, match="fs_cold"):
        targets.check_corners(("tt", "fs_cold"))


def test_a_folder_lacking_a_core_is_refused_with_every_missing_core(tmp_path):
    for name in NAMES:
        if name not in ("c2", "f4"):
            extraction(tmp_path, name)
    with pytest.raises(targets.TargetError, match="lacks cores c2, f4"):
        targets.measure_extracted(tmp_path, tmp_path / "run")


def test_command_refuses_before_any_run(tmp_path, capsys):
    extraction(tmp_path, "c1")
    assert targets.main([str(tmp_path), "--extracted", "--run", str(tmp_path / "run")]) == 1
    assert "lacks cores c0, c2, f0" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()
    figures = tmp_path / "absent.json"
    assert targets.main([str(tmp_path), "--extracted", "--cores", "c1", "--schematic", str(figures),
                         "--run", str(tmp_path / "run")]) == 1
    assert "no schematic figures" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_a_schematic_passed_as_an_extraction_is_refused(tmp_path):
    for name in NAMES:
        extraction(tmp_path, name)
    shutil.copy(VIEW, tmp_path / "cmp_c1.spice")
    with pytest.raises(targets.TargetError, match="no wiring capacitor"):
        targets.measure_extracted(tmp_path, tmp_path / "run")


def test_capacitors_of_zero_are_no_wiring(tmp_path):
    with pytest.raises(targets.TargetError, match="no wiring capacitor"):
        targets.check_extracted(extraction(tmp_path, "c1", "Cw0 xp VSS 0\n"))


def test_ports_out_of_the_benches_order_are_refused(tmp_path):
    with pytest.raises(targets.TargetError, match="ports"):
        targets.check_extracted(extraction(tmp_path, "c1", ports="VDD VSS CLK INN INP OUTP OUTN"))


def write(path, text):
    path.write_text(text)
    return path


def test_extracted_load_is_the_trim_load_alone(tmp_path):
    netlist = write(tmp_path / "cmp_c1.spice", VIEW.read_text().replace(".ends", "Cw0 xp VSS 1e-16\n.ends"))
    path, _ = loads.loaded(netlist, tmp_path / "out", 3.37, targets.EXTRACTED_WIRING)
    added = [line for line in path.read_text().splitlines() if line.startswith("CALLOW_")]
    assert added == ["CALLOW_xp xp VSS 3.37f", "CALLOW_xn xn VSS 3.37f"]


# The extracted table holds only the nets that the compact core, the stacked
# core with the NOR latch and the drain form with the NAND latch all have.
SHARED = ("xp", "xn", "rn", "rp")


def test_extracted_load_names_only_the_shared_nets():
    assert set(targets.EXTRACTED_WIRING) == set(SHARED)
    assert not any(targets.EXTRACTED_WIRING.values())


@pytest.mark.parametrize("kind", ["compact", "stacked_nor", "stacked_nand"])
def test_extracted_load_fits_every_core_kind(tmp_path, core_kinds, kind):
    text = core_kinds[kind].read_text().replace(".ends", "Cw0 xp VSS 1e-16\n.ends")
    path, _ = loads.loaded(write(tmp_path / "cmp_c1.spice", text), tmp_path / "out", 3.37, targets.EXTRACTED_WIRING)
    assert [line for line in path.read_text().splitlines() if line.startswith("CALLOW_")] == \
        ["CALLOW_xp xp VSS 3.37f", "CALLOW_xn xn VSS 3.37f"]


@pytest.mark.parametrize("kind", ["compact", "stacked_nand"])
@pytest.mark.parametrize("net", SHARED)
def test_extracted_load_refuses_a_core_lacking_a_shared_net(tmp_path, core_kinds, kind, net):
    netlist = write(tmp_path / "cmp_c1.spice", re.sub(rf"\b{net}\b", "n7", core_kinds[kind].read_text()))
    with pytest.raises(loads.LoadError, match=f"nets {net} of the allowance table are not in"):
        loads.loaded(netlist, tmp_path / "out", 3.37, targets.EXTRACTED_WIRING)


# ---------------------------------------------------------------------------
# Schematic cores, allowances of their own kind
# ---------------------------------------------------------------------------

def test_drain_form_takes_no_tail_allowance_and_the_tail_form_keeps_it(tail_c1):
    assert kinds.has_drain_switches(VIEW)
    assert "tail" not in kinds.wiring(VIEW)
    assert not kinds.has_drain_switches(tail_c1)
    assert "tail" in kinds.wiring(tail_c1)


def test_a_core_with_both_drain_nets_and_a_tail_is_not_the_drain_form(tmp_path):
    both = write(tmp_path / "cmp_c1.spice", VIEW.read_text().replace(".ends", "Cw0 tail VSS 1e-16\n.ends"))
    assert not kinds.has_drain_switches(both)
    assert "tail" in kinds.wiring(both)


def test_drain_form_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(kinds.KindError, match="cannot read netlist"):
        kinds.has_drain_switches(tmp_path / "nokit.spice")


def test_schematic_cores_take_the_allowances_of_their_kind(tmp_path, core_kinds, monkeypatch):
    searched = []

    def fake_search(cores, run_dir, corner):
        searched.extend(cores)
        return search.Run({core.label: search.Result(core.label, core.cell, -0.5, 0.5) for core in cores},
                          1, 1, 1, 0.0, None, None)

    monkeypatch.setattr(search, "search", fake_search)
    monkeypatch.setattr(budget, "budget", lambda netlist, *rest: Path(netlist).name)
    netlists = {"c1": VIEW, "f0": core_kinds["compact"]}
    cores = [targets.Core("c1", 0.0), targets.Core("f0", -84.375)]
    corner, figures = targets.measure_corner(cores, netlists, "tt", tmp_path, lambda name: 3.37)
    assert figures == {"c1": (0.0, "cmp_c1.spice"), "f0": (0.0, "cmp_compact.spice")}
    added = {core.label: {line.split()[1] for line in core.netlist.read_text().splitlines()
                          if line.startswith("CALLOW_")} for core in searched}
    # the committed view of c1 is the drain form, which has no tail node
    assert added["c1"] == set(SHARED) | {"a", "b", "na", "nb"}
    assert added["f0"] == set(loads.WIRING_FF)


def test_a_schematic_core_of_no_known_latch_fails_its_corner(tmp_path):
    netlist = write(tmp_path / "cmp_c1.spice", re.sub(r"\ba\b", "n7", VIEW.read_text()))
    found = targets.measure(tmp_path, tmp_path / "run", ["c1"], jobs=1)[0]
    assert "neither of the latch pairs" in found.failure and str(netlist) in found.failure


def test_stale_schematic_figures_are_refused(tmp_path):
    netlist = write(tmp_path / "cmp_c1.spice", VIEW.read_text())
    saved = targets.save([core("c1", 270.0, 1.0, 0.9)], tmp_path, 6.39, tmp_path / "figures.json")
    found = targets.load(saved, ["c1"], 6.39)[0]
    assert found.budgets["ss_cold"].delay_ns == 1.0 and found.energy_fj == 270.0
    with pytest.raises(targets.TargetError, match="stand-in"):
        targets.load(saved, ["c1"], None)
    with pytest.raises(targets.TargetError, match="no figures of f0"):
        targets.load(saved, ["c1", "f0"], 6.39)
    netlist.write_text(netlist.read_text().replace("W=0.42", "W=0.5", 1))
    with pytest.raises(targets.TargetError, match="stale"):
        targets.load(saved, ["c1"], 6.39)


# ---------------------------------------------------------------------------
# Comparison, made-up figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("extracted, passed", [(105.0, True), (95.0, True), (105.1, False), (94.9, False)],
                         ids=["5pc_above", "5pc_below", "past_above", "past_below"])
def test_each_figure_within_five_percent_either_way(extracted, passed):
    figure = targets.Figure("energy", "ff_hot", "fJ", 100.0, extracted)
    assert figure.passed == passed


def test_a_figure_that_is_missing_misses():
    figure = targets.Figure("delay", "ss_cold", "ns", 1.0, None)
    assert figure.ratio is None and math.isinf(figure.departure) and not figure.passed


@pytest.mark.parametrize("first, second", [(1.02, 1.08), (1.08, 1.02), (0.98, 0.92), (0.92, 0.98)],
                         ids=["above_rising", "above_falling", "below_falling", "below_rising"])
def test_worst_core_in_both_orders(first, second):
    schematic = [core("f0", 300.0, 1.0, 0.9), core("f1", 300.0, 1.0, 0.9)]
    extracted = [core("f0", 300.0, first, 0.9), core("f1", 300.0, second, 0.9)]
    expected = "f0" if abs(first - 1) > abs(second - 1) else "f1"
    for order in (slice(None), slice(None, None, -1)):
        comparisons = targets.compare(schematic, extracted[order])
        found = targets.worst(comparisons)
        assert found.name == expected
        assert found.worst.corner == "ss_cold"
        assert not found.passed and [c for c in comparisons if c.name != expected][0].passed


def test_a_faster_core_can_be_worse_than_a_slower_one():
    schematic = [core("c1", 300.0, 1.0, 0.9), core("f3", 300.0, 1.0, 0.9)]
    extracted = [core("c1", 300.0, 1.04, 0.9), core("f3", 300.0, 1.0, 0.9 * 0.93)]
    for order in (extracted, extracted[::-1]):
        found = targets.worst(targets.compare(schematic, order))
        assert (found.name, found.worst.corner) == ("f3", "ss_hot")


def test_worst_figure_of_one_core_in_both_orders():
    schematic = [core("c1", 300.0, 1.0, 1.0)]
    for cold, hot, corner in ((1.03, 1.06, "ss_hot"), (1.06, 1.03, "ss_cold")):
        found = targets.worst(targets.compare(schematic, [core("c1", 300.0, cold, hot)]))
        assert found.worst.corner == corner


def test_a_core_with_no_extracted_figure_is_the_worst():
    schematic = [core("f0", 300.0, 1.0, 0.9), core("f1", 300.0, 1.0, 0.9)]
    unmeasured = targets.Core("f0", 0.0, failure="ss_cold: no flip")
    comparisons = targets.compare(schematic, [core("f1", 400.0, 1.0, 0.9), unmeasured])
    assert targets.worst(comparisons).name == "f0"
    rows = targets.comparison_table(comparisons)
    assert "miss" in rows[-1] and "-" in rows[-1].split()


def test_comparison_table_shows_both_figures_ratio_and_verdict():
    rows = targets.comparison_table(targets.compare([core("c1", 300.0, 1.0, 0.9)], [core("c1", 312.0, 1.1, 0.9)]))
    words = rows[-1].split()
    assert words[:5] == ["c1", "300.0", "312.0", "1.040", "pass"]
    assert words[5:9] == ["1.000", "1.100", "1.100", "miss"]


# ---------------------------------------------------------------------------
# Decisions, made-up figures
# ---------------------------------------------------------------------------

def test_decision_misses():
    found = core("c1", 300.0, 1.0, 0.9)
    found.budgets["tt"] = budget.Budget("c1", "tt", 250.0, delay_ns=0.8, decision_margin_ns=0.5)
    found.budgets["fs"] = budget.Budget("c1", "fs", 250.0, delay_ns=0.8, decision_margin_ns=-0.01)
    assert targets.decision_misses(found) == ["fs"]
    del found.budgets["tt"]
    found.failures["tt"] = "no decision measured: OUTP did not rise in cycle 3"
    assert targets.decision_misses(found) == ["tt", "fs"]
    rows = targets.decision_table([found])
    assert rows[1].split()[1] == "none" and rows[1].endswith("tt, fs")
    assert "OUTP did not rise" in rows[2]


def test_timing_gives_the_slowest_delay_and_least_margin():
    result = characterise.Result("cmp_c1", "cmp_c1_budget", core_fj=200.0, clock_fj=20.0)
    crossings = {1: (5.0, 5.9, 5.1, 5.3, 5.4, 5.6, 5.95), 2: (9.0, 9.8, 9.1, 9.3, 9.35, 9.7, 9.95)}
    found = targets.timing(result, "tt", crossings)
    assert found.energy_fj == 220.0
    assert found.delay_ns == pytest.approx(0.9) and found.decision_margin_ns == pytest.approx(0.25)


# ---------------------------------------------------------------------------
# One extracted core at one corner
# ---------------------------------------------------------------------------

def test_extracted_c1_decides_before_the_clock_falls_at_tt(extracted, tmp_path):
    netlist = extracted("cmp_c1")
    targets.check_extracted(netlist)
    found = targets.Core("c1", 0.0)
    # a 60 mV window and three cycles keep the run short
    figures = targets.measure_extracted_corner([found], {"c1": netlist}, "tt", tmp_path,
                                               {"c1": loads.trim_ff("c1")}, cycles=3, half_window_mv=30.0)["c1"]
    assert not isinstance(figures, str), figures
    threshold, measured = figures
    assert abs(threshold) < 20.0
    assert measured.energy_fj > 0 and measured.decision_margin_ns > 0, f"threshold {threshold:.2f} mV"


# ---------------------------------------------------------------------------
# Threshold search of several cores, made-up runs
# ---------------------------------------------------------------------------

def fake_search(fails, calls):
    """Stand-in for search.search: cores in fails do not flip; a failure names the first of them."""
    def run(cores, run_dir, corner):
        calls.append([core.label for core in cores])
        bad = [core.label for core in cores if core.label in fails]
        if bad:
            raise search.SearchError(fails[bad[0]] or f"{bad[0]}: the comparator does not flip")
        results = {core.label: search.Result(core.label, core.cell, 1.0, 1.5) for core in cores}
        return search.Run(results, 1, 1, 1, 0.0, None, None)
    return run


def search_cores(tmp_path, monkeypatch, fails):
    calls = []
    monkeypatch.setattr(search, "search", fake_search(fails, calls))
    cores = [targets.Core(name, 0.0) for name in ("c0", "c1", "f0")]
    paths = {found.name: (tmp_path / f"cmp_{found.name}.spice", f"cmp_{found.name}") for found in cores}
    return targets.search_thresholds(cores, paths, tmp_path, "tt"), calls


def test_a_core_that_does_not_flip_is_left_out_of_the_next_search(tmp_path, monkeypatch):
    found, calls = search_cores(tmp_path, monkeypatch, {"c0": None})
    assert calls == [["c0", "c1", "f0"], ["c1", "f0"]]
    assert found["c1"] == found["f0"] == 1.25 and "c0: the comparator does not flip" in found["c0"]


def test_a_failure_that_names_no_core_searches_each_alone(tmp_path, monkeypatch):
    found, calls = search_cores(tmp_path, monkeypatch, {"f0": "ngspice stopped with status 1"})
    assert calls == [["c0", "c1", "f0"], ["c0"], ["c1"], ["f0"]]
    assert found["c0"] == found["c1"] == 1.25 and "status 1" in found["f0"]


@pytest.mark.parametrize("margin, missed", [(0.001, []), (0.0, ["tt"]), (-0.001, ["tt"])],
                         ids=["just_before", "at_the_edge", "just_after"])
def test_decision_at_the_clock_edge_is_a_miss(margin, missed):
    found = core("c1", 300.0, 1.0, 0.9)
    found.budgets["tt"] = budget.Budget("c1", "tt", 250.0, delay_ns=0.8, decision_margin_ns=margin)
    assert targets.decision_misses(found, corners=("tt",)) == missed
