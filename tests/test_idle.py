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
HIGH, LOW = idle.STATES

# idle voltages of every net of the three core kinds with CLK low, the latch
# nets and outputs aside
IDLE_V = {
    "vdd":  VDD,
    "vss":  0.0,
    "clk":  0.0,
    "inp":  0.9,
    "inn":  0.9,
    "clkb": VDD,
    "clki": 0.0,
    "tail": 0.73,
    "dp":   0.0,
    "dn":   0.0,
    "xp":   VDD,
    "xn":   VDD,
    "rp":   VDD,
    "rn":   VDD,
    "s":    0.0,
    "r":    0.0,
    "sp1":  VDD,
    "sp2":  VDD,
    "na":   0.0,
    "nb":   0.0,
}


@pytest.fixture(scope="module")
def core():
    return idle.Core("cmp_c1", NETLIST)


@pytest.fixture(scope="module")
def kinds(core_kinds):
    """Idle bench core of each kind, labelled by its kind."""
    return {kind: idle.Core(kind, path) for kind, path in core_kinds.items()}


def voltages(core, state, high=None, low=None):
    """Node voltages of a core holding a state; high and low replace its latch nets' own."""
    latch = core.latch
    nodes = {net: IDLE_V[net] for net in core.nets if net not in (latch.high, latch.low, "outp", "outn")}
    up = state == HIGH
    nodes[latch.high], nodes[latch.low] = (VDD, 0.0) if up else (0.0, VDD)
    nodes.update(outp=VDD if up else 0.0, outn=0.0 if up else VDD)
    if high is not None:
        nodes[latch.high] = high
    if low is not None:
        nodes[latch.low] = low
    return nodes


def synthetic(core, high_na, low_na, override=None):
    """Log text of one core as the deck prints it, with the supplies in nA."""
    override = override or {}
    lines = []
    for state, supply_na in zip(idle.STATES, (high_na, low_na)):
        number = idle.instance(0, state)
        lines.append(f"SUPPLY {number} {supply_na * 1e-9:.6E}")
        for net, volts in override.get(state, voltages(core, state)).items():
            lines.append(f"NODE {number} {net} {volts:.6g}")
        for device in core.devices:
            lines.append(f"DEVICE {number} {device.name} 8.0E-13 6.1E-12 0 -1.2E-14 -1.0E-22")
    return "\n".join(lines + ["DONE"]) + "\n"


def parsed(core, text):
    return idle.parse(text, [core], Path("idle.log"))[core.label]


def test_view_has_the_nand_latch(core, kinds):
    assert core.latch.kind == "nand" and {"a", "b", "na", "nb"} <= set(core.nets)
    assert not {"q", "qb", "s", "r", "clki", "clkb"} & set(core.nets)
    assert [kinds[kind].latch.kind for kind in ("compact", "stacked_nor", "stacked_nand")] == ["nor", "nor", "nand"]
    assert "clki" in kinds["compact"].nets and "clki" not in kinds["stacked_nor"].nets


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
    run = idle.Run({core.label: result}, "ff_room", VDD, 27, 0.0, None, None)
    row = idle.table(run, 1.0)[1].split()
    assert [float(word) for word in row[1:4]] == pytest.approx([high_na, low_na, 1.2])
    assert row[-1] == "fail"


@pytest.mark.parametrize("kind, message", [
    ("stacked_nand", "(a 1.000 V, b 0.900 V)"),
    ("stacked_nor", "(q 1.000 V, qb 0.900 V)"),
    ("compact", "(q 1.000 V, qb 0.900 V)"),
])
def test_unheld_latch_fails(kinds, kind, message):
    core = kinds[kind]
    override = {HIGH: voltages(core, HIGH, high=1.0, low=0.9)}
    problems = idle.judge(parsed(core, synthetic(core, 0.02, 0.02, override)))
    assert problems == [f"the latch did not hold OUTP high {message}"]


@pytest.mark.parametrize("kind", ["stacked_nand", "compact"])
def test_latch_held_the_other_way_fails(kinds, kind):
    core = kinds[kind]
    override = {LOW: voltages(core, HIGH)}
    problems = idle.judge(parsed(core, synthetic(core, 0.02, 0.02, override)))
    assert len(problems) == 1 and problems[0].startswith("the latch did not hold OUTP low")


def test_current_into_the_supply_fails(core):
    problems = idle.judge(parsed(core, synthetic(core, 0.02, -0.01)))
    assert problems == ["supply current with OUTP low is -0.01 nA, not drawn from VDD"]


# Off devices with the supply across them: in both states, with OUTP high
# only, with OUTP low only; and a device with its length in the bank table
OFF = {
    "compact": ({"xmck1n", "xmck2p", "xmbp1", "xmbp2"},
                {"xmsn1a", "xmsn1b", "xmsp2b", "xmon1", "xmop2"},
                {"xmsn2a", "xmsn2b", "xmsp1b", "xmon2", "xmop1"},
                ("xmbp1", cmpbank.SIZES["buffer_p"][1])),
    "stacked_nor": ({"xmbp1", "xmbp2"},
                    {"xmsn1a", "xmsn1b", "xmsp2b", "xmon1", "xmop2"},
                    {"xmsn2a", "xmsn2b", "xmsp1b", "xmon2", "xmop1"},
                    ("xmbp1", 200)),
    # the drain switches stand off between xp or xn at VDD and dp or dn at VSS
    "stacked_nand": ({"xmsw1", "xmsw2"},
                     {"xmsna2", "xmspb1", "xmspb2", "xmon1", "xmop2"},
                     {"xmsnb2", "xmspa1", "xmspa2", "xmon2", "xmop1"},
                     ("xmspa1", cmpbank.STACKED_SIZES["nand_p_in"][1])),
}


@pytest.mark.parametrize("kind", list(OFF))
def test_off_devices_follow_the_state(kinds, kind):
    core = kinds[kind]
    both, high, low, (name, length_nm) = OFF[kind]
    rows = idle.leaks(parsed(core, synthetic(core, 0.02, 0.02)))
    listed = {state: {row.device.name for row in rows if row.state == state} for state in idle.STATES}
    assert listed[HIGH] & listed[LOW] == both
    assert listed[HIGH] - listed[LOW] == high
    assert listed[LOW] - listed[HIGH] == low
    assert not {"xmt", "xmip", "xmudp", "xmdi"} & (listed[HIGH] | listed[LOW])
    row = next(row for row in rows if row.device.name == name)
    assert row.device.length_um == length_nm / 1000
    assert row.drain_pa == pytest.approx(0.8 + 6.1 + 0.012, abs=1e-6)


# ---------------------------------------------------------------------------
# Missing and garbled output
# ---------------------------------------------------------------------------

def drop(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: drop(text, "SUPPLY 1 "), "OUTP low: supply current missing"),
    (lambda text: drop(text, "NODE 0 b "), "OUTP high: voltage of b missing"),
    (lambda text: drop(text, "DEVICE 1 xmsw1 "), "OUTP low: current of xmsw1 missing"),
    (lambda text: text.replace("SUPPLY 0 2.000000E-11", "SUPPLY 0 x"), "cannot parse"),
    (lambda text: text.replace("SUPPLY 0 2.000000E-11", "SUPPLY 0"), "cannot parse"),
    (lambda text: text.replace("SUPPLY 0 2.000000E-11", "SUPPLY 0 nan"), "cannot parse"),
    (lambda text: text.replace(" -1.0E-22\n", "\n", 1), "cannot parse"),
    (lambda text: text.replace("SUPPLY 1 ", "SUPPLY 2 "), "cannot parse"),
    (lambda text: text.replace("NODE 0 dp", "NODE 0 nowhere"), "net nowhere"),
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


QB_DEVICE = "XQB q qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1\n.ends"


@pytest.mark.parametrize("kind, edit, message", [
    ("stacked_nand", lambda text: text.replace("VDD VSS CLK INP INN OUTP OUTN", "VSS VDD CLK INP INN OUTP OUTN"),
     "ports"),
    ("stacked_nand", lambda text: text.replace(".ends", "R1 a b 1meg\n.ends"), "kind the idle bench cannot read"),
    ("stacked_nand", lambda text: re.sub(r" L=\S+ nf=1 m=1", " nf=1 m=1", text, count=1), "no numeric L"),
    ("stacked_nand", lambda text: re.sub(r"\bb\b", "bx", text), "has neither of the latch net pairs"),
    ("stacked_nand", lambda text: text.replace(".ends", QB_DEVICE), "has both of the latch net pairs"),
    ("stacked_nor", lambda text: re.sub(r"\bqb\b", "qx", text), "has neither of the latch net pairs"),
    ("compact", lambda text: re.sub(r"\bq\b", "qx", text), "has neither of the latch net pairs"),
], ids=["ports", "resistor", "length", "nand_latch", "both_latches", "nor_latch", "compact_latch"])
def test_unreadable_netlist_fails(tmp_path, core_kinds, kind, edit, message):
    netlist = tmp_path / "cmp_c1.spice"
    netlist.write_text(edit(core_kinds[kind].read_text()))
    with pytest.raises(idle.IdleError, match=message):
        idle.Core("cmp_c1", netlist)


def test_deck_sets_both_states(core):
    text = idle.deck([core], "ff_room")
    assert text.startswith("* idle leakage  cmp_c1 at ff_room, VDD 1.98 V")
    assert f".lib {MODELS} ff" in text and ".temp 27" in text
    assert "set num_threads=1" in text and "gmin=1e-15" in text
    assert "VCLK  clk 0 0\n" in text and "VINP  inp 0 0.9\n" in text
    assert ".nodeset v(xcore0.a)=1.98 v(xcore0.b)=0\n" in text
    assert ".nodeset v(xcore1.a)=0 v(xcore1.b)=1.98\n" in text
    assert ".nodeset v(xcore1.xp)=1.98 v(xcore1.xn)=1.98 v(xcore1.rp)=1.98 v(xcore1.rn)=1.98\n" in text
    assert "let id_1_0 = @m.xcore1.xmsw1.msky130_fd_pr__nfet_01v8[id]\n" in text


def test_deck_of_the_compact_core_sets_its_clock_and_buffers(kinds):
    text = idle.deck([kinds["compact"]], "ff_room")
    assert ".nodeset v(xcore0.q)=1.98 v(xcore0.qb)=0\n" in text
    assert ".nodeset v(xcore1.q)=0 v(xcore1.qb)=1.98\n" in text
    assert "v(xcore1.rp)=1.98" in text and "v(xcore1.clkb)=1.98" in text
    assert "v(xcore1.s)=0" in text and "v(xcore1.clki)=0" in text
    assert "let id_1_4 = @m.xcore1.xmt.msky130_fd_pr__nfet_01v8[id]\n" in text


# ---------------------------------------------------------------------------
# One ngspice run of the three core kinds at ff_room
# ---------------------------------------------------------------------------

# Devices each kind must list as off with the supply across them, by state,
# and one it must not list in the second state
LISTED = {
    "compact": ({(HIGH, "xmsn1b"), (LOW, "xmsn2b"), (HIGH, "xmbp1"), (LOW, "xmbp1")}, (LOW, "xmsn1b")),
    "stacked_nor": ({(HIGH, "xmsn1b"), (LOW, "xmsn2b"), (HIGH, "xmbp1"), (LOW, "xmbp1")}, (LOW, "xmsn1b")),
    "stacked_nand": ({(HIGH, "xmsna2"), (LOW, "xmsnb2"), (HIGH, "xmspb1"), (LOW, "xmspa1")}, (LOW, "xmsna2")),
}


def test_real_run(kinds, tmp_path):
    run = idle.idle(list(kinds.values()), tmp_path / "run", "ff_room")
    for kind, (expected, absent) in LISTED.items():
        result = run.results[kind]
        assert idle.judge(result) == [], kind
        for state in result.states.values():
            print(f"{kind} {state.name}: {state.supply_na:.5f} nA")
            assert 0.001 < state.supply_na < 1.0, f"{kind}, {state.name}: {state.supply_na:.4f} nA"
        listed = {(row.state, row.device.name) for row in idle.leaks(result)}
        assert expected <= listed and absent not in listed, kind


def test_capacitor_finger_puts_its_one_net_in_the_list_once():
    core = idle.Core("cmp_f2", ROOT / "views" / "netlist" / "cmp_f2.spice")
    assert any(device.drain == device.source for device in core.devices)
    assert len(core.nets) == len(set(core.nets))
    assert "dn" in core.nets
