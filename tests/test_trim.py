# ---------------------------------------------------------------------------
# test_trim.py  trim array, sensitivity and trim load fixed point
# ---------------------------------------------------------------------------

import math
import re
import stat
from pathlib import Path
from types import SimpleNamespace

import pytest

from benches.core import loads, trim
from benches.threshold import cores, search

# binary fractions, so that equal code steps tie exactly
BINARY = tuple(weight * 0.25 for weight in trim.WEIGHTS)


def c1_netlist(directory):
    return cores.write(directory, "cmp_c1", cores.schematic("cmp_c1", None))


def fake_ngspice(directory, body):
    path = directory / "fake-ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def interval(low, high):
    return search.Result("copy", "cell", low, high)


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def test_units_of_a_hand_sized_array():
    # Csw = 2 fF: the LSB bit steps by 1 fF with Cu = 2 fF (off 1 fF), the
    # next bit by 2 fF with Cu = 1 + sqrt(5) fF (off sqrt(5) - 1 fF)
    array = trim.minimum_switch_array(2.0, 2.0)
    assert array.units[0] == pytest.approx(2.0)
    assert array.off[0] == pytest.approx(1.0)
    assert array.units[1] == pytest.approx(1 + math.sqrt(5))
    assert array.off[1] == pytest.approx(math.sqrt(5) - 1)
    assert array.steps == pytest.approx([weight * 2.0 for weight in trim.WEIGHTS])
    assert array.range_ff == pytest.approx(63.5 * 2.0)
    assert array.load_ff == pytest.approx(sum(array.units) + sum(array.off))
    assert array.node_ff == pytest.approx(array.load_ff / 2)


def test_array_matches_the_review_probe():
    array = trim.minimum_switch_array(0.277, 0.406)
    assert [round(unit, 2) for unit in array.units] == [0.32, 0.50, 0.83, 1.42, 2.57, 4.81, 9.25]
    assert array.range_ff == pytest.approx(17.59, abs=0.01)
    assert array.load_ff == pytest.approx(21.8, abs=0.1)


@pytest.mark.parametrize("lsb, switch", [(0.0, 0.406), (-0.1, 0.406), (0.2, 0.0), (0.2, -0.4)])
def test_array_without_positive_sizes_fails(lsb, switch):
    with pytest.raises(trim.TrimError, match="must be positive"):
        trim.minimum_switch_array(lsb, switch)


def test_lsb_gives_the_range():
    lsb = trim.lsb_for_range(100.0, 8.0)
    assert trim.minimum_switch_array(lsb).range_ff * 8.0 == pytest.approx(100.0)


@pytest.mark.parametrize("range_mv, slope", [(0.0, 8.0), (100.0, 0.0), (100.0, -1e-9)])
def test_lsb_without_positive_inputs_fails(range_mv, slope):
    with pytest.raises(trim.TrimError, match="must be positive"):
        trim.lsb_for_range(range_mv, slope)


def test_binary_steps_are_one_lsb():
    array = trim.minimum_switch_array(0.2)
    _, step = trim.largest_step(array.steps)
    assert step == pytest.approx(0.2)


@pytest.mark.parametrize("bit, extra, code, step", [
    (6, 0.5, 63, 1.25),         # MSB transition
    (5, 0.5, 31, 1.25),
    (0, 0.5, 0, 1.25),
    (6, -0.0625, 0, 0.25),      # MSB transition least, every other one LSB
])
def test_largest_step_is_found_wherever_it_is(bit, extra, code, step):
    steps = list(BINARY)
    steps[bit] += extra
    assert trim.largest_step(steps) == (code, pytest.approx(step))


def test_largest_step_of_a_short_table_fails():
    with pytest.raises(trim.TrimError, match="6 bit steps"):
        trim.largest_step(BINARY[:6])


# ---------------------------------------------------------------------------
# Slope
# ---------------------------------------------------------------------------

def test_separated_intervals_give_the_slope():
    assert trim.slope(interval(30.0, 30.25), interval(-30.25, -30.0), 4.0) == pytest.approx(60.25 / 8)


def test_adjacent_intervals_give_a_slope_just_past_zero():
    assert trim.slope(interval(0.0, 0.25), interval(-0.25, 0.0), 4.0) == pytest.approx(0.25 / 8)


@pytest.mark.parametrize("plus, minus", [
    ((-0.01, 0.24), (-0.25, 0.0)),      # overlap, undecided
    ((0.0, 0.25), (0.0, 0.25)),         # zero
    ((-30.25, -30.0), (30.0, 30.25)),   # wrong sign
])
def test_slope_not_above_zero_fails(plus, minus):
    with pytest.raises(trim.TrimError, match="does not rise with load on xp"):
        trim.slope(interval(*plus), interval(*minus), 4.0)


# ---------------------------------------------------------------------------
# Loaded copies and search failures
# ---------------------------------------------------------------------------

def allowance(path, net):
    found = re.findall(rf"^CALLOW_{net} {net} VSS (\S+)f$", path.read_text(), re.MULTILINE)
    assert len(found) == 1
    return float(found[0])


def test_copies_carry_the_imbalance(tmp_path):
    made = trim.copies(c1_netlist(tmp_path), tmp_path / "run", 0.0, 7.0, 4.0, 150.0)
    assert [core.label for core in made] == ["plus", "zero", "minus"]
    assert len({core.cell for core in made}) == 3
    wiring = loads.WIRING_FF["xp"]
    expected = {"plus": (9.0, 5.0), "zero": (7.0, 7.0), "minus": (5.0, 9.0)}
    for core in made:
        xp, xn = expected[core.label]
        assert allowance(core.netlist, "xp") == pytest.approx(wiring + xp)
        assert allowance(core.netlist, "xn") == pytest.approx(wiring + xn)
        assert allowance(core.netlist, "clki") == pytest.approx(loads.WIRING_FF["clki"])
        assert core.window_mv == (-150.5, 149.5)


@pytest.mark.parametrize("kind, clock", [("compact", True), ("stacked_nor", False), ("stacked_nand", False)])
def test_copies_take_the_allowances_of_their_kind(tmp_path, core_kinds, kind, clock):
    made = trim.copies(core_kinds[kind], tmp_path / "run", 0.0, 7.0, 4.0, 150.0)
    for core in made:
        added = {line.split()[1] for line in core.netlist.read_text().splitlines() if line.startswith("CALLOW_")}
        assert ("clki" in added) is clock
        assert ("q" in added) is (kind != "stacked_nand")
        # the committed views are the drain form, which has no tail node
        assert {"xp", "xn", "rp", "rn"} <= added
        assert ("tail" in added) is (kind != "stacked_nand")
        sign = trim.SUFFIXES[core.label][1]
        assert allowance(core.netlist, "xp") == pytest.approx(loads.WIRING_FF["xp"] + 7.0 + 2.0 * sign)


def test_copies_of_a_core_of_no_known_latch_fail(tmp_path, core_kinds):
    netlist = tmp_path / "cmp_c1.spice"
    netlist.write_text(re.sub(r"\bqb\b", "n7", core_kinds["stacked_nor"].read_text()))
    with pytest.raises(trim.TrimError, match="neither of the latch pairs"):
        trim.copies(netlist, tmp_path / "run", 0.0, 7.0, 4.0, 150.0)


@pytest.mark.parametrize("base, delta, message", [
    (1.99, 4.0, "less than half"),
    (7.0, 0.0, "must be positive"),
])
def test_bad_loads_fail(tmp_path, base, delta, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.sensitivity(c1_netlist(tmp_path), 0.0, "tt", base, delta, tmp_path / "run")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="unknown corner 'nokit'"):
        trim.sensitivity(c1_netlist(tmp_path), 0.0, "nokit", 7.0, 4.0, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot read netlist"):
        trim.sensitivity(tmp_path / "cmp_nokit.spice", 0.0, "tt", 7.0, 4.0, tmp_path / "run")


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="not found on PATH"):
        trim.sensitivity(c1_netlist(tmp_path), 0.0, "tt", 7.0, 4.0, tmp_path / "run",
                         ngspice=str(tmp_path / "nokit-ngspice"))


@pytest.mark.parametrize("body, message", [
    ("kill -SEGV $$", "killed by signal"),
    ("printf 'EDGE lo 0 -150.5 x 1.8\\nDONE\\n'", "cannot parse"),
    ("printf 'EDGE lo 0 -150.5 0.0 1.8\\n'", "did not finish"),
])
def test_failed_search_fails(tmp_path, body, message):
    executable = fake_ngspice(tmp_path, body)
    with pytest.raises(trim.TrimError, match=message):
        trim.sensitivity(c1_netlist(tmp_path), 0.0, "tt", 7.0, 4.0, tmp_path / "run", ngspice=executable)


# ---------------------------------------------------------------------------
# Fixed point, with an injected slope
# ---------------------------------------------------------------------------

def node_load(slope_mv_per_ff, range_mv=100.0):
    return trim.minimum_switch_array(trim.lsb_for_range(range_mv, slope_mv_per_ff)).node_ff


def falling(base_ff):
    return 83.0 / (7.0 + base_ff)


class Slopes:
    """Slope falling with load as cmp_c1 at ss_cold, or taken from a list by call."""

    def __init__(self, slopes=None, fast=12.0):
        self.slopes = None if slopes is None else list(slopes)
        self.fast = fast
        self.calls = []

    def __call__(self, netlist, threshold_mv, corner, base_ff, delta_ff, run_dir, **options):
        self.calls.append((corner, base_ff, run_dir.name))
        if corner == trim.STEP_CORNER:
            value = self.fast
        elif self.slopes is None:
            value = falling(base_ff)
        else:
            value = self.slopes.pop(0)
        return trim.Sensitivity(corner, base_ff, delta_ff, value, 0.0, 1.0)


def test_fixed_point_of_a_falling_slope(tmp_path):
    measure = Slopes()
    result = trim.trim_load("core.spice", 0.0, 100.0, run_dir=tmp_path, measure=measure)
    assert abs(result.final.change_ff) < trim.TOLERANCE_FF
    assert result.final.slope_mv_per_ff == pytest.approx(falling(result.final.base_ff))
    assert result.array.range_ff * result.final.slope_mv_per_ff == pytest.approx(100.0)
    assert result.iterations[1].base_ff == pytest.approx(result.iterations[0].array.node_ff)

    corner, base, folder = measure.calls[-1]
    assert (corner, folder) == (trim.STEP_CORNER, trim.STEP_CORNER)
    assert base == pytest.approx(result.base_ff)
    assert [call[2] for call in measure.calls[:-1]] == [f"iteration_{n + 1}" for n in range(len(result.iterations))]
    assert result.step_mv == pytest.approx(12.0 * result.array.lsb_step_ff)
    assert result.cpu_s == len(measure.calls)


def test_secant_reaches_the_fixed_point_sooner(tmp_path):
    found = trim.trim_load("core.spice", 0.0, 100.0, run_dir=tmp_path, measure=Slopes())
    assert len(found.iterations) <= 4

    # the plain step on the same slope contracts by about 0.6 a step
    base, changes = trim.START_FF, []
    for _ in range(4):
        following = node_load(falling(base))
        changes.append(following - base)
        base = following
    assert abs(changes[-1]) > 5 * trim.TOLERANCE_FF


def test_fixed_point_in_the_last_allowed_iteration(tmp_path):
    count = len(trim.trim_load("core.spice", 0.0, 100.0, run_dir=tmp_path / "free", measure=Slopes()).iterations)
    assert count >= 3
    result = trim.trim_load("core.spice", 0.0, 100.0, run_dir=tmp_path / "last", iterations=count, measure=Slopes())
    assert len(result.iterations) == count
    with pytest.raises(trim.TrimError, match=f"no fixed point in {count - 1} iterations"):
        trim.trim_load("core.spice", 0.0, 100.0, run_dir=tmp_path / "short", iterations=count - 1,
                       measure=Slopes())


def test_no_fixed_point_in_the_count_fails(tmp_path):
    measure = Slopes([10.0, 12.0] * 4)
    with pytest.raises(trim.TrimError, match="no fixed point in 6 iterations"):
        trim.trim_load("core.spice", 0.0, 100.0, run_dir=tmp_path, measure=measure)
    assert len(measure.calls) == 6


@pytest.mark.parametrize("short, converges", [(0.099, True), (0.101, False)])
def test_change_just_inside_and_past_the_tolerance(tmp_path, short, converges):
    measure = Slopes([10.0])
    start = node_load(10.0) - short
    if converges:
        result = trim.trim_load("core.spice", 0.0, 100.0, run_dir=tmp_path, start_ff=start,
                                iterations=1, measure=measure)
        assert result.final.change_ff == pytest.approx(short)
    else:
        with pytest.raises(trim.TrimError, match="no fixed point in 1 iterations"):
            trim.trim_load("core.spice", 0.0, 100.0, run_dir=tmp_path, start_ff=start,
                           iterations=1, measure=measure)


def iteration(base_ff, node_ff):
    return SimpleNamespace(base_ff=base_ff, change_ff=node_ff - base_ff, array=SimpleNamespace(node_ff=node_ff))


def test_secant_step_on_a_straight_change():
    # T' = 0.5 T + 5 has its fixed point at 10 fF
    done = [iteration(6.0, 8.0), iteration(8.0, 9.0)]
    assert trim.next_base(done[:1]) == 8.0
    assert trim.next_base(done) == pytest.approx(10.0)


def test_unchanged_change_falls_back_to_the_array_load():
    assert trim.next_base([iteration(6.0, 8.0), iteration(7.0, 9.0)]) == 9.0


def test_failed_measurement_stops_the_fixed_point(tmp_path):
    def measure(*args, **options):
        raise trim.TrimError("the threshold does not rise with load on xp")

    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.trim_load("core.spice", 0.0, 100.0, run_dir=tmp_path, measure=measure)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("spec, message", [
    ("cmp_c1.spice", "needs a threshold"),
    ("cmp_c1.spice:zero", "must be a number"),
    ("cmp_nokit.spice:0", "cannot read netlist"),
])
def test_command_line_failures(tmp_path, capsys, spec, message):
    assert trim.main([str(tmp_path / spec), "--range", "100", "--run", str(tmp_path / "run")]) == 1
    assert message in capsys.readouterr().err


# ---------------------------------------------------------------------------
# One short ngspice run
# ---------------------------------------------------------------------------

def test_slope_of_c1_at_tt(tmp_path):
    # three bisection steps to 10 mV, five transients of 8.5 ns
    found = trim.sensitivity(c1_netlist(tmp_path), 0.0, "tt", 7.0, 4.0, tmp_path / "run",
                             half_window_mv=40.0, resolution_mv=10.0)
    assert 6.0 <= found.slope_mv_per_ff <= 10.0
    assert abs(found.zero_mv) <= 5.0


def test_extracted_copies_take_the_trim_loads_alone(tmp_path):
    netlist = Path(__file__).resolve().parents[1] / "views" / "netlist" / "cmp_c1.spice"
    cores = trim.copies(netlist, tmp_path, 0.0, 3.0, 0.5, 20.0, extracted=True)
    text = cores[0].netlist.read_text()
    assert "CALLOW_xp" in text and "CALLOW_xn" in text
    assert "CALLOW_rn" not in text and "CALLOW_a " not in text
