# ---------------------------------------------------------------------------
# test_idle.py  idle leakage bench of comparator cores
# ---------------------------------------------------------------------------

import re
import stat
from pathlib import Path

import pytest

from benches.core import idle
from benches.core.idle import CORNERS, MODELS
from blocks import cmpbank

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "views" / "netlist" / "cmp_c1.spice"
VDD = CORNERS["ff_room"][1]

# idle voltages of a core with CLK low, q and qb aside
IDLE_V = {
    "vdd":  VDD,
    "vss":  0.0,
    "clk":  0.0,
    "inp":  0.9,
    "inn":  0.9,
    "clkb": VDD,
    "clki": 0.0,
    "tail": 0.73,
    "xp":   VDD,
    "xn":   VDD,
    "rp":   VDD,
    "rn":   VDD,
    "s":    0.0,
    "r":    0.0,
    "sp1":  VDD,
    "sp2":  VDD,
}


@pytest.fixture(scope="module")
def core():
    return idle.Core("cmp_c1", NETLIST)


def voltages(state, q=None, qb=None):
    high = state == "q high"
    nodes = dict(IDLE_V, q=VDD if high else 0.0, qb=0.0 if high else VDD)
    nodes.update(outp=nodes["q"], outn=nodes["qb"])
    if q is not None:
        nodes["q"] = q
    if qb is not None:
        nodes["qb"] = qb
    return nodes


def synthetic(core, high_na, low_na, **override):
    """Log text of one core as the deck prints it, with the supplies in nA."""
    lines = []
    for state, supply_na in zip(idle.STATES, (high_na, low_na)):
        number = idle.instance(0, state)
        lines.append(f"SUPPLY {number} {supply_na * 1e-9:.6E}")
        for net, volts in override.get(state, voltages(state)).items():
            lines.append(f"NODE {number} {net} {volts:.6g}")
        for device in core.devices:
            lines.append(f"DEVICE {number} {device.name} 8.0E-13 6.1E-12 0 -1.2E-14 -1.0E-22")
    return "\n".join(lines + ["DONE"]) + "\n"


def parsed(core, text):
    return idle.parse(text, [core], Path("idle.log"))["cmp_c1"]


# ---------------------------------------------------------------------------
# Limit and the worse latch state
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("supply_na, passes", [(0.999, True), (1.001, False)], ids=["under", "past"])
def test_limit(core, supply_na, passes):
    problems = idle.judge(parsed(core, synthetic(core, supply_na, 0.4)), 1.0)
    assert (problems == []) == passes, problems
    if not passes:
        assert "1.00100 nA exceeds the 1 nA limit" in problems[0]


@pytest.mark.parametrize("high_na, low_na", [(0.3, 1.2), (1.2, 0.3)], ids=["low_worse", "high_worse"])
def test_larger_state_is_reported(core, high_na, low_na):
    result = parsed(core, synthetic(core, high_na, low_na))
    assert result.worst_na == pytest.approx(1.2)
    assert idle.judge(result, 1.0)
    run = idle.Run({"cmp_c1": result}, "ff_room", VDD, 27, 0.0, None, None)
    row = idle.table(run, 1.0)[1].split()
    assert [float(word) for word in row[1:4]] == pytest.approx([high_na, low_na, 1.2])
    assert row[-1] == "fail"


def test_unheld_latch_fails(core):
    override = {"q high": voltages("q high", q=1.0, qb=0.9)}
    problems = idle.judge(parsed(core, synthetic(core, 0.02, 0.02, **override)))
    assert problems == ["the latch did not hold q high (q 1.000 V, qb 0.900 V)"]


def test_current_into_the_supply_fails(core):
    problems = idle.judge(parsed(core, synthetic(core, 0.02, -0.01)))
    assert problems == ["supply current with q low is -0.01 nA, not drawn from VDD"]


def test_off_devices_follow_the_state(core):
    rows = idle.leaks(parsed(core, synthetic(core, 0.02, 0.02)))
    listed = {state: {row.device.name for row in rows if row.state == state} for state in idle.STATES}
    assert {"xmck1n", "xmck2p", "xmbp1", "xmbp2"} <= listed["q high"] & listed["q low"]
    assert {"xmsn1a", "xmsn1b", "xmsp2b", "xmon1", "xmop2"} <= listed["q high"] - listed["q low"]
    assert {"xmsn2a", "xmsn2b", "xmsp1b", "xmon2", "xmop1"} <= listed["q low"] - listed["q high"]
    assert not {"xmt", "xmip", "xmudp", "xmdi"} & (listed["q high"] | listed["q low"])
    row = next(row for row in rows if row.device.name == "xmbp1")
    assert row.device.length_um == cmpbank.SIZES["buffer_p"][1] / 1000
    assert row.drain_pa == pytest.approx(0.8 + 6.1 + 0.012, abs=1e-6)


# ---------------------------------------------------------------------------
# Missing and garbled output
# ---------------------------------------------------------------------------

def drop(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: drop(text, "SUPPLY 1 "), "q low: supply current missing"),
    (lambda text: drop(text, "NODE 0 qb "), "q high: voltage of qb missing"),
    (lambda text: drop(text, "DEVICE 1 xmt "), "q low: current of xmt missing"),
    (lambda text: text.replace("SUPPLY 0 2.000000E-11", "SUPPLY 0 x"), "cannot parse"),
    (lambda text: text.replace("SUPPLY 0 2.000000E-11", "SUPPLY 0"), "cannot parse"),
    (lambda text: text.replace("SUPPLY 0 2.000000E-11", "SUPPLY 0 nan"), "cannot parse"),
    (lambda text: text.replace(" -1.0E-22\n", "\n", 1), "cannot parse"),
    (lambda text: text.replace("SUPPLY 1 ", "SUPPLY 2 "), "cannot parse"),
    (lambda text: text.replace("NODE 0 tail", "NODE 0 nowhere"), "net nowhere"),
    (lambda text: text + "SUPPLY 0 2.0E-11\n", "repeats"),
    (lambda text: text.replace("DONE", ""), "did not finish"),
    (lambda text: "Reference value :  0.00000e+00Error: &id_0_3: no such variable.\n" + text,
     "ngspice reported"),
], ids=["supply", "node", "device", "garbled", "empty", "nan", "short", "instance", "net", "repeat", "done",
        "error"])
def test_bad_output_fails(core, change, message):
    with pytest.raises(idle.IdleError, match=message):
        parsed(core, change(synthetic(core, 0.02, 0.02)))


# ---------------------------------------------------------------------------
# Refusals of the bench
# ---------------------------------------------------------------------------

def fake_ngspice(directory, body):
    directory.mkdir(exist_ok=True)
    path = directory / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return directory


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert idle.main([str(NETLIST), "--run", str(tmp_path / "run")]) == 1
    assert "ngspice not found on PATH" in capsys.readouterr().err


def test_crashing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin', 'kill -SEGV $$')}:/usr/bin:/bin")
    assert idle.main([str(NETLIST), "--run", str(tmp_path / "run")]) == 1
    assert "killed by signal" in capsys.readouterr().err


@pytest.mark.parametrize("limit, code", [("0.02", 0), ("0.0199", 1)], ids=["under", "past"])
def test_exit_status_follows_the_limit(core, tmp_path, monkeypatch, capsys, limit, code):
    body = f"cat <<'EOF'\n{synthetic(core, 0.02, 0.01)}EOF"
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin', body)}:/usr/bin:/bin")
    assert idle.main([str(NETLIST), "--limit", limit, "--run", str(tmp_path / "run")]) == code
    assert ("exceeds" in capsys.readouterr().err) == bool(code)


def test_unknown_corner_fails(core, tmp_path):
    with pytest.raises(idle.IdleError, match="unknown corner 'nokit'"):
        idle.idle([core], tmp_path, "nokit")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("VDD VSS CLK INP INN OUTP OUTN", "VSS VDD CLK INP INN OUTP OUTN"), "ports"),
    (lambda text: text.replace(".ends", "R1 q qb 1meg\n.ends"), "kind the idle bench cannot read"),
    (lambda text: re.sub(r" L=\S+ nf=1 m=2", " nf=1 m=2", text, count=1), "no numeric L"),
    (lambda text: text.replace(" qb ", " qx "), "no latch net qb"),
], ids=["ports", "resistor", "length", "latch"])
def test_unreadable_netlist_fails(tmp_path, edit, message):
    netlist = tmp_path / "cmp_c1.spice"
    netlist.write_text(edit(NETLIST.read_text()))
    with pytest.raises(idle.IdleError, match=message):
        idle.Core("cmp_c1", netlist)


def test_deck_sets_both_states(core):
    text = idle.deck([core], "ff_room")
    assert text.startswith("* idle leakage  cmp_c1 at ff_room, VDD 1.98 V")
    assert f".lib {MODELS} ff" in text and ".temp 27" in text
    assert "set num_threads=1" in text and "gmin=1e-15" in text
    assert "VCLK  clk 0 0\n" in text and "VINP  inp 0 0.9\n" in text
    assert ".nodeset v(xcore0.q)=1.98 v(xcore0.qb)=0\n" in text
    assert ".nodeset v(xcore1.q)=0 v(xcore1.qb)=1.98\n" in text
    assert "v(xcore1.rp)=1.98" in text and "v(xcore1.s)=0" in text
    assert "let id_1_4 = @m.xcore1.xmt.msky130_fd_pr__nfet_01v8[id]\n" in text


# ---------------------------------------------------------------------------
# One ngspice run of cmp_c1 at ff_room
# ---------------------------------------------------------------------------

def test_real_run(core, tmp_path):
    run = idle.idle([core], tmp_path / "run", "ff_room")
    result = run.results["cmp_c1"]
    assert idle.judge(result) == []
    for state in result.states.values():
        assert 0.001 < state.supply_na < 1.0, f"{state.name}: {state.supply_na:.4f} nA"
    listed = {(row.state, row.device.name) for row in idle.leaks(result)}
    assert {("q high", "xmsn1b"), ("q low", "xmsn2b"), ("q high", "xmbp1"), ("q low", "xmbp1")} <= listed
    assert ("q low", "xmsn1b") not in listed
