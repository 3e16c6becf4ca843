# ---------------------------------------------------------------------------
# test_threshold_search.py  threshold equation against transient search
# ---------------------------------------------------------------------------

import os
import stat

import pytest

from benches.core import loads
from benches.threshold import cores
from benches.threshold import fitdata
from benches.threshold import search
from blocks import cmpbank
from oriel.compiler import core
from oriel.sizing import threshold

PAIR = tuple(cmpbank.STACKED_SIZES["input"])
DESIGN = {name: value for name, _, value in cmpbank.THRESHOLDS}

# Within 5 mV or 10%, whichever is larger, so that a factor of two or a
# wrong sign fails.
RELATIVE = 0.10
ABSOLUTE_MV = 5.0


def tolerance(predicted):
    return max(RELATIVE * abs(predicted), ABSOLUTE_MV)


def sized(name):
    side, wu, lu, dummy, fingers = threshold.size_unbalance(DESIGN[name], *PAIR)
    return core.Unbalance(side, wu, lu, dummy, fingers), threshold.predict(side, wu, lu, fingers, *PAIR)


def assert_agrees(name, predicted, measured):
    assert (measured > 0) == (predicted > 0), f"{name}: searched {measured:.2f} mV, predicted {predicted:.2f} mV"
    assert abs(measured - predicted) <= tolerance(predicted), (
        f"{name}: searched {measured:.2f} mV, predicted {predicted:.2f} mV, "
        f"allowed {tolerance(predicted):.1f} mV")


# ---------------------------------------------------------------------------
# Second method: one ngspice run for both coarse cores
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    directory = tmp_path_factory.mktemp("second_method")
    predicted = {}
    found = []
    for name, window in (("c0", (-600.5, -0.5)), ("c2", (0.5, 600.5)), ("f5", (0.5, 300.5))):
        unbalance, predicted[name] = sized(name)
        netlist = cores.write(directory, f"cmp_{name}", cores.stacked_schematic(f"cmp_{name}", unbalance))
        # the schematic carries the load allowances of its kind in place of the extracted wiring
        loaded, cell = loads.loaded(netlist, directory / "loaded", fitdata.TRIM_FF, cores.wiring(netlist))
        found.append(search.Core(name, loaded, window, cell))
    return search.search(found, directory / "run"), predicted


@pytest.mark.parametrize("name", ["c0", "c2", "f5"])
def test_schematic_matches_equation(searched, name):
    run, predicted = searched
    print(f"{name}: searched {run.results[name].threshold_mv:.2f} mV, predicted {predicted[name]:.2f} mV")
    assert_agrees(name, predicted[name], run.results[name].threshold_mv)


# ---------------------------------------------------------------------------
# Second method on extracted cores: one extraction and one ngspice run
# ---------------------------------------------------------------------------
# Windows of 200 mV about the design value keep the search to ten steps. f1
# stands for the p side of four fingers, which the other three leave out.

EXTRACTED_WINDOWS = {"c0": (-350.5, -150.5), "c2": (150.5, 350.5), "f1": (-156.5, 43.5), "f5": (0.5, 200.5)}


@pytest.fixture(scope="module")
def searched_extracted(tmp_path_factory):
    directory = tmp_path_factory.mktemp("second_method_extracted")
    predicted = {}
    placements = {}
    for name in EXTRACTED_WINDOWS:
        unbalance, predicted[name] = sized(name)
        placements[f"cmp_{name}"] = fitdata.fit_placement(f"cmp_{name}", unbalance.side, unbalance.fingers,
                                                          unbalance.w, unbalance.l)
    paths = fitdata.extract(directory / "views", placements)

    # the fit's extracted cores carry the trim load alone, so the searched ones do too
    found = []
    for name, window in EXTRACTED_WINDOWS.items():
        loaded, cell = loads.loaded(paths[f"cmp_{name}"], directory / "loaded", fitdata.TRIM_FF, wiring={})
        found.append(search.Core(name, loaded, window, cell))
    return search.search(found, directory / "run"), predicted


@pytest.mark.parametrize("name", ["c0", "c2", "f1", "f5"])
def test_extracted_matches_equation(searched_extracted, name):
    run, predicted = searched_extracted
    print(f"{name}: searched {run.results[name].threshold_mv:.2f} mV, predicted {predicted[name]:.2f} mV")
    assert_agrees(name, predicted[name], run.results[name].threshold_mv)


# ---------------------------------------------------------------------------
# Failures of the bench
# ---------------------------------------------------------------------------

def c1_netlist(directory):
    return cores.write(directory, "cmp_c1", cores.schematic("cmp_c1", None))


def test_every_core_kind_flips_near_zero(tmp_path, core_kinds):
    # the regeneration nodes rn and rp carry the decision in every kind
    found = [search.Core(kind, path, (-10.5, 9.5)) for kind, path in core_kinds.items()]
    run = search.search(found, tmp_path / "run", resolution_mv=1.25)
    for kind, result in run.results.items():
        print(f"{kind}: {result.low_mv:.2f} to {result.high_mv:.2f} mV")
        assert abs(result.threshold_mv) < 2.0, kind


def test_never_flipping_core_fails(tmp_path):
    netlist = c1_netlist(tmp_path)
    with pytest.raises(search.SearchError, match="does not flip inside 50.5 to 100.5 mV"):
        search.search([search.Core("c1", netlist, (50.5, 100.5))], tmp_path / "run", resolution_mv=25.0)


def fake_ngspice(directory, body):
    path = directory / "fake-ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    netlist = c1_netlist(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert search.main([str(netlist), "--run", str(tmp_path / "run")]) == 1
    assert "ngspice not found on PATH" in capsys.readouterr().err


def test_crashing_ngspice_fails(tmp_path):
    netlist = c1_netlist(tmp_path)
    executable = fake_ngspice(tmp_path, "kill -SEGV $$")
    with pytest.raises(search.SearchError, match="killed by signal"):
        search.search([search.Core("c1", netlist)], tmp_path / "run", ngspice=executable)


def test_failing_ngspice_fails(tmp_path):
    netlist = c1_netlist(tmp_path)
    executable = fake_ngspice(tmp_path, "echo 'Error: no such model'; exit 1")
    with pytest.raises(search.SearchError, match="status 1"):
        search.search([search.Core("c1", netlist)], tmp_path / "run", ngspice=executable)


@pytest.mark.parametrize("output, message", [
    ("", "did not finish"),
    ("EDGE lo 0 -400.5 0.0 1.8\\nEDGE hi 0 399.5 x 0\\nDONE", "cannot parse"),
    ("EDGE lo 0 -400.5 0.0 1.8\\nDONE", "edge decisions missing"),
    ("Error: measure p0 failed\\nDONE", "ngspice reported"),
])
def test_unparsed_output_fails(tmp_path, output, message):
    netlist = c1_netlist(tmp_path)
    executable = fake_ngspice(tmp_path, f"printf '{output}\\n'")
    with pytest.raises(search.SearchError, match=message):
        search.search([search.Core("c1", netlist)], tmp_path / "run", ngspice=executable)


def synthetic(edges, steps, vdd=1.8):
    lines = [f"EDGE {tag} 0 {value} {outp} {outn}" for tag, value, outp, outn in edges]
    lines += [f"STEP {k} 0 {value} {outp} {outn}" for k, (value, outp, outn) in enumerate(steps)]
    return "\n".join(lines + ["DONE"])


def test_low_output_at_both_edges_fails(tmp_path):
    core_ = search.Core("c1", c1_netlist(tmp_path), (-1.0, 1.0))
    text = synthetic([("lo", -1.0, 0.0, 1.8), ("hi", 1.0, 0.0, 1.8)], [(0.0, 0.0, 1.8)])
    with pytest.raises(search.SearchError, match="does not flip"):
        search.parse(text, [core_], 1, 1.8, "log")


@pytest.mark.parametrize("rp, rn", [(0.9, 0.90009), (0.90009, 0.9)])
def test_split_inside_margin_fails(tmp_path, rp, rn):
    core_ = search.Core("c1", c1_netlist(tmp_path), (-1.0, 1.0))
    text = synthetic([("lo", -1.0, 0.0, 1.8), ("hi", 1.0, 1.8, 0.0)], [(0.0, rp, rn)])
    with pytest.raises(search.SearchError, match="no clean decision"):
        search.parse(text, [core_], 1, 1.8, "log")


@pytest.mark.parametrize("rp, rn, high", [(0.9, 0.90011, False), (0.90011, 0.9, True)])
def test_split_just_past_margin_decides(tmp_path, rp, rn, high):
    core_ = search.Core("c1", c1_netlist(tmp_path), (-1.0, 1.0))
    text = synthetic([("lo", -1.0, 0.0, 1.8), ("hi", 1.0, 1.8, 0.0)], [(0.0, rp, rn)])
    result = search.parse(text, [core_], 1, 1.8, "log")["c1"]
    assert (result.low_mv, result.high_mv) == ((-1.0, 0.0) if high else (0.0, 1.0))


def test_bisection_is_recomputed(tmp_path):
    core_ = search.Core("c1", c1_netlist(tmp_path), (-1.0, 1.0))
    good = synthetic([("lo", -1.0, 0.0, 1.8), ("hi", 1.0, 1.8, 0.0)], [(0.0, 1.8, 0.0), (-0.5, 0.0, 1.8)])
    result = search.parse(good, [core_], 2, 1.8, "log")["c1"]
    assert (result.low_mv, result.high_mv) == (-0.5, 0.0)
    wrong = good.replace("STEP 1 0 -0.5", "STEP 1 0 0.5")
    with pytest.raises(search.SearchError, match="expected -0.5 mV"):
        search.parse(wrong, [core_], 2, 1.8, "log")


def test_deck_starts_with_its_title(tmp_path):
    text = search.deck([search.Core("c1", c1_netlist(tmp_path))], "tt", 1.8, 12, 1)
    assert text.startswith("* threshold search  cmp_c1 at tt")
    assert "set num_threads=1" in text and ".options klu" in text
    assert os.fspath(search.MODELS) in text


def test_deck_with_a_clock_copy_drives_each_core_from_its_own_copy(tmp_path):
    from benches.core import clock
    netlist = c1_netlist(tmp_path)
    cores_ = [search.Core("a", netlist, cell="cmp_c1"), search.Core("b", netlist, cell="cmp_c1")]
    text = search.deck(cores_, "tt", 1.8, 12, 1, clock_copy=clock.copy)
    assert "XCORE0 vdd vss clk0 inp0" in text and "XCORE1 vdd vss clk1 inp1" in text
    assert "VCK0   vck0 0 1.8" in text and "VCK1   vck1 0 1.8" in text
    assert "VCLK  clk 0 PULSE" in text
    plain = search.deck(cores_, "tt", 1.8, 12, 1)
    assert "XCORE0 vdd vss clk inp0" in plain and "VCK0" not in plain
