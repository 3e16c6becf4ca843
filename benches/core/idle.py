# ---------------------------------------------------------------------------
# idle.py  idle supply leakage of comparator cores
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import ngspice as ngspice_run
from benches.ngspice import MODELS
from benches.threshold import cores as kinds
from benches.threshold.search import CORNERS

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------

CORNER = "ff_room"
VCM = 0.90              # V on INP and INN
LOAD_FF = 5.0
# Ten tiles share 10 nA of idle current at ff_room.
LIMIT_NA = 1.0
# ngspice puts gmin across every junction. The default of 1e-12 S gave 73 of
# the 92 pA of cmp_c1 at ff_room, so it is lowered to 1e-15 S, which is
# within 0.1 pA of a 1e-18 S run.
GMIN = 1e-15            # S

OFF_V = 0.1             # |Vgs|, or gate to its off rail
ACROSS = 0.9            # of VDD, between drain and source
HELD = 0.1              # of VDD, largest distance of the latch nets from their rails

# Reset state of the nets ahead of the latch, set along with the latch nets
# (q and qb, or a and b of a NAND latch). With the latch nets alone, ten
# cores at ff_hot fell back to gmin stepping, which drops the nodesets, and
# every latch settled at its metastable point. A net that a core lacks is
# left out.
RESET_HIGH = ("xp", "xn", "rp", "rn", "clkb")
RESET_LOW = ("s", "r", "clki")

PORTS = ("vdd", "vss", "clk", "inp", "inn", "outp", "outn")
SHARED = ("vss", "clk", "inp", "inn")
# Latch states by the output they hold, so that every kind of core shares them
STATES = ("OUTP high", "OUTP low")
MOSFET = re.compile(r"^sky130_fd_pr__([np])fet_\w+$", re.IGNORECASE)
# Off devices leak through the channel (id), by GIDL (igidl, igisl) and
# through their junctions (ibd, ibs). GIDL is twelve times the channel
# current of the W = 0.42 um pfets at ff_room, so all three are read.
QUANTITIES = ("id", "igidl", "igisl", "ibd", "ibs")
FIELDS = {"SUPPLY": 3, "NODE": 4, "DEVICE": 3 + len(QUANTITIES)}


class IdleError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    polarity: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    length_um: float

    def vector(self, instance, quantity):
        return f"@m.xcore{instance}.{self.name}.m{self.model}[{quantity}]"


@dataclass
class Core:
    label: str
    netlist: Path
    cell: str = ""
    nets: tuple = ()
    devices: tuple = ()
    latch: kinds.Latch = None

    def __post_init__(self):
        self.netlist = Path(self.netlist)
        if not self.label.isidentifier():
            raise IdleError(f"core label {self.label!r} is not a plain name")
        self.cell, self.nets, self.devices, self.latch = read_netlist(self.netlist)


@dataclass
class State:
    name: str
    supply_na: float
    nodes: dict
    currents: dict
    latch: kinds.Latch = None


@dataclass
class Leak:
    state: str
    device: Device
    vgs: float
    vds: float
    channel_pa: float
    gidl_pa: float
    junction_pa: float

    @property
    def drain_pa(self):
        return self.channel_pa + self.gidl_pa + self.junction_pa


@dataclass
class Result:
    label: str
    cell: str
    devices: tuple
    states: dict

    @property
    def worst_na(self):
        return max(state.supply_na for state in self.states.values())


@dataclass
class Run:
    results: dict
    corner: str
    vdd: float
    temperature: float
    cpu_s: float
    deck: Path
    log: Path


def instance(index, state):
    return 2 * index + STATES.index(state)


def held_nets(latch, state):
    """Latch nets as (high, low) in a state."""
    return (latch.high, latch.low) if state == STATES[0] else (latch.low, latch.high)


def top_node(net, number):
    if net in SHARED:
        return net
    if net in PORTS:
        return f"{net}{number}"
    return f"xcore{number}.{net}"


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read_netlist(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise IdleError(f"cannot read netlist {netlist}: {error.strerror}") from None

    lines = ngspice_run.logical_lines(text)
    keys = [line.split()[0].lower() if line.split() else "" for line in lines]
    heads = [i for i, key in enumerate(keys) if key == ".subckt"]
    ends = [i for i, key in enumerate(keys) if key == ".ends"]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise IdleError(f"{netlist} must hold exactly one .subckt and its .ends")

    words = lines[heads[0]].split()
    cell = words[1] if len(words) > 1 else ""
    ports = tuple(word.lower() for word in words[2:])
    if ports != PORTS:
        raise IdleError(f"{netlist}: ports of {cell or 'the subcircuit'} are {' '.join(ports) or 'missing'}, "
                        f"expected {' '.join(PORTS).upper()}")

    nets = list(PORTS)
    devices = []
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()

        # capacitors are open at DC
        if kind == "c":
            continue
        if kind != "x":
            raise IdleError(f"{netlist}: element {words[0]} is of a kind the idle bench cannot read")

        positional = [word for word in words if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        match = MOSFET.match(positional[-1]) if len(positional) == 6 else None
        if not match:
            raise IdleError(f"{netlist}: {words[0]} is not a four-terminal sky130 MOSFET")
        try:
            length = float(parameters["l"])
        except (KeyError, ValueError):
            raise IdleError(f"{netlist}: {words[0]} has no numeric L") from None
        terminals = [word.lower() for word in positional[1:5]]
        devices.append(Device(words[0].lower(), match.group(1).lower(), positional[-1].lower(),
                              *terminals, length))
        # a capacitor finger has its source and drain on one net
        for net in terminals:
            if net not in nets:
                nets.append(net)

    if not devices:
        raise IdleError(f"{netlist}: {cell} holds no MOSFET")
    found = [latch for latch in kinds.LATCHES if {latch.high, latch.low} <= set(nets)]
    if len(found) != 1:
        pairs = " or ".join(f"{latch.high} and {latch.low}" for latch in kinds.LATCHES)
        raise IdleError(f"{netlist}: {cell} has {'both' if found else 'neither'} of the latch net pairs {pairs}")
    return cell, tuple(nets), tuple(devices), found[0]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(cores, corner, vcm=VCM, load_ff=LOAD_FF):
    section, vdd, temperature = CORNERS[corner]
    includes = sorted({str(core.netlist.resolve()) for core in cores})
    names = ", ".join(core.cell for core in cores)

    blocks = []
    control = []
    for index, core in enumerate(cores):
        for state in STATES:
            number = instance(index, state)
            high, low = (vdd, 0) if state == STATES[0] else (0, vdd)
            reset = [f"v(xcore{number}.{net})={vdd}" for net in RESET_HIGH if net in core.nets]
            reset += [f"v(xcore{number}.{net})=0" for net in RESET_LOW if net in core.nets]
            blocks += [
                f"* {core.label}, {state}",
                f"VDD{number}   vdd{number} 0 {vdd}",
                f"XCORE{number} vdd{number} vss clk inp inn outp{number} outn{number} {core.cell}",
                f"CLP{number}   outp{number} 0 {load_ff}f",
                f"CLN{number}   outn{number} 0 {load_ff}f",
                f".nodeset v(xcore{number}.{core.latch.high})={high} v(xcore{number}.{core.latch.low})={low}",
                *([".nodeset " + " ".join(reset)] if reset else []),
                "",
            ]

            # A let that fails leaves an earlier value of its name in place,
            # so every value gets a name of its own.
            control += [f"let supply_{number} = -i(vdd{number})", f"echo SUPPLY {number} $&supply_{number}"]
            for j, net in enumerate(core.nets):
                control += [f"let node_{number}_{j} = v({top_node(net, number)})",
                            f"echo NODE {number} {net} $&node_{number}_{j}"]
            for j, device in enumerate(core.devices):
                control += [f"let {quantity}_{number}_{j} = {device.vector(number, quantity)}"
                            for quantity in QUANTITIES]
                values = " ".join(f"$&{quantity}_{number}_{j}" for quantity in QUANTITIES)
                control.append(f"echo DEVICE {number} {device.name} {values}")

    return "\n".join([
        f"* idle leakage  {names} at {corner}, VDD {vdd} V",
        "* Written by benches/core/idle.py.",
        "",
        f".lib {MODELS} {section}",
        f".temp {temperature}",
        *(f".include {path}" for path in includes),
        "",
        "* ground, clock low, inputs at common mode",
        "VSS   vss 0 0",
        "VCLK  clk 0 0",
        f"VINP  inp 0 {vcm}",
        f"VINN  inn 0 {vcm}",
        "",
        *blocks,
        f".options klu gmin={GMIN:g}",
        ".control",
        "set num_threads=1",
        "op",
        *control,
        "echo DONE",
        ".endc",
        ".end",
    ]) + "\n"


# ---------------------------------------------------------------------------
# Run and parse
# ---------------------------------------------------------------------------

def idle(cores, run_dir, corner=CORNER, vcm=VCM, load_ff=LOAD_FF, ngspice="ngspice"):
    if not cores:
        raise IdleError("no core to run")
    if corner not in CORNERS:
        raise IdleError(f"unknown corner {corner!r}, known: {', '.join(CORNERS)}")
    labels = [core.label for core in cores]
    if len(set(labels)) != len(labels):
        raise IdleError(f"core labels repeat: {labels}")
    by_cell = {}
    for core in cores:
        if by_cell.setdefault(core.cell.lower(), core.netlist.resolve()) != core.netlist.resolve():
            raise IdleError(f"cell {core.cell} comes from two netlists")
    _, vdd, temperature = CORNERS[corner]

    text = deck(cores, corner, vcm, load_ff)
    cpu, deck_path, log_path = ngspice_run.run(text, run_dir, "idle", IdleError, "idle leakage bench", ngspice)
    results = parse(log_path.read_text(errors="replace"), cores, log_path)
    return Run(results, corner, vdd, temperature, cpu, deck_path, log_path)


def value(text, line, log_path):
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise IdleError(f"cannot parse bench line {line!r} in {log_path}")
    return number


def parse(text, cores, log_path):
    lines = text.splitlines()
    if "DONE" not in (line.strip() for line in lines):
        raise IdleError(f"ngspice did not finish the run, see {log_path}")

    # ngspice can print an error on the end of another line, even glued to a number
    errors = [line for line in lines if "error" in line.lower()]
    if errors:
        raise IdleError(f"ngspice reported: {errors[0].strip()} (see {log_path})")

    count = 2 * len(cores)
    supplies, nodes, currents = {}, {}, {}
    for line in lines:
        words = line.split()
        if not words or words[0] not in FIELDS:
            continue
        if len(words) != FIELDS[words[0]] or not words[1].isdigit() or int(words[1]) >= count:
            raise IdleError(f"cannot parse bench line {line!r} in {log_path}")
        number = int(words[1])
        core = cores[number // 2]

        if words[0] == "SUPPLY":
            key, table = number, supplies
            entry = value(words[2], line, log_path)
        elif words[0] == "NODE":
            key, table = (number, words[2]), nodes
            if words[2] not in core.nets:
                raise IdleError(f"bench line {line!r} names net {words[2]}, which {core.cell} does not hold")
            entry = value(words[3], line, log_path)
        else:
            key, table = (number, words[2]), currents
            if words[2] not in (device.name for device in core.devices):
                raise IdleError(f"bench line {line!r} names device {words[2]}, which {core.cell} does not hold")
            entry = dict(zip(QUANTITIES, (value(word, line, log_path) for word in words[3:])))

        if key in table:
            raise IdleError(f"bench line {line!r} repeats a value, see {log_path}")
        table[key] = entry

    results = {}
    for index, core in enumerate(cores):
        states = {}
        for state in STATES:
            number = instance(index, state)
            if number not in supplies:
                raise IdleError(f"{core.label}, {state}: supply current missing from {log_path}")
            lost = [net for net in core.nets if (number, net) not in nodes]
            if lost:
                raise IdleError(f"{core.label}, {state}: voltage of {', '.join(lost)} missing from {log_path}")
            lost = [device.name for device in core.devices if (number, device.name) not in currents]
            if lost:
                raise IdleError(f"{core.label}, {state}: current of {', '.join(lost)} missing from {log_path}")
            states[state] = State(state, supplies[number] * 1e9,
                                  {net: nodes[(number, net)] for net in core.nets},
                                  {device.name: currents[(number, device.name)] for device in core.devices},
                                  core.latch)
        results[core.label] = Result(core.label, core.cell, core.devices, states)
    return results


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def held(state):
    vdd, vss = state.nodes["vdd"], state.nodes["vss"]
    high, low = held_nets(state.latch, state.name)
    margin = HELD * (vdd - vss)
    return state.nodes[high] > vdd - margin and state.nodes[low] < vss + margin


def judge(result, limit_na=LIMIT_NA):
    """Reasons the core fails, an empty list when it passes."""
    if not limit_na > 0:
        raise IdleError(f"limit {limit_na} nA is not a positive current")
    problems = []
    for state in result.states.values():
        if not held(state):
            first, second = state.latch.high, state.latch.low
            problems.append(f"the latch did not hold {state.name} ({first} {state.nodes[first]:.3f} V, "
                            f"{second} {state.nodes[second]:.3f} V)")
        if not state.supply_na > 0:
            problems.append(f"supply current with {state.name} is {state.supply_na:.4g} nA, not drawn from VDD")
    if result.worst_na > limit_na:
        problems.append(f"supply current {result.worst_na:.5f} nA exceeds the {limit_na:g} nA limit")
    return problems


def leaks(result):
    """Off devices with the supply across them, largest drain current first in each state."""
    rows = []
    for state in result.states.values():
        v = state.nodes
        vdd, vss = v["vdd"], v["vss"]
        for device in result.devices:
            drain, gate, source = v[device.drain], v[device.gate], v[device.source]
            if device.polarity == "n":
                vgs = gate - min(drain, source)
                gate_off = gate < vss + OFF_V
            else:
                vgs = gate - max(drain, source)
                gate_off = gate > vdd - OFF_V
            vds = drain - source
            if not (abs(vgs) < OFF_V or gate_off) or abs(vds) <= ACROSS * (vdd - vss):
                continue
            current = {quantity: abs(number) * 1e12 for quantity, number in state.currents[device.name].items()}
            rows.append(Leak(state.name, device, vgs, vds, current["id"], current["igidl"] + current["igisl"],
                             current["ibd"] + current["ibs"]))
    rows.sort(key=lambda row: (STATES.index(row.state), -row.drain_pa))
    return rows


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def table(run, limit_na):
    rows = [f"{'core':<16} {'OUTP high nA':>12} {'OUTP low nA':>12} {'worst nA':>10} {'limit nA':>9}  verdict"]
    for result in run.results.values():
        high, low = (result.states[state].supply_na for state in STATES)
        verdict = "fail" if judge(result, limit_na) else "pass"
        rows.append(f"{result.label:<16} {high:12.5f} {low:12.5f} {result.worst_na:10.5f} {limit_na:9.3f}  {verdict}")
    return rows


def leak_table(run):
    rows = [f"{'core':<16} {'state':<9} {'device':<8} {'type':<5} {'L um':>5} {'Vgs V':>7} {'Vds V':>7} "
            f"{'drain pA':>9} {'channel pA':>11} {'GIDL pA':>9} {'junction pA':>12}"]
    for result in run.results.values():
        for row in leaks(result):
            rows.append(f"{result.label:<16} {row.state:<9} {row.device.name:<8} {row.device.polarity + 'fet':<5} "
                        f"{row.device.length_um:5.2f} {row.vgs:7.3f} {row.vds:7.3f} {row.drain_pa:9.3f} "
                        f"{row.channel_pa:11.3f} {row.gidl_pa:9.3f} {row.junction_pa:12.3f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.idle",
                                     description="Idle supply leakage of comparator cores, CLK low, "
                                                 "with the output latch in either state.")
    parser.add_argument("netlists", nargs="+", type=Path, help="core netlists, one .subckt each")
    parser.add_argument("--corner", default=CORNER, choices=sorted(CORNERS))
    parser.add_argument("--limit", type=float, default=LIMIT_NA, help="nA per core, in the worse latch state")
    parser.add_argument("--run", type=Path, default=Path("build/core/idle"))
    args = parser.parse_args(argv)

    try:
        if not args.limit > 0:
            raise IdleError(f"limit {args.limit} nA is not a positive current")
        cores = [Core(netlist.stem, netlist) for netlist in args.netlists]
        run = idle(cores, args.run, args.corner)
    except IdleError as error:
        print(f"idle bench failed: {error}", file=sys.stderr)
        return 1

    print(f"corner {run.corner}, VDD {run.vdd} V, {run.temperature} C, CLK low, INP and INN at {VCM} V")
    print("\n".join(table(run, args.limit)))
    print()
    print(f"off devices with more than {ACROSS:g} VDD across drain and source")
    print("\n".join(leak_table(run)))
    print(f"cpu {run.cpu_s:.1f} s in one ngspice run")

    failed = 0
    for result in run.results.values():
        for problem in judge(result, args.limit):
            print(f"{result.label}: {problem}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
