# ---------------------------------------------------------------------------
# test_capacitance.py  extracted wiring capacitance and its allowances
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.core import wiring
from benches.core.loads import WIRING_FF
from oriel.checks import capacitance
from oriel.checks.capacitance import CapacitanceError
from oriel.layout import gds
from oriel.layout.shapes import Box, Shapes
from oriel.tech.sky130 import nm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GOOD = CASES / "caps_good.spice"
LINE_CONFIG = "tests/cases/line/line.toml"


def write(tmp_path, text, name="caps.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path

# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

def test_good_netlist_by_net():
    extraction = capacitance.read(GOOD)
    assert extraction.cell == "caps_good"
    assert extraction.ports == ["VDD", "VSS", "IN", "OUT"]
    assert extraction.capacitors == 10
    assert extraction.wiring_ff == pytest.approx(7.25, abs=1e-12)

    expected = {
        #  net      VSS   VDD   others total  largest other
        "IN":     (1.5,  0.25, 0.5,   2.25,  ("mid", 0.4)),
        "mid":    (1.2,  0.3,  1.1,   2.6,   ("OUT", 0.7)),
        "OUT":    (0.8,  0.0,  0.8,   1.6,   ("mid", 0.7)),
        "VDD":    (2.0,  0.0,  0.55,  2.55,  ("mid", 0.3)),
        "VSS":    (0.0,  2.0,  3.5,   5.5,   ("IN", 1.5)),
        "spare":  (0.0,  0.0,  0.0,   0.0,   None),
    }
    for name, (ground, supply, other, total, partner) in expected.items():
        net = extraction.net(name)
        figures = (net.ground_ff, net.supply_ff, net.other_ff, net.total_ff)
        assert figures == pytest.approx((ground, supply, other, total), abs=1e-12), name
        if partner is None:
            assert net.partner is None
        else:
            assert net.partner[0] == partner[0]
            assert net.partner[1] == pytest.approx(partner[1], abs=1e-12)


def test_net_names_match_in_any_case():
    extraction = capacitance.read(GOOD)
    assert extraction.net("out") is extraction.net("OUT")
    assert extraction.net("vss").name == "VSS"


def test_values_take_spice_scale_suffixes(tmp_path):
    text = (".subckt cell a b\n"
            "C1 a VSS 1.5f\nC2 a VSS 2fF\nC3 a b 0.001p\nC4 b VDD 500a\nC5 b VSS 0\n"
            ".ends\n")
    extraction = capacitance.read(write(tmp_path, text))
    assert extraction.net("a").ground_ff == pytest.approx(3.5, abs=1e-12)
    assert extraction.net("a").other_ff == pytest.approx(1.0, abs=1e-12)
    assert extraction.net("b").supply_ff == pytest.approx(0.5, abs=1e-12)
    assert extraction.wiring_ff == pytest.approx(5.0, abs=1e-12)


@pytest.mark.parametrize("first, second, largest", [(1.0, 2.0, "b"), (2.0, 1.0, "a")])
def test_largest_partner_in_both_orders(tmp_path, first, second, largest):
    text = f".subckt cell n a b\nC1 n a {first}f\nC2 n b {second}f\nC3 n VSS 9f\nC4 n VDD 9f\n.ends cell\n"
    partner = capacitance.read(write(tmp_path, text)).net("n").partner
    assert partner == (largest, 2.0)


def test_substrate_with_no_tie_counts_as_ground(tmp_path):
    text = (".subckt line A\nCw0 A untied_substrate 1.81376e-15\n"
            "Rfloat0 untied_substrate 0 1e15\nRsubstrate untied_substrate 0 1m\n.ends line\n")
    net = capacitance.read(write(tmp_path, text)).net("A")
    assert (net.ground_ff, net.other_ff) == (pytest.approx(1.81376, abs=1e-12), 0.0)


def test_cli_prints_table_and_sum(capsys):
    assert capacitance.main([str(GOOD), "--nets", "mid", "IN"]) == 0
    out = capsys.readouterr().out
    rows = [line.split() for line in out.splitlines()]
    assert ["mid", "1.200", "0.300", "1.100", "2.600", "OUT", "0.700", "fF"] in rows
    assert ["IN", "1.500", "0.250", "0.500", "2.250", "mid", "0.400", "fF"] in rows
    assert not any(row[0] in ("OUT", "VDD") for row in rows if row)
    assert "wiring capacitance of caps_good: 7.25000 fF" in out


GARBLED = {
    "too few words":        (".subckt cell a\nCw0 a VSS\n.ends cell\n", "not 'name net net value'"),
    "too many words":       (".subckt cell a\nCw0 a VSS 1e-15 m=2\n.ends cell\n", "not 'name net net value'"),
    "non-numeric value":    (".subckt cell a\nCw0 a VSS one\n.ends cell\n", "not a number"),
    "not a number":         (".subckt cell a\nCw0 a VSS nan\n.ends cell\n", "not a number"),
    "negative value":       (".subckt cell a\nCw0 a VSS -1e-15\n.ends cell\n", "negative"),
    "same net both ends":   (".subckt cell a\nCw0 a a 1e-15\n.ends cell\n", "on both ends"),
    "same net, other case": (".subckt cell a\nCw0 VSS vss 1e-15\n.ends cell\n", "on both ends"),
    "not closed":           (".subckt cell a\nCw0 a VSS 1e-15\n", "not closed"),
    "no subcircuit":        ("* cell\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", "no subcircuit"),
    "empty file":           ("", "no subcircuit"),
    "capacitor outside":    ("Cw0 a VSS 1e-15\n.subckt cell a\n.ends cell\n", "outside the subcircuit"),
    "nested subcircuit":    (".subckt cell a\n.subckt inner b\n.ends inner\n.ends cell\n", "inside subcircuit"),
    "second subcircuit":    (".subckt cell a\n.ends cell\n.subckt more b\n.ends more\n", "second subcircuit"),
    "ends of another cell": (".subckt cell a\nCw0 a VSS 1e-15\n.ends other\n", "closes subcircuit cell"),
    "stray ends":           (".ends cell\n", "no open subcircuit"),
    "stray continuation":   ("+ a VSS 1e-15\n.subckt cell a\n.ends cell\n", "continuation"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_netlist_fails(tmp_path, case, capsys):
    text, message = GARBLED[case]
    path = write(tmp_path, text)
    with pytest.raises(CapacitanceError, match=message):
        capacitance.read(path)
    assert capacitance.main([str(path)]) != 0
    assert "capacitance check failed" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.spice"
    with pytest.raises(CapacitanceError, match="cannot read netlist"):
        capacitance.read(path)
    assert capacitance.main([str(path)]) != 0
    assert "cannot read netlist" in capsys.readouterr().err


def test_net_not_found_fails(capsys):
    extraction = capacitance.read(GOOD)
    with pytest.raises(CapacitanceError, match="no net 'nokit_net'"):
        extraction.net("nokit_net")
    assert capacitance.main([str(GOOD), "--nets", "IN", "nokit_net"]) != 0
    captured = capsys.readouterr()
    assert "no net 'nokit_net'" in captured.err
    assert "IN" not in captured.out

# ---------------------------------------------------------------------------
# Allowance comparison
# ---------------------------------------------------------------------------

def core_netlist(tmp_path, totals, name="cmp_t0"):
    """Core netlist whose nets each carry the given total, all of it to VSS."""
    caps = [f"Cw{i} {net} VSS {value}f" for i, (net, value) in enumerate(totals.items())]
    text = "\n".join([f"* {name}", f".subckt {name} VDD VSS CLK", *caps, f".ends {name}", ""])
    return write(tmp_path, text, f"{name}.spice")


def rows_of(path):
    return {row.net: row for row in wiring.compare(capacitance.read(path))}


def test_net_just_past_its_allowance_fails(tmp_path, capsys):
    totals = dict(WIRING_FF, xp=WIRING_FF["xp"] + 0.001)
    path = core_netlist(tmp_path, totals)
    rows = rows_of(path)
    assert not rows["xp"].passed
    assert rows["xp"].excess_ff == pytest.approx(0.001, abs=1e-9)
    assert all(row.passed for net, row in rows.items() if net != "xp")
    assert wiring.main([str(path)]) != 0
    assert ["xp", "1.500", "1.501", "+0.001", "over"] in [line.split() for line in capsys.readouterr().out.splitlines()]


def test_supply_and_coupling_count_toward_the_allowance(tmp_path):
    totals = {net: value for net, value in WIRING_FF.items() if net != "xp"}
    path = core_netlist(tmp_path, totals)
    text = path.read_text().replace(".ends", "Cx0 xp VSS 1.0f\nCx1 xp VDD 0.3f\nCx2 xp CLK 0.201f\n.ends")
    rows = rows_of(write(tmp_path, text))
    assert rows["xp"].measured_ff == pytest.approx(1.501, abs=1e-9)
    assert not rows["xp"].passed


@pytest.mark.parametrize("margin", [0.001, 0.0])
def test_net_inside_or_at_its_allowance_passes(tmp_path, margin):
    totals = dict(WIRING_FF, clki=WIRING_FF["clki"] - margin)
    path = core_netlist(tmp_path, totals)
    assert all(row.passed for row in rows_of(path).values())
    assert wiring.main([str(path)]) == 0


def test_missing_allowance_net_fails(tmp_path, capsys):
    totals = {net: value for net, value in WIRING_FF.items() if net != "tail"}
    path = core_netlist(tmp_path, totals)
    rows = rows_of(path)
    assert rows["tail"].measured_ff is None and not rows["tail"].passed
    assert wiring.main([str(path)]) != 0
    assert "1 missing (tail)" in capsys.readouterr().out


@pytest.mark.parametrize("xp_over, xn_over, largest", [(0.2, 0.5, "xn"), (0.5, 0.2, "xp")])
def test_largest_excess_in_both_orders(tmp_path, capsys, xp_over, xn_over, largest):
    totals = dict(WIRING_FF, xp=WIRING_FF["xp"] + xp_over, xn=WIRING_FF["xn"] + xn_over)
    path = core_netlist(tmp_path, totals)
    worst = wiring.largest_excess(list(rows_of(path).values()))
    assert worst.net == largest
    assert worst.excess_ff == pytest.approx(0.5, abs=1e-9)
    assert wiring.main([str(path)]) != 0
    assert f"2 of 13 nets over their allowance, largest excess +0.500 fF on {largest}" in capsys.readouterr().out


def test_one_failing_core_of_several_fails_the_run(tmp_path):
    passing = core_netlist(tmp_path, WIRING_FF, "cmp_t0")
    failing = core_netlist(tmp_path, dict(WIRING_FF, q=WIRING_FF["q"] + 0.001), "cmp_t1")
    assert wiring.main([str(passing), str(passing)]) == 0
    assert wiring.main([str(passing), str(failing)]) != 0
    assert wiring.main([str(failing), str(passing)]) != 0


def test_unreadable_netlist_fails_the_run(tmp_path, capsys):
    passing = core_netlist(tmp_path, WIRING_FF)
    garbled = write(tmp_path, ".subckt cmp_t2 VDD VSS\nCw0 xp VSS x\n.ends cmp_t2\n", "cmp_t2.spice")
    assert wiring.main([str(passing), str(garbled)]) != 0
    assert wiring.main([str(passing), str(tmp_path / "absent.spice")]) != 0
    assert "wiring check failed" in capsys.readouterr().err


def test_negative_allowance_is_refused(tmp_path):
    extraction = capacitance.read(core_netlist(tmp_path, WIRING_FF))
    with pytest.raises(wiring.WiringError, match="not a capacitance"):
        wiring.compare(extraction, dict(WIRING_FF, s=-1.0))

# ---------------------------------------------------------------------------
# Plain metal lines against the kit's tables
# ---------------------------------------------------------------------------
# Nominal capacitance to substrate from the extract section of
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, variants (),(orig),(si):
# defaultareacap and defaultperimeter of allm1 metal1 (25.78 aF/um2,
# 40.57 aF/um) and of allm2 metal2 (17.5 aF/um2, 37.76 aF/um).
# Nothing lies near the single lines, so these two terms are their whole
# capacitance. The pair serves only to compare sums with signoff's figure.

TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"
AREA_AF_UM2 = {"met1": 25.78, "met2": 17.5}
FRINGE_AF_UM = {"met1": 40.57, "met2": 37.76}
PLANES = {"met1": "allm1 metal1", "met2": "allm2 metal2"}
AGREEMENT = 0.25

LINES = {
    #  cell              layer   length um  width um
    "line_met1":       ("met1",  20.0,      0.32),
    "line_met2":       ("met2",  20.0,      0.32),
    "line_met1_wide":  ("met1",  20.0,      3.00),
}
PAIR_SPACE_UM = 0.32


def line(shapes, layer, net, length_um, width_um, y_um=0.0):
    box = Box(0, nm(y_um), nm(length_um), nm(y_um + width_um))
    shapes.add(layer, box)
    pin = Box(box.x0, box.y0, box.x0 + box.height, box.y1)
    shapes.add(f"{layer}.pin", pin)
    shapes.label(f"{layer}.label", net, (pin.x0 + pin.x1) // 2 // 5 * 5, (pin.y0 + pin.y1) // 2 // 5 * 5)


def draw_lines(folder):
    for cell, (layer, length, width) in LINES.items():
        shapes = Shapes()
        line(shapes, layer, "A", length, width)
        gds.write(shapes, cell, folder / f"{cell}.gds")
    shapes = Shapes()
    line(shapes, "met1", "A", 20.0, 0.32)
    line(shapes, "met1", "B", 20.0, 0.32, 0.32 + PAIR_SPACE_UM)
    gds.write(shapes, "line_pair", folder / "line_pair.gds")


def signoff(*words, timeout=300):
    if shutil.which("signoff") is None:
        pytest.fail("signoff not found on PATH")
    result = subprocess.run(["signoff", *words], cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        pytest.fail(f"signoff {words[0]} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("line")
    draw_lines(folder)
    return folder


@pytest.fixture(scope="module")
def extracted_lines(lines):
    signoff("extract", LINE_CONFIG, "-D", f"lines={lines}", "-j", "2",
            "--out", str(lines / "signoff"), "--to", str(lines / "extracted"))
    return lines / "extracted"


def hand_ff(layer, length_um, width_um):
    area = length_um * width_um * AREA_AF_UM2[layer]
    fringe = 2 * (length_um + width_um) * FRINGE_AF_UM[layer]
    return (area + fringe) / 1000


def test_kit_table_holds_the_cited_entries():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    text = (Path(root) / TECH).read_text()
    nominal = text[text.index("variants (),(orig),(si)"):]
    for layer, plane in PLANES.items():
        head = r"\s+".join(plane.split())
        area = re.search(rf"defaultareacap\s+{head}\s+(\S+)", nominal)
        fringe = re.search(rf"defaultperimeter\s+{head}\s+(\S+)", nominal)
        assert area and float(area.group(1)) == AREA_AF_UM2[layer]
        assert fringe and float(fringe.group(1)) == FRINGE_AF_UM[layer]


@pytest.mark.parametrize("cell", LINES)
def test_line_to_substrate_matches_hand_calculation(extracted_lines, cell):
    layer, length, width = LINES[cell]
    net = capacitance.read(extracted_lines / f"{cell}.spice").net("A")
    expected = hand_ff(layer, length, width)
    assert (net.supply_ff, net.other_ff) == (0.0, 0.0)
    assert net.ground_ff == pytest.approx(expected, rel=AGREEMENT)


def test_wiring_sum_equals_signoff_figure(lines):
    out = lines / "run"
    signoff("run", LINE_CONFIG, "--only", "pex", "-D", f"lines={lines}", "-j", "2", "--out", str(out))
    figures = json.loads((out / "report.json").read_text())["figures"]
    cells = [*LINES, "line_pair"]
    for cell in cells:
        extraction = capacitance.read(out / "netlists" / f"{cell}.spice")
        assert extraction.wiring_ff == pytest.approx(figures[f"{cell}.wiring_fF"], rel=1e-9), cell
    pair = capacitance.read(out / "netlists" / "line_pair.spice")
    assert pair.capacitors >= 3
    assert pair.net("A").partner[0] == "B"
