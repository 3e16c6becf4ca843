# ---------------------------------------------------------------------------
# test_probes.py  helpers of the second-review probes
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "probes"))

import bank_time    # noqa: E402
import noise_probe  # noqa: E402
import probe_core   # noqa: E402
import rawfile      # noqa: E402
import trim_range   # noqa: E402

RAW = """Title: probe
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
Values:
 0\t0.0
\t0.0
 1\t1e-9
\t0.9
 2\t2e-9
\t1.8
"""


# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

def test_raw_file_is_read(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW)
    data = rawfile.read(path)
    assert list(data) == ["time", "v(a)"]
    assert data["v(a)"].tolist() == [0.0, 0.9, 1.8]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("No. Points: 3\n", ""),
    lambda text: text.replace("\t1\tv(a)\tvoltage\n", ""),
    lambda text: text.rsplit("\t1.8\n", 1)[0] + "\n",
    lambda text: text.replace("0.9", "x0.9"),
])
def test_garbled_raw_file_fails(tmp_path, garble):
    path = tmp_path / "run.raw"
    path.write_text(garble(RAW))
    with pytest.raises(ValueError):
        rawfile.read(path)


def test_crossing_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert rawfile.crossing(time, signal, 0.5, True) == pytest.approx(0.5)
    assert rawfile.crossing(time, signal, 0.5, False) == pytest.approx(1.5)
    assert rawfile.crossing(time, signal, 0.5, True, after=1.0) == pytest.approx(2.5)
    assert rawfile.crossing(time, signal, 1.5, True) is None


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_first_crossing_is_the_earliest_of_unequal_ones(order):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signals = [np.array([0.0, 1.0, 1.0, 1.0]), np.array([0.0, 0.0, 0.0, 1.0])]
    assert noise_probe.first([signals[k] for k in order], 0.5, True, time, 0.0) == pytest.approx(0.5)


def test_no_crossing_fails():
    with pytest.raises(SystemExit, match="no crossing"):
        noise_probe.first([np.zeros(3)], 0.5, True, np.arange(3.0), 0.0)


# ---------------------------------------------------------------------------
# Operating region, just either side of each limit
# ---------------------------------------------------------------------------

def point(vgs, vds, vth=0.5, vdsat=0.2):
    return {"vgs": vgs, "vds": vds, "vth": vth, "vdsat": vdsat}


@pytest.mark.parametrize("values, region", [
    (point(0.8, 0.0009), "Vds=0"),
    (point(0.8, 0.0011), "triode"),
    (point(0.29, 0.5), "off"),
    (point(0.31, 0.5), "weak"),
    (point(0.44, 0.5), "weak"),
    (point(0.46, 0.5), "sat"),
    (point(0.8, 0.199), "triode"),
    (point(0.8, 0.201), "sat"),
    (point(0.8, 0.5, vth=-0.5), "sat"),
])
def test_region_limits(values, region):
    assert noise_probe.region(values) == region


# ---------------------------------------------------------------------------
# Echoed results and netlist devices
# ---------------------------------------------------------------------------

def test_result_lines_are_read():
    text = "noise\nresult node xp cap 3.7\nresult node xn cap 2.3\n"
    assert probe_core.results(text, "deck", 2) == [{"node": "xp", "cap": "3.7"}, {"node": "xn", "cap": "2.3"}]


@pytest.mark.parametrize("text, message", [
    ("result node xp cap\n", "not understood"),
    ("result node xp cap 3.7\n", "1 results, expected 2"),
    ("", "0 results, expected 2"),
])
def test_garbled_or_missing_results_fail(text, message):
    with pytest.raises(SystemExit, match=message):
        probe_core.results(text, "deck", 2 if "expected 2" in message else 1)


def test_devices_of_a_netlist():
    text = ("XMIP xp INP tail VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 m=4\n"
            "XMRX1 xp clki VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1\n"
            "CX1 xp 0 1f\n")
    assert probe_core.devices(text) == [
        ("xmip", ["xp", "INP", "tail", "VSS"], "sky130_fd_pr__nfet_01v8"),
        ("xmrx1", ["xp", "clki", "VDD", "VDD"], "sky130_fd_pr__pfet_01v8")]


# ---------------------------------------------------------------------------
# Trim range arithmetic, against a hand calculation
# ---------------------------------------------------------------------------

def test_minimum_switch_units_give_binary_steps():
    switch, lsb = 0.41, 0.05
    _, step, units = trim_range.minimum_switch_array(lsb, switch)
    for weight, on in zip(trim_range.WEIGHTS, units):
        off = on * switch / (on + switch)
        assert on - off == pytest.approx(weight * lsb)
    assert step == pytest.approx(sum(trim_range.WEIGHTS) * lsb)


def test_scaled_switch_unit_by_hand():
    # 0.10 fF unit on a 0.41 fF switch: off load 0.0804 fF, step 0.0196 fF
    load, step = trim_range.plan_array(0.10, 0.41)
    on = [w * 0.10 for w in trim_range.WEIGHTS]
    series = [max(w, 1) * 0.41 for w in trim_range.WEIGHTS]
    assert step == pytest.approx(sum(c - c * s / (c + s) for c, s in zip(on, series)))
    assert 0.10 - 0.10 * 0.41 / 0.51 == pytest.approx(0.0196, abs=1e-4)


def test_largest_unit_is_just_inside_the_budget():
    array = lambda unit: trim_range.plan_array(unit, 0.41)
    unit = trim_range.largest(array, 10.0)
    assert array(unit)[0] <= 10.0 < array(unit * 1.0001)[0]


# ---------------------------------------------------------------------------
# Output toggles of the bank run
# ---------------------------------------------------------------------------

def test_toggles_count_crossings_of_half_supply(tmp_path):
    path = tmp_path / "outputs.txt"
    rows = []
    for k, level in enumerate([0.0, 1.8, 1.8, 0.0]):
        rows.append(" ".join(f"{k}e-9 {level}" for _ in bank_time.OUTPUTS))
    path.write_text("\n".join(rows) + "\n")
    assert set(bank_time.toggles(path).values()) == {2}


def test_garbled_toggle_file_fails(tmp_path):
    path = tmp_path / "outputs.txt"
    path.write_text("0 x\n")
    with pytest.raises((ValueError, IndexError)):
        bank_time.toggles(path)
