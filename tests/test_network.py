# ---------------------------------------------------------------------------
# test_network.py  comparator groups on the shared sampling network
# ---------------------------------------------------------------------------

import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from benches.bank import network
from blocks import cmpbank

VDD = 1.8


def member(tmp_path, name="f3"):
    path = tmp_path / f"cmp_{name}.spice"
    path.write_text(f".subckt cmp_{name} VDD VSS CLK INP INN OUTP OUTN\n.ends cmp_{name}\n")
    return network.Member(name, 0.0, path, 3.58, f"cmp_{name}")


# ---------------------------------------------------------------------------
# Timing and deck
# ---------------------------------------------------------------------------

def test_input_moves_while_the_network_floats():
    points = network.input_pwl([-20.0, 20.0], 1).split()
    times = [float(word[:-1]) for word in points[0::2]]
    values = [float(word) for word in points[1::2]]
    assert values[0] == pytest.approx(0.89) and values[-1] == pytest.approx(0.91)
    move = times[1]
    assert network.rise_ns(0) + network.HIGH_NS < move < network.rise_ns(0) + network.HIGH_NS + network.CLOSE_NS


def test_negative_pin_takes_the_other_sign():
    assert network.input_pwl([40.0], -1).split()[1] == "0.880000"


def test_switch_floats_from_before_the_rise_to_after_the_fall():
    words = network.switch_pulse()[len("PULSE("):-1].split()
    delay, width = float(words[2][:-1]), float(words[5][:-1])
    opened = network.rise_ns(0) - network.OPEN_NS
    closed = network.rise_ns(0) + network.HIGH_NS + network.CLOSE_NS
    assert words[:2] == ["1", "0"]
    assert delay == pytest.approx(opened, abs=0.01)
    assert delay + width == pytest.approx(closed, abs=0.02)


def test_sequence_deck_shares_one_network(tmp_path):
    members = [member(tmp_path, "f3"), member(tmp_path, "f4")]
    text = network.sequence_deck(members, "tt", "fine", [10.0, -10.0])
    assert text.count(" inp inn ") == 2
    assert "CSP   inp vss 40f" in text and "CSN   inn vss 40f" in text
    assert network.DRIVER in text
    assert "RL2   ck1 ck2 31" in text and "CL2   ck2 vss 2.884f" in text


def test_coarse_chain_takes_three_sevenths(tmp_path):
    text = "\n".join(network.circuit([member(tmp_path, "c1")], "tt", "coarse"))
    assert "m=0.42857142857142855" in text


@pytest.mark.parametrize("half, steps", [(600.0, 11), (200.0, 9)])
def test_search_deck_takes_its_window_about_the_design_value(tmp_path, half, steps):
    target = network.Member("f0", -84.375, member(tmp_path).netlist, 9.06, "cmp_f3")
    _, found, window, _ = network.search_deck([member(tmp_path)], "tt", "fine", target, half_window_mv=half)
    assert found == steps
    assert window == (pytest.approx(-84.875 - half), pytest.approx(-84.875 + half))


def test_measure_passes_its_window_to_every_search(tmp_path, monkeypatch):
    fake_group(tmp_path, monkeypatch, None)
    windows = []
    monkeypatch.setattr(network, "search_one", lambda members, corner, group_name, target, run_dir, hold, ngspice,
                        half: (windows.append(half), (network.Search(-1.0, 1.0, (-200.5, 199.5)), 1.0))[1])
    network.measure("fine", "tt", tmp_path, tmp_path / "run", half_window_mv=200.0)
    assert windows == [200.0, 200.0]


@pytest.mark.parametrize("preset, default", [(0, "let high = 1"), (1, "let high = 0")])
def test_search_deck_keeps_the_preset_for_an_undecided_read(tmp_path, preset, default):
    text = network.search_deck([member(tmp_path)], "tt", "fine", member(tmp_path))[0]
    block = text.split("let pp = ")[preset + 1]
    assert default in block
    assert f"if dp > {network.HIGH_RAIL * 1.8:g}" in block and f"if dp < {network.LOW_RAIL * 1.8:g}" in block


def test_unknown_group_fails(tmp_path):
    with pytest.raises(network.NetworkError, match="unknown group"):
        network.members("middle", tmp_path, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(network.NetworkError, match="is missing"):
        network.members("coarse", tmp_path, tmp_path / "run")


@pytest.mark.parametrize("argv, message", [
    (["--corners", "tt,nocorner"], "unknown corner nocorner"),
    (["--hold", "0"], "must be positive"),
    (["--groups", "middle"], "unknown group"),
])
def test_bad_arguments_fail(tmp_path, capsys, argv, message):
    assert network.main([str(tmp_path)] + argv + ["--run", str(tmp_path / "run")]) == 1
    assert message in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("outp, outn, expected", [
    (1.45, 0.35, True),             # just past both rails' limits
    (0.35, 1.45, False),
    (1.43, 0.35, None),             # OUTP just short of its rail
    (1.45, 0.37, None),
    (0.9, 0.9, None),
])
def test_side_needs_both_rails(outp, outn, expected):
    assert network.side(outp, outn, VDD) is expected


def search_log(high_steps, low_steps, done=True):
    lines = [f"STEP high {k} {mv} {p} {n}" for k, (mv, p, n) in enumerate(high_steps)]
    lines += [f"STEP low {k} {mv} {p} {n}" for k, (mv, p, n) in enumerate(low_steps)]
    return "\n".join(lines + (["DONE"] if done else [])) + "\n"


def bisect(window, threshold, steps, keep=None):
    """Steps of a bisection toward threshold; keep gives the preset's side for undecided trials."""
    lo, hi = window
    found = []
    for _ in range(steps):
        mid = (lo + hi) / 2
        high = mid > threshold
        outp, outn = (1.8, 0.0) if high else (0.0, 1.8)
        if keep is not None:
            outp = outn = 0.9
            high = keep
        found.append((mid, outp, outn))
        if high:
            hi = mid
        else:
            lo = mid
    return found


@pytest.mark.parametrize("high, low", [(-40.0, 30.0), (30.0, -40.0)])
def test_search_parses_both_presets(high, low):
    window = (-100.5, 99.5)
    text = search_log(bisect(window, high, 8), bisect(window, low, 8))
    found = network.parse_search(text, 8, window, VDD, "f3", "log")
    assert found.after_high_mv == pytest.approx(high, abs=1.0)
    assert found.after_low_mv == pytest.approx(low, abs=1.0)
    assert found.threshold_mv == pytest.approx((high + low) / 2, abs=1.0)
    assert found.kept_mv == pytest.approx(low - high, abs=2.0)


def test_undecided_trial_keeps_the_preset():
    window = (-100.5, 99.5)
    text = search_log(bisect(window, 0, 8, keep=True), bisect(window, 0, 8, keep=False))
    found = network.parse_search(text, 8, window, VDD, "f3", "log")
    assert found.after_high_mv < -99 and found.after_low_mv > 98
    assert found.at_edge()


@pytest.mark.parametrize("high, low, edge", [
    (-98.5, 96.0, False),           # two steps from the lower edge
    (-98.51, 96.0, True),           # just past
    (-50.0, 97.5, False),           # two steps from the upper edge
    (-50.0, 97.51, True),
])
def test_search_at_the_window_edge(high, low, edge):
    assert network.Search(high, low, (-100.5, 99.5)).at_edge() is edge


def test_search_with_a_missing_step_fails():
    window = (-100.5, 99.5)
    text = search_log(bisect(window, 0, 7), bisect(window, 0, 8))
    with pytest.raises(network.NetworkError, match="7 of 8 steps"):
        network.parse_search(text, 8, window, VDD, "f3", "log")


def test_search_with_a_garbled_line_fails():
    window = (-100.5, 99.5)
    text = search_log(bisect(window, 0, 8), bisect(window, 0, 8)).replace("STEP low 3", "STEP low 3 x")
    with pytest.raises(network.NetworkError, match="cannot parse"):
        network.parse_search(text, 8, window, VDD, "f3", "log")


def test_search_with_a_value_that_is_not_a_number_fails():
    window = (-100.5, 99.5)
    text = search_log(bisect(window, 0, 8), bisect(window, 0, 8)).replace(" 1.8 0.0\n", " 1.8 low\n", 1)
    with pytest.raises(network.NetworkError, match="cannot parse"):
        network.parse_search(text, 8, window, VDD, "f3", "log")


def test_search_with_a_wrong_step_value_fails():
    window = (-100.5, 99.5)
    steps = bisect(window, 0, 8)
    steps[2] = (steps[2][0] + 1.0, *steps[2][1:])
    with pytest.raises(network.NetworkError, match="expected"):
        network.parse_search(search_log(steps, bisect(window, 0, 8)), 8, window, VDD, "f3", "log")


def test_unfinished_search_fails():
    window = (-100.5, 99.5)
    text = search_log(bisect(window, 0, 8), bisect(window, 0, 8), done=False)
    with pytest.raises(network.NetworkError, match="did not finish"):
        network.parse_search(text, 8, window, VDD, "f3", "log")


# ---------------------------------------------------------------------------
# Waves, crossings and delay
# ---------------------------------------------------------------------------

def test_crossing_interpolates():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    wave = numpy.array([0.0, 0.0, 1.8, 1.8])
    assert network.crossing(time, wave, 0.9, 0.0, 3.0) == pytest.approx(1.5)
    assert network.crossing(time, wave, 0.9, 2.0, 3.5) is None
    with pytest.raises(network.NetworkError, match="no samples"):
        network.crossing(time, wave, 0.9, 2.0, 3.0)


def waves(tmp_path, names, rows):
    path = tmp_path / "waves.txt"
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows))
    return path


def test_waves_with_another_header_fail(tmp_path):
    path = waves(tmp_path, ["v(pin)"], [[0, 0], [1e-9, 1], [2e-9, 1]])
    with pytest.raises(network.NetworkError, match="not"):
        network.read_waves(path, ["v(inp)"])


def test_waves_with_a_garbled_sample_fail(tmp_path):
    path = waves(tmp_path, ["v(pin)"], [[0, 0], [1e-9, "x"], [2e-9, 1]])
    with pytest.raises(network.NetworkError, match="not a number"):
        network.read_waves(path, ["v(pin)"])


def test_waves_without_samples_fail(tmp_path):
    path = waves(tmp_path, ["v(pin)"], [[0, 0]])
    with pytest.raises(network.NetworkError, match="no samples"):
        network.read_waves(path, ["v(pin)"])


def test_ragged_waves_fail(tmp_path):
    path = waves(tmp_path, ["v(pin)"], [[0, 0], [1e-9, 1, 2], [2e-9, 1]])
    with pytest.raises(network.NetworkError, match="ragged"):
        network.read_waves(path, ["v(pin)"])


def test_missing_waves_fail(tmp_path):
    with pytest.raises(network.NetworkError, match="cannot read"):
        network.read_waves(tmp_path / "waves.txt", ["v(pin)"])


def edge(time, at, rising):
    return numpy.clip((time - at) / 0.05 + 0.5, 0, 1) * VDD if rising else \
        numpy.clip((at - time) / 0.05 + 0.5, 0, 1) * VDD


def two_cycles(outp_at, outn_at, flip=True):
    """Pin and outputs of a core that decides low in cycle 0 and, with flip, high in cycle 1."""
    time = numpy.arange(0.0, network.rise_ns(2), 0.005)
    pin = numpy.zeros_like(time)
    for cycle in range(2):
        start = network.rise_ns(cycle)
        pin = numpy.maximum(pin, numpy.clip(numpy.minimum((time - start) / 0.1 + 0.5,
                                                          (start + network.HIGH_NS - time) / 0.1 + 0.5), 0, 1) * VDD)
    rise = network.rise_ns(1)
    if flip:
        outp = edge(time, rise + outp_at, True)
        outn = edge(time, rise + outn_at, False)
    else:
        outp = numpy.zeros_like(time)
        outn = numpy.full_like(time, VDD)
    return time, {"v(pin)": pin, "v(outp_f3)": outp, "v(outn_f3)": outn}


@pytest.mark.parametrize("outp_at, outn_at", [(0.9, 0.8), (0.8, 0.9)])
def test_delay_takes_the_later_output(tmp_path, outp_at, outn_at):
    time, found = two_cycles(outp_at, outn_at)
    cycles = [network.Cycle(-20.0, "delay", "f3"), network.Cycle(20.0, "delay", "f3")]
    network.judge(cycles, [member(tmp_path)], time, found, VDD)
    assert cycles[0].decisions["f3"] is False and cycles[1].decisions["f3"] is True
    assert cycles[1].delay_ns == pytest.approx(0.9, abs=0.01)


def test_waves_that_end_before_a_read_fail(tmp_path):
    time, found = two_cycles(0.9, 0.8)
    short = time < network.read_ns(1) - 0.1
    cycles = [network.Cycle(-20.0, "delay", "f3"), network.Cycle(20.0, "delay", "f3")]
    with pytest.raises(network.NetworkError, match="end before cycle 1"):
        network.judge(cycles, [member(tmp_path)], time[short], {k: v[short] for k, v in found.items()}, VDD)


def test_clock_pin_that_never_rises_fails(tmp_path):
    time, found = two_cycles(0.9, 0.8)
    found["v(pin)"] = numpy.zeros_like(time)
    cycles = [network.Cycle(-20.0, "delay", "f3"), network.Cycle(20.0, "delay", "f3")]
    with pytest.raises(network.NetworkError, match="does not rise"):
        network.judge(cycles, [member(tmp_path)], time, found, VDD)


def test_kept_decision_is_a_missed_one(tmp_path):
    time, found = two_cycles(0.9, 0.8, flip=False)
    cycles = [network.Cycle(-20.0, "delay", "f3"), network.Cycle(20.0, "delay", "f3")]
    network.judge(cycles, [member(tmp_path)], time, found, VDD)
    assert cycles[1].delay_ns is None


# ---------------------------------------------------------------------------
# Plans and judgement
# ---------------------------------------------------------------------------

def test_ramp_reaches_past_every_threshold():
    cycles = network.ramp_plan({"f0": -84.0, "f6": 61.0})
    ramp = [cycle.input_mv for cycle in cycles if cycle.purpose == "ramp"]
    shuffled = [cycle.input_mv for cycle in cycles if cycle.purpose == "shuffled"]
    assert ramp[0] <= -84.0 - network.RAMP_MARGIN_MV and ramp[-1] >= 61.0 + network.RAMP_MARGIN_MV
    assert numpy.diff(ramp) == pytest.approx(network.RAMP_STEP_MV)
    assert sorted(shuffled) == ramp and shuffled != ramp
    assert [cycle.input_mv for cycle in network.ramp_plan({"f0": -84.0, "f6": 61.0})] == ramp + shuffled


@pytest.mark.parametrize("thresholds", [{"f0": -84.0, "f6": 61.0}, {"f6": 61.0, "f0": -84.0}])
def test_ramp_takes_the_outer_thresholds_in_either_order(thresholds):
    ramp = [cycle.input_mv for cycle in network.ramp_plan(thresholds) if cycle.purpose == "ramp"]
    assert ramp[0] == -140.0 and ramp[-1] == 120.0


def test_ramp_without_threshold_fails():
    with pytest.raises(network.NetworkError):
        network.ramp_plan({})


def ramp_cycle(mv, high):
    cycle = network.Cycle(mv, "ramp")
    cycle.decisions["f3"] = high
    return cycle


@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_wrong_decision_just_outside_the_band_counts(offset):
    bad, judged = network.wrong([ramp_cycle(10.0 + offset, offset < 0)], "f3", 10.0)
    assert judged == 1 and len(bad) == 1


@pytest.mark.parametrize("offset", [1.9, -1.9])
def test_decision_inside_the_band_is_not_judged(offset):
    bad, judged = network.wrong([ramp_cycle(10.0 + offset, offset < 0)], "f3", 10.0)
    assert judged == 0 and not bad


def test_undecided_cycle_is_wrong():
    bad, judged = network.wrong([ramp_cycle(30.0, None)], "f3", 10.0)
    assert len(bad) == 1


def delay_run(values):
    cycles = [network.Cycle(-20.0, "delay", "f3")]
    for k, value in enumerate(values):
        cycle = network.Cycle(20.0 if k % 2 == 0 else -20.0, "delay", "f3")
        cycle.delay_ns = value
        cycles.append(cycle)
    for cycle in cycles:
        cycle.decisions["f3"] = cycle.input_mv > 0
    return network.GroupRun("fine", "tt", {"f3": network.Search(-5.0, 5.0, (-600.5, 599.5))}, cycles=cycles)


@pytest.mark.parametrize("values, text", [
    ([1.2, 1.501, 1.3], "1.501 over"),
    ([1.501, 1.2, 1.3], "1.501 over"),
    ([1.2, 1.5, 1.3], "1.500"),
    ([1.2, None, 1.3], "1 missed"),
])
def test_report_flags_the_slowest_delay(values, text):
    row = network.report(delay_run(values))[2]
    assert row.split(maxsplit=6)[-1].strip().startswith(text)
    assert ("over" in row) == ("over" in text)


def test_report_needs_every_delay_cycle():
    result = network.GroupRun("fine", "tt", {"f3": network.Search(-5.0, 5.0, (-600.5, 599.5))},
                              cycles=[network.Cycle(-20.0, "delay", "f3")])
    with pytest.raises(network.NetworkError, match="1 of 4 delay cycles"):
        network.report(result)


@pytest.mark.parametrize("network_mv, ideal_mv, expected", [
    (-30.0, -20.0, 1.5), (20.0, 40.0, 0.5), (6.0, 5.0, 1.2), (6.0, -5.0, -1.2), (6.0, 4.99, None),
    (6.0, -4.99, None),
])
def test_gain_is_the_network_threshold_over_the_ideal_one_away_from_0mv(network_mv, ideal_mv, expected):
    assert network.gain(network_mv, ideal_mv) == (None if expected is None else pytest.approx(expected))


def test_report_adds_the_ideal_threshold_and_the_gain():
    result = delay_run([1.2, 1.3, 1.2])
    result.searches["f3"] = network.Search(-31.0, -29.0, (-600.5, 599.5))
    result.ideal = {"f3": -20.0}
    header, row = network.report(result)[1:3]
    assert header.split()[-2:] == ["ideal", "gain"]
    assert row.split()[-2:] == ["-20.0", "1.500"]
    result.ideal = {"f3": 2.0}
    assert network.report(result)[2].split()[-2:] == ["2.0", "-"]


def test_report_without_an_ideal_threshold_of_a_core_fails():
    result = delay_run([1.2, 1.3, 1.2])
    result.ideal = {"f5": -20.0}
    with pytest.raises(network.NetworkError, match="f3: no threshold from ideal sources"):
        network.report(result)


def fake_group(tmp_path, monkeypatch, ideal):
    group = [member(tmp_path, "f2"), member(tmp_path, "f3")]
    found = {"f2": network.Search(-31.0, -29.0, (-600.5, 599.5)), "f3": network.Search(-1.0, 1.0, (-600.5, 599.5))}
    monkeypatch.setattr(network, "members", lambda group_name, netlists, run_dir: group)
    monkeypatch.setattr(network, "search_one", lambda members, corner, group_name, target, *rest: (found[target.name], 1.0))
    monkeypatch.setattr(network, "search_ideal", ideal)
    monkeypatch.setattr(network, "run_sequence", lambda *args: ([], 3.0))


def test_measure_with_ideal_keeps_the_ideal_threshold_of_each_core(tmp_path, monkeypatch):
    fake_group(tmp_path, monkeypatch, lambda target, *rest: ({"f2": -20.0, "f3": 0.5}[target.name], 2.0))
    result = network.measure("fine", "tt", tmp_path, tmp_path / "run", with_ideal=True)
    assert result.ideal == {"f2": -20.0, "f3": 0.5} and result.cpu_s == pytest.approx(9.0)
    result = network.measure("fine", "tt", tmp_path, tmp_path / "run")
    assert result.ideal == {} and result.cpu_s == pytest.approx(5.0)


def test_measure_with_a_failed_ideal_search_fails(tmp_path, monkeypatch):
    def failing(target, *rest):
        raise network.NetworkError(f"{target.name} from ideal sources: no clean decision")
    fake_group(tmp_path, monkeypatch, failing)
    with pytest.raises(network.NetworkError, match="f2 from ideal sources"):
        network.measure("fine", "tt", tmp_path, tmp_path / "run", with_ideal=True)


def test_ideal_search_that_fails_is_a_network_failure(tmp_path):
    with pytest.raises(network.NetworkError, match="f3 from ideal sources"):
        network.search_ideal(member(tmp_path), "tt", tmp_path / "run", ngspice=str(tmp_path / "nokit-ngspice"))


# ---------------------------------------------------------------------------
# The groups on the network
# ---------------------------------------------------------------------------
# Every core of a group must flip in every cycle when the input alternates
# well beyond all of the group's thresholds.

ALTERNATE_MV = {"fine": 150.0, "coarse": 400.0}


@pytest.mark.parametrize("group", ["fine", "coarse"])
def test_group_decides_every_cycle_on_the_shared_network(group, extracted, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    names = [name for name, kind, _ in cmpbank.THRESHOLDS if kind == group]
    for name in names:
        netlist = extracted(f"cmp_{name}")
    folder = netlist.parent
    members = network.members(group, folder, tmp_path)
    amplitude = ALTERNATE_MV[group]
    cycles = [network.Cycle(amplitude if k % 2 else -amplitude, "ramp") for k in range(6)]
    cycles, _ = network.run_sequence(members, "tt", group, cycles, tmp_path / "sequence")
    wrong = [(number, name) for number, cycle in enumerate(cycles) for name in names
             if cycle.decisions[name] is not (cycle.input_mv > 0)]
    assert not wrong


# ---------------------------------------------------------------------------
# The network row
# ---------------------------------------------------------------------------
# Both groups of extracted cores on their networks, the bank's clock path,
# their trim stand-ins and loads at 250 MHz with CLK high 1 ns, at each
# corner of the bank rows: no wrong decision over the ramp across the
# group's thresholds and its shuffled copy, and every core decides every
# delay cycle at 20 mV about its threshold on the network within 1.5 ns.

# Known misses of the row: the cores that miss and the most wrong decisions
# that each may take. Any other failure at that corner is not the known one.
KNOWN_MISSES = {("coarse", "ss_cold"): {"c2": 2}}


class UnknownMiss(RuntimeError):
    pass


ROW_CASES = [
    pytest.param(corner, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="at ss_cold c2 keeps its last decision over 5.5 mV about its threshold on the network, and two "
               "of its 94 judged ramp inputs, 2.4 mV from the threshold, are decided the wrong way"))
    if any(known == corner for _, known in KNOWN_MISSES) else corner
    for corner in network.CORNER_LIST
]
# Every threshold of the drain form lies within 110 mV of its design value
# on the network at these corners (Comparator Core Characterisation, Table
# 30), so the row searches 200 mV either side, two bisection steps fewer than
# the bench's own 600 mV.
ROW_HALF_WINDOW_MV = 200.0


def check_known(missed, known):
    """Fail unless every miss is a known one of no more wrong decisions, with every delay cycle decided in time."""
    for name, (bad, _, timed) in missed.items():
        late = None in timed or max(timed) > network.DELAY_LIMIT_NS
        if name not in known or bad > known[name] or late:
            raise UnknownMiss(f"{name}: {bad} wrong, delays {timed}, not the known miss {known}")


def row_misses(group, corner, folder, run_dir):
    """Cores of one group that miss the row at one corner: wrong decisions, judged inputs and delays."""
    names = [name for name, kind, _ in cmpbank.THRESHOLDS if kind == group]
    result = network.measure(group, corner, folder, run_dir, jobs=2, half_window_mv=ROW_HALF_WINDOW_MV)
    if result.failure:
        raise UnknownMiss(result.failure)
    if set(result.searches) != set(names):
        raise UnknownMiss(f"searched {sorted(result.searches)}, not {names}")
    print("\n".join(network.report(result)))
    missed = {}
    for name, search in result.searches.items():
        if search.at_edge():
            raise UnknownMiss(f"{name}: search ended at the window's edge")
        bad, judged = network.wrong(result.cycles, name, search.threshold_mv)
        if not judged:
            raise UnknownMiss(f"{name}: no ramp input judged")
        timed = network.delays(result, name)
        if bad or None in timed or max(timed) > network.DELAY_LIMIT_NS:
            missed[name] = (len(bad), judged, timed)
    check_known(missed, KNOWN_MISSES.get((group, corner), {}))
    return missed


@pytest.mark.parametrize("corner", ROW_CASES)
def test_network_row(corner, extracted, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    for name, _, _ in cmpbank.THRESHOLDS:
        netlist = extracted(f"cmp_{name}")
    # the two groups side by side, so that neither core idles while one
    # group's sequence runs alone
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {group: pool.submit(row_misses, group, corner, netlist.parent, tmp_path) for group in network.GROUPS}
    missed = {group: run.result() for group, run in runs.items()}
    assert not any(missed.values()), f"at {corner}: {missed}"


@pytest.mark.parametrize("missed", [
    {"c0": (1, 94, [0.9, 0.9, 0.9])},
    {"c2": (3, 94, [0.9, 0.9, 0.9])},
    {"c2": (2, 94, [0.9, None, 0.9])},
    {"c2": (2, 94, [0.9, 1.51, 0.9])},
], ids=["other_core", "more_wrong", "missed_delay", "late_delay"])
def test_a_miss_other_than_the_known_one_is_not_expected(missed):
    with pytest.raises(UnknownMiss):
        check_known(missed, {"c2": 2})


def test_the_known_miss_and_no_miss_pass_the_check():
    check_known({"c2": (2, 94, [0.9, 1.2, 1.5])}, {"c2": 2})
    check_known({"c2": (1, 94, [0.9, 0.9, 0.9])}, {"c2": 2})
    check_known({}, {})
