# ---------------------------------------------------------------------------
# test_clock.py  fine group clock chain, its copy and sizing probe
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from benches.core import clock

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "views" / "netlist" / "cmp_c1.spice"

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) W=(\S+) L=(\S+) nf=1 m=(\S+)$")


def devices(text):
    return [DEVICE.match(line).groups() for line in text.splitlines() if line.startswith("X")]


# ---------------------------------------------------------------------------
# One-tile copy
# ---------------------------------------------------------------------------

def test_every_device_of_the_copy_is_a_seventh():
    found = devices(clock.copy(3, 1.8, "phi", "clk3"))
    assert len(found) == 2 * len(clock.CHAIN)
    for name, *_, m in found:
        assert float(m) == 1 / 7, f"{name}: m={m}"


def test_copy_keeps_the_table_sizes():
    found = devices(clock.copy(0, 1.8, "phi", "clk0"))
    sizes = [(float(w), float(l)) for *_, w, l, _ in found]
    expected = [size for wn, ln, wp, lp in clock.CHAIN for size in ((wn / 1000, ln / 1000), (wp / 1000, lp / 1000))]
    assert sizes == expected


@pytest.mark.parametrize("pitch, farads", [(35.0, "2.884f"), (50.0, "4.12f")])
def test_copy_has_one_pitch_of_line_at_its_output(pitch, farads):
    text = clock.copy(2, 1.8, "phi", "clk2", pitch)
    assert re.search(rf"^CLINE2 clk2 0 {re.escape(farads)}$", text, flags=re.M)


def test_copy_runs_on_its_own_supply():
    text = clock.copy(4, 1.62, "phi", "clk4")
    assert re.search(r"^VCK4\s+vck4 0 1\.62$", text, flags=re.M)
    found = devices(text)
    for name, drain, gate, source, bulk, cell, *_ in found:
        if cell == clock.PFET:
            assert (source, bulk) == ("vck4", "vck4"), name
        else:
            assert (source, bulk) == ("vss", "vss"), name
        assert "vdd" not in (drain, gate, source, bulk), name
    assert found[0][2] == "phi" and found[-1][1] == "clk4"


def test_copy_refuses_an_inverting_chain():
    with pytest.raises(clock.ClockError, match="inverts"):
        clock.copy(0, 1.8, "phi", "clk0", chain=clock.CANDIDATES["three_3u4"])


@pytest.mark.parametrize("pitch", [0.0, -35.0, float("nan")])
def test_copy_refuses_a_bad_pitch(pitch):
    with pytest.raises(clock.ClockError, match="pitch"):
        clock.copy(0, 1.8, "phi", "clk0", pitch)


# ---------------------------------------------------------------------------
# Chain table
# ---------------------------------------------------------------------------

def test_the_table_is_a_probe_candidate():
    clock.check(clock.CHAIN)
    assert clock.CHAIN in clock.CANDIDATES.values() and not clock.inverts(clock.CHAIN)


@pytest.mark.parametrize("name", list(clock.CANDIDATES))
def test_every_candidate_passes_the_table_check(name):
    clock.check(clock.CANDIDATES[name])


def with_stage(number, stage):
    chain = list(clock.CHAIN)
    chain[number] = stage
    return tuple(chain)


@pytest.mark.parametrize("chain, message", [
    ((), "no stages"),
    (None, "no stages"),
    (with_stage(0, (1260, 150, 840)), "not NMOS W, L and PMOS W, L"),
    (with_stage(1, (1260, 150, 3360, 200, 200)), "not NMOS W, L and PMOS W, L"),
    (with_stage(0, "1260 150 840 150"), "not NMOS W, L and PMOS W, L"),
    (with_stage(0, (1260, 150, "840", 150)), "not a whole number"),
    (with_stage(0, (1260.0, 150, 840, 150)), "not a whole number"),
    (with_stage(0, (1260, None, 840, 150)), "not a whole number"),
    (with_stage(0, (True, 150, 840, 150)), "not a whole number"),
    (with_stage(0, (415, 150, 840, 150)), "below"),
    (with_stage(0, (1260, 145, 840, 150)), "below"),
    (with_stage(0, (-1260, 150, 840, 150)), "below"),
    (with_stage(0, (1262, 150, 840, 150)), "off the 5 nm grid"),
    (with_stage(1, (1260, 150, 3360, 195)), "off in idle"),
], ids=["empty", "none", "short_entry", "long_entry", "text_entry", "text_value", "float_value", "missing_value",
        "bool_value", "narrow", "short_channel", "negative", "off_grid", "idle_pmos_short"])
def test_a_bad_table_entry_fails(chain, message):
    with pytest.raises(clock.ClockError, match=message):
        clock.check(chain)
    with pytest.raises(clock.ClockError):
        clock.copy(0, 1.8, "phi", "clk0", chain=chain)


def test_table_limits_are_inclusive():
    clock.check(with_stage(0, (420, 150, 420, 150)))
    clock.check(with_stage(1, (1260, 150, 3360, 200)))


def test_idle_off_pmos_follows_the_stage_count():
    # Counted back from the output, every other stage is low in idle.
    assert [clock.idle_low(clock.CANDIDATES["two_3u4"], n) for n in (1, 2)] == [False, True]
    assert [clock.idle_low(clock.CANDIDATES["three_3u4"], n) for n in (1, 2, 3)] == [True, False, True]


# ---------------------------------------------------------------------------
# Probe deck and parsing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, pulse", [("two_3u4", "PULSE(0 1.62 "), ("three_3u4", "PULSE(1.62 0 ")])
def test_probe_deck_loads_seven_tiles_and_their_line(name, pulse):
    text = clock.probe_deck(clock.CANDIDATES[name], VIEW, "cmp_c1", "ss_cold", 35.0)
    assert text.startswith("* fine clock chain probe")
    assert len(re.findall(r"^XT\d vdd vss clk cm cm ", text, flags=re.M)) == 7
    assert re.search(r"^CLINE clk 0 20\.188f$", text, flags=re.M)
    assert f"VIN  in 0 {pulse}" in text
    chain = "\n".join(line for line in text.splitlines() if line.startswith("XCH"))
    assert [float(m) for *_, m in devices(chain)] == [1.0] * 2 * len(clock.CANDIDATES[name])


GOOD = """TIMING 1 5.025E-09 5.280E-09 5.975E-09 6.240E-09
TIMING 2 9.025E-09 9.270E-09 9.975E-09 10.25E-09
CHARGE -4.2E-13
DONE"""


def test_probe_timing_parses():
    rise, fall, charge = clock.parse_timing(GOOD, 3, "log")
    assert rise == pytest.approx(0.255) and fall == pytest.approx(0.275) and charge == -4.2e-13


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("5.280E-09", "x"), "cannot parse"),
    (GOOD.replace(" 6.240E-09", ""), "cannot parse"),
    (GOOD.replace("CHARGE -4.2E-13", "CHARGE"), "cannot parse"),
    (GOOD.replace("TIMING 2 9.025E-09 9.270E-09 9.975E-09 10.25E-09\n", ""), r"cycles \[2\] missing"),
    (GOOD.replace("CHARGE -4.2E-13\n", ""), "charge missing"),
    (GOOD.replace("5.280E-09", "5.000E-09"), "does not follow"),
    (GOOD.replace("DONE", ""), "did not finish"),
    (GOOD.replace("DONE", "Error: measure tclk_2 out of interval\nDONE"), "ngspice reported"),
], ids=["garbled", "short", "charge_short", "missing_cycle", "missing_charge", "clk_first", "no_done", "error"])
def test_bad_probe_timing_fails(text, message):
    with pytest.raises(clock.ClockError, match=message):
        clock.parse_timing(text, 3, "log")


@pytest.mark.parametrize("text, message", [("LEAK x\nDONE", "cannot parse"), ("DONE", "missing"),
                                           ("LEAK -1e-11", "did not finish")],
                         ids=["garbled", "missing", "no_done"])
def test_bad_idle_current_fails(text, message):
    with pytest.raises(clock.ClockError, match=message):
        clock.parse_idle(text, "log")


# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

def candidate(name, delay, energy, chain=clock.CHAIN, failure=""):
    return clock.Candidate(name, chain, delay, delay, energy, 10.0, failure)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["cheaper_first", "cheaper_second"])
def test_least_energy_that_meets_the_delay_is_chosen(order):
    found = [candidate("cheap", 0.29, 41.0), candidate("dear", 0.20, 45.0)]
    assert clock.choose([found[i] for i in order]).name == "cheap"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["slow_first", "slow_second"])
def test_a_chain_just_past_the_delay_is_passed_over(order):
    found = [candidate("slow", 0.301, 40.0), candidate("timely", 0.300, 44.0)]
    assert clock.choose([found[i] for i in order]).name == "timely"


def test_inverting_and_failed_chains_are_never_chosen():
    found = [candidate("odd", 0.2, 30.0, clock.CANDIDATES["three_3u4"]),
             candidate("broken", 0.2, 20.0, failure="ngspice stopped"), candidate("even", 0.25, 43.0)]
    assert clock.choose(found).name == "even"
    with pytest.raises(clock.ClockError, match="no non-inverting chain"):
        clock.choose(found[:2])


def test_table_lists_failures_and_inversion():
    rows = clock.table([candidate("odd", 0.2, 30.0, clock.CANDIDATES["three_3u4"]),
                        candidate("broken", None, None, failure="ngspice stopped")])
    assert rows[1].endswith("inverts") and "failed: ngspice stopped" in rows[2]


def test_probe_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert clock.main(["--netlist", str(VIEW), "--run", str(tmp_path / "run")]) == 1
    assert "ngspice not found on PATH" in capsys.readouterr().out


def test_probe_with_a_missing_netlist_fails(tmp_path, capsys):
    assert clock.main(["--netlist", str(tmp_path / "absent.spice"), "--run", str(tmp_path / "run")]) == 1
    assert "cannot read netlist" in capsys.readouterr().err
