# ---------------------------------------------------------------------------
# test_kickback.py  threshold shift on the sampling network
# ---------------------------------------------------------------------------

import os
import stat
from pathlib import Path

import pytest

from benches.core import kickback, loads
from benches.threshold import search

ROOT = Path(__file__).resolve().parents[1]
C1 = ROOT / "views" / "netlist" / "cmp_c1.spice"

SUBCIRCUIT = """.subckt cmp_t VDD VSS CLK INP INN OUTP OUTN
RX xp xn 1k
.ends cmp_t
"""


def netlist(directory, text=SUBCIRCUIT, name="cmp_t.spice"):
    path = directory / name
    path.write_text(text)
    return path


def network_deck(directory, corner="tt", vdd=1.8):
    core = search.Core("cmp_t", netlist(directory), kickback.window(250.0))
    return search.deck([core], corner, vdd, 11, search.CYCLES, network=search.SAMPLING)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_deck_carries_network_on_both_pins(tmp_path):
    text = network_deck(tmp_path)
    for side in ("p", "n"):
        upper = side.upper()
        assert f"VIN{upper}0  src{side}0 0 0.9" in text
        assert f"RS{upper}0   src{side}0 sw{side}0 1000" in text
        assert f"SS{upper}0   sw{side}0 in{side}0 0 clk sampling" in text
        assert f"CS{upper}0   in{side}0 vss 40f" in text
    assert "XCORE0 vdd vss clk inp0 inn0 outp0 outn0 cmp_t" in text
    assert ".model sampling sw vt=-0.9 vh=0 ron=1 roff=1e+12" in text
    assert "echo PIN $&step 0 $&pin0" in text


def test_switch_opens_at_mid_supply_of_the_corner(tmp_path):
    assert ".model sampling sw vt=-0.99 " in network_deck(tmp_path, "ff_hot", 1.98)


def test_ideal_deck_has_no_network(tmp_path):
    core = search.Core("cmp_t", netlist(tmp_path), kickback.window(250.0))
    text = search.deck([core], "tt", 1.8, 11, search.CYCLES)
    assert "VINP0  inp0 0 0.9" in text
    assert "sampling" not in text and "PIN" not in text


@pytest.mark.parametrize("values, message", [
    ({"on_ohm": 10.0}, None),
    ({"on_ohm": 10.01}, "exceeds 1%"),
    ({"off_ohm": 1e12}, None),
    ({"off_ohm": 0.99e12}, "below"),
    ({"pin_ff": 0.0}, "positive"),
    ({"series_ohm": float("nan")}, "positive"),
])
def test_network_limits(values, message):
    if message is None:
        search.Network(**values)
    else:
        with pytest.raises(search.SearchError, match=message):
            search.Network(**values)


# ---------------------------------------------------------------------------
# Floating phase of the read
# ---------------------------------------------------------------------------
# CLK crosses mid-supply at 4.525 ns rising and 5.525 ns falling in the read
# cycle of the two-cycle search.

@pytest.mark.parametrize("read_ns, floats", [
    ("4.5249", False), ("4.5251", True), ("5.5249", True), ("5.5251", False),
])
def test_read_inside_floating_phase(tmp_path, read_ns, floats):
    text = network_deck(tmp_path).replace("at=5.4000n", f"at={read_ns}n")
    if floats:
        assert kickback.floating(text)
    else:
        with pytest.raises(kickback.KickbackError, match="outside the floating phase"):
            kickback.floating(text)


@pytest.mark.parametrize("old, new, message", [
    ("VCLK  clk 0 PULSE", "VCLOCK  clk 0 PULSE", "no VCLK PULSE"),
    (" 4.0n)", ")", "seven values"),
    ("0.95n", "0.95x", "as a time"),
    ("meas tran p0", "* meas tran p0", None),
])
def test_garbled_clock_or_read_fails(tmp_path, old, new, message):
    text = network_deck(tmp_path)
    assert old in text
    text = text.replace(old, new)
    if message is None:
        text = text.replace("meas tran n0", "* meas tran n0")
        message = "reads no decision"
    with pytest.raises(kickback.KickbackError, match=message):
        kickback.floating(text)


# ---------------------------------------------------------------------------
# Settling of the pins
# ---------------------------------------------------------------------------

def pin_lines(values, edges=(0.5, -0.5)):
    lines = [f"PIN lo 0 {edges[0]}", f"PIN hi 0 {edges[1]}"]
    return "\n".join(lines + [f"PIN {k} 0 {value}" for k, value in enumerate(values)])


@pytest.mark.parametrize("values, worst", [
    ([0.01, -0.03], -0.03),
    ([-0.03, 0.01], -0.03),
    ([0.03, -0.01], 0.03),
    ([-0.01, 0.03], 0.03),
])
def test_worst_pin_error_either_order(tmp_path, values, worst):
    core = search.Core("cmp_t", netlist(tmp_path))
    assert kickback.pin_errors(pin_lines(values), [core], 2, "log") == {"cmp_t": worst}


@pytest.mark.parametrize("text, message", [
    (pin_lines([0.01]), "1 of 2 pin errors"),
    (pin_lines([0.01, 0.02]) + "\nPIN 2 0", "cannot parse"),
    (pin_lines([0.01, 0.02]) + "\nPIN 2 0 x", "cannot parse"),
    (pin_lines([0.01, 0.02]) + "\nPIN 2 0 nan", "cannot parse"),
    (pin_lines([0.01, 0.02]) + "\nPIN 2 1 0.01", "names core 1"),
])
def test_missing_or_garbled_pin_line_fails(tmp_path, text, message):
    core = search.Core("cmp_t", netlist(tmp_path))
    with pytest.raises(kickback.KickbackError, match=message):
        kickback.pin_errors(text, [core], 2, "log")


@pytest.mark.parametrize("error_mv, settled", [
    (0.0624, True), (0.0626, False), (-0.0624, True), (-0.0626, False),
])
def test_settling_limit(error_mv, settled):
    if settled:
        kickback.check_settled({"cmp_t": error_mv}, 0.25)
    else:
        with pytest.raises(kickback.KickbackError, match="not settled within 0.0625 mV"):
            kickback.check_settled({"cmp_t": error_mv}, 0.25)


# ---------------------------------------------------------------------------
# Arguments and netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["cmp_c1.spice", "cmp_c1.spice:", "cmp_c1.spice:abc", "cmp_c1.spice:nan"])
def test_garbled_core_argument_fails(text, tmp_path, capsys):
    assert kickback.main([text, "--trim", "3.37", "--run", str(tmp_path / "run")]) == 1
    assert "kickback bench failed" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "cmp_none.spice"
    assert kickback.main([f"{missing}:0", "--trim", "3.37", "--run", str(tmp_path / "run")]) == 1
    assert "cannot read netlist" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    garbled = netlist(tmp_path, "XMT tail CLK VSS VSS nfet W=1 L=0.15\n")
    assert kickback.main([f"{garbled}:0", "--trim", "3.37", "--run", str(tmp_path / "run")]) == 1
    assert "exactly one .subckt" in capsys.readouterr().err


def test_core_without_allowance_nets_fails(tmp_path, capsys):
    assert kickback.main([f"{netlist(tmp_path)}:0", "--trim", "3.37", "--run", str(tmp_path / "run")]) == 1
    assert "of the allowance table are not in cmp_t" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Result lines at the window edge
# ---------------------------------------------------------------------------
# A threshold of 250 mV gives the window 99.5 to 399.5 mV and 11 steps.

WINDOW = kickback.window(250.0)
STEPS = search.step_count(WINDOW, search.RESOLUTION_MV)


def search_log(threshold_mv):
    def decision(value):
        return "1.8 0.0" if value > threshold_mv else "0.0 1.8"

    low, high = WINDOW
    lines = []
    for tag, value in (("lo", low), ("hi", high)):
        lines += [f"PIN {tag} 0 0.02", f"EDGE {tag} 0 {value} {decision(value)}"]
    for step in range(STEPS):
        middle = (low + high) / 2
        lines += [f"PIN {step} 0 0.01", f"STEP {step} 0 {middle} {decision(middle)}"]
        if middle > threshold_mv:
            high = middle
        else:
            low = middle
    return "\n".join(lines + ["DONE"]) + "\n"


@pytest.mark.parametrize("threshold_mv, interval", [
    (399.4, (399.5 - 300 / 2 ** STEPS, 399.5)),
    (99.6, (99.5, 99.5 + 300 / 2 ** STEPS)),
])
def test_threshold_at_window_edge_parses(tmp_path, threshold_mv, interval):
    core = search.Core("cmp_t", netlist(tmp_path), WINDOW)
    result = search.parse(search_log(threshold_mv), [core], STEPS, 1.8, "log")["cmp_t"]
    assert (result.low_mv, result.high_mv) == pytest.approx(interval)


@pytest.mark.parametrize("threshold_mv, message", [
    (399.6, "does not flip inside 99.5 to 399.5 mV .OUTP low at 99.5 mV, low at 399.5 mV"),
    (99.4, "does not flip inside 99.5 to 399.5 mV .OUTP high at 99.5 mV, high at 399.5 mV"),
])
def test_threshold_past_window_edge_fails(tmp_path, threshold_mv, message):
    core = search.Core("cmp_t", netlist(tmp_path), WINDOW)
    with pytest.raises(search.SearchError, match=message):
        search.parse(search_log(threshold_mv), [core], STEPS, 1.8, "log")


def fake_ngspice(directory, ideal_mv, network_mv, name="fake-ngspice"):
    """An ngspice that prints a made-up search log, its threshold chosen by the drive of the deck."""
    (directory / "ideal.log").write_text(search_log(ideal_mv))
    (directory / "network.log").write_text(search_log(network_mv))
    path = directory / name
    path.write_text(f"#!/bin/sh\nif grep -q '^.model sampling sw' \"$2\"; then cat {directory}/network.log; "
                    f"else cat {directory}/ideal.log; fi\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_result_line_at_window_edge(tmp_path):
    executable = fake_ngspice(tmp_path, 245.8, 399.4)
    core = netlist(tmp_path)
    shifts, _ = kickback.measure([(core, 250.0)], tmp_path / "run", trim_ff=3.37, wiring={}, ngspice=executable)
    found = shifts[0]
    assert found.network_mv == pytest.approx(399.5 - 300 / 2 ** STEPS / 2)
    assert found.shift_mv == pytest.approx(found.network_mv - found.ideal_mv)
    assert found.shift_mv > 0
    assert found.pin_error_mv == 0.01


def test_result_past_window_edge_fails(tmp_path):
    executable = fake_ngspice(tmp_path, 245.8, 399.6)
    core = netlist(tmp_path)
    with pytest.raises(search.SearchError, match="does not flip inside 99.5 to 399.5 mV"):
        kickback.measure([(core, 250.0)], tmp_path / "run", trim_ff=3.37, wiring={}, ngspice=executable)


def test_search_command_drives_network(tmp_path, monkeypatch, capsys):
    (tmp_path / "bin").mkdir()
    fake_ngspice(tmp_path, 245.8, 301.2, "bin/ngspice")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    run = tmp_path / "run"
    assert search.main([str(netlist(tmp_path)), "--network", "--window", "99.5", "399.5", "--run", str(run)]) == 0
    assert "301.2" in capsys.readouterr().out
    assert (run / "search.sp").read_text().count(" clk sampling") == 2


# ---------------------------------------------------------------------------
# Real search on the schematic c1
# ---------------------------------------------------------------------------
# The stacked c1 has no clki or clkb, which the wiring allowance table names,
# so it carries its trim load alone.

def test_c1_on_network(tmp_path):
    if not C1.is_file():
        pytest.fail(f"{C1} is missing")
    shifts, _ = kickback.measure([(C1, 0.0)], tmp_path, "tt", loads.trim_ff("c1"), wiring={})
    found = shifts[0]
    assert abs(found.ideal_mv) < 1.0
    assert abs(found.shift_mv) <= search.RESOLUTION_MV
    assert (tmp_path / "network" / "search.sp").read_text().count(" clk sampling") == 2
