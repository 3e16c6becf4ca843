# ---------------------------------------------------------------------------
# test_switched.py  switched-capacitance energy of extracted cores
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from benches.core import characterise, loads, switched
from benches.core.switched import (AFTER_HIGH, AFTER_LOW, END, HIGH, HIGHEST, LOW, LOWEST, MIRROR, REST, SETTLED,
                                   Capacitor, Circuit, SwitchedError)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
TAIL = 0.5
DIP = 0.6
SP_LOW = 0.8
UNIT_FJ = 1e-15 * VDD * VDD * 1e15     # 1 fF charged through VDD once

# ---------------------------------------------------------------------------
# Toy core of the new topology (no clock buffer)
# ---------------------------------------------------------------------------

DEVICES = """\
X0 xp VSS tail VSS sky130_fd_pr__nfet_01v8 ad=0.1986 pd=1.86 as=0.2274 ps=1.86 w=0.42 l=0.3
X1 VDD rn s VDD sky130_fd_pr__pfet_01v8 ad=0.0672 pd=0.74 as=0.231 ps=1.94 w=0.42 l=0.2
X2 sp2 s VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1155 pd=0.97 as=0.0672 ps=0.74 w=0.42 l=0.15
X3 VDD r sp1 VDD sky130_fd_pr__pfet_01v8 ad=0.0672 pd=0.74 as=0.1155 ps=0.97 w=0.42 l=0.15
X4 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2274 pd=1.86 as=0.435 ps=3.58 w=1.5 l=0.15
X5 VSS qb OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.231 ps=1.94 w=0.42 l=0.2
X6 OUTN q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.231 pd=1.94 as=0.1218 ps=1.42 w=0.42 l=0.2
X7 xn CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.0714 ps=0.76 w=0.42 l=0.15
X8 r rp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.231 pd=1.94 as=0.0672 ps=0.74 w=0.42 l=0.2
X9 VDD qb OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.231 ps=1.94 w=0.42 l=0.2
X10 VDD CLK xp VDD sky130_fd_pr__pfet_01v8 ad=0.0714 pd=0.76 as=0.1218 ps=1.42 w=0.42 l=0.15
X11 OUTN q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.231 pd=1.94 as=0.1218 ps=1.42 w=0.42 l=0.2
X12 r rp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.231 pd=1.94 as=0.0672 ps=0.74 w=0.42 l=0.2
X14 tail VSS xn VSS sky130_fd_pr__nfet_01v8 ad=0.2274 pd=1.86 as=0.1986 ps=1.86 w=0.42 l=0.3
X15 rn rp xp VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1986 ps=1.86 w=0.42 l=0.15
X16 VDD rp rn VDD sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X17 VSS q qb VSS sky130_fd_pr__nfet_01v8 ad=0.231 pd=1.94 as=0.1155 ps=0.97 w=0.42 l=0.2
X18 tail INN xn VSS sky130_fd_pr__nfet_01v8 ad=0.2274 pd=1.86 as=0.1986 ps=1.86 w=1.5 l=0.3
X19 q qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1155 pd=0.97 as=0.231 ps=1.94 w=0.42 l=0.2
X20 xn rn rp VSS sky130_fd_pr__nfet_01v8 ad=0.1986 pd=1.86 as=0.1218 ps=1.42 w=0.42 l=0.15
X21 qb q sp2 VDD sky130_fd_pr__pfet_01v8 ad=0.231 pd=1.94 as=0.1155 ps=0.97 w=0.42 l=0.2
X22 xp INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.1986 pd=1.86 as=0.2274 ps=1.86 w=1.5 l=0.3
X23 sp1 qb q VDD sky130_fd_pr__pfet_01v8 ad=0.1155 pd=0.97 as=0.231 ps=1.94 w=0.42 l=0.2
X24 VDD CLK rp VDD sky130_fd_pr__pfet_01v8 ad=0.0714 pd=0.76 as=0.0588 ps=0.7 w=0.42 l=0.15
X25 VSS rn s VSS sky130_fd_pr__nfet_01v8 ad=0.0672 pd=0.74 as=0.231 ps=1.94 w=0.42 l=0.2
X26 VSS r q VSS sky130_fd_pr__nfet_01v8 ad=0.0672 pd=0.74 as=0.1155 ps=0.97 w=0.42 l=0.15
X27 qb s VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1155 pd=0.97 as=0.0672 ps=0.74 w=0.42 l=0.15
X28 rn CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0714 ps=0.76 w=0.42 l=0.15
X29 rp rn VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
"""
CAPACITORS = """\
Cw0 CLK xp 2.9584e-16
Cw1 q qb 9.9377e-16
Cw2 xp VSS 8.345e-17
Cw3 VDD VSS 9.14377e-15
"""


def toy_netlist(directory, devices=DEVICES, capacitors=CAPACITORS, name="toy.spice"):
    path = Path(directory) / name
    path.write_text(f"* toy core\n.subckt cmp_toy VDD VSS CLK INP INN OUTP OUTN\n{devices}{capacitors}.ends cmp_toy\n")
    return path


def test_toy_core_is_read(tmp_path):
    core = switched.read_core(toy_netlist(tmp_path))
    assert len(core.devices) == 29
    assert core.present >= {"tail", "xp", "sp1", "CLK"} and not core.has("clkb")


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_needed_net_fails(tmp_path):
    without_tail = DEVICES.replace(" tail ", " VSS ")
    with pytest.raises(SwitchedError, match="nets tail that the method needs are missing"):
        switched.read_core(toy_netlist(tmp_path, devices=without_tail))


def test_unknown_net_fails(tmp_path):
    stray = DEVICES.replace("X3 VDD r sp1", "X3 VDD r a_12_34#")
    with pytest.raises(SwitchedError, match="a_12_34# have no place"):
        switched.read_core(toy_netlist(tmp_path, devices=stray))


@pytest.mark.parametrize("line", ["Cw9 xp VSS 1.2e-1x5", "Cw9 xp VSS", "Cw9 xp VSS -2f"],
                         ids=["garbled", "no_value", "negative"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(SwitchedError, match="Cw9"):
        switched.read_core(toy_netlist(tmp_path, capacitors=CAPACITORS + line + "\n"))


@pytest.mark.parametrize("edit, message", [
    (("w=1.5 l=0.3", "w={wx} l=0.3"), "not a plain number"),
    (("w=1.5 l=0.3", "w=1.5e-6 l=0.3"), "not a size in um"),
    (("w=1.5 l=0.3", "w=1.5 l=0.3 nf=2"), "only single fingers"),
    (("sky130_fd_pr__nfet_01v8 ad=0.2274 pd=1.86 as=0.435", "sky130_fd_pr__nfet_g5v0d10v5 ad=0.2274 pd=1.86 as=0.435"),
     "not a sky130_fd_pr__nfet_01v8"),
    (("X12 r rp VDD VDD", "R12 r rp"), "neither a fet nor a capacitor"),
], ids=["expression", "metres", "fingers", "model", "resistor"])
def test_garbled_device_fails(tmp_path, edit, message):
    with pytest.raises(SwitchedError, match=message):
        switched.read_core(toy_netlist(tmp_path, devices=DEVICES.replace(*edit)))


# ---------------------------------------------------------------------------
# Junction charge
# ---------------------------------------------------------------------------
# Hand values: 1 fF, 0.8 V, grading 0.5 charged to 1.8 V reverse holds
# 0.8 x 1 fF x (sqrt(3.25) - 1) / 0.5 = 1.28444 fC; 0.1 V forward on the
# linear extension holds -(0.1 fC + 0.5 x 0.5 x 0.01 / 0.8 fC) = -0.103125 fC.

def test_junction_charge_reverse_against_hand_value():
    assert switched.junction_charge(((1e-15, 0.8, 0.5),), 1.8) == pytest.approx(1.284441e-15, rel=1e-6)


def test_junction_charge_forward_against_hand_value():
    assert switched.junction_charge(((1e-15, 0.8, 0.5),), -0.1) == pytest.approx(-1.03125e-16, rel=1e-9)


def test_junction_charge_is_smooth_through_zero_bias():
    parts = ((1e-15, 0.8, 0.5), (2e-16, 0.2, 0.0009))
    step = 1e-6
    above = switched.junction_charge(parts, step) / step
    below = switched.junction_charge(parts, -step) / -step
    assert above == pytest.approx(1.2e-15, rel=1e-4) and below == pytest.approx(1.2e-15, rel=1e-4)


# Parameters of the nfet bin of 1.5 um by 0.3 um at the ff corner, as showmod
# lists them, and the capacitances ngspice gives that device at 125 C with
# ad=0.1986 pd=1.86 as=0.2274 ps=1.86, drain at 0.9 V and source at 0 V.
BIN = {
    "toxe": 4.148e-09, "epsrox": 3.9, "cgso": 2.53968e-10, "cgdo": 2.53968e-10, "cgbo": 1.037e-13,
    "cf": 1.4067e-12, "dlc": 9.87908e-09, "dwc": 0.0, "dwj": 0.0, "xl": 0.0, "xw": 0.0,
    "llc": 0.0, "lwc": 0.0, "lwlc": 0.0, "wlc": 0.0, "wwc": 0.0, "wwlc": 0.0, "permod": 1.0, "tnom": 303.15,
    "cjs": 0.00113, "cjd": 0.00113, "mjs": 0.44, "mjd": 0.44, "pbs": 0.729, "pbd": 0.729,
    "cjsws": 3.07489e-11, "cjswd": 3.07489e-11, "mjsws": 0.0009, "mjswd": 0.0009, "pbsws": 0.2, "pbswd": 0.2,
    "cjswgs": 1.9941e-10, "cjswgd": 1.9941e-10, "mjswgs": 0.8, "mjswgd": 0.8, "pbswgs": 0.95578,
    "pbswgd": 0.95578, "tcj": 0.000792, "tcjsw": 1e-05, "tcjswg": 0.0, "tpb": 0.0012287, "tpbsw": 0.0,
    "tpbswg": 0.0,
}
CAPBD_AT_0V9 = 3.49362e-16
CAPBS_AT_0V = 5.85456e-16
CGSO = 3.830626e-16


def bin_device():
    device = switched.Device("X0", switched.NFET, "d", "g", "s", "VSS", 1.5, 0.3, 0.1986, 0.2274, 1.86, 1.86)
    return {element.first if element.part == "junction" else (element.part, element.second): element
            for element in switched.device_elements(device, BIN, 398.15)}


def test_device_junctions_match_ngspice():
    elements = bin_device()
    step = 1e-4
    drain = (elements["d"].charge(0.9 + step, 0) - elements["d"].charge(0.9 - step, 0)) / (2 * step)
    source = (elements["s"].charge(step, 0) - elements["s"].charge(-step, 0)) / (2 * step)
    assert drain == pytest.approx(CAPBD_AT_0V9, rel=0.01)
    assert source == pytest.approx(CAPBS_AT_0V, rel=0.01)


def test_device_overlap_matches_ngspice():
    assert bin_device()[("overlap", "s")].farads == pytest.approx(CGSO, rel=1e-4)


def test_pfet_junction_charges_towards_its_well():
    parts = ((1e-15, 0.8, 0.5),)
    pfet = switched.Junction("d", "VDD", parts, True)
    # a drain rising to the well's voltage loses its reverse bias
    assert pfet.charge(VDD, VDD) - pfet.charge(0.0, VDD) == pytest.approx(
        switched.junction_charge(parts, VDD), rel=1e-12)


# ---------------------------------------------------------------------------
# Model parameter listing
# ---------------------------------------------------------------------------

def listing(values=BIN, drop=None, replace=None):
    lines = ["PARAMS 0", " BSIM4v5 models", "      model   xd0:nshort_model.30", ""]
    for name, value in values.items():
        if name == drop:
            continue
        shown = replace[1] if replace and replace[0] == name else f"{value:g}"
        lines.append(f"{name:>11} {shown:>21}")
    return "\n".join(lines + ["END 0", "DONE"])


def test_parameter_listing_is_read():
    assert switched.parse_parameters(listing(), 1) == [pytest.approx(BIN)]


@pytest.mark.parametrize("text, message", [
    (listing(drop="mjswgd"), "mjswgd missing"),
    (listing(replace=("cjs", "0.00113x")), "not a plain number"),
    (listing(replace=("llc", "1e-9")), "size offsets llc are not zero"),
    (listing().replace("DONE", ""), "did not finish"),
    (listing().replace("PARAMS 0", "PARAMS 1"), "device size 0 missing"),
], ids=["missing", "garbled", "offset", "unfinished", "other_size"])
def test_bad_parameter_listing_fails(text, message):
    with pytest.raises(SwitchedError, match=message):
        switched.parse_parameters(text, 1)


# ---------------------------------------------------------------------------
# Activities on ideal levels
# ---------------------------------------------------------------------------

KIND_NAMES = {"low": LOW, "high": HIGH, "lowest": LOWEST, "highest": HIGHEST, "after_low": AFTER_LOW,
              "after_high": AFTER_HIGH, "end": END}


def ideal_levels(side):
    """Levels of a cycle with full swings, the given dips and no kick or overshoot."""
    levels = {}

    def put(net, rest, **kinds):
        levels[net] = {kind: rest for kind in (REST, LOW, HIGH, LOWEST, HIGHEST, AFTER_LOW, AFTER_HIGH, END)}
        levels[net].update({KIND_NAMES[name]: value for name, value in kinds.items()})

    put("phi", VDD, low=0.0, lowest=0.0, after_low=0.0)
    put("CLK", 0.0, high=VDD, highest=VDD, after_high=VDD)
    for net in ("xp", "xn", "rn"):
        put(net, VDD, low=0.0, lowest=0.0, after_low=0.0)
    put("tail", TAIL, low=0.0, lowest=0.0, after_low=0.0)
    put("rp", VDD, low=VDD - DIP, lowest=VDD - DIP)
    put("s", 0.0, high=VDD, highest=VDD, after_high=VDD)
    put("r", 0.0)
    put("q", 0.0, end=VDD, highest=VDD, after_high=VDD)
    put("qb", VDD, end=0.0, lowest=0.0, after_low=0.0)
    put("OUTP", 0.0, end=VDD, highest=VDD, after_high=VDD)
    put("OUTN", VDD, end=0.0, lowest=0.0, after_low=0.0)
    put("sp2", VDD, lowest=SP_LOW, after_low=SP_LOW)
    put("sp1", VDD)
    if side == "n":
        levels = {MIRROR.get(net, net): values for net, values in levels.items()}
    return levels


def ideal_circuit(elements):
    nets = list(ideal_levels("p"))
    charged = {net: "core" for net in nets}
    charged["CLK"] = "clock"
    return Circuit(elements, [], {"VDD": VDD, "VSS": 0.0, "vck": VDD, "INP": 0.9, "INN": 0.9},
                   {"VDD": "core", "vck": "clock"}, {"VDD", "VSS", "vck"}, {"phi", "INP", "INN"}, charged,
                   ["phi", "CLK"], {net: f"v({net})" for net in nets}, VDD)


def ideal_estimate(elements):
    return switched.estimate(ideal_circuit(elements), {1: ideal_levels("n"), 2: ideal_levels("p")})


@pytest.mark.parametrize("net, rises, swing_v, supply", [
    ("xp",   1.0, VDD,               "core"),
    ("xn",   1.0, VDD,               "core"),
    ("rn",   1.0, (VDD + DIP) / 2,   "core"),
    ("rp",   1.0, (VDD + DIP) / 2,   "core"),
    ("tail", 1.0, TAIL,              "core"),
    ("CLK",  1.0, VDD,               "clock"),
    ("s",    0.5, VDD / 2,           "core"),
    ("r",    0.5, VDD / 2,           "core"),
    ("q",    0.5, VDD / 2,           "core"),
    ("qb",   0.5, VDD / 2,           "core"),
    ("OUTP", 0.5, VDD / 2,           "core"),
    ("OUTN", 0.5, VDD / 2,           "core"),
    ("sp1",  0.5, (VDD - SP_LOW) / 2, "core"),
    ("sp2",  0.5, (VDD - SP_LOW) / 2, "core"),
])
def test_activity_of_each_net(net, rises, swing_v, supply):
    result = ideal_estimate([Capacitor(net, "VSS", 1e-15, "wiring")])
    assert result.sides == ["n", "p"]
    assert result.rises.get(net, 0) == pytest.approx(rises)
    assert result.swing[net] == pytest.approx(swing_v)
    assert result.energy_fj(supply) == pytest.approx(swing_v * VDD)
    assert result.total_fj == pytest.approx(swing_v * VDD)


def test_capacitor_to_vdd_costs_as_much_as_to_ground():
    to_vdd = ideal_estimate([Capacitor("xp", "VDD", 1e-15, "wiring")])
    assert to_vdd.total_fj == pytest.approx(UNIT_FJ)


def test_coupling_of_latch_outputs():
    # qb falls while q's drivers hand over, so half the coupled charge comes
    # back through q's pull-up: 1.5 x C x VDD^2 a decision
    result = ideal_estimate([Capacitor("q", "qb", 1e-15, "wiring")])
    assert result.total_fj == pytest.approx(1.5 * UNIT_FJ)


def test_coupling_of_clock_and_reset_node():
    # the clock pays when CLK rises and again while xp falls under it; the
    # reset pays when CLK falls and xp rises, less the charge CLK's rise
    # returns through the reset device before it turns off
    result = ideal_estimate([Capacitor("CLK", "xp", 1e-15, "wiring")])
    assert result.energy_fj("clock") == pytest.approx(2 * UNIT_FJ)
    assert result.energy_fj("core") == pytest.approx(UNIT_FJ)


# ---------------------------------------------------------------------------
# NAND output stage
# ---------------------------------------------------------------------------
# The toy core keeps its input stage and latch and drives a NAND latch and
# one inverter per output from rn and rp, as the stacked c1 does.

NOR_NETS = {"s", "r", "q", "qb", "sp1", "sp2", "OUTP", "OUTN"}
STAGE_FREE = "".join(line + "\n" for line in DEVICES.splitlines() if not NOR_NETS & set(line.split()[1:5]))
NAND_DEVICES = STAGE_FREE + """\
X30 a rn VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2205 pd=1.81 as=0.1827 ps=1.55 w=1.26 l=0.2
X31 a b VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2205 pd=1.81 as=0.2205 ps=1.89 w=0.42 l=0.2
X32 a b na VSS sky130_fd_pr__nfet_01v8 ad=0.3465 pd=2.36 as=0.189 ps=1.23 w=0.63 l=0.15
X33 na rn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.189 pd=1.23 as=0.1071 ps=0.97 w=0.63 l=0.15
X34 b rp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2205 pd=1.81 as=0.1827 ps=1.55 w=1.26 l=0.2
X35 b a VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2205 pd=1.81 as=0.2205 ps=1.89 w=0.42 l=0.2
X36 b a nb VSS sky130_fd_pr__nfet_01v8 ad=0.3465 pd=2.36 as=0.189 ps=1.23 w=0.63 l=0.15
X37 nb rp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.189 pd=1.23 as=0.1071 ps=0.97 w=0.63 l=0.15
X38 OUTP b VSS VSS sky130_fd_pr__nfet_01v8 ad=0.231 pd=1.94 as=0.1218 ps=1.42 w=0.42 l=0.2
X39 OUTP b VDD VDD sky130_fd_pr__pfet_01v8 ad=0.462 pd=2.78 as=0.2436 ps=2.26 w=0.84 l=0.2
X40 OUTN a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.231 pd=1.94 as=0.1218 ps=1.42 w=0.42 l=0.2
X41 OUTN a VDD VDD sky130_fd_pr__pfet_01v8 ad=0.462 pd=2.78 as=0.2436 ps=2.26 w=0.84 l=0.2
"""
NAND_CAPACITORS = CAPACITORS.replace("q qb", "a b")
NA_PEAK = 1.1
NA_FLOAT = 0.65


def nand_netlist(directory, devices=NAND_DEVICES, capacitors=NAND_CAPACITORS):
    return toy_netlist(directory, devices, capacitors, "nand.spice")


def test_nand_core_is_read(tmp_path):
    core = switched.read_core(nand_netlist(tmp_path))
    assert len(core.devices) == 25
    assert switched.output_stage(core.present) == "nand" and not core.present & {"s", "q", "sp1"}


@pytest.mark.parametrize("net", ["a", "b", "na", "nb"])
def test_nand_net_missing_fails(tmp_path, net):
    devices, capacitors = (text.replace(f" {net} ", " VSS ") for text in (NAND_DEVICES, NAND_CAPACITORS))
    with pytest.raises(SwitchedError, match=f"nets {net} that the method needs are missing"):
        switched.read_core(nand_netlist(tmp_path, devices, capacitors))


def test_both_output_stages_fail(tmp_path):
    stray = "X42 s rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2\n"
    with pytest.raises(SwitchedError, match="nets of both output stages"):
        switched.read_core(nand_netlist(tmp_path, NAND_DEVICES + stray))


def test_no_output_stage_fails(tmp_path):
    with pytest.raises(SwitchedError, match="no output stage"):
        switched.read_core(nand_netlist(tmp_path, STAGE_FREE, CAPACITORS.replace("q qb", "xp xn")))


def test_nand_bench_probes_the_latch(tmp_path):
    path = nand_netlist(tmp_path)
    core = switched.read_core(path)
    loaded, cell = loads.loaded(path, tmp_path / "loaded", 3.4, {}, suffix="_switched")
    text = characterise.deck([characterise.Core("core", loaded, 0.0)], "ff_hot", 1.98)
    circuit = switched.build(core, switched.read_bench(text, cell), 3.4)
    assert circuit.path[-1] == "CLK"
    assert [circuit.probes[net] for net in ("a", "b", "na", "nb")] == [
        "v(xcore0.a)", "v(xcore0.b)", "v(xcore0.na)", "v(xcore0.nb)"]


def nand_levels(side):
    """Ideal levels of the NAND core, na floating below its peak once b has fallen."""
    kinds = (REST, LOW, HIGH, LOWEST, HIGHEST, AFTER_LOW, AFTER_HIGH, END, SETTLED)
    levels = {net: dict(values, **{SETTLED: values[END]}) for net, values in ideal_levels("p").items()
              if net not in NOR_NETS - {"OUTP", "OUTN"}}

    def put(net, rest, **values):
        levels[net] = {kind: values.get(kind, rest) for kind in kinds}

    put("a", 0.0, **{HIGH: VDD, HIGHEST: VDD, AFTER_HIGH: VDD, END: VDD, SETTLED: VDD})
    put("b", VDD, **{LOW: 0.0, LOWEST: 0.0, AFTER_LOW: 0.0, END: 0.0, SETTLED: 0.0})
    put("na", 0.0, **{HIGH: NA_PEAK, HIGHEST: NA_PEAK, AFTER_HIGH: NA_FLOAT, SETTLED: NA_FLOAT})
    put("nb", 0.0)
    if side == "n":
        levels = {MIRROR.get(net, net): values for net, values in levels.items()}
    return levels


def nand_estimate(elements):
    nets = list(nand_levels("p"))
    base = ideal_circuit(elements)
    charged = {net: "clock" if net == "CLK" else "core" for net in nets}
    circuit = Circuit(elements, [], base.volts, base.supply_of, base.rails, base.inputs, charged, base.path,
                      {net: f"v({net})" for net in nets}, VDD)
    return switched.estimate(circuit, {1: nand_levels("n"), 2: nand_levels("p")})


def test_nand_timeline_mirrors_the_latch():
    present = set(nand_levels("p")) | {"VDD", "VSS"}
    steps = {side: {step.name: step for step in switched.timeline(["phi", "CLK"], present, side)}
             for side in ("p", "n")}
    assert [move[0] for move in steps["p"]["decision"].moves] == ["a", "na"]
    assert [move[0] for move in steps["n"]["decision"].moves] == ["b", "nb"]
    assert {kick[0] for kick in steps["p"]["latch"].kicked} == {"na", "OUTP"}
    assert {move[0] for move in steps["n"]["reset"].moves} >= {"rp", "nb"}


@pytest.mark.parametrize("net, rises, swing_v", [
    ("a",    0.5, VDD / 2),
    ("b",    0.5, VDD / 2),
    ("na",   0.5, NA_PEAK / 2),
    ("nb",   0.5, NA_PEAK / 2),
    ("OUTP", 0.5, VDD / 2),
    ("OUTN", 0.5, VDD / 2),
])
def test_activity_of_each_nand_net(net, rises, swing_v):
    result = nand_estimate([Capacitor(net, "VSS", 1e-15, "wiring")])
    assert result.sides == ["n", "p"]
    assert result.rises.get(net, 0) == pytest.approx(rises)
    assert result.swing[net] == pytest.approx(swing_v)
    assert result.energy_fj("core") == pytest.approx(swing_v * VDD)
    assert result.total_fj == pytest.approx(swing_v * VDD)


def test_coupling_of_nand_outputs():
    # b falls while a is held high, after a's rise took half b's coupled
    # charge back through b's pull-up: 1.5 x C x VDD^2 a decision
    result = nand_estimate([Capacitor("a", "b", 1e-15, "wiring")])
    assert result.total_fj == pytest.approx(1.5 * UNIT_FJ)


# ---------------------------------------------------------------------------
# Levels from the transient
# ---------------------------------------------------------------------------

def waveform_file(path, columns, rows):
    header = "time " + " ".join(columns)
    path.write_text("\n".join([header] + [" ".join(f"{value:.9e}" for value in row) for row in rows]) + "\n")
    return path


def cycle_rows(dip_first):
    """Cycle 1 of a net that dips to 0.2 V and peaks at 1.9 V, in either order, while CLK is high."""
    times = numpy.arange(0, 8.01, 0.05)
    rows = []
    for time in times:
        value = 1.0
        if 5.2 <= time <= 5.3:
            value = 0.2 if dip_first else 1.9
        if 5.6 <= time <= 5.7:
            value = 1.9 if dip_first else 0.2
        rows.append((time * 1e-9, value))
    return rows


@pytest.mark.parametrize("dip_first", [True, False], ids=["dip_first", "peak_first"])
def test_levels_take_the_extremes_in_either_order(tmp_path, dip_first):
    path = waveform_file(tmp_path / "levels.txt", ["v(x)"], cycle_rows(dip_first))
    time, voltages = switched.read_waveforms(path, {"x": "v(x)"})
    levels = switched.cycle_levels(time, voltages, 1)["x"]
    assert levels[LOW] == pytest.approx(0.2) and levels[HIGH] == pytest.approx(1.9)
    assert levels[REST] == pytest.approx(1.0) and levels[END] == pytest.approx(1.0)


def test_settled_level_is_read_before_the_clock_fall(tmp_path):
    rows = [(time * 1e-9, 1.0 if time < 5.3 else 0.7 if time < 6.1 else 0.0) for time in numpy.arange(0, 8.01, 0.05)]
    path = waveform_file(tmp_path / "levels.txt", ["v(x)"], rows)
    time, voltages = switched.read_waveforms(path, {"x": "v(x)"})
    levels = switched.cycle_levels(time, voltages, 1)["x"]
    assert levels[SETTLED] == pytest.approx(0.7) and levels[END] == pytest.approx(0.0)


@pytest.mark.parametrize("text, message", [
    ("time v(x)\n0 1\n1e-9 1\n", "no column v\\(y\\)"),
    ("time v(x) v(y)\n0 1 1\n1e-9 1 1.0.0\n2e-9 1 1\n", "not a plain number"),
    ("time v(x) v(y)\n0 1 1\n1e-9 1\n2e-9 1 1\n", "2 values under 3 columns"),
    ("time v(x) v(y)\n", "no node voltages"),
], ids=["missing_column", "garbled", "short_row", "empty"])
def test_bad_waveforms_fail(tmp_path, text, message):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(SwitchedError, match=message):
        switched.read_waveforms(path, {"x": "v(x)", "y": "v(y)"})


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(SwitchedError, match="cannot read node voltages"):
        switched.read_waveforms(tmp_path / "levels.txt", {"x": "v(x)"})


def test_waveforms_short_of_a_cycle_fail(tmp_path):
    path = waveform_file(tmp_path / "levels.txt", ["v(x)"], cycle_rows(True)[:120])
    time, voltages = switched.read_waveforms(path, {"x": "v(x)"})
    with pytest.raises(SwitchedError, match="do not cover cycle 1"):
        switched.cycle_levels(time, voltages, 1)


@pytest.mark.parametrize("rn, rp, side", [(0.01, 1.5, "p"), (1.5, 0.01, "n")])
def test_winner_in_both_orders(rn, rp, side):
    assert switched.winner({"rn": {LOW: rn}, "rp": {LOW: rp}}, 1.98, 3) == side


@pytest.mark.parametrize("rn, rp", [(0.01, 0.02), (1.5, 1.6)], ids=["both_fall", "neither_falls"])
def test_cycle_without_decision_fails(rn, rp):
    with pytest.raises(SwitchedError, match="cycle 3: no decision"):
        switched.winner({"rn": {LOW: rn}, "rp": {LOW: rp}}, 1.98, 3)


# ---------------------------------------------------------------------------
# Bench deck
# ---------------------------------------------------------------------------

def toy_bench(tmp_path, edit=None):
    core = switched.read_core(toy_netlist(tmp_path))
    loaded, cell = loads.loaded(core.path, tmp_path / "loaded", 3.4, {}, suffix="_switched")
    text = characterise.deck([characterise.Core("core", loaded, 0.0)], "ff_hot", 1.98)
    if edit:
        text = text.replace(*edit)
    return core, switched.read_bench(text, cell)


def test_bench_clock_path_and_probes(tmp_path):
    core, bench = toy_bench(tmp_path)
    circuit = switched.build(core, bench, 3.4)
    assert circuit.path[-1] == "CLK" and circuit.path[0] in circuit.inputs and len(circuit.path) >= 2
    assert circuit.charged_from["CLK"] == "clock" and circuit.charged_from["xp"] == "core"
    assert circuit.probes["CLK"] == "v(clk0)" and circuit.probes["xp"] == "v(xcore0.xp)"
    trim = [element for element in circuit.elements if element.part == "load" and element.second == "VSS"
            and element.first in ("xp", "xn")]
    assert sorted(element.first for element in trim) == ["xn", "xp"]
    assert all(element.farads == pytest.approx(3.4e-15) for element in trim)


@pytest.mark.parametrize("edit, message", [
    (("CLP0   outp0 0", "R9 outp0 x9 10\nCLP0   outp0 0"), "R9 of the bench is not read"),
    (("CLP0   outp0 0 5.0f", "CLP0   outp0 0 5..0f"), "CLP0"),
    ((".options klu", ".param x=1\n.options klu"), ".param of the bench is not read"),
], ids=["resistor", "garbled_load", "parameter_card"])
def test_bad_bench_fails(tmp_path, edit, message):
    with pytest.raises(SwitchedError, match=message):
        toy_bench(tmp_path, edit)


BUFFER = """\
XB1 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
XB2 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
XB3 clki clkb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
XB4 clki clkb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.63 l=0.2
"""


def buffered_bench(tmp_path, devices):
    path = toy_netlist(tmp_path, devices=devices, name="buffered.spice")
    core = switched.read_core(path)
    loaded, cell = loads.loaded(path, tmp_path / "loaded", 3.4, {}, suffix="_switched")
    text = characterise.deck([characterise.Core("core", loaded, 0.0)], "ff_hot", 1.98)
    return core, switched.read_bench(text, cell)


def test_core_clock_buffer_extends_the_path(tmp_path):
    core, bench = buffered_bench(tmp_path, DEVICES.replace(" CLK ", " clki ") + BUFFER)
    circuit = switched.build(core, bench, 3.4)
    assert circuit.path[-3:] == ["CLK", "clkb", "clki"]
    steps = switched.timeline(circuit.path, set(circuit.probes) | circuit.rails | circuit.inputs, "p")
    kicked = {step.name: {kick[0] for kick in step.kicked} for step in steps}
    assert kicked["clock rise clki"] == {"xp", "xn", "rn", "rp", "tail"}
    assert kicked["clock rise CLK"] == {"clkb"}


def test_resets_off_the_end_of_the_clock_path_fail(tmp_path):
    core, bench = buffered_bench(tmp_path, DEVICES + BUFFER)
    with pytest.raises(SwitchedError, match="reset of xp is gated by \\['CLK'\\], not by clki"):
        switched.build(core, bench, 3.4)


def test_clock_without_inverter_fails(tmp_path):
    core, bench = toy_bench(tmp_path)
    last = [item for item in bench.devices if item.drain == "clk0" and item.polarity == "p"]
    assert last, "the bench's clock has no PMOS at CLK"
    bench.devices.remove(last[0])
    with pytest.raises(SwitchedError, match="not the output of an inverter"):
        switched.build(core, bench, 3.4)


# ---------------------------------------------------------------------------
# Comparison with the bench
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("estimate_fj, within", [
    (85.01, True), (84.99, False), (114.99, True), (115.01, False),
], ids=["low_inside", "low_outside", "high_inside", "high_outside"])
def test_comparison_limit(estimate_fj, within):
    ratio, passed = switched.compare(estimate_fj, 100.0)
    assert ratio == pytest.approx(estimate_fj / 100.0) and passed is within


@pytest.mark.parametrize("estimate_fj, bench_fj", [(100.0, 0.0), (100.0, -5.0), (0.0, 100.0)],
                         ids=["zero_bench", "negative_bench", "zero_estimate"])
def test_comparison_refuses_no_energy(estimate_fj, bench_fj):
    with pytest.raises(SwitchedError, match="not positive"):
        switched.compare(estimate_fj, bench_fj)


# ---------------------------------------------------------------------------
# One bench run of the committed c1 view
# ---------------------------------------------------------------------------

def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SwitchedError, match="bench run failed: no-such-ngspice not found on PATH"):
        switched.measure(toy_netlist(tmp_path), 3.4, "ff_hot", tmp_path / "run", ngspice="no-such-ngspice")


# The timeline holds the tail form's nets, so the bench runs on c1 drawn in
# the tail form and refuses the drain form of the committed views.

@pytest.fixture(scope="module")
def view_run(tail_c1, tmp_path_factory):
    return switched.measure(tail_c1, 3.37, "ff_hot", tmp_path_factory.mktemp("switched"))


def test_drain_form_view_is_refused(tmp_path):
    with pytest.raises(SwitchedError, match="nets dn, dp have no place in the decision timeline"):
        switched.measure(ROOT / "views" / "netlist" / "cmp_c1.spice", 3.37, "ff_hot", tmp_path)


def test_view_estimate_within_limit(view_run):
    bench = view_run.bench.results[view_run.label]
    ratio, within = switched.compare(view_run.estimate.total_fj, bench.energy_fj)
    assert within, f"switched capacitance {view_run.estimate.total_fj:.1f} fJ, bench {bench.energy_fj:.1f} fJ"


def test_view_clock_path_reaches_the_resets(view_run):
    path = view_run.circuit.path
    expected = "clki" if "clki" in view_run.circuit.probes else "CLK"
    assert path[-1] == expected and "CLK" in path
