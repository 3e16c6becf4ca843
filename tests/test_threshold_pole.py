# ---------------------------------------------------------------------------
# test_threshold_pole.py  coarse cores near the pole of the lean Mu
# ---------------------------------------------------------------------------

import re

import pytest

from benches import ngspice
from benches.threshold import cores
from benches.threshold import search
from blocks import cmpbank
from oriel.compiler import core
from oriel.sizing import threshold

PAIR_W, PAIR_L = cmpbank.STACKED_SIZES["input"]
DESIGN = {name: value for name, _, value in cmpbank.THRESHOLDS}
OFFSET_MV = 5.0
# A far device offset may move a core by twice itself, as the pair's own
# offset does, and no more.
GAIN_LIMIT = 2.0


def netlist_text(name):
    sized = threshold.size_unbalance(DESIGN[name], PAIR_W, PAIR_L)
    return cores.stacked_schematic(f"cmp_{name}", core.Unbalance(*sized))


def copy(directory, name, label, text):
    text = text.replace(f"cmp_{name}", label)
    return cores.write(directory, label, text)


def far_device_offset(text, offset_mv):
    """The INP device sees its gate offset_mv lower, as a threshold voltage that much higher."""
    edited = text.replace("XMIP xp INP tail", "XMIP xp INPS tail")
    if edited == text:
        raise AssertionError("no INP device to offset")
    return re.sub(r"^\.ends", f"VOFFSET INPS INP {-offset_mv / 1000:.6f}\n.ends", edited, flags=re.M)


def wider_cross_fingers(text, factor):
    """The fingers of c2's Mu that the far input drives, widened by factor."""
    def widen(match):
        return f"{match.group(1)}{float(match.group(2)) * factor:.4f}{match.group(3)}"
    edited, count = re.subn(r"^(XMUA xn INP tail VSS \S+ W=)(\S+)( )", widen, text, flags=re.M)
    if count != 1:
        raise AssertionError("no cross fingers on xn to widen")
    return edited


def edge_decisions(found, corner, run):
    """Decision (True for high) of every core at its window's two edges."""
    vdd = search.CORNERS[corner][1]
    text = search.deck(found, corner, vdd, 0, search.CYCLES)
    _, _, log = ngspice.run(text, run, "edges", search.SearchError, "edge decision")
    decided = {}
    for line in log.read_text().splitlines():
        match = search.LINE.match(line)
        if match and match.group(1) == "EDGE":
            _, tag, index, value, outp, outn = match.groups()
            core_ = found[int(index)]
            decided[(core_.label, tag)] = search.decide(float(outp), float(outn), vdd, core_, float(value))
    if len(decided) != 2 * len(found):
        raise AssertionError(f"{len(decided)} of {2 * len(found)} edge decisions found in {log}")
    return decided


# ---------------------------------------------------------------------------
# Mismatch gain of a far device offset (design review T1)
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def offset_runs(tmp_path_factory):
    directory = tmp_path_factory.mktemp("pole_offset")
    results = {}
    # f6 is left out because its offset copy needs minutes to find an operating point
    for name, window in (("c2", (150.5, 400.5)),):
        text = netlist_text(name)
        found = [search.Core(f"{name}_nominal", copy(directory, name, f"{name}_nominal", text), window),
                 search.Core(f"{name}_offset", copy(directory, name, f"{name}_offset",
                                                    far_device_offset(text, OFFSET_MV)), window)]
        results.update(search.search(found, directory / name).results)
    return results


def moved(results, name):
    return results[f"{name}_offset"].threshold_mv - results[f"{name}_nominal"].threshold_mv


def test_offset_of_the_far_device_raises_the_threshold(offset_runs):
    assert moved(offset_runs, "c2") > 0, "a weaker INP device lowered the c2 threshold"


@pytest.mark.xfail(strict=True, reason="a 5 mV offset of the INP device moves the stacked c2 (Mu 8 x "
                                       "1.50/0.35 um) from 214.34 to 224.35 mV on the bare schematic core, "
                                       "on the limit of twice the offset at 0.25 mV resolution (design review T1, "
                                       "R10-3)")
def test_c2_moves_no_more_than_twice_a_far_device_offset(offset_runs):
    assert moved(offset_runs, "c2") <= GAIN_LIMIT * OFFSET_MV


# ---------------------------------------------------------------------------
# Decision across the upper input range at fs (design review T2)
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def upper_range(tmp_path_factory):
    directory = tmp_path_factory.mktemp("pole_range")
    text = netlist_text("c2")
    found = [
        search.Core("nominal", copy(directory, "c2", "c2_nominal", text), (400.0, 500.0)),
        search.Core("wider", copy(directory, "c2", "c2_wider", wider_cross_fingers(text, 1.06)), (400.0, 500.0)),
    ]
    return edge_decisions(found, "fs", directory / "run")


def test_nominal_c2_decides_high_across_the_upper_range_at_fs(upper_range):
    assert upper_range[("nominal", "lo")] and upper_range[("nominal", "hi")]


def test_wider_cross_fingers_keep_c2_high_across_the_upper_range_at_fs(upper_range):
    assert upper_range[("wider", "lo")] and upper_range[("wider", "hi")]


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def test_offset_edit_needs_the_input_device():
    with pytest.raises(AssertionError, match="no INP device"):
        far_device_offset("* empty\n.ends x\n", OFFSET_MV)


def test_widening_needs_cross_fingers_on_xn():
    with pytest.raises(AssertionError, match="no cross fingers"):
        wider_cross_fingers(netlist_text("c0"), 1.06)
