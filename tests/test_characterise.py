# ---------------------------------------------------------------------------
# test_characterise.py  delay and energy bench of comparator cores
# ---------------------------------------------------------------------------

import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from benches.core import characterise, clock
from benches.core.characterise import CORNERS, MODELS
from benches.threshold import search

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("cmp_c1", "cmp_c2")
CYCLES = 8

# A factor of two either way must fail. The chain's short-circuit current,
# the Miller charge of its last stage and the spread of capacitance over the
# swing must not.
ENERGY_RATIO = (0.7, 1.4)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-m", "blocks.build", "--out", str(out), *CELLS],
                   cwd=ROOT, env=environment, check=True, capture_output=True)
    return out / "netlist"


# ---------------------------------------------------------------------------
# One ngspice run: c1 and c2 alternating, c1 with its inputs held
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(built, tmp_path_factory):
    # c2's Mu is sized for its threshold on the shared sampling network, so
    # the bare netlist is driven about its own threshold, searched through
    # the same chain copy as the run.
    found = search.search([search.Core("c2", built / "cmp_c2.spice", (50.5, 350.5))],
                          tmp_path_factory.mktemp("search"), "tt", resolution_mv=1.0, clock_copy=clock.copy)
    cores = [
        characterise.Core("c1", built / "cmp_c1.spice", 0.0),
        characterise.Core("c2", built / "cmp_c2.spice", found.results["c2"].threshold_mv),
        characterise.Core("c1_held", built / "cmp_c1.spice", 0.0, held=True),
    ]
    return characterise.characterise(cores, tmp_path_factory.mktemp("run"), "tt", CYCLES)


@pytest.mark.parametrize("label", ["c1", "c2"])
def test_both_edges_found(measured, label):
    result = measured.results[label]
    assert len(result.rising) == (CYCLES - 1) // 2
    assert len(result.falling) == CYCLES // 2
    for delay in result.rising + result.falling:
        assert 0.1 < delay < 1.5, f"{label}: delay {delay:.3f} ns"
    assert 20 < result.energy_fj < 400, f"{label}: {result.energy_fj:.1f} fJ"


def chain_nodes():
    """Nodes of the chain copy that its supply charges, its output last."""
    return [f"ch0_{number}" for number in range(1, len(clock.CHAIN))] + ["clk0"]


def clock_node_capacitance(netlist, directory, node, corner="tt"):
    """Small-signal capacitance (F) of one node of the chain copy with CLK low and with CLK high."""
    section, vdd, temperature = CORNERS[corner]
    cell = characterise.Core("probe", netlist, 0.0).cell
    ac = f"ac lin 1 100meg 100meg\nlet cnode = imag(1 / v({node})) / (2 * pi * 100e6)"
    text = "\n".join([
        "* clock node capacitance",
        f".lib {MODELS} {section}",
        f".temp {temperature}",
        f".include {Path(netlist).resolve()}",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VPHI phi 0 DC 0",
        clock.copy(0, vdd, "phi", "clk0"),
        "VINP inp 0 0.91",
        "VINN inn 0 0.89",
        f"XCORE vdd vss clk0 inp inn outp outn {cell}",
        "CLP outp 0 5f",
        "CLN outn 0 5f",
        f"IAC 0 {node} DC 0 AC 1",
        ".options klu",
        ".control",
        "set num_threads=1",
        ac, "echo CNODE low $&cnode",
        f"alter vphi dc = {vdd}",
        ac, "echo CNODE high $&cnode",
        "echo DONE",
        ".endc",
        ".end",
    ])
    deck = Path(directory) / f"clock_{node}.sp"
    deck.write_text(text + "\n")
    (Path(directory) / ".spiceinit").write_text("set num_threads=1\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH, the second method cannot run")
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    found = dict(re.findall(r"^CNODE (low|high) (\S+)$", log, flags=re.M))
    assert "DONE" in log and set(found) == {"low", "high"}, log[-2000:]
    return float(found["low"]), float(found["high"])


def test_clock_energy_matches_switched_capacitance(measured, built, tmp_path):
    # The copy's supply charges every node of the chain once a cycle, which
    # ends in the core's clock pin and the line.
    vdd = CORNERS["tt"][1]
    nodes = {node: clock_node_capacitance(built / "cmp_c1.spice", tmp_path, node) for node in chain_nodes()}
    hand_fj = sum((low + high) / 2 for low, high in nodes.values()) * vdd ** 2 * 1e15
    bench_fj = measured.results["c1_held"].clock_fj
    ratio = bench_fj / hand_fj
    shown = ", ".join(f"{node} {low * 1e15:.2f} fF low, {high * 1e15:.2f} fF high"
                      for node, (low, high) in nodes.items())
    print(f"{shown}, C x V^2 {hand_fj:.2f} fJ, clock chain copy {bench_fj:.2f} fJ per cycle, ratio {ratio:.3f}")
    assert ENERGY_RATIO[0] < ratio < ENERGY_RATIO[1], (
        f"clock chain copy {bench_fj:.2f} fJ per cycle, C x V^2 {hand_fj:.2f} fJ ({shown})")


def test_held_core_has_no_delay(measured):
    result = measured.results["c1_held"]
    assert result.worst_ns is None and result.energy_fj > 0


# ---------------------------------------------------------------------------
# Worst delay
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rising, falling, worst", [
    ([0.4, 0.6], [0.5], 0.6),
    ([0.6, 0.4], [0.5], 0.6),
    ([0.5], [0.4, 0.7], 0.7),
    ([0.5], [0.7, 0.4], 0.7),
], ids=["rising_worst_last", "rising_worst_first", "falling_worst_last", "falling_worst_first"])
def test_worst_delay_is_the_larger(rising, falling, worst):
    result = characterise.Result("c1", "cmp_c1", rising, falling)
    assert result.worst_ns == worst
    assert result.rising_ns == max(rising) and result.falling_ns == max(falling)


@pytest.mark.parametrize("rising, falling, worst", [
    ([0.7, 0.9], [0.8], 0.9),
    ([0.9, 0.7], [0.8], 0.9),
    ([0.8], [0.7, 1.0], 1.0),
    ([0.8], [1.0, 0.7], 1.0),
], ids=["rising_worst_last", "rising_worst_first", "falling_worst_last", "falling_worst_first"])
def test_worst_chain_delay_is_the_larger(rising, falling, worst):
    result = characterise.Result("c1", "cmp_c1", chain_rising=rising, chain_falling=falling,
                                 clock_path=[0.25, 0.26, 0.24])
    assert result.chain_worst_ns == worst and result.clock_path_ns == 0.26
    assert result.chain_rising_ns == max(rising) and result.chain_falling_ns == max(falling)
    assert result.worst_ns is None


# ---------------------------------------------------------------------------
# Failures of the bench
# ---------------------------------------------------------------------------

def fake_ngspice(directory, body):
    path = directory / "fake-ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def printing(directory, text):
    return fake_ngspice(directory, f"cat <<'EOF'\n{text}\nEOF")


GOOD = """CHAIN 1 5.025E-09
CHAIN 2 9.025E-09
EDGE 0 1 fall 5.28E-09 5.98E-09
EDGE 0 2 rise 9.28E-09 9.88E-09
CHARGE 0 -2.70E-13 -1.80E-14
DONE"""


def run_fake(built, tmp_path, executable):
    core = characterise.Core("c1", built / "cmp_c1.spice", 0.0)
    return characterise.characterise([core], tmp_path / "run", "tt", 3, ngspice=executable)


def test_fake_output_parses(built, tmp_path):
    result = run_fake(built, tmp_path, printing(tmp_path, GOOD)).results["c1"]
    assert result.falling == [pytest.approx(0.70)] and result.rising == [pytest.approx(0.60)]
    assert result.core_fj == pytest.approx(270e-15 * 1.8 / 2 * 1e15)
    assert result.worst_ns == pytest.approx(0.70)
    assert result.chain_falling == [pytest.approx(0.955)] and result.chain_rising == [pytest.approx(0.855)]
    assert result.chain_worst_ns == pytest.approx(0.955)
    assert result.clock_path == [pytest.approx(0.255), pytest.approx(0.255)]


def test_missing_ngspice_fails(built, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    arguments = [f"{built / 'cmp_c1.spice'}:0", "--run", str(tmp_path / "run")]
    assert characterise.main(arguments) == 1
    assert "ngspice not found on PATH" in capsys.readouterr().err


def test_crashing_ngspice_fails(built, tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="killed by signal"):
        run_fake(built, tmp_path, fake_ngspice(tmp_path, "kill -SEGV $$"))


def test_failing_ngspice_fails(built, tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="status 1"):
        run_fake(built, tmp_path, fake_ngspice(tmp_path, "echo 'Error: no such model'; exit 1"))


MISSING_EDGE = """CHAIN 1 5.025E-09
CHAIN 2 9.025E-09
EDGE 0 1 fall 5.28E-09 5.98E-09
Error: measure  toutp_0_2  when(WHEN) : out of interval
Error: &toutp_0_2: no such variable.
 meas tran toutp_0_2 when v(outp0)=0.9 rise=1 from=8n to=12n failed!
EDGE 0 2 rise 9.28E-09
CHARGE 0 -2.70E-13 -1.80E-14
DONE"""

MISSING_CHAIN = """Error: measure  tchain_2  when(WHEN) : out of interval
Error: &tchain_2: no such variable.
 meas tran tchain_2 when v(phi)=0.9 rise=1 from=8n to=12n failed!
CHAIN 1 5.025E-09
CHAIN 2
EDGE 0 1 fall 5.28E-09 5.98E-09
EDGE 0 2 rise 9.28E-09 9.88E-09
CHARGE 0 -2.70E-13 -1.80E-14
DONE"""


@pytest.mark.parametrize("output, message", [
    (GOOD.replace("5.98E-09", "x"), "cannot parse"),
    (GOOD.replace(" 5.98E-09", ""), "cannot parse"),
    (GOOD.replace("EDGE 0 2 rise 9.28E-09 9.88E-09\n", ""), "cycle 2 missing"),
    (GOOD.replace("CHARGE 0 -2.70E-13 -1.80E-14\n", ""), "supply charge missing"),
    (MISSING_EDGE, "OUTP did not rise in cycle 2"),
    (GOOD.replace("DONE", ""), "did not finish"),
    (GOOD.replace("DONE", "Error: singular matrix\nDONE"), "ngspice reported: Error: singular matrix"),
    (GOOD.replace("9.88E-09", "8.88E-09"), "does not follow the CLK edge"),
    (GOOD.replace("-2.70E-13", "2.70E-13"), "core energy is -243 fJ, not positive"),
    (GOOD.replace("-1.80E-14", "0"), "clock driver energy is -?0 fJ, not positive"),
    (GOOD.replace("CHAIN 2 9.025E-09", "CHAIN 2 9.O25E-09"), "cannot parse"),
    (GOOD.replace("CHAIN 2 9.025E-09", "CHAIN 2"), "cannot parse"),
    (GOOD.replace("CHAIN 2 9.025E-09", "CHAIN two 9.025E-09"), "cannot parse"),
    (GOOD.replace("CHAIN 2 9.025E-09\n", ""), "chain input time of cycle 2 missing"),
    (MISSING_CHAIN, "clock chain's input did not rise in cycle 2"),
    (GOOD.replace("CHAIN 2 9.025E-09", "CHAIN 2 9.28E-09"), "not inside cycle 2 before CLK"),
    (GOOD.replace("CHAIN 2 9.025E-09", "CHAIN 2 7.99E-09"), "not inside cycle 2 before CLK"),
], ids=["garbled", "short", "missing_delay", "missing_charge", "missing_edge", "missing_done", "error_line",
        "edge_before_clock", "negative_energy", "zero_energy", "chain_garbled", "chain_short", "chain_cycle_garbled",
        "chain_missing", "chain_failed", "chain_at_clock", "chain_before_cycle"])
def test_bad_output_fails(built, tmp_path, output, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        run_fake(built, tmp_path, printing(tmp_path, output))


@pytest.mark.parametrize("chain, passes", [("8.0E-09", True), ("9.2799E-09", True)],
                         ids=["at_cycle_start", "just_before_clock"])
def test_chain_input_just_inside_its_window_passes(built, tmp_path, chain, passes):
    output = GOOD.replace("CHAIN 2 9.025E-09", f"CHAIN 2 {chain}")
    result = run_fake(built, tmp_path, printing(tmp_path, output)).results["c1"]
    assert result.chain_rising == [pytest.approx(9.88 - float(chain) * 1e9)]


def test_too_few_cycles_fail(built, tmp_path):
    core = characterise.Core("c1", built / "cmp_c1.spice", 0.0)
    with pytest.raises(characterise.CharacteriseError, match="too few"):
        characterise.characterise([core], tmp_path, "tt", 2)


def test_deck_starts_with_its_title(built):
    cores = [characterise.Core("c2", built / "cmp_c2.spice", 250.0)]
    text = characterise.deck(cores, "ss_cold", 1.62, CYCLES)
    assert text.startswith("* core characterisation  cmp_c2 at ss_cold, VDD 1.62 V")
    assert "set num_threads=1" in text and ".options klu" in text
    assert f".lib {MODELS} ss" in text and ".temp -40" in text
    assert text.count("meas tran toutp_0_") == CYCLES - 1
    assert text.count("meas tran tchain_") == CYCLES - 1
    assert re.search(r"^VINP0\s+inp0 0 PULSE\(1\.035000 1\.015000 ", text, flags=re.M)


def test_deck_drives_the_core_through_the_chain_copy(built):
    cores = [characterise.Core("c1", built / "cmp_c1.spice", 0.0), characterise.Core("c2", built / "cmp_c2.spice", 0.0)]
    text = characterise.deck(cores, "tt", 1.8, CYCLES, pitch_um=50.0)
    assert re.search(r"^VPHI\s+phi 0 PULSE\(0 1\.8 ", text, flags=re.M)
    for i in range(2):
        assert clock.copy(i, 1.8, "phi", f"clk{i}", 50.0) in text
        assert re.search(rf"^XCORE{i} vdd{i} vss clk{i} ", text, flags=re.M)
    assert "XCKN" not in text and "XCKP" not in text


def test_a_bad_pitch_is_refused(built, tmp_path):
    core = characterise.Core("c1", built / "cmp_c1.spice", 0.0)
    with pytest.raises(characterise.CharacteriseError, match="pitch"):
        characterise.characterise([core], tmp_path, "tt", 3, ngspice=printing(tmp_path, GOOD), pitch_um=0.0)
